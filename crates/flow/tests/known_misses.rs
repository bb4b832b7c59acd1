//! The known misses (tests/known_misses.md) and the tests marked
//! `#[ignore = "known miss: ..."]` name each other: no failing test is
//! hidden by a mark the list does not show, and no listed test is gone.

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

/// The `test` column of the list's table (a cell naming `file::test`).
fn listed(md: &str) -> BTreeSet<String> {
    md.lines()
        .filter(|l| l.starts_with("| ") && !l.starts_with("| test |"))
        .filter_map(|l| l.split('|').nth(1).map(|c| c.trim().trim_matches('`').to_string()))
        .filter(|c| c.contains("::"))
        .collect()
}

#[test]
fn the_list_and_the_marks_agree() {
    let root = flow::repo_root();
    let md = std::fs::read_to_string(root.join("tests/known_misses.md")).expect("tests/known_misses.md");
    assert!(md.contains("| test | reason |"), "the list has lost its table");
    assert_eq!(marked(&root), listed(&md));
}

#[test]
fn the_readers_see_a_mark_and_a_row() {
    let md = "| test | reason |\n|---|---|\n| `lab1::x` | slow |\n| a find in README.md | no test |\n";
    assert_eq!(listed(md), BTreeSet::from(["lab1::x".to_string()]));
}
