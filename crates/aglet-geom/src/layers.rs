//! Kit layers by name, read from the kit's KLayout layer properties

use crate::{fail, Error, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// The kit that AGLET draws for.
pub const KIT: &str = "ihp-sg13g2";

/// The kit's folder under PDK_ROOT, which must exist.
pub fn kit_root(kit: &str) -> Result<PathBuf> {
    let Ok(root) = std::env::var("PDK_ROOT") else { fail!("PDK_ROOT is not set, so the kit {kit} can't be found") };
    let path = Path::new(&root).join(kit);
    if !path.is_dir() {
        fail!("kit {kit} is not installed: {} does not exist", path.display());
    }
    Ok(path)
}

/// Layer and purpose names mapped to GDS layer and datatype, as the kit spells them.
#[derive(Debug, Clone, Default)]
pub struct LayerMap {
    by_name: BTreeMap<String, (i16, i16)>,
}

impl LayerMap {
    /// The map of the installed kit, from its `sg13g2.lyp`.
    pub fn kit() -> Result<Self> {
        let path = kit_root(KIT)?.join("libs.tech/klayout/tech/sg13g2.lyp");
        Self::from_lyp(&path)
    }

    pub fn from_lyp(path: &Path) -> Result<Self> {
        let text = std::fs::read_to_string(path).map_err(|e| Error(format!("{}: can't read the layer properties: {e}", path.display())))?;
        Self::parse_lyp(&text).map_err(|e| Error(format!("{}: {e}", path.display())))
    }

    /// Reads each `<name>LAYER.PURPOSE</name>` with its `<source>L/D</source>`.
    pub fn parse_lyp(text: &str) -> Result<Self> {
        let mut by_name = BTreeMap::new();
        let mut name: Option<String> = None;
        for line in text.lines() {
            let line = line.trim();
            if let Some(rest) = line.strip_prefix("<name>") {
                name = rest.strip_suffix("</name>").map(str::to_string);
            } else if let Some(rest) = line.strip_prefix("<source>") {
                let source = rest.strip_suffix("</source>").unwrap_or(rest);
                if let (Some(n), Some((l, d))) = (name.take(), source.split_once('/')) {
                    let d = d.split('@').next().unwrap_or(d);
                    if let (Ok(l), Ok(d)) = (l.trim().parse(), d.trim().parse()) {
                        by_name.insert(n, (l, d));
                    }
                }
            }
        }
        if by_name.is_empty() {
            fail!("no layer with a GDS source was found");
        }
        Ok(LayerMap { by_name })
    }

    /// Whether the kit has a drawing layer of this name (`Metal1`, `pSD`).
    pub fn has_layer(&self, layer: &str) -> bool {
        self.by_name.contains_key(&format!("{layer}.drawing"))
    }

    /// GDS layer and datatype of `layer.purpose`, for example `Metal1.pin`.
    pub fn lookup(&self, layer: &str, purpose: &str) -> Result<(i16, i16)> {
        let key = format!("{layer}.{purpose}");
        self.by_name.get(&key).copied().ok_or_else(|| Error(format!("the kit has no layer {key}")))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SAMPLE: &str = "<properties>\n <name>Activ.drawing</name>\n <source>1/0</source>\n</properties>\n\
        <properties>\n <name>Metal1.pin</name>\n <source>8/2@1</source>\n</properties>\n";

    #[test]
    fn parses_names_and_sources() {
        let map = LayerMap::parse_lyp(SAMPLE).unwrap();
        assert_eq!(map.lookup("Activ", "drawing").unwrap(), (1, 0));
        assert_eq!(map.lookup("Metal1", "pin").unwrap(), (8, 2));
        assert!(map.has_layer("Activ"));
        assert!(!map.has_layer("Metal1"));
        assert!(map.lookup("Metal9", "drawing").is_err());
    }

    #[test]
    fn garbled_map_fails() {
        assert!(LayerMap::parse_lyp("<layer-properties></layer-properties>").is_err());
    }

    #[test]
    fn wrong_kit_fails() {
        let message = kit_root("nokit").unwrap_err().0;
        assert!(message.contains("nokit"), "{message}");
    }

    #[test]
    fn kit_map_matches_known_layers() {
        if std::env::var("PDK_ROOT").is_err() {
            panic!("PDK_ROOT must be set for the layer map test");
        }
        let map = LayerMap::kit().unwrap();
        for (layer, purpose, expected) in [
            ("Activ", "drawing", (1, 0)),
            ("GatPoly", "drawing", (5, 0)),
            ("Cont", "drawing", (6, 0)),
            ("Metal1", "drawing", (8, 0)),
            ("Metal1", "pin", (8, 2)),
            ("Metal1", "text", (8, 25)),
            ("pSD", "drawing", (14, 0)),
            ("Via1", "drawing", (19, 0)),
            ("NWell", "drawing", (31, 0)),
            ("prBoundary", "boundary", (189, 4)),
        ] {
            assert_eq!(map.lookup(layer, purpose).unwrap(), expected, "{layer}.{purpose}");
        }
    }
}
