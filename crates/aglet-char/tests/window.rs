//! Pulse window tests

use aglet_char::bench::Cell;
use aglet_char::compare::listed_rows;
use aglet_char::error::Error;
use aglet_char::room;
use aglet_char::search::{Bracket, Edge};
use aglet_char::spice::{Analysis, Corner, Models};
use aglet_char::window::{
    self, capture_bracket, deck, judge, latch, levels, measure, narrowest, pulses, race_bracket, raced, read_log, search, sweep_check, sweep_deck, sweep_limit,
    sweep_widths, verdict, widest, written, Across, Case, Data, Limit, Tail, Verdict, Window, RACE_MARGIN, SWEEP_TOLERANCE,
};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

const PS: f64 = 1e-12;
const VDD: f64 = 1.2;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/window").join(name)
}

fn text(name: &str) -> String {
    std::fs::read_to_string(case(name)).unwrap()
}

fn typical() -> Corner {
    Corner { name: "typ_1p20V_25C".to_string(), process: "tt".to_string(), vdd: VDD, temp: 25.0 }
}

fn models() -> Models {
    Models { library: PathBuf::from("/kit/cornerMOSlv.lib"), sections: vec!["mos_tt".to_string()], osdi: vec![PathBuf::from("/kit/psp103.osdi")] }
}

fn cell() -> Cell {
    latch(&case("aglet_pulse_latch_1.spice")).unwrap()
}

const CAPTURES: [Case; 2] = [Case::Capture(Edge::Rise), Case::Capture(Edge::Fall)];
const RACES: [Case; 4] = [
    Case::Race(Data::Held, Edge::Rise),
    Case::Race(Data::Held, Edge::Fall),
    Case::Race(Data::Alternating, Edge::Rise),
    Case::Race(Data::Alternating, Edge::Fall),
];

// picking the limits

fn limit(width: f64) -> Limit {
    Limit { width: width * PS, bracket: ((width - 1.0) * PS, width * PS), runs: 7 }
}

fn window_of(capture: [f64; 2], race: [f64; 4]) -> Window {
    let capture = BTreeMap::from([(Edge::Rise, limit(capture[0])), (Edge::Fall, limit(capture[1]))]);
    let keys = [(Data::Held, Edge::Rise), (Data::Held, Edge::Fall), (Data::Alternating, Edge::Rise), (Data::Alternating, Edge::Fall)];
    let race = keys.into_iter().zip(race).map(|(key, width)| (key, limit(width))).collect();
    Window { capture, race }
}

#[test]
fn capture_limit_is_the_wider_edge_in_both_orders() {
    let window = window_of([72.5, 80.0], [191.2, 203.7, 153.8, 178.7]);
    assert_eq!(window.capture_limit(), (Edge::Fall, 80.0 * PS));
    let window = window_of([80.0, 72.5], [191.2, 203.7, 153.8, 178.7]);
    assert_eq!(window.capture_limit(), (Edge::Rise, 80.0 * PS));
}

#[test]
fn race_limit_is_the_narrowest_wherever_it_stands() {
    let keys = [(Data::Held, Edge::Rise), (Data::Held, Edge::Fall), (Data::Alternating, Edge::Rise), (Data::Alternating, Edge::Fall)];
    for (position, key) in keys.into_iter().enumerate() {
        let mut race = [200.0, 210.0, 220.0, 230.0];
        race[position] = 150.0;
        let window = window_of([70.0, 80.0], race);
        println!("race: narrowest at {key:?}");
        assert_eq!(window.race_limit(), (key, 150.0 * PS));
        assert!((window.room() - 70.0 * PS).abs() < 1e-3 * PS);
    }
    let window = window_of([70.0, 80.0], [191.2, 203.7, 178.7, 153.8]);
    assert_eq!(window.race_limit_of(Data::Held), (Edge::Rise, 191.2 * PS));
    assert_eq!(window.race_limit_of(Data::Alternating), (Edge::Fall, 153.8 * PS));
    let window = window_of([70.0, 80.0], [203.7, 191.2, 153.8, 178.7]);
    assert_eq!(window.race_limit_of(Data::Held), (Edge::Fall, 191.2 * PS));
    assert_eq!(window.race_limit_of(Data::Alternating), (Edge::Rise, 153.8 * PS));
}

#[test]
fn widest_and_narrowest_in_both_orders() {
    assert_eq!(widest([("a", 1.0), ("b", 2.0)]), Some(("b", 2.0)));
    assert_eq!(widest([("b", 2.0), ("a", 1.0)]), Some(("b", 2.0)));
    assert_eq!(narrowest([("a", 1.0), ("b", 2.0)]), Some(("a", 1.0)));
    assert_eq!(narrowest([("b", 2.0), ("a", 1.0)]), Some(("a", 1.0)));
    assert_eq!(widest(Vec::<(u8, f64)>::new()), None);
}

#[test]
fn across_corners_in_both_orders() {
    let slow = window_of([116.2, 123.7], [312.2, 322.2, 257.2, 278.4]);
    let fast = window_of([52.5, 55.0], [128.8, 132.5, 105.0, 113.7]);
    let typical = window_of([72.5, 80.0], [191.2, 203.7, 153.8, 178.7]);
    let across = Across::new(&[typical.clone(), slow.clone(), fast.clone()]).unwrap();
    assert_eq!(across.capture, (1, 123.7 * PS));
    assert_eq!(across.race, (2, 105.0 * PS));
    assert!((across.room() + 18.7 * PS).abs() < 1e-3 * PS);
    let across = Across::new(&[fast, typical, slow]).unwrap();
    assert_eq!(across.capture, (2, 123.7 * PS));
    assert_eq!(across.race, (0, 105.0 * PS));
    assert!(Across::new(&[]).is_err());
}

#[test]
fn written_table_is_read_back_at_every_corner() {
    let corner = |name: &str, process: &str, vdd: f64, temp: f64| Corner { name: name.to_string(), process: process.to_string(), vdd, temp };
    let corners = [corner("typ_1p20V_25C", "tt", 1.2, 25.0), corner("slow_1p08V_125C", "ss", 1.08, 125.0), corner("fast_1p32V_m40C", "ff", 1.32, -40.0)];

    // figures between printed tenths, the wider capture edge both ways round, the narrowest race at each kind of data and a negative room
    let windows = [
        window_of([72.46, 80.04], [191.23, 203.7, 153.76, 178.7]),
        window_of([124.0, 116.2], [257.0, 322.2, 312.2, 278.44]),
        window_of([52.5, 155.0], [128.8, 132.5, 113.7, 105.04]),
    ];
    let across = Across::new(&windows).unwrap();
    let listed = BTreeMap::new();
    let report =
        window::Report { corners: &corners, windows: &windows, across, checks: &[], listed: &listed, command: "aglet window", provenance: "in a test" };
    let text = report.toml();
    let tenth = |time: f64| format!("{:.1}", time / PS).parse::<f64>().unwrap();
    for (corner, written) in corners.iter().zip(&windows) {
        let read = room::read_window(&text, "window.toml", room::LATCH, &corner.name).unwrap();
        println!("written table, {}: {read:?}", corner.name);
        assert_eq!(read, room::Window { capture_ps: tenth(written.capture_limit().1), race_ps: tenth(written.race_limit().1) });
    }
}

#[test]
fn room_is_the_difference_of_the_printed_figures() {
    // 153.76 ps prints as 153.8 ps and 80.04 ps as 80.0 ps, so the room is 73.8 ps and not 73.72 ps
    assert!((window::room(153.76 * PS, 80.04 * PS) - 73.8 * PS).abs() < 1e-6 * PS);
    assert!((window::room(80.04 * PS, 153.76 * PS) + 73.8 * PS).abs() < 1e-6 * PS);
}

// searches on a fake latch

/// A fake latch that is written from `boundary` on.
fn capture_fake(boundary: f64) -> impl Fn(f64) -> bool {
    move |width| width >= boundary
}

/// A fake pair that races past `boundary`.
fn race_fake(boundary: f64) -> impl Fn(f64) -> bool {
    move |width| width > boundary
}

fn check_capture(boundary: f64) -> Limit {
    let fake = capture_fake(boundary * PS);
    let bracket = capture_bracket();
    let mut asked = Vec::new();
    let found = search(Case::Capture(Edge::Rise), &bracket, |width| {
        asked.push(width);
        Ok(fake(width))
    })
    .unwrap();
    println!("capture: boundary {boundary:.1} ps found {:.2} ps in {} runs", found.width / PS, found.runs);
    assert_eq!(asked[..2], [bracket.low, bracket.high]);
    assert!(found.width >= boundary * PS && found.width - boundary * PS <= bracket.resolution);

    // the limit writes, and the other end of its bracket, at most the resolution narrower, does not
    assert!(fake(found.width));
    assert!(!fake(found.bracket.0) && found.width - found.bracket.0 <= bracket.resolution);
    found
}

#[test]
fn capture_below_inside_and_above_the_first_bracket() {
    check_capture(23.0);
    check_capture(61.3);
    check_capture(300.0);
}

#[test]
fn capture_at_the_edges_of_its_reach() {
    // The low end stops at the 10 ps floor and the widenings reach 720 ps.
    let bracket = capture_bracket();
    let (low, high) = bracket.reach();
    assert!((low - 10.0 * PS).abs() < 1e-6 * PS && (high - 720.0 * PS).abs() < 1e-6 * PS);
    check_capture(10.5);
    check_capture(719.5);
    let error = search(Case::Capture(Edge::Rise), &bracket, |w| Ok(capture_fake(9.5 * PS)(w))).unwrap_err();
    assert!(error.0.contains("already writes the latch"), "{error}");
    let error = search(Case::Capture(Edge::Rise), &bracket, |w| Ok(capture_fake(720.5 * PS)(w))).unwrap_err();
    assert!(error.0.contains("no pulse up to 720.0 ps writes"), "{error}");
}

fn check_race(capture: f64, boundary: f64) -> Limit {
    let fake = race_fake(boundary * PS);
    let bracket = race_bracket(capture * PS);
    let found = search(Case::Race(Data::Alternating, Edge::Rise), &bracket, |w| Ok(fake(w))).unwrap();
    println!("race: boundary {boundary:.1} ps found {:.2} ps in {} runs", found.width / PS, found.runs);
    assert!(found.width <= boundary * PS && boundary * PS - found.width <= bracket.resolution);

    // the limit keeps the old value, and the other end of its bracket, at most the resolution wider, races
    assert!(!fake(found.width));
    assert!(fake(found.bracket.1) && found.bracket.1 - found.width <= bracket.resolution);
    found
}

#[test]
fn race_inside_and_above_the_first_bracket() {
    check_race(80.0, 130.0);
    check_race(80.0, 153.8);
    check_race(123.7, 257.2);
    check_race(55.0, 105.0);
}

#[test]
fn race_never_goes_under_its_floor() {
    // The floor lies 25% above the capture limit of 80 ps, at 100 ps.
    let bracket = race_bracket(80.0 * PS);
    assert!((bracket.floor - 80.0 * PS * (1.0 + RACE_MARGIN)).abs() < 1e-6 * PS);
    check_race(80.0, 100.5);
    let mut asked = Vec::new();
    let error = search(Case::Race(Data::Alternating, Edge::Rise), &bracket, |w| {
        asked.push(w);
        Ok(race_fake(99.5 * PS)(w))
    })
    .unwrap_err();
    assert!(error.0.contains("narrower than that"), "{error}");
    assert!(asked.iter().all(|&w| w >= bracket.floor), "{asked:?}");
}

#[test]
fn race_at_the_top_of_its_reach() {
    let bracket = race_bracket(80.0 * PS);
    let top = bracket.reach().1 / PS;
    check_race(80.0, top - 0.5);
    let error = search(Case::Race(Data::Held, Edge::Fall), &bracket, |w| Ok(race_fake((top + 0.5) * PS)(w))).unwrap_err();
    assert!(error.0.contains("keeps the first latch's old value"), "{error}");
}

#[test]
fn searches_that_never_bracket_fail() {
    let capture = Case::Capture(Edge::Fall);
    let error = search(capture, &capture_bracket(), |_| Ok(false)).unwrap_err();
    assert!(error.0.contains("never brackets, no pulse up to"), "{error}");
    let error = search(capture, &capture_bracket(), |_| Ok(true)).unwrap_err();
    assert!(error.0.contains("never brackets, a pulse of 10.0 ps already writes"), "{error}");
    let race = Case::Race(Data::Held, Edge::Rise);
    let error = search(race, &race_bracket(80.0 * PS), |_| Ok(true)).unwrap_err();
    assert!(error.0.contains("never brackets"), "{error}");
    let error = search(race, &race_bracket(80.0 * PS), |_| Ok(false)).unwrap_err();
    assert!(error.0.contains("never brackets"), "{error}");

    // a latch that is written only by narrow pulses
    let error = search(capture, &capture_bracket(), |w| Ok(w < 50.0 * PS)).unwrap_err();
    assert!(error.0.contains("never brackets"), "{error}");
}

#[test]
fn search_passes_on_a_failed_run() {
    let error = search(Case::Capture(Edge::Rise), &capture_bracket(), |_| Err(Error("ngspice crashed".to_string()))).unwrap_err();
    assert_eq!(error.0, "ngspice crashed");
}

#[test]
fn floor_leaves_the_standard_bracket_alone() {
    let bracket = Bracket::standard();
    assert_eq!(bracket.floor, f64::NEG_INFINITY);
    assert!((bracket.reach().0 + 1500.0 * PS).abs() < 1e-6 * PS);
}

// every corner on a fake simulator

/// Boundaries in ps of a fake latch at three corners: capture rise and fall, then the four races.
fn fake_corners() -> Vec<[f64; 6]> {
    vec![[72.0, 79.0, 191.0, 203.0, 153.0, 178.0], [124.0, 116.0, 312.0, 322.0, 278.0, 257.0], [52.0, 55.0, 128.0, 132.0, 105.0, 113.0]]
}

fn fake_simulator(corners: Vec<[f64; 6]>) -> impl Fn(usize, Case, f64, usize) -> Result<bool, Error> + Sync {
    move |corner, case, width, _| {
        let b = corners[corner];
        let boundary = |k: usize| b[k] * PS;
        Ok(match case {
            Case::Capture(Edge::Rise) => width >= boundary(0),
            Case::Capture(Edge::Fall) => width >= boundary(1),
            Case::Race(Data::Held, Edge::Rise) => width > boundary(2),
            Case::Race(Data::Held, Edge::Fall) => width > boundary(3),
            Case::Race(Data::Alternating, Edge::Rise) => width > boundary(4),
            Case::Race(Data::Alternating, Edge::Fall) => width > boundary(5),
        })
    }
}

#[test]
fn every_corner_on_a_fake_simulator() {
    let names: Vec<String> = ["typ", "slow", "fast"].map(String::from).to_vec();
    let windows = measure(&names, 2, fake_simulator(fake_corners()));
    let windows: Vec<Window> = windows.into_iter().map(Result::unwrap).collect();
    let close = |value: f64, expected: f64| value >= expected * PS - 1.5 * PS && value <= expected * PS + 1.5 * PS;

    // the wider capture edge and the narrowest race, with the slow corner's capture edges the other way round
    assert_eq!(windows[0].capture_limit().0, Edge::Fall);
    assert_eq!(windows[1].capture_limit().0, Edge::Rise);
    assert!(close(windows[1].capture_limit().1, 124.0));
    assert_eq!(windows[0].race_limit().0, (Data::Alternating, Edge::Rise));
    assert_eq!(windows[1].race_limit().0, (Data::Alternating, Edge::Fall));
    assert!(close(windows[1].race_limit().1, 257.0));
    let across = Across::new(&windows).unwrap();
    assert_eq!((across.capture.0, across.race.0), (1, 2));
    assert!(across.room() < 0.0);
}

#[test]
fn a_failing_corner_fails_alone() {
    let names: Vec<String> = ["typ", "slow", "fast"].map(String::from).to_vec();
    let fake = fake_simulator(fake_corners());
    let windows = measure(&names, 2, |corner, case, width, count| {
        if corner == 1 && case == Case::Race(Data::Held, Edge::Fall) {
            return Err(Error("garbled value line 'q_low_b = 1.0.8'".to_string()));
        }
        fake(corner, case, width, count)
    });
    assert!(windows[0].is_ok() && windows[2].is_ok());
    let error = windows[1].as_ref().unwrap_err();
    assert!(error.0.contains("slow race, held data, first D falling: garbled value line"), "{error}");
}

#[test]
fn races_start_above_each_corner_capture_limit() {
    let names = vec!["typ".to_string()];
    let asked = std::sync::Mutex::new(Vec::new());
    let fake = fake_simulator(fake_corners());
    let windows = measure(&names, 2, |corner, case, width, count| {
        if let Case::Race(..) = case {
            asked.lock().unwrap().push(width);
        }
        fake(corner, case, width, count)
    });
    let capture = windows[0].as_ref().unwrap().capture_limit().1;
    let asked = asked.into_inner().unwrap();
    assert!(asked.iter().all(|&w| w >= capture * (1.0 + RACE_MARGIN) - 1e-6 * PS), "{asked:?}");
}

// judging one run

fn tail(before: f64, low: f64, high: f64) -> Tail {
    Tail { before, low, high }
}

#[test]
fn capture_bands_at_their_limits() {
    for case in CAPTURES {
        let l = levels(case, VDD);
        let at = |share: f64| l.old + (l.new - l.old) * share;
        let written_at = |before: f64, low: f64, high: f64| {
            let (low, high) = (at(low).min(at(high)), at(low).max(at(high)));
            written(tail(at(before), low, high), l, VDD)
        };
        assert_eq!(written_at(0.0, 0.91, 1.0).unwrap(), Verdict::Wide);
        assert_eq!(written_at(0.0, 0.89, 1.0).unwrap(), Verdict::Unsettled);
        assert_eq!(written_at(0.0, 0.0, 0.09).unwrap(), Verdict::Narrow);
        assert_eq!(written_at(0.0, 0.0, 0.11).unwrap(), Verdict::Unsettled);
        assert_eq!(written_at(0.09, 0.95, 1.0).unwrap(), Verdict::Wide);
        assert!(written_at(0.11, 0.95, 1.0).is_err());
    }
}

#[test]
fn unsettled_never_counts_as_the_pass() {
    assert!(!Verdict::Unsettled.wide(Case::Capture(Edge::Rise)));
    for case in RACES {
        assert!(Verdict::Unsettled.wide(case));
        assert!(!Verdict::Narrow.wide(case) && Verdict::Wide.wide(case));
    }
}

#[test]
fn race_bands_at_their_limits() {
    for case in RACES {
        let l = levels(case, VDD);
        let first = tail(l.old, l.new, l.new);
        let settled = |level: f64| tail(l.second, level, level);
        assert_eq!(raced(first, settled(l.old), l, VDD).unwrap(), Verdict::Narrow, "{case:?}");
        assert_eq!(raced(first, settled(l.new), l, VDD).unwrap(), Verdict::Wide, "{case:?}");
        assert_eq!(raced(first, settled(0.5 * VDD), l, VDD).unwrap(), Verdict::Unsettled, "{case:?}");

        // the second latch just inside and just outside the band of the first latch's old value
        let inside = l.old + (l.new - l.old) * 0.09;
        let outside = l.old + (l.new - l.old) * 0.11;
        assert_eq!(raced(first, settled(inside), l, VDD).unwrap(), Verdict::Narrow);
        assert_eq!(raced(first, settled(outside), l, VDD).unwrap(), Verdict::Unsettled);

        // a first latch that kept its old value, one that did not settle, and either latch in the wrong state before the pulse
        assert!(raced(tail(l.old, l.old, l.old), settled(l.old), l, VDD).is_err());
        assert!(raced(tail(l.old, 0.5 * VDD, 0.5 * VDD), settled(l.old), l, VDD).is_err());
        assert!(raced(tail(l.new, l.new, l.new), settled(l.old), l, VDD).is_err());
        assert!(raced(first, tail(VDD - l.second, l.old, l.old), l, VDD).is_err());
    }
}

#[test]
fn levels_of_held_and_alternating_data() {
    let held = levels(Case::Race(Data::Held, Edge::Rise), VDD);
    assert_eq!((held.old, held.new, held.second), (0.0, VDD, 0.0));
    let alternating = levels(Case::Race(Data::Alternating, Edge::Rise), VDD);
    assert_eq!((alternating.old, alternating.new, alternating.second), (0.0, VDD, VDD));
    let falling = levels(Case::Race(Data::Alternating, Edge::Fall), VDD);
    assert_eq!((falling.old, falling.new, falling.second), (VDD, 0.0, 0.0));
}

// ngspice output

fn capture_deck() -> aglet_char::spice::Deck {
    deck(&cell(), &typical(), Case::Capture(Edge::Rise), 80.0 * PS).unwrap()
}

#[test]
fn logs_of_real_runs_are_judged() {
    let capture = Case::Capture(Edge::Rise);
    let values = read_log(&capture_deck(), &text("capture_written.log")).unwrap();
    assert_eq!(verdict(&values, capture, VDD).unwrap(), Verdict::Wide);
    let narrow = deck(&cell(), &typical(), capture, 40.0 * PS).unwrap();
    let values = read_log(&narrow, &text("capture_not_written.log")).unwrap();
    assert_eq!(verdict(&values, capture, VDD).unwrap(), Verdict::Narrow);
    let race = Case::Race(Data::Held, Edge::Rise);
    let kept = deck(&cell(), &typical(), race, 140.0 * PS).unwrap();
    assert_eq!(verdict(&read_log(&kept, &text("race_kept.log")).unwrap(), race, VDD).unwrap(), Verdict::Narrow);
    let wide = deck(&cell(), &typical(), race, 220.0 * PS).unwrap();
    assert_eq!(verdict(&read_log(&wide, &text("race_raced.log")).unwrap(), race, VDD).unwrap(), Verdict::Wide);
}

#[test]
fn garbled_logs_fail() {
    let deck = capture_deck();
    for (name, message) in [
        ("capture_garbled.log", "garbled value line 'q_low_a = 1.19999.20000e+00'"),
        ("capture_missing.log", "no value of q_high_a"),
        ("capture_twice.log", "q_low_a printed twice"),
        ("capture_stopped.log", "stopped at 912.5 ps of 1380.0 ps"),
    ] {
        let error = read_log(&deck, &text(name)).unwrap_err();
        println!("{name}: {error}");
        assert!(error.0.contains(message), "{name}: {error}");
    }
    assert!(read_log(&deck, "").is_err());

    // a capture log read as a race lacks the second latch
    let race = aglet_char::window::deck(&cell(), &typical(), Case::Race(Data::Held, Edge::Rise), 80.0 * PS).unwrap();
    assert!(read_log(&race, &text("capture_written.log")).unwrap_err().0.contains("no value of q_before_b"));
}

// netlists and decks

#[test]
fn missing_netlist_fails_with_its_remedy() {
    let error = latch(&case("missing/aglet_pulse_latch_1.spice")).unwrap_err();
    assert!(error.0.contains("does not exist; run `signoff extract signoff/aglet.toml aglet_pulse_latch_1` first"), "{error}");
    let options = window::Options {
        limits: PathBuf::from("signoff/aglet.limits.toml"),
        extracted: case("missing"),
        out: std::env::temp_dir().join("aglet_window_missing"),
        pending: case("pending_none.txt"),
        jobs: 2,
        command: "aglet window".to_string(),
    };
    let error = window::run(&options).unwrap_err();
    assert!(error.0.contains("does not exist"), "{error}");
    assert!(!options.out.exists());
}

#[test]
fn netlist_without_the_storage_node_fails() {
    let error = latch(&case("no_storage/aglet_pulse_latch_1.spice")).unwrap_err();
    assert!(error.0.contains("has no storage node x"), "{error}");
}

#[test]
fn wrong_kit_fails() {
    let options = window::Options {
        limits: Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/compare/nokit.toml"),
        extracted: case(""),
        out: std::env::temp_dir().join("aglet_window_nokit"),
        pending: case("pending_none.txt"),
        jobs: 2,
        command: "aglet window".to_string(),
    };
    let error = window::run(&options).unwrap_err();
    assert!(error.0.contains("nokit"), "{error}");
}

#[test]
fn every_deck_has_one_thread_a_step_limit_and_a_set_state() {
    let cell = cell();
    let mut decks = Vec::new();
    for case in CAPTURES.into_iter().chain(RACES) {
        decks.push(deck(&cell, &typical(), case, 20.0 * PS).unwrap());
        decks.push(deck(&cell, &typical(), case, 150.0 * PS).unwrap());
        decks.push(sweep_deck(&cell, &typical(), case, &sweep_widths((100.0 * PS, 104.0 * PS)), 7).unwrap());
    }
    for deck in &decks {
        let text = deck.text(&models()).unwrap();
        println!("deck: {}", deck.title);
        assert!(text.starts_with("* aglet window"));
        assert!(text.lines().any(|l| l == "set num_threads=1"));
        let Analysis::Transient { step_limit, .. } = deck.analysis else { panic!("{} is no transient", deck.title) };
        assert!(text.lines().any(|l| l == format!("stop after {step_limit}")));
        assert!(text.contains(".option method=gear seed=1"));
        assert!(!text.contains(" m="));
        let sweep = deck.title.contains("sweep");
        assert_eq!(text.contains(".ic v(x_a.x)="), !sweep, "{}", deck.title);
    }
}

#[test]
fn race_deck_chains_the_two_latches() {
    let text = deck(&cell(), &typical(), Case::Race(Data::Alternating, Edge::Rise), 150.0 * PS).unwrap().text(&models()).unwrap();
    assert!(text.contains("x_a d_a p pb q_a vdd vss aglet_pulse_latch_1"));
    assert!(text.contains("x_b q_a p pb q_b vdd vss aglet_pulse_latch_1"));

    // the first latch holds 0 (x at VDD) and the second the opposite, 1 (x at 0)
    assert!(text.contains(".ic v(x_a.x)=1.2 v(x_b.x)=0"), "{text}");
    assert!(text.contains("cload q_b 0 15f") && !text.contains("cload q_a"));

    // D rises 300 ps before P's opening edge at 500 ps
    assert!(text.contains("vd d_a 0 pwl(0 0 184.5p 0 215.5p 1.2)"), "{text}");
}

#[test]
fn pulses_narrower_than_their_ramp_are_triangles() {
    let ramp = 31.0 * PS;
    assert_eq!(pulses(0.0, 1.2, &[(500.0 * PS, 100.0 * PS)], ramp).unwrap(), "pwl(0p 0 484.5p 0 515.5p 1.2 584.5p 1.2 615.5p 0)");

    // 1 ps wider than the ramp reaches VDD, 1 ps narrower peaks at (0.5 + 30 / 62) of it
    assert!(pulses(0.0, 1.2, &[(500.0 * PS, 32.0 * PS)], ramp).unwrap().contains("515.5p 1.2 516.5p 1.2"));
    assert_eq!(pulses(0.0, 1.2, &[(500.0 * PS, 30.0 * PS)], ramp).unwrap(), "pwl(0p 0 484.5p 0 515p 1.1806 545.5p 0)");
    assert_eq!(pulses(1.2, 0.0, &[(500.0 * PS, 30.0 * PS)], ramp).unwrap(), "pwl(0p 1.2 484.5p 1.2 515p 0.0194 545.5p 1.2)");
    assert!(pulses(0.0, 1.2, &[(500.0 * PS, 0.0)], ramp).is_err());

    // the first pulse's ramp ends at 615.5 ps, where the next one's may not begin
    assert!(pulses(0.0, 1.2, &[(500.0 * PS, 100.0 * PS), (631.1 * PS, 100.0 * PS)], ramp).is_ok());
    assert!(pulses(0.0, 1.2, &[(500.0 * PS, 100.0 * PS), (631.0 * PS, 100.0 * PS)], ramp).is_err());
}

// sweeps

fn capture_tails(written_from: f64, widths: &[f64]) -> Vec<(Tail, Option<Tail>)> {
    widths.iter().map(|&w| (if w >= written_from { tail(0.0, VDD, VDD) } else { tail(0.0, 0.0, 0.0) }, None)).collect()
}

#[test]
fn capture_sweep_limit() {
    let case = Case::Capture(Edge::Rise);
    let widths = sweep_widths((40.0 * PS, 120.0 * PS));
    assert_eq!(widths.len(), 81);
    let found = sweep_limit(case, &widths, &capture_tails(73.0 * PS, &widths), VDD).unwrap();
    assert!((found - 73.0 * PS).abs() < 1e-6 * PS);

    // a width that writes under one that does not is not the limit
    let mut tails = capture_tails(73.0 * PS, &widths);
    tails[20] = (tail(0.0, VDD, VDD), None);
    tails[40] = (tail(0.0, 0.0, 0.0), None);
    assert!((sweep_limit(case, &widths, &tails, VDD).unwrap() - 81.0 * PS).abs() < 1e-6 * PS);

    // an unsettled width counts as not written
    let mut tails = capture_tails(73.0 * PS, &widths);
    tails[34] = (tail(0.0, 0.4, 1.1), None);
    assert!((sweep_limit(case, &widths, &tails, VDD).unwrap() - 75.0 * PS).abs() < 1e-6 * PS);

    assert!(sweep_limit(case, &widths, &capture_tails(30.0 * PS, &widths), VDD).unwrap_err().0.contains("every width"));
    assert!(sweep_limit(case, &widths, &capture_tails(130.0 * PS, &widths), VDD).unwrap_err().0.contains("no width"));
    assert!(sweep_limit(case, &widths, &capture_tails(73.0 * PS, &widths)[1..], VDD).is_err());
    let mut tails = capture_tails(73.0 * PS, &widths);
    tails[50].0.before = VDD;
    assert!(sweep_limit(case, &widths, &tails, VDD).is_err());
}

/// Tails of an alternating race sweep: no capture under `safe_from`, safe up to `race_from`, raced from there.
fn race_tails(safe_from: f64, race_from: f64, widths: &[f64]) -> Vec<(Tail, Option<Tail>)> {
    pair_tails(Case::Race(Data::Alternating, Edge::Rise), safe_from, race_from, widths)
}

/// Tails of a race sweep of `case` like `race_tails`. Under the capture limit an alternating cycle's set-up write misses and leaves the first latch at its reset value, and a held cycle's write under test misses.
fn pair_tails(case: Case, safe_from: f64, race_from: f64, widths: &[f64]) -> Vec<(Tail, Option<Tail>)> {
    let l = levels(case, VDD);
    let missed = if let Case::Race(Data::Alternating, _) = case { l.new } else { l.old };
    widths
        .iter()
        .map(|&w| {
            if w < safe_from {
                (tail(missed, missed, missed), Some(tail(l.second, l.second, l.second)))
            } else if w < race_from {
                (tail(l.old, l.new, l.new), Some(tail(l.second, l.old, l.old)))
            } else {
                (tail(l.old, l.new, l.new), Some(tail(l.second, l.new, l.new)))
            }
        })
        .collect()
}

#[test]
fn race_sweep_limit() {
    let case = Case::Race(Data::Alternating, Edge::Rise);
    let widths = sweep_widths((100.0 * PS, 220.0 * PS));
    let found = sweep_limit(case, &widths, &race_tails(110.0 * PS, 155.0 * PS, &widths), VDD).unwrap();
    assert!((found - 154.0 * PS).abs() < 1e-6 * PS);

    // a race one step into the sweep's safe run, and none at all
    let found = sweep_limit(case, &widths, &race_tails(110.0 * PS, 111.0 * PS, &widths), VDD).unwrap();
    assert!((found - 110.0 * PS).abs() < 1e-6 * PS);
    assert!(sweep_limit(case, &widths, &race_tails(110.0 * PS, 230.0 * PS, &widths), VDD).unwrap_err().0.contains("no width of the sweep up to"));
    assert!(sweep_limit(case, &widths, &race_tails(230.0 * PS, 240.0 * PS, &widths), VDD).unwrap_err().0.contains("keeps the first latch's old value"));

    // an unsettled second latch ends the safe run, a broken run inside it fails
    let mut tails = race_tails(110.0 * PS, 155.0 * PS, &widths);
    tails[40].1 = Some(tail(VDD, 0.3, 0.9));
    assert!((sweep_limit(case, &widths, &tails, VDD).unwrap() - 139.0 * PS).abs() < 1e-6 * PS);
    let mut tails = race_tails(110.0 * PS, 155.0 * PS, &widths);
    tails[40].0 = tail(0.0, 0.0, 0.0);
    assert!(sweep_limit(case, &widths, &tails, VDD).unwrap_err().0.contains("sweep at 140.0 ps"));
}

#[test]
fn race_sweep_passes_over_unwritten_first_latches_only() {
    let case = Case::Race(Data::Alternating, Edge::Rise);
    let l = levels(case, VDD);
    let widths = sweep_widths((100.0 * PS, 220.0 * PS));
    let at = |tails: &[(Tail, Option<Tail>)]| sweep_limit(case, &widths, tails, VDD).map(|found| found / PS);

    // every cycle written, ten early cycles whose set-up write missed, and ten such followed by ten whose write under test missed
    let plain = at(&race_tails(100.0 * PS, 155.0 * PS, &widths)).unwrap();
    println!("race sweep: {plain:.1} ps with every cycle written");
    assert!((plain - 154.0).abs() < 1e-6);
    assert!((at(&race_tails(110.0 * PS, 155.0 * PS, &widths)).unwrap() - plain).abs() < 1e-6);
    let mut tails = race_tails(120.0 * PS, 155.0 * PS, &widths);
    for cycle in &mut tails[10..20] {
        *cycle = (tail(l.old, l.old, l.old), Some(tail(l.second, l.old, l.old)));
    }
    assert!((at(&tails).unwrap() - plain).abs() < 1e-6);

    // held data, whose wide reset write always sets the first latch, for both edges
    for edge in [Edge::Rise, Edge::Fall] {
        let held = Case::Race(Data::Held, edge);
        let widths = sweep_widths((140.0 * PS, 260.0 * PS));
        let found = sweep_limit(held, &widths, &pair_tails(held, 150.0 * PS, 192.0 * PS, &widths), VDD).unwrap();
        println!("race sweep: held data, first D {}, {:.1} ps", edge.adjective(), found / PS);
        assert!((found - 191.0 * PS).abs() < 1e-6 * PS);
    }

    // a held cycle with the first latch at its new value before the pulse is a failed reset, not a missed write
    let held = Case::Race(Data::Held, Edge::Rise);
    let widths = sweep_widths((140.0 * PS, 260.0 * PS));
    let mut tails = pair_tails(held, 150.0 * PS, 192.0 * PS, &widths);
    let h = levels(held, VDD);
    tails[3].0 = tail(h.new, h.new, h.new);
    let error = sweep_limit(held, &widths, &tails, VDD).unwrap_err();
    println!("race sweep: {error}");
    assert!(error.0.contains("sweep at 143.0 ps: the first latch's Q was at 1.200 V before the pulse"), "{error}");
}

#[test]
fn race_sweep_fails_on_an_unreadable_early_cycle() {
    let case = Case::Race(Data::Alternating, Edge::Rise);
    let l = levels(case, VDD);
    let widths = sweep_widths((100.0 * PS, 220.0 * PS));
    let unwritten = (tail(l.new, l.new, l.new), tail(l.second, l.new, l.new));
    for (what, first, second, message) in [
        ("the first latch between the rails before the pulse", tail(0.6, l.new, l.new), unwritten.1, "the first latch's Q was at 0.600 V before the pulse"),
        ("the first latch unsettled after the pulse", tail(l.old, 0.3, 0.9), unwritten.1, "the first latch's Q lay between 0.300 V and 0.900 V"),
        (
            "the second latch at the wrong value before the pulse",
            unwritten.0,
            tail(l.old, l.new, l.new),
            "the second latch's Q was at 0.000 V before the pulse",
        ),
        ("both latches far off the rails", tail(-3.0, 5.0, 7.0), tail(9.0, 9.0, 9.0), "the second latch's Q was at 9.000 V before the pulse"),
    ] {
        let mut tails = race_tails(110.0 * PS, 155.0 * PS, &widths);
        tails[5] = (first, Some(second));
        let error = sweep_limit(case, &widths, &tails, VDD).unwrap_err();
        println!("race sweep, {what}: {error}");
        assert!(error.0.contains(&format!("sweep at 105.0 ps: {message}")), "{error}");
    }

    // a cycle with no second latch
    let mut tails = race_tails(110.0 * PS, 155.0 * PS, &widths);
    tails[2].1 = None;
    assert!(sweep_limit(case, &widths, &tails, VDD).unwrap_err().0.contains("sweep at 102.0 ps: sweep cycle 2 has no second latch"));
}

#[test]
fn race_sweep_fails_on_a_race_below_the_first_safe_width() {
    let case = Case::Race(Data::Alternating, Edge::Rise);
    let l = levels(case, VDD);
    let widths = sweep_widths((100.0 * PS, 220.0 * PS));
    let written = tail(l.old, l.new, l.new);

    // a race among the unwritten cycles, one just under the safe run and one at the first width with no unwritten cycle before it
    for (safe_from, index, second, message) in [
        (110.0, 5, tail(l.second, l.new, l.new), "sweep at 105.0 ps: raced below the first width that does not race"),
        (110.0, 9, tail(l.second, 0.4, 0.8), "sweep at 109.0 ps: unsettled, counted as a race below the first width that does not race"),
        (100.0, 0, tail(l.second, l.new, l.new), "sweep at 100.0 ps: raced below the first width that does not race"),
    ] {
        let mut tails = race_tails(safe_from * PS, 155.0 * PS, &widths);
        tails[index] = (written, Some(second));
        let error = sweep_limit(case, &widths, &tails, VDD).unwrap_err();
        println!("race sweep: {error}");
        assert!(error.0.contains(message), "{error}");
    }

    // the same for held data
    let held = Case::Race(Data::Held, Edge::Fall);
    let h = levels(held, VDD);
    let widths = sweep_widths((140.0 * PS, 260.0 * PS));
    let mut tails = pair_tails(held, 150.0 * PS, 204.0 * PS, &widths);
    tails[4] = (tail(h.old, h.new, h.new), Some(tail(h.second, h.new, h.new)));
    assert!(sweep_limit(held, &widths, &tails, VDD).unwrap_err().0.contains("sweep at 144.0 ps: raced below"));
}

// second methods

#[test]
fn sweep_check_at_its_tolerance() {
    assert_eq!(SWEEP_TOLERANCE, 0.10);
    let searched = (72.5 * PS, 80.0 * PS);
    assert!(sweep_check("capture_sweep", String::new(), (73.0 * PS, 80.0 * PS), searched).agrees);
    assert!(sweep_check("capture_sweep", String::new(), (78.9 * PS, 80.0 * PS), searched).agrees);
    // edges within a picosecond of each other can't tell a swap, however well they fit
    assert!(!sweep_check("capture_sweep", String::new(), (79.01 * PS, 80.0 * PS), searched).agrees);
    assert!(!sweep_check("capture_sweep", String::new(), (79.7 * PS, 80.0 * PS), searched).agrees);
    assert!(!sweep_check("capture_sweep", String::new(), (79.8 * PS, 80.0 * PS), searched).agrees);
    assert!(!sweep_check("capture_sweep", String::new(), (72.5 * PS, 71.9 * PS), searched).agrees);

    // within tolerance on both edges, but the swapped pair fits better
    assert!(!sweep_check("capture_sweep", String::new(), (72.5 * PS, 72.1 * PS), searched).agrees);
}

#[test]
fn sweep_check_catches_a_factor_of_2_and_a_swap() {
    let searched = (72.5 * PS, 80.0 * PS);
    assert!(!sweep_check("k", String::new(), (145.0 * PS, 160.0 * PS), searched).agrees);
    assert!(!sweep_check("k", String::new(), (36.3 * PS, 40.0 * PS), searched).agrees);
    assert!(!sweep_check("k", String::new(), (80.0 * PS, 72.5 * PS), searched).agrees);
    assert!(!sweep_check("k", String::new(), (153.8 * PS, 178.7 * PS), (178.7 * PS, 153.8 * PS)).agrees);
    assert!(sweep_check("k", String::new(), (154.0 * PS, 179.0 * PS), (153.8 * PS, 178.7 * PS)).agrees);

    // equal edges can't tell a swap, so they do not agree
    assert!(!sweep_check("k", String::new(), (76.0 * PS, 76.0 * PS), searched).agrees);
}

fn check(key: &str, agrees: bool) -> aglet_char::compare::Check {
    aglet_char::compare::Check {
        key: key.to_string(),
        what: key.to_string(),
        measured: String::new(),
        reference: String::new(),
        tolerance: String::new(),
        agrees,
        detail: String::new(),
    }
}

#[test]
fn listed_disagreements_of_the_window() {
    let listed = listed_rows(&case("pending_listed.txt"), "window").unwrap();
    assert_eq!(listed.len(), 1);
    judge(&[check("capture_sweep", false), check("race_held_sweep", true)], &listed, &case("pending_listed.txt")).unwrap();
    let error = judge(&[check("capture_sweep", true)], &listed, &case("pending_listed.txt")).unwrap_err();
    assert!(error.0.contains("now agrees"), "{error}");
    let error = judge(&[check("race_held_sweep", true)], &listed, &case("pending_listed.txt")).unwrap_err();
    assert!(error.0.contains("which is no comparison"), "{error}");
    let none = listed_rows(&case("pending_none.txt"), "window").unwrap();
    let error = judge(&[check("capture_sweep", false)], &none, &case("pending_none.txt")).unwrap_err();
    assert!(error.0.contains("window:capture_sweep is not in"), "{error}");
    assert!(listed_rows(&case("pending_no_reason.txt"), "window").is_err());
    assert!(listed_rows(&case("pending_listed.txt"), "compare").unwrap().is_empty());
}

// shared permits

#[test]
fn permits_hold_the_count_of_runs_at_once() {
    use std::sync::atomic::{AtomicUsize, Ordering};
    let permits = window::Permits::new(2);
    let (active, most, done) = (AtomicUsize::new(0), AtomicUsize::new(0), AtomicUsize::new(0));
    let items: Vec<usize> = (0..12).collect();
    window::parallel(6, &items, |_| {
        permits.run(|| {
            let now = active.fetch_add(1, Ordering::SeqCst) + 1;
            most.fetch_max(now, Ordering::SeqCst);
            for _ in 0..1000 {
                std::thread::yield_now();
            }
            active.fetch_sub(1, Ordering::SeqCst);
            done.fetch_add(1, Ordering::SeqCst);
        })
    });
    println!("permits: at most {} runs at once", most.load(Ordering::SeqCst));
    assert!(most.load(Ordering::SeqCst) <= 2);
    assert_eq!(done.load(Ordering::SeqCst), 12);
}
