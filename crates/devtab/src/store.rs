// ---------------------------------------------------------------------------
// store.rs : tables under the cache, loaded or swept on demand
// ---------------------------------------------------------------------------

use crate::check::{self, CheckPoint, Checked};
use crate::sweep;
use crate::table::{Table, TableSpec};
use crate::{file, Error};
use ngspice::{deck_key, Runner};
use std::fs;
use std::path::{Path, PathBuf};
use std::time::Instant;

/// How a table is assembled from its sweep's output. A stored table holds assembled values,
/// so this text is part of its key: change it whenever the assembly changes, or a table
/// written by the earlier assembly is read as if it were current.
pub const ASSEMBLY: &str = "assembly: channel current over (1 - exp(-vds/Vt)), junction voltages inverted to 1 nV, overlap charge from 1 MHz AC";

/// Kit models, deck templates and the folder that holds the table files.
#[derive(Debug, Clone)]
pub struct Store {
    pub models: PathBuf,
    pub decks:  PathBuf,
    pub runner: Runner,
    pub folder: PathBuf,
}

/// A table with what it cost.
#[derive(Debug)]
pub struct Built {
    pub table:   Table,
    pub path:    PathBuf,
    /// Wall time of the ngspice sweep and assembly that made the file.
    pub seconds: f64,
    pub bytes:   u64,
    /// Whether this call ran the sweep.
    pub swept:   bool,
}

impl Store {
    pub fn new(models: &Path, decks: &Path, runner: Runner, folder: &Path) -> Store {
        Store { models: models.to_path_buf(), decks: decks.to_path_buf(), runner, folder: folder.to_path_buf() }
    }

    fn template(&self, name: &str) -> Result<String, Error> {
        let path = self.decks.join(name);
        fs::read_to_string(&path).map_err(|e| Error::Io(format!("deck template {}: {e}", path.display())))
    }

    /// The sweep deck of a table; with ASSEMBLY its key names the table file.
    pub fn sweep_deck(&self, spec: &TableSpec) -> Result<String, Error> {
        let axes = spec.range.axes();
        let junction = spec.range.junction_axes();
        let overlap = spec.range.overlap_axis();
        sweep::deck(&self.template("device_sweep.sp")?, spec, &self.models.display().to_string(), &axes, &junction, &overlap)
    }

    pub fn path(&self, key: &str) -> PathBuf {
        self.folder.join(format!("{key}.tab"))
    }

    fn info_path(&self, key: &str) -> PathBuf {
        self.folder.join(format!("{key}.seconds"))
    }

    /// The key that names the table file of `spec`, from its sweep deck and the assembly's
    /// version, without sweeping it.
    pub fn key(&self, spec: &TableSpec) -> Result<String, Error> {
        Ok(deck_key(&format!("{ASSEMBLY}\n{}", self.sweep_deck(spec)?)))
    }

    /// The table of `spec`: read from its file, or swept in ngspice and written first.
    pub fn table(&self, spec: &TableSpec) -> Result<Built, Error> {
        let deck = self.sweep_deck(spec)?;
        let key = deck_key(&format!("{ASSEMBLY}\n{deck}"));
        let path = self.path(&key);
        let axes = spec.range.axes();
        let junction = spec.range.junction_axes();
        let overlap = spec.range.overlap_axis();

        if path.exists() {
            let table = file::load(&path, spec, &axes, &junction, &overlap, &key)?;
            let seconds = fs::read_to_string(self.info_path(&key))
                .ok()
                .and_then(|t| t.trim().parse::<f64>().ok())
                .ok_or_else(|| Error::File(format!("{}: the sweep time file is missing", path.display())))?;
            let bytes = fs::metadata(&path).map(|m| m.len()).unwrap_or(0);
            return Ok(Built { table, path, seconds, bytes, swept: false });
        }

        let started = Instant::now();
        let tag = format!("table-{}", spec.label().replace([' ', '/'], "_"));
        let (output, folder) = self.runner.run_in_folder(&tag, &deck)?;
        let read = |name: &str| fs::read(folder.join(name)).map_err(|e| Error::Io(format!("{}: {e}", folder.join(name).display())));
        let table = sweep::assemble(spec, &key, axes, junction, overlap, &output, &read("sweep.raw")?, &read("junction.raw")?)?;
        file::write(&path, &table)?;
        let seconds = started.elapsed().as_secs_f64();
        ngspice::cache::write_atomic(&self.info_path(&key), &format!("{seconds:.1}\n"))?;
        let _ = fs::remove_dir_all(&folder);
        let bytes = fs::metadata(&path).map(|m| m.len()).unwrap_or(0);
        Ok(Built { table, path, seconds, bytes, swept: true })
    }

    /// Runs the check deck of `points` (cached by its text) and compares it with the table.
    pub fn check(&self, table: &Table, points: &[CheckPoint]) -> Result<Checked, Error> {
        let deck = check::deck(&self.template("device_check.sp")?, &table.spec, &self.models.display().to_string(), points)?;
        let tag = format!("check-{}", table.spec.label().replace([' ', '/'], "_"));
        let output = self.runner.run(&tag, &deck)?;
        check::compare(table, points, &output)
    }
}
