import numpy as np
import pytest

from pislew import model_bench


def test_chain_fit_recovers_known_taus():
    delay, edge = model_bench.chain_timing(40e-12, 90e-12)
    tau_delay, tau_edge = model_bench.fit_chain(delay, edge)
    assert tau_delay == pytest.approx(40e-12, rel=0.02)
    assert tau_edge == pytest.approx(90e-12, rel=0.02)


def test_chain_timing_scales_with_tau():
    small = model_bench.chain_timing(30e-12, 60e-12)
    large = model_bench.chain_timing(60e-12, 120e-12)
    assert large[0] == pytest.approx(2 * small[0], rel=0.01)
    assert large[1] == pytest.approx(2 * small[1], rel=0.01)


def test_chain_fit_rejects_nonsense():
    with pytest.raises(model_bench.ModelError):
        model_bench.fit_chain(0.0, 100e-12)


def test_shape_fit_known_answer():
    v = np.linspace(0, 3.3, 67)
    current = 0.02 * model_bench.shape(v, 0.4, 0.08)
    vk, lam = model_bench.fit_shape(v, current)
    assert vk == pytest.approx(0.4, rel=0.02)
    assert lam == pytest.approx(0.08, rel=0.05)
    # the sign of the current does not matter
    assert model_bench.fit_shape(v, -current) == pytest.approx((vk, lam), rel=1e-3)


def test_shape_fit_garbled_fails():
    with pytest.raises(model_bench.ModelError):
        model_bench.fit_shape(np.linspace(0, 1, 4), np.ones(4))
    with pytest.raises(model_bench.ModelError):
        model_bench.fit_shape(np.linspace(0, 1, 20), np.full(20, np.nan))


def test_current_for_slew_known_answer():
    currents = np.geomspace(1e-3, 100e-3, 30)
    slews = currents / 10e-12 * 1e-9 * 0.9  # 10 pF, 90 % of the ideal
    assert model_bench.current_for_slew(currents, slews, 1.8) == pytest.approx(20e-3, rel=1e-3)
    assert model_bench.current_for_slew(currents, slews, 0.9) == pytest.approx(10e-3, rel=1e-3)


def test_current_for_slew_out_of_range_or_falling_fails():
    currents = np.geomspace(1e-3, 100e-3, 30)
    slews = currents * 90
    with pytest.raises(model_bench.ModelError):
        model_bench.current_for_slew(currents, slews, 20.0)
    with pytest.raises(model_bench.ModelError):
        model_bench.current_for_slew(currents, slews[::-1], 1.0)


def test_largest_error_picks_the_worst_in_both_orders():
    transistor = {("33", "rise", 0): 1.0, ("33", "fall", 0): 2.0}
    for model in ({("33", "rise", 0): 1.05, ("33", "fall", 0): 2.4},
                  {("33", "fall", 0): 2.4, ("33", "rise", 0): 1.05}):
        error, where = model_bench.largest_error(model, transistor)
        assert error == pytest.approx(20.0)
        assert where == ("33", "fall", 0)
    error, where = model_bench.largest_error({("33", "rise", 0): 1.3, ("33", "fall", 0): 2.0}, transistor)
    assert error == pytest.approx(30.0) and where == ("33", "rise", 0)
    # a model at half the slew is 50 % off, not 100 %
    assert model_bench.largest_error({("33", "rise", 0): 0.5, ("33", "fall", 0): 2.0}, transistor)[0] == \
        pytest.approx(50.0)


def test_largest_error_missing_slew_fails():
    with pytest.raises(model_bench.ModelError):
        model_bench.largest_error({}, {("33", "rise", 0): 1.0})
    with pytest.raises(model_bench.ModelError):
        model_bench.largest_error({("33", "rise", 0): 1.0}, {("33", "rise", 0): 0.0})


def test_bench_without_its_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1


def test_bench_without_the_compiled_model_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert model_bench.main(["--osdi", str(tmp_path / "none.osdi")]) == 1
