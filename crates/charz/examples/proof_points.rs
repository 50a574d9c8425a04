// ---------------------------------------------------------------------------
// proof_points.rs : draws the committed solver-proof stimulus points
// ---------------------------------------------------------------------------
//
// cargo run --release -p charz --example proof_points -- tt_025C_0v30 > tests/cases/proof/points_tt_025C_0v30.csv

use serde::Deserialize;
use stats::Rng;

const POINTS:   usize = 30;
const SEED:     u64   = 5;
/// Least share by which a point stays off every axis value and midpoint.
const DISTANCE: f64   = 0.03;

#[derive(Deserialize)]
struct Arc {
    transitions: Vec<f64>,
    loads:       Vec<f64>,
}

#[derive(Deserialize)]
struct CellChar {
    arcs: Vec<Arc>,
}

fn marks(axis: &[f64]) -> Vec<f64> {
    let mut marks = axis.to_vec();
    marks.extend(axis.windows(2).map(|w| 0.5 * (w[0] + w[1])));
    marks
}

fn main() {
    let corner = std::env::args().nth(1).expect("usage: proof_points CORNER");
    let folder = std::path::Path::new("build/char").join(&corner);
    let mut transitions = Vec::new();
    let mut loads = Vec::new();
    let mut files: Vec<_> = std::fs::read_dir(&folder).expect("run cumdelay char first").map(|e| e.unwrap().path()).collect();
    files.sort();
    for path in files {
        let cell: CellChar = serde_json::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap();
        for arc in cell.arcs {
            transitions.extend(marks(&arc.transitions));
            loads.extend(marks(&arc.loads));
        }
    }
    let span = |values: &[f64]| {
        (values.iter().cloned().fold(f64::INFINITY, f64::min), values.iter().cloned().fold(0.0, f64::max))
    };
    let (t_low, t_high) = span(&transitions);
    let (c_low, c_high) = span(&loads);
    let clear = |x: f64, marks: &[f64]| marks.iter().all(|m| (x - m).abs() > DISTANCE * m);
    let draw = |rng: &mut Rng, low: f64, high: f64, marks: &[f64]| loop {
        let x = low * (high / low).powf(rng.uniform());
        let x = format!("{x:.4e}").parse::<f64>().unwrap();
        if clear(x, marks) {
            break x;
        }
    };

    let mut rng = Rng::new(SEED);
    println!("# cumdelay solver-proof stimulus points, corner {corner}, drawn by the charz example");
    println!("# proof_points with seed {SEED}: {POINTS} points log-uniform over the corner's axes, each more");
    println!("# than {}% from every axis value and midpoint of build/char/{corner}. Seconds and farads.", 100.0 * DISTANCE);
    println!("transition,load");
    for _ in 0..POINTS {
        let t = draw(&mut rng, t_low, t_high, &transitions);
        let c = draw(&mut rng, c_low, c_high, &loads);
        println!("{t:e},{c:e}");
    }
}
