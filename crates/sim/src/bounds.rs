//! Every bound on an ngspice run, in one place, each a count (never a
//! clock): a bench on a DUT that oscillates, forces tiny steps, eats memory
//! or prints without end stops at a bound and fails with a sentence naming
//! it, instead of hanging the grade.
//!
//! How each is enforced:
//! - points: `stop after N` at the top of the deck's `.control` block. It
//!   stays armed for every analysis of the deck and counts the points each
//!   one writes (ngspice's breakp.c compares the analysis's point count, so
//!   it fires once per analysis that reaches N). ngspice 45 ignores `itl5`
//!   (the old total-timepoint limit), so this is the count that bounds a
//!   transient. A stopped analysis prints `... simulation interrupted` and
//!   the deck goes on with a short vector: the run's figures are dropped.
//! - Newton iterations: `.option itl1 itl2 itl4`, the ngspice defaults,
//!   written last before `.control` so that a bench cannot raise them; and
//!   the iterations of the whole run, counted: `rusage totiter` is written
//!   just before the deck's `.endc`, and a run whose count (ngspice's
//!   `Total iterations` of the circuit as last loaded) is over
//!   `iterations` fails naming the bound. ngspice has no option that stops
//!   a run at an iteration count, so this one is held when the run ends;
//!   the points bound and itl4 cap what it can cost before then.
//! - memory: RLIMIT_AS on the process (kit::ngspice::Limits); ngspice then
//!   exits with `can't allocate`.
//! - log: RLIMIT_FSIZE on the process, which writes `ngspice.log` (stdout)
//!   and `ngspice.err` (stderr) itself;
//!   the runner reads at most that many bytes.

use anyhow::{bail, Result};

/// The bounds of one ngspice run.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Bounds {
    /// Points one analysis may write (`stop after`). The most any bench
    /// takes, counted from the `No. of Data Rows` ngspice prints after each
    /// analysis, every bench of benches/ota5t and benches/lab1_ota in its
    /// full form (`{{FULL}}` = 1) on the reference schematics at tt, ss and
    /// ff: lab1_ota settle and cm_step 93,026 (3.1 x 300 ns at 10 ps),
    /// slew 50,020, idd_tran 20,008, startup 1,027; ota5t step_large 50,020,
    /// step_small 48,760, idd_tran 5,008; the largest AC sweep 1,001 points,
    /// the largest DC sweep 5,001 (the short CI forms take a fifth of
    /// these). 400,000 is four times the largest: an analysis that gets
    /// there has been forced to steps four times finer than any bench asks
    /// for over its whole span, and stops after some tens of seconds at most.
    pub points: u64,
    /// Newton iterations of one run (ngspice's `Total iterations`, printed
    /// by `rusage totiter` as the deck ends), held when it ends.
    pub iterations: u64,
    /// Newton iterations for a DC operating point (`itl1`), ngspice's default.
    pub itl1: u32,
    /// Newton iterations per DC sweep point (`itl2`), ngspice's default.
    pub itl2: u32,
    /// Newton iterations per transient timepoint before the step is cut
    /// (`itl4`), ngspice's default.
    pub itl4: u32,
    /// Address space of one ngspice process, bytes. The largest bench
    /// (lab1_ota settle, full form) peaks at 99 MB resident with the cut
    /// library; ngspice with the kit's full library peaks at 79 MB resident
    /// on a small bench and cannot start below about 60 MB of address
    /// space. 2 GiB is twenty times the largest, and four processes at once
    /// (the shared machine's rule) stay within 8 GiB.
    pub mem_bytes: u64,
    /// Bytes of log one process may write. The largest log of a bench is
    /// the 300-run Monte Carlo of lab1_ota, 428,565 bytes (ota5t's:
    /// 188,322); 16 MiB is nearly forty times that.
    pub log_bytes: u64,
}

impl Default for Bounds {
    fn default() -> Bounds {
        Bounds::DEFAULT
    }
}

impl Bounds {
    /// `iterations`: ten per point of an analysis at the points bound, the
    /// cap itl4 puts on each point. A table's `[admit]` section sets
    /// `points` and `iterations` for its lab from its reference's counts
    /// (`with_counts`).
    pub const DEFAULT: Bounds = Bounds { points: 400_000, iterations: 4_000_000, itl1: 100, itl2: 50, itl4: 10, mem_bytes: 2 << 30, log_bytes: 16 << 20 };

    /// These bounds with a lab's own counts: points per analysis and
    /// iterations per run (a table's `[admit]` timepoints and iterations).
    pub fn with_counts(self, points: Option<u64>, iterations: Option<u64>) -> Bounds {
        Bounds { points: points.unwrap_or(self.points), iterations: iterations.unwrap_or(self.iterations), ..self }
    }

    /// The kernel's share: memory and log.
    pub fn limits(&self) -> kit::ngspice::Limits {
        kit::ngspice::Limits { mem_bytes: Some(self.mem_bytes), log_bytes: Some(self.log_bytes) }
    }

    /// The deck with the in-deck bounds written in: the iteration options
    /// just before the first `.control` line, `stop after` just after it.
    /// A deck without a `.control` block is refused (its analyses would run
    /// unbounded).
    pub fn apply(&self, deck: &str) -> Result<String> {
        let mut out = String::with_capacity(deck.len() + 128);
        let mut done = false;
        for line in deck.split_inclusive('\n') {
            let is_control = line.trim().eq_ignore_ascii_case(".control");
            if is_control && !done {
                out.push_str(&format!("* bounds (crates/sim/src/bounds.rs)\n.option itl1={} itl2={} itl4={}\n", self.itl1, self.itl2, self.itl4));
                out.push_str(line);
                if !line.ends_with('\n') {
                    out.push('\n');
                }
                out.push_str(&format!("stop after {}\n", self.points));
                done = true;
            } else {
                out.push_str(line);
            }
        }
        if !done {
            bail!("the deck has no `.control` line: every bench runs its analyses from a .control block, where the runner bounds them (benches/README.md)");
        }
        // the run's iteration count, printed as its control block ends
        let Some(endc) = out.to_ascii_lowercase().rfind("\n.endc") else {
            bail!("the deck has no `.endc` line after its `.control` block");
        };
        out.insert_str(endc + 1, "rusage totiter\n");
        Ok(out)
    }

    /// Which bound stopped a run, in words, or `None`.
    pub fn hit(&self, b: &kit::ngspice::Batch) -> Option<String> {
        match b.stopped {
            Some(kit::ngspice::Stopped::Memory(n)) => {
                return Some(format!("stopped at the memory bound of {n} bytes (Bounds::mem_bytes): ngspice could not allocate more"));
            }
            Some(kit::ngspice::Stopped::Log(n)) => {
                return Some(format!("stopped at the log bound of {n} bytes (Bounds::log_bytes): ngspice printed more than any bench does"));
            }
            None => {}
        }
        if b.log.contains("simulation interrupted") || b.log.contains("condition met: stop") {
            return Some(format!(
                "stopped at the bound of {} points per analysis (Bounds::points; a table's [admit] timepoints): an analysis took more timepoints than any bench needs (a DUT that oscillates or forces tiny steps); its figures are left out",
                self.points
            ));
        }
        if let Some(n) = iterations(&b.log).filter(|n| *n > self.iterations) {
            return Some(format!(
                "the run took {n} Newton iterations, over the bound of {} (Bounds::iterations; a table's [admit] iterations): a DUT that oscillates or hardly converges; its figures are left out",
                self.iterations
            ));
        }
        None
    }
}

/// The largest `Total iterations = N` a log holds.
pub fn iterations(log: &str) -> Option<u64> {
    log.lines().filter_map(|l| l.trim().strip_prefix("Total iterations = ")).filter_map(|n| n.trim().parse().ok()).max()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bounds_go_around_the_control_block() {
        let d = "* t\nR1 a 0 1\n.control\ntran 1n 1u\n.endc\n.end\n";
        let b = Bounds::DEFAULT.apply(d).unwrap();
        assert!(b.contains(".option itl1=100 itl2=50 itl4=10\n.control\nstop after 400000\ntran 1n 1u\nrusage totiter\n.endc\n"), "{b}");
        assert!(Bounds::DEFAULT.apply("* t\nR1 a 0 1\n.end\n").is_err());
    }

    #[test]
    fn a_stopped_run_names_its_bound() {
        let batch = |log: &str, stopped| kit::ngspice::Batch { ok: true, status: "exit status: 0".into(), log: log.into(), cpu_s: 0.0, wall_s: 0.0, max_rss_kb: 0, stopped };
        let b = Bounds::DEFAULT;
        assert!(b.hit(&batch("1 : condition met: stop  after 400000\ntran simulation interrupted\n", None)).unwrap().contains("400000 points per analysis"));
        assert!(b.hit(&batch("", Some(kit::ngspice::Stopped::Log(16)))).unwrap().contains("log bound of 16 bytes"));
        assert!(b.hit(&batch("Error: malloc: can't allocate 256 bytes.", Some(kit::ngspice::Stopped::Memory(99)))).unwrap().contains("memory bound of 99"));
        assert!(b.hit(&batch("@@ x=1\n", None)).is_none());
        let b = Bounds { iterations: 500, ..b };
        assert!(b.hit(&batch("Total iterations = 500\n", None)).is_none());
        assert!(b.hit(&batch("Total iterations = 12\nTotal iterations = 501\n", None)).unwrap().contains("501 Newton iterations, over the bound of 500"));
    }

    /// Every default bound's value, typed here: a bound that grows (or
    /// shrinks) must change this test and the reason beside it.
    #[test]
    fn the_default_bounds_are_pinned() {
        let d = Bounds::DEFAULT;
        assert_eq!(d.points, 400_000);
        assert_eq!(d.iterations, 4_000_000);
        assert_eq!((d.itl1, d.itl2, d.itl4), (100, 50, 10));
        assert_eq!(d.mem_bytes, 2_147_483_648);
        assert_eq!(d.log_bytes, 16_777_216);
        assert_eq!(Bounds::default(), d);
        let t = d.with_counts(Some(1000), Some(20_000));
        assert_eq!((t.points, t.iterations, t.mem_bytes), (1000, 20_000, d.mem_bytes));
        assert_eq!(d.with_counts(None, None), d);
    }
}
