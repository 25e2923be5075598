"""Peak device voltage of a block bench, from its raw file and its own netlist.

Run by signoff after a block deck, in the project's root, with SIGNOFF_DIR set
to the run folder. Prints the worst terminal pair of each named instance and
vpeak_v, the worst of them all.

    python3 -m pislew.post_block --raw block.raw --instances xls xrep --from-ns 2
"""

import argparse
import os
import sys

from . import measure, netlist, rawfile


def _lookup(data, node):
    for key in (f"v({node})", node):
        if key in data:
            return data[key]
    raise measure.MeasureError(f"node {node} is not in the raw file")


def worst_by_instance(texts, data, instances, t_from):
    """(every pair ranked worst first, {instance: its worst (volts, device, pair)})."""
    if not instances:
        raise measure.MeasureError("no instances to judge")
    t = data.get("time")
    if t is None:
        raise measure.MeasureError("the raw file has no time axis")
    worst, ranked_all = {}, []
    for instance in instances:
        devices = netlist.devices_of(texts, instance)
        ranked = measure.peak_stress(devices, lambda n: _lookup(data, n), t, t_from=t_from)
        worst[instance.lower()] = ranked[0]
        ranked_all += ranked
    ranked_all.sort(key=lambda r: -r[0])
    return ranked_all, worst


def run(args):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    _, data = rawfile.read_raw(os.path.join(folder, args.raw))
    texts = []
    for name in args.netlists:
        with open(os.path.join(folder, name)) as handle:
            texts.append(handle.read())
    ranked, worst = worst_by_instance(texts, data, args.instances, args.from_ns * 1e-9)
    for instance, (volts, device, pair) in worst.items():
        print(f"worst stress in {instance}: {device} {pair} {volts:.3f} V")
    for volts, device, pair in ranked[1:args.list]:
        print(f"next: {device} {pair} {volts:.3f} V")
    print(f"vpeak_v = {ranked[0][0]:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--raw", default="block.raw")
    parser.add_argument("--netlists", nargs="+", default=["run.sp", "cells.spice"])
    parser.add_argument("--instances", nargs="+", required=True)
    parser.add_argument("--list", type=int, default=1, help="also print the next worst pairs, this many in all")
    parser.add_argument("--from-ns", type=float, default=0.0, help="judge from here on (after the supply ramp)")
    args = parser.parse_args(argv)
    try:
        run(args)
    except (measure.MeasureError, rawfile.RawError, netlist.NetlistError, OSError) as err:
        print(f"post_block: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
