//! Pulse width against the latch's window

use crate::error::Result;
use crate::fail;
use std::path::Path;

/// Least capture width and race limit of one corner, in ps.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Window {
    pub capture_ps: f64,
    pub race_ps: f64,
}

/// Room left on each side of the window by a pulse of `width_ps`.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Room {
    pub capture_ps: f64,
    pub race_ps: f64,
}

pub fn room(width_ps: f64, window: Window) -> Room {
    Room { capture_ps: width_ps - window.capture_ps, race_ps: window.race_ps - width_ps }
}

/// The latch that the pulse_gen bench drives, whose window the table must hold: the cell that `aglet window` measures.
pub const LATCH: &str = crate::window::CELL;

/// The window of one corner from the table that `aglet window` writes, which must be of `latch`.
/// Each limit must follow from the corner's rows as the writer derives it, to the printed 0.1 ps.
/// The capture limit is the wider capture edge, each kind of data's race limit the narrower edge, the race limit the narrower of those, and the room their difference.
pub fn read_window(text: &str, source: &str, latch: &str, corner: &str) -> Result<Window> {
    let table: toml::Table = match text.parse() {
        Ok(table) => table,
        Err(e) => fail!("{source}: not a window table: {e}"),
    };
    match table.get("cell").and_then(|v| v.as_str()) {
        Some(cell) if cell == latch => {}
        Some(cell) => fail!("{source}: holds the window of {cell}, not of {latch}, the latch that the bench drives"),
        None => fail!("{source}: no cell named, so it can't be the window of {latch}"),
    }
    let Some(section) = table.get(corner).and_then(|v| v.as_table()) else {
        fail!("{source}: no section [{corner}]");
    };
    let number = |key: &str| -> Result<f64> {
        match section.get(key).and_then(|v| v.as_float().or_else(|| v.as_integer().map(|i| i as f64))) {
            Some(x) if x.is_finite() => Ok(x),
            Some(x) => fail!("{source}: [{corner}] {key} = {x} is not a number"),
            None => fail!("{source}: [{corner}] has no number {key}"),
        }
    };
    let width = |key: &str| -> Result<f64> {
        match number(key)? {
            x if x > 0.0 => Ok(x),
            x => fail!("{source}: [{corner}] {key} = {x} is not a width"),
        }
    };

    // derived rows against the rows they come from
    let tenths = |x: f64| (x * 10.0).round() as i64;
    let follows = |key: &str, found: f64, expected: f64, rule: &str| -> Result<f64> {
        if tenths(found) != tenths(expected) {
            fail!("{source}: [{corner}] {key} = {found} does not follow from its rows, which give {expected:.1} as {rule}");
        }
        Ok(found)
    };
    let capture = follows("capture_ps", width("capture_ps")?, width("capture_rise_ps")?.max(width("capture_fall_ps")?), "the wider capture edge")?;
    let held = follows("race_held_ps", width("race_held_ps")?, width("race_held_rise_ps")?.min(width("race_held_fall_ps")?), "the narrower held edge")?;
    let alternating = follows(
        "race_alternating_ps",
        width("race_alternating_ps")?,
        width("race_alternating_rise_ps")?.min(width("race_alternating_fall_ps")?),
        "the narrower alternating edge",
    )?;
    let race = follows("race_ps", width("race_ps")?, held.min(alternating), "the narrower of the held and alternating limits")?;
    follows("room_ps", number("room_ps")?, race - capture, "the race limit less the capture limit")?;
    Ok(Window { capture_ps: capture, race_ps: race })
}

/// The one value printed as `name = number` in an ngspice log.
pub fn printed(log: &str, name: &str) -> Result<f64> {
    let mut found = Vec::new();
    for line in log.lines() {
        let Some((left, right)) = line.split_once('=') else { continue };
        if left.trim() != name {
            continue;
        }
        let word = right.split_whitespace().next().unwrap_or("");
        match word.parse::<f64>() {
            Ok(x) if x.is_finite() => found.push(x),
            _ => fail!("{name} is printed as '{}', not a number", right.trim()),
        }
    }
    match found.as_slice() {
        [x] => Ok(*x),
        [] => fail!("{name} is not printed"),
        _ => fail!("{name} is printed {} times", found.len()),
    }
}

/// Print the room on both sides for the run in `dir`, at `corner`, against the window of `latch`.
pub fn run(window_path: &Path, dir: &Path, latch: &str, corner: &str) -> Result<Room> {
    let log_path = dir.join("run.log");
    let log = match std::fs::read_to_string(&log_path) {
        Ok(text) => text,
        Err(e) => fail!("{}: can't read: {e}", log_path.display()),
    };
    let text = match std::fs::read_to_string(window_path) {
        Ok(text) => text,
        Err(e) => fail!("{}: can't read: {e}", window_path.display()),
    };
    let window = read_window(&text, &window_path.display().to_string(), latch, corner)?;
    let width = printed(&log, "width_ps").map_err(|e| crate::error::Error(format!("{}: {e}", log_path.display())))?;
    let room = room(width, window);
    println!("capture_room_ps = {:.1}", room.capture_ps);
    println!("race_room_ps = {:.1}", room.race_ps);
    Ok(room)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    const TYPICAL: &str = "typ_1p20V_25C";
    const TABLE: &str = "cell = \"aglet_pulse_latch_1\"\n\n[typ_1p20V_25C]\ncapture_rise_ps = 72.5\ncapture_fall_ps = 80.0\ncapture_ps = 80.0\n\
        race_held_rise_ps = 191.2\nrace_held_fall_ps = 203.7\nrace_held_ps = 191.2\nrace_alternating_rise_ps = 153.8\nrace_alternating_fall_ps = 178.7\n\
        race_alternating_ps = 153.8\nrace_ps = 153.8\nroom_ps = 73.8\n\n[fast_1p32V_m40C]\ncapture_rise_ps = 52.5\ncapture_fall_ps = 55\ncapture_ps = 55\n\
        race_held_rise_ps = 128.8\nrace_held_fall_ps = 132.5\nrace_held_ps = 128.8\nrace_alternating_rise_ps = 105.0\nrace_alternating_fall_ps = 113.7\n\
        race_alternating_ps = 105.0\nrace_ps = 105.0\nroom_ps = 50.0\n";

    fn top() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
    }

    /// The rows of the typical corner as the writer derives them from its edges, in the writer's order.
    fn rows(capture: [f64; 2], held: [f64; 2], alternating: [f64; 2]) -> Vec<(String, String)> {
        let capture_limit = capture[0].max(capture[1]);
        let race = held[0].min(held[1]).min(alternating[0].min(alternating[1]));
        let mut rows = vec![("capture_rise_ps", capture[0]), ("capture_fall_ps", capture[1]), ("capture_ps", capture_limit)];
        rows.extend([("race_held_rise_ps", held[0]), ("race_held_fall_ps", held[1]), ("race_held_ps", held[0].min(held[1]))]);
        rows.extend([
            ("race_alternating_rise_ps", alternating[0]),
            ("race_alternating_fall_ps", alternating[1]),
            ("race_alternating_ps", alternating[0].min(alternating[1])),
        ]);
        rows.extend([("race_ps", race), ("room_ps", race - capture_limit)]);
        rows.into_iter().map(|(key, value)| (key.to_string(), format!("{value:.1}"))).collect()
    }

    /// A table of `cell` holding `rows` at the typical corner, with `key` set to `value`, or left out for `None`.
    fn table(cell: &str, rows: &[(String, String)], key: &str, value: Option<&str>) -> String {
        let mut lines = vec![format!("cell = \"{cell}\""), String::new(), format!("[{TYPICAL}]")];
        for (name, figure) in rows {
            match (name == key, value) {
                (false, _) => lines.push(format!("{name} = {figure}")),
                (true, Some(changed)) => lines.push(format!("{name} = {changed}")),
                (true, None) => {}
            }
        }
        lines.join("\n") + "\n"
    }

    fn typical_rows() -> Vec<(String, String)> {
        rows([72.5, 80.0], [191.2, 203.7], [153.8, 178.7])
    }

    /// Read the typical corner of `rows` with `key` changed, and print what it gave.
    fn read_changed(rows: &[(String, String)], key: &str, value: Option<&str>) -> Result<Window> {
        let found = read_window(&table(LATCH, rows, key, value), "t", LATCH, TYPICAL);
        println!("{key} = {value:?}: {found:?}");
        found
    }

    #[test]
    fn room_on_both_sides_just_inside_and_just_past_each_limit() {
        let window = read_window(TABLE, "t", LATCH, TYPICAL).unwrap();
        assert!(room(80.1, window).capture_ps > 0.0);
        assert!(room(79.9, window).capture_ps < 0.0);
        assert!(room(153.7, window).race_ps > 0.0);
        assert!(room(153.9, window).race_ps < 0.0);
    }

    #[test]
    fn each_corner_reads_its_own_section() {
        assert_eq!(read_window(TABLE, "t", LATCH, "fast_1p32V_m40C").unwrap(), Window { capture_ps: 55.0, race_ps: 105.0 });
        assert_eq!(read_window(TABLE, "t", LATCH, TYPICAL).unwrap(), Window { capture_ps: 80.0, race_ps: 153.8 });
    }

    #[test]
    fn committed_table_reads_at_every_corner() {
        let path = top().join("char/window.toml");
        let text = std::fs::read_to_string(&path).unwrap();
        let raw: toml::Table = text.parse().unwrap();
        for corner in crate::window::CORNERS {
            let window = read_window(&text, "char/window.toml", LATCH, corner).unwrap();
            println!("char/window.toml [{corner}]: {window:?}");
            let figure = |key: &str| raw[corner][key].as_float().unwrap();
            assert_eq!(window, Window { capture_ps: figure("capture_ps"), race_ps: figure("race_ps") });
        }
    }

    #[test]
    fn latch_is_the_load_of_the_bench() {
        let deck = std::fs::read_to_string(top().join("benches/pulse_gen.sp")).unwrap();
        let loads: Vec<&str> = deck.lines().filter(|l| l.starts_with("xbit")).map(|l| l.split_whitespace().last().unwrap_or("")).collect();
        println!("pulse_gen loads: {loads:?}");
        assert_eq!(loads.len(), 8);
        assert!(loads.iter().all(|&cell| cell == LATCH), "{loads:?}");
    }

    #[test]
    fn table_of_another_cell_fails() {
        let error = read_window(&table("aglet_ms_dff_1", &typical_rows(), "", None), "t", LATCH, TYPICAL).unwrap_err().to_string();
        println!("{error}");
        assert!(error.contains("the window of aglet_ms_dff_1, not of aglet_pulse_latch_1"), "{error}");
        let nameless = TABLE.replace("cell = \"aglet_pulse_latch_1\"\n", "");
        assert!(read_window(&nameless, "t", LATCH, TYPICAL).unwrap_err().to_string().contains("no cell named"));
        let numbered = TABLE.replace("cell = \"aglet_pulse_latch_1\"", "cell = 1");
        assert!(read_window(&numbered, "t", LATCH, TYPICAL).is_err());

        // a table of another cell with limits that follow from its rows, and the right cell with limits that don't
        let other = rows([10.0, 9.0], [900.0, 950.0], [910.0, 920.0]);
        assert!(read_window(&table("aglet_ms_dff_1", &other, "", None), "t", LATCH, TYPICAL).is_err());
        let limits = table(LATCH, &typical_rows(), "capture_ps", Some("10.0")).replace("race_ps = 153.8", "race_ps = 900.0");
        assert!(read_window(&limits, "t", LATCH, TYPICAL).is_err());
    }

    #[test]
    fn capture_limit_off_its_rows_fails() {
        let rows = typical_rows();
        assert_eq!(read_changed(&rows, "", None).unwrap(), Window { capture_ps: 80.0, race_ps: 153.8 });
        for value in ["80.1", "79.9", "72.5", "10.0"] {
            let error = read_changed(&rows, "capture_ps", Some(value)).unwrap_err().to_string();
            assert!(error.contains("capture_ps") && error.contains("which give 80.0 as the wider capture edge"), "{error}");
        }
    }

    #[test]
    fn capture_limit_is_the_wider_edge_in_both_orders() {
        for (capture, wider, narrower) in [([72.5, 80.0], "80.0", "72.5"), ([80.0, 72.5], "80.0", "72.5")] {
            let rows = rows(capture, [191.2, 203.7], [153.8, 178.7]);
            assert_eq!(read_changed(&rows, "capture_ps", Some(wider)).unwrap().capture_ps, 80.0);
            assert!(read_changed(&rows, "capture_ps", Some(narrower)).is_err());
        }
    }

    #[test]
    fn race_limits_off_their_rows_fail() {
        let rows = typical_rows();
        for (key, values) in [
            ("race_ps", ["153.9", "153.7", "178.7", "900.0"]),
            ("race_held_ps", ["191.3", "191.1", "203.7", "150.0"]),
            ("race_alternating_ps", ["153.9", "153.7", "178.7", "100.0"]),
            ("room_ps", ["73.9", "73.7", "-73.8", "0.0"]),
        ] {
            for value in values {
                let error = read_changed(&rows, key, Some(value)).unwrap_err().to_string();
                assert!(error.contains(&format!("[{TYPICAL}] {key} = ")) && error.contains("does not follow from its rows"), "{error}");
            }
        }
    }

    #[test]
    fn race_limits_are_the_narrower_in_both_orders() {
        // each pair of edges both ways round, and the narrowest race with held data and with alternating data
        for (held, alternating, race) in [
            ([191.2, 203.7], [153.8, 178.7], 153.8),
            ([203.7, 191.2], [178.7, 153.8], 153.8),
            ([140.0, 203.7], [153.8, 178.7], 140.0),
            ([203.7, 140.0], [178.7, 153.8], 140.0),
        ] {
            let rows = rows([72.5, 80.0], held, alternating);
            assert_eq!(read_changed(&rows, "", None).unwrap(), Window { capture_ps: 80.0, race_ps: race });
            let narrower = |pair: [f64; 2]| pair[0].min(pair[1]);
            let wider = |pair: [f64; 2]| format!("{:.1}", pair[0].max(pair[1]));
            for (key, value) in
                [("race_held_ps", wider(held)), ("race_alternating_ps", wider(alternating)), ("race_ps", wider([narrower(held), narrower(alternating)]))]
            {
                let error = read_changed(&rows, key, Some(&value)).unwrap_err().to_string();
                assert!(error.contains(&format!("{key} = {value}")), "{error}");
            }
        }
    }

    #[test]
    fn missing_section_or_row_fails() {
        let rows = typical_rows();
        let error = read_window(&table(LATCH, &rows, "", None), "t", LATCH, "slow_1p08V_125C").unwrap_err().to_string();
        assert!(error.contains("no section [slow_1p08V_125C]"), "{error}");
        assert!(read_window(TABLE, "t", LATCH, "nokit_corner").unwrap_err().to_string().contains("no section"));
        for (key, _) in &rows {
            let error = read_changed(&rows, key, None).unwrap_err().to_string();
            assert!(error.contains(&format!("has no number {key}")), "{error}");
            let error = read_changed(&rows, key, Some("\"80.0\"")).unwrap_err().to_string();
            assert!(error.contains(&format!("has no number {key}")), "{error}");
        }
    }

    #[test]
    fn garbled_window_fails() {
        let rows = typical_rows();
        assert!(read_changed(&rows, "capture_rise_ps", Some("-3.0")).unwrap_err().to_string().contains("is not a width"));
        assert!(read_changed(&rows, "race_ps", Some("nan")).is_err());
        assert!(read_changed(&rows, "room_ps", Some("inf")).unwrap_err().to_string().contains("is not a number"));
        assert!(read_window("[typ_1p20V_25C\ncapture_ps", "t", LATCH, TYPICAL).unwrap_err().to_string().contains("not a window table"));
    }

    #[test]
    fn width_printed_once_is_read() {
        assert_eq!(printed("x\nwidth_ps = 1.159e+02\ny = 3\n", "width_ps").unwrap(), 115.9);
        assert_eq!(printed("pb_width_ps = 7\nwidth_ps = 2\n", "width_ps").unwrap(), 2.0);
    }

    #[test]
    fn width_missing_twice_or_garbled_fails() {
        assert!(printed("y = 3\n", "width_ps").unwrap_err().to_string().contains("not printed"));
        assert!(printed("width_ps = 1\nwidth_ps = 2\n", "width_ps").unwrap_err().to_string().contains("2 times"));
        assert!(printed("width_ps = failed\n", "width_ps").unwrap_err().to_string().contains("not a number"));
        assert!(printed("width_ps = nan\n", "width_ps").is_err());
    }

    #[test]
    fn run_fails_without_its_log_or_table() {
        let dir = std::env::temp_dir().join(format!("aglet-room-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let table = dir.join("window.toml");
        std::fs::write(&table, TABLE).unwrap();
        assert!(run(&table, &dir, LATCH, TYPICAL).unwrap_err().to_string().contains("run.log"));
        std::fs::write(dir.join("run.log"), "width_ps = 1.2e2\n").unwrap();
        let room = run(&table, &dir, LATCH, TYPICAL).unwrap();
        assert!((room.capture_ps - 40.0).abs() < 1e-9 && (room.race_ps - 33.8).abs() < 1e-9);
        assert!(run(&table, &dir, "aglet_ms_dff_1", TYPICAL).unwrap_err().to_string().contains("not of aglet_ms_dff_1"));
        assert!(run(&dir.join("none.toml"), &dir, LATCH, TYPICAL).is_err());
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
