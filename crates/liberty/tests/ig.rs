// ============================================================================
// ig.rs : IG parameter file write and read
// ============================================================================

use serde_json::{json, Value};

use liberty::{
    read_ig_file, write_ig_file, Corner, EngineFit, Failures, Family, Figures, GridFigures, IgArc, IgFile, IgGrid,
    LeftOut, Lognormal, Normal, PlainIg, ShiftedIg, SiUnits,
};

const NAND2:       &str = "sky130_fd_sc_hd__nand2_1";
const NONPOSITIVE: &str = "1 of 50 delays are zero or negative";

/// Stands in for one number of the written text, to be swapped for a token JSON cannot hold.
const MARK: f64 = 4242.4242;

// ----------------------------------------------------------------------------
// Sample file
// ----------------------------------------------------------------------------

fn figures(base: f64) -> Figures {
    Figures {
        average:       base,
        pointwise:     [base * 0.5, base * 0.7, base * 1.1, base * 1.3, base * 0.9],
        pointwise_max: base * 1.3,
        ks:            base * 1.9,
        average_floor: 0.021,
        ks_floor:      0.087,
    }
}

fn fitted<P>(parameters: P, base: f64) -> Family<P> {
    Family::Fitted { parameters, figures: figures(base) }
}

/// 50 samples, all switched, with the 95% interval of 0 failed in 50.
fn engine_fit(engine: &str, mean: f64, base: f64) -> EngineFit {
    EngineFit {
        engine:         engine.to_string(),
        judged_against: "ngspice".to_string(),
        n:              50,
        switched:       50,
        slow:           0,
        failures:       Failures { k: 0, n: 50, low: 0.0, high: 0.0711 },
        shifted_ig:     fitted(
            ShiftedIg { gamma: mean * 0.5, mu: mean * 0.5, lambda: 6.7e-5, normal_limit: false, mean, sd: 1.01e-5 },
            base,
        ),
        plain_ig:       fitted(PlainIg { mu: mean, lambda: 2.1e-4 }, base * 1.2),
        lognormal:      fitted(Lognormal { mu_log: mean.ln(), sigma_log: 0.26 }, base * 1.1),
        normal:         fitted(Normal { mean, sd: 1.01e-5 }, base * 3.5),
    }
}

fn arc(related_pin: &str, when: Option<&str>, edge: &str, nominal_delay: f64) -> IgArc {
    IgArc {
        cell:             NAND2.to_string(),
        related_pin:      related_pin.to_string(),
        output:           "Y".to_string(),
        when:             when.map(str::to_string),
        output_edge:      edge.to_string(),
        input_transition: 5e-6,
        load:             9.1e-15,
        nominal_delay,
        window:           1.6e-3,
        fits:             vec![
            engine_fit("ngspice", nominal_delay * 1.01, 0.019),
            engine_fit("solver", nominal_delay * 1.02, 0.024),
        ],
    }
}

fn grid() -> IgGrid {
    let table = |base: f64| vec![vec![base, base * 1.5, base * 2.5], vec![base * 3.0, base * 4.5, base * 7.0]];
    let full = |base: f64| table(base).into_iter().map(|row| row.into_iter().map(Some).collect()).collect();
    let grid_figures = |base: f64| GridFigures {
        average:       full(base),
        pointwise_max: full(base * 2.0),
        ks:            full(base * 3.0),
    };

    // plain IG and lognormal not fitted at the point of one nonpositive delay
    let mut plain_ig = grid_figures(0.012);
    let mut lognormal = grid_figures(0.011);
    for figures in [&mut plain_ig, &mut lognormal] {
        figures.average[0][2] = None;
        figures.pointwise_max[0][2] = None;
        figures.ks[0][2] = None;
    }

    IgGrid {
        cell:         NAND2.to_string(),
        related_pin:  "A".to_string(),
        output:       "Y".to_string(),
        when:         None,
        output_edge:  "fall".to_string(),
        engine:       "solver".to_string(),
        index_1:      vec![1e-6, 5e-6],
        index_2:      vec![5e-16, 2e-15, 1.1e-14],
        n:            vec![vec![50; 3]; 2],
        slow:         vec![vec![0, 0, 1], vec![0; 3]],
        failed:       vec![vec![0; 3], vec![0, 1, 0]],
        gamma:        table(1.6e-5),
        mu:           table(1.7e-5),
        lambda:       table(6.7e-5),
        normal_limit: vec![vec![false, false, true], vec![false; 3]],
        mean:         table(3.3e-5),
        sd:           table(1.0e-5),
        shifted_ig:   grid_figures(0.010),
        plain_ig,
        lognormal,
        normal:       grid_figures(0.040),
    }
}

/// Three arcs: a shifted IG at its normal limit, plain IG and lognormal not defined
/// for a nonpositive delay, and one failed sample of 50.
fn sample() -> IgFile {
    let mut normal_limit = arc("A", None, "fall", 3.78e-5);
    normal_limit.fits[0].shifted_ig = fitted(
        ShiftedIg { gamma: -3.3e-4, mu: 3.68e-4, lambda: 9.42, normal_limit: true, mean: 3.8e-5, sd: 2.3e-6 },
        0.017,
    );

    let mut nonpositive = arc("A", Some("B"), "rise", 1.7e-4);
    nonpositive.fits[0].plain_ig = Family::NotDefined { reason: NONPOSITIVE.to_string() };
    nonpositive.fits[0].lognormal = Family::NotDefined { reason: NONPOSITIVE.to_string() };

    let mut one_failed = arc("B", None, "rise", 2.1e-4);
    one_failed.fits[0].switched = 49;
    one_failed.fits[0].failures = Failures { k: 1, n: 50, low: 0.000506, high: 0.1065 };

    IgFile {
        units:     SiUnits,
        library:   "cumdelay__tt_025C_0v30".to_string(),
        corner:    Corner { name: "tt_025C_0v30".to_string(), vdd: 0.3, temp: 25.0, process: 1.0 },
        generator: "cumdelay lib".to_string(),
        run:       "test-0001".to_string(),
        engine:    "ngspice".to_string(),
        seeds:     (1..=50).collect(),
        section:   "tt_mm".to_string(),
        arcs:      vec![normal_limit, nonpositive, one_failed],
        grid:      vec![grid()],
        left_out:  vec![
            LeftOut {
                cell:        NAND2.to_string(),
                related_pin: "B".to_string(),
                output:      "Y".to_string(),
                output_edge: "fall".to_string(),
                reason:      "shifted IG average CDF deviation above 0.05".to_string(),
                average:     Some(0.076),
            },
            LeftOut {
                cell:        NAND2.to_string(),
                related_pin: "A".to_string(),
                output:      "Y".to_string(),
                output_edge: "rise".to_string(),
                reason:      "shifted IG not defined".to_string(),
                average:     None,
            },
        ],
    }
}

// ----------------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------------

fn text() -> String {
    write_ig_file(&sample()).expect("IG file writes")
}

fn tree() -> Value {
    serde_json::from_str(&text()).unwrap()
}

fn read_error(text: &str) -> String {
    read_ig_file(text).expect_err("the reader must refuse this file").to_string()
}

fn write_error(file: &IgFile) -> String {
    write_ig_file(file).expect_err("the writer must refuse this file").to_string()
}

/// Refusal on write of the edited sample and on read of the same edit made to its text.
fn refused_both_ways(edit: impl Fn(&mut IgFile)) -> (String, String) {
    let mut file = sample();
    edit(&mut file);
    let written = write_error(&file);
    let text = serde_json::to_string_pretty(&file).unwrap();
    (written, read_error(&text))
}

/// Written text with the value set to MARK by `edit` swapped for `token`, and the
/// line the token lands on.
fn spliced(edit: impl FnOnce(&mut Value), token: &str) -> (String, usize) {
    let mut value = tree();
    edit(&mut value);
    let text = serde_json::to_string_pretty(&value).unwrap();
    let mark = serde_json::to_string(&MARK).unwrap();
    assert_eq!(text.matches(&mark).count(), 1, "the mark is set once");
    let at = text.find(&mark).unwrap();
    let line = text[..at].lines().count();
    (text.replacen(&mark, token, 1), line)
}

fn shifted_mut(family: &mut Family<ShiftedIg>) -> &mut ShiftedIg {
    match family {
        Family::Fitted { parameters, .. } => parameters,
        Family::NotDefined { reason } => panic!("shifted IG not fitted: {reason}"),
    }
}

fn figures_mut<P>(family: &mut Family<P>) -> &mut Figures {
    match family {
        Family::Fitted { figures, .. } => figures,
        Family::NotDefined { reason } => panic!("family not fitted: {reason}"),
    }
}

// ----------------------------------------------------------------------------
// Round trip
// ----------------------------------------------------------------------------

#[test]
fn write_and_read_back_equal() {
    let file = sample();
    let text = write_ig_file(&file).unwrap();
    assert_eq!(read_ig_file(&text).unwrap(), file);
}

#[test]
fn sample_holds_each_kind_of_entry() {
    let value = tree();
    let arcs = &value["arcs"];

    // ngspice first, then the solver
    assert_eq!(arcs[0]["fits"][0]["engine"], "ngspice");
    assert_eq!(arcs[0]["fits"][1]["engine"], "solver");

    assert_eq!(arcs[0]["fits"][0]["shifted_ig"]["fitted"]["parameters"]["normal_limit"], true);
    assert_eq!(arcs[1]["fits"][0]["plain_ig"], json!({ "not_defined": { "reason": NONPOSITIVE } }));
    assert_eq!(arcs[1]["fits"][0]["lognormal"], json!({ "not_defined": { "reason": NONPOSITIVE } }));
    assert_eq!(
        arcs[2]["fits"][0]["failures"],
        json!({ "k": 1, "n": 50, "low": 0.000506, "high": 0.1065 })
    );
    assert_eq!(value["grid"][0]["plain_ig"]["ks"][0][2], Value::Null);
    assert_eq!(value["left_out"][1]["average"], Value::Null);
}

#[test]
fn file_states_si_units() {
    let value = tree();
    assert_eq!(value["units"], json!({ "time": "s", "capacitance": "F" }));
    assert_eq!(value["arcs"][0]["when"], Value::Null);
    assert_eq!(value["arcs"][1]["when"], "B");
    assert!(text().starts_with("{\n  \"units\": {"), "units block first");
}

// ----------------------------------------------------------------------------
// Unknown, missing and garbled
// ----------------------------------------------------------------------------

#[test]
fn unknown_field_is_refused() {
    let mut value = tree();
    value["librarian"] = json!("x");
    assert!(read_error(&value.to_string()).contains("unknown field `librarian`"));

    let mut value = tree();
    value["arcs"][0]["fits"][0]["shifted_ig"]["fitted"]["parameters"]["sigma"] = json!(1.0);
    assert!(read_error(&value.to_string()).contains("unknown field `sigma`"));

    let mut value = tree();
    value["arcs"][2]["fits"][0]["failures"]["share"] = json!(0.02);
    assert!(read_error(&value.to_string()).contains("unknown field `share`"));

    let mut value = tree();
    value["arcs"][1]["fits"][0]["plain_ig"] = json!({ "skipped": { "reason": NONPOSITIVE } });
    assert!(read_error(&value.to_string()).contains("unknown variant `skipped`"));
}

#[test]
fn missing_field_is_refused() {
    let cases: [(&str, fn(&mut Value)); 6] = [
        ("when", |value| {
            value["arcs"][0].as_object_mut().unwrap().remove("when");
        }),
        ("units", |value| {
            value.as_object_mut().unwrap().remove("units");
        }),
        ("ks_floor", |value| {
            value["arcs"][1]["fits"][1]["normal"]["fitted"]["figures"].as_object_mut().unwrap().remove("ks_floor");
        }),
        ("failures", |value| {
            value["arcs"][2]["fits"][0].as_object_mut().unwrap().remove("failures");
        }),
        ("reason", |value| {
            value["arcs"][1]["fits"][0]["lognormal"]["not_defined"].as_object_mut().unwrap().remove("reason");
        }),
        ("average", |value| {
            value["left_out"][1].as_object_mut().unwrap().remove("average");
        }),
    ];
    for (field, remove) in cases {
        let mut value = tree();
        remove(&mut value);
        let error = read_error(&value.to_string());
        assert!(error.contains(&format!("missing field `{field}`")), "{field}: {error}");
    }
}

#[test]
fn garbled_json_is_refused() {
    let whole = text();
    let error = read_error(&whole[..whole.len() / 2]);
    assert!(error.contains("line"), "{error}");

    let error = read_error("");
    assert!(error.starts_with("IG file:"), "{error}");

    let error = read_error("[]");
    assert!(error.contains("expected struct IgFile"), "{error}");
}

// ----------------------------------------------------------------------------
// Units and edges
// ----------------------------------------------------------------------------

#[test]
fn non_si_units_are_refused() {
    let nanoseconds = text().replacen("\"time\": \"s\"", "\"time\": \"ns\"", 1);
    assert!(read_error(&nanoseconds).contains("time in \"ns\""));

    let picofarads = text().replacen("\"capacitance\": \"F\"", "\"capacitance\": \"pF\"", 1);
    assert!(read_error(&picofarads).contains("capacitance in \"pF\""));

    let extra = text().replacen("\"time\": \"s\"", "\"time\": \"s\", \"voltage\": \"V\"", 1);
    assert!(read_error(&extra).contains("unknown field `voltage`"));
}

#[test]
fn output_edge_other_than_rise_or_fall_is_refused() {
    let (written, read) = refused_both_ways(|file| file.left_out[0].output_edge = "both".to_string());
    for error in [&written, &read] {
        assert!(error.contains("left_out[0] output_edge is `both`"), "{error}");
    }

    let (written, read) = refused_both_ways(|file| file.arcs[1].output_edge = "falling".to_string());
    for error in [&written, &read] {
        assert!(error.contains("arcs[1] output_edge is `falling`"), "{error}");
    }

    let (written, read) = refused_both_ways(|file| file.grid[0].output_edge = "Rise".to_string());
    for error in [&written, &read] {
        assert!(error.contains("grid[0] output_edge is `Rise`"), "{error}");
    }
}

// ----------------------------------------------------------------------------
// Numbers that are not finite
// ----------------------------------------------------------------------------

#[test]
fn nan_is_refused_on_write() {
    let mut file = sample();
    shifted_mut(&mut file.arcs[0].fits[0].shifted_ig).lambda = f64::NAN;
    assert!(write_error(&file).contains("arcs[0].fits[0].shifted_ig.lambda is NaN"));

    let mut file = sample();
    figures_mut(&mut file.arcs[0].fits[1].normal).pointwise[4] = f64::INFINITY;
    assert!(write_error(&file).contains("arcs[0].fits[1].normal.figures.pointwise[4] is inf"));

    let mut file = sample();
    figures_mut(&mut file.arcs[1].fits[0].shifted_ig).ks_floor = f64::NEG_INFINITY;
    assert!(write_error(&file).contains("arcs[1].fits[0].shifted_ig.figures.ks_floor is -inf"));

    let mut file = sample();
    file.arcs[2].nominal_delay = f64::NAN;
    assert!(write_error(&file).contains("arcs[2].nominal_delay is NaN"));

    let mut file = sample();
    file.grid[0].lambda[0][2] = f64::NAN;
    assert!(write_error(&file).contains("grid[0].lambda[0][2] is NaN"));

    let mut file = sample();
    file.grid[0].plain_ig.average[1][0] = Some(f64::NAN);
    assert!(write_error(&file).contains("grid[0].plain_ig.average[1][0] is NaN"));

    let mut file = sample();
    file.left_out[0].average = Some(f64::INFINITY);
    assert!(write_error(&file).contains("left_out[0].average is inf"));
}

#[test]
fn nan_is_refused_on_read() {
    let places: [(&str, fn(&mut Value)); 4] = [
        ("fitted parameter", |value| {
            value["arcs"][0]["fits"][0]["shifted_ig"]["fitted"]["parameters"]["lambda"] = json!(MARK);
        }),
        ("figure", |value| {
            value["arcs"][1]["fits"][1]["lognormal"]["fitted"]["figures"]["pointwise"][3] = json!(MARK);
        }),
        ("grid table", |value| {
            value["grid"][0]["gamma"][1][2] = json!(MARK);
        }),
        ("grid figure", |value| {
            value["grid"][0]["normal"]["ks"][0][1] = json!(MARK);
        }),
    ];
    for (place, edit) in places {
        // a null in a grid figure is a point without a fit, so it is read
        let tokens: &[&str] =
            if place == "grid figure" { &["NaN", "Infinity", "1e999"] } else { &["NaN", "Infinity", "1e999", "null"] };
        for token in tokens {
            let (text, line) = spliced(edit, token);
            let error = read_error(&text);
            assert!(error.contains(&format!("line {line}")), "{place}, {token}: {error}");
        }
    }
}

// ----------------------------------------------------------------------------
// Grid tables
// ----------------------------------------------------------------------------

#[test]
fn grid_table_of_the_wrong_shape_is_refused() {
    let short_row: fn(&mut IgGrid) = |grid| {
        grid.mu[1].pop();
    };
    let extra_row: fn(&mut IgGrid) = |grid| grid.slow.push(vec![0; 3]);
    let long_row: fn(&mut IgGrid) = |grid| grid.normal_limit[0].push(false);
    let no_rows: fn(&mut IgGrid) = |grid| grid.failed.clear();
    let short_figures: fn(&mut IgGrid) = |grid| {
        grid.lognormal.pointwise_max[0].pop();
    };
    let cases = [
        ("grid[0].mu is not 2 by 3",                      short_row),
        ("grid[0].slow is not 2 by 3",                    extra_row),
        ("grid[0].normal_limit is not 2 by 3",            long_row),
        ("grid[0].failed is not 2 by 3",                  no_rows),
        ("grid[0].lognormal.pointwise_max is not 2 by 3", short_figures),
    ];
    for (expected, edit) in cases {
        let (written, read) = refused_both_ways(|file| edit(&mut file.grid[0]));
        for error in [&written, &read] {
            assert!(error.contains(expected), "{expected}: {error}");
        }
    }
}

#[test]
fn grid_whose_shifted_ig_average_has_a_none_is_refused() {
    let (written, read) = refused_both_ways(|file| file.grid[0].shifted_ig.average[1][2] = None);
    for error in [&written, &read] {
        assert!(error.contains("grid[0].shifted_ig.average has a point without a figure"), "{error}");
    }
}

#[test]
fn grid_whose_shifted_ig_ks_or_pointwise_max_has_a_none_is_refused() {
    let edits: [(&str, fn(&mut GridFigures)); 2] = [
        ("ks",            |figures| figures.ks[0][0] = None),
        ("pointwise_max", |figures| figures.pointwise_max[1][1] = None),
    ];
    let mut accepted = Vec::new();
    for (table, edit) in edits {
        let mut file = sample();
        edit(&mut file.grid[0].shifted_ig);
        match write_ig_file(&file) {
            Ok(_) => accepted.push(table),
            Err(error) => assert!(error.to_string().contains("grid[0].shifted_ig"), "{table}: {error}"),
        }
    }
    assert!(accepted.is_empty(), "a None in shifted_ig.{accepted:?} written");
}

#[test]
fn grid_with_none_in_another_family_is_accepted() {
    let mut file = sample();
    file.grid[0].normal.average[1][1] = None;
    let text = write_ig_file(&file).unwrap();
    assert_eq!(read_ig_file(&text).unwrap(), file);
}

// ----------------------------------------------------------------------------
// Families and fits
// ----------------------------------------------------------------------------

#[test]
fn not_defined_family_without_a_reason_is_refused() {
    for reason in ["", "   "] {
        let (written, read) = refused_both_ways(|file| {
            file.arcs[1].fits[0].plain_ig = Family::NotDefined { reason: reason.to_string() };
        });
        for error in [&written, &read] {
            assert!(error.contains("arcs[1].fits[0].plain_ig is not defined and gives no reason"), "{error}");
        }
    }

    let (written, read) = refused_both_ways(|file| {
        file.arcs[0].fits[1].normal = Family::NotDefined { reason: String::new() };
    });
    for error in [&written, &read] {
        assert!(error.contains("arcs[0].fits[1].normal is not defined"), "{error}");
    }

    // one character is reason enough
    let mut file = sample();
    file.arcs[1].fits[0].plain_ig = Family::NotDefined { reason: "x".to_string() };
    write_ig_file(&file).unwrap();
}

#[test]
fn arc_with_no_fit_is_refused() {
    let (written, read) = refused_both_ways(|file| file.arcs[2].fits.clear());
    for error in [&written, &read] {
        assert!(error.contains("arcs[2] holds no fit"), "{error}");
    }

    // ngspice alone is enough
    let mut file = sample();
    file.arcs[2].fits.truncate(1);
    write_ig_file(&file).unwrap();
}

// ----------------------------------------------------------------------------
// Failure counts
// ----------------------------------------------------------------------------

#[test]
fn counts_that_do_not_add_up_are_refused() {
    // one over and one under the 50 samples
    for switched in [50, 48] {
        let (written, read) = refused_both_ways(|file| file.arcs[2].fits[0].switched = switched);
        let expected = format!("arcs[2].fits[0] counts {switched} switched, 0 slow and 1 failed of 50 samples");
        for error in [&written, &read] {
            assert!(error.contains(&expected), "{error}");
        }
    }

    let (written, read) = refused_both_ways(|file| file.arcs[2].fits[1].slow = 1);
    for error in [&written, &read] {
        assert!(error.contains("arcs[2].fits[1] counts 50 switched, 1 slow and 0 failed of 50 samples"), "{error}");
    }

    // failures counted out of other than the fit's samples
    let (written, read) = refused_both_ways(|file| file.arcs[2].fits[0].failures.n = 49);
    for error in [&written, &read] {
        assert!(error.contains("arcs[2].fits[0] counts"), "{error}");
    }

    // a slow sample in place of a switched one adds up
    let mut file = sample();
    file.arcs[2].fits[0].switched = 48;
    file.arcs[2].fits[0].slow = 1;
    write_ig_file(&file).unwrap();
}

#[test]
fn more_failed_than_samples_is_refused() {
    let (written, read) = refused_both_ways(|file| {
        let fit = &mut file.arcs[2].fits[0];
        fit.switched = 0;
        fit.failures.k = 51;
    });
    for error in [&written, &read] {
        let expected = "arcs[2].fits[0] counts 0 switched, 0 slow and 51 failed of 50 samples";
        assert!(error.contains(expected), "{error}");
    }

    // every sample failed, the interval reaching 1
    let mut file = sample();
    let fit = &mut file.arcs[2].fits[0];
    fit.switched = 0;
    fit.failures = Failures { k: 50, n: 50, low: 0.9289, high: 1.0 };
    write_ig_file(&file).unwrap();
}

#[test]
fn interval_low_above_high_is_refused() {
    let (written, read) = refused_both_ways(|file| {
        let failures = &mut file.arcs[2].fits[0].failures;
        failures.low = failures.high.next_up();
    });
    for error in [&written, &read] {
        assert!(error.contains("arcs[2].fits[0].failures gives 1 of 50 failed with the interval"), "{error}");
    }

    let mut file = sample();
    file.arcs[2].fits[0].failures.low = 0.1065;
    write_ig_file(&file).unwrap();
}

#[test]
fn interval_outside_zero_to_one_is_refused() {
    let edits: [(&str, fn(&mut Failures)); 4] = [
        ("low below 0",  |failures| failures.low = -1e-12),
        ("high above 1", |failures| failures.high = 1.0f64.next_up()),
        ("high NaN",     |failures| failures.high = f64::NAN),
        ("low -inf",     |failures| failures.low = f64::NEG_INFINITY),
    ];
    for (case, edit) in edits {
        let mut file = sample();
        edit(&mut file.arcs[2].fits[0].failures);
        let error = write_error(&file);
        assert!(error.contains("arcs[2].fits[0].failures gives 1 of 50"), "{case}: {error}");
    }

    // JSON holds no NaN or infinity, so the read side is checked on the finite cases
    for (case, edit) in &edits[..2] {
        let mut file = sample();
        edit(&mut file.arcs[2].fits[0].failures);
        let error = read_error(&serde_json::to_string_pretty(&file).unwrap());
        assert!(error.contains("arcs[2].fits[0].failures gives 1 of 50"), "{case}: {error}");
    }
}

// ----------------------------------------------------------------------------
// Layout
// ----------------------------------------------------------------------------

#[test]
fn grid_rows_are_written_on_one_line_and_read_back() {
    let file = sample();
    let text = write_ig_file(&file).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    let at = lines.iter().position(|line| line.trim_start() == "\"mu\": [").expect("the grid's mu table");
    let row = lines[at + 1].trim();
    assert!(row.starts_with('[') && row.ends_with("],") && row.matches(',').count() == 3, "a row of three on one line: {row}");
    assert!(text.lines().any(|line| line.contains("\"index_1\": [")), "the index on the line of its name");
    assert_eq!(read_ig_file(&text).unwrap(), file);
}
