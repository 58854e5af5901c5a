//! aglet_ms_dff_1: transmission-gate master-slave flip-flop with local clock inverters

use crate::kit::{diffusion_contacts, gate, hwire, pad_length, poly_contact, poly_contact_vertical, via1, via1_oriented, via1_vertical, vwire, Rules};
use crate::slice::{frame, rails, spine};
use crate::template::Template;
use aglet_geom::{um, Cell, Direction, Nm, PinUse, Rect, Result};

pub const NAME: &str = "aglet_ms_dff_1";

/// Width in sites.
pub const SITES: Nm = 20;

// Stick diagram, left to right, gate columns in brackets:
//
//          input         clock and output            second clock       master                                   slave
//   PMOS   VDD [D] dn    cn [CLK] VDD [sb] Q    turn   VDD [cn] cp    dn [T1] m [K1] . [mb] VDD [m] mb [T2] s [K2] . [sb] VDD [s] sb
//   NMOS   VSS [D] dn    cn [CLK] VSS [sb] Q    turn   VSS [cn] cp    dn [T1] m [K1] . [mb] VSS [m] mb [T2] s [K2] . [sb] VSS [s] sb
//
// T1 is the master transmission gate (NMOS cn, PMOS cp) and K1 the clock pair of its keeper
// (NMOS cp, PMOS cn); T2 and K2 are the slave's, with cn and cp exchanged. In each pair a poly
// Z joins the NMOS half of T to the PMOS half of K. cn runs on Metal2 along the top of the
// slice and cp along the bottom, so each half-gate that needs the other net reaches it
// through first metal: T1's PMOS half by a top wire to the cp strap, K2's NMOS half by a
// riser in the keeper gap. The cn and Q columns join their drains on Metal2, because the
// D-to-CLK and CLK-to-Q spans have no room for a Metal1 strap beside the wires that cross
// them. Metal2 of the slice stays right of the Q spine, except the cn column between the D
// and CLK spines.

// device bands (um): the left islands sit low, the master and slave leave room for the bottom contacts
const LEFT_N: (f64, f64) = (0.48, 0.90);
const RIGHT_N: (f64, f64) = (0.765, 1.185);
const P_BAND: (f64, f64) = (2.31, 3.05);

// The first clock inverter and the output inverter have no top or bottom contacts, so their
// island's bands reach further for stronger devices; its NMOS contacts stay in the bottom
// row, under track 1, which crosses the island.
const CLOCK_N: (f64, f64) = (0.48, 1.22);
const CLOCK_P: (f64, f64) = (2.31, 3.30);

// horizontal tracks and poly rows (um); tracks 2 and 3 are one grid step more than a Metal2
// pitch apart because signoff's extraction joined the dn and sb nets when their Via1 cuts at
// the turn stood exactly V1.b (0.22 um) apart
const TRACK_1: f64 = 1.13;
const TRACK_2: f64 = 1.52;
const TRACK_3: f64 = 1.935;
const INVERTER_CONTACT: f64 = 1.43;
const TOP: f64 = 3.27;
const BOTTOM: f64 = 0.545;
const Z_BOTTOM: f64 = 1.62;

// Activ left edge of the first island and the gap before each keeper's data gate (um)
const FIRST_ACTIV: f64 = 0.24;
const KEEPER_GAP: f64 = 0.42;

pub fn draw(t: &Template, r: &Rules) -> Result<Cell> {
    let mut cell = frame(NAME, SITES, t, r);
    let height = t.height;
    let contact = r.contact_to_gate();
    let edge = r.contact_to_activ_edge();
    let m1 = r.m1_a;
    let (via_long, via_short) = r.via1_m1_half();
    let offset = r.cnt_a / 2 + r.cnt_d - r.gat_a / 2;
    let endcap = r.gat_c;
    let keeper = um(KEEPER_GAP);

    let d_spine = t.spine("D");
    let clk_spine = t.spine("CLK");
    let q = t.spine("Q");

    // input inverter
    let in_vdd = um(FIRST_ACTIV) + edge;
    let in_d = in_vdd + contact;
    let in_dn = in_d + contact;

    // clock inverter and output inverter, ending on the Q spine
    let out_sb = q - contact;
    let out_vdd = q - 2 * contact;
    let clk_gate = q - 3 * contact;
    let clk_cn = q - 4 * contact;

    // turn onto Metal2 right of the Q spine, and the cn riser
    let turn = q + t.spine_width / 2 + r.m2_b + r.v1_a / 2 + r.m2_c1;
    let riser = turn + via_long + r.m1_b + m1 / 2;

    // second clock inverter
    let ck_vdd = riser + via_long + r.m1_b + m1 / 2;
    let ck_cn = ck_vdd + contact;
    let ck_cp = ck_cn + contact;

    // master
    let dn = ck_cp + r.break_pitch();
    let t1 = dn + contact;
    let m = t1 + contact;
    let k1 = m + contact;
    let mb_gate = k1 + keeper;
    let m_vdd = mb_gate + contact;
    let m_gate = m_vdd + contact;
    let mb = m_gate + contact;

    // slave
    let t2 = mb + contact;
    let s = t2 + contact;
    let k2 = s + contact;
    let sb_gate = k2 + keeper;
    let s_vdd = sb_gate + contact;
    let s_gate = s_vdd + contact;
    let sb = s_gate + contact;
    let k2_riser = s + via_short + r.m1_b + m1 / 2;

    let width = SITES * t.site_width;
    if sb + edge + um(FIRST_ACTIV) > width {
        return Err(aglet_geom::Error(format!("{NAME}: the last island ends at {} nm, past the {width} nm slice", sb + edge)));
    }
    let d_margin = d_spine + t.spine_width / 2 + r.m2_b + r.v1_a / 2 + r.m2_c;
    let clk_margin = clk_spine - t.spine_width / 2 - r.m2_b - r.v1_a / 2 - r.m2_c;
    if clk_cn < d_margin || clk_cn > clk_margin {
        return Err(aglet_geom::Error(format!("{NAME}: the cn column at {clk_cn} nm has no Metal2 room between the D and CLK spines")));
    }

    let (ln_b, ln_t) = (um(LEFT_N.0), um(LEFT_N.1));
    let (rn_b, rn_t) = (um(RIGHT_N.0), um(RIGHT_N.1));
    let (p_b, p_t) = (um(P_BAND.0), um(P_BAND.1));
    let (track_1, track_2, track_3) = (um(TRACK_1), um(TRACK_2), um(TRACK_3));
    let (top, bottom) = (um(TOP), um(BOTTOM));
    let inverter_contact = um(INVERTER_CONTACT);
    let z0 = um(Z_BOTTOM);
    let z1 = z0 + r.gat_a;

    // diffusion islands
    let (cn_b, cn_t) = (um(CLOCK_N.0), um(CLOCK_N.1));
    let (cp_b, cp_t) = (um(CLOCK_P.0), um(CLOCK_P.1));
    for (x0, x1, n_b, n_t, top_p) in
        [(in_vdd, in_dn, ln_b, ln_t, p_t), (clk_cn, q, cn_b, cn_t, cp_t), (ck_vdd, ck_cp, ln_b, ln_t, p_t), (dn, sb, rn_b, rn_t, p_t)]
    {
        cell.draw("Activ", Rect::new(x0 - edge, n_b, x1 + edge, n_t));
        cell.draw("Activ", Rect::new(x0 - edge, p_b, x1 + edge, top_p));
    }

    // diffusion contacts: one row in NMOS, two in PMOS
    let pitch = r.cnt_a + r.cnt_b;
    let left_n = (ln_b + ln_t) / 2;
    let right_n = (rn_b + rn_t) / 2;
    let p_first = (p_b + p_t - pitch) / 2;
    let p_last = p_first + pitch;
    for x in [in_vdd, in_dn, ck_vdd, ck_cp] {
        diffusion_contacts(&mut cell, r, x, left_n, left_n);
        diffusion_contacts(&mut cell, r, x, p_first, p_last);
    }
    let clock_p_first = (cp_b + cp_t - 2 * pitch) / 2;
    let clock_p_last = clock_p_first + 2 * pitch;
    let clock_p_mid = clock_p_first + pitch;
    for x in [clk_cn, out_vdd, q] {
        diffusion_contacts(&mut cell, r, x, left_n, left_n);
        diffusion_contacts(&mut cell, r, x, clock_p_first, clock_p_last);
    }
    for x in [dn, m, m_vdd, mb, s, s_vdd, sb] {
        diffusion_contacts(&mut cell, r, x, right_n, right_n);
        diffusion_contacts(&mut cell, r, x, p_first, p_last);
    }

    // rails to the sources
    for (x, n, p) in
        [(in_vdd, left_n, p_first), (out_vdd, left_n, clock_p_first), (ck_vdd, left_n, p_first), (m_vdd, right_n, p_first), (s_vdd, right_n, p_first)]
    {
        vwire(&mut cell, "Metal1", x, 0, n, m1);
        vwire(&mut cell, "Metal1", x, p, height, m1);
    }

    // straps joining NMOS and PMOS drains: dn, m, mb, s, sb; cp also reaches the top and bottom wires
    vwire(&mut cell, "Metal1", in_dn, left_n, p_last, m1);
    for x in [dn, m, mb, s, sb] {
        vwire(&mut cell, "Metal1", x, right_n, p_last, m1);
    }
    vwire(&mut cell, "Metal1", ck_cp, bottom, top, m1);

    // cn and Q join their drains on Metal2
    let n_pad = pad_length(r, r.v1_a + 2 * r.v1_c1);
    for (x, side) in [(clk_cn, -1), (q, 1)] {
        via1_vertical(&mut cell, r, x, left_n);
        via1_vertical(&mut cell, r, x, clock_p_mid);
        let inner = x - side * via_short;
        let outer = inner + side * n_pad;
        cell.draw("Metal1", Rect::new(inner.min(outer), left_n - via_long, inner.max(outer), left_n + via_long));
    }
    vwire(&mut cell, "Metal2", clk_cn, left_n, clock_p_mid, r.m2_a);

    // gates that both rows share
    for x in [in_d, ck_cn] {
        gate(&mut cell, r, x, ln_b - endcap, p_t + endcap);
    }
    for x in [clk_gate, out_sb] {
        gate(&mut cell, r, x, cn_b - endcap, cp_t + endcap);
    }
    for x in [mb_gate, m_gate, sb_gate, s_gate] {
        gate(&mut cell, r, x, rn_b - endcap, p_t + endcap);
    }

    // D: gate contact left of the dn strap, via onto the D spine
    let d_contact = in_dn - m1 / 2 - r.m1_b - r.cnt_a / 2;
    poly_contact_vertical(&mut cell, r, d_contact, track_2);
    via1_vertical(&mut cell, r, d_spine, track_2);
    let d_half = r.v1_a / 2 + r.v1_c1;
    let d_right = d_contact + r.cnt_a / 2;
    cell.draw("Metal1", Rect::new(d_right - pad_length(r, 2 * d_half), track_2 - d_half, d_right, track_2 + d_half));

    // CLK: gate contact beside the CLK spine, with a pad that meets the Metal1 area rule
    let clk_contact = clk_gate + offset;
    poly_contact(&mut cell, r, clk_contact, track_3);
    via1(&mut cell, r, clk_spine, track_3);
    let clk_half = r.cnt_a / 2 + r.m1_c1;
    cell.draw("Metal1", Rect::new(clk_contact - clk_half, track_3 - clk_half, clk_spine + via_long, track_3 + clk_half));

    // cn: from its column along track 1 to the riser and the second inverter's gate
    via1(&mut cell, r, clk_cn, track_1);
    let cn_contact = ck_cn - offset;
    poly_contact_vertical(&mut cell, r, cn_contact, track_1);
    hwire(&mut cell, "Metal1", clk_cn - via_long, cn_contact, track_1, m1);
    vwire(&mut cell, "Metal1", riser, track_1 - m1 / 2, top, m1);
    via1_oriented(&mut cell, r, riser, top, true, true);

    // dn: along track 2 to the turn, then on Metal2 to the master
    hwire(&mut cell, "Metal1", in_dn, turn, track_2, m1);
    via1_oriented(&mut cell, r, turn, track_2, true, true);
    via1_oriented(&mut cell, r, dn, track_2, false, true);
    hwire(&mut cell, "Metal2", turn, dn, track_2, r.m2_a);

    // sb: from the slave on Metal2 along track 3, then to the output gate
    let sb_contact = out_sb + offset;
    poly_contact_vertical(&mut cell, r, sb_contact, track_3);
    hwire(&mut cell, "Metal1", sb_contact, turn, track_3, m1);
    via1_oriented(&mut cell, r, turn, track_3, true, true);
    via1_oriented(&mut cell, r, sb, track_3, false, true);
    hwire(&mut cell, "Metal2", turn, sb, track_3, r.m2_a);

    // master pair: the Z carries cn, contacted on top of K1
    cell.draw("GatPoly", Rect::new(t1 - r.gat_a / 2, z0, k1 + r.gat_a / 2, z1));
    gate(&mut cell, r, t1, rn_b - endcap, z1);
    gate(&mut cell, r, k1, z0, top);
    poly_contact(&mut cell, r, k1, top);
    via1_oriented(&mut cell, r, k1, top, true, true);
    let top_half = r.v1_a / 2 + r.v1_c;
    cell.draw("Metal1", Rect::new(k1 - via_long, top - top_half, k1 - via_long + pad_length(r, 2 * top_half), top + top_half));

    // master pair: cp on T1's PMOS half from the top wire, on K1's NMOS half from the bottom wire
    gate(&mut cell, r, t1, z1 + r.gat_b, top);
    poly_contact(&mut cell, r, t1, top);
    hwire(&mut cell, "Metal1", ck_cp - m1 / 2, t1, top, m1);
    gate(&mut cell, r, k1, bottom, z0 - r.gat_b);
    poly_contact(&mut cell, r, k1, bottom);
    hwire(&mut cell, "Metal1", ck_cp - m1 / 2, k1, bottom, m1);
    via1_oriented(&mut cell, r, k1, bottom, true, true);

    // slave pair: the Z carries cp, contacted under T2
    cell.draw("GatPoly", Rect::new(t2 - r.gat_a / 2, z0, k2 + r.gat_a / 2, z1));
    gate(&mut cell, r, t2, bottom, z1);
    poly_contact(&mut cell, r, t2, bottom);
    via1_oriented(&mut cell, r, t2, bottom, true, true);
    cell.draw("Metal1", Rect::new(t2 + via_long - pad_length(r, 2 * top_half), bottom - top_half, t2 + via_long, bottom + top_half));
    gate(&mut cell, r, k2, z0, p_t + endcap);

    // slave pair: cn on T2's PMOS half from the top track, on K2's NMOS half by the riser
    gate(&mut cell, r, t2, z1 + r.gat_b, top);
    poly_contact(&mut cell, r, t2, top);
    via1_oriented(&mut cell, r, t2, top, true, true);
    gate(&mut cell, r, k2, bottom, z0 - r.gat_b);
    poly_contact(&mut cell, r, k2, bottom);
    vwire(&mut cell, "Metal1", k2_riser, bottom - m1 / 2, top + m1 / 2, m1);
    hwire(&mut cell, "Metal1", k2, k2_riser, bottom, m1);
    hwire(&mut cell, "Metal1", t2, k2_riser, top, m1);

    // clock tracks on Metal2: cn along the top, cp along the bottom
    hwire(&mut cell, "Metal2", riser, t2, top, r.m2_a);
    hwire(&mut cell, "Metal2", k1, t2, bottom, r.m2_a);

    // mb and sb: keeper data gates from their inverters along track 3
    for (gate_x, strap) in [(mb_gate, mb), (sb_gate, sb)] {
        let x = gate_x + offset;
        poly_contact(&mut cell, r, x, track_3);
        hwire(&mut cell, "Metal1", x, strap, track_3, m1);
    }

    // m and s: from their straps on Metal2 along track 2 to the inverter gates
    for (strap, vdd, gate_x) in [(m, m_vdd, m_gate), (s, s_vdd, s_gate)] {
        let x = gate_x - offset;
        poly_contact_vertical(&mut cell, r, x, inverter_contact);
        via1_oriented(&mut cell, r, strap, track_2, false, true);
        via1_oriented(&mut cell, r, vdd, track_2, true, true);
        hwire(&mut cell, "Metal2", strap, vdd, track_2, r.m2_a);
        cell.draw("Metal1", Rect::new(vdd - via_long, track_2 - top_half, x + r.cnt_a / 2, track_2 + top_half));
    }

    // spines
    spine(&mut cell, t, r, "D", Direction::Input, PinUse::Signal);
    spine(&mut cell, t, r, "CLK", Direction::Input, PinUse::Clock);
    spine(&mut cell, t, r, "Q", Direction::Output, PinUse::Signal);
    rails(&mut cell, t);
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::committed_inputs;

    #[test]
    fn clk_spine_over_the_cn_column_is_refused() {
        let (mut t, r) = committed_inputs();
        t.spines.insert("CLK".into(), t.spine("CLK") - um(0.05));
        let error = draw(&t, &r).unwrap_err().to_string();
        assert!(error.contains("no Metal2 room"), "{error}");
    }

    #[test]
    fn metal2_keeps_clear_of_the_spines() {
        let (t, r) = committed_inputs();
        let cell = draw(&t, &r).unwrap();
        let half = t.spine_width / 2;
        let column = |name: &str, rect: &Rect| rect.x0 >= t.spine(name) - half && rect.x1 <= t.spine(name) + half;
        let between_d_and_clk = |rect: &Rect| rect.x0 >= t.spine("D") + half + r.m2_b && rect.x1 <= t.spine("CLK") - half - r.m2_b;
        let right_of_q = |rect: &Rect| rect.x0 >= t.spine("Q") + half + r.m2_b;
        for rect in cell.rects("Metal2") {
            let on_spine = ["D", "CLK", "Q"].iter().any(|name| column(name, rect));
            assert!(on_spine || between_d_and_clk(rect) || right_of_q(rect), "Metal2 at {rect:?} crosses a spine's space");
        }
    }

    #[test]
    fn width_is_the_fit_table_width() {
        let (t, r) = committed_inputs();
        let cell = draw(&t, &r).unwrap();
        assert_eq!(cell.width, um(9.60));
    }
}
