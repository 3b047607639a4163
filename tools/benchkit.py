#!/usr/bin/env python3
# Deck assembly and ngspice runs for command benches

import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def environment():
    """The sign-off variables a command bench needs; a missing one is an error."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"benchkit: missing environment {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def logic_include():
    """The co-simulation subcircuit with its paths made absolute, for decks outside the run folder depth."""
    path = os.path.join(ROOT, "benches", "include", "logic_cosim.spice")
    with open(path, encoding="ascii") as handle:
        text = handle.read()
    build = os.path.join(ROOT, "build") + "/"
    for relative in ("../../../../../../build/", ".include build/"):
        if relative not in text:
            raise SystemExit(f"benchkit: {path} no longer names {relative}")
    text = text.replace("../../../../../../build/", build)
    return text.replace(".include build/", ".include " + build)


def levels(*names):
    """Include lines for the project's level files (loop, loops, core)."""
    return "\n".join(f".include {os.path.join(ROOT, 'cells', name + '.spice')}" for name in names)


def include(*names):
    """Include lines for the shared bench pieces under benches/include."""
    return "\n".join(f".include {os.path.join(ROOT, 'benches', 'include', name + '.spice')}" for name in names)


def start(deck_text, folder, stem, may_fail=()):
    """Start one deck and return at once; finish() waits for it and returns (log text, run time)."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, stem + ".sp")
    log = os.path.join(folder, stem + ".log")
    with open(deck, "w", encoding="ascii") as handle:
        handle.write(deck_text)
    print(f"benchkit: running {stem}", flush=True)
    handle = open(log, "w", encoding="ascii", errors="replace")
    process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    return process, handle, log, stem, time.monotonic(), tuple(may_fail)


def _expected(line, may_fail):
    """A failed measure that the deck expects, such as a search that ends on a missing edge."""
    words = line.split()
    return len(words) > 2 and words[:2] == ["Error:", "measure"] and words[2] in may_fail


def finish(started):
    """Wait for a run that start() began; a failed run stops the bench, as run() does."""
    process, handle, log, stem, began, may_fail = started
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    handle.close()
    elapsed = time.monotonic() - began
    with open(log, encoding="ascii", errors="replace") as stream:
        text = stream.read()
    fatal = [line for line in text.splitlines()
             if (line.startswith(("Error", "ERROR")) and not _expected(line, may_fail))
             or "simulation(s) aborted" in line or "could not be simulated" in line]
    if process.returncode != 0 or fatal:
        tail = fatal[0] if fatal else f"exit code {process.returncode}"
        raise SystemExit(f"benchkit: {stem} failed: {tail} (see {log})")
    print(f"benchkit: {stem} done in {elapsed:.0f} s", flush=True)
    print(cpu_line(stem, usage.ru_utime + usage.ru_stime), flush=True)
    return text, elapsed


def cpu_line(stem, seconds):
    """The line that the CPU table reads for one ngspice run."""
    return f"ngspice cpu: {stem} {seconds:.1f} s"


def run(deck_text, folder, stem, may_fail=()):
    """Write and run one deck in batch mode; return the log text and the run time in seconds.

    A failed measure named in may_fail does not fail the run.
    """
    return finish(start(deck_text, folder, stem, may_fail))


def abandon(started):
    """Stop a run that start() began, when the bench fails before it needs the run's result."""
    process, handle = started[0], started[1]
    if process.poll() is None:
        process.kill()
    process.wait()
    handle.close()
    print(f"benchkit: {started[3]} stopped, because the bench failed before it ended", flush=True)


def run_all(jobs):
    """Run decks side by side, each (deck text, folder, stem[, may_fail]); return their (log text, run time) in order.

    Every run is waited for before a failed one stops the bench, so that none is left running.
    """
    started = [start(*job) for job in jobs]
    results, failure = [], None
    for one in started:
        try:
            results.append(finish(one))
        except SystemExit as error:
            failure = failure or error
    if failure:
        raise failure
    return results


def crossing_control(node, label, level, rising=True):
    """Control lines that print every crossing of v(node) through level as "label = time".

    The crossings are counted first on the vector, so that no measure runs past the last one and fails.
    """
    edge = "rise" if rising else "fall"
    before, after = ("lt", "ge") if rising else ("gt", "le")
    return f"""\
let cross_v = v({node})
let cross_n = length(cross_v)
let cross_hit = (cross_v[0,cross_n-2] {before} {level}) and (cross_v[1,cross_n-1] {after} {level})
let cross_count = floor(mean(cross_hit) * length(cross_hit) + 0.5)
let cross_k = 1
while cross_k <= cross_count
  meas tran cross_at when v({node})={level} {edge}=$&cross_k
  let {label} = cross_at
  print {label}
  let cross_k = cross_k + 1
end
echo "{label}_count = $&cross_count"
"""


def width_control(node, label, t0, t1, period=2e-9):
    """Control lines that print label_count and label_ratio: the mean width over period of the pulses
    of v(node) that rise after t0 and fall before t1, at half of VDDA.

    The search ends on the first pulse that does not close within the window, so a bench that runs
    it lists label_rise and label_fall among the measures that may fail. With fewer than two whole
    pulses the run quits with an error.
    """
    return f"""\
* mean width of the {node} pulses from {t0 * 1e9:g} to {t1 * 1e9:g} ns
let {label}_level = v(vdda)[0]/2
let {label}_count = 0
let {label}_sum = 0
let {label}_more = 1
while {label}_more > 0.5
  let {label}_index = {label}_count + 1
  let {label}_rise = -1
  meas tran {label}_rise when v({node})=$&{label}_level rise=$&{label}_index td={t0:.6g}
  let {label}_fall = -1
  if {label}_rise > 0
    meas tran {label}_fall when v({node})=$&{label}_level fall=1 td=$&{label}_rise
  end
  let {label}_more = 0
  if {label}_fall > 0
    if {label}_fall < {t1:.6g}
      let {label}_sum = {label}_sum + {label}_fall - {label}_rise
      let {label}_count = {label}_count + 1
      let {label}_more = 1
    end
  end
end
if {label}_count < 2
  echo "fewer than two whole {node} pulses from {t0 * 1e9:g} to {t1 * 1e9:g} ns"
  quit 1
end
let {label}_ratio = {label}_sum/{label}_count/{period:.6g}
print {label}_count
print {label}_ratio
"""


def printed_values(log_text, label):
    """Every value printed as "label = number" by ngspice's print, in order."""
    values = []
    pattern = re.compile(rf"^{re.escape(label)} = (\S+)\s*$", re.MULTILINE)
    for text in pattern.findall(log_text):
        try:
            values.append(float(text))
        except ValueError:
            raise SystemExit(f"benchkit: {label} = {text} is not a number") from None
    return values


def crossing_list(log_text, label):
    """Crossing times printed by crossing_control, checked against the count printed with them."""
    counts = re.findall(rf"^{re.escape(label)}_count = (\S+)\s*$", log_text, re.MULTILINE)
    if len(counts) != 1:
        raise SystemExit(f"benchkit: the log holds {len(counts)} crossing counts of {label} instead of one")
    times = printed_values(log_text, label)
    if float(counts[0]) != len(times):
        raise SystemExit(f"benchkit: {len(times)} crossings of {label} printed against a count of {counts[0]}")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SystemExit(f"benchkit: crossings of {label} do not increase")
    return times


def elapsed_marks(log_text):
    """Seconds since the start of the run at each "rusage everything" in the log."""
    return [float(text) for text in re.findall(r"^Total elapsed time \(seconds\) = (\S+)", log_text, re.MULTILINE)]
