//! The gradebook: a class of submissions graded against one table into one
//! CSV (a row per submission) and a JSON beside it with every grade whole.
//!
//! - The class is every netlist under a folder (by its name's ending,
//!   `NETLIST_ENDINGS`; folders below it too; names starting with `.` are
//!   left out, and so is every other file, each listed in the JSON).
//! - Each submission is graded as `umcheck` grades one (`check_run_mc`) in a
//!   run folder of its own, at most `jobs` ngspice processes at once for the
//!   whole class (`sim::cap_slots`). A refusal, an ngspice crash or a run
//!   stopped at a count bound is a row like any other; only the checker
//!   failing on a submission (it could not write its run folder, say) is an
//!   `error` row, which is never stored and so is tried again next time.
//! - Each grade is stored as soon as it is made (`<state>/results/`, written
//!   whole and renamed into place), keyed by the file's path in the class,
//!   its sha256, the table and the grade's options. A run that is
//!   interrupted and started again grades only what has no stored result;
//!   the CSV and JSON are written at the end from the stored results alone,
//!   so they are the same bytes however many runs made them.
//! - `Shard { index, count }` grades the class's files `index`, `index +
//!   count`, ... in name order; `merge` joins the shards' JSONs into the
//!   gradebook one run writes, checking that they are one class, one table,
//!   and every shard once.
//!
//! Nothing that differs between two runs of the same grades enters the
//! CSV or the JSON: no time, no cost, no absolute path (the run folder reads
//! `<run>`, the class folder is left out of every file name).

use crate::{check_run_mc, Admit, McPlan, Report};
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use serde_json::Value;
use sha2::{Digest, Sha256};
use spec::{Kind, SpecTable};
use std::collections::{BTreeMap, BTreeSet, VecDeque};
use std::path::{Path, PathBuf};
use std::sync::Mutex;

/// The endings of a netlist's file name (case-insensitive).
pub const NETLIST_ENDINGS: &[&str] = &["spice", "sp", "cir", "net", "spi", "ckt"];

/// The gradebook's format (the JSON's `gradebook` field).
pub const FORMAT: u32 = 1;

/// A class: its folder (absolute) and its files, each by its path below
/// the folder (`/`-separated), in byte order of that path.
#[derive(Debug, Clone, PartialEq)]
pub struct Class {
    pub dir: PathBuf,
    pub files: Vec<String>,
    /// files that are not netlists by their name, and names starting with `.`
    pub left_out: Vec<String>,
}

fn is_netlist_name(name: &str) -> bool {
    name.rsplit_once('.').is_some_and(|(stem, ext)| !stem.is_empty() && NETLIST_ENDINGS.iter().any(|e| ext.eq_ignore_ascii_case(e)))
}

/// Every netlist under `dir` (folders below it too; a symbolic link to a
/// folder is not followed, one to a file is a submission that admission
/// judges).
pub fn list_class(dir: &Path) -> Result<Class> {
    let meta = std::fs::metadata(dir).with_context(|| format!("the class folder {} cannot be read", dir.display()))?;
    if !meta.is_dir() {
        bail!("{} is not a folder", dir.display());
    }
    // absolute, so that the folder can be told apart in every message and
    // left out of it (`grade_one`)
    let dir = &dir.canonicalize().with_context(|| format!("the class folder {} cannot be read", dir.display()))?;
    let mut files = Vec::new();
    let mut left_out = Vec::new();
    let mut todo: VecDeque<(PathBuf, String)> = VecDeque::from([(dir.to_path_buf(), String::new())]);
    while let Some((d, rel)) = todo.pop_front() {
        let entries = std::fs::read_dir(&d).with_context(|| format!("cannot list {}", d.display()))?;
        for e in entries {
            let e = e.with_context(|| format!("cannot list {}", d.display()))?;
            let name = e.file_name().to_string_lossy().into_owned();
            let r = if rel.is_empty() { name.clone() } else { format!("{rel}/{name}") };
            let ft = e.file_type().with_context(|| format!("cannot read {}", e.path().display()))?;
            if name.starts_with('.') {
                left_out.push(r);
            } else if ft.is_dir() {
                todo.push_back((e.path(), r));
            } else if is_netlist_name(&name) {
                files.push(r);
            } else {
                left_out.push(r);
            }
        }
    }
    files.sort();
    left_out.sort();
    Ok(Class { dir: dir.to_path_buf(), files, left_out })
}

/// The `index`-th of `count` slices of a class (`--shard index/count`).
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub struct Shard {
    pub index: usize,
    pub count: usize,
}

impl Shard {
    /// `I/N`, 0 <= I < N.
    pub fn parse(s: &str) -> Result<Shard> {
        let (i, n) = s.split_once('/').with_context(|| format!("a shard is I/N (the I-th of N, counted from 0), not `{s}`"))?;
        let (index, count): (usize, usize) = (i.trim().parse().with_context(|| format!("shard `{s}`: {i} is not a count"))?, n.trim().parse().with_context(|| format!("shard `{s}`: {n} is not a count"))?);
        if count == 0 || index >= count {
            bail!("shard `{s}`: I/N needs 0 <= I < N");
        }
        Ok(Shard { index, count })
    }

    /// The shard of the file at this position of the class (name order):
    /// dealt round, so that every shard gets as many files, give or take one.
    pub fn holds(&self, position: usize) -> bool {
        position % self.count == self.index
    }
}

/// What a class is graded with.
pub struct Setup<'a> {
    pub kit: &'a kit::Kit,
    pub table_path: PathBuf,
    pub table: &'a SpecTable,
    pub how: Admit,
    pub mc: McPlan,
    /// ngspice processes at once, for the whole class
    pub jobs: usize,
    /// where results and run folders go (`state_dir_for`)
    pub state: PathBuf,
}

/// The folder beside a gradebook that holds its stored results and run
/// folders: `gradebook.csv` -> `gradebook.runs/`.
pub fn state_dir_for(out_csv: &Path) -> PathBuf {
    let stem = out_csv.file_stem().map(|s| s.to_string_lossy().into_owned()).unwrap_or_else(|| "gradebook".into());
    out_csv.with_file_name(format!("{stem}.runs"))
}

/// The JSON beside a gradebook's CSV: `gradebook.csv` -> `gradebook.json`.
pub fn json_path_for(out_csv: &Path) -> PathBuf {
    out_csv.with_extension("json")
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|b| format!("{b:02x}")).collect()
}

/// sha256 of bytes, in hex.
pub fn sha256_hex(bytes: &[u8]) -> String {
    hex(&Sha256::digest(bytes))
}

/// The files of a folder, sorted by name, into a hash (a missing folder
/// hashes as one).
fn hash_folder(h: &mut Sha256, dir: &Path) -> Result<()> {
    h.update(format!("folder {}\n", dir.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default()));
    let Ok(rd) = std::fs::read_dir(dir) else {
        h.update("missing\n");
        return Ok(());
    };
    let mut names: Vec<PathBuf> = rd.filter_map(|e| e.ok()).map(|e| e.path()).filter(|p| p.is_file()).collect();
    names.sort();
    for p in names {
        let bytes = std::fs::read(&p).with_context(|| format!("cannot read {}", p.display()))?;
        h.update(format!("file {} {}\n", p.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default(), bytes.len()));
        h.update(&bytes);
    }
    Ok(())
}

/// The table's hash: the table file and everything a grade against it
/// reads besides the netlist (its benches, the shared bench files, and the
/// op-amp table and benches its `[noise]` section names). A changed limit,
/// bench or corner is another table: nothing stored under the old one is
/// taken for it.
pub fn table_hash(table_path: &Path, table: &SpecTable) -> Result<String> {
    let mut h = Sha256::new();
    h.update(format!("umcheck gradebook {FORMAT}\n"));
    let t = std::fs::read(table_path).with_context(|| format!("cannot read {}", table_path.display()))?;
    h.update(format!("table {}\n", t.len()));
    h.update(&t);
    hash_folder(&mut h, &table.bench_dir())?;
    hash_folder(&mut h, &table.root.join("benches").join("common"))?;
    if let Some(n) = &table.noise {
        let p = table.root.join("specs").join(format!("{}.toml", n.opamp.table));
        let t = std::fs::read(&p).with_context(|| format!("cannot read {}", p.display()))?;
        h.update(format!("opamp table {}\n", t.len()));
        h.update(&t);
        hash_folder(&mut h, &table.root.join("benches").join(&n.opamp.table))?;
    }
    Ok(hex(&h.finalize()))
}

/// The options of a grade that change it, as the gradebook shows them (the
/// staff's seed only as set or not).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Options {
    pub extracted: bool,
    /// draws asked for (`--mc-runs`); none: the table's
    pub mc_runs: Option<u32>,
    pub mc_seed_set: bool,
}

impl Setup<'_> {
    fn options(&self) -> Options {
        Options { extracted: self.how == Admit::Extracted, mc_runs: self.mc.runs, mc_seed_set: self.mc.seed.is_some() }
    }

    /// The key a grade is stored under: the table, the options (the seed's
    /// value too: a grade under another seed is another grade), the file's
    /// path in the class and its hash.
    fn result_key(&self, table: &str, file: &str, sha: &str) -> String {
        let mut h = Sha256::new();
        h.update(format!("table {table}\nextracted {}\nmc_runs {:?}\nmc_seed {:?}\nfull_near_limit {}\nfile {} {file}\nsha256 {sha}\n", self.how == Admit::Extracted, self.mc.runs, self.mc.seed, self.mc.full_near_limit, file.len()));
        hex(&h.finalize())
    }
}

/// One column group of the CSV: a binding row (its worst figure and pass
/// or fail) or a stretch row (its worst figure).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Column {
    pub row: String,
    pub kind: String,
    pub unit: String,
    /// "min" or "max"
    pub sense: String,
    pub limit: f64,
}

/// The rows a gradebook shows: every built binding and stretch row, in the
/// table's order (compared rows are not graded).
pub fn columns(table: &SpecTable) -> Vec<Column> {
    table
        .rows
        .iter()
        .filter(|r| r.built() && matches!(r.kind, Kind::Binding | Kind::Stretch))
        .map(|r| Column {
            row: r.id.clone(),
            kind: r.kind.name().to_string(),
            unit: r.unit.clone(),
            sense: match r.sense {
                spec::Sense::Min => "min".into(),
                spec::Sense::Max => "max".into(),
            },
            limit: r.limit,
        })
        .collect()
}

/// A row's worst over its grades (its corners, or the Monte Carlo): the
/// grade of least margin; one without a figure is worst of all (it fails).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Worst {
    pub row: String,
    /// the figure (none: some corner gave none)
    pub value: Option<f64>,
    /// where it was (the first corner without a figure, when one gave none)
    pub corner: String,
    /// every grade of the row passes
    pub pass: bool,
}

/// The worst grade of each column's row (`columns`), in their order; a row
/// with no grade at all (a refused netlist) is left out.
pub fn worst_rows(cols: &[Column], grades: &[spec::Grade]) -> Vec<Worst> {
    let mut out = Vec::new();
    for c in cols {
        let gs: Vec<&spec::Grade> = grades.iter().filter(|g| g.row == c.row).collect();
        if gs.is_empty() {
            continue;
        }
        let pass = gs.iter().all(|g| g.pass);
        let worst = match gs.iter().find(|g| g.margin.is_none() || g.value.is_none()) {
            Some(g) => Worst { row: c.row.clone(), value: None, corner: g.corner.clone(), pass },
            None => {
                // least margin first; on a tie the first corner of the table
                let mut w = gs[0];
                for g in &gs[1..] {
                    if g.margin.unwrap_or(f64::INFINITY) < w.margin.unwrap_or(f64::INFINITY) {
                        w = g;
                    }
                }
                Worst { row: c.row.clone(), value: w.value, corner: w.corner.clone(), pass }
            }
        };
        out.push(worst);
    }
    out
}

/// A submission's grade as the gradebook keeps it.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Entry {
    /// its path below the class folder
    pub file: String,
    /// sha256 of its bytes (empty when it could not be read)
    pub sha256: String,
    /// pass, fail, refused, or error (the checker could not grade it)
    pub verdict: String,
    /// why it is refused, stopped at a bound, or has bench errors, or why
    /// the checker could not grade it; empty for a clean grade
    pub reason: String,
    /// each column's row at its worst
    pub rows: Vec<Worst>,
    /// the whole grade (`Report`), its run folder written `<run>`; none for
    /// an error
    pub report: Value,
}

/// A stored result: an entry and what it was graded against.
#[derive(Debug, Clone, Serialize, Deserialize)]
struct Stored {
    table_sha256: String,
    options: Options,
    entry: Entry,
}

/// The gradebook (the JSON beside the CSV), or one shard's part of it.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Gradebook {
    pub gradebook: u32,
    pub block: String,
    pub table_sha256: String,
    pub options: Options,
    pub columns: Vec<Column>,
    /// every netlist of the class, and what was left out
    pub class_files: Vec<String>,
    pub left_out: Vec<String>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub shard: Option<Shard>,
    pub summary: Summary,
    pub submissions: Vec<Entry>,
}

/// Counts of the submissions by verdict.
#[derive(Debug, Clone, Default, PartialEq, Serialize, Deserialize)]
pub struct Summary {
    pub submissions: usize,
    pub pass: usize,
    pub fail: usize,
    pub refused: usize,
    pub error: usize,
}

impl Summary {
    fn of(entries: &[Entry]) -> Summary {
        let n = |v: &str| entries.iter().filter(|e| e.verdict == v).count();
        Summary { submissions: entries.len(), pass: n("pass"), fail: n("fail"), refused: n("refused"), error: n("error") }
    }
}

/// Every string in a JSON value with `from` replaced by `to`.
fn replace_in(v: &mut Value, from: &str, to: &str) {
    match v {
        Value::String(s) if s.contains(from) => *s = s.replace(from, to),
        Value::Array(a) => a.iter_mut().for_each(|x| replace_in(x, from, to)),
        Value::Object(o) => o.values_mut().for_each(|x| replace_in(x, from, to)),
        _ => {}
    }
}

/// The verdict and the reason of a report.
fn verdict_of(r: &Report) -> (String, String) {
    if let Some(why) = &r.rejected {
        return ("refused".into(), why.clone());
    }
    let mut why = Vec::new();
    if let Some(m) = &r.measured {
        if !m.bounds_hit.is_empty() {
            why.push(format!("stopped at a bound: {}", m.bounds_hit.join("; ")));
        }
        match m.errors.len() {
            0 => {}
            1 => why.push(format!("bench error: {}", m.errors[0])),
            n => why.push(format!("{n} bench errors, the first: {}", m.errors[0])),
        }
    }
    (if r.pass() { "pass" } else { "fail" }.into(), why.join("; "))
}

/// Grade one file of the class in its run folder: an entry, never a stop.
fn grade_one(s: &Setup, class_dir: &Path, file: &str, sha: &str, run: &Path, cost: &mut Option<sim::RunStats>) -> Entry {
    let path = class_dir.join(file);
    let cols = columns(s.table);
    let error = |why: String| Entry { file: file.to_string(), sha256: sha.to_string(), verdict: "error".into(), reason: why, rows: Vec::new(), report: Value::Null };
    // a run folder left by an interrupted grade is started afresh
    if run.exists() {
        if let Err(e) = std::fs::remove_dir_all(run) {
            return error(format!("the checker could not clear its run folder: {e}"));
        }
    }
    let graded = std::panic::catch_unwind(std::panic::AssertUnwindSafe(|| check_run_mc(s.kit, s.table, &path, s.how, run, s.jobs, s.mc, sim::Purpose::Grade)));
    let report = match graded {
        Ok(Ok((r, st))) => {
            *cost = st;
            r
        }
        Ok(Err(e)) => return error(format!("the checker could not grade it: {e:#}")),
        Err(p) => {
            let what = p.downcast_ref::<String>().cloned().or_else(|| p.downcast_ref::<&str>().map(|x| x.to_string())).unwrap_or_default();
            return error(format!("the checker panicked grading it: {what}"));
        }
    };
    let (verdict, reason) = verdict_of(&report);
    let rows = worst_rows(&cols, &report.grades);
    let mut report = report;
    report.netlist = file.to_string();
    let mut v = serde_json::to_value(&report).unwrap_or(Value::Null);
    let mut reason = Value::String(reason);
    // nothing of where it ran: the run folder, then the class folder
    let mut wheres: Vec<(String, String)> = Vec::new();
    if let Ok(abs) = run.canonicalize() {
        wheres.push((abs.display().to_string(), "<run>".into()));
    }
    wheres.push((run.display().to_string(), "<run>".into()));
    // (the class folder is absolute: `list_class`)
    wheres.push((format!("{}/", class_dir.display()), String::new()));
    for (from, to) in &wheres {
        if !from.is_empty() && from != "/" {
            replace_in(&mut v, from, to);
            replace_in(&mut reason, from, to);
        }
    }
    Entry { file: file.to_string(), sha256: sha.to_string(), verdict, reason: reason.as_str().unwrap_or_default().to_string(), rows, report: v }
}

/// What a class's grading did, for the cost line (never in the gradebook).
#[derive(Debug, Clone, Default)]
pub struct Progress {
    pub total: usize,
    pub done: usize,
    /// of `done`, taken from an earlier run's stored results
    pub stored: usize,
    pub pass: usize,
    pub fail: usize,
    pub refused: usize,
    pub error: usize,
}

impl Progress {
    /// The progress line: done / total, passes, fails, refusals.
    pub fn line(&self) -> String {
        let errors = if self.error > 0 { format!(", {} errors", self.error) } else { String::new() };
        let stored = if self.stored > 0 { format!(" ({} from earlier runs)", self.stored) } else { String::new() };
        format!("graded {}/{}{stored}: {} pass, {} fail, {} refused{errors}", self.done, self.total, self.pass, self.fail, self.refused)
    }

    fn count(&mut self, e: &Entry, stored: bool) {
        self.done += 1;
        if stored {
            self.stored += 1;
        }
        match e.verdict.as_str() {
            "pass" => self.pass += 1,
            "fail" => self.fail += 1,
            "refused" => self.refused += 1,
            _ => self.error += 1,
        }
    }
}

/// Read a file and hash it; a file that cannot be read hashes empty (its
/// grade is admission's refusal). A symbolic link that leads out of its
/// folder (which admission refuses) is never followed: its hash is that of
/// the words naming where it points.
fn file_sha(path: &Path) -> String {
    if std::fs::symlink_metadata(path).is_ok_and(|m| m.file_type().is_symlink()) {
        let folder = path.parent().and_then(|p| p.canonicalize().ok());
        let target = path.canonicalize().ok();
        if folder.is_none() || target.as_deref().and_then(Path::parent) != folder.as_deref() {
            let to = std::fs::read_link(path).map(|t| t.display().to_string()).unwrap_or_default();
            return sha256_hex(format!("symbolic link to {to}").as_bytes());
        }
    }
    std::fs::read(path).map(|b| sha256_hex(&b)).unwrap_or_default()
}

/// Write a file whole: to a temporary name beside it, then renamed into
/// place (a reader, or a run after an interruption, sees all or nothing).
pub fn write_whole(path: &Path, bytes: &[u8]) -> Result<()> {
    let dir = path.parent().filter(|p| !p.as_os_str().is_empty()).unwrap_or(Path::new("."));
    std::fs::create_dir_all(dir).with_context(|| format!("cannot create {}", dir.display()))?;
    let name = path.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default();
    let tmp = dir.join(format!(".{name}.{}.{:?}.tmp", std::process::id(), std::thread::current().id()));
    std::fs::write(&tmp, bytes).with_context(|| format!("cannot write {}", tmp.display()))?;
    std::fs::rename(&tmp, path).with_context(|| format!("cannot rename {} to {}", tmp.display(), path.display()))?;
    Ok(())
}

/// A stored result that is whole and is this table's, these options' and
/// this file's.
fn load_stored(p: &Path, table: &str, opts: &Options, file: &str, sha: &str) -> Option<Entry> {
    let text = std::fs::read(p).ok()?;
    let st: Stored = serde_json::from_slice(&text).ok()?;
    (st.table_sha256 == table && st.options == *opts && st.entry.file == file && st.entry.sha256 == sha).then_some(st.entry)
}

/// An exclusive lock on a gradebook's folder of stored grades, held while a
/// class is graded into it: two runs into one gradebook at once would
/// grade the same files into the same run folders. Released when dropped
/// (and by the kernel when the process ends, however it ends).
pub struct Lock {
    _file: std::fs::File,
}

impl Lock {
    pub fn take(state: &Path) -> Result<Lock> {
        use std::os::unix::io::AsRawFd;
        std::fs::create_dir_all(state).with_context(|| format!("cannot create {}", state.display()))?;
        let p = state.join("lock");
        let f = std::fs::OpenOptions::new().create(true).truncate(false).write(true).open(&p).with_context(|| format!("cannot open {}", p.display()))?;
        // SAFETY: flock on a descriptor this function owns
        if unsafe { libc::flock(f.as_raw_fd(), libc::LOCK_EX | libc::LOCK_NB) } != 0 {
            bail!("another umcheck is grading into {} now (it holds {}): give this run another --out", state.display(), p.display());
        }
        Ok(Lock { _file: f })
    }
}

/// Grade a class (or one shard of it) against the setup's table: every file
/// without a stored result is graded, at most `jobs` ngspice processes at
/// once in all; `progress` is called after each file. Returns the
/// gradebook (the shard's part of it, for a shard).
pub fn grade_class(s: &Setup, class: &Class, shard: Option<Shard>, progress: &mut (dyn FnMut(&Progress) + Send)) -> Result<Gradebook> {
    let _lock = Lock::take(&s.state)?;
    let table = table_hash(&s.table_path, s.table)?;
    let opts = s.options();
    let results = s.state.join("results");
    // absolute, so that the run folders can be told apart in every message
    // and written `<run>` (`grade_one`)
    let runs = std::path::absolute(s.state.join("runs")).with_context(|| format!("cannot make {} absolute", s.state.display()))?;
    std::fs::create_dir_all(&results).with_context(|| format!("cannot create {}", results.display()))?;
    let mine: Vec<&String> = class.files.iter().enumerate().filter(|(i, _)| shard.is_none_or(|sh| sh.holds(*i))).map(|(_, f)| f).collect();
    sim::cap_slots(s.jobs);
    let mut prog = Progress { total: mine.len(), ..Progress::default() };
    // what is stored already
    let mut todo: VecDeque<(String, String, PathBuf)> = VecDeque::new();
    for f in &mine {
        let sha = file_sha(&class.dir.join(f.as_str()));
        let key = s.result_key(&table, f, &sha);
        let p = results.join(format!("{key}.json"));
        match load_stored(&p, &table, &opts, f, &sha) {
            Some(e) => prog.count(&e, true),
            None => todo.push_back((f.to_string(), sha, p)),
        }
    }
    progress(&prog);
    let todo = Mutex::new(todo);
    let prog = Mutex::new(prog);
    let progress = Mutex::new(progress);
    let failed: Mutex<Vec<String>> = Mutex::new(Vec::new());
    let workers = s.jobs.clamp(1, sim::slots());
    // each grade's cost, a line per grade made by a run (file, verdict,
    // ngspice processes, ngspice and checker core-seconds, wall seconds)
    let costs = s.state.join("costs.tsv");
    let costs_lock = Mutex::new(());
    std::thread::scope(|sc| {
        for _ in 0..workers {
            sc.spawn(|| loop {
                let next = todo.lock().unwrap_or_else(|e| e.into_inner()).pop_front();
                let Some((file, sha, path)) = next else { break };
                let key = path.file_stem().map(|k| k.to_string_lossy().into_owned()).unwrap_or_default();
                let run = runs.join(&key[..16.min(key.len())]);
                let mut cost = None;
                let e = grade_one(s, &class.dir, &file, &sha, &run, &mut cost);
                if let Some(c) = cost {
                    // what each grade cost, beside the gradebook (never in it)
                    let line = format!("{file}\t{}\t{}\t{:.3}\t{:.3}\t{:.3}\n", e.verdict, c.processes, c.ngspice_cpu_s, c.checker_cpu_s, c.wall_s);
                    let _g = costs_lock.lock().unwrap_or_else(|x| x.into_inner());
                    use std::io::Write as _;
                    let _ = std::fs::OpenOptions::new().create(true).append(true).open(&costs).and_then(|mut f| f.write_all(line.as_bytes()));
                }
                if e.verdict != "error" {
                    let st = Stored { table_sha256: table.clone(), options: opts.clone(), entry: e.clone() };
                    let bytes = serde_json::to_vec_pretty(&st).unwrap_or_default();
                    if let Err(err) = write_whole(&path, &bytes) {
                        failed.lock().unwrap_or_else(|x| x.into_inner()).push(format!("{file}: {err:#}"));
                    }
                } else {
                    // kept for this run's gradebook only: tried again next run
                    let st = Stored { table_sha256: table.clone(), options: opts.clone(), entry: e.clone() };
                    let _ = write_whole(&path.with_extension("error.json"), &serde_json::to_vec_pretty(&st).unwrap_or_default());
                }
                let mut pg = prog.lock().unwrap_or_else(|x| x.into_inner());
                pg.count(&e, false);
                (progress.lock().unwrap_or_else(|x| x.into_inner()))(&pg);
            });
        }
    });
    let failed = failed.into_inner().unwrap_or_else(|e| e.into_inner());
    if !failed.is_empty() {
        bail!("grades could not be stored: {}", failed.join("; "));
    }
    // the gradebook from what is stored, read back the same way for every file
    let mut entries = Vec::new();
    for f in &mine {
        let sha = file_sha(&class.dir.join(f.as_str()));
        let key = s.result_key(&table, f, &sha);
        let p = results.join(format!("{key}.json"));
        let e = match load_stored(&p, &table, &opts, f, &sha) {
            Some(e) => e,
            None => {
                let pe = p.with_extension("error.json");
                let e = load_stored(&pe, &table, &opts, f, &sha).with_context(|| format!("{f}: no grade was stored for it (was the file changed while the class was graded?)"))?;
                let _ = std::fs::remove_file(&pe);
                e
            }
        };
        entries.push(e);
    }
    Ok(Gradebook {
        gradebook: FORMAT,
        block: s.table.block.name.clone(),
        table_sha256: table,
        options: opts,
        columns: columns(s.table),
        class_files: class.files.clone(),
        left_out: class.left_out.clone(),
        shard,
        summary: Summary::of(&entries),
        submissions: entries,
    })
}

/// A figure as the CSV gives it: the shortest text that reads back as the
/// same number, in the row's unit without prefix; empty for none.
fn figure(v: Option<f64>) -> String {
    v.map(|x| format!("{x}")).unwrap_or_default()
}

/// The CSV: a header, then one row per submission in the class's order:
/// file, sha256, verdict, each binding row's worst figure and pass or fail,
/// each stretch row's worst figure, the reason.
pub fn csv_text(g: &Gradebook) -> Result<Vec<u8>> {
    let mut w = csv::WriterBuilder::new().terminator(csv::Terminator::Any(b'\n')).from_writer(Vec::new());
    let mut head: Vec<String> = vec!["file".into(), "sha256".into(), "verdict".into()];
    for c in &g.columns {
        let unit = if c.unit.is_empty() { String::new() } else { format!(" [{}]", c.unit) };
        head.push(format!("{}{unit}", c.row));
        if c.kind == "binding" {
            head.push(format!("{} pass", c.row));
        }
    }
    head.push("reason".into());
    w.write_record(&head)?;
    for e in &g.submissions {
        let mut rec: Vec<String> = vec![e.file.clone(), e.sha256.clone(), e.verdict.clone()];
        let by: BTreeMap<&str, &Worst> = e.rows.iter().map(|r| (r.row.as_str(), r)).collect();
        for c in &g.columns {
            let r = by.get(c.row.as_str());
            rec.push(figure(r.and_then(|r| r.value)));
            if c.kind == "binding" {
                rec.push(r.map(|r| if r.pass { "pass" } else { "fail" }.to_string()).unwrap_or_default());
            }
        }
        rec.push(e.reason.clone());
        w.write_record(&rec)?;
    }
    w.into_inner().map_err(|e| anyhow::anyhow!("cannot write the CSV: {e}"))
}

/// The JSON's text.
pub fn json_text(g: &Gradebook) -> Vec<u8> {
    let mut v = serde_json::to_vec_pretty(g).unwrap_or_default();
    v.push(b'\n');
    v
}

/// Write the CSV at `out` and the JSON beside it, each whole.
pub fn write(g: &Gradebook, out: &Path) -> Result<()> {
    write_whole(out, &csv_text(g)?)?;
    write_whole(&json_path_for(out), &json_text(g))
}

/// Join shards' gradebooks (their JSONs) into the class's: they must be of
/// one table, one set of options and one class, each of `count` shards
/// once, each holding exactly its slice.
pub fn merge(parts: &[Gradebook]) -> Result<Gradebook> {
    let Some(first) = parts.first() else { bail!("nothing to merge") };
    let count = first.shard.map(|s| s.count).with_context(|| "the first gradebook is not a shard's (no `shard`): merge joins the JSONs that `--shard I/N` wrote")?;
    let mut seen = BTreeSet::new();
    for p in parts {
        let Some(sh) = p.shard else { bail!("a gradebook without `shard` among the shards: merge joins the JSONs that `--shard I/N` wrote") };
        if p.gradebook != first.gradebook || p.block != first.block || p.table_sha256 != first.table_sha256 || p.options != first.options || p.columns != first.columns {
            bail!("shard {}/{} was graded against another table or with other options than shard {}/{}", sh.index, sh.count, first.shard.map(|s| s.index).unwrap_or(0), count);
        }
        if p.class_files != first.class_files || p.left_out != first.left_out {
            bail!("shard {}/{} was graded on another class (its files differ)", sh.index, sh.count);
        }
        if sh.count != count {
            bail!("shards of {} and of {} slices", count, sh.count);
        }
        if !seen.insert(sh.index) {
            bail!("shard {}/{} is given twice", sh.index, count);
        }
        let want: Vec<&String> = first.class_files.iter().enumerate().filter(|(i, _)| sh.holds(*i)).map(|(_, f)| f).collect();
        let got: Vec<&String> = p.submissions.iter().map(|e| &e.file).collect();
        if want != got {
            bail!("shard {}/{} does not hold its slice of the class ({} files where {} belong to it)", sh.index, count, got.len(), want.len());
        }
    }
    let missing: Vec<String> = (0..count).filter(|i| !seen.contains(i)).map(|i| format!("{i}/{count}")).collect();
    if !missing.is_empty() {
        bail!("shard {} missing: a merged gradebook holds the whole class", missing.join(", "));
    }
    let by: BTreeMap<&str, &Entry> = parts.iter().flat_map(|p| p.submissions.iter()).map(|e| (e.file.as_str(), e)).collect();
    let entries: Vec<Entry> = first.class_files.iter().map(|f| by[f.as_str()].clone()).collect();
    Ok(Gradebook { shard: None, summary: Summary::of(&entries), submissions: entries, ..first.clone() })
}

/// Read a gradebook's JSON.
pub fn read(path: &Path) -> Result<Gradebook> {
    let bytes = std::fs::read(path).with_context(|| format!("cannot read {}", path.display()))?;
    let g: Gradebook = serde_json::from_slice(&bytes).with_context(|| format!("{} is not a gradebook's JSON", path.display()))?;
    if g.gradebook != FORMAT {
        bail!("{}: gradebook format {} (this checker writes {FORMAT})", path.display(), g.gradebook);
    }
    Ok(g)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn lab1() -> SpecTable {
        SpecTable::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../../specs/lab1_ota.toml")).unwrap()
    }

    fn grade(row: &str, corner: &str, value: Option<f64>, t: &SpecTable) -> spec::Grade {
        t.row(row).unwrap().grade(corner, value)
    }

    /// The worst of a row over its corners is its least margin, for a min
    /// row and a max row, with the corners in either order; a corner
    /// without a figure is worse than any figure.
    #[test]
    fn the_worst_is_the_least_margin_for_both_senses_in_both_orders() {
        let t = lab1();
        let cols = columns(&t);
        // gbw is a min row (80 MHz), idd a max row
        let idd = t.row("idd").unwrap();
        assert_eq!(idd.sense, spec::Sense::Max);
        assert_eq!(t.row("gbw").unwrap().sense, spec::Sense::Min);
        let lo = idd.limit * 0.90;
        let hi = idd.limit * 0.97;
        for order in [["tt", "ss"], ["ss", "tt"]] {
            let gs = vec![grade("gbw", order[0], Some(90e6), &t), grade("gbw", order[1], Some(120e6), &t), grade("idd", order[0], Some(lo), &t), grade("idd", order[1], Some(hi), &t)];
            let w = worst_rows(&cols, &gs);
            let gbw = w.iter().find(|x| x.row == "gbw").unwrap();
            assert_eq!((gbw.value, gbw.corner.as_str(), gbw.pass), (Some(90e6), order[0], true));
            let i = w.iter().find(|x| x.row == "idd").unwrap();
            assert_eq!((i.value, i.corner.as_str(), i.pass), (Some(hi), order[1], true));
        }
        // one corner past the limit fails the row; one without a figure is its worst
        let gs = vec![grade("gbw", "tt", Some(90e6), &t), grade("gbw", "ss", Some(70e6), &t)];
        let w = worst_rows(&cols, &gs);
        assert_eq!((w[0].value, w[0].pass), (Some(70e6), false));
        let gs = vec![grade("gbw", "tt", Some(90e6), &t), grade("gbw", "ss", None, &t), grade("gbw", "ff", Some(70e6), &t)];
        let w = worst_rows(&cols, &gs);
        assert_eq!((w[0].value, w[0].corner.as_str(), w[0].pass), (None, "ss", false));
    }

    #[test]
    fn shards_deal_the_class_round_and_parse_strictly() {
        assert_eq!(Shard::parse("1/3").unwrap(), Shard { index: 1, count: 3 });
        for bad in ["3/3", "1", "a/3", "0/0", "-1/3"] {
            assert!(Shard::parse(bad).is_err(), "{bad}");
        }
        let n = 10;
        let mut seen = vec![0; n];
        for i in 0..3 {
            let sh = Shard { index: i, count: 3 };
            for (p, s) in seen.iter_mut().enumerate() {
                if sh.holds(p) {
                    *s += 1;
                }
            }
        }
        assert!(seen.iter().all(|&c| c == 1), "every file in exactly one shard");
    }

    /// A second run into the same gradebook is refused while the first
    /// holds it, and may go once it is done.
    #[test]
    fn one_run_at_a_time_into_one_gradebook() {
        let d = std::env::temp_dir().join(format!("gradebook-lock-{}", std::process::id()));
        let first = Lock::take(&d).unwrap();
        let e = Lock::take(&d).err().expect("a second lock while the first is held");
        assert!(format!("{e:#}").contains("another umcheck is grading"), "{e:#}");
        drop(first);
        assert!(Lock::take(&d).is_ok());
        let _ = std::fs::remove_dir_all(&d);
    }

    /// A link out of the class folder is hashed by where it points, never
    /// read; a link within it, and a file, by their bytes.
    #[test]
    fn a_link_out_of_the_class_is_not_read() {
        let d = std::env::temp_dir().join(format!("gradebook-links-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(d.join("class")).unwrap();
        std::fs::write(d.join("outside.spice"), "secret\n").unwrap();
        std::fs::write(d.join("class/in.spice"), "mine\n").unwrap();
        std::os::unix::fs::symlink(d.join("outside.spice"), d.join("class/out.spice")).unwrap();
        std::os::unix::fs::symlink("in.spice", d.join("class/alias.spice")).unwrap();
        assert_eq!(file_sha(&d.join("class/in.spice")), sha256_hex(b"mine\n"));
        assert_eq!(file_sha(&d.join("class/alias.spice")), sha256_hex(b"mine\n"));
        let out = file_sha(&d.join("class/out.spice"));
        assert_ne!(out, sha256_hex(b"secret\n"));
        assert_eq!(out, sha256_hex(format!("symbolic link to {}", d.join("outside.spice").display()).as_bytes()));
        let _ = std::fs::remove_dir_all(&d);
    }

    #[test]
    fn netlists_by_their_name() {
        for (n, yes) in [("a.spice", true), ("A.SP", true), ("b.cir", true), ("c.net", true), ("manifest.toml", false), (".spice", false), ("notes.txt", false), ("x.spice.orig", false)] {
            assert_eq!(is_netlist_name(n), yes, "{n}");
        }
    }

    fn book(files: &[&str], shard: Option<Shard>, verdicts: &[(&str, &str)]) -> Gradebook {
        let t = lab1();
        let cols = columns(&t);
        let entries: Vec<Entry> = verdicts
            .iter()
            .map(|(f, v)| Entry { file: f.to_string(), sha256: sha256_hex(f.as_bytes()), verdict: v.to_string(), reason: String::new(), rows: worst_rows(&cols, &[grade("gbw", "tt", Some(9e7), &t), grade("noise", "tt", Some(7e-9), &t)]), report: Value::Null })
            .collect();
        Gradebook {
            gradebook: FORMAT,
            block: "lab1_ota".into(),
            table_sha256: "t".into(),
            options: Options { extracted: false, mc_runs: None, mc_seed_set: false },
            columns: cols,
            class_files: files.iter().map(|s| s.to_string()).collect(),
            left_out: Vec::new(),
            shard,
            summary: Summary::of(&entries),
            submissions: entries,
        }
    }

    /// Shards merge into the one run's gradebook, byte for byte; a missing,
    /// doubled or foreign shard is refused.
    #[test]
    fn merge_joins_every_shard_once_into_the_one_gradebook() {
        let files = ["a.spice", "b.spice", "c.spice", "d.spice"];
        let all = [("a.spice", "pass"), ("b.spice", "fail"), ("c.spice", "refused"), ("d.spice", "pass")];
        let whole = book(&files, None, &all);
        let s0 = book(&files, Some(Shard { index: 0, count: 2 }), &[all[0], all[2]]);
        let s1 = book(&files, Some(Shard { index: 1, count: 2 }), &[all[1], all[3]]);
        for parts in [vec![s0.clone(), s1.clone()], vec![s1.clone(), s0.clone()]] {
            let m = merge(&parts).unwrap();
            assert_eq!(json_text(&m), json_text(&whole));
            assert_eq!(csv_text(&m).unwrap(), csv_text(&whole).unwrap());
        }
        assert!(format!("{:#}", merge(std::slice::from_ref(&s0)).unwrap_err()).contains("missing"));
        assert!(format!("{:#}", merge(&[s0.clone(), s0.clone()]).unwrap_err()).contains("twice"));
        let mut other = s1.clone();
        other.table_sha256 = "u".into();
        assert!(format!("{:#}", merge(&[s0.clone(), other]).unwrap_err()).contains("another table"));
        let mut short = s1.clone();
        short.submissions.pop();
        assert!(format!("{:#}", merge(&[s0.clone(), short]).unwrap_err()).contains("slice"));
        assert!(format!("{:#}", merge(&[whole]).unwrap_err()).contains("not a shard"));
    }

    /// The CSV's columns: file, sha256, verdict, a binding row's figure and
    /// pass, a stretch row's figure alone, the reason; units in the header.
    #[test]
    fn the_csv_has_its_columns() {
        let g = book(&["a.spice"], None, &[("a.spice", "pass")]);
        let text = String::from_utf8(csv_text(&g).unwrap()).unwrap();
        let head = text.lines().next().unwrap();
        assert!(head.starts_with("file,sha256,verdict,dc_gain [dB],dc_gain pass,gbw [Hz],gbw pass,"), "{head}");
        assert!(head.contains(",noise [V/rtHz],slew [V/s],") || head.contains(",noise [V/rtHz],"), "{head}");
        assert!(!head.contains("noise pass"), "a stretch row has no pass column: {head}");
        assert!(head.ends_with(",reason"), "{head}");
        let row = text.lines().nth(1).unwrap();
        assert!(row.starts_with(&format!("a.spice,{},pass,,,90000000,pass,", sha256_hex(b"a.spice"))), "{row}");
    }
}
