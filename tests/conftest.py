"""Shared ngspice runner."""

import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def simulate(tmp_path_factory):
    """Run a deck of tests/cases once per session and return its output folder."""
    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("ngspice")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = set()

    def run(deck: str) -> Path:
        if deck not in done:
            shutil.copy(CASES / deck, folder / deck)
            result = subprocess.run([executable, "-b", deck], cwd=folder,
                                    capture_output=True, text=True, timeout=120)
            if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
                pytest.fail(f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}")
            done.add(deck)
        return folder

    return run
