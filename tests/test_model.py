import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
EXAMPLE = CASES / "model_params_example.txt"
K_Q = 8.617333e-5
VCM = 0.3  # as the probe drives it

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")


def read_params(path):
    params = {}
    for line in path.read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if fields:
            params[fields[0]] = float(fields[1])
    return params


def held(p, celsius, code, since_amplify_ns):
    kelvin = celsius + 273.15
    dvbe = (p["nf"] * (1 + p["tnf"] * (celsius - p["tnom_c"])) * K_Q * kelvin
            * math.log(8 * p["ratio"] * (1 + p["ratio_tc"] * (celsius - 30))))
    gain = p["cin_ff"] / (p["cf_ff"] + p["cg_ff"] + p["cpar_ff"])
    drift_us = max(since_amplify_ns - 1500, 0) / 1000
    millivolts = (p["fixed_mv"] + p["step_mv"] * (code + 32) + p["pedestal_mv"] + p["offset_mv"]
                  + p["drift_mv_us"] * drift_us)
    return VCM + gain * dvbe + millivolts / 1000


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    build = tmp_path_factory.mktemp("model") / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), "-s", "model_probe_tb",
                    str(ROOT / "tests" / "model_probe_tb.sv"), str(ROOT / "rtl" / "oshtrim_model.sv"),
                    str(ROOT / "rtl" / "phasegen.sv")], check=True)
    return build


def simulate(probe, params):
    return subprocess.run(["vvp", "-n", str(probe), f"+params={params}"],
                          capture_output=True, text=True, timeout=60)


@pytest.fixture(scope="module")
def readings(probe):
    run = simulate(probe, EXAMPLE)
    assert run.returncode == 0, run.stdout + run.stderr
    values = {}
    for line in run.stdout.splitlines():
        if line.startswith("held "):
            _, code, vout, since = line.split()
            values[int(code)] = (float(vout), float(since))
    assert sorted(values) == [-32, 0, 31]
    return values


def test_held_output_follows_the_equations(readings):
    vout, since = readings[0]
    p = read_params(EXAMPLE)
    # VOUT trails the drifting target by the drift over one time constant
    lag = p["drift_mv_us"] * p["tau_ns"] * 1e-6
    assert vout == pytest.approx(held(p, 30.0, 0, since) - lag, abs=2e-6)


def test_trim_steps(readings):
    step = read_params(EXAMPLE)["step_mv"] / 1000
    assert readings[31][0] - readings[0][0] == pytest.approx(31 * step, abs=1e-7)
    assert readings[-32][0] - readings[0][0] == pytest.approx(-32 * step, abs=1e-7)


@pytest.mark.parametrize("name", ["garbled", "missing", "unknown", "twice", "absent"])
def test_bad_parameter_file_stops_the_model(probe, name):
    run = simulate(probe, CASES / f"model_params_{name}.txt")
    assert run.returncode != 0
    assert "FATAL" in run.stdout + run.stderr
    assert "held " not in run.stdout
