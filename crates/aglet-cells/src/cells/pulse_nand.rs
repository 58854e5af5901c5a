//! aglet_pulse_nand: NAND of CLKT and the delayed DLB, PBN passing through

use crate::cells::pulse_latch;
use crate::kit::{diffusion_contacts, hwire, poly_contact, poly_contact_vertical, via1_oriented, vwire, Rules};
use crate::slice::{frame, rails, spine_pin, Reach};
use crate::template::Template;
use aglet_geom::{um, Cell, Direction, Nm, PinUse, Rect, Result};

pub const NAME: &str = "aglet_pulse_nand";

// Stick diagram, left to right, gate columns in brackets; dlt is DLB past the transmission gate.
// The generator names the diffusion gaps c0 to c4 in the NAND and c5 and c6 in the transmission
// gate.
//
//   gap    c0         c1        c2        c3         c4     c5        c6
//   PMOS   PN  [CLKT] VDD [dlt] PN  [dlt] VDD [CLKT] PN  |  DLB [VSS] dlt
//   NMOS   PN  [CLKT]  .  [dlt] VSS [dlt]  .  [CLKT] PN  |  DLB [VDD] dlt
//
// The NMOS are two series stacks, CLKT at PN and dlt at VSS, which share the VSS gap; the dots
// are their inner nodes. The PMOS are four in parallel. PN joins its three PMOS drains on a Metal1
// wire under the VDD contacts, the end straps bring the NMOS drains up to it, and a via on the
// wire meets the P track.
//
// No Metal2 may cross the PB track, which carries PBN through the row with no via, so every net
// left of it stays on first metal. CLKT's gates are contacted inside the end straps and joined by
// a wire over the NMOS contacts, which turns onto Metal2 under dlt's level and runs to the CLK
// track. dlt's gates share a poly bar contacted at c2. dlt turns onto Metal2 M2.b right of the PB
// track and runs over the P, CLK and Q tracks to c6. DLB comes up the Q track onto c5's strap.
//
// The transmission gate's gate is split at the channel. Its NMOS half ends on a poly bar to a VDD
// wire from the top rail and its PMOS half on a bar to a VSS wire from the bottom rail, both
// right of c6.

// device sizes (um), as cells/aglet_pulse_nand.spice
const NAND_N: f64 = 0.96;
const NAND_P: f64 = 1.24;
const TRANSMISSION_N: f64 = 0.66;
const TRANSMISSION_P: f64 = 0.93;
const GATE_LENGTH: f64 = 0.13;

/// Finger widths of the NAND and the transmission gate, and the gate length of every device (um).
#[derive(Debug, Clone, Copy)]
struct Sizes {
    nand_n: f64,
    nand_p: f64,
    transmission_n: f64,
    transmission_p: f64,
    length: f64,
}

const SIZES: Sizes = Sizes { nand_n: NAND_N, nand_p: NAND_P, transmission_n: TRANSMISSION_N, transmission_p: TRANSMISSION_P, length: GATE_LENGTH };

pub fn draw(t: &Template, r: &Rules) -> Result<Cell> {
    draw_sized(t, r, SIZES)
}

fn draw_sized(t: &Template, r: &Rules, sizes: Sizes) -> Result<Cell> {
    let height = t.height;
    let m1 = r.m1_a;
    let length = um(sizes.length);
    let (via_long, via_short) = r.via1_m1_half();
    let m2_half = r.v1_a / 2 + r.m2_c;
    let m2_long = r.v1_a / 2 + r.m2_c1;
    let edge = r.contact_to_activ_edge();
    let to_gate = r.cnt_a / 2 + r.cnt_f + length / 2;
    let poly_pad = r.cnt_a + 2 * r.cnt_d;
    let contact_metal = r.cnt_a / 2 + r.m1_c1;
    let error = |text: String| -> Result<Cell> { Err(aglet_geom::Error(format!("{NAME}: {text}"))) };

    // bands from the limits of the template and the rules
    let n_floor = t.psd_rail_half + r.psd_j;
    let p_ceiling = t.psd_top - r.psd_i;
    let band_n = |width: f64| (n_floor, n_floor + um(width));
    let band_p = |width: f64| (p_ceiling - um(width), p_ceiling);
    let (nand_n, nand_p) = (band_n(sizes.nand_n), band_p(sizes.nand_p));
    let (transmission_n, transmission_p) = (band_n(sizes.transmission_n), band_p(sizes.transmission_p));
    for (label, width, band) in [("NAND", sizes.nand_p, nand_p), ("transmission gate", sizes.transmission_p, transmission_p)] {
        if band.0 < t.nwell_bottom + r.nw_c {
            return error(format!("a {width} um {label} PMOS finger reaches below NW.c inside the NWell"));
        }
    }
    let mut rows = Vec::new();
    for (label, width, band) in [
        ("NAND NMOS", sizes.nand_n, nand_n),
        ("NAND PMOS", sizes.nand_p, nand_p),
        ("transmission gate NMOS", sizes.transmission_n, transmission_n),
        ("transmission gate PMOS", sizes.transmission_p, transmission_p),
    ] {
        let Some(found) = r.contact_rows(band, 0, height) else {
            return error(format!("a {width} um {label} finger holds no contact"));
        };
        rows.push(found);
    }
    let (n_rows, p_rows, transmission_n_rows, transmission_p_rows) = (rows[0], rows[1], rows[2], rows[3]);

    // Channel levels, each from the one under it: CLKT's wire over the NMOS contacts, the gate
    // contacts, dlt's via and Metal2 (also M2.b over DLB's segment, which is long enough for M2.d),
    // then the PN wire with its via onto the P track. CLKT turns onto Metal2 an M2.b under dlt's
    // via pad.
    let dlb_top = (transmission_n_rows.0 + m2_long).max(crate::slice::metal2_edge_gap(t, r) + aglet_geom::grid::snap_up(r.m2_d / t.spine_width));
    let clkt_y = n_rows.1 + contact_metal + r.m1_b + m1 / 2;
    let gate_y = r.poly_contact_row(nand_n.1, 1).max(clkt_y + m1 / 2 + r.m1_b + r.cnt_a / 2);
    if gate_y > r.poly_contact_row(nand_p.0, -1) {
        return error(format!("the channel under the PMOS band at {} nm has no room for the gate contacts at {gate_y} nm", nand_p.0));
    }
    let dlt_y = gate_y.max(clkt_y + m1 / 2 + r.m1_b + via_long).max(dlb_top + r.m2_b + r.m2_a / 2);
    let clkt_level = dlt_y - m2_long - r.m2_b - m2_half;
    let pn_y = (dlt_y + m2_long + r.m2_b + m2_long).max(dlt_y + via_long + r.m1_b + m1 / 2).max(gate_y + contact_metal + r.m1_b + m1 / 2);
    let vdd_low = pn_y + via_long + r.m1_b + contact_metal;
    let Some(vdd_rows) = r.contact_rows(nand_p, vdd_low, height) else {
        return error(format!("the VDD gaps have no room for a contact over the PN wire at {pn_y} nm"));
    };

    // gaps and gate columns, the transmission gate a diffusion break on, its ties past c6
    let c0 = r.act_b / 2 + edge;
    let gap = |k: Nm| c0 + 2 * k * to_gate;
    let (c1, c2, c3, c4) = (gap(1), gap(2), gap(3), gap(4));
    let gates: Vec<Nm> = (0..4).map(|k| gap(k) + to_gate).collect();
    let c5 = c4 + r.break_pitch();
    let transmission_gate = c5 + to_gate;
    let c6 = transmission_gate + to_gate;
    let vdd_tie = c6 + via_short + r.m1_b + m1 / 2;
    let vss_tie = vdd_tie + m1 + r.m1_b;
    let right = (c6 + edge + r.act_b / 2).max(vss_tie + m1 / 2 + r.m1_b / 2).max(vss_tie + poly_pad / 2 + r.gat_b / 2);
    let sites = (right + t.site_width - 1) / t.site_width;
    if sites > pulse_latch::SITES {
        return error(format!("{} um gates need {sites} sites, more than the pulsed latch's {}", sizes.length, pulse_latch::SITES));
    }

    // CLKT's gate contacts sit M1.b inside the end straps, their pads on the outer gates
    let clkt_left = c0 + m1 / 2 + r.m1_b + r.cnt_a / 2;
    let clkt_right = c4 - m1 / 2 - r.m1_b - r.cnt_a / 2;
    if clkt_left + poly_pad / 2 + r.gat_b > gates[1] - length / 2 {
        return error(format!("CLKT's gate contact at {clkt_left} nm comes within Gat.b of dlt's gate at {} nm", gates[1]));
    }
    let clkt_via = clkt_right + m1 / 2 - via_short;

    // The transmission gate's NMOS bar stands Cnt.e over its Activ and the PMOS bar a pad and
    // Gat.b over that, so the two tie contacts keep Gat.b.
    let tie_n_y = r.poly_contact_row(transmission_n.1, 1);
    let tie_p_y = tie_n_y + poly_pad + r.gat_b;
    if tie_p_y + r.gat_a / 2 + r.gat_d > transmission_p.0 {
        return error(format!("the transmission gate's PMOS band at {} nm leaves no room for its split gate", transmission_p.0));
    }

    // spine fit
    let pb = t.spine("PB");
    let p = t.spine("P");
    let clk = t.spine("CLK");
    let q = t.spine("Q");
    let dlt_via = pb + t.spine_width / 2 + r.m2_b + m2_half;
    if dlt_via + via_short + r.m1_b > clkt_right - r.cnt_a / 2 || dlt_via - via_short - r.m1_b < clkt_left + r.cnt_a / 2 {
        return error(format!("the PB spine at {pb} nm puts dlt's via at {dlt_via} nm within M1.b of CLKT's gate contacts"));
    }
    if p - via_short < c2 + m1 / 2 + r.m1_b || p + via_short > c4 - m1 / 2 - r.m1_b {
        return error(format!("the P spine at {p} nm puts PN's via within M1.b of the PN straps at {c2} or {c4} nm"));
    }
    if q - via_short < c4 + m1 / 2 + r.m1_b || q + via_short > c6 - m1 / 2 - r.m1_b {
        return error(format!("the Q spine at {q} nm puts DLB's via within M1.b of the straps at {c4} or {c6} nm"));
    }

    let mut cell = frame(NAME, sites, t, r);

    // islands, contacts and gate columns
    for band in [nand_n, nand_p] {
        cell.draw("Activ", Rect::new(c0 - edge, band.0, c4 + edge, band.1));
    }
    for band in [transmission_n, transmission_p] {
        cell.draw("Activ", Rect::new(c5 - edge, band.0, c6 + edge, band.1));
    }
    for x in [c0, c2, c4] {
        diffusion_contacts(&mut cell, r, x, n_rows.0, n_rows.1);
        diffusion_contacts(&mut cell, r, x, p_rows.0, p_rows.1);
    }
    for x in [c1, c3] {
        diffusion_contacts(&mut cell, r, x, vdd_rows.0, vdd_rows.1);
    }
    for x in [c5, c6] {
        diffusion_contacts(&mut cell, r, x, transmission_n_rows.0, transmission_n_rows.1);
        diffusion_contacts(&mut cell, r, x, transmission_p_rows.0, transmission_p_rows.1);
    }
    for &x in &gates {
        cell.draw("GatPoly", Rect::new(x - length / 2, nand_n.0 - r.gat_c, x - length / 2 + length, nand_p.1 + r.gat_c));
    }

    // rails to the sources
    vwire(&mut cell, "Metal1", c2, 0, n_rows.1, m1);
    for x in [c1, c3] {
        vwire(&mut cell, "Metal1", x, vdd_rows.0, height, m1);
    }

    // PN: end straps from the NMOS drains, c2's PMOS drain down to the wire, via onto the P track
    for x in [c0, c4] {
        vwire(&mut cell, "Metal1", x, n_rows.0, p_rows.1, m1);
    }
    vwire(&mut cell, "Metal1", c2, pn_y.min(p_rows.0), p_rows.1, m1);
    hwire(&mut cell, "Metal1", c0 - m1 / 2, c4 + m1 / 2, pn_y, m1);
    via1_oriented(&mut cell, r, p, pn_y, false, false);

    // CLKT: contacts on the outer gates, down to the wire over the NMOS contacts, via at the right end
    for x in [clkt_left, clkt_right] {
        poly_contact_vertical(&mut cell, r, x, gate_y);
    }
    vwire(&mut cell, "Metal1", clkt_left, clkt_y, gate_y, m1);
    vwire(&mut cell, "Metal1", clkt_right, clkt_level.min(clkt_y), gate_y, m1);
    hwire(&mut cell, "Metal1", clkt_left - m1 / 2, clkt_right + m1 / 2, clkt_y, m1);
    via1_oriented(&mut cell, r, clkt_via, clkt_level, false, true);

    // dlt: the inner gates on a poly bar contacted at c2, first metal to its via, Metal2 over to c6's strap
    cell.draw("GatPoly", Rect::new(gates[1] - length / 2, gate_y - poly_pad / 2, gates[2] - length / 2 + length, gate_y + poly_pad / 2));
    poly_contact(&mut cell, r, c2, gate_y);
    let wire_low = (gate_y - r.cnt_a / 2).min(dlt_y - via_long);
    cell.draw("Metal1", Rect::new(c2.min(dlt_via) - contact_metal, wire_low, c2.max(dlt_via) + via_short, gate_y + r.cnt_a / 2));
    via1_oriented(&mut cell, r, dlt_via, dlt_y, false, false);
    hwire(&mut cell, "Metal2", dlt_via - m2_half, c6 + m2_half, dlt_y, r.m2_a);
    via1_oriented(&mut cell, r, c6, dlt_y, false, false);

    // transmission gate: straps, DLB's via on c5, the split gate's halves and their ties
    for x in [c5, c6] {
        vwire(&mut cell, "Metal1", x, transmission_n_rows.0, transmission_p_rows.1, m1);
    }
    via1_oriented(&mut cell, r, q, transmission_n_rows.0, false, false);
    vwire(&mut cell, "GatPoly", transmission_gate, transmission_n.0 - r.gat_c, tie_n_y + r.gat_a / 2, length);
    vwire(&mut cell, "GatPoly", transmission_gate, tie_p_y - r.gat_a / 2, transmission_p.1 + r.gat_c, length);
    hwire(&mut cell, "GatPoly", transmission_gate - length / 2, vdd_tie, tie_n_y, r.gat_a);
    hwire(&mut cell, "GatPoly", transmission_gate - length / 2, vss_tie, tie_p_y, r.gat_a);
    poly_contact_vertical(&mut cell, r, vdd_tie, tie_n_y);
    vwire(&mut cell, "Metal1", vdd_tie, tie_n_y, height, m1);
    poly_contact_vertical(&mut cell, r, vss_tie, tie_p_y);
    vwire(&mut cell, "Metal1", vss_tie, 0, tie_p_y, m1);

    // Pins: the spine segments first, then CLKT's Metal2 off its track, so that no metal of a
    // pin's own net is left to the obstruction.
    let clock = PinUse::Clock;
    spine_pin(&mut cell, t, r, "CLK", "CLKT", Direction::Input, clock, Reach::FromBottom(clkt_level + m2_half));
    cell.pin("CLKT", Direction::Input, clock, &t.spine_layer, Rect::new(clkt_via - m2_long, clkt_level - m2_half, clk, clkt_level + m2_half));
    spine_pin(&mut cell, t, r, "Q", "DLB", Direction::Input, clock, Reach::FromBottom(dlb_top));
    spine_pin(&mut cell, t, r, "PB", "PBN", Direction::Input, clock, Reach::Full);
    spine_pin(&mut cell, t, r, "P", "PN", Direction::Output, clock, Reach::FromTop(pn_y - m2_long));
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

    /// Draw as `aglet draw` checks it and read the devices back against the sizes.
    fn check_sizes(t: &Template, r: &Rules, sizes: Sizes) {
        println!("{sizes:?}");
        let cell = draw_sized(t, r, sizes).unwrap();
        check_drawn(&cell, t, r).unwrap();
        let found = gate_devices(&cell, t);
        let length = um(sizes.length);
        let count = |pmos: bool, width: f64| found.iter().filter(|d| **d == (pmos, um(width), length)).count();
        if sizes.nand_n == sizes.transmission_n {
            assert_eq!(count(false, sizes.nand_n), 5, "{found:?}");
        } else {
            assert_eq!(count(false, sizes.nand_n), 4, "{found:?}");
            assert_eq!(count(false, sizes.transmission_n), 1, "{found:?}");
        }
        if sizes.nand_p == sizes.transmission_p {
            assert_eq!(count(true, sizes.nand_p), 5, "{found:?}");
        } else {
            assert_eq!(count(true, sizes.nand_p), 4, "{found:?}");
            assert_eq!(count(true, sizes.transmission_p), 1, "{found:?}");
        }
        assert_eq!(found.len(), 10, "no poly but the gates crosses Activ: {found:?}");

        // dlt's Metal2 keeps M2.b from every pin's Metal2
        let held = |rect: &Rect| cell.pins.iter().flat_map(|p| p.shapes.iter()).any(|(layer, shape)| layer == "Metal2" && shape.contains(rect));
        let dlt: Vec<&Rect> = cell.rects("Metal2").filter(|rect| !held(rect)).collect();
        for pin in cell.pins.iter().filter(|p| !matches!(p.use_, PinUse::Power | PinUse::Ground)) {
            let least = pin.shapes.iter().flat_map(|(_, shape)| dlt.iter().map(move |rect| rect.distance(shape))).fold(f64::INFINITY, f64::min);
            println!("dlt's Metal2 stands {least} nm from {}", pin.name);
            assert!(least >= r.m2_b as f64, "{}", pin.name);
        }
    }

    fn refusal(sizes: Sizes) -> String {
        let (t, r) = committed_inputs();
        let text = draw_sized(&t, &r, sizes).err().map(|e| e.to_string()).unwrap_or_default();
        println!("{sizes:?}: {text}");
        text
    }

    #[test]
    fn width_is_the_least_whole_sites_over_the_islands_and_ties() {
        let (t, r) = committed_inputs();
        let cell = draw(&t, &r).unwrap();
        println!("{} sites", cell.width / t.site_width);
        assert_eq!(cell.width, 9 * t.site_width);
        assert!(cell.width <= pulse_latch::SITES * t.site_width);
        let bands = || cell.rects("Activ").filter(|a| a.y0 > t.psd_rail_half && a.y1 < t.psd_top);
        assert_eq!(bands().map(|a| a.x0).min().unwrap(), r.act_b / 2, "Act.b halves at the left edge");
        assert!(bands().map(|a| a.x1).max().unwrap() + r.act_b / 2 <= cell.width, "Act.b halves at the right edge");
        let poly_right = cell.rects("GatPoly").map(|g| g.x1).max().unwrap();
        let metal_right = cell.rects("Metal1").filter(|m| m.width() < cell.width).map(|m| m.x1).max().unwrap();
        println!("poly to {poly_right} nm, Metal1 to {metal_right} nm");
        assert!(poly_right + r.gat_b / 2 <= cell.width && metal_right + r.m1_b / 2 <= cell.width);
        assert!(poly_right + r.gat_b / 2 > cell.width - t.site_width, "a whole site to spare");
    }

    #[test]
    fn pins_sit_on_their_tracks_with_their_reach() {
        let (t, r) = committed_inputs();
        let cell = draw(&t, &r).unwrap();
        let names: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, ["CLKT", "DLB", "PBN", "PN", "VDD", "VSS"]);
        let gap = metal2_edge_gap(&t, &r);
        let found = segments(&cell, &t).unwrap();
        assert_eq!(found.len(), 4, "{found:?}");
        for (pin, track, direction, from_bottom, from_top) in [
            ("CLKT", "CLK", Direction::Input, true, false),
            ("DLB", "Q", Direction::Input, true, false),
            ("PBN", "PB", Direction::Input, true, true),
            ("PN", "P", Direction::Output, false, true),
        ] {
            let segment = found.iter().find(|s| s.pin == pin).unwrap();
            println!("{pin} on {}: y {} to {} nm", segment.track, segment.rect.y0, segment.rect.y1);
            assert_eq!(segment.track, track, "{pin}");
            assert_eq!(segment.direction, direction, "{pin}");
            assert_eq!(segment.rect.y0 == gap, from_bottom, "{pin} at the bottom keep-out");
            assert_eq!(segment.rect.y1 == t.height - gap, from_top, "{pin} at the top keep-out");
            assert!(segment.rect.y0 >= gap && segment.rect.y1 <= t.height - gap, "{pin}");
            assert!(segment.rect.area() >= r.m2_d, "{pin} meets M2.d");
        }
    }

    #[test]
    fn metal2_outside_the_pins_is_one_dlt_run() {
        let (t, r) = committed_inputs();
        let cell = draw(&t, &r).unwrap();
        let loose: Vec<&Rect> = cell
            .rects("Metal2")
            .filter(|rect| !cell.pins.iter().flat_map(|p| p.shapes.iter()).any(|(layer, shape)| layer == "Metal2" && shape.contains(rect)))
            .collect();
        println!("Metal2 outside the pins: {loose:?}");
        assert_eq!(loose.len(), 3, "dlt's two via pads and its wire");
        assert!(loose.windows(2).all(|pair| pair[0].cy() == pair[1].cy()), "one level");
        let left = loose.iter().map(|rect| rect.x0).min().unwrap();
        assert_eq!(left, t.spine("PB") + t.spine_width / 2 + r.m2_b, "M2.b right of the PB track");
        check_drawn(&cell, &t, &r).unwrap();
    }

    #[test]
    fn devices_have_the_set_sizes() {
        let (t, r) = committed_inputs();
        check_sizes(&t, &r, SIZES);
    }

    #[test]
    fn narrower_fingers_draw() {
        let (t, r) = committed_inputs();
        for (nand_n, nand_p, transmission_n, transmission_p) in [(0.5, 0.8, 0.3, 0.5), (0.3, 1.24, 0.96, 0.3), (0.7, 0.5, 0.5, 1.0), (0.96, 0.3, 0.6, 1.24)] {
            check_sizes(&t, &r, Sizes { nand_n, nand_p, transmission_n, transmission_p, length: GATE_LENGTH });
        }
    }

    #[test]
    fn pmos_below_nw_c_in_the_nwell_is_refused() {
        let (t, r) = committed_inputs();
        let widest = aglet_geom::grid::to_um(t.psd_top - r.psd_i - t.nwell_bottom - r.nw_c);
        println!("widest PMOS finger {widest} um");
        check_sizes(&t, &r, Sizes { nand_p: widest, transmission_p: widest, ..SIZES });
        assert!(refusal(Sizes { nand_p: widest + 0.005, ..SIZES }).contains("NAND PMOS finger reaches below NW.c"));
        assert!(refusal(Sizes { transmission_p: widest + 0.005, ..SIZES }).contains("transmission gate PMOS finger reaches below NW.c"));
    }

    #[test]
    fn fingers_without_room_for_a_contact_are_refused() {
        let (t, r) = committed_inputs();
        let least = aglet_geom::grid::to_um(r.cnt_a + 2 * r.cnt_c);
        check_sizes(&t, &r, Sizes { nand_n: least, nand_p: least, transmission_n: least, transmission_p: least, length: GATE_LENGTH });
        for (sizes, label) in [
            (Sizes { nand_n: least - 0.005, ..SIZES }, "NAND NMOS"),
            (Sizes { nand_p: least - 0.005, ..SIZES }, "NAND PMOS"),
            (Sizes { transmission_n: least - 0.005, ..SIZES }, "transmission gate NMOS"),
            (Sizes { transmission_p: least - 0.005, ..SIZES }, "transmission gate PMOS"),
        ] {
            assert!(refusal(sizes).contains(&format!("{label} finger holds no contact")), "{label}");
        }
    }

    #[test]
    fn nmos_with_a_contact_row_in_the_channel_is_refused() {
        // A third NMOS contact row lifts CLKT's wire and the gate contacts past the PMOS band's.
        let (_, r) = committed_inputs();
        let pitch = r.cnt_a + r.cnt_b;
        let two_rows = aglet_geom::grid::to_um(2 * r.cnt_c + r.cnt_a + pitch + pitch - GRID);
        println!("widest NMOS finger with two contact rows {two_rows} um");
        assert_eq!(refusal(Sizes { nand_n: two_rows, ..SIZES }), "");
        assert!(refusal(Sizes { nand_n: two_rows + 0.005, ..SIZES }).contains("no room for the gate contacts"));
    }

    #[test]
    fn vdd_gaps_without_room_over_the_pn_wire_are_refused() {
        // A narrow PMOS band leaves the channel tall enough for four NMOS contact rows, and the PN
        // wire over them leaves no VDD contact under the band's top. Such an NMOS reaches into the
        // NWell, so the case shows only the refusal.
        let (_, r) = committed_inputs();
        let pitch = r.cnt_a + r.cnt_b;
        let rows = |count: Nm| aglet_geom::grid::to_um(2 * r.cnt_c + r.cnt_a + (count - 1) * pitch);
        let narrow = Sizes { nand_p: 0.5, ..SIZES };
        let refused = (2..8).find(|&count| refusal(Sizes { nand_n: rows(count), ..narrow }) != "").expect("a refused NMOS width");
        println!("{refused} NMOS contact rows are refused");
        assert!(refusal(Sizes { nand_n: rows(refused), ..narrow }).contains("VDD gaps have no room"));
        assert_eq!(refusal(Sizes { nand_n: rows(refused) - 0.005, ..narrow }), "", "one row fewer draws");
    }

    #[test]
    fn longer_gates_past_nine_sites_are_refused() {
        assert_eq!(refusal(Sizes { length: 0.14, ..SIZES }), "");
        assert!(refusal(Sizes { length: 0.15, ..SIZES }).contains("10 sites"));
    }

    #[test]
    fn transmission_gate_without_room_for_its_split_is_refused() {
        let (t, r) = committed_inputs();
        let split_top = r.poly_contact_row(t.psd_rail_half + r.psd_j + um(0.96), 1) + r.cnt_a + 2 * r.cnt_d + r.gat_b + r.gat_a / 2 + r.gat_d;
        let widest = aglet_geom::grid::to_um(t.psd_top - r.psd_i - split_top);
        println!("widest transmission gate PMOS over a 0.96 um NMOS {widest} um");
        assert_eq!(refusal(Sizes { transmission_n: 0.96, transmission_p: widest, ..SIZES }), "");
        assert!(refusal(Sizes { transmission_n: 0.96, transmission_p: widest + 0.005, ..SIZES }).contains("split gate"));
    }

    #[test]
    fn clkt_contacts_within_gat_b_of_the_dlt_gates_are_refused() {
        let (t, mut r) = committed_inputs();
        let length = um(GATE_LENGTH);
        let to_gate = r.cnt_a / 2 + r.cnt_f + length / 2;
        let room = 3 * to_gate - length / 2 - (r.m1_a / 2 + r.m1_b + r.cnt_a / 2 + r.cnt_a / 2 + r.cnt_d);
        println!("CLKT's contact pad stands {room} nm from dlt's gate");
        r.gat_b = room;
        draw(&t, &r).unwrap();
        r.gat_b = room + GRID;
        let error = draw(&t, &r).unwrap_err().to_string();
        assert!(error.contains("within Gat.b"), "{error}");
    }

    /// Draw with one spine moved, and return the refusal or an empty string.
    fn with_spine(name: &str, x: Nm) -> String {
        let (mut t, r) = committed_inputs();
        t.spines.insert(name.into(), x);
        let result = draw(&t, &r).and_then(|cell| {
            check_via1_space(&cell, &r)?;
            check_edge_gap(&cell, &t, &r)?;
            cell.check_grid()
        });
        let text = result.err().map(|e| e.to_string()).unwrap_or_default();
        println!("{name} at {x} nm: {text}");
        text
    }

    /// Gap k of the NAND and the transmission gate at the drawn gate length.
    fn gap(r: &Rules, k: Nm) -> Nm {
        let c0 = r.act_b / 2 + r.contact_to_activ_edge();
        let to_gate = r.contact_to_gate();
        if k <= 4 {
            c0 + 2 * k * to_gate
        } else {
            c0 + 8 * to_gate + r.break_pitch() + 2 * (k - 5) * to_gate
        }
    }

    #[test]
    fn pb_spine_one_step_past_either_clkt_contact_is_refused() {
        let (t, r) = committed_inputs();
        let (_, via_short) = r.via1_m1_half();
        let to_via = t.spine_width / 2 + r.m2_b + r.v1_a / 2 + r.m2_c;
        let contact_edge = r.m1_a / 2 + r.m1_b;
        let most = gap(&r, 4) - contact_edge - r.cnt_a - r.m1_b - via_short - to_via;
        let least = gap(&r, 0) + contact_edge + r.cnt_a + r.m1_b + via_short - to_via;
        assert_eq!(with_spine("PB", most), "");
        assert!(with_spine("PB", most + GRID).contains("PB spine"));
        assert_eq!(with_spine("PB", least), "");
        assert!(with_spine("PB", least - GRID).contains("PB spine"));
    }

    #[test]
    fn p_spine_one_step_into_either_pn_strap_space_is_refused() {
        let (_, r) = committed_inputs();
        let (_, via_short) = r.via1_m1_half();
        let least = gap(&r, 2) + r.m1_a / 2 + r.m1_b + via_short;
        let most = gap(&r, 4) - r.m1_a / 2 - r.m1_b - via_short;
        assert_eq!(with_spine("P", least), "");
        assert!(with_spine("P", least - GRID).contains("P spine"));
        assert_eq!(with_spine("P", most), "");
        assert!(with_spine("P", most + GRID).contains("P spine"));
    }

    #[test]
    fn q_spine_one_step_into_either_strap_space_is_refused() {
        let (_, r) = committed_inputs();
        let (_, via_short) = r.via1_m1_half();
        let least = gap(&r, 4) + r.m1_a / 2 + r.m1_b + via_short;
        let most = gap(&r, 6) - r.m1_a / 2 - r.m1_b - via_short;
        assert_eq!(with_spine("Q", least), "");
        assert!(with_spine("Q", least - GRID).contains("Q spine"));
        assert_eq!(with_spine("Q", most), "");
        assert!(with_spine("Q", most + GRID).contains("Q spine"));
    }
}
