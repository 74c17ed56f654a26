#!/usr/bin/env python3
"""GDS invariants of a capacitor DAC half and of transistor cells"""

import argparse
import os
import re
import sys
import traceback
import warnings
from fractions import Fraction

import gdstk
import numpy

import kit_layers

# conductors and the cuts that join them, as (cut, conductor below, conductor above); Cont on
# Activ is left out, as it would join every switch output to its supply through the diffusion
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = [
    ("Cont", "GatPoly", "Metal1"),
    ("Via1", "Metal1", "Metal2"),
    ("Via2", "Metal2", "Metal3"),
    ("Via3", "Metal3", "Metal4"),
    ("Via4", "Metal4", "Metal5"),
    ("TopVia1", "Metal5", "TopMetal1"),
    ("Vmim", "MIM", "TopMetal1"),
]
KIT_LAYERS = (
    [f"{name}.drawing" for name in ("Activ", "GatPoly", "pSD", "MIM", "TEXT")]
    + [f"{metal}.{purpose}" for metal in METALS for purpose in ("drawing", "pin", "text")]
    + [f"{cut}.drawing" for cut, below, above in CUTS]
)

COUNT_KEYS = ("bits", "side", "termination", "offset", "ground", "compensation", "free", "dummy")
GRID_STEP_METRES = 5e-9
BUCKET_METRES = 10e-6
NAMES = {
    1: "units per group",
    2: "centroids and dummy ring",
    3: "guard rings",
    4: "branch lengths",
    5: "end dummies",
}

# dummy fingers carry this label in the layout and this element name in the schematic
DUMMY = "MDUMMY"
MOS_MODEL = re.compile(r"sg13_(hv|lv)_[np]mos", re.IGNORECASE)
SHOWN_PER_LINE = 5


class CheckError(Exception):
    """Input that cannot be read or checked."""


class Shape:
    """One merged polygon in database units."""

    def __init__(self, polygon):
        self.polygon = polygon
        self.points = numpy.rint(polygon.points).astype(numpy.int64)
        self.xmin, self.ymin = (int(value) for value in self.points.min(axis=0))
        self.xmax, self.ymax = (int(value) for value in self.points.max(axis=0))
        box_area = (self.xmax - self.xmin) * (self.ymax - self.ymin)
        self.rectangle = len(self.points) == 4 and abs(polygon.area() - box_area) < 0.5
        self.node = None

    def box(self):
        return (self.xmin, self.ymin, self.xmax, self.ymax)

    def centre2(self):
        """Returns twice the centre of the bounding box, so that it stays an integer."""
        return (self.xmin + self.xmax, self.ymin + self.ymax)


class Index:
    """Bucket grid over bounding boxes."""

    def __init__(self, shapes, bucket):
        self.shapes = shapes
        self.bucket = bucket
        self.cells = {}
        for number, shape in enumerate(shapes):
            for key in self.keys(shape.box()):
                self.cells.setdefault(key, []).append(number)

    def keys(self, box):
        xmin, ymin, xmax, ymax = box
        for bx in range(xmin // self.bucket, xmax // self.bucket + 1):
            for by in range(ymin // self.bucket, ymax // self.bucket + 1):
                yield bx, by

    def near(self, box):
        """Returns the shapes whose bounding boxes meet box, edges included."""
        found = set()
        for key in self.keys(box):
            found.update(self.cells.get(key, ()))
        xmin, ymin, xmax, ymax = box
        return [
            self.shapes[number] for number in sorted(found)
            if self.shapes[number].xmin <= xmax and self.shapes[number].xmax >= xmin
            and self.shapes[number].ymin <= ymax and self.shapes[number].ymax >= ymin
        ]


class Nets:
    """Union-find over conductor shapes."""

    def __init__(self):
        self.parent = []

    def add(self):
        self.parent.append(len(self.parent))
        return len(self.parent) - 1

    def root(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        first, second = self.root(first), self.root(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)


def merge(polygons):
    """Merges polygons of one layer; overlapping or abutting ones become one."""
    if not polygons:
        return []
    return [Shape(polygon) for polygon in gdstk.boolean(polygons, [], "or", precision=1)]


def area(first, second, operation):
    return sum(polygon.area() for polygon in gdstk.boolean(first, second, operation, precision=1))


def locate(point, shape):
    """Returns 'in', 'on' or 'out' for a point against a shape, exactly in integers."""
    px, py = point
    if px < shape.xmin or px > shape.xmax or py < shape.ymin or py > shape.ymax:
        return "out"
    start = shape.points
    end = numpy.roll(start, -1, axis=0)
    x1, y1, x2, y2 = start[:, 0], start[:, 1], end[:, 0], end[:, 1]

    # test the boundary first
    cross = (x2 - x1) * (py - y1) - (y2 - y1) * (px - x1)
    between = (numpy.minimum(x1, x2) <= px) & (px <= numpy.maximum(x1, x2))
    between &= (numpy.minimum(y1, y2) <= py) & (py <= numpy.maximum(y1, y2))
    if numpy.any((cross == 0) & between):
        return "on"

    # count crossings of a ray towards +x
    straddle = (y1 > py) != (y2 > py)
    left_of_edge = numpy.where(y2 > y1, cross > 0, cross < 0)
    crossings = int(numpy.count_nonzero(straddle & left_of_edge))
    return "in" if crossings % 2 else "out"


def overlaps(cut, shape):
    """Tells whether two shapes share a positive area."""
    if min(cut.xmax, shape.xmax) <= max(cut.xmin, shape.xmin):
        return False
    if min(cut.ymax, shape.ymax) <= max(cut.ymin, shape.ymin):
        return False
    if cut.rectangle and shape.rectangle:
        return True

    # take the quick answer for a rectangular cut centred inside the shape
    if cut.rectangle:
        x2, y2 = cut.centre2()
        if x2 % 2 == 0 and y2 % 2 == 0 and locate((x2 // 2, y2 // 2), shape) == "in":
            return True
    return area(cut.polygon, shape.polygon, "and") > 0


def contains(outer, inner):
    """Tells whether inner lies wholly inside outer."""
    if inner.xmin < outer.xmin or inner.xmax > outer.xmax or inner.ymin < outer.ymin or inner.ymax > outer.ymax:
        return False
    if outer.rectangle:
        return True
    return area(inner.polygon, outer.polygon, "not") == 0


class Half:
    """Flattened geometry and nets of one cell: a capacitor DAC half or a cell with transistors."""

    def __init__(self, path, top=None):
        self.path = path
        try:
            kit = kit_layers.layers(KIT_LAYERS)
        except kit_layers.KitError as error:
            raise CheckError(str(error)) from error
        self.cell, self.database_unit = read(path, top)
        self.micron = 1e-6 / self.database_unit
        self.step = round(GRID_STEP_METRES / self.database_unit)
        bucket = max(1, round(BUCKET_METRES / self.database_unit))

        # flatten and sort polygons by layer and datatype
        raw = {}
        for polygon in self.cell.get_polygons(apply_repetitions=True, include_paths=True, depth=None):
            raw.setdefault((polygon.layer, polygon.datatype), []).append(polygon)

        def drawn(name):
            return raw.get(kit[name], [])

        # read labels of the top cell only; subcell labels are pins of those cells
        self.labels = self.cell.get_labels(apply_repetitions=True, depth=0)
        self.inner_labels = {label.text for label in self.cell.get_labels(apply_repetitions=True, depth=None)}

        # merge each conductor, pins into their metal
        self.layers = {}
        for metal in METALS:
            self.layers[metal] = merge(drawn(f"{metal}.drawing") + drawn(f"{metal}.pin"))
        self.layers["GatPoly"] = merge(drawn("GatPoly.drawing"))
        self.layers["MIM"] = merge(drawn("MIM.drawing"))
        self.activ = drawn("Activ.drawing")
        self.psd = drawn("pSD.drawing")
        self.text_layer = kit["TEXT.drawing"]
        self._channels = None

        # give every conductor shape a node
        self.nets = Nets()
        self.index = {}
        for name, shapes in self.layers.items():
            for shape in shapes:
                shape.node = self.nets.add()
            self.index[name] = Index(shapes, bucket)

        # join conductors through every cut that overlaps both
        for layer, below, above in CUTS:
            for cut in merge(drawn(f"{layer}.drawing")):
                lower = [shape for shape in self.index[below].near(cut.box()) if overlaps(cut, shape)]
                upper = [shape for shape in self.index[above].near(cut.box()) if overlaps(cut, shape)]
                if lower and upper:
                    for shape in lower[1:] + upper:
                        self.nets.join(lower[0].node, shape.node)

        # name nets from text on the TEXT layer, on any metal, and on metal pin and text
        # purposes, on their own metal only
        texts = {kit["TEXT.drawing"]: None}
        texts.update({kit[f"{metal}.{purpose}"]: metal for metal in METALS for purpose in ("pin", "text")})
        self.names = {}
        self.label_places = {}
        for label in self.labels:
            if (label.layer, label.texttype) not in texts or label.text == DUMMY:
                continue
            point = (round(label.origin[0]), round(label.origin[1]))
            root = self.label_net(label.text, point, texts[(label.layer, label.texttype)])
            self.names.setdefault(root, set()).add(label.text)
            self.label_places.setdefault(label.text, {}).setdefault(root, point)

        # list every cell placed, to name the cell of a transistor
        self.instances = []
        self.find_instances(self.cell, numpy.identity(3))

    def um(self, value):
        return value / self.micron

    def channels(self):
        """Returns the transistor channels, Activ under GatPoly, merged once and kept."""
        if self._channels is None:
            # merge the intersections again; clipper returns them in abutting pieces
            poly = [shape.polygon for shape in self.layers["GatPoly"]]
            self._channels = merge(gdstk.boolean(self.activ, poly, "and", precision=1))
        return self._channels

    def where(self, point):
        """Formats a point in database units as um."""
        return f"({self.um(point[0]):.3f}, {self.um(point[1]):.3f}) um"

    def label_net(self, text, point, metal=None):
        """Returns the net under a label's point, on its own metal if it has one; no metal or
        two nets there is an error."""
        roots = {}
        for name in [metal] if metal else METALS:
            for shape in self.index[name].near(point + point):
                if locate(point, shape) != "out":
                    roots.setdefault(self.nets.root(shape.node), []).append(name)
        if not roots:
            raise CheckError(f"{self.path}: label {text} at {self.where(point)} lies on no {metal or 'metal'}")
        if len(roots) > 1:
            metals = ", ".join(sorted({name for names in roots.values() for name in names}, key=METALS.index))
            raise CheckError(f"{self.path}: label {text} at {self.where(point)} lies on metals of "
                             f"{len(roots)} different nets ({metals})")
        return roots.popitem()[0]

    def net_names(self, node):
        return self.names.get(self.nets.root(node), set())

    def find_instances(self, cell, matrix):
        """Adds the bounding box of every placement below cell, with matrix from cell to the top."""
        for reference in cell.references:
            box = reference.cell.bounding_box()
            if box is None:
                continue
            angle = reference.rotation
            scale = reference.magnification
            mirror = -1 if reference.x_reflection else 1
            local = numpy.array([
                [scale * numpy.cos(angle), -scale * mirror * numpy.sin(angle), reference.origin[0]],
                [scale * numpy.sin(angle), scale * mirror * numpy.cos(angle), reference.origin[1]],
                [0.0, 0.0, 1.0],
            ])
            offsets = reference.repetition.get_offsets() if reference.repetition.size else [(0.0, 0.0)]
            (xmin, ymin), (xmax, ymax) = box
            corners = numpy.array([[xmin, xmax, xmax, xmin], [ymin, ymin, ymax, ymax], [1.0, 1.0, 1.0, 1.0]])
            for dx, dy in offsets:
                shift = numpy.array([[1.0, 0.0, dx], [0.0, 1.0, dy], [0.0, 0.0, 1.0]])
                placed = matrix @ shift @ local
                points = numpy.rint(placed @ corners).astype(numpy.int64)
                self.instances.append((
                    int(points[0].min()), int(points[1].min()), int(points[0].max()), int(points[1].max()),
                    reference.cell.name,
                ))
                self.find_instances(reference.cell, placed)

    def cell_of(self, shape):
        """Returns the name of the smallest placed cell around a shape, or None in the top cell."""
        around = [
            ((xmax - xmin) * (ymax - ymin), name) for xmin, ymin, xmax, ymax, name in self.instances
            if xmin <= shape.xmin and shape.xmax <= xmax and ymin <= shape.ymin and shape.ymax <= ymax
        ]
        return min(around)[1] if around else None


def read(path, top):
    """Reads a GDS file and returns its top cell and database unit in metres."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    check_stream(path)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            precision = gdstk.gds_units(path)[1]
            library = gdstk.read_gds(path, unit=precision)
    except (OSError, RuntimeError, ValueError) as error:
        raise CheckError(f"{path}: cannot read GDS ({error})") from error

    # refuse a hierarchy with holes in it
    missing = sorted({ref.cell for cell in library.cells for ref in cell.references if isinstance(ref.cell, str)})
    if missing:
        raise CheckError(f"{path}: references cells that are not in the file: {', '.join(missing)}")

    # pick the top cell
    tops = library.top_level()
    if top is not None:
        cells = [cell for cell in library.cells if cell.name == top]
        if not cells:
            raise CheckError(f"{path}: no cell named {top}")
        return cells[0], precision
    if not tops:
        raise CheckError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{path}: {len(tops)} top cells ({names}), choose one with --top")
    return tops[0], precision


def check_stream(path):
    """Walks the GDS records up to ENDLIB, so that a garbled file never reaches the reader."""
    with open(path, "rb") as stream:
        data = stream.read()
    position = 0
    while position + 4 <= len(data):
        length = int.from_bytes(data[position:position + 2], "big")
        record, datatype = data[position + 2], data[position + 3]
        if position == 0 and (record, length) != (0x00, 6):
            raise CheckError(f"{path}: not a GDS file (no HEADER record at the start)")
        if length < 4 or length % 2 or record > 0x3B or datatype > 6 or position + length > len(data):
            raise CheckError(f"{path}: not a GDS file (bad record at byte {position})")
        if record == 0x04:
            return
        position += length
    raise CheckError(f"{path}: not a GDS file (no ENDLIB record)")


class Unit:
    """One unit capacitor: its MIM, bottom plate and top-plate net."""

    def __init__(self, half, mim):
        self.mim = mim
        self.centre2 = mim.centre2()
        self.plate = None
        for shape in half.index["Metal5"].near(mim.box()):
            if contains(shape, mim):
                self.plate = shape
        self.bottom = half.nets.root(self.plate.node) if self.plate else None
        self.active = "TOP" in half.net_names(mim.node)

    def where(self, half):
        return half.where((self.centre2[0] / 2, self.centre2[1] / 2))


def read_counts(path):
    """Reads the unit counts of a half, one 'key value' line for each key."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read the counts file ({error})") from error

    # take each key once, as a whole number
    counts = {}
    first = {}
    for number, line in enumerate(lines, start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key, values = words[0], words[1:]
        where = f"{path}:{number}"
        if key not in COUNT_KEYS:
            raise CheckError(f"{where}: unknown key {key}")
        if key in counts:
            raise CheckError(f"{where}: key {key} repeated, first given on line {first[key]}")
        if len(values) != 1:
            raise CheckError(f"{where}: key {key} needs one value, not {len(values)}")
        if not re.fullmatch(r"[0-9]+", values[0]):
            raise CheckError(f"{where}: key {key} has the value {values[0]}, not a whole number")
        counts[key] = int(values[0])
        first[key] = number

    # insist on every key and on at least one bit
    for key in COUNT_KEYS:
        if key not in counts:
            raise CheckError(f"{path}: key {key} is missing")
    if counts["bits"] < 1:
        raise CheckError(f"{path}:{first['bits']}: key bits must be at least 1, not {counts['bits']}")
    return counts


def expected_units(counts):
    """Returns the units each group label must own: bits, the offset group, VSS and the
    compensation capacitor on COMP."""
    expected = {f"B{bit}": 2 ** bit for bit in range(counts["bits"])}
    expected["BOFF"] = counts["offset"]
    expected["VSS"] = counts["ground"] + counts["termination"]
    expected["COMP"] = counts["compensation"]
    return expected


def run(path, counts_path=None, top=None, say=None, schematic_path=None):
    """Runs the invariants that the inputs allow and returns the problems, reporting one line per
    check to say: 1 to 4 on a capacitor half with its counts, 3 and 5 on a cell with its schematic."""
    say = say or (lambda line: None)
    if counts_path is None and schematic_path is None:
        raise CheckError(f"{path}: give the counts of a capacitor half, the schematic of a cell, or both")
    counts = read_counts(counts_path) if counts_path is not None else None
    half = Half(path, top)
    schematic = read_schematic(schematic_path, half.cell.name) if schematic_path is not None else None

    checks = []
    if counts is not None:
        units, nets = half_groups(half, counts)
        active = sum(unit.active for unit in units)
        say(f"gds invariants: {path}, cell {half.cell.name}, {len(units)} units, {active} active, "
            f"{counts['bits']} bits, counts from {counts_path}")
        checks += [
            (1, lambda: units_per_group(half, units, nets, counts)),
            (2, lambda: centroids_and_ring(half, units, nets, counts)),
            (3, lambda: guard_rings(half, schematic)),
            (4, lambda: branch_lengths(half, units, nets, counts)),
        ]
    if schematic is not None:
        say(f"gds invariants: {path}, cell {half.cell.name}, {len(half.channels())} transistor channels, "
            f"schematic {schematic_path} with {schematic.dummies} dummy fingers")
        if counts is None:
            checks.append((3, lambda: guard_rings(half, schematic)))
        checks.append((5, lambda: end_dummies(half, schematic)))

    problems = []
    for number, invariant in checks:
        found, summary = invariant()
        if found:
            shown = "; ".join(found[:SHOWN_PER_LINE])
            more = f"; and {len(found) - SHOWN_PER_LINE} more" if len(found) > SHOWN_PER_LINE else ""
            say(f"invariant {number} ({NAMES[number]}): FAIL, {shown}{more}")
        else:
            say(f"invariant {number} ({NAMES[number]}): pass, {summary}")
        problems += [f"invariant {number}: {problem}" for problem in found]
    return problems


def half_groups(half, counts):
    """Returns the units of a half and the nets that its group labels name."""
    units = [Unit(half, mim) for mim in half.layers["MIM"]]
    if not units:
        raise CheckError(f"{half.path}: no unit capacitor (no MIM polygon)")
    if "TOP" not in half.label_places:
        raise CheckError(f"{half.path}: no TOP label in the top cell, so no unit can be active")
    nets = {}
    for name, expected in expected_units(counts).items():
        roots = set(half.label_places.get(name, {}))

        # a half without a compensation capacitor has no COMP net
        if name == "COMP" and not roots and expected == 0:
            continue
        if not roots and expected > 0:
            kind = "net" if name in ("BOFF", "VSS", "COMP") else "bit"
            inside = " (only inside subcells, whose labels are cell pins)" if name in half.inner_labels else ""
            raise CheckError(f"{half.path}: {kind} label {name} is missing from the top cell{inside}")
        nets[name] = roots
    return units, nets


def check(path, counts_path=None, top=None, schematic_path=None):
    """Returns the problems of a GDS cell; an empty list is a pass. Raises CheckError on unreadable input."""
    return run(path, counts_path, top, schematic_path=schematic_path)


class Schematic:
    """What the checks take from a cell's schematic: whether it holds transistors, and its dummy fingers."""

    def __init__(self, path, cell):
        self.path = path
        self.cell = cell
        self.transistors = False
        self.dummies = 0


def whole(path, number, key, value):
    if not re.fullmatch(r"[0-9]+", value):
        raise CheckError(f"{path}:{number}: {key}={value} of {DUMMY} is not a whole number")
    return int(value)


def read_schematic(path, cell):
    """Reads a SPICE file: transistors anywhere in it, and the dummy fingers (ng times m of each
    element named MDUMMY) in the subcircuit of the cell."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read the schematic ({error})") from error

    # join continuation lines to the line they continue
    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise CheckError(f"{path}:{number}: a continuation line with no line to continue")
            statements[-1][1].extend(stripped[1:].split())
        else:
            statements.append((number, stripped.split()))

    # walk the subcircuits
    schematic = Schematic(path, cell)
    inside = None
    found = False
    for number, words in statements:
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise CheckError(f"{path}:{number}: .subckt with no name")
            if inside is not None:
                raise CheckError(f"{path}:{number}: .subckt {words[1]} inside .subckt {inside}")
            inside = words[1]
            found |= inside == cell
            continue
        if keyword == ".ends":
            if inside is None:
                raise CheckError(f"{path}:{number}: .ends outside a subcircuit")
            inside = None
            continue
        if keyword.startswith("."):
            continue
        if any(MOS_MODEL.fullmatch(word) for word in words[1:]):
            schematic.transistors = True
        name = words[0].upper()
        if inside != cell or not name.removeprefix("X").startswith(DUMMY):
            continue
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        fingers = whole(path, number, "ng", values.get("ng", "1")) * whole(path, number, "m", values.get("m", "1"))
        schematic.dummies += fingers
    if inside is not None:
        raise CheckError(f"{path}: .subckt {inside} has no .ends")
    if not found:
        raise CheckError(f"{path}: no subcircuit {cell}, the layout's top cell")
    return schematic


def bit_nets(nets, counts):
    return [nets[f"B{bit}"] for bit in range(counts["bits"])]


def owned_units(units, roots):
    return [unit for unit in units if unit.bottom is not None and unit.bottom in roots]


def units_per_group(half, units, nets, counts):
    """Invariant 1: bit k owns exactly 2^k units; the offset group, VSS, COMP and the dummies hold their counts."""
    problems = []
    expected = expected_units(counts)
    by_place = sorted(units, key=lambda unit: unit.centre2)

    # report units without a bottom plate
    for unit in by_place:
        if unit.plate is None:
            problems.append(f"unit at {unit.where(half)} has no Metal5 plate around its MIM")

    # report shorts between groups and groups split over several nets
    for name, roots in nets.items():
        for root in sorted(roots):
            shared = [other for other in nets if root in nets[other]]
            if shared[0] == name and len(shared) > 1:
                problems.append(f"{' and '.join(shared)} are one net at {half.where(half.label_places[name][root])}")
        if len(roots) > 1:
            places = ", ".join(half.where(half.label_places[name][root]) for root in sorted(roots))
            problems.append(f"{name} labels {len(roots)} separate nets, at {places}")

    # count the bits, the offset group and the compensation capacitor; each must be active
    found = []
    for name, roots in nets.items():
        if name == "VSS":
            continue
        owned = owned_units(units, roots)
        found.append(f"{name}={len(owned)}")
        if len(owned) != expected[name]:
            problems.append(f"{name} owns {len(owned)} units, expected {expected[name]}")
        for unit in sorted(owned, key=lambda unit: unit.centre2):
            if not unit.active:
                problems.append(f"{name} unit at {unit.where(half)} is a dummy, its top plate is not on TOP")

    # count the active units on VSS, where the dummies sit too
    grounded = [unit for unit in owned_units(units, nets["VSS"]) if unit.active]
    found.append(f"VSS={len(grounded)}")
    if len(grounded) != expected["VSS"]:
        problems.append(f"VSS holds {len(grounded)} active units, expected {expected['VSS']} "
                        f"(ground {counts['ground']} and termination {counts['termination']})")

    # report active units on no group net
    labelled = set().union(*nets.values())
    last = counts["bits"] - 1
    group_text = f"B0 to B{last}, BOFF, VSS" if last > 0 else "B0, BOFF, VSS"
    if "COMP" in nets:
        group_text += ", COMP"
    for unit in by_place:
        if unit.active and unit.plate is not None and unit.bottom not in labelled:
            other = sorted(half.net_names(unit.plate.node))
            other_text = f", its net is {'/'.join(other)}" if other else ""
            problems.append(f"active unit at {unit.where(half)} has its bottom plate on no labelled net "
                            f"({group_text}){other_text}")

    # count the active and dummy units of the array
    active = sum(unit.active for unit in units)
    dummies = len(units) - active
    wanted = counts["side"] ** 2 - counts["free"]
    if active != wanted:
        problems.append(f"{active} active units, expected {wanted} "
                        f"(side {counts['side']} squared less {counts['free']} free)")
    if dummies != counts["dummy"]:
        problems.append(f"{dummies} dummy units, expected {counts['dummy']}")
    return problems, f"{' '.join(found)}, {active} active, {dummies} dummies"


def pitch_of(values, tolerance):
    """Returns the column positions and the smallest step between them.

    Values closer than tolerance count as one column, placed where most of them are.
    """
    columns = []
    for value in sorted(values):
        if columns and value - columns[-1][-1] < tolerance:
            columns[-1].append(value)
        else:
            columns.append([value])
    positions = [max(sorted(set(column)), key=column.count) for column in columns]
    steps = [second - first for first, second in zip(positions, positions[1:])]
    return positions, (min(steps) if steps else None)


def centroids_and_ring(half, units, nets, counts):
    """Invariant 2: each bit's centroid within one pitch of the centre; a full dummy ring."""
    problems = []

    # find the pitch in x and y, in doubled database units; centres closer than half a
    # unit width share a column or row, so a unit nudged by a few nm leaves the pitch alone
    width = min(min(unit.mim.xmax - unit.mim.xmin, unit.mim.ymax - unit.mim.ymin) for unit in units)
    columns, pitch_x = pitch_of([unit.centre2[0] for unit in units], width)
    rows, pitch_y = pitch_of([unit.centre2[1] for unit in units], width)
    pitch_x = pitch_x or pitch_y
    pitch_y = pitch_y or pitch_x
    if pitch_x is None:
        raise CheckError(f"{half.path}: cannot find the unit pitch, all {len(units)} units share one place")
    pitch_text = f"{half.um(pitch_x / 2):.3f} um"
    if pitch_x != pitch_y:
        pitch_text = f"{half.um(pitch_x / 2):.3f} x {half.um(pitch_y / 2):.3f} um"

    # find the array centre from every unit
    xs = [unit.centre2[0] for unit in units]
    ys = [unit.centre2[1] for unit in units]
    centre_x = Fraction(min(xs) + max(xs), 2)
    centre_y = Fraction(min(ys) + max(ys), 2)
    centre_text = half.where((float(centre_x) / 2, float(centre_y) / 2))

    # measure each centroid against an ellipse of one pitch
    measured = []
    for bit, roots in enumerate(bit_nets(nets, counts)):
        owned = owned_units(units, roots)
        if not owned:
            problems.append(f"B{bit} has no unit, so no centroid")
            continue
        dx = Fraction(sum(unit.centre2[0] for unit in owned), len(owned)) - centre_x
        dy = Fraction(sum(unit.centre2[1] for unit in owned), len(owned)) - centre_y
        ratio = (dx / pitch_x) ** 2 + (dy / pitch_y) ** 2
        distance = half.um(float(dx * dx + dy * dy) ** 0.5 / 2)
        where = half.where((float(centre_x + dx) / 2, float(centre_y + dy) / 2))
        measured.append((ratio, bit, distance, where))
    measured.sort(key=lambda item: (-item[0], item[1]))
    for ratio, bit, distance, where in measured:
        if ratio > 1:
            problems.append(f"B{bit} centroid at {where} lies {distance:.3f} um from the array centre "
                            f"{centre_text}, more than one pitch ({pitch_text})")

    # snap units to grid places, up to a quarter pitch off
    places = {}
    for unit in units:
        i, off_x = snap(unit.centre2[0], columns[0], pitch_x)
        j, off_y = snap(unit.centre2[1], rows[0], pitch_y)
        if 4 * abs(off_x) > pitch_x or 4 * abs(off_y) > pitch_y:
            problems.append(f"unit at {unit.where(half)} lies between grid places")
            continue
        places.setdefault((i, j), []).append(unit)

    # walk the border around the active units
    actives = [place for place, held in places.items() if any(unit.active for unit in held)]
    ring_text = "no active unit"
    if not actives:
        problems.append("no active unit, no MIM top plate is on TOP")
    else:
        low_i = min(i for i, j in actives) - 1
        high_i = max(i for i, j in actives) + 1
        low_j = min(j for i, j in actives) - 1
        high_j = max(j for i, j in actives) + 1
        border = [
            (i, j) for j in range(low_j, high_j + 1) for i in range(low_i, high_i + 1)
            if i in (low_i, high_i) or j in (low_j, high_j)
        ]
        faults = []
        for i, j in border:
            held = places.get((i, j), [])
            if not held:
                faults.append(((i, j), "holds no unit"))
            elif any(unit.active for unit in held):
                faults.append(((i, j), "holds an active unit"))
        if faults:
            (i, j), fault = faults[0]
            x = float(columns[0] + i * pitch_x) / 2
            y = float(rows[0] + j * pitch_y) / 2
            more = f" (and {len(faults) - 1} more border places)" if len(faults) > 1 else ""
            problems.append(f"dummy ring: place ({i}, {j}) at {half.where((x, y))} {fault}{more}")
        ring_text = f"dummy ring of {len(border)} places"

    worst = ""
    if measured:
        ratio, bit, distance, where = measured[0]
        worst = f"worst B{bit} {distance:.3f} um from centre, "
    return problems, f"{worst}pitch {pitch_text}, {ring_text}"


def snap(value, origin, pitch):
    """Returns the nearest grid index of a doubled coordinate and its offset from that place."""
    index = round(Fraction(value - origin, pitch))
    return index, value - origin - index * pitch


def guard_rings(half, schematic=None):
    """Invariant 3: every p+ ring around a transistor channel is closed, and one at least holds it.

    Given the schematic, a layout without transistors must belong to a schematic without them."""
    channels = half.channels()
    if schematic is not None and schematic.transistors != bool(channels):
        holds = "holds transistors" if schematic.transistors else "holds no transistor"
        return [f"the schematic {schematic.path} {holds}, the layout {len(channels)} transistor channels"], ""
    if not channels:
        return [], "no transistor in the layout"
    channel_index = Index(channels, max(1, round(BUCKET_METRES / half.database_unit)))

    # take as a ring every p+ polygon whose bounding box strictly encloses a channel; a device's own
    # diffusion never does, as its channels span the full width of the active
    plus = merge(gdstk.boolean(half.activ, half.psd, "and", precision=1))
    held = set()
    open_rings = {}
    closed = 0
    for ring in plus:
        inside = [
            channel for channel in channel_index.near(ring.box())
            if ring.xmin < channel.xmin and channel.xmax < ring.xmax
            and ring.ymin < channel.ymin and channel.ymax < ring.ymax
        ]
        if not inside:
            continue

        # find the holes of the ring, then the channels it holds
        margin = max(1, round(half.micron))
        outside = gdstk.rectangle((ring.xmin - margin, ring.ymin - margin), (ring.xmax + margin, ring.ymax + margin))
        holes = [
            hole for hole in merge(gdstk.boolean(outside, ring.polygon, "not", precision=1))
            if hole.xmin > ring.xmin - margin and hole.xmax < ring.xmax + margin
            and hole.ymin > ring.ymin - margin and hole.ymax < ring.ymax + margin
        ]
        is_open = False
        for channel in inside:
            if any(contains(hole, channel) for hole in holes):
                held.add(id(channel))
            else:
                open_rings.setdefault(id(channel), []).append(ring)
                is_open = True
        closed += not is_open

    # report each channel in an open ring or in none, with its cell and gate net
    problems = []
    for channel in sorted(channels, key=lambda shape: (shape.centre2(), shape.box())):
        around = open_rings.get(id(channel))
        if not around and id(channel) in held:
            continue
        gates = set()
        for gate in half.index["GatPoly"].near(channel.box()):
            if overlaps(channel, gate):
                gates |= half.net_names(gate.node)
        cell = half.cell_of(channel)
        cell_text = f" in {cell}" if cell else ""
        gate_text = f", gate on {'/'.join(sorted(gates))}" if gates else ""
        where = half.where(tuple(value / 2 for value in channel.centre2()))
        if around:
            ring = min(around, key=lambda shape: ((shape.xmax - shape.xmin) * (shape.ymax - shape.ymin), shape.box()))
            problems.append(f"transistor{cell_text} at {where}{gate_text}, lies in an open guard ring from "
                            f"{half.where((ring.xmin, ring.ymin))} to {half.where((ring.xmax, ring.ymax))}")
        else:
            problems.append(f"transistor{cell_text} at {where}{gate_text}, lies in no closed guard ring")
    return problems, f"{len(channels)} transistors, {closed} closed guard rings"


def end_dummies(half, schematic):
    """Check 5: every row that holds a dummy finger holds one at each end, and the layout holds as
    many dummy fingers as the schematic names."""
    bucket = max(1, round(BUCKET_METRES / half.database_unit))
    channels = half.channels()
    channel_index = Index(channels, bucket)
    rows = merge(half.activ)
    row_index = Index(rows, bucket)
    labels = [
        label for label in half.cell.get_labels(apply_repetitions=True, depth=None)
        if label.text == DUMMY and (label.layer, label.texttype) == half.text_layer
    ]
    problems = []

    # find the channel under each dummy label
    dummies = {}
    for label in sorted(labels, key=lambda label: (label.origin[0], label.origin[1])):
        point = (round(label.origin[0]), round(label.origin[1]))
        under = [channel for channel in channel_index.near(point + point) if locate(point, channel) != "out"]
        if not under:
            problems.append(f"dummy label at {half.where(point)} lies on no transistor channel")
            continue
        dummies[id(under[0])] = under[0]

    # place each dummy in its row, gates across the row
    rows_held = {}
    for channel in sorted(dummies.values(), key=lambda shape: shape.box()):
        row = next(row for row in row_index.near(channel.box()) if overlaps(channel, row))
        fingers = [finger for finger in channel_index.near(row.box()) if overlaps(finger, row)]
        along_x = channel.ymin <= row.ymin and channel.ymax >= row.ymax
        fingers.sort(key=lambda shape: (shape.xmin, shape.ymin) if along_x else (shape.ymin, shape.xmin))
        at = next(k for k, finger in enumerate(fingers) if finger is channel)
        if 0 < at < len(fingers) - 1:
            problems.append(f"dummy at {half.where(centre_of(channel))} is finger {at + 1} of {len(fingers)} "
                            f"in its row, not at an end")
        rows_held.setdefault(id(row), (row, fingers, along_x))

    # insist on a dummy at both ends of each such row
    for row, fingers, along_x in sorted(rows_held.values(), key=lambda held: held[0].box()):
        ends = (("left", "right") if along_x else ("bottom", "top"))
        for end, finger in zip(ends, (fingers[0], fingers[-1])):
            if id(finger) not in dummies:
                problems.append(f"row from {half.where((row.xmin, row.ymin))} to {half.where((row.xmax, row.ymax))} "
                                f"has no dummy at its {end} end, finger at {half.where(centre_of(finger))}")

    # compare the count with the schematic
    if len(dummies) != schematic.dummies:
        problems.append(f"{len(dummies)} dummy fingers in the layout, the schematic {schematic.path} names "
                        f"{schematic.dummies}")
    return problems, f"{len(dummies)} dummy fingers at the ends of {len(rows_held)} rows"


def centre_of(shape):
    return tuple(value / 2 for value in shape.centre2())


def branch_lengths(half, units, nets, counts):
    """Invariant 4: every Metal4 branch of a bit has the same length within one grid step."""
    problems = []
    spreads = []
    total = 0
    for bit, roots in enumerate(bit_nets(nets, counts)):
        branches = [shape for shape in half.layers["Metal4"] if half.nets.root(shape.node) in roots]
        if not branches:
            problems.append(f"B{bit} has no Metal4 branch")
            continue
        total += len(branches)

        # pick the shortest and longest, ties by position
        measured = sorted(
            (max(shape.xmax - shape.xmin, shape.ymax - shape.ymin), shape.centre2(), shape.box()) for shape in branches
        )
        shortest, longest = measured[0], measured[-1]
        spread = longest[0] - shortest[0]
        spreads.append((spread, -bit))
        if spread >= half.step:
            problems.append(
                f"B{bit} branches differ by {half.um(spread):.3f} um: "
                f"shortest {half.um(shortest[0]):.3f} um at {half.where((shortest[1][0] / 2, shortest[1][1] / 2))}, "
                f"longest {half.um(longest[0]):.3f} um at {half.where((longest[1][0] / 2, longest[1][1] / 2))}"
            )
    summary = f"{total} branches"
    if spreads:
        spread, bit = max(spreads)
        summary += f", largest spread {half.um(spread):.3f} um on B{-bit}"
    return problems, summary


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check the layout invariants of a capacitor DAC half or of a cell with transistors on its GDS.")
    parser.add_argument("gds")
    parser.add_argument("--counts", help="unit counts of a capacitor half, as tremmet counts writes them")
    parser.add_argument("--schematic", help="the cell's SPICE schematic, for the guard rings and end dummies")
    parser.add_argument("--top", help="top cell, needed when the file holds several")
    args = parser.parse_args(argv)
    if args.counts is None and args.schematic is None:
        parser.error("give --counts for a capacitor half, --schematic for a cell with transistors, or both")

    try:
        problems = run(args.gds, args.counts, args.top, say=lambda line: print(line, flush=True),
                       schematic_path=args.schematic)
    except CheckError as error:
        print(f"gds invariants: ERROR, {error}", file=sys.stderr)
        return 2
    except Exception:
        # keep a crash of the check apart from a failed invariant
        traceback.print_exc()
        print(f"gds invariants: ERROR, {args.gds}: the check itself failed", file=sys.stderr)
        return 2
    if problems:
        print(f"gds invariants: FAIL ({len(problems)} problems)")
        return 1
    print("gds invariants: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
