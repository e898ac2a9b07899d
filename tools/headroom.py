# Quad headroom analysis from a sign-off run and the crossing bench

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import compress  # noqa: E402
from measure import rawfile  # noqa: E402
from tools import settings  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
CROSSING = Path("build/headroom")
CONTRIBUTORS = [("collectors", "transconductor collectors"), ("quad", "quad base-emitter junctions"),
                ("bleed", "bleed units"), ("wiring", "extracted wiring")]
SIDES = {"tc_n": "ce", "tc_p": "cb"}
SHARES = re.compile(r"compress: (tc_[pn]) pair carries (\S+) mA at -30 dBm, its smallest current by step \(%\): (.*)")
TARGET = 10.0   # the stretch row's share at the 1 dB point, %


def printed(log):
    try:
        return settings.printed(log)
    except ValueError as error:
        raise SystemExit(f"headroom: {error}") from None


def need(path):
    if not path.is_file():
        raise SystemExit(f"headroom: {path} is missing")
    return path


def capacitance(corner):
    return printed(need(CROSSING / corner / "spec/crossing" / corner / "command.log"))


def steps(log):
    """Each pair's mean at -30 dBm (mA) and smallest collector current by step (%), from the compress log."""
    found = {}
    for line in need(log).read_text().splitlines():
        if match := SHARES.match(line):
            found[match.group(1)] = (float(match.group(2)), np.array([float(word) for word in match.group(3).split()]))
    if set(found) != set(SIDES):
        raise SystemExit(f"headroom: {log} gives the shares of {', '.join(sorted(found)) or 'no pair'}")
    return found


def steepest_fall(run, corner, net):
    """The emitter node's fastest fall over the first step's window, V/ns."""
    plot = rawfile.read_plot(need(run / "spec/compress" / corner / "compress.raw"))
    start = compress.STEP_LENGTH - compress.WINDOW
    inside = (plot.scale >= start) & (plot.scale < start + compress.WINDOW)
    name = f"v(xdut.{net})"
    if name not in plot:
        raise SystemExit(f"headroom: {name} is not in the compress run at {corner}")
    slope = np.gradient(plot[name][inside], plot.scale[inside])
    return -1e-9 * float(slope.min())


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in rows])


def write(run, document):
    caps = {corner: capacitance(corner) for corner in CORNERS}
    figures = {corner: printed(need(run / "spec/compress" / corner / "command.log")) for corner in CORNERS}
    shares = {corner: steps(run / "spec/compress" / corner / "command.log") for corner in CORNERS}

    # capacitance by contributor
    rows = []
    for net in SIDES:
        for key, label in CONTRIBUTORS:
            rows.append([net, label] + [f"{caps[corner][f'c_{net}_{key}_ff']:.1f}" for corner in CORNERS])
        rows.append([net, "total"] + [f"{sum(caps[corner][f'c_{net}_{key}_ff'] for key, _ in CONTRIBUTORS):.1f}"
                                      for corner in CORNERS])
    parts = [table(["Net", "Contributor (fF)", *CORNERS], rows)]

    # the dip from that capacitance and the emitter node's fastest fall
    rows = []
    for net, side in SIDES.items():
        for corner in CORNERS:
            total = sum(caps[corner][f"c_{net}_{key}_ff"] for key, _ in CONTRIBUTORS)
            fall = steepest_fall(run, corner, net)
            estimate = 1e-15 * total * fall * 1e9 * 1e3
            dip = figures[corner][f"quad_dip_{side}_ma"]
            rows.append([net, corner, f"{total:.1f}", f"{fall:.2f}", f"{estimate:.3f}", f"{dip:.3f}",
                         f"{estimate / dip:.2f}"])
    parts.append(table(["Net", "Corner", "C (fF)", "fastest fall (V/ns)", "C x fall (mA)", "printed dip (mA)",
                        "ratio"], rows))

    # the clipping bound at the 1 dB point
    rows = []
    rise = 10 ** (compress.STEP_DB / 20)
    for corner in CORNERS:
        point = figures[corner]["p1db_dbm"]
        mean, share = shares[corner]["tc_n"]
        signal = (share[0] - share[1]) / (rise - 1)
        dip = 100 - share[0] - signal
        gain = 10 ** ((point - compress.FIRST_DBM) / 20)
        linear = 100 - dip - signal * gain
        needed = mean * (dip + signal * gain) / (100 - TARGET)
        rows.append([corner, f"{point:.2f}", f"{dip:.1f}", f"{signal:.1f}", f"{linear:.0f}",
                     f"{figures[corner]['quad_headroom_p1db_pct']:.1f}", f"{mean:.2f}", f"{needed:.2f}"])
    parts.append(table(["Corner", "P1dB (dBm)", "dips at -30 dBm (%)", "RF trough at -30 dBm (%)",
                        "linear share at P1dB (%)", "printed share at P1dB (%)", "pair's mean (mA)",
                        f"mean for {TARGET:.0f}% at P1dB (mA)"], rows))

    text = document.read_text()
    begin, end = "<!-- dips:begin -->", "<!-- dips:end -->"
    head, found, rest = text.partition(begin)
    _, closed, tail = rest.partition(end)
    if not found or not closed:
        raise SystemExit(f"headroom: {document} has no {begin} ... {end} block")
    stamp = (f"Generated by tools/headroom.py from the compress runs of {run} and from `signoff sim "
             f"headroom/crossing.toml crossing --corner NAME` in {CROSSING}.")
    document.write_text(f"{head}{begin}\n{stamp}\n\n" + "\n\n".join(parts) + f"\n{end}{tail}")
    print(f"headroom: {document} rewritten")


def main():
    if sys.argv[1:] == ["corners"]:
        print("\n".join(CORNERS))
        return
    if len(sys.argv) != 3:
        raise SystemExit("usage: headroom.py build/signoff/diamble doc/verification.md | corners")
    write(Path(sys.argv[1]), Path(sys.argv[2]))


if __name__ == "__main__":
    main()
