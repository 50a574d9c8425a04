// ============================================================================
// support/mod.rs : shared fixtures for the liberty tests
// ============================================================================

#![allow(dead_code)]

use std::path::PathBuf;
use std::sync::OnceLock;

use liberty::{read_header, Arc, Cell, Corner, Header, InputPin, Leakage, Library, OutputPin, Table};

// ----------------------------------------------------------------------------
// Files
// ----------------------------------------------------------------------------

pub fn kit_library() -> PathBuf {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| {
        panic!("PDK_ROOT is not set; these tests read the shipped sky130 hd Liberty from it")
    });
    let path = PathBuf::from(root)
        .join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    assert!(path.is_file(), "shipped library not found at {}", path.display());
    path
}

pub fn kit_header() -> &'static Header {
    static HEADER: OnceLock<Header> = OnceLock::new();
    HEADER.get_or_init(|| read_header(kit_library()).expect("shipped header reads"))
}

pub fn data(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/liberty").join(name)
}

/// Fresh directory under the system temp dir, one per test.
pub fn scratch(test: &str) -> PathBuf {
    let dir = std::env::temp_dir()
        .join(format!("liberty-tests-{}", std::process::id()))
        .join(test);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).expect("scratch directory");
    dir
}

// ----------------------------------------------------------------------------
// Sample library
// ----------------------------------------------------------------------------

/// Table whose entries all differ, corners included, scaled around `base`.
pub fn table(index_1: &[f64], index_2: &[f64], base: f64, seed: f64) -> Table {
    let values = (0..index_1.len())
        .map(|i| {
            (0..index_2.len())
                .map(|j| {
                    let (x, y) = (i as f64, j as f64);
                    base * (1.0 + seed * 0.01 + 0.37 * x + 0.113 * y + 0.0171 * x * y + 0.0029 * x * x)
                })
                .collect()
        })
        .collect();
    Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values }
}

pub fn arc(related_pin: &str, sense: &str, when: Option<&str>, slews: &[f64], loads: &[f64], seed: f64) -> Arc {
    Arc {
        related_pin:     related_pin.to_string(),
        timing_sense:    sense.to_string(),
        when:            when.map(str::to_string),
        sdf_cond:        None,
        lvf:             None,
        cell_rise:       table(slews, loads, 1.7e-4, seed),
        cell_fall:       table(slews, loads, 2.3e-5, seed + 1.0),
        rise_transition: table(slews, loads, 3.1e-4, seed + 2.0),
        fall_transition: table(slews, loads, 4.3e-5, seed + 3.0),
    }
}

pub fn input(name: &str, rise: f64, fall: f64) -> InputPin {
    InputPin { name: name.to_string(), rise_capacitance: rise, fall_capacitance: fall, max_transition: 2e-3 }
}

/// inv_2 with a 4 by 3 grid and nand2_1 with a 3 by 5 grid, 0.3 V scale.
pub fn sample_library() -> Library {
    let slews_inv = [1e-6, 7.3e-6, 4.1e-5, 2e-3];
    let loads_inv = [5e-16, 3.7e-15, 6e-14];
    let slews_nand = [1e-6, 9.2e-5, 2e-3];
    let loads_nand = [5e-16, 1.3e-15, 4.4e-15, 1.9e-14, 6e-14];

    let inv = Cell {
        name:      "sky130_fd_sc_hd__inv_2".to_string(),
        area:      3.7536,
        footprint: Some("sky130_fd_sc_hd__inv".to_string()),
        leakage:   vec![
            Leakage { when: Some("A".to_string()), power: 1.37e-12 },
            Leakage { when: Some("!A".to_string()), power: 4.1e-13 },
        ],
        inputs:    vec![input("A", 4.61e-15, 4.27e-15)],
        outputs:   vec![OutputPin {
            name:            "Y".to_string(),
            function:        "(!A)".to_string(),
            max_capacitance: 6e-14,
            max_transition:  2e-3,
            arcs:            vec![arc("A", "negative_unate", None, &slews_inv, &loads_inv, 0.0)],
        }],
    };

    let nand = Cell {
        name:      "sky130_fd_sc_hd__nand2_1".to_string(),
        area:      3.7536,
        footprint: None,
        leakage:   vec![
            Leakage { when: Some("!A&!B".to_string()), power: 2.9e-13 },
            Leakage { when: Some("!A&B".to_string()), power: 5.3e-13 },
            Leakage { when: Some("A&!B".to_string()), power: 6.1e-13 },
            Leakage { when: Some("A&B".to_string()), power: 1.9e-12 },
        ],
        inputs:    vec![input("A", 2.37e-15, 2.21e-15), input("B", 2.41e-15, 2.33e-15)],
        outputs:   vec![OutputPin {
            name:            "Y".to_string(),
            function:        "(!A) | (!B)".to_string(),
            max_capacitance: 6e-14,
            max_transition:  2e-3,
            arcs:            vec![
                arc("A", "negative_unate", None, &slews_nand, &loads_nand, 4.0),
                arc("A", "negative_unate", Some("B"), &slews_nand, &loads_nand, 8.0),
                arc("B", "negative_unate", None, &slews_nand, &loads_nand, 12.0),
                arc("B", "negative_unate", Some("A"), &slews_nand, &loads_nand, 16.0),
            ],
        }],
    };

    Library {
        name:    "cumdelay__tt_025C_0v30".to_string(),
        corner:  Corner { name: "tt_025C_0v30".to_string(), vdd: 0.3, temp: 25.0, process: 1.0 },
        comment: "written by cumdelay lib from run test-0001".to_string(),
        cells:   vec![inv, nand],
    }
}

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------

pub fn close(a: f64, b: f64, what: &str) {
    let scale = a.abs().max(b.abs());
    assert!(
        (a - b).abs() <= 1e-9 * scale,
        "{what}: {a:e} and {b:e} differ by more than 1e-9 relative"
    );
}

fn close_table(a: &Table, b: &Table, what: &str) {
    assert_eq!(a.shape(), b.shape(), "{what} shape");
    for (k, (x, y)) in a.index_1.iter().zip(&b.index_1).enumerate() {
        close(*x, *y, &format!("{what} index_1[{k}]"));
    }
    for (k, (x, y)) in a.index_2.iter().zip(&b.index_2).enumerate() {
        close(*x, *y, &format!("{what} index_2[{k}]"));
    }
    assert_eq!(a.values.len(), b.values.len(), "{what} rows");
    for (i, (row_a, row_b)) in a.values.iter().zip(&b.values).enumerate() {
        assert_eq!(row_a.len(), row_b.len(), "{what} row {i} length");
        for (j, (x, y)) in row_a.iter().zip(row_b).enumerate() {
            close(*x, *y, &format!("{what} values[{i}][{j}]"));
        }
    }
}

/// Every string equal and every number equal within 1e-9 relative.
pub fn assert_same_library(a: &Library, b: &Library) {
    assert_eq!(a.name, b.name);
    assert_eq!(a.comment, b.comment);
    assert_eq!(a.corner.name, b.corner.name);
    close(a.corner.vdd, b.corner.vdd, "vdd");
    close(a.corner.temp, b.corner.temp, "temperature");
    close(a.corner.process, b.corner.process, "process");
    assert_eq!(a.cells.len(), b.cells.len(), "cell count");

    for (x, y) in a.cells.iter().zip(&b.cells) {
        let cell = &x.name;
        assert_eq!(x.name, y.name);
        assert_eq!(x.footprint, y.footprint, "{cell} footprint");
        close(x.area, y.area, &format!("{cell} area"));
        assert_eq!(x.leakage.len(), y.leakage.len(), "{cell} leakage states");
        for (p, q) in x.leakage.iter().zip(&y.leakage) {
            assert_eq!(p.when, q.when, "{cell} leakage when");
            close(p.power, q.power, &format!("{cell} leakage {:?}", p.when));
        }

        assert_eq!(x.inputs.len(), y.inputs.len(), "{cell} inputs");
        for (p, q) in x.inputs.iter().zip(&y.inputs) {
            let pin = format!("{cell}/{}", p.name);
            assert_eq!(p.name, q.name);
            close(p.rise_capacitance, q.rise_capacitance, &format!("{pin} rise_capacitance"));
            close(p.fall_capacitance, q.fall_capacitance, &format!("{pin} fall_capacitance"));
            close(p.max_transition, q.max_transition, &format!("{pin} max_transition"));
        }

        assert_eq!(x.outputs.len(), y.outputs.len(), "{cell} outputs");
        for (p, q) in x.outputs.iter().zip(&y.outputs) {
            let pin = format!("{cell}/{}", p.name);
            assert_eq!(p.name, q.name);
            assert_eq!(p.function, q.function, "{pin} function");
            close(p.max_capacitance, q.max_capacitance, &format!("{pin} max_capacitance"));
            close(p.max_transition, q.max_transition, &format!("{pin} max_transition"));
            assert_eq!(p.arcs.len(), q.arcs.len(), "{pin} arcs");
            for (r, s) in p.arcs.iter().zip(&q.arcs) {
                let what = format!("{pin} {}", r.describe());
                assert_eq!(r.related_pin, s.related_pin, "{what}");
                assert_eq!(r.timing_sense, s.timing_sense, "{what}");
                assert_eq!(r.when, s.when, "{what}");
                for ((name, t), (_, u)) in r.tables().into_iter().zip(s.tables()) {
                    close_table(t, u, &format!("{what} {name}"));
                }
            }
        }
    }
}

// ----------------------------------------------------------------------------
// Tools
// ----------------------------------------------------------------------------

/// Output of a tool run that must succeed, stdout and stderr together.
pub fn run(command: &mut std::process::Command) -> String {
    let output = command
        .output()
        .unwrap_or_else(|error| panic!("cannot start {:?}: {error}", command.get_program()));
    let text = format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    assert!(output.status.success(), "{:?} exited with {}:\n{text}", command.get_program(), output.status);
    text
}

/// Lines in which a tool warns or reports an error.
pub fn complaints(text: &str) -> Vec<&str> {
    text.lines()
        .filter(|line| line.contains("Warning") || line.contains("Error") || line.contains("ERROR"))
        .collect()
}

