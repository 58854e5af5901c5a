//! LEF abstracts through lef21

use crate::grid::Nm;
use crate::shapes::{Cell, Direction, PinUse, Rect};
use crate::{Error, Result};
use lef21::{
    LefCoreClassType, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinShape, LefPinUse,
    LefPoint, LefPort, LefShape, LefSymmetry,
};
use rust_decimal::Decimal;
use std::collections::BTreeMap;
use std::path::Path;

/// Metal layers that a LEF abstract describes.
pub const ROUTING_LAYERS: [&str; 5] = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"];

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum MacroClass {
    Core,
    WellTap,
    Block,
}

/// A mirror that a macro's placement may apply: about the x axis (`X`, so `FS` and `S`) or the y axis (`Y`, so `FN`).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Symmetry {
    X,
    Y,
}

/// Both mirrors, as a row cell allows.
pub const BOTH_MIRRORS: [Symmetry; 2] = [Symmetry::X, Symmetry::Y];

fn decimal(value: Nm) -> Decimal {
    Decimal::new(value, 3).normalize()
}

fn point(x: Nm, y: Nm) -> LefPoint {
    LefPoint::new(decimal(x), decimal(y))
}

fn rect_geometry(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(point(rect.x0, rect.y0), point(rect.x1, rect.y1)))
}

fn layer_geometries(layer: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries { layer_name: layer.to_string(), geometries: rects.iter().map(rect_geometry).collect(), ..Default::default() }
}

/// The abstract of a cell: its pins' metal as ports and all other metal as obstruction.
pub fn abstract_of(cell: &Cell, class: MacroClass, site: Option<&str>, symmetry: &[Symmetry]) -> LefMacro {
    let mut pins = Vec::new();
    let mut pinned: Vec<(String, Rect)> = Vec::new();
    for pin in &cell.pins {
        let mut by_layer: BTreeMap<&str, Vec<Rect>> = BTreeMap::new();
        for (layer, rect) in &pin.shapes {
            by_layer.entry(layer).or_default().push(*rect);
            pinned.push((layer.clone(), *rect));
        }
        let port = LefPort { layers: by_layer.iter().map(|(layer, rects)| layer_geometries(layer, rects)).collect(), ..Default::default() };
        pins.push(LefPin {
            name: pin.name.clone(),
            ports: vec![port],
            direction: Some(match pin.direction {
                Direction::Input => LefPinDirection::Input,
                Direction::Output => LefPinDirection::Output { tristate: false },
                Direction::Inout => LefPinDirection::Inout,
            }),
            use_: Some(match pin.use_ {
                PinUse::Signal => LefPinUse::Signal,
                PinUse::Clock => LefPinUse::Clock,
                PinUse::Power => LefPinUse::Power,
                PinUse::Ground => LefPinUse::Ground,
            }),
            shape: (class != MacroClass::Block && matches!(pin.use_, PinUse::Power | PinUse::Ground)).then_some(LefPinShape::Abutment),
            ..Default::default()
        });
    }
    let mut obs = Vec::new();
    for layer in ROUTING_LAYERS {
        let rects: Vec<Rect> = cell.rects(layer).filter(|rect| !pinned.iter().any(|(l, r)| l == layer && r.contains(rect))).copied().collect();
        if !rects.is_empty() {
            obs.push(layer_geometries(layer, &rects));
        }
    }
    LefMacro {
        name: cell.name.clone(),
        pins,
        obs,
        class: Some(match class {
            MacroClass::Core => LefMacroClass::Core { tp: None },
            MacroClass::WellTap => LefMacroClass::Core { tp: Some(LefCoreClassType::WellTap) },
            MacroClass::Block => LefMacroClass::Block { tp: None },
        }),
        foreign: Some(LefForeign { cell_name: cell.name.clone(), pt: Some(point(0, 0)), orient: Default::default() }),
        origin: Some(point(0, 0)),
        size: Some((decimal(cell.width), decimal(cell.height))),
        symmetry: Some(
            symmetry
                .iter()
                .map(|s| match s {
                    Symmetry::X => LefSymmetry::X,
                    Symmetry::Y => LefSymmetry::Y,
                })
                .collect(),
        ),
        site: site.map(str::to_string),
        ..Default::default()
    }
}

/// LEF text of one macro.
pub fn to_text(cell: &Cell, class: MacroClass, site: Option<&str>, symmetry: &[Symmetry]) -> Result<String> {
    let lib = LefLibrary {
        macros: vec![abstract_of(cell, class, site, symmetry)],
        version: Some(Decimal::new(58, 1)),
        bus_bit_chars: Some(('[', ']')),
        divider_char: Some('/'),
        ..Default::default()
    };
    let text = lib.to_string().map_err(|e| Error(format!("{}: can't write LEF: {e:?}", cell.name)))?;
    Ok(fix_macro_line(&text))
}

/// Drop the semicolon that lef21 0.2 writes after `MACRO name`, which OpenROAD's LEF reader refuses, and the
/// second space that it writes in `CLASS BLOCK  ;`.
fn fix_macro_line(text: &str) -> String {
    text.lines()
        .map(|line| match line.trim_end().strip_prefix("MACRO ").and_then(|rest| rest.strip_suffix(" ;")) {
            Some(name) => format!("MACRO {name}"),
            None => line.trim_end().replace("CLASS BLOCK  ;", "CLASS BLOCK ;"),
        })
        .collect::<Vec<_>>()
        .join("\n")
        + "\n"
}

/// Write one macro's LEF, with a first line naming its generator.
pub fn write(path: &Path, cell: &Cell, class: MacroClass, site: Option<&str>) -> Result<()> {
    write_from(path, cell, class, site, &BOTH_MIRRORS, "aglet draw from the AGLET cell generators")
}

/// Write one macro's LEF, with a first line naming the generator given.
pub fn write_from(path: &Path, cell: &Cell, class: MacroClass, site: Option<&str>, symmetry: &[Symmetry], generator: &str) -> Result<()> {
    let text = format!("# Generated by {generator}; do not edit\n{}", to_text(cell, class, site, symmetry)?);
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|e| Error(format!("{}: {e}", parent.display())))?;
    }
    std::fs::write(path, text).map_err(|e| Error(format!("{}: {e}", path.display())))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pins_and_obstructions() {
        let mut cell = Cell::new("aglet_test", 960, 3780);
        cell.pin("VSS", Direction::Inout, PinUse::Ground, "Metal1", Rect::new(0, -220, 960, 220));
        cell.pin("A", Direction::Input, PinUse::Signal, "Metal2", Rect::new(140, 105, 340, 3675));
        cell.draw("Metal1", Rect::new(160, 1000, 320, 1400));
        let text = to_text(&cell, MacroClass::Core, Some("CoreSite"), &BOTH_MIRRORS).unwrap();
        assert!(text.lines().any(|line| line == "MACRO aglet_test"), "{text}");
        assert!(text.contains("SITE CoreSite"), "{text}");
        assert!(text.contains("SIZE 0.96 BY 3.78"), "{text}");
        assert!(text.contains("OBS"), "{text}");
        assert!(text.contains("USE GROUND"), "{text}");
        assert!(text.contains("SHAPE ABUTMENT"), "{text}");
    }

    #[test]
    fn symmetry_lists_only_the_mirrors_given() {
        let cell = Cell::new("aglet_test", 960, 3780);
        for (symmetry, line) in [(&BOTH_MIRRORS[..], "SYMMETRY X Y ;"), (&[Symmetry::Y][..], "SYMMETRY Y ;")] {
            let text = to_text(&cell, MacroClass::Block, None, symmetry).unwrap();
            println!("{line}");
            assert!(text.lines().any(|l| l.trim() == line), "{text}");
        }
    }

    #[test]
    fn block_has_no_site_and_no_abutment() {
        let mut cell = Cell::new("aglet_block", 960, 7560);
        cell.pin("VDD", Direction::Inout, PinUse::Power, "Metal4", Rect::new(300, 0, 590, 7560));
        let text = to_text(&cell, MacroClass::Block, None, &BOTH_MIRRORS).unwrap();
        assert!(text.contains("CLASS BLOCK ;"), "{text}");
        assert!(!text.contains("SITE") && !text.contains("ABUTMENT"), "{text}");
    }
}
