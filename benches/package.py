# Diamble package bench

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import post  # noqa: E402
from measure import netlist, rawfile  # noqa: E402

STRAPS = ROOT / "spice/package_straps.sp"
TOP_LEVEL = ROOT / "spice/diamble.sp"
MACRO = "diamble"
BLOCKS = ("core", "lo_buffer", "if_buffer", "bias")
PORTS = ("rf", "lo_p", "lo_n", "if_p", "if_n", "iref", "en", "vcc", "gnd")
RAILS = ("vcc", "gnd")
OWN_GROUND = "gnd_own"
FLOORPLANS = ("beside_rf", "top_edge")

# Assumed package: several down-bonds from each supply pin to an exposed pad or the supply lead
BOND_NH = 0.5
BOND_OHM = 0.05

# The macro's benches, whose stimulus the package benches run unchanged
BENCHES = {"match": ROOT / "benches/match.sp", "convert": ROOT / "benches/convert.sp"}
MACRO_LINES = (".include spice/diamble.sp", ".include benches/fixture.sp")

# ground bond inductance of the sweep, nH
SWEEP_NH = tuple(0.125 * step for step in range(13))
S11_LIMIT_DB = -10.0

HEADER = """Diamble package bench: {title}
.include {header}
.include {netlist}
.include {straps}
"""

FIXTURE = """
.include {root}/benches/ports.sp
Xdut rf lo_p lo_n if_p if_n iref en vcc 0 diamble_package
"""


class PackageError(ValueError):
    pass


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?:f|h|v|a|s|hz|ohm)?$")


def spice_value(text):
    """A SPICE number with its scale suffix, such as 2.5e-14 or 10f."""
    found = NUMBER.match(text.lower())
    if found is None:
        raise ValueError(f"{text!r} is not a number")
    return float(found[1]) * SCALE.get(found[2], 1.0)


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def cells(text):
    """The view of each block and of the macro in the netlist that signoff supplies."""
    extracted = set(re.findall(r"^\* (\S+), extracted by Magic\s*$", text, re.MULTILINE))
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}
    return {name: "extracted" if name in extracted else "schematic" if name in defined else "missing"
            for name in (*BLOCKS, MACRO)}


def port_capacitance(text, name):
    """Extracted wiring capacitance on each port of one subcircuit, couplings included, F."""
    body = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if body is None:
        raise PackageError(f"the netlist has no subcircuit {name}")
    ports = body[1].lower().split()
    totals = dict.fromkeys(ports, 0.0)
    for line in body[2].splitlines():
        words = line.lower().split()
        if len(words) == 4 and words[0].startswith("cw"):
            try:
                value = spice_value(words[3])
            except ValueError:
                raise PackageError(f"cannot read the capacitor '{line.strip()}' of {name}") from None
            for node in set(words[1:3]) & set(totals):
                totals[node] += value
    return totals


def top_level(path=TOP_LEVEL):
    """The block instances of the top level, each with its ports' nets."""
    try:
        ports, elements = netlist.subcircuit(path.read_text(), MACRO)
    except (OSError, ValueError) as error:
        raise PackageError(f"cannot take the blocks from {path}: {error}") from None
    if ports != PORTS:
        raise PackageError(f"{MACRO} in {path} has the ports {' '.join(ports)}, the bench wires {' '.join(PORTS)}")
    others = [element.name for element in elements if element.cell not in BLOCKS]
    if others:
        raise PackageError(f"{MACRO} in {path} holds {', '.join(others)}, which are no block")
    found = sorted(element.cell for element in elements)
    if found != sorted(BLOCKS):
        raise PackageError(f"{MACRO} in {path} places {', '.join(found)}, not each of {', '.join(BLOCKS)} once")
    return elements


def wiring(text, elements):
    """Capacitance that the macro's own wiring adds to each of its signal pins, with the block that it sits on.

    The leaf extractions lack the wires between the blocks; the macro's extraction holds them. Each pin
    takes the macro's capacitance on that net less the blocks' own on the ports that it joins.
    """
    macro = port_capacitance(text, MACRO)
    blocks = {cell: port_capacitance(text, cell) for cell in BLOCKS}
    added = {}
    for net in PORTS:
        if net in RAILS:
            continue
        users = [(element.cell, port) for element in elements
                 for port, node in zip(netlist_ports(text, element.cell), element.nodes) if node == net]
        if not users:
            raise PackageError(f"no block of the top level reaches the pin {net}")
        own = sum(blocks[cell].get(port, 0.0) for cell, port in users)
        added[net] = (macro.get(net, 0.0) - own, users[0][0])
    return added


def own_ground(text):
    """The netlist with each subcircuit's gnd renamed, since ngspice joins every node named gnd to node 0,
    inside a subcircuit too, which would short each block's ground past its straps and bond."""
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
        if inside and words and not words[0].startswith("*"):
            line = " ".join(OWN_GROUND if word.lower() == "gnd" else word for word in words)
        if words and words[0].lower() == ".ends":
            inside = False
        lines.append(line)
    renamed = "\n".join(lines) + "\n"
    if re.search(rf"^\s*[^*\s].*\b{OWN_GROUND}\b", text, re.MULTILINE | re.IGNORECASE):
        raise PackageError(f"the netlist already names a node {OWN_GROUND}")
    return renamed


def netlist_ports(text, cell):
    found = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)$", text, re.MULTILINE | re.IGNORECASE)
    if found is None:
        raise PackageError(f"the netlist has no subcircuit {cell}")
    return found[1].lower().split()


def straps(floorplan, rail, text):
    """Ports of one rail's strap subcircuit: the blocks' landings, then the pins."""
    try:
        ports, _ = netlist.subcircuit(text, f"{floorplan}_{rail}")
    except ValueError as error:
        raise PackageError(f"{shown(STRAPS)}: {error}; rewrite it with make straps") from None
    landings = [f"{rail}_{block}" for block in BLOCKS]
    missing = sorted(set(landings) - set(ports))
    if missing:
        raise PackageError(f"{floorplan}_{rail} in {shown(STRAPS)} has no {', '.join(missing)}")
    pins = [port for port in ports if port.startswith("pin_")]
    if not pins or set(ports) != set(landings) | set(pins):
        raise PackageError(f"{floorplan}_{rail} in {shown(STRAPS)} has the ports {' '.join(ports)}")
    return ports, pins


def package(elements, floorplan, vcc, decap_pf, gnd_bond_nh, added):
    """The macro on its package: the blocks on their own supply nodes, the drawn straps, a bond from each
    supply pin to the board, and the macro's wiring on its signal pins."""
    text = STRAPS.read_text()
    lines = [".subckt diamble_package " + " ".join(PORTS), "", "* blocks, each on its own supply nodes"]
    ideal = {"vcc"} if vcc == "ideal" else set()
    for element in elements:
        own = {rail: rail if rail in ideal else f"{rail}_{element.cell}" for rail in RAILS}
        lines.append(element.line(own))

    # straps and bonds
    for rail in RAILS:
        if rail in ideal:
            lines += ["", f"* {rail} ideal: every block on the board's {rail}"]
            continue
        ports, pins = straps(floorplan, rail, text)
        bond = gnd_bond_nh if rail == "gnd" else BOND_NH
        lines += ["", f"* {rail} straps as drawn in the {floorplan} floorplan, and a bond of {bond:g} nH "
                      f"and {BOND_OHM:g} ohm from each pin"]
        lines.append(f"Xstraps_{rail} {' '.join(ports)} {floorplan}_{rail}")
        for pin in pins:
            if bond > 0:
                lines.append(f"Lbond_{pin} {pin} {pin}_bond {bond:.6g}n")
                lines.append(f"Rbond_{pin} {pin}_bond {rail} {BOND_OHM:g}")
            else:
                lines.append(f"Rbond_{pin} {pin} {rail} {BOND_OHM:g}")

    # the macro's wiring between the blocks and the pins
    lines += ["", "* wiring of the macro's signal pins, to the ground of the block that each reaches"]
    for net, (farad, cell) in added.items():
        if farad > 0:
            ground = "gnd" if "gnd" in ideal else f"gnd_{cell}"
            lines.append(f"Cwire_{net} {net} {ground} {farad:.6e}")

    # Decoupling at the core, for the study of doc/verification.md: a capacitor straight from the core's
    # vcc landing to its gnd landing, with no strap of its own
    if decap_pf > 0:
        lines += ["", "* decoupling from the core's vcc to its gnd",
                  f"Cdecap {'vcc' if 'vcc' in ideal else 'vcc_core'} gnd_core {decap_pf:g}p"]
    lines += [".ends diamble_package", ""]
    return "\n".join(lines)


def stimulus(bench):
    """The macro bench's own lines after its top level and fixture."""
    lines = BENCHES[bench].read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.strip() in MACRO_LINES]
    if len(found) != len(MACRO_LINES):
        raise PackageError(f"{shown(BENCHES[bench])} does not include {' and '.join(MACRO_LINES)}")
    return "\n".join(lines[max(found) + 1:]) + "\n"


def simulate(folder, name, deck, bench):
    """Run one deck in the run's folder and read the raw file that its bench writes."""
    raw = folder / f"{bench}.raw"
    raw.unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise PackageError(f"ngspice exited with {result.returncode} on {name}, see {folder / name}.log")
    if not raw.is_file():
        raise PackageError(f"ngspice wrote no {raw.name} for {name}, see {folder / name}.log")
    plot = rawfile.read_plot(raw)
    raw.rename(folder / f"{name}.raw")
    return plot.scale, plot


def deck(bench, title, elements, floorplan, vcc, decap_pf, gnd_bond_nh, added, cells):
    header = HEADER.format(title=title, header=os.environ["SIGNOFF_HEADER"], netlist=cells, straps=STRAPS)
    return (header + "\n" + package(elements, floorplan, vcc, decap_pf, gnd_bond_nh, added)
            + FIXTURE.format(root=ROOT) + stimulus(bench))


def largest_passing(inductances, s11_db, limit=S11_LIMIT_DB):
    """Largest inductance whose S11 stays at the limit, interpolated between sweep points, or None
    when the first point already misses it; the last point when none misses it."""
    inductances, s11_db = np.asarray(inductances, dtype=float), np.asarray(s11_db, dtype=float)
    if inductances.ndim != 1 or inductances.shape != s11_db.shape or inductances.size < 2:
        raise ValueError("the sweep needs two or more points, each an inductance and an S11")
    if np.any(np.diff(inductances) <= 0) or not np.all(np.isfinite(s11_db)):
        raise ValueError("the sweep's inductances must rise and every S11 must be a number")
    missed = np.flatnonzero(s11_db > limit)
    if missed.size == 0:
        return float(inductances[-1])
    first = missed[0]
    if first == 0:
        return None
    low, high = inductances[first - 1], inductances[first]
    return float(low + (limit - s11_db[first - 1]) / (s11_db[first] - s11_db[first - 1]) * (high - low))


def main():
    parser = argparse.ArgumentParser(description="The macro's match and convert benches on a package")
    parser.add_argument("bench", choices=("match", "convert", "sweep"))
    parser.add_argument("--straps", choices=FLOORPLANS, required=True)
    parser.add_argument("--vcc", choices=("bonded", "ideal"), default="bonded")
    parser.add_argument("--decap-pf", type=float, default=0.0)
    options = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    # every block from its own extraction where it has one, the macro's wiring from the macro's
    views = cells(text)
    for name in BLOCKS:
        print(f"package: {name}, {views[name]}")
    missing = [name for name in BLOCKS if views[name] == "missing"]
    if missing:
        raise SystemExit(f"package: the netlist defines no {', '.join(missing)}")
    if views[MACRO] != "extracted":
        raise SystemExit(f"package: the netlist holds no extraction of {MACRO}, whose wiring the bench adds")
    try:
        elements = top_level()
        added = wiring(text, elements)
    except PackageError as error:
        raise SystemExit(f"package: {error}") from None
    for net, (farad, cell) in added.items():
        print(f"package: the macro's wiring adds {1e15 * farad:.1f} fF to {net}, on {cell}")
    if options.decap_pf < 0:
        raise SystemExit(f"package: a decoupling capacitance of {options.decap_pf:g} pF")
    print(f"package: {options.straps} straps, vcc {options.vcc}, bonds {BOND_NH:g} nH and {BOND_OHM:g} ohm, "
          f"decoupling {options.decap_pf:g} pF", flush=True)

    # the blocks' grounds as nodes of their own
    cells_file = folder / "cells_own_ground.spice"
    try:
        cells_file.write_text(own_ground(text))
    except PackageError as error:
        raise SystemExit(f"package: {error}") from None

    try:
        if options.bench == "sweep":
            s11 = []
            for inductance in SWEEP_NH:
                name = f"match_{round(1e3 * inductance)}ph"
                title = f"S11 with {inductance:g} nH on each gnd bond"
                record = simulate(folder, name, deck("match", title, elements, options.straps, options.vcc,
                                                     options.decap_pf, inductance, added, cells_file), "match")
                worst = post.match_figures(*record)["s11_db"]
                print(f"package: {inductance:.3f} nH on each gnd bond, S11 {worst:.2f} dB", flush=True)
                s11.append(worst)
            figures = {f"s11_{round(1e3 * inductance)}ph_db": value for inductance, value in zip(SWEEP_NH, s11)}
            largest = largest_passing(SWEEP_NH, s11)
            if largest is None:
                raise SystemExit(f"package: S11 misses {S11_LIMIT_DB:g} dB with no ground inductance at all")
            figures["gnd_bond_max_nh"] = largest
        else:
            title = f"{options.bench}, {options.straps} straps, vcc {options.vcc}"
            record = simulate(folder, options.bench, deck(options.bench, title, elements, options.straps, options.vcc,
                                                          options.decap_pf, BOND_NH, added, cells_file), options.bench)
            figures = post.match_figures(*record) if options.bench == "match" else post.convert_figures(*record)
    except (PackageError, ValueError, KeyError, rawfile.RawFileError) as error:
        raise SystemExit(f"package: {error}") from None
    post.report(**figures)


if __name__ == "__main__":
    main()
