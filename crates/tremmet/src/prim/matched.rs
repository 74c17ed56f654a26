//! Matched rows of fingers

use crate::circuit::Subckt;
use crate::geom::{fmt_um, Nm, Point, Rect};
use crate::layout::{Direction, LayoutCell, Use};
use crate::prim::mos::{self, Polarity, Row, BUS, BUS_CLEAR, BUS_PITCH};
use crate::prim::{guard_ring, via};
use crate::tech::{self, Layer, CNT_A, CNT_C, GAT_A3, GAT_A4, GRID, LU_A, M1_C1, NW_C1, NW_E, TGO_B};

/// Order of the units along the row.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Pattern {
    /// Units in turn, spread by their share of each device.
    Interdigitated,
    /// A palindrome, so that every device's centroid lies at the centre of the row.
    CommonCentroid,
}

/// One device of a matched row.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Device {
    /// Instance name in the schematic, without the X.
    pub name: String,
    pub gate: String,
    pub drain: String,
    /// Units of two fingers about one drain.
    pub units: u32,
}

/// Devices of one polarity and size in a row that share one source, with a dummy finger at
/// each end whose gate and diffusions are on the source.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Matched {
    pub polarity: Polarity,
    /// Width of one finger, nm.
    pub w: Nm,
    pub l: Nm,
    pub devices: Vec<Device>,
    pub source: String,
    pub pattern: Pattern,
}

/// Substrate net, which the guard ring ties.
pub const SUBSTRATE: &str = "VSS";

/// Name of the dummies' element in the schematic.
pub const DUMMY: &str = "MDUMMY";

/// Margin from everything inside a ring to its inner edge: TGO.b and NW.f, and pSD.b between
/// the ring's implant and a PMOS row's.
const RING_CLEAR: Nm = 350;

/// Space between the end of a bus and a vertical link past it.
const LINK_SPACE: Nm = 300;

/// A Metal2 bus of a net at height y from x0 to x1.
struct Span {
    net: String,
    y: Nm,
    x0: Nm,
    x1: Nm,
}

/// Units of every device along a row, by device index.
pub fn order(units: &[u32], pattern: Pattern) -> Result<Vec<usize>, String> {
    if units.is_empty() || units.contains(&0) {
        return Err(format!("every device needs at least one unit, not {units:?}"));
    }
    let total: u32 = units.iter().sum();
    match pattern {
        Pattern::Interdigitated => {
            // take the device with the largest share still to place
            let mut placed = vec![0u32; units.len()];
            let mut out = Vec::new();
            for _ in 0..total {
                let next = (0..units.len())
                    .max_by(|&a, &b| {
                        let left = (units[a] - placed[a]) as u64 * units[b] as u64;
                        let right = (units[b] - placed[b]) as u64 * units[a] as u64;
                        left.cmp(&right).then(b.cmp(&a))
                    })
                    .expect("devices are not empty");
                placed[next] += 1;
                out.push(next);
            }
            Ok(out)
        }
        Pattern::CommonCentroid => {
            // at most one odd count, and only with an odd total, which takes the centre
            let odd: Vec<usize> = (0..units.len()).filter(|&i| units[i] % 2 == 1).collect();
            if odd.len() != (total % 2) as usize {
                return Err(format!(
                    "units {units:?} have no common-centroid order; at most one device may have an odd count"
                ));
            }

            // half the row, the device with the most still to place first, mirrored
            let mut left_over: Vec<u32> = units.iter().map(|u| u / 2).collect();
            let mut half = Vec::new();
            while left_over.iter().any(|&n| n > 0) {
                let next = (0..units.len())
                    .max_by(|&a, &b| left_over[a].cmp(&left_over[b]).then(b.cmp(&a)))
                    .expect("devices are not empty");
                left_over[next] -= 1;
                half.push(next);
            }
            let mut out = half.clone();
            out.extend(odd);
            out.extend(half.iter().rev());
            Ok(out)
        }
    }
}

/// Distinct names in order of first appearance.
fn distinct<'a>(names: impl IntoIterator<Item = &'a str>) -> Vec<String> {
    let mut out: Vec<String> = Vec::new();
    for name in names {
        if !out.iter().any(|n| n == name) {
            out.push(name.to_string());
        }
    }
    out
}

impl Matched {
    fn model(&self) -> &'static str {
        match self.polarity {
            Polarity::N => tech::HV_NMOS,
            Polarity::P => tech::HV_PMOS,
        }
    }

    /// The body: the substrate under an NMOS row, the row's own well, tied to its source,
    /// under a PMOS row.
    pub fn body(&self) -> &str {
        match self.polarity {
            Polarity::N => SUBSTRATE,
            Polarity::P => &self.source,
        }
    }

    pub fn gates(&self) -> Vec<String> {
        distinct(self.devices.iter().map(|d| d.gate.as_str()))
    }

    pub fn drains(&self) -> Vec<String> {
        distinct(self.devices.iter().map(|d| d.drain.as_str()))
    }

    /// Ports in netlist order: gates, then drains not yet named, the source and the substrate.
    pub fn ports(&self) -> Vec<String> {
        let mut names = self.gates();
        names.extend(self.drains());
        let mut out = distinct(names.iter().map(String::as_str));
        out.push(self.source.clone());
        out.push(SUBSTRATE.to_string());
        out
    }

    /// Checks the sizes and nets, naming the cell.
    pub fn check(&self, name: &str) -> Result<(), String> {
        let fail = |message: String| Err(format!("{name}: {message}"));
        let min_w = 2 * CNT_C.value + CNT_A.value;
        if self.w < min_w || self.w % GRID != 0 {
            return fail(format!("finger width {} um must be at least {} um and on the 5 nm grid", fmt_um(self.w), fmt_um(min_w)));
        }
        let min_l = match self.polarity {
            Polarity::N => GAT_A3,
            Polarity::P => GAT_A4,
        };
        if self.l < min_l.value || self.l % GRID != 0 {
            return fail(format!("length {} um must be at least {} um ({}) and on the 5 nm grid", fmt_um(self.l), fmt_um(min_l.value), min_l.name));
        }
        let names = distinct(self.devices.iter().map(|d| d.name.as_str()));
        if names.len() != self.devices.len() || names.iter().any(|n| n == DUMMY) {
            return fail(format!("device names {names:?} must be distinct and other than {DUMMY}"));
        }
        for device in &self.devices {
            for net in [&device.gate, &device.drain] {
                if *net == self.source || net == SUBSTRATE {
                    return fail(format!("{} may not have {net} on a gate or drain", device.name));
                }
            }
        }
        let linked = self.gates().iter().filter(|g| self.drains().contains(g)).count();
        if linked > 1 {
            return fail(format!("{linked} nets are both gate and drain; the row links one"));
        }
        order(&self.units(), self.pattern).map(|_| ()).or_else(fail)
    }

    fn units(&self) -> Vec<u32> {
        self.devices.iter().map(|d| d.units).collect()
    }

    /// Device of each finger along the row, None for the two dummies.
    pub fn fingers(&self) -> Result<Vec<Option<usize>>, String> {
        let units = order(&self.units(), self.pattern)?;
        let mut out = vec![None];
        for device in units {
            out.push(Some(device));
            out.push(Some(device));
        }
        out.push(None);
        Ok(out)
    }

    /// The schematic: one element per device, w summed over its fingers and ng their count, and
    /// one for the two dummies, whose terminals are all on the source.
    ///
    /// Sign-off merges parallel fingers before it compares sizes, so one element per finger
    /// matches as well. The shorter form is written because it simulates the same: with the
    /// kit's tt models, ngspice gave the same drain current to seven digits for one element of
    /// w=4u ng=4 and for four of w=1u, for both polarities at L = 1 um and 2 um, VDS = 1.65 V
    /// and VGS from 0.6 V to 2.0 V.
    pub fn circuit(&self, name: &str) -> Subckt {
        let ports = self.ports();
        let port_refs: Vec<&str> = ports.iter().map(String::as_str).collect();
        let mut s = Subckt::new(name, &port_refs);
        let body = self.body().to_string();
        let size = |fingers: u32| {
            [
                ("w", (self.w * fingers as Nm) as f64 / 1e9),
                ("l", self.l as f64 / 1e9),
                ("ng", fingers as f64),
            ]
        };
        for d in &self.devices {
            s.add(&d.name, self.model(), &[&d.drain, &d.gate, &self.source, &body], &size(2 * d.units));
        }
        let source = self.source.as_str();
        s.add(DUMMY, self.model(), &[source, source, source, &body], &size(2));
        s
    }

    /// Draws the row with its buses, the well of a PMOS row and a closed substrate ring.
    pub fn layout(&self, name: &str) -> Result<LayoutCell, String> {
        self.check(name)?;
        let fingers = self.fingers()?;
        let mut cell = LayoutCell::new(name);
        let row = mos::row(&mut cell, self.polarity, self.w, self.l, fingers.len() as u32, 0, 0);
        let oxide = cell.rect(Layer::ThickGateOx, mos::thick_oxide_row(&row));

        // drains between the two fingers of a unit, the source everywhere else; the source bus
        // runs between the first drain's bus and the others' to keep the drains apart
        let bottom_nets = {
            let drains = self.drains();
            let mut nets = vec![drains[0].clone(), self.source.clone()];
            nets.extend(drains[1..].iter().cloned());
            nets
        };
        let source_bus = 1;
        let diffusion_nets: Vec<&str> = (0..row.diffusions.len())
            .map(|j| match fingers.get(j) {
                Some(Some(device)) if j % 2 == 0 => self.devices[*device].drain.as_str(),
                _ => self.source.as_str(),
            })
            .collect();
        let bus_of: Vec<Option<usize>> = diffusion_nets
            .iter()
            .map(|net| bottom_nets.iter().position(|n| n == net))
            .collect();
        let bottom = mos::strap_down(&mut cell, &row, &bus_of, bottom_nets.len());

        // gates of each unit joined above its drain, dummies tied to the outer diffusions
        let mut bars: Vec<(usize, Rect)> = Vec::new();
        for k in (1..fingers.len() - 1).step_by(2) {
            let device = fingers[k].expect("only the end fingers are dummies");
            bars.push((device, mos::gate_strip(&mut cell, &row, k, k + 1)));
        }
        for (finger, diffusion) in [(0, 0), (fingers.len() - 1, row.diffusions.len() - 1)] {
            let bar = mos::gate_strip(&mut cell, &row, finger, finger);
            let outer = row.diffusions[diffusion];
            cell.rect_nm(Layer::Metal1, outer.x0, outer.y1, outer.x1, bar.y1);
            cell.rect_nm(Layer::Metal1, outer.x0.min(bar.x0), bar.y0, outer.x1.max(bar.x1), bar.y1);
            cell.label(DUMMY, Point::new(row.channels[finger].centre().x, row.activ.centre().y));
        }

        // gate buses above, each unit's bar up to its own
        let top_nets = self.gates();
        let bar_top = bars.iter().map(|(_, bar)| bar.y1).max().expect("a row holds a unit");
        let top_y = |i: usize| bar_top + BUS_CLEAR + BUS / 2 + i as Nm * BUS_PITCH;
        for (device, bar) in &bars {
            let bus = top_nets.iter().position(|n| *n == self.devices[*device].gate).expect("gate has a bus");
            let at = Point::new(bar.centre().x, top_y(bus));
            cell.rect_nm(Layer::Metal1, at.x - CNT_A.value / 2, bar.y0, at.x + CNT_A.value / 2, at.y);
            mos::land(&mut cell, at);
        }

        // buses over the whole row, so that a bus with one landing still meets M2.d
        let first = row.diffusions[0].centre().x - via::PAD / 2;
        let last = row.diffusions[row.diffusions.len() - 1].centre().x + via::PAD / 2;
        let span = |net: &String, y: Nm| Span { net: net.clone(), y, x0: first, x1: last };
        let mut spans: Vec<Span> = bottom_nets.iter().zip(&bottom).map(|(net, bus)| span(net, bus.y)).collect();
        let mut top_spans: Vec<Span> = top_nets.iter().enumerate().map(|(i, net)| span(net, top_y(i))).collect();

        // NWell with a tie at each end of a PMOS row, tied to the source bus
        if self.polarity == Polarity::P {
            self.well(&mut cell, &row, &oxide, &mut spans[source_bus])?;
        }

        // a net on both a gate and a drain joins its two buses past the row's right end
        let linked: Vec<String> = top_nets.iter().filter(|n| bottom_nets.contains(n)).cloned().collect();
        if let Some(net) = linked.first() {
            let reach = spans.iter().chain(&top_spans).filter(|s| s.net != *net).map(|s| s.x1).max().unwrap_or(last);
            let x = reach + LINK_SPACE + BUS / 2;
            let low = spans.iter().find(|s| s.net == *net).expect("linked net has a bus below").y;
            let high = top_spans.iter().find(|s| s.net == *net).expect("linked net has a bus above").y;
            cell.rect_nm(Layer::Metal2, x - BUS / 2, low - BUS / 2, x + BUS / 2, high + BUS / 2);
            for span in spans.iter_mut().chain(top_spans.iter_mut()).filter(|s| s.net == *net) {
                span.x1 = x + BUS / 2;
            }
        }

        // the buses themselves, each a port on its own bus; a linked net's below
        let mut named: Vec<String> = Vec::new();
        for span in spans.iter().chain(&top_spans) {
            let bus = cell.rect_nm(Layer::Metal2, span.x0, span.y - BUS / 2, span.x1, span.y + BUS / 2);
            if !named.contains(&span.net) {
                cell.pin(&span.net, Layer::Metal2, bus, self.direction(&span.net), Use::Analog);
                named.push(span.net.clone());
            }
        }

        // substrate ring around everything
        let inner = Rect::bounding(cell.shapes.iter().map(|s| &s.rect)).expect("the row is drawn").grow(RING_CLEAR);
        let ring = guard_ring::draw(&mut cell, inner);
        cell.pin(SUBSTRATE, Layer::Metal1, ring.sides[0], Direction::Inout, Use::Ground);
        cell.normalise();
        Ok(cell)
    }

    fn direction(&self, net: &str) -> Direction {
        if self.gates().iter().any(|g| g == net) {
            Direction::Input
        } else if self.drains().iter().any(|d| d == net) {
            Direction::Output
        } else {
            Direction::Inout
        }
    }

    /// Draws the NWell tie beside each end of the row, clear of the thick oxide, their straps
    /// down to the source bus, and the well around the row and the ties.
    fn well(&self, cell: &mut LayoutCell, row: &Row, oxide: &Rect, source: &mut Span) -> Result<(), String> {
        let activ = row.activ;
        let ties = [
            Rect::new(oxide.x0 - TGO_B.value - guard_ring::WIDTH, activ.y0, oxide.x0 - TGO_B.value, activ.y1),
            Rect::new(oxide.x1 + TGO_B.value, activ.y0, oxide.x1 + TGO_B.value + guard_ring::WIDTH, activ.y1),
        ];

        // latch-up: every part of the row within LU.a of a tie
        let reach = activ.width() / 2 + (activ.x0 - ties[0].x1);
        if reach > LU_A.value {
            return Err(format!(
                "{}: the middle of a {} um row lies {} um from the NWell ties at its ends, beyond {} ({} um); use fewer or shorter fingers",
                cell.name,
                fmt_um(activ.width()),
                fmt_um(reach),
                LU_A.name,
                fmt_um(LU_A.value)
            ));
        }

        for tie in ties {
            cell.rect(Layer::Activ, tie);
            let offsets = mos::contact_column(tie.height());
            let x = tie.x0 + CNT_C.value;
            for &dy in &offsets {
                cell.rect_nm(Layer::Cont, x, tie.y0 + dy, x + CNT_A.value, tie.y0 + dy + CNT_A.value);
            }
            let at = Point::new(x + CNT_A.value / 2, source.y);
            let top = tie.y0 + offsets[offsets.len() - 1] + CNT_A.value + M1_C1.value;
            cell.rect_nm(Layer::Metal1, x, at.y, x + CNT_A.value, top);
            mos::land(cell, at);
            source.x0 = source.x0.min(at.x - via::PAD / 2);
            source.x1 = source.x1.max(at.x + via::PAD / 2);
        }
        cell.rect_nm(
            Layer::NWell,
            (ties[0].x0 - NW_E.value).min(activ.x0 - NW_C1.value),
            activ.y0 - NW_C1.value,
            (ties[1].x1 + NW_E.value).max(activ.x1 + NW_C1.value),
            activ.y1 + NW_C1.value,
        );
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn letters(order: &[usize]) -> String {
        order.iter().map(|&i| (b'A' + i as u8) as char).collect()
    }

    #[test]
    fn common_centroid_orders_are_palindromes() {
        for (units, expected) in [
            (vec![2, 2], "ABBA"),
            (vec![4, 4], "ABABBABA"),
            (vec![1, 4], "BBABB"),
            (vec![1, 2, 2], "BCACB"),
            (vec![2, 1], "ABA"),
        ] {
            let found = letters(&order(&units, Pattern::CommonCentroid).unwrap());
            println!("common centroid of {units:?}: {found}");
            assert_eq!(found, expected);
        }
    }

    #[test]
    fn interdigitated_orders_take_turns() {
        for (units, expected) in [(vec![2, 2], "ABAB"), (vec![1, 1], "AB"), (vec![2, 4], "ABBABB")] {
            let found = letters(&order(&units, Pattern::Interdigitated).unwrap());
            println!("interdigitated {units:?}: {found}");
            assert_eq!(found, expected);
        }
    }

    #[test]
    fn counts_without_a_centroid_order_are_refused() {
        for units in [vec![1, 1], vec![1, 3], vec![3, 2, 1], vec![0, 2], vec![]] {
            let result = order(&units, Pattern::CommonCentroid);
            println!("{units:?}: {result:?}");
            assert!(result.is_err());
        }
    }
}
