"""Real-number model against the loop equations."""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "modulator.sv", ROOT / "benches" / "model_tb.sv"]


def equations(amplitude, offset, tone_bin, points, cycles):
    """Bits of the ideal loop: both integrators take the held bit, then the comparator decides."""
    v1 = v2 = 0.0
    bit = 0
    bits = []
    for n in range(cycles):
        u = offset + amplitude * math.sin(6.283185307179586 * tone_bin * (n % points) / points)
        feedback = 1.0 if bit else -1.0
        v1, v2 = v1 + (0.25 * u + -0.25 * feedback), v2 + (0.5 * v1 + -0.25 * feedback)
        bit = 1 if v2 > 0.0 else 0
        bits.append(bit)
    return bits


def simulate(tmp_path, *plusargs):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is missing"
    binary = tmp_path / "model.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(binary)] + [str(path) for path in SOURCES], check=True)
    bits_path = tmp_path / "bits.txt"
    result = subprocess.run(["vvp", "-n", str(binary), f"+bits={bits_path}"] + list(plusargs),
                            check=True, capture_output=True, text=True)
    print(result.stdout)
    return [int(line) for line in bits_path.read_text().split()], result.stdout


@pytest.mark.parametrize("amplitude, offset", [(0.5, 0.0), (0.0, 0.3), (0.0, -0.5), (0.8, 0.05)])
def test_ideal_model_equals_equations(tmp_path, amplitude, offset):
    print(f"ideal model, amplitude {amplitude}, offset {offset}, 4096 bits")
    bits, _ = simulate(tmp_path, f"+amplitude={amplitude}", f"+offset={offset}", "+tone_bin=37",
                       "+points=4096", "+cycles=4096")
    expected = equations(amplitude, offset, 37, 4096, 4096)
    assert len(bits) == len(expected)
    mismatches = [n for n, (got, want) in enumerate(zip(bits, expected)) if got != want]
    assert not mismatches, f"first mismatch at bit {mismatches[0]}"


def test_dc_mean_follows_input_sign(tmp_path):
    print("DC of +0.5 and -0.5 V, 1024 bits each")
    means = []
    for offset in (0.5, -0.5):
        bits, _ = simulate(tmp_path, f"+offset={offset}", "+cycles=1024")
        means.append(sum(2 * bit - 1 for bit in bits) / len(bits))
    assert means[0] == pytest.approx(0.5, abs=0.01)
    assert means[1] == pytest.approx(-0.5, abs=0.01)


def test_swapped_dac_weight_drives_the_states_to_their_clip(tmp_path):
    print("integrator two's DAC weight with either sign, DC of 0.1 V, states clipped at 1.5 V")
    extremes = []
    for weight in (-0.25, 0.25):
        _, output = simulate(tmp_path, "+offset=0.1", "+cycles=4096", f"+w_dac2={weight}", "+swing1=1.5",
                             "+swing2=1.5")
        line = next(line for line in output.splitlines() if line.startswith("record:"))
        values = [float(word) for word in line.replace(",", " ").split() if word[0] in "-0123456789"]
        extremes.append(max(abs(value) for value in values))
    assert extremes[0] < 0.5
    assert extremes[1] == pytest.approx(1.5)


def test_clipping_holds_the_states(tmp_path):
    print("0.9 FS overload with both states clipped at 0.8 V")
    _, output = simulate(tmp_path, "+overload=0.9", "+overload_cycles=4096", "+tone_bin=3", "+points=4096",
                         "+cycles=16", "+swing1=0.8", "+swing2=0.8")
    line = next(line for line in output.splitlines() if line.startswith("overload:"))
    values = [float(word) for word in line.replace(",", " ").split() if word[0] in "-0123456789"]
    assert min(values) >= -0.8 and max(values) <= 0.8
    assert max(abs(value) for value in values) == pytest.approx(0.8)
