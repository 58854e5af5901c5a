//! Bracketed search for the least D to Q time

use crate::error::{Error, Result};
use crate::fail;

/// Where the search starts, how it widens and when it stops. Offsets are D's 50% point before the clock's, in seconds.
#[derive(Debug, Clone, PartialEq)]
pub struct Plan {
    pub low: f64,
    pub high: f64,
    /// Each widening moves the failing end of the bracket out by the next entry.
    pub widenings: Vec<f64>,
    /// The second copy of the cell sees D this much earlier.
    pub probe: f64,
    pub resolution: f64,
}

impl Plan {
    pub fn standard() -> Plan {
        Plan { low: 0.0, high: 100e-12, widenings: vec![100e-12, 200e-12, 400e-12, 800e-12], probe: 10e-12, resolution: 2e-12 }
    }
}

/// D to Q of the two copies at one offset, `None` where Q never flipped.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Pair {
    pub at: Option<f64>,
    pub earlier: Option<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Found {
    pub d_to_q: f64,
    /// The offset at which the least D to Q was seen.
    pub offset: f64,
    pub bracket: (f64, f64),
    pub runs: usize,
}

/// D arrives too late at an offset if Q does not flip there, or if D to Q still falls when D comes earlier.
fn late(offset: f64, pair: Pair, plan: &Plan) -> Result<bool> {
    match (pair.at, pair.earlier) {
        (None, _) => Ok(true),
        (Some(at), Some(earlier)) => Ok(at > earlier),
        (Some(_), None) => Err(Error(format!(
            "Q flips with D at {:.1} ps before the clock but not at {:.1} ps",
            offset * 1e12,
            (offset + plan.probe) * 1e12
        ))),
    }
}

/// Search the offset for the least D to Q. `simulate` runs both copies at one offset.
pub fn least_d_to_q(plan: &Plan, mut simulate: impl FnMut(f64) -> Result<Pair>) -> Result<Found> {
    let mut runs = 0;
    let mut best: Option<(f64, f64)> = None;
    let mut flipped_anywhere = false;
    let mut step = |offset: f64, runs: &mut usize| -> Result<bool> {
        let pair = simulate(offset)?;
        *runs += 1;
        for (value, at) in [(pair.at, offset), (pair.earlier, offset + plan.probe)] {
            if let Some(value) = value {
                flipped_anywhere = true;
                if best.is_none_or(|(least, _)| value < least) {
                    best = Some((value, at));
                }
            }
        }
        late(offset, pair, plan)
    };

    // both ends of the first bracket
    let mut low = plan.low;
    let mut high = plan.high;
    let mut low_late = step(low, &mut runs)?;
    let mut high_late = step(high, &mut runs)?;

    // widen on the fixed schedule
    let mut widenings = plan.widenings.iter();
    while !low_late || high_late {
        let Some(width) = widenings.next() else {
            let reach = format!("{:.1} to {:.1} ps", low * 1e12, high * 1e12);
            if !flipped_anywhere {
                fail!("never brackets, the cell never flips at offsets from {reach}");
            }
            if !low_late {
                fail!("never brackets, the cell always flips and D to Q still rises at the lowest offset of {reach}");
            }
            fail!("never brackets, D to Q still falls at the highest offset of {reach}");
        };
        if !low_late {
            let early = low;
            low -= width;
            low_late = step(low, &mut runs)?;
            if low_late && !high_late {
                high = early;
            }
        }
        if high_late {
            let was_late = high;
            high += width;
            high_late = step(high, &mut runs)?;
            if !high_late && low_late {
                low = low.max(was_late);
            }
        }
    }

    // bisect
    while high - low > plan.resolution {
        let middle = 0.5 * (low + high);
        if step(middle, &mut runs)? {
            low = middle;
        } else {
            high = middle;
        }
    }

    let Some((d_to_q, offset)) = best else {
        fail!("the cell flipped nowhere inside the bracket");
    };
    Ok(Found { d_to_q, offset, bracket: (low, high), runs })
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

/// The larger of two values, with its edge. Equal values give the rising edge.
pub fn worse<T: Copy>(rise: (f64, T), fall: (f64, T)) -> (Edge, f64, T) {
    if fall.0 > rise.0 {
        (Edge::Fall, fall.0, fall.1)
    } else {
        (Edge::Rise, rise.0, rise.1)
    }
}
