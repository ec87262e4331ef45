import math
from pathlib import Path

import numpy as np
import pytest

from analysis import model_params as mp

CASES = Path(__file__).parent / "cases"

PARAMETERS = dict(vdd=1.2, vcm=0.3, nf=1.018, tnf=1.5e-4, tnom_c=27.0, ratio=0.998,
                  ratio_tc=2e-5, cin_ff=4000.0, cf_ff=500.0, cg_ff=42.0, cpar_ff=10.0,
                  cfix_ff=18.0, fixed_mv=9.8, step_mv=0.4, pedestal_mv=1.0, offset_mv=0.05,
                  reset_offset_mv=0.5, tau_ns=180.0, slew_v_us=3.0, drift_mv_us=-0.02)


def test_kit_emission_reads_the_first_card():
    assert mp.kit_emission((CASES / "hbt_card.lib").read_text()) == (1.018, 0.00015, 27.0)


def test_kit_emission_without_the_card_fails():
    with pytest.raises(mp.ModelError):
        mp.kit_emission("* nokit\n.model other npn\n+ nf = 1\n")


def test_mirror_ratio_recovers_a_known_ratio_and_slope():
    dvbe = {t: mp.diode_difference(t, 1.018, 1.5e-4, 27.0, 0.99, 3e-5) for t in (-20.0, 30.0, 110.0)}
    ratio, tc = mp.mirror_ratio(dvbe, 1.018, 1.5e-4, 27.0)
    assert ratio == pytest.approx(0.99, abs=1e-6)
    assert tc == pytest.approx(3e-5, rel=0.02)


def test_mirror_ratio_refuses_a_dead_bias_and_a_lone_point():
    with pytest.raises(mp.ModelError):
        mp.mirror_ratio({-20.0: 0.046, 30.0: 0.0001}, 1.018, 1.5e-4, 27.0)
    with pytest.raises(mp.ModelError):
        mp.mirror_ratio({30.0: 0.0557}, 1.018, 1.5e-4, 27.0)
    with pytest.raises(mp.ModelError):
        mp.mirror_ratio({-20.0: float("nan"), 30.0: 0.0557}, 1.018, 1.5e-4, 27.0)


def test_diode_difference_near_the_ideal_at_thirty():
    ideal = mp.BOLTZMANN_OVER_Q * 303.15 * math.log(8.0)
    assert mp.diode_difference(30.0, 1.0, 0.0, 27.0, 1.0, 0.0) == pytest.approx(ideal, rel=1e-9)


def test_capacitors_of_the_extracted_core():
    core = mp.subcircuit((CASES / "core_extract.sp").read_text(), "core")
    assert mp.mim_devices(core, "x", "d") == [(18.2, 18.2), (18.2, 18.2)]
    assert sorted(mp.mim_devices(core, "X", "Y")) == [(5.29, 5.29), (18.2, 18.2)]
    assert mp.wire_capacitance(core, "x", "d") == pytest.approx(2e-14)
    assert mp.wire_capacitance(core, "x", "bfix") == 0.0


def test_missing_subcircuit_and_garbled_size_fail():
    with pytest.raises(mp.ModelError):
        mp.subcircuit("* empty\n", "core")
    with pytest.raises(mp.ModelError):
        mp.mim_devices("X1 x d cap_cmim l=18.2 w=18.2u\n", "x", "d")


def test_transfer_gain_and_intercept():
    gain, intercept = mp.transfer({75.0: 20.0 + 7.4 * 75.0, 0.0: 20.0, 45.0: 20.0 + 7.4 * 45.0})
    assert gain == pytest.approx(7.4)
    assert intercept == pytest.approx(20.0)
    with pytest.raises(mp.ModelError):
        mp.transfer({45.0: 1.0})
    with pytest.raises(mp.ModelError):
        mp.transfer({0.0: 20.0, 45.0: float("nan")})
    with pytest.raises(mp.ModelError):
        mp.transfer({0.0: 20.0, 45.0: 20.0 - 7.4 * 45.0})


def test_trim_step_in_either_order():
    assert mp.trim_step({31: 12.4, -32: -12.8, 0: 0.0}) == pytest.approx(0.4, abs=1e-3)
    assert mp.trim_step({-32: -12.8, 0: 0.0}) == pytest.approx(0.4)
    with pytest.raises(mp.ModelError):
        mp.trim_step({0: 0.0, 31: -12.4})


def synthetic_edge(tau_ns=150.0, slew=3.0, drift=-0.02, step=0.5):
    """Output that slews at slew V/us, then settles with tau_ns, then drifts."""
    times = np.arange(17.9e-6, 22.05e-6, 2e-9)
    values = np.full_like(times, 0.3)
    target = 0.3 + step
    edge = 18e-6
    knee = step - slew * 1e6 * tau_ns * 1e-9
    t_knee = edge + knee / (slew * 1e6)
    for n, t in enumerate(times):
        if t < edge:
            continue
        if t < t_knee:
            values[n] = 0.3 + slew * 1e6 * (t - edge)
        else:
            values[n] = target - (target - 0.3 - knee) * math.exp(-(t - t_knee) / (tau_ns * 1e-9))
        if t > 19.5e-6:
            values[n] += drift * 1e-3 * (t - 19.5e-6) * 1e6
    return times, values


def test_settling_recovers_slew_tau_and_drift():
    times, values = synthetic_edge(tau_ns=100.0)
    slew, tau, settle, drift = mp.settling(times, values, 18e-6, 19.5e-6, 21.98e-6)
    assert slew == pytest.approx(3.0, rel=0.05)
    assert tau == pytest.approx(100.0, rel=0.05)
    expected = (0.5 - 0.3) / 3.0 + 0.1 * math.log(0.3 / 0.25e-3)
    assert settle == pytest.approx(expected, rel=0.02)
    assert drift == pytest.approx(-0.02, rel=0.05)
    times, values = synthetic_edge(tau_ns=50.0, slew=1.5, drift=0.04)
    slew, tau, settle, drift = mp.settling(times, values, 18e-6, 19.5e-6, 21.98e-6)
    assert slew == pytest.approx(1.5, rel=0.05)
    assert tau == pytest.approx(50.0, rel=0.05)
    assert drift == pytest.approx(0.04, rel=0.05)


def test_settling_with_a_ringing_tail_matches_its_settling_time():
    times, values = synthetic_edge(tau_ns=50.0)
    tail = (times > 18.4e-6) & (times < 19.5e-6)
    values[tail] -= 0.6e-3 * np.exp(-(times[tail] - 18.4e-6) / 250e-9)
    slew, tau, settle, _ = mp.settling(times, values, 18e-6, 19.5e-6, 21.98e-6)
    assert settle == pytest.approx(0.4 + 0.25 * math.log(0.6 / 0.25), rel=0.03)
    assert tau > 50.0


def test_settling_refuses_short_or_garbled_waves():
    times, values = synthetic_edge()
    with pytest.raises(mp.ModelError):
        mp.settling(times[:600], values[:600], 18e-6, 19.5e-6, 21.98e-6)
    values[100] = float("nan")
    with pytest.raises(mp.ModelError):
        mp.settling(times, values, 18e-6, 19.5e-6, 21.98e-6)


def test_parameter_file_round_trip():
    text = mp.write_parameters(PARAMETERS, "tt", {"ratio": "diode bench"})
    assert mp.read_parameters(text) == pytest.approx(PARAMETERS)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("step_mv", "stepmv"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("tau_ns")),
    lambda text: text + "gain 7.4\n",
    lambda text: text + "vcm 0.3\n",
    lambda text: text.replace("slew_v_us 3", "slew_v_us three"),
])
def test_parameter_file_faults_fail(change):
    text = mp.write_parameters(PARAMETERS, "tt", {})
    with pytest.raises(mp.ModelError):
        mp.read_parameters(change(text))


def test_held_output_equation():
    dvbe = mp.diode_difference(30.0, 1.018, 1.5e-4, 27.0, 0.998, 2e-5)
    expected = 1000.0 * 4000.0 / 552.0 * dvbe + 9.8 + 0.4 * 32 + 1.0 + 0.05
    assert mp.held_mv(PARAMETERS, 30.0, 0) == pytest.approx(expected)
    assert mp.held_mv(PARAMETERS, 30.0, 31) - mp.held_mv(PARAMETERS, 30.0, 0) == pytest.approx(12.4)
    assert mp.held_mv(PARAMETERS, 30.0, -32) - mp.held_mv(PARAMETERS, 30.0, 0) == pytest.approx(-12.8)
