import math
import os
import re
import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from spice import ROOT, BenchError, includes, print_figures, run_bench, run_ngspice, spice_number, stimulus  # noqa: E402
from trim import choose_matched, read_wrdata, supply_gain, tester  # noqa: E402

CODES = range(16)
RIPPLE_V = tester.RIPPLE_V
TESTER_PERIODS = tester.PERIODS
TRIM_HZ = tester.FREQUENCY_HZ
FIGURE_HZ = 100e3
PERIODS = 3
AGREEMENT_DB = 1.0
REPEAT_AGREEMENT_DB = 0.1

# The settled periods of each code are repeated to the tester's length, and noise with the
# part's own output spectrum is added at this rate, which must stay within the .noise sweep.
NOISE_RATE_HZ = 1e6
NOISE_SWEEP = "dec 5 1 1meg"

REJECT_DB = tester.REJECT_DB

POINTS = {"dc": 0, "10k": 4, "100k": 5}
TAIL_ON_V = 0.05
TAIL_OFF_V = 0.01


def settings():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_VDD_NOMINAL", "SIGNOFF_TRIM_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {"dir": Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"], "vdd": spice_number(os.environ["SIGNOFF_VDD"]),
            "temp": spice_number(os.environ["SIGNOFF_TEMP"]),
            "nominal": spice_number(os.environ["SIGNOFF_VDD_NOMINAL"]),
            "trim_temp": spice_number(os.environ["SIGNOFF_TRIM_TEMP"]), "seed": seed_number()}


def seed_number():
    # The run without mismatch gets an empty seed, and the samples count from 1
    if "SIGNOFF_SEED" not in os.environ:
        raise BenchError("not set: SIGNOFF_SEED")
    text = os.environ["SIGNOFF_SEED"].strip()
    if text and not text.isdigit():
        raise BenchError(f"SIGNOFF_SEED {text!r} is not a whole number")
    return int(text or 0)


def set_code(code, high):
    return [f"alter vtrim{bit} dc = {high if (code >> bit) & 1 else 0}" for bit in range(4)]


def ac_points(label):
    # One sweep of a point a decade from 1 Hz gives the DC, 10 kHz and 100 kHz figures from a
    # single operating point. VA is printed for the auxiliary loop's own supply gain.
    lines = ["ac dec 1 1 100k"]
    for where, index in POINTS.items():
        lines += [f"let hz = real(frequency[{index}])", f"let gain = mag(v(vout)[{index}])",
                  f"let gain_aux = mag(v(xdut.va)[{index}])", f'echo "{label} {where} $&hz $&gain $&gain_aux"']
    return lines


def control_block(environment):
    nominal = environment["nominal"]
    tails = " ".join(f"v(xdut.xcore.xotaa_t{tail})" for tail in CODES)
    # The noise vectors must be saved by name too, or .noise refuses to run
    lines = [".control", "set num_threads=1", "set wr_vecnames",
             f"save v(vdd) v(vout) v(xdut.va) {tails} onoise_spectrum onoise_total",
             f"option temp = {environment['trim_temp']}"]

    # TESTER CONDITIONS
    # one transient, one AC sweep and the output noise for every code, at 27 C and 1.80 V
    for code in CODES:
        report = " ".join(f"$&tail{tail}" for tail in CODES)
        lines += [*set_code(code, nominal), f"tran 1u {(PERIODS + 1) / TRIM_HZ} 0 1u",
                  *(f"let tail{tail} = v(xdut.xcore.xotaa_t{tail})[0]" for tail in CODES),
                  f'echo "tails {code} {report}"', f"wrdata code{code}.txt v(vdd) v(vout)", "destroy all",
                  *ac_points(f"tester {code}"), "destroy all",
                  f"noise v(vout) vdd {NOISE_SWEEP}", "setplot noise1", "unset wr_vecnames",
                  f"wrdata noise{code}.txt onoise_spectrum", "set wr_vecnames", "destroy all"]

    # CORNER CONDITIONS
    # every code again at the corner, so the held code is read from the same mismatch sample
    lines += [f"option temp = {environment['temp']}", f"alter vdd dc = {environment['vdd']}"]
    for code in CODES:
        lines += [*set_code(code, nominal), *ac_points(f"corner {code}"), "destroy all"]
    return lines + [".endc"]


def deck(environment):
    nominal = environment["nominal"]
    return "\n".join([
        "Lyntrim trim: tester procedure at 27 C and 1.80 V, held code at the corner",
        *includes(environment["header"], environment["netlist"], ROOT / "circuits" / "lyntrim.sp"),
        "",
        *stimulus(f"vdd vdd 0 dc {nominal} ac 1 sin({nominal} {RIPPLE_V} {TRIM_HZ})"),
        "rfrontend vout 0 700",
        "",
        *control_block(environment),
        ".end",
        "",
    ])


def read_points(log):
    points = {}
    for place, code, where, hz, gain, gain_aux in re.findall(
            r"(?m)^(tester|corner) (\d+) (dc|10k|100k) (\S+) (\S+) (\S+)\s*$", log):
        expected_hz = {"dc": 1, "10k": TRIM_HZ, "100k": FIGURE_HZ}[where]
        if not math.isclose(float(hz), expected_hz, rel_tol=1e-6):
            raise BenchError(f"{place} code {code}: the {where} point sits at {hz} Hz")
        points[(place, int(code), where)] = (float(gain), float(gain_aux))
    expected = [(place, code, where) for place in ("tester", "corner") for code in CODES for where in POINTS]
    missing = [key for key in expected if key not in points]
    if missing:
        raise BenchError(f"{len(missing)} AC points missing from the log, first {missing[0]}")
    for key, values in points.items():
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise BenchError(f"AC point {key} is not a positive number: {values}")
    return points


def check_tails(log):
    rows = {int(code): [float(value) for value in values.split()]
            for code, values in re.findall(r"(?m)^tails (\d+) (.+?)\s*$", log)}
    for code in CODES:
        volts = rows.get(code)
        if volts is None or len(volts) != len(CODES):
            raise BenchError(f"no tail voltages for code {code}")
        others = max(volt for tail, volt in enumerate(volts) if tail != code)
        if volts[code] < TAIL_ON_V or others > TAIL_OFF_V:
            raise BenchError(f"code {code} does not switch on tail {code} alone "
                             f"(tail {code} at {volts[code]:.3f} V, others up to {others:.3f} V)")


def read_spectrum(path):
    frequency, (density,) = read_wrdata(path, (0,))
    if len(Path(path).read_text().split("\n", 1)[0].split()) != 2:
        raise BenchError(f"{path}: holds more than the frequency and the output noise density")
    if (density <= 0).any():
        raise BenchError(f"{path}: output noise density is not positive everywhere")
    return list(zip(frequency, density))


def decibels(value):
    return 20 * math.log10(value)


def main():
    environment = settings()
    folder = environment["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "trim.sp").write_text(deck(environment))
    log = run_ngspice(folder, "trim.sp")

    # KLU gives wrong .noise results, so a run that used it is refused
    if re.search(r"(?m)^Using KLU", log):
        raise BenchError("ngspice used KLU, which breaks .noise")
    check_tails(log)
    points = read_points(log)

    # NOISELESS RECORDS
    # the settled periods of the transient, checked against AC
    ripple_db = {}
    gains = {}
    records = {}
    worst_disagreement = 0.0
    for code in CODES:
        time, (supply, output) = read_wrdata(folder / f"code{code}.txt", (0, 1))
        records[code] = (time, supply, output)
        gains[code], ripple_db[code] = supply_gain(time, supply, output, TRIM_HZ, periods=PERIODS)
        disagreement = abs(ripple_db[code] - decibels(points[("tester", code, "10k")][0]))
        worst_disagreement = max(worst_disagreement, disagreement)
        if disagreement > AGREEMENT_DB:
            raise BenchError(f"code {code}: transient ripple {ripple_db[code]:.2f} dB against AC "
                             f"{decibels(points[('tester', code, '10k')][0]):.2f} dB at 10 kHz")
    noiseless = choose_matched(gains, REJECT_DB)

    # TESTER PROCEDURE
    # each code's settled periods repeated to the tester's length, with the part's own noise
    noisy = {}
    spectra = {}
    worst_repeat = 0.0
    for code in CODES:
        spectra[code] = read_spectrum(folder / f"noise{code}.txt")
        time, supply, output = records[code]
        tester_time, (tester_supply, tester_output) = tester.repeat_record(
            time, (supply, output), TRIM_HZ, PERIODS, TESTER_PERIODS)
        repeated_db = supply_gain(tester_time, tester_supply, tester_output, TRIM_HZ)[1]
        error = abs(repeated_db - ripple_db[code])
        worst_repeat = max(worst_repeat, error)
        if error > REPEAT_AGREEMENT_DB:
            raise BenchError(f"code {code}: the repeated record reads {repeated_db:.3f} dB, "
                             f"its settled periods {ripple_db[code]:.3f} dB")
        noise = tester.noise_record(spectra[code], [environment["seed"], code], NOISE_RATE_HZ, times=tester_time)
        noisy[code], _ = supply_gain(tester_time, tester_supply, tester_output + noise, TRIM_HZ)
    choice = choose_matched(noisy, REJECT_DB)
    held = choice.code
    density = tester.noise_density(spectra[held], TRIM_HZ)

    # FIGURES
    tester_100k = {code: decibels(points[("tester", code, "100k")][0]) for code in CODES}
    corner_100k = {code: decibels(points[("corner", code, "100k")][0]) for code in CODES}
    figures = {
        "code": held,
        "rejected": int(choice.rejected),
        "ripple_10k_db": choice.gain_db,
        "tran_ac_error_db": worst_disagreement,
        "repeat_error_db": worst_repeat,
        "choice_loss_db": tester_100k[held] - min(tester_100k.values()),
        # The sixteen codes differ by a few dB at most at 100 kHz, so the loss is also read
        # at the corner's own temperature and supply, and the gain of the trim at 10 kHz
        "choice_loss_corner_db": corner_100k[held] - min(corner_100k.values()),
        "code_spread_100k_db": max(corner_100k.values()) - min(corner_100k.values()),
        "trim_gain_10k_db": ripple_db[0] - ripple_db[held],
        "psg_100k_db": decibels(points[("corner", held, "100k")][0]),
        "psg_dc_db": decibels(points[("corner", held, "dc")][0]),
        "psg_100k_tester_db": tester_100k[held],
        # VA carries the sum of both loops' supply errors, so one loop has half of it
        "loop_psg_dc_db": decibels(points[("tester", held, "dc")][1] / 2),
        "loop_psg_100k_db": decibels(points[("tester", held, "100k")][1] / 2),
        "code_spread_10k_db": max(ripple_db.values()) - min(ripple_db.values()),
        "code_noiseless": noiseless.code,
        "noise_10k_nv": 1e9 * density,
        "record_periods": TESTER_PERIODS,
        "demodulated_noise_uv": 1e6 * tester.demodulated_noise(density, TESTER_PERIODS, TRIM_HZ),
        # 100 kHz figure of the noisy choice above the noiseless choice's, at 27 C and 1.80 V
        "noise_loss_db": tester_100k[held] - tester_100k[noiseless.code],
    }
    print_figures(figures)


if __name__ == "__main__":
    run_bench(main, "trim")
