#!/usr/bin/env python3
# Deck assembly and ngspice runs for command benches

import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def environment():
    """The sign-off variables a command bench needs; a missing one is an error."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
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


def run(deck_text, folder, stem):
    """Write and run one deck in batch mode; return the log text and the run time in seconds."""
    deck = os.path.join(folder, stem + ".sp")
    log = os.path.join(folder, stem + ".log")
    with open(deck, "w", encoding="ascii") as handle:
        handle.write(deck_text)
    print(f"benchkit: running {stem}", flush=True)
    start = time.monotonic()
    with open(log, "w", encoding="ascii", errors="replace") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    elapsed = time.monotonic() - start
    with open(log, encoding="ascii", errors="replace") as handle:
        text = handle.read()
    fatal = [line for line in text.splitlines()
             if line.startswith(("Error", "ERROR")) or "simulation(s) aborted" in line
             or "could not be simulated" in line]
    if result.returncode != 0 or fatal:
        tail = fatal[0] if fatal else f"exit code {result.returncode}"
        raise SystemExit(f"benchkit: {stem} failed: {tail} (see {log})")
    print(f"benchkit: {stem} done in {elapsed:.0f} s", flush=True)
    return text, elapsed
