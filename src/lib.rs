pub mod laws;
pub mod lut;
pub mod pdk;
pub mod size;
pub mod spec;
pub mod spice;
pub mod layout_check;
pub mod tile;
