"""Count-to-code maps for the calibration logic, fitted from corner runs.

The logic maps a ramp count to a leg code as (count - offset) * gain / 16,
rounded and held within 0..15. For each side and mode we take, at every
corner, the code whose slew lands on the aim (from the slew-against-code
table of that corner), and pick the integer offset and gain that come
closest to those codes over all corners.
"""

import numpy as np


class CodeMapError(ValueError):
    pass


def code_of(count, offset, gain):
    """The logic's map, integer for integer (see rtl/pislew_ctrl.sv)."""
    if count <= offset:
        return 0
    return min(15, ((count - offset) * gain + 8) // 16)


def best_code(slews, aim):
    """Fractional code whose slew meets the aim, from slews at codes 0..15.

    The slew must rise with the code; the answer is held to 0..15 when the
    aim lies outside the table.
    """
    slews = np.asarray(slews, dtype=float)
    if slews.shape != (16,) or not np.all(np.isfinite(slews)) or np.any(slews <= 0):
        raise CodeMapError("need sixteen positive slews, one for each code")
    if np.any(np.diff(slews) <= 0):
        raise CodeMapError("slew does not rise with the code")
    if aim <= slews[0]:
        return 0.0
    if aim >= slews[-1]:
        return 15.0
    return float(np.interp(np.log(aim), np.log(slews), np.arange(16)))


def fit(counts, codes, offsets=range(0, 128), gains=range(1, 65)):
    """Integer offset and gain whose map comes closest to the codes.

    Returns (offset, gain, worst error in codes)."""
    counts = [int(c) for c in counts]
    codes = [float(c) for c in codes]
    if len(counts) != len(codes) or len(counts) < 2:
        raise CodeMapError("need a code for every count, at two corners at least")
    best = None
    for offset in offsets:
        for gain in gains:
            errors = [abs(code_of(n, offset, gain) - c) for n, c in zip(counts, codes)]
            key = (max(errors), sum(e * e for e in errors))
            if best is None or key < best[0]:
                best = (key, offset, gain)
    (worst, _), offset, gain = best
    return offset, gain, worst
