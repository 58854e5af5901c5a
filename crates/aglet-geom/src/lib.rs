//! AGLET geometry core

pub mod error;
pub mod gds;
pub mod grid;
pub mod layers;
pub mod lef;
pub mod rules;
pub mod shapes;

pub use error::{Error, Result};
pub use grid::{to_um, um, Nm, GRID};
pub use layers::LayerMap;
pub use rules::{RuleKind, RuleTable};
pub use shapes::{Cell, Direction, Instance, Label, Pin, PinUse, Rect, Shape};
