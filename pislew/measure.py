"""Edge, duty, bit and stress measurements on transient waveforms.

Times are in seconds and voltages in volts throughout; slews come out in V/ns.
Every function refuses empty, non-finite or unsorted input rather than return
a figure that looks like a pass.
"""

import numpy as np


class MeasureError(ValueError):
    pass


def _check(t, *waves):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("time axis needs at least two points")
    if not np.all(np.isfinite(t)):
        raise MeasureError("time axis has non-finite values")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time axis is not sorted")
    out = [t]
    for w in waves:
        w = np.asarray(w, dtype=float)
        if w.shape != t.shape:
            raise MeasureError("waveform and time axis differ in length")
        if not np.all(np.isfinite(w)):
            raise MeasureError("waveform has non-finite values")
        out.append(w)
    return out


def crossings(t, v, level):
    """Times where v crosses level, linearly interpolated, and their sense.

    Returns (times, senses) with sense +1 for upward and -1 for downward.
    A sample exactly on the level counts once, at the side it leaves to.
    """
    t, v = _check(t, v)
    above = v >= level
    flips = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = v[flips], v[flips + 1]
    t0, t1 = t[flips], t[flips + 1]
    with np.errstate(divide="ignore", invalid="ignore"):
        frac = np.where(v1 != v0, (level - v0) / (v1 - v0), 0.0)
    times = t0 + frac * (t1 - t0)
    senses = np.where(above[flips + 1], 1, -1)
    return times, senses


def slews(t, v, low, high, lo_pct=20.0, hi_pct=80.0):
    """Rise and fall slews (V/ns) between lo_pct and hi_pct of low..high.

    Each rising edge pairs an upward crossing of the high threshold with the
    last upward crossing of the low threshold before it (and the reverse for
    falling edges), so a glitch that turns back does not count as an edge.
    """
    if not high > low:
        raise MeasureError(f"settled swing is not positive ({low} to {high})")
    t, v = _check(t, v)
    swing = high - low
    v_lo = low + swing * lo_pct / 100.0
    v_hi = low + swing * hi_pct / 100.0
    dv = v_hi - v_lo

    t_lo, s_lo = crossings(t, v, v_lo)
    t_hi, s_hi = crossings(t, v, v_hi)
    events = sorted(
        [(x, "lo", s) for x, s in zip(t_lo, s_lo)] + [(x, "hi", s) for x, s in zip(t_hi, s_hi)]
    )

    rises, falls = [], []
    last_lo_up = last_hi_down = None
    for time, which, sense in events:
        if which == "lo" and sense > 0:
            last_lo_up = time
        elif which == "hi" and sense > 0:
            if last_lo_up is not None:
                rises.append(dv / ((time - last_lo_up) * 1e9))
            last_lo_up = None
        elif which == "hi" and sense < 0:
            last_hi_down = time
        elif which == "lo" and sense < 0:
            if last_hi_down is not None:
                falls.append(dv / ((time - last_hi_down) * 1e9))
            last_hi_down = None
    return np.array(rises), np.array(falls)


def held_runs(t, data, level, min_s, after=None):
    """Stretches where data holds one side of level for at least min_s.

    Returns a list of (start, end, bit), bit True for a high run. Only runs
    that end after `after` are kept. The ends of the waveform close runs too.
    """
    t, data = _check(t, data)
    if min_s <= 0:
        raise MeasureError("a held run needs a positive length")
    times, senses = crossings(t, data, level)
    starts = np.concatenate(([t[0]], times))
    ends = np.concatenate((times, [t[-1]]))
    bits = np.concatenate(([data[0] >= level], senses > 0))
    runs = []
    for start, end, bit in zip(starts, ends, bits):
        if end - start >= min_s and (after is None or end > after):
            runs.append((float(start), float(end), bool(bit)))
    return runs


def settled_levels(t, v, runs, window_s=2e-9, flat_v=0.02):
    """Settled low and high levels of v, taken at the ends of long held runs.

    runs: (start, end, bit) of the stimulus, as from held_runs. v is averaged
    over the last window_s of each run, where it must move by less than
    flat_v. Returns the medians over the low and over the high runs.
    """
    t, v = _check(t, v)
    lows, highs = [], []
    for start, end, bit in runs:
        if end - start < window_s:
            raise MeasureError(f"run at {start * 1e9:.1f} ns is shorter than the settling window")
        if end - window_s < t[0] or end > t[-1]:
            raise MeasureError(f"run ending at {end * 1e9:.1f} ns lies outside the waveform")
        grid = np.linspace(end - window_s, end, 201)
        part = np.interp(grid, t, v)
        if np.ptp(part) > flat_v:
            raise MeasureError(
                f"not settled at the end of the run at {end * 1e9:.1f} ns "
                f"(moves {np.ptp(part) * 1e3:.0f} mV)")
        (highs if bit else lows).append(float(np.mean(part)))
    if not lows or not highs:
        raise MeasureError("settled levels need a long low run and a long high run")
    return float(np.median(lows)), float(np.median(highs))


def duty_cycles(t, v, level):
    """Duty cycle (%) of each whole period between upward crossings of level."""
    times, senses = crossings(t, v, level)
    ups = times[senses > 0]
    downs = times[senses < 0]
    duties = []
    for start, end in zip(ups[:-1], ups[1:]):
        inside = downs[(downs > start) & (downs < end)]
        if inside.size != 1:
            raise MeasureError("a period between rising crossings lacks exactly one falling one")
        duties.append(100.0 * (inside[0] - start) / (end - start))
    return np.array(duties)


def bit_errors(t, data, pad, starts, period, data_level, pad_level):
    """Bits whose PAD level at the end of their slot differs from DATA.

    DATA is read at the middle of each slot, PAD at the end, which allows PAD
    up to one bit of latency. Returns (errors, bits compared).
    """
    t, data, pad = _check(t, data, pad)
    starts = np.asarray(starts, dtype=float)
    if starts.size == 0:
        raise MeasureError("no bit slots to compare")
    if period <= 0:
        raise MeasureError("bit period must be positive")
    if starts[0] < t[0] or starts[-1] + period > t[-1]:
        raise MeasureError("bit slots run outside the waveform")
    sent = np.interp(starts + period / 2, t, data) > data_level
    got = np.interp(starts + period, t, pad) > pad_level
    return int(np.count_nonzero(sent != got)), int(starts.size)


def average_power(t, pairs, t_from, t_to):
    """Mean power (W) delivered by supplies over [t_from, t_to].

    pairs: (voltage, current) waveforms of each supply source, with ngspice's
    sign, where a source that delivers power carries negative current.
    """
    if not t_to > t_from:
        raise MeasureError("power window is empty")
    t = _check(t)[0]
    if t_from < t[0] or t_to > t[-1]:
        raise MeasureError("power window runs outside the waveform")
    if not pairs:
        raise MeasureError("no supplies given")
    grid = np.linspace(t_from, t_to, 20001)
    total = np.zeros_like(grid)
    for volts, amps in pairs:
        _, volts, amps = _check(t, volts, amps)
        total += -np.interp(grid, t, volts) * np.interp(grid, t, amps)
    return float(np.trapezoid(total, grid) / (t_to - t_from))


def ripple(t, v, t_from, t_to, min_points=20):
    """Peak-to-peak excursion of v over [t_from, t_to], from the simulator's own points."""
    if not t_to > t_from:
        raise MeasureError("ripple window is empty")
    t, v = _check(t, v)
    if t_from < t[0] or t_to > t[-1]:
        raise MeasureError("ripple window runs outside the waveform")
    inside = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(inside) < min_points:
        raise MeasureError("too few points in the ripple window")
    return float(v[inside].max() - v[inside].min())


def peak_stress(devices, voltage, t, t_from=None, with_time=False):
    """Largest |V| across any terminal pair of each device.

    devices: (name, model, {terminal: node}) as from pislew.netlist.
    voltage: callable node -> waveform array (node '0' is ground).
    Returns a list of (volts, device, 'a-b') sorted worst first, with the
    time of each peak as a fourth item when with_time is set.
    """
    t = np.asarray(t, dtype=float)
    keep = np.ones(t.shape, dtype=bool) if t_from is None else t >= t_from
    if not keep.any():
        raise MeasureError("no samples in the stress window")
    kept_t = t[keep]
    cache = {}

    def wave(node):
        if node not in cache:
            w = np.zeros(t.shape) if node == "0" else np.asarray(voltage(node), dtype=float)
            if w.shape != t.shape:
                raise MeasureError(f"node {node}: waveform and time axis differ")
            if not np.all(np.isfinite(w[keep])):
                raise MeasureError(f"node {node}: non-finite voltage")
            cache[node] = w[keep]
        return cache[node]

    results = []
    for name, _, terms in devices:
        items = list(terms.items())
        for i in range(len(items)):
            for j in range(i + 1, len(items)):
                (ta, na), (tb, nb) = items[i], items[j]
                if na == nb:
                    continue
                across = np.abs(wave(na) - wave(nb))
                where = int(np.argmax(across))
                item = (float(across[where]), name, f"{ta}-{tb}")
                results.append(item + (float(kept_t[where]),) if with_time else item)
    if not results:
        raise MeasureError("no device terminal pairs to judge")
    results.sort(key=lambda r: -r[0])
    return results
