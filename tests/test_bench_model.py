"""Model bench scheduling and the split oscillator and pump sweeps"""

import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import bench_model  # noqa: E402
from spice_run import BenchError  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.blocks import DETECTOR_FIELDS  # noqa: E402

SWEEP = ROOT / "tests" / "cases" / "vco_sweep_tt.txt"
LABELS = {"0v4": 0.4, "0v5": 0.5, "0v9": 0.9, "1v3": 1.3, "1v4": 1.4}


def printed(path=SWEEP):
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, _, value = line.partition("=")
        found[name.strip()] = float(value)
    return found


def points_of(found):
    return {band: bench_model.band_points(found, band) for band in range(8)}


def line_points(low, high):
    """A band that tunes on a straight line from low at 0.4 V to high at 1.4 V."""
    return {label: low + (high - low) * (vctl - 0.4) for label, vctl in LABELS.items()}


# Sweep summary

def test_summary_matches_the_whole_deck():
    print("comparing the summary of the split sweep with the one-run oscillator bench at tt")
    found = printed()
    summary = bench_model.sweep_summary(points_of(found))
    assert len(summary) == 8 * 11 + 2 + 7 * 2 + 5
    for name, value in summary.items():
        assert value == pytest.approx(found[name], rel=2e-5, abs=2e-4), name


def test_summary_on_straight_bands():
    points = {k: line_points(500 + 100 * k, 600 + 100 * k) for k in range(8)}
    summary = bench_model.sweep_summary(points)
    assert summary["kvco_b3_mhz_per_v"] == pytest.approx(100)
    assert summary["kvco_lo_b3_mhz_per_v"] == pytest.approx(100)
    assert summary["tune_b0_pct"] == pytest.approx(20)
    assert summary["overlap_b0_pct"] == pytest.approx(0)
    assert summary["step_b0_pct"] == pytest.approx(20)
    assert summary["step_max_pct"] == pytest.approx(20)
    assert summary["f_lo_mhz"] == 500 and summary["f_hi_mhz"] == 1300
    assert summary["tune_min_pct"] == pytest.approx(100 / 12)


def test_summary_takes_the_lowest_overlap_and_largest_step_either_way():
    for low_first in (True, False):
        points = {k: line_points(500 + 100 * k, 620 + 100 * k) for k in range(8)}
        tight = 2 if low_first else 5
        points[tight] = line_points(500 + 100 * tight, 601 + 100 * tight)
        summary = bench_model.sweep_summary(points)
        assert summary["overlap_pct"] == pytest.approx(100 / (600 + 100 * tight))
        assert summary["overlap_pct"] == summary[f"overlap_b{tight}_pct"]


def test_used_gain_range_skips_bands_outside_800_to_target():
    points = {k: line_points(500 + 100 * k, 600 + 100 * k) for k in range(8)}
    points[0] = {"0v4": 500, "0v5": 501, "0v9": 550, "1v3": 590, "1v4": 600}
    points[4] = {"0v4": 900, "0v5": 950, "0v9": 960, "1v3": 980, "1v4": 1000}
    summary = bench_model.sweep_summary(points)
    assert summary["kvco_used_min_mhz_per_v"] == pytest.approx(100)
    assert summary["kvco_used_max_mhz_per_v"] == pytest.approx(500)


def test_summary_needs_every_band():
    points = {k: line_points(500 + 100 * k, 600 + 100 * k) for k in range(7)}
    with pytest.raises(BenchError, match="bands"):
        bench_model.sweep_summary(points)


def test_band_points_fail_on_a_missing_point():
    found = printed()
    del found["f_b3_1v3_mhz"]
    with pytest.raises(BenchError, match="f_b3_1v3_mhz"):
        bench_model.band_points(found, 3)


# Lock band

def test_lock_band_matches_the_whole_deck():
    found = printed()
    assert bench_model.lock_band(points_of(found)) == found["lock_band"] == 5


def test_lock_band_takes_the_nearer_middle_either_order():
    for first, second in ((2, 3), (3, 2)):
        points = {k: line_points(100 + k, 200 + k) for k in range(8)}
        points[first] = line_points(1000, 1100)
        points[second] = line_points(900, 1200)
        assert bench_model.lock_band(points) == second


def test_lock_band_fails_when_no_band_reaches():
    points = {k: line_points(100 + 10 * k, 200 + 10 * k) for k in range(8)}
    with pytest.raises(BenchError, match="no band"):
        bench_model.lock_band(points)


# Pump charge

def charge(dev, gain, err, start):
    return {"cp_charge_dev_pct": dev, "cp_charge_gain_ua": gain, "cp_vbuf_err_mv": err,
            "cp_vbuf_start_mv": start}


def test_charge_takes_worst_and_middle_gain_either_order():
    for swap in (False, True):
        low, high = charge(8.3, 95, 210, 1.4), charge(2.0, 105, 230, 0.2)
        if swap:
            low, high = high, low
        parts = {0.6: low, 0.9: charge(4.0, 99.3, 220, 0.5), 1.2: high}
        summary = bench_model.charge_summary(parts)
        assert summary == {"cp_charge_dev_pct": 8.3, "cp_charge_gain_ua": 99.3,
                           "cp_vbuf_err_mv": 230, "cp_vbuf_start_mv": 1.4}


def test_charge_fails_on_missing_figure_or_level():
    parts = {0.6: charge(1, 2, 3, 4), 0.9: charge(1, 2, 3, 4), 1.2: charge(1, 2, 3, 4)}
    del parts[1.2]["cp_vbuf_err_mv"]
    with pytest.raises(BenchError, match="1.2 V"):
        bench_model.charge_summary(parts)
    with pytest.raises(BenchError, match="0.9 V"):
        bench_model.charge_summary({0.6: charge(1, 2, 3, 4)})


# Schedule

def test_schedule_runs_after_needs_and_longest_chain_first():
    print("running a schedule of four jobs on one worker")
    order = []
    schedule = bench_model.Schedule(1)
    schedule.add("short", lambda done: order.append("short") or 1, seconds=5)
    schedule.add("head", lambda done: order.append("head") or 2, seconds=1)
    schedule.add("tail", lambda done: order.append("tail") or done["head"] * 10, ["head"], 10)
    schedule.add("last", lambda done: order.append("last") or 0, ["short", "tail"], 1)
    results, errors = schedule.run()
    assert errors == {}
    assert order == ["head", "tail", "short", "last"]
    assert results["tail"] == 20


def test_schedule_passes_failures_on():
    def broken(done):
        raise BenchError("deck failed")

    schedule = bench_model.Schedule(2)
    schedule.add("broken", broken)
    schedule.add("after", lambda done: 1, ["broken"])
    schedule.add("alone", lambda done: 2)
    results, errors = schedule.run()
    assert results == {"alone": 2}
    assert str(errors["broken"]) == "deck failed"
    assert "not run, broken failed" in str(errors["after"])


def test_schedule_keeps_to_its_workers():
    running, peak = [0], [0]
    guard = threading.Lock()

    def job(done):
        with guard:
            running[0] += 1
            peak[0] = max(peak[0], running[0])
        time.sleep(0.05)
        with guard:
            running[0] -= 1

    schedule = bench_model.Schedule(2)
    for index in range(6):
        schedule.add(f"job{index}", job)
    schedule.run()
    assert peak[0] == 2


def test_schedule_refuses_unknown_need():
    schedule = bench_model.Schedule(1)
    with pytest.raises(ValueError, match="unknown"):
        schedule.add("after", lambda done: 1, ["absent"])


# Kick bench

def test_kick_deck_saves_and_writes_the_listed_vectors():
    text = (ROOT / "benches" / "vco_isf.sp").read_text()
    deck = bench_model.kick_deck(text, {"v(ck)", "v(xvco.a2)", "v(ibvco)"}).splitlines()
    assert ".save v(ck) v(ibvco) v(xvco.a2)" in deck
    assert "wrdata vco_isf_flat.txt v(ck) v(ibvco) v(xvco.a2)" in deck
    assert "wrdata vco_isf_kick.txt v(ck)" in deck
    assert deck[0].endswith("nodes listed by scripts/bench_model.py")


def test_kick_deck_fails_without_its_save_line():
    text = (ROOT / "benches" / "vco_isf.sp").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith(".save"))
    with pytest.raises(BenchError, match="save"):
        bench_model.kick_deck(text, {"v(ck)", "v(xvco.a1)"})


PERIOD_S = 1e-9
KICK_SHIFT_S = 1e-12
RING_RATE = 1e-3


def write_wave(path, t, columns):
    rows = np.column_stack([t] + list(columns.values()))
    header = " ".join(["time"] + list(columns))
    np.savetxt(path, rows, header=header, comments="", fmt="%.9e")


def kick_files(folder, stop_s):
    """Plain, kicked and supply runs of a sine oscillator, each kick delaying later edges 1 ps."""
    t = np.arange(0, stop_s, 5e-12)
    spacing = PERIOD_S * bench_model.KICK_SPACING
    kicks = bench_model.KICK_AT_S + spacing * np.arange(bench_model.KICKS)
    delay = KICK_SHIFT_S * np.searchsorted(kicks, t)
    plain = np.sin(2 * np.pi * t / PERIOD_S)
    write_wave(folder / "vco_isf_flat.txt", t, {"v(ck)": plain, "v(xvco.a1)": plain})
    write_wave(folder / "vco_isf_kick.txt", t, {"v(ck)": np.sin(2 * np.pi * (t - delay) / PERIOD_S)})
    write_wave(folder / "vco_isf_ring.txt", t,
               {"v(ck)": np.sin(2 * np.pi * t / (PERIOD_S * (1 + RING_RATE)))})


def test_kick_analysis_reads_every_kick_and_the_supply_rate(tmp_path):
    spacing = PERIOD_S * bench_model.KICK_SPACING
    kick_files(tmp_path, bench_model.KICK_AT_S + spacing * bench_model.KICKS)
    phases, sensitivity, rate, *_ = bench_model.kick_analysis(tmp_path, PERIOD_S)
    assert len(phases) == bench_model.KICKS
    assert np.allclose(sensitivity, KICK_SHIFT_S / bench_model.KICK_CHARGE_C, rtol=0.02)
    assert rate == pytest.approx(RING_RATE / bench_model.RING_CURRENT_A, rel=0.02)


def test_kick_analysis_fails_when_the_run_stops_before_the_last_kick(tmp_path):
    spacing = PERIOD_S * bench_model.KICK_SPACING
    kick_files(tmp_path, bench_model.KICK_AT_S + spacing * (bench_model.KICKS - 1.5))
    with pytest.raises(BenchError, match="before kick"):
        bench_model.kick_analysis(tmp_path, PERIOD_S)


# Short form

BLOCKS = ROOT / "tests" / "cases" / "model_figures_tt.txt"
SHORT_JOBS = {f"vco_b{band}" for band in range(8)} | {"vco_lock", "vco_step", "cp_charge_0.9",
                                                      "dtc_static", "cp", "lf"}


def test_charge_gain_takes_the_middle_level():
    middle, other = charge(4.0, 99.3, 220, 0.5), charge(1, 50, 3, 4)
    assert bench_model.charge_gain({0.9: middle}) == {"cp_charge_gain_ua": 99.3}
    assert bench_model.charge_gain({0.6: other, 0.9: middle}) == {"cp_charge_gain_ua": 99.3}
    assert bench_model.charge_gain({0.9: middle, 1.2: other}) == {"cp_charge_gain_ua": 99.3}


def test_charge_gain_fails_on_missing_level_or_figure():
    with pytest.raises(BenchError, match="0.9 V is missing"):
        bench_model.charge_gain({0.6: charge(1, 2, 3, 4)})
    with pytest.raises(BenchError, match="printed no cp_charge_gain_ua"):
        bench_model.charge_gain({0.9: {"cp_charge_dev_pct": 1.0}})


def whole_figures():
    """Block figures at tt with the gain at each band end and the charge gain at speed."""
    found = printed(BLOCKS)
    for band in range(8):
        mean = found[f"kvco_b{band}_mhz_per_v"]
        found[f"kvco_lo_b{band}_mhz_per_v"] = 0.85 * mean
        found[f"kvco_hi_b{band}_mhz_per_v"] = 1.2 * mean
    found["cp_charge_gain_ua"] = 96.5
    return found


# figures of the detector, divider and bias benches, which the short form does not run
UNREAD = ("pfd_reset_ps", "pfd_power_mw", "bbpd_offset_ps", "bbpd_tpa_ps", "div_power_mw",
          "vmid_v", "bbpd_flip_ps", "pfd_lock_ps", "bbpd_lock_offset_ps")


def short_figures():
    return {name: value for name, value in whole_figures().items() if name not in UNREAD}


def test_sweep_fit_equals_the_whole_fit_but_for_the_unread_fields():
    whole = bench_model.fitted_blocks(whole_figures(), "tt_27C_1v80")
    short = bench_model.sweep_blocks(short_figures(), "tt_27C_1v80")
    for name, value in vars(whole).items():
        if name in DETECTOR_FIELDS:
            assert np.isnan(getattr(short, name)), name
        else:
            assert getattr(short, name) == value, name


def test_short_sweep_gives_the_whole_forms_loop_figures():
    print("loop sweep of the short fit against the whole fit at tt")
    whole = bench_model.loop_figures(bench_model.fitted_blocks(whole_figures(), "tt_27C_1v80"),
                                     "tt_27C_1v80")
    short = bench_model.loop_figures(bench_model.sweep_blocks(short_figures(), "tt_27C_1v80"),
                                     "tt_27C_1v80")
    print(f"bw_max_mhz = {short['bw_max_mhz']:.4g}")
    assert short == whole
    assert {"bw_min_mhz", "bw_max_mhz", "pm_min_deg", "gain_ratio_min", "gain_ratio_max"} <= set(short)
    assert [short[f"icp_b{band}"] for band in range(8)] == [whole[f"icp_b{band}"] for band in range(8)]
    assert all(np.isfinite(value) for value in short.values())


@pytest.mark.parametrize("name", ["cp_charge_gain_ua", "kvco_hi_b6_mhz_per_v", "lf_r_kohm",
                                  "vco_tau_ps", "dtc_delay_64_ps"])
def test_sweep_fit_fails_on_a_missing_figure(name):
    figures = short_figures()
    del figures[name]
    with pytest.raises(bench_model.FigureError, match=name):
        bench_model.sweep_blocks(figures, "tt_27C_1v80")


def test_short_form_schedules_only_the_sweeps_benches(tmp_path):
    short = bench_model.Schedule(1)
    bench_model.add_benches(short, "tt_27C_1v80", tmp_path, short=True)
    assert set(short.jobs) == SHORT_JOBS
    whole = bench_model.Schedule(1)
    bench_model.add_benches(whole, "tt_27C_1v80", tmp_path)
    assert set(whole.jobs) - SHORT_JOBS == {"cp_charge_0.6", "cp_charge_1.2", "div", "vco_isf",
                                            "pfd", "bbpd", "bbpd_lock", "bias", "noise_cp",
                                            "noise_lf", "dtc"}
    assert "dtc_static" not in whole.jobs


def fake_benches(monkeypatch, broken=(), calls=None):
    """Canned block benches for the short form, from the tt cases; return the jobs run.

    The band runs print no 0.9 V point when asked to leave it out, as benches/vco.sp does.
    """
    sweep, blocks = printed(), whole_figures()
    ran = []

    def run_deck(name, corner, folder, params=None, label=None):
        label = label or name
        ran.append(label)
        if calls is not None:
            calls[label] = (name, dict(params or {}))
        if label in broken:
            raise BenchError(f"{label}: ngspice exited 1")
        if label.startswith("vco_b"):
            band = int(label[5:])
            middle = (params or {}).get("sweep_middle", 1) != 0
            return {name: value for name, value in sweep.items() if name.startswith(f"f_b{band}_")
                    and (middle or not name.endswith("_0v9_mhz"))}
        if label == "vco_lock":
            return {name: sweep[name] for name in ("lock_band", "vctl_lock_v", "f_lock_run_mhz")}
        if label.startswith("cp_charge_"):
            return charge(4.0, blocks["cp_charge_gain_ua"], 220, 0.5)
        prefix = {"cp": "cp_", "lf": "lf_", "dtc_static": "dtc_"}[label]
        return {name: value for name, value in blocks.items() if name.startswith(prefix)
                and name != "cp_charge_gain_ua"}

    def oscillator_step(corner, folder, lock):
        ran.append("vco_step")
        return {name: blocks[name] for name in ("vco_tau_ps", "vco_prompt_share")}

    monkeypatch.setattr(bench_model, "run_deck", run_deck)
    monkeypatch.setattr(bench_model, "oscillator_step", oscillator_step)
    return ran


def test_short_form_prints_the_sweep_from_its_own_benches(tmp_path, monkeypatch):
    print("short form on canned block benches at tt")
    ran = fake_benches(monkeypatch)
    figures, failures = bench_model.short_main("tt_27C_1v80", tmp_path)
    assert failures == []
    assert set(ran) == SHORT_JOBS
    assert figures["cp_charge_gain_ua"] == 96.5
    assert figures["lock_band"] == 5
    for name in ["bw_min_mhz", "bw_max_mhz", "pm_min_deg", "gain_ratio_min", "gain_ratio_max",
                 "f_lo_mhz", "overlap_pct", "vco_tau_ps", "lf_r_kohm", "dtc_delay_64_ps"] + \
            [f"icp_b{band}" for band in range(8)]:
        assert name in figures, name
    for name in ["cp_charge_dev_pct", "pfd_reset_ps", "div_errors", "qn_cancel_db", "rj_ps",
                 "lock_us", "step_overshoot_pct"]:
        assert name not in figures, name
    assert figures["bw_min_mhz"] < figures["bw_max_mhz"]


def test_short_form_leaves_out_the_middle_point_and_the_drift_runs(tmp_path, monkeypatch):
    print("short form on canned benches: band points, lock run and converter run asked for")
    calls = {}
    fake_benches(monkeypatch, calls=calls)
    figures, failures = bench_model.short_main("tt_27C_1v80", tmp_path)
    assert failures == []
    for band in range(8):
        assert calls[f"vco_b{band}"] == ("vco", {"sweep_band": band, "sweep_middle": 0})
        assert f"f_b{band}_0v9_mhz" not in figures
        assert f"f_b{band}_1v3_mhz" in figures
    name, params = calls["vco_lock"]
    assert name == "vco" and params["lock_drift"] == 0 and params["lock_band"] == 5
    assert calls["dtc_static"] == ("dtc_static", {})

    # the fit reads the same figures as from the whole sweep
    sweep = printed()
    for band in range(8):
        for end in ("lo", "hi"):
            name = f"kvco_{end}_b{band}_mhz_per_v"
            assert figures[name] == pytest.approx(sweep[name], rel=2e-5, abs=2e-4), name


def test_whole_form_asks_for_every_point_and_the_drift_runs(tmp_path, monkeypatch):
    calls = {}
    fake_benches(monkeypatch, calls=calls)
    schedule = bench_model.Schedule(1)
    bench_model.add_benches(schedule, "tt_27C_1v80", tmp_path)
    done = {}
    for band in range(8):
        done[f"vco_b{band}"] = schedule.jobs[f"vco_b{band}"][0](done)
        assert calls[f"vco_b{band}"] == ("vco", {"sweep_band": band})
    schedule.jobs["vco_lock"][0](done)
    assert "lock_drift" not in calls["vco_lock"][1]
    assert "f_b3_0v9_mhz" in bench_model.sweep_summary(bench_model.swept(done))


def test_short_points_summary_equals_the_whole_one_but_for_the_middle_points():
    found = printed()
    whole = bench_model.sweep_summary(points_of(found))
    short = bench_model.sweep_summary(
        {band: bench_model.band_points(found, band, bench_model.SHORT_POINTS) for band in range(8)})
    assert set(whole) - set(short) == {f"f_b{band}_0v9_mhz" for band in range(8)}
    for name, value in short.items():
        assert value == whole[name], name
    del found["f_b2_0v9_mhz"]
    bench_model.band_points(found, 2, bench_model.SHORT_POINTS)
    with pytest.raises(BenchError, match="f_b2_0v9_mhz"):
        bench_model.band_points(found, 2)


def test_converter_static_form_runs_the_held_codes(tmp_path, monkeypatch):
    print("run_deck dtc_static asks the stimulus script for the held codes alone")
    asked = []
    monkeypatch.setattr(bench_model, "measure_converter",
                        lambda corner, out, static=False: asked.append((out, static)) or {})
    bench_model.run_deck("dtc_static", "tt_27C_1v80", tmp_path)
    bench_model.run_deck("dtc_static", "tt_27C_1v80", tmp_path, label="held")
    assert asked == [(tmp_path / "dtc_static", True), (tmp_path / "held", True)]
    with pytest.raises(BenchError, match="no parameters"):
        bench_model.run_deck("dtc_static", "tt_27C_1v80", tmp_path, {"seed": 2})


@pytest.mark.parametrize("broken", ["cp", "cp_charge_0.9", "vco_b3", "vco_lock"])
def test_short_form_fails_on_a_failed_bench(tmp_path, monkeypatch, broken):
    fake_benches(monkeypatch, broken=(broken,))
    figures, failures = bench_model.short_main("tt_27C_1v80", tmp_path)
    assert any(failure.startswith(f"{broken}:") for failure in failures)
    assert "loop sweep: not run, block figures are missing" in failures
    assert "bw_max_mhz" not in figures


@pytest.mark.parametrize("failures, status", [([], 0), (["cp: ngspice exited 1"], 1)])
def test_main_prints_cpu_minutes_either_way(tmp_path, monkeypatch, capsys, failures, status):
    monkeypatch.setattr(bench_model, "short_main", lambda corner, folder: ({"bw_max_mhz": 6.25},
                                                                         list(failures)))
    monkeypatch.setattr(bench_model, "cpu_minutes", lambda: 12.5)
    monkeypatch.setattr(sys, "argv", ["bench_model.py", "--short", "--out", str(tmp_path)])
    assert bench_model.main() == status
    lines = capsys.readouterr().out.splitlines()
    assert "bw_max_mhz = 6.25" in lines
    assert "cpu_minutes = 12.5" in lines
    assert ("FAILED cp: ngspice exited 1" in lines) == bool(failures)


def test_missing_x0_lock_time_fails_the_model():
    print("bench model: time-domain figures without lock_time_x0_933_us add a failure")
    failures, found = [], {}
    bench_model.quantization(bench_model.fitted_blocks(whole_figures(), "tt_27C_1v80"),
                             ({"lock_us": 40.0}, []), failures, found)
    assert found == {"lock_us": 40.0}
    assert any("lock_time_x0_933_us" in failure for failure in failures)
    failures = []
    bench_model.quantization(bench_model.fitted_blocks(whole_figures(), "tt_27C_1v80"),
                             ({"lock_us": 40.0, "lock_time_x0_933_us": 80.0}, []), failures, {})
    assert failures == []


def test_time_domain_misses_fail_the_model():
    print("bench model: a channel without cal_done fails the model and keeps the other figures")
    failures, found = [], {}
    miss = "channel 10_1of2048 (1000.0488 MHz): cal_done never rose after the channel write"
    bench_model.quantization(bench_model.fitted_blocks(whole_figures(), "tt_27C_1v80"),
                             ({"lock_us": 40.0, "lock_time_x0_933_us": 80.0,
                               "qn_cancel_10_2of3_db": 18.5}, [miss]), failures, found)
    assert failures == [f"timedomain: {miss}"]
    assert found["qn_cancel_10_2of3_db"] == 18.5 and "qn_cancel_db" not in found


@pytest.mark.parametrize("value, name", [(None, "ci"), ("ci", "ci"), ("long", "long"),
                                         (" long ", "long")])
def test_windows_form_follows_model_windows(monkeypatch, value, name):
    if value is None:
        monkeypatch.delenv("MODEL_WINDOWS", raising=False)
    else:
        monkeypatch.setenv("MODEL_WINDOWS", value)
    assert bench_model.windows_form().name == name


@pytest.mark.parametrize("value", ["", "LONG", "sweep", "1"])
def test_garbled_model_windows_fails_before_any_bench(tmp_path, monkeypatch, capsys, value):
    monkeypatch.setenv("MODEL_WINDOWS", value)
    monkeypatch.setattr(bench_model, "whole_main", lambda *args: pytest.fail("benches ran"))
    monkeypatch.setattr(sys, "argv", ["bench_model.py", "--out", str(tmp_path)])
    assert bench_model.main() == 1
    assert any(line.startswith("FAILED model: MODEL_WINDOWS")
               for line in capsys.readouterr().out.splitlines())


# Converter bench

def test_converter_runs_from_its_code_table(tmp_path, monkeypatch):
    print("run_deck hands the converter to its stimulus script")
    calls = []
    monkeypatch.setattr(bench_model, "measure_converter",
                        lambda corner, folder: calls.append((corner, folder)) or {"dtc_t0_ns": 0.7})
    assert bench_model.run_deck("dtc", "ss_125C_1v71", tmp_path) == {"dtc_t0_ns": 0.7}
    assert calls == [("ss_125C_1v71", tmp_path / "dtc")]


def test_converter_refuses_deck_parameters(tmp_path):
    with pytest.raises(BenchError, match="no parameters"):
        bench_model.run_deck("dtc", "tt_27C_1v80", tmp_path, params={"dcode": 3})
