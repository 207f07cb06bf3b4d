# ------------------------------------------------------------------------------
# test_waveform.py : test waveform and nominal sensitivity
# ------------------------------------------------------------------------------

import re

import pytest

from rathmo import waveform


def corners(source):
    """Flat list of the time value pairs of a PWL source."""
    return [float(x) for x in re.match(r"PWL\((.*)\)$", source).group(1).split()]


# ------------------------------------------------------------------------------
# Shape
# ------------------------------------------------------------------------------

def test_triangle_corners():
    assert waveform.triangle(1e-3) == [(0.0, 0.0), (2e-3, 1e-3), (15e-3, 0.0)]
    assert waveform.triangle(1e-3, -1) == [(0.0, 0.0), (2e-3, -1e-3), (15e-3, 0.0)]


@pytest.mark.parametrize("amplitude, polarity", [(1e-3, 0), (1e-3, 2), (0.0, 1), (-1e-3, 1)])
def test_triangle_refuses_garbled_pulse(amplitude, polarity):
    with pytest.raises(ValueError):
        waveform.triangle(amplitude, polarity)


def test_pwl_train():
    source = waveform.pwl([(0.3, 1.32e-3, -1), (0.1, 0.44e-3, +1)], stop=0.5)
    assert corners(source) == pytest.approx([
        0.0,   0.0,       0.1,   0.0,
        0.102, 0.44e-3,   0.115, 0.0,
        0.3,   0.0,       0.302, -1.32e-3,
        0.315, 0.0,       0.5,   0.0], abs=1e-12)


def test_pwl_times_strictly_increase():
    times = corners(waveform.pwl([(0.0, 1e-3, 1), (0.015, 1e-3, -1)]))[0::2]
    assert all(b > a for a, b in zip(times, times[1:]))


@pytest.mark.parametrize("pulses, stop", [([(0.1, 1e-3, 1), (0.11, 1e-3, 1)], None),
                                          ([(0.1, 1e-3, 1)], 0.11)])
def test_pwl_refuses_overlap(pulses, stop):
    with pytest.raises(ValueError):
        waveform.pwl(pulses, stop=stop)


def test_pwl_catches_wrong_polarity_and_amplitude():
    wanted = corners(waveform.pwl([(0.1, 1e-3, +1)]))
    assert corners(waveform.pwl([(0.1, 1e-3, -1)])) != pytest.approx(wanted)
    assert corners(waveform.pwl([(0.1, 2e-3, +1)])) != pytest.approx(wanted)


# ------------------------------------------------------------------------------
# Through the nominal channel
# ------------------------------------------------------------------------------

def test_peak_output_per_polarity():
    assert waveform.peak_output(1.0, +1) == pytest.approx(227.3, rel=2e-3)
    assert waveform.peak_output(1.0, -1) == pytest.approx(247.3, rel=2e-3)


def test_peak_output_catches_wrong_polarity_and_amplitude():
    positive = waveform.peak_output(1e-3, +1)
    assert waveform.peak_output(1e-3, -1) / positive == pytest.approx(247.3 / 227.3, rel=2e-3)
    assert waveform.peak_output(2e-3, +1) == pytest.approx(2 * positive, rel=1e-9)


def test_nominal_sensitivity():
    assert waveform.nominal_sensitivity() == pytest.approx(880e-6, abs=1e-6)
    assert waveform.peak_output(waveform.nominal_sensitivity()) == pytest.approx(0.2, rel=1e-9)


def test_sine_threshold():
    assert waveform.sine_threshold() == pytest.approx(283.7e-6, abs=0.1e-6)
