# Diamble operating point

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import netlist, roles  # noqa: E402

# Core nets with a hand estimate in the plan, by their names inside the core
CORE_NODES = {
    "rf": "0.25",
    "xtc_cb_e": "0.30",
    "xtc_ce_s": "",
    "tc_p": "1.00",
    "tc_n": "1.00",
    "lb_p": "1.85",
    "ifc_p": "2.10",
}

# Core nets read from a device's terminal, because the macro's extraction cannot name them: its two
# CE cells are mirror images, so the match leaves their emitter nets unnamed
ROLE_NODES = {
    "xtc_ce_e1": ("CE cell 1", 2, "0.08"),
}

# Nodes outside the core
NODES = {
    "if_p": "1.2",
    "xdut.tail": "",
    "lo_p": "",
}

# Collector currents with a planned value, mA
CURRENTS = {
    "CB": "1.5",
    "CE cell 1": "1.0",
    "quad 1": "0.75",
    "quad 3": "0.75",
    "LO pair p": "0.5",
    "IF follower p": "0.6",
}

DECK = """Diamble operating point
.include {header}
.include {netlist}
.include {root}/spice/diamble.sp
.include {root}/benches/fixture.sp
Rsrc src rfp 50
Cdc rfp rf 1n
Vrf src 0 dc 0
.option rshunt=1e12
.control
op
{prints}
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    texts = netlist.bench_texts(ROOT)
    try:
        core = netlist.cell(texts, roles.CORE)
        devices = roles.npn_roles(texts)
        by_role = dict(devices)
        nodes = {net: core.node(net) for net in CORE_NODES}
        nodes |= {net: by_role[role].nodes[terminal] for net, (role, terminal, _) in ROLE_NODES.items()}
        nodes |= {node: node for node in NODES}
    except (ValueError, KeyError) as error:
        raise SystemExit(f"op: {error}") from None
    plans = CORE_NODES | {net: plan for net, (_, _, plan) in ROLE_NODES.items()} | NODES
    if core.flat_top:
        view = "the macro's flat netlist"
    elif any(one.path.startswith(core.path + ".") for one in netlist.flatten(texts)[1]):
        view = "core schematic"
    else:
        view = "flat core netlist"

    # print every node and current that the table needs
    prints = [f"echo @node {name} $&v({node})" for name, node in nodes.items()]
    for n, (_, one) in enumerate(devices):
        collector, _, emitter = (f"v({node})" if node != "0" else "0" for node in one.nodes[:3])
        prints.append(f"let vce = {collector} - {emitter}")
        prints.append(f"echo @npn {n} $&vce $&@q.{one.path}.qnpn13g2[ic]")
    prints.append("echo @idd $&i(vcc)")
    deck = folder / "op.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                root=ROOT, prints="\n".join(prints)))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "op.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"op: ngspice exited with {result.returncode}")

    # read the echoed lines back
    voltages, npn, idd = {}, {}, None
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["@node"] and len(words) == 3:
            voltages[words[1]] = float(words[2])
        elif words[:1] == ["@npn"] and len(words) == 4:
            npn[int(words[1])] = (float(words[2]), float(words[3]))
        elif words[:1] == ["@idd"] and len(words) == 2:
            idd = -float(words[1])
    missing = [name for name in nodes if name not in voltages]
    missing += [one.path for n, (_, one) in enumerate(devices) if n not in npn]
    if missing or idd is None:
        raise SystemExit(f"op: no value printed for {missing or ['supply current']}")

    print(f"Operating point at {os.environ['SIGNOFF_CORNER']}, LO and RF at rest, {view}")
    print("| Node | Simulated (V) | Plan (V) |")
    print("|---|---|---|")
    for name in nodes:
        print(f"| {name} | {voltages[name]:.3f} | {plans[name]} |")
    print()
    print("| npn13G2 | VCE (V) | IC (mA) | Plan IC (mA) |")
    print("|---|---|---|---|")
    for n, (role, _) in enumerate(devices):
        vce, ic = npn[n]
        print(f"| {role} | {vce:.3f} | {1e3 * ic:.3f} | {CURRENTS.get(role, '')} |")
    print()
    print(f"op_idd_ma = {1e3 * idd:.4f}")


if __name__ == "__main__":
    main()
