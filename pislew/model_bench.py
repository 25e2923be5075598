"""The pad model against the transistors at one corner (signoff command bench `model`).

The stage (as signoff netlists it, extracted) behind its pre-drivers is run through every
code of both sides in both modes, with a DC sweep of PAD for the shape of its output
characteristic. The model's parameters come from these runs alone: the pre-driver's
delay and edge from the leg gates, the knee and output conductance from the DC curves,
and the base and unit currents from the slews at codes 0 and 15. The model then runs
every code, and the bench prints slew_err_pct, the largest difference in rise or fall
slew over the codes, sides and modes, in % of the transistors' slew.

    SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_DIR=... python3 -m pislew.model_bench
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import optimize, signal

from . import tables

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "pislew_pad.osdi"
CODES = tuple(range(16))
DELAY_LAGS = 6
EDGE_LAGS = 2

# model runs: one rise and one fall per instance, 50 ns at each level
M_RISE = 5e-9
M_FALL = 55e-9
M_END = 105e-9
CURRENTS_MA = np.geomspace(1.5, 100.0, 40)


class ModelError(ValueError):
    pass


# the lag chain of the pre-driver

def chain_timing(tau_delay, tau_edge):
    """50 % delay and 20-80 % time (s) of the step response of the model's lag chain."""
    den = np.polymul(np.poly([-1 / tau_delay] * DELAY_LAGS), np.poly([-1 / tau_edge] * EDGE_LAGS))
    gain = den[-1]
    span = 4 * (DELAY_LAGS * tau_delay + EDGE_LAGS * tau_edge)
    t = np.linspace(0, span, 4001)
    _, y = signal.step(signal.lti([gain], den), T=t)
    t50, t20, t80 = (float(np.interp(level, y, t)) for level in (0.5, 0.2, 0.8))
    return t50, t80 - t20


def fit_chain(delay, edge):
    """tau_delay and tau_edge for a 50 % delay and 20-80 % edge (s); the nearest the chain reaches."""
    if not (delay > 0 and edge > 0):
        raise ModelError(f"pre-driver delay and edge must be positive ({delay}, {edge})")

    def residual(logs):
        got = chain_timing(*np.exp(logs))
        return [np.log(got[0] / delay), np.log(got[1] / edge)]

    start = np.log([delay / (DELAY_LAGS + 1), edge / 2.2])
    result = optimize.least_squares(residual, start, bounds=(np.log(1e-13), np.log(1e-8)))
    return tuple(float(x) for x in np.exp(result.x))


# output characteristic

def shape(v, vk, lam):
    return np.tanh(v / vk) * (1 + lam * v)


def fit_shape(v, current):
    """Knee vk (V) and output conductance lam (1/V) of I = I0 tanh(v / vk) (1 + lam v), from a DC curve."""
    v = np.asarray(v, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if v.size < 8 or v.shape != current.shape or not np.all(np.isfinite(current)):
        raise ModelError("the DC curve is short, uneven or not finite")
    if current.max() <= 0:
        raise ModelError("the DC curve carries no current")
    keep = v > 0
    mid = float(np.interp(0.5 * v.max(), v, current))

    def model(x, i0, vk, lam):
        return i0 * shape(x, vk, lam)

    try:
        (i0, vk, lam), _ = optimize.curve_fit(model, v[keep], current[keep], p0=(mid, 0.5, 0.05),
                                              bounds=([0, 0.02, 0], [1, 5, 2]))
    except RuntimeError as err:
        raise ModelError(f"the DC curve does not fit the model's shape: {err}") from None
    return float(vk), float(lam)


# currents from slews

def current_for_slew(currents, slews, target):
    """Drive current for a target slew, interpolated log-log on a rising slew-against-current curve."""
    currents = np.asarray(currents, dtype=float)
    slews = np.asarray(slews, dtype=float)
    if currents.shape != slews.shape or currents.size < 2:
        raise ModelError("currents and slews differ in length")
    if np.any(np.diff(slews) <= 0):
        raise ModelError("the model's slew does not rise with its current")
    if not slews[0] <= target <= slews[-1]:
        raise ModelError(f"slew {target:.3f} V/ns lies outside the model's range "
                         f"{slews[0]:.3f}-{slews[-1]:.3f} V/ns")
    return float(np.exp(np.interp(np.log(target), np.log(slews), np.log(currents))))


def largest_error(model, transistor):
    """Largest |model - transistor| over the transistors' slew, in %, with where it is."""
    worst = (-1.0, None)
    for key, got in transistor.items():
        if key not in model:
            raise ModelError(f"the model has no slew for {key}")
        if not got > 0:
            raise ModelError(f"transistor slew for {key} is not positive")
        error = abs(model[key] - got) / got * 100
        if error > worst[0]:
            worst = (error, key)
    if worst[1] is None:
        raise ModelError("no slews to compare")
    return worst


# decks

def _supplies(header, mode, ramp=True):
    vio = "vddio33" if mode == "33" else "vddio18"
    lines = [header.rstrip(), f".param vio={{{vio}}}"]
    if ramp:
        return lines + ["VVDD vdd 0 PWL(0 0 2n {vdd})", "VVIO vddio 0 PWL(0 0 2n {vio})"]
    return lines + ["VVDD vdd 0 {vdd}", "VVIO vddio 0 {vio}"]


def iv_deck(header, netlists, mode, side):
    """DC sweep of PAD with one side's every leg held on (code 15)."""
    swing = tables.p_swing(mode)
    mode33 = "vdd" if mode == "33" else "0"
    dp, dn = ("dp_on", "0") if side == "p" else ("dp_off", "vdd")
    lines = [f"* stage output characteristic, {mode} mode, {side.upper()} side on"]
    lines += _supplies(header, mode, ramp=False) + [tables._includes(netlists).rstrip(),
                                                   tables._vmid_network(mode).rstrip(),
              f"VDPON dp_on vmid 0", f"VDPOFF dp_off vmid {swing}",
              "VPAD pad 0 0",
              f"XPDP {dp} vddio vddio vddio vddio vmid pg1 pg2 pg3 pg4 pg5 pdat vmid vddio predriver_p",
              f"XPDN {dn} vdd vdd vdd vdd ng1 ng2 ng3 ng4 ng5 ndat {tables.n_rail(mode)} vdd 0 predriver_n",
              f"XOUT pad pg1 pg2 pg3 pg4 pg5 ng1 ng2 ng3 ng4 ng5 pdat ndat {mode33} vmid vmid vddio vdd 0 output_stage",
              ".dc VPAD 0 {vio} 0.2",
              ".control", "save v(pad) i(vpad) v(vddio)", "run", "set filetype=binary", "write point.raw",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _card(name, params):
    return f".model {name} pislew_pad " + " ".join(f"{key}={value:.6g}" for key, value in params.items())


def _data_source():
    return [f"VDATA data_src 0 PWL(0 0 {M_RISE * 1e9:.1f}n 0 {M_RISE * 1e9 + 0.1:.1f}n {{vdd}} "
            f"{M_FALL * 1e9:.1f}n {{vdd}} {M_FALL * 1e9 + 0.1:.1f}n 0)", "RDATA data_src data 200"]


def _model_deck(header, mode, cards, instances):
    """Model instances (card, enable nodes) each into its own 5 ohm and 10 pF."""
    lines = [f"* pad model, {mode} mode"] + _supplies(header, mode) + _data_source()
    lines += [_card(name, params) for name, params in cards.items()]
    saves = []
    for k, (card, enp, enn) in enumerate(instances):
        lines += [f"N{k} pad{k} data {' '.join(enp)} {' '.join(enn)} vdd vddio 0 {card}",
                  f"RL{k} pad{k} cap{k} 5", f"CL{k} cap{k} 0 10p"]
        saves.append(f"v(cap{k})")
    lines += [f".tran 10p {M_END * 1e9:.0f}n 0 50p", ".control", "save time " + " ".join(saves), "run",
              "set filetype=binary", "write point.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _bits(code, high):
    return [high if code >> k & 1 else "0" for k in range(4)]


def current_sweep_deck(header, mode, shape_params, chain):
    """The model with no leg enabled, at a range of base currents on both sides."""
    cards, instances = {}, []
    for k, milliamps in enumerate(CURRENTS_MA):
        cards[f"padi{k}"] = dict(chain, **shape_params, ip_base=milliamps * 1e-3, ip_unit=0,
                                 in_base=milliamps * 1e-3, in_unit=0)
        instances.append((f"padi{k}", _bits(0, "vdd"), _bits(0, "vdd")))
    return _model_deck(header, mode, cards, instances)


def code_deck(header, mode, params, codes=CODES):
    """The fitted model at every code, both sides at the same code."""
    return _model_deck(header, mode, {"pad": params},
                       [("pad", _bits(code, "vdd"), _bits(code, "vdd")) for code in codes])


def model_slews(data, count):
    rows = []
    for k in range(count):
        v = data[f"v(cap{k})"]
        low = tables.settled(data["time"], v, M_RISE)
        high = tables.settled(data["time"], v, M_FALL)
        low_end = tables.settled(data["time"], v, M_END)
        rows.append((tables.edge_slew(data["time"], v, low, high, M_RISE, True),
                     tables.edge_slew(data["time"], v, low_end, high, M_FALL, False)))
    return rows


def run_model(text, folder, osdi):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = tables.run_deck(text, folder, init=[f"osdi {osdi}"])
    return data


# one mode at the corner

def characterise(header, netlists, mode, folder, osdi):
    folder = Path(folder)
    sweep = tables.run_deck(tables.sweep_deck(header, netlists, mode), folder / "sweep")
    t = sweep["time"]
    slews = tables.sweep_slews(t, sweep["v(cap)"], len(CODES))
    transistor = {}
    for code, (rise, fall) in zip(CODES, slews):
        transistor[(mode, "rise", code)] = rise
        transistor[(mode, "fall", code)] = fall

    # pre-driver delay and edge at code 15, the turn-on edge of each side
    last = tables.SWEEP_SETTLE + (len(CODES) - 1) * tables.SWEEP_SLOT
    p_delay, p_edge = tables.gate_timing(t, sweep["v(dp)"], sweep["v(pg1)"], last + tables.SWEEP_RISE, False)
    n_delay, n_edge = tables.gate_timing(t, sweep["v(dn)"], sweep["v(ng1)"], last + tables.SWEEP_FALL, True)
    delay, edge = 0.5 * (p_delay + n_delay) * 1e-12, 0.5 * (p_edge + n_edge) * 1e-12
    tau_delay, tau_edge = fit_chain(delay, edge)
    chain = {"tau_delay": tau_delay, "tau_edge": tau_edge}

    shapes = {}
    for side in ("p", "n"):
        data = tables.run_deck(iv_deck(header, netlists, mode, side), folder / f"iv_{side}")
        pad, vio = data["v(pad)"], data["v(vddio)"]
        v = vio - pad if side == "p" else pad
        order = np.argsort(v)
        shapes[f"vk_{side}"], shapes[f"lam_{side}"] = fit_shape(v[order], data["i(vpad)"][order])

    grid = model_slews(run_model(current_sweep_deck(header, mode, shapes, chain), folder / "currents", osdi),
                       CURRENTS_MA.size)
    rises, falls = np.array([row[0] for row in grid]), np.array([row[1] for row in grid])
    currents = CURRENTS_MA * 1e-3
    drive = {}
    for side, curve, edge_name in (("p", rises, "rise"), ("n", falls, "fall")):
        low = current_for_slew(currents, curve, transistor[(mode, edge_name, 0)])
        high = current_for_slew(currents, curve, transistor[(mode, edge_name, 15)])
        drive[f"i{side}_base"] = low
        drive[f"i{side}_unit"] = max(high - low, 0.0) / 15
    params = dict(chain, **shapes, **{"ip_base": drive["ip_base"], "ip_unit": drive["ip_unit"],
                                      "in_base": drive["in_base"], "in_unit": drive["in_unit"]})

    rows = model_slews(run_model(code_deck(header, mode, params), folder / "codes", osdi), len(CODES))
    model = {}
    for code, (rise, fall) in zip(CODES, rows):
        model[(mode, "rise", code)] = rise
        model[(mode, "fall", code)] = fall
    chain_got = chain_timing(tau_delay, tau_edge)
    timing = {"delay_ps": delay * 1e12, "edge_ps": edge * 1e12,
              "model_delay_ps": chain_got[0] * 1e12, "model_edge_ps": chain_got[1] * 1e12}
    return transistor, model, params, timing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--modes", nargs="+", default=list(tables.MODES), choices=tables.MODES)
    parser.add_argument("--osdi", default=str(OSDI))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        header_path, netlist, folder = (os.environ[name] for name in
                                        ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as err:
        print(f"model_bench: {err.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        if not Path(args.osdi).is_file():
            raise ModelError(f"{args.osdi} is missing (make model)")
        header = Path(header_path).read_text()
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda mode: characterise(header, [netlist], mode, Path(folder) / f"m{mode}",
                                                              args.osdi), args.modes))
    except (ModelError, tables.TableError, OSError) as err:
        print(f"model_bench: {err}", file=sys.stderr)
        return 1

    transistor, model = {}, {}
    for mode, (got_t, got_m, params, timing) in zip(args.modes, results):
        transistor.update(got_t)
        model.update(got_m)
        print(f"{mode} mode: pre-driver delay {timing['delay_ps']:.0f} ps, edge {timing['edge_ps']:.0f} ps "
              f"(model {timing['model_delay_ps']:.0f} and {timing['model_edge_ps']:.0f} ps)")
        print(f"{mode} mode parameters: " + " ".join(f"{key}={value:.4g}" for key, value in params.items()))
        Path(folder, f"pislew_pad_{mode}.mod").write_text(_card(f"pislew_pad_{mode}", params) + "\n")
        for code in CODES:
            keys = [(mode, "rise", code), (mode, "fall", code)]
            print(f"{mode} mode code {code:2d}: rise {got_t[keys[0]]:.3f} (model {got_m[keys[0]]:.3f}), "
                  f"fall {got_t[keys[1]]:.3f} (model {got_m[keys[1]]:.3f}) V/ns")
    try:
        error, where = largest_error(model, transistor)
    except ModelError as err:
        print(f"model_bench: {err}", file=sys.stderr)
        return 1
    print(f"largest difference: {where[0]} mode {where[1]} at code {where[2]}")
    print(f"slew_err_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
