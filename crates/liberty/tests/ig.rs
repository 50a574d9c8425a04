// ============================================================================
// ig.rs : IG parameter file write and read
// ============================================================================

use liberty::{read_ig_file, write_ig_file, Corner, Figures, IgArc, IgFile, IgGrid, LeftOut, SiUnits, SolverFit};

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

fn sample() -> IgFile {
    let arc = |related_pin: &str, when: Option<&str>, edge: &str, mu: f64| IgArc {
        cell:             "sky130_fd_sc_hd__nand2_1".to_string(),
        related_pin:      related_pin.to_string(),
        output:           "Y".to_string(),
        when:             when.map(str::to_string),
        output_edge:      edge.to_string(),
        input_transition: 5e-6,
        load:             9.1e-15,
        nominal_delay:    3.78e-5,
        n:                50,
        non_switching:    1,
        window:           1.6e-3,
        offset:           0.0,
        mu,
        lambda:           6.7e-5,
        normal_mean:      mu * 1.01,
        normal_sd:        2.33e-5,
        lognormal_mu:     -10.6,
        lognormal_sigma:  0.61,
        ig:               figures(0.019),
        normal:           figures(0.067),
        lognormal:        figures(0.021),
        solver:           None,
    };
    let mut second = arc("A", Some("B"), "rise", 1.7e-4);
    second.solver = Some(SolverFit {
        n:             50,
        non_switching: 0,
        offset:        0.0,
        mu:            1.72e-4,
        lambda:        6.9e-5,
        ig:            figures(0.024),
        normal:        figures(0.071),
        lognormal:     figures(0.026),
    });
    let table = |base: f64| vec![vec![base, base * 1.5, base * 2.5], vec![base * 3.0, base * 4.5, base * 7.0]];
    let grid = IgGrid {
        cell:          "sky130_fd_sc_hd__nand2_1".to_string(),
        related_pin:   "A".to_string(),
        output:        "Y".to_string(),
        when:          None,
        output_edge:   "fall".to_string(),
        engine:        "solver".to_string(),
        index_1:       vec![1e-6, 5e-6],
        index_2:       vec![5e-16, 2e-15, 1.1e-14],
        n:             vec![vec![50; 3]; 2],
        non_switching: vec![vec![0, 0, 1], vec![0; 3]],
        offset:        vec![vec![0.0; 3]; 2],
        mu:            table(3.3e-5),
        lambda:        table(6.7e-5),
        average:       table(0.01),
        pointwise_max: table(0.02),
        ks:            table(0.03),
    };

    IgFile {
        units:     SiUnits,
        library:   "cumdelay__tt_025C_0v30".to_string(),
        corner:    Corner { name: "tt_025C_0v30".to_string(), vdd: 0.3, temp: 25.0, process: 1.0 },
        generator: "cumdelay lib".to_string(),
        run:       "test-0001".to_string(),
        engine:    "ngspice".to_string(),
        seeds:     (1..=50).collect(),
        section:   "tt_mm".to_string(),
        arcs:      vec![arc("A", None, "fall", 3.3e-5), second],
        grid:      vec![grid],
        left_out:  vec![LeftOut {
            cell:        "sky130_fd_sc_hd__nand2_1".to_string(),
            related_pin: "B".to_string(),
            output:      "Y".to_string(),
            output_edge: "rise".to_string(),
            reason:      "IG average CDF deviation above 0.05".to_string(),
            average:     0.076,
        }],
    }
}

fn text() -> String {
    write_ig_file(&sample()).expect("IG file writes")
}

fn read_error(text: &str) -> String {
    read_ig_file(text).expect_err("the reader must refuse this file").to_string()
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
fn file_states_si_units() {
    let value: serde_json::Value = serde_json::from_str(&text()).unwrap();
    assert_eq!(value["units"], serde_json::json!({ "time": "s", "capacitance": "F" }));
    assert_eq!(value["arcs"][0]["when"], serde_json::Value::Null);
    assert_eq!(value["arcs"][1]["when"], "B");
    assert!(text().starts_with("{\n  \"units\": {"), "units block first");
}

// ----------------------------------------------------------------------------
// Refused files
// ----------------------------------------------------------------------------

#[test]
fn unknown_field_is_refused() {
    let extra = text().replacen("\"library\":", "\"librarian\": \"x\",\n  \"library\":", 1);
    assert!(read_error(&extra).contains("unknown field `librarian`"));

    let extra = text().replacen("\"mu\":", "\"sigma\": 1.0,\n      \"mu\":", 1);
    assert!(read_error(&extra).contains("unknown field `sigma`"));
}

#[test]
fn missing_field_is_refused() {
    let mut value: serde_json::Value = serde_json::from_str(&text()).unwrap();
    value["arcs"][0].as_object_mut().unwrap().remove("when");
    assert!(read_error(&value.to_string()).contains("missing field `when`"));

    let mut value: serde_json::Value = serde_json::from_str(&text()).unwrap();
    value.as_object_mut().unwrap().remove("units");
    assert!(read_error(&value.to_string()).contains("missing field `units`"));

    let mut value: serde_json::Value = serde_json::from_str(&text()).unwrap();
    value["arcs"][1]["ig"].as_object_mut().unwrap().remove("ks_floor");
    assert!(read_error(&value.to_string()).contains("missing field `ks_floor`"));
}

#[test]
fn nan_is_refused_on_write_and_read() {
    let mut file = sample();
    file.arcs[1].lambda = f64::NAN;
    let error = write_ig_file(&file).unwrap_err().to_string();
    assert!(error.contains("arcs[1].lambda is NaN"), "{error}");

    let mut file = sample();
    file.arcs[0].normal.pointwise[4] = f64::INFINITY;
    let error = write_ig_file(&file).unwrap_err().to_string();
    assert!(error.contains("arcs[0].normal.pointwise[4] is inf"), "{error}");

    let nan = text().replacen("\"lambda\": 0.000067", "\"lambda\": NaN", 1);
    assert_ne!(nan, text());
    assert!(read_error(&nan).contains("line"));

    let null = text().replacen("\"lambda\": 0.000067", "\"lambda\": null", 1);
    assert_ne!(null, text());
    assert!(read_error(&null).contains("expected f64"));

    let huge = text().replacen("\"lambda\": 0.000067", "\"lambda\": 1e999", 1);
    assert_ne!(huge, text());
    read_error(&huge);
}

#[test]
fn grid_of_the_wrong_shape_or_with_nan_is_refused() {
    let mut file = sample();
    file.grid[0].mu[1].pop();
    let error = write_ig_file(&file).unwrap_err().to_string();
    assert!(error.contains("grid[0].mu is not 2 by 3"), "{error}");

    let mut file = sample();
    file.grid[0].non_switching.push(vec![0; 3]);
    let error = write_ig_file(&file).unwrap_err().to_string();
    assert!(error.contains("grid[0].non_switching is not 2 by 3"), "{error}");

    let mut file = sample();
    file.grid[0].lambda[0][2] = f64::NAN;
    let error = write_ig_file(&file).unwrap_err().to_string();
    assert!(error.contains("grid[0].lambda[0][2] is NaN"), "{error}");

    let mut file = sample();
    file.arcs[1].solver.as_mut().unwrap().ig.ks = f64::INFINITY;
    let error = write_ig_file(&file).unwrap_err().to_string();
    assert!(error.contains("arcs[1].solver.ig.ks is inf"), "{error}");
}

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
    let mut file = sample();
    file.left_out[0].output_edge = "both".to_string();
    assert!(write_ig_file(&file).is_err());

    let edge = text().replacen("\"output_edge\": \"fall\"", "\"output_edge\": \"falling\"", 1);
    assert!(read_error(&edge).contains("output_edge is `falling`"));
}

#[test]
fn garbled_json_is_refused() {
    let cut = text();
    let error = read_error(&cut[..cut.len() / 2]);
    assert!(error.contains("line"), "{error}");
}
