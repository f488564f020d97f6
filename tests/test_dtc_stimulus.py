"""Converter bench figures"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import dtc_stimulus as dtc  # noqa: E402

T0 = 700e-12
TUNIT = 60e-12
CASES = ROOT / "tests" / "cases"


def straight(t0=T0, tunit=TUNIT):
    return [t0 + tunit * code for code in range(dtc.CODES + 1)]


def delays_for(codes, roles, curve, extra=None):
    """Return the delay of every edge: its code's static delay plus extra[index] if given."""
    delays = np.array([curve[code] for code in codes])
    for index, value in (extra or {}).items():
        delays[index] += value
    return delays


# code sequence

def test_sequence_holds_every_code_and_reads_it_last():
    print("checking the code sequence")
    codes, roles = dtc.sequence()
    assert len(codes) == len(roles)
    assert roles[:dtc.WARM_EDGES] == ["warm"] * dtc.WARM_EDGES
    reads = [index for index, role in enumerate(roles) if role == "read"]
    assert [codes[index] for index in reads] == list(range(dtc.CODES + 1))
    for index in reads:
        assert codes[index - dtc.HOLD_EDGES + 1:index + 1] == [codes[index]] * dtc.HOLD_EDGES


def test_sequence_carries_the_full_scale_jumps():
    codes, roles = dtc.sequence()
    steps = {(codes[k - 1], codes[k]) for k in range(1, len(codes)) if roles[k] == "run"}
    assert {(0, 64), (64, 0), (7, 62), (62, 7), (21, 32), (32, 43), (43, 21)} <= steps


def test_sequence_is_fixed_by_its_seed():
    assert dtc.sequence(3) == dtc.sequence(3)
    assert dtc.sequence(3) != dtc.sequence(4)


def test_state_table_drives_a_thermometer_word():
    lines = dtc.state_lines([0, 3, 64], range(0, 4))
    assert lines[1] == "0 0s 0s 0s 0s 0 -> 1"
    assert lines[3] == "1 0s 1s 1s 1s 0 -> 2"
    assert lines[6] == "2 1s 1s 1s 1s 1 -> 2"
    upper = dtc.state_lines([3, 20], range(16, 32))
    assert upper[1].split()[1:17] == ["0s"] * 16
    assert upper[3].split()[1:17] == ["0s"] * 12 + ["1s"] * 4


@pytest.mark.parametrize("codes", [[], [0, 65], [-1], [2.5], [True]])
def test_state_table_refuses_bad_codes(codes):
    with pytest.raises(ValueError):
        dtc.state_lines(codes, range(4))


def test_stimulus_lines_fit_the_table_reader(tmp_path):
    codes, _ = dtc.sequence()
    stop = dtc.write_stimulus(tmp_path, codes)
    for table in range(dtc.TABLES):
        lines = (tmp_path / dtc.CODE_FILE.format(table)).read_text().splitlines()
        assert len(lines) == 1 + 2 * len(codes)
        assert max(len(line) for line in lines) < 200
    assert stop < dtc.FIRST_EDGE + len(codes) * dtc.PERIOD
    assert f"{stop:.6e}" in (tmp_path / dtc.STIMULUS_FILE).read_text()


# edge pairing

def test_pairing_gives_each_delay():
    fb = np.array([1e-9, 11e-9, 21e-9])
    fbd = fb + np.array([0.7e-9, 4.2e-9, 0.9e-9])
    assert dtc.pair_edges(fb, fbd) == pytest.approx([0.7e-9, 4.2e-9, 0.9e-9])


@pytest.mark.parametrize("fbd", [[1.7e-9, 21.9e-9], [1.7e-9, 12e-9, 13e-9, 21.9e-9],
                                 [0.5e-9, 1.7e-9, 12e-9, 21.9e-9], []])
def test_pairing_fails_on_a_lost_or_extra_pulse(fbd):
    with pytest.raises(ValueError):
        dtc.pair_edges([1e-9, 11e-9, 21e-9], fbd)


# static figures

def test_straight_curve_has_no_error():
    line = dtc.linearity(straight())
    assert line["t0"] == pytest.approx(T0)
    assert line["span"] == pytest.approx(64 * TUNIT)
    assert line["tunit"] == pytest.approx(TUNIT)
    assert line["inl"] == pytest.approx(0, abs=1e-9)
    assert line["dnl"] == pytest.approx(0, abs=1e-9)


def test_alternating_steps_give_dnl_and_not_inl():
    print("steps of 0.8 and 1.2 tUNIT in turn")
    curve = [T0]
    for code in range(dtc.CODES):
        curve.append(curve[-1] + TUNIT * (0.8 if code % 2 == 0 else 1.2))
    line = dtc.linearity(curve)
    assert line["dnl"] == pytest.approx(0.2, rel=1e-6)
    assert line["inl"] == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_bow_gives_inl_of_either_sign(sign):
    codes = np.arange(dtc.CODES + 1)
    curve = T0 + TUNIT * codes + sign * 0.5 * TUNIT * np.sin(np.pi * codes / dtc.CODES)
    line = dtc.linearity(curve)
    assert line["inl"] == pytest.approx(0.5, rel=1e-6)
    assert line["tunit"] == pytest.approx(TUNIT)


def test_one_wide_step_gives_its_dnl():
    curve = straight()
    for code in range(33, dtc.CODES + 1):
        curve[code] += 0.3 * TUNIT
    line = dtc.linearity(curve)
    tunit = 64.3 * TUNIT / 64
    assert line["dnl"] == pytest.approx((1.3 * TUNIT - tunit) / tunit, rel=1e-6)


@pytest.mark.parametrize("curve", [straight()[:64], straight()[::-1],
                                   straight()[:10] + [float("nan")] + straight()[11:]])
def test_bad_curve_fails(curve):
    with pytest.raises(ValueError):
        dtc.linearity(curve)


def test_static_curve_reads_the_last_held_edge():
    codes, roles = dtc.sequence()
    curve = straight()
    first_hold = {index for index in range(1, len(codes)) if roles[index] == "hold"
                  and roles[index - 1] != "hold"}
    delays = delays_for(codes, roles, curve, {index: 20e-12 for index in first_hold})
    assert dtc.static_curve(codes, roles, delays) == pytest.approx(curve)


def test_static_curve_fails_on_a_missing_code():
    codes, roles = dtc.sequence()
    roles = ["run" if code == 40 and role == "read" else role for code, role in zip(codes, roles)]
    with pytest.raises(ValueError, match="40"):
        dtc.static_curve(codes, roles, delays_for(codes, roles, straight()))


# history

@pytest.mark.parametrize("first, second", [(12e-12, -30e-12), (-30e-12, 12e-12)])
def test_history_takes_the_largest_deviation_of_either_sign(first, second):
    codes, roles = dtc.sequence()
    runs = [index for index, role in enumerate(roles) if role == "run"]
    delays = delays_for(codes, roles, straight(), {runs[3]: first, runs[9]: second})
    worst, seconds, index = dtc.history(codes, roles, delays, straight(), TUNIT)
    assert seconds == pytest.approx(30e-12)
    assert worst == pytest.approx(0.5)
    assert index == (runs[9] if abs(second) > abs(first) else runs[3])


def test_history_leaves_out_the_warm_edges():
    codes, roles = dtc.sequence()
    delays = delays_for(codes, roles, straight(), {0: 500e-12, 5: 6e-12})
    worst, _, index = dtc.history(codes, roles, delays, straight(), TUNIT)
    assert worst == pytest.approx(0.1)
    assert index == 5


def test_history_fails_on_unequal_inputs():
    codes, roles = dtc.sequence()
    with pytest.raises(ValueError):
        dtc.history(codes, roles[:-1], delays_for(codes, roles, straight()), straight(), TUNIT)
    with pytest.raises(ValueError):
        dtc.history(codes, roles, delays_for(codes, roles, straight()), straight(), 0.0)


# whole analysis on a written waveform

def pulses(t, starts, width, vdd, ramp=100e-12):
    """Return pulses with linear edges centred on each start, so crossings interpolate exactly."""
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start - ramp / 2, 0.0), (start + ramp / 2, vdd),
                   (start + width - ramp / 2, vdd), (start + width + ramp / 2, 0.0)]
    times, values = zip(*points)
    return np.interp(t, times, values)


def bit_waves(t, starts, codes, vdd, shift=0):
    """Return the probed bits, each switching 6 ns after the fb edge before the one it serves."""
    waves = {}
    for bit in dtc.PROBED_BITS:
        points = [(0.0, vdd if bit < codes[0] else 0.0)]
        for index in range(1, len(codes)):
            code = codes[min(index + shift, len(codes) - 1)]
            change = starts[index - 1] + 6e-9
            points += [(change, points[-1][1]), (change + 80e-12, vdd if bit < code else 0.0)]
        times, values = zip(*points)
        waves[bit] = np.interp(t, times, values)
    return waves


def synthetic_run(path, curve, vdd=1.8, lose=None, extra=None, shift=0, fbd_start=0.0,
                  static=False):
    """Write a wrdata file of fb, fbd, supply current and probed bits for the sequence."""
    codes, roles = dtc.held_sequence() if static else dtc.sequence()
    stop = dtc.FIRST_EDGE + (len(codes) - 1) * dtc.PERIOD + dtc.LAST_EDGE_MARGIN
    t = np.arange(0, stop, 20e-12)
    starts = dtc.FIRST_EDGE + dtc.PERIOD * np.arange(len(codes))
    delays = delays_for(codes, roles, curve, extra)
    kept = [index for index in range(len(codes)) if index != lose]
    fb = pulses(t, starts, 1.9e-9, vdd)
    fbd = pulses(t, starts[kept] + delays[kept], 1e-9, vdd)
    fbd[0] = fbd_start
    current = np.full_like(t, -10e-6)
    for start, code in zip(starts, codes):
        current[(t >= start) & (t < start + dtc.PERIOD)] = -(10e-6 + code * 1e-6)
    bits = bit_waves(t, starts, codes, vdd, shift)
    columns = [t, fb, fbd, current] + [bits[bit] for bit in dtc.PROBED_BITS]
    names = ["time", "v(fb)", "v(fbd)", "i(vdtc)"] + [f"v(th{bit})" for bit in dtc.PROBED_BITS]
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    path.write_text(" ".join(names) + "\n" + rows + "\n")
    return codes, roles


def test_analysis_of_a_known_run(tmp_path):
    print("analysing a synthetic run with one 15 ps history step")
    codes, roles = dtc.sequence()
    runs = [index for index, role in enumerate(roles) if role == "run"]
    synthetic_run(tmp_path / "edges.txt", straight(), extra={runs[20]: 15e-12})
    found = dtc.analyse(tmp_path / "edges.txt", 1.8, codes, roles)
    assert found["dtc_t0_ns"] == pytest.approx(0.7, abs=1e-4)
    assert found["dtc_span_ns"] == pytest.approx(64 * 0.06, abs=1e-4)
    assert found["dtc_tunit_ps"] == pytest.approx(60, abs=1e-3)
    assert found["dtc_delay_32_ps"] == pytest.approx(700 + 32 * 60, abs=0.1)
    assert found["dtc_history_ps"] == pytest.approx(15, abs=0.1)
    assert found["dtc_history_lsb"] == pytest.approx(0.25, abs=1e-3)
    assert found["dtc_inl_lsb"] == pytest.approx(0, abs=1e-3)
    assert found["dtc_power_mw"] == pytest.approx(1.8 * (10 + 64) * 1e-3, rel=1e-3)
    assert found["dtc_power_code32_mw"] == pytest.approx(1.8 * (10 + 32) * 1e-3, rel=1e-3)
    assert found["dtc_fbd_high_min_ns"] == pytest.approx(1.0, abs=1e-3)
    assert len([name for name in found if name.startswith("dtc_delay_")]) == 65


def test_analysis_fails_on_a_lost_pulse(tmp_path):
    codes, roles = synthetic_run(tmp_path / "edges.txt", straight(), lose=100)
    with pytest.raises(ValueError, match="fb edge 100"):
        dtc.analyse(tmp_path / "edges.txt", 1.8, codes, roles)


def test_analysis_fails_on_a_short_run(tmp_path):
    codes, roles = synthetic_run(tmp_path / "edges.txt", straight())
    with pytest.raises(ValueError, match="rising fb edges"):
        dtc.analyse(tmp_path / "edges.txt", 1.8, codes + [0], roles + ["run"])


def test_analysis_fails_on_a_garbled_file(tmp_path):
    codes, roles = dtc.sequence()
    (tmp_path / "edges.txt").write_text("time v(fb) v(fbd) i(vdtc)\n0 0 0 x\n1e-9 0 0 0\n")
    with pytest.raises(ValueError):
        dtc.analyse(tmp_path / "edges.txt", 1.8, codes, roles)
    with pytest.raises(ValueError):
        dtc.analyse(tmp_path / "missing.txt", 1.8, codes, roles)


def test_analysis_fails_on_a_code_table_out_of_step(tmp_path):
    print("a table one code ahead, as after a stray fbd edge at the start")
    codes, roles = synthetic_run(tmp_path / "edges.txt", straight(), shift=1)
    with pytest.raises(ValueError, match="out of step"):
        dtc.analyse(tmp_path / "edges.txt", 1.8, codes, roles)


def test_analysis_fails_when_fbd_starts_high(tmp_path):
    codes, roles = synthetic_run(tmp_path / "edges.txt", straight(), fbd_start=0.9)
    with pytest.raises(ValueError, match="fbd starts"):
        dtc.analyse(tmp_path / "edges.txt", 1.8, codes, roles)


def test_code_check_fails_on_a_bit_at_mid_rail():
    t = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(ValueError, match="th0"):
        dtc.check_codes(t, {0: np.full(3, 0.9)}, 1.8, [1], [1.5e-9])
    with pytest.raises(ValueError, match="no thermometer bit"):
        dtc.check_codes(t, {}, 1.8, [1], [1.5e-9])


@pytest.mark.parametrize("code, level, good", [(1, 1.8, True), (0, 0.0, True), (1, 0.0, False),
                                               (0, 1.8, False)])
def test_code_check_reads_bit_zero_both_ways(code, level, good):
    t = np.array([0.0, 1e-9, 2e-9])
    check = lambda: dtc.check_codes(t, {0: np.full(3, level)}, 1.8, [code], [1.5e-9])
    if good:
        check()
    else:
        with pytest.raises(ValueError, match="out of step"):
            check()


# Static form

def test_held_sequence_is_the_start_of_the_whole_one():
    held, held_roles = dtc.held_sequence()
    codes, roles = dtc.sequence()
    assert len(held) == dtc.WARM_EDGES + (dtc.CODES + 1) * dtc.HOLD_EDGES == 197
    assert held == codes[:len(held)] and held_roles == roles[:len(held)]
    assert "run" not in held_roles and roles[len(held)] == "run"
    assert held_roles.count("read") == dtc.CODES + 1


def test_static_analysis_matches_the_whole_one_on_the_held_codes(tmp_path):
    print("analysing a bowed curve from the held codes alone and from the whole sequence")
    curve = [0.7e-9 + 60e-12 * code + 20e-12 * math.sin(math.pi * code / 64) for code in range(65)]
    codes, roles = dtc.sequence()
    runs = [index for index, role in enumerate(roles) if role == "run"]
    synthetic_run(tmp_path / "whole.txt", curve, extra={runs[5]: 9e-12})
    whole = dtc.analyse(tmp_path / "whole.txt", 1.8, codes, roles)
    held, held_roles = synthetic_run(tmp_path / "held.txt", curve, static=True)
    static = dtc.analyse(tmp_path / "held.txt", 1.8, held, held_roles, static=True)
    assert static["dtc_inl_lsb"] == pytest.approx(20 / 60, abs=1e-3)
    assert static["dtc_edges"] == 197 and whole["dtc_edges"] == len(codes)
    assert set(whole) - set(static) == {"dtc_history_lsb", "dtc_history_ps", "dtc_fbd_high_min_ns"}
    for name, value in static.items():
        if name != "dtc_edges":
            assert value == pytest.approx(whole[name], rel=1e-9), name


def test_static_analysis_fails_on_a_whole_run(tmp_path):
    codes, roles = synthetic_run(tmp_path / "edges.txt", straight())
    held, held_roles = dtc.held_sequence()
    with pytest.raises(ValueError, match="rising fb edges"):
        dtc.analyse(tmp_path / "edges.txt", 1.8, held, held_roles, static=True)
    with pytest.raises(ValueError):
        dtc.analyse(tmp_path / "missing.txt", 1.8, held, held_roles, static=True)
