//! One generator per cell

pub mod clock_driver;
pub mod ms_dff;
pub mod pulse_chain;
pub mod pulse_latch;
pub mod pulse_nand;
pub mod pulse_nor;
pub mod tap_end;
