//! Pulse window of the pulsed latch

use crate::bench::{self, Cell, Drive};
use crate::compare::{self, pair_agrees, pair_fit, Check};
use crate::error::{Error, Result};
use crate::fail;
use crate::netlist;
use crate::search::{narrow, Bracket, Edge, Narrowed};
use crate::spice::{self, check_finished, parse_values, read_corners, seconds, trim, Analysis, Corner, Deck, Models, Values};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Condvar, Mutex};

pub const CELL: &str = "aglet_pulse_latch_1";
pub const CORNERS: [&str; 3] = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"];
/// The corner of the second methods.
pub const TYPICAL: &str = "typ_1p20V_25C";
/// The storage node of the schematic, set by `.ic` in every search run.
pub const STORAGE: &str = "x";

// bench timing
const OPEN: f64 = 0.5e-9;
/// D settles this long before P's opening edge.
pub const D_LEAD: f64 = 300e-12;
/// Q is judged for `WATCH`, starting this long after P's closing edge.
pub const SETTLE: f64 = 0.5e-9;
pub const WATCH: f64 = 0.3e-9;
/// Q's old value is read this long before P's opening edge, before P's ramp starts.
const BEFORE: f64 = 20e-12;
/// The 10% band of a rail.
pub const BAND: f64 = 0.1;

// step limits
pub const RUN_STEPS: usize = 6_000;
pub const SWEEP_STEPS: usize = 60_000;

// width sweeps of the second method
pub const SWEEP_STEP: f64 = 1e-12;
pub const CAPTURE_SWEEP: (f64, f64) = (40e-12, 120e-12);
pub const HELD_SWEEP: (f64, f64) = (140e-12, 260e-12);
pub const ALTERNATING_SWEEP: (f64, f64) = (100e-12, 220e-12);
/// Widths per sweep deck, so that the decks of one sweep run side by side.
pub const SWEEP_CHUNK: usize = 30;
/// The reset pulse of a sweep cycle, wide enough for the second latch to follow the first.
pub const RESET_WIDTH: f64 = 0.6e-9;
/// A sweep and a search agree within this share of the search's figure.
pub const SWEEP_TOLERANCE: f64 = 0.10;

/// ngspice runs at once.
pub const WORKERS: usize = 2;

const EDGES: [Edge; 2] = [Edge::Rise, Edge::Fall];
const DATA: [Data; 2] = [Data::Held, Data::Alternating];

/// The widenings of both searches, in seconds.
fn widenings() -> Vec<f64> {
    vec![40e-12, 40e-12, 80e-12, 160e-12, 320e-12]
}

/// The capture search. The narrowest pulse simulated has its 50% points 10 ps apart.
pub fn capture_bracket() -> Bracket {
    Bracket { low: 40e-12, high: 80e-12, widenings: widenings(), resolution: 1.5e-12, floor: 10e-12 }
}

/// The race search starts `RACE_MARGIN` above the corner's capture limit and never goes below that.
/// Under alternating data a pulse near the capture limit leaves the second latch at the first latch's new value because it captures nothing while its D moves, which is no race.
pub fn race_bracket(capture: f64) -> Bracket {
    let floor = capture * (1.0 + RACE_MARGIN);
    Bracket { low: floor, high: floor + 40e-12, widenings: widenings(), resolution: 1.5e-12, floor }
}

/// The share of the capture limit by which the race searches start above it.
pub const RACE_MARGIN: f64 = 0.25;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Data {
    /// The second latch holds the first latch's old value.
    Held,
    /// The second latch holds the opposite of the first latch's old value.
    Alternating,
}

impl Data {
    pub fn name(self) -> &'static str {
        match self {
            Data::Held => "held",
            Data::Alternating => "alternating",
        }
    }
}

/// One search. A race case names the edge of the first latch's `D`.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Case {
    Capture(Edge),
    Race(Data, Edge),
}

impl Case {
    pub fn name(self) -> String {
        match self {
            Case::Capture(edge) => format!("capture_{}", edge.name()),
            Case::Race(data, edge) => format!("race_{}_{}", data.name(), edge.name()),
        }
    }

    pub fn describe(self) -> String {
        match self {
            Case::Capture(edge) => format!("capture, D {}", edge.adjective()),
            Case::Race(data, edge) => format!("race, {} data, first D {}", data.name(), edge.adjective()),
        }
    }
}

/// Old and new values of the first latch's `Q` and the old value of the second latch's, in volts.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Levels {
    pub old: f64,
    pub new: f64,
    pub second: f64,
}

pub fn levels(case: Case, vdd: f64) -> Levels {
    let (edge, data) = match case {
        Case::Capture(edge) => (edge, Data::Held),
        Case::Race(data, edge) => (edge, data),
    };
    let (old, new) = if edge == Edge::Rise { (0.0, vdd) } else { (vdd, 0.0) };
    let second = if data == Data::Held { old } else { new };
    Levels { old, new, second }
}

/// A piecewise-linear clock input from `low` with pulses to `high`, each given by its opening 50% time and its width between 50% points, with linear ramps of `ramp` from rail to rail.
/// A pulse narrower than its ramp is a triangle whose peak stops short of `high`, with the same slopes.
pub fn pulses(low: f64, high: f64, list: &[(f64, f64)], ramp: f64) -> Result<String> {
    let mut points = vec![(0.0, low)];
    for &(open, width) in list {
        if width <= 0.0 {
            fail!("a pulse of {:.1} ps has no width", width * 1e12);
        }
        let begin = open - ramp / 2.0;
        let last = points.last().map_or(0.0, |p: &(f64, f64)| p.0);
        if begin <= last {
            fail!("a pulse opening at {:.1} ps overlaps the one before or time zero", open * 1e12);
        }
        points.push((begin, low));
        if width > ramp {
            points.push((open + ramp / 2.0, high));
            points.push((open + width - ramp / 2.0, high));
        } else {
            points.push((open + width / 2.0, low + (high - low) * (0.5 + width / (2.0 * ramp))));
        }
        points.push((open + width + ramp / 2.0, low));
    }
    let text: Vec<String> = points.iter().map(|&(time, level)| format!("{} {}", seconds(time), trim(level, 4))).collect();
    Ok(format!("pwl({})", text.join(" ")))
}

fn ramp() -> f64 {
    bench::SLEW / 0.6
}

/// An instance with its own nets for `D` and `Q`.
fn instance(cell: &Cell, tag: &str, d: &str, q: &str) -> Result<String> {
    let mut words = vec![format!("x_{tag}")];
    for port in &cell.ports {
        words.push(match port.as_str() {
            "D" => d.to_string(),
            "Q" => q.to_string(),
            "P" => "p".to_string(),
            "PB" => "pb".to_string(),
            "VDD" => "vdd".to_string(),
            "VSS" => "vss".to_string(),
            other => fail!("{}: no window bench connection for port {other}", cell.name),
        });
    }
    words.push(cell.name.clone());
    Ok(words.join(" "))
}

/// The pulsed latch from its netlist, which must hold the storage node.
pub fn latch(netlist: &Path) -> Result<Cell> {
    if !netlist.is_file() {
        fail!("{} does not exist; run `signoff extract signoff/aglet.toml {CELL}` first", netlist.display());
    }
    let cell = Cell::new(CELL, netlist)?;
    if cell.drive != Drive::Pulse {
        fail!("{}: {CELL} has no P input", netlist.display());
    }
    let subckt = netlist::read_subckt(netlist, CELL)?;
    let node = STORAGE;
    if !subckt.transistors.iter().any(|t| [&t.drain, &t.gate, &t.source].iter().any(|n| *n == node)) {
        fail!("{}: {CELL} has no storage node {node}", netlist.display());
    }
    Ok(cell)
}

/// `Q` before the pulse and its least and greatest value while it is judged.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Tail {
    pub before: f64,
    pub low: f64,
    pub high: f64,
}

/// The rail within whose band every judged value of `Q` lies, or `None`.
pub fn rail(tail: Tail, vdd: f64) -> Option<f64> {
    let band = BAND * vdd;
    [0.0, vdd].into_iter().find(|&level| tail.low >= level - band && tail.high <= level + band)
}

fn near(value: f64, level: f64, vdd: f64) -> bool {
    (value - level).abs() <= BAND * vdd
}

fn volts(value: f64) -> String {
    format!("{value:.3} V")
}

/// What one run showed.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Verdict {
    /// Q settled at the value of a narrow pulse: the old value (capture), or the first latch's old value in the second latch (race).
    Narrow,
    /// Q settled at the value of a wide pulse: the new value (capture), or the first latch's new value in the second latch (race).
    Wide,
    /// Q had not settled within a rail's band while it was judged.
    Unsettled,
}

impl Verdict {
    /// Whether the run counts as wide. An unsettled Q never counts as the passing side, so it counts as not written for capture and as a race for a race.
    pub fn wide(self, case: Case) -> bool {
        match (self, case) {
            (Verdict::Wide, _) => true,
            (Verdict::Narrow, _) => false,
            (Verdict::Unsettled, Case::Capture(_)) => false,
            (Verdict::Unsettled, Case::Race(..)) => true,
        }
    }

    pub fn describe(self, case: Case) -> &'static str {
        match (self, case) {
            (Verdict::Wide, Case::Capture(_)) => "written",
            (Verdict::Narrow, Case::Capture(_)) => "not written",
            (Verdict::Unsettled, Case::Capture(_)) => "unsettled, counted as not written",
            (Verdict::Wide, Case::Race(..)) => "raced",
            (Verdict::Narrow, Case::Race(..)) => "kept the old value",
            (Verdict::Unsettled, Case::Race(..)) => "unsettled, counted as a race",
        }
    }
}

/// Whether the latch took the new value. Q must hold the old value before the pulse.
pub fn written(tail: Tail, levels: Levels, vdd: f64) -> Result<Verdict> {
    if !near(tail.before, levels.old, vdd) {
        fail!("Q was at {} before the pulse, not at the old value {}", volts(tail.before), volts(levels.old));
    }
    Ok(match rail(tail, vdd) {
        Some(level) if level == levels.new => Verdict::Wide,
        Some(_) => Verdict::Narrow,
        None => Verdict::Unsettled,
    })
}

/// What a race run showed of the pair.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Pair {
    /// The first latch kept its old value, so the pulse is under its capture limit and the second latch is not judged.
    Unwritten,
    /// The first latch took its new value, and the second latch did this.
    Written(Verdict),
}

/// What a race run showed. Both latches must hold their old values before the pulse, and the first must settle at a rail after it.
pub fn pair(first: Tail, second: Tail, levels: Levels, vdd: f64) -> Result<Pair> {
    if !near(second.before, levels.second, vdd) {
        fail!("the second latch's Q was at {} before the pulse, not at its old value {}", volts(second.before), volts(levels.second));
    }
    if !near(first.before, levels.old, vdd) {
        fail!("the first latch's Q was at {} before the pulse, not at its old value {}", volts(first.before), volts(levels.old));
    }
    match rail(first, vdd) {
        Some(level) if level == levels.new => {}
        Some(_) => return Ok(Pair::Unwritten),
        None => fail!("the first latch's Q lay between {} and {} after the pulse, unsettled", volts(first.low), volts(first.high)),
    }
    Ok(Pair::Written(match rail(second, vdd) {
        Some(level) if level == levels.new => Verdict::Wide,
        Some(_) => Verdict::Narrow,
        None => Verdict::Unsettled,
    }))
}

/// Whether the second latch took the first latch's new value in the same pulse. The first latch must take its new value too.
pub fn raced(first: Tail, second: Tail, levels: Levels, vdd: f64) -> Result<Verdict> {
    match pair(first, second, levels, vdd)? {
        Pair::Written(verdict) => Ok(verdict),
        Pair::Unwritten => fail!("the first latch kept its old value, so the pulse is under its capture limit"),
    }
}

fn supplies(vdd: f64) -> Vec<String> {
    vec!["vvss vss 0 0".to_string(), format!("vvdd vdd 0 {}", trim(vdd, 4))]
}

fn clock(vdd: f64, list: &[(f64, f64)]) -> Result<Vec<String>> {
    Ok(vec![format!("vp p 0 {}", pulses(0.0, vdd, list, ramp())?), format!("vpb pb 0 {}", pulses(vdd, 0.0, list, ramp())?)])
}

/// Measurements of one tail of `Q` on net `net`, printed with the suffix `tag`.
fn tail_measures(net: &str, tag: &str, open: f64, close: f64) -> Vec<String> {
    let window = format!("from={} to={}", seconds(close + SETTLE), seconds(close + SETTLE + WATCH));
    vec![
        format!("meas tran m_before_{tag} find v({net}) at={}", seconds(open - BEFORE)),
        format!("meas tran m_low_{tag} min v({net}) {window}"),
        format!("meas tran m_high_{tag} max v({net}) {window}"),
        format!("let q_before_{tag} = m_before_{tag}"),
        format!("let q_low_{tag} = m_low_{tag}"),
        format!("let q_high_{tag} = m_high_{tag}"),
    ]
}

fn tail_names(tag: &str) -> Vec<String> {
    ["q_before", "q_low", "q_high"].iter().map(|name| format!("{name}_{tag}")).collect()
}

pub fn read_tail(values: &Values, tag: &str) -> Result<Tail> {
    let get = |name: &str| values.get(&format!("{name}_{tag}")).copied().ok_or_else(|| Error(format!("no value of {name}_{tag}")));
    Ok(Tail { before: get("q_before")?, low: get("q_low")?, high: get("q_high")? })
}

/// One search run. Each latch starts from its old value set on the storage node, and D moves `D_LEAD` before a pulse of `width`.
pub fn deck(cell: &Cell, corner: &Corner, case: Case, width: f64) -> Result<Deck> {
    let vdd = corner.vdd;
    let levels = levels(case, vdd);
    let close = OPEN + width;
    let stop = close + SETTLE + WATCH;
    let storage = |level: f64| trim(vdd - level, 4);

    let mut circuit = supplies(vdd);
    circuit.extend(clock(vdd, &[(OPEN, width)])?);
    circuit.push(format!("vd d_a 0 {}", bench::pwl(levels.old, &[(OPEN - D_LEAD, levels.new)], ramp())?));
    let mut control = tail_measures("q_a", "a", OPEN, close);
    let mut required = tail_names("a");
    match case {
        Case::Capture(_) => {
            circuit.push(instance(cell, "a", "d_a", "q_a")?);
            circuit.push(format!("cload q_a 0 {}f", trim(bench::LOAD * 1e15, 4)));
            circuit.push(format!(".ic v(x_a.{STORAGE})={}", storage(levels.old)));
        }
        Case::Race(..) => {
            circuit.push(instance(cell, "a", "d_a", "q_a")?);
            circuit.push(instance(cell, "b", "q_a", "q_b")?);
            circuit.push(format!("cload q_b 0 {}f", trim(bench::LOAD * 1e15, 4)));
            circuit.push(format!(".ic v(x_a.{STORAGE})={} v(x_b.{STORAGE})={}", storage(levels.old), storage(levels.second)));
            control.extend(tail_measures("q_b", "b", OPEN, close));
            required.extend(tail_names("b"));
        }
    }
    Ok(Deck {
        title: format!("aglet window {} of {}, P {:.2} ps", case.describe(), cell.name, width * 1e12),
        corner: corner.clone(),
        netlists: vec![cell.netlist.clone()],
        circuit,
        analysis: Analysis::Transient { stop, step_limit: RUN_STEPS },
        control,
        required,
        optional: vec![],
    })
}

/// The values of a run's log, as `Deck::run` reads them.
pub fn read_log(deck: &Deck, log: &str) -> Result<Values> {
    let mut required = deck.required.clone();
    required.extend(["steps".to_string(), "tran_end".to_string()]);
    let values = parse_values(log, &required, &deck.optional)?;
    if let Analysis::Transient { stop, step_limit } = deck.analysis {
        check_finished(&values, stop, step_limit)?;
    }
    Ok(values)
}

/// The verdict of one run.
pub fn verdict(values: &Values, case: Case, vdd: f64) -> Result<Verdict> {
    let levels = levels(case, vdd);
    match case {
        Case::Capture(_) => written(read_tail(values, "a")?, levels, vdd),
        Case::Race(..) => raced(read_tail(values, "a")?, read_tail(values, "b")?, levels, vdd),
    }
}

/// The limit of one case and the bracket that it came from.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Limit {
    /// The least width that writes, or the widest width that does not race.
    pub width: f64,
    pub bracket: (f64, f64),
    pub runs: usize,
}

/// Search one case's limit. `wide` tells whether a width writes (capture) or races (race), which holds at wide pulses.
pub fn search(case: Case, bracket: &Bracket, mut wide: impl FnMut(f64) -> Result<bool>) -> Result<Limit> {
    let narrowed = narrow(bracket, |width| Ok(!wide(width)?))?;
    let ps = |t: f64| format!("{:.1} ps", t * 1e12);
    match (narrowed, case) {
        (Narrowed::Bracket { low, high, runs }, Case::Capture(_)) => Ok(Limit { width: high, bracket: (low, high), runs }),
        (Narrowed::Bracket { low, high, runs }, Case::Race(..)) => Ok(Limit { width: low, bracket: (low, high), runs }),
        (Narrowed::Open { low, high, low_holds, high_fails, .. }, Case::Capture(_)) => match (low_holds, high_fails) {
            (false, _) => fail!("never brackets, a pulse of {} already writes the latch", ps(low)),
            (true, false) => fail!("never brackets, no pulse up to {} writes the latch", ps(high)),
            (true, true) => fail!("never brackets between {} and {}", ps(low), ps(high)),
        },
        (Narrowed::Open { low, high, low_holds, high_fails, .. }, Case::Race(..)) => match (low_holds, high_fails) {
            (false, _) => fail!(
                "never brackets, the second latch takes the first latch's new value already at {}, {:.0}% above the capture limit, so the window is narrower than that",
                ps(low),
                RACE_MARGIN * 100.0
            ),
            (true, false) => fail!("never brackets, the second latch keeps the first latch's old value up to {}", ps(high)),
            (true, true) => fail!("never brackets between {} and {}", ps(low), ps(high)),
        },
    }
}

/// The greatest value and its key. Of equal values the first is kept.
pub fn widest<K: Copy>(values: impl IntoIterator<Item = (K, f64)>) -> Option<(K, f64)> {
    values.into_iter().fold(None, |best, (key, value)| match best {
        Some((_, top)) if top >= value => best,
        _ => Some((key, value)),
    })
}

/// The least value and its key. Of equal values the first is kept.
pub fn narrowest<K: Copy>(values: impl IntoIterator<Item = (K, f64)>) -> Option<(K, f64)> {
    values.into_iter().fold(None, |best, (key, value)| match best {
        Some((_, least)) if least <= value => best,
        _ => Some((key, value)),
    })
}

/// Every limit of one corner.
#[derive(Debug, Clone, PartialEq)]
pub struct Window {
    pub capture: BTreeMap<Edge, Limit>,
    pub race: BTreeMap<(Data, Edge), Limit>,
}

impl Window {
    /// The capture limit, the wider of the two edges.
    pub fn capture_limit(&self) -> (Edge, f64) {
        widest(self.capture.iter().map(|(&edge, limit)| (edge, limit.width))).expect("a window has both capture edges")
    }

    /// The race limit of one kind of data, the narrower of the two edges.
    pub fn race_limit_of(&self, data: Data) -> (Edge, f64) {
        narrowest(self.race.iter().filter(|((d, _), _)| *d == data).map(|(&(_, edge), limit)| (edge, limit.width))).expect("a window has both race edges")
    }

    /// The race limit, the narrowest of all four.
    pub fn race_limit(&self) -> ((Data, Edge), f64) {
        narrowest(self.race.iter().map(|(&key, limit)| (key, limit.width))).expect("a window has its races")
    }

    /// The room between the capture limit and the race limit as printed, negative when the window is empty.
    pub fn room(&self) -> f64 {
        room(self.race_limit().1, self.capture_limit().1)
    }
}

/// The widest capture limit and the narrowest race limit over all corners, by corner index.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Across {
    pub capture: (usize, f64),
    pub race: (usize, f64),
}

impl Across {
    pub fn new(windows: &[Window]) -> Result<Across> {
        let capture = widest(windows.iter().enumerate().map(|(i, w)| (i, w.capture_limit().1)));
        let race = narrowest(windows.iter().enumerate().map(|(i, w)| (i, w.race_limit().1)));
        match (capture, race) {
            (Some(capture), Some(race)) => Ok(Across { capture, race }),
            _ => fail!("no corner was measured"),
        }
    }

    /// The room between the widest capture limit and the narrowest race limit as printed.
    pub fn room(&self) -> f64 {
        room(self.race.1, self.capture.1)
    }
}

/// Run `work` over `items` on `jobs` threads, in any order, with results in the order of the items.
pub fn parallel<T: Sync, R: Send>(jobs: usize, items: &[T], work: impl Fn(&T) -> R + Sync) -> Vec<R> {
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<R>>> = Mutex::new((0..items.len()).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..jobs.max(1) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(item) = items.get(index) else {
                    break;
                };
                let result = work(item);
                results.lock().expect("no worker panics while holding the results")[index] = Some(result);
            });
        }
    });
    results.into_inner().expect("workers are done").into_iter().map(|r| r.expect("every item ran")).collect()
}

/// A count of ngspice runs that may go at once, shared by the searches and the sweeps.
pub struct Permits {
    free: Mutex<usize>,
    freed: Condvar,
}

impl Permits {
    pub fn new(count: usize) -> Permits {
        Permits { free: Mutex::new(count.max(1)), freed: Condvar::new() }
    }

    /// Wait for a permit, do `work` and give the permit back.
    pub fn run<R>(&self, work: impl FnOnce() -> R) -> R {
        let mut free = self.free.lock().expect("no worker panics while holding the permits");
        while *free == 0 {
            free = self.freed.wait(free).expect("no worker panics while holding the permits");
        }
        *free -= 1;
        drop(free);
        let result = work();
        *self.free.lock().expect("no worker panics while holding the permits") += 1;
        self.freed.notify_one();
        result
    }
}

/// Search every case at every corner, the captures first and then the races from each corner's capture limit.
/// `simulate` runs one width of one case at one corner, with the count of that search's run, and tells whether it wrote or raced.
pub fn measure(corners: &[String], jobs: usize, simulate: impl Fn(usize, Case, f64, usize) -> Result<bool> + Sync) -> Vec<Result<Window>> {
    let run = |corner: usize, case: Case, bracket: &Bracket| -> Result<Limit> {
        let mut count = 0;
        let limit = search(case, bracket, |width| {
            count += 1;
            simulate(corner, case, width, count)
        })
        .map_err(|e| Error(format!("{} {}: {e}", corners[corner], case.describe())))?;
        println!("window: {} {}: {:.1} ps after {} runs", corners[corner], case.describe(), limit.width * 1e12, limit.runs);
        Ok(limit)
    };

    // captures
    let tasks: Vec<(usize, Edge)> = (0..corners.len()).flat_map(|c| EDGES.map(|e| (c, e))).collect();
    let found = parallel(jobs, &tasks, |&(corner, edge)| run(corner, Case::Capture(edge), &capture_bracket()));
    let mut captures: Vec<BTreeMap<Edge, Limit>> = vec![BTreeMap::new(); corners.len()];
    let mut failures: Vec<Vec<String>> = vec![Vec::new(); corners.len()];
    for (&(corner, edge), result) in tasks.iter().zip(found) {
        match result {
            Ok(limit) => {
                captures[corner].insert(edge, limit);
            }
            Err(e) => failures[corner].push(e.0),
        }
    }

    // races from each corner's capture limit
    let limits: Vec<Option<f64>> =
        captures.iter().map(|c| (c.len() == EDGES.len()).then(|| widest(c.iter().map(|(&e, l)| (e, l.width))).expect("both edges").1)).collect();
    let tasks: Vec<(usize, Data, Edge)> =
        (0..corners.len()).filter(|&c| limits[c].is_some()).flat_map(|c| DATA.into_iter().flat_map(move |d| EDGES.map(move |e| (c, d, e)))).collect();
    let found = parallel(jobs, &tasks, |&(corner, data, edge)| run(corner, Case::Race(data, edge), &race_bracket(limits[corner].expect("filtered"))));
    let mut races: Vec<BTreeMap<(Data, Edge), Limit>> = vec![BTreeMap::new(); corners.len()];
    for (&(corner, data, edge), result) in tasks.iter().zip(found) {
        match result {
            Ok(limit) => {
                races[corner].insert((data, edge), limit);
            }
            Err(e) => failures[corner].push(e.0),
        }
    }

    (0..corners.len())
        .map(|c| if failures[c].is_empty() { Ok(Window { capture: captures[c].clone(), race: races[c].clone() }) } else { Err(Error(failures[c].join("; "))) })
        .collect()
}

// width sweeps

/// The fixed range of each sweep at the typical corner.
pub fn sweep_range(case: Case) -> (f64, f64) {
    match case {
        Case::Capture(_) => CAPTURE_SWEEP,
        Case::Race(Data::Held, _) => HELD_SWEEP,
        Case::Race(Data::Alternating, _) => ALTERNATING_SWEEP,
    }
}

/// The widths of a sweep from `range.0` to `range.1` in steps of `SWEEP_STEP`.
pub fn sweep_widths(range: (f64, f64)) -> Vec<f64> {
    let count = ((range.1 - range.0) / SWEEP_STEP).round() as usize;
    (0..=count).map(|k| range.0 + k as f64 * SWEEP_STEP).collect()
}

/// One transient that tries every width in turn. Each cycle sets the latches by real writes, with no `.ic`: a wide reset pulse, then for alternating data the pulse under test once to set it up, then the pulse under test.
/// A capture sweep judges one latch, a race sweep a pair.
pub fn sweep_deck(cell: &Cell, corner: &Corner, case: Case, widths: &[f64], first: usize) -> Result<Deck> {
    let vdd = corner.vdd;
    let levels = levels(case, vdd);
    let Some(widest) = widths.iter().cloned().reduce(f64::max) else {
        fail!("a sweep with no widths");
    };
    let (pair, race) = match case {
        Case::Capture(_) => (false, false),
        Case::Race(Data::Held, _) => (true, false),
        Case::Race(Data::Alternating, _) => (true, true),
    };

    // one cycle: the reset write, for alternating data the set-up write of the old value, then the write under test
    let gap = 0.1e-9;
    let reset_data = 0.05e-9;
    let reset_open = reset_data + D_LEAD;
    let set_up_data = reset_open + RESET_WIDTH + gap;
    let set_up_open = set_up_data + D_LEAD;
    let (test_data, test_open) = if race { (set_up_open + widest + gap, set_up_open + widest + gap + D_LEAD) } else { (set_up_data, set_up_open) };
    let period = test_open + widest + SETTLE + WATCH + 0.05e-9;

    // An alternating cycle resets both latches to the new value and writes the old one into the first, so the second holds the opposite of the first's old value.
    let reset = if race { levels.new } else { levels.old };
    let mut list = Vec::new();
    let mut data = Vec::new();
    let mut control = Vec::new();
    let mut required = Vec::new();
    for (k, &width) in widths.iter().enumerate() {
        let begin = k as f64 * period;
        data.push((begin + reset_data, reset));
        list.push((begin + reset_open, RESET_WIDTH));
        if race {
            data.push((begin + set_up_data, levels.old));
            list.push((begin + set_up_open, width));
        }
        data.push((begin + test_data, levels.new));
        list.push((begin + test_open, width));
        let index = first + k;
        let close = begin + test_open + width;
        control.extend(tail_measures("q_a", &format!("a_{index:03}"), begin + test_open, close));
        required.extend(tail_names(&format!("a_{index:03}")));
        if pair {
            control.extend(tail_measures("q_b", &format!("b_{index:03}"), begin + test_open, close));
            required.extend(tail_names(&format!("b_{index:03}")));
        }
    }
    let stop = widths.len() as f64 * period;

    let mut circuit = supplies(vdd);
    circuit.extend(clock(vdd, &list)?);
    circuit.push(format!("vd d_a 0 {}", bench::pwl(reset, &data, ramp())?));
    circuit.push(instance(cell, "a", "d_a", "q_a")?);
    if pair {
        circuit.push(instance(cell, "b", "q_a", "q_b")?);
        circuit.push(format!("cload q_b 0 {}f", trim(bench::LOAD * 1e15, 4)));
    } else {
        circuit.push(format!("cload q_a 0 {}f", trim(bench::LOAD * 1e15, 4)));
    }
    Ok(Deck {
        title: format!("aglet window sweep, {} of {}, P from {:.1} to {:.1} ps", case.describe(), cell.name, widths[0] * 1e12, widths[widths.len() - 1] * 1e12),
        corner: corner.clone(),
        netlists: vec![cell.netlist.clone()],
        circuit,
        analysis: Analysis::Transient { stop, step_limit: SWEEP_STEPS },
        control,
        required,
        optional: vec![],
    })
}

/// The tails of sweep cycle `index`, the second latch's too for a race.
pub fn sweep_tails(values: &Values, case: Case, index: usize) -> Result<(Tail, Option<Tail>)> {
    let first = read_tail(values, &format!("a_{index:03}"))?;
    let second = match case {
        Case::Capture(_) => None,
        Case::Race(..) => Some(read_tail(values, &format!("b_{index:03}"))?),
    };
    Ok((first, second))
}

/// What race sweep cycle `index` showed. Under the capture limit an alternating cycle's set-up write, made with the width under test, leaves the first latch at its reset value, the new one, so such a cycle was not written either.
fn sweep_pair(case: Case, index: usize, first: Tail, second: Option<Tail>, levels: Levels, vdd: f64) -> Result<Pair> {
    let Some(second) = second else {
        fail!("sweep cycle {index} has no second latch");
    };
    let alternating = matches!(case, Case::Race(Data::Alternating, _));
    if alternating && near(first.before, levels.new, vdd) && rail(first, vdd) == Some(levels.new) && near(second.before, levels.second, vdd) {
        return Ok(Pair::Unwritten);
    }
    pair(first, second, levels, vdd)
}

/// The limit that a sweep shows, from the tails of its cycles in order of width.
/// A capture sweep gives the least width from which every wider one writes, and needs a width that does not write below it.
/// A race sweep gives the widest width of the first run of widths that do not race, and needs a race above it.
/// Below that run only cycles in which the first latch was not written are passed over, because their widths lie under its capture limit.
/// A race below the run, a cycle that can't be read and a first latch not written within the run each fail the sweep, naming the width.
pub fn sweep_limit(case: Case, widths: &[f64], tails: &[(Tail, Option<Tail>)], vdd: f64) -> Result<f64> {
    if widths.len() != tails.len() || widths.is_empty() {
        fail!("a sweep of {} widths gave {} cycles", widths.len(), tails.len());
    }
    let levels = levels(case, vdd);
    let ps = |t: f64| format!("{:.1} ps", t * 1e12);
    match case {
        Case::Capture(_) => {
            let mut verdicts = Vec::new();
            for (width, (tail, _)) in widths.iter().zip(tails) {
                let found = written(*tail, levels, vdd).map_err(|e| Error(format!("sweep at {}: {e}", ps(*width))))?;
                verdicts.push(found.wide(case));
            }
            let Some(last_miss) = verdicts.iter().rposition(|&w| !w) else {
                fail!("every width of the sweep from {} writes, so it does not reach the capture limit", ps(widths[0]));
            };
            if last_miss + 1 == widths.len() {
                fail!("no width of the sweep up to {} writes from there on", ps(widths[widths.len() - 1]));
            }
            Ok(widths[last_miss + 1])
        }
        Case::Race(..) => {
            let mut safe_seen = false;
            for (k, (width, (first, second))) in widths.iter().zip(tails).enumerate() {
                let found = sweep_pair(case, k, *first, *second, levels, vdd).map_err(|e| Error(format!("sweep at {}: {e}", ps(*width))))?;
                match (safe_seen, found) {
                    (false, Pair::Unwritten) => {}
                    (_, Pair::Written(verdict)) if !verdict.wide(case) => safe_seen = true,
                    (false, Pair::Written(verdict)) => fail!("sweep at {}: {} below the first width that does not race", ps(*width), verdict.describe(case)),
                    (true, Pair::Written(_)) => return Ok(widths[k - 1]),
                    (true, Pair::Unwritten) => fail!("sweep at {}: the first latch kept its old value above a width that wrote it", ps(*width)),
                }
            }
            if safe_seen {
                fail!("no width of the sweep up to {} races", ps(widths[widths.len() - 1]));
            }
            fail!(
                "the first latch is written at no width of the sweep from {} to {}, so none keeps the first latch's old value in the second",
                ps(widths[0]),
                ps(widths[widths.len() - 1])
            )
        }
    }
}

/// A sweep's pair of edges against the search's pair, each edge within tolerance and the matched pair closer than the swapped one.
pub fn sweep_check(key: &str, what: String, swept: (f64, f64), searched: (f64, f64)) -> Check {
    let (matched, swapped) = pair_fit(swept, searched);
    let ps = |t: f64| format!("{:.1} ps", t * 1e12);
    Check {
        key: key.to_string(),
        what,
        measured: format!("{} and {}", ps(swept.0), ps(swept.1)),
        reference: format!("{} and {}", ps(searched.0), ps(searched.1)),
        tolerance: format!("{:.0}% each, and matched closer than swapped", SWEEP_TOLERANCE * 100.0),
        agrees: pair_agrees(swept, searched, SWEEP_TOLERANCE),
        detail: format!("(matched {matched:.4}, swapped {swapped:.4})"),
    }
}

/// Fail on a disagreement that the pending list does not name as `window:KEY`, and on a row that names no disagreement.
pub fn judge(checks: &[Check], listed: &BTreeMap<String, String>, pending: &Path) -> Result<()> {
    compare::judge_group("window", checks, listed, pending)
}

// command

#[derive(Debug, Clone)]
pub struct Options {
    pub limits: PathBuf,
    pub extracted: PathBuf,
    pub out: PathBuf,
    pub pending: PathBuf,
    pub jobs: usize,
    /// The command line that the report names.
    pub command: String,
}

/// One sweep deck: a case at the typical corner over a share of its widths.
#[derive(Debug, Clone)]
struct SweepPart {
    case: Case,
    first: usize,
    widths: Vec<f64>,
}

/// The sweeps split into decks of at most `SWEEP_CHUNK` widths, as even as they go.
fn sweep_parts() -> Vec<SweepPart> {
    let mut parts = Vec::new();
    let cases = EDGES.map(Case::Capture).into_iter().chain(DATA.into_iter().flat_map(|d| EDGES.map(|e| Case::Race(d, e))));
    for case in cases {
        let widths = sweep_widths(sweep_range(case));
        let count = widths.len().div_ceil(SWEEP_CHUNK);
        let size = widths.len().div_ceil(count);
        for (k, chunk) in widths.chunks(size).enumerate() {
            parts.push(SweepPart { case, first: k * size, widths: chunk.to_vec() });
        }
    }
    parts
}

pub fn run(options: &Options) -> Result<()> {
    let netlist = options.extracted.join(format!("{CELL}.spice"));
    let cell = latch(&netlist)?;
    let corners = read_corners(&options.limits, &CORNERS)?;
    let listed = compare::listed_rows(&options.pending, "window")?;
    let models = Models::from_environment()?;
    println!("window: {CELL} from {}", netlist.display());
    if options.out.exists() {
        std::fs::remove_dir_all(&options.out).map_err(|e| Error(format!("{}: {e}", options.out.display())))?;
    }
    let typical = corners.iter().position(|c| c.name == TYPICAL).expect("the corners hold the typical one");

    // searches and sweeps side by side, never more than `jobs` ngspice runs at once
    let permits = Permits::new(options.jobs);
    let names: Vec<String> = corners.iter().map(|c| c.name.clone()).collect();
    let simulate = |corner: usize, case: Case, width: f64, count: usize| -> Result<bool> {
        let corner = &corners[corner];
        let folder = options.out.join(&corner.name).join(format!("{}_{count:02}", case.name()));
        let deck = deck(&cell, corner, case, width)?;
        let values = permits.run(|| deck.run(&models, &folder))?;
        let found = verdict(&values, case, corner.vdd).map_err(|e| Error(format!("P of {:.2} ps: {e}", width * 1e12)))?;
        println!("window: {} {}, P {:.2} ps: {}", corner.name, case.describe(), width * 1e12, found.describe(case));
        Ok(found.wide(case))
    };
    let parts = sweep_parts();
    let (windows, sweeps) = std::thread::scope(|scope| {
        let sweeps = scope.spawn(|| {
            parallel(options.jobs, &parts, |part| -> Result<Vec<(Tail, Option<Tail>)>> {
                let corner = &corners[typical];
                let folder = options.out.join(&corner.name).join(format!("sweep_{}_{:03}", part.case.name(), part.first));
                let deck = sweep_deck(&cell, corner, part.case, &part.widths, part.first)?;
                let values = permits.run(|| deck.run(&models, &folder))?;
                let tails = (0..part.widths.len()).map(|k| sweep_tails(&values, part.case, part.first + k)).collect::<Result<Vec<_>>>()?;
                println!(
                    "window: {} sweep, {}, P from {:.0} to {:.0} ps done",
                    corner.name,
                    part.case.describe(),
                    part.widths[0] * 1e12,
                    part.widths[part.widths.len() - 1] * 1e12
                );
                Ok(tails)
            })
        });
        let windows = measure(&names, options.jobs, simulate);
        (windows, sweeps.join().expect("the sweeps do not panic"))
    });

    // failures
    let mut failures: Vec<String> = windows.iter().filter_map(|w| w.as_ref().err().map(|e| e.0.clone())).collect();
    failures.extend(sweeps.iter().filter_map(|s| s.as_ref().err().map(|e| format!("sweep: {}", e.0))));
    if !failures.is_empty() {
        for failure in &failures {
            println!("window: FAIL {failure}");
        }
        fail!("{} of the window's measurements failed, so nothing was written", failures.len());
    }
    let windows: Vec<Window> = windows.into_iter().map(|w| w.expect("failures were handled")).collect();
    let across = Across::new(&windows)?;

    // second methods at the typical corner
    let mut swept: BTreeMap<Case, (Vec<f64>, Vec<(Tail, Option<Tail>)>)> = BTreeMap::new();
    for (part, tails) in parts.iter().zip(sweeps) {
        let entry = swept.entry(part.case).or_default();
        entry.0.extend(&part.widths);
        entry.1.extend(tails.expect("failures were handled"));
    }
    let vdd = corners[typical].vdd;
    let limit = |case: Case| -> Result<f64> {
        let (widths, tails) = &swept[&case];
        sweep_limit(case, widths, tails, vdd).map_err(|e| Error(format!("{} sweep, {}: {e}", TYPICAL, case.describe())))
    };
    let window = &windows[typical];
    let mut checks = Vec::new();
    for (key, what, rise, fall) in [
        ("capture_sweep", "least capture width, D rising and falling".to_string(), Case::Capture(Edge::Rise), Case::Capture(Edge::Fall)),
        (
            "race_held_sweep",
            "race limit with held data, first D rising and falling".to_string(),
            Case::Race(Data::Held, Edge::Rise),
            Case::Race(Data::Held, Edge::Fall),
        ),
        (
            "race_alternating_sweep",
            "race limit with alternating data, first D rising and falling".to_string(),
            Case::Race(Data::Alternating, Edge::Rise),
            Case::Race(Data::Alternating, Edge::Fall),
        ),
    ] {
        let searched = |case: Case| match case {
            Case::Capture(edge) => window.capture[&edge].width,
            Case::Race(data, edge) => window.race[&(data, edge)].width,
        };
        checks.push(sweep_check(
            key,
            format!("{what}, at `{TYPICAL}`, by a width sweep against the search"),
            (limit(rise)?, limit(fall)?),
            (searched(rise), searched(fall)),
        ));
    }
    for check in &checks {
        let outcome = match (check.agrees, listed.contains_key(&check.key)) {
            (true, _) => "agrees",
            (false, true) => "disagrees, a listed miss",
            (false, false) => "DISAGREES",
        };
        println!("window: {} {outcome}: {}: {} against {}, {} {}", check.key, check.what, check.measured, check.reference, check.tolerance, check.detail);
    }

    // outputs
    let provenance = compare::provenance()?;
    let report = Report { corners: &corners, windows: &windows, across, checks: &checks, listed: &listed, command: &options.command, provenance: &provenance };
    std::fs::create_dir_all(&options.out).map_err(|e| Error(format!("{}: {e}", options.out.display())))?;
    for (name, text) in [("window.toml", report.toml()), ("window.md", report.markdown())] {
        let path = options.out.join(name);
        std::fs::write(&path, text).map_err(|e| Error(format!("{}: {e}", path.display())))?;
        println!("window: wrote {}", path.display());
    }
    judge(&checks, &listed, &options.pending)
}

pub struct Report<'a> {
    pub corners: &'a [Corner],
    pub windows: &'a [Window],
    pub across: Across,
    pub checks: &'a [Check],
    pub listed: &'a BTreeMap<String, String>,
    pub command: &'a str,
    pub provenance: &'a str,
}

fn ps(time: f64) -> String {
    format!("{:.1}", time * 1e12)
}

/// A time as printed to 0.1 ps, so that a room is the difference of the figures as printed.
pub fn tenth(time: f64) -> f64 {
    ps(time).parse::<f64>().expect("a printed time reads back") * 1e-12
}

pub fn room(race: f64, capture: f64) -> f64 {
    tenth(race) - tenth(capture)
}

impl Report<'_> {
    pub fn toml(&self) -> String {
        let mut lines = vec!["# Generated by aglet window".to_string(), format!("# `{}` {}", self.command, self.provenance)];
        lines.push(format!("cell = \"{CELL}\""));
        for (corner, window) in self.corners.iter().zip(self.windows) {
            lines.push(String::new());
            lines.push(format!("[{}]", corner.name));
            lines.push(format!("capture_rise_ps = {}", ps(window.capture[&Edge::Rise].width)));
            lines.push(format!("capture_fall_ps = {}", ps(window.capture[&Edge::Fall].width)));
            lines.push(format!("capture_ps = {}", ps(window.capture_limit().1)));
            for data in DATA {
                for edge in EDGES {
                    lines.push(format!("race_{}_{}_ps = {}", data.name(), edge.name(), ps(window.race[&(data, edge)].width)));
                }
                lines.push(format!("race_{}_ps = {}", data.name(), ps(window.race_limit_of(data).1)));
            }
            lines.push(format!("race_ps = {}", ps(window.race_limit().1)));
            lines.push(format!("room_ps = {}", ps(window.room())));
        }
        lines.push(String::new());
        lines.push("[across]".to_string());
        lines.push(format!("capture_corner = \"{}\"", self.corners[self.across.capture.0].name));
        lines.push(format!("capture_ps = {}", ps(self.across.capture.1)));
        lines.push(format!("race_corner = \"{}\"", self.corners[self.across.race.0].name));
        lines.push(format!("race_ps = {}", ps(self.across.race.1)));
        let across = self.across.room();
        lines.push(format!("room_ps = {}", ps(across)));
        lines.push(format!("fixed_width_fits = {}", across > 0.0));
        lines.join("\n") + "\n"
    }

    pub fn markdown(&self) -> String {
        let mut lines = vec!["<!-- Generated by aglet window -->".to_string(), "# Pulse window of the pulsed latch".to_string(), String::new()];
        let ramp = ramp();
        lines.push(format!(
            "A pulse on `P` and `PB` must be wide enough to write `{CELL}` and narrow enough that the next latch of a shift path does not take the new value in the same pulse. \
             This page gives both limits of the extracted latch at each corner, driven by ideal complementary `P` and `PB` with ramps of {:.1} ps from 20% to 80% ({:.0} ps from rail to rail). \
             Every width is measured between the 50% points of `P`.",
            bench::SLEW * 1e12,
            ramp * 1e12
        ));
        lines.push(String::new());

        // results
        let mut header = "| Figure (ps) |".to_string();
        let mut rule = "|---|".to_string();
        for corner in self.corners {
            header.push_str(&format!(" `{}` |", corner.name));
            rule.push_str("---|");
        }
        lines.push(header);
        lines.push(rule);
        let row = |label: &str, value: &dyn Fn(&Window) -> f64| {
            let cells: Vec<String> = self.windows.iter().map(|w| ps(value(w))).collect();
            format!("| {label} | {} |", cells.join(" | "))
        };
        lines.push(row("Least capture width, `D` rising", &|w| w.capture[&Edge::Rise].width));
        lines.push(row("Least capture width, `D` falling", &|w| w.capture[&Edge::Fall].width));
        lines.push(row("Capture limit", &|w| w.capture_limit().1));
        lines.push(row("Race limit, held data, first `D` rising", &|w| w.race[&(Data::Held, Edge::Rise)].width));
        lines.push(row("Race limit, held data, first `D` falling", &|w| w.race[&(Data::Held, Edge::Fall)].width));
        lines.push(row("Race limit, alternating data, first `D` rising", &|w| w.race[&(Data::Alternating, Edge::Rise)].width));
        lines.push(row("Race limit, alternating data, first `D` falling", &|w| w.race[&(Data::Alternating, Edge::Fall)].width));
        lines.push(row("Race limit", &|w| w.race_limit().1));
        lines.push(row("Room between the limits", &|w| w.room()));
        lines.push(String::new());
        let (capture, race) = (self.across.capture, self.across.race);
        let across = self.across.room();
        let verdict = if across > 0.0 {
            format!("so a fixed width between the two meets every corner with {} ps to spare", ps(across))
        } else {
            "so no fixed width meets every corner, and the pulse width must track the latch's speed".to_string()
        };
        lines.push(format!(
            "The widest capture limit is {} ps at `{}` and the narrowest race limit {} ps at `{}`, {verdict}.",
            ps(capture.1),
            self.corners[capture.0].name,
            ps(race.1),
            self.corners[race.0].name
        ));
        lines.push(String::new());

        // method
        let bracket = capture_bracket();
        let widenings: Vec<String> = bracket.widenings.iter().map(|w| format!("{:.0}", w * 1e12)).collect();
        lines.push("| Setting | Value |".to_string());
        lines.push("|---|---|".to_string());
        lines.push(format!(
            "| Capture | one latch holding the opposite value, set on its storage node, with `D` settled {:.0} ps before `P` rises and {:.0} fF on `Q`. \
             The pulse writes when `Q` stays within 10% of VDD of the new value from {:.0} ps to {:.0} ps after `P` falls. \
             A `Q` that has not settled within 10% of either rail by then counts as not written. |",
            D_LEAD * 1e12,
            bench::LOAD * 1e15,
            SETTLE * 1e12,
            (SETTLE + WATCH) * 1e12
        ));
        lines.push(format!(
            "| Race | two latches on the same `P` and `PB`, the second one's `D` on the first one's `Q` and {:.0} fF on the second `Q`. \
             The pulse races when the second `Q` ends at the first latch's new value, or has not settled within 10% of either rail in the same time as for capture. \
             With held data the second latch starts at the first latch's old value, and with alternating data at the opposite one. |",
            bench::LOAD * 1e15
        ));
        lines.push(format!(
            "| Search | first bracket {:.0} to {:.0} ps for capture, and for a race from {:.0}% above the corner's capture limit to {:.0} ps above that, both ends simulated first. \
             Widenings of {} ps in turn, never under {:.0} ps for capture or under the first bracket for a race. \
             Bisection to a bracket of {:.1} ps, with the bound on the safe side reported. |",
            bracket.low * 1e12,
            bracket.high * 1e12,
            RACE_MARGIN * 100.0,
            (race_bracket(0.0).high) * 1e12,
            widenings.join(", "),
            bracket.floor * 1e12,
            bracket.resolution * 1e12
        ));
        lines.push("| Narrow pulses | a pulse narrower than its ramp is a triangle with the same slopes, whose peak stays under VDD |".to_string());
        lines.push(format!(
            "| Simulator | ngspice with the kit's PSP models, Gear integration, {:.0} ps largest step, one thread, a step limit on every run |",
            spice::MAX_STEP * 1e12
        ));
        lines.push(String::new());
        lines.push(
            "Near the capture limit, alternating data leaves the second latch at the first latch's new value because it captures nothing while its `D` moves, so the race searches stay above the capture limit by the margin. \
             These are figures of a lone latch pair with ideal edges. \
             The column's capture and shift benches, which would judge its own pulse generator, its skew between `P` and `PB` and its mismatch, are not written yet. \
             The column already fails under mismatch at `typ_1p20V_25C` with one kit gate input on each `Q`, because a bit that writes a 0 while the bit below it writes a 1 in the same pulse can keep its old value."
                .to_string(),
        );
        lines.push(String::new());

        // second methods
        lines.push(format!(
            "The second method sweeps the width at `{TYPICAL}` in {:.0} ps steps over fixed ranges, from {:.0} to {:.0} ps for capture, {:.0} to {:.0} ps for the race with held data and {:.0} to {:.0} ps with alternating data. \
             Each width is tried in a cycle of one long transient that sets every state by real writes instead of on the storage node. \
             A capture cycle writes the old value with a {:.0} ps pulse and then tries the width. \
             A held cycle writes the first latch's old value into both latches the same way, and an alternating cycle writes the new value into both and then the old value into the first with the width under test, before it tries the width. \
             A sweep's figure is the least width from which every wider one writes, or the widest width of the first run that does not race, and it must agree with the search for both edges and fit them better than the swapped edges.",
            SWEEP_STEP * 1e12,
            CAPTURE_SWEEP.0 * 1e12,
            CAPTURE_SWEEP.1 * 1e12,
            HELD_SWEEP.0 * 1e12,
            HELD_SWEEP.1 * 1e12,
            ALTERNATING_SWEEP.0 * 1e12,
            ALTERNATING_SWEEP.1 * 1e12,
            RESET_WIDTH * 1e12
        ));
        lines.push(String::new());
        lines.push("| Key | Comparison | Sweep | Search | Tolerance | Outcome |".to_string());
        lines.push("|---|---|---|---|---|---|".to_string());
        for check in self.checks {
            let outcome = match (check.agrees, self.listed.get(&check.key)) {
                (true, _) => "agrees".to_string(),
                (false, Some(_)) => "disagrees, a listed miss".to_string(),
                (false, None) => "disagrees".to_string(),
            };
            lines.push(format!(
                "| `{}` | {} | {} | {} | {} | {outcome} {} |",
                check.key, check.what, check.measured, check.reference, check.tolerance, check.detail
            ));
        }
        lines.push(String::new());
        lines.push(format!("Made by `{}` {}.", self.command, self.provenance));
        lines.join("\n") + "\n"
    }
}
