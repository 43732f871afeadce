import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIM = ROOT / "scripts" / "dwa_sim.sh"
FLOW = ROOT / "scripts" / "dwa_flow.sh"

FLOW_FIGURES = """\
setup_slack_ns = 17.033
hold_slack_ns = 0.264
route_violations = 0
comparator_to_dac_ns = 2.967
power_typical_uw = 24.77
"""


def stub(folder, name, body):
    path = folder / name
    path.write_text("#!/usr/bin/env bash\n" + body)
    path.chmod(0o755)


def run(script, folder, stubs=None, env=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder / "run"), **(env or {}))
    if stubs:
        environment["PATH"] = f"{stubs}:{environment['PATH']}"
    return subprocess.run(["bash", str(script)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)


def figures(output):
    pairs = (line.split(" = ") for line in output.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


# SIMULATION

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_sim_passes_with_both_figures(tmp_path):
    result = run(SIM, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": 0, "unknown_outputs": 0}


def test_sim_fails_when_a_figure_is_missing(tmp_path):
    stubs = tmp_path / "bin"
    stubs.mkdir()
    stub(stubs, "iverilog", "exit 0\n")
    stub(stubs, "vvp", 'case "$2" in *dwa_check*) echo "failures = 0";; esac\n')
    result = run(SIM, tmp_path, stubs)
    assert result.returncode != 0
    assert "no unknown_outputs" in result.stderr
    assert figures(result.stdout) == {"failures": 0}


def test_sim_fails_when_a_bench_does_not_compile(tmp_path):
    stubs = tmp_path / "bin"
    stubs.mkdir()
    stub(stubs, "iverilog", 'echo "syntax error"; exit 2\n')
    result = run(SIM, tmp_path, stubs)
    assert result.returncode != 0
    assert "does not compile" in result.stderr


def test_sim_fails_when_a_run_stops(tmp_path):
    stubs = tmp_path / "bin"
    stubs.mkdir()
    stub(stubs, "iverilog", "exit 0\n")
    stub(stubs, "vvp", 'echo "failures = 0"; exit 1\n')
    result = run(SIM, tmp_path, stubs)
    assert result.returncode != 0
    assert "did not finish" in result.stderr


# FLOW, WITH THE TOOLS STUBBED

def flow_stubs(tmp_path, report, make_status=0):
    stubs = tmp_path / "bin"
    stubs.mkdir()
    stub(stubs, "make", f"exit {make_status}\n")
    (tmp_path / "report.txt").write_text(report)
    stub(stubs, "openroad", f'cat "{tmp_path / "report.txt"}"\n')
    return stubs


def test_flow_prints_every_figure(tmp_path):
    stubs = flow_stubs(tmp_path, "Startpoint: q[3]\n" + FLOW_FIGURES)
    result = run(FLOW, tmp_path, stubs, {"FLOW_HOME": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == figures(FLOW_FIGURES)


def test_flow_takes_a_negative_slack(tmp_path):
    stubs = flow_stubs(tmp_path, FLOW_FIGURES.replace("0.264", "-0.125"))
    result = run(FLOW, tmp_path, stubs, {"FLOW_HOME": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["hold_slack_ns"] == -0.125


def test_flow_fails_when_a_figure_is_missing(tmp_path):
    report = FLOW_FIGURES.replace("comparator_to_dac_ns = 2.967\n", "comparator_to_dac_ns = nan\n")
    stubs = flow_stubs(tmp_path, report)
    result = run(FLOW, tmp_path, stubs, {"FLOW_HOME": str(tmp_path)})
    assert result.returncode != 0
    assert "no comparator_to_dac_ns" in result.stderr


def test_flow_fails_when_the_flow_fails(tmp_path):
    stubs = flow_stubs(tmp_path, FLOW_FIGURES, make_status=2)
    result = run(FLOW, tmp_path, stubs, {"FLOW_HOME": str(tmp_path)})
    assert result.returncode != 0
    assert "the flow failed" in result.stderr
    assert figures(result.stdout) == {}
