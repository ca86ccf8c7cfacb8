import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import trapezoid

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
BETA = 4 / 7  # 0.8 V of VREF over 1.40 V at the rail

# Each loop is measured with both loops cut at the core's inputs X and FBA. The excitations
# are the two cut inputs, the supply and a current into each network node.
EXCITATIONS = ("ux", "uf", "vdd", "jx", "jf")


class ModelError(ValueError):
    pass


@dataclass
class Blocks:
    """Small-signal blocks of the regulator at each frequency.

    regulators: (F, 2, 5), VOUT and VA against u_X, u_F, vdd, j_X and j_F, both loops cut
    network: (F, 2, 4), X and FBA against VOUT, VA, j_X and j_F
    inputs: (F, 2, 3), current drawn by the core at X and FBA against u_X, u_F and vdd
    """
    frequency: np.ndarray
    regulators: np.ndarray
    network: np.ndarray
    inputs: np.ndarray

    def __post_init__(self):
        self.frequency = np.asarray(self.frequency, dtype=float)
        count = len(self.frequency)
        for name, shape in (("regulators", (count, 2, 5)), ("network", (count, 2, 4)), ("inputs", (count, 2, 3))):
            value = np.asarray(getattr(self, name), dtype=complex)
            if value.shape != shape:
                raise ModelError(f"{name} has shape {value.shape}, expected {shape}")
            if not np.all(np.isfinite(value)):
                raise ModelError(f"{name} holds a NaN or infinite value")
            setattr(self, name, value)
        if count < 1 or np.any(self.frequency <= 0) or np.any(np.diff(self.frequency) <= 0):
            raise ModelError("frequencies must be positive and increasing")

    # LOOP PARAMETERS
    @property
    def gain_main(self):
        return -self.regulators[:, 0, 0]

    @property
    def gain_aux(self):
        return -self.regulators[:, 1, 1]

    @property
    def supply_main(self):
        """Input-referred supply gain P of the main loop."""
        return self.regulators[:, 0, 2] / self.gain_main

    @property
    def supply_aux(self):
        return self.regulators[:, 1, 2] / self.gain_aux

    @property
    def loop_main(self):
        """T_M, the main loop's own gain with the network's feedback of beta/2."""
        return BETA * self.gain_main / 2

    @property
    def loop_aux(self):
        return BETA * self.gain_aux

    def at(self, hz):
        index = np.flatnonzero(np.isclose(self.frequency, hz, rtol=1e-6))
        if len(index) != 1:
            raise ModelError(f"no point at {hz:g} Hz")
        return int(index[0])

    def select(self, frequency):
        """The blocks at the given frequencies, each of which must be a point of these blocks."""
        indices = [self.at(hz) for hz in np.atleast_1d(frequency)]
        return Blocks(self.frequency[indices], self.regulators[indices], self.network[indices],
                      self.inputs[indices])


# EXTRACTION
def extract(runs, reference=None):
    """Blocks from the five excitation runs of one code.

    runs maps each excitation to a dict of complex arrays: vout, va, x, fba (network nodes),
    ux, uf (cut inputs), ix, if (currents drawn by the core), vdd and jx, jf (the excitations).
    With a reference, the current excitations may be missing: the network and the regulators'
    response to j are then taken from the reference, at the runs' frequencies.
    """
    present = [name for name in EXCITATIONS if name in runs]
    if reference is None and len(present) != len(EXCITATIONS):
        raise ModelError(f"runs {present} given, all of {list(EXCITATIONS)} needed")
    if any(name not in runs for name in ("ux", "uf", "vdd")):
        raise ModelError(f"runs {present} given, ux, uf and vdd needed")
    frequency = None
    for name in present:
        if frequency is None:
            frequency = np.asarray(runs[name]["frequency"], dtype=float)
        elif not np.array_equal(frequency, runs[name]["frequency"]):
            raise ModelError(f"run {name} has other frequencies")

    def stack(names, keys):
        return np.stack([np.stack([np.asarray(runs[name][key], dtype=complex) for key in keys], axis=-1)
                         for name in names], axis=1)  # (F, runs, keys)

    drive = stack(present, ("ux", "uf", "vdd", "jx", "jf"))
    outputs = stack(present, ("vout", "va"))
    nodes = stack(present, ("x", "fba"))
    currents = stack(present, ("ix", "if"))

    if len(present) == len(EXCITATIONS):
        regulators = solve_rows(drive, outputs)
        network = solve_rows(np.concatenate([outputs, drive[:, :, 3:]], axis=2), nodes)
    else:
        try:
            reference = reference.select(frequency)
        except ModelError:
            raise ModelError("reference lacks some of the runs' frequencies") from None
        known = np.einsum("frk,fok->fro", drive[:, :, 3:], reference.regulators[:, :, 3:])
        regulators = np.concatenate([solve_rows(drive[:, :, :3], outputs - known),
                                     reference.regulators[:, :, 3:]], axis=2)
        network = reference.network
    inputs = solve_rows(drive[:, :, :3], currents)
    return Blocks(frequency, regulators, network, inputs)


def solve_rows(known, measured):
    """Least-squares matrix B with measured = known @ B.T at each frequency."""
    rows = []
    for index in range(known.shape[0]):
        solution, *_ = np.linalg.lstsq(known[index], measured[index], rcond=None)
        rows.append(solution.T)
    return np.array(rows)


def network_residual(runs, blocks):
    """Largest relative misfit of the network nodes, which the network's four columns must explain."""
    worst = 0.0
    for name in EXCITATIONS:
        if name not in runs:
            continue
        run = runs[name]
        drive = np.stack([run["vout"], run["va"], run["jx"], run["jf"]], axis=-1)
        for row, key in enumerate(("x", "fba")):
            predicted = np.einsum("fk,fk->f", drive, blocks.network[:, row, :])
            scale = np.maximum(np.abs(run[key]), 1e-12 * np.max(np.abs(run[key])) + 1e-30)
            worst = max(worst, float(np.max(np.abs(predicted - run[key]) / scale)))
    return worst


# CLOSED LOOP
def system(regulators, network, inputs):
    """Matrix M of M z = sources for z = (VOUT, VA, u_X, u_F, j_X, j_F), over any leading axes.

    Rows: the two regulators, the two network nodes (u = node, the loops closed), and the core's
    input currents drawn from the network nodes (j = -i).
    """
    matrix = np.zeros(regulators.shape[:-2] + (6, 6), dtype=complex)
    for row in range(2):
        matrix[..., row, row] = 1
        matrix[..., row, 2:4] = -regulators[..., row, 0:2]
        matrix[..., row, 4:6] = -regulators[..., row, 3:5]
        matrix[..., 2 + row, 2 + row] = 1
        matrix[..., 2 + row, 0:2] = -network[..., row, 0:2]
        matrix[..., 2 + row, 4:6] = -network[..., row, 2:4]
        matrix[..., 4 + row, 4 + row] = 1
        matrix[..., 4 + row, 2:4] = inputs[..., row, 0:2]
    return matrix


def closed_supply_gain(regulators, network, inputs):
    """VOUT over the supply ripple with both loops closed, over any leading axes."""
    sources = np.zeros(regulators.shape[:-2] + (6,), dtype=complex)
    sources[..., 0:2] = regulators[..., :, 2]
    sources[..., 4:6] = -inputs[..., :, 2]
    return np.linalg.solve(system(regulators, network, inputs), sources[..., None])[..., 0, 0]


def supply_gain(blocks):
    return closed_supply_gain(blocks.regulators, blocks.network, blocks.inputs)


def first_order_gain(blocks, beta=BETA):
    """The dual-loop formula with an ideal network and no input current, for comparison."""
    loop_main = beta * blocks.gain_main / 2
    loop_aux = beta * blocks.gain_aux
    share = loop_aux / (1 + loop_aux)
    bracket = (1 - share / 2) * blocks.supply_main - (share / 2) * blocks.supply_aux
    return (2 / beta) * loop_main / (1 - share / 2 + loop_main) * bracket


# NOISE
def output_noise(blocks, main_density, aux_density, temperature_c):
    """VOUT noise density with both loops closed, in V/sqrt(Hz).

    main_density and aux_density are the cut loops' own output noise at VOUT and VA, taken as
    uncorrelated. The network's thermal noise at X and FBA follows from its impedance with
    VOUT and VA held, 4kT Re(Z), cross terms included.
    """
    if np.any(np.asarray(main_density) < 0) or np.any(np.asarray(aux_density) < 0):
        raise ModelError("a noise density is negative")
    inverse = np.linalg.inv(system(blocks.regulators, blocks.network, blocks.inputs))
    to_output = inverse[:, 0, :]
    impedance = blocks.network[:, :, 2:4]
    network_psd = 4 * BOLTZMANN * (temperature_c + KELVIN) * np.real(0.5 * (impedance + np.swapaxes(impedance, 1, 2)))
    network_part = np.einsum("fi,fij,fj->f", to_output[:, 2:4], network_psd, np.conj(to_output[:, 2:4])).real
    loops_part = (np.abs(to_output[:, 0]) * main_density) ** 2 + (np.abs(to_output[:, 1]) * aux_density) ** 2
    return np.sqrt(loops_part + np.maximum(network_part, 0)), np.sqrt(loops_part), np.sqrt(np.maximum(network_part, 0))


def integrated(frequency, density, low=10.0, high=100e3):
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if inside.sum() < 2 or not math.isclose(frequency[inside][0], low, rel_tol=1e-6) \
            or not math.isclose(frequency[inside][-1], high, rel_tol=1e-6):
        raise ModelError(f"the noise grid does not span {low:g} to {high:g} Hz")
    return float(np.sqrt(trapezoid(np.asarray(density)[inside] ** 2, frequency[inside])))


# OPERATING POINT
def output_voltages(ratios, nodes):
    """VOUT and VA that put X and FBA at the given nodes, from the network's DC ratios.

    ratios holds X and FBA against VOUT and VA, (..., 2, 2). A loop holds X at VREF plus the
    main loop's offset, and FBA at X plus the auxiliary loop's offset.
    """
    return np.linalg.solve(np.asarray(ratios, dtype=float), np.asarray(nodes, dtype=float)[..., None])[..., 0]
