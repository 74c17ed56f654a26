//! Cell registry

use crate::blocks::{buf_ab, buf_ab_layout, cdac_half};
use crate::circuit::Subckt;
use crate::layout::LayoutDb;
use crate::prim::hv_inv::{self, InvSize};
use crate::prim::hv_nand2::{self, NandSize};
use crate::prim::hv_switch::{self, SwitchSize};
use crate::prim::matched::Pattern;
use crate::prim::mirror::{self, MirrorSize};
use crate::prim::mos::Polarity;
use crate::prim::pair::{self, PairSize};
use crate::prim::retime_sw::{self, RetimeSize};
use crate::prim::{cap_unit, guard_ring};
use crate::spec::Spec;

/// How a cell's layout and schematic are made.
#[derive(Clone, Debug, PartialEq)]
pub enum Make {
    /// The contact that every guard ring places in arrays; layout only.
    RingContact,
    CapUnit,
    Inverter(InvSize),
    Nand(NandSize),
    Switch(SwitchSize),
    Pair(PairSize),
    Mirror(MirrorSize),
    /// The retiming transmission gate with the inverter of its PMOS gate.
    Retime(RetimeSize),
    /// The capacitor half, which adds its rows, lanes and bank ring below itself.
    Half,
    /// The buffer, sized by the spec's size file; a spec without one has no buffer.
    Buffer,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Entry {
    pub name: &'static str,
    pub make: Make,
    /// Written with its SPICE and LEF views and listed for sign-off.
    pub signed: bool,
}

fn signed(name: &'static str, make: Make) -> Entry {
    Entry { name, make, signed: true }
}

/// Every cell of a build, leaves first.
pub fn cells() -> Vec<Entry> {
    vec![
        Entry { name: guard_ring::CONTACT, make: Make::RingContact, signed: false },
        signed("cap_unit", Make::CapUnit),
        signed("hv_inv", Make::Inverter(cdac_half::driver_size(1))),
        signed("hv_inv_x2", Make::Inverter(cdac_half::driver_size(2))),
        signed("hv_inv_x4", Make::Inverter(cdac_half::driver_size(4))),
        signed(cdac_half::DELAY, Make::Inverter(cdac_half::delay_size())),
        signed("hv_nand2", Make::Nand(NandSize::default())),
        signed("hv_switch", Make::Switch(SwitchSize::default())),
        signed("pair_n", Make::Pair(pair_size(Polarity::N))),
        signed("pair_p", Make::Pair(pair_size(Polarity::P))),
        signed("mirror_n", Make::Mirror(mirror_size(Polarity::N))),
        signed("mirror_p", Make::Mirror(mirror_size(Polarity::P))),
        signed("cdac_half", Make::Half),
        signed("retime_sw", Make::Retime(RetimeSize::default())),
        signed("buf_ab", Make::Buffer),
    ]
}

/// The example pairs: four fingers of 1.0 um by 1.0 um on each side, common-centroid.
pub fn pair_size(polarity: Polarity) -> PairSize {
    PairSize {
        polarity,
        w: 1000,
        l: 1000,
        fingers: 4,
        pattern: Pattern::CommonCentroid,
    }
}

/// The example mirrors: 1:4 in units of two fingers of 1.0 um by 2.0 um, common-centroid.
pub fn mirror_size(polarity: Polarity) -> MirrorSize {
    MirrorSize {
        polarity,
        w: 1000,
        l: 2000,
        ratio: vec![1, 4],
        pattern: Pattern::CommonCentroid,
    }
}

/// Names of the signed cells, in the order of the registry.
pub fn signed_cells() -> Vec<&'static str> {
    cells().into_iter().filter(|e| e.signed).map(|e| e.name).collect()
}

impl Make {
    /// Adds the cell's layout, and any cell below it that only it places.
    pub fn layout(&self, name: &str, spec: &Spec, db: &mut LayoutDb) -> Result<(), String> {
        match self {
            Make::RingContact => db.add(guard_ring::contact_cell()),
            Make::CapUnit => db.add(cap_unit::layout(&spec.unit)),
            Make::Inverter(size) => db.add(hv_inv::layout(name, size)),
            Make::Nand(size) => db.add(hv_nand2::layout(name, size)),
            Make::Switch(size) => db.add(hv_switch::layout(name, size)),
            Make::Pair(size) => db.add(pair::layout(name, size)?),
            Make::Mirror(size) => db.add(mirror::layout(name, size)?),
            Make::Retime(size) => db.add(retime_sw::layout(name, size)),
            Make::Half => cdac_half::layout(spec, db)?,
            Make::Buffer => {
                if let Some(sizing) = &spec.sizing {
                    buf_ab_layout::layout(sizing, db)?;
                }
            }
        }
        Ok(())
    }

    /// The cell's schematic, made from the spec and the sizes alone.
    pub fn circuit(&self, name: &str, spec: &Spec) -> Result<Option<Subckt>, String> {
        Ok(Some(match self {
            Make::RingContact => return Ok(None),
            Make::CapUnit => cap_unit::circuit(&spec.unit),
            Make::Inverter(size) => hv_inv::circuit(name, size),
            Make::Nand(size) => hv_nand2::circuit(name, size),
            Make::Switch(size) => hv_switch::circuit(name, size),
            Make::Pair(size) => pair::circuit(name, size)?,
            Make::Mirror(size) => mirror::circuit(name, size)?,
            Make::Retime(size) => retime_sw::circuit(name, size),
            Make::Half => cdac_half::circuit(spec),
            Make::Buffer => match &spec.sizing {
                Some(sizing) => buf_ab::circuit(sizing),
                None => return Ok(None),
            },
        }))
    }
}
