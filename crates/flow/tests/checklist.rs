//! The checklist (specs/requirements.toml) against the requirements: every
//! word of the requirements is quoted by a requirement or marked as context,
//! every requirement is answered by a row, item, check, value, test or file
//! that exists, every figure the requirements give is the table's, and every planned row and
//! unbuilt item an answer names stands in `make unmet`. Each way it can go
//! wrong is planted once and must be caught. No kit needed.

use flow::checklist::{problems, Checklist, Figure};
use flow::repo_root;

fn requirements() -> String {
    std::fs::read_to_string(repo_root().join("tests/fixtures/requirements.txt")).expect("tests/fixtures/requirements.txt: the requirements' copy")
}

fn checklist() -> Checklist {
    Checklist::load(&repo_root().join("specs").join(spec::CHECKLIST)).unwrap()
}

fn all(cl: &Checklist) -> Vec<String> {
    let tables = flow::unmet::tables().unwrap();
    problems(cl, &requirements(), &tables, &flow::unmet::list().unwrap(), &repo_root())
}

/// The course staff's requirements as given. The one path outside the
/// repository a tracked file names, kept because the fixture is compared
/// with the copy the course staff keep there; a clone without it is held
/// to the recorded hash alone, and reading it fails with its reason.
fn shared_requirements(root: &std::path::Path) -> Result<String, String> {
    let shared = root.join("../shared/requirements/requirements.txt");
    std::fs::read_to_string(&shared).map_err(|e| format!("the requirements' shared copy {} cannot be read ({e}): tests/fixtures/requirements.txt cannot be held to it", shared.display()))
}

/// The SHA-256 of the requirements as copied into
/// tests/fixtures/requirements.txt (from the shared copy above on
/// 2026-12-18, `sha256sum`).
const REQUIREMENTS_SHA256: &str = "06debfa2cffb4acc7206fb7f57ef30c8578b67bdafde83ef2f4c2471e45e25c7";

fn sha256(path: &std::path::Path) -> String {
    let out = std::process::Command::new("sha256sum").arg(path).output().unwrap_or_else(|e| panic!("sha256sum cannot run: {e}"));
    assert!(out.status.success(), "sha256sum {}: {}", path.display(), String::from_utf8_lossy(&out.stderr));
    String::from_utf8_lossy(&out.stdout).split_whitespace().next().unwrap_or_else(|| panic!("sha256sum printed nothing for {}", path.display())).to_string()
}

/// The fixture is the requirements as received (its recorded hash); where
/// the shared copy stands beside the repository it is held to that too
/// (a clean clone elsewhere has only the hash to go by, and says so).
#[test]
fn the_fixture_is_the_requirements() {
    let root = repo_root();
    assert_eq!(sha256(&root.join("tests/fixtures/requirements.txt")), REQUIREMENTS_SHA256, "tests/fixtures/requirements.txt is not the requirements as received");
    match shared_requirements(&root) {
        Ok(b) => assert_eq!(b, requirements(), "tests/fixtures/requirements.txt differs from the shared requirements: copy it again and record its hash"),
        Err(e) => eprintln!("{e}; the fixture is held to its recorded hash alone"),
    }
}

#[test]
fn a_missing_shared_copy_fails_with_its_reason() {
    let e = shared_requirements(std::path::Path::new("/nonexistent/repo")).unwrap_err();
    assert!(e.contains("requirements.txt cannot be read"), "{e}");
}

#[test]
fn every_requirement_is_answered() {
    let cl = checklist();
    let p = all(&cl);
    assert!(p.is_empty(), "{}", p.join("\n"));
    assert!(cl.req.len() >= 60, "{} requirements", cl.req.len());
    // each table's planned rows are answered somewhere or come from a hand
    // analysis the table states; each planned table is named
    for t in flow::unmet::tables().unwrap().iter().filter(|t| t.block.stage == spec::Stage::Planned) {
        assert!(cl.req.iter().any(|r| r.answer.iter().any(|a| a.starts_with(&format!("{}.", t.block.name)))), "{} answers nothing", t.block.name);
    }
}

/// Each requirement left out, one at a time: its words stand unquoted.
#[test]
fn a_requirement_left_out_fails() {
    let cl = checklist();
    for k in 0..cl.req.len() {
        let mut c = cl.clone();
        let r = c.req.remove(k);
        let p = all(&c);
        assert!(p.iter().any(|x| x.starts_with(&format!("line {}:", r.line)) && x.contains("requirement left out")), "without `{}`: {p:?}", r.quote);
        // kept, but with nothing answering it
        let mut c = cl.clone();
        c.req[k].answer.clear();
        c.req[k].figures.clear();
        c.req[k].na = None;
        let p = all(&c);
        assert!(p.iter().any(|x| x.contains(&r.quote) && x.contains("no row, item or answer")), "`{}` unanswered: {p:?}", r.quote);
    }
    // a quote not on its line
    let mut c = cl.clone();
    c.req[0].line += 1;
    assert!(all(&c).iter().any(|x| x.contains("is not on that line")));
}

/// A row that names a limit the requirements give with another figure, a value
/// or a sweep off the requirements', or a row of the wrong kind: each caught.
#[test]
fn a_figure_other_than_the_requirements_fails() {
    let cl = checklist();
    let root = repo_root();
    let unmet = flow::unmet::list().unwrap();
    let with = |edit: &dyn Fn(&mut Vec<spec::SpecTable>)| {
        let mut tables = flow::unmet::tables().unwrap();
        edit(&mut tables);
        problems(&cl, &requirements(), &tables, &unmet, &root)
    };
    let table = |ts: &mut Vec<spec::SpecTable>, b: &str| -> usize { ts.iter().position(|t| t.block.name == b).unwrap() };
    // every figure the checklist holds, moved by one part in a million,
    // in the limit, then in the row's required figure
    let mut n = 0;
    for r in &cl.req {
        for (a, f) in &r.figures {
            let (block, rest) = a.split_once('.').unwrap();
            let p = with(&|ts| {
                let i = table(ts, block);
                let t = &mut ts[i];
                let bump = |x: &mut f64| *x += x.abs().max(1e-30) * 1e-6;
                match rest.split('.').collect::<Vec<_>>().as_slice() {
                    ["params", k] => {
                        let v = t.params[*k].value(false);
                        t.params.insert(k.to_string(), spec::Param::One(v * (1.0 + 1e-6)));
                    }
                    ["conditions", "cload"] => bump(&mut t.conditions.cload),
                    ["conditions", "mc_runs"] => t.conditions.mc_runs += 1,
                    ["conditions", "mc_runs_full"] => t.conditions.mc_runs_full += 1,
                    ["sweeps", k] => bump(&mut t.sweeps.get_mut(*k).unwrap().step),
                    ["corners", c, "vdd"] => bump(&mut t.corners.iter_mut().find(|x| x.name == *c).unwrap().vdd),
                    [id] => bump(&mut t.rows.iter_mut().find(|x| x.id == *id).unwrap().limit),
                    other => panic!("no edit for {other:?}"),
                }
            });
            assert!(p.iter().any(|x| x.contains(a.as_str())), "{a} moved off {f:?}: {p:?}");
            n += 1;
            if let Figure::One(_) = f {
                if !rest.contains('.') {
                    let p = with(&|ts| {
                        let i = table(ts, block);
                        ts[i].rows.iter_mut().find(|x| x.id == rest).unwrap().required = None;
                    });
                    assert!(p.iter().any(|x| x.contains(a.as_str())), "{a} without its required figure: {p:?}");
                }
            }
        }
    }
    assert!(n >= 15, "{n} figures");
    // a compared row turned binding
    let p = with(&|ts| {
        let i = table(ts, "lab3_cap_array");
        ts[i].rows.iter_mut().find(|x| x.id == "iip3_cb_gain").unwrap().kind = spec::Kind::Binding;
    });
    assert!(p.iter().any(|x| x.contains("iip3_cb_gain is a binding row")), "{p:?}");
    // an answer that names nothing
    let mut c = cl.clone();
    c.req[0].answer.push("lab2_biquads.no_such_row".into());
    c.req[1].answer.push("test:crates/flow/tests/limits.rs::no_such_test".into());
    let p = problems(&c, &requirements(), &flow::unmet::tables().unwrap(), &unmet, &root);
    assert!(p.iter().any(|x| x.contains("no row, item or check no_such_row")) && p.iter().any(|x| x.contains("has no fn no_such_test")), "{p:?}");
}

/// A planned row or an unbuilt item missing from the unmet list is caught,
/// one at a time, for every one the checklist names.
#[test]
fn a_planned_row_or_item_missing_from_unmet_fails() {
    let cl = checklist();
    let tables = flow::unmet::tables().unwrap();
    let unmet = flow::unmet::list().unwrap();
    let named: std::collections::BTreeSet<String> = cl.req.iter().flat_map(|r| r.answer.iter().cloned()).collect();
    let mut n = 0;
    for (k, u) in unmet.iter().enumerate() {
        let a = format!("{}.{}", u.block, u.row);
        // a planned block's row, or a pending row of a built one
        let planned_or_unbuilt = u.best == "not built" || u.best.starts_with("not built: ");
        if !named.contains(&a) || !planned_or_unbuilt {
            continue;
        }
        let mut less = unmet.clone();
        less.remove(k);
        let p = problems(&cl, &requirements(), &tables, &less, &repo_root());
        assert!(p.iter().any(|x| x.contains(&a) && x.contains("not in make unmet")), "{a} dropped: {p:?}");
        n += 1;
    }
    // the filter tile planned (15 rows and items), lab3_filter's Monte Carlo
    // row pending
    assert!(n >= 15, "{n} planned rows and unbuilt items checked");
}

/// `make release-check` (`um release-check`) fails while the list holds
/// anything, and says why; it holds the planned labs today.
#[test]
fn release_check_fails_while_the_list_holds_anything() {
    let out = std::process::Command::new(env!("CARGO_BIN_EXE_um")).arg("release-check").output().unwrap();
    let text = String::from_utf8_lossy(&out.stdout);
    assert!(!flow::unmet::list().unwrap().is_empty());
    assert_eq!(out.status.code(), Some(1), "{text}");
    assert!(text.contains("no release while the unmet list holds"), "{text}");
    assert!(text.contains("| lab2_biquads | row | ripple |"), "{text}");
}
