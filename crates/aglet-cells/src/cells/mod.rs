//! One generator per cell

pub mod ms_dff;
pub mod pulse_gen;
pub mod pulse_latch;
pub mod pulse_nor;
pub mod tap_end;
