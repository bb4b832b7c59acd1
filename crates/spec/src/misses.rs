//! The known misses (tests/cases/misses.toml): self-made test cases whose
//! outcome differs from their expectation today. Each stays in the suite
//! and is listed here with its reason and when it was found; `.ci/run`
//! prints the list after the unmet list. A corpus test accepts a listed
//! miss, fails on an unlisted one, and fails on a listed one that now meets
//! its expectation (so the list stays true).

use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::path::Path;

pub const FILE: &str = "tests/cases/misses.toml";

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Miss {
    /// a test fn marked `#[ignore = "known miss: <reason>"]`: `file::fn`
    #[serde(default)]
    pub test: Option<String>,
    /// a corpus case: `<folder under tests/cases>/<file>` (`lab1/x.spice`,
    /// `hostile/y.spice`, `student_z.spice`)
    #[serde(default)]
    pub case: Option<String>,
    pub reason: String,
    /// when it was found: a date, and the commit
    pub found: String,
}

impl Miss {
    /// What it names: the test or the case.
    pub fn name(&self) -> &str {
        self.test.as_deref().or(self.case.as_deref()).unwrap_or("")
    }
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    #[serde(default)]
    miss: Vec<Miss>,
}

/// Read the list from its text: each entry names exactly one test or case,
/// once, with a reason and a date.
pub fn parse(text: &str) -> Result<Vec<Miss>> {
    let f: File = toml::from_str(text).context("the known misses do not parse")?;
    let mut seen = std::collections::BTreeSet::new();
    for m in &f.miss {
        if m.test.is_some() == m.case.is_some() {
            bail!("a known miss names exactly one `test` or `case`: {m:?}");
        }
        if m.reason.trim().is_empty() || m.found.trim().is_empty() {
            bail!("{}: a known miss gives its reason and when it was found", m.name());
        }
        if !seen.insert(m.name().to_string()) {
            bail!("{} is listed twice", m.name());
        }
    }
    Ok(f.miss)
}

/// The list of the repository at `root`; missing or garbled is an error.
pub fn load(root: &Path) -> Result<Vec<Miss>> {
    let p = root.join(FILE);
    let text = std::fs::read_to_string(&p).with_context(|| format!("cannot read {}", p.display()))?;
    parse(&text).with_context(|| format!("reading {}", p.display()))
}

/// A corpus case's outcome against the list: `Ok(None)` it met its
/// expectation and is not listed, `Ok(Some(reason))` a listed miss that
/// still misses, `Err` an unlisted miss or a listed case that now meets its
/// expectation (take it off the list).
pub fn judge(list: &[Miss], case: &str, miss: Option<&str>) -> std::result::Result<Option<String>, String> {
    let listed = list.iter().find(|m| m.case.as_deref() == Some(case));
    match (miss, listed) {
        (None, None) => Ok(None),
        (Some(_), Some(m)) => Ok(Some(m.reason.clone())),
        (Some(why), None) => Err(format!("{case}: {why} (not a known miss: fix it, or list it in {FILE} with its reason)")),
        (None, Some(m)) => Err(format!("{case} now meets its expectation but {FILE} lists it as a known miss ({}): take it off the list", m.reason)),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const TWO: &str = "[[miss]]\ncase = \"lab1/a.spice\"\nreason = \"slow\"\nfound = \"2026-12-18\"\n\n[[miss]]\ntest = \"lab1::x\"\nreason = \"r\"\nfound = \"2026-12-18\"\n";

    #[test]
    fn the_list_reads_and_refuses_what_is_not_an_entry() {
        let l = parse(TWO).unwrap();
        assert_eq!(l.iter().map(Miss::name).collect::<Vec<_>>(), ["lab1/a.spice", "lab1::x"]);
        assert!(parse("").unwrap().is_empty());
        for (bad, why) in [
            ("[[miss]]\nreason = \"r\"\nfound = \"d\"\n", "exactly one"),
            ("[[miss]]\ncase = \"a\"\ntest = \"b\"\nreason = \"r\"\nfound = \"d\"\n", "exactly one"),
            ("[[miss]]\ncase = \"a\"\nreason = \"\"\nfound = \"d\"\n", "reason"),
            ("[[miss]]\ncase = \"a\"\nreason = \"r\"\n", "do not parse"),
            ("[[miss]]\ncase = \"a\"\nreason = \"r\"\nfound = \"d\"\nwhy = \"x\"\n", "do not parse"),
            (&format!("{TWO}{TWO}"), "listed twice"),
            ("[[miss\n", "do not parse"),
        ] {
            let e = format!("{:#}", parse(bad).unwrap_err());
            assert!(e.contains(why), "{bad:?}: {e}");
        }
    }

    /// The four outcomes: met and unlisted passes, a listed miss is
    /// accepted with its reason, an unlisted miss fails, a listed case that
    /// now meets its expectation fails.
    #[test]
    fn a_case_against_the_list() {
        let l = parse(TWO).unwrap();
        assert_eq!(judge(&l, "lab1/b.spice", None), Ok(None));
        assert_eq!(judge(&l, "lab1/a.spice", Some("graded pass")), Ok(Some("slow".into())));
        assert!(judge(&l, "lab1/b.spice", Some("graded pass")).unwrap_err().contains("not a known miss"));
        assert!(judge(&l, "lab1/a.spice", None).unwrap_err().contains("take it off the list"));
        // a test entry is not a case entry
        assert!(judge(&l, "lab1::x", Some("x")).is_err());
    }
}
