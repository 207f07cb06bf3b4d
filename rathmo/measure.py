# ------------------------------------------------------------------------------
# measure.py : measurements of the benches
# ------------------------------------------------------------------------------

import numpy as np
from scipy import interpolate, optimize

HARMONICS = 9


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def series(x, y, x_name, y_name, least=2):
    """Two equal, finite 1-D arrays with x strictly increasing."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"{x_name} and {y_name} must be 1-D arrays of equal length")
    if len(x) < least:
        raise MeasureError(f"{len(x)} points given, at least {least} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{x_name} or {y_name} is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{x_name} is unsorted or repeated")
    return x, y


def spectrum(freq, mag):
    freq, mag = series(freq, mag, "frequency", "magnitude", least=3)
    if freq[0] <= 0 or np.any(mag <= 0):
        raise MeasureError("frequency and magnitude must be positive")
    return np.log(freq), 20 * np.log10(mag)


# ------------------------------------------------------------------------------
# AC response
# ------------------------------------------------------------------------------

def crossing(curve, x, y, level, walk):
    """x where y first falls below level along the indices of walk."""
    for before, after in zip(walk, walk[1:]):
        if y[after] < level:
            return optimize.brentq(lambda u: curve(u) - level, *sorted((x[before], x[after])))
    return None


def band(freq, mag):
    """Peak gain and frequency, and the -3 dB edges on a log frequency axis."""
    log_f, db = spectrum(freq, mag)
    curve = interpolate.CubicSpline(log_f, db)
    top = int(np.argmax(db))
    bounds = log_f[max(top - 1, 0)], log_f[min(top + 1, len(db) - 1)]
    peak = optimize.minimize_scalar(lambda u: -curve(u), bounds=bounds, method="bounded",
                                    options=dict(xatol=1e-9))
    db_peak = max(-peak.fun, db[top])
    log_peak = peak.x if -peak.fun > db[top] else log_f[top]

    level = db_peak - 10 * np.log10(2)
    low = crossing(curve, log_f, db, level, range(top, -1, -1))
    high = crossing(curve, log_f, db, level, range(top, len(db)))
    if low is None or high is None:
        side = "lower" if low is None else "upper"
        raise MeasureError(f"response never falls 3 dB on the {side} side")
    return dict(gain_mid=float(10 ** (db_peak / 20)), f_peak_hz=float(np.exp(log_peak)),
                f_low_hz=float(np.exp(low)), f_high_hz=float(np.exp(high)))


def gain_at(freq, mag, f):
    """Magnitude at f, from a spline of dB over log frequency."""
    log_f, db = spectrum(freq, mag)
    if not log_f[0] <= np.log(f) <= log_f[-1]:
        raise MeasureError(f"{f} Hz lies outside the sweep")
    return float(10 ** (interpolate.CubicSpline(log_f, db)(np.log(f)) / 20))


# ------------------------------------------------------------------------------
# Distortion
# ------------------------------------------------------------------------------

def harmonics(time, value, frequency, cycles):
    """Peak amplitudes of harmonics 1 to 9 over the last whole cycles.

    The fit is weighted by each sample's share of the window (trapezoid rule),
    so an unevenly stepped transient counts as the integral it stands for.
    """
    time, value = series(time, value, "time", "value")
    if not frequency > 0 or not float(cycles).is_integer() or cycles < 1:
        raise MeasureError("frequency must be positive and cycles a whole number")
    stop = time[-1]
    start = stop - cycles / frequency
    if start < time[0] - 1e-9 / frequency:
        raise MeasureError(f"record of {stop - time[0]:.4g} s is shorter than {cycles} cycles")
    start = max(start, time[0])

    inside = time > start
    t = np.concatenate(([start], time[inside]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside]))
    # Fewer samples than this alias the ninth harmonic
    if len(t) < 2 * HARMONICS * cycles + 1:
        raise MeasureError(f"{len(t)} samples are too few for {cycles} cycles")

    gaps = np.diff(t)
    weight = np.sqrt(np.concatenate(([gaps[0]], gaps[:-1] + gaps[1:], [gaps[-1]])) / 2)
    phase = 2 * np.pi * frequency * (t - start)
    order = np.arange(1, HARMONICS + 1)
    basis = np.column_stack([np.ones_like(t)] + [np.cos(k * phase) for k in order]
                            + [np.sin(k * phase) for k in order])
    fit, *_ = np.linalg.lstsq(basis * weight[:, None], v * weight, rcond=None)
    return np.hypot(fit[1:HARMONICS + 1], fit[HARMONICS + 1:])


def fundamental(time, value, frequency, cycles):
    return float(harmonics(time, value, frequency, cycles)[0])


def thd(time, value, frequency, cycles):
    """Harmonics 2 to 9 over the fundamental, in percent."""
    amplitude = harmonics(time, value, frequency, cycles)
    if amplitude[0] == 0:
        raise MeasureError("no fundamental in the record")
    return float(100 * np.sqrt(np.sum(amplitude[1:] ** 2)) / amplitude[0])


# ------------------------------------------------------------------------------
# Detection
# ------------------------------------------------------------------------------

def detections(time, sense, windows, vdd):
    """For each (start, stop) window, whether sense rose through vdd/2 in it."""
    time, sense = series(time, sense, "time", "sense")
    if not vdd > 0:
        raise MeasureError("vdd must be positive")
    if not len(windows):
        raise MeasureError("no window given")
    half = vdd / 2
    rising = np.flatnonzero((sense[:-1] < half) & (sense[1:] >= half))
    edges = np.array([np.interp(half, sense[i:i + 2], time[i:i + 2]) for i in rising])

    found = []
    for start, stop in windows:
        if not time[0] <= start < stop <= time[-1]:
            raise MeasureError(f"window {start} to {stop} s is empty or outside the record")
        found.append(bool(np.any((edges >= start) & (edges <= stop))))
    return found


def trip_amplitude(amplitudes, detected):
    """Midpoint between the largest miss and the smallest detection above it."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    detected = np.asarray(detected)
    if amplitudes.ndim != 1 or amplitudes.shape != detected.shape or not len(amplitudes):
        raise MeasureError("amplitudes and results must be 1-D, equal and not empty")
    if not np.all(np.isfinite(amplitudes)) or np.any(amplitudes <= 0):
        raise MeasureError("amplitudes must be finite and positive")
    if not np.all(np.isin(detected, (0, 1))):
        raise MeasureError("each result must be true or false")

    detected = detected.astype(bool)
    hits, misses = amplitudes[detected], amplitudes[~detected]
    if not len(hits) or not len(misses):
        raise MeasureError("the search is not bracketed by a miss and a detection")
    if misses.max() >= hits.min():
        raise MeasureError(f"detection at {hits.min():.4g} is not above the miss "
                           f"at {misses.max():.4g}")
    return float((misses.max() + hits.min()) / 2)


# ------------------------------------------------------------------------------
# Limits and settling
# ------------------------------------------------------------------------------

def worst(values, low, high):
    """The value farthest outside, or nearest the edge of, [low, high]."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not len(values) or not np.all(np.isfinite(values)):
        raise MeasureError("values must be a finite, non-empty 1-D array")
    if not low < high:
        raise MeasureError(f"window {low} to {high} is empty")
    margin = np.minimum(values - low, high - values)
    return float(values[np.argmin(margin)])


def settle_time(time, value, tolerance, final):
    """Last time the record lay farther than tolerance from final."""
    time, value = series(time, value, "time", "value")
    if not tolerance > 0 or not np.isfinite(final):
        raise MeasureError("tolerance must be positive and final finite")
    error = abs(value - final)
    if error[-1] > tolerance:
        raise MeasureError(f"record ends {error[-1]:.4g} from {final}, outside the tolerance")
    outside = np.flatnonzero(error > tolerance)
    if not len(outside):
        return float(time[0])
    i = outside[-1]
    return float(np.interp(tolerance, error[[i + 1, i]], time[[i + 1, i]]))
