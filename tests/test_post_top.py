import numpy as np
import pytest

from pislew import post_top

BITS = [int(c) for c in "1111100000" "110100111001101010101010"]
START, PERIOD = 100e-9, 5e-9


def _edges(bits, delay, ramp, high):
    """PWL points of a bit stream whose edges start `delay` after each slot."""
    times, values, level = [0.0], [0.0], 0
    for k, bit in enumerate(bits):
        if bit != level:
            t0 = START + k * PERIOD + delay
            times += [t0, t0 + ramp]
            values += [level * high, bit * high]
            level = bit
    times.append(400e-9)
    values.append(level * high)
    return np.array(times), np.array(values)


def _write(path, pad_bits, code_n=5, code_p=10, ready_at=50e-9):
    t = np.linspace(0, 400e-9, 40001)
    vec = {"time": t, "v(vdd)": np.full_like(t, 1.8), "v(vddio)": np.full_like(t, 3.3)}
    vec["v(resetn)"] = np.where(t > 10e-9, 1.8, 0.0)
    vec["v(ready)"] = np.where(t > ready_at, 1.8, 0.0) if ready_at else np.zeros_like(t)
    vec["v(data_src)"] = np.interp(t, *_edges(BITS, 0.0, 0.1e-9, 1.8))
    pad = np.interp(t, *_edges(pad_bits, 2e-9, 1.5e-9, 3.3))
    vec["v(pad_c)"] = pad
    vec["v(pad)"] = pad
    for side, code in (("n", code_n), ("p", code_p)):
        for k in range(4):
            vec[f"v(xdut.en_{side}{k})"] = np.full_like(t, 1.8 * ((code >> k) & 1))
    # 30 mV of ripple peak to peak from 200 ns on, a 0.2 V step before it
    vec["v(xdut.vmid)"] = 1.65 + np.where(t < 150e-9, 0.2, 0.015 * np.sin(2 * np.pi * t / 10e-9))
    vec["v(xdut.go)"] = np.where((t > 20e-9) & (t < 45e-9), 1.8, 0.0)
    vec["v(xdut.ntrip)"] = np.where((t > 33e-9) & (t < 45e-9), 1.8, 0.0)
    vec["v(xdut.ptrip)"] = np.where((t > 27e-9) & (t < 45e-9), 1.8, 0.0)
    vec["i(vvdd)"] = np.full_like(t, -1e-3)
    vec["i(vvddio)"] = np.full_like(t, -2e-3)
    names = list(vec)
    lines = ["Title: synthetic", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {t.size}", "Variables:"]
    lines += [f"\t{k}\t{n}\tvoltage" for k, n in enumerate(names)]
    table = np.column_stack([vec[n] for n in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(table.astype("<f8").tobytes())


ARGS = ["--start-ns", "100", "--bits", "34", "--alt-ns", "218", "272", "--power-ns", "220", "260",
        "--ripple-ns", "200", "270"]


def _figures(text):
    out = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            out.setdefault(name, []).append(float(value))
    return out


def test_known_waveform(tmp_path, monkeypatch, capsys):
    _write(tmp_path / "top.raw", BITS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_top.main(ARGS) == 0
    fig = _figures(capsys.readouterr().out)
    assert fig["bit_errors"] == [0]
    assert fig["code_n"] == [5] and fig["code_p"] == [10]
    # GO at 20 ns, NTRIP at 33 ns, PTRIP at 27 ns
    assert fig["ramp_n_ns"] == pytest.approx([13.0], abs=0.05)
    assert fig["ramp_p_ns"] == pytest.approx([7.0], abs=0.05)
    # 60% of 3.3 V over 60% of a 1.5 ns edge
    assert fig["rise_vns"] == pytest.approx([2.2, 2.2], rel=0.02)
    assert fig["fall_vns"] == pytest.approx([2.2, 2.2], rel=0.02)
    assert fig["duty_pct"] == pytest.approx([50.0, 50.0], abs=0.2)
    # 1.8 V x 1 mA + 3.3 V x 2 mA
    assert fig["power_mw"] == pytest.approx([8.4], rel=0.01)
    assert fig["vmid_pattern_mv"] == pytest.approx([30.0], abs=0.1)


def test_missed_bit_counts(tmp_path, monkeypatch, capsys):
    wrong = list(BITS)
    wrong[15] = 1 - wrong[15]
    _write(tmp_path / "top.raw", wrong)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_top.main(ARGS) == 0
    assert _figures(capsys.readouterr().out)["bit_errors"] == [1]


def test_no_ready_or_no_raw_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_top.main(ARGS) == 1
    _write(tmp_path / "top.raw", BITS, ready_at=None)
    with pytest.raises(SystemExit):
        post_top.main(ARGS)


def test_pad_still_moving_in_the_long_runs_fails(tmp_path, monkeypatch):
    # PAD toggles where DATA holds its 25 ns runs: no settled swing to take
    _write(tmp_path / "top.raw", [1, 0] * 5 + BITS[10:])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_top.main(ARGS) == 1
