import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from trim import read_wrdata, supply_gain  # noqa: E402

TARGET = 1.40
WINDOW = 0.03
RAMP_END = 10e-6
RIPPLE_START = 170e-6
RIPPLE_HZ = 100e3


def settled_time(time, traces):
    outside = np.zeros_like(time, dtype=bool)
    for trace in traces:
        outside |= np.abs(trace - TARGET) > WINDOW * TARGET
    if outside[-1] or not outside.any():
        raise ValueError("output never settles inside its window, or was never outside it")
    return time[np.flatnonzero(outside)[-1] + 1]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, (supply, vout, va) = read_wrdata(folder / "rail.txt", (0, 1, 2))

    # START-UP
    # counted from the ramp passing 1.70 V, on the part before the code write
    crossing = RAMP_END * 1.70 / vdd
    before = time < 150e-6
    settled = settled_time(time[before], (vout[before], va[before]))
    print(f"startup_us = {(settled - crossing) * 1e6:.3f}")

    # RIPPLE
    after = time >= RIPPLE_START + 30e-6
    _, gain_db = supply_gain(time[after], supply[after], vout[after], RIPPLE_HZ, periods=5)
    print(f"ripple_100k_db = {gain_db:.3f}")


if __name__ == "__main__":
    main()
