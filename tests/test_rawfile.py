"""Raw file reader."""

import numpy as np
import pytest

from measure import noise, rawfile
from measure.rawfile import RawFileError


@pytest.fixture(scope="module")
def pad_raw(simulate):
    return simulate("pad_27c.sp") / "pad_27c.raw"


def test_binary_reads_three_plots(pad_raw):
    plots = rawfile.read(pad_raw)
    assert [plot.name for plot in plots] == [
        "Noise Spectral Density Curves",
        "Noise Spectral Density Curves - (V^2 or A^2)/Hz",
        "AC Analysis",
    ]
    assert plots[0].flags == ("real",)
    assert plots[2].flags == ("complex",)
    assert np.iscomplexobj(plots[2]["v(out)"])
    assert plots[2].scale.dtype == float
    assert plots[2]["V(OUT)"][0] == pytest.approx(1 / (2 * 10 ** 0.3), rel=1e-4)


def test_ascii_matches_binary(pad_raw):
    binary = rawfile.read(pad_raw)
    ascii = rawfile.read(pad_raw.with_name("pad_27c_ascii.raw"))
    assert len(ascii) == len(binary)
    for left, right in zip(binary, ascii):
        assert left.names == right.names
        for name in left.names:
            np.testing.assert_allclose(right[name], left[name], rtol=1e-12)


def test_read_plot_by_name(pad_raw):
    assert rawfile.read_plot(pad_raw, "AC").name == "AC Analysis"
    with pytest.raises(RawFileError):
        rawfile.read_plot(pad_raw, "Noise")


@pytest.mark.parametrize("cut", [8, 1, 200])
def test_truncated_binary_fails(pad_raw, tmp_path, cut):
    data = pad_raw.read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:-cut])
    with pytest.raises(RawFileError):
        rawfile.read(path)


def test_truncated_header_fails(pad_raw, tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(pad_raw.read_bytes()[:150])
    with pytest.raises(RawFileError):
        rawfile.read(path)


@pytest.mark.parametrize("ending", ["\n", ""], ids=["newline", "bare"])
def test_truncated_ascii_fails(pad_raw, tmp_path, ending):
    lines = pad_raw.with_name("pad_27c_ascii.raw").read_text().rstrip().splitlines()
    path = tmp_path / "cut.raw"
    path.write_text("\n".join(lines[:-1]) + ending)
    with pytest.raises(RawFileError):
        rawfile.read(path)


@pytest.mark.parametrize("content", [b"", b"\n\n  \n"])
def test_empty_file_fails(tmp_path, content):
    path = tmp_path / "empty.raw"
    path.write_bytes(content)
    with pytest.raises(RawFileError):
        rawfile.read(path)


@pytest.mark.parametrize("old, new", [
    (b"No. Points: 1", b"No. Points: x"),
    (b"Flags: real", b"Flags: bogus"),
    (b"No. Variables: 15", b"No. Variables: 16"),
    (b"Plotname:", b"Plotname"),
    (b"No. Points: 1", b"No. Points: 0"),
    (b"No. Variables: 15\n", b""),
])
def test_bad_header_fails(pad_raw, tmp_path, old, new):
    data = pad_raw.read_bytes()
    assert old in data
    path = tmp_path / "bad.raw"
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawFileError):
        rawfile.read(path)


def test_names_with_spaces(tmp_path):
    # ngspice names the noise sources of OSDI devices with spaces
    names = ["onoise_n.xr.nr1", "onoise_n.xr.nr1_body thermal noise", "onoise_spectrum"]
    lines = ["Title: spaced names", "Plotname: Noise Spectral Density Curves", "Flags: real",
             "No. Variables: 4", "No. Points: 1", "Variables:",
             "\t0\tfrequency\tfrequency grid=3",
             *[f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names, 1)],
             "Values:", " 0\t1.5e8", "\t2e-9", "\t2e-9", "\t2e-9", ""]
    path = tmp_path / "spaced.raw"
    path.write_text("\n".join(lines))
    plot = rawfile.read_plot(path)
    assert plot.names == ["frequency", *names]
    assert noise.device_densities(plot) == {"n.xr.nr1": pytest.approx([4e-18], abs=0)}


def test_repeated_name_is_refused_on_lookup(tmp_path):
    # a kit MOS writes its flicker entry twice; reading the file must not pick one
    text = ("Title: t\nDate: d\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
            "No. Variables: 4\nNo. Points: 1\nVariables:\n"
            "\t0\tfrequency\tfrequency\n\t1\tonoise_m1\tvoltage-density\n"
            "\t2\tonoise_m1_flicker\tvoltage-density\n\t3\tonoise_m1_flicker\tvoltage-density\n"
            "Values:\n 0\t1.5e8\n\t2e-9\n\t0\n\t1e-12\n")
    path = tmp_path / "repeat.raw"
    path.write_text(text)
    plot = rawfile.read_plot(path)
    assert plot["onoise_m1"][0] == pytest.approx(2e-9)
    with pytest.raises(KeyError, match="more than once"):
        plot["onoise_m1_flicker"]


def test_short_transient_fails_its_stop():
    plot = rawfile.Plot("t", "Transient Analysis", ("real",), {"time": "time"}, {"time": np.array([0.0, 0.5e-9, 1e-9])})
    plot.require_stop(1e-9)
    with pytest.raises(rawfile.RawFileError, match="stopped at 1e-09 s of 2e-09 s"):
        plot.require_stop(2e-9)
