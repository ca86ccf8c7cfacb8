import sys

from private_config import header, locked_corners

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


def main():
    out = header("runs/ramp_down_config.py", "ramp_down", "these rows record the supply ramp-down")
    out += locked_corners(CORNERS)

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
