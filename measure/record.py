import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cellfit  # noqa: E402

R_NOMINAL = 10e6
STEP = 10e-3
F_LOW = 1.0
F_HIGH = 5e3
SETTLE = 0.1
BEFORE = 1e-3
GAP = 30e-6
NOISE_TOLERANCE = 0.1


MeasureError = cellfit.MeasureError


def load(path):
    return cellfit.transient(path, ("time", "v(out)", "v(vref)", "v(vcl)"))


def band_rms(time, current, start, stop):
    count = int(round((stop - start) / 5e-6))
    grid = start + 5e-6 * np.arange(count)
    samples = np.interp(grid, time, current)
    samples = samples - np.mean(samples)
    spectrum = np.fft.rfft(samples)
    frequency = np.fft.rfftfreq(count, 5e-6)
    inside = (frequency >= F_LOW) & (frequency <= F_HIGH)
    if np.count_nonzero(inside) < 100:
        raise MeasureError(f"baseline of {stop - start:.3f} s is too short for the band")
    return math.sqrt(2 * np.sum(np.abs(spectrum[inside]) ** 2)) / count


def pulse_average(time, current, args):
    # each pulse against its own baseline, so slow noise drops out
    grid = np.linspace(-BEFORE, args.width - GAP, 8000)
    total = np.zeros_like(grid)
    for index in range(args.pulses):
        onset = args.quiet + index * args.period
        if onset + args.width > time[-1]:
            raise MeasureError(f"record ends at {time[-1]:.3f} s, before pulse {index + 1} ends")
        segment = np.interp(onset + grid, time, current)
        total += segment - np.mean(segment[grid < -5e-6])
    return grid, total / args.pulses


def measure(path, args):
    time, out, vref, vcl = load(path)
    current = -(out - vref) / R_NOMINAL
    rms = band_rms(time, current, SETTLE, args.quiet)

    holding = np.mean(vcl[(time > SETTLE) & (time < args.quiet)])
    pulse = np.mean(vcl[(time > args.quiet + 0.5 * args.width) & (time < args.quiet + args.width)])
    step = pulse - holding
    if abs(step / STEP - 1) > 0.1:
        raise MeasureError(f"{path}: command step of {step * 1e3:.3f} mV, not 10 mV")

    grid, average = pulse_average(time, current, args)
    after = grid >= GAP
    try:
        tau, initial, steady = cellfit.fit_exponential(grid[after], average[after])
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not 0 < args.tauf < tau / 3:
        raise MeasureError(f"{path}: channel lag {args.tauf * 1e6:.3g} us against cell tau {tau * 1e6:.3g} us")
    initial = steady + (initial - steady) * (1 - args.tauf / tau)
    rs = step / initial
    rm = step / steady - rs
    if not (rs > 0 and rm > 0):
        raise MeasureError(f"{path}: Rs {rs:.4g} ohm and Rm {rm:.4g} ohm")
    cm = tau * (rs + rm) / (rs * rm)
    return {"cm_pf": cm * 1e12, "rm_mohm": rm * 1e-6, "rs_mohm": rs * 1e-6, "rms_pa": rms * 1e12,
            "grid": grid, "average": average}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tauf", type=float, required=True)
    parser.add_argument("--expect", type=float, required=True)
    parser.add_argument("--quiet", type=float, required=True)
    parser.add_argument("--width", type=float, required=True)
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--pulses", type=int, required=True)
    parser.add_argument("--data", required=True)
    parser.add_argument("records", nargs="+")
    args = parser.parse_args()

    results = []
    try:
        for item in args.records:
            label, _, path = item.partition("=")
            if not path:
                raise MeasureError(f"record {item} is not LABEL=PATH")
            results.append((label, measure(path, args)))
    except MeasureError as error:
        print(f"record: {error}", file=sys.stderr)
        return 1

    worst = 0.0
    for label, result in results:
        error = 100 * (result["rms_pa"] / args.expect - 1)
        worst = max(worst, abs(error))
        print(f"{label}: cm_pf = {result['cm_pf']:.3f}, rm_mohm = {result['rm_mohm']:.1f}, "
              f"rs_mohm = {result['rs_mohm']:.3f}, baseline rms {result['rms_pa']:.3f} pA in 1 Hz to 5 kHz "
              f"({error:+.1f} % against {args.expect:.3f} pA)")

    grid = results[0][1]["grid"]
    columns = [grid] + [result["average"] * 1e12 for _, result in results]
    np.savetxt(args.data, np.column_stack(columns), fmt="%.6g",
               header="time after pulse onset (s), " + ", ".join(f"{label} (pA)" for label, _ in results))

    if worst > 100 * NOISE_TOLERANCE:
        print(f"record: baseline noise {worst:.1f} % away from the noise row's figure", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
