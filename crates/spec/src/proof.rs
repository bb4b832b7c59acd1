//! Proofs that an item of the requirements is built: the test that plants or reads
//! the item writes a stamp when it passes, and only then does the item
//! leave the unmet list. The stamp is removed when the test starts, so a
//! test that fails (or panics) leaves the item listed.
//!
//! Stamps live in `build/proofs/<block>.<item>` (never committed): a clean
//! clone lists every item until `make test` has proved it.

use std::path::{Path, PathBuf};

/// The repository root (this crate is `crates/spec`).
pub fn repo_root() -> PathBuf {
    let here = Path::new(env!("CARGO_MANIFEST_DIR"));
    here.ancestors().nth(2).map(Path::to_path_buf).unwrap_or_else(|| PathBuf::from("."))
}

pub fn stamp_path(root: &Path, block: &str, item: &str) -> PathBuf {
    root.join("build/proofs").join(format!("{block}.{item}"))
}

/// The test that proved an item, from its stamp; `None` while unproven.
pub fn proved_by(root: &Path, block: &str, item: &str) -> Option<String> {
    let t = std::fs::read_to_string(stamp_path(root, block, item)).ok()?;
    t.lines().next().map(str::to_string)
}

/// A test in progress that proves some items of one block.
#[must_use = "call passed() at the end of the test"]
pub struct Proof {
    root: PathBuf,
    block: String,
    test: String,
    items: Vec<String>,
}

impl Proof {
    /// At the start of test `test` (its function name): forget any earlier
    /// proof of these items.
    pub fn begin(block: &str, test: &str, items: &[&str]) -> Proof {
        Proof::begin_in(&repo_root(), block, test, items)
    }

    pub fn begin_in(root: &Path, block: &str, test: &str, items: &[&str]) -> Proof {
        for i in items {
            let _ = std::fs::remove_file(stamp_path(root, block, i));
        }
        Proof { root: root.to_path_buf(), block: block.into(), test: test.into(), items: items.iter().map(|s| s.to_string()).collect() }
    }

    /// Every assertion of the test held: stamp each item.
    pub fn passed(self) {
        for i in &self.items {
            let p = stamp_path(&self.root, &self.block, i);
            if let Some(d) = p.parent() {
                std::fs::create_dir_all(d).expect("cannot create build/proofs");
            }
            std::fs::write(&p, format!("{}\n", self.test)).expect("cannot write a proof stamp");
        }
    }
}
