import numpy as np
import pytest

from pislew import codemap


def test_code_of_matches_the_logic():
    # (count - offset) * gain / 16, rounded, held in 0..15
    assert codemap.code_of(44, 44, 8) == 0
    assert codemap.code_of(52, 44, 8) == 4
    assert codemap.code_of(62, 44, 8) == 9
    assert codemap.code_of(200, 44, 8) == 15


def test_best_code_interpolates_on_log_slew():
    slews = 1.0 * 1.1 ** np.arange(16)
    assert codemap.best_code(slews, 1.1 ** 5) == pytest.approx(5.0)
    assert codemap.best_code(slews, 1.1 ** 7.5) == pytest.approx(7.5, abs=0.01)
    assert codemap.best_code(slews, 0.5) == 0.0
    assert codemap.best_code(slews, 10.0) == 15.0


def test_best_code_refuses_bad_tables():
    with pytest.raises(codemap.CodeMapError):
        codemap.best_code(np.linspace(2, 1, 16), 1.5)
    with pytest.raises(codemap.CodeMapError):
        codemap.best_code(np.ones(15), 1.0)
    bad = np.linspace(1, 2, 16)
    bad[3] = np.nan
    with pytest.raises(codemap.CodeMapError):
        codemap.best_code(bad, 1.5)


def test_fit_recovers_a_known_map_in_any_order():
    counts = [34, 41, 52, 63, 75, 90]
    codes = [codemap.code_of(n, 30, 6) for n in counts]
    offset, gain, worst = codemap.fit(counts, codes)
    assert worst == 0
    assert all(codemap.code_of(n, offset, gain) == c for n, c in zip(counts, codes))
    offset2, gain2, worst2 = codemap.fit(counts[::-1], codes[::-1])
    assert (offset2, gain2, worst2) == (offset, gain, worst)


def test_fit_needs_matching_inputs():
    with pytest.raises(codemap.CodeMapError):
        codemap.fit([40], [3])
    with pytest.raises(codemap.CodeMapError):
        codemap.fit([40, 50], [3])


def test_count_of_counts_whole_periods_and_the_synchroniser():
    assert codemap.count_of(500.3) == 52
    assert codemap.count_of(499.7) == 52
    assert codemap.count_of(1010.0) == 103
    with pytest.raises(codemap.CodeMapError):
        codemap.count_of(0.0)


def test_on_all_codes_interpolates_in_log():
    codes = np.array([0, 5, 15], dtype=float)
    slews = np.array([1.0, 2.0 ** 0.5, 2.0])
    full = codemap.on_all_codes(codes, slews)
    assert full.shape == (16,)
    assert full[0] == pytest.approx(1.0) and full[15] == pytest.approx(2.0)
    assert full[10] == pytest.approx(2.0 ** 0.75)
    with pytest.raises(codemap.CodeMapError):
        codemap.on_all_codes(np.array([0.0, 7.0]), np.array([1.0, 2.0]))
