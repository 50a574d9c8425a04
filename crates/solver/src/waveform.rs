// ---------------------------------------------------------------------------
// waveform.rs : ideal source waveforms and their breakpoints
// ---------------------------------------------------------------------------

/// Voltage of an ideal source against time, in ngspice's pulse form.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Waveform {
    Dc(f64),
    /// low until `delay`, a ramp of `rise` to high, high for `width`, a ramp of `fall` back
    Pulse { low: f64, high: f64, delay: f64, rise: f64, fall: f64, width: f64 },
}

impl Waveform {
    pub fn value(&self, t: f64) -> f64 {
        match *self {
            Waveform::Dc(v) => v,
            Waveform::Pulse { low, high, delay, rise, fall, width } => {
                let top = delay + rise;
                let drop = top + width;
                if t <= delay {
                    low
                } else if t < top {
                    low + (high - low) * (t - delay) / rise
                } else if t <= drop {
                    high
                } else if t < drop + fall {
                    high + (low - high) * (t - drop) / fall
                } else {
                    low
                }
            }
        }
    }

    /// Corners of the waveform, where a step must end.
    pub fn breakpoints(&self) -> Vec<f64> {
        match *self {
            Waveform::Dc(_) => Vec::new(),
            Waveform::Pulse { delay, rise, fall, width, .. } => {
                vec![delay, delay + rise, delay + rise + width, delay + rise + width + fall]
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pulse_levels_and_ramps() {
        let w = Waveform::Pulse { low: 0.0, high: 0.3, delay: 1.0, rise: 2.0, fall: 4.0, width: 3.0 };
        assert_eq!(w.value(0.5), 0.0);
        assert!((w.value(2.0) - 0.15).abs() < 1e-15);
        assert_eq!(w.value(4.0), 0.3);
        assert!((w.value(7.0) - 0.225).abs() < 1e-15);
        assert_eq!(w.value(11.0), 0.0);
        assert_eq!(w.breakpoints(), vec![1.0, 3.0, 6.0, 10.0]);
        assert!(Waveform::Dc(0.3).breakpoints().is_empty());
    }
}
