//! Comparison bench tests

use aglet_char::bench::{self, Cell, Drive};
use aglet_char::compare::{
    civil_date, data_energy_checks, judge, latch_energy_checks, lef_size, listed_misses, pair_agrees, pair_fit, sweep_check, within, Check,
};
use aglet_char::hand;
use aglet_char::liberty;
use aglet_char::netlist::{read_subckt, Subckt};
use aglet_char::search::{hold, late, least_d_to_q, least_of, Bracket, Pair, Plan};
use aglet_char::spice::{check_finished, parse_values, read_corners, Analysis, Corner, Deck, Models};
use std::path::{Path, PathBuf};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/compare").join(name)
}

fn text(name: &str) -> String {
    std::fs::read_to_string(case(name)).unwrap()
}

fn names(list: &[&str]) -> Vec<String> {
    list.iter().map(|s| s.to_string()).collect()
}

const PS: f64 = 1e-12;

// fake simulator

/// D to Q of a cell that stops flipping at `edge`, with its least D to Q at `edge + spread`.
fn fake(edge: f64, spread: f64) -> impl Fn(f64) -> Option<f64> {
    move |offset: f64| (offset > edge).then(|| offset + 150.0 * PS + spread * spread / (offset - edge))
}

fn pair(d_to_q: &impl Fn(f64) -> Option<f64>, offset: f64, plan: &Plan) -> Pair {
    Pair { at: d_to_q(offset), earlier: d_to_q(offset + plan.probe), opening: 0.0 }
}

/// The true least D to Q of the fake cell, by a fine scan.
fn true_least(d_to_q: &impl Fn(f64) -> Option<f64>, from: f64, to: f64) -> f64 {
    (0..=20_000).filter_map(|k| d_to_q(from + (to - from) * k as f64 / 20_000.0)).fold(f64::INFINITY, f64::min)
}

fn check_search(edge: f64, spread: f64) -> aglet_char::search::Found {
    let plan = Plan::standard();
    let cell = fake(edge, spread);
    let found = least_d_to_q(&plan, |offset| Ok(pair(&cell, offset, &plan))).unwrap();
    let least = true_least(&cell, edge, edge + 2000.0 * PS);
    println!("search: least {:.2} ps found {:.2} ps at {:.1} ps in {} runs", least / PS, found.d_to_q / PS, found.offset / PS, found.runs);
    assert!(found.bracket.1 - found.bracket.0 <= plan.bracket.resolution);
    assert!(found.d_to_q >= least);
    assert!(found.d_to_q - least < 1.0 * PS, "found {} ps against {} ps", found.d_to_q / PS, least / PS);
    found
}

#[test]
fn search_value_below_the_first_bracket() {
    let found = check_search(-300.0 * PS, 40.0 * PS);
    assert!(found.offset < 0.0);
}

#[test]
fn search_value_inside_the_first_bracket() {
    let found = check_search(10.0 * PS, 40.0 * PS);
    assert!(found.offset > 0.0 && found.offset < 100.0 * PS);
}

#[test]
fn search_value_above_the_first_bracket() {
    let found = check_search(300.0 * PS, 40.0 * PS);
    assert!(found.offset > 300.0 * PS);
}

#[test]
fn search_value_at_the_edge_of_its_reach() {
    // The last widening reaches 1600 ps, so a least D to Q 30 ps inside is found and 30 ps outside is not.
    check_search(1530.0 * PS, 40.0 * PS);
    let plan = Plan::standard();
    let cell = fake(1600.0 * PS, 40.0 * PS);
    let error = least_d_to_q(&plan, |offset| Ok(pair(&cell, offset, &plan))).unwrap_err();
    assert!(error.0.contains("never brackets"), "{error}");
}

#[test]
fn search_fails_on_a_cell_that_never_flips() {
    let plan = Plan::standard();
    let error = least_d_to_q(&plan, |_| Ok(Pair { at: None, earlier: None, opening: 0.0 })).unwrap_err();
    assert!(error.0.contains("never flips"), "{error}");
}

#[test]
fn search_fails_on_a_cell_that_always_flips() {
    let plan = Plan::standard();
    let cell = |offset: f64| Some(offset + 2000.0 * PS);
    let error = least_d_to_q(&plan, |offset| Ok(pair(&cell, offset, &plan))).unwrap_err();
    assert!(error.0.contains("always flips"), "{error}");
}

#[test]
fn search_fails_when_an_earlier_d_stops_the_flip() {
    let plan = Plan::standard();
    let error = least_d_to_q(&plan, |_| Ok(Pair { at: Some(300.0 * PS), earlier: None, opening: 0.0 })).unwrap_err();
    assert!(error.0.contains("but not at"), "{error}");
}

#[test]
fn search_passes_on_a_failed_run() {
    let plan = Plan::standard();
    let error = least_d_to_q(&plan, |_| Err(aglet_char::error::Error("ngspice crashed".to_string()))).unwrap_err();
    assert_eq!(error.0, "ngspice crashed");
}

#[test]
fn search_simulates_both_ends_first() {
    let plan = Plan::standard();
    let cell = fake(10.0 * PS, 40.0 * PS);
    let mut asked = Vec::new();
    least_d_to_q(&plan, |offset| {
        asked.push(offset);
        Ok(pair(&cell, offset, &plan))
    })
    .unwrap();
    assert_eq!(asked[..2], [plan.bracket.low, plan.bracket.high]);
}

#[test]
fn flat_slope_at_its_limit() {
    let plan = Plan::standard();
    let pair = |at: f64, earlier: f64| Pair { at: Some(at * PS), earlier: Some(earlier * PS), opening: 0.0 };
    assert!(!late(0.0, pair(2.0, 1.0), &plan).unwrap());
    assert!(late(0.0, pair(2.01, 1.0), &plan).unwrap());
    assert!(!late(0.0, pair(1.0, 2.01), &plan).unwrap());
    assert!(late(0.0, Pair { at: None, earlier: Some(PS), opening: 0.0 }, &plan).unwrap());
    assert!(late(0.0, Pair { at: Some(PS), earlier: None, opening: 0.0 }, &plan).is_err());
}

/// D to Q of a pulsed latch at 160 ps while it is transparent, with simulator noise of 0.4 ps, and no flip once D comes 60 ps after P.
fn transparent(offset: f64) -> Option<f64> {
    let noise = 0.4 * PS * (offset / (3.0 * PS)).sin();
    (offset > -60.0 * PS).then(|| (offset + 145.0 * PS).max(160.0 * PS) + noise)
}

#[test]
fn search_goes_past_the_edge_of_a_transparent_latch() {
    let plan = Plan::standard();
    let found = least_d_to_q(&plan, |offset| Ok(pair(&transparent, offset, &plan))).unwrap();
    println!("search: least {:.2} ps at {:.1} ps, latest D at {:.1} ps, {} runs", found.d_to_q / PS, found.offset / PS, found.latest / PS, found.runs);
    assert!(found.latest < 0.0);
    assert!(found.d_to_q <= 160.4 * PS && found.d_to_q >= 159.6 * PS);
    assert!(found.bracket.0 >= -62.0 * PS && found.bracket.1 <= -58.0 * PS + plan.bracket.resolution, "{:?}", found.bracket);
}

#[test]
fn search_fails_on_a_cell_that_is_always_flat() {
    let plan = Plan::standard();
    let cell = |_: f64| Some(160.0 * PS);
    let error = least_d_to_q(&plan, |offset| Ok(pair(&cell, offset, &plan))).unwrap_err();
    assert!(error.0.contains("always flips"), "{error}");
}

/// A cell whose D to Q falls as D comes later, as a flip-flop's does before its setup, and that stops capturing at once
/// when D comes after the clock, as bit 0 of the column did beside a pulse cut short by its bench.
fn stops_capturing(offset: f64) -> Option<f64> {
    (offset >= 0.0).then(|| offset + 414.6 * PS)
}

#[test]
fn search_fails_beside_a_failed_capture() {
    let plan = Plan::standard();
    let error = least_d_to_q(&plan, |offset| Ok(pair(&stops_capturing, offset, &plan))).unwrap_err();
    println!("search: {error}");
    assert!(error.0.contains("did not capture"), "{error}");
    assert!(error.0.contains("at offset 0.0 ps") && error.0.contains("next to offset -"), "{error}");
}

/// D to Q of a latch whose window opens 150 ps after the clock edge and closes 120 ps later, with a D to Q of 160 ps
/// while it is transparent that rises by a two-hundredth of D's delay toward the close.
fn behind_a_generator(offset: f64) -> Option<f64> {
    let arrival = -offset;
    (arrival < 270.0 * PS).then(|| (150.0 * PS - arrival).max(0.0) + 160.0 * PS + 0.005 * (arrival - 150.0 * PS).max(0.0))
}

fn opening_pair(offset: f64, plan: &Plan, opening: f64) -> Pair {
    Pair { opening, ..pair(&behind_a_generator, offset, plan) }
}

#[test]
fn search_fails_when_no_d_comes_after_the_window_opens() {
    // a cell that stops capturing once D comes after the clock edge never sees D after a window that opens 150 ps later
    let plan = Plan::standard();
    let error = least_d_to_q(&plan, |offset| Ok(Pair { opening: 150.0 * PS, ..pair(&stops_capturing, offset, &plan) })).unwrap_err();
    println!("search: {error}");
    assert!(error.0.contains("after the window opened"), "{error}");

    // a plan reaching past the opening simulates such data and finds the transparent D to Q
    let plan = Plan::reaching(150.0 * PS).unwrap();
    let found = least_d_to_q(&plan, |offset| Ok(opening_pair(offset, &plan, 150.0 * PS))).unwrap();
    println!("search: least {:.2} ps at {:.1} ps, {:.1} ps after the opening", found.d_to_q / PS, found.offset / PS, found.after_opening / PS);
    assert!(found.after_opening > 0.0);
    assert!((found.d_to_q - 160.0 * PS).abs() < 1.0 * PS, "{}", found.d_to_q / PS);
}

#[test]
fn search_passes_a_flat_least_beside_the_closing_window() {
    // D to Q stays within the flat limit right up to the close, so the least beside it is the cell's own
    let plan = Plan::reaching(150.0 * PS).unwrap();
    let flat = |offset: f64| (offset > -270.0 * PS).then(|| 160.0 * PS + 0.01 * (offset + 270.0 * PS));
    let found = least_d_to_q(&plan, |offset| Ok(Pair { opening: 150.0 * PS, ..pair(&flat, offset, &plan) })).unwrap();
    assert!(found.offset < -260.0 * PS, "{}", found.offset / PS);
}

#[test]
fn first_bracket_reaches_past_the_opening() {
    let standard = Plan::standard();
    assert_eq!(Plan::reaching(0.0).unwrap(), standard);
    let plan = Plan::reaching(145.3 * PS).unwrap();
    assert!((plan.bracket.low + 246.0 * PS).abs() < 1e-6 * PS, "{}", plan.bracket.low / PS);
    assert_eq!((plan.bracket.high, plan.probe, plan.flat), (standard.bracket.high, standard.probe, standard.flat));
    assert!(Plan::reaching(-1.0 * PS).is_err());
    assert!(Plan::reaching(f64::NAN).is_err());
}

// the clock of the search, hold and delay benches

/// The points of a `pwl` source line, in seconds and volts.
fn pwl_points(line: &str) -> Vec<(f64, f64)> {
    let inner = &line[line.find("pwl(").unwrap() + 4..line.rfind(')').unwrap()];
    let words: Vec<&str> = inner.split_whitespace().collect();
    let time = |w: &str| if w == "0" { 0.0 } else { w.strip_suffix('p').unwrap().parse::<f64>().unwrap() * PS };
    words.chunks(2).map(|c| (time(c[0]), c[1].parse().unwrap())).collect()
}

/// Each rising edge's 50% time with the time that the clock was low before it.
fn rising_edges(line: &str) -> Vec<(f64, f64)> {
    let points = pwl_points(line);
    let mut edges = Vec::new();
    let mut low_since = 0.0;
    for pair in points.windows(2) {
        let ((t0, v0), (t1, v1)) = (pair[0], pair[1]);
        let middle = 0.5 * (t0 + t1);
        if v0 < v1 {
            edges.push((middle, middle - low_since));
        }
        if v0 > v1 {
            low_since = middle;
        }
    }
    edges
}

fn clock_line(deck: &Deck) -> String {
    deck.circuit.iter().find(|l| l.starts_with("vclk ")).unwrap().clone()
}

#[test]
fn clock_edge_under_test_stays_at_one_time() {
    let cell = Cell::new("chain_cell", &case("clock_chain.spice")).unwrap();
    let stimulus = bench::Stimulus::bench();
    let corner = corner("tt");
    let searched: Vec<String> = [-1600.0, -700.0, -100.0, 0.0, 50.0, 100.0, 400.0, 1600.0]
        .iter()
        .map(|&o| clock_line(&bench::search_deck(&cell, &corner, true, o * PS, 10.0 * PS, &stimulus).unwrap()))
        .collect();
    let held: Vec<String> =
        [-1500.0, -100.0, 0.0, 100.0, 1600.0].iter().map(|&o| clock_line(&bench::hold_deck(&cell, &corner, false, o * PS, &stimulus).unwrap())).collect();
    for lines in [&searched, &held] {
        println!("clock: {}", lines[0]);
        assert!(lines.iter().all(|l| *l == lines[0]), "{lines:?}");
        let edges = rising_edges(&lines[0]);
        assert_eq!(edges.len(), 2);
        assert!((edges[1].0 - bench::CAPTURE_EDGE).abs() < 1e-3 * PS);
        assert!(edges[1].1 >= bench::CLOCK_LOW - 1e-3 * PS, "low {:.1} ps before the edge", edges[1].1 / PS);
    }

    // every capture of the delay bench comes after a half period low
    let delay = clock_line(&bench::delay_deck(&cell, &corner, (bench::SLEW, bench::LOAD)).unwrap());
    let edges = rising_edges(&delay);
    assert_eq!(edges.len(), 3);
    assert!(edges[1..].iter().all(|&(_, low)| low >= bench::CLOCK_LOW - 1e-3 * PS), "{delay}");
}

#[test]
fn data_stays_inside_the_reach_of_the_fixed_edge() {
    let cell = Cell::new("chain_cell", &case("clock_chain.spice")).unwrap();
    let (stimulus, corner) = (bench::Stimulus::bench(), corner("tt"));
    // D's ramp of 31 ps must start after Q is first watched, 800 ps, and the hold bench's change after D is set there
    assert!(bench::search_deck(&cell, &corner, true, 1674.0 * PS, 10.0 * PS, &stimulus).is_ok());
    assert!(bench::search_deck(&cell, &corner, true, 1675.0 * PS, 10.0 * PS, &stimulus).unwrap_err().0.contains("before the first capture"));
    assert!(bench::hold_deck(&cell, &corner, true, -1660.0 * PS, &stimulus).is_ok());
    assert!(bench::hold_deck(&cell, &corner, true, -1670.0 * PS, &stimulus).unwrap_err().0.contains("before D is set up"));
}

#[test]
fn window_opening_is_read_or_fails() {
    let mut cell = Cell::new("pulse_cell", &case("pulse_cell.spice")).unwrap();
    let values = |opening: Option<f64>| {
        let mut values = aglet_char::spice::Values::new();
        if let Some(opening) = opening {
            values.insert("opening".to_string(), opening);
        }
        values
    };
    assert_eq!(bench::read_opening(&values(None), &cell).unwrap(), 0.0);
    cell.opening = Some("xbit0_p".to_string());
    let deck = bench::search_deck(&cell, &corner("tt"), true, 0.0, 10.0 * PS, &bench::Stimulus::bench()).unwrap();
    assert!(deck.control.iter().any(|l| l.contains("v(x_a.xbit0_p)")) && deck.required.contains(&"opening".to_string()));
    assert!((bench::read_opening(&values(Some(145.0 * PS)), &cell).unwrap() - 145.0 * PS).abs() < 1e-6 * PS);
    assert!(bench::read_opening(&values(None), &cell).unwrap_err().0.contains("no opening"));
    for outside in [0.0, -5.0 * PS, bench::CLOCK_LOW, f64::NAN] {
        assert!(bench::read_opening(&values(Some(outside)), &cell).is_err(), "{outside}");
    }
}

// lead sweep of the column bit

#[test]
fn sweep_least_in_either_order() {
    let points = [(-20.0 * PS, Some(300.0 * PS)), (-10.0 * PS, Some(290.0 * PS)), (0.0, Some(295.0 * PS)), (10.0 * PS, Some(305.0 * PS))];
    let mut reversed = points;
    reversed.reverse();
    for list in [&points[..], &reversed[..]] {
        let (least, offset) = least_of(list, Plan::standard().flat).unwrap();
        assert_eq!((least, offset), (290.0 * PS, -10.0 * PS));
    }
    assert!(least_of(&[(0.0, None), (10.0 * PS, None)], 1.0 * PS).unwrap_err().0.contains("no simulated offset"));
    assert!(least_of(&[], 1.0 * PS).is_err());
}

#[test]
fn sweep_least_beside_a_failed_capture() {
    // D to Q that rises by 1 ps or less one step earlier is flat, and just over that still falls toward the miss
    let sweep = |rise: f64| [(-20.0 * PS, None), (-10.0 * PS, Some(290.0 * PS)), (0.0, Some((290.0 + rise) * PS))];
    assert!(least_of(&sweep(1.0), 1.0 * PS).is_ok());
    let error = least_of(&sweep(1.01), 1.0 * PS).unwrap_err();
    println!("sweep: {error}");
    assert!(error.0.contains("next to offset -20.0 ps"), "{error}");
    assert!(least_of(&[(-20.0 * PS, None), (-10.0 * PS, Some(290.0 * PS))], 1.0 * PS).is_err());
}

#[test]
fn sweep_check_at_its_limits() {
    let corner = corner("tt");
    let searched = (300.0 * PS, 250.0 * PS);
    assert!(sweep_check(&corner, (309.9 * PS, 240.1 * PS), searched).agrees);
    assert!(!sweep_check(&corner, (310.1 * PS, 250.0 * PS), searched).agrees);
    assert!(!sweep_check(&corner, (300.0 * PS, 239.9 * PS), searched).agrees);
    // a sweep that swaps the edges disagrees, and so does one whose edges lie too close to tell a swap
    assert!(!sweep_check(&corner, (250.0 * PS, 300.0 * PS), searched).agrees);
    assert!(!sweep_check(&corner, (275.0 * PS, 275.0 * PS), (276.0 * PS, 276.0 * PS)).agrees);
}

// hold search

fn check_hold(boundary: f64) -> aglet_char::search::Hold {
    let bracket = Bracket::standard();
    let mut asked = Vec::new();
    let found = hold(&bracket, |offset| {
        asked.push(offset);
        Ok(offset < boundary)
    })
    .unwrap();
    println!("hold: boundary {:.1} ps found {:.2} ps in {} runs", boundary / PS, found.hold / PS, found.runs);
    assert_eq!(asked[..2], [bracket.low, bracket.high]);
    assert!(found.hold >= boundary && found.hold - boundary <= bracket.resolution);
    found
}

#[test]
fn hold_below_the_first_bracket() {
    check_hold(-300.0 * PS);
}

#[test]
fn hold_inside_the_first_bracket() {
    check_hold(50.0 * PS);
}

#[test]
fn hold_above_the_first_bracket() {
    check_hold(300.0 * PS);
}

#[test]
fn hold_at_the_edges_of_its_reach() {
    // The widenings reach from -1500 ps to 1600 ps, so a boundary 10 ps inside is found and 10 ps outside is not.
    let bracket = Bracket::standard();
    let (low, high) = bracket.reach();
    assert!((low + 1500.0 * PS).abs() < 1e-6 * PS && (high - 1600.0 * PS).abs() < 1e-6 * PS);
    check_hold(-1490.0 * PS);
    check_hold(1590.0 * PS);
    let error = hold(&bracket, |offset| Ok(offset < -1510.0 * PS)).unwrap_err();
    assert!(error.0.contains("no D change"), "{error}");
    let error = hold(&bracket, |offset| Ok(offset < 1610.0 * PS)).unwrap_err();
    assert!(error.0.contains("every D change"), "{error}");
}

#[test]
fn hold_fails_on_a_cell_that_never_captures() {
    let error = hold(&Bracket::standard(), |_| Ok(true)).unwrap_err();
    assert!(error.0.contains("every D change"), "{error}");
}

#[test]
fn hold_fails_on_a_cell_that_is_never_disturbed() {
    let error = hold(&Bracket::standard(), |_| Ok(false)).unwrap_err();
    assert!(error.0.contains("no D change"), "{error}");
}

#[test]
fn hold_fails_on_a_reversed_cell() {
    let error = hold(&Bracket::standard(), |offset| Ok(offset > 50.0 * PS)).unwrap_err();
    assert!(error.0.contains("never brackets"), "{error}");
}

#[test]
fn hold_passes_on_a_failed_run() {
    let error = hold(&Bracket::standard(), |_| Err(aglet_char::error::Error("ngspice crashed".to_string()))).unwrap_err();
    assert_eq!(error.0, "ngspice crashed");
}

// hold judgement

fn capture(q_end: f64, clock_to_q: Option<f64>, back: Option<f64>) -> bench::Capture {
    bench::Capture { q_end, clock_to_q: clock_to_q.map(|t| t * PS), back: back.map(|t| t * PS) }
}

#[test]
fn pushout_at_its_limit_in_both_senses() {
    let vdd = 1.2;
    // D rising after the edge leaves a captured 0, D falling a captured 1
    for (rising, captured, old) in [(true, 0.0, vdd), (false, vdd, 0.0)] {
        let held = capture(captured, Some(150.0), None);
        assert!(!bench::disturbed(capture(captured, Some(164.9), None), held, vdd, rising).unwrap());
        assert!(bench::disturbed(capture(captured, Some(165.1), None), held, vdd, rising).unwrap());
        assert!(bench::disturbed(capture(captured, Some(150.0), Some(400.0)), held, vdd, rising).unwrap());
        assert!(bench::disturbed(capture(old, None, None), held, vdd, rising).unwrap());
        assert!(bench::disturbed(capture(old, Some(150.0), Some(300.0)), held, vdd, rising).unwrap());
        assert!(bench::disturbed(capture(0.5 * vdd, Some(150.0), None), held, vdd, rising).is_err());
        assert!(bench::disturbed(capture(captured, None, None), held, vdd, rising).is_err());
        assert!(bench::disturbed(capture(captured, Some(-5.0), None), held, vdd, rising).is_err());
        assert!(bench::disturbed(capture(captured, Some(150.0), None), capture(old, None, None), vdd, rising).is_err());
        assert!(bench::disturbed(capture(captured, Some(150.0), None), capture(captured, Some(150.0), Some(300.0)), vdd, rising).is_err());
    }
}

fn hold_names() -> (Vec<String>, Vec<String>) {
    (names(&["steps", "tran_end", "q_end_a", "q_end_b"]), names(&["clock_to_q_a", "clock_to_q_b", "crossed_back_a", "crossed_back_b"]))
}

#[test]
fn hold_logs_are_judged() {
    let (required, optional) = hold_names();
    let read = |name: &str| {
        let values = parse_values(&text(name), &required, &optional).unwrap();
        bench::disturbed(bench::read_capture(&values, "a"), bench::read_capture(&values, "b"), 1.2, true).unwrap()
    };
    assert!(!read("hold_kept.log"));
    assert!(read("hold_disturbed.log"));
    assert!(parse_values(&text("hold_garbled.log"), &required, &optional).is_err());
}

// flip classification

#[test]
fn flip_bands_at_their_limits() {
    let vdd = 1.2;
    assert_eq!(bench::flip(0.91 * vdd, Some(300.0 * PS), vdd, true).unwrap(), Some(300.0 * PS));
    assert!(bench::flip(0.89 * vdd, Some(300.0 * PS), vdd, true).is_err());
    assert_eq!(bench::flip(0.09 * vdd, None, vdd, true).unwrap(), None);
    assert!(bench::flip(0.11 * vdd, None, vdd, true).is_err());
    assert_eq!(bench::flip(0.09 * vdd, Some(300.0 * PS), vdd, false).unwrap(), Some(300.0 * PS));
    assert!(bench::flip(vdd, None, vdd, true).is_err());
    assert!(bench::flip(0.0, Some(300.0 * PS), vdd, true).is_err());
    assert!(bench::flip(vdd, Some(-5.0 * PS), vdd, true).is_err());
}

#[test]
fn search_log_gives_one_flip_and_one_stay() {
    let values = parse_values(&text("search.log"), &names(&["steps", "tran_end", "q_end_a", "q_end_b"]), &names(&["d_to_q_a", "d_to_q_b"])).unwrap();
    let read = |tag: &str| bench::flip(values[&format!("q_end_{tag}")], values.get(&format!("d_to_q_{tag}")).copied(), 1.2, true).unwrap();
    assert_eq!(read("a"), None);
    assert_eq!(read("b"), Some(3.201e-10));
}

// ngspice output

fn delay_names() -> Vec<String> {
    names(&["steps", "tran_end", "clock_to_q_rise", "clock_to_q_fall", "transition_rise", "transition_fall"])
}

#[test]
fn delay_log_is_read() {
    let values = parse_values(&text("delay.log"), &delay_names(), &[]).unwrap();
    let delay = bench::read_delay(&values).unwrap();
    assert_eq!(delay.rise, 1.98818e-10);
    assert_eq!(delay.fall_transition, 7.8277e-11);
    check_finished(&values, 3e-9, 3000).unwrap();
}

#[test]
fn missing_value_fails() {
    let error = parse_values(&text("delay_missing.log"), &delay_names(), &[]).unwrap_err();
    assert!(error.0.contains("no value of clock_to_q_fall"), "{error}");
}

#[test]
fn garbled_values_fail() {
    for name in ["delay_garbled.log", "delay_extra_words.log", "delay_nan.log"] {
        let error = parse_values(&text(name), &delay_names(), &[]).unwrap_err();
        println!("{name}: {error}");
        assert!(error.0.contains("garbled"), "{name}: {error}");
    }
}

#[test]
fn value_printed_twice_fails() {
    let error = parse_values(&text("delay_twice.log"), &delay_names(), &[]).unwrap_err();
    assert!(error.0.contains("twice"), "{error}");
}

#[test]
fn empty_log_fails() {
    assert!(parse_values("", &delay_names(), &[]).is_err());
}

#[test]
fn transient_cut_by_its_step_limit_fails() {
    let values = parse_values(&text("delay_stopped.log"), &delay_names(), &[]).unwrap();
    let error = check_finished(&values, 3e-9, 3000).unwrap_err();
    assert!(error.0.contains("stopped at 2712.5 ps"), "{error}");
    check_finished(&values, 2.7125e-9, 3000).unwrap();
}

#[test]
fn delay_outside_the_window_fails() {
    let mut values = parse_values(&text("delay.log"), &delay_names(), &[]).unwrap();
    values.insert("clock_to_q_fall".to_string(), -1e-12);
    assert!(bench::read_delay(&values).is_err());
}

// decks

fn models() -> Models {
    Models { library: PathBuf::from("/kit/cornerMOSlv.lib"), sections: names(&["mos_tt", "mos_ss"]), osdi: vec![PathBuf::from("/kit/psp103.osdi")] }
}

fn corner(process: &str) -> Corner {
    Corner { name: "typ_1p20V_25C".to_string(), process: process.to_string(), vdd: 1.2, temp: 25.0 }
}

fn every_deck(cell: &Cell) -> Vec<Deck> {
    let corner = corner("tt");
    vec![
        bench::delay_deck(cell, &corner, (bench::SLEW, bench::LOAD)).unwrap(),
        bench::search_deck(cell, &corner, true, 50.0 * PS, 10.0 * PS, &bench::Stimulus::bench()).unwrap(),
        bench::search_deck(cell, &corner, false, -700.0 * PS, 10.0 * PS, &bench::Stimulus { load: 23.4e-15, ..bench::Stimulus::bench() }).unwrap(),
        bench::hold_deck(cell, &corner, true, 50.0 * PS, &bench::Stimulus::bench()).unwrap(),
        bench::hold_deck(cell, &corner, false, -1500.0 * PS, &bench::Stimulus { clock_slew: 50e-12, ..bench::Stimulus::bench() }).unwrap(),
        bench::energy_deck(cell, &corner, bench::PATTERNS[2].1).unwrap(),
        bench::state_deck(cell, &corner).unwrap(),
        bench::leakage_deck(cell, &corner, bench::nodesets(&text("nodes.txt")).unwrap()).unwrap(),
    ]
}

#[test]
fn every_deck_has_one_thread_and_a_step_limit() {
    for file in ["clock_chain.spice", "pulse_cell.spice"] {
        let name = if file == "clock_chain.spice" { "chain_cell" } else { "pulse_cell" };
        let cell = Cell::new(name, &case(file)).unwrap();
        for deck in every_deck(&cell) {
            let text = deck.text(&models()).unwrap();
            println!("deck: {}", deck.title);
            assert!(text.starts_with("* aglet compare"));
            assert!(text.lines().any(|l| l == "set num_threads=1"), "{}", deck.title);
            match deck.analysis {
                Analysis::Transient { step_limit, .. } => {
                    assert!(text.lines().any(|l| l == format!("stop after {step_limit}")), "{}", deck.title);
                    assert!(text.contains("tran 1p "));
                }
                Analysis::Operating { iteration_limit } => {
                    assert!(text.lines().any(|l| l == format!("option itl1={iteration_limit}")), "{}", deck.title);
                }
            }
            assert!(text.contains(".option method=gear seed=1"));
            assert!(text.contains("pre_osdi '/kit/psp103.osdi'"));
            assert!(!text.contains(" m="));
        }
    }
}

#[test]
fn stimulus_reaches_the_search_and_hold_decks() {
    let cell = Cell::new("chain_cell", &case("clock_chain.spice")).unwrap();
    let stimulus = bench::Stimulus { data_slew: 60e-12, clock_slew: 30e-12, load: 23.4e-15 };
    for deck in [
        bench::search_deck(&cell, &corner("tt"), true, 0.0, 10.0 * PS, &stimulus).unwrap(),
        bench::hold_deck(&cell, &corner("tt"), true, 0.0, &stimulus).unwrap(),
    ] {
        let text = deck.text(&models()).unwrap();
        println!("deck: {}", deck.title);
        assert!(text.contains("cload_a q_a 0 23.4f") && text.contains("cload_b q_b 0 23.4f"));

        // a clock ramp of 50 ps and a data ramp of 100 ps, rail to rail
        assert!(text.contains("vclk clk 0 pwl(0 0 175p 0 225p 1.2"), "{text}");
        assert!(text.lines().any(|l| l.starts_with("vd_a") && l.contains("p 0 ") && l.contains("p 1.2") && {
            let times: Vec<f64> = l.split_whitespace().filter_map(|w| w.strip_suffix('p')).filter_map(|w| w.parse().ok()).collect();
            times.windows(2).any(|w| (w[1] - w[0] - 100.0).abs() < 1e-6)
        }));
    }
}

#[test]
fn hold_deck_clock_slew_at_its_limit() {
    // The first clock edge sits at 200 ps, so its ramp of slew / 0.6 must start after time zero.
    let cell = Cell::new("chain_cell", &case("clock_chain.spice")).unwrap();
    assert!(bench::hold_deck(&cell, &corner("tt"), true, 0.0, &bench::Stimulus { clock_slew: 0.239e-9, ..bench::Stimulus::bench() }).is_ok());
    assert!(bench::hold_deck(&cell, &corner("tt"), true, 0.0, &bench::Stimulus { clock_slew: 0.241e-9, ..bench::Stimulus::bench() }).is_err());
}

#[test]
fn deck_for_a_missing_model_section_fails() {
    let cell = Cell::new("chain_cell", &case("clock_chain.spice")).unwrap();
    let deck = bench::delay_deck(&cell, &corner("ff"), (bench::SLEW, bench::LOAD)).unwrap();
    assert!(deck.text(&models()).is_err());
}

#[test]
fn cells_and_their_ports() {
    let pulse = Cell::new("pulse_cell", &case("pulse_cell.spice")).unwrap();
    assert_eq!(pulse.drive, Drive::Pulse);
    assert_eq!(pulse.instance("a").unwrap(), "x_a d_a p pb q_a vdd_a vss pulse_cell");
    let reset = Cell::new("reset_cell", &case("reset_cell.spice")).unwrap();
    assert_eq!(reset.instance("b").unwrap(), "x_b q_b clk d_b vdd_b vdd_b vss reset_cell");
    let scan = Cell::new("scan_cell", &case("scan_cell.spice")).unwrap();
    assert!(scan.instance("a").is_err());
    assert!(Cell::new("missing_cell", &case("pulse_cell.spice")).is_err());
    assert!(Cell::new("pulse_cell", &case("no_such_file.spice")).is_err());
}

#[test]
fn pwl_edges_at_their_limits() {
    let ramp = 31.0 * PS;
    assert!(bench::pwl(0.0, &[(100.0 * PS, 1.2), (131.5 * PS, 0.0)], ramp).is_ok());
    assert!(bench::pwl(0.0, &[(100.0 * PS, 1.2), (130.5 * PS, 0.0)], ramp).is_err());
    assert!(bench::pwl(0.0, &[(15.0 * PS, 1.2)], ramp).is_err());
    assert_eq!(bench::pwl(0.0, &[(100.0 * PS, 1.2)], ramp).unwrap(), "pwl(0 0 84.5p 0 115.5p 1.2)");
}

// energy patterns

#[test]
fn pattern_activity() {
    let activities: Vec<f64> = bench::PATTERNS.iter().map(|(_, bits)| bench::activity(bits).unwrap()).collect();
    assert_eq!(activities, [0.0, 0.0, 0.25, 0.5, 1.0]);
    assert!(bench::activity("0120").is_err());
    assert!(bench::activity("").is_err());
}

fn energy_values(pins: &[(&str, f64)]) -> aglet_char::spice::Values {
    let mut values = aglet_char::spice::Values::new();
    values.insert("energy".to_string(), 20e-15);
    values.insert("q_end_a".to_string(), 1.2);
    for (name, value) in pins {
        values.insert(name.to_string(), *value);
    }
    values
}

#[test]
fn energy_with_q_in_the_wrong_state_fails() {
    let cell = Cell::new("chain_cell", &case("clock_chain.spice")).unwrap();
    let mut values = energy_values(&[("pin_energy_vclk", 4e-15)]);
    assert!(bench::read_energy(&values, &cell, "0101", 1.2).unwrap().supply > 0.0);
    assert!(bench::read_energy(&values, &cell, "1010", 1.2).is_err());
    values.insert("energy".to_string(), -1e-15);
    assert!(bench::read_energy(&values, &cell, "0101", 1.2).is_err());
}

#[test]
fn clock_pin_energy_must_be_sourced() {
    let cell = Cell::new("pulse_cell", &case("pulse_cell.spice")).unwrap();
    let energy = bench::read_energy(&energy_values(&[("pin_energy_vp", 4e-15), ("pin_energy_vpb", 5e-15)]), &cell, "0101", 1.2).unwrap();
    assert_eq!(energy.pins, vec![("P".to_string(), 4e-15), ("PB".to_string(), 5e-15)]);
    assert!((energy.total() - 29e-15).abs() < 1e-24);
    assert!(bench::read_energy(&energy_values(&[("pin_energy_vp", 4e-15), ("pin_energy_vpb", 0.0)]), &cell, "0101", 1.2).is_err());
    assert!(bench::read_energy(&energy_values(&[("pin_energy_vp", -4e-15), ("pin_energy_vpb", 5e-15)]), &cell, "0101", 1.2).is_err());
    assert!(bench::read_energy(&energy_values(&[("pin_energy_vp", 4e-15)]), &cell, "0101", 1.2).is_err());
}

#[test]
fn energy_log_with_clock_pins() {
    let cell = Cell::new("pulse_cell", &case("pulse_cell.spice")).unwrap();
    let required = names(&["steps", "tran_end", "energy", "q_end_a", "pin_energy_vp", "pin_energy_vpb"]);
    let values = parse_values(&text("energy_pins.log"), &required, &[]).unwrap();
    let energy = bench::read_energy(&values, &cell, "0000", 1.2).unwrap();

    // charge_vp of 58.514 fC over 16 cycles at 1.2 V
    assert!((energy.pin("P").unwrap() - 58.514e-15 * 1.2 / 16.0).abs() < 1e-20);
    assert!(parse_values(&text("energy_pins_missing.log"), &required, &[]).is_err());
}

#[test]
fn mean_of_two_energy_runs() {
    let one = bench::Energy { supply: 2e-15, pins: vec![("P".to_string(), 4e-15), ("PB".to_string(), 6e-15)] };
    let two = bench::Energy { supply: 4e-15, pins: vec![("PB".to_string(), 8e-15), ("P".to_string(), 2e-15)] };
    let mean = one.mean(&two).unwrap();
    let close = |value: Option<f64>, expected: f64| value.is_some_and(|v| (v - expected).abs() < 1e-24);
    assert!(close(Some(mean.supply), 3e-15));
    assert!(close(mean.pin("P"), 3e-15));
    assert!(close(mean.pin("PB"), 7e-15));
    let short = bench::Energy { supply: 4e-15, pins: vec![("P".to_string(), 2e-15)] };
    assert!(one.mean(&short).is_err());
    assert!(short.mean(&one).is_err());
}

// leakage

#[test]
fn nodesets_from_node_voltages() {
    let lines = bench::nodesets(&text("nodes.txt")).unwrap();
    assert_eq!(lines[2], ".nodeset v(x_a.cn)=1.2");
    assert!(bench::nodesets(&text("nodes_garbled.txt")).is_err());
    assert!(bench::nodesets(&text("nodes_empty.txt")).is_err());
}

#[test]
fn leakage_with_a_lost_state_fails() {
    let mut values = aglet_char::spice::Values::new();
    for (name, value) in [("leakage_low", 300e-12), ("leakage_high", 280e-12), ("q_low", 0.0), ("q_high", 1.2)] {
        values.insert(name.to_string(), value);
    }
    assert_eq!(bench::read_leakage(&values, 1.2).unwrap(), (300e-12, 280e-12));
    values.insert("q_high".to_string(), 0.6);
    assert!(bench::read_leakage(&values, 1.2).is_err());
}

// Liberty

#[test]
fn liberty_clock_arc_and_units() {
    let library = liberty::read(&case("kit.lib")).unwrap();
    let units = liberty::units(&library).unwrap();
    assert_eq!((units.time, units.capacitance), (1e-9, 1e-12));
    let arc = liberty::clock_arc(&library, "sg13g2_dfrbpq_1", "Q", "CLK").unwrap();
    assert_eq!(arc.cell_rise.nearest(0.0186, 0.015), (0.0186, 0.0234, 0.220));
    assert_eq!(arc.cell_fall.nearest(0.0186, 0.015), (0.0186, 0.0234, 0.210));
    assert_eq!(arc.rise_transition.nearest(0.09, 0.035), (0.0966, 0.039, 0.161));
}

#[test]
fn liberty_hold_tables() {
    let library = liberty::read(&case("kit.lib")).unwrap();
    let arc = liberty::constraint_arc(&library, "sg13g2_dfrbpq_1", "D", "CLK", "hold_rising").unwrap();
    assert_eq!(arc.rise.nearest(0.0186, 0.0186), (0.0186, 0.0186, -0.060));
    assert_eq!(arc.fall.nearest(0.0186, 0.0186), (0.0186, 0.0186, -0.035));
    assert_eq!(arc.rise.nearest(0.6, 1.0), (0.51636, 1.263, -0.100));
    assert_eq!(arc.fall.nearest(0.0186, 1.0), (0.0186, 1.263, 0.130));
}

#[test]
fn liberty_hold_tables_follow_their_template() {
    let library = liberty::read(&case("hold_transposed.lib")).unwrap();
    let arc = liberty::constraint_arc(&library, "sg13g2_dfrbpq_1", "D", "CLK", "hold_rising").unwrap();
    assert_eq!(arc.rise.data, [0.0186, 0.51636]);
    assert_eq!(arc.rise.nearest(0.6, 1.0), (0.51636, 1.263, -0.100));
    assert_eq!(arc.fall.nearest(0.0186, 1.0), (0.0186, 1.263, 0.130));
}

#[test]
fn liberty_hold_without_its_template_fails() {
    for name in ["hold_no_template.lib", "hold_bad_variable.lib"] {
        let library = liberty::read(&case(name)).unwrap();
        let result = liberty::constraint_arc(&library, "sg13g2_dfrbpq_1", "D", "CLK", "hold_rising");
        println!("{name}: {:?}", result.as_ref().err());
        assert!(result.is_err(), "{name}");
    }
    let library = liberty::read(&case("kit.lib")).unwrap();
    assert!(liberty::constraint_arc(&library, "sg13g2_dfrbpq_1", "D", "CLK", "removal_rising").is_err());
    assert!(liberty::constraint_arc(&library, "sg13g2_dfrbpq_1", "RESET_B", "CLK", "hold_rising").is_err());
}

#[test]
fn nearest_point_in_both_orders() {
    let loads = [0.001, 0.0234, 0.039];
    assert_eq!(liberty::nearest_index(&loads, 0.015), 1);
    assert_eq!(liberty::nearest_index(&loads, 0.010), 0);
    assert_eq!(liberty::nearest_index(&[0.0234, 0.001], 0.015), 0);
    assert_eq!(liberty::nearest_index(&[0.001, 0.0234], 0.010), 0);
    assert_eq!(liberty::nearest_index(&[1.0, 3.0], 2.0), 0);
}

#[test]
fn garbled_liberty_fails() {
    for name in ["short_table.lib", "garbled_number.lib", "no_q.lib", "unclosed.lib"] {
        let result = liberty::read(&case(name)).and_then(|library| liberty::clock_arc(&library, "sg13g2_dfrbpq_1", "Q", "CLK"));
        println!("{name}: {:?}", result.as_ref().err());
        assert!(result.is_err(), "{name}");
    }
    let library = liberty::read(&case("unknown_unit.lib")).unwrap();
    assert!(liberty::units(&library).is_err());
    let library = liberty::read(&case("kit.lib")).unwrap();
    assert!(liberty::clock_arc(&library, "sg13g2_dfrbq_1", "Q", "CLK").is_err());
    assert!(liberty::read(&case("no_such.lib")).is_err());
}

// second methods

#[test]
fn tolerance_at_its_limits() {
    assert!(within(124.9, 100.0, 0.25));
    assert!(!within(125.1, 100.0, 0.25));
    assert!(within(75.1, 100.0, 0.25));
    assert!(!within(74.9, 100.0, 0.25));
    assert!(within(129.9, 100.0, 0.30));
    assert!(!within(130.1, 100.0, 0.30));
    assert!(!within(1.0, 0.0, 0.30));
}

#[test]
fn pair_in_both_orders() {
    assert!(pair_agrees((103.4, 78.6), (103.1, 78.7), 0.25));
    assert!(pair_agrees((78.6, 103.4), (78.7, 103.1), 0.25));
    assert!(pair_agrees((100.0, 90.0), (100.0, 90.0), 0.25));
    assert!(pair_agrees((90.0, 100.0), (90.0, 100.0), 0.25));
}

#[test]
fn swapped_pair_fails() {
    // each edge lies within 25% of the other edge's reference, so only the swap test catches it
    assert!(within(100.0, 90.0, 0.25) && within(90.0, 100.0, 0.25));
    assert!(!pair_agrees((100.0, 90.0), (90.0, 100.0), 0.25));
    assert!(!pair_agrees((90.0, 100.0), (100.0, 90.0), 0.25));
    let (matched, swapped) = pair_fit((100.0, 90.0), (90.0, 100.0));
    assert!(swapped < 1e-12 && matched > 0.02);
}

#[test]
fn pair_that_cant_tell_a_swap_fails() {
    assert!(!pair_agrees((95.0, 95.0), (90.0, 100.0), 0.25));
    assert!(!pair_agrees((90.0, 100.0), (95.0, 95.0), 0.25));
    let (matched, swapped) = pair_fit((95.0, 95.0), (90.0, 100.0));
    assert_eq!(matched, swapped);
}

#[test]
fn pair_edges_within_the_resolution_cant_tell_a_swap() {
    // bit 0 of the column at the typical corner against the latch at the generator's recorded pulse
    let reference = (326.9 * PS, 364.3 * PS);
    assert!(!pair_agrees((386.2 * PS, 386.3 * PS), reference, 0.25));
    assert!(!pair_agrees((386.2 * PS, 387.19 * PS), reference, 0.25));
    assert!(pair_agrees((386.2 * PS, 387.21 * PS), reference, 0.25));
    assert!(!pair_agrees(reference, (386.2 * PS, 387.19 * PS), 0.25));
    assert!(!pair_agrees((387.19 * PS, 386.2 * PS), reference, 0.25));
}

#[test]
fn pair_tolerance_at_its_limits() {
    assert!(pair_agrees((124.9, 80.0), (100.0, 80.0), 0.25));
    assert!(!pair_agrees((125.1, 80.0), (100.0, 80.0), 0.25));
    assert!(pair_agrees((100.0, 60.1), (100.0, 80.0), 0.25));
    assert!(!pair_agrees((100.0, 59.9), (100.0, 80.0), 0.25));
}

#[test]
fn hold_tolerance_catches_a_factor_of_2_and_a_sign() {
    let tolerance = aglet_char::compare::HOLD_TOLERANCE;
    assert!(within(-40.0, -58.7, tolerance));
    assert!(!within(-2.0 * 58.7, -58.7, tolerance));
    assert!(!within(-0.5 * 58.7, -58.7, tolerance));
    assert!(!within(58.7, -58.7, tolerance));
}

#[test]
fn clock_energy_by_hand() {
    let cell = read_subckt(&case("clock_chain.spice"), "chain_cell").unwrap();
    let nets = hand::clock_nets(&cell, "CLK", "VDD", "VSS").unwrap();
    assert_eq!(nets.into_iter().collect::<Vec<_>>(), ["cn", "cp"]);
    let energy = hand::clock_energy(&cell, "CLK", "VDD", "VSS", 1.2).unwrap();
    let cn = energy.nets.iter().find(|n| n.net == "cn").unwrap();
    let cp = energy.nets.iter().find(|n| n.net == "cp").unwrap();

    // cn sees 1 fF to VSS and 1 fF to cp, cp sees that 1 fF and 1 fF to CLK, and 5 fF between CLK and VDD is no clock net's
    assert!((cn.wiring - 2e-15).abs() < 1e-21, "{}", cn.wiring);
    assert!((cp.wiring - 2e-15).abs() < 1e-21, "{}", cp.wiring);

    // gates of 1 um by 1 um, two NMOS and one PMOS on cn, one PMOS on cp
    let oxide = |thickness: f64| 3.9 * 8.854e-12 / thickness * 1e-12;
    assert!((cn.gates - (2.0 * oxide(2.2404e-9) + oxide(1.9704e-9))).abs() < 1e-21);
    assert!((cp.gates - oxide(1.9704e-9)).abs() < 1e-21);
    assert!(cn.diffusion > 0.0 && cp.diffusion > 0.0);
    let total = cn.capacitance() + cp.capacitance();
    assert!((energy.energy - 1.44 * total).abs() < 1e-24);
}

#[test]
fn clock_pin_energy_by_hand() {
    let cell = read_subckt(&case("clock_chain.spice"), "chain_cell").unwrap();
    let (net, energy) = hand::pin_energy(&cell, "CLK", 1.2).unwrap();

    // two gates of 1 um by 1 um, 1 fF to cp and 5 fF to VDD
    let oxide = |thickness: f64| 3.9 * 8.854e-12 / thickness * 1e-12;
    assert!((net.wiring - 6e-15).abs() < 1e-21, "{}", net.wiring);
    assert!((net.gates - (oxide(2.2404e-9) + oxide(1.9704e-9))).abs() < 1e-21);
    assert_eq!(net.diffusion, 0.0);
    assert!((energy - 1.44 * net.capacitance()).abs() < 1e-24);
    assert!(hand::pin_energy(&cell, "P", 1.2).is_err());
    let bare = Subckt { name: "bare_cell".to_string(), ports: names(&["CLK"]), ..Subckt::default() };
    assert!(hand::pin_energy(&bare, "CLK", 1.2).is_err());
}

#[test]
fn clock_energy_needs_a_clock_inverter_and_plain_wires() {
    let cell = read_subckt(&case("no_inverter.spice"), "gate_cell").unwrap();
    assert!(hand::clock_energy(&cell, "CLK", "VDD", "VSS", 1.2).is_err());
    assert!(read_subckt(&case("resistor.spice"), "wired_cell").is_err());
}

// data energy by hand

fn data_latch() -> Subckt {
    read_subckt(&case("data_latch.spice"), "data_latch").unwrap()
}

/// The switched capacitance of the data latch case, counted by hand from its netlist.
fn data_latch_capacitance() -> f64 {
    let oxide = |thickness: f64| 3.9 * 8.854e-12 / thickness * 1e-12;
    let junction = |bottom: f64, sti: f64, gate: f64| 1e-12 * bottom + 4e-6 * sti + 1e-6 * gate;
    let nmos = junction(0.97636e-3, 2.5279e-11, 3e-11);
    let pmos = junction(0.86306e-3, 3.1915e-11, 2.7474e-11);

    // wiring of dn, x, y and Q with the 0.5 fF between x and y on both, four gates on x and two on y, six NMOS and six PMOS diffusions
    11e-15 + 3.0 * (oxide(2.2404e-9) + oxide(1.9704e-9)) + 6.0 * (nmos + pmos)
}

#[test]
fn nets_that_follow_the_data() {
    let cell = data_latch();
    let nets = hand::data_nets(&cell, "D", "VDD", "VSS").unwrap();
    println!("data nets: {nets:?}");

    // D is its source's load, and the clock pins, the clock inverter's pn and the keeper's kn and kp do not follow D
    assert_eq!(nets.into_iter().collect::<Vec<_>>(), ["Q", "dn", "x", "y"]);
}

#[test]
fn data_energy_by_hand() {
    let cell = data_latch();
    let energy = hand::data_energy(&cell, "D", "Q", "VDD", "VSS", 10e-15, 1.2).unwrap();
    let switched = data_latch_capacitance() + 10e-15;
    println!("data energy: {:.4} fF switched, {:.4} fJ per change", switched * 1e15, energy.per_change * 1e15);
    assert!((energy.capacitance() - switched).abs() < 1e-24, "{} against {switched}", energy.capacitance());
    assert!((energy.per_change - 0.5 * 1.44 * switched).abs() < 1e-27);
    assert!((energy.at(0.25) - 0.25 * 0.5 * 1.44 * switched).abs() < 1e-27);
    assert_eq!(energy.at(0.0), 0.0);
    let x = energy.nets.iter().find(|n| n.net == "x").unwrap();
    assert!((x.wiring - 2.5e-15).abs() < 1e-21, "{}", x.wiring);
}

#[test]
fn data_energy_needs_d_and_q() {
    let text = text("data_latch.spice");
    let without_d = read_subckt_text(&text.replace(".subckt data_latch D P", ".subckt data_latch DIN P"));
    let error = hand::data_energy(&without_d, "D", "Q", "VDD", "VSS", 10e-15, 1.2).unwrap_err();
    println!("without D: {error}");
    assert!(error.0.contains("no data input D"), "{error}");

    let without_q = read_subckt_text(&text.replace("PB Q VDD", "PB VDD"));
    let error = hand::data_energy(&without_q, "D", "Q", "VDD", "VSS", 10e-15, 1.2).unwrap_err();
    println!("without Q: {error}");
    assert!(error.0.contains("no output Q"), "{error}");

    // Q driven from the clock inverter instead of x
    let clocked_q = read_subckt_text(&text.replace("XN5 VSS x Q", "XN5 VSS pn Q").replace("XP5 Q x VDD", "XP5 Q pn VDD"));
    let error = hand::data_energy(&clocked_q, "D", "Q", "VDD", "VSS", 10e-15, 1.2).unwrap_err();
    println!("clocked Q: {error}");
    assert!(error.0.contains("does not follow"), "{error}");

    // D on a gate whose PMOS is missing drives no inverter
    let no_inverter = read_subckt_text(&text.replace("XP0 dn D VDD", "XP0 dn PB VDD"));
    let error = hand::data_nets(&no_inverter, "D", "VDD", "VSS").unwrap_err();
    println!("no inverter: {error}");
    assert!(error.0.contains("drives no inverter"), "{error}");
}

#[test]
fn a_single_clocked_device_is_no_transmission_gate() {
    // without XP1 the storage node is joined to dn by one NMOS, and nothing past it follows D
    let text = text("data_latch.spice");
    let cell = read_subckt_text(&text.replace("XP1 x PB dn VDD sg13_lv_pmos w=1u l=1u ad=1p pd=4u as=1p ps=4u\n", ""));
    let nets = hand::data_nets(&cell, "D", "VDD", "VSS").unwrap();
    assert_eq!(nets.into_iter().collect::<Vec<_>>(), ["dn"]);
    assert!(hand::data_energy(&cell, "D", "Q", "VDD", "VSS", 10e-15, 1.2).is_err());
}

fn read_subckt_text(text: &str) -> Subckt {
    aglet_char::netlist::parse_subckt(text, "data_latch").unwrap()
}

fn energies(held: f64, at: [f64; 3]) -> std::collections::BTreeMap<&'static str, bench::Energy> {
    let energy = |supply: f64| bench::Energy { supply, pins: vec![] };
    std::collections::BTreeMap::from([("0", energy(held)), ("25", energy(at[0])), ("50", energy(at[1])), ("100", energy(at[2]))])
}

#[test]
fn latch_energy_checks_at_their_limits() {
    let cell = data_latch();
    let per_change = 0.5 * 1.44 * (data_latch_capacitance() + bench::LOAD);
    let held = 1e-15;
    let figures = |ratio: [f64; 3]| energies(held, [held + 0.25 * per_change * ratio[0], held + 0.5 * per_change * ratio[1], held + per_change * ratio[2]]);

    // just inside and just past 30% on both sides, the 0% figure taken off first
    let checks = latch_energy_checks(&cell, &figures([1.299, 0.701, 1.0]), 1.2).unwrap();
    for check in &checks {
        println!("{}: {} against {}, {}", check.key, check.measured, check.reference, check.agrees);
    }
    assert_eq!(checks.iter().map(|c| c.key.as_str()).collect::<Vec<_>>(), ["latch_energy_25", "latch_energy_50", "latch_energy_100"]);
    assert!(checks.iter().all(|c| c.agrees));
    let checks = latch_energy_checks(&cell, &figures([1.301, 0.699, 1.0]), 1.2).unwrap();
    assert_eq!(checks.iter().map(|c| c.agrees).collect::<Vec<_>>(), [false, false, true]);

    // a factor of 2 either way
    let checks = latch_energy_checks(&cell, &figures([2.0, 0.5, 2.0]), 1.2).unwrap();
    assert!(checks.iter().all(|c| !c.agrees));

    // the 0% figure is taken off, so the same totals agree above a large one and not above none
    let checks = latch_energy_checks(&cell, &energies(0.5 * per_change, [0.5 * per_change + 0.25 * per_change, per_change, 1.5 * per_change]), 1.2).unwrap();
    assert!(checks.iter().all(|c| c.agrees));
    let checks = latch_energy_checks(&cell, &energies(0.0, [0.5 * per_change + 0.25 * per_change, per_change, 1.5 * per_change]), 1.2).unwrap();
    assert!(checks.iter().all(|c| !c.agrees));
}

#[test]
fn latch_energy_checks_need_every_activity() {
    let cell = data_latch();
    let mut figures = energies(1e-15, [5e-15, 10e-15, 20e-15]);
    figures.remove("50");
    let error = latch_energy_checks(&cell, &figures, 1.2).unwrap_err();
    assert!(error.0.contains("no simulated energy at 50% activity"), "{error}");
    let mut figures = energies(1e-15, [5e-15, 10e-15, 20e-15]);
    figures.remove("0");
    let error = latch_energy_checks(&cell, &figures, 1.2).unwrap_err();
    assert!(error.0.contains("no simulated energy at 0% activity"), "{error}");
    let without_q = read_subckt_text(&text("data_latch.spice").replace("PB Q VDD", "PB VDD"));
    assert!(latch_energy_checks(&without_q, &energies(1e-15, [5e-15, 10e-15, 20e-15]), 1.2).is_err());
}

// corners, LEF and dates

#[test]
fn corners_from_the_limits() {
    let corners = read_corners(&case("limits.toml"), &["slow_1p08V_125C", "typ_1p20V_25C"]).unwrap();
    assert_eq!(corners[0].process, "ss");
    assert_eq!(corners[1].vdd, 1.2);
    assert!(read_corners(&case("limits.toml"), &["fast_1p32V_m40C"]).is_err());
    let error = read_corners(&case("nokit.toml"), &["typ_1p20V_25C"]).unwrap_err();
    assert!(error.0.contains("nokit"), "{error}");
    assert!(read_corners(&case("no_such_limits.toml"), &["typ_1p20V_25C"]).is_err());
}

#[test]
fn lef_size_of_one_macro() {
    let (w, h) = lef_size(&text("cells.lef"), "sg13g2_dfrbpq_1").unwrap();
    assert!((w * h * 1e12 - 48.9888).abs() < 1e-9);
    assert!(lef_size(&text("garbled.lef"), "sg13g2_dfrbpq_1").is_err());
    assert!(lef_size(&text("cells.lef"), "aglet_ms_dff_1").is_err());
}

#[test]
fn dates_from_days() {
    assert_eq!(civil_date(0), (1970, 1, 1));
    assert_eq!(civil_date(11_016), (2000, 2, 29));
    assert_eq!(civil_date(19_723), (2024, 1, 1));
}

// listed misses of the second methods

fn check(key: &str, agrees: bool) -> Check {
    Check {
        key: key.to_string(),
        what: key.to_string(),
        measured: String::new(),
        reference: String::new(),
        tolerance: String::new(),
        agrees,
        detail: String::new(),
    }
}

fn checks(order_agrees: bool) -> Vec<Check> {
    vec![check("kit_delay_rise", true), check("kit_delay_order", order_agrees)]
}

#[test]
fn listed_disagreement_passes() {
    let path = case("pending_listed.txt");
    let listed = listed_misses(&path).unwrap();
    assert_eq!(listed.len(), 1);
    judge(&checks(false), &listed, &path).unwrap();
}

#[test]
fn unlisted_disagreement_fails() {
    let path = case("pending_none.txt");
    let listed = listed_misses(&path).unwrap();
    let error = judge(&checks(false), &listed, &path).unwrap_err().to_string();
    assert!(error.contains("compare:kit_delay_order is not in"), "{error}");
}

#[test]
fn row_for_an_agreement_fails() {
    let path = case("pending_listed.txt");
    let listed = listed_misses(&path).unwrap();
    let error = judge(&checks(true), &listed, &path).unwrap_err().to_string();
    assert!(error.contains("now agrees"), "{error}");
}

#[test]
fn row_for_no_comparison_fails() {
    let path = case("pending_unknown.txt");
    let listed = listed_misses(&path).unwrap();
    let error = judge(&checks(true), &listed, &path).unwrap_err().to_string();
    assert!(error.contains("which is no comparison"), "{error}");
}

#[test]
fn garbled_pending_rows_fail() {
    for name in ["pending_no_reason.txt", "pending_twice.txt", "pending_missing.txt"] {
        assert!(listed_misses(&case(name)).is_err(), "{name}");
    }
}

#[test]
fn ports_on_a_continuation_line_are_read() {
    let cell = Cell::new("continued_cell", &case("continued_header.spice")).unwrap();
    assert_eq!(cell.ports, names(&["D", "CLK", "Q", "VDD", "VSS"]));
    assert!(Cell::new("absent_cell", &case("continued_header.spice")).is_err());
}

#[test]
fn column_data_energy_is_shared_out_by_bit() {
    let cell = aglet_char::netlist::read_flat(&[case("data_latch.spice"), case("data_chain.spice")], "data_chain").unwrap();
    let nets = hand::data_nets(&cell, "D", "VDD", "VSS").unwrap();
    println!("chain: data nets {nets:?}");
    assert_eq!(nets.len(), 8);
    assert!(nets.contains("Q0") && nets.contains("Q1") && !nets.contains("D"));

    // both bits' data nets and both loads, shared out over the two bits
    let total: f64 = nets.iter().map(|net| hand::net_capacitance(&cell, net).unwrap().capacitance()).sum::<f64>() + 2.0 * bench::LOAD;
    let per_bit = 0.5 * 1.44 * total / 2.0;
    let checks = data_energy_checks("column_latch_energy", &cell, "Q1", 2, &energies(0.0, [0.25 * per_bit, 0.5 * per_bit, per_bit]), 1.2).unwrap();
    assert_eq!(checks.iter().map(|c| c.key.as_str()).collect::<Vec<_>>(), ["column_latch_energy_25", "column_latch_energy_50", "column_latch_energy_100"]);
    assert!(checks.iter().all(|c| c.agrees), "{checks:?}");

    // the whole chain's energy read as one bit's is twice too much
    let checks = data_energy_checks("column_latch_energy", &cell, "Q1", 2, &energies(0.0, [0.5 * per_bit, per_bit, 2.0 * per_bit]), 1.2).unwrap();
    assert!(checks.iter().all(|c| !c.agrees));

    // no bits, and an output that does not follow D, fail
    assert!(data_energy_checks("column_latch_energy", &cell, "Q1", 0, &energies(0.0, [1e-15; 3]), 1.2).is_err());
    assert!(data_energy_checks("column_latch_energy", &cell, "P", 2, &energies(0.0, [1e-15; 3]), 1.2).is_err());
}
