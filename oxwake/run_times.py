"""Run times of a sign-off run's benches"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")


class RunTimeError(RuntimeError):
    pass


def run_span(folder):
    """First and last modification time (s) of the files in one run's folder."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if len(times) < 2:
        raise RunTimeError(f"{folder}: fewer than two files, so the run left no span")
    return min(times), max(times)


def corner_of(point):
    """The corner of a run folder's name, for example ff_hot_coil_scale_1.1 or tt_seed_3."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if point == corner or point.startswith(corner + "_"):
            return corner
    raise RunTimeError(f"run folder {point!r} names no corner")


def bench_times(spec_folder):
    """{bench: {corner: (runs, minutes)}} and the span of the whole group (s), from spec/BENCH/POINT."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise RunTimeError(f"{spec_folder}: no such folder")
    table = defaultdict(lambda: defaultdict(lambda: [0, 0.0]))
    starts, ends = [], []
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            start, end = run_span(point)
            entry = table[bench.name][corner_of(point.name)]
            entry[0] += 1
            entry[1] += (end - start) / 60
            starts.append(start)
            ends.append(end)
    if not starts:
        raise RunTimeError(f"{spec_folder}: no run folders")
    return {bench: {corner: tuple(entry) for corner, entry in corners.items()} for bench, corners in table.items()}, \
        max(ends) - min(starts)


def table_lines(times):
    """Markdown rows, the benches longest first by their summed minutes."""
    def total(bench):
        return sum(minutes for _, minutes in times[bench].values())

    lines = ["| Bench | tt | ss_cold | ff_hot | Minutes in all |", "|---|---|---|---|---|"]
    for bench in sorted(times, key=total, reverse=True):
        cells = []
        for corner in CORNERS:
            runs, minutes = times[bench].get(corner, (0, 0.0))
            cells.append("" if runs == 0 else f"{minutes:.1f}" if runs == 1 else f"{minutes:.1f} ({runs} runs)")
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {total(bench):.1f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Minutes of each bench run of a sign-off run, from its run folders")
    parser.add_argument("folder", help="the configuration's output folder, for example build/signoff/oxwake")
    args = parser.parse_args(argv)
    spec = Path(args.folder) / "spec"
    print(f"run times from the files in {spec}")
    times, span = bench_times(spec)
    print("\n".join(table_lines(times)))
    every = sum(minutes for corners in times.values() for _, minutes in corners.values())
    print(f"spec group: {span / 60:.1f} minutes from its first file to its last, {every:.1f} run-minutes in all")
    faults = Path(args.folder) / "faults"
    if faults.is_dir():
        spans = {path.name: run_span(path) for path in sorted(faults.iterdir()) if path.is_dir()}
        for name, (start, end) in spans.items():
            print(f"fault {name}: {(end - start) / 60:.1f} minutes")
        if spans:
            first = min(start for start, _ in spans.values())
            last = max(end for _, end in spans.values())
            print(f"faults: {(last - first) / 60:.1f} minutes from their first file to their last")
    return 0


if __name__ == "__main__":
    sys.exit(main())
