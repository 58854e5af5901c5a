//! Database units and the manufacturing grid

/// Length in nanometres, the GDS database unit.
pub type Nm = i64;

/// SG13G2 manufacturing grid.
pub const GRID: Nm = 5;

/// Micrometres to nanometres, rounded to the nearest nanometre.
pub fn um(value: f64) -> Nm {
    (value * 1000.0).round() as Nm
}

pub fn to_um(value: Nm) -> f64 {
    value as f64 / 1000.0
}

/// Whether a length in micrometres lies on the manufacturing grid.
pub fn on_grid(value: f64) -> bool {
    let nm = value * 1000.0;
    (nm - nm.round()).abs() < 1e-6 && (nm.round() as Nm) % GRID == 0
}

/// Whether an area in square micrometres lies on the 0.000025 um2 area grid.
pub fn on_area_grid(value: f64) -> bool {
    let steps = value / 0.000025;
    (steps - steps.round()).abs() < 1e-6
}

/// Round up to the manufacturing grid.
pub fn snap_up(value: Nm) -> Nm {
    (value + GRID - 1).div_euclid(GRID) * GRID
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn grid_values() {
        assert!(on_grid(0.16));
        assert!(on_grid(0.005));
        assert!(!on_grid(0.162));
        assert!(!on_grid(0.0025));
        assert!(on_area_grid(0.122));
        assert!(on_area_grid(0.09));
        assert!(!on_area_grid(0.12201));
        assert_eq!(snap_up(101), 105);
        assert_eq!(snap_up(105), 105);
        assert_eq!(um(0.105), 105);
    }
}
