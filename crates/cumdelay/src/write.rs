// ---------------------------------------------------------------------------
// write.rs : Liberty library and IG file of one corner
// ---------------------------------------------------------------------------

use crate::char::CellChar;
use crate::context::{load, Context};
use crate::fit::{EdgeFit, Judged};
use crate::mc::McCell;
use crate::pending::{arc_key, ig_key, read_keys};
use charz::nominal::{max_capacitance, ArcTable};
use liberty::{Arc, Cell, Corner, Figures, IgArc, IgFile, InputPin, Leakage, LeftOut, Library, OutputPin, Table};
use std::path::Path;

fn table(arc: &ArcTable, k: usize) -> Table {
    Table { index_1: arc.transitions.clone(), index_2: arc.loads.clone(), values: arc.grid(k) }
}

/// A timing group of one side state, or with `conditioned` false the unconditioned group.
fn liberty_arc(arc: &ArcTable, conditioned: bool) -> Arc {
    Arc {
        related_pin:     arc.pin.clone(),
        timing_sense:    arc.sense.clone(),
        when:            if conditioned { arc.when.clone() } else { None },
        sdf_cond:        if conditioned { arc.sdf_cond.clone() } else { None },
        cell_rise:       table(arc, 0),
        cell_fall:       table(arc, 1),
        rise_transition: table(arc, 2),
        fall_transition: table(arc, 3),
    }
}

/// Mean of both delay tables, to rank side states.
fn mean_delay(arc: &ArcTable) -> f64 {
    let cells = (arc.transitions.len() * arc.loads.len()) as f64;
    arc.values.iter().flatten().map(|p| p.rise.delay + p.fall.delay).sum::<f64>() / (2.0 * cells)
}

/// Timing groups of one output: a pin and sense with several side states gets one
/// conditioned group each and an unconditioned group holding the slowest; a pin and sense
/// with one side state gets the unconditioned group only.
fn timing_groups(arcs: &[&ArcTable]) -> Vec<Arc> {
    let mut keys: Vec<(&str, &str)> = Vec::new();
    for arc in arcs {
        if !keys.contains(&(arc.pin.as_str(), arc.sense.as_str())) {
            keys.push((arc.pin.as_str(), arc.sense.as_str()));
        }
    }
    let mut groups = Vec::new();
    for (pin, sense) in keys {
        let states: Vec<&&ArcTable> = arcs.iter().filter(|a| a.pin == pin && a.sense == sense).collect();
        if states.len() == 1 {
            groups.push(liberty_arc(states[0], false));
            continue;
        }
        for state in &states {
            groups.push(liberty_arc(state, true));
        }
        let slowest = states.iter().max_by(|a, b| mean_delay(a).total_cmp(&mean_delay(b))).expect("states");
        groups.push(liberty_arc(slowest, false));
    }
    groups
}

fn figures(judged: &Judged) -> Figures {
    Figures {
        average:       judged.average,
        pointwise:     judged.pointwise,
        pointwise_max: judged.pointwise_max,
        ks:            judged.ks,
        average_floor: judged.average_floor,
        ks_floor:      judged.ks_floor,
    }
}

fn ig_arc(fit: &EdgeFit) -> IgArc {
    IgArc {
        cell:             fit.cell.clone(),
        related_pin:      fit.pin.clone(),
        output:           fit.output.clone(),
        when:             fit.when.clone(),
        output_edge:      fit.output_edge.clone(),
        input_transition: fit.transition,
        load:             fit.load,
        nominal_delay:    fit.nominal,
        n:                fit.n as u64,
        non_switching:    fit.non_switching as u64,
        window:           fit.window,
        offset:           fit.offset,
        mu:               fit.mu,
        lambda:           fit.lambda,
        normal_mean:      fit.normal_mean,
        normal_sd:        fit.normal_sd,
        lognormal_mu:     fit.lognormal_mu,
        lognormal_sigma:  fit.lognormal_sigma,
        ig:               figures(&fit.ig),
        normal:           figures(&fit.normal),
        lognormal:        figures(&fit.lognormal),
    }
}

/// The IG file: fits within the bound, the rest listed with their figure; returns the run too.
fn ig_file(
    context: &Context,
    corner: &Corner,
    pending: &[String],
    unlisted: &mut Vec<String>,
) -> Result<(String, String), String> {
    let fits: Vec<EdgeFit> = load(&context.file("fit", "fits"), "fit")?;
    let mut seeds = Vec::new();
    let mut section = String::new();
    for spec in &context.cells {
        let mc: McCell = load(&context.file("mc", &spec.name), "mc")?;
        seeds = mc.samples.iter().map(|s| s.seed).collect();
        section = mc.section.clone();
    }
    let run = format!("cumdelay flow --corner {} --samples {}", corner.name, seeds.len());

    let mut arcs = Vec::new();
    let mut left_out = Vec::new();
    for fit in &fits {
        if fit.passed {
            arcs.push(ig_arc(fit));
            continue;
        }
        let key = ig_key(&fit.cell, &fit.label, &fit.output_edge);
        println!("lib {}: IG fit left out {key}, average deviation {:.4}", corner.name, fit.ig.average);
        if !pending.contains(&key) {
            unlisted.push(key);
        }
        left_out.push(LeftOut {
            cell:        fit.cell.clone(),
            related_pin: fit.pin.clone(),
            output:      fit.output.clone(),
            output_edge: fit.output_edge.clone(),
            reason:      format!("IG average CDF deviation above {}", stats::AVERAGE_DEVIATION_BOUND),
            average:     fit.ig.average,
        });
    }
    let ig = IgFile {
        units: Default::default(),
        library: context.library_name(),
        corner: corner.clone(),
        generator: "cumdelay lib".to_string(),
        run: run.clone(),
        engine: "ngspice".to_string(),
        seeds,
        section,
        arcs,
        left_out,
    };
    let text = liberty::write_ig_file(&ig).map_err(|e| e.to_string())?;
    Ok((run, text))
}

pub fn run(config: &Path, build: &Path, corner: &str) -> Result<(), String> {
    let context = Context::new(config, build, corner)?;
    let setup   = &context.setup;
    let name    = context.library_name();
    let pending = read_keys(Path::new("signoff/pending"))?;
    let mut unlisted = Vec::new();
    let mut cells = Vec::new();

    for spec in &context.cells {
        let char: CellChar = load(&context.file("char", &spec.name), "char")?;

        // arcs whose midpoints miss stay out of the library and must be pending
        let mut kept = Vec::new();
        for arc in &char.arcs {
            if arc.passed() {
                kept.push(arc);
            } else {
                let key = arc_key(&name, &char.cell, &arc.label);
                println!("lib {corner}: left out {key}, worst midpoint {:.2}%", 100.0 * arc.worst.error);
                if !pending.contains(&key) {
                    unlisted.push(key);
                }
            }
        }
        if kept.is_empty() {
            continue;
        }
        let last_transition = kept
            .iter()
            .map(|a| *a.transitions.last().expect("an axis holds two values"))
            .fold(f64::INFINITY, f64::min);
        let mut outputs = Vec::new();
        for output in &char.outputs {
            let own: Vec<&ArcTable> = kept.iter().copied().filter(|a| a.output == output.name).collect();
            if own.is_empty() {
                continue;
            }
            outputs.push(OutputPin {
                name:            output.name.clone(),
                function:        output.function.clone(),
                max_capacitance: max_capacitance(&own, last_transition)?,
                max_transition:  last_transition,
                arcs:            timing_groups(&own),
            });
        }
        let inputs = spec
            .inputs
            .iter()
            .map(|pin| {
                let cap = char.pincap.get(pin).ok_or(format!("{}: no capacitance for {pin}", spec.name))?;
                Ok(InputPin {
                    name:             pin.clone(),
                    rise_capacitance: cap.rise,
                    fall_capacitance: cap.fall,
                    max_transition:   last_transition,
                })
            })
            .collect::<Result<Vec<_>, String>>()?;
        cells.push(Cell {
            name:      char.full.clone(),
            area:      char.area,
            footprint: None,
            leakage:   char.leakage.iter().map(|s| Leakage { when: Some(s.when.clone()), power: s.power }).collect(),
            inputs,
            outputs,
        });
    }

    let corner_model = Corner {
        name:    corner.to_string(),
        vdd:     setup.corner.vdd,
        temp:    setup.corner.temp,
        process: 1.0,
    };
    let (run, ig_text) = if setup.corner.monte_carlo {
        let (run, text) = ig_file(&context, &corner_model, &pending, &mut unlisted)?;
        (run, Some(text))
    } else {
        (format!("cumdelay flow --corner {corner}"), None)
    };
    let statistics = match ig_text {
        Some(_) => format!("statistics in {name}.ig.json"),
        None => "no Monte Carlo at this corner".to_string(),
    };
    let library = Library {
        name:    name.clone(),
        corner:  corner_model,
        comment: format!(
            "Generated by cumdelay lib from the run '{run}': ngspice 45, nominal tables from section {}, {statistics}",
            setup.corner.section
        ),
        cells,
    };
    let text = liberty::write_library(&library, &context.header).map_err(|e| e.to_string())?;

    let folder = build.join("lib");
    let lib_path = folder.join(format!("{name}.lib"));
    ngspice::cache::write_atomic(&lib_path, &text).map_err(|e| e.to_string())?;
    println!("lib {corner}: wrote {}", lib_path.display());
    if let Some(ig_text) = ig_text {
        let ig_path = folder.join(format!("{name}.ig.json"));
        ngspice::cache::write_atomic(&ig_path, &ig_text).map_err(|e| e.to_string())?;
        println!("lib {corner}: wrote {}", ig_path.display());
    }

    if !unlisted.is_empty() {
        return Err(format!("left out but not on signoff/pending: {}", unlisted.join(", ")));
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use charz::nominal::Midpoint;
    use charz::transient::{Edge, EdgePair};

    fn table(label: &str, when: &str, delay: f64) -> ArcTable {
        let pair = EdgePair { rise: Edge { delay, slew: 1.0 }, fall: Edge { delay, slew: 1.0 } };
        ArcTable {
            output: "Y".into(),
            pin: "A".into(),
            label: label.into(),
            when: Some(when.into()),
            sdf_cond: Some(format!("B == 1'b{}", (when == "B") as u8)),
            sense: "positive_unate".into(),
            transitions: vec![1.0, 2.0],
            loads: vec![1.0, 2.0],
            values: vec![vec![pair; 2]; 2],
            windows: vec![vec![1.0; 2]; 2],
            rounds: 1,
            midpoints: 1,
            worst: Midpoint { transition: 1.5, load: 1.5, quantity: "cell_rise".into(), table: 1.0, ngspice: 1.0, error: 0.0 },
            misses: vec![],
        }
    }

    #[test]
    fn unconditioned_group_holds_the_slowest_side_state_in_both_orders() {
        let fast = table("A_B0", "!B", 1.0);
        let slow = table("A_B1", "B", 2.0);
        for arcs in [vec![&fast, &slow], vec![&slow, &fast]] {
            let groups = timing_groups(&arcs);
            assert_eq!(groups.len(), 3);
            let open = groups.iter().find(|g| g.when.is_none()).unwrap();
            assert_eq!(open.cell_rise.values[0][0], 2.0);
        }
    }

    #[test]
    fn each_sense_gets_its_own_unconditioned_group() {
        // an XOR input: two positive-unate and two negative-unate side states
        let mut states = Vec::new();
        for (label, when, sense, delay) in [
            ("A_B0C0", "!B&!C", "positive_unate", 1.0),
            ("A_B1C1", "B&C", "positive_unate", 3.0),
            ("A_B0C1", "!B&C", "negative_unate", 4.0),
            ("A_B1C0", "B&!C", "negative_unate", 2.0),
        ] {
            let mut arc = table(label, when, delay);
            arc.sense = sense.into();
            states.push(arc);
        }
        let refs: Vec<&ArcTable> = states.iter().collect();
        let groups = timing_groups(&refs);
        assert_eq!(groups.len(), 6);
        for (sense, slowest) in [("positive_unate", 3.0), ("negative_unate", 4.0)] {
            let open: Vec<&Arc> = groups.iter().filter(|g| g.when.is_none() && g.timing_sense == sense).collect();
            assert_eq!(open.len(), 1, "{sense}");
            assert_eq!(open[0].cell_rise.values[0][0], slowest, "{sense}");
            assert!(open[0].sdf_cond.is_none());
        }
        assert!(groups.iter().filter(|g| g.when.is_some()).all(|g| g.sdf_cond.is_some()));
    }

    #[test]
    fn a_single_side_state_needs_no_when() {
        let only = table("A", "B", 1.0);
        let groups = timing_groups(&[&only]);
        assert_eq!(groups.len(), 1);
        assert!(groups[0].when.is_none());
    }
}
