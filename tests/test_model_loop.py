"""Tests of the sampled loop model."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import loop as zloop  # noqa: E402
from model.blocks import Blocks  # noqa: E402


def report(name, value):
    print(f"{name} = {value:.6g}")


def second_order(fref_hz=1e12):
    """A type-II loop with C2 and the loop delay taken out, sampled fast enough to be continuous."""
    return zloop.Loop(icp_a=100e-6, kvco_hz_per_v=200e6, n_ratio=10, r_ohm=10e3, c1_f=20e-12,
                      c2_f=1e-19, fref_hz=fref_hz, delay_s=0.0)


def test_second_order_bandwidth():
    loop = second_order()
    gain = loop.icp_a * loop.kvco_hz_per_v / loop.n_ratio
    wn = math.sqrt(gain / loop.c1_f)
    zeta = gain * loop.r_ohm / (2 * wn)
    share = 1 + 2 * zeta ** 2
    expected = wn * math.sqrt(share + math.sqrt(share ** 2 + 1)) / (2 * math.pi)
    found = zloop.bandwidth_hz(loop)
    report("second_order_bw_mhz", found / 1e6)
    report("second_order_bw_expected_mhz", expected / 1e6)
    assert found == pytest.approx(expected, rel=0.02)


def test_second_order_margin_and_delay():
    loop = second_order(fref_hz=100e6)
    gain = loop.icp_a * loop.kvco_hz_per_v / loop.n_ratio
    tau = loop.r_ohm * loop.c1_f
    wc = math.sqrt((gain ** 2 * tau ** 2 + math.sqrt(gain ** 4 * tau ** 4 + 4 * loop.c1_f ** 2 * gain ** 2))
                   / (2 * loop.c1_f ** 2))

    # The averaged margin takes half a period, and 2 ns more once the loop delay is set
    for delay in (0.0, 2e-9):
        loop.delay_s = delay
        margin, crossover = zloop.phase_margin_deg(loop)
        expected = math.degrees(math.atan(wc * tau) - wc * (loop.period_s / 2 + delay))
        report(f"margin_delay_{delay * 1e9:.0f}ns_deg", margin)
        assert crossover == pytest.approx(wc / (2 * math.pi), rel=0.01)
        assert margin == pytest.approx(expected, abs=0.3)


def test_negative_margin_reads_below_zero():
    loop = second_order(fref_hz=20e6)
    loop.delay_s = 45e-9
    gain = loop.icp_a * loop.kvco_hz_per_v / loop.n_ratio
    tau = loop.r_ohm * loop.c1_f
    wc = math.sqrt((gain ** 2 * tau ** 2 + math.sqrt(gain ** 4 * tau ** 4 + 4 * loop.c1_f ** 2 * gain ** 2))
                   / (2 * loop.c1_f ** 2))
    expected = math.degrees(math.atan(wc * tau) - wc * (loop.period_s / 2 + loop.delay_s))
    margin, _ = zloop.phase_margin_deg(loop)
    report("negative_margin_deg", margin)
    assert expected < 0
    assert margin == pytest.approx(expected, abs=0.5)


def first_order_blocks(alpha):
    """Blocks whose filter acts as R alone, so that each cycle takes alpha of the error away."""
    blocks = Blocks()
    blocks.r_ohm, blocks.c1_f, blocks.c2_f = 10e3, 1.0, 1e-15
    blocks.icp_a = [alpha * 10 * blocks.fref_hz / (300e6 * blocks.r_ohm)] * 16
    blocks.f_lo_hz = [900e6] * 8
    blocks.f_hi_hz = [1200e6] * 8
    blocks.kvco_lo_hz_per_v = [300e6] * 8
    blocks.kvco_hi_hz_per_v = [300e6] * 8
    blocks.dtc_intrinsic_s = 1e-9
    return blocks


@pytest.mark.parametrize("alpha", [0.3, 0.6])
def test_step_response_first_order(alpha):
    step = 250e-12
    errors = zloop.step_response(first_order_blocks(alpha), 2, 7, 10, step, 12)
    expected = [-step * (1 - alpha) ** n for n in range(12)]
    report(f"step_error_cycle5_alpha{alpha}_ps", errors[5] * 1e12)
    assert errors == pytest.approx(expected, rel=1e-3, abs=1e-16)


def test_step_response_starts_late_and_settles():
    blocks = Blocks()
    errors = zloop.step_response(blocks, 4, 7, 32 / 3, 250e-12, 60)
    report("plan_step_overshoot_pct", max(errors) / 250e-12 * 100)
    assert errors[0] == pytest.approx(-250e-12)
    assert abs(errors[-1]) < 0.1 * 250e-12
    assert 0 < max(errors) < 0.5 * 250e-12


def test_loop_delay_beyond_a_period_fails():
    loop = second_order(fref_hz=100e6)
    loop.delay_s = 12e-9
    with pytest.raises(zloop.LoopError):
        loop.open_loop(1e6)


def test_icp_table_follows_gain():
    blocks = Blocks()
    table = zloop.icp_table(blocks)
    report("plan_icp_b4", table[4])
    assert len(table) == 8
    ends = zloop.band_ends(blocks, 4)
    assert all(0.72 < zloop.loop_gain_ratio(blocks, 4, table[4], f) < 1.6 for f in ends)

    # A band with twice the gain takes about half the current
    blocks.kvco_lo_hz_per_v[4] *= 2
    blocks.kvco_hi_hz_per_v[4] *= 2
    halved = zloop.icp_table(blocks)[4]
    assert blocks.icp_a[halved] == pytest.approx(blocks.icp_a[table[4]] / 2, rel=0.15)

    # One table for two corners lands between their own codes
    high = Blocks()
    high.kvco_lo_hz_per_v = [360e6] * 8
    high.kvco_hi_hz_per_v = [360e6] * 8
    shared = zloop.icp_table(Blocks(), high)[4]
    assert zloop.icp_table(high)[4] < shared < zloop.icp_table(Blocks())[4]


@pytest.mark.parametrize("order", [1, -1])
def test_figures_pick_worst_in_either_order(monkeypatch, order):
    cases = [{"band": 1, "icp_code": 6, "bw_hz": 3.5e6, "pm_deg": 55.0, "pm_sampled_deg": 60.0},
             {"band": 2, "icp_code": 7, "bw_hz": 6.0e6, "pm_deg": 62.0, "pm_sampled_deg": 66.0},
             {"band": 3, "icp_code": 5, "bw_hz": 4.0e6, "pm_deg": 51.0, "pm_sampled_deg": 57.0}]
    monkeypatch.setattr(zloop, "sweep", lambda blocks, table=None: cases[::order])
    found = zloop.figures(Blocks())
    assert found["bw_min_mhz"] == pytest.approx(3.5)
    assert found["bw_max_mhz"] == pytest.approx(6.0)
    assert found["pm_min_deg"] == pytest.approx(51.0)
    assert found["pm_min_band"] == 3
