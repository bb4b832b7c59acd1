//! For every row of every spec table, through the same grading the checker
//! uses: with every row at its limit at every corner and in the Monte Carlo
//! the report passes; one row just past its limit at one corner (or in the
//! Monte Carlo), everything else at its limit, fails that grade alone, and
//! the verdict iff the row gates it. Each term of `Report::pass` on its own.
//! No kit needed.

use checker::{grade, Report, MC_CORNER};
use sim::Measured;
use spec::{Kind, Over, Sense, SpecRow, SpecTable};
use std::collections::BTreeSet;

/// (row, corner) of a grade.
type Item = (String, String);

/// Where a row is graded: at each of the table's corners, or once in the
/// Monte Carlo.
fn places(t: &SpecTable, row: &SpecRow) -> Vec<String> {
    if !row.built() {
        // a pending row's bench is not written: graded nowhere
        return vec![];
    }
    match row.over {
        Over::Corners => t.corners.iter().map(|c| c.name.clone()).collect(),
        Over::MonteCarlo => vec![MC_CORNER.to_string()],
    }
}

/// Does `v` meet the row? The limit's arithmetic written out apart from
/// `SpecRow::grade`: at the limit meets, a non-finite figure does not.
fn meets(row: &SpecRow, v: f64) -> bool {
    let x = if row.magnitude { v.abs() } else { v };
    v.is_finite()
        && match row.sense {
            Sense::Min => x >= row.limit,
            Sense::Max => x <= row.limit,
        }
}

/// A millionth of the limit past it, on its failing side.
fn just_past(row: &SpecRow) -> f64 {
    let eps = row.limit.abs().max(1e-30) * 1e-6;
    let v = match row.sense {
        Sense::Min => row.limit - eps,
        Sense::Max => row.limit + eps,
    };
    assert!(v != row.limit && !meets(row, v), "{}: {v} is not past {}", row.id, row.limit);
    v
}

/// The rows that grade the same figure as `row` (itself among them): a
/// window is two rows, a min and a max, on one figure.
fn same_figure<'a>(t: &'a SpecTable, row: &SpecRow) -> Vec<&'a SpecRow> {
    t.rows.iter().filter(|s| s.over == row.over && s.figure() == row.figure() && s.built()).collect()
}

/// The value a figure holds when every row is at its limit: the limit of the
/// first row reading it that every row reading it meets (a window's lower
/// edge); failing that, one every binding row reading it meets.
fn at_limits(t: &SpecTable, row: &SpecRow) -> f64 {
    let rows = same_figure(t, row);
    let all = rows.iter().map(|r| r.limit).find(|&v| rows.iter().all(|s| meets(s, v)));
    let binding = || rows.iter().map(|r| r.limit).find(|&v| rows.iter().filter(|s| s.kind == Kind::Binding).all(|s| meets(s, v)));
    all.or_else(binding).unwrap_or_else(|| {
        let ids: Vec<&str> = rows.iter().map(|r| r.id.as_str()).collect();
        panic!("{}: the binding rows {ids:?} grade {} and no limit of theirs meets all of them", t.block.name, row.figure())
    })
}

/// Set (or, with `None`, remove) a figure at a corner or in the Monte Carlo.
fn put(m: &mut Measured, at: &str, figure: &str, v: Option<f64>) {
    let map = if at == MC_CORNER { &mut m.mc } else { m.corners.entry(at.to_string()).or_default() };
    match v {
        Some(v) => map.insert(figure.to_string(), v),
        None => map.remove(figure),
    };
}

/// Every row's figure at its limit at every corner and in the Monte Carlo.
fn all_at_limits(t: &SpecTable) -> Measured {
    let mut m = Measured::default();
    for row in t.rows.iter().filter(|r| r.built()) {
        let v = at_limits(t, row);
        for at in places(t, row) {
            put(&mut m, &at, &row.figure(), Some(v));
        }
    }
    m
}

/// The checker's grade of these figures as a report.
fn report(t: &SpecTable, m: &Measured) -> Report {
    Report {
        block: t.block.name.clone(),
        netlist: "limits".into(),
        rejected: None,
        notes: vec![],
        grades: grade(t, m),
        checks: vec![],
        measured: None,
    }
}

fn failing(r: &Report) -> BTreeSet<Item> {
    r.grades.iter().filter(|g| !g.pass).map(|g| (g.row.clone(), g.corner.clone())).collect()
}

/// What must fail in `m`, row by row from its limit's arithmetic.
fn must_fail(t: &SpecTable, m: &Measured) -> BTreeSet<Item> {
    let mut out = BTreeSet::new();
    for row in &t.rows {
        for at in places(t, row) {
            if !m.get(&at, &row.figure()).map(|v| meets(row, v)).unwrap_or(false) {
                out.insert((row.id.clone(), at));
            }
        }
    }
    out
}

fn gates(t: &SpecTable, items: &BTreeSet<Item>) -> bool {
    items.iter().any(|(id, _)| t.row(id).unwrap().kind == Kind::Binding)
}

/// Every row graded at each of its places once, each grade binding iff its
/// row is.
fn graded_everywhere(t: &SpecTable, r: &Report) {
    let want: Vec<Item> = t.rows.iter().flat_map(|row| places(t, row).into_iter().map(|at| (row.id.clone(), at))).collect();
    let got: Vec<Item> = r.grades.iter().map(|g| (g.row.clone(), g.corner.clone())).collect();
    assert_eq!(got, want, "{}: one grade per row and corner (Monte Carlo rows once, at {MC_CORNER})", t.block.name);
    for g in &r.grades {
        assert_eq!(g.binding, t.row(&g.row).unwrap().kind == Kind::Binding, "{}:{}", t.block.name, g.row);
    }
}

#[test]
fn every_row_passes_at_its_limit_and_fails_just_past_it() {
    let tables = flow::unmet::tables().unwrap();
    assert!(tables.len() >= 2, "expected the spine and lab 1 tables");
    // (min, max) cases, magnitude rows on their negative side, binding and
    // non-binding rows, Monte Carlo rows, cases where one grade failed alone
    let (mut sides, mut negative, mut kinds, mut mc, mut alone) = ((0, 0), 0, (0, 0), 0, 0);
    let mut shared = Vec::new();
    for t in &tables {
        let name = &t.block.name;
        // every row at its limit everywhere: graded, and passes
        let base = all_at_limits(t);
        let r = report(t, &base);
        graded_everywhere(t, &r);
        assert_eq!(failing(&r), must_fail(t, &base), "{name}: every row at its limit");
        assert!(r.pass(), "{name}: every row at its limit fails {:?}", r.failed_binding());
        for row in &t.rows {
            let group = same_figure(t, row);
            let signs: &[f64] = if row.magnitude { &[1.0, -1.0] } else { &[1.0] };
            for &s in signs {
                // this row at its limit at every place, the others at theirs
                let mut at_limit = base.clone();
                for at in places(t, row) {
                    put(&mut at_limit, &at, &row.figure(), Some(s * row.limit));
                }
                let rb = report(t, &at_limit);
                let before = failing(&rb);
                assert_eq!(before, must_fail(t, &at_limit), "{name}:{} at {}", row.id, s * row.limit);
                assert!(before.iter().all(|(id, _)| *id != row.id), "{name}:{} fails at its limit {}", row.id, s * row.limit);
                if group.len() == 1 {
                    assert!(before.is_empty() && rb.pass(), "{name}:{} at its limit: {before:?} fail", row.id);
                }
                for at in places(t, row) {
                    let v = s * just_past(row);
                    let mut past = at_limit.clone();
                    put(&mut past, &at, &row.figure(), Some(v));
                    let rp = report(t, &past);
                    let after = failing(&rp);
                    let what = format!("{name}:{} at {at} = {v}, every other figure at its limit", row.id);
                    assert_eq!(after, must_fail(t, &past), "{what}");
                    let me = (row.id.clone(), at.clone());
                    assert!(after.contains(&me), "{what}: passes");
                    if group.len() == 1 {
                        assert_eq!(after, BTreeSet::from([me.clone()]), "{what}: one item past its limit");
                    }
                    // only the grades of this figure at this corner changed
                    let new: BTreeSet<Item> = after.difference(&before).cloned().collect();
                    assert!(new.iter().all(|(id, c)| *c == at && group.iter().any(|g| g.id == *id)), "{what}: {new:?} fail");
                    assert_eq!(rp.pass(), !gates(t, &after), "{what}: the verdict");
                    let g = rp.grades.iter().find(|g| g.row == row.id && g.corner == at).unwrap();
                    assert_eq!(g.value, Some(if row.magnitude { v.abs() } else { v }), "{what}");
                    assert!(g.margin.unwrap() < 0.0, "{what}: margin {:?}", g.margin);
                    if after == BTreeSet::from([me.clone()]) {
                        alone += 1;
                        // the verdict fails iff the row gates it, and names it
                        assert_eq!(rp.pass(), row.kind != Kind::Binding, "{what}: the verdict");
                        let named: Vec<Item> = rp.failed_binding().iter().map(|g| (g.row.clone(), g.corner.clone())).collect();
                        let want = if row.kind == Kind::Binding { vec![me] } else { vec![] };
                        assert_eq!(named, want, "{what}: the failed binding grades");
                    } else {
                        shared.push(format!("{what}: {after:?}"));
                    }
                    match row.sense {
                        Sense::Min => sides.0 += 1,
                        Sense::Max => sides.1 += 1,
                    }
                    negative += (s < 0.0) as usize;
                    if row.kind == Kind::Binding {
                        kinds.0 += 1
                    } else {
                        kinds.1 += 1
                    }
                    mc += (at == MC_CORNER) as usize;
                }
            }
        }
    }
    if !shared.is_empty() {
        eprintln!("figures graded by several rows, failing together:\n{}", shared.join("\n"));
    }
    assert!(sides.0 > 0 && sides.1 > 0, "both min and max rows exercised: {sides:?}");
    assert!(negative > 0, "magnitude rows on their negative side");
    assert!(kinds.0 > 0 && kinds.1 > 0, "binding and non-binding rows: {kinds:?}");
    assert!(mc > 0, "Monte Carlo rows");
    assert!(alone > 0);
    eprintln!("one item past its limit: {} min, {} max ({negative} negative magnitudes), {} binding, {} not, {mc} in the Monte Carlo, {alone} failing alone", sides.0, sides.1, kinds.0, kinds.1);
}

/// A not-measured figure (absent, or NaN) at one corner alone fails the
/// grades of that figure there and nothing else, and the verdict iff one of
/// them gates it.
#[test]
fn a_figure_not_measured_at_one_corner_alone_fails_naming_it() {
    let mut n = 0;
    for t in &flow::unmet::tables().unwrap() {
        let base = all_at_limits(t);
        for row in &t.rows {
            let group: BTreeSet<&str> = same_figure(t, row).iter().map(|r| r.id.as_str()).collect();
            for at in places(t, row) {
                for v in [None, Some(f64::NAN), Some(f64::INFINITY)] {
                    let mut m = base.clone();
                    put(&mut m, &at, &row.figure(), v);
                    let r = report(t, &m);
                    let what = format!("{}:{} at {at} = {v:?}", t.block.name, row.id);
                    let want: BTreeSet<Item> = group.iter().map(|id| (id.to_string(), at.clone())).collect();
                    assert_eq!(failing(&r), want, "{what}");
                    assert_eq!(r.pass(), !gates(t, &want), "{what}: the verdict");
                    let g = r.grades.iter().find(|g| g.row == row.id && g.corner == at).unwrap();
                    assert!(g.value.is_none() && g.margin.is_none() && g.note == "not measured", "{what}: {g:?}");
                    if group.len() == 1 && row.kind == Kind::Binding {
                        let named: Vec<Item> = r.failed_binding().iter().map(|g| (g.row.clone(), g.corner.clone())).collect();
                        assert_eq!(named, vec![(row.id.clone(), at.clone())], "{what}");
                    }
                    n += 1;
                }
            }
        }
    }
    assert!(n > 0);
}

/// `Report::pass` is: not rejected, and graded, and every binding grade
/// passes, and no run stopped at a bound. Each term fails it alone.
#[test]
fn each_term_of_the_verdict_fails_it_alone() {
    for t in &flow::unmet::tables().unwrap() {
        let good = report(t, &all_at_limits(t));
        assert!(good.pass(), "{}", t.block.name);
        // rejected, with every grade passing
        let rejected = Report {
            rejected: Some("the netlist has no subcircuit".into()),
            ..good.clone()
        };
        assert!(rejected.grades.iter().all(|g| g.pass) && !rejected.pass(), "{}: a rejected report passes", t.block.name);
        // a run stopped at a bound, every grade passing
        let measured = Measured { bounds_hit: vec!["tt slew: stopped at the bound of 10128 points per analysis".into()], ..all_at_limits(t) };
        let stopped = Report { measured: Some(measured), ..good.clone() };
        assert!(stopped.grades.iter().all(|g| g.pass) && !stopped.pass(), "{}: a run stopped at a bound passes", t.block.name);
        assert!(Report { measured: Some(all_at_limits(t)), ..good.clone() }.pass(), "{}", t.block.name);
        // not graded: no grade at all
        let empty = Report { grades: vec![], ..good.clone() };
        assert!(!empty.pass() && empty.failed_binding().is_empty(), "{}: an empty grade list passes", t.block.name);
        // one binding grade failing (one row, one corner), every other passing
        for (i, g) in good.grades.iter().enumerate() {
            let mut one = good.clone();
            one.grades[i].pass = false;
            assert_eq!(one.pass(), !g.binding, "{}:{} at {}", t.block.name, g.row, g.corner);
        }
    }
    // only non-binding grades, every one failing: graded, nothing gates
    let mut t = flow::load_table("lab1_ota").unwrap();
    for r in &mut t.rows {
        r.kind = Kind::Stretch;
    }
    let r = report(&t, &Measured::default());
    assert!(!r.grades.is_empty() && r.grades.iter().all(|g| !g.pass && !g.binding));
    assert!(r.pass(), "stretch rows never gate");
}

#[test]
fn a_missing_figure_fails_its_row() {
    let t = flow::load_table("ota5t").unwrap();
    let g = grade(&t, &Measured::default());
    assert!(g.iter().all(|g| !g.pass));
}

#[test]
fn lab1_table_holds_every_required_row_and_none_is_unmet_after_layout() {
    let t = flow::load_table("lab1_ota").unwrap();
    for (id, limit) in [("dc_gain", 60.0), ("gbw", 80e6), ("pm", 60.0), ("pm_cmfb", 45.0), ("offset_sigma", 1e-3), ("idd", 1.2e-3)] {
        let r = t.row(id).unwrap_or_else(|| panic!("lab 1 lacks {id}"));
        assert_eq!(r.kind, spec::Kind::Binding);
        assert_eq!(r.required, Some(limit));
    }
    for id in ["noise", "slew", "cmrr", "psrr"] {
        assert_eq!(t.row(id).unwrap().kind, spec::Kind::Stretch, "{id}");
    }
    // laid out and met after extraction (make test builds it first): the
    // list holds none of its rows, and would hold one the build missed
    assert_eq!(t.block.stage, spec::Stage::Gated);
    let dir = flow::cell_dir("lab1_ota");
    let reports: Vec<checker::Report> = ["pre", "post"].iter().filter_map(|w| flow::read_report(&dir, w).unwrap()).collect();
    assert_eq!(reports.len(), 2, "build lab1_ota first (make test does)");
    let unmet = flow::unmet::of_block(&t, &reports);
    assert!(unmet.is_empty(), "{:?}", unmet.iter().map(|u| &u.row).collect::<Vec<_>>());
    assert!(!flow::unmet::list().unwrap().iter().any(|u| u.block == "lab1_ota" && u.is_row()));
    // one post-layout figure past its limit puts its row back
    let mut post = reports[1].clone();
    let g = post.grades.iter_mut().find(|g| g.row == "pm" && g.corner == "ss").unwrap();
    g.pass = false;
    let back = flow::unmet::of_block(&t, &[reports[0].clone(), post]);
    assert_eq!(back.iter().map(|u| u.row.as_str()).collect::<Vec<_>>(), ["pm"]);
}

/// A block with a generator is past planning (its reference is graded in
/// CI), a laid-out one is gated (its misses before or after layout fail
/// CI), and a table past planning names a generator.
#[test]
fn generated_blocks_are_graded_and_laid_out_ones_gated() {
    for t in flow::unmet::tables().unwrap() {
        let has = flow::CELLS.contains(&t.block.name.as_str());
        assert_eq!(has, t.block.stage != spec::Stage::Planned, "{}", t.block.name);
        let laid = flow::LAID_OUT.contains(&t.block.name.as_str());
        assert_eq!(laid, t.block.stage == spec::Stage::Gated, "{}", t.block.name);
    }
}

/// The hand calculation that sizes ota5t designs to the table's limits and
/// conditions, not to numbers of its own.
#[test]
fn sizing_targets_are_the_table_values() {
    use cells::ota5t::sizing::hand;
    let t = flow::load_table("ota5t").unwrap();
    let lim = |id: &str| t.row(id).unwrap_or_else(|| panic!("row {id}")).limit;
    assert_eq!(hand::GBW_MIN, lim("gbw"));
    assert_eq!(hand::GAIN_MIN_DB, lim("dc_gain"));
    assert_eq!(hand::PM_MIN, lim("pm"));
    assert_eq!(hand::OFFSET_MAX, lim("offset_sys"));
    assert_eq!(hand::SIGMA_MAX, lim("offset_sigma"));
    assert_eq!(hand::IDD_MAX, lim("idd"));
    assert_eq!(hand::CLOAD, t.conditions.cload);
    assert_eq!(hand::VCM, t.conditions.vcm);
    assert_eq!(hand::VDD_SS, t.corner("ss").unwrap().vdd);
    assert_eq!(cells::ota5t::Sizing::design().ibias, t.conditions.ibias);
}

/// The generator's subcircuit has the table's ports, in the table's order
/// (the LEF check holds the LEF's pins against the same list).
#[test]
fn generated_ports_are_the_table_ports() {
    let t = flow::load_table("ota5t").unwrap();
    let sub = cells::ota5t::Ota5t::new(cells::ota5t::Sizing::design()).netlist();
    assert_eq!(sub.name, t.block.subckt);
    assert_eq!(sub.ports, t.block.ports);
}

/// `make` builds every block with a generator and delivers the LEF of every
/// laid-out one: the Makefile's lists are the flow's.
#[test]
fn makefile_lists_every_block() {
    let mk = std::fs::read_to_string(flow::repo_root().join("Makefile")).unwrap();
    let list = |var: &str| -> Vec<String> {
        let l = mk.lines().find(|l| l.starts_with(&format!("{var} :="))).unwrap_or_else(|| panic!("Makefile has no {var}"));
        l.split(":=").nth(1).unwrap().split_whitespace().map(str::to_string).collect()
    };
    assert_eq!(list("BLOCKS"), flow::CELLS, "Makefile BLOCKS");
    assert_eq!(list("LAID_OUT"), flow::LAID_OUT, "Makefile LAID_OUT");
}
