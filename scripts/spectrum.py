#!/usr/bin/env python3
"""Spectrum of a modulator bit stream"""

import argparse
import math
import sys

import numpy

MIN_BITS = 2 ** 16
DEFAULT_FS = 1.024e6
OSR = 256
FULL_SCALE_POWER = 0.5

# Leave out DC, the bin that the window spreads it into, and one more for an offset that drifts
DC_BINS = 3
TONE_HALF_WIDTH = 1

USAGE = """\
The bit stream file holds one bit a line, 1 for a positive decision (+1 V,
+VREF) and 0 for a negative one (-1 V, -VREF). Blank lines and lines that
begin with # are skipped. Every other line must be exactly 0 or 1.

The analysed part, after --drop and cut to --length, must be a power of two
of at least %d bits. The tone must sit exactly on a bin of it (--tone-bin,
or --tone-frequency on a bin), and --choose-bin gives the coherent bin nearest
to a frequency. The noise and distortion are summed over the band without the
lowest %d bins (DC) and the %d bins of the tone. Full scale is a sine of 1.0 V
peak, 0.5 V^2.

The figures are printed as "name = number" lines: signal_dbfs, noise_dbfs,
sndr_db, dr_db and mean (of the +/-1 stream).
""" % (MIN_BITS, DC_BINS, 2 * TONE_HALF_WIDTH + 1)


class SpectrumError(Exception):
    pass


def read_bits(path):
    """Read a bit stream file into a +/-1 array"""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise SpectrumError("no bit stream file %s" % path)
    except OSError as error:
        raise SpectrumError("cannot read %s: %s" % (path, error.strerror))
    except UnicodeDecodeError:
        raise SpectrumError("%s is not a text file" % path)

    bits = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        if text == "1":
            bits.append(1.0)
        elif text == "0":
            bits.append(-1.0)
        else:
            raise SpectrumError("%s line %d: '%s' is not 0 or 1" % (path, number, text[:40]))

    if not bits:
        raise SpectrumError("%s holds no bits" % path)
    return numpy.array(bits)


def band_bin(fs, band, length):
    """Highest bin at or below the band edge"""
    return int(math.floor(band * length / fs + 1e-9))


def coherent_bin(frequency, fs, length, band=None):
    """Odd bin prime to the length, nearest to a frequency and clear of DC and the band edge"""
    band = fs / (2 * OSR) if band is None else band
    lowest = DC_BINS + TONE_HALF_WIDTH
    highest = band_bin(fs, band, length) - TONE_HALF_WIDTH
    if not lowest * fs / length <= frequency <= highest * fs / length:
        raise SpectrumError("%g Hz is outside the band (%g to %g Hz for %d bits at %g Hz)"
                            % (frequency, lowest * fs / length, highest * fs / length, length, fs))

    # Search outward from the nearest bin
    target = frequency * length / fs
    candidates = [index for index in range(lowest, highest + 1)
                  if index % 2 == 1 and math.gcd(index, length) == 1]
    if not candidates:
        raise SpectrumError("no odd bin prime to %d lies in the band" % length)
    return min(candidates, key=lambda index: (abs(index - target), index))


def power_spectrum(stream):
    """One-sided power a bin in V^2, Hann window, so that the bins of a tone sum to its power"""
    stream = numpy.asarray(stream, dtype=float)
    length = len(stream)

    # Use a periodic Hann window. A coherent tone stays in exactly three bins, and the sidelobes
    # fall 18 dB an octave, so the shaped noise near fs/2 leaks nothing near a 120 dB floor.
    window = 0.5 - 0.5 * numpy.cos(2 * numpy.pi * numpy.arange(length) / length)
    spectrum = numpy.fft.rfft(stream * window)
    power = 2 * numpy.abs(spectrum) ** 2 / (length * numpy.sum(window ** 2))
    power[0] /= 2
    if length % 2 == 0:
        power[-1] /= 2
    return power


def analyse(stream, fs=DEFAULT_FS, band=None, tone_bin=None):
    """Figures of a +/-1 stream (or any sequence in volts) with a coherent tone"""
    stream = numpy.asarray(stream, dtype=float)
    length = len(stream)
    band = fs / (2 * OSR) if band is None else band
    if length < MIN_BITS:
        raise SpectrumError("%d bits are too few; at least %d are needed" % (length, MIN_BITS))
    if length & (length - 1):
        raise SpectrumError("%d bits are no power of two" % length)
    if tone_bin is None or tone_bin != int(tone_bin):
        raise SpectrumError("the tone needs a whole bin, not %r" % (tone_bin,))
    tone_bin = int(tone_bin)

    # Check the tone against DC and the band edge
    edge = band_bin(fs, band, length)
    lowest = DC_BINS + TONE_HALF_WIDTH
    highest = edge - TONE_HALF_WIDTH
    if not lowest <= tone_bin <= highest:
        raise SpectrumError("tone bin %d (%g Hz) is outside the band, bins %d to %d (%g to %g Hz)"
                            % (tone_bin, tone_bin * fs / length, lowest, highest,
                               lowest * fs / length, highest * fs / length))

    # Sum the tone and the rest of the band
    power = power_spectrum(stream)
    tone = slice(tone_bin - TONE_HALF_WIDTH, tone_bin + TONE_HALF_WIDTH + 1)
    signal_power = numpy.sum(power[tone])
    in_band = numpy.zeros(len(power), dtype=bool)
    in_band[DC_BINS:edge + 1] = True
    in_band[tone] = False
    noise_power = numpy.sum(power[in_band])
    if signal_power <= 0 or noise_power <= 0:
        raise SpectrumError("no power in the tone or in the band")

    return {
        "bits": length,
        "tone_bin": tone_bin,
        "tone_hz": tone_bin * fs / length,
        "band_hz": band,
        "band_bin": edge,
        "noise_bins": int(numpy.count_nonzero(in_band)),
        "signal_dbfs": 10 * math.log10(signal_power / FULL_SCALE_POWER),
        "noise_dbfs": 10 * math.log10(noise_power / FULL_SCALE_POWER),
        "sndr_db": 10 * math.log10(signal_power / noise_power),
        "dr_db": 10 * math.log10(FULL_SCALE_POWER / noise_power),
        "mean": float(numpy.mean(stream)),
    }


def tone_bin_of(frequency, fs, length):
    """Bin of a tone frequency, which must be coherent"""
    exact = frequency * length / fs
    nearest = int(round(exact))
    if abs(exact - nearest) > 1e-6:
        raise SpectrumError("%g Hz is not on a bin of %d bits at %g Hz (bin %.4f); the Hann window needs a"
                            " coherent tone, such as bin %d (%g Hz)"
                            % (frequency, length, fs, exact, max(nearest, 1), max(nearest, 1) * fs / length))
    return nearest


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        description="Print the signal, noise, SNDR, dynamic range and mean of a modulator bit stream.",
        epilog=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("file", nargs="?", help="bit stream file")
    parser.add_argument("--fs", type=float, default=DEFAULT_FS,
                        help="sample rate in Hz (default %(default)g, mode 0)")
    parser.add_argument("--band", type=float,
                        help="band edge in Hz (default fs/%d, an OSR of %d)" % (2 * OSR, OSR))
    tone = parser.add_mutually_exclusive_group()
    tone.add_argument("--tone-bin", type=int, help="bin of the tone")
    tone.add_argument("--tone-frequency", type=float, help="frequency of the tone in Hz, on a bin")
    parser.add_argument("--drop", type=int, default=0,
                        help="leading bits to drop, such as those of reset and start-up (default 0)")
    parser.add_argument("--length", type=int,
                        help="bits to analyse after the dropped ones (default all that remain)")
    parser.add_argument("--choose-bin", type=float, metavar="HZ",
                        help="print the coherent bin nearest to HZ for --length bits, and read no file")
    arguments = parser.parse_args(argv)

    if arguments.choose_bin is not None:
        if arguments.file is not None or arguments.length is None:
            parser.error("--choose-bin takes --length and no file")
    elif arguments.file is None:
        parser.error("no bit stream file given")
    elif arguments.tone_bin is None and arguments.tone_frequency is None:
        parser.error("give the tone as --tone-bin or --tone-frequency")
    if arguments.drop < 0 or (arguments.length is not None and arguments.length < 1):
        parser.error("--drop must be 0 or more and --length 1 or more")
    return arguments


def main(argv=None):
    arguments = parse_arguments(argv)
    fs = arguments.fs
    band = fs / (2 * OSR) if arguments.band is None else arguments.band

    try:
        # Choose a bin only
        if arguments.choose_bin is not None:
            index = coherent_bin(arguments.choose_bin, fs, arguments.length, band)
            print("tone_bin = %d" % index)
            print("tone_hz = %.6f" % (index * fs / arguments.length))
            return 0

        # Cut the stream to the analysed part
        stream = read_bits(arguments.file)
        end = len(stream) if arguments.length is None else arguments.drop + arguments.length
        if end > len(stream):
            raise SpectrumError("%s has %d bits, fewer than %d dropped and %d analysed"
                                % (arguments.file, len(stream), arguments.drop, arguments.length))
        stream = stream[arguments.drop:end]
        if len(stream) < MIN_BITS:
            raise SpectrumError("%s has %d bits after dropping %d; at least %d are needed"
                                % (arguments.file, len(stream), arguments.drop, MIN_BITS))
        if len(stream) & (len(stream) - 1):
            raise SpectrumError("%s has %d bits after dropping %d; the analysis takes a power of two"
                                " (set --drop or --length)" % (arguments.file, len(stream), arguments.drop))

        # Measure and print
        if arguments.tone_bin is not None:
            tone_bin = arguments.tone_bin
        else:
            tone_bin = tone_bin_of(arguments.tone_frequency, fs, len(stream))
        figures = analyse(stream, fs, band, tone_bin)
    except SpectrumError as error:
        print("spectrum: error: %s" % error, file=sys.stderr)
        return 1

    print("bits = %d" % figures["bits"])
    print("tone_bin = %d" % figures["tone_bin"])
    print("tone_hz = %.6f" % figures["tone_hz"])
    print("band_hz = %.6f" % figures["band_hz"])
    print("noise_bins = %d" % figures["noise_bins"])
    for name in ("signal_dbfs", "noise_dbfs", "sndr_db", "dr_db"):
        print("%s = %.3f" % (name, figures[name]))
    print("mean = %.6f" % figures["mean"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
