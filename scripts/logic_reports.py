import json
import math
import re
import subprocess
from collections import deque
from pathlib import Path

import numpy as np

import loop_post

ELEMENTS = 30
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ReportError(Exception):
    pass


def read_figures(text, names, source="output"):
    """Figures printed as 'name = number'; each name must appear once and parse."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ReportError(f"{source}: {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"{source}: {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise ReportError(f"{source}: {name} is not finite: {value!r}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ReportError(f"{source}: no {', '.join(missing)}")
    return found


# rotation reference

def thermometer(level):
    return [1] * level + [0] * (ELEMENTS - level)


def every_code_every_pointer():
    """Codes 0 to 30 at pointers 0 to 29 in one run from pointer 0.

    At each pointer the run takes code 0, then 30, then the largest code not yet used there, which
    visits all 930 pairs without a reset.
    """
    preference = [0, ELEMENTS] + list(range(ELEMENTS - 1, 0, -1))
    visited = set()
    pointer = 0
    codes = []
    while True:
        free = [code for code in preference if (pointer, code) not in visited]
        if not free:
            return codes
        visited.add((pointer, free[0]))
        codes.append(free[0])
        pointer = (pointer + free[0]) % ELEMENTS


class Rotation:
    """Elements in the order in which comparators 1 to 30 select them."""

    def __init__(self):
        self.order = deque(range(ELEMENTS))

    def select(self, word):
        elements = [None] * ELEMENTS
        for comparator, bit in enumerate(word):
            elements[self.order[comparator]] = bit
        return elements

    def advance(self, word):
        self.order.rotate(-sum(word))


# ngspice tables

def read_table(path):
    """A wrdata file written with wr_vecnames and wr_singlescale, read as the loop bench's record is."""
    try:
        record = loop_post.read_record(path)
    except loop_post.RecordError as error:
        raise ReportError(str(error)) from error
    return {name.lower(): values for name, values in record.items()}


def logic_level(volts, supply):
    """1 above 90% of the supply, 0 below 10%, None between."""
    if volts > 0.9 * supply:
        return 1
    if volts < 0.1 * supply:
        return 0
    return None


def bits_at(table, names, instant, supply, tolerance=1e-12):
    time = table["time"]
    index = int(np.argmin(np.abs(time - instant)))
    if abs(time[index] - instant) > tolerance:
        raise ReportError(f"no sample at {instant:.4g} s")
    bits = []
    for name in names:
        if name not in table:
            raise ReportError(f"column {name} is missing")
        bits.append(logic_level(table[name][index], supply))
    return bits


def check_cosim(table, words, schedule, supply):
    """Compares the bridges' outputs with the reference, cycle by cycle.

    schedule gives for each word the instants of the S reads (after P2D rises, while it is high) and of
    the CODE read once it has settled. Returns (checks, failures, messages).
    """
    s_names = [f"s{element}" for element in range(1, ELEMENTS + 1)]
    sb_names = [f"sb{element}" for element in range(1, ELEMENTS + 1)]
    code_names = [f"code{bit}" for bit in range(5)]
    rotation = Rotation()
    checks = failures = 0
    messages = []

    def check(what, cycle, actual, expected):
        nonlocal checks, failures
        checks += 1
        if actual != expected:
            failures += 1
            if len(messages) < 20:
                messages.append(f"fail: {what} in cycle {cycle}: {actual}, expected {expected}")

    for cycle, (word, (selected_at, held_at, code_at)) in enumerate(zip(words, schedule)):
        expected = rotation.select(word)
        inverted = [1 - bit for bit in expected]
        selected = bits_at(table, s_names, selected_at, supply)
        check("S", cycle, selected, expected)
        check("SB", cycle, bits_at(table, sb_names, selected_at, supply), inverted)
        check("level", cycle, sum(bit == 1 for bit in selected), sum(word))
        check("S held", cycle, bits_at(table, s_names, held_at, supply), expected)
        check("SB held", cycle, bits_at(table, sb_names, held_at, supply), inverted)
        code = bits_at(table, code_names, code_at, supply)
        value = None if None in code else sum(bit << index for index, bit in enumerate(code))
        check("CODE", cycle, value, sum(word))
        rotation.advance(word)
    return checks, failures, messages


# OpenROAD flow reports

def metric(path, key):
    path = Path(path)
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"cannot read {path}: {error}") from error
    if key not in metrics:
        raise ReportError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {key} is not a number: {value!r}")
    return value


def run(command, folder, log):
    """Runs a tool in folder with its output in log; a failed run is a ReportError."""
    with open(folder / log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = (folder / log).read_text()
    if result.returncode != 0:
        raise ReportError(f"{command[0]} exited with {result.returncode}:\n{text[-2000:]}")
    return text
