import math
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
from rawwrite import write_real  # noqa: E402

RS = 10e6
CM = 22e-12
RM = 1e9
VREF = 1.65
STEP = 5e-6
QUIET = 0.3
WIDTH = 20e-3
PERIOD = 50e-3
PULSES = 4
WHITE = 2.0e-27


def pulse_train(time, rm, step=10e-3):
    tau = CM * RS * rm / (RS + rm)
    fast = 1 / RS - 1 / (RS + rm)
    current = np.zeros_like(time)
    for index in range(PULSES):
        for edge, sign in ((QUIET + index * PERIOD, 1.0), (QUIET + index * PERIOD + WIDTH, -1.0)):
            after = time - edge
            late = after >= 0
            current[late] += sign * step * (1 / (RS + rm) + fast * np.exp(-after[late] / tau))
    return current


def record(path, rm=RM, white=WHITE, length=None, pulses=True, seed=3):
    stop = QUIET + PULSES * PERIOD if length is None else length
    time = np.arange(0, stop, STEP)
    noise = np.random.default_rng(seed).normal(0, math.sqrt(white / (2 * STEP)), len(time))
    current = (pulse_train(time, rm) if pulses else 0) + noise
    command = np.full_like(time, VREF)
    for index in range(PULSES):
        onset = QUIET + index * PERIOD
        command[(time >= onset) & (time < onset + WIDTH)] += 10e-3
    write_real(path, "Transient Analysis", {"time": time, "v(out)": VREF - current * RS,
                                            "v(vref)": np.full_like(time, VREF), "v(vcl)": command})
    return path


def run(expect, *records):
    arguments = [sys.executable, "measure/record.py", "--tauf", "1e-9", "--expect", str(expect),
                 "--quiet", str(QUIET), "--width", str(WIDTH), "--period", str(PERIOD),
                 "--pulses", str(PULSES), "--data", os.devnull]
    return subprocess.run(arguments + list(records), cwd=ROOT, capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        label, _, rest = line.partition(": ")
        values[label] = {key: float(value.split()[0]) for key, value in
                         (item.split(" = ") for item in rest.split(", ") if " = " in item)}
        values[label]["rms_pa"] = float(rest.split("baseline rms ")[1].split()[0])
    return values


def band_rms(white):
    return math.sqrt(white * (5e3 - 1.0)) * 1e12


def test_recovers_cell_and_noise(tmp_path):
    leak = 1 / (1 / RM + 1 / 100e6)
    result = run(band_rms(WHITE), f"noleak={record(tmp_path / 'a.raw')}",
                 f"leak={record(tmp_path / 'b.raw', rm=leak, seed=4)}")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert abs(values["noleak"]["cm_pf"] / 22 - 1) < 0.02
    assert abs(values["leak"]["cm_pf"] / 22 - 1) < 0.02
    assert abs(values["noleak"]["rm_mohm"] / 1000 - 1) < 0.05
    assert abs(values["leak"]["rm_mohm"] / (leak * 1e-6) - 1) < 0.02
    for label in ("noleak", "leak"):
        assert abs(values[label]["rms_pa"] / band_rms(WHITE) - 1) < 0.05


def test_noise_twice_the_row_fails(tmp_path):
    result = run(band_rms(WHITE), f"noleak={record(tmp_path / 'a.raw', white=4 * WHITE)}")
    assert result.returncode == 1
    assert "baseline noise" in result.stderr


def test_record_cut_before_last_pulse_fails(tmp_path):
    result = run(band_rms(WHITE), f"noleak={record(tmp_path / 'a.raw', length=QUIET + 2.5 * PERIOD)}")
    assert result.returncode == 1
    assert "before pulse" in result.stderr


def test_record_without_cell_fails(tmp_path):
    result = run(band_rms(WHITE), f"noleak={record(tmp_path / 'a.raw', pulses=False)}")
    assert result.returncode == 1


def test_missing_file_fails(tmp_path):
    result = run(band_rms(WHITE), f"noleak={tmp_path / 'none.raw'}")
    assert result.returncode == 1
