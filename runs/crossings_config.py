import itertools
import sys

from private_config import header

PROCESSES = {"ss": "slow", "ff": "fast"}
TEMPERATURES = {-40: "cold", 125: "hot"}
SUPPLIES = {1.70: "170", 1.95: "195"}
PASSIVES = ("low", "high")
BIAS_SCALES = {"bias_low": 0.8, "bias_high": 1.2}

BENCHES = [
    ("rail", 'deck = "benches/rail.sp"\npost = "python3 benches/rail_post.py"'),
    ("trim", 'command = "python3 benches/trim_bench.py"\ncell = ["core"]'),
    ("vout", 'deck = "benches/vout.sp"'),
    ("line", 'deck = "benches/line.sp"'),
    ("loop", 'command = "python3 benches/loop.py"\ncell = ["core"]'),
    ("step", 'deck = "benches/step.sp"'),
    ("quiescent", 'deck = "benches/quiescent.sp"\npost = "python3 benches/quiescent_post.py"'),
    ("write", 'deck = "benches/write.sp"'),
]

# name, figure, bound, unit, nominal bias only, extra keys
ROWS = [
    ("rail", "rail.ripple_100k_db", "max = -45", "dB", True, ""),
    ("startup", "rail.startup_us", "max = 100", "us", True, ""),
    ("psg_100k", "trim.psg_100k_db", "max = -45", "dB", True, ""),
    ("psg_dc", "trim.psg_dc_db", "max = -60", "dB", True, ""),
    ("trim_choice", "trim.choice_loss_db", "max = 3", "dB", True, ""),
    ("vout_min", "vout.vout_min_v", "min = 1.358", "V", True, ""),
    ("vout_max", "vout.vout_max_v", "max = 1.442", "V", True, ""),
    ("line", "line.line_dev_pct", "max = 1", "%", True, ""),
    ("pm_main", "loop.pm_main_deg", "min = 50", "deg", False, 'at = {iload = ["0.2m", "2m"]}'),
    ("pm_aux", "loop.pm_aux_deg", "min = 50", "deg", False, 'at = {iload = ["0.2m", "2m"]}'),
    ("pm_zero_main", "loop.pm_zero_main_deg", "min = 45", "deg", False, 'at = {iload = ["0.2m"]}'),
    ("pm_zero_aux", "loop.pm_zero_aux_deg", "min = 45", "deg", False, 'at = {iload = ["0.2m"]}'),
    ("gm_main", "loop.gm_main_db", "min = 10", "dB", False, 'at = {iload = ["0.2m", "2m"]}'),
    ("gm_aux", "loop.gm_aux_db", "min = 10", "dB", False, 'at = {iload = ["0.2m", "2m"]}'),
    ("gm_zero_main", "loop.gm_zero_main_db", "min = 10", "dB", False, 'at = {iload = ["0.2m"]}'),
    ("gm_zero_aux", "loop.gm_zero_aux_db", "min = 10", "dB", False, 'at = {iload = ["0.2m"]}'),
    ("load_step", "step.step_dev_mv", "max = 80", "mV", True, ""),
    ("write_min", "write.write_vout_min_v", "min = 1.358", "V", True, ""),
    ("write_max", "write.write_vout_max_v", "max = 1.442", "V", True, ""),
    ("zero_load_ringing", "quiescent.zero_ring_ratio", "max = 0.233", "", True, ""),
]


def corners():
    for process, temp, vdd, passive in itertools.product(PROCESSES, TEMPERATURES, SUPPLIES, PASSIVES):
        name = f"{process}_{TEMPERATURES[temp]}_{SUPPLIES[vdd]}_{passive}"
        yield name, process, temp, vdd, passive, 1.0
        for suffix, scale in BIAS_SCALES.items():
            yield f"{name}_{suffix}", process, temp, vdd, passive, scale


def main():
    out = header("runs/crossings_config.py", "crossing_sweep", "these rows judge the transistors at the crossings")
    nominal = []
    for name, process, temp, vdd, passive, scale in corners():
        params = "vdd_low = 1.70, vdd_nominal = 1.80, trim_temp = 27"
        if scale != 1.0:
            params += f", ibias_scale = {scale}"
        else:
            nominal.append(name)
        out += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd:.2f}", f"temp = {temp}",
                f'res = "{passive}"', f'cap = "{passive}"', f"params = {{{params}}}", ""]
    for name, body in BENCHES:
        out += ["[[bench]]", f'name = "{name}"', body, ""]
    listed = ", ".join(f'"{name}"' for name in nominal)
    for name, figure, bound, unit, nominal_only, extra in ROWS:
        out += ["[[spec]]", f'name = "{name}"', f'figure = "{figure}"', bound]
        if unit:
            out.append(f'unit = "{unit}"')
        if extra:
            out.append(extra)
        if nominal_only:
            out += [f"corners = [{listed}]",
                    'reason = "decks take the bias current from their own source, so only the loop bench scales it"']
        out += [f'about = "{name} at the crossings"', ""]
    sys.stdout.write("\n".join(out))


if __name__ == "__main__":
    main()
