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
from model.plant import expected_band, optimum_x  # noqa: E402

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
    assert {"qn_off", "qn_on", "spur_933", "cold_800", "cold_805", "cold_933", "cold_1067",
            "short"} <= names
    assert sum(name.startswith("track_") for name in names) == 6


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
