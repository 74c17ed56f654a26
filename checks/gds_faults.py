"""Planted layout faults on built cells"""

import gdstk

import gds_cases
import kit_layers

DUMMY = "MDUMMY"
GAP = 1.0


def copy_with(source, name, change):
    """Reads a built GDS, lets change edit its cells by name and writes the copy as a case."""
    library = gdstk.read_gds(source)
    cells = {cell.name: cell for cell in library.cells}
    change(cells, kit_layers.layers(["Activ.drawing", "GatPoly.drawing", "TEXT.drawing"]))
    path = gds_cases.case_path(name)
    library.write_gds(path)
    return path


def cut(cell, polygon, box):
    """Replaces a polygon of a cell with what is left of it outside box."""
    (x0, y0), (x1, y1) = box
    cell.remove(polygon)
    hole = gdstk.rectangle((x0, y0), (x1, y1))
    cell.add(*gdstk.boolean(polygon, hole, "not", layer=polygon.layer, datatype=polygon.datatype))


def ring_gap(source, band, side="top"):
    """Deliberate test bug: a 1 um gap in the Activ of one band's guard ring, its pSD, contacts and
    Metal1 kept, so that the ring stays one net and LVS still matches."""

    def change(cells, layers):
        cell = cells[band]
        activ = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layers["Activ.drawing"]]

        # take the ring's outermost side and cut across it at its middle
        if side == "top":
            ring = max(activ, key=lambda polygon: polygon.bounding_box()[1][1])
            (left, bottom), (right, top) = ring.bounding_box()
            middle = (left + right) / 2
            box = ((middle - GAP / 2, bottom - 0.1), (middle + GAP / 2, top + 0.1))
        else:
            ring = min(activ, key=lambda polygon: polygon.bounding_box()[0][0])
            (left, bottom), (right, top) = ring.bounding_box()
            middle = (bottom + top) / 2
            box = ((left - 0.1, middle - GAP / 2), (right + 0.1, middle + GAP / 2))
        cut(cell, ring, box)

    return copy_with(source, f"{band}_ring_gap_{side}.gds", change)


def dummy_deleted(source, band, end):
    """Deliberate test bug: the GatPoly of the dummy finger at one end of a matched row deleted,
    its label kept where the compiler put it."""

    def change(cells, layers):
        cell = cells[band]
        labels = sorted(
            (label.origin for label in cell.labels
             if label.text == DUMMY and (label.layer, label.texttype) == layers["TEXT.drawing"]),
        )
        x, y = labels[0] if end == "left" else labels[-1]
        gates = [
            polygon for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == layers["GatPoly.drawing"]
            and polygon.bounding_box()[0][0] <= x <= polygon.bounding_box()[1][0]
        ]
        for polygon in gates:
            cell.remove(polygon)

    return copy_with(source, f"{band}_dummy_{end}_deleted.gds", change)
