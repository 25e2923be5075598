"""Curves of the datasheet, drawn from recorded runs (make datasheet).

    python3 -m pislew.datasheet_plots --signoff build/signoff/pislew/spec \
        --spread doc/spread.md --models build/records --bias build/datasheet --out doc

The datasheet names the run behind each input: the sign-off run's values.csv and post
logs, the spread table of make spread, the model bench logs that make records leaves,
and the bias33 raw files that make datasheet runs.
"""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from . import rawfile

CORNERS = ["ss_cold", "ss_hot", "tt", "ff_hot", "ff_cold"]


class PlotError(ValueError):
    pass


def read_values(path):
    """Rows of a sign-off values.csv as {row: [(where, value)]}."""
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: not a values table")
        for record in reader:
            try:
                rows.setdefault(record["row"], []).append((record["where"], float(record["value"])))
            except ValueError:
                raise PlotError(f"{path}: garbled value in row {record['row']}") from None
    return rows


def read_spread(path):
    """Per corner (calibrated rise, calibrated fall, held rise, held fall), each a (low, high) pair."""
    table = {}
    for line in Path(path).read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != 6 or cells[0] not in CORNERS:
            continue
        pairs = []
        for cell in cells[2:]:
            match = re.fullmatch(r"([0-9.]+)-([0-9.]+)", cell)
            if not match:
                raise PlotError(f"{path}: garbled slew range '{cell}'")
            pairs.append((float(match.group(1)), float(match.group(2))))
        table[cells[0]] = pairs
    missing = [c for c in CORNERS if c not in table]
    if missing:
        raise PlotError(f"{path}: no row for {' '.join(missing)}")
    return table


LINE = re.compile(r"^(33|18) mode code\s+(\d+): rise ([0-9.]+) \(model ([0-9.]+)\), "
                  r"fall ([0-9.]+) \(model ([0-9.]+)\) V/ns$")


def read_model_log(path):
    """{(mode, code): (rise, model rise, fall, model fall)} from a model bench log."""
    table = {}
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            table[(match.group(1), int(match.group(2)))] = tuple(float(match.group(k)) for k in range(3, 7))
    if len(table) != 32:
        raise PlotError(f"{path}: {len(table)} of 32 code lines")
    return table


def _figure(width=4.2, height=2.8, columns=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, columns, figsize=(width, height))
    return plt, fig, axes


def _save(plt, fig, path, legend_axis, **legend):
    legend_axis.legend(**legend)
    for axis in fig.axes:
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def plot_spread(spread, path):
    plt, fig, axis = _figure()
    x = np.arange(len(CORNERS))
    for k, (label, colour) in enumerate((("calibrated", "tab:blue"), ("codes held at tt", "tab:red"))):
        lows = [min(spread[c][2 * k][0], spread[c][2 * k + 1][0]) for c in CORNERS]
        highs = [max(spread[c][2 * k][1], spread[c][2 * k + 1][1]) for c in CORNERS]
        offset = -0.1 if k == 0 else 0.1
        axis.vlines(x + offset, lows, highs, color=colour, lw=3, label=label)
    axis.axhspan(0.8, 2.4, color="0.92", zorder=0)
    axis.set_xticks(x, CORNERS, fontsize=8)
    axis.set_ylabel("3.3 V edges, V/ns")
    _save(plt, fig, path, axis, fontsize=7, loc="upper left")


def read_codes(folder, bench):
    """{corner: (N code, P code)} from the post logs of a sign-off run's whole-circuit runs."""
    codes = {}
    for corner in CORNERS:
        path = Path(folder) / bench / corner / "post.log"
        text = path.read_text()
        found = [re.findall(rf"^code_{side} = (\d+)$", text, re.M) for side in ("n", "p")]
        if any(len(values) != 1 for values in found):
            raise PlotError(f"{path}: no single code_n and code_p line")
        codes[corner] = (int(found[0][0]), int(found[1][0]))
    return codes


def plot_codes(codes33, codes18, path):
    plt, fig, axis = _figure()
    x = np.arange(len(CORNERS))
    for codes, mode, style in ((codes33, "3.3 V", "-"), (codes18, "1.8 V", ":")):
        for k, (side, marker) in enumerate((("N", "v"), ("P", "^"))):
            axis.plot(x, [codes[c][k] for c in CORNERS], marker=marker, ls=style, label=f"{side} code, {mode}")
    axis.set_xticks(x, CORNERS, fontsize=8)
    axis.set_ylim(-0.5, 15.5)
    axis.set_ylabel("latched code")
    _save(plt, fig, path, axis, fontsize=6, ncol=2)


def plot_model(logs, path):
    plt, fig, axes = _figure(8, 3.0, columns=2)
    codes = np.arange(16)
    for axis, mode in zip(axes, ("33", "18")):
        for corner in CORNERS:
            table = logs[corner]
            rise = [table[(mode, c)][0] for c in codes]
            fall = [table[(mode, c)][2] for c in codes]
            line, = axis.plot(codes, rise, "o", ms=3, label=corner)
            axis.plot(codes, fall, "v", ms=3, color=line.get_color())
            axis.plot(codes, [table[(mode, c)][1] for c in codes], "-", lw=0.8, color=line.get_color())
            axis.plot(codes, [table[(mode, c)][3] for c in codes], "--", lw=0.8, color=line.get_color())
        axis.set_title(f"{'3.3' if mode == '33' else '1.8'} V mode", fontsize=9)
        axis.set_xlabel("code (both sides)")
    axes[0].set_ylabel("V/ns: rise o, fall v; model lines")
    _save(plt, fig, path, axes[0], fontsize=6, ncol=2)


def plot_bias(raws, path):
    plt, fig, axis = _figure()
    for corner in CORNERS:
        _, data = rawfile.read_raw(raws[corner])
        t = data["time"] * 1e6
        line, = axis.plot(t, data["v(vmid)"], lw=1, label=corner)
    axis.plot(t, data["v(vddio)"], color="0.5", lw=0.8, ls="--", label=f"VDDIO, {CORNERS[-1]}")
    axis.set_xlabel("us")
    axis.set_ylabel("VMID, V")
    axis.set_xlim(0, 2.5)
    _save(plt, fig, path, axis, fontsize=6, ncol=2)


def plot_duty(values, path):
    plt, fig, axis = _figure()
    for row in ("duty33_mc", "duty18_mc"):
        if row not in values:
            raise PlotError(f"no {row} rows")
        samples = {}
        for where, value in values[row]:
            match = re.search(r"sample (\d+)", where)
            if not match:
                raise PlotError(f"{row}: '{where}' names no sample")
            samples.setdefault(int(match.group(1)), []).append(value)
        keys = sorted(samples)
        axis.vlines(keys, [min(samples[k]) for k in keys], [max(samples[k]) for k in keys], lw=3,
                    color="tab:blue" if row == "duty33_mc" else "tab:orange",
                    label="3.3 V mode" if row == "duty33_mc" else "1.8 V mode")
    axis.axhspan(44, 56, color="0.92", zorder=0)
    axis.set_xlabel("mismatch sample, tt")
    axis.set_ylabel("duty cycle, %")
    _save(plt, fig, path, axis, fontsize=7)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--signoff", required=True, help="a sign-off run's spec folder (values.csv, post logs)")
    parser.add_argument("--spread", required=True)
    parser.add_argument("--models", required=True, help="make records' folder")
    parser.add_argument("--bias", required=True, help="folder with CORNER/.../bias33.raw")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        values = read_values(Path(args.signoff) / "values.csv")
        logs, raws = {}, {}
        for corner in CORNERS:
            found = sorted(Path(args.models).glob(f"{corner}/model/spec/model/{corner}/command.log"))
            if len(found) != 1:
                raise PlotError(f"no model bench log for {corner} under {args.models}")
            logs[corner] = read_model_log(found[0])
            found = sorted(Path(args.bias).glob(f"{corner}/**/bias33.raw"))
            if len(found) != 1:
                raise PlotError(f"no bias33.raw for {corner} under {args.bias}")
            raws[corner] = found[0]
        plot_spread(read_spread(args.spread), out / "slew_corners.png")
        plot_codes(read_codes(args.signoff, "top33"), read_codes(args.signoff, "top18"), out / "codes_corners.png")
        plot_model(logs, out / "slew_code_model.png")
        plot_bias(raws, out / "vmid_startup.png")
        plot_duty(values, out / "duty_mismatch.png")
    except (PlotError, OSError, rawfile.RawError, KeyError) as err:
        print(f"datasheet_plots: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
