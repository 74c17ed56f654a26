//! Common-centroid placement of the capacitor groups

use std::fmt;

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
}

/// Share of the supply that the code range spans, 255/361 in the 8-bit half.
pub const SWING: f64 = 255.0 / 361.0;

/// Top-plate parasitic in units, round(C_par / C_u), from a hand estimate.
///
/// The reset switch's drain and the top-plate via stack with its Metal4 track to the
/// switch come to about 7 fF, half a 13.98 fF unit, which rounds to one unit. The
/// linearity benches re-balance it from the extracted C_par.
pub const PARASITIC_UNITS: u32 = 1;

impl Counts {
    /// Counts for a resolution of 1 to 10 bits.
    ///
    /// The side follows the swing of the 8-bit half, but grows where the offset group
    /// would leave the ground group short; at 3 bits it takes 5 x 5 places instead of 3 x 3.
    pub fn for_bits(bits: u32) -> Counts {
        assert!((1..=10).contains(&bits), "the spec reader allows 1 to 10 bits, not {bits}");
        let levels = (1u64 << bits) - 1;
        let ideal = (levels as f64 / SWING).sqrt();
        let rounded = ((ideal - 1.0) / 2.0).round() as u64 * 2 + 1;

        // smallest odd side whose offset group holds the ground group's split unit and the free place
        let needed = levels + 2 * (1 + PARASITIC_UNITS as u64);
        let smallest = (needed as f64).sqrt().ceil() as u64 | 1;
        let side = rounded.max(smallest).max(3);
        let total = side * side;
        let offset = (total - levels) / 2;
        let ground = offset - 1 - PARASITIC_UNITS as u64;
        Counts {
            bits,
            side: side as u32,
            offset: offset as u32,
            ground: ground as u32,
            free: PARASITIC_UNITS,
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
            Group::Dummy => 4 * (self.side + 1),
        }
    }

    /// Groups with units on the top plate, largest first.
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

/// Places every group common-centroid in the active square, with a dummy ring around it.
///
/// Places are paired by point symmetry about the centre, and each even group takes whole
/// pairs, so its centroid is the centre exactly. The centre place stays free for the
/// top-plate via stack. The four odd groups share two split pairs next to the centre: bit 0
/// and the termination unit on one side, the offset and ground groups on the other. Pairs
/// are handed out from the centre outwards, each to the group furthest behind its share,
/// so every group spreads over the whole radius.
pub fn place(counts: &Counts) -> Placement {
    let side = counts.side as i64;
    let half = side / 2;
    let size = counts.side + 2;
    let mut places = vec![vec![Group::Dummy; size as usize]; size as usize];
    let mut set = |x: i64, y: i64, g: Group| {
        places[(x + half + 1) as usize][(y + half + 1) as usize] = g;
    };

    // centre and the split pairs
    set(0, 0, Group::Free);
    let odd = counts.free == 1;
    let mut need: Vec<(Group, u32)> = counts
        .groups()
        .into_iter()
        .map(|g| (g, counts.of(g)))
        .collect();
    let mut take = |g: Group, n: u32| {
        let entry = need.iter_mut().find(|(h, _)| *h == g).expect("group listed");
        entry.1 -= n;
    };
    set(1, 0, Group::Bit(0));
    set(-1, 0, Group::Term);
    take(Group::Bit(0), 1);
    take(Group::Term, 1);
    // an even offset group (1 bit only) takes whole pairs like the bits
    let split_offset = counts.offset % 2 == 1;
    if split_offset {
        set(0, 1, Group::Offset);
        set(0, -1, Group::Ground);
        take(Group::Offset, 1);
        take(Group::Ground, 1);
    }
    assert!(odd, "the tiler leaves exactly one place free, the centre");

    // pairs from the centre out
    let mut pairs: Vec<(i64, i64)> = Vec::new();
    for x in -half..=half {
        for y in -half..=half {
            let first = (x, y) > (0, 0);
            let split = (x, y) == (1, 0) || (split_offset && (x, y) == (0, 1));
            if first && !split {
                pairs.push((x, y));
            }
        }
    }
    pairs.sort_by_key(|&(x, y)| (x * x + y * y, angle_key(x, y)));

    // hand out pairs by largest deficit
    let total_pairs = pairs.len() as f64;
    let shares: Vec<f64> = need.iter().map(|(_, n)| *n as f64 / 2.0 / total_pairs).collect();
    let mut given = vec![0u32; need.len()];
    for (index, &(x, y)) in pairs.iter().enumerate() {
        let position = index as f64 + 1.0;
        let pick = (0..need.len())
            .filter(|&i| given[i] * 2 < need[i].1)
            .max_by(|&a, &b| {
                let da = shares[a] * position - given[a] as f64;
                let db = shares[b] * position - given[b] as f64;
                da.partial_cmp(&db).unwrap().then(b.cmp(&a))
            })
            .expect("pairs and units agree");
        given[pick] += 1;
        set(x, y, need[pick].0);
        set(-x, -y, need[pick].0);
    }
    Placement { size, places }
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
    /// One character a place, top row first: bit digits, T, O, G, dummies as '.', free as '*'.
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

    /// Side, offset and ground of each resolution, from side^2 = 2^bits - 1 + 2 offset and
    /// ground = offset - 2, with the side near sqrt((2^bits - 1) / SWING).
    const SIZES: [(u32, u32, u32, u32); 10] = [
        (1, 3, 4, 2),
        (2, 3, 3, 1),
        (3, 5, 9, 7),
        (4, 5, 5, 3),
        (5, 7, 9, 7),
        (6, 9, 9, 7),
        (7, 13, 21, 19),
        (8, 19, 53, 51),
        (9, 27, 109, 107),
        (10, 39, 249, 247),
    ];

    #[test]
    fn every_resolution_fills_its_array() {
        for (bits, side, offset, ground) in SIZES {
            let c = Counts::for_bits(bits);
            println!("tiler counts: {bits} bits, side {}, offset {}, ground {}", c.side, c.offset, c.ground);
            assert_eq!((c.side, c.offset, c.ground, c.free), (side, offset, ground, 1), "{bits} bits");
            let used: u32 = c.groups().iter().map(|g| c.of(*g)).sum();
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
                let (x, y) = p.centroid(g).unwrap();
                assert!((x * x + y * y).sqrt() <= 1.0, "{bits} bits, {g} centroid ({x}, {y})");
            }
            assert_eq!(p.count(Group::Free), 1);
            assert_eq!(p.count(Group::Dummy), 4 * (c.side + 1));
        }
    }

    #[test]
    fn even_groups_sit_exactly_at_the_centre() {
        let c = Counts::for_bits(8);
        let p = place(&c);
        for k in 1..8 {
            assert_eq!(p.centroid(Group::Bit(k)), Some((0.0, 0.0)), "bit {k}");
        }
    }
}
