"""Large-signal delay tables of the output stage and the pre-drivers.

The stage's rise and fall slew into 5 ohm and 10 pF is tabled against the
number of enabled units per side (base leg plus the binary legs of the code),
in both modes, with the real pre-drivers in front. The pre-driver table gives
the last stage's delay and edge against its load. Every point is one ngspice
run on a SPICE header (models, temperature, supplies) and netlist paths, so a
model bench can call the same functions through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST at its own corner.

    python3 -m pislew.tables --out build/tables --plot doc/slew_table.png
"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import rawfile

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "pislew.limits.toml"
NETLISTS = [ROOT / "cells" / f"{name}.sp"
            for name in ("output_stage", "predriver_p", "predriver_n", "level_shifter")]
MODES = ("33", "18")

# stimulus timing of a stage point (seconds): bias settles, then one rise and one fall
T_RISE = 40e-9
T_FALL = 55e-9
T_END = 70e-9
DEAD = 0.2e-9

# code sweep: every slot sets the codes, then one rise and one fall; 17 ns settle the slowest rise
SWEEP_SETTLE = 40e-9
SWEEP_SLOT = 40e-9
SWEEP_RISE = 5e-9
SWEEP_FALL = 22e-9

# pre-driver loads (pF) on PG1 and NG1, kit MIM capacitors
LOADS_PF = (0.1, 0.2, 0.4, 0.8, 1.6)
T_PRE_RISE = 12e-9
T_PRE_FALL = 17e-9
T_PRE_END = 22e-9


class TableError(ValueError):
    pass


# corners and the kit header

def load_corners(path=LIMITS):
    """Corners of a limits file as dicts (name, process, vdd, temp, res, cap, params)."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    corners = config.get("corner", [])
    if not corners:
        raise TableError(f"{path}: no [[corner]] entries")
    for corner in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise TableError(f"{path}: corner without {key}")
    return corners


def kit_header(corner, pdk_root=None):
    """The SKY130 model includes of one corner, as signoff writes them, with supplies and temperature."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TableError("PDK_ROOT is not set")
    base = f"{pdk_root}/sky130A/libs.tech/combined"
    process = corner["process"]
    res = corner.get("res", "typical")
    cap = corner.get("cap", "typical")
    nominal = {"typical": "nom"}
    lines = [
        f"* corner {corner['name']}",
        ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {base}/continuous/parameters_fet_{process}.spice",
        f".include {base}/continuous/parameters_res_{nominal.get(res, res)}.spice",
        f".include {base}/continuous/parameters_cap_{nominal.get(cap, cap)}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {base}/continuous/models_{part}.spice")
    lines += [
        f".include {base}/corners/{process}.spice",
        f".include {base}/corners/{process}/specialized_cells.spice",
        f".include {base}/rescap/res_{res}__cap_{cap}.spice",
        f".include {base}/rescap/res_{res}__cap_{cap}__lin.spice",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


# measurement

def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size < 2 or v.shape != t.shape:
        raise TableError("waveform and time axis must be equal, one-dimensional and longer than one point")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise TableError("waveform has non-finite values")
    if np.any(np.diff(t) <= 0):
        raise TableError("time axis is not increasing")
    return t, v


def settled(t, v, at, window=1e-9):
    """Mean of v over the window that ends at `at`; it must be flat within 2 % of its own level or 20 mV."""
    t, v = _check(t, v)
    if at - window < t[0] or at > t[-1]:
        raise TableError(f"settling window at {at * 1e9:.2f} ns lies outside the waveform")
    grid = np.linspace(at - window, at, 101)
    values = np.interp(grid, t, v)
    if np.ptp(values) > max(0.02, 0.02 * abs(values.mean())):
        raise TableError(f"waveform still moves by {np.ptp(values) * 1e3:.0f} mV before {at * 1e9:.2f} ns")
    return float(values.mean())


def crossing(t, v, level, after, rising):
    """First time after `after` where v crosses level in the given sense."""
    t, v = _check(t, v)
    keep = t >= after
    tt, vv = t[keep], v[keep]
    if tt.size < 2:
        raise TableError("nothing to search after the given time")
    above = vv >= level
    flips = np.nonzero(above[1:] != above[:-1])[0]
    for k in flips:
        if above[k + 1] == rising:
            v0, v1 = vv[k], vv[k + 1]
            return float(tt[k] + (level - v0) / (v1 - v0) * (tt[k + 1] - tt[k]))
    raise TableError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {after * 1e9:.2f} ns")


def edge_slew(t, v, low, high, after, rising):
    """Slew in V/ns between 20 % and 80 % of low..high on the first edge after `after`."""
    if not high > low:
        raise TableError(f"settled swing is not positive ({low:.3f} to {high:.3f} V)")
    v20 = low + 0.2 * (high - low)
    v80 = low + 0.8 * (high - low)
    first, second = (v20, v80) if rising else (v80, v20)
    t_first = crossing(t, v, first, after, rising)
    t_second = crossing(t, v, second, t_first, rising)
    return 0.6 * (high - low) / ((t_second - t_first) * 1e9)


def stage_slews(t, v, t_rise=T_RISE, t_fall=T_FALL, t_end=T_END):
    """(rise, fall) slew of the load capacitor, each over the swing settled before and after its edge."""
    low = settled(t, v, t_rise)
    high = settled(t, v, t_fall)
    low_end = settled(t, v, t_end)
    rise = edge_slew(t, v, low, high, t_rise, True)
    fall = edge_slew(t, v, low_end, high, t_fall, False)
    return rise, fall


def delay_and_edge(t, vin, vout, low, high, after, rising_out):
    """Delay from vin's mid-swing to vout's (ps) and vout's 20-80 % time (ps); vin moves the other way."""
    mid = 0.5 * (low + high)
    t_in = crossing(t, vin, mid, after, not rising_out)
    t_out = crossing(t, vout, mid, t_in, rising_out)
    v20 = low + 0.2 * (high - low)
    v80 = low + 0.8 * (high - low)
    first, second = (v20, v80) if rising_out else (v80, v20)
    t_first = crossing(t, vout, first, after, rising_out)
    t_second = crossing(t, vout, second, t_first, rising_out)
    return (t_out - t_in) * 1e12, (t_second - t_first) * 1e12


def parse_figures(text):
    """Figures printed as 'name = number' by ngspice; anything else on a line is ignored."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TableError(f"garbled figure: {line.strip()}") from None
    return figures


# the stage's units

def _width(text, device):
    match = re.search(rf"^X{device}\s.*?\bw=([0-9.]+)", text, re.M | re.I)
    if not match:
        raise TableError(f"device X{device} has no width in the stage netlist")
    return float(match.group(1))


def stage_units(text):
    """Base and leg widths of each side in units of the 1x leg: {'p': (base, [1, 2, 4, 8]), 'n': ...}."""
    units = {}
    for side, prefix in (("p", "MP1"), ("n", "MN1")):
        unit = _width(text, f"{prefix}2")
        base = _width(text, f"{prefix}1") / unit
        legs = [_width(text, f"{prefix}{k}") / unit for k in range(2, 6)]
        units[side] = (base, legs)
    return units


def enabled_units(units, side, code):
    base, legs = units[side]
    if not 0 <= code <= 15:
        raise TableError(f"code {code} outside 0..15")
    return base + sum(leg for k, leg in enumerate(legs) if code >> k & 1)


# decks

def _mim(name, top, bottom, farads):
    side = math.sqrt(farads / 2e-15) - 0.15
    return f"{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f}"


def _includes(netlists):
    return "".join(f".include {Path(path).resolve()}\n" for path in netlists)


def _vmid_network(mode):
    """VMID as the VDDIO detector presents it: kit divider, 100 pF to VSS, 20 pF to VDDIO."""
    if mode == "33":
        return (
            "XRM1 vddio vmid vmid sky130_fd_pr__res_high_po_5p73 l=3\n"
            "XRM2 vmid 0 0 sky130_fd_pr__res_high_po_5p73 l=3\n"
            + _mim("XCM1", "vmid", "0", 100e-12) + "\n"
            + _mim("XCM2", "vddio", "vmid", 20e-12) + "\n"
        )
    return (
        "XRM2 vmid 0 0 sky130_fd_pr__res_high_po_5p73 l=3\n"
        + _mim("XCM1", "vmid", "0", 100e-12) + "\n"
    )


def n_rail(mode):
    """VREP, the N pre-driver's early stages' rail: VMID in the 3.3 V mode, VDDIO in the 1.8 V mode."""
    return "vmid" if mode == "33" else "vddio"


def p_swing(mode):
    """DP's and the P enables' swing above VMID: VDDIO - VMID, VMID being mid-rail at 3.3 V and 0 at 1.8 V."""
    return "{vio/2}" if mode == "33" else "{vio}"


def stage_deck(header, netlists, mode, code_p, code_n):
    """One rise and one fall of the stage behind its pre-drivers, at fixed codes."""
    if mode not in MODES:
        raise TableError(f"mode {mode} is neither 33 nor 18")
    vio = "vddio33" if mode == "33" else "vddio18"
    mode33 = "{vdd}" if mode == "33" else "0"
    ep = ["vddio" if code_p >> k & 1 else "vmid" for k in range(4)]
    en = ["vdd" if code_n >> k & 1 else "0" for k in range(4)]
    r, f, d = T_RISE * 1e9, T_FALL * 1e9, DEAD * 1e9
    swing = p_swing(mode)
    return (
        f"* stage slew point, {mode} mode, codes P {code_p} N {code_n}\n"
        + header + _includes(netlists)
        + f".param vio={{{vio}}}\n"
        "VVDD vdd 0 PWL(0 0 2n {vdd})\n"
        "VVIO vddio 0 PWL(0 0 2n {vio})\n"
        + _vmid_network(mode)
        + f"VMODE mode_src 0 PWL(0 0 2n {mode33})\n"
        "RMODE mode_src mode33 200\n"
        # DP and DN low = data high; N lets go before P turns on, and the reverse
        f"VDP dp_src vmid PWL(0 0 2n {swing} {r + d}n {swing} {r + d + 0.1:.1f}n 0 {f}n 0 {f + 0.1:.1f}n {swing})\n"
        f"VDN dn_src 0 PWL(0 0 2n {{vdd}} {r}n {{vdd}} {r + 0.1:.1f}n 0 {f + d}n 0 {f + d + 0.1:.1f}n {{vdd}})\n"
        "RDP dp_src dp 200\n"
        "RDN dn_src dn 200\n"
        f"XPDP dp {' '.join(ep)} vmid pg1 pg2 pg3 pg4 pg5 pdat vmid vddio predriver_p\n"
        f"XPDN dn {' '.join(en)} ng1 ng2 ng3 ng4 ng5 ndat {n_rail(mode)} vdd 0 predriver_n\n"
        "XOUT pad pg1 pg2 pg3 pg4 pg5 ng1 ng2 ng3 ng4 ng5 pdat ndat mode33 vmid vmid vddio vdd 0 output_stage\n"
        "RLOAD pad cap 5\n"
        "CLOAD cap 0 10p\n"
        f".tran 5p {T_END * 1e9 + 1:.0f}n\n"
        ".control\n"
        "save time v(cap) v(pad) v(pg1) v(ng1) v(vmid) v(xout.x) v(xout.y)\n"
        "run\n"
        "set filetype=binary\n"
        "write point.raw\n"
        "quit\n"
        ".endc\n"
        ".end\n"
    )


def _pwl(points):
    return "PWL(" + " ".join(f"{t * 1e9:.3f}n {v}" for t, v in points) + ")"


def _steps(levels, starts, low, high, first=0.0):
    """PWL points of a level stepped at each start with 100 ps edges; levels are 0 or 1."""
    points, level = [(0.0, low if levels[0] == 0 else high)], levels[0]
    for start, want in zip(starts, levels):
        if want != level:
            points += [(start + first, low if level == 0 else high), (start + first + 0.1e-9, high if want else low)]
            level = want
    return points


def sweep_deck(header, netlists, mode, codes=tuple(range(16))):
    """Codes stepped in one run: each slot sets both sides to its code, then one rise and one fall."""
    if mode not in MODES:
        raise TableError(f"mode {mode} is neither 33 nor 18")
    if not codes or any(not 0 <= code <= 15 for code in codes):
        raise TableError("codes must be 0..15")
    vio = "vddio33" if mode == "33" else "vddio18"
    mode33 = "{vdd}" if mode == "33" else "0"
    swing = p_swing(mode)
    starts = [SWEEP_SETTLE + k * SWEEP_SLOT for k in range(len(codes))]
    end = starts[-1] + SWEEP_SLOT
    lines = [f"* stage code sweep, {mode} mode, codes {' '.join(map(str, codes))}",
             header.rstrip(), _includes(netlists).rstrip(),
             f".param vio={{{vio}}}",
             "VVDD vdd 0 PWL(0 0 2n {vdd})", "VVIO vddio 0 PWL(0 0 2n {vio})",
             _vmid_network(mode).rstrip(),
             f"VMODE mode_src 0 PWL(0 0 2n {mode33})", "RMODE mode_src mode33 200"]
    # enables through 200 ohm, changed at each slot's start while PAD is low
    for k in range(4):
        bits = [code >> k & 1 for code in codes]
        lines += [f"VEP{k} ep{k}_src vmid {_pwl(_steps(bits, starts, 0, swing))}", f"REP{k} ep{k}_src ep{k} 200",
                  f"VEN{k} en{k}_src 0 {_pwl(_steps(bits, starts, 0, '{vdd}'))}", f"REN{k} en{k}_src en{k} 200"]
    # DP and DN low = data high; N lets go before P turns on, and the reverse
    dp, dn = [(0.0, swing)], [(0.0, "{vdd}")]
    for start in starts:
        rise, fall = start + SWEEP_RISE, start + SWEEP_FALL
        dp += [(rise + DEAD, swing), (rise + DEAD + 0.1e-9, 0), (fall, 0), (fall + 0.1e-9, swing)]
        dn += [(rise, "{vdd}"), (rise + 0.1e-9, 0), (fall + DEAD, 0), (fall + DEAD + 0.1e-9, "{vdd}")]
    lines += [f"VDP dp_src vmid {_pwl(dp)}", f"VDN dn_src 0 {_pwl(dn)}", "RDP dp_src dp 200", "RDN dn_src dn 200",
              "XPDP dp ep0 ep1 ep2 ep3 vmid pg1 pg2 pg3 pg4 pg5 pdat vmid vddio predriver_p",
              f"XPDN dn en0 en1 en2 en3 ng1 ng2 ng3 ng4 ng5 ndat {n_rail(mode)} vdd 0 predriver_n",
              "XOUT pad pg1 pg2 pg3 pg4 pg5 ng1 ng2 ng3 ng4 ng5 pdat ndat mode33 vmid vmid vddio vdd 0 output_stage",
              "RLOAD pad cap 5", "CLOAD cap 0 10p",
              # the edges are held by the truncation error control; 50 ps caps the flat stretches
              f".tran 10p {end * 1e9:.0f}n 0 50p",
              ".control", "save time v(cap) v(pg1) v(ng1) v(dp) v(dn) v(vmid) v(vddio) v(vdd)", "run",
              "set filetype=binary", "write point.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_slews(t, v, slots):
    """(rise, fall) slew of each slot of a code sweep, each over the swing settled around its edge."""
    rows = []
    for k in range(slots):
        start = SWEEP_SETTLE + k * SWEEP_SLOT
        low = settled(t, v, start + SWEEP_RISE)
        high = settled(t, v, start + SWEEP_FALL)
        low_end = settled(t, v, start + SWEEP_SLOT)
        rows.append((edge_slew(t, v, low, high, start + SWEEP_RISE, True),
                     edge_slew(t, v, low_end, high, start + SWEEP_FALL, False)))
    return rows


def gate_timing(t, source, gate, edge, rising, settle=8e-9):
    """Pre-driver delay (ps) from its source's mid-swing to the leg gate's, and the gate's 20-80 % time (ps).

    The edge starts at `edge`; source and gate move the same way (DP low turns the P leg on through
    PG1 low, DN high turns the N leg on through NG1 high), and both are settled just before the edge
    and `settle` after it.
    """
    levels = []
    for wave in (source, gate):
        before, after = settled(t, wave, edge), settled(t, wave, edge + settle)
        if (after > before) != rising:
            raise TableError(f"the edge at {edge * 1e9:.2f} ns moves the other way")
        levels.append((min(before, after), max(before, after)))
    (src_low, src_high), (low, high) = levels
    t_in = crossing(t, source, 0.5 * (src_low + src_high), edge, rising)
    t_out = crossing(t, gate, 0.5 * (low + high), t_in, rising)
    v20, v80 = low + 0.2 * (high - low), low + 0.8 * (high - low)
    first, second = (v20, v80) if rising else (v80, v20)
    t_first = crossing(t, gate, first, edge, rising)
    t_second = crossing(t, gate, second, t_first, rising)
    return (t_out - t_in) * 1e12, (t_second - t_first) * 1e12


def predriver_deck(header, netlists, loads_pf=LOADS_PF):
    """Both pre-drivers once per load on PG1 and NG1 (3.3 V mode, every leg enabled)."""
    lines = ["* pre-driver last stage against load", header + _includes(netlists).rstrip(),
             "VVDD vdd 0 PWL(0 0 1n {vdd})", "VVIO vddio 0 PWL(0 0 1n {vddio33})",
             "VMIDS vmid 0 {vddio33/2}",
             f"VIN in_src 0 PULSE({{vdd}} 0 {T_PRE_RISE * 1e9:.0f}n 100p 100p 4.9n 10n)",
             f"VPIN pin_src vmid PULSE({{vddio33/2}} 0 {T_PRE_RISE * 1e9:.0f}n 100p 100p 4.9n 10n)"]
    saves = []
    for k, load in enumerate(loads_pf):
        lines += [
            f"RP{k} pin_src dp{k} 200", f"RN{k} in_src dn{k} 200",
            f"XPP{k} dp{k} vddio vddio vddio vddio vmid pg1_{k} pg2_{k} pg3_{k} pg4_{k} pg5_{k} pdat{k} vmid vddio predriver_p",
            f"XPN{k} dn{k} vdd vdd vdd vdd ng1_{k} ng2_{k} ng3_{k} ng4_{k} ng5_{k} ndat{k} vmid vdd 0 predriver_n",
            _mim(f"XCP{k}", "vddio", f"pg1_{k}", load * 1e-12),
            _mim(f"XCN{k}", f"ng1_{k}", "0", load * 1e-12),
        ]
        saves += [f"v(pg1_{k})", f"v(ng1_{k})", f"v(xpp{k}.s5)", f"v(xpn{k}.s5)"]
    lines += [f".tran 2p {T_PRE_END * 1e9:.0f}n", ".control", "save time v(vmid) v(vddio) v(vdd) " + " ".join(saves),
              "run", "set filetype=binary", "write point.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(text, folder, init=()):
    """Run one deck in its own folder with one thread and return its raw data; init adds .spiceinit lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ngbehavior=hsa", *init]) + "\n")
    (folder / "point.sp").write_text(text)
    raw = folder / "point.raw"
    if raw.exists():
        raw.unlink()
    done = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "point.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not raw.exists():
        raise TableError(f"ngspice failed in {folder} (see point.log)")
    return rawfile.read_raw(raw)[1]


# tables

def slew_table(header, netlists, mode, codes, folder, jobs=2):
    """Rows (mode, code, units_p, units_n, rise, fall) of the stage at one corner."""
    with open(netlists[0]) as handle:
        units = stage_units(handle.read())

    def point(code):
        data = run_deck(stage_deck(header, netlists, mode, code, code), Path(folder) / f"m{mode}_c{code}")
        rise, fall = stage_slews(data["time"], data["v(cap)"])
        return (mode, code, enabled_units(units, "p", code), enabled_units(units, "n", code), rise, fall)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(point, codes))


def predriver_table(header, netlists, folder, loads_pf=LOADS_PF):
    """Rows (side, load_pf, stage delay ps, edge ps, edge) with the worse of rise and fall."""
    data = run_deck(predriver_deck(header, netlists, loads_pf), folder)
    t = data["time"]
    vdd = settled(t, data["v(vdd)"], T_PRE_RISE)
    vio = settled(t, data["v(vddio)"], T_PRE_RISE)
    vmid = settled(t, data["v(vmid)"], T_PRE_RISE)
    rows = []
    for k, load in enumerate(loads_pf):
        for side, s5, out, low, high in (("p", f"v(xpp{k}.s5)", f"v(pg1_{k})", vmid, vio),
                                         ("n", f"v(xpn{k}.s5)", f"v(ng1_{k})", 0.0, vdd)):
            fall = delay_and_edge(t, data[s5], data[out], low, high, T_PRE_RISE, False)
            rise = delay_and_edge(t, data[s5], data[out], low, high, T_PRE_FALL, True)
            rows.append((side, load, max(fall[0], rise[0]), max(fall[1], rise[1])))
    return rows


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=False)
    for axis, mode, window in ((axes[0], "33", (0.8, 2.4)), (axes[1], "18", (0.5, 1.5))):
        for corner in sorted({row[0] for row in rows}):
            picked = sorted((row for row in rows if row[0] == corner and row[1] == mode), key=lambda r: r[2])
            if not picked:
                continue
            codes = [row[2] for row in picked]
            line, = axis.plot(codes, [row[5] for row in picked], marker="^", ms=3, lw=1, label=corner)
            axis.plot(codes, [row[6] for row in picked], marker="v", ms=3, lw=1, ls="--", color=line.get_color())
        axis.axhspan(*window, color="0.92", zorder=0)
        axis.set_title(f"{'3.3' if mode == '33' else '1.8'} V mode")
        axis.set_xlabel("code (units: base + code)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("slew, V/ns (rise solid, fall dashed)")
    axes[0].legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--corners", nargs="+", help="corner names (default: every corner of the limits file)")
    parser.add_argument("--modes", nargs="+", default=list(MODES), choices=MODES)
    parser.add_argument("--codes", nargs="+", type=int, default=list(range(16)))
    parser.add_argument("--netlists", nargs="+", default=[str(p) for p in NETLISTS],
                        help="the output stage first, then the cells it and the pre-drivers use")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--plot", help="PNG of the slew table")
    parser.add_argument("--no-predriver", action="store_true")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    corners = load_corners(args.limits)
    if args.corners:
        corners = [c for c in corners if c["name"] in args.corners]
        if len(corners) != len(args.corners):
            raise SystemExit("tables: unknown corner among " + " ".join(args.corners))
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    slew_rows, pre_rows = [], []
    for corner in corners:
        header = kit_header(corner)
        for mode in args.modes:
            for row in slew_table(header, args.netlists, mode, args.codes, out / corner["name"], args.jobs):
                slew_rows.append((corner["name"],) + row)
                print("{} {} mode code {:2d}: units P {:5.1f} N {:5.1f}, rise {:.3f} fall {:.3f} V/ns".format(
                    corner["name"], *row), flush=True)
        if not args.no_predriver:
            for row in predriver_table(header, args.netlists, out / corner["name"] / "predriver"):
                pre_rows.append((corner["name"],) + row)
                print("{} predriver {} load {:.2f} pF: stage delay {:.0f} ps, edge {:.0f} ps".format(
                    corner["name"], *row), flush=True)

    with open(out / "slew.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "mode", "code", "units_p", "units_n", "rise_vns", "fall_vns"])
        writer.writerows(slew_rows)
    if pre_rows:
        with open(out / "predriver.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["corner", "side", "load_pf", "stage_delay_ps", "edge_ps"])
            writer.writerows(pre_rows)
    if args.plot and slew_rows:
        plot(slew_rows, args.plot)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as err:
        sys.exit(f"tables: {err}")
