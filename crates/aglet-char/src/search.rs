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

/// How far the first bracket reaches past the time at which the window opens at the latch.
pub const PAST_OPENING: f64 = 100e-12;

impl Plan {
    /// The first bracket reaches 100 ps past the opening edge, so data that arrives during a pulse is always simulated.
    pub fn standard() -> Plan {
        Plan { bracket: Bracket { low: -PAST_OPENING, ..Bracket::standard() }, probe: 10e-12, flat: 1e-12 }
    }

    /// The standard plan for a cell whose window opens `opening` after its clock edge, its first bracket reaching 100 ps past that,
    /// rounded out to a whole picosecond.
    pub fn reaching(opening: f64) -> Result<Plan> {
        if !opening.is_finite() || opening < 0.0 {
            fail!("a window that opens {:.1} ps after the clock edge gives no bracket", opening * 1e12);
        }
        let mut plan = Plan::standard();
        let low = -((opening + PAST_OPENING) * 1e12).ceil() * 1e-12;
        plan.bracket.low = plan.bracket.low.min(low);
        Ok(plan)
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

/// D to Q of the two copies at one offset, `None` where Q never flipped, and the time from the clock edge to the opening
/// of the window at the latch, in the same run.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Pair {
    pub at: Option<f64>,
    pub earlier: Option<f64>,
    pub opening: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Found {
    pub d_to_q: f64,
    /// The offset at which the least D to Q was seen.
    pub offset: f64,
    /// The lowest offset simulated, where D came latest.
    pub latest: f64,
    /// The longest time by which D came after the window opened at the latch, over the runs.
    pub after_opening: f64,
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
/// The search fails if no run had D arrive after the window opened at the latch, and if its least value lies next to an
/// offset at which the cell did not capture while D to Q still falls toward it, because then the least is set by the failed
/// capture and not by the cell.
pub fn least_d_to_q(plan: &Plan, mut simulate: impl FnMut(f64) -> Result<Pair>) -> Result<Found> {
    let mut points: Vec<(f64, Option<f64>)> = Vec::new();
    let mut after_opening = f64::NEG_INFINITY;
    let narrowed = narrow(&plan.bracket, |offset| {
        let pair = simulate(offset)?;
        after_opening = after_opening.max(-offset - pair.opening);
        points.push((offset, pair.at));
        points.push((offset + plan.probe, pair.earlier));
        late(offset, pair, plan)
    })?;
    let ps = |t: f64| format!("{:.1} ps", t * 1e12);
    let latest = points.iter().map(|&(offset, _)| offset).fold(f64::INFINITY, f64::min);

    let (bracket, runs) = match narrowed {
        Narrowed::Bracket { low, high, runs } => ((low, high), runs),
        Narrowed::Open { low, high, low_holds, .. } => {
            let reach = format!("{} to {}", ps(low), ps(high));
            if points.iter().all(|(_, value)| value.is_none()) {
                fail!("never brackets, the cell never flips at offsets from {reach}");
            }
            if !low_holds {
                fail!("never brackets, the cell always flips and D to Q does not rise at the lowest offset of {reach}");
            }
            fail!("never brackets, D to Q still falls at the highest offset of {reach}");
        }
    };
    if after_opening <= 0.0 {
        fail!("no run had D arrive after the window opened at the latch, the latest D came {} before it", ps(-after_opening));
    }
    let (d_to_q, offset) = least_of(&points, plan.flat)?;
    Ok(Found { d_to_q, offset, latest, after_opening, bracket, runs })
}

/// The least D to Q over simulated points, each an offset with its D to Q or `None` where the cell did not capture, and
/// its offset. It fails where no point captured, and where the least lies next to an offset without a capture while D to Q
/// still falls toward it by more than `flat`, because then the failed capture sets the least and not the cell.
pub fn least_of(points: &[(f64, Option<f64>)], flat: f64) -> Result<(f64, f64)> {
    let ps = |t: f64| format!("{:.1} ps", t * 1e12);
    let Some((d_to_q, offset)) = points.iter().filter_map(|&(offset, value)| value.map(|v| (v, offset))).min_by(|a, b| a.0.total_cmp(&b.0)) else {
        fail!("the cell captured at no simulated offset");
    };

    // the neighbours of the least, on the later and the earlier side of D
    let later = points.iter().filter(|&&(o, _)| o < offset).max_by(|a, b| a.0.total_cmp(&b.0));
    let earlier = points.iter().filter(|&&(o, _)| o > offset).min_by(|a, b| a.0.total_cmp(&b.0));
    if let Some(&(missed, None)) = later {
        let falling = match earlier {
            Some(&(_, Some(value))) => value - d_to_q > flat,
            _ => true,
        };
        if falling {
            fail!(
                "the least D to Q of {} at offset {} lies next to offset {}, where the cell did not capture, and D to Q still falls toward it",
                ps(d_to_q),
                ps(offset),
                ps(missed)
            );
        }
    }
    Ok((d_to_q, offset))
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
