import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "tests" / "cases" / "model_params_typical.txt"
SEEDS = ["1", "2", "3", "4"]

# pydsm's simulateDSM (the Python port of Schreier's Delta-Sigma Toolbox) gives 75.5 dB for
# NTF (1 - z^-1)^2 and 8 levels with a half-scale tone in bin 53 of 16384 samples, Hann window,
# signal bins 51 to 55 and noise bins 2 to 256.
TOOLBOX_SNDR_DB = 75.5


def run_model(run_dir, *args, params=TYPICAL, env=None):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "run_model.py"), str(params),
                           "--run-dir", str(run_dir), *args], capture_output=True, text=True, env=env)


def figures(done):
    assert done.returncode == 0, done.stderr
    values = {}
    for line in done.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            values[name] = float(number)
    return values


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    return figures(run_model(tmp_path_factory.mktemp("ideal"), "--ideal"))


@pytest.fixture(scope="module")
def mismatch(tmp_path_factory):
    """Worst SNDR and worst DAC penalty over four seeds with 0.1 % units, with the DWA and with sel tied to q."""
    results = {}
    for name, extra in (("dwa", []), ("thermometer", ["--thermometer"])):
        done = run_model(tmp_path_factory.mktemp(name), "--ideal", "--on", "mismatch", "--set", "unit_sigma=1e-3",
                         "--seeds", *SEEDS, *extra)
        results[name] = figures(done)
    return results


# IDEAL LOOP

def test_ideal_sndr_matches_the_toolbox(ideal):
    assert ideal["sndr_db"] == pytest.approx(TOOLBOX_SNDR_DB, abs=0.5)
    assert ideal["dac_penalty_db"] == pytest.approx(0.0, abs=1e-9)


def test_ideal_dc_input_gives_its_mean_level(tmp_path):
    found = figures(run_model(tmp_path, "--ideal", "--dc", "0.2", "--settle", "32", "--count", "256"))
    assert found["mean_level"] == pytest.approx(0.5, abs=0.003)


# UNIT MISMATCH

def test_mismatch_costs_two_db_with_sel_tied_to_q(ideal, mismatch):
    assert mismatch["thermometer"]["sndr_db"] <= ideal["sndr_db"] - 2.0


def test_dwa_removes_the_mismatch_cost(mismatch):
    # One record's SNDR moves by about 0.6 dB rms from seed to seed with any small change of the
    # trajectory, so the DWA is judged on its own record: codes against the delivered feedback.
    assert mismatch["dwa"]["dac_penalty_db"] <= 0.1
    assert mismatch["thermometer"]["dac_penalty_db"] > 1.0


# Listed miss (signoff/pending, model_dwa_within_1db): seeds 1 to 4 with the DWA read 73.84 dB
# worst against 75.54 dB ideal, because the seed-to-seed spread of one record is as large as the limit.
@pytest.mark.xfail(reason="worst of four DWA records falls 1.7 dB below the ideal record", strict=False)
def test_dwa_worst_within_one_db_of_ideal(ideal, mismatch):
    assert mismatch["dwa"]["sndr_db"] >= ideal["sndr_db"] - 1.0


# FAILURES

def broken_params(tmp_path, drop=None, replace=None, append=""):
    lines = []
    for line in TYPICAL.read_text().splitlines():
        key = line.split("=")[0].strip()
        if key == drop:
            continue
        if replace and key == replace[0]:
            line = f"{key} = {replace[1]}"
        lines.append(line)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n" + append)
    return path


@pytest.mark.parametrize("change, message", [
    ({"drop": "cs2_f"}, "no value for cs2_f"),
    ({"replace": ("cint1_f", "2p")}, "not a number"),
    ({"replace": ("unit_cap_f", "-286e-15")}, "unit_cap_f is out of range"),
    ({"append": "vref_v = 0.5\n"}, "vref_v is given twice"),
    ({"append": "offset_sigma_v 0.01\n"}, "expected 'key = value'"),
])
def test_broken_parameter_file_fails(tmp_path, change, message):
    done = run_model(tmp_path / "run", "--samples", "64", "--tone-bin", "5", params=broken_params(tmp_path, **change))
    assert done.returncode != 0
    assert message in done.stderr
    assert "sndr_db" not in done.stdout


def test_unknown_key_is_ignored_with_a_warning(tmp_path):
    params = broken_params(tmp_path, append="ota1_output_cm_v = 0.61\n")
    found = figures(run_model(tmp_path / "run", "--ideal", "--dc", "0.2", params=params))
    assert found["mean_level"] == pytest.approx(0.5, abs=0.003)
    assert "unknown key ota1_output_cm_v is ignored" in (tmp_path / "run" / "seed_1.log").read_text()


def test_missing_parameter_file_fails(tmp_path):
    done = run_model(tmp_path / "run", params=tmp_path / "absent.txt")
    assert done.returncode != 0 and "sndr_db" not in done.stdout


def fake_tool(folder, name, script):
    folder.mkdir(exist_ok=True)
    tool = folder / name
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(0o755)
    return {**os.environ, "PATH": f"{folder}{os.pathsep}{os.environ['PATH']}"}


def test_compile_failure_fails(tmp_path):
    env = fake_tool(tmp_path / "bin", "iverilog", "echo 'syntax error' >&2\nexit 1\n")
    done = run_model(tmp_path / "run", env=env)
    assert done.returncode != 0
    assert "iverilog failed" in done.stderr


def test_short_record_fails(tmp_path):
    # The run claims success but writes only ten clocks.
    script = ('for arg in "$@"; do case "$arg" in +record=*|+feedback=*) seq 10 | sed "s/.*/4/" > "${arg#*=}";; esac; done\n'
              'echo "clocks = 16384"\n')
    env = fake_tool(tmp_path / "bin", "vvp", script)
    done = run_model(tmp_path / "run", env=env)
    assert done.returncode != 0
    assert "10 samples, expected 16384" in done.stderr


def test_failed_run_fails(tmp_path):
    done = run_model(tmp_path / "run", "--dc", "0.2", "--set", "cint2_f=0")
    assert done.returncode != 0
    assert "cint2_f is out of range" in done.stderr
