//! Rule table test

use crate::drc::{run_kit_drc, Marker};
use aglet_geom::rules::{compare_with_kit, kit_doc_values, kit_rule_sources, kit_rule_values, KitComparison, Rule};
use aglet_geom::{fail, gds, to_um, Cell, Error, LayerMap, Nm, Rect, Result, RuleKind, RuleTable, GRID};
use std::collections::BTreeMap;
use std::path::Path;
use std::time::Instant;

/// Test cells sit on a square grid of this pitch, one cell per window.
pub const PITCH: Nm = 30_000;
const COLUMNS: usize = 8;
/// Offset of a test cell's origin inside its window.
const ORIGIN: Nm = 5_000;

const PASS_TOP: &str = "aglet_rules_pass";
const FAIL_TOP: &str = "aglet_rules_fail";

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Side {
    Left,
    Right,
    Bottom,
    Top,
}

/// What the dimension under test is, measured on the drawn rectangles.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Measure {
    /// The narrower side of `a`.
    Width,
    /// Area of `a` in square nanometres.
    Area,
    /// Gap between `a` and `b`.
    Space,
    /// How far `a` reaches past `b` on one side.
    Margin(Side),
}

/// The rectangles that carry the dimension under test. The layer `gate` stands for Activ and GatPoly overlapping.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Probe {
    pub measure: Measure,
    pub a: (String, Rect),
    pub b: Option<(String, Rect)>,
}

impl Probe {
    fn one(measure: Measure, layer: &str, a: Rect) -> Self {
        Probe { measure, a: (layer.to_string(), a), b: None }
    }

    fn two(measure: Measure, layer_a: &str, a: Rect, layer_b: &str, b: Rect) -> Self {
        Probe { measure, a: (layer_a.to_string(), a), b: Some((layer_b.to_string(), b)) }
    }

    pub fn value(&self) -> Result<Nm> {
        let a = self.a.1;
        let b = match (&self.measure, &self.b) {
            (Measure::Width | Measure::Area, _) => a,
            (_, Some((_, b))) => *b,
            (_, None) => fail!("a {:?} probe needs two rectangles", self.measure),
        };
        Ok(match self.measure {
            Measure::Width => a.width().min(a.height()),
            Measure::Area => a.area(),
            Measure::Space => [b.x0 - a.x1, a.x0 - b.x1, b.y0 - a.y1, a.y0 - b.y1].into_iter().max().unwrap_or(0),
            Measure::Margin(Side::Left) => b.x0 - a.x0,
            Measure::Margin(Side::Right) => a.x1 - b.x1,
            Measure::Margin(Side::Bottom) => b.y0 - a.y0,
            Measure::Margin(Side::Top) => a.y1 - b.y1,
        })
    }
}

/// One test cell and the dimension that it draws.
#[derive(Debug, Clone)]
pub struct TestStructure {
    pub cell: Cell,
    pub probe: Probe,
}

/// A test cell under construction.
struct Sketch {
    cell: Cell,
}

impl Sketch {
    fn rect(&mut self, layer: &str, rect: Rect) -> Rect {
        self.cell.draw(layer, rect);
        rect
    }

    /// Draw a Cont with a Metal1 pad that meets M1.d on its own.
    fn contact(&mut self, cont: Rect) -> Rect {
        self.rect("Metal1", cont.grow(120));
        self.rect("Cont", cont)
    }

    fn contact_at(&mut self, x: Nm, y: Nm) -> Rect {
        self.contact(Rect::new(x, y, x + 160, y + 160))
    }

    /// P+ Activ in pSD, contacted.
    fn substrate_tie(&mut self, x: Nm, y: Nm) {
        let activ = self.rect("Activ", Rect::new(x, y, x + 500, y + 500));
        self.rect("pSD", activ.grow(100));
        self.contact_at(x + 170, y + 170);
    }

    /// N+ Activ, contacted; the caller draws the NWell around it.
    fn nwell_tie(&mut self, x: Nm, y: Nm) -> Rect {
        let activ = self.rect("Activ", Rect::new(x, y, x + 500, y + 500));
        self.contact_at(x + 170, y + 170);
        activ
    }

    /// An NWell with its tie, wide enough for a PFET or P+ Activ between x = 0 and 1.3 um.
    fn pfet_well(&mut self) {
        self.rect("NWell", Rect::new(-700, -700, 2700, 1200));
        self.nwell_tie(1800, 0);
    }

    /// A cut of the named via with pads on the metal below and the metal above that clear every enclosure rule.
    fn via_pads(&mut self, cut: &str, via: Rect, below: bool, above: bool) -> Result<Rect> {
        let (lower, upper) = via_metals(cut)?;
        if below {
            self.rect(lower, via.grow(100));
        }
        if above {
            self.rect(upper, via.grow(105));
        }
        Ok(self.rect(cut, via))
    }
}

/// The metals below and above a via layer.
fn via_metals(via: &str) -> Result<(&'static str, &'static str)> {
    match via {
        "Via1" => Ok(("Metal1", "Metal2")),
        "Via2" => Ok(("Metal2", "Metal3")),
        "Via3" => Ok(("Metal3", "Metal4")),
        other => fail!("{other} is not a via between two of Metal1 to Metal4"),
    }
}

fn overlap(a: &Rect, b: &Rect) -> Option<Rect> {
    let r = Rect::new(a.x0.max(b.x0), a.y0.max(b.y0), a.x1.min(b.x1), a.y1.min(b.y1));
    (a.x0.max(b.x0) < a.x1.min(b.x1) && a.y0.max(b.y0) < a.y1.min(b.y1)).then_some(r)
}

pub fn cell_name(rule: &Rule, passing: bool) -> String {
    format!("rule_{}_{}", rule.name.replace('.', "_"), if passing { "pass" } else { "fail" })
}

/// Sides of a rectangle of the given area in square nanometres, both on the grid, the longer one second.
fn area_sides(area: Nm) -> Option<(Nm, Nm)> {
    [300, 200, 250, 400, 350, 450, 500].into_iter().find(|w| area % w == 0 && (area / w) % GRID == 0 && area / w >= *w).map(|w| (w, area / w))
}

/// Draw the test structure of one entry, at its value when passing and one grid step under it when failing.
pub fn structure(rule: &Rule, passing: bool) -> Result<TestStructure> {
    let value = aglet_geom::um(rule.value);
    let d = if passing { value } else { value - GRID };
    let mut s = Sketch { cell: Cell::new(cell_name(rule, passing), PITCH, PITCH) };
    s.substrate_tie(-2500, 0);

    let layers: Vec<&str> = rule.layers.iter().map(String::as_str).collect();
    let form = rule.form.as_deref();
    let unknown = || Error(format!("{}: no test structure for a {:?} rule on {:?} with form {:?}", rule.name, rule.kind, rule.layers, form));
    use Measure::*;
    use RuleKind as K;
    let probe = match (rule.kind, layers.as_slice(), form) {
        // Areas, shortened along the longer side
        (K::Area, [layer], None) => {
            let area = (rule.value * 1e6).round() as Nm;
            let (w, h) = area_sides(area).ok_or_else(|| Error(format!("{}: no grid rectangle has the area {} um2", rule.name, rule.value)))?;
            let h = if passing { h } else { h - GRID };
            Probe::one(Area, layer, s.rect(layer, Rect::new(0, 0, w, h)))
        }

        // Widths
        (K::Width, ["Activ" | "GatPoly" | "Metal1" | "Metal2" | "Metal3" | "Metal4"], None) => {
            let layer = layers[0];
            Probe::one(Width, layer, s.rect(layer, Rect::new(0, 0, d, 1000)))
        }
        (K::Width, ["GatPoly"], Some("nfet" | "pfet")) => {
            let activ = s.rect("Activ", Rect::new(0, 0, 800 + d, 500));
            if form == Some("pfet") {
                s.rect("pSD", activ.grow(400));
                s.pfet_well();
            }
            Probe::one(Width, "GatPoly", s.rect("GatPoly", Rect::new(400, -300, 400 + d, 800)))
        }
        (K::Width, ["Cont"], None) => {
            s.rect("Activ", Rect::new(0, 0, 460, 460));
            s.rect("Metal1", Rect::new(30, 30, 430, 430));
            Probe::one(Width, "Cont", s.rect("Cont", Rect::new(150, 150, 150 + d, 150 + d)))
        }
        (K::Width, [cut @ ("Via1" | "Via2" | "Via3")], None) => {
            let (lower, upper) = via_metals(cut)?;
            s.rect(lower, Rect::new(-100, -100, 290, 290));
            s.rect(upper, Rect::new(-105, -105, 295, 295));
            Probe::one(Width, cut, s.rect(cut, Rect::new(0, 0, d, d)))
        }

        // Spaces on one layer
        (K::Space, ["Activ" | "GatPoly" | "Metal1" | "Metal2" | "Metal3" | "Metal4" | "pSD"], None | Some("wide")) => {
            let layer = layers[0];
            let (width, length) = match (layer, form) {
                ("Metal1", Some("wide")) => (500, 2000),
                (_, Some(_)) => return Err(unknown()),
                ("Activ" | "Metal2" | "Metal3" | "Metal4", None) => (300, 1000),
                ("pSD", None) => (600, 1000),
                _ => (200, 1000),
            };
            let a = s.rect(layer, Rect::new(0, 0, width, length));
            let narrow = if form == Some("wide") { 200 } else { width };
            let b = s.rect(layer, Rect::new(width + d, 0, width + d + narrow, length));
            Probe::two(Space, layer, a, layer, b)
        }
        (K::Space, ["Cont"], None) => {
            s.rect("Activ", Rect::new(0, 0, 620 + d, 460));
            s.rect("Metal1", Rect::new(50, 50, 570 + d, 410));
            let a = s.rect("Cont", Rect::new(150, 150, 310, 310));
            let b = s.rect("Cont", Rect::new(310 + d, 150, 470 + d, 310));
            Probe::two(Space, "Cont", a, "Cont", b)
        }
        (K::Space, [cut @ ("Via1" | "Via2" | "Via3")], None) => {
            let (lower, upper) = via_metals(cut)?;
            s.rect(lower, Rect::new(-100, -100, 480 + d, 290));
            s.rect(upper, Rect::new(-105, -105, 485 + d, 295));
            let a = s.rect(cut, Rect::new(0, 0, 190, 190));
            let b = s.rect(cut, Rect::new(190 + d, 0, 380 + d, 190));
            Probe::two(Space, cut, a, cut, b)
        }

        // Spaces between layers
        (K::Space, ["GatPoly", "Activ"], None) => {
            let activ = s.rect("Activ", Rect::new(0, 0, 300, 1000));
            let poly = s.rect("GatPoly", Rect::new(300 + d, 0, 500 + d, 1000));
            Probe::two(Space, "GatPoly", poly, "Activ", activ)
        }
        (K::Space, ["Cont", "Activ"], None) => {
            // A wide gate whose poly carries the contact just past the Activ
            let activ = s.rect("Activ", Rect::new(0, 0, 1160, 500));
            s.rect("GatPoly", Rect::new(400, -300, 760, 760 + d));
            let cont = s.contact(Rect::new(500, 500 + d, 660, 660 + d));
            Probe::two(Space, "Cont", cont, "Activ", activ)
        }
        (K::Space, ["Cont", "GatPoly"], None) => {
            s.rect("Activ", Rect::new(0, 0, 1100, 500));
            let poly = s.rect("GatPoly", Rect::new(500, -300, 700, 800));
            let cont = s.contact(Rect::new(340 - d, 170, 500 - d, 330));
            Probe::two(Space, "Cont", cont, "GatPoly", poly)
        }
        (K::Space, ["pSD", "Cont"], None) => {
            // An abutted tie: the contact sits on the N+ part, the P+ part lies under pSD
            s.rect("Activ", Rect::new(0, 0, 810 + d, 460));
            let cont = s.contact_at(150, 150);
            let psd = s.rect("pSD", Rect::new(310 + d, -100, 910 + d, 560));
            Probe::two(Space, "pSD", psd, "Cont", cont)
        }
        (K::Space, ["pSD", "Activ"], Some("pwell")) => {
            let activ = s.rect("Activ", Rect::new(0, 0, 300, 1000));
            let psd = s.rect("pSD", Rect::new(300 + d, 0, 900 + d, 1000));
            Probe::two(Space, "pSD", psd, "Activ", activ)
        }
        (K::Space, ["pSD", "Activ"], Some("nwell")) => {
            s.rect("NWell", Rect::new(-400, -400, 1600, 1400));
            let activ = s.nwell_tie(0, 0);
            let psd = s.rect("pSD", Rect::new(500 + d, 0, 1100 + d, 1000));
            Probe::two(Space, "pSD", psd, "Activ", activ)
        }
        (K::Space, ["pSD", "GatPoly"], Some("nfet")) => {
            let activ = s.rect("Activ", Rect::new(0, 0, 1000, 500));
            let poly = s.rect("GatPoly", Rect::new(400, -250, 600, 750));
            let psd = s.rect("pSD", Rect::new(-400, 500 + d, 1400, 1100 + d));
            Probe::two(Space, "pSD", psd, "gate", overlap(&activ, &poly).ok_or_else(unknown)?)
        }
        (K::Space, ["NWell", "Activ"], Some("nplus" | "ptap")) => {
            let nwell = s.rect("NWell", Rect::new(0, 0, 1300, 1300));
            s.nwell_tie(400, 400);
            let width = if form == Some("ptap") { 500 } else { 300 };
            let activ = s.rect("Activ", Rect::new(1300 + d, 0, 1300 + d + width, 1000));
            if form == Some("ptap") {
                s.rect("pSD", activ.grow(100));
            }
            Probe::two(Space, "NWell", nwell, "Activ", activ)
        }

        // Enclosures, overlaps and extensions
        (K::Enclosure, ["Activ" | "GatPoly", "Cont"], None) => {
            let layer = layers[0];
            let outer = s.rect(layer, Rect::new(0, 0, d + 310, 460));
            let cont = s.contact(Rect::new(d, 150, d + 160, 310));
            Probe::two(Margin(Side::Left), layer, outer, "Cont", cont)
        }
        (K::Overlap, ["pSD", "Cont"], None) => {
            // An abutted tie: the contact sits on the P+ part, the N+ part lies past the pSD edge
            s.rect("Activ", Rect::new(0, 0, 810 + d, 460));
            let cont = s.contact_at(150, 150);
            let psd = s.rect("pSD", Rect::new(-100, -100, 310 + d, 560));
            Probe::two(Margin(Side::Right), "pSD", psd, "Cont", cont)
        }
        (K::Enclosure, ["pSD", "Activ"], Some("nwell")) => {
            let activ = s.rect("Activ", Rect::new(0, 0, 500, 500));
            let psd = s.rect("pSD", Rect::new(-d, -300, 800, 800));
            s.pfet_well();
            Probe::two(Margin(Side::Left), "pSD", psd, "Activ", activ)
        }
        (K::Enclosure, ["pSD", "Activ"], Some("pwell")) => {
            let activ = s.rect("Activ", Rect::new(0, 0, 500, 500));
            let psd = s.rect("pSD", Rect::new(-d, -100, 600, 600));
            Probe::two(Margin(Side::Left), "pSD", psd, "Activ", activ)
        }
        (K::Enclosure, ["pSD", "GatPoly"], Some("pfet")) => {
            let activ = s.rect("Activ", Rect::new(0, 0, 1000, 500));
            let poly = s.rect("GatPoly", Rect::new(400, -250, 600, 750));
            let psd = s.rect("pSD", Rect::new(-400, -400, 1400, 500 + d));
            s.pfet_well();
            Probe::two(Margin(Side::Top), "pSD", psd, "gate", overlap(&activ, &poly).ok_or_else(unknown)?)
        }
        (K::Enclosure, ["NWell", "Activ"], Some("pplus")) => {
            let nwell = s.rect("NWell", Rect::new(-d, -700, 2700, 1200));
            let activ = s.rect("Activ", Rect::new(0, 0, 500, 500));
            s.rect("pSD", activ.grow(200));
            s.nwell_tie(1800, 0);
            Probe::two(Margin(Side::Left), "NWell", nwell, "Activ", activ)
        }
        (K::Enclosure, ["NWell", "Activ"], Some("ntie")) => {
            let nwell = s.rect("NWell", Rect::new(-d, -400, 900, 900));
            let activ = s.nwell_tie(0, 0);
            Probe::two(Margin(Side::Left), "NWell", nwell, "Activ", activ)
        }
        (K::Extension, ["GatPoly", "Activ"], None) => {
            let activ = s.rect("Activ", Rect::new(0, 0, 1000, 500));
            let poly = s.rect("GatPoly", Rect::new(400, -300, 600, 500 + d));
            Probe::two(Margin(Side::Top), "GatPoly", poly, "Activ", activ)
        }
        (K::Enclosure, ["Metal1", "Cont"], Some("endcap")) => {
            s.rect("Activ", Rect::new(-150, -150, 310, 310));
            let cont = s.rect("Cont", Rect::new(0, 0, 160, 160));
            let metal = s.rect("Metal1", Rect::new(-20, -d, 180, 700));
            Probe::two(Margin(Side::Bottom), "Metal1", metal, "Cont", cont)
        }
        (K::Enclosure, [metal @ ("Metal1" | "Metal2" | "Metal3" | "Metal4"), cut @ ("Via1" | "Via2" | "Via3")], None | Some("endcap")) => {
            // The metal under test is the via's lower or upper metal; the other one gets a pad that clears its rules
            let (lower, upper) = via_metals(cut)?;
            let below = *metal == lower;
            if !below && *metal != upper {
                return Err(unknown());
            }
            let via = s.via_pads(cut, Rect::new(0, 0, 190, 190), !below, below)?;
            let (side, rect) = match (below, form) {
                (true, None) => (Side::Left, Rect::new(-d, -100, 290, 500)),
                (true, _) => (Side::Bottom, Rect::new(-20, -d, 210, 800)),
                (false, None) => (Side::Left, Rect::new(-d, -100, 290, 500)),
                (false, _) => (Side::Bottom, Rect::new(-30, -d, 220, 800)),
            };
            Probe::two(Margin(side), metal, s.rect(metal, rect), cut, via)
        }
        _ => return Err(unknown()),
    };
    Ok(TestStructure { cell: s.cell, probe })
}

/// The window of the top cell that belongs to the entry at this index.
pub fn window(index: usize) -> Rect {
    let col = (index % COLUMNS) as Nm;
    let row = (index / COLUMNS) as Nm;
    Rect::new(col * PITCH, row * PITCH, (col + 1) * PITCH, (row + 1) * PITCH)
}

/// Every entry's structure placed in its window under one top cell.
pub fn layout(table: &RuleTable, passing: bool) -> Result<(Cell, Vec<TestStructure>)> {
    let top_name = if passing { PASS_TOP } else { FAIL_TOP };
    let rows = table.rules.len().div_ceil(COLUMNS) as Nm;
    let mut top = Cell::new(top_name, COLUMNS as Nm * PITCH, rows * PITCH);
    let mut structures = Vec::new();
    for (index, rule) in table.rules.iter().enumerate() {
        let test = structure(rule, passing)?;
        let area = window(index);
        let extent = test
            .cell
            .shapes
            .iter()
            .map(|s| s.rect)
            .reduce(|a, b| a.union(&b))
            .ok_or_else(|| Error(format!("{}: the test structure is empty", rule.name)))?
            .shift(area.x0 + ORIGIN, area.y0 + ORIGIN);
        if !area.grow(-GRID).contains(&extent) {
            fail!("{}: the test structure does not fit its {} um window", rule.name, to_um(PITCH));
        }
        test.cell.check_grid()?;
        top.place(&test.cell.name, area.x0 + ORIGIN, area.y0 + ORIGIN, false);
        structures.push(test);
    }
    Ok((top, structures))
}

/// What the two DRC runs said about one entry.
#[derive(Debug, Clone, PartialEq, Eq, Default)]
pub struct Outcome {
    pub rule: String,
    /// Rules of the markers in the entry's window of the passing layout.
    pub pass_rules: Vec<String>,
    /// Rules of the markers in the entry's window of the failing layout.
    pub fail_rules: Vec<String>,
}

impl Outcome {
    pub fn clean(&self) -> bool {
        self.pass_rules.is_empty()
    }

    pub fn caught(&self) -> bool {
        self.fail_rules.iter().any(|r| *r == self.rule)
    }

    /// Rules other than its own in the entry's failing cell.
    pub fn others(&self) -> Vec<String> {
        self.fail_rules.iter().filter(|r| **r != self.rule).cloned().collect()
    }

    pub fn behaves(&self) -> bool {
        self.clean() && self.caught() && self.others().is_empty()
    }
}

#[derive(Debug, Clone, Default)]
pub struct Judgement {
    pub outcomes: Vec<Outcome>,
    /// Markers that lie in no single window.
    pub stray_pass: Vec<Marker>,
    pub stray_fail: Vec<Marker>,
}

fn sorted_unique(mut names: Vec<String>) -> Vec<String> {
    names.sort();
    names.dedup();
    names
}

/// Assign markers to the entries' windows by location.
pub fn judge(rules: &[String], pass: &[Marker], fail: &[Marker]) -> Judgement {
    let windows: Vec<Rect> = (0..rules.len()).map(window).collect();
    let assign = |markers: &[Marker]| {
        let mut by_window = vec![Vec::new(); windows.len()];
        let mut stray = Vec::new();
        for marker in markers {
            match windows.iter().position(|w| w.contains(&marker.extent())) {
                Some(index) => by_window[index].push(marker.rule.clone()),
                None => stray.push(marker.clone()),
            }
        }
        (by_window, stray)
    };
    let (pass_rules, stray_pass) = assign(pass);
    let (fail_rules, stray_fail) = assign(fail);
    let outcomes = rules
        .iter()
        .zip(pass_rules.into_iter().zip(fail_rules))
        .map(|(rule, (pass, fail))| Outcome { rule: rule.clone(), pass_rules: sorted_unique(pass), fail_rules: sorted_unique(fail) })
        .collect();
    Judgement { outcomes, stray_pass, stray_fail }
}

/// Rows `rules:NAME reason` of the pending list, by rule name. A missing file lists nothing.
pub fn read_pending(path: &Path) -> Result<BTreeMap<String, String>> {
    match std::fs::read_to_string(path) {
        Ok(text) => parse_pending(&text, path),
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => Ok(BTreeMap::new()),
        Err(e) => fail!("{}: can't read the pending list: {e}", path.display()),
    }
}

pub fn parse_pending(text: &str, path: &Path) -> Result<BTreeMap<String, String>> {
    let mut rows = BTreeMap::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (key, reason) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
        let Some(name) = key.strip_prefix("rules:") else { continue };
        let at = format!("{}:{}", path.display(), number + 1);
        if name.is_empty() {
            fail!("{at}: the row '{key}' names no rule");
        }
        if reason.trim().is_empty() {
            fail!("{at}: the row {key} gives no reason");
        }
        if rows.insert(name.to_string(), reason.trim().to_string()).is_some() {
            fail!("{at}: the row {key} is listed twice");
        }
    }
    Ok(rows)
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Status {
    Behaves,
    ListedMiss(String),
    Miss,
    /// A pending row for an entry that behaves; the row must be removed.
    StaleRow(String),
}

impl Status {
    pub fn fails(&self) -> bool {
        matches!(self, Status::Miss | Status::StaleRow(_))
    }

    fn label(&self) -> &'static str {
        match self {
            Status::Behaves => "ok",
            Status::ListedMiss(_) => "listed miss",
            Status::Miss => "MISS",
            Status::StaleRow(_) => "STALE ROW",
        }
    }
}

pub fn status(outcome: &Outcome, pending: &BTreeMap<String, String>) -> Status {
    match (outcome.behaves(), pending.get(&outcome.rule)) {
        (true, None) => Status::Behaves,
        (true, Some(reason)) => Status::StaleRow(reason.clone()),
        (false, Some(reason)) => Status::ListedMiss(reason.clone()),
        (false, None) => Status::Miss,
    }
}

/// Pending rows that name no entry of the table.
pub fn unknown_rows(pending: &BTreeMap<String, String>, table: &RuleTable) -> Vec<String> {
    pending.keys().filter(|name| table.get(name).is_err()).map(|name| format!("rules:{name}")).collect()
}

fn describe(names: &[String]) -> String {
    if names.is_empty() {
        "none".to_string()
    } else {
        names.join(" ")
    }
}

fn value_text(rule: &Rule) -> String {
    let unit = if rule.kind == RuleKind::Area { "um2" } else { "um" };
    format!("{} {unit}", rule.value)
}

fn kit_text(comparison: &KitComparison, rule: &Rule) -> String {
    match (&rule.key, comparison.agrees) {
        (Some(key), true) => format!("{key} agrees"),
        (None, true) => "checked in the DRC rule tables".to_string(),
        (_, false) => format!("DISAGREES: {}", comparison.message),
    }
}

/// The report of one run as Markdown.
pub fn report(table: &RuleTable, comparisons: &[KitComparison], judgement: &Judgement, statuses: &[Status]) -> String {
    let mut out = String::new();
    out.push_str("<!-- written by aglet rules check -->\n# Rule table check\n\n");
    out.push_str(&format!(
        "Each entry of `{}` is drawn at its value in `pass.gds` and one grid step under it in `fail.gds`, and both are run through the kit's DRC deck without density checks.\n\n",
        table.path.display()
    ));
    out.push_str("| Rule | Section | Value | Kit value | Passing structure | Failing structure | Other rules in failing cell | Result |\n");
    out.push_str("|---|---|---|---|---|---|---|---|\n");
    for (((rule, comparison), outcome), status) in table.rules.iter().zip(comparisons).zip(&judgement.outcomes).zip(statuses) {
        let passing = if outcome.clean() { "clean".to_string() } else { format!("flagged by {}", describe(&outcome.pass_rules)) };
        let failing = if outcome.caught() { format!("caught by {}", rule.name) } else { "not caught".to_string() };
        let others = outcome.others();
        let result = match status {
            Status::ListedMiss(reason) => format!("listed miss: {reason}"),
            Status::StaleRow(reason) => format!("stale pending row: {reason}"),
            other => other.label().to_string(),
        };
        out.push_str(&format!(
            "| {} | {} | {} | {} | {} | {} | {} | {} |\n",
            rule.name,
            rule.section(),
            value_text(rule),
            kit_text(comparison, rule),
            passing,
            failing,
            describe(&others),
            result
        ));
    }
    for (label, markers) in [("passing", &judgement.stray_pass), ("failing", &judgement.stray_fail)] {
        if !markers.is_empty() {
            out.push_str(&format!("\nMarkers of the {label} layout outside every test cell:\n\n"));
            for marker in markers {
                out.push_str(&format!("- {} in {} at {:?}\n", marker.rule, marker.cell, marker.extent()));
            }
        }
    }
    out
}

fn remove_if_present(path: &Path) -> Result<()> {
    if path.exists() {
        std::fs::remove_file(path).map_err(|e| Error(format!("{}: {e}", path.display())))?;
    }
    Ok(())
}

fn timed_drc(label: &str, gds: &Path, top: &str, dir: &Path) -> Result<Vec<Marker>> {
    let began = Instant::now();
    println!("drc {label}: running on {}", gds.display());
    let result = run_kit_drc(gds, top, dir);
    match &result {
        Ok(markers) => println!("drc {label}: {} markers in {:.0} s", markers.len(), began.elapsed().as_secs_f64()),
        Err(e) => println!("drc {label}: failed: {e}"),
    }
    result
}

/// `aglet rules check`: draw, run the kit's DRC twice, judge every entry and compare it with the kit.
pub fn check(rules: &Path, out: &Path, pending: &Path) -> Result<()> {
    let start = Instant::now();

    // Inputs
    let layers = LayerMap::kit()?;
    let table = RuleTable::load(rules, &layers)?;
    println!("rules: {} entries from {}", table.rules.len(), rules.display());
    let rows = read_pending(pending)?;
    let unknown = unknown_rows(&rows, &table);
    if !unknown.is_empty() {
        fail!("{}: pending rows name no entry of {}: {}", pending.display(), rules.display(), unknown.join(", "));
    }
    println!("pending: {} rule rows from {}", rows.len(), pending.display());
    let (value_file, doc_files) = kit_rule_sources()?;
    let comparisons = compare_with_kit(&table, &kit_rule_values(&value_file)?, &kit_doc_values(&doc_files)?);
    println!("kit: {} of {} entries agree with the kit's values", comparisons.iter().filter(|c| c.agrees).count(), comparisons.len());

    // Structures, all built before anything is written
    let pass_gds = out.join("pass.gds");
    let fail_gds = out.join("fail.gds");
    let report_path = out.join("report.md");
    for old in [&pass_gds, &fail_gds, &report_path] {
        remove_if_present(old)?;
    }
    let (pass_top, pass_cells) = layout(&table, true)?;
    let (fail_top, fail_cells) = layout(&table, false)?;
    println!("drawing: {} passing and {} failing structures", pass_cells.len(), fail_cells.len());
    for (top, cells, path) in [(&pass_top, &pass_cells, &pass_gds), (&fail_top, &fail_cells, &fail_gds)] {
        let mut all: Vec<&Cell> = cells.iter().map(|t| &t.cell).collect();
        all.push(top);
        gds::write(path, "aglet_rules", &all, &layers)?;
        println!("gds: {}", path.display());
    }

    // Both DRC runs at once
    let (pass_markers, fail_markers) = std::thread::scope(|scope| {
        let pass = scope.spawn(|| timed_drc("pass", &pass_gds, PASS_TOP, &out.join("drc_pass")));
        let fail = scope.spawn(|| timed_drc("fail", &fail_gds, FAIL_TOP, &out.join("drc_fail")));
        let join = |handle: std::thread::ScopedJoinHandle<'_, Result<Vec<Marker>>>| handle.join().unwrap_or_else(|_| Err(Error::new("a DRC thread crashed")));
        (join(pass), join(fail))
    });
    let (pass_markers, fail_markers) = (pass_markers?, fail_markers?);

    // Judgement
    let names: Vec<String> = table.rules.iter().map(|r| r.name.clone()).collect();
    let judgement = judge(&names, &pass_markers, &fail_markers);
    let statuses: Vec<Status> = judgement.outcomes.iter().map(|o| status(o, &rows)).collect();
    for (((rule, comparison), outcome), status) in table.rules.iter().zip(&comparisons).zip(&judgement.outcomes).zip(&statuses) {
        let passing = if outcome.clean() { "clean".to_string() } else { format!("flagged by {}", describe(&outcome.pass_rules)) };
        let failing = match (outcome.caught(), outcome.others().is_empty()) {
            (true, true) => "caught".to_string(),
            (true, false) => format!("caught, also by {}", describe(&outcome.others())),
            (false, _) => format!("not caught (markers: {})", describe(&outcome.fail_rules)),
        };
        println!("{} {}: passing {passing}, failing {failing}, kit {}: {}", rule.name, value_text(rule), kit_text(comparison, rule), status.label());
    }
    for marker in &judgement.stray_pass {
        println!("passing layout: {} outside every test cell at {:?}", marker.rule, marker.extent());
    }
    for marker in &judgement.stray_fail {
        println!("failing layout: {} outside every test cell at {:?}", marker.rule, marker.extent());
    }
    std::fs::write(&report_path, report(&table, &comparisons, &judgement, &statuses)).map_err(|e| Error(format!("{}: {e}", report_path.display())))?;
    println!("report: {}", report_path.display());

    // Verdict
    let misses: Vec<&str> = table.rules.iter().zip(&statuses).filter(|(_, s)| s.fails()).map(|(r, _)| r.name.as_str()).collect();
    let disagreements: Vec<&str> = comparisons.iter().filter(|c| !c.agrees).map(|c| c.rule.as_str()).collect();
    let listed = statuses.iter().filter(|s| matches!(s, Status::ListedMiss(_))).count();
    println!("time: {:.0} s", start.elapsed().as_secs_f64());
    if !misses.is_empty() || !disagreements.is_empty() || !judgement.stray_pass.is_empty() {
        fail!(
            "rule check failed: {} unlisted misses or stale rows ({}), {} kit disagreements ({}), {} markers in the passing layout outside every test cell",
            misses.len(),
            misses.join(" "),
            disagreements.len(),
            disagreements.join(" "),
            judgement.stray_pass.len()
        );
    }
    println!("rule check passed: {} entries behave, {listed} listed misses", statuses.len() - listed);
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::drc::parse_lyrdb;
    use std::path::PathBuf;

    fn cases() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/rules")
    }

    fn markers(name: &str) -> Vec<Marker> {
        parse_lyrdb(&std::fs::read_to_string(cases().join(name)).unwrap()).unwrap()
    }

    fn names() -> Vec<String> {
        vec!["M1.a".to_string(), "M1.b".to_string()]
    }

    fn table() -> RuleTable {
        let layers = LayerMap::kit().expect("PDK_ROOT must point at the kit for the rule table tests");
        RuleTable::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../../rules/sg13g2.toml"), &layers).unwrap()
    }

    #[test]
    fn own_rule_in_own_cell_is_caught() {
        let j = judge(&names(), &markers("empty.lyrdb"), &markers("caught.lyrdb"));
        assert!(j.outcomes[0].behaves());
        assert!(!j.outcomes[1].caught());
        assert!(j.stray_fail.is_empty());
    }

    #[test]
    fn own_rule_with_another_is_a_miss() {
        let j = judge(&names(), &markers("empty.lyrdb"), &markers("caught_with_other.lyrdb"));
        assert!(j.outcomes[0].caught());
        assert_eq!(j.outcomes[0].others(), vec!["M1.d".to_string()]);
        assert!(!j.outcomes[0].behaves());
        assert_eq!(status(&j.outcomes[0], &BTreeMap::new()), Status::Miss);
    }

    #[test]
    fn only_another_rule_is_a_miss() {
        let j = judge(&names(), &markers("empty.lyrdb"), &markers("other_rule.lyrdb"));
        assert!(!j.outcomes[0].caught());
        assert_eq!(j.outcomes[0].fail_rules, vec!["M1.d".to_string()]);
    }

    #[test]
    fn marker_in_neighbouring_cell_is_a_miss() {
        let j = judge(&names(), &markers("empty.lyrdb"), &markers("neighbour.lyrdb"));
        assert!(!j.outcomes[0].caught());
        assert_eq!(j.outcomes[1].fail_rules, vec!["M1.a".to_string()]);
        assert!(!j.outcomes[1].caught());
    }

    #[test]
    fn marker_just_past_the_window_is_stray() {
        let inside = judge(&names(), &[], &markers("edge_of_window.lyrdb"));
        assert!(inside.outcomes[0].caught() && inside.stray_fail.is_empty());
        let past = judge(&names(), &[], &markers("straddling.lyrdb"));
        assert!(!past.outcomes[0].caught() && !past.outcomes[1].caught());
        assert_eq!(past.stray_fail.len(), 1);
    }

    #[test]
    fn marker_in_passing_layout_fails_the_entry() {
        let j = judge(&names(), &markers("pass_one_marker.lyrdb"), &markers("caught.lyrdb"));
        assert!(!j.outcomes[0].clean());
        assert!(j.outcomes[0].caught());
        assert!(status(&j.outcomes[0], &BTreeMap::new()).fails());
    }

    #[test]
    fn missing_report_fails() {
        assert!(std::fs::read_to_string(cases().join("no_such_report.lyrdb")).is_err());
        let result = crate::drc::judge_run(Some(0), "KLayout DRC Check Passed", Err(Error::new("no_such_report.lyrdb: missing")));
        assert!(result.is_err());
    }

    #[test]
    fn pending_rows() {
        let listed = parse_pending(&std::fs::read_to_string(cases().join("pending_listed")).unwrap(), Path::new("pending_listed")).unwrap();
        assert_eq!(listed.len(), 1, "rows of other tools are skipped");
        let miss = Outcome { rule: "M1.a".into(), pass_rules: vec![], fail_rules: vec!["M1.d".into()] };
        let good = Outcome { rule: "M1.a".into(), pass_rules: vec![], fail_rules: vec!["M1.a".into()] };
        assert!(matches!(status(&miss, &listed), Status::ListedMiss(_)));
        assert!(!status(&miss, &listed).fails());
        assert!(matches!(status(&good, &listed), Status::StaleRow(_)));
        assert!(status(&good, &listed).fails());
        assert_eq!(status(&miss, &BTreeMap::new()), Status::Miss);
        assert!(status(&miss, &BTreeMap::new()).fails());
        assert_eq!(status(&good, &BTreeMap::new()), Status::Behaves);
    }

    #[test]
    fn garbled_pending_rows_fail() {
        for name in ["pending_no_reason", "pending_twice", "pending_no_name"] {
            let text = std::fs::read_to_string(cases().join(name)).unwrap();
            assert!(parse_pending(&text, Path::new(name)).is_err(), "{name}");
        }
        assert!(read_pending(&cases().join("no_such_pending")).unwrap().is_empty());
        assert!(read_pending(&cases()).is_err(), "a folder is not a pending list");
    }

    #[test]
    fn pending_row_for_unknown_entry_is_found() {
        let rows: BTreeMap<String, String> = [("M9.z".to_string(), "no such rule".to_string())].into();
        assert_eq!(unknown_rows(&rows, &table()), vec!["rules:M9.z".to_string()]);
    }

    fn present(cell: &Cell, (layer, rect): &(String, Rect)) -> bool {
        if layer == "gate" {
            cell.rects("Activ").any(|a| cell.rects("GatPoly").any(|p| overlap(a, p) == Some(*rect)))
        } else {
            cell.rects(layer).any(|r| r == rect)
        }
    }

    #[test]
    fn failing_structure_is_one_step_under_the_passing_one() {
        let table = table();
        for rule in &table.rules {
            let pass = structure(rule, true).unwrap();
            let fail = structure(rule, false).unwrap();
            for test in [&pass, &fail] {
                test.cell.check_grid().unwrap();
                assert!(present(&test.cell, &test.probe.a), "{}: probe shape not drawn", rule.name);
                if let Some(b) = &test.probe.b {
                    assert!(present(&test.cell, b), "{}: probe shape not drawn", rule.name);
                }
            }
            let passing = pass.probe.value().unwrap();
            let failing = fail.probe.value().unwrap();
            if rule.kind == RuleKind::Area {
                assert_eq!(passing, table.nm2(&rule.name).unwrap(), "{}", rule.name);
                assert!(failing < passing, "{}", rule.name);
                let (p, f) = (pass.probe.a.1, fail.probe.a.1);
                assert_eq!(p.width(), f.width(), "{}", rule.name);
                assert_eq!(p.height() - GRID, f.height(), "{}", rule.name);
            } else {
                assert_eq!(passing, table.nm(&rule.name).unwrap(), "{}", rule.name);
                assert_eq!(failing, passing - GRID, "{}", rule.name);
            }
        }
    }

    #[test]
    fn every_cell_carries_a_substrate_tie_and_its_wells_a_tie() {
        for rule in &table().rules {
            let cell = structure(rule, true).unwrap().cell;
            let tie = cell.rects("Activ").any(|a| cell.rects("pSD").any(|p| p.contains(a)) && cell.rects("Cont").any(|c| a.contains(c)));
            assert!(tie, "{}: no substrate tie", rule.name);
            for well in cell.rects("NWell") {
                let ntie =
                    cell.rects("Activ").any(|a| well.contains(a) && !cell.rects("pSD").any(|p| p.overlaps(a)) && cell.rects("Cont").any(|c| a.contains(c)));
                assert!(ntie, "{}: NWell without a tie", rule.name);
            }
        }
    }

    #[test]
    fn unknown_structure_fails() {
        let mut rule = table().get("M1.a").unwrap().clone();
        rule.form = Some("nokit".into());
        assert!(structure(&rule, true).unwrap_err().0.contains("no test structure"));
        rule.form = None;
        rule.layers = vec!["TopMetal2".into()];
        assert!(structure(&rule, true).is_err());
    }

    #[test]
    fn area_sides_stay_on_the_grid() {
        assert_eq!(area_sides(90_000), Some((300, 300)));
        assert_eq!(area_sides(144_000), Some((300, 480)));
        assert_eq!(area_sides(122_000), Some((200, 610)));
        assert_eq!(area_sides(12_345), None);
    }

    #[test]
    fn layouts_fit_their_windows() {
        let table = table();
        let (top, cells) = layout(&table, false).unwrap();
        assert_eq!(top.instances.len(), table.rules.len());
        assert_eq!(cells.len(), table.rules.len());
        assert!(window(0).contains(&Rect::new(ORIGIN, ORIGIN, ORIGIN, ORIGIN)));
        assert_eq!(window(COLUMNS), Rect::new(0, PITCH, PITCH, 2 * PITCH));
    }

    #[test]
    fn bad_rule_table_leaves_no_output() {
        let out = std::env::temp_dir().join(format!("aglet-rules-bad-{}", std::process::id()));
        let result = check(&cases().join("garbled.toml"), &out, &cases().join("pending_listed"));
        assert!(result.unwrap_err().0.contains("garbled.toml"));
        assert!(!out.join("pass.gds").exists() && !out.join("fail.gds").exists());
        let result = check(&cases().join("nokit.toml"), &out, &cases().join("pending_listed"));
        assert!(result.unwrap_err().0.contains("nokit"));
        assert!(!out.exists());
    }

    #[test]
    fn report_lists_every_entry() {
        let table = table();
        let comparisons: Vec<KitComparison> = table
            .rules
            .iter()
            .map(|r| KitComparison { rule: r.name.clone(), source: "rule value file", kit_value: Some(r.value), agrees: true, message: String::new() })
            .collect();
        let names: Vec<String> = table.rules.iter().map(|r| r.name.clone()).collect();
        let judgement = judge(&names, &[], &[]);
        let statuses: Vec<Status> = judgement.outcomes.iter().map(|o| status(o, &BTreeMap::new())).collect();
        let text = report(&table, &comparisons, &judgement, &statuses);
        assert!(text.starts_with("<!-- written by aglet rules check -->"));
        assert_eq!(text.lines().filter(|l| l.starts_with("| ") && !l.starts_with("| Rule")).count(), table.rules.len());
        assert!(text.contains("| M2.c1 | 5.17 | 0.05 um | checked in the DRC rule tables | clean | not caught | none | MISS |"));
    }
}
