# Noise budget report

import datetime
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import noise  # noqa: E402
from tools import settings  # noqa: E402
from tools.settings import load  # noqa: E402

CONFIG = Path("signoff/diamble.toml")
RUNS = Path("build/noise")
CHECK = Path("build/noise_check")
DOCUMENT = Path("doc/noise_budget.md")

# the bench's shares must add up to its noise factor this closely
SUM_TOLERANCE = 0.005

# the 64 and 32 phase estimates should agree this closely
PHASE_AGREEMENT_DB = 0.2

# the transient must land this close to the estimate's source contribution
CHECK_AGREEMENT_DB = 0.3

LABELS = {
    "source": "50 ohm source, with the odd LO harmonics' folding",
    "ce_branch": "CE cells and their degeneration",
    "quad": "quad and its loads",
    "r_e": "R_E",
    "if_buffer": "IF followers, collector resistors and sink feeds",
    "bias": "NMOS reference, LO tail and IF sinks",
    "bleed": "bleed",
    "lo_buffer": "LO buffer",
    "ce_bias": "CE replica and base feed",
    "cb_branch": "CB branch after cancelling",
    "lo_source": "LO source resistors of the bench",
    "bias_frontend": "PMOS mirror of the base replicas",
    "power_down": "power-down switches",
    "wiring": "extracted wiring",
    "dummies": "shorted dummies",
}

BUDGET_FIGURES = ["nf_dsb_db", "nf_dsb_32_db", "port_gain_db"]
CHECK_FIGURES = ["if_density_nv", "if_error_db", "segments", "bins", "source_density_nv",
                 "source_offset_db", "source_error_db", "record_ns", "settle_ns", "segment_ns", "hold_ps", "seed", "records",
                 "ngspice_cpu_s"]


def corners():
    found = {corner["name"]: corner for corner in load(CONFIG).get("corner", [])}
    if "tt" not in found:
        raise SystemExit(f"noise_budget: {CONFIG} has no tt corner")
    return found


def describe(corner):
    devices = {key: corner.get(key, "typical") for key in ("hbt", "res", "cap")}
    if len(set(devices.values())) == 1:
        passives = f"HBT, res and cap {devices['hbt']}"
    else:
        passives = ", ".join(f"{key} {value}" for key, value in devices.items())
    return f"MOS {corner['process']}, {passives}, {corner['vdd']:g} V, {corner['temp']:g} C"


def figures(log, wanted):
    """The figures that a command bench printed as 'name = number', checked for the wanted names."""
    try:
        found = settings.printed(log)
    except ValueError as error:
        raise SystemExit(f"noise_budget: {error}") from None
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SystemExit(f"noise_budget: {log} prints no {', '.join(missing)}")
    return found


def finished(logs):
    stamp = max(log.stat().st_mtime for log in logs)
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc)


class Budget:
    def __init__(self, corner):
        self.corner = corner
        self.log = RUNS / corner / "spec" / "noise" / corner / "command.log"
        print(f"noise_budget: reading {self.log}")
        self.figures = figures(self.log, BUDGET_FIGURES)
        self.shares = {name.removeprefix("share_"): value for name, value in self.figures.items()
                       if name.startswith("share_")}
        if "source" not in self.shares:
            raise SystemExit(f"noise_budget: {self.log} prints no share_source")
        if any(value < 0 for value in self.shares.values()):
            raise SystemExit(f"noise_budget: {self.log} prints a negative share")

        # check that the shares make up the printed noise figure
        self.factor = 10 ** (self.figures["nf_dsb_db"] / 10)
        total = sum(self.shares.values())
        if abs(total / self.factor - 1) > SUM_TOLERANCE:
            raise SystemExit(f"noise_budget: the shares in {self.log} add up to {total:.4g}, "
                             f"but nf_dsb_db gives a noise factor of {self.factor:.4g}")


def share_text(value):
    return "0" if value == 0 else f"{value:.3g}"


def budget_section(budgets, conditions):
    names = list(budgets)
    order = sorted(budgets["tt"].shares, key=lambda block: -budgets["tt"].shares[block])
    order += sorted({block for budget in budgets.values() for block in budget.shares} - set(order))

    lines = ["| Contributor | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|",
             "| conditions | " + " | ".join(describe(conditions[name]) for name in names) + " |"]
    for block in order:
        values = [share_text(budgets[name].shares[block]) if block in budgets[name].shares else "not printed"
                  for name in names]
        lines.append(f"| {LABELS.get(block, block)} | " + " | ".join(values) + " |")
    lines.append("| **total noise factor** | " + " | ".join(f"**{budgets[name].factor:.3f}**" for name in names) + " |")
    lines.append("| NF, 64 phases (dB) | " + " | ".join(f"{budgets[name].figures['nf_dsb_db']:.2f}" for name in names) + " |")
    lines.append("| gain from half the source EMF, 20 log10(2 abs(c1)) (dB) | "
                 + " | ".join(f"{budgets[name].figures['port_gain_db']:.2f}" for name in names) + " |")
    return lines


def phase_section(budgets):
    lines = ["| Corner | NF, 64 phases (dB) | NF, 32 phases (dB) | Difference (dB) |", "|---|---|---|---|"]
    worst = 0.0
    for name, budget in budgets.items():
        full, half = budget.figures["nf_dsb_db"], budget.figures["nf_dsb_32_db"]
        worst = max(worst, abs(half - full))
        lines.append(f"| {name} | {full:.3f} | {half:.3f} | {half - full:+.3f} |")
    verdict = ("within" if worst <= PHASE_AGREEMENT_DB else "not within")
    lines += ["", f"The two estimates differ by {worst:.3f} dB at most, which is {verdict} "
              f"the {PHASE_AGREEMENT_DB} dB that the estimate is held to."]
    return lines


def check_section(typical):
    log = CHECK / "spec" / "noise_check" / "tt" / "command.log"
    if not CHECK.is_dir():
        return None, ["The transient was not run for this page. You can run it with `make noise-check`."], True
    print(f"noise_budget: reading {log}")
    found = figures(log, CHECK_FIGURES)
    when = finished([log])

    share, gain = typical.shares["source"], typical.figures["port_gain_db"]
    estimate = noise.source_output_density(share, gain) ** 0.5 * 1e9
    measured = found["if_density_nv"]
    difference = 20 * math.log10(measured / estimate)

    lines = [
        f"The transient ran with `make noise-check` on {when:%Y-%m-%d %H:%M} UTC "
        f"(`signoff sim noise/noise_check.toml noise_check --corner tt --out {CHECK}`). "
        "It simulates the whole mixer with the same top level and fixture as the benches, the LO running "
        "and the IF load in place, with every drawn cell extracted. "
        "Devices make no noise in an ngspice transient, so the 50 ohm source's own noise is added as a "
        f"`trrandom` gaussian voltage in series with it, held for {found['hold_ps']:g} ps. "
        f"{found['records']:g} records run side by side, seeded {found['seed']:g} to "
        f"{found['seed'] + found['records'] - 1:g}, so that the run repeats. "
        "The sequence is sized to 4kT0R at 290 K (0.895 nV/rtHz), from its one-sided density 2 sigma^2 T "
        "for a hold time T, at its own level and not scaled.",
        "",
        f"The IF noise is read from v(if_p) - v(if_n) over {found['record_ns']:g} ns of each record after "
        f"{found['settle_ns']:g} ns of settling, as the mean density from 100 to 200 MHz of Hann-windowed "
        f"{found['segment_ns']:g} ns segments that overlap by half "
        f"({found['segments']:g} segments of {found['bins']:g} bins in all). "
        "Its standard error comes from the spread of the segments, pooled over the records. "
        "The source voltage itself, read the same way from 2.3 to 2.5 GHz, checks the sizing of the sequence.",
        "",
        "The estimate's own figure is the source's mean output density, which the noise bench gives as "
        "S_out = share_source x 4kT0R x 10^(G/10) / 2. Here G is port_gain_db, which equals "
        "20 log10(2 |c1|), the gain from half the source EMF (the voltage of a perfectly matched port, "
        "so it differs from the gain row by the port's mismatch), and a share is a mean output density over 2 |c1|^2 x 4kT0R. "
        "Both figures are taken from the tt run of the table above.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| share_source at tt, 64 phases | {share:.4g} |",
        f"| port_gain_db at tt | {gain:.3f} dB |",
        f"| source's IF output density, estimate | {estimate:.3f} nV/rtHz |",
        f"| source's IF output density, transient | {measured:.3f} nV/rtHz (standard error {found['if_error_db']:.2f} dB) |",
        f"| **transient over estimate** | **{difference:+.2f} dB** |",
        f"| source density in the transient, 2.3 to 2.5 GHz | {found['source_density_nv']:.3f} nV/rtHz, "
        f"{found['source_offset_db']:+.2f} dB from 4kT0R (standard error {found['source_error_db']:.2f} dB) |",
        f"| ngspice CPU time | {found['ngspice_cpu_s']:.0f} s |",
    ]

    # say plainly whether the two agree, and what the check can tell apart
    side = "below" if difference < 0 else "above"
    agree = abs(difference) <= CHECK_AGREEMENT_DB
    verdict = (f"within the {CHECK_AGREEMENT_DB} dB that the check allows, so the two agree" if agree
               else f"outside the {CHECK_AGREEMENT_DB} dB that the check allows, so the two disagree")
    folding = 10 * math.log10(share)
    lines += ["", f"The transient reads {abs(difference):.2f} dB {side} the estimate, {verdict}. "
              f"Without the folding of the odd LO harmonics the source's share would be 1 rather than {share:.3f}, "
              f"and the estimate {folding:.2f} dB lower, {folding / found['if_error_db']:.1f} times the transient's "
              "standard error, so the check can tell the folding apart."]
    return when, lines, agree


def write():
    conditions = corners()
    budgets = {name: Budget(name) for name in conditions}
    version = subprocess.run(["signoff", "--version"], capture_output=True, text=True, check=True).stdout.strip()
    when = finished([budget.log for budget in budgets.values()])
    checked, check, agree = check_section(budgets["tt"])
    drawn = settings.drawn(CONFIG)
    view = (f"with the {', '.join(drawn[:-1])} and {drawn[-1]} extracted from their layouts (capacitance only)"
            if len(drawn) > 1 else f"with the {drawn[0]} extracted from its layout (capacitance only) and the other "
            "blocks as schematics" if drawn else "on the schematic")

    source = (f"`make noise-budget` (`signoff sim {CONFIG} noise --corner NAME --out {RUNS}/NAME` at every corner), "
              f"run on {when:%Y-%m-%d %H:%M} UTC with {version}")
    if checked:
        source += f", and from `make noise-check` ({CHECK}), run on {checked:%Y-%m-%d %H:%M} UTC"
    text = [
        "# Noise budget",
        "",
        f"This page is generated by tools/noise_budget.py from {source}.",
        "",
        "The noise figure of the mixer is an estimate from ngspice .noise at 64 frozen LO phases, "
        "because ngspice has no periodic noise analysis. "
        "At each phase the noise bench holds the LO source at its instantaneous value and reads every device's "
        "noise at the IF load and the frozen gain from the source. "
        "The double-sideband noise factor is the mean output noise over 2 |c1|^2 times the noise of the 50 ohm "
        "source at 290 K, where c1 is the first Fourier coefficient of the frozen gains over the LO phase. "
        f"Every figure on this page comes from the whole mixer, {view}.",
        "",
        "## Contributors",
        "",
        "Each figure is a contributor's share of the DSB noise factor, so the shares of a corner add up to its "
        "noise factor. The contributors are grouped by block as the noise bench assigns them. "
        "Note that every npn13G2 share holds an artefact of the ngspice 45 VBIC noise code, "
        "which the design failure notes describe under the noise bench.",
        "",
        *budget_section(budgets, conditions),
        "",
        "## Phase count",
        "",
        "The same runs print the estimate over every other phase as well. A difference that is small shows "
        "that 64 phases resolve the commutation.",
        "",
        *phase_section(budgets),
        "",
        "## Source noise in a transient",
        "",
        "A transient of the whole mixer checks the source's share, which the frozen phases take "
        "through the front end at 2.4 GHz for every sideband and LO harmonic.",
        "",
        *check,
        "",
        "You can renew the contributors with `make noise-budget` and the transient with `make noise-check`, "
        "which needs the tt run of `make noise-budget`.",
        "",
    ]
    DOCUMENT.write_text("\n".join(text))
    print(f"noise_budget: wrote {DOCUMENT}")
    if not agree:
        raise SystemExit(f"noise_budget: the transient and the estimate disagree by more than {CHECK_AGREEMENT_DB} dB")


def main():
    if sys.argv[1:] == ["corners"]:
        print("\n".join(corners()))
        return 0
    if sys.argv[1:] == ["write"]:
        write()
        return 0
    raise SystemExit("usage: noise_budget.py corners|write")


if __name__ == "__main__":
    sys.exit(main())
