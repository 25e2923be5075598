"""Long data-pattern records through the pad model, outside CI (make records).

At each corner the model bench runs first (signoff sim ... model), so the model's
parameters come from that corner's block runs with the stage extracted. The model
then carries a PRBS-7 stream at 200 Mb/s into 5 ohm and 10 pF in the 3.3 V mode at
the codes that the whole circuit calibrates to at that corner, and we measure the
eye, the duty cycle of isolated bits and the slew of every edge.

    python3 -m pislew.records --table doc/records.md --plot doc/records_eye.png
"""

import argparse
import datetime
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, model_bench, rawfile, tables

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 5e-9
BITS = 8 * 127
SKIP = 20  # bits before the eye is judged, while the model's lags settle

# 3.3 V codes (N, P) of the whole circuit at each corner, from top33 runs at the five corners
# (output stage extracted): the sign-off run of 2026-12-24, and runs of 2026-12-25 at ss_hot and
# ss_cold, where the logic now trades P steps for the saturated N side
CODES = {"tt": (10, 4), "ss_hot": (15, 8), "ss_cold": (15, 14), "ff_cold": (3, 1), "ff_hot": (7, 0)}


class RecordError(ValueError):
    pass


def prbs7(count, seed=0x7F):
    """PRBS-7 bits (x^7 + x^6 + 1), first bit first."""
    if not 0 < seed < 128:
        raise RecordError("the PRBS-7 seed must be 1..127")
    state, bits = seed, []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state >> 6 & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


def data_pwl(bits, start, period, high, edge=0.1e-9):
    points, level = [(0.0, 0.0)], 0
    for k, bit in enumerate(bits):
        if bit != level:
            at = start + k * period
            points += [(at, level * high), (at + edge, bit * high)]
            level = bit
    return points


def record_deck(header, card, code_n, code_p, bits, start):
    enp = ["vdd" if code_p >> k & 1 else "0" for k in range(4)]
    enn = ["vdd" if code_n >> k & 1 else "0" for k in range(4)]
    source = data_pwl(bits, start, PERIOD, 1.0)
    pwl = " ".join(f"{t * 1e9:.4f}n {{{v:g}*vdd}}" for t, v in source)
    end = start + len(bits) * PERIOD + 10e-9
    lines = [f"* PRBS-7 record through the pad model, codes N {code_n} P {code_p}", header.rstrip(),
             card.strip(), "VVDD vdd 0 {vdd}", "VVIO vddio 0 {vddio33}",
             f"VDATA data_src 0 PWL({pwl})", "RDATA data_src data 200",
             f"NPAD pad data {' '.join(enp)} {' '.join(enn)} vdd vddio 0 {card.split()[1]}",
             "RL pad cap 5", "CL cap 0 10p",
             f".tran 10p {end * 1e9:.0f}n 0 50p", ".control", "save time v(cap) v(data_src) v(vddio) v(vdd)",
             "run", "set filetype=binary", "write point.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def eye(t, data, pad, bits, start, period, data_level, pad_level, skip=SKIP):
    """Eye height (V) and width (s) at PAD, and each edge's delay from DATA, after `skip` bits.

    Every DATA edge is matched with the next PAD crossing of mid-swing; the width is the bit time
    less the spread of those delays, and the height is taken at the bit centre plus the mean delay.
    """
    d_times, d_senses = measure.crossings(t, data, data_level)
    p_times, p_senses = measure.crossings(t, pad, pad_level)
    begin = start + skip * period
    delays = {1: [], -1: []}
    for at, sense in zip(d_times, d_senses):
        if at < begin:
            continue
        later = (p_times > at) & (p_senses == sense)
        if not np.any(later):
            raise RecordError(f"PAD never follows the DATA edge at {at * 1e9:.2f} ns")
        delay = p_times[later][0] - at
        if delay > period:
            raise RecordError(f"PAD follows the DATA edge at {at * 1e9:.2f} ns a bit late")
        delays[sense].append(delay)
    if not delays[1] or not delays[-1]:
        raise RecordError("the record has no rising or no falling edge to judge")
    every = np.array(delays[1] + delays[-1])
    width = period - (every.max() - every.min())
    centre = every.mean() + period / 2
    samples = np.interp(start + np.arange(skip, len(bits)) * period + centre, t, pad)
    judged = np.array(bits[skip:])
    height = samples[judged == 1].min() - samples[judged == 0].max()
    return height, width, np.array(delays[1]), np.array(delays[-1])


def isolated_duty(t, pad, bits, start, period, level, skip=SKIP):
    """Duty (%) of each isolated bit, high (010) and low (101): its width over two bit times."""
    times, senses = measure.crossings(t, pad, level)
    duties = []
    for k in range(max(skip, 1), len(bits) - 1):
        if bits[k - 1] == bits[k + 1] != bits[k]:
            at = start + k * period
            after = times[times > at]
            if after.size < 2:
                raise RecordError(f"bit {k} has no two PAD crossings after it")
            width = after[1] - after[0]
            high = width if bits[k] == 1 else 2 * period - width
            duties.append(high / (2 * period) * 100)
    if not duties:
        raise RecordError("the record has no isolated bit")
    return np.array(duties)


def run_corner(corner, out, start=20e-9):
    folder = Path(out) / corner["name"]
    done = subprocess.run(["signoff", "sim", "signoff/pislew.toml", "model", "--corner", corner["name"],
                           "--out", str(folder / "model")], cwd=ROOT, capture_output=True, text=True)
    (folder).mkdir(parents=True, exist_ok=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    cards = list((folder / "model").glob("spec/model/*/pislew_pad_33.mod"))
    if done.returncode != 0 or len(cards) != 1:
        raise RecordError(f"the model bench failed at {corner['name']} (see {folder / 'model.log'})")
    code_n, code_p = CODES[corner["name"]]
    bits = prbs7(BITS)
    header = tables.kit_header(corner)
    data = tables.run_deck(record_deck(header, cards[0].read_text(), code_n, code_p, bits, start),
                           folder / "record", init=[f"osdi {model_bench.OSDI}"])
    t, pad = data["time"], data["v(cap)"]
    vdd = float(np.median(data["v(vdd)"]))
    vddio = float(np.median(data["v(vddio)"]))
    height, width, rise_delays, fall_delays = eye(t, data["v(data_src)"], pad, bits, start, PERIOD,
                                                  vdd / 2, vddio / 2)
    duties = isolated_duty(t, pad, bits, start, PERIOD, vddio / 2)
    runs = [run for run in measure.held_runs(t, data["v(data_src)"], vdd / 2, 25e-9, after=start)]
    low, high = measure.settled_levels(t, pad, runs)
    window = t >= start + SKIP * PERIOD
    rises, falls = measure.slews(t[window], pad[window], low, high)
    errors, compared = measure.bit_errors(t, data["v(data_src)"], pad, start + PERIOD * np.arange(len(bits)),
                                          PERIOD, vdd / 2, vddio / 2)
    edges = np.concatenate([rises, falls])
    return {"corner": corner["name"], "codes": (code_n, code_p), "bits": compared, "bit_errors": errors,
            "eye_height_v": height, "eye_width_ps": width * 1e12, "duty_min": duties.min(),
            "duty_max": duties.max(), "rise": (rises.min(), rises.max()), "fall": (falls.min(), falls.max()),
            "spread": edges.max() / edges.min(), "delay_ps": (rise_delays.mean() * 1e12, fall_delays.mean() * 1e12),
            "wave": (t, pad, start, vddio)}


def table(results, when):
    lines = ["# Long records through the pad model", "",
             f"PRBS-7 at 200 Mb/s, {BITS} bits a corner into 5 ohm and 10 pF, 3.3 V mode, at the codes the whole",
             "circuit calibrates to at each corner. The model's parameters come from the model bench at the same",
             f"corner (output stage extracted); the first {SKIP} bits are not judged. Written by",
             f"`python3 -m pislew.records` (make records) on {when}.", "",
             "| corner | N code | P code | bits | bit errors | eye height (V) | eye width (ps) | "
             "isolated-bit duty (%) | rise (V/ns) | fall (V/ns) | slew spread |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        lines.append(f"| {r['corner']} | {r['codes'][0]} | {r['codes'][1]} | {r['bits']} | {r['bit_errors']} | "
                     f"{r['eye_height_v']:.2f} | {r['eye_width_ps']:.0f} | {r['duty_min']:.1f}-{r['duty_max']:.1f} | "
                     f"{r['rise'][0]:.2f}-{r['rise'][1]:.2f} | {r['fall'][0]:.2f}-{r['fall'][1]:.2f} | "
                     f"{r['spread']:.2f} |")
    edges = [x for r in results for x in (*r["rise"], *r["fall"])]
    lines += ["", f"Over the five corners the edges span {min(edges):.2f}-{max(edges):.2f} V/ns, "
              f"a spread of {max(edges) / min(edges):.2f}."]
    return "\n".join(lines) + "\n"


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, len(results), figsize=(2.2 * len(results), 2.6), sharey=True)
    for axis, r in zip(np.atleast_1d(axes), results):
        t, pad, start, vddio = r["wave"]
        keep = t >= start + SKIP * PERIOD
        phase = ((t[keep] - start - r["delay_ps"][0] * 1e-12 + PERIOD / 2) % (2 * PERIOD)) * 1e9
        order = np.argsort(t[keep])
        axis.plot(phase[order], pad[keep][order], ",", color="tab:blue", alpha=0.3)
        axis.set_title(r["corner"], fontsize=9)
        axis.set_xlabel("ns", fontsize=8)
        axis.set_xlim(0, 2 * PERIOD * 1e9)
        axis.grid(alpha=0.3)
    np.atleast_1d(axes)[0].set_ylabel("PAD (V)")
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/records")
    parser.add_argument("--corners", nargs="+", default=list(CODES))
    parser.add_argument("--table", help="markdown table to write")
    parser.add_argument("--plot", help="PNG of the eyes")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    corners = {c["name"]: c for c in tables.load_corners()}
    unknown = [name for name in args.corners if name not in corners or name not in CODES]
    if unknown:
        print(f"records: no corner or codes for {' '.join(unknown)}", file=sys.stderr)
        return 1
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda name: run_corner(corners[name], args.out), args.corners))
    except (RecordError, tables.TableError, measure.MeasureError, rawfile.RawError, OSError) as err:
        print(f"records: {err}", file=sys.stderr)
        return 1
    text = table(results, datetime.date.today().isoformat())
    print(text)
    if args.table:
        Path(args.table).write_text(text)
    if args.plot:
        plot(results, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
