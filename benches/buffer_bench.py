"""Buffer bench helpers"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_run import BenchError, aborted, fail, fallbacks, first_error, progress, run_ngspice  # noqa: E402,F401

LSB_V = 9.04e-3
LOAD_F = 10e-12
PORTS = "INP INM OUT VDD VDDR VSS"


def figure(name, value):
    print(f"{name} = {value:.8g}")


def input_range(vdd):
    """Low and top end of the input range: VDD/2 plus and minus 0.353 VDD and two LSB."""
    half_span = 0.353 * vdd + 2 * LSB_V
    return vdd / 2 - half_span, vdd / 2 + half_span


# Environment

def environment(bench):
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_SEED", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    values = {}
    for name in names:
        if name not in os.environ:
            raise BenchError(f"environment: {name} is not set; run {bench} through signoff")
        values[name] = os.environ[name]
    try:
        values["SIGNOFF_VDD"] = float(values["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"environment: SIGNOFF_VDD: unparsed value {values['SIGNOFF_VDD']!r}") from None
    if not values["SIGNOFF_VDD"] > 0:
        raise BenchError(f"environment: SIGNOFF_VDD: {values['SIGNOFF_VDD']:g} V is not a supply")
    return values


# ngspice

# The transient op stays off, so a failed operating point ends the run after the Newton
# iterations (itl1, itl2), dynamic gmin stepping and source stepping. With it on, the op of a
# broken loop ran for more than ten minutes at slow.
ITERATION_OPTIONS = "itl1=100 itl2=50"
TRANSIENT_OP_OFF = "optran 1 1 1 0 10u 0"


def control_lines(table, vectors, raw=None):
    """Control block that runs the deck's analysis and writes the vectors to a table, and every
    vector to an ASCII raw file where one is named."""
    saves = ["set filetype=ascii", f"write {raw}"] if raw else []
    return [
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        *saves,
        f"wrdata {table} {' '.join(vectors)}",
        ".endc",
    ]


# Tables written by wrdata

def read_table(path, names):
    """Columns of a wrdata table by vector name; a complex vector gives (real, imaginary) pairs."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        fail(path, f"cannot read the table: {error.strerror}")
    if not lines:
        fail(path, "empty table")

    # map each name to its one column or its two
    header = lines[0].split()
    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(name.lower(), []).append(index)
    for name in names:
        if name.lower() not in columns:
            fail(path, f"{name}: no such column", 1)
        if len(columns[name.lower()]) > 2:
            fail(path, f"{name}: {len(columns[name.lower()])} columns", 1)

    # read every row, each with exactly the header's fields
    values = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            fail(path, f"{len(fields)} fields, the header has {len(header)}", number)
        for name in names:
            parts = []
            for index in columns[name.lower()]:
                try:
                    parts.append(float(fields[index]))
                except ValueError:
                    fail(path, f"{name}: unparsed value {fields[index]!r}", number)
            if any(part != part for part in parts):
                fail(path, f"{name}: not a number", number)
            values[name].append(complex(*parts) if len(parts) == 2 else parts[0])
    if not values[names[0]]:
        fail(path, "no rows")
    return values


# Raw files and node sets

def read_raw(path):
    """Names, types and points of an ASCII raw file with real values, as ngspice writes it."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        fail(path, f"cannot read the raw file: {error.strerror}")

    # read the header up to the variables
    header = {}
    number = 0
    while number < len(lines) and lines[number] != "Variables:":
        key, colon, value = lines[number].partition(":")
        if not colon:
            fail(path, f"{lines[number][:40]!r}: not a header line", number + 1)
        header[key.strip()] = value.strip()
        number += 1
    if number == len(lines):
        fail(path, "Variables: no such line")
    if header.get("Flags") != "real":
        fail(path, f"Flags: {header.get('Flags')!r}, not real")
    counts = {}
    for key in ("No. Variables", "No. Points"):
        try:
            counts[key] = int(header[key])
        except KeyError:
            fail(path, f"{key}: no such line")
        except ValueError:
            fail(path, f"{key}: unparsed count {header[key]!r}")
        if counts[key] < 1:
            fail(path, f"{key}: {counts[key]}, no data")

    # list the variables in order
    names, types = [], []
    for index in range(counts["No. Variables"]):
        number += 1
        fields = lines[number].split() if number < len(lines) else []
        if len(fields) != 3 or fields[0] != str(index):
            fail(path, f"variable {index}: {' '.join(fields)!r} is not 'index name type'", number + 1)
        names.append(fields[1].lower())
        types.append(fields[2])
    number += 1
    if number >= len(lines) or lines[number] != "Values:":
        fail(path, "Values: no such line after the variables", number + 1)

    # read each point: its index, then one value for each variable
    tokens = [(word, line) for line, text in enumerate(lines[number + 1:], number + 2) for word in text.split()]
    width = len(names) + 1
    if len(tokens) != width * counts["No. Points"]:
        points = len(tokens) // width
        where = tokens[-1][1] if tokens else number + 1
        fail(path, f"{len(tokens)} values hold {points} whole points, the header declares {counts['No. Points']}", where)
    points = []
    for start in range(0, len(tokens), width):
        index, line = tokens[start]
        if index != str(start // width):
            fail(path, f"point {start // width}: index {index!r}", line)
        values = []
        for name, (word, line) in zip(names, tokens[start + 1:start + width]):
            try:
                value = float(word)
            except ValueError:
                fail(path, f"{name}: unparsed value {word!r}", line)
            if not math.isfinite(value):
                fail(path, f"{name}: not a finite number", line)
            values.append(value)
        points.append(values)
    return names, types, points


def node_voltages(path, levels, tolerance):
    """Voltage of every circuit node at each level of the swept source, from a DC sweep's raw file.

    The sweep's own scale and the inner nodes of compact models (names with '#') are left out."""
    names, types, points = read_raw(path)
    if types[0] != "voltage":
        fail(path, f"{names[0]}: the scale is a {types[0]}, not the swept voltage")
    nodes = [index for index in range(1, len(names)) if types[index] == "voltage" and "#" not in names[index]]
    if not nodes:
        fail(path, "no node voltages")
    found = []
    for level in levels:
        nearest = min(points, key=lambda point: abs(point[0] - level))
        if abs(nearest[0] - level) > tolerance:
            fail(path, f"{names[0]}: no point within {tolerance:g} V of {level:.12g} V")
        found.append({node_name(names[index]): nearest[index] for index in nodes})
    return found


def node_name(vector):
    """Node of a voltage vector: v(xdut.cp) gives xdut.cp."""
    if vector.startswith("v(") and vector.endswith(")"):
        return vector[2:-1]
    return vector


def nodeset_lines(voltages):
    return [f".nodeset v({node})={value:.12g}" for node, value in voltages.items()]
