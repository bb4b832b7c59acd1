//! The cross-checks of every committed table (`specs/*.toml`), one check at
//! one corner at a time, through `checker::checks` and `Check::agree`: with
//! every check's two sides equal everywhere all agree; one check's sides just
//! past its ratio (a too large, a too small, either sign) or its diff (+diff
//! and -diff) at one corner (or in the Monte Carlo), every other check's sides
//! still agreeing, fails that check there alone; just inside passes; opposite
//! signs fail a ratio check. The checks' own ratio and diff values, for each
//! kind of netlist (schematic and extracted). No kit needed.

use checker::{checks, MC_CORNER};
use sim::{Measured, Purpose};
use spec::{Check, Over, SpecTable};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

/// A millionth: "just" past or inside a limit.
const E: f64 = 1e-6;

fn tables() -> Vec<SpecTable> {
    let specs = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../specs");
    spec::tables_in(&specs).unwrap_or_else(|e| panic!("{e:#}"))
}

/// Where a value is kept in `Measured`: (corner, address), the corner `mc`
/// for a Monte Carlo statistic. An estimate read in the Monte Carlo is the
/// one of the Monte Carlo's corner (`Measured::get`).
type Slot = (String, String);

/// One check at one corner (or in the Monte Carlo).
#[derive(Clone, PartialEq, Eq, PartialOrd, Ord, Debug)]
struct Inst {
    check: usize,
    at: String,
}

struct Setup<'a> {
    t: &'a SpecTable,
    extracted: bool,
    mc_corner: String,
    /// every check that applies to this kind of netlist, at each of its places
    insts: Vec<Inst>,
    /// every slot a check reads, at its value with every check's sides equal
    base: BTreeMap<Slot, f64>,
}

impl<'a> Setup<'a> {
    fn new(t: &'a SpecTable, extracted: bool) -> Setup<'a> {
        let mc_corner = sim::mc_corner(t).unwrap().name.clone();
        let mut insts = Vec::new();
        for (i, c) in t.checks.iter().enumerate().filter(|(_, c)| c.applies(extracted)) {
            let at: Vec<String> = match c.over {
                Over::Corners => t.corners.iter().map(|k| k.name.clone()).collect(),
                Over::MonteCarlo => vec![MC_CORNER.to_string()],
            };
            insts.extend(at.into_iter().map(|at| Inst { check: i, at }));
        }
        let mut s = Setup { t, extracted, mc_corner, insts, base: BTreeMap::new() };
        // the slots linked by a check hold one value: a value per group, a
        // different one for each (so a check reading the wrong corner fails)
        let mut group: BTreeMap<Slot, usize> = BTreeMap::new();
        let mut n = 0;
        for i in s.insts.clone() {
            let (a, b) = s.slots(&i);
            let (ga, gb) = (group.get(&a).copied(), group.get(&b).copied());
            match (ga, gb) {
                (None, None) => {
                    group.insert(a, n);
                    group.insert(b, n);
                    n += 1;
                }
                (Some(g), None) => {
                    group.insert(b, g);
                }
                (None, Some(g)) => {
                    group.insert(a, g);
                }
                (Some(g), Some(h)) => {
                    for v in group.values_mut().filter(|v| **v == h) {
                        *v = g;
                    }
                }
            }
        }
        s.base = group.into_iter().map(|(k, g)| (k, 1.0 + 0.125 * g as f64)).collect();
        s
    }

    fn check(&self, i: &Inst) -> &'a Check {
        &self.t.checks[i.check]
    }

    fn slot(&self, at: &str, addr: &str) -> Slot {
        if at == MC_CORNER && addr.starts_with("estimate.") {
            (self.mc_corner.clone(), addr.to_string())
        } else {
            (at.to_string(), addr.to_string())
        }
    }

    fn slots(&self, i: &Inst) -> (Slot, Slot) {
        let c = self.check(i);
        (self.slot(&i.at, &c.a), self.slot(&i.at, &c.b))
    }

    fn measured(&self, vals: &BTreeMap<Slot, f64>) -> Measured {
        let mut m = Measured {
            mc_corner: self.mc_corner.clone(),
            extracted: self.extracted,
            ..Default::default()
        };
        for ((at, addr), v) in vals {
            if at == MC_CORNER {
                m.mc.insert(addr.clone(), *v);
            } else {
                m.corners.entry(at.clone()).or_default().insert(addr.clone(), *v);
            }
        }
        m
    }

    /// The values a slot may take for a check to agree with its other side
    /// at `w`: the check's arithmetic written out apart from `Check::agree`.
    fn allowed(c: &Check, w: f64) -> (f64, f64) {
        let by_ratio = c.ratio.map(|r| if w == 0.0 { (0.0, 0.0) } else { (f64::min(w / r, w * r), f64::max(w / r, w * r)) });
        let by_diff = c.diff.map(|d| (w - d, w + d));
        match (by_ratio, by_diff) {
            // within either: both hold w, so their union is one interval
            (Some(r), Some(d)) => (r.0.min(d.0), r.1.max(d.1)),
            (Some(x), None) | (None, Some(x)) => x,
            (None, None) => (w, w),
        }
    }

    /// The base values with check `x`'s two sides at (a, b), and every slot
    /// linked to them moved so that every other check still agrees where
    /// that can be done (each set within what all its checks allow). Also
    /// the checks that cannot agree whatever the free slots hold: those of a
    /// slot that only `x`'s two sides bound, and bound to no common value
    /// (two checks of one figure against each of `x`'s sides, which must then
    /// part as `x`'s sides do).
    fn with(&self, x: &Inst, a: f64, b: f64) -> (BTreeMap<Slot, f64>, BTreeSet<Inst>) {
        let mut vals = self.base.clone();
        let (sa, sb) = self.slots(x);
        assert_ne!(sa, sb, "{}: check {} compares {} with itself", self.t.block.name, self.check(x).id, self.check(x).a);
        vals.insert(sa.clone(), a);
        vals.insert(sb.clone(), b);
        let others: Vec<(Inst, Slot, Slot)> = self.insts.iter().filter(|i| *i != x).map(|i| (i.clone(), self.slots(i).0, self.slots(i).1)).collect();
        let free: Vec<Slot> = vals.keys().filter(|k| **k != sa && **k != sb).cloned().collect();
        // the checks that bound u, each with its other side
        let bounds = |u: &Slot| -> Vec<(Inst, Slot)> {
            others
                .iter()
                .filter_map(|(i, p, q)| {
                    if p == u && q != u {
                        Some((i.clone(), q.clone()))
                    } else if q == u && p != u {
                        Some((i.clone(), p.clone()))
                    } else {
                        None
                    }
                })
                .collect()
        };
        let window = |vals: &BTreeMap<Slot, f64>, u: &Slot| {
            bounds(u).iter().fold((f64::NEG_INFINITY, f64::INFINITY), |(lo, hi), (i, w)| {
                let (l, h) = Self::allowed(self.check(i), vals[w]);
                (lo.max(l), hi.min(h))
            })
        };
        for _ in 0..100 {
            let mut moved = false;
            for u in &free {
                let (lo, hi) = window(&vals, u);
                let v = vals[u];
                if lo <= hi && !(lo..=hi).contains(&v) {
                    vals.insert(u.clone(), 0.5 * (lo + hi));
                    moved = true;
                }
            }
            if !moved {
                break;
            }
        }
        let mut unavoidable = BTreeSet::new();
        for u in &free {
            let b = bounds(u);
            let (lo, hi) = window(&vals, u);
            if lo > hi && !b.is_empty() && b.iter().all(|(_, w)| *w == sa || *w == sb) {
                unavoidable.extend(b.into_iter().map(|(i, _)| i));
            }
        }
        (vals, unavoidable)
    }
}

/// The cases of one check: (what, a, b, agree), from its own ratio and diff;
/// `base` a nonzero value its sides may hold.
fn cases(c: &Check, base: f64) -> Vec<(String, f64, f64, bool)> {
    let mut v = Vec::new();
    if let Some(r) = c.ratio {
        // with a diff floor, far enough from zero that the floor does not
        // reach: |a - b| > diff on both sides of the ratio
        let b = match c.diff {
            Some(d) => base.max(4.0 * d / (1.0 - 1.0 / r + E)),
            None => base,
        };
        let inside = |q: f64| if q >= 1.0 / r && q <= r { q } else { 1.0 };
        for s in [1.0, -1.0] {
            let (b, sign) = (s * b, if s > 0.0 { "positive" } else { "negative" });
            v.push((format!("a/b just past ratio {r} ({sign})"), b * r * (1.0 + E), b, false));
            v.push((format!("a/b just inside ratio {r} ({sign})"), b * inside(r * (1.0 - E)), b, true));
            v.push((format!("a/b just past 1/ratio {r} ({sign})"), b / r * (1.0 - E), b, false));
            v.push((format!("a/b just inside 1/ratio {r} ({sign})"), b * inside((1.0 + E) / r), b, true));
            v.push((format!("a = -b ({sign} b)"), -b, b, false));
        }
    }
    if let Some(d) = c.diff {
        // beside a ratio, about zero, where only the floor can hold them;
        // alone, at the scale of the diff
        let b = if c.ratio.is_some() {
            0.0
        } else if d > 0.0 {
            base * d
        } else {
            base
        };
        let past = if d > 0.0 { d * (1.0 + E) } else { E * b.abs().max(1.0) };
        v.push((format!("a - b just past +diff {d}"), b + past, b, false));
        v.push((format!("a - b just inside +diff {d}"), b + d * (1.0 - E), b, true));
        v.push((format!("a - b just past -diff {d}"), b - past, b, false));
        v.push((format!("a - b just inside -diff {d}"), b - d * (1.0 - E), b, true));
        if c.ratio.is_some() && d > 0.0 {
            v.push((format!("opposite signs within the floor {d}"), 0.25 * d, -0.25 * d, true));
            v.push((format!("opposite signs past the floor {d}"), 0.5 * d * (1.0 + E), -0.5 * d * (1.0 + E), false));
        }
    }
    v
}

#[test]
fn all_checks_agree_with_their_sides_equal_and_one_fails_alone_just_past_its_limit() {
    let tables = tables();
    assert!(tables.len() >= 2);
    // checks exercised (table, id), by kind: ratio alone, diff alone, both
    let mut seen: BTreeSet<(String, String)> = BTreeSet::new();
    let (mut ratio, mut diff, mut both, mut mc, mut n, mut alone) = (0, 0, 0, 0, 0, 0);
    // cases where another check, sharing both of its figures' slots, must
    // fail with it
    let mut tied = BTreeSet::new();
    for t in &tables {
        let name = &t.block.name;
        for extracted in [false, true] {
            let s = Setup::new(t, extracted);
            let outcome = |vals: &BTreeMap<Slot, f64>| checks(t, &s.measured(vals), Purpose::Characterize);
            // every check that applies, at each of its places once; with its
            // sides equal, each agrees
            let got = outcome(&s.base);
            let places: Vec<(String, String)> = got.iter().map(|o| (o.check.clone(), o.corner.clone())).collect();
            let want: Vec<(String, String)> = s.insts.iter().map(|i| (s.check(i).id.clone(), i.at.clone())).collect();
            assert_eq!(places, want, "{name} (extracted: {extracted}): every check that applies, at every corner");
            for o in &got {
                assert!(o.pass && o.a.is_some() && o.a == o.b, "{name}: {o:?} with its sides equal");
            }
            for x in &s.insts {
                let c = s.check(x);
                seen.insert((name.clone(), c.id.clone()));
                for (case, a, b, agree) in cases(c, s.base[&s.slots(x).1]) {
                    let what = format!("{name}: check {} at {} (extracted: {extracted}): {case}: a = {a:e}, b = {b:e}", c.id, x.at);
                    assert_eq!(c.agree(a, b), agree, "{what}: Check::agree");
                    let (vals, unavoidable) = s.with(x, a, b);
                    let got = outcome(&vals);
                    let mine = got.iter().find(|o| o.check == c.id && o.corner == x.at).unwrap_or_else(|| panic!("{what}: not checked"));
                    assert_eq!((mine.a, mine.b), (Some(a), Some(b)), "{what}: the sides read");
                    assert_eq!(mine.pass, agree, "{what}");
                    let named = |i: &Inst| (s.check(i).id.clone(), i.at.clone());
                    let excused: BTreeSet<(String, String)> = unavoidable.iter().map(named).collect();
                    let bad: Vec<String> = got
                        .iter()
                        .filter(|o| {
                            let key = (o.check.clone(), o.corner.clone());
                            !o.pass && key != (c.id.clone(), x.at.clone()) && !excused.contains(&key)
                        })
                        .map(|o| format!("{} at {}: {:?} against {:?}", o.check, o.corner, o.a, o.b))
                        .collect();
                    assert!(bad.is_empty(), "{what}: other checks fail with it (they share its figures): {bad:?}");
                    if excused.is_empty() {
                        alone += 1;
                    } else {
                        // some of them fail: they cannot all agree, as x's sides part
                        assert!(agree || got.iter().any(|o| !o.pass && excused.contains(&(o.check.clone(), o.corner.clone()))), "{what}");
                        tied.insert(format!("{name}: {}, {case}, one of {:?} fails with it", c.id, excused.iter().map(|e| &e.0).collect::<BTreeSet<_>>()));
                    }
                    n += 1;
                }
                match (c.ratio, c.diff) {
                    (Some(_), None) => ratio += 1,
                    (None, Some(_)) => diff += 1,
                    _ => both += 1,
                }
                mc += (c.over == Over::MonteCarlo) as usize;
            }
        }
    }
    let all: BTreeSet<(String, String)> = tables.iter().flat_map(|t| t.checks.iter().map(|c| (t.block.name.clone(), c.id.clone()))).collect();
    assert_eq!(seen, all, "every check of every table, on the netlist it applies to");
    assert!(ratio > 0 && diff > 0 && both > 0 && mc > 0, "ratio {ratio}, diff {diff}, both {both}, Monte Carlo {mc}");
    eprintln!("{n} cases over {} checks ({alone} alone): {ratio} ratio, {diff} diff, {both} both, {mc} in the Monte Carlo (check and corner, each netlist)", all.len());
    if !tied.is_empty() {
        eprintln!("cases where a check cannot part alone (a third check ties its two figures):\n{}", tied.into_iter().collect::<Vec<_>>().join("\n"));
    }
}

/// A check whose side was not measured (absent, NaN or infinite) at one
/// corner fails there alone.
#[test]
fn a_side_not_measured_fails_its_check_there_alone() {
    let mut n = 0;
    for t in &tables() {
        let s = Setup::new(t, false);
        for x in &s.insts {
            let c = s.check(x);
            let (sa, sb) = s.slots(x);
            for side in [&sa, &sb] {
                // only a side no other check reads
                if s.insts.iter().filter(|i| *i != x).any(|i| {
                    let (p, q) = s.slots(i);
                    p == *side || q == *side
                }) {
                    continue;
                }
                for v in [None, Some(f64::NAN), Some(f64::INFINITY)] {
                    let mut vals = s.base.clone();
                    match v {
                        Some(v) => vals.insert(side.clone(), v),
                        None => vals.remove(side),
                    };
                    let got = checks(t, &s.measured(&vals), Purpose::Characterize);
                    let bad: Vec<(String, String)> = got.iter().filter(|o| !o.pass).map(|o| (o.check.clone(), o.corner.clone())).collect();
                    assert_eq!(bad, vec![(c.id.clone(), x.at.clone())], "{}: {} at {} = {v:?}", t.block.name, side.1, x.at);
                    n += 1;
                }
            }
        }
    }
    assert!(n > 0);
}

/// A graded row the table records out of reach gets a note in the student's
/// report saying so; its FAIL and the verdict stand. No note for a row that
/// is not out of reach.
#[test]
fn a_row_out_of_reach_is_noted_and_still_fails() {
    let t = tables().into_iter().find(|t| t.block.name == "lab2_biquads").expect("lab2_biquads's table");
    let oor: Vec<&str> = t.rows.iter().filter(|r| r.out_of_reach.is_some()).map(|r| r.id.as_str()).collect();
    assert_eq!(oor, ["ntf_ra2", "ntf_op"]);
    let g = |row: &str, pass: bool| spec::Grade { row: row.into(), corner: "tt".into(), value: Some(2.0), limit: 1.0, margin: Some(-1.0), pass, binding: true, note: String::new() };
    let r = checker::Report { block: t.block.name.clone(), netlist: "n.spice".into(), rejected: None, notes: vec![], grades: vec![g("ntf_ra2", false), g("ripple", true)], checks: vec![], measured: None };
    let text = checker::table_text(&t, &r);
    assert!(text.contains("note: row ntf_ra2 is out of reach for the reference design too"), "{text}");
    assert!(!text.contains("row ntf_op is out of reach"), "no note for a row not graded: {text}");
    assert!(!text.contains("row ripple is out of reach"), "{text}");
    assert!(text.trim_end().ends_with("FAIL"), "{text}");
    assert!(!r.pass());
}
