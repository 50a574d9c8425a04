// ---------------------------------------------------------------------------
// profile.rs : time per part of a solver transient
// ---------------------------------------------------------------------------

use std::cell::Cell;
use std::time::Instant;

/// Parts of a transient that the profile times. Spans nest: a lookup holds the filling of
/// its node block, a device's terminals hold its lookup and its junction and overlap
/// curves, an evaluation holds the terminals of every device, and a run holds its operating
/// point, evaluations and linear solves.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Part {
    Fill,
    Lookup,
    Curves,
    Terminals,
    Evaluate,
    Solve,
    Operating,
    Run,
    Sample,
}

pub const PARTS: usize = 9;

/// Counts kept beside the times.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Count {
    /// Table nodes collapsed along the threshold shift
    Collapsed,
    /// Lookups that left the 4 x 4 x 4 node block of the lookup before
    Refilled,
    /// Device evaluations moved along their last Jacobian instead of looked up
    Bypassed,
}

pub const COUNTS: usize = 3;

/// Seconds and calls per part, and the counts, of one thread since its last `take`.
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Profile {
    pub seconds: [f64; PARTS],
    pub calls:   [u64; PARTS],
    pub counts:  [u64; COUNTS],
}

thread_local! {
    static ENABLED: Cell<bool>    = const { Cell::new(false) };
    static SPENT:   Cell<Profile> = const {
        Cell::new(Profile { seconds: [0.0; PARTS], calls: [0; PARTS], counts: [0; COUNTS] })
    };
}

/// Starts or stops timing on this thread; the timers read the clock only while enabled.
pub fn enable(on: bool) {
    ENABLED.with(|e| e.set(on));
}

/// What this thread spent since the last call, cleared.
pub fn take() -> Profile {
    SPENT.with(|s| s.replace(Profile::default()))
}

/// A timer of one part, stopped when dropped.
pub struct Span {
    part:    Part,
    started: Option<Instant>,
}

#[inline]
pub fn span(part: Part) -> Span {
    let started = if ENABLED.with(Cell::get) { Some(Instant::now()) } else { None };
    Span { part, started }
}

impl Drop for Span {
    #[inline]
    fn drop(&mut self) {
        if let Some(started) = self.started {
            let seconds = started.elapsed().as_secs_f64();
            SPENT.with(|s| {
                let mut p = s.get();
                p.seconds[self.part as usize] += seconds;
                p.calls[self.part as usize] += 1;
                s.set(p);
            });
        }
    }
}

/// Adds one to a count while timing is enabled.
#[inline]
pub fn count(which: Count) {
    if ENABLED.with(Cell::get) {
        SPENT.with(|s| {
            let mut p = s.get();
            p.counts[which as usize] += 1;
            s.set(p);
        });
    }
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn spans_and_counts_add_up_only_while_enabled() {
        take();
        drop(span(Part::Lookup));
        count(Count::Bypassed);
        assert_eq!(take(), Profile::default(), "nothing is kept while timing is off");

        enable(true);
        for _ in 0..3 {
            let _outer = span(Part::Evaluate);
            drop(span(Part::Lookup));
        }
        count(Count::Bypassed);
        count(Count::Bypassed);
        enable(false);
        let taken = take();
        assert_eq!(taken.calls[Part::Lookup as usize], 3);
        assert_eq!(taken.calls[Part::Evaluate as usize], 3);
        assert_eq!(taken.calls[Part::Solve as usize], 0);
        assert_eq!(taken.counts[Count::Bypassed as usize], 2);
        assert!(taken.seconds[Part::Evaluate as usize] >= taken.seconds[Part::Lookup as usize]);
        assert_eq!(take(), Profile::default(), "take clears");
    }
}
