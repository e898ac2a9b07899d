# Diamble compress bench

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from layout import currents  # noqa: E402
from measure import compression, netlist, rawfile, roles, spectrum, terminals  # noqa: E402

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
HEADROOM_DBM = -20.0   # the compression input that the quad must carry
VCE_FLOOR = 0.4        # the CE's VCE over which the model's branch fits hold
NONE_MA = 0.01         # the table's entry for a branch that reaches substrate ties only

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

* IF output, collector and emitter nets of every npn13G2, terminal currents of the branches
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


def simulate(folder, devices, probes):
    nodes = sorted({node for one in devices for node in one.nodes[:3] if node != "0"})
    saves = [f"+ {probe(node)}" for node in nodes]
    saves += [f"+ {name[2:-1]}" for name in terminals.vectors(probes)]
    deck = folder / "compress.sp"
    raw = folder / "compress.raw"
    raw.unlink(missing_ok=True)
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                root=ROOT, saves="\n".join(saves)))
    print(f"compress: {STEP_COUNT} RF steps, {len(devices)} npn13G2, {len(saves) - len(nodes)} terminal currents",
          flush=True)
    with open(folder / "compress.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"compress: ngspice exited with {result.returncode}, see {folder / 'compress.log'}")
    if not raw.is_file():
        raise SystemExit(f"compress: ngspice wrote no compress.raw, see {folder / 'compress.log'}")
    plot = rawfile.read_plot(raw)
    try:
        plot.require_stop(STOP)
    except rawfile.RawFileError as error:
        raise SystemExit(f"compress: {error}") from None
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
        texts = netlist.bench_texts(ROOT)
        found = roles.npn_roles(texts)
        branches = branch_probes(texts, found)
    except ValueError as error:
        raise SystemExit(f"compress: {error}") from None
    quad = roles.pick(found, "quad")
    # the quad collectors that the headroom reads are among the branches
    probes = [probe for parts in branches.values() for part in parts for probe in part]
    plot = simulate(folder, [one for _, one in found], probes)
    try:
        figures = figures_of(plot, found, quad, branches)
    except ValueError as error:
        raise SystemExit(f"compress: {error}") from None

    for name, value in figures.items():
        if not np.isfinite(value):
            raise SystemExit(f"compress: {name} is {value}")
        print(f"{name} = {value:.6g}")


def figures_of(plot, found, quad, branches):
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
            figures["vce_floor_dbm"] = vce_floor(time, members, power, starts)

    # forward VBC of the followers, which tells a low VCE from saturation
    followers = roles.pick(found, "IF follower")
    forward = {one.path: trace(plot, probe(one.nodes[1])) - trace(plot, probe(one.nodes[0])) for one in followers}
    figures["vbc_max_follower_v"] = compression.extreme(forward, inside, largest=True)[0]

    figures.update(quad_headroom(plot, quad, power, starts, point.input_dbm))
    figures.update(branch_currents(plot, branches, starts[:last_step + 1]))
    return figures


def vce_floor(time, cells, power, starts):
    """The highest step below which every step keeps the CE cells' VCE at the floor or above."""
    lowest = np.array([compression.extreme(cells, compression.windows(time, [start], WINDOW), largest=False)[0]
                       for start in starts])
    print(f"compress: smallest CE VCE by step (V): {' '.join(f'{one:.3f}' for one in lowest)}")
    under = np.flatnonzero(lowest < VCE_FLOOR)
    if under.size and under[0] == 0:
        raise ValueError(f"the CE cells fall below {VCE_FLOOR} V at the first step")
    return float(power[under[0] - 1] if under.size else power[-1])


def collector_current(plot, device):
    return terminals.total(plot, [terminals.into(device, 0)])


def quad_headroom(plot, quad, power, starts, p1db_dbm):
    """Each quad pair's smallest collector current over whole LO cycles, as a share of its mean at -30 dBm.

    The emitters also carry base current and the base-emitter junctions' displacement
    current at each LO crossing, which never reach the loads, so the collectors are read.
    """
    time = plot.scale
    headroom = []
    figures = {}
    for side, emitter in (("cb", "tc_p"), ("ce", "tc_n")):
        pair = [one for one in quad if one.nets[2] == emitter]
        if len(pair) != 2:
            raise SystemExit(f"compress: {len(pair)} quad devices have their emitter on {emitter}, not two")
        total = sum(collector_current(plot, one) for one in pair)
        means, minima = compression.step_levels(time, total, starts, WINDOW)
        share = 100 * minima / means[0]
        headroom.append(share)
        print(f"compress: {emitter} pair carries {1e3 * means[0]:.3f} mA at {FIRST_DBM:.0f} dBm, "
              f"its smallest current by step (%): {' '.join(f'{one:.1f}' for one in share)}")

        # dips at the LO crossings below the mean, once the RF line is taken out
        figures[f"quad_dip_{side}_ma"] = 1e3 * compression.dip_depth(
            time, total, start=starts[0], duration=WINDOW, grid=GRID, remove_hz=RF_HZ)
    headroom = np.minimum(*headroom)

    at = np.flatnonzero(np.isclose(power, HEADROOM_DBM))
    if at.size != 1:
        raise SystemExit(f"compress: no step lies at {HEADROOM_DBM:.0f} dBm")
    figures["quad_headroom_pct"] = float(headroom[at[0]])
    figures["quad_headroom_p1db_pct"] = compression.at_input(power, headroom, p1db_dbm)
    return figures


def branch_probes(texts, found):
    """Probes of every branch in the layout's current table, by cell and name.

    A branch is the largest of its parts, and each part the sum of its probes.
    """
    def one(role):
        devices = [device for name, device in found if name == role]
        if len(devices) != 1:
            raise ValueError(f"{len(devices)} devices of the {role} role, not one")
        return devices[0]

    def npn(device, terminal, sign=1):
        name, own = terminals.into(device, terminal)
        return [(name, sign * own)]

    def out_of(cell, net):
        return [(name, -sign) for name, sign in terminals.port(cell, net, none=True)]

    core = netlist.cell(texts, "core")
    lo_buffer = netlist.cell(texts, "lo_buffer")
    if_buffer = netlist.cell(texts, "if_buffer")
    bias = netlist.cell(texts, "bias")
    blocks = {"core": core, "lo_buffer": lo_buffer, "if_buffer": if_buffer, "bias": bias}
    quad = roles.pick(found, "quad")
    cells = roles.pick(found, "CE cell")
    bleed = roles.bleed_units(core, terminals.RESISTORS)
    if not quad or not cells or not bleed:
        raise ValueError(f"{len(quad)} quad devices, {len(cells)} CE cells and {len(bleed)} bleed units in the core")

    # LO loads: the pair's collector and what the quad bases draw from lb_p or lb_n
    lo_loads = []
    for net in ("lb_p", "lb_n"):
        pair = [device for device in lo_buffer.devices if device.model == netlist.KIT_NPN and device.nets[0] == net]
        if len(pair) != 1:
            raise ValueError(f"{len(pair)} LO pair devices have their collector on {net}, not one")
        lo_loads.append(npn(pair[0], 0) + out_of(lo_buffer, net))

    # pmos_ref: the NMOS that sinks the PMOS reference through pg
    sink = [(name, sign) for device in bias.devices if device.model.endswith("nmos") and device.nets[1] == "iref"
            for terminal, net in enumerate(device.nets) if net == "pg"
            for name, sign in [terminals.into(device, terminal)]]
    if not sink:
        raise ValueError("no NMOS of the bias on iref drains pg")

    # bias outputs are read where they arrive, because each top-level net between holds only its wire load
    return {
        ("core", "cb"): [npn(one("CB"), 2, -1)],
        ("core", "ce"): [[probe for device in cells for probe in npn(device, 2, -1)]],
        ("core", "quad"): [npn(device, 0) for device in quad],
        ("core", "load"): [[probe for device in quad if device.nets[0] == net for probe in npn(device, 0)]
                           for net in ("ifc_p", "ifc_n")],
        ("core", "bleed"): [[(name, -sign) for device in bleed
                             for name, sign in [terminals.into(device, 1 - device.nets.index("vcc"))]]],
        ("core", "cb_replica"): [npn(one("CB replica"), 0)],
        ("core", "ce_replica"): [npn(one("CE replica"), 0)],
        ("lo_buffer", "tail"): [out_of(lo_buffer, "tail")],
        ("lo_buffer", "rsil"): [terminals.port(lo_buffer, "vcc")],
        ("lo_buffer", "load"): lo_loads,
        ("lo_buffer", "shift"): [terminals.port(lo_buffer, "vcc") + [(name, -sign) for load in lo_loads
                                                                     for name, sign in load]],
        ("if_buffer", "follower_p"): [npn(one("IF follower p"), 0)],
        ("if_buffer", "follower_n"): [npn(one("IF follower n"), 0)],
        ("if_buffer", "feed_p"): [out_of(if_buffer, "sink_p")],
        ("if_buffer", "feed_n"): [out_of(if_buffer, "sink_n")],
        ("bias", "reference"): [terminals.port(bias, "iref")],
        ("bias", "pmos_ref"): [sink],
        ("bias", "tail"): [out_of(lo_buffer, "tail")],
        ("bias", "sink_p"): [out_of(if_buffer, "sink_p")],
        ("bias", "sink_n"): [out_of(if_buffer, "sink_n")],
        ("bias", "cb"): [terminals.port(core, "ib_cb")],
        ("bias", "ce"): [terminals.port(core, "ib_ce")],
        # each block's own supply and ground, and the bias outputs, which the macro's wires carry
        **{("macro", f"vcc_{name}"): [terminals.port(block, "vcc")] for name, block in blocks.items()},
        **{("macro", f"gnd_{name}"): [out_of(block, "gnd")] for name, block in blocks.items()},
        ("macro", "tail"): [out_of(lo_buffer, "tail")],
        ("macro", "sink_p"): [out_of(if_buffer, "sink_p")],
        ("macro", "sink_n"): [out_of(if_buffer, "sink_n")],
        ("macro", "ib_cb"): [terminals.port(core, "ib_cb")],
        ("macro", "ib_ce"): [terminals.port(core, "ib_ce")],
        ("macro", "iref"): [terminals.port(bias, "iref")],
    }


def branch_currents(plot, branches, starts):
    """Largest step mean of every branch up to the first step past compression, and the table's margin over it."""
    time = plot.scale

    def largest(parts):
        return max(1e3 * float(compression.step_levels(time, terminals.total(plot, part), starts, WINDOW)[0].max())
                   if part else 0.0 for part in parts)

    measured = {key: largest(parts) for key, parts in branches.items()}
    typed = {(cell, name): currents.CELLS[cell][0][name].ma for cell in currents.CELLS for name in currents.CELLS[cell][0]}
    if unmatched := sorted(set(typed) ^ set(measured)):
        raise ValueError(f"the current table and the bench differ on {', '.join('.'.join(key) for key in unmatched)}")
    margins = {}
    for key, value in measured.items():
        # a ground that reaches only substrate ties carries no current, which its entry bounds
        if value <= 0 and typed[key] < NONE_MA and all(not part for part in branches[key]):
            print(f"compress: branch {'.'.join(key)} carries no current by its devices, table {typed[key]:.3f} mA")
            continue
        if value <= 0:
            raise ValueError(f"branch {'.'.join(key)} reads {value:.4g} mA")
        margins[key] = 100 * (typed[key] / value - 1)
        print(f"compress: branch {'.'.join(key)} {value:.4f} mA, table {typed[key]:.3f} mA, margin {margins[key]:+.2f} %")
    worst = min(margins, key=margins.get)
    print(f"compress: smallest table margin on {'.'.join(worst)}")
    core = {name: measured[("core", name)] for name in ("cb", "ce", "quad", "load", "bleed")}
    return {**{f"i_{name}_max_ma": value for name, value in core.items()},
            "branch_table_margin_pct": margins[worst]}


if __name__ == "__main__":
    main()
