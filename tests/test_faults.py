import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[path.name for path in PATCHES])
def test_fault_says_what_it_is_and_applies_to_a_copy(patch, tmp_path):
    assert patch.read_text().lower().startswith("deliberate test bug")
    for folder in ("analog", "rtl", "flow"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert result.returncode == 0, result.stdout
    assert "FAILED" not in result.stdout and "fuzz" not in result.stdout


def test_there_is_a_fault_to_check():
    assert PATCHES
