pub mod laws;
pub mod lut;
pub mod pdk;
pub mod size;
pub mod spec;
pub mod spice;
