"""Waveform measurements for benches."""

import math
from pathlib import Path

import numpy as np


def _series(t, v, minimum=2):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError(f"time and values differ in shape: {t.shape} vs {v.shape}")
    if len(t) < minimum:
        raise ValueError(f"too few samples: {len(t)} (need {minimum})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("time or values hold NaN or infinity")
    if np.any(np.diff(t) <= 0):
        index = int(np.argmax(np.diff(t) <= 0))
        raise ValueError(f"time is not increasing at sample {index + 1} (t = {t[index + 1]:g})")
    return t, v


def _edges(edges, label, minimum=1):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < minimum:
        raise ValueError(f"{label}: {edges.size} edges, need at least {minimum}")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError(f"{label}: edge times must be finite and increasing")
    return edges


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def load_wrdata(path, names=None):
    """Read ngspice wrdata output (wr_singlescale, wr_vecnames); return (t, {name: array}).

    Names match without regard to case. With names given, only those vectors are returned.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # Check the header
    header = lines[0]
    if _is_number(header[0]):
        raise ValueError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
    if header[0].lower() != "time":
        raise ValueError(f"{path}: first column is {header[0]!r}, not time")
    keys = [name.lower() for name in header[1:]]
    if "time" in keys:
        raise ValueError(f"{path}: time column repeated (set wr_singlescale)")
    if len(set(keys)) != len(keys) or not keys:
        raise ValueError(f"{path}: vector names missing or repeated: {header[1:]}")

    # Parse the rows
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            text = " ".join(fields)
            raise ValueError(f"{path}:{number}: non-numeric field in {text!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, need at least 2")
    data = np.array(rows)

    # Drop repeated time points
    # ngspice writes a breakpoint (a PWL corner) twice at the same time. The later sample is
    # kept; time that runs backwards is still refused below.
    repeated = np.diff(data[:, 0]) == 0
    if np.any(repeated):
        data = data[np.concatenate([~repeated, [True]])]
    try:
        t, _ = _series(data[:, 0], data[:, 0])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinity in the data")

    # Pick the vectors
    vectors = {name: data[:, i + 1] for i, name in enumerate(header[1:])}
    if names is None:
        return t, vectors
    found = {}
    for name in names:
        if name.lower() not in keys:
            raise ValueError(f"{path}: no vector {name!r} (has {', '.join(header[1:])})")
        found[name] = data[:, keys.index(name.lower()) + 1]
    return t, found


def crossings(t, v, level, edge="rise", hysteresis=0.0):
    """Return the linearly interpolated times (s) where v crosses level on the given edge.

    A crossing counts only if v has gone beyond level by hysteresis on the other side since the
    last counted crossing, so ringing about the level is not counted twice. May be empty.
    """
    t, v = _series(t, v)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative")

    # Turn a falling edge into a rising one
    s = v - level if edge == "rise" else level - v
    candidates = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    armed = np.cumsum(s <= -hysteresis)

    # Keep candidates armed since the last one kept
    times = []
    last = -1
    for i in candidates:
        if armed[i] - (armed[last] if last >= 0 else 0) > 0:
            times.append(t[i] + (t[i + 1] - t[i]) * (-s[i]) / (s[i + 1] - s[i]))
            last = i
    return np.array(times)


def frequency(t, v, level, skip=0, hysteresis=0.0):
    """Return the mean frequency (Hz) over the rising edges left after skipping the first skip."""
    rises = crossings(t, v, level, "rise", hysteresis)[skip:]
    if len(rises) < 2:
        raise ValueError(f"{len(rises)} rising edges after skipping {skip}, need at least 2")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def duty(t, v, level, skip=0, hysteresis=0.0):
    """Return the high time in percent, summed over whole periods from rising edge skip onward."""
    rises = crossings(t, v, level, "rise", hysteresis)[skip:]
    falls = crossings(t, v, level, "fall", hysteresis)
    if len(rises) < 2:
        raise ValueError(f"{len(rises)} rising edges after skipping {skip}, need at least 2")

    # Find the one fall inside each period
    high = 0.0
    for k in range(len(rises) - 1):
        inside = falls[(falls > rises[k]) & (falls < rises[k + 1])]
        if len(inside) != 1:
            raise ValueError(f"period {k} ({rises[k]:g} s) holds {len(inside)} falling edges")
        high += inside[0] - rises[k]
    return 100.0 * high / (rises[-1] - rises[0])


def count_periods(clock_edges, out_edges):
    """Return the number of clock edges in each [out_k, out_k+1) interval, as a list of ints.

    The clock edges must cover the span of the out edges, so that no count is cut short.
    """
    clock = _edges(clock_edges, "clock edges", 2)
    out = _edges(out_edges, "out edges", 2)
    if clock[0] > out[0] or clock[-1] < out[-1]:
        raise ValueError(f"clock edges ({clock[0]:g} to {clock[-1]:g} s) do not cover "
                         f"the out edges ({out[0]:g} to {out[-1]:g} s)")
    index = np.searchsorted(clock, out, side="left")
    return [int(n) for n in np.diff(index)]


def period_errors(counts, expected, latency=0, minimum=8):
    """Return how many counts differ from the expected moduli.

    counts[k + latency] is compared with expected[k], where latency is the number of out periods
    by which the divider lags its modulus sequence.
    """
    counts = list(counts)
    expected = list(expected)
    if len(counts) != len(expected):
        raise ValueError(f"{len(counts)} counts but {len(expected)} expected moduli")
    if latency < 0:
        raise ValueError("latency must not be negative")
    pairs = list(zip(counts[latency:], expected[:len(expected) - latency]))
    if len(pairs) < minimum:
        raise ValueError(f"{len(pairs)} periods to compare, need at least {minimum}")
    return sum(1 for count, modulus in pairs if count != modulus)


def edges_per_cycle(ref_edges, edges, period):
    """Return how many edges fall in (t_ref - period/2, t_ref + period/2] for each reference edge.

    A locked cycle holds exactly one; none or two is a slip.
    """
    ref = np.asarray(ref_edges, dtype=float)
    if ref.ndim != 1 or not np.all(np.isfinite(ref)) or np.any(np.diff(ref) <= 0):
        raise ValueError("reference edges must be finite and increasing")
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be finite and increasing")
    if not period > 0:
        raise ValueError(f"period must be positive, not {period!r}")
    half = 0.5 * period
    return (np.searchsorted(edges, ref + half, side="right")
            - np.searchsorted(edges, ref - half, side="right"))


def phase_errors(ref_edges, fb_edges):
    """Return t_fb - t_ref (s) for each reference edge; positive when fb is late.

    Each reference edge pairs with the one fb edge in (t_ref - T/2, t_ref + T/2], where T is the
    median reference period. A window holding no fb edge or several is refused.
    """
    ref = _edges(ref_edges, "reference edges", 2)
    fb = _edges(fb_edges, "fb edges", 1)
    half = 0.5 * float(np.median(np.diff(ref)))
    low = np.searchsorted(fb, ref - half, side="right")
    found = edges_per_cycle(ref, fb, 2 * half)
    if np.any(found != 1):
        k = int(np.argmax(found != 1))
        raise ValueError(f"reference edge {k} ({ref[k]:g} s) has {found[k]} fb edges within "
                         f"half a period, so the pairing is ambiguous")
    return fb[low] - ref


def lock_cycles(errors, counts, expected_counts, tol):
    """Return how many cycles, counted back from the last, are locked.

    A cycle is locked when |error| <= tol and its count equals the expected count, which is one
    modulus or one per cycle.
    """
    errors = np.asarray(errors, dtype=float)
    counts = np.asarray(counts)
    expected = np.asarray(expected_counts)
    if errors.ndim != 1 or len(errors) == 0:
        raise ValueError("no cycles given")
    if expected.ndim == 0:
        expected = np.full(errors.shape, expected)
    if counts.shape != errors.shape or expected.shape != errors.shape:
        raise ValueError(f"lengths differ: {len(errors)} errors, {counts.size} counts, "
                         f"{expected.size} expected counts")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors hold NaN or infinity")
    good = (np.abs(errors) <= tol) & (counts == expected)
    bad = np.nonzero(~good)[0]
    return int(len(good) if len(bad) == 0 else len(good) - 1 - bad[-1])


def locked_window(ref_edges, locked, cycles):
    """Return (t_start, t_stop) of the last `cycles` reference periods, inside the locked span.

    The last `locked` of ref_edges are locked cycles. The window ends on the last edge and
    starts no earlier than the first locked edge, so it needs locked > cycles; otherwise the
    figures it would give are not locked figures and it is refused.
    """
    ref = _edges(ref_edges, "reference edges", 2)
    locked = int(locked)
    cycles = int(cycles)
    if cycles < 1:
        raise ValueError(f"a window needs at least one period, not {cycles}")
    if locked > len(ref):
        raise ValueError(f"{locked} locked cycles but only {len(ref)} reference edges")
    if locked <= cycles:
        raise ValueError(f"{locked} locked cycles, a window of {cycles} periods needs "
                         f"{cycles + 1} or more")
    return float(ref[-cycles - 1]), float(ref[-1])


def quantization_phase(moduli, ratio, vco_period):
    """Return the divider's running phase error (s) at each compared edge.

    moduli[k] is the count of the fb period that ends at compared edge k, and ratio the mean
    division ratio, so a longer count puts that edge later and reads positive.
    """
    moduli = np.asarray(moduli, dtype=float)
    if moduli.ndim != 1 or len(moduli) == 0 or not np.all(np.isfinite(moduli)):
        raise ValueError("moduli must be a non-empty list of numbers")
    if not (ratio > 0 and vco_period > 0):
        raise ValueError("ratio and vco_period must be positive")
    return np.cumsum(moduli - ratio) * vco_period


def residue_fit(errors, phase, minimum=20):
    """Return (gain, offset) of errors = gain * phase + offset by least squares.

    With a constant phase there is nothing to fit a gain to, so the gain is 0.
    """
    errors = np.asarray(errors, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if errors.shape != phase.shape or errors.ndim != 1:
        raise ValueError(f"{errors.shape} errors against {phase.shape} phases")
    if len(errors) < minimum:
        raise ValueError(f"{len(errors)} cycles to fit the residue, need {minimum}")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(phase))):
        raise ValueError("errors and phases must be finite")
    centred = phase - np.mean(phase)
    spread = float(np.sum(centred ** 2))
    if spread == 0:
        return 0.0, float(np.mean(errors))
    gain = float(np.sum(centred * (errors - np.mean(errors))) / spread)
    return gain, float(np.mean(errors) - gain * np.mean(phase))


def rms(values):
    """Return the root mean square about zero (no mean is removed)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold NaN or infinity")
    return float(np.sqrt(np.mean(values ** 2)))


def settle_time(times, errors, tol, after, hold=3):
    """Return the first sample time at or after `after` from which |error| stays within tol.

    At least hold samples must be within tol at the end, otherwise settling is undecided.
    """
    times, errors = _series(times, errors, 1)
    keep = times >= after
    times, errors = times[keep], errors[keep]
    if len(times) < hold:
        raise ValueError(f"{len(times)} samples after {after:g}, need at least {hold}")
    bad = np.nonzero(np.abs(errors) > tol)[0]
    first = 0 if len(bad) == 0 else bad[-1] + 1
    if len(times) - first < hold:
        raise ValueError(f"only {len(times) - first} samples within tol at the end, "
                         f"need {hold} to call it settled")
    return float(times[first])


def ref_spur_dbc(t, vctl, kvco_hz_per_v, fref=100e6, cycles=None, points=64):
    """Return the reference spur (dBc) from the fref ripple on vctl, as a narrowband FM sideband.

    vctl is resampled on the last `cycles` whole reference periods (all there are by default),
    and the amplitude A of its fref component gives 20*log10(kvco*A/(2*fref)).
    """
    t, vctl = _series(t, vctl)
    period = 1.0 / fref
    available = int(math.floor((t[-1] - t[0]) / period * (1 + 1e-9)))
    cycles = available if cycles is None else int(cycles)
    if cycles < 10 or cycles > available:
        raise ValueError(f"{cycles} reference periods asked, {available} available, "
                         f"need 10 or more")

    # Resample the window uniformly
    samples = cycles * points
    grid = t[-1] - cycles * period + np.arange(samples) * (period / points)
    ripple = np.interp(grid, t, vctl)

    # Fit the fref component
    # An offset and a ramp are fitted with it, so that a loop still settling does not leak into
    # the bin. With no drift this equals the single-bin DFT.
    phase = 2 * np.pi * fref * (grid - grid[0])
    basis = np.column_stack([np.ones(samples), grid - grid.mean(), np.cos(phase), np.sin(phase)])
    coefficients = np.linalg.lstsq(basis, ripple, rcond=None)[0]
    amplitude = math.hypot(coefficients[2], coefficients[3])
    if amplitude == 0:
        return -math.inf
    return 20 * math.log10(kvco_hz_per_v * amplitude / (2 * fref))


def mean_power_mw(t, current, vdd, t_start, t_stop):
    """Return the mean supply power (mW) over [t_start, t_stop], trapezoidal in time.

    current is the supply source's current as ngspice reports it, flowing into the source's
    + node, so a supply that delivers power reads negative. The power returned is -vdd * mean
    current, positive for a supply that delivers power. A mean current of the wrong sign is
    refused as a swapped probe.
    """
    t, current = _series(t, current)
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s is not inside "
                         f"{t[0]:g} to {t[-1]:g} s")

    # Integrate over the window
    inside = (t > t_start) & (t < t_stop)
    grid = np.concatenate([[t_start], t[inside], [t_stop]])
    samples = np.interp(grid, t, current)
    mean = float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2)) / (t_stop - t_start)
    if mean >= 0:
        raise ValueError(f"mean supply current is {mean:g} A, not negative: the source does not "
                         f"deliver power, so the probe or its sign is wrong")
    return -vdd * mean * 1e3
