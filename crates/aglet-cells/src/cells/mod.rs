//! One generator per cell

pub mod pulse_latch;
pub mod tap_end;
