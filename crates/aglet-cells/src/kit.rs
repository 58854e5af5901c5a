//! Rule values and primitives that the generators draw with

use crate::template::Template;
use aglet_geom::{Cell, Nm, Rect, Result, RuleTable};

/// Every rule that a generator reads, by the kit's name, in nanometres.
#[derive(Debug, Clone)]
pub struct Rules {
    pub act_b: Nm,
    pub gat_a: Nm,
    pub gat_b: Nm,
    pub gat_c: Nm,
    pub gat_d: Nm,
    pub cnt_a: Nm,
    pub cnt_b: Nm,
    pub cnt_c: Nm,
    pub cnt_d: Nm,
    pub cnt_e: Nm,
    pub cnt_f: Nm,
    pub m1_a: Nm,
    pub m1_b: Nm,
    pub m1_c1: Nm,
    pub v1_a: Nm,
    pub v1_b: Nm,
    pub v1_c: Nm,
    pub v1_c1: Nm,
    pub m2_a: Nm,
    pub m2_b: Nm,
    pub m2_c: Nm,
    pub m2_c1: Nm,
    pub psd_i: Nm,
    pub psd_j: Nm,
    pub nw_c: Nm,
    pub m1_d: Nm,
    pub m2_d: Nm,
    pub v2_a: Nm,
    pub v2_b: Nm,
    pub v2_c: Nm,
    pub v2_c1: Nm,
    pub m3_a: Nm,
    pub m3_b: Nm,
    pub m3_c: Nm,
    pub m3_c1: Nm,
    pub m3_d: Nm,
    pub v3_a: Nm,
    pub v3_b: Nm,
    pub v3_c1: Nm,
    pub m4_a: Nm,
    pub m4_b: Nm,
    pub m4_c1: Nm,
}

impl Rules {
    pub fn from_table(table: &RuleTable) -> Result<Self> {
        Ok(Rules {
            act_b: table.nm("Act.b")?,
            gat_a: table.nm("Gat.a")?,
            gat_b: table.nm("Gat.b")?,
            gat_c: table.nm("Gat.c")?,
            gat_d: table.nm("Gat.d")?,
            cnt_a: table.nm("Cnt.a")?,
            cnt_b: table.nm("Cnt.b")?,
            cnt_c: table.nm("Cnt.c")?,
            cnt_d: table.nm("Cnt.d")?,
            cnt_e: table.nm("Cnt.e")?,
            cnt_f: table.nm("Cnt.f")?,
            m1_a: table.nm("M1.a")?,
            m1_b: table.nm("M1.b")?,
            m1_c1: table.nm("M1.c1")?,
            v1_a: table.nm("V1.a")?,
            v1_b: table.nm("V1.b")?,
            v1_c: table.nm("V1.c")?,
            v1_c1: table.nm("V1.c1")?,
            m2_a: table.nm("M2.a")?,
            m2_b: table.nm("M2.b")?,
            m2_c: table.nm("M2.c")?,
            m2_c1: table.nm("M2.c1")?,
            psd_i: table.nm("pSD.i")?,
            psd_j: table.nm("pSD.j")?,
            nw_c: table.nm("NW.c")?,
            m1_d: table.nm2("M1.d")?,
            m2_d: table.nm2("M2.d")?,
            v2_a: table.nm("V2.a")?,
            v2_b: table.nm("V2.b")?,
            v2_c: table.nm("V2.c")?,
            v2_c1: table.nm("V2.c1")?,
            m3_a: table.nm("M3.a")?,
            m3_b: table.nm("M3.b")?,
            m3_c: table.nm("M3.c")?,
            m3_c1: table.nm("M3.c1")?,
            m3_d: table.nm2("M3.d")?,
            v3_a: table.nm("V3.a")?,
            v3_b: table.nm("V3.b")?,
            v3_c1: table.nm("V3.c1")?,
            m4_a: table.nm("M4.a")?,
            m4_b: table.nm("M4.b")?,
            m4_c1: table.nm("M4.c1")?,
        })
    }

    /// Contact centre to gate centre where a contact sits between two gates.
    pub fn contact_to_gate(&self) -> Nm {
        self.cnt_a / 2 + self.cnt_f + self.gat_a / 2
    }

    /// Gate centre to gate centre with uncontacted diffusion between.
    pub fn gate_pitch(&self) -> Nm {
        self.gat_a + self.gat_b
    }

    /// Contact centre to the Activ edge beyond it.
    pub fn contact_to_activ_edge(&self) -> Nm {
        self.cnt_a / 2 + self.cnt_c
    }

    /// Contact centre to contact centre across a diffusion break.
    pub fn break_pitch(&self) -> Nm {
        2 * self.contact_to_activ_edge() + self.act_b
    }

    /// Gate centre to the centre of a poly contact beside it, whose pad lines up with the gate's near edge.
    pub fn gate_contact_offset(&self) -> Nm {
        self.cnt_a / 2 + self.cnt_d - self.gat_a / 2
    }

    /// First and last contact centre in a band, Cnt.c inside its edges, on the contact pitch and cut to [low, high],
    /// or None where no contact fits.
    pub fn contact_rows(&self, band: (Nm, Nm), low: Nm, high: Nm) -> Option<(Nm, Nm)> {
        let pitch = self.cnt_a + self.cnt_b;
        let first = (band.0 + self.cnt_c + self.cnt_a / 2).max(low);
        let ceiling = (band.1 - self.cnt_c - self.cnt_a / 2).min(high);
        if first > ceiling {
            return None;
        }
        Some((first, first + (ceiling - first) / pitch * pitch))
    }

    /// Centre of a poly contact row Cnt.e beyond an Activ edge, `side` +1 above a top edge and -1 below a bottom edge.
    pub fn poly_contact_row(&self, activ_edge: Nm, side: Nm) -> Nm {
        activ_edge + side * (self.cnt_e + self.cnt_a / 2)
    }

    /// Centre to centre of two Via1 cuts of different nets. The extraction that signoff runs joined two cuts
    /// that stood exactly V1.b apart although the kit's DRC passed them, so cuts of different nets keep one
    /// grid step more.
    pub fn via1_pitch_between_nets(&self) -> Nm {
        self.v1_a + self.v1_b + aglet_geom::GRID
    }

    /// Half the side of the Metal1 pad that a Via1 needs, with its end caps along one axis.
    pub fn via1_m1_half(&self) -> (Nm, Nm) {
        (self.v1_a / 2 + self.v1_c1, self.v1_a / 2 + self.v1_c)
    }
}

/// A Cont on Activ at (x, y) with its Metal1, end caps above and below.
pub fn diffusion_contact(cell: &mut Cell, r: &Rules, x: Nm, y: Nm) {
    let h = r.cnt_a / 2;
    cell.draw("Cont", Rect::new(x - h, y - h, x + h, y + h));
    cell.draw("Metal1", Rect::new(x - h, y - h - r.m1_c1, x + h, y + h + r.m1_c1));
}

/// A column of contacts on Activ from y0 to y1 (contact centres), at the contact pitch, joined by one Metal1 strip.
pub fn diffusion_contacts(cell: &mut Cell, r: &Rules, x: Nm, y0: Nm, y1: Nm) {
    let pitch = r.cnt_a + r.cnt_b;
    let count = ((y1 - y0) / pitch).max(0) + 1;
    let h = r.cnt_a / 2;
    for i in 0..count {
        let y = y0 + i * pitch;
        cell.draw("Cont", Rect::new(x - h, y - h, x + h, y + h));
    }
    let top = y0 + (count - 1) * pitch;
    cell.draw("Metal1", Rect::new(x - h, y0 - h - r.m1_c1, x + h, top + h + r.m1_c1));
}

/// A Cont on a GatPoly pad at (x, y), with the Metal1 over it running along x (end caps left and right).
pub fn poly_contact(cell: &mut Cell, r: &Rules, x: Nm, y: Nm) {
    let h = r.cnt_a / 2;
    let pad = h + r.cnt_d;
    cell.draw("Cont", Rect::new(x - h, y - h, x + h, y + h));
    cell.draw("GatPoly", Rect::new(x - pad, y - pad, x + pad, y + pad));
    cell.draw("Metal1", Rect::new(x - h - r.m1_c1, y - h, x + h + r.m1_c1, y + h));
}

/// A Via1 at (x, y) with Metal1 end caps along x and Metal2 end caps along y.
pub fn via1(cell: &mut Cell, r: &Rules, x: Nm, y: Nm) {
    via1_oriented(cell, r, x, y, true, false);
}

/// A poly contact whose Metal1 end caps run along y.
pub fn poly_contact_vertical(cell: &mut Cell, r: &Rules, x: Nm, y: Nm) {
    let h = r.cnt_a / 2;
    let pad = h + r.cnt_d;
    cell.draw("Cont", Rect::new(x - h, y - h, x + h, y + h));
    cell.draw("GatPoly", Rect::new(x - pad, y - pad, x + pad, y + pad));
    cell.draw("Metal1", Rect::new(x - h, y - h - r.m1_c1, x + h, y + h + r.m1_c1));
}

/// A Via1 whose Metal1 and Metal2 end caps both run along y.
pub fn via1_vertical(cell: &mut Cell, r: &Rules, x: Nm, y: Nm) {
    via1_oriented(cell, r, x, y, false, false);
}

/// A Via1 with its Metal1 and Metal2 end caps each along x or along y.
pub fn via1_oriented(cell: &mut Cell, r: &Rules, x: Nm, y: Nm, metal1_along_x: bool, metal2_along_x: bool) {
    let h = r.v1_a / 2;
    cell.draw("Via1", Rect::new(x - h, y - h, x + h, y + h));
    let (m1x, m1y) = if metal1_along_x { (r.v1_c1, r.v1_c) } else { (r.v1_c, r.v1_c1) };
    let (m2x, m2y) = if metal2_along_x { (r.m2_c1, r.m2_c) } else { (r.m2_c, r.m2_c1) };
    cell.draw("Metal1", Rect::new(x - h - m1x, y - h - m1y, x + h + m1x, y + h + m1y));
    cell.draw("Metal2", Rect::new(x - h - m2x, y - h - m2y, x + h + m2x, y + h + m2y));
}

/// Length of a Metal1 pad of the given width that meets the Metal1 area rule, on the grid.
pub fn pad_length(r: &Rules, width: Nm) -> Nm {
    aglet_geom::grid::snap_up((r.m1_d + width - 1) / width)
}

/// The poly crossing of a gate pair: a GatPoly bar from the left gate to the right one, from z0 up by a gate length.
/// Returns its top edge.
pub fn gate_pair_crossing(cell: &mut Cell, r: &Rules, left: Nm, right: Nm, z0: Nm) -> Nm {
    let z1 = z0 + r.gat_a;
    cell.draw("GatPoly", Rect::new(left - r.gat_a / 2, z0, right + r.gat_a / 2, z1));
    z1
}

/// The D input: a poly contact at (contact_x, y) with a Metal1 pad to its left that meets the area rule, and a
/// Via1 onto the D spine inside that pad. Refused where the spine's via would not land on the pad.
pub fn d_input(cell: &mut Cell, r: &Rules, t: &Template, contact_x: Nm, y: Nm) -> Result<()> {
    let spine = t.spine("D");
    let half = r.v1_a / 2 + r.v1_c1;
    let right = contact_x + r.cnt_a / 2;
    let left = right - pad_length(r, 2 * half);
    let via_half = r.v1_a / 2 + r.v1_c;
    if spine - via_half < left || spine + via_half > right {
        return Err(aglet_geom::Error(format!("{}: the D spine at {spine} nm is not over the D gate contact's pad from {left} to {right} nm", cell.name)));
    }
    poly_contact_vertical(cell, r, contact_x, y);
    via1_vertical(cell, r, spine, y);
    cell.draw("Metal1", Rect::new(left, y - half, right, y + half));
    Ok(())
}

/// A vertical gate from y0 to y1 at centre x.
pub fn gate(cell: &mut Cell, r: &Rules, x: Nm, y0: Nm, y1: Nm) {
    cell.draw("GatPoly", Rect::new(x - r.gat_a / 2, y0, x - r.gat_a / 2 + r.gat_a, y1));
}

/// A horizontal wire of a layer from x0 to x1, centred on y, of the given width.
pub fn hwire(cell: &mut Cell, layer: &str, x0: Nm, x1: Nm, y: Nm, width: Nm) {
    cell.draw(layer, Rect::new(x0, y - width / 2, x1, y - width / 2 + width));
}

/// A vertical wire of a layer from y0 to y1, centred on x, of the given width.
pub fn vwire(cell: &mut Cell, layer: &str, x: Nm, y0: Nm, y1: Nm, width: Nm) {
    cell.draw(layer, Rect::new(x - width / 2, y0, x - width / 2 + width, y1));
}

/// The committed template and rule table, for tests of the generators.
#[cfg(test)]
pub(crate) fn committed_inputs() -> (crate::template::Template, Rules) {
    let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let table = RuleTable::load(&root.join("rules/sg13g2.toml"), &aglet_geom::LayerMap::kit().unwrap()).unwrap();
    (crate::template::Template::load(&root.join("template/slice.toml")).unwrap(), Rules::from_table(&table).unwrap())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn d_input_lands_on_the_spine_at_both_ends_of_its_pad() {
        let (t, r) = committed_inputs();
        let spine = t.spine("D");
        let via_half = r.v1_a / 2 + r.v1_c;
        let pad = pad_length(&r, 2 * (r.v1_a / 2 + r.v1_c1));
        let nearest = spine + via_half - r.cnt_a / 2;
        let farthest = spine - via_half + pad - r.cnt_a / 2;
        let step = aglet_geom::GRID;
        for (label, contact_x, fits) in [
            ("pad ending at the via", nearest, true),
            ("pad one step short of the via", nearest - step, false),
            ("pad starting at the via", farthest, true),
            ("pad starting one step past the via", farthest + step, false),
        ] {
            let mut cell = Cell::new("probe", 10_000, t.height);
            let result = d_input(&mut cell, &r, &t, contact_x, 1_500);
            assert_eq!(result.is_ok(), fits, "{label}");
            if !fits {
                assert!(result.unwrap_err().to_string().contains("D spine"), "{label}");
                assert!(cell.shapes.is_empty(), "{label}: shapes drawn before the refusal");
            }
        }
    }

    #[test]
    fn contact_rows_fill_a_band_on_the_contact_pitch() {
        let (_, r) = committed_inputs();
        let least = r.cnt_a + 2 * r.cnt_c;
        let pitch = r.cnt_a + r.cnt_b;
        assert_eq!(r.contact_rows((1000, 1000 + least), 0, 5000), Some((1000 + least / 2, 1000 + least / 2)));
        assert_eq!(r.contact_rows((1000, 1000 + least - aglet_geom::GRID), 0, 5000), None);
        assert_eq!(r.contact_rows((1000, 1000 + least + pitch), 0, 5000), Some((1000 + least / 2, 1000 + least / 2 + pitch)));
        assert_eq!(r.contact_rows((1000, 1000 + least + pitch), 0, 1000 + least / 2 + pitch - aglet_geom::GRID), Some((1000 + least / 2, 1000 + least / 2)));
    }
}
