"""Noise figure of simulated 6 dB pads."""

import numpy as np
import pytest

from measure import noise, rawfile

LOSS = 10 ** 0.6
GROUPS = {"rsrc": "source", "r?": "pad"}


def pad_factor(kelvin):
    return 1 + (LOSS - 1) * kelvin / noise.T0


def static_pad(folder, name):
    noise_plot, ac_plot = rawfile.read(folder / name)[-2:]
    densities = {device: value[0] for device, value in noise.device_densities(noise_plot).items()}
    return ac_plot["v(out)"][0], densities


def test_noise_units(simulate):
    plain, squared, _ = rawfile.read(simulate("pad_27c.sp") / "pad_27c.raw")
    assert plain.type_of("onoise_rsrc") == "voltage-density"
    assert squared.type_of("onoise_rsrc") == "voltage^2-density"

    # default plot holds V/sqrt(Hz), sqrnoise holds V^2/Hz
    lone = 4 * noise.BOLTZMANN * 290.0 * 50 * abs(1 / (2 * np.sqrt(LOSS))) ** 2
    assert plain["onoise_rsrc"][0] ** 2 == pytest.approx(lone, rel=1e-3, abs=0)
    assert squared["onoise_rsrc"][0] == pytest.approx(lone, rel=1e-3, abs=0)
    assert plain["onoise_spectrum"][0] ** 2 == pytest.approx(squared["onoise_spectrum"][0], rel=1e-9, abs=0)

    left = noise.device_densities(plain)
    right = noise.device_densities(squared)
    assert sorted(left) == ["r1", "r2", "r3", "rsrc"]
    for device in left:
        assert left[device][0] == pytest.approx(right[device][0], rel=1e-9, abs=0)


def test_static_pad_27c(simulate):
    gain, densities = static_pad(simulate("pad_27c.sp"), "pad_27c.raw")
    result = noise.ssb_noise_figure(gain, densities, groups=GROUPS, source="rsrc")
    print(f"static pad at 27 C: NF {result.nf_db:.3f} dB")
    assert result.nf_db == pytest.approx(10 * np.log10(pad_factor(300.15)), abs=0.02)
    assert result.nf_db == pytest.approx(6.0, abs=0.2)
    assert result.groups["source"] == pytest.approx(1.0, abs=1e-3)


def test_static_pad_85c(simulate):
    gain, densities = static_pad(simulate("pad_85c.sp"), "pad_85c.raw")
    result = noise.ssb_noise_figure(gain, densities, source="rsrc")
    print(f"static pad at 85 C: NF {result.nf_db:.3f} dB")
    assert result.nf_db == pytest.approx(10 * np.log10(pad_factor(358.15)), abs=0.02)
    assert result.nf_db == pytest.approx(6.7, abs=0.2)


def test_source_given_instance_temp_is_caught(simulate):
    gain, densities = static_pad(simulate("pad_instance_temp.sp"), "pad_instance_temp.raw")
    with pytest.raises(ValueError, match="290 K"):
        noise.ssb_noise_figure(gain, densities, source="rsrc")

    # ngspice 45 puts that source near 317 K, which reads 0.1 dB high
    unchecked = noise.ssb_noise_figure(gain, densities)
    assert unchecked.nf_db == pytest.approx(10 * np.log10(pad_factor(300.15) + 27 / 290), abs=0.02)


def test_commutated_pad(simulate):
    plots = rawfile.read(simulate("pad_commutated.sp") / "pad_commutated.raw")
    assert len(plots) == 128
    noise_plots, ac_plots = plots[0::2], plots[1::2]
    phase = noise.phases(64)
    np.testing.assert_allclose([plot["phase"][0] for plot in noise_plots], phase, atol=1e-9)

    gains = np.array([plot["v(la,lb)"][0] for plot in ac_plots])
    by_phase = [noise.device_densities(plot) for plot in noise_plots]
    densities = {device: np.array([entry[device][0] for entry in by_phase]) for device in by_phase[0]}
    result = noise.dsb_noise_figure(gains, densities, groups=GROUPS, source="rsrc")
    print(f"commutated pad: NF {result.nf_db:.3f} dB, 32 phases {result.nf_half_db:.3f} dB")

    # square commutation folds the noise by 1 / (2 mean|cos|^2), about 0.91 dB
    def expected(angles):
        return 10 * np.log10(pad_factor(300.15) / (2 * np.mean(np.abs(np.cos(angles))) ** 2))

    assert result.nf_db == pytest.approx(expected(phase), abs=0.02)
    assert result.nf_half_db == pytest.approx(expected(phase[::2]), abs=0.02)
    assert result.nf_db == pytest.approx(6.9, abs=0.2)
    assert abs(result.gain) == pytest.approx(np.mean(np.abs(np.cos(phase))) / (2 * np.sqrt(LOSS)), rel=1e-3)
    assert abs(np.angle(result.gain)) < 1e-9
