import argparse
import sys

import numpy as np

from .lockin import supply_gain
from .waveform import read_wrdata


def _vector(text):
    return int(text) if text.isdigit() else text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim", description="Supply gain of an ngspice wrdata file.")
    parser.add_argument("file")
    parser.add_argument("--frequency", type=float, default=10e3, help="tone frequency in Hz (default 10e3)")
    parser.add_argument("--periods", type=int, help="whole periods counted back from the end (default: all)")
    parser.add_argument("--settle", type=float, default=0.0, help="settling time discarded at the start, in s")
    parser.add_argument("--supply", type=_vector, default=0, help="supply vector, index or name (default 0)")
    parser.add_argument("--output", type=_vector, default=1, help="output vector, index or name (default 1)")
    args = parser.parse_args(argv)

    try:
        time, (supply, output) = read_wrdata(args.file, (args.supply, args.output))
        ratio, gain_db = supply_gain(time, supply, output, args.frequency, args.periods, args.settle)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"supply_gain_db = {gain_db:.4f}")
    print(f"supply_gain_phase_deg = {np.degrees(np.angle(ratio)):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
