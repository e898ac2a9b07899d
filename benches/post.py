# Diamble bench measurements

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import compression, netlist, rawfile, spectrum, sparam  # noqa: E402

GRID = 50e6
WINDOW = 20e-9
LO_HZ = 2.25e9
RF_HZ = 2.4e9
IF_HZ = 150e6
Z0 = 50.0

# compress bench: steps of the RF source in benches/compress.sp
STEP_COUNT = 14
STEP_LENGTH = 40e-9
FIRST_DBM = -30.0
STEP_DB = 2.0

QUAD_PAIRS = {
    "cb": ("i(@q.xdut.xcore.xquad.xq1.qnpn13g2[ic])", "i(@q.xdut.xcore.xquad.xq2.qnpn13g2[ic])"),
    "ce": ("i(@q.xdut.xcore.xquad.xq3.qnpn13g2[ic])", "i(@q.xdut.xcore.xquad.xq4.qnpn13g2[ic])"),
}


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise SystemExit("post: SIGNOFF_DIR is not set to a run folder")
    return Path(folder)


def load(bench):
    plot = rawfile.read_plot(run_folder() / f"{bench}.raw")
    return plot.scale, plot


def report(**figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SystemExit(f"post: {name} is {value}")
        print(f"{name} = {value:.6g}")


def window(start):
    return {"start": start, "duration": WINDOW, "grid": GRID}


def convert():
    time, plot = load("convert")
    output = plot["v(if_p)"] - plot["v(if_n)"]
    last = window(time[-1] - WINDOW)
    if_line = spectrum.line(time, output, IF_HZ, **last)
    rf_line = spectrum.line(time, plot["v(rf)"], RF_HZ, **last)
    report(purity_db=spectrum.purity_db(time, output, **last),
           gain_db=20 * np.log10(abs(if_line) / abs(rf_line)))


def match():
    time, plot = load("match")
    last = window(time[-1] - WINDOW)
    tones = np.array(sparam.TONES)
    current = (plot["v(src)"] - plot["v(rfp)"]) / Z0
    voltage = spectrum.lines(time, plot["v(rf)"], tones, **last)
    into_port = spectrum.lines(time, current, tones, **last)
    reflection = sparam.s11(voltage, into_port)
    _, worst = sparam.worst_s11(tones, reflection)
    figures = {f"s11_{tone / 1e6:.0f}_db": value for tone, value in zip(tones, sparam.db(reflection))}
    report(s11_db=worst, **figures)


def compress():
    time, plot = load("compress")
    output = plot["v(if_p)"] - plot["v(if_n)"]
    starts = [step * STEP_LENGTH + STEP_LENGTH - WINDOW for step in range(STEP_COUNT)]
    power = FIRST_DBM + STEP_DB * np.arange(STEP_COUNT)
    amplitude = [abs(spectrum.line(time, output, IF_HZ, **window(start))) for start in starts]
    point = compression.p1db(power, amplitude)

    # steps up to and including the first one past the compression point
    last_step = int(np.flatnonzero(power > point.input_dbm)[0])
    inside = np.zeros(time.shape, dtype=bool)
    for start in starts[:last_step + 1]:
        inside |= (time >= start) & (time < start + WINDOW)

    # every npn13G2 of the netlist that ran
    folder = run_folder()
    devices = netlist.npn_devices_in([folder / "cells.spice", folder / "run.sp"])
    if not devices:
        raise SystemExit("post: no npn13G2 found in the netlist")
    worst = (-np.inf, "")
    for path, collector, _, emitter in devices:
        vce = voltage(plot, collector) - voltage(plot, emitter)
        worst = max(worst, (float(vce[inside].max()), path))
    print(f"largest VCE at {worst[1]}")

    # quad pair currents at the first step past compression
    at_step = (time >= starts[last_step]) & (time < starts[last_step] + WINDOW)
    pairs = {side: float((plot[a] + plot[b])[at_step].min()) for side, (a, b) in QUAD_PAIRS.items()}
    report(p1db_dbm=point.input_dbm, vce_max_v=worst[0], quad_pair_cb_min_ma=1e3 * pairs["cb"], quad_pair_ce_min_ma=1e3 * pairs["ce"])


def voltage(plot, net):
    if net == "0":
        return 0.0
    name = f"v({net})"
    if name not in plot:
        raise SystemExit(f"post: {name} was not saved by the deck")
    return plot[name]


def supply():
    time, plot = load("supply")
    start = time[-1] - WINDOW
    spectrum.check_window(WINDOW, GRID)
    inside = (time >= start) & (time < start + WINDOW)
    report(idd_ma=-1e3 * float(np.mean(plot["i(vcc)"][inside])))


def leak():
    time, plot = load("leak")
    lo_line = spectrum.line(time, plot["v(rfp)"], LO_HZ, **window(time[-1] - WINDOW))
    report(lo_at_rf_dbm=10 * np.log10(abs(lo_line) ** 2 / (2 * Z0) / 1e-3))


BENCHES = {"convert": convert, "match": match, "compress": compress, "supply": supply, "leak": leak}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise SystemExit(f"usage: post.py {{{','.join(BENCHES)}}}")
    BENCHES[sys.argv[1]]()
