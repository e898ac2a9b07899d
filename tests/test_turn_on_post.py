"""Turn-on reading of the bench's post script on synthetic records."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("post_bench", ROOT / "benches/post.py")
POST = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(POST)

VDD = 2.5
STEP = 100e-12
EN_AT = 20e-9
DELAY = 450e-9
TAU = 50e-9


def write_raw(folder, stop=1e-6, en_low=True, leak=0.0, tau=TAU):
    """An ascii raw file as ngspice writes it, with en rising at EN_AT and a first-order IF line."""
    time = np.arange(0, stop + STEP / 2, STEP)
    en = VDD * np.clip((time - EN_AT) / 3e-9, 0, 1) if en_low else np.full_like(time, VDD)
    after = time - EN_AT - DELAY
    envelope = 0.06 * np.where(after > 0, 1 - np.exp(-np.maximum(after, 0) / tau), leak)
    line = envelope * np.cos(2 * np.pi * 150e6 * time)
    vectors = {"time": time, "v(if_p)": 2 + line / 2, "v(if_n)": 2 - line / 2, "v(en)": en}
    lines = ["Title: turn-on", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(vectors)}",
             f"No. Points: {time.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(vectors)]
    lines.append("Values:")
    columns = np.column_stack(list(vectors.values()))
    for index, row in enumerate(columns):
        lines.append(f" {index}\t{row[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in row[1:]]
    (folder / "turn_on.raw").write_text("\n".join(lines) + "\n")


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def test_known_turn_on(run, capsys):
    write_raw(run)
    POST.turn_on()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    print(printed)
    crossing = EN_AT + 1.5e-9
    expected = EN_AT + DELAY + TAU * np.log(1 / (1 - 10 ** (-0.5 / 20))) - crossing
    assert float(printed["turn_on_us"]) == pytest.approx(1e6 * expected, abs=2e-3)
    assert float(printed["turn_on_tau_ns"]) == pytest.approx(1e9 * TAU, rel=0.01)
    assert float(printed["if_off_db"]) < -100


@pytest.mark.parametrize("case, message", [
    ({"stop": 0.8e-6}, "stopped"),
    ({"en_low": False}, "en does not rise"),
    ({"leak": 0.5}, "not powered down"),
    ({"tau": 300e-9}, "not settled"),
], ids=["truncated", "en_high", "not_off", "unsettled"])
def test_bad_records_fail(run, case, message):
    write_raw(run, **case)
    with pytest.raises(SystemExit, match=message):
        POST.turn_on()


def test_missing_record_fails(run):
    with pytest.raises(OSError):
        POST.turn_on()
