"""usage: python3 tools/ci_cost.py [BUILD_SIGNOFF_DIR [CPU_SECONDS]]"""
import collections
import pathlib
import sys


# wall time is CPU time only with no more ngspice runs than cores at once; the CPU
# seconds given are shared out by wall time, an estimate
def runs(top):
    """(configuration, bench, seconds) of every finished ngspice run and command bench
    run below top."""
    for cmd in sorted([*top.rglob("run.log.cmd"), *top.rglob("command.log.cmd")]):
        log = cmd.with_name(cmd.name[:-len(".cmd")])
        if not log.exists():
            continue
        parts = cmd.relative_to(top).parts
        if "spec" not in parts:
            continue
        where = parts.index("spec")
        config = "/".join(parts[:where])
        bench = parts[where + 1]
        yield config, bench, max(0.0, log.stat().st_mtime - cmd.stat().st_mtime)


def main(top, cpu_seconds=None):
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
        sys.exit(f"ci_cost: no finished run below {top}")
    total = sum(minutes.values())
    share = cpu_seconds / 60 / total if cpu_seconds else None
    print("| Configuration | Bench | Runs | Wall minutes | Longest run (wall min) | CPU minutes (estimate) |")
    print("|---|---|---|---|---|---|")
    for key in sorted(minutes, key=lambda k: -minutes[k]):
        cpu = f"{minutes[key] * share:.1f}" if share else "-"
        print(f"| {key[0]} | {key[1]} | {count[key]} | {minutes[key]:.1f} | {longest[key]:.1f} | {cpu} |")
    cpu = f"{total * share:.1f}" if share else "-"
    print(f"| all | all | {sum(count.values())} | {total:.1f} | {max(longest.values()):.1f} | {cpu} |")

if __name__ == "__main__":
    if len(sys.argv) > 3:
        sys.exit(__doc__)
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff", float(sys.argv[2]) if len(sys.argv) > 2 else None)
