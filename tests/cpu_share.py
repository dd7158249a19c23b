#!/usr/bin/env python3
"""Each bench's share of a signoff run's simulation time, for CI's budget.

    python3 tests/cpu_share.py build/signoff/rebrail [build/signoff/processor ...]

Every run of a bench is one ngspice thread in a folder of its own
(spec/BENCH/CORNER or spec/BENCH/CORNER_sample_N): its time is taken as the span from the
deck's writing (run.sp) to the last file written in that folder, which is its wall time
on one core and so, within the scheduling, its CPU time. Prints one line per bench (runs,
minutes, share) and the total. A folder without run.sp is counted as a command bench
with its own files' span. A missing run folder is an error (exit 1): no figure is guessed.
"""
import os
import sys


def span(folder):
    files = [os.path.join(folder, f) for f in os.listdir(folder)]
    files = [f for f in files if os.path.isfile(f)]
    if not files:
        return None
    times = [os.path.getmtime(f) for f in files]
    start = os.path.getmtime(os.path.join(folder, "run.sp")) if "run.sp" in os.listdir(folder) \
        else min(times)
    return max(times) - start


def main():
    if len(sys.argv) < 2:
        print("cpu_share.py: error: name the signoff run folders")
        sys.exit(1)
    rows = {}
    for top in sys.argv[1:]:
        spec = os.path.join(top, "spec")
        if not os.path.isdir(spec):
            print(f"cpu_share.py: error: {spec} not found")
            sys.exit(1)
        name = os.path.basename(os.path.normpath(top))
        for bench in sorted(os.listdir(spec)):
            bdir = os.path.join(spec, bench)
            if not os.path.isdir(bdir):
                continue
            for run in os.listdir(bdir):
                rdir = os.path.join(bdir, run)
                if not os.path.isdir(rdir):
                    continue
                s = span(rdir)
                if s is None:
                    continue
                key = f"{name}:{bench}"
                n, t = rows.get(key, (0, 0.0))
                rows[key] = (n + 1, t + s)
    total = sum(t for _, t in rows.values())
    if total <= 0:
        print("cpu_share.py: error: no run found")
        sys.exit(1)
    print(f"{'bench':32s} {'runs':>5s} {'minutes':>8s} {'share':>6s}")
    for key, (n, t) in sorted(rows.items(), key=lambda kv: -kv[1][1]):
        print(f"{key:32s} {n:5d} {t / 60:8.1f} {100 * t / total:5.1f}%")
    print(f"{'simulation total':32s} {sum(n for n, _ in rows.values()):5d} {total / 60:8.1f}")


if __name__ == "__main__":
    main()
