//! Running ngspice the one way this project does: in batch, in a folder of
//! its own that holds the kit's `.spiceinit` (and only that one: HOME points
//! at the folder), one thread.

use std::path::Path;

/// What one batch run gave: whether ngspice exited cleanly, its exit
/// status in words, and its whole output (also left as `ngspice.log`).
#[derive(Debug, Clone)]
pub struct Batch {
    pub ok: bool,
    pub status: String,
    pub log: String,
}

/// Write `.spiceinit`, the `files` (name, text) and `deck.cir` into `dir`,
/// and run `ngspice -b deck.cir` there.
pub fn run_batch(dir: &Path, deck: &str, files: &[(&str, &str)]) -> std::io::Result<Batch> {
    std::fs::create_dir_all(dir)?;
    std::fs::write(dir.join(".spiceinit"), crate::SPICEINIT)?;
    for (name, text) in files {
        std::fs::write(dir.join(name), text)?;
    }
    std::fs::write(dir.join("deck.cir"), deck)?;
    let o = std::process::Command::new("ngspice")
        .arg("-b")
        .arg("deck.cir")
        .current_dir(dir)
        // no .spiceinit or history from the user's home
        .env("HOME", dir)
        .env("OMP_NUM_THREADS", "1")
        .stdin(std::process::Stdio::null())
        .output()?;
    let mut log = String::from_utf8_lossy(&o.stdout).into_owned();
    log.push_str(&String::from_utf8_lossy(&o.stderr));
    std::fs::write(dir.join("ngspice.log"), &log)?;
    Ok(Batch { ok: o.status.success(), status: o.status.to_string(), log })
}
