import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import ROOT, BenchError, includes, print_figures, run_bench, run_ngspice, spice_number, stimulus  # noqa: E402

TROUGH_V = 0.05  # the rail bench's ripple below the lowest supply
DC_CODES = (0, 16, 31)
AMPLIFIERS = ("xotam", "xotaa")
DEVICE = re.compile(r"(?m)^(x\w+)\s+(\w+)\s+\w+\s+(\w+)\s+\w+\s+(sky130_fd_pr__[np]fet_\w+)\b")

# The switches are meant to run in triode, and an unselected tail or DC unit carries no signal, so
# none of these is judged. Both OTAs run on tail 0, and the main OTA holds DC code 16.
SWITCHES = re.compile(r"^x(dc)?switch\d+$")
TAIL = re.compile(r"^xtail(\d+)$")
UNIT = re.compile(r"^xdc(source|sink)(\d+)$")


def devices(text):
    """(instance, model) of every transistor in the ota subcircuit."""
    body = re.search(r"(?ms)^\.subckt\s+ota\b.*?^\.ends", text)
    if body is None:
        raise BenchError("no .subckt ota in circuits/ota.sp")
    found = [(name, model) for name, _, _, model in DEVICE.findall(body.group(0))]
    if not found:
        raise BenchError("no transistors found in the ota subcircuit")
    return found


def judged(amplifier, name, code):
    tail = TAIL.match(name)
    if SWITCHES.match(name) or (tail and int(tail.group(1)) != 0):
        return False
    unit = UNIT.match(name)
    held = 16 if amplifier == "xotam" else code
    return unit is None or int(unit.group(2)) < held


def settings():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDD_LOW")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    netlist = os.environ["SIGNOFF_NETLIST"]
    text = Path(netlist).read_text()
    if not re.search(r"(?im)^x\w+\s.*\bota\s*$", text) and "xotam" not in text.lower():
        raise BenchError("the core in the netlist is flat, so its devices cannot be named; run on the schematic")
    return {"dir": Path(os.environ["SIGNOFF_DIR"]).resolve(), "header": os.environ["SIGNOFF_HEADER"],
            "netlist": netlist, "vdd": spice_number(os.environ["SIGNOFF_VDD"]),
            "low": spice_number(os.environ["SIGNOFF_VDD_LOW"]) - TROUGH_V}


def dc_levels(code, high):
    # bit 4's source sits on the supply, so 0 V drives it high and minus the supply low
    levels = [f"alter vdctrim{bit} dc = {high if (code >> bit) & 1 else 0}" for bit in range(4)]
    return levels + [f"alter vdctrim4 dc = {0 if (code >> 4) & 1 else -high}"]


def point(label, parts, code):
    lines = ["op"]
    for amplifier in AMPLIFIERS:
        for name, model in parts:
            if not judged(amplifier, name, code):
                continue
            device = f"@m.xdut.xcore.{amplifier}.{name}.m{model}"
            lines += [f"let margin = abs({device}[vds]) - abs({device}[vdsat])",
                      f'echo "margin {label} {amplifier} {name} $&margin"']
    return lines + ["destroy all"]


def deck(environment, parts):
    control = [".control", "set num_threads=1"]

    # FULL LOAD AT THE TROUGH
    control += [f"alter vdd dc = {environment['low']}"]
    for code in DC_CODES:
        control += [*dc_levels(code, environment["low"]), *point(f"full{code}", parts, code)]

    # ZERO LOAD AT THE CORNER'S SUPPLY
    control += [f"alter vdd dc = {environment['vdd']}", *dc_levels(16, environment["vdd"]),
                "alter rfrontend = 1e12", *point("zero16", parts, 16), ".endc"]
    return "\n".join([
        "Lyntrim headroom: saturation margin of every OTA device",
        *includes(environment["header"], environment["netlist"], ROOT / "circuits" / "lyntrim.sp"),
        *stimulus(f"vdd vdd 0 dc {environment['vdd']}"),
        "rfrontend vout 0 700",
        *control, ".end", ""])


def read_margins(log):
    margins = {}
    for label, amplifier, name, value in re.findall(r"(?m)^margin (\w+) (\w+) (\w+) (\S+)\s*$", log):
        try:
            margins[(label, amplifier, name)] = float(value)
        except ValueError:
            raise BenchError(f"margin of {amplifier} {name} at {label} is not a number: {value}") from None
    return margins


def worst(margins, labels):
    chosen = {key: value for key, value in margins.items() if key[0] in labels}
    if not chosen:
        raise BenchError(f"no margins printed for {', '.join(labels)}")
    key = min(chosen, key=chosen.get)
    return chosen[key], key


def main():
    environment = settings()
    folder = environment["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    parts = devices((ROOT / "circuits" / "ota.sp").read_text())
    (folder / "headroom.sp").write_text(deck(environment, parts))
    margins = read_margins(run_ngspice(folder, "headroom.sp"))
    expected = sum(judged(amplifier, name, code) for code in DC_CODES for amplifier in AMPLIFIERS for name, _ in parts)
    expected += sum(judged(amplifier, name, 16) for amplifier in AMPLIFIERS for name, _ in parts)
    if len(margins) != expected:
        raise BenchError(f"{len(margins)} margins printed, expected {expected}")

    full, (label, amplifier, name) = worst(margins, [f"full{code}" for code in DC_CODES])
    print(f"worst at full load and {environment['low']:.2f} V: {amplifier} {name}, DC code {label[4:]}")
    zero, (_, zero_amplifier, zero_name) = worst(margins, ["zero16"])
    print(f"worst at zero load and {environment['vdd']:.2f} V: {zero_amplifier} {zero_name}")
    cascode = margins[("zero16", "xotam", "xsrccas")]
    print_figures({"margin_full_trough_mv": 1e3 * full, "margin_zero_mv": 1e3 * zero,
                   "cascode_zero_margin_mv": 1e3 * cascode})


if __name__ == "__main__":
    run_bench(main, "headroom")
