"""Noise budget report from the bench logs."""

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("noise_budget", Path(__file__).parent.parent / "tools/noise_budget.py")
noise_budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_budget)

GOOD = """noise: running 64 frozen LO phases
DSB noise figure, an estimate from .noise at frozen LO phases
share_ce_branch = 2.0
share_source = 1.2
share_quad = 0.8
nf_dsb_db = 6.0206
nf_dsb_32_db = 6.0300
port_gain_db = 15.0
"""


def write_log(root, text, corner="tt"):
    log = root / corner / "spec" / "noise" / corner / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)
    return log


@pytest.fixture
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(noise_budget, "RUNS", tmp_path)
    return tmp_path


def test_budget_reads_shares_and_factor(runs):
    write_log(runs, GOOD)
    budget = noise_budget.Budget("tt")
    print(f"shares {budget.shares}, factor {budget.factor:.4f}")
    assert budget.shares == {"ce_branch": 2.0, "source": 1.2, "quad": 0.8}
    assert budget.factor == pytest.approx(4.0, rel=1e-4)


def test_missing_log_fails(runs):
    with pytest.raises(SystemExit, match="missing"):
        noise_budget.Budget("slow_hot")


@pytest.mark.parametrize("old, new, message", [
    ("nf_dsb_32_db = 6.0300\n", "", "prints no nf_dsb_32_db"),
    ("share_source = 1.2\n", "", "prints no share_source"),
    ("port_gain_db = 15.0", "port_gain_db = 15.0.1", "not a number"),
    ("port_gain_db = 15.0", "port_gain_db = nan", "not a number"),
    ("share_quad = 0.8\n", "share_quad = 0.8\nshare_quad = 0.8\n", "twice"),
    ("share_quad = 0.8", "share_quad = 0.4", "add up to"),
    ("share_quad = 0.8", "share_quad = -0.8", "negative"),
], ids=["figure_missing", "source_missing", "garbled", "nan", "repeated", "shares_short", "negative"])
def test_bad_log_fails(runs, old, new, message):
    write_log(runs, GOOD.replace(old, new))
    with pytest.raises(SystemExit, match=message):
        noise_budget.Budget("tt")


def test_check_figures_must_all_be_printed(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("if_density_nv = 4.0\nif_error_db = 0.3\n")
    with pytest.raises(SystemExit, match="prints no segments"):
        noise_budget.figures(log, noise_budget.CHECK_FIGURES)
