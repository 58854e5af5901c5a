//! Storage cell comparison

use crate::bench::{self, Cell, Delay, PATTERNS};
use crate::error::{Error, Result};
use crate::fail;
use crate::hand::{self, HandEnergy};
use crate::liberty::{self, ClockArc};
use crate::netlist;
use crate::search::{self, Edge, Found, Pair, Plan};
use crate::spice::{read_corners, Corner, Models, KIT};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::{SystemTime, UNIX_EPOCH};

pub const KIT_CELL: &str = "sg13g2_dfrbpq_1";
pub const PROJECT_CELLS: [&str; 2] = ["aglet_ms_dff_1", "aglet_pulse_latch_1"];
pub const CORNERS: [&str; 2] = ["typ_1p20V_25C", "slow_1p08V_125C"];

/// The cell whose clock energy is checked by hand.
pub const HAND_CELL: &str = "aglet_ms_dff_1";
pub const ENERGY_TOLERANCE: f64 = 0.30;
pub const DELAY_TOLERANCE: f64 = 0.25;

/// ngspice runs at once.
pub const WORKERS: usize = 2;

#[derive(Debug, Clone)]
pub struct Options {
    pub limits: PathBuf,
    pub extracted: PathBuf,
    pub schematics: PathBuf,
    /// Project cells measured on their schematics.
    pub schematic_cells: Vec<String>,
    pub lef: PathBuf,
    pub out: PathBuf,
    pub report: PathBuf,
    /// The pending list, whose `compare:KEY` rows list the comparisons that disagree.
    pub pending: PathBuf,
    /// The command line that the report names.
    pub command: String,
}

#[derive(Debug, Clone)]
enum Task {
    Delay { cell: usize, corner: usize },
    Liberty { slew: f64, load: f64 },
    Search { cell: usize, corner: usize, edge: Edge },
    Energy { cell: usize, corner: usize, pattern: usize },
    Leakage { cell: usize, corner: usize },
}

#[derive(Debug, Clone)]
enum Outcome {
    Delay(Delay),
    Search(Found),
    Energy(f64),
    Leakage(f64, f64),
}

struct Setup {
    models: Models,
    corners: Vec<Corner>,
    cells: Vec<Cell>,
    out: PathBuf,
}

/// Figures of one cell at one corner.
#[derive(Debug, Clone, PartialEq)]
pub struct Figures {
    pub delay: Delay,
    pub least: (Edge, Found),
    pub energy: BTreeMap<&'static str, f64>,
    pub leakage: (f64, f64),
}

/// One comparison with a second method.
#[derive(Debug, Clone, PartialEq)]
pub struct Check {
    /// Name of the comparison in a `compare:KEY` row of the pending list.
    pub key: &'static str,
    pub what: String,
    pub measured: String,
    pub reference: String,
    pub tolerance: String,
    pub agrees: bool,
}

pub fn within(measured: f64, reference: f64, tolerance: f64) -> bool {
    reference != 0.0 && ((measured - reference) / reference).abs() <= tolerance
}

/// Whether two pairs of values are ordered alike. An equal pair is undecided and does not agree.
pub fn same_order(measured: (f64, f64), reference: (f64, f64)) -> bool {
    let a = measured.0 - measured.1;
    let b = reference.0 - reference.1;
    a != 0.0 && b != 0.0 && (a > 0.0) == (b > 0.0)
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
        cells.push(Cell::new(name, &path)?);
        sources.push(if schematic { "schematic" } else { "extracted" });
        println!("compare: {name} from {}", path.display());
    }

    // areas
    let mut areas = Vec::new();
    for name in PROJECT_CELLS {
        let path = options.lef.join(format!("{name}.lef"));
        areas.push(if path.is_file() { Some(lef_area(&path, name)?) } else { None });
    }
    areas.push(Some(lef_area(&stdcell.join("lef/sg13g2_stdcell.lef"), KIT_CELL)?));

    // Liberty point nearest to the bench
    let liberty_path = stdcell.join(format!("lib/sg13g2_stdcell_{}.lib", corners[0].name));
    let library = liberty::read(&liberty_path)?;
    let units = liberty::units(&library).map_err(|e| Error(format!("{}: {e}", liberty_path.display())))?;
    let arc = liberty::clock_arc(&library, KIT_CELL, "Q", "CLK").map_err(|e| Error(format!("{}: {e}", liberty_path.display())))?;
    let (table_slew, table_load, _) = arc.cell_rise.nearest(bench::SLEW / units.time, bench::LOAD / units.capacitance);
    let (liberty_slew, liberty_load) = (table_slew * units.time, table_load * units.capacitance);

    // tasks, the searches first because they are longest
    for corner in &corners {
        let folder = options.out.join(&corner.name);
        if folder.exists() {
            std::fs::remove_dir_all(&folder).map_err(|e| Error(format!("{}: {e}", folder.display())))?;
        }
    }
    let mut tasks = Vec::new();
    for corner in 0..corners.len() {
        for cell in 0..cells.len() {
            for edge in [Edge::Rise, Edge::Fall] {
                tasks.push(Task::Search { cell, corner, edge });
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
    tasks.push(Task::Liberty { slew: liberty_slew, load: liberty_load });

    let setup = Setup { models, corners, cells, out: options.out.clone() };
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
    let mut figures: BTreeMap<(usize, usize), Figures> = BTreeMap::new();
    let mut liberty_delay = None;
    let mut delays = BTreeMap::new();
    let mut searches = BTreeMap::new();
    let mut energies: BTreeMap<(usize, usize), BTreeMap<&str, f64>> = BTreeMap::new();
    let mut leakages = BTreeMap::new();
    for (task, outcome) in tasks.iter().zip(outcomes) {
        match (task, outcome) {
            (Task::Delay { cell, corner }, Outcome::Delay(d)) => {
                delays.insert((*corner, *cell), d);
            }
            (Task::Liberty { .. }, Outcome::Delay(d)) => liberty_delay = Some(d),
            (Task::Search { cell, corner, edge }, Outcome::Search(found)) => {
                searches.insert((*corner, *cell, *edge), found);
            }
            (Task::Energy { cell, corner, pattern }, Outcome::Energy(e)) => {
                energies.entry((*corner, *cell)).or_default().insert(PATTERNS[*pattern].0, e);
            }
            (Task::Leakage { cell, corner }, Outcome::Leakage(low, high)) => {
                leakages.insert((*corner, *cell), (low, high));
            }
            _ => fail!("a measurement returned the wrong kind of result"),
        }
    }
    for corner in 0..setup.corners.len() {
        for cell in 0..setup.cells.len() {
            let key = (corner, cell);
            let rise = searches[&(corner, cell, Edge::Rise)].clone();
            let fall = searches[&(corner, cell, Edge::Fall)].clone();
            let (edge, _, found) = search::worse((rise.d_to_q, &rise), (fall.d_to_q, &fall));
            let patterns = &energies[&key];
            let energy = BTreeMap::from([
                ("0", 0.5 * (patterns["zeros"] + patterns["ones"])),
                ("25", patterns["25"]),
                ("50", patterns["50"]),
                ("100", patterns["100"]),
            ]);
            figures.insert(key, Figures { delay: delays[&key], least: (edge, found.clone()), energy, leakage: leakages[&key] });
        }
    }

    // second methods
    let hand_index = PROJECT_CELLS.iter().position(|c| *c == HAND_CELL).expect("the hand cell is a project cell");
    let hand_cell = netlist::read_subckt(&setup.cells[hand_index].netlist, HAND_CELL)?;
    let hand = hand::clock_energy(&hand_cell, "CLK", "VDD", "VSS", setup.corners[0].vdd)?;
    let simulated = figures[&(0, hand_index)].energy["0"];
    let Some(liberty_delay) = liberty_delay else {
        fail!("the Liberty point was not measured");
    };
    let checks = second_methods(&hand, simulated, &liberty_delay, &arc, (table_slew, table_load), &units);
    let listed = listed_misses(&options.pending)?;
    for check in &checks {
        let outcome = if check.agrees { "agrees" } else if listed.contains_key(check.key) { "disagrees, a listed miss" } else { "DISAGREES" };
        println!("compare: {} {}: {}: {} against {}, {}", check.key, outcome, check.what, check.measured, check.reference, check.tolerance);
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

/// Fail on a disagreement that the pending list does not name, and on a row that names no disagreement.
pub fn judge(checks: &[Check], listed: &BTreeMap<String, String>, pending: &Path) -> Result<()> {
    let mut problems = Vec::new();
    for check in checks {
        if !check.agrees && !listed.contains_key(check.key) {
            problems.push(format!("the second method disagrees for {} (compare:{} is not in {})", check.what, check.key, pending.display()));
        }
    }
    for key in listed.keys() {
        match checks.iter().find(|c| c.key == key) {
            None => problems.push(format!("{} lists compare:{key}, which is no comparison", pending.display())),
            Some(check) if check.agrees => problems.push(format!("{} lists compare:{key}, which now agrees, so its row must go", pending.display())),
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
    let text = std::fs::read_to_string(pending).map_err(|e| Error(format!("{}: can't read the pending list: {e}", pending.display())))?;
    let mut rows = BTreeMap::new();
    for line in text.lines() {
        let line = line.trim();
        let Some(rest) = line.strip_prefix("compare:") else {
            continue;
        };
        let (key, reason) = rest.split_once(char::is_whitespace).unwrap_or((rest, ""));
        let reason = reason.trim();
        if key.is_empty() || reason.is_empty() {
            fail!("{}: the row '{line}' needs a comparison and a reason", pending.display());
        }
        if rows.insert(key.to_string(), reason.to_string()).is_some() {
            fail!("{}: compare:{key} is listed twice", pending.display());
        }
    }
    Ok(rows)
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
        Task::Liberty { slew, load } => {
            let corner = &setup.corners[0];
            let cell = setup.cells.iter().find(|c| c.name == KIT_CELL).expect("the kit cell is measured");
            let folder = setup.out.join(&corner.name).join(&cell.name).join("delay_liberty_point");
            let deck = bench::delay_deck(cell, corner, (slew, load))?;
            let delay = bench::read_delay(&deck.run(&setup.models, &folder)?).map_err(|e| Error(format!("{} Liberty point: {e}", cell.name)))?;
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
        Task::Search { cell, corner, edge } => {
            let (cell, corner) = (&setup.cells[cell], &setup.corners[corner]);
            let rising = edge == Edge::Rise;
            let plan = Plan::standard();
            let mut count = 0;
            let place = format!("{} {} D {}", corner.name, cell.name, if rising { "rising" } else { "falling" });
            let found = search::least_d_to_q(&plan, |offset| {
                count += 1;
                let folder = setup.out.join(&corner.name).join(&cell.name).join(format!("search_{}_{count:02}", edge.name()));
                let deck = bench::search_deck(cell, corner, rising, offset, plan.probe)?;
                let values = deck.run(&setup.models, &folder)?;
                let read = |tag: &str| bench::flip(values[&format!("q_end_{tag}")], values.get(&format!("d_to_q_{tag}")).copied(), corner.vdd, rising);
                let pair = Pair { at: read("a")?, earlier: read("b")? };
                let show = |v: Option<f64>| v.map_or("no flip".to_string(), |t| format!("{:.1} ps", t * 1e12));
                println!("compare: {place}, offset {:.1} ps: D to Q {} and {} with D {:.0} ps earlier", offset * 1e12, show(pair.at), show(pair.earlier), plan.probe * 1e12);
                Ok(pair)
            })
            .map_err(|e| Error(format!("{place}: {e}")))?;
            println!("compare: {place}: least D to Q {:.1} ps at offset {:.1} ps after {} runs", found.d_to_q * 1e12, found.offset * 1e12, found.runs);
            Ok(Outcome::Search(found))
        }
        Task::Energy { cell, corner, pattern } => {
            let (cell, corner) = (&setup.cells[cell], &setup.corners[corner]);
            let (label, bits) = PATTERNS[pattern];
            let folder = setup.out.join(&corner.name).join(&cell.name).join(format!("energy_{label}"));
            let deck = bench::energy_deck(cell, corner, bits)?;
            let energy = bench::read_energy(&deck.run(&setup.models, &folder)?, bits, corner.vdd).map_err(|e| Error(format!("{} energy {label} at {}: {e}", cell.name, corner.name)))?;
            println!("compare: {} {} energy, pattern {bits}: {:.2} fJ per cycle", corner.name, cell.name, energy * 1e15);
            Ok(Outcome::Energy(energy))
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
            let (low, high) = bench::read_leakage(&deck.run(&setup.models, &base.join("leakage"))?, corner.vdd).map_err(|e| Error(format!("{} leakage at {}: {e}", cell.name, corner.name)))?;
            println!("compare: {} {} leakage: {:.1} pW with Q low, {:.1} pW with Q high", corner.name, cell.name, low * 1e12, high * 1e12);
            Ok(Outcome::Leakage(low, high))
        }
    }
}

fn second_methods(hand: &HandEnergy, simulated: f64, delay: &Delay, arc: &ClockArc, point: (f64, f64), units: &liberty::Units) -> Vec<Check> {
    let (slew, load) = point;
    let at = format!("at {:.1} ps input slew and {:.1} fF load", slew * units.time * 1e12, load * units.capacitance * 1e15);
    let table = |values: &liberty::Table| values.nearest(slew, load).2 * units.time;
    let mut checks = vec![Check {
        key: "energy_0",
        what: format!("`{HAND_CELL}` energy at 0% activity at the typical corner, against V^2 times its clock net capacitance"),
        measured: format!("{:.2} fJ", simulated * 1e15),
        reference: format!("{:.2} fJ", hand.energy * 1e15),
        tolerance: percent(ENERGY_TOLERANCE),
        agrees: within(simulated, hand.energy, ENERGY_TOLERANCE),
    }];
    let delays = ((delay.rise, delay.fall), (table(&arc.cell_rise), table(&arc.cell_fall)));
    let transitions = ((delay.rise_transition, delay.fall_transition), (table(&arc.rise_transition), table(&arc.fall_transition)));
    checks.extend(edge_checks(["kit_delay_rise", "kit_delay_fall", "kit_delay_order"], "`CLK` to `Q`", &at, delays.0, delays.1));
    checks.extend(edge_checks(["kit_transition_rise", "kit_transition_fall", "kit_transition_order"], "`Q` transition", &at, transitions.0, transitions.1));
    checks
}

fn percent(tolerance: f64) -> String {
    format!("{:.0}%", tolerance * 100.0)
}

/// Each edge of a kit cell figure against the Liberty, and which edge is slower in both.
fn edge_checks(keys: [&'static str; 3], figure: &str, at: &str, measured: (f64, f64), reference: (f64, f64)) -> [Check; 3] {
    let ps = |t: f64| format!("{:.1} ps", t * 1e12);
    let order = |(rise, fall): (f64, f64)| if rise > fall { "rising" } else if rise < fall { "falling" } else { "neither" }.to_string();
    let edge = |key: &'static str, name: &str, value: f64, liberty: f64| Check {
        key,
        what: format!("`{KIT_CELL}` {figure} with `Q` {name} {at}, against the kit's Liberty"),
        measured: ps(value),
        reference: ps(liberty),
        tolerance: percent(DELAY_TOLERANCE),
        agrees: within(value, liberty, DELAY_TOLERANCE),
    };
    [
        edge(keys[0], "rising", measured.0, reference.0),
        edge(keys[1], "falling", measured.1, reference.1),
        Check {
            key: keys[2],
            what: format!("`{KIT_CELL}` {figure}, slower of the two edges {at}"),
            measured: order(measured),
            reference: order(reference),
            tolerance: "same edge".to_string(),
            agrees: same_order(measured, reference),
        },
    ]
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
fn provenance() -> Result<String> {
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
    areas: &'a [Option<f64>],
    figures: &'a BTreeMap<(usize, usize), Figures>,
    checks: &'a [Check],
    listed: &'a BTreeMap<String, String>,
    hand: &'a HandEnergy,
    command: &'a str,
    provenance: &'a str,
}

impl Report<'_> {
    fn text(&self) -> String {
        let kit = self.cells.len() - 1;
        let mut lines = vec!["<!-- Generated by aglet compare -->".to_string(), "# Storage cell comparison".to_string(), String::new()];
        lines.push(format!(
            "This page sets the project's master-slave flip-flop and pulsed latch beside the kit's `{KIT_CELL}`. \
             All three are measured in the same ngspice benches on the netlists that `signoff extract` writes, with the kit cell's `RESET_B` tied to `VDD`. \
             To refresh the page, run `make compare`, which extracts the cells again and rewrites it."
        ));
        lines.push(String::new());

        // cells
        lines.push("| Cell | Clock input | Netlist | Area | Ratio to the kit cell |".to_string());
        lines.push("|---|---|---|---|---|".to_string());
        for (i, cell) in self.cells.iter().enumerate() {
            let netlist = match self.sources[i] {
                "schematic" => "schematic in `cells/`, the layout is not extracted yet".to_string(),
                _ => "extracted".to_string(),
            };
            let (area, ratio) = match (self.areas[i], self.areas[kit]) {
                (Some(area), Some(reference)) => (format!("{:.2} um2", area * 1e12), if i == kit { String::new() } else { format!("{:.2}", area / reference) }),
                _ => ("not drawn yet".to_string(), String::new()),
            };
            lines.push(format!("| `{}` | `{}` | {netlist} | {area} | {ratio} |", cell.name, clock_text(cell)));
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
        lines.push("| Bench setting | Value |".to_string());
        lines.push("|---|---|".to_string());
        lines.push(format!("| Input slew of `CLK`, `P`, `PB` and `D` | {:.1} ps from 20% to 80%, the kit's first index point |", bench::SLEW * 1e12));
        lines.push(format!("| Load on `Q` | {:.0} fF |", bench::LOAD * 1e15));
        lines.push("| Delay thresholds | 50% of VDD at input and output |".to_string());
        lines.push(format!("| `P` pulse width | {:.0} ps between 50% points, with `PB` its exact complement |", bench::PULSE_WIDTH * 1e12));
        lines.push(format!("| Clock for energy | {:.0} MHz, one settling cycle and then 16 measured cycles |", 1e-6 / bench::PERIOD));
        lines.push("| Energy per cycle | VDD times the charge drawn from `VDD` in the 16 cycles, divided by 16 |".to_string());
        lines.push("| Leakage | current from `VDD` at the operating point with `CLK` low (`P` low and `PB` high), started from the stored state |".to_string());
        let plan = Plan::standard();
        lines.push("| Least `D` to `Q` | the smallest `D` to `Q` that the search simulated, over the time by which `D` leads the clock |".to_string());
        lines.push(format!("| First bracket | {:.0} to {:.0} ps, both ends simulated first |", plan.low * 1e12, plan.high * 1e12));
        let widenings: Vec<String> = plan.widenings.iter().map(|w| format!("{:.0}", w * 1e12)).collect();
        lines.push(format!(
            "| Widenings | {} and {} ps, in that order, at the end that has not bracketed |",
            widenings[..widenings.len() - 1].join(", "),
            widenings[widenings.len() - 1]
        ));
        lines.push(format!("| Bisection | down to a bracket of {:.0} ps |", plan.resolution * 1e12));
        lines.push(format!("| Slope probe | a second copy of the cell sees `D` {:.0} ps earlier, so each run shows whether `D` to `Q` still falls |", plan.probe * 1e12));
        lines.push(format!("| Simulator | ngspice with the kit's PSP models, Gear integration, {:.0} ps largest step, one thread, a step limit on every run |", crate::spice::MAX_STEP * 1e12));
        lines.push(String::new());

        // results
        for (c, corner) in self.corners.iter().enumerate() {
            lines.push(format!("## Results at `{}`", corner.name));
            lines.push(String::new());
            lines.push(format!("The ratio to `{KIT_CELL}` follows each figure of a project cell in parentheses. For the pulsed latch, the clock input is `P`."));
            lines.push(String::new());
            let mut header = "| Figure |".to_string();
            let mut rule = "|---|".to_string();
            for cell in self.cells {
                header.push_str(&format!(" `{}` |", cell.name));
                rule.push_str("---|");
            }
            lines.push(header);
            lines.push(rule);
            let row = |label: &str, value: &dyn Fn(&Figures) -> f64, scale: f64, places: usize, extra: &dyn Fn(&Figures) -> String| {
                let reference = value(&self.figures[&(c, kit)]);
                let mut text = format!("| {label} |");
                for i in 0..self.cells.len() {
                    let figures = &self.figures[&(c, i)];
                    let v = value(figures);
                    let ratio = if i == kit { String::new() } else { format!(" ({:.2})", v / reference) };
                    text.push_str(&format!(" {:.*}{ratio}{} |", places, v * scale, extra(figures)));
                }
                text
            };
            let none = |_: &Figures| String::new();
            lines.push(row("Clock to `Q`, `Q` rising (ps)", &|f| f.delay.rise, 1e12, 1, &none));
            lines.push(row("Clock to `Q`, `Q` falling (ps)", &|f| f.delay.fall, 1e12, 1, &none));
            lines.push(row("Least `D` to `Q`, worse edge (ps)", &|f| f.least.1.d_to_q, 1e12, 1, &|f| format!(", `D` {}", if f.least.0 == Edge::Rise { "rising" } else { "falling" })));
            for (key, label) in [("0", "0%"), ("25", "25%"), ("50", "50%"), ("100", "100%")] {
                lines.push(row(&format!("Energy at {label} activity (fJ per cycle)"), &|f| f.energy[key], 1e15, 2, &none));
            }
            lines.push(row("Leakage with `Q` low (pW)", &|f| f.leakage.0, 1e12, 0, &none));
            lines.push(row("Leakage with `Q` high (pW)", &|f| f.leakage.1, 1e12, 0, &none));
            lines.push(String::new());
        }
        lines.push("The energy counts only the current drawn from the cell's `VDD`. The ideal sources of `CLK`, `P`, `PB` and `D` charge the input pins, so the pulsed latch's share of a pulse generator is not in its figures.".to_string());
        lines.push(String::new());

        // second methods
        lines.push("## Second methods".to_string());
        lines.push(String::new());
        let nets: Vec<String> = self.hand.nets.iter().map(|n| format!("`{}` {:.2} fF", n.net, n.capacitance() * 1e15)).collect();
        lines.push(format!(
            "The clock energy by hand charges each clock net that the cell drives once per cycle ({}). \
             A net's capacitance is every netlist capacitance that touches it, the gate oxide of every gate on it and the zero-bias junctions of every diffusion on it, with the oxide and junction values of the kit's model cards. \
             The delay is compared with the kit's Liberty at the table point nearest to the bench, simulated at exactly that point. \
             A disagreement fails `aglet compare` unless `signoff/pending` lists it as a miss, as `compare:KEY` with its reason.",
            nets.join(", ")
        ));
        lines.push(String::new());
        lines.push("| Key | Comparison | Simulated | Reference | Tolerance | Outcome |".to_string());
        lines.push("|---|---|---|---|---|---|".to_string());
        for check in self.checks {
            let outcome = if check.agrees { "agrees" } else if self.listed.contains_key(check.key) { "disagrees, a listed miss" } else { "disagrees" };
            lines.push(format!("| `{}` | {} | {} | {} | {} | {} |", check.key, check.what, check.measured, check.reference, check.tolerance, outcome));
        }
        lines.push(String::new());
        for check in self.checks.iter().filter(|c| !c.agrees) {
            if let Some(reason) = self.listed.get(check.key) {
                lines.push(format!("The miss `compare:{}` is listed in `signoff/pending` because {reason}.", check.key));
                lines.push(String::new());
            }
        }

        // run
        lines.push(format!("Made by `{}` {}.", self.command, self.provenance));
        lines.join("\n") + "\n"
    }
}

fn clock_text(cell: &Cell) -> &'static str {
    match cell.drive {
        bench::Drive::Clock => "CLK",
        bench::Drive::Pulse => "P",
    }
}
