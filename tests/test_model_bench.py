from pathlib import Path

from benches.model import write_transistor_deck

ROOT = Path(__file__).resolve().parent.parent


def top_elements(text):
    """Element, .param and .tran lines outside subcircuits, with $ROOT/benches includes read in place."""
    lines = []
    depth = 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".control":
            break
        if keyword == ".include" and words[1].startswith("$ROOT/benches/"):
            lines += top_elements((ROOT / words[1].removeprefix("$ROOT/")).read_text())
        elif keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0 and (keyword[0] in "abcdegijklmqrstuvxz" or keyword in (".param", ".tran")):
            lines.append(" ".join(words))
    return lines


def without_title(text):
    return text.split("\n", 1)[1]


# The element order and the way the stop time and step cap are written change the rounding,
# and with it the one-period THD
def test_transistor_deck_follows_thd_bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    deck = write_transistor_deck(tmp_path).read_text()

    thd = top_elements(without_title((ROOT / "benches/thd.sp").read_text()))
    assert top_elements(without_title(deck)) == thd
    assert thd[2].startswith("vclk") and thd[-2].startswith("xload5")
    assert thd[-1] == ".tran 1u {settle+10m} 0 {maxstep}"
