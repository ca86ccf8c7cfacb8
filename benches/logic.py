import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
from netlist import NetlistError, none_select_problems, read_verilog  # noqa: E402
from run import FINAL_VERILOG, POWERED_VERILOG, FlowError, check_current  # noqa: E402

RTL = ROOT / "rtl" / "decoder.sv"
BENCH = ROOT / "benches" / "decoder_tb.sv"
RESET = ROOT / "benches" / "decoder_reset_tb.sv"
CHECKS = 4096
STROBES = 100


class LogicError(Exception):
    pass


def kit_models():
    folder = Path(os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"))
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    missing = [str(path) for path in models if not path.is_file()]
    if missing:
        raise LogicError(f"kit Verilog models missing: {missing} (is PDK_ROOT set?)")
    return models


def figure(log, name):
    """The one value printed as 'name = N'; none, two or a garbled one is an error."""
    values = re.findall(rf"(?m)^{name} = (.*)$", log)
    if len(values) != 1:
        raise LogicError(f"'{name} = ...' printed {len(values)} times, expected once")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise LogicError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def read_run(log, count_name, expected, result_name):
    counted = figure(log, count_name)
    if counted != expected:
        raise LogicError(f"{count_name} = {counted}, expected {expected}: the run stopped short")
    return figure(log, result_name)


def simulate(folder, label, sources, defines):
    program = folder / f"{label}.vvp"
    compile_log = folder / f"{label}.compile.log"
    arguments = ["iverilog", "-g2012", "-o", str(program), *(f"-D{define}" for define in defines),
                 *map(str, sources)]
    result = subprocess.run(arguments, capture_output=True, text=True)
    compile_log.write_text(" ".join(arguments) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        errors = [line for line in result.stderr.splitlines() if "warning" not in line][:5]
        raise LogicError(f"{label}: iverilog failed, see {compile_log}: {errors}")
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    (folder / f"{label}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{label}: vvp failed ({result.returncode}), see {folder / (label + '.log')}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        check_current()
        models = kit_models()
        gate = ["FUNCTIONAL", "UNIT_DELAY="]
        powered = gate + ["USE_POWER_PINS", "POWER_PINS"]
        benches = {
            "bench_rtl": ([RTL, BENCH], []),
            "bench_routed": ([*models, FINAL_VERILOG, BENCH], gate),
            "bench_powered": ([*models, POWERED_VERILOG, BENCH], powered),
        }
        resets = {
            "reset_rtl": ([RTL, RESET], []),
            "reset_powered": ([*models, POWERED_VERILOG, RESET], powered),
        }
        failures = 0
        for label, (sources, defines) in benches.items():
            count = read_run(simulate(folder, label, sources, defines), "checks", CHECKS, "failures")
            print(f"{label}: {count} of {CHECKS} checks failed")
            failures += count
        problems = none_select_problems(read_verilog(FINAL_VERILOG))
        for problem in problems:
            print(f"structure: {problem}")
        print(f"structure: SEL[0] reads only the other tail selects in the routed netlist: "
              f"{'no' if problems else 'yes'}")
        failures += len(problems)
        unknown = 0
        for label, (sources, defines) in resets.items():
            count = read_run(simulate(folder, label, sources, defines), "strobes", STROBES, "unknown_outputs")
            print(f"{label}: {count} unknown or bad outputs over {STROBES} strobes")
            unknown += count
    except (LogicError, FlowError, NetlistError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
