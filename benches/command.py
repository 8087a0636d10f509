"""ngspice jobs and environment of the command benches."""

import os
import re
import resource
import subprocess
import sys


class SimulationError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set")
    return value


def start(deck, text, env=None, cwd=None):
    """Write the deck and start ngspice on it, in cwd if given; its log goes beside it."""
    if cwd:
        os.makedirs(cwd, exist_ok=True)
        deck = os.path.join(cwd, deck)
    with open(deck, "w") as handle:
        handle.write(text)
    log = deck.replace(".sp", ".log")
    handle = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", os.path.abspath(deck)], stdout=handle,
                               stderr=subprocess.STDOUT, env=env or os.environ.copy(), cwd=cwd)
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


def side_by_side(decks, tag):
    """Run (deck, text, cwd) jobs at once and wait for all; any failure stops the rest."""
    jobs = [start(deck, text, cwd=cwd) for deck, text, cwd in decks]
    try:
        while jobs:
            finish(jobs[0], tag)
            jobs.pop(0)
    finally:
        for process, _, _ in jobs:
            process.kill()


def cpu_minutes():
    """CPU minutes of every ngspice job so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def print_figures(tag, reads, errors=()):
    """Print the figures of each (label, read) pair; a read that fails is
    printed and fails the bench, and the others still print."""
    failed = False
    for label, read in reads:
        try:
            printed = read()
        except errors as error:
            print(f"{tag}: {label}: failure: {error}")
            failed = True
            continue
        for name, value in printed.items():
            print(f"{name} = {value}")
    print(f"{tag}: {cpu_minutes():.1f} CPU minutes in all")
    return 1 if failed else 0


def run(main, tag, errors=()):
    """Exit with main's status; a failure prints one line and exits 1."""
    try:
        sys.exit(main())
    except (SimulationError, OSError) + tuple(errors) as error:
        print(f"{tag}: failure: {error}")
        sys.exit(1)
