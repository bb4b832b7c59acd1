//! The gradebook (`umcheck --class`), run as course staff run it, on the
//! class of tests/cases/class/class.toml against lab 1's table cut to its
//! tt corner and 6 Monte Carlo draws (the manifest says why):
//!   - one run grades every member into one CSV row each, with the verdict
//!     and reason the manifest gives: a refusal, an ngspice crash (a
//!     stand-in for ngspice that crashes on one member) and a run stopped
//!     at a count bound are rows like the others; the CSV's columns are the
//!     table's binding rows (figure, pass) and stretch rows (figure);
//!   - a run killed while it grades, then run again, grades only what has
//!     no stored result (the stored ones untouched), and writes the same
//!     bytes as the one run; a member changed since is graded again, alone;
//!   - the class as 3 shards under GNU parallel (one ngspice at a time in
//!     each), merged, is the one run's gradebook byte for byte;
//!   - a stored result cut short is not taken (graded again);
//!   - a merge that lacks a shard or reads a garbled one, and a class folder
//!     that is not there, write nothing and exit 2.

use serde::Deserialize;
use std::path::{Path, PathBuf};
use std::os::unix::process::CommandExt;
use std::process::{Command, Output, Stdio};

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Member {
    name: String,
    from: String,
    verdict: String,
    #[serde(default)]
    reason_has: Option<String>,
    #[serde(default)]
    fails: Vec<String>,
}

#[derive(Debug, Deserialize)]
struct Manifest {
    member: Vec<Member>,
}

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).ancestors().nth(2).unwrap().to_path_buf()
}

fn manifest() -> Vec<Member> {
    let p = root().join("tests/cases/class/class.toml");
    toml::from_str::<Manifest>(&std::fs::read_to_string(&p).unwrap()).unwrap_or_else(|e| panic!("{}: {e}", p.display())).member
}

/// The test's folder: the cut table in a copy of the repository's specs and
/// benches, the class, the ngspice stand-in.
struct Lay {
    base: PathBuf,
    class: PathBuf,
    table: PathBuf,
    path_env: String,
}

/// Lab 1's table cut to tt and 6 draws, in the folder root/specs under `base`, beside a
/// copy of its benches (a table's benches are found from its folder).
fn cut_table(base: &Path) -> PathBuf {
    let r = base.join("root");
    for sub in ["lab1_ota", "common"] {
        let to = r.join("benches").join(sub);
        std::fs::create_dir_all(&to).unwrap();
        for e in std::fs::read_dir(root().join("benches").join(sub)).unwrap() {
            let p = e.unwrap().path();
            if p.is_file() {
                std::fs::copy(&p, to.join(p.file_name().unwrap())).unwrap();
            }
        }
    }
    let text = std::fs::read_to_string(root().join("specs/lab1_ota.toml")).unwrap();
    let mut t: toml::Table = text.parse().unwrap();
    let corners = t.get_mut("corners").and_then(|c| c.as_array_mut()).unwrap();
    corners.retain(|c| c.get("name").and_then(|n| n.as_str()) == Some("tt"));
    assert_eq!(corners.len(), 1);
    if let Some(x) = t.get_mut("extraction").and_then(|x| x.as_table_mut()) {
        x.insert("corners".into(), toml::Value::Array(vec![toml::Value::String("tt".into())]));
    }
    let cond = t.get_mut("conditions").and_then(|c| c.as_table_mut()).unwrap();
    cond.insert("mc_runs".into(), toml::Value::Integer(6));
    cond.insert("mc_runs_full".into(), toml::Value::Integer(6));
    let p = r.join("specs/lab1_ota.toml");
    std::fs::create_dir_all(p.parent().unwrap()).unwrap();
    std::fs::write(&p, format!("# lab 1's table cut to tt and 6 draws by crates/checker/tests/gradebook.rs\n{}", toml::to_string(&t).unwrap())).unwrap();
    // the milestone's frozen copy, which loading the table reads
    let ms = r.join("specs/milestones");
    std::fs::create_dir_all(&ms).unwrap();
    std::fs::copy(root().join("specs/milestones/lab1_ota.toml"), ms.join("lab1_ota.toml")).unwrap();
    p
}

/// A stand-in for ngspice, first on PATH: it crashes (SIGSEGV) on a deck
/// whose included circuit holds an instance named XMCRASH, and runs the
/// real ngspice on every other deck.
fn stand_in(base: &Path) -> String {
    let real = std::env::var_os("PATH")
        .and_then(|p| std::env::split_paths(&p).map(|d| d.join("ngspice")).find(|f| f.is_file()))
        .expect("ngspice is on PATH (scripts/setup installs it)");
    let bin = base.join("bin");
    std::fs::create_dir_all(&bin).unwrap();
    let script = format!(
        "#!/bin/sh\n# the gradebook test's stand-in for ngspice (crates/checker/tests/gradebook.rs): crashes on\n# a circuit holding XMCRASH (tests/cases/class/marked_crash.spice), runs the real one otherwise\nfor f in $(sed -n 's/^\\.include \"\\(.*\\)\"$/\\1/p' deck.cir); do\n  if grep -qi '^xmcrash ' \"$f\"; then kill -SEGV $$; fi\ndone\nexec '{}' \"$@\"\n",
        real.display()
    );
    let p = bin.join("ngspice");
    std::fs::write(&p, script).unwrap();
    use std::os::unix::fs::PermissionsExt;
    std::fs::set_permissions(&p, std::fs::Permissions::from_mode(0o755)).unwrap();
    format!("{}:{}", bin.display(), std::env::var("PATH").unwrap_or_default())
}

fn lay(name: &str) -> Lay {
    let base = root().join("build/tests").join(name);
    let _ = std::fs::remove_dir_all(&base);
    let class = base.join("class");
    for m in manifest() {
        let to = class.join(&m.name);
        std::fs::create_dir_all(to.parent().unwrap()).unwrap();
        std::fs::copy(root().join("tests/cases").join(&m.from), &to).unwrap_or_else(|e| panic!("{}: {e}", m.from));
    }
    std::fs::write(class.join("notes.txt"), "not a netlist\n").unwrap();
    let table = cut_table(&base);
    let path_env = stand_in(&base);
    Lay { base, class, table, path_env }
}

fn umcheck(l: &Lay, args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_umcheck")).args(args).env("PATH", &l.path_env).stdin(Stdio::null()).output().unwrap()
}

fn s(p: &Path) -> &str {
    p.to_str().unwrap()
}

fn read(p: &Path) -> Vec<u8> {
    std::fs::read(p).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
}

/// The stored results (not the files being written).
fn stored(dir: &Path) -> Vec<(PathBuf, std::time::SystemTime, Vec<u8>)> {
    let mut v: Vec<_> = std::fs::read_dir(dir)
        .map(|rd| rd.filter_map(|e| e.ok()).map(|e| e.path()).filter(|p| !p.file_name().unwrap().to_string_lossy().starts_with('.') && p.extension().is_some_and(|x| x == "json")).collect())
        .unwrap_or_default();
    v.sort();
    v.into_iter().map(|p| (p.clone(), std::fs::metadata(&p).unwrap().modified().unwrap(), read(&p))).collect()
}

#[test]
fn a_class_is_graded_resumed_and_sharded_into_one_gradebook() {
    let l = lay("gradebook");
    let members = manifest();
    let out = l.base.join("one/gradebook.csv");
    let o = umcheck(&l, &["--class", s(&l.class), "--spec", s(&l.table), "--jobs", "2", "--out", s(&out)]);
    let err = String::from_utf8_lossy(&o.stderr);
    assert!(o.status.success(), "{err}");
    // the progress line
    assert!(err.contains(&format!("graded {0}/{0}: 2 pass, 3 fail, 2 refused", members.len())), "{err}");
    assert!(err.contains("left out") && err.contains("notes.txt"), "{err}");
    let csv_bytes = read(&out);
    let json_bytes = read(&out.with_extension("json"));
    let g: checker::gradebook::Gradebook = serde_json::from_slice(&json_bytes).unwrap();
    assert_eq!(g.left_out, vec!["notes.txt".to_string()]);
    let text = String::from_utf8(csv_bytes.clone()).unwrap();
    let mut rdr = csv::Reader::from_reader(text.as_bytes());
    let head: Vec<String> = rdr.headers().unwrap().iter().map(String::from).collect();
    // the columns: file, sha256, verdict; each binding row's worst figure
    // and pass; each stretch row's figure; the reason
    let t = spec::SpecTable::load(&l.table).unwrap();
    let mut want = vec!["file".to_string(), "sha256".into(), "verdict".into()];
    for r in t.rows.iter().filter(|r| r.built()) {
        let unit = if r.unit.is_empty() { String::new() } else { format!(" [{}]", r.unit) };
        match r.kind {
            spec::Kind::Binding => want.extend([format!("{}{unit}", r.id), format!("{} pass", r.id)]),
            spec::Kind::Stretch => want.push(format!("{}{unit}", r.id)),
            _ => {}
        }
    }
    want.push("reason".into());
    assert_eq!(head, want);
    let rows: Vec<Vec<String>> = rdr.records().map(|r| r.unwrap().iter().map(String::from).collect()).collect();
    assert_eq!(rows.len(), members.len(), "one row per member");
    let col = |name: &str| head.iter().position(|h| h == name).unwrap_or_else(|| panic!("no column {name}"));
    for (m, row) in members.iter().zip(&rows) {
        assert_eq!(row[0], m.name, "rows in the class's order");
        assert_eq!(row[1], checker::gradebook::sha256_hex(&read(&l.class.join(&m.name))), "{}", m.name);
        assert_eq!(row[2], m.verdict, "{}: {row:?}", m.name);
        let reason = &row[col("reason")];
        if let Some(w) = &m.reason_has {
            assert!(reason.contains(w.as_str()), "{}: reason {reason:?} lacks {w:?}", m.name);
        }
        if m.verdict == "pass" {
            assert!(reason.is_empty(), "{}: {reason}", m.name);
        }
        for r in t.rows.iter().filter(|r| r.built() && r.kind == spec::Kind::Binding) {
            let pass = &row[col(&format!("{} pass", r.id))];
            let fig = &row[col(&format!("{}{}", r.id, if r.unit.is_empty() { String::new() } else { format!(" [{}]", r.unit) }))];
            match m.verdict.as_str() {
                "refused" => assert!(pass.is_empty() && fig.is_empty(), "{}: a refused netlist has no figures", m.name),
                "pass" => assert!(pass == "pass" && fig.parse::<f64>().is_ok(), "{} {}: {pass} {fig}", m.name, r.id),
                _ if m.fails.contains(&r.id) => assert_eq!(pass, "fail", "{} {}", m.name, r.id),
                _ => {}
            }
            // the figure is the row's worst over its grades, from the JSON
            if let Some(e) = g.submissions.iter().find(|e| e.file == m.name) {
                let grades: Vec<spec::Grade> = serde_json::from_value(e.report["grades"].clone()).unwrap_or_default();
                let mine: Vec<&spec::Grade> = grades.iter().filter(|x| x.row == r.id).collect();
                if !mine.is_empty() && mine.iter().all(|x| x.value.is_some()) {
                    let least = mine.iter().min_by(|a, b| a.margin.unwrap().total_cmp(&b.margin.unwrap())).unwrap();
                    assert_eq!(fig.parse::<f64>().ok(), least.value, "{} {}", m.name, r.id);
                }
            }
        }
    }
    // nothing of where it ran
    let j = String::from_utf8_lossy(&json_bytes);
    assert!(!j.contains(s(&l.base)) && !j.contains("/build/"), "a path in the JSON");

    // interrupted: killed (with its ngspice) once three results are stored
    let out2 = l.base.join("again/gradebook.csv");
    let results = l.base.join("again/gradebook.runs/results");
    let mut child = Command::new(env!("CARGO_BIN_EXE_umcheck"))
        .args(["--class", s(&l.class), "--spec", s(&l.table), "--jobs", "1", "--out", s(&out2)])
        .env("PATH", &l.path_env)
        .stdin(Stdio::null())
        .stdout(Stdio::null())
        .stderr(Stdio::null())
        .process_group(0)
        .spawn()
        .unwrap();
    let mut polls = 0;
    while stored(&results).len() < 3 {
        assert!(child.try_wait().unwrap().is_none(), "the run ended before it was interrupted");
        polls += 1;
        assert!(polls < 60_000, "no three results stored");
        std::thread::sleep(std::time::Duration::from_millis(10));
    }
    let k = Command::new("kill").args(["-KILL", "--", &format!("-{}", child.id())]).status().unwrap();
    assert!(k.success());
    let _ = child.wait();
    let before = stored(&results);
    assert!(before.len() >= 3 && before.len() < members.len(), "interrupted with {} of {} stored", before.len(), members.len());
    assert!(!out2.exists(), "an interrupted run wrote no gradebook");
    let o = umcheck(&l, &["--class", s(&l.class), "--spec", s(&l.table), "--jobs", "1", "--out", s(&out2)]);
    let err = String::from_utf8_lossy(&o.stderr);
    assert!(o.status.success(), "{err}");
    assert!(err.contains(&format!("graded {0}/{0} ({1} from earlier runs)", members.len(), before.len())), "{err}");
    let after = stored(&results);
    assert_eq!(after.len(), members.len());
    for b in &before {
        assert!(after.contains(b), "{} was graded again", b.0.display());
    }
    assert_eq!(read(&out2), csv_bytes, "the resumed CSV is the one run's");
    assert_eq!(read(&out2.with_extension("json")), json_bytes, "the resumed JSON is the one run's");
    // a stored result cut short (garbled) is not taken: graded again, alone
    let (cut, _, whole) = after.iter().find(|(_, _, b)| String::from_utf8_lossy(b).contains("\"file\": \"a_refused_include.spice\"")).expect("the refusal's stored result");
    std::fs::write(cut, &whole[..whole.len() / 2]).unwrap();
    let o = umcheck(&l, &["--class", s(&l.class), "--spec", s(&l.table), "--jobs", "1", "--out", s(&out2)]);
    let err = String::from_utf8_lossy(&o.stderr);
    assert!(o.status.success() && err.contains(&format!("graded {0}/{0} ({1} from earlier runs)", members.len(), members.len() - 1)), "{err}");
    assert_eq!(read(cut), *whole);
    assert_eq!(read(&out2), csv_bytes);
    // a member changed since is graded again, alone
    let changed = l.class.join(&members[0].name);
    let mut bytes = read(&changed);
    bytes.extend_from_slice(b"* handed in again\n");
    std::fs::write(&changed, bytes).unwrap();
    let o = umcheck(&l, &["--class", s(&l.class), "--spec", s(&l.table), "--jobs", "1", "--out", s(&out2)]);
    let err = String::from_utf8_lossy(&o.stderr);
    assert!(o.status.success() && err.contains(&format!("graded {0}/{0} ({1} from earlier runs)", members.len(), members.len() - 1)), "{err}");
    assert_ne!(read(&out2), csv_bytes, "the changed member's hash is its new one");
    std::fs::copy(root().join("tests/cases").join(&members[0].from), &changed).unwrap();

    // three shards under GNU parallel, one ngspice at a time in each, merged
    let shards = l.base.join("shards");
    std::fs::create_dir_all(&shards).unwrap();
    let o = Command::new("parallel")
        .args(["--will-cite", "--halt", "now,fail=1", "-j", "3", env!("CARGO_BIN_EXE_umcheck"), "--class", s(&l.class), "--spec", s(&l.table), "--jobs", "1", "--shard", "{}/3", "--out"])
        .arg(format!("{}/shard{{}}.csv", s(&shards)))
        .args([":::", "0", "1", "2"])
        .env("PATH", &l.path_env)
        // its own folder, in the test's (not HOME, which CI leaves empty)
        .env("PARALLEL_HOME", l.base.join("parallel_home"))
        .stdin(Stdio::null())
        .output()
        .expect("GNU parallel is installed (scripts/setup installs it)");
    assert!(o.status.success(), "parallel: {}", String::from_utf8_lossy(&o.stderr));
    let merged = l.base.join("merged/gradebook.csv");
    let parts: Vec<String> = (0..3).map(|i| format!("{}/shard{i}.json", s(&shards))).collect();
    let mut args = vec!["--merge"];
    args.extend(parts.iter().map(String::as_str));
    args.extend(["--out", s(&merged)]);
    let o = umcheck(&l, &args);
    assert!(o.status.success(), "{}", String::from_utf8_lossy(&o.stderr));
    assert_eq!(read(&merged), csv_bytes, "the merged CSV is the one run's");
    assert_eq!(read(&merged.with_extension("json")), json_bytes, "the merged JSON is the one run's");
    // each shard graded its own slice only
    for (i, p) in parts.iter().enumerate() {
        let g = checker::gradebook::read(Path::new(p)).unwrap();
        assert_eq!(g.shard, Some(checker::gradebook::Shard { index: i, count: 3 }));
        let want: Vec<&String> = g.class_files.iter().skip(i).step_by(3).collect();
        assert_eq!(g.submissions.iter().map(|e| &e.file).collect::<Vec<_>>(), want);
    }

    // a merge without every shard, and a class that is not there: exit 2,
    // nothing written
    let bad = l.base.join("bad/gradebook.csv");
    let o = umcheck(&l, &["--merge", &parts[0], &parts[2], "--out", s(&bad)]);
    assert_eq!(o.status.code(), Some(2));
    assert!(String::from_utf8_lossy(&o.stderr).contains("shard 1/3 missing"), "{}", String::from_utf8_lossy(&o.stderr));
    let garbled = l.base.join("bad/shard1.json");
    std::fs::create_dir_all(garbled.parent().unwrap()).unwrap();
    std::fs::write(&garbled, &read(Path::new(&parts[1]))[..100]).unwrap();
    let o = umcheck(&l, &["--merge", &parts[0], s(&garbled), &parts[2], "--out", s(&bad)]);
    assert_eq!(o.status.code(), Some(2));
    assert!(String::from_utf8_lossy(&o.stderr).contains("is not a gradebook's JSON"), "{}", String::from_utf8_lossy(&o.stderr));
    let o = umcheck(&l, &["--class", s(&l.base.join("no_such_class")), "--spec", s(&l.table), "--out", s(&bad)]);
    assert_eq!(o.status.code(), Some(2));
    assert!(!bad.exists() && !bad.with_extension("json").exists());
}

/// The table's hash moves with the table, a bench and a shared bench file,
/// so that no grade stored under one is taken for another.
#[test]
fn the_table_hash_follows_the_table_and_its_benches() {
    let base = root().join("build/tests/gradebook_hash");
    let _ = std::fs::remove_dir_all(&base);
    let p = cut_table(&base);
    let h = |p: &Path| checker::gradebook::table_hash(p, &spec::SpecTable::load(p).unwrap()).unwrap();
    let h0 = h(&p);
    assert_eq!(h0, h(&p), "the same table, the same hash");
    for f in [p.clone(), base.join("root/benches/lab1_ota/slew.sp"), base.join("root/benches/common/dc_cm_helper.sp")] {
        let was = read(&f);
        let mut more = was.clone();
        more.extend_from_slice(if f.extension().is_some_and(|x| x == "toml") { b"\n# one more line\n" } else { b"\n* one more line\n" });
        std::fs::write(&f, &more).unwrap();
        assert_ne!(h(&p), h0, "{} changed, the hash did not", f.display());
        std::fs::write(&f, &was).unwrap();
        assert_eq!(h(&p), h0);
    }
}

/// The spine's student cases (tests/cases/student_*.spice graded against
/// ota5t's table, each with its `* expect:` line) graded as one class: its
/// gradebook is written (build/tests/gradebook_spine/gradebook.csv) and each
/// row's verdict is the case's (pass; fail, the named row's pass column
/// fail; refused, the reason holding the named words). crates/checker/tests/
/// cases.rs grades the same cases one umcheck at a time.
#[test]
fn the_spine_cases_are_one_gradebook() {
    let base = root().join("build/tests/gradebook_spine");
    let _ = std::fs::remove_dir_all(&base);
    let class = base.join("class");
    std::fs::create_dir_all(&class).unwrap();
    let mut want = Vec::new();
    for e in std::fs::read_dir(root().join("tests/cases")).unwrap() {
        let p = e.unwrap().path();
        let name = p.file_name().unwrap().to_string_lossy().into_owned();
        if !name.starts_with("student_") {
            continue;
        }
        let text = std::fs::read_to_string(&p).unwrap();
        let mut lines = text.lines();
        let expect = lines.next().and_then(|l| l.strip_prefix("* expect:")).unwrap_or_else(|| panic!("{name} lacks its `* expect:` line")).trim().to_string();
        if lines.next().is_some_and(|l| l.starts_with("* spec:")) {
            continue; // another table's case
        }
        std::fs::copy(&p, class.join(&name)).unwrap();
        want.push((name, expect));
    }
    want.sort();
    assert!(want.len() >= 10, "{want:?}");
    let out = base.join("gradebook.csv");
    let o = Command::new(env!("CARGO_BIN_EXE_umcheck")).args(["--class", s(&class), "--spec", s(&root().join("specs/ota5t.toml")), "--out", s(&out)]).stdin(Stdio::null()).output().unwrap();
    assert!(o.status.success(), "{}", String::from_utf8_lossy(&o.stderr));
    let text = std::fs::read_to_string(&out).unwrap();
    let mut rdr = csv::Reader::from_reader(text.as_bytes());
    let head: Vec<String> = rdr.headers().unwrap().iter().map(String::from).collect();
    let rows: Vec<Vec<String>> = rdr.records().map(|r| r.unwrap().iter().map(String::from).collect()).collect();
    assert_eq!(rows.len(), want.len());
    let reason = head.iter().position(|h| h == "reason").unwrap();
    for ((name, expect), row) in want.iter().zip(&rows) {
        assert_eq!(&row[0], name);
        let (verdict, rest) = expect.split_once(' ').unwrap_or((expect.as_str(), ""));
        match verdict {
            "pass" => assert_eq!(row[2], "pass", "{name}: {row:?}"),
            "fail" => {
                assert_eq!(row[2], "fail", "{name}: {row:?}");
                let col = head.iter().position(|h| *h == format!("{rest} pass")).unwrap_or_else(|| panic!("{name}: no column `{rest} pass`"));
                assert_eq!(row[col], "fail", "{name}: {row:?}");
            }
            "reject" => {
                assert_eq!(row[2], "refused", "{name}: {row:?}");
                assert!(row[reason].contains(rest), "{name}: {:?} lacks {rest:?}", row[reason]);
            }
            other => panic!("{name}: unknown expectation {other}"),
        }
    }
}
