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

from model.blocks import CODES, FREF_HZ, Blocks
from model.plant import FRAC_BITS, channel, expected_band, optimum_x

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
# A tracking run averages x only after cal_done, which rose up to 103 us after the channel
# write at ff from 0.5 and 1.5 of the optimum, so it allows 200 us before its average.
CAL_LIMIT = 10000
TRACK_CAL_LIMIT = 20000
AVERAGE_EDGES = 4096
COLD_CYCLES = 15000
TRACK_CYCLES = TRACK_CAL_LIMIT + AVERAGE_EDGES
# Preset start from x = 0 at 933.33 MHz, three times the specification's 100 us
X0_CYCLES = 30000
FLAG_EDGES = 2048
LOCK_SHARE = 0.05
PARTS = 3

# Flat-top window (ISO 18431-2 coefficients), for line amplitudes within 0.01 dB
FLAT_TOP = (1.0, 1.933, 1.286, 0.388, 0.0322)
FLAT_TOP_LOBE_BINS = 5


class RunError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Channel:
    nint: int
    numerator: int = 0
    denominator: int = 1

    @property
    def label(self):
        if not self.numerator:
            return f"{self.nint}"
        return f"{self.nint}_{self.numerator}of{self.denominator}"

    @property
    def fout_hz(self):
        return (self.nint + self.numerator / self.denominator) * FREF_HZ


@dataclasses.dataclass(frozen=True)
class Form:
    """Channels of the cancellation and spur runs, and their windows in reference cycles.

    Each window is the last `window` cycles of its run. A run with LMS lasts cal_limit +
    window cycles from the channel write, so cal_done must rise within cal_limit cycles. The
    run without LMS never raises cal_done, and its window opens after lock instead.
    """
    name: str
    channels: tuple
    window: int
    cal_limit: int
    lock_limit: int


# The CI form's window is the shortest that holds the 10 kHz edge of the integrated band. Its
# spur search therefore starts at 50 kHz, which covers 8 + 1/128 (781 kHz) but not the
# 48.8 kHz line of 10 + 1/2048, so that channel waits for the long form.
HIGH = Channel(10, 2, 3)
MID = Channel(9, 1, 3)
NEAR_LOW = Channel(8, 1, 128)
NEAR_HIGH = Channel(10, 1, 2048)
NEAR_FINEST = Channel(10, 1, 8192)
FORMS = {
    "ci": Form("ci", (HIGH, MID, NEAR_LOW), window=10000, cal_limit=CAL_LIMIT, lock_limit=5000),
    "long": Form("long", (HIGH, MID, NEAR_LOW, NEAR_HIGH, NEAR_FINEST), window=100000,
                 cal_limit=35000, lock_limit=5000),
}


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

    inside = (frequency >= spur_low_edge_hz(count, fs_hz, f_low)) & (frequency <= f_high)
    if not np.any(inside):
        raise ValueError("no bin between the spur band's limits")
    index = np.flatnonzero(inside)[np.argmax(amplitude[inside])]
    return 20 * math.log10(max(amplitude[index], 1e-30) / 2), frequency[index]


def spur_low_edge_hz(count, fs_hz, f_low=BAND_LOW_HZ):
    """Lowest offset that the spur search reads in a window of `count` samples.

    The flat-top window's main lobe around zero is five bins wide, so a shorter window
    raises the edge above f_low.
    """
    return max(f_low, FLAT_TOP_LOBE_BINS * fs_hz / count)


def settled_at(t_s, levels, t_start, name):
    """Time of the edge from which `levels` stays high to the end of the run."""
    t = _samples(t_s, 2, name)
    high = _samples(levels, 2, name) >= 0.5
    if t.shape != high.shape:
        raise ValueError(f"{name}: times and levels differ in length")
    if not np.any(high & (t >= t_start)):
        raise RunError(f"{name} never rose after the channel write")
    if not high[-1]:
        raise RunError(f"{name} fell again and is low at the end of the run")
    low = np.flatnonzero(~high)
    if not len(low) or t[low[-1] + 1] < t_start:
        raise RunError(f"{name} was already high before the channel write")
    return t[low[-1] + 1]


def recorded(data, name):
    if name not in data:
        raise RunError(f"the run recorded no {name}")
    return data[name]


def window_start(data, states, window):
    """First reference edge of the run's last `window` cycles and the time that `states` rose.

    Every state must have risen for good before the window opens, so that the figure comes
    from the state it names.
    """
    t_start = float(data["t_start"])
    rises = [settled_at(data["t_s"], recorded(data, state), t_start, state) for state in states]
    ref_times = _samples(data["ref_times"], window, "window")
    first = len(ref_times) - window
    if max(rises) > ref_times[first]:
        late = states[int(np.argmax(rises))]
        raise RunError(f"{late} rose {(max(rises) - t_start) * 1e6:.2f} us after the channel "
                       f"write, after the {window}-cycle window opened at "
                       f"{(ref_times[first] - t_start) * 1e6:.2f} us")
    return first, max(rises)


def edges_after(data, states, edges):
    """Indices of the run's last `edges` fbd edges, checked to come after `states` rose."""
    t_start = float(data["t_start"])
    rise = max(settled_at(data["t_s"], recorded(data, state), t_start, state) for state in states)
    t = data["t_s"]
    if len(t) < edges or t[-edges] < rise:
        raise RunError(f"{'/'.join(states)} rose {(rise - t_start) * 1e6:.2f} us after the "
                       f"channel write, within the last {edges} edges")
    return np.arange(len(t) - edges, len(t))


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


def plan(blocks, form=FORMS["ci"]):
    built = dataclasses.asdict(blocks)
    runs = []

    def add(name, fout_hz, cycles, lms=True, preset=True, x_start=None, run_blocks=built):
        band = expected_band(Blocks(**run_blocks), fout_hz) if preset else None
        runs.append(dict(name=name, fout_hz=fout_hz, cycles=cycles, lms=lms, preset=preset,
                         band=band, x_start=x_start, blocks=run_blocks))

    # Run each channel with and without LMS
    for item in form.channels:
        add(f"qn_off_{item.label}", item.fout_hz, form.lock_limit + form.window, lms=False,
            x_start=0.0)
        add(f"qn_on_{item.label}", item.fout_hz, form.cal_limit + form.window,
            x_start=optimum_x(blocks, item.fout_hz))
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


def programmed_ratio(fout_hz):
    nint, frac = channel(fout_hz)
    return nint + frac / 2 ** FRAC_BITS


def channel_figures(on, off, item: Channel, window, fs_hz=FREF_HZ):
    """Cancellation, largest spur and residue at one channel, each from the last `window`
    reference cycles of its run: after cal_done with LMS, after lock without."""
    ratio = programmed_ratio(item.fout_hz)
    on_first, on_rise = window_start(on, ("lock", "cal_done"), window)
    off_first, off_rise = window_start(off, ("lock",), window)
    on_phase = output_phase_s(on["ref_cycles"][on_first:], ratio, ratio * fs_hz)
    off_phase = output_phase_s(off["ref_cycles"][off_first:], ratio, ratio * fs_hz)

    found = {}
    for name, phase in (("qn_on_ps", on_phase), ("qn_off_ps", off_phase)):
        found[name] = integrated_rms(*spectrum(phase, fs_hz), BAND_LOW_HZ, BAND_HIGH_HZ) * 1e12
    found["qn_cancel_db"] = 20 * math.log10(found["qn_off_ps"] / found["qn_on_ps"])
    level, offset = largest_spur_dbc(2 * np.pi * ratio * fs_hz * on_phase, fs_hz)
    found["spur_dbc"] = level
    found["spur_offset_mhz"] = offset / 1e6
    found["cal_done_us"] = (on_rise - float(on["t_start"])) * 1e6
    found["lock_off_us"] = (off_rise - float(off["t_start"])) * 1e6

    # Take the PFD residue over the same windows
    on_edges = on["t_s"] >= on["ref_times"][on_first]
    off_edges = off["t_s"] >= off["ref_times"][off_first]
    found["residue_s"] = _samples(on["error_s"][on_edges], window // 2, "residue")
    found["residue_off_s"] = _samples(off["error_s"][off_edges], window // 2, "residue")
    return found


def channel_rows(found):
    """Row figures over the channels run: the least cancellation and the largest spur."""
    if not found:
        raise ValueError("no channel figures to pick from")
    return {"qn_cancel_db": min(item["qn_cancel_db"] for item in found.values()),
            "frac_spur_dbc": max(item["spur_dbc"] for item in found.values())}


def run_all(blocks: Blocks, folder, form=FORMS["ci"]):
    """Every time-domain figure of the model with the RTL, from runs in `folder`, and the
    figures that could not be measured, each with its reason."""
    folder = Path(folder)
    start = time.time()
    runs = plan(blocks, form)
    print(f"timedomain: {len(runs)} runs at {blocks.corner}, {form.name} form, channels "
          f"{', '.join(item.label for item in form.channels)}, {form.window}-cycle windows",
          file=sys.stderr, flush=True)
    data = simulate(runs, folder)
    fs = blocks.fref_hz
    figures, failures = {}, []

    # State the spur search's edge and bin
    figures["window_cycles"] = form.window
    figures["spur_low_khz"] = spur_low_edge_hz(form.window, fs) / 1e3
    figures["spur_bin_khz"] = fs / form.window / 1e3

    # Measure each channel after its cal_done
    found = {}
    for item in form.channels:
        try:
            found[item.label] = channel_figures(data[f"qn_on_{item.label}"],
                                                data[f"qn_off_{item.label}"], item, form.window, fs)
        except (RunError, ValueError) as exc:
            failures.append(f"channel {item.label} ({item.fout_hz / 1e6:.4f} MHz): {exc}")
            continue
        own = found[item.label]
        for name in ("qn_cancel_db", "qn_on_ps", "qn_off_ps", "spur_dbc", "spur_offset_mhz",
                     "cal_done_us", "lock_off_us"):
            stem, unit = name.rsplit("_", 1)
            figures[f"{stem}_{item.label}_{unit}"] = own[name]
        print(f"timedomain: {item.label} cancellation {own['qn_cancel_db']:.2f} dB, spur "
              f"{own['spur_dbc']:.2f} dBc at {own['spur_offset_mhz']:.3f} MHz, cal_done at "
              f"{own['cal_done_us']:.2f} us", file=sys.stderr, flush=True)

    # Give the rows only where every channel gave its figures
    if len(found) == len(form.channels):
        figures.update(channel_rows(found))
    else:
        failures.append("qn_cancel_db and frac_spur_dbc: not given, "
                        f"{len(form.channels) - len(found)} of {len(form.channels)} channels "
                        "gave no figure")

    # Keep 1,066.67 MHz for the jitter's quantization part
    if HIGH.label in found:
        high = found[HIGH.label]
        figures["qn_on_ps"] = high["qn_on_ps"]
        figures["qn_off_ps"] = high["qn_off_ps"]
        figures["qn_residue_ps"] = float(np.std(high["residue_s"]) * 1e12)
        figures["qn_residue_off_ps"] = float(np.std(high["residue_off_s"]) * 1e12)
        frequency, psd = spectrum(high["residue_s"], fs)
        np.savez(folder / "qn_residue.npz", samples_s=high["residue_s"], frequency_hz=frequency,
                 psd_s2_per_hz=psd)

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

    # Compare x with its optimum after cal_done
    errors = {}
    for name, fout in [("800", F_LOW), ("933", F_MID), ("1067", F_HIGH)]:
        for label in ("low", "high"):
            run = f"track_{name}_{label}"
            try:
                edges = edges_after(data[run], ("lock", "cal_done"), AVERAGE_EDGES)
            except (RunError, ValueError) as exc:
                failures.append(f"{run}: {exc}")
                continue
            errors[run] = x_error_pct(data[run]["x"][edges], optimum_x(blocks, fout))
            figures[f"x_err_{name}_{label}_pct"] = errors[run]
    if len(errors) == 6:
        figures["x_err_pct"] = abs(worst(errors.values()))
    else:
        failures.append(f"x_err_pct: not given, {6 - len(errors)} of 6 tracking runs gave "
                        "no figure")

    # Flags at the end of each run
    figures["short_flag"] = float(np.any(data["short"]["dtc_short"][-FLAG_EDGES:]))
    built = [name for name in data if name != "short" and not name.startswith("qn_off_")]
    figures["false_flag"] = float(sum(bool(np.any(data[name]["dtc_short"][-FLAG_EDGES:]))
                                      for name in built))

    figures["run_s"] = time.time() - start
    return {name: float(value) for name, value in figures.items()}, failures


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
    parser.add_argument("--windows", choices=sorted(FORMS), default="ci",
                        help="channels and windows of the cancellation and spur runs")
    args = parser.parse_args()
    if args.part:
        simulate_part(Path(args.part).resolve(), Path(args.rtl).resolve())
        return 0
    figures, failures = run_all(Blocks(), args.out, FORMS[args.windows])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"FAILED {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
