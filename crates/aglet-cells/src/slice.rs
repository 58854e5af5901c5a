//! Slice frame: rails, wells, implants, tie strips, outline and spines

use crate::kit::Rules;
use crate::template::Template;
use aglet_geom::{Cell, Direction, Nm, PinUse, Rect};

/// A row cell of the given width in sites, with everything the template fixes but the rail ports.
pub fn frame(name: &str, sites: Nm, t: &Template, r: &Rules) -> Cell {
    let width = sites * t.site_width;
    let height = t.height;
    let mut cell = Cell::new(name, width, height);

    // outline
    cell.shapes.push(aglet_geom::Shape { layer: "prBoundary".into(), purpose: "boundary".into(), rect: cell.outline() });

    // wells and implants
    cell.draw("NWell", Rect::new(-t.nwell_past_side, t.nwell_bottom, width + t.nwell_past_side, height + t.nwell_above_top));
    cell.draw("pSD", Rect::new(-t.psd_past_side, t.psd_bottom, width + t.psd_past_side, t.psd_top));
    cell.draw("pSD", Rect::new(-t.psd_past_side, -t.psd_rail_half, width + t.psd_past_side, t.psd_rail_half));

    // tie strips with one contact per site
    for rail_y in [0, height] {
        cell.draw("Activ", Rect::new(0, rail_y - t.tap_half, width, rail_y + t.tap_half));
        let mut x = t.tap_offset;
        while x < width {
            let h = r.cnt_a / 2;
            cell.draw("Cont", Rect::new(x - h, rail_y - h, x + h, rail_y + h));
            x += t.tap_pitch;
        }
    }

    cell
}

/// The rails as the last two ports, VDD then VSS, as the schematics list them.
pub fn rails(cell: &mut Cell, t: &Template) {
    let half = t.rail_width / 2;
    let (width, height) = (cell.width, cell.height);
    cell.pin("VDD", Direction::Inout, PinUse::Power, &t.rail_layer, Rect::new(0, height - half, width, height + half));
    cell.pin("VSS", Direction::Inout, PinUse::Ground, &t.rail_layer, Rect::new(0, -half, width, half));
}

/// A spine segment of the named track, stopping short of both edges, as a pin.
pub fn spine(cell: &mut Cell, t: &Template, name: &str, direction: Direction, use_: PinUse) {
    let x = t.spine(name);
    let half = t.spine_width / 2;
    let rect = Rect::new(x - half, t.spine_end_gap, x + half, t.height - t.spine_end_gap);
    cell.pin(name, direction, use_, &t.spine_layer, rect);
}

/// Metal2 shapes that come nearer than `gap` to the top or bottom edge.
pub fn metal2_near_edges(cell: &Cell, gap: Nm) -> Vec<Rect> {
    cell.rects("Metal2").filter(|r| r.y0 < gap || r.y1 > cell.height - gap).copied().collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::draw::{build, CELLS};
    use crate::kit::committed_inputs;

    #[test]
    fn spine_gap_is_half_a_metal2_space() {
        let (t, r) = committed_inputs();
        assert_eq!(2 * t.spine_end_gap, r.m2_b);
    }

    #[test]
    fn every_metal2_shape_stops_short_of_the_edges() {
        let (t, r) = committed_inputs();
        for name in CELLS {
            let (cell, _) = build(name, &t, &r).unwrap();
            assert!(metal2_near_edges(&cell, r.m2_b / 2).is_empty(), "{name}");
        }
    }

    #[test]
    fn spine_one_step_too_long_is_found() {
        let (mut t, r) = committed_inputs();
        t.spine_end_gap -= aglet_geom::GRID;
        let (cell, _) = build(crate::cells::pulse_latch::NAME, &t, &r).unwrap();
        assert_eq!(metal2_near_edges(&cell, r.m2_b / 2).len(), 4, "the D, P, PB and Q spines");
    }

    #[test]
    fn slices_are_whole_sites_with_both_rails() {
        let (t, r) = committed_inputs();
        for name in CELLS {
            let (cell, _) = build(name, &t, &r).unwrap();
            assert_eq!(cell.height, t.height, "{name}");
            assert!(cell.width > 0 && cell.width % t.site_width == 0, "{name}");
            let names: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
            assert_eq!(&names[names.len() - 2..], ["VDD", "VSS"], "{name}");
        }
    }
}
