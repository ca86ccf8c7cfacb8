import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from config import CORNERS, SAMPLE  # noqa: E402
from loop_sweep import LOADS  # noqa: E402
from records import PlotError, Runs, agree, at_log, held_code, margins, spectrum, span, sweep, waveform  # noqa: E402

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
NETLIST = "extracted core"
SIZE = (7.5, 4.6)
DPI = 100


def save(figure, target):
    figure.savefig(target, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    size = Path(target).stat().st_size
    print(f"wrote {target} ({size // 1024} kB)")


# SUPPLY GAIN
def plot_psg(runs):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = runs.folder("psg", corner, SAMPLE)
        where = f"{corner} sample {SAMPLE}"
        code = held_code(folder / "command.log")
        for label, style in (("code0", "--"), ("trimmed", "-")):
            frequency, (gain,) = sweep(folder / f"psg_{label}.txt", 1)
            span(f"{folder.name} psg_{label}", frequency, 10, 10e6)
            level = 20 * np.log10(np.abs(gain))
            agree(f"{where} {label} at 100 kHz", at_log(frequency, level, 100e3),
                  runs.value(f"psg_100k_{label}", where), 1e-3)
            shown = f"code {code}" if label == "trimmed" else "code 0"
            axes.semilogx(frequency, level, style, color=COLOURS[corner], label=f"{runs.label(corner)}, {shown}")
            print(f"psg {where} {shown}: {at_log(frequency, level, 1e3):.1f} dB at 1 kHz, "
                  f"{at_log(frequency, level, 10e3):.1f} dB at 10 kHz, {at_log(frequency, level, 100e3):.1f} dB at 100 kHz, "
                  f"{at_log(frequency, level, 1e6):.1f} dB at 1 MHz, peak {level.max():.1f} dB at {frequency[level.argmax()]:.3g} Hz")
    axes.plot([100e3], [-45], "kv", label="limit at 100 kHz, -45 dB")
    axes.set_xlim(10, 10e6)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Supply gain VOUT/VDD (dB)")
    axes.set_title(f"Supply gain before (dashed) and after trim, 2 mA, sample {SAMPLE}, {NETLIST}", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    return figure


# LOAD STEP
def plot_step(runs):
    figure, panels = plt.subplots(2, 2, figsize=(SIZE[0], 5.4), sharex="col", sharey="row",
                                  gridspec_kw={"height_ratios": [1, 3]})
    edges = np.array([0, 5, 6, 46, 47, 87])
    windows = ((4, 14, "rising load"), (45, 55, "falling load"))
    for column, (low, high, name) in enumerate(windows):
        panels[0, column].plot(edges, [0.2, 0.2, 2, 2, 0.2, 0.2], "k")
        panels[0, column].set_title(name, fontsize=9)
        panels[1, column].set_xlim(low, high)
        panels[1, column].set_xlabel("Time (us)")
        for row in panels[:, column]:
            row.grid(True, alpha=0.3)
    panels[0, 0].set_ylabel("Load (mA)")
    panels[1, 0].set_ylabel("VOUT (V)")
    for corner in CORNERS:
        folder = runs.folder("step", corner)
        time, (vout,) = waveform(folder / "step.txt", 1)
        span(f"{folder} step.txt", time, 1e-12, 87e-6)
        light = float(np.interp(5e-6, time, vout))
        heavy = float(np.interp(46e-6, time, vout))
        rising = (time >= 5e-6) & (time <= 46e-6)
        falling = time >= 46e-6
        down = 1000 * (light - vout[rising].min())
        up = 1000 * (vout[falling].max() - heavy)
        agree(f"{corner} step down", down, runs.value("step_down", corner))
        agree(f"{corner} step up", up, runs.value("step_up", corner))
        print(f"step {corner}: {down:.2f} mV down on the rising load, {up:.2f} mV up on the falling load, "
              f"VOUT {light:.4f} V at 0.2 mA and {heavy:.4f} V at 2 mA")
        for column, label in enumerate((f"{runs.label(corner)}: -{down:.1f} mV", f"{runs.label(corner)}: +{up:.1f} mV")):
            panels[1, column].plot(time * 1e6, vout, color=COLOURS[corner], label=label)
    for column in range(2):
        panels[1, column].legend(fontsize=7, loc="lower right" if column == 0 else "upper right")
    figure.suptitle(f"Load step 0.2 to 2 mA with 1 us edges, code 0, {NETLIST}", fontsize=10)
    figure.tight_layout()
    return figure


# START-UP
def plot_startup(runs):
    figure, panels = plt.subplots(2, len(CORNERS), figsize=(9.6, 5.4), sharey=True)
    for column, corner in enumerate(CORNERS):
        folder = runs.folder("rail", corner)
        time, (supply, vout, va) = waveform(folder / "rail.txt", 3)
        span(f"{folder} rail.txt", time, 1e-12, 150e-6)
        before = time <= 150e-6
        peak = vout[before].max()
        agree(f"{corner} peak VOUT", peak, runs.value("peak_vout", corner), 1e-3)
        startup = runs.value("startup", corner)
        ramp = vout[time <= 20e-6].max()
        print(f"startup {corner}: {startup:.1f} us from VDD passing 1.70 V, peak VOUT {peak:.3f} V at "
              f"{time[before][vout[before].argmax()] * 1e6:.2f} us, peak VA {va[before].max():.3f} V, "
              f"VOUT up to {ramp:.3f} V during the ramp, {float(np.interp(59e-6, time, vout)) * 1e3:.1f} mV "
              f"before the bias")
        for row, (low, high) in enumerate(((0, 100), (59, 65))):
            axes = panels[row, column]
            shown = (time >= (low - 1) * 1e-6) & (time <= (high + 1) * 1e-6)
            axes.plot(time[shown] * 1e6, supply[shown], "k", label="VDD")
            axes.plot(time[shown] * 1e6, vout[shown], color="tab:blue", label="VOUT")
            axes.plot(time[shown] * 1e6, va[shown], "--", color="tab:orange", label="VA")
            axes.axvline(60, color="grey", linestyle=":", label="VREF, IBIAS on")
            axes.set_xlim(low, high)
            axes.set_xlabel("Time (us)")
            axes.grid(True, alpha=0.3)
        panels[0, column].set_title(f"{runs.label(corner)}\nsettled in {startup:.1f} us, peak VOUT {peak:.3f} V",
                                    fontsize=9)
    for row in range(2):
        panels[row, 0].set_ylabel("Voltage (V)")
    panels[1, 0].legend(fontsize=8, loc="lower right")
    figure.suptitle(f"Start-up, 10 us supply ramp, bias 50 us late, code 0, 2 mA, {NETLIST}\n"
                    "settling counted from VDD = 1.70 V to VOUT and VA within 3%; lower row 59 to 65 us", fontsize=10)
    figure.tight_layout()
    return figure


# PHASE MARGIN
def plot_margin(runs):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = runs.folder("loop_sweep", corner)
        curves = margins(folder / "margins.csv", [load for _, load in LOADS])
        for name, style in (("main", "-o"), ("aux", "--s")):
            load, margin, crossover = curves[name]
            agree(f"{corner} least {name} margin", margin.min(), runs.value(f"pm_{name}", corner), 1e-4)
            worst = margin.argmin()
            print(f"margin {corner} {name}: least {margin[worst]:.1f} deg at {load[worst] * 1e3:g} mA; "
                  + ", ".join(f"{m:.1f} deg at {l * 1e3:g} mA ({c / 1e6:.2f} MHz)" for l, m, c in zip(load, margin, crossover)))
            axes.plot(load * 1e3, margin, style, color=COLOURS[corner], markersize=4,
                      label=f"{runs.label(corner)}, {name} loop")
    axes.axhline(45, color="grey", linestyle=":", label="limit, 45 deg")
    axes.set_ylim(40, 90)
    axes.set_xlabel("Load current (mA)")
    axes.set_ylabel("Phase margin (deg)")
    axes.set_title(f"Phase margin of each loop with the other closed, code 0, {NETLIST}", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    return figure


# NOISE
def plot_noise(runs):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = runs.folder("noise", corner)
        frequency, density = spectrum(folder / "noise.txt")
        span(f"{folder} noise.txt", frequency, 10, 100e3)
        total = runs.value("noise", corner)
        # integrated over log frequency, which the 20 points a decade follow closely
        power = density ** 2 * frequency
        rms = 1e6 * math.sqrt(np.sum(np.diff(np.log(frequency)) * (power[1:] + power[:-1]) / 2))
        agree(f"{corner} integrated noise", rms, total, 0.03)
        print(f"noise {corner}: {at_log(frequency, density, 10) * 1e9:.0f} nV/rtHz at 10 Hz, "
              f"{at_log(frequency, density, 1e3) * 1e9:.0f} at 1 kHz, {at_log(frequency, density, 10e3) * 1e9:.0f} at 10 kHz, "
              f"{at_log(frequency, density, 100e3) * 1e9:.0f} at 100 kHz, {total:.1f} uVrms from 10 Hz to 100 kHz")
        axes.loglog(frequency, density, color=COLOURS[corner], label=f"{runs.label(corner)}, {total:.1f} uVrms")
    axes.set_xlim(10, 100e3)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise density (V/\u221aHz)")
    axes.set_title(f"Output noise at 2 mA, code 0, from .noise, {NETLIST}", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    return figure


def main():
    folder, target = Path(sys.argv[1]), Path(sys.argv[2])

    # Every record is read and checked before any picture is written
    try:
        runs = Runs(folder)
        figures = {"psg": plot_psg(runs), "load_step": plot_step(runs), "startup": plot_startup(runs),
                   "phase_margin": plot_margin(runs), "noise": plot_noise(runs)}
    except (PlotError, OSError) as error:
        sys.exit(f"plots: {error}")
    for name, figure in figures.items():
        save(figure, target / f"{name}.png")


if __name__ == "__main__":
    main()
