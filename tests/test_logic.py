import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

GOOD = "checks = 4096\nfailures = 3\nbenches/decoder_tb.sv:69: $finish called at 20480000 (1ps)\n"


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
    assert logic.read_run(GOOD, "checks", 4096, "failures") == 3


def test_reads_reset_known_answer():
    assert logic.read_run("BAD at 54000: DSEL = x\nstrobes = 100\nunknown_outputs = 1700\n",
                          "strobes", 100, "unknown_outputs") == 1700


@pytest.mark.parametrize("log, message", [
    ("", "printed 0 times"),
    ("checks = 4096\n", "printed 0 times"),
    ("checks = 4096\nfailures = 0\nfailures = 0\n", "printed 2 times"),
    ("checks = 4096\nfailures = x\n", "not a count"),
    ("checks = 4096\nfailures = -1\n", "not a count"),
    ("checks = 1024\nfailures = 0\n", "stopped short"),
])
def test_missing_or_garbled_output_fails(log, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.read_run(log, "checks", 4096, "failures")


# BENCHES ON THE RTL
def test_bench_and_reset_pass_the_decoder(tmp_path, icarus):
    assert run_both(tmp_path, ROOT / "rtl" / "decoder.sv") == (0, 0)


def test_bench_catches_a_two_hot_tail_decoder(tmp_path, icarus):
    # SEL[5] also rises at TRIM 0, which 128 of the 2048 vectors apply
    broken = variant(tmp_path, "assign SEL[15:1] = upper;", "assign SEL[15:1] = upper | {10'b0, SEL[0], 4'b0};")
    assert run_both(tmp_path, broken) == (128, logic.STROBES)


def test_bench_catches_an_off_by_one_thermometer(tmp_path, icarus):
    # DSEL[k] also rises at code k, wrong at every code but 31 (64 vectors), and at the reset code 16
    broken = variant(tmp_path, "DSEL[unit] = (DCTRIM > 5'(unit));", "DSEL[unit] = (DCTRIM >= 5'(unit));")
    assert run_both(tmp_path, broken) == (2048 - 64, logic.STROBES)


def test_bench_catches_a_unit_that_reads_the_wrong_bit(tmp_path, icarus):
    # DSEL[30] follows DCTRIM[4] alone, so it is wrong at codes 16 to 30 (64 vectors each)
    # and at the reset code
    broken = variant(tmp_path, "DSEL[unit] = (DCTRIM > 5'(unit));",
                     "DSEL[unit] = (unit == 30) ? DCTRIM[4] : (DCTRIM > 5'(unit));")
    assert run_both(tmp_path, broken) == (15 * 64, logic.STROBES)


def test_reset_counts_an_undriven_dc_select(tmp_path, icarus):
    # The last unit's select is never assigned and stays unknown: every DSEL check fails, and
    # the reset test counts one unknown select and one bad array a strobe
    broken = variant(tmp_path, "for (int unit = 0; unit < 31; unit++)", "for (int unit = 0; unit < 30; unit++)")
    assert run_both(tmp_path, broken) == (logic.CHECKS // 2, 2 * logic.STROBES)


def test_planted_fault_fails_the_bench(tmp_path, icarus):
    # The hunk of the planted fault, applied by hand: TRIM 1 raises SEL1 and SEL0, which 128
    # vectors apply. The reset test holds TRIM 0 and passes.
    patch = (ROOT / "tests" / "faults" / "decoder_none_misses_sel1.patch").read_text()
    removed = [line[1:] for line in patch.splitlines() if line.startswith("-") and not line.startswith("---")]
    added = [line[1:] for line in patch.splitlines() if line.startswith("+") and not line.startswith("+++")]
    assert len(removed) == 1 and len(added) == 1
    broken = variant(tmp_path, removed[0], added[0])
    assert run_both(tmp_path, broken) == (128, 0)


def test_simulation_that_does_not_compile_fails(tmp_path, icarus):
    broken = tmp_path / "decoder.sv"
    broken.write_text("module decoder (input logic [3:0] TRIM, input logic [4:0] DCTRIM, output logic [15:0] SEL,\n"
                      "                output logic [30:0] DSEL);\n")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.simulate(tmp_path, "bench", [broken, logic.BENCH], [])
