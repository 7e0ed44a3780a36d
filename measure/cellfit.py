import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rawfile  # noqa: E402

R_NOMINAL = 10e6
STEP = 10e-3
STEP_TOLERANCE = 0.1
GAP = 30e-6
WINDOW = 1.1e-3
BASELINE = 20e-6
EDGE = 5e-6
RESIDUAL_LIMIT = 0.03
RECORDS = (("noleak", "cell_noleak.raw"), ("leak", "cell_leak.raw"))


class MeasureError(Exception):
    pass


def transient(path, names):
    try:
        plots = rawfile.load(path)
    except rawfile.RawError as error:
        raise MeasureError(str(error)) from None
    for plot in plots:
        if all(name in plot for name in names):
            if plot.is_complex:
                raise MeasureError(f"{path}: the transient plot is complex")
            vectors = [plot[name] for name in names]
            if not all(np.all(np.isfinite(vector)) for vector in vectors):
                raise MeasureError(f"{path}: a vector holds nan or inf")
            if np.any(np.diff(vectors[0]) <= 0):
                raise MeasureError(f"{path}: time is not increasing")
            return vectors
    raise MeasureError(f"{path}: no plot with {', '.join(names[:-1])} and {names[-1]}")


def load(path):
    vectors = transient(path, ("time", "v(out)", "v(vref)", "v(vcl)", "tauf"))
    return vectors[:4] + [float(vectors[4][0])]


def find_step(time, vcl, path):
    before, after = vcl[0], vcl[-1]
    middle = 0.5 * (before + after)
    above = vcl > middle if after > before else vcl < middle
    index = int(np.argmax(above))
    if not above[index] or index == 0:
        raise MeasureError(f"{path}: no step on v(vcl)")
    fraction = (middle - vcl[index - 1]) / (vcl[index] - vcl[index - 1])
    t_step = time[index - 1] + fraction * (time[index] - time[index - 1])

    early = time <= t_step - EDGE
    late = time >= t_step + EDGE
    if time[0] > t_step - BASELINE - EDGE or not np.any(late):
        raise MeasureError(f"{path}: the step is too close to an end of the record")
    level_before = float(np.mean(vcl[early & (time >= t_step - BASELINE - EDGE)]))
    level_after = float(np.mean(vcl[time >= t_step + GAP]))
    step = level_after - level_before
    if abs(abs(step) / STEP - 1) > STEP_TOLERANCE:
        raise MeasureError(f"{path}: step of {step * 1e3:.3f} mV, not 10 mV")
    spread = max(np.max(np.abs(vcl[early] - level_before)), np.max(np.abs(vcl[late] - level_after)))
    if spread > STEP_TOLERANCE * abs(step):
        raise MeasureError(f"{path}: v(vcl) moves by {spread * 1e3:.3f} mV away from the step")
    return t_step, step


def fit_exponential(t, current):
    def solve(tau):
        basis = np.column_stack((np.ones_like(t), np.exp(-t / tau)))
        coefficients, _, _, _ = np.linalg.lstsq(basis, current, rcond=None)
        residual = current - basis @ coefficients
        return float(residual @ residual), coefficients

    span = t[-1] - t[0]
    grid = np.geomspace(span / 1e4, span, 400)
    errors = [solve(tau)[0] for tau in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise MeasureError(f"fit does not converge: best tau {grid[best]:.3g} s at the search limit")

    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(100):
        inner_low = high - ratio * (high - low)
        inner_high = low + ratio * (high - low)
        if solve(math.exp(inner_low))[0] < solve(math.exp(inner_high))[0]:
            high = inner_high
        else:
            low = inner_low
        if high - low < 1e-9:
            break
    else:
        raise MeasureError("fit does not converge: tau search did not narrow")
    tau = math.exp(0.5 * (low + high))
    error, (steady, amplitude) = solve(tau)
    if tau > span / 3:
        raise MeasureError(f"fit does not converge: tau {tau * 1e6:.1f} us is too long for the window")
    rms = math.sqrt(error / len(t))
    if rms > RESIDUAL_LIMIT * abs(amplitude):
        raise MeasureError(f"fit does not converge: residual {rms:.3g} A against amplitude {amplitude:.3g} A")
    return tau, steady + amplitude, steady


def fit_record(path):
    time, out, vref, vcl, tau_lag = load(path)
    t_step, step = find_step(time, vcl, path)
    if time[-1] - (t_step + GAP) < WINDOW:
        raise MeasureError(f"{path}: record ends {(time[-1] - t_step) * 1e3:.3f} ms after the step, "
                           f"short of the {(GAP + WINDOW) * 1e3:.2f} ms the fit needs")

    current = -(out - vref) / R_NOMINAL
    baseline = current[(time >= t_step - BASELINE - EDGE) & (time <= t_step - EDGE)]
    current = current - np.mean(baseline)

    grid = np.linspace(t_step + GAP, time[-1], 4000)
    tau, initial, steady = fit_exponential(grid - t_step, np.interp(grid, time, current))

    # channel lag
    if not 0 < tau_lag < tau / 3:
        raise MeasureError(f"{path}: channel lag tau_f {tau_lag * 1e6:.3g} us against cell tau {tau * 1e6:.3g} us")
    initial = steady + (initial - steady) * (1 - tau_lag / tau)

    rs = step / initial
    rm = step / steady - rs
    if not (rs > 0 and rm > 0):
        raise MeasureError(f"{path}: Rs {rs:.4g} ohm and Rm {rm:.4g} ohm, the step and the current disagree in sign")
    cm = tau * (rs + rm) / (rs * rm)
    return {"cm_pf": float(cm * 1e12), "rs_mohm": float(rs * 1e-6), "rm_mohm": float(rm * 1e-6),
            "tau_us": tau * 1e6, "tauf_us": tau_lag * 1e6, "dv_mv": step * 1e3}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cellfit: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    results = []
    try:
        for label, name in RECORDS:
            results.append((label, fit_record(os.path.join(folder, name))))
    except MeasureError as error:
        print(f"cellfit: {error}", file=sys.stderr)
        return 1
    for label, result in results:
        print(f"cm_pf = {result['cm_pf']:.4f}")
        for key in ("rs_mohm", "rm_mohm", "tau_us", "tauf_us", "dv_mv"):
            unit = key.split("_")[1]
            print(f"{key.split('_')[0]}_{label}_{unit} = {result[key]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
