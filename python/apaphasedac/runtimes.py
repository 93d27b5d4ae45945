"""Time taken by each bench of a sign-off run, from its run folders.

Every run is one single-thread ngspice job (or one command bench) in a folder of its own, so the
span from its first file to its last is that run's time, and the sum over a bench's runs is the
CPU time that the bench takes when no run waits for a core.
"""

import argparse
import sys
from pathlib import Path


class TimingError(Exception):
    pass


def run_seconds(folder):
    """Seconds from the first file written in a run folder to the last."""
    times = [path.stat().st_mtime for path in Path(folder).iterdir() if path.is_file()]
    if len(times) < 2:
        raise TimingError(f"{folder} holds fewer than two files: no span to time")
    return max(times) - min(times)


def bench_times(spec):
    """{bench: (runs, seconds)} over the bench folders of a run's spec stage."""
    spec = Path(spec)
    if not spec.is_dir():
        raise TimingError(f"{spec} is missing")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run for run in bench.iterdir() if run.is_dir()]
        if not runs:
            raise TimingError(f"{bench} holds no run folders")
        times[bench.name] = (len(runs), sum(run_seconds(run) for run in runs))
    if not times:
        raise TimingError(f"{spec} holds no bench folders")
    return times


def table(times):
    rows = sorted(times.items(), key=lambda item: -item[1][1])
    lines = ["| Bench | Runs | Seconds |", "|---|---|---|"]
    lines += [f"| {bench} | {runs} | {seconds:.0f} |" for bench, (runs, seconds) in rows]
    total = sum(seconds for _, seconds in times.values())
    lines.append(f"| all | {sum(runs for runs, _ in times.values())} | {total:.0f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="each bench's run time, summed over its runs")
    parser.add_argument("spec", nargs="+", help="a run's spec folder, such as build/signoff/NAME/spec")
    args = parser.parse_args(argv)
    try:
        for spec in args.spec:
            print(f"{spec}\n\n{table(bench_times(spec))}\n")
    except (TimingError, OSError) as error:
        print(f"runtimes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
