"""Tests of the jitter estimate."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import noise  # noqa: E402
from model.blocks import Blocks  # noqa: E402


def report(name, value):
    print(f"{name} = {value:.6g}")


def test_white_sequence_integrates_to_its_variance():
    rng = np.random.default_rng(7)
    sigma = 2e-12
    frequency, density = noise.sequence_density(rng.normal(0, sigma, 65536), 100e6)
    total = math.sqrt(np.sum(density) * (frequency[1] - frequency[0]))
    band = noise.integrate_ps(frequency, density)
    report("white_total_ps", total * 1e12)
    report("white_band_ps", band)
    assert total == pytest.approx(sigma, rel=0.05)

    # the offset band holds (50 MHz - 10 kHz) / 50 MHz of a white density up to 50 MHz
    assert band == pytest.approx(sigma * 1e12 * math.sqrt((50e6 - 10e3) / 50e6), rel=0.05)


def test_flat_density_integral():
    frequency = np.geomspace(1e3, 1e8, 2000)
    found = noise.integrate_ps(frequency, np.full_like(frequency, 1e-30))
    assert found == pytest.approx(math.sqrt(1e-30 * (50e6 - 10e3)) * 1e12, rel=1e-3)


def test_flicker_density_integral():
    frequency = np.geomspace(1e3, 1e8, 4000)
    found = noise.integrate_ps(frequency, 1e-24 / frequency)
    assert found == pytest.approx(math.sqrt(1e-24 * math.log(50e6 / 10e3)) * 1e12, rel=1e-3)


def test_spectrum_split():
    grid = [1e4 * 10 ** (k / 2) for k in range(9)]
    spectrum = noise.Spectrum(grid, [4e-24 + 2e-16 / f for f in grid])
    white, flicker = spectrum.white_and_flicker()
    assert white == pytest.approx(4e-24, rel=0.01)
    assert flicker == pytest.approx(2e-16, rel=0.01)
    assert spectrum(1e6) == pytest.approx(4e-24 + 2e-22, rel=0.05)


def test_bad_spectrum_fails():
    with pytest.raises(noise.NoiseError):
        noise.Spectrum([1e4, 1e5], [1e-20, float("nan")])
    with pytest.raises(noise.NoiseError):
        noise.Spectrum([1e4], [1e-20])


def synthetic_kicks(h, period=1e-9, charge=2e-15, kicks=30, spacing=8 + 1 / 30):
    """Edges of a clean oscillator and of one whose edges move by h(phase) * charge at each kick."""
    edges = 50e-9 + period * np.arange(400)
    times = [80e-9 + k * spacing * period for k in range(kicks)]
    node_rises = edges - 0.3 * period
    shifted = edges.copy()
    for time in times:
        phase = ((time - node_rises[node_rises <= time][-1]) / period) % 1
        shifted[edges > time] += h(phase) * charge
    return edges, shifted, times, node_rises


def test_kick_sensitivity_reads_a_known_isf():
    def h(phase):
        return 2e3 * math.sin(2 * math.pi * phase) + 500.0
    flat, kicked, times, rises = synthetic_kicks(h)
    phases, sensitivity = noise.kick_sensitivity(flat, kicked, times, rises, 2e-15)
    expected = [h(p) for p in phases]
    report("isf_kicks_read", len(phases))
    assert len(phases) >= 28
    assert sensitivity == pytest.approx(expected, rel=1e-6, abs=1e-3)


def test_kick_sensitivity_too_few_kicks_fails():
    flat, kicked, times, rises = synthetic_kicks(lambda p: 1e3, kicks=10)
    with pytest.raises(noise.NoiseError):
        noise.kick_sensitivity(flat, kicked, times, rises, 2e-15)


def test_ring_noise_white_and_flicker():
    phases = np.linspace(0, 1, 40, endpoint=False)
    sensitivity = 1e3 * np.cos(2 * np.pi * phases) + 200.0
    points = [(1e-23, 1e-16)] * 16
    result = noise.ring_noise(phases, sensitivity, {"m1": points}, 6, 0.0, [])

    # white sees the mean square of h, flicker its mean
    assert result.white == pytest.approx(6 * 1e-23 * (1e6 / 2 + 200.0 ** 2), rel=0.02)
    assert result.flicker == pytest.approx(6 * 1e-16 * 200.0 ** 2, rel=0.02)


def test_lag_from_step_reads_known_response():
    period, t0, gain, step = 1e-9, 80e-9, 200e6, 0.01
    tau, prompt = 15e-9, 0.3
    flat = 20e-9 + period * np.arange(180)
    elapsed = np.clip(flat - t0, 0, None)
    extra = gain * step * (elapsed - (1 - prompt) * tau * (1 - np.exp(-elapsed / tau)))
    stepped = flat - extra * period
    found_tau, found_prompt, found_gain = noise.lag_from_step(flat, stepped, t0, step)
    report("step_tau_ns", found_tau * 1e9)
    assert found_tau == pytest.approx(tau, rel=0.03)
    assert found_prompt == pytest.approx(prompt, abs=0.02)
    assert found_gain == pytest.approx(gain, rel=0.01)


def test_edge_jitter_scales_with_delay():
    one = noise.edge_jitter_s(1e-9, 0.3e-3, 1.8, 100e6)
    two = noise.edge_jitter_s(2e-9, 0.3e-3, 1.8, 100e6)
    assert two == pytest.approx(2 * one)
    assert 0.01e-12 < one < 1e-12


def test_ef1_residue_is_first_order_shaped():
    blocks = Blocks()
    residue = noise.ef1_residue(blocks, 32 / 3, cycles=16384)
    frequency, density = noise.sequence_density(residue, blocks.fref_hz)
    tunit = blocks.tunit_s()
    report("ef1_residue_rms_ps", float(np.std(residue)) * 1e12)

    # q(n) - q(n-1) with q uniform over one unit has variance tunit^2 / 6
    assert np.std(residue) == pytest.approx(tunit / math.sqrt(6), rel=0.2)
    low = density[(frequency > 0.5e6) & (frequency < 2e6)].mean()
    high = density[(frequency > 40e6) & (frequency < 50e6)].mean()
    assert low < high / 30


def test_mash_output_averages_to_fraction():
    out = noise.mash11(round(2 / 3 * 2 ** 20), 30000)
    assert set(out) <= {-1, 0, 1, 2}
    assert np.mean(out) == pytest.approx(2 / 3, abs=1e-3)


def test_noise_deck_lists_every_copy():
    device = ("xm1", "d", "g", "vss", "vss", "sky130_fd_pr__nfet_01v8", "w=1 l=0.15")
    mirror = ("xm2", "g", "g", "vss", "vss", "sky130_fd_pr__nfet_01v8", "w=1 l=0.15")
    copies = {"p0_xm1": (device, {"d": 0.9, "g": "shared", "vss": 0.0}),
              "diode": (mirror, {"g": "shared", "vss": 0.0})}
    deck = noise.noise_deck(copies, ["p0_xm1"], (1e4, 1e8), "probe")
    assert "x_p0_xm1 d_p0_xm1 shared s_p0_xm1 b_p0_xm1 sky130_fd_pr__nfet_01v8" in deck
    assert "x_diode shared shared s_diode b_diode" in deck
    assert deck.count("echo \"nz_p0_xm1_") == 5
    assert "nz_diode" not in deck
    with pytest.raises(noise.NoiseError):
        noise.noise_deck(copies, ["diode"], (1e4, 1e8), "probe")
    with pytest.raises(noise.NoiseError):
        noise.read_spectra({"nz_p0_xm1_0": 1e-11}, ["p0_xm1"], (1e4, 1e8))
