"""The post scripts and command benches take the gavota package of the checkout that runs them.

A decoy package named gavota is put first on PYTHONPATH, ahead of where an installed copy of
another checkout would be found. Each bench command of the sign-off configurations and the follower of
`make sim` is started as signoff and make start it, from the project's root, without the
environment that signoff gives: it must fail on that missing environment with this checkout's
package, and never reach the decoy.
"""
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
DECOY_EXIT = 97
DECOY_TEXT = "decoy gavota imported"
# The follower of make sim, started as the Makefile's sim target starts it
FOLLOWER = "python3 -m benches.follower"


def bench_commands():
    commands = set()
    for path in sorted(REPO.glob("signoff/**/*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        for bench in tomllib.loads(path.read_text()).get("bench", []):
            for key in ("post", "command"):
                if key in bench:
                    commands.add(bench[key])
    return sorted(commands) + [FOLLOWER]


@pytest.fixture
def decoy(tmp_path):
    package = tmp_path / "gavota"
    package.mkdir()
    (package / "__init__.py").write_text(
        f"import sys\nprint({DECOY_TEXT!r})\nsys.exit({DECOY_EXIT})\n")
    return tmp_path


def run(command, decoy, tmp_path):
    words = shlex.split(command)
    assert words[0] == "python3", command
    # PATH is an empty folder, so the follower cannot start signoff
    empty = tmp_path / "bin"
    empty.mkdir(exist_ok=True)
    environment = {"PYTHONPATH": str(decoy), "PATH": str(empty)}
    return subprocess.run([sys.executable, *words[1:]], cwd=REPO, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_the_makefile_starts_the_follower_as_tested():
    assert FOLLOWER.replace("python3", "$(PYTHON)") in (REPO / "Makefile").read_text()


def test_every_bench_command_is_a_module_of_the_checkout():
    commands = bench_commands()
    assert len(commands) >= 9
    for command in commands:
        words = shlex.split(command)
        assert words[:2] == ["python3", "-m"] and words[2].startswith("benches."), command


@pytest.mark.parametrize("command", bench_commands())
def test_bench_command_takes_the_checkout_package(command, decoy, tmp_path):
    result = run(command, decoy, tmp_path)
    output = result.stdout + result.stderr
    assert DECOY_TEXT not in output, output
    assert result.returncode == 1, output


def test_a_script_started_by_path_takes_the_decoy(decoy, tmp_path):
    # The decoy is found where the script's folder, not the project's root, leads the path
    result = run("python3 benches/offset_post.py", decoy, tmp_path)
    assert result.returncode == DECOY_EXIT
    assert DECOY_TEXT in result.stdout
