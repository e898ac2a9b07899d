# README results from a sign-off run

import csv
import datetime
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import compress  # noqa: E402
from tools import model_faults, settings  # noqa: E402
from tools.settings import changed_inputs  # noqa: E402

CONFIG = Path("signoff/diamble.toml")
VIEWS = Path("build/views")
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
SAMPLES = 20

# runs for the side-by-side table: every bench at every corner, leak under mismatch at tt, on the
# schematic, with the core alone extracted and with every cell extracted under the schematic top level
# (the other layouts taken away through their vars); the macro's figures come from the whole run
VIEW_BENCHES = ["convert", "noise", "match", "compress", "supply"]
VIEW_NAMES = {"schematic": "schematic", "core": "core extracted", "cells": "every cell extracted"}
SIGNED = "macro extracted"

# figures set side by side: label, bench, figure, row, worse is larger, supply of the run
SIDE_BY_SIDE = [
    ("gain (dB)", "convert", "gain_db", "gain", False, None),
    ("NF, .noise estimate (dB)", "noise", "nf_dsb_db", "nf", True, None),
    ("S11 (dB)", "match", "s11_db", "s11", True, None),
    ("P1dB (dBm)", "compress", "p1db_dbm", "p1db", False, None),
    ("LO power at rf, worst of 20 samples (dBm)", "leak", "lo_at_rf_dbm", "lo_leak", True, None),
    ("largest VCE at 2.625 V (V)", "compress", "vce_max_v", "vce", True, "2.625"),
    ("smallest CE VCE, -30 dBm (V)", "compress", "vce_min_ce_small_v", None, False, None),
    ("highest RF step with the CE at 0.4 V (dBm)", "compress", "vce_floor_dbm", None, False, None),
    ("supply current (mA)", "supply", "idd_ma", "idd", True, None),
]
CAPACITANCE_NETS = ["tc_p", "tc_n", "ifc_p", "ifc_n"]

# nets between the blocks, with the wire load that the top level estimated before the macro was drawn (fF)
BETWEEN_NETS = {"lb_p": 10, "lb_n": 10, "ifc_p": 10, "ifc_n": 10, "tail": 30, "sink_p": 30, "sink_n": 30,
                "ib_cb": 20, "ib_ce": 20}

# model figures, and the planted fault that must move them
MODEL_LABELS = {"transistor_gain_db": "transistor gain (dB)", "model_gain_db": "model gain (dB)",
                "gain_error_db": "gain error (dB)", "iip3_dbm": "model IIP3 (dBm)"}
MODEL_CHECK = Path("build/model/check")


def modified(path):
    if not path.is_file():
        raise SystemExit(f"readme: {path} is missing")
    return datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)


def drawn():
    """Cells that the configuration simulates from their extracted layout."""
    return settings.drawn(CONFIG)


def netlist_word(entry):
    # signoff says "configured" where every cell of the bench is extracted, and schematic while one is
    # undrawn, so name the extracted cells
    cells = drawn()
    if entry == "configured" and "diamble" in cells:
        return "macro extracted"
    if entry == "configured" and cells:
        return f"extracted {', '.join(cells)}"
    if entry != "schematic" or not cells:
        return entry
    return f"extracted {', '.join(cells)}, other blocks schematic"


def row_view(row, word):
    """The view of a row's figure: the model rows name the model beside the transistors' netlist."""
    about = row.get("about", "")
    if row.get("figure", "").startswith("package_"):
        return "leaf cells extracted under the package top level"
    if "Verilog-A model" not in about:
        return word
    leaves = "leaf cells extracted" if word == "macro extracted" else word
    if "against" in about:
        return f"Verilog-A model (fitted on the {leaves}) against the {word}"
    return f"Verilog-A model, block parameters from the {leaves}"


def typical(run):
    """Each row's figure at the typical corner, the worst sample where a row has several."""
    rows = settings.load(CONFIG)["spec"]
    values = {}
    with open(run / "spec/values.csv", newline="") as table:
        for entry in csv.DictReader(table):
            if entry["where"].split()[0] == "tt":
                values.setdefault(entry["row"], []).append(entry)

    lines = ["| Row | Figure at tt | Limit | Netlist |", "|---|---|---|---|"]
    for row in rows:
        found = values.get(row["name"], [])
        limit = " and ".join(f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row)
        kind = " (stretch)" if row.get("stretch") else ""
        if not found:
            lines.append(f"| {row['name']}{kind} | not measured | {limit} {row['unit']} | |")
            continue
        worst = max(found, key=lambda entry: float(entry["value"]) * (1 if "max" in row else -1))
        where = f", worst of {len(found)} samples" if len(found) > 1 else ""
        extra = worst["where"][2:].strip() if len(found) == 1 else ""
        condition = f" ({extra})" if extra else ""
        lines.append(f"| {row['name']}{kind} | {float(worst['value']):.4g} {row['unit']}{condition}{where} "
                     f"| {limit} {row['unit']} | {row_view(row, netlist_word(worst['netlist']))} |")
    return "\n".join(lines)


def printed(log):
    """Figures that a bench printed as 'name = value' in one run's log."""
    try:
        return settings.printed(log)
    except ValueError as error:
        raise SystemExit(f"readme: {error}") from None


def point(corner, supply):
    return corner if supply is None else f"{corner}_vdd_{supply}"


def figure(spec, bench, name, corner, supply=None):
    """One figure of one corner from a run's spec folder; leak gives the worst of its samples."""
    if bench == "leak":
        logs = sorted((spec / "leak").glob(f"{corner}_sample_*/post.log"))
        if len(logs) != SAMPLES:
            raise SystemExit(f"readme: {spec / 'leak'} holds {len(logs)} samples at {corner}, not {SAMPLES}")
        return max(printed(log)[name] for log in logs)
    log = spec / bench / point(corner, supply) / ("post.log" if bench in ("convert", "match", "supply") else "command.log")
    values = printed(log)
    if name not in values:
        raise SystemExit(f"readme: {log} prints no {name}")
    return values[name]


def views(run):
    """Each view side by side, at tt and at each figure's worst corner on the macro."""
    extracted = run / "spec"
    heads = [*VIEW_NAMES.values(), SIGNED]
    lines = ["| Figure | " + " | ".join(f"tt, {head}" for head in heads) + " | worst corner | "
             + " | ".join(f"there, {head}" for head in heads) + " |",
             "|---|" + "---|" * (2 * len(heads) + 1)]
    for label, bench, name, _, larger, supply in SIDE_BY_SIDE:
        corners = ["tt"] if bench in ("leak", "supply") else CORNERS
        on_layout = {corner: figure(extracted, bench, name, corner, supply) for corner in corners}
        worst = (max if larger else min)(corners, key=on_layout.get)
        cells = {}
        for corner in ("tt", worst):
            cells[corner] = [figure(VIEWS / view / corner / bench / "spec", bench, name, corner, supply)
                             for view in VIEW_NAMES] + [on_layout[corner]]
        lines.append(f"| {label} | " + " | ".join(f"{value:.4g}" for value in cells["tt"]) + f" | {worst} | "
                     + " | ".join(f"{value:.4g}" for value in cells[worst]) + " |")

    # extracted wiring capacitance of the core's nets that the floorplan keeps short, in the core alone
    # and in the macro, and of the nets between blocks against the wire loads estimated before
    core = wiring(run / "netlists/core.spice", CAPACITANCE_NETS)
    macro = wiring(run / "netlists/diamble.spice", [*CAPACITANCE_NETS, *BETWEEN_NETS])
    lines += ["", "| Net | Wiring in the core's extraction (fF) | Wiring in the macro's extraction (fF) "
              "| Wire load estimated before the macro (fF) |", "|---|---|---|---|"]
    for net in dict.fromkeys([*CAPACITANCE_NETS, *BETWEEN_NETS]):
        inside = f"{1e15 * core[net]:.1f}" if net in core else ""
        estimate = f"{BETWEEN_NETS[net]}" if net in BETWEEN_NETS else "none"
        lines.append(f"| {net} | {inside} | {1e15 * macro[net]:.1f} | {estimate} |")
    return "\n".join(lines)


def wiring(netlist, nets):
    """Extracted wiring capacitance on each net, couplings included, from a cell's netlist."""
    if not netlist.is_file():
        raise SystemExit(f"readme: {netlist} is missing")
    totals = {net: 0.0 for net in nets}
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("cw") and len(words) == 4:
            for net in set(words[1:3]) & set(totals):
                totals[net] += float(words[3])
    return totals


def offset(run):
    """IF output DC offset over the mismatch samples of the leak bench."""
    logs = sorted((run / "spec/leak").glob("tt_sample_*/post.log"))
    if len(logs) != SAMPLES:
        raise SystemExit(f"readme: {run / 'spec/leak'} holds {len(logs)} samples, not {SAMPLES}")
    values = [printed(log)["if_offset_mv"] for log in logs]
    mean = sum(values) / len(values)
    sigma = (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5
    worst = max(values, key=abs)
    return (f"The IF output DC offset, v(if_p) - v(if_n), over the {len(values)} mismatch samples of the leak bench "
            f"at tt is {worst:+.1f} mV at worst, with a mean of {mean:+.1f} mV and a standard deviation of {sigma:.1f} mV. "
            "No row of the specification limits it.")


def model(run):
    """Model figures at each corner, clean from the whole run and under each planted circuit fault."""
    names = list(model_faults.faults())
    lines = ["| Corner | Figure | clean | " + " | ".join(f"under {name} | moved" for name in names) + " |",
             "|---|---|---|" + "---|---|" * len(names)]
    for corner in CORNERS:
        clean = printed(run / "spec/model" / corner / "command.log")
        planted = {name: printed(model_faults.log(name, corner)) for name in names}
        for figure_name in model_faults.FIGURES:
            label = MODEL_LABELS[figure_name]
            if figure_name not in clean or any(figure_name not in one for one in planted.values()):
                raise SystemExit(f"readme: the model bench at {corner} prints no {figure_name}")
            cells = [f"{planted[name][figure_name]:.3f} | {planted[name][figure_name] - clean[figure_name]:+.3f}"
                     for name in names]
            lines.append(f"| {corner} | {label} | {clean[figure_name]:.3f} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def model_check(run):
    """The model's IIP3 beside the same two-tone test on the transistors, from make model-check."""
    lines = ["| Corner | IIP3, model (dBm) | IIP3, transistors (dBm) | model over transistors (dB) |",
             "|---|---|---|---|"]
    for corner in CORNERS:
        model_iip3 = printed(run / "spec/model" / corner / "command.log")["iip3_dbm"]
        log = MODEL_CHECK / corner / "spec/two_tone" / corner / "command.log"
        if not log.is_file():
            raise SystemExit(f"readme: {log} is missing; run `make model-check` first")
        stops = [line.removeprefix("model: ") for line in log.read_text().splitlines()
                 if line.startswith("model: fundamental slope") or "not in the weakly nonlinear range" in line]
        try:
            transistors = settings.printed(log).get("transistor_iip3_dbm")
        except ValueError as error:
            if "holds no figure" not in str(error):
                raise SystemExit(f"readme: {error}") from None
            transistors = None
        if transistors is None:
            if len(stops) != 2:
                raise SystemExit(f"readme: {log} prints no transistor_iip3_dbm and no reason")
            lines.append(f"| {corner} | {model_iip3:.2f} | missed, {stops[0]}, outside 1 and 3 by 0.15 | |")
            continue
        lines.append(f"| {corner} | {model_iip3:.2f} | {transistors:.2f} | {model_iip3 - transistors:+.2f} |")
    return "\n".join(lines)


# compression figures by corner: label, figure, format
HEADROOM = [
    ("P1dB (dBm)", "p1db_dbm", ".2f"),
    ("quad headroom at -20 dBm, collectors (%)", "quad_headroom_pct", ".1f"),
    ("quad headroom at the 1 dB point, collectors (%)", "quad_headroom_p1db_pct", ".1f"),
    ("CE-side pair's dips below the mean at -30 dBm (mA)", "quad_dip_ce_ma", ".3f"),
    ("CB-side pair's dips below the mean at -30 dBm (mA)", "quad_dip_cb_ma", ".3f"),
    ("smallest CE VCE, -30 dBm (V)", "vce_min_ce_small_v", ".3f"),
    ("highest RF step with the CE at 0.4 V (dBm)", "vce_floor_dbm", ".0f"),
    ("smallest CE VCE, up to compression (V)", "vce_min_ce_v", ".3f"),
    ("smallest margin of the current table (%)", "branch_table_margin_pct", ".1f"),
]


def headroom(run):
    """The compress bench's headroom figures at each corner's own supply."""
    lines = ["| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for label, name, style in HEADROOM:
        values = [figure(run / "spec", "compress", name, corner) for corner in CORNERS]
        lines.append(f"| {label} | " + " | ".join(f"{value:{style}}" for value in values) + " |")
    return "\n".join(lines)


def model_range(run):
    """The RF input over which the model's branch fits hold, from each corner's CE floor."""
    floors = {corner: figure(run / "spec", "compress", "vce_floor_dbm", corner) for corner in CORNERS}
    last = compress.FIRST_DBM + compress.STEP_DB * (compress.STEP_COUNT - 1)
    lowest = min(floors, key=floors.get)

    def said(value):
        return f"{value:.0f} dBm" if value < last else f"the last step ({last:.0f} dBm)"

    listing = ", ".join(f"{said(value)} at {corner}" for corner, value in floors.items())
    return (f"The model's branch fits hold while the CE cells keep 0.4 V of VCE. The compress bench steps the RF "
            f"input in {compress.STEP_DB:.0f} dB steps from {compress.FIRST_DBM:.0f} dBm, and the CE cells keep that floor at every "
            f"step up to {listing}. Keep the RF input at or below {said(floors[lowest])} where you rely on the "
            f"model, the limit at {lowest}.")


def section(run, op, key):
    if key == "model_range":
        return model_range(run)
    if key == "typical":
        return typical(run)
    if key == "offset":
        return offset(run)
    if key == "headroom":
        return headroom(run)
    if key == "views":
        return views(run)
    if key == "model":
        return model(run)
    if key == "model_check":
        return model_check(run)
    path = run / "spec/table.md" if key == "results" else op / "spec/op/tt/command.log"
    if not path.is_file():
        raise SystemExit(f"readme: {path} is missing; run `make signoff` and `make sim-op` first")
    lines = path.read_text().splitlines()
    if key == "results":
        return with_views(run, lines)
    if key == "op":
        lines = [line for line in lines if line.startswith(("|", "Operating point at")) or not line.strip()]
    return "\n".join(lines).strip()


def with_views(run, lines):
    """signoff's results table, each row by its name, without the least and greatest figures (the datasheet
    gives each row's conditions and its figures by corner), with a column that names the view of each row's
    figures."""
    # two rows may share their text (function_tt and function), so each line takes the first row left
    # with its text, in the configuration's order, which is signoff's
    rows = list(settings.load(CONFIG)["spec"])
    words = {}
    with open(run / "spec/values.csv", newline="") as table:
        for entry in csv.DictReader(table):
            words.setdefault(entry["row"], set()).add(netlist_word(entry["netlist"]))
    header = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    kept = [0, 1, 2, 3, 4, 7]
    out = []
    for line in lines:
        cells = [cell.strip() for cell in line.strip().strip("|").split(" | ")] if line.startswith("|") else None
        if line.startswith("| Row |"):
            if cells != header:
                raise SystemExit(f"readme: {run / 'spec/table.md'} has the columns {cells}, not {header}")
            out.append("| " + " | ".join(header[index] for index in kept) + " | View |")
        elif line.startswith("|---"):
            out.append("|---" * (len(kept) + 1) + "|")
        elif line.startswith("| "):
            if len(cells) != len(header):
                raise SystemExit(f"readme: {run / 'spec/table.md'} has a row of {len(cells)} cells: {line}")
            about = cells[0]
            found = [index for index, row in enumerate(rows) if row["about"] == about]
            if not found:
                raise SystemExit(f"readme: {run / 'spec/table.md'} has a row '{about}' that {CONFIG} does not "
                                 "or has more often")
            row = rows.pop(found[0])
            if row["name"] not in words:
                raise SystemExit(f"readme: {run / 'spec/values.csv'} has no figure of {row['name']}")
            cells[0] = row["name"]
            out.append("| " + " | ".join(cells[index] for index in kept)
                       + f" | {row_view(row, ', '.join(sorted(words[row['name']])))} |")
        else:
            out.append(line)
    return "\n".join(out).strip()


def view_runs():
    for view in VIEW_NAMES:
        for corner in CORNERS:
            for bench in VIEW_BENCHES:
                print(view, corner, bench, 0)
        print(view, "tt", "leak", SAMPLES)


# generated blocks of each document
BLOCKS = {"readme": ["results", "model_range"],
          "verification": ["typical", "offset", "headroom", "model_range", "views", "model", "model_check", "op"]}


def main():
    if sys.argv[1:] == ["view-runs"]:
        view_runs()
        return
    if len(sys.argv) != 5:
        raise SystemExit("usage: readme_table.py build/signoff/diamble build/signoff/diamble.sim.op "
                         "README.md doc/verification.md | view-runs")
    run, op, readme, verification = (Path(argument) for argument in sys.argv[1:])
    report = json.loads((run / "report.json").read_text())
    when = modified(run / "report.json")
    try:
        differing = changed_inputs(report.get("inputs"))
    except ValueError as error:
        raise SystemExit(f"readme: {run / 'report.json'}: {error}") from None
    sources = ("on the sources of this commit" if not differing
               else f"on sources that differ from this tree in {', '.join(differing)}")
    whole = (f"`signoff run signoff/diamble.toml` (signoff {report['version']}, verdict SIGNOFF {report['verdict']}), "
             f"run on {when:%Y-%m-%d %H:%M} UTC {sources}")
    views_when = max((modified(path) for path in VIEWS.glob("*/*/*/spec/values.csv")), default=None)
    if views_when is None:
        raise SystemExit(f"readme: {VIEWS} holds no run; run `make views` first")
    checks = list(MODEL_CHECK.glob("*/spec/two_tone/*/command.log"))
    if not checks:
        raise SystemExit(f"readme: {MODEL_CHECK} holds no run; run `make model-check` first")
    planted = [model_faults.log(name, corner) for name in model_faults.faults() for corner in CORNERS]
    stamps = {
        "run": f"Generated by tools/readme_table.py from {whole}.",
        "views": (f"Generated by tools/readme_table.py. The figures on the macro extracted come from {whole}, "
                  f"the others from `make views` (`signoff sim signoff/diamble.toml BENCH --corner NAME`, with "
                  f"--schematic, with -D macro=core for every cell extracted under the schematic top level, or "
                  f"with -D macro=core -D lo_buffer_gds= -D if_buffer_gds= -D bias_gds= for the core alone), "
                  f"run on {views_when:%Y-%m-%d %H:%M} UTC."),
        "model": (f"Generated by tools/readme_table.py. The clean figures come from {whole}, and those under each "
                  f"fault from `make model-faults` (`signoff sim signoff/diamble.toml model --corner NAME` in a "
                  f"patched copy), run on {max(modified(path) for path in planted):%Y-%m-%d %H:%M} UTC."),
        "model_check": (f"Generated by tools/readme_table.py. The model's figures come from {whole}, and the "
                        f"transistors' from `make model-check` (`signoff sim model/check.toml two_tone --corner NAME`), "
                        f"run on {max(modified(path) for path in checks):%Y-%m-%d %H:%M} UTC."),
        "op": (f"Generated by tools/readme_table.py from `signoff sim signoff/diamble.toml op --corner tt`, "
               f"run on {modified(op / 'spec/op/tt/command.log'):%Y-%m-%d %H:%M} UTC on the sources of this commit."),
    }

    for document, keys in ((readme, BLOCKS["readme"]), (verification, BLOCKS["verification"])):
        text = document.read_text()
        for key in keys:
            stamp = stamps.get(key, stamps["run"])
            try:
                text = settings.replace_block(text, key, f"{stamp}\n\n{section(run, op, key)}")
            except ValueError as error:
                raise SystemExit(f"readme: {document} {error}") from None
        document.write_text(text)
        print(f"readme: {document} rewritten from {run}")


if __name__ == "__main__":
    main()
