import argparse
import hashlib
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from reports import PAIRS, ReportError, antennas, klayout_drc, read, route_drc, slacks, worst  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow"
BUILD = ROOT / "build" / "decoder"
WORK = BUILD / "orfs"
RESULTS = WORK / "results" / "sky130hd" / "decoder" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "decoder" / "base"
LOGS = WORK / "logs" / "sky130hd" / "decoder" / "base"
FINAL_VERILOG = RESULTS / "6_final.v"
POWERED_VERILOG = BUILD / "decoder_pg.v"
STAMP = BUILD / "inputs.sha256"
INPUTS = [ROOT / "rtl" / "decoder.sv", FLOW_DIR / "config.mk", FLOW_DIR / "constraint.sdc"]


class FlowError(Exception):
    pass


def fingerprint():
    return "".join(f"{hashlib.sha256(path.read_bytes()).hexdigest()}  {path.relative_to(ROOT)}\n"
                   for path in INPUTS)


def corner_libraries():
    """SLOW_LIB_FILES and FAST_LIB_FILES as flow/config.mk gives them to the flow."""
    text = (FLOW_DIR / "config.mk").read_text()
    libraries = {}
    for corner in ("slow", "fast"):
        match = re.search(rf"(?m)^export {corner.upper()}_LIB_FILES\s*=\s*(\S+)\s*$", text)
        if not match:
            raise FlowError(f"flow/config.mk gives no single {corner.upper()}_LIB_FILES")
        path = Path(re.sub(r"\$\((\w+)\)", lambda name: os.environ.get(name.group(1), ""), match.group(1)))
        if not path.is_file():
            raise FlowError(f"no Liberty file {path} for the {corner} corner")
        libraries[corner] = path
    return libraries


def command(arguments, log, cwd=None, env=None):
    with open(log, "w") as output:
        result = subprocess.run(arguments, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"{arguments[0]} failed ({result.returncode}), see {log}:\n{tail}")


def run_flow(cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point to OpenROAD-flow-scripts")
    if WORK.exists():
        shutil.rmtree(WORK)
    STAMP.unlink(missing_ok=True)
    WORK.mkdir(parents=True)
    stamp = fingerprint()
    start = time.monotonic()
    # The flow runs in the build folder: its final step writes a scratch file into the
    # current folder, and nothing may land in $FLOW_HOME.
    command(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
             f"WORK_HOME={WORK}", f"FLOW_DIR={FLOW_DIR}", f"NUM_CORES={cores}", "all", "drc"],
            BUILD / "flow.log", cwd=BUILD)
    script = BUILD / "write_powered.tcl"
    script.write_text(f"read_db {RESULTS / '6_final.odb'}\n"
                      f"write_verilog -include_pwr_gnd {POWERED_VERILOG}\n")
    command(["openroad", "-exit", "-no_init", str(script)], BUILD / "write_powered.log", cwd=BUILD)
    seconds = time.monotonic() - start
    STAMP.write_text(stamp)
    print(f"flow wall time: {seconds:.0f} s (log {BUILD.relative_to(ROOT) / 'flow.log'})")


def check_current():
    if not STAMP.is_file():
        raise FlowError("no finished flow run in build/decoder: run make decoder")
    if STAMP.read_text() != fingerprint():
        raise FlowError("build/decoder is older than rtl/decoder.sv or flow/: run make decoder")


def time_corner(corner, library, folder):
    log = folder / f"sta_{corner}.log"
    pairs = folder / "sta_pairs.txt"
    pairs.write_text("".join(f"{source} {sink}\n" for source, sink in PAIRS))
    env = dict(os.environ, STA_LIB=str(library), STA_ODB=str(RESULTS / "6_final.odb"),
               STA_SDC=str(FLOW_DIR / "constraint.sdc"), STA_SPEF=str(RESULTS / "6_final.spef"),
               STA_CORNER=corner, STA_PAIRS=str(pairs))
    command(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW_DIR / "sta.tcl")], log, cwd=folder, env=env)
    return log.read_text()


def report(folder):
    check_current()
    folder.mkdir(parents=True, exist_ok=True)
    routed = route_drc(read(REPORTS / "5_route_drc.rpt"), read(LOGS / "5_2_route.json"))
    layout = klayout_drc(read(REPORTS / "6_drc.lyrdb"))
    figures = {}
    antenna = None
    for corner, library in corner_libraries().items():
        text = time_corner(corner, library, folder)
        found = slacks(text, corner)
        setup, hold = worst(found)
        counts = antennas(text)
        antenna = antenna or counts
        timed = len({(source, sink) for source, sink, _ in found})
        print(f"{corner} corner ({library.name}): worst setup {setup:.3f} ns, worst hold {hold:.3f} ns, "
              f"{timed} TRIM to SEL and DCTRIM to DSEL pairs timed")
        figures[f"slack_{corner}_ns"] = min(setup, hold)
    nets, pins = antenna
    print(f"route DRC {routed}, antenna nets {nets} and pins {pins}, KLayout DRC {layout}")
    print(f"violations = {routed + nets + pins + layout}")
    print(f"slack_slow_ns = {figures['slack_slow_ns']:.3f}")
    print(f"slack_fast_ns = {figures['slack_fast_ns']:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The trim decoder through the stock OpenROAD flow, and its sign-off figures.")
    parser.add_argument("--report", action="store_true", help="only read the run in build/decoder")
    parser.add_argument("--cores", type=int, default=int(os.environ.get("FLOW_CORES", "2")))
    args = parser.parse_args(argv)
    try:
        if not args.report:
            BUILD.mkdir(parents=True, exist_ok=True)
            run_flow(args.cores)
        folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else BUILD
        report(folder)
    except (FlowError, ReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
