import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import mean_code  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
STEPS = 8  # samples a clock period, as the bench writes them


def thermometer(count):
    return [VDD if k < count else 0.0 for k in range(7)]


def write_record(path, low_codes, high_codes=None, reset_clocks=2):
    """A record in the bench's layout: the clock is high for the first half of each period.

    low_codes[n] is what q shows while the clock is low in period n, high_codes[n] while it is high.
    """
    high_codes = high_codes or low_codes
    rows, period = [], 156.25e-9
    for n in range(reset_clocks + len(low_codes)):
        index = max(n - reset_clocks, 0)
        for step in range(STEPS):
            clock = VDD if step < STEPS // 2 else 0.0
            reset = VDD if n < reset_clocks or (n == reset_clocks and step == 0) else 0.0
            code = high_codes[index] if clock else low_codes[index]
            rows.append([(n * STEPS + step) * period / STEPS, clock, reset, *thermometer(code)])
    names = ["time", "v(clk)", "v(rst)", *(f"v(q{k})" for k in range(7))]
    path.write_text("\n".join([" ".join(names)] + [" ".join(f"{value:.8e}" for value in row) for row in rows]) + "\n")
    return path


def write_supply(path, pairs):
    path.write_text("".join(f"{name} {watts}\n" for name, watts in pairs))
    return path


def run_main(tmp_path, codes, *extra):
    supply = write_supply(tmp_path / "supply.txt", [("vdd", 400e-6), ("vrefp", 20e-6)])
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "mean_code.py"), str(codes), str(supply), *extra],
                          capture_output=True, text=True)


# KNOWN ANSWERS

def test_half_scale_sequence_gives_half(tmp_path):
    codes = [5, 5, 5, 6] * 73  # mean code 5.25 is a level of (10.5 - 7)/7 = 0.5
    record = write_record(tmp_path / "codes.txt", codes)
    found, bubbles = mean_code.decisions(mean_code.read_table(record), record)
    assert bubbles == 0
    assert mean_code.mean_level(found, 32, 256) == pytest.approx(0.5, abs=1e-12)


def test_full_and_empty_codes_are_plus_and_minus_one(tmp_path):
    for code, level in ((7, 1.0), (0, -1.0), (4, 1 / 7)):
        record = write_record(tmp_path / f"codes{code}.txt", [code] * 300)
        found, _ = mean_code.decisions(mean_code.read_table(record), record)
        assert mean_code.mean_level(found, 32, 256) == pytest.approx(level, abs=1e-12)


def test_samples_before_rising_edge_not_falling(tmp_path):
    record = write_record(tmp_path / "codes.txt", [6] * 300, high_codes=[1] * 300)
    found, _ = mean_code.decisions(mean_code.read_table(record), record)
    assert set(found) == {6}


def test_settling_clocks_are_skipped_and_count_is_kept(tmp_path):
    codes = [0] * 32 + [7] * 256 + [0] * 20
    record = write_record(tmp_path / "codes.txt", codes)
    found, _ = mean_code.decisions(mean_code.read_table(record), record)
    assert mean_code.mean_level(found, 32, 256) == pytest.approx(1.0)
    assert mean_code.mean_level(found, 31, 256) == pytest.approx((255 - 1) / 256)


def test_clocks_under_reset_are_not_counted(tmp_path):
    record = write_record(tmp_path / "codes.txt", [7] * 300, reset_clocks=40)
    found, _ = mean_code.decisions(mean_code.read_table(record), record)
    assert len(found) == 300 - 1


def test_bubble_is_counted_and_code_is_ones_count(tmp_path):
    record = write_record(tmp_path / "codes.txt", [3] * 300)
    text = record.read_text().splitlines()
    header, rows = text[0], [line.split() for line in text[1:]]
    before_edge = (2 + 40) * STEPS - 1  # last low-clock sample of period 41
    rows[before_edge][3 + 1] = "0.0"
    record.write_text("\n".join([header] + [" ".join(row) for row in rows[:before_edge + 1] + rows[before_edge + 1:]]) + "\n")
    found, bubbles = mean_code.decisions(mean_code.read_table(record), record)
    assert bubbles == 1
    assert found.count(2) == 1 and found.count(3) == len(found) - 1


def test_signed_error_keeps_its_sign(tmp_path):
    above = run_main(tmp_path, write_record(tmp_path / "a.txt", [6] * 300), "--target", "0.5")
    below = run_main(tmp_path, write_record(tmp_path / "b.txt", [4] * 300), "--target", "0.5")
    assert above.returncode == below.returncode == 0
    assert "dc_error_signed_pct = 21.4286" in above.stdout
    assert "dc_error_signed_pct = -35.7143" in below.stdout
    assert "dc_error_pct = 35.7143" in below.stdout


def test_dc_input_sets_the_target_with_its_sign(tmp_path):
    record = write_record(tmp_path / "codes.txt", [5, 5, 5, 6] * 73)
    (tmp_path / "plus.txt").write_text("0.2\n")
    (tmp_path / "minus.txt").write_text("-0.2\n")
    plus = run_main(tmp_path, record, "--dc-input", str(tmp_path / "plus.txt"))
    minus = run_main(tmp_path, record, "--dc-input", str(tmp_path / "minus.txt"))
    assert plus.returncode == minus.returncode == 0
    assert "dc_error_pct = 0.0000" in plus.stdout
    assert "dc_error_signed_pct = 100.0000" in minus.stdout


def test_dc_input_uses_the_full_scale(tmp_path):
    record = write_record(tmp_path / "codes.txt", [5, 5, 5, 6] * 73)
    (tmp_path / "input.txt").write_text("0.2\n")
    half = run_main(tmp_path, record, "--dc-input", str(tmp_path / "input.txt"), "--full-scale", "0.8")
    assert "dc_error_signed_pct = 25.0000" in half.stdout


@pytest.mark.parametrize("text", ["", "0.2 0.1\n", "volts\n", "0.5\n", "nan\n"])
def test_broken_dc_input_fails(tmp_path, text):
    (tmp_path / "input.txt").write_text(text)
    record = write_record(tmp_path / "codes.txt", [5] * 300)
    done = run_main(tmp_path, record, "--dc-input", str(tmp_path / "input.txt"))
    assert done.returncode != 0
    assert "dc_error_pct" not in done.stdout


def test_missing_dc_input_fails(tmp_path):
    done = run_main(tmp_path, write_record(tmp_path / "codes.txt", [5] * 300), "--dc-input", str(tmp_path / "absent.txt"))
    assert done.returncode != 0


# POWER

def test_power_is_the_sum_in_either_order(tmp_path):
    one = write_supply(tmp_path / "one.txt", [("vdd", 500e-6), ("vrefp", -20e-6), ("clk", 3e-6)])
    two = write_supply(tmp_path / "two.txt", [("clk", 3e-6), ("vrefp", -20e-6), ("vdd", 500e-6)])
    assert mean_code.read_power(one) == pytest.approx(483e-6)
    assert mean_code.read_power(two) == pytest.approx(483e-6)


def test_power_printed_in_microwatts(tmp_path):
    done = run_main(tmp_path, write_record(tmp_path / "codes.txt", [5] * 300), "--target", "0.5")
    assert "power_uw = 420.000" in done.stdout


# BROKEN RECORDS

@pytest.mark.parametrize("case", ["codes_garbled.txt", "codes_short.txt", "codes_no_reset.txt", "codes_no_q6.txt"])
def test_broken_code_records_fail(tmp_path, case):
    done = run_main(tmp_path, CASES / case, "--target", "0.5")
    assert done.returncode != 0
    assert "mean_code:" in done.stderr
    assert "dc_error_pct" not in done.stdout


def test_missing_record_fails(tmp_path):
    done = run_main(tmp_path, tmp_path / "absent.txt", "--target", "0.5")
    assert done.returncode != 0


@pytest.mark.parametrize("text", ["", "vdd\n", "vdd 4e-4\nvdd 1e-5\n", "vdd nan\n", "vdd 4e-4 extra\n"])
def test_broken_supply_records_fail(tmp_path, text):
    (tmp_path / "supply.txt").write_text(text)
    with pytest.raises(mean_code.RecordError):
        mean_code.read_power(tmp_path / "supply.txt")
