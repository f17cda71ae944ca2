"""usage: python3 tools/offset_table.py RUNS_DIR"""
import collections
import pathlib
import re
import statistics
import sys

FOLDER = re.compile(r"^(?P<corner>.+)_sample_(?P<seed>\d+)$")


def figures(folder):
    found = {}
    post = folder / "post.log"
    if post.exists():
        for line in post.read_text().splitlines():
            match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def first_error(folder):
    log = folder / "run.log"
    if not log.exists():
        return "no simulator log"
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith("Error"):
            return line.strip()
    return "no figure printed"


def main(top):
    top = pathlib.Path(top)
    runs = collections.defaultdict(dict)
    for folder in sorted(top.iterdir()) if top.is_dir() else []:
        match = FOLDER.match(folder.name)
        if match:
            runs[match.group("corner")][int(match.group("seed"))] = folder
    if not runs:
        sys.exit(f"offset_table: no CORNER_sample_N run folder in {top}")
    for corner, seeds in runs.items():
        print(f"\n{corner}\n\n| Seed | offset_mv | x_track_mv |\n|---|---|---|")
        offsets, tracks = [], []
        for seed in sorted(seeds):
            found = figures(seeds[seed])
            if "offset_mv" in found and "x_track_mv" in found:
                offsets.append(found["offset_mv"])
                tracks.append(found["x_track_mv"])
                print(f"| {seed} | {found['offset_mv']:.3f} | {found['x_track_mv']:.3f} |")
            else:
                print(f"| {seed} | failed: {first_error(seeds[seed])} | |")
        if len(offsets) > 1:
            print(f"| mean of {len(offsets)} | {statistics.mean(offsets):.3f} | {statistics.mean(tracks):.3f} |")
            print(f"| sigma of {len(offsets)} | {statistics.stdev(offsets):.3f} | {statistics.stdev(tracks):.3f} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
