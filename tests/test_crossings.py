from pislew import crossings, sweep

LOG = """\
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
ready_us            =  7.70335e-01
rise_vns = 1.2845
rise_vns = 1.3115
fall_vns = 0.7900
duty_pct = 49.6
duty_pct = 57.2
vpeak_v = 1.95
bit_errors = 0
worst stress in xout: xdut.xout.xmp2 d-g 1.950 V
iq = -1.1e-03 from= 3.8e-06 to= 3.99e-06
"""


def test_figures_reads_every_value_in_order():
    got = sweep.figures(LOG)
    assert got["rise_vns"] == [1.2845, 1.3115]
    assert got["ready_us"] == [0.770335]
    assert got["iq"] == [-1.1e-3]
    assert "worst stress in xout: xdut.xout.xmp2 d-g 1.950 V" not in got
    assert sweep.figures("garbled = x\n= 3\n") == {}


def test_verdict_low_and_high_in_both_orders():
    got = sweep.figures(LOG)
    assert crossings.verdict("top33", got) == ["fall_vns", "duty_pct"]
    got["duty_pct"].reverse()
    got["fall_vns"] = [0.9, 2.5]
    assert crossings.verdict("top33", got) == ["fall_vns", "duty_pct"]


def test_verdict_missing_figure_is_missed():
    got = sweep.figures(LOG)
    del got["vpeak_v"]
    assert "vpeak_v" in crossings.verdict("top33", got)
    assert crossings.verdict("top18", {}) == list(crossings.LIMITS["top18"])


def test_spread_takes_fastest_over_slowest_in_any_order():
    from pislew import spread
    runs = {"tt": {"edge_max_vns": [1.5], "edge_min_vns": [1.2]},
            "ss": {"edge_max_vns": [1.0], "edge_min_vns": [0.75]},
            "ff": {"edge_max_vns": [2.25], "edge_min_vns": [1.9]}}
    assert spread.spread(runs) == (3.0, 2.25, 0.75)
    assert spread.spread(dict(reversed(list(runs.items())))) == (3.0, 2.25, 0.75)
    runs["ss"]["edge_min_vns"] = [0.0]
    try:
        spread.spread(runs)
    except ValueError:
        pass
    else:
        raise AssertionError("a zero slew must fail")


def test_busy_bench_is_judged_without_stress_at_high_io_only():
    got = sweep.figures(LOG)
    del got["vpeak_v"]
    assert crossings.verdict("top33_busy", got) == ["fall_vns", "duty_pct"]
    assert crossings.BENCH_CROSSINGS["top33_busy"] == ["high_io"]
    rows = [{"bench": "top33_busy", "corner": "ss_hot", "crossing": "high_io", "values": got, "failed": None},
            {"bench": "top33", "corner": "ss_hot", "crossing": "high_io", "values": sweep.figures(LOG),
             "failed": None}]
    text = crossings.table(rows, "today")
    busy = text[text.index("## top33_busy"):]
    assert "vpeak_v" not in busy
    assert "| ss_hot | high_io |" in busy and "fall_vns, duty_pct |" in busy
    assert text.index("## top33\n") < text.index("## top33_busy")
