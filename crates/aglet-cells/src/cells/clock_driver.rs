//! aglet_clock_driver_4: inverting drivers of P and PB

use crate::cells::pulse_latch;
use crate::kit::{diffusion_contacts, pad_length, poly_contact, poly_contact_vertical, via1_oriented, vwire, Rules};
use crate::slice::{frame, rails, spine_pin, Reach};
use crate::template::Template;
use aglet_geom::{um, Cell, Direction, Nm, PinUse, Rect, Result};

pub const NAME: &str = "aglet_clock_driver_4";

// Stick diagram, left to right, gate columns in brackets, both rows alike; vdd/vss is the PMOS
// source on VDD and the NMOS source on VSS. The generator names the diffusion gaps c0 to c6.
//
//   gap    c0      c1         c2      c3         c4     c5         c6
//          XB [AB] vdd/vss [AB] XB [AB] vdd/vss [A] X [A] vdd/vss [A] X
//
// Each driver has three fingers and the two share the middle supply gap. The AB gates join on a
// poly bar in the channel, contacted at c1, and the A gates on a bar contacted right of c3.
// A and AB come down their tracks from the top edge to the channel. X and XB leave theirs at the
// bottom edge and turn off them at the middle of the NMOS drain contacts. The PB track runs beside
// the c2 strap, so XB's via on the track lands on the strap, and c0 joins it on Metal2. X's straps
// join on Metal2 from the P track. The P track passes over c2 without a via and takes A's via in
// the channel beside c3.

// device sizes (um), as cells/aglet_clock_driver_4.spice, three fingers of each
const DRIVER_N: f64 = 0.96;
const DRIVER_P: f64 = 1.24;
const DRIVER_LENGTH: f64 = 0.13;

/// Width of each NMOS and PMOS finger and the gate length (um).
#[derive(Debug, Clone, Copy)]
struct Sizes {
    n: f64,
    p: f64,
    length: f64,
}

const SIZES: Sizes = Sizes { n: DRIVER_N, p: DRIVER_P, length: DRIVER_LENGTH };

pub fn draw(t: &Template, r: &Rules) -> Result<Cell> {
    draw_sized(t, r, SIZES)
}

fn draw_sized(t: &Template, r: &Rules, sizes: Sizes) -> Result<Cell> {
    let height = t.height;
    let m1 = r.m1_a;
    let length = um(sizes.length);
    let (via_long, via_short) = r.via1_m1_half();
    let m2_long = r.v1_a / 2 + r.m2_c1;
    let edge = r.contact_to_activ_edge();
    let to_gate = r.cnt_a / 2 + r.cnt_f + length / 2;
    let poly_pad = r.cnt_a + 2 * r.cnt_d;
    let error = |text: String| -> Result<Cell> { Err(aglet_geom::Error(format!("{NAME}: {text}"))) };

    // bands from the limits of the template and the rules
    let n_floor = t.psd_rail_half + r.psd_j;
    let p_ceiling = t.psd_top - r.psd_i;
    let n_band = (n_floor, n_floor + um(sizes.n));
    let p_band = (p_ceiling - um(sizes.p), p_ceiling);
    if p_band.0 < t.nwell_bottom + r.nw_c {
        return error(format!("a {} um PMOS finger reaches below NW.c inside the NWell", sizes.p));
    }

    // gaps and gate columns
    let c0 = r.act_b / 2 + edge;
    let gap = |k: Nm| c0 + 2 * k * to_gate;
    let (c1, c2, c3, c4, c5, c6) = (gap(1), gap(2), gap(3), gap(4), gap(5), gap(6));
    let gates: Vec<Nm> = (0..6).map(|k| gap(k) + to_gate).collect();

    let sites = (c6 + edge + r.act_b / 2 + t.site_width - 1) / t.site_width;
    if sites > pulse_latch::SITES {
        return error(format!("{} um gates need {sites} sites, more than the pulsed latch's {}", sizes.length, pulse_latch::SITES));
    }

    // The outputs turn off their tracks at the middle of the NMOS drain contacts. The gate contacts
    // sit Cnt.e over the NMOS band, or higher where an output's Metal2 needs M2.b on its track.
    let Some(drain_n) = r.contact_rows(n_band, 0, height) else {
        return error(format!("a {} um NMOS finger holds no contact", sizes.n));
    };
    let Some(drain_p) = r.contact_rows(p_band, 0, height) else {
        return error(format!("a {} um PMOS finger holds no contact", sizes.p));
    };
    let output_level = (drain_n.0 + drain_n.1) / 2;
    let input_level = r.poly_contact_row(n_band.1, 1).max(output_level + r.m2_a / 2 + r.m2_b + m2_long);
    if input_level > r.poly_contact_row(p_band.0, -1) {
        return error(format!("the channel under the PMOS band at {} nm has no room for a gate contact at {input_level} nm", p_band.0));
    }

    // input pads in the channel: AB's at c1, A's from the P track to its gate contact right of c3
    let pb = t.spine("PB");
    let p = t.spine("P");
    let ab_pad_half = pad_length(r, 2 * via_short) / 2;
    let ab_pad = Rect::new(c1 - ab_pad_half, input_level - via_short, c1 + ab_pad_half, input_level + via_short);
    let a_contact = gates[2] + length / 2 + r.gat_b + poly_pad / 2;
    let a_bar = Rect::new(p - via_short, input_level - via_long, (a_contact + r.cnt_a / 2).max(p + via_short), input_level + via_long);

    // spine fit
    let xb_pad = (pb - via_short, pb + via_short);
    if xb_pad.0 < c1 + r.cnt_a / 2 + r.m1_b || xb_pad.0 > c2 + m1 / 2 || xb_pad.1 < c2 - m1 / 2 {
        return error(format!("the PB spine at {pb} nm puts XB's via pad off the c2 strap at {c2} nm or within M1.b of the c1 sources"));
    }
    if a_bar.x0 < c2 + m1 / 2 + r.m1_b || a_bar.x1 + r.m1_b > c4 - m1 / 2 {
        return error(format!("the P spine at {p} nm brings A's pad within M1.b of the c2 or the c4 strap at {c2} and {c4} nm"));
    }
    if p - t.spine_width / 2 - r.m2_b < pb + t.spine_width / 2 {
        return error(format!("the P spine at {p} nm leaves less than M2.b beside the PB spine at {pb} nm"));
    }
    // The output segments reach up to M2.b under the inputs, so that a column's pin finds a Metal3 track on them.
    let a_bottom = input_level - m2_long;
    let ab_bottom = input_level - r.m2_a / 2;
    let x_top = a_bottom - r.m2_b;
    let xb_top = ab_bottom - r.m2_b;

    // supply contacts stay M1.b clear of the input pads beside them
    let under = |pad: Rect| pad.y0 - r.m1_b - r.m1_c1 - r.cnt_a / 2;
    let over = |pad: Rect| pad.y1 + r.m1_b + r.m1_c1 + r.cnt_a / 2;
    let mut supplies = Vec::new();
    for (x, n_high, p_low) in [(c1, under(ab_pad), over(ab_pad)), (c3, under(a_bar), over(a_bar)), (c5, height, 0)] {
        let rows = (r.contact_rows(n_band, 0, n_high), r.contact_rows(p_band, p_low, height));
        let (Some(n), Some(p)) = rows else {
            return error(format!("the supply gap at {x} nm has no room for a contact beside the input pads"));
        };
        supplies.push((x, n, p));
    }

    let mut cell = frame(NAME, sites, t, r);

    // island, contacts and gate columns
    for band in [n_band, p_band] {
        cell.draw("Activ", Rect::new(c0 - edge, band.0, c6 + edge, band.1));
    }
    for x in [c0, c2, c4, c6] {
        diffusion_contacts(&mut cell, r, x, drain_n.0, drain_n.1);
        diffusion_contacts(&mut cell, r, x, drain_p.0, drain_p.1);
    }
    for &(x, n, p) in &supplies {
        diffusion_contacts(&mut cell, r, x, n.0, n.1);
        diffusion_contacts(&mut cell, r, x, p.0, p.1);
    }
    for &x in &gates {
        cell.draw("GatPoly", Rect::new(x - length / 2, n_band.0 - r.gat_c, x - length / 2 + length, p_band.1 + r.gat_c));
    }

    // rails to the sources
    for &(x, n, p) in &supplies {
        vwire(&mut cell, "Metal1", x, 0, n.1, m1);
        vwire(&mut cell, "Metal1", x, p.0, height, m1);
    }

    // straps joining NMOS and PMOS drains: XB, XB, X, X
    for x in [c0, c2, c4, c6] {
        vwire(&mut cell, "Metal1", x, drain_n.0, drain_p.1, m1);
    }

    // AB: gates on a bar, contacted at c1 under a via, Metal2 over to the PB track
    let bar = |x0: Nm, x1: Nm| Rect::new(x0, input_level - poly_pad / 2, x1, input_level + poly_pad / 2);
    cell.draw("GatPoly", bar(gates[0] - length / 2, gates[2] + length / 2));
    poly_contact(&mut cell, r, c1, input_level);
    via1_oriented(&mut cell, r, c1, input_level, true, true);
    cell.draw("Metal1", ab_pad);
    let ab_wire = Rect::new(c1 - m2_long, input_level - r.m2_a / 2, pb, input_level + r.m2_a / 2);
    cell.draw("Metal2", ab_wire);

    // A: via on the P track, first metal along to the contact on the gates' bar
    cell.draw("GatPoly", bar(a_contact - poly_pad / 2, gates[5] + length / 2));
    poly_contact_vertical(&mut cell, r, a_contact, input_level);
    via1_oriented(&mut cell, r, p, input_level, false, false);
    cell.draw("Metal1", a_bar);

    // XB: via on the PB track onto the c2 strap, Metal2 over to c0
    via1_oriented(&mut cell, r, pb, output_level, false, false);
    via1_oriented(&mut cell, r, c0, output_level, false, false);
    let xb_wire = Rect::new(c0 - r.m2_a / 2, output_level - r.m2_a / 2, pb, output_level + r.m2_a / 2);
    let xb_end = Rect::new(c0 - r.m2_a / 2, output_level - m2_long, c0 + r.m2_a / 2, output_level + m2_long);
    cell.draw("Metal2", xb_wire);

    // X: Metal2 from the P track over both straps
    for x in [c4, c6] {
        via1_oriented(&mut cell, r, x, output_level, false, true);
    }
    let x_wire = Rect::new(p, output_level - r.m2_a / 2, c6 + m2_long, output_level + r.m2_a / 2);
    cell.draw("Metal2", x_wire);

    // Pins: the spine segments first, then the Metal2 that turns off them, so that no metal of a
    // pin's own net is left to the obstruction.
    let clock = PinUse::Clock;
    spine_pin(&mut cell, t, r, "P", "A", Direction::Input, clock, Reach::FromTop(a_bottom));
    spine_pin(&mut cell, t, r, "PB", "AB", Direction::Input, clock, Reach::FromTop(ab_bottom));
    spine_pin(&mut cell, t, r, "P", "X", Direction::Output, clock, Reach::FromBottom(x_top));
    spine_pin(&mut cell, t, r, "PB", "XB", Direction::Output, clock, Reach::FromBottom(xb_top));
    cell.pin("AB", Direction::Input, clock, &t.spine_layer, ab_wire);
    cell.pin("X", Direction::Output, clock, &t.spine_layer, x_wire);
    cell.pin("XB", Direction::Output, clock, &t.spine_layer, xb_wire);
    cell.pin("XB", Direction::Output, clock, &t.spine_layer, xb_end);
    rails(&mut cell, t);
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::column::segments;
    use crate::kit::committed_inputs;
    use crate::slice::{check_drawn, check_edge_gap, check_via1_space, gate_devices, metal2_edge_gap};
    use aglet_geom::GRID;

    /// Check a drawn cell as `aglet draw` does and read back its devices against the sizes.
    fn check_sizes(t: &Template, r: &Rules, sizes: Sizes) {
        println!("NMOS {} um, PMOS {} um, gate {} um", sizes.n, sizes.p, sizes.length);
        let cell = draw_sized(t, r, sizes).unwrap();
        check_drawn(&cell, t, r).unwrap();
        let found = gate_devices(&cell, t);
        let length = um(sizes.length);
        assert_eq!(found.iter().filter(|d| **d == (false, um(sizes.n), length)).count(), 6, "{found:?}");
        assert_eq!(found.iter().filter(|d| **d == (true, um(sizes.p), length)).count(), 6, "{found:?}");
        assert_eq!(found.len(), 12, "no poly but the gate columns crosses Activ: {found:?}");
    }

    #[test]
    fn width_is_the_least_whole_sites_over_the_island() {
        let (t, r) = committed_inputs();
        let cell = draw(&t, &r).unwrap();
        println!("{} sites", cell.width / t.site_width);
        assert_eq!(cell.width, 8 * t.site_width);
        assert!(cell.width <= pulse_latch::SITES * t.site_width);
        let right = cell.rects("Activ").filter(|a| a.y0 > t.psd_rail_half && a.y1 < t.psd_top).map(|a| a.x1).max().unwrap();
        assert!(right + r.act_b / 2 <= cell.width, "Act.b halves at the right edge");
        assert!(right + r.act_b / 2 > cell.width - t.site_width, "a whole site to spare");
        let left = cell.rects("Activ").filter(|a| a.y0 > t.psd_rail_half && a.y1 < t.psd_top).map(|a| a.x0).min().unwrap();
        assert_eq!(left, r.act_b / 2, "Act.b halves at the left edge");
    }

    #[test]
    fn pins_sit_on_their_tracks_with_their_reach() {
        let (t, r) = committed_inputs();
        let cell = draw(&t, &r).unwrap();
        let names: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, ["A", "AB", "X", "XB", "VDD", "VSS"]);
        let gap = metal2_edge_gap(&t, &r);
        let found = segments(&cell, &t).unwrap();
        assert_eq!(found.len(), 4, "{found:?}");
        for (pin, track, direction, from_top) in [
            ("A", "P", Direction::Input, true),
            ("AB", "PB", Direction::Input, true),
            ("X", "P", Direction::Output, false),
            ("XB", "PB", Direction::Output, false),
        ] {
            let segment = found.iter().find(|s| s.pin == pin).unwrap();
            println!("{pin} on {}: y {} to {} nm", segment.track, segment.rect.y0, segment.rect.y1);
            assert_eq!(segment.track, track, "{pin}");
            assert_eq!(segment.direction, direction, "{pin}");
            if from_top {
                assert_eq!(segment.rect.y1, t.height - gap, "{pin} reaches the top keep-out");
                assert!(segment.rect.y0 > gap, "{pin} stops short of the bottom keep-out");
            } else {
                assert_eq!(segment.rect.y0, gap, "{pin} reaches the bottom keep-out");
                assert!(segment.rect.y1 < t.height - gap, "{pin} stops short of the top keep-out");
            }
        }
        for (input, output) in [("A", "X"), ("AB", "XB")] {
            let rect = |name: &str| found.iter().find(|s| s.pin == name).unwrap().rect;
            assert!(rect(input).y0 - rect(output).y1 >= r.m2_b, "{input} and {output} stand M2.b apart");
        }
    }

    #[test]
    fn pins_hold_all_metal2_of_their_nets() {
        let (t, r) = committed_inputs();
        let cell = draw(&t, &r).unwrap();
        for rect in cell.rects("Metal2") {
            let held = cell.pins.iter().flat_map(|p| p.shapes.iter()).any(|(layer, shape)| layer == "Metal2" && shape.contains(rect));
            assert!(held, "Metal2 at {rect:?} lies outside every pin");
        }
        check_drawn(&cell, &t, &r).unwrap();
    }

    #[test]
    fn drivers_have_three_fingers_of_the_set_sizes() {
        let (t, r) = committed_inputs();
        check_sizes(&t, &r, SIZES);
    }

    #[test]
    fn narrower_fingers_draw() {
        let (t, r) = committed_inputs();
        for (n, p) in [(0.5, 0.8), (0.7, 1.0), (0.3, 1.24), (0.96, 0.5)] {
            check_sizes(&t, &r, Sizes { n, p, length: DRIVER_LENGTH });
        }
    }

    #[test]
    fn pmos_below_nw_c_in_the_nwell_is_refused() {
        let (t, r) = committed_inputs();
        let widest = aglet_geom::grid::to_um(t.psd_top - r.psd_i - t.nwell_bottom - r.nw_c);
        println!("widest PMOS finger {widest} um");
        check_sizes(&t, &r, Sizes { p: widest, ..SIZES });
        let error = draw_sized(&t, &r, Sizes { p: widest + 0.005, ..SIZES }).unwrap_err().to_string();
        assert!(error.contains("NW.c"), "{error}");
    }

    #[test]
    fn nmos_filling_the_channel_is_refused() {
        let (t, r) = committed_inputs();
        let channel_top = t.psd_top - r.psd_i - um(DRIVER_P) - 2 * (r.cnt_e + r.cnt_a / 2);
        let widest = aglet_geom::grid::to_um(channel_top - t.psd_rail_half - r.psd_j);
        println!("widest NMOS finger under the gate contacts {widest} um");
        draw_sized(&t, &r, Sizes { n: widest, ..SIZES }).unwrap();
        let error = draw_sized(&t, &r, Sizes { n: widest + 0.005, ..SIZES }).unwrap_err().to_string();
        assert!(error.contains("channel"), "{error}");
    }

    #[test]
    fn longer_gates_past_nine_sites_are_refused() {
        let (t, r) = committed_inputs();
        let fits = draw_sized(&t, &r, Sizes { length: 0.25, ..SIZES }).map(|_| String::new()).unwrap_or_else(|e| e.to_string());
        println!("0.25 um gates: {fits}");
        assert!(!fits.contains("sites"), "{fits}");
        let error = draw_sized(&t, &r, Sizes { length: 0.26, ..SIZES }).unwrap_err().to_string();
        assert!(error.contains("10 sites"), "{error}");
    }

    /// Centre of gap k at the drawn gate length.
    fn gap(r: &Rules, k: Nm) -> Nm {
        r.act_b / 2 + r.contact_to_activ_edge() + 2 * k * (r.cnt_a / 2 + r.cnt_f + r.gat_a / 2)
    }

    /// Draw with the PB and P spines moved, and return the refusal or an empty string.
    fn with_spines(pb: Nm, p: Nm) -> String {
        with_spines_sized(pb, p, SIZES)
    }

    fn with_spines_sized(pb: Nm, p: Nm, sizes: Sizes) -> String {
        let (mut t, r) = committed_inputs();
        t.spines.insert("PB".into(), pb);
        t.spines.insert("P".into(), p);
        let result = draw_sized(&t, &r, sizes).and_then(|cell| {
            check_via1_space(&cell, &r)?;
            check_edge_gap(&cell, &t, &r)?;
            cell.check_grid()
        });
        let text = result.err().map(|e| e.to_string()).unwrap_or_default();
        println!("PB at {pb} nm, P at {p} nm: {text}");
        text
    }

    #[test]
    fn pb_spine_one_step_into_the_c1_sources_is_refused() {
        let (t, r) = committed_inputs();
        let (_, via_short) = r.via1_m1_half();
        let least = gap(&r, 1) + r.cnt_a / 2 + r.m1_b + via_short;
        assert_eq!(with_spines(least, t.spine("P")), "");
        assert!(with_spines(least - GRID, t.spine("P")).contains("PB spine"));
    }

    #[test]
    fn pb_spine_one_step_off_the_c2_strap_is_refused() {
        let (_, r) = committed_inputs();
        let (_, via_short) = r.via1_m1_half();
        let most = gap(&r, 2) + r.m1_a / 2 + via_short;
        let p_most = gap(&r, 4) - r.m1_a / 2 - r.m1_b - via_short;
        assert_eq!(with_spines(most, p_most), "");
        assert!(with_spines(most + GRID, p_most).contains("PB spine"));
    }

    #[test]
    fn pb_spine_one_step_short_of_the_c2_strap_is_refused() {
        // Gates of 0.25 um part the c1 sources and the c2 strap far enough that the strap binds.
        let (_, r) = committed_inputs();
        let sizes = Sizes { length: 0.25, ..SIZES };
        let to_gate = r.cnt_a / 2 + r.cnt_f + um(sizes.length) / 2;
        let c2 = r.act_b / 2 + r.contact_to_activ_edge() + 4 * to_gate;
        let (_, via_short) = r.via1_m1_half();
        let least = c2 - r.m1_a / 2 - via_short;
        let p = c2 + r.m1_a / 2 + r.m1_b + via_short;
        assert_eq!(with_spines_sized(least, p, sizes), "");
        assert!(with_spines_sized(least - GRID, p, sizes).contains("PB spine"));
    }

    #[test]
    fn p_spine_one_step_into_the_c2_strap_space_is_refused() {
        let (t, r) = committed_inputs();
        let (_, via_short) = r.via1_m1_half();
        let least = gap(&r, 2) + r.m1_a / 2 + r.m1_b + via_short;
        assert_eq!(with_spines(t.spine("PB"), least), "");
        assert!(with_spines(t.spine("PB"), least - GRID).contains("P spine"));
    }

    #[test]
    fn p_spine_one_step_into_the_c4_strap_space_is_refused() {
        let (t, r) = committed_inputs();
        let (_, via_short) = r.via1_m1_half();
        let most = gap(&r, 4) - r.m1_a / 2 - r.m1_b - via_short;
        assert_eq!(with_spines(t.spine("PB"), most), "");
        assert!(with_spines(t.spine("PB"), most + GRID).contains("P spine"));
    }

    #[test]
    fn spines_one_step_within_m2_b_are_refused() {
        let (_, r) = committed_inputs();
        let (_, via_short) = r.via1_m1_half();
        let p = gap(&r, 2) + r.m1_a / 2 + r.m1_b + via_short;
        let pb = p - 2 * r.m2_a / 2 - r.m2_b;
        assert_eq!(with_spines(pb, p), "");
        assert!(with_spines(pb + GRID, p).contains("M2.b"));
    }
}
