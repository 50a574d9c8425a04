// ---------------------------------------------------------------------------
// range.rs : the low and full sweep ranges and their axes
// ---------------------------------------------------------------------------

use crate::axis::Axis;
use crate::Error;

/// Bias range of a table: low serves supplies up to 0.35 V, full serves 1.8 V.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Range {
    Low,
    Full,
}

/// Highest supply the low range serves.
pub const LOW_RANGE_SUPPLY: f64 = 0.35;

/// Step of the junction sweep from which the junction charges are integrated.
pub const JUNCTION_STEP: f64 = 0.005;

/// Span added at each end of the junction axes for the drop across the internal source
/// and drain resistances, which moves a junction's own voltage off its terminal voltage.
pub const JUNCTION_MARGIN: f64 = 0.25;

impl Range {
    pub fn name(&self) -> &'static str {
        match self {
            Range::Low => "low",
            Range::Full => "full",
        }
    }

    pub fn parse(text: &str) -> Result<Range, Error> {
        match text {
            "low" => Ok(Range::Low),
            "full" => Ok(Range::Full),
            other => Err(Error::Header(format!("unknown range '{other}'"))),
        }
    }

    /// Range whose axes hold every bias of a cell at supply `vdd`.
    pub fn for_supply(vdd: f64) -> Range {
        if vdd <= LOW_RANGE_SUPPLY + 1e-9 {
            Range::Low
        } else {
            Range::Full
        }
    }

    /// Axes in lookup order: vgs, vds, vbs and the delvto shift, in volts.
    pub fn axes(&self) -> [Axis; 4] {
        match self {
            Range::Low => [
                Axis::uniform("vgs", -0.5, 0.02, 51),
                Axis::uniform("vds", 0.0, 0.02, 26),
                Axis::uniform("vbs", -0.5, 0.025, 27),
                Axis::uniform("dvth", -0.35, 0.05, 15),
            ],
            // Steps halved where the first table check missed 1% of current: vds up to
            // 0.15 V, and its first interval twice more, where the transformed current
            // bends within a few thermal voltages in strong inversion (9% at 11.5 mV), and
            // the whole shift axis (up to 2% near its ends).
            Range::Full => [
                Axis::uniform("vgs", -2.3, 0.05, 93),
                Axis::uniform("vds", 0.0, 0.05, 47).halved(0.0, 0.15).halved(0.0, 0.025).halved(0.0, 0.0125),
                Axis::uniform("vbs", -2.3, 0.05, 56),
                Axis::uniform("dvth", -0.3, 0.05, 13),
            ],
        }
    }

    /// Overlap voltage axis (gate to drain or source) covering every vgs and vgs - vds.
    pub fn overlap_axis(&self) -> Axis {
        let [vgs, vds, _, _] = self.axes();
        let low  = vgs.first() - vds.last();
        let count = ((vgs.last() - low) / JUNCTION_STEP).round() as usize + 1;
        Axis::uniform("vov", low, JUNCTION_STEP, count)
    }

    /// Junction voltage axes (bulk to drain or source) covering every vbs - vds of the
    /// axes: the reverse piece ends at 0 V and the forward piece starts there, because
    /// BSIM4's junction capacitance jumps at 0 V.
    pub fn junction_axes(&self) -> [Axis; 2] {
        let [_, vds, vbs, _] = self.axes();
        let low  = vbs.first() - vds.last() - JUNCTION_MARGIN;
        let high = vbs.last() + JUNCTION_MARGIN;
        let reverse = (-low / JUNCTION_STEP).round() as usize + 1;
        let forward = (high / JUNCTION_STEP).round() as usize + 1;
        [Axis::uniform("vj_reverse", low, JUNCTION_STEP, reverse), Axis::uniform("vj_forward", 0.0, JUNCTION_STEP, forward)]
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn axes_hold_the_planned_point_counts() {
        let count = |r: Range| r.axes().iter().map(|a| a.len()).product::<usize>();
        assert_eq!(count(Range::Low), 51 * 26 * 27 * 15);
        assert_eq!(count(Range::Full), 93 * (47 + 5) * 56 * 13);
        let [vgs, vds, vbs, dvth] = Range::Full.axes();
        assert_eq!((vgs.first(), vgs.last()), (-2.3, 2.3));
        assert_eq!((vds.first(), vds.last()), (0.0, 2.3));
        assert_eq!((vbs.first(), vbs.last()), (-2.3, 0.45));
        assert_eq!((dvth.first(), dvth.last()), (-0.3, 0.3));
        let [_, _, vbs, dvth] = Range::Low.axes();
        assert_eq!((vbs.first(), vbs.last()), (-0.5, 0.15));
        assert_eq!((dvth.first(), dvth.last()), (-0.35, 0.35));
    }

    #[test]
    fn junction_axes_span_every_junction_bias() {
        let [reverse, forward] = Range::Low.junction_axes();
        assert_eq!((reverse.first(), reverse.last(), forward.first(), forward.last()), (-1.25, 0.0, 0.0, 0.4));
        let [reverse, forward] = Range::Full.junction_axes();
        assert_eq!((reverse.first(), reverse.last(), forward.first(), forward.last()), (-4.85, 0.0, 0.0, 0.7));
        assert_eq!(reverse.len(), 971);
    }

    #[test]
    fn overlap_axis_spans_every_gate_bias() {
        let axis = Range::Low.overlap_axis();
        assert_eq!((axis.first(), axis.last()), (-1.0, 0.5));
        let axis = Range::Full.overlap_axis();
        assert_eq!((axis.first(), axis.last()), (-4.6, 2.3));
        assert!(axis.values.contains(&0.0));
    }

    #[test]
    fn supply_picks_the_range() {
        assert_eq!(Range::for_supply(0.25), Range::Low);
        assert_eq!(Range::for_supply(0.35), Range::Low);
        assert_eq!(Range::for_supply(1.8), Range::Full);
        assert!(Range::parse("medium").is_err());
    }
}
