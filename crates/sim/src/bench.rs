//! Bench files (`benches/<block>/<bench>.sp`, see benches/README.md): read
//! from the folder a spec table names, checked against the table's ports,
//! and filled in. Nothing here knows a block or a bench by name.

use anyhow::{bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

/// One bench file as it sits in its folder.
#[derive(Debug, Clone, PartialEq)]
pub struct BenchFile {
    pub name: String,
    /// the DUT ports the bench drives (its `* ports:` line)
    pub ports: Vec<String>,
    pub text: String,
}

impl BenchFile {
    pub fn parse(name: &str, text: &str) -> Result<BenchFile> {
        let ports: Vec<String> = text
            .lines()
            .find_map(|l| l.trim().strip_prefix("* ports:"))
            .with_context(|| format!("bench {name} has no `* ports:` line naming the DUT ports it drives"))?
            .split_whitespace()
            .map(str::to_ascii_lowercase)
            .collect();
        if ports.is_empty() {
            bail!("bench {name}: its `* ports:` line is empty");
        }
        Ok(BenchFile { name: name.to_string(), ports, text: text.to_string() })
    }

    /// The bench fits a DUT with these ports when it drives exactly them:
    /// a port it does not drive would float, a role it drives that the DUT
    /// lacks would be a dangling bench net.
    pub fn fits(&self, ports: &[String]) -> Result<()> {
        let want: BTreeSet<String> = ports.iter().map(|p| p.to_ascii_lowercase()).collect();
        let have: BTreeSet<String> = self.ports.iter().cloned().collect();
        if want != have {
            let undriven: Vec<_> = want.difference(&have).cloned().collect();
            let extra: Vec<_> = have.difference(&want).cloned().collect();
            bail!(
                "bench {} drives the ports [{}], the table's are [{}]{}{}: a table's ports must be the roles its benches drive",
                self.name,
                self.ports.join(" "),
                ports.join(" "),
                if undriven.is_empty() { String::new() } else { format!("; no bench role for {}", undriven.join(", ")) },
                if extra.is_empty() { String::new() } else { format!("; the table lacks {}", extra.join(", ")) },
            );
        }
        Ok(())
    }
}

/// Read the named benches of a folder. A missing file is an error that says
/// which table row or check wanted it.
pub fn load(dir: &Path, names: &BTreeSet<String>) -> Result<BTreeMap<String, BenchFile>> {
    let mut out = BTreeMap::new();
    for n in names {
        let p = dir.join(format!("{n}.sp"));
        let text = std::fs::read_to_string(&p).with_context(|| format!("the table names bench {n}, but {} cannot be read", p.display()))?;
        out.insert(n.clone(), BenchFile::parse(n, &text)?);
    }
    Ok(out)
}

/// Everything a bench is filled with.
#[derive(Debug, Clone)]
pub struct Fill {
    /// the `.lib "<path>" <section>` line
    pub lib_line: String,
    pub temp: f64,
    pub vdd: f64,
    /// the DUT's ports in the table's order
    pub ports: Vec<String>,
    pub subckt: String,
    /// op-point print lines (see `op_lines`)
    pub ops: String,
    pub full: bool,
    pub mc_runs: u32,
    pub mc_seed: u32,
    /// the table's conditions and params, by lower-case name
    pub params: Vec<(String, f64)>,
}

fn num(v: f64) -> String {
    // ngspice reads Rust's shortest round-trip form (1e-5, 0.9, -40)
    format!("{v:?}")
}

/// Lines that print the op point of each MOSFET of the DUT (`Xdut`).
pub fn op_lines(devs: &[crate::devices::Inst]) -> String {
    let mut o = String::new();
    for d in devs.iter().filter(|d| d.is_mos()) {
        let ok = |s: &str| !s.is_empty() && s.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
        if !ok(&d.name) || !ok(&d.model) {
            continue;
        }
        for p in ["gm", "gds", "id", "vth", "vds", "vgs", "vdsat"] {
            let v = format!("op_{}_{}", d.name, p);
            o.push_str(&format!("let {v} = @m.xdut.{}.m{}[{p}]\necho \"@@ op.{}.{p}=$&{v}\"\n", d.name, d.model, d.name));
        }
    }
    o
}

/// Fill a bench. Fails (never panics) if a placeholder is left.
pub fn fill(b: &BenchFile, f: &Fill) -> Result<String> {
    let mut subs: Vec<(String, String)> = vec![
        ("LIB".into(), f.lib_line.clone()),
        ("TEMP".into(), num(f.temp)),
        ("VDD".into(), num(f.vdd)),
        ("PORTS".into(), f.ports.join(" ")),
        ("SUBCKT".into(), f.subckt.clone()),
        ("OPS".into(), f.ops.clone()),
        ("FULL".into(), if f.full { "1" } else { "0" }.into()),
        ("MC_RUNS".into(), f.mc_runs.to_string()),
        ("MC_SEED".into(), f.mc_seed.to_string()),
    ];
    for (k, v) in &f.params {
        subs.push((k.to_ascii_uppercase(), num(*v)));
    }
    let mut s = b.text.clone();
    for (k, v) in &subs {
        s = s.replace(&format!("{{{{{k}}}}}"), v);
    }
    if let Some(i) = s.find("{{") {
        let end = s[i..].find("}}").map(|e| i + e + 2).unwrap_or(s.len().min(i + 30));
        bail!("bench {}: placeholder {} is not filled (add it to the table's [params])", b.name, &s[i..end]);
    }
    Ok(s)
}

/// Read back from a filled deck the corner it runs: the `.lib` section, the
/// `.option temp=` and the `Vdd vdd 0 <v>` source's value.
pub fn conditions_of(deck: &str, name: &str) -> Option<kit::Corner> {
    let mut section = None;
    let mut temp = None;
    let mut vdd = None;
    for l in deck.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        match t.first().map(|w| w.to_ascii_lowercase()) {
            Some(w) if w == ".lib" && t.len() >= 3 => section = Some(t[t.len() - 1].trim_end_matches("_mm").to_string()),
            Some(w) if w == ".option" => {
                for kv in &t[1..] {
                    if let Some(v) = kv.strip_prefix("temp=") {
                        temp = v.parse::<f64>().ok();
                    }
                }
            }
            Some(w) if w == "vdd" && t.len() >= 4 && t[1].eq_ignore_ascii_case("vdd") && t[2] == "0" => {
                // `Vdd vdd 0 1.8`, `Vdd vdd 0 dc=1.8` or `Vdd vdd 0 dc 1.8 ac 0`
                let v = if t[3].eq_ignore_ascii_case("dc") { t.get(4).copied().unwrap_or("") } else { t[3] };
                vdd = v.trim_start_matches("dc=").parse::<f64>().ok()
            }
            _ => {}
        }
    }
    let process: kit::Process = serde_json::from_str(&format!("\"{}\"", section?)).ok()?;
    Some(kit::Corner { name: name.to_string(), process, temp: temp?, vdd: vdd? })
}

/// The seed and run count a Monte Carlo deck uses.
pub fn mc_of(deck: &str) -> Option<(u32, u32)> {
    let mut seed = None;
    let mut runs = None;
    for l in deck.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        match t.as_slice() {
            ["setseed", v] => seed = v.parse().ok(),
            ["dowhile", "k", "<", v] => runs = v.parse().ok(),
            _ => {}
        }
    }
    Some((seed?, runs?))
}

#[cfg(test)]
mod tests {
    use super::*;

    const B: &str = "* a bench\n* ports: vdd vss inp inn out\n{{LIB}}\n.include dut.spice\n.option temp={{TEMP}}\nVdd vdd 0 {{VDD}}\nVin inp 0 {{VCM}}\nXdut {{PORTS}} {{SUBCKT}}\n.control\nac dec {{AC_PPD}} 1 10g\n{{OPS}}\nsetseed {{MC_SEED}}\ndowhile k < {{MC_RUNS}}\nend\n.endc\n";

    fn fill_with(full: bool) -> Fill {
        Fill {
            lib_line: ".lib \"/m/lib.spice\" ss".into(),
            temp: -40.0,
            vdd: 1.98,
            ports: vec!["vdd".into(), "vss".into(), "inp".into(), "inn".into(), "out".into()],
            subckt: "amp".into(),
            ops: String::new(),
            full,
            mc_runs: 30,
            mc_seed: 42,
            params: vec![("vcm".into(), 0.9), ("ac_ppd".into(), if full { 100.0 } else { 20.0 })],
        }
    }

    #[test]
    fn fills_every_placeholder_and_reads_back_the_corner() {
        let b = BenchFile::parse("x", B).unwrap();
        assert_eq!(b.ports, vec!["vdd", "vss", "inp", "inn", "out"]);
        let d = fill(&b, &fill_with(false)).unwrap();
        assert!(!d.contains("{{"), "{d}");
        assert!(d.contains("Xdut vdd vss inp inn out amp"));
        assert!(d.contains("ac dec 20.0 1 10g") || d.contains("ac dec 20 1 10g"), "{d}");
        let c = conditions_of(&d, "ss").unwrap();
        assert_eq!((c.process, c.temp, c.vdd), (kit::Process::Ss, -40.0, 1.98));
        let ac = d.replace("Vdd vdd 0 1.98", "Vdd vdd 0 dc 1.98 ac 0");
        assert_eq!(conditions_of(&ac, "ss").unwrap().vdd, 1.98);
        assert_eq!(mc_of(&d), Some((42, 30)));
        // a placeholder nobody fills is an error, not a deck
        let b2 = BenchFile::parse("y", &format!("{B}\n{{{{STEP}}}}\n")).unwrap();
        let e = fill(&b2, &fill_with(false)).unwrap_err().to_string();
        assert!(e.contains("{{STEP}}"), "{e}");
    }

    #[test]
    fn ports_must_be_the_roles_the_bench_drives() {
        let b = BenchFile::parse("x", B).unwrap();
        let p = |s: &str| s.split_whitespace().map(String::from).collect::<Vec<_>>();
        assert!(b.fits(&p("vdd vss inp inn out")).is_ok());
        assert!(b.fits(&p("out inn inp vss vdd")).is_ok(), "order is the table's business");
        let e = b.fits(&p("vdd vss inp inn outp outn")).unwrap_err().to_string();
        assert!(e.contains("no bench role for outn, outp") && e.contains("the table lacks out"), "{e}");
        assert!(BenchFile::parse("z", "* no ports here\n").is_err());
    }

    #[test]
    fn op_lines_name_the_kit_device() {
        let devs = crate::devices::instances(
            ".subckt amp a b\nXM1 a b a a sky130_fd_pr__nfet_01v8 W=4 L=1\nXM3 a b a a sky130_fd_pr__pfet_01v8 W=4 L=1\nXC1 a b sky130_fd_pr__cap_mim_m3_1 W=4 L=4\n.ends\n",
            "amp",
        );
        let o = op_lines(&devs);
        assert!(o.contains("let op_xm1_gm = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]"), "{o}");
        assert!(o.contains("echo \"@@ op.xm3.gds=$&op_xm3_gds\""), "{o}");
        assert!(!o.contains("xc1"), "{o}");
    }
}
