# Headroom levers on edited copies of a sign-off run's extracted netlists

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import settings  # noqa: E402

OUT = Path("build/levers")
TEMPERATURES = {"tt": 27, "slow_cold": -40, "slow_hot": 85, "fast_cold": -40, "fast_hot": 85}

# where each figure is read: bench, and the run folder of signoff's compress bench that gives the
# corner's header and netlist
RUNS = [("compress", "fast_hot_vdd_2.625"), ("compress", "slow_cold"), ("compress", "fast_cold"),
        ("noise", "slow_hot"), ("supply", "tt")]


def lines_of(pattern, count):
    """An edit that rewrites the first `count` netlist lines matching pattern, and fails on fewer."""
    def edit(text, replace):
        found = 0

        def one(match):
            nonlocal found
            found += 1
            return replace(match) if found <= count else match.group(0)
        new = re.sub(pattern, one, text, flags=re.M)
        if found < count:
            raise SystemExit(f"levers: {pattern!r} matches {found} lines, not {count}")
        return new
    return edit


def change(pattern, count, old, new):
    select = lines_of(pattern, count)
    return lambda text: select(text, lambda match: match.group(0).replace(old, new))


def drop(pattern):
    def edit(text):
        new, found = re.subn(pattern, "", text, flags=re.M)
        if not found:
            raise SystemExit(f"levers: {pattern!r} matches no line")
        return new
    return edit


BLEED = r"^X\d+ tc_n vcc gnd rppd l=65.5u w=1u b=0$"

# Each lever, as edits of the extracted netlists, and what it stands for
LEVERS = {
    "as drawn": ([], "the design before the attempts"),
    "no wiring on tc_n": ([drop(r"^Cw\d+ (tc_n \S+|\S+ tc_n) \S+\n")], "the core's 16.5 fF of extracted wiring on tc_n taken away"),
    "CE cells Nx=3": ([change(r"^Xtc_xqce[12] .* nx=4$", 2, "nx=4", "nx=3")], "each CE cell one emitter smaller"),
    "bleed in rhigh": ([change(BLEED, 4, "rppd l=65.5u w=1u", "rhigh l=12u w=1u")], "the four bleed units drawn in rhigh, about a fifth of the area"),
    "bleed in narrow rppd": ([change(BLEED, 4, "l=65.5u w=1u", "l=32.75u w=0.5u")], "the four bleed units at half the width and length"),
    "half the bleed, longer units": ([change(BLEED, 4, "l=65.5u", "l=131u")], "0.15 mA of bleed through units twice as long"),
    "half the bleed, two units": ([change(BLEED, 2, " tc_n vcc ", " vcc vcc ")], "0.15 mA of bleed, two of the four units made dummies"),
    "half the bleed, two narrow units": ([change(BLEED, 2, " tc_n vcc ", " vcc vcc "),
                                          change(BLEED, 2, "l=65.5u w=1u", "l=32.75u w=0.5u")],
                                         "0.15 mA of bleed through two units at half the width and length"),
    "bleed into tc_p": ([change(BLEED, 4, " tc_n vcc ", " tc_p vcc ")], "the bleed enters the CB side's quad emitters"),
    "CE at 2.1 mA": ([change(r"^X\d+ xtc_ce_s gnd gnd rppd l=8.27u", 1, "l=8.27u", "l=7.08u"),
                      change(r"^X\d+ xtc_cer_e gnd gnd rppd l=7.18u", 1, "l=7.18u", "l=7.27u")],
                     "the CE at 2.1 mA through a 190 ohm shared resistor, the CE-side pair at 1.8 mA"),
    "quad bases 40 mV higher": ([change(r"^X\d+ vcc top gnd rsil l=0.1036m", 1, "l=0.1036m", "l=0.0932m")],
                                "the LO buffer's rsil leg 10% shorter, which lifts the quad bases' DC level"),
    "quad bases 40 mV lower": ([change(r"^X\d+ vcc top gnd rsil l=0.1036m", 1, "l=0.1036m", "l=0.1140m")],
                               "the LO buffer's rsil leg 10% longer, which lowers the quad bases' DC level"),
    "LO loads 280 ohm": ([change(r"^X\d+ top lb_[pn] gnd rppd l=2.2u", 2, "l=2.2u", "l=1.9u")], "a smaller LO swing at the quad bases"),
    "LO loads 360 ohm": ([change(r"^X\d+ top lb_[pn] gnd rppd l=2.2u", 2, "l=2.2u", "l=2.5u")], "a larger LO swing at the quad bases"),
}


def folder_of(name):
    return OUT / re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


def prepare(run, name, bench, point):
    """A run folder with the lever's netlist, and the environment that signoff gives a bench."""
    source = run / "spec/compress" / point
    folder = folder_of(name) / bench / point
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    text = (source / "cells.spice").read_text()
    for edit in LEVERS[name][0]:
        text = edit(text)
    (folder / "cells.spice").write_text(text)
    shutil.copy(source / "header.spice", folder)
    corner = point.split("_vdd_")[0]
    environment = dict(os.environ, SIGNOFF_DIR=str(folder.resolve()), SIGNOFF_HEADER=str((folder / "header.spice").resolve()),
                       SIGNOFF_NETLIST=str((folder / "cells.spice").resolve()), SIGNOFF_CORNER=corner,
                       SIGNOFF_TEMP=str(TEMPERATURES[corner]), SPICE_USERINIT_DIR=str((run / "spice").resolve()))
    return folder, environment


def simulate(run, name, bench, point):
    folder, environment = prepare(run, name, bench, point)
    print(f"levers: {bench} at {point}, {name}", flush=True)
    with open(folder / "command.log", "w") as log:
        if bench == "supply":
            deck = (ROOT / "benches/supply.sp").read_text()
            title, body = deck.split("\n", 1)
            body = body.replace(".include spice/", f".include {ROOT}/spice/").replace(
                ".include benches/", f".include {ROOT}/benches/")
            (folder / "supply.sp").write_text(f"{title}\n.include {folder.resolve()}/header.spice\n"
                                              f".include {folder.resolve()}/cells.spice\n{body}")
            subprocess.run(["ngspice", "-b", "supply.sp"], cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
            command = [sys.executable, str(ROOT / "benches/post.py"), "supply"]
        else:
            command = [sys.executable, str(ROOT / f"benches/{bench}.py")]
        result = subprocess.run(command, cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(f"levers: {bench} at {point}, {name}, failed, see {folder / 'command.log'}")


def figure(name, bench, point, key):
    log = folder_of(name) / bench / point / "command.log"
    try:
        values = settings.printed(log)
    except ValueError as error:
        raise SystemExit(f"levers: {error}") from None
    if key not in values:
        raise SystemExit(f"levers: {log} prints no {key}")
    return values[key]


COLUMNS = [("dip on tc_n at slow_cold, -30 dBm (mA)", "compress", "slow_cold", "quad_dip_ce_ma", ".3f"),
           ("headroom at slow_cold (%)", "compress", "slow_cold", "quad_headroom_pct", ".1f"),
           ("headroom at fast_cold (%)", "compress", "fast_cold", "quad_headroom_pct", ".1f"),
           ("NF at slow_hot (dB)", "noise", "slow_hot", "nf_dsb_db", ".2f"),
           ("Idd at tt (mA)", "supply", "tt", "idd_ma", ".3f"),
           ("largest VCE at fast_hot, 2.625 V (V)", "compress", "fast_hot_vdd_2.625", "vce_max_v", ".3f"),
           ("P1dB at slow_cold (dBm)", "compress", "slow_cold", "p1db_dbm", ".2f")]


def write(run, document):
    lines = ["| Lever | What changes | " + " | ".join(column[0] for column in COLUMNS) + " |",
             "|---|---|" + "---|" * len(COLUMNS)]
    for name, (_, about) in LEVERS.items():
        cells = [f"{figure(name, bench, point, key):{style}}" for _, bench, point, key, style in COLUMNS]
        lines.append(f"| {name} | {about} | " + " | ".join(cells) + " |")
    stamp = (f"Generated by tools/levers.py, which runs the project's benches on edited copies of the extracted "
             f"netlists of {run}, with signoff's own start-up file from that run.")
    try:
        settings.rewrite_block(document, "levers", f"{stamp}\n\n" + "\n".join(lines))
    except ValueError as error:
        raise SystemExit(f"levers: {error}") from None
    print(f"levers: {document} rewritten")


def main():
    if sys.argv[1:2] == ["runs"]:
        for name in LEVERS:
            for bench, point in RUNS:
                print(f"'{name}' {bench} {point}")
        return
    if sys.argv[1:2] == ["run"] and len(sys.argv) == 6:
        simulate(Path(sys.argv[2]), sys.argv[3], sys.argv[4], sys.argv[5])
        return
    if sys.argv[1:2] == ["write"] and len(sys.argv) == 4:
        write(Path(sys.argv[2]), Path(sys.argv[3]))
        return
    raise SystemExit("usage: levers.py runs | run RUN LEVER BENCH POINT | write RUN doc/verification.md")


if __name__ == "__main__":
    main()
