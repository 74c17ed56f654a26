"""ngspice runs of the command benches"""

import os
import subprocess
import sys


class BenchError(Exception):
    """A failure that stops the bench, with the file, line and key where there is one."""


def fail(path, message, line=None):
    where = f"{path}:{line}" if line is not None else f"{path}"
    raise BenchError(f"{where}: {message}")


def progress(bench, message):
    print(f"{bench}: {message}", file=sys.stderr)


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


def run_ngspice(bench, deck, log, step=None):
    """Runs a deck in its own folder. An exit code, an error line or an abort fails, named by its step."""
    progress(bench, f"running ngspice on {deck}")
    prefix = f"{step}: " if step else ""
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
            fail(log, f"{prefix}ngspice exited with {result.returncode}: {reason[1]}", reason[0])
        fail(log, f"{prefix}ngspice exited with {result.returncode}")
    if reason:
        fail(log, f"{prefix}{reason[1]}", reason[0])

    # A point that only the transient fallback found may sit a few uV off, so it is named.
    count = fallbacks(log)
    if count:
        progress(bench, f"{log}: {count} operating points found only by the transient fallback")
