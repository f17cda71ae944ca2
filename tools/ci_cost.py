"""Simulator time by bench, from the run folders that signoff left under build/signoff/.

usage: python3 tools/ci_cost.py [BUILD_SIGNOFF_DIR]

Each run folder holds run.log.cmd, written when ngspice starts, and run.log, which
ngspice writes until it ends; the time between them is the run's wall time. ngspice
runs on one thread (set num_threads=1), so with no more runs than cores at once this is
its CPU time too. Runs of planted faults (folders under a fault's copy) are counted
apart. Prints a Markdown table by configuration and bench, and the total.
"""
import collections
import pathlib
import sys


def runs(top):
    """(configuration, bench, seconds) of every finished ngspice run below top."""
    for cmd in sorted(top.rglob("run.log.cmd")):
        log = cmd.with_name("run.log")
        if not log.exists():
            continue
        parts = cmd.relative_to(top).parts
        if "spec" not in parts:
            continue
        where = parts.index("spec")
        config = "/".join(parts[:where])
        bench = parts[where + 1]
        yield config, bench, max(0.0, log.stat().st_mtime - cmd.stat().st_mtime)


def main(top):
    top = pathlib.Path(top)
    if not top.is_dir():
        sys.exit(f"ci_cost: {top} is not a folder")
    minutes = collections.defaultdict(float)
    count = collections.Counter()
    longest = collections.defaultdict(float)
    for config, bench, seconds in runs(top):
        minutes[config, bench] += seconds / 60
        count[config, bench] += 1
        longest[config, bench] = max(longest[config, bench], seconds / 60)
    if not minutes:
        sys.exit(f"ci_cost: no finished ngspice run below {top}")
    print("| Configuration | Bench | Runs | Minutes | Longest run (min) |")
    print("|---|---|---|---|---|")
    for key in sorted(minutes, key=lambda k: -minutes[k]):
        print(f"| {key[0]} | {key[1]} | {count[key]} | {minutes[key]:.1f} | {longest[key]:.1f} |")
    print(f"| all | all | {sum(count.values())} | {sum(minutes.values()):.1f} | {max(longest.values()):.1f} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
