import pytest

from pislew import savelist


def _write(path, text):
    path.write_text(text)
    return path


def test_nested_includes_come_first_and_each_once(tmp_path):
    inner = _write(tmp_path / "inner.sp", "XDUT a b cell\n")
    middle = _write(tmp_path / "middle.sp", f".include {inner}\n.include {tmp_path / 'deck.sp'}\nR1 a b 1k\n")
    deck = _write(tmp_path / "deck.sp", f".include '{middle}'\n.include {tmp_path / 'save.sp'}\nV1 a 0 1\n")
    _write(tmp_path / "save.sp", ".save v(a)\n")
    texts = savelist._deck_texts(str(deck), str(tmp_path / "save.sp"))
    assert texts == [inner.read_text(), middle.read_text(), deck.read_text()]


def test_missing_include_fails(tmp_path):
    deck = _write(tmp_path / "deck.sp", f".include {tmp_path / 'nowhere.sp'}\n")
    with pytest.raises(OSError):
        savelist._deck_texts(str(deck), str(tmp_path / "save.sp"))
