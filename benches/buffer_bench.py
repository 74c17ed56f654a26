"""Buffer bench helpers"""

import os
import subprocess
import sys

LSB_V = 9.04e-3
LOAD_F = 10e-12
PORTS = "INP INM OUT VDD VDDR VSS"


class BenchError(Exception):
    """A failure that stops the bench, with the file, line and key where there is one."""


def fail(path, message, line=None):
    where = f"{path}:{line}" if line is not None else f"{path}"
    raise BenchError(f"{where}: {message}")


def progress(bench, message):
    print(f"{bench}: {message}", file=sys.stderr)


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

def control_lines(table, vectors):
    """Control block that runs the deck's analysis and writes the vectors to a table."""
    return [
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {table} {' '.join(vectors)}",
        ".endc",
    ]


def aborted(line):
    return "Timestep too small" in line or "simulation(s) aborted" in line


def first_error(log):
    """Line number and text of the first error or abort in an ngspice log, or None."""
    with open(log, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            if line.lstrip().lower().startswith("error") or aborted(line):
                return number, line.strip()
    return None


def fallbacks(log):
    """Operating points that only the transient fallback found."""
    with open(log, errors="replace") as handle:
        return sum("Transient op finished" in line for line in handle)


def run_ngspice(bench, deck, log):
    """Runs a deck in its own folder; an exit code, an error line or an abort fails."""
    progress(bench, f"running ngspice on {deck}")
    with open(log, "w") as out:
        try:
            result = subprocess.run(
                ["ngspice", "-b", os.path.basename(deck)],
                cwd=os.path.dirname(os.path.abspath(deck)),
                stdout=out,
                stderr=subprocess.STDOUT,
            )
        except OSError as error:
            fail(deck, f"ngspice did not start: {error}")
    reason = first_error(log)
    if result.returncode != 0:
        if reason:
            fail(log, f"ngspice exited with {result.returncode}: {reason[1]}", reason[0])
        fail(log, f"ngspice exited with {result.returncode}")
    if reason:
        fail(log, reason[1], reason[0])

    # A point that only the transient fallback found may sit a few uV off, so it is named.
    count = fallbacks(log)
    if count:
        progress(bench, f"{log}: {count} operating points found only by the transient fallback")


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
