import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import spectrum  # noqa: E402

FCLK = 2.56e6
COUNT = 262144
TONE_BIN = 307
AMPLITUDE = 0.5


def sine_in_noise(sigma, seed=3, count=COUNT, tone_bin=TONE_BIN, extra=None):
    rng = np.random.default_rng(seed)
    n = np.arange(count)
    record = AMPLITUDE * np.sin(2 * np.pi * tone_bin * n / count + 0.3)
    if extra is not None:
        record += extra(n)
    return record + sigma * rng.standard_normal(count)


def expected_db(sigma, band=20e3):
    # white noise spreads sigma**2 evenly up to fclk/2
    return 10 * np.log10((AMPLITUDE ** 2 / 2) / (sigma ** 2 * band / (FCLK / 2)))


SIGMA = 3e-4
KNOWN = expected_db(SIGMA)


def test_known_sine_in_white_noise():
    assert KNOWN == pytest.approx(79.49, abs=0.01)
    assert spectrum.tone_sndr_db(sine_in_noise(SIGMA)) == pytest.approx(KNOWN, abs=0.4)


def test_noise_power_doubled_is_3_db_lower():
    assert spectrum.tone_sndr_db(sine_in_noise(SIGMA * np.sqrt(2))) == pytest.approx(KNOWN - 3.01, abs=0.4)


def test_band_of_40_khz_counts_twice_the_bins():
    figure = spectrum.tone_sndr_db(sine_in_noise(SIGMA), band=40e3)
    assert figure == pytest.approx(KNOWN - 3.01, abs=0.4)


def test_signal_one_bin_short_leaves_the_main_lobe_in_the_noise():
    # a tone on a bin puts a quarter of its peak power in each neighbour
    figure = spectrum.tone_sndr_db(sine_in_noise(SIGMA), half_width=0)
    assert figure == pytest.approx(10 * np.log10(1 / 0.5), abs=0.1)


def test_missing_window_leaks_an_out_of_band_tone_into_the_band():
    # a strong tone far out of band between bins, as the shaped noise of a modulator is
    def far_tone(n):
        return 0.5 * np.sin(2 * np.pi * 12800.37 * n / COUNT)

    record = sine_in_noise(SIGMA, extra=far_tone)
    assert spectrum.tone_sndr_db(record) == pytest.approx(KNOWN, abs=0.4)
    assert spectrum.tone_sndr_db(record, window="none") < KNOWN - 10


def test_bits_of_a_dithered_sine():
    # +1/-1 with mean equal to the sine: white error of mean power 1 - A**2/2
    rng = np.random.default_rng(5)
    n = np.arange(COUNT)
    sine = AMPLITUDE * np.sin(2 * np.pi * TONE_BIN * n / COUNT)
    bits = np.where(rng.uniform(-1, 1, COUNT) < sine, 1, -1)
    noise = (1 - AMPLITUDE ** 2 / 2) * 20e3 / (FCLK / 2)
    assert spectrum.sndr_db(bits) == pytest.approx(10 * np.log10(AMPLITUDE ** 2 / 2 / noise), abs=0.4)


@pytest.mark.parametrize("record", [None, [], np.ones((2, 2048))], ids=["missing", "empty", "two-dimensional"])
def test_missing_or_empty_record_is_refused(record):
    with pytest.raises(ValueError):
        spectrum.sndr_db(record)


def test_short_record_is_refused():
    with pytest.raises(ValueError):
        spectrum.sndr_db([1, -1] * 100)


@pytest.mark.parametrize("value", [0, 2, 0.5, np.nan])
def test_record_that_is_not_plus_or_minus_one_is_refused(value):
    bits = np.array([1, -1] * 2048, dtype=float)
    bits[100] = value
    with pytest.raises(ValueError):
        spectrum.sndr_db(bits)
