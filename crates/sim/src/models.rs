//! The model library a bench loads.
//!
//! Loading the kit's combined library takes about 4.5 s per ngspice process,
//! nearly all of a bench. The cut-down library holds, per section, exactly
//! what the kit's section holds for the kit subcircuits a DUT uses, found by
//! reading the section and every file it reaches (`.include`s are followed
//! relative to the including file, as ngspice does):
//!
//! - the section's own lines (`.param MC_MM_SWITCH=...`), in order;
//! - every file the section includes directly that defines no subcircuit
//!   and includes nothing (the `parameters_*.spice` the section names and
//!   models_global.spice), inlined whole;
//! - the subcircuits the DUT calls, cut verbatim from wherever the section
//!   defines them (models_fet.spice, models_capacitors.spice, the rescap
//!   files for the fixed-width resistors, ...), and, transitively, every
//!   subcircuit, global `.model` and global `.param` statement they (and
//!   what they pull in) refer to, each statement verbatim and in the kit's
//!   order;
//! - every `.option` line and every global `.param` that draws a random
//!   number (so that a Monte Carlo draw with the same seed sees the same
//!   sequence of numbers);
//! - of a subcircuit the DUT calls with plain sizes (`KitUsage`), only the
//!   model bins its instances can select (`bins_to_drop`: by length and
//!   finger width, as ngspice bins under ngbehavior=hsa, a bin on each side
//!   of a size that sits on a boundary), and only what those bins need.
//!   A size that is not a plain number, or a subcircuit another kit
//!   subcircuit calls, keeps every bin. The spine OTA's subcircuits shrink
//!   from 10,800 lines to 1,000, and the library's load per ngspice process
//!   from about 65 to 4 ms of CPU.
//!
//! Each section is written to a file of its own (ngspice reads the includes
//! of every section of a `.lib` file, whichever it asks for). A kit name the
//! DUT calls that the section does not define is left out, not a reason to
//! load the full library: ngspice then reports it unknown, as it would with
//! the full library.
//!
//! Whatever cannot be shown to be carried makes the cut fail with an error
//! that names it (a subcircuit or model a carried subcircuit calls that the
//! section does not define, a parameter neither the subcircuit nor the
//! section defines, a top-level statement of a kind the cut does not know,
//! a nested `.lib`), and the runner then loads the full library with a note.
//! The library is written under the run root (build/), never committed;
//! crates/sim/tests/cut_library.rs compares it with the full library (op
//! points, AC, an RC corner, Monte Carlo draws).

use anyhow::{bail, Context, Result};
use kit::Kit;
use std::cell::RefCell;
use std::collections::{BTreeMap, BTreeSet, HashMap, HashSet};
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

/// Which library the benches load.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Default)]
pub enum LibMode {
    /// the cut-down library when every kit subcircuit the DUT uses can be
    /// cut exactly from the kit's section, else the full one
    #[default]
    Auto,
    /// always the kit's combined library
    Full,
}

/// The library chosen for a run.
#[derive(Debug, Clone, PartialEq)]
pub struct ModelLib {
    /// the kit's library, or the cut-down one holding every section
    pub path: PathBuf,
    pub cut: bool,
    /// the cut-down library: one file per section, the one a deck loads
    /// (ngspice reads every section's includes of a `.lib` file, whichever
    /// section it asks for: a file per section halves the load)
    pub sections: BTreeMap<String, PathBuf>,
    /// kit names the DUT uses that the kit does not define (left out)
    pub unknown: Vec<String>,
    /// model bin cards carried and left out, over all sections
    pub bins_kept: usize,
    pub bins_dropped: usize,
    /// the sections whose subcircuits draw keyed numbers instead of
    /// AGAUSS (`crate::mismatch`), and per kit subcircuit (lower case) how
    /// many numbers an instance takes there
    pub keyed: BTreeSet<String>,
    pub keyed_slots: BTreeMap<String, usize>,
}

impl ModelLib {
    pub fn full(kit: &Kit) -> ModelLib {
        ModelLib { path: kit.model_lib(), cut: false, sections: BTreeMap::new(), unknown: Vec::new(), bins_kept: 0, bins_dropped: 0, keyed: BTreeSet::new(), keyed_slots: BTreeMap::new() }
    }
    /// The kit's library, and for every composed section among `sections`
    /// (a corner's fets with other passives: `kit::corner::with_composites`)
    /// a file of its own under `dir` whose includes name the kit's files by
    /// absolute path.
    pub fn full_for(kit: &Kit, dir: &Path, sections: &[String]) -> Result<ModelLib> {
        let mut m = ModelLib::full(kit);
        let lib = kit.model_lib();
        let text = std::fs::read_to_string(&lib).with_context(|| format!("cannot read {}", lib.display()))?;
        let base = lib.parent().map(Path::to_path_buf).unwrap_or_default();
        for s in sections {
            let one = kit::corner::with_composites(&text, std::slice::from_ref(s)).map_err(anyhow::Error::msg)?;
            let Some(extra) = one.strip_prefix(text.as_str()).filter(|e| !e.trim().is_empty()) else { continue };
            let abs: String = extra
                .lines()
                .map(|l| match l.trim().split_once(char::is_whitespace) {
                    Some((k, f)) if k.eq_ignore_ascii_case(".include") => format!(".include \"{}\"\n", base.join(f.trim().trim_matches('"')).display()),
                    _ => format!("{l}\n"),
                })
                .collect();
            std::fs::create_dir_all(dir).with_context(|| format!("cannot create {}", dir.display()))?;
            let p = dir.join(format!("sky130_composed_{s}.lib"));
            write_atomic(&p, &abs)?;
            m.sections.insert(s.clone(), p);
        }
        Ok(m)
    }

    /// The `.lib` line of one section.
    pub fn lib_line(&self, section: &str) -> String {
        let p = self.sections.get(section).unwrap_or(&self.path);
        format!(".lib \"{}\" {}", p.display(), section)
    }
}

/// The kit subcircuit names a netlist calls (`sky130_fd_pr__...`), lower
/// case: the words of its statements (comments left out) that are such a
/// name and nothing else.
pub fn kit_models_used(netlist: &str) -> Vec<String> {
    kit_usage(netlist).names
}

/// One instance's size as written (numbers only, before the library's
/// `scale`); `None` where the instance does not give it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct InstSize {
    pub l: Option<f64>,
    pub w: Option<f64>,
    pub nf: Option<f64>,
}

/// How a netlist uses the kit: the names it calls and, per name, the sizes
/// of its instances; `None` (every bin kept) when some instance's size is
/// not a plain number (`W={w}`, `W=2*x`) or the name appears other than as
/// the subcircuit of an `X` line.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct KitUsage {
    pub names: Vec<String>,
    pub sizes: BTreeMap<String, Option<Vec<InstSize>>>,
}

impl KitUsage {
    /// Every name with every bin kept (the cut of whole subcircuits).
    pub fn all_bins(names: &[String]) -> KitUsage {
        let names: Vec<String> = names.iter().map(|n| n.to_ascii_lowercase()).collect();
        KitUsage { sizes: names.iter().map(|n| (n.clone(), None)).collect(), names }
    }
}

fn is_kit_name(t: &str) -> bool {
    t.starts_with("sky130_fd_pr__") && t.bytes().all(|c| c.is_ascii_alphanumeric() || c == b'_')
}

/// Read a netlist's kit usage (every subcircuit, any depth).
pub fn kit_usage(netlist: &str) -> KitUsage {
    let mut sizes: BTreeMap<String, Option<Vec<InstSize>>> = BTreeMap::new();
    for line in crate::devices::logical_lines(netlist) {
        let lower = line.to_ascii_lowercase();
        let toks = tokens(&lower);
        let words: Vec<&str> = lex::words(&toks)
            .collect();
        let kit_words: Vec<&str> = words.iter().copied().filter(|w| is_kit_name(w)).collect();
        if kit_words.is_empty() {
            continue;
        }
        // an X line whose subcircuit (its last plain word) is the kit name,
        // and no other kit name on it: its size counts
        let inst = words.first().is_some_and(|w| w.starts_with('x')) && kit_words.len() == 1 && words.last() == kit_words.first();
        let size = if inst {
            let mut seen: BTreeMap<&str, Option<f64>> = BTreeMap::new();
            let mut plain = true;
            for t in &toks {
                if let Tok::Assign(k, v) = t {
                    if matches!(k.as_str(), "l" | "w" | "nf") {
                        let x = crate::parse::number(v).filter(|_| v.bytes().all(|c| c.is_ascii_alphanumeric() || matches!(c, b'.' | b'+' | b'-')));
                        // a size written twice, or not as a plain number
                        if x.is_none() || seen.insert(k.as_str(), x).is_some_and(|p| p != x) {
                            plain = false;
                        }
                    }
                }
            }
            plain.then(|| InstSize { l: seen.get("l").copied().flatten(), w: seen.get("w").copied().flatten(), nf: seen.get("nf").copied().flatten() })
        } else {
            None
        };
        for k in kit_words {
            let e = sizes.entry(k.to_string()).or_insert_with(|| Some(Vec::new()));
            match (e.as_mut(), size) {
                (Some(v), Some(sz)) => v.push(sz),
                _ => *e = None,
            }
        }
    }
    KitUsage { names: sizes.keys().cloned().collect(), sizes }
}

// ---------------------------------------------------------------------------
// Reading SPICE text: statements, tokens, identifiers (netlist::lex)

use netlist::lex::{self, idents, tokens, Tok};

/// One logical statement: a line and its `+` continuation lines.
#[derive(Debug, Clone)]
struct Stmt {
    /// index into `Tree::files`
    file: usize,
    /// physical lines first..=last of that file (comment lines between
    /// continuations included)
    first: usize,
    last: usize,
    /// the statement joined, inline comments removed
    text: String,
}

impl Stmt {
    /// The first word, lower case (`.param`, `.subckt`, `rhead`).
    fn keyword(&self) -> String {
        self.text.split_whitespace().next().unwrap_or("").to_ascii_lowercase()
    }
    /// The text after the first word.
    fn rest(&self) -> &str {
        let t = self.text.trim_start();
        t.find(char::is_whitespace).map(|i| &t[i..]).unwrap_or("")
    }
}

/// Split a file's lines into statements (`netlist::lex`, the one reader of
/// SPICE text in the project), each tagged with its file.
fn statements(file: usize, lines: &[&str]) -> Vec<Stmt> {
    lex::statements(lines).into_iter().map(|s| Stmt { file, first: s.first, last: s.last, text: s.text }).collect()
}

/// Names an expression may use without defining them.
const SPECIAL: &[&str] = &["temper", "hertz", "time", "pi", "true", "false"];

/// Functions whose every evaluation draws a random number.
const RANDOM_FNS: &[&str] = &["gauss", "agauss", "unif", "aunif", "limit", "rand", "rnd", "ngauss"];

/// A binned model name (`nshort_model.12`) without its bin.
fn model_base(name: &str) -> &str {
    match name.rsplit_once('.') {
        Some((base, bin)) if !base.is_empty() && !bin.is_empty() && bin.bytes().all(|c| c.is_ascii_digit()) => base,
        _ => name,
    }
}

fn is_name_like(w: &str) -> bool {
    w.bytes().next().is_some_and(|c| c.is_ascii_alphabetic() || c == b'_')
}

fn is_expression(w: &str) -> bool {
    w.starts_with('{') || w.starts_with('\'') || w.starts_with('"')
}

// ---------------------------------------------------------------------------
// The section and every file it reaches

struct KitFile {
    /// as shown in the cut library: relative to the library's folder
    shown: String,
    text: String,
}

impl KitFile {
    fn lines(&self) -> Vec<&str> {
        self.text.lines().collect()
    }
}

#[derive(Debug)]
enum Item {
    /// a statement outside any subcircuit (not an include)
    Top(Stmt),
    /// `.include` of `target` (index into files); its statements follow, up
    /// to item `end` (exclusive)
    Include { target: usize, wholesale: bool, end: usize },
    /// `.subckt name` .. `.ends`: the header and every statement inside
    Subckt { name: String, body: Vec<Stmt> },
}

struct Entry {
    item: Item,
    /// a line of the section itself (depth 0)
    own: bool,
    /// inside a file that is inlined whole
    in_wholesale: bool,
}

struct Tree {
    files: Vec<KitFile>,
    entries: Vec<Entry>,
}

/// Lexically normalised path (`a/b/../c` is `a/c`); kit paths need no
/// symlink resolution.
use netlist::kit_terms::normal_path as normalize;

fn shown(base: &Path, p: &Path) -> String {
    match p.strip_prefix(base) {
        Ok(r) => r.display().to_string(),
        Err(_) => p.display().to_string(),
    }
}

/// The file an `.include` statement names, resolved against the folder of
/// the file that holds it.
fn include_target(stmt: &Stmt, dir: &Path) -> Result<PathBuf> {
    let rel = stmt.rest().trim().trim_matches(|c| c == '"' || c == '\'');
    if rel.is_empty() {
        bail!("an .include without a file name");
    }
    Ok(normalize(&dir.join(rel)))
}

/// Statements of the kit's files, parsed once for every section a library
/// cut reads (the sections reach mostly the same files).
type StmtCache = RefCell<HashMap<PathBuf, Vec<Stmt>>>;

struct Builder<'a> {
    base: PathBuf,
    read: &'a dyn Fn(&Path) -> Result<String>,
    stmts: &'a StmtCache,
    tree: Tree,
    stack: Vec<PathBuf>,
}

impl Builder<'_> {
    fn add_file(&mut self, path: &Path, text: String) -> usize {
        self.tree.files.push(KitFile { shown: shown(&self.base, path), text });
        self.tree.files.len() - 1
    }

    /// Walk the statements of file `fi` (lines `lines`), following includes.
    fn walk(&mut self, fi: usize, stmts: Vec<Stmt>, dir: &Path, own: bool, in_wholesale: bool) -> Result<()> {
        let mut open: Option<(String, Vec<Stmt>, usize)> = None;
        for st in stmts {
            let kw = st.keyword();
            if let Some((_, body, depth)) = open.as_mut() {
                if kw == ".subckt" {
                    *depth += 1;
                } else if kw.starts_with(".ends") {
                    *depth -= 1;
                }
                let done = *depth == 0;
                body.push(st);
                if done {
                    let (name, body, _) = open.take().unwrap();
                    self.tree.entries.push(Entry { item: Item::Subckt { name, body }, own, in_wholesale });
                }
                continue;
            }
            match kw.as_str() {
                ".subckt" => {
                    let name = st.rest().split_whitespace().next().unwrap_or("").to_ascii_lowercase();
                    if name.is_empty() {
                        bail!("{}:{}: .subckt without a name", self.tree.files[fi].shown, st.first + 1);
                    }
                    open = Some((name, vec![st], 1));
                }
                ".include" | ".inc" | ".incl" => {
                    let target = include_target(&st, dir)
                        .with_context(|| format!("{}:{}", self.tree.files[fi].shown, st.first + 1))?;
                    if self.stack.contains(&target) {
                        bail!("{}:{}: {} includes itself", self.tree.files[fi].shown, st.first + 1, target.display());
                    }
                    let text = (self.read)(&target)
                        .with_context(|| format!("{} (included from {}:{})", target.display(), self.tree.files[fi].shown, st.first + 1))?;
                    let ti = self.add_file(&target, text);
                    let cached = self.stmts.borrow().get(&target).cloned();
                    let sub = match cached {
                        Some(mut v) => {
                            v.iter_mut().for_each(|s| s.file = ti);
                            v
                        }
                        None => {
                            let lines = self.tree.files[ti].lines();
                            let v = statements(ti, &lines);
                            self.stmts.borrow_mut().insert(target.clone(), v.clone());
                            v
                        }
                    };
                    // a file the section names that only states values
                    // (parameters_*.spice, models_global.spice) is inlined whole
                    let wholesale = own
                        && sub.iter().all(|s| {
                            let k = s.keyword();
                            !(k == ".subckt" || k == ".include" || k == ".inc" || k == ".incl" || k == ".lib" || k == ".endl")
                        });
                    let idx = self.tree.entries.len();
                    self.tree.entries.push(Entry { item: Item::Include { target: ti, wholesale, end: 0 }, own, in_wholesale });
                    let tdir = target.parent().map(Path::to_path_buf).unwrap_or_default();
                    self.stack.push(target);
                    self.walk(ti, sub, &tdir, false, wholesale)?;
                    self.stack.pop();
                    let end = self.tree.entries.len();
                    if let Item::Include { end: e, .. } = &mut self.tree.entries[idx].item {
                        *e = end;
                    }
                }
                _ => self.tree.entries.push(Entry { item: Item::Top(st), own, in_wholesale }),
            }
        }
        if let Some((name, body, _)) = open {
            bail!("{}:{}: subcircuit {name} has no .ends", self.tree.files[fi].shown, body[0].first + 1);
        }
        Ok(())
    }
}

/// Read section `section` of the library at `lib_path` (text `lib_text`)
/// and every file it reaches.
fn read_tree(lib_path: &Path, lib_text: &str, section: &str, read: &dyn Fn(&Path) -> Result<String>, stmts: &StmtCache) -> Result<Tree> {
    let base = lib_path.parent().map(Path::to_path_buf).unwrap_or_default();
    let lines: Vec<&str> = lib_text.lines().collect();
    let start = lines
        .iter()
        .position(|l| {
            let mut t = l.split_whitespace();
            t.next().is_some_and(|w| w.eq_ignore_ascii_case(".lib")) && t.next().is_some_and(|w| w.eq_ignore_ascii_case(section)) && t.next().is_none()
        })
        .with_context(|| format!("no section {section} in the kit's library {}", lib_path.display()))?;
    let end = lines[start + 1..]
        .iter()
        .position(|l| l.trim_start().to_ascii_lowercase().starts_with(".endl"))
        .map(|i| start + 1 + i)
        .with_context(|| format!("section {section} of {} has no .endl", lib_path.display()))?;
    let mut b = Builder { base: base.clone(), read, stmts, tree: Tree { files: Vec::new(), entries: Vec::new() }, stack: vec![normalize(lib_path)] };
    let fi = b.add_file(lib_path, lib_text.to_string());
    // statements of the section's lines, numbered as lines of the library
    let mut stmts = statements(fi, &lines[start + 1..end]);
    for s in &mut stmts {
        s.first += start + 1;
        s.last += start + 1;
    }
    for s in &stmts {
        let k = s.keyword();
        if k == ".lib" || k == ".endl" {
            bail!("section {section}: nested {k} at line {}", s.first + 1);
        }
    }
    b.walk(fi, stmts, &base, true, false)?;
    Ok(b.tree)
}

// ---------------------------------------------------------------------------
// What is defined where, and what each carried thing needs

#[derive(Default)]
struct Globals {
    params: HashMap<String, Vec<usize>>,
    funcs: HashMap<String, Vec<usize>>,
    models: HashMap<String, Vec<usize>>,
    subckts: HashMap<String, Vec<usize>>,
}

fn is_option(kw: &str) -> bool {
    matches!(kw, ".option" | ".options" | ".opt" | ".opts")
}

fn globals(tree: &Tree) -> Globals {
    let mut g = Globals::default();
    for (i, e) in tree.entries.iter().enumerate() {
        match &e.item {
            Item::Top(st) => match st.keyword().as_str() {
                ".param" => {
                    for id in idents(st.rest()).into_iter().filter(|x| x.lhs) {
                        let v = g.params.entry(id.name).or_default();
                        if v.last() != Some(&i) {
                            v.push(i);
                        }
                    }
                }
                ".func" => {
                    if let Some(id) = idents(st.rest()).into_iter().next() {
                        g.funcs.entry(id.name).or_default().push(i);
                    }
                }
                ".model" => {
                    if let Some(name) = st.rest().split_whitespace().next() {
                        let name = name.to_ascii_lowercase();
                        let base = model_base(&name).to_string();
                        if base != name {
                            g.models.entry(base).or_default().push(i);
                        }
                        g.models.entry(name).or_default().push(i);
                    }
                }
                _ => {}
            },
            Item::Subckt { name, .. } => g.subckts.entry(name.clone()).or_default().push(i),
            Item::Include { .. } => {}
        }
    }
    g
}

/// Where a statement is, for messages.
fn at(tree: &Tree, st: &Stmt) -> String {
    format!("{}:{}", tree.files[st.file].shown, st.first + 1)
}

/// The entries an expression needs: every statement defining a global
/// parameter or function it names. A name that is neither global nor in
/// `locals` is an error.
fn expr_needs(text: &str, locals: &HashSet<String>, g: &Globals, what: &dyn Fn() -> String, out: &mut Vec<usize>) -> Result<()> {
    for id in idents(text) {
        if id.lhs {
            continue;
        }
        if id.call {
            if let Some(v) = g.funcs.get(&id.name) {
                out.extend(v);
            }
            // otherwise a built-in function (sqrt, agauss, v, ...)
            continue;
        }
        if let Some(v) = g.params.get(&id.name) {
            out.extend(v);
        } else if !locals.contains(&id.name) && !SPECIAL.contains(&id.name.as_str()) {
            bail!(
                "{}: uses `{}`, which neither it nor the section defines (the full library would have to resolve it; use the full library)",
                what(),
                id.name
            );
        }
    }
    Ok(())
}

/// The entries a subcircuit needs: subcircuits it calls, global models its
/// devices use, global parameters and functions its expressions use.
fn subckt_needs(tree: &Tree, name: &str, body: &[Stmt], g: &Globals, skip: Option<&HashSet<usize>>) -> Result<Vec<usize>> {
    let here = || format!("subcircuit {name} ({})", at(tree, &body[0]));
    let mut locals: HashSet<String> = HashSet::new();
    let mut local_models: HashSet<String> = HashSet::new();
    let mut local_subckts: HashSet<String> = HashSet::new();
    let mut local_funcs: HashSet<String> = HashSet::new();
    let mut exprs: Vec<(usize, String)> = Vec::new();
    let mut model_refs: Vec<(usize, String)> = Vec::new();
    let mut subckt_refs: Vec<(usize, String)> = Vec::new();
    for (si, st) in body.iter().enumerate() {
        if skip.is_some_and(|k| k.contains(&si)) {
            continue;
        }
        let kw = st.keyword();
        match kw.as_str() {
            ".subckt" => {
                let toks = tokens(st.rest());
                if let Some(Tok::Word(n)) = toks.first() {
                    local_subckts.insert(n.to_ascii_lowercase());
                }
                for t in toks.iter().skip(1) {
                    match t {
                        Tok::Word(w) => {
                            if !w.eq_ignore_ascii_case("params:") {
                                locals.insert(w.to_ascii_lowercase());
                            }
                        }
                        Tok::Assign(l, r) => {
                            locals.insert(l.clone());
                            exprs.push((si, r.clone()));
                        }
                    }
                }
            }
            k if k.starts_with(".ends") => {}
            ".param" => {
                for id in idents(st.rest()).into_iter().filter(|x| x.lhs) {
                    locals.insert(id.name);
                }
                exprs.push((si, st.rest().to_string()));
            }
            ".model" => {
                let rest = st.rest().trim_start();
                let mut w = rest.split_whitespace();
                let mname = w.next().unwrap_or("").to_ascii_lowercase();
                local_models.insert(model_base(&mname).to_string());
                local_models.insert(mname);
                // skip the name and the type
                let after = rest.splitn(3, char::is_whitespace).nth(2).unwrap_or("");
                exprs.push((si, after.to_string()));
            }
            ".func" => {
                if let Some(id) = idents(st.rest()).into_iter().next() {
                    local_funcs.insert(id.name);
                }
                // its arguments are its own: accept every name in it
                for id in idents(st.rest()) {
                    locals.insert(id.name);
                }
            }
            k if k.starts_with('.') => {
                bail!("{}: holds `{k}` ({}), which the cut-down library does not handle", here(), at(tree, st));
            }
            _ => {
                let toks = tokens(&st.text);
                let words: Vec<&str> = lex::words(&toks)
                    .collect();
                for t in &toks {
                    match t {
                        Tok::Word(w) if is_expression(w) => exprs.push((si, w.clone())),
                        Tok::Word(w) => {
                            locals.insert(w.to_ascii_lowercase());
                        }
                        Tok::Assign(_, r) => exprs.push((si, r.clone())),
                    }
                }
                let letter = kw.chars().next().unwrap_or(' ');
                let names: Vec<&str> = words.iter().skip(1).copied().filter(|w| is_name_like(w)).collect();
                match letter {
                    'x' => match names.last() {
                        Some(s) => subckt_refs.push((si, s.to_ascii_lowercase())),
                        None => bail!("{}: instance `{}` names no subcircuit", here(), st.text),
                    },
                    'm' | 'd' | 'q' | 'j' | 'z' => match names.last() {
                        Some(s) => model_refs.push((si, s.to_ascii_lowercase())),
                        None => bail!("{}: device `{}` names no model", here(), st.text),
                    },
                    'r' | 'c' | 'l' => {
                        for w in words.iter().skip(3).filter(|w| is_name_like(w)) {
                            model_refs.push((si, w.to_ascii_lowercase()));
                        }
                    }
                    _ => {}
                }
            }
        }
    }
    let mut out = Vec::new();
    for (si, s) in subckt_refs {
        if let Some(v) = g.subckts.get(&s) {
            out.extend(v);
        } else if !local_subckts.contains(&s) {
            bail!("{}: calls subcircuit {s} ({}), which the section does not define", here(), at(tree, &body[si]));
        }
    }
    for (si, m) in model_refs {
        let found_local = local_models.contains(&m) || local_models.contains(model_base(&m));
        if let Some(v) = g.models.get(&m) {
            out.extend(v);
        } else if !found_local {
            bail!("{}: uses model {m} ({}), which neither it nor the section defines", here(), at(tree, &body[si]));
        }
    }
    for f in local_funcs {
        locals.insert(f);
    }
    for (si, e) in exprs {
        expr_needs(&e, &locals, g, &|| format!("{} at {}", here(), at(tree, &body[si])), &mut out)?;
    }
    Ok(out)
}

/// The entries a carried top-level statement needs.
fn top_needs(tree: &Tree, st: &Stmt, g: &Globals) -> Result<Vec<usize>> {
    let mut out = Vec::new();
    let kw = st.keyword();
    let what = || format!("{} `{}`", at(tree, st), st.text.chars().take(60).collect::<String>());
    match kw.as_str() {
        ".param" => {
            let locals: HashSet<String> = HashSet::new();
            expr_needs(st.rest(), &locals, g, &what, &mut out)?;
        }
        ".model" => {
            let rest = st.rest().trim_start();
            let after = rest.splitn(3, char::is_whitespace).nth(2).unwrap_or("");
            expr_needs(after, &HashSet::new(), g, &what, &mut out)?;
        }
        ".func" => {
            let locals: HashSet<String> = idents(st.rest()).into_iter().map(|i| i.name).collect();
            expr_needs(st.rest(), &locals, g, &what, &mut out)?;
        }
        k if is_option(k) => {}
        k => bail!("{}: a top-level `{k}` statement, which the cut-down library does not know how to carry", what()),
    }
    Ok(out)
}

fn draws_random(st: &Stmt) -> bool {
    idents(&st.text).iter().any(|i| i.call && RANDOM_FNS.contains(&i.name.as_str()))
}

/// One section cut down.
#[derive(Debug, Clone, PartialEq)]
pub struct CutSection {
    /// `.lib <section>` and what it carries, without the include of the
    /// subcircuits and without `.endl`
    pub head: String,
    /// the carried subcircuits, verbatim, in the kit's order
    pub subckts: String,
    /// names of the carried subcircuits (the DUT's and their dependencies)
    pub subckt_names: Vec<String>,
    /// kit names the DUT uses that the section does not define (left out)
    pub unknown: Vec<String>,
    /// model bin cards carried and left out
    pub bins_kept: usize,
    pub bins_dropped: usize,
}

/// Cut section `section` of the library at `lib_path` (text `lib_text`) to
/// what the kit subcircuits `models` need. `read` reads a file the section
/// reaches (absolute path, already resolved against the including file).
pub fn cut_section(lib_path: &Path, lib_text: &str, section: &str, models: &[String], read: &dyn Fn(&Path) -> Result<String>) -> Result<CutSection> {
    let c = cut_section_for(lib_path, lib_text, section, &KitUsage::all_bins(models), read)?;
    if let Some(m) = c.unknown.first() {
        bail!("{m} is not a subcircuit or model that section {section} of the kit's library defines");
    }
    Ok(c)
}

/// `cut_section` for a DUT's kit usage: of each subcircuit the DUT calls
/// with plain sizes, only the model bins its instances can select (see
/// `bins_to_drop`). A name the section does not define is left out and
/// listed in `CutSection::unknown` (ngspice then says it does not know it,
/// exactly as it would with the full library, which does not define it either).
pub fn cut_section_for(lib_path: &Path, lib_text: &str, section: &str, usage: &KitUsage, read: &dyn Fn(&Path) -> Result<String>) -> Result<CutSection> {
    cut_section_cached(lib_path, lib_text, section, usage, read, &StmtCache::default())
}

fn cut_section_cached(lib_path: &Path, lib_text: &str, section: &str, usage: &KitUsage, read: &dyn Fn(&Path) -> Result<String>, stmts: &StmtCache) -> Result<CutSection> {
    let tree = read_tree(lib_path, lib_text, section, read, stmts)?;
    let g = globals(&tree);
    let n = tree.entries.len();
    // what is carried whatever the DUT: the section's own lines, the files
    // it inlines, options and random parameters
    let mut roots: Vec<usize> = Vec::new();
    for (i, e) in tree.entries.iter().enumerate() {
        match &e.item {
            Item::Top(st) => {
                let kw = st.keyword();
                if e.own || e.in_wholesale || is_option(&kw) || (kw == ".param" && draws_random(st)) {
                    roots.push(i);
                } else if !matches!(kw.as_str(), ".param" | ".model" | ".func") {
                    bail!(
                        "section {section}: {}: a top-level `{kw}` statement the cut-down library cannot judge; use the full library (or teach crates/sim/src/models.rs about it)",
                        at(&tree, st)
                    );
                }
            }
            Item::Subckt { name, body } => {
                if e.own || e.in_wholesale {
                    bail!("section {section}: subcircuit {name} at {} lies where the cut inlines whole", at(&tree, &body[0]));
                }
            }
            Item::Include { .. } => {}
        }
    }
    let mut unknown = Vec::new();
    for m in &usage.names {
        let m = m.to_ascii_lowercase();
        match g.subckts.get(&m).or_else(|| g.models.get(&m)) {
            Some(v) => roots.extend(v),
            None => unknown.push(m),
        }
    }

    // The bins no instance can select, of the subcircuits the DUT calls
    // with plain sizes: found before the carry, so that what the left-out
    // cards would need is not carried either. A subcircuit another carried
    // kit subcircuit turns out to call keeps every bin, and the carry is
    // made again (its instances there have sizes the DUT does not state).
    let scale = library_scale(&tree);
    let bins_in = |body: &[Stmt]| {
        let mut bins: HashMap<String, Vec<(usize, [f64; 4])>> = HashMap::new();
        for (k, st) in body.iter().enumerate() {
            if st.keyword() == ".model" {
                if let Some((base, r)) = bin_of(st) {
                    bins.entry(base).or_default().push((k, r));
                }
            }
        }
        bins
    };
    let mut drop: HashMap<usize, HashSet<usize>> = HashMap::new();
    if let Some(sc) = scale {
        for (name, sizes) in &usage.sizes {
            let Some(sizes) = sizes else { continue };
            for &i in g.subckts.get(name).map(Vec::as_slice).unwrap_or(&[]) {
                if let Item::Subckt { body, .. } = &tree.entries[i].item {
                    let d = bins_to_drop(body, &bins_in(body), sizes, sc);
                    if !d.is_empty() {
                        drop.insert(i, d);
                    }
                }
            }
        }
    }
    let carried = loop {
        let mut carried = vec![false; n];
        let mut work: Vec<usize> = Vec::new();
        for &i in &roots {
            if !carried[i] {
                carried[i] = true;
                work.push(i);
            }
        }
        while let Some(i) = work.pop() {
            let needs = match &tree.entries[i].item {
                Item::Top(st) => top_needs(&tree, st, &g).with_context(|| format!("section {section}"))?,
                Item::Subckt { name, body } => subckt_needs(&tree, name, body, &g, drop.get(&i)).with_context(|| format!("section {section}"))?,
                Item::Include { .. } => Vec::new(),
            };
            for j in needs {
                if !carried[j] {
                    carried[j] = true;
                    work.push(j);
                }
            }
        }
        let called = called_by_kit(&tree, &carried);
        let before = drop.len();
        drop.retain(|&i, _| match &tree.entries[i].item {
            Item::Subckt { name, .. } => !called.contains(name),
            _ => true,
        });
        if drop.len() == before {
            break carried;
        }
    };
    let mut bins_kept = 0usize;
    let mut bins_dropped = 0usize;
    for (i, e) in tree.entries.iter().enumerate() {
        if let (true, Item::Subckt { body, .. }) = (carried[i], &e.item) {
            let total: usize = bins_in(body).values().map(Vec::len).sum();
            let d = drop.get(&i).map(HashSet::len).unwrap_or(0);
            bins_dropped += d;
            bins_kept += total - d;
        }
    }

    // write out, in the kit's order
    // the lines of the files something carried lies in (the others are
    // never split)
    let mut wanted = vec![false; tree.files.len()];
    for (i, e) in tree.entries.iter().enumerate() {
        match (&e.item, carried[i]) {
            (Item::Top(st), true) => wanted[st.file] = true,
            (Item::Subckt { body, .. }, true) => wanted[body[0].file] = true,
            _ => {}
        }
    }
    let file_lines: Vec<Vec<&str>> = tree.files.iter().zip(&wanted).map(|(f, &w)| if w { f.lines() } else { Vec::new() }).collect();
    let verbatim = |st: &Stmt, out: &mut String| {
        for l in &file_lines[st.file][st.first..=st.last] {
            out.push_str(l);
            out.push('\n');
        }
    };
    let mut head = format!(".lib {section}\n");
    let mut subckts = String::new();
    let mut names = Vec::new();
    // entries before this index lie in a file left out whole
    let mut skip_to = 0;
    for (i, e) in tree.entries.iter().enumerate() {
        if i < skip_to {
            continue;
        }
        match &e.item {
            Item::Include { target, wholesale, end, .. } => {
                let f = &tree.files[*target];
                if e.in_wholesale {
                    continue;
                }
                if *wholesale {
                    head.push_str(&format!("* ---- {} (inlined)\n{}\n", f.shown, f.text.trim_end()));
                } else if carried[i + 1..*end].iter().any(|&c| c) {
                    head.push_str(&format!("* ---- {}: only what the deck's subcircuits use\n", f.shown));
                } else {
                    head.push_str(&format!("* left out: {} (and what it includes)\n", f.shown));
                    skip_to = *end;
                }
            }
            Item::Top(st) => {
                if carried[i] && !e.in_wholesale {
                    verbatim(st, &mut head);
                }
            }
            Item::Subckt { name, body } => {
                if carried[i] {
                    let last = body.last().unwrap();
                    let lines = &file_lines[body[0].file];
                    let gone = drop.get(&i).filter(|d| !d.is_empty());
                    match gone {
                        Some(d) => subckts.push_str(&format!("* ---- from {} ({} model bins no instance of the DUT selects left out)\n", tree.files[body[0].file].shown, d.len())),
                        None => subckts.push_str(&format!("* ---- from {}\n", tree.files[body[0].file].shown)),
                    }
                    // physical lines of the statements left out
                    let mut skip: HashSet<usize> = HashSet::new();
                    if let Some(d) = gone {
                        for &k in d {
                            skip.extend(body[k].first..=body[k].last);
                        }
                    }
                    for (n, l) in lines.iter().enumerate().take(last.last + 1).skip(body[0].first) {
                        if !skip.contains(&n) {
                            subckts.push_str(l);
                            subckts.push('\n');
                        }
                    }
                    names.push(name.clone());
                }
            }
        }
    }
    Ok(CutSection { head, subckts, subckt_names: names, unknown, bins_kept, bins_dropped })
}

// ---------------------------------------------------------------------------
// Model bins

/// The tolerance of a bin boundary, m: a size this close to one keeps the
/// bins on both sides (ngspice compares its doubles, and the printed sizes
/// pass through numparam's text; 1 nm is far above either rounding).
const BIN_TOL_M: f64 = 1e-9;

/// The instance scale the section sets (`.option scale=1.0u`): every
/// `scale=` of its option statements, which must agree; 1 if none. `None`
/// (no bin is left out) if they disagree or one is not a number.
fn library_scale(tree: &Tree) -> Option<f64> {
    let mut v: Option<f64> = None;
    for e in &tree.entries {
        if let Item::Top(st) = &e.item {
            if !is_option(&st.keyword()) {
                continue;
            }
            for t in tokens(st.rest()) {
                if let Tok::Assign(k, x) = t {
                    if k == "scale" {
                        let x = crate::parse::number(&x)?;
                        if v.is_some_and(|p| (p - x).abs() > 1e-12 * x.abs()) {
                            return None;
                        }
                        v = Some(x);
                    }
                }
            }
        }
    }
    Some(v.unwrap_or(1.0))
}

/// The carried subcircuits another carried subcircuit calls: their
/// instances there have sizes the DUT does not state, so they keep every bin.
fn called_by_kit(tree: &Tree, carried: &[bool]) -> HashSet<String> {
    let mut out = HashSet::new();
    for (i, e) in tree.entries.iter().enumerate() {
        if let (true, Item::Subckt { body, .. }) = (carried[i], &e.item) {
            for st in body.iter().skip(1) {
                if st.keyword().starts_with('x') {
                    let words: Vec<String> = tokens(&st.text)
                        .into_iter()
                        .filter_map(|t| match t {
                            Tok::Word(w) if is_name_like(&w) => Some(w.to_ascii_lowercase()),
                            _ => None,
                        })
                        .collect();
                    if let Some(w) = words.last() {
                        out.insert(w.clone());
                    }
                }
            }
        }
    }
    out
}

/// A bin card (`.model <base>.<digits>` with numeric lmin, lmax, wmin,
/// wmax): its base name and ranges, m. A card without all four is never
/// chosen by size and is always kept. The card is scanned only as far as
/// the four (a kit card is a hundred lines; they sit in its first two).
fn bin_of(st: &Stmt) -> Option<(String, [f64; 4])> {
    let rest = st.rest().trim_start();
    let name = rest.split_whitespace().next()?.to_ascii_lowercase();
    let base = model_base(&name);
    if base == name {
        return None;
    }
    let mut r = [f64::NAN; 4];
    let mut found = 0;
    // `k = v`, `k=v`, `k= v`, `k =v`, over blank-separated words, lazily
    let mut words = rest.split_whitespace().peekable();
    while found < 4 {
        let Some(w) = words.next() else { break };
        let (k, v): (&str, &str) = if let Some((k, v)) = w.split_once('=') {
            if v.is_empty() {
                (k, words.next().unwrap_or(""))
            } else {
                (k, v)
            }
        } else if words.peek().is_some_and(|n| n.starts_with('=')) {
            let n = words.next().unwrap_or("");
            if n.len() > 1 {
                (w, &n[1..])
            } else {
                (w, words.next().unwrap_or(""))
            }
        } else {
            continue;
        };
        let slot = match k.to_ascii_lowercase().as_str() {
            "lmin" => Some(0),
            "lmax" => Some(1),
            "wmin" => Some(2),
            "wmax" => Some(3),
            _ => None,
        };
        if let Some(j) = slot {
            if r[j].is_nan() {
                found += 1;
            }
            r[j] = crate::parse::number(v)?;
        }
    }
    r.iter().all(|x| x.is_finite()).then(|| (base.to_string(), r))
}

/// The statements (indices into `body`) of the bin cards no instance can
/// select. ngspice (inpgmod.c, INPgetModBin) picks, for a device naming
/// `<base>`, a card `<base>.<n>` with lmin <= L < lmax and wmin <= W < wmax,
/// where L = l * scale and, under ngbehavior=hsa (kit::SPICEINIT), W = w /
/// nf * scale: the finger width. A card is kept when some instance's L and
/// W lie within its ranges widened by `BIN_TOL_M`, so a size on a boundary
/// keeps both neighbours. Nothing is left out of a subcircuit whose device
/// line does not pass the instance's `l`, `w`, `nf` straight through
/// (`l = {l}`), whose defaults are not numbers where an instance leans on
/// them, or where some instance fits no card (ngspice's own error then reads
/// the same as with the full library).
fn bins_to_drop(body: &[Stmt], bins: &HashMap<String, Vec<(usize, [f64; 4])>>, sizes: &[InstSize], scale: f64) -> HashSet<usize> {
    let none = HashSet::new();
    // defaults: the header's and the body's `.param` assignments
    let mut defaults: HashMap<String, Option<f64>> = HashMap::new();
    for st in body {
        let kw = st.keyword();
        if kw == ".subckt" || kw == ".param" {
            for t in tokens(st.rest()) {
                if let Tok::Assign(k, v) = t {
                    defaults.insert(k, crate::parse::number(&v));
                }
            }
        }
    }
    if bins.is_empty() {
        return none;
    }
    // every device naming a binned base must pass l, w (and nf) straight
    let mut fingers: HashMap<String, bool> = HashMap::new();
    for st in body.iter().skip(1) {
        let kw = st.keyword();
        if kw.starts_with('.') || !kw.starts_with('m') {
            continue;
        }
        let toks = tokens(&st.text);
        let model = toks
            .iter()
            .filter_map(|t| match t {
                Tok::Word(w) if is_name_like(w) => Some(w.to_ascii_lowercase()),
                _ => None,
            })
            .skip(1)
            .last();
        let Some(model) = model else { return none };
        if !bins.contains_key(&model) {
            continue;
        }
        let get = |k: &str| {
            toks.iter().find_map(|t| match t {
                Tok::Assign(a, v) if a == k => Some(v.replace(' ', "").to_ascii_lowercase()),
                _ => None,
            })
        };
        if get("l").as_deref() != Some("{l}") || get("w").as_deref() != Some("{w}") {
            return none;
        }
        let nf = match get("nf").as_deref() {
            Some("{nf}") => true,
            None => false,
            Some(_) => return none,
        };
        if fingers.insert(model, nf).is_some_and(|p| p != nf) {
            return none;
        }
    }
    let mut keep: HashSet<usize> = HashSet::new();
    for (base, cards) in bins {
        // a base no device here names: leave its cards alone
        let Some(&by_finger) = fingers.get(base) else {
            keep.extend(cards.iter().map(|c| c.0));
            continue;
        };
        for sz in sizes {
            let l = sz.l.or_else(|| defaults.get("l").copied().flatten());
            let w = sz.w.or_else(|| defaults.get("w").copied().flatten());
            let nf = if by_finger { sz.nf.or_else(|| defaults.get("nf").copied().flatten()) } else { Some(1.0) };
            let (Some(l), Some(w), Some(nf)) = (l, w, nf) else { return none };
            if nf.is_nan() || nf <= 0.0 {
                return none;
            }
            let (lm, wm) = (l * scale, w / nf * scale);
            let fits: Vec<usize> = cards
                .iter()
                .filter(|(_, r)| lm >= r[0] - BIN_TOL_M && lm <= r[1] + BIN_TOL_M && wm >= r[2] - BIN_TOL_M && wm <= r[3] + BIN_TOL_M)
                .map(|c| c.0)
                .collect();
            if fits.is_empty() {
                return none;
            }
            keep.extend(fits);
        }
    }
    bins.values().flatten().map(|c| c.0).filter(|k| !keep.contains(k)).collect()
}

// ---------------------------------------------------------------------------
// Writing

static TMP_SEQ: AtomicUsize = AtomicUsize::new(0);

fn write_atomic(path: &Path, text: &str) -> Result<()> {
    if std::fs::read_to_string(path).map(|t| t == text).unwrap_or(false) {
        return Ok(());
    }
    // unique per process and per call: two threads may write the same file
    let tmp = path.with_extension(format!("tmp{}_{}", std::process::id(), TMP_SEQ.fetch_add(1, Ordering::Relaxed)));
    std::fs::write(&tmp, text).with_context(|| format!("cannot write {}", tmp.display()))?;
    std::fs::rename(&tmp, path).with_context(|| format!("cannot write {}", path.display()))?;
    Ok(())
}

/// FNV-1a, for file names that stay the same from run to run.
fn fnv64(text: &str) -> u64 {
    let mut h: u64 = 0xcbf29ce484222325;
    for b in text.bytes() {
        h ^= b as u64;
        h = h.wrapping_mul(0x100000001b3);
    }
    h
}

/// Write the cut-down library for `sections` and the kit subcircuits
/// `models` (every model bin of each) into `dir`; a name the kit does not
/// define is an error.
pub fn write_cut_library(kit: &Kit, dir: &Path, sections: &[String], models: &[String]) -> Result<ModelLib> {
    let lib = write_cut_library_for(kit, dir, sections, &KitUsage::all_bins(models))?;
    if let Some(m) = lib.unknown.first() {
        bail!("{m} is not a subcircuit or model that the kit's library defines (sections {})", sections.join(" "));
    }
    Ok(lib)
}

/// Write the cut-down library for `sections` and a DUT's kit usage into
/// `dir`: per section `sky130_cut_<section>_<hash>.lib` (the file a deck
/// loads; named by its content, so that runs sharing a folder never
/// overwrite a file another run reads), per distinct set of carried
/// subcircuits one `subckts_<hash>.spice` the sections include, and
/// `sky130_cut.lib` with every section, for a person to read. Names the
/// kit does not define are left out and listed in `ModelLib::unknown`.
pub fn write_cut_library_for(kit: &Kit, dir: &Path, sections: &[String], usage: &KitUsage) -> Result<ModelLib> {
    write_cut_library_keyed(kit, dir, sections, usage, &[])
}

/// `write_cut_library_for`, with the sections of `keyed` (the Monte
/// Carlo's `_mm` section) carrying their subcircuits with every device's
/// random calls made parameters (`crate::mismatch::key_subckts`): the
/// keyed Monte Carlo's library. A subcircuit whose random calls cannot be
/// keyed makes it fail.
pub fn write_cut_library_keyed(kit: &Kit, dir: &Path, sections: &[String], usage: &KitUsage, keyed: &[String]) -> Result<ModelLib> {
    let lib = kit.model_lib();
    let lib_text = std::fs::read_to_string(&lib).with_context(|| format!("cannot read {}", lib.display()))?;
    // a corner's composed section (fets of one, passives of another) is
    // read as if the kit's library held it
    let lib_text = kit::corner::with_composites(&lib_text, sections).map_err(anyhow::Error::msg)?;
    // every section reaches mostly the same files: read each once
    let cache: RefCell<HashMap<PathBuf, String>> = RefCell::new(HashMap::new());
    let read = |p: &Path| -> Result<String> {
        if let Some(t) = cache.borrow().get(p) {
            return Ok(t.clone());
        }
        let t = std::fs::read_to_string(p).with_context(|| format!("cannot read {}", p.display()))?;
        cache.borrow_mut().insert(p.to_path_buf(), t.clone());
        Ok(t)
    };
    let stmts = StmtCache::default();
    let mut body = String::new();
    let mut files: Vec<(String, String)> = Vec::new();
    let mut all_names: BTreeSet<String> = BTreeSet::new();
    let mut unknown: BTreeSet<String> = BTreeSet::new();
    let (mut kept, mut dropped) = (0, 0);
    let head_of = |what: &str| {
        format!(
            "* Cut-down sky130 library for ngspice, generated from\n* {}\n* by crates/sim (models.rs); {what}.\n* Not a source file: never commit it.\n",
            lib.display()
        )
    };
    let mut per_section: BTreeMap<String, PathBuf> = BTreeMap::new();
    let mut keyed_slots: BTreeMap<String, usize> = BTreeMap::new();
    let mut keyed_set: BTreeSet<String> = BTreeSet::new();
    for s in sections {
        let mut c = cut_section_cached(&lib, &lib_text, s, usage, &read, &stmts)?;
        if keyed.contains(s) {
            let k = crate::mismatch::key_subckts(&c.subckts).with_context(|| format!("section {s}: the keyed Monte Carlo's library"))?;
            c.subckts = format!("* every device's random calls made parameters (keyed_z1, ...): crates/sim/src/mismatch.rs\n{}", k.text);
            keyed_slots.extend(k.slots);
            keyed_set.insert(s.clone());
        }
        let name = format!("subckts_{:016x}.spice", fnv64(&c.subckts));
        if !files.iter().any(|(n, _)| n == &name) {
            files.push((name.clone(), c.subckts));
        }
        all_names.extend(c.subckt_names.iter().cloned());
        unknown.extend(c.unknown.iter().cloned());
        kept += c.bins_kept;
        dropped += c.bins_dropped;
        let section_text = format!("{}* the subcircuits above call\n.include {name}\n.endl {s}\n", c.head);
        let one = format!(
            "{}{section_text}",
            head_of(&format!("section {s}; carried: {}; model bins kept {}, left out {}", c.subckt_names.join(" "), c.bins_kept, c.bins_dropped))
        );
        let file = format!("sky130_cut_{s}_{:016x}.lib", fnv64(&one));
        files.push((file.clone(), one));
        per_section.insert(s.clone(), dir.join(file));
        body.push_str(&section_text);
        body.push('\n');
    }
    let text = format!(
        "{}{body}",
        head_of(&format!(
            "sections: {}; subcircuits asked for: {}; carried: {}; model bins kept {kept}, left out {dropped}",
            sections.join(" "),
            usage.names.join(" "),
            all_names.into_iter().collect::<Vec<_>>().join(" ")
        ))
    );
    std::fs::create_dir_all(dir).with_context(|| format!("cannot create {}", dir.display()))?;
    for (name, t) in &files {
        write_atomic(&dir.join(name), t)?;
    }
    let path = dir.join("sky130_cut.lib");
    write_atomic(&path, &text)?;
    Ok(ModelLib { path, cut: true, sections: per_section, unknown: unknown.into_iter().collect(), bins_kept: kept, bins_dropped: dropped, keyed: keyed_set, keyed_slots })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeMap;

    /// A small fake kit: a library with two sections, parameter files, a
    /// models file whose subcircuits call each other and a file (reached
    /// through another, as rescap/ is) with resistors and parameters.
    fn fake() -> (PathBuf, String, BTreeMap<PathBuf, String>) {
        let lib = PathBuf::from("/kit/combined/sky130.lib.spice");
        let text = "* head\n\
            .lib tt\n\
            .param MC_MM_SWITCH=0\n\
            .include continuous/parameters_tt.spice\n\
            .include continuous/models_a.spice\n\
            .include continuous/models_bjt.spice\n\
            .include rescap/typical.spice\n\
            .endl tt\n\
            .lib ss\n\
            .param MC_MM_SWITCH=0\n\
            .include \"continuous/parameters_ss.spice\"\n\
            .include continuous/models_a.spice\n\
            .include rescap/typical.spice\n\
            .endl ss\n"
            .to_string();
        let mut f = BTreeMap::new();
        let mut put = |p: &str, t: &str| {
            f.insert(PathBuf::from(format!("/kit/combined/{p}")), t.to_string());
        };
        put("continuous/parameters_tt.spice", "* tt\n.param sw_a = {1.0+MC_MM_SWITCH*0} + AGAUSS(0,1,1)\n.param sw_b=2\n");
        put("continuous/parameters_ss.spice", ".param sw_a = 3\n.param sw_b=4\n");
        put(
            "continuous/models_a.spice",
            "* models\n\
             .param unused_global = 5\n\
             .param tc_body = 0.5e-3 ; a comment\n\
             .model mglob r rsh = {sw_b} tc1 = {tc_body}\n\
             .subckt top a b sub mult=1\n\
             + l=1\n\
             x0 a b sub mid l=l w=0.35 mult=mult\n\
             .ends top\n\
             .subckt mid r0 r1 b mult=1 w=1 l=1\n\
             .param weff = {w+sw_a}\n\
             r1 r0 r1 mglob w = {weff} l = {l}\n\
             xc r0 b leaf w = {weff} l = {l+2.08} m = 0.5\n\
             .ends mid\n\
             .subckt leaf c0 c1 w=1 l=1\n\
             c1 c0 c1 c = {w*l*cap_k}\n\
             .ends leaf\n\
             .subckt other a b\n\
             r1 a b rmissing\n\
             .ends other\n\
             .subckt fet d g s b\n\
             .param l=1 w=1\n\
             M1 d g s b nmodel l = {l} w = {w}\n\
             .model nmodel.0 nmos level = 54\n\
             + vth0 = {0.5+sw_b}\n\
             .model nmodel.1 nmos level = 54\n\
             .ends fet\n\
             .subckt badparam a b\n\
             r1 a b r = {nowhere*2}\n\
             .ends badparam\n\
             .subckt badcall a b\n\
             x1 a b nosuch\n\
             .ends badcall\n",
        );
        put("continuous/models_bjt.spice", ".subckt q1 c b e\nq1 c b e qmod\n.model qmod npn\n.ends q1\n");
        put("rescap/typical.spice", ".param\n+ cap_k = 2e-3\n+ other_k = 1\n.include \"res.model.spice\"\n");
        put("rescap/res.model.spice", ".model short r r=0.01\n.subckt res_0p35 r0 r1 sub mult=1 l=1\nx0 r0 r1 sub mid l=l w=0.35 mult=mult\n.ends res_0p35\n");
        (lib, text, f)
    }

    fn cut(section: &str, models: &[&str]) -> Result<CutSection> {
        let (lib, text, files) = fake();
        let read = move |p: &Path| -> Result<String> { files.get(p).cloned().with_context(|| format!("no file {}", p.display())) };
        let m: Vec<String> = models.iter().map(|s| s.to_string()).collect();
        cut_section(&lib, &text, section, &m, &read)
    }

    #[test]
    fn resolves_dependencies_transitively() {
        let c = cut("tt", &["top"]).unwrap();
        // top calls mid, mid calls leaf (another file's turn), nothing else
        assert_eq!(c.subckt_names, vec!["top", "mid", "leaf"]);
        assert!(c.subckts.contains(".subckt top a b sub mult=1\n+ l=1\n"), "{}", c.subckts);
        assert!(c.subckts.contains(".ends leaf"));
        assert!(!c.subckts.contains("other") && !c.subckts.contains("fet"));
        // the section's lines and parameter file, the global model and the
        // parameters it and the subcircuits use, from wherever they are
        assert!(c.head.starts_with(".lib tt\n.param MC_MM_SWITCH=0\n* ---- continuous/parameters_tt.spice (inlined)\n"), "{}", c.head);
        assert!(c.head.contains(".model mglob r rsh = {sw_b} tc1 = {tc_body}\n"));
        assert!(c.head.contains(".param tc_body = 0.5e-3 ; a comment\n"));
        assert!(c.head.contains(".param\n+ cap_k = 2e-3\n+ other_k = 1\n"), "{}", c.head);
        assert!(!c.head.contains("unused_global") && !c.head.contains("short"));
        assert!(c.head.contains("* left out: continuous/models_bjt.spice"));
        assert!(c.head.contains("* ---- rescap/typical.spice: only what"));
        assert!(c.head.contains("* left out: rescap/res.model.spice"));
        // kit order: tc_body's statement before the model that uses it
        assert!(c.head.find("tc_body = 0.5e-3").unwrap() < c.head.find(".model mglob").unwrap());
    }

    #[test]
    fn follows_includes_relative_to_the_including_file() {
        let c = cut("ss", &["res_0p35"]).unwrap();
        assert_eq!(c.subckt_names, vec!["mid", "leaf", "res_0p35"]);
        assert!(c.head.contains("* ---- rescap/res.model.spice: only what"));
        assert!(c.head.contains(".param sw_a = 3"), "{}", c.head);
        assert!(c.head.contains("* ---- continuous/parameters_ss.spice (inlined)"));
    }

    #[test]
    fn keeps_models_and_random_parameters() {
        let c = cut("tt", &["fet"]).unwrap();
        assert_eq!(c.subckt_names, vec!["fet"]);
        assert!(c.subckts.contains(".model nmodel.1 nmos level = 54"));
        // the random parameter is in the inlined file; nothing else is carried
        assert!(c.head.contains("AGAUSS(0,1,1)"));
        assert!(!c.head.contains(".model mglob"));
    }

    #[test]
    fn refuses_what_it_cannot_carry() {
        let e = cut("tt", &["other"]).unwrap_err();
        assert!(format!("{e:#}").contains("rmissing"), "{e:#}");
        let e = cut("tt", &["badparam"]).unwrap_err();
        assert!(format!("{e:#}").contains("`nowhere`"), "{e:#}");
        let e = cut("tt", &["badcall"]).unwrap_err();
        assert!(format!("{e:#}").contains("nosuch"), "{e:#}");
        let e = cut("tt", &["not_in_kit"]).unwrap_err();
        assert!(format!("{e:#}").contains("not_in_kit is not a subcircuit"), "{e:#}");
        let e = cut("ff", &["top"]).unwrap_err();
        assert!(format!("{e:#}").contains("no section ff"), "{e:#}");
    }

    #[test]
    fn refuses_unknown_top_level_statements_and_missing_files() {
        let (lib, text, mut files) = fake();
        files.insert(PathBuf::from("/kit/combined/continuous/models_bjt.spice"), ".global vdd\n".into());
        let f2 = files.clone();
        let read = move |p: &Path| -> Result<String> { f2.get(p).cloned().with_context(|| format!("no file {}", p.display())) };
        let e = cut_section(&lib, &text, "tt", &["top".into()], &read).unwrap_err();
        assert!(format!("{e:#}").contains("`.global`"), "{e:#}");
        // a random parameter outside the inlined files is carried with what it needs
        files.insert(PathBuf::from("/kit/combined/continuous/models_bjt.spice"), ".param mc_x = {sw_b*AGAUSS(0,1,1)}\n".into());
        let f3 = files.clone();
        let read = move |p: &Path| -> Result<String> { f3.get(p).cloned().with_context(|| format!("no file {}", p.display())) };
        let c = cut_section(&lib, &text, "tt", &["leaf".into()], &read).unwrap();
        assert!(c.head.contains(".param mc_x = {sw_b*AGAUSS(0,1,1)}"), "{}", c.head);
        // a missing file says which and where it was included from
        files.remove(&PathBuf::from("/kit/combined/rescap/res.model.spice"));
        let read = move |p: &Path| -> Result<String> { files.get(p).cloned().with_context(|| format!("no file {}", p.display())) };
        let e = cut_section(&lib, &text, "tt", &["leaf".into()], &read).unwrap_err();
        assert!(format!("{e:#}").contains("included from rescap/typical.spice:4"), "{e:#}");
    }

    #[test]
    fn tokens_and_identifiers() {
        assert_eq!(
            tokens("xc0 r0 b cap w = {weff} l= {l + 2.08} m =0.5 area='w*l'"),
            vec![
                Tok::Word("xc0".into()),
                Tok::Word("r0".into()),
                Tok::Word("b".into()),
                Tok::Word("cap".into()),
                Tok::Assign("w".into(), "{weff}".into()),
                Tok::Assign("l".into(), "{l + 2.08}".into()),
                Tok::Assign("m".into(), "0.5".into()),
                Tok::Assign("area".into(), "'w*l'".into()),
            ]
        );
        let ids: Vec<String> = idents("x = {1.06e-04*sw_a + 0.15u*max(1meg, b_2)} y=(a>=b)").into_iter().map(|i| i.name).collect();
        assert_eq!(ids, vec!["x", "sw_a", "max", "b_2", "y", "a", "b"]);
        let i = idents("rsh = {r}");
        assert!(i[0].lhs && !i[1].lhs);
        assert_eq!(model_base("nshort_model.12"), "nshort_model");
        assert_eq!(model_base("short"), "short");
        assert_eq!(normalize(Path::new("/k/c/corners/../../libs.ref/x")), PathBuf::from("/k/libs.ref/x"));
    }

    #[test]
    fn kit_names_of_a_netlist() {
        assert_eq!(
            kit_models_used("XM1 a b c d sky130_fd_pr__nfet_01v8 W=1\nXC a b SKY130_FD_PR__CAP_MIM_M3_1 w=1\n"),
            vec!["sky130_fd_pr__cap_mim_m3_1".to_string(), "sky130_fd_pr__nfet_01v8".to_string()]
        );
    }
}
