//! Running ngspice the one way this project does: in batch, in a folder of
//! its own that holds the kit's `.spiceinit` (and only that one: HOME points
//! at the folder), one thread.
//!
//! The child's own CPU time comes from `wait4`'s rusage on its pid (not the
//! parent's RUSAGE_CHILDREN, which mixes every child of every thread), so
//! that concurrent runs each get their own honest figure. Limits are set by
//! the caller (`Limits`; crates/sim's `Bounds` holds the numbers and their
//! reasons) and enforced by the kernel, never by a clock: the address space
//! (RLIMIT_AS) and the bytes of the log (the child writes `ngspice.log`
//! itself, under RLIMIT_FSIZE).
//!
//! stdout goes to `ngspice.log` and stderr to `ngspice.err`, never to one
//! file: ngspice's stdout into a file is block-buffered and its stderr is
//! not, so a note on stderr ("Starting dynamic gmin stepping") can land in
//! the middle of a result line of stdout when a buffer boundary falls in
//! it (seen: `@@ d` + the notes + `raw.offset_v.9=...`, a Monte Carlo draw
//! lost). `Batch::log` is stdout whole, then stderr.

use std::io::Read;
use std::os::unix::process::CommandExt;
use std::path::Path;
use std::time::Instant;

/// Kernel limits on one ngspice process; `None` leaves that one unlimited.
#[derive(Debug, Clone, Copy, Default, PartialEq, Eq)]
pub struct Limits {
    /// address space, bytes (RLIMIT_AS): a run that needs more gets a
    /// failed allocation and ngspice exits saying so
    pub mem_bytes: Option<u64>,
    /// bytes of output (RLIMIT_FSIZE, on each of `ngspice.log`, stdout, and
    /// `ngspice.err`, stderr): the kernel stops the process when either
    /// would pass it
    pub log_bytes: Option<u64>,
}

/// Which limit stopped a run.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Stopped {
    /// `Limits::mem_bytes`, bytes
    Memory(u64),
    /// `Limits::log_bytes`, bytes
    Log(u64),
}

/// What one batch run gave: whether ngspice exited cleanly, its exit
/// status in words, and its output (stdout, left as `ngspice.log`, then
/// stderr, left as `ngspice.err`).
#[derive(Debug, Clone)]
pub struct Batch {
    pub ok: bool,
    pub status: String,
    pub log: String,
    /// CPU time of the ngspice process itself, user + system, s
    pub cpu_s: f64,
    /// wall time from start to exit, s
    pub wall_s: f64,
    /// its peak resident memory, kB
    pub max_rss_kb: u64,
    /// the limit that stopped it, if one did
    pub stopped: Option<Stopped>,
}

/// Write `.spiceinit`, the `files` (name, text) and `deck.cir` into `dir`,
/// and run `ngspice -b deck.cir` there, without limits.
pub fn run_batch(dir: &Path, deck: &str, files: &[(&str, &str)]) -> std::io::Result<Batch> {
    run_batch_limited(dir, deck, files, &Limits::default())
}

/// `run_batch` under `limits`.
pub fn run_batch_limited(dir: &Path, deck: &str, files: &[(&str, &str)], limits: &Limits) -> std::io::Result<Batch> {
    run_program("ngspice", dir, deck, files, limits)
}

/// `run_batch_limited` with the simulator's program name given (the tests
/// name one that is not there, to see that a missing simulator fails).
fn run_program(program: &str, dir: &Path, deck: &str, files: &[(&str, &str)], limits: &Limits) -> std::io::Result<Batch> {
    std::fs::create_dir_all(dir)?;
    std::fs::write(dir.join(".spiceinit"), crate::SPICEINIT)?;
    for (name, text) in files {
        std::fs::write(dir.join(name), text)?;
    }
    std::fs::write(dir.join("deck.cir"), deck)?;
    let log_path = dir.join("ngspice.log");
    let err_path = dir.join("ngspice.err");
    let out = std::fs::File::create(&log_path)?;
    let err = std::fs::File::create(&err_path)?;
    let mut cmd = std::process::Command::new(program);
    cmd.arg("-b")
        .arg("deck.cir")
        .current_dir(dir)
        // no .spiceinit or history from the user's home
        .env("HOME", dir)
        .env("OMP_NUM_THREADS", "1")
        .stdin(std::process::Stdio::null())
        .stdout(out)
        .stderr(err);
    let lim = *limits;
    // SAFETY: between fork and exec only setrlimit runs (async-signal-safe);
    // nothing is allocated and no lock is taken.
    unsafe {
        cmd.pre_exec(move || {
            let set = |res, v: u64| {
                let r = libc::rlimit { rlim_cur: v as libc::rlim_t, rlim_max: v as libc::rlim_t };
                if libc::setrlimit(res, &r) != 0 {
                    return Err(std::io::Error::last_os_error());
                }
                Ok(())
            };
            if let Some(m) = lim.mem_bytes {
                set(libc::RLIMIT_AS, m)?;
            }
            if let Some(l) = lim.log_bytes {
                set(libc::RLIMIT_FSIZE, l)?;
            }
            Ok(())
        });
    }
    let t0 = Instant::now();
    let mut child = match cmd.spawn() {
        Ok(c) => c,
        // exec itself could not map ngspice within the address-space limit
        Err(e) if e.raw_os_error() == Some(libc::ENOMEM) && limits.mem_bytes.is_some() => {
            let m = limits.mem_bytes.unwrap_or(0);
            let log = format!("ngspice could not start: {e}\n");
            let _ = std::fs::write(&log_path, &log);
            return Ok(Batch { ok: false, status: "not started".into(), log, cpu_s: 0.0, wall_s: t0.elapsed().as_secs_f64(), max_rss_kb: 0, stopped: Some(Stopped::Memory(m)) });
        }
        // a simulator that cannot start is an error naming it, never a pass
        Err(e) => return Err(std::io::Error::new(e.kind(), format!("cannot start {program} in {}: {e}", dir.display()))),
    };
    let pid = child.id() as libc::pid_t;
    let mut wstatus: libc::c_int = 0;
    // SAFETY: rusage is plain data, filled by the kernel.
    let mut ru: libc::rusage = unsafe { std::mem::zeroed() };
    let reaped = loop {
        // SAFETY: waits for our own child; the pointers are to live locals.
        let r = unsafe { libc::wait4(pid, &mut wstatus, 0, &mut ru) };
        if r == pid {
            break true;
        }
        let e = std::io::Error::last_os_error();
        if e.kind() != std::io::ErrorKind::Interrupted {
            break false;
        }
    };
    let wall_s = t0.elapsed().as_secs_f64();
    let (ok, status, signal) = if reaped {
        if libc::WIFEXITED(wstatus) {
            let code = libc::WEXITSTATUS(wstatus);
            (code == 0, format!("exit status: {code}"), None)
        } else if libc::WIFSIGNALED(wstatus) {
            let s = libc::WTERMSIG(wstatus);
            (false, format!("signal: {s}"), Some(s))
        } else {
            (false, format!("wait status {wstatus}"), None)
        }
    } else {
        // not reaped by wait4 (should not happen): fall back to std's wait,
        // without the child's own rusage
        let s = child.wait()?;
        (s.success(), s.to_string(), None)
    };
    let tv = |t: libc::timeval| t.tv_sec as f64 + t.tv_usec as f64 * 1e-6;
    let cpu_s = if reaped { tv(ru.ru_utime) + tv(ru.ru_stime) } else { 0.0 };
    let max_rss_kb = if reaped { ru.ru_maxrss.max(0) as u64 } else { 0 };
    // at most the log bound is read of each (the kernel kept the files to it anyway)
    let read = |p: &Path| -> std::io::Result<Vec<u8>> {
        let mut bytes = Vec::new();
        let f = std::fs::File::open(p)?;
        match limits.log_bytes {
            Some(l) => f.take(l).read_to_end(&mut bytes)?,
            None => (&f).read_to_end(&mut bytes)?,
        };
        Ok(bytes)
    };
    let (so, se) = (read(&log_path)?, read(&err_path)?);
    let full = so.len().max(se.len()) as u64;
    let mut log = String::from_utf8_lossy(&so).into_owned();
    if !log.is_empty() && !log.ends_with('\n') {
        log.push('\n');
    }
    log.push_str(&String::from_utf8_lossy(&se));
    let stopped = match (limits.log_bytes, limits.mem_bytes) {
        (Some(l), _) if signal == Some(libc::SIGXFSZ) || full >= l => Some(Stopped::Log(l)),
        (_, Some(m)) if !ok && log.contains("can't allocate") => Some(Stopped::Memory(m)),
        _ => None,
    };
    Ok(Batch { ok: ok && stopped.is_none(), status, log, cpu_s, wall_s, max_rss_kb, stopped })
}

#[cfg(test)]
mod tests {
    use super::*;

    /// ngspice on PATH, or the test fails saying so (never a silent pass).
    fn need_ngspice() {
        let ok = std::process::Command::new("ngspice").arg("--version").stdout(std::process::Stdio::null()).stderr(std::process::Stdio::null()).status().is_ok();
        assert!(ok, "no ngspice on PATH: these tests need it (README, Tools and packages)");
    }

    const RC: &str = "* rc\nV1 a 0 1\nR1 a b 1k\nC1 b 0 1n\n.control\nop\nlet x = v(b)\necho \"@@ x=$&x\"\n.endc\n.end\n";

    #[test]
    fn a_run_reports_its_own_cpu_and_log() {
        need_ngspice();
        let d = std::env::temp_dir().join(format!("kit-ngspice-{}", std::process::id()));
        let b = run_batch(&d, RC, &[]).unwrap();
        assert!(b.ok, "{}", b.log);
        assert!(b.log.contains("@@ x=1"), "{}", b.log);
        // seconds are a benchmark line, never a verdict: the run must have
        // a figure of its own (rusage of its pid), whatever its size
        assert!(b.cpu_s > 0.0 && b.cpu_s.is_finite() && b.wall_s > 0.0 && b.max_rss_kb > 0, "{b:?}");
        println!("bench: one op run of an RC deck: ngspice {:.3} core-s, {:.3} s wall, {} kB", b.cpu_s, b.wall_s, b.max_rss_kb);
        assert!(b.stopped.is_none());
        // the log bound: the kernel stops it, and the run says which bound
        let b = run_batch_limited(&d, RC, &[], &Limits { mem_bytes: None, log_bytes: Some(16) }).unwrap();
        assert!(!b.ok && b.stopped == Some(Stopped::Log(16)), "{b:?}");
        for f in ["ngspice.log", "ngspice.err"] {
            assert!(std::fs::metadata(d.join(f)).unwrap().len() <= 16, "{f}");
        }
        // the memory bound
        // (so little that exec or the loader may fail before ngspice can say so)
        let b = run_batch_limited(&d, RC, &[], &Limits { mem_bytes: Some(8 << 20), log_bytes: None }).unwrap();
        assert!(!b.ok && (b.stopped == Some(Stopped::Memory(8 << 20)) || b.status.starts_with("signal")), "{b:?}");
        std::fs::remove_dir_all(&d).ok();
    }

    /// A simulator that is not there is an error that names it.
    #[test]
    fn a_missing_simulator_fails_naming_it() {
        let d = std::env::temp_dir().join(format!("kit-ngspice-missing-{}", std::process::id()));
        let e = run_program("ngspice-not-on-this-machine", &d, RC, &[], &Limits::default()).unwrap_err();
        assert!(e.to_string().contains("cannot start ngspice-not-on-this-machine"), "{e}");
        std::fs::remove_dir_all(&d).ok();
    }

    /// Result lines on stdout stay whole while ngspice writes to stderr
    /// between them (in one shared file, block-buffered stdout was cut
    /// wherever a buffer boundary fell and stderr's text landed inside a
    /// result line).
    #[test]
    fn stderr_never_splits_a_result_line() {
        need_ngspice();
        let d = std::env::temp_dir().join(format!("kit-ngspice-split-{}", std::process::id()));
        // 400 result lines of ~60 bytes (some 24 kB: several stdout buffers),
        // each followed by an error message on stderr
        let deck = "* split\nV1 a 0 1\nR1 a 0 1k\n.control\nlet k = 0\ndowhile k < 400\necho \"@@ draw.some_long_result_name_for_padding.$&k=0.00012345678\"\nlet nothing = no_such_vector_here\nlet k = k + 1\nend\n.endc\n.end\n";
        let b = run_batch(&d, deck, &[]).unwrap();
        let whole = b.log.lines().filter(|l| l.starts_with("@@ draw.some_long_result_name_for_padding.") && l.ends_with("=0.00012345678")).count();
        assert_eq!(whole, 400, "{}", b.log);
        assert!(std::fs::read_to_string(d.join("ngspice.err")).unwrap().contains("no_such_vector_here"), "the errors went to stderr");
        std::fs::remove_dir_all(&d).ok();
    }
}
