import importlib.util
import math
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
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    with pytest.raises(module.BenchError):
        module.environment()


def test_bench_pedestal_is_after_minus_before():
    module = bench()
    device = sheu.Device(sheu.Switch(beta=1e-3, gate_capacitance=1e-15, overlap=0.3e-15), 0.575)
    time = np.linspace(0, module.STOP, 3001)
    gate = np.clip(1.2 - 1e7 * (time - module.EDGE), 0.0, 1.2)
    hold = np.where(time < module.EDGE + 50e-9, 0.3, 0.3 - 80e-6)
    rate, simulated, computed, channel = module.compare(device, time, gate, hold, 1.2, 0.3)
    assert rate == pytest.approx(1e7, rel=1e-3)
    assert simulated == pytest.approx(-80e-6, rel=1e-6)
    assert computed < channel < 0

    with pytest.raises(module.BenchError):
        module.compare(device, time, np.clip(gate, 0.2, 1.2), hold, 1.2, 0.3)
