//! Drawing every cell into GDS and LEF

use crate::cells::{pulse_latch, tap_end};
use crate::kit::Rules;
use crate::template::Template;
use aglet_geom::lef::MacroClass;
use aglet_geom::{fail, gds, lef, Cell, LayerMap, Result, RuleTable};
use std::path::Path;
use std::time::Instant;

/// Cells that `aglet draw` knows, in drawing order.
pub const CELLS: [&str; 2] = [tap_end::NAME, pulse_latch::NAME];

/// Draw one cell from the rule table and the template.
pub fn build(name: &str, template: &Template, rules: &Rules) -> Result<(Cell, MacroClass)> {
    match name {
        tap_end::NAME => Ok((tap_end::draw(template, rules), MacroClass::WellTap)),
        pulse_latch::NAME => Ok((pulse_latch::draw(template, rules)?, MacroClass::Core)),
        other => fail!("no generator for a cell named {other}; known cells: {}", CELLS.join(", ")),
    }
}

/// Draw the named cells, or all, into OUT/gds/CELL.gds and OUT/lef/CELL.lef.
pub fn draw(names: &[String], rules_path: &Path, template_path: &Path, out: &Path) -> Result<()> {
    let layers = LayerMap::kit()?;
    let table = RuleTable::load(rules_path, &layers)?;
    let rules = Rules::from_table(&table).map_err(|e| aglet_geom::Error(format!("{}: {e}", rules_path.display())))?;
    let template = Template::load(template_path)?;
    let chosen: Vec<String> = if names.is_empty() { CELLS.iter().map(|s| s.to_string()).collect() } else { names.to_vec() };

    // build all before writing any, so that a failure leaves no partial output
    let mut built = Vec::new();
    for name in &chosen {
        let start = Instant::now();
        let (cell, class) = build(name, &template, &rules)?;
        cell.check_grid()?;
        built.push((cell, class, start.elapsed()));
    }
    for (cell, class, elapsed) in &built {
        let start = Instant::now();
        gds::write(&out.join("gds").join(format!("{}.gds", cell.name)), &cell.name, &[cell], &layers)?;
        lef::write(&out.join("lef").join(format!("{}.lef", cell.name)), cell, *class, Some(&template.site_name))?;
        let seconds = (*elapsed + start.elapsed()).as_secs_f64();
        println!("drew {} ({} sites, {:.3} um2) in {seconds:.3} s", cell.name, cell.width / template.site_width, cell.width as f64 * cell.height as f64 / 1e6);
    }
    Ok(())
}
