"""Tests of the waveform measurements."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402

FIXTURE = ROOT / "tests" / "cases" / "measure_wrdata_tran.txt"


def report(name, value):
    print(f"{name} = {value:.6g}")


def square(period, high, cycles, edge=20e-12, step=2e-12, delay=0.3e-9):
    """Return a 0 to 1.8 V square wave with linear edges, high for `high` at mid-level."""
    starts = delay + np.arange(cycles) * period
    corners = np.column_stack([starts - edge / 2, starts + edge / 2,
                               starts + high - edge / 2, starts + high + edge / 2]).ravel()
    levels = np.tile([0.0, 1.8, 1.8, 0.0], cycles)
    t = np.arange(0, cycles * period + delay, step)
    return t, np.interp(t, corners, levels)


# Reader

def write_copy(tmp_path, change):
    lines = FIXTURE.read_text().splitlines()
    change(lines)
    path = tmp_path / "copy.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_wrdata_fixture_reads():
    t, vectors = measure.load_wrdata(FIXTURE)
    assert list(vectors) == ["v(ck)", "i(vsup)"]
    assert len(t) == 338 and t[0] == 0 and t[-1] == pytest.approx(6e-9)
    assert np.all(vectors["i(vsup)"] == pytest.approx(-1e-3))
    t, picked = measure.load_wrdata(FIXTURE, names=["V(CK)"])
    assert list(picked) == ["V(CK)"] and picked["V(CK)"].max() == pytest.approx(1.8)


def test_wrdata_fixture_figures():
    t, vectors = measure.load_wrdata(FIXTURE)
    clock = vectors["v(ck)"]
    frequency = measure.frequency(t, clock, 0.9)
    duty = measure.duty(t, clock, 0.9)
    power = measure.mean_power_mw(t, vectors["i(vsup)"], 1.8, 1e-9, 5e-9)
    report("fixture_frequency_hz", frequency)
    report("fixture_duty_percent", duty)
    report("fixture_power_mw", power)
    assert frequency == pytest.approx(500e6, rel=1e-4)
    assert duty == pytest.approx(30.0, abs=0.1)
    assert power == pytest.approx(1.8, rel=1e-4)


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        measure.load_wrdata(tmp_path / "absent.txt")


def test_wrdata_garbled_field(tmp_path):
    def garble(lines):
        lines[10] = lines[10].replace("e-", "x-", 1)
    with pytest.raises(ValueError, match="non-numeric"):
        measure.load_wrdata(write_copy(tmp_path, garble))


def test_wrdata_missing_column(tmp_path):
    def cut(lines):
        lines[20] = " ".join(lines[20].split()[:2])
    with pytest.raises(ValueError, match="fields"):
        measure.load_wrdata(write_copy(tmp_path, cut))


def test_wrdata_time_not_increasing(tmp_path):
    def swap(lines):
        lines[30], lines[31] = lines[31], lines[30]
    with pytest.raises(ValueError, match="not increasing"):
        measure.load_wrdata(write_copy(tmp_path, swap))


def test_wrdata_breakpoint_kept_once(tmp_path):
    path = tmp_path / "breakpoint.txt"
    path.write_text(" time v(a)\n 0 0\n 1e-9 0.5\n 1e-9 0.7\n 2e-9 1\n")
    t, wave = measure.load_wrdata(path)
    assert list(t) == [0, 1e-9, 2e-9]
    assert list(wave["v(a)"]) == [0, 0.7, 1]


def test_wrdata_no_header(tmp_path):
    with pytest.raises(ValueError, match="wr_vecnames"):
        measure.load_wrdata(write_copy(tmp_path, lambda lines: lines.pop(0)))


def test_wrdata_repeated_time(tmp_path):
    path = tmp_path / "multi.txt"
    path.write_text(" time v(a) time v(b)\n 0 1 0 2\n 1e-9 1 1e-9 2\n")
    with pytest.raises(ValueError, match="wr_singlescale"):
        measure.load_wrdata(path)


def test_wrdata_too_short(tmp_path):
    with pytest.raises(ValueError, match="data rows"):
        measure.load_wrdata(write_copy(tmp_path, lambda lines: lines.__delitem__(slice(2, None))))


def test_wrdata_missing_name():
    with pytest.raises(ValueError, match="no vector"):
        measure.load_wrdata(FIXTURE, names=["v(fb)"])


# Edges

def test_crossings_rise_and_fall():
    t = np.linspace(0, 5e-9, 5001)
    v = np.sin(2 * np.pi * 1e9 * (t - 0.25e-9))
    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall")
    report("first_rise_s", rises[0])
    report("first_fall_s", falls[0])
    assert rises == pytest.approx(0.25e-9 + np.arange(5) * 1e-9, abs=1e-13)
    assert falls == pytest.approx(0.75e-9 + np.arange(5) * 1e-9, abs=1e-13)


def test_crossings_hysteresis_ignores_ringing():
    t = np.arange(8) * 1e-10
    v = np.array([0.0, 0.0, 1.0, 0.85, 0.95, 0.0, 0.0, 1.0])
    assert len(measure.crossings(t, v, 0.9)) == 3
    rises = measure.crossings(t, v, 0.9, hysteresis=0.1)
    assert rises == pytest.approx([1.9e-10, 6.9e-10])
    with pytest.raises(ValueError, match="edge"):
        measure.crossings(t, v, 0.9, "both")


def test_frequency_of_sine():
    t = np.linspace(0, 20e-9, 20001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * t + 1.0)
    frequency = measure.frequency(t, v, 0.9, skip=2)
    report("sine_frequency_hz", frequency)
    assert frequency == pytest.approx(1e9, rel=1e-4)
    with pytest.raises(ValueError, match="rising edges"):
        measure.frequency(t[:1500], v[:1500], 0.9)


def test_duty_both_senses():
    t, v = square(1e-9, 0.3e-9, 12)
    low_duty = measure.duty(t, v, 0.9, skip=1)
    high_duty = measure.duty(t, 1.8 - v, 0.9, skip=1)
    report("duty_30_percent", low_duty)
    report("duty_70_percent", high_duty)
    assert low_duty == pytest.approx(30.0, abs=0.1)
    assert high_duty == pytest.approx(70.0, abs=0.1)
    with pytest.raises(ValueError, match="rising edges"):
        measure.duty(t[:600], v[:600], 0.9)


# Divider counts

def test_count_periods():
    clock = np.arange(0, 20) * 1e-9
    out = np.array([0.1, 4.1, 9.1, 15.1]) * 1e-9
    assert measure.count_periods(clock, out) == [4, 5, 6]
    assert measure.count_periods(clock, np.array([0.5, 4, 9]) * 1e-9) == [3, 5]
    with pytest.raises(ValueError, match="cover"):
        measure.count_periods(clock, np.array([4.1, 9.1, 25.1]) * 1e-9)
    with pytest.raises(ValueError, match="edges"):
        measure.count_periods(clock, [4.1e-9])


def test_period_errors():
    expected = [4, 5, 6, 7, 8, 9, 10, 11, 12, 13]
    assert measure.period_errors(expected, expected) == 0
    wrong = list(expected)
    wrong[3] = 8
    assert measure.period_errors(wrong, expected) == 1
    late = [4] + expected[:-1]
    assert measure.period_errors(late, expected, latency=1) == 0
    assert measure.period_errors(late, expected) == 9
    with pytest.raises(ValueError, match="expected"):
        measure.period_errors(expected[:-1], expected)
    with pytest.raises(ValueError, match="need at least"):
        measure.period_errors(expected[:5], expected[:5])


# Phase

def test_phase_errors_sign():
    ref = np.arange(10) * 10e-9
    late = measure.phase_errors(ref, ref + 50e-12)
    early = measure.phase_errors(ref, ref - 30e-12)
    report("late_fb_error_s", late[0])
    assert late == pytest.approx(np.full(10, 50e-12), abs=1e-15)
    assert early == pytest.approx(np.full(10, -30e-12), abs=1e-15)
    near_half = measure.phase_errors(ref, ref + 4.9e-9)
    assert near_half == pytest.approx(np.full(10, 4.9e-9), abs=1e-15)


def test_phase_errors_refuses_ambiguous():
    ref = np.arange(10) * 10e-9
    fb = ref + 50e-12
    with pytest.raises(ValueError, match="reference edge 4"):
        measure.phase_errors(ref, np.delete(fb, 4))
    with pytest.raises(ValueError, match="reference edge 6"):
        measure.phase_errors(ref, np.sort(np.append(fb, 62e-9)))
    with pytest.raises(ValueError, match="reference edges"):
        measure.phase_errors(ref[:1], fb)


def test_lock_cycles_both_orders():
    errors = np.array([200, 50, 20, 10]) * 1e-12
    assert measure.lock_cycles(errors, [8] * 4, 8, 100e-12) == 3
    assert measure.lock_cycles(errors[::-1], [8] * 4, 8, 100e-12) == 0
    assert measure.lock_cycles(errors[1:], [8, 8, 8], [8, 8, 8], 100e-12) == 3
    assert measure.lock_cycles(errors, [8, 8, 9, 8], 8, 100e-12) == 1
    assert measure.lock_cycles(errors, [8, 8, 8, 8], [8, 9, 8, 8], 100e-12) == 2
    with pytest.raises(ValueError, match="lengths"):
        measure.lock_cycles(errors, [8] * 3, 8, 100e-12)
    with pytest.raises(ValueError, match="no cycles"):
        measure.lock_cycles([], [], 8, 100e-12)


# Statistics

def test_rms():
    assert measure.rms([3.0, -4.0]) == pytest.approx(math.sqrt(12.5))
    t = np.arange(1000) / 1000
    assert measure.rms(2 * np.sin(2 * np.pi * t)) == pytest.approx(math.sqrt(2), rel=1e-6)
    with pytest.raises(ValueError, match="no values"):
        measure.rms([])
    with pytest.raises(ValueError, match="NaN"):
        measure.rms([1.0, float("nan")])


def test_settle_time_both_orders():
    times = np.arange(8) * 1e-6
    errors = np.array([9, 1, 3, 1, 1, 1, 1, 1])
    settled = measure.settle_time(times, errors, 2, after=0)
    report("settle_time_s", settled)
    assert settled == pytest.approx(3e-6)
    assert measure.settle_time(times, errors, 4, after=0) == pytest.approx(1e-6)
    swapped = np.array([3, 1, 9, 1, 1, 1, 1, 1])
    assert measure.settle_time(times, swapped, 4, after=0) == pytest.approx(3e-6)
    assert measure.settle_time(times, -swapped, 2, after=0) == pytest.approx(3e-6)
    assert measure.settle_time(times, errors, 2, after=4e-6) == pytest.approx(4e-6)
    with pytest.raises(ValueError, match="settled"):
        measure.settle_time(times, [1, 1, 1, 1, 1, 1, 9, 1], 2, after=0)
    with pytest.raises(ValueError, match="samples after"):
        measure.settle_time(times, errors, 2, after=7e-6)


# Reference spur

def ripple(frequency, cycles=40, amplitude=1e-3, drift=0.0, seed=1):
    """Return vctl with a sine ripple, sampled on a jittered grid as a transient would be."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(3e-12, 7e-12, size=int(cycles * 10e-9 / 5e-12) + 200)
    t = np.cumsum(steps)
    t = t[t <= cycles * 10e-9 + 1e-9]
    v = 0.9 + drift * t + amplitude * np.sin(2 * np.pi * frequency * t + 0.7)
    return t, v


def test_ref_spur_known_value():
    t, v = ripple(100e6)
    spur = measure.ref_spur_dbc(t, v, 200e6, fref=100e6, cycles=20)
    report("ref_spur_dbc", spur)
    assert spur == pytest.approx(20 * math.log10(200e6 * 1e-3 / (2 * 100e6)), abs=0.1)
    assert spur == pytest.approx(-60.0, abs=0.1)
    t, v = ripple(100e6, drift=2e3)
    assert measure.ref_spur_dbc(t, v, 200e6) == pytest.approx(-60.0, abs=0.1)


def test_ref_spur_rejects_other_tone():
    t, v = ripple(50e6)
    even = measure.ref_spur_dbc(t, v, 200e6, cycles=20)
    odd = measure.ref_spur_dbc(t, v, 200e6, cycles=25)
    report("half_rate_spur_even_dbc", even)
    report("half_rate_spur_odd_dbc", odd)
    assert even < -100 and odd < -80


def test_ref_spur_too_short():
    t, v = ripple(100e6, cycles=9)
    with pytest.raises(ValueError, match="need 10"):
        measure.ref_spur_dbc(t, v, 200e6)
    t, v = ripple(100e6, cycles=20)
    with pytest.raises(ValueError, match="available"):
        measure.ref_spur_dbc(t, v, 200e6, cycles=30)


# Power

def test_mean_power_time_weighted():
    t = np.concatenate([np.linspace(0, 1e-9, 11), [1.001e-9, 2e-9]])
    current = np.where(t <= 1e-9, -1e-3, -3e-3)
    power = measure.mean_power_mw(t, current, 1.8, 0.0, 2e-9)
    charge = 1e-9 * 1e-3 + 0.001e-9 * 2e-3 + 0.999e-9 * 3e-3
    report("power_mw", power)
    assert power == pytest.approx(1.8 * charge / 2e-9 * 1e3, rel=1e-9)
    assert measure.mean_power_mw(t, current, 1.8, 1.5e-9, 2e-9) == pytest.approx(5.4)


def test_mean_power_refuses_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="sign"):
        measure.mean_power_mw(t, np.full(11, 1e-3), 1.8, 0, 1e-9)
    with pytest.raises(ValueError, match="window"):
        measure.mean_power_mw(t, np.full(11, -1e-3), 1.8, 0, 2e-9)
    with pytest.raises(ValueError, match="too few"):
        measure.mean_power_mw(t[:1], [-1e-3], 1.8, 0, 1e-9)


# Slips and locked windows

def test_edges_per_cycle_counts_slips():
    ref = 5e-9 + np.arange(6) * 10e-9
    fb = ref + 40e-12
    assert list(measure.edges_per_cycle(ref, fb, 10e-9)) == [1] * 6
    doubled = np.sort(np.append(fb, ref[2] + 3e-9))
    assert list(measure.edges_per_cycle(ref, doubled, 10e-9)) == [1, 1, 2, 1, 1, 1]
    assert list(measure.edges_per_cycle(ref, np.delete(fb, 4), 10e-9)) == [1, 1, 1, 1, 0, 1]


def test_edges_per_cycle_window_edges():
    ref = np.array([10e-9, 20e-9])
    # An edge half a period after the reference belongs to it, half a period before does not
    assert list(measure.edges_per_cycle(ref, [15e-9], 10e-9)) == [1, 0]
    assert list(measure.edges_per_cycle(ref, [5e-9], 10e-9)) == [0, 0]


def test_edges_per_cycle_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.edges_per_cycle([2e-9, 1e-9], [1e-9], 10e-9)
    with pytest.raises(ValueError):
        measure.edges_per_cycle([1e-9, 2e-9], [1e-9, np.nan], 10e-9)
    with pytest.raises(ValueError):
        measure.edges_per_cycle([1e-9, 2e-9], [1e-9], 0)


def test_locked_window_inside_the_locked_span():
    ref = np.arange(100) * 10e-9
    start, stop = measure.locked_window(ref, 60, 40)
    report("locked_window_start_ns", start * 1e9)
    assert (start, stop) == (pytest.approx(590e-9), pytest.approx(990e-9))
    assert start >= ref[-60]


def test_locked_window_refuses_unlocked_and_short_spans():
    ref = np.arange(100) * 10e-9
    with pytest.raises(ValueError):
        measure.locked_window(ref, 0, 40)
    with pytest.raises(ValueError):
        measure.locked_window(ref, 40, 40)
    with pytest.raises(ValueError):
        measure.locked_window(ref, 120, 40)


def test_quantization_phase_runs_with_the_moduli():
    print("quantization phase of 10, 11, 11 against 32/3")
    phase = measure.quantization_phase([10, 11, 11, 10, 11, 11], 32 / 3, 1e-9)
    assert phase[0] == pytest.approx(-2 / 3 * 1e-9)
    assert phase[1] == pytest.approx(-1 / 3 * 1e-9)
    assert phase[2] == pytest.approx(0, abs=1e-21)
    assert phase[5] == pytest.approx(0, abs=1e-21)


def test_quantization_phase_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.quantization_phase([], 10.5, 1e-9)
    with pytest.raises(ValueError):
        measure.quantization_phase([10, float("nan")], 10.5, 1e-9)
    with pytest.raises(ValueError):
        measure.quantization_phase([10, 11], 10.5, -1e-9)


def test_residue_fit_finds_gain_and_offset_of_either_sign():
    print("residue fit: 4 % and -4 % of a known phase plus 10 ps")
    phase = measure.quantization_phase([10, 11, 11, 12, 10, 9, 11, 11] * 4, 10.75, 0.9e-9)
    for gain in (0.04, -0.04):
        errors = gain * phase + 10e-12
        fitted, offset = measure.residue_fit(errors, phase)
        assert fitted == pytest.approx(gain, rel=1e-6)
        assert offset == pytest.approx(10e-12, rel=1e-6)


def test_residue_fit_with_a_constant_phase_has_no_gain():
    fitted, offset = measure.residue_fit(np.full(30, 5e-12), np.zeros(30))
    assert fitted == 0
    assert offset == pytest.approx(5e-12)


def test_residue_fit_refuses_short_and_mismatched_input():
    with pytest.raises(ValueError):
        measure.residue_fit(np.zeros(10), np.zeros(10))
    with pytest.raises(ValueError):
        measure.residue_fit(np.zeros(30), np.zeros(29))
    with pytest.raises(ValueError):
        measure.residue_fit(np.full(30, np.nan), np.zeros(30))
