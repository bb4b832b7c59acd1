//! The known misses (tests/cases/misses.toml, its `test` entries) and the
//! tests marked `#[ignore = "known miss: ..."]` name each other: no failing
//! test is hidden by a mark the list does not show, and no listed test is
//! gone. Its `case` entries name corpus files that exist.

use std::collections::BTreeSet;
use std::path::Path;

/// `file::test` of every test fn marked ignore under crates/*/tests.
fn marked(root: &Path) -> BTreeSet<String> {
    let mut out = BTreeSet::new();
    for krate in std::fs::read_dir(root.join("crates")).unwrap() {
        let dir = krate.unwrap().path().join("tests");
        let Ok(files) = std::fs::read_dir(&dir) else { continue };
        for f in files {
            let p = f.unwrap().path();
            if p.extension().is_none_or(|e| e != "rs") {
                continue;
            }
            let text = std::fs::read_to_string(&p).unwrap();
            let lines: Vec<&str> = text.lines().collect();
            for (i, l) in lines.iter().enumerate() {
                if !l.trim_start().starts_with("#[ignore") {
                    continue;
                }
                assert!(l.contains("known miss:"), "{}:{}: an ignore mark that is not a known miss: {l}", p.display(), i + 1);
                let f = lines[i + 1..].iter().find_map(|x| x.trim_start().strip_prefix("fn ")).unwrap_or_else(|| panic!("{}:{}: no fn after the mark", p.display(), i + 1));
                let name = f.split('(').next().unwrap();
                out.insert(format!("{}::{name}", p.file_stem().unwrap().to_string_lossy()));
            }
        }
    }
    out
}

/// The `test` entries of the list.
fn listed(misses: &[spec::misses::Miss]) -> BTreeSet<String> {
    misses.iter().filter_map(|m| m.test.clone()).collect()
}

#[test]
fn the_list_and_the_marks_agree() {
    let root = flow::repo_root();
    let misses = spec::misses::load(&root).unwrap_or_else(|e| panic!("{e:#}"));
    assert_eq!(marked(&root), listed(&misses));
    for c in misses.iter().filter_map(|m| m.case.as_deref()) {
        assert!(root.join("tests/cases").join(c).is_file(), "{}: case {c} is not a file under tests/cases", spec::misses::FILE);
    }
}

#[test]
fn the_readers_see_a_mark_and_an_entry() {
    let l = spec::misses::parse("[[miss]]\ntest = \"lab1::x\"\nreason = \"slow\"\nfound = \"2026-12-18\"\n[[miss]]\ncase = \"lab1/a.spice\"\nreason = \"r\"\nfound = \"d\"\n").unwrap();
    assert_eq!(listed(&l), BTreeSet::from(["lab1::x".to_string()]));
}
