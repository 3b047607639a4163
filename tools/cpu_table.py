#!/usr/bin/env python3
# CPU time of every simulator run of a sign-off run, from the runs' own logs

import argparse
import os
import re
import sys

# A deck prints this line through tools/run_cpu.py, a command bench through benchkit.
LINE = re.compile(r"ngspice cpu: (\S+) (\S+) s")
LOGS = ("run.log", "command.log")


class TableError(Exception):
    """A run whose CPU time can't be read."""


def log_seconds(text, where):
    """CPU seconds of each ngspice run that a log reports."""
    seconds = []
    for stem, value in LINE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise TableError(f"{where}: the CPU time of {stem} reads {value!r}") from None
        if not number >= 0:
            raise TableError(f"{where}: the CPU time of {stem} is {value}")
        seconds.append(number)
    return seconds


def runs(folder):
    """(run folder relative to folder, CPU seconds, ngspice runs) for every bench run under folder.

    A bench run's folder is spec/BENCH/POINT, also inside a planted fault's copy; the logs of
    signoff's own steps sit elsewhere and are not read.
    """
    if not os.path.isdir(folder):
        raise TableError(f"{folder} is not a folder")
    found = []
    for path, _, files in sorted(os.walk(folder)):
        logs = [name for name in LOGS if name in files]
        if not logs or os.path.basename(os.path.dirname(os.path.dirname(path))) != "spec":
            continue
        where = os.path.relpath(path, folder)
        seconds = []
        for name in logs:
            with open(os.path.join(path, name), encoding="ascii", errors="replace") as handle:
                seconds += log_seconds(handle.read(), os.path.join(where, name))
        if not seconds:
            raise TableError(f"{where}: no ngspice CPU time in {' or '.join(logs)}")
        found.append((where, sum(seconds), len(seconds)))
    if not found:
        raise TableError(f"{folder} holds no run logs")
    return found


def table(rows, wall=None):
    """Markdown lines: each run's CPU minutes, the total and, if given, the wall time."""
    lines = ["| run | ngspice runs | CPU (min) |", "|---|---|---|"]
    for where, seconds, count in rows:
        lines.append(f"| {where} | {count} | {seconds / 60:.1f} |")
    total = sum(seconds for _, seconds, _ in rows)
    lines.append(f"| total of {len(rows)} runs | {sum(count for _, _, count in rows)} | {total / 60:.1f} |")
    if wall is not None:
        lines.append("")
        lines.append(f"Wall time {wall / 60:.1f} min, so {total / max(wall, 1e-9):.1f} runs were busy on average.")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of every simulator run of a sign-off run")
    parser.add_argument("folder", help="the sign-off run's folder, e.g. build/signoff/pembroke_pulse")
    parser.add_argument("--wall", type=float, help="wall time of the sign-off run in seconds")
    args = parser.parse_args(argv)
    try:
        rows = runs(args.folder)
    except TableError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    print(f"CPU time of the simulator runs under {args.folder} (post scripts and signoff's own work not counted):")
    print("\n".join(table(rows, args.wall)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
