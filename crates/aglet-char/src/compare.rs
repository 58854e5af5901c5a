//! Storage cell comparison

use crate::bench::{self, Cell, Delay, Energy, Generated, Stimulus, PATTERNS};
use crate::error::{Error, Result};
use crate::fail;
use crate::hand::{self, ClockNet, HandEnergy};
use crate::liberty::{self, ClockArc, ConstraintArc, Units};
use crate::netlist::{self, Subckt};
use crate::search::{self, Bracket, Edge, Found, Hold, Pair, Plan};
use crate::spice::{read_corners, Corner, Models, KIT};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::{SystemTime, UNIX_EPOCH};

pub const KIT_CELL: &str = "sg13g2_dfrbpq_1";
pub const PROJECT_CELLS: [&str; 3] = ["aglet_ms_dff_1", "aglet_pulse_latch_1", "aglet_sipo_pulsed"];
pub const CORNERS: [&str; 2] = ["typ_1p20V_25C", "slow_1p08V_125C"];

/// The cell whose clock energy is checked by hand.
pub const HAND_CELL: &str = "aglet_ms_dff_1";
/// The cell whose clock pins are checked by hand, besides the hand cell's `CLK`.
pub const LATCH_CELL: &str = "aglet_pulse_latch_1";
/// The column whose bit 0 is measured from `CLK` through its pulse generator.
pub const COLUMN_CELL: &str = "aglet_sipo_pulsed";
/// The column's pulse generator, simulated alone from its schematic for the second method of the column's delays.
pub const GENERATOR_CELL: &str = "aglet_pulse_gen";
pub const ENERGY_TOLERANCE: f64 = 0.30;
pub const DELAY_TOLERANCE: f64 = 0.25;
/// A hold is the difference of two path delays, so it gets a looser tolerance than a delay. 40% still catches a factor of 2 either way and a sign error.
pub const HOLD_TOLERANCE: f64 = 0.40;

// lead sweep of the column bit
/// The sweep starts at this lead of `D` and steps toward later `D`, each run giving two points one step apart.
pub const SWEEP_FROM: f64 = 100e-12;
pub const SWEEP_STEP: f64 = 10e-12;
/// The sweep goes on until `D` comes this long after the window has opened at the latch.
pub const SWEEP_PAST_OPENING: f64 = 150e-12;
/// The sweep's least `D` to `Q` must lie this close to the search's on each edge.
pub const SWEEP_TOLERANCE: f64 = 10e-12;

/// ngspice runs at once.
pub const WORKERS: usize = 2;

const EDGES: [Edge; 2] = [Edge::Rise, Edge::Fall];

#[derive(Debug, Clone)]
pub struct Options {
    pub limits: PathBuf,
    pub extracted: PathBuf,
    pub schematics: PathBuf,
    /// Project cells measured on their schematics.
    pub schematic_cells: Vec<String>,
    /// The LEF that `aglet draw` and `aglet column` just wrote, for the project cells' areas.
    pub lef: PathBuf,
    /// The committed LEF views, for a cell not drawn in this build.
    pub committed_lef: PathBuf,
    pub out: PathBuf,
    pub report: PathBuf,
    /// The pending list, whose `compare:KEY` rows list the comparisons that disagree.
    pub pending: PathBuf,
    /// The command line that the report names.
    pub command: String,
}

#[derive(Debug, Clone, PartialEq)]
enum Task {
    Delay {
        cell: usize,
        corner: usize,
    },
    Liberty {
        corner: usize,
        slew: f64,
        load: f64,
    },
    Search {
        cell: usize,
        corner: usize,
        edge: Edge,
        stimulus: Stimulus,
    },
    Hold {
        cell: usize,
        corner: usize,
        edge: Edge,
        stimulus: Stimulus,
    },
    Energy {
        cell: usize,
        corner: usize,
        pattern: usize,
    },
    Leakage {
        cell: usize,
        corner: usize,
    },
    /// The column's generator alone, and then the latch driven by the pulse that it made.
    Decomposed {
        corner: usize,
    },
    /// The lead of `D` swept in even steps, the second method of the least `D` to `Q`.
    Sweep {
        cell: usize,
        corner: usize,
        edge: Edge,
    },
}

#[derive(Debug, Clone)]
enum Outcome {
    Delay(Delay),
    Search(Found),
    Hold(Hold),
    Energy(Energy),
    Leakage(f64, f64),
    Decomposed(Generated, Delay),
    /// The least `D` to `Q` of a sweep and its offset.
    Sweep((f64, f64)),
}

struct Setup {
    models: Models,
    corners: Vec<Corner>,
    cells: Vec<Cell>,
    out: PathBuf,
    generator: PathBuf,
    /// Latches of the column, which load the generator alone.
    bits: usize,
    /// The latch of the column's own netlist kind, which replays the generator's pulse.
    column_latch: Cell,
}

/// Figures of one cell at one corner.
#[derive(Debug, Clone, PartialEq)]
pub struct Figures {
    pub delay: Delay,
    pub least: BTreeMap<Edge, Found>,
    /// Hold by the edge of the late D change.
    pub hold: BTreeMap<Edge, Hold>,
    /// Energy by activity, `0` the mean of all zeros and all ones, per bit of a column.
    pub energy: BTreeMap<&'static str, Energy>,
    /// Leakage with `Q` low and high, per bit of a column.
    pub leakage: (f64, f64),
}

/// One comparison with a second method.
#[derive(Debug, Clone, PartialEq)]
pub struct Check {
    /// Name of the comparison in a `compare:KEY` row of the pending list.
    pub key: String,
    pub what: String,
    pub measured: String,
    pub reference: String,
    pub tolerance: String,
    pub agrees: bool,
    /// What decided the outcome, where a bare tolerance does not say it.
    pub detail: String,
}

pub fn within(measured: f64, reference: f64, tolerance: f64) -> bool {
    reference != 0.0 && ((measured - reference) / reference).abs() <= tolerance
}

/// The sums of squared relative differences of a (rise, fall) pair from the reference, matched edge to edge and swapped.
pub fn pair_fit(measured: (f64, f64), reference: (f64, f64)) -> (f64, f64) {
    let relative = |value: f64, against: f64| ((value - against) / against).powi(2);
    let matched = relative(measured.0, reference.0) + relative(measured.1, reference.1);
    let swapped = relative(measured.0, reference.1) + relative(measured.1, reference.0);
    (matched, swapped)
}

/// Two times closer than this are equal as far as ngspice resolves a `Q` edge, its truncation tolerance of trtol times
/// reltol of VDD on an 85 ps edge.
pub const RESOLVED: f64 = 1e-12;

/// A pair agrees if each edge is within tolerance of its own reference and the matched pair fits strictly better than the swapped one.
/// Two values on either side that lie within `RESOLVED` of each other can't tell a swap, so they do not agree.
pub fn pair_agrees(measured: (f64, f64), reference: (f64, f64), tolerance: f64) -> bool {
    let (matched, swapped) = pair_fit(measured, reference);
    let apart = |pair: (f64, f64)| (pair.0 - pair.1).abs() > RESOLVED;
    within(measured.0, reference.0, tolerance) && within(measured.1, reference.1, tolerance) && apart(measured) && apart(reference) && matched < swapped
}

/// A check of a (rise, fall) pair of times against its reference pair, which must also fit better than the swapped pair.
fn pair_check(key: String, what: String, measured: (f64, f64), reference: (f64, f64)) -> Check {
    let (matched, swapped) = pair_fit(measured, reference);
    Check {
        key,
        what,
        measured: format!("{} and {}", picoseconds(measured.0), picoseconds(measured.1)),
        reference: format!("{} and {}", picoseconds(reference.0), picoseconds(reference.1)),
        tolerance: format!("{} each, and matched closer than swapped", percent(DELAY_TOLERANCE)),
        agrees: pair_agrees(measured, reference, DELAY_TOLERANCE),
        detail: format!("(matched {matched:.4}, swapped {swapped:.4})"),
    }
}

/// The kit's Liberty at one corner, with the index point nearest to the bench.
struct Reference {
    corner: usize,
    units: Units,
    arc: ClockArc,
    point: (f64, f64),
    /// Hold and setup, read at the typical corner only.
    constraints: Option<(ConstraintArc, ConstraintArc)>,
}

fn reference(stdcell: &Path, corner: usize, name: &str, with_constraints: bool) -> Result<Reference> {
    let path = stdcell.join(format!("lib/sg13g2_stdcell_{name}.lib"));
    let library = liberty::read(&path)?;
    let place = |e: Error| Error(format!("{}: {e}", path.display()));
    let units = liberty::units(&library).map_err(place)?;
    let arc = liberty::clock_arc(&library, KIT_CELL, "Q", "CLK").map_err(place)?;
    let (slew, load, _) = arc.cell_rise.nearest(bench::SLEW / units.time, bench::LOAD / units.capacitance);
    let constraints = if with_constraints {
        let hold = liberty::constraint_arc(&library, KIT_CELL, "D", "CLK", "hold_rising").map_err(place)?;
        let setup = liberty::constraint_arc(&library, KIT_CELL, "D", "CLK", "setup_rising").map_err(place)?;
        Some((hold, setup))
    } else {
        None
    };
    Ok(Reference { corner, units, arc, point: (slew, load), constraints })
}

/// A constraint table of one edge at the index point nearest to the bench, as the stimulus of that point and the constraint in seconds.
fn constraint_point(reference: &Reference, setup: bool, edge: Edge) -> Option<(Stimulus, f64)> {
    let (hold_arc, setup_arc) = reference.constraints.as_ref()?;
    let arc = if setup { setup_arc } else { hold_arc };
    let table = match edge {
        Edge::Rise => &arc.rise,
        Edge::Fall => &arc.fall,
    };
    let time = reference.units.time;
    let (data, clock, value) = table.nearest(bench::SLEW / time, bench::SLEW / time);
    let load = if setup { reference.point.1 * reference.units.capacitance } else { bench::LOAD };
    Some((Stimulus { data_slew: data * time, clock_slew: clock * time, load }, value * time))
}

pub fn run(options: &Options) -> Result<()> {
    let models = Models::from_environment()?;
    let corners = read_corners(&options.limits, &CORNERS)?;
    let pdk_root = PathBuf::from(std::env::var("PDK_ROOT").map_err(|_| Error("PDK_ROOT is not set".to_string()))?);
    let stdcell = pdk_root.join(KIT).join("libs.ref/sg13g2_stdcell");

    // netlists
    for name in &options.schematic_cells {
        if !PROJECT_CELLS.contains(&name.as_str()) {
            fail!("--schematic names {name}, which is not a project cell of the comparison");
        }
    }
    let mut cells = Vec::new();
    let mut sources = Vec::new();
    for name in PROJECT_CELLS.iter().chain([&KIT_CELL]) {
        let schematic = options.schematic_cells.iter().any(|c| c == name);
        let path = if schematic { options.schematics.join(format!("{name}.spice")) } else { options.extracted.join(format!("{name}.spice")) };
        if !schematic && !path.is_file() {
            fail!(
                "the extracted netlist {} does not exist, so run `signoff extract signoff/aglet.toml {name}` (make compare-check does) or measure {name} with --schematic",
                path.display()
            );
        }
        cells.push(Cell::new(name, &path)?);
        sources.push(if schematic { "schematic" } else { "extracted" });
        println!("compare: {name} from {}", path.display());
    }

    // areas, a drawn cell's from the LEF just drawn, or else from the committed view
    let mut areas = Vec::new();
    for (name, source) in PROJECT_CELLS.iter().zip(&sources) {
        areas.push(drawn_area(&options.lef, &options.committed_lef, name, *source == "schematic")?);
    }
    let kit_lef = stdcell.join("lef/sg13g2_stdcell.lef");
    areas.push(Some(Area { whole: lef_area(&kit_lef, KIT_CELL)?, lef: kit_lef }));

    // Liberty points nearest to the bench, at both corners
    let references = vec![reference(&stdcell, 0, &corners[0].name, true)?, reference(&stdcell, 1, &corners[1].name, false)?];
    let kit = cells.len() - 1;

    // tasks, the searches first because they are longest
    for corner in &corners {
        let folder = options.out.join(&corner.name);
        if folder.exists() {
            std::fs::remove_dir_all(&folder).map_err(|e| Error(format!("{}: {e}", folder.display())))?;
        }
    }
    let column_index = PROJECT_CELLS.iter().position(|c| *c == COLUMN_CELL).expect("the column is a project cell");
    cells[column_index].opening = Some(column_opening(&cells[column_index])?);
    let mut tasks = Vec::new();
    for edge in EDGES {
        tasks.push(Task::Sweep { cell: column_index, corner: 0, edge });
    }
    for corner in 0..corners.len() {
        for cell in 0..cells.len() {
            for edge in EDGES {
                tasks.push(Task::Search { cell, corner, edge, stimulus: Stimulus::bench() });
                tasks.push(Task::Hold { cell, corner, edge, stimulus: Stimulus::bench() });
            }
        }
    }
    for edge in EDGES {
        let (setup, _) = constraint_point(&references[0], true, edge).expect("the typical reference reads the constraints");
        let (hold, _) = constraint_point(&references[0], false, edge).expect("the typical reference reads the constraints");
        for task in [Task::Search { cell: kit, corner: 0, edge, stimulus: setup }, Task::Hold { cell: kit, corner: 0, edge, stimulus: hold }] {
            if !tasks.contains(&task) {
                tasks.push(task);
            }
        }
    }
    for corner in 0..corners.len() {
        for cell in 0..cells.len() {
            for pattern in 0..PATTERNS.len() {
                tasks.push(Task::Energy { cell, corner, pattern });
            }
            tasks.push(Task::Delay { cell, corner });
            tasks.push(Task::Leakage { cell, corner });
        }
    }
    for reference in &references {
        let (slew, load) = reference.point;
        tasks.push(Task::Liberty { corner: reference.corner, slew: slew * reference.units.time, load: load * reference.units.capacitance });
    }

    tasks.push(Task::Decomposed { corner: 0 });
    let column = &cells[column_index];
    let column_latch = column_latch(column, &cells[PROJECT_CELLS.iter().position(|c| *c == LATCH_CELL).expect("the latch is a project cell")])?;
    let bits = column.bits;
    let generator = column_generator(column, &options.extracted)?;
    let setup = Setup { models, corners, cells, out: options.out.clone(), generator, bits, column_latch };
    let outcomes = run_tasks(&setup, &tasks);
    let failures: Vec<String> = outcomes.iter().filter_map(|o| o.as_ref().err().map(|e| e.0.clone())).collect();
    if !failures.is_empty() {
        for failure in &failures {
            println!("compare: FAIL {failure}");
        }
        fail!("{} of {} measurements failed, so no report was written", failures.len(), tasks.len());
    }
    let outcomes: Vec<Outcome> = outcomes.into_iter().map(|o| o.expect("failures were handled")).collect();

    // figures
    let mut liberty_delays = BTreeMap::new();
    let mut delays = BTreeMap::new();
    let mut searches = BTreeMap::new();
    let mut holds = BTreeMap::new();
    let mut energies: BTreeMap<(usize, usize), BTreeMap<&str, Energy>> = BTreeMap::new();
    let mut leakages = BTreeMap::new();
    let mut decomposed = BTreeMap::new();
    let mut sweeps = BTreeMap::new();
    for (task, outcome) in tasks.iter().zip(outcomes) {
        match (task, outcome) {
            (Task::Delay { cell, corner }, Outcome::Delay(d)) => {
                delays.insert((*corner, *cell), d);
            }
            (Task::Liberty { corner, .. }, Outcome::Delay(d)) => {
                liberty_delays.insert(*corner, d);
            }
            (Task::Search { cell, corner, edge, stimulus }, Outcome::Search(found)) => {
                searches.insert((*corner, *cell, *edge, stimulus_key(stimulus)), found);
            }
            (Task::Hold { cell, corner, edge, stimulus }, Outcome::Hold(hold)) => {
                holds.insert((*corner, *cell, *edge, stimulus_key(stimulus)), hold);
            }
            (Task::Energy { cell, corner, pattern }, Outcome::Energy(e)) => {
                energies.entry((*corner, *cell)).or_default().insert(PATTERNS[*pattern].0, e);
            }
            (Task::Leakage { cell, corner }, Outcome::Leakage(low, high)) => {
                leakages.insert((*corner, *cell), (low, high));
            }
            (Task::Decomposed { corner }, Outcome::Decomposed(generated, delay)) => {
                decomposed.insert(*corner, (generated, delay));
            }
            (Task::Sweep { edge, .. }, Outcome::Sweep(sweep)) => {
                sweeps.insert(*edge, sweep);
            }
            _ => fail!("a measurement returned the wrong kind of result"),
        }
    }
    let bench_point = stimulus_key(&Stimulus::bench());
    let mut figures: BTreeMap<(usize, usize), Figures> = BTreeMap::new();
    for corner in 0..setup.corners.len() {
        for cell in 0..setup.cells.len() {
            let key = (corner, cell);
            let least: BTreeMap<Edge, Found> = EDGES.iter().map(|&edge| (edge, searches[&(corner, cell, edge, bench_point)].clone())).collect();
            let hold = EDGES.iter().map(|&edge| (edge, holds[&(corner, cell, edge, bench_point)].clone())).collect();
            let patterns = &energies[&key];
            let bits = setup.cells[cell].bits;
            let energy = BTreeMap::from([
                ("0", patterns["zeros"].mean(&patterns["ones"])?.per_bit(bits)),
                ("25", patterns["25"].per_bit(bits)),
                ("50", patterns["50"].per_bit(bits)),
                ("100", patterns["100"].per_bit(bits)),
            ]);
            let (low, high) = leakages[&key];
            let leakage = (low / bits as f64, high / bits as f64);
            figures.insert(key, Figures { delay: delays[&key], least, hold, energy, leakage });
        }
    }

    // second methods
    let index = |name: &str| setup.cells.iter().position(|c| c.name == name).expect("a measured cell");
    let (hand_index, latch_index) = (index(HAND_CELL), index(LATCH_CELL));
    let hand_cell = netlist::read_subckt(&setup.cells[hand_index].netlist, HAND_CELL)?;
    let latch_cell = netlist::read_subckt(&setup.cells[latch_index].netlist, LATCH_CELL)?;
    let vdd = setup.corners[0].vdd;
    let hand = hand::clock_energy(&hand_cell, "CLK", "VDD", "VSS", vdd)?;
    let mut checks = vec![Check {
        key: "energy_0".to_string(),
        what: format!("`{HAND_CELL}` energy from `VDD` at 0% activity at the typical corner, against V^2 times its clock net capacitance"),
        measured: femtojoules(figures[&(0, hand_index)].energy["0"].supply),
        reference: femtojoules(hand.energy),
        tolerance: percent(ENERGY_TOLERANCE),
        agrees: within(figures[&(0, hand_index)].energy["0"].supply, hand.energy, ENERGY_TOLERANCE),
        detail: String::new(),
    }];
    let mut pins = Vec::new();
    for (key, cell, subckt, pin) in [
        ("latch_energy_p", latch_index, &latch_cell, "P"),
        ("latch_energy_pb", latch_index, &latch_cell, "PB"),
        ("ms_dff_energy_clk", hand_index, &hand_cell, "CLK"),
    ] {
        checks.push(pin_check(key, subckt, pin, &figures[&(0, cell)].energy["0"], vdd, &mut pins)?);
    }

    // the column's clock network with data held, all eight bits and the generator
    let column_index = index(COLUMN_CELL);
    let column = &setup.cells[column_index];
    let column_cell = netlist::read_flat(&column.netlists, COLUMN_CELL)?;
    let held = energies[&(0, column_index)]["zeros"].mean(&energies[&(0, column_index)]["ones"])?;
    let column_hand = hand::clocked_energy(&column_cell, "CLK", "VDD", "VSS", vdd)?;
    checks.push(Check {
        key: "column_energy_0".to_string(),
        what: format!(
            "`{COLUMN_CELL}` energy from `VDD` at 0% activity at the typical corner, all {} bits with the pulse generator, against V^2 times the capacitance of every net that follows `CLK` alone",
            column.bits
        ),
        measured: femtojoules(held.supply),
        reference: femtojoules(column_hand.energy),
        tolerance: percent(ENERGY_TOLERANCE),
        agrees: within(held.supply, column_hand.energy, ENERGY_TOLERANCE),
        detail: String::new(),
    });
    checks.push(pin_check("column_energy_clk", &column_cell, "CLK", &held, vdd, &mut pins)?);
    checks.extend(latch_energy_checks(&latch_cell, &figures[&(0, latch_index)].energy, vdd)?);
    let last = format!("Q{}", column.bits - 1);
    checks.extend(data_energy_checks("column_latch_energy", &column_cell, &last, column.bits, &figures[&(0, column_index)].energy, vdd)?);
    for reference in &references {
        let Some(delay) = liberty_delays.get(&reference.corner) else {
            fail!("the Liberty point at {} was not measured", setup.corners[reference.corner].name);
        };
        let suffix = if reference.corner == 0 { "" } else { "_slow" };
        checks.extend(pair_checks(reference, delay, &setup.corners[reference.corner], suffix));
    }
    for edge in EDGES {
        let (point, liberty) = constraint_point(&references[0], false, edge).expect("the typical reference reads the constraints");
        let simulated = holds[&(0, kit, edge, stimulus_key(&point))].hold;
        checks.push(Check {
            key: format!("kit_hold_{}", edge.name()),
            what: format!(
                "`{KIT_CELL}` hold with the late `D` {} at {:.1} ps on `D` and {:.1} ps on `CLK` at `{}`, against the kit's Liberty (`hold_rising`)",
                edge.adjective(),
                point.data_slew * 1e12,
                point.clock_slew * 1e12,
                setup.corners[0].name
            ),
            measured: picoseconds(simulated),
            reference: picoseconds(liberty),
            tolerance: percent(HOLD_TOLERANCE),
            agrees: within(simulated, liberty, HOLD_TOLERANCE),
            detail: String::new(),
        });
    }
    checks.push(least_check(&references[0], &searches, kit, &setup.corners[0]));
    let Some((generated, latch_delay)) = decomposed.get(&0) else {
        fail!("the column's generator was not measured alone");
    };
    let column_delay = figures[&(0, column_index)].delay;
    let what = format!(
        "`{COLUMN_CELL}` bit 0 `CLK` to `Q`, `Q` rising and falling, at `{}`, against `{LATCH_CELL}` alone driven by the `P` and `PB` that `{GENERATOR_CELL}` alone makes into {} latches ({:.1} ps from `CLK` to `P`, {:.1} ps wide)",
        setup.corners[0].name,
        setup.bits,
        generated.delay * 1e12,
        generated.width * 1e12
    );
    checks.push(pair_check("column_delay_pair".to_string(), what, (column_delay.rise, column_delay.fall), (latch_delay.rise, latch_delay.fall)));
    let searched = &figures[&(0, column_index)].least;
    let (Some(rise), Some(fall)) = (sweeps.get(&Edge::Rise), sweeps.get(&Edge::Fall)) else {
        fail!("the lead of the column bit was not swept on both edges");
    };
    checks.push(sweep_check(&setup.corners[0], (rise.0, fall.0), (searched[&Edge::Rise].d_to_q, searched[&Edge::Fall].d_to_q)));
    let listed = listed_misses(&options.pending)?;
    for check in &checks {
        let outcome = if check.agrees {
            "agrees"
        } else if listed.contains_key(&check.key) {
            "disagrees, a listed miss"
        } else {
            "DISAGREES"
        };
        println!("compare: {} {}: {}: {} against {}, {} {}", check.key, outcome, check.what, check.measured, check.reference, check.tolerance, check.detail);
    }

    // report
    let provenance = provenance()?;
    let report = Report {
        corners: &setup.corners,
        cells: &setup.cells,
        sources: &sources,
        areas: &areas,
        figures: &figures,
        checks: &checks,
        listed: &listed,
        hand: &hand,
        column_hand: &column_hand,
        pins: &pins,
        command: &options.command,
        provenance: &provenance,
    };
    let text = report.text();
    if let Some(parent) = options.report.parent() {
        std::fs::create_dir_all(parent).map_err(|e| Error(format!("{}: {e}", parent.display())))?;
    }
    std::fs::write(&options.report, text).map_err(|e| Error(format!("{}: {e}", options.report.display())))?;
    println!("compare: wrote {}", options.report.display());

    judge(&checks, &listed, &options.pending)
}

/// The latch schematic that a column schematic includes, or else the latch that the page measures, which is extracted as the column is.
/// The generator's netlist of the same kind as the column's: its schematic beside a hierarchical column, else the extracted one.
fn column_generator(column: &Cell, extracted: &Path) -> Result<PathBuf> {
    if let Some(path) = column.netlists.iter().find(|p| p.file_stem().is_some_and(|s| s == GENERATOR_CELL)) {
        return Ok(path.clone());
    }
    let path = extracted.join(format!("{GENERATOR_CELL}.spice"));
    if !path.is_file() {
        fail!("{}: no extracted {GENERATOR_CELL}; run signoff extract signoff/aglet.toml {GENERATOR_CELL}", path.display());
    }
    std::fs::canonicalize(&path).map_err(|e| Error(format!("{}: {e}", path.display())))
}

fn column_latch(column: &Cell, latch: &Cell) -> Result<Cell> {
    match column.netlists.iter().find(|p| p.file_stem().is_some_and(|s| s == LATCH_CELL)) {
        Some(path) => Cell::new(LATCH_CELL, path),
        None => Ok(latch.clone()),
    }
}

/// Slews in whole femtoseconds and the load in whole attofarads, so that equal points compare equal.
fn stimulus_key(stimulus: &Stimulus) -> (i64, i64, i64) {
    ((stimulus.data_slew * 1e15).round() as i64, (stimulus.clock_slew * 1e15).round() as i64, (stimulus.load * 1e18).round() as i64)
}

type Searches = BTreeMap<(usize, usize, Edge, (i64, i64, i64)), Found>;

/// The kit cell's least D to Q at the Liberty's setup point, against the D to Q that the Liberty allows there.
/// The Liberty's setup lets `Q` come up to `PUSHOUT` later than its clock to `Q`, so the reference is setup plus that delay.
fn least_check(reference: &Reference, searches: &Searches, kit: usize, corner: &Corner) -> Check {
    let mut measured = [0.0; 2];
    let mut allowed = [0.0; 2];
    let mut point = Stimulus::bench();
    let units = &reference.units;
    for (i, edge) in EDGES.into_iter().enumerate() {
        let (stimulus, setup) = constraint_point(reference, true, edge).expect("the typical reference reads the constraints");
        let table = match edge {
            Edge::Rise => &reference.arc.cell_rise,
            Edge::Fall => &reference.arc.cell_fall,
        };
        let delay = table.nearest(stimulus.clock_slew / units.time, stimulus.load / units.capacitance).2 * units.time;
        measured[i] = searches[&(reference.corner, kit, edge, stimulus_key(&stimulus))].d_to_q;
        allowed[i] = setup + (1.0 + bench::PUSHOUT) * delay;
        point = stimulus;
    }
    let what = format!(
        "`{KIT_CELL}` least `D` to `Q`, `D` rising and falling, at {:.1} ps on `D` and `CLK` and {:.1} fF load at `{}`, against the Liberty's setup plus {:.0}% of its clock to `Q`",
        point.data_slew * 1e12,
        point.load * 1e15,
        corner.name,
        (1.0 + bench::PUSHOUT) * 100.0
    );
    pair_check("kit_least_d_to_q_pair".to_string(), what, (measured[0], measured[1]), (allowed[0], allowed[1]))
}

fn femtojoules(energy: f64) -> String {
    format!("{:.2} fJ", energy * 1e15)
}

fn picoseconds(time: f64) -> String {
    format!("{:.1} ps", time * 1e12)
}

fn percent(tolerance: f64) -> String {
    format!("{:.0}%", tolerance * 100.0)
}

/// One clock pin's simulated energy at 0% activity against V^2 times the pin's capacitance.
fn pin_check(key: &str, cell: &Subckt, pin: &str, energy: &Energy, vdd: f64, pins: &mut Vec<(String, ClockNet)>) -> Result<Check> {
    let (net, by_hand) = hand::pin_energy(cell, pin, vdd)?;
    let Some(simulated) = energy.pin(pin) else {
        fail!("{}: no simulated energy of pin {pin}", cell.name);
    };
    pins.push((cell.name.clone(), net));
    Ok(Check {
        key: key.to_string(),
        what: format!("`{}` energy from its `{pin}` source at 0% activity at the typical corner, against V^2 times the pin's capacitance", cell.name),
        measured: femtojoules(simulated),
        reference: femtojoules(by_hand),
        tolerance: percent(ENERGY_TOLERANCE),
        agrees: within(simulated, by_hand, ENERGY_TOLERANCE),
        detail: String::new(),
    })
}

/// The latch's energy from `VDD` at each data activity, less its 0% figure, against the activity times half of V^2 times the
/// capacitance of its data nets and its load. The 0% figure is leakage and comes at every activity, so it is taken off.
pub fn latch_energy_checks(cell: &Subckt, energy: &BTreeMap<&str, Energy>, vdd: f64) -> Result<Vec<Check>> {
    data_energy_checks("latch_energy", cell, "Q", 1, energy, vdd)
}

/// The same for a column's bit, whose figures are per bit: every bit shifts the same data, so the data nets of all the bits,
/// traced from `D` through each bit to `output`, with the load on each of the `bits` outputs, are shared out by bit. A
/// column's 0% figure is its generator's share, which comes at every activity too.
pub fn data_energy_checks(prefix: &str, cell: &Subckt, output: &str, bits: usize, energy: &BTreeMap<&str, Energy>, vdd: f64) -> Result<Vec<Check>> {
    if bits == 0 {
        fail!("{}: a cell of no bits", cell.name);
    }
    let share = 1.0 / bits as f64;
    let by_hand = hand::data_energy(cell, "D", output, "VDD", "VSS", bench::LOAD * bits as f64, vdd)?;
    let nets = if by_hand.nets.len() <= 6 {
        by_hand.nets.iter().map(|n| format!("`{}` {:.2} fF", n.net, n.capacitance() * 1e15)).collect::<Vec<_>>().join(", ")
    } else {
        let total: f64 = by_hand.nets.iter().map(ClockNet::capacitance).sum();
        format!("{} nets from `D` to `{output}` with {:.2} fF in all", by_hand.nets.len(), total * 1e15)
    };
    let (whose, load) = if bits == 1 {
        (format!("`{}`", cell.name), format!("the {:.0} fF load on `Q`", bench::LOAD * 1e15))
    } else {
        (format!("`{}` bit 0, one {bits}th of the column's", cell.name), format!("the {:.0} fF load on each of its {bits} outputs", bench::LOAD * 1e15))
    };
    let Some(held) = energy.get("0") else {
        fail!("{}: no simulated energy at 0% activity", cell.name);
    };

    // three places, because the 0% figure is a few attojoules
    let fine = |value: f64| format!("{:.3} fJ", value * 1e15);
    let mut checks = Vec::new();
    for key in ["25", "50", "100"] {
        let Some((_, pattern)) = PATTERNS.iter().find(|(label, _)| *label == key) else {
            fail!("no energy pattern {key}");
        };
        let Some(switched) = energy.get(key) else {
            fail!("{}: no simulated energy at {key}% activity", cell.name);
        };
        let simulated = switched.supply - held.supply;
        let reference = by_hand.at(bench::activity(pattern)?) * share;
        checks.push(Check {
            key: format!("{prefix}_{key}"),
            what: format!(
                "{whose} energy from `VDD` at {key}% activity less its 0% figure at the typical corner, against the activity times half of V^2 times the capacitance of its data nets ({nets}) and {load}"
            ),
            measured: format!("{} ({} less {})", fine(simulated), fine(switched.supply), fine(held.supply)),
            reference: fine(reference),
            tolerance: percent(ENERGY_TOLERANCE),
            agrees: within(simulated, reference, ENERGY_TOLERANCE),
            detail: String::new(),
        });
    }
    Ok(checks)
}

/// The kit cell's delay pair and transition pair against the Liberty at one corner, each against the matched and the swapped edges.
fn pair_checks(reference: &Reference, delay: &Delay, corner: &Corner, suffix: &str) -> Vec<Check> {
    let (slew, load) = reference.point;
    let units = &reference.units;
    let at = format!("at {:.1} ps input slew and {:.1} fF load at `{}`", slew * units.time * 1e12, load * units.capacitance * 1e15, corner.name);
    let table = |values: &liberty::Table| values.nearest(slew, load).2 * units.time;
    let arc = &reference.arc;
    let pairs = [
        ("kit_delay_pair", "`CLK` to `Q`", (delay.rise, delay.fall), (table(&arc.cell_rise), table(&arc.cell_fall))),
        ("kit_transition_pair", "`Q` transition", (delay.rise_transition, delay.fall_transition), (table(&arc.rise_transition), table(&arc.fall_transition))),
    ];
    pairs
        .into_iter()
        .map(|(key, figure, measured, liberty)| {
            let what = format!("`{KIT_CELL}` {figure}, `Q` rising and falling, {at}, against the kit's Liberty");
            pair_check(format!("{key}{suffix}"), what, measured, liberty)
        })
        .collect()
}

/// Fail on a disagreement that the pending list does not name, and on a row that names no disagreement.
pub fn judge(checks: &[Check], listed: &BTreeMap<String, String>, pending: &Path) -> Result<()> {
    judge_group("compare", checks, listed, pending)
}

/// The same for the pending rows of one group, `GROUP:KEY`.
pub fn judge_group(group: &str, checks: &[Check], listed: &BTreeMap<String, String>, pending: &Path) -> Result<()> {
    let mut problems = Vec::new();
    for check in checks {
        if !check.agrees && !listed.contains_key(&check.key) {
            problems.push(format!("the second method disagrees for {} ({group}:{} is not in {})", check.what, check.key, pending.display()));
        }
    }
    for key in listed.keys() {
        match checks.iter().find(|c| c.key == *key) {
            None => problems.push(format!("{} lists {group}:{key}, which is no comparison", pending.display())),
            Some(check) if check.agrees => problems.push(format!("{} lists {group}:{key}, which now agrees, so its row must go", pending.display())),
            Some(_) => {}
        }
    }
    if !problems.is_empty() {
        fail!("{}", problems.join("; "));
    }
    Ok(())
}

/// The `compare:KEY` rows of the pending list, with their reasons.
pub fn listed_misses(pending: &Path) -> Result<BTreeMap<String, String>> {
    listed_rows(pending, "compare")
}

/// The `GROUP:KEY` rows of the pending list, with their reasons.
pub fn listed_rows(pending: &Path, group: &str) -> Result<BTreeMap<String, String>> {
    let prefix = format!("{group}:");
    let text = std::fs::read_to_string(pending).map_err(|e| Error(format!("{}: can't read the pending list: {e}", pending.display())))?;
    let mut rows = BTreeMap::new();
    for line in text.lines() {
        let line = line.trim();
        let Some(rest) = line.strip_prefix(&prefix) else {
            continue;
        };
        let (key, reason) = rest.split_once(char::is_whitespace).unwrap_or((rest, ""));
        let reason = reason.trim();
        if key.is_empty() || reason.is_empty() {
            fail!("{}: the row '{line}' needs a comparison and a reason", pending.display());
        }
        if rows.insert(key.to_string(), reason.to_string()).is_some() {
            fail!("{}: {prefix}{key} is listed twice", pending.display());
        }
    }
    Ok(rows)
}

/// The `P` node at the gates of the column's first bit, where its window opens.
fn column_opening(column: &Cell) -> Result<String> {
    let text = std::fs::read_to_string(&column.netlist).map_err(|e| Error(format!("{}: {e}", column.netlist.display())))?;
    let pins = crate::pulse::pins(&text, 0).map_err(|e| Error(format!("{}: {e}", column.netlist.display())))?;
    Ok(pins.p)
}

/// The sweep's least `D` to `Q` on each edge against the search's, within `SWEEP_TOLERANCE` each and matched closer than swapped.
pub fn sweep_check(corner: &Corner, swept: (f64, f64), searched: (f64, f64)) -> Check {
    let (matched, swapped) = pair_fit(swept, searched);
    let close = |a: f64, b: f64| (a - b).abs() <= SWEEP_TOLERANCE;
    Check {
        key: "column_least_sweep".to_string(),
        what: format!(
            "`{COLUMN_CELL}` bit 0 least `D` to `Q`, `D` rising and falling, at `{}`, from a sweep of the lead of `D` in {:.0} ps steps against the search",
            corner.name,
            SWEEP_STEP * 1e12
        ),
        measured: format!("{} and {}", picoseconds(swept.0), picoseconds(swept.1)),
        reference: format!("{} and {}", picoseconds(searched.0), picoseconds(searched.1)),
        tolerance: format!("{:.0} ps each, and matched closer than swapped", SWEEP_TOLERANCE * 1e12),
        agrees: close(swept.0, searched.0) && close(swept.1, searched.1) && matched < swapped,
        detail: format!("(matched {matched:.4}, swapped {swapped:.4})"),
    }
}

/// One run of the search bench, both copies, read as a pair with the opening of the window.
struct SearchPoint<'a> {
    setup: &'a Setup,
    cell: &'a Cell,
    corner: &'a Corner,
    rising: bool,
    stimulus: Stimulus,
    name: &'a str,
    place: &'a str,
}

impl SearchPoint<'_> {
    fn run(&self, offset: f64, probe: f64, count: usize) -> Result<Pair> {
        let folder = self.setup.out.join(&self.corner.name).join(&self.cell.name).join(format!("{}_{count:02}", self.name));
        let deck = bench::search_deck(self.cell, self.corner, self.rising, offset, probe, &self.stimulus)?;
        let values = deck.run(&self.setup.models, &folder)?;
        let read = |tag: &str| bench::flip(values[&format!("q_end_{tag}")], values.get(&format!("d_to_q_{tag}")).copied(), self.corner.vdd, self.rising);
        let pair = Pair { at: read("a")?, earlier: read("b")?, opening: bench::read_opening(&values, self.cell)? };
        let show = |v: Option<f64>| v.map_or("no flip".to_string(), |t| format!("{:.1} ps", t * 1e12));
        println!(
            "compare: {}, offset {:.1} ps: D to Q {} and {} with D {:.0} ps earlier, window open {:.1} ps after the edge",
            self.place,
            offset * 1e12,
            show(pair.at),
            show(pair.earlier),
            probe * 1e12,
            pair.opening * 1e12
        );
        Ok(pair)
    }
}

fn run_tasks(setup: &Setup, tasks: &[Task]) -> Vec<Result<Outcome>> {
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<Result<Outcome>>>> = Mutex::new(vec![None; tasks.len()]);
    std::thread::scope(|scope| {
        for _ in 0..WORKERS {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(task) = tasks.get(index) else {
                    break;
                };
                let result = run_task(setup, task);
                results.lock().expect("no worker panics while holding the results")[index] = Some(result);
            });
        }
    });
    results.into_inner().expect("workers are done").into_iter().map(|r| r.unwrap_or_else(|| Err(Error("a measurement never ran".to_string())))).collect()
}

fn run_task(setup: &Setup, task: &Task) -> Result<Outcome> {
    match *task {
        Task::Delay { cell, corner } => {
            let (cell, corner) = (&setup.cells[cell], &setup.corners[corner]);
            let folder = setup.out.join(&corner.name).join(&cell.name).join("delay");
            let deck = bench::delay_deck(cell, corner, (bench::SLEW, bench::LOAD))?;
            let delay = bench::read_delay(&deck.run(&setup.models, &folder)?).map_err(|e| Error(format!("{} delay at {}: {e}", cell.name, corner.name)))?;
            println!(
                "compare: {} {} delay: Q rising {:.1} ps, Q falling {:.1} ps after {}",
                corner.name,
                cell.name,
                delay.rise * 1e12,
                delay.fall * 1e12,
                cell.clock_name()
            );
            Ok(Outcome::Delay(delay))
        }
        Task::Liberty { corner, slew, load } => {
            let corner = &setup.corners[corner];
            let cell = setup.cells.iter().find(|c| c.name == KIT_CELL).expect("the kit cell is measured");
            let folder = setup.out.join(&corner.name).join(&cell.name).join("delay_liberty_point");
            let deck = bench::delay_deck(cell, corner, (slew, load))?;
            let delay =
                bench::read_delay(&deck.run(&setup.models, &folder)?).map_err(|e| Error(format!("{} Liberty point at {}: {e}", cell.name, corner.name)))?;
            println!(
                "compare: {} {} at {:.1} ps and {:.1} fF: Q rising {:.1} ps, Q falling {:.1} ps",
                corner.name,
                cell.name,
                slew * 1e12,
                load * 1e15,
                delay.rise * 1e12,
                delay.fall * 1e12
            );
            Ok(Outcome::Delay(delay))
        }
        Task::Search { cell, corner, edge, stimulus } => {
            let (cell, corner) = (&setup.cells[cell], &setup.corners[corner]);
            let rising = edge == Edge::Rise;
            let name = if stimulus == Stimulus::bench() { format!("search_{}", edge.name()) } else { format!("search_liberty_point_{}", edge.name()) };
            let place = format!("{} {} D {}, {:.1} fF", corner.name, cell.name, edge.adjective(), stimulus.load * 1e15);
            let point = SearchPoint { setup, cell, corner, rising, stimulus, name: &name, place: &place };
            let mut count = 0;

            // Time the window's opening at the latch first where it lies inside the cell, so the first bracket reaches past it.
            let standard = Plan::standard();
            let mut first = None;
            let plan = if cell.opening.is_some() {
                count += 1;
                let pair = point.run(standard.bracket.high, standard.probe, count).map_err(|e| Error(format!("{place}: {e}")))?;
                first = Some((standard.bracket.high, pair));
                Plan::reaching(pair.opening).map_err(|e| Error(format!("{place}: {e}")))?
            } else {
                standard
            };
            let found = search::least_d_to_q(&plan, |offset| {
                if let Some((at, pair)) = first.filter(|(at, _)| *at == offset) {
                    println!("compare: {place}, offset {:.1} ps: the run that timed the opening", at * 1e12);
                    return Ok(pair);
                }
                count += 1;
                point.run(offset, plan.probe, count)
            })
            .map_err(|e| Error(format!("{place}: {e}")))?;
            println!(
                "compare: {place}: least D to Q {:.1} ps at offset {:.1} ps after {} runs, the latest D {:.1} ps after the window opened",
                found.d_to_q * 1e12,
                found.offset * 1e12,
                found.runs,
                found.after_opening * 1e12
            );
            Ok(Outcome::Search(found))
        }
        Task::Sweep { cell, corner, edge } => {
            let (cell, corner) = (&setup.cells[cell], &setup.corners[corner]);
            let rising = edge == Edge::Rise;
            let name = format!("sweep_{}", edge.name());
            let place = format!("{} {} lead sweep, D {}", corner.name, cell.name, edge.adjective());
            let point = SearchPoint { setup, cell, corner, rising, stimulus: Stimulus::bench(), name: &name, place: &place };
            let named = |e: Error| Error(format!("{place}: {e}"));
            let mut count = 0;
            let mut points = Vec::new();
            let mut offset = SWEEP_FROM;
            let mut opening = f64::INFINITY;
            while offset >= -(opening + SWEEP_PAST_OPENING) - 1e-15 {
                count += 1;
                let pair = point.run(offset, SWEEP_STEP, count).map_err(named)?;
                opening = opening.min(pair.opening);
                points.push((offset + SWEEP_STEP, pair.earlier));
                points.push((offset, pair.at));
                offset -= 2.0 * SWEEP_STEP;
            }
            let sweep = search::least_of(&points, Plan::standard().flat).map_err(named)?;
            println!("compare: {place}: least D to Q {:.1} ps at offset {:.1} ps over {} points", sweep.0 * 1e12, sweep.1 * 1e12, points.len());
            Ok(Outcome::Sweep(sweep))
        }
        Task::Hold { cell, corner, edge, stimulus } => {
            let (cell, corner) = (&setup.cells[cell], &setup.corners[corner]);
            let rising = edge == Edge::Rise;
            let name = if stimulus == Stimulus::bench() { format!("hold_{}", edge.name()) } else { format!("hold_liberty_point_{}", edge.name()) };
            let (data, clock) = (stimulus.data_slew * 1e12, stimulus.clock_slew * 1e12);
            let place = format!("{} {} hold, D {}, {data:.1} ps on D and {clock:.1} ps on {}", corner.name, cell.name, edge.adjective(), cell.clock_name());
            let mut count = 0;
            let hold = search::hold(&Bracket::standard(), |offset| {
                count += 1;
                let folder = setup.out.join(&corner.name).join(&cell.name).join(format!("{name}_{count:02}"));
                let deck = bench::hold_deck(cell, corner, rising, offset, &stimulus)?;
                let values = deck.run(&setup.models, &folder)?;
                let (changed, held) = (bench::read_capture(&values, "a"), bench::read_capture(&values, "b"));
                let disturbed = bench::disturbed(changed, held, corner.vdd, rising)
                    .map_err(|e| Error(format!("D changing {:.1} ps after the clock: {e}", offset * 1e12)))?;
                let show = |v: Option<f64>| v.map_or("none".to_string(), |t| format!("{:.1} ps", t * 1e12));
                println!(
                    "compare: {place}, D changing {:.1} ps after {}: clock to Q {} against {} held, {}",
                    offset * 1e12,
                    cell.clock_name(),
                    show(changed.clock_to_q),
                    show(held.clock_to_q),
                    if disturbed { "disturbed" } else { "kept" }
                );
                Ok(disturbed)
            })
            .map_err(|e| Error(format!("{place}: {e}")))?;
            println!("compare: {place}: hold {:.1} ps after {} runs", hold.hold * 1e12, hold.runs);
            Ok(Outcome::Hold(hold))
        }
        Task::Energy { cell, corner, pattern } => {
            let (cell, corner) = (&setup.cells[cell], &setup.corners[corner]);
            let (label, bits) = PATTERNS[pattern];
            let folder = setup.out.join(&corner.name).join(&cell.name).join(format!("energy_{label}"));
            let deck = bench::energy_deck(cell, corner, bits)?;
            let energy = bench::read_energy(&deck.run(&setup.models, &folder)?, cell, bits, corner.vdd)
                .map_err(|e| Error(format!("{} energy {label} at {}: {e}", cell.name, corner.name)))?;
            let pins: Vec<String> = energy.pins.iter().map(|(pin, e)| format!("{:.2} fJ from {pin}", e * 1e15)).collect();
            println!("compare: {} {} energy, pattern {bits}: {:.2} fJ per cycle from VDD, {}", corner.name, cell.name, energy.supply * 1e15, pins.join(", "));
            Ok(Outcome::Energy(energy))
        }
        Task::Decomposed { corner } => {
            let corner = &setup.corners[corner];
            let base = setup.out.join(&corner.name).join(COLUMN_CELL);
            let folder = base.join("generator_alone");
            let load = bench::LatchLoad { netlist: setup.column_latch.netlists[0].clone(), name: LATCH_CELL.to_string(), count: setup.bits };
            // CLK stays high for the half period of the delay deck, as it does in the column
            let high = bench::PERIOD - bench::CLOCK_LOW;
            let deck = bench::generator_deck(&setup.generator, GENERATOR_CELL, corner, &load, high)?;
            let place = |e: Error| Error(format!("{GENERATOR_CELL} alone at {}: {e}", corner.name));
            let generated = bench::read_generated(&deck.run(&setup.models, &folder)?, high).map_err(place)?;
            let record = folder.join(bench::PULSE_RECORD);
            let text = std::fs::read_to_string(&record).map_err(|e| Error(format!("{}: {e}", record.display())))?;
            let wave = bench::read_pulse_record(&text).map_err(|e| Error(format!("{}: {e}", record.display())))?;
            let deck = bench::replayed_delay_deck(&setup.column_latch, corner, (bench::SLEW, bench::LOAD), &wave)?;
            let delay = bench::read_delay(&deck.run(&setup.models, &base.join("latch_at_recorded_pulse"))?)
                .map_err(|e| Error(format!("{LATCH_CELL} at the recorded pulse at {}: {e}", corner.name)))?;
            println!(
                "compare: {} {GENERATOR_CELL} alone: P {:.1} ps after CLK, {:.1} ps wide, {:.1} ps edge; {LATCH_CELL} at that pulse: Q rising {:.1} ps, Q falling {:.1} ps after CLK",
                corner.name,
                generated.delay * 1e12,
                generated.width * 1e12,
                generated.slew * 1e12,
                delay.rise * 1e12,
                delay.fall * 1e12
            );
            Ok(Outcome::Decomposed(generated, delay))
        }
        Task::Leakage { cell, corner } => {
            let (cell, corner) = (&setup.cells[cell], &setup.corners[corner]);
            let base = setup.out.join(&corner.name).join(&cell.name);
            let state = bench::state_deck(cell, corner)?;
            state.run(&setup.models, &base.join("leakage_state"))?;
            let nodes = base.join("leakage_state/nodes.txt");
            let text = std::fs::read_to_string(&nodes).map_err(|e| Error(format!("{}: {e}", nodes.display())))?;
            let nodesets = bench::nodesets(&text).map_err(|e| Error(format!("{}: {e}", nodes.display())))?;
            let deck = bench::leakage_deck(cell, corner, nodesets)?;
            let (low, high) = bench::read_leakage(&deck.run(&setup.models, &base.join("leakage"))?, corner.vdd)
                .map_err(|e| Error(format!("{} leakage at {}: {e}", cell.name, corner.name)))?;
            println!("compare: {} {} leakage: {:.1} pW with Q low, {:.1} pW with Q high", corner.name, cell.name, low * 1e12, high * 1e12);
            Ok(Outcome::Leakage(low, high))
        }
    }
}

/// A cell's area and the LEF that it was read from.
#[derive(Debug, Clone, PartialEq)]
pub struct Area {
    /// Square metres of the whole macro, a column's for all its bits.
    pub whole: f64,
    pub lef: PathBuf,
}

/// The area of a project cell from the LEF just drawn, or else from the committed view.
/// A cell measured on its extracted netlist must have one of the two, and a schematic cell with neither is not drawn yet.
pub fn drawn_area(built: &Path, committed: &Path, name: &str, schematic: bool) -> Result<Option<Area>> {
    let file = format!("{name}.lef");
    for folder in [built, committed] {
        let lef = folder.join(&file);
        if lef.is_file() {
            return Ok(Some(Area { whole: lef_area(&lef, name)?, lef }));
        }
    }
    if schematic {
        return Ok(None);
    }
    fail!("neither {} nor {} exists, so the extracted {name} has no drawn area", built.join(&file).display(), committed.join(&file).display())
}

/// Cell area from the `SIZE` line of its macro, in square metres.
pub fn lef_area(path: &Path, cell: &str) -> Result<f64> {
    let text = std::fs::read_to_string(path).map_err(|e| Error(format!("{}: {e}", path.display())))?;
    lef_size(&text, cell).map(|(w, h)| w * h).map_err(|e| Error(format!("{}: {e}", path.display())))
}

/// Width and height of a macro, in metres.
pub fn lef_size(text: &str, cell: &str) -> Result<(f64, f64)> {
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name] if *name == cell => inside = true,
            ["END", name] if inside && *name == cell => break,
            ["SIZE", w, "BY", h, ";"] if inside => {
                let (Ok(w), Ok(h)) = (w.parse::<f64>(), h.parse::<f64>()) else {
                    fail!("macro {cell} has a garbled SIZE line '{}'", line.trim());
                };
                if !(w > 0.0 && h > 0.0) {
                    fail!("macro {cell} has an empty SIZE");
                }
                return Ok((w * 1e-6, h * 1e-6));
            }
            _ => {}
        }
    }
    fail!("no SIZE of macro {cell}")
}

/// Commit and date of the run.
pub fn provenance() -> Result<String> {
    let git = |arguments: &[&str]| -> Result<String> {
        let output = std::process::Command::new("git").args(arguments).output().map_err(|e| Error(format!("git can't be started: {e}")))?;
        if !output.status.success() {
            fail!("git {} failed", arguments.join(" "));
        }
        Ok(String::from_utf8_lossy(&output.stdout).trim().to_string())
    };
    let commit = git(&["rev-parse", "--short", "HEAD"])?;
    let changed = !git(&["status", "--porcelain", "--untracked-files=no"])?.is_empty();
    let seconds = SystemTime::now().duration_since(UNIX_EPOCH).map_err(|_| Error("the clock is before 1970".to_string()))?.as_secs();
    let (year, month, day) = civil_date((seconds / 86_400) as i64);
    let tree = if changed { " with uncommitted changes" } else { "" };
    Ok(format!("on {year:04}-{month:02}-{day:02} at commit {commit}{tree}"))
}

/// Year, month and day of a count of days since 1970-01-01.
pub fn civil_date(days: i64) -> (i64, u32, u32) {
    let z = days + 719_468;
    let era = z.div_euclid(146_097);
    let day_of_era = z.rem_euclid(146_097);
    let year_of_era = (day_of_era - day_of_era / 1_460 + day_of_era / 36_524 - day_of_era / 146_096) / 365;
    let day_of_year = day_of_era - (365 * year_of_era + year_of_era / 4 - year_of_era / 100);
    let shifted_month = (5 * day_of_year + 2) / 153;
    let day = (day_of_year - (153 * shifted_month + 2) / 5 + 1) as u32;
    let month = if shifted_month < 10 { shifted_month + 3 } else { shifted_month - 9 } as u32;
    let year = year_of_era + era * 400 + i64::from(month <= 2);
    (year, month, day)
}

struct Report<'a> {
    corners: &'a [Corner],
    cells: &'a [Cell],
    sources: &'a [&'static str],
    areas: &'a [Option<Area>],
    figures: &'a BTreeMap<(usize, usize), Figures>,
    checks: &'a [Check],
    listed: &'a BTreeMap<String, String>,
    hand: &'a HandEnergy,
    column_hand: &'a HandEnergy,
    pins: &'a [(String, ClockNet)],
    command: &'a str,
    provenance: &'a str,
}

/// One figure of a results table.
struct Row<'a> {
    label: String,
    value: &'a dyn Fn(&Figures) -> f64,
    scale: f64,
    places: usize,
    ratio: bool,
    extra: &'a dyn Fn(&Figures) -> String,
}

impl Report<'_> {
    fn row(&self, corner: usize, row: &Row) -> String {
        let kit = self.cells.len() - 1;
        let reference = (row.value)(&self.figures[&(corner, kit)]);
        let mut text = format!("| {} |", row.label);
        for i in 0..self.cells.len() {
            let figures = &self.figures[&(corner, i)];
            let v = (row.value)(figures);
            let ratio = if i == kit || !row.ratio { String::new() } else { format!(" ({:.2})", v / reference) };
            text.push_str(&format!(" {:.*}{ratio}{} |", row.places, v * row.scale, (row.extra)(figures)));
        }
        text
    }

    fn text(&self) -> String {
        let kit = self.cells.len() - 1;
        let mut lines = vec!["<!-- Generated by aglet compare -->".to_string(), "# Storage cell comparison".to_string(), String::new()];
        lines.push(format!(
            "This page sets the project's master-slave flip-flop, its pulsed latch and one bit of its eight-bit pulsed SIPO column beside the kit's `{KIT_CELL}`. \
             All four are measured in the same ngspice benches on the netlists that `signoff extract` writes, with the kit cell's `RESET_B` tied to `VDD`. \
             To refresh the page, run `make compare`, which extracts the cells again and rewrites it. \
             `make test` writes the same page to `build/char/compare/compare.md` and leaves this one alone."
        ));
        lines.push(String::new());

        // cells
        lines.push(
            "The areas of the project cells come from the LEF that `aglet draw` and `aglet column` have just written in `build/lef`, or from the committed view in `lef/` where this build drew none, as the table names. \
             A bit of the column is given one eighth of the column's area, which holds its share of the pulse generator's rows."
                .to_string(),
        );
        lines.push(String::new());
        lines.push("| Cell | Clock input | Netlist | Area | Ratio to the kit cell | Area from |".to_string());
        lines.push("|---|---|---|---|---|---|".to_string());
        for (i, cell) in self.cells.iter().enumerate() {
            let netlist = match (self.sources[i], cell.netlists.len()) {
                ("schematic", 1) => "schematic in `cells/`, the layout is not extracted yet".to_string(),
                ("schematic", _) => {
                    let below: Vec<String> = cell.netlists[1..].iter().filter_map(|p| p.file_stem()).map(|n| format!("`{}`", n.to_string_lossy())).collect();
                    format!("schematic in `cells/` with {}, the layout is not extracted yet", below.join(" and "))
                }
                _ => "extracted".to_string(),
            };
            let name = if cell.bits > 1 { format!("`{}`, bit 0 of {}", cell.name, cell.bits) } else { format!("`{}`", cell.name) };
            let (area, ratio, from) = match (&self.areas[i], &self.areas[kit]) {
                (Some(area), Some(reference)) => {
                    let bit = area.whole / cell.bits as f64;
                    let text = if cell.bits > 1 {
                        format!("{:.2} um2 per bit ({:.2} um2 for the column)", bit * 1e12, area.whole * 1e12)
                    } else {
                        format!("{:.2} um2", bit * 1e12)
                    };
                    let ratio = if i == kit { String::new() } else { format!("{:.2}", bit / reference.whole) };
                    let from = if i == kit { "the kit's `sg13g2_stdcell.lef`".to_string() } else { format!("`{}`", area.lef.display()) };
                    (text, ratio, from)
                }
                _ => ("not drawn yet".to_string(), String::new(), String::new()),
            };
            lines.push(format!("| {name} | `{}` | {netlist} | {area} | {ratio} | {from} |", cell.clock_name()));
        }
        lines.push(String::new());

        // conditions
        lines.push("## Conditions".to_string());
        lines.push(String::new());
        lines.push("| Corner | Process | VDD | Temperature |".to_string());
        lines.push("|---|---|---|---|".to_string());
        for corner in self.corners {
            lines.push(format!("| `{}` | {} | {:.2} V | {} C |", corner.name, corner.process, corner.vdd, corner.temp));
        }
        lines.push(String::new());
        let plan = Plan::standard();
        let bracket = &plan.bracket;
        let widenings: Vec<String> = bracket.widenings.iter().map(|w| format!("{:.0}", w * 1e12)).collect();
        let widenings = format!("{} and {} ps", widenings[..widenings.len() - 1].join(", "), widenings[widenings.len() - 1]);
        let widths: Vec<String> = self.corners.iter().map(|c| format!("{:.0} ps at `{}`", bench::PULSE_WIDTH * 1e12, c.name)).collect();
        let edge = 85e-12;
        let resolved = 7.0 * 0.001 * edge / 0.6;
        lines.push("| Bench setting | Value |".to_string());
        lines.push("|---|---|".to_string());
        lines.push(format!("| Input slew of `CLK`, `P`, `PB` and `D` | {:.1} ps from 20% to 80%, the kit's first index point |", bench::SLEW * 1e12));
        lines.push(format!("| Load on `Q` | {:.0} fF |", bench::LOAD * 1e15));
        lines.push("| Delay thresholds | 50% of VDD at input and output |".to_string());
        lines.push(format!(
            "| `P` pulse | an ideal input from the bench, not from a pulse generator, with `PB` its exact complement. Its width between 50% points is {}. |",
            widths.join(" and ")
        ));
        lines.push(format!(
            "| Column bit | bit 0 of `{COLUMN_CELL}`, whose `D` is the column's `D` and whose `Q` is `Q0`, driven from `CLK` through the column's own pulse generator along its `P` and `PB` spines. \
             Bit 0 is the only bit whose `D` the bench drives with the page's stimulus, as every other bit's `D` is the `Q` of the bit below. \
             Every output `Q0` to `Q7` carries the page's load, and `Q0` also drives the `D` of bit 1. \
             The other bits shift the same data one cycle later each, so every bit sees the same activity. |"
        ));
        lines.push(
            "| Column energy and leakage | the whole column's figure divided by eight, the pulse generator included. \
             The rows at 0% activity are the generator's share, a run with the same `CLK` and the data held, which charges the generator's own nets, the `P` and `PB` spines and every latch's clock gates. \
             A latch whose data are held draws only leakage from `VDD` (the 0% row of `aglet_pulse_latch_1`), so that run counts no latch's own energy. \
             The latches' own share at an activity is the difference between its row and the row at 0%. |"
                .to_string(),
        );
        lines.push(format!("| Clock for energy | {:.0} MHz, one settling cycle and then 16 measured cycles |", 1e-6 / bench::PERIOD));
        lines.push("| Energy from `VDD` | VDD times the charge drawn from `VDD` in the 16 cycles, divided by 16 |".to_string());
        lines.push(
            "| Energy from the clock pins | VDD times the charge that each clock source (`CLK`, or `P` and `PB`) delivers while it sources current in the 16 cycles, divided by 16. \
             The charge that a source takes back while the pin falls is not subtracted, because a CMOS driver would draw the charge from its own supply and dump it to ground. |"
                .to_string(),
        );
        lines.push(
            "| Leakage | power drawn from `VDD` (VDD times its current) at the operating point with `CLK` low (`P` low and `PB` high), started from the stored state, which a column reaches by one capture per bit |"
                .to_string(),
        );
        lines.push(format!(
            "| Clock of the delay, search and hold benches | a first edge at {:.0} ps sets the stored state. \
             Every edge under test comes after the clock has been low for {:.0} ps, a half period at 500 MHz, and the search and hold benches keep that edge at {:.0} ps for every point, so only `D` moves. \
             A pulse generator whose `CLK` was low for less than its delay chain needs to recover makes a shorter and lower pulse. |",
            bench::FIRST_EDGE * 1e12,
            bench::CLOCK_LOW * 1e12,
            bench::CAPTURE_EDGE * 1e12
        ));
        lines.push(
            "| Least `D` to `Q` | the smallest `D` to `Q` that the search simulated, over the lead of `D` on the clock's opening edge. \
             The lead is negative when `D` arrives after the edge. \
             The window opens at the latch when `CLK` rises for a flip-flop, when `P` rises for the pulsed latch, and when `P` rises at the gates of bit 0 for the column bit, which each search run times. \
             Every search must simulate `D` arriving after that opening, so data that arrive while a pulsed latch is transparent are simulated for every cell on this page, and a search that did not fails. \
             A search also fails when its least value lies next to a lead at which the cell did not capture while `D` to `Q` still falls toward it, because that value is set by the failed capture. |"
                .to_string(),
        );
        lines.push(format!(
            "| First bracket | {:.0} to {:.0} ps of lead, both ends simulated first. For the column bit the low end reaches {:.0} ps past the opening at bit 0, timed by a first run at {:.0} ps of lead. |",
            bracket.low * 1e12,
            bracket.high * 1e12,
            search::PAST_OPENING * 1e12,
            bracket.high * 1e12
        ));
        lines.push(format!("| Widenings | {widenings}, in that order, at the end that has not bracketed |"));
        lines.push(format!("| Bisection | down to a bracket of {:.0} ps |", bracket.resolution * 1e12));
        lines.push(format!(
            "| Slope probe | a second copy of the cell sees `D` {:.0} ps earlier, so each run shows whether `D` to `Q` still falls |",
            plan.probe * 1e12
        ));
        lines.push(format!(
            "| Flat slope | a `D` to `Q` that falls by {:.0} ps or less when `D` comes {:.0} ps earlier counts as flat, and flat is not late. \
             ngspice holds each node to its truncation tolerance of trtol times reltol, 7 times 0.001 of VDD, and on a `Q` edge of {:.0} ps from 20% to 80% that voltage is {:.1} ps of time. \
             No slope decision is made on a smaller difference. |",
            plan.flat * 1e12,
            plan.probe * 1e12,
            edge * 1e12,
            resolved * 1e12
        ));
        lines.push(
            "| Hold | the time from the clock input's opening edge (`CLK` rising, or `P` rising) to the earliest change of `D` that leaves the captured value undisturbed, each at 50%. \
             A positive hold means that `D` must stay that long after the edge, and a negative one that it may change that long before it. \
             A hold row names the edge of the late `D` change, so with `D` rising the captured value is 0. |"
                .to_string(),
        );
        lines.push(format!(
            "| Hold pass criterion | a second copy with `D` held gives the undisturbed clock to `Q`. \
             The change of `D` passes if `Q` crosses 50% toward the captured value no more than {:.0}% later than that, never crosses 50% back, and ends within 10% of VDD of the captured value. \
             `Q` ending at the old value fails, and `Q` ending between the two 10% bands is undecided and stops the run. |",
            bench::PUSHOUT * 100.0
        ));
        let hold = Bracket::standard();
        lines.push(format!(
            "| Hold search | first bracket {:.0} to {:.0} ps after the edge, the same widenings and bisection, and the passing end of the last bracket reported |",
            hold.low * 1e12,
            hold.high * 1e12
        ));
        lines.push(format!(
            "| Simulator | ngspice with the kit's PSP models, Gear integration, {:.0} ps largest step, one thread, a step limit on every run |",
            crate::spice::MAX_STEP * 1e12
        ));
        lines.push(String::new());

        // results
        let none = |_: &Figures| String::new();
        for (c, corner) in self.corners.iter().enumerate() {
            lines.push(format!("## Results at `{}`", corner.name));
            lines.push(String::new());
            lines.push(format!(
                "The ratio to `{KIT_CELL}` follows each figure of a project cell in parentheses, and for energy it is given on the sum. \
                 Each least `D` to `Q` is followed by the lead of `D` at which it was found. \
                 Hold has no ratio, because it is a time of either sign from the clock's edge. \
                 For the pulsed latch, the clock input is `P`, an ideal pulse of {:.0} ps at this corner. \
                 For the column bit, the clock input is the column's `CLK`, so its times include the pulse generator's delay, and its energy and leakage are per bit.",
                bench::PULSE_WIDTH * 1e12
            ));
            lines.push(String::new());
            let mut header = "| Figure |".to_string();
            let mut rule = "|---|".to_string();
            for cell in self.cells {
                header.push_str(&format!(" `{}` |", cell.name));
                rule.push_str("---|");
            }
            lines.push(header);
            lines.push(rule);
            let row = |label: String, value: &dyn Fn(&Figures) -> f64, scale: f64, places: usize, ratio: bool, extra: &dyn Fn(&Figures) -> String| {
                self.row(c, &Row { label, value, scale, places, ratio, extra })
            };
            lines.push(row("Clock to `Q`, `Q` rising (ps)".to_string(), &|f| f.delay.rise, 1e12, 1, true, &none));
            lines.push(row("Clock to `Q`, `Q` falling (ps)".to_string(), &|f| f.delay.fall, 1e12, 1, true, &none));
            for edge in EDGES {
                lines.push(row(format!("Least `D` to `Q`, `D` {} (ps)", edge.adjective()), &|f| f.least[&edge].d_to_q, 1e12, 1, true, &|f| {
                    format!(" at {:.1} ps lead", f.least[&edge].offset * 1e12)
                }));
            }
            for edge in EDGES {
                lines.push(row(format!("Hold, late `D` {} (ps)", edge.adjective()), &|f| f.hold[&edge].hold, 1e12, 1, false, &none));
            }
            for (key, label) in [("0", "0%"), ("25", "25%"), ("50", "50%"), ("100", "100%")] {
                lines.push(row(format!("Energy at {label} activity from `VDD` (fJ per cycle)"), &|f| f.energy[key].supply, 1e15, 2, false, &none));
                lines.push(row(
                    format!("Energy at {label} activity from the clock pins (fJ per cycle)"),
                    &|f| f.energy[key].clock_pins(),
                    1e15,
                    2,
                    false,
                    &none,
                ));
                lines.push(row(format!("Energy at {label} activity in all (fJ per cycle)"), &|f| f.energy[key].total(), 1e15, 2, true, &none));
            }
            lines.push(row("Leakage with `Q` low (pW)".to_string(), &|f| f.leakage.0, 1e12, 0, true, &none));
            lines.push(row("Leakage with `Q` high (pW)".to_string(), &|f| f.leakage.1, 1e12, 0, true, &none));
            lines.push(String::new());
        }
        lines.push(
            "The charge into `D` is not counted in any energy. \
             The pulsed latch alone is driven by an ideal pulse, so its figures hold no share of a pulse generator, while the column bit's hold one eighth of the column's."
                .to_string(),
        );
        lines.push(String::new());

        // second methods
        lines.push("## Second methods".to_string());
        lines.push(String::new());
        let nets: Vec<String> = self.hand.nets.iter().map(|n| format!("`{}` {:.2} fF", n.net, n.capacitance() * 1e15)).collect();
        let pins: Vec<String> = self.pins.iter().map(|(cell, n)| format!("`{}` of `{cell}` {:.2} fF", n.net, n.capacitance() * 1e15)).collect();
        lines.push(format!(
            "The clock energy by hand charges each clock net that `{HAND_CELL}` drives once per cycle ({}). \
             A clock pin's energy by hand charges the pin's own net once per cycle ({}). \
             A net's capacitance is every netlist capacitance that touches it, the gate oxide of every gate on it and the zero-bias junctions of every diffusion on it, with the oxide and junction values of the kit's model cards. \
             Note that the full gate oxide is more than a gate takes over part of its swing, and that a capacitance between `P` and `PB` carries twice the charge that the hand calculation gives it, because the two pins swing apart.",
            nets.join(", "),
            pins.join(", ")
        ));
        lines.push(String::new());
        let spine = |net: &str| net.eq_ignore_ascii_case("P") || net.eq_ignore_ascii_case("PB");
        let clocked: Vec<String> =
            self.column_hand.nets.iter().filter(|n| spine(&n.net)).map(|n| format!("`{}` {:.2} fF", n.net, n.capacitance() * 1e15)).collect();
        let inner = self.column_hand.nets.iter().filter(|n| !spine(&n.net)).count();
        let inner_total: f64 = self.column_hand.nets.iter().filter(|n| !spine(&n.net)).map(ClockNet::capacitance).sum();
        lines.push(format!(
            "The column's energy from `VDD` with data held is checked by hand against every net that follows `CLK` alone, each charged once per cycle. \
             Such a net is the output of a static gate between the rails whose every input is `CLK` or another such net, and the inner node of a series stack is left out because it swings only part of the way. \
             In `{COLUMN_CELL}` these are {} and {inner} nets inside the pulse generator with {:.2} fF in all, {:.2} fF altogether.",
            clocked.join(", "),
            inner_total * 1e15,
            self.column_hand.nets.iter().map(ClockNet::capacitance).sum::<f64>() * 1e15
        ));
        lines.push(String::new());
        let column_bits = self.cells.iter().find(|c| c.name == COLUMN_CELL).map_or(0, |c| c.bits);
        lines.push(format!(
            "The energy of `{LATCH_CELL}` from `VDD` at 25, 50 and 100% activity is checked by hand against every net that follows `D`. \
             Such a net is the output of a static inverter whose input is `D` or another such net, or the far side of a transmission gate on such a net. \
             The clock pins and the keeper's inner nodes, which one clocked device each joins to the storage node, are left out, and so is `D`, which its source charges. \
             A capacitance between two such nets counts on both. \
             Every change of `D` moves each of these nets and the load on `Q` once, and half of the moves rise and draw C V^2 from `VDD`, \
             so the hand figure is the activity times half of V^2 times their capacitance. \
             It is compared with the simulated figure less the one at 0% activity, the leakage that the latch draws at every activity. \
             Note that the estimate leaves out short-circuit current, which raises the simulated figure, and counts the full gate oxide and the zero-bias junctions, which raise the hand figure. \
             The column bit's own energy is checked the same way, from the nets that follow `D` through all {} bits of `{COLUMN_CELL}` and the load on each output, divided by {}, against its rows less its 0% row, the generator's share.",
            column_bits,
            column_bits
        ));
        lines.push(String::new());
        lines.push(format!(
            "The column bit's clock to `Q` is checked by a second simulation in two parts at the typical corner. \
             `{GENERATOR_CELL}` is simulated alone, from the same kind of netlist as the column, with `P` and `PB` loaded by eight copies of `{LATCH_CELL}` holding their `D` low, and its `P` and `PB` are recorded. \
             `{LATCH_CELL}`, from the same kind of netlist as the column, is then driven by that record replayed at each capture, with the record's time origin on the capture, so its delays run from the generator's `CLK` edge as the column's do. \
             `CLK` stays high for the same half period as in the column's delay bench. \
             The pair is judged as the kit cell's delay pairs are, so a swap of the two edges fails, but two edges that lie within {:.0} ps of each other can't tell a swap and do not agree. \
             Note that the generator alone has none of the column's spine wiring, so its pulse reaches the latch earlier and higher than `P` at the gates of bit 0 does.",
            RESOLVED * 1e12
        ));
        lines.push(String::new());
        lines.push(format!(
            "The column bit's least `D` to `Q` is checked at the typical corner by a sweep of the lead of `D` from {:.0} ps in {:.0} ps steps toward later `D`, until `D` comes {:.0} ps after the window opens at bit 0. \
             Each point comes from the same search bench, and the sweep's least on each edge must lie within {:.0} ps of the search's and fit it better than the swapped edges. \
             A sweep whose least lies next to a point without a capture fails as the search does.",
            SWEEP_FROM * 1e12,
            SWEEP_STEP * 1e12,
            SWEEP_PAST_OPENING * 1e12,
            SWEEP_TOLERANCE * 1e12
        ));
        lines.push(String::new());
        lines.push(format!(
            "The kit cell's delays and transitions are compared with the kit's Liberty at both corners, at the table point nearest to the bench and simulated at exactly that point. \
             A pair of rising and falling figures agrees when each is within the tolerance of the Liberty's figure for the same edge and the sum of squared relative differences is strictly smaller for the matched pair than for the swapped pair, so a swap of the two edges fails. \
             The kit cell's hold is compared with the Liberty's `hold_rising` table at the index point nearest to the bench, found by the hold search at exactly that point. \
             Its tolerance of {hold} is looser than the {delay} on delays, because a hold is the difference of two path delays, and it still catches a factor of 2 either way and a sign error. \
             The kit cell's least `D` to `Q` is found by the same search at the index point of the Liberty's `setup_rising` table nearest to the bench, with the load of the delay point. \
             It is compared with that setup plus {allowed:.0}% of the Liberty's clock to `Q` there, the latest that the Liberty lets `Q` follow a `D` that meets setup. \
             A disagreement fails `aglet compare` unless `signoff/pending` lists it as a miss, as `compare:KEY` with its reason.",
            hold = percent(HOLD_TOLERANCE),
            delay = percent(DELAY_TOLERANCE),
            allowed = (1.0 + bench::PUSHOUT) * 100.0
        ));
        lines.push(String::new());
        lines.push("| Key | Comparison | Simulated | Reference | Tolerance | Outcome |".to_string());
        lines.push("|---|---|---|---|---|---|".to_string());
        for check in self.checks {
            let outcome = if check.agrees {
                "agrees"
            } else if self.listed.contains_key(&check.key) {
                "disagrees, a listed miss"
            } else {
                "disagrees"
            };
            let detail = if check.detail.is_empty() { String::new() } else { format!(" {}", check.detail) };
            lines.push(format!("| `{}` | {} | {} | {} | {} | {outcome}{detail} |", check.key, check.what, check.measured, check.reference, check.tolerance));
        }
        lines.push(String::new());
        for check in self.checks.iter().filter(|c| !c.agrees) {
            if let Some(reason) = self.listed.get(&check.key) {
                lines.push(format!("The miss `compare:{}` is listed in `signoff/pending` because {reason}.", check.key));
                lines.push(String::new());
            }
        }

        // run
        lines.push(format!("Made by `{}` {}.", self.command, self.provenance));
        lines.join("\n") + "\n"
    }
}
