"""Loop bench analysis on synthetic waveforms with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import bench_loop  # noqa: E402
from spice_run import BenchError  # noqa: E402

VDD = 1.8
EDGE = 20e-12
TCK = 1e-9
MODULUS = 10
DTC_DELAY = 1.5e-9


def square(grid, rises, high):
    """Evaluate a clock with the given rising edges and high time on the grid."""
    wave = np.zeros_like(grid)
    for rise in rises:
        up = np.clip((grid - rise) / EDGE, 0, 1)
        down = np.clip((grid - rise - high) / EDGE, 0, 1)
        wave += up - down
    return VDD * np.clip(wave, 0, 1)


def write_waves(path, errors, count_slip=None, extra_fbd=None):
    """Write a loop run whose PFD error at reference edge k is errors[k] (fbd late positive)."""
    cycles = len(errors)
    ref = 25.5e-9 + np.arange(cycles) * 1e-8

    # The divider runs before the first compared reference edge, as in the loop
    fbd = np.concatenate([[ref[0] - 1e-8], ref + np.asarray(errors)])
    if extra_fbd is not None:
        fbd = np.sort(np.append(fbd, extra_fbd))
    fb = fbd - DTC_DELAY
    ck = np.arange(fb[0] - 3 * TCK, fb[-1] + 3 * TCK, TCK)
    ck = ck[np.argsort(ck)]
    if count_slip is not None:
        # one oscillator edge missing inside the chosen fb period
        k = count_slip
        ck = ck[~((ck > fb[k] + 0.3 * TCK) & (ck < fb[k] + 1.3 * TCK))]
    grid = np.unique(np.concatenate([np.linspace(0, ref[-1] + 5e-9, 4000),
                                     *(edges + offset for edges in (ref, fbd, fb, ck)
                                       for offset in (-EDGE, 0, EDGE / 2, EDGE, 3e-10))]))
    grid = grid[grid >= 0]
    columns = {
        "v(refclk)": square(grid, ref, 5e-9),
        "v(xtop.refb)": square(grid, ref + 1e-10, 5e-9),
        "v(fbd)": square(grid, fbd, 2e-9),
        "v(xtop.fb)": square(grid, fb, 2e-9),
        "v(xtop.ck)": square(grid, ck, TCK / 2),
        "v(xtop.vctl)": 0.9 + 1e-4 * np.sin(2 * np.pi * 100e6 * grid),
        "v(clkout)": np.zeros_like(grid),
        "i(vdda)": np.full_like(grid, -1e-3),
    }
    # n = 10 = 1010b at every fb edge
    for bit in range(4):
        columns[f"v(n{bit})"] = np.full_like(grid, VDD * ((MODULUS >> bit) & 1))
    names = list(columns)
    with open(path / "loop_waves.txt", "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for i, time in enumerate(grid):
            handle.write(f" {time:.12e} " + " ".join(f"{columns[n][i]:.6e}" for n in names) + "\n")


def errors_before_step(settled, before=300e-12, after=30e-12):
    """Errors per reference cycle, settled from cycle `settled` on, 199 cycles in all."""
    errors = np.full(199, after)
    errors[:settled] = before
    return errors


def test_lock_count_from_the_step(tmp_path):
    print("loop analysis: 60 cycles out, then in")
    write_waves(tmp_path, errors_before_step(60))
    figures = bench_loop.analyse(tmp_path, VDD, 200e6)
    # reference edges before 1.2 us: 25.5 ns + k * 10 ns < 1.199 us, so k = 0..117
    assert figures["lock_cycles"] == 118 - 60
    assert figures["phase_err_ps"] == pytest.approx(30, abs=0.5)
    assert figures["mean_err_ps"] == pytest.approx(30, abs=0.5)
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-3)


def test_late_fbd_reads_positive_and_early_negative(tmp_path):
    write_waves(tmp_path, errors_before_step(0, after=60e-12))
    assert bench_loop.analyse(tmp_path, VDD, 200e6)["mean_err_ps"] == pytest.approx(60, abs=0.5)
    write_waves(tmp_path, errors_before_step(0, after=-60e-12))
    assert bench_loop.analyse(tmp_path, VDD, 200e6)["mean_err_ps"] == pytest.approx(-60, abs=0.5)


def test_error_outside_window_is_not_locked(tmp_path):
    write_waves(tmp_path, errors_before_step(0, after=150e-12))
    figures = bench_loop.analyse(tmp_path, VDD, 200e6)
    assert figures["lock_cycles"] == 0
    assert "phase_err_ps" not in figures
    assert figures["window_err_ps"] == pytest.approx(150, abs=0.5)


def test_unequal_settling_in_both_orders(tmp_path):
    write_waves(tmp_path, errors_before_step(40))
    early = bench_loop.analyse(tmp_path, VDD, 200e6)["lock_cycles"]
    write_waves(tmp_path, errors_before_step(80))
    late = bench_loop.analyse(tmp_path, VDD, 200e6)["lock_cycles"]
    assert (early, late) == (78, 38)


def test_miscounted_period_breaks_lock(tmp_path):
    errors = errors_before_step(0)
    write_waves(tmp_path, errors, count_slip=100)
    figures = bench_loop.analyse(tmp_path, VDD, 200e6)
    assert 0 < figures["lock_cycles"] < 118 - 90


def test_slipped_cycle_restarts_the_count(tmp_path):
    errors = errors_before_step(0)
    write_waves(tmp_path, errors, extra_fbd=[25.5e-9 + 50 * 1e-8 + 3e-9])
    figures = bench_loop.analyse(tmp_path, VDD, 200e6)
    assert figures["slipped_cycles"] == 1

    # The extra edge also cuts the next fb period short, so that cycle miscounts too
    assert figures["lock_cycles"] == 118 - 52


def test_missing_waves_fail(tmp_path):
    with pytest.raises((BenchError, ValueError)):
        bench_loop.analyse(tmp_path, VDD, 200e6)


def test_garbled_waves_fail(tmp_path):
    write_waves(tmp_path, errors_before_step(10))
    text = (tmp_path / "loop_waves.txt").read_text().splitlines()
    text[500] = text[500].replace("e", "x", 3)
    (tmp_path / "loop_waves.txt").write_text("\n".join(text) + "\n")
    with pytest.raises((BenchError, ValueError)):
        bench_loop.analyse(tmp_path, VDD, 200e6)


def test_read_x_needs_the_logic_report():
    assert bench_loop.read_x("\nlogic: edge=0 x=16384 pa=32\nlogic: edge=64 x=8192 pa=31\n") == (0.5, 0.25)
    with pytest.raises(BenchError):
        bench_loop.read_x("no report here\n")


def test_slip_just_before_the_step_is_measured(tmp_path):
    errors = errors_before_step(0)
    write_waves(tmp_path, errors, extra_fbd=[25.5e-9 + 116 * 1e-8 + 3e-9])
    figures = bench_loop.analyse(tmp_path, VDD, 200e6)
    assert figures["slipped_cycles"] == 1
    assert figures["lock_cycles"] == 0
    assert "phase_err_ps" not in figures
    assert figures["ref_spur_dbc"] < 0
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-3)
