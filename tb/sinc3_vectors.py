"""Stimulus and expected words for tb/sinc3_tb.sv, from the model's bitstream source and sinc3."""

import os
import random
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import modulator, sinc3  # noqa: E402

# a word with its valid after clock edge k covers the bits taken at edges up to k - 2
LATENCY = 2
BLOCK = sinc3.DECIMATION
SEED = 1


def reset(count, seed):
    """count clocks with rst_n low and random bits, which the decimator must ignore."""
    noise = random.Random(seed)
    return [(0, noise.randrange(2)) for _ in range(count)]


def running(bits):
    return [(1, bit) for bit in bits]


def cycles(seed=SEED):
    """The whole stimulus as (rst_n, bit) a clock."""
    stimulus = reset(4, seed)

    # full scale both ways, long enough for every integrator to wrap many times
    stimulus += running([1] * 8 * BLOCK + [0] * 8 * BLOCK + [1] * 8 * BLOCK)
    stimulus += reset(3, seed + 1)
    stimulus += running([0] * 4 * BLOCK + [1] * 4 * BLOCK)

    # the ideal loop at DC levels and on a sine
    stimulus += reset(2, seed + 2)
    for number, level in enumerate((-0.9, -0.5, 0.0, 0.3, 0.7, 0.9)):
        stimulus += running(modulator.bitstream(modulator.dc(level, 16 * BLOCK, seed + 10 + number)))
    stimulus += running(modulator.bitstream(modulator.sine(0.8, 1 / 512, 64 * BLOCK, seed + 20)))

    # resets in mid-stream: mid-block, on the clock whose edge would raise valid, and right after a word
    sine = modulator.bitstream(modulator.sine(0.5, 1 / 700, 20 * BLOCK, seed + 30))
    stimulus += running(sine[:5 * BLOCK + 60])
    stimulus += reset(5, seed + 3)
    stimulus += running(sine[:4 * BLOCK + BLOCK - 1])
    stimulus += reset(1, seed + 4)
    stimulus += running(sine[:6 * BLOCK])
    stimulus += reset(2, seed + 5)
    stimulus += running(sine[:10 * BLOCK + 17])
    return stimulus


def expected_words(stimulus):
    """(clock, word) for every valid that the decimator must give, counting clocks from 0.

    Each stretch with rst_n high restarts from the fill. Its words come every BLOCK clocks, the first on its
    clock BLOCK - 1, and a word whose clock falls in the next reset or past the end is not expected.
    """
    if not stimulus or stimulus[0][0] != 0:
        raise ValueError("the stimulus must start in reset")
    words = []
    start = None
    for clock, (rst_n, _) in enumerate(stimulus + [(0, 0)]):
        if rst_n and start is None:
            start = clock
        elif not rst_n and start is not None:
            bits = [bit for _, bit in stimulus[start:clock]]
            seen = ([0] * LATENCY + bits)[:len(bits)]
            words += [(start + BLOCK * (index + 1) - 1, word) for index, word in enumerate(sinc3.sinc3(seen))]
            start = None
    return words


def write_stimulus(path, stimulus):
    with open(path, "w") as stream:
        stream.writelines(f"{rst_n} {bit}\n" for rst_n, bit in stimulus)


def read_stimulus(path):
    """(rst_n, bit) a line. A missing or empty file, or a line that is not two of 0 and 1, raises."""
    stimulus = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if len(fields) != 2 or any(field not in ("0", "1") for field in fields):
                raise ValueError(f"{path}:{number}: {line.rstrip()!r} is not rst_n and a bit")
            stimulus.append((int(fields[0]), int(fields[1])))
    if not stimulus:
        raise ValueError(f"{path}: no clocks")
    return stimulus


def write_expected(path, words):
    with open(path, "w") as stream:
        stream.writelines(f"{clock} {word}\n" for clock, word in words)


def write(folder, seed=SEED):
    """Writes stimulus.txt and expected.txt into folder; the words come from the file as written."""
    stimulus_path = os.path.join(folder, "stimulus.txt")
    expected_path = os.path.join(folder, "expected.txt")
    write_stimulus(stimulus_path, cycles(seed))
    words = expected_words(read_stimulus(stimulus_path))
    write_expected(expected_path, words)
    return stimulus_path, expected_path, len(words)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 tb/sinc3_vectors.py FOLDER")
    _, _, count = write(sys.argv[1])
    print(f"{count} words expected", file=sys.stderr)
