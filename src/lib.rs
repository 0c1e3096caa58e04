pub mod lut;
pub mod pdk;
pub mod spice;
