import os
import random
import sys

import numpy
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
from model import modulator, sinc3  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
FULL = 2 ** 21


def direct(bits, decimation=128):
    """The same filter as a plain FIR of three boxcars, decimated at the last bit of each block."""
    taps = numpy.convolve(numpy.convolve(numpy.ones(decimation), numpy.ones(decimation)), numpy.ones(decimation))
    filtered = numpy.convolve(numpy.asarray(bits, dtype=float), taps)[:len(bits)]
    return [int(round(value)) for value in filtered[decimation - 1::decimation]]


def test_all_ones_reads_full_scale_after_the_fill():
    words = sinc3.sinc3([1] * 10 * 128)
    assert len(words) == 10
    assert words[0] == 130 * 129 * 128 // 6
    assert words[2:] == [FULL] * 8


def test_all_zeros_reads_zero():
    assert sinc3.sinc3([0] * 6 * 128) == [0] * 6


def test_single_bit_gives_the_impulse_response():
    bits = [0] * 4 * 128
    bits[0] = 1
    assert sinc3.sinc3(bits) == [128 * 129 // 2, 127 * 128 // 2, 0, 0]
    bits = [0] * 4 * 128
    bits[5] = 1
    assert sinc3.sinc3(bits)[0] == 123 * 124 // 2


def test_matches_a_direct_fir_on_a_random_stream():
    noise = random.Random(3)
    bits = [noise.randrange(2) for _ in range(40 * 128 + 17)]
    assert sinc3.sinc3(bits) == direct(bits)


def test_full_scale_needs_the_twenty_second_bit():
    assert sinc3.sinc3([1] * 5 * 128, width=21)[2:] == [0] * 3


@pytest.mark.parametrize("level", [-0.7, -0.2, 0.3, 0.8])
def test_dc_input_reads_its_level(level):
    bits = modulator.bitstream(modulator.dc(level, 24 * 128, seed=5))
    for word in sinc3.sinc3(bits)[2:]:
        assert word == pytest.approx((level + 1) * 2 ** 20, abs=FULL * 1e-3)
        assert sinc3.density(word) == pytest.approx(level, abs=2e-3)


def test_density_of_known_words():
    assert sinc3.density(FULL) == 1
    assert sinc3.density(0) == -1
    assert sinc3.density(3 * 2 ** 19) == 0.5


@pytest.mark.parametrize("bit", [2, -1, 0.5, None])
def test_a_bit_other_than_zero_or_one_raises(bit):
    with pytest.raises(ValueError):
        sinc3.sinc3([0, 1, bit, 0])


def test_read_bits():
    assert sinc3.read_bits(os.path.join(CASES, "sinc3_bits.txt")) == [1, 0, 1, 1, 0]


def test_read_bits_garbled_raises():
    with pytest.raises(ValueError, match=":4:"):
        sinc3.read_bits(os.path.join(CASES, "sinc3_bits_garbled.txt"))


@pytest.mark.parametrize("text", ["", "\n", "0\n\n1\n", "0 1\n", "01\n"])
def test_read_bits_empty_or_malformed_raises(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        sinc3.read_bits(str(path))


def test_read_bits_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        sinc3.read_bits(str(tmp_path / "none.txt"))
