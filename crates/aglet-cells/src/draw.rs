//! Drawing every cell

use aglet_geom::{Error, Result};
use std::path::Path;

pub fn draw(_cells: &[String], _rules: &Path, _template: &Path, _out: &Path) -> Result<()> {
    Err(Error::new("no generator is written yet"))
}
