//! Liberty tables

use crate::error::{Error, Result};
use crate::fail;
use std::path::Path;

/// A Liberty group with its simple and complex attributes.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Group {
    pub kind: String,
    pub arguments: Vec<String>,
    pub attributes: Vec<(String, Vec<String>)>,
    pub groups: Vec<Group>,
}

impl Group {
    pub fn attribute(&self, name: &str) -> Option<&[String]> {
        self.attributes.iter().find(|(key, _)| key == name).map(|(_, values)| values.as_slice())
    }

    pub fn children<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |g| g.kind == kind)
    }

    fn named(&self, kind: &str, name: &str) -> Option<&Group> {
        self.groups.iter().find(|g| g.kind == kind && g.arguments.first().map(String::as_str) == Some(name))
    }
}

/// One delay or transition table, index_1 the input slew and index_2 the load, in the library's units.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    /// The index point nearest to a slew and a load, as (slew, load, value). A tie takes the smaller index value.
    pub fn nearest(&self, slew: f64, load: f64) -> (f64, f64, f64) {
        let i = nearest_index(&self.slews, slew);
        let j = nearest_index(&self.loads, load);
        (self.slews[i], self.loads[j], self.values[i][j])
    }
}

pub fn nearest_index(points: &[f64], value: f64) -> usize {
    let mut best = 0;
    for (i, point) in points.iter().enumerate() {
        if (point - value).abs() < (points[best] - value).abs() {
            best = i;
        }
    }
    best
}

/// The CLK to Q tables of a flip-flop: cell_rise, cell_fall, rise_transition, fall_transition.
#[derive(Debug, Clone, PartialEq)]
pub struct ClockArc {
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
}

/// Seconds and farads of one library unit.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Units {
    pub time: f64,
    pub capacitance: f64,
}

pub fn read(path: &Path) -> Result<Group> {
    let text = std::fs::read_to_string(path).map_err(|e| Error(format!("{}: {e}", path.display())))?;
    parse(&text).map_err(|e| Error(format!("{}: {e}", path.display())))
}

pub fn units(library: &Group) -> Result<Units> {
    let time = match library.attribute("time_unit").and_then(|v| v.first()).map(String::as_str) {
        Some("1ns") => 1e-9,
        Some("1ps") => 1e-12,
        other => fail!("unknown time_unit {other:?}"),
    };
    let capacitance = match library.attribute("capacitive_load_unit") {
        Some([scale, unit]) => {
            let scale: f64 = scale.trim().parse().map_err(|_| Error(format!("garbled capacitive_load_unit scale '{scale}'")))?;
            scale
                * match unit.trim().to_lowercase().as_str() {
                    "pf" => 1e-12,
                    "ff" => 1e-15,
                    other => fail!("unknown capacitive_load_unit {other}"),
                }
        }
        _ => fail!("no capacitive_load_unit"),
    };
    Ok(Units { time, capacitance })
}

pub fn clock_arc(library: &Group, cell: &str, output: &str, clock: &str) -> Result<ClockArc> {
    let Some(found) = library.named("cell", cell) else {
        fail!("no cell {cell}");
    };
    let Some(pin) = found.named("pin", output) else {
        fail!("cell {cell} has no pin {output}");
    };
    let mut arcs = pin.children("timing").filter(|t| t.attribute("related_pin").is_some_and(|v| v.first().map(String::as_str) == Some(clock)));
    let Some(arc) = arcs.next() else {
        fail!("pin {output} of {cell} has no timing arc from {clock}");
    };
    if arcs.next().is_some() {
        fail!("pin {output} of {cell} has more than one timing arc from {clock}");
    }
    let table = |kind: &str| -> Result<Table> {
        let Some(group) = arc.children(kind).next() else {
            fail!("the {clock} to {output} arc of {cell} has no {kind}");
        };
        read_table(group).map_err(|e| Error(format!("{kind} of {cell}: {e}")))
    };
    Ok(ClockArc {
        cell_rise: table("cell_rise")?,
        cell_fall: table("cell_fall")?,
        rise_transition: table("rise_transition")?,
        fall_transition: table("fall_transition")?,
    })
}

/// A constraint table by the constrained pin's transition (`data`) and the clock's, in the library's units.
#[derive(Debug, Clone, PartialEq)]
pub struct Constraint {
    pub data: Vec<f64>,
    pub clock: Vec<f64>,
    /// Values by data transition, then clock transition.
    pub values: Vec<Vec<f64>>,
}

impl Constraint {
    /// The index point nearest to a data and a clock transition, as (data, clock, value).
    pub fn nearest(&self, data: f64, clock: f64) -> (f64, f64, f64) {
        let i = nearest_index(&self.data, data);
        let j = nearest_index(&self.clock, clock);
        (self.data[i], self.clock[j], self.values[i][j])
    }
}

/// A setup or hold arc, `rise` for the constrained pin rising and `fall` for it falling.
#[derive(Debug, Clone, PartialEq)]
pub struct ConstraintArc {
    pub rise: Constraint,
    pub fall: Constraint,
}

/// The constraint arc of `kind` (such as `hold_rising`) from `clock` to `pin`. Its templates say which index is which.
pub fn constraint_arc(library: &Group, cell: &str, pin: &str, clock: &str, kind: &str) -> Result<ConstraintArc> {
    let Some(found) = library.named("cell", cell) else {
        fail!("no cell {cell}");
    };
    let Some(input) = found.named("pin", pin) else {
        fail!("cell {cell} has no pin {pin}");
    };
    let mut arcs = input.children("timing").filter(|t| first(t, "related_pin") == Some(clock) && first(t, "timing_type") == Some(kind));
    let Some(arc) = arcs.next() else {
        fail!("pin {pin} of {cell} has no {kind} arc from {clock}");
    };
    if arcs.next().is_some() {
        fail!("pin {pin} of {cell} has more than one {kind} arc from {clock}");
    }
    let table = |side: &str| -> Result<Constraint> {
        let Some(group) = arc.children(side).next() else {
            fail!("the {kind} arc of {cell} has no {side}");
        };
        let Some(template) = group.arguments.first() else {
            fail!("{side} of {cell} names no template");
        };
        let Some(definition) = library.named("lu_table_template", template) else {
            fail!("{side} of {cell} uses template {template}, which the library does not define");
        };
        let table = read_table(group).map_err(|e| Error(format!("{side} of {cell}: {e}")))?;
        match (first(definition, "variable_1"), first(definition, "variable_2")) {
            (Some("constrained_pin_transition"), Some("related_pin_transition")) => {
                Ok(Constraint { data: table.slews, clock: table.loads, values: table.values })
            }
            (Some("related_pin_transition"), Some("constrained_pin_transition")) => {
                let values = (0..table.loads.len()).map(|j| table.values.iter().map(|row| row[j]).collect()).collect();
                Ok(Constraint { data: table.loads, clock: table.slews, values })
            }
            (one, two) => fail!("template {template} has variables {one:?} and {two:?}, not the two pin transitions"),
        }
    };
    Ok(ConstraintArc { rise: table("rise_constraint")?, fall: table("fall_constraint")? })
}

/// The first value of a simple attribute.
fn first<'a>(group: &'a Group, name: &str) -> Option<&'a str> {
    group.attribute(name).and_then(|v| v.first()).map(String::as_str)
}

fn read_table(group: &Group) -> Result<Table> {
    let list = |name: &str| -> Result<Vec<Vec<f64>>> {
        let Some(rows) = group.attribute(name) else {
            fail!("no {name}");
        };
        rows.iter()
            .map(|row| row.split(',').map(|v| v.trim().parse::<f64>().map_err(|_| Error(format!("garbled number '{}' in {name}", v.trim())))).collect())
            .collect()
    };
    let slews = list("index_1")?.concat();
    let loads = list("index_2")?.concat();
    let values = list("values")?;
    if slews.is_empty() || loads.is_empty() {
        fail!("an empty index");
    }
    if values.len() != slews.len() || values.iter().any(|row| row.len() != loads.len()) {
        fail!("values are not {} rows of {}", slews.len(), loads.len());
    }
    Ok(Table { slews, loads, values })
}

/// Parse a whole Liberty file into its top group.
pub fn parse(text: &str) -> Result<Group> {
    let tokens = tokenize(text)?;
    let mut position = 0;
    let mut top = body(&tokens, &mut position)?;
    if position != tokens.len() {
        fail!("a closing brace without its group");
    }
    if top.groups.len() != 1 || !top.attributes.is_empty() || top.groups[0].kind != "library" {
        fail!("the file is not one library group");
    }
    Ok(top.groups.remove(0))
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Symbol(char),
}

fn tokenize(text: &str) -> Result<Vec<Token>> {
    let mut tokens = Vec::new();
    let characters: Vec<char> = text.chars().collect();
    let mut i = 0;
    while i < characters.len() {
        let c = characters[i];
        if c.is_whitespace() || c == '\\' {
            i += 1;
        } else if c == '/' && characters.get(i + 1) == Some(&'*') {
            let Some(end) = (i + 2..characters.len().saturating_sub(1)).find(|&k| characters[k] == '*' && characters[k + 1] == '/') else {
                fail!("a comment is never closed");
            };
            i = end + 2;
        } else if c == '"' {
            let Some(end) = (i + 1..characters.len()).find(|&k| characters[k] == '"') else {
                fail!("a string is never closed");
            };
            tokens.push(Token::Text(characters[i + 1..end].iter().collect()));
            i = end + 1;
        } else if "(){}:;,".contains(c) {
            tokens.push(Token::Symbol(c));
            i += 1;
        } else {
            let start = i;
            while i < characters.len() && !characters[i].is_whitespace() && !"(){}:;,\"\\".contains(characters[i]) {
                i += 1;
            }
            tokens.push(Token::Word(characters[start..i].iter().collect()));
        }
    }
    Ok(tokens)
}

/// The statements of a group up to its closing brace.
fn body(tokens: &[Token], position: &mut usize) -> Result<Group> {
    let mut current = Group::default();
    while *position < tokens.len() {
        if tokens[*position] == Token::Symbol('}') {
            break;
        }
        let Token::Word(name) = &tokens[*position] else {
            fail!("expected a name at token {}, found {:?}", *position, tokens[*position]);
        };
        *position += 1;
        match tokens.get(*position) {
            Some(Token::Symbol(':')) => {
                *position += 1;
                let value = match tokens.get(*position) {
                    Some(Token::Word(v) | Token::Text(v)) => v.clone(),
                    other => fail!("attribute {name} has no value ({other:?})"),
                };
                *position += 1;
                if tokens.get(*position) == Some(&Token::Symbol(';')) {
                    *position += 1;
                }
                current.attributes.push((name.clone(), vec![value]));
            }
            Some(Token::Symbol('(')) => {
                *position += 1;
                let mut arguments = Vec::new();
                loop {
                    match tokens.get(*position) {
                        Some(Token::Symbol(')')) => break,
                        Some(Token::Symbol(',')) => {}
                        Some(Token::Word(v) | Token::Text(v)) => arguments.push(v.clone()),
                        other => fail!("{name} has a garbled argument list ({other:?})"),
                    }
                    *position += 1;
                }
                *position += 1;
                match tokens.get(*position) {
                    Some(Token::Symbol('{')) => {
                        *position += 1;
                        let mut group = body(tokens, position)?;
                        if tokens.get(*position) != Some(&Token::Symbol('}')) {
                            fail!("group {name} is never closed");
                        }
                        *position += 1;
                        group.kind = name.clone();
                        group.arguments = arguments;
                        current.groups.push(group);
                    }
                    Some(Token::Symbol(';')) => {
                        *position += 1;
                        current.attributes.push((name.clone(), arguments));
                    }
                    _ => current.attributes.push((name.clone(), arguments)),
                }
            }
            other => fail!("{name} is followed by {other:?}"),
        }
    }
    Ok(current)
}
