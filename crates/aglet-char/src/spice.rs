//! ngspice decks and runs

use crate::error::{Error, Result};
use crate::fail;
use serde::Deserialize;
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::Command;

pub const KIT: &str = "ihp-sg13g2";

/// Largest time step of every transient.
pub const MAX_STEP: f64 = 10e-12;

#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Deserialize)]
struct Limits {
    kit: Option<String>,
    #[serde(default)]
    corner: Vec<Corner>,
}

/// Read the named corners from a limits file, in the order asked for.
pub fn read_corners(path: &Path, names: &[&str]) -> Result<Vec<Corner>> {
    let text = std::fs::read_to_string(path).map_err(|e| Error(format!("{}: {e}", path.display())))?;
    let limits: Limits = toml::from_str(&text).map_err(|e| Error(format!("{}: {}", path.display(), e.message())))?;
    match limits.kit.as_deref() {
        Some(KIT) => {}
        Some(other) => fail!("{}: kit {other} is not {KIT}", path.display()),
        None => fail!("{}: no kit", path.display()),
    }
    let mut corners = Vec::new();
    for name in names {
        let Some(corner) = limits.corner.iter().find(|c| c.name == *name) else {
            fail!("{}: no corner {name}", path.display());
        };
        if !(corner.vdd > 0.0 && corner.vdd < 2.0) {
            fail!("{}: corner {name} has VDD {} V", path.display(), corner.vdd);
        }
        corners.push(corner.clone());
    }
    Ok(corners)
}

/// The kit's MOS corner library and the OSDI models that its ngspice start-up file loads.
#[derive(Debug, Clone)]
pub struct Models {
    pub library: PathBuf,
    pub sections: Vec<String>,
    pub osdi: Vec<PathBuf>,
}

impl Models {
    pub fn from_environment() -> Result<Models> {
        let Ok(root) = std::env::var("PDK_ROOT") else {
            fail!("PDK_ROOT is not set, so the kit's models can't be found");
        };
        Models::from_kit(Path::new(&root))
    }

    pub fn from_kit(root: &Path) -> Result<Models> {
        let ngspice = root.join(KIT).join("libs.tech/ngspice");
        let library = ngspice.join("models/cornerMOSlv.lib");
        let text = std::fs::read_to_string(&library).map_err(|e| Error(format!("{}: {e}", library.display())))?;
        let sections = text
            .lines()
            .filter_map(|line| {
                let mut words = line.split_whitespace();
                match words.next() {
                    Some(word) if word.eq_ignore_ascii_case(".lib") => words.next().map(|name| name.to_lowercase()),
                    _ => None,
                }
            })
            .collect();
        let init = ngspice.join(".spiceinit");
        let text = std::fs::read_to_string(&init).map_err(|e| Error(format!("{}: {e}", init.display())))?;
        let osdi = osdi_lines(&text, root)?;
        if osdi.is_empty() {
            fail!("{}: loads no OSDI model", init.display());
        }
        for path in &osdi {
            if !path.is_file() {
                fail!("{}: OSDI model {} does not exist", init.display(), path.display());
            }
        }
        Ok(Models { library, sections, osdi })
    }

    /// The `.lib` line of a corner's process.
    pub fn section(&self, process: &str) -> Result<String> {
        let name = format!("mos_{}", process.to_lowercase());
        if !self.sections.contains(&name) {
            fail!("{} has no section {name}", self.library.display());
        }
        Ok(format!(".lib \"{}\" {name}", self.library.display()))
    }
}

/// The OSDI files of a start-up file, with the kit's variables written out.
pub fn osdi_lines(text: &str, root: &Path) -> Result<Vec<PathBuf>> {
    let mut paths = Vec::new();
    for line in text.lines().map(str::trim) {
        let mut words = line.splitn(2, char::is_whitespace);
        if words.next() != Some("osdi") {
            continue;
        }
        let path = words.next().unwrap_or("").trim().trim_matches(|c| c == '\'' || c == '"');
        if path.is_empty() {
            fail!("start-up file line '{line}' names no file");
        }
        let path = path.replace("$PDK_ROOT", &root.display().to_string()).replace("$PDK", KIT);
        if path.contains('$') {
            fail!("start-up file line '{line}' holds an unknown variable");
        }
        paths.push(PathBuf::from(path));
    }
    Ok(paths)
}

#[derive(Debug, Clone, PartialEq)]
pub enum Analysis {
    /// A transient up to `stop`, cut after `step_limit` time points.
    Transient { stop: f64, step_limit: usize },
    /// An operating point with at most `iteration_limit` Newton iterations.
    Operating { iteration_limit: usize },
}

/// One ngspice run. A transient deck prints `steps` and `tran_end`, so a run cut short by its step limit is found.
#[derive(Debug, Clone)]
pub struct Deck {
    pub title: String,
    pub corner: Corner,
    pub netlists: Vec<PathBuf>,
    pub circuit: Vec<String>,
    pub analysis: Analysis,
    pub control: Vec<String>,
    pub required: Vec<String>,
    pub optional: Vec<String>,
}

impl Deck {
    pub fn text(&self, models: &Models) -> Result<String> {
        let mut lines = vec![format!("* {} at {}", self.title, self.corner.name)];

        // models and netlists
        lines.push(models.section(&self.corner.process)?);
        lines.extend(self.netlists.iter().map(|netlist| format!(".include \"{}\"", netlist.display())));
        lines.push(format!(".temp {}", self.corner.temp));
        lines.push(".option method=gear seed=1".to_string());

        // stimulus, cells and loads
        lines.extend(self.circuit.iter().cloned());

        // run
        lines.push(".control".to_string());
        lines.extend(models.osdi.iter().map(|path| format!("pre_osdi '{}'", path.display())));
        lines.push("set num_threads=1".to_string());
        lines.push("set numdgt=10".to_string());
        match self.analysis {
            Analysis::Transient { stop, step_limit } => {
                lines.push(format!("stop after {step_limit}"));
                lines.push(format!("tran 1p {} 0 {}", seconds(stop), seconds(MAX_STEP)));
                lines.push("let steps = length(time)".to_string());
                lines.push("let tran_end = time[length(time) - 1]".to_string());
                lines.push("print steps".to_string());
                lines.push("print tran_end".to_string());
            }
            Analysis::Operating { iteration_limit } => {
                lines.push(format!("option itl1={iteration_limit}"));
                lines.push("op".to_string());
            }
        }

        // measurements
        lines.extend(self.control.iter().cloned());
        lines.extend(self.required.iter().chain(&self.optional).map(|name| format!("print {name}")));
        lines.push(".endc".to_string());
        lines.push(".end".to_string());
        Ok(lines.join("\n") + "\n")
    }

    /// Write the deck into its own folder, run ngspice there and return the printed values.
    pub fn run(&self, models: &Models, folder: &Path) -> Result<Values> {
        std::fs::create_dir_all(folder).map_err(|e| Error(format!("{}: {e}", folder.display())))?;
        let deck = folder.join("deck.sp");
        std::fs::write(&deck, self.text(models)?).map_err(|e| Error(format!("{}: {e}", deck.display())))?;
        let output = Command::new("ngspice")
            .arg("-b")
            .arg("deck.sp")
            .current_dir(folder)
            .env("SPICE_USERINIT_DIR", folder)
            .output()
            .map_err(|e| Error(format!("ngspice can't be started for {}: {e}", deck.display())))?;
        let log = String::from_utf8_lossy(&output.stdout).into_owned();
        let messages = String::from_utf8_lossy(&output.stderr).into_owned();
        let _ = std::fs::write(folder.join("ngspice.log"), &log);
        let _ = std::fs::write(folder.join("ngspice.err"), &messages);
        let place = format!("{} ({})", self.title, deck.display());
        if !output.status.success() {
            fail!("ngspice failed on {place} with {}: {}", output.status, complaints(&log, &messages));
        }
        let mut required = self.required.clone();
        if let Analysis::Transient { .. } = self.analysis {
            required.extend(["steps".to_string(), "tran_end".to_string()]);
        }
        let values =
            parse_values(&log, &required, &self.optional).map_err(|e| Error(format!("{place}: {e}; ngspice said: {}", complaints(&log, &messages))))?;
        if let Analysis::Transient { stop, step_limit } = self.analysis {
            check_finished(&values, stop, step_limit).map_err(|e| Error(format!("{place}: {e}; ngspice said: {}", complaints(&log, &messages))))?;
        }
        Ok(values)
    }
}

/// Values that a run printed, by name.
pub type Values = BTreeMap<String, f64>;

/// Read the `name = value` lines of the names asked for. A required name that is missing, any asked-for name printed twice, and a value that is not a finite number fail.
pub fn parse_values(log: &str, required: &[String], optional: &[String]) -> Result<Values> {
    let asked: BTreeSet<&str> = required.iter().chain(optional).map(String::as_str).collect();
    let mut values = Values::new();
    for line in log.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() < 2 || words[1] != "=" || !asked.contains(words[0]) {
            continue;
        }
        let name = words[0];
        let value = match words.as_slice() {
            [_, _, value] => value.parse::<f64>().ok().filter(|v| v.is_finite()),
            _ => None,
        };
        let Some(value) = value else {
            fail!("garbled value line '{}'", line.trim());
        };
        if values.insert(name.to_string(), value).is_some() {
            fail!("{name} printed twice");
        }
    }
    for name in required {
        if !values.contains_key(name) {
            fail!("no value of {name}");
        }
    }
    Ok(values)
}

/// A transient that stopped short of its end hit its step limit or was aborted. The deck holds the stop time to 0.001 ps.
pub fn check_finished(values: &Values, stop: f64, step_limit: usize) -> Result<()> {
    let end = values["tran_end"];
    let steps = values["steps"];
    if end < stop * (1.0 - 1e-6) {
        fail!("the transient stopped at {:.1} ps of {:.1} ps after {steps} steps (limit {step_limit})", end * 1e12, stop * 1e12);
    }
    Ok(())
}

/// The first lines of a log that say what went wrong.
fn complaints(log: &str, messages: &str) -> String {
    let found: Vec<&str> = log
        .lines()
        .chain(messages.lines())
        .map(str::trim)
        .filter(|line| {
            let lower = line.to_lowercase();
            lower.contains("error")
                || lower.contains("too small")
                || lower.contains("aborted")
                || lower.contains("not available")
                || lower.contains("condition met")
        })
        .take(3)
        .collect();
    if found.is_empty() {
        "nothing".to_string()
    } else {
        found.join(" | ")
    }
}

/// A time in seconds as ngspice reads it, in picoseconds.
pub fn seconds(time: f64) -> String {
    format!("{}p", trim(time * 1e12, 3))
}

/// A number with at most `places` decimals and no trailing zeros.
pub fn trim(value: f64, places: usize) -> String {
    let text = format!("{value:.places$}");
    if text.contains('.') {
        let text = text.trim_end_matches('0').trim_end_matches('.');
        if text == "-0" {
            "0".to_string()
        } else {
            text.to_string()
        }
    } else {
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn times_in_picoseconds() {
        assert_eq!(seconds(1.2e-9), "1200p");
        assert_eq!(seconds(31e-12), "31p");
        assert_eq!(seconds(15.5e-12), "15.5p");
        assert_eq!(seconds(0.0), "0p");
    }

    #[test]
    fn osdi_paths_from_the_start_up_file() {
        let text = "* comment\nosdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n*osdi 'skipped.osdi'\n";
        let paths = osdi_lines(text, Path::new("/pdk")).unwrap();
        assert_eq!(paths, vec![PathBuf::from("/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi")]);
        assert!(osdi_lines("osdi '$OTHER/x.osdi'\n", Path::new("/pdk")).is_err());
        assert!(osdi_lines("osdi\n", Path::new("/pdk")).is_err());
    }

    #[test]
    fn values_by_name() {
        let log = "steps = 4.03e+02\ntran_end = 3.0e-09\nm_x = 1.0e-10 from= 1e-9\nclk_to_q_rise = 1.988e-10\n";
        let values = parse_values(log, &names(&["steps", "tran_end", "clk_to_q_rise"]), &names(&["d_to_q_a"])).unwrap();
        assert_eq!(values["clk_to_q_rise"], 1.988e-10);
        assert!(!values.contains_key("d_to_q_a"));
        assert!(!values.contains_key("m_x"));
    }
}
