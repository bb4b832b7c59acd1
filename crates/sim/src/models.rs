//! The model library a bench loads.
//!
//! Loading the kit's combined library takes about 4.5 s per ngspice process,
//! nearly all of a bench. The cut-down library holds, per section, exactly
//! what the kit's section holds for the fet subcircuits a DUT uses: the
//! section's own `.param` lines, its parameter files and models_global.spice
//! (inlined), and those subcircuits cut verbatim from models_fet.spice. The
//! other device families (bjt, diodes, resistors, capacitors, legacy
//! corners) are left out. It is written under the run root (build/), never
//! committed; a test compares it with the full library on an op point and a
//! Monte Carlo draw.

use anyhow::{bail, Context, Result};
use kit::Kit;
use std::path::{Path, PathBuf};

/// Which library the benches load.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Default)]
pub enum LibMode {
    /// the cut-down library when the DUT uses only fets of models_fet.spice,
    /// else the full one
    #[default]
    Auto,
    /// always the kit's combined library
    Full,
}

/// The library chosen for a run.
#[derive(Debug, Clone, PartialEq)]
pub struct ModelLib {
    pub path: PathBuf,
    pub cut: bool,
}

impl ModelLib {
    pub fn full(kit: &Kit) -> ModelLib {
        ModelLib { path: kit.model_lib(), cut: false }
    }
    /// The `.lib` line of one section.
    pub fn lib_line(&self, section: &str) -> String {
        format!(".lib \"{}\" {}", self.path.display(), section)
    }
}

/// The kit subcircuit names a netlist calls (`sky130_fd_pr__...`), lower case.
pub fn kit_models_used(netlist: &str) -> Vec<String> {
    let mut v: Vec<String> = netlist
        .split(|c: char| c.is_whitespace())
        .map(|t| t.to_ascii_lowercase())
        .filter(|t| t.starts_with("sky130_fd_pr__"))
        .collect();
    v.sort();
    v.dedup();
    v
}

/// Cut the subcircuits `names` from the text of models_fet.spice, verbatim.
pub fn cut_subckts(models_fet: &str, names: &[String]) -> Result<String> {
    let mut out = String::new();
    for name in names {
        let mut found = false;
        let mut inside = false;
        for line in models_fet.lines() {
            let lower = line.trim_start().to_ascii_lowercase();
            if !inside {
                let mut t = lower.split_whitespace();
                if t.next() == Some(".subckt") && t.next() == Some(name.as_str()) {
                    inside = true;
                    found = true;
                }
            }
            if inside {
                out.push_str(line);
                out.push('\n');
                if lower.starts_with(".ends") {
                    inside = false;
                    break;
                }
            }
        }
        if !found {
            bail!("{name} is not a subcircuit of models_fet.spice");
        }
        if inside {
            bail!("{name} has no .ends in models_fet.spice");
        }
    }
    Ok(out)
}

/// The text of one section of the kit's library, cut down. `include` reads
/// a file named relative to the library's folder.
pub fn cut_section(lib_text: &str, section: &str, include: &dyn Fn(&str) -> Result<String>) -> Result<String> {
    let mut lines = lib_text.lines();
    let mut out = format!(".lib {section}\n");
    let mut found = false;
    for l in lines.by_ref() {
        let mut t = l.split_whitespace();
        if t.next().map(|w| w.eq_ignore_ascii_case(".lib")).unwrap_or(false) && t.next() == Some(section) {
            found = true;
            break;
        }
    }
    if !found {
        bail!("no section {section} in the kit's library");
    }
    let mut closed = false;
    for l in lines {
        let lower = l.trim().to_ascii_lowercase();
        if lower.starts_with(".endl") {
            closed = true;
            break;
        }
        if lower.starts_with(".lib") {
            bail!("section {section}: nested .lib");
        }
        if lower.starts_with(".include") {
            let rel = l.trim()[8..].trim().trim_matches(|c| c == '"' || c == '\'');
            let file = Path::new(rel).file_name().and_then(|f| f.to_str()).unwrap_or("");
            if file == "models_fet.spice" {
                out.push_str(&format!("* {rel}: the DUT's fet subcircuits only\n.include fets.spice\n"));
            } else if file.starts_with("parameters_") || file == "models_global.spice" {
                let body = include(rel)?;
                if body.lines().any(|x| {
                    let x = x.trim().to_ascii_lowercase();
                    x.starts_with(".include") || x.starts_with(".lib")
                }) {
                    bail!("{rel} includes further files; the cut-down library cannot be exact");
                }
                out.push_str(&format!("* ---- {rel} (inlined)\n{body}\n"));
            } else {
                out.push_str(&format!("* left out: {rel}\n"));
            }
            continue;
        }
        out.push_str(l);
        out.push('\n');
    }
    if !closed {
        bail!("section {section} has no .endl");
    }
    out.push_str(&format!(".endl {section}\n"));
    Ok(out)
}

fn write_atomic(path: &Path, text: &str) -> Result<()> {
    if std::fs::read_to_string(path).map(|t| t == text).unwrap_or(false) {
        return Ok(());
    }
    let tmp = path.with_extension(format!("tmp{}", std::process::id()));
    std::fs::write(&tmp, text).with_context(|| format!("cannot write {}", tmp.display()))?;
    std::fs::rename(&tmp, path).with_context(|| format!("cannot write {}", path.display()))?;
    Ok(())
}

/// Write the cut-down library for `sections` and the fet subcircuits
/// `models` into `dir` (sky130_cut.lib and fets.spice).
pub fn write_cut_library(kit: &Kit, dir: &Path, sections: &[String], models: &[String]) -> Result<ModelLib> {
    let lib = kit.model_lib();
    let base = lib.parent().context("the kit's library has no folder")?.to_path_buf();
    let lib_text = std::fs::read_to_string(&lib).with_context(|| format!("cannot read {}", lib.display()))?;
    let fet_path = base.join("continuous/models_fet.spice");
    let fets = std::fs::read_to_string(&fet_path).with_context(|| format!("cannot read {}", fet_path.display()))?;
    let cut = cut_subckts(&fets, models)?;
    let include = |rel: &str| -> Result<String> {
        let p = base.join(rel);
        std::fs::read_to_string(&p).with_context(|| format!("cannot read {}", p.display()))
    };
    let mut text = format!(
        "* Cut-down sky130 library for ngspice, generated from\n* {}\n* by crates/sim (models.rs); sections: {}; subcircuits: {}.\n* Not a source file: never commit it.\n",
        lib.display(),
        sections.join(" "),
        models.join(" ")
    );
    for s in sections {
        text.push_str(&cut_section(&lib_text, s, &include)?);
        text.push('\n');
    }
    std::fs::create_dir_all(dir).with_context(|| format!("cannot create {}", dir.display()))?;
    write_atomic(&dir.join("fets.spice"), &cut)?;
    let path = dir.join("sky130_cut.lib");
    write_atomic(&path, &text)?;
    Ok(ModelLib { path, cut: true })
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIB: &str = "* head\n.lib tt\n.param MC_MM_SWITCH=0\n.include continuous/parameters_fet_tt.spice\n.include continuous/models_global.spice\n.include continuous/models_fet.spice\n.include continuous/models_bjt.spice\n.include corners/tt.spice\n.endl tt\n.lib ss\n.param X=1\n.endl ss\n";
    const FETS: &str = "* fets\n.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1\nM1 d g s b n\n.ends sky130_fd_pr__nfet_01v8\n.subckt sky130_fd_pr__nfet_01v8_lvt d g s b\nM1 d g s b n\n.ends\n";

    #[test]
    fn cuts_a_section() {
        let inc = |rel: &str| -> Result<String> { Ok(format!(".param from_{}=1", rel.len())) };
        let s = cut_section(LIB, "tt", &inc).unwrap();
        assert!(s.starts_with(".lib tt\n.param MC_MM_SWITCH=0\n"));
        assert!(s.contains(".include fets.spice"));
        assert!(s.contains("(inlined)"));
        assert!(s.contains("* left out: continuous/models_bjt.spice"));
        assert!(s.contains("* left out: corners/tt.spice"));
        assert!(s.trim_end().ends_with(".endl tt"));
        assert!(cut_section(LIB, "ff", &inc).is_err());
        let nested = |_: &str| -> Result<String> { Ok(".include other.spice".into()) };
        assert!(cut_section(LIB, "tt", &nested).is_err());
    }

    #[test]
    fn cuts_subckts_verbatim() {
        let c = cut_subckts(FETS, &["sky130_fd_pr__nfet_01v8".into()]).unwrap();
        assert!(c.starts_with(".subckt  sky130_fd_pr__nfet_01v8  d g s b"));
        assert!(c.trim_end().ends_with(".ends sky130_fd_pr__nfet_01v8"));
        assert!(!c.contains("lvt"));
        assert!(cut_subckts(FETS, &["sky130_fd_pr__pfet_01v8".into()]).is_err());
        assert_eq!(
            kit_models_used("XM1 a b c d sky130_fd_pr__nfet_01v8 W=1\nXC a b SKY130_FD_PR__CAP_MIM_M3_1 w=1\n"),
            vec!["sky130_fd_pr__cap_mim_m3_1".to_string(), "sky130_fd_pr__nfet_01v8".to_string()]
        );
    }
}
