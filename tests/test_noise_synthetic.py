"""Noise figure on synthetic frozen phases."""

import numpy as np
import pytest

from measure import noise

COUNT = 64
PHASE = noise.phases(COUNT)
SQUARE = 0.25 * np.sign(np.cos(PHASE)) * np.exp(0.3j)
SOURCE = np.abs(SQUARE) ** 2 * noise.SOURCE_DENSITY
QUAD = np.full(COUNT, 3 * 0.0625 * noise.SOURCE_DENSITY)
FEED = np.full(COUNT, 0.5 * 0.0625 * noise.SOURCE_DENSITY)

# front end passing 1 dB less at 2.4 GHz, the feed seen through its coupling cap
FRONT_END = np.full(COUNT, 10 ** (-1 / 20) * np.exp(-0.2j))
FEED_RATIO = np.full(COUNT, (2 / 430) ** 2)


@pytest.mark.parametrize("gains", [
    np.full(COUNT, 0.25),
    np.full(COUNT, 0.25 * np.exp(2.0j)),
    0.25 * (1 + 0.5 * np.cos(PHASE)),
], ids=["constant", "constant_phase", "rippled"])
def test_gains_without_sign_change_fail(gains):
    with pytest.raises(ValueError, match="one sign"):
        noise.dsb_noise_figure(gains, {"quad": QUAD})


def test_sign_change_with_common_phase_passes():
    result = noise.dsb_noise_figure(SQUARE, {"rsrc": SOURCE}, source="rsrc")
    assert result.factor == pytest.approx(1 / (2 * np.mean(np.abs(np.cos(PHASE))) ** 2), rel=1e-9)


def test_front_end_loss_reads_one_db_worse():
    flat = noise.dsb_noise_figure(SQUARE, {"quad": QUAD})
    lossy = noise.dsb_noise_figure(SQUARE, {"quad": QUAD}, gain_ratio=FRONT_END)
    print(f"flat {flat.nf_db:.3f} dB, lossy {lossy.nf_db:.3f} dB")
    assert lossy.nf_db - flat.nf_db == pytest.approx(1.0, abs=1e-6)


def test_each_contributor_takes_its_own_ratio():
    densities = {"rsrc": SOURCE, "quad": QUAD, "rfeed": FEED}
    groups = {"rsrc": "source", "quad": "quad", "rfeed": "feed"}
    flat = noise.dsb_noise_figure(SQUARE, densities, groups=groups, source="rsrc")
    lossy = noise.dsb_noise_figure(
        SQUARE, densities, groups=groups, source="rsrc", gain_ratio=FRONT_END,
        density_ratio={"rsrc": np.abs(FRONT_END) ** 2, "rfeed": FEED_RATIO})

    # source keeps its share, later stages grow by 1 dB, the feed takes its own ratio
    loss = 10 ** 0.1
    assert lossy.groups["source"] == pytest.approx(flat.groups["source"], rel=1e-9)
    assert lossy.groups["quad"] == pytest.approx(flat.groups["quad"] * loss, rel=1e-9)
    assert lossy.groups["feed"] == pytest.approx(flat.groups["feed"] * FEED_RATIO[0] * loss, rel=1e-9)
    assert lossy.factor == pytest.approx(sum(lossy.groups.values()), rel=1e-12)


@pytest.mark.parametrize("ratio", [None, np.abs(FRONT_END)], ids=["missing", "amplitude"])
def test_source_ratio_must_match_gain_ratio(ratio):
    density_ratio = {} if ratio is None else {"rsrc": ratio}
    with pytest.raises(ValueError, match="rsrc"):
        noise.dsb_noise_figure(SQUARE, {"rsrc": SOURCE, "quad": QUAD}, source="rsrc",
                               gain_ratio=FRONT_END, density_ratio=density_ratio)


def test_ratio_for_unknown_device_fails():
    with pytest.raises(ValueError, match="rfeed"):
        noise.dsb_noise_figure(SQUARE, {"quad": QUAD}, density_ratio={"rfeed": FEED_RATIO})


def test_unmapped_device_fails():
    with pytest.raises(ValueError, match="0 groups"):
        noise.dsb_noise_figure(SQUARE, {"quad": QUAD, "rfeed": FEED}, groups={"quad": "quad"})


def test_groups_by_pattern():
    densities = {"q.xquad.q1": QUAD, "r.xquad.rt": FEED, "rfeed": FEED}
    result = noise.dsb_noise_figure(SQUARE, densities,
                                    groups={"*.xquad.*": "quad", "rfeed": "feed"})
    assert sorted(result.groups) == ["feed", "quad"]
    assert result.groups["quad"] == pytest.approx(7 * result.groups["feed"], rel=1e-12)
    with pytest.raises(ValueError, match="2 groups"):
        noise.dsb_noise_figure(SQUARE, densities, groups={"*.xquad.*": "quad", "r*": "other"})


def test_half_phase_estimate_uses_every_other_phase():
    gains = SQUARE * (1 + 0.2 * np.cos(2 * PHASE))
    result = noise.dsb_noise_figure(gains, {"quad": QUAD})
    half = noise.conversion_gain(gains[::2], PHASE[::2])
    expected = 10 * np.log10(QUAD[0] / (2 * abs(half) ** 2 * noise.SOURCE_DENSITY))
    assert result.nf_half_db == pytest.approx(expected, abs=1e-9)


def test_conversion_gain_phase_convention():
    # a gain following exp(j theta) has c1 of exactly one
    assert noise.conversion_gain(np.exp(1j * PHASE), PHASE) == pytest.approx(1.0, abs=1e-12)
    assert abs(noise.conversion_gain(np.exp(-1j * PHASE), PHASE)) < 1e-12


def test_source_output_density_from_share_and_port_gain():
    result = noise.dsb_noise_figure(SQUARE, {"rsrc": SOURCE, "quad": QUAD},
                                    groups={"rsrc": "source", "quad": "quad"}, source="rsrc")
    port_gain_db = 20 * np.log10(2 * abs(result.gain))
    density = noise.source_output_density(result.groups["source"], port_gain_db)
    print(f"source share {result.groups['source']:.4f} at {port_gain_db:.3f} dB: {density:.4g} V^2/Hz")
    assert density == pytest.approx(np.mean(SOURCE), rel=1e-9, abs=0)


@pytest.mark.parametrize("share, gain", [(-0.1, 10.0), (np.nan, 10.0), (1.0, np.inf)])
def test_source_output_density_refuses_bad_figures(share, gain):
    with pytest.raises(ValueError):
        noise.source_output_density(share, gain)
