import os

import numpy as np
import pytest

from pislew import post_block

CASES = os.path.join(os.path.dirname(__file__), "cases")


def _write_raw(path, vectors, points=None):
    names = list(vectors)
    table = np.column_stack([vectors[n] for n in names])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points or table.shape[0]}", "Variables:"]
    lines += [f"\t{k}\t{n}\tvoltage" for k, n in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(table.astype("<f8").tobytes())


def _setup(tmp_path, peak_one, peak_two, early=0.0):
    t = np.linspace(0, 10e-9, 1001)
    bump = np.exp(-((t - 5e-9) / 0.2e-9) ** 2)
    vectors = {
        "time": t,
        "v(n1)": peak_one * bump,
        "v(n2)": np.zeros_like(t),
        "v(n3)": peak_two * bump + early * (t < 1e-9),
    }
    _write_raw(tmp_path / "block.raw", vectors)
    with open(os.path.join(CASES, "block_pair.sp")) as src, open(tmp_path / "run.sp", "w") as dst:
        dst.write(src.read())
    (tmp_path / "cells.spice").write_text("* no cells\n")


def _figures(text):
    return [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("vpeak_v")]


@pytest.mark.parametrize("one, two", [(2.1, 1.5), (1.5, 2.1)])
def test_worst_found_in_either_instance(tmp_path, monkeypatch, capsys, one, two):
    _setup(tmp_path, one, two)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_block.main(["--instances", "xone", "xtwo"]) == 0
    out = capsys.readouterr().out
    assert _figures(out) == [pytest.approx(max(one, two), abs=1e-3)]
    assert "worst stress in xone: xone.xm1" in out and f"{one:.3f} V" in out
    assert f"{two:.3f} V" in out


def test_window_skips_the_ramp(tmp_path, monkeypatch, capsys):
    _setup(tmp_path, 1.2, 1.0, early=3.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_block.main(["--instances", "xone", "xtwo", "--from-ns", "2"]) == 0
    assert _figures(capsys.readouterr().out) == [pytest.approx(1.2, abs=1e-3)]
    assert post_block.main(["--instances", "xone", "xtwo"]) == 0
    assert _figures(capsys.readouterr().out) == [pytest.approx(3.0, abs=1e-3)]


def test_missing_node_or_instance_fails(tmp_path, monkeypatch, capsys):
    _setup(tmp_path, 1.0, 1.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_block.main(["--instances", "xnothere"]) == 1
    t = np.linspace(0, 1e-9, 11)
    _write_raw(tmp_path / "block.raw", {"time": t, "v(n1)": t, "v(n2)": t})
    assert post_block.main(["--instances", "xtwo"]) == 1
    assert "n3" in capsys.readouterr().err


def test_garbled_raw_fails(tmp_path, monkeypatch):
    _setup(tmp_path, 1.0, 1.0)
    t = np.linspace(0, 1e-9, 11)
    _write_raw(tmp_path / "block.raw", {"time": t, "v(n1)": t, "v(n2)": t, "v(n3)": t}, points=12)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_block.main(["--instances", "xone"]) == 1
    (tmp_path / "block.raw").unlink()
    assert post_block.main(["--instances", "xone"]) == 1
