//! View writers

pub mod files;
pub mod gds;
pub mod lef;
pub mod merge;
pub mod spice;
pub mod veriloga;
