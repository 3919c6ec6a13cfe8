"""Two-tone and calibration statistics for the model's make targets."""

import math

import numpy as np


class MeasureError(Exception):
    pass


def dbm(amplitude, resistance=50.0):
    """Power in dBm of a sine of this peak voltage into a resistance."""
    if not amplitude > 0:
        raise MeasureError(f"no power in an amplitude of {amplitude}")
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def available_amplitude(power_dbm, resistance=50.0):
    """Open-circuit peak voltage of a source that makes this available power."""
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (power_dbm / 10))


def tone_amplitude(times, values, frequency):
    """Peak amplitude of one tone over a uniform window that holds whole cycles of it."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 16:
        raise MeasureError("need matching time and value vectors of at least 16 points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("non-finite samples")
    steps = np.diff(times)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * np.mean(steps):
        raise MeasureError("samples are not uniform in time")
    span = steps.mean() * times.size
    cycles = span * frequency
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
        raise MeasureError(f"window holds {cycles:.4f} cycles of {frequency:g} Hz, not a whole number")
    if frequency >= 0.5 / steps.mean():
        raise MeasureError(f"{frequency:g} Hz is above the Nyquist frequency")
    phase = np.exp(-2j * math.pi * frequency * (times - times[0]))
    return float(2 * abs(np.sum(values * phase)) / times.size)


def line_fit(x, y, slope=None):
    """Least-squares line; with a slope given, only its offset is fitted."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if slope is None:
        gradient, offset = np.polyfit(x, y, 1)
        return float(gradient), float(offset)
    return float(slope), float(np.mean(y - slope * x))


def intercept(input_dbm, fundamental_dbm, im3_dbm, points=3):
    """IIP3 and OIP3 from the lowest-power points, with the fitted slopes printed beside.

    Lines of slope 1 and 3 are fitted to the fundamental and IM3 at the lowest
    input powers and crossed.
    """
    pin = np.asarray(input_dbm, dtype=float)
    fund = np.asarray(fundamental_dbm, dtype=float)
    im3 = np.asarray(im3_dbm, dtype=float)
    if not (pin.shape == fund.shape == im3.shape) or pin.ndim != 1:
        raise MeasureError("power vectors differ in length")
    if pin.size < points or points < 2:
        raise MeasureError(f"need at least {max(points, 2)} input powers")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(fund)) and np.all(np.isfinite(im3))):
        raise MeasureError("non-finite powers")
    order = np.argsort(pin)
    pin, fund, im3 = pin[order], fund[order], im3[order]
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("input powers repeat")
    low = slice(0, points)
    if np.any(im3[low] >= fund[low]):
        raise MeasureError("IM3 is not below the fundamental at low power")
    fund_slope, _ = line_fit(pin[low], fund[low])
    im3_slope, _ = line_fit(pin[low], im3[low])
    _, gain = line_fit(pin[low], fund[low], slope=1.0)
    _, im3_offset = line_fit(pin[low], im3[low], slope=3.0)
    iip3 = (gain - im3_offset) / 2
    return {"iip3_dbm": iip3, "oip3_dbm": iip3 + gain, "gain_db": gain,
            "fundamental_slope": fund_slope, "im3_slope": im3_slope}


def calibrated_errors(draws, seed, crossing, lsb, centre_code, centre_error, sigmas, codes=64):
    """Core current error after the search, one per draw, in fractions of the target.

    crossing is the nominal crossing code of REP and REF, with Rrep's rounding in it.
    Each draw moves it by the random terms (fractions of the current, divided by the
    LSB), the search keeps the code below the crossing, and the core current follows
    the code by the LSB about centre_code, where its error is centre_error.
    """
    if draws < 1 or not lsb > 0:
        raise MeasureError("need draws and a positive LSB")
    for name, sigma in sigmas.items():
        if not (math.isfinite(sigma) and sigma >= 0):
            raise MeasureError(f"sigma of {name} is {sigma}")
    generator = np.random.default_rng(seed)
    shift = np.zeros(draws)
    for name in sorted(sigmas):
        shift += generator.normal(0.0, sigmas[name], draws)
    code = np.clip(np.floor(crossing + shift / lsb), 0, codes - 1)
    return (1 + centre_error) * (1 + lsb * (code - centre_code)) - 1, code


def spread(errors, limit):
    """Mean, sigma, extremes and the share of draws outside +/-limit."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasureError("need at least two finite draws")
    outside = np.count_nonzero(np.abs(errors) > limit)
    return {"mean": float(errors.mean()), "sigma": float(errors.std(ddof=1)),
            "low": float(errors.min()), "high": float(errors.max()),
            "outside": outside, "share_outside": outside / errors.size}
