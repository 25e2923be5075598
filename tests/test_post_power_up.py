import shutil

import numpy as np
import pytest

from pislew import measure, post_power_up

CASES = "tests/cases"


def test_window_inside_is_negative():
    vddio = np.linspace(0, 3.63, 101)
    assert post_power_up.vmid_window(vddio, vddio / 2) == pytest.approx(-0.085, abs=1e-9)


def test_window_picks_the_worse_side_in_either_order():
    # VMID stuck at 0 while VDDIO reaches 2.5 V (0.6 V low), and VMID at 2.1 V (0.2 V high)
    vddio = np.array([2.5, 3.3])
    vmid = np.array([0.0, 2.1])
    assert post_power_up.vmid_window(vddio, vmid) == pytest.approx(0.6)
    assert post_power_up.vmid_window(vddio[::-1], vmid[::-1]) == pytest.approx(0.6)
    vmid = np.array([1.25, 2.4])
    assert post_power_up.vmid_window(vddio, vmid) == pytest.approx(0.5)
    assert post_power_up.vmid_window(vddio[::-1], vmid[::-1]) == pytest.approx(0.5)


def test_window_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        post_power_up.vmid_window(np.ones(3), np.ones(4))
    with pytest.raises(measure.MeasureError):
        post_power_up.vmid_window(np.array([1.0, np.nan]), np.ones(2))


def test_load_current_known_ramp_and_sign():
    # 10 pF charged by 1 V in 1 us: 10 uA; a fall of 2 V over 1 us: 20 uA
    t = np.linspace(0, 3e-6, 3001)
    v = np.interp(t, [0, 1e-6, 2e-6, 3e-6], [0, 1, 1, -1])
    amps = post_power_up.load_current(t, v, 10e-12, 0.1e-6, 0.9e-6, 20e-9)
    assert amps == pytest.approx(10e-6, rel=1e-3)
    amps = post_power_up.load_current(t, v, 10e-12, 0.1e-6, 2.9e-6, 20e-9)
    assert amps == pytest.approx(20e-6, rel=1e-3)


def test_load_current_window_outside_the_run_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        post_power_up.load_current(t, t, 10e-12, 0.5e-6, 2e-6, 20e-9)


def _write_raw(path, vec):
    names = list(vec)
    size = vec["time"].size
    lines = ["Title: synthetic", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {size}", "Variables:"]
    lines += [f"\t{k}\t{n}\tvoltage" for k, n in enumerate(names)]
    table = np.column_stack([vec[n] for n in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(table.astype("<f8").tobytes())


def _figures(text):
    out = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            out[name] = float(value)
    return out


def test_whole_run_known_answers(tmp_path, monkeypatch, capsys):
    # stack.sp: XDUT holds two legs; with X at 3.3 V and PAD at 0, the cascodes see 3.3 V
    shutil.copy(f"{CASES}/stack.sp", tmp_path / "run.sp")
    (tmp_path / "cells.spice").write_text("")
    t = np.linspace(0, 1e-6, 1001)
    flat = np.ones_like(t)
    vec = {"time": t, "v(vddio)": 3.3 * flat, "v(vmid)": 1.65 * flat, "v(pad)": 0 * flat,
           "v(pad_c)": np.interp(t, [0, 1e-6], [0, 0.5]), "v(pg)": 1.0 * flat,
           "v(xdut.xl1.x)": 3.3 * flat, "v(xdut.xl2.x)": 3.3 * flat}
    _write_raw(tmp_path / "power_up.raw", vec)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_power_up.main(["--vmid", "vmid", "--absent-ns", "100", "900"]) == 0
    out = capsys.readouterr().out
    got = _figures(out)
    assert got["vpeak_v"] == pytest.approx(3.3)
    stress = [line for line in out.splitlines() if line.startswith("stress: ")]
    assert 1 <= len(stress) <= 10
    assert stress[0].startswith("stress: xdut.xl") and " 3.300 V at " in stress[0]
    assert got["vmid_window_v"] == pytest.approx(-0.25)
    assert got["pad_ua"] == pytest.approx(5.0, rel=1e-3)


def test_missing_raw_or_vector_fails(tmp_path, monkeypatch):
    shutil.copy(f"{CASES}/stack.sp", tmp_path / "run.sp")
    (tmp_path / "cells.spice").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_power_up.main([]) == 1
    t = np.linspace(0, 1e-6, 11)
    _write_raw(tmp_path / "power_up.raw", {"time": t, "v(vddio)": t})
    assert post_power_up.main([]) == 1
