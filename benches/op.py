# Diamble operating point

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import netlist  # noqa: E402

# Nodes with a hand estimate in the plan
NODES = {
    "rf": "0.25",
    "xdut.xcore.xtc.cb_e": "0.30",
    "xdut.xcore.xtc.ce_e1": "0.08",
    "xdut.xcore.xtc.ce_s": "",
    "xdut.tc_p": "1.00",
    "xdut.tc_n": "1.00",
    "xdut.lb_p": "1.85",
    "xdut.ifc_p": "2.10",
    "if_p": "1.2",
    "xdut.tail": "",
    "lo_p": "",
}

# Collector currents with a planned value, mA
CURRENTS = {
    "xdut.xcore.xtc.xqcb": "1.5",
    "xdut.xcore.xtc.xqce1": "1.0",
    "xdut.xcore.xquad.xq1": "0.75",
    "xdut.xcore.xquad.xq3": "0.75",
    "xdut.xlo.xq1": "0.5",
    "xdut.xif.xqp": "0.6",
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
    texts = [Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
             (ROOT / "spice/diamble.sp").read_text(), (ROOT / "benches/fixture.sp").read_text()]
    devices = netlist.npn_devices(texts)
    if not devices:
        raise SystemExit("op: no npn13G2 found")

    # print every node and current that the table needs
    prints = [f"echo @node {node} $&v({node})" for node in NODES]
    for path, collector, _, emitter in devices:
        c = f"v({collector})" if collector != "0" else "0"
        e = f"v({emitter})" if emitter != "0" else "0"
        prints.append(f"let vce = {c} - {e}")
        prints.append(f"echo @npn {path} $&vce $&@q.{path}.qnpn13g2[ic]")
    prints.append("echo @idd $&i(vcc)")
    deck = folder / "op.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                root=ROOT, prints="\n".join(prints)))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "op.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"op: ngspice exited with {result.returncode}")

    # read the echoed lines back
    nodes, npn, idd = {}, {}, None
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["@node"] and len(words) == 3:
            nodes[words[1]] = float(words[2])
        elif words[:1] == ["@npn"] and len(words) == 4:
            npn[words[1]] = (float(words[2]), float(words[3]))
        elif words[:1] == ["@idd"] and len(words) == 2:
            idd = -float(words[1])
    missing = [node for node in NODES if node not in nodes] + [path for path, *_ in devices if path not in npn]
    if missing or idd is None:
        raise SystemExit(f"op: no value printed for {missing or ['supply current']}")

    print(f"Operating point at {os.environ['SIGNOFF_CORNER']}, LO and RF at rest, schematic")
    print("| Node | Simulated (V) | Plan (V) |")
    print("|---|---|---|")
    for node, plan in NODES.items():
        print(f"| {node} | {nodes[node]:.3f} | {plan} |")
    print()
    print("| npn13G2 | VCE (V) | IC (mA) | Plan IC (mA) |")
    print("|---|---|---|---|")
    for path, (vce, ic) in npn.items():
        print(f"| {path} | {vce:.3f} | {1e3 * ic:.3f} | {CURRENTS.get(path, '')} |")
    print()
    print(f"op_idd_ma = {1e3 * idd:.4f}")


if __name__ == "__main__":
    main()
