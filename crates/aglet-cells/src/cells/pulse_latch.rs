//! aglet_pulse_latch_1: static latch with a clocked keeper, transparent while P is high

use crate::kit::{d_input, diffusion_contacts, gate, gate_pair_crossing, hwire, pad_length, poly_contact, via1, via1_vertical, vwire, Rules};
use crate::slice::{frame, rails, spine};
use crate::template::Template;
use aglet_geom::{um, Cell, Direction, Nm, PinUse, Rect, Result};

pub const NAME: &str = "aglet_pulse_latch_1";

/// Width in sites.
pub const SITES: Nm = 9;

// Stick diagram, left to right, diffusion gaps by net and gate columns in brackets:
//
//            island 1                                                island 2
//   PMOS    in_vdd [d] dn [pass] x [keeper_clock] kp [keeper_y] keeper_vdd | q [x_to_q] out_vdd [x_to_y] y
//   gate     D        PB         P                y                        x              x
//   NMOS    in_vdd [d] dn [pass] x [keeper_clock] kn [keeper_y] keeper_vdd | q [x_to_q] out_vdd [x_to_y] y
//   gate     D        P          PB               y                        x              x
//
// The pass and keeper_clock columns carry P and PB crossed between the rows. A poly Z under the
// x strap joins the NMOS half of the pass column to the PMOS half of the keeper_clock column (both
// P). PB reaches the NMOS half of keeper_clock by a Metal1 bar under the devices and the PMOS half
// of pass from above. The PB and P spines sit over these two columns and the Q spine over the q
// gap, so island 1 is placed from the PB spine and island 2 from the Q spine.

// device bands (um)
const N1_BOTTOM: f64 = 1.02;
const N1_TOP: f64 = 1.44;
const P1_BOTTOM: f64 = 2.29;
const P1_TOP: f64 = 3.03;
const N2_BOTTOM: f64 = 0.70;
const N2_TOP: f64 = 1.34;
const P2_BOTTOM: f64 = 2.29;
const P2_TOP: f64 = 3.29;

// Metal1 track of the PB bar under the devices (um)
const BOTTOM_TRACK: f64 = 0.535;

pub fn draw(t: &Template, r: &Rules) -> Result<Cell> {
    let mut cell = frame(NAME, SITES, t, r);
    let height = t.height;
    let contact = r.contact_to_gate();
    let edge = r.contact_to_activ_edge();
    let offset = r.gate_contact_offset();
    let m1 = r.m1_a;

    let (n1b, n1t, p1b, p1t) = (um(N1_BOTTOM), um(N1_TOP), um(P1_BOTTOM), um(P1_TOP));
    let (n2b, n2t, p2b, p2t) = (um(N2_BOTTOM), um(N2_TOP), um(P2_BOTTOM), um(P2_TOP));

    // island 1 from the PB spine
    let pass_gate = t.spine("PB");
    let dn = pass_gate - contact;
    let d_gate = dn - contact;
    let in_vdd = d_gate - contact;
    let x = pass_gate + contact;
    let keeper_clock_gate = x + contact;

    // island 2 from the Q spine, back to the keeper
    let q = t.spine("Q");
    let keeper_vdd = q - r.break_pitch();
    let keeper_y_gate = keeper_vdd - contact;
    let x_to_q_gate = q + contact;
    let out_vdd = x_to_q_gate + contact;
    let x_to_y_gate = out_vdd + contact;
    let y = x_to_y_gate + contact;

    // spine and edge fit
    if t.spine("P") != keeper_clock_gate {
        return Err(aglet_geom::Error(format!("{NAME}: the P spine at {} nm is not over its gate column at {keeper_clock_gate} nm", t.spine("P"))));
    }
    if keeper_y_gate - keeper_clock_gate < r.gate_pitch() {
        return Err(aglet_geom::Error(format!("{NAME}: the Q spine at {q} nm leaves the keeper's y gate closer than a gate pitch to its clock gate")));
    }
    let width = SITES * t.site_width;
    if in_vdd - edge < r.act_b / 2 || y + edge > width - r.act_b / 2 {
        return Err(aglet_geom::Error(format!("{NAME}: the islands from {} to {} nm come within half of Act.b of the slice's sides", in_vdd - edge, y + edge)));
    }

    // gate tracks: the D and y contacts Cnt.e over island 1, the x contact one Metal1 space above, P and PB Cnt.e over it
    let track_a = r.poly_contact_row(n1t, 1);
    let track_b = track_a + r.cnt_a + r.m1_b;
    let top = r.poly_contact_row(p1t, 1);
    let bottom = um(BOTTOM_TRACK);
    let bridge_top = n2b - r.gat_c;

    // diffusion islands
    for (bottom, top) in [(n1b, n1t), (p1b, p1t)] {
        cell.draw("Activ", Rect::new(in_vdd - edge, bottom, keeper_vdd + edge, top));
    }
    for (bottom, top) in [(n2b, n2t), (p2b, p2t)] {
        cell.draw("Activ", Rect::new(q - edge, bottom, y + edge, top));
    }

    // diffusion contacts from the bottom of each band: island 1 one row in NMOS, two in PMOS; island 2 two and three
    let pitch = r.cnt_a + r.cnt_b;
    let first_row = |band_bottom: Nm| band_bottom + r.cnt_c + r.cnt_a / 2;
    let n1_contact = first_row(n1b);
    let p1_first = first_row(p1b);
    let p1_last = p1_first + pitch;
    for column in [in_vdd, dn, x, keeper_vdd] {
        diffusion_contacts(&mut cell, r, column, n1_contact, n1_contact);
        diffusion_contacts(&mut cell, r, column, p1_first, p1_last);
    }
    let n2_first = first_row(n2b);
    let n2_last = n2_first + pitch;
    let p2_first = first_row(p2b);
    let p2_last = p2_first + 2 * pitch;
    for column in [q, out_vdd, y] {
        diffusion_contacts(&mut cell, r, column, n2_first, n2_last);
        diffusion_contacts(&mut cell, r, column, p2_first, p2_last);
    }

    // rails to the sources
    for column in [in_vdd, keeper_vdd, out_vdd] {
        vwire(&mut cell, "Metal1", column, 0, n1_contact.max(n2_first), m1);
        vwire(&mut cell, "Metal1", column, p1_first.min(p2_first), height, m1);
    }

    // straps joining NMOS and PMOS drains: dn, x, y
    for (column, low, high) in [(dn, n1_contact, p1_last), (x, n1_contact, p1_last), (y, n2_first, p2_last)] {
        vwire(&mut cell, "Metal1", column, low, high, m1);
    }

    // gates that both rows share: D, y and the two x fingers joined by a bridge under island 2
    let endcap = r.gat_c;
    gate(&mut cell, r, d_gate, n1b - endcap, p1t + endcap);
    gate(&mut cell, r, keeper_y_gate, n1b - endcap, p1t + endcap);
    gate(&mut cell, r, x_to_q_gate, bridge_top - r.gat_a, p2t + endcap);
    gate(&mut cell, r, x_to_y_gate, bridge_top - r.gat_a, p2t + endcap);
    cell.draw("GatPoly", Rect::new(x_to_q_gate - r.gat_a / 2, bridge_top - r.gat_a, x_to_y_gate + r.gat_a / 2, bridge_top));

    // P: NMOS half of pass, the Z centred between the bands, PMOS half of keeper_clock
    let z0 = (n1t + p1b - r.gat_a) / 2;
    gate(&mut cell, r, pass_gate, n1b - endcap, z0 + r.gat_a);
    let z1 = gate_pair_crossing(&mut cell, r, pass_gate, keeper_clock_gate, z0);
    gate(&mut cell, r, keeper_clock_gate, z0, top);
    poly_contact(&mut cell, r, keeper_clock_gate, top);

    // PB: PMOS half of pass from above, NMOS half of keeper_clock from below
    gate(&mut cell, r, pass_gate, z1 + r.gat_b, top);
    poly_contact(&mut cell, r, pass_gate, top);
    gate(&mut cell, r, keeper_clock_gate, bottom, n1t + endcap);
    poly_contact(&mut cell, r, keeper_clock_gate, bottom);

    // spine vias for P and PB, with pads widened to the Metal1 area rule
    let (via_long, via_short) = r.via1_m1_half();
    via1(&mut cell, r, keeper_clock_gate, top);
    via1(&mut cell, r, pass_gate, top);
    via1(&mut cell, r, pass_gate, bottom);
    let pad = pad_length(r, 2 * via_short);
    cell.draw("Metal1", Rect::new(pass_gate + via_long - pad, top - via_short, pass_gate + via_long, top + via_short));
    cell.draw("Metal1", Rect::new(keeper_clock_gate - via_long, top - via_short, keeper_clock_gate - via_long + pad, top + via_short));
    cell.draw("Metal1", Rect::new(pass_gate - via_long, bottom - via_short, keeper_clock_gate + r.cnt_a / 2 + r.m1_c1, bottom + via_short));

    // D: gate contact left of the dn strap, via onto the D spine
    d_input(&mut cell, r, t, dn - m1 / 2 - r.m1_b - r.cnt_a / 2, track_a)?;

    // y: gate contact right of the keeper's y gate on track A, along to the y strap
    let y_contact = keeper_y_gate + offset;
    poly_contact(&mut cell, r, y_contact, track_a);
    hwire(&mut cell, "Metal1", y_contact, y + m1 / 2, track_a, r.cnt_a);

    // x: from the x strap along track B to the contact on the x_to_q gate
    poly_contact(&mut cell, r, x_to_q_gate, track_b);
    hwire(&mut cell, "Metal1", x - m1 / 2, x_to_q_gate, track_b, r.cnt_a);

    // Q: the spine joins both drains
    via1_vertical(&mut cell, r, q, n2_first + pitch / 2);
    via1_vertical(&mut cell, r, q, p2_first + pitch);

    // spines
    spine(&mut cell, t, r, "D", Direction::Input, PinUse::Signal);
    spine(&mut cell, t, r, "P", Direction::Input, PinUse::Clock);
    spine(&mut cell, t, r, "PB", Direction::Input, PinUse::Clock);
    spine(&mut cell, t, r, "Q", Direction::Output, PinUse::Signal);
    rails(&mut cell, t);
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::committed_inputs;

    #[test]
    fn d_spine_off_its_gate_contact_is_refused() {
        let (mut t, r) = committed_inputs();
        t.spines.insert("D".into(), t.spine("D") - um(0.25));
        let error = draw(&t, &r).unwrap_err().to_string();
        assert!(error.contains("D spine"), "{error}");
    }

    #[test]
    fn d_spine_one_step_off_the_pad_is_refused() {
        let (mut t, r) = committed_inputs();
        let pad_right = t.spine("PB") - r.contact_to_gate() - r.m1_a / 2 - r.m1_b;
        let at_edge = pad_right - r.v1_a / 2 - r.v1_c;
        t.spines.insert("D".into(), at_edge);
        draw(&t, &r).unwrap();
        t.spines.insert("D".into(), at_edge + aglet_geom::GRID);
        assert!(draw(&t, &r).unwrap_err().to_string().contains("D spine"));
    }

    #[test]
    fn p_spine_off_its_gate_column_is_refused() {
        let (mut t, r) = committed_inputs();
        t.spines.insert("P".into(), t.spine("P") + aglet_geom::GRID);
        let error = draw(&t, &r).unwrap_err().to_string();
        assert!(error.contains("P spine"), "{error}");
    }

    #[test]
    fn q_spine_too_near_the_keeper_is_refused() {
        let (mut t, r) = committed_inputs();
        t.spines.insert("Q".into(), t.spine("Q") - um(0.10));
        let error = draw(&t, &r).unwrap_err().to_string();
        assert!(error.contains("gate pitch"), "{error}");
    }

    #[test]
    fn gate_tracks_sit_at_the_rule_distances() {
        let (t, r) = committed_inputs();
        let cell = draw(&t, &r).unwrap();
        let contacts: Vec<&Rect> = cell.rects("Cont").collect();
        let activ: Vec<&Rect> = cell.rects("Activ").collect();
        let poly: Vec<&Rect> = cell.rects("GatPoly").collect();
        let least = contacts
            .iter()
            .filter(|c| {
                poly.iter().any(|p| p.x0 <= c.x0 && p.x1 >= c.x1 && p.y0 <= c.y0 && p.y1 >= c.y1)
                    && !activ.iter().any(|a| a.x0 <= c.x0 && a.x1 >= c.x1 && a.y0 <= c.y0 && a.y1 >= c.y1)
            })
            .flat_map(|c| activ.iter().filter(|a| a.x0 < c.x1 && a.x1 > c.x0).map(move |a| (c.y0 - a.y1).max(a.y0 - c.y1)))
            .filter(|&d| d > 0)
            .min()
            .unwrap();
        assert_eq!(least, r.cnt_e);
    }
}
