#!/usr/bin/env python3
"""Block benches and the z-domain model at one corner."""

import argparse
import math
import os
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from dtc_stimulus import measure_converter  # noqa: E402
from spice_run import (ROOT, BenchError, corners, cpu_minutes, run, signoff_files,  # noqa: E402
                       worker_count)

sys.path.insert(0, str(ROOT))
from model import loop as zloop  # noqa: E402
from model import noise  # noqa: E402
from model.blocks import BANDS, FigureError, from_figures  # noqa: E402

DECKS = ["vco", "dtc", "bbpd", "pfd", "cp", "cp_charge", "lf", "bias"]

# decks of the short form besides the oscillator and the charge run, which the loop sweep reads
SHORT_DECKS = ["dtc_static", "cp", "lf"]
WORKERS = worker_count("MODEL_WORKERS", 3)

# oscillator sweep, as in benches/vco.sp, and the short form's points without the middle one
TARGET_MHZ = 1066.67
SWEEP_POINTS = ["0v4", "0v5", "0v9", "1v3", "1v4"]
SHORT_POINTS = ["0v4", "0v5", "1v3", "1v4"]
SWEEP_LOW_V = 0.4
SWEEP_NEAR_V = 0.1
SWEEP_MIDDLE_V = 0.9
USED_FROM_MHZ = 800
CHARGE_VCTL = [0.6, 0.9, 1.2]
CHARGE_GAIN_VCTL = 0.9

# CPU seconds at tt, used only to start the longest chains first
SECONDS = {"vco_band": 50, "vco_lock": 150, "div": 140, "vco_step": 60, "vco_isf": 270,
           "noise_vco": 3, "cp_charge": 110, "pfd": 65, "dtc": 85, "dtc_static": 65,
           "bbpd": 17, "cp": 24, "lf": 1, "bias": 6, "noise_cp": 2, "noise_lf": 1,
           "timedomain": 190, "bbpd_lock": 40}

# figures of the BBPD's threshold against the PFD's lock point, which the model reads
LOCK_FIGURES = ("pfd_lock_ps", "bbpd_flip_ps", "bbpd_lock_offset_ps")

# oscillator step and kicks, as set in benches/vco_step.sp and benches/vco_isf.sp
STEP_V = 0.01
STEP_AT_S = 80e-9
KICK_CHARGE_C = 2e-15
KICK_AT_S = 80e-9 + 7.5e-12
KICKS = 30
KICK_SPACING = 8 + 1 / KICKS
RING_CURRENT_A = 5e-6
RING_NODES = 6

# ring device noise
PHASES = 16
NOISE_POINTS = (1e4, 1e8)
NOISE_PER_DECADE = 4
NOISE_GRID_HZ = [1e4 * 10 ** (k / 2) for k in range(9)]
PUMP_CODE_MEASURED = 7

OUTPUT_N = 32 / 3
STEP_TEST_S = 250e-12


def run_deck(name, corner, folder, params=None, label=None):
    label = label or name
    print(f"model: {label} at {corner}", file=sys.stderr, flush=True)

    # Drive the converter from its code table, which its script writes beside the deck
    # dtc_static runs the held codes alone, for the static curve, linearity and power.
    if name in ("dtc", "dtc_static"):
        if params:
            raise BenchError(f"the converter bench takes no parameters: {params}")
        if name == "dtc_static":
            return measure_converter(corner, folder / label, static=True)
        return measure_converter(corner, folder / label)
    found, _ = run(ROOT / "benches" / f"{name}.sp", corner, folder / label, params=params)
    return found


def run_divider(corner, folder, fin_hz):
    print(f"model: div at {corner}, {fin_hz / 1e6:.0f} MHz in", file=sys.stderr, flush=True)
    out = folder / "div"
    command = [sys.executable, str(ROOT / "scripts" / "div_stimulus.py"), "--run",
               str(ROOT / "benches" / "div.sp"), "--corner", corner, "--fin", f"{fin_hz:.6g}",
               "--out", str(out)]
    proc = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    sys.stderr.write(proc.stderr)
    if proc.returncode != 0:
        raise BenchError(f"divider bench failed: {proc.stdout[-2000:]}")
    found = {}
    for line in proc.stdout.splitlines():
        name, _, value = line.partition("=")
        if value:
            found[name.strip()] = float(value)
    return found


class Schedule:
    """Jobs on a pool of threads, each started once those it needs are done, longest chain first."""

    def __init__(self, workers):
        self.workers = max(1, workers)
        self.jobs = {}

    def add(self, name, action, after=(), seconds=1.0):
        missing = [need for need in after if need not in self.jobs]
        if missing:
            raise ValueError(f"job {name} needs unknown jobs {missing}")
        self.jobs[name] = (action, tuple(after), seconds)

    def chains(self):
        """Seconds from the start of each job to the end of the longest chain that it opens."""
        found = {}
        for name in reversed(list(self.jobs)):
            later = [found[other] for other, job in self.jobs.items() if name in job[1]]
            found[name] = self.jobs[name][2] + max(later, default=0.0)
        return found

    def run(self):
        """Run every job; return the results and the errors, each by job name."""
        chains = self.chains()
        waiting = dict(self.jobs)
        results, errors = {}, {}
        condition = threading.Condition()

        def worker():
            while True:
                with condition:
                    while True:
                        if not waiting:
                            return
                        ready = [name for name, job in waiting.items()
                                 if all(need in results or need in errors for need in job[1])]
                        if ready:
                            break
                        condition.wait()
                    name = max(ready, key=lambda job: chains[job])
                    action, after, _ = waiting.pop(name)
                    failed = [need for need in after if need in errors]
                try:
                    if failed:
                        raise BenchError(f"not run, {', '.join(failed)} failed")
                    outcome, problem = action(results), None
                except Exception as exc:  # noqa: BLE001
                    outcome, problem = None, exc
                with condition:
                    if problem is None:
                        results[name] = outcome
                    else:
                        errors[name] = problem
                    condition.notify_all()

        threads = [threading.Thread(target=worker) for _ in range(self.workers)]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        return results, errors


# Oscillator sweep, one band a run

def sweep_summary(points):
    """Band ends, gains, steps and overlaps from the swept points, as benches/vco.sp prints them.

    A band's f_b figures are those of the points it holds, so a sweep without the middle point
    prints no f_b*_0v9_mhz.
    """
    bands = sorted(points)
    if bands != list(range(BANDS)):
        raise BenchError(f"oscillator sweep holds bands {bands}, not 0 to {BANDS - 1}")
    low = {k: points[k]["0v4"] for k in bands}
    near_low = {k: points[k]["0v5"] for k in bands}
    near_high = {k: points[k]["1v3"] for k in bands}
    high = {k: points[k]["1v4"] for k in bands}
    found = {}
    for k in bands:
        found[f"f_lo_b{k}_mhz"] = low[k]
        found[f"f_hi_b{k}_mhz"] = high[k]
        found[f"kvco_b{k}_mhz_per_v"] = high[k] - low[k]
        found[f"tune_b{k}_pct"] = (high[k] / low[k] - 1) * 100
        for label in SWEEP_POINTS:
            if label in points[k]:
                found[f"f_b{k}_{label}_mhz"] = points[k][label]
        found[f"kvco_lo_b{k}_mhz_per_v"] = (near_low[k] - low[k]) / SWEEP_NEAR_V
        found[f"kvco_hi_b{k}_mhz_per_v"] = (high[k] - near_high[k]) / SWEEP_NEAR_V

    # gain range over the bands that reach into 800 to 1,066.67 MHz
    used = [k for k in bands if high[k] >= USED_FROM_MHZ and low[k] <= TARGET_MHZ]
    gains = [found[f"kvco_{end}_b{k}_mhz_per_v"] for k in used for end in ("lo", "hi")]
    found["kvco_used_min_mhz_per_v"] = min(gains + [1e6])
    found["kvco_used_max_mhz_per_v"] = max(gains + [0.0])

    overlaps, steps = [], []
    for k in bands[:-1]:
        overlaps.append((high[k] - low[k + 1]) / low[k + 1] * 100)
        steps.append((low[k + 1] / low[k] - 1) * 100)
        found[f"overlap_b{k}_pct"] = overlaps[-1]
        found[f"step_b{k}_pct"] = steps[-1]
    found["f_lo_mhz"] = min(low.values())
    found["f_hi_mhz"] = max(high.values())
    found["overlap_pct"] = min(overlaps)
    found["step_max_pct"] = max(steps)
    found["tune_min_pct"] = min(found[f"tune_b{k}_pct"] for k in bands)
    return found


def lock_band(points, target_mhz=TARGET_MHZ):
    """Band whose straight line reaches the target nearest mid-range, first band on a tie."""
    best, distance = None, 10.0
    for k in sorted(points):
        low, high = points[k]["0v4"], points[k]["1v4"]
        if low <= target_mhz <= high:
            estimate = SWEEP_LOW_V + (target_mhz - low) / (high - low)
            if abs(estimate - SWEEP_MIDDLE_V) < distance:
                best, distance = k, abs(estimate - SWEEP_MIDDLE_V)
    if best is None:
        raise BenchError(f"no band reaches {target_mhz} MHz")
    return best


def band_points(found, band, labels=SWEEP_POINTS):
    names = {label: f"f_b{band}_{label}_mhz" for label in labels}
    missing = [name for name in names.values() if name not in found]
    if missing:
        raise BenchError(f"oscillator band {band} printed no {', '.join(missing)}")
    return {label: found[name] for label, name in names.items()}


def charge_gain(parts):
    """Charge per event at speed, from the pump's charge run at 0.9 V."""
    if CHARGE_GAIN_VCTL not in parts:
        raise BenchError(f"pump charge run at {CHARGE_GAIN_VCTL} V is missing")
    if "cp_charge_gain_ua" not in parts[CHARGE_GAIN_VCTL]:
        raise BenchError(f"pump charge run at {CHARGE_GAIN_VCTL} V printed no cp_charge_gain_ua")
    return {"cp_charge_gain_ua": parts[CHARGE_GAIN_VCTL]["cp_charge_gain_ua"]}


def charge_summary(parts):
    """Worst deviation, vbuf error and start of the pump's charge runs, and the gain at 0.9 V."""
    names = ("cp_charge_dev_pct", "cp_charge_gain_ua", "cp_vbuf_err_mv", "cp_vbuf_start_mv")
    for vctl, found in parts.items():
        missing = [name for name in names if name not in found]
        if missing:
            raise BenchError(f"pump charge run at {vctl} V printed no {', '.join(missing)}")
    if 0.9 not in parts:
        raise BenchError("pump charge run at 0.9 V is missing")
    return {"cp_charge_dev_pct": max(found["cp_charge_dev_pct"] for found in parts.values()),
            "cp_charge_gain_ua": parts[0.9]["cp_charge_gain_ua"],
            "cp_vbuf_err_mv": max(found["cp_vbuf_err_mv"] for found in parts.values()),
            "cp_vbuf_start_mv": max(found["cp_vbuf_start_mv"] for found in parts.values())}


# Oscillator step and kicks

def rising_edges(path, vector="v(ck)", names=None):
    t, vectors = measure.load_wrdata(path, names=names)
    wave = vectors[vector]
    level = 0.5 * (wave[len(wave) // 2:].max() + wave[len(wave) // 2:].min())
    return measure.crossings(t, wave, level), t, vectors


def step_figures(folder):
    flat, _, _ = rising_edges(folder / "vco_step_flat.txt")
    stepped, _, _ = rising_edges(folder / "vco_step_step.txt")
    tau, prompt, gain = noise.lag_from_step(flat, stepped, STEP_AT_S, STEP_V)
    return {"vco_tau_ps": tau * 1e12, "vco_prompt_share": prompt,
            "vco_step_kvco_mhz_per_v": gain / 1e6}


def node_vector(node, instance="xvco"):
    """wrdata vector of a node of the vco (or bias) subcircuit in the kick bench."""
    ports = {"xvco": {"vdd": "v(vddosc)", "ibias": "v(ibvco)", "vctl": "v(vctl)"},
             "xbias": {"vdd": "v(vdd)", "ib_vco": "v(ibvco)"}}[instance]
    if node in ("vss", "0"):
        return None
    if node == "vdd" and instance == "xbias":
        return "supply"
    return ports.get(node, f"v({instance}.{node})")


def noise_devices():
    """Ring, mirror, steering and bias feed devices whose noise the estimate takes, and the
    passives on the mirror gate and in the feed loop, from the netlist that signoff composed."""
    _, netlist = signoff_files()
    devices = noise.subckt_devices(netlist, "vco")
    ring = [d for d in devices if d[1] == "a1"]
    mirror = [d for d in devices if d[2] == "ibias"]
    steering = [d for d in devices if d[1] == "vring" and d[2] != "ibias" and d not in ring]

    # take the whole Vgs/R loop behind the bias output, because it holds the output's gate and
    # source and so suppresses the output device's own noise
    bias = noise.subckt_devices(netlist, "bias")
    outputs = [d for d in bias if d[1] == "ib_vco"]
    if len(outputs) != 1:
        raise noise.NoiseError("the bias block has no single output device on ib_vco")
    loop_nets = set(outputs[0][2:4]) - {"vdd", "vss"}
    feed = [d for d in bias if set(d[1:4]) & loop_nets]
    passives = {"xvco": [e for e in noise.subckt_passives(netlist, "vco") if "ibias" in e[1]],
                "xbias": [e for e in noise.subckt_passives(netlist, "bias") if set(e[1]) & loop_nets]}
    return ring, mirror, steering, feed, passives


def kick_deck(text, vectors):
    """The kick bench with the plain run saving and writing v(ck) and the given vectors."""
    listed = " ".join(sorted(set(vectors) - {"v(ck)"}))
    lines = text.splitlines()
    for marker in (".save v(ck)", "wrdata vco_isf_flat.txt v(ck)"):
        if not any(line.startswith(marker) for line in lines):
            raise BenchError(f"benches/vco_isf.sp has no line '{marker}'")
        lines = [f"{marker} {listed}" if line.startswith(marker) else line for line in lines]
    lines[0] += ", nodes listed by scripts/bench_model.py"
    return "\n".join(lines) + "\n"


def run_kicks(corner, folder, params):
    """Run the kick bench, recording every node that the noise copies are biased from."""
    ring, mirror, steering, feed, passives = noise_devices()
    vectors = {"v(ck)", "v(xvco.a1)", "v(vddosc)"}
    for device in ring + mirror + steering:
        vectors |= {node_vector(node) for node in device[1:5]}
    for device in feed:
        vectors |= {node_vector(node, "xbias") for node in device[1:5]}
    for instance, elements in passives.items():
        vectors |= {node_vector(node, instance) for element in elements for node in element[1]}
    vectors -= {None, "supply"}
    deck = folder / "vco_isf" / "vco_isf.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(kick_deck((ROOT / "benches" / "vco_isf.sp").read_text(), vectors))
    print(f"model: vco_isf at {corner}", file=sys.stderr, flush=True)
    found, _ = run(deck, corner, folder / "vco_isf", params=params)
    return found


def kick_analysis(folder, period_s):
    flat, t, vectors = rising_edges(folder / "vco_isf_flat.txt")
    kicked, _, _ = rising_edges(folder / "vco_isf_kick.txt")
    offset, _, _ = rising_edges(folder / "vco_isf_ring.txt")
    a1 = vectors["v(xvco.a1)"]
    level = 0.5 * (a1[len(a1) // 2:].max() + a1[len(a1) // 2:].min())
    a1_rises = measure.crossings(t, a1, level)

    spacing = period_s * KICK_SPACING
    kicks = [KICK_AT_S + k * spacing for k in range(KICKS)]
    if t[-1] < kicks[-1] + spacing * 0.9:
        raise BenchError(f"kick run ends at {t[-1] * 1e9:.1f} ns, before kick {KICKS} settles")
    phases, sensitivity = noise.kick_sensitivity(flat, kicked, kicks, a1_rises, KICK_CHARGE_C)
    supply_rate = noise.supply_sensitivity(flat, offset, RING_CURRENT_A)
    return phases, sensitivity, supply_rate, t, vectors, a1_rises


def bias_points(t, vectors, a1_rises, nodes, instance="xvco"):
    """Node voltages at PHASES points of one late cycle of a1, and their cycle means."""
    start, stop = a1_rises[-3], a1_rises[-2]
    times = start + (stop - start) * np.arange(PHASES) / PHASES
    cycle = (t >= start) & (t < stop)
    points = [dict() for _ in range(PHASES)]
    means = {}
    for node in nodes:
        name = node_vector(node, instance)
        if name is None:
            values, mean = np.zeros(PHASES), 0.0
        elif name == "supply":
            values, mean = np.full(PHASES, vectors["v(vddosc)"][-1]), float(vectors["v(vddosc)"][-1])
        else:
            values, mean = np.interp(times, t, vectors[name]), float(np.mean(vectors[name][cycle]))
        for k in range(PHASES):
            points[k][node] = float(values[k])
        means[node] = mean
    return points, means


def oscillator_noise(corner, folder, kicks):
    """Ring and supply noise from the kicks and from .noise at the cycle's bias points."""
    phases, sensitivity, supply_rate, t, vectors, a1_rises = kicks
    ring, mirror, steering, feed, passives = noise_devices()
    sources = [d for d in mirror if d[1] == "vring"]
    outputs = [d for d in feed if d[1] == "ib_vco"]
    if not ring or len(sources) != 1 or len(outputs) != 1:
        raise noise.NoiseError("ring node a1, the vring source or the bias output device "
                               "not found in the vco and bias subcircuits")
    nodes = {node for d in ring + mirror + steering for node in d[1:5]}
    nodes |= {node for element in passives["xvco"] for node in element[1]}
    points, means = bias_points(t, vectors, a1_rises, nodes)
    feed_nodes = {node for d in feed for node in d[1:5]}
    feed_nodes |= {node for element in passives["xbias"] for node in element[1]}
    _, feed_means = bias_points(t, vectors, a1_rises, feed_nodes, "xbias")

    # copy the ring devices at each phase and the rest at the cycle mean
    # The mirror keeps its shared gate net with its capacitors, so that they filter the
    # reference's noise before it reaches vring as in the oscillator. The feed loop keeps its
    # own nets and finds its operating point in the noise deck.
    mirror_nets = {"ibias": "mirror_gate"}
    feed_nets = {"ib_vco": "mirror_gate"}
    feed_nets.update({net: f"feed_{net}" for net in set(outputs[0][2:4]) - {"vdd", "vss"}})
    copies = {}
    for k in range(PHASES):
        for device in ring:
            copies[f"p{k}_{device[0]}"] = (device, points[k])
    for device in steering:
        copies[f"dc_{device[0]}"] = (device, means)
    for device in mirror:
        copies[f"dc_{device[0]}"] = (device, dict(means, **mirror_nets))
    for device in feed:
        copies[f"feed_{device[0]}"] = (device, dict(feed_means, **feed_nets))
    elements = {f"dc_{e[0]}": (e, dict(means, **mirror_nets)) for e in passives["xvco"]}
    elements.update({f"feed_{e[0]}": (e, dict(feed_means, **feed_nets)) for e in passives["xbias"]})
    sensed = [label for label in copies if label.startswith("p")]
    sensed += [f"dc_{d[0]}" for d in steering + sources]

    deck_folder = folder / "noise_vco"
    deck_folder.mkdir(parents=True, exist_ok=True)
    deck = deck_folder / "noise_vco.sp"
    deck.write_text(noise.noise_deck(copies, sensed, NOISE_POINTS,
                                     "oscillator device noise at the cycle's bias points",
                                     passives=elements, per_decade=NOISE_PER_DECADE))
    print(f"model: noise_vco at {corner}, {len(copies)} device copies, {len(elements)} passives",
          file=sys.stderr, flush=True)
    found, _ = run(deck, corner, deck_folder)
    spectra = noise.read_spectra(found, sensed, NOISE_POINTS, NOISE_PER_DECADE)

    ring_spectra = {d[0]: [spectra[f"p{k}_{d[0]}"].white_and_flicker() for k in range(PHASES)]
                    for d in ring}
    supply_spectra = [spectra[f"dc_{d[0]}"] for d in steering + sources]
    result = noise.ring_noise(phases, sensitivity, ring_spectra, RING_NODES, supply_rate,
                              supply_spectra)
    extra = {"isf_kicks": len(phases), "isf_peak_ps_per_fc": float(np.max(np.abs(sensitivity))) * 1e-3,
             "isf_mean_ps_per_fc": float(np.mean(sensitivity)) * 1e-3,
             "vring_rate_ppm_per_ua": supply_rate * 1e-6 * 1e6}
    for name, value in result.parts.items():
        extra[f"vco_{name}"] = value
    return result, extra


def spectrum_of(figures, prefix, scale=1.0):
    values = []
    for k in range(len(NOISE_GRID_HZ)):
        name = f"{prefix}_{k}"
        if name not in figures:
            raise FigureError(f"bench figure {name} is missing")
        values.append(figures[name] ** 2 * scale)
    return noise.Spectrum(NOISE_GRID_HZ, values)


# Model

def fitted_blocks(figures, corner, loop_only=False):
    blocks = from_figures(figures, corner, loop_only)
    blocks.vdd_v = float(os.environ.get("SIGNOFF_VDD") or corners()[corner]["vdd"])
    return blocks


def windows_form():
    """Channels and windows of the model's cancellation and spur runs, from MODEL_WINDOWS."""
    from model.timedomain import FORMS
    name = os.environ.get("MODEL_WINDOWS", "ci").strip()
    if name not in FORMS:
        raise BenchError(f"MODEL_WINDOWS is {name!r}, not one of {', '.join(sorted(FORMS))}")
    return FORMS[name]


def timedomain_figures(figures, corner, folder, form):
    """Time-domain figures of the model with the RTL, which need the block figures only."""
    from model.timedomain import run_all
    return run_all(fitted_blocks(figures, corner), folder / "timedomain", form)


def quantization(blocks, timedomain, failures, found):
    """Quantization jitter at the output from the time-domain runs, with the own EF1 residue
    kept for its density and as a check."""
    if isinstance(timedomain, Exception):
        failures.append(f"timedomain: {type(timedomain).__name__}: {timedomain}")
    else:
        timedomain, missed = timedomain
        found.update(timedomain)
        failures.extend(f"timedomain: {miss}" for miss in missed)
        if "lock_time_x0_933_us" not in timedomain:
            failures.append("timedomain: x from 0 at 933.33 MHz did not settle, so "
                            "lock_time_x0_933_us is not measured")
    return noise.ef1_residue(blocks, OUTPUT_N)


def sweep_blocks(figures, corner):
    """Blocks for the loop sweep alone, fitted without the detector, divider and bias benches.

    The fit falls back on the band's mean gain and the static pump current where the gains at
    the band ends or the charge at speed are missing, which the short form must measure.
    """
    needed = ["cp_charge_gain_ua"] + [f"kvco_{end}_b{band}_mhz_per_v" for band in range(BANDS)
                                      for end in ("lo", "hi")]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise FigureError(f"bench figures {', '.join(missing)} are missing")
    return fitted_blocks(figures, corner, loop_only=True)


def loop_figures(blocks, corner):
    """Pump code per band, and the loop sweep with the codes as reset.

    The sweep holds the reset codes at every corner, because the chip keeps one table.
    """
    found = {}
    for band, code in enumerate(zloop.icp_table(blocks)):
        found[f"icp_b{band}"] = code
    table = list(zloop.ICP_RESET)
    print(f"model: loop sweep at {corner}, ICP {table}", file=sys.stderr, flush=True)
    found.update(zloop.figures(blocks, table))
    ends = [(band, f) for band in range(BANDS) if zloop.band_ends(blocks, band)
            for f in zloop.band_ends(blocks, band)]
    ratios = [zloop.loop_gain_ratio(blocks, band, table[band], f) for band, f in ends]
    found["gain_ratio_min"], found["gain_ratio_max"] = min(ratios), max(ratios)
    return found


def model_figures(figures, corner, timedomain, failures, oscillator, kick_extra, folder):
    blocks = fitted_blocks(figures, corner)

    # loop sweep and phase step
    found = loop_figures(blocks, corner)
    table = list(zloop.ICP_RESET)
    band = int(figures["lock_band"])
    step = zloop.step_response(blocks, band, table[band], OUTPUT_N, STEP_TEST_S, 40)
    found["step_overshoot_pct"] = max(step) / STEP_TEST_S * 100

    # jitter by source at 1,066.67 MHz
    pump = spectrum_of(figures, "noise_cp", blocks.icp_a[table[band]] / blocks.icp_a[PUMP_CODE_MEASURED])
    resistor = spectrum_of(figures, "noise_lf")
    samples = quantization(blocks, timedomain, failures, found)
    result, frequency, densities = noise.jitter(blocks, band, table[band], OUTPUT_N, oscillator,
                                                pump, resistor, samples)
    for name, value in result.pop("edge_jitter_fs").items():
        found[f"edge_{name}_fs"] = value

    # Take the quantization part from the model with the RTL where it ran, else from EF1 alone
    result["rj_qn_ef1_ps"] = result["rj_qn_ps"]
    origin = "ef1"
    if "qn_on_ps" in found:
        result["rj_qn_ps"] = found["qn_on_ps"]
        origin = "timedomain"
    parts = ("rj_vco_ps", "rj_cp_ps", "rj_other_ps", "rj_qn_ps")
    result["rj_ps"] = math.sqrt(sum(result[name] ** 2 for name in parts))
    print(f"model: rj_ps {result['rj_ps']:.2f} at {corner} is an estimate from .noise and "
          f"impulse sensitivity, quantization from {origin}", file=sys.stderr, flush=True)
    found.update(result)
    found.update(kick_extra)
    np.savez(folder / "jitter.npz", frequency_hz=frequency, corner=corner, origin=origin,
             **{f"density_{k}": v for k, v in densities.items()},
             **{k: v for k, v in result.items()})
    return found


def add_oscillator(schedule, corner, folder, short=False):
    """Sweep each band in its own run, then find the lock point in the band that the sweep picks.

    The short form leaves out each band's middle point and the drift runs at the lock point,
    which the loop fit and the step run never read.
    """
    bands = [f"vco_b{band}" for band in range(BANDS)]
    labels = SHORT_POINTS if short else SWEEP_POINTS
    extra = {"sweep_middle": 0} if short else {}
    for band, name in enumerate(bands):
        schedule.add(name, lambda done, band=band, name=name: run_deck(
            "vco", corner, folder, dict({"sweep_band": band}, **extra), name),
            seconds=SECONDS["vco_band"])

    def lock(done):
        points = swept(done, labels)
        band = lock_band(points)
        params = {"sweep_band": BANDS, "lock_band": band, "lock_flo": points[band]["0v4"],
                  "lock_fhi": points[band]["1v4"]}
        if short:
            params["lock_drift"] = 0
        return run_deck("vco", corner, folder, params, "vco_lock")

    schedule.add("vco_lock", lock, bands, SECONDS["vco_lock"])
    return bands


def swept(done, labels=SWEEP_POINTS):
    return {band: band_points(done[f"vco_b{band}"], band, labels) for band in range(BANDS)}


def oscillator_figures(done):
    """Every figure that benches/vco.sp prints in one run, from the band runs and the lock run."""
    figures = {}
    for band in range(BANDS):
        figures.update(done[f"vco_b{band}"])
    figures.update(sweep_summary(swept(done)))
    figures.update(done["vco_lock"])
    return figures


def oscillator_step(corner, folder, lock):
    """The oscillator's response to a small vctl step at the lock point."""
    params = {"step_band": int(lock["lock_band"]), "step_vctl": f"{lock['vctl_lock_v']:.5f}",
              "step_dv": STEP_V}
    printed = run_deck("vco_step", corner, folder, params)
    return dict(printed, **step_figures(folder / "vco_step"))


def add_benches(schedule, corner, folder, short=False):
    """Block benches, with the oscillator swept one band a run and the pump one level a run.

    The short form takes only those that the loop sweep reads, with the pump's charge run at
    0.9 V alone.
    """
    bands = add_oscillator(schedule, corner, folder, short)
    schedule.add("vco_step", lambda done: oscillator_step(corner, folder, done["vco_lock"]),
                 ["vco_lock"], SECONDS["vco_step"])
    for vctl in [CHARGE_GAIN_VCTL] if short else CHARGE_VCTL:
        schedule.add(f"cp_charge_{vctl}", lambda done, vctl=vctl: run_deck(
            "cp_charge", corner, folder, {"charge_vctl": vctl}, f"cp_charge_{vctl}"),
            seconds=SECONDS["cp_charge"])
    decks = SHORT_DECKS if short else [name for name in DECKS + ["noise_cp", "noise_lf"]
                                       if name not in ("vco", "cp_charge")]
    for name in decks:
        schedule.add(name, lambda done, name=name: run_deck(name, corner, folder),
                     seconds=SECONDS[name])
    if short:
        return

    schedule.add("div", lambda done: run_divider(
        corner, folder, 1.2 * sweep_summary(swept(done))["f_hi_mhz"] * 1e6), bands, SECONDS["div"])

    def kicks(done):
        found = done["vco_lock"]
        return run_kicks(corner, folder, {"isf_band": int(found["lock_band"]),
                                          "isf_vctl": f"{found['vctl_lock_v']:.5f}",
                                          "isf_period": f"{1e-6 / found['f_lock_run_mhz']:.6e}",
                                          "isf_kicks": KICKS})

    schedule.add("vco_isf", kicks, ["vco_lock"], SECONDS["vco_isf"])

    def threshold(done):
        found = done["vco_lock"]
        return run_lock_threshold(corner, folder, zloop.ICP_RESET[int(found["lock_band"])],
                                  found["vctl_lock_v"])

    schedule.add("bbpd_lock", threshold, ["vco_lock"], SECONDS["bbpd_lock"])


def run_lock_threshold(corner, folder, code, vctl):
    """BBPD flip and PFD lock point at one pump code and control voltage."""
    printed = run_deck("bbpd_lock", corner, folder, {"lock_code": code, "lock_vctl": f"{vctl:.4f}"})
    missing = [name for name in LOCK_FIGURES if name not in printed]
    if missing:
        raise BenchError(f"bbpd_lock at code {code} printed no {', '.join(missing)}")
    return printed


def merged(done, errors, failures, short=False):
    """Figures in the order the benches print them, with each failed job listed once."""
    levels = [CHARGE_GAIN_VCTL] if short else CHARGE_VCTL
    labels = SHORT_POINTS if short else SWEEP_POINTS
    figures = {}
    order = ([f"vco_b{band}" for band in range(BANDS)] + ["vco_lock", "dtc_static"] + DECKS[1:]
             + ["bbpd_lock", "div", "vco_step", "vco_isf", "noise_cp", "noise_lf"])
    for name in order:
        if name == "vco_lock" and all(f"vco_b{band}" in done for band in range(BANDS)):
            try:
                figures.update(sweep_summary(swept(done, labels)))
            except BenchError as exc:
                failures.append(f"vco: {exc}")
        if name == "cp_charge":
            parts = {vctl: done[f"cp_charge_{vctl}"] for vctl in levels
                     if f"cp_charge_{vctl}" in done}
            if len(parts) == len(levels):
                try:
                    figures.update(charge_gain(parts) if short else charge_summary(parts))
                except BenchError as exc:
                    failures.append(f"cp_charge: {exc}")
            continue
        if name in done:
            figures.update(done[name])
    for name, exc in errors.items():
        failures.append(f"{name}: {exc}" if isinstance(exc, BenchError)
                        else f"{name}: {type(exc).__name__}: {exc}")
    return figures


def short_main(corner, folder):
    """Block benches that the loop sweep reads, the fit and the sweep, with no model runs."""
    failures = []
    schedule = Schedule(WORKERS)
    add_benches(schedule, corner, folder, short=True)
    done, errors = schedule.run()
    figures = merged(done, errors, failures, short=True)

    # fit the loop's blocks and sweep
    if failures:
        failures.append("loop sweep: not run, block figures are missing")
    else:
        try:
            figures.update(loop_figures(sweep_blocks(figures, corner), corner))
        except (FigureError, zloop.LoopError, ValueError) as exc:
            failures.append(f"loop sweep: {type(exc).__name__}: {exc}")
    return figures, failures


def whole_main(corner, folder, form=None):
    """Every block bench, the oscillator noise, the model's runs with the RTL and the model."""
    failures = []
    form = form or windows_form()

    # schedule the block benches, the time-domain runs and the oscillator noise
    schedule = Schedule(WORKERS)
    add_benches(schedule, corner, folder)
    blocks = [name for name in schedule.jobs if name not in ("vco_isf", "noise_cp", "noise_lf")]

    def timedomain(done):
        return timedomain_figures(merged(done, {}, []), corner, folder, form)

    def kicked(done):
        kicks = kick_analysis(folder / "vco_isf", 1e-6 / done["vco_lock"]["f_lock_run_mhz"])
        return oscillator_noise(corner, folder, kicks)

    schedule.add("timedomain", timedomain, blocks, SECONDS["timedomain"])
    schedule.add("noise_vco", kicked, ["vco_lock", "vco_isf"], SECONDS["noise_vco"])
    done, errors = schedule.run()

    # The time-domain runs fail into the model's list, as the model reads their figures
    timedomain_result = done.pop("timedomain", None)
    if "timedomain" in errors:
        timedomain_result = errors.pop("timedomain")
    oscillator, kick_extra = done.pop("noise_vco", (None, None))
    if "noise_vco" in errors:
        exc = errors.pop("noise_vco")
        failures.append(f"oscillator noise: {type(exc).__name__}: {exc}")
    figures = merged(done, errors, failures)

    # fit and run the model
    if oscillator is None or failures:
        failures.append("model: not run, block figures are missing")
    else:
        try:
            figures.update(model_figures(figures, corner, timedomain_result, failures,
                                         oscillator, kick_extra, folder))
        except (FigureError, zloop.LoopError, noise.NoiseError, ValueError) as exc:
            failures.append(f"model: {type(exc).__name__}: {exc}")
    return figures, failures


def main():
    parser = argparse.ArgumentParser(description="block figures and the model at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_27C_1v80"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--short", action="store_true",
                        help="only the block benches that the loop sweep reads, and the sweep")
    args = parser.parse_args()
    form = "short" if args.short else "model"
    folder = Path(args.out or ROOT / "build" / form / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if args.short:
        print(f"model: short form at {args.corner}, {WORKERS} workers", file=sys.stderr, flush=True)
        figures, failures = short_main(args.corner, folder)
    else:
        # Refuse a garbled MODEL_WINDOWS before any bench runs
        try:
            windows = windows_form()
        except BenchError as exc:
            print(f"FAILED model: {exc}")
            return 1
        print(f"model: whole form at {args.corner}, {WORKERS} workers, {windows.name} windows",
              file=sys.stderr, flush=True)
        figures, failures = whole_main(args.corner, folder, windows)

    for name in sorted(figures):
        print(f"{name} = {figures[name]:.6g}")
    print(f"cpu_minutes = {cpu_minutes():.6g}")
    for failure in failures:
        print(f"FAILED {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
