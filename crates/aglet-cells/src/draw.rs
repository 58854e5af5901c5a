//! Drawing every cell into GDS and LEF

use crate::cells::{clock_driver, ms_dff, pulse_chain, pulse_latch, pulse_nand, pulse_nor, tap_end};
use crate::kit::Rules;
use crate::template::Template;
use aglet_geom::lef::MacroClass;
use aglet_geom::{fail, gds, lef, Cell, LayerMap, Result, RuleTable};
use std::path::Path;
use std::time::Instant;

/// Cells that `aglet draw` knows, in drawing order.
pub const CELLS: [&str; 7] = [tap_end::NAME, pulse_latch::NAME, ms_dff::NAME, pulse_chain::NAME, pulse_nor::NAME, pulse_nand::NAME, clock_driver::NAME];

/// Draw one cell from the rule table and the template.
pub fn build(name: &str, template: &Template, rules: &Rules) -> Result<(Cell, MacroClass)> {
    match name {
        tap_end::NAME => Ok((tap_end::draw(template, rules), MacroClass::WellTap)),
        pulse_latch::NAME => Ok((pulse_latch::draw(template, rules)?, MacroClass::Core)),
        ms_dff::NAME => Ok((ms_dff::draw(template, rules)?, MacroClass::Core)),
        pulse_chain::NAME => Ok((pulse_chain::draw(template, rules)?, MacroClass::Core)),
        pulse_nor::NAME => Ok((pulse_nor::draw(template, rules)?, MacroClass::Core)),
        pulse_nand::NAME => Ok((pulse_nand::draw(template, rules)?, MacroClass::Core)),
        clock_driver::NAME => Ok((clock_driver::draw(template, rules)?, MacroClass::Core)),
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
        crate::slice::check_drawn(&cell, &template, &rules)?;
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

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn root() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
    }

    /// Run `aglet draw` on a bad rule table and return its message, checking that nothing was written.
    fn refused(rules: &Path, label: &str) -> String {
        let out = std::env::temp_dir().join(format!("aglet-draw-{label}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&out);
        let message = draw(&[], rules, &root().join("template/slice.toml"), &out).unwrap_err().0;
        assert!(!out.exists(), "{label}: output was left in {}", out.display());
        message
    }

    #[test]
    fn missing_rule_table_stops_draw() {
        let path = root().join("tests/cases/rules/no_such_table.toml");
        let message = refused(&path, "missing");
        assert!(message.contains("no_such_table.toml") && message.contains("can't read"), "{message}");
    }

    #[test]
    fn garbled_rule_table_stops_draw() {
        let message = refused(&root().join("tests/cases/rules/garbled.toml"), "garbled");
        assert!(message.contains("garbled.toml"), "{message}");
    }

    #[test]
    fn rule_table_for_another_kit_stops_draw() {
        let message = refused(&root().join("tests/cases/rules/nokit.toml"), "nokit");
        assert!(message.contains("nokit.toml") && message.contains("nokit"), "{message}");
    }

    #[test]
    fn unknown_cell_stops_draw() {
        let out = std::env::temp_dir().join(format!("aglet-draw-unknown-{}", std::process::id()));
        let names = vec![tap_end::NAME.to_string(), "aglet_nokit_cell".to_string()];
        let message = draw(&names, &root().join("rules/sg13g2.toml"), &root().join("template/slice.toml"), &out).unwrap_err().0;
        assert!(message.contains("aglet_nokit_cell"), "{message}");
        assert!(!out.exists(), "the tap was written before the unknown cell was refused");
    }

    #[test]
    fn every_cell_draws() {
        let out = std::env::temp_dir().join(format!("aglet-draw-all-{}", std::process::id()));
        draw(&[], &root().join("rules/sg13g2.toml"), &root().join("template/slice.toml"), &out).unwrap();
        for name in CELLS {
            assert!(out.join("gds").join(format!("{name}.gds")).is_file(), "{name}");
            assert!(out.join("lef").join(format!("{name}.lef")).is_file(), "{name}");
        }
        std::fs::remove_dir_all(&out).unwrap();
    }
}
