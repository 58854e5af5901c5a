//! aglet_pulse_gen: explicit pulse generator with a NAND for P and a NOR for PB

use crate::kit::{diffusion_contacts, hwire, pad_length, via1_oriented, vwire, Rules};
use crate::slice::{frame, rails, spine};
use crate::template::Template;
use aglet_geom::{um, Cell, Direction, Nm, PinUse, Rect, Result};

pub const NAME: &str = "aglet_pulse_gen";

/// Gate length of the two middle stages of the delay chain (um).
pub const CHAIN_LENGTH: f64 = 0.13;

// Stick diagram, left to right, gate columns in brackets; dlb is delay_b, dl1 delay_1, clt clk_t
// and dlt delay_t. The generator names the diffusion gaps c0 to c7 in the first island and c8 to
// c16 in the last; the transmission gates stand between them.
//
// First island: NAND, P driver, PB driver, first inverter
//   PMOS   VDD [clt] p_n [dlt] VDD [p_n] P [p_n] VDD [pb_n] PB [pb_n] VDD [CLK] clk_b
//   NMOS   p_n [clt]  .  [dlt] VSS [p_n] P [p_n] VSS [pb_n] PB [pb_n] VSS [CLK] clk_b
//
// Transmission gates: CLK to clk_t alone, delay_b to delay_t sharing the third inverter's drain
//   PMOS   CLK [VSS] clt | VDD VSS | dlt [VSS] dlb ...
//   NMOS   CLK [VDD] clt | VDD VSS | dlt [VDD] dlb ...
//
// Last island: third inverter, fourth inverter, NOR, second inverter
//   PMOS   dlb [dl1] VDD [dlb] delay [dlb] VDD [clk_b] a    [delay] pb_n [delay] b    [clk_b] VDD [clk_b] dl1
//   NMOS   dlb [dl1] VSS [dlb] delay [dlb] VSS [clk_b] pb_n [delay] VSS  [delay] pb_n [clk_b] VSS [clk_b] dl1
//
// The third and second inverters' gates have the chain length. The NAND's NMOS is one stack
// (p_stack, the dot) and the NOR's PMOS two (a and b). P's drains sit beside the P spine and
// join through it. PB's drains join on Metal2, and PB reaches its spine on first metal in the
// channel between the rows, as p_n, clk_t and delay_t do. Right of the CLK spine the returns of
// the chain and the NOR and the two transmission gates' outputs turn onto Metal2 over the
// channel, one level per net.
//
// The transmission gates' gates are split at the channel. Two poly bars join both NMOS halves
// and both PMOS halves, and pass under the Metal1 of the break between them to a VDD wire from
// the top rail and a VSS wire from the bottom one.

// device widths (um), as cells/aglet_pulse_gen.spice
const FIRST_N: f64 = 0.8;
const FIRST_P: f64 = 1.1;
const CHAIN_N: f64 = 0.5;
const CHAIN_P: f64 = 0.8;
const FOURTH_N: f64 = 0.5;
const FOURTH_P: f64 = 0.85;
const TRANSMISSION_N: f64 = 0.5;
const TRANSMISSION_P: f64 = 0.5;
const NAND_N: f64 = 0.95;
const NAND_P: f64 = 0.95;
const NOR_N: f64 = 0.3;
const NOR_P: f64 = 1.24;
const P_DRIVER_N: f64 = 0.96;
const P_DRIVER_P: f64 = 1.1;
const PB_DRIVER_N: f64 = 0.9;
const PB_DRIVER_P: f64 = 1.1;

/// A gate column: centre, length and its NMOS and PMOS bands.
#[derive(Debug, Clone, Copy)]
struct Column {
    x: Nm,
    length: Nm,
    n: (Nm, Nm),
    p: (Nm, Nm),
}

/// Contact centre to the centre of a gate of the given length.
fn contact_to_gate(r: &Rules, length: Nm) -> Nm {
    r.cnt_a / 2 + r.cnt_f + length / 2
}

/// Where a column's Activ ends towards a neighbour: under the neighbour's gate if its band
/// lies within the neighbour's, else Gat.d short of the neighbour's gate.
fn activ_end(r: &Rules, band: (Nm, Nm), neighbour: &Column, neighbour_band: (Nm, Nm), towards: Nm) -> Nm {
    if band.0 >= neighbour_band.0 && band.1 <= neighbour_band.1 {
        neighbour.x
    } else {
        neighbour.x - towards * (neighbour.length / 2 + r.gat_d)
    }
}

/// A column's Activ edge that a contact or poly pad beside it moves in: column, row (0 NMOS,
/// 1 PMOS), side (-1 left, 1 right) and the farthest x that the edge may reach.
type Clip = (usize, usize, Nm, Nm);

/// The Activ of an island from its first to its last diffusion gap, each column in its own bands.
fn island(cell: &mut Cell, r: &Rules, first: Nm, columns: &[Column], last: Nm, clips: &[Clip]) {
    let edge = r.contact_to_activ_edge();
    for (i, c) in columns.iter().enumerate() {
        for row in [0, 1] {
            let of = |other: &Column| if row == 0 { other.n } else { other.p };
            let band = of(c);
            let mut x0 = match i.checked_sub(1).map(|j| &columns[j]) {
                Some(left) => activ_end(r, band, left, of(left), -1),
                None => first - edge,
            };
            let mut x1 = match columns.get(i + 1) {
                Some(right) => activ_end(r, band, right, of(right), 1),
                None => last + edge,
            };
            for &(column, clip_row, side, limit) in clips {
                if column == i && clip_row == row {
                    if side < 0 {
                        x0 = x0.max(limit);
                    } else {
                        x1 = x1.min(limit);
                    }
                }
            }
            cell.draw("Activ", Rect::new(x0, band.0, x1, band.1));
        }
    }
}

/// Contact rows of a gap: the common band of its neighbours, cut to [low, high] for the centres.
fn contact_rows(r: &Rules, a: (Nm, Nm), b: (Nm, Nm), low: Nm, high: Nm) -> Option<(Nm, Nm)> {
    let pitch = r.cnt_a + r.cnt_b;
    let first = (a.0.max(b.0) + r.cnt_c + r.cnt_a / 2).max(low);
    let ceiling = (a.1.min(b.1) - r.cnt_c - r.cnt_a / 2).min(high);
    if first > ceiling {
        return None;
    }
    Some((first, first + (ceiling - first) / pitch * pitch))
}

/// A poly contact at (x, y) with its Metal1 end caps along x or along y.
fn poly_contact_at(cell: &mut Cell, r: &Rules, x: Nm, y: Nm, along_x: bool) {
    let h = r.cnt_a / 2;
    let pad = h + r.cnt_d;
    cell.draw("Cont", Rect::new(x - h, y - h, x + h, y + h));
    cell.draw("GatPoly", Rect::new(x - pad, y - pad, x + pad, y + pad));
    let (ex, ey) = if along_x { (r.m1_c1, 0) } else { (0, r.m1_c1) };
    cell.draw("Metal1", Rect::new(x - h - ex, y - h - ey, x + h + ex, y + h + ey));
}

/// A poly contact with a Via1 on it, joined by a Metal1 pad that meets the area rule.
fn contact_via(cell: &mut Cell, r: &Rules, x: Nm, y: Nm, pad: Rect, metal2_along_x: bool) {
    poly_contact_at(cell, r, x, y, pad.width() > pad.height());
    via1_oriented(cell, r, x, y, pad.width() > pad.height(), metal2_along_x);
    cell.draw("Metal1", pad);
}

/// A poly stub along y = `y` from a gate's centre to a contact beside it.
fn stub(cell: &mut Cell, r: &Rules, gate_x: Nm, contact_x: Nm, y: Nm) {
    if gate_x == contact_x {
        return;
    }
    cell.draw("GatPoly", Rect::new(gate_x.min(contact_x), y - r.gat_a / 2, gate_x.max(contact_x), y - r.gat_a / 2 + r.gat_a));
}

fn band_n(floor: Nm, width: f64) -> (Nm, Nm) {
    (floor, floor + um(width))
}

fn band_p(ceiling: Nm, width: f64) -> (Nm, Nm) {
    (ceiling - um(width), ceiling)
}

pub fn draw(t: &Template, r: &Rules) -> Result<Cell> {
    draw_with_chain(t, r, um(CHAIN_LENGTH))
}

/// The cell with the middle chain stages at the given gate length.
fn draw_with_chain(t: &Template, r: &Rules, chain: Nm) -> Result<Cell> {
    let height = t.height;
    let m1 = r.m1_a;
    let (via_long, via_short) = r.via1_m1_half();
    let edge = r.contact_to_activ_edge();
    let short = contact_to_gate(r, r.gat_a);
    let slow = contact_to_gate(r, chain);
    let poly_pad = r.cnt_a + 2 * r.cnt_d;

    // bands from the limits of the template and the rules
    let n_floor = t.psd_rail_half + r.psd_j;
    let p_ceiling = t.psd_top - r.psd_i;
    let bands = |n: f64, p: f64| (band_n(n_floor, n), band_p(p_ceiling, p));
    let (nand_n, nand_p) = bands(NAND_N, NAND_P);
    let (p_driver_n, p_driver_p) = bands(P_DRIVER_N, P_DRIVER_P);
    let (pb_driver_n, pb_driver_p) = bands(PB_DRIVER_N, PB_DRIVER_P);
    let (first_n, first_p) = bands(FIRST_N, FIRST_P);
    let (transmission_n, transmission_p) = bands(TRANSMISSION_N, TRANSMISSION_P);
    let (chain_n, chain_p) = bands(CHAIN_N, CHAIN_P);
    let (fourth_n, fourth_p) = bands(FOURTH_N, FOURTH_P);
    let (nor_n, nor_p) = bands(NOR_N, NOR_P);

    // spines
    let pb_spine = t.spine("PB");
    let p_spine = t.spine("P");
    let clk_spine = t.spine("CLK");
    let m2_half = r.v1_a / 2 + r.m2_c;
    let m2_long = r.v1_a / 2 + r.m2_c1;

    // Channel tracks, each from the one under it. In the first island one NMOS contact row
    // stays under PB's track. Left of the CLK spine p_n runs on the second track and rises to
    // the P driver's gates, and right of it CLK takes that track. pb_n's gate contact keeps a
    // via pad's M1.b from the tracks either side, and clk_t runs a via pad over delay_t.
    let bottom_row = n_floor + r.cnt_c + r.cnt_a / 2;
    let bottom_row_top = bottom_row + r.cnt_a / 2 + r.m1_c1;
    let pb_track = bottom_row_top + r.m1_b + via_short;
    let clk_track = pb_track + via_short + r.m1_b + m1 / 2;
    let pb_n_y = clk_track + m1 / 2 + r.m1_b + via_short;
    let delay_t_track = pb_n_y + via_short + r.m1_b + m1 / 2;
    let clk_t_track = delay_t_track + m1 / 2 + r.m1_b + via_short;
    let p_n_y = p_driver_n.1 + r.cnt_e + r.cnt_a / 2;
    let nand_contact_y = delay_t_track.min(nand_p.0 - r.cnt_e - r.cnt_a / 2);
    let first_contact_y = first_n.1 + r.cnt_e + r.cnt_a / 2;

    // Metal2 levels right of the CLK spine, one Metal2 pitch apart from the delay net's
    let m2_pitch = r.m2_a + r.m2_b;
    let delay_level = pb_track;
    let pb_n_level = delay_level + m2_pitch;
    let clk_b_level = pb_n_level + m2_pitch;
    let delay_1_level = clk_b_level + m2_pitch;
    let delay_t_level = delay_1_level + m2_pitch;
    let clk_t_level = delay_t_level + m2_pitch;

    // first island, gaps c0 to c7: NAND, P driver, PB driver, first inverter
    let c0 = r.act_b / 2 + edge;
    let g_nand_clk_t = c0 + short;
    let c1 = g_nand_clk_t + short;
    let g_nand_delay_t = c1 + short;
    let c2 = g_nand_delay_t + short;
    let g_p_left = c2 + short;
    let c3 = g_p_left + short;
    let g_p_right = c3 + short;
    let c4 = g_p_right + short;
    let g_pb_left = c4 + short;
    let c5 = g_pb_left + short;
    let g_pb_right = c5 + short;
    let c6 = g_pb_right + short;

    // The nets of the channel turn onto Metal2 right of PB's drains: pb_n and clk_t at one x,
    // delay_t a Metal2 pitch on. The first inverter's gate contact keeps M1.b from pb_n's via pad.
    let pb_n_drop = (c5 + r.m2_a / 2 + r.m2_b + m2_half).max(c5 + r.via1_pitch_between_nets());
    let clk_t_drop = pb_n_drop;
    let delay_t_drop = clk_t_drop + r.m2_a / 2 + r.m2_b + m2_half;
    let first_contact_x = pb_n_drop + via_long + r.m1_b + r.cnt_a / 2;
    let c7 = (delay_t_drop + via_short + r.m1_b + m1 / 2).max(first_contact_x + r.cnt_a / 2 + r.m1_b + m1 / 2);
    let g_first = c7 - short;

    // The transmission gates stand a diffusion break on. Between them a VDD wire keeps M1.b
    // from clk_t's via pad and a VSS wire from the VDD wire and from delay_t's strap. The NMOS
    // halves' bar stands Cnt.e over their Activ, CLK's gate contact Gat.b over it and the PMOS
    // halves' bar Gat.b over that.
    let clk_gap = c7 + r.break_pitch();
    let g_clk = clk_gap + short;
    let clk_t_gap = g_clk + short;
    let vdd_tie = clk_t_gap + via_short + r.m1_b + m1 / 2;
    let vss_tie = vdd_tie + m1 + r.m1_b;
    let delay_t_gap = vss_tie + m1 + r.m1_b;
    let g_delay_b = delay_t_gap + short;
    let tie_n_y = transmission_n.1 + r.cnt_e + r.cnt_a / 2;
    let clk_contact_y = tie_n_y + r.gat_a / 2 + r.gat_b + poly_pad / 2;
    let tie_p_y = clk_contact_y + poly_pad / 2 + r.gat_b + r.gat_a / 2;

    // last island, gaps c8 to c16: third and fourth inverters, NOR, second inverter
    let c8 = g_delay_b + short;
    // The third gate's contact keeps its pad M1.b from the c8 strap, and the fourth inverter
    // keeps Gat.b from its poly pad. The second gate's contact keeps the Via1 pitch and M1.b
    // from the NOR's clk_b pad. Longer chain stages move the gates and not the contacts.
    let stacked_half = pad_length(r, 2 * via_short) / 2;
    let g_third = c8 + slow;
    let third_contact = c8 + m1 / 2 + r.m1_b + via_short;
    let c9 = (g_third + slow).max(third_contact + poly_pad / 2 + r.gat_b + r.gat_a / 2 - short);
    let g_fourth_left = c9 + short;
    let c10 = g_fourth_left + short;
    let g_fourth_right = c10 + short;
    let c11 = g_fourth_right + short;
    let g_nor_clk_left = c11 + short;
    let c12 = g_nor_clk_left + short;
    let g_nor_delay_left = c12 + short;
    let c13 = g_nor_delay_left + short;
    let g_nor_delay_right = c13 + short;
    let c14 = g_nor_delay_right + short;
    let g_nor_clk_right = c14 + short;
    let c15 = g_nor_clk_right + short;
    let second_reach = (stacked_half + r.m1_b + via_short).max(r.via1_pitch_between_nets());
    let g_second = (c15 + slow).max(g_nor_clk_right + second_reach + m1 / 2 + r.m1_b + via_short - slow);
    let c16 = g_second + slow;

    // The slice is as many whole sites as the last island needs, so a change of the chain
    // length moves its right edge by whole sites.
    let sites = (c16 + edge + r.act_b / 2 + t.site_width - 1) / t.site_width;
    let mut cell = frame(NAME, sites, t, r);

    // spine fit
    let (p_pad_left, p_pad_right) = (p_spine.min(c3) - via_short, p_spine.max(c3) + via_short);
    if (c3 - p_spine).abs() > via_short + m1 / 2 || p_pad_left < c2 + m1 / 2 + r.m1_b || p_pad_right > c4 - m1 / 2 - r.m1_b {
        return Err(aglet_geom::Error(format!("{NAME}: the P spine at {p_spine} nm is not over the P drains at {c3} nm")));
    }
    let p_n_turn = pb_spine - t.spine_width / 2 - r.m2_b - m2_half;
    if p_n_turn < (c0 + r.m2_a / 2 + r.m2_b + m2_half).max(c0 + m1 / 2 + r.m1_b + via_short) {
        return Err(aglet_geom::Error(format!("{NAME}: the PB spine at {pb_spine} nm leaves no Metal2 room for p_n beside the NAND")));
    }
    if clk_spine + t.spine_width / 2 + r.m2_b > c5 - r.m2_a / 2 {
        return Err(aglet_geom::Error(format!("{NAME}: the CLK spine at {clk_spine} nm comes within M2.b of the PB column at {c5} nm")));
    }

    // gate columns
    let col = |x: Nm, length: Nm, n: (Nm, Nm), p: (Nm, Nm)| Column { x, length, n, p };
    let left_island = [
        col(g_nand_clk_t, r.gat_a, nand_n, nand_p),
        col(g_nand_delay_t, r.gat_a, nand_n, nand_p),
        col(g_p_left, r.gat_a, p_driver_n, p_driver_p),
        col(g_p_right, r.gat_a, p_driver_n, p_driver_p),
        col(g_pb_left, r.gat_a, pb_driver_n, pb_driver_p),
        col(g_pb_right, r.gat_a, pb_driver_n, pb_driver_p),
        col(g_first, r.gat_a, first_n, first_p),
    ];
    let clk_island = [col(g_clk, r.gat_a, transmission_n, transmission_p)];
    let right_island = [
        col(g_delay_b, r.gat_a, transmission_n, transmission_p),
        col(g_third, chain, chain_n, chain_p),
        col(g_fourth_left, r.gat_a, fourth_n, fourth_p),
        col(g_fourth_right, r.gat_a, fourth_n, fourth_p),
        col(g_nor_clk_left, r.gat_a, nor_n, nor_p),
        col(g_nor_delay_left, r.gat_a, nor_n, nor_p),
        col(g_nor_delay_right, r.gat_a, nor_n, nor_p),
        col(g_nor_clk_right, r.gat_a, nor_n, nor_p),
        col(g_second, chain, chain_n, chain_p),
    ];

    // pads that the contact rows keep clear of
    let any_low = 0;
    let any_high = height;
    let n_under = |track: Nm| track - m1 / 2 - r.m1_b - r.m1_c1 - r.cnt_a / 2;
    let left_n_high = n_under(pb_track);
    let left_p_low = clk_t_track + m1 / 2 + r.m1_b + via_long;
    let third_contact_y = delay_1_level.min(fourth_p.0 - r.cnt_e - r.cnt_a / 2);
    let nor_contact_y = clk_b_level.min(nor_p.0 - r.cnt_e - r.cnt_a / 2);
    let second_contact = c16 - m1 / 2 - r.m1_b - via_short;
    let clk_left_contact = g_nor_clk_left;
    let clk_right_contact = g_nor_clk_right;
    let third_pad = Rect::new(third_contact - via_short, delay_1_level + via_long - 2 * stacked_half, third_contact + via_short, delay_1_level + via_long);
    let nor_pad = |x: Nm| Rect::new(x - stacked_half, clk_b_level - via_short, x + stacked_half, clk_b_level + via_short);
    let second_pad = Rect::new(second_contact - via_short, clk_b_level + via_short - 2 * stacked_half, second_contact + via_short, clk_b_level + via_short);
    let clk_t_drop_pad = Rect::new(clk_t_drop - via_long, clk_t_track - via_short, clk_t_drop + via_long, clk_t_track + via_short);
    let delay_t_drop_pad = Rect::new(delay_t_drop - via_short, delay_t_track - via_long, delay_t_drop + via_short, delay_t_track + via_long);

    // Lowest PMOS contact centre of a gap beside a pad in the channel, first metal space clear of the pad.
    let p_floor_beside = |pad: Rect, gap: Nm| {
        let dx = (gap - m1 / 2 - pad.x1).max(pad.x0 - gap - m1 / 2);
        if dx >= r.m1_b {
            return any_low;
        }
        let dy = ((r.m1_b * r.m1_b - dx.max(0) * dx.max(0)) as f64).sqrt().ceil() as Nm;
        pad.y1 + aglet_geom::grid::snap_up(dy) + r.m1_c1 + r.cnt_a / 2
    };

    struct Gap {
        x: Nm,
        n: Option<(Nm, Nm)>,
        p: Option<(Nm, Nm)>,
    }
    let mut gaps: Vec<Gap> = Vec::new();

    // gap, NMOS bands either side, PMOS bands either side, highest NMOS and lowest PMOS contact centre
    let c6_p_low = left_p_low.max(p_floor_beside(clk_t_drop_pad, c6)).max(p_floor_beside(delay_t_drop_pad, c6));
    let gate_bands = (Some((transmission_n, transmission_n)), Some((transmission_p, transmission_p)));
    let spec: Vec<(Nm, Option<((Nm, Nm), (Nm, Nm))>, Option<((Nm, Nm), (Nm, Nm))>, Nm, Nm)> = vec![
        (c0, Some((nand_n, nand_n)), Some((nand_p, nand_p)), left_n_high, left_p_low),
        (c1, None, Some((nand_p, nand_p)), left_n_high, left_p_low),
        (c2, Some((nand_n, p_driver_n)), Some((nand_p, p_driver_p)), left_n_high, left_p_low),
        (c3, Some((p_driver_n, p_driver_n)), Some((p_driver_p, p_driver_p)), left_n_high, left_p_low),
        (c4, Some((p_driver_n, pb_driver_n)), Some((p_driver_p, pb_driver_p)), left_n_high, left_p_low),
        (c5, Some((pb_driver_n, pb_driver_n)), Some((pb_driver_p, pb_driver_p)), left_n_high, left_p_low),
        (c6, Some((pb_driver_n, first_n)), Some((pb_driver_p, first_p)), n_under(clk_track), c6_p_low),
        (c7, Some((first_n, first_n)), Some((first_p, first_p)), any_high, any_low),
        (clk_gap, gate_bands.0, gate_bands.1, any_high, any_low),
        (clk_t_gap, gate_bands.0, gate_bands.1, any_high, any_low),
        (delay_t_gap, gate_bands.0, gate_bands.1, any_high, any_low),
        (c8, Some((transmission_n, chain_n)), Some((transmission_p, chain_p)), any_high, any_low),
        (c9, Some((chain_n, fourth_n)), Some((chain_p, fourth_p)), any_high, p_floor_beside(third_pad, c9)),
        (c10, Some((fourth_n, fourth_n)), Some((fourth_p, fourth_p)), any_high, any_low),
        (c11, Some((fourth_n, nor_n)), Some((fourth_p, nor_p)), any_high, p_floor_beside(nor_pad(clk_left_contact), c11)),
        (c12, Some((nor_n, nor_n)), None, any_high, any_low),
        (c13, Some((nor_n, nor_n)), Some((nor_p, nor_p)), any_high, any_low),
        (c14, Some((nor_n, nor_n)), None, any_high, any_low),
        (c15, Some((nor_n, chain_n)), Some((nor_p, chain_p)), any_high, p_floor_beside(nor_pad(clk_right_contact), c15).max(p_floor_beside(second_pad, c15))),
        (c16, Some((chain_n, chain_n)), Some((chain_p, chain_p)), any_high, any_low),
    ];
    for (x, n, p, n_high, p_low) in spec {
        let n = match n {
            Some((a, b)) => Some(
                contact_rows(r, a, b, any_low, n_high).ok_or_else(|| aglet_geom::Error(format!("{NAME}: the NMOS gap at {x} nm has no room for a contact")))?,
            ),
            None => None,
        };
        let p = match p {
            Some((a, b)) => Some(
                contact_rows(r, a, b, p_low, any_high).ok_or_else(|| aglet_geom::Error(format!("{NAME}: the PMOS gap at {x} nm has no room for a contact")))?,
            ),
            None => None,
        };
        gaps.push(Gap { x, n, p });
    }
    let at = |x: Nm| gaps.iter().find(|g| g.x == x).map(|g| (g.n, g.p)).expect("a diffusion gap");
    let n_of = |x: Nm| at(x).0.expect("NMOS contacts");
    let p_of = |x: Nm| at(x).1.expect("PMOS contacts");

    // diffusion islands and contacts
    let nand_delay_t_contact = g_nand_delay_t + r.gat_a / 2 + r.gat_d - r.cnt_e - r.cnt_a / 2;
    let nand_clk_t_contact = nand_delay_t_contact - poly_pad - r.gat_b;
    let left_clips = [(5, 0, 1, first_contact_x - r.cnt_a / 2 - r.cnt_e)];
    island(&mut cell, r, c0, &left_island, c7, &left_clips);
    island(&mut cell, r, clk_gap, &clk_island, clk_t_gap, &[]);
    island(&mut cell, r, delay_t_gap, &right_island, c16, &[]);
    for g in &gaps {
        if let Some(n) = g.n {
            diffusion_contacts(&mut cell, r, g.x, n.0, n.1);
        }
        if let Some(p) = g.p {
            diffusion_contacts(&mut cell, r, g.x, p.0, p.1);
        }
    }

    // gates, the transmission gates' split at the channel
    let endcap = r.gat_c;
    for c in left_island.iter().chain(right_island[1..].iter()) {
        let half = c.length / 2;
        cell.draw("GatPoly", Rect::new(c.x - half, c.n.0 - endcap, c.x - half + c.length, c.p.1 + endcap));
    }
    for x in [g_clk, g_delay_b] {
        vwire(&mut cell, "GatPoly", x, transmission_n.0 - endcap, tie_n_y + r.gat_a / 2, r.gat_a);
        vwire(&mut cell, "GatPoly", x, tie_p_y - r.gat_a / 2, transmission_p.1 + endcap, r.gat_a);
    }

    // rails to the sources
    for x in [c2, c4, c6, c9, c11, c13, c15] {
        vwire(&mut cell, "Metal1", x, 0, n_of(x).1, m1);
    }
    for x in [c0, c2, c4, c6, c9, c11, c15] {
        vwire(&mut cell, "Metal1", x, p_of(x).0, height, m1);
    }

    // straps joining NMOS and PMOS drains: clk_b, CLK, clk_t, delay_t, delay_b, delay, delay_1
    for x in [c7, clk_gap, clk_t_gap, delay_t_gap, c8, c10, c16] {
        vwire(&mut cell, "Metal1", x, n_of(x).0, p_of(x).1, m1);
    }

    // transmission gates: NMOS halves on a bar to the VDD wire, PMOS halves on a bar to the VSS wire
    hwire(&mut cell, "GatPoly", g_clk - r.gat_a / 2, g_delay_b + r.gat_a / 2, tie_n_y, r.gat_a);
    hwire(&mut cell, "GatPoly", g_clk - r.gat_a / 2, g_delay_b + r.gat_a / 2, tie_p_y, r.gat_a);
    poly_contact_at(&mut cell, r, vdd_tie, tie_n_y, false);
    vwire(&mut cell, "Metal1", vdd_tie, tie_n_y, height, m1);
    poly_contact_at(&mut cell, r, vss_tie, tie_p_y, false);
    vwire(&mut cell, "Metal1", vss_tie, 0, tie_p_y, m1);

    // p_n: NMOS drain on Metal2 up the cell's edge and over to the PMOS drain, down onto its track to the P driver's gates
    let c0_n = n_of(c0);
    let c0_pad = pad_length(r, 2 * via_short) / 2;
    via1_oriented(&mut cell, r, c0, c0_n.0, false, false);
    cell.draw("Metal1", Rect::new(c0 - via_short, c0_n.0 - via_long, c0 + via_short, c0_n.0 - via_long + 2 * c0_pad));
    via1_oriented(&mut cell, r, c0, clk_track, true, false);
    let c1_p = p_of(c1);
    vwire(&mut cell, "Metal2", c0, c0_n.0, c1_p.0 + r.m2_a / 2, r.m2_a);
    hwire(&mut cell, "Metal2", c0 - r.m2_a / 2, p_n_turn, c1_p.0, r.m2_a);
    via1_oriented(&mut cell, r, p_n_turn, c1_p.0, false, false);
    cell.draw("Metal1", Rect::new(p_n_turn - via_short, c1_p.0 - via_long, (c1 + m1 / 2).max(p_n_turn + via_short), c1_p.0 - via_long + 2 * stacked_half));
    hwire(&mut cell, "Metal1", c0 - via_long, c3 + m1 / 2, clk_track, m1);
    vwire(&mut cell, "Metal1", c3, clk_track, p_n_y, m1);
    cell.draw("GatPoly", Rect::new(g_p_left - r.gat_a / 2, p_n_y - poly_pad / 2, g_p_right + r.gat_a / 2, p_n_y + poly_pad / 2));
    poly_contact_at(&mut cell, r, c3, p_n_y, false);

    // CLK: from the spine along its track to the first inverter's gate contact, on poly under clk_b's strap to its transmission gate
    via1_oriented(&mut cell, r, clk_spine, clk_track, true, false);
    hwire(&mut cell, "Metal1", clk_spine, first_contact_x + r.cnt_a / 2, clk_track, m1);
    stub(&mut cell, r, g_first, first_contact_x, first_contact_y);
    poly_contact_at(&mut cell, r, first_contact_x, first_contact_y, false);
    hwire(&mut cell, "GatPoly", g_first, clk_gap, clk_contact_y, r.gat_a);
    poly_contact_at(&mut cell, r, clk_gap, clk_contact_y, false);

    // clk_t: NAND gate contact up to its track, onto Metal2 right of PB, over to its transmission gate
    stub(&mut cell, r, g_nand_clk_t, nand_clk_t_contact, nand_contact_y);
    poly_contact_at(&mut cell, r, nand_clk_t_contact, nand_contact_y, false);
    vwire(&mut cell, "Metal1", nand_clk_t_contact, nand_contact_y, clk_t_track, m1);
    hwire(&mut cell, "Metal1", nand_clk_t_contact - m1 / 2, clk_t_drop + via_long, clk_t_track, m1);
    via1_oriented(&mut cell, r, clk_t_drop, clk_t_track, true, false);
    vwire(&mut cell, "Metal2", clk_t_drop, clk_t_track, clk_t_level, r.m2_a);
    hwire(&mut cell, "Metal2", clk_t_drop - r.m2_a / 2, clk_t_gap, clk_t_level, r.m2_a);
    via1_oriented(&mut cell, r, clk_t_gap, clk_t_level, false, true);

    // delay_t: NAND gate contact Cnt.e clear of the P driver's PMOS, along its track, onto Metal2 over to its transmission gate
    stub(&mut cell, r, g_nand_delay_t, nand_delay_t_contact, nand_contact_y);
    poly_contact_at(&mut cell, r, nand_delay_t_contact, nand_contact_y, true);
    hwire(&mut cell, "Metal1", nand_delay_t_contact, delay_t_drop + via_short, delay_t_track, m1);
    via1_oriented(&mut cell, r, delay_t_drop, delay_t_track, false, false);
    vwire(&mut cell, "Metal2", delay_t_drop, delay_t_track, delay_t_level, r.m2_a);
    hwire(&mut cell, "Metal2", delay_t_drop - r.m2_a / 2, delay_t_gap, delay_t_level, r.m2_a);
    via1_oriented(&mut cell, r, delay_t_gap, delay_t_level, false, true);

    // P: both drains onto the spine, with pads that meet the Metal1 area rule
    let p_drain_n = n_of(c3);
    let p_drain_p = p_of(c3);
    let p_pad_low = t.rail_width / 2 + r.m1_b;
    via1_oriented(&mut cell, r, p_spine, p_drain_n.0, false, false);
    cell.draw("Metal1", Rect::new(p_pad_left, p_pad_low, p_pad_right, p_drain_n.1 + r.cnt_a / 2 + r.m1_c1));
    let p_upper = (p_drain_p.0 + p_drain_p.1) / 2;
    via1_oriented(&mut cell, r, p_spine, p_upper, false, false);
    cell.draw("Metal1", Rect::new(p_pad_left, p_upper - via_long, p_pad_right, p_upper + via_long));

    // PB: NMOS drain up to its track, PMOS drain down on Metal2, the track along to the spine
    let pb_drain_p = p_of(c5);
    let pb_upper = (pb_drain_p.0 + pb_drain_p.1) / 2;
    vwire(&mut cell, "Metal1", c5, n_of(c5).0, pb_track, m1);
    via1_oriented(&mut cell, r, c5, pb_track, true, false);
    via1_oriented(&mut cell, r, c5, pb_upper, false, false);
    cell.draw("Metal1", Rect::new(c5 - via_short, pb_upper - via_long, c5 + via_short, pb_upper - via_long + 2 * stacked_half));
    vwire(&mut cell, "Metal2", c5, pb_track, pb_upper, r.m2_a);
    hwire(&mut cell, "Metal1", pb_spine, c5, pb_track, m1);
    via1_oriented(&mut cell, r, pb_spine, pb_track, true, false);

    // pb_n into the PB driver: both gates on a poly bar contacted between them, first metal along to its drop
    cell.draw("GatPoly", Rect::new(g_pb_left - r.gat_a / 2, pb_n_y - poly_pad / 2, g_pb_right + r.gat_a / 2, pb_n_y + poly_pad / 2));
    poly_contact_at(&mut cell, r, c5, pb_n_y, true);
    hwire(&mut cell, "Metal1", c5, pb_n_drop + via_long, pb_n_y, m1);
    via1_oriented(&mut cell, r, pb_n_drop, pb_n_y, true, false);
    vwire(&mut cell, "Metal2", pb_n_drop, pb_n_level - r.m2_a / 2, pb_n_y, r.m2_a);
    hwire(&mut cell, "Metal2", pb_n_drop - r.m2_a / 2, c12, pb_n_level, r.m2_a);

    // clk_b: from the first inverter's strap on Metal2 to the NOR's and the second inverter's gates
    let clk_b_turn = delay_t_drop + m2_half + r.m2_b + m2_long;
    via1_oriented(&mut cell, r, clk_b_turn, clk_b_level, false, true);
    cell.draw("Metal1", Rect::new(c7 - m1 / 2, clk_b_level - via_long, clk_b_turn + via_short, clk_b_level + via_long));
    hwire(&mut cell, "Metal2", clk_b_turn, second_contact, clk_b_level, r.m2_a);
    for x in [clk_left_contact, clk_right_contact] {
        poly_contact_at(&mut cell, r, x, nor_contact_y, true);
        via1_oriented(&mut cell, r, x, clk_b_level, true, true);
        cell.draw("Metal1", nor_pad(x));
    }
    stub(&mut cell, r, g_second, second_contact, nor_contact_y);
    poly_contact_at(&mut cell, r, second_contact, nor_contact_y, false);
    via1_oriented(&mut cell, r, second_contact, clk_b_level, false, true);
    cell.draw("Metal1", second_pad);

    // delay_b into the fourth inverter: fingers joined by poly under the delay strap, contact left of it
    let fourth_contact = c10 - m1 / 2 - r.m1_b - r.cnt_a / 2;
    cell.draw("GatPoly", Rect::new(fourth_contact, clk_track - r.gat_a / 2, g_fourth_right + r.gat_a / 2, clk_track - r.gat_a / 2 + r.gat_a));
    poly_contact_at(&mut cell, r, fourth_contact, clk_track, false);
    hwire(&mut cell, "Metal1", c8, fourth_contact, clk_track, m1);

    // delay_1: second inverter's strap on Metal2 back to the third inverter's gate
    stub(&mut cell, r, g_third, third_contact, third_contact_y);
    poly_contact_at(&mut cell, r, third_contact, third_contact_y, false);
    via1_oriented(&mut cell, r, third_contact, delay_1_level, false, true);
    cell.draw("Metal1", third_pad);
    hwire(&mut cell, "Metal2", third_contact, c16, delay_1_level, r.m2_a);
    via1_oriented(&mut cell, r, c16, delay_1_level, true, true);

    // NOR: pb_n joins its NMOS drains and PMOS drain on the level of its Metal2
    for x in [c12, c14] {
        vwire(&mut cell, "Metal1", x, n_of(x).0, pb_n_level + m1 / 2, m1);
    }
    vwire(&mut cell, "Metal1", c13, pb_n_level, p_of(c13).1, m1);
    hwire(&mut cell, "Metal1", c12 - m1 / 2, c14 + m1 / 2, pb_n_level, m1);
    via1_oriented(&mut cell, r, c12, pb_n_level, true, true);

    // NOR: delay on a poly bar under the pb_n level, contacted at the VSS gap, fed on Metal2 from the fourth inverter
    cell.draw("GatPoly", Rect::new(g_nor_delay_left - r.gat_a / 2, delay_level - poly_pad / 2, g_nor_delay_right + r.gat_a / 2, delay_level + poly_pad / 2));
    contact_via(&mut cell, r, c13, delay_level, nor_pad(c13).shift(0, delay_level - clk_b_level), true);
    let delay_turn = c10 + via_short - m1 / 2;
    via1_oriented(&mut cell, r, delay_turn, delay_level, false, true);
    cell.draw("Metal1", Rect::new(c10 - m1 / 2, delay_level - via_long, delay_turn + via_short, delay_level + via_long));
    hwire(&mut cell, "Metal2", delay_turn, c13, delay_level, r.m2_a);

    // spines
    spine(&mut cell, t, r, "CLK", Direction::Input, PinUse::Clock);
    spine(&mut cell, t, r, "P", Direction::Output, PinUse::Clock);
    spine(&mut cell, t, r, "PB", Direction::Output, PinUse::Clock);
    rails(&mut cell, t);
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::committed_inputs;

    #[test]
    fn p_spine_off_its_drains_is_refused() {
        let (mut t, r) = committed_inputs();
        t.spines.insert("P".into(), t.spine("P") - um(0.03));
        let error = draw(&t, &r).unwrap_err().to_string();
        assert!(error.contains("P spine"), "{error}");
    }

    #[test]
    fn pb_spine_without_room_for_p_n_is_refused() {
        let (mut t, r) = committed_inputs();
        t.spines.insert("PB".into(), t.spine("PB") - um(0.10));
        let error = draw(&t, &r).unwrap_err().to_string();
        assert!(error.contains("PB spine"), "{error}");
    }

    #[test]
    fn clk_spine_over_the_pb_column_is_refused() {
        let (mut t, r) = committed_inputs();
        t.spines.insert("CLK".into(), t.spine("CLK") + um(0.20));
        let error = draw(&t, &r).unwrap_err().to_string();
        assert!(error.contains("CLK spine"), "{error}");
    }

    #[test]
    fn metal2_levels_stand_one_pitch_apart() {
        let (t, r) = committed_inputs();
        let cell = draw(&t, &r).unwrap();
        let right_of_clk = t.spine("CLK") + t.spine_width / 2;
        let mut levels: Vec<Nm> =
            cell.rects("Metal2").filter(|rect| rect.x0 > right_of_clk && rect.height() == r.m2_a && rect.width() > r.m2_a).map(|rect| rect.cy()).collect();
        levels.sort();
        levels.dedup();
        assert_eq!(levels.len(), 6, "delay, pb_n, clk_b, delay_1, delay_t and clk_t: {levels:?}");
        for pair in levels.windows(2) {
            assert_eq!(pair[1] - pair[0], r.m2_a + r.m2_b, "{levels:?}");
        }
    }

    #[test]
    fn channel_tracks_keep_m1_b_from_the_pads_below() {
        let (t, r) = committed_inputs();
        let cell = draw(&t, &r).unwrap();
        let (_, via_short) = r.via1_m1_half();
        let least = r.m1_a / 2 + r.m1_b + via_short;
        let mut tracks: Vec<Nm> = cell
            .rects("Metal1")
            .filter(|rect| rect.x0 < t.spine("CLK") && rect.height() == r.m1_a && rect.width() > r.cnt_a + 2 * r.m1_c1)
            .map(|rect| rect.cy())
            .collect();
        tracks.sort();
        tracks.dedup();
        assert_eq!(tracks.len(), 4, "PB, p_n, delay_t and clk_t: {tracks:?}");
        let bottom_row_top = t.psd_rail_half + r.psd_j + r.cnt_c + r.cnt_a + r.m1_c1;
        assert_eq!(tracks[0], bottom_row_top + r.m1_b + via_short, "PB over the one NMOS contact row");
        assert_eq!(tracks[1] - tracks[0], least, "p_n over PB's via pads");
        assert_eq!(tracks[2] - tracks[1], 2 * least, "delay_t over pb_n's via pad, which stands over p_n and CLK");
        assert_eq!(tracks[3] - tracks[2], least, "clk_t's via pad over delay_t");
    }

    #[test]
    fn chain_stages_have_the_chain_length() {
        let (t, r) = committed_inputs();
        let tall = t.psd_top - t.psd_rail_half;
        let cell = draw(&t, &r).unwrap();
        let gates: Vec<&Rect> = cell.rects("GatPoly").filter(|rect| rect.height() > tall / 2).collect();
        assert_eq!(gates.len(), 15, "one gate column per NMOS and PMOS pair");
        assert!(gates.iter().all(|rect| rect.width() == um(CHAIN_LENGTH) || rect.width() == r.gat_a));

        // a longer chain shows which two columns take the chain length
        let longer = draw_with_chain(&t, &r, um(0.15)).unwrap();
        let gates: Vec<&Rect> = longer.rects("GatPoly").filter(|rect| rect.height() > tall / 2).collect();
        assert_eq!(gates.iter().filter(|rect| rect.width() == um(0.15)).count(), 2);
    }

    #[test]
    fn transmission_gates_are_split_at_the_channel() {
        let (t, r) = committed_inputs();
        let cell = draw(&t, &r).unwrap();
        let middle = t.height / 2;
        let tall = t.psd_top - t.psd_rail_half;
        let least = um(TRANSMISSION_N).min(um(TRANSMISSION_P)) + 2 * r.gat_c;
        let halves: Vec<&Rect> = cell.rects("GatPoly").filter(|rect| rect.width() == r.gat_a && rect.height() >= least && rect.height() < tall / 2).collect();
        println!("gate halves: {halves:?}");
        assert_eq!(halves.iter().filter(|rect| rect.y1 < middle).count(), 2, "NMOS halves");
        assert_eq!(halves.iter().filter(|rect| rect.y0 > middle).count(), 2, "PMOS halves");
        let ties: Vec<&Rect> =
            cell.rects("Metal1").filter(|rect| rect.width() == r.m1_a && (rect.y0 == 0 || rect.y1 == t.height) && rect.height() > middle / 2).collect();
        println!("tie wires: {ties:?}");
        assert!(ties.iter().any(|rect| rect.y1 == t.height && rect.y0 < middle), "a VDD wire into the channel");
        assert!(ties.iter().any(|rect| rect.y0 == 0 && rect.y1 > middle), "a VSS wire into the channel");
    }

    #[test]
    fn chain_lengths_from_the_gate_width_up_draw() {
        let (t, r) = committed_inputs();
        let mut widths = Vec::new();
        for length in [0.13, 0.15, 0.18, 0.25, 0.35, 0.5] {
            println!("chain length {length} um");
            let cell = draw_with_chain(&t, &r, um(length)).unwrap();
            cell.check_grid().unwrap();
            crate::slice::check_edge_gap(&cell, &t, &r).unwrap();
            crate::slice::check_via1_space(&cell, &r).unwrap();
            assert_eq!(cell.width % t.site_width, 0, "{length}");
            widths.push(cell.width);
        }
        assert!(widths.windows(2).all(|pair| pair[0] <= pair[1]), "{widths:?}");
    }

    #[test]
    fn width_is_the_least_whole_sites_over_the_islands() {
        let (t, r) = committed_inputs();
        let cell = draw(&t, &r).unwrap();
        assert_eq!(cell.width, 23 * t.site_width);
        let right = cell.rects("Activ").filter(|rect| rect.y0 > t.psd_rail_half && rect.y1 < t.psd_top).map(|rect| rect.x1).max().unwrap();
        assert!(right + r.act_b / 2 <= cell.width, "Act.b halves at the right edge");
        assert!(right + r.act_b / 2 > cell.width - t.site_width, "a whole site to spare");
    }
}
