"""The 3.3 V slew spread over the corners, calibrated and with the codes held.

Runs top33 (calibrated) and hold33 (legs held at the typical codes) at every
locked corner and writes both spreads, worst over best edge, to a Markdown
table (`make spread`).
"""

import argparse
import concurrent.futures
import datetime
import sys

from . import sweep

CONFIG = "signoff/parts/characterise.toml"


def spread(results):
    """Fastest over slowest edge across the corners, with both ends."""
    fastest = max(r["edge_max_vns"][0] for r in results.values())
    slowest = min(r["edge_min_vns"][0] for r in results.values())
    if slowest <= 0:
        raise ValueError("a corner gave no positive slew")
    return fastest / slowest, fastest, slowest


def table(runs, corners, when, hold_codes):
    lines = [
        "# Slew spread, calibrated and uncompensated",
        "",
        "The 3.3 V edges at every locked corner, once calibrated (top33) and once with the",
        f"legs held at the typical codes N {hold_codes[0]} and P {hold_codes[1]} whatever the",
        f"detectors find (hold33). Schematic with wire estimates, made by `make spread` ({when}).",
        "",
        "| corner | calibrated codes N/P | calibrated rise | calibrated fall | held rise | held fall |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        cal, held = runs["top33"].get(corner), runs["hold33"].get(corner)

        def edges(values, name):
            got = values.get(name, []) if values else []
            return f"{min(got):.3g}-{max(got):.3g}" if got else "no run"

        codes = f"{int(cal['code_n'][0])}/{int(cal['code_p'][0])}" if cal and cal.get("code_n") else ""
        lines.append(f"| {corner} | {codes} | {edges(cal, 'rise_vns')} | {edges(cal, 'fall_vns')} "
                     f"| {edges(held, 'rise_vns')} | {edges(held, 'fall_vns')} |")
    lines.append("")
    for bench, label in (("top33", "Calibrated"), ("hold33", "Uncompensated")):
        got = runs[bench]
        if len(got) == len(corners):
            ratio, fastest, slowest = spread(got)
            lines.append(f"{label}: {slowest:.3g} to {fastest:.3g} V/ns, a spread of {ratio:.2f}.")
        else:
            lines.append(f"{label}: {len(corners) - len(got)} corners gave no figures.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/spread")
    parser.add_argument("--table", default="doc/spread.md")
    parser.add_argument("--hold", nargs=2, type=int, required=True, metavar=("N", "P"))
    args = parser.parse_args(argv)

    corners = sweep.corners("signoff/pislew.limits.toml")
    jobs = [(bench, corner) for bench in ("top33", "hold33") for corner in corners]

    def one(job):
        bench, corner = job
        return job, sweep.run(CONFIG, bench, corner, f"{args.out}/{bench}_{corner}")

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(one, jobs))
    runs = {"top33": {}, "hold33": {}}
    failed = []
    for (bench, corner), (values, why) in done:
        if why:
            failed.append(f"{bench} {corner}: {why}")
        else:
            runs[bench][corner] = values
    with open(args.table, "w") as handle:
        handle.write(table(runs, corners, datetime.date.today().isoformat(), args.hold))
    for line in failed:
        print(f"spread: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
