"""ngspice jobs and environment of the command benches."""

import os
import re
import subprocess


class SimulationError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set")
    return value


def start(deck, text, env=None):
    """Write the deck and start ngspice on it; its log goes beside it."""
    with open(deck, "w") as handle:
        handle.write(text)
    log = deck.replace(".sp", ".log")
    handle = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", deck], stdout=handle, stderr=subprocess.STDOUT,
                               env=env or os.environ.copy())
    handle.close()
    return process, deck, log


def finish(job, tag):
    """Wait for one ngspice job, print its CPU time, and return its log."""
    process, deck, log = job
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    print(f"{tag}: {deck} took {usage.ru_utime + usage.ru_stime:.0f} s of CPU")
    with open(log) as handle:
        text = handle.read()
    if process.returncode != 0 or re.search(r"^\s*Error|failed!|simulation\(s\) aborted", text, re.M | re.I):
        raise SimulationError(f"{deck} failed, see {log}")
    return text
