//! Running one tool: a fresh run folder, a machine-wide limit of tool
//! processes, and the tool's output kept in the run folder. No time limit:
//! limits are by count, never by seconds, so a result never depends on how
//! busy the machine was.

use anyhow::{bail, Context, Result};
use std::fs::{File, OpenOptions};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

/// How many KLayout/Magic/netgen processes may run at once on this machine,
/// across every process that uses this crate (default 2; `SIGNOFF_TOOL_SLOTS`).
fn slots() -> usize {
    std::env::var("SIGNOFF_TOOL_SLOTS")
        .ok()
        .and_then(|s| s.parse().ok())
        .filter(|&n: &usize| n >= 1)
        .unwrap_or(2)
}

/// A held tool slot: an exclusively locked file, released on drop.
struct Slot(#[allow(dead_code)] File);

fn acquire_slot() -> Result<Slot> {
    let dir = std::env::temp_dir().join("signoff-tool-slots");
    std::fs::create_dir_all(&dir).with_context(|| format!("creating {}", dir.display()))?;
    let n = slots();
    loop {
        for i in 0..n {
            let p = dir.join(format!("slot{i}.lock"));
            let f = OpenOptions::new()
                .create(true)
                .truncate(false)
                .write(true)
                .open(&p)
                .with_context(|| format!("opening {}", p.display()))?;
            if f.try_lock().is_ok() {
                return Ok(Slot(f));
            }
        }
        std::thread::sleep(Duration::from_millis(100));
    }
}

/// A fresh run folder `workdir/<name>`: removed if present, then created.
pub fn fresh_run_dir(workdir: &Path, name: &str) -> Result<PathBuf> {
    let workdir = absolute(workdir)?;
    let dir = workdir.join(sanitize(name));
    if dir.exists() {
        std::fs::remove_dir_all(&dir)
            .with_context(|| format!("removing the old run folder {}", dir.display()))?;
    }
    std::fs::create_dir_all(&dir).with_context(|| format!("creating {}", dir.display()))?;
    Ok(dir)
}

/// A file-name-safe form of a cell name.
pub fn sanitize(name: &str) -> String {
    name.chars()
        .map(|c| {
            if c.is_ascii_alphanumeric() || "-_.".contains(c) {
                c
            } else {
                '_'
            }
        })
        .collect()
}

/// An absolute form of a path (without requiring it to exist).
pub fn absolute(p: &Path) -> Result<PathBuf> {
    if p.is_absolute() {
        Ok(p.to_path_buf())
    } else {
        Ok(std::env::current_dir()?.join(p))
    }
}

/// An existing input file, made absolute.
pub fn input_file(p: &Path, what: &str) -> Result<PathBuf> {
    let a = absolute(p)?;
    if !a.is_file() {
        bail!("{what} {} does not exist or is not a file", a.display());
    }
    Ok(a)
}

/// What a finished tool run left.
#[derive(Debug)]
pub struct Ran {
    pub status: Option<i32>,
    /// The signal that killed the tool (a crash), if any.
    pub signal: Option<i32>,
    pub log: PathBuf,
    pub seconds: f64,
}

/// Run `cmd` in `dir` with stdin closed, stdout+stderr to `dir/<log_name>`,
/// holding a tool slot.
pub fn run_tool(mut cmd: Command, dir: &Path, log_name: &str) -> Result<Ran> {
    let log = dir.join(log_name);
    let out = File::create(&log).with_context(|| format!("creating {}", log.display()))?;
    let err = out.try_clone()?;
    cmd.current_dir(dir)
        .stdin(Stdio::null())
        .stdout(Stdio::from(out))
        .stderr(Stdio::from(err));
    let shown = format!("{cmd:?}");
    let _slot = acquire_slot()?;
    let t0 = Instant::now();
    let mut child = cmd
        .spawn()
        .with_context(|| format!("starting {shown} (is the tool installed and on PATH?)"))?;
    let status = child.wait().with_context(|| format!("waiting for {shown}"))?;
    use std::os::unix::process::ExitStatusExt;
    Ok(Ran {
        status: status.code(),
        signal: status.signal(),
        log,
        seconds: t0.elapsed().as_secs_f64(),
    })
}

/// The last `n` lines of a log, for error messages.
pub fn log_tail(log: &Path, n: usize) -> String {
    match std::fs::read(log) {
        Ok(b) => {
            let s = String::from_utf8_lossy(&b);
            let lines: Vec<&str> = s.lines().collect();
            lines[lines.len().saturating_sub(n)..].join("\n")
        }
        Err(e) => format!("(log {} unreadable: {e})", log.display()),
    }
}

/// Fill a Tcl template: each `{{KEY}}` is replaced by its value, brace-quoted
/// for Tcl. Values with braces, backslashes or newlines are refused.
pub fn fill_tcl(template: &str, vars: &[(&str, &str)]) -> Result<String> {
    let mut s = template.to_string();
    for (k, v) in vars {
        if v.contains(['{', '}', '\\', '\n', '\r']) {
            bail!("{k} value {v:?} has a brace, backslash or newline; refusing to put it in a Tcl script");
        }
        let key = format!("{{{{{k}}}}}");
        if !s.contains(&key) {
            bail!("template has no {key}");
        }
        s = s.replace(&key, &format!("{{{v}}}"));
    }
    if let Some(i) = s.find("{{") {
        let end = s[i..].find("}}").map(|j| i + j + 2).unwrap_or(s.len());
        bail!("template placeholder {} was not filled", &s[i..end]);
    }
    Ok(s)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fill_quotes_and_refuses() {
        let s = fill_tcl("gds read {{GDS}}\n", &[("GDS", "/a b/c.gds")]).unwrap();
        assert_eq!(s, "gds read {/a b/c.gds}\n");
        assert!(fill_tcl("x {{A}}", &[("A", "a}b")]).is_err());
        assert!(fill_tcl("x {{A}} {{B}}", &[("A", "a")]).is_err());
        assert!(fill_tcl("x", &[("A", "a")]).is_err());
    }

    /// A tool that is not on PATH is an error naming it, never a pass.
    #[test]
    fn a_tool_that_cannot_start_fails_naming_it() {
        let d = std::env::temp_dir().join(format!("signoff-run-missing-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        let e = format!("{:#}", run_tool(Command::new("klayout-not-on-this-machine"), &d, "x.log").unwrap_err());
        assert!(e.contains("klayout-not-on-this-machine") && e.contains("is the tool installed"), "{e}");
        std::fs::remove_dir_all(&d).ok();
    }
}
