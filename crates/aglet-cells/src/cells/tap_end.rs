//! aglet_tap_end: tap, end cap and padding slice

use crate::kit::Rules;
use crate::slice::{frame, rails};
use crate::template::Template;
use aglet_geom::Cell;

pub const NAME: &str = "aglet_tap_end";

/// One site of rails and tie strips; it repeats to any width.
pub fn draw(t: &Template, r: &Rules) -> Cell {
    let mut cell = frame(NAME, 1, t, r);
    rails(&mut cell, t);
    cell
}
