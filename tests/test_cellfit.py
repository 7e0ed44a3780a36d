import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "measure"))
import cellfit  # noqa: E402
from rawwrite import write_real  # noqa: E402

RS = 10e6
CM = 22e-12
RM = 1e9
RM_LEAK = 1 / (1 / 1e9 + 1 / 100e6)
VREF = 1.65
T_STEP = 300e-6
EDGE = 1e-6
TAUF = 1e-12


def cell_current(t, step, rm, start, cm=CM):
    """current into Rs + (Rm || Cm) for a ramp of `step` volts from `start` over EDGE"""
    tau = cm * RS * rm / (RS + rm)
    fast = 1 / RS - 1 / (RS + rm)
    u = np.clip(t - start, 0, None)
    ramp = np.minimum(u, EDGE)
    rising = u / (RS + rm) + fast * tau * (1 - np.exp(-u / tau))
    settled = EDGE / (RS + rm) + fast * tau * (np.exp(EDGE / tau) - 1) * np.exp(-u / tau)
    return step / EDGE * np.where(u < EDGE, rising, settled), ramp


def lag(time, signal, tau_lag):
    """first-order lag on a fine uniform grid, read back at the record's points"""
    fine = np.arange(time[0], time[-1] + 5e-9, 5e-9)
    values = np.interp(fine, time, signal)
    decay = math.exp(-5e-9 / tau_lag)
    out = np.empty_like(values)
    out[0] = values[0]
    for index in range(1, len(fine)):
        out[index] = decay * out[index - 1] + (1 - decay) * values[index]
    return np.interp(time, fine, out)


def record(path, step=10e-3, rm=RM, length=1.4e-3, fast_charge=0.0, sign=1.0, binary=True, cm=CM,
           tau_lag=0.0, tauf=TAUF):
    time = np.unique(np.concatenate((
        np.linspace(0, T_STEP - 5e-6, 300),
        np.linspace(T_STEP - 5e-6, T_STEP + 60e-6, 1300),
        np.geomspace(T_STEP + 60e-6, T_STEP + length, 900),
    )))
    start = T_STEP - EDGE / 2
    hold = VREF - 0.04
    current, ramp = cell_current(time, step, rm, start, cm)
    current = current + (hold - VREF) / (RS + rm)
    if tau_lag:
        current = lag(time, current, tau_lag)
    if fast_charge:
        after = np.clip(time - start, 0, None)
        current = current + np.where(time > start, math.copysign(fast_charge, step) / 3e-6 * np.exp(-after / 3e-6), 0)
    vcl = hold + step * ramp / EDGE + 1e-3
    out = VREF + 2e-3 - sign * current * 10e6
    padded = np.zeros_like(time)
    padded[0] = tauf
    write_real(path, "Transient Analysis", {"time": time, "v(out)": out, "v(vref)": np.full_like(time, VREF),
                                            "v(vcl)": vcl, "tauf": padded}, binary=binary)
    return path


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "measure/cellfit.py"], cwd=ROOT, env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures.setdefault(name, []).append(float(value))
    return result.returncode, figures, result.stderr


@pytest.mark.parametrize("kwargs", [
    {}, {"fast_charge": 40e-15}, {"rm": RM_LEAK}, {"rm": RM_LEAK, "fast_charge": 40e-15},
    {"step": -10e-3}, {"step": -10e-3, "rm": RM_LEAK, "fast_charge": 40e-15}, {"binary": False},
    {"tau_lag": 5e-6, "tauf": 5e-6}, {"tau_lag": 5e-6, "tauf": 5e-6, "rm": RM_LEAK, "step": -10e-3},
])
def test_fit_recovers_cell(tmp_path, kwargs):
    result = cellfit.fit_record(record(tmp_path / "r.raw", **kwargs))
    rm = kwargs.get("rm", RM)
    assert result["cm_pf"] == pytest.approx(22.0, rel=0.01)
    assert result["rs_mohm"] == pytest.approx(10.0, rel=0.01)
    assert result["rm_mohm"] == pytest.approx(rm * 1e-6, rel=0.05)
    assert result["tau_us"] == pytest.approx(CM * RS * rm / (RS + rm) * 1e6, rel=0.01)
    assert result["dv_mv"] == pytest.approx(kwargs.get("step", 10e-3) * 1e3, rel=0.001)


def test_script_prints_both_records(tmp_path):
    record(tmp_path / "cell_noleak.raw", fast_charge=40e-15, tau_lag=5e-6, tauf=5e-6)
    record(tmp_path / "cell_leak.raw", rm=RM_LEAK, step=-10e-3, fast_charge=40e-15, tau_lag=5e-6, tauf=5e-6)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert len(figures["cm_pf"]) == 2
    assert figures["cm_pf"] == pytest.approx([22.0, 22.0], rel=0.01)
    assert figures["rm_noleak_mohm"][0] == pytest.approx(1000, rel=0.05)
    assert figures["rm_leak_mohm"][0] == pytest.approx(90.9, rel=0.05)


def test_fast_cell_through_channel_lag(tmp_path):
    cm = 7.5e-12
    path = record(tmp_path / "r.raw", cm=cm, tau_lag=5e-6, tauf=5e-6)
    assert cellfit.fit_record(path)["cm_pf"] == pytest.approx(7.5, rel=0.01)


def test_uncorrected_lag_reads_high(tmp_path):
    path = record(tmp_path / "r.raw", cm=7.5e-12, tau_lag=5e-6)
    assert cellfit.fit_record(path)["cm_pf"] > 7.5 * 1.05


@pytest.mark.parametrize("kwargs", [
    {"length": 1.0e-3}, {"step": 20e-3}, {"step": 5e-3}, {"sign": -1.0}, {"step": 1e-12},
    {"tauf": 0.0}, {"tauf": -5e-6}, {"tauf": 200e-6},
])
def test_bad_record_fails(tmp_path, kwargs):
    with pytest.raises(cellfit.MeasureError):
        cellfit.fit_record(record(tmp_path / "r.raw", **kwargs))


@pytest.mark.parametrize("which", ["cell_noleak.raw", "cell_leak.raw"])
def test_truncated_or_missing_file_fails(tmp_path, which):
    record(tmp_path / "cell_noleak.raw")
    record(tmp_path / "cell_leak.raw", rm=RM_LEAK)
    data = (tmp_path / which).read_bytes()
    (tmp_path / which).write_bytes(data[: len(data) // 2])
    code, figures, error = run(tmp_path)
    assert code == 1 and "cm_pf" not in figures and error
    (tmp_path / which).unlink()
    assert run(tmp_path)[0] == 1


def test_second_step_fails(tmp_path):
    path = record(tmp_path / "r.raw")
    import rawfile
    plot = rawfile.read(path)[0]
    vcl = plot["v(vcl)"].copy()
    vcl[plot["time"] > T_STEP + 600e-6] += 3e-3
    write_real(path, plot.name, {"time": plot["time"], "v(out)": plot["v(out)"], "v(vref)": plot["v(vref)"],
                                 "v(vcl)": vcl, "tauf": plot["tauf"]})
    with pytest.raises(cellfit.MeasureError):
        cellfit.fit_record(path)


def test_no_exponential_fails(tmp_path):
    path = record(tmp_path / "r.raw")
    import rawfile
    plot = rawfile.read(path)[0]
    out = VREF + 2e-3 - 1e-9 * 10e6 * np.sin(plot["time"] / 50e-6) * (plot["time"] > T_STEP)
    write_real(path, plot.name, {"time": plot["time"], "v(out)": out, "v(vref)": plot["v(vref)"],
                                 "v(vcl)": plot["v(vcl)"], "tauf": plot["tauf"]})
    with pytest.raises(cellfit.MeasureError, match="converge"):
        cellfit.fit_record(path)


def test_missing_lag_fails(tmp_path):
    path = record(tmp_path / "r.raw")
    import rawfile
    plot = rawfile.read(path)[0]
    write_real(path, plot.name, {"time": plot["time"], "v(out)": plot["v(out)"], "v(vref)": plot["v(vref)"],
                                 "v(vcl)": plot["v(vcl)"]})
    with pytest.raises(cellfit.MeasureError, match="tauf"):
        cellfit.fit_record(path)
