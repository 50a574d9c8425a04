// ---------------------------------------------------------------------------
// failures.rs : failed measures, garbled decks and cut output
// ---------------------------------------------------------------------------

mod support;

use charz::nominal::nominal_deck;
use charz::transient::{read_measures, Reading, Stimulus};
use ngspice::{parse, Error};

/// inv_2 arc A at 0.3 V: the output falls first, so p0_y1 settles at 0 V and p0_y2 at 0.3 V.
const SETTLED: &str = "\
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
p0_d1               =  5.351573e-05 targ=  7.768240e-05 trig=  2.416667e-05
p0_s1               =  6.953517e-05 targ=  1.169598e-04 trig=  4.742460e-05
p0_d2               =  1.633595e-04 targ=  5.958595e-04 trig=  4.325000e-04
p0_s2               =  2.113492e-04 targ=  7.122489e-04 trig=  5.008997e-04
p0_y1               =  2.702247e-05
p0_y2               =  2.999512e-01
@END
";

const D1_LINE: &str = "p0_d1               =  5.351573e-05 targ=  7.768240e-05 trig=  2.416667e-05\n";

const D1_FAILED: &str = "\
Error: measure  p0_d1  trig(TARG) : out of interval
 meas tran p0_d1 trig v(a) val=1.500000e-1 rise=1 targ v(y) val=1.500000e-1 fall=1 failed!
";

// ---------------------------------------------------------------------------
// Synthetic output
// ---------------------------------------------------------------------------

#[test]
fn failed_delay_measure_fails_the_nominal_reading() {
    let config = support::config();
    let cell   = support::cell(&config, "inv_2");
    let setup  = support::setup(&config, support::corner_0v30(&config), "failures-measure");
    let arc    = &cell.arcs[0];

    let good = parse("settled", SETTLED).unwrap();
    assert!(matches!(read_measures(&setup, arc, &good, "p0").unwrap(), Reading::Done(_)));

    let text   = SETTLED.replace(D1_LINE, D1_FAILED);
    let output = parse("p0-d1-failed", &text).unwrap();
    assert!(output.is_failed("p0_d1"));
    let error = read_measures(&setup, arc, &output, "p0").unwrap_err();
    println!("{error}");
    assert!(error.contains("p0_d1") && error.contains("failed"), "{error}");
}

#[test]
fn settle_limit_is_one_percent_of_the_supply() {
    let config = support::config();
    let cell   = support::cell(&config, "inv_2");
    let setup  = support::setup(&config, support::corner_0v30(&config), "failures-settle");
    let arc    = &cell.arcs[0];
    let read = |from: &str, to: &str| {
        let text = SETTLED.replace(from, to);
        read_measures(&setup, arc, &parse("settle", &text).unwrap(), "p0").unwrap()
    };

    assert!(matches!(read("2.702247e-05", "2.900000e-03"), Reading::Done(_)));
    assert_eq!(read("2.702247e-05", "3.100000e-03"), Reading::Unsettled { edge: 1, level: 3.1e-3 });
    assert!(matches!(read("2.999512e-01", "2.971000e-01"), Reading::Done(_)));
    assert_eq!(read("2.999512e-01", "2.969000e-01"), Reading::Unsettled { edge: 2, level: 0.2969 });
}

#[test]
fn output_without_end_mark_fails() {
    let cut = SETTLED.replace("@END\n", "");
    let error = parse("cut", &cut).unwrap_err();
    println!("{error}");
    assert!(matches!(error, Error::Truncated { .. }), "{error}");

    let half = &SETTLED[..SETTLED.find("p0_y1").unwrap()];
    assert!(matches!(parse("half", half), Err(Error::Truncated { .. })));
}

// ---------------------------------------------------------------------------
// Decks through the runner
// ---------------------------------------------------------------------------

#[test]
fn deck_with_unknown_subcircuit_fails_and_is_not_cached() {
    let config   = support::config();
    let cell     = support::cell(&config, "inv_2");
    let setup    = support::setup(&config, support::corner_0v30(&config), "failures-garbled");
    let stimulus = Stimulus::new(&setup, 5e-6, 2e-15, 100e-6);
    let deck     = nominal_deck(&setup, &cell, &[(&cell.arcs[0], stimulus)]).unwrap();

    let instance = deck.lines().find(|l| l.starts_with("x1 ")).unwrap();
    let garbled  = instance.replace(&cell.full, "nokit_inv");
    assert_ne!(instance, garbled);
    let deck = deck.replace(instance, &garbled);

    let error = setup.runner.run("garbled", &deck).unwrap_err();
    println!("{error}");
    assert!(matches!(error, Error::Simulator { .. }), "{error}");
    assert!(setup.runner.cache.load(&deck).unwrap().is_none());
    assert_eq!(support::files_under(&setup.runner.cache.root), Vec::<std::path::PathBuf>::new());
}

#[test]
fn run_without_end_mark_fails_and_is_not_cached() {
    let config = support::config();
    let setup  = support::setup(&config, support::corner_0v30(&config), "failures-cut");
    let deck = "\
* cumdelay deck that never echoes the end mark
vpwr vpwr 0 0.3
rload vpwr 0 1k
.control
op
print v(vpwr)
.endc
.end
";

    let error = setup.runner.run("no-end", deck).unwrap_err();
    println!("{error}");
    assert!(matches!(error, Error::Truncated { .. }), "{error}");
    assert!(setup.runner.cache.load(deck).unwrap().is_none());
    assert_eq!(support::files_under(&setup.runner.cache.root), Vec::<std::path::PathBuf>::new());
}
