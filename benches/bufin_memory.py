#!/usr/bin/env python3
"""Memory at bufin"""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_run import BenchError, fail  # noqa: E402

BENCH = "bufin_memory"
DECKS = {"charge": "benches/bufin_memory.sp", "full": "benches/bufin_memory_full.sp"}
HALF_MODEL = "build/memory/cdac_half_charge.spice"
BITS = 8
FULL_CODE = (1 << BITS) - 1
LOAD_F = 10e-12

# Sequence of the block, in seconds from the start of an update
UPDATE_S = 10e-6
EDGE_S = 10e-9
GAP_S = 50e-9
RESET_ON_S = 1.0e-6
RESET_OFF_S = 2.0e-6
CLEAR_S = 1.05e-6
CODE_S = 2.4e-6
OFFSET_S = 2.1e-6
SAMPLE_S = 5e-6
DRIFT_FROM_S = 2.5e-6
END_GUARD_S = 20e-9
EARLY_S = 5e-9

# The errors are a few 1e-4 of the step, so the default reltol of 1e-3 moved them by up to
# 0.04 LSB; at 1e-4 Gear at 40 ns and trapezoidal at 20 ns agreed within 0.002 LSB. Trapezoidal
# at 40 ns stopped on "timestep too small" while the follower slewed.
SOLVER_OPTIONS = "method=gear reltol=1e-4"
STEP_S = 40e-9

# Cases: steps of both halves, each held for ten updates, then full-scale toggling and the
# code that falls while its switch still conducts
WARM_UP = 4
STEPS = [(0, 255), (255, 0), (0, 128), (128, 255), (255, 128), (128, 0)]
CASE_UPDATES = 10
HELD = 8
TOGGLE_UPDATES = 8
EARLY_HOLD = 4
EARLY_AFTER = 4

HALVES = ("A", "B")
DRIFT_NAMES = (("h", "l"), ("p", "q"))
MEASURE = re.compile(r"^\s*([a-z]\w*)\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)


def half_of(update):
    """Half A takes the even updates, half B the odd ones."""
    return HALVES[update % 2]


def step_start(index):
    return WARM_UP + index * CASE_UPDATES


TOGGLE_START = step_start(len(STEPS))
EARLY_START = TOGGLE_START + TOGGLE_UPDATES
EARLY_UPDATE = EARLY_START + EARLY_HOLD
UPDATES = EARLY_UPDATE + EARLY_AFTER


def schedule():
    """Code of each update, and the update whose code falls early (H1)."""
    codes = [0] * WARM_UP
    for _, new in STEPS:
        codes += [new] * CASE_UPDATES
    codes += [FULL_CODE if half_of(n) == "A" else 0 for n in range(TOGGLE_START, EARLY_START)]
    codes += [FULL_CODE] * EARLY_HOLD
    codes += [0 if half_of(n) == "A" else FULL_CODE for n in range(EARLY_UPDATE, UPDATES)]
    assert len(codes) == UPDATES
    return codes


def start(update):
    """Start of an update; update -1, before the first, loads the first codes."""
    return (update + 1) * UPDATE_S


# Sources

def initial_level(edges):
    """High at the start where the first edge falls."""
    return 1.0 if edges and not edges[0][1] else 0.0


def pulse_points(edges, initial):
    """PWL points of a logic source from (time, level) edges in time order."""
    points = [(0.0, initial)]
    level = initial
    for time, new in edges:
        if new == level:
            continue
        assert time > points[-1][0], f"edges at {time:g} s overlap"
        points += [(time, level), (time + EDGE_S, new)]
        level = new
    return points


def select_edges(half, vdd):
    """The half that updates second is connected before the first update, while its plate is held in
    reset, so that bufin has a path to VSS at the operating point."""
    edges = [(start(0), 0.0)] if half == HALVES[1] else []
    for n in range(UPDATES):
        if half_of(n) == half:
            edges += [(start(n) + GAP_S + EDGE_S, vdd), (start(n + 1), 0.0)]
    return edges


def reset_edges(half, vdd):
    """Resets, both high from the start.

    Floating top plates and bufin sent ngspice's operating point to source stepping, which leaves
    1 pS of gmin from every node to ground for the whole run: about 2 nA out of an extracted plate
    of some 700 nodes at code 255. With both plates in reset and one of them on bufin, every node
    has a path at the operating point.
    """
    edges = []
    for n in range(UPDATES):
        if half_of(n) == half:
            load = start(n - 1)
            edges += [(load + RESET_ON_S, vdd), (load + RESET_OFF_S, 0.0)]
    return edges


def bit_edges(half, bit, vdd, codes):
    """A bit clears after its reset rises and takes the new code after the reset falls; the
    early update's code clears before its switch opens."""
    edges = []
    for n in range(UPDATES):
        if half_of(n) != half:
            continue
        load = start(n - 1)
        clear = load - EARLY_S if n == EARLY_UPDATE else load + CLEAR_S
        edges += [(clear, 0.0), (load + CODE_S, vdd if codes[n] >> bit & 1 else 0.0)]
    return edges


def offset_edges(half, vdd):
    """Offset group of the charge model: low from the code's clearing, high once the reset switch
    is off."""
    edges = []
    for n in range(UPDATES):
        if half_of(n) == half:
            load = start(n - 1)
            edges += [(load + CLEAR_S, 0.0), (load + OFFSET_S, vdd)]
    return edges


# Deck

def deck_text(model="charge"):
    """The bench on the extracted halves (full), or on their capacitances with ideal drivers and
    reset (charge)."""
    codes = schedule()
    stop = start(UPDATES)
    lines = [
        f"bufin memory: generated by benches/bufin_memory.py --deck {model}",
        "",
        "* Drive supply",
        "VDD vdd 0 {vdd}",
        "",
        "* Drive selects, resets and codes" if model == "full" else "* Drive selects, resets and bottom plates",
    ]
    for half in HALVES:
        name = half.lower()
        select = select_edges(half, 1.0)
        lines.append(f"VSEL{half} sel{name} 0 " + symbolic(pulse_points(select, initial_level(select))))
        lines.append(f"VRST{half} rst{name} 0 " + symbolic(pulse_points(reset_edges(half, 1.0), 1.0)))
        for bit in range(BITS):
            points = pulse_points(bit_edges(half, bit, 1.0, codes), 0.0)
            lines.append(f"VD{half}{bit} d{name}{bit} 0 " + symbolic(points))
        if model == "charge":
            lines.append(f"VOFF{half} off{name} 0 " + symbolic(pulse_points(offset_edges(half, 1.0), 0.0)))
    lines += ["", "* Place halves, switches and buffer"]
    if model == "charge":
        lines.insert(1, f".include $ROOT/{HALF_MODEL}")
    for half in HALVES:
        name = half.lower()
        data = " ".join(f"d{name}{bit}" for bit in range(BITS))
        if model == "full":
            lines.append(f"X{half} top_{name} out {data} rst{name} vdd 0 cdac_half")
        else:
            lines.append(f"X{half} top_{name} out {data} off{name} rst{name} 0 cdac_half_charge")
    for half in HALVES:
        name = half.lower()
        lines.append(f"XS{half} top_{name} bufin sel{name} vdd 0 retime_sw")
    lines += [
        "XBUF bufin out out vdd vdd 0 buf_ab",
        f"CL out 0 {LOAD_F:.6g}",
        "",
        "* Run transient",
        f".options klu {SOLVER_OPTIONS}",
        f".tran {STEP_S:.6g} {stop:.9g}",
        "",
        "* Measure each update at its sampling point",
    ]
    for n in range(UPDATES):
        lines.append(f".meas tran o{n} find v(out) at={start(n) + SAMPLE_S:.9g}")
    lines += ["", "* Measure how far OUT moves from 2.5 us and from the sampling point in held updates"]
    for n in held_updates():
        end = start(n + 1) - END_GUARD_S
        for (high, low), begin in zip(DRIFT_NAMES, (DRIFT_FROM_S, SAMPLE_S)):
            lines.append(f".meas tran {high}{n} max v(out) from={start(n) + begin:.9g} to={end:.9g}")
            lines.append(f".meas tran {low}{n} min v(out) from={start(n) + begin:.9g} to={end:.9g}")
        lines.append(f".meas tran e{n} find v(out) at={end:.9g}")
    lines += ["", ".end", ""]
    return "\n".join(lines)


def symbolic(points, per_line=6):
    """PWL of a 0/1 source with its high level at {vdd}, a few points a line."""
    pairs = [f"{t:.9g} {'{vdd}' if v else 0}" for t, v in points]
    rows = [" ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def held_updates():
    """Updates of the step cases after the first two, where both halves hold the new code."""
    out = []
    for index in range(len(STEPS)):
        out += range(step_start(index) + 2, step_start(index) + CASE_UPDATES)
    return out


# Figures

def read_measures(path):
    """Every 'name = value' line of an ngspice log, by lower-case name.

    A run whose operating point needed source stepping fails, because ngspice then keeps gmin on
    every node for the whole transient, which drains the floating top plates.
    """
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        fail(path, f"cannot read the log: {error.strerror}")
    values = {}
    for number, line in enumerate(lines, 1):
        if "source stepping" in line.lower():
            fail(path, "the operating point needed source stepping, which leaves gmin on every node for the whole run", number)
        match = MEASURE.match(line)
        if not match:
            continue
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            fail(path, f"{match.group(1)}: unparsed value {match.group(2)!r}", number)
    return values


def value(values, path, name):
    if name not in values:
        fail(path, f"{name}: no such measure in the log")
    return values[name]


def figures(values, path):
    """Figures by name, in LSB of each half's own held codes 0 and 255; a name may repeat."""
    out = []
    sample = lambda n: value(values, path, f"o{n}")  # noqa: E731
    up, down = step_start(STEPS.index((0, FULL_CODE))), step_start(STEPS.index((FULL_CODE, 0)))

    # levels of the held codes
    held = {}
    for offset, half in enumerate(HALVES):
        low = sample(down + HELD + offset)
        high = sample(up + HELD + offset)
        lsb = (high - low) / FULL_CODE
        if not lsb > 0:
            fail(path, f"half {half}: held code 255 at {high:.6g} V is not above code 0 at {low:.6g} V")
        held[half] = (low, high, lsb)
        out.append((f"lsb_{half.lower()}_mv", 1e3 * lsb))
    out.append(("halves_offset_lsb", (held["B"][0] - held["A"][0]) / held["A"][2]))

    # first and second updates of each step against the same half nine updates on
    for index, (old, new) in enumerate(STEPS):
        first = step_start(index)
        for order, name in ((0, "first"), (1, "second")):
            n = first + order
            error = (sample(n) - sample(n + HELD)) / held[half_of(n)][2]
            out += [(f"{name}_{old}_{new}_lsb", error), ("error_lsb", error)]

    # full-scale toggling against the held codes' levels
    worst = {}
    for n in range(TOGGLE_START, EARLY_START):
        half = half_of(n)
        low, high, lsb = held[half]
        error = (sample(n) - (high if half == "A" else low)) / lsb
        out.append(("error_lsb", error))
        if abs(error) > abs(worst.get(half, 0.0)):
            worst[half] = error
        worst.setdefault(half, error)
    out += [(f"toggle_{half.lower()}_lsb", worst[half]) for half in HALVES]

    # movement after 2.5 us and after the sampling point in held updates
    for (high, low), name in zip(DRIFT_NAMES, ("drift_lsb", "late_drift_lsb")):
        drift = 0.0
        for n in held_updates():
            end = value(values, path, f"e{n}")
            reach = max(abs(value(values, path, f"{high}{n}") - end), abs(value(values, path, f"{low}{n}") - end))
            drift = max(drift, reach / held[half_of(n)][2])
        out.append((name, drift))

    # a code that falls while its switch conducts: the other half's next update and its own
    other, own = EARLY_UPDATE - 1, EARLY_UPDATE
    out.append(("early_other_lsb", (sample(other) - held[half_of(other)][1]) / held[half_of(other)][2]))
    out.append(("early_own_lsb", (sample(own) - held[half_of(own)][0]) / held[half_of(own)][2]))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Memory at bufin: the deck, or its figures from the run's log.")
    parser.add_argument("--deck", choices=sorted(DECKS), help="print the deck on the halves' capacitances (charge) or on the extracted halves (full)")
    parser.add_argument("--log", help="ngspice log (default: run.log in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if args.deck:
        sys.stdout.write(deck_text(args.deck))
        return 0
    try:
        log = args.log
        if log is None:
            if "SIGNOFF_DIR" not in os.environ:
                raise BenchError("environment: SIGNOFF_DIR is not set; run the bench through signoff or give --log")
            log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
        for name, number in figures(read_measures(log), log):
            print(f"{name} = {number:.6g}")
    except BenchError as error:
        print(f"{BENCH}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
