//! Tremmet: trim and bias DAC compiler for IHP SG13G2

pub mod blocks;
pub mod circuit;
pub mod geom;
pub mod invariants;
pub mod sizing;
pub mod layout;
pub mod prim;
pub mod spec;
pub mod tech;
pub mod tiler;
pub mod write;
