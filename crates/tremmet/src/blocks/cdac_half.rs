//! Capacitor half: array, driver bank and reset switch

use crate::circuit::Subckt;
use crate::geom::{Nm, Point, Rect};
use crate::layout::{Direction, LayoutCell, LayoutDb, Use};
use crate::prim::hv_inv::{self, InvSize};
use crate::prim::hv_nand2::{self, NandSize};
use crate::prim::hv_switch::{self, SwitchSize};
use crate::prim::{guard_ring, via};
use crate::spec::Spec;
use crate::tech::{self, Layer, TM1_A, TV1_A, TV1_C, TV1_D};
use crate::tiler::{self, Counts, Group, Placement};

/// Output inverters by strength: one unit inverter drives up to this many units.
pub const UNITS_PER_STRENGTH: u32 = 32;

/// The driver cells, by strength.
pub const DRIVERS: [(&str, u32); 3] = [("hv_inv", 1), ("hv_inv_x2", 2), ("hv_inv_x4", 4)];

pub fn driver_size(strength: u32) -> InvSize {
    let unit = InvSize::default();
    InvSize {
        wn: unit.wn * strength as Nm,
        wp: unit.wp * strength as Nm,
        l: unit.l,
    }
}

/// The driver cell for a group of `units`.
pub fn driver_for(units: u32) -> &'static str {
    let need = units.div_ceil(UNITS_PER_STRENGTH);
    DRIVERS
        .iter()
        .find(|(_, s)| *s >= need)
        .unwrap_or(&DRIVERS[DRIVERS.len() - 1])
        .0
}

/// Ports in netlist order.
pub fn ports(bits: u32) -> Vec<String> {
    let mut out = vec!["TOP".to_string()];
    out.extend((0..bits).map(|k| format!("D[{k}]")));
    out.extend(["RST", "VDD", "VSS"].map(String::from));
    out
}

/// Bottom-plate net of a group.
pub fn bottom_net(group: Group) -> String {
    match group {
        Group::Bit(k) => format!("B{k}"),
        Group::Offset => "BOFF".into(),
        Group::Term | Group::Ground | Group::Dummy => "VSS".into(),
        Group::Free => unreachable!("a free place holds no unit"),
    }
}

/// The schematic, from the spec alone: unit counts never come from the tiler.
pub fn circuit(spec: &Spec) -> Subckt {
    let counts = Counts::for_bits(spec.bits);
    let port_names = ports(spec.bits);
    let port_refs: Vec<&str> = port_names.iter().map(String::as_str).collect();
    let mut s = Subckt::new("cdac_half", &port_refs);
    let unit = [("w", spec.unit.w as f64 / 1e9), ("l", spec.unit.l as f64 / 1e9)];

    // enable: RST low and a delayed copy of it low, so nothing moves before the switch is off
    s.add("DLY1", DELAY, &["RST", "DL1", "VDD", "VSS"], &[]);
    s.add("DLY2", DELAY, &["DL1", "DL2", "VDD", "VSS"], &[]);
    s.add("DLY3", DELAY, &["DL2", "RSTDN", "VDD", "VSS"], &[]);
    s.add("RSTN", "hv_inv", &["RST", "RSTN", "VDD", "VSS"], &[]);
    s.add("ENG", "hv_nand2", &["RSTN", "RSTDN", "ENN", "VDD", "VSS"], &[]);
    s.add("ENB", "hv_inv", &["ENN", "EN", "VDD", "VSS"], &[]);

    // offset group follows the enable
    s.add("OFF", driver_for(counts.offset), &["ENN", "BOFF", "VDD", "VSS"], &[]);

    // code bits: a gate and a driver each
    for k in 0..spec.bits {
        let (d, dn, b) = (format!("D[{k}]"), format!("DN{k}"), format!("B{k}"));
        s.add(&format!("DRV{k}A"), "hv_nand2", &[&d, "EN", &dn, "VDD", "VSS"], &[]);
        s.add(&format!("DRV{k}B"), driver_for(1 << k), &[&dn, &b, "VDD", "VSS"], &[]);
    }
    s.add("RESET", "hv_switch", &["TOP", "RST", "VSS"], &[]);

    // capacitor units
    for group in counts.groups() {
        let bottom = bottom_net(group);
        for i in 0..counts.of(group) {
            s.add(&format!("C_{group}_{i}"), tech::CAP_CMIM, &["TOP", &bottom], &unit);
        }
    }
    for i in 0..counts.of(Group::Dummy) {
        s.add(&format!("C_DUMMY_{i}"), tech::CAP_CMIM, &["VSS", "VSS"], &unit);
    }
    s
}

/// Delay inverter of the enable.
pub const DELAY: &str = "hv_inv_long";

/// Long channels slow the enable by their own gate capacitance, so the code bits and the
/// offset group wait well past the reset switch's turn-off on every RST edge up to 10 ns.
pub fn delay_size() -> InvSize {
    InvSize {
        wn: 600,
        wp: 1200,
        l: 5000,
    }
}

/// Inverters and gates below cdac_half, by cell name.
pub fn leaf_inverters() -> Vec<(&'static str, InvSize)> {
    let mut out: Vec<(&str, InvSize)> = DRIVERS.iter().map(|(n, s)| (*n, driver_size(*s))).collect();
    out.push((DELAY, delay_size()));
    out
}

/// Subcircuits below cdac_half.
pub fn leaf_circuits() -> Vec<Subckt> {
    let mut out: Vec<Subckt> = leaf_inverters()
        .iter()
        .map(|(name, size)| hv_inv::circuit(name, size))
        .collect();
    out.push(hv_nand2::circuit("hv_nand2", &NandSize::default()));
    out.push(hv_switch::circuit("hv_switch", &SwitchSize::default()));
    out
}

/// Lane of a net under a column, counted from the column's left edge.
///
/// The lanes nearest a plate's edges see the most fringe from the top-plate straps above
/// the gaps, so they carry VSS and the offset group, where it only adds to C_par and to
/// the offset, and the bits run in the lanes between.
fn lane(bits: u32, net: &str) -> u32 {
    match net {
        "VSS" => 0,
        "BOFF" => bits + 1,
        "TOP" => bits + 2,
        bit => 1 + bit[1..].parse::<u32>().expect("bit nets are B<k>"),
    }
}

/// Nets with a Metal4 lane and a bus, in lane order.
fn lane_nets(bits: u32) -> Vec<String> {
    let mut out = vec!["VSS".to_string()];
    out.extend((0..bits).map(|k| format!("B{k}")));
    out.push("BOFF".to_string());
    out
}

/// Nets whose units sit in a column.
fn column_nets(placement: &Placement, column: u32) -> Vec<String> {
    let mut out: Vec<String> = Vec::new();
    for row in 0..placement.size {
        let group = placement.at(column, row);
        if group != Group::Free {
            let net = bottom_net(group);
            if !out.contains(&net) {
                out.push(net);
            }
        }
    }
    out
}

/// Metal3 levels of the nets between gates, above the gate pads and below the ties of the
/// unit-width cells.
const LEVEL_FIRST: Nm = 2700;
const LEVEL_PITCH: Nm = 500;
const LEVEL_CEILING: Nm = 4500;
const LEVEL_CLEAR: Nm = 800;

/// Shortest Metal2 stub of 200 nm width that meets the M2.d area.
const STUB_MIN: Nm = 720;

const LANE_FIRST: Nm = 150;
const LANE_PITCH: Nm = 410;
const TRACK: Nm = 200;
const BUS: Nm = 200;
const BUS_PITCH: Nm = 410;

/// Geometry shared by the layout steps.
struct Frame {
    bits: u32,
    pitch: (Nm, Nm),
    plate: Nm,
    size: u32,
    /// Lower-left corner of place (0, 0).
    origin: Point,
    /// Each unit's TopMetal1 plate, relative to its place.
    top_plate: Rect,
}

impl Frame {
    fn place(&self, column: u32, row: u32) -> Point {
        Point::new(
            self.origin.x + column as Nm * self.pitch.0,
            self.origin.y + row as Nm * self.pitch.1,
        )
    }

    fn lane_x(&self, column: u32, net: &str) -> Nm {
        self.place(column, 0).x + LANE_FIRST + lane(self.bits, net) as Nm * LANE_PITCH + TRACK / 2
    }

    fn plate_centre(&self, column: u32, row: u32) -> Point {
        let p = self.place(column, row);
        let c = self.top_plate.centre();
        Point::new(p.x + c.x, p.y + c.y)
    }

    fn bus_y(&self, net: &str) -> Nm {
        self.origin.y - 3500 - lane(self.bits, net) as Nm * BUS_PITCH
    }

    fn top_edge(&self) -> Nm {
        self.place(0, self.size - 1).y + self.plate
    }
}

/// Every layout cell of a capacitor half, cdac_half last.
pub fn layout(spec: &Spec, db: &mut LayoutDb) -> Result<(), String> {
    let counts = Counts::for_bits(spec.bits);
    let placement = tiler::place(&counts);
    let unit = db.cell("cap_unit").ok_or("cap_unit is drawn before the half")?.clone();
    let plate = unit.shapes_on(Layer::Metal5).next().expect("unit has a plate").width();
    let top_plate = *unit.shapes_on(Layer::TopMetal1).next().expect("unit has a top plate");
    let frame = Frame {
        bits: spec.bits,
        pitch: spec.pitch,
        plate,
        size: placement.size,
        origin: Point::new(6000, 0),
        top_plate,
    };

    // lanes must fit under the plate
    let last_lane = LANE_FIRST + (spec.bits as Nm + 1) * LANE_PITCH + TRACK;
    if last_lane > plate {
        return Err(format!(
            "{} lanes of Metal4 need {} um under a {} um plate; widen the unit",
            spec.bits + 2,
            last_lane as f64 / 1000.0,
            plate as f64 / 1000.0
        ));
    }

    // gate and switch
    db.add(hv_nand2::layout("hv_nand2", &NandSize::default()));
    db.add(hv_switch::layout("hv_switch", &SwitchSize::default()));

    // leaf vias
    db.add(via_cell());

    // rows and tracks
    for row in 0..placement.size {
        db.add(row_cell(&frame, &placement, row));
    }
    db.add(tracks_cell(&frame, &placement));

    // driver bank below the buses
    let mut half = LayoutCell::new("cdac_half");
    half_top(&frame, &placement, &counts, db, &mut half)?;
    db.add(half);
    db.normalise("cdac_half");
    Ok(())
}

/// One Via4 from a bottom plate down to its lane.
fn via_cell() -> LayoutCell {
    let mut cell = LayoutCell::new("cdac_via4");
    cell.rect(Layer::Via4, Rect::centred(Point::new(0, 0), via::CUT, via::CUT));
    cell.rect(Layer::Metal4, Rect::centred(Point::new(0, 0), TRACK, via::CUT + 100));
    cell
}

fn row_cell(frame: &Frame, placement: &Placement, row: u32) -> LayoutCell {
    let mut cell = LayoutCell::new(&format!("cdac_row{row}"));
    let strap = TM1_A.value;
    let is_top = |g: Group| !matches!(g, Group::Dummy);
    for column in 0..placement.size {
        let group = placement.at(column, row);
        let corner = frame.place(column, row);
        let centre = frame.plate_centre(column, row);
        if group == Group::Free {
            top_via(&mut cell, frame, column, row);
        } else {
            cell.place("cap_unit", &format!("U{column}"), corner);
            let net = bottom_net(group);
            let at = Point::new(frame.lane_x(column, &net), corner.y + frame.plate / 2);
            cell.place("cdac_via4", &format!("V{column}"), at);
        }

        // top-plate straps to the right and up, within the same mesh
        if column + 1 < placement.size {
            let right = placement.at(column + 1, row);
            if is_top(group) == is_top(right) {
                let end = frame.plate_centre(column + 1, row);
                cell.rect_nm(Layer::TopMetal1, centre.x, centre.y - strap / 2, end.x, centre.y + strap / 2);
            }
        }
        if row + 1 < placement.size {
            let up = placement.at(column, row + 1);
            if is_top(group) == is_top(up) {
                let end = frame.plate_centre(column, row + 1);
                cell.rect_nm(Layer::TopMetal1, centre.x - strap / 2, centre.y, centre.x + strap / 2, end.y);
            }
        }
    }
    cell
}

/// The top plate's way down at the free place: TopVia1, Metal5, Via4 onto the TOP lane.
fn top_via(cell: &mut LayoutCell, frame: &Frame, column: u32, row: u32) {
    let centre = frame.plate_centre(column, row);
    let corner = frame.place(column, row);
    cell.rect(
        Layer::TopMetal1,
        frame.top_plate.shift(corner.x, corner.y),
    );
    cell.rect(Layer::TopVia1, Rect::centred(centre, TV1_A.value, TV1_A.value));
    let lane = frame.lane_x(column, "TOP");
    let m5 = Rect::new(
        centre.x - TV1_A.value / 2 - TV1_C.value,
        centre.y - TV1_A.value / 2 - TV1_C.value,
        lane + via::PAD / 2,
        centre.y + TV1_A.value / 2 + TV1_C.value,
    );
    cell.rect(Layer::Metal5, m5);
    cell.rect(Layer::Via4, Rect::centred(Point::new(lane, centre.y), via::CUT, via::CUT));
    cell.rect(Layer::Metal4, Rect::centred(Point::new(lane, centre.y), TRACK, via::PAD));
}

/// Metal4 lanes down every column onto the Metal3 buses.
fn tracks_cell(frame: &Frame, placement: &Placement) -> LayoutCell {
    let mut cell = LayoutCell::new("cdac_tracks");
    let top = frame.top_edge() - frame.plate / 2 + via::PAD / 2;
    for column in 0..placement.size {
        let used = column_nets(placement, column);
        for net in lane_nets(frame.bits) {
            if !used.contains(&net) {
                continue;
            }
            let x = frame.lane_x(column, &net);
            let bus = frame.bus_y(&net);
            cell.rect_nm(Layer::Metal4, x - TRACK / 2, bus - via::CUT / 2 - 50, x + TRACK / 2, top);
            via::cut(&mut cell, 3, Point::new(x, bus));
        }
    }
    cell
}

/// Placed driver or switch, with its cell's pins moved into the half's frame.
struct Placed {
    origin: Point,
    cell: LayoutCell,
}

impl Placed {
    fn pin(&self, name: &str) -> Rect {
        let p = self.cell.pins.iter().find(|p| p.name == name).expect("cell has the pin");
        p.rect.shift(self.origin.x, self.origin.y)
    }
}

fn half_top(
    frame: &Frame,
    placement: &Placement,
    counts: &Counts,
    db: &mut LayoutDb,
    half: &mut LayoutCell,
) -> Result<(), String> {
    // array rows and lanes
    for row in 0..placement.size {
        half.place(&format!("cdac_row{row}"), &format!("R{row}"), Point::new(0, 0));
    }
    half.place("cdac_tracks", "T", Point::new(0, 0));

    let left = frame.origin.x - 3000;
    let lowest_bus = lane_nets(frame.bits)
        .iter()
        .map(|net| frame.bus_y(net))
        .min()
        .expect("there are buses")
        - BUS / 2;

    // dummy top plates to VSS outside the corner
    let corner = frame.plate_centre(0, 0);
    let stack = Point::new(corner.x, frame.origin.y - 2000);
    let strap = TM1_A.value;
    half.rect_nm(Layer::TopMetal1, corner.x - strap / 2, stack.y, corner.x + strap / 2, corner.y);
    half.rect(Layer::TopMetal1, Rect::centred(stack, strap, strap));
    half.rect(Layer::TopVia1, Rect::centred(stack, TV1_A.value, TV1_A.value));
    half.rect(Layer::Metal5, Rect::centred(stack, TV1_A.value + 2 * TV1_C.value + 200, TV1_A.value + 2 * TV1_C.value + 200));
    via::cut(half, 4, stack);
    let vss_lane = frame.lane_x(0, "VSS");
    half.rect_nm(
        Layer::Metal4,
        vss_lane.min(stack.x) - via::PAD / 2,
        stack.y - TRACK / 2,
        vss_lane.max(stack.x) + via::PAD / 2,
        stack.y + TRACK / 2,
    );
    debug_assert!(TV1_D.value * 2 + TV1_A.value <= strap);

    // driver row under the buses
    let bank_top = lowest_bus - 3000;
    let gap = 600;
    let mut order: Vec<(String, String)> = vec![
        ("DLY1".into(), DELAY.into()),
        ("DLY2".into(), DELAY.into()),
        ("DLY3".into(), DELAY.into()),
        ("RSTN".into(), "hv_inv".into()),
        ("ENG".into(), "hv_nand2".into()),
        ("ENB".into(), "hv_inv".into()),
        ("OFF".into(), driver_for(counts.offset).into()),
    ];
    for k in 0..frame.bits {
        order.push((format!("DRV{k}A"), "hv_nand2".into()));
        order.push((format!("DRV{k}B"), driver_for(1 << k).into()));
    }
    let tallest = order
        .iter()
        .map(|(_, c)| db.extent(c).unwrap().height())
        .max()
        .unwrap();
    let bank_y = bank_top - tallest;
    let mut cursor = frame.origin.x;
    let mut placed: Vec<(String, Placed)> = Vec::new();
    for (name, cell_name) in &order {
        let cell = db.cell(cell_name).unwrap().clone();
        let width = db.extent(cell_name).unwrap().width();
        half.place(cell_name, name, Point::new(cursor, bank_y));
        placed.push((name.clone(), Placed { origin: Point::new(cursor, bank_y), cell }));
        cursor += width + gap;
    }
    let bank_right = cursor - gap;
    let get = |name: &str| &placed.iter().find(|(n, _)| n == name).unwrap().1;

    // buses across the array and the bank
    let right = (frame.place(placement.size - 1, 0).x + frame.pitch.0).max(bank_right);
    for net in lane_nets(frame.bits) {
        let y = frame.bus_y(&net);
        half.rect_nm(Layer::Metal3, left, y - BUS / 2, right, y + BUS / 2);
        half.label(&net, Point::new(left + BUS / 2, y));
    }

    // bank ring around the drivers, in a cell of its own
    let bank_inner = Rect::new(frame.origin.x - 700, bank_y - 700, bank_right + 700, bank_top + 700);
    let mut ring_cell = LayoutCell::new("cdac_bank_ring");
    let ring = guard_ring::draw(&mut ring_cell, bank_inner);
    db.add(ring_cell);
    half.place("cdac_bank_ring", "BANK", Point::new(0, 0));

    // ground every driver ring to the bank ring
    for (_, p) in &placed {
        let vss = p.pin("VSS");
        half.rect_nm(Layer::Metal1, vss.x0 - 800, vss.y0, vss.x1 + 800, vss.y1);
    }
    let first = get("DLY1").pin("VSS");
    half.rect_nm(Layer::Metal1, ring.inner.x0 - 10, first.y0, first.x0, first.y1);

    // supply rail over the drivers on Metal3
    let rail_y = bank_top + 350;
    half.rect_nm(Layer::Metal3, ring.outer.x0, rail_y - 150, bank_right, rail_y + 150);
    for (_, p) in &placed {
        let vdd = p.pin("VDD");
        let at = Point::new(vdd.x0 + via::PAD / 2 - 50, vdd.centre().y);
        via::stack_above(half, 1, 2, at);
        half.rect_nm(Layer::Metal2, at.x - 100, at.y, at.x + 100, rail_y);
        via::stack(half, 2, 3, Point::new(at.x, rail_y));
    }

    // inputs from the lower edge
    let pin_depth = 1000;
    let bottom = ring.outer.y0 - 2500;
    let mut input_pins: Vec<(String, Rect)> = Vec::new();
    let mut input = |half: &mut LayoutCell, name: &str, pad: Rect| {
        let at = pad.centre();
        via::cut(half, 1, at);
        let stub = half.rect_nm(Layer::Metal2, at.x - 100, bottom, at.x + 100, at.y + 145);
        input_pins.push((name.to_string(), Rect::new(stub.x0, bottom, stub.x1, bottom + pin_depth)));
    };
    for k in 0..frame.bits {
        input(half, &format!("D[{k}]"), get(&format!("DRV{k}A")).pin("A"));
    }
    input(half, "RST", get("DLY1").pin("A"));

    // outputs up to their buses
    let output = |half: &mut LayoutCell, pin: Rect, net: &str| {
        let at = Point::new(pin.x0 + 145, pin.centre().y);
        via::cut(half, 1, at);
        let bus = frame.bus_y(net);
        half.rect_nm(Layer::Metal2, at.x - 145, at.y - 145, at.x + 100, bus + 145);
        via::cut(half, 2, Point::new(at.x, bus));
    };
    for k in 0..frame.bits {
        output(half, get(&format!("DRV{k}B")).pin("Y"), &format!("B{k}"));
    }
    output(half, get("OFF").pin("Y"), "BOFF");

    // nets between cells on Metal3 levels over the gates
    let mut nets: Vec<(&str, Vec<(&str, &str)>)> = vec![
        ("RST", vec![("DLY1", "A"), ("RSTN", "A")]),
        ("DL1", vec![("DLY1", "Y"), ("DLY2", "A")]),
        ("DL2", vec![("DLY2", "Y"), ("DLY3", "A")]),
        ("RSTDN", vec![("DLY3", "Y"), ("ENG", "B")]),
        ("RSTN", vec![("RSTN", "Y"), ("ENG", "A")]),
        ("ENN", vec![("ENG", "Y"), ("ENB", "A"), ("OFF", "A")]),
    ];
    let en_pins: Vec<(String, &str)> = std::iter::once(("ENB".to_string(), "Y"))
        .chain((0..frame.bits).map(|k| (format!("DRV{k}A"), "B")))
        .collect();
    let links: Vec<(String, Vec<(String, &str)>)> = (0..frame.bits)
        .map(|k| (format!("DN{k}"), vec![(format!("DRV{k}A"), "Y"), (format!("DRV{k}B"), "A")]))
        .collect();
    let en_refs: Vec<(&str, &str)> = en_pins.iter().map(|(c, p)| (c.as_str(), *p)).collect();
    nets.push(("EN", en_refs));
    for (net, pins) in &links {
        nets.push((net.as_str(), pins.iter().map(|(c, p)| (c.as_str(), *p)).collect()));
    }
    let level_base = bank_y + LEVEL_FIRST;
    let mut level_ends: Vec<Nm> = Vec::new();
    let mut spans: Vec<(Nm, Nm, &str, Vec<Point>)> = nets
        .iter()
        .map(|(net, pins)| {
            let points: Vec<Point> = pins
                .iter()
                .map(|(cell, pin)| {
                    let r = get(cell).pin(pin);
                    if *pin == "Y" {
                        Point::new(r.x0 + 145, r.centre().y)
                    } else {
                        r.centre()
                    }
                })
                .collect();
            let x0 = points.iter().map(|p| p.x).min().unwrap();
            let x1 = points.iter().map(|p| p.x).max().unwrap();
            (x0, x1, *net, points)
        })
        .collect();
    spans.sort_by_key(|s| s.0);
    for (x0, x1, net, points) in &spans {
        let level = match level_ends.iter().position(|end| *end + LEVEL_CLEAR < *x0) {
            Some(i) => i,
            None => {
                level_ends.push(Nm::MIN);
                level_ends.len() - 1
            }
        };
        level_ends[level] = *x1;
        let y = level_base + level as Nm * LEVEL_PITCH;
        if y + via::PAD > bank_y + LEVEL_CEILING {
            return Err(format!("net {net} needs a Metal3 level above the gates' ties"));
        }
        half.rect_nm(Layer::Metal3, x0 - 145, y - 100, x1 + 145, y + 100);
        for p in points {
            via::cut(half, 1, *p);
            via::cut(half, 2, Point::new(p.x, y));
            let (low, high) = (p.y.min(y) - 145, (p.y.max(y) + 145).max(p.y.min(y) - 145 + STUB_MIN));
            half.rect_nm(Layer::Metal2, p.x - 100, low, p.x + 100, high);
        }
    }

    // reset switch in its own ring beside the bank
    let switch_cell = db.cell("hv_switch").unwrap().clone();
    let switch_origin = Point::new(ring.outer.x1 + 1500, bank_y);
    half.place("hv_switch", "RESET", switch_origin);
    let switch = Placed { origin: switch_origin, cell: switch_cell };
    let switch_vss = switch.pin("VSS");
    half.rect_nm(Layer::Metal1, ring.outer.x1 - 150, switch_vss.y0, switch_vss.x0 + 150, switch_vss.y1);

    // gate to RST under the bank on Metal3
    let gate = switch.pin("G");
    let rst = input_pins.iter().find(|(n, _)| n == "RST").unwrap().1;
    let link_y = ring.outer.y0 - 1200;
    via::stack_above(half, 1, 2, gate.centre());
    half.rect_nm(Layer::Metal2, gate.centre().x - 100, link_y, gate.centre().x + 100, gate.centre().y);
    via::stack(half, 2, 3, Point::new(gate.centre().x, link_y));
    via::stack(half, 2, 3, Point::new(rst.centre().x, link_y));
    half.rect_nm(Layer::Metal3, rst.centre().x, link_y - 150, gate.centre().x, link_y + 150);

    // drain up to the top plate's lane
    let drain = switch.pin("D");
    let drain_at = Point::new(drain.x1 - via::PAD / 2, drain.centre().y);
    via::stack_above(half, 1, 4, drain_at);
    let centre_column = placement.size / 2;
    let top_lane = frame.lane_x(centre_column, "TOP");
    let free = frame.plate_centre(centre_column, centre_column);
    let jog_y = lowest_bus - 1200;
    half.rect_nm(Layer::Metal4, top_lane - TRACK / 2, jog_y - TRACK / 2, top_lane + TRACK / 2, free.y);
    half.rect_nm(Layer::Metal4, top_lane - TRACK / 2, jog_y - TRACK / 2, drain_at.x + TRACK / 2, jog_y + TRACK / 2);
    half.rect_nm(Layer::Metal4, drain_at.x - TRACK / 2, drain_at.y, drain_at.x + TRACK / 2, jog_y + TRACK / 2);

    // VSS bus down to the bank ring
    let vss_bus = frame.bus_y("VSS");
    let drop = Point::new(ring.outer.x0 + guard_ring::WIDTH, vss_bus);
    via::cut(half, 2, drop);
    half.rect_nm(Layer::Metal2, drop.x - 100, ring.sides[1].centre().y, drop.x + 100, drop.y + 145);
    via::stack_above(half, 1, 2, Point::new(drop.x, ring.sides[1].centre().y));

    // ports
    let side = 2 * via::PAD;
    for (name, rect) in &input_pins {
        half.pin(name, Layer::Metal2, *rect, Direction::Input, Use::Signal);
    }
    let top_pin = half.rect_nm(Layer::Metal4, drain_at.x - TRACK / 2, jog_y - TRACK / 2, drain_at.x + TRACK / 2, jog_y + TRACK / 2);
    half.pin("TOP", Layer::Metal4, top_pin, Direction::Output, Use::Analog);
    let vdd = Rect::new(ring.outer.x0, rail_y - 150, ring.outer.x0 + side, rail_y + 150);
    half.pin("VDD", Layer::Metal3, vdd, Direction::Inout, Use::Power);
    let vss = half.rect(Layer::Metal1, ring.sides[0]);
    half.pin("VSS", Layer::Metal1, vss, Direction::Inout, Use::Ground);
    Ok(())
}
