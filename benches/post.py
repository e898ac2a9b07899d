# Diamble bench measurements

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import rawfile, settle, spectrum, sparam  # noqa: E402

GRID = 50e6
WINDOW = 20e-9
LO_HZ = 2.25e9
RF_HZ = 2.4e9
IF_HZ = 150e6
Z0 = 50.0
TURN_ON_WINDOW = 40e-9
TURN_ON_STOP = 1e-6
IF_OFF_DB = -40.0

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


def conversion_gain_db(time, plot):
    """IF load voltage over RF port voltage, over the last whole window."""
    last = window(time[-1] - WINDOW)
    if_line = spectrum.line(time, plot["v(if_p)"] - plot["v(if_n)"], IF_HZ, **last)
    rf_line = spectrum.line(time, plot["v(rf)"], RF_HZ, **last)
    return 20 * np.log10(abs(if_line) / abs(rf_line))


def lo_at_if_mv(time, plot):
    """Peak of the LO line between the IF pins over the last whole window, mV."""
    last = window(time[-1] - WINDOW)
    return 1e3 * abs(spectrum.line(time, plot["v(if_p)"] - plot["v(if_n)"], LO_HZ, **last))


def convert_figures(time, plot):
    output = plot["v(if_p)"] - plot["v(if_n)"]
    return {"purity_db": spectrum.purity_db(time, output, **window(time[-1] - WINDOW)),
            "gain_db": conversion_gain_db(time, plot), "lo_at_if_mv": lo_at_if_mv(time, plot)}


def convert():
    report(**convert_figures(*load("convert")))


def match_figures(time, plot):
    """Worst S11 of the three tones, and each tone's."""
    last = window(time[-1] - WINDOW)
    tones = np.array(sparam.TONES)
    current = (plot["v(src)"] - plot["v(rfp)"]) / Z0
    voltage = spectrum.lines(time, plot["v(rf)"], tones, **last)
    into_port = spectrum.lines(time, current, tones, **last)
    reflection = sparam.s11(voltage, into_port)
    _, worst = sparam.worst_s11(tones, reflection)
    figures = {f"s11_{tone / 1e6:.0f}_db": value for tone, value in zip(tones, sparam.db(reflection))}
    return {"s11_db": worst, **figures}


def match():
    report(**match_figures(*load("match")))


def supply():
    time, plot = load("supply")
    start = time[-1] - WINDOW
    spectrum.check_window(WINDOW, GRID)
    inside = (time >= start) & (time < start + WINDOW)
    report(idd_ma=-1e3 * float(np.mean(plot["i(vcc)"][inside])))


def leak():
    time, plot = load("leak")
    last = window(time[-1] - WINDOW)
    lo_line = spectrum.line(time, plot["v(rfp)"], LO_HZ, **last)
    offset = spectrum.line(time, plot["v(if_p)"] - plot["v(if_n)"], 0.0, **last).real
    report(lo_at_rf_dbm=10 * np.log10(abs(lo_line) ** 2 / (2 * Z0) / 1e-3), if_offset_mv=1e3 * offset)


def mean_current_ma(time, plot, names, start):
    """Sum of device currents averaged over the window, mA."""
    inside = (time >= start) & (time < start + WINDOW)
    return 1e3 * sum(float(np.mean(plot[f"i({name})"][inside])) for name in names)


def lo_swing():
    time, plot = load("lo_swing")
    start = time[-1] - WINDOW
    swing = spectrum.line(time, plot["v(xdut.lb_p)"] - plot["v(xdut.lb_n)"], LO_HZ, **window(start))

    # branch currents that the layout is sized for
    pair = {side: f"@q.xdut.xlo.{device}.qnpn13g2" for side, device in (("n", "xq1"), ("p", "xq2"))}
    bases = {net: [f"@q.xdut.xcore.xquad.{device}.qnpn13g2[ib]" for device in devices]
             for net, devices in (("p", ("xq1", "xq3")), ("n", ("xq2", "xq4")))}
    tail = mean_current_ma(time, plot, ["@n.xdut.xbias.xmtail.nsg13_hv_nmos[ids]"], start)
    quad_bases = mean_current_ma(time, plot, bases["p"] + bases["n"], start)
    loads = {side: mean_current_ma(time, plot, [f"{pair[side]}[ic]"] + bases[side], start) for side in "pn"}
    collectors = mean_current_ma(time, plot, [f"{pair[side]}[ic]" for side in "pn"], start)
    report(swing_v=abs(swing), i_tail_ma=tail, i_rsil_ma=tail + quad_bases, i_load_p_ma=loads["p"],
           i_load_n_ma=loads["n"], i_shift_ma=tail - collectors)


def turn_on_reading(time, plot, vdd, nodes=("if_p", "if_n"), stop=TURN_ON_STOP, fit=True):
    """Windows of the IF line between two nodes from en rising, and their settling, with its first-order
    fit unless `fit` is false; the mixer must have been off before."""
    plot.require_stop(stop)
    output = plot[f"v({nodes[0]})"] - plot[f"v({nodes[1]})"]

    # find en rising through mid-supply, once
    high = plot["v(en)"] > vdd / 2
    if high[0] or not high[-1] or np.count_nonzero(np.diff(high.astype(int))) != 1:
        raise ValueError("en does not rise once from low to high")
    rise = int(np.flatnonzero(high)[0])
    origin = float(np.interp(vdd / 2, plot["v(en)"][rise - 1:rise + 1], time[rise - 1:rise + 1]))

    # read the IF line in power-down, then in whole windows from en rising
    if origin < WINDOW:
        raise ValueError(f"en rises at {origin:.4g} s, before a whole window in power-down")
    off = abs(spectrum.line(time, output, IF_HZ, start=0.0, duration=WINDOW, grid=GRID))
    centres, levels = settle.window_levels(time, output, IF_HZ, start=origin, duration=TURN_ON_WINDOW, grid=GRID)
    result = settle.settle(centres, levels, origin=origin, fit=fit)
    if_off_db = 20 * np.log10(max(off, 1e-12) / result.settled)
    if if_off_db > IF_OFF_DB:
        raise ValueError(f"the IF line before en rises is {if_off_db:.1f} dB of its settled value, "
                         f"so the mixer was not powered down")
    return origin, centres, levels, result, if_off_db


def turn_on():
    time, plot = load("turn_on")
    try:
        origin, centres, levels, result, if_off_db = turn_on_reading(time, plot, float(os.environ["SIGNOFF_VDD"]))
    except ValueError as error:
        raise SystemExit(f"post: {error}") from None
    print("post: IF line by window (ns, mV): " + ", ".join(f"{1e9 * (centre - origin):.0f} {1e3 * level:.3f}"
                                                           for centre, level in zip(centres, levels)))
    report(turn_on_us=1e6 * result.time, turn_on_tau_ns=1e9 * result.tau, turn_on_delay_ns=1e9 * result.delay,
           turn_on_fit_rms=result.fit_rms, if_settled_mv=1e3 * result.settled,
           if_last_change_db=result.last_change_db, if_off_db=if_off_db)


BENCHES = {"convert": convert, "match": match, "supply": supply, "leak": leak, "lo_swing": lo_swing,
           "turn_on": turn_on}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise SystemExit(f"usage: post.py {{{','.join(BENCHES)}}}")
    BENCHES[sys.argv[1]]()
