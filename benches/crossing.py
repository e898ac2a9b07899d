# Diamble crossing bench

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import netlist, roles, terminals  # noqa: E402

LO_HZ = 2.25e9
TEST_LEVEL = 1.0   # DC level of a lone bleed unit's emitter end, near tc_n's

# The LO source's DC value is zero, so the operating point has both quad bases of each
# pair level, as at an LO crossing.
DECK = """Diamble crossing bench
.include {header}
.include {netlist}
.include {root}/spice/diamble.sp
.include {root}/benches/fixture.sp

* RF port at rest behind 50 ohm and 1 nF
Rsrc src rfp 50
Cdc rfp rf 1n
Vrf src 0 dc 0

* lone copies of the bleed units, driven at their emitter end
{units}

.option rshunt=1e12
.control
op
print {charges}
ac lin 1 {lo_hz} {lo_hz}
print {currents}
.endc
.end
"""

# npn13G2 junction capacitances that load the collector: intrinsic and extrinsic base, substrate
COLLECTOR = ("cbc", "cbep", "cbcp")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        texts = netlist.bench_texts(ROOT)
        found = roles.npn_roles(texts)
        core = netlist.cell(texts, "core")
        # the bleed units' own lines, in the core's extraction or in the macro's where it is flat
        holder = netlist.TOP if core.flat_top else "core"
        lines = {element.name: element for element in netlist.subcircuit(texts[0], holder)[1]}
    except ValueError as error:
        raise SystemExit(f"crossing: {error}") from None
    quad = roles.pick(found, "quad")
    collectors = {"tc_p": roles.pick(found, "CB"), "tc_n": roles.pick(found, "CE cell")}
    bleed = roles.bleed_units(core, terminals.RESISTORS)
    if not bleed or not all(collectors.values()):
        raise SystemExit(f"crossing: {len(bleed)} bleed units and {len(collectors['tc_n'])} CE cells in the core")

    # lone bleed units, each between its own source and vcc
    units = []
    for number, device in enumerate(bleed):
        end = device.nets.index("vcc")
        ends = ["vcc", "vcc", "0"]
        ends[1 - end] = f"unit_{number}"
        units.append(f"Vunit_{number} unit_{number} 0 dc {TEST_LEVEL} ac 1")
        units.append(f"Xunit_{number} {' '.join(ends)} {' '.join(lines[device.path.rsplit('.', 1)[-1]].rest)}")

    charges = [f"@q.{one.path}.qnpn13g2[{name}]" for side in collectors.values() for one in side for name in COLLECTOR]
    charges += [f"@q.{one.path}.qnpn13g2[cbe]" for one in quad]
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                       units="\n".join(units), charges=" ".join(charges), lo_hz=f"{LO_HZ:.6e}",
                       currents=" ".join(f"i(vunit_{number})" for number in range(len(bleed))))
    (folder / "crossing.sp").write_text(deck)
    with open(folder / "crossing.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "crossing.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"crossing: ngspice exited with {result.returncode}, see {folder / 'crossing.log'}")
    text = (folder / "crossing.log").read_text()

    def value(name):
        match = re.search(re.escape(name) + r"\s*=\s*(\S+)", text, re.IGNORECASE)
        if not match:
            raise SystemExit(f"crossing: {folder / 'crossing.log'} prints no {name}")
        return match.group(1)

    def unit_farads(number):
        real, imaginary = (float(part) for part in value(f"i(vunit_{number})").rstrip(",").split(","))
        return abs(imaginary) / (2 * np.pi * LO_HZ)

    # extracted wiring from the core's own capacitors, couplings included
    wiring = {"tc_p": 0.0, "tc_n": 0.0}
    for device in core.devices:
        if device.model == "c":
            farads = float(lines[device.path.rsplit(".", 1)[-1]].rest[0])
            for net in set(device.nets[:2]) & set(wiring):
                wiring[net] += farads

    figures = {}
    for net, side in collectors.items():
        figures[f"c_{net}_collectors_ff"] = 1e15 * sum(float(value(f"@q.{one.path}.qnpn13g2[{name}]"))
                                                       for one in side for name in COLLECTOR)
        figures[f"c_{net}_quad_ff"] = 1e15 * sum(float(value(f"@q.{one.path}.qnpn13g2[cbe]"))
                                                 for one in quad if one.nets[2] == net)
        figures[f"c_{net}_bleed_ff"] = 1e15 * sum(unit_farads(number) for number, device in enumerate(bleed)
                                                  if net in device.nets[:2])
        figures[f"c_{net}_wiring_ff"] = 1e15 * wiring[net]
    for name, number in figures.items():
        if not np.isfinite(number):
            raise SystemExit(f"crossing: {name} is {number}")
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    main()
