import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def touched(patch):
    return [line.split()[1][2:] for line in patch.read_text().splitlines() if line.startswith("+++ ")]


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_planted_fault_still_applies(patch, tmp_path):
    text = patch.read_text()
    assert "deliberate test bug" in text.splitlines()[0].lower()
    for name in touched(patch):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_there_is_a_planted_fault():
    assert PATCHES
