import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def measure(tmp_path, case):
    """The write deck's measures on a VOUT from a test case, in place of the macro."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    deck = (ROOT / "benches" / "write.sp").read_text()
    control = deck[deck.index(".control"):]
    path = tmp_path / "write.sp"
    path.write_text("write bench measures on a test VOUT\n" + (CASES / case).read_text() + control)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout)}
    return figures, done.stdout + done.stderr


def test_known_extremes_and_group_excursions(tmp_path):
    # A 100 mV dip at 2 us comes before the first write and must not count. The neighbour and
    # trim groups rise further than they fall, the range and both-at-once groups the reverse.
    figures, _ = measure(tmp_path, "write_vout_known.cir")
    assert figures["write_settled_v"] == pytest.approx(1.400)
    assert figures["write_vout_min_v"] == pytest.approx(1.370)
    assert figures["write_vout_max_v"] == pytest.approx(1.420)
    assert figures["write_neighbour_mv"] == pytest.approx(7.0)
    assert figures["write_range_mv"] == pytest.approx(30.0)
    assert figures["write_trim_mv"] == pytest.approx(20.0)
    assert figures["write_both_mv"] == pytest.approx(11.0)


def test_missing_vout_gives_no_figures(tmp_path):
    figures, output = measure(tmp_path, "write_vout_missing.cir")
    assert "Error" in output
    assert not {"write_vout_min_v", "write_vout_max_v"} & set(figures)
