// ============================================================================
// rng.rs  Deterministic xoshiro256** generator and draws
// ============================================================================

use crate::StatsError;
use std::f64::consts::TAU;

// ---- Generator -------------------------------------------------------------

/// xoshiro256** seeded through splitmix64, with uniform, normal and IG draws.
#[derive(Debug, Clone, PartialEq)]
pub struct Rng {
    state: [u64; 4],
    spare: Option<f64>,
}

/// One splitmix64 step, advancing the counter and returning its mixed value.
fn splitmix64(counter: &mut u64) -> u64 {
    *counter = counter.wrapping_add(0x9e37_79b9_7f4a_7c15);
    let mut z = *counter;
    z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
    z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
    z ^ (z >> 31)
}

impl Rng {
    /// Generator whose state is the first four splitmix64 outputs from `seed`.
    pub fn new(seed: u64) -> Self {
        let mut counter = seed;
        let state = [
            splitmix64(&mut counter),
            splitmix64(&mut counter),
            splitmix64(&mut counter),
            splitmix64(&mut counter),
        ];
        Self { state, spare: None }
    }

    /// Generator with the given xoshiro256** state, which must not be all zero.
    pub fn from_state(state: [u64; 4]) -> Result<Self, StatsError> {
        if state == [0; 4] {
            return Err(StatsError::ZeroGeneratorState);
        }
        Ok(Self { state, spare: None })
    }

    /// Next raw 64-bit output.
    pub fn next_u64(&mut self) -> u64 {
        let s = &mut self.state;
        let result = s[1].wrapping_mul(5).rotate_left(7).wrapping_mul(9);
        let t = s[1] << 17;

        s[2] ^= s[0];
        s[3] ^= s[1];
        s[1] ^= s[2];
        s[0] ^= s[3];
        s[2] ^= t;
        s[3] = s[3].rotate_left(45);

        result
    }

    // ---- Draws -------------------------------------------------------------

    /// Uniform draw on [0, 1) from the top 53 bits.
    pub fn uniform(&mut self) -> f64 {
        (self.next_u64() >> 11) as f64 * (1.0 / (1u64 << 53) as f64)
    }

    /// Standard normal draw by Box-Muller, the second value of a pair kept for the next call.
    pub fn normal(&mut self) -> f64 {
        if let Some(value) = self.spare.take() {
            return value;
        }

        // 1 - u lies in (0, 1], so the log stays finite
        let radius = (-2.0 * libm::log(1.0 - self.uniform())).sqrt();
        let angle = TAU * self.uniform();
        self.spare = Some(radius * libm::sin(angle));
        radius * libm::cos(angle)
    }

    /// IG draw with mean mu and shape lambda (Michael, Schucany and Haas).
    pub fn ig(&mut self, mu: f64, lambda: f64) -> Result<f64, StatsError> {
        if !(mu.is_finite() && mu > 0.0) {
            return Err(StatsError::InvalidParameter { name: "mu", value: mu });
        }
        if !(lambda.is_finite() && lambda > 0.0) {
            return Err(StatsError::InvalidParameter { name: "lambda", value: lambda });
        }

        let nu = self.normal();
        let w = mu * nu * nu / (2.0 * lambda);

        // Smaller root mu (1 + w - sqrt(w^2 + 2w)), written without the
        // cancellation that the textbook form suffers at large w
        let root = mu / (1.0 + w + (w * (w + 2.0)).sqrt());

        if self.uniform() * (mu + root) <= mu {
            Ok(root)
        } else {
            Ok(mu * mu / root)
        }
    }
}
