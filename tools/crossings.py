# Range crossings report

import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import settings  # noqa: E402
from tools.settings import load  # noqa: E402

CORNERS = Path("crossings/corners.toml")
CONFIG = Path("crossings/crossings.toml")
RUNS = Path("build/crossings")
DOCUMENT = Path("doc/crossings.md")

# the whole mixer's short benches, then each drawn cell's own bench, with the configuration that runs it
MIXER_BENCHES = ["convert", "noise", "match", "compress", "supply"]
CELL_BENCHES = {"lo_swing": Path("crossings/lo_buffer.toml"), "if_gain": Path("crossings/if_buffer.toml"),
                "bias_error": Path("crossings/bias.toml")}
CONFIGS = {**{bench: CONFIG for bench in MIXER_BENCHES}, **CELL_BENCHES}
BENCHES = list(CONFIGS)

SUMMARY = re.compile(r"^(?P<bench>\w+) (?P<label>\S+(?: \S+=\S+)*): (?P<text>.*)$")
ROW = re.compile(r"^row (?P<name>[\w.+-]+), (?P<status>[^:]+): (?P<detail>.*)$")
DETAIL = re.compile(r"^(?P<value>\S+)(?: (?P<unit>[^(]*?))? \((?P<limit>[^)]*)\) at (?P<where>[^;]+)")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")
SCHEMATIC = " on the schematic"


def crossings():
    own = tomllib.loads(CORNERS.read_text()).get("corner", [])
    if not own:
        raise SystemExit(f"crossings: {CORNERS} adds no corner")
    return {corner["name"]: corner for corner in own}


def describe(corner):
    return (f"MOS {corner['process']}, HBT {corner['hbt']}, res {corner['res']}, cap {corner['cap']}, "
            f"{corner['vdd']:g} V, {corner['temp']:g} C")


def rows_by_figure():
    found = {}
    for config in dict.fromkeys(CONFIGS.values()):
        for row in load(config)["spec"]:
            bench, _, figure = row.get("figure", "").partition(".")
            if CONFIGS.get(bench) == config:
                found.setdefault((bench, figure), []).append(row)
    return found


class Run:
    def __init__(self, crossing, bench):
        self.crossing, self.bench = crossing, bench
        self.folder = RUNS / crossing / bench
        self.figures = {}
        self.verdicts = {}
        self.limits = {}
        self.problems = []
        self.read()

    def read(self):
        log, status = self.folder.with_suffix(".log"), self.folder.with_suffix(".status")
        if not log.is_file() or not status.is_file():
            self.problems.append("the run left no log or no exit status")
            return
        code = status.read_text().strip()

        # take the figures and verdicts that signoff printed
        for line in log.read_text().splitlines():
            if (match := SUMMARY.match(line)) and match["bench"] == self.bench and match["label"].split()[0] == self.crossing:
                self.summary(match["label"].split()[1:], match["text"])
            elif match := ROW.match(line):
                self.verdict(match["name"], match["status"], match["detail"])

        # fail whatever signoff did not finish
        for name in ("table.md", "values.csv"):
            if not (self.folder / "spec" / name).is_file():
                self.problems.append(f"signoff wrote no spec/{name}")
        if not self.figures:
            self.problems.append("no figure was printed")
        if code not in ("0", "1"):
            self.problems.append(f"signoff exited with {code}")
        elif code == "1" and not any(status.startswith("missed") for status, _, _ in self.verdicts.values()):
            self.problems.append("signoff exited with 1 and missed no row")
        if self.problems and "SIGNOFF ERROR" in log.read_text():
            self.problems.append(log.read_text().split("SIGNOFF ERROR: ", 1)[1].splitlines()[0])

    def summary(self, condition, text):
        condition = " ".join(condition)
        figures = {}
        for word in text.split(", "):
            match = FIGURE.match(word)
            if not match or match["value"] == "none":
                self.problems.append(f"{' '.join([self.crossing, condition]).strip()}: {text}")
                return
            figures[match["name"]] = match["value"]
        self.figures[condition] = figures

    def verdict(self, name, status, detail):
        match = DETAIL.match(detail)
        if not match or status == "not measured":
            self.problems.append(f"row {name}, {status}: {detail}")
            return
        condition = " ".join(match["where"].split()[1:])
        self.verdicts[name] = (status, condition, detail)
        self.limits[name] = f"{match['limit']} {match['unit'] or ''}".strip()


def cell(run, condition, figure, row, plain):
    if run.problems:
        return "**failed**"
    value = run.figures.get(condition, {}).get(figure)
    if value is None:
        return "**not printed**"
    if row is None:
        return value
    status, where, _ = run.verdicts.get(row["name"], ("**no verdict**", condition, ""))
    if where != condition:
        return value
    if plain:
        status = status.removesuffix(SCHEMATIC)
    return f"**{value}, {status}**" if status.startswith("missed") else f"{value}, {status}"


def table(corners, runs, rows, plain):
    names = list(corners)
    heading = ["Bench", "Figure", "Row", "Limit", *names]
    lines = ["| " + " | ".join(heading) + " |", "|---" * len(heading) + "|"]
    lines.append("| | conditions | | | " + " | ".join(describe(corners[name]) for name in names) + " |")
    limits = {}
    for run in runs.values():
        limits |= run.limits

    for bench in BENCHES:
        conditions = list(dict.fromkeys(condition for crossing in names for condition in runs[crossing, bench].figures))
        figures = list(dict.fromkeys(figure for crossing in names for condition in conditions
                                     for figure in runs[crossing, bench].figures.get(condition, {})))
        if not figures:
            lines.append(f"| {bench} | | | | " + " | ".join("**failed**" for _ in names) + " |")
            continue
        for condition in conditions:
            for figure in figures:
                label = f"{figure} ({condition})" if condition else figure
                judged = [row for row in rows.get((bench, figure), [])
                          if any(runs[crossing, bench].verdicts.get(row["name"], (None, None))[1] == condition for crossing in names)]
                for row in judged or [None]:
                    name = "" if row is None else row["name"] + " (stretch)" * bool(row.get("stretch"))
                    limit = "" if row is None else limits.get(row["name"], "")
                    values = [cell(runs[crossing, bench], condition, figure, row, plain) for crossing in names]
                    lines.append("| " + " | ".join([bench, label, name, limit, *values]) + " |")
    return lines


def report():
    corners = crossings()
    rows = rows_by_figure()
    runs = {}
    for crossing in corners:
        for bench in BENCHES:
            print(f"crossings: reading {bench} at {crossing}")
            runs[crossing, bench] = Run(crossing, bench)

    version = subprocess.run(["signoff", "--version"], capture_output=True, text=True, check=True).stdout.strip()
    stamps = [path.stat().st_mtime for path in RUNS.glob("*/*.status")]
    if not stamps:
        raise SystemExit(f"crossings: {RUNS} holds no run; run `make crossings`")
    finished = datetime.datetime.fromtimestamp(max(stamps), datetime.timezone.utc)
    failed = [run for run in runs.values() if run.problems]
    missed = [(run, name, detail) for run in runs.values() for name, (status, _, detail) in run.verdicts.items() if status.startswith("missed")]

    # say what ran, and on which netlist
    statuses = [status for run in runs.values() for status, _, _ in run.verdicts.values()]
    plain = bool(statuses) and all(status.endswith(SCHEMATIC) for status in statuses)
    others = [entry["name"] for entry in load(CONFIG)["bench"] if entry["name"] not in MIXER_BENCHES]
    repeats = {(bench, condition) for (_, bench), run in runs.items() for condition in run.figures if condition}
    typical = [row["name"] for rows_of in rows.values() for row in rows_of if row.get("corners") == ["tt"]]
    drawn = settings.drawn(CONFIG)
    views = (", as the macro extracted from its layout (diamble, wires between the cells included),"
             if "diamble" in drawn
             else f", with the {', '.join(drawn[:-1])} and {drawn[-1]} extracted from their layouts,"
             if len(drawn) > 1 else f", with the {drawn[0]} extracted from its layout and the other blocks as schematics,"
             if drawn else ", on the schematic," * plain)
    ran = (f"The {', '.join(MIXER_BENCHES[:-1])} and {MIXER_BENCHES[-1]} benches were each run once on the whole mixer"
           + views
           + f" at each crossing of the specification's ranges that {CORNERS} adds to the sign-off corners, "
           f"with `signoff sim {CONFIG} BENCH --corner NAME`. Each drawn cell's own bench ("
           + ", ".join(f"{bench} from {config}" for bench, config in CELL_BENCHES.items())
           + ") was run once there too, on the cell's extraction.")
    if others:
        ran += f" The {' and '.join(others)} benches were not run."
    for bench, condition in sorted(repeats):
        ran += f" The {bench} bench runs a second time at {condition}, where a row asks for it."

    text = [
        "# Range crossings",
        "",
        f"This page is generated by tools/crossings.py from `make crossings`, run on {finished:%Y-%m-%d %H:%M} UTC with {version}.",
        "",
        ran,
        "",
        "Each value is the figure as signoff printed it, followed by signoff's own verdict where a row judges it."
        + (f" The rows that the specification gives at tt only ({', '.join(dict.fromkeys(typical))}) are judged at every crossing too."
           if typical else "")
        + " You can renew this page with `make crossings`, and CROSSINGS_JOBS sets how many runs go at once (4 by default).",
        "",
        *table(corners, runs, rows, plain),
        "",
    ]
    if failed:
        text += ["## Failed runs", ""]
        text += [f"- {run.bench} at {run.crossing}: {'; '.join(run.problems)}" for run in failed]
        text += [""]
    if missed:
        text += ["## Missed rows", ""]
        text += [f"- {name} ({run.bench} bench): {detail}" for run, name, detail in missed]
        text += [""]
    if not failed and not missed:
        text += ["Every row was met at every crossing.", ""]

    DOCUMENT.write_text("\n".join(text))
    print(f"crossings: wrote {DOCUMENT}, {len(failed)} failed runs, {len(missed)} missed rows")
    for run in failed:
        print(f"crossings: FAILED {run.bench} at {run.crossing}: {'; '.join(run.problems)}")
    for run, name, detail in missed:
        print(f"crossings: missed {name}: {detail}")
    return 1 if failed else 0


def main():
    if sys.argv[1:] == ["runs"]:
        for crossing in crossings():
            for bench, config in CONFIGS.items():
                print(crossing, bench, config)
        return 0
    if sys.argv[1:] == ["report"]:
        return report()
    raise SystemExit("usage: crossings.py runs|report")


if __name__ == "__main__":
    sys.exit(main())
