//! Flat SPICE netlists

use crate::error::{Error, Result};
use crate::fail;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// One transistor, a subcircuit instance of the kit's `sg13_lv_nmos` or `sg13_lv_pmos`.
#[derive(Debug, Clone, PartialEq)]
pub struct Transistor {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub model: String,
    pub parameters: BTreeMap<String, f64>,
}

impl Transistor {
    pub fn is_pmos(&self) -> bool {
        self.model.ends_with("pmos")
    }

    pub fn parameter(&self, name: &str) -> Option<f64> {
        self.parameters.get(name).copied()
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Capacitor {
    pub name: String,
    pub a: String,
    pub b: String,
    pub value: f64,
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub transistors: Vec<Transistor>,
    pub capacitors: Vec<Capacitor>,
}

pub fn read_subckt(path: &Path, name: &str) -> Result<Subckt> {
    let text = std::fs::read_to_string(path).map_err(|e| Error(format!("{}: {e}", path.display())))?;
    parse_subckt(&text, name).map_err(|e| Error(format!("{}: {e}", path.display())))
}

/// Lines of a netlist with continuation lines joined and comments dropped.
fn logical_lines(text: &str) -> Result<Vec<String>> {
    let mut lines: Vec<String> = Vec::new();
    for line in text.lines() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match line.strip_prefix('+') {
            Some(rest) => match lines.last_mut() {
                Some(last) => {
                    last.push(' ');
                    last.push_str(rest.trim());
                }
                None => fail!("a continuation line opens the netlist"),
            },
            None => lines.push(line.to_string()),
        }
    }
    Ok(lines)
}

/// The ports of subcircuit `name`, from its `.subckt` line and any continuation lines.
pub fn subckt_ports(text: &str, name: &str) -> Result<Vec<String>> {
    for line in logical_lines(text)? {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words[0].eq_ignore_ascii_case(".subckt") && words.get(1).is_some_and(|w| w.eq_ignore_ascii_case(name)) {
            return Ok(words[2..].iter().map(|w| w.to_string()).collect());
        }
    }
    fail!("no subcircuit {name}")
}

/// Names of the subcircuits that subcircuit `name` instantiates, other than the kit's devices (`sg13_` and then anything).
pub fn instantiated(text: &str, name: &str) -> Result<Vec<String>> {
    let mut names = Vec::new();
    let mut inside = false;
    for line in logical_lines(text)? {
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words[0].to_lowercase();
        match (inside, first.as_str()) {
            (false, ".subckt") => inside = words.get(1).is_some_and(|w| w.eq_ignore_ascii_case(name)),
            (true, ".ends") => return Ok(names),
            (true, _) if first.starts_with('x') => {
                let Some(model) = words.iter().rev().find(|w| !w.contains('=')).filter(|_| words.len() > 2) else {
                    fail!("instance line '{line}' names no subcircuit");
                };
                if !model.to_lowercase().starts_with("sg13_") && !names.iter().any(|n: &String| n.eq_ignore_ascii_case(model)) {
                    names.push(model.to_string());
                }
            }
            _ => {}
        }
    }
    if inside {
        fail!("subcircuit {name} has no .ends");
    }
    fail!("no subcircuit {name}")
}

/// Whether a netlist defines subcircuit `name`.
pub fn defines(text: &str, name: &str) -> Result<bool> {
    Ok(logical_lines(text)?.iter().any(|line| {
        let words: Vec<&str> = line.split_whitespace().collect();
        words[0].eq_ignore_ascii_case(".subckt") && words.get(1).is_some_and(|w| w.eq_ignore_ascii_case(name))
    }))
}

/// The netlist of a cell and the files of every subcircuit below it. A subcircuit that the file does not define is read from `FOLDER/NAME.spice` beside it, and one found nowhere fails.
pub fn with_subcircuits(path: &Path, name: &str) -> Result<Vec<PathBuf>> {
    let folder = path.parent().unwrap_or(Path::new("."));
    let mut files = vec![path.to_path_buf()];
    let mut todo = vec![(path.to_path_buf(), name.to_string())];
    let mut seen = vec![name.to_lowercase()];
    while let Some((file, cell)) = todo.pop() {
        let text = std::fs::read_to_string(&file).map_err(|e| Error(format!("{}: {e}", file.display())))?;
        for below in instantiated(&text, &cell).map_err(|e| Error(format!("{}: {e}", file.display())))? {
            if seen.contains(&below.to_lowercase()) {
                continue;
            }
            seen.push(below.to_lowercase());
            if defines(&text, &below)? {
                todo.push((file.clone(), below));
                continue;
            }
            let beside = folder.join(format!("{below}.spice"));
            let found = std::fs::read_to_string(&beside).ok().map(|t| defines(&t, &below)).transpose()?.unwrap_or(false);
            if !found {
                fail!("{}: {name} instantiates {below}, which the file does not define and {} does not hold", path.display(), beside.display());
            }
            files.push(beside.clone());
            todo.push((beside, below));
        }
    }
    Ok(files)
}

/// One subcircuit with every instance of another subcircuit expanded, read from several netlists.
/// Nets and devices below an instance are named `INSTANCE.NAME`, and the instance's port nets replace the ports.
pub fn read_flat(paths: &[PathBuf], name: &str) -> Result<Subckt> {
    let mut texts = Vec::new();
    for path in paths {
        texts.push(std::fs::read_to_string(path).map_err(|e| Error(format!("{}: {e}", path.display())))?);
    }
    flatten(&texts, name).map_err(|e| Error(format!("{}: {e}", paths.first().map_or(String::new(), |p| p.display().to_string()))))
}

/// Subcircuit bodies by lower-case name, with their ports.
type Bodies = BTreeMap<String, (Vec<String>, Vec<String>)>;

pub fn flatten(texts: &[String], name: &str) -> Result<Subckt> {
    let mut bodies = Bodies::new();
    for text in texts {
        let mut open: Option<(String, Vec<String>, Vec<String>)> = None;
        for line in logical_lines(text)? {
            let words: Vec<&str> = line.split_whitespace().collect();
            let first = words[0].to_lowercase();
            match (&mut open, first.as_str()) {
                (None, ".subckt") if words.len() > 1 => open = Some((words[1].to_lowercase(), words[2..].iter().map(|w| w.to_string()).collect(), Vec::new())),
                (Some(_), ".subckt") => fail!("a .subckt opens inside another at '{line}'"),
                (Some(_), ".ends") => {
                    let (cell, ports, lines) = open.take().expect("a subcircuit is open");
                    bodies.insert(cell, (ports, lines));
                }
                (Some((_, _, lines)), _) => lines.push(line.clone()),
                (None, _) => {}
            }
        }
        if let Some((cell, _, _)) = open {
            fail!("subcircuit {cell} has no .ends");
        }
    }
    let Some((ports, _)) = bodies.get(&name.to_lowercase()) else {
        fail!("no subcircuit {name}");
    };
    let mut flat = Subckt { name: name.to_string(), ports: ports.clone(), ..Subckt::default() };
    let outer: BTreeMap<String, String> = ports.iter().map(|p| (p.clone(), p.clone())).collect();
    expand(&bodies, &name.to_lowercase(), "", &outer, &mut flat, 0)?;
    Ok(flat)
}

fn expand(bodies: &Bodies, cell: &str, prefix: &str, nets: &BTreeMap<String, String>, flat: &mut Subckt, depth: usize) -> Result<()> {
    if depth > 16 {
        fail!("subcircuit {cell} instantiates itself");
    }
    let (_, lines) = &bodies[cell];
    let net = |n: &str| nets.get(n).cloned().unwrap_or_else(|| format!("{prefix}{n}"));
    for line in lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words[0].to_lowercase();
        let model = words.iter().rev().find(|w| !w.contains('=')).map(|w| w.to_lowercase()).unwrap_or_default();
        if first.starts_with('x') && bodies.contains_key(&model) {
            let (ports, _) = &bodies[&model];
            let connections: Vec<&str> = words[1..].iter().take_while(|w| !w.contains('=')).copied().collect();
            if connections.len() != ports.len() + 1 {
                fail!("instance line '{line}' connects {} nets to the {} ports of {model}", connections.len() - 1, ports.len());
            }
            let inner: BTreeMap<String, String> = ports.iter().zip(&connections).map(|(port, n)| (port.clone(), net(n))).collect();
            expand(bodies, &model, &format!("{prefix}{}.", words[0]), &inner, flat, depth + 1)?;
        } else if first.starts_with('x') {
            let mut t = transistor(&words)?;
            t.name = format!("{prefix}{}", t.name);
            (t.drain, t.gate, t.source, t.bulk) = (net(&t.drain), net(&t.gate), net(&t.source), net(&t.bulk));
            flat.transistors.push(t);
        } else if first.starts_with('c') {
            let mut c = capacitor(&words)?;
            c.name = format!("{prefix}{}", c.name);
            (c.a, c.b) = (net(&c.a), net(&c.b));
            if c.a != c.b {
                flat.capacitors.push(c);
            }
        } else if first.starts_with('r') {
            wire_piece(&words)?;
        } else {
            fail!("unexpected line '{line}' in subcircuit {cell}");
        }
    }
    Ok(())
}

/// Read one flat subcircuit, each node taken as its net. Any element but a transistor, a capacitor or a wire resistor within
/// one net fails, because the hand calculation would miss it.
pub fn parse_subckt(text: &str, name: &str) -> Result<Subckt> {
    let lines = logical_lines(text)?;

    let mut subckt: Option<Subckt> = None;
    for line in &lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words[0].to_lowercase();
        match (&mut subckt, first.as_str()) {
            (None, ".subckt") if words.get(1).is_some_and(|w| w.eq_ignore_ascii_case(name)) => {
                subckt = Some(Subckt { name: words[1].to_string(), ports: words[2..].iter().map(|w| w.to_string()).collect(), ..Subckt::default() });
            }
            (None, _) => {}
            (Some(found), ".ends") => return Ok(found.clone()),
            (Some(found), _) if first.starts_with('x') => found.transistors.push(transistor(&words)?),
            (Some(found), _) if first.starts_with('c') => {
                let capacitor = capacitor(&words)?;
                if capacitor.a != capacitor.b {
                    found.capacitors.push(capacitor);
                }
            }
            (Some(_), _) if first.starts_with('r') => wire_piece(&words)?,
            (Some(_), _) => fail!("unexpected line '{line}' in subcircuit {name}"),
        }
    }
    match subckt {
        Some(_) => fail!("subcircuit {name} has no .ends"),
        None => fail!("no subcircuit {name}"),
    }
}

/// The net that a node belongs to. A resistive extraction splits a net into pieces named `NET__*`.
pub fn net_of(node: &str) -> String {
    match node.split_once("__") {
        Some((net, _)) if !net.is_empty() => net.to_string(),
        _ => node.to_string(),
    }
}

/// A wire resistor between two pieces of one net, which the hand calculations treat as a short. Any other resistor fails.
fn wire_piece(words: &[&str]) -> Result<()> {
    let line = words.join(" ");
    if words.len() != 4 || number(words[3]).is_none() {
        fail!("resistor line '{line}' does not have two nodes and a value");
    }
    if net_of(words[1]) != net_of(words[2]) {
        fail!("resistor line '{line}' joins two nets");
    }
    Ok(())
}

fn transistor(words: &[&str]) -> Result<Transistor> {
    let line = words.join(" ");
    if words.len() < 6 {
        fail!("transistor line '{line}' is too short");
    }
    let model = words[5].to_string();
    if model != "sg13_lv_nmos" && model != "sg13_lv_pmos" {
        fail!("instance line '{line}' is not a kit sg13_lv transistor");
    }
    let mut parameters = BTreeMap::new();
    for word in &words[6..] {
        let Some((key, value)) = word.split_once('=') else {
            fail!("transistor line '{line}' has a parameter '{word}' without a value");
        };
        parameters.insert(key.to_lowercase(), number(value).ok_or_else(|| Error(format!("transistor line '{line}' has a garbled value '{word}'")))?);
    }
    for key in ["w", "l"] {
        if !parameters.contains_key(key) {
            fail!("transistor line '{line}' has no {key}");
        }
    }
    Ok(Transistor {
        name: words[0].to_string(),
        drain: net_of(words[1]),
        gate: net_of(words[2]),
        source: net_of(words[3]),
        bulk: net_of(words[4]),
        model,
        parameters,
    })
}

fn capacitor(words: &[&str]) -> Result<Capacitor> {
    let line = words.join(" ");
    if words.len() != 4 {
        fail!("capacitor line '{line}' does not have two nets and a value");
    }
    let Some(value) = number(words[3]).filter(|v| *v >= 0.0) else {
        fail!("capacitor line '{line}' has a garbled value");
    };
    Ok(Capacitor { name: words[0].to_string(), a: net_of(words[1]), b: net_of(words[2]), value })
}

/// A SPICE number with an optional scale suffix and unit letters.
pub fn number(text: &str) -> Option<f64> {
    let lower = text.to_lowercase();

    // an exponent belongs to the number, the suffix starts at the first other letter
    let split = lower.find(|c: char| c.is_ascii_alphabetic() && c != 'e').unwrap_or(lower.len());
    let (digits, suffix) = lower.split_at(split);
    let value: f64 = digits.parse().ok()?;
    let (scale, rest) = match suffix.strip_prefix("meg") {
        Some(rest) => (1e6, rest),
        None => match suffix.chars().next() {
            None => (1.0, ""),
            Some(letter) => {
                let scale = match letter {
                    'f' => 1e-15,
                    'p' => 1e-12,
                    'n' => 1e-9,
                    'u' => 1e-6,
                    'm' => 1e-3,
                    'k' => 1e3,
                    'g' => 1e9,
                    't' => 1e12,
                    _ => return None,
                };
                (scale, &suffix[1..])
            }
        },
    };
    if !rest.chars().all(|c| c.is_ascii_alphabetic()) {
        return None;
    }
    Some(value * scale).filter(|v| v.is_finite())
}

#[cfg(test)]
mod tests {
    use super::*;

    const PIECES: &str = ".subckt col CLK P VDD VSS
X1 P__t1 CLK__label0xt2 VSS__x VSS sg13_lv_nmos w=0.42u l=0.13u
Rw0 CLK CLK__label0xt2 35.1984
Rw1 P P__t1 12.5
C1 P__t1 VSS 1f
C2 P P__t1 0.5f
.ends
";

    #[test]
    fn pieces_of_a_resistive_extraction_are_read_as_their_nets() {
        let cell = parse_subckt(PIECES, "col").unwrap();
        let t = &cell.transistors[0];
        assert_eq!((t.drain.as_str(), t.gate.as_str(), t.source.as_str()), ("P", "CLK", "VSS"));
        assert_eq!(cell.capacitors.len(), 1, "the capacitor within P is no load");
        assert_eq!((cell.capacitors[0].a.as_str(), cell.capacitors[0].b.as_str()), ("P", "VSS"));
        assert_eq!(net_of("xbit0_x__a_244_1716n0"), "xbit0_x");
        assert_eq!(net_of("xbit0_x"), "xbit0_x");
    }

    #[test]
    fn flattening_reads_pieces_as_their_nets_too() {
        let flat = flatten(&[PIECES.to_string()], "col").unwrap();
        assert_eq!(flat.transistors[0].gate, "CLK");
        assert_eq!(flat.capacitors.len(), 1);
        assert!(flatten(&[PIECES.replace("Rw1 P P__t1 12.5", "Rw1 P CLK 12.5")], "col").is_err());
    }

    #[test]
    fn resistor_between_two_nets_or_garbled_fails() {
        assert!(parse_subckt(&PIECES.replace("Rw1 P P__t1 12.5", "Rw1 P CLK 12.5"), "col").unwrap_err().to_string().contains("joins two nets"));
        assert!(parse_subckt(&PIECES.replace("Rw1 P P__t1 12.5", "Rw1 P P__t1"), "col").is_err());
    }

    fn close(text: &str, value: f64) -> bool {
        number(text).is_some_and(|v| (v - value).abs() <= 1e-12 * value.abs())
    }

    #[test]
    fn numbers_with_suffixes() {
        assert!(close("0.42u", 0.42e-6));
        assert!(close("79.8f", 79.8e-15));
        assert!(close("2.424e-17", 2.424e-17));
        assert!(close("1.2e-6", 1.2e-6));
        assert!(close("3meg", 3e6));
        assert!(close("1.5pF", 1.5e-12));
        assert_eq!(number("0"), Some(0.0));
        assert_eq!(number("abc"), None);
        assert_eq!(number("1.2.3"), None);
        assert_eq!(number("4x"), None);
    }

    #[test]
    fn reads_one_subckt() {
        let text = "* top\n.subckt other A\nR1 A B 1\n.ends\n.subckt cell D Q VDD VSS\nX0 Q D VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n+ ad=79.8f\nCw0 D Q 1.5e-16\n.ends cell\n";
        let cell = parse_subckt(text, "cell").unwrap();
        assert_eq!(cell.ports, ["D", "Q", "VDD", "VSS"]);
        assert_eq!(cell.transistors.len(), 1);
        assert!((cell.transistors[0].parameter("ad").unwrap() - 79.8e-15).abs() < 1e-27);
        assert_eq!(cell.capacitors[0].value, 1.5e-16);
        assert!(parse_subckt(text, "other").is_err());
        assert!(parse_subckt(text, "missing").is_err());
    }
}
