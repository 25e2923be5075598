"""Figures of a whole-circuit run with a calibration fault (VREF missing).

Prints ready_rises (1 if READY ever rises after RESETn release), bit_errors over
every bit of the pattern, which PAD must still follow on the fault's legs, and
the codes the logic took.
"""

import argparse
import os
import sys

import numpy as np

from . import measure, rawfile
from .post_top import _first_rise, _vector


def run(args):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    _, data = rawfile.read_raw(os.path.join(folder, args.raw))
    t = data["time"]
    vdd = float(np.median(_vector(data, "vdd")[-100:]))
    vddio = float(np.median(_vector(data, "vddio")[-100:]))

    t_release = _first_rise(t, _vector(data, "resetn"), vdd / 2)
    if t_release is None:
        raise SystemExit("post_fault: RESETn is never released")
    ready = _first_rise(t, _vector(data, "ready"), vdd / 2, after=t_release)

    period = args.bit_ns * 1e-9
    starts = args.start_ns * 1e-9 + period * np.arange(args.bits)
    errors, compared = measure.bit_errors(t, _vector(data, "data_src"), _vector(data, "pad_c"),
                                          starts, period, vdd / 2, vddio / 2)
    codes = {}
    for side in ("n", "p"):
        bits = [_vector(data, f"xdut.en_{side}{k}")[-1] > vdd / 2 for k in range(4)]
        codes[side] = sum(1 << k for k, bit in enumerate(bits) if bit)
    print(f"bits compared: {compared}")
    print(f"code_n = {codes['n']}")
    print(f"code_p = {codes['p']}")
    print(f"ready_rises = {0 if ready is None else 1}")
    print(f"bit_errors = {errors}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--raw", default="top.raw")
    parser.add_argument("--bit-ns", type=float, default=5.0)
    parser.add_argument("--start-ns", type=float, required=True)
    parser.add_argument("--bits", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        run(args)
    except (measure.MeasureError, rawfile.RawError, OSError) as err:
        print(f"post_fault: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
