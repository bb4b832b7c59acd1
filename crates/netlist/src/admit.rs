//! Admission of a netlist handed in for grading, by the kit's own terms
//! (`KitTerms`), before anything runs: every refusal names the line and the
//! reason. What is admitted is rewritten as one flat subcircuit of kit
//! devices with numbers for every parameter (`Admitted::text`); that text,
//! not the file handed in, is what the benches simulate, so no `.param`,
//! expression or hierarchy of the author's reaches ngspice.
//!
//! Policy (README, "What the checker admits"):
//! - one `.subckt <block>` whose ports are the table's, by name in any
//!   order (case-insensitive); it may call the author's own subcircuits,
//!   defined anywhere in the file (nested definitions are local to their
//!   parent, as in ngspice), and the kit's devices;
//! - kit devices: only names the kit defines and the table lists for its
//!   lab (`admit_for`), only the instance parameters the device takes (plus
//!   the names the kit's xschem symbols write and ngspice ignores, e.g.
//!   `MF`, dropped here); sizes inside the kit's bins; `nf`, `m` and `mult`
//!   whole numbers (within 1e-9) within the bounds, `mult` (the kit's
//!   mismatch multiplier) equal to `m`; area-like parameters bounded;
//! - `.param` anywhere, ordered by dependency as ngspice orders it, a name
//!   once per scope, no cycle, no name the kit's library defines; defaults
//!   on the graded subcircuit's own line used as they stand; every
//!   expression evaluated here (no random functions);
//! - net and instance names free of what ngspice folds or cuts
//!   (`name_problem`);
//! - the author's kit lines (`.lib`/`.include` of a file of the kit's own
//!   library, as xschem writes them, `$NAME` expanded) are dropped with a
//!   note and never opened; any other `.lib`/`.include` is refused;
//! - nothing else: no ideal element, no control block, option, model,
//!   global, function or analysis; an extracted netlist may also hold
//!   parasitic R and C (zero-valued capacitors, which Magic writes, are
//!   dropped).

use crate::expr;
use crate::kit_terms::{DeviceKind, KitTerms};
use crate::lex::{self, Tok};
use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::fmt::Write as _;

/// What a netlist may hold besides the kit's devices.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Admit {
    /// A student's netlist: kit devices (X lines) and own subcircuits only.
    KitDevices,
    /// An extracted netlist: also parasitic R and C elements.
    Extracted,
}

/// Bounds by count on what is admitted. Over a bound the netlist is
/// refused, naming the bound. The checker sets them in one place
/// (crates/checker/src/bounds.rs) with the reason for each number.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Limits {
    pub bytes: u64,
    pub lines: usize,
    pub line_chars: usize,
    /// kit device instances after flattening
    pub devices: usize,
    /// parasitic R and C elements (extracted netlists)
    pub parasitics: usize,
    /// distinct nets after flattening
    pub nodes: usize,
    /// subcircuit levels, the top one included
    pub depth: usize,
    /// largest `nf` and `m` of one instance (after multiplying down the
    /// hierarchy)
    pub nf: u32,
    pub m: u32,
    /// largest W or L of a capacitor or resistor, um (the kit states none)
    pub passive_um: f64,
    /// a MOSFET's diffusion beside its gate, um: `ad`, `as` at most
    /// W x this, `pd`, `ps` at most 2 (W + nf x this); infinite, they are
    /// held to `area_um2` and `perimeter_um` instead
    pub diffusion_um: f64,
    /// any other area-like parameter (`area`, um2) and perimeter (`perim`,
    /// `pj`, um) of a kit device
    pub area_um2: f64,
    pub perimeter_um: f64,
    /// a negative parasitic capacitor (Magic's resistance extraction writes
    /// a few) is admitted when its magnitude is at most this, F, ...
    pub neg_cap_farads: f64,
    /// ... and at most this share of the total positive parasitic
    /// capacitance on each of its nets (ground aside)
    pub neg_cap_share: f64,
}

/// Why a netlist was refused: where, and what to do.
#[derive(Debug, Clone, PartialEq)]
pub struct Refusal {
    /// 1-based line of the file
    pub line: Option<usize>,
    /// that line, control characters escaped, cut short
    pub shown: Option<String>,
    pub reason: String,
}

impl std::fmt::Display for Refusal {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match (self.line, &self.shown) {
            (Some(n), Some(s)) => write!(f, "line {n}: `{s}`: {}", self.reason),
            (Some(n), None) => write!(f, "line {n}: {}", self.reason),
            _ => write!(f, "{}", self.reason),
        }
    }
}

impl Refusal {
    fn whole(reason: impl Into<String>) -> Refusal {
        Refusal { line: None, shown: None, reason: reason.into() }
    }
}

/// An admitted netlist.
#[derive(Debug, Clone, PartialEq)]
pub struct Admitted {
    /// one flat `.subckt` with the table's ports in its order, kit devices
    /// (and parasitics) with numbers for every parameter
    pub text: String,
    /// what was dropped or changed, in words (kit lines, port order, ...)
    pub notes: Vec<String>,
    pub devices: usize,
    pub parasitics: usize,
    pub nodes: usize,
    pub depth: usize,
}

#[derive(Debug, Clone)]
struct Line {
    n: usize,
    text: String,
}

#[derive(Debug, Clone)]
enum Item {
    Inst { at: Line, name: String, nodes: Vec<String>, callee: String, params: Vec<(String, String)> },
    Param { at: Line, assigns: Vec<(String, String)> },
    Parasitic { at: Line, kind: char, name: String, a: String, b: String, value: String },
}

#[derive(Debug, Clone)]
struct Def {
    name: String,
    at: Line,
    ports: Vec<String>,
    defaults: Vec<(String, String)>,
    body: Vec<Item>,
    parent: Option<usize>,
}

impl Def {
    /// The parameters of its scope: the defaults on its `.subckt` line and
    /// every `.param` of its body (not of the definitions nested in it).
    fn scope(&self) -> Vec<(Line, String, String)> {
        let mut out: Vec<(Line, String, String)> = self.defaults.iter().map(|(k, v)| (self.at.clone(), k.clone(), v.clone())).collect();
        for it in &self.body {
            if let Item::Param { at, assigns } = it {
                out.extend(assigns.iter().map(|(k, v)| (at.clone(), k.clone(), v.clone())));
            }
        }
        out
    }
}

struct Parsed {
    defs: Vec<Def>,
    globals: Vec<(Line, String, String)>,
    notes: Vec<String>,
}

const ANALYSES: &[&str] = &[
    ".op", ".ac", ".dc", ".tran", ".noise", ".pz", ".sens", ".tf", ".disto", ".pss", ".sp", ".meas", ".measure", ".print", ".plot", ".save", ".probe", ".four", ".ic", ".nodeset", ".csparam", ".width", ".step", ".data", ".alter",
];

fn refuse(at: &Line, reason: impl Into<String>) -> Refusal {
    Refusal { line: Some(at.n), shown: Some(lex::shown(&at.text, 80)), reason: reason.into() }
}

/// The raw checks: size, text, control characters, line counts.
fn raw_checks<'a>(bytes: &'a [u8], limits: &Limits) -> Result<&'a str, Refusal> {
    if bytes.len() as u64 > limits.bytes {
        return Err(Refusal::whole(format!("the file holds {} bytes, over the bound of {} bytes for a graded netlist", bytes.len(), limits.bytes)));
    }
    if bytes.contains(&0) {
        return Err(Refusal::whole("the file is not text: it holds a NUL byte"));
    }
    let text = std::str::from_utf8(bytes).map_err(|e| Refusal::whole(format!("the file is not text (UTF-8): byte {} is not valid UTF-8; save it as UTF-8", e.valid_up_to())))?;
    let lines = lex::lines(text);
    if lines.len() > limits.lines {
        return Err(Refusal::whole(format!("the file holds {} lines, over the bound of {} lines", lines.len(), limits.lines)));
    }
    for (i, l) in lines.iter().enumerate() {
        let at = Line { n: i + 1, text: l.to_string() };
        if l.chars().count() > limits.line_chars {
            return Err(Refusal { line: Some(i + 1), shown: Some(lex::shown(l, 80)), reason: format!("the line is longer than the bound of {} characters", limits.line_chars) });
        }
        if let Some(c) = l.chars().find(|c| (c.is_control() && *c != '\t') || *c == '\u{feff}' && i > 0) {
            return Err(refuse(&at, format!("a control character ({}) stands in the line; netlists are plain text", c.escape_default())));
        }
    }
    Ok(text)
}

/// The path a `.lib`/`.include` line names, its environment variables
/// expanded as ngspice expands them (`$NAME`, letters, digits and `_`; one
/// not set here is kept as written), and the file name at its end.
fn include_path(rest: &str) -> Result<(String, String), String> {
    let arg = rest.split_ascii_whitespace().next().unwrap_or("").trim_matches(|c| c == '"' || c == '\'');
    if arg.contains("${") {
        return Err("ngspice reads an environment variable as $NAME, not ${NAME}: it cannot load this line".into());
    }
    let mut path = String::new();
    let mut rest = arg;
    while let Some(i) = rest.find('$') {
        path.push_str(&rest[..i]);
        let after = &rest[i + 1..];
        let n = after.find(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).unwrap_or(after.len());
        let name = &after[..n];
        match std::env::var(name) {
            Ok(v) if !name.is_empty() => path.push_str(&v),
            _ => {
                path.push('$');
                path.push_str(name);
            }
        }
        rest = &after[n..];
    }
    path.push_str(rest);
    let file = path.rsplit(['/', '\\']).next().unwrap_or("").to_ascii_lowercase();
    Ok((path, file))
}

/// Why a net or instance name cannot stand as written, if it cannot: a
/// character ngspice 45 folds into another name or reads apart (tried on
/// ngspice 45: `É` and `é`, `Σ`, `σ` and `ς`, `Ａ` and `ａ` each name one
/// node; a no-break space is part of a name to it, not a blank; `,` `(`
/// `)` end a name).
pub fn name_problem(name: &str) -> Option<String> {
    for c in name.chars() {
        let why = if matches!(c, ',' | '(' | ')') {
            "ngspice reads it as a separator and cuts the name there"
        } else if c.is_ascii() {
            continue;
        } else if c.is_whitespace() || matches!(c, '\u{ad}' | '\u{200b}'..='\u{200f}' | '\u{202a}'..='\u{202e}' | '\u{2060}'..='\u{2064}' | '\u{feff}') {
            "a blank or invisible character beyond ASCII, which ngspice keeps inside the name (two names that look alike are then two nodes)"
        } else if c.to_lowercase().ne(std::iter::once(c)) || c.to_uppercase().ne(std::iter::once(c)) {
            "a letter with a case beyond ASCII: ngspice 45 folds case beyond ASCII (É and é, or Σ, σ and ς, are one node to it), the checker only ASCII"
        } else {
            continue;
        };
        return Some(format!("the name `{}` holds the character {} (U+{:04X}): {why}; use ASCII letters, digits and _ in names", lex::shown(name, 40), c.escape_default(), c as u32));
    }
    None
}

fn parse(text: &str, terms: &KitTerms, how: Admit) -> Result<Parsed, Refusal> {
    let lines = lex::lines(text);
    let stmts = lex::statements(&lines);
    let mut p = Parsed { defs: Vec::new(), globals: Vec::new(), notes: Vec::new() };
    let mut stack: Vec<usize> = Vec::new();
    for s in &stmts {
        let at = Line { n: s.first + 1, text: lines.get(s.first).copied().unwrap_or("").to_string() };
        let kw = s.keyword();
        if kw.starts_with('.') {
            match kw.as_str() {
                ".subckt" => {
                    let toks = lex::tokens(s.rest());
                    let mut words = lex::words(&toks).map(str::to_ascii_lowercase);
                    let name = words.next().unwrap_or_default();
                    if name.is_empty() {
                        return Err(refuse(&at, ".subckt without a name"));
                    }
                    if name.starts_with("sky130_fd_pr__") || terms.device(&name).is_some() {
                        return Err(refuse(&at, format!("the file redefines a kit device ({name}); give your subcircuit another name")));
                    }
                    let ports: Vec<String> = words.filter(|w| w != "params:").collect();
                    for n in &ports {
                        if let Some(why) = name_problem(n) {
                            return Err(refuse(&at, why));
                        }
                    }
                    let defaults = toks.iter().filter_map(|t| if let Tok::Assign(k, v) = t { Some((k.clone(), v.clone())) } else { None }).collect();
                    p.defs.push(Def { name, at, ports, defaults, body: Vec::new(), parent: stack.last().copied() });
                    stack.push(p.defs.len() - 1);
                }
                ".ends" => {
                    if stack.pop().is_none() {
                        return Err(refuse(&at, ".ends without its .subckt"));
                    }
                }
                ".end" => break,
                ".param" => {
                    let mut assigns = Vec::new();
                    for t in lex::tokens(s.rest()) {
                        match t {
                            Tok::Assign(k, v) => assigns.push((k, v)),
                            Tok::Word(w) => return Err(refuse(&at, format!("`{}` in a .param line is not `name=value`", lex::shown(&w, 40)))),
                        }
                    }
                    for (k, _) in &assigns {
                        if terms.globals.contains(k) {
                            return Err(refuse(&at, format!("`{k}` is a parameter of the kit's library; a netlist may not set it (it would reach the kit's models). Name yours differently")));
                        }
                    }
                    match stack.last() {
                        Some(&d) => p.defs[d].body.push(Item::Param { at, assigns }),
                        None => p.globals.extend(assigns.into_iter().map(|(k, v)| (at.clone(), k, v))),
                    }
                }
                ".lib" | ".include" | ".inc" => {
                    let (path, name) = include_path(s.rest()).map_err(|why| refuse(&at, why))?;
                    if !name.is_empty() && terms.lib_files.contains(&name) {
                        // named by its file: the grader's environment is not the author's to see
                        let _ = path;
                        p.notes.push(format!("line {}: the kit's library line ({name}) is dropped: the benches load the kit at each corner", at.n));
                    } else {
                        return Err(refuse(&at, "an include or library line is not allowed in a graded netlist (only the author's own kit library lines are dropped); paste what you need into the file"));
                    }
                }
                ".control" | ".endc" => return Err(refuse(&at, "a control block is not allowed in a graded netlist: the bench supplies the analyses")),
                ".option" | ".options" | ".opt" | ".temp" => return Err(refuse(&at, "an option line is not allowed in a graded netlist: the bench sets the options")),
                ".model" => return Err(refuse(&at, "a .model line is not allowed: the kit supplies every model")),
                ".global" => return Err(refuse(&at, "a .global net is not allowed: every net of the block reaches the bench through its ports")),
                ".func" => return Err(refuse(&at, "a .func line is not allowed: write the value as a number or a .param expression")),
                ".title" => {}
                k if ANALYSES.contains(&k) => return Err(refuse(&at, "an analysis line is not allowed in a graded netlist: the bench supplies the analyses")),
                _ => return Err(refuse(&at, "this dot command is not allowed in a graded netlist")),
            }
            continue;
        }
        // ngspice would read `shell ...` inside a subcircuit as a switch;
        // either way it is an attempt at a command
        if kw == "shell" || kw.starts_with("control") {
            return Err(refuse(&at, "a control command is not allowed in a graded netlist"));
        }
        let Some(&d) = stack.last() else {
            return Err(refuse(&at, "this line stands outside any .subckt; everything of yours goes inside a subcircuit"));
        };
        let toks = lex::tokens(&s.text);
        let name = kw.clone();
        match (kw.chars().next(), how) {
            (Some('x'), _) => {
                let words: Vec<String> = lex::words(&toks[1..]).map(str::to_ascii_lowercase).filter(|w| w != "params:").collect();
                let Some((callee, nodes)) = words.split_last() else {
                    return Err(refuse(&at, "an instance line needs its nodes and the name of what it calls"));
                };
                for n in [&name, callee].into_iter().chain(nodes) {
                    if let Some(why) = name_problem(n) {
                        return Err(refuse(&at, why));
                    }
                }
                let params = toks.iter().filter_map(|t| if let Tok::Assign(k, v) = t { Some((k.clone(), v.clone())) } else { None }).collect();
                p.defs[d].body.push(Item::Inst { at, name, nodes: nodes.to_vec(), callee: callee.clone(), params });
            }
            (Some(k @ ('r' | 'c')), Admit::Extracted) => {
                let w: Vec<String> = toks.iter().map(|t| match t {
                    Tok::Word(w) => w.clone(),
                    Tok::Assign(k, v) => format!("{k}={v}"),
                }).collect();
                if w.len() != 4 {
                    return Err(refuse(&at, "a parasitic element is `R<name> <a> <b> <value>` or `C<name> <a> <b> <value>`"));
                }
                let (a, b, value) = (w[1].to_ascii_lowercase(), w[2].to_ascii_lowercase(), w[3].clone());
                for n in [&a, &b] {
                    if let Some(why) = name_problem(n) {
                        return Err(refuse(&at, why));
                    }
                }
                p.defs[d].body.push(Item::Parasitic { at, kind: k, name, a, b, value });
            }
            (Some('m'), _) => return Err(refuse(&at, "a MOSFET is instantiated from the kit as X<name> d g s b sky130_fd_pr__nfet_01v8 W=.. L=..; a raw M line is not a kit device")),
            _ => return Err(refuse(&at, "an ideal element is not a design: a graded netlist is built from the kit's devices (X<name> ... sky130_fd_pr__...)")),
        }
    }
    if let Some(&d) = stack.last() {
        return Err(refuse(&p.defs[d].at, format!(".subckt {} has no matching .ends", p.defs[d].name)));
    }
    once_per_scope(&p.globals, "the file's top level")?;
    for d in &p.defs {
        once_per_scope(&d.scope(), &format!(".subckt {}", d.name))?;
    }
    Ok(p)
}

/// A parameter name is defined once in a scope. ngspice takes the last of
/// two definitions (for every use in the scope, before or after it); a
/// name set twice is more likely a slip than a design, so it is refused
/// with both values rather than graded with either.
fn once_per_scope(items: &[(Line, String, String)], scope: &str) -> Result<(), Refusal> {
    let mut first: HashMap<&str, &(Line, String, String)> = HashMap::new();
    for it in items {
        if let Some(f) = first.get(it.1.as_str()) {
            return Err(refuse(
                &it.0,
                format!(
                    "the parameter `{}` is defined twice in {scope} (line {}: {}, and here: {}); ngspice would take the last one everywhere in the scope, so the checker refuses a name defined twice: keep one",
                    it.1,
                    f.0.n,
                    lex::shown(&f.2, 40),
                    lex::shown(&it.2, 40)
                ),
            ));
        }
        first.insert(&it.1, it);
    }
    Ok(())
}

/// One scope's parameters evaluated as ngspice orders them: by
/// dependency, whatever their order in the file; a cycle is refused
/// naming it. `base` holds what the scope sees from outside (the file's
/// top level, an instance's values); a name of the scope hides it.
fn eval_scope(items: &[(Line, String, String)], base: &Env) -> Result<Env, Refusal> {
    let index: HashMap<&str, usize> = items.iter().enumerate().map(|(i, it)| (it.1.as_str(), i)).collect();
    let deps: Vec<Vec<usize>> = items
        .iter()
        .map(|it| {
            let mut d: Vec<usize> = lex::idents(expr::unwrap_value(&it.2)).into_iter().filter(|x| !x.call).filter_map(|x| index.get(x.name.as_str()).copied()).collect();
            d.sort_unstable();
            d.dedup();
            d
        })
        .collect();
    // Kahn's order: a parameter once all it uses are known
    let mut users: Vec<Vec<usize>> = vec![Vec::new(); items.len()];
    let mut waiting: Vec<usize> = deps.iter().map(Vec::len).collect();
    for (i, d) in deps.iter().enumerate() {
        for &j in d {
            users[j].push(i);
        }
    }
    let mut ready: std::collections::VecDeque<usize> = (0..items.len()).filter(|&i| waiting[i] == 0).collect();
    let mut env = base.clone();
    let mut done = vec![false; items.len()];
    while let Some(i) = ready.pop_front() {
        let (at, k, v) = &items[i];
        let x = eval_at(at, &format!("parameter {k}"), v, &env)?;
        env.insert(k.clone(), x);
        done[i] = true;
        for &u in &users[i] {
            waiting[u] -= 1;
            if waiting[u] == 0 {
                ready.push_back(u);
            }
        }
    }
    if let Some(start) = (0..items.len()).find(|&i| !done[i]) {
        // follow undone uses until one repeats: that is a cycle
        let mut path = vec![start];
        let mut cur = start;
        while let Some(&next) = deps[cur].iter().find(|&&j| !done[j]) {
            if let Some(p) = path.iter().position(|&x| x == next) {
                let cycle: Vec<&str> = path[p..].iter().chain(std::iter::once(&next)).map(|&x| items[x].1.as_str()).collect();
                return Err(refuse(&items[next].0, format!("the parameters depend on each other in a cycle ({}): ngspice cannot load it; break the cycle", cycle.join(" -> "))));
            }
            path.push(next);
            cur = next;
        }
        return Err(refuse(&items[start].0, format!("the parameter {} cannot be ordered", items[start].1)));
    }
    Ok(env)
}

/// The flat netlist being built.
struct Flat<'a> {
    out: String,
    devices: usize,
    /// subcircuit calls expanded (bounded like devices: a hierarchy that
    /// calls much and holds little must stop too)
    calls: usize,
    parasitics: usize,
    /// flat net names taken
    nodes: BTreeSet<String>,
    /// (prefix, local name) -> flat net name
    by_origin: HashMap<(String, String), String>,
    names: BTreeSet<String>,
    depth: usize,
    limits: &'a Limits,
    /// positive parasitic capacitance on each flat node, F
    cap_on: HashMap<String, f64>,
    /// the two nodes of each parasitic resistor: the pieces of one wire
    res_joins: Vec<(String, String)>,
    /// negative parasitic capacitors: where, flat nets, value (F)
    neg_caps: Vec<(Line, String, String, f64)>,
}

impl Flat<'_> {
    /// The flat net of local net `n` under `prefix`: `prefix` + `n`, made
    /// unique if another origin took that name (`x1_n` inside X1 against a
    /// top-level net the author named `1_n`).
    fn node(&mut self, prefix: &str, n: &str) -> Result<String, Refusal> {
        let key = (prefix.to_string(), n.to_string());
        if let Some(f) = self.by_origin.get(&key) {
            return Ok(f.clone());
        }
        let want = format!("{prefix}{n}");
        let mut f = want.clone();
        let mut k = 1;
        while self.nodes.contains(&f) {
            k += 1;
            f = format!("{want}_{k}");
        }
        self.nodes.insert(f.clone());
        if self.nodes.len() > self.limits.nodes {
            return Err(Refusal::whole(format!("the netlist holds more than the bound of {} nets (the lab's table sets it from its reference's count, [admit] nets)", self.limits.nodes)));
        }
        self.by_origin.insert(key, f.clone());
        Ok(f)
    }
    /// A name not yet used, from a wanted one.
    fn unique(&mut self, want: String) -> String {
        let mut n = want.clone();
        let mut k = 1;
        while self.names.contains(&n) {
            k += 1;
            n = format!("{want}_{k}");
        }
        self.names.insert(n.clone());
        n
    }
}

/// Shortest text that reads back as the same f64.
fn num(v: f64) -> String {
    if v.fract() == 0.0 && v.abs() < 1e15 {
        format!("{}", v as i64)
    } else {
        format!("{v:?}")
    }
}

/// A number for a message: six significant digits (`0.05`, not
/// `0.050000000000000044`).
fn g(v: f64) -> String {
    if v == 0.0 || !v.is_finite() {
        return format!("{v}");
    }
    let r: f64 = format!("{v:.5e}").parse().unwrap_or(v);
    num(r)
}

type Env = HashMap<String, f64>;

/// A count (m, nf, mult) as ngspice takes it: a value within a relative
/// 1e-9 of a whole number >= 1 is that number (`{560e-6/80e-6}` is
/// 6.999999999999999 in floating point, and 7 to a designer); `None` for
/// anything else.
fn whole(x: f64) -> Option<f64> {
    let r = x.round();
    (r >= 1.0 && (x - r).abs() <= 1e-9 * r).then_some(r)
}

fn eval_at(at: &Line, what: &str, v: &str, env: &Env) -> Result<f64, Refusal> {
    let x = expr::eval(v, &|n: &str| env.get(n).copied()).map_err(|e| refuse(at, format!("{what}: {e}")))?;
    if !x.is_finite() {
        return Err(refuse(at, format!("{what} evaluates to {x}")));
    }
    Ok(x)
}

struct Ctx<'a> {
    defs: &'a [Def],
    terms: &'a KitTerms,
    /// the file's top-level parameters, evaluated
    global_env: Env,
    /// the kit devices the table lets this lab use (none: any)
    allowed: Option<&'a [String]>,
}

impl Ctx<'_> {
    /// The definition `name` resolves to from inside `from`: nested ones
    /// first (innermost out), then the file's top level.
    fn resolve(&self, name: &str, from: usize) -> Option<usize> {
        let mut scope = Some(from);
        while let Some(s) = scope {
            if let Some(i) = self.defs.iter().position(|d| d.parent == Some(s) && d.name == name) {
                return Some(i);
            }
            scope = self.defs[s].parent;
        }
        self.defs.iter().position(|d| d.parent.is_none() && d.name == name)
    }

    /// Expand one definition; `map` gives its ports' flat nets.
    #[allow(clippy::too_many_arguments)]
    fn expand(&self, id: usize, env: Env, set: &BTreeSet<String>, map: &BTreeMap<String, String>, prefix: &str, m: f64, stack: &mut Vec<usize>, flat: &mut Flat) -> Result<(), Refusal> {
        let def = &self.defs[id];
        if stack.len() > flat.limits.depth {
            return Err(refuse(&def.at, format!("the hierarchy depth is over the bound of {} levels", flat.limits.depth)));
        }
        flat.depth = flat.depth.max(stack.len());
        // the scope's own parameters (the defaults an instance did not
        // set, the body's .param lines), by dependency
        let own: Vec<(Line, String, String)> = def.scope().into_iter().filter(|(_, k, _)| !set.contains(k)).collect();
        let env = eval_scope(&own, &env)?;
        let local = |n: &str, flat: &mut Flat| -> Result<String, Refusal> {
            if n == "0" || n == "gnd" {
                return Ok("0".into());
            }
            if let Some(f) = map.get(n) {
                return Ok(f.clone());
            }
            flat.node(prefix, n)
        };
        for item in &def.body {
            match item {
                Item::Param { .. } => {}
                Item::Parasitic { at, kind, name, a, b, value } => {
                    let x = eval_at(at, "the value", value, &env)?;
                    if x < 0.0 && *kind == 'r' {
                        return Err(refuse(at, "a parasitic resistance is never negative"));
                    }
                    // Magic writes the capacitances it rounds to nothing
                    if *kind == 'c' && x == 0.0 {
                        continue;
                    }
                    flat.parasitics += 1;
                    if flat.parasitics > flat.limits.parasitics {
                        return Err(refuse(at, format!("the netlist holds more than the bound of {} parasitic elements", flat.limits.parasitics)));
                    }
                    let (a, b) = (local(a, flat)?, local(b, flat)?);
                    let n = flat.unique(format!("{prefix}{}", &name[1..]));
                    // m parallel copies: R/m, C*m
                    let v = if *kind == 'r' { x / m } else { x * m };
                    if *kind == 'r' {
                        flat.res_joins.push((a.clone(), b.clone()));
                    } else {
                        if v < 0.0 {
                            flat.neg_caps.push((at.clone(), a.clone(), b.clone(), v));
                        } else {
                            for n in [&a, &b].into_iter().filter(|n| n.as_str() != "0") {
                                *flat.cap_on.entry(n.clone()).or_default() += v;
                            }
                        }
                    }
                    let _ = writeln!(flat.out, "{}{n} {a} {b} {}", kind.to_ascii_uppercase(), num(v));
                }
                Item::Inst { at, name, nodes, callee, params } => {
                    if callee.starts_with("sky130_fd_pr__") || self.terms.device(callee).is_some() {
                        let mut fnodes = Vec::with_capacity(nodes.len());
                        for n in nodes {
                            fnodes.push(local(n, flat)?);
                        }
                        self.kit_device(at, name, &fnodes, callee, params, &env, prefix, m, flat)?;
                        continue;
                    }
                    let Some(cid) = self.resolve(callee, id) else {
                        return Err(refuse(at, format!("`{callee}` is neither a kit device (sky130_fd_pr__...) nor a subcircuit defined in the file")));
                    };
                    if stack.contains(&cid) {
                        return Err(refuse(at, format!("the subcircuit {callee} recurs: it calls itself through this line")));
                    }
                    flat.calls += 1;
                    if flat.calls > flat.limits.devices {
                        return Err(refuse(at, format!("the hierarchy expands to more than the bound of {} subcircuit calls", flat.limits.devices)));
                    }
                    let c = &self.defs[cid];
                    if nodes.len() != c.ports.len() {
                        return Err(refuse(at, format!("{callee} has {} ports, this line gives {} nodes", c.ports.len(), nodes.len())));
                    }
                    // this line's values, in the caller's scope; the callee's
                    // defaults and body then in its own (the file's top
                    // level under it)
                    let mut cenv: Env = self.global_env.clone();
                    let mut cset = BTreeSet::new();
                    let mut cm = m;
                    for (k, v) in params {
                        let x = eval_at(at, &format!("parameter {k}"), v, &env)?;
                        if k == "m" {
                            let Some(w) = whole(x) else {
                                return Err(refuse(at, format!("m={x}: the multiplier is a whole number >= 1")));
                            };
                            cm *= w;
                            continue;
                        }
                        if !c.defaults.iter().any(|(d, _)| d == k) {
                            return Err(refuse(at, format!("`{k}` is not a parameter of the subcircuit {callee} (its parameters: {})", c.defaults.iter().map(|d| d.0.as_str()).collect::<Vec<_>>().join(", "))));
                        }
                        cenv.insert(k.clone(), x);
                        cset.insert(k.clone());
                    }
                    let mut cmap = BTreeMap::new();
                    for (p, n) in c.ports.iter().zip(nodes) {
                        cmap.insert(p.clone(), local(n, flat)?);
                    }
                    let iname = name.strip_prefix('x').unwrap_or(name);
                    stack.push(cid);
                    self.expand(cid, cenv, &cset, &cmap, &format!("{prefix}{iname}_"), cm, stack, flat)?;
                    stack.pop();
                }
            }
        }
        Ok(())
    }
}

impl Ctx<'_> {
    /// One kit device instance: the kit's name, pins and parameters, sizes
    /// in the kit's ranges; written with numbers.
    #[allow(clippy::too_many_arguments)]
    fn kit_device(&self, at: &Line, name: &str, nodes: &[String], callee: &str, params: &[(String, String)], env: &Env, prefix: &str, m: f64, flat: &mut Flat) -> Result<(), Refusal> {
        let Some(dev) = self.terms.device(callee) else {
            return Err(refuse(at, format!("the kit defines no {callee}; use one of the kit's devices (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8, sky130_fd_pr__cap_mim_m3_1, sky130_fd_pr__res_high_po_0p35, ...)")));
        };
        if let Some(list) = self.allowed {
            if !list.iter().any(|d| d.eq_ignore_ascii_case(&dev.name)) {
                return Err(refuse(at, format!("{} is a kit device this lab does not use: its table ([admit] kit_devices) allows only {}", dev.name, list.join(", "))));
            }
        }
        if nodes.len() != dev.pins.len() {
            return Err(refuse(at, format!("{callee} has {} pins ({}), this line gives {} nodes", dev.pins.len(), dev.pins.join(" "), nodes.len())));
        }
        // the line's own values are visible to its later ones (xschem's
        // `ad='int((nf+1)/2) * W/nf * 0.29'`), then the enclosing scope
        let mut own: Vec<(String, f64)> = Vec::new();
        for (k, v) in params {
            if dev.internal.contains(k) {
                return Err(refuse(at, format!("`{k}` is not a parameter of {callee}: it is inside the kit's model, which a netlist may not reach")));
            }
            if !dev.params.contains(k) && !dev.symbol_only.contains(k) {
                return Err(refuse(at, format!("`{k}` is not a parameter of {callee} (it takes {})", dev.params.iter().cloned().collect::<Vec<_>>().join(", "))));
            }
            let lookup = |n: &str| own.iter().rev().find(|(k, _)| k == n).map(|x| x.1).or_else(|| env.get(n).copied());
            let x = expr::eval(v, &lookup).map_err(|e| refuse(at, format!("parameter {k}: {e}")))?;
            if !x.is_finite() {
                return Err(refuse(at, format!("parameter {k} evaluates to {x}")));
            }
            // a count within 1e-9 of a whole number is that number
            let x = if matches!(k.as_str(), "m" | "nf" | "mult") { whole(x).unwrap_or(x) } else { x };
            own.retain(|(o, _)| o != k);
            own.push((k.clone(), x));
        }
        let get = |k: &str| own.iter().find(|(o, _)| o == k).map(|x| x.1);
        let count = |k: &str, x: f64, max: u32| -> Result<(), Refusal> {
            if whole(x).is_none() || x > max as f64 {
                return Err(refuse(at, format!("{k}={x}: out of range: {k} is a whole number from 1 to the bound of {max}")));
            }
            Ok(())
        };
        let m_line = get("m").unwrap_or(1.0);
        count("m", m_line, flat.limits.m)?;
        let m_all = m_line * m;
        count("m", m_all, flat.limits.m)?;
        if let Some(mult) = get("mult") {
            if mult != m_line {
                return Err(refuse(at, format!("mult={mult} with m={m_line}: mult is the kit's mismatch multiplier and must equal m, the device multiplier (write m=N mult=N)")));
            }
        }
        for (k, x) in &own {
            if *x < 0.0 {
                return Err(refuse(at, format!("{k}={}: out of range: a size or area is never negative", g(*x))));
            }
        }
        match dev.kind {
            DeviceKind::Mos => {
                let nf = get("nf").unwrap_or(1.0);
                if whole(nf).is_none() || nf > flat.limits.nf as f64 {
                    return Err(refuse(at, format!("nf={nf}: the finger count nf is a whole number from 1 to the bound of {}", flat.limits.nf)));
                }
                let (Some(w), Some(l)) = (get("w"), get("l")) else {
                    return Err(refuse(at, "W and L are given on every MOSFET line (um)"));
                };
                let wf = w / nf;
                if !dev.bins.iter().any(|b| b.holds(l, wf)) {
                    let lmin = dev.bins.iter().map(|b| b.lmin).fold(f64::INFINITY, f64::min);
                    let wmin = dev.bins.iter().map(|b| b.wmin).fold(f64::INFINITY, f64::min);
                    let hint = if l < 1e-3 || w < 1e-3 { " (the kit's W and L are in um: write W=2, not W=2u)" } else { "" };
                    return Err(refuse(at, format!("W={} L={} nf={}: out of range: the kit models {callee} for L from {} um and W/nf from {} um, in its bins, and this size falls in none{hint}", g(w), g(l), g(nf), g(lmin), g(wmin))));
                }
                // the diffusions: as long as the bound beside every gate;
                // where that is unbounded (an extraction, which gives a
                // whole shared diffusion to one device), the bounds of any
                // area and perimeter
                let d = flat.limits.diffusion_um;
                for k in ["ad", "as", "pd", "ps"] {
                    let area = k.starts_with('a');
                    let (max, why) = match (d.is_finite(), area) {
                        (true, true) => (w * d, format!("W x {} um, a diffusion {} um long beside each gate; the kit's stock lines write 0.29 um", g(d), g(d))),
                        (true, false) => (2.0 * (w + nf * d), format!("2 (W + nf x {} um), a diffusion {} um long beside each gate; the kit's stock lines write 0.29 um", g(d), g(d))),
                        (false, true) => (flat.limits.area_um2, "um2, for any area of a kit device".to_string()),
                        (false, false) => (flat.limits.perimeter_um, "um, for any perimeter of a kit device".to_string()),
                    };
                    if let Some(x) = get(k).filter(|x| *x > max * (1.0 + 1e-9)) {
                        let sep = if d.is_finite() { " (" } else { " " };
                        let close = if d.is_finite() { ")" } else { "" };
                        return Err(refuse(at, format!("{k}={}: out of range: over the bound of {}{sep}{why}{close}", g(x), g(max))));
                    }
                }
            }
            DeviceKind::Cap | DeviceKind::Res | DeviceKind::Other => {
                for k in ["w", "l"] {
                    if dev.params.contains(k) {
                        let x = get(k).unwrap_or(1.0);
                        if x <= 0.0 || x > flat.limits.passive_um {
                            return Err(refuse(at, format!("{k}={}: out of range: from above 0 to the bound of {} um", g(x), flat.limits.passive_um)));
                        }
                    }
                }
            }
        }
        // every other area-like parameter the device takes, bounded
        for (k, x) in &own {
            let (max, unit) = match k.as_str() {
                "area" => (flat.limits.area_um2, "um2"),
                "perim" | "perimeter" | "pj" => (flat.limits.perimeter_um, "um"),
                _ => continue,
            };
            if *x > max {
                return Err(refuse(at, format!("{k}={}: out of range: over the bound of {} {unit} for an area-like parameter of a kit device", g(*x), g(max))));
            }
        }
        flat.devices += 1;
        if flat.devices > flat.limits.devices {
            return Err(refuse(at, format!("the netlist holds more than the bound of {} kit devices (the lab's table sets it from its reference's count, [admit] devices)", flat.limits.devices)));
        }
        let iname = flat.unique(format!("{}{}", if prefix.is_empty() { "" } else { "x" }, if prefix.is_empty() { name.to_string() } else { format!("{prefix}{}", name.strip_prefix('x').unwrap_or(name)) }));
        let _ = write!(flat.out, "{} {} {}", iname.to_ascii_uppercase(), nodes.join(" "), dev.name);
        for (k, x) in &own {
            // names only the kit's symbols write do nothing in ngspice
            if dev.symbol_only.contains(k) || k == "m" {
                continue;
            }
            let _ = write!(flat.out, " {k}={}", num(*x));
        }
        let _ = writeln!(flat.out, " m={}", num(m_all));
        Ok(())
    }
}

/// A negative parasitic capacitor is admitted only when it is small beside
/// everything else on its nets (`Limits::neg_cap_farads`, `neg_cap_share`):
/// Magic's resistance extraction writes a few such (a fraction of a fF
/// among hundreds), but a large one could cancel the bench's load. A net is
/// a whole wire: the nodes its parasitic resistors join (a negative piece
/// on one node of a wire's RC ladder takes from the wire's capacitance).
fn negative_caps(flat: &Flat) -> Result<(), Refusal> {
    if flat.neg_caps.is_empty() {
        return Ok(());
    }
    // union-find over the resistors' nodes
    let mut parent: HashMap<&str, &str> = HashMap::new();
    fn find<'s>(p: &mut HashMap<&'s str, &'s str>, x: &'s str) -> &'s str {
        let mut r = x;
        while let Some(&up) = p.get(r).filter(|u| **u != r) {
            r = up;
        }
        let mut y = x;
        while y != r {
            let up = p.insert(y, r).unwrap_or(r);
            y = up;
        }
        r
    }
    for (a, b) in &flat.res_joins {
        let (ra, rb) = (find(&mut parent, a), find(&mut parent, b));
        if ra != rb {
            parent.insert(ra, rb);
        }
    }
    let mut wire_cap: HashMap<&str, f64> = HashMap::new();
    for (n, c) in &flat.cap_on {
        *wire_cap.entry(find(&mut parent, n)).or_default() += c;
    }
    let lim = flat.limits;
    // the comparison forgives the last bits of a value written at the bound
    let over = |x: f64, bound: f64| x > bound * (1.0 + 1e-9);
    let fmt = |x: f64| format!("{:.4} fF", x * 1e15);
    for (at, a, b, v) in &flat.neg_caps {
        let c = v.abs();
        if over(c, lim.neg_cap_farads) {
            return Err(refuse(at, format!("a negative capacitance of {} is over the bound of {} for a parasitic (a negative capacitor can cancel the bench's load)", fmt(-c), fmt(lim.neg_cap_farads))));
        }
        for n in [a, b].into_iter().filter(|n| n.as_str() != "0") {
            let total = wire_cap.get(find(&mut parent, n)).copied().unwrap_or(0.0);
            if over(c, lim.neg_cap_share * total) {
                return Err(refuse(at, format!("a negative capacitance of {} is more than {} % of the {} of positive parasitic capacitance on net {n} and the wire it is part of (a negative capacitor can cancel the bench's load)", fmt(-c), lim.neg_cap_share * 100.0, fmt(total))));
            }
        }
    }
    Ok(())
}

/// Admit a netlist (its bytes) for the block `subckt` with the table's
/// `ports`; `label` names the file in the admitted text's header. Any kit
/// device the kit defines is admitted: a lab's grade uses `admit_for` with
/// its table's list.
pub fn admit(bytes: &[u8], terms: &KitTerms, subckt: &str, ports: &[String], how: Admit, limits: &Limits, label: &str) -> Result<Admitted, Refusal> {
    admit_for(bytes, terms, subckt, ports, how, limits, label, None)
}

/// `admit`, with only the kit devices `allowed` (full kit names, lower
/// case) admitted: the table's list for its lab.
#[allow(clippy::too_many_arguments)]
pub fn admit_for(bytes: &[u8], terms: &KitTerms, subckt: &str, ports: &[String], how: Admit, limits: &Limits, label: &str, allowed: Option<&[String]>) -> Result<Admitted, Refusal> {
    let text = raw_checks(bytes, limits)?;
    let parsed = parse(text, terms, how)?;
    let want = subckt.to_ascii_lowercase();
    let tops: Vec<usize> = parsed.defs.iter().enumerate().filter(|(_, d)| d.parent.is_none() && d.name == want).map(|(i, _)| i).collect();
    let top = match tops.as_slice() {
        [] => return Err(Refusal::whole(format!("no .subckt {want} in the file; name your subcircuit {want}"))),
        [t] => *t,
        more => return Err(Refusal::whole(format!(".subckt {want} is defined {} times; keep one", more.len()))),
    };
    // other top-level names defined twice would be ambiguous
    let mut seen = BTreeSet::new();
    for d in parsed.defs.iter().filter(|d| d.parent.is_none()) {
        if !seen.insert(d.name.clone()) && d.name != want {
            return Err(refuse(&d.at, format!(".subckt {} is defined twice; keep one", d.name)));
        }
    }
    let def = &parsed.defs[top];
    let want_ports: Vec<String> = ports.iter().map(|p| p.to_ascii_lowercase()).collect();
    let have: BTreeSet<&String> = def.ports.iter().collect();
    if have.len() != def.ports.len() {
        return Err(refuse(&def.at, "a port is named twice"));
    }
    if have != want_ports.iter().collect::<BTreeSet<_>>() {
        return Err(refuse(&def.at, format!("the ports of {want} are [{}]; the table's are [{}] (by name, any order)", def.ports.join(" "), want_ports.join(" "))));
    }
    let mut notes = parsed.notes.clone();
    if def.ports != want_ports {
        notes.push(format!("the ports of {want} are matched by name and written in the table's order ({})", want_ports.join(" ")));
    }
    if !def.defaults.is_empty() {
        notes.push(format!("the parameters on the .subckt {want} line are graded at their defaults ({}): the benches call it without values", def.defaults.iter().map(|d| d.0.as_str()).collect::<Vec<_>>().join(", ")));
    }
    // the file's top-level parameters, by dependency
    let genv = eval_scope(&parsed.globals.iter().map(|(a, k, v)| (a.clone(), k.clone(), v.clone())).collect::<Vec<_>>(), &HashMap::new())?;
    let ctx = Ctx { defs: &parsed.defs, terms, global_env: genv.clone(), allowed };
    let mut flat = Flat { out: String::new(), devices: 0, calls: 0, parasitics: 0, nodes: BTreeSet::new(), by_origin: HashMap::new(), names: BTreeSet::new(), depth: 0, limits, cap_on: HashMap::new(), res_joins: Vec::new(), neg_caps: Vec::new() };
    let mut map: BTreeMap<String, String> = BTreeMap::new();
    for p in &want_ports {
        map.insert(p.clone(), flat.node("", p)?);
    }
    ctx.expand(top, genv, &BTreeSet::new(), &map, "", 1.0, &mut vec![top], &mut flat)?;
    negative_caps(&flat)?;
    if flat.devices == 0 {
        return Err(refuse(&def.at, format!("the subcircuit {want} has no devices: it holds no kit device")));
    }
    let _ = how;
    let mut text = String::new();
    let _ = writeln!(text, "* {want} from {} as admitted by umcheck: flat, every parameter a number", lex::shown(label, 80));
    let _ = writeln!(text, "* {} kit devices, {} parasitic elements, {} nets, {} levels", flat.devices, flat.parasitics, flat.nodes.len(), flat.depth);
    let _ = writeln!(text, ".subckt {want} {}", want_ports.join(" "));
    text.push_str(&flat.out);
    let _ = writeln!(text, ".ends {want}");
    Ok(Admitted { text, notes, devices: flat.devices, parasitics: flat.parasitics, nodes: flat.nodes.len(), depth: flat.depth })
}

/// The subcircuit an instance of the top-level `.subckt <top>` calls
/// (names compared case-insensitively), as the file defines it: what a
/// table that measures one of the block's own op-amps by another block's
/// bench admits on its own.
pub fn callee(bytes: &[u8], terms: &KitTerms, top: &str, instance: &str, limits: &Limits) -> Result<String, Refusal> {
    let text = raw_checks(bytes, limits)?;
    let parsed = parse(text, terms, Admit::KitDevices)?;
    let (top, inst) = (top.to_ascii_lowercase(), instance.to_ascii_lowercase());
    let def = parsed.defs.iter().find(|d| d.parent.is_none() && d.name == top).ok_or_else(|| Refusal::whole(format!("no .subckt {top} in the file")))?;
    def.body
        .iter()
        .find_map(|i| match i {
            Item::Inst { name, callee, .. } if name.eq_ignore_ascii_case(&inst) => Some(callee.to_ascii_lowercase()),
            _ => None,
        })
        .ok_or_else(|| Refusal::whole(format!("no instance {instance} in .subckt {top}: the template names the op-amps X{} and so on", instance.trim_start_matches(['x', 'X']).to_ascii_uppercase())))
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIM: Limits = Limits { bytes: 1 << 20, lines: 20_000, line_chars: 10_000, devices: 1000, parasitics: 100_000, nodes: 4000, depth: 8, nf: 128, m: 64, passive_um: 1000.0, diffusion_um: 1.0, area_um2: 1e4, perimeter_um: 4000.0, neg_cap_farads: 1e-15, neg_cap_share: 0.01 };

    fn terms() -> std::sync::Arc<KitTerms> {
        KitTerms::of(&kit::Kit::locate().unwrap_or_else(|e| panic!("{e}"))).unwrap()
    }
    fn ports() -> Vec<String> {
        ["a", "b", "c"].iter().map(|s| s.to_string()).collect()
    }
    fn ad(t: &str) -> Result<Admitted, Refusal> {
        admit(t.as_bytes(), &terms(), "dut", &ports(), Admit::KitDevices, &LIM, "t.spice")
    }
    fn refused(t: &str, words: &str) {
        match ad(t) {
            Ok(a) => panic!("admitted, wanted a refusal with `{words}`:\n{}", a.text),
            Err(r) => assert!(r.to_string().contains(words), "`{words}` not in: {r}"),
        }
    }
    const N: &str = "sky130_fd_pr__nfet_01v8";

    #[test]
    fn xschem_lines_hierarchy_and_params_flatten_to_numbers() {
        let t = format!(
            "\u{feff}** sch_path: /x/dut.sch\r\n.subckt DUT c A b\r\n.param wn=2\r\nXM1 a b c c {N} L=0.5 W={{2*wn}} nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'\r\n+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'\r\n+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1\r\nX2 a n half wp = 4\r\n.ends\r\n.lib /somewhere/sky130A/libs.tech/combined/sky130.lib.spice tt\r\n.subckt half p q wp=1\r\nXM1 p q 0 0 {N} W={{wp}} L=0.15\r\n.ends\r\n.end\r\n"
        );
        let a = ad(&t).unwrap();
        assert_eq!(a.devices, 2);
        assert!(a.text.contains(".subckt dut a b c\n"), "{}", a.text);
        assert!(a.text.contains(&format!("XM1 a b c c {N} l=0.5 w=4 nf=2 ad=0.58 as=1.16")), "{}", a.text);
        assert!(a.text.contains(&format!("X2_M1 a n 0 0 {N} w=4 l=0.15 m=1")), "{}", a.text);
        assert!(a.notes.iter().any(|n| n.contains("sky130.lib.spice")), "{:?}", a.notes);
        assert!(a.notes.iter().any(|n| n.contains("table's order")), "{:?}", a.notes);
        // the admitted text reads back with the table's ports
        let h = crate::read_subckt_header(&a.text, "dut").unwrap();
        assert_eq!(h.ports, ports());
    }

    /// A negative parasitic capacitor: admitted at the bound of each of
    /// its two terms (1 fF; 1 % of the positive capacitance on its nets),
    /// refused one step past either.
    #[test]
    fn negative_parasitic_capacitors_are_bounded() {
        let ext = |caps: &str| {
            let t = format!(".subckt dut a b c\nXM1 a b c c {N} W=1 L=1\n{caps}R1 a x 10\n.ends\n");
            admit(t.as_bytes(), &terms(), "dut", &ports(), Admit::Extracted, &LIM, "t.spice")
        };
        // magnitude: 1.000 fF on nets of 200 fF passes, 1.001 fF does not
        let big = "Ca a 0 200f\nCb b 0 200f\n";
        assert!(ext(&format!("{big}Cn a b -1f\n")).is_ok());
        let e = ext(&format!("{big}Cn a b -1.001f\n")).unwrap_err().to_string();
        assert!(e.contains("over the bound of 1.0000 fF") && e.contains("cancel"), "{e}");
        // share: 0.5 fF beside 50 fF on net b passes, beside 49.9 fF does not
        assert!(ext("Ca a 0 200f\nCb b 0 50f\nCn a b -0.5f\n").is_ok());
        let e = ext("Ca a 0 200f\nCb b 0 49.9f\nCn a b -0.5f\n").unwrap_err().to_string();
        assert!(e.contains("more than 1 %") && e.contains("net b"), "{e}");
        // to ground: only its one net counts; a coupling capacitor counts on both
        assert!(ext("Cx a b 30f\nCn a 0 -0.3f\n").is_ok());
        assert!(ext("Cx a b 30f\nCn a 0 -0.31f\n").is_err());
        // a net with no positive capacitance takes no negative one; a net is
        // the whole wire its resistors join (R1 joins a and x)
        assert!(ext("Cn y 0 -0.01f\n").is_err());
        assert!(ext("Ca a 0 100f\nCn x 0 -1f\n").is_ok());
        assert!(ext("Ca a 0 99.9f\nCn x 0 -1f\n").is_err());
        assert!(ext("R2 a b -5\n").unwrap_err().to_string().contains("resistance is never negative"));
        // a student's netlist holds no parasitic at all
        assert!(ad(&format!(".subckt dut a b c\nXM1 a b c c {N} W=1 L=1\nCn a b -1f\n.ends\n")).is_err());
    }

    #[test]
    fn flattening_keeps_nets_apart() {
        // a top-level net the author named like a flattened inner one
        let t = format!(".subckt dut a b c\nX1 a b half\nXM9 1_n a c c {N} W=1 L=1\n.ends\n.subckt half p q\nXM1 p q n 0 {N} W=1 L=1\nXM2 n q 0 0 {N} W=1 L=1\n.ends\n");
        let a = ad(&t).unwrap();
        let nets: Vec<Vec<&str>> = a.text.lines().filter(|l| l.starts_with('X')).map(|l| l.split_whitespace().collect()).collect();
        let inner = &nets.iter().find(|l| l[0] == "X1_M1").unwrap()[3];
        let outer = &nets.iter().find(|l| l[0] == "XM9").unwrap()[1];
        assert_ne!(inner, outer, "{}", a.text);
        // m on a call multiplies down
        let t = format!(".subckt dut a b c\nX1 a b c half m=2\n.ends\n.subckt half p q r\nXM1 p q r 0 {N} W=1 L=1 m=3 mult=3\n.ends\n");
        assert!(ad(&t).unwrap().text.contains("mult=3 m=6"));
    }

    #[test]
    fn refusals_name_the_reason() {
        let dev = |extra: &str| format!(".subckt dut a b c\nXM1 a b c c {N} W=2 L=0.5 {extra}\n.ends\n");
        refused(&dev("swx_nrds=1e5"), "inside the kit's model");
        refused(&dev("foo=1"), "not a parameter");
        refused(&dev("nf=0"), "nf");
        refused(&dev("nf=2.5"), "nf");
        refused(&dev("m=2 mult=1"), "mismatch multiplier");
        refused(&dev("ad={agauss(0,1,1)}"), "random");
        refused(&format!(".subckt dut a b c\nXM1 a b c c {N} W=-2 L=0.5\n.ends\n"), "range");
        refused(&format!(".subckt dut a b c\nXM1 a b c c {N} W=2 L=0\n.ends\n"), "range");
        refused(&format!(".subckt dut a b c\nXM1 a b c c {N} W=1e6 L=1\n.ends\n"), "range");
        refused(&format!(".subckt dut a b c\nXM1 a b c c {N} W=2u L=0.5u\n.ends\n"), "um");
        refused(&format!(".subckt dut a b c\n.param mc_mm_switch=0\nXM1 a b c c {N} W=2 L=0.5\n.ends\n"), "kit's library");
        refused(&format!(".subckt dut a b c\nXM1 a b c c sky130_fd_pr__nfet_01v8_superfast W=2 L=0.5\n.ends\n"), "kit defines no");
        refused(&format!(".subckt dut a b c\nX1 a b c dut\n.ends\n"), "recurs");
        refused(&format!(".subckt dut a b c\nX1 a b c p\n.ends\n.subckt p a b c\nX1 a b c q\n.ends\n.subckt q a b c\nX1 a b c p\n.ends\n"), "recurs");
        refused(&format!(".subckt dut a b c\nR1 a b 1k\nXM1 a b c c {N} W=2 L=0.5\n.ends\n"), "ideal");
        refused(&format!(".subckt dut a b c\nM1 a b c c nshort_model W=2 L=0.5\n.ends\n"), "kit device");
        refused(&format!(".subckt dut a b\nXM1 a b c c {N} W=2 L=0.5\n.ends\n"), "ports");
        refused(&format!(".include /etc/passwd\n.subckt dut a b c\nXM1 a b c c {N} W=2 L=0.5\n.ends\n"), "include or library line is not allowed");
        refused(&format!(".subckt dut a b c\nXM1 a b c c {N} W=2 L=0.5\n"), "no matching .ends");
        refused(&format!(".subckt dut a b c\nXM1 a b c c {N} W=2 L=0.5\x1b[31m\n.ends\n"), "control character");
        refused("\u{0}", "not text");
        refused(&format!("V1 a 0 1\n.subckt dut a b c\nXM1 a b c c {N} W=2 L=0.5\n.ends\n"), "outside");
        // the message shows the line escaped, never raw
        let r = ad(&format!(".subckt dut a b c\nXM1 a b c c {N} W=2 L=0.5 \u{7}\n.ends\n")).unwrap_err().to_string();
        assert!(!r.chars().any(|c| c.is_control()), "{r:?}");
    }

    /// `.param` as ngspice 45 reads it (each tried there on a small deck):
    /// ordered by dependency, a name once per scope, a cycle refused;
    /// quotes and braces in either order; defaults on the graded
    /// subcircuit's own line; counts whole within 1e-9.
    #[test]
    fn parameters_read_as_ngspice_reads_them() {
        let w = |t: &str| ad(t).unwrap_or_else(|r| panic!("{r}")).text;
        // used before its line, at the top level and in a subcircuit
        let t = w(&format!(".param wn={{2*k}}\n.subckt dut a b c\nXM1 a b c c {N} W={{wn}} L={{lp}}\n.param lp={{wn/4}}\n.ends\n.param k=3\n"));
        assert!(t.contains("w=6 l=1.5"), "{t}");
        // twice in one scope: refused with both values, at either level
        let e = ad(&format!(".subckt dut a b c\n.param l=1\nXM1 a b c c {N} W=2 L={{l}}\n.param l=0.1\n.ends\n")).unwrap_err().to_string();
        assert!(e.starts_with("line 4") && e.contains("defined twice") && e.contains("line 2: 1") && e.contains("here: 0.1") && e.contains("the last"), "{e}");
        refused(&format!(".param l=1 l=0.1\n.subckt dut a b c\nXM1 a b c c {N} W=2 L={{l}}\n.ends\n"), "defined twice in the file's top level");
        // a default on the .subckt line and a .param of the body are one scope
        refused(&format!(".subckt dut a b c\nX1 a b c h\n.ends\n.subckt h a b c wp=1\n.param wp=2\nXM1 a b c c {N} W={{wp}} L=1\n.ends\n"), "defined twice in .subckt h");
        // the same name in two scopes is two parameters (the inner hides the outer)
        assert!(w(&format!(".param l=2\n.subckt dut a b c\n.param l=0.5\nXM1 a b c c {N} W=2 L={{l}}\n.ends\n")).contains("l=0.5"));
        // a cycle, named; a parameter using itself is one
        let e = ad(&format!(".subckt dut a b c\n.param a1={{c1+1}} b1={{a1}}\n.param c1={{b1*2}}\nXM1 a b c c {N} W=2 L=1\n.ends\n")).unwrap_err().to_string();
        assert!(e.contains("cycle (a1 -> c1 -> b1 -> a1)") || e.contains("cycle (c1 -> b1 -> a1 -> c1)") || e.contains("cycle (b1 -> a1 -> c1 -> b1)"), "{e}");
        refused(&format!(".subckt dut a b c\n.param wn={{wn*2}}\nXM1 a b c c {N} W=2 L=1\n.ends\n"), "cycle (wn -> wn)");
        // quotes inside braces, braces inside quotes
        let t = w(&format!(".param wpair=4\n.subckt dut a b c\nXM1 a b c c {N} W={{'wpair'}} L=1\nXM2 a b c c {N} W='{{wpair}}' L=1\nXM3 a b c c {N} W='{{wpair}}*2' L=1\n.ends\n"));
        assert_eq!(t.matches("w=4 l=1").count(), 2, "{t}");
        assert!(t.contains("w=8 l=1"), "{t}");
        // defaults on the graded subcircuit's line, used at their values
        let a = ad(&format!(".subckt dut a b c wn=3 params: lp=0.5\nXM1 a b c c {N} W={{wn}} L={{lp}}\n.ends\n")).unwrap();
        assert!(a.text.contains("w=3 l=0.5"), "{}", a.text);
        assert!(a.notes.iter().any(|n| n.contains("graded at their defaults (wn, lp)")), "{:?}", a.notes);
        // an instance sets a callee's default; the callee's other defaults may use it
        assert!(w(&format!(".subckt dut a b c\nX1 a b c h wp=8\n.ends\n.subckt h a b c wp=1 lp={{wp/4}}\nXM1 a b c c {N} W={{wp}} L={{lp}}\n.ends\n")).contains("w=8 l=2"));
        // counts: whole within a relative 1e-9, written whole; past it refused with every digit
        let t = w(&format!(".subckt dut a b c\nXM1 a b c c {N} W=2 L=1 nf={{560e-6/80e-6-5}} m={{560e-6/80e-6}} mult={{560e-6/80e-6}}\n.ends\n"));
        assert!(t.contains("nf=2 ") && t.contains("mult=7 m=7"), "{t}");
        assert!(w(&format!(".subckt dut a b c\nX1 a b c h m={{560e-6/80e-6}}\n.ends\n.subckt h a b c\nXM1 a b c c {N} W=2 L=1\n.ends\n")).contains("m=7\n"));
        refused(&format!(".subckt dut a b c\nXM1 a b c c {N} W=2 L=1 m=7.00000001\n.ends\n"), "m=7.00000001: out of range");
        refused(&format!(".subckt dut a b c\nXM1 a b c c {N} W=2 L=1 nf=1.999999\n.ends\n"), "nf=1.999999:");
        assert_eq!(whole(7.0 * (1.0 + 0.9e-9)), Some(7.0));
        assert_eq!(whole(7.0 * (1.0 + 1.1e-9)), None);
        assert_eq!(whole(0.9999999999), None.or(Some(1.0)));
        assert_eq!(whole(0.4), None);
    }

    /// A kit line through an environment variable is the author's kit
    /// line; `${NAME}`, which ngspice cannot read, is refused.
    #[test]
    fn kit_lines_through_environment_variables() {
        let body = format!(".subckt dut a b c\nXM1 a b c c {N} W=2 L=1\n.ends\n");
        let a = ad(&format!(".lib $UM_NO_SUCH_VARIABLE/sky130A/libs.tech/combined/sky130.lib.spice tt\n.include \"$HOME/x/corners/tt.spice\"\n{body}")).unwrap();
        assert_eq!(a.notes.iter().filter(|n| n.contains("is dropped")).count(), 2, "{:?}", a.notes);
        assert!(a.notes.iter().all(|n| !n.contains(&std::env::var("HOME").unwrap_or("/".into()))), "{:?}", a.notes);
        refused(&format!(".lib ${{PDK_ROOT}}/sky130A/libs.tech/combined/sky130.lib.spice tt\n{body}"), "not ${NAME}");
        refused(&format!(".lib $HOME/evil.spice tt\n{body}"), "include or library line is not allowed");
    }

    /// Net and instance names: a character ngspice 45 folds or reads apart
    /// is refused, naming it and the line; ASCII punctuation it keeps, and
    /// letters without case, are admitted.
    #[test]
    fn names_ngspice_would_fold_or_cut() {
        let dev = |d: &str| format!(".subckt dut a b c\nXM1 a b c c {N} W=2 L=1\nXM2 {d} b c c {N} W=2 L=1\n.ends\n");
        for (name, code) in [("É", "U+00C9"), ("é", "U+00E9"), ("Σx", "U+03A3"), ("xς", "U+03C2"), ("ａ", "U+FF41"), ("x\u{a0}y", "U+00A0"), ("x\u{200b}y", "U+200B"), ("x,y", "U+002C"), ("x(y", "U+0028")] {
            let e = ad(&dev(name)).unwrap_err().to_string();
            assert!(e.starts_with("line 3") && e.contains(code), "{name}: {e}");
        }
        for ok in ["x[1]", "x<1>", "x#b", "x.y", "x:y", "x/y", "x-y", "x+y", "x$y", "x!y", "中", "x\u{301}"] {
            assert!(ad(&dev(ok)).is_ok(), "{ok}: {:?}", ad(&dev(ok)).err());
        }
        // a port of the author's own subcircuit, and an instance name
        refused(&format!(".subckt dut a b c\nX1 a b c h\n.ends\n.subckt h a b É\nXM1 a b c c {N} W=2 L=1\n.ends\n"), "U+00C9");
        refused(&format!(".subckt dut a b c\nXMÉ a b c c {N} W=2 L=1\n.ends\n"), "U+00C9");
        refused(&format!(".subckt dut a b c\nXM1\u{a0}a b c c {N} W=2 L=1\n.ends\n"), "U+00A0");
    }

    /// The table's kit devices: any other is refused with the list; the
    /// area-like parameters of an admitted device at their bounds and one
    /// step past.
    #[test]
    fn kit_devices_of_the_table_and_area_bounds() {
        let list: Vec<String> = [N, "sky130_fd_pr__pfet_01v8"].iter().map(|s| s.to_string()).collect();
        let go = |t: &str| admit_for(t.as_bytes(), &terms(), "dut", &ports(), Admit::KitDevices, &LIM, "t", Some(&list));
        let f = |line: &str| format!(".subckt dut a b c\nXM1 a b c c {N} W=2 L=1\n{line}\n.ends\n");
        assert!(go(&f(&format!("XM2 a b c c {N} W=4 L=1"))).is_ok());
        for d in ["XD1 a b sky130_fd_pr__diode_pw2nd_05v5 area=1e7 perim=4e3", "XE1 a b c c sky130_fd_pr__esd_nfet_01v8 W=20 L=0.165", "XC1 a b sky130_fd_pr__cap_mim_m3_1 W=2 L=2"] {
            let e = go(&f(d)).unwrap_err().to_string();
            assert!(e.starts_with("line 3") && e.contains("[admit] kit_devices") && e.contains(&format!("{N}, sky130_fd_pr__pfet_01v8")), "{e}");
        }
        // ad, as at W x 1 um; pd, ps at 2 (W + nf x 1 um)
        assert!(go(&f(&format!("XM2 a b c c {N} W=4 L=1 nf=2 ad=4 as=4 pd=12 ps=12"))).is_ok());
        let e = go(&f(&format!("XM2 a b c c {N} W=4 L=1 nf=2 ad=4.01"))).unwrap_err().to_string();
        assert!(e.contains("ad=4.01: out of range: over the bound of 4 (W x 1 um"), "{e}");
        let e = go(&f(&format!("XM2 a b c c {N} W=4 L=1 nf=2 ps=12.01"))).unwrap_err().to_string();
        assert!(e.contains("ps=12.01: out of range: over the bound of 12 (2 (W + nf x 1 um)"), "{e}");
        // unbounded diffusion (an extraction): the bounds of any area and perimeter
        let ext = Limits { diffusion_um: f64::INFINITY, ..LIM };
        let x = |p: &str| admit(f(&format!("XM2 a b c c {N} W=4 L=1 {p}")).as_bytes(), &terms(), "dut", &ports(), Admit::KitDevices, &ext, "t");
        assert!(x("as=1e4 ps=4000").is_ok());
        assert!(x("as=10001").unwrap_err().to_string().contains("as=10001: out of range: over the bound of 10000 um2, for any area"));
        assert!(x("pd=4000.1").unwrap_err().to_string().contains("pd=4000.1: out of range: over the bound of 4000 um, for any perimeter"));
        // a diode (no list): its area and perimeter at the bounds and past them
        let d = |a: &str, p: &str| ad(&f(&format!("XD1 a b sky130_fd_pr__diode_pw2nd_05v5 area={a} perim={p}")));
        assert!(d("1e4", "4000").is_ok());
        assert!(d("1.0001e4", "1").unwrap_err().to_string().contains("area=10001: out of range: over the bound of 10000 um2"));
        assert!(d("1", "4000.1").unwrap_err().to_string().contains("perim=4000.1: out of range: over the bound of 4000 um"));
    }

    #[test]
    fn bounds_stop_a_blow_up_early() {
        // ten levels of ten calls would be 1e10 devices: the depth bound or
        // the device bound stops it at once
        let mut t = String::from(".subckt dut a b c\nX1 a b c l0\n.ends\n");
        for i in 0..10 {
            t.push_str(&format!(".subckt l{i} a b c\n"));
            for k in 0..10 {
                t.push_str(&format!("X{k} a b c l{}\n", i + 1));
            }
            t.push_str(".ends\n");
        }
        t.push_str(&format!(".subckt l10 a b c\nXM1 a b c c {N} W=2 L=0.5\n.ends\n"));
        refused(&t, "depth");
        let wide: String = (0..1001).map(|k| format!("XM{k} a b c c {N} W=2 L=0.5\n")).collect();
        refused(&format!(".subckt dut a b c\n{wide}.ends\n"), "bound of 1000 kit devices");
    }

    /// Each bound at its limit admits, one past it refuses.
    #[test]
    fn each_bound_at_its_limit_and_one_past() {
        let devs = |n: usize| -> String { (0..n).map(|k| format!("XM{k} a b c c {N} W=2 L=0.5\n")).collect() };
        assert_eq!(ad(&format!(".subckt dut a b c\n{}.ends\n", devs(1000))).unwrap().devices, 1000);
        // depth: dut calls l1 .. l{k-1}, the last holds the device
        let chain = |levels: usize| -> String {
            let mut t = String::from(".subckt dut a b c\nX1 a b c l1\n.ends\n");
            for i in 1..levels - 1 {
                t.push_str(&format!(".subckt l{i} a b c\nX1 a b c l{}\n.ends\n", i + 1));
            }
            t.push_str(&format!(".subckt l{} a b c\nXM1 a b c c {N} W=2 L=0.5\n.ends\n", levels - 1));
            t
        };
        assert_eq!(ad(&chain(8)).unwrap().depth, 8);
        refused(&chain(9), "depth");
        // nf and m at their bounds, and one past
        let one = |p: &str| format!(".subckt dut a b c\nXM1 a b c c {N} W=256 L=0.5 {p}\n.ends\n");
        assert!(ad(&one("nf=128")).is_ok());
        refused(&one("nf=129"), "nf");
        assert!(ad(&one("m=64 mult=64")).is_ok());
        refused(&one("m=65 mult=65"), "bound of 64");
        // nets: 4000 with the ports, then one more
        let nets = |n: usize| -> String { (0..n).map(|k| format!("XM{k} n{k} b c c {N} W=2 L=0.5\n")).collect() };
        let lim = Limits { devices: 5000, ..LIM };
        let at = |n: usize| admit(format!(".subckt dut a b c\n{}.ends\n", nets(n)).as_bytes(), &terms(), "dut", &ports(), Admit::KitDevices, &lim, "t");
        assert_eq!(at(3997).unwrap().nodes, 4000);
        assert!(at(3998).unwrap_err().to_string().contains("bound of 4000 nets"));
        // bytes and lines, counted before anything is read further
        let small = Limits { bytes: 200, lines: 5, ..LIM };
        let f = format!(".subckt dut a b c\nXM1 a b c c {N} W=2 L=0.5\n.ends\n");
        let go = |t: &str, l: &Limits| admit(t.as_bytes(), &terms(), "dut", &ports(), Admit::KitDevices, l, "t");
        assert!(go(&f, &Limits { bytes: f.len() as u64, ..small }).is_ok());
        assert!(go(&f, &Limits { bytes: f.len() as u64 - 1, ..small }).unwrap_err().to_string().contains("bound of"));
        let lines = f.split_inclusive('\n').count() + 1; // the empty piece after the last newline
        assert!(go(&f, &Limits { lines, ..small }).is_ok());
        assert!(go(&f, &Limits { lines: lines - 1, ..small }).unwrap_err().to_string().contains("lines"));
        let long = |n: usize| format!(".subckt dut a b c\n*{}\nXM1 a b c c {N} W=2 L=0.5\n.ends\n", "x".repeat(n - 1));
        assert!(go(&long(10_000), &LIM).is_ok());
        assert!(go(&long(10_001), &LIM).unwrap_err().to_string().contains("bound of 10000 characters"));
        // a capacitor's side at the passive bound, and past it
        let cap = |w: f64| format!(".subckt dut a b c\nXM1 a b c c {N} W=2 L=0.5\nXC1 a b sky130_fd_pr__cap_mim_m3_1 W={w} L=10 MF=1 m=1\n.ends\n");
        assert!(go(&cap(1000.0), &LIM).is_ok());
        assert!(go(&cap(1000.005), &LIM).unwrap_err().to_string().contains("out of range"));
    }
}
