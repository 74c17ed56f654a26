//! Primitive cells

pub mod cap_unit;
pub mod guard_ring;
pub mod hv_inv;
pub mod hv_nand2;
pub mod hv_switch;
pub mod matched;
pub mod mirror;
pub mod mos;
pub mod pair;
pub mod retime_sw;
pub mod rppd;
pub mod via;
