//! AGLET cell generators

pub mod draw;
pub mod ruletest;
