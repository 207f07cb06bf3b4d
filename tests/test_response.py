# ------------------------------------------------------------------------------
# test_response.py : nominal response constants
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy import signal

from rathmo import response


def test_edges_and_peak():
    f_low, f_high, gain = response.edges()
    assert f_low == pytest.approx(response.F_LOW_HZ, abs=0.01)
    assert f_high == pytest.approx(response.F_HIGH_HZ, abs=0.01)
    assert gain == pytest.approx(response.GAIN_MID, abs=0.05)


def test_f0_is_geometric_mean_of_edges():
    f_low, f_high, _ = response.edges()
    assert math.sqrt(f_low * f_high) == pytest.approx(response.F0_HZ, abs=1e-3)
    assert math.sqrt(response.F_LOW_HZ * response.F_HIGH_HZ) == pytest.approx(
        response.F0_HZ, abs=0.01)


def test_section_peaks_at_f0_with_gain_k():
    assert abs(response.section(response.F0_HZ)) == pytest.approx(response.K, rel=1e-12)
    assert np.angle(response.section(response.F0_HZ)) == pytest.approx(0, abs=1e-12)
    assert abs(response.section(2 * response.F0_HZ)) < response.K


def test_edges_follow_f0_and_q():
    f_low, f_high, gain = response.edges(f0=2 * response.F0_HZ)
    assert f_low == pytest.approx(2 * response.F_LOW_HZ, abs=0.02)
    assert f_high == pytest.approx(2 * response.F_HIGH_HZ, abs=0.02)
    wide_low, wide_high, _ = response.edges(q=0.9 * response.Q)
    assert wide_low < response.F_LOW_HZ and wide_high > response.F_HIGH_HZ


def test_transfer_matches_channel():
    f = np.array([10.0, 70.0, 118.32, 200.0, 1000.0])
    _, h = signal.freqresp(response.transfer(), 2 * np.pi * f)
    assert np.allclose(h, response.channel(f), rtol=1e-9)
