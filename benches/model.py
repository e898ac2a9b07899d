# Diamble model bench

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import post  # noqa: E402
from measure import intermod, modelfit, netlist, rawfile, roles, spectrum  # noqa: E402

OSDI = ROOT / "build/model/diamble.osdi"
RF_HZ = 2.4e9
LO_HZ = 2.25e9
IF_HZ = 150e6
Z0 = 50.0
IF_LOAD = 1 / (1 / 2e3 + 2j * np.pi * IF_HZ * 0.3e-12)

# LO drives: the nominal -2.5 dBm, and 6 dB less for the switching slope
LO_PEAK = 0.6707
LO_LOW_PEAK = LO_PEAK / 2

# branch bench: RF steps of 2 dB from -30 dBm, each settled 10 ns and read over 5 ns
BRANCH_STEPS = 13
BRANCH_STEP = 15e-9
BRANCH_WINDOW = 5e-9
BRANCH_GRID = 200e6
FIRST_DBM = -30.0
STEP_DB = 2.0

# quad bench: test current into the quad emitters, read over the last 20 ns
TEST_PEAK = 100e-6
TEST_STEP = 0.25e-12
WINDOW = 20e-9
GRID = 50e6
QUAD_STOP = 40e-9

# two-tone test: tones of -33 to -21 dBm each, 3 dB apart, each settled 10 ns and read over 100 ns
# The top tone pair peaks 6 dB above one tone, so -21 dBm keeps the envelope 5 dB under the P1dB.
TONES_HZ = (2.40e9, 2.42e9)
TWO_TONE_DBM = (-33.0, -30.0, -27.0, -24.0, -21.0)
SLOPE_TOLERANCE = 0.15
TWO_TONE_SETTLE = 10e-9
TWO_TONE_WINDOW = 100e-9
TWO_TONE_GRID = 10e6

# conversion test at -30 dBm, as the convert bench reads it
CONVERT_STOP = 40e-9

# reference that benches/ports.sp draws from vcc while en is high, which the model's supply leaves out
REFERENCE = 100e-6

# turn-on: the model's one time constant puts its 0.5 dB settling where the transistors' is
WITHIN_DB = 0.5
TURN_ON_STOP = 2e-6     # the model's turn-on record, twice the turn-on bench's

HEADER = """Diamble model bench: {title}
.include {header}
.include {netlist}
"""
MODEL_HEADER = """Diamble model bench: {title}
.include {header}
"""

# The block benches copy the top level's blocks and wire loads from its own subcircuit,
# so that a slip there reaches the fitted model as it reaches the transistors.
TOP_LEVEL = ROOT / "spice/diamble.sp"
PORTS = {"rf": "rf", "lo_p": "lo_p", "lo_n": "lo_n", "if_p": "if_p", "if_n": "if_n", "iref": "iref",
         "en": "en", "vcc": "vcc", "gnd": "0"}

# inner nets that the block benches hold or read, and the bench's own nets
INNER = ("tc_p", "tc_n", "lb_p", "lb_n", "ifc_p", "ifc_n")
OWN = ("src", "rfp", "los_p", "los_n", "lbx_p", "lbx_n")

# the transconductor bench holds the quad bases, so the LO buffer drives spare nodes with their wire loads
SPARE_BASES = {"lb_p": "lbx_p", "lb_n": "lbx_n"}

PORTS_DECK = """
.include {root}/benches/ports.sp

* RF port through 50 ohm and a 1 nF DC block
Rsrc src rfp 50
Cdc rfp rf 1n

* blocks and wire loads of the top level
"""

OPERATING_POINT = """
* LO at zero, RF source silent
Vrf src 0 dc 0
.option rshunt=1e12
.control
op
write op.raw v(tc_p) v(tc_n) v(rf) v(lo_p) v(lo_n) v(iref) v(if_p) v(if_n)
.endc
.end
"""

BRANCHES = """
* quad held off, its emitters held at their operating voltage
Vlbp lb_p 0 {base}
Vlbn lb_n 0 {base}
Vtcp tc_p 0 {tc_p}
Vtcn tc_n 0 {tc_n}

* RF steps of 2 dB from -30 dBm available, each at a zero crossing of the carrier
Brf src 0 v = {first_peak}*pow(10, {step_db}/20*min(floor(time/{step}), {last}))*sin(2*pi*{rf_hz}*time)

.option rshunt=1e12
.tran 5p {stop} 0 5p
.control
alter @vlo[sin] = [ 0 0 2.25g ]
run
linearize v(src) v(rfp) v(rf) i(vtcp) i(vtcn)
write branches.raw v(src) v(rfp) v(rf) i(vtcp) i(vtcn)
.endc
.end
"""

QUAD = """
* RF source silent, test current drawn from one quad emitter
Vrf src 0 dc 0
Itest {emitter} 0 dc 0 sin(0 {test_peak} {rf_hz})

.option rshunt=1e12
.tran 5p {stop} 0 5p
.control
alter @vlo[sin] = [ 0 {lo_peak} 2.25g ]
run
linearize v(lo_p) v(lo_n) v(lb_p) v(lb_n) v(ifc_p) v(ifc_n) v(tc_p) v(tc_n) i(vcc)
write {name}.raw v(lo_p) v(lo_n) v(lb_p) v(lb_n) v(ifc_p) v(ifc_n) v(tc_p) v(tc_n) i(vcc)
.endc
.end
"""

LOAD = """
* RF source silent, LO held at zero
Vrf src 0 dc 0

* differential test current into the quad collectors, then into the IF pins
Iload ifc_n ifc_p dc 0 ac 1
Iout if_n if_p dc 0 ac 0
.option rshunt=1e12
.control
ac lin 1 {if_hz} {if_hz}
write load.raw v(ifc_p) v(ifc_n) v(if_p) v(if_n)
alter @iload[acmag] = 0
alter @iout[acmag] = 1
ac lin 1 {if_hz} {if_hz}
set appendwrite
write load.raw v(if_p) v(if_n)
.endc
.end
"""

MODEL = """
.include {root}/benches/ports.sp
Nmix rf lo_p lo_n if_p if_n iref en vcc 0 mixer
{card}

* RF port through 50 ohm and a 1 nF DC block
Rsrc src rfp 50
Cdc rfp rf 1n
"""

POWER_DOWN = """
* en held low, LO and RF silent
.param en_low = 1
Vrf src 0 dc 0
.option rshunt=1e12
.control
alter @vlo[sin] = [ 0 0 2.25g ]
op
write off.raw i(vcc)
.endc
.end
"""

# the turn-on bench's stimulus on the blocks, read between the quad collectors over a longer record
TURN_ON = """
* en low for one whole window, then rising at 20 ns over 3 ns through the driver's 100 ohm
.param en_low = 1 en_rise = 20n en_edge = 3n

* RF at -30 dBm available, 2.4 GHz
Vrf src 0 dc 0 sin(0 20m 2.4g)
.save v(ifc_p) v(ifc_n) v(en)
.option rshunt=1e12
.tran 20p {stop} 0 20p
.control
run
linearize v(ifc_p) v(ifc_n) v(en)
write turn_on.raw
.endc
.end
"""

TWO_TONE = """
* two tones at 2.40 and 2.42 GHz from the one port, stepped in power at zero crossings
Btone src 0 v = pwl(time, {steps})*(sin(2*pi*{tone_1}*time) + sin(2*pi*{tone_2}*time))

.options {options}
.tran {step} {stop} 0 {step}
.control
{load}
run
linearize v(if_p) v(if_n)
write two_tone.raw v(if_p) v(if_n)
.endc
.end
"""

CONVERT = """
* RF at -30 dBm available, 2.4 GHz
Vrf src 0 dc 0 sin(0 20m 2.4g)
.option rshunt=1e12
.tran 5p {stop} 0 5p
.control
{load}
run
linearize v(if_p) v(if_n) v(rf)
write {name}.raw v(if_p) v(if_n) v(rf)
.endc
.end
"""

TRANSISTORS = """
.include {root}/spice/diamble.sp
.include {root}/benches/fixture.sp
* RF port through 50 ohm and a 1 nF DC block
Rsrc src rfp 50
Cdc rfp rf 1n
"""


def peak(dbm):
    """Open-circuit peak voltage of a 50 ohm source of this available power."""
    return 2 * np.sqrt(2 * Z0 * 1e-3 * 10 ** (dbm / 10))


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    deck.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"model: ngspice exited with {result.returncode} on {name}, see {folder / name}.log")
    if not raw.is_file():
        raise SystemExit(f"model: ngspice wrote no {raw.name}, see {folder / name}.log")
    return rawfile.read(raw)


def only(plots, name, stop=None):
    if len(plots) != 1:
        raise SystemExit(f"model: {name}.raw holds {len(plots)} plots, not one")
    plot = plots[0]
    try:
        if stop is not None:
            plot.require_stop(stop)
    except rawfile.RawFileError as error:
        raise SystemExit(f"model: {name}: {error}") from None
    return plot


def top_level(path=TOP_LEVEL):
    """The elements of the top level's subcircuit, checked against the bench's nets."""
    try:
        ports, elements = netlist.subcircuit(path.read_text(), "diamble")
    except (OSError, ValueError) as error:
        raise SystemExit(f"model: cannot take the blocks from {path}: {error}") from None
    if ports != tuple(PORTS):
        raise SystemExit(f"model: diamble in {path} has the ports {' '.join(ports)}, "
                         f"the bench wires {' '.join(PORTS)}")
    nets = {node for element in elements for node in element.nodes}
    missing = sorted(set(INNER) - nets)
    if missing:
        raise SystemExit(f"model: diamble in {path} has no net {', '.join(missing)}, which the block benches use")
    clash = sorted(set(OWN) & nets)
    if clash:
        raise SystemExit(f"model: diamble in {path} uses {', '.join(clash)}, a net of the bench's own")
    return elements


def blocks(header, top, moved=None):
    """The bench's ports and the top level's elements, with moved nets renamed on every block but the core."""
    moved = moved or {}
    outside = {node for element in top if element.cell != roles.CORE for node in element.nodes}
    lost = sorted(set(moved) - outside)
    if lost:
        raise SystemExit(f"model: no block of the top level outside the core touches {', '.join(lost)}")
    lines = [element.line(PORTS if element.cell == roles.CORE else PORTS | moved) for element in top]
    return header + PORTS_DECK.format(root=ROOT) + "\n".join(lines) + "\n"


def value(plot, name):
    return float(np.real(plot[name][0]))


def operating_point(folder, header, top):
    plot = only(run(folder, "op", blocks(header.format(title="operating point"), top) + OPERATING_POINT), "op")
    return {name: value(plot, f"v({name})") for name in ("tc_p", "tc_n", "rf", "lo_p", "lo_n", "iref", "if_p", "if_n")}


def branches(folder, header, top, point):
    """RF port impedance, and each branch's current against the port voltage."""
    deck = blocks(header.format(title="transconductor branches"), top, SPARE_BASES) + BRANCHES.format(
        base=f"{min(point['tc_p'], point['tc_n']) - 0.6:.4f}", tc_p=f"{point['tc_p']:.6f}",
        tc_n=f"{point['tc_n']:.6f}", first_peak=f"{peak(FIRST_DBM):.6e}", step_db=STEP_DB,
        step=f"{BRANCH_STEP:.6e}", last=BRANCH_STEPS - 1, rf_hz=f"{RF_HZ:.6e}",
        stop=f"{BRANCH_STEPS * BRANCH_STEP:.6e}")
    plot = only(run(folder, "branches", deck), "branches", BRANCH_STEPS * BRANCH_STEP)
    time = plot.scale
    port = []
    into_port = []
    cb = []
    ce = []
    for step in range(BRANCH_STEPS):
        window = {"start": (step + 1) * BRANCH_STEP - BRANCH_WINDOW, "duration": BRANCH_WINDOW, "grid": BRANCH_GRID}
        port.append(spectrum.line(time, plot["v(rf)"], RF_HZ, **window))
        into_port.append(spectrum.line(time, (plot["v(src)"] - plot["v(rfp)"]) / Z0, RF_HZ, **window))

        # a branch current is what its collector draws from the quad emitter
        cb.append(spectrum.line(time, -plot["i(vtcp)"], RF_HZ, **window))
        ce.append(spectrum.line(time, -plot["i(vtcn)"], RF_HZ, **window))
    port = np.array(port)
    rin, cin = modelfit.parallel_rc(port[0] / into_port[0], RF_HZ)
    fitted = {"rin": rin, "cin": max(cin, 0.0)}
    for name, current in (("cb", np.array(cb)), ("ce", np.array(ce))):
        gain = current / port
        small, knee = modelfit.fit_compression(np.abs(port), gain)
        signed, tau, residue = modelfit.branch(gain[0], RF_HZ)
        print(f"model: {name.upper()} branch {1e3 * abs(gain[0]):.3f} mS at -30 dBm, "
              f"{abs(gain[-1]) / abs(gain[0]):.3f} of it at {FIRST_DBM + STEP_DB * (BRANCH_STEPS - 1):.0f} dBm, "
              f"phase {np.degrees(np.angle(gain[0])):.1f} deg", flush=True)
        if residue:
            print(f"model: {name.upper()} branch leads by {np.degrees(residue):.2f} deg, which one pole cannot hold")
        fitted[f"g{name}"] = signed * small / abs(gain[0])
        fitted[f"vk{name}"] = knee
        fitted[f"t{name}"] = tau
    if cin < 0:
        print(f"model: the RF port reads {cin * 1e15:.1f} fF, held at zero in the model")
    return fitted


def quad(folder, header, top, emitter, lo_peak):
    name = f"quad_{emitter}_{'low' if lo_peak < LO_PEAK else 'nominal'}"
    deck = blocks(header.format(title=f"quad commutation from {emitter}"), top) + QUAD.format(
        emitter=emitter, test_peak=f"{TEST_PEAK:.6e}", rf_hz=f"{RF_HZ:.6e}", stop=f"{QUAD_STOP:.6e}",
        lo_peak=f"{lo_peak:.6f}", name=name)
    plot = only(run(folder, name, deck), name, QUAD_STOP)
    time = plot.scale
    window = {"start": time[-1] - WINDOW, "duration": WINDOW, "grid": GRID}

    # Read the test current's phasor with the same DFT as the collectors'. Its own fine grid
    # keeps the 5 ps record's interpolation loss (0.05 % at 2.4 GHz) out of the shares.
    fine = window["start"] + TEST_STEP * np.arange(round(WINDOW / TEST_STEP) + 1)
    test = TEST_PEAK * np.sin(2 * np.pi * RF_HZ * fine)
    return {
        "lo": abs(spectrum.line(time, plot["v(lo_p)"] - plot["v(lo_n)"], LO_HZ, **window)),
        "bases": spectrum.line(time, plot["v(lb_p)"] - plot["v(lb_n)"], LO_HZ, **window),
        "ifc": spectrum.line(time, plot["v(ifc_p)"] - plot["v(ifc_n)"], IF_HZ, **window),
        "test": spectrum.line(fine, test, RF_HZ, **window),
        "idd": -spectrum.line(time, plot["i(vcc)"], 0.0, **window).real,
        "tc_p": spectrum.line(time, plot["v(tc_p)"], 0.0, **window).real,
        "tc_n": spectrum.line(time, plot["v(tc_n)"], 0.0, **window).real,
    }


def load(folder, header, top):
    deck = blocks(header.format(title="loads and followers"), top) + LOAD.format(if_hz=f"{IF_HZ:.6e}")
    plots = run(folder, "load", deck)
    if len(plots) != 2:
        raise SystemExit(f"model: load.raw holds {len(plots)} plots, not two")
    collectors, pins = plots
    load_impedance = collectors["v(ifc_p)"][0] - collectors["v(ifc_n)"][0]
    follower = (collectors["v(if_p)"][0] - collectors["v(if_n)"][0]) / load_impedance
    seen = pins["v(if_p)"][0] - pins["v(if_n)"][0]
    source = 1 / (1 / seen - 1 / IF_LOAD)
    rl, cl = modelfit.parallel_rc(load_impedance, IF_HZ)
    rout = source.real / 2
    return {"rl": rl, "cl": max(cl, 0.0), "rout": rout,
            "af": abs(follower * (IF_LOAD + 2 * rout) / IF_LOAD)}, load_impedance


def power_down(folder, header, top):
    """Off current from an operating point with en low, and the turn-on time constant."""
    plot = only(run(folder, "off", blocks(header.format(title="power-down"), top) + POWER_DOWN), "off")
    off = -value(plot, "i(vcc)")
    # The model takes only the turn-on time, read between the quad collectors, where the line forms, so
    # that a slip at the IF buffer's inputs, which cancels the line at the IF pins, leaves it standing.
    # The record runs twice the turn-on bench's, and no first-order approach is fitted, so that a small
    # line that settles slowly or overshoots under a planted fault still gives a time.
    deck = TURN_ON.format(stop=f"{TURN_ON_STOP:.6g}")
    plot = only(run(folder, "turn_on", blocks(header.format(title="turn-on"), top) + deck), "turn_on", TURN_ON_STOP)
    try:
        _, _, _, reading, _ = post.turn_on_reading(plot.scale, plot, float(os.environ["SIGNOFF_VDD"]),
                                                   nodes=("ifc_p", "ifc_n"), stop=TURN_ON_STOP, fit=False)
    except ValueError as error:
        raise SystemExit(f"model: turn-on: {error}") from None
    ton = reading.time / np.log(1 / (1 - 10 ** (-WITHIN_DB / 20)))
    print(f"model: off current {off * 1e6:.4g} uA; the IF line between the quad collectors settles within {WITHIN_DB} dB "
          f"{reading.time * 1e6:.3f} us after en rises, so ton = {ton * 1e9:.1f} ns", flush=True)
    return {"ioff": max(off, 0.0), "ton": ton}


def fit(folder, header, top):
    point = operating_point(folder, header, top)
    nominal_p = quad(folder, header, top, "tc_p", LO_PEAK)
    nominal_n = quad(folder, header, top, "tc_n", LO_PEAK)
    low_p = quad(folder, header, top, "tc_p", LO_LOW_PEAK)

    # The quad emitters ride at twice the LO and sit about 0.1 V above their LO-off level,
    # so the branches are held at their mean with the LO running, where the CE's VCE is.
    held = {"tc_p": nominal_p["tc_p"], "tc_n": nominal_p["tc_n"]}
    print(f"model: quad emitters at {point['tc_p']:.3f} and {point['tc_n']:.3f} V with the LO off, "
          f"{held['tc_p']:.3f} and {held['tc_n']:.3f} V on average with it running", flush=True)
    parameters = branches(folder, header, top, held)
    parameters.update({"vrf": point["rf"], "vlo": (point["lo_p"] + point["lo_n"]) / 2,
                       "vif": (point["if_p"] + point["if_n"]) / 2, "rref": point["iref"] / 100e-6})
    loads, load_impedance = load(folder, header, top)
    parameters.update(loads)

    # LO buffer limit from the two drives, then the switching voltage from their commutation
    drives = [low_p["lo"], nominal_p["lo"]]
    limit, knee = modelfit.fit_limiter(drives, [abs(low_p["bases"]), abs(nominal_p["bases"])])
    switch = modelfit.fit_switch(drives, [abs(low_p["ifc"]), abs(nominal_p["ifc"])], limit, knee)
    fundamental = modelfit.switching_fundamental(nominal_p["lo"], limit, knee, switch)
    print(f"model: LO {nominal_p['lo']:.3f} V at the pins gives {abs(nominal_p['bases']):.3f} V at the quad bases, "
          f"switching fundamental {fundamental:.3f}", flush=True)

    # LO pins' load on the 100 ohm source, from the open-circuit peak and the pin voltage
    parameters["rlo"] = 100.0 * nominal_p["lo"] / (LO_PEAK - nominal_p["lo"])

    # signed share of each emitter's current that the quad commutates
    shares = {}
    for name, reading, polarity in (("kp", nominal_p, 1), ("kn", nominal_n, -1)):
        share, residual = modelfit.commutated_share(reading["ifc"], reading["test"], reading["bases"],
                                                    load_impedance, fundamental, polarity=polarity)
        print(f"model: {name} = {share:+.4f}, residual phase {np.degrees(residual):+.1f} deg", flush=True)
        shares[name] = share
    parameters.update({"vbmax": limit, "vlok": knee, "vsw": switch, "idd": nominal_p["idd"] - REFERENCE, **shares})
    parameters.update(power_down(folder, header, top))
    return parameters


UNITS = {"vrf": "V", "rin": "ohm", "cin": "F", "gcb": "S", "vkcb": "V", "tcb": "s", "gce": "S", "vkce": "V",
         "tce": "s", "vlo": "V", "rlo": "ohm", "vbmax": "V", "vlok": "V", "vsw": "V", "kp": "", "kn": "", "rl": "ohm",
         "cl": "F", "af": "", "rout": "ohm", "vif": "V", "idd": "A", "rref": "ohm", "ioff": "A", "ton": "s"}


def card(parameters, corner):
    missing = set(UNITS) - set(parameters)
    if missing:
        raise SystemExit(f"model: no fit for {', '.join(sorted(missing))}")
    for name, number in parameters.items():
        if not np.isfinite(number):
            raise SystemExit(f"model: parameter {name} is {number}")
    lines = [f"* Diamble model card, {corner}, fitted by benches/model.py from the block benches",
             ".model mixer diamble"]
    lines += [f"+ {name}={parameters[name]:.6e}" for name in UNITS]
    return "\n".join(lines) + "\n"


def two_tone(folder, deck_head, options="reltol=1e-6 abstol=1e-15 vntol=1e-12", time_step="2p",
             load=f"pre_osdi {OSDI}"):
    step = TWO_TONE_SETTLE + TWO_TONE_WINDOW
    stop = step * len(TWO_TONE_DBM)
    points = []
    for index, dbm in enumerate(TWO_TONE_DBM):
        level = f"{peak(dbm):.6e}"
        points += [f"{index * step:.6e}" if index == 0 else f"{index * step + 1e-15:.6e}", level,
                   f"{(index + 1) * step:.6e}", level]
    deck = deck_head + TWO_TONE.format(
        steps=", ".join(points), tone_1=f"{TONES_HZ[0]:.6e}", tone_2=f"{TONES_HZ[1]:.6e}",
        stop=f"{stop:.6e}", options=options, step=time_step, load=load)
    plot = only(run(folder, "two_tone", deck), "two_tone", stop)
    time = plot.scale
    output = plot["v(if_p)"] - plot["v(if_n)"]
    rows = []
    for index, dbm in enumerate(TWO_TONE_DBM):
        start = index * step + TWO_TONE_SETTLE
        reading = intermod.intermod(time, output, start=start, duration=TWO_TONE_WINDOW, input_dbm=dbm, load=2e3,
                                    grid=TWO_TONE_GRID)
        worst = int(np.argmax(np.array(reading.im3_dbm) - np.array(reading.tone_dbm)))
        rows.append((dbm, reading.tone_dbm[worst], reading.im3_dbm[worst]))
    return np.array(rows)


def write_table(folder, rows):
    with open(folder / "two_tone.csv", "w") as table:
        table.write("input_dbm,fundamental_dbm,im3_dbm\n")
        for row in rows:
            table.write(f"{row[0]:.2f},{row[1]:.4f},{row[2]:.4f}\n")

    # free slopes show whether the sweep stays weakly nonlinear
    linear_slope = np.polyfit(rows[:, 0], rows[:, 1], 1)[0]
    third_slope = np.polyfit(rows[:, 0], rows[:, 2], 1)[0]
    print(f"model: fundamental slope {linear_slope:.3f}, IM3 slope {third_slope:.3f}")
    if abs(linear_slope - 1) > SLOPE_TOLERANCE or abs(third_slope - 3) > SLOPE_TOLERANCE:
        raise SystemExit(f"model: the two-tone slopes depart from 1 and 3 by more than {SLOPE_TOLERANCE}, "
                         "so the sweep is not in the weakly nonlinear range")


def conversion(folder, name, text):
    plot = only(run(folder, name, text), name, CONVERT_STOP)
    return post.conversion_gain_db(plot.scale, plot)


def show_views():
    """Name the view of each block in the netlist that signoff supplies: the fits run on the blocks
    under the top level's own instance lines, the comparison on the top level that the netlist holds."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    extracted = set(re.findall(r"^\* (\S+), extracted by Magic\s*$", text, re.MULTILINE))
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}
    for name in netlist.BLOCKS:
        view = "extracted" if name in extracted else "schematic" if name in defined else "missing"
        print(f"model: the block benches fit on {name}, {view}")
    top = ("the macro, extracted" if netlist.TOP in extracted
           else "the top level's schematic over the blocks above")
    print(f"model: the comparison with the transistors runs on {top}")


def transistor_header():
    return HEADER.replace("{header}", os.environ["SIGNOFF_HEADER"]).replace("{netlist}", os.environ["SIGNOFF_NETLIST"])


def transistors_two_tone():
    """The model's two-tone test on the whole mixer's transistors, too long for every run."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = transistor_header()
    print(f"model: two tones at {len(TWO_TONE_DBM)} powers on the transistors", flush=True)
    try:
        rows = two_tone(folder, header.format(title="two tones, transistors") + TRANSISTORS.format(root=ROOT),
                        options="rshunt=1e12 reltol=1e-5", time_step="5p", load="")
        iip3 = intermod.intercept(rows[:, 0], rows[:, 1], rows[:, 2]).iip3_dbm
    except ValueError as error:
        raise SystemExit(f"model: {error}") from None
    write_table(folder, rows)
    print(f"transistor_iip3_dbm = {iip3:.6g}")


def main():
    if sys.argv[1:] == ["transistors"]:
        transistors_two_tone()
        return
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    if not OSDI.is_file():
        raise SystemExit(f"model: {OSDI} is missing, run make model")
    header = transistor_header()
    top = top_level()
    show_views()

    # fit from the block benches
    print(f"model: block benches on the transistors, {len(top)} elements of the top level", flush=True)
    try:
        parameters = fit(folder, header, top)
    except ValueError as error:
        raise SystemExit(f"model: {error}") from None
    text = card(parameters, corner)
    (folder / "model_card.spice").write_text(text)
    print(text, end="")

    # two tones on the model
    model = MODEL_HEADER.replace("{header}", os.environ["SIGNOFF_HEADER"]) + MODEL.format(root=ROOT, card=text)
    print(f"model: two tones at {len(TWO_TONE_DBM)} powers on the model", flush=True)
    try:
        rows = two_tone(folder, model.format(title="two tones"))
        iip3 = intermod.intercept(rows[:, 0], rows[:, 1], rows[:, 2]).iip3_dbm
    except ValueError as error:
        raise SystemExit(f"model: {error}") from None
    write_table(folder, rows)

    # the same conversion test on the transistors and on the model
    print("model: -30 dBm conversion on the transistors and on the model", flush=True)
    try:
        transistors = conversion(folder, "convert_transistors",
                                 header.format(title="conversion, transistors")
                                 + TRANSISTORS.format(root=ROOT) + CONVERT.format(
                                     stop=f"{CONVERT_STOP:.6e}", load="", name="convert_transistors"))
        behavioural = conversion(folder, "convert_model", model.format(title="conversion, model") + CONVERT.format(
            stop=f"{CONVERT_STOP:.6e}", load=f"pre_osdi {OSDI}", name="convert_model"))
    except ValueError as error:
        raise SystemExit(f"model: {error}") from None

    figures = {"iip3_dbm": iip3, "transistor_gain_db": transistors, "model_gain_db": behavioural,
               "gain_error_db": abs(behavioural - transistors)}
    for name, number in figures.items():
        if not np.isfinite(number):
            raise SystemExit(f"model: {name} is {number}")
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    main()
