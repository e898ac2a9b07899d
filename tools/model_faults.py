# Model bench under the planted circuit faults

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools.settings import load, printed  # noqa: E402

CONFIG = Path("signoff/diamble.toml")
RUNS = Path("build/model/faults")
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
FIGURES = ["transistor_gain_db", "model_gain_db", "gain_error_db", "iip3_dbm"]


def faults():
    """The mixer's planted faults, by the name of their patch."""
    found = {Path(fault["patch"]).stem: fault for fault in load(CONFIG).get("fault", []) if "patch" in fault}
    if not found:
        raise SystemExit(f"model-faults: {CONFIG} plants no fault")
    return found


def log(name, corner):
    """The model bench's log in the planted copy, where the table reads its figures."""
    return RUNS / name / "tree/build/model_runs" / corner / "spec/model" / corner / "command.log"


def prepare():
    shutil.rmtree(RUNS, ignore_errors=True)
    for name, fault in faults().items():
        tree = RUNS / name / "tree"
        print(f"model-faults: copying the project and planting {name}", flush=True)

        # copy the sources only, as signoff copies them for a fault
        shutil.copytree(ROOT, tree, ignore=lambda folder, names: {"build", ".git"} if Path(folder) == ROOT else set())
        subprocess.run(["patch", "-p1", "--batch", "--quiet", "-i", str(ROOT / fault["patch"])], cwd=tree, check=True)

        # build what the model bench reads, the drawn core and the compiled model
        with open(RUNS / name / "build.log", "w") as output:
            result = subprocess.run(["make", "layout", "model"], cwd=tree, stdout=output, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise SystemExit(f"model-faults: the build of {name} failed, see {RUNS / name / 'build.log'}")


def runs():
    for name in faults():
        for corner in CORNERS:
            print(name, corner)


def check():
    """Every run printed the model's figures; a fault may fail rows, but not the bench."""
    problems = []
    for name in faults():
        for corner in CORNERS:
            try:
                figures = printed(log(name, corner))
            except ValueError as error:
                problems.append(f"{name} at {corner}: {error}")
                continue
            missing = [one for one in FIGURES if one not in figures]
            if missing:
                problems.append(f"{name} at {corner}: no {', '.join(missing)}")
            else:
                print(f"model-faults: {name} at {corner}: "
                      + ", ".join(f"{one} {figures[one]:.3f}" for one in FIGURES))
    if problems:
        raise SystemExit("model-faults: " + "; ".join(problems))


def main():
    commands = {"prepare": prepare, "runs": runs, "check": check}
    if len(sys.argv) != 2 or sys.argv[1] not in commands:
        raise SystemExit(f"usage: model_faults.py {' | '.join(commands)}")
    commands[sys.argv[1]]()


if __name__ == "__main__":
    main()
