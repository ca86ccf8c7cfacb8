import sys
from pathlib import Path

# Each run is one single-threaded ngspice job, so the span between the first file written
# into its folder and the last one stands for its CPU time.


def run_seconds(folder):
    stamps = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if len(stamps) < 2:
        raise ValueError(f"{folder}: too few files to time")
    return max(stamps) - min(stamps)


def main(config):
    name = Path(config).stem
    spec = Path("build/signoff") / name / "spec"
    benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    if not benches:
        print(f"bench times: no runs under {spec}", file=sys.stderr)
        return 1
    print(f"{'bench':<12}{'runs':>6}{'total s':>10}{'slowest s':>11}")
    for bench in benches:
        times = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not times:
            print(f"bench times: {bench} holds no run", file=sys.stderr)
            return 1
        print(f"{bench.name:<12}{len(times):>6}{sum(times):>10.1f}{max(times):>11.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
