"""Loop bench at a channel: spurs, band ratio, end state and the ten-cycle start."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import bench_loop  # noqa: E402
from spice_run import BenchError  # noqa: E402
from test_bench_loop import FIRST_REF, VDD, errors_with_step, write_waves  # noqa: E402

FREF = 100e6
KVCO = 200e6


def sideband_dbc(amplitude, offset):
    return 20 * math.log10(KVCO * amplitude / (2 * offset))


def ripple(t, lines, reference=2e-3):
    """vctl with the given (offset, amplitude) lines, a reference ripple and a slow drift."""
    wave = 0.9 + 1e-3 * t / 1e-6 + reference * np.sin(2 * np.pi * FREF * t + 0.3)
    for offset, amplitude in lines:
        wave += amplitude * np.cos(2 * np.pi * offset * t + 1.1)
    return wave


# Spur lines of a channel

def test_two_thirds_puts_one_line_below_half_the_reference():
    print("spur lines: NINT + 2/3 gives 33.3 MHz alone, with a period of 3")
    offsets, period = bench_loop.spur_lines(2 / 3)
    assert period == 3
    assert offsets == pytest.approx([FREF / 3])
    assert bench_loop.spur_lines(0.66666667)[1] == 3


def test_fifths_and_integer_and_half():
    assert bench_loop.spur_lines(0.2) == (pytest.approx([20e6, 40e6]), 5)
    assert bench_loop.spur_lines(0.0) == ([], 1)
    assert bench_loop.spur_lines(0.5) == ([], 2)


@pytest.mark.parametrize("frac", [0.1234567, -0.1, 1.0])
def test_fraction_without_a_short_period_fails(frac):
    with pytest.raises(ValueError):
        bench_loop.spur_lines(frac)


# Spur of the settling run's vctl

def test_frac_spur_known_line_beside_the_reference_ripple():
    print("frac spur: a 0.1 mV line at 33.3 MHz beside a 2 mV reference ripple")
    t = np.linspace(0, 500e-9, 40001)
    for amplitude in (1e-4, 2e-4):
        level, offset = bench_loop.frac_spur_dbc(t, ripple(t, [(FREF / 3, amplitude)]), KVCO,
                                                 [FREF / 3], 3, 40e-9, 39)
        print(f"frac_spur_dbc = {level:.3f} at {offset / 1e6:.2f} MHz")
        assert level == pytest.approx(sideband_dbc(amplitude, FREF / 3), abs=0.05)
        assert offset == pytest.approx(FREF / 3)


def test_frac_spur_picks_the_larger_line_in_both_orders():
    t = np.linspace(0, 600e-9, 60001)
    for low, high in ((3e-4, 1e-4), (1e-4, 9e-4)):
        wave = ripple(t, [(20e6, low), (40e6, high)])
        level, offset = bench_loop.frac_spur_dbc(t, wave, KVCO, [20e6, 40e6], 5, 50e-9, 40)
        expected = {20e6: sideband_dbc(low, 20e6), 40e6: sideband_dbc(high, 40e6)}
        worst = max(expected, key=expected.get)
        assert offset == pytest.approx(worst)
        assert level == pytest.approx(expected[worst], abs=0.05)


def test_frac_spur_refuses_a_bad_window():
    t = np.linspace(0, 500e-9, 40001)
    wave = ripple(t, [(FREF / 3, 1e-4)])
    with pytest.raises(ValueError):
        bench_loop.frac_spur_dbc(t, wave, KVCO, [FREF / 3], 3, 40e-9, 40)
    with pytest.raises(ValueError):
        bench_loop.frac_spur_dbc(t, wave, KVCO, [FREF / 3], 3, 200e-9, 39)
    with pytest.raises(ValueError):
        bench_loop.frac_spur_dbc(t, wave, KVCO, [], 3, 40e-9, 39)
    wave[100] = np.nan
    with pytest.raises(ValueError):
        bench_loop.frac_spur_dbc(t, wave, KVCO, [FREF / 3], 3, 40e-9, 39)


def test_sampled_spur_known_line_and_gain():
    print("frac spur of samples once a cycle: a period-3 pattern of 0.2 mV")
    k = np.arange(39)
    samples = 0.9 + 2e-4 * np.cos(2 * np.pi * k / 3 + 0.4) + 1e-6 * k
    level, offset = bench_loop.sampled_frac_spur_dbc(samples, KVCO, [FREF / 3], 3)
    assert level == pytest.approx(sideband_dbc(2e-4, FREF / 3), abs=0.01)
    doubled, _ = bench_loop.sampled_frac_spur_dbc(samples, 2 * KVCO, [FREF / 3], 3)
    assert doubled - level == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_sampled_spur_refuses_bad_samples():
    samples = 0.9 + 2e-4 * np.cos(2 * np.pi * np.arange(39) / 3)
    with pytest.raises(ValueError):
        bench_loop.sampled_frac_spur_dbc(samples[:38], KVCO, [FREF / 3], 3)
    with pytest.raises(ValueError):
        bench_loop.sampled_frac_spur_dbc(samples, KVCO, [FREF / 2], 3)
    with pytest.raises(ValueError):
        bench_loop.sampled_frac_spur_dbc(samples, -KVCO, [FREF / 3], 3)
    samples[5] = np.inf
    with pytest.raises(ValueError):
        bench_loop.sampled_frac_spur_dbc(samples, KVCO, [FREF / 3], 3)


def test_fbd_sampled_spur_known_line_and_factor_two():
    print("frac spur at fbd edges: a 33.3 MHz line read 20 ps after each reference edge")
    t = np.linspace(0, 500e-9, 40001)
    ref = 40e-9 + np.arange(39) * 10e-9
    fbd = np.concatenate([[5e-9], ref + 20e-12, [470e-9]])
    levels = []
    for amplitude in (1e-4, 2e-4):
        level, offset = bench_loop.fbd_sampled_frac_spur_dbc(t, ripple(t, [(FREF / 3, amplitude)]),
                                                             ref, fbd, KVCO, [FREF / 3], 3)
        print(f"frac_spur_sampled_dbc = {level:.3f} dBc")
        assert level == pytest.approx(sideband_dbc(amplitude, FREF / 3), abs=0.05)
        assert offset == pytest.approx(FREF / 3)
        levels.append(level)
    assert levels[1] - levels[0] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_fbd_sampled_spur_reads_at_the_fbd_edge_not_the_reference():
    print("frac spur at fbd edges: a pattern that exists only at the late fbd edges")
    t = np.linspace(0, 500e-9, 200001)
    ref = 40e-9 + np.arange(39) * 10e-9
    fbd = ref + 2e-9
    pattern = 2e-4 * np.cos(2 * np.pi * np.arange(39) / 3)
    wave = np.full_like(t, 0.9)
    for edge, value in zip(fbd, pattern):
        wave += value * np.exp(-((t - edge) / 100e-12) ** 2)
    level, _ = bench_loop.fbd_sampled_frac_spur_dbc(t, wave, ref, fbd, KVCO, [FREF / 3], 3)
    assert level == pytest.approx(sideband_dbc(2e-4, FREF / 3), abs=0.05)
    quiet, _ = bench_loop.fbd_sampled_frac_spur_dbc(t, wave, ref, ref - 2e-9, KVCO, [FREF / 3], 3)
    assert quiet < level - 60


def test_fbd_sampled_spur_refuses_missing_edges_and_bad_waves():
    t = np.linspace(0, 500e-9, 40001)
    wave = ripple(t, [(FREF / 3, 1e-4)])
    ref = 40e-9 + np.arange(39) * 10e-9
    fbd = ref + 20e-12
    with pytest.raises(ValueError):
        bench_loop.fbd_sampled_frac_spur_dbc(t, wave, ref, np.delete(fbd, 7), KVCO, [FREF / 3], 3)
    with pytest.raises(ValueError):
        bench_loop.fbd_sampled_frac_spur_dbc(t, wave, ref[:38], fbd, KVCO, [FREF / 3], 3)
    with pytest.raises(ValueError):
        bench_loop.fbd_sampled_frac_spur_dbc(t[t < 300e-9], wave[t < 300e-9], ref, fbd, KVCO,
                                             [FREF / 3], 3)
    wave[100] = np.nan
    with pytest.raises(ValueError):
        bench_loop.fbd_sampled_frac_spur_dbc(t, wave, ref, fbd, KVCO, [FREF / 3], 3)


def model_data(cycles=160, start=12, amplitude=2e-4, error=20e-12):
    k = np.arange(cycles)
    on = (k >= start).astype(int)
    return {"force": 1 - on, "pfd_en": on, "error_s": np.full(cycles, error),
            "vctl": 0.9 + amplitude * np.cos(2 * np.pi * (k - start) / 3) * on}


def test_model_spur_over_the_runs_window():
    print("model frac spur: the window ends where the settling run's step is")
    level, offset, late = bench_loop.model_frac_spur(model_data(), 95, KVCO, [FREF / 3], 3)
    assert level == pytest.approx(sideband_dbc(2e-4, FREF / 3), abs=0.01)
    assert offset == pytest.approx(FREF / 3) and late == 0

    # A pattern that doubles at cycle 80 reads the window's own line
    data = model_data()
    data["vctl"][12 + 80:] = 0.9 + 4e-4 * np.cos(2 * np.pi * (np.arange(92, 160) - 12) / 3)
    early, _, _ = bench_loop.model_frac_spur(data, 80, KVCO, [FREF / 3], 3)
    later, _, _ = bench_loop.model_frac_spur(data, 140, KVCO, [FREF / 3], 3)
    assert later - early == pytest.approx(20 * math.log10(2), abs=0.01)


def test_model_spur_moves_to_the_first_locked_window():
    print("model frac spur: a model still settling at the run's window is read once locked")
    data = model_data(cycles=300)
    data["error_s"][:12 + 100] = 150e-12
    _, _, late = bench_loop.model_frac_spur(data, 95, KVCO, [FREF / 3], 3)
    assert late == 100 - (95 - 39)


def test_model_spur_needs_a_locked_whole_window():
    with pytest.raises(BenchError):
        bench_loop.model_frac_spur(model_data(error=150e-12), 95, KVCO, [FREF / 3], 3)
    with pytest.raises(BenchError):
        bench_loop.model_frac_spur(model_data(cycles=100), 95, KVCO, [FREF / 3], 3)
    with pytest.raises(BenchError):
        bench_loop.model_frac_spur(model_data(start=200), 95, KVCO, [FREF / 3], 3)
    with pytest.raises(BenchError):
        bench_loop.model_frac_spur(model_data(), 30, KVCO, [FREF / 3], 3)


def test_settling_analysis_prints_the_frac_spur(tmp_path):
    print("loop analysis: frac spur of an integer channel is not given, of 2/3 it is")
    write_waves(tmp_path, errors_with_step(0))
    figures, _ = bench_loop.analyse(tmp_path, VDD, KVCO, 1.2e-6, 2.0e-6, 10)
    assert "frac_spur_dbc" not in figures
    assert "frac_spur_sampled_dbc" not in figures
    figures, _ = bench_loop.analyse(tmp_path, VDD, KVCO, 1.2e-6, 2.0e-6, 10, 2 / 3)
    assert figures["frac_spur_sampled_dbc"] < figures["ref_spur_dbc"] - 40

    # The synthetic vctl holds a 100 MHz ripple alone, so the 33.3 MHz line is far below it
    assert figures["frac_spur_dbc"] < figures["ref_spur_dbc"] - 40
    assert figures["frac_spur_offset_mhz"] == pytest.approx(100 / 3)


# Oscillator at the channel

def test_band_ratio_from_the_next_band_or_the_one_below():
    found = {"f_lo_b5_mhz": 935.0, "f_hi_b5_mhz": 1140.0, "f_lo_b6_mhz": 1040.0}
    assert bench_loop.band_ratio(found, 5) == pytest.approx(1040 / 935)
    top = {"f_lo_b7_mhz": 1160.0, "f_hi_b7_mhz": 1410.0, "f_hi_b6_mhz": 1265.0}
    assert bench_loop.band_ratio(top, 7) == pytest.approx(1410 / 1265)
    with pytest.raises(BenchError):
        bench_loop.band_ratio({"f_lo_b5_mhz": 935.0, "f_hi_b5_mhz": 1140.0}, 5)
    with pytest.raises(BenchError):
        bench_loop.band_ratio({"f_lo_b5_mhz": 935.0, "f_lo_b6_mhz": 900.0}, 5)


CHANNEL_RUN = {"lock_band": 3.0, "lock_mhz": 866.667, "vctl_lock_v": 1.061,
               "kvco_mhz_per_v": 171.2, "vco_power_mw": 1.9, "vco_channel_runs": 12.0,
               "f_lo_b3_mhz": 754.7, "f_hi_b3_mhz": 922.7, "f_lo_b4_mhz": 836.1,
               "f_hi_b4_mhz": 1020.5, "f_hi_b2_mhz": 825.7}


def test_oscillator_channel_asks_for_the_walk(tmp_path, monkeypatch):
    print("oscillator at the channel: one run of the ring bench in channel mode")
    asked = []
    monkeypatch.setattr(bench_loop.bench_model, "run_deck",
                        lambda name, corner, folder, params, label: asked.append(
                            (name, params, label)) or dict(CHANNEL_RUN))
    channel = bench_loop.Channel(8, 2 / 3, True)
    found = bench_loop.oscillator_channel("tt", tmp_path, channel)
    assert found["lock_band"] == 3
    name, params, label = asked[0]
    assert (name, label) == ("vco", "vco_channel")
    assert params["sweep_band"] == 8 and params["channel_band"] == bench_loop.WALK_START
    assert float(params["lock_mhz"]) == pytest.approx(866.666667, abs=1e-6)
    preset = bench_loop.oscillator_fit(found, 1.8)
    assert preset["vctl"] == pytest.approx(1.061) and preset["kvco"] == pytest.approx(171.2e6)
    assert preset["ratio"] == pytest.approx(836.1 / 754.7)


@pytest.mark.parametrize("drop", ["vctl_lock_v", "kvco_mhz_per_v", "f_hi_b3_mhz"])
def test_oscillator_channel_missing_figure_fails(tmp_path, monkeypatch, drop):
    figures = {name: value for name, value in CHANNEL_RUN.items() if name != drop}
    monkeypatch.setattr(bench_loop.bench_model, "run_deck", lambda *args: dict(figures))
    with pytest.raises(BenchError):
        bench_loop.oscillator_channel("tt", tmp_path, bench_loop.Channel(8, 2 / 3, True))


def test_pump_runs_take_the_bands_code_and_lock_voltage(tmp_path, monkeypatch):
    asked = []

    def deck(name, corner, folder, params, label):
        asked.append((name, params))
        return {"cp_code_iup_ua": 80.0, "cp_code_idn_ua": 81.0, "cp_charge_gain_ua": 79.0}
    monkeypatch.setattr(bench_loop.bench_model, "run_deck", deck)
    preset = {"band": 3, "icp_table": [8, 8, 8, 7, 7, 6, 5, 5], "vctl": 1.06123}
    bench_loop.pump_current("tt", tmp_path, preset)
    bench_loop.pump_charge("tt", tmp_path, preset)
    assert asked[0] == ("cp", {"pump_code": 7, "pump_vctl": "1.0612"})
    assert asked[1] == ("cp_charge", {"charge_code": 7, "charge_vctl": "1.0612"})
    monkeypatch.setattr(bench_loop.bench_model, "run_deck", lambda *args: {})
    with pytest.raises(BenchError):
        bench_loop.pump_charge("tt", tmp_path, preset)
    with pytest.raises(BenchError):
        bench_loop.pump_current("tt", tmp_path, preset)


# Ten-cycle run from the settling run's end

LOG = "\nlogic: edge=0 x=29000 pa=32\nlogic: edge=8 x=29100 pa=30\nlogic: edge=16 x=29164 pa=29\n"


def test_end_state_over_the_last_reference_cycles_before_the_step(tmp_path):
    print("end state: vctl and zero averaged over the 12 reference cycles before the step")
    write_waves(tmp_path, errors_with_step(0))
    # refclk crosses half the rail halfway up its 20 ps edge
    last_ref = FIRST_REF + 150 * 1e-8 + 10e-12
    step_ns = (last_ref + 5e-9) * 1e9
    state = bench_loop.end_state(tmp_path, VDD, LOG, {"mean_err_ps": 25.0, "step_ns": step_ns})
    assert state["t"] == pytest.approx(last_ref, abs=2e-12)

    # The 100 MHz ripple averages out, where a sample 2 ns before the edge would read it
    sample = 0.9 + 1e-4 * np.sin(2 * np.pi * 100e6 * (last_ref - 2e-9))
    assert abs(sample - 0.9) > 5e-5
    assert state["vctl"] == pytest.approx(0.9, abs=2e-6)
    assert state["zero"] == pytest.approx(0.9)
    assert state["x"] == pytest.approx(29164 / 32768)
    assert state["pa"] == 29
    assert state["settled_error"] == pytest.approx(25e-12)


def test_end_state_needs_a_locked_run_and_the_logic_report(tmp_path):
    write_waves(tmp_path, errors_with_step(0))
    settled = {"mean_err_ps": 25.0, "step_ns": 1050.0}
    with pytest.raises(BenchError):
        bench_loop.end_state(tmp_path, VDD, LOG, {})
    with pytest.raises(BenchError):
        bench_loop.end_state(tmp_path, VDD, LOG, {"mean_err_ps": 25.0})
    with pytest.raises(BenchError):
        bench_loop.end_state(tmp_path, VDD, "logic: edge=0 x=29000\n", settled)
    with pytest.raises((BenchError, ValueError)):
        bench_loop.end_state(tmp_path / "none", VDD, LOG, settled)

    # A step before the twelfth reference edge leaves no whole window
    with pytest.raises(BenchError):
        bench_loop.end_state(tmp_path, VDD, LOG, dict(settled, step_ns=FIRST_REF * 1e9 + 50))


@pytest.mark.parametrize("settled", [25e-12, -40e-12])
def test_ten_cycles_start_off_the_settled_error(tmp_path, monkeypatch, settled):
    print(f"ten-cycle run: settled error {settled * 1e12:.0f} ps, start 60 ps ahead of it")
    built, runs, judged = [], [], []
    monkeypatch.setattr(bench_loop, "build_logic", lambda folder, preset, channel, x, lms:
                        built.append(x) or folder / "logic.so")
    monkeypatch.setattr(bench_loop, "confirmed_run", lambda folder, vdd, preset, library, setup,
                        settling, start_error, label, complete, first, compared:
                        runs.append((setup, start_error, first, complete(setup, compared)))
                        or (setup, "Transient analysis time = 600\n"))
    monkeypatch.setattr(bench_loop, "analyse_transistor", lambda folder, vdd, start, target:
                        judged.append((start, target)) or {"tran_correction_sign": 1})
    state = {"t": 1.4e-6, "vctl": 1.0612, "zero": 1.0598, "x": 0.8877, "pa": 29,
             "settled_error": settled}
    preset = {"band": 3, "icp_table": [7] * 8}
    figures = bench_loop.transistor_run(tmp_path, VDD, preset, bench_loop.Channel(8, 2 / 3, True),
                                        True, (11.3e-9, 112.0e-9), state)
    setup, start_error, first, completed = runs[0]
    assert built == [0.8877]
    assert (setup["vctl"], setup["zero"]) == (1.0612, 1.0598)
    assert start_error == pytest.approx(settled - bench_loop.TRAN_OFFSET)
    assert first == pytest.approx(11.3e-9 - settled)
    assert completed["stop"] == pytest.approx(112.0e-9 + 10.5e-8)
    assert judged == [(pytest.approx(settled - bench_loop.TRAN_OFFSET), settled)]
    assert figures["tran_cpu_minutes"] == pytest.approx(10)

    # A placement moved past the start runs' window comes back into it by a whole period
    runs.clear()
    bench_loop.transistor_run(tmp_path, VDD, preset, bench_loop.Channel(8, 2 / 3, True), True,
                              (12.99e-9, 112.0e-9), dict(state, settled_error=-40e-12))
    assert runs[0][2] == pytest.approx(3.03e-9)
