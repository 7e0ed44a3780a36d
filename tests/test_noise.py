import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "measure"))
import noise  # noqa: E402
import rawfile  # noqa: E402
from rawwrite import case, write_real  # noqa: E402

EXPECTED_PA = math.sqrt(4 * 1.380649e-23 * 300.15 / 10e6 * (5e3 - 1)) * 1e12


def run(folder, chan, check, temp="27"):
    for name, source in (("chan.raw", chan), ("check.raw", check)):
        if source is not None:
            shutil.copy(source if os.path.isabs(str(source)) else case(source), folder / name)
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_TEMP", None)
    if temp is not None:
        env["SIGNOFF_TEMP"] = temp
    result = subprocess.run([sys.executable, "measure/noise.py"], cwd=ROOT, env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result.returncode, figures, result.stderr


def modified(folder, source, changes, drop=()):
    plot = rawfile.read(case(source))[0]
    columns = {name: plot[name].copy() for name in plot.names if name not in drop}
    columns.update(changes)
    path = folder / ("mod_" + source)
    write_real(path, plot.name, columns)
    return path


@pytest.mark.parametrize("chan", ["ideal_r.raw", "ideal_r_ascii.raw", "kit_r.raw"])
def test_lone_resistor_gives_4ktr(tmp_path, chan):
    code, figures, _ = run(tmp_path, chan, "kit_r.raw")
    assert code == 0
    assert figures["in_rms_pa"] == pytest.approx(EXPECTED_PA, rel=0.01)
    assert figures["share_range_pa"] == pytest.approx(EXPECTED_PA, rel=0.01)
    assert abs(figures["check_err_pct"]) < 0.5
    assert figures["dropped_contributions"] == 0


def test_ideal_check_resistor_passes(tmp_path):
    code, figures, _ = run(tmp_path, "kit_r.raw", "ideal_r.raw")
    assert code == 0
    assert abs(figures["check_err_pct"]) < 0.5


def test_quiet_kit_resistor_fails(tmp_path):
    code, figures, error = run(tmp_path, "kit_r.raw", "kit_r_quiet.raw")
    assert code == 1
    assert "in_rms_pa" not in figures
    assert "4kT/R" in error


def test_wrong_temperature_fails(tmp_path):
    code, figures, _ = run(tmp_path, "kit_r.raw", "kit_r.raw", temp="70")
    assert code == 1
    assert "in_rms_pa" not in figures


@pytest.mark.parametrize("temp", [None, "warm", "-300"])
def test_bad_temperature_fails(tmp_path, temp):
    assert run(tmp_path, "kit_r.raw", "kit_r.raw", temp=temp)[0] == 1


@pytest.mark.parametrize("missing", ["chan", "check"])
def test_missing_file_fails(tmp_path, missing):
    chan, check = "ideal_r.raw", "kit_r.raw"
    code, figures, _ = run(tmp_path, None if missing == "chan" else chan, None if missing == "check" else check)
    assert code == 1 and "in_rms_pa" not in figures


@pytest.mark.parametrize("target", ["chan", "check"])
def test_truncated_and_garbled_fail(tmp_path, target):
    data = open(case("ideal_r.raw"), "rb").read()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 100])
    bad = tmp_path / "bad.raw"
    bad.write_bytes(data.replace(b"No. Points: 21", b"No. Points: 12"))
    for broken in (cut, bad):
        chan, check = (broken, "kit_r.raw") if target == "chan" else ("ideal_r.raw", broken)
        code, figures, _ = run(tmp_path, chan, check)
        assert code == 1 and "in_rms_pa" not in figures


def test_short_band_fails(tmp_path):
    plot = rawfile.read(case("ideal_r.raw"))[0]
    keep = plot["frequency"] <= 3e3
    path = tmp_path / "short.raw"
    write_real(path, plot.name, {name: plot[name][keep] for name in plot.names})
    assert run(tmp_path, path, "kit_r.raw")[0] == 1


@pytest.mark.parametrize("bad_value", [-1.0, float("nan")])
def test_negative_contribution_does_not_lower(tmp_path, bad_value):
    plot = rawfile.read(case("ideal_r.raw"))[0]
    resistor = plot["onoise_r.xrange.r1"]
    switch = "onoise.m.xrange.xn1.msky130_fd_pr__nfet_g5v0d10v5"
    changes = {
        "inoise_spectrum": 0.5 * plot["inoise_spectrum"],
        "onoise_spectrum": 0.5 * resistor,
        switch: np.full_like(resistor, float("nan")),
        switch + ".id": bad_value * math.sqrt(0.75) * resistor,
        switch + ".1overf": 0.01 * resistor,
    }
    code, figures, _ = run(tmp_path, modified(tmp_path, "ideal_r.raw", changes), "kit_r.raw")
    assert code == 0
    assert figures["in_rms_pa"] == pytest.approx(EXPECTED_PA * math.sqrt(1 + 1e-4), rel=0.01)
    assert figures["dropped_contributions"] == 1


def test_nan_total_needs_gain(tmp_path):
    plot = rawfile.read(case("ideal_r.raw"))[0]
    nan = np.full_like(plot["frequency"], float("nan"))
    changes = {"inoise_spectrum": nan, "onoise_spectrum": nan}
    assert run(tmp_path, modified(tmp_path, "ideal_r.raw", changes), "kit_r.raw")[0] == 1


def test_gain_checked_nowhere_fails(tmp_path):
    plot = rawfile.read(case("ideal_r.raw"))[0]
    nan = np.full_like(plot["frequency"], float("nan"))
    changes = {"inoise_spectrum": nan, "onoise_spectrum": nan, "gain": np.full_like(nan, 10e6)}
    path = modified(tmp_path, "ideal_r.raw", changes)
    with pytest.raises(noise.MeasureError, match="gain check runs nowhere"):
        noise.channel(str(path))
    code, figures, error = run(tmp_path, path, "kit_r.raw")
    assert code == 1 and "in_rms_pa" not in figures
    assert "gain check runs nowhere" in error


def test_counts_printed(tmp_path):
    plot = rawfile.read(case("ideal_r.raw"))[0]
    frequency = plot["frequency"]
    holes = [0, 5, 10]
    inoise, onoise = plot["inoise_spectrum"].copy(), plot["onoise_spectrum"].copy()
    inoise[holes] = onoise[holes] = float("nan")
    gain = plot["onoise_spectrum"] / plot["inoise_spectrum"]
    switch = "onoise.m.xrange.xn1.msky130_fd_pr__nfet_g5v0d10v5"
    negative = np.zeros_like(frequency)
    negative[:2] = -1.0
    changes = {"inoise_spectrum": inoise, "onoise_spectrum": onoise, "gain": gain,
               switch + ".id": negative, switch + ".1overf": np.zeros_like(frequency)}
    code, figures, _ = run(tmp_path, modified(tmp_path, "ideal_r.raw", changes), "kit_r.raw")
    assert code == 0
    assert figures["in_rms_pa"] == pytest.approx(EXPECTED_PA, rel=0.01)
    assert figures["dropped_contributions"] == 1
    assert figures["gain_unchecked_points"] == 3
    result = subprocess.run([sys.executable, "measure/noise.py"], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27"))
    assert "1 of 4 noise contributions were negative or nan at 2 band values" in result.stdout
    assert "at 3 of 20 band points, where onoise/inoise is nan or not positive: 1, 10, 100 Hz" in result.stdout


def test_no_contributions_fails(tmp_path):
    plot = rawfile.read(case("ideal_r.raw"))[0]
    drop = [name for name in plot.names if name.startswith("onoise_r")]
    assert run(tmp_path, modified(tmp_path, "ideal_r.raw", {}, drop), "kit_r.raw")[0] == 1


@pytest.mark.parametrize("first, last, worst, passes", [
    (1.03, 0.96, -4.0, True), (0.96, 1.03, -4.0, True),
    (1.06, 1.0, 6.0, False), (1.0, 1.06, 6.0, False),
])
def test_check_takes_worst_point(tmp_path, first, last, worst, passes):
    plot = rawfile.read(case("ideal_r.raw"))[0]
    band = np.flatnonzero((plot["frequency"] >= 1) & (plot["frequency"] <= 5e3 * 1.0001))
    scale = np.ones_like(plot["frequency"])
    scale[band[0]] = math.sqrt(first)
    scale[band[-1]] = math.sqrt(last)
    changes = {"inoise_spectrum": plot["inoise_spectrum"] * scale,
               "onoise_spectrum": plot["onoise_spectrum"] * scale}
    code, figures, _ = run(tmp_path, "kit_r.raw", modified(tmp_path, "ideal_r.raw", changes))
    assert code == (0 if passes else 1)
    assert figures["check_err_pct"] == pytest.approx(worst, abs=0.05)


def test_rcheck_must_match_transfer(tmp_path):
    plot = rawfile.read(case("ideal_r.raw"))[0]
    changes = {"rcheck": 2 * plot["rcheck"]}
    assert run(tmp_path, "kit_r.raw", modified(tmp_path, "ideal_r.raw", changes))[0] == 1
    drop = ["rcheck"]
    assert run(tmp_path, "kit_r.raw", modified(tmp_path, "ideal_r.raw", {}, drop))[0] == 1


def test_blocks_from_instance_paths():
    assert noise.block_of("onoise.m.xdut.xtia.xm1.msky130_fd_pr__nfet_g5v0d10v5.id") == "tia"
    assert noise.block_of("onoise_r.xrange.xr10_3.rrbody_2_thermal") == "range"
    assert noise.block_of("onoise_r.xdut.xdiffamp.xr1.rend1_thermal") == "diffamp"
    assert noise.block_of("onoise.m.xbias.xm4.msky130_fd_pr__pfet_g5v0d10v5.1overf") == "bias"
    assert noise.block_of("onoise_r.rsource_thermal") == "other"


def test_leaves_skip_device_totals():
    plot = rawfile.read(case("kit_r.raw"))[0]
    leaves = noise.leaf_names(plot)
    assert "onoise_r.xrange.rrbody_2_thermal" in leaves
    assert "onoise_r.xrange.rrbody_2" not in leaves
    total = sum(plot[name] ** 2 for name in leaves)
    assert np.allclose(total, plot["onoise_spectrum"] ** 2, rtol=1e-6)


def test_bench_fails_when_ngspice_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27", SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(tmp_path / "absent.spice"))
    result = subprocess.run(["tclsh", "benches/noise.tcl"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 1
    assert "in_rms_pa" not in result.stdout
    assert "error:" in result.stdout


@pytest.mark.parametrize("factor, passes", [(1.0, True), (1.01, True), (2.0, False), (0.5, False)])
def test_gain_must_match_noise_transfer(tmp_path, factor, passes):
    plot = rawfile.read(case("ideal_r.raw"))[0]
    transfer = plot["onoise_spectrum"] / plot["inoise_spectrum"]
    changes = {"gain": factor * transfer}
    code, figures, _ = run(tmp_path, modified(tmp_path, "ideal_r.raw", changes), "kit_r.raw")
    assert code == (0 if passes else 1)
    assert ("in_rms_pa" in figures) == passes


SW = 1.657e-27
SF = 2e-26


def spectrum(folder, white, flicker):
    plot = rawfile.read(case("ideal_r.raw"))[0]
    frequency = plot["frequency"]
    total = np.sqrt(white + flicker / frequency) * 10e6
    changes = {"inoise_spectrum": total / 10e6, "onoise_spectrum": total, "onoise_r.xrange.r1": total,
               "onoise_r.xrange.r1_thermal": total, "onoise_r.xrange.r1_1overf": 0 * total}
    return modified(folder, "ideal_r.raw", changes)


def test_fit_recovers_white_and_flicker(tmp_path):
    code, figures, _ = run(tmp_path, spectrum(tmp_path, SW, SF), "kit_r.raw")
    assert code == 0
    assert figures["in_white_fa2hz"] == pytest.approx(SW * 1e30, rel=0.01)
    assert figures["in_flicker_fa2"] == pytest.approx(SF * 1e30, rel=0.01)
    rms = math.sqrt(SW * (5e3 - 1) + SF * math.log(5e3)) * 1e12
    assert figures["in_fit_rms_pa"] == pytest.approx(rms, rel=0.01)


def test_fit_of_white_spectrum(tmp_path):
    code, figures, _ = run(tmp_path, "ideal_r.raw", "kit_r.raw")
    assert code == 0
    assert figures["in_white_fa2hz"] == pytest.approx((EXPECTED_PA**2 / (5e3 - 1)) * 1e6, rel=0.01)
    assert abs(figures["in_flicker_fa2"]) < 1e-6 * figures["in_white_fa2hz"]
    assert figures["in_fit_rms_pa"] == pytest.approx(EXPECTED_PA, rel=0.01)
    frequency = np.geomspace(1, 6e3, 76)
    white, flicker, _ = noise.fit_spectrum(frequency, np.full_like(frequency, SW))
    assert white == pytest.approx(SW, rel=1e-9) and 0 <= flicker < 1e-9 * SW


@pytest.mark.parametrize("white, flicker", [(SW, -0.05 * SW), (-SW / 2000, SF)])
def test_fit_needing_negative_term_fails(tmp_path, white, flicker):
    frequency = np.geomspace(1, 6e3, 76)
    with pytest.raises(noise.MeasureError, match="negative"):
        noise.fit_spectrum(frequency, white + flicker / frequency)
    code, figures, error = run(tmp_path, spectrum(tmp_path, white, flicker), "kit_r.raw")
    assert code == 1 and "in_rms_pa" not in figures
    assert "negative" in error
