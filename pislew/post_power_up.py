"""Figures of a power-up run (power_up_vdd_first, power_up_vddio_first) from its raw file.

Prints 'name = number' lines: vpeak_v over every terminal pair of every device
of the DUT from time zero, vmid_window_v (how far VMID leaves [VDDIO - 1.9, 1.9] V),
and with --absent-ns pad_ua, the largest current into the PAD load while VDD is absent.
"""

import argparse
import os
import sys

import numpy as np

from . import measure, netlist, rawfile

WINDOW_MARGIN = 1.9


def vmid_window(vddio, vmid, margin=WINDOW_MARGIN):
    """Largest excursion of VMID outside [VDDIO - margin, margin]; negative when inside."""
    vddio = np.asarray(vddio, dtype=float)
    vmid = np.asarray(vmid, dtype=float)
    if vddio.shape != vmid.shape or vddio.size == 0:
        raise measure.MeasureError("VDDIO and VMID differ in length or are empty")
    if not (np.all(np.isfinite(vddio)) and np.all(np.isfinite(vmid))):
        raise measure.MeasureError("non-finite VDDIO or VMID")
    return float(np.max(np.maximum(vmid - margin, vddio - margin - vmid)))


def load_current(t, v, cap, t_from, t_to, span):
    """Largest |cap * dv/dt| averaged over `span` seconds, inside [t_from, t_to]."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2 or np.any(np.diff(t) < 0):
        raise measure.MeasureError("bad time axis for the load current")
    if t_to - t_from <= span or t_from < t[0] or t_to > t[-1]:
        raise measure.MeasureError("the load-current window is not inside the run")
    grid = np.arange(t_from, t_to - span, span / 20)
    rise = np.interp(grid + span, t, v) - np.interp(grid, t, v)
    return float(np.max(np.abs(cap * rise / span)))


def _vector(data, name):
    key = name if "(" in name else f"v({name})"
    if key not in data:
        raise measure.MeasureError(f"vector {key} is not in the raw file")
    return data[key]


def run(args):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    _, data = rawfile.read_raw(os.path.join(folder, args.raw))
    t = data["time"]

    texts = []
    for name in ("run.sp", "cells.spice"):
        with open(os.path.join(folder, name)) as handle:
            texts.append(handle.read())
    devices = netlist.devices_of(texts, args.instance)
    worst = measure.peak_stress(devices, lambda n: _vector(data, n), t, with_time=True)
    for volts, device, pair, when in worst[:10]:
        print(f"stress: {device} {pair} {volts:.3f} V at {when * 1e9:.2f} ns")
    blocks = {}
    for volts, device, pair, _ in worst:
        block = ".".join(device.split(".")[:2])
        if block not in blocks:
            blocks[block] = (volts, device, pair)
    for volts, device, pair in sorted(blocks.values(), reverse=True):
        print(f"worst stress in {device.split('.')[1]}: {device} {pair} {volts:.3f} V")
    print(f"devices judged for stress: {len(devices)}")
    print(f"vpeak_v = {worst[0][0]:.4f}")

    vmid = _vector(data, args.vmid or f"{args.instance}.vmid")
    print(f"vmid_window_v = {vmid_window(_vector(data, args.vddio), vmid):.4f}")

    if args.absent_ns:
        t_from, t_to = (x * 1e-9 for x in args.absent_ns)
        amps = load_current(t, _vector(data, args.pad), args.cap_pf * 1e-12, t_from, t_to, args.span_ns * 1e-9)
        print(f"pad_ua = {amps * 1e6:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--raw", default="power_up.raw")
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--pad", default="pad_c", help="the load capacitor's node")
    parser.add_argument("--cap-pf", type=float, default=10.0)
    parser.add_argument("--span-ns", type=float, default=20.0, help="averaging span of the load current")
    parser.add_argument("--vddio", default="vddio")
    parser.add_argument("--vmid", help="VMID's vector, by default inside the DUT")
    parser.add_argument("--absent-ns", type=float, nargs=2, help="VDDIO up, VDD absent: from, to")
    args = parser.parse_args(argv)
    try:
        run(args)
    except (measure.MeasureError, rawfile.RawError, netlist.NetlistError, OSError) as err:
        print(f"post_power_up: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
