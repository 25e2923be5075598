"""Plot a whole-circuit run: calibration, the codes, and PAD following DATA.

    python3 -m pislew.plot_top RAW OUT.png --title "..."

Generates the datasheet's whole-circuit figures (doc/top33_tt.png and
doc/top18_tt.png) from the raw files of a sign-off run.
"""

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import rawfile  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("raw")
    parser.add_argument("out")
    parser.add_argument("--title", default="")
    parser.add_argument("--instance", default="xdut")
    args = parser.parse_args(argv)

    _, data = rawfile.read_raw(args.raw)
    t = data["time"] * 1e6
    node = lambda n: data[f"v({args.instance}.{n})"]  # noqa: E731
    vdd = float(np.median(data["v(vdd)"][-50:]))

    def code(side):
        bits = [node(f"en_{side}{k}") > vdd / 2 for k in range(4)]
        return sum((1 << k) * b for k, b in enumerate(bits))

    fig, axes = plt.subplots(4, 1, figsize=(8, 7.5), sharex=False,
                             gridspec_kw={"height_ratios": [1.2, 1, 1, 1.6]})
    top, mid, codes, zoom = axes

    top.plot(t, data["v(vddio)"], label="VDDIO")
    top.plot(t, node("vmid"), label="VMID")
    top.plot(t, data["v(resetn)"], label="RESETn")
    top.plot(t, node("bias_ok"), label="BIAS_OK", ls="--")
    top.set_ylabel("V")
    top.legend(loc="right", fontsize=7, ncol=2)
    top.set_title(args.title, fontsize=10)

    mid.plot(t, node("go") + 4.0, label="GO")
    mid.plot(t, node("ntrip") + 2.0, label="NTRIP")
    mid.plot(t, node("ptrip"), label="PTRIP")
    mid.plot(t, data["v(ready)"] - 2.0, label="READY")
    mid.set_yticks([])
    mid.legend(loc="right", fontsize=7, ncol=2)

    codes.step(t, code("n"), where="post", label="N code")
    codes.step(t, code("p"), where="post", label="P code")
    codes.set_ylim(-0.5, 15.5)
    codes.set_ylabel("code")
    codes.legend(loc="right", fontsize=7)
    for ax in (top, mid, codes):
        ax.set_xlim(0, t[-1])
        ax.grid(alpha=0.3)

    window = t >= t[-1] - 0.22
    zoom.plot(t[window] * 1e3, data["v(data_src)"][window], label="DATA (source)")
    zoom.plot(t[window] * 1e3, data["v(pad_c)"][window], label="PAD (10 pF)")
    zoom.set_xlabel("time (ns)")
    zoom.set_ylabel("V")
    zoom.legend(loc="right", fontsize=7)
    zoom.grid(alpha=0.3)
    codes.set_xlabel("time (us)")

    fig.tight_layout()
    fig.savefig(args.out, dpi=90)


if __name__ == "__main__":
    main()
