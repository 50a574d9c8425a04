// ---------------------------------------------------------------------------
// chain.rs : chain netlists, decks and sample outcomes
// ---------------------------------------------------------------------------

mod support;

use charz::chain::{prefix, Chain};
use charz::config::ChainConfig;
use charz::draws::record_draws_of;
use charz::montecarlo::{delvto_vector, Draws, EdgeSample};
use charz::transient::Stimulus;
use std::collections::BTreeMap;

fn configured(name: &str) -> Chain {
    let config = support::config();
    let spec = config.chain.iter().find(|c| c.name == name).unwrap_or_else(|| panic!("no chain {name}"));
    let text = std::fs::read_to_string(config.netlist().unwrap()).unwrap();
    Chain::from_config(&config, spec, &text).unwrap_or_else(|e| panic!("{e}"))
}

fn spec(cell: &str, pin: &str, output: &str, side: &[(&str, bool)]) -> ChainConfig {
    ChainConfig {
        name:   format!("{cell}x3"),
        cell:   cell.to_string(),
        pin:    pin.to_string(),
        output: output.to_string(),
        stages: 3,
        side:   side.iter().map(|(p, v)| (p.to_string(), *v)).collect(),
        loads:  BTreeMap::new(),
    }
}

// ---------------------------------------------------------------------------
// Netlists
// ---------------------------------------------------------------------------

#[test]
fn configured_chains_alternate_or_keep_their_edges() {
    let inverters = configured("inv_2x7");
    assert_eq!(inverters.outputs, ["n1", "n2", "n3", "n4", "n5", "n6", "n7"]);
    assert_eq!(inverters.first_rises, [false, true, false, true, false, true, false]);
    assert_eq!(inverters.placed.len(), 8, "seven stages and one more as the last load");
    assert_eq!(inverters.placed[7].nets, ["n7", "vgnd", "vgnd", "vpwr", "vpwr", "n8"]);

    let ands = configured("and2_4x5");
    assert_eq!(ands.first_rises, [true; 5]);
    assert_eq!(ands.placed[0].nets, ["n0", "vpwr", "vgnd", "vgnd", "vpwr", "vpwr", "n1"], "B is held high");
}

#[test]
fn the_adder_ripples_through_its_carry_with_each_sum_loaded() {
    let adder = configured("fa_2x4");
    assert_eq!(adder.first_rises, [true; 4], "COUT follows CIN with A = 1 and B = 0");
    assert_eq!(adder.placed.len(), 9, "five fa_2 and four inv_2 loads");
    assert_eq!(adder.paths().len(), 5 * 32 + 4 * 4);

    // ports A B CIN VGND VNB VPB VPWR COUT SUM
    assert_eq!(adder.placed[0].nets, ["vpwr", "vgnd", "n0", "vgnd", "vgnd", "vpwr", "vpwr", "n1", "x1_sum"]);
    assert_eq!(adder.placed[4].nets[7], "n5", "the fifth fa_2 is the last load");
    let load = adder.placed.iter().find(|p| p.name == "xl2").expect("the second sum's load");
    assert_eq!(load.nets, ["x2_sum", "vgnd", "vgnd", "vpwr", "vpwr", "xl2_y"]);
    assert!(adder.instance_lines().lines().any(|l| l == "xl4 x4_sum vgnd vgnd vpwr vpwr xl4_y sky130_fd_sc_hd__inv_2"));
    assert!(!adder.placed.iter().any(|p| p.name == "xl5"), "the load stage's sum is left open");
}

#[test]
fn side_levels_that_do_not_sensitise_or_name_no_input_fail() {
    let config = support::config();
    let and2 = support::cell(&config, "and2_4");
    assert!(Chain::build(&spec("and2_4", "A", "X", &[("B", true)]), vec![and2.clone()]).is_ok());
    let error = Chain::build(&spec("and2_4", "A", "X", &[("B", false)]), vec![and2.clone()]).unwrap_err();
    assert!(error.contains("do not sensitise"), "{error}");
    let error = Chain::build(&spec("and2_4", "A", "X", &[]), vec![and2.clone()]).unwrap_err();
    assert!(error.contains("side input B"), "{error}");
    let error = Chain::build(&spec("and2_4", "A", "X", &[("B", true), ("C", true)]), vec![and2.clone()]).unwrap_err();
    assert!(error.contains("C is not a side input"), "{error}");
    assert!(Chain::build(&spec("and2_4", "D", "X", &[("B", true)]), vec![and2.clone()]).is_err());
    let mut loaded = spec("and2_4", "A", "X", &[("B", true)]);
    loaded.loads.insert("Q".to_string(), "inv_2".to_string());
    assert!(Chain::build(&loaded, vec![and2.clone(), support::cell(&config, "inv_2")]).is_err(), "and2_4 has no output Q");

    // one other output loaded at most, so that each load keeps its instance name
    let adder = support::cell(&config, "fa_2");
    let mut twice = spec("fa_2", "CIN", "COUT", &[("A", true), ("B", false)]);
    twice.loads.insert("SUM".to_string(), "inv_2".to_string());
    assert!(Chain::build(&twice, vec![adder.clone(), support::cell(&config, "inv_2")]).is_ok());
    twice.loads.insert("COUT".to_string(), "inv_2".to_string());
    assert!(Chain::build(&twice, vec![adder, support::cell(&config, "inv_2")]).unwrap_err().contains("one other output"));
}

// ---------------------------------------------------------------------------
// Decks and outcomes
// ---------------------------------------------------------------------------

/// Printed output of one batch sample of a two-stage inverter chain: the first output falls
/// on the rising input.
fn printed(chain: &Chain, seed: u64, drop: &str) -> ngspice::Output {
    let mut lines = Vec::new();
    let values = [
        ("v0", 0.2999, 1e-5),
        ("v1", 2e-5, 0.2998),
        ("d1", 8e-6, 60e-6),
        ("s1", 7e-6, 90e-6),
        ("d2", 70e-6, 90e-6),
        ("s2", 90e-6, 8e-6),
        ("y1", 1e-4, 0.2999),
        ("y2", 0.2999, 2e-4),
    ];
    for (name, one, two) in values {
        lines.push(format!("{}_{name} = {one:e}", prefix(seed, 0)));
        lines.push(format!("{}_{name} = {two:e}", prefix(seed, 1)));
    }
    for _ in 0..3 {
        lines.extend(chain.paths().iter().map(|p| format!("{} = 1.0e-02", delvto_vector(p))));
    }
    let text: Vec<String> = lines.into_iter().filter(|l| !l.starts_with(drop)).collect();
    ngspice::parse("chain", &format!("{}\n@END\n", text.join("\n"))).unwrap()
}

fn inverter_pair() -> (Chain, charz::Setup) {
    let config = support::config();
    let chain = Chain::of_cell(&support::cell(&config, "inv_2"), 2).unwrap();
    let setup = support::setup(&config, support::corner_0v30(&config), "chain-decks");
    (chain, setup)
}

#[test]
fn every_stage_output_is_read_as_an_arc_output_is_read() {
    let (chain, setup) = inverter_pair();
    let stimulus = Stimulus::new(&setup, 5e-6, 0.0, 1e-3);
    let samples = chain.read_samples(&setup, &stimulus, "tt_mm", &Draws::Batch(vec![4]), &printed(&chain, 4, "@none")).unwrap();
    assert_eq!(samples.len(), 1);
    let [one, two] = [&samples[0].arcs[0], &samples[0].arcs[1]];
    assert!(matches!(one.fall, EdgeSample::Switched(e) if e.delay == 8e-6), "{one:?}");
    assert!(matches!(one.rise, EdgeSample::Switched(e) if e.delay == 70e-6), "{one:?}");
    assert!(matches!(two.rise, EdgeSample::Switched(e) if e.delay == 60e-6), "{two:?}");
    assert_eq!(two.dc, [1e-5, 0.2998]);
    assert_eq!(samples[0].delvto.len(), 12, "two stages and the load stage");
}

#[test]
fn a_missing_or_garbled_stage_output_fails_by_name() {
    let (chain, setup) = inverter_pair();
    let stimulus = Stimulus::new(&setup, 5e-6, 0.0, 1e-3);
    let draws = Draws::Batch(vec![4]);
    for name in ["s4_o2_y2", "s4_o1_v1"] {
        let error = chain.read_samples(&setup, &stimulus, "tt_mm", &draws, &printed(&chain, 4, name)).unwrap_err();
        assert!(error.contains(name), "{error}");
    }
    let garbled = ngspice::parse("chain", "s4_o1_v0 = garbled\n@END\n");
    assert!(garbled.is_err() || chain.read_samples(&setup, &stimulus, "tt_mm", &draws, &garbled.unwrap()).is_err());

    // a DC level on the wrong side fails the stage on both edges
    let text = printed(&chain, 4, "s4_o2_v1");
    let mut values = text.values.clone();
    values.push(("s4_o2_v1".to_string(), 0.1));
    let wrong = ngspice::Output { values, ..text };
    let samples = chain.read_samples(&setup, &stimulus, "tt_mm", &draws, &wrong).unwrap();
    assert!(matches!(samples[0].arcs[1].rise, EdgeSample::Failed { .. }) && matches!(samples[0].arcs[1].fall, EdgeSample::Failed { .. }));
}

#[test]
fn batch_decks_draw_each_seed_and_print_delvto_after_every_analysis() {
    let (chain, setup) = inverter_pair();
    let stimulus = Stimulus::new(&setup, 5e-6, 0.0, 1e-3);
    let deck = chain.sample_deck(&setup, &stimulus, "tt_mm", &Draws::Batch(vec![3, 9])).unwrap();
    assert!(deck.lines().next().unwrap().starts_with("* cumdelay chain inv_2x2 at tt_025C_0v30, section tt_mm, seeds 3,9"));
    assert_eq!(deck.lines().filter(|l| l.starts_with("setseed ")).count(), 2);
    assert_eq!(deck.lines().filter(|l| *l == "reset").count(), 2);
    assert_eq!(deck.lines().filter(|l| *l == "op").count(), 4);
    assert_eq!(deck.lines().filter(|l| l.starts_with("tran ")).count(), 2);
    assert!(!deck.contains(".option seed"));
    let prints = deck.lines().filter(|l| l.starts_with("print @m.")).count();
    assert_eq!(prints, 2 * 3, "one print line of the six devices after each of three analyses per sample");
    let typical = chain.sample_deck(&setup, &stimulus, "tt", &Draws::Typical).unwrap();
    assert!(!typical.lines().any(|l| l.starts_with("setseed")) && typical.contains("s0_o2_d1"));
    assert!(chain.sample_deck(&setup, &stimulus, "tt_mm", &Draws::Standalone(3)).is_err());
}

#[test]
fn the_draw_record_of_a_chain_holds_the_draws_of_its_sample_deck() {
    let (chain, setup) = inverter_pair();
    let stimulus = Stimulus::new(&setup, 5e-6, 0.0, 0.4e-3);
    let samples = chain.run_deck(&setup, &stimulus, "tt_mm", &Draws::Batch(vec![5, 6])).unwrap();
    let draws = record_draws_of(&setup, &chain.draw_netlist(), &[5, 6]).unwrap();
    for (sample, row) in samples.iter().zip(&draws.draws) {
        let printed: Vec<f64> = draws.instances.iter().map(|i| sample.delvto[i]).collect();
        assert_eq!(&printed, row, "seed {}", sample.seed);
    }
    assert_ne!(draws.draws[0], draws.draws[1], "two seeds draw differently");
}
