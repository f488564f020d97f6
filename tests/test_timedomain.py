"""Tests of the time-domain measurements."""

import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import timedomain  # noqa: E402
from model.blocks import Blocks  # noqa: E402
from model.plant import channel, expected_band, optimum_x  # noqa: E402

sys.path.insert(0, str(ROOT / "scripts"))
from spice_run import cpu_minutes  # noqa: E402

FS = 100e6
COUNT = 10000


def report(name, value):
    print(f"{name} = {value:.6g}")


# Spectrum and integrated noise

def test_white_noise_integrates_to_its_variance():
    sigma = 2e-12
    samples = np.random.default_rng(11).normal(0, sigma, COUNT)
    frequency, psd = timedomain.spectrum(samples, FS)
    whole = timedomain.integrated_rms(frequency, psd, frequency[1], FS / 2)
    band = timedomain.integrated_rms(frequency, psd, 10e3, 50e6)
    report("white_whole_ps", whole * 1e12)
    assert whole == pytest.approx(sigma, rel=0.03)
    assert band == pytest.approx(sigma * math.sqrt((50e6 - 10e3) / 50e6), rel=0.03)

    # A quarter of the band holds a quarter of the power
    quarter = timedomain.integrated_rms(frequency, psd, 10e3, 12.5e6)
    assert quarter == pytest.approx(sigma / 2, rel=0.05)


def test_sine_integrates_to_its_rms():
    amplitude = 5e-12
    t = np.arange(COUNT) / FS
    samples = amplitude * np.sin(2 * np.pi * 3.217e6 * t)
    frequency, psd = timedomain.spectrum(samples, FS)
    inside = timedomain.integrated_rms(frequency, psd, 1e6, 10e6)
    outside = timedomain.integrated_rms(frequency, psd, 20e6, 50e6)
    assert inside == pytest.approx(amplitude / math.sqrt(2), rel=0.01)
    assert outside < amplitude * 1e-3


def test_band_outside_spectrum_fails():
    frequency, psd = timedomain.spectrum(np.random.default_rng(1).normal(size=256), FS)
    with pytest.raises(ValueError):
        timedomain.integrated_rms(frequency, psd, 10e3, 80e6)
    with pytest.raises(ValueError):
        timedomain.integrated_rms(frequency, psd, 5e6, 1e6)


# Spurs

def test_sine_phase_gives_known_spur():
    t = np.arange(COUNT) / FS
    phase = 0.02 * np.sin(2 * np.pi * 33.3333e6 * t + 0.4)
    level, offset = timedomain.largest_spur_dbc(phase, FS)
    report("spur_dbc", level)
    assert level == pytest.approx(-40.0, abs=0.05)
    assert offset == pytest.approx(33.3333e6, abs=FS / COUNT)


@pytest.mark.parametrize("first, second", [(0.01, 0.003), (0.003, 0.01)])
def test_larger_spur_is_picked_in_either_order(first, second):
    t = np.arange(COUNT) / FS
    phase = first * np.sin(2 * np.pi * 2.1e6 * t) + second * np.sin(2 * np.pi * 17.77e6 * t)
    level, offset = timedomain.largest_spur_dbc(phase, FS)
    assert level == pytest.approx(20 * math.log10(max(first, second) / 2), abs=0.05)
    assert offset == pytest.approx(2.1e6 if first > second else 17.77e6, abs=FS / COUNT)


def test_spur_edge_follows_the_window():
    assert timedomain.spur_low_edge_hz(10000, FS) == pytest.approx(50e3)
    assert timedomain.spur_low_edge_hz(50000, FS) == pytest.approx(10e3)
    assert timedomain.spur_low_edge_hz(100000, FS) == pytest.approx(10e3)
    assert timedomain.spur_low_edge_hz(100000, FS, f_low=1e3) == pytest.approx(5e3)


def test_long_window_finds_a_12_khz_line_that_the_short_one_cannot():
    print("spur: 12.2 kHz line of 10 + 1/8192 in a 1 ms window and in a 0.1 ms window")
    count = 100000
    t = np.arange(count) / FS
    line = 100e6 / 8192
    phase = 0.03 * np.sin(2 * np.pi * line * t) + 0.002 * np.sin(2 * np.pi * 781.25e3 * t)
    level, offset = timedomain.largest_spur_dbc(phase, FS)
    report("spur_12khz_dbc", level)
    assert level == pytest.approx(20 * math.log10(0.015), abs=0.1)
    assert offset == pytest.approx(line, abs=FS / count)

    # The short window's search starts at 50 kHz and finds the smaller line instead
    level, offset = timedomain.largest_spur_dbc(phase[-10000:], FS)
    assert offset == pytest.approx(781.25e3, abs=FS / 10000)
    assert level == pytest.approx(20 * math.log10(0.001), abs=0.1)


def test_spur_below_band_is_ignored():
    t = np.arange(COUNT) / FS
    phase = 0.1 * np.sin(2 * np.pi * 20e3 * t) + 0.001 * np.sin(2 * np.pi * 5e6 * t)
    level, offset = timedomain.largest_spur_dbc(phase, FS, f_low=1e6)
    assert offset == pytest.approx(5e6, abs=FS / COUNT)
    assert level == pytest.approx(20 * math.log10(0.0005), abs=0.05)


# Output phase

def test_output_phase_removes_line_and_keeps_modulation():
    ratio = 10 + 2 / 3
    fout = ratio * FS
    index = np.arange(4000)
    wobble = 0.01 * np.sin(2 * np.pi * index / 40)
    cycles = 3.0 + index * (ratio + 1e-6) + wobble
    deviation = timedomain.output_phase_s(cycles, ratio, fout)
    expected = timedomain.detrend(wobble) / fout
    assert np.max(np.abs(deviation - expected)) < 1e-6 * 0.01 / fout
    assert np.std(deviation) == pytest.approx(0.01 / math.sqrt(2) / fout, rel=0.01)


def test_detrend_removes_line_only():
    index = np.arange(100)
    pattern = np.tile([1.0, -1.0, -1.0, 1.0], 25)
    values = 4.0 - 0.25 * index + pattern
    assert np.allclose(timedomain.detrend(values), pattern, atol=1e-9)


# Lock time and x

@pytest.mark.parametrize("start", [0.5, 1.5])
def test_lock_time_of_exponential(start):
    tau = 10e-6
    t = np.arange(20000) * 10e-9
    final = 0.45
    x = final * (1 + (start - 1) * np.exp(-t / tau))
    lock = np.ones(len(t))
    found = timedomain.lock_time_s(t + 1e-6, x * 32768, lock, 1e-6)
    report("lock_time_us", found * 1e6)
    assert found == pytest.approx(tau * math.log(10), abs=20e-9)

    # A later lock sets the time instead
    lock[t < 40e-6] = 0
    assert timedomain.lock_time_s(t + 1e-6, x, lock, 1e-6) == pytest.approx(40e-6, abs=20e-9)


def test_lock_time_counts_from_start():
    t = np.arange(20000) * 10e-9
    x = np.full(len(t), 0.45)
    found = timedomain.lock_time_s(t, x, np.ones(len(t)), 30e-6)
    assert found == pytest.approx(0.0, abs=20e-9)


def test_lock_time_fails_while_x_moves():
    t = np.arange(8000) * 10e-9
    x = np.linspace(0.2, 0.6, len(t))
    with pytest.raises(timedomain.RunError):
        timedomain.lock_time_s(t, x, np.ones(len(t)), 0.0)
    with pytest.raises(timedomain.RunError):
        timedomain.lock_time_s(t, np.full(len(t), 0.5), (t < 70e-6).astype(float), 0.0)


def test_x_error_sign_and_size():
    codes = np.full(5000, 0.525 * 32768)
    assert timedomain.x_error_pct(codes, 0.5) == pytest.approx(5.0, rel=1e-4)
    assert timedomain.x_error_pct(codes * 0.9, 0.5) == pytest.approx(-5.5, rel=1e-3)


@pytest.mark.parametrize("values", [[1.0, -4.0, 3.0], [3.0, 1.0, -4.0]])
def test_worst_keeps_largest_magnitude(values):
    assert timedomain.worst(values) == -4.0


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        timedomain.spectrum([0.0, float("nan")] * 20, FS)
    with pytest.raises(ValueError):
        timedomain.largest_spur_dbc(np.zeros(10), FS)
    with pytest.raises(ValueError):
        timedomain.x_error_pct(np.zeros(10), 0.5)
    with pytest.raises(ValueError):
        timedomain.worst([])


# Runs

def test_short_converter_spans_three_quarters_of_two_periods():
    blocks = Blocks()
    short = timedomain.short_converter(blocks, 1066.67e6)
    span = short.dtc_delay_s[-1] - short.dtc_delay_s[0]
    assert span == pytest.approx(0.75 * 2 / 1066.67e6, rel=1e-9)
    assert blocks.dtc_delay_s[-1] == pytest.approx(64 * 65e-12)


def test_plan_covers_every_figure():
    names = {run["name"] for run in timedomain.plan(Blocks())}
    assert {"qn_off_10_2of3", "qn_on_10_2of3", "qn_off_9_1of3", "qn_on_9_1of3",
            "qn_off_8_1of128", "qn_on_8_1of128", "cold_800", "cold_805", "cold_933", "cold_1067",
            "short"} <= names
    assert sum(name.startswith("track_") for name in names) == 6


def test_tracking_runs_average_after_the_latest_cal_done():
    runs = [run for run in timedomain.plan(Blocks()) if run["name"].startswith("track_")]
    assert all(run["cycles"] == timedomain.TRACK_CAL_LIMIT + timedomain.AVERAGE_EDGES
               for run in runs)
    assert timedomain.TRACK_CAL_LIMIT * 10e-9 == pytest.approx(200e-6)


@pytest.mark.parametrize("name", ["ci", "long"])
def test_plan_gives_each_channel_its_limit_and_window(name):
    form = timedomain.FORMS[name]
    runs = {run["name"]: run for run in timedomain.plan(Blocks(), form)}
    print(f"time-domain plan, {name} form: "
          f"{sum(run['cycles'] for key, run in runs.items() if key.startswith('qn_'))} cycles "
          f"of cancellation and spur runs")
    for item in form.channels:
        on, off = runs[f"qn_on_{item.label}"], runs[f"qn_off_{item.label}"]
        assert on["cycles"] == form.cal_limit + form.window
        assert off["cycles"] == form.lock_limit + form.window
        assert on["lms"] and not off["lms"]
        assert on["fout_hz"] == off["fout_hz"] == pytest.approx(item.fout_hz, rel=1e-15)
    assert len([key for key in runs if key.startswith("qn_")]) == 2 * len(form.channels)


def test_channels_program_their_exact_fractions():
    assert timedomain.NEAR_LOW.fout_hz == 800.78125e6
    assert channel(timedomain.NEAR_LOW.fout_hz) == (8, 8192)
    assert channel(timedomain.NEAR_HIGH.fout_hz) == (10, 512)
    assert channel(timedomain.NEAR_FINEST.fout_hz) == (10, 128)
    assert channel(timedomain.HIGH.fout_hz) == (10, 699051)
    assert channel(timedomain.MID.fout_hz) == (9, 349525)
    assert timedomain.HIGH.label == "10_2of3" and timedomain.Channel(8).label == "8"


def test_ci_form_adds_one_near_integer_channel_and_the_long_form_reaches_10_khz():
    ci, long = timedomain.FORMS["ci"], timedomain.FORMS["long"]
    near = [item for item in ci.channels if item.denominator > 3]
    assert near == [timedomain.NEAR_LOW]
    assert {timedomain.NEAR_LOW, timedomain.NEAR_HIGH} <= set(long.channels)
    assert set(ci.channels) <= set(long.channels)
    assert timedomain.spur_low_edge_hz(long.window, FS) == pytest.approx(10e3)
    assert timedomain.spur_low_edge_hz(ci.window, FS) == pytest.approx(50e3)


def test_plan_starts_x0_933_from_zero_at_933():
    run = next(run for run in timedomain.plan(Blocks()) if run["name"] == "x0_933")
    assert run["x_start"] == 0.0 and run["preset"]
    assert run["fout_hz"] == pytest.approx(2800e6 / 3)
    assert run["cycles"] * 10e-9 >= 2 * 100e-6


def plan_of(lengths):
    return [{"name": f"run{k}", "cycles": cycles} for k, cycles in enumerate(lengths)]


def test_split_balances_and_keeps_every_run():
    print("time-domain runs: split into groups of about equal length")
    runs = plan_of([12000, 12000, 12000, 15000, 15000, 15000, 15000] + [12000] * 7)
    groups = timedomain.split(runs, 3)
    assert sorted(run["name"] for group in groups for run in group) == sorted(r["name"] for r in runs)
    totals = sorted(sum(run["cycles"] for run in group) for group in groups)
    assert totals == [54000, 63000, 63000]
    assert len(timedomain.split(runs[:2], 3)) == 2
    assert len(timedomain.split(runs, 1)) == 1


class FakeProcess:
    """Stands in for one part's simulator process, leaving each run's result in its folder."""

    def __init__(self, command, cwd, stdout, stderr, fail=(), skip=()):
        self.part = Path(command[command.index("--part") + 1])
        self.returncode = 1 if self.part.name in fail else 0
        for run in json.loads((self.part / "plan.json").read_text()):
            if run["name"] not in skip:
                np.savez(self.part / f"{run['name']}.npz", cycles=run["cycles"], unknown_edges=0,
                         thermometer_errors=0, late_codes=0)

    def wait(self):
        return self.returncode


def test_simulate_gathers_every_part(tmp_path, monkeypatch):
    print("time-domain runs: results gathered from three parts")
    monkeypatch.setattr(timedomain.subprocess, "Popen", FakeProcess)
    found = timedomain.simulate(plan_of([100, 200, 300, 400]), tmp_path, rtl=tmp_path)
    assert {name: int(data["cycles"]) for name, data in found.items()} == \
        {"run0": 100, "run1": 200, "run2": 300, "run3": 400}
    assert len(list(tmp_path.glob("part*/plan.json"))) == 3


@pytest.mark.parametrize("fault", [{"fail": ("part1",)}, {"skip": ("run2",)}])
def test_simulate_fails_on_a_failed_or_missing_run(tmp_path, monkeypatch, fault):
    monkeypatch.setattr(timedomain.subprocess, "Popen",
                        lambda *args, **kwargs: FakeProcess(*args, **kwargs, **fault))
    with pytest.raises(timedomain.RunError):
        timedomain.simulate(plan_of([100, 200, 300, 400]), tmp_path, rtl=tmp_path)


# Run order in one simulator process

ORDER_CYCLES = 300


def order_case(name, fout_hz, preset, x_ratio=1.0):
    blocks = Blocks()
    return dict(name=name, fout_hz=fout_hz, cycles=ORDER_CYCLES, lms=True, preset=preset,
                band=expected_band(blocks, fout_hz) if preset else None,
                x_start=x_ratio * optimum_x(blocks, fout_hz) if preset else None,
                blocks=dataclasses.asdict(blocks))


def test_case_gives_the_same_result_alone_and_after_another(tmp_path):
    print(f"time-domain runs: one case alone and after another, {ORDER_CYCLES} cycles each")
    before = cpu_minutes()
    first = order_case("cold", timedomain.F_LOW, preset=False)
    second = order_case("track", timedomain.F_MID, preset=True, x_ratio=1.5)
    alone = timedomain.simulate([second], tmp_path / "alone", parts=1)["track"]
    after = timedomain.simulate([first, second], tmp_path / "after", parts=1)
    assert set(after) == {"cold", "track"}

    # the simulator runs count in the CPU that bench model prints
    assert cpu_minutes() > before

    report("t_start_alone_ns", float(alone["t_start"]) * 1e9)
    report("t_start_after_ns", float(after["track"]["t_start"]) * 1e9)
    assert len(alone["t_s"]) >= ORDER_CYCLES - 10
    assert set(alone) == set(after["track"])
    for name in alone:
        assert np.array_equal(alone[name], after["track"][name]), name
    assert not np.array_equal(after["cold"]["band"], after["track"]["band"])


# Windows after cal_done

def levels_rising_at(count, rise):
    return (np.arange(count) >= rise).astype(int)


def test_settled_at_gives_the_last_rise():
    t = np.arange(100) * 10e-9
    assert timedomain.settled_at(t, levels_rising_at(100, 40), 0.0, "cal_done") == t[40]
    bounced = levels_rising_at(100, 40)
    bounced[55:60] = 0
    assert timedomain.settled_at(t, bounced, 0.0, "cal_done") == t[60]


@pytest.mark.parametrize("levels, message", [
    (np.zeros(100), "never rose"),
    (np.r_[np.zeros(50), np.ones(30), np.zeros(20)], "fell again"),
    (np.ones(100), "already high"),
    (np.r_[np.zeros(5), np.ones(95)], "already high"),
])
def test_settled_at_fails_where_the_state_is_not_held(levels, message):
    t = np.arange(100) * 10e-9
    with pytest.raises(timedomain.RunError, match=message):
        timedomain.settled_at(t, levels, 0.2e-6, "cal_done")


def test_settled_at_refuses_garbled_records():
    t = np.arange(100) * 10e-9
    with pytest.raises(ValueError):
        timedomain.settled_at(t, levels_rising_at(99, 40), 0.0, "cal_done")
    with pytest.raises(ValueError):
        timedomain.settled_at(t, np.r_[levels_rising_at(99, 40), np.nan], 0.0, "cal_done")


FOUT = timedomain.NEAR_LOW.fout_hz
LEAD = 20


def run_record(cycles, rise, lines=(), before=(), lock_rise=None, drop=None, fout=FOUT):
    """A run's record as test_figures saves it: oscillator cycles at each reference edge with
    phase lines (amplitude in s, frequency) throughout, and lines that stop at the rise of
    cal_done. Lock rises 100 cycles before cal_done unless lock_rise says otherwise."""
    count = LEAD + cycles
    ref_times = np.arange(count) / FS
    t_start = ref_times[LEAD]
    phase = np.zeros(count)
    for amplitude, frequency in lines:
        phase += amplitude * np.sin(2 * np.pi * frequency * ref_times)
    for amplitude, frequency in before:
        phase += np.where(np.arange(count) < LEAD + rise,
                          amplitude * np.sin(2 * np.pi * frequency * ref_times), 0.0)
    t_s = ref_times + 1e-9
    cal_done = (np.arange(count) >= LEAD + rise).astype(int)
    if drop is not None:
        cal_done[LEAD + drop:] = 0
    lock_at = rise - 100 if lock_rise is None else lock_rise
    ratio = timedomain.programmed_ratio(fout)
    return dict(t_start=t_start, ref_times=ref_times,
                ref_cycles=np.arange(count) * ratio + phase * fout,
                t_s=t_s, cal_done=cal_done, lock=(np.arange(count) >= LEAD + lock_at).astype(int),
                error_s=phase.copy(), x=np.full(count, 0.5 * 32768), dtc_short=np.zeros(count),
                unknown_edges=0, thermometer_errors=0, late_codes=0)


def test_window_opens_after_cal_done_or_fails():
    data = run_record(12000, 1500)
    first, rise = timedomain.window_start(data, ("lock", "cal_done"), 10000)
    assert first == LEAD + 2000
    assert (rise - data["t_start"]) * 1e6 == pytest.approx(15.0, abs=0.01)
    with pytest.raises(timedomain.RunError, match="cal_done rose 25.00 us"):
        timedomain.window_start(run_record(12000, 2500), ("lock", "cal_done"), 10000)
    with pytest.raises(timedomain.RunError, match="lock rose"):
        timedomain.window_start(run_record(12000, 100, lock_rise=2500), ("lock", "cal_done"), 10000)
    with pytest.raises(timedomain.RunError, match="fell again"):
        timedomain.window_start(run_record(12000, 100, drop=11000), ("cal_done",), 10000)
    missing = run_record(12000, 100)
    del missing["cal_done"]
    with pytest.raises(timedomain.RunError, match="recorded no cal_done"):
        timedomain.window_start(missing, ("cal_done",), 10000)


def test_channel_figures_known_answer_from_the_window_alone():
    print("channel figures: 20 dB cancellation and a -40 dBc line, louder lines before cal_done")
    # A line of a rad peak at fout gives a/2 sidebands, so 0.02 rad reads -40 dBc
    amplitude = 0.02 / (2 * np.pi * FOUT)
    on = run_record(12000, 1500, lines=[(amplitude, 1e6)], before=[(50 * amplitude, 3e6)])
    off = run_record(11000, 800, lines=[(10 * amplitude, 1e6)])
    found = timedomain.channel_figures(on, off, timedomain.NEAR_LOW, 10000, FS)
    for name in ("qn_cancel_db", "qn_on_ps", "spur_dbc", "spur_offset_mhz", "cal_done_us"):
        report(name, found[name])
    assert found["qn_on_ps"] == pytest.approx(amplitude / math.sqrt(2) * 1e12, rel=0.01)
    assert found["qn_cancel_db"] == pytest.approx(20.0, abs=0.05)
    assert found["spur_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert found["spur_offset_mhz"] == pytest.approx(1.0, abs=0.01)
    assert found["cal_done_us"] == pytest.approx(15.0, abs=0.01)
    assert found["lock_off_us"] == pytest.approx(7.0, abs=0.01)
    assert np.std(found["residue_s"]) == pytest.approx(amplitude / math.sqrt(2), rel=0.01)

    # Swapped runs give the sign of a loss
    swapped = timedomain.channel_figures(run_record(12000, 1500, lines=[(10 * amplitude, 1e6)]),
                                         run_record(11000, 800, lines=[(amplitude, 1e6)]),
                                         timedomain.NEAR_LOW, 10000, FS)
    assert swapped["qn_cancel_db"] == pytest.approx(-20.0, abs=0.05)


def test_channel_figures_fail_where_cal_done_never_rises():
    on = run_record(12000, 1500)
    on["cal_done"][:] = 0
    with pytest.raises(timedomain.RunError, match="cal_done never rose"):
        timedomain.channel_figures(on, run_record(11000, 800), timedomain.NEAR_LOW, 10000, FS)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_rows_take_the_worst_channel_in_either_order(order):
    figures = {"a": {"qn_cancel_db": 21.5, "spur_dbc": -52.0},
               "b": {"qn_cancel_db": 16.25, "spur_dbc": -35.7}}
    rows = timedomain.channel_rows({key: figures[key] for key in order})
    assert rows == {"qn_cancel_db": 16.25, "frac_spur_dbc": -35.7}
    mixed = {"a": {"qn_cancel_db": 14.0, "spur_dbc": -52.0},
             "b": {"qn_cancel_db": 16.25, "spur_dbc": -35.7}}
    rows = timedomain.channel_rows({key: mixed[key] for key in order})
    assert rows == {"qn_cancel_db": 14.0, "frac_spur_dbc": -35.7}
    with pytest.raises(ValueError):
        timedomain.channel_rows({})


SMALL = timedomain.Form("test", (timedomain.HIGH, timedomain.NEAR_LOW), window=10000,
                        cal_limit=2000, lock_limit=1000)


def fake_runs(broken=None, levels=(0.5, 1.0)):
    """Canned records for every run of the small form's plan, the broken one never raising
    cal_done. The runs with LMS keep `levels` of the line at 10 + 2/3 and 8 + 1/128."""
    levels = dict(zip((timedomain.HIGH.label, timedomain.NEAR_LOW.label), levels))

    def simulate(runs, folder):
        found = {}
        for run in runs:
            fout = run["fout_hz"]
            amplitude = 0.02 / (2 * np.pi * fout)
            scale = levels.get(run["name"].split("_", 2)[-1], 1.0)
            if run["name"].startswith("qn_off_"):
                found[run["name"]] = run_record(run["cycles"], 500, lines=[(8 * amplitude, 1e6)],
                                                fout=fout)
            elif run["name"].startswith("qn_on_"):
                found[run["name"]] = run_record(run["cycles"], 1500,
                                                lines=[(scale * amplitude, 1e6)], fout=fout)
            else:
                found[run["name"]] = run_record(run["cycles"], 1500, fout=fout)
            if run["name"] == broken:
                found[run["name"]]["cal_done"][:] = 0
        return found

    return simulate


@pytest.mark.parametrize("levels", [(0.5, 1.0), (1.0, 0.5)])
def test_run_all_prints_each_channel_and_the_worst(tmp_path, monkeypatch, levels):
    print(f"run_all on canned records: each channel's figures and the rows, lines {levels}")
    monkeypatch.setattr(timedomain, "simulate", fake_runs(levels=levels))
    figures, failures = timedomain.run_all(Blocks(), tmp_path, SMALL)
    assert failures == []
    for label in ("10_2of3", "8_1of128"):
        for name in (f"qn_cancel_{label}_db", f"spur_{label}_dbc", f"spur_offset_{label}_mhz",
                     f"cal_done_{label}_us", f"qn_on_{label}_ps", f"qn_off_{label}_ps",
                     f"lock_off_{label}_us"):
            assert name in figures, name
    high, low = levels
    assert figures["qn_cancel_10_2of3_db"] == pytest.approx(20 * math.log10(8 / high), abs=0.05)
    assert figures["qn_cancel_8_1of128_db"] == pytest.approx(20 * math.log10(8 / low), abs=0.05)
    assert figures["spur_10_2of3_dbc"] == pytest.approx(-40 + 20 * math.log10(high), abs=0.05)
    assert figures["qn_cancel_db"] == pytest.approx(20 * math.log10(8), abs=0.05)
    assert figures["frac_spur_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["spur_offset_8_1of128_mhz"] == pytest.approx(1.0, abs=0.01)
    assert figures["cal_done_8_1of128_us"] == pytest.approx(15.0, abs=0.01)
    assert figures["spur_low_khz"] == pytest.approx(50.0)
    assert figures["spur_bin_khz"] == pytest.approx(10.0)
    assert figures["window_cycles"] == 10000
    assert figures["qn_on_ps"] == pytest.approx(figures["qn_on_10_2of3_ps"])
    assert "qn_residue_ps" in figures and "qn_residue_off_ps" in figures


@pytest.mark.parametrize("broken", ["qn_on_8_1of128", "qn_on_10_2of3"])
def test_run_all_gives_no_row_where_a_channel_never_calibrates(tmp_path, monkeypatch, broken):
    print(f"run_all on canned records, cal_done never rising in {broken}")
    monkeypatch.setattr(timedomain, "simulate", fake_runs(broken))
    figures, failures = timedomain.run_all(Blocks(), tmp_path, SMALL)
    label = broken[len("qn_on_"):]
    assert "qn_cancel_db" not in figures and "frac_spur_dbc" not in figures
    assert f"qn_cancel_{label}_db" not in figures
    assert any(failure.startswith(f"channel {label}") and "cal_done never rose" in failure
               for failure in failures)
    assert any("qn_cancel_db and frac_spur_dbc: not given" in failure for failure in failures)
    other = "10_2of3" if label == "8_1of128" else "8_1of128"
    assert f"qn_cancel_{other}_db" in figures


def test_run_all_gives_no_x_error_where_a_tracking_run_never_calibrates(tmp_path, monkeypatch):
    monkeypatch.setattr(timedomain, "simulate", fake_runs("track_933_low"))
    figures, failures = timedomain.run_all(Blocks(), tmp_path, SMALL)
    assert "x_err_pct" not in figures and "x_err_933_low_pct" not in figures
    assert "x_err_933_high_pct" in figures
    assert any(failure.startswith("track_933_low: cal_done never rose") for failure in failures)


def test_edges_after_fails_when_cal_done_rises_inside_the_average():
    data = run_record(12000, 9000)
    with pytest.raises(timedomain.RunError, match="within the last 4096 edges"):
        timedomain.edges_after(data, ("lock", "cal_done"), 4096)
    edges = timedomain.edges_after(run_record(12000, 7000), ("lock", "cal_done"), 4096)
    assert len(edges) == 4096 and edges[-1] == LEAD + 12000 - 1
