//! Rule table test

use aglet_geom::{Error, Result};
use std::path::Path;

pub fn check(_rules: &Path, _out: &Path, _pending: &Path) -> Result<()> {
    Err(Error::new("the rule test is not written yet"))
}
