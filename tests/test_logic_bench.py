import pytest

from pislew import logic_bench


def test_parse_reads_both_figures():
    text = "FAIL x\nfailures = 2\nunknown_outputs = 0\n"
    assert logic_bench.parse(text) == {"failures": 2, "unknown_outputs": 0}


@pytest.mark.parametrize("text", [
    "failures = 0\n",
    "failures = 0\nunknown_outputs = 0\nfailures = 0\n",
    "failures = none\nunknown_outputs = 0\n",
    "",
])
def test_parse_refuses_missing_or_garbled(text):
    with pytest.raises(ValueError):
        logic_bench.parse(text)


def test_bench_runs_clean():
    # the product logic passes its own bench
    assert logic_bench.main() == 0
