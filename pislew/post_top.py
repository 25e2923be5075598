"""Figures of a whole-circuit run (top33, top18) from its raw file.

Run by signoff after the deck, in the project's root, with SIGNOFF_DIR set to
the run folder. Reads the deck's raw file and the run's own netlist, and prints
'name = number' lines: rise_vns, fall_vns (slowest and fastest edge each),
edge_max_vns, edge_min_vns, duty_pct (lowest and highest period), bit_errors,
with --power-ns power_mw over whole periods, and with --stress vpeak_v over every terminal pair of every device of the DUT
from RESETn release on.
"""

import argparse
import os
import sys

import numpy as np

from . import measure, netlist, rawfile


def _vector(data, name):
    key = name if "(" in name else f"v({name})"
    if key not in data:
        raise SystemExit(f"post_top: vector {key} is not in the raw file")
    return data[key]


def _first_rise(t, v, level, after=0.0):
    times, senses = measure.crossings(t, v, level)
    ups = times[(senses > 0) & (times >= after)]
    return float(ups[0]) if ups.size else None


def run(args):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    _, data = rawfile.read_raw(os.path.join(folder, args.raw))
    t = data["time"]
    vdd = float(np.median(_vector(data, args.vdd)[-100:]))
    vddio = float(np.median(_vector(data, args.vddio)[-100:]))

    resetn = _vector(data, args.resetn)
    t_release = _first_rise(t, resetn, vdd / 2)
    if t_release is None:
        raise SystemExit("post_top: RESETn is never released")
    t_ready = _first_rise(t, _vector(data, args.ready), vdd / 2, after=t_release)
    if t_ready is None:
        raise SystemExit("post_top: READY never rises, so no edge after calibration can be judged")

    period = args.bit_ns * 1e-9
    start = args.start_ns * 1e-9
    starts = start + period * np.arange(args.bits)
    judged = starts[starts >= t_ready]
    if judged.size < 8:
        raise SystemExit(f"post_top: only {judged.size} bits after READY ({t_ready * 1e6:.3f} us)")

    data_v = _vector(data, args.data)
    pad = _vector(data, args.pad)
    pad_node = _vector(data, args.pad_pin)
    errors, compared = measure.bit_errors(t, data_v, pad, judged, period, vdd / 2, vddio / 2)

    # settled levels at the ends of the long runs, where PAD has stopped moving
    runs = [run for run in measure.held_runs(t, data_v, vdd / 2, args.settle_ns * 1e-9, after=t_ready)
            if run[1] - max(run[0], t_ready) >= args.settle_ns * 1e-9]
    low, high = measure.settled_levels(t, pad, runs)
    window = (t >= judged[0]) & (t <= judged[-1] + period)
    rises, falls = measure.slews(t[window], pad[window], low, high)
    if rises.size == 0 or falls.size == 0:
        raise SystemExit("post_top: no complete rising or falling edge after READY")

    alt_from, alt_to = args.alt_ns[0] * 1e-9, args.alt_ns[1] * 1e-9
    if alt_from < t_ready:
        raise SystemExit("post_top: the alternating stretch starts before READY")
    alt = (t >= alt_from) & (t <= alt_to)
    duties = measure.duty_cycles(t[alt], pad[alt], vddio / 2)
    if duties.size < 2:
        raise SystemExit("post_top: fewer than two whole periods in the alternating stretch")

    codes = {}
    for side in ("n", "p"):
        bits = [_vector(data, f"{args.instance}.en_{side}{k}")[-1] > vdd / 2 for k in range(4)]
        codes[side] = sum(1 << k for k, bit in enumerate(bits) if bit)
    # ramp times, GO to each trip, from which the latched counts follow
    t_go = _first_rise(t, _vector(data, f"{args.instance}.go"), vdd / 2, after=t_release)
    if t_go is None:
        raise SystemExit("post_top: GO never rises")
    ramps = {}
    for side in ("n", "p"):
        t_trip = _first_rise(t, _vector(data, f"{args.instance}.{side}trip"), vdd / 2, after=t_go)
        if t_trip is None:
            raise SystemExit(f"post_top: {side.upper()}TRIP never rises after GO")
        ramps[side] = t_trip - t_go
    vmid = _vector(data, f"{args.instance}.vmid")
    print(f"bits compared: {compared} after READY at {t_ready * 1e6:.3f} us")
    print(f"code_n = {codes['n']}")
    print(f"code_p = {codes['p']}")
    print(f"ramp_n_ns = {ramps['n'] * 1e9:.2f}")
    print(f"ramp_p_ns = {ramps['p'] * 1e9:.2f}")
    print(f"vmid_v = {float(np.median(vmid[t >= t_ready])):.4f}")
    print(f"settled swing: {low:.3f} to {high:.3f} V")
    print(f"bit_errors = {errors}")
    print(f"rise_vns = {rises.min():.4f}")
    print(f"rise_vns = {rises.max():.4f}")
    print(f"fall_vns = {falls.min():.4f}")
    print(f"fall_vns = {falls.max():.4f}")
    print(f"edge_max_vns = {max(rises.max(), falls.max()):.4f}")
    print(f"edge_min_vns = {min(rises.min(), falls.min()):.4f}")
    print(f"duty_pct = {duties.min():.3f}")
    print(f"duty_pct = {duties.max():.3f}")

    if args.ripple_ns:
        swing = measure.ripple(t, vmid, args.ripple_ns[0] * 1e-9, args.ripple_ns[1] * 1e-9)
        print(f"vmid_pattern_mv = {swing * 1e3:.3f}")

    if args.power_ns:
        supplies = [(_vector(data, args.vdd), _vector(data, "i(vvdd)")),
                    (_vector(data, args.vddio), _vector(data, "i(vvddio)"))]
        watts = measure.average_power(t, supplies, args.power_ns[0] * 1e-9, args.power_ns[1] * 1e-9)
        print(f"power_mw = {watts * 1e3:.4f}")

    if args.stress:
        texts = []
        for name in ("run.sp", "cells.spice"):
            path = os.path.join(folder, name)
            with open(path) as handle:
                texts.append(handle.read())
        devices = netlist.devices_of(texts, args.instance)
        worst = measure.peak_stress(devices, lambda n: _vector(data, n), t, t_from=t_release,
                                    with_time=True)
        for volts, device, pair, when in worst[:10]:
            print(f"stress: {device} {pair} {volts:.3f} V at {when * 1e9:.2f} ns")
        blocks = {}
        for volts, device, pair, when in worst:
            block = ".".join(device.split(".")[:2])
            if block not in blocks:
                blocks[block] = (volts, device, pair)
        for volts, device, pair in sorted(blocks.values(), reverse=True):
            print(f"worst stress in {device.split('.')[1]}: {device} {pair} {volts:.3f} V")
        print(f"devices judged for stress: {len(devices)}")
        # the cascodes' wells sit on X and Y: PAD above X, or Y above PAD,
        # forward-biases a drain junction and fires the parasitic bipolar
        after = t >= t_release
        x_node = _vector(data, f"{args.instance}.{args.well_nodes[0]}")
        y_node = _vector(data, f"{args.instance}.{args.well_nodes[1]}")
        forward = max(float(np.max((pad_node - x_node)[after])), float(np.max((y_node - pad_node)[after])))
        print(f"well_fwd_v = {forward:.4f}")
        print(f"vpeak_v = {worst[0][0]:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--raw", default="top.raw")
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--pad", default="pad_c", help="the load capacitor's node")
    parser.add_argument("--pad-pin", default="pad", help="the IP's PAD pin")
    parser.add_argument("--well-nodes", nargs=2, default=["xout.x", "xout.y"],
                        help="the P and N cascodes' well nodes, inside the DUT")
    parser.add_argument("--data", default="data_src")
    parser.add_argument("--resetn", default="resetn")
    parser.add_argument("--ready", default="ready")
    parser.add_argument("--vdd", default="vdd")
    parser.add_argument("--vddio", default="vddio")
    parser.add_argument("--bit-ns", type=float, default=5.0)
    parser.add_argument("--settle-ns", type=float, default=20.0,
                        help="least time DATA holds a level after READY for the settled swing")
    parser.add_argument("--start-ns", type=float, required=True)
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--alt-ns", type=float, nargs=2, required=True)
    parser.add_argument("--power-ns", type=float, nargs=2, help="whole periods to average power over")
    parser.add_argument("--ripple-ns", type=float, nargs=2, help="stretch to take VMID's peak-to-peak excursion over")
    parser.add_argument("--stress", action="store_true")
    args = parser.parse_args(argv)
    try:
        run(args)
    except (measure.MeasureError, rawfile.RawError, netlist.NetlistError, OSError) as err:
        print(f"post_top: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
