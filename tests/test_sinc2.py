import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import sinc2  # noqa: E402

TOTAL = 4160


def write_bits(path, bits, vdd=1.8, period=390.625e-9):
    lines = []
    for index, bit in enumerate(bits):
        time = (4 + index) * period
        level = vdd if bit > 0 else 0.0
        lines.append(f" {time:.8e} {level:.8e} {time:.8e} {vdd:.8e}")
    path.write_text("\n".join(lines) + "\n")


def test_weights_are_a_triangle_summing_to_4160():
    taps = sinc2.weights()
    assert len(taps) == 128
    assert taps[0] == 1 and taps[63] == 64 and taps[64] == 64 and taps[127] == 1
    assert sum(taps) == TOTAL


def test_all_ones_and_all_minus_ones():
    assert sinc2.sinc2_mean([1] * 192) == 1.0
    assert sinc2.sinc2_mean([-1] * 192) == -1.0


def test_one_low_bit_at_the_centre_has_weight_64():
    bits = [1] * 192
    bits[64 + 63] = -1
    assert sinc2.sinc2_mean(bits) == pytest.approx((TOTAL - 128) / TOTAL, abs=1e-12)


def test_window_is_exactly_the_last_128_bits():
    bits = [-1] * 64 + [1] * 128
    assert sinc2.sinc2_mean(bits) == 1.0
    bits = [1] * 191 + [-1]
    assert sinc2.sinc2_mean(bits) == pytest.approx((TOTAL - 2) / TOTAL, abs=1e-12)
    bits = [1] * 63 + [-1] + [1] * 128
    assert sinc2.sinc2_mean(bits) == 1.0


def test_unequal_halves_in_both_orders():
    early_low = [-1] * 64 + [1] * 128
    late_low = [1] * 128 + [-1] * 64
    assert sinc2.sinc2_mean(early_low) == 1.0
    assert sinc2.sinc2_mean(late_low) == 0.0
    quarter = [1] * 64 + [-1] * 32 + [1] * 96
    assert sinc2.sinc2_mean(quarter) == pytest.approx((TOTAL - 2 * 528) / TOTAL, abs=1e-12)
    reversed_quarter = [1] * 160 + [-1] * 32
    assert sinc2.sinc2_mean(reversed_quarter) == pytest.approx((TOTAL - 2 * 528) / TOTAL, abs=1e-12)


def test_a_known_dc_pattern():
    # one low bit in every four, so the mean is close to 0.5
    bits = [1, 1, 1, -1] * 48
    assert sinc2.sinc2_mean(bits) == pytest.approx(0.5, abs=0.02)


def test_rejects_values_other_than_plus_minus_one():
    with pytest.raises(ValueError):
        sinc2.sinc2_mean([1, 0] * 96)
    with pytest.raises(ValueError):
        sinc2.sinc2_mean([1] * 100)


def test_reads_a_good_file(tmp_path):
    bits = [1, -1, -1, 1] * 48
    write_bits(tmp_path / "bits.txt", bits)
    assert sinc2.read_bits(tmp_path / "bits.txt") == bits


@pytest.mark.parametrize("damage", ["missing", "garbled", "short", "midrail", "no_supply"])
def test_bad_files_fail(tmp_path, damage):
    path = tmp_path / "bits.txt"
    write_bits(path, [1] * 192)
    text = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        text[10] = " 4.0e-06 nan-ish"
        path.write_text("\n".join(text))
    elif damage == "short":
        path.write_text("\n".join(text[:191]))
    elif damage == "midrail":
        fields = text[50].split()
        fields[1] = "0.9"
        text[50] = " ".join(fields)
        path.write_text("\n".join(text))
    elif damage == "no_supply":
        fields = text[50].split()
        fields[3] = "0.0"
        text[50] = " ".join(fields)
        path.write_text("\n".join(text))
    with pytest.raises((OSError, ValueError)):
        sinc2.read_bits(path)


def run_script(folder, level):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_DC_LEVEL=str(level))
    return subprocess.run([sys.executable, str(ROOT / "bench" / "sinc2.py")], env=environment,
                          capture_output=True, text=True)


def test_script_prints_the_error_in_percent(tmp_path):
    write_bits(tmp_path / "bits.txt", [1] * 192)
    result = run_script(tmp_path, 0.4)
    assert result.returncode == 0
    assert "error_pct = 60.0000" in result.stdout.splitlines()


def test_script_error_uses_the_sign_of_the_level(tmp_path):
    write_bits(tmp_path / "bits.txt", [-1] * 192)
    result = run_script(tmp_path, -0.5)
    assert "error_pct = 50.0000" in result.stdout.splitlines()


def test_script_fails_without_a_figure_on_a_missing_file(tmp_path):
    result = run_script(tmp_path, 0.4)
    assert result.returncode != 0
    assert "error_pct" not in result.stdout
