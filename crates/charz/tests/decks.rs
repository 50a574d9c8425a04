// ---------------------------------------------------------------------------
// decks.rs : every deck template carries signoff's simulator settings
// ---------------------------------------------------------------------------

use std::fs;

const DECKS: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/../../decks");

const TEMPLATES: [&str; 4] = ["nominal.sp", "pincap.sp", "leakage.sp", "montecarlo.sp"];

#[test]
fn templates_set_scale_gmin_and_signoff_options() {
    for name in TEMPLATES {
        let text = fs::read_to_string(format!("{DECKS}/{name}")).unwrap();
        let options: Vec<&str> = text.lines().filter(|l| l.starts_with(".option")).collect();
        let joined = options.join(" ");
        for setting in ["scale=1e-6", "gmin=1e-18", "method=gear", "reltol=1e-3", "chgtol=1e-16"] {
            assert!(joined.contains(setting), "{name} lacks {setting}");
        }
        assert!(text.contains(".lib \"{{models}}\" {{section}}"), "{name} does not load the kit through .lib");
        assert!(text.contains("set num_threads=1"), "{name} does not hold ngspice to one thread");
        assert!(text.contains("echo \"@END\""), "{name} does not end with the end mark");
        assert!(!text.contains("reset") && !text.contains("alterparam"), "{name} re-parses the netlist");
    }
}

#[test]
fn sample_template_places_the_seed_option_in_the_netlist() {
    // a standalone sample fills this line with `.option seed=N`; a batch fills it with a comment
    // and draws each sample by setseed and reset in the control block
    let text = fs::read_to_string(format!("{DECKS}/montecarlo.sp")).unwrap();
    let seed = text.lines().position(|l| l == "{{seed_option}}").expect("seed option line");
    let control = text.lines().position(|l| l == ".control").unwrap();
    assert!(seed < control, "the seed is an option of the netlist, not a control command");
}
