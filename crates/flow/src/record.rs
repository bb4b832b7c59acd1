//! Who made a run: each JSON the flow writes (build/<block>/pre.json,
//! post.json, post_<mode>.json, signoff.json, pvt.json, va.json) carries a
//! `run` record beside what it holds: the command, the repository's commit
//! with whether its tree held uncommitted changes, and the UTC date. The
//! datasheet names the run of each section from these records, so `um
//! datasheet <block>` renders the same lines from the same runs; a JSON
//! without one (an older run) renders as "run not recorded", and `make`
//! delivers no datasheet with such a section (`crate::deliver`).

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::Path;
use std::process::Command;

/// What the datasheet says of a JSON without a record.
pub const NOT_RECORDED: &str = "run not recorded";

/// One run's record.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Run {
    /// the command line of the process that wrote the JSON, its program by
    /// file name (`um build lab1_ota --datasheet datasheets/lab1_ota.md`;
    /// a test binary's name where a test made the run)
    pub command: String,
    /// the repository's HEAD when the run was made, 40 hex digits
    pub commit: String,
    /// the tree differed from HEAD outside datasheets/ (tracked changes or
    /// files git does not ignore): the run's sources were not the commit's
    pub dirty: bool,
    /// when the JSON was written, UTC, RFC 3339 to the second
    /// (`2026-12-18T11:30:10Z`)
    pub date: String,
}

impl Run {
    /// A record of this process's run now, in the repository at `root`.
    /// No commit to name (no git, not a checkout) is an error: a run that
    /// cannot say what it ran is not recorded as if it could.
    pub fn now(root: &Path) -> Result<Run> {
        let mut args = std::env::args();
        let prog = args.next().map(|a| Path::new(&a).file_name().map(|f| f.to_string_lossy().into_owned()).unwrap_or(a)).unwrap_or_default();
        let command = std::iter::once(prog).chain(args).collect::<Vec<_>>().join(" ");
        let git = |args: &[&str]| -> Result<String> {
            let out = Command::new("git").arg("-C").arg(root).args(args).output().with_context(|| format!("cannot run git in {} to name the run's commit", root.display()))?;
            if !out.status.success() {
                bail!("git {} in {} failed: {}", args.join(" "), root.display(), String::from_utf8_lossy(&out.stderr).trim());
            }
            Ok(String::from_utf8_lossy(&out.stdout).into_owned())
        };
        let commit = git(&["rev-parse", "HEAD"])?.trim().to_string();
        // datasheets/ is what `make` itself writes, block after block: a
        // datasheet it rewrote is not a change to the sources the run ran
        let dirty = !git(&["status", "--porcelain", "--", ".", ":(exclude)datasheets"])?.trim().is_empty();
        let date = chrono::Utc::now().to_rfc3339_opts(chrono::SecondsFormat::Secs, true);
        let r = Run { command, commit, dirty, date };
        r.check()?;
        Ok(r)
    }

    /// The record's form: a command, a 40-digit commit, an RFC 3339 UTC date.
    pub fn check(&self) -> Result<()> {
        if self.command.trim().is_empty() {
            bail!("a run record with no command");
        }
        if self.commit.len() != 40 || !self.commit.chars().all(|c| c.is_ascii_hexdigit()) {
            bail!("run record: commit {:?} is not 40 hex digits", self.commit);
        }
        self.utc()?;
        Ok(())
    }

    fn utc(&self) -> Result<chrono::DateTime<chrono::Utc>> {
        if !self.date.ends_with('Z') {
            bail!("run record: date {:?} is not in UTC (RFC 3339, ending in Z)", self.date);
        }
        Ok(chrono::DateTime::parse_from_rfc3339(&self.date).with_context(|| format!("run record: date {:?} is not RFC 3339", self.date))?.with_timezone(&chrono::Utc))
    }

    /// As the datasheet gives it: `` `um build ota5t` at 0010dbb, 2026-12-18
    /// 08:14 UTC ``, with ` + uncommitted changes` after the commit where
    /// the tree was dirty. A record out of form says so rather than
    /// passing for one.
    pub fn shown(&self) -> String {
        match (self.check(), self.utc()) {
            (Ok(()), Ok(d)) => format!("`{}` at {}{}, {}", self.command, &self.commit[..7], if self.dirty { " + uncommitted changes" } else { "" }, d.format("%Y-%m-%d %H:%M UTC")),
            (Err(e), _) | (_, Err(e)) => format!("run record out of form ({e})"),
        }
    }
}

/// The datasheet's words for a JSON's record, or `NOT_RECORDED`.
pub fn shown(r: Option<&Run>) -> String {
    r.map(Run::shown).unwrap_or_else(|| NOT_RECORDED.into())
}

/// `value` as pretty JSON with `run` beside its own keys (it must be an
/// object; one with a `run` key of its own is refused).
pub fn to_json_with<T: Serialize>(value: &T, run: &Run) -> Result<String> {
    let mut v = serde_json::to_value(value)?;
    let obj = v.as_object_mut().context("a run record goes beside the keys of a JSON object")?;
    if obj.contains_key("run") {
        bail!("the JSON already has a run key");
    }
    obj.insert("run".into(), serde_json::to_value(run)?);
    Ok(serde_json::to_string_pretty(&v)?)
}

/// Write `value` to `path` with this process's run record (`Run::now`).
pub fn write_with_run<T: Serialize>(path: &Path, value: &T) -> Result<Run> {
    let run = Run::now(&crate::repo_root())?;
    std::fs::write(path, to_json_with(value, &run)?).with_context(|| format!("cannot write {}", path.display()))?;
    Ok(run)
}

/// The run record of a JSON the flow wrote: `None` when the file is not
/// there or has no record (an older run); an error naming the file when it
/// does not parse or its record is out of form.
pub fn read_run(path: &Path) -> Result<Option<Run>> {
    #[derive(Deserialize)]
    struct Only {
        #[serde(default)]
        run: Option<Run>,
    }
    let r: Option<Only> = crate::read_json(path)?;
    let run = r.and_then(|o| o.run);
    if let Some(x) = &run {
        x.check().with_context(|| format!("{}", path.display()))?;
    }
    Ok(run)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn run(dirty: bool) -> Run {
        Run { command: "um build ota5t".into(), commit: "0010dbb8c0ffee0010dbb8c0ffee0010dbb8c0ff".into(), dirty, date: "2026-12-18T08:14:59Z".into() }
    }

    /// This checkout's record: the command is this test binary's, the
    /// commit HEAD's, the date now and in UTC.
    #[test]
    fn a_record_of_this_run() {
        let r = Run::now(&crate::repo_root()).unwrap();
        r.check().unwrap();
        let head = Command::new("git").arg("-C").arg(crate::repo_root()).args(["rev-parse", "HEAD"]).output().unwrap();
        assert_eq!(r.commit, String::from_utf8_lossy(&head.stdout).trim());
        assert!(r.date.ends_with('Z'), "{}", r.date);
        // not a checkout: no record, an error naming git
        let d = std::env::temp_dir().join(format!("um-record-nogit-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        let e = format!("{:#}", Run::now(&d).unwrap_err());
        assert!(e.contains("git"), "{e}");
        std::fs::remove_dir_all(&d).ok();
    }

    #[test]
    fn shown_names_command_commit_changes_and_date() {
        assert_eq!(run(false).shown(), "`um build ota5t` at 0010dbb, 2026-12-18 08:14 UTC");
        assert_eq!(run(true).shown(), "`um build ota5t` at 0010dbb + uncommitted changes, 2026-12-18 08:14 UTC");
        assert_eq!(shown(None), NOT_RECORDED);
        for bad in [Run { commit: "0010dbb".into(), ..run(false) }, Run { date: "2026-12-18T09:14:59+01:00".into(), ..run(false) }, Run { date: "yesterday".into(), ..run(false) }, Run { command: " ".into(), ..run(false) }] {
            assert!(bad.check().is_err(), "{bad:?}");
            assert!(bad.shown().starts_with("run record out of form"), "{}", bad.shown());
        }
    }

    /// The record goes beside a JSON's own keys and reads back; a file
    /// without one reads as none; a record out of form is an error naming
    /// the file.
    #[test]
    fn the_record_reads_back_from_the_json() {
        let d = std::env::temp_dir().join(format!("um-record-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        let p = d.join("pre.json");
        let value = serde_json::json!({"block": "ota5t", "grades": []});
        std::fs::write(&p, to_json_with(&value, &run(true)).unwrap()).unwrap();
        assert_eq!(read_run(&p).unwrap(), Some(run(true)));
        let back: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&p).unwrap()).unwrap();
        assert_eq!(back["block"], "ota5t");
        std::fs::write(&p, serde_json::to_string(&value).unwrap()).unwrap();
        assert_eq!(read_run(&p).unwrap(), None);
        assert_eq!(read_run(&d.join("none.json")).unwrap(), None);
        std::fs::write(&p, to_json_with(&value, &Run { commit: "x".into(), ..run(false) }).unwrap()).unwrap();
        assert!(format!("{:#}", read_run(&p).unwrap_err()).contains("pre.json"));
        assert!(to_json_with(&serde_json::json!([1]), &run(false)).is_err());
        assert!(to_json_with(&serde_json::json!({"run": 1}), &run(false)).is_err());
        std::fs::remove_dir_all(&d).ok();
    }
}
