#!/usr/bin/env python3
"""Wall time of each sign-off bench, from the start and end times of its run folders."""

import sys
from pathlib import Path

STARTS = ("cells.spice", "header.spice", "run.sp")


def span(folder):
    files = [path for path in folder.iterdir() if path.is_file()]
    starts = [path.stat().st_mtime for path in files if path.name in STARTS]
    if not starts:
        raise SystemExit(f"{folder} holds none of {', '.join(STARTS)}")
    return min(starts), max(path.stat().st_mtime for path in files)


def main(argv):
    spec = Path(argv[1] if len(argv) > 1 else "build/signoff/wastro") / "spec"
    benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    if not benches:
        raise SystemExit(f"{spec} holds no bench folders")
    print(f"{'bench':10} {'runs':>5} {'run minutes':>12} {'wall minutes':>13}")
    for bench in benches:
        runs = [span(folder) for folder in sorted(bench.iterdir()) if folder.is_dir()]
        if not runs:
            raise SystemExit(f"{bench} holds no runs")
        busy = sum(end - start for start, end in runs)
        wall = max(end for _, end in runs) - min(start for start, _ in runs)
        print(f"{bench.name:10} {len(runs):5d} {busy / 60:12.1f} {wall / 60:13.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
