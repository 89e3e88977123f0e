#!/usr/bin/env python3
"""Run time of each bench of a signoff run, as Markdown."""

import sys
from pathlib import Path


def run_seconds(folder):
    """From the first file written in a run folder to the last."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not times:
        raise SystemExit(f"bench_times: {folder} holds no file")
    return max(times) - min(times)


def bench_folders(spec):
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        yield bench.name, sorted(path for path in bench.iterdir() if path.is_dir())


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ambgmc")
    if not (root / "spec").is_dir():
        raise SystemExit(f"bench_times: {root}/spec is missing; run signoff first")

    # gather the benches of the run and of its planted faults
    rows = []
    for label, spec in [("", root / "spec")] + [(f" (fault {path.name})", path / "run" / "spec")
                                                 for path in sorted((root / "faults").glob("*"))
                                                 if (path / "run" / "spec").is_dir()]:
        for bench, runs in bench_folders(spec):
            seconds = [run_seconds(run) for run in runs]
            longest = max(zip(seconds, runs))
            rows.append((bench + label, len(runs), sum(seconds) / 60, longest[0] / 60, longest[1].name))

    # print the table
    print("| Bench | Runs | Minutes | Longest run |")
    print("|---|---|---|---|")
    for bench, count, minutes, longest, where in rows:
        print(f"| {bench} | {count} | {minutes:.1f} | {longest:.1f} min ({where}) |")
    print(f"| all | {sum(row[1] for row in rows)} | {sum(row[2] for row in rows):.1f} | |")


if __name__ == "__main__":
    main()
