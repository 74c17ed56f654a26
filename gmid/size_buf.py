#!/usr/bin/env python3
"""Buffer sizing from the gm/ID tables"""

import argparse
import collections
import math
import os
import shlex
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import check_theory  # noqa: E402
import tables  # noqa: E402

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
SCRIPT = "gmid/size_buf.py"


class SizingError(Exception):
    """A needs file, table or choice that stops the sizing, with its file, line and key."""


def fail(path, key, message, line=None):
    where = f"{path}:{line}" if line is not None else f"{path}"
    raise SizingError(f"{where}: {key}: {message}")


# Needs

Need = collections.namedtuple("Need", "unit scale about")

NEEDS = {
    "load": Need("pF", 1e-12, "capacitance on OUT"),
    "iref": Need("uA", 1e-6, "reference branch current at tt"),
    "ugb": Need("MHz", 1e6, "unity-gain bandwidth at slow"),
    "slew": Need("V/us", 1e6, "slew rate at slow"),
    "quiescent": Need("uA", 1e-6, "VDD current at tt"),
    "reference": Need("uA", 1e-6, "VDDR current at tt"),
    "gain": Need("dB", 1.0, "open-loop gain at fast"),
    "cin": Need("fF", 1e-15, "input capacitance at INP at fast"),
}


def read_needs(path):
    """Every need in SI units, with the line that gave it."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except FileNotFoundError:
        fail(path, "needs", "the needs file does not exist")
    except (OSError, UnicodeDecodeError) as error:
        fail(path, "needs", f"cannot read the needs file: {error}")

    values = {}
    lines = {}
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        key = words[0]

        # key, value and unit
        if key not in NEEDS:
            fail(path, key, f"unknown need; give {', '.join(NEEDS)}", number)
        if key in lines:
            fail(path, key, f"repeated need; first given on line {lines[key]}", number)
        need = NEEDS[key]
        if len(words) != 3:
            fail(path, key, f"takes a value and the unit {need.unit}, got {len(words) - 1} words", number)
        value = tables.parse_number(words[1])
        if value is None:
            fail(path, key, f"'{words[1]}' is not a number", number)
        if value <= 0:
            fail(path, key, f"{words[1]} {need.unit} must be above zero", number)
        if words[2] != need.unit:
            fail(path, key, f"unit '{words[2]}', expected {need.unit}", number)
        values[key] = value * need.scale
        lines[key] = number

    # every need given
    for key in NEEDS:
        if key not in values:
            fail(path, key, f"missing ({NEEDS[key].about}); the needs file gives {', '.join(NEEDS)}")
    return values, lines


# Design

# Kit sheet resistance of rppd in ohm/sq at each corner (res_typ, res_wcs, res_bcs) and the
# resistance of each contact head in ohm um.
RPPD_SHEET = {"tt": 260.0, "slow": 286.0, "fast": 234.0}
RPPD_HEAD = 35.0
SEGMENT_W_UM = 0.5
SEGMENT_L_UM = 49.0
MAX_SEGMENTS = 64

# beta-multiplier: MR2 has K fingers of the MR1 unit, W = 1 um and L = 4 um
MULTIPLIER_K = 8
REFERENCE_L_UM = 4.0
REFERENCE_FINGERS = 2

# input pairs: w and l of one finger in um, and the finger count
Pair = collections.namedtuple("Pair", "label w_um l_um fingers")
PAIRS = {
    NMOS: Pair("N", 6.0, 1.0, 1),
    PMOS: Pair("P", 6.0, 0.5, 2),
}
MIRROR_L_UM = 2.0

# MDNC and MDNC2 are stacked on MDN with twice its fingers. The upper one keeps the drain of
# each NMOS below about 2 V at the top of the range, where impact ionisation had set the
# output conductance with a single cascode.
CASCODES = 2

# Boost loop gain is 16/8 * 1/2 = 1.0 as drawn, so a full slew is held by MLIM; at 9/5 * 1/2 a
# held falling slew at slow measured 0.84 to 0.85 (2.0 uA of boost on 2.37 uA in the down
# diode). The estimate keeps 0.7 as its margin.
BOOST_GAIN = 0.7
UGB_MARGIN = 1.2

OUTPUT_RANGE = range(4, 11)
TAIL_RANGE = range(6, 31)

# Both currents are calibrated to the committed sizes measured in ngspice at tt (mtail 14, B 6,
# 40 segments): 3.58 uA on VDD in the N region and 0.284 uA on VDDR. The weak-inversion
# I_ref runs low because MR1 sits in moderate inversion.
HAND = {"mtail": 14, "output": 6, "segments": 40}
MEASURED_QUIESCENT = 3.58e-6
MEASURED_REFERENCE = 0.284e-6


def thermal_voltage(temp_c):
    return check_theory.BOLTZMANN * (temp_c + 273.15) / check_theory.CHARGE


def slope_factor(corner, folder):
    """n of the reference NMOS at its length, from the subthreshold slope of the two tables around it."""
    below = max(length for length in tables.LENGTHS_UM if length <= REFERENCE_L_UM)
    above = min(length for length in tables.LENGTHS_UM if length >= REFERENCE_L_UM)
    low = check_theory.check_table(tables.load_for(NMOS, corner, below, folder))
    high = check_theory.check_table(tables.load_for(NMOS, corner, above, folder))
    if below == above:
        return low.n, low.table.meta["temp"]
    fraction = math.log(REFERENCE_L_UM / below) / math.log(above / below)
    return low.n + fraction * (high.n - low.n), low.table.meta["temp"]


def segment_ohm(corner):
    return RPPD_SHEET[corner] * SEGMENT_L_UM / SEGMENT_W_UM + 2 * RPPD_HEAD / SEGMENT_W_UM


class Reference:
    """Weak-inversion current of the beta-multiplier at each corner, per ohm of RREF."""

    def __init__(self, folder):
        self.volts = {}
        self.slope = {}
        for corner in tables.CORNERS:
            n, temp = slope_factor(corner, folder)
            self.slope[corner] = n
            self.volts[corner] = n * thermal_voltage(temp) * math.log(MULTIPLIER_K)

    def current(self, corner, segments):
        return self.volts[corner] / (segments * segment_ohm(corner))

    def segments_for(self, current):
        return round(self.volts["tt"] / (current * segment_ohm("tt")))


Estimate = collections.namedtuple("Estimate", "ugb slew quiescent reference fast gain cin pairs")


def worst(values):
    """Key of the smallest value, the first one on a tie."""
    return min(values, key=lambda key: values[key])


def pair_width(device):
    return PAIRS[device].w_um * PAIRS[device].fingers


def pair_density(device, tail):
    return tail / 2 / pair_width(device)


def estimate(reference, segments, mtail, output, load, folder):
    """Every figure of one choice of mtail and B, from the tables."""
    def look(device, corner, l_um, key, id_w):
        return tables.lookup(device, corner, l_um, key, folder=folder, id_w=id_w)

    tail = {corner: mtail / 2 * reference.current(corner, segments) for corner in tables.CORNERS}

    # bandwidth of the weaker pair at slow
    gm = {
        device: look(device, "slow", pair.l_um, "gm_id", pair_density(device, tail["slow"])) * tail["slow"] / 2
        for device, pair in PAIRS.items()
    }
    ugb = output * gm[worst(gm)] / (2 * math.pi * load)

    # slew at slow with the boosted tail
    slew = output * tail["slow"] / (1 - BOOST_GAIN) / load

    # currents at tt and their rise at fast
    quiescent = quiescent_formula(tail["tt"], output) * quiescent_scale(reference)
    vddr = reference_formula(reference.current("tt", segments)) * reference_scale(reference)
    rise = reference.current("fast", segments) / reference.current("tt", segments)

    # gain of the weaker pair at fast into the output fingers
    density = {device: pair_density(device, tail["fast"]) for device in PAIRS}
    gm_id = {device: look(device, "fast", pair.l_um, "gm_id", density[device]) for device, pair in PAIRS.items()}
    finger = tail["fast"] / 4
    early = {
        device: look(device, "fast", MIRROR_L_UM, "gm_gds", finger) / look(device, "fast", MIRROR_L_UM, "gm_id", finger)
        for device in PAIRS
    }

    # each cascode finger carries half of an MDN finger
    cascode = look(NMOS, "fast", MIRROR_L_UM, "gm_gds", finger / 2) ** CASCODES
    gain = gm_id[worst(gm_id)] / (1 / (early[NMOS] * cascode) + 1 / early[PMOS])

    # gate capacitance of both input devices at fast
    cin = sum(
        look(device, "fast", pair.l_um, "cgg_w", density[device]) * pair_width(device) * 1e-15
        for device, pair in PAIRS.items()
    )
    return Estimate(ugb, slew, quiescent, vddr, (quiescent * rise, vddr * rise), 20 * math.log10(gain), cin,
                    (PAIRS[worst(gm)].label, PAIRS[worst(gm_id)].label))


def quiescent_formula(tail, output):
    """VDD current in the N region: the tail twice, the cross branch, the output and the rectifier."""
    return tail * (2 + 0.5 + output / 2 + 2 / 4)


def reference_formula(current):
    """VDDR current: MR3 and MR4, then MC1, MV5 and MV1 at half a branch each."""
    return current * (2 + 3 * 0.5)


def quiescent_scale(reference):
    tail = HAND["mtail"] / 2 * reference.current("tt", HAND["segments"])
    return MEASURED_QUIESCENT / quiescent_formula(tail, HAND["output"])


def reference_scale(reference):
    return MEASURED_REFERENCE / reference_formula(reference.current("tt", HAND["segments"]))


# Checks

Check = collections.namedtuple("Check", "key estimate limit passes text")


def checks(figures, needs):
    """Each estimate against its need."""
    mhz, v_us, ua, ff = 1e6, 1e6, 1e-6, 1e-15
    ugb_limit = needs["ugb"] * UGB_MARGIN
    return [
        Check("ugb", figures.ugb, ugb_limit, figures.ugb >= ugb_limit,
              f"UGB at slow {figures.ugb / mhz:.5g} MHz ({figures.pairs[0]} pair), "
              f"need {needs['ugb'] / mhz:g} MHz with {UGB_MARGIN - 1:.0%} margin, so at least {ugb_limit / mhz:.5g} MHz"),
        Check("slew", figures.slew, needs["slew"], figures.slew >= needs["slew"],
              f"slew at slow {figures.slew / v_us:.5g} V/us with boost gain {BOOST_GAIN:g}, "
              f"need at least {needs['slew'] / v_us:g} V/us"),
        Check("quiescent", figures.quiescent, needs["quiescent"], figures.quiescent <= needs["quiescent"],
              f"VDD current at tt {figures.quiescent / ua:.5g} uA, need at most {needs['quiescent'] / ua:g} uA"),
        Check("reference", figures.reference, needs["reference"], figures.reference <= needs["reference"],
              f"VDDR current at tt {figures.reference / ua:.5g} uA, need at most {needs['reference'] / ua:g} uA"),
        Check("gain", figures.gain, needs["gain"], figures.gain >= needs["gain"],
              f"open-loop gain at fast {figures.gain:.5g} dB ({figures.pairs[1]} pair), "
              f"need at least {needs['gain']:g} dB"),
        Check("cin", figures.cin, needs["cin"], figures.cin <= needs["cin"],
              f"Cgg of both input devices at fast {figures.cin / ff:.5g} fF, need at most {needs['cin'] / ff:g} fF"),
    ]


def better(key, first, second):
    """True when the first estimate of a need is the better one."""
    if key in ("quiescent", "reference", "cin"):
        return first < second
    return first > second


def best(results, index):
    """Candidate with the best estimate of one need, the first one on a tie."""
    key = results[0][1][index].key
    chosen = results[0]
    for candidate in results[1:]:
        if better(key, candidate[1][index].estimate, chosen[1][index].estimate):
            chosen = candidate
    return chosen


def meeting(results, indices):
    return [(choice, result) for choice, result in results if all(result[index].passes for index in indices)]


def choose(candidates, needs):
    """The first candidate that meets every need, else the reasons that none does.

    A reason is a need with its best estimate and the choice that gives it: first each need
    that no choice meets, then each need whose reach over the choices meeting every other need
    falls short, with the best of each need that then trades against it.
    """
    results = [(choice, checks(figures, needs)) for choice, figures in candidates]
    for choice, result in results:
        if all(check.passes for check in result):
            return choice, result, []
    every = range(len(results[0][1]))

    # needs that no choice meets
    reasons = []
    alone = [index for index in every if not meeting(results, [index])]
    for index in alone:
        choice, result = best(results, index)
        reasons.append(("out of reach of every choice", choice, result[index]))
    rest = [index for index in every if index not in alone]

    # reach of each need over the choices that meet the others
    named = []
    for index in rest:
        others = meeting(results, [other for other in rest if other != index])
        if others and not meeting(others, [index]):
            named.append(index)
            choice, result = best(others, index)
            reasons.append(("out of reach", choice, result[index]))
    for index in named:
        within = meeting(results, [index])
        for other in rest:
            if other not in named and not meeting(within, [other]):
                choice, result = best(within, other)
                reasons.append((f"with {result[index].key} met, out of reach", choice, result[other]))
    if named or not rest or meeting(results, rest):
        return None, None, reasons

    # needs that clash in larger groups
    fewest = min(results, key=lambda item: sum(not item[1][index].passes for index in rest))
    for index in rest:
        if not fewest[1][index].passes:
            reasons.append(("clashes with the other needs", fewest[0], fewest[1][index]))
    return None, None, reasons


# Size file

NPAIR = PAIRS[NMOS]
PPAIR = PAIRS[PMOS]

# group label, then each device: name, type, w and l in um, and its count, where a word names
# the chosen value
GROUPS = [
    ("amplifier: tail, boost and its limit", [
        ("MTP", "pmos", 1.0, 4.0, "mtail"),
        ("MLIM", "pmos", 4.0, 0.5, 10),
        ("MBST1", "pmos", 1.0, 2.0, 16),
        ("MBST2", "pmos", 1.0, 2.0, 16),
    ]),
    ("input pairs and the switch that hands the tail to the N pair", [
        ("M1P", "pmos", PPAIR.w_um, PPAIR.l_um, PPAIR.fingers),
        ("M2P", "pmos", PPAIR.w_um, PPAIR.l_um, PPAIR.fingers),
        ("MSW", "pmos", PPAIR.w_um, PPAIR.l_um, PPAIR.fingers),
        ("MSWD", "nmos", 2.0, 2.0, 1),
        ("MTN", "nmos", 2.0, 2.0, 1),
        ("M1N", "nmos", NPAIR.w_um, NPAIR.l_um, NPAIR.fingers),
        ("M2N", "nmos", NPAIR.w_um, NPAIR.l_um, NPAIR.fingers),
    ]),
    ("mirrors", [
        ("DPA", "pmos", 1.0, MIRROR_L_UM, 2),
        ("DPB", "pmos", 2.0, 4.0, 2),
        ("MPBC", "pmos", 2.0, 4.0, 2),
        ("MUP", "pmos", 1.0, MIRROR_L_UM, "output"),
        ("DNA", "nmos", 1.0, MIRROR_L_UM, 2),
        ("DNAC", "nmos", 1.0, MIRROR_L_UM, 2),
        ("DNB", "nmos", 2.0, 4.0, 2),
        ("DNBC", "nmos", 1.0, MIRROR_L_UM, 2),
        ("MNBC", "nmos", 2.0, 4.0, 2),
        ("MNBCC", "nmos", 1.0, MIRROR_L_UM, 2),
        ("MDN", "nmos", 1.0, MIRROR_L_UM, "output"),
        ("MDNC", "nmos", 1.0, MIRROR_L_UM, "cascode"),
        ("MDNC2", "nmos", 1.0, MIRROR_L_UM, "cascode"),
    ]),
    ("rectifier", [
        ("MRX1", "pmos", 1.0, MIRROR_L_UM, 1),
        ("MRY2", "pmos", 1.0, MIRROR_L_UM, 1),
        ("MRX2", "nmos", 1.0, MIRROR_L_UM, 1),
        ("MRX2C", "nmos", 1.0, MIRROR_L_UM, 1),
        ("MRY1", "nmos", 1.0, MIRROR_L_UM, 1),
        ("MRY1C", "nmos", 1.0, MIRROR_L_UM, 1),
        ("DRX", "nmos", 1.0, MIRROR_L_UM, 1),
        ("MRXY", "nmos", 1.0, MIRROR_L_UM, 1),
        ("DRY", "pmos", 1.0, MIRROR_L_UM, 8),
        ("DRZ", "pmos", 1.0, MIRROR_L_UM, 8),
    ]),
    ("reference on VDDR", [
        ("MR1", "nmos", 1.0, REFERENCE_L_UM, 1),
        ("MR2", "nmos", 1.0, REFERENCE_L_UM, MULTIPLIER_K),
        ("MR3", "pmos", 1.0, REFERENCE_L_UM, REFERENCE_FINGERS),
        ("MR4", "pmos", 1.0, REFERENCE_L_UM, REFERENCE_FINGERS),
        ("RREF", "rppd", SEGMENT_W_UM, SEGMENT_L_UM, "segments"),
        ("MS1", "pmos", 4.0, 1.0, 1),
        ("MS2", "nmos", 0.3, 1.0, 1),
        ("MS3", "nmos", 1.0, 4.0, 1),
        ("MC1", "pmos", 1.0, 4.0, 1),
        ("MC2", "nmos", 0.3, 30.0, 1),
        ("MV1", "pmos", 1.0, 4.0, 1),
        ("MV2", "pmos", 1.0, 4.0, 1),
        ("MV3", "nmos", 1.0, 4.0, 1),
        ("MV4", "nmos", 1.0, 4.0, 1),
        ("MV5", "pmos", 1.0, 4.0, 1),
    ]),
]


def size_text(command, mtail, output, segments):
    chosen = {"mtail": mtail, "output": 2 * output, "cascode": 4 * output, "segments": segments}
    lines = [
        f"# generated by {command}",
        "# device type w_um l_um n",
        "# n counts parallel fingers of a MOS device and series segments of a resistor.",
    ]
    for label, devices in GROUPS:
        lines.append(f"# {label}")
        for name, kind, w, l, count in devices:
            count = chosen[count] if isinstance(count, str) else count
            lines.append(f"{name:<6}{kind} {w:.1f} {l:.1f} {count}")
    return "\n".join(lines) + "\n"


def write(path, text):
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    partial = path + ".partial"
    with open(partial, "w", encoding="utf-8") as handle:
        handle.write(text)
    os.replace(partial, path)


# Run

def report(message):
    print(f"sizing: {message}", flush=True)


def size(needs_path, folder):
    """The chosen sizes and their checks; a need out of reach fails with its reach."""
    needs, lines = read_needs(needs_path)
    reference = Reference(folder)

    # segment count of RREF at tt
    segments = reference.segments_for(needs["iref"])
    if not 1 <= segments <= MAX_SEGMENTS:
        fail(needs_path, "iref", f"{needs['iref'] / 1e-6:g} uA needs {segments} segments of RREF, "
             f"outside 1 to {MAX_SEGMENTS}", lines["iref"])
    report(f"n of the reference NMOS at L = {REFERENCE_L_UM:g} um: "
           + ", ".join(f"{corner} {reference.slope[corner]:.3f}" for corner in tables.CORNERS))
    report(f"RREF: segments {segments} of {SEGMENT_L_UM:g} um, {segments * segment_ohm('tt') / 1e6:.3f} Mohm at tt, "
           f"I_ref {reference.current('tt', segments) / 1e-6:.4f} uA at tt")
    tt = reference.current("tt", segments)
    report("I_ref against tt: " + ", ".join(
        f"{corner} {reference.current(corner, segments) / tt:.3f}" for corner in tables.CORNERS))
    report(f"currents scaled by {quiescent_scale(reference):.3f} (VDD) and {reference_scale(reference):.3f} (VDDR) "
           f"to the committed sizes at tt")

    # every choice of B and mtail
    candidates = []
    for output in OUTPUT_RANGE:
        for mtail in TAIL_RANGE:
            figures = estimate(reference, segments, mtail, output, needs["load"], folder)
            candidates.append(((output, mtail), figures))
    report(f"{len(candidates)} choices of B {OUTPUT_RANGE[0]} to {OUTPUT_RANGE[-1]} "
           f"and mtail {TAIL_RANGE[0]} to {TAIL_RANGE[-1]}")
    choice, result, short = choose(candidates, needs)
    if choice is None:
        messages = []
        for reason, (output, mtail), check in short:
            messages.append(f"{needs_path}:{lines[check.key]}: {check.key}: {reason}; best {check.text} "
                            f"(B {output}, mtail {mtail})")
        raise SizingError("\n".join(messages))
    figures = dict(candidates)[choice]
    return choice, segments, figures, result, reference


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size buf_ab from its needs and the gm/ID tables.")
    parser.add_argument("needs", help="needs file")
    parser.add_argument("--tables", default=tables.TABLES, help="folder of the gm/ID tables")
    parser.add_argument("--out", required=True, help="size file to write")
    args = parser.parse_args(argv)
    command = shlex.join([SCRIPT] + (sys.argv[1:] if argv is None else list(argv)))

    try:
        (output, mtail), segments, figures, result, reference = size(args.needs, args.tables)
    except (SizingError, tables.TableError) as error:
        for line in str(error).splitlines():
            print(f"sizing: {line}", file=sys.stderr)
        print("sizing: FAIL, no size file written", file=sys.stderr)
        return 1

    # estimates against the needs
    report(f"chose B {output} and mtail {mtail}: I_B {mtail / 2 * reference.current('tt', segments) / 1e-6:.3f} uA at tt")
    for check in result:
        report(f"{check.key}: {check.text}: {'pass' if check.passes else 'FAIL'}")
    report(f"VDD current at fast {figures.fast[0] / 1e-6:.3f} uA and VDDR current {figures.fast[1] / 1e-6:.3f} uA, "
           f"the tt figures times the rise of I_ref (not a need)")

    write(args.out, size_text(command, mtail, output, segments))
    report(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
