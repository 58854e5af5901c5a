//! GDS writer through gds21

use crate::layers::LayerMap;
use crate::shapes::{Cell, Rect};
use crate::{Error, Result};
use chrono::NaiveDate;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};
use std::path::Path;

/// Fixed dates, so that the same cells give the same bytes.
fn fixed_dates() -> GdsDateTimes {
    let date = NaiveDate::from_ymd_opt(2000, 1, 1).and_then(|d| d.and_hms_opt(0, 0, 0)).expect("a valid date");
    GdsDateTimes { modified: date, accessed: date }
}

fn point(x: i64, y: i64) -> Result<GdsPoint> {
    let (Ok(x), Ok(y)) = (i32::try_from(x), i32::try_from(y)) else {
        return Err(Error(format!("coordinate ({x}, {y}) does not fit GDS")));
    };
    Ok(GdsPoint::new(x, y))
}

fn boundary(layer: (i16, i16), rect: &Rect) -> Result<GdsElement> {
    let xy = vec![point(rect.x0, rect.y0)?, point(rect.x1, rect.y0)?, point(rect.x1, rect.y1)?, point(rect.x0, rect.y1)?, point(rect.x0, rect.y0)?];
    Ok(GdsElement::GdsBoundary(GdsBoundary { layer: layer.0, datatype: layer.1, xy, ..Default::default() }))
}

fn structure(cell: &Cell, layers: &LayerMap) -> Result<GdsStruct> {
    let mut out = GdsStruct::new(cell.name.clone());
    out.dates = fixed_dates();
    for shape in &cell.shapes {
        let layer = layers.lookup(&shape.layer, &shape.purpose).map_err(|e| Error(format!("{}: {e}", cell.name)))?;
        out.elems.push(boundary(layer, &shape.rect)?);
    }
    for label in &cell.labels {
        let layer = layers.lookup(&label.layer, "text").map_err(|e| Error(format!("{}: {e}", cell.name)))?;
        out.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: layer.0,
            texttype: layer.1,
            xy: point(label.x, label.y)?,
            ..Default::default()
        }));
    }
    for instance in &cell.instances {
        let strans = instance.mirror.then(|| GdsStrans { reflected: true, ..Default::default() });
        out.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: instance.cell.clone(),
            xy: point(instance.x, instance.y)?,
            strans,
            ..Default::default()
        }));
    }
    Ok(out)
}

/// The library as gds21 holds it, with 1 nm database units.
pub fn library(name: &str, cells: &[&Cell], layers: &LayerMap) -> Result<GdsLibrary> {
    let mut lib = GdsLibrary::new(name);
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.dates = fixed_dates();
    for cell in cells {
        cell.check_grid()?;
        lib.structs.push(structure(cell, layers)?);
    }
    Ok(lib)
}

/// Write the cells to one GDS file, through a temporary file so that a failure leaves nothing behind.
pub fn write(path: &Path, name: &str, cells: &[&Cell], layers: &LayerMap) -> Result<()> {
    let lib = library(name, cells, layers)?;
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|e| Error(format!("{}: {e}", parent.display())))?;
    }
    let partial = path.with_extension("gds.partial");
    lib.save(&partial).map_err(|e| Error(format!("{}: can't write GDS: {e:?}", path.display())))?;
    std::fs::rename(&partial, path).map_err(|e| Error(format!("{}: {e}", path.display())))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn same_cell_same_bytes() {
        let layers = LayerMap::parse_lyp("<name>Metal1.drawing</name>\n<source>8/0</source>\n<name>Metal1.text</name>\n<source>8/25</source>\n").unwrap();
        let mut cell = Cell::new("c", 480, 3780);
        cell.draw("Metal1", Rect::new(0, -220, 480, 220));
        cell.labels.push(crate::Label { layer: "Metal1".into(), text: "VSS".into(), x: 240, y: 0 });
        let mut first = Vec::new();
        let mut second = Vec::new();
        library("t", &[&cell], &layers).unwrap().write(&mut first).unwrap();
        library("t", &[&cell], &layers).unwrap().write(&mut second).unwrap();
        assert_eq!(first, second);
    }

    #[test]
    fn unknown_layer_fails() {
        let layers = LayerMap::parse_lyp("<name>Metal1.drawing</name>\n<source>8/0</source>\n").unwrap();
        let mut cell = Cell::new("c", 480, 3780);
        cell.draw("Metal9", Rect::new(0, 0, 100, 100));
        assert!(library("t", &[&cell], &layers).is_err());
    }
}
