//! The mismatch Monte Carlo with draws keyed to the devices.
//!
//! The kit's `_mm` sections draw every device's local mismatch with
//! `AGAUSS(0,1.0,1)` inside the device's subcircuit (the nfet's and pfet's
//! threshold, the MIM capacitor's area, the poly resistor's head and body):
//! ngspice evaluates them instance by instance in netlist order at every
//! `reset`, so which number lands on which device depends on every device
//! before it. An inert device added anywhere shifts every draw after it,
//! and a student could add dummies until a graded sigma passed.
//!
//! Here each draw belongs to its device: the `k`-th random call of the
//! instance named `name` (its name in the flat netlist the benches run) in
//! draw `d` under grading seed `s` is the standard normal
//! `keyed_normal(s, d, name, k)`, the same whatever else the netlist holds.
//! The kit's subcircuits are copied into the Monte Carlo's library with
//! each `AGAUSS(nom, avar, sig)` replaced by `nom + avar/sig * keyed_zK`,
//! `keyed_zK` a parameter of the subcircuit (a subcircuit that calls
//! another passes it on); every other term of the kit's expression (the
//! sigma constant, `mismatch_factor`, `MC_MM_SWITCH`, the geometry factors,
//! `1/sqrt(l*w*mult)`) is the kit's, so each device's spread is the kit's.
//! The DUT's instances take `keyed_zK={keyed_g<i>_K}`, global parameters
//! that the bench's loop sets per draw (`alterparam`, then `reset`) from
//! vectors the runner writes into the deck (`compose`).

use anyhow::{bail, Result};
use netlist::lex::{self, Tok};
use rand_chacha::rand_core::{RngCore, SeedableRng};
use rand_chacha::ChaCha20Rng;
use std::collections::{BTreeMap, HashMap, HashSet};
use std::fmt::Write as _;

/// The subcircuit parameter that carries the `k`-th random number (1-based).
pub fn slot_param(k: usize) -> String {
    format!("keyed_z{k}")
}

/// FNV-1a of an instance name: the ChaCha stream its draws come from.
fn name_stream(name: &str) -> u64 {
    let mut h: u64 = 0xcbf29ce484222325;
    for b in name.to_ascii_lowercase().bytes() {
        h ^= b as u64;
        h = h.wrapping_mul(0x100000001b3);
    }
    h
}

/// Random calls one instance may hold (words of the stream per draw: 4
/// per call).
const MAX_SLOTS: usize = 64;

/// The standard normal number of random call `slot` (1-based) of instance
/// `name` in draw `draw` under grading seed `seed`: ChaCha20 keyed by the
/// seed, on the instance's own stream, at a position fixed by draw and
/// call, through Box-Muller. Nothing else in the netlist enters it.
pub fn keyed_normal(seed: u32, draw: u32, name: &str, slot: usize) -> f64 {
    let mut rng = ChaCha20Rng::seed_from_u64(seed as u64);
    rng.set_stream(name_stream(name));
    rng.set_word_pos(((draw as u128) * MAX_SLOTS as u128 + slot as u128) * 4);
    // u1 in (0, 1], u2 in [0, 1): 53 bits each
    let u1 = ((rng.next_u64() >> 11) + 1) as f64 / (1u64 << 53) as f64;
    let u2 = (rng.next_u64() >> 11) as f64 / (1u64 << 53) as f64;
    (-2.0 * u1.ln()).sqrt() * (2.0 * std::f64::consts::PI * u2).cos()
}

/// A draw as the deck writes it: six significant digits, which is what
/// ngspice's `$&` substitution carries into `alterparam` (so the deck's
/// number is the one applied).
pub fn deck_number(z: f64) -> String {
    format!("{z:.5e}")
}

/// The kit's subcircuits with their random calls made parameters: the
/// rewritten text and, per subcircuit (lower case), how many numbers an
/// instance of it takes.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct KeyedKit {
    pub text: String,
    pub slots: BTreeMap<String, usize>,
}

/// One random call found in a statement: its byte range in the physical
/// line and its replacement's parts.
struct Call {
    line: usize,
    start: usize,
    end: usize,
    /// nom, avar, sig
    args: [String; 3],
}

fn is_ident_byte(c: u8) -> bool {
    c.is_ascii_alphanumeric() || c == b'_'
}

/// The calls of `func(` in `code` (case-insensitive, as a whole word) with
/// the byte range of the call and its top-level arguments.
fn calls_of(code: &str, func: &str) -> Vec<(usize, usize, Vec<String>)> {
    let lower = code.to_ascii_lowercase();
    let b = lower.as_bytes();
    let mut out = Vec::new();
    let mut from = 0;
    while let Some(i) = lower[from..].find(func).map(|i| i + from) {
        from = i + func.len();
        if i > 0 && is_ident_byte(b[i - 1]) {
            continue;
        }
        let mut j = i + func.len();
        while j < b.len() && b[j] == b' ' {
            j += 1;
        }
        if j >= b.len() || b[j] != b'(' {
            continue;
        }
        let (mut depth, mut k, mut arg_start) = (0i32, j, j + 1);
        let mut args = Vec::new();
        while k < b.len() {
            match b[k] {
                b'(' => depth += 1,
                b')' => {
                    depth -= 1;
                    if depth == 0 {
                        args.push(code[arg_start..k].trim().to_string());
                        break;
                    }
                }
                b',' if depth == 1 => {
                    args.push(code[arg_start..k].trim().to_string());
                    arg_start = k + 1;
                }
                _ => {}
            }
            k += 1;
        }
        if k >= b.len() {
            // unbalanced: left for the caller's check to refuse
            out.push((i, b.len(), Vec::new()));
            break;
        }
        out.push((i, k + 1, args));
        from = k + 1;
    }
    out
}

/// Functions that draw a random number in ngspice's expressions.
const RANDOM_FNS: &[&str] = &["gauss", "agauss", "unif", "aunif", "limit", "rand", "rnd", "ngauss"];

/// A subcircuit as the rewrite sees it.
struct Sub {
    name: String,
    /// physical line of its `.subckt` statement's last line
    header_last: usize,
    own: Vec<Call>,
    /// (statement's last physical line, callee) of each X line
    calls: Vec<(usize, String)>,
}

/// Rewrite a library's subcircuit text (the cut's carried subcircuits):
/// every `AGAUSS(nom, avar, sig)` inside a subcircuit becomes
/// `(nom+(avar)/(sig)*keyed_zK)` (`keyed_zK` alone for the kit's
/// `AGAUSS(0,1.0,1)`), `keyed_zK` a parameter of the subcircuit with
/// default 0; a subcircuit calling one that takes numbers takes them too,
/// after its own, and passes them on. Any other random function in a
/// subcircuit, or a nested subcircuit with one, is an error (its
/// distribution would have to be rebuilt here).
pub fn key_subckts(text: &str) -> Result<KeyedKit> {
    let lines = lex::lines(text);
    let stmts = lex::statements(&lines);
    let mut subs: Vec<Sub> = Vec::new();
    let mut depth = 0usize;
    for st in &stmts {
        let kw = st.keyword();
        if kw == ".subckt" {
            depth += 1;
            if depth == 1 {
                let name = st.rest().split_whitespace().next().unwrap_or("").to_ascii_lowercase();
                subs.push(Sub { name, header_last: st.last, own: Vec::new(), calls: Vec::new() });
            }
            continue;
        }
        if kw.starts_with(".ends") {
            depth = depth.saturating_sub(1);
            continue;
        }
        // the statement's code: its physical lines, comment lines and
        // inline comments left out
        for n in st.first..=st.last {
            let raw = lines[n];
            if raw.trim_start().starts_with('*') {
                continue;
            }
            let code = lex::strip_inline_comment(raw);
            for f in RANDOM_FNS {
                let found = calls_of(code, f);
                if found.is_empty() {
                    continue;
                }
                let Some(sub) = subs.last_mut().filter(|_| depth >= 1) else {
                    // a global parameter's draw (the _mm sections weigh
                    // every one by MC_PR_SWITCH = 0): not a device's
                    continue;
                };
                if *f != "agauss" || depth > 1 {
                    bail!("subcircuit {}: `{}` at line {} draws a random number the keyed Monte Carlo does not know how to key (it keys AGAUSS directly inside a subcircuit)", sub.name, lex::shown(raw.trim(), 100), n + 1);
                }
                for (start, end, args) in found {
                    let Ok(args) = <[String; 3]>::try_from(args) else {
                        bail!("subcircuit {}: `{}` at line {}: AGAUSS takes three arguments", sub.name, lex::shown(raw.trim(), 100), n + 1);
                    };
                    sub.own.push(Call { line: n, start, end, args });
                }
            }
        }
        if depth == 1 && kw.starts_with('x') {
            let toks = lex::tokens(&st.text);
            let callee = toks
                .iter()
                .take_while(|t| matches!(t, Tok::Word(_)))
                .filter_map(|t| match t {
                    Tok::Word(w) => Some(w.to_ascii_lowercase()),
                    _ => None,
                })
                .last();
            if let (Some(c), Some(sub)) = (callee, subs.last_mut()) {
                sub.calls.push((st.last, c));
            }
        }
    }
    // numbers per subcircuit: its own, then each call's callee's
    let by_name: HashMap<&str, usize> = subs.iter().enumerate().map(|(i, s)| (s.name.as_str(), i)).collect();
    fn total(i: usize, subs: &[Sub], by_name: &HashMap<&str, usize>, memo: &mut HashMap<usize, usize>, open: &mut HashSet<usize>) -> Result<usize> {
        if let Some(n) = memo.get(&i) {
            return Ok(*n);
        }
        if !open.insert(i) {
            bail!("subcircuit {} calls itself", subs[i].name);
        }
        let mut n = subs[i].own.len();
        for (_, c) in &subs[i].calls {
            if let Some(&j) = by_name.get(c.as_str()) {
                n += total(j, subs, by_name, memo, open)?;
            }
        }
        open.remove(&i);
        memo.insert(i, n);
        Ok(n)
    }
    let mut memo = HashMap::new();
    let mut slots = BTreeMap::new();
    for i in 0..subs.len() {
        let n = total(i, &subs, &by_name, &mut memo, &mut HashSet::new())?;
        if n > MAX_SLOTS {
            bail!("subcircuit {} holds {n} random calls, over the {MAX_SLOTS} a keyed instance may take", subs[i].name);
        }
        slots.insert(subs[i].name.clone(), n);
    }
    // replacements per physical line (right to left), lines to add after
    let mut repl: HashMap<usize, Vec<(usize, usize, String)>> = HashMap::new();
    let mut after: HashMap<usize, String> = HashMap::new();
    for s in &subs {
        let n = slots[&s.name];
        if n == 0 {
            continue;
        }
        let params: Vec<String> = (1..=n).map(|k| format!("{}=0", slot_param(k))).collect();
        after.insert(s.header_last, format!("+ {}", params.join(" ")));
        for (k, c) in s.own.iter().enumerate() {
            let z = slot_param(k + 1);
            let plain = lex_num(&c.args[0]) == Some(0.0) && lex_num(&c.args[1]) == Some(1.0) && lex_num(&c.args[2]) == Some(1.0);
            let r = if plain { z } else { format!("(({})+({})/({})*{z})", c.args[0], c.args[1], c.args[2]) };
            repl.entry(c.line).or_default().push((c.start, c.end, r));
        }
        let mut next = s.own.len() + 1;
        for (last, callee) in &s.calls {
            let m = by_name.get(callee.as_str()).map(|&j| slots[&subs[j].name]).unwrap_or(0);
            if m == 0 {
                continue;
            }
            let pass: Vec<String> = (1..=m).map(|k| format!("{}={{{}}}", slot_param(k), slot_param(next + k - 1))).collect();
            next += m;
            let line = after.entry(*last).or_default();
            if !line.is_empty() {
                line.push('\n');
            }
            line.push_str(&format!("+ {}", pass.join(" ")));
        }
    }
    let mut out = String::with_capacity(text.len() + 1024);
    for (n, l) in lines.iter().enumerate() {
        match repl.get_mut(&n) {
            Some(r) => {
                r.sort_by_key(|x| std::cmp::Reverse(x.0));
                let mut s = l.to_string();
                for (a, b, t) in r.iter() {
                    s.replace_range(*a..*b, t);
                }
                out.push_str(&s);
            }
            None => out.push_str(l),
        }
        out.push('\n');
        if let Some(a) = after.get(&n) {
            out.push_str(a);
            out.push('\n');
        }
    }
    // `lines` adds an empty last line for a text ending in a line break
    if !text.ends_with('\n') || out.ends_with("\n\n") {
        out.pop();
    }
    Ok(KeyedKit { text: out, slots })
}

fn lex_num(s: &str) -> Option<f64> {
    crate::parse::number(s.trim())
}

/// One keyed instance of the DUT: its index in the deck's names, its name
/// (lower case) and how many numbers it takes.
#[derive(Debug, Clone, PartialEq)]
pub struct KeyedInst {
    pub index: usize,
    pub name: String,
    pub slots: usize,
}

/// The DUT made ready for the keyed Monte Carlo.
#[derive(Debug, Clone, PartialEq)]
pub struct KeyedDut {
    /// the DUT's text with every keyed instance's numbers passed as global
    /// parameters, declared above its subcircuit
    pub text: String,
    pub insts: Vec<KeyedInst>,
}

fn global_param(i: usize, k: usize) -> String {
    format!("keyed_g{i}_{k}")
}

fn draw_vector(i: usize, k: usize) -> String {
    format!("keyed_v{i}_{k}")
}

/// Pass every kit instance of `.subckt <subckt>` in `text` that takes
/// numbers (`slots`, from `key_subckts`) its own global parameters. A kit
/// device that takes numbers anywhere else (inside another subcircuit of
/// the file: a netlist not flat) is an error, as are two instances of one
/// name: a draw is keyed by the instance's name in one flat subcircuit.
pub fn keyed_dut(text: &str, subckt: &str, slots: &BTreeMap<String, usize>) -> Result<KeyedDut> {
    let lines = lex::lines(text);
    let stmts = lex::statements(&lines);
    let want = subckt.to_ascii_lowercase();
    let mut depth = 0usize;
    let mut inside = false;
    let mut current = String::new();
    let mut insts: Vec<KeyedInst> = Vec::new();
    let mut seen: HashSet<String> = HashSet::new();
    let mut after: HashMap<usize, String> = HashMap::new();
    for st in &stmts {
        let kw = st.keyword();
        if kw == ".subckt" {
            depth += 1;
            current = st.rest().split_whitespace().next().unwrap_or("").to_ascii_lowercase();
            if depth == 1 {
                inside = current == want;
            }
            continue;
        }
        if kw.starts_with(".ends") {
            depth = depth.saturating_sub(1);
            if depth == 0 {
                inside = false;
            }
            continue;
        }
        if !kw.starts_with('x') {
            continue;
        }
        let toks = lex::tokens(&st.text);
        let callee = toks
            .iter()
            .take_while(|t| matches!(t, Tok::Word(_)))
            .filter_map(|t| match t {
                Tok::Word(w) => Some(w.to_ascii_lowercase()),
                _ => None,
            })
            .last()
            .unwrap_or_default();
        let n = slots.get(&callee).copied().unwrap_or(0);
        if n == 0 {
            continue;
        }
        if !(inside && depth == 1) {
            bail!(
                "{kw} ({callee}) stands inside .subckt {current}: the keyed Monte Carlo draws each kit device by its name in one flat subcircuit ({want}); grade the netlist through the checker, which admits it flat"
            );
        }
        if !seen.insert(kw.clone()) {
            bail!("two kit devices are named {kw} in .subckt {want}: each device's draws are keyed by its name");
        }
        let i = insts.len();
        let pass: Vec<String> = (1..=n).map(|k| format!("{}={{{}}}", slot_param(k), global_param(i, k))).collect();
        after.insert(st.last, format!("+ {}", pass.join(" ")));
        insts.push(KeyedInst { index: i, name: kw.clone(), slots: n });
    }
    let mut out = String::from("* the keyed Monte Carlo's numbers, set per draw by the bench (crates/sim/src/mismatch.rs)\n");
    for d in &insts {
        for k in 1..=d.slots {
            let _ = writeln!(out, ".param {}=0", global_param(d.index, k));
        }
    }
    for (n, l) in lines.iter().enumerate() {
        out.push_str(l);
        out.push('\n');
        if let Some(a) = after.get(&n) {
            out.push_str(a);
            out.push('\n');
        }
    }
    Ok(KeyedDut { text: out, insts })
}

impl KeyedDut {
    /// `{{MC_DRAWS}}`: before the bench's loop, every instance's numbers
    /// for draws 0..runs as vectors (`compose`), and a fixed seed for the
    /// random calls the library keeps outside the devices (the global
    /// process parameters, weighed by MC_PR_SWITCH = 0 in the _mm sections).
    pub fn draws_block(&self, seed: u32, runs: u32) -> String {
        let mut o = String::from("setseed 1\n");
        for d in &self.insts {
            for k in 1..=d.slots {
                let _ = write!(o, "compose {} values", draw_vector(d.index, k));
                for r in 0..runs {
                    let _ = write!(o, " ({})", deck_number(keyed_normal(seed, r, &d.name, k)));
                }
                o.push('\n');
            }
        }
        o
    }

    /// `{{MC_DRAW_PARAMS}}`: draw `r`'s numbers as `.param` lines, for a
    /// bench that runs one draw per process (after the DUT's include, they
    /// override its zeros: ngspice takes a parameter's last definition).
    /// The numbers are `draws_block`'s at the same place.
    pub fn draw_params(&self, seed: u32, r: u32) -> String {
        let mut o = String::new();
        for d in &self.insts {
            for k in 1..=d.slots {
                let _ = writeln!(o, ".param {}={}", global_param(d.index, k), deck_number(keyed_normal(seed, r, &d.name, k)));
            }
        }
        o
    }

    /// `{{MC_DRAW}}`: at the start of draw `k` of the bench's loop, every
    /// number set (`alterparam`) and the circuit set up again (`reset`).
    pub fn draw_step(&self) -> String {
        let mut o = String::new();
        for d in &self.insts {
            for k in 1..=d.slots {
                let _ = writeln!(o, "let keyed_t = {}[k]", draw_vector(d.index, k));
                let _ = writeln!(o, "alterparam {}=$&keyed_t", global_param(d.index, k));
            }
        }
        o.push_str("reset");
        o
    }
}

/// ngspice's complaint about a keyed line (a vector it could not index, a
/// parameter it could not set): the draws did not all reach the devices,
/// so no statistic of that run stands.
pub fn keyed_errors(log: &str) -> Vec<String> {
    log.lines()
        .map(str::trim)
        .filter(|l| {
            let lower = l.to_ascii_lowercase();
            lower.contains("error") && (lower.contains("keyed_") || lower.contains("alterparam") || lower.contains("compose"))
        })
        .take(3)
        .map(|l| lex::shown(l, 160))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_draw_is_its_device_s_alone() {
        let a = keyed_normal(42, 3, "xm1", 1);
        assert_eq!(a, keyed_normal(42, 3, "XM1", 1), "names are case-insensitive, as ngspice's");
        for other in [keyed_normal(43, 3, "xm1", 1), keyed_normal(42, 4, "xm1", 1), keyed_normal(42, 3, "xm2", 1), keyed_normal(42, 3, "xm1", 2)] {
            assert_ne!(a, other);
        }
    }

    /// Standard normal: mean, variance, the share within one sigma, and
    /// no correlation between neighbouring draws or devices, over 20,000.
    #[test]
    fn draws_are_standard_normal() {
        let n = 20_000u32;
        let xs: Vec<f64> = (0..n).map(|d| keyed_normal(7, d, "xm1", 1)).collect();
        let ys: Vec<f64> = (0..n).map(|d| keyed_normal(7, d, "xm2", 1)).collect();
        let mean = xs.iter().sum::<f64>() / n as f64;
        let var = xs.iter().map(|x| (x - mean).powi(2)).sum::<f64>() / (n - 1) as f64;
        let inside = xs.iter().filter(|x| x.abs() < 1.0).count() as f64 / n as f64;
        let cxy = xs.iter().zip(&ys).map(|(x, y)| x * y).sum::<f64>() / n as f64;
        let lag = xs.windows(2).map(|w| w[0] * w[1]).sum::<f64>() / n as f64;
        // 4 standard errors each
        assert!(mean.abs() < 4.0 / (n as f64).sqrt(), "{mean}");
        assert!((var - 1.0).abs() < 4.0 * (2.0 / n as f64).sqrt(), "{var}");
        assert!((inside - 0.6827).abs() < 4.0 * (0.6827f64 * 0.3173 / n as f64).sqrt(), "{inside}");
        assert!(cxy.abs() < 4.0 / (n as f64).sqrt() && lag.abs() < 4.0 / (n as f64).sqrt(), "{cxy} {lag}");
    }

    const KIT: &str = "* ---- from models\n\
.subckt  fet d g s b  mult=1\n\
+ \n\
.param  l = 1 w = 1\n\
+ swx_vth = {sw_vth0+sw_mm*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}\n\
* + deltox = sw_mm_tox*AGAUSS(0,1.0,1)\n\
M1 d g s b nmodel l = {l} w = {w} delvto = {swx_vth}\n\
.ends fet\n\
.subckt  res r0 r1 b mult=1\n\
+ w=1 l=1\n\
rhead r0 rb rhead_model w = {w} l = 1\n\
rbody rb r1 rbody_model w = {w} l = {l}\n\
.model rhead_model r\n\
+ rsh = {345*(1+sw_h*agauss(0, 1, 1)/sqrt(w*mult))}\n\
.model rbody_model r\n\
+ rsh = {300*(1+sw_b*AGAUSS(0.5,2,3)/sqrt(w*l*mult))}\n\
.ends res\n\
.subckt res_1p41 r0 r1 sub mult=1 l=1\n\
x0 r0 r1 sub res l=l w=1.41 mult=mult\n\
.ends res_1p41\n\
.subckt plain a b\n\
r1 a b 1k\n\
.ends plain\n";

    #[test]
    fn the_kit_s_random_calls_become_parameters() {
        let k = key_subckts(KIT).unwrap();
        assert_eq!(k.slots.get("fet"), Some(&1));
        assert_eq!(k.slots.get("res"), Some(&2));
        assert_eq!(k.slots.get("res_1p41"), Some(&2));
        assert_eq!(k.slots.get("plain"), Some(&0));
        let t = &k.text;
        assert!(t.contains(".subckt  fet d g s b  mult=1\n+ \n+ keyed_z1=0\n.param"), "{t}");
        assert!(t.contains("MC_MM_SWITCH*keyed_z1/sqrt(l*w*mult)}"), "{t}");
        // a comment keeps its words
        assert!(t.contains("* + deltox = sw_mm_tox*AGAUSS(0,1.0,1)"), "{t}");
        assert!(t.contains("+ rsh = {345*(1+sw_h*keyed_z1/sqrt(w*mult))}"), "{t}");
        assert!(t.contains("+ rsh = {300*(1+sw_b*((0.5)+(2)/(3)*keyed_z2)/sqrt(w*l*mult))}"), "{t}");
        assert!(t.contains("+ w=1 l=1\n+ keyed_z1=0 keyed_z2=0\n"), "{t}");
        assert!(t.contains("x0 r0 r1 sub res l=l w=1.41 mult=mult\n+ keyed_z1={keyed_z1} keyed_z2={keyed_z2}\n"), "{t}");
        assert!(t.contains(".subckt res_1p41 r0 r1 sub mult=1 l=1\n+ keyed_z1=0 keyed_z2=0\n"), "{t}");
        assert!(!t.to_ascii_lowercase().lines().filter(|l| !l.starts_with('*')).any(|l| l.contains("agauss")), "{t}");
        assert!(t.ends_with(".ends plain\n"));
    }

    #[test]
    fn random_calls_it_cannot_key_are_refused() {
        let e = key_subckts(".subckt a x y\nr1 x y {1k*(1+gauss(0,0.1,1))}\n.ends\n").unwrap_err();
        assert!(format!("{e}").contains("does not know how to key"), "{e}");
        let e = key_subckts(".subckt a x y\n.subckt b x y\nr1 x y {1k*(1+agauss(0,0.1,1))}\n.ends\n.ends\n").unwrap_err();
        assert!(format!("{e}").contains("does not know how to key"), "{e}");
        // a global parameter's draw is not a device's
        assert_eq!(key_subckts(".param sw_x = {0+MC_PR_SWITCH*AGAUSS(0,1,1)}\n").unwrap().slots.len(), 0);
    }

    #[test]
    fn the_dut_passes_each_instance_its_own_numbers() {
        let k = key_subckts(KIT).unwrap();
        let dut = "* dut\n.subckt amp a b c\nXM1 a b c c fet W=4 L=1\nXR1 a b c res_1p41 L=2\n+ mult=1 m=1\nXP a b plain\n.ends amp\n";
        let d = keyed_dut(dut, "amp", &k.slots).unwrap();
        assert_eq!(d.insts, vec![KeyedInst { index: 0, name: "xm1".into(), slots: 1 }, KeyedInst { index: 1, name: "xr1".into(), slots: 2 }]);
        assert!(d.text.contains(".param keyed_g0_1=0\n.param keyed_g1_1=0\n.param keyed_g1_2=0\n"), "{}", d.text);
        assert!(d.text.contains("XM1 a b c c fet W=4 L=1\n+ keyed_z1={keyed_g0_1}\n"), "{}", d.text);
        assert!(d.text.contains("+ mult=1 m=1\n+ keyed_z1={keyed_g1_1} keyed_z2={keyed_g1_2}\nXP a b plain\n"), "{}", d.text);
        let b = d.draws_block(42, 3);
        let want = format!("compose keyed_v1_2 values ({}) ({}) ({})", deck_number(keyed_normal(42, 0, "xr1", 2)), deck_number(keyed_normal(42, 1, "xr1", 2)), deck_number(keyed_normal(42, 2, "xr1", 2)));
        assert!(b.contains(&want), "{b}");
        let s = d.draw_step();
        assert!(s.contains("let keyed_t = keyed_v1_2[k]\nalterparam keyed_g1_2=$&keyed_t\n") && s.ends_with("reset"), "{s}");
        // not flat, or a name twice: refused
        let nested = "* dut\n.subckt half a b\nXM1 a b a a fet W=4 L=1\n.ends\n.subckt amp a b c\nX1 a b half\n.ends amp\n";
        assert!(format!("{}", keyed_dut(nested, "amp", &k.slots).unwrap_err()).contains("one flat subcircuit"));
        let twice = "* dut\n.subckt amp a b c\nXM1 a b c c fet W=4 L=1\nxm1 a b c c fet W=4 L=1\n.ends amp\n";
        assert!(format!("{}", keyed_dut(twice, "amp", &k.slots).unwrap_err()).contains("two kit devices"));
    }

    #[test]
    fn deck_numbers_carry_six_digits() {
        assert_eq!(deck_number(1.23456789), "1.23457e0");
        assert_eq!(deck_number(-0.000123456789), "-1.23457e-4");
        assert_eq!(keyed_errors("ok\nError: Wrong format in line 'alterparam keyed_g0_1='\nError: other\n"), vec!["Error: Wrong format in line 'alterparam keyed_g0_1='".to_string()]);
    }
}
