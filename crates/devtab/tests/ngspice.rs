// ---------------------------------------------------------------------------
// ngspice.rs : table lookups against second ngspice simulations
// ---------------------------------------------------------------------------

use devtab::{DeviceSize, Range, Store, Table, TableSpec};
use ngspice::Runner;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

const NFET: &str = "sky130_fd_pr__nfet_01v8";
const PFET: &str = "sky130_fd_pr__pfet_01v8_hvt";

fn models() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder");
    let path = Path::new(&root).join("sky130A/libs.tech/combined/sky130.lib.spice");
    assert!(path.is_file(), "{} does not exist", path.display());
    path
}

fn folder() -> PathBuf {
    Path::new(env!("CARGO_TARGET_TMPDIR")).join("devtab-ngspice")
}

fn runner() -> Runner {
    Runner::new(folder().join("run"), folder().join("cache"))
}

/// Low-range table at 25 C, swept once per test process, because two runs of one deck
/// share a run folder.
fn table(model: &str, w: f64) -> &'static Table {
    static NFET_TABLE: OnceLock<Table> = OnceLock::new();
    static PFET_TABLE: OnceLock<Table> = OnceLock::new();
    let cell = if model == NFET { &NFET_TABLE } else { &PFET_TABLE };
    cell.get_or_init(|| sweep(model, w))
}

fn sweep(model: &str, w: f64) -> Table {
    let decks = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../decks");
    let store = Store::new(&models(), &decks, runner(), &folder().join("tables"));
    let spec = TableSpec {
        device:  DeviceSize { model: model.to_string(), w: w * 1e-6, l: 0.15e-6 },
        temp:    25.0,
        section: "tt".to_string(),
        range:   Range::Low,
    };
    store.table(&spec).unwrap().table
}

/// Operating point of one device at terminal voltages (drain, gate, source, bulk) with
/// delvto moved by `shift`; prints what `names` lists.
fn operating_point(model: &str, w: f64, v: [f64; 4], shift: f64, names: &[&str]) -> ngspice::Output {
    let instance = format!("@m.xm.m{model}");
    let prints: Vec<String> = names.iter().map(|n| if n.starts_with("i(") { n.to_string() } else { format!("{instance}[{n}]") }).collect();
    let deck = format!(
        "* devtab second simulation\n\
         .option scale=1e-6 gmin=1e-18 method=gear reltol=1e-3 chgtol=1e-16\n\
         .lib \"{}\" tt\n.temp 25\n\
         vd d 0 {}\nvg g 0 {}\nvs s 0 {}\nvb b 0 {}\n\
         xm d g s b {model} w={w} l=0.15\n\
         .control\nset num_threads=1\n\
         let shift0 = {instance}[delvto]\n\
         alter {instance}[delvto] = shift0 + ({shift})\n\
         op\nprint {}\necho \"@END\"\n.endc\n.end\n",
        models().display(),
        v[0],
        v[1],
        v[2],
        v[3],
        prints.join(" ")
    );
    runner().run("second", &deck).unwrap()
}

fn relative(found: f64, wanted: f64) -> f64 {
    (found - wanted).abs() / wanted.abs()
}

// ---------------------------------------------------------------------------
// Lookups in table orientation
// ---------------------------------------------------------------------------

#[test]
fn current_and_gate_capacitance_off_the_grid_match_ngspice() {
    let nfet = table(NFET, 0.65);
    let (vgs, vds, vbs) = (0.213, 0.157, -0.0713);
    let point = nfet.lookup(vgs, vds, vbs, 0.0).unwrap();
    let op = operating_point(NFET, 0.65, [vds, vgs, 0.0, vbs], 0.0, &["id", "cgg"]);
    let id = op.get(&format!("@m.xm.m{NFET}[id]")).unwrap();
    let cgg = op.get(&format!("@m.xm.m{NFET}[cgg]")).unwrap();
    println!("id {:e} A table, {id:e} A ngspice; cgg {:e} F table, {cgg:e} F ngspice", point.value[0], point.grad[4][0]);
    assert!(relative(point.value[0], id) < 0.01, "channel current off by {}", relative(point.value[0], id));
    assert!(relative(point.grad[4][0], cgg) < 0.01, "gate capacitance off by {}", relative(point.grad[4][0], cgg));
}

#[test]
fn threshold_shift_lookup_matches_ngspice_with_that_delvto() {
    let nfet = table(NFET, 0.65);
    let (vgs, vds, vbs, shift) = (0.187, 0.263, -0.1187, 0.0837);
    let shifted = nfet.lookup(vgs, vds, vbs, shift).unwrap().value[0];
    let nominal = nfet.lookup(vgs, vds, vbs, 0.0).unwrap().value[0];
    let op = operating_point(NFET, 0.65, [vds, vgs, 0.0, vbs], shift, &["id"]);
    let id = op.get(&format!("@m.xm.m{NFET}[id]")).unwrap();
    println!("shift {shift} V: id {shifted:e} A table, {id:e} A ngspice, {nominal:e} A unshifted");
    assert!(relative(shifted, id) < 0.01, "shifted current off by {}", relative(shifted, id));
    assert!(nominal / shifted > 5.0, "the shift barely moved the current");
}

// ---------------------------------------------------------------------------
// Terminal currents against the supplies' currents
// ---------------------------------------------------------------------------

/// Currents into the device at each terminal, from ngspice's source currents.
fn terminal_currents(model: &str, w: f64, v: [f64; 4]) -> [f64; 4] {
    let op = operating_point(model, w, v, 0.0, &["i(vd)", "i(vg)", "i(vs)", "i(vb)"]);
    ["i(vd)", "i(vg)", "i(vs)", "i(vb)"].map(|n| -op.get(n).unwrap())
}

#[test]
fn pfet_terminal_currents_match_ngspice() {
    let pfet = table(PFET, 1.0);
    let v = [0.071, 0.043, 0.3, 0.3];
    let found = pfet.terminals(v, 0.0).unwrap().current;
    let wanted = terminal_currents(PFET, 1.0, v);
    println!("pfet currents into d g s b: table {found:?}, ngspice {wanted:?}");
    assert!(found[0] < 0.0, "a conducting pfet's drain current flows out of the device");
    for k in [0, 2, 3] {
        assert!(relative(found[k], wanted[k]) < 0.01, "terminal {k}: {:e} A against {:e} A", found[k], wanted[k]);
    }
}

#[test]
fn nfet_with_source_above_drain_matches_ngspice() {
    let nfet = table(NFET, 0.65);
    let v = [0.021, 0.27, 0.183, 0.0];
    let found = nfet.terminals(v, 0.0).unwrap().current;
    let wanted = terminal_currents(NFET, 0.65, v);
    println!("exchanged nfet currents into d g s b: table {found:?}, ngspice {wanted:?}");
    assert!(found[0] < 0.0 && found[2] > 0.0, "current flows from source to drain");
    for k in [0, 2, 3] {
        assert!(relative(found[k], wanted[k]) < 0.01, "terminal {k}: {:e} A against {:e} A", found[k], wanted[k]);
    }
}

// ---------------------------------------------------------------------------
// Terminal charges against integrated transient currents
// ---------------------------------------------------------------------------

/// Charge that flowed into `terminal` (0 drain, 1 gate) while it ramped from `from` to `to`
/// over 1 us, the other terminals held at `v`: ngspice's integral of that source's current
/// over the run. The biases keep the channel off, so leakage adds little to it.
fn ramped_charge(model: &str, w: f64, v: [f64; 4], terminal: usize, from: f64, to: f64) -> f64 {
    let instance_sources = ["vd", "vg", "vs", "vb"];
    let mut levels: Vec<String> = v.iter().map(|x| format!("{x}")).collect();
    levels[terminal] = format!("pwl(0 {from} 1u {from} 2u {to} 3u {to})");
    let source = instance_sources[terminal];
    let deck = format!(
        "* devtab ramped terminal charge\n\
         .option scale=1e-6 gmin=1e-18 method=gear reltol=1e-3 chgtol=1e-16\n\
         .lib \"{}\" tt\n.temp 25\n\
         vd d 0 {}\nvg g 0 {}\nvs s 0 {}\nvb b 0 {}\n\
         xm d g s b {model} w={w} l=0.15\n\
         .control\nset num_threads=1\n\
         tran 1n 3u 0 1n\n\
         let flow = -i({source})\n\
         let total = integ(flow)\n\
         let ramp = total[length(total) - 1]\n\
         print ramp\necho \"@END\"\n.endc\n.end\n",
        models().display(),
        levels[0],
        levels[1],
        levels[2],
        levels[3]
    );
    runner().run("ramped", &deck).unwrap().get("ramp").unwrap()
}

fn table_charge(table: &Table, v: [f64; 4], terminal: usize) -> f64 {
    table.terminals(v, 0.0).unwrap().charge[terminal]
}

#[test]
fn gate_charge_with_overlaps_matches_an_ngspice_ramp() {
    let nfet = table(NFET, 0.65);
    let (from, to) = (0.0, 0.3);
    let held = [0.3, 0.0, 0.0, 0.0];
    let flowed = ramped_charge(NFET, 0.65, held, 1, from, to);
    let (mut low, mut high) = (held, held);
    low[1] = from;
    high[1] = to;
    let change = table_charge(nfet, high, 1) - table_charge(nfet, low, 1);
    println!("gate charge over the ramp: table {change:e} C, ngspice {flowed:e} C");
    assert!(relative(change, flowed) < 0.01, "gate charge off by {}", relative(change, flowed));
}

#[test]
fn drain_charge_with_junction_and_overlap_matches_an_ngspice_ramp() {
    let pfet = table(PFET, 1.0);
    let (from, to) = (0.3, 0.0);
    let held = [0.0, 0.3, 0.3, 0.3];
    let flowed = ramped_charge(PFET, 1.0, held, 0, from, to);
    let (mut low, mut high) = (held, held);
    low[0] = from;
    high[0] = to;
    let change = table_charge(pfet, high, 0) - table_charge(pfet, low, 0);
    println!("pfet drain charge over the ramp: table {change:e} C, ngspice {flowed:e} C");
    assert!(relative(change, flowed) < 0.01, "drain charge off by {}", relative(change, flowed));
}

#[test]
fn current_just_above_zero_vds_matches_ngspice() {
    // the Vds = 0 row holds the limit Vt gds; a lookup inside the first interval leans on it
    let nfet = table(NFET, 0.65);
    for (vgs, vds) in [(0.413, 0.0013), (0.137, 0.0031)] {
        let found = nfet.lookup(vgs, vds, 0.0, 0.0).unwrap().value[0];
        let op = operating_point(NFET, 0.65, [vds, vgs, 0.0, 0.0], 0.0, &["id"]);
        let wanted = op.get(&format!("@m.xm.m{NFET}[id]")).unwrap();
        println!("vgs {vgs} V, vds {vds} V: id {found:e} A table, {wanted:e} A ngspice");
        assert!(relative(found, wanted) < 0.01, "current at vds {vds} V off by {}", relative(found, wanted));
    }
}
