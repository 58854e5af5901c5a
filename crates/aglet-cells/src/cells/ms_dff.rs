//! aglet_ms_dff_1: transmission-gate master-slave flip-flop with local clock inverters

use crate::kit::{
    d_input, diffusion_contacts, gate, gate_pair_crossing, hwire, pad_length, poly_contact, poly_contact_vertical, via1, via1_oriented, via1_vertical, vwire,
    Rules,
};
use crate::slice::{frame, rails, spine};
use crate::template::Template;
use aglet_geom::{um, Cell, Direction, Nm, PinUse, Rect, Result};

pub const NAME: &str = "aglet_ms_dff_1";

/// Width in sites.
pub const SITES: Nm = 19;

// Stick diagram, left to right, gate columns in brackets, one island up to dn and the second
// clock inverter after a break:
//
//          input   first clock     output          slave inverter    slave                   master inverter  master                     second clock
//   PMOS   dn [D] VDD [CLK] cn [CLK] VDD [sb] Q [sb] VDD [s] sb [s] VDD [sb] . [K2] s [T2] mb [m] VDD [mb] . [K1] m [T1] dn    cp [cn] VDD
//   NMOS   dn [D] VSS [CLK] cn [CLK] VSS [sb] Q [sb] VSS [s] sb [s] VSS [sb] . [K2] s [T2] mb [m] VSS [mb] . [K1] m [T1] dn    cp [cn] VSS
//
// The first clock inverter, the output inverter and the slave inverter have two fingers each,
// so the output sits under the Q spine and the slave inverter's sb drain lies between the
// output gates and the slave keeper. T1 is the master transmission gate (NMOS cn, PMOS cp)
// and K1 the clock pair of its keeper (NMOS cp, PMOS cn); T2 and K2 are the slave's, with cn
// and cp exchanged. In each pair a poly Z joins the NMOS half of T to the PMOS half of K. cn
// runs on Metal2 along the top of the slice and cp along the bottom, so each half-gate that
// needs the other net reaches it through first metal: T1's PMOS half by a top wire from the
// cp strap, K2's NMOS half by a riser in the keeper gap. dn and cn cross under the CLK and Q
// spines on Metal1 and turn onto Metal2 right of the Q spine. The cn and Q columns join their
// drains on Metal2, because those wires cross them. Metal2 of the slice stays right of the Q
// spine, except the cn column between the D and CLK spines.

// Device bands are set in draw(), in um, chosen on the extracted netlist against the kit's
// flip-flop. A row without top or bottom contacts may reach the limits that the template and
// the rules give: NMOS Activ pSD.j from the tie strip's pSD, PMOS Activ NW.c inside the NWell
// and pSD.i inside the PMOS band's pSD.

// Keepers and the master gate stay small; their bands leave room for the top and bottom
// contacts of the clock pairs.
const KEEPER_N: (f64, f64) = (0.765, 1.185);
const KEEPER_P: (f64, f64) = (2.31, 3.05);
const SLAVE_GATE_N: (f64, f64) = (0.765, 1.44);

// horizontal tracks and poly rows (um); track 1 lies under track 2 by the Via1 pitch between
// nets, because the dn and cn turns stand one above the other
const TRACK_2: f64 = 1.52;
const TRACK_3: f64 = 1.935;
const Z_BOTTOM: f64 = 1.545;

// gap before each keeper's clock gate, which leaves room for the slave's riser (um)
const KEEPER_GAP: f64 = 0.42;

/// A gate column of an island, with its NMOS and PMOS bands.
#[derive(Debug, Clone, Copy)]
struct Column {
    x: Nm,
    n: (Nm, Nm),
    p: (Nm, Nm),
}

fn column(x: Nm, n: (Nm, Nm), p: (Nm, Nm)) -> Column {
    Column { x, n, p }
}

fn band(edges: (f64, f64)) -> (Nm, Nm) {
    (um(edges.0), um(edges.1))
}

/// Where a column's Activ ends towards a neighbour: under the neighbour's gate if its band
/// lies within the neighbour's, else Gat.d short of the neighbour's gate.
fn activ_end(r: &Rules, band: (Nm, Nm), neighbour: Nm, neighbour_band: (Nm, Nm), towards: Nm) -> Nm {
    if band.0 >= neighbour_band.0 && band.1 <= neighbour_band.1 {
        neighbour
    } else {
        neighbour - towards * (r.gat_a / 2 + r.gat_d)
    }
}

/// Draw the Activ of an island from its first to its last diffusion gap, each gate column
/// in its own bands. `inset` moves the left edge of the numbered column right.
fn island(cell: &mut Cell, r: &Rules, first: Nm, columns: &[Column], last: Nm, inset: Option<(usize, Nm)>) {
    let edge = r.contact_to_activ_edge();
    for (i, c) in columns.iter().enumerate() {
        for row in [0, 1] {
            let band = if row == 0 { c.n } else { c.p };
            let of = |other: &Column| if row == 0 { other.n } else { other.p };
            let mut x0 = match i.checked_sub(1).map(|j| &columns[j]) {
                Some(left) => activ_end(r, band, left.x, of(left), -1),
                None => first - edge,
            };
            if let Some((_, left_edge)) = inset.filter(|(j, _)| *j == i) {
                x0 = x0.max(left_edge);
            }
            let x1 = match columns.get(i + 1) {
                Some(right) => activ_end(r, band, right.x, of(right), 1),
                None => last + edge,
            };
            cell.draw("Activ", Rect::new(x0, band.0, x1, band.1));
        }
    }
}

pub fn draw(t: &Template, r: &Rules) -> Result<Cell> {
    let mut cell = frame(NAME, SITES, t, r);
    let height = t.height;
    let contact = r.contact_to_gate();
    let edge = r.contact_to_activ_edge();
    let m1 = r.m1_a;
    let (via_long, via_short) = r.via1_m1_half();
    let offset = r.gate_contact_offset();
    let endcap = r.gat_c;
    let keeper = um(KEEPER_GAP);

    let d_spine = t.spine("D");
    let clk_spine = t.spine("CLK");
    let q = t.spine("Q");

    // input inverter and first clock inverter, counted back from the Q spine
    let in_dn = q - 8 * contact;
    let d_gate = q - 7 * contact;
    let in_vdd = q - 6 * contact;
    let clk_gate_left = q - 5 * contact;
    let cn = q - 4 * contact;
    let clk_gate_right = q - 3 * contact;

    // output inverter with Q under its spine
    let out_vdd = q - 2 * contact;
    let out_gate_left = q - contact;
    let out_gate_right = q + contact;
    let si_vdd = q + 2 * contact;

    // slave inverter
    let s_gate_left = si_vdd + contact;
    let sb = s_gate_left + contact;
    let s_gate_right = sb + contact;
    let k2_vdd = s_gate_right + contact;

    // slave
    let sb_gate = k2_vdd + contact;
    let k2_gate = sb_gate + keeper;
    let s = k2_gate + contact;
    let t2_gate = s + contact;
    let mb = t2_gate + contact;

    // master inverter
    let m_gate = mb + contact;
    let k1_vdd = m_gate + contact;

    // master
    let mb_gate = k1_vdd + contact;
    let k1_gate = mb_gate + keeper;
    let m = k1_gate + contact;
    let t1_gate = m + contact;
    let dn = t1_gate + contact;

    // second clock inverter
    let ck_cp = dn + r.break_pitch();
    let cn_gate = ck_cp + contact;
    let ck_vdd = cn_gate + contact;

    // turn onto Metal2 right of the Q spine, the slave's riser and the cn drop at the second inverter
    let turn = q + t.spine_width / 2 + r.m2_b + r.v1_a / 2 + r.m2_c1;
    let k2_riser = s - via_short - r.m1_b - m1 / 2;
    let cn_drop = ck_cp + m1 / 2 + r.m1_b + via_short;

    let width = SITES * t.site_width;
    if ck_vdd + edge + r.act_b / 2 > width {
        return Err(aglet_geom::Error(format!("{NAME}: the last island ends at {} nm, past the {width} nm slice", ck_vdd + edge)));
    }
    let d_margin = d_spine + t.spine_width / 2 + r.m2_b + r.v1_a / 2 + r.m2_c;
    let clk_margin = clk_spine - t.spine_width / 2 - r.m2_b - r.v1_a / 2 - r.m2_c;
    if cn < d_margin || cn > clk_margin {
        return Err(aglet_geom::Error(format!("{NAME}: the cn column at {cn} nm has no Metal2 room between the D and CLK spines")));
    }

    // device bands up to the limits of the template and the rules, or Cnt.e over the poly contacts on track 3
    let (track_2, track_3) = (um(TRACK_2), um(TRACK_3));
    let over_track_3 = track_3 + r.cnt_a / 2 + r.cnt_e;
    let n_floor = t.psd_rail_half + r.psd_j;
    let p_floor = t.nwell_bottom + r.nw_c;
    let p_ceiling = t.psd_top - r.psd_i;
    let keeper_bands = (band(KEEPER_N), band(KEEPER_P));
    let input = column(d_gate, (n_floor, um(0.90)), (um(2.56), p_ceiling));
    let clock_left = column(clk_gate_left, (n_floor, um(1.25)), (um(2.385), p_ceiling));
    let clock_right = column(clk_gate_right, clock_left.n, clock_left.p);
    let out_left = column(out_gate_left, (n_floor, um(1.44)), (over_track_3, p_ceiling));
    let out_right = column(out_gate_right, out_left.n, out_left.p);
    let si_left = column(s_gate_left, (n_floor, um(1.08)), (um(2.60), p_ceiling));
    let si_right = column(s_gate_right, si_left.n, si_left.p);
    let k2_data = column(sb_gate, keeper_bands.0, keeper_bands.1);
    let k2_clock = column(k2_gate, keeper_bands.0, keeper_bands.1);
    let t2 = column(t2_gate, band(SLAVE_GATE_N), (p_floor, keeper_bands.1 .1));
    let mi = column(m_gate, (n_floor, um(1.21)), (over_track_3, p_ceiling));
    let k1_data = column(mb_gate, keeper_bands.0, keeper_bands.1);
    let k1_clock = column(k1_gate, keeper_bands.0, keeper_bands.1);
    let t1 = column(t1_gate, keeper_bands.0, keeper_bands.1);
    let second = column(cn_gate, (n_floor, um(1.14)), (p_floor, p_ceiling));

    // tracks: the turns' Via1 cuts one above the other, poly contacts Cnt.e beyond the keepers and the master inverter
    let track_1 = track_2 - r.via1_pitch_between_nets();
    let top = r.poly_contact_row(keeper_bands.1 .1, 1);
    let bottom = r.poly_contact_row(keeper_bands.0 .0, -1);
    let inverter_contact = r.poly_contact_row(mi.n.1, 1);
    let z0 = um(Z_BOTTOM);
    let z1 = z0 + r.gat_a;
    let keeper_n = keeper_bands.0 .0;
    let keeper_p = keeper_bands.1 .1;
    let first_island = [input, clock_left, clock_right, out_left, out_right, si_left, si_right, k2_data, k2_clock, t2, mi, k1_data, k1_clock, t1];

    // T2's contacts stand just left of its gate, Gat.b from K2's bottom contact, and the
    // master inverter's Activ keeps Cnt.e from them.
    let t2_contact = k2_gate + r.cnt_a + 2 * r.cnt_d + r.gat_b;
    let master_inverter = first_island.iter().position(|c| c.x == m_gate);

    // diffusion islands
    island(&mut cell, r, in_dn, &first_island, dn, master_inverter.map(|i| (i, t2_contact + r.cnt_a / 2 + r.cnt_e)));
    island(&mut cell, r, ck_cp, &[second], ck_vdd, None);

    // Contacts fill each gap's common band. The left part keeps one NMOS row under track 1
    // and its PMOS rows clear of the CLK pad on track 3, and the NMOS rows beside the clock
    // pairs stay clear of the bottom wires.
    let pitch = r.cnt_a + r.cnt_b;
    let clk_half = r.cnt_a / 2 + r.m1_c1;
    let top_half = r.v1_a / 2 + r.v1_c;
    let p_floor = track_3 + clk_half + r.m1_b + r.m1_c1 + r.cnt_a / 2;
    let n_floor = bottom + top_half + r.m1_b + r.m1_c1 + r.cnt_a / 2;
    let row = |band: (Nm, Nm), floor: Nm, most: Nm| {
        let first = (band.0 + r.cnt_c + r.cnt_a / 2).max(floor);
        let ceiling = band.1 - r.cnt_c - r.cnt_a / 2;
        let count = if first > ceiling { 0 } else { ((ceiling - first) / pitch + 1).min(most) };
        (first, first + (count - 1) * pitch)
    };
    let common = |a: (Nm, Nm), b: (Nm, Nm)| (a.0.max(b.0), a.1.min(b.1));
    let any = Nm::MAX;

    // gap, gate columns either side, lowest NMOS contact, most NMOS contacts, lowest PMOS contact
    let gaps: Vec<(Nm, (Nm, Nm), (Nm, Nm))> = [
        (in_dn, input, input, 0, 1, p_floor),
        (in_vdd, input, clock_left, 0, 1, p_floor),
        (cn, clock_left, clock_right, 0, 1, p_floor),
        (out_vdd, clock_right, out_left, 0, 1, p_floor),
        (q, out_left, out_right, 0, 1, p_floor),
        (si_vdd, out_right, si_left, 0, 1, p_floor),
        (sb, si_left, si_right, 0, any, p_floor),
        (k2_vdd, si_right, k2_data, 0, any, 0),
        (s, k2_clock, t2, n_floor, any, 0),
        (mb, t2, mi, n_floor, any, 0),
        (k1_vdd, mi, k1_data, 0, any, 0),
        (m, k1_clock, t1, n_floor, any, 0),
        (dn, t1, t1, n_floor, any, 0),
        (ck_cp, second, second, 0, any, 0),
        (ck_vdd, second, second, 0, any, 0),
    ]
    .iter()
    .map(|&(x, left, right, n_low, n_most, p_low)| (x, row(common(left.n, right.n), n_low, n_most), row(common(left.p, right.p), p_low, any)))
    .collect();
    for (x, n, p) in &gaps {
        if n.0 > n.1 || p.0 > p.1 {
            return Err(aglet_geom::Error(format!("{NAME}: the diffusion gap at {x} nm has no room for a contact")));
        }
        diffusion_contacts(&mut cell, r, *x, n.0, n.1);
        diffusion_contacts(&mut cell, r, *x, p.0, p.1);
    }
    let at = |x: Nm| gaps.iter().find(|g| g.0 == x).map(|g| (g.1, g.2)).expect("a diffusion gap");

    // rails to the sources
    for x in [in_vdd, out_vdd, si_vdd, k2_vdd, k1_vdd, ck_vdd] {
        let (n, p) = at(x);
        vwire(&mut cell, "Metal1", x, 0, n.1, m1);
        vwire(&mut cell, "Metal1", x, p.0, height, m1);
    }

    // straps joining NMOS and PMOS drains, the cp strap from the bottom wire to the top wire
    for x in [sb, s, mb, m, dn] {
        let (n, p) = at(x);
        vwire(&mut cell, "Metal1", x, n.0, p.1, m1);
    }
    vwire(&mut cell, "Metal1", ck_cp, bottom, top, m1);

    // input dn: the strap runs right of its contacts, clear of the D pad
    let in_dn_strap = d_spine + via_short + r.m1_b + m1 / 2;
    let (in_dn_n, in_dn_p) = at(in_dn);
    vwire(&mut cell, "Metal1", in_dn_strap, in_dn_n.0, in_dn_p.1, m1);

    // cn and Q join their drains on Metal2
    let n_pad = pad_length(r, r.v1_a + 2 * r.v1_c1);
    for (x, side) in [(cn, -1), (q, 1)] {
        let (n, p) = at(x);
        via1_vertical(&mut cell, r, x, n.0);
        via1_vertical(&mut cell, r, x, (p.0 + p.1) / 2);
        let inner = x - side * via_short;
        let outer = inner + side * n_pad;
        cell.draw("Metal1", Rect::new(inner.min(outer), n.0 - via_long, inner.max(outer), n.0 + via_long));
    }
    let (cn_n, cn_p) = at(cn);
    vwire(&mut cell, "Metal2", cn, cn_n.0, (cn_p.0 + cn_p.1) / 2, r.m2_a);

    // gates that both rows share
    for c in [input, clock_left, clock_right, out_left, out_right, si_left, si_right, k2_data, mi, k1_data, second] {
        gate(&mut cell, r, c.x, c.n.0 - endcap, c.p.1 + endcap);
    }

    // D: gate contact left of the dn strap, via onto the D spine
    let d_contact = in_dn_strap - m1 / 2 - r.m1_b - r.cnt_a / 2;
    let d_pad = r.cnt_a / 2 + r.cnt_d;
    cell.draw("GatPoly", Rect::new(d_contact - d_pad, track_2 - r.gat_a / 2, d_gate, track_2 + r.gat_a / 2));
    d_input(&mut cell, r, t, d_contact, track_2)?;

    // CLK: both fingers joined by poly, gate contact beside the CLK spine with a pad that meets the Metal1 area rule
    cell.draw("GatPoly", Rect::new(clk_gate_left - r.gat_a / 2, track_3 - r.gat_a / 2, clk_gate_right, track_3 + r.gat_a / 2));
    let clk_contact = clk_gate_right + offset;
    poly_contact(&mut cell, r, clk_contact, track_3);
    via1(&mut cell, r, clk_spine, track_3);
    cell.draw("Metal1", Rect::new(clk_contact - clk_half, track_3 - clk_half, clk_spine + via_long, track_3 + clk_half));

    // dn: along track 1 to the turn, then on Metal2 to the master
    hwire(&mut cell, "Metal1", in_dn_strap, turn, track_1, m1);
    via1_oriented(&mut cell, r, turn, track_1, true, true);
    via1_oriented(&mut cell, r, dn, track_1, false, true);
    hwire(&mut cell, "Metal2", turn, dn, track_1, r.m2_a);

    // cn: down from its column, along track 2 to the turn, up to the top track
    via1_oriented(&mut cell, r, cn, track_2, true, false);
    hwire(&mut cell, "Metal1", cn - via_long, turn, track_2, m1);
    via1_oriented(&mut cell, r, turn, track_2, true, true);
    vwire(&mut cell, "Metal2", turn, track_2, top, r.m2_a);

    // sb: output fingers joined by poly, contacted clear of the CLK pad, along track 3 to the slave keeper
    cell.draw("GatPoly", Rect::new(out_gate_left - r.gat_a / 2, track_3 - r.gat_a / 2, out_gate_right + r.gat_a / 2, track_3 + r.gat_a / 2));
    let sb_contact = clk_spine + via_long + r.m1_b + r.cnt_a / 2;
    poly_contact_vertical(&mut cell, r, sb_contact, track_3);
    let sb_keeper_contact = sb_gate - offset;
    poly_contact(&mut cell, r, sb_keeper_contact, track_3);
    hwire(&mut cell, "Metal1", sb_contact, sb_keeper_contact, track_3, m1);

    // slave pair: the Z carries cp, contacted under T2
    gate_pair_crossing(&mut cell, r, k2_gate, t2_gate, z0);
    gate(&mut cell, r, t2_gate, bottom, z1);
    poly_contact(&mut cell, r, t2_contact, bottom);
    via1_oriented(&mut cell, r, t2_contact, bottom, true, true);
    cell.draw("Metal1", Rect::new(t2_contact - via_long, bottom - top_half, t2_contact - via_long + pad_length(r, 2 * top_half), bottom + top_half));
    gate(&mut cell, r, k2_gate, z0, keeper_p + endcap);

    // slave pair: cn on T2's PMOS half from the top track, on K2's NMOS half by the riser
    gate(&mut cell, r, t2_gate, z1 + r.gat_b, top);
    poly_contact(&mut cell, r, t2_contact, top);
    via1_oriented(&mut cell, r, t2_contact, top, true, true);
    gate(&mut cell, r, k2_gate, bottom, z0 - r.gat_b);
    poly_contact(&mut cell, r, k2_gate, bottom);
    vwire(&mut cell, "Metal1", k2_riser, bottom - m1 / 2, top + m1 / 2, m1);
    hwire(&mut cell, "Metal1", k2_riser, k2_gate, bottom, m1);
    hwire(&mut cell, "Metal1", k2_riser, t2_contact, top, m1);

    // master pair: the Z carries cn, contacted on top of K1
    gate_pair_crossing(&mut cell, r, k1_gate, t1_gate, z0);
    gate(&mut cell, r, t1_gate, keeper_n - endcap, z1);
    gate(&mut cell, r, k1_gate, z0, top);
    poly_contact(&mut cell, r, k1_gate, top);
    via1_oriented(&mut cell, r, k1_gate, top, true, true);
    cell.draw("Metal1", Rect::new(k1_gate + via_long - pad_length(r, 2 * top_half), top - top_half, k1_gate + via_long, top + top_half));

    // master pair: cp on T1's PMOS half from the top wire, on K1's NMOS half from the bottom wire
    gate(&mut cell, r, t1_gate, z1 + r.gat_b, top);
    poly_contact(&mut cell, r, t1_gate, top);
    hwire(&mut cell, "Metal1", t1_gate, ck_cp + m1 / 2, top, m1);
    gate(&mut cell, r, k1_gate, bottom, z0 - r.gat_b);
    poly_contact(&mut cell, r, k1_gate, bottom);
    hwire(&mut cell, "Metal1", k1_gate, ck_cp + m1 / 2, bottom, m1);
    via1_oriented(&mut cell, r, k1_gate, bottom, true, true);

    // clock tracks on Metal2: cn along the top down to the second inverter, cp along the bottom
    hwire(&mut cell, "Metal2", turn - r.m2_a / 2, cn_drop + r.m2_a / 2, top, r.m2_a);
    vwire(&mut cell, "Metal2", cn_drop, track_2, top, r.m2_a);
    hwire(&mut cell, "Metal2", t2_contact, k1_gate, bottom, r.m2_a);

    // cn at the second inverter: gate contact clear of the cp strap, with a pad that meets the Metal1 area rule
    poly_contact_vertical(&mut cell, r, cn_drop, track_2);
    via1_vertical(&mut cell, r, cn_drop, track_2);
    let drop_pad = pad_length(r, 2 * via_short) / 2;
    cell.draw("Metal1", Rect::new(cn_drop - via_short, track_2 - drop_pad, cn_drop + via_short, track_2 + drop_pad));
    cell.draw("GatPoly", Rect::new(cn_gate, track_2 - r.gat_a / 2, cn_drop, track_2 + r.gat_a / 2));

    // mb: from its strap along track 3 to the master keeper's data gate
    let mb_keeper_contact = mb_gate - offset;
    poly_contact(&mut cell, r, mb_keeper_contact, track_3);
    hwire(&mut cell, "Metal1", mb, mb_keeper_contact, track_3, m1);

    // s and m: from their straps on Metal2 along track 2 to the inverter gates, the slave inverter's fingers joined by poly
    cell.draw("GatPoly", Rect::new(s_gate_left - r.gat_a / 2, inverter_contact - r.gat_a / 2, s_gate_right, inverter_contact + r.gat_a / 2));
    for (gate_x, vdd, strap) in [(s_gate_right, k2_vdd, s), (m_gate, k1_vdd, m)] {
        let x = gate_x + offset;
        poly_contact_vertical(&mut cell, r, x, inverter_contact);
        via1_oriented(&mut cell, r, strap, track_2, false, true);
        via1_oriented(&mut cell, r, vdd, track_2, true, true);
        hwire(&mut cell, "Metal2", vdd, strap, track_2, r.m2_a);
        cell.draw("Metal1", Rect::new(x - r.cnt_a / 2, track_2 - top_half, vdd + via_long, track_2 + top_half));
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
    fn tracks_follow_the_rule_table() {
        let (t, r) = committed_inputs();
        let cell = draw(&t, &r).unwrap();
        let cuts: Vec<&Rect> = cell.rects("Via1").collect();
        let least = cuts
            .iter()
            .enumerate()
            .flat_map(|(i, a)| cuts[i + 1..].iter().filter(move |b| b.x0 == a.x0).map(move |b| (b.y0 - a.y1).max(a.y0 - b.y1)))
            .min()
            .unwrap();
        assert_eq!(least, r.v1_b + aglet_geom::GRID, "the dn and cn turns");
    }

    #[test]
    fn width_is_the_fit_table_width() {
        let (t, r) = committed_inputs();
        let cell = draw(&t, &r).unwrap();
        assert_eq!(cell.width, um(9.12));
    }
}
