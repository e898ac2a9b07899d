"""Supply strap networks of the macro, and the package bench's include that they write."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import straps  # noqa: E402

BOX = (-100.0, -200.0, 100.0, 100.0)

# a vcc strap down from the top edge, with the core at its foot and the bias on a branch
TRUNK = ("TopMetal1", -1.5, 0.0, 1.5, 100.0, "vcc")
CORE = [("TopMetal1", 0.0, -1.0, 50.0, 1.0, "vcc_core")]
BIAS = [("TopMetal1", -30.0, 59.0, 0.0, 61.0, "vcc_bias")]
STACKS = [(50.0, 0.0, "Metal3", "TopMetal1", "vcc_core"), (-30.0, 60.0, "Metal2", "TopMetal1", "vcc_bias")]
PIN = ("TopMetal1", "vcc", -1.5, 98.0, 1.5, 100.0)


def rail(wires, stacks=STACKS, pins=(PIN,), blocks=("core", "bias")):
    named = straps.name_pins(list(pins), BOX)
    return straps.rail("vcc", [straps.Wire(*wire) for wire in wires], [straps.Stack(*stack) for stack in stacks],
                       named, blocks)


def test_known_lengths_and_pieces():
    found = rail([TRUNK, *CORE, *BIAS])
    print(found.lengths, found.pieces)
    assert found.lengths["core"]["vcc_top"] == pytest.approx(99.0 + 50.0)
    assert found.lengths["bias"]["vcc_top"] == pytest.approx(39.0 + 30.0)
    pieces = {(piece.start, piece.end): piece for piece in found.pieces}
    assert sorted(pieces) == [("pin_vcc_top", "vcc_1"), ("vcc_1", "vcc_bias"), ("vcc_1", "vcc_core")]
    assert pieces["vcc_1", "vcc_core"].length == pytest.approx(110.0)

    # 60 um of 3 um TopMetal1 and 50 um of 2 um, at 0.018 ohm per square
    assert pieces["vcc_1", "vcc_core"].resistance == pytest.approx(0.018 * (60 / 3 + 50 / 2))


def test_subcircuit_gives_one_nanohenry_per_millimetre():
    text = "\n".join(straps.subcircuit("trial", rail([TRUNK, *CORE, *BIAS])))
    print(text)
    assert text.startswith(".subckt trial_vcc vcc_core vcc_bias pin_vcc_top")
    assert "0.11000n" in text and "0.03900n" in text and "0.03000n" in text
    assert text.endswith(".ends trial_vcc")


def test_pins_on_one_edge_are_numbered_from_the_top():
    pins = [("TopMetal1", "gnd", 98.0, -60.0, 100.0, -54.0), ("TopMetal1", "gnd", 98.0, -40.0, 100.0, -34.0),
            ("TopMetal1", "gnd", -10.0, 98.0, -6.0, 100.0)]
    assert [pin.name for pin in straps.name_pins(pins, BOX)] == ["gnd_right2", "gnd_right1", "gnd_top"]


def test_pin_off_the_edge_fails():
    with pytest.raises(straps.StrapError, match="0 edges"):
        straps.name_pins([("TopMetal1", "vcc", -1.5, 50.0, 1.5, 52.0)], BOX)


def test_block_without_a_strap_fails():
    with pytest.raises(straps.StrapError, match="vcc_bias"):
        rail([TRUNK, *CORE], stacks=STACKS[:1])


def test_strap_that_reaches_no_pin_fails():
    loose = [("TopMetal1", -30.0, -51.0, 0.0, -49.0, "vcc_bias")]
    with pytest.raises(straps.StrapError, match="reaches no vcc pin"):
        rail([TRUNK, *CORE, *loose], stacks=[STACKS[0], (-30.0, -50.0, "Metal2", "TopMetal1", "vcc_bias")])


def test_committed_include_matches_the_drawing(tmp_path):
    python = os.environ.get("KLAYOUT_PYTHON") or os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
    written = tmp_path / "package_straps.sp"
    print(f"drawing the macro's straps with {python}")
    result = subprocess.run([python, "layout/diamble.py", "--straps", str(written)], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        pytest.fail(f"layout/diamble.py --straps failed (run make layout first):\n{result.stdout}\n{result.stderr}")
    committed = (ROOT / "spice/package_straps.sp").read_text()
    assert written.read_text() == committed, "spice/package_straps.sp differs from the drawn macro; run make straps"
