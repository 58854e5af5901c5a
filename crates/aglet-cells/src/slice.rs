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

/// Metal2 keep-out at the top and bottom edges: the power grid's pad on the rail and M2.b beyond it.
pub fn metal2_edge_gap(t: &Template, r: &Rules) -> Nm {
    t.grid_pad_half + r.m2_b
}

/// A spine segment of the named track, stopping at the Metal2 keep-out of both edges, as a pin.
pub fn spine(cell: &mut Cell, t: &Template, r: &Rules, name: &str, direction: Direction, use_: PinUse) {
    spine_pin(cell, t, r, name, name, direction, use_, Reach::Full);
}

/// The part of a spine track that a pin covers.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Reach {
    /// Both edges' keep-outs, as a feed-through.
    Full,
    /// The bottom edge's keep-out up to the given y.
    FromBottom(Nm),
    /// The given y up to the top edge's keep-out.
    FromTop(Nm),
}

/// A pin named `pin` on the spine track `track`, over the part of the track that `reach` gives.
pub fn spine_pin(cell: &mut Cell, t: &Template, r: &Rules, track: &str, pin: &str, direction: Direction, use_: PinUse, reach: Reach) {
    let x = t.spine(track);
    let half = t.spine_width / 2;
    let gap = metal2_edge_gap(t, r);
    let (y0, y1) = match reach {
        Reach::Full => (gap, t.height - gap),
        Reach::FromBottom(y) => (gap, y),
        Reach::FromTop(y) => (y, t.height - gap),
    };
    cell.pin(pin, direction, use_, &t.spine_layer, Rect::new(x - half, y0, x + half, y1));
}

/// Each transistor of a drawn row as (is PMOS, width, length), read where a gate crosses the Activ of a band, in
/// sorted order.
pub fn gate_devices(cell: &Cell, t: &Template) -> Vec<(bool, Nm, Nm)> {
    let bands: Vec<&Rect> = cell.rects("Activ").filter(|a| a.y0 > t.psd_rail_half && a.y1 < t.psd_top).collect();
    let mut found = Vec::new();
    for gate in cell.rects("GatPoly") {
        for band in &bands {
            let (x0, x1) = (gate.x0.max(band.x0), gate.x1.min(band.x1));
            let (y0, y1) = (gate.y0.max(band.y0), gate.y1.min(band.y1));
            if x0 < x1 && y0 < y1 {
                found.push((band.y0 > t.nwell_bottom, y1 - y0, x1 - x0));
            }
        }
    }
    found.sort();
    found
}

/// Metal2 shapes that come nearer than `gap` to the top or bottom edge.
pub fn metal2_near_edges(cell: &Cell, gap: Nm) -> Vec<Rect> {
    cell.rects("Metal2").filter(|r| r.y0 < gap || r.y1 > cell.height - gap).copied().collect()
}

/// Refuse Via1 cuts nearer than V1.b plus one grid step, the least space that the generators keep between cuts.
pub fn check_via1_space(cell: &Cell, r: &Rules) -> aglet_geom::Result<()> {
    let least = r.via1_pitch_between_nets() - r.v1_a;
    let cuts: Vec<&Rect> = cell.rects("Via1").collect();
    for (i, a) in cuts.iter().enumerate() {
        for b in &cuts[i + 1..] {
            let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
            let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
            if dx * dx + dy * dy < least * least {
                return Err(aglet_geom::Error(format!(
                    "{}: Via1 cuts at ({}, {}) and ({}, {}) nm stand nearer than {least} nm",
                    cell.name, a.x0, a.y0, b.x0, b.y0
                )));
            }
        }
    }
    Ok(())
}

/// Layers that a row cell leaves to the column and the router.
pub const ABOVE_ROW: [&str; 5] = ["Via2", "Metal3", "Via3", "Metal4", "Metal5"];

/// The checks that `aglet draw` makes of every cell: the grid, the Metal2 keep-out, the Via1 space and no shape on a
/// layer above Metal2.
pub fn check_drawn(cell: &Cell, t: &Template, r: &Rules) -> aglet_geom::Result<()> {
    cell.check_grid()?;
    check_edge_gap(cell, t, r)?;
    check_via1_space(cell, r)?;
    if let Some(layer) = ABOVE_ROW.iter().find(|layer| cell.rects(layer).next().is_some()) {
        return Err(aglet_geom::Error(format!("{}: a row cell draws {layer}, which only a column or the router may use", cell.name)));
    }
    Ok(())
}

/// Refuse a row cell with Metal2 inside the keep-out, which a power grid pad on the rail would short or crowd.
pub fn check_edge_gap(cell: &Cell, t: &Template, r: &Rules) -> aglet_geom::Result<()> {
    let gap = metal2_edge_gap(t, r);
    if let Some(rect) = metal2_near_edges(cell, gap).first() {
        return Err(aglet_geom::Error(format!(
            "{}: Metal2 from y = {} to {} nm comes within {gap} nm of the top or bottom edge, where the power grid puts its pad",
            cell.name, rect.y0, rect.y1
        )));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::draw::{build, CELLS};
    use crate::kit::committed_inputs;

    #[test]
    fn edge_gap_is_the_grid_pad_and_a_metal2_space() {
        let (t, r) = committed_inputs();
        assert_eq!(metal2_edge_gap(&t, &r), aglet_geom::um(0.355));
        assert_eq!(metal2_edge_gap(&t, &r), t.grid_pad_half + r.m2_b);
    }

    #[test]
    fn every_metal2_shape_keeps_the_edge_gap() {
        let (t, r) = committed_inputs();
        for name in CELLS {
            let (cell, _) = build(name, &t, &r).unwrap();
            assert!(metal2_near_edges(&cell, metal2_edge_gap(&t, &r)).is_empty(), "{name}");
            check_edge_gap(&cell, &t, &r).unwrap();
        }
    }

    #[test]
    fn shape_one_step_into_the_gap_fails() {
        let (t, r) = committed_inputs();
        let gap = metal2_edge_gap(&t, &r);
        let step = aglet_geom::GRID;
        for name in CELLS {
            let (cell, _) = build(name, &t, &r).unwrap();
            let (width, height) = (cell.width, cell.height);
            for (label, rect, fails) in [
                ("top at the gap", Rect::new(0, height - gap - 200, 200, height - gap), false),
                ("top one step in", Rect::new(0, height - gap - 200, 200, height - gap + step), true),
                ("bottom at the gap", Rect::new(width - 200, gap, width, gap + 200), false),
                ("bottom one step in", Rect::new(width - 200, gap - step, width, gap + 200), true),
            ] {
                let mut probe = cell.clone();
                probe.draw("Metal2", rect);
                let result = check_edge_gap(&probe, &t, &r);
                assert_eq!(result.is_err(), fails, "{name}, {label}");
            }
        }
    }

    #[test]
    fn smaller_grid_pad_lets_spines_reach_nearer() {
        let (mut t, r) = committed_inputs();
        let (cell, _) = build(crate::cells::pulse_latch::NAME, &t, &r).unwrap();
        t.grid_pad_half += aglet_geom::GRID;
        assert_eq!(metal2_near_edges(&cell, metal2_edge_gap(&t, &r)).len(), 4, "the D, P, PB and Q spines");
    }

    #[test]
    fn via1_cuts_stand_one_step_over_v1_b_apart() {
        let (t, r) = committed_inputs();
        assert_eq!(r.via1_pitch_between_nets() - r.v1_a, r.v1_b + aglet_geom::GRID);
        for name in CELLS {
            let (cell, _) = build(name, &t, &r).unwrap();
            check_via1_space(&cell, &r).unwrap();
        }
    }

    #[test]
    fn via1_cuts_at_v1_b_fail() {
        let (t, r) = committed_inputs();
        let (cell, _) = build(crate::cells::tap_end::NAME, &t, &r).unwrap();
        let h = r.v1_a / 2;
        for (label, pitch, fails) in [("one step over V1.b", r.via1_pitch_between_nets(), false), ("exactly V1.b", r.v1_a + r.v1_b, true)] {
            for (dx, dy) in [(pitch, 0), (0, pitch)] {
                let mut probe = cell.clone();
                probe.draw("Via1", Rect::new(1000 - h, 1000 - h, 1000 + h, 1000 + h));
                probe.draw("Via1", Rect::new(1000 + dx - h, 1000 + dy - h, 1000 + dx + h, 1000 + dy + h));
                assert_eq!(check_via1_space(&probe, &r).is_err(), fails, "{label}, {dx} {dy}");
            }
        }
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

    #[test]
    fn spine_pins_reach_from_their_edges() {
        let (t, r) = committed_inputs();
        let gap = metal2_edge_gap(&t, &r);
        let mut cell = frame("aglet_probe", 9, &t, &r);
        spine_pin(&mut cell, &t, &r, "P", "A", Direction::Input, PinUse::Signal, Reach::FromTop(2000));
        spine_pin(&mut cell, &t, &r, "P", "X", Direction::Output, PinUse::Signal, Reach::FromBottom(1500));
        spine_pin(&mut cell, &t, &r, "D", "CLKB", Direction::Input, PinUse::Signal, Reach::Full);
        let span = |name: &str| {
            let rect = cell.pins.iter().find(|p| p.name == name).unwrap().shapes[0].1;
            println!("{name}: x {} to {}, y {} to {}", rect.x0, rect.x1, rect.y0, rect.y1);
            assert_eq!(rect.width(), t.spine_width, "{name}");
            (rect.cx(), rect.y0, rect.y1)
        };
        assert_eq!(span("A"), (t.spine("P"), 2000, t.height - gap));
        assert_eq!(span("X"), (t.spine("P"), gap, 1500));
        assert_eq!(span("CLKB"), (t.spine("D"), gap, t.height - gap));
        check_edge_gap(&cell, &t, &r).unwrap();
    }

    #[test]
    fn gate_devices_read_each_band_crossing() {
        let (t, r) = committed_inputs();
        let mut cell = frame("aglet_probe", 9, &t, &r);
        let (n, p) = ((t.psd_rail_half + r.psd_j, t.psd_rail_half + r.psd_j + 600), (t.psd_top - r.psd_i - 930, t.psd_top - r.psd_i));
        cell.draw("Activ", Rect::new(500, n.0, 2000, n.1));
        cell.draw("Activ", Rect::new(500, p.0, 2000, p.1));
        cell.draw("GatPoly", Rect::new(1000, n.0 - r.gat_c, 1000 + r.gat_a, p.1 + r.gat_c));
        cell.draw("GatPoly", Rect::new(1500, p.0 - r.gat_c, 1650, p.1 + r.gat_c));
        let found = gate_devices(&cell, &t);
        println!("{found:?}");
        assert_eq!(found, [(false, 600, r.gat_a), (true, 930, r.gat_a), (true, 930, 150)]);
    }

    #[test]
    fn every_drawn_cell_passes_and_a_shape_above_metal2_fails() {
        let (t, r) = committed_inputs();
        for name in CELLS {
            let (cell, _) = build(name, &t, &r).unwrap();
            println!("{name}");
            check_drawn(&cell, &t, &r).unwrap();
        }
        let (tap, _) = build(crate::cells::tap_end::NAME, &t, &r).unwrap();
        for layer in ABOVE_ROW {
            let mut probe = tap.clone();
            probe.draw(layer, Rect::new(100, 1000, 300, 1200));
            let message = check_drawn(&probe, &t, &r).unwrap_err().to_string();
            assert!(message.contains(layer), "{message}");
        }
        let mut probe = tap.clone();
        probe.draw("Metal2", Rect::new(100, 1000, 300, 1200));
        check_drawn(&probe, &t, &r).unwrap();
    }
}
