"""Spectrum of a bit stream"""

import math
import os
import subprocess
import sys

import numpy
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(ROOT, "scripts", "spectrum.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import spectrum  # noqa: E402
from ideal_loop import second_order_stream, write_bits  # noqa: E402

FS = 1.024e6
LENGTH = 2 ** 16
TONE_BIN = 11


def sine(amplitude, index, length=LENGTH):
    return amplitude * numpy.sin(2 * math.pi * index * numpy.arange(length) / length + 0.3)


def run_script(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


def figures_of(output):
    figures = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, "unparsed line %r" % line
        figures[name] = float(value)
    return figures


@pytest.fixture(scope="module")
def loop_half():
    return second_order_stream(0.5, TONE_BIN, LENGTH)


@pytest.fixture(scope="module")
def loop_quarter():
    return second_order_stream(0.25, TONE_BIN, LENGTH)


# Exact figures of synthetic sequences

def test_known_sndr():
    """A tone with small in-band tones of known power, a DC offset and large tones above the band"""
    small = {40: 1e-4, 77: 2e-4, 101: 5e-5}
    stream = sine(0.5, TONE_BIN) + 0.01 + sine(0.3, 5000) + sine(0.2, 20001)
    for index, amplitude in small.items():
        stream += sine(amplitude, index)
    figures = spectrum.analyse(stream, FS, tone_bin=TONE_BIN)

    noise = sum(amplitude ** 2 / 2 for amplitude in small.values())
    assert figures["signal_dbfs"] == pytest.approx(20 * math.log10(0.5), abs=1e-6)
    assert figures["noise_dbfs"] == pytest.approx(10 * math.log10(noise / 0.5), abs=1e-6)
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(0.125 / noise), abs=1e-6)
    assert figures["dr_db"] == pytest.approx(10 * math.log10(0.5 / noise), abs=1e-6)
    assert figures["mean"] == pytest.approx(0.01, abs=1e-12)
    assert figures["noise_bins"] == 128 + 1 - 3 - 3


def test_white_noise_level():
    """Seeded white noise over 16,381 bins reads within 0.2 dB (about four standard deviations) of its share"""
    length = 2 ** 18
    band = FS / 16
    sigma = 1e-3
    noise = numpy.random.default_rng(5).standard_normal(length) * sigma
    figures = spectrum.analyse(sine(0.5, 1001, length) + noise, FS, band, 1001)

    expected = sigma ** 2 * 2 * figures["noise_bins"] / length
    assert figures["noise_bins"] == 16384 + 1 - 3 - 3
    assert figures["noise_dbfs"] == pytest.approx(10 * math.log10(expected / 0.5), abs=0.2)


def test_shaped_noise_floor():
    """Fourth-order shaped noise of +15 dBFS leaves the band near its true -189 dBFS, far under 120 dB"""
    noise = numpy.diff(numpy.random.default_rng(1).standard_normal(LENGTH + 4) * 0.5, n=4)
    figures = spectrum.analyse(sine(0.5, TONE_BIN) + noise, FS, tone_bin=TONE_BIN)
    assert figures["noise_dbfs"] < -180


def test_synthetic_amplitude_step():
    """Halving the tone lowers signal_dbfs by 6.02 dB"""
    full = spectrum.analyse(sine(0.5, TONE_BIN), FS, tone_bin=TONE_BIN)
    half = spectrum.analyse(sine(0.25, TONE_BIN), FS, tone_bin=TONE_BIN)
    assert full["signal_dbfs"] - half["signal_dbfs"] == pytest.approx(20 * math.log10(2), abs=1e-9)


# Ideal second-order loop

def test_loop_signal_level(loop_half):
    """The loop passes its input unchanged, so a -6.02 dBFS sine reads -6.02 dBFS"""
    figures = spectrum.analyse(loop_half, FS, tone_bin=TONE_BIN)
    assert figures["signal_dbfs"] == pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_loop_amplitude_step(loop_half, loop_quarter):
    """Halving the loop's input lowers signal_dbfs by 6.02 dB"""
    full = spectrum.analyse(loop_half, FS, tone_bin=TONE_BIN)
    half = spectrum.analyse(loop_quarter, FS, tone_bin=TONE_BIN)
    assert full["signal_dbfs"] - half["signal_dbfs"] == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("length, tone_bin, dbfs", [
    (2 ** 16, TONE_BIN, -6), (2 ** 16, TONE_BIN, -60), (2 ** 18, 43, -6), (2 ** 18, 43, -60)])
def test_loop_noise_near_theory(length, tone_bin, dbfs):
    """Signal at its input level, in-band noise within 6 dB above the linear estimate of (1 - 1/z)^2 on 1/3"""
    stream = second_order_stream(10 ** (dbfs / 20), tone_bin, length)
    figures = spectrum.analyse(stream, FS, tone_bin=tone_bin)
    linear = 10 * math.log10((1 / 3) * math.pi ** 4 / (5 * 256 ** 5) / 0.5)
    print("%d bits at %d dBFS: signal %.3f dBFS, noise %.3f dBFS, linear estimate %.3f dBFS"
          % (length, dbfs, figures["signal_dbfs"], figures["noise_dbfs"], linear))
    assert figures["signal_dbfs"] == pytest.approx(dbfs, abs=0.05)
    assert linear <= figures["noise_dbfs"] <= linear + 6


def test_loop_inverted():
    """Swapped signs flip the mean and keep every power figure, with a DC input of 0.3"""
    stream = second_order_stream(0.25, TONE_BIN, LENGTH, offset=0.3)
    straight = spectrum.analyse(stream, FS, tone_bin=TONE_BIN)
    inverted = spectrum.analyse(-stream, FS, tone_bin=TONE_BIN)
    assert straight["mean"] == pytest.approx(0.3, abs=1e-3)
    assert inverted["mean"] == -straight["mean"]
    for name in ("signal_dbfs", "noise_dbfs", "sndr_db", "dr_db"):
        assert inverted[name] == pytest.approx(straight[name], abs=1e-9)


# Command line

@pytest.fixture(scope="module")
def loop_file(tmp_path_factory):
    """A loop's bit stream file with 100 bits of start-up held high ahead of 2^16 analysed bits"""
    path = tmp_path_factory.mktemp("bits") / "loop.txt"
    stream = second_order_stream(0.5, TONE_BIN, LENGTH, drop=100)
    stream[:100] = 1.0
    write_bits(path, stream, ["ideal loop, 100 bits of start-up held high"])
    return str(path), stream[100:]


def test_script_figures(loop_file):
    """The script prints every figure of the analysis, after dropping the start-up bits"""
    path, analysed = loop_file
    result = run_script(path, "--fs", "1.024e6", "--tone-bin", str(TONE_BIN), "--drop", "100")
    assert result.returncode == 0, result.stderr
    printed = figures_of(result.stdout)
    expected = spectrum.analyse(analysed, FS, tone_bin=TONE_BIN)
    assert printed["bits"] == LENGTH
    for name in ("signal_dbfs", "noise_dbfs", "sndr_db", "dr_db"):
        assert printed[name] == pytest.approx(expected[name], abs=0.001)
    assert printed["mean"] == pytest.approx(expected["mean"], abs=1e-6)


def test_script_tone_frequency(loop_file):
    """A tone given on its bin's frequency reads as the bin itself"""
    by_bin = run_script(loop_file[0], "--tone-bin", str(TONE_BIN), "--drop", "100")
    by_frequency = run_script(loop_file[0], "--tone-frequency", str(TONE_BIN * FS / LENGTH), "--drop", "100")
    assert by_frequency.returncode == 0, by_frequency.stderr
    assert by_frequency.stdout == by_bin.stdout


def test_script_tone_off_bin(loop_file):
    """A tone between bins fails, because the window needs a coherent tone"""
    result = run_script(loop_file[0], "--tone-frequency", "180", "--drop", "100")
    assert result.returncode != 0
    assert "not on a bin" in result.stderr


def test_script_without_drop(loop_file):
    """Without the drop the 65,636 bits are no power of two, and the analysis fails"""
    result = run_script(loop_file[0], "--tone-bin", str(TONE_BIN))
    assert result.returncode != 0
    assert "65636 bits" in result.stderr and "power of two" in result.stderr


def test_script_length(loop_file):
    """--length takes 2^16 bits after the drop out of a longer stream"""
    result = run_script(loop_file[0], "--tone-bin", str(TONE_BIN), "--drop", "50", "--length", str(LENGTH))
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["bits"] == LENGTH


@pytest.mark.parametrize("case, message", [
    ("absent_bits.txt", "no bit stream file"),
    ("bits_empty.txt", "holds no bits"),
    ("bits_comments_only.txt", "holds no bits"),
    ("bits_garbled.txt", "line 6: '0x' is not 0 or 1"),
    ("bits_signed.txt", "line 3: '-1' is not 0 or 1"),
    ("bits_short.txt", "has 64 bits after dropping 0"),
])
def test_script_bad_file(case, message):
    """A file that cannot be analysed fails with a message"""
    result = run_script(os.path.join(CASES, case), "--tone-bin", str(TONE_BIN))
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_script_drop_too_many(loop_file):
    """Dropping so many bits that fewer than 2^16 remain fails"""
    result = run_script(loop_file[0], "--tone-bin", str(TONE_BIN), "--drop", "101")
    assert result.returncode != 0
    assert "has 65535 bits after dropping 101" in result.stderr


def test_script_length_too_long(loop_file):
    """Asking for more bits than the file holds fails"""
    result = run_script(loop_file[0], "--tone-bin", str(TONE_BIN), "--drop", "101", "--length", str(LENGTH))
    assert result.returncode != 0
    assert "fewer than 101 dropped and 65536 analysed" in result.stderr


@pytest.mark.parametrize("tone_bin", [3, 128, 500])
def test_script_tone_outside_band(loop_file, tone_bin):
    """A tone on the DC bins, on the band edge or above the band fails"""
    result = run_script(loop_file[0], "--tone-bin", str(tone_bin), "--drop", "100")
    assert result.returncode != 0
    assert "outside the band" in result.stderr


def test_script_without_tone(loop_file):
    """A call without a tone fails"""
    result = run_script(loop_file[0])
    assert result.returncode != 0
    assert "--tone-bin" in result.stderr


# Coherent bin

@pytest.mark.parametrize("frequency, length, expected", [
    (1000, 2 ** 16, 63),
    (171.875, 2 ** 16, 11),
    (1000, 2 ** 18, 255),
    (70, 2 ** 16, 5),
])
def test_coherent_bin(frequency, length, expected):
    """The bin is odd, prime to the length, inside the band and nearest to the frequency"""
    index = spectrum.coherent_bin(frequency, FS, length)
    assert index == expected
    assert index % 2 == 1 and math.gcd(index, length) == 1


def test_coherent_bin_outside_band():
    with pytest.raises(spectrum.SpectrumError, match="outside the band"):
        spectrum.coherent_bin(3000, FS, LENGTH)


def test_script_choose_bin():
    result = run_script("--choose-bin", "1000", "--length", str(2 ** 18), "--fs", "2.048e6")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == {"tone_bin": 127, "tone_hz": pytest.approx(127 * 2.048e6 / 2 ** 18)}
