import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "runs"))
from private_config import header, locked_corners  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")

# The mismatch sample of the trim curves. signoff draws samples 1 to SAMPLES, two at least.
# In sample 2 the trim takes 3.5 to 7.5 dB off the 10 kHz ripple at the three corners.
SAMPLE = 2
SAMPLES = max(2, SAMPLE)

BENCHES = [
    ("psg", 'command = "python3 doc/plots/psg.py"\ncell = ["core"]'),
    ("loop_sweep", 'command = "python3 doc/plots/loop_sweep.py"\ncell = ["core"]'),
    ("step", 'deck = "doc/plots/step.sp"'),
    ("rail", 'deck = "benches/rail.sp"\npost = "python3 benches/rail_post.py"'),
    ("noise", 'deck = "doc/plots/noise.sp"'),
]

# name, figure, bounds, unit, extra keys
# Only the start-up row binds, so that the run has a verdict; the others print the
# specification's limits beside the curves' figures.
ROWS = [
    ("startup", "rail.startup_us", "max = 100", "us", ""),
    ("peak_vout", "rail.peak_vout_v", "max = 1.442", "V", "stretch = true"),
    ("psg_100k_trimmed", "psg.psg_100k_trimmed_db", "max = -45", "dB", f"samples = {SAMPLES}\nstretch = true"),
    ("psg_100k_code0", "psg.psg_100k_code0_db", "max = -45", "dB", f"samples = {SAMPLES}\nstretch = true"),
    ("pm_main", "loop_sweep.pm_main_min_deg", "min = 45", "deg", "stretch = true"),
    ("pm_aux", "loop_sweep.pm_aux_min_deg", "min = 45", "deg", "stretch = true"),
    ("step_down", "step.step_down_mv", "max = 80", "mV", "stretch = true"),
    ("step_up", "step.step_up_mv", "max = 80", "mV", "stretch = true"),
    ("noise", "noise.vout_uvrms", "max = 60", "uV", "stretch = true"),
]


def main():
    out = header("doc/plots/config.py", "plots", "these runs draw the datasheet curves")
    out += locked_corners(CORNERS)

    for name, body in BENCHES:
        out += ["[[bench]]", f'name = "{name}"', body, ""]
    listed = ", ".join(f'"{name}"' for name in CORNERS)
    for name, figure, bounds, unit, extra in ROWS:
        out += ["[[spec]]", f'name = "{name}"', f'figure = "{figure}"', bounds, f'unit = "{unit}"']
        if "samples" in extra:
            out += [f"corners = [{listed}]", 'reason = "the trim curves take one mismatch sample at each corner"']
        if extra:
            out.append(extra)
        out += [f'about = "{name} for the datasheet curves"', ""]
    sys.stdout.write("\n".join(out))


if __name__ == "__main__":
    main()
