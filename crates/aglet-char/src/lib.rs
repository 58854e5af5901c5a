//! AGLET characterisation

pub mod bench;
pub mod compare;
pub mod error;
pub mod hand;
pub mod liberty;
pub mod netlist;
pub mod pulse;
pub mod pulse_hand;
pub mod room;
pub mod search;
pub mod spice;
pub mod window;
