# ------------------------------------------------------------------------------
# trim.py : production trim from two tester tones
# ------------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np
from scipy import optimize

from rathmo import response

TONE_LOW_HZ  = 100.0
TONE_HIGH_HZ = 140.0
CODES        = np.arange(32)
START_CODE   = 16

# Ratio limits of the cascade far below and far above f0
RATIO_MIN = (TONE_LOW_HZ / TONE_HIGH_HZ) ** response.SECTIONS
RATIO_MAX = 1 / RATIO_MIN


class TrimError(ValueError):
    pass


# ------------------------------------------------------------------------------
# DAC laws
# ------------------------------------------------------------------------------

# If = Iref (F_BASE + F_STEP F) and Ig = If (G_BASE + G_STEP G), measured on
# the bias alone (benches/blocks/bias_codes.py).
F_BASE = 0.709
F_STEP = 0.0357
G_BASE = 0.718
G_STEP = 0.0074

# Each section's K follows gm1 / gm4 and f0 follows gm / C. Were every gm
# proportional to its tail current, the midband gain would follow (Ig / If)
# cubed and f0 would follow If. OTA1 and the replicas run near moderate
# inversion, where gm grows more slowly than the current, and the channel
# follows these powers instead (benches/blocks/trim_law.py, drawn section
# extracted, 27 C and 1.8 V: 2.73 to 2.77 and 0.976 to 0.980 over tt, ss and ff).
F0_POWER   = 0.978
GAIN_POWER = 2.75


def f0_current(f_code):
    """If / Iref of the f0 DAC."""
    return F_BASE + F_STEP * np.asarray(f_code, dtype=float)


def gain_current(g_code):
    """Ig / If of the gain DAC."""
    return G_BASE + G_STEP * np.asarray(g_code, dtype=float)


def f0_scale(f_code):
    """The factor to which f0 is proportional."""
    return f0_current(f_code) ** F0_POWER


def gain_scale(g_code):
    """The factor to which the midband gain is proportional."""
    return gain_current(g_code) ** GAIN_POWER


# ------------------------------------------------------------------------------
# Inversion of the nominal response
# ------------------------------------------------------------------------------

def tone_ratio(f0):
    low, high = abs(response.channel([TONE_LOW_HZ, TONE_HIGH_HZ], f0=f0))
    return low / high


def estimate_f0(ratio):
    """f0 of the nominal cascade whose tone ratio equals the measured one."""
    if not RATIO_MIN < ratio < RATIO_MAX:
        raise TrimError(f"tone ratio {ratio:.4g} cannot come from the response")
    low, high = response.F0_HZ / 20, response.F0_HZ * 20
    if not tone_ratio(high) < ratio < tone_ratio(low):
        raise TrimError(f"tone ratio {ratio:.4g} implies f0 beyond {low:.3g} to {high:.3g} Hz")
    return optimize.brentq(lambda f0: tone_ratio(f0) - ratio, low, high, xtol=1e-9)


def estimate_gain(gain_low, gain_high, f0):
    """Midband gain whose nominal shape at f0 gives the measured tone gains."""
    shape = abs(response.channel([TONE_LOW_HZ, TONE_HIGH_HZ], f0=f0, k=1.0))
    return math.sqrt(gain_low * gain_high / (shape[0] * shape[1]))


# ------------------------------------------------------------------------------
# Code choice
# ------------------------------------------------------------------------------

def nearest(values, target, name):
    """Code whose value lies nearest target on a log scale, clamped to 0..31.

    A target more than one step beyond either end is refused, because such a
    part cannot be trimmed and its tones are more likely garbled.
    """
    error = np.log(values / target)
    step = np.diff(error)
    if error[0] > step[0] or error[-1] < -step[-1]:
        raise TrimError(f"{name} is out of reach of its DAC")
    return int(np.argmin(abs(error)))


def check(value, name):
    if value is None:
        raise TrimError(f"{name} is missing")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise TrimError(f"{name} must be finite and positive, not {value}")
    return value


def codes(gain_100, gain_140, f_start=START_CODE, g_start=START_CODE):
    """f0 and gain codes (F, G) from the tone gains measured at (f_start, g_start)."""
    gain_100 = check(gain_100, "gain at 100 Hz")
    gain_140 = check(gain_140, "gain at 140 Hz")
    for code, name in ((f_start, "start f0 code"), (g_start, "start gain code")):
        if not isinstance(code, (int, np.integer)) or not 0 <= code <= CODES[-1]:
            raise TrimError(f"{name} {code!r} is not in 0..31")

    f0 = estimate_f0(gain_100 / gain_140)
    f0_per_code = f0 * f0_scale(CODES) / f0_scale(f_start)
    f_code = nearest(f0_per_code, response.F0_HZ, f"f0 estimate of {f0:.4g} Hz")

    gain = estimate_gain(gain_100, gain_140, f0)
    gain_per_code = gain * gain_scale(CODES) / gain_scale(g_start)
    g_code = nearest(gain_per_code, response.GAIN_MID, f"midband gain estimate of {gain:.4g}")
    return f_code, g_code


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rathmo.trim",
                                     description="Trim codes from the two tone gains.")
    parser.add_argument("gain_100", type=float, help="channel gain at 100 Hz (V/V)")
    parser.add_argument("gain_140", type=float, help="channel gain at 140 Hz (V/V)")
    parser.add_argument("start", type=int, nargs="*", metavar="F_START G_START",
                        help=f"codes of the measurement, both or neither (default {START_CODE})")
    args = parser.parse_args(argv)
    if len(args.start) not in (0, 2):
        parser.error("give both start codes or neither")
    f_start, g_start = args.start or (START_CODE, START_CODE)
    try:
        f_code, g_code = codes(args.gain_100, args.gain_140, f_start, g_start)
    except TrimError as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    print(f"f_code = {f_code}")
    print(f"g_code = {g_code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
