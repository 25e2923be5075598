"""Whole-circuit runs at the supply crossings, every corner, both modes.

The locked corners move VDD and VDDIO together; the crossings pull them apart
(VDD at its bottom with VDDIO at its top, and the reverse). Each run is one
`signoff sim` of top33, top18 or top33_busy in its own folder, and the figures are read
back from the run's logs into a Markdown table (`make crossings`).

"""

import argparse
import concurrent.futures
import datetime
import os
import sys

from . import sweep

CROSSINGS = {
    "high_io": {"vdd": 1.62, "vddio33": 3.63, "vddio18": 1.98},
    "low_io": {"vdd": 1.98, "vddio33": 2.97, "vddio18": 1.62},
}
# top33_busy sends DATA from RESETn release on, so it runs where a P code more costs most
BENCH_CROSSINGS = {"top33": ["high_io", "low_io"], "top18": ["high_io", "low_io"], "top33_busy": ["high_io"]}
LIMITS = {
    "top33": {"rise_vns": (0.8, 2.4), "fall_vns": (0.8, 2.4), "duty_pct": (44, 56),
              "vpeak_v": (None, 2.0), "ready_us": (None, 2.0), "bit_errors": (None, 0)},
    "top33_busy": {"rise_vns": (0.8, 2.4), "fall_vns": (0.8, 2.4), "duty_pct": (44, 56),
                   "ready_us": (None, 2.0), "bit_errors": (None, 0)},
    "top18": {"rise_vns": (0.5, 1.5), "fall_vns": (0.5, 1.5), "duty_pct": (44, 56),
              "ready_us": (None, 2.0), "bit_errors": (None, 0)},
}
COLUMNS = ["code_n", "code_p", "rise_vns", "fall_vns", "duty_pct", "vpeak_v", "ready_us", "bit_errors"]


class CrossingError(RuntimeError):
    pass


def verdict(bench, values):
    """Names of the figures outside their limits; a missing figure counts as missed."""
    missed = []
    for name, (low, high) in LIMITS[bench].items():
        got = values.get(name)
        if not got:
            missed.append(name)
            continue
        if (low is not None and min(got) < low) or (high is not None and max(got) > high):
            missed.append(name)
    return missed


def run_one(bench, corner, crossing, out_root):
    supplies = CROSSINGS[crossing]
    param = "vddio18" if bench == "top18" else "vddio33"
    at = {"vdd": supplies["vdd"], param: supplies[param]}
    out = os.path.join(out_root, f"{bench}_{corner}_{crossing}")
    values, failed = sweep.run("signoff/pislew.toml", bench, corner, out, at)
    return {"bench": bench, "corner": corner, "crossing": crossing, "values": values, "failed": failed}


def _cell(values, name):
    got = values.get(name)
    if not got:
        return ""
    if name in ("code_n", "code_p", "bit_errors"):
        return f"{int(got[-1])}"
    low, high = min(got), max(got)
    return f"{low:.3g}" if abs(high - low) < 5e-4 else f"{low:.3g}-{high:.3g}"


def table(results, when):
    lines = [
        "# Supply crossings",
        "",
        "Whole-circuit runs at both supply crossings and every corner, the output stage extracted",
        "from its layout and the other blocks from their schematics with wire estimates, made by",
        f"`make crossings` ({when}). High IO is VDD 1.62 V with VDDIO at its top",
        "(3.63 V or 1.98 V); low IO is VDD 1.98 V with VDDIO at its bottom (2.97 V or 1.62 V).",
        "A figure outside the specification's limit is listed under missed. The top33 and top18",
        "decks hold DATA low until 1.65 us, after READY; top33_busy sends it at 200 Mb/s from just",
        "after RESETn release, so the detectors calibrate while PAD toggles on the base legs.",
        "",
    ]
    for bench in BENCH_CROSSINGS:
        rows = [r for r in results if r["bench"] == bench]
        if not rows:
            continue
        columns = [c for c in COLUMNS if c != "vpeak_v" or bench == "top33"]
        lines += [f"## {bench}", "", "| corner | crossing | " + " | ".join(columns) + " | missed |",
                  "|" + "---|" * (len(columns) + 3)]
        for r in rows:
            missed = r["failed"] or ", ".join(verdict(bench, r["values"])) or "none"
            cells = [_cell(r["values"], c) for c in columns]
            lines.append(f"| {r['corner']} | {r['crossing']} | " + " | ".join(cells) + f" | {missed} |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--benches", nargs="+", default=list(BENCH_CROSSINGS), choices=list(BENCH_CROSSINGS))
    parser.add_argument("--corners", nargs="+")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--table", default="doc/crossings.md")
    args = parser.parse_args(argv)

    corners = args.corners or sweep.corners("signoff/pislew.limits.toml")
    jobs = [(b, c, x) for b in args.benches for c in corners for x in BENCH_CROSSINGS[b]]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run_one(*job, args.out), jobs))

    when = datetime.date.today().isoformat()
    with open(args.table, "w") as handle:
        handle.write(table(results, when))
    broken = [r for r in results if r["failed"]]
    for r in results:
        missed = r["failed"] or ", ".join(verdict(r["bench"], r["values"])) or "none"
        print(f"{r['bench']} {r['corner']} {r['crossing']}: missed {missed}")
    if broken:
        raise CrossingError(f"{len(broken)} runs gave no figures")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as err:
        print(f"crossings: {err}", file=sys.stderr)
        sys.exit(1)
