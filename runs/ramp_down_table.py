import csv
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from ramp_down_config import CORNERS, FALLS, LOADS, ROWS  # noqa: E402
from spice import spice_number  # noqa: E402

WHERE = re.compile(r"^(\w+) fall=(\S+) load=(\S+)$")
HEADINGS = {
    "vout_start": "VOUT before (V)",
    "excess": "max VOUT - VDD (V)",
    "vout_peak": "peak VOUT (V)",
    "vout_at_zero": "VOUT at VDD = 0 (V)",
    "vout_later": "VOUT 10 us later (V)",
    "reverse": "peak current into VDD (mA)",
}


def same(text, value):
    return abs(spice_number(text) - spice_number(value)) <= 1e-9 * max(1.0, abs(spice_number(value)))


def read_cases(path):
    cases = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] not in HEADINGS:
                raise SystemExit(f"{path}: unknown row {record['row']!r}")
            match = WHERE.match(record["where"])
            if not match:
                raise SystemExit(f"{path}: unexpected place {record['where']!r}")
            corner, fall, load_text = match.groups()
            load = next((load for load in LOADS if same(load_text, load)), None)
            fall = next((name for name in FALLS if same(fall, name)), None)
            if load is None or fall is None or corner not in CORNERS:
                raise SystemExit(f"{path}: {record['where']!r} is not a case of the sweep")
            cases.setdefault((corner, fall, load), {})[record["row"]] = float(record["value"])
    return cases


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    cases = read_cases(source)
    rows = [name for name, *_ in ROWS]

    # MISSING CASES
    for corner in CORNERS:
        for fall in FALLS:
            for load in LOADS:
                figures = cases.get((corner, fall, load))
                if figures is None:
                    raise SystemExit(f"{source}: no figures for {corner}, fall {fall}, load {load}")
                missing = [name for name in rows if name not in figures]
                if missing:
                    raise SystemExit(f"{source}: {corner}, fall {fall}, load {load} lacks {', '.join(missing)}")

    # TABLES
    head = ["corner", "fall", "load"] + rows
    lines = ["| Corner | Fall time | Load | " + " | ".join(HEADINGS[name] for name in rows) + " |",
             "|---|---|---|" + "---|" * len(rows)]
    with open(target.with_suffix(".csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(head)
        for corner in CORNERS:
            for load in LOADS:
                for fall in FALLS:
                    figures = cases[(corner, fall, load)]
                    values = [figures[name] for name in rows]
                    writer.writerow([corner, fall, load] + [f"{value:.4g}" for value in values])
                    shown = [f"{value:.3f}" for value in values]
                    load_name = "zero" if spice_number(load) == 0 else f"{load}A"
                    lines.append(f"| {corner} | {fall}s | {load_name} | " + " | ".join(shown) + " |")
    target.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
