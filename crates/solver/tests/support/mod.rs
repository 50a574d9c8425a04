// ---------------------------------------------------------------------------
// support/mod.rs : device tables shared by the solver tests
// ---------------------------------------------------------------------------

use devtab::{DeviceSize, Range, Store, TableSpec};
use std::path::Path;
use std::sync::Arc;

/// The low-range nfet 0.65/0.15 table, swept into the test folder when absent.
pub fn nfet() -> Arc<devtab::Table> {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder");
    let models = Path::new(&root).join("sky130A/libs.tech/combined/sky130.lib.spice");
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("devtab-ngspice");
    let decks = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../decks");
    let runner = ngspice::Runner::new(folder.join("run"), folder.join("cache"));
    let store = Store::new(&models, &decks, runner, &folder.join("tables"));
    let spec = TableSpec {
        device:  DeviceSize { model: "sky130_fd_pr__nfet_01v8".into(), w: 0.65e-6, l: 0.15e-6 },
        temp:    25.0,
        section: "tt".into(),
        range:   Range::Low,
    };
    Arc::new(store.table(&spec).unwrap().table)
}
