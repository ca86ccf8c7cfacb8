import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402
FAULT = ROOT / "tests" / "faults" / "lvtn_short_of_gates.patch"


def draw_and_check(tree, tmp_path):
    gds = tmp_path / "core.gds"
    drawn = subprocess.run([sys.executable, str(tree / "layout" / "core.py"), str(gds)],
                           capture_output=True, text=True)
    assert drawn.returncode == 0, drawn.stderr
    return subprocess.run([sys.executable, str(RULES), str(gds)], capture_output=True, text=True)


def test_core_meets_lvtn_enclosure(tmp_path):
    checked = draw_and_check(ROOT, tmp_path)
    assert checked.returncode == 0, checked.stdout + checked.stderr
    assert checked.stdout.startswith("lvtn.4b: 0 of ")
    assert " 0 marked gates" not in checked.stdout


def test_lvtn_short_of_gates_is_refused(tmp_path):
    # the planted bug applied to a copy of the layout script
    if shutil.which("git") is None:
        pytest.fail("git is not installed")
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "layout", copy / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["git", "apply", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    checked = draw_and_check(copy, tmp_path)
    assert checked.returncode == 1, checked.stdout + checked.stderr
    assert checked.stdout.startswith("lvtn.4b: ") and not checked.stdout.startswith("lvtn.4b: 0 of ")


def one_gate(lvtn=None):
    """A 1 by 1 um diffusion with poly across it, and lvtn over it if given."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("gate")
    cell.shapes(layout.layer(65, 20)).insert(db.DBox(0, 0, 1, 1))
    cell.shapes(layout.layer(66, 20)).insert(db.DBox(0, -0.13, 1, 1.13))
    if lvtn:
        cell.shapes(layout.layer(125, 44)).insert(db.DBox(*lvtn))
    return layout, cell


def test_gds_without_marked_gates_fails(tmp_path):
    layout, _ = one_gate()
    gds = tmp_path / "bare.gds"
    layout.write(str(gds))
    checked = subprocess.run([sys.executable, str(RULES), str(gds)], capture_output=True, text=True)
    assert checked.returncode == 1
    assert "judged nothing" in checked.stdout


@pytest.mark.parametrize("lvtn, misses", [
    ((-0.2, -0.2, 1.2, 1.2), 0),
    ((-0.18, -0.18, 1.18, 1.18), 0),
    ((-0.15, -0.2, 1.2, 1.2), 1),
    ((0.0, -0.2, 1.2, 1.2), 1),  # lvtn edge on the gate's edge
    ((0.1, -0.2, 1.2, 1.2), 1),  # part of the gate outside lvtn
])
def test_lvtn_enclosure_of_one_gate(lvtn, misses):
    found, marked = rules.lvtn_enclosure(*one_gate(lvtn))
    assert marked == 1
    assert len(found) == misses
