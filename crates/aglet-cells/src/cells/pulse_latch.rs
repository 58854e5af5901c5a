//! aglet_pulse_latch_1: static latch with a clocked keeper, transparent while P is high

use crate::kit::{diffusion_contacts, gate, hwire, pad_length, poly_contact, poly_contact_vertical, via1, via1_vertical, vwire, Rules};
use crate::slice::{frame, rails, spine};
use crate::template::Template;
use aglet_geom::{um, Cell, Direction, Nm, PinUse, Rect, Result};

pub const NAME: &str = "aglet_pulse_latch_1";

/// Width in sites.
pub const SITES: Nm = 9;

// Stick diagram, left to right, gate columns between diffusion gaps:
//
//            g0     c0   g1    c1     g2   c2     g3   c3   g4  |  g5   c4   g6   c5   g7
//   PMOS    VDD  [D]   dn  [PB]    x  [P]     kp  [y]  VDD  |  Q  [x]  VDD  [x]   y
//   NMOS    VSS  [D]   dn  [P]     x  [PB]    kn  [y]  VSS  |  Q  [x]  VSS  [x]   y
//
// c1 and c2 carry P and PB crossed between the rows. A poly Z under the x strap joins the
// NMOS half of c1 to the PMOS half of c2 (both P); PB reaches the NMOS half of c2 by a
// Metal1 bar under the devices and the PMOS half of c1 from above.

// device bands (um)
const N1_BOTTOM: f64 = 1.02;
const N1_TOP: f64 = 1.44;
const P1_BOTTOM: f64 = 2.29;
const P1_TOP: f64 = 3.03;
const N2_BOTTOM: f64 = 0.70;
const N2_TOP: f64 = 1.34;
const P2_BOTTOM: f64 = 2.29;
const P2_TOP: f64 = 3.29;

// horizontal Metal1 tracks and poly rows (um)
const BOTTOM_TRACK: f64 = 0.535;
const TOP_TRACK: f64 = 3.25;
const GATE_TRACK_A: f64 = 1.66;
const GATE_TRACK_B: f64 = 2.00;
const Z_BOTTOM: f64 = 1.80;
const BRIDGE_TOP: f64 = 0.52;

// Activ left edge of the first island and the extra pitch before the keeper's y gate (um)
const FIRST_ACTIV: f64 = 0.24;
const KEEPER_EXTRA: f64 = 0.09;

/// Device widths of the schematic, in the order of the stick diagram.
pub const WIDTHS: [(&str, f64); 4] = [
    ("island 1 nmos", N1_TOP - N1_BOTTOM),
    ("island 1 pmos", P1_TOP - P1_BOTTOM),
    ("island 2 nmos", N2_TOP - N2_BOTTOM),
    ("island 2 pmos", P2_TOP - P2_BOTTOM),
];

pub fn draw(t: &Template, r: &Rules) -> Result<Cell> {
    let mut cell = frame(NAME, SITES, t, r);
    let height = t.height;
    let contact = r.contact_to_gate();
    let edge = r.contact_to_activ_edge();

    // gate columns and diffusion gaps
    let g0 = um(FIRST_ACTIV) + edge;
    let c0 = g0 + contact;
    let g1 = c0 + contact;
    let c1 = g1 + contact;
    let g2 = c1 + contact;
    let c2 = g2 + contact;
    let c3 = c2 + r.gate_pitch() + um(KEEPER_EXTRA);
    let g4 = c3 + contact;
    let g5 = g4 + r.break_pitch();
    let c4 = g5 + contact;
    let g6 = c4 + contact;
    let c5 = g6 + contact;
    let g7 = c5 + contact;

    let (n1b, n1t, p1b, p1t) = (um(N1_BOTTOM), um(N1_TOP), um(P1_BOTTOM), um(P1_TOP));
    let (n2b, n2t, p2b, p2t) = (um(N2_BOTTOM), um(N2_TOP), um(P2_BOTTOM), um(P2_TOP));

    // diffusion islands
    for (bottom, top) in [(n1b, n1t), (p1b, p1t)] {
        cell.draw("Activ", Rect::new(g0 - edge, bottom, g4 + edge, top));
    }
    for (bottom, top) in [(n2b, n2t), (p2b, p2t)] {
        cell.draw("Activ", Rect::new(g5 - edge, bottom, g7 + edge, top));
    }

    // diffusion contacts: island 1 one row in NMOS, two in PMOS; island 2 two and three
    let pitch = r.cnt_a + r.cnt_b;
    let n1_contact = n1b + r.cnt_c + r.cnt_a / 2;
    let p1_first = p1b + um(0.09) + r.cnt_a / 2;
    let p1_last = p1_first + pitch;
    for x in [g0, g1, g2, g4] {
        diffusion_contacts(&mut cell, r, x, n1_contact, n1_contact);
        diffusion_contacts(&mut cell, r, x, p1_first, p1_last);
    }
    let n2_first = n2b + r.cnt_c + r.cnt_a / 2;
    let n2_last = n2_first + pitch;
    let p2_first = p2b + um(0.09) + r.cnt_a / 2;
    let p2_last = p2_first + 2 * pitch;
    for x in [g5, g6, g7] {
        diffusion_contacts(&mut cell, r, x, n2_first, n2_last);
        diffusion_contacts(&mut cell, r, x, p2_first, p2_last);
    }

    // rails to the sources
    let m1 = r.m1_a;
    for x in [g0, g4, g6] {
        vwire(&mut cell, "Metal1", x, 0, n1_contact.max(n2_first), m1);
        vwire(&mut cell, "Metal1", x, p1_first.min(p2_first), height, m1);
    }

    // straps joining NMOS and PMOS drains: dn, x, y
    for (x, bottom, top) in [(g1, n1_contact, p1_last), (g2, n1_contact, p1_last), (g7, n2_first, p2_last)] {
        vwire(&mut cell, "Metal1", x, bottom, top, m1);
    }

    // gates that both rows share: D, y and the two x fingers
    let endcap = r.gat_c;
    gate(&mut cell, r, c0, n1b - endcap, p1t + endcap);
    gate(&mut cell, r, c3, n1b - endcap, p1t + endcap);
    gate(&mut cell, r, c4, um(BRIDGE_TOP) - r.gat_a, p2t + endcap);
    gate(&mut cell, r, c5, um(BRIDGE_TOP) - r.gat_a, p2t + endcap);
    cell.draw("GatPoly", Rect::new(c4 - r.gat_a / 2, um(BRIDGE_TOP) - r.gat_a, c5 + r.gat_a / 2, um(BRIDGE_TOP)));

    // P: NMOS half of c1, the Z, PMOS half of c2
    let z0 = um(Z_BOTTOM);
    let z1 = z0 + r.gat_a;
    let top = um(TOP_TRACK);
    let bottom = um(BOTTOM_TRACK);
    gate(&mut cell, r, c1, n1b - endcap, z1);
    cell.draw("GatPoly", Rect::new(c1 - r.gat_a / 2, z0, c2 + r.gat_a / 2, z1));
    gate(&mut cell, r, c2, z0, top);
    poly_contact(&mut cell, r, c2, top);

    // PB: PMOS half of c1 from above, NMOS half of c2 from below
    gate(&mut cell, r, c1, p1b - endcap, top);
    poly_contact(&mut cell, r, c1, top);
    gate(&mut cell, r, c2, bottom, n1t + endcap);
    poly_contact(&mut cell, r, c2, bottom);

    // spine vias for P and PB, with pads widened to the Metal1 area rule
    let (via_long, via_short) = r.via1_m1_half();
    via1(&mut cell, r, c2, top);
    via1(&mut cell, r, c1, top);
    via1(&mut cell, r, c1, bottom);
    let pad = pad_length(r, 2 * via_short);
    cell.draw("Metal1", Rect::new(c1 + via_long - pad, top - via_short, c1 + via_long, top + via_short));
    cell.draw("Metal1", Rect::new(c2 - via_long, top - via_short, c2 - via_long + pad, top + via_short));
    cell.draw("Metal1", Rect::new(c1 - via_long, bottom - via_short, c2 + r.cnt_a / 2 + r.m1_c1, bottom + via_short));

    // D: gate contact left of c0, via onto the D spine
    let ga = um(GATE_TRACK_A);
    let gb = um(GATE_TRACK_B);
    let d_contact = g1 - m1 / 2 - r.m1_b - r.cnt_a / 2;
    poly_contact_vertical(&mut cell, r, d_contact, ga);
    via1_vertical(&mut cell, r, t.spine("D"), ga);
    let d_half = r.v1_a / 2 + r.v1_c1;
    let d_right = d_contact + r.cnt_a / 2;
    cell.draw("Metal1", Rect::new(d_right - pad_length(r, 2 * d_half), ga - d_half, d_right, ga + d_half));

    // y: gate contact right of c3 on track A, along to the y strap
    let y_contact = c3 + (r.cnt_a / 2 + r.cnt_d - r.gat_a / 2);
    poly_contact(&mut cell, r, y_contact, ga);
    hwire(&mut cell, "Metal1", y_contact, g7 + m1 / 2, ga, r.cnt_a);

    // x: from the x strap along track B to the contact on c4
    poly_contact(&mut cell, r, c4, gb);
    hwire(&mut cell, "Metal1", g2 - m1 / 2, c4, gb, r.cnt_a);

    // Q: the spine joins both drains
    let q = t.spine("Q");
    if q != g5 {
        return Err(aglet_geom::Error(format!("{NAME}: the Q spine at {q} nm is not over the output drains at {g5} nm")));
    }
    via1_vertical(&mut cell, r, g5, n2_first + pitch / 2);
    via1_vertical(&mut cell, r, g5, p2_first + pitch);

    // spines
    spine(&mut cell, t, r, "D", Direction::Input, PinUse::Signal);
    spine(&mut cell, t, r, "P", Direction::Input, PinUse::Clock);
    spine(&mut cell, t, r, "PB", Direction::Input, PinUse::Clock);
    spine(&mut cell, t, r, "Q", Direction::Output, PinUse::Signal);
    rails(&mut cell, t);

    for (name, x) in [("PB", c1), ("P", c2)] {
        if t.spine(name) != x {
            return Err(aglet_geom::Error(format!("{NAME}: the {name} spine at {} nm is not over its gate column at {x} nm", t.spine(name))));
        }
    }
    Ok(cell)
}
