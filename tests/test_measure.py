import numpy as np
import pytest

from pislew import measure


def trapezoid(rise_ns, fall_ns, high=3.3, period_ns=10.0, cycles=4, step_ps=1.0):
    """Square wave with linear edges; the rise starts at 1 ns of each period."""
    t = np.arange(0, cycles * period_ns, step_ps / 1000.0) * 1e-9
    phase = (t * 1e9) % period_ns
    up_end = 1.0 + rise_ns
    down_start = period_ns / 2 + 1.0
    v = np.where(phase < 1.0, 0.0,
        np.where(phase < up_end, (phase - 1.0) / rise_ns,
        np.where(phase < down_start, 1.0,
        np.where(phase < down_start + fall_ns, 1.0 - (phase - down_start) / fall_ns, 0.0))))
    return t, high * v


# slew
def test_slew_known_edges_not_swapped():
    t, v = trapezoid(rise_ns=1.5, fall_ns=3.0)
    rises, falls = measure.slews(t, v, 0.0, 3.3)
    # 60% of 3.3 V over 60% of the edge time
    assert rises.size == 4 and falls.size == 4
    assert np.allclose(rises, 3.3 / 1.5, rtol=0.01)
    assert np.allclose(falls, 3.3 / 3.0, rtol=0.01)


def test_slew_uses_settled_swing():
    t, v = trapezoid(rise_ns=2.0, fall_ns=2.0, high=1.8)
    rises, _ = measure.slews(t, v, 0.0, 1.8)
    assert np.allclose(rises, 0.9, rtol=0.01)
    # a swing given twice as large would put the 80% point out of reach
    rises_wrong, _ = measure.slews(t, v, 0.0, 3.6)
    assert rises_wrong.size == 0


def test_slew_ignores_glitch_that_turns_back():
    t = np.linspace(0, 10e-9, 10001)
    v = np.interp(t, [0, 1e-9, 1.5e-9, 2e-9, 4e-9, 6e-9], [0, 0, 1.5, 0, 0, 3.3])
    rises, falls = measure.slews(t, v, 0.0, 3.3)
    assert rises.size == 1
    assert rises[0] == pytest.approx(0.6 * 3.3 / (0.6 * 2.0), rel=0.01)
    assert falls.size == 0


def test_slew_bad_swing_and_input():
    t, v = trapezoid(1.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.slews(t, v, 3.3, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.slews(t[:1], v[:1], 0.0, 3.3)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.slews(t, bad, 0.0, 3.3)
    with pytest.raises(measure.MeasureError):
        measure.slews(t[::-1], v, 0.0, 3.3)


# duty
def test_duty_known_answer():
    t = np.linspace(0, 40e-9, 40001)
    high = ((t * 1e9) % 10.0) < 4.0
    duty = measure.duty_cycles(t, np.where(high, 3.3, 0.0), 1.65)
    assert duty.size == 3
    assert np.allclose(duty, 40.0, atol=0.1)
    inverse = measure.duty_cycles(t, np.where(high, 0.0, 3.3), 1.65)
    assert np.allclose(inverse, 60.0, atol=0.1)


def test_duty_slow_fall_moves_duty_up():
    t, v = trapezoid(rise_ns=1.0, fall_ns=3.0)
    duty = measure.duty_cycles(t, v, 1.65)
    # the high time grows by half the extra fall time: (5 + 1.5 - 0.5) / 10
    assert np.allclose(duty, 60.0, atol=0.2)


def test_duty_needs_whole_periods():
    t = np.linspace(0, 10e-9, 101)
    assert measure.duty_cycles(t, np.zeros_like(t), 1.0).size == 0
    with pytest.raises(measure.MeasureError):
        measure.duty_cycles(t, np.full(t.size, np.inf), 1.0)


# bit errors
def _bits_wave(bits, period=5e-9, delay=2e-9, high=1.8):
    t = np.linspace(0, (len(bits) + 2) * period, (len(bits) + 2) * 500 + 1)
    idx = np.clip(((t - delay) // period).astype(int), 0, len(bits) - 1)
    wave = np.where((t >= delay), np.array(bits)[idx], 0) * high
    return t, wave


def test_bit_errors_counts_each_flip():
    sent = [1, 0, 1, 1, 0, 0, 1, 0]
    t, data = _bits_wave(sent, delay=0.0)
    _, pad = _bits_wave(sent, delay=2e-9, high=3.3)
    starts = 5e-9 * np.arange(len(sent))
    assert measure.bit_errors(t, data, pad, starts, 5e-9, 0.9, 1.65) == (0, 8)
    wrong = list(sent)
    wrong[3] = 0
    wrong[6] = 0
    _, pad_bad = _bits_wave(wrong, delay=2e-9, high=3.3)
    assert measure.bit_errors(t, data, pad_bad, starts, 5e-9, 0.9, 1.65) == (2, 8)


def test_bit_errors_stuck_pad_and_bad_slots():
    sent = [1, 0, 1, 0]
    t, data = _bits_wave(sent, delay=0.0)
    starts = 5e-9 * np.arange(len(sent))
    assert measure.bit_errors(t, data, np.zeros_like(t), starts, 5e-9, 0.9, 1.65) == (2, 4)
    with pytest.raises(measure.MeasureError):
        measure.bit_errors(t, data, data, [], 5e-9, 0.9, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.bit_errors(t, data, data, [t[-1]], 5e-9, 0.9, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.bit_errors(t, data, data[:-1], starts, 5e-9, 0.9, 0.9)


def test_held_runs_finds_long_runs_only():
    t = np.linspace(0, 100e-9, 10001)
    data = np.interp(t, [0, 30e-9, 30.1e-9, 35e-9, 35.1e-9, 60e-9, 60.1e-9, 100e-9],
                     [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8])
    runs = measure.held_runs(t, data, 0.9, 20e-9)
    assert [(round(s * 1e9), round(e * 1e9), b) for s, e, b in runs] == [
        (0, 30, False), (35, 60, False), (60, 100, True)]
    # only runs that end after READY
    assert [b for _, _, b in measure.held_runs(t, data, 0.9, 20e-9, after=70e-9)] == [True]
    with pytest.raises(measure.MeasureError):
        measure.held_runs(t, data, 0.9, 0.0)


def _slow_pad(high=3.3, edge_ns=6.0):
    """Short bits with edges longer than a slot, then 25 ns runs at each level."""
    slots = [1, 0, 1, 0, 1, 0] + [1] * 5 + [0] * 5
    t = np.linspace(0, 5e-9 * len(slots) + 5e-9, 20001)
    data_pts, pad_pts, level = [(0.0, 0.0)], [(0.0, 0.0)], 0.0
    for k, bit in enumerate(slots):
        if bit != level:
            start = k * 5e-9
            data_pts += [(start, level), (start + 0.1e-9, bit)]
            level = bit
    data = np.interp(t, *zip(*data_pts)) * 1.8
    # first-order PAD with a 2 ns time constant, 1 ns behind DATA
    pad = np.zeros_like(t)
    step = t[1] - t[0]
    target = np.interp(t - 1e-9, t, data / 1.8) * high
    for i in range(1, t.size):
        pad[i] = pad[i - 1] + (target[i] - pad[i - 1]) * step / (edge_ns / 3 * 1e-9)
    return t, data, pad


def test_settled_levels_where_slot_ends_are_mid_edge():
    t, data, pad = _slow_pad()
    # the short slots never settle: a slot-end sample is mid-edge
    assert 0.3 < np.interp(5e-9, t, pad) < 3.0
    runs = measure.held_runs(t, data, 0.9, 20e-9)
    low, high = measure.settled_levels(t, pad, runs)
    assert low == pytest.approx(0.0, abs=0.005)
    assert high == pytest.approx(3.3, abs=0.005)
    # the same with the levels the other way round
    low, high = measure.settled_levels(t, 3.3 - pad, [(s, e, not b) for s, e, b in runs])
    assert (low, high) == (pytest.approx(0.0, abs=0.005), pytest.approx(3.3, abs=0.005))


def test_settled_levels_refuse_unsettled_or_one_sided():
    t, data, pad = _slow_pad()
    runs = measure.held_runs(t, data, 0.9, 20e-9)
    with pytest.raises(measure.MeasureError):
        measure.settled_levels(t, pad, [r for r in runs if r[2]])
    # a run too short to settle on the slow edge
    with pytest.raises(measure.MeasureError):
        measure.settled_levels(t, pad, [(0.0, 5e-9, True)] + runs)
    with pytest.raises(measure.MeasureError):
        measure.settled_levels(t, pad, runs + [(t[-1], t[-1] + 30e-9, True)])


# peak stress
def test_peak_stress_picks_worst_in_both_orders():
    t = np.linspace(0, 1e-9, 11)
    waves = {"a": np.full(11, 3.3), "b": np.full(11, 1.5), "c": np.linspace(0, 2.5, 11)}
    dev1 = ("x1", "nfet", {"d": "a", "g": "b", "s": "0", "b": "0"})    # worst pair d-s 3.3 V
    dev2 = ("x2", "nfet", {"d": "b", "g": "c", "s": "b", "b": "b"})    # worst pair g-d 1.5 V at t=0
    for order in ([dev1, dev2], [dev2, dev1]):
        worst = measure.peak_stress(order, waves.__getitem__, t)
        assert worst[0][1] == "x1" and worst[0][0] == pytest.approx(3.3)
        assert worst[0][2] in ("d-s", "d-b")
        best_x2 = max(w for w in worst if w[1] == "x2")
        assert best_x2[0] == pytest.approx(1.5)


def test_peak_stress_sign_and_window():
    t = np.linspace(0, 2e-9, 21)
    # the pair reverses: 2.2 V early, -2.6 V late (magnitude counts)
    waves = {"p": np.where(t < 1e-9, 2.2, -2.6)}
    dev = [("x1", "pfet", {"d": "p", "s": "0"})]
    assert measure.peak_stress(dev, waves.__getitem__, t)[0][0] == pytest.approx(2.6)
    # the time of the peak, on request
    volts, _, _, when = measure.peak_stress(dev, waves.__getitem__, t, with_time=True)[0]
    assert volts == pytest.approx(2.6) and when >= 1e-9
    waves = {"p": np.where(t < 1e-9, 2.6, 1.0)}
    late = measure.peak_stress(dev, waves.__getitem__, t, t_from=1.05e-9)
    assert late[0][0] == pytest.approx(1.0)


def test_peak_stress_missing_node_fails():
    t = np.linspace(0, 1e-9, 11)
    dev = [("x1", "nfet", {"d": "gone", "s": "0"})]
    with pytest.raises(KeyError):
        measure.peak_stress(dev, {}.__getitem__, t)
    with pytest.raises(measure.MeasureError):
        measure.peak_stress(dev, {"gone": np.full(11, np.nan)}.__getitem__, t)
    with pytest.raises(measure.MeasureError):
        measure.peak_stress([], {}.__getitem__, t)


# power
def test_power_known_answer_and_sign():
    t = np.linspace(0, 10e-9, 1001)
    vdd = np.full_like(t, 1.8)
    # 2 mA drawn for half of each 2 ns period: 1 mA average, 1.8 mW
    amps = -np.where(((t * 1e9) % 2.0) < 1.0, 2e-3, 0.0)
    vio = np.full_like(t, 3.3)
    io = np.full_like(t, -1e-3)
    watts = measure.average_power(t, [(vdd, amps), (vio, io)], 0.0, 8e-9)
    assert watts == pytest.approx(1.8e-3 + 3.3e-3, rel=0.01)
    # a supply that absorbs power counts against the total
    back = measure.average_power(t, [(vio, -io)], 0.0, 8e-9)
    assert back == pytest.approx(-3.3e-3, rel=0.01)


def test_power_bad_window():
    t = np.linspace(0, 10e-9, 101)
    pair = (np.ones_like(t), np.ones_like(t))
    with pytest.raises(measure.MeasureError):
        measure.average_power(t, [pair], 5e-9, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.average_power(t, [pair], 0.0, 20e-9)
    with pytest.raises(measure.MeasureError):
        measure.average_power(t, [], 0.0, 5e-9)


# ripple
def test_ripple_known_answer():
    t = np.linspace(0, 100e-9, 10001)
    v = 1.65 + 0.02 * np.sin(2 * np.pi * t / 10e-9) + np.where(t < 40e-9, 0.3, 0.0)
    assert measure.ripple(t, v, 50e-9, 100e-9) == pytest.approx(0.040, abs=1e-4)
    # a window that takes in the earlier step sees it
    assert measure.ripple(t, v, 30e-9, 100e-9) > 0.3


def test_ripple_bad_window_and_input():
    t = np.linspace(0, 100e-9, 1001)
    v = np.full_like(t, 1.65)
    with pytest.raises(measure.MeasureError):
        measure.ripple(t, v, 60e-9, 50e-9)
    with pytest.raises(measure.MeasureError):
        measure.ripple(t, v, 50e-9, 120e-9)
    with pytest.raises(measure.MeasureError):
        measure.ripple(t, v, 50e-9, 50.5e-9)
    v[600] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.ripple(t, v, 50e-9, 100e-9)
