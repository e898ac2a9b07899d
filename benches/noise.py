# Diamble noise bench

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import netlist, noise, rawfile, roles  # noqa: E402

PHASES = 64
LO_OPEN_PEAK = 0.6707
IF_HZ = 150e6
RF_HZ = 2.4e9
SOURCE = "rsrc"
IF_OUT = "v(if_p,if_n)"
TC_OUT = "v(xdut.tc_p,xdut.tc_n)"
PLOTS_PER_PHASE = 5

# Contributor groups outside the blocks by device name, and the buffers of a hierarchical netlist
GROUPS = {
    SOURCE: "source",
    "*.xdut.xlo.*": "lo_buffer",
    "*.xdut.xif.*": "if_buffer",
    "rlop": "lo_source",
    "rlon": "lo_source",
}

# Blocks whose every device is one group
WHOLE = ("lo_buffer", "if_buffer")

# Core blocks by the nets that a device touches inside the core
# A device belongs to a block when it touches one of the block's own nets and
# nothing beyond its own and allowed nets. The extracted core renames its
# devices but keeps these nets, so the same rules serve both views.
CORE = "core"
CORE_BLOCKS = {
    "r_e": ({"rf"}, {"gnd"}),
    "cb_branch": ({"ib_cb", "xtc_cb_b", "xtc_cb_e", "xtc_cbr_e"}, {"rf", "tc_p", "gnd"}),
    "ce_branch": ({"xtc_ce_b", "xtc_ce_e1", "xtc_ce_e2", "xtc_ce_s"}, {"rf", "tc_n", "gnd"}),
    "ce_bias": ({"ib_ce", "xtc_cer_b", "xtc_cer_e"}, {"xtc_ce_b", "gnd"}),
    "bleed": ({"tc_n", "tc_p"}, {"vcc", "gnd"}),
    "quad": ({"lb_p", "lb_n", "ifc_p", "ifc_n"}, {"tc_p", "tc_n", "vcc", "gnd"}),
    "dummies": ({"vcc"}, {"gnd"}),
}

# Bias blocks by the nets that a device touches inside the bias
# The PMOS mirror feeds the front end's replicas; the power-down switches touch en or en_b, and
# the shorted dummies at the ends of each row touch a rail alone.
BIAS_BLOCKS = {
    "bias_frontend": ({"pg", "ib_cb", "ib_ce"}, {"iref", "vcc", "gnd"}),
    "bias": ({"iref", "tail", "sink_p", "sink_n"}, {"gnd"}),
    "power_down": ({"en", "en_b"}, {"iref", "pg", "ib_cb", "ib_ce", "vcc", "gnd"}),
    "dummies": ({"vcc", "gnd"}, set()),
}

# cells whose devices are grouped by their nets, so that a drawn cell's renamed devices keep their groups
NET_BLOCKS = {CORE: CORE_BLOCKS, "bias": BIAS_BLOCKS}

# Elements that the extraction adds: wire capacitors and resistors, port ties, floating metal
WIRING = re.compile(r"(cw|rw|rtie|rfloat|rlabel|rsubstrate)\d*")

# Groups whose noise reaches the quad through the front end, as the signal
# does; each of their devices takes its own 2.4 GHz over 150 MHz ratio
FRONT_END = {"source", "cb_branch", "r_e", "ce_branch", "ce_bias", "bias_frontend"}

DECK = """Diamble noise bench at frozen LO phases
.include {header}
.include {netlist}
.include {root}/spice/diamble.sp
.include {root}/benches/fixture.sp

* RF port, source held at 290 K
* ngspice 45 puts the noise of a resistor given temp= at the wrong temperature,
* so the source is offset from the corner temperature with dtemp
Vrf src 0 dc 0 ac 1
Rsrc src rfp 50 dtemp={source_dtemp}
Cdc rfp rf 1n

.option rshunt=1e12
.control
set appendwrite
let count = {phases}
let k = 0
while k < count

  * hold the LO source at its value half a step after phase k
  let lo = {lo_peak} * cos(2 * pi * (k + 0.5) / count)
  alter vlo dc = $&lo

  * output noise and the front end at both frequencies
  noise {if_out} vrf lin 1 {if_hz} {if_hz} 1
  write noise.raw
  noise {tc_out} vrf lin 1 {if_hz} {if_hz} 1
  write noise.raw
  noise {tc_out} vrf lin 1 {rf_hz} {rf_hz} 1
  write noise.raw
  ac lin 1 {if_hz} {if_hz}
  write noise.raw {if_out} {tc_out}
  ac lin 1 {rf_hz} {rf_hz}
  write noise.raw {tc_out}

  * free this phase's plots, which ngspice otherwise keeps to the end
  * With the drawn bias's fingers each plot holds many contributors, and 64 phases took 5.6 GB.
  destroy all

  let k = k + 1
end
.endc
.end
"""


def simulate(folder):
    deck = folder / "noise.sp"
    raw = folder / "noise.raw"
    raw.unlink(missing_ok=True)
    deck.write_text(DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
        source_dtemp=f"{16.85 - float(os.environ['SIGNOFF_TEMP']):.4f}",
        phases=PHASES, lo_peak=LO_OPEN_PEAK, if_out=IF_OUT, tc_out=TC_OUT,
        if_hz=f"{IF_HZ:.6e}", rf_hz=f"{RF_HZ:.6e}"))
    print(f"noise: running {PHASES} frozen LO phases", flush=True)
    with open(folder / "noise.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"noise: ngspice exited with {result.returncode}, see {folder / 'noise.log'}")
    plots = rawfile.read(raw)
    if len(plots) != PHASES * PLOTS_PER_PHASE:
        raise SystemExit(f"noise: {len(plots)} plots in noise.raw, expected {PHASES * PLOTS_PER_PHASE}")
    return [plots[k * PLOTS_PER_PHASE:(k + 1) * PLOTS_PER_PHASE] for k in range(PHASES)]


def single(plot, name, frequency):
    if abs(float(np.real(plot.scale[0])) - frequency) > 1e-6 * frequency or len(plot.scale) != 1:
        raise SystemExit(f"noise: plot {plot.name!r} is not one point at {frequency:.6g} Hz")
    return complex(plot[name][0])


def ratio(at_rf, at_if):
    if at_if > 0:
        return at_rf / at_if
    if at_rf == 0:
        return 0.0
    raise SystemExit("noise: a front-end device is silent at 150 MHz but not at 2.4 GHz")


def blocks(contributors):
    """Each noise contributor's block: by its nets inside the core and the bias, by its cell in the
    LO and IF buffers, and by name outside the blocks."""
    texts = netlist.bench_texts(ROOT)
    try:
        # the CE cells' emitter nets by their role, since the macro's extraction leaves them unnamed
        cells_of_ce = roles.pick(roles.npn_roles(texts), "CE cell")
        own, allowed = CORE_BLOCKS["ce_branch"]
        rules = {CORE: {**CORE_BLOCKS, "ce_branch": (own | {one.nets[2] for one in cells_of_ce}, allowed)},
                 "bias": BIAS_BLOCKS}
        cells = [netlist.cell(texts, name) for name in (*NET_BLOCKS, *WHOLE)]
        found = {}
        for name in contributors:
            found[name] = _block(name, cells, rules)
    except ValueError as error:
        raise SystemExit(f"noise: {error}") from None
    return found


def _block(name, cells, rules=None):
    rules = rules or NET_BLOCKS
    path = name.lower().partition(".")[2]
    try:
        device = netlist.owner(name, [one for cell in cells for one in cell.devices])
    except ValueError:
        if any(path.startswith(cell.path + ".") for cell in cells):
            raise
        # outside every block: the bench's own elements, and the wires between blocks in the macro
        if path.startswith("xdut.") and WIRING.fullmatch(path.rsplit(".", 1)[-1]):
            return "wiring"
        return noise.block_of(name, GROUPS)
    cell = next(cell for cell in cells if device in cell.devices)
    if device.model in netlist.PLAIN and WIRING.fullmatch(device.path.rsplit(".", 1)[-1]):
        return "wiring"
    kind = cell.instance.cell
    if kind in WHOLE:
        return kind
    matches = netlist.blocks_of(device.nets, rules[kind])
    if len(matches) != 1:
        raise ValueError(f"{name} on {' '.join(device.nets)} falls in {len(matches)} {kind} blocks "
                         f"({', '.join(matches) or 'none'}), not one")
    return matches[0]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    runs = simulate(folder)
    groups = blocks(noise.device_densities(runs[0][0]))

    gains, gain_ratio = [], []
    densities, density_ratio = {}, {}
    for k, (output, front_if, front_rf, ac_if, ac_rf) in enumerate(runs):
        gains.append(single(ac_if, IF_OUT, IF_HZ))
        gain_ratio.append(single(ac_rf, TC_OUT, RF_HZ) / single(ac_if, TC_OUT, IF_HZ))
        at_output = noise.device_densities(output)
        at_if = noise.device_densities(front_if)
        at_rf = noise.device_densities(front_rf)
        for device, value in at_output.items():
            densities.setdefault(device, np.zeros(PHASES))[k] = value[0]
            if groups[device] in FRONT_END:
                density_ratio.setdefault(device, np.zeros(PHASES))[k] = ratio(at_rf[device][0], at_if[device][0])

    figure = noise.dsb_noise_figure(np.array(gains), densities, gain_ratio=np.array(gain_ratio),
                                    density_ratio=density_ratio, groups=groups, source=SOURCE)

    print("DSB noise figure, an estimate from .noise at frozen LO phases")
    for group, share in sorted(figure.groups.items(), key=lambda item: -item[1]):
        print(f"share_{group} = {share:.4g}")
    print(f"nf_dsb_db = {figure.nf_db:.4f}")
    print(f"nf_dsb_32_db = {figure.nf_half_db:.4f}")
    # port voltage is half the source voltage when matched
    print(f"port_gain_db = {20 * np.log10(2 * abs(figure.gain)):.3f}")


if __name__ == "__main__":
    main()
