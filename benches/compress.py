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
STOP = 560e-9

# RF steps of the source in DECK
STEP_COUNT = 14
STEP_LENGTH = 40e-9
FIRST_DBM = -30.0
STEP_DB = 2.0
MIDDLE_DBM = -14.0     # the CE's floor is also given up to this step, well below compression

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

* IF output, collector and emitter nets of every npn13G2, quad collector currents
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


def current(device):
    return f"@q.{device.path}.qnpn13g2[ic]"


def simulate(folder, devices, quad):
    nodes = sorted({node for one in devices for node in one.nodes[:3] if node != "0"})
    saves = [f"+ {probe(node)}" for node in nodes] + [f"+ {current(one)}" for one in quad]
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
    plot = simulate(folder, [one for _, one in found], quad)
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

    # quad pair currents at the first step past compression
    at_step = compression.windows(time, starts[last_step:last_step + 1], WINDOW)
    for side, emitter in (("cb", "tc_p"), ("ce", "tc_n")):
        pair = [one for one in quad if one.nets[2] == emitter]
        if not pair:
            raise SystemExit(f"compress: no quad device has its emitter on {emitter}")
        total = sum(trace(plot, f"i({current(one)})") for one in pair)
        figures[f"quad_pair_{side}_min_ma"] = 1e3 * float(total[at_step].min())
    return figures


if __name__ == "__main__":
    main()
