# Command-line tests

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from rawwriter import write_raw
from synthetic import step_plots

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^[a-z0-9_]+ = -?[0-9]+(\.[0-9]+)?$")


def write_log(folder, text="Note: Dynamic gmin stepping completed\n"):
    (folder / "run.log").write_text(text)


def run_command(arguments, folder=None, temperature="27", log=True):
    if folder is not None and log:
        write_log(folder)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if temperature is not None:
        environment["SIGNOFF_TEMP"] = temperature
    return subprocess.run([sys.executable, "-m", "beckon_lux", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def assert_failed(result, text):
    print(result.stderr.strip())
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert len(result.stderr.strip().splitlines()) == 1
    assert text in result.stderr


def test_figures_from_the_run_folder(tmp_path):
    write_raw(tmp_path / "step_1n.raw", step_plots([400] * 4))
    result = run_command(["step_1n"], tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(FIGURE.match(line) for line in lines)
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["gain_mv_dec", "gain1_mv_dec", "gain2_mv_dec", "gain3_mv_dec", "gain4_mv_dec", "overshoot_pct", "gain_dev_pct"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(400, rel=1e-3)


def test_raw_option_reads_another_file(tmp_path):
    write_raw(tmp_path / "other.raw", step_plots([380] * 4), binary=False)
    write_log(tmp_path)
    result = run_command(["step_100n", "--raw", str(tmp_path / "other.raw")], temperature=None)
    assert result.returncode == 0, result.stderr
    assert "gain_mv_dec = 380" in result.stdout


def test_missing_file_fails(tmp_path):
    assert_failed(run_command(["step_1n"], tmp_path), "cannot read")


def test_missing_run_folder_fails():
    assert_failed(run_command(["step_1n"]), "SIGNOFF_DIR")


def test_unknown_bench_fails(tmp_path):
    assert_failed(run_command(["no_such_bench"], tmp_path), "unknown bench")


def test_truncated_file_fails(tmp_path):
    write_raw(tmp_path / "step_1n.raw", step_plots([400] * 4))
    blob = (tmp_path / "step_1n.raw").read_bytes()
    (tmp_path / "step_1n.raw").write_bytes(blob[:-1000])
    assert_failed(run_command(["step_1n"], tmp_path), "truncated")


def test_garbled_temperature_fails(tmp_path):
    write_raw(tmp_path / "step_1n.raw", step_plots([400] * 4))
    assert_failed(run_command(["step_1n"], tmp_path, temperature="warm"), "SIGNOFF_TEMP")


def test_measurement_failure_fails(tmp_path):
    plots = step_plots([400] * 4)
    del plots[0][1]["v(out2)"]
    write_raw(tmp_path / "step_1n.raw", plots)
    assert_failed(run_command(["step_1n"], tmp_path), "out2")


def test_missing_run_log_fails(tmp_path):
    write_raw(tmp_path / "step_1n.raw", step_plots([400] * 4))
    assert_failed(run_command(["step_1n"], tmp_path, log=False), "run log")


def test_transient_fallback_fails(tmp_path):
    write_raw(tmp_path / "step_1n.raw", step_plots([400] * 4))
    write_log(tmp_path, "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n")
    assert_failed(run_command(["step_1n"], tmp_path, log=False), "transient fallback")
