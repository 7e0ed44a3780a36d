import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rawfile  # noqa: E402

BOLTZMANN = 1.380649e-23
F_LOW = 1.0
F_HIGH = 5e3
CHECK_LIMIT_PCT = 5.0
GAIN_TOLERANCE = 0.02
FIT_ROUNDOFF = 1e-9
BLOCKS = (("tia", "xtia"), ("range", "xrange"), ("diffamp", "xdiff"), ("bias", "xbias"))


class MeasureError(Exception):
    pass


def spectrum_plot(path):
    try:
        plots = rawfile.load(path)
    except rawfile.RawError as error:
        raise MeasureError(str(error)) from None
    for plot in plots:
        if "frequency" in plot and "inoise_spectrum" in plot and "onoise_spectrum" in plot:
            if plot.is_complex:
                raise MeasureError(f"{path}: the noise spectrum plot is complex")
            return plot
    raise MeasureError(f"{path}: no plot with frequency, inoise_spectrum and onoise_spectrum")


def band_slice(frequency, path):
    if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency is not increasing")
    if frequency[0] > F_LOW * (1 + 1e-9) or frequency[-1] < F_HIGH * (1 - 1e-9):
        raise MeasureError(
            f"{path}: spectrum spans {frequency[0]:g} to {frequency[-1]:g} Hz, not {F_LOW:g} to {F_HIGH:g} Hz")
    first = np.searchsorted(frequency, F_LOW * (1 + 1e-9), side="right") - 1
    last = np.searchsorted(frequency, F_HIGH * (1 - 1e-9), side="left")
    return slice(max(first, 0), last + 1)


def integrate(frequency, power):
    grid = np.concatenate(([F_LOW], frequency[(frequency > F_LOW) & (frequency < F_HIGH)], [F_HIGH]))
    values = np.interp(grid, frequency, power)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def fit_spectrum(frequency, power, path=""):
    inside = (frequency >= F_LOW * (1 - 1e-9)) & (frequency <= F_HIGH * (1 + 1e-9))
    frequency, power = frequency[inside], power[inside]
    if len(frequency) < 3:
        raise MeasureError(f"{path}: {len(frequency)} points in the band, too few for the Sw + Sf/f fit")
    if not (np.all(np.isfinite(power)) and np.all(power > 0)):
        raise MeasureError(f"{path}: the Sw + Sf/f fit needs a positive density at every point of the band")

    # relative residuals, scaled columns
    scale = float(np.max(power))
    lowest = float(frequency[0])
    basis = np.column_stack((scale / power, scale * lowest / (frequency * power)))
    solution, _, rank, _ = np.linalg.lstsq(basis, np.ones_like(power), rcond=None)
    if rank < 2:
        raise MeasureError(f"{path}: the Sw + Sf/f fit is singular")
    white, flicker = float(solution[0]) * scale, float(solution[1]) * scale * lowest

    # a pure term may sit a roundoff below zero
    if white < -FIT_ROUNDOFF * scale:
        raise MeasureError(f"{path}: the Sw + Sf/f fit needs a negative white term, "
                           f"Sw = {white * 1e30:.4g} fA^2/Hz, so S(f) is not white plus 1/f")
    if flicker / lowest < -FIT_ROUNDOFF * scale:
        raise MeasureError(f"{path}: the Sw + Sf/f fit needs a negative 1/f term, "
                           f"Sf = {flicker * 1e30:.4g} fA^2, so S(f) is not white plus 1/f")
    white, flicker = max(white, 0.0), max(flicker, 0.0)
    rms = math.sqrt(white * (F_HIGH - F_LOW) + flicker * math.log(F_HIGH / F_LOW))
    return white, flicker, rms


def temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    try:
        celsius = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP is not a number: {text!r}") from None
    if not -100 <= celsius <= 200:
        raise MeasureError(f"SIGNOFF_TEMP out of range: {celsius}")
    return celsius + 273.15


def check_resistor(path, kelvin):
    plot = spectrum_plot(path)
    frequency = plot["frequency"]
    band = band_slice(frequency, path)
    current = plot["inoise_spectrum"][band]
    voltage = plot["onoise_spectrum"][band]
    if "rcheck" not in plot:
        raise MeasureError(f"{path}: no rcheck vector")
    resistance = float(plot["rcheck"][0])
    if not (math.isfinite(resistance) and resistance > 0):
        raise MeasureError(f"{path}: rcheck is {resistance}")
    if not (np.all(np.isfinite(current)) and np.all(current > 0) and np.all(np.isfinite(voltage))):
        raise MeasureError(f"{path}: check resistor noise is not positive and finite")
    transfer = voltage[0] / current[0]
    if abs(transfer / resistance - 1) > 0.02:
        raise MeasureError(f"{path}: transfer {transfer:.4g} ohm disagrees with rcheck {resistance:.4g} ohm")
    expected = 4 * BOLTZMANN * kelvin / resistance
    errors = current**2 / expected - 1
    worst = errors[np.argmax(np.abs(errors))]
    return 100 * float(worst)


def leaf_names(plot):
    names = [name for name in plot.names if name.startswith("onoise") and name != "onoise_spectrum"]
    known = set(names)
    parents = set()
    for name in names:
        cut = max(name.rfind("."), name.rfind("_"))
        if cut > 0 and name[:cut] in known:
            parents.add(name[:cut])
    return [name for name in names if name not in parents]


def block_of(name):
    for segment in name.split(".")[1:]:
        for block, prefix in BLOCKS:
            if segment.startswith(prefix):
                return block
    return "other"


def channel(path):
    plot = spectrum_plot(path)
    frequency = plot["frequency"]
    band = band_slice(frequency, path)
    frequency = frequency[band]
    inoise = plot["inoise_spectrum"][band]
    with np.errstate(divide="ignore", invalid="ignore"):
        transfer = plot["onoise_spectrum"][band] / inoise
    if "gain" in plot:
        gain = np.abs(plot["gain"][band])
        valid = np.isfinite(transfer) & (transfer > 0)
        if not np.any(valid):
            raise MeasureError(f"{path}: onoise/inoise is nan or not positive at every point of the band, "
                               "so the gain check runs nowhere")
        if np.any(np.abs(gain[valid] / transfer[valid] - 1) > GAIN_TOLERANCE):
            raise MeasureError(f"{path}: gain disagrees with onoise/inoise, so the analyses ran at different operating points")
        unchecked = frequency[~valid]
    else:
        gain = transfer
        unchecked = frequency[:0]
    if not (np.all(np.isfinite(gain)) and np.all(gain > 0)):
        raise MeasureError(f"{path}: no valid gain at every point of the band (write a gain vector)")

    leaves = leaf_names(plot)
    if not leaves:
        raise MeasureError(f"{path}: no per-device contributions (set pts-per-summary in .noise)")
    powers = {}
    dropped = 0
    values = 0
    for name in leaves:
        density = plot[name][band]
        bad = ~np.isfinite(density) | (density < 0)
        if np.any(bad):
            dropped += 1
            values += int(np.count_nonzero(bad))
        powers[name] = np.where(bad, 0.0, density) ** 2 / gain**2

    summed = np.sum(list(powers.values()), axis=0)
    reported = np.where(np.isfinite(inoise) & (inoise > 0), inoise, 0.0) ** 2
    total = np.maximum(reported, summed)
    if not np.any(total > 0):
        raise MeasureError(f"{path}: input-referred noise is zero")

    shares = {}
    for block in [block for block, _ in BLOCKS] + ["other"]:
        members = [powers[name] for name in leaves if block_of(name) == block]
        if members:
            shares[block] = math.sqrt(integrate(frequency, np.sum(members, axis=0)))
    fit = fit_spectrum(frequency, total, path)
    counts = {"dropped": dropped, "values": values, "leaves": len(leaves), "points": len(frequency),
              "unchecked": unchecked}
    return math.sqrt(integrate(frequency, total)), shares, counts, fit


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        kelvin = temperature()
        error_pct = check_resistor(os.path.join(folder, "check.raw"), kelvin)
        rms, shares, counts, (white, flicker, fit_rms) = channel(os.path.join(folder, "chan.raw"))
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print(f"check_err_pct = {error_pct:.3f}")
    if abs(error_pct) > CHECK_LIMIT_PCT:
        print(f"noise: check resistor noise is {error_pct:.1f} % off 4kT/R, so the resistors are not noisy",
              file=sys.stderr)
        return 1
    print(f"in_rms_pa = {rms * 1e12:.4f}")
    print(f"in_white_fa2hz = {white * 1e30:.4f}")
    print(f"in_flicker_fa2 = {flicker * 1e30:.4f}")
    print(f"in_fit_rms_pa = {fit_rms * 1e12:.4f}")
    for block, value in shares.items():
        print(f"share_{block}_pa = {value * 1e12:.4f}")
    for block, _ in BLOCKS:
        if block not in shares:
            print(f"no contribution names a {block} instance, so share_{block}_pa is not printed")
    print(f"dropped_contributions = {counts['dropped']}")
    print(f"{counts['dropped']} of {counts['leaves']} noise contributions were negative or nan at "
          f"{counts['values']} band values in all, and count as zero there")
    unchecked = counts["unchecked"]
    print(f"gain_unchecked_points = {len(unchecked)}")
    if len(unchecked):
        listed = ", ".join(f"{value:.4g}" for value in unchecked)
        print(f"the gain check could not be made at {len(unchecked)} of {counts['points']} band points, "
              f"where onoise/inoise is nan or not positive: {listed} Hz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
