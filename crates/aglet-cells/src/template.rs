//! Slice template

use aglet_geom::grid::on_grid;
use aglet_geom::{fail, um, Error, Nm, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct SiteToml {
    name: String,
    width: f64,
    height: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct RailsToml {
    layer: String,
    width: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct NwellToml {
    bottom: f64,
    above_top: f64,
    past_side: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct PsdToml {
    bottom: f64,
    top: f64,
    rail_half_height: f64,
    past_side: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct TapToml {
    half_height: f64,
    contact_offset: f64,
    contact_pitch: f64,
}

// Unknown keys land in `tracks`, where only the spine names are accepted.
#[derive(Debug, Clone, Deserialize)]
struct SpinesToml {
    layer: String,
    width: f64,
    #[serde(flatten)]
    tracks: BTreeMap<String, f64>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct PowerGridToml {
    metal2_pad_half_height: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct ReservedToml {
    layer: String,
    y: f64,
    width: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct TemplateToml {
    site: SiteToml,
    rails: RailsToml,
    nwell: NwellToml,
    psd: PsdToml,
    tap: TapToml,
    spines: SpinesToml,
    power_grid: PowerGridToml,
    reserved: ReservedToml,
}

/// The slice template in nanometres.
#[derive(Debug, Clone, PartialEq)]
pub struct Template {
    pub site_name: String,
    pub site_width: Nm,
    pub height: Nm,
    pub rail_layer: String,
    pub rail_width: Nm,
    pub nwell_bottom: Nm,
    pub nwell_above_top: Nm,
    pub nwell_past_side: Nm,
    pub psd_bottom: Nm,
    pub psd_top: Nm,
    pub psd_rail_half: Nm,
    pub psd_past_side: Nm,
    pub tap_half: Nm,
    pub tap_offset: Nm,
    pub tap_pitch: Nm,
    pub spine_layer: String,
    pub spine_width: Nm,
    /// Spine name and centre x.
    pub spines: BTreeMap<String, Nm>,
    /// Half-height of the Metal2 pad that the platform's power grid puts on a rail.
    pub grid_pad_half: Nm,
    pub reserved_layer: String,
    pub reserved_y: Nm,
    pub reserved_width: Nm,
}

/// Spines that every slice keeps at these positions.
pub const SPINE_NAMES: [&str; 5] = ["CLK", "P", "PB", "D", "Q"];

impl Template {
    pub fn load(path: &Path) -> Result<Self> {
        let text = std::fs::read_to_string(path).map_err(|e| Error(format!("{}: can't read the slice template: {e}", path.display())))?;
        Self::parse(&text, path)
    }

    pub fn parse(text: &str, path: &Path) -> Result<Self> {
        let file = path.display();
        let raw: TemplateToml = toml::from_str(text).map_err(|e| Error(format!("{file}: not a valid slice template: {}", e.message())))?;
        let mut lengths: Vec<(&str, f64)> = vec![
            ("site.width", raw.site.width),
            ("site.height", raw.site.height),
            ("rails.width", raw.rails.width),
            ("nwell.bottom", raw.nwell.bottom),
            ("nwell.above_top", raw.nwell.above_top),
            ("nwell.past_side", raw.nwell.past_side),
            ("psd.bottom", raw.psd.bottom),
            ("psd.top", raw.psd.top),
            ("psd.rail_half_height", raw.psd.rail_half_height),
            ("psd.past_side", raw.psd.past_side),
            ("tap.half_height", raw.tap.half_height),
            ("tap.contact_offset", raw.tap.contact_offset),
            ("tap.contact_pitch", raw.tap.contact_pitch),
            ("spines.width", raw.spines.width),
            ("power_grid.metal2_pad_half_height", raw.power_grid.metal2_pad_half_height),
            ("reserved.y", raw.reserved.y),
            ("reserved.width", raw.reserved.width),
        ];
        for (name, value) in &raw.spines.tracks {
            if !SPINE_NAMES.contains(&name.as_str()) {
                fail!("{file}: spines.{name} is not one of the spines {}", SPINE_NAMES.join(", "));
            }
            lengths.push((name, *value));
        }
        for name in SPINE_NAMES {
            if !raw.spines.tracks.contains_key(name) {
                fail!("{file}: spines.{name} is missing");
            }
        }
        for (name, value) in &lengths {
            if !(*value >= 0.0) || !on_grid(*value) {
                fail!("{file}: {name} = {value} is not a length on the 0.005 um grid");
            }
        }
        let spines: BTreeMap<String, Nm> = raw.spines.tracks.iter().map(|(k, v)| (k.clone(), um(*v))).collect();
        let template = Template {
            site_name: raw.site.name,
            site_width: um(raw.site.width),
            height: um(raw.site.height),
            rail_layer: raw.rails.layer,
            rail_width: um(raw.rails.width),
            nwell_bottom: um(raw.nwell.bottom),
            nwell_above_top: um(raw.nwell.above_top),
            nwell_past_side: um(raw.nwell.past_side),
            psd_bottom: um(raw.psd.bottom),
            psd_top: um(raw.psd.top),
            psd_rail_half: um(raw.psd.rail_half_height),
            psd_past_side: um(raw.psd.past_side),
            tap_half: um(raw.tap.half_height),
            tap_offset: um(raw.tap.contact_offset),
            tap_pitch: um(raw.tap.contact_pitch),
            spine_layer: raw.spines.layer,
            spine_width: um(raw.spines.width),
            spines,
            grid_pad_half: um(raw.power_grid.metal2_pad_half_height),
            reserved_layer: raw.reserved.layer,
            reserved_y: um(raw.reserved.y),
            reserved_width: um(raw.reserved.width),
        };
        if template.site_width == 0 || template.height == 0 {
            fail!("{file}: the site has no size");
        }
        let mut xs: Vec<(Nm, &String)> = template.spines.iter().map(|(k, v)| (*v, k)).collect();
        xs.sort();
        for pair in xs.windows(2) {
            if pair[1].0 - pair[0].0 < template.spine_width {
                fail!("{file}: spines {} and {} overlap", pair[0].1, pair[1].1);
            }
        }
        Ok(template)
    }

    pub fn spine(&self, name: &str) -> Nm {
        self.spines[name]
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn text() -> String {
        std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/../../template/slice.toml")).unwrap()
    }

    #[test]
    fn project_template_reads() {
        let t = Template::parse(&text(), Path::new("template/slice.toml")).unwrap();
        assert_eq!(t.height, 3780);
        assert_eq!(t.site_width, 480);
        assert_eq!(t.spines.len(), 5);
    }

    #[test]
    fn off_grid_value_fails() {
        let bad = text().replace("width = 0.44", "width = 0.443");
        let m = Template::parse(&bad, Path::new("template/slice.toml")).unwrap_err().0;
        assert!(m.contains("rails.width") && m.contains("template/slice.toml"), "{m}");
    }

    #[test]
    fn missing_spine_fails() {
        let bad = text().replace("CLK = ", "CLOCK = ");
        assert!(Template::parse(&bad, Path::new("t.toml")).is_err());
    }

    #[test]
    fn garbled_template_fails() {
        assert!(Template::parse("[site\nname=", Path::new("t.toml")).is_err());
        assert!(Template::load(Path::new("tests/cases/no_template.toml")).is_err());
    }
}
