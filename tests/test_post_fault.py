import pytest

from pislew import post_fault
from tests.test_post_top import BITS, _figures, _write

ARGS = ["--start-ns", "100", "--bits", "34"]


def test_fault_run_ready_low_and_bits_followed(tmp_path, monkeypatch, capsys):
    _write(tmp_path / "top.raw", BITS, code_n=8, code_p=8, ready_at=None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_fault.main(ARGS) == 0
    fig = _figures(capsys.readouterr().out)
    assert fig["ready_rises"] == [0] and fig["bit_errors"] == [0]
    assert fig["code_n"] == [8] and fig["code_p"] == [8]


def test_fault_run_catches_ready_and_a_missed_bit(tmp_path, monkeypatch, capsys):
    wrong = list(BITS)
    wrong[3] = 1 - wrong[3]
    wrong[20] = 1 - wrong[20]
    _write(tmp_path / "top.raw", wrong, ready_at=50e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_fault.main(ARGS) == 0
    fig = _figures(capsys.readouterr().out)
    assert fig["ready_rises"] == [1] and fig["bit_errors"] == [2]


def test_fault_run_without_raw_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_fault.main(ARGS) == 1
    (tmp_path / "top.raw").write_bytes(b"Title: x\nNo. Variables: 2\n")
    assert post_fault.main(ARGS) == 1
