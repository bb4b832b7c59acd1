//! The post-layout figures are the extracted netlist's, not the schematic's.
//!
//! After the reference build of ota5t: every post-layout deck that ran
//! includes a netlist whose `ota5t` holds the extraction's parasitic
//! capacitors (the very ones of `ota5t.pex.spice`), every pre-layout deck
//! one without any; the extraction moves a figure by more than numerical
//! noise; and it holds coupling capacitance, as the table's mode "c" asks.
//!
//! The decks are found by what they are (a file that instantiates `ota5t` at
//! its top level) anywhere under `build/ota5t/sim/<pre|post>/`, and their
//! `.include`s are followed as ngspice follows them (relative to the
//! including file's folder, or absolute): the test holds whether each run
//! folder has its own copy of the netlist or one netlist per
//! characterization is included by absolute path.

mod common;
use common::*;
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

/// Nets a capacitor to which is not coupling: the ground the benches tie
/// `vss` to (Magic extracts the substrate onto `vss`).
const GROUND: [&str; 3] = ["0", "gnd", "vss"];
/// The supplies: a capacitor between two nets outside these couples signals.
const SUPPLIES: [&str; 4] = ["0", "gnd", "vss", "vdd"];
/// More parasitic capacitors than this in the extracted ota5t (it has 26).
const MIN_PARASITIC_C: usize = 20;

/// A file's statements: comments dropped, `+` continuations joined, lower
/// case. A deck's first line is its title (ngspice skips it).
fn statements(text: &str, is_deck: bool) -> Vec<String> {
    let mut out: Vec<String> = Vec::new();
    for (i, line) in text.lines().enumerate() {
        if is_deck && i == 0 {
            continue;
        }
        // inline comments
        let line = [" ;", " $ "].iter().fold(line, |l, c| l.split(c).next().unwrap_or(""));
        let l = line.trim();
        if l.is_empty() || l.starts_with('*') {
            continue;
        }
        if let Some(rest) = l.strip_prefix('+') {
            if let Some(last) = out.last_mut() {
                last.push(' ');
                last.push_str(&rest.trim().to_lowercase());
            }
            continue;
        }
        out.push(l.to_lowercase());
    }
    out
}

/// A value with an engineering suffix (`0.99f`, `2e-15`, `1meg`).
fn value(t: &str) -> Option<f64> {
    let t = t.trim().to_lowercase();
    let t = t.strip_prefix("value=").or_else(|| t.strip_prefix("c=")).unwrap_or(&t);
    let cut = (1..=t.len()).rev().filter(|&i| t.is_char_boundary(i)).find(|&i| t[..i].parse::<f64>().is_ok())?;
    let x: f64 = t[..cut].parse().ok()?;
    let s = &t[cut..];
    let scale = if s.starts_with("meg") {
        1e6
    } else {
        match s.chars().next() {
            None => 1.0,
            Some('f') => 1e-15,
            Some('p') => 1e-12,
            Some('n') => 1e-9,
            Some('u') => 1e-6,
            Some('m') => 1e-3,
            Some('k') => 1e3,
            Some('g') => 1e9,
            Some('t') => 1e12,
            Some('a') => 1e-18,
            Some(_) => return None,
        }
    };
    Some(x * scale)
}

/// One subcircuit: its ports, its capacitors (net, net, farads), its
/// instances (name, nets, subcircuit).
#[derive(Default, Debug)]
struct Sub {
    ports: Vec<String>,
    caps: Vec<(String, String, f64)>,
    insts: Vec<(String, Vec<String>, String)>,
}

/// What a deck reaches through its `.include`s.
#[derive(Default, Debug)]
struct Reached {
    /// every file read, the deck first
    files: Vec<PathBuf>,
    subckts: BTreeMap<String, Sub>,
    /// subcircuit -> the file that defines it
    defined_in: BTreeMap<String, PathBuf>,
    /// the subcircuits instantiated at the deck's top level
    top_insts: Vec<String>,
    /// the `.lib` sections the deck loads
    lib_sections: Vec<String>,
}

/// The subcircuit an instance line calls: the last token before the
/// parameters.
fn inst(tokens: &[&str]) -> (Vec<String>, String) {
    let body: Vec<&str> = tokens[1..].iter().copied().take_while(|t| !t.contains('=') && *t != "params:").collect();
    let (sub, nets) = body.split_last().map(|(s, n)| (s.to_string(), n.iter().map(|x| x.to_string()).collect())).unwrap_or_default();
    (nets, sub)
}

fn read(path: &Path, is_deck: bool, r: &mut Reached) {
    let path = path.canonicalize().unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    if r.files.contains(&path) {
        return;
    }
    r.files.push(path.clone());
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let folder = path.parent().unwrap().to_path_buf();
    let mut current: Option<String> = None;
    for st in statements(&text, is_deck) {
        let tokens: Vec<&str> = st.split_whitespace().collect();
        let Some(&head) = tokens.first() else { continue };
        match head {
            ".include" | ".inc" | ".incl" => {
                let name = st[head.len()..].trim().trim_matches(|c| c == '"' || c == '\'');
                // the text was lowered: find the file's own spelling
                let target = resolve(&folder, name, &text);
                read(&target, false, r);
            }
            ".lib" if tokens.len() >= 3 => r.lib_sections.push(tokens[tokens.len() - 1].to_string()),
            ".subckt" if tokens.len() >= 2 => {
                let name = tokens[1].to_string();
                let ports = tokens[2..].iter().take_while(|t| !t.contains('=') && **t != "params:").map(|t| t.to_string()).collect();
                r.defined_in.insert(name.clone(), path.clone());
                r.subckts.insert(name.clone(), Sub { ports, ..Sub::default() });
                current = Some(name);
            }
            ".ends" => current = None,
            _ if head.starts_with('.') => {}
            _ => {
                let first = head.chars().next().unwrap();
                match (&current, first) {
                    (Some(s), 'c') if tokens.len() >= 4 => {
                        let v = value(tokens[3]).or_else(|| tokens[3..].iter().find_map(|t| if t.starts_with("c=") || t.starts_with("value=") { value(t) } else { None }));
                        if let Some(v) = v {
                            r.subckts.get_mut(s).unwrap().caps.push((tokens[1].to_string(), tokens[2].to_string(), v));
                        }
                    }
                    (Some(s), 'x') => {
                        let (nets, sub) = inst(&tokens);
                        r.subckts.get_mut(s).unwrap().insts.push((head.to_string(), nets, sub));
                    }
                    (None, 'x') => r.top_insts.push(inst(&tokens).1),
                    _ => {}
                }
            }
        }
    }
}

/// An include's file, relative to the including file's folder or absolute,
/// spelled as in the original text (the statements are lowered).
fn resolve(folder: &Path, lowered: &str, text: &str) -> PathBuf {
    let spelled = text
        .lines()
        .filter_map(|l| {
            let l = l.trim();
            let lo = l.to_lowercase();
            [".include", ".incl", ".inc"].iter().find(|k| lo.starts_with(*k)).map(|k| l[k.len()..].trim().trim_matches(|c| c == '"' || c == '\''))
        })
        .find(|s| s.to_lowercase() == lowered)
        .unwrap_or(lowered);
    let p = Path::new(spelled);
    if p.is_absolute() {
        p.to_path_buf()
    } else {
        folder.join(p)
    }
}

/// Every capacitor of subcircuit `name`, flattened, its nets named from the
/// top (`ports` are the nets the caller connects; internal nets get the
/// instance path).
fn caps_of(r: &Reached, name: &str, conn: &[String], path: &str, out: &mut Vec<(String, String, f64)>) {
    let Some(s) = r.subckts.get(name) else { return };
    assert!(path.matches('/').count() < 20, "subcircuit recursion at {path}");
    let net = |n: &str| -> String {
        if let Some(i) = s.ports.iter().position(|p| p == n) {
            conn[i].clone()
        } else if n == "0" || n == "gnd" {
            "0".into()
        } else {
            format!("{path}{n}")
        }
    };
    for (a, b, v) in &s.caps {
        out.push((net(a), net(b), *v));
    }
    for (iname, nets, sub) in &s.insts {
        let Some(child) = r.subckts.get(sub) else { continue };
        assert_eq!(nets.len(), child.ports.len(), "{iname}: {sub} with {} nets for {} ports", nets.len(), child.ports.len());
        let c: Vec<String> = nets.iter().map(|n| net(n)).collect();
        caps_of(r, sub, &c, &format!("{path}{iname}/"), out);
    }
}

/// The DUT a deck simulates: the file that defines `ota5t`, and the
/// capacitors (> 0 F) inside `ota5t`, flattened onto its ports' names.
struct DeckDut {
    deck: PathBuf,
    netlist: PathBuf,
    caps: Vec<(String, String, f64)>,
    lib_sections: Vec<String>,
}

fn dut_of(deck: &Path, top: &str) -> DeckDut {
    let mut r = Reached::default();
    read(deck, true, &mut r);
    let netlist = r.defined_in.get(top).unwrap_or_else(|| panic!("{}: no .subckt {top} in what it includes: {:?}", deck.display(), r.files)).clone();
    let ports = r.subckts[top].ports.clone();
    let mut caps = Vec::new();
    caps_of(&r, top, &ports, "", &mut caps);
    caps.retain(|c| c.2 > 0.0);
    DeckDut { deck: deck.to_path_buf(), netlist, caps, lib_sections: r.lib_sections }
}

/// A netlist file read on its own (not a deck): its `top`'s capacitors.
fn caps_in_file(file: &Path, top: &str) -> Vec<(String, String, f64)> {
    let mut r = Reached::default();
    read(file, false, &mut r);
    let ports = r.subckts.get(top).unwrap_or_else(|| panic!("{}: no .subckt {top}", file.display())).ports.clone();
    let mut caps = Vec::new();
    caps_of(&r, top, &ports, "", &mut caps);
    caps.retain(|c| c.2 > 0.0);
    caps
}

/// Every deck under `root`: a SPICE file that instantiates `top` at its
/// top level.
fn decks(root: &Path, top: &str) -> Vec<PathBuf> {
    let mut out = Vec::new();
    let mut todo = vec![root.to_path_buf()];
    while let Some(d) = todo.pop() {
        let Ok(rd) = std::fs::read_dir(&d) else { continue };
        for e in rd.flatten() {
            let p = e.path();
            if p.is_dir() {
                todo.push(p);
                continue;
            }
            let ext = p.extension().and_then(|x| x.to_str()).unwrap_or("").to_lowercase();
            if !["cir", "sp", "spice", "net", "ckt", "deck"].contains(&ext.as_str()) {
                continue;
            }
            let Ok(text) = std::fs::read_to_string(&p) else { continue };
            let mut depth = 0;
            let is_deck = statements(&text, true).iter().any(|st| {
                let t: Vec<&str> = st.split_whitespace().collect();
                match t[0] {
                    ".subckt" => depth += 1,
                    ".ends" => depth -= 1,
                    h if depth == 0 && h.starts_with('x') => return inst(&t).1 == top,
                    _ => {}
                }
                false
            });
            if is_deck {
                out.push(p);
            }
        }
    }
    out.sort();
    out
}

fn total(caps: &[(String, String, f64)]) -> f64 {
    caps.iter().map(|c| c.2).sum()
}

/// (a) Every post-layout deck includes the extracted netlist (its ota5t
/// holds the parasitic capacitors of `ota5t.pex.spice`, more than 20), every
/// pre-layout deck one with no capacitor at all; decks ran at every corner.
#[test]
fn post_layout_decks_simulate_the_extracted_netlist() {
    let (dir, s, pre, post) = reference();
    let t = flow::load_table("ota5t").unwrap();
    let top = t.block.subckt.as_str();
    assert!(pre.rejected.is_none() && post.rejected.is_none());
    // the extraction the flow made, beside the views
    let pex = dir.join(format!("{top}.pex.spice"));
    assert!(s.pex_netlist.is_some(), "the reference was extracted");
    let extracted = caps_in_file(&pex, top);
    println!("{}: {} parasitic capacitors, {:.2} fF in all", pex.display(), extracted.len(), total(&extracted) * 1e15);
    assert!(extracted.len() > MIN_PARASITIC_C, "{}: {} capacitors in {top}", pex.display(), extracted.len());

    for which in ["pre", "post"] {
        let root = dir.join("sim").join(which);
        let found = decks(&root, top);
        assert!(!found.is_empty(), "no deck instantiating {top} under {}", root.display());
        let mut netlists = BTreeSet::new();
        let mut sections = BTreeSet::new();
        for d in &found {
            let dut = dut_of(d, top);
            netlists.insert(dut.netlist.clone());
            sections.extend(dut.lib_sections.iter().cloned());
            match which {
                "pre" => assert!(
                    dut.caps.is_empty(),
                    "pre-layout deck {} includes {} whose {top} holds {} capacitors",
                    d.display(),
                    dut.netlist.display(),
                    dut.caps.len()
                ),
                _ => {
                    assert!(
                        dut.caps.len() > MIN_PARASITIC_C,
                        "post-layout deck {} includes {} whose {top} holds {} capacitors: not the extracted netlist",
                        dut.deck.display(),
                        dut.netlist.display(),
                        dut.caps.len()
                    );
                    // the very extraction: same capacitors, same total
                    assert_eq!(dut.caps.len(), extracted.len(), "{}: capacitors against {}", d.display(), pex.display());
                    let (a, b) = (total(&dut.caps), total(&extracted));
                    assert!((a / b - 1.0).abs() < 1e-6, "{}: {a:e} F of capacitance against {b:e} F in {}", d.display(), pex.display());
                }
            }
        }
        // a deck at every corner the characterization covers
        let corners: Vec<&String> = if which == "post" { t.extraction.as_ref().unwrap().corners.iter().collect() } else { t.corners.iter().map(|c| &c.name).collect() };
        for c in corners {
            let section = t.corners.iter().find(|x| &x.name == c).unwrap().process.section(false);
            assert!(sections.contains(&section), "{which}: no deck loaded the {section} models (corner {c}); sections {sections:?}");
        }
        println!("{which}: {} decks including {} netlist file(s) (first {:?}), model sections {sections:?}", found.len(), netlists.len(), netlists.first());
    }
}

/// (b) The extraction moves a figure by more than numerical noise: the
/// gain-bandwidth into 2 pF drops by some 3 % at tt (the wiring's
/// capacitance on the output and on x), at every corner by more than 1 %.
#[test]
fn post_layout_gbw_is_lower_than_the_schematic_one() {
    let (_, _, pre, post) = reference();
    let t = flow::load_table("ota5t").unwrap();
    let fig = |r: &checker::Report, row: &str, corner: &str| r.grades.iter().find(|g| g.row == row && g.corner == corner).and_then(|g| g.value);
    for g in &post.grades {
        if let (Some(a), Some(b)) = (fig(&pre, &g.row, &g.corner), g.value) {
            println!("{:>12} {:>3}: pre {a:.6e} post {b:.6e} ({:+.3} %)", g.row, g.corner, 100.0 * (b / a - 1.0));
        }
    }
    for c in &t.extraction.as_ref().unwrap().corners {
        let (a, b) = (fig(&pre, "gbw", c).unwrap(), fig(&post, "gbw", c).unwrap());
        let rel = b / a - 1.0;
        assert!(rel < -0.01, "gbw at {c}: pre {a:e} Hz, post {b:e} Hz ({:+.3} %): the extraction's capacitance must lower it by more than noise", 100.0 * rel);
    }
}

/// (c) The extraction holds coupling capacitance (mode "rc" in the table,
/// "c" beside it): capacitors between two nets that are not ground, and
/// some between two signal nets (neither supply).
#[test]
fn extraction_holds_coupling_capacitance() {
    let (dir, s, _, _) = reference();
    let t = flow::load_table("ota5t").unwrap();
    assert_eq!(t.extraction.as_ref().unwrap().mode, "rc");
    assert_eq!(s.pex_mode, "rc");
    assert_eq!(t.extraction.as_ref().unwrap().beside, ["c"]);
    let top = t.block.subckt.as_str();
    let caps = caps_in_file(&dir.join(format!("{top}.pex.spice")), top);
    let outside = |set: &[&str], c: &(String, String, f64)| !set.contains(&c.0.as_str()) && !set.contains(&c.1.as_str());
    let coupling: Vec<_> = caps.iter().filter(|c| outside(&GROUND, c)).collect();
    let signal: Vec<_> = caps.iter().filter(|c| outside(&SUPPLIES, c)).collect();
    println!("{} capacitors: {} between non-ground nets, {} between signal nets", caps.len(), coupling.len(), signal.len());
    for c in &signal {
        println!("  {} {} {:.3} fF", c.0, c.1, c.2 * 1e15);
    }
    assert!(!coupling.is_empty(), "no capacitor between two non-ground nets: {caps:?}");
    assert!(!signal.is_empty(), "no capacitor between two signal nets: {caps:?}");
    // the output couples to a signal net (the pair's other drain x among them)
    assert!(signal.iter().any(|c| c.0 == "out" || c.1 == "out"), "no coupling onto out: {signal:?}");
}

/// The deck reader itself: relative and absolute includes, continuation
/// lines, hierarchy, engineering suffixes, a title line.
#[test]
fn deck_reader_follows_includes_both_ways() {
    let d = scratch("postlayout_reader");
    let sub = "* pex\n.subckt core a b c\nC1 a b 1f\nc2 b\n+ c 2.5e-15\nC3 a c 0\n.ends\n.subckt ota5t vdd vss ibias inp inn out\nXp inp inn out core\nC9 out 0 1p\n.ends ota5t\n";
    std::fs::create_dir_all(d.join("run/a")).unwrap();
    std::fs::write(d.join("dut.spice"), sub).unwrap();
    std::fs::write(d.join("run/a/dut.spice"), sub).unwrap();
    let title = "* a bench\n";
    let body = "Vdd vdd 0 1.8\nXdut vdd vss ibias inp inn out ota5t\n.end\n";
    std::fs::write(d.join("run/a/deck.cir"), format!("{title}.lib \"/x/y.lib\" tt\n.include dut.spice\n{body}")).unwrap();
    std::fs::create_dir_all(d.join("run/b")).unwrap();
    std::fs::write(d.join("run/b/deck.cir"), format!("{title}.lib /x/y.lib ss\n.INCLUDE \"{}\"\n{body}", d.join("dut.spice").display())).unwrap();
    let found = decks(&d, "ota5t");
    assert_eq!(found.len(), 2, "{found:?}");
    for f in &found {
        let dut = dut_of(f, "ota5t");
        let mut nets: Vec<(String, String)> = dut.caps.iter().map(|c| (c.0.clone(), c.1.clone())).collect();
        nets.sort();
        assert_eq!(nets, [("inn".to_string(), "out".to_string()), ("inp".into(), "inn".into()), ("out".into(), "0".into())], "{}", f.display());
        assert!((total(&dut.caps) - (1e-15 + 2.5e-15 + 1e-12)).abs() < 1e-21);
    }
    assert_eq!(dut_of(&found[1], "ota5t").netlist, d.join("dut.spice").canonicalize().unwrap());
    assert_eq!(value("1meg"), Some(1e6));
    assert!((value("0.99072f").unwrap() / 0.99072e-15 - 1.0).abs() < 1e-12);
    assert_eq!(value("2.5e-15"), Some(2.5e-15));
}
