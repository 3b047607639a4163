#!/usr/bin/env python3
# CPU time of the ngspice run that calls this from its control section (shell command)

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchkit  # noqa: E402


def stat_fields(text):
    """Command name, parent pid and CPU ticks (user plus system) from the text of /proc/PID/stat."""
    try:
        name = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        return name, int(fields[1]), int(fields[11]) + int(fields[12])
    except (ValueError, IndexError):
        raise ValueError(f"not a process status line: {text[:60]!r}") from None


def ancestor_cpu(pid, name="ngspice", read=None):
    """CPU seconds of the nearest ancestor of pid (itself included) whose command is name."""
    read = read or (lambda number: open(f"/proc/{number}/stat", encoding="ascii").read())
    tick = os.sysconf("SC_CLK_TCK")
    while pid > 1:
        command, parent, ticks = stat_fields(read(pid))
        if command == name:
            return ticks / tick
        pid = parent
    raise LookupError(f"no {name} process above this one")


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    stem = args[0] if args else "deck"
    try:
        seconds = ancestor_cpu(os.getpid())
    except (LookupError, ValueError, OSError) as error:
        print(f"run_cpu: {error}")
        return 1
    # start on a line of its own, after any progress text the simulator left open
    print("\n" + benchkit.cpu_line(stem, seconds), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
