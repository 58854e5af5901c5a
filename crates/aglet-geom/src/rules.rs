//! The rule table: minimum SG13G2 values that the generators draw with

use crate::grid::{on_area_grid, on_grid, um, Nm};
use crate::layers::{kit_root, LayerMap, KIT};
use crate::{fail, Error, Result};
use serde::Deserialize;
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum RuleKind {
    Width,
    Space,
    Enclosure,
    Extension,
    Overlap,
    Area,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct RuleEntry {
    name: String,
    kind: RuleKind,
    layers: Vec<String>,
    value: f64,
    cite: Option<String>,
    key: Option<String>,
    no_key: Option<String>,
    form: Option<String>,
    note: Option<String>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct RuleFile {
    kit: String,
    rule: Vec<RuleEntry>,
}

/// One checked entry of the table.
#[derive(Debug, Clone, PartialEq)]
pub struct Rule {
    pub name: String,
    pub kind: RuleKind,
    pub layers: Vec<String>,
    /// Micrometres, or square micrometres for an area.
    pub value: f64,
    pub cite: String,
    /// Key in the kit's rule value file, where it has one.
    pub key: Option<String>,
    /// Why there is no key.
    pub no_key: Option<String>,
    /// Which test structure draws it, where the kind and layers leave a choice.
    pub form: Option<String>,
    pub note: Option<String>,
}

impl Rule {
    /// Section number as cited, for example `5.16`.
    pub fn section(&self) -> &str {
        self.cite.split(", ").find_map(|part| part.strip_prefix("section ")).unwrap_or("")
    }
}

#[derive(Debug, Clone)]
pub struct RuleTable {
    pub path: PathBuf,
    pub kit: String,
    pub rules: Vec<Rule>,
}

impl RuleTable {
    /// Read and check a rule table; every fault names the file and the entry.
    pub fn load(path: &Path, layers: &LayerMap) -> Result<Self> {
        let text = std::fs::read_to_string(path).map_err(|e| Error(format!("{}: can't read the rule table: {e}", path.display())))?;
        Self::parse(&text, path, layers)
    }

    pub fn parse(text: &str, path: &Path, layers: &LayerMap) -> Result<Self> {
        let file = path.display();
        let raw: RuleFile = toml::from_str(text).map_err(|e| Error(format!("{file}: not a valid rule table: {}", e.message())))?;
        if raw.kit != KIT {
            fail!("{file}: kit {} is not the kit that AGLET draws for ({KIT})", raw.kit);
        }
        kit_root(&raw.kit).map_err(|e| Error(format!("{file}: {e}")))?;
        let mut seen = BTreeSet::new();
        let mut rules = Vec::new();
        for (index, entry) in raw.rule.into_iter().enumerate() {
            let at = if entry.name.is_empty() { format!("entry {}", index + 1) } else { entry.name.clone() };
            if entry.name.trim().is_empty() {
                fail!("{file}: {at} has no name");
            }
            if !seen.insert(entry.name.clone()) {
                fail!("{file}: {at} is listed twice");
            }
            let Some(cite) = entry.cite.clone().filter(|c| !c.trim().is_empty()) else {
                fail!("{file}: {at} has no citation");
            };
            let expected_tail = format!(", {}", entry.name);
            let well_formed = cite.starts_with("SG13G2 Layout Rules, section ")
                && cite.ends_with(&expected_tail)
                && cite
                    .split(", ")
                    .nth(1)
                    .and_then(|s| s.strip_prefix("section "))
                    .is_some_and(|s| !s.is_empty() && s.split('.').all(|n| !n.is_empty() && n.chars().all(|c| c.is_ascii_digit())));
            if !well_formed {
                fail!("{file}: {at} has the citation '{cite}', not 'SG13G2 Layout Rules, section N.N, {}'", entry.name);
            }
            if entry.layers.is_empty() {
                fail!("{file}: {at} names no layer");
            }
            for layer in &entry.layers {
                if !layers.has_layer(layer) {
                    fail!("{file}: {at} names the layer '{layer}', which the kit does not have");
                }
            }
            let expected_layers = match entry.kind {
                RuleKind::Width | RuleKind::Area => 1..=1,
                RuleKind::Space => 1..=2,
                RuleKind::Enclosure | RuleKind::Extension | RuleKind::Overlap => 2..=3,
            };
            if !expected_layers.contains(&entry.layers.len()) {
                fail!("{file}: {at} is a {:?} rule with {} layers", entry.kind, entry.layers.len());
            }
            if !(entry.value > 0.0) || !entry.value.is_finite() {
                fail!("{file}: {at} has the value {}, which is not a positive length", entry.value);
            }
            if entry.kind == RuleKind::Area {
                if !on_area_grid(entry.value) {
                    fail!("{file}: {at} has the area {} um2, off the 0.000025 um2 area grid", entry.value);
                }
            } else if !on_grid(entry.value) {
                fail!("{file}: {at} has the value {} um, off the 0.005 um grid", entry.value);
            }
            match (&entry.key, &entry.no_key) {
                (Some(key), None) if !key.trim().is_empty() => {}
                (None, Some(reason)) if !reason.trim().is_empty() => {}
                (Some(_), Some(_)) => fail!("{file}: {at} has both a key and a reason for having none"),
                _ => fail!("{file}: {at} has neither a key in the kit's rule value file nor a reason for having none"),
            }
            rules.push(Rule {
                name: entry.name,
                kind: entry.kind,
                layers: entry.layers,
                value: entry.value,
                cite,
                key: entry.key,
                no_key: entry.no_key,
                form: entry.form,
                note: entry.note,
            });
        }
        if rules.is_empty() {
            fail!("{file}: the table holds no rule");
        }
        Ok(RuleTable { path: path.to_path_buf(), kit: raw.kit, rules })
    }

    pub fn get(&self, name: &str) -> Result<&Rule> {
        self.rules.iter().find(|rule| rule.name == name).ok_or_else(|| Error(format!("{}: no rule named {name}", self.path.display())))
    }

    /// A length rule's value in nanometres.
    pub fn nm(&self, name: &str) -> Result<Nm> {
        let rule = self.get(name)?;
        if rule.kind == RuleKind::Area {
            fail!("{}: {name} is an area rule, not a length", self.path.display());
        }
        Ok(um(rule.value))
    }

    /// An area rule's value in square nanometres.
    pub fn nm2(&self, name: &str) -> Result<Nm> {
        let rule = self.get(name)?;
        if rule.kind != RuleKind::Area {
            fail!("{}: {name} is not an area rule", self.path.display());
        }
        Ok((rule.value * 1e6).round() as Nm)
    }
}

/// How one entry compares with the kit's own values.
#[derive(Debug, Clone, PartialEq)]
pub struct KitComparison {
    pub rule: String,
    /// `rule value file` or `DRC rule tables`.
    pub source: &'static str,
    pub kit_value: Option<f64>,
    pub agrees: bool,
    pub message: String,
}

/// The kit's rule value file as key and value.
pub fn kit_rule_values(path: &Path) -> Result<BTreeMap<String, f64>> {
    let text = std::fs::read_to_string(path).map_err(|e| Error(format!("{}: can't read the kit's rule values: {e}", path.display())))?;
    let json: serde_json::Value = serde_json::from_str(&text).map_err(|e| Error(format!("{}: not valid JSON: {e}", path.display())))?;
    let Some(rules) = json.get("drc_rules").and_then(|v| v.as_object()) else {
        fail!("{}: no drc_rules section", path.display());
    };
    Ok(rules.iter().filter_map(|(k, v)| v.as_f64().map(|v| (k.clone(), v))).collect())
}

/// Rule name and value from the rule tables of the kit's DRC documentation (`| NAME | text | value |`).
pub fn kit_doc_values(paths: &[PathBuf]) -> Result<BTreeMap<String, f64>> {
    let mut values = BTreeMap::new();
    for path in paths {
        let text = std::fs::read_to_string(path).map_err(|e| Error(format!("{}: can't read the kit's rule tables: {e}", path.display())))?;
        let mut rows = 0;
        for line in text.lines() {
            let cells: Vec<&str> = line.split('|').map(str::trim).collect();
            if cells.len() < 4 {
                continue;
            }
            let name = cells[1];
            let value = cells[3].split_whitespace().next().unwrap_or("");
            if let Ok(value) = value.parse::<f64>() {
                values.insert(name.to_string(), value);
                rows += 1;
            }
        }
        if rows == 0 {
            fail!("{}: no rule row was found", path.display());
        }
    }
    Ok(values)
}

/// The kit's rule value file and DRC rule tables.
pub fn kit_rule_sources() -> Result<(PathBuf, Vec<PathBuf>)> {
    let drc = kit_root(KIT)?.join("libs.tech/klayout/tech/drc");
    Ok((drc.join("rule_decks/sg13g2_tech_default.json"), vec![drc.join("docs/main_rules.md"), drc.join("docs/extra_rules.md")]))
}

/// Compare every entry with the kit: by its key in the value file, or else with the DRC rule tables.
pub fn compare_with_kit(table: &RuleTable, file_values: &BTreeMap<String, f64>, doc_values: &BTreeMap<String, f64>) -> Vec<KitComparison> {
    table
        .rules
        .iter()
        .map(|rule| {
            let (source, kit_value) = match &rule.key {
                Some(key) => ("rule value file", file_values.get(key).copied()),
                None => ("DRC rule tables", doc_values.get(&rule.name).copied()),
            };
            let lookup = rule.key.clone().unwrap_or_else(|| rule.name.clone());
            match kit_value {
                None => KitComparison {
                    rule: rule.name.clone(),
                    source,
                    kit_value,
                    agrees: false,
                    message: format!("{}: the kit's {source} has no entry {lookup}", rule.name),
                },
                Some(kit) => {
                    let agrees = (kit - rule.value).abs() < 1e-9;
                    KitComparison {
                        rule: rule.name.clone(),
                        source,
                        kit_value,
                        agrees,
                        message: if agrees {
                            format!("{}: {} agrees with {lookup} in the kit's {source}", rule.name, rule.value)
                        } else {
                            format!("{}: {} differs from {kit} at {lookup} in the kit's {source}", rule.name, rule.value)
                        },
                    }
                }
            }
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn layers() -> LayerMap {
        LayerMap::parse_lyp(
            "<name>Metal1.drawing</name>\n<source>8/0</source>\n<name>Cont.drawing</name>\n<source>6/0</source>\n\
             <name>Activ.drawing</name>\n<source>1/0</source>\n",
        )
        .unwrap()
    }

    const GOOD: &str = r#"
kit = "ihp-sg13g2"

[[rule]]
name = "M1.a"
kind = "width"
layers = ["Metal1"]
value = 0.16
cite = "SG13G2 Layout Rules, section 5.16, M1.a"
key = "M1_a"

[[rule]]
name = "M1.d"
kind = "area"
layers = ["Metal1"]
value = 0.09
cite = "SG13G2 Layout Rules, section 5.16, M1.d"
key = "M1_d"

[[rule]]
name = "M1.c1"
kind = "enclosure"
layers = ["Metal1", "Cont"]
value = 0.05
cite = "SG13G2 Layout Rules, section 5.16, M1.c1"
no_key = "checked in the DRC rule tables"
"#;

    fn parse(text: &str) -> Result<RuleTable> {
        RuleTable::parse(text, Path::new("rules/test.toml"), &layers())
    }

    fn message(text: &str) -> String {
        parse(text).unwrap_err().0
    }

    #[test]
    fn good_table_reads() {
        let table = parse(GOOD).unwrap();
        assert_eq!(table.nm("M1.a").unwrap(), 160);
        assert_eq!(table.nm2("M1.d").unwrap(), 90_000);
        assert_eq!(table.get("M1.a").unwrap().section(), "5.16");
        assert!(table.nm("M1.d").is_err());
        assert!(table.nm("M9.z").is_err());
    }

    #[test]
    fn missing_citation_fails() {
        let m = message(&GOOD.replacen("cite = \"SG13G2 Layout Rules, section 5.16, M1.a\"\n", "", 1));
        assert!(m.contains("rules/test.toml") && m.contains("M1.a") && m.contains("citation"), "{m}");
    }

    #[test]
    fn garbled_citation_fails() {
        let m = message(&GOOD.replacen("section 5.16, M1.a", "section five, M1.a", 1));
        assert!(m.contains("M1.a") && m.contains("citation"), "{m}");
        let m = message(&GOOD.replacen("section 5.16, M1.a\"", "section 5.16, M1.b\"", 1));
        assert!(m.contains("M1.a"), "{m}");
    }

    #[test]
    fn off_grid_value_fails() {
        let m = message(&GOOD.replacen("value = 0.16", "value = 0.162", 1));
        assert!(m.contains("M1.a") && m.contains("grid"), "{m}");
        let m = message(&GOOD.replacen("value = 0.09", "value = 0.09001", 1));
        assert!(m.contains("M1.d") && m.contains("area grid"), "{m}");
    }

    #[test]
    fn area_on_area_grid_passes() {
        let table = parse(&GOOD.replacen("value = 0.09", "value = 0.122", 1)).unwrap();
        assert_eq!(table.nm2("M1.d").unwrap(), 122_000);
    }

    #[test]
    fn unknown_layer_fails() {
        let m = message(&GOOD.replacen("layers = [\"Metal1\"]", "layers = [\"Metal9\"]", 1));
        assert!(m.contains("M1.a") && m.contains("Metal9"), "{m}");
    }

    #[test]
    fn duplicate_name_fails() {
        let m = message(&GOOD.replacen("name = \"M1.d\"", "name = \"M1.a\"", 1));
        assert!(m.contains("M1.a") && m.contains("twice"), "{m}");
    }

    #[test]
    fn missing_key_fails() {
        let m = message(&GOOD.replacen("key = \"M1_a\"\n", "", 1));
        assert!(m.contains("M1.a") && m.contains("key"), "{m}");
    }

    #[test]
    fn garbled_toml_fails() {
        let m = message("kit = \"ihp-sg13g2\"\n[[rule]\nname = ");
        assert!(m.contains("rules/test.toml") && m.contains("not a valid rule table"), "{m}");
    }

    #[test]
    fn unknown_field_fails() {
        let m = message(&GOOD.replacen("kind = \"width\"", "kind = \"width\"\nminimum = 1", 1));
        assert!(m.contains("rules/test.toml"), "{m}");
    }

    #[test]
    fn wrong_kit_fails() {
        let m = message(&GOOD.replacen("kit = \"ihp-sg13g2\"", "kit = \"nokit\"", 1));
        assert!(m.contains("nokit") && m.contains("rules/test.toml"), "{m}");
    }

    #[test]
    fn missing_file_fails() {
        let m = RuleTable::load(Path::new("tests/cases/no_such_table.toml"), &layers()).unwrap_err().0;
        assert!(m.contains("no_such_table.toml"), "{m}");
    }

    #[test]
    fn kit_comparison_by_key_and_by_table() {
        let table = parse(GOOD).unwrap();
        let file: BTreeMap<String, f64> = [("M1_a".to_string(), 0.16), ("M1_d".to_string(), 0.1)].into();
        let docs: BTreeMap<String, f64> = [("M1.c1".to_string(), 0.05)].into();
        let result = compare_with_kit(&table, &file, &docs);
        assert!(result[0].agrees);
        assert!(!result[1].agrees, "M1.d differs from the file's 0.1");
        assert!(result[2].agrees && result[2].source == "DRC rule tables");
        let garbled: BTreeMap<String, f64> = [("M1_a_x".to_string(), 0.16)].into();
        assert!(!compare_with_kit(&table, &garbled, &docs)[0].agrees);
        assert!(!compare_with_kit(&table, &file, &BTreeMap::new())[2].agrees);
    }

    #[test]
    fn doc_table_rows_read() {
        let dir = std::env::temp_dir().join(format!("aglet-doc-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let good = dir.join("rules.md");
        std::fs::write(&good, "|Rule |Description |Value |\n|-----|---|---|\n| M1.c1 | Min. endcap | 0.05 |\n").unwrap();
        assert_eq!(kit_doc_values(&[good.clone()]).unwrap()["M1.c1"], 0.05);
        let empty = dir.join("empty.md");
        std::fs::write(&empty, "no table here\n").unwrap();
        assert!(kit_doc_values(&[empty]).is_err());
        assert!(kit_doc_values(&[dir.join("missing.md")]).is_err());
    }
}
