import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

GOOD = "checks = 1024\nfailures = 3\nbenches/decoder_tb.sv:66: $finish called at 5120000 (1ps)\n"


@pytest.fixture
def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on the PATH")


def variant(tmp_path, old, new):
    """The decoder RTL with one line changed."""
    text = (ROOT / "rtl" / "decoder.sv").read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "decoder.sv"
    path.write_text(text.replace(old, new))
    return path


def run_both(tmp_path, rtl):
    failures = logic.read_run(logic.simulate(tmp_path, "bench", [rtl, logic.BENCH], []),
                              "checks", logic.CHECKS, "failures")
    unknown = logic.read_run(logic.simulate(tmp_path, "reset", [rtl, logic.RESET], []),
                             "strobes", logic.STROBES, "unknown_outputs")
    return failures, unknown


# READING
def test_reads_failures_known_answer():
    assert logic.read_run(GOOD, "checks", 1024, "failures") == 3


def test_reads_reset_known_answer():
    assert logic.read_run("BAD at 54000: DSEL = x\nstrobes = 100\nunknown_outputs = 1700\n",
                          "strobes", 100, "unknown_outputs") == 1700


@pytest.mark.parametrize("log, message", [
    ("", "printed 0 times"),
    ("checks = 1024\n", "printed 0 times"),
    ("checks = 1024\nfailures = 0\nfailures = 0\n", "printed 2 times"),
    ("checks = 1024\nfailures = x\n", "not a count"),
    ("checks = 1024\nfailures = -1\n", "not a count"),
    ("checks = 512\nfailures = 0\n", "stopped short"),
])
def test_missing_or_garbled_output_fails(log, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.read_run(log, "checks", 1024, "failures")


# BENCHES ON THE RTL
def test_bench_and_reset_pass_the_decoder(tmp_path, icarus):
    assert run_both(tmp_path, ROOT / "rtl" / "decoder.sv") == (0, 0)


def test_bench_catches_a_two_hot_tail_decoder(tmp_path, icarus):
    # SEL[5] also rises at code 0, which 32 of the 512 vectors apply
    broken = variant(tmp_path, "assign SEL[15:1] = upper;", "assign SEL[15:1] = upper | {10'b0, SEL[0], 4'b0};")
    assert run_both(tmp_path, broken) == (32, logic.STROBES)


def test_bench_catches_a_two_hot_dc_decoder(tmp_path, icarus):
    # DSEL[3] also rises at the matched code 8
    broken = variant(tmp_path, "assign DSEL[MATCHED - 1:0] = others[MATCHED - 1:0];",
                     "assign DSEL[MATCHED - 1:0] = others[MATCHED - 1:0] | {4'b0, DSEL[MATCHED], 3'b0};")
    assert run_both(tmp_path, broken) == (32, logic.STROBES)


def test_bench_catches_a_nor_that_misses_a_dc_select(tmp_path, icarus):
    # DSEL[0] and DSEL[8] both rise at code 0. The reset test holds code 8 and passes.
    broken = variant(tmp_path, "assign MATCHED = ~|OTHERS;", "assign MATCHED = ~|OTHERS[14:1];")
    assert run_both(tmp_path, broken) == (32, 0)


def test_reset_counts_an_undriven_dc_select(tmp_path, icarus):
    # With the NOR's output left open DSEL[8] floats: every DSEL check fails, and the reset
    # test counts one unknown select and one bad array a strobe
    broken = variant(tmp_path, ".MATCHED (DSEL[MATCHED])", ".MATCHED ()")
    assert run_both(tmp_path, broken) == (logic.CHECKS // 2, 2 * logic.STROBES)


def test_planted_fault_fails_the_bench(tmp_path, icarus):
    # The hunk of the planted fault, applied by hand: code 1 raises SEL1 and SEL0
    patch = (ROOT / "tests" / "faults" / "decoder_none_misses_sel1.patch").read_text()
    removed = [line[1:] for line in patch.splitlines() if line.startswith("-") and not line.startswith("---")]
    added = [line[1:] for line in patch.splitlines() if line.startswith("+") and not line.startswith("+++")]
    assert len(removed) == 1 and len(added) == 1
    broken = variant(tmp_path, removed[0], added[0])
    assert run_both(tmp_path, broken) == (32, 0)


def test_simulation_that_does_not_compile_fails(tmp_path, icarus):
    broken = tmp_path / "decoder.sv"
    broken.write_text("module decoder (input logic [3:0] TRIM, DCTRIM, output logic [15:0] SEL, DSEL);\n")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.simulate(tmp_path, "bench", [broken, logic.BENCH], [])
