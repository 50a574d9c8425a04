// ============================================================================
// coverage.rs : every delay table of an LVF library has its sigma
// ============================================================================

use crate::parse::{Group, Statement};

/// Delay tables of a timing group and the sigma groups each needs.
const DELAY_SIGMA: [(&str, &str); 2] = [("cell_rise", "ocv_sigma_cell_rise"), ("cell_fall", "ocv_sigma_cell_fall")];

/// Whether a library carries LVF: some timing group holds an `ocv_sigma` table.
pub fn carries_lvf(library: &Group) -> bool {
    timing_groups(library).any(|(_, _, timing)| {
        timing.statements.iter().any(|s| matches!(s, Statement::Group(g) if g.kind.starts_with("ocv_sigma_")))
    })
}

fn timing_groups(library: &Group) -> impl Iterator<Item = (&Group, &Group, &Group)> {
    library.groups("cell").flat_map(|cell| {
        cell.groups("pin").flat_map(move |pin| pin.groups("timing").map(move |timing| (cell, pin, timing)))
    })
}

/// In a library that carries LVF, each timing group's delay tables with their early and
/// late `ocv_sigma` tables, because OpenSTA's POCV mode times a group without them at a
/// sigma of zero. Returns one line per group that lacks one; none for a library without LVF.
pub fn missing_sigma(library: &Group) -> Vec<String> {
    if !carries_lvf(library) {
        return Vec::new();
    }
    let mut missing = Vec::new();
    for (cell, pin, timing) in timing_groups(library) {
        for (delay, sigma) in DELAY_SIGMA {
            if timing.groups(delay).next().is_none() {
                continue;
            }
            for sigma_type in ["early", "late"] {
                // a table without sigma_type, or of early_and_late, serves both
                let found = timing.groups(sigma).any(|g| match g.optional_text("sigma_type").as_deref() {
                    None | Some("early_and_late") => true,
                    Some(other) => other == sigma_type,
                });
                if !found {
                    missing.push(format!(
                        "{} pin {} {}: {delay} without {sigma} of sigma_type {sigma_type}",
                        cell.name().unwrap_or("?"),
                        pin.name().unwrap_or("?"),
                        timing.describe()
                    ));
                }
            }
        }
    }
    missing
}
