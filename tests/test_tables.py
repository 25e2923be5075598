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
