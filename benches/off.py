# Diamble power-down bench

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import netlist, powerdown, rawfile, roles, spectrum  # noqa: E402

GRID = 50e6
WINDOW = 20e-9
STOP = 30e-9
HIGHEST_VDD = 2.625
VCE_HELD = 1.5          # above this VCE a device's base must be held to its emitter
PROBE_HZ = 1e3

DECK = """Diamble power-down bench
.include {header}
.include {netlist}
.include {root}/spice/diamble.sp
.include {root}/benches/fixture.sp

* en held low throughout
.param en_low = 1

* RF port through 50 ohm and a 1 nF DC block
Rsrc src rfp 50
Cdc rfp rf 1n

* RF at -30 dBm available, 2.4 GHz
Vrf src 0 dc 0 sin(0 20m 2.4g)

* base-emitter test currents, switched on one at a time
{probes}

.save i(vcc) {saves}
.option rshunt=1e12
.tran 5p {stop} 0 5p
.control
run
linearize
write off.raw
{highest}
{resistances}
.endc
.end
"""

# A second transient at the highest supply, for the VCE list, where the corner runs lower
HIGHEST = """alterparam vdd = {vdd}
reset
run
linearize
write off_highest.raw"""

RESISTANCE = """alter @{source}[acmag] = 1
ac lin 1 {hz} {hz}
let rbe = mag({base} - {emitter})
echo @rbe {index} $&rbe
alter @{source}[acmag] = 0"""


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def deck_text(devices, corner_vdd):
    nodes = sorted({node for one in devices for node in one.nodes[:3] if node != "0"})
    probes, resistances = [], []
    for index, one in enumerate(devices):
        base, emitter = one.nodes[1:3]
        probes.append(f"Ibe{index} {base} {emitter} dc 0 ac 0")
        resistances.append(RESISTANCE.format(source=f"ibe{index}", hz=PROBE_HZ, base=voltage(base),
                                             emitter=voltage(emitter), index=index))
    highest = "" if np.isclose(corner_vdd, HIGHEST_VDD) else HIGHEST.format(vdd=HIGHEST_VDD)
    return DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                       probes="\n".join(probes), saves=" ".join(voltage(node) for node in nodes), stop=STOP,
                       highest=highest, resistances="\n".join(resistances))


def simulate(folder, devices, corner_vdd):
    deck = folder / "off.sp"
    for name in ("off.raw", "off_highest.raw"):
        (folder / name).unlink(missing_ok=True)
    deck.write_text(deck_text(devices, corner_vdd))
    print(f"off: en low at {corner_vdd:g} V, {len(devices)} npn13G2 read at {HIGHEST_VDD:g} V", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "off.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"off: ngspice exited with {result.returncode}, see {folder / 'off.log'}")
    return result.stdout


def record(folder, name):
    raw = folder / name
    if not raw.is_file():
        raise SystemExit(f"off: ngspice wrote no {name}, see {folder / 'off.log'}")
    plot = rawfile.read_plot(raw)
    try:
        plot.require_stop(STOP)
    except rawfile.RawFileError as error:
        raise SystemExit(f"off: {name}: {error}") from None
    return plot


def trace(plot, node):
    return 0.0 * plot.scale if node == "0" else plot[voltage(node)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        found = roles.npn_roles(netlist.bench_texts(ROOT))
    except ValueError as error:
        raise SystemExit(f"off: {error}") from None
    devices = [one for _, one in found]
    stdout = simulate(folder, devices, corner_vdd)

    # average the supply current over the last whole window, the switched reference included
    start = STOP - WINDOW
    spectrum.check_window(WINDOW, GRID)
    plot = record(folder, "off.raw")
    current = -powerdown.window_mean(plot.scale, plot["i(vcc)"], start, WINDOW)

    # read every VCE and VBE at the highest supply over the same window
    highest = plot if np.isclose(corner_vdd, HIGHEST_VDD) else record(folder, "off_highest.raw")
    inside = (highest.scale >= start) & (highest.scale <= STOP)
    vce, vbe = {}, {}
    for role, one in found:
        collector, base, emitter = (trace(highest, node)[inside] for node in one.nodes[:3])
        vce[role] = float(np.max(collector - emitter))
        vbe[role] = float(np.max(base - emitter))
    try:
        resistance = powerdown.echoed(stdout, "@rbe", len(found))
    except ValueError as error:
        raise SystemExit(f"off: {error}, see {folder / 'off.log'}") from None

    print(f"Power-down at {os.environ['SIGNOFF_CORNER']}: npn13G2 at {HIGHEST_VDD:g} V, LO and -30 dBm RF running")
    print("| npn13G2 | VCE (V) | VBE (V) | Base to emitter (kohm) |")
    print("|---|---|---|---|")
    for index, (role, _) in enumerate(found):
        held = f"{resistance[index] / 1e3:.3f}" if vce[role] > VCE_HELD else ""
        print(f"| {role} | {vce[role]:.3f} | {vbe[role]:.4f} | {held} |")
    print()

    figures = {"off_current_ua": 1e6 * current, "vce_off_max_v": max(vce.values())}
    figures |= {f"vce_off_{powerdown.slug(role)}_v": value for role, value in vce.items()}
    exposed = {role: resistance[index] for index, (role, _) in enumerate(found) if vce[role] > VCE_HELD}
    figures |= {f"rbe_off_{powerdown.slug(role)}_kohm": value / 1e3 for role, value in exposed.items()}
    if exposed:
        figures["rbe_off_max_kohm"] = max(exposed.values()) / 1e3
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SystemExit(f"off: {name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
