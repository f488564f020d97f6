"""Time-domain figures of the model with the RTL"""

import dataclasses
import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from model.blocks import CODES, Blocks
from model.plant import channel, expected_band, optimum_x

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "cocotb"

F_LOW = 800e6
F_JUST_ABOVE = 805e6
# the channels 9 + 1/3 and 10 + 2/3, not the rounded decimal frequencies, whose
# fractions are 3 ppm off and give the modulator another pattern
F_MID = 2800e6 / 3
F_HIGH = 3200e6 / 3
BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 50e6

# Run lengths in reference cycles
QN_SETTLE = 2000
QN_CYCLES = 10000
COLD_CYCLES = 15000
TRACK_CYCLES = 12000
# Preset start from x = 0 at 933.33 MHz, three times the specification's 100 us
X0_CYCLES = 30000
AVERAGE_EDGES = 4096
FLAG_EDGES = 2048
LOCK_SHARE = 0.05
PARTS = 3

# Flat-top window (ISO 18431-2 coefficients), for line amplitudes within 0.01 dB
FLAT_TOP = (1.0, 1.933, 1.286, 0.388, 0.0322)


class RunError(RuntimeError):
    pass


# Measurements

def _samples(values, minimum, label):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < minimum:
        raise ValueError(f"{label}: need at least {minimum} samples, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{label}: samples hold NaN or infinity")
    return values


def detrend(values):
    """Remove the mean and the straight line that fits best."""
    values = _samples(values, 2, "detrend")
    index = np.arange(len(values))
    slope, offset = np.polyfit(index, values, 1)
    return values - (slope * index + offset)


def output_phase_s(ref_cycles, ratio, fout_hz):
    """Oscillator time deviation at each reference edge, line removed."""
    cycles = _samples(ref_cycles, 16, "output phase")
    index = np.arange(len(cycles))
    return detrend((cycles - cycles[0] - index * ratio) / fout_hz)


def spectrum(samples, fs_hz):
    """One-sided power spectral density with a Hann window, in units squared per Hz."""
    samples = _samples(samples, 16, "spectrum")
    window = np.hanning(len(samples))
    transform = np.fft.rfft((samples - samples.mean()) * window)
    psd = np.abs(transform) ** 2 / (fs_hz * np.sum(window ** 2))
    psd[1:] *= 2
    if len(samples) % 2 == 0:
        psd[-1] /= 2
    return np.fft.rfftfreq(len(samples), 1 / fs_hz), psd


def integrated_rms(frequency, psd, f_low, f_high):
    """Root of the spectrum summed from f_low to f_high."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or len(frequency) < 2:
        raise ValueError("frequency and spectrum differ in shape or are too short")
    if not f_low < f_high or f_high > frequency[-1] * (1 + 1e-9) or f_low < frequency[1] * (1 - 1e-9):
        raise ValueError(f"band {f_low:g} to {f_high:g} Hz lies outside the spectrum "
                         f"({frequency[1]:g} to {frequency[-1]:g} Hz)")
    step = frequency[1] - frequency[0]
    inside = (frequency >= f_low * (1 - 1e-9)) & (frequency <= f_high * (1 + 1e-9))
    return math.sqrt(np.sum(psd[inside]) * step)


def largest_spur_dbc(phase_rad, fs_hz, f_low=BAND_LOW_HZ, f_high=BAND_HIGH_HZ):
    """Largest line of a phase signal, as a sideband in dBc, and its offset frequency.

    A phase line of amplitude A rad gives two sidebands of A/2 each.
    """
    phase = _samples(phase_rad, 64, "spur")
    count = len(phase)
    angle = 2 * np.pi * np.arange(count) / (count - 1)
    window = sum((-1) ** k * a * np.cos(k * angle) for k, a in enumerate(FLAT_TOP))
    amplitude = 2 * np.abs(np.fft.rfft((phase - phase.mean()) * window)) / np.sum(window)
    frequency = np.fft.rfftfreq(count, 1 / fs_hz)

    # Skip the main lobe around zero, which is five bins wide
    inside = (frequency >= max(f_low, 5 * fs_hz / count)) & (frequency <= f_high)
    if not np.any(inside):
        raise ValueError("no bin between the spur band's limits")
    index = np.flatnonzero(inside)[np.argmax(amplitude[inside])]
    return 20 * math.log10(max(amplitude[index], 1e-30) / 2), frequency[index]


def lock_time_s(t, x, lock, t_start, final_edges=AVERAGE_EDGES, share=LOCK_SHARE):
    """Time from t_start to the edge after which lock holds and x stays within `share` of
    its final mean."""
    t = _samples(t, final_edges + 1, "lock time")
    x = _samples(x, final_edges + 1, "lock time")
    lock = _samples(lock, final_edges + 1, "lock time")
    if not t.shape == x.shape == lock.shape:
        raise ValueError("lock time: t, x and lock differ in length")
    final = x[-final_edges:].mean()
    outside = np.flatnonzero((np.abs(x - final) > share * abs(final)) | (lock < 0.5) | (t < t_start))
    if len(outside) and outside[-1] >= len(x) - final_edges:
        raise RunError(f"lock falls or x moves by more than {share:.0%} in the final window")
    first = outside[-1] + 1 if len(outside) else 0
    return t[first] - t_start


def x_error_pct(x_codes, optimum, window=AVERAGE_EDGES):
    x = _samples(x_codes, window, "x error") / 32768
    return 100 * (x[-window:].mean() - optimum) / optimum


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick from")
    return max(values, key=abs)


# Runs

def short_converter(blocks, fout_hz):
    """Converter scaled so that 64 tUNIT is 0.75 x 2 tVCO, its nonlinearity kept."""
    short = dataclasses.replace(blocks)
    scale = 0.75 * 2 / fout_hz / (blocks.tunit_s() * CODES)
    short.dtc_delay_s = [delay * scale for delay in blocks.dtc_delay_s]
    return short


def plan(blocks):
    built = dataclasses.asdict(blocks)
    runs = []

    def add(name, fout_hz, cycles, lms=True, preset=True, x_start=None, run_blocks=built):
        band = expected_band(Blocks(**run_blocks), fout_hz) if preset else None
        runs.append(dict(name=name, fout_hz=fout_hz, cycles=cycles, lms=lms, preset=preset,
                         band=band, x_start=x_start, blocks=run_blocks))

    cycles = QN_SETTLE + QN_CYCLES
    add("qn_off", F_HIGH, cycles, lms=False, x_start=0.0)
    add("qn_on", F_HIGH, cycles, x_start=optimum_x(blocks, F_HIGH))
    add("spur_933", F_MID, cycles, x_start=optimum_x(blocks, F_MID))
    for name, fout in [("cold_800", F_LOW), ("cold_805", F_JUST_ABOVE), ("cold_933", F_MID),
                       ("cold_1067", F_HIGH)]:
        add(name, fout, COLD_CYCLES, preset=False)
    for name, fout in [("800", F_LOW), ("933", F_MID), ("1067", F_HIGH)]:
        for label, ratio in [("low", 0.5), ("high", 1.5)]:
            add(f"track_{name}_{label}", fout, TRACK_CYCLES, x_start=ratio * optimum_x(blocks, fout))
    add("x0_933", F_MID, X0_CYCLES, x_start=0.0)
    short = short_converter(blocks, F_HIGH)
    add("short", F_HIGH, TRACK_CYCLES, preset=False, run_blocks=dataclasses.asdict(short))
    return runs


def split(runs, parts):
    """Runs in at most `parts` groups of about equal length, each longest run first."""
    groups = [[] for _ in range(max(1, min(parts, len(runs))))]
    for run in sorted(runs, key=lambda case: -case["cycles"]):
        min(groups, key=lambda group: sum(case["cycles"] for case in group)).append(run)
    return groups


def simulate_part(folder, rtl):
    """Run every case of the plan in `folder` in one simulator process, one after another."""
    sys.path.insert(0, str(BENCH))
    import run_bench

    runner = run_bench.build(rtl, folder)
    run_bench.simulate(runner, rtl, folder, "test_figures",
                       {"FIGURES_PLAN": str(folder / "plan.json"), "FIGURES_DIR": str(folder)})


def simulate(runs, folder, rtl=None, parts=PARTS):
    """Run the plan's cases in up to `parts` simulator processes side by side."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl = Path(rtl or os.environ.get("ISLETCLK_RTL") or ROOT / "rtl").resolve()

    # Start one process a group, each in its own folder
    started = []
    for index, group in enumerate(split(runs, parts)):
        part = folder / f"part{index}"
        part.mkdir(exist_ok=True)
        (part / "plan.json").write_text(json.dumps(group, indent=1))
        for run in group:
            (part / f"{run['name']}.npz").unlink(missing_ok=True)
        log = open(part / "simulate.log", "w")
        command = [sys.executable, "-m", "model.timedomain", "--part", str(part), "--rtl", str(rtl)]
        started.append((part, group, log, subprocess.Popen(command, cwd=ROOT, stdout=log,
                                                           stderr=subprocess.STDOUT)))

    # Wait for all, then read each run's result
    failed = []
    for part, group, log, process in started:
        process.wait()
        log.close()
        if process.returncode != 0:
            failed.append(f"{part.name} exited {process.returncode}, see {part / 'simulate.log'}")
    if failed:
        raise RunError(f"model runs failed: {'; '.join(failed)}")
    found = {}
    for part, group, _, _ in started:
        for run in group:
            path = part / f"{run['name']}.npz"
            if not path.exists():
                raise RunError(f"run {run['name']} left no result")
            data = dict(np.load(path))
            bad = {name: int(data[name]) for name in ("unknown_edges", "thermometer_errors",
                                                      "late_codes") if int(data[name])}
            if bad:
                raise RunError(f"run {run['name']}: {bad}")
            found[run["name"]] = data
    return found


def _ratio(fout_hz):
    nint, frac = channel(fout_hz)
    return nint + frac / 2 ** 20


def _phase_tail(data, fout_hz):
    cycles = data["ref_cycles"][-QN_CYCLES:]
    return output_phase_s(cycles, _ratio(fout_hz), _ratio(fout_hz) * 100e6)


def run_all(blocks: Blocks, folder) -> dict:
    """Every time-domain figure of the model with the RTL, from runs in `folder`."""
    folder = Path(folder)
    start = time.time()
    runs = plan(blocks)
    print(f"timedomain: {len(runs)} runs at {blocks.corner}", file=sys.stderr, flush=True)
    data = simulate(runs, folder)
    fs = blocks.fref_hz
    figures = {}

    # Quantization noise with and without cancellation
    off = _phase_tail(data["qn_off"], F_HIGH)
    on = _phase_tail(data["qn_on"], F_HIGH)
    figures["qn_off_ps"] = integrated_rms(*spectrum(off, fs), BAND_LOW_HZ, BAND_HIGH_HZ) * 1e12
    figures["qn_on_ps"] = integrated_rms(*spectrum(on, fs), BAND_LOW_HZ, BAND_HIGH_HZ) * 1e12
    figures["qn_cancel_db"] = 20 * math.log10(figures["qn_off_ps"] / figures["qn_on_ps"])

    # Residue at the PFD for the jitter estimate
    residue = data["qn_on"]["error_s"][-QN_CYCLES:]
    residue_off = data["qn_off"]["error_s"][-QN_CYCLES:]
    figures["qn_residue_ps"] = float(np.std(residue) * 1e12)
    figures["qn_residue_off_ps"] = float(np.std(residue_off) * 1e12)
    frequency, psd = spectrum(residue, fs)
    np.savez(folder / "qn_residue.npz", samples_s=residue, frequency_hz=frequency, psd_s2_per_hz=psd)

    # Fractional spurs after convergence
    spurs = {}
    for name, fout in [("qn_on", F_HIGH), ("spur_933", F_MID)]:
        phase_rad = 2 * np.pi * _ratio(fout) * fs * _phase_tail(data[name], fout)
        spurs[name], offset = largest_spur_dbc(phase_rad, fs)
        figures[f"spur_{name}_offset_mhz"] = offset / 1e6
    figures["frac_spur_dbc"] = max(spurs.values())

    # Cold starts
    lock = {}
    for name in ("cold_800", "cold_805", "cold_933", "cold_1067"):
        run = data[name]
        lock[name] = lock_time_s(run["t_s"], run["x"], run["lock"], float(run["t_start"]))
        figures[f"lock_{name[5:]}_us"] = lock[name] * 1e6
    figures["lock_us"] = max(lock.values()) * 1e6

    # Preset start from x = 0, left out with its reason where x never settles
    run = data["x0_933"]
    try:
        figures["lock_time_x0_933_us"] = lock_time_s(run["t_s"], run["x"], run["lock"],
                                                     float(run["t_start"])) * 1e6
    except RunError as exc:
        print(f"timedomain: no lock_time_x0_933_us at {blocks.corner}: {exc}", file=sys.stderr,
              flush=True)

    # x against its optimum
    errors = {}
    for name, fout in [("800", F_LOW), ("933", F_MID), ("1067", F_HIGH)]:
        for label in ("low", "high"):
            run = f"track_{name}_{label}"
            errors[run] = x_error_pct(data[run]["x"], optimum_x(blocks, fout))
            figures[f"x_err_{name}_{label}_pct"] = errors[run]
    figures["x_err_pct"] = abs(worst(errors.values()))

    # Flags at the end of each run
    figures["short_flag"] = float(np.any(data["short"]["dtc_short"][-FLAG_EDGES:]))
    built = [name for name in data if name not in ("short", "qn_off")]
    figures["false_flag"] = float(sum(bool(np.any(data[name]["dtc_short"][-FLAG_EDGES:]))
                                      for name in built))

    figures["run_s"] = time.time() - start
    return {name: float(value) for name, value in figures.items()}


def x_trajectory(blocks: Blocks, fout_hz, x_start, cycles, folder=None):
    """x at each reference cycle after a preset start from x_start at fout_hz."""
    return x_trajectories([blocks], fout_hz, x_start, cycles, folder)[0]


def x_trajectories(variants, fout_hz, x_start, cycles, folder=None, parts=1, vctl_start_v=None):
    """x trajectories of several Blocks from the same preset start, for example one a seed.

    As in channel_run, vctl_start_v stands in for vmid, from which the loop starts.
    """
    folder = Path(folder or ROOT / "build" / "timedomain" / "trajectory")
    runs = []
    for index, blocks in enumerate(variants):
        band = expected_band(blocks, fout_hz)
        if vctl_start_v is not None:
            blocks = dataclasses.replace(blocks, vmid_v=float(vctl_start_v))
        runs.append(dict(name=f"trajectory{index}", fout_hz=fout_hz, cycles=int(cycles) + 64,
                         lms=True, preset=True, band=band, x_start=x_start,
                         blocks=dataclasses.asdict(blocks)))
    data = simulate(runs, folder, parts=parts)
    return [released_x(data[run["name"]], cycles) for run in runs]


def released_x(data, cycles):
    """x at each of `cycles` reference edges from the edge where force falls, which is where
    ACQUIRE loads x_start."""
    released = np.flatnonzero((data["t_s"] >= float(data["t_start"])) & (data["force"] == 0))
    if not len(released):
        raise RunError("trajectory run never left force")
    t_acquire = data["t_s"][released[0]]
    ref_times = data["ref_times"]
    ref_times = ref_times[ref_times >= t_acquire][:int(cycles)]
    latest = np.searchsorted(data["t_s"], ref_times, side="right") - 1
    if len(ref_times) < cycles:
        raise RunError(f"trajectory run gave {len(ref_times)} of {cycles} cycles")
    return [float(code) / 32768 for code in data["x"][latest]]


def channel_run(blocks: Blocks, fout_hz, band, x_start, cycles, folder, lms=True, vctl_start_v=None):
    """Records of one preset run at fout_hz in the given band from x_start, in `folder`.

    The plant holds vctl at vmid while force is high, so vctl_start_v stands in for vmid and
    the loop starts from it when force falls.
    """
    start = dataclasses.replace(blocks)
    if vctl_start_v is not None:
        start.vmid_v = float(vctl_start_v)
    run = dict(name="channel", fout_hz=fout_hz, cycles=int(cycles), lms=lms, preset=True,
               band=int(band), x_start=x_start, blocks=dataclasses.asdict(start))
    return simulate([run], folder)["channel"]


def main():
    import argparse

    parser = argparse.ArgumentParser(description="time-domain figures of the model with the RTL")
    parser.add_argument("--out", default=str(ROOT / "build" / "timedomain" / "tt"))
    parser.add_argument("--part", help="run the plan in this folder and leave its results there")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"))
    args = parser.parse_args()
    if args.part:
        simulate_part(Path(args.part).resolve(), Path(args.rtl).resolve())
        return
    figures = run_all(Blocks(), args.out)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
