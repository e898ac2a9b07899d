# Diamble datasheet

import argparse
import csv
import datetime
import fnmatch
import json
import os
import re
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import compress  # noqa: E402
from measure import compression, intermod, rawfile, sparam, spectrum  # noqa: E402
from tools import settings  # noqa: E402
from tools.readme_table import CONFIG, drawn, model_range, netlist_word, row_view  # noqa: E402

DOCUMENT = Path("doc/datasheet.md")
SWEEP = Path("build/datasheet/s11_sweep")
SWEEP_CONFIG = Path("datasheet/datasheet.toml")
SWEEP_BENCH = "s11_sweep"
PENDING = Path("signoff/pending")
BLOCKS = ("characteristics", "lo_at_if", "power_down", "noise", "model_range", "model_card", "macro")
MACRO = "diamble"
LEF = Path("build/lef/diamble.lef")

# S11 sweep tones, as in benches/s11_sweep.sp
SWEEP_TONES = 2.2e9 + 50e6 * np.arange(9)
GRID = 50e6
WINDOW = 20e-9
Z0 = 50.0

MAX_BYTES = 200 * 1024
P1DB_TOLERANCE_DB = 0.01
IIP3_TOLERANCE_DB = 0.5
NOISE_SUM_TOLERANCE = 0.01

PHASES = re.compile(r"^noise: running (\d+) frozen LO phases$", re.M)
TWO_TONE_HEADER = ["input_dbm", "fundamental_dbm", "im3_dbm"]

# noise groups of benches/noise.py
CONTRIBUTORS = {
    "source": "50 ohm RF source",
    "ce_branch": "CE cells and their degeneration",
    "quad": "quad and its loads",
    "r_e": "R_E",
    "if_buffer": "IF buffer",
    "bias": "bias, NMOS tails and reference",
    "bleed": "bleed",
    "lo_buffer": "LO buffer",
    "ce_bias": "CE bias replica",
    "cb_branch": "CB branch",
    "lo_source": "LO source",
    "bias_frontend": "bias, PMOS mirror of the front end",
    "enable": "bias, enable inverter",
    "wiring": "extracted wiring",
    "dummies": "shorted dummies",
}


class DatasheetError(Exception):
    pass


def need(path):
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing")
    return path


def modified(path):
    return datetime.datetime.fromtimestamp(need(path).stat().st_mtime, datetime.timezone.utc)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def figures(log):
    """Figures that a bench printed as 'name = value'; any such line must hold a number."""
    try:
        return settings.printed(log)
    except ValueError as error:
        raise DatasheetError(str(error)) from None


def figure(log, name):
    values = figures(log)
    if name not in values:
        raise DatasheetError(f"{log} prints no {name}")
    return values[name]


def changed(inputs, report):
    """Inputs of a run, outside build/, whose hash differs from the file now in the tree."""
    try:
        return settings.changed_inputs(inputs)
    except ValueError:
        raise DatasheetError(f"{shown(report)} lists no inputs") from None


def extracted(folder, whole=True):
    """Cells that a signoff run extracted: those that the configuration draws, or for a run of a deck
    alone (the S11 sweep), the macro, which holds the others."""
    cells = sorted(path.parent.name for path in (folder / "cells").glob("*/flat.spice"))
    wanted = sorted(drawn()) if whole or MACRO not in drawn() else [MACRO]
    if cells != wanted:
        raise DatasheetError(f"{folder} extracted {cells or 'no cell'}, but {CONFIG} draws {wanted}")
    return cells


class Run:
    """A whole sign-off run: its report, its values and the view of its netlists."""

    def __init__(self, folder):
        self.folder = folder
        report = need(folder / "report.json")
        try:
            data = json.loads(report.read_text())
            self.version, self.verdict = data["version"], data["verdict"]
        except (json.JSONDecodeError, KeyError) as error:
            raise DatasheetError(f"{report} does not parse: {error}") from None
        self.when = modified(report)
        self.changed = changed(data.get("inputs"), report)
        extracted(folder)
        self.values = []
        table = need(folder / "spec/values.csv")
        with open(table, newline="") as lines:
            reader = csv.DictReader(lines)
            if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
                raise DatasheetError(f"{table} has the columns {reader.fieldnames}")
            for entry in reader:
                try:
                    entry["value"] = float(entry["value"])
                except (TypeError, ValueError):
                    raise DatasheetError(f"{table}: {entry} does not parse") from None
                self.values.append(entry)

    @property
    def label(self):
        sources = (f"on sources that differ from this commit in {', '.join(self.changed)}" if self.changed
                   else "on the sources of this commit")
        return (f"`signoff run {CONFIG}` in {shown(self.folder)} (signoff {self.version}, "
                f"verdict SIGNOFF {self.verdict}), run on {self.when:%Y-%m-%d %H:%M} UTC {sources}")

    @property
    def footer(self):
        return f"signoff run {shown(self.folder)}, run on {self.when:%Y-%m-%d %H:%M} UTC"

    def entries(self, row):
        return [entry for entry in self.values if entry["row"] == row]

    def view(self, row):
        entries = self.entries(row)
        if not entries:
            raise DatasheetError(f"{self.folder / 'spec/values.csv'} has no row {row}")
        return ", ".join(sorted({netlist_word(entry["netlist"]) for entry in entries}))

    def spec(self, bench, corner):
        return self.folder / "spec" / bench / corner


class Sweep:
    """The S11 sweep run of `make datasheet`."""

    def __init__(self, folder):
        self.folder = folder
        self.log = need(folder / "spec" / SWEEP_BENCH / "tt/post.log")
        self.when = modified(self.log)
        extracted(folder, whole=False)

    @property
    def label(self):
        return (f"`signoff sim {SWEEP_CONFIG} {SWEEP_BENCH} --corner tt` in {shown(self.folder)}, "
                f"run on {self.when:%Y-%m-%d %H:%M} UTC")

    @property
    def footer(self):
        return f"signoff sim {shown(self.folder)}, run on {self.when:%Y-%m-%d %H:%M} UTC"


def limits():
    """The corners and rows of the mixer's configuration, the locked ones and the project's own."""
    return settings.load(CONFIG)


def pending_reason(row):
    """The pending list's reason for a spec row of the mixer, or None."""
    for line in need(PENDING).read_text().splitlines():
        if not line.strip():
            continue
        key, _, reason = line.strip().partition(" ")
        name, _, rest = key.partition(":")
        check, _, item = rest.partition(":")
        if fnmatch.fnmatchcase(CONFIG.stem, name) and check == "spec" and (not item or fnmatch.fnmatchcase(row, item)):
            return reason.strip()
    return None


def limit_text(row):
    return " and ".join(f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row)


def at_text(row):
    words = []
    for key, value in row.get("at", {}).items():
        values = value if isinstance(value, list) else [value]
        unit = {"vdd": " V", "temp": " C"}.get(key, "")
        name = {"vdd": "vcc"}.get(key, key)
        words.append(f"{name} = {' and '.join(f'{one:g}' for one in values)}{unit}")
    return ", ".join(words)


def where_of(entry):
    corner, _, rest = entry["where"].partition(" ")
    return corner, rest


# Electrical characteristics

def characteristics(run):
    settings = limits()
    corners = [corner["name"] for corner in settings["corner"]]
    lines = [f"Generated by tools/datasheet.py from {run.label}.", "",
             "| Corner | MOS | HBT | Resistors | Capacitors | vcc (V) | Temperature (C) |",
             "|---|---|---|---|---|---|---|"]
    for corner in settings["corner"]:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner.get('hbt', 'typical')} "
                     f"| {corner.get('res', 'typical')} | {corner.get('cap', 'typical')} "
                     f"| {corner['vdd']:g} | {corner['temp']:g} |")

    lines += ["", "| Row | Parameter | Conditions | Min | Typ | Max | Limit | Unit | View |",
              "|---|---|---|---|---|---|---|---|---|"]
    for row in settings["spec"]:
        lines.append(characteristic(run, row, corners))
    return "\n".join(lines)


def characteristic(run, row, corners):
    name = row["name"]
    kind = " (stretch)" if row.get("stretch") else ""
    entries = run.entries(name)
    if not entries:
        reason = pending_reason(name)
        if reason is None:
            raise DatasheetError(f"row {name} has no figure in {run.folder / 'spec/values.csv'} "
                                 f"and is not on {PENDING}")
        return (f"| {name}{kind} | {row['about']} | | not measured | not measured | not measured "
                f"| {limit_text(row)} | {row['unit']} | not run, pending: {reason} |")

    # every corner and sample that the row asks for
    samples = row.get("samples", 0)
    expected = row.get("corners") or (["tt"] if samples else corners)
    combinations = 1
    for value in row.get("at", {}).values():
        combinations *= len(value) if isinstance(value, list) else 1
    by_corner = {}
    for entry in entries:
        corner, _ = where_of(entry)
        by_corner.setdefault(corner, []).append(entry["value"])
    for corner in expected:
        count = len(by_corner.get(corner, []))
        if count != max(samples, 1) * combinations:
            raise DatasheetError(f"row {name} has {count} figures at {corner}, "
                                 f"not {max(samples, 1) * combinations}")
    if extra := sorted(set(by_corner) - set(expected)):
        raise DatasheetError(f"row {name} has figures at {', '.join(extra)}, which it does not ask for")

    # conditions of the row
    conditions = []
    if samples:
        conditions.append(f"{samples} mismatch samples at {', '.join(expected)}, typical is their median")
    elif expected == ["tt"]:
        conditions.append("tt only")
    else:
        conditions.append(f"{len(expected)} corners")
    if row.get("at"):
        conditions.append(at_text(row))
        missing = [entry["where"] for entry in entries if not all(
            f"{key}=" in where_of(entry)[1] for key in row["at"])]
        if missing:
            raise DatasheetError(f"row {name} asks for {at_text(row)}, but its figures stand at {missing}")

    values = [value for corner in expected for value in by_corner[corner]]
    typical = statistics.median(by_corner["tt"]) if "tt" in by_corner else None
    spread = samples or len(expected) > 1
    low, high = (f"{min(values):.4g}", f"{max(values):.4g}") if spread else ("", "")
    middle = f"{typical:.4g}" if typical is not None else ""
    return (f"| {name}{kind} | {row['about']} | {', '.join(conditions)} | {low} | {middle} | {high} "
            f"| {limit_text(row)} | {row['unit']} | {view_of(row, run)} |")


def view_of(row, run):
    return row_view(row, run.view(row["name"]))


# Figures by corner

def corner_names():
    return [corner["name"] for corner in limits()["corner"]]


def bench_log(run, bench, corner):
    """The log of a bench at a corner of the run: a deck's post script or a command bench's own."""
    folder = run.spec(bench, corner)
    for name in ("post.log", "command.log"):
        if (folder / name).is_file():
            return folder / name
    raise DatasheetError(f"{shown(folder)} holds no post.log or command.log")


def lo_at_if(run):
    """The LO line between the IF pins at every corner, from the convert bench."""
    lines = [f"Generated by tools/datasheet.py from {run.label}.", "",
             "| Corner | LO line at 2.25 GHz between the IF pins (mV peak) | conversion gain (dB) | view |",
             "|---|---|---|---|"]
    view = run.view("gain")
    for corner in corner_names():
        values = figures(bench_log(run, "convert", corner))
        for name in ("lo_at_if_mv", "gain_db"):
            if name not in values:
                raise DatasheetError(f"the convert bench at {corner} prints no {name}")
        lines.append(f"| {corner} | {values['lo_at_if_mv']:.3g} | {values['gain_db']:.2f} | {view} |")
    return "\n".join(lines)


def power_down(run):
    """Off current, turn-on and the VCE in power-down at every corner, from the off and turn_on benches."""
    lines = [f"Generated by tools/datasheet.py from {run.label}.", "",
             "| Corner | off current (uA) | turn-on time (us) | dead time (ns) | time constant (ns) "
             "| devices over 1.5 V in power-down at 2.625 V, with their VCE (V) | largest base-to-emitter "
             "resistance of those (kohm) | largest VCE of the other devices (V) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in corner_names():
        off = figures(bench_log(run, "off", corner))
        on = figures(bench_log(run, "turn_on", corner))
        for name, values, bench in (("off_current_ua", off, "off"),
                                    ("turn_on_us", on, "turn_on"), ("turn_on_delay_ns", on, "turn_on"),
                                    ("turn_on_tau_ns", on, "turn_on")):
            if name not in values:
                raise DatasheetError(f"the {bench} bench at {corner} prints no {name}")
        devices = {name[len("vce_off_"):-len("_v")]: value for name, value in off.items()
                   if name.startswith("vce_off_") and name != "vce_off_max_v"}
        if not devices:
            raise DatasheetError(f"the off bench at {corner} prints no device's VCE")
        exposed = [name for name, value in devices.items() if value > 1.5]
        if exposed and "rbe_off_max_kohm" not in off:
            raise DatasheetError(f"the off bench at {corner} has devices over 1.5 V and prints no rbe_off_max_kohm")
        held = f"{off['rbe_off_max_kohm']:.3g}" if exposed else "none over 1.5 V"
        others = max((value for value in devices.values() if value <= 1.5), default=None)
        others = "none" if others is None else f"{others:.3f}"
        lines.append(f"| {corner} | {off['off_current_ua']:.3g} | {on['turn_on_us']:.3f} "
                     f"| {on['turn_on_delay_ns']:.0f} | {on['turn_on_tau_ns']:.1f} "
                     f"| {', '.join(f'{name} {devices[name]:.2f}' for name in exposed).replace('_', ' ') or 'none'} "
                     f"| {held} | {others} |")
    return "\n".join(lines)


# Noise budget

def noise_shares(run, corner):
    log = run.spec("noise", corner) / "command.log"
    values = figures(log)
    phases = PHASES.search(log.read_text())
    if not phases:
        raise DatasheetError(f"{log} does not say how many LO phases it ran")
    shares = {name[len("share_"):]: value for name, value in values.items() if name.startswith("share_")}
    for name in ("nf_dsb_db", "nf_dsb_32_db"):
        if name not in values:
            raise DatasheetError(f"{log} prints no {name}")
    if not shares:
        raise DatasheetError(f"{log} prints no share_ line")

    # the shares must add up to the noise factor
    factor = 10 ** (values["nf_dsb_db"] / 10)
    if abs(sum(shares.values()) / factor - 1) > NOISE_SUM_TOLERANCE:
        raise DatasheetError(f"{log}: the shares add up to {sum(shares.values()):.4g}, "
                             f"the noise factor is {factor:.4g}")
    return shares, values, int(phases[1])


def noise_table(run):
    corners = [corner["name"] for corner in limits()["corner"]]
    found = {corner: noise_shares(run, corner) for corner in corners}
    groups = list(found["tt"][0])
    for corner, (shares, _, _) in found.items():
        if set(shares) != set(groups):
            raise DatasheetError(f"the noise groups at {corner} differ from those at tt")
    counts = {phases for _, _, phases in found.values()}
    if len(counts) != 1:
        raise DatasheetError(f"the noise bench ran {sorted(counts)} LO phases at different corners")
    phases = counts.pop()

    groups.sort(key=lambda group: -found["tt"][0][group])
    lines = [f"Generated by tools/datasheet.py from {run.label}.", "",
             f"Every figure in this table is an estimate from ngspice .noise at {phases} frozen LO phases, "
             "because ngspice has no periodic noise analysis. A share is the part of the DSB noise factor that "
             "a group of devices adds, and the shares of a corner add up to its noise factor. The last row "
             f"repeats the estimate over every other phase ({phases // 2}).", "",
             f"| Contributor | {' | '.join(corners)} |", "|---|" + "---|" * len(corners)]
    for group in groups:
        lines.append(f"| {CONTRIBUTORS.get(group, group)} | "
                     + " | ".join(f"{found[corner][0][group]:.3g}" for corner in corners) + " |")
    lines.append("| noise factor | " + " | ".join(
        f"{sum(found[corner][0].values()):.3g}" for corner in corners) + " |")
    lines.append(f"| NF, {phases} phases (dB) | " + " | ".join(
        f"{found[corner][1]['nf_dsb_db']:.2f}" for corner in corners) + " |")
    lines.append(f"| NF, {phases // 2} phases (dB) | " + " | ".join(
        f"{found[corner][1]['nf_dsb_32_db']:.2f}" for corner in corners) + " |")
    return "\n".join(lines)


# Model card

def model_card(run):
    path = need(run.spec("model", "tt") / "model_card.spice")
    card = path.read_text().strip()
    models = [line.split() for line in card.splitlines() if line.strip().lower().startswith(".model")]
    if len(models) != 1 or len(models[0]) < 3:
        raise DatasheetError(f"{path} holds {len(models)} .model cards, not one")
    name = models[0][1]
    return "\n".join([
        f"Generated by tools/datasheet.py from spec/model/tt/model_card.spice of {run.label}.", "",
        "```spice", card, "```", "",
        "The instance line for this card is:", "",
        "```spice", f"Nmix rf lo_p lo_n if_p if_n iref en vcc 0 {name}", "```"])


# Plots

def save(chart, path, title, *sources):
    # name the generator and its runs above the title, in room kept free of the axes
    height = chart.get_size_inches()[1]
    lines = [f"Generated by tools/datasheet.py from {sources[0]}", *sources[1:]]
    chart.text(0.01, 0.995, "\n".join(lines), fontsize=7, color="0.4", va="top")
    top = 1 - (0.06 + 0.12 * len(lines)) / height
    chart.suptitle(title, fontsize=10, y=top, va="top")
    chart.tight_layout(rect=(0, 0, 1, top - (0.06 + 0.17 * (title.count("\n") + 1)) / height))
    path.parent.mkdir(parents=True, exist_ok=True)
    chart.savefig(path, dpi=100)
    plt.close(chart)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise DatasheetError(f"{path} is {size // 1024} kB, over the {MAX_BYTES // 1024} kB budget")
    print(f"datasheet: wrote {shown(path)} ({size // 1024} kB)", flush=True)


def compression_plot(run, path):
    folder = run.spec("compress", "tt")
    plot = rawfile.read_plot(need(folder / "compress.raw"))
    time = plot.scale
    output = plot["v(if_p)"] - plot["v(if_n)"]

    # IF line of each RF step, as the compress bench reads it
    starts = [step * compress.STEP_LENGTH + compress.STEP_LENGTH - compress.WINDOW
              for step in range(compress.STEP_COUNT)]
    power = compress.FIRST_DBM + compress.STEP_DB * np.arange(compress.STEP_COUNT)
    amplitude = np.array([abs(spectrum.line(time, output, compress.IF_HZ, start=start,
                                            duration=compress.WINDOW, grid=compress.GRID))
                          for start in starts])
    point = compression.p1db(power, amplitude)
    logged = figure(folder / "command.log", "p1db_dbm")
    if abs(point.input_dbm - logged) > P1DB_TOLERANCE_DB:
        raise DatasheetError(f"the compression point reads {point.input_dbm:.4g} dBm here, "
                             f"{logged:.4g} dBm in {folder / 'command.log'}")

    # gain to the voltage of a matched 50 ohm port, 10 dB above the dBV over dBm ratio
    level = 20 * np.log10(amplitude)
    gain = level - power + 10
    small_signal = point.small_signal_db + 10

    chart, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    top.plot(power, level, "o-", label="IF line at 150 MHz")
    top.plot(power, point.small_signal_db + power, ":", color="0.5", label="small-signal slope")
    top.plot([point.input_dbm], [point.small_signal_db + point.input_dbm - 1], "rD",
             label=f"1 dB point, {point.input_dbm:.2f} dBm")
    top.set_ylabel("IF amplitude (dBV peak, differential)")
    top.legend(fontsize=8)
    bottom.plot(power, gain, "o-")
    bottom.axhline(small_signal - 1, color="0.5", linestyle=":")
    bottom.axvline(point.input_dbm, color="r", linestyle="--")
    bottom.annotate(f"P1dB = {point.input_dbm:.2f} dBm", (point.input_dbm, small_signal - 1),
                    xytext=(-120, -30), textcoords="offset points", fontsize=8,
                    arrowprops={"arrowstyle": "->"})
    bottom.set_xlabel("available RF power (dBm)")
    bottom.set_ylabel("gain to a matched port (dB)")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.4)
    save(chart, path, f"IF output and gain against RF power at tt, {run.view('p1db')}", run.footer)


def two_tone(run, corner):
    folder = run.spec("model", corner)
    table = need(folder / "two_tone.csv")
    with open(table, newline="") as lines:
        rows = list(csv.reader(lines))
    if not rows or [cell.strip() for cell in rows[0]] != TWO_TONE_HEADER:
        raise DatasheetError(f"{table} does not begin with the header {','.join(TWO_TONE_HEADER)}")
    try:
        data = np.array([[float(cell) for cell in row] for row in rows[1:]], dtype=float)
    except ValueError:
        raise DatasheetError(f"{table} holds a line that does not parse") from None
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 2:
        raise DatasheetError(f"{table} holds {len(rows) - 1} lines of {TWO_TONE_HEADER}, need two or more")
    fit = intermod.intercept(data[:, 0], data[:, 1], data[:, 2])
    logged = figure(folder / "command.log", "iip3_dbm")
    if abs(fit.iip3_dbm - logged) > IIP3_TOLERANCE_DB:
        raise DatasheetError(f"the lines of {table} cross at {fit.iip3_dbm:.2f} dBm, "
                             f"but {folder / 'command.log'} gives iip3_dbm = {logged:.2f}")
    return data, fit, logged


def two_tone_plot(run, path):
    corners = [corner["name"] for corner in limits()["corner"]]
    found = {corner: two_tone(run, corner) for corner in corners}
    worst = min(corners, key=lambda corner: found[corner][2])
    shown_corners = ["tt"] if worst == "tt" else ["tt", worst]

    chart, panels = plt.subplots(1, len(shown_corners), figsize=(5 * len(shown_corners), 4.6), squeeze=False)
    for axes, corner in zip(panels[0], shown_corners):
        data, fit, logged = found[corner]
        span = np.array([data[:, 0].min(), max(data[:, 0].max(), fit.iip3_dbm) + 3])
        axes.plot(data[:, 0], data[:, 1], "o", label="fundamental")
        axes.plot(data[:, 0], data[:, 2], "s", label="IM3")
        axes.plot(span, span + fit.fundamental_offset_db, "-", color="C0", alpha=0.6, label="slope 1")
        axes.plot(span, 3 * span + fit.im3_offset_db, "-", color="C1", alpha=0.6, label="slope 3")
        axes.plot([fit.iip3_dbm], [fit.oip3_dbm], "kx", markersize=9)
        axes.annotate(f"IIP3 = {logged:.1f} dBm", (fit.iip3_dbm, fit.oip3_dbm), xytext=(-95, 8),
                      textcoords="offset points", fontsize=8)
        label = "worst corner" if corner == worst else "typical"
        axes.set_title(f"{corner} ({label}), Verilog-A model", fontsize=9)
        axes.set_xlabel("input power per tone (dBm)")
        axes.set_ylabel("output power into the IF load (dBm)")
        axes.grid(True, alpha=0.4)
        axes.legend(fontsize=8, loc="lower right")
    save(chart, path, "Two tones at 2.40 and 2.42 GHz, Verilog-A model", run.footer)


def s11_plot(run, sweep, path):
    values = figures(sweep.log)
    names = [f"s11_{tone / 1e6:.0f}_db" for tone in SWEEP_TONES]
    if missing := [name for name in names if name not in values]:
        raise DatasheetError(f"{sweep.log} prints no {', '.join(missing)}")
    match_log = run.spec("match", "tt") / "post.log"
    marks = [figure(match_log, f"s11_{tone / 1e6:.0f}_db") for tone in sparam.TONES]
    row = next(row for row in limits()["spec"] if row["name"] == "s11")

    chart, axes = plt.subplots(figsize=(7, 4.4))
    axes.plot(SWEEP_TONES / 1e9, [values[name] for name in names], "o-", label="S11 sweep, nine tones")
    axes.plot(np.array(sparam.TONES) / 1e9, marks, "s", markerfacecolor="none", markersize=10,
              label="match bench of the whole run")
    axes.axhline(row["max"], color="r", linestyle="--", label=f"limit, {row['max']:g} dB")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_ylim(min(min(values.values()), *marks) - 5, 0)
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize=8)
    save(chart, path, f"S11 at the RF port with the LO running at tt, {run.view('s11')}",
         sweep.footer, f"match bench from {run.footer}")


def noise_plot(run, path):
    shares, values, phases = noise_shares(run, "tt")
    order = sorted(shares, key=shares.get)
    chart, axes = plt.subplots(figsize=(7, 5))
    bars = axes.barh([CONTRIBUTORS.get(group, group) for group in order], [shares[group] for group in order])
    axes.bar_label(bars, labels=[f"{shares[group]:.3g}" for group in order], fontsize=7, padding=2)
    axes.set_xlabel("share of the DSB noise factor (1)")
    axes.set_xlim(0, max(shares.values()) * 1.2)
    axes.tick_params(axis="y", labelsize=8)
    axes.grid(True, axis="x", alpha=0.4)
    save(chart, path, f"DSB noise contributors at tt, {run.view('nf')}\nestimate from .noise at {phases} "
         f"frozen LO phases, NF = {values['nf_dsb_db']:.2f} dB", run.footer)


def corners_plot(run, path):
    settings = limits()
    corners = [corner["name"] for corner in settings["corner"]]
    rows = {row["name"]: row for row in settings["spec"]}
    chart, panels = plt.subplots(1, 2, figsize=(8, 4.2))
    for axes, name, label in ((panels[0], "gain", "conversion gain (dB)"),
                              (panels[1], "nf", "DSB NF, .noise estimate (dB)")):
        found = {where_of(entry)[0]: entry["value"] for entry in run.entries(name)}
        if missing := [corner for corner in corners if corner not in found]:
            raise DatasheetError(f"row {name} has no figure at {', '.join(missing)}")
        bars = axes.bar(corners, [found[corner] for corner in corners])
        axes.bar_label(bars, labels=[f"{found[corner]:.2f}" for corner in corners], fontsize=8)
        bound = rows[name].get("min", rows[name].get("max"))
        axes.axhline(bound, color="r", linestyle="--", label=f"limit, {bound:g} dB")
        axes.set_ylabel(label)
        axes.set_xlabel("corner")
        axes.set_ylim(0, max(max(found.values()), bound) * 1.2)
        axes.tick_params(axis="x", labelsize=8, rotation=20)
        axes.legend(fontsize=8, loc="lower right")
        axes.grid(True, axis="y", alpha=0.4)
    save(chart, path, f"Gain and noise figure at every corner, {run.view('gain')}", run.footer)


def model_range_block(run):
    return f"Generated by tools/datasheet.py from {run.label}.\n\n{model_range(run.folder)}"


# The macro

def lef_pins(path):
    """The macro's size and each pin's layer and rectangles, from its LEF."""
    text = need(path).read_text()
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    origin = re.search(r"^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;", text, re.M)
    if not size or not origin:
        raise DatasheetError(f"{path} gives no SIZE or ORIGIN")
    width, height = float(size.group(1)), float(size.group(2))
    shift = float(origin.group(1)), float(origin.group(2))
    pins = {}
    for name, body in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        layers = re.findall(r"LAYER\s+(\S+)\s*;", body)
        ports = []
        for port in re.findall(r"^\s*PORT\s*$(.*?)^\s*END\s*$", body, re.M | re.S):
            rects = [tuple(float(value) for value in found)
                     for found in re.findall(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", port)]
            # into the macro's own frame, its lower left corner at the origin
            ports.append([(x0 + shift[0], y0 + shift[1], x1 + shift[0], y1 + shift[1]) for x0, y0, x1, y1 in rects])
        if len(set(layers)) != 1 or not ports or not all(ports):
            raise DatasheetError(f"{path}: pin {name} has layers {layers} and {len(ports)} ports, "
                                 "each with a rectangle or more")
        pins[name] = (layers[0], ports)
    return width, height, pins


def pin_edge(rects, width, height, slack=0.01):
    """The edge that a pin reaches and its position along it, from the lower left corner."""
    for x0, y0, x1, y1 in rects:
        if x0 <= slack:
            return "left", (y0 + y1) / 2
        if x1 >= width - slack:
            return "right", (y0 + y1) / 2
        if y1 >= height - slack:
            return "top", (x0 + x1) / 2
        if y0 <= slack:
            return "bottom", (x0 + x1) / 2
    raise DatasheetError(f"a pin at {rects[0]} reaches no edge of the {width} x {height} um macro")


# what each pin carries, for the pin table
PIN_ROLES = {
    "rf": "RF input", "lo_p": "LO input", "lo_n": "LO input", "if_p": "IF output", "if_n": "IF output",
    "iref": "reference current", "en": "enable, high for on", "vcc": "supply", "gnd": "ground and substrate",
}


def macro_block(path=LEF):
    width, height, pins = lef_pins(path)
    if sorted(pins) != sorted(PIN_ROLES):
        raise DatasheetError(f"{path} has the pins {sorted(pins)}, the mixer has {sorted(PIN_ROLES)}")
    lines = [f"Generated by tools/datasheet.py from {shown(path)}, written by `make lef` on "
             f"{modified(path):%Y-%m-%d %H:%M} UTC.", "",
             f"The macro is {width:.2f} x {height:.2f} um ({width * height / 1e6:.4f} mm2), with its origin at "
             "the lower left corner.", "",
             "| Pin | Net | Function | Edge | Position from the lower left (um) | Metal |", "|---|---|---|---|---|---|"]
    order = {"left": 0, "right": 1, "top": 2, "bottom": 3}
    rows = []
    for name, (layer, ports) in pins.items():
        for rects in ports:
            edge, at = pin_edge(rects, width, height)
            axis = "y" if edge in ("left", "right") else "x"
            rows.append((order[edge], at, f"| {name} | {name} | {PIN_ROLES[name]} | {edge} | {axis} = {at:.2f} | {layer} |"))
    lines += [row for _, _, row in sorted(rows)]
    return "\n".join(lines)


def core_picture(path):
    size = need(path).stat().st_size
    if size > MAX_BYTES:
        raise DatasheetError(f"{path} is {size // 1024} kB, over the {MAX_BYTES // 1024} kB budget")
    print(f"datasheet: found {shown(path)} ({size // 1024} kB)", flush=True)


# Document

def rewrite(document, blocks):
    text = document.read_text()
    for key, body in blocks.items():
        try:
            text = settings.replace_block(text, key, body)
        except ValueError as error:
            raise DatasheetError(f"{document} {error}") from None
    document.write_text(text)
    return document


def sweep_post():
    """Post script of the S11 sweep bench: S11 at each tone of its raw file."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise SystemExit("datasheet: SIGNOFF_DIR is not set to a run folder")
    try:
        plot = rawfile.read_plot(need(Path(folder) / f"{SWEEP_BENCH}.raw"))
        time = plot.scale
        current = (plot["v(src)"] - plot["v(rfp)"]) / Z0
        reflection = sparam.tone_s11(time, plot["v(rf)"], current, SWEEP_TONES,
                                     start=time[-1] - WINDOW, duration=WINDOW, grid=GRID, z0=Z0)
    except (DatasheetError, KeyError, ValueError) as error:
        raise SystemExit(f"datasheet: {error}") from None
    for tone, level in zip(SWEEP_TONES, sparam.db(reflection)):
        print(f"s11_{tone / 1e6:.0f}_db = {level:.6g}")


def main():
    if sys.argv[1:] == ["sweep"]:
        sweep_post()
        return
    parser = argparse.ArgumentParser(description="Write the datasheet's tables and plots from a sign-off run.")
    parser.add_argument("run", type=Path, help="folder of a whole `signoff run`, such as build/signoff/diamble")
    parser.add_argument("--sweep", type=Path, default=SWEEP, help=f"folder of the S11 sweep run ({SWEEP})")
    parser.add_argument("--doc", type=Path, default=DOCUMENT, help=f"document to rewrite ({DOCUMENT})")
    arguments = parser.parse_args()
    folder, sweep_folder, document = (path.resolve() for path in (arguments.run, arguments.sweep, arguments.doc))
    os.chdir(ROOT)
    images = document.parent / "img"
    print(f"datasheet: reading {shown(folder)}", flush=True)

    # every part is tried, and any failure fails the whole
    problems = []

    def attempt(part, action):
        try:
            return action()
        except (DatasheetError, rawfile.RawFileError, ValueError, KeyError, OSError) as error:
            problems.append(f"{part}: {error}")
            print(f"datasheet: {part} failed: {error}", flush=True)
            return None

    run = attempt("run", lambda: Run(folder))
    sweep = attempt("S11 sweep", lambda: Sweep(sweep_folder))
    blocks = {}
    if run is not None:
        for key, make in (("characteristics", characteristics), ("lo_at_if", lo_at_if),
                          ("power_down", power_down), ("noise", noise_table),
                          ("model_range", model_range_block), ("model_card", model_card)):
            body = attempt(key, lambda make=make: make(run))
            if body is not None:
                blocks[key] = body
    body = attempt("macro", macro_block)
    if body is not None:
        blocks["macro"] = body
        attempt("compression.png", lambda: compression_plot(run, images / "compression.png"))
        attempt("two_tone.png", lambda: two_tone_plot(run, images / "two_tone.png"))
        attempt("noise.png", lambda: noise_plot(run, images / "noise.png"))
        attempt("corners.png", lambda: corners_plot(run, images / "corners.png"))
        if sweep is not None:
            attempt("s11.png", lambda: s11_plot(run, sweep, images / "s11.png"))
    attempt("core.png", lambda: core_picture(images / "core.png"))
    attempt("diamble.png", lambda: core_picture(images / "diamble.png"))
    if blocks and attempt(shown(document), lambda: rewrite(document, blocks)) is not None:
        print(f"datasheet: rewrote {', '.join(blocks)} in {shown(document)}", flush=True)

    if problems:
        if left := [key for key in BLOCKS if key not in blocks]:
            print(f"datasheet: {', '.join(left)} in {shown(document)} left unchanged")
        raise SystemExit("datasheet: failed\n  " + "\n  ".join(problems))
    print(f"datasheet: {shown(document)} and its plots written from {shown(folder)}")


if __name__ == "__main__":
    main()
