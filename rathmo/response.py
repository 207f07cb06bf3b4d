# ------------------------------------------------------------------------------
# response.py : nominal band-pass response of the channel
# ------------------------------------------------------------------------------

import numpy as np
from scipy import optimize, signal

F_LOW_HZ    = 70.0
F_HIGH_HZ   = 200.0
F0_HZ       = 118.32
Q           = 0.4640
K           = 8.900
GAIN_MID    = 705.0
THRESHOLD_V = 0.2
SECTIONS    = 3


# ------------------------------------------------------------------------------
# Frequency domain
# ------------------------------------------------------------------------------

def section(f, f0=F0_HZ, q=Q, k=K):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    w0 = 2 * np.pi * f0
    return k * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)


def channel(f, f0=F0_HZ, q=Q, k=K):
    return section(f, f0, q, k) ** SECTIONS


def edges(f0=F0_HZ, q=Q, k=K):
    """Lower and upper -3 dB edges and peak gain of the cascade, found numerically."""
    def loss(log_f):
        return -abs(channel(np.exp(log_f), f0, q, k))

    centre = np.log(f0)
    peak = optimize.minimize_scalar(loss, bracket=(centre - 0.5, centre, centre + 0.5),
                                    tol=1e-12)
    f_peak = np.exp(peak.x)
    gain = -peak.fun

    def excess(f):
        return abs(channel(f, f0, q, k)) - gain / np.sqrt(2)

    f_low = optimize.brentq(excess, f_peak / 100, f_peak, xtol=1e-12, rtol=1e-14)
    f_high = optimize.brentq(excess, f_peak, f_peak * 100, xtol=1e-12, rtol=1e-14)
    return f_low, f_high, gain


# ------------------------------------------------------------------------------
# Time domain
# ------------------------------------------------------------------------------

def transfer(f0=F0_HZ, q=Q, k=K):
    """The cascade as a zero-pole-gain system, for lsim."""
    w0 = 2 * np.pi * f0
    poles = np.roots([1.0, w0 / q, w0 * w0])
    return signal.ZerosPolesGain(np.zeros(SECTIONS), np.tile(poles, SECTIONS),
                                 (k * w0 / q) ** SECTIONS)
