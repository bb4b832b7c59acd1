//! The planted faults: every entry of tests/faults/manifest.toml applied to
//! a copy of a built block (its schematic, its GDS, or its source tree) and
//! taken through the gate that must catch it; each must get the verdict the
//! manifest gives it. Every entry runs on every run. A fault is a file, never
//! a switch in the product: see README, "Planted faults".

mod common;
use common::*;
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct Manifest {
    fault: Vec<Fault>,
}

/// One planted fault (see the manifest's head for the fields).
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct Fault {
    name: String,
    block: String,
    file: String,
    apply: Apply,
    /// a GDS fault: the only layers the script may change (its labels
    /// never); the copy is compared with the original shape by shape
    #[serde(default)]
    touches: Vec<String>,
    #[serde(flatten)]
    expect: Expect,
    #[serde(default)]
    also: Vec<Expect>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
enum Apply {
    /// a GNU sed -E script on a copy of build/<block>/<block>.spice
    Netlist,
    /// a GNU sed -E script on a copy of build/<block>/<block>.pex.spice
    Extracted,
    /// a KLayout Python script on a copy of build/<block>/<block>.gds
    Gds,
    /// a unified diff, `git apply`'d to the one copy of the source tree
    Source,
    /// a unified diff, applied by `patch` to a copy of the block's
    /// behavioural Verilog-A model (labs/lab1/lab1_ota.va); run and judged
    /// by crates/flow/tests/lab1_va.rs, not here
    Model,
}

/// What one gate must say.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct Expect {
    gate: String,
    verdict: Verdict,
    /// substrings that must each appear in the gate's findings
    #[serde(default)]
    finding: Vec<String>,
    /// the gate's first finding starts with this
    #[serde(default)]
    prefix: Option<String>,
    /// exactly this many findings (DRC: rules broken)
    #[serde(default)]
    count: Option<usize>,
    /// exactly one finding holds this
    #[serde(default)]
    once: Option<String>,
    /// every gate but this one passes
    #[serde(default)]
    sole: bool,
    /// a row gate: the row's id, graded before layout (`pre`, on the
    /// schematic) or after (`post`, on the C-only extraction of the GDS)
    #[serde(default)]
    row: Option<String>,
    #[serde(default)]
    stage: Option<String>,
    /// a row gate: the row fails at every corner, not only at one
    #[serde(default)]
    every_corner: bool,
    /// a row gate: every corner's figure (its magnitude) lies inside
    #[serde(default)]
    within: Option<[f64; 2]>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
enum Verdict {
    Fail,
    Pass,
}

/// The GDS layers a fault may name in `touches`.
fn layer(name: &str) -> Option<kit::layers::GdsLayer> {
    use kit::layers as ly;
    Some(match name {
        "nwell" => ly::NWELL,
        "diff" => ly::DIFF,
        "tap" => ly::TAP,
        "poly" => ly::POLY,
        "polyres" => ly::POLY_RES,
        "licon" => ly::LICON,
        "npc" => ly::NPC,
        "nsdm" => ly::NSDM,
        "psdm" => ly::PSDM,
        "rpm" => ly::RPM,
        "li" => ly::LI1,
        "mcon" => ly::MCON,
        "met1" => ly::MET1,
        "via" => ly::VIA,
        "met2" => ly::MET2,
        "via2" => ly::VIA2,
        "met3" => ly::MET3,
        "via3" => ly::VIA3,
        "capm" => ly::CAPM,
        "met4" => ly::MET4,
        _ => return None,
    })
}

const GATES: &[&str] = &["drc klayout", "drc magic", "drc", "lvs", "layout check", "lef check", "every gate", "row", "model"];
const FIRST_LINE: &str = "DELIBERATE TEST BUG";

fn faults_dir() -> PathBuf {
    flow::repo_root().join("tests/faults")
}

fn manifest() -> Manifest {
    let p = faults_dir().join("manifest.toml");
    let text = std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()));
    toml::from_str(&text).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
}

/// The faults of a block this file runs (a model fault runs in lab1_va.rs).
fn of_block(block: &str) -> Vec<Fault> {
    let m = manifest().fault.into_iter().filter(|f| f.block == block && f.apply != Apply::Model).collect::<Vec<_>>();
    assert!(!m.is_empty(), "the manifest has no fault of {block}");
    m
}

/// Every file under tests/faults/ but the manifest, relative to it.
fn fault_files() -> Vec<String> {
    fn walk(d: &Path, root: &Path, out: &mut Vec<String>) {
        for e in std::fs::read_dir(d).unwrap() {
            let p = e.unwrap().path();
            if p.is_dir() {
                walk(&p, root, out);
            } else {
                out.push(p.strip_prefix(root).unwrap().to_string_lossy().into_owned());
            }
        }
    }
    let mut v = vec![];
    walk(&faults_dir(), &faults_dir(), &mut v);
    v.retain(|f| f != "manifest.toml");
    v.sort();
    v
}

/// The manifest and the folder hold the same faults; each file says first
/// that it is a deliberate test bug, and each entry names a known gate.
#[test]
fn every_fault_file_is_in_the_manifest_and_says_what_it_is() {
    let m = manifest();
    let files = fault_files();
    let listed: Vec<&str> = m.fault.iter().map(|f| f.file.as_str()).collect();
    for f in &files {
        assert!(listed.contains(&f.as_str()), "tests/faults/{f} is not in the manifest");
    }
    let mut names = std::collections::BTreeSet::new();
    for f in &m.fault {
        assert!(names.insert((f.block.clone(), f.name.clone())), "{}/{} is listed twice", f.block, f.name);
        let p = faults_dir().join(&f.file);
        let text = std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}/{}: {}: {e}", f.block, f.name, p.display()));
        let first = text.lines().next().unwrap_or_default();
        assert!(first.contains(FIRST_LINE), "{}: its first line must say it is a {FIRST_LINE}: {first}", f.file);
        // the head: the leading comments (a diff's text before its first file)
        let head: Vec<&str> = match f.apply {
            Apply::Source => text.lines().take_while(|l| !l.starts_with("diff --git")).collect(),
            Apply::Model => text.lines().take_while(|l| !l.starts_with("--- ")).collect(),
            _ => text.lines().take_while(|l| l.starts_with('#')).collect(),
        };
        assert!(head.iter().any(|l| l.contains("What it breaks:")), "{}: its head says what it breaks", f.file);
        assert!(head.iter().any(|l| l.contains("The gate that must catch it:")), "{}: its head names the gate that must catch it", f.file);
        // a model's faults stand apart from the circuit's: tests/faults/<block>_va/
        let folder = if f.apply == Apply::Model { format!("{}_va/", f.block) } else { format!("{}/", f.block) };
        assert!(f.file.starts_with(&folder), "{}: under tests/faults/{folder}", f.file);
        let ext = match f.apply {
            Apply::Netlist | Apply::Extracted => ".sed",
            Apply::Gds => ".py",
            Apply::Source => ".diff",
            Apply::Model => ".patch",
        };
        assert!(f.file.ends_with(ext), "{}: a {:?} fault is a {ext} file", f.file, f.apply);
        for e in std::iter::once(&f.expect).chain(&f.also) {
            assert!(GATES.contains(&e.gate.as_str()), "{}/{}: unknown gate {:?}", f.block, f.name, e.gate);
            let named = e.gate == "row" || e.gate == "model";
            assert_eq!(named, e.row.is_some() && e.stage.is_some(), "{}/{}: a row or model gate names its row and stage, no other does", f.block, f.name);
            assert_eq!(e.gate == "model", f.apply == Apply::Model, "{}/{}: a model fault, and it alone, is judged by the model's comparison", f.block, f.name);
            if let Some(st) = e.stage.as_deref() {
                let want = if matches!(f.apply, Apply::Netlist | Apply::Model) { "pre" } else { "post" };
                assert_eq!(st, want, "{}/{}: a {:?} fault is graded {want}", f.block, f.name, f.apply);
            }
            assert!(e.gate == "row" || !matches!(f.apply, Apply::Netlist | Apply::Extracted), "{}/{}: a netlist fault is graded on a row", f.block, f.name);
        }
        assert!(flow::LAID_OUT.contains(&f.block.as_str()), "{}: not a laid-out block", f.block);
        assert_eq!(f.apply == Apply::Gds, !f.touches.is_empty(), "{}/{}: a GDS fault, and it alone, names the layers it touches", f.block, f.name);
        for l in &f.touches {
            assert!(layer(l).is_some(), "{}/{}: unknown layer {l:?}", f.block, f.name);
        }
    }
    // every fault item of a table names entries of the manifest, and the
    // test that runs them is its proof
    let src = include_str!("fault_manifest.rs");
    for t in flow::unmet::tables().unwrap() {
        for it in t.items.iter().filter(|i| i.kind == spec::ItemKind::Fault && i.proof.is_some()) {
            let (file, test) = it.proof_test().unwrap();
            assert_eq!(file, "crates/flow/tests/fault_manifest.rs", "{}.{}: proved by the manifest's test", t.block.name, it.id);
            assert!(src.contains(&format!("fn {test}()")), "{}.{}: no test {test} here", t.block.name, it.id);
            for e in &it.faults {
                let (b, n) = e.split_once('/').unwrap();
                assert!(m.fault.iter().any(|f| f.block == b && f.name == n), "{}.{}: {e} is not in the manifest", t.block.name, it.id);
                assert_eq!(format!("{b}_faults_get_their_verdicts"), test, "{}.{}: {e} runs in another test", t.block.name, it.id);
            }
            if t.block.name == "lab1_ota" {
                assert!(LAB1_ITEMS.contains(&it.id.as_str()), "{}: the lab1_ota test does not stamp it", it.id);
            }
        }
    }
    // the model's faults run in lab1_va.rs, from this manifest
    if m.fault.iter().any(|f| f.apply == Apply::Model) {
        assert!(include_str!("lab1_va.rs").contains("tests/faults/manifest.toml"), "lab1_va.rs runs the model faults of the manifest");
    }
    // each block's test below runs every entry of its block
    let tested = ["ota5t", "lab1_ota", "nquad", "mim_pair", "hpo_pair"];
    for f in &m.fault {
        assert!(tested.contains(&f.block.as_str()), "{}: no test runs the faults of this block", f.block);
    }
}

/// What a fault produced: the folder of the damaged copy, and the reports
/// of its row gates.
struct Applied {
    dir: PathBuf,
    reports: Vec<checker::Report>,
}

/// Apply a fault to a copy of build/<block>/ in a fresh folder.
fn apply(f: &Fault) -> Applied {
    let (src, _, _, _) = built(&f.block);
    let dir = scratch(&format!("fault_{}_{}", f.block, f.name.replace('-', "_")));
    let file = faults_dir().join(&f.file);
    let ext = |e: &str| format!("{}.{e}", f.block);
    match f.apply {
        Apply::Netlist | Apply::Extracted => {
            let name = ext(if f.apply == Apply::Netlist { "spice" } else { "pex.spice" });
            let copy = dir.join(&name);
            std::fs::copy(src.join(&name), &copy).unwrap_or_else(|e| panic!("{}: {e}", src.join(&name).display()));
            let st = Command::new("sed").arg("-E").arg("-i").arg("-f").arg(&file).arg(&copy).status().expect("sed runs");
            assert!(st.success(), "{}: sed failed", f.file);
            assert_ne!(std::fs::read(src.join(&name)).unwrap(), std::fs::read(&copy).unwrap(), "{}: changed nothing", f.file);
        }
        Apply::Gds => {
            for e in ["spice", "gds", "lef"] {
                std::fs::copy(src.join(ext(e)), dir.join(ext(e))).unwrap();
            }
            run_klayout(&file, &dir.join(ext("gds")), &f.block);
            assert_ne!(std::fs::read(src.join(ext("gds"))).unwrap(), std::fs::read(dir.join(ext("gds"))).unwrap(), "{}: changed nothing", f.file);
            touched_only(f, &src.join(ext("gds")), &dir.join(ext("gds")));
        }
        Apply::Source => source_views(f, &file, &dir),
        Apply::Model => unreachable!("{}: a model fault runs in lab1_va.rs (of_block leaves it out)", f.file),
    }
    Applied { dir, reports: vec![] }
}

/// The damaged GDS differs from the original on some of the layers the
/// manifest names for it and on no other, and keeps every label.
fn touched_only(f: &Fault, original: &Path, copy: &Path) {
    let read = |p: &Path| {
        let (mut shapes, mut texts) = layout::read_rects(p).unwrap_or_else(|e| panic!("{}: {e:#}", p.display()));
        shapes.sort();
        texts.sort_by(|a, b| format!("{a:?}").cmp(&format!("{b:?}")));
        (shapes, texts)
    };
    let (a, ta) = read(original);
    let (b, tb) = read(copy);
    assert_eq!(ta, tb, "{}: the labels changed", f.file);
    let on = |v: &[layout::Shape], l: kit::layers::GdsLayer| v.iter().filter(|(x, _)| *x == l).map(|(_, r)| *r).collect::<Vec<_>>();
    let mut layers: Vec<kit::layers::GdsLayer> = a.iter().chain(&b).map(|(l, _)| *l).collect();
    layers.sort();
    layers.dedup();
    let allowed: Vec<kit::layers::GdsLayer> = f.touches.iter().filter_map(|n| layer(n)).collect();
    let mut changed = vec![];
    for l in layers {
        if on(&a, l) != on(&b, l) {
            assert!(allowed.contains(&l), "{}: changes layer {l:?}, which the manifest does not name ({:?})", f.file, f.touches);
            changed.push(l);
        }
    }
    assert!(!changed.is_empty(), "{}: changes no shape", f.file);
}

/// `$PYTHON_EXE` (with the klayout module) runs the script on the copy, the
/// scripts' helpers (crates/flow/tests/support) on its path; without
/// `$PYTHON_EXE`, KLayout's own Python does (`klayout -b -r`). The block's
/// centroid tolerance (its table's `[layout_check]`) goes in as
/// `$FAULT_CENTROID_TOL_NM`, for the faults sized by it
/// (gdsedit.centroid_tolerance_nm).
fn run_klayout(script: &Path, gds: &Path, block: &str) {
    let support = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/support");
    let mut c = match std::env::var("PYTHON_EXE") {
        Ok(py) => {
            let mut c = Command::new(py);
            c.env("PYTHONPATH", &support).arg(script).arg(gds);
            c
        }
        Err(_) => {
            let mut c = Command::new("klayout");
            c.env("KLAYOUT_PYTHONPATH", &support).env("FAULT_GDS", gds).arg("-b").arg("-r").arg(script);
            c
        }
    };
    let tol = flow::load_table(block).unwrap().layout_check.unwrap_or_else(|| panic!("specs/{block}.toml has no [layout_check]")).centroid_tol_nm;
    c.env("FAULT_CENTROID_TOL_NM", tol.to_string());
    let out = c.output().unwrap_or_else(|e| panic!("{}: {e}", script.display()));
    assert!(out.status.success(), "{}: {}{}", script.display(), String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
}

static SOURCE_COPY: Mutex<()> = Mutex::new(());

/// The one copy of the source tree (build/tests/srccopy, its target folder
/// beside it, so builds stay incremental): synced with the tracked files,
/// the diff applied, `um views` run into `dir`, the copy put back.
fn source_views(f: &Fault, diff: &Path, dir: &Path) {
    let _g = SOURCE_COPY.lock().unwrap_or_else(|p| p.into_inner());
    let root = flow::repo_root();
    let copy = root.join("build/tests/srccopy");
    let target = root.join("build/tests/srccopy-target");
    let run = |c: &mut Command, what: &str| {
        let out = c.output().unwrap_or_else(|e| panic!("{what}: {e}"));
        assert!(out.status.success(), "{}: {what}: {}{}", f.file, String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
        out
    };
    std::fs::create_dir_all(&copy).unwrap();
    // the tracked files as they are in the tree; an unchanged file keeps its
    // time stamp, so that cargo rebuilds only what a diff touched
    let files = run(Command::new("git").arg("-C").arg(&root).args(["ls-files", "-z", "--", "Cargo.toml", "Cargo.lock", "crates", "specs", "benches"]), "git ls-files");
    let want: std::collections::BTreeSet<String> = String::from_utf8(files.stdout).unwrap().split('\0').filter(|f| !f.is_empty()).map(str::to_string).collect();
    for f in &want {
        let (from, to) = (root.join(f), copy.join(f));
        let Ok(bytes) = std::fs::read(&from) else { continue }; // deleted in the tree, not yet in git
        if std::fs::read(&to).ok().as_deref() != Some(&bytes[..]) {
            std::fs::create_dir_all(to.parent().unwrap()).unwrap();
            std::fs::write(&to, &bytes).unwrap();
        }
    }
    let git = |args: &[&str]| {
        let mut c = Command::new("git");
        c.arg("-C").arg(&copy).args(["-c", "user.name=fault", "-c", "user.email=fault@localhost"]).args(args);
        c
    };
    if !copy.join(".git").exists() {
        run(&mut git(&["init", "-q"]), "git init");
    }
    let had = run(&mut git(&["ls-files", "-z"]), "git ls-files in the copy");
    for f in String::from_utf8(had.stdout).unwrap().split('\0').filter(|f| !f.is_empty()) {
        if !want.contains(f) || !root.join(f).exists() {
            let _ = std::fs::remove_file(copy.join(f));
        }
    }
    run(&mut git(&["add", "-A"]), "git add");
    run(&mut git(&["commit", "-q", "--allow-empty", "-m", "the tree as it is"]), "git commit");
    run(&mut git(&["apply", "--whitespace=nowarn"]).arg(diff), "git apply");
    let cargo = std::env::var("CARGO").unwrap_or_else(|_| "cargo".into());
    let built = Command::new(cargo).current_dir(&copy).env("CARGO_TARGET_DIR", &target).args(["build", "--quiet", "--bin", "um"]).output().expect("cargo runs");
    let views = built.status.success().then(|| Command::new(target.join("debug/um")).arg("views").arg(&f.block).arg(dir).output().expect("um runs"));
    run(&mut git(&["checkout", "-q", "."]), "git checkout");
    assert!(built.status.success(), "{}: the damaged copy does not build: {}", f.file, String::from_utf8_lossy(&built.stderr));
    let v = views.unwrap();
    assert!(v.status.success(), "{}: um views: {}", f.file, String::from_utf8_lossy(&v.stderr));
    let src = flow::cell_dir(&f.block);
    let gds = format!("{}.gds", f.block);
    assert_ne!(std::fs::read(src.join(&gds)).unwrap(), std::fs::read(dir.join(&gds)).unwrap(), "{}: changed nothing", f.file);
}

/// What each gate of a sign-off says: passed, and its findings.
fn gates(s: &flow::Signoff) -> BTreeMap<&'static str, (bool, Vec<String>)> {
    let rules = |m: &BTreeMap<String, usize>| m.keys().cloned().collect::<Vec<_>>();
    let mut g = BTreeMap::new();
    g.insert("drc klayout", (s.drc_klayout == 0, rules(&s.drc_klayout_rules)));
    g.insert("drc magic", (s.drc_magic == 0, rules(&s.drc_magic_rules)));
    g.insert("drc", (s.drc_clean(), [rules(&s.drc_klayout_rules), rules(&s.drc_magic_rules)].concat()));
    g.insert("lvs", (s.lvs_match, s.lvs_problems.clone()));
    g.insert("layout check", (s.layout_check_pass, s.layout_findings.clone()));
    g.insert("lef check", (s.lef_pass, s.lef_findings.clone()));
    g.insert("every gate", (s.pass(), s.failures()));
    g
}

/// Check one expectation on a gate's verdict and findings; the misses.
fn judge(e: &Expect, passed: bool, findings: &[String], all: &BTreeMap<&'static str, (bool, Vec<String>)>) -> Vec<String> {
    let mut miss = vec![];
    let joined = findings.join("; ");
    if passed != (e.verdict == Verdict::Pass) {
        miss.push(format!("{}: {} (want {:?}): {joined}", e.gate, if passed { "passed" } else { "failed" }, e.verdict));
    }
    for s in &e.finding {
        if !joined.contains(s.as_str()) {
            miss.push(format!("{}: no finding holds {s:?}: {joined}", e.gate));
        }
    }
    if let Some(p) = &e.prefix {
        if !findings.first().is_some_and(|f| f.starts_with(p.as_str())) {
            miss.push(format!("{}: the first finding does not start with {p:?}: {joined}", e.gate));
        }
    }
    if let Some(n) = e.count {
        if findings.len() != n {
            miss.push(format!("{}: {} findings, want {n}: {joined}", e.gate, findings.len()));
        }
    }
    if let Some(o) = &e.once {
        let n = findings.iter().filter(|f| f.contains(o.as_str())).count();
        if n != 1 {
            miss.push(format!("{}: {n} findings hold {o:?}, want one: {joined}", e.gate));
        }
    }
    if e.sole {
        for g in ["drc klayout", "drc magic", "lvs", "layout check", "lef check"] {
            let mine = g == e.gate || (e.gate == "drc" && g.starts_with("drc"));
            if !mine && !all[g].0 {
                miss.push(format!("{g} fails too (only {} may): {}", e.gate, all[g].1.join("; ")));
            }
        }
    }
    miss
}

/// The sign-off gates of a damaged copy, no extraction.
fn signoff_of(f: &Fault, a: &Applied) -> flow::Signoff {
    let t = flow::load_table(&f.block).unwrap();
    flow::signoff(&kit(), &t, &a.dir, false).unwrap_or_else(|e| panic!("{}/{}: sign-off: {e:#}", f.block, f.name))
}

/// Grade one row of a damaged copy at every corner of the table: its
/// schematic (pre), its extracted netlist (post, a damaged extraction) or
/// the C-only extraction of its GDS (post).
fn graded(f: &Fault, a: &Applied, row: &str, stage: &str) -> checker::Report {
    let k = kit();
    let mut t = flow::load_table(&f.block).unwrap();
    let (netlist, admit) = match stage {
        "pre" => (a.dir.join(format!("{}.spice", f.block)), checker::Admit::KitDevices),
        "post" if f.apply == Apply::Extracted => (a.dir.join(format!("{}.pex.spice", f.block)), checker::Admit::Extracted),
        "post" => {
            // C only, with Magic's settings of the block's table
            let settings = flow::pex_settings(t.extraction.as_ref().expect("a laid-out block's [extraction]")).unwrap();
            let p = signoff::extract_pex_with(&k, &a.dir.join(format!("{}.gds", f.block)), &f.block, &t.block.ports, signoff::PexMode::C, signoff::rc::Reduction::default(), &settings, &a.dir.join("pex")).unwrap_or_else(|e| panic!("{}/{}: extraction: {e:#}", f.block, f.name));
            (p, checker::Admit::Extracted)
        }
        s => panic!("{}/{}: stage {s:?} is neither pre nor post", f.block, f.name),
    };
    t.rows.retain(|r| r.id == row);
    assert_eq!(t.rows.len(), 1, "{}/{}: no row {row}", f.block, f.name);
    t.checks.clear();
    t.estimates.clear();
    checker::check(&k, &t, &netlist, admit, &a.dir.join("sim"), flow::jobs(), Some(2), sim::Purpose::Grade).unwrap_or_else(|e| panic!("{}/{}: {e:#}", f.block, f.name))
}

/// A row expectation: the misses, and the row's figure at each corner.
fn judge_row(f: &Fault, e: &Expect, r: &checker::Report) -> (Vec<String>, Vec<(String, f64)>) {
    let row = e.row.as_deref().unwrap();
    let gs: Vec<_> = r.grades.iter().filter(|g| g.row == row).collect();
    let mut miss = vec![];
    let n = flow::load_table(&f.block).unwrap().corners.len();
    if gs.len() != n {
        miss.push(format!("{row}: graded at {} corners, want {n}: {gs:?}", gs.len()));
    }
    let failed = gs.iter().filter(|g| !g.pass).count();
    match e.verdict {
        Verdict::Fail if failed == 0 => miss.push(format!("{row} passes at every corner: {gs:?}")),
        Verdict::Fail if e.every_corner && failed != gs.len() => miss.push(format!("{row} must fail at every corner: {gs:?}")),
        Verdict::Pass if failed > 0 => miss.push(format!("{row} fails: {gs:?}")),
        _ => {}
    }
    let mut vals = vec![];
    for g in &gs {
        match g.value {
            Some(v) => {
                if let Some([lo, hi]) = e.within {
                    if !(v.abs() > lo && v.abs() < hi) {
                        miss.push(format!("{row} at {}: {v} outside ({lo}, {hi})", g.corner));
                    }
                }
                vals.push((g.corner.clone(), v));
            }
            None => miss.push(format!("{row} at {} gave no figure", g.corner)),
        }
    }
    (miss, vals)
}

/// Run every fault of a block; the row figures each row gate measured, by
/// fault name, and a panic listing every miss at the end.
fn run_block(block: &str) -> BTreeMap<String, (Applied, Vec<(String, f64)>)> {
    let mut misses = vec![];
    let mut out = BTreeMap::new();
    for f in of_block(block) {
        let mut a = apply(&f);
        let mut vals = vec![];
        let exps: Vec<&Expect> = std::iter::once(&f.expect).chain(&f.also).collect();
        let so = exps.iter().any(|e| e.gate != "row").then(|| signoff_of(&f, &a));
        let mut miss = vec![];
        for e in exps {
            if e.gate == "row" {
                let r = graded(&f, &a, e.row.as_deref().unwrap(), e.stage.as_deref().unwrap());
                let (m, v) = judge_row(&f, e, &r);
                miss.extend(m);
                vals.extend(v);
                a.reports.push(r);
            } else {
                let all = gates(so.as_ref().unwrap());
                let (p, fs) = &all[e.gate.as_str()];
                miss.extend(judge(e, *p, fs, &all));
            }
        }
        // the gate-contact rule adds no finding to a fault of the small cells
        if let Some(s) = so.as_ref().filter(|_| block != "lab1_ota") {
            for x in s.layout_findings.iter().filter(|x| x.starts_with("gate at") || x.contains("gate fingers not contacted at both ends")) {
                miss.push(format!("a gate-contact finding: {x}"));
            }
        }
        let figs: Vec<String> = vals.iter().map(|(c, v)| format!("{c} {v:.4e}")).collect();
        println!("{block}/{}: {} ({:?} {}: {}){}", f.name, if miss.is_empty() { "as the manifest says" } else { "MISSED" }, f.expect.verdict, f.expect.gate, f.file, if figs.is_empty() { String::new() } else { format!("; {}", figs.join(", ")) });
        misses.extend(miss.into_iter().map(|m| format!("{block}/{}: {m}", f.name)));
        out.insert(f.name.clone(), (a, vals));
    }
    assert!(misses.is_empty(), "faults that did not get their verdict:\n{}", misses.join("\n"));
    out
}

fn at<'a>(r: &'a BTreeMap<String, (Applied, Vec<(String, f64)>)>, name: &str) -> &'a [(String, f64)] {
    &r.get(name).unwrap_or_else(|| panic!("the manifest has no fault {name}")).1
}

#[test]
fn ota5t_faults_get_their_verdicts() {
    let r = run_block("ota5t");
    // the centroid shift moves A's gate centroid half a finger pitch
    let (a, _) = &r["centroid-shift"];
    let it = flow::intent("ota5t").unwrap();
    let pair = it.pairs.iter().find(|p| p.name == "pair").unwrap();
    let o = cells::ota5t::Ota5t::new(cells::ota5t::Sizing::design());
    let pitch = o.pair_finger_pitch_nm().unwrap();
    let rep = signoff::layout_check(&a.dir.join("ota5t.gds"), &it).unwrap();
    assert_eq!(rep.facts["pair.centroid_offset_nm"], format!("{:.1}", pitch as f64 / 2.0), "{:?}", rep.facts);
    assert_eq!(rep.facts["pair.a_area_um2"], rep.facts["pair.b_area_um2"]);
    assert_eq!(rep.facts["pair.dummy_gates"], (2 * o.sizing.dummy.fingers).to_string());
    // the tolerance resolves one of M1's fingers one pitch off
    let one_finger = pitch as f64 / o.sizing.pair.fingers as f64;
    assert!((pair.centroid_tol_nm as f64) < one_finger, "tolerance {} nm against {one_finger} nm", pair.centroid_tol_nm);
    // the notched twins stand either side of the flow's own tolerance, one
    // grid step of notch apart, areas equal: past it by less than the
    // step's move, within it by less than that
    let table_tol = flow::load_table("ota5t").unwrap().layout_check.unwrap().centroid_tol_nm;
    assert_eq!(pair.centroid_tol_nm, table_tol, "the check runs at the table's tolerance");
    let tol = table_tol as f64;
    let facts = |name: &str| signoff::layout_check(&r[name].0.dir.join("ota5t.gds"), &it).unwrap().facts;
    let (past, inside) = (facts("centroid-one-grid-past"), facts("centroid-at-tolerance"));
    let off = |f: &std::collections::BTreeMap<String, String>| f["pair.centroid_offset_nm"].parse::<f64>().unwrap();
    let (p, i) = (off(&past), off(&inside));
    assert!(i <= tol && tol < p && p - i < tol / 2.0, "offsets {i} and {p} nm about the tolerance {tol} nm");
    for f in [&past, &inside] {
        assert_eq!(f["pair.a_area_um2"], f["pair.b_area_um2"]);
    }
}

#[test]
fn nquad_faults_get_their_verdicts() {
    run_block("nquad");
}

#[test]
fn mim_pair_faults_get_their_verdicts() {
    run_block("mim_pair");
}

#[test]
fn hpo_pair_faults_get_their_verdicts() {
    run_block("hpo_pair");
}

#[test]
fn lab1_ota_faults_get_their_verdicts() {
    let proof = spec::proof::Proof::begin("lab1_ota", "lab1_ota_faults_get_their_verdicts", LAB1_ITEMS);
    let r = run_block("lab1_ota");
    // the Miller capacitor's twin stands just under 60 deg, above the halved one
    for ((c, h), (_, w)) in at(&r, "cc-halved").iter().zip(at(&r, "cc-past-limit")) {
        assert!(h < w, "pm at {c}: halved {h}, the twin {w}");
    }
    // two fingers of sixteen: the hand's ln(16/14) at tt, within 20 %, and
    // the narrow twin well under the short one
    let h = cells::lab1_ota::Sizing::design().hand();
    let short = at(&r, "pair-short-two-fingers");
    let tt = short.iter().find(|(c, _)| c == "tt").expect("a tt corner").1;
    assert!((tt.abs() / h.offset_two_short_tt.abs() - 1.0).abs() < 0.2, "{tt:e} against the hand's {:e}", h.offset_two_short_tt);
    for ((c, s), (_, w)) in short.iter().zip(at(&r, "pair-narrow")) {
        assert!(w.abs() < s.abs() / 5.0, "offset at {c}: two fingers short {s:e}, narrow {w:e}");
    }
    // the gate resistor reaches every finger of M6, and costs more than 5 deg
    let (a, _) = &r["second-stage-gate-2k"];
    let text = std::fs::read_to_string(a.dir.join("lab1_ota.pex.spice")).unwrap();
    let fingers = text.lines().filter(|l| l.starts_with('X') && l.contains(" d1_gatebug ")).count();
    assert_eq!(fingers, cells::lab1_ota::Sizing::design().cs.fingers as usize, "the fault reaches every finger of M6");
    assert_eq!(text.lines().filter(|l| l.starts_with("Rgatebug d1 d1_gatebug 2k")).count(), 1);
    let (_, _, _, post) = built("lab1_ota");
    for (c, v) in at(&r, "second-stage-gate-2k") {
        let good = post.grades.iter().find(|x| x.row == "pm" && &x.corner == c).and_then(|x| x.value).unwrap();
        assert!(*v < good - 5.0, "pm at {c}: {v} with the gate resistor against {good}");
    }
    // the schematic's short input device: the sign and size the hand gives
    let rep = &r["netlist-pair-short-two-fingers"].0.reports[0];
    let sim = rep.measured.as_ref().unwrap().get("tt", "op.offset_sys_v").expect("op.offset_sys_v at tt");
    assert!(sim.signum() == h.offset_two_short_tt.signum() && (sim / h.offset_two_short_tt - 1.0).abs() < 0.5, "sim {sim:e} hand {:e}", h.offset_two_short_tt);
    proof.passed();
}

/// The fault items of specs/lab1_ota.toml this test proves.
const LAB1_ITEMS: &[&str] = &["fault_out_short", "fault_open", "fault_diff_spacing", "fault_guard_ring", "fault_dummy", "fault_cc_halved", "fault_pair_short", "fault_netlist_cc_halved", "fault_netlist_pair_short"];
