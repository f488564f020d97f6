#!/usr/bin/env python3
"""Closed loop at one corner."""

import argparse
import dataclasses
import json
import math
import os
import re
import subprocess
import sys
import time
from fractions import Fraction
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from spice_run import ROOT, BenchError, corners, cpu_minutes, run, worker_count  # noqa: E402
from spice_run import figures as printed  # noqa: E402
import div_stimulus  # noqa: E402
import bench_model  # noqa: E402

BANDS = bench_model.BANDS
FREF = 100e6
STEP_TIME = 1.05e-6
STEP_PS = 250
STOP_TIME = 1.47e-6
RESET_FALL = 2e-9
RESET_RELEASE = 15e-9
LOCK_TOL = 100e-12
SETTLE_HOLD = 3
WINDOW = 50
SPUR_CYCLES = 40
STEP_CYCLES = 40
RESIDUE_CYCLES = 20
# Largest period in reference cycles of a fractional channel whose spur lines are measured
SPUR_PERIOD_MAX = 16
# Band where the oscillator's walk to the channel starts
WALK_START = 4
TRAN_CYCLES = 10
TRAN_OFFSET = 60e-12
VCTL_OFFSET = 0.020
START_ERROR = 300e-12
# Largest time step, the ring bench's 12 ps for the transistor ring and 50 ps for the stand-in
# The ring ran about 0.05 % slower at 20 ps than at the 12 ps with which the ring bench finds
# its lock point, and over the ten-cycle run that offset alone decided the correction's sign
# at ss. The stand-in integrates its phase from the control voltage, so its period does not
# depend on the step, and the edges that the transistor blocks see are placed by truncation
# control.
RING_STEP = 12e-12
SETTLE_STEP = 50e-12

DECK = ROOT / "benches" / "loop.sp"
# Logic's detector enable in a start run, inverted as bridged
OPEN_ENABLE = "v(a_pfd_en_logic)"
STANDIN = ROOT / "benches" / "standin"
BUILD_COSIM = ROOT / "scripts" / "build_cosim.sh"
PLACEMENT_RUNS = 4
PLACEMENT_TOL = 20e-12
# First reference start of the start runs, near where placement ended at 1,066.67 MHz in the
# settling and transistor runs of the three corners (10.7 to 12.8 ns, and 7.9 ns once)
# A start farther off moved the code changes against the ring by several ns, and with them the
# compared edge by up to 190 ps, which cost a start run or a repeated run.
REF_GUESS = 11e-9
# Reference cycles over which the settling run's end state is averaged, whole periods of every
# fractional pattern up to 4 cycles long
END_CYCLES = 12
# Reference cycles of the model's run, which locks within about 100 from its harness's start
MODEL_CYCLES = 400
# Model x trajectories over seeds, as long as the whole transistor run
X_SPREAD_CYCLES = round(STOP_TIME * FREF)
X_SPREAD_PARTS = 2
# Reference cycle of the phase step in the model's x runs, counted from where force falls
# The x-start run at tt raised pfd_en at 91.7 ns and stepped at 1,046 ns, and the model's pfd_en
# follows force by four fbd edges.
X_STEP_CYCLE = 100

# worker threads, and each job's CPU seconds at tt for the schedule's order
WORKERS = worker_count("LOOP_WORKERS", 3)
SECONDS = {"vco_channel": 130, "div": 20, "dtc": 57, "lf": 1, "bbpd": 17, "vco_step": 60,
           "cp": 5, "cp_charge": 40, "bbpd_lock": 40, "model_run": 30, "settle": 560, "tran_start": 215,
           "tran": 320}
# jobs whose figures the model comparison reads
MODEL_JOBS = ["vco_channel", "dtc", "div", "lf", "bbpd", "bbpd_lock", "cp_charge", "vco_step"]

LANDED_ICP = [7] * 8

# Logic boundary, in the order of the co-simulated vectors (MSB first)
CODES = ([f"n{i}" for i in range(3, -1, -1)] + [f"pa{i}" for i in range(5, -1, -1)]
         + [f"band{i}" for i in range(2, -1, -1)] + [f"icp{i}" for i in range(3, -1, -1)]
         + ["pfd_en", "force"])
DEBUG = [f"x{i}" for i in range(15, 7, -1)] + ["dtc_short", "lock", "lol", "cal_done", "dcc_en"]
WORD = [f"th{i}" for i in range(63, -1, -1)]
OUTPUTS = CODES + DEBUG + WORD
BRIDGED = CODES + WORD


class Channel:
    def __init__(self, nint, frac, dither):
        self.nint = nint
        self.frac = frac
        self.dither = dither
        self.frac_code = round(frac * 2 ** 20)
        self.fout = (nint + frac) * FREF


def pump_table():
    """Pump code of each band as the logic's registers reset, from the model's table."""
    sys.path.insert(0, str(ROOT))
    try:
        from model.loop import ICP_RESET  # noqa: E402
        table = [int(code) for code in ICP_RESET]
        if len(table) != 8 or not all(0 <= code < 16 for code in table):
            raise ValueError(f"not eight 4-bit codes: {ICP_RESET}")
    except Exception as exc:  # the table is another block's code, so any failure is reported
        stage(f"no pump code table from the model ({type(exc).__name__}: {exc}), "
              "so every band uses code 7")
        return list(LANDED_ICP)
    return table


def stage(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------- block runs and fits

def oscillator_channel(corner, folder, channel):
    """The ring's band, lock voltage and local gain at the channel, from the walk of the ring bench."""
    params = {"sweep_band": BANDS, "channel_band": WALK_START,
              "lock_mhz": f"{channel.fout / 1e6:.6f}"}
    found = bench_model.run_deck("vco", corner, folder, params, "vco_channel")
    names = ["lock_band", "lock_mhz", "vctl_lock_v", "kvco_mhz_per_v", "vco_power_mw",
             "vco_channel_runs"]
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"oscillator channel run printed no {', '.join(missing)}")
    band = int(found["lock_band"])
    for end in ("lo", "hi"):
        if f"f_{end}_b{band}_mhz" not in found:
            raise BenchError(f"oscillator channel run printed no f_{end}_b{band}_mhz")
    stage(f"oscillator at {channel.fout / 1e6:.2f} MHz: band {band} from "
          f"{found['vco_channel_runs']:.0f} ring runs")
    return found


def band_ratio(vco, band):
    """Frequency ratio of one band to the next, from the walk's ends of the band and a neighbour."""
    neighbour = band + 1 if band < BANDS - 1 else band - 1
    for end in ("lo", "hi"):
        names = (f"f_{end}_b{band}_mhz", f"f_{end}_b{neighbour}_mhz")
        if all(name in vco for name in names):
            ratio = (vco[names[1]] / vco[names[0]]) ** (1 / (neighbour - band))
            if not 1 < ratio < 2:
                raise BenchError(f"bands {band} and {neighbour} give a band ratio of {ratio:g}")
            return ratio
    raise BenchError(f"no end of band {neighbour} measured beside band {band}")


def oscillator_fit(vco, vdd):
    """Band, control voltage, gain and stand-in parameters from the ring's own lock point."""
    band = int(vco["lock_band"])
    return {"band": band, "vctl": vco["vctl_lock_v"], "kvco": vco["kvco_mhz_per_v"] * 1e6,
            "ratio": band_ratio(vco, band), "current": vco["vco_power_mw"] * 1e-3 / vdd}


def divider_delay(path, vdd, fin):
    """Median time from the ck edge that ends a count to the fb edge it makes."""
    t, wave = measure.load_wrdata(path, ["v(ck)", "v(fb)"])
    ck = measure.crossings(t, wave["v(ck)"], vdd / 2, "rise", 0.1 * vdd)
    fb = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise", 0.1 * vdd)
    fb = fb[fb > ck[0] + 2 / fin]
    if len(fb) < 5:
        raise BenchError(f"divider bench: {len(fb)} fb edges to fit the delay")

    # Keep the delay within one input period, since whole periods only shift the count
    last = ck[np.searchsorted(ck, fb, side="left") - 1]
    return float(np.median(fb - last))


def divider(corner, folder, channel, vdd):
    """Divider counting 9 at the loop's output frequency, with the delay that the stand-in takes.

    Bench model switches every modulus each period above the top band's frequency, so the
    divider bench's constant start run is enough here. Its delay is within 0.3 ps of the whole
    bench's at the three corners.
    """
    out = folder / "div"
    stage(f"divider at {channel.fout / 1e6:.2f} MHz, constant start run")
    div_stimulus.reference_edges(ROOT / "benches" / "div.sp", corner, channel.fout, out)
    found = printed((out / "run.log").read_text(errors="replace"))
    if "div_power_mw" not in found:
        raise BenchError("divider start run printed no div_power_mw")
    return {"div_power_mw": found["div_power_mw"],
            "div_delay_s": divider_delay(out / div_stimulus.EDGES_FILE, vdd, channel.fout)}


def pump_current(corner, folder, preset):
    """Pump current up and down at the band's code, at the lock voltage."""
    code = preset["icp_table"][preset["band"]]
    found = bench_model.run_deck("cp", corner, folder, {"pump_code": code,
                                                        "pump_vctl": f"{preset['vctl']:.4f}"},
                                 "cp_code")
    missing = [name for name in ("cp_code_iup_ua", "cp_code_idn_ua") if name not in found]
    if missing:
        raise BenchError(f"pump run at code {code} printed no {', '.join(missing)}")
    return found


def pump_charge(corner, folder, preset):
    """Charge per PFD event at speed at the band's code, at the lock voltage."""
    code = preset["icp_table"][preset["band"]]
    found = bench_model.run_deck("cp_charge", corner, folder,
                                 {"charge_code": code, "charge_vctl": f"{preset['vctl']:.4f}"},
                                 "cp_charge_code")
    if "cp_charge_gain_ua" not in found:
        raise BenchError(f"pump charge run at code {code} printed no cp_charge_gain_ua")
    return found


def add_block_benches(schedule, corner, folder, channel, vdd):
    """Add the block runs that the start and the model comparison need; return the fit's."""
    schedule.add("vco_channel", lambda done: oscillator_channel(corner, folder, channel),
                 seconds=SECONDS["vco_channel"])
    schedule.add("div", lambda done: divider(corner, folder, channel, vdd),
                 seconds=SECONDS["div"])
    for name in ("lf", "bbpd"):
        schedule.add(name, lambda done, name=name: bench_model.run_deck(name, corner, folder),
                     seconds=SECONDS[name])

    # Hold each converter code alone, since the preset and the model take only its static curve
    schedule.add("dtc", lambda done: bench_model.run_deck("dtc_static", corner, folder),
                 seconds=SECONDS["dtc"])

    # Measure the oscillator's lag at the lock point, which the model's step response takes
    schedule.add("vco_step", lambda done: bench_model.oscillator_step(corner, folder,
                                                                      done["vco_channel"]),
                 ["vco_channel"], SECONDS["vco_step"])
    return ["vco_channel", "div", "dtc"]


def lock_threshold(corner, folder, preset):
    """BBPD flip and PFD lock point at the band's pump code, at the lock voltage."""
    return bench_model.run_lock_threshold(corner, folder, preset["icp_table"][preset["band"]],
                                          preset["vctl"])


def add_pump_benches(schedule, corner, folder):
    """Add the pump's runs at the code and voltage that the fit gives."""
    schedule.add("cp", lambda done: pump_current(corner, folder, done["fit"]), ["fit"],
                 SECONDS["cp"])
    schedule.add("cp_charge", lambda done: pump_charge(corner, folder, done["fit"]), ["fit"],
                 SECONDS["cp_charge"])
    schedule.add("bbpd_lock", lambda done: lock_threshold(corner, folder, done["fit"]), ["fit"],
                 SECONDS["bbpd_lock"])


def fit_preset(done, channel, vdd, x_start, cancel):
    """Stand-in parameters, band, control voltage and x preset from the runs the start needs."""
    vco, dtc, div = done["vco_channel"], done["dtc"], done["div"]
    preset = oscillator_fit(vco, vdd)
    preset["fout"] = channel.fout
    preset["icp_table"] = pump_table()
    preset["tunit_ps"] = dtc["dtc_tunit_ps"]
    preset["x_opt"] = 1 / (channel.fout * 32 * dtc["dtc_tunit_ps"] * 1e-12)
    preset["x"] = x_start * preset["x_opt"] if cancel else 0.0
    preset["div_delay"] = div["div_delay_s"]
    preset["div_current"] = div["div_power_mw"] * 1e-3 / vdd
    preset["figures"] = dict(vco, **dtc, **div)
    stage(f"band {preset['band']}, vctl {preset['vctl']:.4f} V, "
          f"KVCO {preset['kvco'] / 1e6:.1f} MHz/V, band ratio {preset['ratio']:.4f}, "
          f"x_opt {preset['x_opt']:.4f}, x preset {preset['x']:.4f}, "
          f"icp {preset['icp_table'][preset['band']]}")
    return preset


def model_inputs(done, preset):
    """Figures of the one-band model, from this bench's own block runs."""
    figures = {}
    for name in MODEL_JOBS:
        figures.update(done[name])
    figures["icp_code"] = preset["icp_table"][preset["band"]]
    figures["vco_band_ratio"] = preset["ratio"]
    return figures


# ---------------------------------------------------------------- deck parts

def build_logic(folder, preset, channel, x, lms):
    """Build the co-simulated logic with this run's presets."""
    env = dict(os.environ, COSIM_DIR=str(folder), BAND=str(preset["band"]),
               ICP_TABLE=" ".join(str(code) for code in preset["icp_table"]), X=f"{x:.5f}",
               LMS_EN="1" if lms else "0",
               NINT=str(channel.nint), FRAC=str(channel.frac_code),
               FRAC_EN="1" if channel.frac_code else "0",
               DITHER_EN="1" if channel.dither else "0",
               REPORT=os.environ.get("LOOP_REPORT", "8"))
    proc = subprocess.run(["bash", str(BUILD_COSIM)], env=env,
                          capture_output=True, text=True)
    if proc.returncode != 0:
        raise BenchError(f"logic build failed: {proc.stdout[-1500:]}{proc.stderr[-500:]}")
    return folder / "isletclk_cosim.so"


def only_line(text, pattern, label):
    found = list(re.finditer(pattern, text, flags=re.MULTILINE))
    if len(found) != 1:
        raise BenchError(f"analog top: {len(found)} {label} lines, expected one")
    return found[0]


def write_top(folder, preset, settling):
    """Write the analog top that the loop deck includes, with stand-ins for the settling run."""
    top = ROOT / "spice" / "isletclk.sp"
    if not settling:
        (folder / "loop_top.sp").write_text(f"* analog top\n.include {top}\n")
        return
    text = top.read_text()

    # Put the divided oscillator in place of the oscillator and the divider
    # It carries the divider's count in its phase, so ck stays still and its 1 GHz edges no
    # longer set the time step.
    oscillator = only_line(text, r"^xvco((?:\s+\S+){9})\s+vco\s*$", "oscillator")
    divider = only_line(text, r"^xdiv((?:\s+\S+){8})\s+div\s*$", "divider")
    corrector = only_line(text, r"^xdcc\b.*\sdcc\s*$", "corrector")
    vctl, band2, band1, band0, ibias, ck, ckd, vdd, vss = oscillator.group(1).split()
    _, n3, n2, n1, n0, fb, _, _ = divider.group(1).split()
    standin = (f"xvco {vctl} {band2} {band1} {band0} {ibias} {ck} {ckd} {n3} {n2} {n1} {n0} {fb} "
               f"vco_phase {vdd} {vss} vco_div_standin vco_f_lock={preset['fout']:.6e} "
               f"vco_v_lock={preset['vctl']:.5f} vco_kvco={preset['kvco']:.5e} "
               f"vco_band_lock={preset['band']} vco_band_ratio={preset['ratio']:.5f} "
               f"vco_current={preset['current']:.5e} div_delay={preset['div_delay']:.4e} "
               f"div_current={preset['div_current']:.5e}")

    # Leave the corrector out of the settling run, keeping its input load on ckd
    # It lies outside the loop, and the stand-in holds ckd still. The transistor run keeps it.
    replaced = [(oscillator, standin),
                (divider, "* divider inside the oscillator stand-in"),
                (corrector, "cdcc_in ckd vss 3f $ corrector input, 1.65 um of gate at 0.15 um\n"
                            "rdcc_park clkout vss 1meg $ output held low")]
    for match, line in sorted(replaced, key=lambda item: item[0].start(), reverse=True):
        text = text[:match.start()] + line + text[match.end():]
    (folder / "loop_top.sp").write_text(
        f"* analog top, oscillator and divider as one stand-in\n"
        f".include {STANDIN / 'vco_div.sp'}\n{text}\n")


def reference_pwl(vdd, first, stop, step_time):
    """Reference clock from its first rising edge, with the phase step, as PWL points."""
    points = ["0 0"]
    period = 1 / FREF
    edge = 30e-12
    for k in range(int((stop - first) * FREF) + 2):
        rise = first + k * period
        if rise >= step_time:
            rise += STEP_PS * 1e-12
        fall = rise + period / 2
        points.append(f"{rise:.6e} 0 {rise + edge:.6e} {vdd}")
        points.append(f"{fall:.6e} {vdd} {fall + edge:.6e} 0")
    return " ".join(points)


def write_setup(path, vdd, preset, library, run_setup, settling):
    """Write the run-dependent part of the loop deck."""
    band = preset["band"]
    vctl = run_setup["vctl"]
    zero = run_setup.get("zero", vctl)

    # Start every code at its preset
    # The logic's outputs read 0 until its first evaluation, so without these the operating
    # point would be solved with every code at 1 (band 7, icp 15, D 64).
    codes = {"band": (band, 3), "icp": (preset["icp_table"][band], 4),
             "n": (run_setup["nint"], 4), "pa": (32, 6)}
    levels = [f"v({name}{bit})={vdd * ((value >> bit) & 1):.3f}"
              for name, (value, width) in codes.items() for bit in range(width)]
    levels += [f"v(th{bit})={vdd if bit < 32 else 0:.3f}" for bit in range(64)]
    levels += ["v(en)=0", "v(force)=0"]
    reference = reference_pwl(vdd, run_setup["ref_first"], run_setup["stop"],
                              run_setup["step_time"])
    lines = ["* run setup",
             f".csparam loop_stop={run_setup['stop']:.6e}",
             f".csparam loop_tmax={SETTLE_STEP if settling else RING_STEP:.3e}",
             f".csparam loop_standin={1 if settling else 0}",
             f".ic v(xtop.vctl)={vctl:.4f} v(xtop.xlf.zero)={zero:.4f}",
             *(".ic " + " ".join(levels[i:i + 8]) for i in range(0, len(levels), 8)),
             f"vref refsrc 0 pwl({reference})",
             f"vrst pre_rst_n 0 pwl(0 {vdd} {RESET_FALL:.3e} {vdd} {RESET_FALL + 50e-12:.3e} 0 "
             f"{RESET_RELEASE:.3e} 0 {RESET_RELEASE + 50e-12:.3e} {vdd})"]

    # Start the ring from one side
    # With the ring at its balance point ck sits mid-rail, and at ff the initial operating point
    # of ring and divider together then fails in gmin and source stepping. One side of the
    # first stage held high puts ck low, where the divider's dynamic nodes settle.
    if not settling:
        lines.append(f".ic v(xtop.xvco.a1)={0.6 * vdd:.3f} v(xtop.xvco.b1)=0")

    # Hold the detector off in a start run, and bridge the logic's enable to a node of its own
    bridged = [f"a_{name}" for name in BRIDGED]
    if run_setup.get("open"):
        bridged[BRIDGED.index("pfd_en")] = OPEN_ENABLE[2:-1]
        lines.append(f"vdetector_off a_pfd_en 0 {vdd}")
    lines.append(f".csparam loop_open={1 if run_setup.get('open') else 0}")

    # Bridge the logic
    lines.append("aadc [log_ref log_fbd log_sgn pre_rst_n] [d_ref d_fbd d_sgn d_rst_n] bridge_in")
    outputs = " ".join(f"q_{name}" for name in OUTPUTS)
    lines.append(f"alogic [d_ref d_fbd d_sgn d_rst_n] [{outputs}] logic_model")
    lines.append(f"adac [{' '.join(f'q_{name}' for name in BRIDGED)}] [{' '.join(bridged)}] "
                 "bridge_out")
    lines.append(f".model logic_model d_cosim(simulation=\"{library}\" delay=300p)")
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- runs

def simulate(folder, vdd, preset, library, run_setup, settling, label):
    """Run the loop deck once and return its waveforms' folder and log."""
    folder.mkdir(parents=True, exist_ok=True)
    write_top(folder, preset, settling)
    write_setup(folder / "loop_setup.sp", vdd, preset, library, run_setup, settling)
    stage(f"{label}, {run_setup['stop'] * 1e9:.0f} ns")
    _, log_text = run(DECK, None, folder)
    return log_text


def rising(t, wave, vdd):
    return measure.crossings(t, wave, vdd / 2, "rise", 0.1 * vdd)


def detector_enable(t, wave, vdd):
    """Rising edges of the detector enable after reset.

    The bridged codes read 0 until the logic's first evaluation, 300 ps into the run, so en
    pulses high once at the start, before any clock edge; that pulse is not counted. A start
    run holds the detector off, so there the logic's own enable is read, which the bridge
    carries inverted.
    """
    if OPEN_ENABLE in wave:
        edges = measure.crossings(t, wave[OPEN_ENABLE], vdd / 2, "fall", 0.1 * vdd)
    else:
        edges = rising(t, wave["v(en)"], vdd)
    return edges[edges > RESET_RELEASE]


def placement(folder, vdd, ref_first, start_error, label):
    """Reference start that puts refclk start_error ahead of the run's first compared fbd edge.

    The logic raises pfd_en once its modulator runs. The first fbd edge after that is the
    first compared edge. Returns the new reference start and that edge.
    """
    t, wave = measure.load_wrdata(folder / "loop_waves.txt")
    enable = detector_enable(t, wave, vdd)
    if len(enable) != 1:
        raise BenchError(f"{label}: pfd_en rose {len(enable)} times, expected once")
    edges = rising(t, wave["v(fbd)"], vdd)
    edges = edges[edges > enable[0] + 1e-9]
    if len(edges) == 0:
        raise BenchError(f"{label}: no fbd edge after pfd_en")
    compared = float(edges[0])

    # Allow for the reference buffer between the source and refclk
    # Its two kit inverters put refclk about 80 ps after the source edge, which had placed
    # every start that much later than aimed at.
    ref = rising(t, wave["v(refclk)"], vdd)
    if len(ref) < 2:
        raise BenchError(f"{label}: {len(ref)} refclk edges")
    sources = ref_first + np.round((ref - ref_first) * FREF) / FREF
    buffer_delay = float(np.median(ref - sources))
    first = window_start(compared - start_error - buffer_delay)
    stage(f"{label}: pfd_en at {enable[0] * 1e9:.1f} ns, first compared fbd edge at "
          f"{compared * 1e9:.2f} ns with the reference from {ref_first * 1e9:.3f} ns, "
          f"refclk {buffer_delay * 1e12:.0f} ps after its source")
    return first, compared


def start_runs(folder, vdd, preset, library, run_setup, settling, start_error, label,
               ref_first=None, confirm_in_run=False):
    """Short start runs that place the reference start_error ahead of the first compared edge.

    A start run holds the detector off, so that its own reference, which is still at the guess,
    pumps nothing before the compared edge. A reference edge between pfd_en and that edge had
    moved it by 173 ps at ff, and the ten-cycle run was then repeated.
    The runs repeat until the edge holds still. The sequencer runs on refclk, so moving the
    reference could move the modulator's start by a whole fbd edge. With confirm_in_run one
    start run is enough, and the run itself confirms the placement. Returns the reference start
    and the compared edge.
    """
    start = folder.parent / f"{folder.name}_start"
    ref_first = REF_GUESS if ref_first is None else ref_first
    for attempt in range(1, PLACEMENT_RUNS + 1):
        simulate(start, vdd, preset, library,
                 dict(run_setup, ref_first=ref_first, stop=RESET_RELEASE + 10.5 / FREF, open=True),
                 settling, f"start of the {label}, placement {attempt}")
        first, compared = placement(start, vdd, ref_first, start_error, f"start of the {label}")
        if confirm_in_run or abs(first - ref_first) < PLACEMENT_TOL:
            return first, compared
        ref_first = first
    raise BenchError(f"{label}: the first compared edge still moved after {PLACEMENT_RUNS} "
                     "start runs")


def confirmed_run(folder, vdd, preset, library, run_setup, settling, start_error, label, complete,
                  first, compared):
    """Run the deck from a placement, and again from its own where the compared edge moved.

    complete(setup, compared) fills in the run's stop and step.
    """
    for attempt in range(1, PLACEMENT_RUNS):
        setup = complete(dict(run_setup, ref_first=first), compared)
        log_text = simulate(folder, vdd, preset, library, setup, settling, label)
        held, compared = placement(folder, vdd, first, start_error, label)
        if abs(held - first) < PLACEMENT_TOL:
            return setup, log_text
        stage(f"{label}: the first compared edge moved by {(held - first) * 1e12:.0f} ps, so "
              "the run is repeated from its own placement")
        first = held
    raise BenchError(f"{label}: the first compared edge still moved after {PLACEMENT_RUNS} runs")


def placed_run(folder, vdd, preset, library, run_setup, settling, start_error, label, complete,
               confirm_in_run=False, ref_first=None):
    """Start runs, then the run itself from where they placed the reference."""
    first, compared = start_runs(folder, vdd, preset, library, run_setup, settling, start_error,
                                 label, ref_first, confirm_in_run)
    return confirmed_run(folder, vdd, preset, library, run_setup, settling, start_error, label,
                         complete, first, compared)


def window_start(first):
    """The same reference start moved by whole periods into the start runs' window."""
    return first - math.floor((first - RESET_FALL - 1e-9) * FREF) / FREF


def x_track(log_text):
    """fbd edge counts and x values that the logic printed."""
    found = re.findall(r"^\s*logic: edge=(\d+) x=(\d+)", log_text, re.MULTILINE)
    if len(found) < 2:
        raise BenchError(f"the logic printed x {len(found)} times, need 2 or more")
    edges, codes = zip(*((int(edge), int(code)) for edge, code in found))
    return np.array(edges), np.array(codes) / 2 ** 15


def with_step(fitted):
    """Blocks with the transistor run's phase step, so that the model's x meets it too."""
    fitted.ref_step_s = STEP_PS * 1e-12
    fitted.ref_step_cycles = X_STEP_CYCLE
    return fitted


def x_start_figures(log_text, corner, preset, channel, x_preset, folder):
    """Direction and rate of x from an x-start run, against the model's run from the same x."""
    edges, xs = x_track(log_text)
    rate = rate_per_kcycle(xs, edges)
    figures = {"x_rate_per_kcycle": rate,
               "x_toward_opt": 1 if (xs[-1] - xs[0]) * (preset["x_opt"] - xs[0]) > 0 else -1}
    sys.path.insert(0, str(ROOT))
    try:
        from model import blocks, timedomain  # noqa: E402
        fitted = with_step(blocks.at_lock_point(preset["figures"], corner))
        model = timedomain.x_trajectory(fitted, channel.fout, x_preset, int(edges[-1]) + 1,
                                        folder)
    except Exception as exc:  # the model is another block's code, so any failure is reported
        stage(f"no model x trajectory ({type(exc).__name__}: {exc})")
        return figures
    model = np.asarray(model)
    figures["x_rate_model_per_kcycle"] = rate_per_kcycle(model)
    figures["x_model_last"] = float(model[-1])
    return figures


def rate_per_kcycle(x, cycles=None):
    """Slope of the straight line through x, per 1,000 reference cycles."""
    x = np.asarray(x, dtype=float)
    cycles = np.arange(len(x)) if cycles is None else np.asarray(cycles, dtype=float)
    if x.ndim != 1 or len(x) < 2 or cycles.shape != x.shape:
        raise BenchError(f"x rate needs 2 or more points of x and cycle, got {x.size} and "
                         f"{cycles.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(cycles))):
        raise BenchError("x rate: x or cycle holds NaN or infinity")
    return float(np.polyfit(cycles, x, 1)[0]) * 1000


def spread_figures(prefix, values):
    """Mean, least and largest of one figure over the seeds."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise BenchError(f"{prefix}: need 2 or more finite values, got {values.tolist()}")
    return {f"{prefix}_mean": float(values.mean()), f"{prefix}_min": float(values.min()),
            f"{prefix}_max": float(values.max())}


def x_spread(folder, corner, preset, channel, seeds, jitter_s, vdd):
    """The model's x trajectory from the run's x preset over seeded starts and noise.

    Each seed draws the oscillator's jitter at every fb edge and the noise of the edges at the
    BBPD, which the converter and divider give. The first compared fbd edge is placed
    START_ERROR after its reference edge, as the transistor run's start is. The dither sequence restarts
    from the RTL's own seed at every ACQUIRE, so it is the same in every run and is not drawn.
    vctl starts VCTL_OFFSET above the preset, and the reference steps, as in the transistor run.
    """
    sys.path.insert(0, str(ROOT))
    from model import blocks, noise, timedomain  # noqa: E402
    fitted = with_step(blocks.at_lock_point(preset["figures"], corner))
    fitted.vdd_v = vdd
    _, parts = noise.other_edges_s(fitted, channel.fout)
    edge_noise = math.hypot(parts["converter"], parts["divider"])
    variants = [blocks.Blocks(**dict(vars(fitted), seed=seed, vco_jitter_s=jitter_s,
                                     bbpd_noise_s=edge_noise, start_error_s=START_ERROR))
                for seed in range(1, seeds + 1)]
    stage(f"model x from {preset['x']:.4f} over {seeds} seeds, {X_SPREAD_CYCLES} cycles, "
          f"jitter {jitter_s * 1e15:.1f} fs x sqrt(N), edge noise {edge_noise * 1e15:.1f} fs")
    folder.mkdir(parents=True, exist_ok=True)
    trajectories = np.asarray(timedomain.x_trajectories(
        variants, channel.fout, preset["x"], X_SPREAD_CYCLES, folder, parts=X_SPREAD_PARTS,
        vctl_start_v=preset["vctl"] + VCTL_OFFSET))
    (folder / "blocks.json").write_text(json.dumps(dataclasses.asdict(fitted), indent=1))
    np.savez(folder / "x_spread.npz", x=trajectories, seeds=np.arange(1, seeds + 1),
             x_start=preset["x"], x_opt=preset["x_opt"], jitter_s=jitter_s,
             bbpd_noise_s=edge_noise)

    # Print every seed, then the spread
    rates = [rate_per_kcycle(x) for x in trajectories]
    for seed, x, rate in zip(range(1, seeds + 1), trajectories, rates):
        stage(f"seed {seed}: x {x[0]:.5f} to {x[-1]:.5f}, {rate:.4f} per 1,000 cycles")
    figures = {"x_spread_seeds": seeds, "x_spread_jitter_fs": jitter_s * 1e15,
               "x_spread_edge_noise_fs": edge_noise * 1e15, "x_spread_first": trajectories[0][0]}
    figures.update(spread_figures("x_spread_last", trajectories[:, -1]))
    figures.update(spread_figures("x_spread_rate_per_kcycle", rates))
    return figures


def read_x(log_text):
    values = [int(value) for value in re.findall(r"^\s*logic: .*\bx=(\d+)", log_text, re.MULTILINE)]
    if not values:
        raise BenchError("the logic printed no x")
    return values[0] / 2 ** 15, values[-1] / 2 ** 15


def read_pa(log_text):
    values = re.findall(r"^\s*logic: .*\bpa=(\d+)", log_text, re.MULTILINE)
    if not values:
        raise BenchError("the logic printed no pa")
    return int(values[-1])


# ---------------------------------------------------------------- analysis

def load_edges(folder, vdd):
    """Edges of the loop run, the moduli latched at each fb edge and each fb period's count."""
    t, wave = measure.load_wrdata(folder / "loop_waves.txt")
    level = vdd / 2
    edges = {name: rising(t, wave[f"v({node})"], vdd)
             for name, node in (("ref", "refclk"), ("fbd", "fbd"), ("fb", "xtop.fb"),
                                ("ck", "xtop.ck"))}
    enable = detector_enable(t, wave, vdd)
    if len(enable) != 1:
        raise BenchError(f"the detector enable rose {len(enable)} times, expected once")

    # Drop the edges of the oscillator's start
    # The stand-in of the settling run carries its phase in cycles, which counts each period.
    # The transistor run has ck, which is counted between fb edges.
    phase = wave.get("v(xtop.vco_phase)")
    if phase is not None:
        fb = edges["fb"][np.interp(edges["fb"], t, phase) > 1.5]
        if len(fb) < 2:
            raise BenchError(f"{len(fb)} fb edges in the run")
    else:
        ck = edges["ck"]
        if len(ck) < 20:
            raise BenchError(f"{len(ck)} oscillator edges in the run")
        period = float(np.median(np.diff(ck)))
        fb = edges["fb"][edges["fb"] > ck[0] + period]
    fbd = edges["fbd"][edges["fbd"] > fb[0]]

    # Pair each fbd edge with the fb edge that made it
    index = np.searchsorted(fb, fbd, side="left") - 1
    if np.any(index < 0) or np.any(fbd - fb[np.maximum(index, 0)] > 8e-9):
        raise BenchError("an fbd edge has no fb edge within 8 ns before it")

    # Read the moduli latched at each fb edge
    bits = [np.interp(fb - 50e-12, t, wave[f"v(n{i})"]) > level for i in range(4)]
    moduli = sum(bit.astype(int) << i for i, bit in enumerate(bits))

    # Count between points midway between ck edges, ahead of each fb edge
    # fb follows the ck edge that ends its count by the divider's delay, which comes near half
    # a period at ss, so a boundary at a fixed offset from fb could land on a ck edge and count
    # it in either period.
    if phase is not None:
        counts = [int(n) for n in np.rint(np.diff(np.interp(fb, t, phase)))]
    else:
        lag = float(np.median(fb - ck[np.searchsorted(ck, fb, side="left") - 1]))
        counts = measure.count_periods(ck, fb - lag - 0.5 * period)
    return {"t": t, "wave": wave, "ref": edges["ref"], "fbd": fbd, "index": index,
            "moduli": moduli, "counts": counts, "enable": float(enable[0])}


def compared_cycles(run, ref):
    """Errors, counts and expected counts for the given reference edges."""
    fbd, index = run["fbd"], run["index"]
    errors = measure.phase_errors(ref, fbd)
    periods = [int(index[int(np.argmin(np.abs(fbd - edge)))]) - 1 for edge in ref + errors]
    if any(j < 0 or j >= len(run["counts"]) for j in periods):
        raise BenchError("a compared edge has no whole fb period before it")
    counts = [run["counts"][j] for j in periods]
    expected = [int(run["moduli"][j]) for j in periods]
    return errors, counts, expected


def spur_lines(frac, fref=FREF):
    """Offsets below fref/2 of the lines that a fractional channel's pattern puts on vctl, and
    the pattern's period in reference cycles. An integer channel has none, with a period of 1.
    """
    if not 0 <= frac < 1:
        raise ValueError(f"fraction {frac} is not within 0 to 1")
    pattern = Fraction(frac).limit_denominator(SPUR_PERIOD_MAX)
    if abs(float(pattern) - frac) > 1e-6:
        raise ValueError(f"fraction {frac} repeats over no period of {SPUR_PERIOD_MAX} "
                         "reference cycles or fewer")
    period = pattern.denominator
    return [k * fref / period for k in range(1, period) if 2 * k < period], period


def _line_amplitudes(t, values, frequencies):
    """Amplitude of each frequency in values, fitted together with an offset and a ramp."""
    columns = [np.ones_like(t), t - t.mean()]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * (t - t[0])
        columns += [np.cos(phase), np.sin(phase)]
    coefficients = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)[0]
    return [math.hypot(coefficients[2 + 2 * k], coefficients[3 + 2 * k])
            for k in range(len(frequencies))]


def _largest_sideband(amplitudes, offsets, kvco_hz_per_v):
    """Largest narrowband FM sideband (dBc) of vctl lines at offsets, and its offset."""
    if not kvco_hz_per_v > 0:
        raise ValueError(f"oscillator gain {kvco_hz_per_v!r} is not positive")
    levels = [20 * math.log10(max(kvco_hz_per_v * amplitude / (2 * offset), 1e-30))
              for amplitude, offset in zip(amplitudes, offsets)]
    index = int(np.argmax(levels))
    return levels[index], offsets[index]


def frac_spur_dbc(t, vctl, kvco_hz_per_v, offsets, period, start, cycles, fref=FREF,
                  points=64):
    """Largest fractional spur (dBc) on vctl over `cycles` reference periods from start.

    Every multiple of fref/period up to fref is fitted, so that the reference ripple and the
    other lines stay out of each line's fit, and cycles must hold whole periods of the pattern.
    Returns the level and its offset.
    """
    t, vctl = measure._series(t, vctl)
    if not offsets:
        raise ValueError("no spur offsets to measure")
    if cycles < 2 * period or cycles % period:
        raise ValueError(f"{cycles} reference periods hold no two or more whole patterns of "
                         f"{period}")
    step = 1.0 / fref
    if start < t[0] or start + cycles * step > t[-1] + 1e-12:
        raise ValueError(f"{cycles} reference periods from {start * 1e9:.2f} ns lie outside "
                         f"the run, {t[0] * 1e9:.2f} to {t[-1] * 1e9:.2f} ns")

    # Resample the window uniformly and fit every line of the pattern
    grid = start + np.arange(cycles * points) * (step / points)
    ripple = np.interp(grid, t, vctl)
    multiples = [offset * period / fref for offset in offsets]
    if any(abs(k - round(k)) > 1e-6 or not 1 <= round(k) <= period for k in multiples):
        raise ValueError(f"offsets {offsets} are not multiples of fref/{period}")
    amplitudes = _line_amplitudes(grid, ripple, [k * fref / period for k in range(1, period + 1)])
    return _largest_sideband([amplitudes[round(k) - 1] for k in multiples], offsets,
                             kvco_hz_per_v)


def sampled_frac_spur_dbc(samples, kvco_hz_per_v, offsets, period, fref=FREF):
    """Largest fractional spur (dBc) from vctl sampled once a reference cycle."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise ValueError("vctl samples must be a list of finite numbers")
    if not offsets:
        raise ValueError("no spur offsets to measure")
    if len(samples) < 2 * period or len(samples) % period:
        raise ValueError(f"{len(samples)} samples hold no two or more whole patterns of "
                         f"{period}")
    if any(not 0 < 2 * offset < fref for offset in offsets):
        raise ValueError(f"offsets {offsets} do not lie below fref/2")
    t = np.arange(len(samples)) / fref
    return _largest_sideband(_line_amplitudes(t, samples, offsets), offsets, kvco_hz_per_v)


def fbd_sampled_frac_spur_dbc(t, vctl, ref_edges, fbd_edges, kvco_hz_per_v, offsets, period,
                              fref=FREF):
    """Largest fractional spur (dBc) from vctl read at the fbd edge of each reference edge.

    The model's run records vctl at its fbd edges, so this is the settling run's figure to set
    beside the model's. It differs from frac_spur_dbc, which fits the whole waveform.
    """
    t, vctl = measure._series(t, vctl)
    edges = np.asarray(ref_edges, dtype=float) + measure.phase_errors(ref_edges, fbd_edges)
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError(f"fbd edges from {edges[0] * 1e9:.2f} to {edges[-1] * 1e9:.2f} ns lie "
                         f"outside the run, {t[0] * 1e9:.2f} to {t[-1] * 1e9:.2f} ns")
    return sampled_frac_spur_dbc(np.interp(edges, t, vctl), kvco_hz_per_v, offsets, period, fref)


def spur_window(period):
    """Reference cycles of the spur window, whole periods of the channel's pattern."""
    return (SPUR_CYCLES // period) * period


def model_frac_spur(data, before, kvco_hz_per_v, offsets, period):
    """Fractional spur of the model's run, and how many cycles later than the settling run's
    its window starts.

    before counts the settling run's compared cycles up to the step, and the model's cycles are
    counted from its own first compared one, where force has fallen and pfd_en is high. The
    window is the settling run's where the model is locked there, else the first locked one
    after it, because the harness starts the model's phase where the bench's start can't put it.
    """
    force = np.asarray(data["force"])
    enabled = np.asarray(data["pfd_en"])
    compared = np.flatnonzero((enabled == 1) & (force == 0))
    if not len(compared):
        raise BenchError("the model's run never compared an edge")
    cycles = spur_window(period)
    if before < cycles:
        raise BenchError(f"{before} cycles before the step hold no spur window of {cycles}")
    first = int(compared[0]) + int(before) - cycles
    errors = np.abs(np.asarray(data["error_s"], dtype=float))
    for start in range(first, len(errors) - cycles + 1):
        if np.max(errors[start:start + cycles]) <= LOCK_TOL:
            level, offset = sampled_frac_spur_dbc(data["vctl"][start:start + cycles],
                                                  kvco_hz_per_v, offsets, period)
            return level, offset, start - first
    raise BenchError(f"the model's run is locked over no {cycles} cycles from cycle "
                     f"{before - cycles} of its {len(errors) - compared[0]} compared cycles")


def analyse(folder, vdd, kvco, step_time, stop, ratio, frac=0.0):
    """Lock, slips, errors, step response, spurs and power of a settling or whole run.

    Returns the figures and the PFD error of each cycle after the step with the settled error
    and the quantization residue taken out, or None where the run gives no such response.
    frac is the channel's fraction, whose spur lines are measured where it has any.
    """
    run = load_edges(folder, vdd)
    ref, fbd = run["ref"], run["fbd"]

    # Compare from the first reference edge after the detector is enabled
    ref_before = ref[(ref > run["enable"]) & (ref < step_time)]
    if len(ref_before) < 2:
        raise BenchError(f"{len(ref_before)} reference edges between enable and step")
    figures = {"cycles_before_step": len(ref_before)}
    first = measure.edges_per_cycle(ref_before[:1], fbd, 1 / FREF)[0]
    if first == 1:
        figures["start_err_ps"] = float(measure.phase_errors(ref_before[:2], fbd)[0]) * 1e12

    # Count slips before the step, and compare from the last one on
    # A cycle with no fbd edge or two of them is a slip, so it is not locked.
    slips = np.nonzero(measure.edges_per_cycle(ref_before, fbd, 1 / FREF) != 1)[0]
    figures["slips_before_step"] = len(slips)
    if len(slips):
        ref_before = ref_before[slips[-1] + 1:]
    figures["lock_cycles"] = 0
    locked = 0
    if len(ref_before) >= 2:
        errors, counts, expected = compared_cycles(run, ref_before)
        locked = measure.lock_cycles(errors, counts, expected, LOCK_TOL)
        figures["lock_cycles"] = locked
        if len(errors) >= WINDOW:
            figures["window_err_ps"] = measure.rms(errors[-WINDOW:]) * 1e12
        if locked:
            figures["phase_err_ps"] = measure.rms(errors[-locked:]) * 1e12
            figures["mean_err_ps"] = float(np.mean(errors[-locked:])) * 1e12

        # Leave settling unprinted where too few cycles at the end decide it
        if locked >= SETTLE_HOLD:
            settle = measure.settle_time(ref_before, errors, LOCK_TOL, ref_before[0], SETTLE_HOLD)
            figures["settle_ns"] = (settle - run["enable"]) * 1e9

    # Count slips after the step, and take its response where there are none
    ref_after = ref[(ref > step_time) & (ref < stop - 2e-9)]
    after = measure.edges_per_cycle(ref_after, fbd, 1 / FREF)
    figures["slips_after_step"] = int(np.sum(after != 1))
    step_errors = None
    if figures["slips_after_step"] == 0 and len(ref_after) >= 2:
        step_errors = measure.phase_errors(ref_after, fbd)
        figures["step_peak_ps"] = float(np.max(np.abs(step_errors))) * 1e12

    # Take the quantization residue out of the step response
    # The converter leaves a few % of the divider's quantization error in every cycle, a fixed
    # pattern that the linear model does not carry, so its share is fitted over the locked
    # cycles before the step and removed from every cycle after it.
    residual = None
    if step_errors is not None and locked >= RESIDUE_CYCLES:
        span = np.concatenate([ref_before[-locked:], ref_after])
        errors, _, expected = compared_cycles(run, span)
        phase = measure.quantization_phase(expected, ratio, 1 / (ratio * FREF))
        gain, offset = measure.residue_fit(errors[:locked], phase[:locked])
        cleaned = np.asarray(errors) - gain * phase - offset
        figures["residue_gain_pct"] = gain * 100
        figures["residue_rms_ps"] = measure.rms(cleaned[:locked]) * 1e12
        residual = cleaned[locked:]

    # Measure spur and power over the locked span only
    t, wave = run["t"], run["wave"]
    try:
        start, end = measure.locked_window(ref_before, locked, SPUR_CYCLES)
    except ValueError as exc:
        stage(f"no locked window for spur and power: {exc}")
    else:
        keep = (t >= start) & (t <= end)
        figures["ref_spur_dbc"] = measure.ref_spur_dbc(t[keep], wave["v(xtop.vctl)"][keep],
                                                       kvco, FREF)
        figures["power_mw"] = measure.mean_power_mw(t, wave["i(vdda)"], vdd, start, end)

    # Take the fractional spur over whole periods of the channel's pattern
    offsets, period = spur_lines(frac)
    if offsets and locked > spur_window(period):
        start, _ = measure.locked_window(ref_before, locked, spur_window(period))
        level, offset = frac_spur_dbc(t, wave["v(xtop.vctl)"], kvco, offsets, period, start,
                                      spur_window(period))
        figures["frac_spur_dbc"] = level
        figures["frac_spur_offset_mhz"] = offset / 1e6

        # Read the same window at its fbd edges, as the model's figure is read
        window = ref_before[-spur_window(period) - 1:-1]
        figures["frac_spur_sampled_dbc"], _ = fbd_sampled_frac_spur_dbc(
            t, wave["v(xtop.vctl)"], window, run["fbd"], kvco, offsets, period)
    return figures, residual


def analyse_transistor(folder, vdd, start_error, target_error):
    """Count, correction, error and power of the short transistor run."""
    run = load_edges(folder, vdd)
    ref = run["ref"][run["ref"] > run["enable"]][:TRAN_CYCLES]
    if len(ref) < TRAN_CYCLES:
        raise BenchError(f"transistor run: {len(ref)} compared reference edges, "
                         f"need {TRAN_CYCLES}")
    slips = int(np.sum(measure.edges_per_cycle(ref, run["fbd"], 1 / FREF) != 1))
    figures = {"tran_slips": slips}
    if slips:
        return figures
    errors, counts, expected = compared_cycles(run, ref)
    figures["tran_count_errors"] = sum(1 for a, b in zip(counts, expected) if a != b)
    figures["tran_err_first_ps"] = float(errors[0]) * 1e12
    figures["tran_err_last_ps"] = float(errors[-1]) * 1e12
    figures["tran_phase_err_ps"] = measure.rms(errors) * 1e12

    # Judge the correction against the settled error it was moved from
    # The error must move toward target_error, and end nearer to it than it began.
    offset = errors - target_error
    slope = np.polyfit(np.arange(len(offset)), offset, 1)[0]
    toward = slope * np.sign(offset[0]) < 0
    nearer = abs(np.mean(offset[-3:])) < abs(offset[0])
    figures["tran_correction_sign"] = 1 if toward and nearer else -1

    locked = measure.lock_cycles(errors, counts, expected, LOCK_TOL)
    figures["tran_lock_cycles"] = locked
    t, wave = run["t"], run["wave"]
    try:
        start, end = measure.locked_window(ref, locked, TRAN_CYCLES - 1)
    except ValueError as exc:
        stage(f"transistor run: no locked window for power: {exc}")
    else:
        figures["power_mw"] = measure.mean_power_mw(t, wave["i(vdda)"], vdd, start, end)
    return figures


def model_step_error(corner, preset, channel, residual, before, locked):
    """Largest model-minus-run PFD error over the cycles after the step, in % of the step.

    before is the number of compared cycles from the run's first one to the step, and locked
    the number of cycles before the step whose mean the run's residual was taken from. The
    model starts as the run does and is taken from its mean over the same cycles.
    """
    if before is None or locked is None or not 0 < locked <= before:
        raise BenchError(f"{locked} locked cycles in {before} compared cycles before the step")
    sys.path.insert(0, str(ROOT))
    try:
        from model import blocks, loop  # noqa: E402
        fitted = blocks.at_lock_point(preset["figures"], corner)
        band = preset["band"]
        code = preset["icp_table"][band]
        ratio = channel.fout / FREF
        # Start the model as the run starts, because the run is still settling at the step
        # The start's tail lies 18 to 40 ps above its mean over the locked cycles there, which
        # the run's residual keeps and a loop settled at zero error lacks.
        whole = np.asarray(loop.start_response(fitted, band, code, ratio, START_ERROR,
                                               VCTL_OFFSET, STEP_PS * 1e-12, before,
                                               before + STEP_CYCLES))
        model = whole[before:] - np.mean(whole[before - locked:before])
    except Exception as exc:  # the model is another block's code, so any failure is reported
        stage(f"no model step response ({type(exc).__name__}: {exc}), so step_err_pct is "
              "not given")
        return None
    if len(residual) < STEP_CYCLES:
        raise BenchError(f"{len(residual)} compared cycles after the step, need {STEP_CYCLES}")
    measured = np.asarray(residual[:STEP_CYCLES])
    difference = np.abs(np.asarray(model) - measured)
    stage(f"model against run after the step, worst at cycle {int(np.argmax(difference))}")
    return float(np.max(difference)) / (STEP_PS * 1e-12) * 100


# ---------------------------------------------------------------- main

def analysis_minutes(log_text):
    """Transient analysis time that ngspice reports for one run, in minutes."""
    found = re.findall(r"^\s*Transient analysis time\s*=\s*([0-9.eE+-]+)", log_text, re.MULTILINE)
    if not found:
        raise BenchError("ngspice reported no transient analysis time")
    return float(found[-1]) / 60


def settling_run(folder, vdd, preset, channel, split, cancel):
    """Settle the loop through the phase step; return its figures, residual and log."""
    library = build_logic(folder / "cosim", preset, channel, preset["x"], cancel)
    label = "settling run" if split else "whole transistor run"
    run_setup = {"vctl": preset["vctl"] + VCTL_OFFSET, "nint": channel.nint,
                 "stop": STOP_TIME, "step_time": STEP_TIME}

    # Put the step boundary mid-cycle, so each reference edge falls clearly on one side
    def complete(setup, compared):
        first = setup["ref_first"]
        return dict(setup, step_time=first + (math.floor((STEP_TIME - first) * FREF) + 0.5) / FREF)

    loop_folder = folder / ("settle" if split else "loop")
    setup, log_text = placed_run(loop_folder, vdd, preset, library, run_setup, split, START_ERROR,
                                 label, complete, confirm_in_run=True)
    figures, residual = analyse(loop_folder, vdd, preset["kvco"], setup["step_time"], STOP_TIME,
                                channel.nint + channel.frac_code / 2 ** 20, channel.frac)
    figures["step_ns"] = setup["step_time"] * 1e9
    return figures, residual, log_text


def end_state(folder, vdd, log_text, figures):
    """vctl, the filter's zero node, x and pa where the settling run ends its locked span, just
    before the phase step, and its settled error over that span.

    The filter's two nodes are averaged over the last END_CYCLES reference cycles before the
    step. The modulator's pattern leaves a few mV between them at any one instant, and the
    transistor run's modulator starts its pattern afresh, so an instant's charge would move vctl
    once the resistor equalizes it. After the step the filter still carries the step's recovery
    current at the run's end (vctl 1.3 to 2.3 mV above the zero node, 0.4 us after the step),
    which ran the transistor ring up to 0.04 % slow through the ten cycles.
    """
    if "mean_err_ps" not in figures or "step_ns" not in figures:
        raise BenchError("the settling run has no locked cycles before the step, so it gives "
                         "no settled state to start the transistor run from")
    t, wave = measure.load_wrdata(folder / "loop_waves.txt",
                                  ["v(refclk)", "v(xtop.vctl)", "v(xtop.xlf.zero)"])
    ref = rising(t, wave["v(refclk)"], vdd)
    ref = ref[ref < figures["step_ns"] * 1e-9]
    if len(ref) < END_CYCLES + 1:
        raise BenchError(f"the settling run holds {len(ref)} reference edges before the step, "
                         f"need {END_CYCLES + 1}")
    end = float(ref[-1])
    grid = np.linspace(end - END_CYCLES / FREF, end, END_CYCLES * 64, endpoint=False)
    _, x = read_x(log_text)
    return {"t": end, "vctl": float(np.mean(np.interp(grid, t, wave["v(xtop.vctl)"]))),
            "zero": float(np.mean(np.interp(grid, t, wave["v(xtop.xlf.zero)"]))), "x": x,
            "pa": read_pa(log_text), "settled_error": figures["mean_err_ps"] * 1e-12}


def transistor_start(folder, vdd, preset, channel, cancel):
    """Reference placement of the ten-cycle transistor run, from a start run at the preset.

    It needs nothing from the settling run, so the two run side by side, and the ten cycles
    confirm the placement in their own run.
    """
    library = build_logic(folder / "cosim_tran_start", preset, channel, preset["x"], cancel)
    setup = {"vctl": preset["vctl"], "zero": preset["vctl"], "nint": channel.nint,
             "step_time": 1.0, "stop": 0}
    return start_runs(folder / "tran", vdd, preset, library, setup, False, -TRAN_OFFSET,
                      "transistor run", confirm_in_run=True)


def transistor_run(folder, vdd, preset, channel, cancel, placed, state):
    """Ten reference cycles on transistors alone, from the settling run's end state.

    The run starts TRAN_OFFSET ahead of the settled error and is judged against it. The logic
    takes the end state's x as its preset, and the aligner starts at 32, since the logic has no
    preset for pa.
    """
    target = state["settled_error"] - TRAN_OFFSET
    stage(f"transistor run from the settling run's end at {state['t'] * 1e9:.2f} ns: vctl "
          f"{state['vctl']:.4f} V, zero {state['zero']:.4f} V, x {state['x']:.5f}, pa "
          f"{state['pa']} (started at 32), settled error {state['settled_error'] * 1e12:.1f} ps")
    library = build_logic(folder / "cosim_tran", preset, channel, state["x"], cancel)
    setup = {"vctl": state["vctl"], "zero": state["zero"], "nint": channel.nint,
             "step_time": 1.0, "stop": 0}

    # Move the start run's placement to the settled error, since it aimed at -TRAN_OFFSET
    first, compared = placed
    first = window_start(first - state["settled_error"])

    def complete(setup, compared):
        return dict(setup, stop=compared + (TRAN_CYCLES + 0.5) / FREF)

    _, log_text = confirmed_run(folder / "tran", vdd, preset, library, setup, False, target,
                                "transistor run", complete, first, compared)
    figures = analyse_transistor(folder / "tran", vdd, target, state["settled_error"])
    figures["tran_cpu_minutes"] = analysis_minutes(log_text)
    return figures


def show(title, figures):
    print(title)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def block_figures(done, preset):
    """The block runs' own figures at the channel, beside the names the loop already prints."""
    found = {}
    picks = {"vco_channel": ["lock_mhz", "f_lock_run_mhz", "vco_channel_runs", "vco_power_mw"],
             "vco_step": ["vco_tau_ps", "vco_prompt_share"],
             "cp": ["cp_code_iup_ua", "cp_code_idn_ua"],
             "cp_charge": ["cp_charge_gain_ua", "cp_charge_dev_pct"],
             "lf": ["lf_r_kohm", "lf_c1_pf", "lf_c2_pf"],
             "dtc": ["dtc_tunit_ps"], "bbpd": ["bbpd_offset_ps", "bbpd_tpa_ps"],
             "bbpd_lock": ["pfd_lock_ps", "bbpd_flip_ps", "bbpd_lock_offset_ps"]}
    for job, names in picks.items():
        for name in names:
            if job in done and name in done[job]:
                found[name] = done[job][name]
    if "div" in done:
        found["div_delay_ps"] = done["div"]["div_delay_s"] * 1e12
    if preset is not None and "ratio" in preset:
        found["vco_band_ratio"] = preset["ratio"]
    return found


def model_run(folder, corner, preset, channel, cancel, done):
    """The model with the RTL from the settling run's preset, for its fractional spur."""
    sys.path.insert(0, str(ROOT))
    from model import blocks, timedomain  # noqa: E402
    fitted = blocks.at_lock_point(model_inputs(done, preset), corner)
    stage(f"model with the RTL, {MODEL_CYCLES} cycles from x {preset['x']:.4f} and vctl "
          f"{preset['vctl'] + VCTL_OFFSET:.4f} V")
    return timedomain.channel_run(fitted, channel.fout, preset["band"], preset["x"],
                                  MODEL_CYCLES, folder / "model_channel", lms=cancel,
                                  vctl_start_v=preset["vctl"] + VCTL_OFFSET)


def main():
    environ = os.environ.get
    parser = argparse.ArgumentParser(description="closed loop at one corner")
    parser.add_argument("--corner", default=environ("SIGNOFF_CORNER", "tt_27C_1v80"))
    parser.add_argument("--out", default=environ("SIGNOFF_DIR"))
    parser.add_argument("--form", choices=["split", "full", "blocks"],
                        default=environ("LOOP_FORM", "split"),
                        help="settling run with stand-ins and a short transistor run, the "
                        "whole transistor loop, or the block runs alone (also LOOP_FORM)")
    parser.add_argument("--no-cancel", action="store_true",
                        default=environ("LOOP_CANCEL", "1") == "0",
                        help="converter code held at 32 (also LOOP_CANCEL=0)")
    parser.add_argument("--x-start", type=float, default=float(environ("LOOP_X_START", "1")),
                        help="x preset as a share of its optimum (also LOOP_X_START)")
    parser.add_argument("--x-seeds", type=int, default=int(environ("LOOP_X_SEEDS", "0")),
                        help="seeded model x trajectories from the x preset (also LOOP_X_SEEDS)")
    parser.add_argument("--x-jitter-fs", type=float,
                        default=float(environ("LOOP_X_JITTER_FS", "nan")),
                        help="oscillator jitter x sqrt(N) of the seeded trajectories, needed "
                        "with seeds (also LOOP_X_JITTER_FS)")
    parser.add_argument("--nint", type=int, default=int(environ("LOOP_NINT", "10")))
    parser.add_argument("--frac", type=float, default=float(environ("LOOP_FRAC", str(2 / 3))))
    args = parser.parse_args()
    if args.x_seeds and not 0 <= args.x_jitter_fs < 1e5:
        parser.error(f"seeds need the oscillator jitter in fs, 0 to 1e5 (got {args.x_jitter_fs})")

    channel = Channel(args.nint, args.frac, True)
    folder = Path(args.out or ROOT / "build" / "loop" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(environ("SIGNOFF_VDD") or corners()[args.corner]["vdd"])
    split = args.form == "split"
    cancel = not args.no_cancel
    label = "settling run" if split else "whole transistor run"
    started, wall = cpu_minutes(), time.monotonic()
    offsets, period = spur_lines(channel.frac)
    stage(f"channel NINT {channel.nint} FRAC {channel.frac_code}, {channel.fout / 1e6:.4f} MHz, "
          f"{args.form} form")

    # Run the block runs that the start needs first, then the loop runs beside the rest
    schedule = bench_model.Schedule(WORKERS)
    needs = add_block_benches(schedule, args.corner, folder / "blocks", channel, vdd)
    schedule.add("fit", lambda done: fit_preset(done, channel, vdd, args.x_start, cancel), needs)
    add_pump_benches(schedule, args.corner, folder / "blocks")
    if args.form != "blocks":
        schedule.add("settle", lambda done: settling_run(folder, vdd, done["fit"], channel, split,
                                                         cancel), ["fit"], SECONDS["settle"])
        if offsets:
            schedule.add("model_run", lambda done: model_run(folder, args.corner, done["fit"],
                                                             channel, cancel, done),
                         ["fit"] + MODEL_JOBS, SECONDS["model_run"])
    if split:
        schedule.add("tran_start", lambda done: transistor_start(folder, vdd, done["fit"],
                                                                 channel, cancel),
                     ["fit"], SECONDS["tran_start"])

        def ten_cycles(done):
            figures, _, log_text = done["settle"]
            state = end_state(folder / "settle", vdd, log_text, figures)
            return transistor_run(folder, vdd, done["fit"], channel, cancel, done["tran_start"],
                                  state)

        schedule.add("tran", ten_cycles, ["settle", "tran_start"], SECONDS["tran"])
    done, errors = schedule.run()
    failures = [f"{name}: {exc}" for name, exc in errors.items()]
    show(f"block runs at {args.corner} for {channel.fout / 1e6:.4f} MHz",
         block_figures(done, done.get("fit")))

    # Compare the settling run's step and spur with the model's
    if "settle" in done:
        figures, residual, log_text = done["settle"]
        preset = done["fit"]
        try:
            x_first, x_last = read_x(log_text)
            figures.update({"x_first": x_first, "x_last": x_last, "x_opt": preset["x_opt"],
                            "icp_code": preset["icp_table"][preset["band"]],
                            "band": preset["band"], "vctl_preset_v": preset["vctl"],
                            "kvco_mhz_per_v": preset["kvco"] / 1e6,
                            "cpu_minutes": analysis_minutes(log_text)})
            if split:
                figures.pop("power_mw", None)
            missing = [name for name in MODEL_JOBS if name not in done]
            if missing:
                failures.append(f"no model comparison without the {', '.join(missing)} runs")
            else:
                preset = dict(preset, figures=model_inputs(done, preset))
                if args.x_start != 1:
                    figures.update(x_start_figures(log_text, args.corner, preset, channel,
                                                   preset["x"], folder / "model_x"))
                if residual is not None:
                    step = model_step_error(args.corner, preset, channel, residual,
                                            int(figures["cycles_before_step"]),
                                            int(figures["lock_cycles"]))
                    if step is not None:
                        figures["step_err_pct"] = step
            if offsets and "frac_spur_dbc" in figures and "model_run" in done:
                level, _, late = model_frac_spur(done["model_run"],
                                                 int(figures["cycles_before_step"]),
                                                 preset["kvco"], offsets, period)
                figures["frac_spur_model_dbc"] = level
                figures["frac_spur_model_late_cycles"] = late
        except (BenchError, ValueError) as exc:
            failures.append(f"{label}: {exc}")
        show(f"{label} at {args.corner}" + (", oscillator and divider as stand-ins fitted to "
             "their benches" if split else ", every block on transistors"), figures)
        if "ref_spur_dbc" not in figures:
            failures.append(f"{label} not locked over {SPUR_CYCLES} cycles before the step, so "
                            "ref_spur_dbc is not measured")
        if offsets and "frac_spur_dbc" not in figures:
            failures.append(f"{label} not locked over {spur_window(period)} cycles before the "
                            "step, so frac_spur_dbc is not measured")
        if offsets and "frac_spur_model_dbc" not in figures:
            failures.append("frac_spur_model_dbc is not measured")
        if not split and "power_mw" not in figures:
            failures.append("power_mw is not measured, since the run did not lock")

    # Spread the model's x trajectory over seeds
    if args.x_seeds:
        missing = [name for name in ["fit"] + MODEL_JOBS if name not in done]
        try:
            if missing:
                raise BenchError(f"not run without the {', '.join(missing)} runs")
            preset = dict(done["fit"], figures=model_inputs(done, done["fit"]))
            show(f"model x trajectories at {args.corner} from {args.x_start:g} times the optimum",
                 x_spread(folder / "model_x_spread", args.corner, preset, channel, args.x_seeds,
                          args.x_jitter_fs * 1e-15, vdd))
        except Exception as exc:  # noqa: BLE001
            failures.append(f"x spread: {type(exc).__name__}: {exc}")

    # Leave power unprinted where the transistor run has no locked window
    # Its row alone then fails, and the settling figures stand.
    if "tran" in done:
        show(f"transistor run at {args.corner}, {TRAN_CYCLES} reference cycles started from the "
             "settling run's end state", done["tran"])
        if "power_mw" not in done["tran"]:
            stage("transistor run not locked over a power window, so power_mw is not given")
    print(f"total_cpu_minutes = {cpu_minutes() - started:.6g}")
    print(f"wall_minutes = {(time.monotonic() - wall) / 60:.6g}")
    for failure in failures:
        print(f"FAILED loop at {args.corner}: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
