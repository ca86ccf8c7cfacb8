import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from ringing import step_response  # noqa: E402
from trim import read_wrdata  # noqa: E402

STEP_TIME = 200e-6
SETTLE_TIME = 208e-6
MAX_STEP = 10e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, (vout,) = read_wrdata(folder / "quiescent.txt")
    response = step_response(time, vout, STEP_TIME, SETTLE_TIME, MAX_STEP)
    print(f"zero_step_peak_uv = {response.peak * 1e6:.3f}")
    print(f"zero_step_settled_uv = {response.settled * 1e6:.3f}")
    print(f"zero_ring_ratio = {response.ring_ratio:.4f}")


if __name__ == "__main__":
    main()
