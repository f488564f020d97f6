"""Loop bench analysis on synthetic waveforms with known answers."""

import sys
from pathlib import Path
from types import SimpleNamespace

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
FIRST_REF = 25.5e-9
ENABLE = 20e-9
STEP = 1.2e-6
STOP = 2.0e-6
KVCO = 200e6


def square(grid, rises, high):
    """Evaluate a clock with the given rising edges and high time on the grid."""
    wave = np.zeros_like(grid)
    for rise in rises:
        up = np.clip((grid - rise) / EDGE, 0, 1)
        down = np.clip((grid - rise - high) / EDGE, 0, 1)
        wave += up - down
    return VDD * np.clip(wave, 0, 1)


def write_waves(path, errors, count_slip=None, extra_fbd=None, drop_fbd=None, current=-1e-3,
                phase=False):
    """Write a loop run whose PFD error at reference edge k is errors[k] (fbd late positive)."""
    cycles = len(errors)
    ref = FIRST_REF + np.arange(cycles) * 1e-8

    # Run the divider before the first compared reference edge, as in the loop
    fbd = np.concatenate([[ref[0] - 1e-8], ref + np.asarray(errors)])
    if extra_fbd is not None:
        fbd = np.sort(np.append(fbd, extra_fbd))
    if drop_fbd is not None:
        fbd = np.delete(fbd, drop_fbd)
    fb = fbd - DTC_DELAY
    ck = np.arange(fb[0] - 3 * TCK, fb[-1] + 3 * TCK, TCK)
    if count_slip is not None:
        k = count_slip
        ck = ck[~((ck > fb[k] + 0.3 * TCK) & (ck < fb[k] + 1.3 * TCK))]
    grid = np.unique(np.concatenate([np.linspace(0, ref[-1] + 5e-9, 4000),
                                     *(edges + offset for edges in (ref, fbd, fb, ck)
                                       for offset in (-EDGE, 0, EDGE / 2, EDGE, 3e-10))]))
    grid = grid[grid >= 0]
    supply = np.full_like(grid, current)
    columns = {
        "v(refclk)": square(grid, ref, 5e-9),
        "v(fbd)": square(grid, fbd, 2e-9),
        "v(xtop.fb)": square(grid, fb, 2e-9),
        "v(xtop.ck)": square(grid, ck, TCK / 2),
        "v(xtop.vctl)": 0.9 + 1e-4 * np.sin(2 * np.pi * 100e6 * grid),
        "v(xtop.xlf.zero)": np.full_like(grid, 0.9),
        "v(en)": VDD * np.clip((grid - ENABLE) / EDGE, 0, 1),
        "i(vdda)": supply,
    }
    # Count by the stand-in's phase in place of ck, as the settling run does
    # The phase gains MODULUS cycles from one fb edge to the next, one fewer over a slipped count.
    if phase:
        counts = np.full(len(fb) - 1, float(MODULUS))
        if count_slip is not None:
            counts[count_slip] -= 1
        cycles = 2.4 + np.concatenate([[0.0], np.cumsum(counts)])
        columns["v(xtop.ck)"] = np.zeros_like(grid)
        columns["v(xtop.vco_phase)"] = np.interp(grid, fb, cycles, left=None, right=None)
        columns["v(xtop.vco_phase)"] += np.where(grid < fb[0], (grid - fb[0]) / TCK, 0)
        columns["v(xtop.vco_phase)"] += np.where(grid > fb[-1], (grid - fb[-1]) / TCK, 0)

    # n = 10 = 1010b at every fb edge
    for bit in range(4):
        columns[f"v(n{bit})"] = np.full_like(grid, VDD * ((MODULUS >> bit) & 1))
    names = list(columns)
    with open(path / "loop_waves.txt", "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for i, time in enumerate(grid):
            handle.write(f" {time:.12e} " + " ".join(f"{columns[n][i]:.6e}" for n in names) + "\n")


def errors_with_step(settled, before=300e-12, after=30e-12, step_decay=0.8):
    """Errors per reference cycle, settled from cycle `settled` on, with the step at 1.2 us."""
    errors = np.full(199, after)
    errors[:settled] = before
    step_edge = int(np.ceil((STEP - FIRST_REF) * 1e8))
    k = np.arange(199 - step_edge)
    errors[step_edge:] = after - 250e-12 * step_decay ** k
    return errors


def analyse(path):
    figures, residual = bench_loop.analyse(path, VDD, KVCO, STEP, STOP, MODULUS)
    return figures


def test_lock_count_from_the_step(tmp_path):
    print("loop analysis: 60 cycles out, then in")
    write_waves(tmp_path, errors_with_step(60))
    figures, residual = bench_loop.analyse(tmp_path, VDD, KVCO, STEP, STOP, MODULUS)
    # reference edges before 1.2 us: 25.5 ns + k * 10 ns < 1.199 us, so k = 0..117
    assert figures["lock_cycles"] == 118 - 60
    assert figures["phase_err_ps"] == pytest.approx(30, abs=0.5)
    assert figures["mean_err_ps"] == pytest.approx(30, abs=0.5)
    assert figures["start_err_ps"] == pytest.approx(300, abs=0.5)
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-3)
    assert figures["slips_after_step"] == 0
    # The settled 30 ps is taken out, and a constant modulus leaves no residue to fit
    assert residual[0] == pytest.approx(-250e-12, abs=1e-12)
    assert figures["residue_gain_pct"] == 0


def test_late_fbd_reads_positive_and_early_negative(tmp_path):
    print("loop analysis: sign of the error")
    write_waves(tmp_path, errors_with_step(0, after=60e-12))
    assert analyse(tmp_path)["mean_err_ps"] == pytest.approx(60, abs=0.5)
    write_waves(tmp_path, errors_with_step(0, after=-60e-12))
    assert analyse(tmp_path)["mean_err_ps"] == pytest.approx(-60, abs=0.5)


def test_unlocked_run_gives_no_spur_or_power(tmp_path):
    print("loop analysis: never within the lock window")
    write_waves(tmp_path, errors_with_step(0, after=150e-12))
    figures = analyse(tmp_path)
    assert figures["lock_cycles"] == 0
    assert "phase_err_ps" not in figures
    assert "ref_spur_dbc" not in figures and "power_mw" not in figures
    assert figures["window_err_ps"] == pytest.approx(150, abs=0.5)


@pytest.mark.parametrize("locked", [1, 2])
def test_lock_too_short_to_settle_gives_no_settling(tmp_path, locked):
    print(f"loop analysis: in the lock window for the last {locked} cycles only")
    write_waves(tmp_path, errors_with_step(118 - locked))
    figures = analyse(tmp_path)
    assert figures["lock_cycles"] == locked
    assert "settle_ns" not in figures
    assert "ref_spur_dbc" not in figures


def test_lock_of_three_cycles_settles(tmp_path):
    write_waves(tmp_path, errors_with_step(118 - 3))
    figures = analyse(tmp_path)
    assert figures["lock_cycles"] == 3
    assert figures["settle_ns"] > 0


def test_short_lock_gives_no_spur_or_power(tmp_path):
    print("loop analysis: locked for fewer cycles than the spur window")
    write_waves(tmp_path, errors_with_step(118 - 30))
    figures = analyse(tmp_path)
    assert figures["lock_cycles"] == 30
    assert "ref_spur_dbc" not in figures and "power_mw" not in figures


def test_unlocked_bench_exits_non_zero(tmp_path, monkeypatch, capsys):
    print("loop bench: an unlocked settling run must fail")
    write_waves(tmp_path, errors_with_step(0, after=150e-12))
    preset = {"band": 4, "vctl": 0.9, "kvco": KVCO, "x_opt": 0.6, "x": 0.6, "tunit_ps": 30.0,
              "ratio": 1.1, "icp_table": [7] * 8}

    monkeypatch.setattr(bench_loop, "add_block_benches", lambda *args: [])
    monkeypatch.setattr(bench_loop, "add_pump_benches", lambda *args: None)
    monkeypatch.setattr(bench_loop, "MODEL_JOBS", [])
    monkeypatch.setattr(bench_loop, "fit_preset", lambda *args: dict(preset))
    monkeypatch.setattr(bench_loop, "transistor_start", lambda *args: (FIRST_REF, 50e-9))

    def no_model(*args):
        raise BenchError("no model in this test")
    monkeypatch.setattr(bench_loop, "model_run", no_model)
    monkeypatch.setattr(bench_loop, "build_logic", lambda *args: tmp_path / "none.so")
    monkeypatch.setattr(bench_loop, "placed_run", lambda folder, vdd, p, lib, setup, *rest, **kw:
                        (dict(setup, ref_first=FIRST_REF, step_time=STEP),
                         "logic: edge=0 x=19661\nTransient analysis time = 60\n"))
    monkeypatch.setattr(bench_loop, "STEP_TIME", STEP)
    monkeypatch.setattr(bench_loop, "STOP_TIME", STOP)
    (tmp_path / "settle").mkdir()
    (tmp_path / "loop_waves.txt").rename(tmp_path / "settle" / "loop_waves.txt")
    monkeypatch.setattr(sys, "argv", ["bench_loop.py", "--corner", "tt_27C_1v80",
                                      "--out", str(tmp_path)])
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert bench_loop.main() != 0
    printed = capsys.readouterr().out
    assert "lock_cycles = 0" in printed
    assert "ref_spur_dbc =" not in printed and "power_mw =" not in printed
    assert "FAILED" in printed


def test_unequal_settling_in_both_orders(tmp_path):
    write_waves(tmp_path, errors_with_step(40))
    early = analyse(tmp_path)["lock_cycles"]
    write_waves(tmp_path, errors_with_step(80))
    late = analyse(tmp_path)["lock_cycles"]
    assert (early, late) == (78, 38)


def test_miscounted_period_breaks_lock(tmp_path):
    write_waves(tmp_path, errors_with_step(0), count_slip=100)
    figures = analyse(tmp_path)
    assert 0 < figures["lock_cycles"] < 118 - 90


def test_slipped_cycle_restarts_the_count(tmp_path):
    write_waves(tmp_path, errors_with_step(0), extra_fbd=[FIRST_REF + 50 * 1e-8 + 3e-9])
    figures = analyse(tmp_path)
    assert figures["slips_before_step"] == 1

    # The extra edge also cuts the next fb period short, so that cycle miscounts too
    assert figures["lock_cycles"] == 118 - 52


def test_slip_after_the_step_is_counted(tmp_path):
    print("loop analysis: one cycle slipped after the step")
    write_waves(tmp_path, errors_with_step(0), extra_fbd=[FIRST_REF + 140 * 1e-8 + 3e-9])
    figures = analyse(tmp_path)
    assert figures["slips_after_step"] == 1
    assert "step_peak_ps" not in figures
    assert figures["lock_cycles"] == 118


def test_missed_edge_after_the_step_is_counted(tmp_path):
    write_waves(tmp_path, errors_with_step(0), drop_fbd=[150])
    assert analyse(tmp_path)["slips_after_step"] == 1


def test_slip_just_before_the_step_leaves_no_locked_window(tmp_path):
    write_waves(tmp_path, errors_with_step(0), extra_fbd=[FIRST_REF + 116 * 1e-8 + 3e-9])
    figures = analyse(tmp_path)
    assert figures["slips_before_step"] == 1
    assert figures["lock_cycles"] == 0
    assert "ref_spur_dbc" not in figures and "power_mw" not in figures


def test_transistor_run_count_and_correction(tmp_path):
    print("transistor run: error moves from -30 ps toward +30 ps")
    errors = 30e-12 - 60e-12 * 0.8 ** np.arange(12)
    write_waves(tmp_path, errors)
    figures = bench_loop.analyse_transistor(tmp_path, VDD, -30e-12, 30e-12)
    assert figures["tran_count_errors"] == 0
    assert figures["tran_correction_sign"] == 1
    assert figures["tran_err_first_ps"] == pytest.approx(-30, abs=0.5)
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-3)


def test_transistor_run_wrong_sign(tmp_path):
    print("transistor run: error moves away from the settled error")
    errors = 30e-12 - 60e-12 * 1.1 ** np.arange(12)
    write_waves(tmp_path, errors)
    assert bench_loop.analyse_transistor(tmp_path, VDD, -30e-12, 30e-12)[
        "tran_correction_sign"] == -1


def test_transistor_run_miscount(tmp_path):
    errors = np.full(12, 20e-12)
    write_waves(tmp_path, errors, count_slip=4)
    figures = bench_loop.analyse_transistor(tmp_path, VDD, 20e-12, 20e-12)
    assert figures["tran_count_errors"] == 1


def test_missing_waves_fail(tmp_path):
    with pytest.raises((BenchError, ValueError)):
        analyse(tmp_path)


def test_garbled_waves_fail(tmp_path):
    write_waves(tmp_path, errors_with_step(10))
    text = (tmp_path / "loop_waves.txt").read_text().splitlines()
    text[500] = text[500].replace("e", "x", 3)
    (tmp_path / "loop_waves.txt").write_text("\n".join(text) + "\n")
    with pytest.raises((BenchError, ValueError)):
        analyse(tmp_path)


def test_read_x_needs_the_logic_report():
    assert bench_loop.read_x("\nlogic: edge=0 x=16384 pa=32\nlogic: edge=64 x=8192 pa=31\n") == (0.5, 0.25)
    with pytest.raises(BenchError):
        bench_loop.read_x("no report here\n")


def fake_model(monkeypatch, response, trajectory=None):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    from model import blocks, loop, timedomain
    monkeypatch.setattr(blocks, "at_lock_point", lambda figures, corner: SimpleNamespace())
    monkeypatch.setattr(loop, "step_response", lambda *args: list(response))
    if trajectory is not None:
        monkeypatch.setattr(timedomain, "x_trajectory", lambda *args: list(trajectory))


def test_x_start_direction_and_rate(monkeypatch):
    print("x start: x rises from 0.36 toward 0.45 at 1e-5 a cycle")
    fake_model(monkeypatch, [], trajectory=0.36 + 2e-5 * np.arange(200))
    from model import timedomain
    runs = []
    monkeypatch.setattr(timedomain, "x_trajectory",
                        lambda fitted, *args: runs.append(fitted) or list(0.36 + 2e-5 * np.arange(200)))
    log = "".join(f"\nlogic: edge={k} x={round((0.36 + 1e-5 * k) * 32768)} pa=32\n"
                  for k in range(0, 200, 8))
    preset = {"x_opt": 0.45, "figures": {}}
    channel = bench_loop.Channel(10, 2 / 3, True)
    figures = bench_loop.x_start_figures(log, "tt", preset, channel, 0.36, Path("unused"))
    assert figures["x_toward_opt"] == 1
    assert figures["x_rate_per_kcycle"] == pytest.approx(0.01, rel=0.02)
    assert figures["x_rate_model_per_kcycle"] == pytest.approx(0.02, rel=1e-6)
    assert runs[0].ref_step_s == pytest.approx(250e-12)
    assert runs[0].ref_step_cycles == bench_loop.X_STEP_CYCLE
    preset["x_opt"] = 0.30
    assert bench_loop.x_start_figures(log, "tt", preset, channel, 0.36,
                                      Path("unused"))["x_toward_opt"] == -1


def test_analysis_minutes_reads_the_last_report():
    print("loop run time from the ngspice log")
    log = "Transient analysis time = 12.5\nother = 1\n  Transient analysis time = 1483.61\n"
    assert bench_loop.analysis_minutes(log) == pytest.approx(1483.61 / 60)
    with pytest.raises(BenchError):
        bench_loop.analysis_minutes("Total analysis time = 3\n")


def fake_placements(monkeypatch, firsts):
    """Make each run's placement read the next of firsts; return the runs' setups."""
    runs = []
    answers = iter(firsts)
    monkeypatch.setattr(bench_loop, "simulate", lambda folder, vdd, p, lib, setup, *rest:
                        runs.append((folder.name, setup)) or "log")
    monkeypatch.setattr(bench_loop, "placement", lambda *args: (next(answers), 50e-9))
    return runs


def complete(setup, compared):
    return dict(setup, stop=compared + 1e-7)


def test_placed_run_ends_where_the_edge_holds(tmp_path, monkeypatch):
    print("loop bench: start runs until the edge holds, then the run, which confirms it")
    runs = fake_placements(monkeypatch, [7.1e-9, 7.105e-9, 7.105e-9])
    setup, log = bench_loop.placed_run(tmp_path / "settle", VDD, {}, None, {"stop": 0}, True,
                                       300e-12, "run", complete)
    assert [name for name, _ in runs] == ["settle_start", "settle_start", "settle"]
    assert runs[1][1]["ref_first"] == pytest.approx(7.1e-9)
    assert setup["ref_first"] == pytest.approx(7.105e-9) and setup["stop"] == pytest.approx(1.5e-7)
    assert log == "log"


def test_placed_run_repeats_where_the_edge_moved(tmp_path, monkeypatch):
    print("loop bench: a run whose first compared edge moved is repeated from its own placement")
    runs = fake_placements(monkeypatch, [7.1e-9, 3.2e-9, 3.21e-9])
    setup, _ = bench_loop.placed_run(tmp_path / "tran", VDD, {}, None, {"stop": 0}, False,
                                     -60e-12, "run", complete, confirm_in_run=True)
    assert [name for name, _ in runs] == ["tran_start", "tran", "tran"]
    assert runs[1][1]["ref_first"] == pytest.approx(7.1e-9)
    assert setup["ref_first"] == pytest.approx(3.2e-9)


def test_placed_run_fails_where_the_edge_never_holds(tmp_path, monkeypatch):
    print("loop bench: a placement that never holds fails")
    runs = fake_placements(monkeypatch, [1e-9 * k for k in range(1, 10)])
    with pytest.raises(BenchError):
        bench_loop.placed_run(tmp_path / "settle", VDD, {}, None, {"stop": 0}, True, 300e-12,
                              "run", complete)
    assert len(runs) == bench_loop.PLACEMENT_RUNS


def test_window_start_moves_by_whole_periods():
    print("loop bench: a reference start is moved into the start runs' window")
    assert bench_loop.window_start(13.16e-9) == pytest.approx(3.16e-9)
    assert bench_loop.window_start(11.498e-9) == pytest.approx(11.498e-9)
    assert bench_loop.window_start(2.9e-9) == pytest.approx(12.9e-9)


def test_start_runs_begin_at_the_guess(tmp_path, monkeypatch):
    print("loop bench: the first start run takes the reference from the guess")
    runs = fake_placements(monkeypatch, [11.02e-9, 11.021e-9])
    first, compared = bench_loop.start_runs(tmp_path / "settle", VDD, {}, None, {"stop": 0}, True,
                                            300e-12, "run")
    assert runs[0][1]["ref_first"] == pytest.approx(bench_loop.REF_GUESS)
    assert runs[1][1]["ref_first"] == pytest.approx(11.02e-9)
    assert first == pytest.approx(11.021e-9) and len(runs) == 2


def write_divider_run(out, delay, power="div_power_mw = 0.1442\n", fin=1e9, modulus=9):
    """ck square wave at fin and fb rising delay after every modulus-th ck edge."""
    out.mkdir(parents=True, exist_ok=True)
    t = np.arange(0, 60e-9, 5e-12)
    ck = np.where((t * fin) % 1 < 0.5, VDD, 0.0)
    fb = np.zeros_like(t)
    for k in range(modulus, 60, modulus):
        fb[(t >= k / fin + delay) & (t < k / fin + delay + 2e-9)] = VDD
    rows = "\n".join(f"{a:.6e} {b:.4f} {c:.4f}" for a, b, c in zip(t, ck, fb))
    (out / "div_edges.txt").write_text("time v(ck) v(fb)\n" + rows + "\n")
    (out / "run.log").write_text(power)


def test_loop_divider_takes_delay_and_power_from_the_start_run(tmp_path, monkeypatch):
    print("loop bench: divider delay and current from the constant start run")
    channel = bench_loop.Channel(10, 0, True)
    channel.fout = 1e9
    monkeypatch.setattr(bench_loop.div_stimulus, "reference_edges",
                        lambda deck, corner, fin, out: write_divider_run(out, 360e-12))
    found = bench_loop.divider("tt", tmp_path, channel, VDD)
    assert found["div_delay_s"] == pytest.approx(360e-12, abs=6e-12)
    assert found["div_power_mw"] == pytest.approx(0.1442)

    monkeypatch.setattr(bench_loop.div_stimulus, "reference_edges",
                        lambda deck, corner, fin, out: write_divider_run(out, 360e-12, power=""))
    with pytest.raises(BenchError):
        bench_loop.divider("tt", tmp_path / "again", channel, VDD)


# BBPD threshold run

def lock_preset():
    return {"icp_table": [8, 8, 8, 7, 7, 6, 5, 5], "band": 5, "vctl": 1.0722}


def test_lock_threshold_runs_at_the_bands_code_and_voltage(tmp_path, monkeypatch):
    print("bbpd_lock runs at code 6 and 1.0722 V for band 5")
    calls = []

    def run_deck(name, corner, folder, params=None, label=None):
        calls.append((name, params))
        return {"pfd_lock_ps": -9.75, "bbpd_flip_ps": 111.67, "bbpd_lock_offset_ps": 121.42}

    monkeypatch.setattr(bench_loop.bench_model, "run_deck", run_deck)
    found = bench_loop.lock_threshold("tt_27C_1v80", tmp_path, lock_preset())
    assert calls == [("bbpd_lock", {"lock_code": 6, "lock_vctl": "1.0722"})]
    assert found["bbpd_flip_ps"] - found["pfd_lock_ps"] == pytest.approx(121.42)


def test_lock_threshold_without_its_figures_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench_loop.bench_model, "run_deck",
                        lambda name, corner, folder, params=None, label=None: {"pfd_lock_ps": -9.75})
    with pytest.raises(bench_loop.BenchError, match="bbpd_flip_ps"):
        bench_loop.lock_threshold("tt_27C_1v80", tmp_path, lock_preset())


def write_start_run(path, open_enable, closed_enable):
    """A start run with fbd every 10 ns from 20 ns, the reference from 7 ns, and two enables."""
    grid = np.linspace(0, 60e-9, 6001)
    fbd = 20e-9 + np.arange(4) * 1e-8
    ref = 7e-9 + np.arange(6) * 1e-8
    columns = {"v(refclk)": square(grid, ref, 5e-9), "v(fbd)": square(grid, fbd, 2e-9),
               "v(en)": VDD * np.clip((grid - closed_enable) / EDGE, 0, 1)}
    if open_enable is not None:
        # The bridge carries the logic's enable inverted, high from its first evaluation
        columns["v(a_pfd_en_logic)"] = VDD * (np.clip((grid - 3e-10) / EDGE, 0, 1)
                                              - np.clip((grid - open_enable) / EDGE, 0, 1))
    path.mkdir(parents=True, exist_ok=True)
    with open(path / "loop_waves.txt", "w") as handle:
        handle.write(" time " + " ".join(columns) + "\n")
        for i, time in enumerate(grid):
            handle.write(f" {time:.12e} " + " ".join(f"{columns[n][i]:.6e}" for n in columns) + "\n")


def test_open_start_run_reads_the_logics_enable(tmp_path):
    print("loop bench: a start run with the detector held off is placed from the logic's enable")
    write_start_run(tmp_path, open_enable=24e-9, closed_enable=34e-9)
    first, compared = bench_loop.placement(tmp_path, VDD, 7e-9, 300e-12, "start")
    assert compared == pytest.approx(30e-9 + EDGE / 2, abs=2e-12)
    write_start_run(tmp_path, open_enable=None, closed_enable=34e-9)
    first, compared = bench_loop.placement(tmp_path, VDD, 7e-9, 300e-12, "run")
    assert compared == pytest.approx(40e-9 + EDGE / 2, abs=2e-12)


def test_open_start_run_without_a_falling_enable_fails(tmp_path):
    write_start_run(tmp_path, open_enable=80e-9, closed_enable=24e-9)
    with pytest.raises(BenchError, match="rose 0 times"):
        bench_loop.placement(tmp_path, VDD, 7e-9, 300e-12, "start")


def test_start_run_setup_holds_the_detector_off(tmp_path):
    print("loop bench: only a start run holds the detector off and bridges pfd_en aside")
    preset = {"band": 3, "icp_table": [7] * 8, "vctl": 0.8}
    setup = {"vctl": 0.8, "nint": 10, "ref_first": 7e-9, "stop": 1.2e-7, "step_time": 1.0}
    bench_loop.write_setup(tmp_path / "open.sp", VDD, preset, "lib.so", dict(setup, open=True),
                           False)
    bench_loop.write_setup(tmp_path / "closed.sp", VDD, preset, "lib.so", setup, False)
    opened, closed = ((tmp_path / name).read_text() for name in ("open.sp", "closed.sp"))
    assert f"vdetector_off a_pfd_en 0 {VDD}" in opened and "loop_open=1" in opened
    assert " a_pfd_en_logic " in opened and " a_pfd_en " not in opened.split("adac")[1]
    assert "vdetector_off" not in closed and "a_pfd_en_logic" not in closed
    assert " a_pfd_en " in closed.split("adac")[1] and "loop_open=0" in closed


def test_loop_holds_each_converter_code_alone(tmp_path, monkeypatch):
    print("loop bench: the converter run is the held-code form, which the preset and model read")
    asked = []
    monkeypatch.setattr(bench_loop.bench_model, "run_deck",
                        lambda name, corner, folder, *rest: asked.append(name) or {"name": name})
    schedule = bench_loop.bench_model.Schedule(1)
    channel = bench_loop.Channel(10, 2 / 3, True)
    bench_loop.add_block_benches(schedule, "tt_27C_1v80", tmp_path, channel, VDD)
    action, after, _ = schedule.jobs["dtc"]
    assert action({}) == {"name": "dtc_static"} and after == ()
    assert asked == ["dtc_static"]
