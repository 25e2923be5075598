import pytest

from pislew import parallel

CASE = "tests/cases/parallel_fingers.spice"


def merged_devices(lines):
    out, removed = parallel.merge(lines)
    devices = {}
    for line in out:
        parsed = parallel.parse_mos(line)
        if parsed:
            devices[parsed[0]] = parsed
    return out, removed, devices


def test_symmetric_fingers_merge_in_either_orientation():
    with open(CASE) as handle:
        out, removed, devices = merged_devices(handle.readlines())
    assert devices["X0"][3]["m"] == 3
    assert "X1" not in devices and "X2" not in devices


def test_asymmetric_fingers_keep_their_orientation():
    with open(CASE) as handle:
        out, removed, devices = merged_devices(handle.readlines())
    assert "X3" in devices and "X4" in devices
    assert "m" not in devices["X3"][3] and "m" not in devices["X4"][3]


def test_multipliers_add_and_other_sizes_stay_apart():
    with open(CASE) as handle:
        out, removed, devices = merged_devices(handle.readlines())
    assert devices["X6"][3]["m"] == 3
    assert "m" not in devices["X5"][3]
    assert removed == 3


def test_wires_and_resistors_pass_through_unchanged():
    with open(CASE) as handle:
        lines = handle.readlines()
    out, _, _ = merged_devices(lines)
    for line in lines:
        if line.startswith(("Cw", "X8", ".subckt", ".ends")):
            assert line in out
    total = sum(1 for line in out if line.startswith("Cw"))
    assert total == 2


def test_garbled_parameter_fails():
    with pytest.raises(parallel.NetlistError):
        parallel.merge(["X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad\n"])
    with pytest.raises(parallel.NetlistError):
        parallel.merge(["X0 a b c d sky130_fd_pr__nfet_01v8 w=one l=0.15\n"])


def test_device_without_size_fails():
    with pytest.raises(parallel.NetlistError):
        parallel.merge(["X0 a b c d sky130_fd_pr__nfet_01v8 l=0.15\n"])


def test_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing here\n")
    with pytest.raises(parallel.NetlistError):
        parallel.main([str(source), "--out", str(tmp_path / "out.spice")])
