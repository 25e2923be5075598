import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("output_stage_layout", ROOT / "layout/output_stage.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def schematic():
    return layout.flatten(layout.read_subckts([ROOT / p for p in layout.CELLS]), "output_stage")


def test_nested_cell_is_flattened_with_its_own_nets():
    devices = layout.flatten(layout.read_subckts([CASES / "layout_nested.sp"]), "outer")
    by_name = {d["name"]: d for d in devices}
    assert sorted(by_name) == ["XC1", "XI1/XMN", "XI1/XMP", "XR1", "XR2"]
    assert by_name["XI1/XMP"]["nets"] == ["OUT", "IN", "VDD", "VDD"]
    assert by_name["XI1/XMN"]["nets"] == ["OUT", "IN", "XI1/MID", "XI1/MID"]
    assert by_name["XI1/XMP"]["w"] == 2.0 and by_name["XI1/XMP"]["nf"] == 2.0
    assert by_name["XR1"]["l"] == 5.0


def test_wells_follow_the_bulks():
    devices = {d["name"]: d for d in layout.flatten(layout.read_subckts([CASES / "layout_nested.sp"]), "outer")}
    assert layout.group_key(devices["XI1/XMP"]) == ("p", "VDD")
    assert layout.group_key(devices["XI1/XMN"]) == ("iso", "XI1/MID")
    assert layout.group_key(devices["XR1"]) == ("r", "VSS")
    assert layout.group_key(devices["XR2"]) == ("r", "VDD")
    assert layout.group_key(devices["XC1"]) == ("c", "")


def test_wide_device_splits_into_equal_fingers():
    device = {"name": "XM", "model": "sky130_fd_pr__pfet_01v8", "w": 360.0, "l": 0.15, "nf": 72.0}
    parts = layout.blocks(device)
    assert [p["nf"] for p in parts] == [24, 24, 24]
    assert sum(p["w"] for p in parts) == pytest.approx(360.0)
    odd = layout.blocks(dict(device, w=250.0, nf=25.0))
    assert [p["nf"] for p in odd] == [13, 12]
    assert sum(p["w"] for p in odd) == pytest.approx(250.0)


def test_device_without_width_fails():
    device = {"name": "XM", "model": "sky130_fd_pr__nfet_01v8", "l": 0.15, "nf": 2.0}
    with pytest.raises(KeyError):
        layout.blocks(device)


def test_every_schematic_device_is_placed_once():
    devices = schematic()
    names = [d["name"] for d in devices]
    placed = [b["name"] for row in layout.placement(devices) for _, group in row for b in group]
    assert set(placed) | layout.STACK == set(names)
    assert not set(placed) & layout.STACK
    for device in devices:
        if device["name"] in placed and "fet" in device["model"]:
            width = sum(b["w"] for row in layout.placement([device]) for _, group in row for b in group)
            assert width == pytest.approx(device["w"], rel=1e-6)


def test_stack_table_matches_the_schematic():
    devices = schematic()
    drawn = layout.stack(layout.Layout("stack"))
    layout.check_stack(devices, drawn)
    for name, scale in (("XMP13", 2.0), ("XMN2", 0.5)):
        moved = [dict(d, w=d["w"] * scale) if d["name"] == name else d for d in devices]
        with pytest.raises(SystemExit):
            layout.check_stack(moved, drawn)


def test_stack_nets_and_length_are_checked():
    devices = schematic()
    drawn = layout.stack(layout.Layout("stack"))
    swapped = [dict(d, nets=["X", "PB", "PAD", "X"]) if d["name"] == "XMP2" else d for d in devices]
    with pytest.raises(SystemExit):
        layout.check_stack(swapped, drawn)
    longer = [dict(d, l=0.3) if d["name"] == "XMN12" else d for d in devices]
    with pytest.raises(SystemExit):
        layout.check_stack(longer, drawn)
    with pytest.raises(SystemExit):
        layout.check_stack([d for d in devices if d["name"] != "XMN15"], drawn)
