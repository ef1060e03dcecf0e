"""Print how long each sign-off bench took, from the run folders that `signoff run` leaves.

    python3 benches/bench_times.py [build/signoff/phosc]

signoff runs each bench once per corner, sample and `at` point, each in its own folder under
spec/BENCH/. A run's time is taken as the span between its oldest and newest file (the deck or
command written first, the log last): each run is one single-threaded ngspice or script, so
this is its CPU time give or take the machine's load. The sum over a bench's runs is its CPU
time. Exits 1 when the folder or a bench's runs are missing.
"""
import sys
from pathlib import Path


def run_seconds(folder):
    times = [p.lstat().st_mtime for p in folder.rglob("*") if p.is_file() and not p.is_symlink()]
    return (max(times) - min(times)) if times else None


def main(argv):
    root = Path(argv[0] if argv else "build/signoff/phosc") / "spec"
    if not root.is_dir():
        print(f"bench_times: {root} is missing (no sign-off run?)", file=sys.stderr)
        return 1
    total = 0.0
    bad = False
    for bench in sorted(p for p in root.iterdir() if p.is_dir()):
        runs = [r for r in sorted(bench.iterdir()) if r.is_dir()]
        secs = [s for s in (run_seconds(r) for r in runs) if s is not None]
        if not secs:
            print(f"bench {bench.name}: no run folder with files", file=sys.stderr)
            bad = True
            continue
        total += sum(secs)
        print(f"bench {bench.name}: {len(secs)} runs, {sum(secs) / 60:.1f} CPU-min in all, "
              f"longest run {max(secs):.0f} s")
    print(f"all benches: {total / 60:.1f} CPU-min")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
