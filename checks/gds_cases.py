"""GDS cases of a capacitor DAC half"""

import math
import os
import random

import gdstk

import kit_layers

CASE_DIR = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tests", "cases", "gds")

# kit layers the cases draw on
CASE_LAYERS = [
    "Activ.drawing", "GatPoly.drawing", "Cont.drawing", "pSD.drawing", "NWell.drawing",
    "Metal1.drawing", "Metal1.text", "Metal3.drawing", "Metal3.text", "Via3.drawing", "Metal4.drawing",
    "Metal4.text", "Via4.drawing",
    "Metal5.drawing", "Metal5.text", "MIM.drawing", "Vmim.drawing", "TopMetal1.drawing", "TopMetal1.text",
    "TEXT.drawing",
]

# unit capacitor and array sizes (um)
PITCH = 5.0
PLATE = 4.2
MIM_SIZE = 3.0
VMIM_SIZE = 0.42
TOP_PLATE = 2.4
STRAP = 1.0

# routing sizes (um)
VIA = 0.19
TRACK = 0.3
TRACK_SLOT = 0.4
BUS = 0.4
BUS_STEP = 1.0
BUS_LEFT = 14.0
ARRAY_LEFT = 20.0

# switch cells and rings (um)
RING = 4.0
RING_WIDTH = 0.3
RING_STEP = 8.0
GAP = 0.005
PSD_MARGIN = 0.1
CONTACT = 0.16
CONTACT_PITCH = 0.34
CONTACT_END = 0.07

# driver cells of the bank (um)
GATE_LENGTH = 0.45
DRIVER_FIRST_GATE = 1.755
DRIVER_GATE_PITCH = 0.83
DRIVER_ACTIVE_BEYOND = 0.565
DRIVER_NMOS_BOTTOM = 0.94
DRIVER_PAD_SPACE = 0.62
DRIVER_TOP_SPACE = 1.72
BANK_SPACE = 1.2

# bank cells as (name, NMOS width, PMOS width, gate nets), widths in um
DRIVERS = [
    ("hv_inv_x2", 1.2, 2.4, ["NB6"]),
    ("hv_inv_x4", 2.4, 4.8, ["NB7"]),
    ("hv_nand2", 1.0, 1.0, ["D[7]", "EN"]),
]


def case_path(name):
    """Returns the path of a case file, making its folder."""
    os.makedirs(CASE_DIR, exist_ok=True)
    return os.path.join(CASE_DIR, name)


def box(x0, y0, x1, y1):
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def square(x, y, size):
    return box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def default_groups(bits, size, free=1):
    """Returns the offset and ground units that the compiler gives an active area of size x size."""
    offset = (size * size - (2 ** bits - 1)) // 2
    return offset, offset - 1 - free


def assign_places(bits, size, offset, ground):
    """Returns the net of each active place, keyed by its offset from the centre place.

    Bit 0 and the termination unit sit left and right of the centre, and odd offset and ground
    groups take one place above and one below it. Every other unit takes a pair of places mirrored
    through the centre, so the centroid of every bit above bit 0 is the centre. Places left over
    stay free.
    """
    if offset < 0 or ground < 0:
        raise ValueError(f"an active area of {size} x {size} places leaves no room for the offset and ground groups")
    if offset % 2 != ground % 2:
        raise ValueError(f"an offset group of {offset} and a ground group of {ground} cannot share the mirrored pairs")
    half = (size - 1) // 2
    nets = {(-1, 0): "B0", (1, 0): "VSS"}
    if offset % 2:
        nets[(0, 1)] = "BOFF"
        nets[(0, -1)] = "VSS"

    # list mirrored pairs, inner rings first
    pairs = []
    for a in range(-half, half + 1):
        for b in range(0, half + 1):
            if (b > 0 or a > 0) and (a, b) not in nets:
                pairs.append((a, b))
    pairs.sort(key=lambda place: (max(abs(place[0]), abs(place[1])), abs(place[0]), -place[0], place[1]))

    # give the largest bits their pairs first, then the offset and ground groups
    wanted = [(f"B{bit}", 2 ** (bit - 1)) for bit in range(bits - 1, 0, -1)]
    wanted += [("BOFF", offset // 2), ("VSS", ground // 2)]
    for net, count in wanted:
        if len(pairs) < count:
            raise ValueError(f"an active area of {size} x {size} places cannot hold {bits} bits, "
                             f"{offset} offset and {ground} ground units")
        for a, b in pairs[:count]:
            nets[(a, b)] = nets[(-a, -b)] = net
        pairs = pairs[count:]
    return nets


def draw_half(name, bits=3, size=5, assign=None, shift=None, omit=(), branch_extra=None,
              ring_gap=False, outer_ring=False, outer_gap=False, ringless=False, switches=2, bank=False,
              bank_gap=None, drop_labels=(), extra_labels=(), extra_top=False, track_pieces=1, untracked=(),
              reverse=False, comp_bus=False):
    """Writes a capacitor DAC half to tests/cases/gds/NAME and returns where things are.

    Defaults draw a valid half: B0 = 1, B1 = 2, B2 = 4 units, a termination unit, 9 offset and
    7 ground units in a 5 x 5 active area with a free centre, a full dummy ring, Metal4 tracks on
    Metal3 buses and two switches in closed p+ rings. The offset and ground groups are as the
    compiler counts them for the area. The parameters make the other variants:
    assign: {(i, j): net} overrides the net of active places (grid index, ring included)
    shift: {net: (dx, dy)} moves every unit of that net by dx, dy um
    omit: places (i, j) left without a unit
    branch_extra: {(net, i): um} lengthens the Metal4 track of net in column i at its top
    ring_gap: cuts the first switch's ring with a 5 nm gap
    outer_ring: draws a second closed ring around the first switch
    outer_gap: cuts that second ring with a 5 nm gap
    ringless: draws the first switch without a ring
    bank: draws a driver bank ring holding hv_inv_x2, hv_inv_x4 and hv_nand2, each in its own ring
    bank_gap: (cell, um) cuts a gap of that width in the ring of one bank cell
    drop_labels, extra_labels: net labels left out, (text, kit layer name, x, y) added
    extra_top: adds a second top-level cell
    track_pieces: draws each Metal4 track as that many abutting rectangles
    untracked: nets drawn without Metal4 tracks
    reverse: writes every shape and label in reverse order
    comp_bus: draws a labelled COMP bus even where no place is assigned to COMP; a place
    assigned to COMP gets one anyway
    """
    layers = kit_layers.layers(CASE_LAYERS)
    path = case_path(name)
    shift = shift or {}
    branch_extra = branch_extra or {}
    offset, ground = default_groups(bits, size)
    places_per_side = size + 2
    centre = places_per_side // 2
    net_names = [f"B{bit}" for bit in range(bits)] + ["BOFF", "VSS"]
    if comp_bus or "COMP" in (assign or {}).values():
        net_names.append("COMP")
    shapes = []
    labels = []

    def add(layer, rect):
        shapes.append((layer, rect))

    # set out the switch cells and the driver bank below the buses
    array_width = (places_per_side - 1) * PITCH + PLATE
    per_row = max(1, int(array_width // RING_STEP))
    rows = max(1, math.ceil(switches / per_row))
    bank_left = ARRAY_LEFT - 3.0 + min(switches, per_row) * RING_STEP
    bank_height = bank_size()[1] if bank else 0.0
    bus_bottom = max(rows * RING_STEP, bank_height + 2.0) + 4.0
    array_bottom = bus_bottom + len(net_names) * BUS_STEP + 4.0

    def place_centre(i, j):
        return ARRAY_LEFT + i * PITCH, array_bottom + j * PITCH

    def bus_y(net):
        return bus_bottom + net_names.index(net) * BUS_STEP

    def track_x(net, i):
        return ARRAY_LEFT + i * PITCH - 1.8 + net_names.index(net) * TRACK_SLOT

    # give each place its net; dummies on the ring
    nets = {}
    for (a, b), net in assign_places(bits, size, offset, ground).items():
        nets[(centre + a, centre + b)] = net
    if assign:
        nets.update(assign)
    ring = set()
    for i in range(places_per_side):
        for j in range(places_per_side):
            if i in (0, places_per_side - 1) or j in (0, places_per_side - 1):
                ring.add((i, j))
    for place in list(nets) + list(ring):
        if place in omit:
            nets.pop(place, None)
            ring.discard(place)

    # draw the unit cell
    library = gdstk.Library("tremmet_cases", unit=1e-6, precision=1e-9)
    unit = library.new_cell("cap_unit")
    unit_shapes = [
        (layer, square(0, 0, size_um))
        for layer, size_um in (("Metal5.drawing", PLATE), ("MIM.drawing", MIM_SIZE),
                               ("Vmim.drawing", VMIM_SIZE), ("TopMetal1.drawing", TOP_PLATE))
    ]
    write_shapes(unit, unit_shapes, layers)

    # give the unit its own pins, one over the other, as the signed-off cap_unit has
    for text, layer in (("TOP", "TopMetal1.text"), ("BOT", "Metal5.text")):
        unit.add(gdstk.Label(text, (0, 0), layer=layers[layer][0], texttype=layers[layer][1]))

    # start the half
    half = library.new_cell("cdac_half")
    references = []

    # place units, active and dummy, with their Via4 down to the tracks
    places = {}
    for place in sorted(set(nets) | ring):
        net = nets.get(place, "dummy")
        dx, dy = shift.get(net, (0.0, 0.0))
        x, y = place_centre(*place)
        x, y = x + dx, y + dy
        references.append(gdstk.Reference(unit, (x, y)))
        places[place] = (x, y, net)
        if net != "dummy":
            add("Via4.drawing", square(track_x(net, place[0]) + dx, y, VIA))

    # join the top plates of neighbours: actives to TOP, dummies among themselves
    for (i, j), (x, y, net) in sorted(places.items()):
        for neighbour in ((i + 1, j), (i, j + 1)):
            if neighbour not in places:
                continue
            active = net != "dummy"
            if active != (places[neighbour][2] != "dummy"):
                continue
            x0, y0 = place_centre(i, j)
            x1, y1 = place_centre(*neighbour)
            add("TopMetal1.drawing", box(x0 - STRAP / 2, y0 - STRAP / 2, x1 + STRAP / 2, y1 + STRAP / 2))
    top_x, top_y = place_centre(centre - 1, centre - 1)
    labels.append(("TOP", "TopMetal1.text", top_x + PITCH / 2, top_y))

    # draw one Metal4 track per net and column, landing on its Metal3 bus
    track_top = place_centre(0, places_per_side - 2)[1] + 0.5
    tracks = {}
    for net in net_names:
        columns = sorted({i for (i, j), (x, y, n) in places.items() if n == net and n not in untracked})
        for i in columns:
            x = track_x(net, i)
            top = track_top + branch_extra.get((net, i), 0.0)
            bottom = bus_y(net) - BUS / 2
            cuts = [bottom + (top - bottom) * piece / track_pieces for piece in range(track_pieces + 1)]
            for y0, y1 in zip(cuts, cuts[1:]):
                add("Metal4.drawing", box(x - TRACK / 2, y0, x + TRACK / 2, y1))
            add("Via3.drawing", square(x, bus_y(net), VIA))
            tracks[(net, i)] = (x, bus_y(net) - BUS / 2, top)
        right = ARRAY_LEFT + (places_per_side - 1) * PITCH + 3.0
        add("Metal3.drawing", box(BUS_LEFT, bus_y(net) - BUS / 2, right, bus_y(net) + BUS / 2))
        if net not in drop_labels:
            labels.append((net, "TEXT.drawing", BUS_LEFT + 0.5, bus_y(net)))

    # draw the switches, each in a closed p+ ring
    transistors = []
    for index in range(switches):
        left = ARRAY_LEFT - 4.0 + (index % per_row) * RING_STEP
        bottom = 2.0 + (index // per_row) * RING_STEP
        gate = ("RST", "EN")[index] if switches <= 2 else f"S{index}"
        pmos = index % 2 == 1
        if not (ringless and index == 0):
            draw_ring(add, left, bottom, RING, RING, GAP if ring_gap and index == 0 else 0.0)
        transistors.append(draw_switch(add, labels, left, bottom, gate, pmos))
        if outer_ring and index == 0:
            draw_ring(add, left - 1.0, bottom - 1.0, RING + 2.0, RING + 2.0, GAP if outer_gap else 0.0)

    # draw the driver bank
    bank_cells = {}
    if bank:
        bank_cells = draw_bank(library, layers, references, labels, bank_left, 2.0, bank_gap)

    # add extra labels, then write everything in the order asked for
    labels += [(text, layer, x, y) for text, layer, x, y in extra_labels]
    items = [("shape", item) for item in shapes] + [("reference", item) for item in references]
    items += [("label", item) for item in labels]
    if reverse:
        items.reverse()
    for kind, item in items:
        if kind == "shape":
            write_shapes(half, [item], layers)
        elif kind == "reference":
            half.add(item)
        else:
            text, layer, x, y = item
            half.add(gdstk.Label(text, (x, y), layer=layers[layer][0], texttype=layers[layer][1]))
    if extra_top:
        spare = library.new_cell("spare")
        write_shapes(spare, [("Metal1.drawing", (0, 0, 1, 1))], layers)
    library.write_gds(path)

    units_x = [x for x, y, net in places.values()]
    units_y = [y for x, y, net in places.values()]
    return {
        "path": path,
        "centre": ((min(units_x) + max(units_x)) / 2, (min(units_y) + max(units_y)) / 2),
        "places": places,
        "place_centre": place_centre,
        "tracks": tracks,
        "buses": {net: bus_y(net) for net in net_names},
        "transistors": transistors,
        "bank": bank_cells,
    }


def write_shapes(cell, shapes, layers):
    """Adds rectangles given by kit layer name to a cell."""
    for layer, (x0, y0, x1, y1) in shapes:
        number, datatype = layers[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def draw_ring(add, left, bottom, width, height, gap=0.0):
    """Draws a ring of Activ and Metal1 with contacts under pSD, cut by a gap in its bottom side if gap > 0."""
    right, top = left + width, bottom + height
    inner = RING_WIDTH
    middle = left + width / 2
    sides = [
        box(left, top - inner, right, top),
        box(left, bottom + inner, left + inner, top - inner),
        box(right - inner, bottom + inner, right, top - inner),
    ]
    if gap > 0:
        sides.append(box(left, bottom, middle - gap / 2, bottom + inner))
        sides.append(box(middle + gap / 2, bottom, right, bottom + inner))
    else:
        sides.append(box(left, bottom, right, bottom + inner))

    # cover each side with Activ, Metal1 and a row of contacts
    for x0, y0, x1, y1 in sides:
        add("Activ.drawing", (x0, y0, x1, y1))
        add("Metal1.drawing", (x0, y0, x1, y1))
        along_x = x1 - x0 >= y1 - y0
        length = (x1 - x0) if along_x else (y1 - y0)
        count = int((length - 2 * CONTACT_END + CONTACT_PITCH - CONTACT) // CONTACT_PITCH)
        start = (length - (count - 1) * CONTACT_PITCH) / 2
        for k in range(count):
            offset = start + k * CONTACT_PITCH
            if along_x:
                add("Cont.drawing", square(x0 + offset, (y0 + y1) / 2, CONTACT))
            else:
                add("Cont.drawing", square((x0 + x1) / 2, y0 + offset, CONTACT))

    # cover the ring with pSD beyond the Activ, but flush with it at the ends of a gap
    margin = PSD_MARGIN
    add("pSD.drawing", box(left - margin, top - inner - margin, right + margin, top + margin))
    add("pSD.drawing", box(left - margin, bottom - margin, left + inner + margin, top + margin))
    add("pSD.drawing", box(right - inner - margin, bottom - margin, right + margin, top + margin))
    if gap > 0:
        add("pSD.drawing", box(left - margin, bottom - margin, middle - gap / 2, bottom + inner + margin))
        add("pSD.drawing", box(middle + gap / 2, bottom - margin, right + margin, bottom + inner + margin))
    else:
        add("pSD.drawing", box(left - margin, bottom - margin, right + margin, bottom + inner + margin))


def draw_switch(add, labels, left, bottom, gate, pmos):
    """Draws one MOS transistor with a gate contact; returns its channel centre and gate."""
    x = left + RING / 2
    y = bottom + 1.6

    # draw the device and its gate contact
    add("Activ.drawing", box(x - 0.5, y - 0.3, x + 0.5, y + 0.3))
    add("GatPoly.drawing", box(x - 0.225, y - 0.5, x + 0.225, y + 0.5))
    add("GatPoly.drawing", box(x - 0.25, y + 0.5, x + 0.25, y + 1.0))
    add("Cont.drawing", square(x, y + 0.75, 0.16))
    add("Metal1.drawing", square(x, y + 0.75, 0.4))
    labels.append((gate, "Metal1.text", x, y + 0.75))

    # make it a PMOS with pSD over its Activ, in an NWell
    if pmos:
        add("pSD.drawing", box(x - 0.7, y - 0.5, x + 0.7, y + 0.5))
        add("NWell.drawing", box(left + 0.5, bottom + 0.5, left + RING - 0.5, bottom + RING - 0.5))
    return (round(x, 3), round(y, 3), gate)


def draw_driver(nmos_width, pmos_width, gates, gap):
    """Draws a driver cell: NMOS and PMOS on common gates in a ring; returns shapes, size, channels, pads.

    Every gate crosses both devices, so one gate is an inverter and two are a NAND with its
    NMOS in series and its PMOS in parallel, as far as the geometry goes.
    """
    shapes = []

    def add(layer, rect):
        shapes.append((layer, rect))

    # set out the gates and the two devices
    gate_positions = [DRIVER_FIRST_GATE + k * DRIVER_GATE_PITCH for k in range(gates)]
    active_left = gate_positions[0] - DRIVER_ACTIVE_BEYOND
    active_right = gate_positions[-1] + DRIVER_ACTIVE_BEYOND
    width = active_right + active_left
    nmos = (DRIVER_NMOS_BOTTOM, DRIVER_NMOS_BOTTOM + nmos_width)
    pad_y = nmos[1] + DRIVER_PAD_SPACE
    pmos = (pad_y + DRIVER_PAD_SPACE, pad_y + DRIVER_PAD_SPACE + pmos_width)
    height = pmos[1] + DRIVER_TOP_SPACE

    # draw both devices, the PMOS under pSD in an NWell
    add("Activ.drawing", (active_left, nmos[0], active_right, nmos[1]))
    add("Activ.drawing", (active_left, pmos[0], active_right, pmos[1]))
    add("pSD.drawing", (active_left - 0.18, pmos[0] - 0.4, active_right + 0.18, pmos[1] + 0.4))
    add("NWell.drawing", (active_left - 0.62, pmos[0] - 0.62, active_right + 0.62, pmos[1] + 1.15))

    # draw each gate across both devices with a contact between them
    channels = []
    pads = []
    for k, x in enumerate(gate_positions):
        add("GatPoly.drawing", (x - GATE_LENGTH / 2, nmos[0] - 0.18, x + GATE_LENGTH / 2, pmos[1] + 0.18))
        add("Cont.drawing", square(x, pad_y, CONTACT))
        add("Metal1.drawing", square(x, pad_y, 0.31))
        channels += [(x, (nmos[0] + nmos[1]) / 2, k), (x, (pmos[0] + pmos[1]) / 2, k)]
        pads.append((x, pad_y, k))

    # close the cell in its own ring
    draw_ring(add, 0.0, 0.0, width, height, gap)
    return shapes, (width, height), channels, pads


def bank_size():
    """Returns the width and height of the driver bank ring, cells included."""
    sizes = [draw_driver(nmos, pmos, len(gates), 0.0)[1] for name, nmos, pmos, gates in DRIVERS]
    width = 2 * (RING_WIDTH + BANK_SPACE) + sum(size[0] for size in sizes) + BANK_SPACE * (len(sizes) - 1)
    height = 2 * (RING_WIDTH + BANK_SPACE) + max(size[1] for size in sizes)
    return width, height


def draw_bank(library, layers, references, labels, left, bottom, gap):
    """Draws the driver bank ring and its cells; returns each cell's channels and ring in the half.

    The gate nets are labelled in the half, on the Metal1 of each gate contact.
    """
    gapped_cell, gap_width = gap or (None, 0.0)

    # draw the bank ring as a cell of its own
    width, height = bank_size()
    ring_cell = library.new_cell("bank_ring")
    ring_shapes = []
    draw_ring(lambda layer, rect: ring_shapes.append((layer, rect)), 0.0, 0.0, width, height)
    write_shapes(ring_cell, ring_shapes, layers)
    references.append(gdstk.Reference(ring_cell, (left, bottom)))

    # place the cells in a row inside the ring
    found = {}
    x = left + RING_WIDTH + BANK_SPACE
    y = bottom + RING_WIDTH + BANK_SPACE
    for name, nmos, pmos, gates in DRIVERS:
        shapes, (cell_width, cell_height), channels, pads = draw_driver(
            nmos, pmos, len(gates), gap_width if name == gapped_cell else 0.0
        )
        cell = library.new_cell(name)
        write_shapes(cell, shapes, layers)
        references.append(gdstk.Reference(cell, (x, y)))
        for pad_x, pad_y, k in pads:
            labels.append((gates[k], "Metal1.text", x + pad_x, y + pad_y))
        found[name] = {
            "channels": sorted(
                (round(x + channel_x, 3), round(y + channel_y, 3), gates[k]) for channel_x, channel_y, k in channels
            ),
            "ring": (round(x, 3), round(y, 3), round(x + cell_width, 3), round(y + cell_height, 3)),
        }
        x += cell_width + BANK_SPACE
    return found


def write_garbled(name, length=4096):
    """Writes random bytes that are not a GDS stream."""
    path = case_path(name)
    generator = random.Random(7)
    with open(path, "wb") as stream:
        stream.write(bytes(generator.randrange(256) for _ in range(length)))
    return path
