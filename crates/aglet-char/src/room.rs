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

/// The window of one corner from the table that `aglet window` writes.
pub fn read_window(text: &str, source: &str, corner: &str) -> Result<Window> {
    let table: toml::Table = match text.parse() {
        Ok(table) => table,
        Err(e) => fail!("{source}: not a window table: {e}"),
    };
    let Some(section) = table.get(corner).and_then(|v| v.as_table()) else {
        fail!("{source}: no section [{corner}]");
    };
    let value = |key: &str| -> Result<f64> {
        match section.get(key).and_then(|v| v.as_float().or_else(|| v.as_integer().map(|i| i as f64))) {
            Some(x) if x.is_finite() && x > 0.0 => Ok(x),
            Some(x) => fail!("{source}: [{corner}] {key} = {x} is not a width"),
            None => fail!("{source}: [{corner}] has no number {key}"),
        }
    };
    let window = Window { capture_ps: value("capture_ps")?, race_ps: value("race_ps")? };
    Ok(window)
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

/// Print the room on both sides for the run in `dir`, at `corner`.
pub fn run(window_path: &Path, dir: &Path, corner: &str) -> Result<Room> {
    let log_path = dir.join("run.log");
    let log = match std::fs::read_to_string(&log_path) {
        Ok(text) => text,
        Err(e) => fail!("{}: can't read: {e}", log_path.display()),
    };
    let text = match std::fs::read_to_string(window_path) {
        Ok(text) => text,
        Err(e) => fail!("{}: can't read: {e}", window_path.display()),
    };
    let window = read_window(&text, &window_path.display().to_string(), corner)?;
    let width = printed(&log, "width_ps").map_err(|e| crate::error::Error(format!("{}: {e}", log_path.display())))?;
    let room = room(width, window);
    println!("capture_room_ps = {:.1}", room.capture_ps);
    println!("race_room_ps = {:.1}", room.race_ps);
    Ok(room)
}

#[cfg(test)]
mod tests {
    use super::*;

    const TABLE: &str = "[typ_1p20V_25C]\ncapture_ps = 80.0\nrace_ps = 153.8\n[fast_1p32V_m40C]\ncapture_ps = 55\nrace_ps = 105.0\n";

    #[test]
    fn room_on_both_sides_just_inside_and_just_past_each_limit() {
        let window = read_window(TABLE, "t", "typ_1p20V_25C").unwrap();
        assert!(room(80.1, window).capture_ps > 0.0);
        assert!(room(79.9, window).capture_ps < 0.0);
        assert!(room(153.7, window).race_ps > 0.0);
        assert!(room(153.9, window).race_ps < 0.0);
    }

    #[test]
    fn each_corner_reads_its_own_section() {
        assert_eq!(read_window(TABLE, "t", "fast_1p32V_m40C").unwrap(), Window { capture_ps: 55.0, race_ps: 105.0 });
        assert_eq!(read_window(TABLE, "t", "typ_1p20V_25C").unwrap(), Window { capture_ps: 80.0, race_ps: 153.8 });
    }

    #[test]
    fn missing_or_garbled_window_fails() {
        assert!(read_window(TABLE, "t", "nokit_corner").unwrap_err().to_string().contains("no section"));
        assert!(read_window("[typ_1p20V_25C]\ncapture_ps = 80.0\n", "t", "typ_1p20V_25C").unwrap_err().to_string().contains("race_ps"));
        assert!(read_window("[typ_1p20V_25C]\ncapture_ps = -3.0\nrace_ps = 9.0\n", "t", "typ_1p20V_25C").is_err());
        assert!(read_window("[typ_1p20V_25C\ncapture_ps", "t", "typ_1p20V_25C").unwrap_err().to_string().contains("not a window table"));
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
        assert!(run(&table, &dir, "typ_1p20V_25C").unwrap_err().to_string().contains("run.log"));
        std::fs::write(dir.join("run.log"), "width_ps = 1.2e2\n").unwrap();
        let room = run(&table, &dir, "typ_1p20V_25C").unwrap();
        assert!((room.capture_ps - 40.0).abs() < 1e-9 && (room.race_ps - 33.8).abs() < 1e-9);
        assert!(run(&dir.join("none.toml"), &dir, "typ_1p20V_25C").is_err());
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
