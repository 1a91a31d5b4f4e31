#!/usr/bin/env python3
"""Datasheet plots of the modulator's bit streams"""

import argparse
import math
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402

# Stop with the install command when matplotlib is missing, because CI does not install it
try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
except ImportError:
    sys.exit("plots: error: matplotlib is missing; install it with python3 -m pip install matplotlib")

RATES = {0: 1.024e6, 1: 2.048e6}
WIDTH = 8.0
HEIGHT = 5.0
DPI = 100
SPLIT = 2.0
GROUPS_PER_DECADE = 100

USAGE = """\
A bit stream file is the one that scripts/spectrum.py reads (one bit a line,
1 for +VREF and 0 for -VREF, # for comments). After --drop, its length must be
a power of two of at least 65536 bits, and its tone must be coherent. The tone
is taken as the strongest bin in the band.

A sweep file holds two columns separated by blanks, the input amplitude in
dBFS and the SNDR in dB, one row a point. Blank lines and lines that begin
with # are skipped.

Every PNG carries the script's name and its input files in its text chunks.
"""


class PlotError(Exception):
    pass


def read_sweep(path):
    """Read amplitude and SNDR pairs, sorted by amplitude"""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise PlotError("no sweep file %s" % path)
    except OSError as error:
        raise PlotError("cannot read %s: %s" % (path, error.strerror))

    points = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        try:
            if len(fields) != 2:
                raise ValueError
            amplitude, sndr = (float(field) for field in fields)
        except ValueError:
            raise PlotError("%s line %d: '%s' is not an amplitude and an SNDR" % (path, number, text[:40]))
        if not (math.isfinite(amplitude) and math.isfinite(sndr)):
            raise PlotError("%s line %d: '%s' is not finite" % (path, number, text[:40]))
        points.append((amplitude, sndr))

    if len(points) < 2:
        raise PlotError("%s holds fewer than 2 points" % path)
    return sorted(points)


def strongest_bin(stream, fs, band):
    """Strongest bin of the band, clear of the DC bins"""
    power = spectrum.power_spectrum(stream)
    edge = spectrum.band_bin(fs, band, len(stream))
    lowest = spectrum.DC_BINS + spectrum.TONE_HALF_WIDTH
    return lowest + int(numpy.argmax(power[lowest:edge - spectrum.TONE_HALF_WIDTH + 1]))


def finish(figure, path, run, sources):
    """Label the run, save small and report"""
    if run:
        figure.text(0.99, 0.01, "run: %s" % run, ha="right", va="bottom", fontsize=7, color="0.4")
    metadata = {"Software": "scripts/plots.py", "Source": ", ".join(sources)}
    if run:
        metadata["Comment"] = "run: %s" % run
    figure.savefig(path, dpi=DPI, metadata=metadata)
    pyplot.close(figure)
    print("wrote %s (%d bytes)" % (path, os.path.getsize(path)))


def plot_spectrum(mode, path, drop, out, run):
    """Output spectrum of one bit stream, with the band edge marked"""
    fs = RATES[mode]
    band = fs / (2 * spectrum.OSR)
    stream = spectrum.read_bits(path)[drop:]
    if len(stream) < spectrum.MIN_BITS or len(stream) & (len(stream) - 1):
        raise PlotError("%s has %d bits after dropping %d; a power of two of at least %d is needed"
                        % (path, len(stream), drop, spectrum.MIN_BITS))
    tone_bin = strongest_bin(stream, fs, band)
    figures = spectrum.analyse(stream, fs, band, tone_bin)
    length = len(stream)
    print("mode %d: %s, %d bits, tone at bin %d (%.1f Hz), signal %.2f dBFS, SNDR %.2f dB, DR %.2f dB"
          % (mode, path, length, tone_bin, figures["tone_hz"], figures["signal_dbfs"],
             figures["sndr_db"], figures["dr_db"]))

    # Scale each bin by the window's noise bandwidth, so that the tone's peak reads its own level
    power = spectrum.power_spectrum(stream) * 1.5
    frequency = numpy.arange(len(power)) * fs / length
    level = 10 * numpy.log10(numpy.maximum(power, 1e-30) / spectrum.FULL_SCALE_POWER)

    # Average the bins far above the band in log-spaced groups, to keep the picture small
    keep = (frequency > 0) & (frequency <= SPLIT * band)
    start = numpy.count_nonzero(frequency <= SPLIT * band)
    decades = math.log10(frequency[-1] / frequency[start])
    edges = numpy.geomspace(frequency[start], frequency[-1], int(decades * GROUPS_PER_DECADE) + 1)
    groups = numpy.unique(numpy.append(numpy.searchsorted(frequency, edges), len(power)))
    upper_frequency = []
    upper_level = []
    for first, last in zip(groups[:-1], groups[1:]):
        upper_frequency.append(math.sqrt(frequency[first] * frequency[last - 1]))
        upper_level.append(10 * math.log10(numpy.mean(power[first:last]) / spectrum.FULL_SCALE_POWER))

    figure, axes = pyplot.subplots(figsize=(WIDTH, HEIGHT))
    axes.semilogx(frequency[keep], level[keep], color="tab:blue", linewidth=0.6, label="each bin")
    axes.semilogx(upper_frequency, upper_level, color="tab:green", linewidth=0.8,
                  label="mean of the bins in each 1/%d decade" % GROUPS_PER_DECADE)
    axes.axvline(band, color="tab:red", linestyle="--", linewidth=1)
    axes.text(band * 1.08, -15, "band edge\n%g kHz" % (band / 1e3), color="tab:red", fontsize=9, va="top")
    axes.set_xlim(fs / length, fs / 2)
    axes.set_ylim(-180, 10)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power (dBFS, NBW %.2f Hz)" % (1.5 * fs / length))
    axes.set_title("Output spectrum, mode %d (%g MHz), %d bits, Hann window" % (mode, fs / 1e6, length))
    axes.grid(True, which="both", linewidth=0.3, color="0.8")
    axes.text(0.02, 0.04, "signal %.1f dBFS at %.1f Hz\nin-band noise %.1f dBFS\nSNDR %.1f dB"
              % (figures["signal_dbfs"], figures["tone_hz"], figures["noise_dbfs"], figures["sndr_db"]),
              transform=axes.transAxes, fontsize=9, va="bottom",
              bbox={"facecolor": "white", "edgecolor": "0.7"})
    axes.legend(loc="lower right", fontsize=9)
    figure.tight_layout()
    finish(figure, os.path.join(out, "spectrum_mode%d.png" % mode), run, [path])


def plot_sweep(sweeps, out, run):
    """SNDR against input amplitude, one line a mode"""
    figure, axes = pyplot.subplots(figsize=(WIDTH, HEIGHT))
    for mode, path in sweeps:
        points = read_sweep(path)
        amplitude, sndr = zip(*points)
        peak = max(points, key=lambda point: point[1])
        print("mode %d: %s, %d points, peak SNDR %.2f dB at %.2f dBFS" % (mode, path, len(points), peak[1], peak[0]))
        axes.plot(amplitude, sndr, marker="o", markersize=3, linewidth=1,
                  label="mode %d (%g MHz), peak %.1f dB at %.1f dBFS" % (mode, RATES[mode] / 1e6, peak[1], peak[0]))
    axes.set_xlabel("Input amplitude (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("SNDR against input amplitude, band fs/%d" % (2 * spectrum.OSR))
    axes.grid(True, linewidth=0.3, color="0.8")
    axes.legend(loc="upper left", fontsize=9)
    figure.tight_layout()
    finish(figure, os.path.join(out, "sndr_sweep.png"), run, [path for mode, path in sweeps])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's spectrum and SNDR sweep plots.",
                                     epilog=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    for mode in RATES:
        parser.add_argument("--mode%d-bits" % mode, metavar="FILE", help="bit stream file of mode %d" % mode)
        parser.add_argument("--mode%d-sweep" % mode, metavar="FILE", help="sweep file of mode %d" % mode)
    parser.add_argument("--drop", type=int, default=0, help="leading bits to drop from each bit stream")
    parser.add_argument("--run", default="", help="name of the run that made the inputs, printed on each plot")
    parser.add_argument("--out", default="doc", help="folder of the PNGs (default doc)")
    arguments = parser.parse_args(argv)

    streams = [(mode, getattr(arguments, "mode%d_bits" % mode)) for mode in RATES]
    streams = [(mode, path) for mode, path in streams if path]
    sweeps = [(mode, getattr(arguments, "mode%d_sweep" % mode)) for mode in RATES]
    sweeps = [(mode, path) for mode, path in sweeps if path]
    if not streams and not sweeps:
        parser.error("give at least one bit stream or sweep file")

    try:
        os.makedirs(arguments.out, exist_ok=True)
        for mode, path in streams:
            plot_spectrum(mode, path, arguments.drop, arguments.out, arguments.run)
        if sweeps:
            plot_sweep(sweeps, arguments.out, arguments.run)
    except (PlotError, spectrum.SpectrumError) as error:
        print("plots: error: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
