import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from analysis import sheu

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

SWITCH = sheu.Switch(beta=1e-3, gate_capacitance=2e-15)
OVERDRIVE = 0.5
CHANNEL = 2e-15 * 0.5
SLOW = 1e4
FAST = 1e12


def bench():
    spec = importlib.util.spec_from_file_location("sheu_bench", ROOT / "benches" / "sheu.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Equation 10

def test_stiff_source_known_answer():
    # sqrt(pi 0.05) * 1e-3 * erf(sqrt(5)/2)
    assert sheu.stiff_source(SWITCH, OVERDRIVE, 1e8, 1e-12) == pytest.approx(-3.5121e-4, rel=1e-3)


def test_stiff_source_fast_gives_half_the_charge():
    v_load = sheu.stiff_source(SWITCH, OVERDRIVE, FAST, 1e-12)
    assert v_load < 0
    assert sheu.load_fraction(SWITCH, OVERDRIVE, v_load, 1e-12) == pytest.approx(0.5, abs=0.005)


def test_stiff_source_slow_scales_with_root_of_rate():
    slow = sheu.stiff_source(SWITCH, OVERDRIVE, SLOW, 1e-12)
    assert sheu.stiff_source(SWITCH, OVERDRIVE, 4 * SLOW, 1e-12) / slow == pytest.approx(2, rel=1e-6)
    assert slow == pytest.approx(-math.sqrt(math.pi * SLOW * 1e-12 / 2e-3) * 1e-3, rel=1e-6)


# Equation 17

def test_charge_sharing_known_answer():
    v_load, v_source = sheu.charge_sharing(SWITCH, OVERDRIVE, 1e8, 1e-12, 3e-12)
    assert v_load == pytest.approx(-4.0997e-4, rel=1e-3)
    assert v_source == pytest.approx(-1.9668e-4, rel=1e-3)


def test_charge_sharing_keeps_the_whole_channel_charge():
    v_load, v_source = sheu.charge_sharing(SWITCH, OVERDRIVE, 1e8, 1e-12, 3e-12)
    assert 1e-12 * v_load + 3e-12 * v_source == pytest.approx(-CHANNEL, rel=1e-9)


@pytest.mark.parametrize("rate", [SLOW, 1e8, FAST])
def test_equal_capacitances_split_evenly(rate):
    v_load, v_source = sheu.charge_sharing(SWITCH, OVERDRIVE, rate, 2e-12, 2e-12)
    assert v_load == pytest.approx(v_source, rel=1e-12)
    assert sheu.load_fraction(SWITCH, OVERDRIVE, v_load, 2e-12) == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("load, source", [(1e-12, 10e-12), (10e-12, 1e-12)])
def test_fast_fall_gives_half_whatever_the_ratio(load, source):
    v_load, _ = sheu.charge_sharing(SWITCH, OVERDRIVE, FAST, load, source)
    assert sheu.load_fraction(SWITCH, OVERDRIVE, v_load, load) == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("load, source, expected", [(1e-12, 10e-12, 1 / 11), (10e-12, 1e-12, 10 / 11)])
def test_slow_fall_sends_most_to_the_larger(load, source, expected):
    v_load, v_source = sheu.charge_sharing(SWITCH, OVERDRIVE, SLOW, load, source)
    fraction = sheu.load_fraction(SWITCH, OVERDRIVE, v_load, load)
    assert fraction == pytest.approx(expected, abs=0.015)
    assert (load * v_load < source * v_source) == (load > source)


# Equations 7, 8 and 13

@pytest.mark.parametrize("rate", [SLOW, 1e8, FAST])
@pytest.mark.parametrize("load, source", [(1e-12, 3e-12), (3e-12, 1e-12)])
def test_general_without_resistor_matches_equation_17(rate, load, source):
    expected = sheu.charge_sharing(SWITCH, OVERDRIVE, rate, load, source)
    assert sheu.general(SWITCH, OVERDRIVE, rate, load, source, math.inf) == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("rate", [1e6, 1e8, 1e10])
def test_general_with_stiff_source_matches_equation_10(rate):
    v_load, v_source = sheu.general(SWITCH, OVERDRIVE, rate, 1e-12, 1e-6, 1.0)
    assert v_load == pytest.approx(sheu.stiff_source(SWITCH, OVERDRIVE, rate, 1e-12), rel=1e-4)
    assert abs(v_source) < 1e-6


@pytest.mark.parametrize("rate", [1e6, 1e8, 1e10])
@pytest.mark.parametrize("resistance", [1e3, 1e5])
def test_general_without_source_capacitance_matches_equation_13(rate, resistance):
    v_load, _ = sheu.general(SWITCH, OVERDRIVE, rate, 1e-12, 0.0, resistance)
    assert v_load == pytest.approx(sheu.no_source_capacitance(SWITCH, OVERDRIVE, rate, 1e-12, resistance),
                                   rel=1e-6)


def test_equation_13_limits():
    # a small resistor is a stiff source, a large one sends nearly everything to the load
    small = sheu.no_source_capacitance(SWITCH, OVERDRIVE, 1e6, 1e-12, 1.0)
    assert small == pytest.approx(sheu.stiff_source(SWITCH, OVERDRIVE, 1e6, 1e-12), rel=1e-3)
    large = sheu.no_source_capacitance(SWITCH, OVERDRIVE, 1e6, 1e-12, 1e7)
    assert sheu.load_fraction(SWITCH, OVERDRIVE, large, 1e-12) > 0.95


def test_source_resistance_drains_the_charge():
    # slow fall into C_S = C_L: without a resistor half stays on the load, with 1 kOhm almost none
    shared, _ = sheu.general(SWITCH, OVERDRIVE, 1e6, 1e-12, 1e-12, math.inf)
    drained, _ = sheu.general(SWITCH, OVERDRIVE, 1e6, 1e-12, 1e-12, 1e3)
    assert sheu.load_fraction(SWITCH, OVERDRIVE, shared, 1e-12) == pytest.approx(0.5, abs=1e-3)
    assert sheu.load_fraction(SWITCH, OVERDRIVE, drained, 1e-12) < 0.1


def test_branch_limits():
    rate = 1e8
    merged = sheu.general(SWITCH, OVERDRIVE, rate, 1.5e-12, 1e-12, 3e3)
    short = sheu.general(SWITCH, OVERDRIVE, rate, 0.5e-12, 1e-12, 3e3, sheu.Branch(1e-12, 0.0))
    assert short == pytest.approx(merged, rel=1e-9)

    # a branch far slower than the fall takes its share only afterwards
    alone, _ = sheu.general(SWITCH, OVERDRIVE, rate, 0.5e-12, 1e-12, 3e3)
    slow_branch, _ = sheu.general(SWITCH, OVERDRIVE, rate, 0.5e-12, 1e-12, 3e3, sheu.Branch(1e-12, 1e12))
    assert slow_branch == pytest.approx(alone * 0.5 / 1.5, rel=1e-4)


def test_pedestal_adds_the_overlap_below_threshold():
    switch = sheu.Switch(beta=1e-3, gate_capacitance=2e-15, overlap=0.3e-15)
    channel, _ = sheu.general(switch, 0.3, 1e7, 1e-12, 1e-12, 3e3)
    total = sheu.pedestal(switch, 1.2, 0.3, 0.6, 0.0, 1e7, 1e-12, 1e-12, 3e3)
    assert total - channel == pytest.approx(-0.3e-15 * 0.9 / (1e-12 + 0.3e-15), rel=1e-9)
    assert total < channel < 0


# Parameters from simulation

def test_fall_rate_of_a_ramp():
    data = np.loadtxt(CASES / "sheu_gate_ramp.txt")
    assert sheu.fall_rate(data[:, 0], data[:, 1], 0.875, 1.2) == pytest.approx(1e7, rel=1e-6)


def test_fall_rate_rejects_a_gate_that_never_falls():
    data = np.loadtxt(CASES / "sheu_gate_ramp.txt")
    with pytest.raises(ValueError):
        sheu.fall_rate(data[:50, 0], data[:50, 1], 0.875, 1.2)
    with pytest.raises(ValueError):
        sheu.fall_rate(data[:, 0], data[:, 1], 1.2, 0.875)
    with pytest.raises(ValueError):
        sheu.fall_rate(data[::-1, 0], data[:, 1], 0.875, 1.2)


def synthetic_sweeps(beta=8e-4, threshold=0.55, channel=0.6e-15, overlap=0.2e-15):
    vgs = np.linspace(-0.3, 0.9, 241)
    conductance = beta * np.maximum(vgs - threshold, 0.0)
    on = (vgs > threshold).astype(float)
    side = overlap + channel / 2 * on
    return vgs, conductance, vgs, side, side.copy()


def test_extract_recovers_the_device():
    device = sheu.extract(*synthetic_sweeps(), on=0.9)
    assert device.switch.beta == pytest.approx(8e-4, rel=1e-3)
    assert device.threshold == pytest.approx(0.55, abs=1e-3)
    assert device.switch.gate_capacitance == pytest.approx(1.0e-15, rel=0.02)
    assert device.switch.overlap == pytest.approx(0.2e-15, rel=0.02)


@pytest.mark.parametrize("damage", ["short", "nan", "flat", "order"])
def test_extract_rejects_garbled_sweeps(damage):
    vgs, conductance, cap_vgs, cgd, cgs = synthetic_sweeps()
    if damage == "short":
        conductance = conductance[:-1]
    elif damage == "nan":
        cgd[10] = math.nan
    elif damage == "flat":
        conductance = np.zeros_like(conductance)
    else:
        vgs = vgs[::-1]
    with pytest.raises(ValueError):
        sheu.extract(vgs, conductance, cap_vgs, cgd, cgs, on=0.9)


def test_percent_error_sign_and_size():
    assert sheu.percent_error(-110e-6, -100e-6) == pytest.approx(10.0)
    assert sheu.percent_error(-100e-6, -110e-6) == pytest.approx(-9.0909, rel=1e-4)
    assert sheu.percent_error(-50e-6, -100e-6) == pytest.approx(-50.0)
    with pytest.raises(ValueError):
        sheu.percent_error(-1e-6, 0.0)
    with pytest.raises(ValueError):
        sheu.percent_error(math.nan, -1e-6)


# Bad input

@pytest.mark.parametrize("value", [0.0, -1e-12, math.nan, math.inf, None, "1p", True])
def test_bad_capacitance_fails(value):
    with pytest.raises(ValueError):
        sheu.stiff_source(SWITCH, OVERDRIVE, 1e8, value)
    with pytest.raises(ValueError):
        sheu.charge_sharing(SWITCH, OVERDRIVE, 1e8, 1e-12, value)
    with pytest.raises(ValueError):
        sheu.general(SWITCH, OVERDRIVE, 1e8, value, 1e-12, 1e3)


@pytest.mark.parametrize("field", ["beta", "gate_capacitance"])
@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, None, "big"])
def test_bad_switch_fails(field, value):
    values = {"beta": 1e-3, "gate_capacitance": 1e-15, field: value}
    with pytest.raises(ValueError):
        sheu.Switch(**values)


def test_bad_general_arguments_fail():
    with pytest.raises(ValueError):
        sheu.general(SWITCH, OVERDRIVE, 1e8, 1e-12, 0.0, math.inf)
    with pytest.raises(ValueError):
        sheu.general(SWITCH, -0.1, 1e8, 1e-12, 1e-12, 1e3)
    with pytest.raises(ValueError):
        sheu.general(SWITCH, OVERDRIVE, 1e8, 1e-12, 1e-12, 0.0)
    with pytest.raises(ValueError):
        sheu.general(SWITCH, OVERDRIVE, 1e8, 1e-12, 1e-12, 1e3, branch=(1e-12, 1e3))
    with pytest.raises(ValueError):
        sheu.Branch(-1e-12, 1e3)
    with pytest.raises(ValueError):
        sheu.pedestal(SWITCH, 1.2, 0.3, math.nan, 0.0, 1e8, 1e-12, 1e-12, 1e3)


# Bench

def test_bench_rejects_a_truncated_waveform():
    module = bench()
    with pytest.raises(module.BenchError):
        module.waves(CASES / "sheu_wave_truncated.txt")


def test_bench_rejects_a_garbled_waveform():
    module = bench()
    with pytest.raises(module.BenchError):
        module.waves(CASES / "sheu_wave_garbled.txt")
    with pytest.raises(module.BenchError):
        module.waves(CASES / "no_such_wave.txt")


def test_bench_without_environment_fails_and_prints_no_figure(monkeypatch, capsys):
    module = bench()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert module.main() == 1
    assert " = " not in capsys.readouterr().out


def test_bench_rejects_a_garbled_supply(monkeypatch, tmp_path):
    module = bench()
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "30")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    with pytest.raises(module.BenchError):
        module.environment()
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(module.BenchError):
        module.environment()
    monkeypatch.setenv("SIGNOFF_TEMP", "30")
    assert module.environment()[3:] == (1.2, 0.3, 30.0)


def synthetic_fall(module, step=-80e-6, drift=3.0):
    """Gate falling at 10 V/us from the edge; X steps by `step` and then drifts at `drift` V/s."""
    time = np.linspace(0, module.STOP, 16001)
    gate = np.clip(1.2 - 1e7 * (time - module.EDGE), 0.0, 1.2)
    low = module.EDGE + 0.12e-6
    hold = 0.3 + np.where(time < module.EDGE + 50e-9, 0.0, step) + drift * np.clip(time - low, 0, None)
    return time, gate, hold


def test_bench_held_step_takes_out_the_drift():
    module = bench()
    time, gate, hold = synthetic_fall(module)
    step, drift = module.held_step(time, gate, hold, 1.2)
    assert step == pytest.approx(-80e-6, abs=0.2e-6)
    assert drift == pytest.approx(3.0, rel=1e-3)

    # read at the end without the correction, the drift would add 4 uV to the step
    plain = float(hold[-1] - hold[0])
    assert abs(plain - step) > 3e-6


def test_bench_held_step_sign_follows_the_wave():
    module = bench()
    time, gate, hold = synthetic_fall(module, step=+40e-6, drift=-5.0)
    step, drift = module.held_step(time, gate, hold, 1.2)
    assert step == pytest.approx(40e-6, abs=0.2e-6)
    assert drift == pytest.approx(-5.0, rel=1e-3)


def test_bench_held_step_needs_a_full_swing():
    module = bench()
    time, gate, hold = synthetic_fall(module)
    with pytest.raises(module.BenchError):
        module.held_step(time, np.clip(gate, 0.2, 1.2), hold, 1.2)
    with pytest.raises(module.BenchError):
        module.held_step(time, gate * 0.9, hold, 1.2)


def test_bench_copies_the_cores_own_reset_switch():
    module = bench()
    text = module.core_copy(0.25)
    assert text.startswith(".subckt core_sheu ") and text.split("\n")[0].endswith(" X")
    assert re.search(r"^Xdrst .* fall=0.25$", text, re.M)
    assert re.search(r"^Xsrst X GRST SRSTO VSS sg13_lv_nmos ", text, re.M)
    assert "Vsrst SRSTO VOUT 0" in text
    assert text.rstrip().endswith(".ends core_sheu")


def test_bench_refuses_a_core_it_cannot_read(tmp_path):
    module = bench()
    core = (ROOT / "spice" / "core.spice").read_text()
    wider = tmp_path / "wider.spice"
    wider.write_text(core.replace("Xsrst X GRST VOUT VSS sg13_lv_nmos w=0.5u", "Xsrst X GRST VOUT VSS sg13_lv_nmos w=1u"))
    with pytest.raises(module.BenchError):
        module.core_copy(1, wider)
    missing = tmp_path / "no_driver.spice"
    missing.write_text(re.sub(r"^Xdrst .*$", "", core, flags=re.M))
    with pytest.raises(module.BenchError):
        module.core_copy(1, missing)
    with pytest.raises(module.BenchError):
        module.core_copy(1, tmp_path / "absent.spice")


def test_bench_rejects_garbled_ac_data(tmp_path):
    module = bench()
    short = tmp_path / "short.txt"
    short.write_text("1e4 1 0 0 0 0 0\n" * 20)
    with pytest.raises(module.BenchError):
        module.read_ac(short)
    wrong = tmp_path / "wrong.txt"
    wrong.write_text("1e4 1 0 0 0\n" * 200)
    with pytest.raises(module.BenchError):
        module.read_ac(wrong)
    with pytest.raises(module.BenchError):
        module.read_ac(tmp_path / "absent.txt")


# The whole fall, through threshold

DEVICE = sheu.Switch(beta=1e-3, gate_capacitance=1e-15, overlap=0.3e-15)


def test_full_fall_with_a_steep_switch_is_the_piecewise_result():
    steep = sheu.full_fall(DEVICE, 1.2, 0.0, 0.3, 0.575, 1.3, 1e-5, 1e7, 1e-12, 1e-12, 3e3)
    piecewise = sheu.pedestal(DEVICE, 1.2, 0.3, 0.575, 0.0, 1e7, 1e-12, 1e-12, 3e3)
    assert steep == pytest.approx(piecewise, rel=2e-3)


def test_full_fall_weak_inversion_drains_a_slow_fall():
    # a slow gate leaves the switch conducting below threshold, so less stays on the load
    thermal = 0.026
    slow = [sheu.full_fall(DEVICE, 1.2, 0.0, 0.3, 0.575, 1.4, t, 1e6, 1e-12, 1e-12, 3e3) for t in (1e-5, thermal)]
    fast = [sheu.full_fall(DEVICE, 1.2, 0.0, 0.3, 0.575, 1.4, t, 1e10, 1e-12, 1e-12, 3e3) for t in (1e-5, thermal)]
    assert slow[0] < slow[1] < 0
    assert fast[1] == pytest.approx(fast[0], rel=0.05)


def test_full_fall_loop_pulls_the_holding_node_back():
    alone = sheu.full_fall(DEVICE, 1.2, 0.0, 0.3, 0.575, 1.4, 0.026, 2e6, 1e-12, 1.5e-12, 4e3)
    held = sheu.full_fall(DEVICE, 1.2, 0.0, 0.3, 0.575, 1.4, 0.026, 2e6, 1e-12, 1.5e-12, 4e3, loop=2 * math.pi * 1e6)
    assert alone < held < 0


def test_full_fall_branch_with_no_time_constant_adds_to_the_load():
    merged = sheu.full_fall(DEVICE, 1.2, 0.0, 0.3, 0.575, 1.4, 0.026, 1e8, 1.5e-12, 1e-12, 3e3)
    split = sheu.full_fall(DEVICE, 1.2, 0.0, 0.3, 0.575, 1.4, 0.026, 1e8, 0.5e-12, 1e-12, 3e3,
                           [sheu.Branch(1e-12, 1e-3)])
    assert split == pytest.approx(merged, rel=1e-3)


@pytest.mark.parametrize("change", [{"high": 0.0}, {"slope": -1.4}, {"thermal": math.nan}, {"loop": -1.0},
                                    {"branches": [(1e-12, 3e3)]}, {"branches": [sheu.Branch(1e-12, 0.0)]}])
def test_full_fall_rejects_bad_arguments(change):
    arguments = dict(high=1.2, low=0.0, level=0.3, threshold=0.575, slope=1.4, thermal=0.026, fall_rate=1e7,
                     load=1e-12, source=1e-12, resistance=3e3)
    arguments.update(change)
    with pytest.raises(ValueError):
        sheu.full_fall(DEVICE, **arguments)


def weak_sweep(factor, thermal=0.026):
    vgs = np.linspace(0.0, 0.9, 181)
    return vgs, 1e-4 * np.exp((vgs - 0.55) / (factor * thermal))


def test_slope_factor_known_answer():
    assert sheu.slope_factor(*weak_sweep(1.4), 0.55, 0.026) == pytest.approx(1.4, rel=1e-6)
    assert sheu.slope_factor(*weak_sweep(2.8), 0.55, 0.026) == pytest.approx(2.8, rel=1e-6)


@pytest.mark.parametrize("damage", ["nan", "short", "falling", "zero"])
def test_slope_factor_rejects_garbled_sweeps(damage):
    vgs, conductance = weak_sweep(1.4)
    if damage == "nan":
        vgs[50] = math.nan
    elif damage == "short":
        vgs, conductance = vgs[::40], conductance[::40]
    elif damage == "falling":
        conductance = conductance[::-1]
    else:
        conductance = np.zeros_like(conductance)
    with pytest.raises(ValueError):
        sheu.slope_factor(vgs, conductance, 0.55, 0.026)


# Environment from an AC run

FREQUENCY = np.logspace(4, 9, 101)
OMEGA = 2 * np.pi * FREQUENCY


def network_load(direct=0.35e-12, branches=((4e-12, 3.4e3), (0.5e-12, 3e3))):
    y = 1j * OMEGA * direct
    for c, r in branches:
        y = y + 1j * OMEGA * c / (1 + 1j * OMEGA * c * r)
    return y


def network_source(resistance=4.4e3, capacitance=1.4e-12, loop=2 * np.pi * 1e6):
    own = 1 / resistance + 1j * OMEGA * capacitance
    transfer = -(loop / (1j * OMEGA)) / resistance
    return own, transfer


def injections(switch=3e-4):
    """Node voltages and switch current for unit injections into a known network."""
    y_load = network_load()
    y_source, y_transfer = network_source()
    at = []
    for current in ([1, 0], [0, 1]):
        v = []
        for k in range(len(FREQUENCY)):
            total = np.array([[y_load[k] + switch, -switch], [y_transfer[k] - switch, y_source[k] + switch]])
            v.append(np.linalg.solve(total, np.array(current, dtype=complex)))
        v = np.array(v)
        at.append((v[:, 0], v[:, 1], switch * (v[:, 0] - v[:, 1])))
    return at


def test_two_port_recovers_the_surroundings():
    at_load, at_source = injections()
    matrix = sheu.two_port(at_load, at_source)
    y_source, y_transfer = network_source()
    assert np.allclose(matrix[:, 0, 0], network_load(), rtol=1e-9)
    assert np.allclose(matrix[:, 1, 1], y_source, rtol=1e-9)
    assert np.allclose(matrix[:, 1, 0], y_transfer, rtol=1e-9)
    assert np.allclose(matrix[:, 0, 1], 0, atol=1e-12)

    # the injections swapped describe another network
    swapped = sheu.two_port(at_source, at_load)
    assert not np.allclose(swapped[:, 0, 0], network_load(), rtol=0.1)


def test_two_port_rejects_garbled_runs():
    at_load, at_source = injections()
    with pytest.raises(ValueError):
        sheu.two_port(at_load[:2], at_source)
    with pytest.raises(ValueError):
        sheu.two_port((at_load[0][:-1], at_load[1], at_load[2]), at_source)
    broken = at_load[0].copy()
    broken[3] = np.nan
    with pytest.raises(ValueError):
        sheu.two_port((broken, at_load[1], at_load[2]), at_source)


def test_fit_load_known_network():
    direct, branches = sheu.fit_load(FREQUENCY, network_load())
    assert direct == pytest.approx(0.35e-12, rel=1e-3)
    assert [b.capacitance for b in branches] == pytest.approx([4e-12, 0.5e-12], rel=1e-3)
    assert [b.resistance for b in branches] == pytest.approx([3.4e3, 3e3], rel=1e-3)


def test_fit_load_follows_a_factor_of_two():
    direct, branches = sheu.fit_load(FREQUENCY, 2 * network_load())
    assert direct == pytest.approx(0.7e-12, rel=1e-3)
    assert branches[0].capacitance == pytest.approx(8e-12, rel=1e-3)
    assert branches[0].resistance == pytest.approx(1.7e3, rel=1e-3)


def test_fit_load_refuses_what_it_cannot_describe():
    with pytest.raises(ValueError):
        sheu.fit_load(FREQUENCY, np.full(len(FREQUENCY), 1e-3 + 0j))
    # an inductive tail is not capacitors behind resistors
    with pytest.raises(ValueError):
        sheu.fit_load(FREQUENCY, network_load() + 1 / (1j * OMEGA * 1e-6))
    broken = network_load()
    broken[7] = np.nan
    with pytest.raises(ValueError):
        sheu.fit_load(FREQUENCY, broken)
    with pytest.raises(ValueError):
        sheu.fit_load(FREQUENCY[::-1], network_load())


def test_fit_source_known_network():
    resistance, capacitance, loop = sheu.fit_source(FREQUENCY, *network_source(), 10e6, 0.3e6)
    assert resistance == pytest.approx(4.4e3, rel=1e-3)
    assert capacitance == pytest.approx(1.4e-12, rel=1e-3)
    assert loop == pytest.approx(2 * np.pi * 1e6, rel=1e-3)

    resistance, capacitance, loop = sheu.fit_source(FREQUENCY, *network_source(2.2e3, 2.8e-12, 4 * np.pi * 1e6),
                                                    10e6, 0.3e6)
    assert (resistance, capacitance, loop) == pytest.approx((2.2e3, 2.8e-12, 4 * np.pi * 1e6), rel=1e-3)


def test_fit_source_rejects_bad_data():
    own, transfer = network_source()
    with pytest.raises(ValueError):
        sheu.fit_source(FREQUENCY, own, transfer, 10e9, 0.3e6)
    with pytest.raises(ValueError):
        sheu.fit_source(FREQUENCY, -own, transfer, 10e6, 0.3e6)
    with pytest.raises(ValueError):
        sheu.fit_source(FREQUENCY[:-1], own, transfer, 10e6, 0.3e6)
