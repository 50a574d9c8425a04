// ---------------------------------------------------------------------------
// pending.rs : rows of signoff/pending
// ---------------------------------------------------------------------------

use std::path::Path;

/// The pending list's keys, in order; a row without a reason is an error.
pub fn read_keys(path: &Path) -> Result<Vec<String>, String> {
    Ok(read_rows(path)?.into_iter().map(|(key, _)| key).collect())
}

/// Every row of the pending list as its key and reason, in order; a row without a reason is
/// an error.
pub fn read_rows(path: &Path) -> Result<Vec<(String, String)>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    let mut rows = Vec::new();
    for (n, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let mut words = line.splitn(2, char::is_whitespace);
        let key = words.next().unwrap_or("");
        let reason = words.next().unwrap_or("").trim();
        if reason.is_empty() {
            return Err(format!("{}:{}: row {key} has no reason", path.display(), n + 1));
        }
        rows.push((key.to_string(), reason.to_string()));
    }
    Ok(rows)
}

/// signoff's own key for a cell left out of a library, under the configuration `name`.
pub fn present_key(name: &str, full: &str, corner: &str) -> String {
    format!("{name}:liberty:{full}/{corner}/present")
}

/// Whether a cell left out of a corner's libraries stands pending under signoff's key of
/// any configuration.
pub fn present_listed(keys: &[String], full: &str, corner: &str) -> bool {
    listed(keys, &present_key("NAME", full, corner))
}

/// Whether `key` stands pending; a key that starts with the placeholder `NAME:` is a
/// signoff key, which any configuration's name may carry.
pub fn listed(keys: &[String], key: &str) -> bool {
    match key.strip_prefix("NAME") {
        Some(item) if item.starts_with(':') => keys
            .iter()
            .any(|row| row.split_once(':').is_some_and(|(name, _)| !name.is_empty() && row[name.len()..] == *item)),
        _ => keys.iter().any(|row| row == key),
    }
}

/// Key of an IG fit that misses its bound.
pub fn ig_key(cell: &str, label: &str, edge: &str) -> String {
    format!("cumdelay:ig:{cell}/{label}/{edge}")
}

/// Key of a second fit (to the solver's replays) that misses its bound against ngspice.
pub fn second_key(cell: &str, label: &str, edge: &str) -> String {
    format!("cumdelay:ig_solver:{cell}/{label}/{edge}")
}

/// Key of an arc left out of a library's LVF tables.
pub fn lvf_key(library: &str, cell: &str, label: &str) -> String {
    format!("cumdelay:lvf:{library}/{cell}/{label}")
}

/// Key of an arc and edge whose solver IG misses its bound at some grid points.
pub fn grid_key(cell: &str, label: &str, edge: &str) -> String {
    format!("cumdelay:ig_grid:{cell}/{label}/{edge}")
}

/// Key of an arc and edge whose IG misses its bound on the solver's large set.
pub fn large_key(cell: &str, label: &str, edge: &str) -> String {
    format!("cumdelay:ig_large:{cell}/{label}/{edge}")
}

/// Key of an arc left out of a mean library.
pub fn mean_key(library: &str, cell: &str, label: &str) -> String {
    format!("cumdelay:mean:{library}/{cell}/{label}")
}

/// Key of a chain whose verdict against its ngspice reference misses on one input edge.
pub fn chain_key(chain: &str, corner: &str, input_edge: &str) -> String {
    format!("cumdelay:chains:{chain}/{corner}/{input_edge}")
}

/// Key of an NLDM arc left out of a library.
pub fn arc_key(library: &str, cell: &str, label: &str) -> String {
    format!("cumdelay:nldm:{library}/{cell}/{label}")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rows_need_reasons() {
        let dir = std::env::temp_dir().join(format!("cumdelay-pending-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("pending");
        std::fs::write(&path, "# list\ncumdelay:cells:and2_4  not built yet\n\n").unwrap();
        assert_eq!(read_keys(&path).unwrap(), ["cumdelay:cells:and2_4"]);
        std::fs::write(&path, "cumdelay:cells:and2_4\n").unwrap();
        assert!(read_keys(&path).is_err());
        assert!(read_keys(&dir.join("missing")).is_err());
    }

    #[test]
    fn a_left_out_cell_is_listed_under_signoffs_key_of_any_configuration() {
        let full = "sky130_fd_sc_hd__maj3_1";
        let keys = vec![present_key("cumdelay_0v30_release", full, "tt_025C_0v30")];
        assert!(present_listed(&keys, full, "tt_025C_0v30"));
        assert!(!present_listed(&keys, full, "tt_025C_0v25"), "another corner");
        assert!(!present_listed(&keys, "sky130_fd_sc_hd__maj3_11", "tt_025C_0v30"), "a longer cell name");
        assert!(!present_listed(&[format!(":liberty:{full}/tt_025C_0v30/present")], full, "tt_025C_0v30"), "no configuration");
        assert!(!present_listed(&["cumdelay:cells:maj3_1".to_string()], full, "tt_025C_0v30"));
        assert!(listed(&keys, &present_key("NAME", full, "tt_025C_0v30")));
        assert!(listed(&["cumdelay:chains".to_string()], "cumdelay:chains") && !listed(&keys, "cumdelay:chains"));
    }
}
