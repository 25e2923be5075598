import numpy as np
import pytest

from pislew import tables


def stage_wave(rise_ns, fall_ns, high=3.3, step_ps=2.0):
    """The load capacitor of a stage point: low, one linear rise at T_RISE, one linear fall at T_FALL."""
    t = np.arange(0, tables.T_END * 1e9 + 1, step_ps / 1000.0) * 1e-9
    r, f = tables.T_RISE, tables.T_FALL
    v = np.interp(t, [0, r, r + rise_ns * 1e-9, f, f + fall_ns * 1e-9, t[-1]], [0, 0, high, high, 0, 0])
    return t, v


# stage slews
def test_stage_slews_known_answer():
    t, v = stage_wave(rise_ns=2.0, fall_ns=4.0)
    rise, fall = tables.stage_slews(t, v)
    # 60 % of the swing over 60 % of the edge
    assert rise == pytest.approx(3.3 / 2.0, rel=0.01)
    assert fall == pytest.approx(3.3 / 4.0, rel=0.01)


def test_stage_slews_not_swapped():
    t, v = stage_wave(rise_ns=4.0, fall_ns=2.0)
    rise, fall = tables.stage_slews(t, v)
    assert rise == pytest.approx(0.825, rel=0.01)
    assert fall == pytest.approx(1.65, rel=0.01)


def test_stage_slews_follow_the_swing():
    t, v = stage_wave(rise_ns=2.0, fall_ns=2.0, high=1.8)
    rise, _ = tables.stage_slews(t, v)
    assert rise == pytest.approx(0.9, rel=0.01)


def test_edge_slew_twice_the_swing_fails():
    t, v = stage_wave(rise_ns=2.0, fall_ns=2.0)
    with pytest.raises(tables.TableError):
        tables.edge_slew(t, v, 0.0, 6.6, tables.T_RISE, True)


def test_unsettled_level_fails():
    # the rise is still going at the moment the high level is taken
    t, v = stage_wave(rise_ns=15.5, fall_ns=2.0)
    with pytest.raises(tables.TableError):
        tables.stage_slews(t, v)


def test_garbled_waveform_fails():
    t, v = stage_wave(2.0, 2.0)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(tables.TableError):
        tables.stage_slews(t, bad)
    with pytest.raises(tables.TableError):
        tables.stage_slews(t[::-1], v)
    with pytest.raises(tables.TableError):
        tables.stage_slews(t[:10], v[:10])
    with pytest.raises(tables.TableError):
        tables.stage_slews(t, v[:-1])


# pre-driver delay and edge
def test_delay_and_edge_known_answer():
    t = np.linspace(0, 10e-9, 20001)
    vin = np.interp(t, [0, 2e-9, 2.1e-9, 10e-9], [0, 0, 1.8, 1.8])
    # output falls 300 ps later, 20-80 % in 180 ps (a 300 ps full edge)
    vout = np.interp(t, [0, 2.05e-9 + 0.15e-9, 2.05e-9 + 0.45e-9, 10e-9], [1.8, 1.8, 0, 0])
    delay, edge = tables.delay_and_edge(t, vin, vout, 0.0, 1.8, 1e-9, False)
    assert delay == pytest.approx(300, abs=2)
    assert edge == pytest.approx(180, abs=2)
    with pytest.raises(tables.TableError):
        tables.delay_and_edge(t, vin, vout, 0.0, 1.8, 1e-9, True)


# printed figures and units
def test_parse_figures():
    text = "junk line\nrise_vns = 1.25\n  vpeak_v = 2.0e0 \nworst device: xmp2\n"
    assert tables.parse_figures(text) == {"rise_vns": 1.25, "vpeak_v": 2.0}
    with pytest.raises(tables.TableError):
        tables.parse_figures("rise_vns = 1.2.5\n")


def test_units_and_codes():
    cell = "\n".join([
        "XMP11 X PG1 VDDIO VDDIO p w=80 l=0.15", "XMP12 X PG2 VDDIO VDDIO p w=8 l=0.15",
        "XMP13 X PG3 VDDIO VDDIO p w=16 l=0.15", "XMP14 X PG4 VDDIO VDDIO p w=32 l=0.15",
        "XMP15 X PG5 VDDIO VDDIO p w=64 l=0.15", "XMN11 Y NG1 VSS VSS n w=20 l=0.15",
        "XMN12 Y NG2 VSS VSS n w=2 l=0.15", "XMN13 Y NG3 VSS VSS n w=4 l=0.15",
        "XMN14 Y NG4 VSS VSS n w=8 l=0.15", "XMN15 Y NG5 VSS VSS n w=16 l=0.15"])
    units = tables.stage_units(cell)
    assert units["p"] == (10.0, [1.0, 2.0, 4.0, 8.0])
    assert tables.enabled_units(units, "p", 0) == 10
    assert tables.enabled_units(units, "n", 5) == 15
    assert tables.enabled_units(units, "n", 15) == 25
    with pytest.raises(tables.TableError):
        tables.enabled_units(units, "p", 16)
    with pytest.raises(tables.TableError):
        tables.stage_units(cell.replace("XMN12", "XMQ12"))


def test_corners_and_header(tmp_path):
    corners = tables.load_corners()
    names = [corner["name"] for corner in corners]
    assert names[0] == "tt" and "ff_hot" in names and len(names) == 5
    header = tables.kit_header(next(c for c in corners if c["name"] == "ss_cold"), pdk_root="/kit")
    assert "parameters_fet_ss.spice" in header and "res_high__cap_high.spice" in header
    assert ".temp -40" in header and ".param vddio33=2.97" in header
    broken = tmp_path / "limits.toml"
    broken.write_text('[[corner]]\nname = "tt"\n')
    with pytest.raises(tables.TableError):
        tables.load_corners(broken)


# code sweep
def sweep_wave(rises_ns, falls_ns, high=3.3):
    """Load capacitor of a code sweep: in each slot one linear rise and one linear fall."""
    end = tables.SWEEP_SETTLE + len(rises_ns) * tables.SWEEP_SLOT
    times, values = [0.0], [0.0]
    for k, (rise, fall) in enumerate(zip(rises_ns, falls_ns)):
        start = tables.SWEEP_SETTLE + k * tables.SWEEP_SLOT
        r, f = start + tables.SWEEP_RISE, start + tables.SWEEP_FALL
        times += [r, r + rise * 1e-9, f, f + fall * 1e-9]
        values += [0.0, high, high, 0.0]
    times.append(end)
    values.append(0.0)
    t = np.arange(0, end + 1e-9, 2e-12)
    return t, np.interp(t, times, values)


def test_sweep_slews_known_answer_per_slot():
    t, v = sweep_wave([2.0, 4.0, 1.5], [4.0, 2.0, 3.0])
    rows = tables.sweep_slews(t, v, 3)
    expected = [(1.65, 0.825), (0.825, 1.65), (2.2, 1.1)]
    for got, want in zip(rows, expected):
        assert got == pytest.approx(want, rel=0.01)


def test_sweep_with_a_slot_missing_fails():
    t, v = sweep_wave([2.0, 2.0], [2.0, 2.0])
    with pytest.raises(tables.TableError):
        tables.sweep_slews(t, v, 3)


def test_sweep_deck_steps_the_enables():
    deck = tables.sweep_deck("* header", ["stage.sp"], "33", codes=(0, 5))
    # code 5 sets bits 0 and 2 at the second slot's start, P above VMID by half of VDDIO
    second = (tables.SWEEP_SETTLE + tables.SWEEP_SLOT) * 1e9
    ep0 = next(line for line in deck.splitlines() if line.startswith("VEP0 "))
    assert f"{second:.3f}n 0 {second + 0.1:.3f}n {{vio/2}}" in ep0
    en1 = next(line for line in deck.splitlines() if line.startswith("VEN1 "))
    assert "{vdd}" not in en1
    with pytest.raises(tables.TableError):
        tables.sweep_deck("* header", ["stage.sp"], "25", codes=(0,))


# pre-driver timing on a leg gate
def gate_wave(delay_ps, edge_ps, rising, high=1.8):
    """Source step at 10 ns, the gate a linear edge of 20-80 % time edge_ps, mid-swing delay_ps later."""
    t = np.arange(0, 30e-9, 1e-12)
    src = np.interp(t, [0, 10e-9, 10.1e-9, 1], [0, 0, high, high])
    full = edge_ps / 0.6 * 1e-12
    mid = 10.05e-9 + delay_ps * 1e-12
    gate = np.interp(t, [0, mid - full / 2, mid + full / 2, 1], [0, 0, high, high])
    if not rising:
        src, gate = high - src, high - gate
    return t, src, gate


def test_gate_timing_known_answer_both_ways():
    for rising in (True, False):
        t, src, gate = gate_wave(350, 200, rising)
        delay, edge = tables.gate_timing(t, src, gate, 10e-9, rising)
        assert delay == pytest.approx(350, abs=3)
        assert edge == pytest.approx(200, abs=3)


def test_gate_timing_wrong_way_fails():
    t, src, gate = gate_wave(350, 200, True)
    with pytest.raises(tables.TableError):
        tables.gate_timing(t, src, gate, 10e-9, False)
