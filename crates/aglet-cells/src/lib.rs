//! AGLET cell generators

pub mod cells;
pub mod column;
pub mod draw;
pub mod drc;
pub mod kit;
pub mod ruletest;
pub mod slice;
pub mod template;
