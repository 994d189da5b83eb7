# ------------------------------------------------------------------------------
# bench_times.py    wall time of each bench of a signoff run
# ------------------------------------------------------------------------------
"""Prints the wall time of every bench run under build/signoff/NAME/spec.

A run's time is taken from its folder. A deck's run.sp is written as the run
starts and its run.log is last written as it ends; a command bench's
command.log.cmd and command.log play the same parts. Every run is one ngspice
process or one flow on one thread, so the sum of the runs' times is the run's
cost in core-minutes.
"""

import sys
from pathlib import Path


RUN_FILES = [("run.sp", "run.log"), ("command.log.cmd", "command.log")]


def run_seconds(run_folder):
    for start_name, end_name in RUN_FILES:
        start, end = run_folder / start_name, run_folder / end_name
        if start.is_file() and end.is_file():
            break
    else:
        raise FileNotFoundError(f"{run_folder} has no run.sp and run.log, nor a command log")
    seconds = end.stat().st_mtime - start.stat().st_mtime
    if seconds < 0:
        raise ValueError(f"{run_folder}: {end_name} is older than {start_name}")
    return seconds


def bench_times(spec_folder):
    """Maps each bench to (runs, total seconds, longest seconds, longest run)."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise FileNotFoundError(f"no run folder {spec_folder}")
    times = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise ValueError(f"bench {bench.name} has no runs")
        seconds = [(run_seconds(run), run.name) for run in runs]
        longest = max(seconds)
        times[bench.name] = (len(runs), sum(s for s, _ in seconds), longest[0], longest[1])
    if not times:
        raise ValueError(f"no bench runs under {spec_folder}")
    return times


def core_minutes(times):
    return sum(total for _, total, _, _ in times.values()) / 60


def main(argv):
    if len(argv) < 2:
        print("usage: bench_times.py build/signoff/NAME/report.json ...", file=sys.stderr)
        return 2
    total = 0.0
    for report in argv[1:]:
        spec_folder = Path(report).parent / "spec"
        try:
            times = bench_times(spec_folder)
        except (OSError, ValueError) as error:
            print(f"bench times: {error}", file=sys.stderr)
            return 1
        print(f"{'bench':<24} {'runs':>4} {'total s':>9} {'longest s':>10}  longest run")
        for bench, (runs, seconds, longest, name) in times.items():
            print(f"{bench:<24} {runs:>4} {seconds:>9.0f} {longest:>10.0f}  {name}")
        total += core_minutes(times)
    print(f"total core-minutes = {total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
