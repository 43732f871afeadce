import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import path_gains  # noqa: E402

VDD = 1.2
PERIOD = 156.25e-9
STEPS = 32  # samples a period, as the bench writes them
NAMES = ["time", "v(clk)", "v(inp)", "v(inn)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)",
         "v(xdut.xquant.sp)", "v(xdut.xquant.sn)", *(f"v(q{k})" for k in range(7))]


def ideal_loop(clocks, a1=1.0, a2=2.0, k1=2.0, k2=0.5, alpha=0.2, quantizer_gain=1.0, amplitude=0.2):
    """States, held sum and codes of the planned loop for a tone, clock by clock."""
    lsb = 2 * 0.4 / 7
    x1 = x2 = 0.0
    rows = []
    for n in range(clocks):
        u = amplitude * math.sin(2 * math.pi * 53 * n / 1024)
        y = u + k1 * x1 + k2 * x2
        count = sum(y * quantizer_gain > (k - 3) * lsb for k in range(7))
        level = 0.4 * (2 * count - 7) / 7
        rows.append((u, x1, x2, alpha * y, count))
        x1, x2 = x1 + a1 * (u - level), x2 + a2 * x1
    return rows


def write_record(path, rows):
    """The bench's layout: clk rises two samples into each period, states change in phase 2."""
    lines = [" ".join(NAMES)]
    for n, (u, x1, x2, held, _) in enumerate(rows):
        for step in range(STEPS):
            clock = VDD if 2 <= step < 18 else 0.0
            # The states move to the next clock's values in phase 2, the decision shows from step 20.
            late = step >= 20 and n + 1 < len(rows)
            x1_now, x2_now = (rows[n + 1][1], rows[n + 1][2]) if late else (x1, x2)
            count = rows[n][4] if step >= 20 else rows[n - 1][4] if n else 0
            held_now = held if step < 19 else 0.0
            values = [(n * STEPS + step) * PERIOD / STEPS, clock, 0.6 + u / 2, 0.6 - u / 2,
                      0.6 + x1_now / 2, 0.6 - x1_now / 2, 0.6 + x2_now / 2, 0.6 - x2_now / 2,
                      0.6 + held_now / 2, 0.6 - held_now / 2, *(VDD if k < count else 0.0 for k in range(7))]
            lines.append(" ".join(f"{value:.9e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def gains_of(tmp_path, **loop):
    record = write_record(tmp_path / "states.txt", ideal_loop(400, **loop))
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "path_gains.py"), str(record), "--skip", "4"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}


# KNOWN ANSWERS

def test_planned_loop_gives_planned_gains(tmp_path):
    gains = gains_of(tmp_path)
    assert gains["a1_input"] == pytest.approx(1.0, abs=0.01)
    assert gains["a1_dac"] == pytest.approx(1.0, abs=0.01)
    assert gains["a2"] == pytest.approx(2.0, abs=0.02)
    assert gains["alpha"] == pytest.approx(0.2, abs=0.002)
    assert gains["k1"] == pytest.approx(2.0, abs=0.02)
    assert gains["k2"] == pytest.approx(0.5, abs=0.01)
    assert gains["quantizer_gain"] == pytest.approx(1.0, abs=0.05)


def test_integrator_gain_off_by_a_fifth_is_seen(tmp_path):
    assert gains_of(tmp_path, a2=2.4)["a2"] == pytest.approx(2.4, abs=0.02)


def test_summer_gains_are_not_swapped(tmp_path):
    gains = gains_of(tmp_path, k1=1.0, k2=0.25)
    assert gains["k1"] == pytest.approx(1.0, abs=0.02)
    assert gains["k2"] == pytest.approx(0.25, abs=0.01)


def test_low_quantizer_gain_is_seen(tmp_path):
    assert gains_of(tmp_path, quantizer_gain=0.8)["quantizer_gain"] == pytest.approx(0.8, abs=0.05)


def test_threshold_in_either_order():
    held = np.array([0.3, -0.2, 0.1, -0.4, 0.25])
    assert path_gains.threshold(held, held > 0.0) == pytest.approx(-0.05)
    assert path_gains.threshold(held[::-1], held[::-1] > 0.0) == pytest.approx(-0.05)


# BROKEN RECORDS

def run(path):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "path_gains.py"), str(path)],
                          capture_output=True, text=True)


def test_missing_record_fails(tmp_path):
    assert run(tmp_path / "absent.txt").returncode != 0


def test_garbled_record_fails(tmp_path):
    record = write_record(tmp_path / "states.txt", ideal_loop(100))
    lines = record.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    record.write_text("\n".join(lines) + "\n")
    done = run(record)
    assert done.returncode != 0
    assert "path_gains:" in done.stderr


def test_record_without_a_node_fails(tmp_path):
    record = write_record(tmp_path / "states.txt", ideal_loop(100))
    lines = [" ".join(line.split()[:-1]) for line in record.read_text().splitlines()]
    record.write_text("\n".join(lines) + "\n")
    assert run(record).returncode != 0


def test_short_record_fails(tmp_path):
    assert run(write_record(tmp_path / "states.txt", ideal_loop(10))).returncode != 0
