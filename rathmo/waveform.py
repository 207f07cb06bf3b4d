# ------------------------------------------------------------------------------
# waveform.py : EN 45502-2-1 triangular test waveform
# ------------------------------------------------------------------------------

import numpy as np
from scipy import signal

from rathmo import response

RISE_S   = 2e-3
FALL_S   = 13e-3
STEP_S   = 5e-6
SETTLE_S = 0.1


# ------------------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------------------

def triangle(amplitude, polarity=+1, rise=RISE_S, fall=FALL_S):
    """Corner points (time, value) of one pulse starting at time zero."""
    if polarity not in (+1, -1):
        raise ValueError(f"polarity must be +1 or -1, not {polarity}")
    if not amplitude > 0 or not rise > 0 or not fall > 0:
        raise ValueError("amplitude, rise and fall must be positive")
    return [(0.0, 0.0), (rise, polarity * amplitude), (rise + fall, 0.0)]


def pwl(pulses, rise=RISE_S, fall=FALL_S, stop=None):
    """ngspice PWL source for a train of (start, amplitude, polarity) pulses."""
    points = [(0.0, 0.0)]
    for start, amplitude, polarity in sorted(pulses):
        if start < points[-1][0]:
            raise ValueError(f"pulse at {start} s overlaps the one before")
        corners = [(start + t, v) for t, v in triangle(amplitude, polarity, rise, fall)]
        if start == points[-1][0]:
            corners = corners[1:]
        points += corners
    if stop is not None:
        if stop < points[-1][0]:
            raise ValueError(f"stop time {stop} s ends inside a pulse")
        points.append((stop, 0.0))
    return "PWL(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


# ------------------------------------------------------------------------------
# Through the nominal response
# ------------------------------------------------------------------------------

def peak_output(amplitude, polarity=+1):
    """Largest positive output of the nominal channel for one pulse."""
    corners = np.array(triangle(amplitude, polarity))
    time = np.arange(0.0, corners[-1, 0] + SETTLE_S, STEP_S)
    drive = np.interp(time, corners[:, 0], corners[:, 1])
    _, output, _ = signal.lsim(response.transfer(), drive, time)
    return float(output.max())


def nominal_sensitivity():
    """Amplitude of the positive waveform whose peak output is the threshold."""
    return response.THRESHOLD_V / peak_output(1.0, +1)


def sine_threshold():
    """Sine amplitude at f0 whose output peak is the threshold."""
    return response.THRESHOLD_V / abs(response.channel(response.F0_HZ))
