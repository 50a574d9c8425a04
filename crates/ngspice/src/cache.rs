// ---------------------------------------------------------------------------
// cache.rs : ngspice output stored under a key made from the deck text
// ---------------------------------------------------------------------------

use crate::Error;
use sha2::{Digest, Sha256};
use std::fs;
use std::path::{Path, PathBuf};

/// SHA-256 of the deck text, in hex.
pub fn deck_key(deck: &str) -> String {
    let digest = Sha256::digest(deck.as_bytes());
    digest.iter().map(|b| format!("{b:02x}")).collect()
}

/// Folder of finished runs: KEY.sp holds the deck, KEY.out its output.
#[derive(Debug, Clone)]
pub struct Cache {
    pub root: PathBuf,
}

impl Cache {
    pub fn new(root: impl Into<PathBuf>) -> Self {
        Cache { root: root.into() }
    }

    fn paths(&self, key: &str) -> (PathBuf, PathBuf) {
        let folder = self.root.join(&key[..2]);
        (folder.join(format!("{key}.sp")), folder.join(format!("{key}.out")))
    }

    /// The stored output of `deck`, if present; an entry whose deck does not hash to its key fails.
    pub fn load(&self, deck: &str) -> Result<Option<String>, Error> {
        let key = deck_key(deck);
        let (deck_path, out_path) = self.paths(&key);
        if !out_path.exists() {
            return Ok(None);
        }
        let stored = fs::read_to_string(&deck_path)
            .map_err(|e| Error::Cache(format!("{}: {e}", deck_path.display())))?;
        if deck_key(&stored) != key || stored != deck {
            return Err(Error::Cache(format!(
                "entry {} holds a deck whose key is {}",
                key,
                deck_key(&stored)
            )));
        }
        let text = fs::read_to_string(&out_path)
            .map_err(|e| Error::Cache(format!("{}: {e}", out_path.display())))?;
        Ok(Some(text))
    }

    /// Stores a finished run; both files are written whole and renamed into place.
    pub fn store(&self, deck: &str, output: &str) -> Result<(), Error> {
        let key = deck_key(deck);
        let (deck_path, out_path) = self.paths(&key);
        write_atomic(&deck_path, deck)?;
        write_atomic(&out_path, output)
    }
}

/// Writes a file through a temporary name in the same folder and a rename.
pub fn write_atomic(path: &Path, text: &str) -> Result<(), Error> {
    let folder = path.parent().unwrap_or(Path::new("."));
    fs::create_dir_all(folder).map_err(|e| Error::Io(format!("{}: {e}", folder.display())))?;
    let name = path.file_name().and_then(|n| n.to_str()).unwrap_or("file");
    let temporary = folder.join(format!(".{name}.{}.tmp", std::process::id()));
    fs::write(&temporary, text).map_err(|e| Error::Io(format!("{}: {e}", temporary.display())))?;
    fs::rename(&temporary, path).map_err(|e| Error::Io(format!("{}: {e}", path.display())))
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("cumdelay-cache-{name}-{}", std::process::id()));
        let _ = fs::remove_dir_all(&dir);
        dir
    }

    #[test]
    fn stored_entry_is_found_again() {
        let cache = Cache::new(scratch("hit"));
        assert!(cache.load("* deck\n.end\n").unwrap().is_none());
        cache.store("* deck\n.end\n", "x = 1\n@END\n").unwrap();
        assert_eq!(cache.load("* deck\n.end\n").unwrap().unwrap(), "x = 1\n@END\n");
        assert!(cache.load("* other deck\n.end\n").unwrap().is_none());
    }

    #[test]
    fn entry_whose_key_does_not_match_its_deck_fails() {
        let cache = Cache::new(scratch("mismatch"));
        let deck  = "* deck a\n.end\n";
        cache.store(deck, "x = 1\n@END\n").unwrap();
        let (deck_path, _) = cache.paths(&deck_key(deck));
        fs::write(&deck_path, "* deck b\n.end\n").unwrap();
        assert!(matches!(cache.load(deck), Err(Error::Cache(_))));
    }

    #[test]
    fn entry_without_its_deck_fails() {
        let cache = Cache::new(scratch("nodeck"));
        let deck  = "* deck c\n.end\n";
        cache.store(deck, "x = 1\n@END\n").unwrap();
        let (deck_path, _) = cache.paths(&deck_key(deck));
        fs::remove_file(&deck_path).unwrap();
        assert!(cache.load(deck).is_err());
    }
}
