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


CLOCK_NS = 10.0
SYNC_CYCLES = 2


def count_of(ramp_ns):
    """The count the logic latches for a ramp of ramp_ns from GO to the trip:
    GO and the trip both leave a clock edge, so the nearest whole number of
    periods, plus the trip synchroniser's two flops."""
    if not ramp_ns > 0:
        raise CodeMapError(f"ramp time {ramp_ns} ns is not positive")
    return int(round(ramp_ns / CLOCK_NS)) + SYNC_CYCLES


def read_slews(path):
    """Slew against code from a tables CSV: {(corner, mode): (codes, rises, falls)}."""
    import csv
    table = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            key = (row["corner"], row["mode"])
            table.setdefault(key, []).append((int(row["code"]), float(row["rise_vns"]), float(row["fall_vns"])))
    if not table:
        raise CodeMapError(f"{path}: no rows")
    out = {}
    for key, rows in table.items():
        rows.sort()
        codes = np.array([r[0] for r in rows], dtype=float)
        out[key] = (codes, np.array([r[1] for r in rows]), np.array([r[2] for r in rows]))
    return out


def on_all_codes(codes, slews):
    """Slews at codes 0..15, interpolated on log slew between the tabled codes."""
    if codes[0] != 0 or codes[-1] != 15:
        raise CodeMapError("the table must hold codes 0 and 15")
    return np.exp(np.interp(np.arange(16), codes, np.log(slews)))


def common_aim(tables):
    """The slew every corner can reach best: the geometric mean of the fastest
    corner's slew at code 0 and the slowest corner's at code 15."""
    fastest = max(slews[0] for slews in tables)
    slowest = min(slews[15] for slews in tables)
    return float((fastest * slowest) ** 0.5)


def main(argv=None):
    import argparse
    import glob
    import os
    from . import sweep

    parser = argparse.ArgumentParser(description="fit the count-to-code maps")
    parser.add_argument("--slews", required=True, help="slew table CSV from pislew.tables")
    parser.add_argument("--runs", required=True, help="signoff sim folder with top33 and top18 at the corners")
    args = parser.parse_args(argv)

    slews = read_slews(args.slews)
    missing = 0
    for mode in ("33", "18"):
        logs = glob.glob(os.path.join(args.runs, "spec", f"top{mode}", "*", "post.log"))
        counts = {}
        for path in sorted(logs):
            corner = os.path.basename(os.path.dirname(path))
            if (corner, mode) not in slews:
                continue
            with open(path) as handle:
                figures = sweep.figures(handle.read())
            if "ramp_n_ns" not in figures or "ramp_p_ns" not in figures:
                print(f"  top{mode} {corner}: no ramp figures, left out")
                continue
            counts[corner] = {side: (count_of(figures[f"ramp_{side}_ns"][0]), int(figures[f"code_{side}"][0]))
                              for side in ("n", "p")}
        for side, column in (("n", 2), ("p", 1)):
            name = f"{side.upper()}{mode}"
            if len(counts) < 2:
                print(f"{name}: fewer than two corners with figures, not fitted")
                missing += 1
                continue
            tables = {c: on_all_codes(slews[(c, mode)][0], slews[(c, mode)][column]) for c in counts}
            aim = common_aim(tables.values())
            points = [(c, counts[c][side][0], best_code(tables[c], aim), counts[c][side][1]) for c in counts]
            offset, gain, worst = fit([p[1] for p in points], [p[2] for p in points])
            print(f"{name}_OFFSET = {offset}, {name}_GAIN = {gain}: aim {aim:.3f} V/ns, worst {worst:.2f} codes")
            for corner, count, best, now in points:
                print(f"  {corner}: count {count}, aim code {best:.1f}, fitted {code_of(count, offset, gain)}, "
                      f"slew there {tables[corner][code_of(count, offset, gain)]:.3f} V/ns, run {now}")
    return 1 if missing else 0


if __name__ == "__main__":
    raise SystemExit(main())
