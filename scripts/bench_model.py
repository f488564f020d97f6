#!/usr/bin/env python3
"""Block benches and the z-domain model at one corner."""

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from spice_run import ROOT, BenchError, corners, run  # noqa: E402

sys.path.insert(0, str(ROOT))
from model import loop as zloop  # noqa: E402
from model import noise  # noqa: E402
from model.blocks import BANDS, FigureError, from_figures  # noqa: E402

DECKS = ["vco", "dtc", "bbpd", "pfd", "cp", "cp_charge", "lf", "bias"]
WORKERS = int(os.environ.get("MODEL_WORKERS", "3"))

# oscillator step and kicks, as set in benches/vco_step.sp and benches/vco_isf.sp
STEP_V = 0.01
STEP_AT_S = 80e-9
KICK_CHARGE_C = 2e-15
KICK_AT_S = 80e-9 + 7.5e-12
KICK_SPACING = 8 + 1 / 30
RING_CURRENT_A = 5e-6
RING_NODES = 6

# ring device noise
PHASES = 16
NOISE_POINTS = (1e4, 1e8)
NOISE_GRID_HZ = [1e4 * 10 ** (k / 2) for k in range(9)]
PUMP_CODE_MEASURED = 7

OUTPUT_N = 32 / 3
STEP_TEST_S = 250e-12


def run_deck(name, corner, folder, params=None):
    print(f"model: {name} at {corner}", file=sys.stderr, flush=True)
    found, _ = run(ROOT / "benches" / f"{name}.sp", corner, folder / name, params=params)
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
    """Ring, mirror, steering and bias feed devices whose noise the estimate takes."""
    devices = noise.subckt_devices(ROOT / "spice" / "vco.sp", "vco")
    ring = [d for d in devices if d[1] == "a1"]
    mirror = [d for d in devices if d[2] == "ibias"]
    steering = [d for d in devices if d[1] == "vring" and d[2] != "ibias" and d not in ring]
    feed = [d for d in noise.subckt_devices(ROOT / "spice" / "bias.sp", "bias") if d[1] == "ib_vco"]
    return ring, mirror, steering, feed


def run_kicks(corner, folder, params):
    """Run the kick bench, recording every node that the noise copies are biased from."""
    ring, mirror, steering, feed = noise_devices()
    vectors = {"v(ck)", "v(xvco.a1)", "v(vddosc)"}
    for device in ring + mirror + steering:
        vectors |= {node_vector(node) for node in device[1:5]}
    for device in feed:
        vectors |= {node_vector(node, "xbias") for node in device[1:5]}
    vectors -= {None, "supply"}
    text = (ROOT / "benches" / "vco_isf.sp").read_text()
    marker = "wrdata vco_isf_flat.txt v(ck)"
    if marker not in text:
        raise BenchError("benches/vco_isf.sp has no plain-run wrdata line")
    lines = [f"wrdata vco_isf_flat.txt v(ck) {' '.join(sorted(vectors - {'v(ck)'}))}"
             if line.startswith(marker) else line for line in text.splitlines()]
    lines[0] += ", nodes listed by scripts/bench_model.py"
    deck = folder / "vco_isf" / "vco_isf.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text("\n".join(lines) + "\n")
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
    kicks = [KICK_AT_S + k * spacing for k in range(int((t[-1] - KICK_AT_S) / spacing))]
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
    ring, mirror, steering, feed = noise_devices()
    sources = [d for d in mirror if d[1] == "vring"]
    if not ring or len(sources) != 1 or len(feed) != 1:
        raise noise.NoiseError("ring node a1, the vring source or the bias output device "
                               "not found in spice/vco.sp and spice/bias.sp")
    nodes = {node for d in ring + mirror + steering for node in d[1:5]}
    points, means = bias_points(t, vectors, a1_rises, nodes)
    _, feed_means = bias_points(t, vectors, a1_rises, set(feed[0][1:5]), "xbias")

    # copy the ring devices at each phase and the rest at the cycle mean
    # The mirror keeps its shared gate net, so that its gate capacitance filters the
    # reference's noise before it reaches vring as in the oscillator.
    copies = {}
    for k in range(PHASES):
        for device in ring:
            copies[f"p{k}_{device[0]}"] = (device, points[k])
    for device in steering:
        copies[f"dc_{device[0]}"] = (device, means)
    for device in mirror:
        copies[f"dc_{device[0]}"] = (device, dict(means, ibias="mirror_gate"))
    copies["bias_feed"] = (feed[0], dict(feed_means, ib_vco="mirror_gate"))
    sensed = [label for label in copies if label.startswith("p")]
    sensed += [f"dc_{d[0]}" for d in steering + sources]

    deck_folder = folder / "noise_vco"
    deck_folder.mkdir(parents=True, exist_ok=True)
    deck = deck_folder / "noise_vco.sp"
    deck.write_text(noise.noise_deck(copies, sensed, NOISE_POINTS,
                                     "oscillator device noise at the cycle's bias points"))
    print(f"model: noise_vco at {corner}, {len(copies)} device copies", file=sys.stderr, flush=True)
    found, _ = run(deck, corner, deck_folder)
    spectra = noise.read_spectra(found, sensed, NOISE_POINTS)

    ring_spectra = {d[0]: [spectra[f"p{k}_{d[0]}"].white_and_flicker() for k in range(PHASES)]
                    for d in ring}
    supply_spectra = [spectra[f"dc_{d[0]}"].white_and_flicker() for d in steering + sources]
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

def quantization(blocks, folder, failures, found):
    """Quantization jitter at the output from the time-domain runs, with the own EF1 residue
    kept for its density and as a check."""
    try:
        from model.timedomain import run_all
        found.update(run_all(blocks, folder / "timedomain"))
    except Exception as exc:  # noqa: BLE001
        failures.append(f"timedomain: {type(exc).__name__}: {exc}")
    return noise.ef1_residue(blocks, OUTPUT_N)


def model_figures(figures, corner, folder, failures, oscillator, kick_extra):
    blocks = from_figures(figures, corner)
    blocks.vdd_v = float(os.environ.get("SIGNOFF_VDD") or corners()[corner]["vdd"])
    found = {}

    # pump code per band, loop sweep with the codes as reset, and phase step
    # The sweep holds the reset codes at every corner, because the chip keeps one table.
    for band, code in enumerate(zloop.icp_table(blocks)):
        found[f"icp_b{band}"] = code
    table = list(zloop.ICP_RESET)
    print(f"model: loop sweep at {corner}, ICP {table}", file=sys.stderr, flush=True)
    found.update(zloop.figures(blocks, table))
    ends = [(band, f) for band in range(BANDS) if zloop.band_ends(blocks, band)
            for f in zloop.band_ends(blocks, band)]
    ratios = [zloop.loop_gain_ratio(blocks, band, table[band], f) for band, f in ends]
    found["gain_ratio_min"], found["gain_ratio_max"] = min(ratios), max(ratios)
    band = int(figures["lock_band"])
    step = zloop.step_response(blocks, band, table[band], OUTPUT_N, STEP_TEST_S, 40)
    found["step_overshoot_pct"] = max(step) / STEP_TEST_S * 100

    # jitter by source at 1,066.67 MHz
    pump = spectrum_of(figures, "noise_cp", blocks.icp_a[table[band]] / blocks.icp_a[PUMP_CODE_MEASURED])
    resistor = spectrum_of(figures, "noise_lf")
    samples = quantization(blocks, folder, failures, found)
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


def main():
    parser = argparse.ArgumentParser(description="block figures and the model at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_27C_1v80"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    folder = Path(args.out or ROOT / "build" / "model" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    failures = []

    # run the block benches
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {name: pool.submit(run_deck, name, args.corner, folder) for name in DECKS}
        for name, job in jobs.items():
            try:
                figures.update(job.result())
            except BenchError as exc:
                failures.append(f"{name}: {exc}")

        # run the divider, oscillator step, kicks and noise benches that follow the oscillator
        later = {}
        if "f_hi_mhz" in figures:
            later["div"] = pool.submit(run_divider, args.corner, folder, 1.2 * figures["f_hi_mhz"] * 1e6)
        else:
            failures.append("div: not run, the oscillator bench gave no f_hi_mhz")
        lock = ("lock_band", "vctl_lock_v", "f_lock_run_mhz")
        if all(name in figures for name in lock):
            band, vctl = int(figures["lock_band"]), figures["vctl_lock_v"]
            period = 1e-6 / figures["f_lock_run_mhz"]
            later["vco_step"] = pool.submit(run_deck, "vco_step", args.corner, folder,
                                            {"step_band": band, "step_vctl": f"{vctl:.5f}",
                                             "step_dv": STEP_V})
            later["vco_isf"] = pool.submit(run_kicks, args.corner, folder,
                                           {"isf_band": band, "isf_vctl": f"{vctl:.5f}",
                                            "isf_period": f"{period:.6e}"})
        else:
            failures.append("vco_step, vco_isf: not run, the oscillator bench gave no lock point")
        for name in ("noise_cp", "noise_lf"):
            later[name] = pool.submit(run_deck, name, args.corner, folder)
        for name, job in later.items():
            try:
                figures.update(job.result())
            except BenchError as exc:
                failures.append(f"{name}: {exc}")

    # read the oscillator's lag, sensitivity and device noise
    oscillator = kick_extra = None
    try:
        if "vco_step" in later and not any(f.startswith("vco_step") for f in failures):
            figures.update(step_figures(folder / "vco_step"))
        if "vco_isf" in later and not any(f.startswith("vco_isf") for f in failures):
            kicks = kick_analysis(folder / "vco_isf", 1e-6 / figures["f_lock_run_mhz"])
            oscillator, kick_extra = oscillator_noise(args.corner, folder, kicks)
    except (BenchError, ValueError, KeyError, noise.NoiseError) as exc:
        failures.append(f"oscillator noise: {type(exc).__name__}: {exc}")

    # fit and run the model
    if oscillator is None or failures:
        failures.append("model: not run, block figures are missing")
    else:
        try:
            figures.update(model_figures(figures, args.corner, folder, failures, oscillator,
                                         kick_extra))
        except (FigureError, zloop.LoopError, noise.NoiseError, ValueError) as exc:
            failures.append(f"model: {type(exc).__name__}: {exc}")

    for name in sorted(figures):
        print(f"{name} = {figures[name]:.6g}")
    for failure in failures:
        print(f"FAILED {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
