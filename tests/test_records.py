import numpy as np
import pytest

from pislew import records

PERIOD = 5e-9
START = 20e-9


def test_prbs7_period_and_weight():
    bits = records.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    # no run longer than seven ones or six zeros
    text = "".join(map(str, bits))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text
    with pytest.raises(records.RecordError):
        records.prbs7(10, seed=0)


def wave(bits, rise_delay, fall_delay, edge=1e-9, high=3.3):
    """DATA with 0.1 ns edges at the slot starts, PAD a linear edge whose mid-swing is delayed."""
    t = np.arange(0, START + (len(bits) + 2) * PERIOD, 5e-12)
    data = np.interp(t, *zip(*[(x, y) for x, y in records.data_pwl(bits, START, PERIOD, 1.8)] + [(1.0, 1.8 * bits[-1])]))
    times, values, level = [0.0], [0.0], 0
    for k, bit in enumerate(bits):
        if bit != level:
            mid = START + k * PERIOD + (rise_delay if bit else fall_delay)
            times += [mid - edge / 2, mid + edge / 2]
            values += [level * high, bit * high]
            level = bit
    times.append(1.0)
    values.append(level * high)
    return t, data, np.interp(t, times, values)


def test_eye_known_answer():
    bits = records.prbs7(127)
    t, data, pad = wave(bits, 1.5e-9, 1.3e-9)
    height, width, rises, falls = records.eye(t, data, pad, bits, START, PERIOD, 0.9, 1.65, skip=5)
    assert height == pytest.approx(3.3, abs=0.01)
    # the rising edges come 0.2 ns later than the falling ones
    assert width == pytest.approx(4.8e-9, abs=0.02e-9)
    # delays run from DATA's own mid-swing, 50 ps into its edge
    assert rises.mean() == pytest.approx(1.45e-9, abs=0.01e-9)
    assert falls.mean() == pytest.approx(1.25e-9, abs=0.01e-9)


def test_isolated_duty_follows_the_edge_delays_both_ways():
    bits = records.prbs7(127)
    t, _, pad = wave(bits, 1.5e-9, 1.3e-9)
    duties = records.isolated_duty(t, pad, bits, START, PERIOD, 1.65, skip=5)
    # an isolated one is 0.2 ns short of 5 ns and an isolated zero 0.2 ns long: 48 % each
    assert duties == pytest.approx(48.0, abs=0.1)
    t, _, pad = wave(bits, 1.3e-9, 1.5e-9)
    assert records.isolated_duty(t, pad, bits, START, PERIOD, 1.65, skip=5) == pytest.approx(52.0, abs=0.1)


def test_eye_without_pad_edges_fails():
    bits = records.prbs7(127)
    t, data, _ = wave(bits, 1.5e-9, 1.3e-9)
    with pytest.raises(records.RecordError):
        records.eye(t, data, np.zeros_like(t), bits, START, PERIOD, 0.9, 1.65, skip=5)
