#!/usr/bin/env python3
"""Ideal second-order loop for the spectrum tests and plots"""

import argparse
import math
import sys

import numpy


def second_order_stream(amplitude, tone_bin, length, drop=0, offset=0.0):
    """+/-1 decisions of the modulator's loop, with ideal integrators and comparator, for a coherent sine

    The weights are those of the capacitor ratios (Cs1/Ci1 = 1/4, Cs2a/Ci2 = 1/2,
    Cs2b/Ci2 = 1/4), which give a noise transfer of (1 - 1/z)^2. The sine has its
    given peak against a reference of 1 and sits on a DC offset, and its phase
    counts from the first bit kept, so that dropped bits leave the analysed part
    coherent.
    """
    total = drop + length
    phase = 2 * math.pi * tone_bin / length
    stimulus = offset + amplitude * numpy.sin(phase * (numpy.arange(total) - drop))
    stimulus = stimulus.tolist()
    decisions = [0.0] * total
    first = 0.0
    second = 0.0
    for index in range(total):
        decision = 1.0 if second >= 0 else -1.0
        decisions[index] = decision
        second += 0.5 * first - 0.25 * decision
        first += 0.25 * (stimulus[index] - decision)
    return numpy.array(decisions)


def write_bits(path, stream, header=()):
    """Write a +/-1 stream as a bit stream file"""
    with open(path, "w") as handle:
        for line in header:
            handle.write("# %s\n" % line)
        handle.write("\n".join("1" if value > 0 else "0" for value in stream))
        handle.write("\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the bit stream of an ideal second-order loop.")
    parser.add_argument("file")
    parser.add_argument("--dbfs", type=float, required=True, help="sine amplitude against full scale")
    parser.add_argument("--tone-bin", type=int, required=True)
    parser.add_argument("--length", type=int, default=2 ** 16)
    parser.add_argument("--drop", type=int, default=0, help="bits written ahead of the analysed ones")
    arguments = parser.parse_args(argv)

    amplitude = 10 ** (arguments.dbfs / 20)
    stream = second_order_stream(amplitude, arguments.tone_bin, arguments.length, arguments.drop)
    write_bits(arguments.file, stream, ["ideal second-order loop from tests/ideal_loop.py",
                                        "%.2f dBFS at bin %d of %d, %d leading bits"
                                        % (arguments.dbfs, arguments.tone_bin, arguments.length, arguments.drop)])
    print("wrote %d bits to %s" % (len(stream), arguments.file))
    return 0


if __name__ == "__main__":
    sys.exit(main())
