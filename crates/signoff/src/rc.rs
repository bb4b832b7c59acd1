//! Magic's R+C netlist made fit to simulate: each net's ground capacitance
//! counted once, then the quick nodes of the wire resistance eliminated.
//!
//! Ground capacitance. With `ext2spice extresist on`, Magic writes each
//! net's ground capacitance from its `.ext` (`C <net> <substrate>`), and
//! also a ground capacitor on every node of the net's resistor network
//! (`<net>.n3`, `<net>.t12`, and the node named `<net>` itself) from the
//! `.res.ext`. Those node capacitances sum to the net's total *coupling*
//! capacitance (measured on lab1_ota: outp 124.32 fF of nodes against
//! 124.3 fF of coupling, cref 9.04 against 9.0), which is also written as
//! coupling capacitors: the net's capacitance is counted twice, the second
//! time to ground. `ground_once` keeps the `.ext` ground capacitance of
//! each net, spread over its network's nodes in the shares Magic gave them
//! (the area each node stands for), and the coupling capacitors as written.
//!
//! Quick nodes. Extresist splits every wire at every contact and corner
//! (lab1_ota: 21,788 resistors on 13,971 nodes, half of them under 10
//! ohm). `reduce` eliminates a node that no device, port or coupling
//! capacitor touches, has at most `max_degree` resistors and a time
//! constant C/G under `tau_max_s`, by the star-mesh transform (exact at
//! DC: every resistance between the remaining nodes is kept), moving its
//! capacitance to its neighbours in proportion to their conductances (the
//! quick-node rule of TICER, Sheehan, "TICER: Realizable reduction of
//! extracted RC circuits", ICCAD 1999). Nodes are taken lowest degree
//! first, so that the mesh fills in as little as possible.

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::cmp::Reverse;
use std::collections::{BTreeMap, BTreeSet, BinaryHeap};

/// How far `reduce` goes.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Reduction {
    /// A node with more resistors than this is kept (the fill-in of the
    /// star-mesh transform grows as the square of the degree; on lab1_ota
    /// 12 gave the fastest transient of 3, 5, 8, 12 and no limit, which
    /// leaves dense blocks that KLU factors slowly).
    pub max_degree: usize,
    /// A node whose time constant C/G is longer than this is kept, s.
    pub tau_max_s: f64,
    /// Each MOSFET's body moved onto its own source (see
    /// `tie_quiet_terminals`: a modelling choice a table makes and tests).
    #[serde(default)]
    pub tie_bodies: bool,
}

impl Default for Reduction {
    /// 1 ps is 160 times shorter than a period at 1 GHz, five times the
    /// highest unity-gain frequency a lab 1 bench reads: a node that quick
    /// moves no figure (TICER's error goes as (w tau)^2).
    fn default() -> Self {
        Reduction { max_degree: 12, tau_max_s: 1e-12, tie_bodies: false }
    }
}

/// What `ground_once` and `reduce` did, for the sign-off report.
#[derive(Debug, Clone, Default, PartialEq, Serialize, Deserialize)]
pub struct RcStats {
    pub resistors_before: usize,
    pub resistors_after: usize,
    pub nodes_before: usize,
    pub nodes_after: usize,
    pub capacitors_before: usize,
    pub capacitors_after: usize,
    /// device terminals that carry no DC current tied to their device's
    /// terminal on the same net (`reduce`)
    #[serde(default)]
    pub quiet_terminals_tied: usize,
    /// sum of every capacitor to the substrate, F
    pub ground_c_before_f: f64,
    pub ground_c_after_f: f64,
}

/// One element line of the top subcircuit.
#[derive(Debug, Clone)]
enum Line {
    /// anything kept as written (devices, comments)
    Keep(String),
    R(String, String, f64),
    C(String, String, f64),
}

/// The top subcircuit of Magic's netlist, split into what this module
/// changes (R and C) and what it keeps.
#[derive(Debug, Clone)]
struct Parsed {
    /// lines before the top subcircuit's header, the header itself
    head: Vec<String>,
    ports: Vec<String>,
    body: Vec<Line>,
    /// `.ends` and everything after it
    tail: Vec<String>,
    /// every node a device line names
    device_nodes: BTreeSet<String>,
}

/// A SPICE number as Magic writes it (`0.11623p`, `349.216`).
fn value(s: &str, line: &str) -> Result<f64> {
    let v = netlist::expr::number(s).with_context(|| format!("not a number {s:?} in {line:?}"))?;
    if !v.is_finite() {
        bail!("value {s:?} is not finite in {line:?}");
    }
    Ok(v)
}

fn parse(text: &str, top: &str) -> Result<Parsed> {
    let h = crate::pex::find_subckt(text, top)?;
    let lines: Vec<&str> = text.lines().collect();
    let head: Vec<String> = lines[..h.line + h.nlines].iter().map(|s| s.to_string()).collect();
    let mut body = Vec::new();
    let mut tail = Vec::new();
    let mut device_nodes = BTreeSet::new();
    let mut ended = false;
    for (_, _, l) in crate::pex::logical_lines(&lines[h.line + h.nlines..].join("\n")) {
        if ended {
            tail.push(l);
            continue;
        }
        let t: Vec<&str> = l.split_whitespace().collect();
        let Some(first) = t.first() else { continue };
        if first.starts_with('*') {
            body.push(Line::Keep(l.clone()));
            continue;
        }
        if first.eq_ignore_ascii_case(".ends") {
            ended = true;
            tail.push(l);
            continue;
        }
        match first.as_bytes()[0].to_ascii_uppercase() {
            b'R' | b'C' => {
                if t.len() != 4 {
                    bail!("an R or C line of other than four fields in the extracted {top}: {l:?}");
                }
                let v = value(t[3], &l)?;
                let (a, b) = (t[1].to_string(), t[2].to_string());
                body.push(if first.as_bytes()[0].eq_ignore_ascii_case(&b'R') {
                    if v <= 0.0 {
                        bail!("a resistor of {v} ohm in the extracted {top}: {l:?}");
                    }
                    Line::R(a, b, v)
                } else {
                    Line::C(a, b, v)
                });
            }
            b'X' => {
                // X<name> <nodes...> <model> <k=v...>: the nodes are the
                // words before the model, the last one before any k=v
                let words: Vec<&str> = t[1..].iter().take_while(|w| !w.contains('=')).copied().collect();
                if words.len() < 2 {
                    bail!("a device line with no nodes in the extracted {top}: {l:?}");
                }
                device_nodes.extend(words[..words.len() - 1].iter().map(|s| s.to_string()));
                body.push(Line::Keep(l.clone()));
            }
            _ => bail!("a line the R+C reader does not know in the extracted {top}: {l:?}"),
        }
    }
    if !ended {
        bail!("the extracted {top} has no .ends: the netlist is cut short");
    }
    Ok(Parsed { head, ports: h.ports, body, tail, device_nodes })
}

pub use netlist::net_of;

/// Each net's ground capacitance and the substrate's name, from Magic's
/// `.ext`: `substrate "<net>" ...` and `node "<net>" <R> <C> ...` lines,
/// C in the file's capacitance unit (`scale <r> <c> <l>`: attofarads
/// times c).
pub fn ext_ground_caps(ext: &str) -> Result<(String, BTreeMap<String, f64>)> {
    let e = read_ext(ext)?;
    Ok((e.substrate, e.ground))
}

/// What `ground_once` takes from a `.ext`.
struct Ext {
    substrate: String,
    /// each net's capacitance to the substrate, F
    ground: BTreeMap<String, f64>,
    /// each pair of nets' coupling capacitance (names in order), F
    coupling: BTreeMap<(String, String), f64>,
}

fn pair(a: &str, b: &str) -> (String, String) {
    if a <= b {
        (a.to_string(), b.to_string())
    } else {
        (b.to_string(), a.to_string())
    }
}

fn read_ext(ext: &str) -> Result<Ext> {
    let mut cscale = None;
    let mut substrate = None;
    let mut caps = BTreeMap::new();
    let mut coupling = BTreeMap::new();
    for (i, l) in ext.lines().enumerate() {
        let t: Vec<&str> = l.split_whitespace().collect();
        match t.first().copied() {
            Some("scale") => {
                let c: f64 = t.get(2).and_then(|s| s.parse().ok()).with_context(|| format!(".ext line {}: a scale line without its capacitance scale: {l:?}", i + 1))?;
                cscale = Some(c);
            }
            Some(kw @ ("node" | "substrate")) => {
                let name = t.get(1).map(|s| s.trim_matches('"')).filter(|s| !s.is_empty()).with_context(|| format!(".ext line {}: {kw} without a name", i + 1))?;
                let c: f64 = t.get(3).and_then(|s| s.parse().ok()).with_context(|| format!(".ext line {}: {kw} {name} without its capacitance", i + 1))?;
                let name = name.trim_end_matches('#').to_string();
                if kw == "substrate" {
                    if substrate.replace(name.clone()).is_some() {
                        bail!(".ext line {}: a second substrate line", i + 1);
                    }
                }
                *caps.entry(name).or_insert(0.0) += c;
            }
            Some("cap") => {
                let (Some(a), Some(b), Some(c)) = (t.get(1), t.get(2), t.get(3).and_then(|s| s.parse::<f64>().ok())) else {
                    bail!(".ext line {}: a cap line not of two nets and a value: {l:?}", i + 1);
                };
                let (a, b) = (a.trim_matches('"').trim_end_matches('#'), b.trim_matches('"').trim_end_matches('#'));
                if a != b {
                    *coupling.entry(pair(a, b)).or_insert(0.0) += c;
                }
            }
            Some("equiv" | "merge") => bail!(".ext line {}: {l:?}: the R+C reader takes a flat cell's .ext without aliased nets", i + 1),
            _ => {}
        }
    }
    let cscale = cscale.context("the .ext has no scale line")?;
    let substrate = substrate.context("the .ext has no substrate line: the substrate net is unknown")?;
    for v in caps.values_mut().chain(coupling.values_mut()) {
        *v *= cscale * 1e-18;
    }
    Ok(Ext { substrate, ground: caps, coupling })
}

/// Magic's R+C netlist of `top` with each net's ground capacitance counted
/// once (see the module's header). `ext` is the `.ext` of the same run.
pub fn ground_once(spice: &str, ext: &str, top: &str) -> Result<(String, RcStats)> {
    let Ext { substrate: sub, ground, coupling } = read_ext(ext)?;
    let p = parse(spice, top)?;
    // every capacitor to the substrate, per node
    let mut per_node: BTreeMap<String, f64> = BTreeMap::new();
    let mut body = Vec::new();
    let mut stats = RcStats::default();
    for l in p.body.iter() {
        match l {
            Line::C(a, b, v) if (a == &sub) != (b == &sub) => {
                let n = if a == &sub { b } else { a };
                *per_node.entry(n.clone()).or_insert(0.0) += v;
                stats.ground_c_before_f += v;
            }
            // a capacitor from the substrate to itself stands for nothing
            Line::C(a, b, v) if a == &sub && b == &sub => stats.ground_c_before_f += v,
            other => body.push(other.clone()),
        }
    }
    // per net: its nodes and their shares
    let mut nets: BTreeMap<&str, Vec<(&String, f64)>> = BTreeMap::new();
    for (n, v) in &per_node {
        nets.entry(net_of(n)).or_default().push((n, *v));
    }
    let mut fixed: Vec<(String, f64)> = Vec::new();
    for (net, nodes) in &nets {
        // the substrate's own network stands on the substrate: nothing to ground
        let g = if *net == sub.as_str() {
            0.0
        } else {
            *ground.get(*net).with_context(|| format!("net {net} of the R+C netlist has no node line in the .ext"))?
        };
        // the node named as the net holds the .ext capacitance beside its share
        let shares: Vec<f64> = nodes.iter().map(|(n, v)| if n.as_str() == *net { (v - g).max(0.0) } else { v.max(0.0) }).collect();
        let total: f64 = shares.iter().sum();
        if total > 0.0 {
            for ((n, _), s) in nodes.iter().zip(&shares) {
                fixed.push(((*n).clone(), g * s / total));
            }
        } else {
            fixed.push((net.to_string(), g));
        }
    }
    // the node of a net that carries its coupling capacitors: the node
    // named as the net, else the one of its largest ground share
    let mut rep: BTreeMap<String, (String, f64)> = BTreeMap::new();
    for (n, v) in &fixed {
        let e = rep.entry(net_of(n).to_string()).or_insert((n.clone(), -1.0));
        if n.as_str() == net_of(n) {
            *e = (n.clone(), f64::INFINITY);
        } else if *v > e.1 {
            *e = (n.clone(), *v);
        }
    }
    for l in &body {
        let nodes: Vec<&String> = match l {
            Line::R(a, b, _) | Line::C(a, b, _) => vec![a, b],
            Line::Keep(_) => vec![],
        };
        for n in nodes.into_iter().chain(p.device_nodes.iter()) {
            if n.as_str() == net_of(n) {
                rep.insert(n.clone(), (n.clone(), f64::INFINITY));
            }
        }
    }
    // every coupling of the .ext once: Magic leaves out those of a net
    // whose network has no node named as the net (an unnamed net's)
    let mut written: BTreeMap<(String, String), f64> = BTreeMap::new();
    for l in &body {
        if let Line::C(a, b, v) = l {
            let (na, nb) = (net_of(a), net_of(b));
            if na != nb {
                *written.entry(pair(na, nb)).or_insert(0.0) += v;
            }
        }
    }
    for ((a, b), w) in &written {
        if a != &sub && b != &sub && !coupling.contains_key(&(a.clone(), b.clone())) && *w > 0.0 {
            bail!("the R+C netlist couples {a} and {b} by {w:e} F; the .ext does not couple them");
        }
    }
    for ((a, b), c) in &coupling {
        if a == &sub || b == &sub {
            continue;
        }
        let w = written.get(&(a.clone(), b.clone())).copied().unwrap_or(0.0);
        let missing = c - w;
        if missing.abs() <= 1e-3 * c + 1e-21 {
            continue;
        }
        if missing < 0.0 {
            bail!("the R+C netlist couples {a} and {b} by {w:e} F, more than the .ext's {c:e} F");
        }
        let node = |n: &String| rep.get(n).map(|r| r.0.clone()).with_context(|| format!("net {n} of the .ext's coupling to {} has no node in the R+C netlist", if n == a { b } else { a }));
        body.push(Line::C(node(a)?, node(b)?, missing));
    }
    for (n, v) in fixed {
        if v > 0.0 {
            stats.ground_c_after_f += v;
            body.push(Line::C(n, sub.clone(), v));
        }
    }
    let out = Parsed { body, ..p };
    count(&out, &mut stats, true);
    let text = write(&out);
    count(&parse(&text, top)?, &mut stats, false);
    Ok((text, stats))
}

fn count(p: &Parsed, s: &mut RcStats, before: bool) {
    let mut nodes = BTreeSet::new();
    let (mut r, mut c) = (0, 0);
    for l in &p.body {
        match l {
            Line::R(a, b, _) => {
                r += 1;
                nodes.insert(a.as_str());
                nodes.insert(b.as_str());
            }
            Line::C(..) => c += 1,
            Line::Keep(_) => {}
        }
    }
    if before {
        (s.resistors_before, s.capacitors_before, s.nodes_before) = (r, c, nodes.len());
    } else {
        (s.resistors_after, s.capacitors_after, s.nodes_after) = (r, c, nodes.len());
    }
}

/// The netlist again, R and C renumbered in their order.
fn write(p: &Parsed) -> String {
    let mut o = String::new();
    for l in &p.head {
        o.push_str(l);
        o.push('\n');
    }
    let (mut nr, mut nc) = (0, 0);
    for l in &p.body {
        match l {
            Line::Keep(s) => o.push_str(s),
            Line::R(a, b, v) => {
                o.push_str(&format!("R{nr} {a} {b} {v:.6e}"));
                nr += 1;
            }
            Line::C(a, b, v) => {
                o.push_str(&format!("C{nc} {a} {b} {v:.6e}"));
                nc += 1;
            }
        }
        o.push('\n');
    }
    for l in &p.tail {
        o.push_str(l);
        o.push('\n');
    }
    o
}

/// Eliminate the quick nodes of `spice`'s resistor networks (see the
/// module's header). `substrate` is the net ground capacitors go to.
pub fn reduce(spice: &str, top: &str, substrate: &str, how: Reduction) -> Result<(String, RcStats)> {
    let mut p = parse(spice, top)?;
    let mut stats = RcStats::default();
    count(&p, &mut stats, true);
    stats.quiet_terminals_tied = tie_quiet_terminals(&mut p, how.tie_bodies);
    // node numbering
    let mut id: BTreeMap<String, usize> = BTreeMap::new();
    let mut names: Vec<String> = Vec::new();
    let node = |n: &str, id: &mut BTreeMap<String, usize>, names: &mut Vec<String>| -> usize {
        if let Some(&k) = id.get(n) {
            return k;
        }
        id.insert(n.to_string(), names.len());
        names.push(n.to_string());
        names.len() - 1
    };
    let mut adj: Vec<BTreeMap<usize, f64>> = Vec::new();
    let mut cap: Vec<f64> = Vec::new();
    let mut keep: Vec<bool> = Vec::new();
    let mut kept_lines = Vec::new();
    let grow = |k: usize, adj: &mut Vec<BTreeMap<usize, f64>>, cap: &mut Vec<f64>, keep: &mut Vec<bool>| {
        while adj.len() <= k {
            adj.push(BTreeMap::new());
            cap.push(0.0);
            keep.push(false);
        }
    };
    for l in &p.body {
        match l {
            Line::R(a, b, v) => {
                let (i, j) = (node(a, &mut id, &mut names), node(b, &mut id, &mut names));
                grow(i.max(j), &mut adj, &mut cap, &mut keep);
                if i != j {
                    *adj[i].entry(j).or_insert(0.0) += 1.0 / v;
                    *adj[j].entry(i).or_insert(0.0) += 1.0 / v;
                }
            }
            Line::C(a, b, v) if (a == substrate) != (b == substrate) => {
                let n = if a == substrate { b } else { a };
                let i = node(n, &mut id, &mut names);
                grow(i, &mut adj, &mut cap, &mut keep);
                cap[i] += v;
            }
            Line::C(a, b, _) => {
                // a coupling capacitor pins both its nodes
                for n in [a, b] {
                    let i = node(n, &mut id, &mut names);
                    grow(i, &mut adj, &mut cap, &mut keep);
                    keep[i] = true;
                }
                kept_lines.push(l.clone());
            }
            Line::Keep(_) => kept_lines.push(l.clone()),
        }
    }
    for n in p.ports.iter().chain(p.device_nodes.iter()).map(String::as_str).chain([substrate]) {
        if let Some(&i) = id.get(n) {
            keep[i] = true;
        }
    }
    let quick = |k: usize, adj: &Vec<BTreeMap<usize, f64>>, cap: &Vec<f64>| -> bool {
        let g: f64 = adj[k].values().sum();
        !adj[k].is_empty() && adj[k].len() <= how.max_degree && cap[k] <= how.tau_max_s * g
    };
    let mut heap: BinaryHeap<Reverse<(usize, usize)>> = (0..adj.len()).filter(|&k| !keep[k] && !adj[k].is_empty()).map(|k| Reverse((adj[k].len(), k))).collect();
    let mut gone = vec![false; adj.len()];
    while let Some(Reverse((d, k))) = heap.pop() {
        if gone[k] || d != adj[k].len() {
            continue;
        }
        if !quick(k, &adj, &cap) {
            continue;
        }
        let nb: Vec<(usize, f64)> = std::mem::take(&mut adj[k]).into_iter().collect();
        let g: f64 = nb.iter().map(|(_, g)| g).sum();
        gone[k] = true;
        for &(j, gj) in &nb {
            adj[j].remove(&k);
            cap[j] += cap[k] * gj / g;
        }
        cap[k] = 0.0;
        for (x, &(i, gi)) in nb.iter().enumerate() {
            for &(j, gj) in &nb[x + 1..] {
                let gij = gi * gj / g;
                *adj[i].entry(j).or_insert(0.0) += gij;
                *adj[j].entry(i).or_insert(0.0) += gij;
            }
        }
        for &(j, _) in &nb {
            if !keep[j] {
                heap.push(Reverse((adj[j].len(), j)));
            }
        }
    }
    let mut body = kept_lines;
    for (i, a) in adj.iter().enumerate() {
        for (&j, &g) in a.range(i + 1..) {
            body.push(Line::R(names[i].clone(), names[j].clone(), 1.0 / g));
        }
    }
    for (i, &c) in cap.iter().enumerate() {
        if c > 0.0 && !gone[i] {
            body.push(Line::C(names[i].clone(), substrate.to_string(), c));
        }
    }
    let before = cap_to(&p, substrate);
    let out = Parsed { body, ..p };
    let text = write(&out);
    count(&parse(&text, top)?, &mut stats, false);
    stats.ground_c_before_f = before;
    stats.ground_c_after_f = cap_to(&out, substrate);
    Ok((text, stats))
}

/// A device line's name, nodes and the rest (model and parameters).
fn device_words(l: &str) -> Option<(&str, Vec<&str>, Vec<&str>)> {
    let t: Vec<&str> = l.split_whitespace().collect();
    let n = t[1..].iter().take_while(|w| !w.contains('=')).count();
    if n < 2 {
        return None;
    }
    // the last positional word is the model
    Some((t[0], t[1..n].to_vec(), t[n..].to_vec()))
}

/// Move each device terminal that carries no DC current off the wiring
/// that only it uses, onto a node its device's current flows through, so
/// that such wiring can be reduced away: every terminal of a device with
/// all its terminals on one net (a dummy) and a poly resistor's substrate
/// terminal go to the net's own node; with `tie_bodies`, a MOSFET's body
/// goes to its own source or drain on the body's net (else to the net's
/// node). The wiring stays in the netlist; only the device's terminal
/// moves, so no other device's node changes.
///
/// Bodies are a modelling choice, not a free step: Magic puts each body on
/// the guard ring's tap wiring beside its device (on lab1_ota's first
/// layout a pfet's body sat 440 ohm of wiring from its source), where the
/// rails' drops move it; on that layout tying the bodies turned the
/// common-mode loop from positive to negative feedback at DC. A table
/// that ties them holds the reduced netlist's figures against the full
/// one's (crates/flow/tests/rc_extraction.rs). Returns how many terminals
/// moved.
fn tie_quiet_terminals(p: &mut Parsed, tie_bodies: bool) -> usize {
    let mut moved = 0;
    for l in p.body.iter_mut() {
        let Line::Keep(s) = l else { continue };
        if !s.starts_with(['X', 'x']) {
            continue;
        }
        let Some((name, nodes, rest)) = device_words(s) else { continue };
        let model = rest[0].to_ascii_lowercase();
        let nets: Vec<&str> = nodes.iter().map(|n| net_of(n)).collect();
        let one_net = nets.iter().all(|n| *n == nets[0]);
        let new: Vec<String> = nodes
            .iter()
            .enumerate()
            .map(|(k, n)| {
                if one_net {
                    nets[0].to_string()
                } else if model.contains("res_") && nodes.len() == 3 && k == 2 {
                    nets[2].to_string()
                } else if tie_bodies && model.contains("fet") && nodes.len() == 4 && k == 3 {
                    [0, 2].iter().find(|&&j| nets[j] == nets[3]).map(|&j| nodes[j].to_string()).unwrap_or_else(|| nets[3].to_string())
                } else {
                    n.to_string()
                }
            })
            .collect();
        let m = nodes.iter().zip(&new).filter(|(a, b)| **a != b.as_str()).count();
        if m > 0 {
            moved += m;
            *s = format!("{name} {} {}", new.join(" "), rest.join(" "));
        }
    }
    p.device_nodes = p
        .body
        .iter()
        .filter_map(|l| match l {
            Line::Keep(s) if s.starts_with(['X', 'x']) => device_words(s).map(|(_, n, _)| n.iter().map(|x| x.to_string()).collect::<Vec<_>>()),
            _ => None,
        })
        .flatten()
        .collect();
    moved
}

fn cap_to(p: &Parsed, substrate: &str) -> f64 {
    p.body
        .iter()
        .map(|l| match l {
            Line::C(a, b, v) if (a == substrate) != (b == substrate) => *v,
            _ => 0.0,
        })
        .sum()
}

/// Each net's capacitance in a netlist of `top`, F: to the substrate and
/// to other nets, by net (`net_of` of each node); for holding an R+C
/// netlist against the C-only one.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct NetCap {
    pub ground_f: f64,
    pub coupling_f: f64,
}

pub fn net_caps(spice: &str, top: &str, substrate: &str) -> Result<BTreeMap<String, NetCap>> {
    let p = parse(spice, top)?;
    let mut m: BTreeMap<String, NetCap> = BTreeMap::new();
    for l in &p.body {
        if let Line::C(a, b, v) = l {
            let (na, nb) = (net_of(a), net_of(b));
            if na == nb {
                continue;
            }
            if na == substrate || nb == substrate {
                let n = if na == substrate { nb } else { na };
                m.entry(n.to_string()).or_default().ground_f += v;
            } else {
                m.entry(na.to_string()).or_default().coupling_f += v;
                m.entry(nb.to_string()).or_default().coupling_f += v;
            }
        }
    }
    Ok(m)
}

#[cfg(test)]
mod tests {
    use super::*;

    // a net `a` split into a.t0 - a.n0 - a - a.t1 by extresist; its .ext
    // ground capacitance is 10 fF, its coupling to b 4 fF, and Magic has
    // written 4 fF more to ground over a's nodes (the double count)
    const EXT: &str = "scale 1000 1 500000\nsubstrate \"vss\" 0 0 0 0 m3\nnode \"a\" 100 10000 0 0 m1\nnode \"b\" 100 2000 0 0 m1\ncap \"a\" \"b\" 4000\n";
    const SPICE: &str = "* x\n.subckt top a b vss\nX0 a.t0 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\nX1 a.t1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\nC0 a b 4f\nC1 a vss 11f\nC2 a.t0 vss 1f\nC3 a.n0 vss 2f\nC4 b vss 2f\nR0 a.t0 a.n0 10\nR1 a.n0 a 10\nR2 a a.t1 20\n.ends\n";

    fn caps(text: &str) -> BTreeMap<String, f64> {
        let p = parse(text, "top").unwrap();
        let mut m = BTreeMap::new();
        for l in &p.body {
            if let Line::C(a, b, v) = l {
                if b == "vss" {
                    *m.entry(a.clone()).or_insert(0.0) += v;
                }
            }
        }
        m
    }

    #[test]
    fn net_names_of_resistor_nodes() {
        assert_eq!(net_of("outp.n12"), "outp");
        assert_eq!(net_of("outp.t0"), "outp");
        assert_eq!(net_of("outp"), "outp");
        assert_eq!(net_of("a_4821_18621#"), "a_4821_18621");
        assert_eq!(net_of("x.y"), "x.y");
        assert_eq!(net_of("x.n"), "x.n");
    }

    #[test]
    fn ground_capacitance_is_counted_once_in_magics_shares() {
        let (t, s) = ground_once(SPICE, EXT, "top").unwrap();
        let c = caps(&t);
        // a: 10 fF spread over a.t0 (1), a.n0 (2), a (11 - 10 = 1): 2.5, 5, 2.5
        assert!((c["a.t0"] - 2.5e-15).abs() < 1e-21, "{c:?}");
        assert!((c["a.n0"] - 5e-15).abs() < 1e-21, "{c:?}");
        assert!((c["a"] - 2.5e-15).abs() < 1e-21, "{c:?}");
        assert!((c["b"] - 2e-15).abs() < 1e-21, "{c:?}");
        assert!((s.ground_c_before_f - 16e-15).abs() < 1e-21);
        assert!((s.ground_c_after_f - 12e-15).abs() < 1e-21);
        // the coupling capacitor and the devices stay as written
        assert!(t.contains("C0 a b 4.000000e-15") || t.contains(" a b 4.000000e-15"), "{t}");
        assert!(t.contains("X1 a.t1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1"));
        // per net, against a C-only view of the same cell (a 10 + 4, b 2 + 4)
        let n = net_caps(&t, "top", "vss").unwrap();
        assert!((n["a"].ground_f - 10e-15).abs() < 1e-21 && (n["a"].coupling_f - 4e-15).abs() < 1e-21, "{n:?}");
        let raw = net_caps(SPICE, "top", "vss").unwrap();
        assert!((raw["a"].ground_f - 14e-15).abs() < 1e-21, "the double count is what the test sees: {raw:?}");
    }

    #[test]
    fn a_coupling_magic_left_out_is_put_back_on_the_nets_node() {
        // an unnamed net u (nodes u.t0, u.t1 only) coupled to b by 3 fF in
        // the .ext, a coupling ext2spice does not write
        let ext = format!("{EXT}node \"u#\" 10 1000 0 0 p\ncap \"u#\" \"b\" 3000\n");
        let sp = SPICE.replace("R2 a a.t1 20", "R2 a a.t1 20\nR3 u.t0 u.t1 5\nX2 u.t0 u.t1 vss sky130_fd_pr__res_high_po_0p35 l=1\nC5 u.t0 vss 0.2f\nC6 u.t1 vss 0.6f");
        let (t, _) = ground_once(&sp, &ext, "top").unwrap();
        let n = net_caps(&t, "top", "vss").unwrap();
        assert!((n["u"].coupling_f - 3e-15).abs() < 1e-21 && (n["u"].ground_f - 1e-15).abs() < 1e-21, "{n:?}");
        // on the node of the larger share
        assert!(t.contains(" u.t1 b 3.000000e-15") || t.contains(" b u.t1 3.000000e-15"), "{t}");
        // a coupling written that the .ext does not have is an error
        let e = ground_once(&sp.replace("C0 a b 4f", "C0 a b 4f\nC7 a u.t0 1f"), &ext, "top").unwrap_err();
        assert!(e.to_string().contains("does not couple"), "{e}");
        // as is one written larger than the .ext's
        assert!(ground_once(&sp.replace("C0 a b 4f", "C0 a b 5f"), &ext, "top").is_err());
    }

    #[test]
    fn a_net_missing_from_the_ext_or_a_garbled_ext_is_an_error() {
        let e = ground_once(SPICE, &EXT.replace("node \"b\"", "node \"c\""), "top").unwrap_err();
        assert!(e.to_string().contains("net b"), "{e}");
        assert!(ground_once(SPICE, &EXT.replace("scale 1000 1 500000\n", ""), "top").is_err());
        assert!(ground_once(SPICE, &EXT.replace("substrate", "node"), "top").is_err());
        assert!(ground_once(SPICE, &format!("{EXT}equiv \"a\" \"q\"\n"), "top").is_err());
        // a netlist cut before .ends, an unknown line, a bad number
        assert!(ground_once(&SPICE.replace(".ends\n", ""), EXT, "top").is_err());
        assert!(ground_once(&SPICE.replace("R2 a a.t1 20", "L2 a a.t1 20"), EXT, "top").is_err());
        assert!(ground_once(&SPICE.replace("R2 a a.t1 20", "R2 a a.t1 2x0"), EXT, "top").is_err());
        assert!(ground_once(&SPICE.replace("R2 a a.t1 20", "R2 a a.t1 0"), EXT, "top").is_err());
    }

    #[test]
    fn quiet_terminals_move_onto_their_net_and_bodies_only_when_asked() {
        // M0's body on vss.t2 (wired to its source vss.t1 and on to vss),
        // a dummy with every terminal on vss, a dummy whose body shares
        // M0's, a resistor's substrate terminal vss.t5
        let sp = "* q\n.subckt top d g vss\nX0 d g vss.t1 vss.t2 sky130_fd_pr__nfet_01v8 w=1 l=1\nX1 vss.t3 vss.t4 vss.t3 vss.t6 sky130_fd_pr__nfet_01v8 w=1 l=1\nX3 vss.t7 vss.t7 vss.t7 vss.t2 sky130_fd_pr__nfet_01v8 w=1 l=1\nX2 d g vss.t5 sky130_fd_pr__res_high_po_0p35 l=1\nC0 d g 1f\nR0 vss.t1 vss 1\nR1 vss.t2 vss.t1 3\nR2 vss.t3 vss 2\nR3 vss.t4 vss.t3 2\nR4 vss.t5 vss 7\nR5 vss.t6 vss.t3 1\nR6 vss.t7 vss.t1 1\nC1 vss.t2 vss 1f\n.ends\n";
        let (r, s) = reduce(sp, "top", "vss", Reduction::default()).unwrap();
        // a body stays where Magic put it
        assert!(r.contains("X0 d g vss.t1 vss.t2 sky130_fd_pr__nfet_01v8"), "{r}");
        // dummies and the resistor's substrate terminal move to vss
        assert!(r.contains("X1 vss vss vss vss sky130_fd_pr__nfet_01v8"), "{r}");
        assert!(r.contains("X3 vss vss vss vss sky130_fd_pr__nfet_01v8"), "{r}");
        assert!(r.contains("X2 d g vss sky130_fd_pr__res_high_po_0p35"), "{r}");
        assert_eq!(s.quiet_terminals_tied, 9, "{r}");
        // what is left: vss.t1 and vss.t2 on their wiring to vss (the
        // dummies' wiring, now no device's, reduced away)
        assert_eq!(s.resistors_after, 2, "{r}");
        // asked to, the body moves onto its source; its wiring goes too
        let (r2, s2) = reduce(sp, "top", "vss", Reduction { tie_bodies: true, ..Reduction::default() }).unwrap();
        assert!(r2.contains("X0 d g vss.t1 vss.t1 sky130_fd_pr__nfet_01v8"), "{r2}");
        assert_eq!((s2.quiet_terminals_tied, s2.resistors_after), (10, 1), "{r2}");
        assert!((s2.ground_c_after_f - s2.ground_c_before_f).abs() < 1e-24);
    }

    #[test]
    fn reduction_is_exact_at_dc_and_keeps_the_capacitance() {
        let (t, _) = ground_once(SPICE, EXT, "top").unwrap();
        let (r, s) = reduce(&t, "top", "vss", Reduction::default()).unwrap();
        // a.n0 is touched by no device, port or coupling: it goes, its two
        // 10 ohm resistors become one of 20 ohm; a (a coupling node) stays
        assert!(!r.contains("a.n0"), "{r}");
        assert!(r.contains(" a.t0 a 2.000000e1") || r.contains(" a a.t0 2.000000e1"), "{r}");
        assert_eq!((s.resistors_before, s.resistors_after), (3, 2));
        assert_eq!((s.nodes_before, s.nodes_after), (4, 3));
        assert!((s.ground_c_before_f - s.ground_c_after_f).abs() < 1e-24);
        // a.n0's 5 fF went half to each neighbour (equal conductances)
        let c = caps(&r);
        assert!((c["a.t0"] - 5e-15).abs() < 1e-21 && (c["a"] - 5e-15).abs() < 1e-21, "{c:?}");
        // a slow node stays
        let (r2, s2) = reduce(&t, "top", "vss", Reduction { max_degree: 8, tau_max_s: 1e-16, tie_bodies: false }).unwrap();
        assert!(r2.contains("a.n0") && s2.resistors_after == 3, "{r2}");
        // a node of degree 3 over the limit of 2 stays
        let star = "* s\n.subckt top p q r vss\nC9 p q 1f\nC8 q r 1f\nR0 p m 1\nR1 q m 2\nR2 r m 3\n.ends\n";
        let (r3, _) = reduce(star, "top", "vss", Reduction { max_degree: 2, tau_max_s: 1e-12, tie_bodies: false }).unwrap();
        assert!(r3.contains(" m "), "{r3}");
        // and goes at 3: the mesh of p, q, r with g_ij = g_i g_j / G
        let (r4, s4) = reduce(star, "top", "vss", Reduction { max_degree: 3, tau_max_s: 1e-12, tie_bodies: false }).unwrap();
        assert!(!r4.contains(" m ") && s4.resistors_after == 3, "{r4}");
        let g = 1.0 + 0.5 + 1.0 / 3.0;
        let rpq = 1.0 / (1.0 * 0.5 / g);
        assert!(r4.contains(&format!("p q {rpq:.6e}")), "{r4}");
    }
}
