import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

GOOD = "checks = 512\nfailures = 3\nbenches/decoder_tb.sv:58: $finish called at 5120000 (1ps)\n"


def test_reads_failures_known_answer():
    assert logic.read_run(GOOD, "checks", 512, "failures") == 3


def test_reads_reset_known_answer():
    assert logic.read_run("BAD at 54000: SEL = x\nstrobes = 100\nunknown_outputs = 1700\n",
                          "strobes", 100, "unknown_outputs") == 1700


@pytest.mark.parametrize("log, message", [
    ("", "printed 0 times"),
    ("checks = 512\n", "printed 0 times"),
    ("checks = 512\nfailures = 0\nfailures = 0\n", "printed 2 times"),
    ("checks = 512\nfailures = x\n", "not a count"),
    ("checks = 512\nfailures = -1\n", "not a count"),
    ("checks = 300\nfailures = 0\n", "stopped short"),
])
def test_missing_or_garbled_output_fails(log, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.read_run(log, "checks", 512, "failures")


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="no Icarus")
def test_bench_catches_a_two_hot_decoder(tmp_path):
    # The bench and the reset test on a decoder that also raises SEL[5] at code 0
    broken = tmp_path / "decoder.sv"
    broken.write_text((ROOT / "rtl" / "decoder.sv").read_text().replace(
        "assign SEL[15:1] = upper;", "assign SEL[15:1] = upper | {10'b0, SEL[0], 4'b0};"))
    log = logic.simulate(tmp_path, "bench", [broken, logic.BENCH], [])
    assert logic.read_run(log, "checks", logic.CHECKS, "failures") == 32
    log = logic.simulate(tmp_path, "reset", [broken, logic.RESET], [])
    assert logic.read_run(log, "strobes", logic.STROBES, "unknown_outputs") == logic.STROBES


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="no Icarus")
def test_simulation_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "decoder.sv"
    broken.write_text("module decoder (input logic [3:0] TRIM, output logic [15:0] SEL);\n")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.simulate(tmp_path, "bench", [broken, logic.BENCH], [])
