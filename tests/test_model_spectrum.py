import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import loop, spectrum  # noqa: E402

COUNT = 2 ** 16
TONE = 25


def record(amplitude=0.5, sigma=1e-4, tone=TONE, seed=5):
    index = np.arange(COUNT)
    noise = np.random.default_rng(seed).normal(0, sigma, COUNT)
    return amplitude * np.sin(2 * np.pi * tone * index / COUNT + 0.3) + noise


def test_coherent_tone_lands_in_three_bins_as_hann_puts_it():
    found = spectrum.power(record(sigma=0))
    assert found[TONE] == pytest.approx(0.25 / 3, rel=1e-9)
    assert found[TONE - 1] == pytest.approx(0.25 / 12, rel=1e-9)
    assert found[TONE + 1] == pytest.approx(0.25 / 12, rel=1e-9)
    # a symmetric window leaks into the next bins, the periodic one does not
    assert found[TONE + 2] < 1e-20 and found[TONE - 2] < 1e-20


def test_white_noise_sums_to_its_variance():
    found = spectrum.power(np.random.default_rng(1).normal(0, 0.01, COUNT))
    assert found.sum() == pytest.approx(1e-4, rel=0.02)


def test_sndr_of_a_known_tone_and_floor():
    amplitude, sigma = 0.5, 1e-4
    bins = spectrum.band_bins(COUNT)
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * (len(bins) - 3) / (COUNT / 2)))
    assert spectrum.sndr(record(amplitude, sigma), TONE) == pytest.approx(expected, abs=0.5)


def test_sndr_moves_three_db_with_twice_the_noise_power():
    quiet = spectrum.sndr(record(sigma=1e-4), TONE)
    loud = spectrum.sndr(record(sigma=math.sqrt(2) * 1e-4), TONE)
    assert quiet - loud == pytest.approx(3.01, abs=0.5)


def test_wrong_tone_bin_counts_the_tone_as_noise():
    assert spectrum.sndr(record(), TONE + 2) < 0
    assert spectrum.sndr(record(), TONE) > 60


def test_band_runs_from_bin_three_to_10_khz():
    bins = spectrum.band_bins(COUNT)
    assert (bins[0], bins[-1]) == (3, 256)


def test_coherent_bin_is_odd_and_near():
    assert spectrum.coherent_bin(1e3, COUNT) == 25
    assert spectrum.coherent_bin(2.1e3, COUNT) % 2 == 1


def test_spur_of_a_known_tone_off_the_bins():
    index = np.arange(COUNT)
    tone = 1e-3 * np.sin(2 * np.pi * 2e3 * index / spectrum.CLOCK)
    assert spectrum.spur_dbfs(tone, 2e3) == pytest.approx(-60.0, abs=0.1)


@pytest.mark.parametrize("bad", [[], [0.1] * 10, np.full(COUNT, np.nan), np.ones((2, 100)), "garbled"])
def test_missing_or_garbled_record_fails(bad):
    with pytest.raises(ValueError):
        spectrum.sndr(bad, TONE)


def test_tone_outside_the_band_fails():
    with pytest.raises(ValueError):
        spectrum.sndr(record(tone=301), 301)


def test_ideal_model_sqnr_agrees_with_pydsm():
    from pydsm.delsig import simulateDSM

    tone = spectrum.coherent_bin(1e3, COUNT)
    inputs = 0.5 * np.sin(2 * np.pi * tone * np.arange(COUNT) / COUNT)
    ours = spectrum.sndr(loop.run(loop.Parameters(), inputs).decisions, tone)

    # the loop's own state equations, whose NTF is (1 - z^-1)^2
    a1, c2, a2 = 0.25, 0.5, 0.25
    abcd = np.array([[1, 0, a1, -a1], [c2, 1, 0, -a2], [0, 1, 0, 0]], dtype=float)
    theirs = spectrum.sndr(simulateDSM(inputs, abcd)[0], tone)
    assert ours == pytest.approx(theirs, abs=0.5)

    # the same NTF with a unity STF quantizes another sequence, so only its level is held
    unity = spectrum.sndr(simulateDSM(inputs, (np.array([1.0, 1.0]), np.array([0.0, 0.0]), 1))[0], tone)
    assert 83 < unity < 88
    assert 83 < ours < 88
