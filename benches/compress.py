# Diamble compress bench

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import compression, netlist, rawfile, roles, spectrum  # noqa: E402

GRID = 50e6
WINDOW = 20e-9
IF_HZ = 150e6
RF_HZ = 2.4e9
STOP = 560e-9

# RF steps of the source in DECK
STEP_COUNT = 14
STEP_LENGTH = 40e-9
FIRST_DBM = -30.0
STEP_DB = 2.0
MIDDLE_DBM = -14.0     # the CE's floor is also given up to this step, well below compression
HEADROOM_DBM = -20.0   # the compression input that the quad must carry

DECK = """Diamble compress bench
.include {header}
.include {netlist}
.include {root}/spice/diamble.sp
.include {root}/benches/fixture.sp

* RF port through 50 ohm and a 1 nF DC block
Rsrc src rfp 50
Cdc rfp rf 1n

* RF power steps
* -30 dBm available, then 2 dB more every 40 ns up to -4 dBm; each step
* changes at a zero crossing of the 2.4 GHz carrier, settles 20 ns and is read
* over the next 20 ns
Brf src 0 v = 0.02*pow(10, 0.1*min(floor(time/40n), 13))*sin(2*pi*2.4g*time)

* IF output, collector and emitter nets of every npn13G2, currents of the quad and the transconductor
.save v(if_p) v(if_n)
{saves}

.option rshunt=1e12
.tran 5p 560n 0 5p
.control
run
linearize
write compress.raw
.endc
.end
"""


def probe(node):
    return "0" if node == "0" else f"v({node})"


def current(device, terminal="ic"):
    return f"@q.{device.path}.qnpn13g2[{terminal}]"


def simulate(folder, devices, metered):
    nodes = sorted({node for one in devices for node in one.nodes[:3] if node != "0"})
    saves = [f"+ {probe(node)}" for node in nodes]
    saves += [f"+ {current(one, terminal)}" for one in metered for terminal in ("ic", "ie")]
    deck = folder / "compress.sp"
    raw = folder / "compress.raw"
    raw.unlink(missing_ok=True)
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                root=ROOT, saves="\n".join(saves)))
    print(f"compress: {STEP_COUNT} RF steps, {len(devices)} npn13G2", flush=True)
    with open(folder / "compress.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"compress: ngspice exited with {result.returncode}, see {folder / 'compress.log'}")
    if not raw.is_file():
        raise SystemExit(f"compress: ngspice wrote no compress.raw, see {folder / 'compress.log'}")
    plot = rawfile.read_plot(raw)
    if plot.scale[-1] < STOP * (1 - 1e-6):
        raise SystemExit(f"compress: the transient stopped at {plot.scale[-1]:.4g} s of {STOP:.4g} s")
    return plot


def trace(plot, name):
    if name == "0":
        return 0.0
    if name not in plot:
        raise SystemExit(f"compress: {name} is not in compress.raw")
    return plot[name]


def vce(plot, device):
    collector, _, emitter = device.nodes[:3]
    return trace(plot, probe(collector)) - trace(plot, probe(emitter))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        found = roles.npn_roles(netlist.bench_texts(ROOT))
    except ValueError as error:
        raise SystemExit(f"compress: {error}") from None
    quad = roles.pick(found, "quad")
    metered = quad + roles.pick(found, "CB") + roles.pick(found, "CE cell")
    plot = simulate(folder, [one for _, one in found], metered)
    try:
        figures = figures_of(plot, found, quad)
    except ValueError as error:
        raise SystemExit(f"compress: {error}") from None

    for name, value in figures.items():
        if not np.isfinite(value):
            raise SystemExit(f"compress: {name} is {value}")
        print(f"{name} = {value:.6g}")


def figures_of(plot, found, quad):
    time = plot.scale

    # compression point from the IF line of each step
    output = plot["v(if_p)"] - plot["v(if_n)"]
    starts = [step * STEP_LENGTH + STEP_LENGTH - WINDOW for step in range(STEP_COUNT)]
    power = FIRST_DBM + STEP_DB * np.arange(STEP_COUNT)
    amplitude = [abs(spectrum.line(time, output, IF_HZ, start=start, duration=WINDOW, grid=GRID))
                 for start in starts]
    point = compression.p1db(power, amplitude)

    # steps up to and including the first one past the compression point
    last_step = int(np.flatnonzero(power > point.input_dbm)[0])
    inside = compression.windows(time, starts[:last_step + 1], WINDOW)
    first = compression.windows(time, starts[:1], WINDOW)
    below = compression.windows(time, [start for start, level in zip(starts, power) if level <= MIDDLE_DBM], WINDOW)

    # VCE extremes by role
    traces = {one.path: vce(plot, one) for _, one in found}
    role_of = {one.path: role for role, one in found}
    largest, where = compression.extreme(traces, inside, largest=True)
    print(f"compress: largest VCE on {role_of[where]} ({where})")
    figures = {"p1db_dbm": point.input_dbm, "vce_max_v": largest}
    for key, group in (("ce", "CE cell"), ("cb", "CB"), ("quad", "quad"), ("follower", "IF follower")):
        members = {one.path: traces[one.path] for one in roles.pick(found, group)}
        if not members:
            raise SystemExit(f"compress: the netlist has no {group}")
        figures[f"vce_min_{key}_v"] = compression.extreme(members, inside, largest=False)[0]
        if key == "ce":
            figures["vce_min_ce_small_v"] = compression.extreme(members, first, largest=False)[0]
            figures["vce_min_ce_14dbm_v"] = compression.extreme(members, below, largest=False)[0]

    # forward VBC of the followers, which tells a low VCE from saturation
    followers = roles.pick(found, "IF follower")
    forward = {one.path: trace(plot, probe(one.nodes[1])) - trace(plot, probe(one.nodes[0])) for one in followers}
    figures["vbc_max_follower_v"] = compression.extreme(forward, inside, largest=True)[0]

    figures.update(quad_headroom(plot, quad, power, starts, point.input_dbm))
    figures.update(branch_currents(plot, found, quad, starts[:last_step + 1]))
    return figures


def emitter_current(plot, device):
    """Current out of the emitter, which ngspice gives with the sign into the terminal."""
    return -trace(plot, f"i({current(device, 'ie')})")


def quad_headroom(plot, quad, power, starts, p1db_dbm):
    """Each quad pair's smallest current over whole LO cycles, as a share of its current at -30 dBm."""
    time = plot.scale
    headroom = []
    figures = {}
    for side, emitter in (("cb", "tc_p"), ("ce", "tc_n")):
        pair = [one for one in quad if one.nets[2] == emitter]
        if len(pair) != 2:
            raise SystemExit(f"compress: {len(pair)} quad devices have their emitter on {emitter}, not two")
        total = sum(emitter_current(plot, one) for one in pair)
        means, minima = compression.step_levels(time, total, starts, WINDOW)
        share = 100 * minima / means[0]
        headroom.append(share)
        print(f"compress: {emitter} pair carries {1e3 * means[0]:.3f} mA at {FIRST_DBM:.0f} dBm, "
              f"its smallest current by step (%): {' '.join(f'{one:.1f}' for one in share)}")

        # dips at the LO crossings, once the RF line is taken out
        figures[f"quad_dip_{side}_ma"] = 1e3 * compression.dip_depth(
            time, total, start=starts[0], duration=WINDOW, grid=GRID, remove_hz=RF_HZ)
    headroom = np.minimum(*headroom)

    at = np.flatnonzero(np.isclose(power, HEADROOM_DBM))
    if at.size != 1:
        raise SystemExit(f"compress: no step lies at {HEADROOM_DBM:.0f} dBm")
    figures["quad_headroom_pct"] = float(headroom[at[0]])
    figures["quad_headroom_p1db_pct"] = compression.at_input(power, headroom, p1db_dbm)
    return figures


def branch_currents(plot, found, quad, starts):
    """Largest step mean of the DC branch currents, up to the first step past compression."""
    time = plot.scale

    def largest(waveform):
        return 1e3 * float(compression.step_levels(time, waveform, starts, WINDOW)[0].max())

    cb = roles.pick(found, "CB")
    cells = roles.pick(found, "CE cell")
    if len(cb) != 1 or not cells:
        raise SystemExit(f"compress: {len(cb)} CB devices and {len(cells)} CE cells in the netlist")
    collectors = {net: [one for one in quad if one.nets[0] == net] for net in ("ifc_p", "ifc_n")}
    pair_n = sum(emitter_current(plot, one) for one in quad if one.nets[2] == "tc_n")
    ce_collectors = sum(trace(plot, f"i({current(one)})") for one in cells)
    return {
        "i_cb_max_ma": largest(emitter_current(plot, cb[0])),
        "i_ce_max_ma": largest(sum(emitter_current(plot, one) for one in cells)),
        "i_quad_max_ma": max(largest(trace(plot, f"i({current(one)})")) for one in quad),
        "i_load_max_ma": max(largest(sum(trace(plot, f"i({current(one)})") for one in pair))
                             for pair in collectors.values()),
        # tc_n takes from the bleed what the CE cells draw beyond the quad pair
        "i_bleed_max_ma": largest(ce_collectors - pair_n),
    }


if __name__ == "__main__":
    main()
