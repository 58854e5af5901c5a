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
