import os

import numpy as np
import pytest

from pislew import netlist, rawfile

CASES = os.path.join(os.path.dirname(__file__), "cases")


def _read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_flatten_names_nodes_as_ngspice_does():
    devices = netlist.devices_of([_read("stack.sp")], "xdut")
    names = [d[0] for d in devices]
    assert names == ["xdut.xl1.xmp1", "xdut.xl1.xmp2", "xdut.xl2.xmp1", "xdut.xl2.xmp2", "xdut.xc1"]
    terms = dict((d[0], d[2]) for d in devices)
    assert terms["xdut.xl1.xmp2"] == {"d": "pad", "g": "vmid", "s": "xdut.xl1.x", "b": "xdut.xl1.x"}
    assert terms["xdut.xl2.xmp1"]["s"] == "vddio"
    assert terms["xdut.xc1"] == {"c0": "vmid", "c1": "0"}
    assert netlist.terminal_nodes(devices) == sorted(
        ["pad", "pg", "vddio", "vmid", "xdut.xl1.x", "xdut.xl2.x"])


def test_flatten_refuses_broken_netlists():
    text = _read("stack.sp")
    with pytest.raises(netlist.NetlistError):
        netlist.devices_of([text], "xnothere")
    with pytest.raises(netlist.NetlistError):
        netlist.devices_of([text.replace("XDUT pad pg vddio vmid stage", "XDUT pad pg vddio stage")], "xdut")
    with pytest.raises(netlist.NetlistError):
        netlist.devices_of([text.replace(".ends\nVIO", "VIO")], "xdut")
    with pytest.raises(netlist.NetlistError):
        netlist.devices_of([text.replace("XC1 vmid 0 sky130_fd_pr__cap_mim_m3_1", "XC1 vmid 0 nokit_cap")], "xdut")


def _write_raw(path, names, table, points=None, tail=b""):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points or table.shape[0]}", "Variables:"]
    kinds = ["time"] + ["voltage"] * (len(names) - 1)
    lines += [f"\t{k}\t{n}\t{kind}" for k, (n, kind) in enumerate(zip(names, kinds))]
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(table.astype("<f8").tobytes() + tail)


def test_raw_round_trip(tmp_path):
    table = np.column_stack([np.linspace(0, 1e-9, 5), np.arange(5.0), -np.arange(5.0)])
    path = tmp_path / "a.raw"
    _write_raw(path, ["time", "v(a)", "V(XDUT.B)"], table)
    names, data = rawfile.read_raw(path)
    assert names == ["time", "v(a)", "v(xdut.b)"]
    assert np.array_equal(data["v(xdut.b)"], -np.arange(5.0))


def test_raw_garbled_fails(tmp_path):
    table = np.column_stack([np.linspace(0, 1e-9, 5), np.arange(5.0)])
    path = tmp_path / "b.raw"
    _write_raw(path, ["time", "v(a)", "v(b)"], table[:, :2])
    # three variables in the header, data for two: a cut file is refused
    with pytest.raises(rawfile.RawError):
        rawfile.read_raw(path)
    path.write_bytes(b"Title: x\nNo. Variables: 2\nVariables:\n\t0\ttime\ttime\nValues:\n0 0\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read_raw(path)
    path.write_bytes(b"Title: x\nVariables:\n\t0\ttime\ttime\nBinary:\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read_raw(path)
