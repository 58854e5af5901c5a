//! Storage cell benches

use crate::error::{Error, Result};
use crate::fail;
use crate::netlist::{number, subckt_ports, with_subcircuits};
use crate::spice::{seconds, trim, Analysis, Corner, Deck, Values};
use std::path::{Path, PathBuf};

/// Input slew from 20% to 80%, the first index point of the kit's tables.
pub const SLEW: f64 = 18.6e-12;
pub const LOAD: f64 = 15e-15;
pub const PULSE_WIDTH: f64 = 150e-12;
pub const PERIOD: f64 = 2e-9;

/// Data patterns of the energy bench, one bit a cycle, read as a loop.
pub const PATTERNS: [(&str, &str); 5] =
    [("zeros", "0000000000000000"), ("ones", "1111111111111111"), ("25", "0000111100001111"), ("50", "0011001100110011"), ("100", "0101010101010101")];

// step limits
pub const DELAY_STEPS: usize = 3_000;
pub const SEARCH_STEPS: usize = 6_000;
pub const ENERGY_STEPS: usize = 15_000;
pub const STATE_STEPS: usize = 3_000;
pub const HOLD_STEPS: usize = 6_000;
pub const OPERATING_ITERATIONS: usize = 200;

pub const FIRST_EDGE: f64 = 0.2e-9;
/// Q is watched from here on, after the first edge has set the state and before D first moves; a pulsed column bit
/// at the slow corner needs about 0.5 ns from its clock to Q.
const WATCH_FROM: f64 = FIRST_EDGE + 0.6e-9;
/// `CLK` stays high this long in the state bench.
pub const CLOCK_HIGH: f64 = 0.4e-9;
/// `CLK` is low this long before every edge under test, a half period at 500 MHz. A pulse generator whose `CLK` was low
/// for less than its delay chain needs to recover makes a shorter and lower pulse.
pub const CLOCK_LOW: f64 = PERIOD / 2.0;
/// The edge under test of the search and hold benches, at one time for every offset. The searches' widest reach of
/// 1.6 ns before it and the hold search's of 1.5 ns still leave D's first move after `WATCH_FROM`.
pub const CAPTURE_EDGE: f64 = 2.5e-9;
/// The search watches Q this long after the later of D and the clock.
const SEARCH_WINDOW: f64 = 1.5e-9;
/// The generator alone is watched this long after `CLK` falls.
const GENERATOR_WINDOW: f64 = 0.6e-9;
/// A replayed pulse starts this long before its `CLK` edge.
const REPLAY_BEFORE: f64 = 0.1e-9;
/// The file in which the generator deck records `P` and `PB`.
pub const PULSE_RECORD: &str = "pulse.txt";
/// A D change disturbs the capture if it delays Q by more than this share of the undisturbed clock to Q.
pub const PUSHOUT: f64 = 0.10;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Drive {
    /// A rising `CLK` edge captures.
    Clock,
    /// A `P` pulse with its complement `PB` captures.
    Pulse,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub drive: Drive,
    pub netlist: PathBuf,
    /// The netlist and the files of the subcircuits below it, as a deck includes them.
    pub netlists: Vec<PathBuf>,
    pub ports: Vec<String>,
    /// The output that the benches measure, `Q`, or `Q0` of a column.
    pub output: String,
    /// Bits in the cell, 8 for an eight-bit column, by which its energy and leakage are divided.
    pub bits: usize,
    /// The node inside the cell at which the latch's window opens, `P` at the gates of a column's first bit, where that
    /// is not the clock input itself.
    pub opening: Option<String>,
}

/// The outputs `Q0`, `Q1` and on of a column, in order, or none. A gap in the numbering fails.
fn column_outputs(ports: &[String]) -> Result<usize> {
    let numbered: Vec<usize> = ports.iter().filter_map(|p| p.strip_prefix('Q')).filter_map(|n| n.parse::<usize>().ok()).collect();
    for k in 0..numbered.len() {
        if !numbered.contains(&k) {
            fail!("the outputs Q0 to Q{} of a column lack Q{k}", numbered.len() - 1);
        }
    }
    Ok(numbered.len())
}

impl Cell {
    /// A cell from the `.subckt` line of its netlist. Every port of its drive must be there, and a column's first output stands for `Q`.
    pub fn new(name: &str, netlist: &Path) -> Result<Cell> {
        let place = |e: Error| Error(format!("{}: {e}", netlist.display()));
        let text = std::fs::read_to_string(netlist).map_err(|e| Error(format!("{}: {e}", netlist.display())))?;
        let ports = subckt_ports(&text, name).map_err(place)?;
        let drive = if ports.iter().any(|p| p == "P") { Drive::Pulse } else { Drive::Clock };
        let bits = column_outputs(&ports).map_err(place)?;
        let output = match (ports.iter().any(|p| p == "Q"), bits) {
            (true, 0) => "Q".to_string(),
            (false, b) if b > 1 => "Q0".to_string(),
            (true, _) => fail!("{}: {name} has both Q and numbered outputs", netlist.display()),
            (false, _) => fail!("{}: {name} has no port Q and no outputs Q0 and Q1", netlist.display()),
        };
        let needed: &[&str] = match drive {
            Drive::Clock => &["D", "CLK", "VDD", "VSS"],
            Drive::Pulse => &["D", "P", "PB", "VDD", "VSS"],
        };
        for port in needed {
            if !ports.iter().any(|p| p == port) {
                fail!("{}: {name} has no port {port}", netlist.display());
            }
        }
        let netlist = netlist.canonicalize().map_err(|e| Error(format!("{}: {e}", netlist.display())))?;
        let netlists = with_subcircuits(&netlist, name)?;
        Ok(Cell { name: name.to_string(), drive, netlist, netlists, ports, output, bits: bits.max(1), opening: None })
    }

    /// A load on every output of copy `tag`.
    pub fn loads(&self, tag: &str, load: f64) -> Vec<String> {
        let farads = trim(load * 1e15, 4);
        let mut lines = vec![format!("cload_{tag} q_{tag} 0 {farads}f")];
        lines.extend((1..self.bits).map(|k| format!("cload{k}_{tag} q{k}_{tag} 0 {farads}f")));
        lines
    }

    /// An instance of copy `tag`, with `RESET_B` tied to its supply.
    pub fn instance(&self, tag: &str) -> Result<String> {
        let mut words = vec![format!("x_{tag}")];
        for port in &self.ports {
            words.push(match port.as_str() {
                "D" => format!("d_{tag}"),
                port if port == self.output => format!("q_{tag}"),
                port if port.starts_with('Q') && port[1..].parse::<usize>().is_ok() => format!("q{}_{tag}", &port[1..]),
                "CLK" => "clk".to_string(),
                "P" => "p".to_string(),
                "PB" => "pb".to_string(),
                "VDD" | "RESET_B" => format!("vdd_{tag}"),
                "VSS" => "vss".to_string(),
                other => fail!("{}: no bench connection for port {other}", self.name),
            });
        }
        words.push(self.name.clone());
        Ok(words.join(" "))
    }

    /// The clock input's name in the results, `CLK` or `P`.
    pub fn clock_name(&self) -> &'static str {
        match self.drive {
            Drive::Clock => "CLK",
            Drive::Pulse => "P",
        }
    }
}

/// A piecewise-linear source from a start level and edges given by their 50% time, each a linear ramp of `ramp` from rail to rail.
pub fn pwl(start: f64, edges: &[(f64, f64)], ramp: f64) -> Result<String> {
    let mut points = vec![format!("0 {}", trim(start, 4))];
    let mut level = start;
    let mut last = 0.0;
    for &(time, next) in edges {
        let begin = time - ramp / 2.0;
        if begin <= last {
            fail!("an edge at {:.1} ps overlaps the one before or time zero", time * 1e12);
        }
        points.push(format!("{} {}", seconds(begin), trim(level, 4)));
        points.push(format!("{} {}", seconds(time + ramp / 2.0), trim(next, 4)));
        level = next;
        last = time + ramp / 2.0;
    }
    Ok(format!("pwl({})", points.join(" ")))
}

fn ramp() -> f64 {
    SLEW / 0.6
}

/// Slews from 20% to 80% of `D` and of the clock inputs, and the load on `Q`.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Stimulus {
    pub data_slew: f64,
    pub clock_slew: f64,
    pub load: f64,
}

impl Stimulus {
    pub fn bench() -> Stimulus {
        Stimulus { data_slew: SLEW, clock_slew: SLEW, load: LOAD }
    }
}

/// The clock sources that capture at each event time.
fn clock_sources(cell: &Cell, vdd: f64, events: &[f64], high: f64, ramp: f64) -> Result<Vec<String>> {
    let width = match cell.drive {
        Drive::Clock => high,
        Drive::Pulse => PULSE_WIDTH,
    };
    let rising: Vec<(f64, f64)> = events.iter().flat_map(|&t| [(t, vdd), (t + width, 0.0)]).collect();
    let falling: Vec<(f64, f64)> = events.iter().flat_map(|&t| [(t, 0.0), (t + width, vdd)]).collect();
    Ok(match cell.drive {
        Drive::Clock => vec![format!("vclk clk 0 {}", pwl(0.0, &rising, ramp)?)],
        Drive::Pulse => vec![format!("vp p 0 {}", pwl(0.0, &rising, ramp)?), format!("vpb pb 0 {}", pwl(vdd, &falling, ramp)?)],
    })
}

/// `P` and `PB` sources that replay a recorded pulse at each event, its time origin on the event.
/// Each copy keeps the record from `REPLAY_BEFORE` before its origin to one clock period after it.
fn replayed_sources(events: &[f64], wave: &[(f64, f64, f64)]) -> Result<Vec<String>> {
    let mut p = Vec::new();
    let mut pb = Vec::new();
    for &event in events {
        for &(time, vp, vpb) in wave {
            // A femtosecond of guard keeps a point on the window's end, shifted in floating point, off the next copy's first point.
            if time < -REPLAY_BEFORE - 1e-15 || time >= PERIOD - REPLAY_BEFORE - 1e-15 {
                continue;
            }
            let at = event + time;
            if p.last().is_some_and(|&(last, _)| at <= last) {
                fail!("the recorded pulse goes back in time at {:.3} ps", time * 1e12);
            }
            p.push((at, vp));
            pb.push((at, vpb));
        }
    }
    let Some(&(first, _)) = p.first() else {
        fail!("the recorded pulse holds no point");
    };
    if first <= 0.0 {
        fail!("the first replayed point lies at {:.1} ps, not after time zero", first * 1e12);
    }
    let points = |list: &[(f64, f64)], start: f64| {
        let mut words = vec![format!("0 {}", trim(start, 4))];
        words.extend(list.iter().map(|&(t, v)| format!("{} {}", seconds(t), trim(v, 4))));
        format!("pwl({})", words.join(" "))
    };
    Ok(vec![format!("vp p 0 {}", points(&p, p[0].1)), format!("vpb pb 0 {}", points(&pb, pb[0].1))])
}

/// Each clock pin with the name of its source.
pub fn clock_pins(cell: &Cell) -> &'static [(&'static str, &'static str)] {
    match cell.drive {
        Drive::Clock => &[("CLK", "vclk")],
        Drive::Pulse => &[("P", "vp"), ("PB", "vpb")],
    }
}

fn supplies(vdd: f64, tags: &[&str]) -> Vec<String> {
    let mut lines = vec!["vvss vss 0 0".to_string()];
    lines.extend(tags.iter().map(|tag| format!("vvdd_{tag} vdd_{tag} 0 {}", trim(vdd, 4))));
    lines
}

fn number_text(value: f64) -> String {
    format!("{value:e}")
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Delay {
    pub rise: f64,
    pub fall: f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
}

/// Q rises on the second capture and falls on the third, each from a settled state.
pub fn delay_deck(cell: &Cell, corner: &Corner, slew_load: (f64, f64)) -> Result<Deck> {
    let events = delay_events();
    let sources = clock_sources(cell, corner.vdd, &events, PERIOD - CLOCK_LOW, slew_load.0 / 0.6)?;
    delay_deck_with(cell, corner, slew_load, sources)
}

/// The delay deck of a pulsed cell whose `P` and `PB` replay a pulse recorded from a generator, so its delays run from the generator's `CLK` edge.
pub fn replayed_delay_deck(cell: &Cell, corner: &Corner, slew_load: (f64, f64), wave: &[(f64, f64, f64)]) -> Result<Deck> {
    if cell.drive != Drive::Pulse {
        fail!("{} has no P and PB to replay a pulse on", cell.name);
    }
    let sources = replayed_sources(&delay_events(), wave)?;
    let mut deck = delay_deck_with(cell, corner, slew_load, sources)?;
    deck.title = format!("aglet compare delay of {} at a recorded pulse", cell.name);
    Ok(deck)
}

/// Three edges of a 500 MHz clock.
fn delay_events() -> [f64; 3] {
    [FIRST_EDGE, FIRST_EDGE + PERIOD, FIRST_EDGE + 2.0 * PERIOD]
}

fn delay_deck_with(cell: &Cell, corner: &Corner, slew_load: (f64, f64), sources: Vec<String>) -> Result<Deck> {
    let (slew, load) = slew_load;
    let vdd = corner.vdd;
    let events = delay_events();
    let ramp = slew / 0.6;
    let mut circuit = supplies(vdd, &["a"]);
    circuit.extend(sources);
    circuit.push(format!("vd_a d_a 0 {}", pwl(0.0, &[(events[1] - 0.4e-9, vdd), (events[2] - 0.4e-9, 0.0)], ramp)?));
    circuit.push(cell.instance("a")?);
    circuit.extend(cell.loads("a", load));

    let [half, low, high] = [0.5 * vdd, 0.2 * vdd, 0.8 * vdd].map(|v| trim(v, 4));
    let after_rise = seconds(events[1] - 0.1e-9);
    let after_fall = seconds(events[2] - 0.1e-9);
    let control = vec![
        format!("meas tran when_rise when v(q_a)={half} rise=1 td={after_rise}"),
        format!("meas tran when_fall when v(q_a)={half} fall=1 td={after_fall}"),
        format!("meas tran when_rise_low when v(q_a)={low} rise=1 td={after_rise}"),
        format!("meas tran when_rise_high when v(q_a)={high} rise=1 td={after_rise}"),
        format!("meas tran when_fall_high when v(q_a)={high} fall=1 td={after_fall}"),
        format!("meas tran when_fall_low when v(q_a)={low} fall=1 td={after_fall}"),
        format!("let clock_to_q_rise = when_rise - {}", number_text(events[1])),
        format!("let clock_to_q_fall = when_fall - {}", number_text(events[2])),
        "let transition_rise = when_rise_high - when_rise_low".to_string(),
        "let transition_fall = when_fall_low - when_fall_high".to_string(),
    ];
    Ok(Deck {
        title: format!("aglet compare delay of {}", cell.name),
        corner: corner.clone(),
        netlists: cell.netlists.clone(),
        circuit,
        analysis: Analysis::Transient { stop: events[2] + 0.8e-9, step_limit: DELAY_STEPS },
        control,
        required: ["clock_to_q_rise", "clock_to_q_fall", "transition_rise", "transition_fall"].map(String::from).to_vec(),
        optional: vec![],
    })
}

/// The pulse that a generator makes from one `CLK` edge, each time at 50% and each slew from 20% to 80% of its opening edge.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Generated {
    /// From `CLK` rising to `P` rising.
    pub delay: f64,
    pub width: f64,
    pub slew: f64,
    /// From `CLK` rising to `PB` falling.
    pub pb_delay: f64,
    pub pb_width: f64,
    pub pb_slew: f64,
}

/// A pulse generator alone (`CLK P PB VDD VSS`), its `P` and `PB` loaded by lumped capacitances, from one `CLK` edge that stays high for `clock_high`.
/// Latches that load a generator alone: a netlist, its subcircuit's name and how many copies hang on `P` and `PB`.
#[derive(Debug, Clone)]
pub struct LatchLoad {
    pub netlist: PathBuf,
    pub name: String,
    pub count: usize,
}

pub fn generator_deck(netlist: &Path, name: &str, corner: &Corner, load: &LatchLoad, clock_high: f64) -> Result<Deck> {
    let text = std::fs::read_to_string(netlist).map_err(|e| Error(format!("{}: {e}", netlist.display())))?;
    let ports = subckt_ports(&text, name).map_err(|e| Error(format!("{}: {e}", netlist.display())))?;
    let mut words = vec!["x_g".to_string()];
    for port in &ports {
        words.push(match port.as_str() {
            "CLK" => "clk".to_string(),
            "P" => "p".to_string(),
            "PB" => "pb".to_string(),
            "VDD" => "vdd_a".to_string(),
            "VSS" => "vss".to_string(),
            other => fail!("{}: no bench connection for port {other} of {name}", netlist.display()),
        });
    }
    words.push(name.to_string());
    let netlist = netlist.canonicalize().map_err(|e| Error(format!("{}: {e}", netlist.display())))?;
    let vdd = corner.vdd;
    let mut circuit = supplies(vdd, &["a"]);
    circuit.push(format!("vclk clk 0 {}", pwl(0.0, &[(FIRST_EDGE, vdd), (FIRST_EDGE + clock_high, 0.0)], ramp())?));
    circuit.push(words.join(" "));
    let netlists = vec![netlist, load.netlist.canonicalize().map_err(|e| Error(format!("{}: {e}", load.netlist.display())))?];

    // latches holding their D low, each with its P and PB pins on the generator's spines
    let text = std::fs::read_to_string(&load.netlist).map_err(|e| Error(format!("{}: {e}", load.netlist.display())))?;
    let latch_ports = subckt_ports(&text, &load.name).map_err(|e| Error(format!("{}: {e}", load.netlist.display())))?;
    for copy in 0..load.count {
        let mut words = vec![format!("x_l{copy}")];
        for port in &latch_ports {
            words.push(match port.as_str() {
                "D" | "VSS" => "vss".to_string(),
                "P" => "p".to_string(),
                "PB" => "pb".to_string(),
                "Q" => format!("q_l{copy}"),
                "VDD" => "vdd_a".to_string(),
                other => fail!("{}: no bench connection for port {other} of {}", load.netlist.display(), load.name),
            });
        }
        words.push(load.name.clone());
        circuit.push(words.join(" "));
    }
    let [half, low, high] = [0.5 * vdd, 0.2 * vdd, 0.8 * vdd].map(|v| trim(v, 4));
    let after = seconds(FIRST_EDGE - 0.1e-9);
    let control = vec![
        format!("meas tran p_rise when v(p)={half} rise=1 td={after}"),
        format!("meas tran p_fall when v(p)={half} fall=1 td={after}"),
        format!("meas tran p_low when v(p)={low} rise=1 td={after}"),
        format!("meas tran p_high when v(p)={high} rise=1 td={after}"),
        format!("meas tran pb_fall when v(pb)={half} fall=1 td={after}"),
        format!("meas tran pb_rise when v(pb)={half} rise=1 td={after}"),
        format!("meas tran pb_high when v(pb)={high} fall=1 td={after}"),
        format!("meas tran pb_low when v(pb)={low} fall=1 td={after}"),
        format!("let generator_delay = p_rise - {}", number_text(FIRST_EDGE)),
        "let pulse_width = p_fall - p_rise".to_string(),
        "let pulse_slew = p_high - p_low".to_string(),
        format!("let complement_delay = pb_fall - {}", number_text(FIRST_EDGE)),
        "let complement_width = pb_rise - pb_fall".to_string(),
        "let complement_slew = pb_low - pb_high".to_string(),
        "set wr_singlescale".to_string(),
        format!("wrdata {PULSE_RECORD} v(p) v(pb)"),
    ];
    Ok(Deck {
        title: format!("aglet compare pulse of {name}"),
        corner: corner.clone(),
        netlists,
        circuit,
        analysis: Analysis::Transient { stop: FIRST_EDGE + clock_high + GENERATOR_WINDOW, step_limit: DELAY_STEPS },
        control,
        required: ["generator_delay", "pulse_width", "pulse_slew", "complement_delay", "complement_width", "complement_slew"].map(String::from).to_vec(),
        optional: vec![],
    })
}

/// The generated pulse on `P` and `PB`. Every time must be positive and come before the deck's end.
pub fn read_generated(values: &Values, clock_high: f64) -> Result<Generated> {
    let read = |name: &str| values[name];
    let generated = Generated {
        delay: read("generator_delay"),
        width: read("pulse_width"),
        slew: read("pulse_slew"),
        pb_delay: read("complement_delay"),
        pb_width: read("complement_width"),
        pb_slew: read("complement_slew"),
    };
    let limit = clock_high + GENERATOR_WINDOW;
    for (name, value) in [
        ("P delay", generated.delay),
        ("P width", generated.width),
        ("P slew", generated.slew),
        ("PB delay", generated.pb_delay),
        ("PB width", generated.pb_width),
        ("PB slew", generated.pb_slew),
    ] {
        if !(value > 0.0 && value < limit) {
            fail!("{name} of {:.1} ps lies outside the run of {:.1} ps", value * 1e12, limit * 1e12);
        }
    }
    Ok(generated)
}

/// The recorded pulse as time from the generator's `CLK` edge, `P` and `PB`, from the lines of time, `P` and `PB` that `wrdata` writes.
pub fn read_pulse_record(text: &str) -> Result<Vec<(f64, f64, f64)>> {
    let mut wave: Vec<(f64, f64, f64)> = Vec::new();
    for line in text.lines().map(str::trim).filter(|l| !l.is_empty()) {
        let numbers: Vec<f64> = line.split_whitespace().filter_map(|w| w.parse::<f64>().ok()).filter(|v| v.is_finite()).collect();
        if numbers.len() != 3 || line.split_whitespace().count() != 3 {
            fail!("recorded pulse line '{line}' is garbled");
        }
        let time = numbers[0] - FIRST_EDGE;
        if wave.last().is_some_and(|&(last, _, _)| time <= last) {
            fail!("recorded pulse line '{line}' goes back in time");
        }
        wave.push((time, numbers[1], numbers[2]));
    }
    if wave.len() < 2 {
        fail!("the recorded pulse has fewer than two points");
    }
    Ok(wave)
}

pub fn read_delay(values: &Values) -> Result<Delay> {
    let delay = Delay {
        rise: values["clock_to_q_rise"],
        fall: values["clock_to_q_fall"],
        rise_transition: values["transition_rise"],
        fall_transition: values["transition_fall"],
    };
    for (name, value) in [("rise", delay.rise), ("fall", delay.fall), ("rise transition", delay.rise_transition), ("fall transition", delay.fall_transition)] {
        if !(value > 0.0 && value < 0.8e-9) {
            fail!("Q {name} of {:.1} ps lies outside the capture window", value * 1e12);
        }
    }
    Ok(delay)
}

/// Two copies, D at `offset` and at `offset + probe` before the clock edge under test, each from the opposite settled state.
/// The edge stays at `CAPTURE_EDGE` for every offset and only D moves. The deck also times the opening of the window at
/// the latch, `P` at the gates of a column's first bit, where the cell names that node.
pub fn search_deck(cell: &Cell, corner: &Corner, rising: bool, offset: f64, probe: f64, stimulus: &Stimulus) -> Result<Deck> {
    let vdd = corner.vdd;
    let (from, to) = if rising { (0.0, vdd) } else { (vdd, 0.0) };
    let offsets = [offset, offset + probe];
    let data_ramp = stimulus.data_slew / 0.6;
    let capture = CAPTURE_EDGE;
    let earliest = offsets.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
    let latest = offsets.iter().cloned().fold(0.0, f64::min);
    if capture - earliest - data_ramp / 2.0 < WATCH_FROM {
        fail!(
            "D {:.1} ps before the edge at {:.1} ps would move before the first capture has settled at {:.1} ps",
            earliest * 1e12,
            capture * 1e12,
            WATCH_FROM * 1e12
        );
    }
    let stop = capture - latest + SEARCH_WINDOW;

    let mut circuit = supplies(vdd, &["a", "b"]);
    circuit.extend(clock_sources(cell, vdd, &[FIRST_EDGE, capture], capture - CLOCK_LOW - FIRST_EDGE, stimulus.clock_slew / 0.6)?);
    let half = trim(0.5 * vdd, 4);
    let direction = if rising { "rise" } else { "fall" };
    let mut control = Vec::new();
    for (tag, offset) in ["a", "b"].iter().zip(offsets) {
        let d_time = capture - offset;
        circuit.push(format!("vd_{tag} d_{tag} 0 {}", pwl(from, &[(d_time, to)], data_ramp)?));
        circuit.push(cell.instance(tag)?);
        circuit.extend(cell.loads(tag, stimulus.load));
        control.push(format!("meas tran when_{tag} when v(q_{tag})={half} {direction}=1 td={}", seconds(WATCH_FROM)));
        control.push(format!("let d_to_q_{tag} = when_{tag} - {}", number_text(d_time)));
        control.push(format!("let q_end_{tag} = v(q_{tag})[length(time) - 1]"));
    }
    let mut required = vec!["q_end_a".to_string(), "q_end_b".to_string()];
    if let Some(node) = &cell.opening {
        let before = seconds(capture - 0.05e-9);
        control.push(format!("meas tran opened when v(x_a.{})={half} rise=1 td={before}", node.to_lowercase()));
        control.push(format!("let opening = opened - {}", number_text(capture)));
        required.push("opening".to_string());
    }
    Ok(Deck {
        title: format!("aglet compare D to Q of {}, D {direction} {:.1} ps before {}", cell.name, offset * 1e12, cell.clock_name()),
        corner: corner.clone(),
        netlists: cell.netlists.clone(),
        circuit,
        analysis: Analysis::Transient { stop, step_limit: SEARCH_STEPS },
        control,
        required,
        optional: vec!["d_to_q_a".to_string(), "d_to_q_b".to_string()],
    })
}

/// The time from the edge under test to the opening of the window at the latch: zero where the bench drives the latch's
/// own clock input, and the measured time where the cell names the node. A window that opens before the edge, or more
/// than a half period after it, fails.
pub fn read_opening(values: &Values, cell: &Cell) -> Result<f64> {
    let Some(node) = &cell.opening else {
        return Ok(0.0);
    };
    let Some(&opening) = values.get("opening") else {
        fail!("{}: no opening of the window at {node}", cell.name);
    };
    if !(opening > 0.0 && opening < CLOCK_LOW) {
        fail!("{}: the window opens at {node} {:.1} ps after the clock edge, outside the half period", cell.name, opening * 1e12);
    }
    Ok(opening)
}

/// D to Q of one copy, or `None` where Q stayed. Q left between the two 10% bands is undecided and fails.
pub fn flip(q_end: f64, d_to_q: Option<f64>, vdd: f64, rising: bool) -> Result<Option<f64>> {
    let (from, to) = if rising { (0.0, vdd) } else { (vdd, 0.0) };
    let flipped = (q_end - to).abs() <= 0.1 * vdd;
    let stayed = (q_end - from).abs() <= 0.1 * vdd;
    match (flipped, stayed, d_to_q) {
        (true, _, Some(time)) if time > 0.0 => Ok(Some(time)),
        (true, _, Some(time)) => fail!("Q flipped {:.1} ps before D moved", -time * 1e12),
        (true, _, None) => fail!("Q ended at {q_end:.3} V without crossing 50%"),
        (false, true, None) => Ok(None),
        (false, true, Some(_)) => fail!("Q crossed 50% and came back to {q_end:.3} V"),
        (false, false, _) => fail!("Q ended at {q_end:.3} V, undecided"),
    }
}

/// Copy a captures at the edge under test, then D changes away from the captured value `offset` after it. Copy b keeps D, so its clock to Q is the undisturbed one.
/// The edge stays at `CAPTURE_EDGE` for every offset and only D moves.
/// `rising` names the edge of the late change, so with D rising the captured value is 0.
pub fn hold_deck(cell: &Cell, corner: &Corner, rising: bool, offset: f64, stimulus: &Stimulus) -> Result<Deck> {
    let vdd = corner.vdd;
    let (captured, changed) = if rising { (0.0, vdd) } else { (vdd, 0.0) };
    let (data_ramp, clock_ramp) = (stimulus.data_slew / 0.6, stimulus.clock_slew / 0.6);
    let set = WATCH_FROM;
    let capture = CAPTURE_EDGE;
    if capture + offset - data_ramp < set {
        fail!("D changing {:.1} ps after the edge at {:.1} ps would move before D is set up at {:.1} ps", offset * 1e12, capture * 1e12, set * 1e12);
    }
    let stop = capture + offset.max(0.0) + SEARCH_WINDOW;

    let mut circuit = supplies(vdd, &["a", "b"]);
    circuit.extend(clock_sources(cell, vdd, &[FIRST_EDGE, capture], capture - CLOCK_LOW - FIRST_EDGE, clock_ramp)?);
    circuit.push(format!("vd_a d_a 0 {}", pwl(changed, &[(set, captured), (capture + offset, changed)], data_ramp)?));
    circuit.push(format!("vd_b d_b 0 {}", pwl(changed, &[(set, captured)], data_ramp)?));
    let half = trim(0.5 * vdd, 4);
    let (toward, away) = if rising { ("fall", "rise") } else { ("rise", "fall") };
    let after = seconds(WATCH_FROM);
    let mut control = Vec::new();
    for tag in ["a", "b"] {
        circuit.push(cell.instance(tag)?);
        circuit.extend(cell.loads(tag, stimulus.load));
        control.push(format!("meas tran when_{tag} when v(q_{tag})={half} {toward}=1 td={after}"));
        control.push(format!("meas tran back_{tag} when v(q_{tag})={half} {away}=1 td={after}"));
        control.push(format!("let clock_to_q_{tag} = when_{tag} - {}", number_text(capture)));
        control.push(format!("let crossed_back_{tag} = back_{tag} - {}", number_text(capture)));
        control.push(format!("let q_end_{tag} = v(q_{tag})[length(time) - 1]"));
    }
    let direction = if rising { "rise" } else { "fall" };
    Ok(Deck {
        title: format!("aglet compare hold of {}, D {direction} {:.1} ps after {}", cell.name, offset * 1e12, cell.clock_name()),
        corner: corner.clone(),
        netlists: cell.netlists.clone(),
        circuit,
        analysis: Analysis::Transient { stop, step_limit: HOLD_STEPS },
        control,
        required: vec!["q_end_a".to_string(), "q_end_b".to_string()],
        optional: ["clock_to_q_a", "clock_to_q_b", "crossed_back_a", "crossed_back_b"].map(String::from).to_vec(),
    })
}

/// What Q of one hold copy did after the opening edge.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Capture {
    pub q_end: f64,
    /// Q's first 50% crossing toward the captured value, from the opening edge.
    pub clock_to_q: Option<f64>,
    /// Q's first 50% crossing away from it.
    pub back: Option<f64>,
}

pub fn read_capture(values: &Values, tag: &str) -> Capture {
    Capture {
        q_end: values[&format!("q_end_{tag}")],
        clock_to_q: values.get(&format!("clock_to_q_{tag}")).copied(),
        back: values.get(&format!("crossed_back_{tag}")).copied(),
    }
}

/// Whether the late D change disturbed the capture. It did if Q ends at the old value, crosses back through 50%, or reaches the captured value more than `PUSHOUT` later than with D held.
/// Q left between the 10% bands, and a copy with D held that did not capture cleanly, fail.
pub fn disturbed(changed: Capture, held: Capture, vdd: f64, rising: bool) -> Result<bool> {
    let (captured, old) = if rising { (0.0, vdd) } else { (vdd, 0.0) };
    let at = |q: f64, level: f64| (q - level).abs() <= 0.1 * vdd;
    let reference = match (at(held.q_end, captured), held.clock_to_q, held.back) {
        (true, Some(time), None) if time > 0.0 => time,
        _ => fail!("the copy with D held did not capture cleanly (Q ends at {:.3} V)", held.q_end),
    };
    if at(changed.q_end, old) {
        return Ok(true);
    }
    if !at(changed.q_end, captured) {
        fail!("Q ended at {:.3} V, undecided", changed.q_end);
    }
    match (changed.clock_to_q, changed.back) {
        (None, _) => fail!("Q ended at {:.3} V without crossing 50%", changed.q_end),
        (Some(time), _) if time <= 0.0 => fail!("Q moved {:.1} ps before the clock", -time * 1e12),
        (Some(_), Some(_)) => Ok(true),
        (Some(time), None) => Ok(time > (1.0 + PUSHOUT) * reference),
    }
}

/// One settling capture and 16 measured cycles of a pattern. The charge is taken over 16 whole periods that start and end where every node is quiet.
pub fn energy_deck(cell: &Cell, corner: &Corner, pattern: &str) -> Result<Deck> {
    let vdd = corner.vdd;
    let bits = pattern_bits(pattern)?;
    let cycles = bits.len();
    let level = |bit: bool| if bit { vdd } else { 0.0 };
    let events: Vec<f64> = (0..=cycles).map(|k| 0.5e-9 + k as f64 * PERIOD).collect();

    // each bit is set up 0.75 ns before its capture, the last one first for the settling capture
    let mut sequence = vec![bits[cycles - 1]];
    sequence.extend(&bits);
    let mut edges = Vec::new();
    for k in 1..sequence.len() {
        if sequence[k] != sequence[k - 1] {
            edges.push((events[k] - 0.75e-9, level(sequence[k])));
        }
    }

    let mut circuit = supplies(vdd, &["a"]);
    circuit.extend(clock_sources(cell, vdd, &events, PERIOD / 2.0, ramp())?);
    circuit.push(format!("vd_a d_a 0 {}", pwl(level(sequence[0]), &edges, ramp())?));
    circuit.push(cell.instance("a")?);
    circuit.extend(cell.loads("a", LOAD));

    // A clock source takes back on its falling edge what it gave on its rising one, so only the current that it sources counts.
    let start = events[1] - 0.25e-9;
    let stop = start + cycles as f64 * PERIOD;
    let volts = trim(vdd, 4);
    let window = format!("from={} to={}", seconds(start), seconds(stop));
    let mut control = vec![
        format!("meas tran charge_a integ i(vvdd_a) {window}"),
        format!("let energy = -charge_a * {volts} / {cycles}"),
        "let q_end_a = v(q_a)[length(time) - 1]".to_string(),
    ];
    let mut required = vec!["energy".to_string(), "q_end_a".to_string()];
    for (_, source) in clock_pins(cell) {
        control.push(format!("let sourced_{source} = (abs(i({source})) - i({source})) / 2"));
        control.push(format!("meas tran charge_{source} integ sourced_{source} {window}"));
        control.push(format!("let pin_energy_{source} = charge_{source} * {volts} / {cycles}"));
        required.push(format!("pin_energy_{source}"));
    }
    Ok(Deck {
        title: format!("aglet compare energy of {}, pattern {pattern}", cell.name),
        corner: corner.clone(),
        netlists: cell.netlists.clone(),
        circuit,
        analysis: Analysis::Transient { stop, step_limit: ENERGY_STEPS },
        control,
        required,
        optional: vec![],
    })
}

/// Energy per cycle from `VDD` and from each clock pin.
#[derive(Debug, Clone, PartialEq)]
pub struct Energy {
    pub supply: f64,
    pub pins: Vec<(String, f64)>,
}

impl Energy {
    pub fn clock_pins(&self) -> f64 {
        self.pins.iter().map(|(_, energy)| energy).sum()
    }

    pub fn total(&self) -> f64 {
        self.supply + self.clock_pins()
    }

    pub fn pin(&self, name: &str) -> Option<f64> {
        self.pins.iter().find(|(pin, _)| pin == name).map(|(_, energy)| *energy)
    }

    /// The share of one bit of a cell with `bits` bits.
    pub fn per_bit(&self, bits: usize) -> Energy {
        let share = 1.0 / bits.max(1) as f64;
        Energy { supply: self.supply * share, pins: self.pins.iter().map(|(pin, energy)| (pin.clone(), energy * share)).collect() }
    }

    /// The mean of two runs, pin by pin.
    pub fn mean(&self, other: &Energy) -> Result<Energy> {
        let mut pins = Vec::new();
        for (pin, energy) in &self.pins {
            let Some(second) = other.pin(pin) else {
                fail!("clock pin {pin} is missing from one of two energy runs");
            };
            pins.push((pin.clone(), 0.5 * (energy + second)));
        }
        if pins.len() != other.pins.len() {
            fail!("two energy runs have different clock pins");
        }
        Ok(Energy { supply: 0.5 * (self.supply + other.supply), pins })
    }
}

/// The energy per cycle, once Q is found holding the pattern's last bit. Every clock pin must have sourced charge.
pub fn read_energy(values: &Values, cell: &Cell, pattern: &str, vdd: f64) -> Result<Energy> {
    let bits = pattern_bits(pattern)?;
    let last = if bits[bits.len() - 1] { vdd } else { 0.0 };
    if (values["q_end_a"] - last).abs() > 0.1 * vdd {
        fail!("Q ends at {:.3} V, not at the pattern's last bit", values["q_end_a"]);
    }
    let supply = values["energy"];
    if supply <= 0.0 {
        fail!("energy per cycle of {:.3} fJ is not positive", supply * 1e15);
    }
    let mut pins = Vec::new();
    for (pin, source) in clock_pins(cell) {
        let Some(&energy) = values.get(&format!("pin_energy_{source}")) else {
            fail!("no energy of clock pin {pin}");
        };
        if energy <= 0.0 {
            fail!("clock pin {pin} sourced {:.3} fJ per cycle, which is not positive", energy * 1e15);
        }
        pins.push((pin.to_string(), energy));
    }
    Ok(Energy { supply, pins })
}

pub fn pattern_bits(pattern: &str) -> Result<Vec<bool>> {
    if pattern.len() < 2 || pattern.chars().any(|c| c != '0' && c != '1') {
        fail!("pattern '{pattern}' is not a string of at least two 0s and 1s");
    }
    Ok(pattern.chars().map(|c| c == '1').collect())
}

/// The share of cycles in which D changes, the pattern read as a loop.
pub fn activity(pattern: &str) -> Result<f64> {
    let bits = pattern_bits(pattern)?;
    let changes = (0..bits.len()).filter(|&k| bits[k] != bits[(k + bits.len() - 1) % bits.len()]).count();
    Ok(changes as f64 / bits.len() as f64)
}

/// Copy a stores a 0 and copy b a 1 in every bit, each on its own supply, a column by one capture per bit. The deck writes every node voltage at its end for the operating point.
pub fn state_deck(cell: &Cell, corner: &Corner) -> Result<Deck> {
    let vdd = corner.vdd;
    let events: Vec<f64> = (0..cell.bits).map(|k| FIRST_EDGE + k as f64 * 1e-9).collect();
    let mut circuit = supplies(vdd, &["a", "b"]);
    circuit.extend(clock_sources(cell, vdd, &events, CLOCK_HIGH, ramp())?);
    circuit.push("vd_a d_a 0 0".to_string());
    circuit.push(format!("vd_b d_b 0 {}", trim(vdd, 4)));
    for tag in ["a", "b"] {
        circuit.push(cell.instance(tag)?);
        circuit.extend(cell.loads(tag, LOAD));
    }
    Ok(Deck {
        title: format!("aglet compare stored states of {}", cell.name),
        corner: corner.clone(),
        netlists: cell.netlists.clone(),
        circuit,
        analysis: Analysis::Transient { stop: events[events.len() - 1] + 1.8e-9, step_limit: STATE_STEPS * cell.bits },
        control: vec!["wrnodev nodes.txt".to_string()],
        required: vec![],
        optional: vec![],
    })
}

/// `.nodeset` lines from the node voltages that ngspice wrote at the end of a transient.
pub fn nodesets(text: &str) -> Result<Vec<String>> {
    let mut lines = Vec::new();
    for line in text.lines().map(str::trim).filter(|l| !l.is_empty() && !l.starts_with('*')) {
        let Some(rest) = line.strip_prefix(".ic ") else {
            fail!("node voltage line '{line}' is garbled");
        };
        let Some((node, value)) = rest.split_once('=') else {
            fail!("node voltage line '{line}' is garbled");
        };
        let node = node.trim();
        if !(node.starts_with("v(") && node.ends_with(')')) || number(value.trim()).is_none() {
            fail!("node voltage line '{line}' is garbled");
        }
        lines.push(format!(".nodeset {node}={}", value.trim()));
    }
    if lines.is_empty() {
        fail!("no node voltages");
    }
    Ok(lines)
}

/// The operating point of the stored states, started from the node voltages of the state deck.
pub fn leakage_deck(cell: &Cell, corner: &Corner, nodesets: Vec<String>) -> Result<Deck> {
    let mut deck = state_deck(cell, corner)?;
    deck.title = format!("aglet compare leakage of {}", cell.name);
    deck.circuit.extend(nodesets);
    deck.analysis = Analysis::Operating { iteration_limit: OPERATING_ITERATIONS };
    let vdd = trim(corner.vdd, 4);
    deck.control = vec![
        format!("let leakage_low = -i(vvdd_a) * {vdd}"),
        format!("let leakage_high = -i(vvdd_b) * {vdd}"),
        "let q_low = v(q_a)".to_string(),
        "let q_high = v(q_b)".to_string(),
    ];
    deck.required = ["leakage_low", "leakage_high", "q_low", "q_high"].map(String::from).to_vec();
    Ok(deck)
}

/// Leakage with Q low and with Q high, once both copies are found in their states.
pub fn read_leakage(values: &Values, vdd: f64) -> Result<(f64, f64)> {
    if values["q_low"].abs() > 0.1 * vdd || (values["q_high"] - vdd).abs() > 0.1 * vdd {
        fail!("the operating point lost the stored states (Q at {:.3} V and {:.3} V)", values["q_low"], values["q_high"]);
    }
    let (low, high) = (values["leakage_low"], values["leakage_high"]);
    if !(low > 0.0 && high > 0.0) {
        fail!("leakage of {:.1} pW and {:.1} pW is not positive", low * 1e12, high * 1e12);
    }
    Ok((low, high))
}
