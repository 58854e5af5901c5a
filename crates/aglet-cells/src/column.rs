//! Column assembler

use crate::kit::Rules;
use crate::slice::{check_edge_gap, metal2_edge_gap};
use crate::template::{Template, SPINE_NAMES};
use aglet_geom::grid::snap_up;
use aglet_geom::lef::MacroClass;
use aglet_geom::{fail, gds, lef, to_um, Cell, Direction, Error, Label, LayerMap, Nm, PinUse, Rect, Result, RuleTable, Shape, GRID};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::ops::Range;
use std::path::{Path, PathBuf};
use std::time::Instant;
use toml::Spanned;

/// Tracks that carry a bit's own data. They are never bridged, and only the shift path joins them.
pub const DATA_TRACKS: [&str; 2] = ["D", "Q"];

/// The one shift path that a column file can ask for: each bit's Q to the next bit's D.
pub const SHIFT_Q_TO_D: &str = "Q->D";

/// Pitch of the ihp-sg13g2 platform's horizontal Metal3 tracks from y = 0 (`make_tracks.tcl` in
/// OpenROAD-flow-scripts). The tech LEF says 0.42 um, but the flow routes on these.
pub const METAL3_TRACK_PITCH: Nm = 480;

/// The slice that pads every narrow row.
pub const PADDING: &str = crate::cells::tap_end::NAME;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct ColumnToml {
    // Optional only here, so that a missing one is named rather than reported at a line that does not hold it.
    name: Option<Spanned<String>>,
    slices: Option<Spanned<Vec<Spanned<String>>>>,
    #[serde(default)]
    drives: BTreeMap<Spanned<String>, Vec<Spanned<String>>>,
    shift: Option<Spanned<String>>,
    sites: Option<Spanned<i64>>,
}

/// One entry of `slices`, which stands for `count` rows of one slice.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Entry {
    /// Short name, the cell's name without `aglet_`.
    pub slice: String,
    pub count: usize,
    pub line: usize,
}

/// A slice that drives spines, from `[drives]`.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Drive {
    pub slice: String,
    pub spines: Vec<String>,
    pub line: usize,
}

/// A column file as read, before any slice is drawn.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct ColumnFile {
    pub path: PathBuf,
    pub name: String,
    pub entries: Vec<Entry>,
    pub drives: Vec<Drive>,
    /// Line of `shift`, where the column is a shift register.
    pub shift: Option<usize>,
    /// Width in sites and its line, where the file sets one wider than its widest slice.
    pub sites: Option<(Nm, usize)>,
}

fn line_of(text: &str, offset: usize) -> usize {
    text[..offset.min(text.len())].matches('\n').count() + 1
}

impl ColumnFile {
    pub fn load(path: &Path) -> Result<Self> {
        let text = std::fs::read_to_string(path).map_err(|e| Error(format!("{}: can't read the column file: {e}", path.display())))?;
        Self::parse(&text, path)
    }

    pub fn parse(text: &str, path: &Path) -> Result<Self> {
        let file = path.display();
        let at = |span: Range<usize>| format!("{file}:{}", line_of(text, span.start));
        let raw: ColumnToml = toml::from_str(text).map_err(|e| {
            let place = match e.span() {
                Some(span) => format!("{file}:{}", line_of(text, span.start)),
                None => file.to_string(),
            };
            Error(format!("{place}: not a valid column file: {}", e.message().trim_end()))
        })?;

        // required keys, named where missing, for no line holds them
        let (Some(name), Some(slices)) = (&raw.name, &raw.slices) else {
            let missing: Vec<String> = [("name", raw.name.is_none()), ("slices", raw.slices.is_none())]
                .into_iter()
                .filter(|(_, absent)| *absent)
                .map(|(key, _)| format!("'{key}'"))
                .collect();
            let (keys, are) = if missing.len() == 1 { ("key", "is") } else { ("keys", "are") };
            fail!("{file}: not a valid column file: the required {keys} {} {are} missing", missing.join(" and "));
        };

        // name
        let (name_span, name) = (name.span(), name.get_ref());
        let tail = name.strip_prefix("aglet_").unwrap_or("");
        if tail.is_empty() || !tail.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            fail!("{}: the column name '{name}' is not aglet_ followed by letters, digits and underscores", at(name_span));
        }

        // slices, each as NAME or NAME x COUNT
        let mut entries = Vec::new();
        for item in slices.get_ref() {
            let line = line_of(text, item.span().start);
            let words: Vec<&str> = item.get_ref().split_whitespace().collect();
            let (slice, count) = match words[..] {
                [slice] => (slice, 1),
                [slice, "x", count] => match count.parse::<usize>() {
                    Ok(count) if count > 0 => (slice, count),
                    _ => fail!("{file}:{line}: '{}' repeats a slice {count} times, which is not a count of 1 or more", item.get_ref()),
                },
                _ => fail!("{file}:{line}: '{}' is not a slice name or 'NAME x COUNT'", item.get_ref()),
            };
            entries.push(Entry { slice: slice.to_string(), count, line });
        }
        if entries.is_empty() {
            fail!("{}: the column lists no slice", at(slices.span()));
        }

        // drivers, in file order, each spine driven once
        let mut listed: Vec<(&Spanned<String>, &Vec<Spanned<String>>)> = raw.drives.iter().collect();
        listed.sort_by_key(|(slice, _)| slice.span().start);
        let mut drives: Vec<Drive> = Vec::new();
        for (slice, spines) in listed {
            let line = line_of(text, slice.span().start);
            let slice = slice.get_ref();
            let mut names: Vec<String> = Vec::new();
            for spine in spines {
                let at_spine = at(spine.span());
                let spine = spine.get_ref();
                if !SPINE_NAMES.contains(&spine.as_str()) {
                    fail!("{at_spine}: {slice} drives '{spine}', which is not a spine of the template ({})", SPINE_NAMES.join(", "));
                }
                if DATA_TRACKS.contains(&spine.as_str()) {
                    fail!("{at_spine}: {slice} drives {spine}, a data spine that only the shift path joins");
                }
                if names.contains(spine) {
                    fail!("{at_spine}: {slice} drives {spine} twice");
                }
                if let Some(other) = drives.iter().find(|d| d.spines.contains(spine)) {
                    fail!("{at_spine}: {spine} is driven twice, by {} (line {}) and by {slice}", other.slice, other.line);
                }
                names.push(spine.clone());
            }
            if names.is_empty() {
                fail!("{file}:{line}: {slice} drives no spine");
            }
            drives.push(Drive { slice: slice.clone(), spines: names, line });
        }

        // shift path
        let shift = match &raw.shift {
            None => None,
            Some(shift) if shift.get_ref() == SHIFT_Q_TO_D => Some(line_of(text, shift.span().start)),
            Some(shift) => fail!("{}: shift = '{}' is not a known shift path; the only one is '{SHIFT_Q_TO_D}'", at(shift.span()), shift.get_ref()),
        };

        // width
        let sites = match &raw.sites {
            None => None,
            Some(sites) if *sites.get_ref() > 0 => Some((*sites.get_ref() as Nm, line_of(text, sites.span().start))),
            Some(sites) => fail!("{}: sites = {} is not a width of 1 site or more", at(sites.span()), sites.get_ref()),
        };

        Ok(ColumnFile { path: path.to_path_buf(), name: name.clone(), entries, drives, shift, sites })
    }

    fn at(&self, line: usize) -> String {
        format!("{}:{line}", self.path.display())
    }

    fn driver(&self, slice: &str) -> Option<&Drive> {
        self.drives.iter().find(|d| d.slice == slice)
    }
}

/// One row of a column as placed.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Row {
    /// Short name of the slice.
    pub slice: String,
    pub cell: String,
    /// Line of the slice's entry in the column file.
    pub line: usize,
    /// Bottom edge in the column.
    pub y: Nm,
    /// Flipped about x, so that its VDD rail lies at the bottom.
    pub mirror: bool,
    pub width: Nm,
    /// Tap slices right of the slice.
    pub padding: usize,
}

/// A spine pin of a slice on one track, in the slice's own coordinates.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Segment {
    pub track: String,
    pub pin: String,
    pub direction: Direction,
    pub use_: PinUse,
    pub rect: Rect,
}

/// The spine pins of a slice by track. Pin shapes off the spine tracks are left to the slice, but a signal pin
/// with no shape on a track is refused, because the column could not reach it.
pub fn segments(cell: &Cell, t: &Template) -> Result<Vec<Segment>> {
    let mut found = Vec::new();
    for pin in cell.pins.iter().filter(|p| !matches!(p.use_, PinUse::Power | PinUse::Ground)) {
        let before = found.len();
        for (layer, rect) in &pin.shapes {
            let track = t.spines.iter().find(|(_, x)| layer == &t.spine_layer && rect.cx() == **x && rect.width() == t.spine_width);
            if let Some((track, _)) = track {
                found.push(Segment { track: track.clone(), pin: pin.name.clone(), direction: pin.direction, use_: pin.use_, rect: *rect });
            }
        }
        if found.len() == before {
            fail!("{}: pin {} lies on no spine track, so a column can't reach it", cell.name, pin.name);
        }
    }
    Ok(found)
}

/// A net of the column on one spine track, made of the segments of consecutive rows.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct SpineNet {
    /// The track's name where a listed driver drives the net, else the name of the pins that it joins.
    pub name: String,
    pub track: String,
    /// Row and segment in column coordinates.
    pub segments: Vec<(usize, Rect)>,
    /// Row of the driver listed under `[drives]`, where one drives the net.
    pub driver: Option<usize>,
    /// Row of the slice whose output drives the net, listed driver or not.
    pub source: Option<usize>,
    /// Where the net's label goes: its first bridge, or its first segment.
    pub label: Rect,
}

/// A bit's own data pin, `D` on the D track or `Q` on the Q track, which only the shift path joins.
fn is_data(segment: &Segment) -> bool {
    DATA_TRACKS.contains(&segment.track.as_str()) && segment.pin == segment.track
}

/// An assembled column: its top cell, the slices that it places and what was drawn between them.
#[derive(Debug, Clone)]
pub struct Column {
    pub name: String,
    pub source: PathBuf,
    pub top: Cell,
    pub slices: Vec<Cell>,
    pub rows: Vec<Row>,
    /// The reserved Metal3 track of every row, an obstruction in the LEF.
    pub reserved: Vec<Rect>,
    /// Metal2 bridges across row boundaries, by net.
    pub bridges: Vec<(String, Rect)>,
    /// Shift path shapes, each with the rows of its Q and D.
    pub shift: Vec<(usize, usize, Vec<(String, Rect)>)>,
    pub nets: Vec<SpineNet>,
    /// Every slice's spine pins as row, track, pin and rectangle in the column.
    pub spines: Vec<(usize, String, String, Rect)>,
    /// Ports in order.
    pub ports: Vec<String>,
}

impl Column {
    /// Every shape of the column with the slices' shapes in place.
    pub fn flat(&self) -> Result<Cell> {
        let library: Vec<&Cell> = self.slices.iter().collect();
        self.top.flatten(&library)
    }

    /// The abstract: the top cell's pins, every other metal as obstruction, and the reserved tracks.
    pub fn abstract_cell(&self) -> Result<Cell> {
        let mut flat = self.flat()?;
        flat.labels.clear();
        for rect in &self.reserved {
            flat.draw("Metal3", *rect);
        }
        Ok(flat)
    }

    /// Mirrors that keep every signal pin on a Metal3 track: about y always, about x only when the height is a
    /// whole number of tracks.
    pub fn symmetry(&self) -> Vec<lef::Symmetry> {
        if self.top.height % METAL3_TRACK_PITCH == 0 {
            lef::BOTH_MIRRORS.to_vec()
        } else {
            vec![lef::Symmetry::Y]
        }
    }

    pub fn area(&self) -> f64 {
        to_um(self.top.width) * to_um(self.top.height)
    }
}

/// Rule values and sizes that the column draws with.
struct Sizes {
    gap: Nm,
    /// Metal3 wire width, the via's width with M3.c on both sides.
    wire: Nm,
    /// Metal3 past a Via2 cut at a wire's end.
    wire_end: Nm,
    /// Via2 centre to the end of the Metal2 spine under it.
    via_inset: Nm,
    pad_half: Nm,
    metal2_pad: Nm,
    metal3_pad: Nm,
    strap: Nm,
    /// Strap past the Via3 of the outer rails.
    strap_end: Nm,
}

impl Sizes {
    fn new(t: &Template, r: &Rules) -> Result<Self> {
        let pad_half = (r.v1_a / 2 + r.m2_c1).max(r.v2_a / 2 + r.v2_c1).max(r.v2_a / 2 + r.m3_c1).max(r.v3_a / 2 + r.v3_c1);
        if t.spine_width < r.v2_a + 2 * r.v2_c {
            fail!("a Via2 on a {} nm spine would leave less Metal2 than V2.c beside it", t.spine_width);
        }
        if pad_half > t.grid_pad_half {
            fail!("the column's via stack needs pads {pad_half} nm high about the rail, more than the {} nm that the slices keep clear", t.grid_pad_half);
        }
        let pad_length = |area: Nm| snap_up((area + 2 * pad_half - 1) / (2 * pad_half)).max(2 * pad_half);
        Ok(Sizes {
            gap: metal2_edge_gap(t, r),
            wire: r.m3_a.max(r.v2_a + 2 * r.m3_c),
            wire_end: r.v2_a / 2 + r.m3_c1,
            via_inset: r.v2_a / 2 + r.v2_c1,
            pad_half,
            metal2_pad: pad_length(r.m2_d),
            metal3_pad: pad_length(r.m3_d),
            strap: r.m4_a.max(r.v3_a + 2 * r.m4_c1),
            strap_end: r.v3_a / 2 + r.m4_c1,
        })
    }
}

/// Padding slices, `padding_width` wide, that fill a row `row_width` wide out to a column `column_width` wide. A
/// row is padded by whole padding slices only, so a width that they don't fill exactly is refused.
pub fn padding_count(row_width: Nm, column_width: Nm, padding_width: Nm) -> Result<usize> {
    if padding_width <= 0 {
        fail!("the padding slice is {padding_width} nm wide, so it can't fill a row");
    }
    let room = column_width - row_width;
    if room < 0 {
        fail!("the row is {row_width} nm wide, wider than the {column_width} nm column");
    }
    if room % padding_width != 0 {
        fail!(
            "the row is {row_width} nm wide in a {column_width} nm column, and the {room} nm between is not a whole number of {padding_width} nm padding slices ({} and {} nm over)",
            room / padding_width,
            room % padding_width
        );
    }
    Ok((room / padding_width) as usize)
}

/// Layers of a column's abstract: every metal and cut that its LEF describes or that a neighbour could meet.
pub const ABSTRACT_LAYERS: [&str; 7] = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"];

/// The least distance from the outer rails to the column's top and bottom edges that keeps every metal and cut
/// shape of the slices, and the column's own pads and straps, inside the outline.
fn edge_margin(slices: &[&Cell], sizes: &Sizes) -> Nm {
    let mut reach = sizes.pad_half.max(sizes.strap_end);
    for cell in slices {
        for shape in cell.shapes.iter().filter(|s| ABSTRACT_LAYERS.contains(&s.layer.as_str())) {
            reach = reach.max(-shape.rect.y0).max(shape.rect.y1 - cell.height);
        }
    }
    snap_up(reach)
}

/// Refuse a column with a metal or cut shape outside its outline, which a cell placed against it would meet.
pub fn check_outline(column: &Column) -> Result<()> {
    let flat = column.flat()?;
    let outline = flat.outline();
    let mut shapes = flat.shapes.iter().filter(|s| ABSTRACT_LAYERS.contains(&s.layer.as_str())).map(|s| (&s.layer, &s.rect));
    if let Some((layer, rect)) = shapes.find(|(_, rect)| !outline.contains(rect)) {
        fail!("{}: {layer} at {rect:?} reaches outside the column's outline {outline:?}", column.name);
    }
    Ok(())
}

/// Slice coordinates to column coordinates for a row.
fn place(rect: &Rect, row: &Row, height: Nm) -> Rect {
    if row.mirror {
        rect.mirror_y(0).shift(0, row.y + height)
    } else {
        rect.shift(0, row.y)
    }
}

fn find(parent: &mut [usize], i: usize) -> usize {
    let mut i = i;
    while parent[i] != i {
        parent[i] = parent[parent[i]];
        i = parent[i];
    }
    i
}

/// Lay out a column from its file. `library` holds every slice cell that may be named, by cell name.
pub fn assemble(file: &ColumnFile, t: &Template, r: &Rules, library: &BTreeMap<String, Cell>) -> Result<Column> {
    let sizes = Sizes::new(t, r)?;
    let height = t.height;

    // slices
    let known: Vec<&str> = library.keys().filter_map(|name| name.strip_prefix("aglet_")).collect();
    let mut slices: BTreeMap<String, (Cell, Vec<Segment>)> = BTreeMap::new();
    for entry in file.entries.iter().map(|e| (&e.slice, e.line)).chain(file.drives.iter().map(|d| (&d.slice, d.line))) {
        let (slice, line) = entry;
        let name = format!("aglet_{slice}");
        let Some(cell) = library.get(&name) else {
            fail!("{}: unknown slice '{slice}'; the known slices are {}", file.at(line), known.join(", "));
        };
        if cell.height != height || cell.width <= 0 || cell.width % t.site_width != 0 {
            fail!("{}: {name} is {} by {} nm, not a row of whole {} sites", file.at(line), cell.width, cell.height, t.site_name);
        }
        check_edge_gap(cell, t, r).map_err(|e| Error(format!("{}: {e}", file.at(line))))?;
        let found = segments(cell, t).map_err(|e| Error(format!("{}: {e}", file.at(line))))?;
        slices.insert(slice.clone(), (cell.clone(), found));
    }
    let padding = library.get(PADDING).ok_or_else(|| Error(format!("{}: the padding slice {PADDING} is not drawn", file.path.display())))?;

    // Start the rows a margin above the column's edge, so that no rail, pad or strap reaches past its outline.
    let placed: Vec<&Cell> = slices.values().map(|(c, _)| c).chain(std::iter::once(padding)).collect();
    let margin = edge_margin(&placed, &sizes);

    // rows, alternate ones flipped, narrow ones padded with taps
    let widest = file.entries.iter().max_by_key(|e| slices[&e.slice].0.width).map(|e| &slices[&e.slice].0);
    let mut width = widest.map(|c| c.width).unwrap_or(0);
    if let (Some((sites, line)), Some(widest)) = (file.sites, widest) {
        if sites * t.site_width < width {
            fail!("{}: sites = {sites} is narrower than {}, which is {} sites wide", file.at(line), widest.name, width / t.site_width);
        }
        width = sites * t.site_width;
    }
    let mut rows = Vec::new();
    for entry in &file.entries {
        let cell = &slices[&entry.slice].0;
        let count = padding_count(cell.width, width, padding.width)
            .map_err(|e| Error(format!("{}: {}, padded with {PADDING}: {e}", file.at(entry.line), cell.name)))?;
        for _ in 0..entry.count {
            let index = rows.len() as Nm;
            rows.push(Row {
                slice: entry.slice.clone(),
                cell: cell.name.clone(),
                line: entry.line,
                y: margin + index * height,
                mirror: index % 2 == 1,
                width: cell.width,
                padding: count,
            });
        }
    }
    let total = rows.len() as Nm * height;
    let mut top = Cell::new(file.name.clone(), width, total + 2 * margin);
    top.shapes.push(Shape { layer: "prBoundary".into(), purpose: "boundary".into(), rect: top.outline() });
    for row in &rows {
        let y = if row.mirror { row.y + height } else { row.y };
        top.place(&row.cell, 0, y, row.mirror);
        for k in 0..row.padding as Nm {
            top.place(PADDING, row.width + k * padding.width, y, row.mirror);
        }
    }

    // drivers against the slices' own pin directions
    for drive in &file.drives {
        if !file.entries.iter().any(|e| e.slice == drive.slice) {
            fail!("{}: [drives] names {}, which the column does not hold", file.at(drive.line), drive.slice);
        }
        let found = &slices[&drive.slice].1;
        for spine in &drive.spines {
            if !found.iter().any(|s| &s.track == spine && s.direction == Direction::Output) {
                fail!("{}: {} drives {spine}, but aglet_{} has no {spine} output spine", file.at(drive.line), drive.slice, drive.slice);
            }
        }
    }
    for track in SPINE_NAMES {
        let driving: Vec<usize> = (0..rows.len()).filter(|&i| file.driver(&rows[i].slice).is_some_and(|d| d.spines.iter().any(|s| s == track))).collect();
        if let [first, second, ..] = driving[..] {
            fail!("{}: {track} is driven twice, by {} at rows {first} and {second}", file.at(rows[second].line), rows[second].slice);
        }
    }

    // spine segments of every row in column coordinates
    let mut nodes: Vec<(usize, Segment, Rect)> = Vec::new();
    for (index, row) in rows.iter().enumerate() {
        for segment in &slices[&row.slice].1 {
            nodes.push((index, segment.clone(), place(&segment.rect, row, height)));
        }
    }
    for (index, row) in rows.iter().enumerate() {
        for track in DATA_TRACKS {
            if nodes.iter().filter(|(i, s, _)| *i == index && is_data(s) && s.track == track).count() > 1 {
                fail!("{}: aglet_{} has more than one {track} spine pin", file.at(row.line), row.slice);
            }
        }
    }
    let drives = |row: usize, track: &str| file.driver(&rows[row].slice).is_some_and(|d| d.spines.iter().any(|s| s == track));
    let driven = |i: usize, nodes: &[(usize, Segment, Rect)]| nodes[i].1.direction == Direction::Output && drives(nodes[i].0, &nodes[i].1.track);

    // A driver takes its inputs from the row below, so a flip that turns its outputs down is refused.
    for (index, row) in rows.iter().enumerate() {
        let (low, high) = (row.y + sizes.gap, row.y + height - sizes.gap);
        let mut own: Vec<&(usize, Segment, Rect)> = nodes.iter().filter(|(i, s, _)| *i == index && drives(*i, &s.track)).collect();
        own.sort_by_key(|(_, s, _)| s.direction != Direction::Output);
        for (_, segment, rect) in own {
            let wrong = if segment.direction == Direction::Output { rect.y0 == low } else { rect.y1 == high };
            if wrong {
                let flip = if row.mirror { "flipped" } else { "not flipped" };
                fail!(
                    "{}: {} lands in row {index}, which is {flip}, so its {} {} on the {} track faces {}; a driver takes its inputs from the row below, so move it to a row of the other parity or draw its other form",
                    file.at(row.line),
                    row.slice,
                    if segment.direction == Direction::Output { "output" } else { "input" },
                    segment.pin,
                    segment.track,
                    if segment.direction == Direction::Output { "down" } else { "up" }
                );
            }
        }
    }

    // bits, which a shift path joins only between neighbouring rows
    let bits: Vec<usize> = (0..rows.len()).filter(|&i| nodes.iter().any(|(row, s, _)| *row == i && is_data(s))).collect();
    let data = |row: usize, track: &str| nodes.iter().find(|(i, s, _)| *i == row && is_data(s) && s.track == track).map(|(_, _, rect)| *rect);
    if let Some(line) = file.shift {
        for &row in &bits {
            if data(row, "D").is_none() || data(row, "Q").is_none() {
                fail!("{}: aglet_{} is a bit of the shift path but lacks a D or a Q spine", file.at(rows[row].line), rows[row].slice);
            }
        }
        for pair in bits.windows(2) {
            if pair[1] != pair[0] + 1 {
                fail!("{}: the shift path from row {} to row {} would cross the reserved Metal3 track of the rows between", file.at(line), pair[0], pair[1]);
            }
        }
    }

    // Bridge a track across a rail wherever both rows carry it to the shared edge, but never a bit's D or Q.
    let mut parent: Vec<usize> = (0..nodes.len()).collect();
    for i in 0..nodes.len() {
        for j in 0..nodes.len() {
            let (ri, si, _) = &nodes[i];
            let (rj, sj, _) = &nodes[j];
            if ri == rj && si.pin == sj.pin {
                let (a, b) = (find(&mut parent, i), find(&mut parent, j));
                parent[a] = b;
            }
        }
    }
    let mut bridges = Vec::new();
    for lower in 0..rows.len().saturating_sub(1) {
        let boundary = rows[lower].y + height;
        let upper = lower + 1;
        for track in SPINE_NAMES {
            let below = (0..nodes.len()).find(|&i| nodes[i].0 == lower && nodes[i].1.track == track && nodes[i].2.y1 == boundary - sizes.gap);
            let above = (0..nodes.len()).find(|&i| nodes[i].0 == upper && nodes[i].1.track == track && nodes[i].2.y0 == boundary + sizes.gap);
            if let (Some(i), Some(j)) = (below, above) {
                if is_data(&nodes[i].1) || is_data(&nodes[j].1) {
                    continue;
                }
                let (a, b) = (find(&mut parent, i), find(&mut parent, j));
                parent[a] = b;
                let x = nodes[i].2;
                bridges.push((j, Rect::new(x.x0, boundary - sizes.gap, x.x1, boundary + sizes.gap)));
            }
        }
    }

    // nets of the spine tracks, each named by its driver or by the pins that it joins
    let mut groups: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for i in (0..nodes.len()).filter(|&i| !is_data(&nodes[i].1)) {
        groups.entry(find(&mut parent, i)).or_default().push(i);
    }
    let mut groups: Vec<Vec<usize>> = groups.into_values().collect();
    let track_order = |g: &Vec<usize>| {
        let track = SPINE_NAMES.iter().position(|t| *t == nodes[g[0]].1.track).unwrap_or(0);
        (track, g.iter().map(|&i| (nodes[i].0, nodes[i].2.y0)).min())
    };
    groups.sort_by_key(track_order);
    let who = |i: usize| format!("{}'s {} in row {}", rows[nodes[i].0].slice, nodes[i].1.pin, nodes[i].0);
    let mut nets: Vec<SpineNet> = Vec::new();
    for group in &groups {
        let outputs: Vec<usize> = group.iter().copied().filter(|&i| nodes[i].1.direction == Direction::Output).collect();
        let source = outputs.first().copied();
        if let Some(&other) = outputs.iter().find(|&&i| nodes[i].0 != nodes[outputs[0]].0 || nodes[i].1.pin != nodes[outputs[0]].1.pin) {
            fail!("{}: {} and {} drive one net on the {} track", file.at(rows[nodes[other].0].line), who(outputs[0]), who(other), nodes[other].1.track);
        }
        let driver = source.filter(|&i| driven(i, &nodes));
        let name = match (driver, source) {
            (Some(i), _) => nodes[i].1.track.clone(),
            (None, Some(i)) => nodes[i].1.pin.clone(),
            (None, None) => nodes[group[0]].1.pin.clone(),
        };

        // Only a listed driver's inputs take a net of another name.
        for &i in group {
            let (row, segment) = (nodes[i].0, &nodes[i].1);
            let listed_input = segment.direction == Direction::Input && file.driver(&rows[row].slice).is_some();
            if segment.pin == name || listed_input || Some(i) == driver {
                continue;
            }
            let feeder = source.unwrap_or(group[0]);
            let unlisted_driver = |k: usize| {
                let slice = &rows[nodes[k].0].slice;
                file.driver(slice).is_none() && slices[slice].1.iter().any(|s| s.track == segment.track && s.direction == Direction::Output)
            };
            let cause = match [i, feeder].into_iter().find(|&k| unlisted_driver(k)) {
                Some(k) => format!("; [drives] does not list {}, whose {} output would make it the driver", rows[nodes[k].0].slice, segment.track),
                None => String::new(),
            };
            fail!(
                "{}: the {} track joins {} to {}, and only a driver listed under [drives] feeds a pin of another name{cause}",
                file.at(rows[row].line),
                segment.track,
                who(feeder),
                who(i)
            );
        }

        let mut segments: Vec<(usize, Rect)> = group.iter().map(|&i| (nodes[i].0, nodes[i].2)).collect();
        segments.sort_by_key(|(row, rect)| (*row, rect.y0));
        let track = nodes[group[0]].1.track.clone();
        let label = bridges.iter().find(|(j, _)| group.contains(j)).map(|(_, rect)| *rect).unwrap_or(segments[0].1);
        nets.push(SpineNet { name, track, segments, driver: driver.map(|i| nodes[i].0), source: source.map(|i| nodes[i].0), label });
    }

    // one net for each name
    for (k, net) in nets.iter().enumerate() {
        let Some(second) = nets[k + 1..].iter().find(|other| other.name == net.name) else { continue };
        let rows_of = |n: &SpineNet| {
            let (low, high) = (n.segments.first().map(|s| s.0).unwrap_or(0), n.segments.last().map(|s| s.0).unwrap_or(0));
            if low == high {
                format!("row {low}")
            } else {
                format!("rows {low} to {high}")
            }
        };
        let (first, second) = if net.segments[0].0 <= second.segments[0].0 { (net, second) } else { (second, net) };
        let at = second.segments[0].0;
        let cause = match (first.segments[0].0..=at).find(|&row| file.driver(&rows[row].slice).is_some_and(|d| d.spines.contains(&first.track))) {
            Some(row) => format!("{} breaks the spines that it drives below itself", rows[row].slice),
            None => format!("a row between them carries no {} spine", first.track),
        };
        fail!(
            "{}: the column holds two nets named {} on the {} spine ({} and {}), because {cause}",
            file.at(rows[at].line),
            first.name,
            first.track,
            rows_of(first),
            rows_of(second)
        );
    }
    let bridges: Vec<(String, Rect)> = bridges
        .into_iter()
        .map(|(j, rect)| {
            let net = nets.iter().find(|n| n.segments.iter().any(|(row, r)| *row == nodes[j].0 && *r == nodes[j].2)).map(|n| n.name.clone());
            (net.unwrap_or_default(), rect)
        })
        .collect();
    for (_, rect) in &bridges {
        top.draw(&t.spine_layer, *rect);
    }

    // shift path from each Q to the next D
    let mut shift = Vec::new();
    if file.shift.is_some() {
        for pair in bits.windows(2) {
            let (from, to) = (pair[0], pair[1]);
            let (Some(q), Some(d)) = (data(from, "Q"), data(to, "D")) else { continue };
            let wires = shift_wire(&sizes, r, q, d);
            for (layer, rect) in &wires {
                top.draw(layer, *rect);
            }
            shift.push((from, to, wires));
        }
    }

    // reserved Metal3 track of every row
    let reserved: Vec<Rect> =
        rows.iter().map(|row| Rect::new(0, row.y + t.reserved_y - t.reserved_width / 2, width, row.y + t.reserved_y + t.reserved_width / 2)).collect();

    // power: via stacks on every rail under a VSS and a VDD strap right of the spines
    let right_track = t.spines.values().max().copied().unwrap_or(0) + t.spine_width / 2;
    let pad = sizes.metal2_pad.max(sizes.metal3_pad);
    let vss_x = snap_up(right_track + r.m2_b.max(r.m3_b) + pad / 2);
    let vdd_x = vss_x + sizes.strap + r.m4_b;
    if vdd_x + pad / 2 > width {
        let widest = file.entries.iter().max_by_key(|e| slices[&e.slice].0.width).map(|e| e.line).unwrap_or(1);
        fail!("{}: the column is {} um wide, too narrow for its VDD and VSS straps right of the spines", file.at(widest), to_um(width));
    }
    for k in 0..=rows.len() as Nm {
        let y = margin + k * height;
        let x = if k % 2 == 0 { vss_x } else { vdd_x };
        via_stack(&mut top, &sizes, r, x, y);
    }

    // signal pins on Metal3 tracks: inputs at the left edge, outputs at the right
    let mut ports = Vec::new();
    let slice_metal3: Vec<Rect> = {
        let library: Vec<&Cell> = slices.values().map(|(c, _)| c).chain(std::iter::once(padding)).collect();
        let bare = Cell { shapes: Vec::new(), ..top.clone() };
        bare.flatten(&library)?.rects("Metal3").copied().collect()
    };
    let pins = Pins { sizes: &sizes, rules: r, reserved: &reserved, slice_metal3: &slice_metal3, width };
    let top_row = rows.len().saturating_sub(1);
    for net in &nets {
        // A driven net is an inner net, labelled for probes, unless a listed driver drives it out of the top of the
        // stack. An undriven one becomes an input pin.
        let output = net.driver == Some(top_row);
        if net.source.is_some() && !output {
            top.labels.push(Label { layer: t.spine_layer.clone(), text: net.name.clone(), x: net.label.cx(), y: net.label.cy() });
            continue;
        }
        let use_ = nodes.iter().find(|(row, _, rect)| net.segments.contains(&(*row, *rect))).map(|(_, s, _)| s.use_).unwrap_or(PinUse::Signal);
        let direction = if output { Direction::Output } else { Direction::Input };
        // An output leaves at the right edge, or at the left where every track to the right is taken.
        let mut placed = false;
        let sides: &[bool] = if output { &[false, true] } else { &[true] };
        for &left in sides {
            for (_, rect) in &net.segments {
                if !placed && pins.place(&mut top, &net.name, direction, use_, rect, left)?.is_some() {
                    placed = true;
                }
            }
        }
        if !placed {
            fail!("{}: no free Metal3 track reaches the {} spine for its pin", file.path.display(), net.name);
        }
        ports.push(net.name.clone());
    }
    let mut data_pins: Vec<(String, Direction, Rect)> = Vec::new();
    for (k, &row) in bits.iter().enumerate() {
        match (file.shift.is_some(), data(row, "D")) {
            (true, Some(rect)) if k == 0 => data_pins.push(("D".into(), Direction::Input, rect)),
            (false, Some(rect)) => data_pins.push((format!("D{k}"), Direction::Input, rect)),
            _ => {}
        }
    }
    for (k, &row) in bits.iter().enumerate() {
        if let Some(rect) = data(row, "Q") {
            data_pins.push((format!("Q{k}"), Direction::Output, rect));
        }
    }
    for (name, direction, rect) in data_pins {
        let left = direction == Direction::Input;
        if pins.place(&mut top, &name, direction, PinUse::Signal, &rect, left)?.is_none() {
            fail!("{}: no free Metal3 track reaches the spine of pin {name}", file.path.display());
        }
        ports.push(name);
    }

    // straps last, so that VDD and VSS close the port list
    for (name, use_, x) in [("VDD", PinUse::Power, vdd_x), ("VSS", PinUse::Ground, vss_x)] {
        let strap = Rect::new(x - sizes.strap / 2, margin - sizes.strap_end, x - sizes.strap / 2 + sizes.strap, margin + total + sizes.strap_end);
        top.pin(name, Direction::Inout, use_, "Metal4", strap);
        ports.push(name.to_string());
    }

    let mut cells: Vec<Cell> = slices.into_values().map(|(cell, _)| cell).collect();
    if !cells.iter().any(|c| c.name == PADDING) {
        cells.push(padding.clone());
    }
    let spines = nodes.iter().map(|(row, segment, rect)| (*row, segment.track.clone(), segment.pin.clone(), *rect)).collect();
    let column = Column { name: file.name.clone(), source: file.path.clone(), top, slices: cells, rows, reserved, bridges, shift, nets, spines, ports };
    check_spacing(&column, r)?;
    check_outline(&column)?;
    Ok(column)
}

/// Metal3 from a Via2 near the end of the lower bit's Q spine, across the rail, to a Via2 near the start of the
/// upper bit's D spine.
fn shift_wire(sizes: &Sizes, r: &Rules, q: Rect, d: Rect) -> Vec<(String, Rect)> {
    let (qx, dx) = (q.cx(), d.cx());
    let q_via = q.y1 - sizes.via_inset;
    let d_via = d.y0 + sizes.via_inset;
    let (left, bottom) = (qx - sizes.wire / 2, d_via - sizes.wire / 2);
    let (right, top) = (left + sizes.wire, bottom + sizes.wire);
    let cut = |x: Nm, y: Nm| Rect::centred(x, y, r.v2_a, r.v2_a);
    let (x0, x1) = if dx < qx { (dx - sizes.wire_end, right) } else { (left, dx + sizes.wire_end) };
    vec![
        ("Via2".to_string(), cut(qx, q_via)),
        ("Via2".to_string(), cut(dx, d_via)),
        ("Metal3".to_string(), Rect::new(left, q_via - sizes.wire_end, right, top)),
        ("Metal3".to_string(), Rect::new(x0, bottom, x1, top)),
    ]
}

/// Via1, Via2 and Via3 on a rail at (x, y), with their Metal2 and Metal3 pads.
fn via_stack(cell: &mut Cell, sizes: &Sizes, r: &Rules, x: Nm, y: Nm) {
    cell.draw("Via1", Rect::centred(x, y, r.v1_a, r.v1_a));
    cell.draw("Metal2", Rect::centred(x, y, sizes.metal2_pad, 2 * sizes.pad_half));
    cell.draw("Via2", Rect::centred(x, y, r.v2_a, r.v2_a));
    cell.draw("Metal3", Rect::centred(x, y, sizes.metal3_pad, 2 * sizes.pad_half));
    cell.draw("Via3", Rect::centred(x, y, r.v3_a, r.v3_a));
}

/// Places signal pins on free Metal3 tracks.
struct Pins<'a> {
    sizes: &'a Sizes,
    rules: &'a Rules,
    reserved: &'a [Rect],
    slice_metal3: &'a [Rect],
    width: Nm,
}

impl Pins<'_> {
    /// A Metal3 wire on the lowest free track from a Via2 on the spine segment to the left or right edge, as a
    /// pin. Returns None where no track is free.
    fn place(&self, cell: &mut Cell, name: &str, direction: Direction, use_: PinUse, spine: &Rect, left: bool) -> Result<Option<Rect>> {
        let (s, r) = (self.sizes, self.rules);
        let x = spine.cx();
        let length = snap_up((r.m3_d + s.wire - 1) / s.wire);
        let (x0, x1) = if left { (0, (x + s.wire_end).max(length)) } else { ((x - s.wire_end).min(self.width - length), self.width) };
        let lowest = spine.y0 + s.via_inset;
        let highest = spine.y1 - s.via_inset;
        let mut y = (lowest + METAL3_TRACK_PITCH - 1).div_euclid(METAL3_TRACK_PITCH) * METAL3_TRACK_PITCH;
        while y <= highest {
            let wire = Rect::new(x0, y - s.wire / 2, x1, y - s.wire / 2 + s.wire);
            let cut = Rect::centred(x, y, r.v2_a, r.v2_a);
            let metal3: Vec<Rect> = cell.rects("Metal3").chain(self.slice_metal3).chain(self.reserved).copied().collect();
            let clear = metal3.iter().all(|other| !other.touches(&wire) && other.distance(&wire) >= r.m3_b as f64)
                && cell.rects("Via2").all(|other| other.distance(&cut) >= (r.v2_b + GRID) as f64);
            if clear {
                cell.draw("Via2", cut);
                cell.pin(name, direction, use_, "Metal3", wire);
                return Ok(Some(wire));
            }
            y += METAL3_TRACK_PITCH;
        }
        Ok(None)
    }
}

/// Least space between two shapes of a layer that the column draws on, where they are not joined.
fn least_space(layer: &str, r: &Rules) -> Option<Nm> {
    match layer {
        "Metal2" => Some(r.m2_b),
        "Metal3" => Some(r.m3_b),
        "Metal4" => Some(r.m4_b),
        "Via1" => Some(r.via1_pitch_between_nets() - r.v1_a),
        // Cuts of different nets keep one grid step over the rule, as Via1 cuts do.
        "Via2" => Some(r.v2_b + GRID),
        "Via3" => Some(r.v3_b + GRID),
        _ => None,
    }
}

/// Refuse a shape that the column draws nearer than its layer's space rule to another shape of that layer, in
/// the column or in a slice, that it is not joined to through touching shapes, or Metal3 nearer than M3.b to a
/// reserved track.
pub fn check_spacing(column: &Column, r: &Rules) -> Result<()> {
    let flat = column.flat()?;
    let own = column.top.shapes.iter().filter(|s| s.purpose == "drawing").count();
    let drawn: Vec<&Shape> = flat.shapes.iter().filter(|s| s.purpose == "drawing").collect();
    for layer in ["Metal2", "Metal3", "Metal4", "Via1", "Via2", "Via3"] {
        let Some(least) = least_space(layer, r) else { continue };
        let shapes: Vec<(usize, Rect)> = drawn.iter().enumerate().filter(|(_, s)| s.layer == layer).map(|(i, s)| (i, s.rect)).collect();

        // shapes joined through touching ones form one polygon
        let mut parent: Vec<usize> = (0..shapes.len()).collect();
        for i in 0..shapes.len() {
            for j in i + 1..shapes.len() {
                if shapes[i].1.touches(&shapes[j].1) {
                    let (a, b) = (find(&mut parent, i), find(&mut parent, j));
                    parent[a] = b;
                }
            }
        }

        for i in (0..shapes.len()).filter(|&i| shapes[i].0 < own) {
            for j in 0..shapes.len() {
                let (a, b) = (shapes[i].1, shapes[j].1);
                if i == j || find(&mut parent, i) == find(&mut parent, j) || a.distance(&b) >= least as f64 {
                    continue;
                }
                fail!("{}: {layer} at {a:?} stands {:.0} nm from {layer} at {b:?}, under the {least} nm that it must keep", column.name, a.distance(&b));
            }
            if layer == "Metal3" {
                if let Some(track) = column.reserved.iter().find(|t| t.touches(&shapes[i].1) || t.distance(&shapes[i].1) < r.m3_b as f64) {
                    fail!("{}: Metal3 at {:?} comes within M3.b of the reserved track at {track:?}", column.name, shapes[i].1);
                }
            }
        }
    }
    Ok(())
}

/// `aglet column`: assemble the named column files, or every one in `folder`, and write OUT/gds/NAME.gds and
/// OUT/lef/NAME.lef.
pub fn column(files: &[PathBuf], folder: &Path, rules_path: &Path, template_path: &Path, out: &Path) -> Result<()> {
    let layers = LayerMap::kit()?;
    let table = RuleTable::load(rules_path, &layers)?;
    let rules = Rules::from_table(&table).map_err(|e| Error(format!("{}: {e}", rules_path.display())))?;
    let template = Template::load(template_path)?;
    let chosen: Vec<PathBuf> = if files.is_empty() {
        let listing = std::fs::read_dir(folder).map_err(|e| Error(format!("{}: can't list the column files: {e}", folder.display())))?;
        let mut found: Vec<PathBuf> = listing.filter_map(|e| e.ok().map(|e| e.path())).filter(|p| p.extension().is_some_and(|x| x == "toml")).collect();
        found.sort();
        if found.is_empty() {
            fail!("{}: no column file (*.toml)", folder.display());
        }
        found
    } else {
        files.to_vec()
    };

    // every slice that aglet draw knows
    let mut library = BTreeMap::new();
    for name in crate::draw::CELLS {
        let (cell, _) = crate::draw::build(name, &template, &rules)?;
        library.insert(name.to_string(), cell);
    }

    // assemble all before writing any, so that a failure leaves no partial output
    let mut built = Vec::new();
    for path in &chosen {
        let start = Instant::now();
        let file = ColumnFile::load(path)?;
        let column = assemble(&file, &template, &rules, &library)?;
        column.top.check_grid()?;
        built.push((column, start.elapsed()));
    }
    for (column, elapsed) in &built {
        let start = Instant::now();
        let mut cells: Vec<&Cell> = vec![&column.top];
        cells.extend(column.slices.iter());
        gds::write(&out.join("gds").join(format!("{}.gds", column.name)), &column.name, &cells, &layers)?;
        let generator = format!("aglet column from {}", column.source.display());
        lef::write_from(
            &out.join("lef").join(format!("{}.lef", column.name)),
            &column.abstract_cell()?,
            MacroClass::Block,
            None,
            &column.symmetry(),
            &generator,
        )?;
        let seconds = (*elapsed + start.elapsed()).as_secs_f64();
        println!(
            "assembled {} ({} rows, {} by {} um, {:.3} um2, ports {}) in {seconds:.3} s",
            column.name,
            column.rows.len(),
            to_um(column.top.width),
            to_um(column.top.height),
            column.area(),
            column.ports.join(" ")
        );
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::committed_inputs;
    use crate::slice::{frame, rails, spine_pin, Reach};

    fn root() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
    }

    fn case(name: &str) -> PathBuf {
        root().join("tests/cases/columns").join(name)
    }

    /// A slice of the given width with only a frame, rails and spine pins, standing in for an undrawn cell.
    fn stand_in(name: &str, sites: Nm, t: &Template, r: &Rules, spines: &[(&str, Direction)]) -> Cell {
        let pins: Vec<(&str, &str, Direction, Reach)> = spines.iter().map(|(track, direction)| (*track, *track, *direction, Reach::Full)).collect();
        stand_in_pins(name, sites, t, r, &pins)
    }

    /// A stand-in whose pins are named apart from their tracks and may cover part of a track.
    fn stand_in_pins(name: &str, sites: Nm, t: &Template, r: &Rules, pins: &[(&str, &str, Direction, Reach)]) -> Cell {
        let mut cell = frame(name, sites, t, r);
        for (track, pin, direction, reach) in pins {
            spine_pin(&mut cell, t, r, track, pin, *direction, PinUse::Clock, *reach);
        }
        rails(&mut cell, t);
        cell
    }

    /// The pulse generator's rows as stand-ins, with the pins of the drawn rows on their tracks: inputs from the
    /// cell's top in the rows that are placed flipped, from its bottom in the others.
    fn generator_rows(t: &Template, r: &Rules) -> Vec<Cell> {
        use Direction::{Input, Output};
        let (low, high) = (1700, 2000);
        vec![
            stand_in_pins(
                "aglet_pulse_chain",
                9,
                t,
                r,
                &[
                    ("CLK", "CLK", Input, Reach::Full),
                    ("D", "CLKB", Output, Reach::FromTop(high)),
                    ("PB", "DL", Output, Reach::FromTop(high)),
                    ("Q", "DLB", Output, Reach::FromTop(high)),
                ],
            ),
            stand_in_pins(
                "aglet_pulse_nor",
                8,
                t,
                r,
                &[
                    ("CLK", "CLK", Input, Reach::FromTop(high)),
                    ("D", "CLKB", Input, Reach::FromTop(high)),
                    ("PB", "DL", Input, Reach::FromTop(high)),
                    ("Q", "DLB", Input, Reach::Full),
                    ("CLK", "CLKT", Output, Reach::FromBottom(low)),
                    ("PB", "PBN", Output, Reach::FromBottom(low)),
                ],
            ),
            stand_in_pins(
                "aglet_pulse_nand",
                7,
                t,
                r,
                &[
                    ("CLK", "CLKT", Input, Reach::FromBottom(low)),
                    ("Q", "DLB", Input, Reach::FromBottom(low)),
                    ("PB", "PBN", Input, Reach::Full),
                    ("P", "PN", Output, Reach::FromTop(high)),
                ],
            ),
            stand_in_pins(
                "aglet_clock_driver_4",
                9,
                t,
                r,
                &[
                    ("P", "A", Input, Reach::FromTop(high)),
                    ("PB", "AB", Input, Reach::FromTop(high)),
                    ("P", "X", Output, Reach::FromBottom(low)),
                    ("PB", "XB", Output, Reach::FromBottom(low)),
                ],
            ),
        ]
    }

    /// Every drawn cell, with stand-ins for the pulse generator's rows, so that these tests follow the rows' pins
    /// and not their drawing.
    fn library(t: &Template, r: &Rules) -> BTreeMap<String, Cell> {
        let mut library = BTreeMap::new();
        for name in crate::draw::CELLS {
            library.insert(name.to_string(), crate::draw::build(name, t, r).unwrap().0);
        }
        for row in generator_rows(t, r) {
            library.insert(row.name.clone(), row);
        }
        library
    }

    fn build(path: &Path) -> Result<Column> {
        let (t, r) = committed_inputs();
        println!("assembling {}", path.display());
        assemble(&ColumnFile::load(path)?, &t, &r, &library(&t, &r))
    }

    fn refused(name: &str) -> String {
        let message = build(&case(name)).unwrap_err().0;
        println!("{name}: {message}");
        message
    }

    fn spine_of(column: &Column, row: usize, pin: &str) -> Rect {
        column.spines.iter().find(|(i, _, p, _)| *i == row && p == pin).map(|(_, _, _, rect)| *rect).unwrap()
    }

    /// Shapes of the column's own wiring layers joined into nets through touching metal and vias.
    struct Nets {
        shapes: Vec<(String, Rect)>,
        parent: Vec<usize>,
    }

    impl Nets {
        fn of(column: &Column) -> Nets {
            let flat = column.flat().unwrap();
            let layers = ["Metal2", "Via2", "Metal3", "Via3", "Metal4"];
            let shapes: Vec<(String, Rect)> =
                flat.shapes.iter().filter(|s| s.purpose == "drawing" && layers.contains(&s.layer.as_str())).map(|s| (s.layer.clone(), s.rect)).collect();
            let mut parent: Vec<usize> = (0..shapes.len()).collect();
            let level = |layer: &str| layers.iter().position(|l| *l == layer).unwrap() as i32;
            for i in 0..shapes.len() {
                for j in i + 1..shapes.len() {
                    let (a, b) = (&shapes[i], &shapes[j]);
                    let joined = if a.0 == b.0 { a.1.touches(&b.1) } else { (level(&a.0) - level(&b.0)).abs() == 1 && a.1.overlaps(&b.1) };
                    if joined {
                        let (x, y) = (find(&mut parent, i), find(&mut parent, j));
                        parent[x] = y;
                    }
                }
            }
            Nets { shapes, parent }
        }

        fn net(&mut self, layer: &str, rect: &Rect) -> usize {
            let i = self.shapes.iter().position(|(l, r)| l == layer && r == rect).unwrap();
            find(&mut self.parent, i)
        }
    }

    #[test]
    fn pin_off_every_spine_track_is_refused() {
        let (t, r) = committed_inputs();
        let mut cell = stand_in("aglet_probe", 9, &t, &r, &[("P", Direction::Input)]);
        cell.pin("P", Direction::Input, PinUse::Clock, "Metal1", Rect::new(100, 1000, 400, 1200));
        assert_eq!(segments(&cell, &t).unwrap().len(), 1, "a second shape of P off the track is the slice's own");
        let x = t.spine("P") + GRID;
        cell.pin("A", Direction::Input, PinUse::Signal, "Metal2", Rect::new(x - 100, 1000, x + 100, 2000));
        let message = segments(&cell, &t).unwrap_err().0;
        assert!(message.contains("pin A") && message.contains("no spine track"), "{message}");
    }

    #[test]
    fn sipo_pulsed_file_reads() {
        let file = ColumnFile::load(&root().join("columns/sipo_pulsed.toml")).unwrap();
        assert_eq!(file.name, "aglet_sipo_pulsed");
        let slices: Vec<(&str, usize)> = file.entries.iter().map(|e| (e.slice.as_str(), e.count)).collect();
        assert_eq!(slices, [("pulse_chain", 1), ("pulse_nor", 1), ("pulse_nand", 1), ("clock_driver_4", 1), ("pulse_latch_1", 8)]);
        assert_eq!(file.drives.len(), 1);
        assert_eq!((file.drives[0].slice.as_str(), &file.drives[0].spines[..]), ("clock_driver_4", &["P".to_string(), "PB".to_string()][..]));
        assert!(file.shift.is_some());
    }

    #[test]
    fn sipo_pulsed_assembles_on_the_generator_rows() {
        let (t, _) = committed_inputs();
        let column = build(&root().join("columns/sipo_pulsed.toml")).unwrap();
        let ports: Vec<String> = "CLK D Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS".split(' ').map(String::from).collect();
        assert_eq!(column.ports, ports);
        assert_eq!(column.top.pins.iter().map(|p| p.name.clone()).collect::<Vec<_>>(), ports);
        assert_eq!(column.rows.len(), 12);
        assert_eq!(column.top.width, crate::cells::pulse_latch::SITES * t.site_width, "as wide as the latch");
        assert!(column.rows.iter().filter(|row| row.cell == "aglet_pulse_latch_1").all(|row| row.padding == 0), "no storage row is padded");
        for net in ["P", "PB"] {
            assert!(column.top.labels.iter().any(|l| l.text == net && l.layer == "Metal2"), "{net} is labelled as an inner net");
            assert_eq!(column.nets.iter().find(|n| n.name == net).unwrap().driver, Some(3));
        }
        for net in ["CLKB", "DLB", "DL", "CLKT", "PN", "PBN"] {
            let found = column.nets.iter().find(|n| n.name == net).unwrap();
            println!("{net}: rows {:?}, driven from row {:?}", found.segments.iter().map(|s| s.0).collect::<Vec<_>>(), found.source);
            assert!(found.driver.is_none() && found.source.is_some(), "{net}");
            assert!(column.top.labels.iter().any(|l| l.text == net && l.layer == "Metal2"), "{net} is labelled");
        }
        assert_eq!(column.shift.len(), 7);
    }

    #[test]
    fn pulse_gen_stack_takes_clk_and_drives_p_and_pb_out_of_its_top() {
        let (t, _) = committed_inputs();
        let file = ColumnFile::load(&root().join("columns/pulse_gen.toml")).unwrap();
        assert_eq!(file.sites.map(|(sites, _)| sites), Some(crate::cells::pulse_latch::SITES));
        let column = build(&root().join("columns/pulse_gen.toml")).unwrap();
        assert_eq!(column.name, "aglet_pulse_gen");
        assert_eq!(column.ports, ["CLK", "P", "PB", "VDD", "VSS"]);
        assert_eq!(column.top.width, crate::cells::pulse_latch::SITES * t.site_width);
        for (name, direction, left) in [("CLK", Direction::Input, true), ("P", Direction::Output, false), ("PB", Direction::Output, false)] {
            let pin = column.top.pins.iter().find(|p| p.name == name).unwrap();
            let (layer, rect) = &pin.shapes[0];
            println!("{name}: {layer} {rect:?}");
            assert_eq!(pin.direction, direction, "{name}");
            assert_eq!(if left { rect.x0 == 0 } else { rect.x1 == column.top.width }, true, "{name} at its edge");
        }
        for name in ["P", "PB"] {
            let net = column.nets.iter().find(|n| n.name == name).unwrap();
            assert_eq!((net.driver, net.segments.len()), (Some(3), 1), "{name} is the driver's own output");
        }
    }

    #[test]
    fn columns_assemble_on_the_drawn_rows() {
        let (t, r) = committed_inputs();
        let mut drawn = BTreeMap::new();
        for name in crate::draw::CELLS {
            drawn.insert(name.to_string(), crate::draw::build(name, &t, &r).unwrap().0);
        }
        for (file, ports) in [("pulse_gen.toml", "CLK P PB VDD VSS"), ("sipo_pulsed.toml", "CLK D Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS")] {
            let column = assemble(&ColumnFile::load(&root().join("columns").join(file)).unwrap(), &t, &r, &drawn).unwrap();
            println!("{}: {} by {} nm, ports {}", column.name, column.top.width, column.top.height, column.ports.join(" "));
            assert_eq!(column.ports.join(" "), ports, "{file}");
            assert_eq!(column.top.width, crate::cells::pulse_latch::SITES * t.site_width, "{file}");
            let mut names: Vec<&str> = column.nets.iter().map(|n| n.name.as_str()).collect();
            names.sort();
            assert_eq!(names.join(" "), "CLK CLKB CLKT DL DLB P PB PBN PN", "{file}");
            for pin in column.top.pins.iter().filter(|p| p.direction == Direction::Output && p.use_ != PinUse::Power) {
                let (_, rect) = pin.shapes[0];
                println!("  {} leaves at x = {} to {}, y = {}", pin.name, rect.x0, rect.x1, rect.cy());
                assert!(rect.x0 == 0 || rect.x1 == column.top.width);
            }
        }
    }

    #[test]
    fn alternate_rows_are_flipped() {
        let (t, _) = committed_inputs();
        let column = build(&case("latches.toml")).unwrap();
        let first: Vec<&aglet_geom::Instance> = column.top.instances.iter().filter(|i| i.x == 0).collect();
        assert_eq!(first.len(), column.rows.len());
        for (index, (row, placed)) in column.rows.iter().zip(first).enumerate() {
            assert_eq!(row.mirror, index % 2 == 1, "row {index}");
            assert_eq!(row.y, column.rows[0].y + index as Nm * t.height, "row {index}");
            assert_eq!((placed.cell.as_str(), placed.mirror), (row.cell.as_str(), row.mirror), "row {index}");
            assert_eq!(placed.y, if row.mirror { row.y + t.height } else { row.y }, "row {index}");
        }

        // neighbours share a rail: VSS at even boundaries, VDD at odd ones
        let flat = column.flat().unwrap();
        for k in 0..=column.rows.len() as Nm {
            let name = if k % 2 == 0 { "VSS" } else { "VDD" };
            let y = column.rows[0].y + k * t.height;
            assert!(flat.labels.iter().any(|l| l.text == name && l.y == y), "rail {k} is not {name}");
            assert!(!flat.labels.iter().any(|l| l.text != name && l.layer == "Metal1" && l.y == y), "rail {k} carries another rail's label");
        }
    }

    #[test]
    fn padding_fills_every_row_with_taps() {
        let (t, _) = committed_inputs();
        for path in [case("padded.toml"), root().join("columns/sipo_pulsed.toml")] {
            let column = build(&path).unwrap();
            let pitch = column.slices.iter().find(|c| c.name == PADDING).unwrap().width;
            assert_eq!(pitch, t.site_width, "{PADDING} is one site wide");
            for row in &column.rows {
                assert_eq!(row.width + row.padding as Nm * pitch, column.top.width, "{}", row.cell);
                let y = if row.mirror { row.y + t.height } else { row.y };
                let placed = |i: &&aglet_geom::Instance| i.y == y && i.mirror == row.mirror && i.x >= row.width;
                let taps: Vec<Nm> = column.top.instances.iter().filter(placed).map(|i| i.x).collect();
                let expected: Vec<Nm> = (0..row.padding as Nm).map(|k| row.width + k * pitch).collect();
                assert_eq!(taps, expected, "{} at {}", row.cell, row.y);
                assert!(column.top.instances.iter().filter(placed).all(|i| i.cell == PADDING));
            }
            assert!(column.rows.iter().any(|row| row.padding > 0));
        }
    }

    #[test]
    fn padding_count_takes_whole_padding_slices_only() {
        let (t, _) = committed_inputs();
        let site = t.site_width;
        let pair = 2 * site;
        let row = 9 * site;

        // exact: none, one site at a time, and two sites at a time
        assert_eq!(padding_count(row, row, pair).unwrap(), 0);
        assert_eq!(padding_count(row, 14 * site, site).unwrap(), 5);
        assert_eq!(padding_count(row, 19 * site, pair).unwrap(), 5);

        // an odd number of sites under a two-site padding slice
        let message = padding_count(row, 14 * site, pair).unwrap_err().0;
        assert!(message.contains(&format!("{row} nm wide in a {} nm column", 14 * site)), "{message}");
        assert!(message.contains(&format!("{} nm between", 5 * site)) && message.contains(&format!("{pair} nm padding")), "{message}");
        assert!(message.contains(&format!("2 and {site} nm over")), "{message}");

        // one grid step short of and over a whole number of slices, for either width
        for width in [site, pair] {
            let exact = row + 3 * width;
            assert_eq!(padding_count(row, exact, width).unwrap(), 3);
            for column in [exact - GRID, exact + GRID] {
                let message = padding_count(row, column, width).unwrap_err().0;
                assert!(message.contains("not a whole number") && message.contains(&format!("{width} nm padding")), "{column}: {message}");
            }
        }

        // no slice wide enough to pad with, and a row wider than its column
        assert!(padding_count(row, row + site, 0).unwrap_err().0.contains("0 nm wide"));
        assert!(padding_count(row, row - site, site).unwrap_err().0.contains("wider than"));
    }

    #[test]
    fn two_site_padding_fills_an_even_gap_and_refuses_an_odd_one() {
        let (t, r) = committed_inputs();
        let mut library = library(&t, &r);
        let tap = stand_in(PADDING, 2, &t, &r, &[]);
        library.insert(tap.name.clone(), tap);
        let pitch = 2 * t.site_width;

        // a flip-flop of 19 sites over latches of 9: five two-site slices right of each latch
        let file =
            ColumnFile::parse("name = \"aglet_even\"\nslices = [\"ms_dff_1\", \"pulse_latch_1 x 2\"]\nshift = \"Q->D\"\n", Path::new("even.toml")).unwrap();
        let column = assemble(&file, &t, &r, &library).unwrap();
        assert_eq!(column.rows.iter().map(|row| row.padding).collect::<Vec<_>>(), [0, 5, 5]);
        for row in &column.rows {
            let y = if row.mirror { row.y + t.height } else { row.y };
            let taps: Vec<Nm> = column.top.instances.iter().filter(|i| i.y == y && i.mirror == row.mirror && i.cell == PADDING).map(|i| i.x).collect();
            assert_eq!(taps, (0..row.padding as Nm).map(|k| row.width + k * pitch).collect::<Vec<_>>(), "{}", row.cell);
        }

        // a 14-site slice over latches of 9 leaves five sites, which two-site slices can't fill
        let wide = stand_in("aglet_wide", 14, &t, &r, &[]);
        library.insert(wide.name.clone(), wide);
        let text = "name = \"aglet_odd\"\nslices = [\"wide\", \"pulse_latch_1 x 2\"]\n";
        let file = ColumnFile::parse(text, Path::new("odd.toml")).unwrap();
        let message = assemble(&file, &t, &r, &library).unwrap_err().0;
        println!("{message}");
        assert!(message.starts_with("odd.toml:2: aglet_pulse_latch_1, padded with aglet_tap_end:"), "{message}");
        assert!(message.contains(&format!("{} nm wide in a {} nm column", 9 * t.site_width, 14 * t.site_width)), "{message}");
        assert!(message.contains(&format!("{pitch} nm padding slices (2 and {} nm over)", t.site_width)), "{message}");
    }

    #[test]
    fn spines_bridged_only_where_both_sides_carry_one_net() {
        let (t, r) = committed_inputs();
        let gap = metal2_edge_gap(&t, &r);
        let bridges_at = |column: &Column, boundary: usize| {
            let y = column.rows[0].y + boundary as Nm * t.height;
            let mut found: Vec<(String, String)> = column
                .bridges
                .iter()
                .filter(|(_, rect)| rect.y0 == y - gap && rect.y1 == y + gap)
                .map(|(net, rect)| (t.spines.iter().find(|(_, x)| **x == rect.cx()).unwrap().0.clone(), net.clone()))
                .collect();
            found.sort();
            found
        };
        let pairs = |list: &[(&str, &str)]| list.iter().map(|(a, b)| (a.to_string(), b.to_string())).collect::<Vec<_>>();

        // latches: P and PB joined between latches, nothing into the taps, never D or Q
        let latches = build(&case("latches.toml")).unwrap();
        for boundary in 1..latches.rows.len() {
            let expected = if (2..=8).contains(&boundary) { pairs(&[("P", "P"), ("PB", "PB")]) } else { Vec::new() };
            assert_eq!(bridges_at(&latches, boundary), expected, "boundary {boundary}");
        }
        assert_eq!(latches.bridges.len(), 14);

        // the flip-flop and the latch above it differ on D and Q and share no clock track
        let padded = build(&case("padded.toml")).unwrap();
        assert_eq!(padded.bridges.iter().map(|(net, _)| net.as_str()).collect::<Vec<_>>(), ["P", "PB"]);
        assert_eq!(bridges_at(&padded, 3), pairs(&[("P", "P"), ("PB", "PB")]));
        assert!(bridges_at(&padded, 2).is_empty());

        // the generator's rows hand their nets up on every track, and the driver's outputs go into the latches
        let sipo = build(&root().join("columns/sipo_pulsed.toml")).unwrap();
        assert_eq!(bridges_at(&sipo, 1), pairs(&[("CLK", "CLK"), ("D", "CLKB"), ("PB", "DL"), ("Q", "DLB")]), "chain to NOR row");
        assert_eq!(bridges_at(&sipo, 2), pairs(&[("CLK", "CLKT"), ("PB", "PBN"), ("Q", "DLB")]), "NOR row to NAND row");
        assert_eq!(bridges_at(&sipo, 3), pairs(&[("P", "PN"), ("PB", "PBN")]), "NAND row to the driver");
        for boundary in 4..sipo.rows.len() {
            assert_eq!(bridges_at(&sipo, boundary), pairs(&[("P", "P"), ("PB", "PB")]), "boundary {boundary}");
        }

        // the bridges join their spines in the drawn metal, and the driver's input and output stay apart
        let mut nets = Nets::of(&latches);
        let first = nets.net("Metal2", &spine_of(&latches, 1, "P"));
        assert!((2..=8).all(|row| nets.net("Metal2", &spine_of(&latches, row, "P")) == first));
        assert_ne!(nets.net("Metal2", &spine_of(&latches, 1, "PB")), first);
        let mut nets = Nets::of(&sipo);
        let output = nets.net("Metal2", &spine_of(&sipo, 3, "X"));
        assert_eq!(nets.net("Metal2", &spine_of(&sipo, 11, "P")), output);
        assert_eq!(nets.net("Metal2", &spine_of(&sipo, 3, "A")), nets.net("Metal2", &spine_of(&sipo, 2, "PN")));
        assert_ne!(nets.net("Metal2", &spine_of(&sipo, 3, "A")), output);
        assert_eq!(nets.net("Metal2", &spine_of(&sipo, 1, "DL")), nets.net("Metal2", &spine_of(&sipo, 0, "DL")));
        assert_ne!(nets.net("Metal2", &spine_of(&sipo, 1, "PBN")), nets.net("Metal2", &spine_of(&sipo, 1, "DL")));
        assert_eq!(nets.net("Metal2", &spine_of(&sipo, 3, "AB")), nets.net("Metal2", &spine_of(&sipo, 1, "PBN")));
        assert_ne!(nets.net("Metal2", &spine_of(&sipo, 1, "CLKT")), nets.net("Metal2", &spine_of(&sipo, 1, "CLK")));
    }

    #[test]
    fn shift_path_joins_each_q_to_the_next_d_only() {
        for path in [case("latches.toml"), case("padded.toml"), root().join("columns/sipo_pulsed.toml")] {
            let column = build(&path).unwrap();
            let mut nets = Nets::of(&column);
            let bits: Vec<usize> = column.spines.iter().filter(|(_, t, p, _)| t == "Q" && p == "Q").map(|(row, _, _, _)| *row).collect();
            assert_eq!(column.shift.len(), bits.len() - 1, "{}", path.display());
            let all: Vec<(usize, String, usize)> = column.spines.iter().map(|(row, _, pin, rect)| (*row, pin.clone(), nets.net("Metal2", rect))).collect();
            for pair in bits.windows(2) {
                let q = nets.net("Metal2", &spine_of(&column, pair[0], "Q"));
                let d = nets.net("Metal2", &spine_of(&column, pair[1], "D"));
                assert_eq!(q, d, "Q of row {} to D of row {}", pair[0], pair[1]);
                let joined: Vec<(usize, &str)> = all.iter().filter(|(_, _, net)| *net == q).map(|(row, track, _)| (*row, track.as_str())).collect();
                assert_eq!(joined, [(pair[0], "Q"), (pair[1], "D")], "{}", path.display());
            }
            for name in ["VDD", "VSS"] {
                let strap = column.top.pins.iter().find(|p| p.name == name).unwrap().shapes[0].1;
                let power = nets.net("Metal4", &strap);
                assert!(all.iter().all(|(_, _, net)| *net != power), "{name} reaches a spine");
            }
        }
    }

    #[test]
    fn bridges_and_shift_wires_keep_their_spacing() {
        let (t, r) = committed_inputs();
        let column = build(&case("latches.toml")).unwrap();
        check_spacing(&column, &r).unwrap();
        let probe = |layer: &str, rect: Rect| {
            let mut probed = column.clone();
            probed.top.draw(layer, rect);
            check_spacing(&probed, &r)
        };
        let step = GRID;

        // Metal2 beside a P bridge
        let (_, bridge) = column.bridges.iter().find(|(net, _)| net == "P").unwrap();
        let right = |space: Nm| Rect::new(bridge.x1 + space, bridge.y0, bridge.x1 + space + r.m2_a, bridge.y1);
        probe("Metal2", right(r.m2_b)).unwrap();
        assert!(probe("Metal2", right(r.m2_b - step)).unwrap_err().0.contains("Metal2"));

        // Metal3 above a shift wire's horizontal leg, and Via2 beside its D via
        let wires = &column.shift[0].2;
        let leg = wires.iter().filter(|(l, _)| l == "Metal3").map(|(_, rect)| *rect).max_by_key(|rect| rect.width()).unwrap();
        let above = |space: Nm| Rect::new(leg.x0, leg.y1 + space, leg.x1, leg.y1 + space + r.m3_a);
        probe("Metal3", above(r.m3_b)).unwrap();
        assert!(probe("Metal3", above(r.m3_b - step)).unwrap_err().0.contains("Metal3"));
        let cut = wires.iter().filter(|(l, _)| l == "Via2").map(|(_, rect)| *rect).min_by_key(|rect| rect.x0).unwrap();
        let beside = |space: Nm| Rect::new(cut.x0 - space - r.v2_a, cut.y0, cut.x0 - space, cut.y1);
        probe("Via2", beside(r.v2_b + step)).unwrap();
        assert!(probe("Via2", beside(r.v2_b)).unwrap_err().0.contains("Via2"));

        // Metal3 under the reserved track of row 1
        let track = column.reserved[1];
        let under = |space: Nm| Rect::new(0, track.y0 - space - r.m3_a - 1000, 1000, track.y0 - space);
        probe("Metal3", under(r.m3_b)).unwrap();
        assert!(probe("Metal3", under(r.m3_b - step)).unwrap_err().0.contains("reserved"));
        assert_eq!(track.cy(), column.rows[1].y + t.reserved_y);
    }

    #[test]
    fn lef_is_a_block_with_straps_obstruction_and_pins_on_tracks() {
        let (t, _) = committed_inputs();
        for path in [case("latches.toml"), root().join("columns/sipo_pulsed.toml")] {
            let column = build(&path).unwrap();
            let text = lef::to_text(&column.abstract_cell().unwrap(), MacroClass::Block, None, &column.symmetry()).unwrap();
            assert!(text.contains("    CLASS BLOCK ;\n"), "{text}");
            assert!(!text.contains("SITE"), "{text}");
            for name in ["VDD", "VSS"] {
                let pin = &text[text.find(&format!("PIN {name}\n")).unwrap()..text.find(&format!("END {name}\n")).unwrap()];
                assert!(pin.contains("LAYER Metal4 ;") && !pin.contains("Metal1"), "{pin}");
            }
            let obstruction = &text[text.find("    OBS").unwrap()..];
            for (index, row) in column.rows.iter().enumerate() {
                let low = to_um(row.y + t.reserved_y - t.reserved_width / 2);
                let high = to_um(row.y + t.reserved_y + t.reserved_width / 2);
                let rect = format!("RECT 0 {low} {} {high} ;", to_um(column.top.width));
                let metal3 = &obstruction[obstruction.find("LAYER Metal3").unwrap()..];
                assert!(metal3.contains(&rect), "row {index}: {rect}");
            }
            let symmetry = if column.top.height % METAL3_TRACK_PITCH == 0 { "SYMMETRY X Y ;" } else { "SYMMETRY Y ;" };
            println!("{} is {} nm high: {symmetry}", column.name, column.top.height);
            assert!(text.lines().any(|l| l.trim() == symmetry), "{text}");
            for pin in column.top.pins.iter().filter(|p| p.use_ != PinUse::Power && p.use_ != PinUse::Ground) {
                let (layer, rect) = &pin.shapes[0];
                assert_eq!(layer, "Metal3", "{}", pin.name);
                assert_eq!(rect.cy() % METAL3_TRACK_PITCH, 0, "{} at y = {}", pin.name, rect.cy());
                assert!(rect.x0 == 0 || rect.x1 == column.top.width, "{} is not at an edge", pin.name);
                assert!(column.top.labels.iter().any(|l| l.text == pin.name && rect.contains(&Rect::new(l.x, l.y, l.x, l.y))), "{}", pin.name);
            }
        }
    }

    #[test]
    fn metal3_track_pitch_is_the_platforms() {
        let home = std::env::var("FLOW_HOME").expect("FLOW_HOME must point at OpenROAD-flow-scripts for the track test");
        let path = Path::new(&home).join("platforms/ihp-sg13g2/make_tracks.tcl");
        let text = std::fs::read_to_string(&path).unwrap();
        let line = text.lines().find(|l| l.split_whitespace().nth(1) == Some("Metal3")).unwrap();
        let words: Vec<&str> = line.split_whitespace().collect();
        let value = |key: &str| words.iter().position(|w| *w == key).map(|i| aglet_geom::um(words[i + 1].parse().unwrap())).unwrap();
        assert_eq!((value("-y_offset"), value("-y_pitch")), (0, METAL3_TRACK_PITCH), "{line}");
    }

    #[test]
    fn unknown_slice_stops_with_its_line() {
        let message = refused("unknown_slice.toml");
        assert!(message.contains("unknown_slice.toml:5:") && message.contains("pulse_latch_9"), "{message}");
    }

    #[test]
    fn spine_driven_twice_stops_with_its_line() {
        let message = refused("two_drivers.toml");
        assert!(message.contains("two_drivers.toml:7:") && message.contains("P is driven twice"), "{message}");
        let message = refused("drives_twice.toml");
        assert!(message.contains("drives_twice.toml:6:") && message.contains("drives P twice"), "{message}");
        let message = refused("driver_placed_twice.toml");
        assert!(message.contains("driver_placed_twice.toml:3:") && message.contains("driven twice"), "{message}");
    }

    #[test]
    fn missing_column_file_stops() {
        let message = ColumnFile::load(&case("no_such_column.toml")).unwrap_err().0;
        assert!(message.contains("no_such_column.toml") && message.contains("can't read"), "{message}");
    }

    #[test]
    fn garbled_column_file_stops_with_its_line() {
        let message = refused("garbled.toml");
        assert!(message.contains("garbled.toml:4:") && message.contains("not a valid column file"), "{message}");
        let message = refused("zero_count.toml");
        assert!(message.contains("zero_count.toml:3:"), "{message}");
        let message = refused("unknown_shift.toml");
        assert!(message.contains("unknown_shift.toml:4:") && message.contains("D->Q"), "{message}");
        let message = ColumnFile::parse("name = \"column\"\nslices = [\"tap_end\"]\n", Path::new("c.toml")).unwrap_err().0;
        assert!(message.contains("c.toml:1:") && message.contains("aglet_"), "{message}");
        let message = ColumnFile::parse("name = \"aglet_c\"\nslices = [\"tap_end\"]\nrows = 3\n", Path::new("c.toml")).unwrap_err().0;
        assert!(message.contains("c.toml:3:"), "{message}");
        let message = ColumnFile::parse("name = \"aglet_c\"\nslices = [\"tap_end\"]\n\n[drives]\ntap_end = 3\n", Path::new("c.toml")).unwrap_err().0;
        assert!(message.contains("c.toml:5:") && message.contains("not a valid column file"), "{message}");
    }

    #[test]
    fn missing_key_is_named_not_given_a_line() {
        let cases = [
            ("# no name\nslices = [\"tap_end\"]\nshift = \"Q->D\"\n", "the required key 'name' is missing"),
            ("# no slices\nname = \"aglet_c\"\nshift = \"Q->D\"\n", "the required key 'slices' is missing"),
            ("name = \"aglet_c\"\n\n[drives]\ntap_end = [\"P\"]\n", "the required key 'slices' is missing"),
            ("", "the required keys 'name' and 'slices' are missing"),
        ];
        for (text, expected) in cases {
            let message = ColumnFile::parse(text, Path::new("columns/c.toml")).unwrap_err().0;
            assert_eq!(message, format!("columns/c.toml: not a valid column file: {expected}"), "{text:?}");
            assert!(!message.contains("c.toml:1") && !message.contains("line"), "{message}");
        }
    }

    #[test]
    fn drivers_must_match_their_slices() {
        let message = refused("driver_not_held.toml");
        assert!(message.contains("driver_not_held.toml:6:") && message.contains("does not hold"), "{message}");
        let message = refused("undeclared_driver.toml");
        assert!(message.contains("undeclared_driver.toml:3:") && message.contains("[drives] does not list clock_driver_4"), "{message}");
        let message = refused("input_driven.toml");
        assert!(message.contains("input_driven.toml:7:") && message.contains("no CLK output"), "{message}");
        let message = refused("latch_below_driver.toml");
        assert!(message.contains("latch_below_driver.toml:3:") && message.contains("two nets named P on the P spine"), "{message}");
        assert!(message.contains("clock_driver_4 breaks"), "{message}");
    }

    #[test]
    fn driver_whose_outputs_face_down_is_refused() {
        let message = refused("driver_wrong_parity.toml");
        assert!(message.contains("driver_wrong_parity.toml:8:") && message.contains("clock_driver_4 lands in row 4, which is not flipped"), "{message}");
        assert!(message.contains("faces down") && message.contains("other parity"), "{message}");

        // one row higher, in a flipped row, the same driver fits
        let (t, r) = committed_inputs();
        let text = "name = \"aglet_right_parity\"\nslices = [\"pulse_chain\", \"pulse_nor\", \"pulse_nand\", \"clock_driver_4\", \"pulse_latch_1 x 2\"]\n\n[drives]\nclock_driver_4 = [\"P\", \"PB\"]\n";
        let column = assemble(&ColumnFile::parse(text, Path::new("right.toml")).unwrap(), &t, &r, &library(&t, &r)).unwrap();
        assert!(column.rows[3].mirror);
    }

    #[test]
    fn two_outputs_on_one_net_are_refused() {
        let message = refused("two_outputs.toml");
        assert!(message.contains("two_outputs.toml:3:") && message.contains("drive one net"), "{message}");
        assert!(message.contains("pulse_chain's") && message.contains("in row 0") && message.contains("in row 1"), "{message}");
    }

    #[test]
    fn spine_cut_by_a_row_without_it_stops() {
        let message = refused("split_spine.toml");
        assert!(message.contains("split_spine.toml:3:") && message.contains("carries no P spine"), "{message}");
    }

    #[test]
    fn width_in_sites_widens_and_never_narrows() {
        let message = refused("narrow_sites.toml");
        assert!(message.contains("narrow_sites.toml:4:") && message.contains("sites = 8 is narrower than aglet_pulse_latch_1"), "{message}");
        let message = refused("zero_sites.toml");
        assert!(message.contains("zero_sites.toml:4:") && message.contains("1 site or more"), "{message}");
        let (t, r) = committed_inputs();
        for (sites, fits) in [(9, true), (10, true), (8, false)] {
            let text = format!("name = \"aglet_wide\"\nslices = [\"pulse_latch_1 x 2\"]\nsites = {sites}\n");
            let column = assemble(&ColumnFile::parse(&text, Path::new("wide.toml")).unwrap(), &t, &r, &library(&t, &r));
            println!("sites = {sites}: {:?}", column.as_ref().map(|c| c.top.width).map_err(|e| e.0.clone()));
            assert_eq!(column.is_ok(), fits, "{sites}");
            if let Ok(column) = column {
                assert_eq!(column.top.width, sites * t.site_width);
                assert!(column.rows.iter().all(|row| row.padding as Nm == sites - 9));
            }
        }
    }

    #[test]
    fn every_metal_shape_lies_inside_the_outline() {
        let (t, _) = committed_inputs();
        for path in [case("latches.toml"), root().join("columns/sipo_pulsed.toml"), root().join("columns/pulse_gen.toml")] {
            let column = build(&path).unwrap();
            check_outline(&column).unwrap();
            let flat = column.abstract_cell().unwrap();
            let (low, high) =
                ABSTRACT_LAYERS.iter().flat_map(|layer| flat.rects(layer)).fold((Nm::MAX, Nm::MIN), |(low, high), rect| (low.min(rect.y0), high.max(rect.y1)));
            println!("{}: metal from y = {low} to {high} nm in an outline {} nm high", column.name, column.top.height);
            assert!(low >= 0 && high <= column.top.height);
            assert_eq!(column.rows[0].y, t.rail_width / 2, "the rail's half is the widest reach past the rows");
            assert_eq!(column.top.height, column.rows.len() as Nm * t.height + 2 * column.rows[0].y);

            // a shape one grid step past either edge fails
            for rect in [Rect::new(0, -GRID, 100, 100), Rect::new(0, column.top.height - 100, 100, column.top.height + GRID)] {
                let mut probed = column.clone();
                probed.top.draw("Metal2", rect);
                let message = check_outline(&probed).unwrap_err().0;
                assert!(message.contains("outside the column's outline"), "{message}");
            }
        }
    }

    #[test]
    fn shift_path_must_join_neighbouring_rows() {
        let message = refused("shift_gap.toml");
        assert!(message.contains("shift_gap.toml:4:") && message.contains("row 1 to row 3"), "{message}");
    }

    #[test]
    fn straps_need_room_right_of_the_spines() {
        let (t, r) = committed_inputs();
        let message = refused("taps_only.toml");
        assert!(message.contains("taps_only.toml:3:") && message.contains("too narrow"), "{message}");

        // a latch is one site wider than the least width that holds both straps
        let sizes = Sizes::new(&t, &r).unwrap();
        let least = t.spine("Q") + t.spine_width / 2 + r.m2_b.max(r.m3_b) + sizes.metal2_pad.max(sizes.metal3_pad) + sizes.strap + r.m4_b;
        let sites = (least + t.site_width - 1) / t.site_width;
        assert_eq!(sites, crate::cells::pulse_latch::SITES);
        for (sites, fits) in [(sites, true), (sites - 1, false)] {
            let mut library = library(&t, &r);
            let slice = stand_in("aglet_narrow", sites, &t, &r, &[("P", Direction::Input)]);
            library.insert(slice.name.clone(), slice);
            let file = ColumnFile::parse("name = \"aglet_narrow_column\"\nslices = [\"narrow x 2\"]\n", Path::new("narrow.toml")).unwrap();
            assert_eq!(assemble(&file, &t, &r, &library).is_ok(), fits, "{sites} sites");
        }
    }

    #[test]
    fn column_writes_gds_and_lef_or_nothing() {
        let out = std::env::temp_dir().join(format!("aglet-column-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&out);
        let (rules, template) = (root().join("rules/sg13g2.toml"), root().join("template/slice.toml"));
        let files = [case("latches.toml"), case("unknown_slice.toml")];
        assert!(column(&files, &root().join("columns"), &rules, &template, &out).is_err());
        assert!(!out.exists(), "a column was written before the bad file was refused");
        column(&files[..1], &root().join("columns"), &rules, &template, &out).unwrap();
        let lef = std::fs::read_to_string(out.join("lef/aglet_test_latches.lef")).unwrap();
        assert!(lef.starts_with("# Generated by aglet column from "), "{lef}");
        let gds = std::fs::read(out.join("gds/aglet_test_latches.gds")).unwrap();
        for name in ["aglet_test_latches", "aglet_pulse_latch_1", "aglet_tap_end"] {
            assert!(gds.windows(name.len()).any(|w| w == name.as_bytes()), "{name} is not in the GDS");
        }
        std::fs::remove_dir_all(&out).unwrap();
    }
}
