//! The kit's own terms for a graded netlist, read from the kit's files (not
//! typed by hand): which device names the kit defines, their pins, the
//! instance parameters each takes, the parameters inside it that an instance
//! must not reach, the size bins of each MOSFET, the global parameters of
//! the library, and the names of the library's files.
//!
//! - Devices and their parameters: the `sky130_fd_pr__*` subcircuits of the
//!   combined library's `tt` section and every file it includes. A device's
//!   instance parameters are those on its `.subckt` line and those its body
//!   passes on by the same name to the element inside (`l = {l}`, `l=l`);
//!   any other `.param` of its body (`swx_vth`, `swx_nrds`) is internal.
//! - The kit's xschem symbols (libs.tech/xschem/sky130_fd_pr/*.sym) write a
//!   few more names on stock device lines (`MF` on the MIM capacitor);
//!   ngspice ignores them, and they are admitted as the kit's own.
//! - MOSFET bins: the `.model <base>.<n> nmos|pmos` cards the device's
//!   element uses, with lmin/lmax/wmin/wmax (metres in the cards; um here,
//!   as instances are written under the library's `scale=1e-6`).

use crate::lex::{self, Tok};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::sync::{Mutex, OnceLock};

/// What kind of device a kit subcircuit is, by the element inside it.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum DeviceKind {
    Mos,
    Cap,
    Res,
    Other,
}

/// One size bin of a MOSFET model, um: lmin <= L < lmax, wmin <= W/nf < wmax.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bin {
    pub lmin: f64,
    pub lmax: f64,
    pub wmin: f64,
    pub wmax: f64,
}

impl Bin {
    /// The kit's bins meet at their edges; a size within 1e-9 um of an edge
    /// counts as inside (both neighbours take it).
    pub fn holds(&self, l: f64, w_finger: f64) -> bool {
        const E: f64 = 1e-9;
        l >= self.lmin - E && l <= self.lmax + E && w_finger >= self.wmin - E && w_finger <= self.wmax + E
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    /// lower case, `sky130_fd_pr__nfet_01v8`
    pub name: String,
    pub kind: DeviceKind,
    pub pins: Vec<String>,
    /// instance parameters (lower case), `m` included
    pub params: BTreeSet<String>,
    /// parameters of its body an instance must not set
    pub internal: BTreeSet<String>,
    /// names the kit's xschem symbol writes that the device does not take
    pub symbol_only: BTreeSet<String>,
    /// size bins (MOSFETs only)
    pub bins: Vec<Bin>,
}

#[derive(Debug, Clone, Default)]
pub struct KitTerms {
    pub devices: BTreeMap<String, Device>,
    /// every global parameter the library defines (lower case)
    pub globals: BTreeSet<String>,
    /// file names of the kit's SPICE libraries (combined and ngspice):
    /// a student's `.lib`/`.include` of one of them is the author's kit
    pub lib_files: BTreeSet<String>,
}

impl KitTerms {
    pub fn device(&self, name: &str) -> Option<&Device> {
        self.devices.get(&name.to_ascii_lowercase())
    }

    /// Read the kit's terms (cached per kit root: a process reads them once).
    pub fn of(kit: &kit::Kit) -> Result<std::sync::Arc<KitTerms>, String> {
        static CACHE: OnceLock<Mutex<BTreeMap<PathBuf, std::sync::Arc<KitTerms>>>> = OnceLock::new();
        let cache = CACHE.get_or_init(|| Mutex::new(BTreeMap::new()));
        if let Some(t) = cache.lock().unwrap_or_else(|e| e.into_inner()).get(&kit.root) {
            return Ok(t.clone());
        }
        let t = std::sync::Arc::new(read(kit)?);
        cache.lock().unwrap_or_else(|e| e.into_inner()).insert(kit.root.clone(), t.clone());
        Ok(t)
    }
}

fn read_text(p: &Path) -> Result<String, String> {
    let b = std::fs::read(p).map_err(|e| format!("cannot read the kit file {}: {e}", p.display()))?;
    Ok(String::from_utf8_lossy(&b).into_owned())
}

/// Normalise `a/b/../c` to `a/c`, as ngspice resolves an `.include` (kit
/// paths need no symlink resolution); a leading `..` is kept.
pub fn normal_path(p: &Path) -> PathBuf {
    let mut out = PathBuf::new();
    for c in p.components() {
        match c {
            std::path::Component::ParentDir => {
                if !out.pop() {
                    out.push("..");
                }
            }
            std::path::Component::CurDir => {}
            c => out.push(c.as_os_str()),
        }
    }
    out
}

fn include_target(s: &lex::Stmt, from: &Path) -> Option<PathBuf> {
    let kw = s.keyword();
    if kw != ".include" && kw != ".inc" {
        return None;
    }
    let arg = s.rest().trim().trim_matches(|c| c == '"' || c == '\'');
    Some(normal_path(&from.parent().unwrap_or(Path::new(".")).join(arg)))
}

fn read(kit: &kit::Kit) -> Result<KitTerms, String> {
    let lib = kit.model_lib();
    let text = read_text(&lib)?;
    let lines = lex::lines(&text);
    let stmts = lex::statements(&lines);
    let mut terms = KitTerms::default();
    // the tt section's includes, and every section's own parameters
    let mut files: Vec<PathBuf> = Vec::new();
    let mut in_tt = false;
    for s in &stmts {
        let kw = s.keyword();
        match kw.as_str() {
            ".lib" => in_tt = s.rest().trim().eq_ignore_ascii_case("tt"),
            ".endl" => in_tt = false,
            ".param" => {
                for t in lex::tokens(s.rest()) {
                    if let Tok::Assign(k, _) = t {
                        terms.globals.insert(k);
                    }
                }
            }
            _ if in_tt => {
                if let Some(p) = include_target(s, &lib) {
                    files.push(p);
                }
            }
            _ => {}
        }
    }
    if files.is_empty() {
        return Err(format!("the kit library {} has no `.lib tt` section with includes", lib.display()));
    }
    let mut models: BTreeMap<String, Vec<Bin>> = BTreeMap::new();
    let mut element_model: BTreeMap<String, String> = BTreeMap::new();
    let mut seen = BTreeSet::new();
    while let Some(f) = files.pop() {
        if !seen.insert(f.clone()) {
            continue;
        }
        let text = read_text(&f)?;
        read_file(&text, &f, &mut terms, &mut models, &mut element_model, &mut files);
    }
    for (dev, base) in element_model {
        if let (Some(d), Some(b)) = (terms.devices.get_mut(&dev), models.get(&base)) {
            d.bins = b.clone();
        }
    }
    // file names of the kit's libraries, for recognising an author's kit lines
    for dir in ["libs.tech/combined", "libs.tech/ngspice"] {
        collect_names(&kit.root.join(dir), &mut terms.lib_files, 0);
    }
    read_symbols(&kit.root.join("libs.tech/xschem/sky130_fd_pr"), &mut terms);
    Ok(terms)
}

fn collect_names(dir: &Path, out: &mut BTreeSet<String>, depth: usize) {
    if depth > 4 {
        return;
    }
    let Ok(rd) = std::fs::read_dir(dir) else { return };
    for e in rd.flatten() {
        let p = e.path();
        if p.is_dir() {
            collect_names(&p, out, depth + 1);
        } else if let Some(n) = p.file_name().and_then(|n| n.to_str()) {
            out.insert(n.to_ascii_lowercase());
        }
    }
}

/// One kit file: its device subcircuits, global parameters and model bins.
fn read_file(text: &str, path: &Path, terms: &mut KitTerms, models: &mut BTreeMap<String, Vec<Bin>>, element_model: &mut BTreeMap<String, String>, files: &mut Vec<PathBuf>) {
    let lines = lex::lines(text);
    let stmts = lex::statements(&lines);
    // the device subcircuit being read: name, header params, body .params,
    // names passed on by the same name, element kind, model base
    struct Open {
        name: String,
        pins: Vec<String>,
        header: BTreeSet<String>,
        body: BTreeSet<String>,
        passed: BTreeSet<String>,
        kind: DeviceKind,
        model: Option<String>,
    }
    let mut open: Option<Open> = None;
    let mut depth = 0usize;
    for s in &stmts {
        let kw = s.keyword();
        if let Some(p) = include_target(s, path) {
            files.push(p);
            continue;
        }
        match kw.as_str() {
            ".subckt" => {
                depth += 1;
                let toks = lex::tokens(s.rest());
                let mut words = lex::words(&toks).map(str::to_ascii_lowercase);
                let name = words.next().unwrap_or_default();
                let pins: Vec<String> = words.filter(|w| w != "params:").collect();
                let header = toks.iter().filter_map(|t| if let Tok::Assign(k, _) = t { Some(k.clone()) } else { None }).collect();
                if depth == 1 && name.starts_with("sky130_fd_pr__") && !name.contains("__model__") {
                    open = Some(Open { name, pins, header, body: BTreeSet::new(), passed: BTreeSet::new(), kind: DeviceKind::Other, model: None });
                }
            }
            ".ends" => {
                depth = depth.saturating_sub(1);
                if depth == 0 {
                    if let Some(o) = open.take() {
                        let mut params: BTreeSet<String> = o.header.union(&o.passed).cloned().collect();
                        params.insert("m".into());
                        let internal = o.body.difference(&params).cloned().collect();
                        if let Some(m) = &o.model {
                            element_model.insert(o.name.clone(), m.clone());
                        }
                        terms.devices.insert(o.name.clone(), Device { name: o.name, kind: o.kind, pins: o.pins, params, internal, symbol_only: BTreeSet::new(), bins: Vec::new() });
                    }
                }
            }
            ".param" => {
                let names = lex::tokens(s.rest()).into_iter().filter_map(|t| if let Tok::Assign(k, _) = t { Some(k) } else { None });
                match (&mut open, depth) {
                    (Some(o), _) => o.body.extend(names),
                    (None, 0) => terms.globals.extend(names),
                    _ => {}
                }
            }
            ".model" => {
                let toks = lex::tokens(s.rest());
                let (Some(Tok::Word(name)), Some(Tok::Word(ty))) = (toks.first(), toks.get(1)) else { continue };
                let ty = ty.to_ascii_lowercase();
                if ty != "nmos" && ty != "pmos" {
                    continue;
                }
                let name = name.to_ascii_lowercase();
                let base = match name.rsplit_once('.') {
                    Some((b, n)) if n.bytes().all(|c| c.is_ascii_digit()) => b.to_string(),
                    _ => name.clone(),
                };
                let get = |k: &str| {
                    toks.iter().find_map(|t| match t {
                        Tok::Assign(n, v) if n == k => crate::expr::number(crate::expr::unwrap_value(v)),
                        _ => None,
                    })
                };
                if let (Some(a), Some(b), Some(c), Some(d)) = (get("lmin"), get("lmax"), get("wmin"), get("wmax")) {
                    models.entry(base).or_default().push(Bin { lmin: a * 1e6, lmax: b * 1e6, wmin: c * 1e6, wmax: d * 1e6 });
                }
            }
            _ if depth > 0 => {
                let Some(o) = open.as_mut() else { continue };
                let toks = lex::tokens(&s.text);
                for t in &toks {
                    if let Tok::Assign(k, v) = t {
                        let v = crate::expr::unwrap_value(v).to_ascii_lowercase();
                        if v == *k {
                            o.passed.insert(k.clone());
                        }
                    }
                }
                match kw.chars().next() {
                    Some('m') => {
                        o.kind = DeviceKind::Mos;
                        // the model is the word after the four nodes
                        if let Some(Tok::Word(m)) = toks.get(5) {
                            o.model = Some(m.to_ascii_lowercase());
                        }
                    }
                    Some('c') if o.kind == DeviceKind::Other => o.kind = DeviceKind::Cap,
                    Some('r') if o.kind == DeviceKind::Other => o.kind = DeviceKind::Res,
                    Some('x') if o.kind == DeviceKind::Other && o.name.contains("__res_") => o.kind = DeviceKind::Res,
                    _ => {}
                }
            }
            _ => {}
        }
    }
}

/// The names each kit xschem symbol writes on a device line.
fn read_symbols(dir: &Path, terms: &mut KitTerms) {
    let Ok(rd) = std::fs::read_dir(dir) else { return };
    for e in rd.flatten() {
        let p = e.path();
        if p.extension().and_then(|x| x.to_str()) != Some("sym") {
            continue;
        }
        let Ok(text) = std::fs::read_to_string(&p) else { continue };
        let Some(fmt) = quoted_after(&text, "\nformat=\"") else { continue };
        let model = quoted_after(&text, "\ntemplate=\"").and_then(|t| {
            t.split_whitespace().find_map(|w| w.strip_prefix("model=")).map(|m| m.trim_matches('"').to_ascii_lowercase())
        });
        let Some(model) = model else { continue };
        let dev = format!("sky130_fd_pr__{model}");
        let Some(d) = terms.devices.get_mut(&dev) else { continue };
        for w in fmt.split_whitespace() {
            if let Some((k, v)) = w.split_once('=') {
                if v.starts_with('@') {
                    let k = k.to_ascii_lowercase();
                    if !d.params.contains(&k) && !d.internal.contains(&k) {
                        d.symbol_only.insert(k);
                    }
                }
            }
        }
    }
}

/// The text of a `"..."` value starting right after `key` (backslash escapes
/// kept as they are).
fn quoted_after<'a>(text: &'a str, key: &str) -> Option<&'a str> {
    let s = text.find(key)? + key.len();
    let b = text.as_bytes();
    let mut i = s;
    while i < b.len() {
        if b[i] == b'\\' {
            i += 2;
            continue;
        }
        if b[i] == b'"' {
            return Some(&text[s..i]);
        }
        i += 1;
    }
    None
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Read from the kit itself: fails (never passes silently) without one.
    #[test]
    fn the_kit_states_its_devices() {
        let kit = kit::Kit::locate().unwrap_or_else(|e| panic!("{e}"));
        let t = KitTerms::of(&kit).unwrap();
        let n = t.device("sky130_fd_pr__nfet_01v8").unwrap();
        assert_eq!(n.kind, DeviceKind::Mos);
        assert_eq!(n.pins, vec!["d", "g", "s", "b"]);
        for p in ["w", "l", "nf", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd", "mult", "m"] {
            assert!(n.params.contains(p), "{p}: {:?}", n.params);
        }
        assert!(n.internal.contains("swx_vth") && n.internal.contains("swx_nrds"), "{:?}", n.internal);
        assert!(n.bins.len() > 20, "{}", n.bins.len());
        // the shortest gate the kit bins is 0.15 um
        let lmin = n.bins.iter().map(|b| b.lmin).fold(f64::INFINITY, f64::min);
        assert!((lmin - 0.15).abs() < 1e-9, "{lmin}");
        assert!(n.bins.iter().any(|b| b.holds(2.0, 5.0)));
        let c = t.device("sky130_fd_pr__cap_mim_m3_1").unwrap();
        assert_eq!(c.kind, DeviceKind::Cap);
        assert!(c.params.contains("w") && c.params.contains("l") && c.params.contains("mult"), "{:?}", c.params);
        assert!(c.symbol_only.contains("mf"), "{:?}", c.symbol_only);
        let r = t.device("sky130_fd_pr__res_high_po_0p35").unwrap();
        assert_eq!(r.kind, DeviceKind::Res);
        assert_eq!(r.pins.len(), 3);
        assert!(r.params.contains("l") && !r.params.contains("w"), "{:?}", r.params);
        assert!(t.device("sky130_fd_pr__nfet_01v8_superfast").is_none());
        assert!(t.globals.contains("mc_mm_switch"), "{}", t.globals.len());
        assert!(t.lib_files.contains("sky130.lib.spice"));
        assert!(t.device("sky130_fd_pr__pfet_01v8_lvt").is_some_and(|d| !d.bins.is_empty()));
    }
}
