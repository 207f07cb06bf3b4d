# ------------------------------------------------------------------------------
# test_model.py : equations of the channel model
# ------------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

from rathmo import model, response

ROOT = Path(__file__).resolve().parent.parent


def near(value, rel=1e-6):
    """Relative match only, since SI values sit far below approx's default 1e-12."""
    return pytest.approx(value, rel=rel, abs=0)


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------------------
# Degenerated pair
# ------------------------------------------------------------------------------

def test_thermal_voltage():
    assert model.thermal_voltage(27) == near(25.8649e-3, 1e-5)
    assert model.thermal_voltage(0) == near(23.5383e-3, 1e-5)


def test_reduction_factor():
    assert model.reduction(0) == 1
    assert model.reduction(1.75) == near(0.695652, 1e-6)
    assert model.reduction(3.4) == near(0.540541, 1e-6)


def test_pair_gm_by_hand():
    # 4/5.75 * 10 nA / (1.3 * 25.8649 mV)
    assert model.pair_gm(10e-9, 1.75, 1.3, 27) == near(206.889e-9, 1e-5)


def test_well_pair_gm_by_hand():
    # 0.17 * 4/6.5 * 3.4 nA / 25.8649 mV
    assert model.well_pair_gm(3.4e-9, 2.5, 0.17, 27) == near(13.7519e-9, 1e-5)


def test_kappa_w():
    assert model.kappa_w(1.2) == near(0.166667, 1e-5)
    assert model.kappa_w(1.5) == near(1 / 3, 1e-12)


def test_output_current_by_hand():
    # x = 3 and k = 2: (3 - 1)/(3 + 1 + 2 * 3/4) of a 10 nA tail
    slope = 0.0336
    current = model.output_current(slope * math.log(3), 5e-9, 2.0, slope)
    assert current == near(3.63636e-9, 1e-5)


def test_output_current_is_odd_and_bounded():
    v = np.linspace(-0.3, 0.3, 61)
    current = model.output_current(v, 5e-9, 1.75, 0.0336)
    assert np.allclose(current, -current[::-1], rtol=0, atol=1e-20)
    assert current[-1] > 0 and np.all(np.abs(current) < 10e-9)


def test_output_current_slope_is_eq_2_7():
    n, temp, k, drain = 1.3, 27, 1.75, 10e-9
    slope = n * model.thermal_voltage(temp)
    step = 1e-6
    gm = (model.output_current(step, drain, k, slope)
          - model.output_current(-step, drain, k, slope)) / (2 * step)
    assert gm == near(model.pair_gm(drain, k, n, temp), 1e-6)


@pytest.mark.parametrize("k, limit", [(0.0, 0.80), (1.0, 1.19), (2.0, 1.93), (3.0, 2.82),
                                      (3.4, 3.15), (4.0, 1.27)])
def test_linear_range_against_thesis_table_2_2(k, limit):
    assert model.linear_range(k, 1.0) == pytest.approx(limit, abs=0.011)


def test_linear_range_scales_with_slope():
    assert model.linear_range(2.5, 0.2) == near(0.2 * model.linear_range(2.5, 1.0),
                                                         rel=1e-6)


# ------------------------------------------------------------------------------
# Noise and offset
# ------------------------------------------------------------------------------

def test_thermal_noise_by_hand():
    # 2 (2 n k T)^2 (k + 4)^2 / 16 / (q I_B), n = 1.4, k = 3.4, 706 pA
    assert model.noise_density(706e-12, 3.4, 1.4, 27) == near(8.14734e-12, 1e-5)


def test_thermal_noise_is_output_noise_over_gm_squared():
    # eq. A.19a: 2 * 4 k T I_B / phi_t over gm^2
    drain, k, n, temp = 5e-9, 1.75, 1.3, 27
    gm = model.pair_gm(drain, k, n, temp)
    kt = model.BOLTZMANN * (temp + model.KELVIN)
    expected = 2 * 4 * kt * drain / model.thermal_voltage(temp) / gm ** 2
    assert model.noise_density(drain, k, n, temp) == near(expected, 1e-9)


def test_flicker_corner_of_the_thesis_example():
    # Table 5.6 and eq. A.22: 15.5 Hz at I_B = 700 pA
    drain = 700e-12
    thermal = model.noise_density(drain, 3.4, 1.4, 27)

    def excess(f):
        flicker = (f, 2.6e11, 3.7e11, 32e-6 * 8e-6, 1.17e-3)
        return model.noise_density(drain, 3.4, 1.4, 27, flicker) - 2 * thermal

    assert optimize.brentq(excess, 0.1, 1e4) == pytest.approx(15.5, abs=0.05)


def test_offset_of_the_thesis_special_case():
    # eq. B.9, A_VT,p^2 = 3 A_VT,n^2: 2 A_n^2 / (8 W L) (k^2 + 4k + 16)
    avt_n = 8.346e-9
    sigma = model.offset_sigma_pair(avt_n, math.sqrt(3) * avt_n, 32e-12 * 8, 3.4)
    assert sigma == near(1.67327e-3, 1e-5)


def test_offset_of_device_groups_reduces_to_eq_2_18():
    avt_n, avt_p, area, k = 8.346e-9, 15.8e-9, 256e-12, 3.4
    gm = 100e-9
    r = model.reduction(k)
    terms = [(r * gm, avt_n, area), (gm, avt_p, 3 * area), ((1 - r) * gm, avt_n, area)]
    assert model.offset_sigma(terms, r * gm) == near(
        model.offset_sigma_pair(avt_n, avt_p, area, k), 1e-12)


def test_offset_of_one_group_by_hand():
    # sqrt(2) * 5.9 mV um / sqrt(64 um2) with unit weight
    assert model.offset_sigma([(1.0, 5.9e-9, 64e-12)], 1.0) == near(1.04298e-3,
                                                                             rel=1e-5)


# ------------------------------------------------------------------------------
# Biquad and cascade
# ------------------------------------------------------------------------------

SECTION = dict(gm1=89e-9, gm2=10e-9, gm3=10e-9, gm4=10e-9, c1=46.4e-12, c2=10e-12)


def test_section_laws_by_hand():
    item = model.Section(**SECTION)
    assert item.k == near(8.9, 1e-12)
    assert item.w0 == near(464.238, 1e-5)
    assert item.q == near(0.464238, 1e-5)
    assert abs(item.response(item.w0 / (2 * np.pi))) == near(8.9, 1e-9)


def test_section_w0_and_q_follow_unequal_transconductances():
    item = model.Section(**dict(SECTION, gm3=30e-9, c1=139.2e-12))
    assert item.w0 == near(464.238, 1e-5)
    assert item.q == near(0.464238, 1e-5)


def test_output_conductance_lowers_the_peak():
    item = model.Section(**SECTION, g_out=1e-9)
    assert abs(item.response(item.w0 / (2 * np.pi))) == near(8.09091, 1e-5)


def test_inner_pole_of_the_loop_raises_the_peak():
    # gm2 gm3 / (1 + s tau)^2 leaves a damping of gm4 - 2 gm2 gm3 tau / C1 at w0
    item = model.Section(**SECTION, tau2=10e-6, tau3=10e-6)
    peak = abs(item.response(item.w0 / (2 * np.pi)))
    assert peak == near(89 / (10 - 0.0431034), 1e-4)


def test_ideal_cascade_is_the_nominal_response():
    gains = model.band([model.ideal_section()] * 3)
    assert gains["gain_mid"] == near(response.GAIN_MID, 1e-4)
    assert gains["f_low_hz"] == pytest.approx(response.F_LOW_HZ, abs=0.01)
    assert gains["f_high_hz"] == pytest.approx(response.F_HIGH_HZ, abs=0.01)


def test_output_noise_refers_to_the_input_through_gm1():
    item = model.Section(**SECTION)
    f0 = item.w0 / (2 * np.pi)
    f = np.array([f0])
    density = model.output_noise([item], [(np.array([1e-26]), np.array([0.0]))], f)
    assert density[0] / abs(item.response(f0)) ** 2 == near(1.26246e-12, 1e-5)


def test_input_noise_grows_as_the_root_of_the_density():
    sections = [model.ideal_section()] * 3
    f = np.logspace(0, 3, 301)
    single = [(np.full_like(f, 1e-27), np.full_like(f, 1e-27))] * 3
    double = [(4 * out, 4 * internal) for out, internal in single]
    assert model.input_noise_rms(sections, double, f) == near(
        2 * model.input_noise_rms(sections, single, f), 1e-9)


# ------------------------------------------------------------------------------
# Comparator and threshold
# ------------------------------------------------------------------------------

def test_threshold_sigma_by_hand():
    assert model.threshold_sigma(6e-3, 1.6e-3, 0.022, 0.2) == near(0.0316912, 1e-5)


def test_comparator_trips_high_and_releases_low():
    comparator = model.Comparator(threshold=0.2, offset=0.01, hysteresis=0.015)
    levels = comparator.sense([0.0, 0.205, 0.211, 0.2, 0.196, 0.194])
    assert levels.tolist() == [False, False, True, True, True, False]


def test_comparator_hysteresis_rejects_chatter():
    comparator = model.Comparator(threshold=0.2, hysteresis=0.015)
    output = 0.2 + 0.01 * np.sin(np.linspace(0, 20 * np.pi, 400))
    levels = comparator.sense(output)
    assert np.count_nonzero(levels[1:] & ~levels[:-1]) == 1
    plain = model.Comparator(threshold=0.2).sense(output)
    assert np.array_equal(plain, output > 0.2)


# ------------------------------------------------------------------------------
# Loud failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value", [None, "abc", float("nan"), float("inf"), -1e-9, 0.0, True])
def test_garbled_transconductance_fails(value):
    with pytest.raises(model.ModelError, match="gm1"):
        model.Section(**dict(SECTION, gm1=value))


def test_missing_capacitance_fails():
    parameters = dict(SECTION)
    del parameters["c2"]
    with pytest.raises(TypeError):
        model.Section(**parameters)


def test_negative_conductance_fails():
    with pytest.raises(model.ModelError, match="g_out"):
        model.Section(**SECTION, g_out=-1e-9)


@pytest.mark.parametrize("call", [
    lambda: model.pair_gm(10e-9, 1.75, 0.9, 27),
    lambda: model.pair_gm(None, 1.75, 1.3, 27),
    lambda: model.pair_gm(10e-9, -1, 1.3, 27),
    lambda: model.kappa_w(1.0),
    lambda: model.well_pair_gm(3.4e-9, 2.5, 1.2, 27),
    lambda: model.thermal_voltage(-300),
    lambda: model.output_current(0.01, 5e-9, 1.75, "n phi_t"),
    lambda: model.offset_sigma([], 1e-9),
    lambda: model.offset_sigma([(1e-9, 5.9e-9, 0.0)], 1e-9),
    lambda: model.threshold_sigma(6e-3, float("nan"), 0.022, 0.2),
    lambda: model.Comparator(threshold=0.2, offset=float("nan")),
    lambda: model.cascade([], np.array([100.0])),
])
def test_bad_arguments_fail(call):
    with pytest.raises(model.ModelError):
        call()


def test_noise_spectra_must_match_the_sections():
    f = np.logspace(0, 3, 11)
    sections = [model.ideal_section()] * 2
    with pytest.raises(model.ModelError, match="2 sections"):
        model.output_noise(sections, [(np.ones_like(f), np.ones_like(f))], f)
    garbled = [(np.ones_like(f), np.full_like(f, np.nan))] * 2
    with pytest.raises(model.ModelError, match="garbled"):
        model.output_noise(sections, garbled, f)


# ------------------------------------------------------------------------------
# Netlist reading of the bench
# ------------------------------------------------------------------------------

NETLIST = """* section
.subckt bpf_section inp inn outp outn vcm ibf ibg ibw vdd vss
X1 intp intn sky130_fd_pr__cap_mim_m3_1 l=9.8 w=9.8
X2 intn intp sky130_fd_pr__cap_mim_m3_1 l=9.8 w=9.8
X3 intp vss sky130_fd_pr__cap_mim_m3_1 l=9.8 w=9.8
X4 outp outn sky130_fd_pr__cap_mim_m3_1 l=9.8 w=9.8
X5 vss vss sky130_fd_pr__cap_mim_m3_1 l=9.8 w=9.8
C1 intn ibf 2f
C2 intp outp 1f
.ends bpf_section
"""


def test_pair_capacitance_from_the_netlist():
    module = bench()
    _, body = module.opened_section(NETLIST)
    units, extracted = module.capacitors(body)
    unit = {(9.8, 9.8): 0.2e-12}
    c1, across, coupling = module.pair_capacitance(units, extracted, unit, ("intp", "intn"))
    assert across == near(0.4e-12)
    assert coupling == near(1e-15)
    assert c1 == near(2 * 0.4e-12 + (0.2e-12 + 2e-15) / 2)


def test_section_without_internal_pair_fails():
    module = bench()
    with pytest.raises(SystemExit, match="intp"):
        module.opened_section(NETLIST.replace("intp", "nodep"))
    with pytest.raises(SystemExit, match="no subcircuit"):
        module.opened_section(NETLIST.replace("bpf_section", "other"))


def test_garbled_capacitance_fails():
    module = bench()
    _, body = module.opened_section(NETLIST.replace("2f", "two"))
    with pytest.raises(SystemExit, match="two"):
        module.capacitors(body)
