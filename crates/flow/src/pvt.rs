//! `um pvt <block>`: a block's netlist at every process x temperature x
//! supply point of its table's `[pvt]` grid (5 x 3 x 3 = 45 for every
//! laid-out block today), on the benches of the table's corner rows,
//! through the same runner and grading as the checker. The datasheet gives
//! each row's worst point.

use anyhow::{Context as _, Result};
use kit::{Corner, Process};
use serde::{Deserialize, Serialize};
use spec::{Over, PvtGrid, SpecRow, SpecTable};
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Point {
    pub corner: Corner,
    /// row id -> figure
    pub values: BTreeMap<String, f64>,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Pvt {
    /// which netlist ran: "extracted" (after layout) or "schematic";
    /// required (a sweep that does not say is not taken for either)
    pub netlist: String,
    pub processes: Vec<String>,
    pub temps: Vec<f64>,
    pub vdds: Vec<f64>,
    pub points: Vec<Point>,
    pub errors: Vec<String>,
    /// who made the sweep (`crate::record`); None in one made before runs
    /// were recorded
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub run: Option<crate::record::Run>,
}

/// The corner name of a point: `ss_125_1p62`, `ff_m40_1p98`.
pub fn corner_name(p: Process, temp: f64, vdd: f64) -> String {
    let t = if temp < 0.0 { format!("m{}", -temp) } else { format!("{temp}") };
    format!("{}_{}_{}", p.section(false), t, format!("{vdd}").replace('.', "p"))
}

/// The table's grid; a table without one is refused (never a default).
pub fn grid(table: &SpecTable) -> Result<&PvtGrid> {
    table.pvt.as_ref().with_context(|| format!("specs/{}.toml has no [pvt] grid (processes, temps, vdds): the sweep has no points to run", table.block.name))
}

/// Every point of the table's grid.
pub fn corners(table: &SpecTable) -> Result<Vec<Corner>> {
    Ok(points(grid(table)?))
}

/// Every point of a grid, processes outermost, supplies innermost.
pub fn points(g: &PvtGrid) -> Vec<Corner> {
    let mut v = Vec::new();
    for &p in &g.processes {
        for &t in &g.temps {
            for &d in &g.vdds {
                v.push(Corner { name: corner_name(p, t, d), process: p, temp: t, vdd: d, passives: None });
            }
        }
    }
    v
}

/// The worst of a row's figures and what it was found with (a corner name,
/// a grade): worst by the row's sense (`SpecRow::worst`: a min row's lowest,
/// a max row's highest, a magnitude row's largest |value|); of equals, the
/// first. `None` when there is no figure.
pub fn worst_of<T>(row: &SpecRow, figures: impl IntoIterator<Item = (f64, T)>) -> Option<(f64, T)> {
    let mut w: Option<(f64, T)> = None;
    for (v, at) in figures {
        w = match w {
            Some((x, a)) if row.worst(x, v) == x => Some((x, a)),
            _ => Some((v, at)),
        };
    }
    w
}

impl Pvt {
    /// Why the sweep cannot stand as run (`um pvt` exits 1 on any): each
    /// bench error, and a sweep with no point or a point with no figure.
    pub fn failures(&self) -> Vec<String> {
        let mut f: Vec<String> = self.errors.iter().map(|e| format!("PVT bench error: {e}")).collect();
        if self.points.is_empty() {
            f.push("PVT: the sweep has no point".into());
        }
        for p in self.points.iter().filter(|p| p.values.is_empty()) {
            f.push(format!("PVT: no figure at {}", p.corner.name));
        }
        f
    }

    /// A row's worst value, the point it was at, and how many points fail
    /// the row out of how many measured.
    pub fn worst(&self, row: &SpecRow) -> Option<(f64, String, usize, usize)> {
        let figures: Vec<(f64, &str)> = self.points.iter().filter_map(|p| Some((*p.values.get(&row.id)?, p.corner.name.as_str()))).collect();
        let failing = figures.iter().filter(|(v, at)| !row.grade(at, Some(*v)).pass).count();
        worst_of(row, figures.iter().copied()).map(|(v, at)| (v, at.to_string(), failing, figures.len()))
    }
}

/// Run the sweep on a netlist of the block (short bench forms, no Monte
/// Carlo, no cross-checks) and keep it as dir/pvt.json.
pub fn run(kit: &kit::Kit, table: &SpecTable, netlist: &Path, extracted: bool, dir: &Path, jobs: usize) -> Result<Pvt> {
    let g = grid(table)?.clone();
    let mut t = table.clone();
    t.corners = points(&g);
    t.rows.retain(|r| r.over == Over::Corners);
    t.checks.clear();
    t.estimates.clear();
    let work = dir.join("sim").join("pvt");
    if work.exists() {
        std::fs::remove_dir_all(&work)?;
    }
    std::fs::create_dir_all(&work)?;
    let dut = sim::Dut { netlist: netlist.to_path_buf(), subckt: t.block.subckt.clone() };
    let m = sim::characterize(kit, &t, &dut, &sim::RunOpts::new(&work, jobs, 0))?;
    let points = t
        .corners
        .iter()
        .map(|c| Point {
            corner: c.clone(),
            values: t.rows.iter().filter_map(|r| m.get(&c.name, &r.figure()).map(|v| (r.id.clone(), v))).collect(),
        })
        .collect();
    let p = Pvt {
        netlist: if extracted { "extracted" } else { "schematic" }.into(),
        processes: g.processes.iter().map(|p| p.section(false)).collect(),
        temps: g.temps,
        vdds: g.vdds,
        points,
        errors: m.errors,
        run: Some(crate::record::Run::now(&crate::repo_root())?),
    };
    std::fs::write(dir.join("pvt.json"), serde_json::to_string_pretty(&p)?)?;
    Ok(p)
}

/// dir/pvt.json: `None` when the sweep has not run, an error naming the
/// file when it cannot be read or parsed.
pub fn read(dir: &Path) -> Result<Option<Pvt>> {
    crate::read_json(&dir.join("pvt.json"))
}

/// The sweep delivered beside a datasheet (`make pvt` copies
/// build/<block>/pvt.json to datasheets/<block>.pvt.json): CI cannot run
/// the 45 points within its budget, so its tests read this copy.
pub fn read_delivered(block: &str) -> Result<Option<Pvt>> {
    crate::read_json(&crate::repo_root().join("datasheets").join(format!("{block}.pvt.json")))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn forty_five_points_with_distinct_names() {
        let c = corners(&crate::load_table("lab1_ota").unwrap()).unwrap();
        assert_eq!(c.len(), 45);
        let mut names: Vec<_> = c.iter().map(|c| c.name.clone()).collect();
        names.sort();
        names.dedup();
        assert_eq!(names.len(), 45);
        assert!(names.contains(&"ss_125_1p62".to_string()) && names.contains(&"ff_m40_1p98".to_string()), "{names:?}");
    }

    #[test]
    fn worst_is_the_row_sense_and_counts_failures() {
        let t = crate::load_table("lab1_ota").unwrap();
        let gain = t.row("dc_gain").unwrap();
        let mk = |name: &str, v: f64| Point { corner: Corner { name: name.into(), process: Process::Tt, temp: 27.0, vdd: 1.8, passives: None }, values: [("dc_gain".to_string(), v)].into() };
        let p = Pvt { netlist: "schematic".into(), processes: vec![], temps: vec![], vdds: vec![], points: vec![mk("a", 70.0), mk("b", 59.0), mk("c", 65.0)], errors: vec![], run: None };
        let (v, at, failing, n) = p.worst(gain).unwrap();
        assert_eq!((v, at.as_str(), failing, n), (59.0, "b", 1, 3));
        let idd = t.row("idd").unwrap();
        assert!(p.worst(idd).is_none());
    }

    #[test]
    fn worst_of_is_by_sense_and_magnitude_first_of_equals() {
        let t = crate::load_table("lab1_ota").unwrap();
        let (gain, idd) = (t.row("dc_gain").unwrap(), t.row("idd").unwrap());
        let xs = [(3.0, "a"), (-5.0, "b"), (4.0, "c"), (4.0, "d")];
        assert_eq!(worst_of(gain, xs), Some((-5.0, "b")));
        assert_eq!(worst_of(idd, xs), Some((4.0, "c")));
        let mut mag = idd.clone();
        mag.magnitude = true;
        assert_eq!(worst_of(&mag, xs), Some((-5.0, "b")));
        assert_eq!(worst_of(gain, Vec::<(f64, &str)>::new()), None);
    }

    /// A pvt.json that does not say which netlist ran is refused, naming
    /// the file and the field (it used to read as the schematic's).
    #[test]
    fn a_sweep_without_its_netlist_is_refused() {
        let d = std::env::temp_dir().join(format!("um-pvt-netlist-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        std::fs::write(d.join("pvt.json"), r#"{"processes": [], "temps": [], "vdds": [], "points": [], "errors": []}"#).unwrap();
        let e = format!("{:#}", read(&d).unwrap_err());
        assert!(e.contains("pvt.json") && e.contains("netlist"), "{e}");
        std::fs::remove_dir_all(&d).ok();
    }

    /// `um pvt` fails on bench errors, an empty sweep and a point without
    /// figures (it used to exit 0 with bench errors).
    #[test]
    fn bench_errors_and_empty_points_fail_the_sweep() {
        let mk = |name: &str, v: Option<f64>| Point { corner: Corner { name: name.into(), process: Process::Tt, temp: 27.0, vdd: 1.8, passives: None }, values: v.map(|v| ("dc_gain".to_string(), v)).into_iter().collect() };
        let good = Pvt { netlist: "extracted".into(), processes: vec![], temps: vec![], vdds: vec![], points: vec![mk("a", Some(70.0))], errors: vec![], run: None };
        assert!(good.failures().is_empty());
        let mut e = good.clone();
        e.errors.push("tt_27_1p8/ac: ngspice exited 1".into());
        assert_eq!(e.failures(), vec!["PVT bench error: tt_27_1p8/ac: ngspice exited 1".to_string()]);
        let mut none = good.clone();
        none.points.clear();
        assert_eq!(none.failures(), vec!["PVT: the sweep has no point".to_string()]);
        let mut hole = good.clone();
        hole.points.push(mk("b", None));
        assert_eq!(hole.failures(), vec!["PVT: no figure at b".to_string()]);
    }

    fn point(name: &str, row: &str, v: f64) -> Point {
        Point { corner: Corner { name: name.into(), process: Process::Tt, temp: 27.0, vdd: 1.8, passives: None }, values: [(row.to_string(), v)].into() }
    }

    fn sweep(points: Vec<Point>) -> Pvt {
        Pvt { netlist: "extracted".into(), processes: vec![], temps: vec![], vdds: vec![], points, errors: vec![], run: None }
    }

    /// Unequal figures in both orders, for a min, a max and a magnitude
    /// row: the worst point and the count failing do not depend on the
    /// order (a swap of min and max, or a fold kept from the first figure,
    /// fails one of them).
    #[test]
    fn worst_in_both_orders_for_min_max_and_magnitude_rows() {
        let t = crate::load_table("lab1_ota").unwrap();
        for (id, vals, want, failing) in [
            // dc_gain >= its limit: the lowest; one point under it
            ("dc_gain", [t.row("dc_gain").unwrap().limit + 10.0, t.row("dc_gain").unwrap().limit - 1.0, t.row("dc_gain").unwrap().limit + 5.0], 1usize, 1usize),
            // idd <= its limit: the highest; one over it
            ("idd", [t.row("idd").unwrap().limit * 0.5, t.row("idd").unwrap().limit * 1.1, t.row("idd").unwrap().limit * 0.9], 1, 1),
            // offset_sys |x| <= its limit: the largest magnitude, here negative
            ("offset_sys", [t.row("offset_sys").unwrap().limit * 0.5, -t.row("offset_sys").unwrap().limit * 1.2, t.row("offset_sys").unwrap().limit * 0.9], 1, 1),
        ] {
            let row = t.row(id).unwrap();
            let names = ["p0", "p1", "p2"];
            let fwd = sweep((0..3).map(|k| point(names[k], id, vals[k])).collect());
            let rev = sweep((0..3).rev().map(|k| point(names[k], id, vals[k])).collect());
            for p in [&fwd, &rev] {
                let (v, at, f, n) = p.worst(row).unwrap();
                assert_eq!((v, at.as_str(), f, n), (vals[want], names[want], failing, 3), "{id}");
            }
        }
    }

    /// The 45-point worst case judged against the limits: the real grid of
    /// points, every figure at its limit but one point just past one limit
    /// (each sense and a magnitude), fails that row alone, with 1 of 45
    /// points failing; at the limit everywhere, nothing fails.
    #[test]
    fn forty_five_points_at_the_limits_and_one_just_past() {
        let t = crate::load_table("lab1_ota").unwrap();
        let rows: Vec<&SpecRow> = t.rows.iter().filter(|r| r.over == Over::Corners && r.limit != 0.0).collect();
        let at_limits = |past: Option<(&str, &str)>| -> Pvt {
            sweep(
                corners(&t)
                    .unwrap()
                    .into_iter()
                    .map(|c| {
                        let values = rows
                            .iter()
                            .map(|r| {
                                let mut v = r.limit;
                                if past == Some((r.id.as_str(), c.name.as_str())) {
                                    // just past: 1e-6 of the limit the wrong way
                                    let step = r.limit.abs() * 1e-6;
                                    v = if r.sense == spec::Sense::Min { v - step } else { v + step };
                                }
                                (r.id.clone(), v)
                            })
                            .collect();
                        Point { corner: c, values }
                    })
                    .collect(),
            )
        };
        let clean = at_limits(None);
        assert_eq!(clean.points.len(), 45);
        for r in &rows {
            let (_, _, failing, n) = clean.worst(r).unwrap();
            assert_eq!((failing, n), (0, 45), "{} at its limit everywhere", r.id);
        }
        let rendered = crate::datasheet::render_pvt(&t, &clean);
        assert!(rendered.contains("| 0 of 45 |") && !rendered.contains("| 1 of 45 |"), "{rendered}");
        let min = rows.iter().find(|r| r.sense == spec::Sense::Min).unwrap();
        let max = rows.iter().find(|r| r.sense == spec::Sense::Max && !r.magnitude).unwrap();
        let mag = rows.iter().find(|r| r.magnitude).unwrap();
        for (r, at) in [(min, "ss_125_1p62"), (max, "ff_m40_1p98"), (mag, "fs_27_1p8")] {
            let p = at_limits(Some((&r.id, at)));
            for other in &rows {
                let (v, w, failing, n) = p.worst(other).unwrap();
                if other.id == r.id {
                    assert_eq!((w.as_str(), failing, n), (at, 1, 45), "{} just past at {at}", r.id);
                    assert!(!other.grade(&w, Some(v)).pass);
                } else {
                    assert_eq!(failing, 0, "{} fails with {} just past", other.id, r.id);
                }
            }
            let line = crate::datasheet::render_pvt(&t, &p).lines().find(|l| l.starts_with(&format!("| {} |", r.id))).unwrap().to_string();
            assert!(line.contains(&format!("| {at} |")) && line.ends_with("| 1 of 45 |"), "{line}");
        }
    }

    /// The delivered 45-point sweep of lab1_ota (datasheets/lab1_ota.pvt.json):
    /// for every binding corner row, of either sense and by magnitude, the
    /// worst point `Pvt::worst` and the datasheet's PVT table give is the one
    /// a fold by the row's sense finds here, with the points in the sweep's
    /// order and reversed; and it is not the row's best point (the figures
    /// differ), so a worst case that took the best, for min or max rows,
    /// fails (idd: 813.6 uA at sf_125_1p98, not 782.9 uA at fs_m40_1p62).
    #[test]
    fn the_delivered_sweep_s_worst_by_sense_in_both_orders() {
        let t = crate::load_table("lab1_ota").unwrap();
        let p = read_delivered("lab1_ota").unwrap().expect("datasheets/lab1_ota.pvt.json is committed (make pvt)");
        assert_eq!(p.points.len(), 45);
        let mut rev = p.clone();
        rev.points.reverse();
        let rows: Vec<&SpecRow> = t.rows.iter().filter(|r| r.over == Over::Corners && r.kind == spec::Kind::Binding).collect();
        assert!(rows.iter().any(|r| r.sense == spec::Sense::Min) && rows.iter().any(|r| r.sense == spec::Sense::Max && !r.magnitude) && rows.iter().any(|r| r.magnitude));
        for row in rows {
            let key = |v: f64| if row.magnitude { v.abs() } else { v };
            let vals: Vec<(f64, &str)> = p.points.iter().map(|x| (x.values[&row.id], x.corner.name.as_str())).collect();
            // the worst and the best by the row's sense, by sorting
            let mut sorted = vals.clone();
            sorted.sort_by(|a, b| key(a.0).total_cmp(&key(b.0)));
            let (lowest, highest) = (sorted[0], sorted[sorted.len() - 1]);
            let (worst, best) = if row.sense == spec::Sense::Min { (lowest, highest) } else { (highest, lowest) };
            assert!(key(worst.0) != key(best.0), "{}: every point alike", row.id);
            for q in [&p, &rev] {
                let (v, at, _, n) = q.worst(row).unwrap();
                assert_eq!((v, at.as_str(), n), (worst.0, worst.1, 45), "{}", row.id);
                assert_ne!(at, best.1, "{}", row.id);
                let line = crate::datasheet::render_pvt(&t, q).lines().find(|l| l.starts_with(&format!("| {} |", row.id))).unwrap().to_string();
                assert!(line.contains(&format!("| {} |", worst.1)), "{line}");
            }
        }
        let idd = t.row("idd").unwrap();
        let (v, at, _, _) = p.worst(idd).unwrap();
        assert!((v - 813.57e-6).abs() < 0.01e-6 && at == "sf_125_1p98", "{v} at {at}");
    }

    /// The grid is the table's: every laid-out block's table gives one and
    /// the sweep's points are its product; a copy of a table with one value
    /// changed (125 C made 150 C) moves the points with it; a copy without
    /// the grid is refused, naming [pvt].
    #[test]
    fn the_grid_is_the_tables() {
        for b in crate::LAID_OUT {
            let t = crate::load_table(b).unwrap();
            let g = grid(&t).unwrap_or_else(|e| panic!("{b}: {e:#}"));
            let c = corners(&t).unwrap();
            assert_eq!(c.len(), g.processes.len() * g.temps.len() * g.vdds.len(), "{b}");
            for p in &g.processes {
                for temp in &g.temps {
                    for v in &g.vdds {
                        assert!(c.iter().any(|x| x.process == *p && x.temp == *temp && x.vdd == *v && x.name == corner_name(*p, *temp, *v)), "{b}: {p:?} {temp} {v}");
                    }
                }
            }
        }
        let root = crate::repo_root();
        let text = std::fs::read_to_string(root.join("specs/lab1_ota.toml")).unwrap();
        let line = "temps = [-40.0, 27.0, 125.0]\n";
        assert_eq!(text.matches(line).count(), 1, "lab1_ota's [pvt] temps as written");
        let d = std::env::temp_dir().join(format!("um-pvt-grid-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(d.join("specs")).unwrap();
        let copy = d.join("specs/lab1_ota.toml");
        std::fs::write(&copy, text.replace(line, "temps = [-40.0, 27.0, 150.0]\n")).unwrap();
        let c = corners(&SpecTable::load(&copy).unwrap()).unwrap();
        assert_eq!(c.len(), 45);
        assert!(c.iter().any(|x| x.name == "ss_150_1p62" && x.temp == 150.0) && !c.iter().any(|x| x.temp == 125.0), "{:?}", c.iter().map(|x| &x.name).collect::<Vec<_>>());
        let start = text.find("[pvt]\n").unwrap();
        let end = start + text[start..].find("\n\n").unwrap();
        std::fs::write(&copy, format!("{}{}", &text[..start], &text[end..])).unwrap();
        let e = format!("{:#}", corners(&SpecTable::load(&copy).unwrap()).unwrap_err());
        assert!(e.contains("[pvt]"), "{e}");
        std::fs::remove_dir_all(&d).ok();
    }
}
