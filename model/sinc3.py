"""The sinc3 decimator by R = 128 as its equation: three running sums, decimation, three differences."""

import sys

DECIMATION = 128
WIDTH = 22
FULL_SCALE = DECIMATION ** 3


def sinc3(bits, decimation=DECIMATION, width=WIDTH):
    """One word for each complete block of decimation bits, from a stream of 0 and 1 that starts from rest.

    Every stage wraps modulo 2^width, as the hardware does. A word covers the bits up to the last of its
    block, so the first two words are the filter's fill.
    """
    modulus = 1 << width

    # running sums at the bit rate
    sum1 = sum2 = sum3 = 0
    samples = []
    for index, bit in enumerate(bits):
        if bit not in (0, 1):
            raise ValueError(f"bit {index} is {bit!r}, not 0 or 1")
        sum1 = (sum1 + bit) % modulus
        sum2 = (sum2 + sum1) % modulus
        sum3 = (sum3 + sum2) % modulus
        if index % decimation == decimation - 1:
            samples.append(sum3)

    # differences at the word rate
    delay1 = delay2 = delay3 = 0
    words = []
    for sample in samples:
        difference1 = (sample - delay1) % modulus
        difference2 = (difference1 - delay2) % modulus
        difference3 = (difference2 - delay3) % modulus
        delay1, delay2, delay3 = sample, difference1, difference2
        words.append(difference3)
    return words


def density(word, decimation=DECIMATION):
    """The bitstream density, -1 to +1, that a settled word stands for."""
    return 2 * word / decimation ** 3 - 1


def read_bits(path):
    """A bitstream file of one 0 or 1 a line. A missing file, an empty one or any other line raises."""
    with open(path) as stream:
        lines = stream.read().split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: no bits")
    bits = []
    for number, line in enumerate(lines, 1):
        if line.strip() not in ("0", "1"):
            raise ValueError(f"{path}:{number}: {line!r} is not a bit")
        bits.append(int(line))
    return bits


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m model.sinc3 BITS_FILE")
    try:
        words = sinc3(read_bits(sys.argv[1]))
    except (OSError, ValueError) as error:
        sys.exit(f"sinc3: {error}")
    for word in words:
        print(word)


if __name__ == "__main__":
    main()
