//! aglet_pulse_chain: delay chain row of the stacked pulse generator

use crate::kit::{diffusion_contacts, hwire, pad_length, poly_contact, poly_contact_vertical, via1_oriented, vwire, Rules};
use crate::slice::{frame, rails, spine_pin, Reach};
use crate::template::Template;
use aglet_geom::{um, Cell, Direction, Error, Nm, PinUse, Rect, Result};

pub const NAME: &str = "aglet_pulse_chain";

/// Widest row of the stack in sites, that of the pulsed latch.
pub const MAX_SITES: Nm = 9;

/// Gate length of the two chain stages (um).
pub const CHAIN_LENGTH: f64 = 0.13;

// device widths (um), as cells/aglet_pulse_chain.spice; the clock inverter and the chain end have two fingers
const CLOCK_N: f64 = 0.6;
const CLOCK_P: f64 = 0.85;
const CHAIN_N: f64 = 0.5;
const CHAIN_P: f64 = 0.8;
const END_N: f64 = 0.6;
const END_P: f64 = 1.0;

// Stick diagram, left to right, gate columns in brackets; dl1 is delay_1. The clock inverter and
// the chain end share one island, and the two chain stages share the second:
//
//   gap     c0        c1         c2        c3       c4   |  c5         c6          c7
//   PMOS    VDD [CLK] CLKB [CLK] VDD [DLB] DL [DLB] VDD  |  DLB [dl1] VDD [CLKB] dl1
//   NMOS    VSS [CLK] CLKB [CLK] VSS [DLB] DL [DLB] VSS  |  DLB [dl1] VSS [CLKB] dl1
//
// c5 sits under the Q spine, which joins the DLB drains, and the DL drains at c3 join on Metal2,
// which turns onto the PB spine over the PMOS row. With neither gap strapped on first metal, three
// channel tracks pass over both:
//
//   high     dl1 from its strap at c7 to the second stage's gate
//   middle   CLKB from the D spine through its strap at c1 to the first stage's gate
//   low      CLK from its spine to the clock inverter's gates, joined by poly under the CLKB strap;
//            DLB from the Q spine to the chain end's gates, on a poly bar from right of the CLK via

/// Device widths and the chain stages' gate length, in um.
#[derive(Debug, Clone, Copy)]
struct Sizes {
    clock_n: f64,
    clock_p: f64,
    chain_n: f64,
    chain_p: f64,
    end_n: f64,
    end_p: f64,
    chain_length: f64,
}

const SIZES: Sizes = Sizes { clock_n: CLOCK_N, clock_p: CLOCK_P, chain_n: CHAIN_N, chain_p: CHAIN_P, end_n: END_N, end_p: END_P, chain_length: CHAIN_LENGTH };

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

/// Where a column's Activ ends towards a neighbour: under the neighbour's gate if its band lies
/// within the neighbour's, else Gat.d short of the neighbour's gate.
fn activ_end(r: &Rules, band: (Nm, Nm), neighbour: &Column, neighbour_band: (Nm, Nm), towards: Nm) -> Nm {
    if band.0 >= neighbour_band.0 && band.1 <= neighbour_band.1 {
        neighbour.x
    } else {
        neighbour.x - towards * (neighbour.length / 2 + r.gat_d)
    }
}

/// The Activ of an island from its first to its last diffusion gap, each column in its own bands.
fn island(cell: &mut Cell, r: &Rules, first: Nm, columns: &[Column], last: Nm) {
    let edge = r.contact_to_activ_edge();
    for (i, c) in columns.iter().enumerate() {
        for row in [0, 1] {
            let of = |other: &Column| if row == 0 { other.n } else { other.p };
            let band = of(c);
            let x0 = match i.checked_sub(1).map(|j| &columns[j]) {
                Some(left) => activ_end(r, band, left, of(left), -1),
                None => first - edge,
            };
            let x1 = match columns.get(i + 1) {
                Some(right) => activ_end(r, band, right, of(right), 1),
                None => last + edge,
            };
            cell.draw("Activ", Rect::new(x0, band.0, x1, band.1));
        }
    }
}

/// Contact rows of a gap: the common band of its neighbours, cut to [low, high] for the centres.
fn contact_rows(r: &Rules, a: (Nm, Nm), b: (Nm, Nm), low: Nm, high: Nm) -> Option<(Nm, Nm)> {
    r.contact_rows((a.0.max(b.0), a.1.min(b.1)), low, high)
}

pub fn draw(t: &Template, r: &Rules) -> Result<Cell> {
    draw_sized(t, r, &SIZES)
}

/// The row at the given device sizes.
fn draw_sized(t: &Template, r: &Rules, sizes: &Sizes) -> Result<Cell> {
    let height = t.height;
    let m1 = r.m1_a;
    let (via_long, via_short) = r.via1_m1_half();
    let edge = r.contact_to_activ_edge();
    let chain = um(sizes.chain_length);
    let short = contact_to_gate(r, r.gat_a);
    let slow = contact_to_gate(r, chain);
    let poly_pad = r.cnt_a + 2 * r.cnt_d;
    let capped = r.cnt_a / 2 + r.m1_c1;
    let area_pad = pad_length(r, 2 * via_short);

    // bands from the limits of the template and the rules
    let n_floor = t.psd_rail_half + r.psd_j;
    let p_ceiling = t.psd_top - r.psd_i;
    let bands = |n: f64, p: f64| ((n_floor, n_floor + um(n)), (p_ceiling - um(p), p_ceiling));
    let (clock_n, clock_p) = bands(sizes.clock_n, sizes.clock_p);
    let (end_n, end_p) = bands(sizes.end_n, sizes.end_p);
    let (chain_n, chain_p) = bands(sizes.chain_n, sizes.chain_p);

    // spines
    let d_spine = t.spine("D");
    let pb_spine = t.spine("PB");
    let clk_spine = t.spine("CLK");
    let q_spine = t.spine("Q");

    // gaps from the DLB drains under the Q spine, leftwards across the break and rightwards
    let c5 = q_spine;
    let c4 = c5 - r.break_pitch();
    let g_end_right = c4 - short;
    let c3 = g_end_right - short;
    let g_end_left = c3 - short;
    let c2 = g_end_left - short;
    let g_clock_right = c2 - short;
    let c1 = g_clock_right - short;
    let g_clock_left = c1 - short;
    let c0 = g_clock_left - short;
    let g_second = c5 + slow;
    let c6 = g_second + slow;
    let g_first = c6 + slow;
    let c7 = g_first + slow;

    // row fit
    if c0 - edge < r.act_b / 2 {
        return Err(Error(format!("{NAME}: the Q spine at {q_spine} nm puts the clock inverter's Activ within half of Act.b of the left edge")));
    }
    let sites = (c7 + edge + r.act_b / 2 + t.site_width - 1) / t.site_width;
    if sites > MAX_SITES {
        return Err(Error(format!("{NAME}: the chain stages end at {c7} nm and need {sites} sites, more than the {MAX_SITES} of the stack")));
    }
    if d_spine >= c1 {
        return Err(Error(format!("{NAME}: the D spine at {d_spine} nm is not left of the CLKB strap at {c1} nm")));
    }
    if pb_spine + t.spine_width / 2 + r.m2_b > c3 - r.m2_a / 2 {
        return Err(Error(format!("{NAME}: the PB spine at {pb_spine} nm comes within M2.b of the DL Metal2 over the gap at {c3} nm")));
    }
    if clk_spine - t.spine_width / 2 - r.m2_b < c3 + r.m2_a / 2 {
        return Err(Error(format!("{NAME}: the CLK spine at {clk_spine} nm comes within M2.b of the DL Metal2 over the gap at {c3} nm")));
    }
    let mut cell = frame(NAME, sites, t, r);

    // Channel tracks. The gate contacts on the low track stand Cnt.e over the tallest NMOS band,
    // with their Metal1 caps along y, so that the CLK contact keeps M1.b from the CLKB strap and
    // the DLB contact from the CLK via. The delay_1 contact on the high track keeps Gat.b from
    // the pad of the CLKB contact on the middle one.
    let n_top = clock_n.1.max(end_n.1).max(chain_n.1);
    let low = n_top + r.cnt_e + r.cnt_a / 2;
    let middle = low + capped + r.m1_b + m1 / 2;
    let high = middle + poly_pad + r.gat_b;
    if low + r.cnt_a / 2 + r.cnt_e > clock_p.0.min(end_p.0) || high + r.cnt_a / 2 + r.cnt_e > chain_p.0 {
        return Err(Error(format!("{NAME}: the channel tracks from {low} to {high} nm leave no Cnt.e under the PMOS bands")));
    }

    // gate contacts in the channel
    let clk_contact = c1 + m1 / 2 + r.m1_b + r.cnt_a / 2;
    let dlb_contact = clk_spine + via_long + r.m1_b + r.cnt_a / 2;
    let clkb_contact = c7 - m1 / 2 - r.m1_b - r.cnt_a / 2;
    if dlb_contact + poly_pad / 2 + r.gat_b > g_second - chain / 2 {
        return Err(Error(format!("{NAME}: the CLK spine at {clk_spine} nm puts the DLB gate contact within Gat.b of the second stage's gate")));
    }

    // gate columns
    let col = |x: Nm, length: Nm, n: (Nm, Nm), p: (Nm, Nm)| Column { x, length, n, p };
    let left_island = [
        col(g_clock_left, r.gat_a, clock_n, clock_p),
        col(g_clock_right, r.gat_a, clock_n, clock_p),
        col(g_end_left, r.gat_a, end_n, end_p),
        col(g_end_right, r.gat_a, end_n, end_p),
    ];
    let right_island = [col(g_second, chain, chain_n, chain_p), col(g_first, chain, chain_n, chain_p)];

    // contact rows: NMOS under the low track's contacts, PMOS over the middle track's wire and over the high track's
    let n_high = low - capped - r.m1_b - r.m1_c1 - r.cnt_a / 2;
    let left_p_low = middle + m1 / 2 + r.m1_b + r.m1_c1 + r.cnt_a / 2;
    let right_p_low = high + m1 / 2 + r.m1_b + r.m1_c1 + r.cnt_a / 2;
    let spec = [
        (c0, (clock_n, clock_n), (clock_p, clock_p), left_p_low),
        (c1, (clock_n, clock_n), (clock_p, clock_p), left_p_low),
        (c2, (clock_n, end_n), (clock_p, end_p), left_p_low),
        (c3, (end_n, end_n), (end_p, end_p), left_p_low),
        (c4, (end_n, end_n), (end_p, end_p), left_p_low),
        (c5, (chain_n, chain_n), (chain_p, chain_p), right_p_low),
        (c6, (chain_n, chain_n), (chain_p, chain_p), right_p_low),
        (c7, (chain_n, chain_n), (chain_p, chain_p), right_p_low),
    ];
    let mut gaps: Vec<(Nm, (Nm, Nm), (Nm, Nm))> = Vec::new();
    for (x, (n_a, n_b), (p_a, p_b), p_low) in spec {
        let n = contact_rows(r, n_a, n_b, 0, n_high).ok_or_else(|| Error(format!("{NAME}: the NMOS gap at {x} nm has no room for a contact")))?;
        let p = contact_rows(r, p_a, p_b, p_low, height).ok_or_else(|| Error(format!("{NAME}: the PMOS gap at {x} nm has no room for a contact")))?;
        gaps.push((x, n, p));
    }
    let at = |x: Nm| gaps.iter().find(|g| g.0 == x).map(|g| (g.1, g.2)).expect("a diffusion gap");
    let n_of = |x: Nm| at(x).0;
    let p_of = |x: Nm| at(x).1;

    // diffusion islands, contacts and gates
    island(&mut cell, r, c0, &left_island, c4);
    island(&mut cell, r, c5, &right_island, c7);
    for &(x, n, p) in &gaps {
        diffusion_contacts(&mut cell, r, x, n.0, n.1);
        diffusion_contacts(&mut cell, r, x, p.0, p.1);
    }
    for c in left_island.iter().chain(right_island.iter()) {
        let half = c.length / 2;
        cell.draw("GatPoly", Rect::new(c.x - half, c.n.0 - r.gat_c, c.x - half + c.length, c.p.1 + r.gat_c));
    }

    // rails to the sources
    for x in [c0, c2, c4, c6] {
        vwire(&mut cell, "Metal1", x, 0, n_of(x).1, m1);
        vwire(&mut cell, "Metal1", x, p_of(x).0, height, m1);
    }

    // straps joining NMOS and PMOS drains: CLKB, delay_1
    for x in [c1, c7] {
        vwire(&mut cell, "Metal1", x, n_of(x).0, p_of(x).1, m1);
    }

    // CLK: spine along the low track to the clock inverter's gates, joined by poly under the CLKB strap
    via1_oriented(&mut cell, r, clk_spine, low, true, false);
    hwire(&mut cell, "Metal1", clk_contact, clk_spine, low, m1);
    hwire(&mut cell, "GatPoly", g_clock_left - r.gat_a / 2, clk_contact, low, r.gat_a);
    poly_contact_vertical(&mut cell, r, clk_contact, low);

    // CLKB: strap along the middle track to the D spine and to the first stage's gate. The wire keeps the via pad's
    // height from the spine to the strap, because a thinner one leaves a Metal1 notch beside the pad.
    via1_oriented(&mut cell, r, d_spine, middle, true, false);
    hwire(&mut cell, "Metal1", d_spine, c1, middle, 2 * via_short);
    hwire(&mut cell, "Metal1", d_spine, clkb_contact, middle, m1);
    hwire(&mut cell, "GatPoly", clkb_contact, g_first, middle, r.gat_a);
    poly_contact_vertical(&mut cell, r, clkb_contact, middle);

    // DLB: NMOS drain up to the low track and PMOS drain onto the Q spine, the track back to the chain end's poly bar.
    // One Metal1 block covers the gate contact, the via and the top of the NMOS drain, because the gaps between
    // their pads would be Metal1 notches.
    let c5_n = n_of(c5);
    let c5_p = p_of(c5);
    let dlb_upper = (c5_p.0 + c5_p.1) / 2;
    vwire(&mut cell, "Metal1", c5, c5_n.0, low, m1);
    via1_oriented(&mut cell, r, c5, low, true, false);
    via1_oriented(&mut cell, r, c5, dlb_upper, false, false);
    cell.draw("Metal1", Rect::new(c5 - via_short, dlb_upper - area_pad / 2, c5 + via_short, dlb_upper + area_pad / 2));
    cell.draw("Metal1", Rect::new(dlb_contact - r.cnt_a / 2, low - capped, c5 + via_long, low + capped));
    hwire(&mut cell, "GatPoly", g_end_left - r.gat_a / 2, dlb_contact, low, r.gat_a);
    poly_contact_vertical(&mut cell, r, dlb_contact, low);

    // DL: both drains onto Metal2, which runs over the PMOS row to the PB spine
    let dl_lower = n_of(c3).0;
    let dl_upper = (p_of(c3).0 + p_of(c3).1) / 2;
    via1_oriented(&mut cell, r, c3, dl_lower, true, false);
    cell.draw("Metal1", Rect::new(c3 - area_pad / 2, dl_lower - via_short, c3 + area_pad / 2, dl_lower + via_short));
    via1_oriented(&mut cell, r, c3, dl_upper, false, false);
    vwire(&mut cell, "Metal2", c3, dl_lower, dl_upper, r.m2_a);
    hwire(&mut cell, "Metal2", pb_spine + t.spine_width / 2, c3 + r.m2_a / 2, dl_upper, r.m2_a);

    // delay_1: strap along the high track to the second stage's gate
    poly_contact(&mut cell, r, g_second, high);
    hwire(&mut cell, "Metal1", g_second, c7, high, m1);

    // spines, each output from its via up to the top edge's keep-out
    let via_metal2_half = r.v1_a / 2 + r.m2_c1;
    spine_pin(&mut cell, t, r, "CLK", "CLK", Direction::Input, PinUse::Clock, Reach::Full);
    spine_pin(&mut cell, t, r, "D", "CLKB", Direction::Output, PinUse::Clock, Reach::FromTop(middle - via_metal2_half));
    spine_pin(&mut cell, t, r, "Q", "DLB", Direction::Output, PinUse::Clock, Reach::FromTop(low - via_metal2_half));
    spine_pin(&mut cell, t, r, "PB", "DL", Direction::Output, PinUse::Clock, Reach::FromTop(dl_upper - r.m2_a / 2));
    rails(&mut cell, t);
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::committed_inputs;
    use crate::slice::metal2_edge_gap;

    /// Gate length, NMOS width and PMOS width of every full gate column, read from the drawn poly and Activ.
    fn drawn_devices(cell: &Cell, t: &Template) -> Vec<(Nm, Nm, Nm)> {
        let middle = t.height / 2;
        let tall = (t.psd_top - t.psd_rail_half) / 2;
        let activ: Vec<&Rect> = cell.rects("Activ").filter(|a| a.y0 > t.tap_half && a.y1 < t.height - t.tap_half).collect();
        let width_under = |gate: &Rect, nmos: bool| {
            let under: Vec<&&Rect> = activ.iter().filter(|a| a.x0 < gate.x1 && a.x1 > gate.x0 && (a.y1 < middle) == nmos).collect();
            under.iter().map(|a| a.y1).max().unwrap_or(0) - under.iter().map(|a| a.y0).min().unwrap_or(0)
        };
        let mut devices: Vec<(Nm, Nm, Nm)> =
            cell.rects("GatPoly").filter(|g| g.height() > tall).map(|g| (g.width(), width_under(g, true), width_under(g, false))).collect();
        devices.sort();
        devices
    }

    /// Gate length and width of each device of a schematic, NMOS and PMOS apart.
    fn schematic_devices(text: &str) -> std::result::Result<(Vec<(Nm, Nm)>, Vec<(Nm, Nm)>), String> {
        let (mut nmos, mut pmos) = (Vec::new(), Vec::new());
        for line in text.lines().filter(|l| l.starts_with('X')) {
            if line.split_whitespace().any(|f| f.starts_with("m=")) {
                return Err(format!("a multiplier instead of repeated instances: {line}"));
            }
            let value = |key: &str| {
                let field = line.split_whitespace().find_map(|f| f.strip_prefix(key)).ok_or(format!("no {key} in {line}"))?;
                field.strip_suffix('u').and_then(|v| v.parse::<f64>().ok()).map(um).ok_or(format!("garbled {key} in {line}"))
            };
            let device = (value("l=")?, value("w=")?);
            if line.contains("sg13_lv_nmos") {
                nmos.push(device);
            } else if line.contains("sg13_lv_pmos") {
                pmos.push(device);
            } else {
                return Err(format!("unknown device in {line}"));
            }
        }
        if nmos.is_empty() || pmos.is_empty() {
            return Err("no NMOS or no PMOS devices".into());
        }
        nmos.sort();
        pmos.sort();
        Ok((nmos, pmos))
    }

    #[test]
    fn row_is_nine_sites_with_act_b_halves_at_the_sides() {
        let (t, r) = committed_inputs();
        let cell = draw(&t, &r).unwrap();
        println!("width {} nm, {} sites", cell.width, cell.width / t.site_width);
        assert_eq!(cell.width, MAX_SITES * t.site_width);
        let activ: Vec<&Rect> = cell.rects("Activ").filter(|a| a.y0 > t.tap_half && a.y1 < t.height - t.tap_half).collect();
        assert!(activ.iter().all(|a| a.x0 >= r.act_b / 2 && a.x1 + r.act_b / 2 <= cell.width), "{activ:?}");
    }

    #[test]
    fn pins_lie_on_their_tracks_and_reach_the_next_row() {
        let (t, r) = committed_inputs();
        let cell = draw(&t, &r).unwrap();
        let gap = metal2_edge_gap(&t, &r);
        let names: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, ["CLK", "CLKB", "DLB", "DL", "VDD", "VSS"]);
        for (name, track, direction, full) in [
            ("CLK", "CLK", Direction::Input, true),
            ("CLKB", "D", Direction::Output, false),
            ("DLB", "Q", Direction::Output, false),
            ("DL", "PB", Direction::Output, false),
        ] {
            let pin = cell.pins.iter().find(|p| p.name == name).unwrap();
            assert_eq!(pin.shapes.len(), 1, "{name}");
            let (layer, rect) = &pin.shapes[0];
            println!("{name}: {layer} x {} to {}, y {} to {}", rect.x0, rect.x1, rect.y0, rect.y1);
            assert_eq!(layer, &t.spine_layer, "{name}");
            assert_eq!((rect.cx(), rect.width()), (t.spine(track), t.spine_width), "{name}");
            assert_eq!(pin.direction, direction, "{name}");
            assert_eq!(rect.y1, t.height - gap, "{name} reaches the top edge's keep-out");
            assert_eq!(rect.y0 == gap, full, "{name} reaches the bottom edge's keep-out only as a feed-through");
        }
        let p_track = t.spine("P");
        assert!(cell.pins.iter().flat_map(|p| &p.shapes).all(|(_, rect)| rect.cx() != p_track), "a pin on the P track");
    }

    #[test]
    fn metal2_keeps_the_keep_out_and_nothing_lies_above_it() {
        let (t, r) = committed_inputs();
        let cell = draw(&t, &r).unwrap();
        crate::slice::check_edge_gap(&cell, &t, &r).unwrap();
        crate::slice::check_via1_space(&cell, &r).unwrap();
        cell.check_grid().unwrap();
        let allowed = ["prBoundary", "NWell", "pSD", "Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2"];
        let other: Vec<&str> = cell.shapes.iter().map(|s| s.layer.as_str()).filter(|l| !allowed.contains(l)).collect();
        assert!(other.is_empty(), "layers above Metal2 or unknown: {other:?}");
    }

    #[test]
    fn drawn_gates_match_the_schematic() {
        let (t, r) = committed_inputs();
        let cell = draw(&t, &r).unwrap();
        let devices = drawn_devices(&cell, &t);
        println!("drawn gates (length, NMOS width, PMOS width): {devices:?}");
        assert_eq!(devices.len(), 6);
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../../cells/aglet_pulse_chain.spice");
        let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
        let (nmos, pmos) = schematic_devices(&text).unwrap();
        let mut drawn_n: Vec<(Nm, Nm)> = devices.iter().map(|d| (d.0, d.1)).collect();
        let mut drawn_p: Vec<(Nm, Nm)> = devices.iter().map(|d| (d.0, d.2)).collect();
        drawn_n.sort();
        drawn_p.sort();
        assert_eq!(drawn_n, nmos, "NMOS");
        assert_eq!(drawn_p, pmos, "PMOS");
    }

    #[test]
    fn schematic_reader_refuses_garbled_lines() {
        let good = "XN0 a b c d sg13_lv_nmos w=0.6u l=0.13u ng=1\nXP0 a b c d sg13_lv_pmos w=0.85u l=0.13u ng=1\n";
        assert_eq!(schematic_devices(good).unwrap(), (vec![(130, 600)], vec![(130, 850)]));
        for (label, text) in [
            ("garbled width", good.replace("w=0.6u", "w=0.6x")),
            ("missing width", good.replace("w=0.6u ", "")),
            ("multiplier", good.replace("ng=1\nXP0", "ng=1 m=2\nXP0")),
            ("unknown device", good.replace("sg13_lv_pmos", "sg13_hv_pmos")),
            ("no devices", String::new()),
        ] {
            println!("{label}");
            assert!(schematic_devices(&text).is_err(), "{label}");
        }
    }

    #[test]
    fn gates_follow_the_size_constants() {
        let (t, r) = committed_inputs();
        let sizes = Sizes { clock_n: 0.55, clock_p: 0.9, chain_n: 0.4, chain_p: 0.7, end_n: 0.65, end_p: 1.1, chain_length: 0.15 };
        let cell = draw_sized(&t, &r, &sizes).unwrap();
        crate::slice::check_edge_gap(&cell, &t, &r).unwrap();
        crate::slice::check_via1_space(&cell, &r).unwrap();
        cell.check_grid().unwrap();
        let mut expected = vec![(um(0.15), um(0.4), um(0.7)); 2];
        expected.extend([(r.gat_a, um(0.55), um(0.9)); 2]);
        expected.extend([(r.gat_a, um(0.65), um(1.1)); 2]);
        expected.sort();
        assert_eq!(drawn_devices(&cell, &t), expected);
    }

    #[test]
    fn q_spine_one_step_past_the_left_edge_is_refused() {
        let (mut t, r) = committed_inputs();
        let limit = r.act_b / 2 + r.contact_to_activ_edge() + 8 * contact_to_gate(&r, r.gat_a) + r.break_pitch();
        t.spines.insert("Q".into(), limit);
        draw(&t, &r).unwrap();
        t.spines.insert("Q".into(), limit - aglet_geom::GRID);
        let error = draw(&t, &r).unwrap_err().to_string();
        assert!(error.contains("Q spine"), "{error}");
    }

    #[test]
    fn d_and_pb_spines_past_their_drains_are_refused() {
        let (t, r) = committed_inputs();
        let short = contact_to_gate(&r, r.gat_a);
        let c3 = t.spine("Q") - r.break_pitch() - 2 * short;
        let c1 = c3 - 4 * short;
        let pb_highest = c3 - r.m2_a / 2 - r.m2_b - t.spine_width / 2;
        let step = aglet_geom::GRID;
        for (label, track, x, fits) in [
            ("D one step left of the CLKB strap", "D", c1 - step, true),
            ("D over the CLKB strap", "D", c1, false),
            ("PB M2.b from the DL Metal2", "PB", pb_highest, true),
            ("PB one step into M2.b of the DL Metal2", "PB", pb_highest + step, false),
        ] {
            println!("{label}: {track} spine at {x} nm");
            let mut moved = t.clone();
            moved.spines.insert(track.into(), x);
            match draw(&moved, &r) {
                Ok(cell) => {
                    assert!(fits, "{label}");
                    cell.check_grid().unwrap();
                    crate::slice::check_via1_space(&cell, &r).unwrap();
                }
                Err(error) => assert!(!fits && error.to_string().contains(&format!("{track} spine")), "{label}: {error}"),
            }
        }
    }

    #[test]
    fn clk_spine_between_the_dl_metal2_and_the_second_stage_draws() {
        let (t, r) = committed_inputs();
        let short = contact_to_gate(&r, r.gat_a);
        let c5 = t.spine("Q");
        let c3 = c5 - r.break_pitch() - 2 * short;
        let (via_long, _) = r.via1_m1_half();
        let lowest = c3 + r.m2_a / 2 + r.m2_b + t.spine_width / 2;
        let highest = c5 + short - r.gat_a / 2 - r.gat_b - (r.cnt_a + 2 * r.cnt_d) / 2 - r.cnt_a / 2 - r.m1_b - via_long;
        let step = aglet_geom::GRID;
        for (label, x, fits, message) in [
            ("nearest the DL Metal2", lowest, true, ""),
            ("one step into M2.b of the DL Metal2", lowest - step, false, "DL Metal2"),
            ("nearest the second stage", highest, true, ""),
            ("one step into Gat.b of the second stage", highest + step, false, "DLB gate contact"),
        ] {
            println!("CLK spine at {x} nm, {label}");
            let mut moved = t.clone();
            moved.spines.insert("CLK".into(), x);
            match draw(&moved, &r) {
                Ok(cell) => {
                    assert!(fits, "{label}");
                    crate::slice::check_via1_space(&cell, &r).unwrap();
                }
                Err(error) => assert!(!fits && error.to_string().contains(message), "{label}: {error}"),
            }
        }
    }

    #[test]
    fn chain_longer_than_nine_sites_can_hold_is_refused() {
        let (t, r) = committed_inputs();
        let fits = Sizes { chain_length: 0.23, ..SIZES };
        let cell = draw_sized(&t, &r, &fits).unwrap();
        assert_eq!(cell.width, MAX_SITES * t.site_width);
        let gates = drawn_devices(&cell, &t);
        assert_eq!(gates.iter().filter(|g| g.0 == um(0.23)).count(), 2, "{gates:?}");
        let error = draw_sized(&t, &r, &Sizes { chain_length: 0.24, ..SIZES }).unwrap_err().to_string();
        assert!(error.contains("sites"), "{error}");
    }

    #[test]
    fn channel_tracks_keep_cnt_e_under_the_chain_pmos() {
        let (t, r) = committed_inputs();
        let cell = draw(&t, &r).unwrap();
        let mut tracks: Vec<Nm> =
            cell.rects("Cont").filter(|c| !cell.rects("Activ").any(|a| a.x0 <= c.x0 && a.x1 >= c.x1 && a.y0 <= c.y0 && a.y1 >= c.y1)).map(|c| c.cy()).collect();
        tracks.sort();
        tracks.dedup();
        println!("gate contact rows: {tracks:?}");
        assert_eq!(tracks.len(), 3, "low, middle and high");
        let highest = *tracks.last().unwrap();
        let widest = t.psd_top - r.psd_i - (highest + r.cnt_a / 2 + r.cnt_e);
        let step = aglet_geom::GRID;
        draw_sized(&t, &r, &Sizes { chain_p: aglet_geom::to_um(widest), ..SIZES }).unwrap();
        let error = draw_sized(&t, &r, &Sizes { chain_p: aglet_geom::to_um(widest + step), ..SIZES }).unwrap_err().to_string();
        assert!(error.contains("Cnt.e"), "{error}");
    }

    #[test]
    fn nmos_too_narrow_for_a_contact_is_refused() {
        let (t, r) = committed_inputs();
        let least = r.cnt_a + 2 * r.cnt_c;
        draw_sized(&t, &r, &Sizes { chain_n: aglet_geom::to_um(least), ..SIZES }).unwrap();
        let error = draw_sized(&t, &r, &Sizes { chain_n: aglet_geom::to_um(least - aglet_geom::GRID), ..SIZES }).unwrap_err().to_string();
        assert!(error.contains("no room for a contact"), "{error}");
    }
}
