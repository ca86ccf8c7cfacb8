import argparse
import math
import sys
from pathlib import Path

import numpy as np

from trim import choose_code, choose_matched, tester

from . import params
from .lyntrim_model import ModelError, closed_supply_gain, output_voltages

CODES = 16
POINTS = {"dc": 1.0, "trim": 10e3, "figure": 100e3}
WINDOW_V = (1.358, 1.442)
PSG_100K_LIMIT_DB = -45.0
PSG_DC_LIMIT_DB = -60.0
CHOICE_LIMIT_DB = 3.0
REJECT_DB = tester.REJECT_DB
TRIM_HZ = tester.FREQUENCY_HZ
FLOORS_DB = (-80.0, -85.0, -65.0)

# TESTER
WORTH_DB = 1.0
PERIOD_SWEEP = (3, 30, 300, 1000, 3000, 10000, 30000)

# A loop's deviation from the corner's mean: its gain A scales by 1 + gain, and its input-referred
# supply gain P moves by a complex step at each point.
TERMS = ("gain", "dc_re", "dc_im", "trim_re", "trim_im", "figure_re", "figure_im")
PLACES = ("tester", "corner")


# MEAN BLOCKS
def point_indices(blocks):
    return [blocks.at(hz) for hz in POINTS.values()]


def stacked(parts, place):
    """regulators, network and inputs of every part and code at the three points: (parts, codes, 3, ...)."""
    first = parts[0]["blocks"][place][0]
    indices = point_indices(first)
    arrays = {name: np.array([[getattr(part["blocks"][place][code], name)[indices] for code in range(CODES)]
                              for part in parts]) for name in ("regulators", "network", "inputs")}
    return arrays


def loop_terms(gain, supply, mean_gain, mean_supply):
    """Deviation of one loop from the mean at the three points: (..., 7), as TERMS."""
    ratio = gain[..., 1:] / mean_gain[..., 1:]
    step = supply - mean_supply
    parts = [np.real(ratio).mean(axis=-1) - 1]
    for point in range(len(POINTS)):
        parts += [step[..., point].real, step[..., point].imag]
    return np.stack(parts, axis=-1)


def apply_terms(mean_regulators, row, terms):
    """The regulators with one row moved by its terms; terms (..., 7) broadcast over the leading axes."""
    gain = -mean_regulators[..., row, row]
    supply = mean_regulators[..., row, 2] / gain
    scale = 1 + terms[..., 0][..., None]
    new_supply = supply + terms[..., 1::2] + 1j * terms[..., 2::2]
    shape = np.broadcast_shapes(mean_regulators.shape, scale.shape[:-1] + mean_regulators.shape[-3:])
    regulators = np.array(np.broadcast_to(mean_regulators, shape))
    regulators[..., row, 0:2] *= scale[..., None]
    regulators[..., row, 2] = new_supply * gain * scale
    return regulators


class Corner:
    """Mean blocks and mismatch statistics of one corner, fitted from its sampled parts."""

    def __init__(self, parts):
        if len(parts) < 3:
            raise ModelError(f"{len(parts)} parts given, at least 3 needed for statistics")
        names = {part["conditions"]["corner"] for part in parts}
        if len(names) != 1:
            raise ModelError(f"parts from several corners: {sorted(names)}")
        self.name = names.pop()
        self.count = len(parts)
        self.temperature = float(parts[0]["conditions"]["temp"])
        self.mean = {}
        self.terms = {}
        for place in PLACES:
            arrays = stacked(parts, place)
            mean = {name: value.mean(axis=(0, 1)) for name, value in arrays.items()}
            self.mean[place] = mean
            regulators = arrays["regulators"]
            gain_main, gain_aux = -regulators[..., 0, 0], -regulators[..., 1, 1]
            mean_main, mean_aux = -mean["regulators"][..., 0, 0], -mean["regulators"][..., 1, 1]
            main = loop_terms(gain_main.mean(axis=1), (regulators[..., 0, 2] / gain_main).mean(axis=1),
                              mean_main, mean["regulators"][..., 0, 2] / mean_main)
            aux = loop_terms(gain_aux, regulators[..., 1, 2] / gain_aux, mean_aux,
                             mean["regulators"][..., 1, 2] / mean_aux)
            self.terms[place] = {"main": main, "aux": aux}

        # DC: offsets of both loops and the network's ratios at the corner
        offsets_main = np.array([[part["dc"][code]["x"] - part["dc"][code]["vref"] for code in range(CODES)]
                                 for part in parts]).mean(axis=1)
        offsets_aux = np.array([[part["dc"][code]["fba"] - part["dc"][code]["x"] for code in range(CODES)]
                                for part in parts])
        self.vref = float(np.mean([part["dc"][0]["vref"] for part in parts]))

        # Network and input currents of each part, both places in one vector: the same resistors
        # and gates at two temperatures
        self.passive_shapes = {}
        vectors = []
        for place in PLACES:
            arrays = stacked(parts, place)
            for name in ("network", "inputs"):
                value = arrays[name].mean(axis=1)
                self.passive_shapes[(place, name)] = value.shape[1:]
                vectors += [value.real.reshape(self.count, -1), value.imag.reshape(self.count, -1)]
        passive = np.concatenate(vectors, axis=1)

        # STATISTICS
        # Between parts: each group is drawn apart, since its devices are apart
        main = np.concatenate([self.terms[place]["main"] for place in PLACES], axis=-1)
        aux_part = np.concatenate([self.terms[place]["aux"].mean(axis=1) for place in PLACES], axis=-1)
        aux_code = np.concatenate([self.terms[place]["aux"] - self.terms[place]["aux"].mean(axis=1, keepdims=True)
                                   for place in PLACES], axis=-1)
        offset_code = offsets_aux - offsets_aux.mean(axis=1, keepdims=True)
        self.groups = {
            "main": covariance(main),
            "aux": covariance(aux_part),
            "offsets": covariance(np.stack([offsets_main, offsets_aux.mean(axis=1)], axis=-1)),
            "passive": covariance(passive),
        }
        code_vectors = np.concatenate([aux_code, offset_code[..., None]], axis=-1).reshape(-1, 2 * len(TERMS) + 1)
        # 15 free deviations a part, since the sixteen sum to zero about their mean
        self.code_covariance = code_vectors.T @ code_vectors / (self.count * (CODES - 1))
        self.noise_10k = float(np.mean([np.interp(np.log10(TRIM_HZ), np.log10(part["noise"]["frequency"]),
                                                  part["noise"]["closed"]) for part in parts]))
        self.parts = parts

    # SYNTHETIC PARTS
    def draw(self, count, rng):
        main = draw_group(rng, self.groups["main"], count)
        aux = draw_group(rng, self.groups["aux"], count)
        offsets = draw_group(rng, self.groups["offsets"], count)
        passive = draw_group(rng, self.groups["passive"], count) + self.groups["passive"]["mean"]
        # drawn in units of each term's own spread, which differ by decades
        spread = np.sqrt(np.diag(self.code_covariance))
        correlation = self.code_covariance / np.outer(spread, spread)
        code = spread * rng.multivariate_normal(np.zeros(len(spread)), correlation, size=(count, CODES), method="svd")
        code -= code.mean(axis=1, keepdims=True)
        return {"main": main, "aux": aux[:, None, :] + code[..., :-1], "offset_main": offsets[:, 0],
                "offset_aux": offsets[:, 1][:, None] + code[..., -1], **self.unpack(passive)}

    def unpack(self, passive):
        """Network and input blocks of each part from its passive vector: (parts, 1, 3, ...)."""
        blocks = {}
        start = 0
        for place in PLACES:
            for name in ("network", "inputs"):
                shape = self.passive_shapes[(place, name)]
                size = int(np.prod(shape))
                real = passive[:, start:start + size].reshape(-1, 1, *shape)
                imaginary = passive[:, start + size:start + 2 * size].reshape(-1, 1, *shape)
                blocks[f"{place}_{name}"] = real + 1j * imaginary
                start += 2 * size
        return blocks

    def gains(self, drawn, place):
        """Closed-loop supply gain of every drawn part and code at the three points: (parts, codes, 3)."""
        width = len(TERMS)
        column = {"tester": slice(0, width), "corner": slice(width, 2 * width)}[place]
        mean = self.mean[place]
        regulators = apply_terms(mean["regulators"], 0, drawn["main"][:, None, column])
        regulators = apply_terms(regulators, 1, drawn["aux"][:, :, column])
        return closed_supply_gain(regulators, drawn[f"{place}_network"], drawn[f"{place}_inputs"])

    def outputs(self, drawn):
        """VOUT of every drawn part and code at the corner, from offsets and network ratios."""
        count = len(drawn["offset_main"])
        ratios = np.broadcast_to(drawn["corner_network"][:, :, 0, :, 0:2].real, (count, CODES, 2, 2))
        x = np.broadcast_to((self.vref + drawn["offset_main"])[:, None], (count, CODES))
        nodes = np.stack([x, x + drawn["offset_aux"]], axis=-1)
        return output_voltages(ratios, nodes)[..., 0]

    def reconstruction_error_db(self):
        """Largest error of the fitted loop terms against each sampled part's own blocks, at the three
        points. A gain below FLOORS_DB counts as the floor, since no row or limit looks there."""
        worst = 0.0
        floor = 10 ** (np.array(FLOORS_DB) / 20)
        for place in PLACES:
            arrays = stacked(self.parts, place)
            actual = closed_supply_gain(arrays["regulators"], arrays["network"], arrays["inputs"])
            regulators = apply_terms(self.mean[place]["regulators"], 0, self.terms[place]["main"][:, None, :])
            regulators = apply_terms(regulators, 1, self.terms[place]["aux"])
            fitted = closed_supply_gain(regulators, arrays["network"], arrays["inputs"])
            error = np.abs(fitted - actual) / np.maximum(np.abs(actual), floor)
            worst = max(worst, float(np.max(20 * np.log10(1 + error))))
        return worst


def covariance(vectors):
    vectors = np.asarray(vectors, dtype=float)
    return {"mean": vectors.mean(axis=0), "centred": vectors - vectors.mean(axis=0)}


def draw_group(rng, group, count):
    """Deviations with the samples' own covariance, drawn as Gaussian weights of the centred samples.

    This needs no factorisation of the covariance, whose entries span twenty decades here.
    """
    centred = group["centred"]
    weights = rng.normal(size=(count, len(centred)))
    return weights @ centred / math.sqrt(len(centred) - 1)


# TESTER
def decibels(value):
    return 20 * np.log10(np.abs(value))


def choose(gain, criterion):
    """Held code and rejection of each part by the tester's own procedure, from its supply gains
    at 10 kHz, (parts, codes). magnitude is the least whole ripple, matched the product's rule."""
    held = np.empty(len(gain), dtype=int)
    rejected = np.empty(len(gain), dtype=bool)
    for part, gains in enumerate(gain):
        if criterion == "matched":
            choice = choose_matched(dict(enumerate(gains)), REJECT_DB)
        elif criterion == "magnitude":
            choice = choose_code(dict(enumerate(np.abs(gains))), limit_db=REJECT_DB, linear=True)
        else:
            raise ModelError(f"unknown criterion {criterion!r}")
        held[part], rejected[part] = choice.code, choice.rejected
    return held, rejected


def tester_choice(trim_gain, noise_density, periods, rng, criterion, ripple_v=tester.RIPPLE_V):
    """Codes chosen from demodulated ripple with the part's own noise, and their rejection."""
    sigma = tester.demodulated_noise(noise_density, periods, TRIM_HZ)
    noisy = trim_gain + (rng.normal(0, sigma, trim_gain.shape) + 1j * rng.normal(0, sigma, trim_gain.shape)) / ripple_v
    return choose(noisy, criterion)


def resolution_periods(tester_gains, noise_density, ripple_v=tester.RIPPLE_V):
    """Whole periods a code that put the demodulated noise tester.FACTOR below the ripple
    difference between the best code and any code WORTH_DB worse at 100 kHz, for 95% of parts."""
    ripple = np.abs(tester_gains[..., 1]) * ripple_v
    figure = decibels(tester_gains[..., 2])
    best = np.argmin(ripple, axis=1)
    rows = np.arange(len(best))
    worse = figure - figure[rows, best][:, None] > WORTH_DB
    difference = np.where(worse, ripple - ripple[rows, best][:, None], np.inf).min(axis=1)
    finite = difference[np.isfinite(difference)]
    if len(finite) == 0:
        raise ModelError("no part has a code worth resolving")
    needed = float(np.percentile(finite, 5))
    return tester.record_periods(noise_density, ripple_v, difference_v=needed), needed


def evaluate(corner, tester_gains, at_corner, vout, held, rejected):
    rows = np.arange(len(held))
    tester_figure = decibels(tester_gains[..., 2])
    corner_figure = decibels(at_corner[..., 2])
    corner_dc = decibels(at_corner[..., 0])
    held_vout = vout[rows, held]
    passing = ((corner_figure[rows, held] <= PSG_100K_LIMIT_DB) & (corner_dc[rows, held] <= PSG_DC_LIMIT_DB)
               & (held_vout >= WINDOW_V[0]) & (held_vout <= WINDOW_V[1]))
    # A rejected part is not trimmed, so the choice is judged on the accepted parts alone
    accepted = ~rejected
    if not accepted.any():
        raise ModelError(f"{corner.name}: every part is rejected")
    loss = (tester_figure[rows, held] - tester_figure.min(axis=1))[accepted]
    corner_loss = (corner_figure[rows, held] - corner_figure.min(axis=1))[accepted]
    beaten = ((corner_figure > corner_figure[rows, held][:, None]).sum(axis=1) / (CODES - 1))[accepted]
    inside = (vout >= WINDOW_V[0]) & (vout <= WINDOW_V[1])
    return {
        "parts": len(held),
        "trimmed_yield": float(np.mean(passing & ~rejected)),
        "rejected": float(np.mean(rejected)),
        "psg_100k_pass": float(np.mean(corner_figure[rows, held] <= PSG_100K_LIMIT_DB)),
        "psg_dc_pass": float(np.mean(corner_dc[rows, held] <= PSG_DC_LIMIT_DB)),
        "window_pass": float(np.mean((held_vout >= WINDOW_V[0]) & (held_vout <= WINDOW_V[1]))),
        "no_code_in_window": float(np.mean(~inside.any(axis=1))),
        "psg_100k_worst_db": float(corner_figure[rows, held].max()),
        "psg_100k_p99_db": float(np.percentile(corner_figure[rows, held], 99)),
        "psg_dc_worst_db": float(corner_dc[rows, held].max()),
        "choice_loss_p50_db": float(np.percentile(loss, 50)),
        "choice_loss_p99_db": float(np.percentile(loss, 99)),
        "choice_loss_worst_db": float(loss.max()),
        "choice_loss_over_limit": float(np.mean(loss > CHOICE_LIMIT_DB)),
        "corner_loss_p99_db": float(np.percentile(corner_loss, 99)),
        "beats_random_code": float(np.mean(beaten)),
        "vout_extreme_low_v": float(vout.min(axis=1).min()),
        "vout_extreme_low_p1_v": float(np.percentile(vout.min(axis=1), 1)),
        "vout_extreme_high_v": float(vout.max(axis=1).max()),
        "vout_extreme_high_p99_v": float(np.percentile(vout.max(axis=1), 99)),
    }


# REPORT
CRITERIA = ("matched", "magnitude")


def run(paths, count, seed, periods=tester.PERIODS):
    by_corner = {}
    for path in paths:
        part = params.load(path)
        by_corner.setdefault(part["conditions"]["corner"], []).append(part)
    if not by_corner:
        raise ModelError("no parameter files given")
    results = {}
    for name, parts in sorted(by_corner.items()):
        corner = Corner(parts)
        drawn = corner.draw(count, np.random.default_rng(seed))
        tester_gains = corner.gains(drawn, "tester")
        at_corner = corner.gains(drawn, "corner")
        vout = corner.outputs(drawn)
        needed, difference = resolution_periods(tester_gains, corner.noise_10k)
        result = {"samples": corner.count, "noise_10k_nv": corner.noise_10k * 1e9, "resolution_uv": difference * 1e6,
                  "needed_periods": needed, "periods": periods, "reconstruction_db": corner.reconstruction_error_db()}
        for criterion in CRITERIA:
            noiseless, rejected = choose(tester_gains[..., 1], criterion)
            sweep = {"noiseless": {**evaluate(corner, tester_gains, at_corner, vout, noiseless, rejected),
                                   "same_as_noiseless": 1.0}}
            for length in sorted(set(PERIOD_SWEEP) | {periods}):
                held, rejected = tester_choice(tester_gains[..., 1], corner.noise_10k, length,
                                               np.random.default_rng([seed, length]), criterion)
                sweep[length] = {**evaluate(corner, tester_gains, at_corner, vout, held, rejected),
                                 "same_as_noiseless": float(np.mean(held == noiseless))}
            result[criterion] = sweep
        results[name] = result
    return results


def table(results, criterion):
    names = list(results)
    lines = ["| Figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for key in ("samples", "noise_10k_nv", "resolution_uv", "needed_periods", "periods", "reconstruction_db"):
        lines.append(f"| {key} | " + " | ".join(f"{results[name][key]:.4g}" for name in names) + " |")
    chosen = {name: results[name][criterion][results[name]["periods"]] for name in names}
    for key in chosen[names[0]]:
        lines.append(f"| {key} | " + " | ".join(f"{chosen[name][key]:.4g}" for name in names) + " |")
    return "\n".join(lines)


def sweep_table(results):
    lines = ["| Corner | Rule | Periods | Same code as noiseless | Choice loss p99 dB | Over 3 dB | Rejected "
             "| Trimmed yield |", "|---|---|---|---|---|---|---|---|"]
    for name, result in results.items():
        for criterion in CRITERIA:
            for length, figures in result[criterion].items():
                lines.append(f"| {name} | {criterion} | {length} | {figures['same_as_noiseless']:.4f} "
                             f"| {figures['choice_loss_p99_db']:.3f} | {figures['choice_loss_over_limit']:.4f} "
                             f"| {figures['rejected']:.4f} | {figures['trimmed_yield']:.4f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.trimmed_yield",
                                     description="Trimmed yield of the model over synthetic parts.")
    parser.add_argument("params", nargs="+", help="model_params.json files of the model bench")
    parser.add_argument("--parts", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--periods", type=int, default=tester.PERIODS, help="tester record a code, in periods")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    if args.parts < 100:
        parser.error("--parts must be 100 or more")
    try:
        results = run(args.params, args.parts, args.seed, args.periods)
    except (ModelError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    text = "\n\n".join([
        "# Trimmed yield", f"{args.parts} parts a corner, seed {args.seed}, tester record {args.periods} periods "
        f"of {tester.RIPPLE_V * 1e3:g} mV at {TRIM_HZ / 1e3:g} kHz, reject limit {REJECT_DB:g} dB.",
        "## Product rule (matched)", table(results, "matched"),
        "## Least whole ripple, for comparison", table(results, "magnitude"),
        "## Tester record", sweep_table(results), ""])
    (args.out / "yield.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
