//! Shared by the gate tests: the kit (or a failing `nokit`), and the
//! reference block built once through every gate.

#![allow(dead_code)]

use std::path::PathBuf;
use std::sync::Mutex;

pub fn kit() -> kit::Kit {
    match kit::Kit::locate() {
        Ok(k) => k,
        Err(e) => panic!("{e}"),
    }
}

static BUILD: Mutex<()> = Mutex::new(());

/// build/ota5t with its views, sign-off and pre/post reports. `make test`
/// builds it first with `um build`; when a test runs alone it is built here.
pub fn reference() -> (PathBuf, flow::Signoff, checker::Report, checker::Report) {
    built("ota5t")
}

/// A laid-out block's build/<block> with its views, sign-off and pre/post
/// reports, built here when a test runs alone.
pub fn built(block: &str) -> (PathBuf, flow::Signoff, checker::Report, checker::Report) {
    let _g = BUILD.lock().unwrap_or_else(|p| p.into_inner());
    let dir = flow::cell_dir(block);
    let have = ["signoff.json", "pre.json", "post.json", "datasheet.md"].iter().all(|f| dir.join(f).is_file());
    if !have {
        flow::build(&kit(), block, None).unwrap();
    }
    (
        dir.clone(),
        flow::read_signoff(&dir).unwrap().unwrap(),
        flow::read_report(&dir, "pre").unwrap().unwrap(),
        flow::read_report(&dir, "post").unwrap().unwrap(),
    )
}

/// A fresh folder under build/tests/ for one test.
pub fn scratch(name: &str) -> PathBuf {
    let d = flow::repo_root().join("build/tests").join(name);
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// The grades carry the table's limits and kinds; the benches ran at the
/// table's corners (read back from the decks), the Monte Carlo with its
/// seed and run count, the extraction with its mode, threshold and corners.
pub fn follows_table(block: &str) {
    let (_, s, pre, post) = built(block);
    let t = flow::load_table(block).unwrap();
    for r in [&pre, &post] {
        for g in &r.grades {
            let row = t.row(&g.row).expect("a graded row is in the table");
            assert_eq!(g.limit, row.limit, "{}", g.row);
            assert_eq!(g.binding, row.kind == spec::Kind::Binding, "{}", g.row);
        }
        let m = r.measured.as_ref().unwrap();
        let names: Vec<&String> = m.corners.keys().collect();
        let mut want: Vec<&String> = t.corners.iter().map(|c| &c.name).collect();
        want.sort();
        assert_eq!(names, want);
        // the PVT the benches actually ran is the table's
        for c in &t.corners {
            let used = m.conditions.get(&c.name).unwrap_or_else(|| panic!("no conditions recorded for {}", c.name));
            assert_eq!(used, c, "corner {} ran at other conditions than the table's", c.name);
        }
        assert_eq!(m.mc_runs, t.conditions.mc_runs, "Monte Carlo run count");
        assert_eq!(m.mc_seed, Some(t.conditions.mc_seed), "Monte Carlo seed");
    }
    let x = t.extraction.as_ref().unwrap();
    assert_eq!(s.pex_mode, x.mode);
    // Magic's settings as the script that ran gave them (read back into
    // signoff.json, and again from the script in the netlist's folder)
    // are the table's [extraction.magic], the mode its [extraction]'s
    let want = flow::pex_settings(x).unwrap();
    let ran = s.pex_ran.as_ref().expect("signoff.json records what the extraction ran with");
    assert_eq!((ran.mode.tcl(), &ran.settings), (x.mode.as_str(), &want), "the extraction ran with other settings than the table's");
    let again = signoff::magic::pex_ran(s.pex_netlist.as_ref().unwrap()).unwrap();
    assert_eq!(&again, ran, "signoff.json against the script in {}", s.pex_netlist.as_ref().unwrap().display());
    assert_eq!(s.pex_cthresh, Some(want.cthresh_ff * 1e-15), "the extraction's capacitance threshold");
    let post_corners: Vec<&String> = post.measured.as_ref().unwrap().corners.keys().collect();
    let mut want: Vec<&String> = x.corners.iter().collect();
    want.sort();
    assert_eq!(post_corners, want, "post-layout corners are the table's extraction corners");
}

/// Two datasheet row lines say the same: the same words, and each number
/// the same within a relative 1e-3 (plus 0.011 in the printed unit: one
/// count of a figure printed with two decimals). Why
/// not to the last digit: Magic's resistance extraction numbers its nodes
/// and shares a net's capacitance among them differently from run to run
/// of the same GDS (the same 22,897 resistor values on lab1_ota, other
/// node capacitances), so an R+C figure repeats to about 4e-5 of itself
/// (lab1_ota's offset sigma 828.698 against 828.680 uV, a slew 68.474
/// against 68.477 MV/s, on two clean builds); a figure a change moves
/// moves by far more than 1e-3.
pub fn same_row(a: &str, b: &str) -> Result<(), String> {
    fn split(s: &str) -> (String, Vec<f64>) {
        let mut words = String::new();
        let mut nums = vec![];
        let mut cur = String::new();
        let flush = |cur: &mut String, words: &mut String, nums: &mut Vec<f64>| {
            if !cur.is_empty() {
                match cur.parse::<f64>() {
                    Ok(v) => {
                        nums.push(v);
                        words.push('#');
                    }
                    Err(_) => words.push_str(cur),
                }
                cur.clear();
            }
        };
        for c in s.chars() {
            if c.is_ascii_digit() || c == '.' || (c == '-' && cur.is_empty()) || ((c == 'e' || c == 'E') && !cur.is_empty() && cur.chars().all(|x| x.is_ascii_digit() || x == '.' || x == '-')) {
                cur.push(c);
            } else {
                flush(&mut cur, &mut words, &mut nums);
                words.push(c);
            }
        }
        flush(&mut cur, &mut words, &mut nums);
        (words, nums)
    }
    let (wa, na) = split(a);
    let (wb, nb) = split(b);
    if wa != wb || na.len() != nb.len() {
        return Err(format!("other words:\n  {a}\n  {b}"));
    }
    for (x, y) in na.iter().zip(&nb) {
        if (x - y).abs() > 1e-3 * x.abs().max(y.abs()) + 0.011 {
            return Err(format!("{x} against {y}:\n  {a}\n  {b}"));
        }
    }
    Ok(())
}

/// Every table line (each line that starts with `|`) of a committed
/// datasheet against a fresh render of the same runs, in order: as many
/// lines, each pair `same_row` (so every figure of every table, not only
/// each row's first line: worst corner, cross-checks, hand analysis,
/// milestone, PVT, behavioural model). Returns how many lines held.
pub fn same_tables(committed: &str, fresh: &str) -> Result<usize, String> {
    let lines = |t: &str| t.lines().filter(|l| l.starts_with('|')).map(str::to_string).collect::<Vec<_>>();
    let (c, f) = (lines(committed), lines(fresh));
    for (k, (a, b)) in c.iter().zip(&f).enumerate() {
        same_row(a, b).map_err(|e| format!("table line {} of {}: {e}", k + 1, c.len()))?;
    }
    if c.len() != f.len() {
        return Err(format!("{} table lines, a fresh render {}", c.len(), f.len()));
    }
    Ok(c.len())
}

/// A copy of `line` with its first number (one that `same_row` reads)
/// moved past `same_row`'s tolerance: twice the relative 1e-3 plus the
/// absolute step; `None` for a line without a number.
pub fn past_tolerance(line: &str) -> Option<String> {
    let b = line.as_bytes();
    let first = (0..b.len()).find(|&i| b[i].is_ascii_digit() && (i == 0 || !(b[i - 1].is_ascii_digit() || b[i - 1] == b'.')))?;
    // a sign belongs to the number
    let start = if first > 0 && b[first - 1] == b'-' { first - 1 } else { first };
    let end = (first..b.len()).find(|&i| !(b[i].is_ascii_digit() || b[i] == b'.')).unwrap_or(b.len());
    let text = line[start..end].trim_end_matches('.');
    let x: f64 = text.parse().ok()?;
    let moved = x + 2.0 * (1e-3 * x.abs() + 0.011);
    Some(format!("{}{moved}{}", &line[..start], &line[start + text.len()..]))
}

/// On a copy of `committed`, each table line with a number, that number
/// moved past the tolerance, one line at a time: `same_tables` against
/// `fresh` fails naming that line. Returns how many lines were tried.
pub fn each_table_line_past_tolerance_fails(committed: &str, fresh: &str) -> usize {
    let lines: Vec<&str> = committed.lines().collect();
    let mut tried = 0;
    for (k, l) in lines.iter().enumerate().filter(|(_, l)| l.starts_with('|')) {
        let Some(moved) = past_tolerance(l) else {
            assert!(!l.chars().any(|c| c.is_ascii_digit()), "a table line whose number cannot be moved: {l}");
            continue;
        };
        let mut copy = lines.clone();
        copy[k] = &moved;
        let e = same_tables(&copy.join("\n"), fresh).expect_err(&format!("a number moved past the tolerance passes:\n  {l}\n  {moved}"));
        assert!(e.contains(&moved), "the failure names the line: {e}");
        tried += 1;
    }
    tried
}

/// The run lines of a datasheet (`Run: ` or `Runs: `, one per section:
/// `datasheet::run_line`) are prose, not table lines, and a fresh build is
/// another run: they are compared for presence and form, never value. The
/// committed datasheet has the same run lines as a fresh render, in order,
/// naming the same JSONs (section by section, in any grouping: the JSONs
/// of one run go together), and each run in one of two forms: `` `<command>` at <7 hex>[ + uncommitted changes], YYYY-MM-DD
/// HH:MM UTC`` or "run not recorded" (a datasheet rendered from older
/// runs: readable, and `make` delivers none: flow::deliver). Returns how
/// many lines held.
pub fn same_runs(committed: &str, fresh: &str) -> Result<usize, String> {
    let item = regex::Regex::new(r"^([a-z_]+\.json(?:, [a-z_]+\.json)*): (`[^`]+` at [0-9a-f]{7}( \+ uncommitted changes)?, \d{4}-\d{2}-\d{2} \d{2}:\d{2} UTC|run not recorded)$").unwrap();
    let lines = |t: &str| -> Result<Vec<String>, String> {
        let mut out = vec![];
        for l in t.lines() {
            // a section's run line, or the noise section's (after its figures)
            let Some(at) = ["Run: ", "Runs: ", "The noise figures above: Run: ", "The noise figures above: Runs: "].iter().find(|p| l.starts_with(**p)) else { continue };
            let body = l[at.len()..].strip_suffix('.').ok_or_else(|| format!("a run line that does not end with a full stop: {l}"))?;
            if body == "none (nothing measured)" {
                out.push(format!("{at}none"));
                continue;
            }
            let mut files = vec![];
            // `; ` parts: each a JSON and its run (a command may hold `; `
            // only inside its backquotes, which no flow command does)
            for part in body.split("; ") {
                let c = item.captures(part).ok_or_else(|| format!("a run out of form ({part:?}) in: {l}"))?;
                files.extend(c[1].split(", ").map(str::to_string));
            }
            // the JSONs of one run are named together: which go together
            // is the run's, so the files are compared as a set
            files.sort();
            out.push(format!("{at}{}", files.join(" ")));
        }
        Ok(out)
    };
    let (c, f) = (lines(committed)?, lines(fresh)?);
    if c != f {
        return Err(format!("the run lines name other JSONs or sections than a fresh render's:\n  {c:?}\n  {f:?}"));
    }
    if c.is_empty() {
        return Err("no run line".into());
    }
    Ok(c.len())
}

#[test]
fn run_lines_are_held_to_presence_and_form_not_value() {
    let a = "# x\n\nRuns: pre.json: `um build x` at 0010dbb, 2026-12-18 08:14 UTC; post.json: run not recorded.\n\n| r | 1 |\n\nRun: signoff.json: `um build x --datasheet datasheets/x.md` at 0010dbb + uncommitted changes, 2026-12-18 08:20 UTC.\n";
    assert_eq!(same_runs(a, a), Ok(2));
    // another run (commit, date, command, recorded or not): the same
    let b = a.replace("0010dbb, 2026-12-18 08:14", "c0de303, 2027-01-02 10:00").replace("post.json: run not recorded", "post.json: `umtest` at 1234567, 2026-12-19 00:00 UTC");
    assert_eq!(same_runs(a, &b), Ok(2));
    let c = a.replace("pre.json: `um build x` at 0010dbb, 2026-12-18 08:14 UTC; post.json: run not recorded", "post.json, pre.json: `um build x` at 0010dbb, 2026-12-18 08:14 UTC");
    assert_eq!(same_runs(a, &c), Ok(2), "grouped otherwise");
    // a section's run line gone, a JSON not named, a run out of form
    assert!(same_runs(a, &a.replace("\nRun: signoff.json", "\nsignoff.json")).is_err());
    assert!(same_runs(a, &a.replace("; post.json: run not recorded", "")).is_err());
    for (from, to) in [("at 0010dbb,", "at 0010db,"), ("2026-12-18 08:14 UTC", "2026-12-18 8:14 UTC"), ("08:14 UTC", "08:14 CET"), ("run not recorded", "run unrecorded"), ("`um build x` at", "um build x at")] {
        let c = a.replacen(from, to, 1);
        assert_ne!(c, a, "{from}");
        assert!(same_runs(&c, a).is_err(), "{to}: {c}");
    }
    assert!(same_runs("# x\n| r | 1 |\n", "# x\n| r | 1 |\n").is_err(), "no run line at all");
}

#[test]
fn a_number_past_the_tolerance_in_any_table_line_fails() {
    let ds = "# x\n\nWords 1.5 not in a table.\n\n| row | limit |\n|---|---|\n| pm | 60.00 deg |\n| gbw | 80.000 MHz | 2.5 % |\n";
    assert_eq!(same_tables(ds, ds), Ok(4));
    assert_eq!(each_table_line_past_tolerance_fails(ds, ds), 2);
    assert!(same_tables(ds, &ds.replace("Words 1.5", "Words 9.5")).is_ok(), "prose is not a table line");
    assert!(same_tables(ds, &ds.replace("| pm | 60.00 deg |\n", "")).is_err(), "a line gone");
    assert!(same_tables(ds, &ds.replace("80.000 MHz", "80.050 MHz")).is_ok(), "within the tolerance");
    assert_eq!(past_tolerance("|---|---|"), None);
    for l in ["| pm | 60.00 deg |", "| x | -3.125 mV |", "| ss_125_1p62 | 0 of 45 |"] {
        let m = past_tolerance(l).unwrap();
        assert!(m != l && same_row(l, &m).is_err(), "{l} -> {m}");
    }
}

#[test]
fn rows_that_differ_past_the_tolerance_or_in_words_differ() {
    let a = "| pm | binding | >= 60.00 deg | 67.84 deg (+7.84 deg) |";
    assert!(same_row(a, a).is_ok());
    assert!(same_row(a, "| pm | binding | >= 60.00 deg | 67.85 deg (+7.85 deg) |").is_ok());
    assert!(same_row(a, "| pm | binding | >= 60.00 deg | 67.94 deg (+7.94 deg) |").is_err());
    assert!(same_row(a, "| pm | binding | >= 60.00 deg | 67.84 deg (+7.84 deg) FAIL |").is_err());
    assert!(same_row(a, "| pm | binding | >= 60.00 deg | 67.84 deg (-7.84 deg) |").is_err());
    assert!(same_row("| x | 828.698 uV |", "| x | 828.680 uV |").is_ok());
    assert!(same_row("| x | 828.698 uV |", "| x | 828.698 mV |").is_err());
    assert!(same_row("| x | 1.5 |", "| x | 1.5 | 2 |").is_err());
}
