import argparse
import math
import sys
from pathlib import Path

import numpy as np

from trim import choose_quadrature, tester

from . import dc_array, params
from .lyntrim_model import ModelError, closed_supply_gain, output_voltages

CODES = len(params.TRIM_CODES)
DC_CODES = len(params.DC_CODES)
MATCHED = params.MATCHED
LOW, HIGH = params.DC_ENDS
PLACES = params.PLACES
POINTS = {"dc": 1.0, "trim": 10e3, "figure": 100e3}
WINDOW_V = (1.358, 1.442)
PSG_100K_LIMIT_DB = -45.0
PSG_DC_LIMIT_DB = -60.0
CHOICE_LIMIT_DB = 3.0
REJECT_DB = tester.REJECT_DB
TRIM_HZ = tester.FREQUENCY_HZ
LIMIT_SWEEP = (-74.0, -72.0, -70.0, -68.0, -66.0, -65.0, -64.0, -63.0, -62.0, -61.0, -60.0, -58.0, -56.0)
PERIOD_SWEEP = (300, 1000, 3000, 10000)
DC_PERIODS = tester.DC_PERIODS
CHUNK = 100  # parts at a time when every pair is solved

# A part's state is one complex vector: for each place and each of the three points, the cut
# regulators' inverse gain K = A^-1 over u_X and u_F and their input-referred supply vector
# p = K v, then the gates' input currents, then the main and auxiliary loops' offsets (x - vref,
# fba - x). Draws mix the sampled parts linearly, and the rail's DC gain is a difference of the
# two entries of p about a thousand times smaller than either, which holds only for this form:
# drawn in A and v directly, a mean part missed its own DC trim by over 20 dB. The regulators'
# response to the injected currents is the corner's mean, and the network is drawn with the part.
# The DC array is interpolated in the same form, so a part's DC codes are its state at the matched
# code plus a whole number of unit steps, one step below the matched code and one above.
PLACE_SIZE = 2 * 3 * 2 * 3
OFFSETS = slice(2 * PLACE_SIZE, 2 * PLACE_SIZE + 2)
SIZE = 2 * PLACE_SIZE + 2


def _place_slices(place):
    start = PLACES.index(place) * PLACE_SIZE
    return slice(start, start + PLACE_SIZE // 2), slice(start + PLACE_SIZE // 2, start + PLACE_SIZE)



# SAMPLED PARTS
def point_arrays(blocks):
    indices = [blocks.at(hz) for hz in POINTS.values()]
    return blocks.regulators[indices], blocks.network[indices], blocks.inputs[indices]


def pack(regulators, inputs, offsets):
    """State vectors from regulators (..., place, 3, 2, 5), inputs (..., place, 3, 2, 3) and offsets (..., 2)."""
    shape = regulators.shape[:-4]
    inverse = np.linalg.inv(regulators[..., 0:2])
    referred = np.concatenate([inverse, (inverse @ regulators[..., 2:3])], axis=-1)
    parts = []
    for index in range(len(PLACES)):
        parts += [referred[..., index, :, :, :].reshape(*shape, -1), inputs[..., index, :, :, :].reshape(*shape, -1)]
    return np.concatenate([*parts, np.asarray(offsets, dtype=complex)], axis=-1)


def unpack(state, place, currents):
    """Regulators (..., 3, 2, 5) and inputs (..., 3, 2, 3) of one place, with the mean current columns."""
    regulators, inputs = _place_slices(place)
    shape = state.shape[:-1]
    referred = state[..., regulators].reshape(*shape, 3, 2, 3)
    gains = np.linalg.inv(referred[..., 0:2])
    full = np.concatenate([gains, gains @ referred[..., 2:3], np.broadcast_to(currents, (*shape, 3, 2, 2))], axis=-1)
    return full, state[..., inputs].reshape(*shape, 3, 2, 3)


def dc_blocks(part, place):
    """The part's 32 DC codes at one place, interpolated from its measured ones."""
    blocks = part["blocks"][place]
    return dc_array.array(blocks["dctrim"], blocks["trim"][part["held"]["trim"]])


def part_arrays(part, array):
    """State vectors of the codes of one sweep (codes, SIZE) and the part's network (place, 3, 2, 4).

    The DC sweep is the interpolated array of all 32 codes at the held TRIM."""
    regulators, networks, inputs = [], [], []
    for place in PLACES:
        codes = part["blocks"][place]["trim"] if array == "trim" else dc_blocks(part, place)
        rows = [point_arrays(codes[code]) for code in sorted(codes)]
        regulators.append([row[0] for row in rows])
        networks.append(rows[0][1])
        inputs.append([row[2] for row in rows])
    regulators = np.moveaxis(np.array(regulators), 0, 1)
    inputs = np.moveaxis(np.array(inputs), 0, 1)
    points = part["dc"]["trim"]
    if array == "dctrim":
        points = dc_array.points(part["dc"]["dctrim"], points[part["held"]["trim"]])
    offsets = np.array([[points[code]["x"] - points[code]["vref"], points[code]["fba"] - points[code]["x"]]
                        for code in sorted(points)])
    return pack(regulators, inputs, offsets), np.array(networks), regulators[..., 3:]


def pooled(deviations, count):
    """Deviations about each part's own mean, (parts, 16, n), pooled with 15 degrees of freedom a part."""
    flat = deviations.reshape(-1, deviations.shape[-1])
    return {"vectors": flat, "scale": 1 / math.sqrt(count * (CODES - 1))}


def draw_group(rng, centred, count, scale=None):
    """Deviations with the samples' own covariance, drawn as Gaussian weights of the centred samples.

    This needs no factorisation of the covariance, whose entries span twenty decades here.
    """
    if scale is None:
        scale = 1 / math.sqrt(len(centred) - 1)
    weights = rng.normal(size=(count, len(centred)))
    return weights @ centred * scale


def unit_counts():
    """Units below and above the matched code that each DC code adds, (32, 2), signed."""
    counts = np.zeros((DC_CODES, 2))
    for code in range(DC_CODES):
        counts[code, 0 if code < MATCHED else 1] = code - MATCHED
    return counts


class Corner:
    """Mean state and mismatch statistics of one corner, fitted from its sampled parts."""

    def __init__(self, parts):
        if len(parts) < 3:
            raise ModelError(f"{len(parts)} parts given, at least 3 needed for statistics")
        names = {part["conditions"]["corner"] for part in parts}
        if len(names) != 1:
            raise ModelError(f"parts from several corners: {sorted(names)}")
        self.name = names.pop()
        self.count = len(parts)
        self.parts = parts

        trim, dctrim, networks, currents = [], [], [], []
        for part in parts:
            states, network, current = part_arrays(part, "trim")
            trim.append(states)
            networks.append(network)
            currents.append(current)
            dctrim.append(part_arrays(part, "dctrim")[0])
        trim, dctrim, networks = np.array(trim), np.array(dctrim), np.array(networks)
        held = np.array([part["held"]["trim"] for part in parts])
        self.currents = np.array(currents).mean(axis=(0, 1))  # (place, 3, 2, 2)
        self.vref = float(np.mean([part["dc"]["trim"][0]["vref"] for part in parts]))

        # PART LEVEL
        part_states = trim.mean(axis=1)
        self.mean = part_states.mean(axis=0)
        self.network_mean = networks.mean(axis=0)
        # One draw for the whole part. The bias tree, the current sense and the network are shared,
        # so the two loops' deviations are correlated, and drawn apart they put the median PSG at
        # 100 kHz 4 dB above the worst sampled part.
        self.centred = np.concatenate([part_states - self.mean, (networks - self.network_mean).reshape(self.count, -1)],
                                      axis=1)

        # TRIM CODES
        self.trim_codes = pooled(trim - part_states[:, None, :], self.count)

        # DC UNITS
        # A part's unit steps are taken at its own held TRIM and applied at every TRIM code. They
        # are drawn with the part, because the bias tree sets both the part and its units.
        units = np.stack([(dctrim[:, MATCHED] - dctrim[:, LOW]) / (MATCHED - LOW),
                          (dctrim[:, HIGH] - dctrim[:, MATCHED]) / (HIGH - MATCHED)], axis=1)
        self.units_mean = units.mean(axis=0)
        self.centred = np.concatenate([self.centred, (units - self.units_mean).reshape(self.count, -1)], axis=1)

        self.noise_10k = float(np.mean([np.interp(np.log10(TRIM_HZ), np.log10(part["noise"]["frequency"]),
                                                  part["noise"]["closed"]) for part in parts]))
        self.samples = {"trim": trim, "dctrim": dctrim, "networks": networks, "held": held}

    # SYNTHETIC PARTS
    def draw(self, count, rng):
        deviation = draw_group(rng, self.centred, count)
        part = self.mean + deviation[:, :SIZE]
        network_end = SIZE + self.network_mean.size
        network = self.network_mean + deviation[:, SIZE:network_end].reshape(count, *self.network_mean.shape)
        units = self.units_mean + deviation[:, network_end:].reshape(count, 2, SIZE)

        codes = draw_group(rng, self.trim_codes["vectors"], count * CODES, self.trim_codes["scale"])
        codes = codes.reshape(count, CODES, SIZE)
        codes -= codes.mean(axis=1, keepdims=True)
        steps = np.einsum("ku,pun->pkn", unit_counts(), units)
        return {"part": part, "trim": codes, "dctrim": steps, "network": network}

    def gains(self, states, network, place, point=None):
        """Closed-loop supply gain of states (..., SIZE) with networks (..., place, 3, 2, 4), at the three
        points or at one of them."""
        regulators, inputs = unpack(states, place, self.currents[PLACES.index(place)])
        network = network[..., PLACES.index(place), :, :, :]
        if point is not None:
            index = list(POINTS).index(point)
            regulators, network, inputs = (array[..., index, :, :] for array in (regulators, network, inputs))
        return closed_supply_gain(regulators, network, inputs)

    def outputs(self, offsets, network):
        """VOUT at the corner from the loops' offsets (..., 2) and the network's ratios at DC."""
        ratios = network[..., PLACES.index("corner"), list(POINTS).index("dc"), :, 0:2].real
        x = self.vref + offsets[..., 0]
        return output_voltages(ratios, np.stack([x, x + offsets[..., 1]], axis=-1))[..., 0]

    def reconstruction_error_db(self):
        """Largest error of the packed states against each sampled part's own blocks at the three points.

        Only the current columns are the corner's mean, so this checks the packing."""
        worst = 0.0
        for index, part in enumerate(self.parts):
            for array in params.ARRAYS:
                network = self.samples["networks"][index]
                for place in PLACES:
                    rebuilt = self.gains(self.samples[array][index], network, place)
                    codes = part["blocks"][place]["trim"] if array == "trim" else dc_blocks(part, place)
                    actual = np.array([closed_supply_gain(*point_arrays(codes[code])) for code in sorted(codes)])
                    error = np.abs(rebuilt - actual) / np.abs(actual)
                    worst = max(worst, float(np.max(20 * np.log10(1 + error))))
        return worst

    def interpolation_error_uv(self):
        """Largest in-phase error at 10 kHz of the interpolated DC array against the codes that the
        sampled parts measured besides the ends, in uV/V."""
        worst = 0.0
        for part in self.parts:
            for place in PLACES:
                measured = part["blocks"][place]["dctrim"]
                codes = dc_blocks(part, place)
                for code in measured:
                    if code not in params.DC_ENDS:
                        worst = max(worst, 1e6 * abs(dc_array.in_phase_error(codes[code], measured[code], TRIM_HZ)))
        return worst


# TESTER
def decibels(value):
    return 20 * np.log10(np.abs(value))


def noisy(gains, sigma, rng):
    return gains + sigma * (rng.normal(size=gains.shape) + 1j * rng.normal(size=gains.shape))


def tester_choice(corner, drawn, periods, rng, ripple_v=tester.RIPPLE_V):
    """The held pair of each part by the product's procedure on its demodulated 10 kHz gains.

    TRIM is picked at the matched DC code from records of periods, and DCTRIM at that TRIM from
    the product's shorter DC records. Returns the pair and the whole ripple the tester read at it
    (dB). A periods of None is a noiseless tester.
    """
    sigma, dc_sigma = (0.0, 0.0) if periods is None else (
        tester.demodulated_noise(corner.noise_10k, length, TRIM_HZ) / ripple_v for length in (periods, DC_PERIODS))
    rows = np.arange(len(drawn["part"]))

    trim_states = drawn["part"][:, None, :] + drawn["trim"]
    trim_gains = corner.gains(trim_states, drawn["network"][:, None], "tester", "trim")
    measured = noisy(trim_gains, sigma, rng)
    held_trim = np.array([choose_quadrature(dict(enumerate(gains))).code for gains in measured])

    dc_states = drawn["part"][:, None, :] + drawn["trim"][rows, held_trim][:, None, :] + drawn["dctrim"]
    dc_gains = corner.gains(dc_states, drawn["network"][:, None], "tester", "trim")
    measured = noisy(dc_gains, dc_sigma, rng)
    choices = [dc_array.choose(dict(enumerate(gains)), REJECT_DB) for gains in measured]
    held_dc = np.array([choice.code for choice in choices])
    read_db = np.array([choice.gain_db for choice in choices])
    return held_trim, held_dc, read_db


def pair_states(drawn, trim, dctrim):
    return drawn["part"] + drawn["trim"][np.arange(len(trim)), trim] + drawn["dctrim"][np.arange(len(trim)), dctrim]


def every_pair(corner, drawn, place, point):
    """Supply gain of every part at every pair at one point: (parts, 16, 32)."""
    result = np.empty((len(drawn["part"]), CODES, DC_CODES), dtype=complex)
    for start in range(0, len(drawn["part"]), CHUNK):
        part = slice(start, start + CHUNK)
        states = (drawn["part"][part, None, None, :] + drawn["trim"][part, :, None, :]
                  + drawn["dctrim"][part, None, :, :])
        result[part] = corner.gains(states, drawn["network"][part, None, None], place, point)
    return result


def judge(corner, drawn, held_trim, held_dc, read_db, limit_db, grids=None):
    rows = np.arange(len(held_trim))
    states = pair_states(drawn, held_trim, held_dc)
    at_corner = corner.gains(states, drawn["network"], "corner")
    figure_db = decibels(at_corner[:, list(POINTS).index("figure")])
    dc_db = decibels(at_corner[:, list(POINTS).index("dc")])
    vout = corner.outputs(states[:, OFFSETS].real, drawn["network"])
    rejected = read_db > limit_db
    accepted = ~rejected
    fails = {"psg_100k": figure_db > PSG_100K_LIMIT_DB, "psg_dc": dc_db > PSG_DC_LIMIT_DB,
             "window": (vout < WINDOW_V[0]) | (vout > WINDOW_V[1])}
    failing = fails["psg_100k"] | fails["psg_dc"] | fails["window"]
    result = {
        "parts": len(held_trim),
        "trimmed_yield": float(np.mean(accepted & ~failing)),
        "rejected": float(np.mean(rejected)),
        "escapes": float(np.mean(accepted & failing)),
        **{f"escapes_{row}": float(np.mean(accepted & failed)) for row, failed in fails.items()},
        "rejected_passing": float(np.mean(rejected & ~failing)),
    }
    if grids is None:
        return result
    if not accepted.any():
        raise ModelError(f"{corner.name}: every part is rejected")
    shipped = {"psg_100k": figure_db[accepted], "psg_dc": dc_db[accepted]}
    for row, values in shipped.items():
        for level in (50, 90, 99, 99.9):
            result[f"{row}_p{level:g}_db"] = float(np.percentile(values, level))
        result[f"{row}_worst_db"] = float(values.max())
    corner_figure = decibels(grids["corner_figure"])
    corner_dc = decibels(grids["corner_dc"])
    tester_figure = decibels(grids["tester_figure"])
    held_figure = corner_figure[rows, held_trim, held_dc]
    others = CODES * DC_CODES - 1
    result["beats_random_pair_100k"] = float(np.mean(
        ((corner_figure > held_figure[:, None, None]).sum(axis=(1, 2)) / others)[accepted]))
    result["beats_random_pair_dc"] = float(np.mean(
        ((corner_dc > corner_dc[rows, held_trim, held_dc][:, None, None]).sum(axis=(1, 2)) / others)[accepted]))
    loss = (tester_figure[rows, held_trim, held_dc] - tester_figure[rows, :, held_dc].min(axis=1))[accepted]
    result["choice_loss_p99_db"] = float(np.percentile(loss, 99))
    result["choice_loss_over_limit"] = float(np.mean(loss > CHOICE_LIMIT_DB))
    offsets = (drawn["part"][:, None, None, OFFSETS] + drawn["trim"][:, :, None, OFFSETS]
               + drawn["dctrim"][:, None, :, OFFSETS]).real
    extremes = corner.outputs(offsets, drawn["network"][:, None, None])
    result["vout_held_low_v"] = float(vout.min())
    result["vout_held_high_v"] = float(vout.max())
    result["vout_any_pair_low_v"] = float(extremes.min())
    result["vout_any_pair_high_v"] = float(extremes.max())
    return result


# REPORT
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
        grids = {"corner_figure": every_pair(corner, drawn, "corner", "figure"),
                 "corner_dc": every_pair(corner, drawn, "corner", "dc"),
                 "tester_figure": every_pair(corner, drawn, "tester", "figure")}
        choice = tester_choice(corner, drawn, periods, np.random.default_rng([seed, periods]))
        noiseless = tester_choice(corner, drawn, None, np.random.default_rng([seed, 0]))
        result = {"samples": corner.count, "noise_10k_nv": corner.noise_10k * 1e9,
                  "reconstruction_db": corner.reconstruction_error_db(),
                  "dc_interpolation_uv": corner.interpolation_error_uv(),
                  **judge(corner, drawn, *choice, REJECT_DB, grids),
                  "same_as_noiseless": float(np.mean((choice[0] == noiseless[0]) & (choice[1] == noiseless[1])))}
        result["limits"] = {limit: judge(corner, drawn, *choice, limit) for limit in LIMIT_SWEEP}
        records = {"noiseless": (noiseless, 1.0)}
        for length in PERIOD_SWEEP:
            held = choice if length == periods else tester_choice(corner, drawn, length,
                                                                  np.random.default_rng([seed, length]))
            records[length] = (held, float(np.mean((held[0] == noiseless[0]) & (held[1] == noiseless[1]))))
        result["records"] = {length: {**judge(corner, drawn, *held, REJECT_DB), "same_as_noiseless": same}
                             for length, (held, same) in records.items()}
        results[name] = result
    return results


SUMMARY = ("samples", "noise_10k_nv", "reconstruction_db", "dc_interpolation_uv", "parts", "trimmed_yield", "rejected", "escapes",
           "escapes_psg_100k", "escapes_psg_dc", "escapes_window", "rejected_passing", "beats_random_pair_100k",
           "beats_random_pair_dc", "choice_loss_p99_db", "choice_loss_over_limit", "same_as_noiseless",
           "vout_held_low_v", "vout_held_high_v", "vout_any_pair_low_v", "vout_any_pair_high_v")
SPREAD = ("p50", "p90", "p99", "p99.9", "worst")


def cell(value):
    return f"{value:d}" if isinstance(value, int) else f"{value:.4g}"


def table(results):
    names = list(results)
    lines = ["| Figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for key in SUMMARY:
        lines.append(f"| {key} | " + " | ".join(cell(results[name][key]) for name in names) + " |")
    return "\n".join(lines)


def spread_table(results):
    lines = ["| Corner | Row | " + " | ".join(SPREAD) + " |", "|---|---|" + "---|" * len(SPREAD)]
    for name, result in results.items():
        for row, label in (("psg_100k", "PSG at 100 kHz, dB"), ("psg_dc", "PSG at DC, dB")):
            values = " | ".join(f"{result[f'{row}_{level}_db']:.2f}" for level in SPREAD)
            lines.append(f"| {name} | {label} | {values} |")
    return "\n".join(lines)


def limit_table(results):
    heads = " | ".join(f"{name} rejected | {name} escapes | {name} yield" for name in results)
    lines = [f"| Limit dB | {heads} |",
             "|---|" + "---|---|---|" * len(results)]
    for limit in LIMIT_SWEEP:
        cells = []
        for result in results.values():
            figures = result["limits"][limit]
            cells.append(f"{figures['rejected']:.4f} | {figures['escapes']:.4f} | {figures['trimmed_yield']:.4f}")
        lines.append(f"| {limit:g} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def record_table(results):
    lines = ["| Corner | Periods | Same pair as noiseless | Rejected | Escapes | Trimmed yield |",
             "|---|---|---|---|---|---|"]
    for name, result in results.items():
        for length, figures in result["records"].items():
            lines.append(f"| {name} | {length} | {figures['same_as_noiseless']:.4f} | {figures['rejected']:.4f} "
                         f"| {figures['escapes']:.4f} | {figures['trimmed_yield']:.4f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.trimmed_yield",
                                     description="Trimmed yield of the model over synthetic parts.")
    parser.add_argument("params", nargs="+", help="model_params.json files of the model bench")
    parser.add_argument("--parts", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--periods", type=int, default=tester.PERIODS, help="tester record a TRIM code, in periods")
    parser.add_argument("--netlist", required=True, help="the netlist of the model bench's runs, for the report")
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
    corners = ", ".join(results)
    samples = ", ".join(f"{result['samples']} at {name}" for name, result in results.items())
    text = "\n\n".join([
        "# Trimmed yield",
        f"Sampled parts from the model bench on the {args.netlist} ({samples}). {args.parts} synthetic parts a "
        f"corner ({corners}), seed {args.seed}. The tester records {args.periods} periods of "
        f"{tester.RIPPLE_V * 1e3:g} mV at {TRIM_HZ / 1e3:g} kHz a TRIM code and {DC_PERIODS} a DC code, picks TRIM from the part in quadrature at "
        f"DCTRIM {MATCHED}, then DCTRIM from the part in phase at that TRIM, and rejects a part whose ripple there "
        f"is above {REJECT_DB:g} dB. An escape is an accepted part that fails psg_100k ({PSG_100K_LIMIT_DB:g} dB), "
        f"psg_dc ({PSG_DC_LIMIT_DB:g} dB) or the output window ({WINDOW_V[0]:g} to {WINDOW_V[1]:g} V) at the "
        f"corner. The choice loss is the held pair's PSG at 100 kHz at the tester's conditions over that of the "
        f"best TRIM code at the held DCTRIM. A sampled part's DC array is measured at its own held TRIM at codes "
        f"{LOW}, {MATCHED} and {HIGH}, interpolated unit by unit between them and applied at every TRIM code, so "
        f"the spread of one unit against another within a part is not drawn. dc_interpolation_uv is the largest "
        f"in-phase error at 10 kHz of that interpolation against the other codes that the sampled parts measured.",
        "## Product procedure", table(results),
        "## Held pair's supply gain at the corner, accepted parts", spread_table(results),
        "## Reject limit", limit_table(results),
        "## Tester record", record_table(results), ""])
    (args.out / "yield.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
