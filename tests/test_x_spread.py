"""x rate, seed spread and the transistor comparison on known tracks."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import bench_loop  # noqa: E402
import x_compare  # noqa: E402
from spice_run import BenchError  # noqa: E402

VDD = 1.8
EDGE = 20e-12
CYCLES = 147
STEP_CYCLE = 100
FIRST_REF = 20.3e-9
FBD_LATE = 40e-12
ENABLE_EDGE = 8


# Rate

def test_rate_of_a_straight_line():
    print("x rate: 2e-5 a cycle reads 0.02 per 1,000 cycles, and a falling x reads negative")
    x = 0.36 + 2e-5 * np.arange(100)
    assert bench_loop.rate_per_kcycle(x) == pytest.approx(0.02, rel=1e-9)
    assert bench_loop.rate_per_kcycle(x[::-1]) == pytest.approx(-0.02, rel=1e-9)

    # Every eighth cycle only, with the cycles given
    cycles = np.arange(0, 100, 8)
    assert bench_loop.rate_per_kcycle(x[cycles], cycles) == pytest.approx(0.02, rel=1e-9)


@pytest.mark.parametrize("x, cycles", [([0.4], None), ([0.4, np.nan, 0.5], None),
                                        ([0.4, 0.5, 0.6], [0, 1]), ([], None)])
def test_rate_of_too_few_or_bad_points_fails(x, cycles):
    with pytest.raises(BenchError):
        bench_loop.rate_per_kcycle(x, cycles)


@pytest.mark.parametrize("values", [[0.03, 0.01, 0.05], [0.05, 0.01, 0.03]])
def test_spread_takes_least_and_largest_in_any_order(values):
    figures = bench_loop.spread_figures("rate", values)
    assert figures == {"rate_mean": pytest.approx(0.03), "rate_min": 0.01, "rate_max": 0.05}


@pytest.mark.parametrize("values", [[0.03], [0.03, np.nan], []])
def test_spread_of_one_or_bad_value_fails(values):
    with pytest.raises(BenchError):
        bench_loop.spread_figures("rate", values)


# Comparison with the seeds

def seeds(rates=(0.09, 0.10, 0.11), first=0.36):
    cycles = np.arange(CYCLES)
    return np.array([first + rate * 1e-3 * cycles for rate in rates])


def track(rate, first=0.36, every=8):
    cycles = np.arange(0, CYCLES, every)
    return cycles, first + rate * 1e-3 * cycles


def test_track_inside_the_seeds():
    print("x compare: a track at 0.10 per 1,000 cycles lies within seeds of 0.09 to 0.11")
    cycles, xs = track(0.10)
    figures = x_compare.compare(cycles, xs, STEP_CYCLE, seeds())
    assert figures["before_step_rate_per_kcycle"] == pytest.approx(0.10, rel=1e-6)
    assert figures["before_step_model_rate_per_kcycle_min"] == pytest.approx(0.09, rel=1e-6)
    assert figures["before_step_model_rate_per_kcycle_max"] == pytest.approx(0.11, rel=1e-6)
    assert figures["before_step_rate_inside"] == 1
    assert figures["whole_rate_inside"] == 1
    assert figures["before_step_points_outside"] == 0
    assert figures["before_step_cycles"] < STEP_CYCLE <= figures["whole_cycles"]


@pytest.mark.parametrize("rate", [0.026, 0.2, -0.10])
def test_slow_fast_or_reversed_track_lies_outside(rate):
    print(f"x compare: a track at {rate} per 1,000 cycles lies outside seeds of 0.09 to 0.11")
    cycles, xs = track(rate)
    figures = x_compare.compare(cycles, xs, STEP_CYCLE, seeds())
    assert figures["before_step_rate_inside"] == 0
    assert figures["before_step_points_outside"] > 0


def test_track_past_the_seeds_fails():
    with pytest.raises(BenchError):
        x_compare.compare(np.array([CYCLES + 8, CYCLES + 16]), np.array([0.4, 0.41]),
                          STEP_CYCLE, seeds())


def test_missing_or_garbled_spread_fails(tmp_path):
    with pytest.raises(BenchError):
        x_compare.read_spread(tmp_path)
    np.savez(tmp_path / "x_spread.npz", x=np.array([0.36, 0.37]))
    with pytest.raises(BenchError):
        x_compare.read_spread(tmp_path)
    np.savez(tmp_path / "x_spread.npz", x=np.array([[0.36, np.nan], [0.36, 0.37]]))
    with pytest.raises(BenchError):
        x_compare.read_spread(tmp_path)


# Transistor track from a run folder

def square(grid, rises, high):
    wave = np.zeros_like(grid)
    for rise in rises:
        wave += np.clip((grid - rise) / EDGE, 0, 1) - np.clip((grid - rise - high) / EDGE, 0, 1)
    return VDD * np.clip(wave, 0, 1)


def write_run(folder, step=True, rate=0.05):
    """A run whose logic prints x every 8 edges and whose reference steps once by 250 ps."""
    ref = FIRST_REF + np.arange(CYCLES + 20) * 1e-8
    if step:
        ref[STEP_CYCLE + 30:] += bench_loop.STEP_PS * 1e-12
    fbd = ref + FBD_LATE
    enable = fbd[ENABLE_EDGE] - 1e-9
    grid = np.unique(np.concatenate([np.linspace(0, ref[-1] + 5e-9, 3000),
                                     *(edges + offset for edges in (ref, fbd)
                                       for offset in (-EDGE, 0, EDGE / 2, EDGE)),
                                     [enable, enable + EDGE]]))
    columns = {"v(refclk)": square(grid, ref, 5e-9), "v(fbd)": square(grid, fbd, 2e-9),
               "v(en)": VDD * np.clip((grid - enable) / EDGE, 0, 1)}
    with open(folder / "loop_waves.txt", "w") as handle:
        handle.write(" time " + " ".join(columns) + "\n")
        for i, time in enumerate(grid):
            handle.write(f" {time:.12e} " + " ".join(f"{columns[n][i]:.6e}" for n in columns) + "\n")
    log = "".join(f"\nlogic: edge={k} x={round((0.36 + rate * 1e-3 * k) * 32768)} pa=32\n"
                  for k in range(0, CYCLES + 16, 8))
    (folder / "run.log").write_text(log)


def test_transistor_track_is_counted_from_pfd_en(tmp_path):
    print("x compare: edges counted from pfd_en less the model's lag, step found by its period")
    write_run(tmp_path)
    cycles, xs, step = x_compare.transistor_track(tmp_path, VDD)
    start = ENABLE_EDGE - x_compare.PFD_EN_LAG
    assert cycles[0] == -start
    assert xs[0] == pytest.approx(0.36, abs=1 / 32768)
    assert step == STEP_CYCLE + 30 - start
    assert bench_loop.rate_per_kcycle(xs, cycles) == pytest.approx(0.05, rel=0.02)


def test_run_without_step_or_log_fails(tmp_path):
    write_run(tmp_path, step=False)
    with pytest.raises(BenchError):
        x_compare.transistor_track(tmp_path, VDD)
    write_run(tmp_path)
    (tmp_path / "run.log").write_text("no logic report\n")
    with pytest.raises(BenchError):
        x_compare.transistor_track(tmp_path, VDD)
    (tmp_path / "run.log").unlink()
    with pytest.raises(BenchError):
        x_compare.transistor_track(tmp_path, VDD)


def test_seeds_start_placed_as_the_transistor_run(tmp_path, monkeypatch):
    print("x spread: every seed places its first compared edge START_ERROR late")
    from model import noise, timedomain
    from spice_run import figures as read_figures

    figures = read_figures((ROOT / "tests" / "cases" / "model_figures_tt.txt").read_text())
    figures.update(lock_band=5.0, lock_mhz=1066.666667, vctl_lock_v=1.0722, kvco_mhz_per_v=201.3,
                   vco_band_ratio=1.1116, icp_code=6.0, cp_charge_gain_ua=86.9)
    preset = {"figures": figures, "x": 0.36, "x_opt": 0.45, "vctl": 1.0722}
    seen = {}

    def trajectories(variants, fout_hz, x_start, cycles, folder=None, parts=1, vctl_start_v=None):
        seen["variants"] = variants
        return [[x_start + 0.001 * seed * k / cycles for k in range(cycles)]
                for seed in range(1, len(variants) + 1)]

    monkeypatch.setattr(timedomain, "x_trajectories", trajectories)
    monkeypatch.setattr(noise, "other_edges_s", lambda blocks, fout: (0.0, {"converter": 6e-13,
                                                                            "divider": 6e-13}))
    found = bench_loop.x_spread(tmp_path, "tt_27C_1v80", preset, bench_loop.Channel(10, 2 / 3, True),
                                3, 650e-15, 1.8)
    assert [blocks.seed for blocks in seen["variants"]] == [1, 2, 3]
    assert all(blocks.start_error_s == bench_loop.START_ERROR for blocks in seen["variants"])
    assert found["x_spread_seeds"] == 3
