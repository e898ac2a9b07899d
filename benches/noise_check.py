# Diamble source noise transient

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import noise, rawfile, spectrum  # noqa: E402

SEEDS = tuple(range(5, 13))
HOLD = 20e-12
STEP = 5e-12
SETTLE = 20e-9
RECORD = 1e-6
SEGMENT = 100e-9
IF_BAND = (100e6, 200e6)
RF_BAND = (2.3e9, 2.5e9)
RF_HZ = 2.4e9

DECK = """Diamble source noise transient
.include {header}
.include {netlist}
.include {root}/spice/diamble.sp
.include {root}/benches/fixture.sp

* RF port, 50 ohm and the DC block
* Devices are silent in a transient, so the source's own noise is a held
* gaussian sequence in series, sized to 4 k T0 R.
Vrf src 0 dc 0 trrandom(2 {hold} 0 {sigma} 0)
Rsrc src rfp 50
Cdc rfp rf 1n

.option rshunt=1e12
.save v(if_p) v(if_n) v(src)
.tran {step} {stop} 0 {step}
.control
* seed the sequence here, because the header's seed option comes first and wins
setseed {seed}
run
linearize v(if_p) v(if_n) v(src)
write noise_check.raw
.endc
.end
"""


def simulate(folder, sigma):
    """One single-threaded ngspice run per seed, all at once, each in its own folder."""
    print(f"noise_check: running {1e9 * (SETTLE + RECORD):.0f} ns with the source noise at "
          f"{1e9 * np.sqrt(noise.SOURCE_DENSITY):.3f} nV/rtHz, seeds {SEEDS[0]} to {SEEDS[-1]}", flush=True)
    runs = []
    for seed in SEEDS:
        place = folder / f"seed_{seed}"
        place.mkdir(exist_ok=True)
        (place / "noise_check.raw").unlink(missing_ok=True)
        (place / "noise_check.sp").write_text(DECK.format(
            header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
            hold=f"{HOLD:.6e}", sigma=f"{sigma:.6e}", step=f"{STEP:.6e}",
            stop=f"{SETTLE + RECORD:.6e}", seed=seed))
        log = open(place / "noise_check.log", "w")
        runs.append((place, log, subprocess.Popen(["ngspice", "-b", "noise_check.sp"], cwd=place, stdout=log,
                                                  stderr=subprocess.STDOUT)))
    plots = []
    for place, log, run in runs:
        code = run.wait()
        log.close()
        if code != 0:
            raise SystemExit(f"noise_check: ngspice exited with {code}, see {place / 'noise_check.log'}")
        plots.append(rawfile.read_plot(place / "noise_check.raw"))
    return plots


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    sigma = spectrum.held_sigma(noise.SOURCE_DENSITY, HOLD)
    plots = simulate(folder, sigma)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    # read the IF output and the source over each record, and pool the seeds
    window = {"start": SETTLE, "duration": RECORD, "segment": SEGMENT}
    outputs, sources = [], []
    try:
        for plot in plots:
            time = np.real(plot.scale)
            outputs.append(spectrum.band_density(time, np.real(plot["v(if_p)"] - plot["v(if_n)"]), IF_BAND, **window))
            sources.append(spectrum.band_density(time, np.real(plot["v(src)"]), RF_BAND, **window))
        output = spectrum.pooled(outputs)
        source = spectrum.pooled(sources)
    except (KeyError, ValueError) as error:
        raise SystemExit(f"noise_check: {error}") from None

    # expect the held sequence's sinc^2(f hold) loss at the RF
    expected = noise.SOURCE_DENSITY * np.sinc(RF_HZ * HOLD) ** 2

    print("IF output noise of the 50 ohm source alone, from a seeded transient")
    print(f"if_density_nv = {1e9 * np.sqrt(output.density):.4f}")
    print(f"if_error_db = {10 * np.log10(1 + output.error / output.density):.3f}")
    print(f"segments = {output.segments}")
    print(f"bins = {output.bins}")
    print(f"source_density_nv = {1e9 * np.sqrt(source.density):.4f}")
    print(f"source_offset_db = {10 * np.log10(source.density / expected):.3f}")
    print(f"source_error_db = {10 * np.log10(1 + source.error / source.density):.3f}")
    print(f"record_ns = {1e9 * RECORD:.0f}")
    print(f"settle_ns = {1e9 * SETTLE:.0f}")
    print(f"segment_ns = {1e9 * SEGMENT:.0f}")
    print(f"hold_ps = {1e12 * HOLD:.0f}")
    print(f"seed = {SEEDS[0]}")
    print(f"records = {len(SEEDS)}")
    print(f"ngspice_cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    main()
