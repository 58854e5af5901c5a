//! The kit's DRC deck

use aglet_geom::layers::{kit_root, KIT};
use aglet_geom::{fail, Error, Nm, Rect, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

/// One reported violation, with the bounding box of each of its shapes in top-cell nanometres.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Marker {
    pub rule: String,
    /// The cell that the report names, which may be a child of the top cell.
    pub cell: String,
    pub boxes: Vec<Rect>,
}

impl Marker {
    /// The smallest rectangle holding every box.
    pub fn extent(&self) -> Rect {
        let mut boxes = self.boxes.iter();
        let first = *boxes.next().expect("a marker has at least one box");
        boxes.fold(first, |all, next| all.union(next))
    }
}

#[derive(Debug, Clone)]
pub struct DrcOptions {
    /// A rule value file to hand to the deck in place of the kit's own.
    pub drc_json: Option<PathBuf>,
    pub timeout: Duration,
    /// KLayout threads for every table of the deck; the runner takes them from its density option.
    pub threads: usize,
}

impl Default for DrcOptions {
    fn default() -> Self {
        DrcOptions { drc_json: None, timeout: Duration::from_secs(600), threads: 1 }
    }
}

/// Run the kit's deck (main and extra rules, no density) on one GDS and return its markers.
pub fn run_kit_drc(gds: &Path, top: &str, run_dir: &Path) -> Result<Vec<Marker>> {
    run_kit_drc_with(gds, top, run_dir, &DrcOptions::default())
}

pub fn run_kit_drc_with(gds: &Path, top: &str, run_dir: &Path, options: &DrcOptions) -> Result<Vec<Marker>> {
    let drc = kit_root(KIT)?.join("libs.tech/klayout/tech/drc");
    let script = drc.join("run_drc.py");
    if !script.is_file() {
        fail!("the kit's DRC runner {} does not exist", script.display());
    }
    let Ok(python) = std::env::var("PYTHON_EXE") else {
        fail!("PYTHON_EXE is not set, so the kit's DRC can't run");
    };
    if !gds.is_file() {
        fail!("{}: no such GDS for DRC", gds.display());
    }
    let gds = gds.canonicalize().map_err(|e| Error(format!("{}: {e}", gds.display())))?;
    std::fs::create_dir_all(run_dir).map_err(|e| Error(format!("{}: {e}", run_dir.display())))?;
    let run_dir = run_dir.canonicalize().map_err(|e| Error(format!("{}: {e}", run_dir.display())))?;

    let mut command = Command::new(&python);
    command
        .arg(&script)
        .arg(format!("--path={}", gds.display()))
        .arg(format!("--topcell={top}"))
        .arg(format!("--run_dir={}", run_dir.display()))
        .arg("--no_density")
        .arg(format!("--density_thr={}", options.threads));
    let mut expected_json = None;
    if let Some(json) = &options.drc_json {
        // The runner falls back to the kit's file without an error when the given one is missing.
        if !json.is_file() {
            fail!("{}: no such rule value file for the DRC deck", json.display());
        }
        let json = json.canonicalize().map_err(|e| Error(format!("{}: {e}", json.display())))?;
        overridden_keys_check(&json, &drc.join("rule_decks/sg13g2_tech_default.json"))?;
        command.arg(format!("--drc_json={}", json.display()));
        expected_json = Some(json);
    }

    // Clear the reports of an earlier run, so that a stale one is never read
    let stem = gds.file_stem().and_then(|s| s.to_str()).unwrap_or("layout");
    let report = run_dir.join(format!("{stem}_{top}_full.lyrdb"));
    for part in ["full", "main", "sg13g2_maximal"] {
        let old = run_dir.join(format!("{stem}_{top}_{part}.lyrdb"));
        if old.exists() {
            std::fs::remove_file(&old).map_err(|e| Error(format!("{}: {e}", old.display())))?;
        }
    }

    let transcript = run_dir.join("run_drc.out");
    let out = std::fs::File::create(&transcript).map_err(|e| Error(format!("{}: {e}", transcript.display())))?;
    let err = out.try_clone().map_err(|e| Error(format!("{}: {e}", transcript.display())))?;
    command.stdout(Stdio::from(out)).stderr(Stdio::from(err)).stdin(Stdio::null());
    let status = run_with_timeout(&mut command, options.timeout, &python)?;
    let output = std::fs::read_to_string(&transcript).map_err(|e| Error(format!("{}: {e}", transcript.display())))?;

    if let Some(json) = expected_json {
        let used = format!("Using DRC JSON file: {}", json.display());
        if !output.contains(&used) {
            fail!("{}: the DRC runner did not use the rule value file {}", transcript.display(), json.display());
        }
    }
    let text = std::fs::read_to_string(&report).map_err(|e| Error(format!("{}: can't read the DRC report: {e}", report.display())));
    judge_run(status, &output, text).map_err(|e| Error(format!("DRC of {}: {e} (see {})", gds.display(), transcript.display())))
}

/// Start the command in its own process group and wait for it; on time-out the whole group is stopped.
fn run_with_timeout(command: &mut Command, timeout: Duration, program: &str) -> Result<Option<i32>> {
    use std::os::unix::process::CommandExt;
    command.process_group(0);
    let mut child = command.spawn().map_err(|e| Error(format!("can't start {program}: {e}")))?;
    let start = Instant::now();
    loop {
        match child.try_wait() {
            Ok(Some(status)) => return Ok(status.code()),
            Ok(None) if start.elapsed() > timeout => {
                let group = format!("-{}", child.id());
                let _ = Command::new("kill").args(["-TERM", "--", &group]).status();
                let _ = child.wait();
                fail!("the kit's DRC did not finish within {} s and was stopped", timeout.as_secs());
            }
            Ok(None) => std::thread::sleep(Duration::from_millis(200)),
            Err(e) => fail!("lost the DRC process: {e}"),
        }
    }
}

/// The deck merges a given rule value file under the kit's default file, so the default wins on every key it holds.
/// A file that changes such a key would silently change nothing, so it is refused.
pub fn overridden_keys_check(json: &Path, default: &Path) -> Result<()> {
    let given = aglet_geom::rules::kit_rule_values(json)?;
    let kit = aglet_geom::rules::kit_rule_values(default)?;
    let changed: Vec<String> =
        given.iter().filter(|(key, value)| kit.get(*key).is_some_and(|k| (k - *value).abs() > 1e-12)).map(|(key, value)| format!("{key} = {value}")).collect();
    if !changed.is_empty() {
        fail!("{}: the kit's deck reads {} over this file, so these values would have no effect: {}", json.display(), default.display(), changed.join(", "));
    }
    Ok(())
}

/// Decide a finished run from its exit code, its transcript and its report.
/// The runner exits with 1 for violations as well as for its own faults, so an exit of 1 counts
/// only with the runner's own verdict and markers in the report.
pub fn judge_run(exit: Option<i32>, output: &str, report: Result<String>) -> Result<Vec<Marker>> {
    const CLEAN: &str = "KLayout DRC Check Passed";
    const DIRTY: &str = "Violations were detected";
    for fault in ["generated an exception", "Error parsing", "Traceback", "KLayout is not found"] {
        if output.contains(fault) {
            fail!("the DRC runner reported a fault ('{fault}')");
        }
    }
    let markers = match exit {
        None => fail!("the DRC runner was stopped by a signal"),
        Some(0) => {
            if !output.contains(CLEAN) {
                fail!("the DRC runner exited with 0 without its verdict line");
            }
            let markers = parse_lyrdb(&report?)?;
            if !markers.is_empty() {
                fail!("the DRC runner passed the layout, but its report holds {} markers", markers.len());
            }
            markers
        }
        Some(1) if output.contains(DIRTY) => {
            let markers = parse_lyrdb(&report?)?;
            if markers.is_empty() {
                fail!("the DRC runner reported violations, but its report holds no marker");
            }
            markers
        }
        Some(code) => fail!("the DRC runner exited with {code} without a verdict"),
    };
    Ok(markers)
}

/// A placement of a report cell in its parent: rotation or mirror code and displacement in nanometres.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
struct Placement {
    code: u8,
    dx: Nm,
    dy: Nm,
}

impl Placement {
    fn parse(text: &str) -> Result<Self> {
        let parts: Vec<&str> = text.split_whitespace().collect();
        let [rotation, magnification, offset] = parts[..] else {
            fail!("transformation '{text}' is not 'rN *M X,Y'");
        };
        let code = match rotation {
            "r0" => 0,
            "r90" => 1,
            "r180" => 2,
            "r270" => 3,
            "m0" => 4,
            "m45" => 5,
            "m90" => 6,
            "m135" => 7,
            _ => fail!("transformation '{text}' has an unknown rotation"),
        };
        if magnification != "*1" {
            fail!("transformation '{text}' is magnified");
        }
        let Some((x, y)) = offset.split_once(',') else {
            fail!("transformation '{text}' has no displacement");
        };
        Ok(Placement { code, dx: micrometres(x)?, dy: micrometres(y)? })
    }

    fn apply(&self, (x, y): (Nm, Nm)) -> (Nm, Nm) {
        let (u, v) = match self.code {
            0 => (x, y),
            1 => (-y, x),
            2 => (-x, -y),
            3 => (y, -x),
            4 => (x, -y),
            5 => (y, x),
            6 => (-x, y),
            _ => (-y, -x),
        };
        (u + self.dx, v + self.dy)
    }
}

fn micrometres(text: &str) -> Result<Nm> {
    let value: f64 = text.trim().parse().map_err(|_| Error(format!("'{text}' is not a coordinate")))?;
    if !value.is_finite() {
        fail!("'{text}' is not a coordinate");
    }
    Ok((value * 1000.0).round() as Nm)
}

/// Points of one geometric value (`polygon: (...)`, `edge-pair: (...)|(...)`), or None for a non-geometric one.
fn value_points(value: &str) -> Result<Option<Vec<(Nm, Nm)>>> {
    let Some((kind, body)) = value.split_once(':') else {
        fail!("value '{value}' has no type");
    };
    match kind.trim() {
        "polygon" | "simple-polygon" | "box" | "edge" | "edge-pair" | "path" => {}
        "float" | "string" | "text" | "tag" => return Ok(None),
        other => fail!("value '{value}' has the unknown type '{other}'"),
    }
    let body = body.trim();
    let geometry = match body.rfind(')') {
        Some(end) if body.starts_with('(') => &body[..=end],
        _ => fail!("value '{value}' has no coordinates"),
    };
    let mut points = Vec::new();
    for point in geometry.split(|c| matches!(c, '(' | ')' | ';' | '|' | '/')).map(str::trim).filter(|p| !p.is_empty()) {
        let Some((x, y)) = point.split_once(',') else {
            fail!("value '{value}' has the point '{point}'");
        };
        points.push((micrometres(x)?, micrometres(y)?));
    }
    if points.is_empty() {
        fail!("value '{value}' has no coordinates");
    }
    Ok(Some(points))
}

fn child_text<'a>(node: roxmltree::Node<'a, 'a>, name: &str) -> Option<&'a str> {
    node.children().find(|n| n.has_tag_name(name)).map(|n| n.text().unwrap_or("").trim())
}

/// Read a KLayout report database; every item becomes one marker per placement of its cell under the top cell.
pub fn parse_lyrdb(text: &str) -> Result<Vec<Marker>> {
    let doc = roxmltree::Document::parse(text).map_err(|e| Error(format!("the DRC report is not valid XML: {e}")))?;
    let root = doc.root_element();
    if !root.has_tag_name("report-database") {
        fail!("the DRC report is not a report database (<{}>)", root.tag_name().name());
    }
    let Some(top) = child_text(root, "top-cell").filter(|t| !t.is_empty()) else {
        fail!("the DRC report names no top cell");
    };
    let Some(cells) = root.children().find(|n| n.has_tag_name("cells")) else {
        fail!("the DRC report has no <cells> section");
    };
    let Some(items) = root.children().find(|n| n.has_tag_name("items")) else {
        fail!("the DRC report has no <items> section");
    };

    // Placements of each cell in its parents
    let mut parents: BTreeMap<String, Vec<(String, Placement)>> = BTreeMap::new();
    for cell in cells.children().filter(|n| n.has_tag_name("cell")) {
        let Some(name) = child_text(cell, "name").filter(|n| !n.is_empty()) else {
            fail!("the DRC report has a cell without a name");
        };
        let variant = child_text(cell, "variant").unwrap_or("");
        let mut refs = Vec::new();
        if let Some(references) = cell.children().find(|n| n.has_tag_name("references")) {
            for reference in references.children().filter(|n| n.has_tag_name("ref")) {
                let (Some(parent), Some(trans)) = (child_text(reference, "parent"), child_text(reference, "trans")) else {
                    fail!("the DRC report has a reference of {name} without parent or transformation");
                };
                refs.push((parent.to_string(), Placement::parse(trans).map_err(|e| Error(format!("cell {name}: {e}")))?));
            }
        }
        if !variant.is_empty() {
            parents.insert(format!("{name}:{variant}"), refs.clone());
        }
        parents.insert(name.to_string(), refs);
    }

    let mut markers = Vec::new();
    for (index, item) in items.children().filter(|n| n.has_tag_name("item")).enumerate() {
        let at = format!("item {}", index + 1);
        let Some(category) = child_text(item, "category") else {
            fail!("the DRC report's {at} has no category");
        };
        let rule = category.trim_matches('\'');
        if rule.is_empty() {
            fail!("the DRC report's {at} has an empty category");
        }
        let Some(cell) = child_text(item, "cell").filter(|c| !c.is_empty()) else {
            fail!("the DRC report's {at} ({rule}) names no cell");
        };
        let Some(values) = item.children().find(|n| n.has_tag_name("values")) else {
            fail!("the DRC report's {at} ({rule}) has no values");
        };
        let mut shapes = Vec::new();
        for value in values.children().filter(|n| n.has_tag_name("value")) {
            let text = value.text().unwrap_or("").trim();
            if let Some(points) = value_points(text).map_err(|e| Error(format!("the DRC report's {at} ({rule}): {e}")))? {
                shapes.push(points);
            }
        }
        if shapes.is_empty() {
            fail!("the DRC report's {at} ({rule}) has no shape to locate");
        }
        let paths = paths_to_top(cell, top, &parents).map_err(|e| Error(format!("the DRC report's {at} ({rule}): {e}")))?;
        for path in paths {
            let boxes = shapes
                .iter()
                .map(|points| {
                    let placed: Vec<(Nm, Nm)> = points.iter().map(|p| path.iter().fold(*p, |p, step| step.apply(p))).collect();
                    bounding_box(&placed)
                })
                .collect();
            markers.push(Marker { rule: rule.to_string(), cell: cell.to_string(), boxes });
        }
    }
    Ok(markers)
}

/// Every chain of placements from a cell up to the top cell, innermost first.
fn paths_to_top(cell: &str, top: &str, parents: &BTreeMap<String, Vec<(String, Placement)>>) -> Result<Vec<Vec<Placement>>> {
    fn walk(cell: &str, top: &str, parents: &BTreeMap<String, Vec<(String, Placement)>>, depth: usize) -> Result<Vec<Vec<Placement>>> {
        if cell == top {
            return Ok(vec![Vec::new()]);
        }
        if depth > 64 {
            fail!("cell {cell} is nested too deeply");
        }
        let Some(refs) = parents.get(cell) else {
            fail!("cell {cell} is not listed in the report's cells");
        };
        if refs.is_empty() {
            fail!("cell {cell} is not placed under the top cell {top}");
        }
        let mut paths = Vec::new();
        for (parent, placement) in refs {
            for mut path in walk(parent, top, parents, depth + 1)? {
                path.insert(0, *placement);
                paths.push(path);
            }
        }
        Ok(paths)
    }
    walk(cell, top, parents, 0)
}

fn bounding_box(points: &[(Nm, Nm)]) -> Rect {
    let x0 = points.iter().map(|p| p.0).min().unwrap_or(0);
    let x1 = points.iter().map(|p| p.0).max().unwrap_or(0);
    let y0 = points.iter().map(|p| p.1).min().unwrap_or(0);
    let y1 = points.iter().map(|p| p.1).max().unwrap_or(0);
    Rect::new(x0, y0, x1, y1)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/rules").join(name);
        std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
    }

    #[test]
    fn marker_in_child_cell_moves_to_top() {
        let markers = parse_lyrdb(&case("caught.lyrdb")).unwrap();
        assert_eq!(markers.len(), 1);
        assert_eq!(markers[0].rule, "M1.a");
        assert_eq!(markers[0].cell, "rule_M1_a_fail");
        assert_eq!(markers[0].boxes, vec![Rect::new(5000, 5000, 5155, 6000)]);
    }

    #[test]
    fn point_order_does_not_change_the_box() {
        let forward = value_points("edge-pair: (0,0;0,1)|(0.155,1;0.155,0)").unwrap().unwrap();
        let backward = value_points("edge-pair: (0.155,1;0.155,0)|(0,0;0,1)").unwrap().unwrap();
        assert_eq!(bounding_box(&forward), Rect::new(0, 0, 155, 1000));
        assert_eq!(bounding_box(&backward), Rect::new(0, 0, 155, 1000));
        let negative = value_points("polygon: (-0.5,2;3,-1;1,1)").unwrap().unwrap();
        assert_eq!(bounding_box(&negative), Rect::new(-500, -1000, 3000, 2000));
    }

    #[test]
    fn value_types() {
        assert!(value_points("float: 0.05").unwrap().is_none());
        assert!(value_points("box: (0,0;1,1)").unwrap().is_some());
        assert!(value_points("polygon: (0,0;x,1)").is_err());
        assert!(value_points("circle: (0,0;1,1)").is_err());
        assert!(value_points("edge: ").is_err());
        assert!(value_points("no type").is_err());
    }

    #[test]
    fn placements() {
        let flip = Placement::parse("m0 *1 1,2").unwrap();
        assert_eq!(flip.apply((100, 50)), (1100, 1950));
        let turn = Placement::parse("r90 *1 0,0").unwrap();
        assert_eq!(turn.apply((100, 50)), (-50, 100));
        assert!(Placement::parse("r0 *2 0,0").is_err());
        assert!(Placement::parse("r45 *1 0,0").is_err());
        assert!(Placement::parse("r0 *1 0").is_err());
    }

    #[test]
    fn cell_placed_twice_gives_two_markers() {
        let markers = parse_lyrdb(&case("twice.lyrdb")).unwrap();
        assert_eq!(markers.len(), 2);
        let mut origins: Vec<Nm> = markers.iter().map(|m| m.boxes[0].x0).collect();
        origins.sort();
        assert_eq!(origins, vec![5000, 35000]);
    }

    #[test]
    fn empty_report_has_no_marker() {
        assert!(parse_lyrdb(&case("empty.lyrdb")).unwrap().is_empty());
    }

    #[test]
    fn garbled_report_fails() {
        assert!(parse_lyrdb(&case("garbled.lyrdb")).unwrap_err().0.contains("not valid XML"));
    }

    #[test]
    fn item_without_category_fails() {
        assert!(parse_lyrdb(&case("no_category.lyrdb")).unwrap_err().0.contains("no category"));
    }

    #[test]
    fn report_without_items_fails() {
        assert!(parse_lyrdb(&case("no_items.lyrdb")).unwrap_err().0.contains("<items>"));
    }

    #[test]
    fn unplaced_cell_fails() {
        assert!(parse_lyrdb(&case("unplaced.lyrdb")).unwrap_err().0.contains("not placed"));
    }

    #[test]
    fn clean_run_passes() {
        let output = "... KLayout DRC Check Passed: No DRC violations ...";
        assert!(judge_run(Some(0), output, Ok(case("empty.lyrdb"))).unwrap().is_empty());
    }

    #[test]
    fn dirty_run_returns_markers() {
        let output = "... Check Failed: Violations were detected in the layout ...";
        assert_eq!(judge_run(Some(1), output, Ok(case("caught.lyrdb"))).unwrap().len(), 1);
    }

    #[test]
    fn runner_faults_fail() {
        let dirty = "Violations were detected";
        let clean = "KLayout DRC Check Passed";
        assert!(judge_run(Some(1), "KLayout is not found.", Ok(case("empty.lyrdb"))).is_err());
        assert!(judge_run(Some(1), "ERROR | some failure", Ok(case("caught.lyrdb"))).is_err());
        assert!(judge_run(Some(2), dirty, Ok(case("caught.lyrdb"))).is_err());
        assert!(judge_run(None, clean, Ok(case("empty.lyrdb"))).is_err());
        assert!(judge_run(Some(0), "", Ok(case("empty.lyrdb"))).is_err());
        assert!(judge_run(Some(0), clean, Ok(case("caught.lyrdb"))).is_err());
        assert!(judge_run(Some(1), dirty, Ok(case("empty.lyrdb"))).is_err());
        assert!(judge_run(Some(1), &format!("{dirty} main generated an exception"), Ok(case("caught.lyrdb"))).is_err());
        assert!(judge_run(Some(0), clean, Err(Error::new("build/x_full.lyrdb: missing"))).is_err());
        assert!(judge_run(Some(0), clean, Ok(case("garbled.lyrdb"))).is_err());
    }

    #[test]
    fn changed_rule_value_file_is_refused() {
        let dir = std::env::temp_dir().join(format!("aglet-drc-json-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let kit = dir.join("kit.json");
        let same = dir.join("same.json");
        let changed = dir.join("changed.json");
        std::fs::write(&kit, r#"{"drc_rules": {"M1_a": 0.16, "M1_b": 0.18}}"#).unwrap();
        std::fs::write(&same, r#"{"drc_rules": {"M1_a": 0.16, "extra_key": 1.0}}"#).unwrap();
        std::fs::write(&changed, r#"{"drc_rules": {"M1_a": 0.165, "M1_b": 0.18}}"#).unwrap();
        assert!(overridden_keys_check(&same, &kit).is_ok());
        let message = overridden_keys_check(&changed, &kit).unwrap_err().0;
        assert!(message.contains("M1_a") && !message.contains("M1_b"), "{message}");
        assert!(overridden_keys_check(&dir.join("missing.json"), &kit).is_err());
    }

    #[test]
    fn missing_gds_fails() {
        let error = run_kit_drc(Path::new("tests/cases/rules/no_such.gds"), "top", &std::env::temp_dir()).unwrap_err();
        assert!(error.0.contains("no_such.gds") || error.0.contains("PDK_ROOT") || error.0.contains("PYTHON_EXE"), "{error}");
    }
}
