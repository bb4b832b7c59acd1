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
//!   sequence of numbers).
//!
//! Whatever cannot be shown to be carried makes the cut fail with an error
//! that names it (a subcircuit or model the section does not define, a
//! parameter neither the subcircuit nor the section defines, a top-level
//! statement of a kind the cut does not know, a nested `.lib`), and the
//! runner then loads the full library with a note. The library is written
//! under the run root (build/), never committed; crates/sim/tests/
//! cut_library.rs compares it with the full library (op points, an RC corner,
//! Monte Carlo draws).

use anyhow::{bail, Context, Result};
use kit::Kit;
use std::cell::RefCell;
use std::collections::{BTreeSet, HashMap, HashSet};
use std::path::{Component, Path, PathBuf};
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
    pub path: PathBuf,
    pub cut: bool,
}

impl ModelLib {
    pub fn full(kit: &Kit) -> ModelLib {
        ModelLib { path: kit.model_lib(), cut: false }
    }
    /// The `.lib` line of one section.
    pub fn lib_line(&self, section: &str) -> String {
        format!(".lib \"{}\" {}", self.path.display(), section)
    }
}

/// The kit subcircuit names a netlist calls (`sky130_fd_pr__...`), lower case.
pub fn kit_models_used(netlist: &str) -> Vec<String> {
    let mut v: Vec<String> = netlist
        .split(|c: char| c.is_whitespace())
        .map(|t| t.to_ascii_lowercase())
        .filter(|t| t.starts_with("sky130_fd_pr__"))
        .collect();
    v.sort();
    v.dedup();
    v
}

// ---------------------------------------------------------------------------
// Reading SPICE text: statements, tokens, identifiers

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

/// A line without its inline comment (`;` anywhere, `$` after a blank).
fn strip_inline_comment(line: &str) -> &str {
    let mut end = line.len();
    if let Some(i) = line.find(';') {
        end = i;
    }
    let b = line.as_bytes();
    for i in 1..end {
        if b[i] == b'$' && (b[i - 1] == b' ' || b[i - 1] == b'\t') {
            end = i;
            break;
        }
    }
    &line[..end]
}

/// Split a file's lines into statements; comment and blank lines neither
/// start nor end one.
fn statements(file: usize, lines: &[&str]) -> Vec<Stmt> {
    let mut out: Vec<Stmt> = Vec::new();
    for (i, raw) in lines.iter().enumerate() {
        let t = raw.trim_start();
        if t.is_empty() || t.starts_with('*') {
            continue;
        }
        let body = strip_inline_comment(t);
        if let Some(cont) = body.strip_prefix('+') {
            if let Some(s) = out.last_mut() {
                s.text.push(' ');
                s.text.push_str(cont.trim());
                s.last = i;
            }
            continue;
        }
        out.push(Stmt { file, first: i, last: i, text: body.trim().to_string() });
    }
    out
}

/// A word of a statement: `name=value` (blanks around `=` allowed) or a
/// plain word; braces, parentheses and quotes group.
#[derive(Debug, Clone, PartialEq)]
enum Tok {
    Word(String),
    Assign(String, String),
}

fn split_raw(text: &str) -> Vec<String> {
    let mut out = Vec::new();
    let mut cur = String::new();
    let mut depth = 0i32;
    let mut quote: Option<char> = None;
    for c in text.chars() {
        if let Some(q) = quote {
            cur.push(c);
            if c == q {
                quote = None;
            }
            continue;
        }
        match c {
            '\'' | '"' => {
                quote = Some(c);
                cur.push(c);
            }
            '{' | '(' => {
                depth += 1;
                cur.push(c);
            }
            '}' | ')' => {
                depth -= 1;
                cur.push(c);
            }
            c if c.is_whitespace() && depth <= 0 => {
                if !cur.is_empty() {
                    out.push(std::mem::take(&mut cur));
                }
            }
            c => cur.push(c),
        }
    }
    if !cur.is_empty() {
        out.push(cur);
    }
    out
}

/// The index of a lone `=` (not part of `==`, `<=`, `>=`, `!=`) outside
/// braces, parentheses and quotes.
fn assign_at(t: &str) -> Option<usize> {
    let b = t.as_bytes();
    let mut depth = 0i32;
    let mut quote: Option<u8> = None;
    for i in 0..b.len() {
        let c = b[i];
        if let Some(q) = quote {
            if c == q {
                quote = None;
            }
            continue;
        }
        match c {
            b'\'' | b'"' => quote = Some(c),
            b'{' | b'(' => depth += 1,
            b'}' | b')' => depth -= 1,
            b'=' if depth == 0 => {
                let prev = if i > 0 { b[i - 1] } else { b' ' };
                let next = b.get(i + 1).copied().unwrap_or(b' ');
                if next != b'=' && !matches!(prev, b'=' | b'<' | b'>' | b'!') {
                    return Some(i);
                }
            }
            _ => {}
        }
    }
    None
}

fn tokens(text: &str) -> Vec<Tok> {
    // join `a = b`, `a= b`, `a =b` into one word first
    let raw = split_raw(text);
    let mut merged: Vec<String> = Vec::new();
    let mut i = 0;
    while i < raw.len() {
        let t = &raw[i];
        if t == "=" && !merged.is_empty() && i + 1 < raw.len() {
            let prev = merged.pop().unwrap();
            merged.push(format!("{prev}={}", raw[i + 1]));
            i += 2;
            continue;
        }
        if t.ends_with('=') && assign_at(t) == Some(t.len() - 1) && i + 1 < raw.len() {
            merged.push(format!("{t}{}", raw[i + 1]));
            i += 2;
            continue;
        }
        if t.starts_with('=') && assign_at(t) == Some(0) && !merged.is_empty() {
            let prev = merged.pop().unwrap();
            merged.push(format!("{prev}{t}"));
            i += 1;
            continue;
        }
        merged.push(t.clone());
        i += 1;
    }
    merged
        .into_iter()
        .map(|t| match assign_at(&t) {
            Some(k) if k > 0 => Tok::Assign(t[..k].trim().to_ascii_lowercase(), t[k + 1..].trim().to_string()),
            _ => Tok::Word(t),
        })
        .collect()
}

/// An identifier in an expression: lower-cased name, whether it is the left
/// side of an assignment, whether it is called (`name(`).
#[derive(Debug, Clone, PartialEq)]
struct Ident {
    name: String,
    lhs: bool,
    call: bool,
}

fn idents(text: &str) -> Vec<Ident> {
    let b = text.as_bytes();
    let n = b.len();
    let mut out = Vec::new();
    let mut i = 0;
    while i < n {
        let c = b[i];
        if c.is_ascii_alphabetic() || c == b'_' {
            let s = i;
            while i < n && (b[i].is_ascii_alphanumeric() || b[i] == b'_') {
                i += 1;
            }
            let mut k = i;
            while k < n && (b[k] == b' ' || b[k] == b'\t') {
                k += 1;
            }
            let next = b.get(k).copied();
            let after = b.get(k + 1).copied();
            out.push(Ident {
                name: text[s..i].to_ascii_lowercase(),
                lhs: next == Some(b'=') && after != Some(b'='),
                call: next == Some(b'('),
            });
        } else if c.is_ascii_digit() || (c == b'.' && b.get(i + 1).is_some_and(|d| d.is_ascii_digit())) {
            // a number with its exponent and scale suffix (1.06e-04, 0.15u, 1meg)
            while i < n && (b[i].is_ascii_digit() || b[i] == b'.') {
                i += 1;
            }
            if i < n && (b[i] == b'e' || b[i] == b'E') {
                let j = if i + 1 < n && (b[i + 1] == b'+' || b[i + 1] == b'-') { i + 2 } else { i + 1 };
                if j < n && b[j].is_ascii_digit() {
                    i = j;
                    while i < n && b[i].is_ascii_digit() {
                        i += 1;
                    }
                }
            }
            while i < n && (b[i].is_ascii_alphanumeric() || b[i] == b'_') {
                i += 1;
            }
        } else {
            i += 1;
        }
    }
    out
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
fn normalize(p: &Path) -> PathBuf {
    let mut out = PathBuf::new();
    for c in p.components() {
        match c {
            Component::ParentDir => {
                if !out.pop() {
                    out.push("..");
                }
            }
            Component::CurDir => {}
            c => out.push(c.as_os_str()),
        }
    }
    out
}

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

struct Builder<'a> {
    base: PathBuf,
    read: &'a dyn Fn(&Path) -> Result<String>,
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
                    let lines = self.tree.files[ti].lines();
                    let sub = statements(ti, &lines);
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
fn read_tree(lib_path: &Path, lib_text: &str, section: &str, read: &dyn Fn(&Path) -> Result<String>) -> Result<Tree> {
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
    let mut b = Builder { base: base.clone(), read, tree: Tree { files: Vec::new(), entries: Vec::new() }, stack: vec![normalize(lib_path)] };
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
fn subckt_needs(tree: &Tree, name: &str, body: &[Stmt], g: &Globals) -> Result<Vec<usize>> {
    let here = || format!("subcircuit {name} ({})", at(tree, &body[0]));
    let mut locals: HashSet<String> = HashSet::new();
    let mut local_models: HashSet<String> = HashSet::new();
    let mut local_subckts: HashSet<String> = HashSet::new();
    let mut local_funcs: HashSet<String> = HashSet::new();
    let mut exprs: Vec<(usize, String)> = Vec::new();
    let mut model_refs: Vec<(usize, String)> = Vec::new();
    let mut subckt_refs: Vec<(usize, String)> = Vec::new();
    for (si, st) in body.iter().enumerate() {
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
                let words: Vec<&str> = toks
                    .iter()
                    .filter_map(|t| match t {
                        Tok::Word(w) => Some(w.as_str()),
                        _ => None,
                    })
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
}

/// Cut section `section` of the library at `lib_path` (text `lib_text`) to
/// what the kit subcircuits `models` need. `read` reads a file the section
/// reaches (absolute path, already resolved against the including file).
pub fn cut_section(lib_path: &Path, lib_text: &str, section: &str, models: &[String], read: &dyn Fn(&Path) -> Result<String>) -> Result<CutSection> {
    let tree = read_tree(lib_path, lib_text, section, read)?;
    let g = globals(&tree);
    let n = tree.entries.len();
    let mut carried = vec![false; n];
    let mut work: Vec<usize> = Vec::new();
    let carry = |i: usize, carried: &mut Vec<bool>, work: &mut Vec<usize>| {
        if !carried[i] {
            carried[i] = true;
            work.push(i);
        }
    };
    for (i, e) in tree.entries.iter().enumerate() {
        match &e.item {
            Item::Top(st) => {
                let kw = st.keyword();
                if e.own || e.in_wholesale || is_option(&kw) || (kw == ".param" && draws_random(st)) {
                    carry(i, &mut carried, &mut work);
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
    for m in models {
        let m = m.to_ascii_lowercase();
        match g.subckts.get(&m).or_else(|| g.models.get(&m)) {
            Some(v) => v.iter().for_each(|&i| carry(i, &mut carried, &mut work)),
            None => bail!("{m} is not a subcircuit or model that section {section} of the kit's library defines"),
        }
    }
    while let Some(i) = work.pop() {
        let needs = match &tree.entries[i].item {
            Item::Top(st) => top_needs(&tree, st, &g).with_context(|| format!("section {section}"))?,
            Item::Subckt { name, body } => subckt_needs(&tree, name, body, &g).with_context(|| format!("section {section}"))?,
            Item::Include { .. } => Vec::new(),
        };
        for j in needs {
            carry(j, &mut carried, &mut work);
        }
    }

    // write out, in the kit's order
    let file_lines: Vec<Vec<&str>> = tree.files.iter().map(|f| f.lines()).collect();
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
                    subckts.push_str(&format!("* ---- from {}\n", tree.files[body[0].file].shown));
                    for l in &file_lines[body[0].file][body[0].first..=last.last] {
                        subckts.push_str(l);
                        subckts.push('\n');
                    }
                    names.push(name.clone());
                }
            }
        }
    }
    Ok(CutSection { head, subckts, subckt_names: names })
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
/// `models` into `dir`: sky130_cut.lib and, per distinct set of carried
/// subcircuits, one subckts_<hash>.spice that the sections include.
pub fn write_cut_library(kit: &Kit, dir: &Path, sections: &[String], models: &[String]) -> Result<ModelLib> {
    let lib = kit.model_lib();
    let lib_text = std::fs::read_to_string(&lib).with_context(|| format!("cannot read {}", lib.display()))?;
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
    let mut body = String::new();
    let mut files: Vec<(String, String)> = Vec::new();
    let mut all_names: BTreeSet<String> = BTreeSet::new();
    for s in sections {
        let c = cut_section(&lib, &lib_text, s, models, &read)?;
        let name = format!("subckts_{:016x}.spice", fnv64(&c.subckts));
        if !files.iter().any(|(n, _)| n == &name) {
            files.push((name.clone(), c.subckts));
        }
        all_names.extend(c.subckt_names);
        body.push_str(&c.head);
        body.push_str(&format!("* the subcircuits above call\n.include {name}\n.endl {s}\n\n"));
    }
    let text = format!(
        "* Cut-down sky130 library for ngspice, generated from\n* {}\n* by crates/sim (models.rs); sections: {}; subcircuits asked for: {}; carried: {}.\n* Not a source file: never commit it.\n{}",
        lib.display(),
        sections.join(" "),
        models.join(" "),
        all_names.into_iter().collect::<Vec<_>>().join(" "),
        body
    );
    std::fs::create_dir_all(dir).with_context(|| format!("cannot create {}", dir.display()))?;
    for (name, t) in &files {
        write_atomic(&dir.join(name), t)?;
    }
    let path = dir.join("sky130_cut.lib");
    write_atomic(&path, &text)?;
    Ok(ModelLib { path, cut: true })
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
