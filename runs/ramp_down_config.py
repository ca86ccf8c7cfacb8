import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")
FALLS = ("100u", "10u", "1u", "100n")
LOADS = ("0", "2m")

# name, figure, bounds, unit, about
# Only the first row binds: the regulator must hold its rail before the fall. The others are
# records. 0.3 V keeps the pass devices' drain junctions short of forward bias.
ROWS = [
    ("vout_start", "ramp_down.vout_start_v", "min = 1.358\nmax = 1.442", "V", "VOUT before the fall"),
    ("excess", "ramp_down.excess_max_v", "min = -2\nmax = 0.3", "V", "Largest VOUT - VDD during and after the fall"),
    ("vout_peak", "ramp_down.vout_peak_v", "max = 1.442", "V", "Highest VOUT during and after the fall"),
    ("vout_at_zero", "ramp_down.vout_at_zero_v", "min = -0.1\nmax = 0.3", "V", "VOUT when VDD reaches 0 V"),
    ("vout_later", "ramp_down.vout_10us_after_v", "min = -0.1\nmax = 0.3", "V", "VOUT 10 us after VDD reaches 0 V"),
    ("reverse", "ramp_down.reverse_ma", "min = -10\nmax = 1", "mA", "Largest current pushed back into the supply"),
]


def value(item):
    if isinstance(item, str):
        return f'"{item}"'
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + "}"
    return f"{item:.2f}" if isinstance(item, float) else str(item)


def main():
    limits = tomllib.loads((ROOT / "signoff" / "lyntrim.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    out = ["# Written by runs/ramp_down_config.py; edit that script, not this file.",
           'name = "ramp_down"', 'kind = "models"', 'kit = "sky130"', "",
           "[models]", 'no_liberty = "the regulator has no timing arcs; these rows record the supply ramp-down"', "",
           "[library]", 'cells = ["core"]', 'layout = "build/gds/core.gds"', 'schematic = "circuits/{cell}.sp"', "",
           "[spice]", 'options = "reltol=1e-4"',
           'include = ["circuits/bias.sp", "circuits/decoder.sp", '
           '"$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]', ""]

    # CORNERS
    # copied from the locked limits, so that they cannot drift from the sign-off corners
    for name in CORNERS:
        out.append("[[corner]]")
        out += [f"{key} = {value(item)}" for key, item in corners[name].items()]
        out.append("")

    # BENCH AND ROWS
    out += ["[[bench]]", 'name = "ramp_down"', 'deck = "benches/ramp_down.sp"', ""]
    falls = ", ".join(f'"{fall}"' for fall in FALLS)
    loads = ", ".join(f'"{load}"' for load in LOADS)
    for index, (name, figure, bounds, unit, about) in enumerate(ROWS):
        out += ["[[spec]]", f'name = "{name}"', f'figure = "{figure}"', bounds, f'unit = "{unit}"',
                f"at = {{fall = [{falls}], load = [{loads}]}}"]
        if index:
            out.append("stretch = true")
        out += [f'about = "{about}"', ""]
    sys.stdout.write("\n".join(out))


if __name__ == "__main__":
    main()
