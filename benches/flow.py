import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        print("flow: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # The script prints the figures as name = value lines and fails on any report it cannot read
    done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), work], cwd=ROOT)
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
