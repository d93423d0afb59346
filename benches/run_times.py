"""Minutes spent in each bench of the last sign-off runs, read from the file times of its run folders.

A run folder is one simulation: one ngspice process on one thread, or a command bench that runs
its decks one after another. Its time runs from the first file written in it to the last, so it is
close to the CPU time of the run as long as signoff starts no more workers than there are cores.
"""

import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"


def run_folders(top):
    """Every folder below top that holds the command line of a run (*.log.cmd) and no other
    run below it. A planted fault's folder holds its own command line and the runs of the
    patched copy, so its time span would count those runs twice."""
    folders = {path.parent for path in top.rglob("*.log.cmd")}
    return sorted(folder for folder in folders
                  if not any(other != folder and folder in other.parents for other in folders))


def seconds(folder):
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    return max(times) - min(times)


def main():
    if not RUNS.is_dir():
        sys.exit(f"{RUNS} holds no sign-off run")
    totals, counts = defaultdict(float), defaultdict(int)
    for folder in run_folders(RUNS):
        group = folder.parent.relative_to(RUNS)
        totals[group] += seconds(folder)
        counts[group] += 1
    if not totals:
        sys.exit(f"no run folder under {RUNS}")

    print(f"{'bench':60s} {'runs':>5s} {'minutes':>8s}")
    for group in sorted(totals):
        print(f"{str(group):60s} {counts[group]:5d} {totals[group] / 60:8.1f}")
    print(f"{'all runs':60s} {sum(counts.values()):5d} {sum(totals.values()) / 60:8.1f}")


if __name__ == "__main__":
    main()
