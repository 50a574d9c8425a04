// ---------------------------------------------------------------------------
// check_points.rs : draws the committed device-table check points
// ---------------------------------------------------------------------------
//
// cargo run --release -p devtab --example check_points -- low  > tests/cases/tables/check_low.csv
// cargo run --release -p devtab --example check_points -- full > tests/cases/tables/check_full.csv

use devtab::Range;
use stats::Rng;

const POINTS: usize = 200;
const SEED:   u64   = 4;

/// Whether `v` lies between nodes of the axis's step and of its half step, by a fifth of
/// the half step at least, so it sits off the grid and off a grid refined once.
fn off_grid(v: f64, first: f64, step: f64) -> bool {
    let position = (v - first) / (step / 2.0);
    let fraction = position - position.floor();
    (0.2..=0.8).contains(&fraction)
}

fn main() {
    let name = std::env::args().nth(1).unwrap_or_default();
    let range = match name.as_str() {
        "low" => Range::Low,
        "full" => Range::Full,
        _ => {
            eprintln!("usage: check_points low|full");
            std::process::exit(2);
        }
    };
    let axes = range.axes();
    let mut rng = Rng::new(SEED);

    println!("# cumdelay device table check points, {} range, drawn by the devtab example", range.name());
    println!("# check_points with seed {SEED}: {POINTS} points, uniform over each axis, off the grid");
    println!("# and its half step. Volts, nfet signs, vds >= 0, dvth is the delvto shift.");
    println!("vgs,vds,vbs,dvth");
    for _ in 0..POINTS {
        let mut point = [0.0; 4];
        for (k, axis) in axes.iter().enumerate() {
            let step = axis.values[1] - axis.values[0];
            point[k] = loop {
                let v = axis.first() + rng.uniform() * (axis.last() - axis.first());
                let v = (v * 1e6).round() / 1e6;
                if off_grid(v, axis.first(), step) {
                    break v;
                }
            };
        }
        println!("{},{},{},{}", point[0], point[1], point[2], point[3]);
    }
}
