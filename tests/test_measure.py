# ------------------------------------------------------------------------------
# test_measure.py : bench measurements on signals with known answers
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rathmo import measure, response
from rathmo.measure import MeasureError

FREQ = np.logspace(0, 4, 81)
MAG  = abs(response.channel(FREQ))


# ------------------------------------------------------------------------------
# AC response
# ------------------------------------------------------------------------------

def test_band_of_nominal_response():
    result = measure.band(FREQ, MAG)
    assert result["gain_mid"] == pytest.approx(705.0, rel=1e-4)
    assert result["f_peak_hz"] == pytest.approx(118.32, rel=1e-4)
    assert result["f_low_hz"] == pytest.approx(70.0, abs=0.01)
    assert result["f_high_hz"] == pytest.approx(200.0, abs=0.01)


def test_band_of_shifted_response():
    mag = 0.5 * abs(response.channel(FREQ, f0=2 * response.F0_HZ))
    result = measure.band(FREQ, mag)
    assert result["gain_mid"] == pytest.approx(352.5, rel=1e-4)
    assert result["f_low_hz"] == pytest.approx(140.0, abs=0.02)
    assert result["f_high_hz"] == pytest.approx(400.0, abs=0.02)


def test_band_of_asymmetric_response():
    # A pole at 300 Hz after the band-pass moves the peak to 657.92 at
    # 112.78 Hz and the edges to 67.693 Hz and 185.185 Hz, solved on the exact
    # response
    mag = MAG / np.sqrt(1 + (FREQ / 300.0) ** 2)
    result = measure.band(FREQ, mag)
    assert result["gain_mid"] == pytest.approx(657.92, abs=0.01)
    assert result["f_peak_hz"] == pytest.approx(112.78, abs=0.01)
    assert result["f_low_hz"] == pytest.approx(67.693, abs=0.005)
    assert result["f_high_hz"] == pytest.approx(185.185, abs=0.005)


def test_gain_at_tones():
    for f in (100.0, 140.0, 61.3):
        assert measure.gain_at(FREQ, MAG, f) == pytest.approx(abs(response.channel(f)), rel=1e-4)
    assert measure.gain_at(FREQ, MAG, 100.0) < measure.gain_at(FREQ, MAG, 118.32)


@pytest.mark.parametrize("freq, mag", [
    ([], []),
    (FREQ, np.where(FREQ > 100, np.nan, MAG)),
    (FREQ[::-1], MAG[::-1]),
    (np.concatenate([FREQ[:40], FREQ[39:80]]), MAG),
    (FREQ[:-1], MAG),
    (FREQ, -MAG),
    (FREQ - 2.0, MAG),
])
def test_garbled_ac_data(freq, mag):
    with pytest.raises(MeasureError):
        measure.band(freq, mag)
    with pytest.raises(MeasureError):
        measure.gain_at(freq, mag, 118.0)


@pytest.mark.parametrize("keep", [FREQ > 90.0, FREQ < 150.0])
def test_band_without_an_edge(keep):
    with pytest.raises(MeasureError, match="lower" if keep[-1] else "upper"):
        measure.band(FREQ[keep], MAG[keep])


def test_gain_outside_sweep():
    with pytest.raises(MeasureError):
        measure.gain_at(FREQ, MAG, 2e4)


# ------------------------------------------------------------------------------
# Distortion
# ------------------------------------------------------------------------------

F_TONE = 120.0
W_TONE = 2 * math.pi * F_TONE


def tone(t):
    return (0.2 * np.sin(W_TONE * t) + 0.004 * np.sin(2 * W_TONE * t + 0.3)
            + 0.002 * np.cos(3 * W_TONE * t) + 0.8)


def uneven_grid(cycles, dense=400, sparse=100):
    period = 1 / F_TONE
    one = np.concatenate([np.linspace(0, period / 2, dense, endpoint=False),
                          np.linspace(period / 2, period, sparse, endpoint=False)])
    return np.concatenate([c * period + one for c in range(cycles)] + [[cycles * period]])


def test_thd_of_known_harmonics():
    t = uneven_grid(6)
    assert measure.thd(t, tone(t), F_TONE, 5) == pytest.approx(100 * math.hypot(0.02, 0.01),
                                                               rel=1e-6)
    assert measure.fundamental(t, tone(t), F_TONE, 5) == pytest.approx(0.2, rel=1e-6)


def test_thd_uses_the_last_cycles():
    t = uneven_grid(8)
    v = tone(t) + np.where(t < 3 / F_TONE, 0.1 * np.sin(2 * W_TONE * t), 0.0)
    assert measure.thd(t, v, F_TONE, 5) == pytest.approx(100 * math.hypot(0.02, 0.01), rel=1e-6)


def test_thd_weights_uneven_steps():
    # Harmonics 10 and 11 lie outside the fit, and only a fit weighted by the
    # time steps keeps them orthogonal to the rest on this grid
    t = uneven_grid(5)
    v = tone(t) + 0.04 * np.sin(10 * W_TONE * t + 0.5) + 0.04 * np.cos(11 * W_TONE * t)
    assert measure.thd(t, v, F_TONE, 5) == pytest.approx(100 * math.hypot(0.02, 0.01), abs=0.02)


@pytest.mark.parametrize("time, cycles, frequency", [
    (uneven_grid(3), 5, F_TONE),
    (uneven_grid(5), 0, F_TONE),
    (uneven_grid(5), 2.5, F_TONE),
    (uneven_grid(5), math.nan, F_TONE),
    (uneven_grid(5), 5, math.nan),
    (uneven_grid(5), 5, 0.0),
    (np.linspace(0, 5 / F_TONE, 60), 5, F_TONE),
    (uneven_grid(5)[::-1], 5, F_TONE),
    (np.array([]), 5, F_TONE),
])
def test_thd_refuses_garbled_record(time, cycles, frequency):
    with pytest.raises(MeasureError):
        measure.thd(time, tone(time), frequency, cycles)


def test_thd_refuses_nan():
    t = uneven_grid(5)
    v = tone(t)
    v[100] = math.nan
    with pytest.raises(MeasureError):
        measure.fundamental(t, v, F_TONE, 5)


# ------------------------------------------------------------------------------
# Detection
# ------------------------------------------------------------------------------

VDD  = 1.8
TIME = np.linspace(0, 0.4, 4001)


def pulse(start, stop, level=VDD):
    return np.where((TIME >= start) & (TIME < stop), level, 0.0)


def test_detections():
    sense = pulse(0.12, 0.14)
    assert measure.detections(TIME, sense, [(0.1, 0.2), (0.2, 0.3)], VDD) == [True, False]
    assert measure.detections(TIME, sense, [(0.2, 0.3), (0.1, 0.2)], VDD) == [False, True]


def test_detection_needs_a_rising_edge_inside():
    sense = pulse(0.05, 0.25)
    assert measure.detections(TIME, sense, [(0.1, 0.2), (0.0, 0.1)], VDD) == [False, True]


def test_detection_level_is_half_vdd():
    sense = pulse(0.12, 0.14, level=0.6)
    assert measure.detections(TIME, sense, [(0.1, 0.2)], VDD) == [False]
    assert measure.detections(TIME, sense, [(0.1, 0.2)], 1.0) == [True]


@pytest.mark.parametrize("windows", [[], [(0.2, 0.1)], [(0.3, 0.5)], [(-0.1, 0.1)],
                                     [(math.nan, 0.2)]])
def test_detections_refuse_garbled_windows(windows):
    with pytest.raises(MeasureError):
        measure.detections(TIME, pulse(0.12, 0.14), windows, VDD)


def test_detections_refuse_garbled_record():
    with pytest.raises(MeasureError):
        measure.detections(TIME[::-1], pulse(0.12, 0.14), [(0.1, 0.2)], VDD)
    with pytest.raises(MeasureError):
        measure.detections(TIME[:-1], pulse(0.12, 0.14), [(0.1, 0.2)], VDD)


# ------------------------------------------------------------------------------
# Trip search
# ------------------------------------------------------------------------------

SEARCH = [(1.0, False), (2.0, True), (1.5, True), (1.25, False), (1.375, True)]


@pytest.mark.parametrize("record", [SEARCH, SEARCH[::-1]])
def test_trip_amplitude(record):
    amplitudes, detected = zip(*record)
    assert measure.trip_amplitude(amplitudes, detected) == pytest.approx(1.3125)


@pytest.mark.parametrize("amplitudes, detected", [
    ([1.0, 2.0], [True, True]),
    ([1.0, 2.0], [False, False]),
    ([1.0, 2.0], [True, False]),
    ([1.0, 1.5, 2.0], [False, True, False]),
    ([1.5, 1.5], [False, True]),
    ([], []),
    ([1.0, math.nan], [False, True]),
    ([1.0, 2.0], [0, 2]),
    ([1.0, 2.0], [False]),
])
def test_trip_amplitude_refuses_bad_search(amplitudes, detected):
    with pytest.raises(MeasureError):
        measure.trip_amplitude(amplitudes, detected)


# ------------------------------------------------------------------------------
# Limits and settling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ([0.5, 0.9, 0.2], 0.9), ([0.2, 0.9, 0.5], 0.9),
    ([0.5, 0.05, 0.9], 0.05), ([0.9, 0.05, 0.5], 0.05),
    ([1.2, -0.5, 0.5], -0.5), ([0.5, -0.5, 1.2], -0.5),
    ([1.6, -0.5], 1.6), ([-0.5, 1.6], 1.6),
])
def test_worst(values, expected):
    assert measure.worst(values, 0.0, 1.0) == expected


@pytest.mark.parametrize("values, low, high", [([], 0, 1), ([0.5, math.nan], 0, 1),
                                               ([0.5], 1, 0), ([0.5], 1, 1)])
def test_worst_refuses_garbled_input(values, low, high):
    with pytest.raises(MeasureError):
        measure.worst(values, low, high)


def test_settle_time_from_below_and_above():
    t = np.linspace(0, 20e-3, 401)
    tau = 1e-3
    assert measure.settle_time(t, 1 - np.exp(-t / tau), 0.01, 1.0) == pytest.approx(
        tau * math.log(100), abs=1e-6)
    assert measure.settle_time(t, 1 + 2 * np.exp(-t / tau), 0.01, 1.0) == pytest.approx(
        tau * math.log(200), abs=1e-6)


def test_settle_time_of_settled_record():
    t = np.linspace(0, 1, 11)
    assert measure.settle_time(t, np.full(11, 0.8), 0.01, 0.8) == 0.0


@pytest.mark.parametrize("final, tolerance", [(0.5, 0.01), (1.0, 0.0), (math.nan, 0.01)])
def test_settle_time_refuses_unsettled_or_garbled(final, tolerance):
    t = np.linspace(0, 20e-3, 201)
    with pytest.raises(MeasureError):
        measure.settle_time(t, 1 - np.exp(-t / 1e-3), tolerance, final)
