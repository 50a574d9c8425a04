// ---------------------------------------------------------------------------
// runner.rs : one ngspice batch process per deck, one thread, own folder
// ---------------------------------------------------------------------------

use crate::cache::{deck_key, write_atomic, Cache};
use crate::output::{parse, Output};
use crate::Error;
use std::fs;
use std::path::PathBuf;
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Arc;

/// Runs decks through ngspice, each in its own folder, reusing cached output.
#[derive(Debug, Clone)]
pub struct Runner {
    pub program:  String,
    pub run_root: PathBuf,
    pub cache:    Cache,
    /// Decks served from the cache and decks simulated, over every clone of this runner.
    served:       Arc<AtomicUsize>,
    simulated:    Arc<AtomicUsize>,
}

impl Runner {
    pub fn new(run_root: impl Into<PathBuf>, cache_root: impl Into<PathBuf>) -> Self {
        Runner {
            program:  "ngspice".to_string(),
            run_root: run_root.into(),
            cache:    Cache::new(cache_root),
            served:       Arc::new(AtomicUsize::new(0)),
            simulated:    Arc::new(AtomicUsize::new(0)),
        }
    }

    /// Decks served from the cache and decks simulated so far.
    pub fn counts(&self) -> (usize, usize) {
        (self.served.load(Ordering::Relaxed), self.simulated.load(Ordering::Relaxed))
    }

    /// Output of `deck`, from the cache or from a new batch run.
    pub fn run(&self, tag: &str, deck: &str) -> Result<Output, Error> {
        if let Some(text) = self.cache.load(deck)? {
            self.served.fetch_add(1, Ordering::Relaxed);
            return parse(tag, &text);
        }
        let (text, _) = self.simulate(tag, deck)?;
        let output = parse(tag, &text)?;
        self.cache.store(deck, &text)?;
        Ok(output)
    }

    /// Output of a new batch run that is not cached, with the run's folder, for decks
    /// whose results are files the run writes there.
    pub fn run_in_folder(&self, tag: &str, deck: &str) -> Result<(Output, PathBuf), Error> {
        let (text, folder) = self.simulate(tag, deck)?;
        Ok((parse(tag, &text)?, folder))
    }

    fn simulate(&self, tag: &str, deck: &str) -> Result<(String, PathBuf), Error> {
        self.simulated.fetch_add(1, Ordering::Relaxed);
        let key    = deck_key(deck);
        let folder = self.run_root.join(format!("{tag}-{}", &key[..12]));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).map_err(|e| Error::Io(format!("{}: {e}", folder.display())))?;
        write_atomic(&folder.join("deck.sp"), deck)?;

        let result = Command::new(&self.program)
            .arg("-b")
            .arg("deck.sp")
            .current_dir(&folder)
            .env("OMP_NUM_THREADS", "1")
            .output()
            .map_err(|e| Error::Io(format!("cannot start {}: {e}", self.program)))?;

        let mut text = String::from_utf8_lossy(&result.stdout).into_owned();
        text.push_str(&String::from_utf8_lossy(&result.stderr));
        let _ = fs::write(folder.join("deck.log"), &text);

        if !result.status.success() {
            let last = text.lines().rev().find(|l| !l.trim().is_empty()).unwrap_or("");
            return Err(Error::Simulator {
                tag:  tag.to_string(),
                line: format!("exit status {}; last line: {last}", result.status),
            });
        }
        Ok((text, folder))
    }
}
