"""Tests of the model's response from the loop bench's start."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import bench_loop  # noqa: E402
from model import loop as zloop  # noqa: E402
from model.blocks import Blocks  # noqa: E402
from spice_run import BenchError  # noqa: E402

STEP = 250e-12
PERIOD = 10e-9
KVCO = 300e6
RATIO = 10
FREF = 100e6


def report(name, value):
    print(f"{name} = {value:.6g}")


def first_order_blocks(alpha):
    """Blocks whose filter acts as R alone, so that each cycle takes alpha of the error away."""
    blocks = Blocks()
    blocks.r_ohm, blocks.c1_f, blocks.c2_f = 10e3, 1.0, 1e-15
    blocks.icp_a = [alpha * RATIO * blocks.fref_hz / (KVCO * blocks.r_ohm)] * 16
    blocks.f_lo_hz = [900e6] * 8
    blocks.f_hi_hz = [1200e6] * 8
    blocks.kvco_lo_hz_per_v = [KVCO] * 8
    blocks.kvco_hi_hz_per_v = [KVCO] * 8
    blocks.dtc_intrinsic_s = 1e-9
    return blocks


def first_order_start(alpha, start, vctl_offset, step, step_cycle, cycles):
    """e(n+1) = (1 - alpha) e(n) - drift, less the step from its cycle on, in closed form."""
    drift = PERIOD * KVCO * vctl_offset / (RATIO * FREF)
    n = np.arange(cycles)
    errors = (1 - alpha) ** n * (start + drift / alpha) - drift / alpha
    after = n >= step_cycle
    errors[after] -= step * (1 - alpha) ** (n[after] - step_cycle)
    return errors


@pytest.mark.parametrize("alpha, start, vctl_offset", [(0.3, 300e-12, 0.02), (0.6, -100e-12, -0.01)])
def test_start_first_order(alpha, start, vctl_offset):
    found = zloop.start_response(first_order_blocks(alpha), 2, 7, RATIO, start, vctl_offset,
                                 STEP, 9, 20)
    expected = first_order_start(alpha, start, vctl_offset, STEP, 9, 20)
    report(f"start_alpha{alpha}_cycle1_ps", found[1] * 1e12)
    report(f"start_alpha{alpha}_cycle9_ps", found[9] * 1e12)
    assert found == pytest.approx(list(expected), rel=1e-3, abs=1e-16)


def test_faster_start_moves_fb_earlier():
    print("start: a vctl above lock takes 60 ps a cycle off the error, one below adds it")
    blocks = first_order_blocks(0.5)
    up = zloop.start_response(blocks, 2, 7, RATIO, 0.0, 0.02, STEP, 50, 2)
    down = zloop.start_response(blocks, 2, 7, RATIO, 0.0, -0.02, STEP, 50, 2)
    assert up[1] == pytest.approx(-60e-12, rel=1e-3)
    assert down[1] == pytest.approx(60e-12, rel=1e-3)


def test_step_response_starts_at_rest():
    blocks = Blocks()
    step = zloop.step_response(blocks, 4, 7, 32 / 3, STEP, 40)
    start = zloop.start_response(blocks, 4, 7, 32 / 3, 0.0, 0.0, STEP, 0, 40)
    assert step == start


def test_start_and_step_add_and_settle():
    print("start: the plan's loop from 300 ps and 20 mV, with the step at cycle 95")
    blocks = Blocks()
    whole = zloop.start_response(blocks, 4, 7, 32 / 3, 300e-12, 0.02, STEP, 95, 135)
    alone = zloop.start_response(blocks, 4, 7, 32 / 3, 300e-12, 0.02, 0.0, 0, 400)
    step = zloop.step_response(blocks, 4, 7, 32 / 3, STEP, 40)
    report("start_tail_at_step_ps", alone[94] * 1e12)
    assert whole[:95] == pytest.approx(alone[:95], abs=1e-18)
    assert whole[95:] == pytest.approx(list(np.add(alone[95:135], step)), abs=1e-18)

    # The type-II loop takes out the frequency offset with no error left
    assert abs(alone[-1]) < 0.5e-12


# Comparison with the loop bench's settling run

def fitted(monkeypatch, alpha):
    from model import blocks
    monkeypatch.setattr(blocks, "at_lock_point", lambda figures, corner: first_order_blocks(alpha))
    return {"band": 2, "icp_table": [7] * 8, "figures": {}}


def run_residual(alpha, before, locked, offset=5e-12):
    """The run's residual after the step, taken from its mean over the locked cycles."""
    errors = first_order_start(alpha, bench_loop.START_ERROR, bench_loop.VCTL_OFFSET, STEP,
                               before, before + 45) + offset
    return errors[before:] - np.mean(errors[before - locked:before])


def test_step_error_from_the_start(monkeypatch):
    print("model match: a run that starts as the model does, then 25 and 50 ps off")
    preset = fitted(monkeypatch, 0.3)
    channel = bench_loop.Channel(10, 0, True)
    residual = run_residual(0.3, 30, 20)
    assert bench_loop.model_step_error("tt", preset, channel, residual, 30, 20) == \
        pytest.approx(0, abs=1e-6)

    # Pick the larger of two misses in either order
    for first, second in ((25e-12, -50e-12), (-50e-12, 25e-12)):
        shifted = residual.copy()
        shifted[3] += first
        shifted[17] += second
        found = bench_loop.model_step_error("tt", preset, channel, shifted, 30, 20)
        report("step_err_two_misses_pct", found)
        assert found == pytest.approx(20, rel=1e-6)


def test_step_error_takes_the_runs_window(monkeypatch):
    print("model match: a window of 10 cycles against one of 20 moves every cycle alike")
    preset = fitted(monkeypatch, 0.3)
    channel = bench_loop.Channel(10, 0, True)
    residual = run_residual(0.3, 30, 20)
    errors = first_order_start(0.3, bench_loop.START_ERROR, bench_loop.VCTL_OFFSET, STEP, 30, 30)
    shift = abs(np.mean(errors[20:30]) - np.mean(errors[10:30]))
    found = bench_loop.model_step_error("tt", preset, channel, residual, 30, 10)
    report("step_err_other_window_pct", found)
    assert shift > 1e-12
    assert found == pytest.approx(shift / STEP * 100, rel=1e-4)


@pytest.mark.parametrize("before, locked", [(30, None), (None, 20), (20, 30), (30, 0)])
def test_step_error_needs_a_whole_window(monkeypatch, before, locked):
    preset = fitted(monkeypatch, 0.3)
    channel = bench_loop.Channel(10, 0, True)
    with pytest.raises(BenchError):
        bench_loop.model_step_error("tt", preset, channel, run_residual(0.3, 30, 20), before,
                                    locked)


def test_step_error_needs_forty_cycles(monkeypatch):
    preset = fitted(monkeypatch, 0.3)
    channel = bench_loop.Channel(10, 0, True)
    with pytest.raises(BenchError):
        bench_loop.model_step_error("tt", preset, channel, run_residual(0.3, 30, 20)[:39], 30, 20)
