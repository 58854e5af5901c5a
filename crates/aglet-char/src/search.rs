//! Bracketed searches over D's timing

use crate::error::{Error, Result};
use crate::fail;

/// Where a search starts, how it widens and when it stops, in seconds.
#[derive(Debug, Clone, PartialEq)]
pub struct Bracket {
    pub low: f64,
    pub high: f64,
    /// Each widening moves the end of the bracket that has not bracketed out by the next entry.
    pub widenings: Vec<f64>,
    pub resolution: f64,
    /// The low end never widens below this point.
    pub floor: f64,
}

impl Bracket {
    pub fn standard() -> Bracket {
        Bracket { low: 0.0, high: 100e-12, widenings: vec![100e-12, 200e-12, 400e-12, 800e-12], resolution: 2e-12, floor: f64::NEG_INFINITY }
    }

    /// The lowest and highest points that the widenings can reach.
    pub fn reach(&self) -> (f64, f64) {
        let total: f64 = self.widenings.iter().sum();
        ((self.low - total).max(self.floor), self.high + total)
    }
}

/// The least D to Q search. Offsets are D's 50% point before the clock's opening edge, negative when D comes after it.
#[derive(Debug, Clone, PartialEq)]
pub struct Plan {
    pub bracket: Bracket,
    /// The second copy of the cell sees D this much earlier.
    pub probe: f64,
    /// A difference of D to Q between the two copies up to this much is flat.
    pub flat: f64,
}

impl Plan {
    /// The first bracket reaches 100 ps past the opening edge, so data that arrives during a pulse is always simulated.
    pub fn standard() -> Plan {
        Plan { bracket: Bracket { low: -100e-12, ..Bracket::standard() }, probe: 10e-12, flat: 1e-12 }
    }
}

/// The end state of a bracket search. `judge` holds at the low end and fails at the high end of a bracket.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Narrowed {
    Bracket {
        low: f64,
        high: f64,
        runs: usize,
    },
    /// The widenings ran out. Each flag tells whether its end behaved.
    Open {
        low: f64,
        high: f64,
        low_holds: bool,
        high_fails: bool,
        runs: usize,
    },
}

/// Simulate both ends, widen on the fixed schedule until the low end holds and the high end fails, then bisect.
pub fn narrow(bracket: &Bracket, mut judge: impl FnMut(f64) -> Result<bool>) -> Result<Narrowed> {
    let mut runs = 0;
    let mut step = |point: f64| -> Result<bool> {
        runs += 1;
        judge(point)
    };

    // both ends of the first bracket
    let mut low = bracket.low;
    let mut high = bracket.high;
    let mut low_holds = step(low)?;
    let mut high_holds = step(high)?;

    // widen on the fixed schedule
    let mut widenings = bracket.widenings.iter();
    while !low_holds || high_holds {
        let next = widenings.next();
        let stuck = !low_holds && low <= bracket.floor;
        let Some(width) = next.filter(|_| !stuck) else {
            return Ok(Narrowed::Open { low, high, low_holds, high_fails: !high_holds, runs });
        };
        if !low_holds {
            let inner = low;
            low = (low - width).max(bracket.floor);
            low_holds = step(low)?;
            if low_holds && !high_holds {
                high = inner;
            }
        }
        if high_holds {
            let inner = high;
            high += width;
            high_holds = step(high)?;
            if !high_holds && low_holds {
                low = low.max(inner);
            }
        }
    }

    // bisect
    while high - low > bracket.resolution {
        let middle = 0.5 * (low + high);
        if step(middle)? {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok(Narrowed::Bracket { low, high, runs })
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
    /// The lowest offset simulated, where D came latest.
    pub latest: f64,
    pub bracket: (f64, f64),
    pub runs: usize,
}

/// D arrives too late at an offset if Q does not flip there, or if D to Q falls by more than the flat limit when D comes earlier.
/// A smaller difference is under the simulator's tolerance, so it is taken as flat and flat is not late.
pub fn late(offset: f64, pair: Pair, plan: &Plan) -> Result<bool> {
    match (pair.at, pair.earlier) {
        (None, _) => Ok(true),
        (Some(at), Some(earlier)) => Ok(at - earlier > plan.flat),
        (Some(_), None) => Err(Error(format!("Q flips with D at {:.1} ps before the clock but not at {:.1} ps", offset * 1e12, (offset + plan.probe) * 1e12))),
    }
}

/// Search the offset for the least D to Q. `simulate` runs both copies at one offset.
pub fn least_d_to_q(plan: &Plan, mut simulate: impl FnMut(f64) -> Result<Pair>) -> Result<Found> {
    let mut best: Option<(f64, f64)> = None;
    let mut latest = f64::INFINITY;
    let narrowed = narrow(&plan.bracket, |offset| {
        let pair = simulate(offset)?;
        latest = latest.min(offset);
        for (value, at) in [(pair.at, offset), (pair.earlier, offset + plan.probe)] {
            if let Some(value) = value {
                if best.is_none_or(|(least, _)| value < least) {
                    best = Some((value, at));
                }
            }
        }
        late(offset, pair, plan)
    })?;

    let (bracket, runs) = match narrowed {
        Narrowed::Bracket { low, high, runs } => ((low, high), runs),
        Narrowed::Open { low, high, low_holds, .. } => {
            let reach = format!("{:.1} to {:.1} ps", low * 1e12, high * 1e12);
            if best.is_none() {
                fail!("never brackets, the cell never flips at offsets from {reach}");
            }
            if !low_holds {
                fail!("never brackets, the cell always flips and D to Q does not rise at the lowest offset of {reach}");
            }
            fail!("never brackets, D to Q still falls at the highest offset of {reach}");
        }
    };
    let Some((d_to_q, offset)) = best else {
        fail!("the cell flipped nowhere inside the bracket");
    };
    Ok(Found { d_to_q, offset, latest, bracket, runs })
}

#[derive(Debug, Clone, PartialEq)]
pub struct Hold {
    /// The passing end of the last bracket, the time from the opening edge to the earliest safe D change.
    pub hold: f64,
    pub bracket: (f64, f64),
    pub runs: usize,
}

/// Search the time of D's change after the opening edge for the boundary of hold. `disturbed` runs one change.
pub fn hold(bracket: &Bracket, mut disturbed: impl FnMut(f64) -> Result<bool>) -> Result<Hold> {
    match narrow(bracket, &mut disturbed)? {
        Narrowed::Bracket { low, high, runs } => Ok(Hold { hold: high, bracket: (low, high), runs }),
        Narrowed::Open { low, high, low_holds, high_fails, .. } => {
            let reach = format!("{:.1} to {:.1} ps", low * 1e12, high * 1e12);
            match (low_holds, high_fails) {
                (true, false) => fail!("never brackets, every D change from {reach} after the clock disturbs the captured value"),
                (false, true) => fail!("never brackets, no D change from {reach} after the clock disturbs the captured value"),
                _ => fail!("never brackets, a D change at {:.1} ps disturbs the captured value and one at {:.1} ps does not", high * 1e12, low * 1e12),
            }
        }
    }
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

    pub fn adjective(self) -> &'static str {
        match self {
            Edge::Rise => "rising",
            Edge::Fall => "falling",
        }
    }
}
