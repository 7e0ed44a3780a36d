import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import rawfile  # noqa: E402
from rawwrite import case, write_real  # noqa: E402


def test_binary_and_ascii_noise_agree():
    binary = rawfile.read(case("ideal_r.raw"))[0]
    ascii = rawfile.read(case("ideal_r_ascii.raw"))[0]
    assert binary.names == ascii.names
    assert binary.name == "Noise Spectral Density Curves"
    for name in binary.names:
        assert np.allclose(binary[name], ascii[name], rtol=1e-12, atol=0)
    assert binary["frequency"][0] == 1.0 and abs(binary["frequency"][-1] - 1e4) < 1e-6


def test_complex_ac_matches_rc():
    for name in ("ac.raw", "ac_ascii.raw"):
        plot = rawfile.read(case(name))[0]
        assert plot.is_complex
        frequency = plot["frequency"].real
        expected = 10e6 / (1 + 2j * np.pi * frequency * 10e6 * 0.45e-12)
        assert np.allclose(plot["v(node)"], expected, rtol=1e-9)
        assert plot["v(node)"][2].imag < 0


def test_several_plots_in_one_file(tmp_path):
    first = tmp_path / "a.raw"
    second = tmp_path / "b.raw"
    write_real(first, "one", {"time": [0, 1, 2], "v(x)": [1, 2, 3]})
    write_real(second, "two", {"time": [0, 1], "v(y)": [5, 6]}, binary=False)
    joined = tmp_path / "both.raw"
    joined.write_bytes(first.read_bytes() + second.read_bytes())
    plots = rawfile.read(joined)
    assert [plot.name for plot in plots] == ["one", "two"]
    assert list(plots[0]["v(x)"]) == [1, 2, 3]
    assert list(plots[1]["v(y)"]) == [5, 6]


@pytest.mark.parametrize("name", ["ideal_r.raw", "ac.raw"])
def test_truncated_binary_fails(tmp_path, name):
    data = open(case(name), "rb").read()
    broken = tmp_path / "cut.raw"
    broken.write_bytes(data[:-12])
    with pytest.raises(rawfile.RawError, match="short"):
        rawfile.read(broken)


@pytest.mark.parametrize("name", ["ideal_r_ascii.raw", "ac_ascii.raw", "kit_r.raw"])
def test_truncated_ascii_fails(tmp_path, name):
    lines = open(case(name), "rb").read().splitlines(keepends=True)
    broken = tmp_path / "cut.raw"
    broken.write_bytes(b"".join(lines[:-5]))
    with pytest.raises(rawfile.RawError):
        rawfile.read(broken)


def test_header_cut_fails(tmp_path):
    data = open(case("ideal_r.raw"), "rb").read()
    broken = tmp_path / "cut.raw"
    broken.write_bytes(data[: data.index(b"Variables:") + 30])
    with pytest.raises(rawfile.RawError):
        rawfile.read(broken)


@pytest.mark.parametrize("old, new", [
    (b"No. Points: 21", b"No. Points: 20"),
    (b"No. Points: 21", b"No. Points: 2x"),
    (b"No. Variables: 7", b"No. Variables: 8"),
    (b"Flags: real", b"Flags: fancy"),
    (b"\t1\tinoise_spectrum", b"\t7\tinoise_spectrum"),
    (b"Binary:", b"Binory:"),
])
def test_garbled_binary_fails(tmp_path, old, new):
    data = open(case("ideal_r.raw"), "rb").read()
    assert old in data
    broken = tmp_path / "bad.raw"
    broken.write_bytes(data.replace(old, new, 1))
    with pytest.raises(rawfile.RawError):
        rawfile.read(broken)


@pytest.mark.parametrize("old, new", [
    (b"4.071371529487329e-14", b"4.07137152948x329e-14"),
    (b"\n 3\t", b"\n 4\t"),
    (b"No. Points: 21", b"No. Points: 22"),
    (b"No. Points: 21", b"No. Points: 20"),
])
def test_garbled_ascii_fails(tmp_path, old, new):
    data = open(case("ideal_r_ascii.raw"), "rb").read()
    assert old in data
    broken = tmp_path / "bad.raw"
    broken.write_bytes(data.replace(old, new, 1))
    with pytest.raises(rawfile.RawError):
        rawfile.read(broken)


def test_missing_vector_is_an_error():
    plot = rawfile.read(case("ideal_r.raw"))[0]
    with pytest.raises(rawfile.RawError):
        plot["v(nothing)"]
