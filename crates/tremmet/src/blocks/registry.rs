//! Cell registry

use crate::blocks::{buf_ab, buf_ab_layout, cdac_half};
use crate::circuit::Subckt;
use crate::layout::LayoutDb;
use crate::prim::hv_inv::{self, InvSize};
use crate::prim::hv_nand2::{self, NandSize};
use crate::prim::hv_switch::{self, SwitchSize};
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
        signed("cdac_half", Make::Half),
        signed("buf_ab", Make::Buffer),
    ]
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
    pub fn circuit(&self, name: &str, spec: &Spec) -> Option<Subckt> {
        match self {
            Make::RingContact => None,
            Make::CapUnit => Some(cap_unit::circuit(&spec.unit)),
            Make::Inverter(size) => Some(hv_inv::circuit(name, size)),
            Make::Nand(size) => Some(hv_nand2::circuit(name, size)),
            Make::Switch(size) => Some(hv_switch::circuit(name, size)),
            Make::Half => Some(cdac_half::circuit(spec)),
            Make::Buffer => spec.sizing.as_ref().map(buf_ab::circuit),
        }
    }
}
