"""Tests of the sampled loop plant."""

import math
import statistics
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.blocks import Blocks  # noqa: E402
from model.plant import Controls, Plant  # noqa: E402

OPEN = Controls(band=4, icp=7, pfd_en=False, force=False)
CLOSED = Controls(band=4, icp=7, pfd_en=True, force=False)


def report(name, value):
    print(f"{name} = {value:.6g}")


# Open loop: constant frequency

def test_constant_frequency_error_integrates_to_phase():
    blocks = Blocks()
    plant = Plant(blocks, vctl_v=0.9)
    f = blocks.frequency_hz(4, 0.9)
    modulus = 10
    t_fbd = plant.start(modulus, 32, OPEN)
    errors = [plant.error_s()]
    for _ in range(10):
        t_fbd = plant.feedback_edge(modulus, 32, OPEN)
        errors.append(plant.error_s())
    drift = modulus / f - 1 / blocks.fref_hz
    report("drift_per_cycle_ps", drift * 1e12)
    assert errors[10] - errors[0] == pytest.approx(10 * drift, rel=1e-9, abs=1e-17)
    assert t_fbd - plant.t_fb == pytest.approx(blocks.dtc_intrinsic_s + blocks.dtc_delay_s[32])


def test_converter_code_delays_fbd():
    blocks = Blocks()
    plant = Plant(blocks, vctl_v=0.9)
    first = plant.start(10, 0, OPEN) - plant.t_fb
    second = plant.feedback_edge(10, 64, OPEN) - plant.t_fb
    assert first == pytest.approx(blocks.dtc_intrinsic_s)
    assert second == pytest.approx(blocks.dtc_intrinsic_s + 64 * 65e-12)


def test_modulus_sets_next_period():
    blocks = Blocks()
    plant = Plant(blocks, vctl_v=0.9)
    f = blocks.frequency_hz(4, 0.9)
    plant.start(9, 32, OPEN)
    t0 = plant.t_fb
    plant.feedback_edge(12, 32, OPEN)
    t1 = plant.t_fb
    plant.feedback_edge(12, 32, OPEN)
    assert t1 - t0 == pytest.approx(9 / f, rel=1e-12)
    assert plant.t_fb - t1 == pytest.approx(12 / f, rel=1e-12)


# Filter: charge and voltage

def test_held_charge_gives_vctl_step():
    blocks = Blocks()
    plant = Plant(blocks, vctl_v=0.9)
    plant.set_controls(CLOSED)
    plant.pfd_state = 1
    current = blocks.icp_a[7]
    width = 300e-12
    plant._advance(width)
    peak = plant.vctl() - 0.9
    plant.pfd_state = 0
    plant._advance(50 * plant.tau_s)
    step = plant.vctl() - 0.9
    report("vctl_step_mv", step * 1e3)
    assert step == pytest.approx(current * width / (blocks.c1_f + blocks.c2_f), rel=1e-9)

    # Short pulse: nearly all charge lands on C2 first
    assert peak == pytest.approx(current * width / blocks.c2_f, rel=0.02)


def test_filter_matches_fine_steps():
    blocks = Blocks()
    plant = Plant(blocks, vctl_v=0.9)
    plant.set_controls(CLOSED)
    plant.pfd_state = -1
    current = -blocks.icp_a[7]
    span = 2e-9
    plant._advance(span)

    # Integrate the two capacitor voltages in small steps
    v2 = v1 = 0.9
    steps = 200000
    h = span / steps
    for _ in range(steps):
        through_r = (v2 - v1) / blocks.r_ohm
        v2 += h * (current - through_r) / blocks.c2_f
        v1 += h * through_r / blocks.c1_f
    report("vctl_after_down_pulse_v", plant.vctl())
    assert plant.vctl() == pytest.approx(v2, abs=2e-6)
    assert plant.vctl() - plant.u == pytest.approx(v1, abs=2e-6)


def test_force_ties_vctl_to_vmid():
    blocks = Blocks()
    plant = Plant(blocks, vctl_v=1.3)
    plant.start(10, 32, Controls(force=True))
    plant.feedback_edge(10, 32, Controls(force=True))
    assert plant.vctl() == pytest.approx(blocks.vmid_v)
    assert plant.frequency_hz() == pytest.approx(blocks.frequency_hz(4, blocks.vmid_v))


# Closed loop

def lock(plant, modulus, edges):
    plant.start(modulus, 32, CLOSED)
    for _ in range(edges):
        plant.feedback_edge(modulus, 32, CLOSED)


def test_loop_locks_to_reference():
    blocks = Blocks()
    plant = Plant(blocks, vctl_v=0.9)
    lock(plant, 10, 600)
    f = plant.frequency_hz()
    report("locked_frequency_mhz", f / 1e6)
    report("locked_error_ps", plant.error_s() * 1e12)
    assert f == pytest.approx(10 * blocks.fref_hz, rel=1e-6)
    assert abs(plant.error_s()) < 0.1e-12


def test_pump_sign_raises_frequency_for_late_fbd():
    blocks = Blocks()
    plant = Plant(blocks, vctl_v=0.9)
    f_start = plant.frequency_hz()
    modulus = math.ceil(f_start / blocks.fref_hz) + 1
    plant.start(modulus, 32, CLOSED)
    plant.feedback_edge(modulus, 32, CLOSED)
    plant.feedback_edge(modulus, 32, CLOSED)
    assert plant.vctl() > 0.9


# Detector

def test_sgn_follows_error_and_aligner():
    blocks = Blocks(bbpd_offset_s=3e-12)
    plant = Plant(blocks, vctl_v=0.9)
    delay = blocks.dtc_intrinsic_s + blocks.dtc_delay_s[32]
    plant.start(10, 32, OPEN, t_fb_s=plant.ref_start_s - delay + 20e-12)
    report("start_error_ps", plant.error_s() * 1e12)
    assert plant.error_s() == pytest.approx(20e-12, abs=1e-18)

    # 20 ps late less 3 ps of offset: late at mid-code, early three 7 ps steps below
    assert plant.sgn(32) == 1
    assert plant.sgn(30) == 1
    assert plant.sgn(29) == 0
    assert plant.sgn(0) == 0
    assert plant.sgn(63) == 1


def test_reference_step_moves_edges():
    blocks = Blocks()
    plant = Plant(blocks, ref_step_s=250e-12, ref_step_at_s=50e-9)
    assert plant.ref_time(4) == pytest.approx(45e-9)
    assert plant.ref_time(5) == pytest.approx(55e-9 + 250e-12)


def test_bad_code_fails():
    plant = Plant(Blocks())
    with pytest.raises(ValueError):
        plant.start(10, 65, OPEN)


def test_curved_tuning_law_is_refused():
    class Curved(Blocks):
        def frequency_hz(self, band, vctl):
            return super().frequency_hz(band, vctl) + 50e6 * vctl ** 2

    with pytest.raises(ValueError):
        Plant(Curved())


# fb-edge jitter

def open_periods(jitter_s, seed, modulus=10, edges=4000):
    plant = Plant(Blocks(), vctl_v=0.9, jitter_s=jitter_s, seed=seed)
    times = [plant.start(modulus, 32, OPEN)]
    for _ in range(edges):
        times.append(plant.feedback_edge(modulus, 32, OPEN))
    return [later - earlier for earlier, later in zip(times, times[1:])], plant


def test_jitter_spreads_periods_by_sqrt_n():
    quiet, plant = open_periods(0.0, 1)
    noisy, _ = open_periods(1e-12, 1)
    nominal = 10 / plant.frequency_hz()
    spread = statistics.pstdev(noisy)
    report("period_spread_ps", spread * 1e12)
    assert max(abs(period - nominal) for period in quiet) < 1e-18
    assert statistics.fmean(noisy) == pytest.approx(nominal, abs=0.1e-12)

    # Each edge adds one step of jitter x sqrt(10) to a walk, so a period spreads by that step
    assert spread == pytest.approx(math.sqrt(10) * 1e-12, rel=0.08)


def test_jitter_walks_the_phase():
    noisy, plant = open_periods(1e-12, 3, edges=2000)
    nominal = 10 / plant.frequency_hz()
    drift = [sum(noisy[:k]) - k * nominal for k in (500, 2000)]

    # The edge error adds up like a random walk rather than staying bounded
    report("walk_after_500_edges_ps", drift[0] * 1e12)
    report("walk_after_2000_edges_ps", drift[1] * 1e12)
    assert max(abs(value) for value in drift) > 20e-12


def test_jitter_repeats_with_its_seed():
    first, _ = open_periods(0.5e-12, 11, edges=50)
    again, _ = open_periods(0.5e-12, 11, edges=50)
    other, _ = open_periods(0.5e-12, 12, edges=50)
    assert first == again
    assert first != other


@pytest.mark.parametrize("jitter_s", [-1e-12, math.nan, math.inf])
def test_bad_jitter_fails(jitter_s):
    with pytest.raises(ValueError):
        Plant(Blocks(), jitter_s=jitter_s)


# Seeded run-to-run parts

def first_fbd(blocks):
    return Plant(blocks, vctl_v=0.9, ref_start_s=0.0).start(10, 32, OPEN, t_fb_s=3e-9)


def test_seed_draws_the_start_phase_within_a_period():
    print("plant: a seed moves the first fb edge by up to one reference period")
    base = first_fbd(Blocks())
    moves = [first_fbd(Blocks(seed=seed)) - base for seed in range(1, 21)]
    report("start_move_min_ns", min(moves) * 1e9)
    report("start_move_max_ns", max(moves) * 1e9)
    assert all(0 <= move < 1e-8 for move in moves)
    assert max(moves) - min(moves) > 5e-9
    assert first_fbd(Blocks(seed=4)) == first_fbd(Blocks(seed=4))


def decisions(noise_s, error_s=2e-12, count=400):
    plant = Plant(Blocks(bbpd_noise_s=noise_s, seed=3), vctl_v=0.9)
    plant.start(10, 32, OPEN)
    plant.error_s = lambda t_fbd=None: error_s
    return [plant.sgn(32) for _ in range(count)]


def test_bbpd_noise_spreads_decisions_near_zero():
    print("plant: 20 ps of BBPD noise on a 2 ps late edge reads late about 54 % of the time")
    quiet = decisions(0.0)
    noisy = decisions(20e-12)
    early = decisions(20e-12, error_s=-2e-12)
    report("late_share", sum(noisy) / len(noisy))
    assert set(quiet) == {1}
    assert 0.45 < sum(noisy) / len(noisy) < 0.65
    assert 0.35 < sum(early) / len(early) < 0.55


def test_blocks_jitter_stands_in_for_a_zero_argument():
    quiet = Plant(Blocks(), vctl_v=0.9)
    from_blocks = Plant(Blocks(vco_jitter_s=1e-12), vctl_v=0.9)
    argument = Plant(Blocks(vco_jitter_s=1e-12), vctl_v=0.9, jitter_s=2e-12)
    assert (quiet.jitter_s, from_blocks.jitter_s, argument.jitter_s) == (0.0, 1e-12, 2e-12)


@pytest.mark.parametrize("noise_s", [-1e-12, math.nan, math.inf])
def test_bad_bbpd_noise_fails(noise_s):
    with pytest.raises(ValueError):
        Plant(Blocks(bbpd_noise_s=noise_s))


def test_blocks_step_lands_cycles_after_force_falls():
    print("plant: a 250 ps step from the blocks lands 5 reference cycles after force falls")
    plant = Plant(Blocks(ref_step_s=250e-12, ref_step_cycles=5), vctl_v=0.9, ref_start_s=0.0)
    plant.start(10, 32, Controls(band=4, icp=7, pfd_en=False, force=True), t_fb_s=3e-9)
    for _ in range(3):
        plant.feedback_edge(10, 32, Controls(band=4, icp=7, pfd_en=False, force=True))
    assert plant.ref_time(40) == pytest.approx(40e-8)
    released = plant.t_fbd
    plant.feedback_edge(10, 32, OPEN)
    first = math.ceil(released / 1e-8)
    assert plant.ref_time(first + 4) == pytest.approx((first + 4) * 1e-8)
    assert plant.ref_time(first + 5) == pytest.approx((first + 5) * 1e-8 + 250e-12)

    # Without a step in the blocks the reference never moves
    quiet = Plant(Blocks(), vctl_v=0.9, ref_start_s=0.0)
    quiet.start(10, 32, OPEN, t_fb_s=3e-9)
    quiet.feedback_edge(10, 32, CLOSED)
    assert quiet.ref_time(500) == pytest.approx(500e-8)


# Placed start

def placed_errors(start_error_s, fb_offset_s):
    """Errors of the fbd edges around pfd_en, with the PFD enabled at the third edge."""
    blocks = Blocks(start_error_s=start_error_s)
    plant = Plant(blocks, vctl_v=0.9)
    modulus = 10
    plant.start(modulus, 32, OPEN, t_fb_s=plant.ref_start_s + fb_offset_s)
    errors = []
    for edge in range(6):
        controls = CLOSED if edge >= 2 else OPEN
        plant.feedback_edge(modulus, 32, controls)
        errors.append(plant.error_s())
    return errors


@pytest.mark.parametrize("fb_offset_s", [-3.1e-9, 0.4e-9, 4.2e-9])
@pytest.mark.parametrize("start_error_s", [300e-12, -120e-12])
def test_first_compared_edge_is_placed(fb_offset_s, start_error_s):
    errors = placed_errors(start_error_s, fb_offset_s)
    report("placed_error_ps", errors[2] * 1e12)
    assert errors[2] == pytest.approx(start_error_s, abs=0.5e-12)


def test_start_is_left_alone_while_off():
    errors = placed_errors(None, 2.0e-9)
    blocks = Blocks()
    plant = Plant(blocks, vctl_v=0.9)
    plant.start(10, 32, OPEN, t_fb_s=plant.ref_start_s + 2.0e-9)
    plain = []
    for edge in range(6):
        plant.feedback_edge(10, 32, CLOSED if edge >= 2 else OPEN)
        plain.append(plant.error_s())
    assert errors == plain
    assert abs(errors[2]) > 100e-12
