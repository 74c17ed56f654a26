//! Common-centroid placement of the capacitor groups

use std::fmt;

use crate::geom::Nm;
use crate::spec::Spec;
use crate::tech;

/// What a place of the array holds.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Group {
    /// Binary group k, with 2^k units.
    Bit(u32),
    /// Termination unit, bottom plate at VSS.
    Term,
    /// Offset group, bottom plate from VSS to VDD after reset.
    Offset,
    /// Ground group, bottom plate at VSS.
    Ground,
    /// Dummy unit of the outer ring, both plates at VSS.
    Dummy,
    /// Active place without a unit; it holds the top-plate via stack.
    Free,
    /// Compensation capacitor, a MIM of the spec's own size from TOP to COMP.
    Comp,
}

impl fmt::Display for Group {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Group::Bit(k) => write!(f, "B{k}"),
            Group::Term => write!(f, "TERM"),
            Group::Offset => write!(f, "BOFF"),
            Group::Ground => write!(f, "GND"),
            Group::Dummy => write!(f, "DUMMY"),
            Group::Free => write!(f, "FREE"),
            Group::Comp => write!(f, "COMP"),
        }
    }
}

/// Unit counts of one capacitor half, from the spec alone.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Counts {
    pub bits: u32,
    /// Active places per side (odd).
    pub side: u32,
    pub offset: u32,
    pub ground: u32,
    /// Active places left without a unit, round(C_par / C_u).
    pub free: u32,
    /// Compensation capacitors, 0 or 1.
    pub comp: u32,
}

/// Share of the supply that the code range spans, 255/361 in the 8-bit half.
pub const SWING: f64 = 255.0 / 361.0;

/// Top-plate parasitic beyond the units: a fixed part (the reset switch, the via stack and
/// the feed) and a part per active place at a 5 um y pitch (the plates and straps of TOP over
/// the shields between rows), which grows with the y pitch.
///
/// Fitted to the C extraction of this array with the 3.0 um unit at sides 9, 13 and 19, which
/// gave 2.04, 3.01 and 5.15 units. It predicts 3.97, 9.02 and 14.91 units where the extraction
/// gave 3.89 for the 3.6 um unit at a 5.6 um pitch, 8.65 at 9 bits (3.25 um at 5.31 x 5.0 um)
/// and 15.1 at 10 bits (3.66 um at 5.72 x 5.0 um).
pub const PARASITIC_FIXED_FF: f64 = 16.4;
pub const PARASITIC_PER_PLACE_FF: f64 = 0.160;

/// Fringe of one unit's plates to its neighbours' top plates, which the extraction adds to
/// every unit alike.
pub const UNIT_FRINGE_FF: f64 = 0.42;

/// round(C_par / C_u) for an active square of `side` places of a `unit_ff` unit at `pitch_y`.
pub fn parasitic_units(side: u64, unit_ff: f64, pitch_y: Nm) -> u64 {
    ground_like_units(side, unit_ff, pitch_y, 0.0)
}

/// round((C_par + C_comp) / C_u): the held top plate sees the compensation capacitor as
/// capacitance to ground, so the ground group gives up its share.
pub fn ground_like_units(side: u64, unit_ff: f64, pitch_y: Nm, comp_ff: f64) -> u64 {
    let places = (side * side) as f64;
    let c_par = PARASITIC_FIXED_FF + PARASITIC_PER_PLACE_FF * places * pitch_y as f64 / 5000.0;
    ((c_par + comp_ff) / (unit_ff + UNIT_FRINGE_FF)).round() as u64
}

impl Counts {
    /// Counts of a spec's half, with the parasitic of its unit and pitch.
    pub fn for_spec(spec: &Spec) -> Counts {
        let unit_ff = tech::cmim_farads(spec.unit.w, spec.unit.l) * 1e15;
        let comp_ff = spec.compensation.map(|(w, l)| tech::cmim_farads(w, l) * 1e15);
        Counts::new(spec.bits, unit_ff, spec.pitch.1, comp_ff)
    }

    /// Counts of the dac8 unit (3.0 um, 13.98 fF) at a 5.0 um pitch, for 1 to 10 bits.
    pub fn for_bits(bits: u32) -> Counts {
        Counts::new(bits, tech::cmim_farads(3000, 3000) * 1e15, 5000, None)
    }

    /// Counts for a resolution of 1 to 10 bits.
    ///
    /// The side follows the swing of the 8-bit half, but grows where the offset group
    /// would leave the ground group short; at 3 bits it takes 5 x 5 places instead of 3 x 3.
    /// A compensation capacitor of `comp_ff` takes one of the places that the ground group
    /// gives up for it.
    pub fn new(bits: u32, unit_ff: f64, pitch_y: Nm, comp_ff: Option<f64>) -> Counts {
        assert!((1..=10).contains(&bits), "the spec reader allows 1 to 10 bits, not {bits}");
        let levels = (1u64 << bits) - 1;
        let ideal = (levels as f64 / SWING).sqrt();
        let rounded = ((ideal - 1.0) / 2.0).round() as u64 * 2 + 1;
        let comp = u64::from(comp_ff.is_some());
        let ground_like = |side: u64| ground_like_units(side, unit_ff, pitch_y, comp_ff.unwrap_or(0.0)).max(comp);

        // smallest odd side whose offset group holds the ground group's split unit and the
        // free places; the parasitic grows with the side, so a few sides are tried
        let mut side = rounded.max(3);
        while levels + 2 * (1 + ground_like(side)) > side * side {
            side += 2;
        }
        let parasitic = ground_like(side);
        let total = side * side;
        let offset = (total - levels) / 2;
        let ground = offset - 1 - parasitic;
        Counts {
            bits,
            side: side as u32,
            offset: offset as u32,
            ground: ground as u32,
            free: (parasitic - comp) as u32,
            comp: comp as u32,
        }
    }

    /// Units of the sub-DAC: the binary groups and the termination unit.
    pub fn sub_dac(&self) -> u32 {
        1 << self.bits
    }

    pub fn active(&self) -> u32 {
        self.side * self.side
    }

    /// Units of a group as the circuit holds them.
    pub fn of(&self, group: Group) -> u32 {
        match group {
            Group::Bit(k) => 1 << k,
            Group::Term => 1,
            Group::Offset => self.offset,
            Group::Ground => self.ground,
            Group::Free => self.free,
            Group::Comp => self.comp,
            Group::Dummy => 4 * (self.side + 1),
        }
    }

    /// Groups of units on the top plate, largest first, without the compensation capacitor,
    /// which is no unit and sits off the centre.
    pub fn groups(&self) -> Vec<Group> {
        let mut out: Vec<Group> = (0..self.bits).rev().map(Group::Bit).collect();
        out.extend([Group::Offset, Group::Ground, Group::Term]);
        out
    }
}

/// A placement of the full array, dummy ring included, indexed [column][row].
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Placement {
    pub size: u32,
    pub places: Vec<Vec<Group>>,
    /// Free place that holds the top plate's via stack, as (column, row).
    pub via: (u32, u32),
    /// Columns whose TopMetal1 straps join the rows of the top plate.
    pub spines: Vec<u32>,
}

impl Placement {
    pub fn at(&self, column: u32, row: u32) -> Group {
        self.places[column as usize][row as usize]
    }

    pub fn count(&self, group: Group) -> u32 {
        self.places
            .iter()
            .flatten()
            .filter(|g| **g == group)
            .count() as u32
    }

    /// Centroid of a group in places, relative to the array centre.
    pub fn centroid(&self, group: Group) -> Option<(f64, f64)> {
        let centre = (self.size as f64 - 1.0) / 2.0;
        let mut sum = (0.0, 0.0);
        let mut n = 0.0;
        for (c, column) in self.places.iter().enumerate() {
            for (r, g) in column.iter().enumerate() {
                if *g == group {
                    sum.0 += c as f64 - centre;
                    sum.1 += r as f64 - centre;
                    n += 1.0;
                }
            }
        }
        (n > 0.0).then(|| (sum.0 / n, sum.1 / n))
    }
}

/// Places every group common-centroid in the active square, with a dummy ring around it:
/// in whole columns where the array is large enough, and radially below that.
pub fn place(counts: &Counts) -> Placement {
    place_columns(counts).unwrap_or_else(|| place_radial(counts))
}

/// Places every group radially.
///
/// Places are paired by point symmetry about the centre, and each even group takes whole
/// pairs, so its centroid is the centre exactly. The centre place stays free for the
/// top-plate via stack. The odd groups share split pairs next to the centre: bit 0 and the
/// termination unit on one side, two of the offset, ground and free groups on the other.
/// The centre column and the outer ring go to the groups off the code first, then pairs are
/// handed out from the centre outwards, each to the group furthest behind its share, so
/// every group spreads over the whole radius.
pub fn place_radial(counts: &Counts) -> Placement {
    assert_eq!(counts.comp, 0, "the spec check refuses a compensation capacitor in the radial placement");
    let side = counts.side as i64;
    let half = side / 2;
    let size = counts.side + 2;
    let mut places = vec![vec![Group::Dummy; size as usize]; size as usize];
    let mut set = |x: i64, y: i64, g: Group| {
        places[(x + half + 1) as usize][(y + half + 1) as usize] = g;
    };

    // centre and the split pairs
    set(0, 0, Group::Free);
    let mut need: Vec<(Group, u32)> = counts
        .groups()
        .into_iter()
        .map(|g| (g, counts.of(g)))
        .collect();
    need.push((Group::Free, counts.free - 1));
    let mut take = |g: Group, n: u32| {
        let entry = need.iter_mut().find(|(h, _)| *h == g).expect("group listed");
        entry.1 -= n;
    };
    set(-1, 0, Group::Bit(0));
    set(1, 0, Group::Term);
    take(Group::Bit(0), 1);
    take(Group::Term, 1);

    // the two odd ones of offset, ground and the other free places share a pair
    let rest = [
        (Group::Offset, counts.offset),
        (Group::Ground, counts.ground),
        (Group::Free, counts.free - 1),
    ];
    let odd: Vec<Group> = rest.iter().filter(|(_, n)| n % 2 == 1).map(|(g, _)| *g).collect();
    assert!(odd.is_empty() || odd.len() == 2, "the active places less three are even");
    let split_pair = odd.len() == 2;
    if split_pair {
        set(0, 1, odd[0]);
        set(0, -1, odd[1]);
        take(odd[0], 1);
        take(odd[1], 1);
    }

    // pairs from the centre out
    let mut pairs: Vec<(i64, i64)> = Vec::new();
    for x in -half..=half {
        for y in -half..=half {
            let first = (x, y) > (0, 0);
            let split = (x, y) == (1, 0) || (split_pair && (x, y) == (0, 1));
            if first && !split {
                pairs.push((x, y));
            }
        }
    }
    pairs.sort_by_key(|&(x, y)| (x * x + y * y, angle_key(x, y)));

    // the centre column and the outer ring go to the groups off the code first
    let reserved = |&(x, y): &(i64, i64)| x == 0 || x.abs() == half || y.abs() == half;
    let (outer, inner): (Vec<(i64, i64)>, Vec<(i64, i64)>) = pairs.into_iter().partition(reserved);
    let off_code = [Group::Offset, Group::Ground, Group::Free];
    let left = hand_out(&outer, &mut need, |g| off_code.contains(&g), &mut set);
    let mut rest = inner;
    rest.extend(left);
    rest.sort_by_key(|&(x, y)| (x * x + y * y, angle_key(x, y)));
    let left = hand_out(&rest, &mut need, |_| true, &mut set);
    assert!(left.is_empty() && need.iter().all(|(_, n)| *n == 0), "pairs and units agree");
    let centre = size / 2;
    Placement { size, places, via: (centre, centre), spines: vec![centre] }
}

/// Places the code bits in as few columns as each needs, so that the lanes under the array
/// grow with a bit's units and not with its spread.
///
/// Bit 0, the termination unit and the next bits that fit share the centre column. The larger
/// bits, largest first, fill pairs of columns (x, -x) from the outside in, with
/// point-symmetric pairs of places, so every centroid is the centre. The groups off the code (offset, ground, free) take the
/// outer ring, where the top plate's rows join, and every place left over. The top plate's
/// via stack sits at the foot of the centre column in the ring, so its feed leaves the array
/// at once, and a compensation capacitor at its top, so its lane to the top edge is short.
/// Returns None where the array is too small for this.
pub fn place_columns(counts: &Counts) -> Option<Placement> {
    let side = counts.side as i64;
    let half = side / 2;
    if half < 3 || counts.free < 1 {
        return None;
    }
    let size = counts.side + 2;
    let mut places = vec![vec![Group::Free; size as usize]; size as usize];
    let mut filled = vec![vec![false; size as usize]; size as usize];
    let index = |x: i64, y: i64| ((x + half + 1) as usize, (y + half + 1) as usize);
    for column in places.iter_mut() {
        for g in column.iter_mut() {
            *g = Group::Dummy;
        }
    }
    let put = |places: &mut Vec<Vec<Group>>, filled: &mut Vec<Vec<bool>>, x: i64, y: i64, g: Group| {
        let (c, r) = index(x, y);
        assert!(!filled[c][r], "place ({x}, {y}) is taken once");
        places[c][r] = g;
        filled[c][r] = true;
    };

    // centre column: bit 0 and the termination unit, then the smallest bits that fit whole
    let capacity = (half - 1) as u32;
    put(&mut places, &mut filled, 0, 1, Group::Bit(0));
    put(&mut places, &mut filled, 0, -1, Group::Term);
    let mut y = 2;
    let mut k = 1;
    while k < counts.bits && (y - 2) as u32 + (1 << (k - 1)) <= capacity - 1 {
        for _ in 0..(1u32 << (k - 1)) {
            put(&mut places, &mut filled, 0, y, Group::Bit(k));
            put(&mut places, &mut filled, 0, -y, Group::Bit(k));
            y += 1;
        }
        k += 1;
    }

    // column pairs: larger bits, largest first, each column filled before the next
    let per_column = (2 * half - 1) as u32;
    let columns = (half - 1) as u32;
    let mut free_pairs: Vec<u32> = vec![per_column; columns as usize];
    let mut next_y: Vec<i64> = vec![-(half - 1); columns as usize];
    for bit in (k..counts.bits).rev() {
        let mut pairs = 1u32 << (bit - 1);
        while pairs > 0 {
            // the fullest column that still has room, so a bit's remainder stays in one
            // column; outer columns first, because the spines' straps reach the lanes there
            let pick = (0..columns as usize)
                .filter(|&i| free_pairs[i] > 0)
                .min_by_key(|&i| (free_pairs[i] < pairs.min(per_column), free_pairs[i], std::cmp::Reverse(i)))?;
            let take = pairs.min(free_pairs[pick]);
            let x = pick as i64 + 1;
            for _ in 0..take {
                let y = next_y[pick];
                put(&mut places, &mut filled, x, y, Group::Bit(bit));
                put(&mut places, &mut filled, -x, -y, Group::Bit(bit));
                next_y[pick] += 1;
            }
            free_pairs[pick] -= take;
            pairs -= take;
        }
    }

    // groups off the code: the via place and its partner, the centre, then pairs
    let mut need = vec![
        (Group::Offset, counts.offset),
        (Group::Ground, counts.ground),
        (Group::Free, counts.free - 1),
    ];
    put(&mut places, &mut filled, 0, -half, Group::Free);
    let odd: Vec<usize> = (0..need.len()).filter(|&i| need[i].1 % 2 == 1).collect();
    let (singles, split) = if counts.comp == 0 {
        match odd.len() {
            0 => {
                let largest = (0..need.len()).max_by_key(|&i| need[i].1)?;
                (vec![largest, largest], None)
            }
            2 => (vec![odd[0], odd[1]], None),
            _ => return None,
        }
    } else {
        // the compensation capacitor at the top of the centre column, so that its lane to the
        // top edge is short; the centre takes the odd group, and where all three are odd the
        // other two share the pair nearest the centre
        put(&mut places, &mut filled, 0, half, Group::Comp);
        match odd.len() {
            1 => (vec![odd[0]], None),
            3 => (vec![odd[0]], Some((odd[1], odd[2]))),
            _ => return None,
        }
    };
    let single_places = if counts.comp == 0 { vec![(0, half), (0, 0)] } else { vec![(0, 0)] };
    for (i, (x, y)) in singles.into_iter().zip(single_places) {
        if need[i].1 == 0 {
            return None;
        }
        put(&mut places, &mut filled, x, y, need[i].0);
        need[i].1 -= 1;
    }
    let open_places = |filled: &Vec<Vec<bool>>| {
        let mut open: Vec<(i64, i64)> = Vec::new();
        for x in -half..=half {
            for y in -half..=half {
                let (c, r) = index(x, y);
                if (x, y) > (0, 0) && !filled[c][r] {
                    open.push((x, y));
                }
            }
        }
        open
    };
    if let Some((first, second)) = split {
        let &(x, y) = open_places(&filled)
            .iter()
            .min_by_key(|p| (p.0 * p.0 + p.1 * p.1, angle_key(p.0, p.1)))?;
        if need[first].1 == 0 || need[second].1 == 0 {
            return None;
        }
        put(&mut places, &mut filled, x, y, need[first].0);
        put(&mut places, &mut filled, -x, -y, need[second].0);
        need[first].1 -= 1;
        need[second].1 -= 1;
    }
    let mut open = open_places(&filled);
    let ring = |&(x, y): &(i64, i64)| x.abs() == half || y.abs() == half;
    open.sort_by_key(|p| (!ring(p), p.0 * p.0 + p.1 * p.1, angle_key(p.0, p.1)));
    if open.len() as u32 * 2 != need.iter().map(|(_, n)| n).sum::<u32>() {
        return None;
    }
    let mut set = |x: i64, y: i64, g: Group| put(&mut places, &mut filled, x, y, g);
    let left = hand_out(&open, &mut need, |_| true, &mut set);
    if !left.is_empty() || need.iter().any(|(_, n)| *n != 0) {
        return None;
    }
    let via = index(0, -half);
    Some(Placement {
        size,
        places,
        via: (via.0 as u32, via.1 as u32),
        spines: vec![1, size - 2],
    })
}

/// Hands out `pairs` in order, each to the allowed group furthest behind its share, and
/// returns the pairs that no allowed group still needs.
fn hand_out(
    pairs: &[(i64, i64)],
    need: &mut [(Group, u32)],
    allowed: impl Fn(Group) -> bool,
    set: &mut impl FnMut(i64, i64, Group),
) -> Vec<(i64, i64)> {
    let total: f64 = need.iter().filter(|(g, _)| allowed(*g)).map(|(_, n)| *n as f64 / 2.0).sum();
    let shares: Vec<f64> = need.iter().map(|(_, n)| *n as f64 / 2.0 / total.max(1.0)).collect();
    let mut given = vec![0u32; need.len()];
    let mut left = Vec::new();
    for (index, &(x, y)) in pairs.iter().enumerate() {
        let position = index as f64 + 1.0;
        let pick = (0..need.len())
            .filter(|&i| allowed(need[i].0) && given[i] * 2 < need[i].1)
            .max_by(|&a, &b| {
                let da = shares[a] * position - given[a] as f64;
                let db = shares[b] * position - given[b] as f64;
                da.partial_cmp(&db).unwrap().then(b.cmp(&a))
            });
        match pick {
            Some(i) => {
                given[i] += 1;
                set(x, y, need[i].0);
                set(-x, -y, need[i].0);
            }
            None => left.push((x, y)),
        }
    }
    for (entry, g) in need.iter_mut().zip(given) {
        entry.1 -= 2 * g;
    }
    left
}

/// Orders points of equal radius by angle, with integers only.
fn angle_key(x: i64, y: i64) -> (i64, i64, i64) {
    let quadrant = match (x > 0, y >= 0) {
        (true, true) => 0,
        (false, true) => 1,
        (false, false) => 2,
        (true, false) => 3,
    };
    (quadrant, y.abs(), x.abs())
}

impl fmt::Display for Placement {
    /// One character a place, top row first: bit digits, T, O, G, C, dummies as '.', free as '*'.
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        for row in (0..self.size).rev() {
            let line: String = (0..self.size)
                .map(|column| match self.at(column, row) {
                    Group::Bit(k) => char::from_digit(k, 36).unwrap_or('?'),
                    Group::Term => 'T',
                    Group::Offset => 'O',
                    Group::Ground => 'G',
                    Group::Dummy => '.',
                    Group::Free => '*',
                    Group::Comp => 'C',
                })
                .collect();
            writeln!(f, "{line}")?;
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Side, offset, ground and free places of each resolution, from side^2 = 2^bits - 1 +
    /// 2 offset and ground = offset - 1 - free, with the side near sqrt((2^bits - 1) / SWING)
    /// and free = round(1.14 + 0.0111 side^2).
    const SIZES: [(u32, u32, u32, u32, u32); 10] = [
        (1, 3, 4, 2, 1),
        (2, 3, 3, 1, 1),
        (3, 5, 9, 7, 1),
        (4, 5, 5, 3, 1),
        (5, 7, 9, 6, 2),
        (6, 9, 9, 6, 2),
        (7, 13, 21, 17, 3),
        (8, 19, 53, 47, 5),
        (9, 27, 109, 99, 9),
        (10, 39, 249, 230, 18),
    ];

    #[test]
    fn every_resolution_fills_its_array() {
        for (bits, side, offset, ground, free) in SIZES {
            let c = Counts::for_bits(bits);
            println!("tiler counts: {bits} bits, side {}, offset {}, ground {}, free {}", c.side, c.offset, c.ground, c.free);
            assert_eq!((c.side, c.offset, c.ground, c.free), (side, offset, ground, free), "{bits} bits");
            let used: u32 = c.groups().iter().map(|g| c.of(*g)).sum();
            assert_eq!(c.comp, 0, "{bits} bits");
            assert_eq!(used + c.free, c.active(), "{bits} bits");
        }
    }

    #[test]
    fn every_group_gets_its_units_and_a_central_centroid() {
        for bits in 1..=10 {
            let c = Counts::for_bits(bits);
            let p = place(&c);
            println!("tiler: {bits} bits on {} x {} places\n{p}", p.size, p.size);
            for g in c.groups() {
                assert_eq!(p.count(g), c.of(g), "{bits} bits, {g}");
                if c.of(g) == 0 {
                    continue;
                }
                let (x, y) = p.centroid(g).unwrap();
                assert!((x * x + y * y).sqrt() <= 1.0, "{bits} bits, {g} centroid ({x}, {y})");
            }
            assert_eq!(p.count(Group::Free), c.free);
            assert_eq!(p.count(Group::Dummy), 4 * (c.side + 1));
        }
    }

    #[test]
    fn even_groups_sit_exactly_at_the_centre() {
        let c = Counts::for_bits(8);
        let p = place(&c);
        println!("tiler: 8 bits\n{p}");
        for k in 1..8 {
            assert_eq!(p.centroid(Group::Bit(k)), Some((0.0, 0.0)), "bit {k}");
        }
    }

    #[test]
    fn eight_bits_take_whole_columns() {
        let p = place(&Counts::for_bits(8));
        let centre = p.size / 2;
        let columns = |k: u32| -> Vec<u32> {
            (0..p.size).filter(|&c| (0..p.size).any(|r| p.at(c, r) == Group::Bit(k))).collect()
        };
        for k in 0..4 {
            assert_eq!(columns(k), vec![centre], "bit {k}");
        }
        let counts: Vec<usize> = (4..8).map(|k| columns(k).len()).collect();
        println!("tiler: columns of bits 4 to 7: {counts:?}");
        assert_eq!(counts, vec![2, 2, 4, 8]);
        assert_eq!(p.via, (centre, 1));
        assert_eq!(p.spines, vec![1, p.size - 2]);
    }

    #[test]
    fn parasitic_follows_the_unit_and_the_side() {
        let unit_3_0 = tech::cmim_farads(3000, 3000) * 1e15;
        let unit_3_6 = tech::cmim_farads(3600, 3600) * 1e15;
        assert_eq!(parasitic_units(9, unit_3_0, 5000), 2);
        assert_eq!(parasitic_units(19, unit_3_0, 5000), 5);
        assert_eq!(parasitic_units(39, unit_3_0, 5000), 18);
        assert_eq!(parasitic_units(19, unit_3_6, 5600), 4);
        assert_eq!(parasitic_units(27, tech::cmim_farads(3250, 3000) * 1e15, 5000), 9);
        assert_eq!(parasitic_units(39, tech::cmim_farads(3660, 3000) * 1e15, 5000), 15);
    }

    /// The dac8 half with a compensation capacitor of `w` x `l` um.
    fn with_comp(w: Nm, l: Nm) -> Counts {
        let unit_ff = tech::cmim_farads(3000, 3000) * 1e15;
        Counts::new(8, unit_ff, 5000, Some(tech::cmim_farads(w, l) * 1e15))
    }

    /// Places of a group as (x, y) from the centre.
    fn places_of(p: &Placement, group: Group) -> Vec<(i64, i64)> {
        let centre = (p.size / 2) as i64;
        let mut out = Vec::new();
        for column in 0..p.size {
            for row in 0..p.size {
                if p.at(column, row) == group {
                    out.push((column as i64 - centre, row as i64 - centre));
                }
            }
        }
        out
    }

    #[test]
    fn compensation_takes_a_ground_place_and_the_top_of_the_centre_column() {
        let c = with_comp(3200, 3000);
        println!("tiler: 8 bits with 14.9 fF of compensation: {c:?}");
        assert_eq!((c.side, c.offset, c.ground, c.free, c.comp), (19, 53, 46, 5, 1));
        let used: u32 = c.groups().iter().map(|g| c.of(*g)).sum();
        assert_eq!(used + c.comp + c.free, c.active());

        let p = place_columns(&c).expect("the column placement holds the compensation capacitor");
        println!("tiler: 8 bits with compensation\n{p}");
        assert_eq!(places_of(&p, Group::Comp), vec![(0, 9)]);
        assert_eq!(places_of(&p, Group::Offset).iter().filter(|&&(x, _)| x == 0).count(), 1);
        assert!(places_of(&p, Group::Offset).contains(&(0, 0)));
        assert_eq!(p.via, (p.size / 2, 1));
        assert!(p.to_string().lines().nth(1).unwrap().contains('C'));
        for g in c.groups() {
            assert_eq!(p.count(g), c.of(g), "{g}");
            if !matches!(g, Group::Bit(0) | Group::Term) {
                assert_eq!(p.centroid(g), Some((0.0, 0.0)), "{g}");
            }
        }
        assert_eq!(p.count(Group::Free), c.free);
    }

    #[test]
    fn compensation_follows_its_size_in_the_ground_group() {
        // 2.13 fF (the MIM minimum) and 19.1 fF (the widest the dac8 place holds) against 14.9 fF
        let small = with_comp(1140, 1140);
        let large = with_comp(4120, 3000);
        println!("tiler: smallest compensation {small:?}, largest {large:?}");
        assert_eq!((small.ground, small.free), (47, 4));
        assert_eq!((large.ground, large.free), (46, 5));
        assert_eq!(with_comp(3200, 3000).offset, small.offset);
    }

    #[test]
    fn three_odd_groups_share_the_pair_nearest_the_centre() {
        // offset 53, ground 47 and 3 free places besides the via are all odd
        let c = with_comp(1140, 1140);
        let p = place_columns(&c).expect("three odd groups place");
        println!("tiler: 8 bits with 2.13 fF of compensation\n{p}");
        assert_eq!(places_of(&p, Group::Comp), vec![(0, 9)]);
        for g in c.groups() {
            assert_eq!(p.count(g), c.of(g), "{g}");
            let (x, y) = p.centroid(g).unwrap();
            assert!((x * x + y * y).sqrt() <= 1.0, "{g} centroid ({x}, {y})");
        }
        assert_eq!(p.count(Group::Free), c.free);
        assert_eq!(p.centroid(Group::Offset), Some((0.0, 0.0)));
        let (x, y) = p.centroid(Group::Ground).unwrap();
        assert!((x, y) != (0.0, 0.0), "the ground group takes one place of a split pair");
    }

    #[test]
    fn radial_placement_has_no_place_for_compensation() {
        for bits in 1..8 {
            let unit_ff = tech::cmim_farads(3000, 3000) * 1e15;
            let c = Counts::new(bits, unit_ff, 5000, Some(tech::cmim_farads(3200, 3000) * 1e15));
            println!("tiler: {bits} bits with compensation: {c:?}");
            assert!(place_columns(&c).is_none(), "{bits} bits");
        }
    }

    #[test]
    fn small_arrays_keep_the_radial_placement() {
        for bits in 1..=10 {
            let c = Counts::for_bits(bits);
            let columns = place_columns(&c).is_some();
            println!("tiler: {bits} bits, side {}, columns {columns}", c.side);
            assert_eq!(columns, bits >= 8, "{bits} bits");
        }
    }
}
