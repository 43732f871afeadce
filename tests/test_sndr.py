import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import sndr  # noqa: E402

SAMPLES = 16384
TIME = np.arange(SAMPLES)
AMPLITUDE = 0.5

# The noise is a set of coherent tones three bins apart, so that the Hann-windowed power of each lands
# in its own three bins and the in-band noise power is known exactly. White noise would do only to
# about 0.4 dB, the spread of one record's estimate.
NOISE_BINS = [b for b in range(3, 256, 3) if abs(b - 53) > 3]


def tone(bin_number=53.0, amplitude=AMPLITUDE):
    return amplitude * np.sin(2 * np.pi * bin_number * TIME / SAMPLES)


def noise(power, seed=1):
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, len(NOISE_BINS))
    amplitude = math.sqrt(2 * power / len(NOISE_BINS))
    return sum(amplitude * np.cos(2 * np.pi * b * TIME / SAMPLES + phase) for b, phase in zip(NOISE_BINS, phases))


def expected_db(noise_power, amplitude=AMPLITUDE):
    return 10 * math.log10(amplitude ** 2 / 2 / noise_power)


def write_levels(path, levels):
    path.write_text("".join(f"{value:.12e}\n" for value in levels))
    return path


def write_codes(path, codes):
    path.write_text("".join(f"{code}\n" for code in codes))
    return path


def run_script(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "sndr.py"), *map(str, args)],
                          capture_output=True, text=True)


def printed_sndr(done):
    assert done.returncode == 0, done.stderr
    lines = [line for line in done.stdout.splitlines() if line.startswith("sndr_db = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


# KNOWN ANSWERS

@pytest.mark.parametrize("noise_power", [1e-6, 1e-8, 3e-10])
def test_tone_with_known_noise_gives_known_sndr(noise_power):
    found = sndr.sndr_db(tone() + noise(noise_power))
    assert found == pytest.approx(expected_db(noise_power), abs=0.1)


def test_level_record_through_the_script(tmp_path):
    record = write_levels(tmp_path / "levels.txt", tone() + noise(1e-7))
    assert printed_sndr(run_script(record, "--levels")) == pytest.approx(expected_db(1e-7), abs=0.1)


def test_twice_the_noise_power_is_three_db_lower():
    single = sndr.sndr_db(tone() + noise(1e-7))
    double = sndr.sndr_db(tone() + noise(2e-7))
    assert single - double == pytest.approx(10 * math.log10(2), abs=0.05)


def test_noise_outside_the_band_is_not_counted():
    inside = tone() + noise(1e-7)
    outside = inside + 0.05 * np.sin(2 * np.pi * 400 * TIME / SAMPLES)
    assert sndr.sndr_db(outside) == pytest.approx(sndr.sndr_db(inside), abs=1e-6)


def test_codes_map_to_levels(tmp_path):
    codes = np.round((tone(53, 0.5) + 1) * 3.5).astype(int)
    record = write_codes(tmp_path / "codes.txt", codes)
    levels = sndr.read_record(record)
    assert set(np.unique(levels)) <= {(2 * c - 7) / 7 for c in range(8)}
    assert levels.min() == pytest.approx(-3 / 7) and levels.max() == pytest.approx(3 / 7)
    assert printed_sndr(run_script(record)) == pytest.approx(sndr.sndr_db(levels), abs=1e-3)


# TONE OFF ITS BIN

def test_tone_in_another_bin_fails(tmp_path):
    with pytest.raises(sndr.RecordError, match="bin is 60"):
        sndr.sndr_db(tone(60) + noise(1e-7))
    done = run_script(write_levels(tmp_path / "levels.txt", tone(60) + noise(1e-7)), "--levels")
    assert done.returncode != 0 and "sndr_db" not in done.stdout


def test_tone_between_bins_leaks_into_the_noise():
    coherent = sndr.sndr_db(tone(53) + noise(1e-8))
    leaking = sndr.sndr_db(tone(53.5) + noise(1e-8))
    assert coherent - leaking > 20


# BROKEN RECORDS

def test_missing_record_fails(tmp_path):
    done = run_script(tmp_path / "absent.txt")
    assert done.returncode != 0
    assert "sndr:" in done.stderr and "sndr_db" not in done.stdout


@pytest.mark.parametrize("bad", ["x", "8", "-1", "3.0", "", "4 4"])
def test_garbled_code_fails(tmp_path, bad):
    codes = [str(c) for c in np.round((tone() + 1) * 3.5).astype(int)]
    codes[1000] = bad
    record = tmp_path / "codes.txt"
    record.write_text("\n".join(codes) + "\n")
    done = run_script(record)
    assert done.returncode != 0
    assert ":1001:" in done.stderr and "sndr_db" not in done.stdout


@pytest.mark.parametrize("bad", ["nan", "inf", "0.1.2", "level"])
def test_garbled_level_fails(tmp_path, bad):
    lines = [f"{value:.9f}" for value in tone()]
    lines[7] = bad
    record = tmp_path / "levels.txt"
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(sndr.RecordError, match=":8:"):
        sndr.read_record(record, levels=True)


@pytest.mark.parametrize("length", [0, 16383, 16385, 8192])
def test_record_of_the_wrong_length_fails(tmp_path, length):
    record = write_codes(tmp_path / "codes.txt", [4, 3] * (length // 2) + [4] * (length % 2))
    done = run_script(record)
    assert done.returncode != 0
    assert "expected 16384" in done.stderr
