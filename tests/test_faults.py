"""Every planted fault is a patch that applies to the tree as it is (signoff applies it to a copy)."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_planted_faults():
    assert len(PATCHES) == 4


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_patch_applies(patch):
    assert shutil.which("patch"), "the patch command is missing"
    text = patch.read_text()
    assert text.startswith("Deliberate test bug:")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
