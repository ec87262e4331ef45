import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "doc" / "results"
PLOT_CASES = ROOT / "tests" / "cases" / "plots"


def run(script, *args):
    return subprocess.run([sys.executable, str(script), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


# Supply current collector
def write_idd_runs(folder, value="48.9871", skip=None):
    for corner in ("tt", "slow", "fast"):
        for temp in (-20, 30, 70, 110):
            stem = f"{corner}-{temp}"
            if stem == skip:
                continue
            (folder / f"{stem}.log").write_text(f"commit abc1234\nSIGNOFF ...\nexit 0\n")
            run_folder = folder / stem / "spec" / "chain" / f"{corner}_temp_{temp}.0"
            run_folder.mkdir(parents=True)
            idd = value if stem == "slow-70" else f"{40 + temp / 10:.3f}"
            (run_folder / "run.log").write_text(
                f"Doing analysis at TEMP = {temp:.6f} and TNOM = 27.000000\n"
                f"held_mv = 433.5\nidd_ua = {idd}\n")


def test_idd_table(tmp_path):
    write_idd_runs(tmp_path)
    output = tmp_path / "idd.csv"
    result = run(RESULTS / "collect_idd.py", tmp_path, output)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert "commit abc1234" in lines[0]
    assert lines[1] == "corner,temp_c,idd_ua"
    assert len(lines) == 14
    assert "slow,70,48.987" in lines
    assert "fast,-20,38.000" in lines


def test_idd_missing_run_fails(tmp_path):
    write_idd_runs(tmp_path, skip="fast-110")
    result = run(RESULTS / "collect_idd.py", tmp_path, tmp_path / "idd.csv")
    assert result.returncode == 1
    assert "fast-110.log is missing" in result.stderr
    assert not (tmp_path / "idd.csv").exists()


def test_idd_garbled_figure_fails(tmp_path):
    write_idd_runs(tmp_path, value="4x.9")
    result = run(RESULTS / "collect_idd.py", tmp_path, tmp_path / "idd.csv")
    assert result.returncode == 1
    assert "not a number" in result.stderr


def test_idd_wrong_temperature_fails(tmp_path):
    write_idd_runs(tmp_path)
    log = next((tmp_path / "tt-70").glob("**/run.log"))
    log.write_text(log.read_text().replace("TEMP = 70.0", "TEMP = 27.0"))
    result = run(RESULTS / "collect_idd.py", tmp_path, tmp_path / "idd.csv")
    assert result.returncode == 1
    assert "not 70 C" in result.stderr


# Settling curve
def write_settle_run(folder, tau=0.2e-6, rows=None):
    (folder / "settle.log").write_text("commit abc1234\nexit 0\n")
    run_folder = folder / "out" / "spec" / "settle" / "slow"
    run_folder.mkdir(parents=True)
    time = np.linspace(18e-6, 22e-6, 2001)
    vout = 0.663 - 0.36 * np.exp(-(time - 18e-6) / tau)
    final = 0.663 - 0.36 * np.exp(-3.98e-6 / tau)
    if rows is None:
        rows = [f" {t:.8e}  {v:.8e} " for t, v in zip(time, vout)]
    (run_folder / "settle_vout.txt").write_text("\n".join(rows) + "\n")
    (run_folder / "run.log").write_text(f"final               =  {final:.6e}\nsettle_us = 1.2\n")


def test_settle_curve_follows_the_record(tmp_path):
    write_settle_run(tmp_path)
    output = tmp_path / "settle.csv"
    result = run(RESULTS / "settle_curve.py", tmp_path / "settle.log", tmp_path / "out", output)
    assert result.returncode == 0, result.stderr
    lines = [line for line in output.read_text().splitlines() if not line.startswith("#")]
    assert lines[0] == "time_us,vout_minus_final_mv"
    values = dict(tuple(map(float, line.split(","))) for line in lines[1:])
    assert 100 <= len(values) <= 200
    assert values[0.0] == pytest.approx(-360.0, abs=0.1)
    assert values[1.0] == pytest.approx(-360.0 * np.exp(-5), rel=0.01)
    assert values[3.975] == pytest.approx(0.0, abs=0.01)


def test_settle_curve_truncated_record_fails(tmp_path):
    time = np.linspace(18e-6, 20e-6, 500)
    write_settle_run(tmp_path, rows=[f" {t:.8e}  0.66 " for t in time])
    result = run(RESULTS / "settle_curve.py", tmp_path / "settle.log", tmp_path / "out",
                 tmp_path / "settle.csv")
    assert result.returncode == 1
    assert "covers" in result.stderr


def test_settle_curve_garbled_record_fails(tmp_path):
    write_settle_run(tmp_path, rows=[" 1.8e-05  0.66 "] * 50 + [" 1.9e-05  nan-ish "])
    result = run(RESULTS / "settle_curve.py", tmp_path / "settle.log", tmp_path / "out",
                 tmp_path / "settle.csv")
    assert result.returncode == 1


def test_settle_curve_disagreeing_record_fails(tmp_path):
    write_settle_run(tmp_path)
    log = tmp_path / "out" / "spec" / "settle" / "slow" / "run.log"
    log.write_text("final               =  6.640000e-01\nsettle_us = 1.2\n")
    result = run(RESULTS / "settle_curve.py", tmp_path / "settle.log", tmp_path / "out",
                 tmp_path / "settle.csv")
    assert result.returncode == 1
    assert "the bench" in result.stderr


# Trim transfer
def test_trim_transfer_line(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("# model at tt\ngain 7.36\nstep_mv 0.4012\n")
    output = tmp_path / "transfer.csv"
    result = run(RESULTS / "trim_transfer.py", params, output)
    assert result.returncode == 0, result.stderr
    rows = output.read_text().splitlines()[2:]
    assert len(rows) == 64
    assert rows[0] == "-32,-12.8384"
    assert rows[-1] == "31,12.4372"


@pytest.mark.parametrize("text", [None, "step_mv 0.4x\n", "gain 7.36\n", "step_mv 4.0\n",
                                  "step_mv 0.4 mV\n"])
def test_trim_transfer_bad_parameters_fail(tmp_path, text):
    params = tmp_path / "params.txt"
    if text is not None:
        params.write_text(text)
    result = run(RESULTS / "trim_transfer.py", params, tmp_path / "transfer.csv")
    assert result.returncode == 1
    assert not (tmp_path / "transfer.csv").exists()


# Datasheet plots
def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_plots_from_complete_inputs(tmp_path):
    result = run(ROOT / "doc" / "plots.py", PLOT_CASES, tmp_path)
    assert result.returncode == 0, result.stderr
    pictures = sorted(tmp_path.glob("*.png"))
    assert [picture.name for picture in pictures] == [
        "curve_idd.png", "curve_noise.png", "curve_settle.png", "curve_temperature.png",
        "curve_trim.png"]
    for picture in pictures:
        assert png_size(picture) == (640, 400)


def test_plots_missing_input_fails_and_others_are_made(tmp_path):
    inputs = tmp_path / "inputs"
    shutil.copytree(PLOT_CASES, inputs)
    (inputs / "model_sweep_slow.csv").unlink()
    result = run(ROOT / "doc" / "plots.py", inputs, tmp_path)
    assert result.returncode == 1
    assert "model_sweep_slow.csv is missing" in result.stderr
    assert not (tmp_path / "curve_temperature.png").exists()
    assert (tmp_path / "curve_idd.png").exists()


@pytest.mark.parametrize("name, old, new", [
    ("idd_temperature.csv", "tt,30,", "tt,30,x"),
    ("noise_terms.csv", "sampled,0.4500", "sampled,0.9000"),
    ("trim_points.csv", "corner,temp_c,error_c", "corner,temp,error_c"),
    ("settle_slow.csv", "\n4.0,", "\n4.0,,"),
    ("trim_transfer.csv", "\n31,", "\n30,"),
])
def test_plots_garbled_input_fails(tmp_path, name, old, new):
    inputs = tmp_path / "inputs"
    shutil.copytree(PLOT_CASES, inputs)
    text = (inputs / name).read_text()
    assert old in text
    (inputs / name).write_text(text.replace(old, new, 1))
    result = run(ROOT / "doc" / "plots.py", inputs, tmp_path)
    assert result.returncode == 1
    assert name in result.stderr


# Tables from a CI run
def write_ci_run(spec, skip=None):
    for corner in ("tt", "slow", "fast"):
        folder = spec / "trim" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            "reading_30c_mv = 433.5\ncode = 3\nerror_m20_c = 0.98\nerror_30_c = 0.08\n"
            "error_110_c = 0.27\n")
    noise = spec / "noise" / "tt"
    noise.mkdir(parents=True)
    (noise / "post.log").write_text(
        "reset_mv = 0.3\ndiode_mv = 0.25\nvcm_mv = 0.1\nhold_mv = 0.2\nsampled_mv = 0.45\n")
    for sample in range(1, 31):
        if sample == skip:
            continue
        folder = spec / "step" / f"slow_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(
            f"step_m32_mv = {0.399 + sample * 1e-5:.6f}\nstep_p31_mv = {0.401 - sample * 1e-5:.6f}\n")


def test_ci_tables(tmp_path):
    write_ci_run(tmp_path / "ci" / "spec")
    result = run(RESULTS / "from_ci.py", tmp_path / "ci", "abc1234", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "fast,-20,0.9800" in (tmp_path / "trim_points.csv").read_text()
    assert "sampled,0.4500" in (tmp_path / "noise_terms.csv").read_text()
    steps = (tmp_path / "step_points.csv").read_text().splitlines()
    assert "commit abc1234" in steps[1]
    assert steps[3:] == ["-32,0.39901,0.39930", "31,0.40070,0.40099"]


def test_ci_tables_missing_sample_fails(tmp_path):
    write_ci_run(tmp_path / "ci" / "spec", skip=17)
    result = run(RESULTS / "from_ci.py", tmp_path / "ci", "abc1234", tmp_path)
    assert result.returncode == 1
    assert "slow_sample_17" in result.stderr
    assert not (tmp_path / "trim_points.csv").exists()
