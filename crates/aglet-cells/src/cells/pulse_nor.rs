//! aglet_pulse_nor: the stacked pulse generator's NOR row

use crate::cells::pulse_latch;
use crate::kit::{diffusion_contacts, hwire, pad_length, poly_contact, poly_contact_vertical, via1_oriented, vwire, Rules};
use crate::slice::{frame, rails, spine_pin, Reach};
use crate::template::Template;
use aglet_geom::{um, Cell, Direction, Nm, PinUse, Rect, Result};

pub const NAME: &str = "aglet_pulse_nor";

// Stick diagram, left to right, gate columns in brackets; stack_a and stack_b are the inner nodes
// of the two PMOS stacks and take no contact. The generator names the NOR's diffusion gaps c0 to
// c4, and the transmission gate stands a diffusion break on.
//
//   gap    c0  [   ] c1      [  ] c2  [  ] c3      [   ] c4    clk_t_gap [   ] clk_gap
//   PMOS   VDD [CLKB] stack_a [DL] PBN [DL] stack_b [CLKB] VDD | CLKT     [VSS] CLK
//   NMOS   VSS [CLKB] PBN     [DL] VSS [DL] PBN     [CLKB] VSS | CLKT     [VDD] CLK
//
// PBN's NMOS drains rise to a first-metal bar over the NMOS contacts, which PBN's PMOS drain comes
// down to and which takes PBN's via on the PB track. CLKB crosses the PB track on Metal2 between
// PBN below and DL above, from its D track to both CLKB gate contacts. DL leaves its track on Metal2
// to a contact left of the DL gates, and a poly bar joins both gates under PBN's PMOS strap.
//
// CLKT and CLK take their vias on the CLK track in the channel beside c4 and pass under the Q track
// on first metal. CLKT runs to its strap, CLK to a poly contact beside the NOR that runs on poly
// under CLKT's strap to its own. The transmission gate's gate is split at the channel: its NMOS
// half runs on a poly bar under the CLK strap to a VDD wire from the top rail, its PMOS half on a
// bar to a VSS wire from the bottom rail, both right of the island.

// device widths (um), as cells/aglet_pulse_nor.spice; the NOR has four fingers of each
const NOR_N: f64 = 0.42;
const NOR_P: f64 = 1.24;
const TRANSMISSION_N: f64 = 0.66;
const TRANSMISSION_P: f64 = 0.93;

/// Width of the NOR's NMOS and PMOS fingers and of the transmission gate's two devices (um).
#[derive(Debug, Clone, Copy)]
struct Sizes {
    nor_n: f64,
    nor_p: f64,
    transmission_n: f64,
    transmission_p: f64,
}

const SIZES: Sizes = Sizes { nor_n: NOR_N, nor_p: NOR_P, transmission_n: TRANSMISSION_N, transmission_p: TRANSMISSION_P };

pub fn draw(t: &Template, r: &Rules) -> Result<Cell> {
    draw_sized(t, r, SIZES)
}

fn draw_sized(t: &Template, r: &Rules, sizes: Sizes) -> Result<Cell> {
    let height = t.height;
    let m1 = r.m1_a;
    let (via_long, via_short) = r.via1_m1_half();
    let (m2_long, m2_short) = (r.v1_a / 2 + r.m2_c1, r.v1_a / 2 + r.m2_c);
    let edge = r.contact_to_activ_edge();
    let to_gate = r.contact_to_gate();
    let poly_pad = r.cnt_a + 2 * r.cnt_d;
    let cap = r.cnt_a / 2 + r.m1_c1;
    let half_track = t.spine_width / 2;
    let pad = pad_length(r, 2 * via_short);
    let error = |text: String| -> Result<Cell> { Err(aglet_geom::Error(format!("{NAME}: {text}"))) };

    // bands from the limits of the template and the rules
    let n_floor = t.psd_rail_half + r.psd_j;
    let p_ceiling = t.psd_top - r.psd_i;
    let nor_n = (n_floor, n_floor + um(sizes.nor_n));
    let nor_p = (p_ceiling - um(sizes.nor_p), p_ceiling);
    let gate_n = (n_floor, n_floor + um(sizes.transmission_n));
    let gate_p = (p_ceiling - um(sizes.transmission_p), p_ceiling);
    for (what, band) in [("NOR's", nor_p), ("transmission gate's", gate_p)] {
        if band.0 < t.nwell_bottom + r.nw_c {
            return error(format!("the {what} PMOS band from {} nm reaches below NW.c inside the NWell", band.0));
        }
    }

    // NOR gaps c0 to c4 and gate columns g0 to g3
    let c0 = r.act_b / 2 + edge;
    let gap = |k: Nm| c0 + 2 * k * to_gate;
    let (c1, c2, c3, c4) = (gap(1), gap(2), gap(3), gap(4));
    let g: Vec<Nm> = (0..4).map(|k| gap(k) + to_gate).collect();

    // contact rows of the NOR and the transmission gate
    let rows = |band: (Nm, Nm), low: Nm, what: &str| {
        r.contact_rows(band, low, height).ok_or_else(|| aglet_geom::Error(format!("{NAME}: the {what} from {} to {} nm holds no contact", band.0, band.1)))
    };
    let n_rows = rows(nor_n, 0, "NOR's NMOS band")?;
    let p_rows = rows(nor_p, 0, "NOR's PMOS band")?;
    let gate_n_rows = rows(gate_n, 0, "transmission gate's NMOS band")?;
    let gate_p_rows = rows(gate_p, 0, "transmission gate's PMOS band")?;

    // Channel levels, each from the one under it: PBN's bar and CLKT's via over the NMOS contacts,
    // CLKB's Metal2 over PBN's pin end, DL's via and CLK's via over CLKB. The DL and CLK gate contacts
    // sit Cnt.e under the PMOS band, or at their vias where those stand lower. The PMOS contacts of
    // c0 and c4 start M1.b over CLKB's pad and CLK's via.
    let n_metal_top = n_rows.1 + cap;
    let pbn_level = n_metal_top + r.m1_b + via_short;
    let clk_t_level = pbn_level;
    let clk_b_level = (pbn_level + m2_long + r.m2_b + r.m2_a / 2).max(r.poly_contact_row(nor_n.1, 1)).max(pbn_level + 2 * via_short + r.m1_b);
    let top_contact_row = r.poly_contact_row(nor_p.0, -1);
    if clk_b_level > top_contact_row {
        return error(format!("the channel under the PMOS band at {} nm has no room for CLKB's gate contacts at {clk_b_level} nm", nor_p.0));
    }
    let dl_via_level = clk_b_level + r.m2_a / 2 + r.m2_b + m2_long;
    let dl_contact_level = top_contact_row.min(dl_via_level);
    let clk_level = clk_b_level + 2 * via_short + r.m1_b;
    let clk_contact_level = top_contact_row.min(clk_level);
    let c0_p_rows = rows(nor_p, clk_b_level + via_short + r.m1_b + cap, "NOR's PMOS band over CLKB's pad at c0")?;
    let c4_p_rows = rows(nor_p, clk_level + via_short + r.m1_b + cap, "NOR's PMOS band over CLK's via at c4")?;

    // gate contacts: CLKB's ends at g0's right edge, DL's and CLKB's right one Gat.b past g0 and g2
    let clk_b_left = g[0] + r.gat_a / 2 - poly_pad / 2;
    let dl_contact = g[0] + r.gat_a / 2 + r.gat_b + poly_pad / 2;
    let clk_b_right = g[2] + r.gat_a / 2 + r.gat_b + poly_pad / 2;
    let clk_contact = g[3] + r.gat_a / 2 + r.gat_b + poly_pad / 2;

    // spine fit
    let d = t.spine("D");
    let pb = t.spine("PB");
    let clk = t.spine("CLK");
    let q = t.spine("Q");
    let clk_b_pad = Rect::new(
        (d - via_long).min(clk_b_left - cap).min((d + via_long).max(clk_b_left + cap) - pad),
        clk_b_level - via_short,
        (d + via_long).max(clk_b_left + cap),
        clk_b_level + via_short,
    );
    let d_most = (dl_contact - m2_short - r.m2_b - half_track).min(dl_contact - r.cnt_a / 2 - r.m1_b - via_long);
    if d > d_most {
        return error(format!("the D spine at {d} nm brings CLKB's via within M2.b or M1.b of DL's contact at {dl_contact} nm"));
    }
    if clk_b_pad.x0 < r.m1_b / 2 || d - m2_long < r.m2_b / 2 {
        return error(format!("the D spine at {d} nm puts CLKB's pad or wire within half of M1.b or M2.b of the left edge"));
    }
    if pb - via_long < c1 - m1 / 2 || pb + via_long > c3 + m1 / 2 {
        return error(format!("the PB spine at {pb} nm puts PBN's via off its bar from {c1} to {c3} nm"));
    }
    if pb - half_track - r.m2_b < d + half_track {
        return error(format!("the PB spine at {pb} nm leaves less than M2.b beside the D spine at {d} nm"));
    }
    if clk - via_long < c3 + m1 / 2 + r.m1_b {
        return error(format!("the CLK spine at {clk} nm brings CLKT's via within M1.b of PBN's strap at {c3} nm"));
    }
    if clk + half_track + r.m2_b > q - half_track {
        return error(format!("the CLK spine at {clk} nm leaves less than M2.b beside the Q spine at {q} nm"));
    }
    let clk_b_via = clk - half_track - r.m2_b - m2_long;

    // The transmission gate stands a diffusion break past the NOR and its CLKT strap M1.b past CLK's
    // metal, with the two tie wires right of it.
    let clk_metal_right = (clk_contact + r.cnt_a / 2).max(clk + via_long);
    let clk_t_gap = (c4 + 2 * edge + r.act_b).max(clk_metal_right + r.m1_b + m1 / 2);
    let g_gate = clk_t_gap + to_gate;
    let clk_gap = g_gate + to_gate;
    let vdd_tie = clk_gap + m1 + r.m1_b;
    let vss_tie = vdd_tie + m1 + r.m1_b;

    // The NMOS half's bar stands Cnt.e over its band and its contact pad Gat.b under CLK's; the PMOS
    // half's bar stands Gat.b over CLK's pad and Gat.d under its band.
    let tie_n_y = r.poly_contact_row(gate_n.1, 1);
    let tie_p_y = clk_contact_level + poly_pad / 2 + r.gat_b + r.gat_a / 2;
    if tie_n_y + poly_pad + r.gat_b > clk_contact_level || tie_p_y + r.gat_a / 2 + r.gat_d > gate_p.0 {
        return error(format!(
            "the transmission gate's channel from {} to {} nm has no room for its tie bars beside CLK's contact at {clk_contact_level} nm",
            gate_n.1, gate_p.0
        ));
    }

    let right = (vss_tie + poly_pad / 2 + r.gat_b / 2).max(vss_tie + m1 / 2 + r.m1_b / 2);
    let sites = (right + t.site_width - 1) / t.site_width;
    if sites > pulse_latch::SITES {
        return error(format!("the row needs {sites} sites, more than the pulsed latch's {}", pulse_latch::SITES));
    }
    let mut cell = frame(NAME, sites, t, r);

    // islands, contacts and gate columns
    for band in [nor_n, nor_p] {
        cell.draw("Activ", Rect::new(c0 - edge, band.0, c4 + edge, band.1));
    }
    for band in [gate_n, gate_p] {
        cell.draw("Activ", Rect::new(clk_t_gap - edge, band.0, clk_gap + edge, band.1));
    }
    for x in [c0, c1, c2, c3, c4] {
        diffusion_contacts(&mut cell, r, x, n_rows.0, n_rows.1);
    }
    diffusion_contacts(&mut cell, r, c0, c0_p_rows.0, c0_p_rows.1);
    diffusion_contacts(&mut cell, r, c2, p_rows.0, p_rows.1);
    diffusion_contacts(&mut cell, r, c4, c4_p_rows.0, c4_p_rows.1);
    for x in [clk_t_gap, clk_gap] {
        diffusion_contacts(&mut cell, r, x, gate_n_rows.0, gate_n_rows.1);
        diffusion_contacts(&mut cell, r, x, gate_p_rows.0, gate_p_rows.1);
    }
    for &x in &g {
        vwire(&mut cell, "GatPoly", x, nor_n.0 - r.gat_c, nor_p.1 + r.gat_c, r.gat_a);
    }

    // rails to the sources
    for x in [c0, c2, c4] {
        vwire(&mut cell, "Metal1", x, 0, n_rows.1, m1);
    }
    vwire(&mut cell, "Metal1", c0, c0_p_rows.0, height, m1);
    vwire(&mut cell, "Metal1", c4, c4_p_rows.0, height, m1);

    // PBN: NMOS drains up to the bar, PMOS drain down to it, via onto the PB track. The bar is as
    // tall as the via's pad, which would otherwise leave a notch under it beside the c1 strap.
    for x in [c1, c3] {
        vwire(&mut cell, "Metal1", x, n_rows.0, pbn_level, m1);
    }
    hwire(&mut cell, "Metal1", c1 - m1 / 2, c3 + m1 / 2, pbn_level, 2 * via_short);
    vwire(&mut cell, "Metal1", c2, pbn_level, p_rows.1, m1);
    via1_oriented(&mut cell, r, pb, pbn_level, true, false);

    // CLKB: via on the D track over g0's contact, Metal2 across the PB track to a via beside g3's contact
    poly_contact(&mut cell, r, clk_b_left, clk_b_level);
    via1_oriented(&mut cell, r, d, clk_b_level, true, true);
    cell.draw("Metal1", clk_b_pad);
    poly_contact(&mut cell, r, clk_b_right, clk_b_level);
    via1_oriented(&mut cell, r, clk_b_via, clk_b_level, true, true);
    let right_pad_x1 = (clk_b_right + cap).max(clk_b_via + via_long);
    let right_pad_x0 = (clk_b_via - via_long).min(clk_b_right - cap).min(right_pad_x1 - pad);
    cell.draw("Metal1", Rect::new(right_pad_x0, clk_b_level - via_short, right_pad_x1, clk_b_level + via_short));
    let clk_b_wire = Rect::new(d - m2_long, clk_b_level - r.m2_a / 2, clk_b_via + m2_long, clk_b_level + r.m2_a / 2);

    // DL: Metal2 off the PB track to a via over the contact, both gates on a poly bar under PBN's strap
    poly_contact_vertical(&mut cell, r, dl_contact, dl_contact_level);
    cell.draw("GatPoly", Rect::new(dl_contact, dl_contact_level - r.gat_a / 2, g[2] + r.gat_a / 2, dl_contact_level - r.gat_a / 2 + r.gat_a));
    via1_oriented(&mut cell, r, dl_contact, dl_via_level, false, false);
    let dl_low = (dl_contact_level - cap).min(dl_via_level - via_long);
    let dl_high = (dl_contact_level + cap).max(dl_via_level + via_long);
    cell.draw("Metal1", Rect::new(dl_contact - r.cnt_a / 2, dl_low, dl_contact + r.cnt_a / 2, dl_high));
    let dl_pad_low = dl_via_level - via_long;
    cell.draw("Metal1", Rect::new(dl_contact - via_short, dl_pad_low, dl_contact + via_short, dl_high.max(dl_pad_low + pad)));
    let dl_wire = Rect::new(dl_contact - m2_short, dl_via_level - m2_long, pb + half_track, dl_via_level + m2_long);

    // CLKT: via on the CLK track, first metal under the Q track to its strap
    via1_oriented(&mut cell, r, clk, clk_t_level, true, false);
    hwire(&mut cell, "Metal1", clk, clk_t_gap, clk_t_level, m1);

    // CLK: via on the CLK track, first metal to the contact beside g3, poly under CLKT's strap to its own
    via1_oriented(&mut cell, r, clk, clk_level, true, false);
    let clk_pad_x0 = (clk - via_long).min(clk_metal_right - pad);
    cell.draw("Metal1", Rect::new(clk_pad_x0, clk_level - via_short, clk_metal_right, clk_level + via_short));
    poly_contact_vertical(&mut cell, r, clk_contact, clk_contact_level);
    if clk_contact_level < clk_level {
        vwire(&mut cell, "Metal1", clk_contact, clk_contact_level, clk_level, r.cnt_a);
    }
    hwire(&mut cell, "GatPoly", clk_contact, clk_gap, clk_contact_level, r.gat_a);
    poly_contact_vertical(&mut cell, r, clk_gap, clk_contact_level);

    // transmission gate straps
    for x in [clk_t_gap, clk_gap] {
        vwire(&mut cell, "Metal1", x, gate_n_rows.0, gate_p_rows.1, m1);
    }

    // transmission gate: NMOS half on a bar to the VDD wire, PMOS half on a bar to the VSS wire
    let n_half_top = (tie_n_y + r.gat_a / 2).max(gate_n.1 + r.gat_c);
    let p_half_bottom = (tie_p_y - r.gat_a / 2).min(gate_p.0 - r.gat_c);
    vwire(&mut cell, "GatPoly", g_gate, gate_n.0 - r.gat_c, n_half_top, r.gat_a);
    vwire(&mut cell, "GatPoly", g_gate, p_half_bottom, gate_p.1 + r.gat_c, r.gat_a);
    hwire(&mut cell, "GatPoly", g_gate - r.gat_a / 2, vdd_tie, tie_n_y, r.gat_a);
    hwire(&mut cell, "GatPoly", g_gate - r.gat_a / 2, vss_tie, tie_p_y, r.gat_a);
    poly_contact_vertical(&mut cell, r, vdd_tie, tie_n_y);
    vwire(&mut cell, "Metal1", vdd_tie, tie_n_y, height, m1);
    poly_contact_vertical(&mut cell, r, vss_tie, tie_p_y);
    vwire(&mut cell, "Metal1", vss_tie, 0, tie_p_y, m1);

    // Pins: the spine segments first, then the Metal2 that turns off them, so that no metal of a
    // pin's own net is left to the obstruction.
    let clock = PinUse::Clock;
    spine_pin(&mut cell, t, r, "CLK", "CLK", Direction::Input, clock, Reach::FromTop(clk_level - m2_long));
    spine_pin(&mut cell, t, r, "D", "CLKB", Direction::Input, clock, Reach::FromTop(clk_b_level - r.m2_a / 2));
    spine_pin(&mut cell, t, r, "PB", "DL", Direction::Input, clock, Reach::FromTop(dl_via_level - m2_long));
    spine_pin(&mut cell, t, r, "Q", "DLB", Direction::Input, clock, Reach::Full);
    spine_pin(&mut cell, t, r, "CLK", "CLKT", Direction::Output, clock, Reach::FromBottom(clk_t_level + m2_long));
    spine_pin(&mut cell, t, r, "PB", "PBN", Direction::Output, clock, Reach::FromBottom(pbn_level + m2_long));
    cell.pin("CLKB", Direction::Input, clock, &t.spine_layer, clk_b_wire);
    cell.pin("DL", Direction::Input, clock, &t.spine_layer, dl_wire);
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

    /// Draw as `aglet draw` checks a cell and read back its devices against the sizes.
    fn check_sizes(t: &Template, r: &Rules, sizes: Sizes) {
        println!("{sizes:?}");
        let cell = draw_sized(t, r, sizes).unwrap();
        check_drawn(&cell, t, r).unwrap();
        let mut expected = vec![(false, um(sizes.transmission_n), r.gat_a), (true, um(sizes.transmission_p), r.gat_a)];
        expected.extend([(false, um(sizes.nor_n), r.gat_a); 4]);
        expected.extend([(true, um(sizes.nor_p), r.gat_a); 4]);
        expected.sort();
        assert_eq!(gate_devices(&cell, t), expected, "no poly but the gates crosses Activ");
    }

    /// The refusal of a drawing, or an empty string where it draws.
    fn refusal(t: &Template, r: &Rules, sizes: Sizes) -> String {
        let text = draw_sized(t, r, sizes).err().map(|e| e.to_string()).unwrap_or_default();
        println!("{sizes:?}: {text}");
        text
    }

    /// Draw with one spine moved, as `aglet draw` checks it, and return the refusal or an empty string.
    fn with_spine(track: &str, x: Nm) -> String {
        with_spines(&[(track, x)])
    }

    fn with_spines(moved: &[(&str, Nm)]) -> String {
        let (mut t, r) = committed_inputs();
        for (track, x) in moved {
            t.spines.insert(track.to_string(), *x);
        }
        let result = draw(&t, &r).and_then(|cell| {
            check_via1_space(&cell, &r)?;
            check_edge_gap(&cell, &t, &r)?;
            cell.check_grid()
        });
        let text = result.err().map(|e| e.to_string()).unwrap_or_default();
        println!("{moved:?}: {text}");
        text
    }

    #[test]
    fn width_is_nine_sites_with_act_b_halves_at_the_sides() {
        let (t, r) = committed_inputs();
        let cell = draw(&t, &r).unwrap();
        println!("{} sites", cell.width / t.site_width);
        assert_eq!(cell.width, 9 * t.site_width);
        assert!(cell.width <= pulse_latch::SITES * t.site_width);
        let bands: Vec<&Rect> = cell.rects("Activ").filter(|a| a.y0 > t.psd_rail_half && a.y1 < t.psd_top).collect();
        assert_eq!(bands.iter().map(|a| a.x0).min().unwrap(), r.act_b / 2, "Act.b halves at the left side");
        assert!(bands.iter().map(|a| a.x1).max().unwrap() + r.act_b / 2 <= cell.width, "Act.b halves at the right side");
        let poly_right = cell.rects("GatPoly").map(|g| g.x1).max().unwrap();
        assert!(poly_right + r.gat_b / 2 <= cell.width, "Gat.b halves at the right side");
        assert!(poly_right + r.gat_b / 2 > cell.width - t.site_width, "a whole site to spare");
    }

    #[test]
    fn pins_sit_on_their_tracks_with_their_reach() {
        let (t, r) = committed_inputs();
        let cell = draw(&t, &r).unwrap();
        let names: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, ["CLK", "CLKB", "DL", "DLB", "CLKT", "PBN", "VDD", "VSS"]);
        let gap = metal2_edge_gap(&t, &r);
        let found = segments(&cell, &t).unwrap();
        assert_eq!(found.len(), 6, "{found:?}");
        for (pin, track, direction, reach_top, reach_bottom) in [
            ("CLK", "CLK", Direction::Input, true, false),
            ("CLKB", "D", Direction::Input, true, false),
            ("DL", "PB", Direction::Input, true, false),
            ("DLB", "Q", Direction::Input, true, true),
            ("CLKT", "CLK", Direction::Output, false, true),
            ("PBN", "PB", Direction::Output, false, true),
        ] {
            let segment = found.iter().find(|s| s.pin == pin).unwrap();
            println!("{pin} on {}: y {} to {} nm", segment.track, segment.rect.y0, segment.rect.y1);
            assert_eq!(segment.track, track, "{pin}");
            assert_eq!(segment.direction, direction, "{pin}");
            assert_eq!(segment.rect.y1 == t.height - gap, reach_top, "{pin} and the top keep-out");
            assert_eq!(segment.rect.y0 == gap, reach_bottom, "{pin} and the bottom keep-out");
        }
        for (upper, lower) in [("DL", "PBN"), ("CLK", "CLKT")] {
            let rect = |name: &str| found.iter().find(|s| s.pin == name).unwrap().rect;
            println!("{upper} over {lower}: {} nm apart", rect(upper).y0 - rect(lower).y1);
            assert!(rect(upper).y0 - rect(lower).y1 >= r.m2_b, "{upper} and {lower} stand M2.b apart");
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
    fn devices_have_the_set_sizes() {
        let (t, r) = committed_inputs();
        check_sizes(&t, &r, SIZES);
    }

    #[test]
    fn narrower_devices_draw() {
        let (t, r) = committed_inputs();
        for (nor_n, nor_p, transmission_n, transmission_p) in [(0.3, 0.3, 0.3, 0.3), (0.42, 0.74, 0.42, 0.74), (0.96, 1.24, 0.5, 0.5), (0.6, 1.0, 0.5, 0.8)] {
            check_sizes(&t, &r, Sizes { nor_n, nor_p, transmission_n, transmission_p });
        }
    }

    /// Metal1 rectangles joined to the first one that overlaps `start`, through touching Metal1.
    fn metal1_from(cell: &Cell, start: &Rect) -> Vec<Rect> {
        let all: Vec<Rect> = cell.rects("Metal1").copied().collect();
        let mut joined: Vec<Rect> = all.iter().filter(|m| m.overlaps(start)).take(1).copied().collect();
        let mut grown = true;
        while grown {
            grown = false;
            for m in &all {
                if !joined.contains(m) && joined.iter().any(|j| j.overlaps(m) || j.touches(m)) {
                    joined.push(*m);
                    grown = true;
                }
            }
        }
        joined
    }

    #[test]
    fn clk_gate_contact_joins_its_via_at_every_level() {
        // With a 0.96 um NMOS, CLKB's level lifts CLK's via 390 nm over its gate contact.
        let (t, r) = committed_inputs();
        let clk_contact = gap(&r, 3) + r.contact_to_gate() + r.gat_a / 2 + r.gat_b + r.cnt_a / 2 + r.cnt_d;
        for nor_n in [NOR_N, 0.96] {
            let cell = draw_sized(&t, &r, Sizes { nor_n, ..SIZES }).unwrap();
            let via = cell.rects("Via1").filter(|v| v.cx() == t.spine("CLK")).max_by_key(|v| v.cy()).copied().unwrap();
            let contact = cell.rects("Cont").find(|c| c.cx() == clk_contact).copied().unwrap();
            println!("NMOS {nor_n} um: CLK's via at {} nm, its gate contact at {} nm", via.cy(), contact.cy());
            assert!(metal1_from(&cell, &via).iter().any(|m| m.contains(&contact)), "NMOS {nor_n} um: CLK's gate contact is off its via's metal");
        }
    }

    #[test]
    fn c0_pmos_contacts_keep_m1_b_over_clk_b_pad() {
        let (t, r) = committed_inputs();
        for nor_n in [NOR_N, 0.96] {
            let cell = draw_sized(&t, &r, Sizes { nor_n, ..SIZES }).unwrap();
            let via = cell.rects("Via1").find(|v| v.cx() == t.spine("D")).copied().unwrap();
            let pad_top = metal1_from(&cell, &via).iter().map(|m| m.y1).max().unwrap();
            let c0 = r.act_b / 2 + r.contact_to_activ_edge();
            let lowest = cell.rects("Cont").filter(|c| c.cx() == c0 && c.y0 > t.nwell_bottom && c.y1 < t.psd_top).map(|c| c.y0).min().unwrap();
            let space = lowest - r.m1_c1 - pad_top;
            println!("NMOS {nor_n} um: CLKB's pad to c0's lowest PMOS contact metal {space} nm");
            assert!(space >= r.m1_b, "NMOS {nor_n} um: {space} nm");
        }
    }

    #[test]
    fn transmission_gate_is_split_and_tied_to_the_rails() {
        let (t, r) = committed_inputs();
        let cell = draw(&t, &r).unwrap();
        let middle = t.height / 2;
        let tall = t.psd_top - t.psd_rail_half;
        let halves: Vec<&Rect> = cell.rects("GatPoly").filter(|g| g.width() == r.gat_a && g.height() > um(TRANSMISSION_N) && g.height() < tall / 2).collect();
        println!("gate halves: {halves:?}");
        assert_eq!(halves.len(), 2, "{halves:?}");
        assert!(halves[0].x0 == halves[1].x0 && (halves[0].y1 < halves[1].y0 || halves[1].y1 < halves[0].y0), "one column split in two");
        let ties: Vec<&Rect> = cell.rects("Metal1").filter(|m| m.width() == r.m1_a && (m.y0 == 0 || m.y1 == t.height) && m.height() > middle / 2).collect();
        println!("tie wires: {ties:?}");
        assert!(ties.iter().any(|m| m.y1 == t.height && m.y0 < middle && m.x0 > halves[0].x1), "a VDD wire into the channel");
        assert!(ties.iter().any(|m| m.y0 == 0 && m.y1 > middle && m.x0 > halves[0].x1), "a VSS wire into the channel");
    }

    #[test]
    fn pmos_below_nw_c_in_the_nwell_is_refused() {
        let (t, r) = committed_inputs();
        let widest = aglet_geom::grid::to_um(t.psd_top - r.psd_i - t.nwell_bottom - r.nw_c);
        println!("widest PMOS finger {widest} um");
        check_sizes(&t, &r, Sizes { nor_p: widest, ..SIZES });
        assert!(refusal(&t, &r, Sizes { nor_p: widest + 0.005, ..SIZES }).contains("NOR's PMOS band"));
        assert!(!refusal(&t, &r, Sizes { transmission_p: widest, ..SIZES }).contains("NW.c"));
        assert!(refusal(&t, &r, Sizes { transmission_p: widest + 0.005, ..SIZES }).contains("transmission gate's PMOS band"));
    }

    #[test]
    fn fingers_too_narrow_for_a_contact_are_refused() {
        let (t, r) = committed_inputs();
        let least = aglet_geom::grid::to_um(r.cnt_a + 2 * r.cnt_c);
        for (label, sizes) in [
            ("NOR's NMOS band", Sizes { nor_n: least, ..SIZES }),
            // A PMOS this narrow lifts CLK's gate contact, which leaves the committed transmission gate no room
            // for its tie bars, so this band's limit is drawn beside a 0.6 um gate.
            ("NOR's PMOS band", Sizes { nor_p: least, transmission_n: 0.6, transmission_p: 0.6, ..SIZES }),
            ("transmission gate's NMOS band", Sizes { transmission_n: least, ..SIZES }),
            ("transmission gate's PMOS band", Sizes { transmission_p: least, ..SIZES }),
        ] {
            check_sizes(&t, &r, sizes);
            let narrower = Sizes {
                nor_n: if sizes.nor_n == least { least - 0.005 } else { sizes.nor_n },
                nor_p: if sizes.nor_p == least { least - 0.005 } else { sizes.nor_p },
                transmission_n: if sizes.transmission_n == least { least - 0.005 } else { sizes.transmission_n },
                transmission_p: if sizes.transmission_p == least { least - 0.005 } else { sizes.transmission_p },
            };
            let text = refusal(&t, &r, narrower);
            assert!(text.contains(label) && text.contains("no contact"), "{label}: {text}");
        }
    }

    #[test]
    fn pmos_at_its_contact_limit_leaves_the_committed_gate_no_tie_room() {
        // A listed miss: the PMOS band's least width and the committed transmission gate can't be drawn together.
        let (t, r) = committed_inputs();
        let least = aglet_geom::grid::to_um(r.cnt_a + 2 * r.cnt_c);
        let text = refusal(&t, &r, Sizes { nor_p: least, ..SIZES });
        assert!(text.contains("no room for its tie bars"), "{text}");
    }

    #[test]
    fn nmos_filling_the_channel_is_refused() {
        // Two NMOS contact rows fit from 0.64 um; a third, from 0.98 um, lifts CLKB's contacts above the PMOS band's.
        let (t, r) = committed_inputs();
        assert_eq!(refusal(&t, &r, Sizes { nor_n: 0.975, ..SIZES }), "");
        assert!(refusal(&t, &r, Sizes { nor_n: 0.98, ..SIZES }).contains("no room for CLKB's gate contacts"));
    }

    #[test]
    fn transmission_gates_filling_their_channel_are_refused() {
        let (t, r) = committed_inputs();
        let clk_contact_level = r.poly_contact_row(t.psd_top - r.psd_i - um(NOR_P), -1);
        let poly_pad = r.cnt_a + 2 * r.cnt_d;
        let widest_n = clk_contact_level - poly_pad - r.gat_b - r.cnt_e - r.cnt_a / 2 - (t.psd_rail_half + r.psd_j);
        let widest_p = t.psd_top - r.psd_i - (clk_contact_level + poly_pad / 2 + r.gat_b + r.gat_a + r.gat_d);
        println!("widest transmission gate NMOS {widest_n} nm, PMOS {widest_p} nm");
        let n = aglet_geom::grid::to_um(widest_n);
        let p = aglet_geom::grid::to_um(widest_p);
        check_sizes(&t, &r, Sizes { transmission_n: n, ..SIZES });
        check_sizes(&t, &r, Sizes { transmission_p: p, ..SIZES });
        assert!(refusal(&t, &r, Sizes { transmission_n: n + 0.005, ..SIZES }).contains("tie bars"));
        assert!(refusal(&t, &r, Sizes { transmission_p: p + 0.005, ..SIZES }).contains("tie bars"));
    }

    /// Centre of the NOR's gap k.
    fn gap(r: &Rules, k: Nm) -> Nm {
        r.act_b / 2 + r.contact_to_activ_edge() + 2 * k * r.contact_to_gate()
    }

    /// Centre of DL's gate contact, Gat.b right of g0.
    fn dl_contact(r: &Rules) -> Nm {
        gap(r, 0) + r.contact_to_gate() + r.gat_a / 2 + r.gat_b + r.cnt_a / 2 + r.cnt_d
    }

    #[test]
    fn d_spine_one_step_into_dl_contact_space_is_refused() {
        let (t, r) = committed_inputs();
        let half = t.spine_width / 2;
        let (via_long, _) = r.via1_m1_half();
        let most = (dl_contact(&r) - r.v1_a / 2 - r.m2_c - r.m2_b - half).min(dl_contact(&r) - r.cnt_a / 2 - r.m1_b - via_long);
        assert_eq!(with_spine("D", most), "");
        assert!(with_spine("D", most + GRID).contains("D spine"));
    }

    #[test]
    fn d_spine_one_step_into_the_left_edge_space_is_refused() {
        let (_, r) = committed_inputs();
        let least = r.m2_b / 2 + r.v1_a / 2 + r.m2_c1;
        assert_eq!(with_spine("D", least), "");
        assert!(with_spine("D", least - GRID).contains("left edge"));
    }

    #[test]
    fn pb_spine_one_step_off_pbn_bar_is_refused() {
        let (_, r) = committed_inputs();
        let (via_long, _) = r.via1_m1_half();
        let most = gap(&r, 3) + r.m1_a / 2 - via_long;
        assert_eq!(with_spine("PB", most), "");
        assert!(with_spine("PB", most + GRID).contains("off its bar"));

        // a D spine further left lets the PB spine reach the bar's other end
        let d = r.m2_b / 2 + r.v1_a / 2 + r.m2_c1;
        let least = gap(&r, 1) - r.m1_a / 2 + via_long;
        assert_eq!(with_spines(&[("D", d), ("PB", least)]), "");
        assert!(with_spines(&[("D", d), ("PB", least - GRID)]).contains("off its bar"));
    }

    #[test]
    fn pb_spine_one_step_within_m2_b_of_d_is_refused() {
        let (t, r) = committed_inputs();
        let least = t.spine("D") + t.spine_width + r.m2_b;
        assert_eq!(with_spine("PB", least), "");
        assert!(with_spine("PB", least - GRID).contains("beside the D spine"));
    }

    #[test]
    fn clk_spine_one_step_into_pbn_strap_space_is_refused() {
        let (_, r) = committed_inputs();
        let (via_long, _) = r.via1_m1_half();
        let least = gap(&r, 3) + r.m1_a / 2 + r.m1_b + via_long;
        assert_eq!(with_spine("CLK", least), "");
        assert!(with_spine("CLK", least - GRID).contains("PBN's strap"));
    }

    #[test]
    fn clk_spine_one_step_within_m2_b_of_q_is_refused() {
        let (t, r) = committed_inputs();
        let most = t.spine("Q") - t.spine_width - r.m2_b;
        assert_eq!(with_spine("CLK", most), "");
        assert!(with_spine("CLK", most + GRID).contains("beside the Q spine"));
    }

    #[test]
    fn clk_spine_pushing_the_row_past_nine_sites_is_refused() {
        // The Q spine moved right lets the CLK spine push the transmission gate and its ties into a tenth site.
        let (t, r) = committed_inputs();
        let (via_long, _) = r.via1_m1_half();
        let poly_pad = r.cnt_a + 2 * r.cnt_d;
        let last_clk_t_gap = pulse_latch::SITES * t.site_width - r.gat_b / 2 - poly_pad / 2 - 2 * (r.m1_a + r.m1_b) - 2 * r.contact_to_gate();
        let most = last_clk_t_gap - r.m1_a / 2 - r.m1_b - via_long;
        let q = most + t.spine_width + r.m2_b + t.spine_width;
        assert_eq!(with_spines(&[("Q", q), ("CLK", most)]), "");
        assert!(with_spines(&[("Q", q), ("CLK", most + GRID)]).contains("10 sites"));
    }
}
