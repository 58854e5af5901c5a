//! One generator per cell

pub mod ms_dff;
pub mod pulse_latch;
pub mod tap_end;
