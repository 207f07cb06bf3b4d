# ------------------------------------------------------------------------------
# test_trim.py : trim codes from the two tones
# ------------------------------------------------------------------------------

import math
import subprocess
import sys

import pytest

from rathmo import response, trim

STEP_GAIN = trim.gain_scale(17) / trim.gain_scale(16) - 1

# largest relative steps over the codes that the spread parts reach
STEP_F0_WIDE   = max(trim.f0_scale(code + 1) / trim.f0_scale(code) - 1 for code in range(8, 24))
STEP_GAIN_WIDE = max(trim.gain_scale(code + 1) / trim.gain_scale(code) - 1 for code in range(8, 24))


# ------------------------------------------------------------------------------
# Part model
# ------------------------------------------------------------------------------

def tones(f0_factor=1.0, gain_factor=1.0, q_factor=1.0):
    """Tone gains of a part at the start codes."""
    k = response.K * gain_factor ** (1 / 3)
    gains = abs(response.channel([trim.TONE_LOW_HZ, trim.TONE_HIGH_HZ],
                                 response.F0_HZ * f0_factor, response.Q * q_factor, k))
    return float(gains[0]), float(gains[1])


def trimmed(f0_factor, gain_factor, f_code, g_code):
    """f0 and midband gain of the part at the chosen codes."""
    f0 = response.F0_HZ * f0_factor * trim.f0_scale(f_code) / trim.f0_scale(16)
    gain = response.GAIN_MID * gain_factor * trim.gain_scale(g_code) / trim.gain_scale(16)
    return f0, gain


# ------------------------------------------------------------------------------
# Normal parts
# ------------------------------------------------------------------------------

def test_nominal_part():
    f_code, g_code = trim.codes(*tones())
    f0, gain = trimmed(1.0, 1.0, f_code, g_code)
    assert f_code == 16
    assert abs(gain / response.GAIN_MID - 1) < STEP_GAIN


@pytest.mark.parametrize("f0_factor", [0.88, 0.94, 1.0, 1.06, 1.12])
@pytest.mark.parametrize("gain_factor", [0.90, 0.95, 1.0, 1.05, 1.10])
def test_spread_parts(f0_factor, gain_factor):
    f_code, g_code = trim.codes(*tones(f0_factor, gain_factor))
    f0, gain = trimmed(f0_factor, gain_factor, f_code, g_code)
    assert f0 == pytest.approx(response.F0_HZ, rel=0.51 * STEP_F0_WIDE)
    assert gain == pytest.approx(response.GAIN_MID, rel=0.51 * STEP_GAIN_WIDE)


def test_other_start_codes_reach_the_same_codes():
    f0_factor, gain_factor = 1.06, 0.95
    at_start = trim.codes(*tones(f0_factor, gain_factor))
    f0_factor *= trim.f0_scale(10) / trim.f0_scale(16)
    gain_factor *= trim.gain_scale(20) / trim.gain_scale(16)
    assert trim.codes(*tones(f0_factor, gain_factor), 10, 20) == at_start


# The Q error moves the gain estimate 0.76% low, inside half a gain step
@pytest.mark.parametrize("q_factor", [0.90, 0.95, 1.05, 1.10])
def test_q_error(q_factor):
    f_code, g_code = trim.codes(*tones(q_factor=q_factor))
    _, gain = trimmed(1.0, 1.0, f_code, g_code)
    assert f_code == 16
    assert 700 <= gain <= 710


# ------------------------------------------------------------------------------
# Garbled measurements
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain_100, gain_140", [
    (None, 680.0), (680.0, None), (math.nan, 680.0), (680.0, math.inf),
    (0.0, 680.0), (680.0, -680.0), ("680 V", 680.0),
    (680.0, 0.68),          # ratio beyond any f0
    (680.0, 400.0),         # f0 far below the f0 DAC's reach
    (400.0, 680.0),         # f0 far above the f0 DAC's reach
    (6.8, 6.8),             # gain far below the gain DAC's reach
])
def test_garbled_measurement(gain_100, gain_140):
    with pytest.raises(trim.TrimError):
        trim.codes(gain_100, gain_140)


@pytest.mark.parametrize("f_start, g_start", [(32, 16), (16, -1), (16.5, 16), ("16", 16)])
def test_garbled_start_code(f_start, g_start):
    with pytest.raises(trim.TrimError):
        trim.codes(*tones(), f_start, g_start)


def test_swapped_tones_give_other_codes():
    gain_100, gain_140 = tones(1.06, 1.0)
    f_code, _ = trim.codes(gain_100, gain_140)
    swapped, _ = trim.codes(gain_140, gain_100)
    assert f_code < 16 < swapped


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run(*args):
    return subprocess.run([sys.executable, "-m", "rathmo.trim", *map(str, args)],
                          capture_output=True, text=True)


def test_command_line():
    gain_100, gain_140 = tones(1.06, 0.95)
    result = run(gain_100, gain_140, 16, 16)
    assert result.returncode == 0
    f_code, g_code = trim.codes(gain_100, gain_140)
    assert result.stdout.split("\n")[:2] == [f"f_code = {f_code}", f"g_code = {g_code}"]


@pytest.mark.parametrize("args", [["680", "nan"], ["680", "0"], ["680", "680", "40", "16"],
                                  ["680", "68"]])
def test_command_line_fails(args, capsys):
    assert trim.main(args) != 0
    assert "f_code" not in capsys.readouterr().out


@pytest.mark.parametrize("args", [["680"], ["680", "V"], ["680", "680", "16"]])
def test_command_line_refuses_arguments(args, capsys):
    with pytest.raises(SystemExit) as stop:
        trim.main(args)
    assert stop.value.code != 0
    assert "f_code" not in capsys.readouterr().out
