import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_faults_are_listed():
    assert len(PATCHES) >= 4


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_fault_applies_exactly(patch):
    # signoff applies a fault with fuzz, so a hunk left behind by an edit could still apply
    # somewhere; each one must apply to the tree as it stands
    if shutil.which("git") is None:
        pytest.fail("git is not installed")
    text = patch.read_text()
    assert text.startswith("# Deliberate test bug"), "a planted bug says so in its first line"
    done = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
