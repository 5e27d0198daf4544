#!/usr/bin/env python3
"""Minutes of each bench in a sign-off run folder.

A run's start is the birth time of its folder and its end the last change of
its run.log, so the figures hold only for a folder that the sign-off wrote in
one go. Wall minutes run from a bench's first start to its last end.
"""
import subprocess
import sys
from pathlib import Path


def run_times(spec):
    """Yield (bench, run, start, end) for every run folder under spec/."""
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            log = run / "run.log"
            if not log.exists():
                raise SystemExit(f"run_minutes: {log} is missing")
            yield bench.name, run.name, birth_time(run), log.stat().st_mtime


def birth_time(path):
    """Birth time through stat(1), since os.stat gives none on Linux."""
    out = subprocess.run(["stat", "-c", "%W", str(path)], capture_output=True, text=True, check=True)
    value = int(out.stdout.strip())
    if value <= 0:
        raise SystemExit(f"run_minutes: the file system keeps no birth time for {path}")
    return float(value)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/una_bated")
    spec = folder / "spec"
    if not spec.is_dir():
        raise SystemExit(f"run_minutes: no spec folder in {folder}")

    # Gather the runs of each bench
    benches = {}
    for bench, _, start, end in run_times(spec):
        benches.setdefault(bench, []).append((start, end))
    first = min(s for runs in benches.values() for s, _ in runs)
    last = max(e for runs in benches.values() for _, e in runs)

    # Print one row a bench, then the totals
    print("| Bench | Runs | Longest run (min) | Summed run time (min) | Wall (min) |")
    print("|---|---|---|---|---|")
    total_cpu = 0.0
    for bench, runs in sorted(benches.items(), key=lambda item: item[0]):
        cpu = sum(e - s for s, e in runs) / 60
        longest = max(e - s for s, e in runs) / 60
        wall = (max(e for _, e in runs) - min(s for s, _ in runs)) / 60
        total_cpu += cpu
        print(f"| {bench} | {len(runs)} | {longest:.1f} | {cpu:.1f} | {wall:.1f} |")
    print(f"| all | {sum(len(r) for r in benches.values())} | | {total_cpu:.1f} | {(last - first) / 60:.1f} |")


if __name__ == "__main__":
    main()
