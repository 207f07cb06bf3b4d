# ------------------------------------------------------------------------------
# model.py : equations of the channel, from transconductor to comparator
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, fields

import numpy as np
from scipy import optimize

from rathmo import measure, response

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN    = 273.15

# Sweep for the band figures and the noise integral
SWEEP_HZ   = np.logspace(0, 4, 2001)
NOISE_BAND = (1.0, 1e3)


class ModelError(ValueError):
    pass


def positive(value, name):
    """value as a float, or ModelError when it is missing, not a number or not above zero."""
    if value is None:
        raise ModelError(f"{name} is missing")
    if isinstance(value, (bool, np.bool_)):
        raise ModelError(f"{name} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise ModelError(f"{name} must be finite and positive, not {value!r}")
    return number


def not_negative(value, name):
    """As positive, with zero allowed."""
    if isinstance(value, (int, float, np.integer, np.floating)) and not isinstance(
            value, (bool, np.bool_)) and value == 0:
        return 0.0
    return positive(value, name)


def thermal_voltage(temp_c):
    try:
        kelvin = float(temp_c) + KELVIN
    except (TypeError, ValueError):
        raise ModelError(f"temperature {temp_c!r} is not a number") from None
    return BOLTZMANN * positive(kelvin, "absolute temperature") / CHARGE


# ------------------------------------------------------------------------------
# Degenerated pair (thesis chapter 2)
# ------------------------------------------------------------------------------

def reduction(k):
    """Transconductance reduction of the degeneration, r = 4/(k+4) (eq. 2.8)."""
    return 4 / (not_negative(k, "degeneration k") + 4)


def pair_gm(drain_current, k, n, temp_c):
    """Gate-driven pair, gm = 4/(k+4) ID/(n phi_t) (eq. 2.7).

    gm relates the difference of the two drain currents to the differential
    input, and ID is the current of one input device.
    """
    drain_current = positive(drain_current, "drain current")
    n = positive(n, "slope factor n")
    if n < 1:
        raise ModelError(f"slope factor n = {n} is below 1")
    return reduction(k) * drain_current / (n * thermal_voltage(temp_c))


def kappa_w(n):
    """Coupling of the well to the channel, (n-1)/n."""
    n = positive(n, "slope factor n")
    if n <= 1:
        raise ModelError(f"slope factor n = {n} leaves the well no coupling")
    return (n - 1) / n


def well_pair_gm(drain_current, k, kappa, temp_c):
    """Well-driven pair, gm = kappa_w 4/(k+4) ID/phi_t."""
    drain_current = positive(drain_current, "drain current")
    kappa = positive(kappa, "kappa_w")
    if kappa >= 1:
        raise ModelError(f"kappa_w = {kappa} is not below 1")
    return kappa * reduction(k) * drain_current / thermal_voltage(temp_c)


def output_current(v_in, drain_current, k, slope_v):
    """Difference of the drain currents against the input (eq. 2.1).

    The thesis normalizes to the tail current, twice the current of one input
    device, so the slope at the origin is that of eq. 2.7. slope_v is
    n phi_t for a gate-driven pair and phi_t / kappa_w for a well-driven one.
    """
    tail = 2 * positive(drain_current, "drain current")
    k = not_negative(k, "degeneration k")
    x = np.exp(np.asarray(v_in, dtype=float) / positive(slope_v, "input slope voltage"))
    return tail * (x - 1) / (x + 1 + k * x / (x + 1))


def linear_range(k, slope_v, error=0.05):
    """Largest input within error of the tangent at the origin (eq. 2.9)."""
    slope_v = positive(slope_v, "input slope voltage")
    error = positive(error, "linearity error")
    gain = output_current(1e-9 * slope_v, 0.5, k, slope_v) / (1e-9 * slope_v)

    def deviation(v):
        return output_current(v, 0.5, k, slope_v) / (gain * v) - 1

    grid = slope_v * np.linspace(1e-3, 40, 40001)
    outside = np.flatnonzero(np.abs(deviation(grid)) > error)
    if not len(outside):
        raise ModelError(f"the pair stays within {error:.0%} up to {grid[-1]:.3g} V")
    i = outside[0]
    edge = error if deviation(grid[i]) > 0 else -error
    return optimize.brentq(lambda v: deviation(v) - edge, grid[i - 1], grid[i], xtol=1e-12)


def noise_density(drain_current, k, n, temp_c, flicker=None):
    """Input-referred noise density of the pair in V^2/Hz (eq. 2.15).

    flicker, when given, is (frequency, N_ot n, N_ot p, W_u L_u, C_ox) in SI
    units, with the thesis' PMOS of three times the NMOS W/L.
    """
    drain_current = positive(drain_current, "drain current")
    k = not_negative(k, "degeneration k")
    n = positive(n, "slope factor n")
    kt = CHARGE * thermal_voltage(temp_c)
    thermal = 2 * (2 * n * kt) ** 2 * (k * k + 8 * k + 16) / 16 / (CHARGE * drain_current)
    if flicker is None:
        return thermal
    frequency, traps_n, traps_p, area, oxide = (positive(value, name) for value, name in zip(
        flicker, ("frequency", "N_ot n", "N_ot p", "unit area", "C_ox")))
    ratio = traps_p / traps_n
    shape = (k * k + 16) + (k * k + 8 * k + 16) / 3 * ratio
    return thermal + 2 * traps_n / (16 * area) * (CHARGE / oxide) ** 2 * shape / frequency


def offset_sigma_pair(avt_n, avt_p, area, k):
    """Input offset sigma of the thesis' OTA, unit area W_u L_u (eq. 2.18)."""
    avt_n = positive(avt_n, "A_VT n")
    avt_p = positive(avt_p, "A_VT p")
    area = positive(area, "unit area")
    k = not_negative(k, "degeneration k")
    shape = (k * k + 16) + (k * k + 8 * k + 16) / 3 * (avt_p / avt_n) ** 2
    return math.sqrt(2 * avt_n ** 2 / (16 * area) * shape)


def offset_sigma(terms, gm):
    """Input offset sigma from groups of matched devices (eqs. 2.16 and 2.17).

    Each term is (weight, A_VT, area of one side): a threshold error of the
    group moves the output current by weight times that error. The two sides
    add in power, and gm refers the output current to the input.
    """
    gm = positive(gm, "OTA gm")
    if not len(terms):
        raise ModelError("no device group given")
    power = 0.0
    for weight, avt, area in terms:
        power += 2 * (weight * positive(avt, "A_VT")) ** 2 / positive(area, "group area")
    return math.sqrt(power) / gm


# ------------------------------------------------------------------------------
# Biquad (thesis section 4.2)
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Section:
    """OTA-C band-pass biquad with finite output conductances.

    gm is the difference of the output currents per volt of differential
    input, and c1, c2 are the capacitances of the internal and output node
    pairs for that current, 2 C_across + C_to_ground. g_out and g_int are the
    conductances left on the output and internal pairs beside gm4. tau1 to
    tau3 are the time constants of each OTA's first inner pole. The excess
    phase of gm2 and gm3 lifts Q and the peak gain, so it cannot be left out.
    """
    gm1: float
    gm2: float
    gm3: float
    gm4: float
    c1: float
    c2: float
    g_out: float = 0.0
    g_int: float = 0.0
    tau1: float = 0.0
    tau2: float = 0.0
    tau3: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            check = not_negative if field.name[:2] in ("g_", "ta") else positive
            object.__setattr__(self, field.name, check(getattr(self, field.name), field.name))

    def transconductances(self, s):
        return tuple(gm / (1 + s * tau) for gm, tau in
                     ((self.gm1, self.tau1), (self.gm2, self.tau2), (self.gm3, self.tau3)))

    @property
    def k(self):
        """Peak gain, gm1/gm4 (eq. 4.4)."""
        return self.gm1 / self.gm4

    @property
    def w0(self):
        """Centre frequency in rad/s (eq. 4.5)."""
        return math.sqrt(self.gm2 * self.gm3 / (self.c1 * self.c2))

    @property
    def q(self):
        """Pole quality (eq. 4.6)."""
        return math.sqrt(self.gm2 * self.gm3 * self.c2 / (self.gm4 ** 2 * self.c1))

    def response(self, f):
        """Output over input (eq. 4.3, with g_out, g_int and the inner poles)."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        gm1, gm2, gm3 = self.transconductances(s)
        out = s * self.c2 + self.gm4 + self.g_out
        internal = s * self.c1 + self.g_int
        return gm1 * internal / (out * internal + gm2 * gm3)

    def noise_transfer(self, f):
        """Output voltage per unit noise current into the output and internal pairs."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        _, gm2, gm3 = self.transconductances(s)
        out = s * self.c2 + self.gm4 + self.g_out
        internal = s * self.c1 + self.g_int
        denominator = out * internal + gm2 * gm3
        return internal / denominator, gm3 / denominator


def ideal_section(f0=response.F0_HZ, q=response.Q, k=response.K, c2=10e-12):
    """The nominal section of equal feedback OTAs, for checks of the laws."""
    gm = 2 * np.pi * f0 * c2 / q
    return Section(gm1=k * gm, gm2=gm, gm3=gm, gm4=gm, c1=c2 / q ** 2, c2=c2)


# ------------------------------------------------------------------------------
# Cascade
# ------------------------------------------------------------------------------

def cascade(sections, f):
    if not len(sections):
        raise ModelError("the cascade has no section")
    total = np.ones(np.shape(f), dtype=complex)
    for item in sections:
        total = total * item.response(f)
    return total


def band(sections, f=SWEEP_HZ):
    """Midband gain, peak and -3 dB edges of the cascade."""
    try:
        return measure.band(f, np.abs(cascade(sections, f)))
    except measure.MeasureError as error:
        raise ModelError(f"the cascade has no band: {error}") from None


def output_noise(sections, spectra, f):
    """Output noise density of the cascade in V^2/Hz.

    spectra holds for each section its (output pair, internal pair) noise
    current densities in A^2/Hz on the frequencies f.
    """
    if len(spectra) != len(sections):
        raise ModelError(f"{len(spectra)} noise spectra for {len(sections)} sections")
    f = np.asarray(f, dtype=float)
    total = np.zeros_like(f)
    for index, (item, (out, internal)) in enumerate(zip(sections, spectra)):
        for name, density in (("output", out), ("internal", internal)):
            density = np.asarray(density, dtype=float)
            if density.shape != f.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
                raise ModelError(f"{name} noise of section {index + 1} is garbled")
        after = np.ones_like(f, dtype=complex)
        for later in sections[index + 1:]:
            after = after * later.response(f)
        to_out, to_internal = item.noise_transfer(f)
        total += np.abs(after) ** 2 * (np.abs(to_out) ** 2 * out
                                       + np.abs(to_internal) ** 2 * internal)
    return total


def input_noise_rms(sections, spectra, f, band_hz=NOISE_BAND):
    """Output noise from band_hz[0] to band_hz[1] over the midband gain, in V rms."""
    f = np.asarray(f, dtype=float)
    density = output_noise(sections, spectra, f)
    inside = (f >= band_hz[0] * (1 - 1e-9)) & (f <= band_hz[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise ModelError("the noise spectra do not cover the band")
    power = np.trapezoid(density[inside], f[inside])
    return math.sqrt(power) / band(sections)["gain_mid"]


# ------------------------------------------------------------------------------
# Comparator and threshold
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Comparator:
    """Differential-difference comparator, rising trip at threshold plus offset."""
    threshold: float
    offset: float = 0.0
    hysteresis: float = 0.0

    def __post_init__(self):
        object.__setattr__(self, "threshold", positive(self.threshold, "threshold"))
        if not math.isfinite(float(self.offset)):
            raise ModelError(f"comparator offset {self.offset!r} is not finite")
        object.__setattr__(self, "hysteresis", not_negative(self.hysteresis, "hysteresis"))

    def sense(self, output):
        """Output state over a record of the differential output, starting low.

        Each sample above the trip sets the state and each at or below the
        release clears it; the samples between hold the last of these.
        """
        output = np.asarray(output, dtype=float)
        trip = self.threshold + self.offset
        events = np.where(output > trip, 1, np.where(output <= trip - self.hysteresis, 0, -1))
        index = np.where(events >= 0, np.arange(len(output)), -1)
        last = np.maximum.accumulate(index)
        return np.where(last >= 0, events[np.maximum(last, 0)] == 1, False)


def threshold_sigma(output_offset, comparator_offset, gain_step, threshold):
    """Sigma of the input threshold error as a fraction of its nominal value.

    The output offset of S3 and the comparator offset add to the threshold at
    S3's output, and the gain trim leaves a uniform error of one step.
    """
    output_offset = not_negative(output_offset, "output offset sigma")
    comparator_offset = not_negative(comparator_offset, "comparator offset sigma")
    gain_step = not_negative(gain_step, "gain step")
    threshold = positive(threshold, "threshold")
    offset = math.hypot(output_offset, comparator_offset) / threshold
    return math.hypot(offset, gain_step / math.sqrt(12))
