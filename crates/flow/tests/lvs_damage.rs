//! LVS damage on a copy of each laid-out cell's schematic, the reference's
//! GDS and LEF beside it, through the whole sign-off (no extraction):
//!
//! - one device's W or L scaled just past the tolerance that the kit's
//!   netgen setup (the file `signoff::lvs` hands netgen) gives that device
//!   kind: LVS fails naming the device and the property; scaled just
//!   inside, every gate passes;
//! - two ports swapped on the `.subckt` line: netgen alone still matches
//!   (it pairs top-level pins by name), the gate's pin-order check fails
//!   naming both ports.
//!
//! DRC, the layout check and the LEF check see the reference's GDS and LEF
//! and stay clean: LVS alone fails a damaged copy. The damage is made here,
//! on a copy in build/tests/lvs_damage/<block>/; nothing in the product
//! knows of it.

mod common;
use common::{built, kit, scratch};
use std::path::Path;

/// What is damaged in one cell: the schematic instances scaled (netgen
/// compares them as one device), the property, the two ports swapped.
struct Damage {
    block: &'static str,
    instances: &'static [&'static str],
    prop: &'static str,
    swap: (&'static str, &'static str),
}

/// One per laid-out cell, a device of the kind the cell is about; where
/// the cell has one, a device without a like twin. In nquad and hpo_pair
/// every such device has one (A and B): netgen resolves the symmetry by
/// property value, names the damaged device and property, and also
/// reports the pair's pins swapped (measured).
const DAMAGES: &[Damage] = &[
    // the tail nfet (W 18 um, 6 fingers)
    Damage { block: "ota5t", instances: &["XM5"], prop: "W", swap: ("inp", "inn") },
    // the tail nfet driven by the CMFB (W 16 um, 8 fingers)
    Damage { block: "lab1_ota", instances: &["XM5"], prop: "W", swap: ("outp", "outn") },
    // side A of the pair (W 16 um, 8 fingers); B is its like device
    Damage { block: "nquad", instances: &["XMA"], prop: "W", swap: ("ga", "gb") },
    // one MIM unit of capacitor A (5 x 5 um)
    Damage { block: "mim_pair", instances: &["XCA1"], prop: "W", swap: ("a1", "b1") },
    // resistor A: its four res_high_po units in series, which netgen
    // merges into one device and compares as one (one unit alone 1.1 %
    // long makes A 0.28 % long, inside the tolerance: measured to match)
    Damage { block: "hpo_pair", instances: &["XRA1", "XRA2", "XRA3", "XRA4"], prop: "L", swap: ("a1", "b1") },
];

/// The scale factors, as fractions of the tolerance t: W or L times
/// (1 + 1.1 t) past it, (1 + 0.9 t) inside.
const PAST: f64 = 1.1;
const INSIDE: f64 = 0.9;

/// netgen's measure of a property off (measured in signoff/tests/lvs_items.rs):
/// the difference over the mean, 2|a - b| / (a + b), against the tolerance.
fn netgen_delta(a: f64, b: f64) -> f64 {
    2.0 * (a - b).abs() / (a + b)
}

/// The tolerance of property `prop` (w, l) that the netgen setup gives
/// device `model`: the `property "-circuit<n> $dev" tolerance {w 0.01} {l
/// 0.01}` lines of the one `set devices {}` block whose `lappend devices`
/// lines name it. Both circuits' lines must give one value; anything else
/// (no block, two blocks, no such property, unequal values) is an error.
fn setup_tolerance(setup: &str, model: &str, prop: &str) -> Result<f64, String> {
    let blocks: Vec<&str> = setup.split("set devices {}").skip(1).collect();
    let holding: Vec<&&str> = blocks
        .iter()
        .filter(|b| b.lines().any(|l| l.trim().strip_prefix("lappend devices ").is_some_and(|d| d.split_whitespace().any(|x| x == model))))
        .collect();
    if holding.len() != 1 {
        return Err(format!("{model} is in {} device blocks of the netgen setup", holding.len()));
    }
    let mut found = vec![];
    for l in holding[0].lines().map(str::trim) {
        let Some(rest) = l.strip_prefix("property \"-circuit") else { continue };
        let Some((_, groups)) = rest.split_once("\" tolerance ") else { continue };
        // {w 0.01} {l 0.01}
        for g in groups.split('}').map(|g| g.trim().trim_start_matches('{')).filter(|g| !g.is_empty()) {
            let w: Vec<&str> = g.split_whitespace().collect();
            if w.len() != 2 {
                return Err(format!("unread tolerance group {g:?} in {l:?}"));
            }
            if w[0].eq_ignore_ascii_case(prop) {
                found.push(w[1].parse::<f64>().map_err(|e| format!("tolerance {g:?} in {l:?}: {e}"))?);
            }
        }
    }
    match found[..] {
        [a, b] if a == b && a > 0.0 && a < 0.5 => Ok(a),
        _ => Err(format!("want one {prop} tolerance in (0, 0.5) per circuit for {model}, found {found:?}")),
    }
}

/// A value as the schematic writes it: at most 6 decimals, no trailing zeros.
fn shown(v: f64) -> String {
    let s = format!("{v:.6}");
    s.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// The schematic's line of instance `inst` (its first word), exactly one.
fn instance_line<'a>(sch: &'a str, inst: &str) -> &'a str {
    let l: Vec<&str> = sch.lines().filter(|l| l.split_whitespace().next().is_some_and(|w| w.eq_ignore_ascii_case(inst))).collect();
    assert_eq!(l.len(), 1, "instance {inst} is on {} lines of the schematic", l.len());
    l[0]
}

/// The model of an instance line: its last word that is not a parameter.
fn model_of(line: &str) -> String {
    line.split_whitespace().filter(|w| !w.contains('=')).last().unwrap().to_ascii_lowercase()
}

/// The schematic with `prop` of each instance scaled by `f`; the values
/// before and after (one value: every instance must have the same).
fn scaled(sch: &str, instances: &[&str], prop: &str, f: f64) -> (String, f64, String) {
    let mut out = sch.to_string();
    let mut old = None;
    let mut new = String::new();
    for inst in instances {
        let line = instance_line(sch, inst);
        let words: Vec<&str> = line.split_whitespace().collect();
        let at: Vec<usize> = (0..words.len()).filter(|&i| words[i].split_once('=').is_some_and(|(k, _)| k.eq_ignore_ascii_case(prop))).collect();
        assert_eq!(at.len(), 1, "{inst} has {} {prop}= words: {line}", at.len());
        let (k, v) = words[at[0]].split_once('=').unwrap();
        let v: f64 = v.parse().unwrap_or_else(|e| panic!("{inst} {prop}={v}: {e}"));
        assert!(old.is_none_or(|o| o == v), "{inst}: {prop}={v}, another unit has {old:?}");
        old = Some(v);
        new = shown(v * f);
        let mut w2: Vec<String> = words.iter().map(|s| s.to_string()).collect();
        w2[at[0]] = format!("{k}={new}");
        out = out.replacen(line, &w2.join(" "), 1);
    }
    (out, old.unwrap(), new)
}

/// The schematic with ports `a` and `b` swapped on its `.subckt top` line.
fn swapped(sch: &str, top: &str, (a, b): (&str, &str)) -> String {
    let l: Vec<&str> = sch
        .lines()
        .filter(|l| {
            let w: Vec<&str> = l.split_whitespace().collect();
            w.len() > 1 && w[0].eq_ignore_ascii_case(".subckt") && w[1] == top
        })
        .collect();
    assert_eq!(l.len(), 1, "the schematic has {} .subckt {top} lines", l.len());
    let mut w: Vec<&str> = l[0].split_whitespace().collect();
    let i = w.iter().position(|x| *x == a).unwrap_or_else(|| panic!("no port {a} in {}", l[0]));
    let j = w.iter().position(|x| *x == b).unwrap_or_else(|| panic!("no port {b} in {}", l[0]));
    assert!(i > 1 && j > 1, "{a} or {b} is not a port: {}", l[0]);
    w.swap(i, j);
    sch.replacen(l[0], &w.join(" "), 1)
}

/// The whole sign-off (no extraction) of the reference's GDS and LEF
/// against `schematic`, in `dir`.
fn signoff_with(block: &str, reference: &Path, dir: &Path, schematic: &str) -> flow::Signoff {
    std::fs::create_dir_all(dir).unwrap();
    for ext in ["gds", "lef"] {
        std::fs::copy(reference.join(format!("{block}.{ext}")), dir.join(format!("{block}.{ext}"))).unwrap();
    }
    std::fs::write(dir.join(format!("{block}.spice")), schematic).unwrap();
    let t = flow::load_table(block).unwrap();
    flow::signoff(&kit(), &t, dir, false).unwrap_or_else(|e| panic!("{block} sign-off in {}: {e:#}", dir.display()))
}

/// LVS fails and every other gate passes.
fn lvs_alone_fails(case: &str, s: &flow::Signoff) {
    assert!(!s.lvs_match, "{case}: LVS must fail");
    assert!(s.drc_clean() && s.layout_check_pass && s.lef_pass, "{case}: only LVS may fail: {:?}", s.failures());
    let f = s.failures();
    assert!(f.len() == 1 && f[0].starts_with("LVS: "), "{case}: {f:?}");
}

fn damage(block: &str) {
    let d = DAMAGES.iter().find(|d| d.block == block).unwrap_or_else(|| panic!("no LVS damage for {block}"));
    let (refdir, ..) = built(block);
    let sch = std::fs::read_to_string(refdir.join(format!("{block}.spice"))).unwrap();
    let k = kit();
    let setup = std::fs::read_to_string(k.netgen_setup()).unwrap();
    let model = model_of(instance_line(&sch, d.instances[0]));
    let prop = d.prop.to_ascii_lowercase();
    let t = setup_tolerance(&setup, &model, &prop).unwrap_or_else(|e| panic!("{}: {e}", k.netgen_setup().display()));
    let base = scratch(&format!("lvs_damage/{block}"));

    // the copy as it is: every gate passes, pin order included
    let s = signoff_with(block, &refdir, &base.join("reference"), &sch);
    assert!(s.pass(), "{block} reference: {:?}", s.failures());

    // just past the tolerance: LVS alone fails, naming the device and property
    let (past, v0, vp) = scaled(&sch, d.instances, d.prop, 1.0 + PAST * t);
    let (inside, _, vi) = scaled(&sch, d.instances, d.prop, 1.0 + INSIDE * t);
    let (dp, di) = (netgen_delta(vp.parse().unwrap(), v0), netgen_delta(vi.parse().unwrap(), v0));
    assert!(dp > t && di < t, "{block}: {prop} {v0} -> {vp} ({dp}), {vi} ({di}) against {t}");
    let s = signoff_with(block, &refdir, &base.join("past"), &past);
    lvs_alone_fails(&format!("{block} {} {prop} {v0} -> {vp}", d.instances[0]), &s);
    let names: Vec<String> = d.instances.iter().map(|i| format!("{model}:{}: ", &i[1..])).collect();
    let named = s.lvs_problems.iter().find(|p| {
        p.starts_with("property error: ")
            && names.iter().any(|n| p.contains(&format!("vs. {n}")))
            && p.contains(&format!(": {prop} circuit1: "))
            && p.split("circuit2: ").nth(1).and_then(|r| r.split_whitespace().next()).and_then(|x| x.parse::<f64>().ok()).is_some_and(|x| (x - vp.parse::<f64>().unwrap()).abs() < 1e-9)
    });
    assert!(named.is_some(), "{block}: no property error naming {names:?} {prop} = {vp}: {:?}", s.lvs_problems);
    eprintln!("{block}: {} {prop} x {:.6} ({v0} -> {vp}, netgen delta {:.3} % against {} % read from {}): {}", d.instances.join(","), 1.0 + PAST * t, dp * 100.0, t * 100.0, k.netgen_setup().display(), named.unwrap());

    // just inside: every gate passes
    let s = signoff_with(block, &refdir, &base.join("inside"), &inside);
    assert!(s.pass(), "{block} {prop} {v0} -> {vi}: {:?}", s.failures());
    eprintln!("{block}: {} {prop} x {:.6} ({v0} -> {vi}, netgen delta {:.3} %): every gate passes", d.instances.join(","), 1.0 + INSIDE * t, di * 100.0);

    // two ports swapped: netgen alone matches, the pin order fails naming both
    let (a, b) = d.swap;
    let sw = swapped(&sch, block, d.swap);
    let dir = base.join("swap");
    let s = signoff_with(block, &refdir, &dir, &sw);
    lvs_alone_fails(&format!("{block} {a}/{b} swapped"), &s);
    assert!(s.lvs_problems.iter().all(|p| p.starts_with("pin order: ")), "{block}: netgen itself should match: {:?}", s.lvs_problems);
    let named = s.lvs_problems.iter().find(|p| p.contains(&format!("{a} at position")) && p.contains(&format!("{b} at position")));
    assert!(named.is_some(), "{block}: no pin-order problem naming {a} and {b}: {:?}", s.lvs_problems);
    eprintln!("{block}: {a}/{b} swapped: {}", named.unwrap());
    let lay = dir.join(format!("lvs/magic_extract-{block}/{block}.spice"));
    let r = signoff::lvs(&k, &lay, &dir.join(format!("{block}.spice")), block, &dir.join("netgen_alone")).unwrap();
    assert!(r.matched, "{block}: netgen alone on the swapped copy: {:?}", r.problems);
}

#[test]
fn every_laid_out_cell_has_its_damage() {
    let mut have: Vec<&str> = DAMAGES.iter().map(|d| d.block).collect();
    let mut want = flow::LAID_OUT.to_vec();
    have.sort();
    want.sort();
    assert_eq!(have, want);
}

#[test]
fn setup_tolerances_are_read_not_typed() {
    let s = "set devices {}\nlappend devices a_1 b\nforeach dev $devices {\n property \"-circuit1 $dev\" tolerance {l 0.02} {w 0.01}\n property \"-circuit2 $dev\" tolerance {l 0.02} {w 0.01}\n}\nset devices {}\nlappend devices c\n property \"-circuit1 $dev\" tolerance {w 0.07}\n property \"-circuit2 $dev\" tolerance {w 0.07}\n";
    assert_eq!(setup_tolerance(s, "b", "l"), Ok(0.02));
    assert_eq!(setup_tolerance(s, "a_1", "w"), Ok(0.01));
    assert_eq!(setup_tolerance(s, "c", "w"), Ok(0.07));
    // no such property, no such device, a name's prefix only
    for (dev, prop) in [("c", "l"), ("d", "w"), ("a", "w")] {
        assert!(setup_tolerance(s, dev, prop).is_err(), "{dev} {prop}");
    }
    let one_sided = s.replace("property \"-circuit2 $dev\" tolerance {w 0.07}", "");
    assert!(setup_tolerance(&one_sided, "c", "w").is_err());
    let unequal = s.replace("\"-circuit2 $dev\" tolerance {w 0.07}", "\"-circuit2 $dev\" tolerance {w 0.08}");
    assert!(setup_tolerance(&unequal, "c", "w").is_err());
    let garbled = s.replace("{w 0.07}", "{w}");
    assert!(setup_tolerance(&garbled, "c", "w").is_err());
    let twice = format!("{s}set devices {{}}\nlappend devices b\n");
    assert!(setup_tolerance(&twice, "b", "l").is_err());
}

#[test]
fn ota5t() {
    damage("ota5t");
}

#[test]
fn lab1_ota() {
    damage("lab1_ota");
}

#[test]
fn nquad() {
    damage("nquad");
}

#[test]
fn mim_pair() {
    damage("mim_pair");
}

#[test]
fn hpo_pair() {
    damage("hpo_pair");
}

/// The two schematic values of a property around netgen's tolerance `t`
/// on a `grid` (um): the largest whose delta from `v0` is within `t`, and
/// the next one up, past it.
fn grid_twins(v0: f64, t: f64, grid: f64) -> (f64, f64) {
    // 2 (a - v0) / (a + v0) <= t  <=>  a <= v0 (2 + t) / (2 - t)
    let edge = v0 * (2.0 + t) / (2.0 - t);
    let k = (edge / grid + 1e-9).floor();
    (k * grid, (k + 1.0) * grid)
}

/// One grid step (5 nm of total W) on a real cell: ota5t's tail nfet XM5 on
/// a copy of its schematic at the last W on the grid within netgen's
/// tolerance matches its extracted layout; one step more fails, naming the
/// device and W. netgen only, on the reference's own extraction (no other
/// gate: `ota5t` above holds LVS alone failing).
#[test]
fn ota5t_one_grid_step_past_netgens_tolerance() {
    let (refdir, ..) = built("ota5t");
    let sch = std::fs::read_to_string(refdir.join("ota5t.spice")).unwrap();
    let k = kit();
    let setup = std::fs::read_to_string(k.netgen_setup()).unwrap();
    let model = model_of(instance_line(&sch, "XM5"));
    let t = setup_tolerance(&setup, &model, "w").unwrap();
    let v0: f64 = instance_line(&sch, "XM5").split_whitespace().find_map(|w| w.strip_prefix("W=")).unwrap().parse().unwrap();
    let (inside, past) = grid_twins(v0, t, 0.005);
    let (di, dp) = (netgen_delta(inside, v0), netgen_delta(past, v0));
    assert!(di <= t && dp > t && (past - inside - 0.005).abs() < 1e-9, "{v0}: {inside} ({di}) {past} ({dp}) against {t}");
    let base = scratch("lvs_damage/ota5t_grid");
    let lay = refdir.join("lvs/magic_extract-ota5t/ota5t.spice");
    let t_ = flow::load_table("ota5t").unwrap();
    let run = |name: &str, w: f64| {
        let (text, _, new) = scaled(&sch, &["XM5"], "W", w / v0);
        assert_eq!(new, shown(w));
        let p = base.join(format!("{name}.spice"));
        std::fs::write(&p, text).unwrap();
        signoff::lvs_cell(&k, &lay, &p, "ota5t", &t_.block.ports, &base.join(name)).unwrap()
    };
    let r = run("inside", inside);
    assert!(r.matched, "XM5 W {v0} -> {inside} (delta {:.4} % within {} %): {:?}", di * 100.0, t * 100.0, r.problems);
    let r = run("past", past);
    assert!(!r.matched, "XM5 W {v0} -> {past} (delta {:.4} %) must fail", dp * 100.0);
    let named = r.problems.iter().any(|p| p.starts_with("property error: ") && p.contains(&format!("vs. {model}:M5: w circuit1: ")) && p.contains(&format!("circuit2: {}", shown(past))));
    assert!(named, "XM5 W {past}: no property error on w: {:?}", r.problems);
    eprintln!("ota5t XM5 W {v0}: {inside} (netgen delta {:.4} %) matches, {past} ({:.4} %) fails: {:?}", di * 100.0, dp * 100.0, r.problems.first());
}

#[test]
fn grid_twins_straddle_the_tolerance() {
    let (i, p) = grid_twins(18.0, 0.01, 0.005);
    assert_eq!((shown(i), shown(p)), ("18.18".to_string(), "18.185".to_string()));
    assert!(netgen_delta(i, 18.0) <= 0.01 && netgen_delta(p, 18.0) > 0.01);
}
