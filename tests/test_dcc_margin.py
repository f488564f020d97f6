"""Duty-cycle corrector margin tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import dcc_margin  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1e-9
FREQ = np.geomspace(1e5, 2e8, 2000)


def loop_duties(gain, pole, cycles=600, step_at=50, jump=0.01, start=0.45, chain=1.0):
    """Return per-cycle (duty_in, duty_out) of a sampled loop: a sense filter, then an integrator.

    The chain passes the input duty on with a gain of its own, as the skewing stages do.
    """
    duty_in = np.full(cycles, start)
    duty_in[step_at:] += jump
    duty_out = np.empty(cycles)
    correction = 0.5 - chain * start
    sense = 0.5
    for k in range(cycles):
        duty_out[k] = chain * duty_in[k] + correction
        correction -= gain * (sense - 0.5)
        sense += pole * (duty_out[k] - sense)
    return duty_in, duty_out


def expected_margin(gain, pole):
    """Return (crossover in Hz, margin in degrees) of the same loop from its z-domain ratio."""
    z = np.exp(2j * np.pi * FREQ * PERIOD)
    ratio = gain * (pole / (z - 1 + pole)) / (z - 1)
    return dcc_margin.phase_margin(FREQ, ratio)


def square_wave(duties, points=50, vdd=1.8, edge=PERIOD / 30):
    """Return (t, v) of a clock whose cycle k is high for duties[k] of the period, with ramps."""
    index = np.arange(len(duties) * points)
    t = index * (PERIOD / points)
    cycle = index // points
    phase = (index % points) * (PERIOD / points) - PERIOD / 4
    high_end = np.asarray(duties)[cycle] * PERIOD
    rise = np.clip(phase / edge + 0.5, 0, 1)
    fall = np.clip((high_end - phase) / edge + 0.5, 0, 1)
    return t, vdd * np.minimum(rise, fall)


# return ratio
@pytest.mark.parametrize("gain, pole, chain", [(0.02, 0.5, 1.0), (0.02, 0.05, 1.0), (0.05, 0.03, 1.0),
                                               (0.02, 0.05, 1.6), (0.02, 0.05, 0.85)])
def test_margin_matches_sampled_loop(gain, pole, chain):
    print(f"checking a loop of gain {gain} a cycle, sense pole {pole} a cycle and chain gain {chain}")
    duty_in, duty_out = loop_duties(gain, pole, cycles=3000, chain=chain)
    ratio, found_chain = dcc_margin.return_ratio(duty_in, duty_out, 50, PERIOD, FREQ)
    crossover, margin = dcc_margin.phase_margin(FREQ, ratio)
    want_crossover, want_margin = expected_margin(gain, pole)
    assert found_chain == pytest.approx(chain, rel=0.03)
    assert crossover == pytest.approx(want_crossover, rel=0.01)
    assert margin == pytest.approx(want_margin, abs=0.5)


def test_chain_gain_both_ways():
    print("checking the chain's own gain on steps up and down")
    duty_in = np.array([0.45] * 5 + [0.46] * 10)
    up = dcc_margin.chain_gain(duty_in, 0.5 + 1.6 * (duty_in - 0.45), 5)
    down = dcc_margin.chain_gain(duty_in[::-1], 0.5 + 0.85 * (duty_in[::-1] - 0.46), 10)
    assert up == pytest.approx(1.6)
    assert down == pytest.approx(0.85)


def test_margin_tells_damped_from_ringing():
    print("checking that a slow sense pole lowers the margin")
    _, damped = expected_margin(0.02, 0.5)
    _, ringing = expected_margin(0.02, 0.01)
    assert damped > 80
    assert ringing < 40


def test_margin_sign_of_feedback():
    print("checking that a loop that pushes the wrong way gives a negative margin")
    z = np.exp(2j * np.pi * FREQ * PERIOD)
    _, margin = dcc_margin.phase_margin(FREQ, -0.02 * (0.5 / (z - 0.5)) / (z - 1))
    assert margin < 0
    _, margin = dcc_margin.phase_margin(FREQ, 0.02 * (0.5 / (z - 0.5)) / (z - 1))
    assert margin > 80


def test_step_outside_record_fails():
    duty_in, duty_out = loop_duties(0.02, 0.5, cycles=100)
    with pytest.raises(ValueError, match="outside"):
        dcc_margin.return_ratio(duty_in, duty_out, 97, PERIOD, FREQ)
    with pytest.raises(ValueError, match="outside"):
        dcc_margin.return_ratio(duty_in, duty_out, 0, PERIOD, FREQ)
    with pytest.raises(ValueError, match="outside"):
        dcc_margin.return_ratio(duty_in, duty_out, 99, PERIOD, FREQ)


def test_no_step_fails():
    duty = np.full(200, 0.5)
    with pytest.raises(ValueError, match="did not step"):
        dcc_margin.return_ratio(duty, duty, 50, PERIOD, FREQ)
    duty_in = np.array([0.45] * 50 + [0.46] * 150)
    with pytest.raises(ValueError, match="too little"):
        dcc_margin.return_ratio(duty_in, np.full(200, 0.5), 50, PERIOD, FREQ)


def test_gain_never_crossing_fails():
    with pytest.raises(ValueError, match="stays above"):
        dcc_margin.phase_margin(FREQ, np.full(len(FREQ), 10 + 0j))
    with pytest.raises(ValueError, match="already"):
        dcc_margin.phase_margin(FREQ, np.full(len(FREQ), 0.5 + 0j))


# waveforms
@pytest.mark.parametrize("duty", [0.40, 0.60])
def test_cycle_duties_known_clock(duty):
    print(f"checking per-cycle duty of a {duty:.0%} clock")
    t, v = square_wave(np.full(20, duty))
    starts, duties = dcc_margin.cycle_duties(t, v, 0.9)
    assert len(duties) == 19
    assert duties == pytest.approx(np.full(19, duty), abs=1e-6)
    assert np.diff(starts) == pytest.approx(np.full(18, PERIOD), rel=1e-6)


def test_cycle_duties_need_edges():
    t = np.arange(0, 10 * PERIOD, PERIOD / 50)
    with pytest.raises(ValueError, match="rising edges"):
        dcc_margin.cycle_duties(t, np.zeros_like(t), 0.9)


def test_pairing_follows_the_output_lag():
    print("checking that each input cycle meets the output cycle just after it")
    in_starts = np.arange(10) * PERIOD
    out_starts = in_starts + 0.35 * PERIOD
    in_index, out_index = dcc_margin.pair_cycles(in_starts, out_starts)
    assert list(in_index) == list(range(10))
    assert list(out_index) == list(range(10))
    in_index, out_index = dcc_margin.pair_cycles(in_starts[1:], out_starts)
    assert list(in_index) == list(range(9))
    assert list(out_index) == list(range(1, 10))


def test_pairing_missing_output_cycle_fails():
    in_starts = np.arange(10) * PERIOD
    out_starts = np.delete(in_starts + 0.35 * PERIOD, 4)
    with pytest.raises(ValueError, match="whole period"):
        dcc_margin.pair_cycles(in_starts, out_starts)


def test_margin_from_wave_file(tmp_path):
    print("checking the whole measure on a written clock file")
    gain, pole = 0.03, 0.2
    duty_in, duty_out = loop_duties(gain, pole, cycles=400, step_at=60, chain=1.3)
    t, v_in = square_wave(duty_in)
    _, v_out = square_wave(duty_out)
    shift = 15
    v_out = np.concatenate([np.zeros(shift), v_out[:-shift]])
    path = tmp_path / "dcc_wave.txt"
    rows = "\n".join(f"{a:.9e} {b:.6f} {c:.6f}" for a, b, c in zip(t, v_out, v_in))
    path.write_text("time v(clkout) v(ckd)\n" + rows + "\n")
    crossover, margin, chain = dcc_margin.margin_from_wave(path, 1.8, 59.9 * PERIOD)
    want_crossover, want_margin = expected_margin(gain, pole)
    assert chain == pytest.approx(1.3, rel=0.01)
    assert crossover == pytest.approx(want_crossover, rel=0.02)
    assert margin == pytest.approx(want_margin, abs=1)


def test_margin_from_garbled_file_fails():
    with pytest.raises(ValueError):
        dcc_margin.margin_from_wave(CASES / "dcc_wave_garbled.txt", 1.8, 5e-9)


def test_margin_from_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        dcc_margin.margin_from_wave(tmp_path / "absent.txt", 1.8, 5e-9)
