"""isletclk_digital cases, closed around the plant"""

import json
import os

import cocotb
import numpy as np

from harness import (DCC_EN, DITHER_EN, ENABLE, FRAC_EN, LMS_EN, PRESET, STATES, STATUS_BITS,
                     TREF_PS, Blocks, Checks, Loop, channel, expected_band, optimum_x)
from model.timedomain import short_converter

F_LOW = 800e6
F_MID = 933.33e6
F_HIGH = 1066.67e6

# Channels whose fraction is exactly 1/4 and 1/2, where the mean |ierr| is exactly 1/4
F_QUARTER = 825e6
F_HALF = 850e6

# Near-integer channels, 8 + 1/128 and 10 + 1/2048, whose first accumulator ramps slowly
F_NEAR_800 = 100e6 * (8 + 1 / 128)
F_NEAR_1000 = 100e6 * (10 + 1 / 2048)

# Bounds in reference cycles. Lock and calibration get the lock time of the specification
# (100 us), and a failed calibration the sequencer's 32 blocks of 1,024 cycles after lock.
COLD_LIMIT = 10000
CAL_FAIL_LIMIT = 48000
LOL_LIMIT = 10000
PRESET_LIMIT = 10000
SHORT_LIMIT = 20000
CONVERGE_CYCLES = 10000
RESIDUE_CYCLES = 6000
RESIDUE_EDGES = 4000
AVERAGE_EDGES = 2048
SETTLE_EDGES = 256

# fbd edges from the CTRL write until the channel it applies reaches the datapath
APPLY_EDGES = 8
LOCK_ERROR_S = 100e-12
X_TOLERANCE_PCT = 5

# Lock detector windows. A loop slipping one cycle in SLIP_CYCLES must raise lol after two
# slips, and the baseline taken at lock can sit one count from the boundary, so the bound is
# two slip periods plus one window for the count synchronizer and the phase at the change.
WINDOW = 256
SLIP_CYCLES = 330
SLIP_LIMIT = 2 * SLIP_CYCLES + WINDOW
SLIP_WINDOWS = 16
STEADY_WINDOWS = 10

# Calibration window and the sequencer's fixed state lengths, in reference cycles
CAL_WINDOW = 1024
STATE_CYCLES = {"BIAS_WAIT": 256, "BAND_SEARCH": 128 + 128 + 3 * (32 + 128), "ACQUIRE": 32}

# Reference cycles between the register writes of a slow speed-bin change
WRITE_GAPS = (16, 1000, 2000)
HOLD_CYCLES = 2000


def blocks_for_run():
    """Block figures from the file that the caller names, typical otherwise."""
    path = os.environ.get("ISLETCLK_BLOCKS")
    if not path:
        return Blocks()
    return Blocks(**json.loads(open(path).read()))


def save(checks, **figures):
    path = os.environ.get("LOGIC_RESULTS")
    entry = checks.verdict()
    entry.update(figures)
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps(entry) + "\n")
    assert not checks.failed, f"{checks.case}: {len(checks.failed)} checks failed"


async def program(loop, fout_hz, lms=True, dither=None, preset=False, band=None, x_start=None):
    """Disable, write the channel and presets, then enable. Return the pslverr seen."""
    nint, frac = channel(fout_hz)
    dither = (frac == 0) if dither is None else dither
    errors = [await loop.write("CTRL", 0)]
    errors.append(await loop.write("FRAC_LOW", frac & 0xFFFF))
    errors.append(await loop.write("FRAC_HIGH", frac >> 16))
    errors.append(await loop.write("NINT", nint))
    if band is not None:
        errors.append(await loop.write("BAND_PRESET", band))
    if x_start is not None:
        errors.append(await loop.write("X_PRESET", round(x_start * 32768)))
    ctrl = ENABLE | (FRAC_EN if frac else 0) | (LMS_EN if lms else 0) | (DITHER_EN if dither else 0)
    errors.append(await loop.write("CTRL", ctrl | (PRESET if preset else 0)))
    return errors


def after(record, first_edge):
    return {name: np.asarray(values[first_edge:]) for name, values in vars(record).items()}


def check_codes(checks, loop, label, n_low=7, n_high=15, first_edge=None):
    record = loop.record
    n = np.asarray(record.n[loop.released_edge if first_edge is None else first_edge:])
    checks.check(loop.thermometer_errors == 0,
                 f"{label}: th is a thermometer word at every edge ({loop.thermometer_errors} not)")
    checks.check(loop.unknown_edges == 0,
                 f"{label}: no unknown output after reset ({loop.unknown_edges} reads)")
    checks.check(n.min() >= n_low and n.max() <= n_high,
                 f"{label}: N within {n_low} to {n_high} ({n.min()} to {n.max()})")
    checks.check(loop.late_codes == 0, f"{label}: every fbd edge on time ({loop.late_codes} late)")


def check_locked_error(checks, loop, label):
    errors = np.abs(np.asarray(loop.record.error_s[-SETTLE_EDGES:]))
    checks.check(errors.max() <= LOCK_ERROR_S,
                 f"{label}: PFD error within 100 ps over the last {SETTLE_EDGES} edges "
                 f"({errors.max() * 1e12:.1f} ps)")


async def locked_and_calibrated(loop, limit):
    return await loop.wait_for(lambda: loop.level("lock") == 1 and loop.level("cal_done") == 1,
                               limit)


async def cold_start(dut, fout_hz, label, check_x=False):
    checks = Checks(label, dut._log)
    loop = Loop(dut, blocks_for_run())
    await loop.start()
    errors = await program(loop, fout_hz)
    first_edge = len(loop.record.n) + APPLY_EDGES
    checks.check(not any(errors), f"{label}: channel written without pslverr")
    cycles = await locked_and_calibrated(loop, COLD_LIMIT)
    checks.check(cycles is not None, f"{label}: lock and cal_done within {COLD_LIMIT} cycles "
                                     f"({cycles} cycles)")
    await loop.cycles(SETTLE_EDGES)
    band = loop.level("band")
    expected = expected_band(loop.blocks, fout_hz)
    checks.check(band == expected, f"{label}: band {band}, expected {expected}")
    check_locked_error(checks, loop, label)
    nint, frac = channel(fout_hz)
    check_codes(checks, loop, label, nint - 1, nint + (2 if frac else 1), first_edge)
    x = loop.level("x") / 32768
    optimum = optimum_x(loop.blocks, fout_hz)
    dut._log.info("  %s: x %.4f against optimum %.4f, vctl %.3f V, %d edges", label, x,
                  optimum, loop.plant.vctl(), loop.edges)
    if check_x:
        x_mean = np.mean(loop.record.x[-SETTLE_EDGES:]) / 32768
        error = 100 * (x_mean - optimum) / optimum
        checks.check(abs(error) < X_TOLERANCE_PCT,
                     f"{label}: averaged x {x_mean:.4f} within {X_TOLERANCE_PCT} % of "
                     f"{optimum:.4f} ({error:+.2f} %)")
    loop.stop()
    save(checks, cal_cycles=cycles)


@cocotb.test()
async def cold_start_800(dut):
    await cold_start(dut, F_LOW, "cold start 800 MHz")


@cocotb.test()
async def cold_start_933(dut):
    await cold_start(dut, F_MID, "cold start 933.33 MHz")


@cocotb.test()
async def cold_start_1067(dut):
    await cold_start(dut, F_HIGH, "cold start 1,066.67 MHz")


@cocotb.test()
async def cold_start_825(dut):
    await cold_start(dut, F_QUARTER, "cold start 825 MHz", check_x=True)


@cocotb.test()
async def cold_start_850(dut):
    await cold_start(dut, F_HALF, "cold start 850 MHz", check_x=True)


@cocotb.test()
async def calibration_fails(dut):
    label = "sgn stuck high"
    checks = Checks(label, dut._log)
    loop = Loop(dut, blocks_for_run(), sgn_stuck=1)
    await loop.start()
    await program(loop, F_HIGH)
    cycles = await loop.wait_status("CAL_FAIL", CAL_FAIL_LIMIT)
    status = await loop.read("STATUS")
    flagged = cycles is not None and max(loop.record.cal_done) == 0
    checks.check(cycles is not None,
                 f"{label}: calibration failure flagged within {CAL_FAIL_LIMIT} cycles ({cycles})")
    checks.check(max(loop.record.cal_done) == 0, f"{label}: cal_done never rises")
    checks.check(loop.level("cal_done") == 0 and (status >> STATUS_BITS["CAL_FAIL"]) & 1,
                 f"{label}: STATUS shows the failure (0x{status:04x})")
    checks.check(loop.level("lock") == 1, f"{label}: frequency lock kept meanwhile")
    checks.check(loop.level("pa") == 0, f"{label}: aligner pinned at code 0 ({loop.level('pa')})")
    loop.stop()
    save(checks, calfail_flagged=int(flagged))


@cocotb.test()
async def illegal_writes(dut):
    label = "refused writes"
    checks = Checks(label, dut._log)
    loop = Loop(dut, blocks_for_run())
    await loop.start()
    errors = await program(loop, F_HIGH)
    checks.check(not any(errors), f"{label}: 10 2/3 written without pslverr")
    await loop.cycles(1500)

    names = ["CTRL", "NINT", "FRAC_LOW", "FRAC_HIGH", "BAND_PRESET", "X_PRESET", "MU"]

    async def snapshot():
        return {name: await loop.read(name) for name in names}

    before = await snapshot()
    first_edge = len(loop.record.n)
    for name, value, why in [("NINT", 14, "NINT 14 with a fraction"),
                             ("NINT", 15, "NINT 15"),
                             ("NINT", 7, "NINT 7"),
                             ("NINT", 0, "NINT 0")]:
        error = await loop.write(name, value)
        checks.check(error == 1, f"{label}: {why} refused with pslverr")
        now = await snapshot()
        checks.check(now == before, f"{label}: {why} changes no register")

    n = np.asarray(loop.record.n[first_edge:])
    checks.check(n.min() >= 9 and n.max() <= 12,
                 f"{label}: N stays at 10 2/3 +-2 meanwhile ({n.min()} to {n.max()})")

    # An integer channel may use NINT 14, and a fraction may not then be switched on
    nint, frac = channel(F_HIGH)
    checks.check(await loop.write("CTRL", ENABLE | LMS_EN) == 0, f"{label}: integer mode written")
    checks.check(await loop.write("NINT", 14) == 0, f"{label}: NINT 14 at an integer channel taken")
    checks.check(await loop.read("NINT") == 14, f"{label}: NINT reads 14")
    error = await loop.write("CTRL", ENABLE | LMS_EN | FRAC_EN)
    checks.check(error == 1, f"{label}: fraction on at NINT 14 refused with pslverr")
    checks.check(await loop.read("CTRL") == ENABLE | LMS_EN, f"{label}: CTRL unchanged")
    check_codes(checks, loop, label)
    loop.stop()
    save(checks)


@cocotb.test()
async def loss_of_lock(dut):
    label = "loss of lock"
    checks = Checks(label, dut._log)
    loop = Loop(dut, blocks_for_run())
    await loop.start()
    await program(loop, F_MID)
    cycles = await locked_and_calibrated(loop, COLD_LIMIT)
    checks.check(cycles is not None, f"{label}: locked at 933.33 MHz ({cycles} cycles)")
    band_before = loop.level("band")

    # Drop every band by 15 %, beyond what the locked band can reach
    loop.jump(0.85)
    first_edge = len(loop.record.lol)
    cycles_lost = await loop.wait_for(lambda: loop.level("lol") == 1, LOL_LIMIT)
    checks.check(cycles_lost is not None, f"{label}: lol within {LOL_LIMIT} cycles ({cycles_lost})")
    checks.check(loop.level("lock") == 0, f"{label}: lock falls with lol")
    cycles_back = await locked_and_calibrated(loop, COLD_LIMIT)
    checks.check(cycles_back is not None,
                 f"{label}: lock and cal_done again within {COLD_LIMIT} cycles ({cycles_back})")
    await loop.cycles(SETTLE_EDGES)
    band = loop.level("band")
    expected = expected_band(loop.plant.blocks, F_MID)
    checks.check(band == expected and band != band_before,
                 f"{label}: band {band_before} before, {band} after, expected {expected}")
    checks.check(max(loop.record.lol[first_edge:]) == 1 and loop.level("lol") == 0,
                 f"{label}: lol seen at fbd and cleared by the new lock")
    check_locked_error(checks, loop, label)
    check_codes(checks, loop, label)
    loop.stop()
    save(checks)


@cocotb.test()
async def preset_relock(dut):
    label = "preset relock"
    checks = Checks(label, dut._log)
    loop = Loop(dut, blocks_for_run())
    await loop.start()
    await program(loop, F_HIGH)
    cycles = await locked_and_calibrated(loop, COLD_LIMIT)
    checks.check(cycles is not None, f"{label}: locked at 1,066.67 MHz ({cycles} cycles)")
    x_high = loop.level("x") / 32768

    # Down to 800 MHz with dither off, where a cleared modulator leaves N = 8 and D = 32
    band_low = expected_band(loop.blocks, F_LOW)
    errors = await program(loop, F_LOW, dither=False, preset=True, band=band_low,
                           x_start=optimum_x(loop.blocks, F_LOW))
    checks.check(not any(errors), f"{label}: 800 MHz preset written without pslverr")
    first_edge = len(loop.record.n) + APPLY_EDGES
    cycles = await loop.wait_for(lambda: loop.level("lock") == 1, PRESET_LIMIT)
    checks.check(cycles is not None, f"{label}: lock at 800 MHz within {PRESET_LIMIT} cycles "
                                     f"({cycles})")
    await loop.cycles(SETTLE_EDGES)
    tail = after(loop.record, first_edge)
    checks.check(np.all(tail["n"] == 8), f"{label}: N is 8 at every edge after the change "
                                         f"({tail['n'].min()} to {tail['n'].max()})")
    checks.check(np.all(tail["code"] == 32), f"{label}: D is 32 at every edge after the change "
                                             f"({tail['code'].min()} to {tail['code'].max()})")
    checks.check(loop.level("band") == band_low, f"{label}: preset band {band_low} taken")
    check_locked_error(checks, loop, label + " at 800 MHz")

    # Back to 1,066.67 MHz from the presets
    band_high = expected_band(loop.blocks, F_HIGH)
    await program(loop, F_HIGH, preset=True, band=band_high, x_start=x_high)
    first_edge = len(loop.record.n) + APPLY_EDGES
    cycles = await locked_and_calibrated(loop, PRESET_LIMIT)
    checks.check(cycles is not None, f"{label}: lock and cal_done at 1,066.67 MHz within "
                                     f"{PRESET_LIMIT} cycles ({cycles})")
    await loop.cycles(SETTLE_EDGES)
    tail = after(loop.record, first_edge)
    reach = 32 * tail["x"].max() / 32768 + 1
    spread = np.abs(tail["code"] - 32).max()
    checks.check(spread <= reach, f"{label}: |D - 32| within 32 x + 1 after the change "
                                  f"({spread} against {reach:.1f})")
    checks.check(tail["n"].min() >= 9 and tail["n"].max() <= 12,
                 f"{label}: N within 9 to 12 ({tail['n'].min()} to {tail['n'].max()})")
    check_locked_error(checks, loop, label + " at 1,066.67 MHz")
    check_codes(checks, loop, label)
    loop.stop()
    save(checks)


async def preset_run(dut, fout_hz, x_start, cycles, lms=True, blocks=None):
    loop = Loop(dut, blocks or blocks_for_run())
    await loop.start()
    errors = await program(loop, fout_hz, lms=lms, preset=True,
                           band=expected_band(loop.blocks, fout_hz), x_start=x_start)
    first_edge = len(loop.record.n) + APPLY_EDGES
    await loop.cycles(cycles)
    loop.stop()
    return loop, first_edge, errors


@cocotb.test()
async def convergence(dut):
    label = "x convergence"
    checks = Checks(label, dut._log)
    errors = {}
    for fout, ratio in [(F_HIGH, 0.5), (F_HIGH, 1.5), (F_LOW, 0.5), (F_LOW, 1.5)]:
        name = f"{fout / 1e6:,.2f} MHz from {ratio} x optimum"
        optimum = optimum_x(blocks_for_run(), fout)
        loop, first_edge, written = await preset_run(dut, fout, ratio * optimum, CONVERGE_CYCLES)
        tail = after(loop.record, first_edge)
        x = tail["x"][-AVERAGE_EDGES:].mean() / 32768
        errors[name] = 100 * (x - optimum) / optimum
        nint, frac = channel(fout)
        checks.check(not any(written), f"{name}: presets written without pslverr")
        checks.check(abs(errors[name]) < 5, f"{name}: averaged x {x:.4f} within 5 % of "
                                            f"{optimum:.4f} ({errors[name]:+.2f} %)")
        checks.check(tail["n"].min() >= nint - 1 and tail["n"].max() <= nint + (2 if frac else 1),
                     f"{name}: N within {nint - 1} to {nint + (2 if frac else 1)} "
                     f"({tail['n'].min()} to {tail['n'].max()})")
        checks.check(not np.any(tail["dtc_short"]), f"{name}: dtc_short stays low")
        done = np.flatnonzero(tail["cal_done"])
        cycles = round((tail["t_s"][done[0]] - tail["t_s"][0]) / 10e-9) if len(done) else None
        checks.check(cycles is not None, f"{name}: cal_done within {CONVERGE_CYCLES} cycles "
                                         f"({cycles})")
        check_codes(checks, loop, name)
    save(checks)


@cocotb.test()
async def cancellation(dut):
    label = "cancellation"
    checks = Checks(label, dut._log)
    residue = {}
    for name, lms, x_start in [("off", False, 0.0),
                               ("on", True, optimum_x(blocks_for_run(), F_HIGH))]:
        loop, first_edge, _ = await preset_run(dut, F_HIGH, x_start, RESIDUE_CYCLES, lms=lms)
        residue[name] = np.std(loop.record.error_s[-RESIDUE_EDGES:])
        dut._log.info("  %s: PFD residue %.1f ps rms", name, residue[name] * 1e12)
        check_codes(checks, loop, f"{label} {name}")
    cut = 20 * np.log10(residue["off"] / residue["on"])
    checks.check(cut >= 15, f"{label}: PFD residue cut by at least 15 dB at 1,066.67 MHz "
                            f"({residue['off'] * 1e12:.1f} to {residue['on'] * 1e12:.1f} ps, "
                            f"{cut:.1f} dB)")
    save(checks, cancel_db=float(cut), residue_off_ps=float(residue["off"] * 1e12),
         residue_on_ps=float(residue["on"] * 1e12))


@cocotb.test()
async def short_converter_flag(dut):
    label = "converter too short"
    checks = Checks(label, dut._log)
    loop = Loop(dut, short_converter(blocks_for_run(), F_HIGH))
    await loop.start()
    await program(loop, F_HIGH)
    cycles = await loop.wait_for(lambda: loop.level("dtc_short") == 1, SHORT_LIMIT)
    checks.check(cycles is not None, f"{label}: dtc_short within {SHORT_LIMIT} cycles ({cycles})")
    seen = await loop.wait_status("DTC_SHORT", 64, every=4)
    checks.check(seen is not None, f"{label}: STATUS shows dtc_short within 64 cycles ({seen})")
    loop.stop()
    save(checks)


def window_errors(loop, first_cycle, windows):
    """fbd edges less reference cycles in each window of 256 reference cycles."""
    t_fbd = np.asarray(loop.record.t_s)
    errors = []
    for index in range(windows):
        start = (first_cycle + index * WINDOW) * TREF_PS * 1e-12
        stop = start + WINDOW * TREF_PS * 1e-12
        errors.append(int(np.count_nonzero((t_fbd >= start) & (t_fbd < stop))) - WINDOW)
    return errors


@cocotb.test()
async def slipping_lock(dut):
    label = "lock while slipping"
    checks = Checks(label, dut._log)
    loop = Loop(dut, blocks_for_run())
    await loop.start()
    await program(loop, F_MID)
    cycles = await locked_and_calibrated(loop, COLD_LIMIT)
    checks.check(cycles is not None, f"{label}: locked at 933.33 MHz ({cycles} cycles)")

    # Cut the pump and slow the oscillator by one cycle in SLIP_CYCLES
    loop.plant.freeze()
    loop.jump(1 - 1 / SLIP_CYCLES)
    first_cycle = int(loop.ref_cycles()) + 1
    total = SLIP_WINDOWS * WINDOW
    cycles_lost = await loop.wait_for(lambda: loop.level("lol") == 1, total)
    checks.check(cycles_lost is not None and cycles_lost <= SLIP_LIMIT,
                 f"{label}: lol within {SLIP_LIMIT} cycles of the change ({cycles_lost})")
    checks.check(loop.level("lock") == 0, f"{label}: lock falls with lol")

    # Watch the rest of the windows for a fresh lock while the loop still slips
    spent = int(loop.ref_cycles()) - first_cycle
    relocked = await loop.wait_for(lambda: loop.level("lock") == 1, max(total - spent, 1))
    checks.check(relocked is None, f"{label}: lock not granted again while slipping "
                                   f"over {SLIP_WINDOWS} windows ({relocked})")
    await loop.cycles(4)

    # Judge the windows before lol alone, as a detector without a running count would
    whole = (cycles_lost or SLIP_LIMIT) // WINDOW
    errors = window_errors(loop, first_cycle, whole)
    within = sum(abs(error) <= 1 for error in errors)
    dut._log.info("  %s: window errors before lol %s", label, errors)
    checks.check(whole >= 2 and within == whole,
                 f"{label}: every window before lol within one count, so windows alone keep "
                 f"lock ({within} of {whole})")
    check_codes(checks, loop, label)
    loop.stop()
    save(checks, slip_lol_cycles=cycles_lost if cycles_lost is not None else -1,
         slip_windows_within=within)


@cocotb.test()
async def steady_lock(dut):
    label = "lock held"
    checks = Checks(label, dut._log)
    loop = Loop(dut, blocks_for_run())
    await loop.start()
    await program(loop, F_MID)
    cycles = await locked_and_calibrated(loop, COLD_LIMIT)
    checks.check(cycles is not None, f"{label}: locked at 933.33 MHz ({cycles} cycles)")

    first_edge = len(loop.record.lol)
    first_cycle = int(loop.ref_cycles()) + 1
    total = STEADY_WINDOWS * WINDOW
    cycles_lost = await loop.wait_for(lambda: loop.level("lol") == 1 or loop.level("lock") == 0,
                                      total)
    checks.check(cycles_lost is None,
                 f"{label}: lock held and lol low over {STEADY_WINDOWS} windows ({cycles_lost})")
    await loop.cycles(4)
    tail = after(loop.record, first_edge)
    checks.check(tail["lol"].max() == 0 and tail["lock"].min() == 1,
                 f"{label}: lock high and lol low at every fbd edge")
    errors = window_errors(loop, first_cycle, STEADY_WINDOWS)
    dut._log.info("  %s: window errors %s", label, errors)
    checks.check(max(abs(error) for error in errors) <= 1 and abs(sum(errors)) <= 1,
                 f"{label}: fbd count within one of the reference, window by window and "
                 f"in total ({errors})")
    check_locked_error(checks, loop, label)
    check_codes(checks, loop, label)
    loop.stop()
    save(checks)


@cocotb.test()
async def cold_start_near_800(dut):
    await cold_start(dut, F_NEAR_800, "cold start 8 + 1/128")


@cocotb.test()
async def cold_start_near_1000(dut):
    await cold_start(dut, F_NEAR_1000, "cold start 10 + 1/2048")


async def write_channel(loop, fout_hz, gap=0, band=None, x_start=None, icp=None):
    """Write a channel's shadow registers, `gap` reference cycles apart, without CTRL."""
    nint, frac = channel(fout_hz)
    writes = [("NINT", nint), ("FRAC_LOW", frac & 0xFFFF), ("FRAC_HIGH", frac >> 16)]
    if band is not None:
        writes.append(("BAND_PRESET", band))
    if x_start is not None:
        writes.append(("X_PRESET", round(x_start * 32768)))
    for index, code in (icp or {}).items():
        writes.append((f"ICP{index}", code))
    errors = []
    for name, value in writes:
        errors.append(await loop.write(name, value))
        await loop.cycles(gap)
    return writes, errors


def channel_ctrl(fout_hz, lms=True, preset=True, extra=0):
    _, frac = channel(fout_hz)
    return (ENABLE | (FRAC_EN if frac else 0) | (LMS_EN if lms else 0)
            | (DITHER_EN if frac == 0 else 0) | (PRESET if preset else 0) | extra)


async def relock(loop, fout_hz, x_start=None):
    """Speed-bin change while running: the channel, band and x, then CTRL with preset."""
    band = expected_band(loop.blocks, fout_hz)
    x_start = optimum_x(loop.blocks, fout_hz) if x_start is None else x_start
    _, errors = await write_channel(loop, fout_hz, band=band, x_start=x_start)
    errors.append(await loop.write("CTRL", channel_ctrl(fout_hz)))
    return band, errors


async def restarted(loop):
    """Reference cycles until a restart written to CTRL has dropped lock and cal_done."""
    return await loop.wait_for(lambda: loop.level("lock") == 0 and loop.level("cal_done") == 0, 16)


@cocotb.test()
async def calibration_window(dut):
    label = "calibration window after lock"
    checks = Checks(label, dut._log)
    loop = Loop(dut, blocks_for_run())
    await loop.start()
    await program(loop, F_HIGH)
    cycles = await locked_and_calibrated(loop, COLD_LIMIT)
    checks.check(cycles is not None, f"{label}: locked at 1,066.67 MHz ({cycles} cycles)")

    # Relock with x preset at its optimum, where the first window judged would pass at once
    for fout in (F_LOW, F_MID, F_HIGH):
        name = f"{label}, relock to {fout / 1e6:,.2f} MHz"
        _, errors = await relock(loop, fout)
        checks.check(not any(errors), f"{name}: written without pslverr")
        checks.check(await restarted(loop) is not None, f"{name}: lock dropped by the restart")
        states = []
        locked = await loop.wait_for(lambda: states.append(loop.state()) or loop.level("lock") == 1,
                                     PRESET_LIMIT)
        done = await loop.wait_for(lambda: loop.level("cal_done") == 1, PRESET_LIMIT)
        dut._log.info("  %s: lock after %s cycles, cal_done %s cycles after lock", name, locked,
                      done)
        checks.check(STATES.index("ACQUIRE") in states,
                     f"{name}: the sequencer restarted at ACQUIRE")
        checks.check(locked is not None, f"{name}: lock within {PRESET_LIMIT} cycles ({locked})")
        checks.check(done is not None and done >= CAL_WINDOW,
                     f"{name}: cal_done no sooner than one window of {CAL_WINDOW} cycles after "
                     f"lock ({done})")
    check_codes(checks, loop, label)
    loop.stop()
    save(checks)


@cocotb.test()
async def shadowed_channel(dut):
    label = "shadowed channel"
    checks = Checks(label, dut._log)
    icp_reset = [8, 7, 7, 7, 7, 7, 7, 7]
    for gap in WRITE_GAPS:
        name = f"{label}, writes {gap} cycles apart"
        loop = Loop(dut, blocks_for_run())
        await loop.start()
        band_low = expected_band(loop.blocks, F_LOW)
        await program(loop, F_LOW, preset=True, band=band_low, x_start=optimum_x(loop.blocks, F_LOW))
        cycles = await locked_and_calibrated(loop, COLD_LIMIT)
        checks.check(cycles is not None, f"{name}: locked at 800 MHz ({cycles} cycles)")
        icp_low = loop.level("icp")
        ctrl = await loop.read("CTRL")

        # Write the 1,066.67 MHz channel slowly, with new pump codes for both bands
        band_high = expected_band(loop.blocks, F_HIGH)
        icp = {band_low: icp_reset[band_low] - 1, band_high: icp_reset[band_high] - 1}
        first_edge = len(loop.record.n)
        states = []
        watch = cocotb.start_soon(loop.wait_for(lambda: states.append(loop.state()) and False,
                                                10 ** 6))
        writes, errors = await write_channel(loop, F_HIGH, gap, band=band_high,
                                             x_start=optimum_x(loop.blocks, F_HIGH), icp=icp)
        watch.cancel()
        checks.check(not any(errors), f"{name}: shadows written without pslverr")
        tail = after(loop.record, first_edge)
        checks.check(tail["lol"].max() == 0 and tail["lock"].min() == 1,
                     f"{name}: lock held and lol low until CTRL")
        checks.check(set(states) == {STATES.index("LOCKED")},
                     f"{name}: sequencer stays in LOCKED, no band search "
                     f"({sorted(STATES[state] for state in set(states))})")
        checks.check(tail["n"].min() >= 7 and tail["n"].max() <= 9 and np.all(tail["band"] == band_low),
                     f"{name}: N within 7 to 9 and band {band_low} until CTRL "
                     f"(N {tail['n'].min()} to {tail['n'].max()})")
        checks.check(loop.level("icp") == icp_low,
                     f"{name}: pump code {icp_low} kept until CTRL ({loop.level('icp')})")
        readback = {register: await loop.read(register) for register, _ in writes}
        checks.check(readback == dict(writes), f"{name}: shadows read back as written")
        checks.check(await loop.read("CTRL") == ctrl, f"{name}: CTRL unchanged by the shadows")

        # Apply them together
        error = await loop.write("CTRL", channel_ctrl(F_HIGH))
        checks.check(not error, f"{name}: CTRL with preset written without pslverr")
        checks.check(await restarted(loop) is not None, f"{name}: lock dropped by the restart")
        first_edge = len(loop.record.n) + APPLY_EDGES
        cycles = await locked_and_calibrated(loop, PRESET_LIMIT)
        checks.check(cycles is not None, f"{name}: lock and cal_done at 1,066.67 MHz within "
                                         f"{PRESET_LIMIT} cycles ({cycles})")
        await loop.cycles(SETTLE_EDGES)
        tail = after(loop.record, first_edge)
        checks.check(tail["n"].min() >= 9 and tail["n"].max() <= 12,
                     f"{name}: N within 9 to 12 after CTRL ({tail['n'].min()} to {tail['n'].max()})")
        checks.check(loop.level("band") == band_high and loop.level("icp") == icp[band_high],
                     f"{name}: band {band_high} with pump code {icp[band_high]} after CTRL "
                     f"(band {loop.level('band')}, code {loop.level('icp')})")
        check_locked_error(checks, loop, name)
        check_codes(checks, loop, name)

        # A new channel applied without preset searches the band again
        if gap == WRITE_GAPS[-1]:
            await write_channel(loop, F_MID)
            states = []
            await loop.write("CTRL", channel_ctrl(F_MID, preset=False))
            searched = await loop.wait_for(
                lambda: states.append(loop.state()) or states[-1] == STATES.index("BAND_SEARCH"), 16)
            checks.check(searched is not None,
                         f"{name}: CTRL without preset at a new channel starts a band search "
                         f"({searched} cycles)")
            cycles = await locked_and_calibrated(loop, COLD_LIMIT)
            await loop.cycles(SETTLE_EDGES)
            expected = expected_band(loop.blocks, F_MID)
            checks.check(cycles is not None and loop.level("band") == expected,
                         f"{name}: lock and cal_done at 933.33 MHz in band {expected} "
                         f"({cycles} cycles, band {loop.level('band')})")
        loop.stop()
    save(checks)


@cocotb.test()
async def preset_strobe(dut):
    label = "preset strobe"
    checks = Checks(label, dut._log)
    loop = Loop(dut, blocks_for_run())
    await loop.start()
    await program(loop, F_HIGH)
    cycles = await locked_and_calibrated(loop, COLD_LIMIT)
    checks.check(cycles is not None, f"{label}: locked at 1,066.67 MHz ({cycles} cycles)")
    await relock(loop, F_MID)
    checks.check(await restarted(loop) is not None, f"{label}: lock dropped by the relock")
    cycles = await locked_and_calibrated(loop, PRESET_LIMIT)
    checks.check(cycles is not None, f"{label}: preset relock at 933.33 MHz ({cycles} cycles)")

    # Read-modify-write of CTRL to set dcc_en
    ctrl = await loop.read("CTRL")
    checks.check(not ctrl & PRESET, f"{label}: CTRL reads preset 0 (0x{ctrl:02x})")
    first_edge = len(loop.record.n)
    states = []
    await loop.write("CTRL", ctrl | DCC_EN)
    lost = await loop.wait_for(lambda: states.append(loop.state())
                               or loop.level("lock") == 0 or loop.level("cal_done") == 0,
                               HOLD_CYCLES)
    tail = after(loop.record, first_edge)
    checks.check(lost is None, f"{label}: lock and cal_done held {HOLD_CYCLES} cycles ({lost})")
    checks.check(set(states) == {STATES.index("LOCKED")},
                 f"{label}: sequencer stays in LOCKED "
                 f"({sorted(STATES[state] for state in set(states))})")
    checks.check(tail["force"].max() == 0 and tail["pfd_en"].min() == 1 and tail["lol"].max() == 0,
                 f"{label}: force low, pfd_en high and lol low at every fbd edge")
    checks.check(loop.level("dcc_en") == 1, f"{label}: dcc_en set")
    checks.check(await loop.read("CTRL") == ctrl | DCC_EN, f"{label}: CTRL reads back the write")
    check_codes(checks, loop, label)
    loop.stop()
    save(checks)


@cocotb.test()
async def calibration_fail_clears(dut):
    label = "cal_fail cleared by CAL"
    checks = Checks(label, dut._log)
    loop = Loop(dut, blocks_for_run(), sgn_stuck=1)
    await loop.start()
    await program(loop, F_MID)
    cycles = await loop.wait_status("CAL_FAIL", CAL_FAIL_LIMIT)
    checks.check(cycles is not None, f"{label}: cal_fail with sgn stuck ({cycles} cycles)")

    # Free sgn, then drop every band so that lock is lost and found again
    loop.plant.sgn_stuck = None
    loop.jump(0.85)
    both = []
    entries = []

    def follow():
        state, fail = loop.state(), loop.cal_fail()
        if entries and entries[-1][0] != state:
            entries.append((state, fail))
        elif not entries:
            entries.append((state, fail))
        both.append(loop.level("cal_done") == 1 and fail == 1)
        return loop.level("lock") == 1 and loop.level("cal_done") == 1

    lost = await loop.wait_for(lambda: loop.level("lol") == 1, LOL_LIMIT)
    checks.check(lost is not None, f"{label}: lol after the jump ({lost} cycles)")
    cycles = await loop.wait_for(follow, COLD_LIMIT)
    checks.check(cycles is not None, f"{label}: lock and cal_done again ({cycles} cycles)")
    cal_entries = [fail for state, fail in entries if state == STATES.index("CAL")]
    checks.check(len(cal_entries) > 0 and cal_entries[0] == 0,
                 f"{label}: cal_fail low on the first cycle in CAL ({cal_entries})")
    checks.check(not any(both), f"{label}: cal_done and cal_fail never high together")
    status = await loop.read("STATUS")
    checks.check((status >> STATUS_BITS["CAL_DONE"]) & 1 and not (status >> STATUS_BITS["CAL_FAIL"]) & 1,
                 f"{label}: STATUS shows cal_done without cal_fail (0x{status:04x})")
    loop.stop()
    save(checks)


@cocotb.test()
async def state_durations(dut):
    label = "state durations"
    checks = Checks(label, dut._log)
    loop = Loop(dut, blocks_for_run())
    await loop.start()
    await program(loop, F_HIGH)
    trace = []
    cycles = await loop.wait_for(lambda: trace.append(loop.state()) or loop.level("cal_done") == 1,
                                 COLD_LIMIT)
    checks.check(cycles is not None, f"{label}: cold start at 1,066.67 MHz to cal_done ({cycles})")

    # Count the cycles of each finished visit, the first visit of each state kept
    durations = {}
    start = 0
    for index in range(1, len(trace)):
        if trace[index] != trace[start]:
            name = STATES[trace[start]] if 0 <= trace[start] < len(STATES) else str(trace[start])
            durations.setdefault(name, index - start)
            start = index
    dut._log.info("  %s: %s", label, durations)
    for name, expected in STATE_CYCLES.items():
        checks.check(durations.get(name) == expected,
                     f"{label}: {name} lasts {expected} cycles ({durations.get(name)})")
    for name in ("LOCK_WAIT", "CAL"):
        checks.check(name in durations, f"{label}: {name} visited ({durations.get(name)})")
    loop.stop()
    save(checks, state_cycles=durations)


@cocotb.test()
async def aligner_rail(dut):
    label = "aligner off its rail"
    checks = Checks(label, dut._log)
    loop = Loop(dut, blocks_for_run())
    await loop.start()
    await program(loop, F_MID)
    cycles = await locked_and_calibrated(loop, COLD_LIMIT)
    checks.check(cycles is not None, f"{label}: locked at 933.33 MHz ({cycles} cycles)")
    pa_locked = loop.level("pa")

    # Hold sgn high until the aligner sits on code 0 with its drift wound up, then free it
    loop.plant.sgn_stuck = 1
    pinned = await loop.wait_for(lambda: loop.level("pa") == 0, HOLD_CYCLES)
    await loop.cycles(HOLD_CYCLES)
    checks.check(pinned is not None and loop.level("pa") == 0,
                 f"{label}: pa on code 0 with sgn stuck ({pinned} cycles)")
    loop.plant.sgn_stuck = None
    first_edge = len(loop.record.pa)
    freed = await loop.wait_for(lambda: loop.level("pa") > 8, HOLD_CYCLES)
    await loop.cycles(HOLD_CYCLES)
    tail = after(loop.record, first_edge)
    pa_mean = tail["pa"][-SETTLE_EDGES:].mean()
    checks.check(freed is not None, f"{label}: pa leaves code 0 once sgn is free ({freed} cycles)")
    checks.check(abs(pa_mean - pa_locked) <= 8,
                 f"{label}: pa back near its locked code {pa_locked} ({pa_mean:.1f})")
    checks.check(loop.level("lock") == 1, f"{label}: lock held")
    check_codes(checks, loop, label)
    loop.stop()
    save(checks)
