#!/usr/bin/env python3
"""kultank counter: the self-checking testbench and reset test in Icarus."""

import os
import re
import resource
import subprocess
import sys

TOP = "counter_tb"
SOURCES = ["benches/counter_tb.sv", "benches/oscillator.sv", "rtl/freq_counter.sv"]
RTL = "rtl/freq_counter.sv"

CASE = re.compile(r"case (\w+): (PASS|FAIL)(?: (.*))?$")
FIELD = re.compile(r'(\w+)=("[^"]*"|\S+)')
SUMMARY = re.compile(rf"{TOP}: (\d+) cases, (\d+) failed$")


class BenchError(RuntimeError):
    pass


def initial_values(text):
    """Lines of SystemVerilog that give a variable a value at time zero."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    found = []
    for line in text.splitlines():
        code = line.split("//")[0].strip()
        if re.search(r"\binitial\b", code) or re.match(r"(logic|reg|bit|int|integer)\b[^;=]*=", code):
            found.append(code)
    return found


def figures(log):
    """failures, count_error and reset_unknowns from the testbench's log."""
    cases = {}
    failed = 0
    summary = None
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("case "):
            match = CASE.match(line)
            if not match:
                raise BenchError(f"unreadable case line: {line}")
            name, verdict, rest = match.groups()
            if name in cases:
                raise BenchError(f"case {name} printed twice")
            fields = dict(FIELD.findall(rest or ""))
            cases[name] = fields
            failed += verdict == "FAIL"
        elif SUMMARY.match(line):
            if summary is not None:
                raise BenchError("two summary lines")
            summary = tuple(int(number) for number in SUMMARY.match(line).groups())

    if summary is None:
        raise BenchError("the testbench ended without its summary line")
    if summary != (len(cases), failed):
        raise BenchError(f"the summary says {summary[0]} cases and {summary[1]} failed, "
                         f"but {len(cases)} cases and {failed} failures were printed")

    errors = []
    unknowns = 0
    for name, fields in cases.items():
        if "unknown" in fields:
            if not fields["unknown"].isdigit():
                raise BenchError(f"case {name}: unreadable unknown={fields['unknown']}")
            unknowns += int(fields["unknown"])
        if fields.get("exact", "none") == "none":
            continue
        if not re.fullmatch(r"\d+", fields.get("count", "")):
            raise BenchError(f"case {name}: COUNT reads {fields.get('count')}, so its error cannot be taken")
        try:
            exact = float(fields["exact"])
        except ValueError:
            raise BenchError(f"case {name}: unreadable exact={fields['exact']}") from None
        errors.append(abs(int(fields["count"]) - exact))
    if not errors:
        raise BenchError("no case has an exact count")
    return failed, max(errors), unknowns


def run(command, log):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        print(text, end="")
        raise BenchError(f"{command[0]} failed with status {result.returncode}, see {log}")
    return text


def main():
    root = os.getcwd()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")

    with open(os.path.join(root, RTL)) as handle:
        preset = initial_values(handle.read())
    os.chdir(folder)

    sources = [os.path.join(root, source) for source in SOURCES]
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", TOP, "-o", f"{TOP}.vvp", *sources], "compile.log")
    log = run(["vvp", "-n", f"{TOP}.vvp"], f"{TOP}.log")
    print(log, end="")
    print(f"counter: Icarus took {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f} s of CPU")

    failures, count_error, unknowns = figures(log)

    # A value given at time zero would hide a flop that reset misses
    for line in preset:
        print(f"counter: {RTL} sets a value at time zero: {line}")
    failures += len(preset)

    print(f"failures = {failures}")
    print(f"count_error = {count_error:.3f}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"counter: failure: {error}")
        sys.exit(1)
