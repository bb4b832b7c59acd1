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
        // the DUT is stored once per run and included by absolute path
        if text.lines().any(|l| {
            let t: Vec<&str> = l.split_whitespace().collect();
            t.len() == 2 && t[0].eq_ignore_ascii_case(".include") && t[1].trim_matches('"').eq_ignore_ascii_case("dut.spice")
        }) {
            bail!("bench {name} includes dut.spice from its run folder, which no longer holds the DUT: write `{{{{DUT}}}}` on that line instead (benches/README.md)");
        }
        if !text.lines().any(|l| l.trim() == "{{DUT}}") {
            bail!("bench {name} has no `{{{{DUT}}}}` line: it would run without the DUT; put `{{{{DUT}}}}` on a line of its own before `Xdut` (benches/README.md)");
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
    /// the `.include "<absolute path>"` line of the DUT netlist
    pub dut_line: String,
    pub temp: f64,
    pub vdd: f64,
    /// the DUT's ports in the table's order
    pub ports: Vec<String>,
    pub subckt: String,
    /// op-point print lines (see `op_lines`)
    pub ops: String,
    pub full: bool,
    pub mc_runs: u32,
    /// `{{MC_DRAWS}}`: before a Monte Carlo bench's loop, every keyed
    /// device's numbers for every draw (`crate::mismatch`)
    pub mc_draws: String,
    /// `{{MC_DRAW}}`: at each draw's start, the numbers of draw `k` set and
    /// the circuit set up again (`reset`)
    pub mc_draw: String,
    /// A bench that runs one draw per ngspice process (`{{MC_DRAW_PARAMS}}`
    /// in its netlist: a co-simulation, whose logic runs once per process):
    /// `{{MC_K}}`, the draw this process runs, and `{{MC_DRAW_PARAMS}}`,
    /// that draw's keyed numbers as `.param` lines after the DUT's (the
    /// last definition is the one ngspice takes); no `reset` is needed.
    pub mc_k: u32,
    pub mc_draw_params: String,
    /// the table's conditions and params, by lower-case name
    pub params: Vec<(String, f64)>,
    /// the absolute path of the benches' shared folder (`benches/common`:
    /// subcircuits every block's benches may include, such as the DC
    /// operating-point helper), for `{{COMMON}}`
    pub common: String,
    /// `{{COSIM_<NAME>}}`: each co-simulated block's compiled image, its
    /// absolute path (`crate::cosim`)
    pub cosim: Vec<(String, String)>,
    /// the bench's DC helper lines are in (`{{HELPER}}` empty) or commented
    /// out (`{{HELPER}}` a comment mark): see `HELPER_RETRY`
    pub helper: bool,
}

/// A bench whose op point came out latched says so in an `@@!` line
/// holding these words; where the bench has `{{HELPER}}` lines, the runner
/// then runs it again with them in (benches/README.md, "The operating
/// point"; benches/common/dc_cm_helper.sp).
pub const HELPER_RETRY: &str = "op point latched";

impl BenchFile {
    /// A Monte Carlo bench that runs one draw per ngspice process
    /// (`{{MC_DRAW_PARAMS}}`): the runner makes a job per draw.
    pub fn one_draw_per_process(&self) -> bool {
        self.text.contains("{{MC_DRAW_PARAMS}}")
    }

    /// The bench carries DC-helper lines (`{{HELPER}}` at a line's start).
    pub fn has_helper(&self) -> bool {
        self.text.lines().any(|l| l.starts_with("{{HELPER}}"))
    }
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
        ("DUT".into(), f.dut_line.clone()),
        ("TEMP".into(), num(f.temp)),
        ("VDD".into(), num(f.vdd)),
        ("PORTS".into(), f.ports.join(" ")),
        ("SUBCKT".into(), f.subckt.clone()),
        ("OPS".into(), f.ops.clone()),
        ("FULL".into(), if f.full { "1" } else { "0" }.into()),
        ("MC_RUNS".into(), f.mc_runs.to_string()),
        ("MC_DRAWS".into(), f.mc_draws.trim_end().to_string()),
        ("MC_DRAW".into(), f.mc_draw.trim_end().to_string()),
        ("MC_K".into(), f.mc_k.to_string()),
        ("MC_DRAW_PARAMS".into(), f.mc_draw_params.trim_end().to_string()),
        ("COMMON".into(), f.common.clone()),
        ("HELPER".into(), if f.helper { "" } else { "* (DC helper out) " }.into()),
    ];
    for (k, v) in &f.params {
        subs.push((k.to_ascii_uppercase(), num(*v)));
    }
    subs.extend(f.cosim.iter().cloned());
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

/// The line that includes the DUT netlist at `path` (absolute: ngspice
/// runs in the bench's own folder). A path ngspice could not read back
/// from a quoted include is refused.
pub fn dut_line(path: &Path) -> Result<String> {
    let Some(p) = path.to_str() else {
        bail!("the DUT netlist's path {} is not UTF-8: ngspice cannot include it; use a run folder with a plain path", path.display());
    };
    if !path.is_absolute() || p.contains(['"', '\n', '\r']) {
        bail!("the DUT netlist's path {p:?} cannot be written in a quoted .include (relative, or holding a quote or line break); use a run folder with a plain absolute path");
    }
    Ok(format!(".include \"{p}\""))
}

/// The folder shared by every block's benches (`<repo>/benches/common`),
/// as `{{COMMON}}` fills it: absolute (ngspice runs in the bench's own
/// folder) and writable inside a quoted `.include`.
pub fn common_dir(root: &Path) -> Result<String> {
    let d = std::path::absolute(root.join("benches").join("common")).with_context(|| format!("cannot make {} absolute", root.display()))?;
    let Some(p) = d.to_str() else {
        bail!("the benches' shared folder {} is not UTF-8: ngspice cannot include from it", d.display());
    };
    if p.contains(['"', '\n', '\r']) {
        bail!("the benches' shared folder {p:?} holds a quote or line break: it cannot stand in a quoted .include");
    }
    Ok(p.to_string())
}

/// A DUT with more elements than this is large: its decks solve with KLU
/// and keep only the bench's own vectors (`for_large_dut`). Measured on the
/// spine OTA's extraction split into RC ladders (crates/sim/src/bin/
/// rc_ladder.rs), op + a 201-point AC sweep: at 1,344 elements KLU takes
/// half the time of ngspice's default SPARSE 1.3 (0.69 against 1.42 s), at
/// 6,744 elements a seventh (3.5 against 26 s); SPARSE grows faster than
/// the circuit, KLU in step with it. The reference schematics (8 and 35
/// elements) and the reference extraction (71) stay below it and keep
/// ngspice's defaults, so that their figures stay the committed ones to
/// the last digit (KLU moves the sixth digit of lab1_ota's figures).
pub const LARGE_DUT_ELEMENTS: usize = 1000;

/// The elements of a netlist: its statements that are neither comments nor
/// dot commands.
pub fn element_count(text: &str) -> usize {
    crate::devices::logical_lines(text).iter().filter(|l| l.starts_with(|c: char| c.is_ascii_alphabetic())).count()
}

/// A filled deck made ready for a large DUT, just before its `.control`
/// line: `.option gminsteps=0` (see the code), `.option klu`, and `.save`
/// of the bench's own nets and
/// the branch currents of its sources, probes and inductors, so that
/// ngspice does not store every node of the DUT at every point (thousands
/// of nodes times the points of a transient; a bench reads only its own
/// nets, benches/README.md). `@device[param]` reads after an op point are
/// not vectors and work as before. A deck that runs a noise analysis gets
/// neither: ngspice 45 refuses noise under KLU, and a `.save` leaves its
/// noise plot empty.
pub fn for_large_dut(deck: &str) -> String {
    let mut nets: Vec<String> = Vec::new();
    let mut branches: Vec<String> = Vec::new();
    let mut noise = false;
    let mut in_control = false;
    let add = |v: &mut Vec<String>, n: &str| {
        let n = n.to_ascii_lowercase();
        if n != "0" && n != "gnd" && !v.contains(&n) {
            v.push(n);
        }
    };
    for l in crate::devices::logical_lines(deck) {
        let t: Vec<&str> = l.split_whitespace().collect();
        let Some(first) = t.first().map(|w| w.to_ascii_lowercase()) else { continue };
        if first == ".control" {
            in_control = true;
            continue;
        }
        if first == ".endc" {
            in_control = false;
            continue;
        }
        if first == "noise" || first == ".noise" {
            noise = true;
        }
        if in_control || first.starts_with('.') {
            continue;
        }
        // positional words only: not `k=v`, not a source function or value
        let plain = |w: &&str| !w.contains(['=', '(', ')', '{', '}', '\'', '"']);
        let words: Vec<&str> = t.iter().copied().take_while(plain).collect();
        let nodes: &[&str] = match first.chars().next() {
            Some('r' | 'c' | 'l' | 'v' | 'i' | 'f' | 'h' | 'b' | 'd') => words.get(1..3).unwrap_or(&[]),
            Some('e' | 'g' | 'm') => words.get(1..5).or(words.get(1..3)).unwrap_or(&[]),
            Some('q' | 'j') => words.get(1..4).unwrap_or(&[]),
            Some('x') => words.get(1..words.len().saturating_sub(1)).unwrap_or(&[]),
            _ => &[],
        };
        for n in nodes {
            add(&mut nets, n);
        }
        if matches!(first.chars().next(), Some('v' | 'e' | 'h' | 'l')) {
            add(&mut branches, &first);
        }
    }
    let mut save = String::from(".save");
    for n in &nets {
        save.push_str(&format!(" v({n})"));
    }
    for b in &branches {
        save.push_str(&format!(" i({b})"));
    }
    let mut head = String::from("* a large DUT (crates/sim/src/bench.rs, for_large_dut)\n");
    // no gmin stepping: on an R+C netlist where the first Newton pass
    // fails, ngspice's dynamic and true gmin stepping failed every time
    // tried (lab1_ota's Monte Carlo bench: 4 draws in 283 s with them,
    // 50 s without, the same draws to 0.3 uV) and source stepping, which
    // follows, found the point
    head.push_str(".option gminsteps=0\n");
    // a noise analysis stores only its own noise vectors; with a `.save`
    // of node voltages in the deck ngspice 45 stores none of them ("no
    // data saved for Noise analysis"), so a noise deck keeps no `.save`
    if !noise {
        head.push_str(".option klu\n");
        head.push_str(&save);
        head.push('\n');
    }
    let mut out = String::with_capacity(deck.len() + head.len());
    let mut done = false;
    for line in deck.split_inclusive('\n') {
        if !done && line.trim().eq_ignore_ascii_case(".control") {
            out.push_str(&head);
            done = true;
        }
        out.push_str(line);
    }
    out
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
            Some(w) if w == ".lib" && t.len() >= 3 => section = Some(t[t.len() - 1].to_string()),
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
    let (process, passives) = kit::corner::parse_section(&section?)?;
    Some(kit::Corner { name: name.to_string(), process, temp: temp?, vdd: vdd?, passives })
}

/// The run count a Monte Carlo deck uses (its `dowhile k < N` loop).
pub fn mc_runs_of(deck: &str) -> Option<u32> {
    let mut runs = None;
    for l in deck.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        if let ["dowhile", "k", "<", v] = t.as_slice() {
            runs = v.parse().ok();
        }
    }
    runs
}

#[cfg(test)]
mod tests {
    use super::*;

    const B: &str = "* a bench\n* ports: vdd vss inp inn out\n{{LIB}}\n{{DUT}}\n.option temp={{TEMP}}\nVdd vdd 0 {{VDD}}\nVin inp 0 {{VCM}}\nXdut {{PORTS}} {{SUBCKT}}\n.control\nac dec {{AC_PPD}} 1 10g\n{{OPS}}\n{{MC_DRAWS}}\ndowhile k < {{MC_RUNS}}\n{{MC_DRAW}}\nend\n.endc\n";

    fn fill_with(full: bool) -> Fill {
        Fill {
            lib_line: ".lib \"/m/lib.spice\" ss".into(),
            dut_line: dut_line(Path::new("/w/run/dut.spice")).unwrap(),
            temp: -40.0,
            vdd: 1.98,
            ports: vec!["vdd".into(), "vss".into(), "inp".into(), "inn".into(), "out".into()],
            subckt: "amp".into(),
            ops: String::new(),
            full,
            mc_runs: 30,
            mc_draws: "compose keyed_v0_1 values (1e0)\n".into(),
            mc_draw: "let keyed_t = keyed_v0_1[k]\nalterparam keyed_g0_1=$&keyed_t\nreset".into(),
            mc_k: 0,
            mc_draw_params: String::new(),
            params: vec![("vcm".into(), 0.9), ("ac_ppd".into(), if full { 100.0 } else { 20.0 })],
            common: "/w/benches/common".into(),
            cosim: Vec::new(),
            helper: false,
        }
    }

    #[test]
    fn fills_every_placeholder_and_reads_back_the_corner() {
        let b = BenchFile::parse("x", B).unwrap();
        assert_eq!(b.ports, vec!["vdd", "vss", "inp", "inn", "out"]);
        let d = fill(&b, &fill_with(false)).unwrap();
        assert!(!d.contains("{{"), "{d}");
        assert!(d.contains("Xdut vdd vss inp inn out amp"));
        assert!(d.contains("\n.include \"/w/run/dut.spice\"\n"), "{d}");
        assert!(d.contains("ac dec 20.0 1 10g") || d.contains("ac dec 20 1 10g"), "{d}");
        let c = conditions_of(&d, "ss").unwrap();
        assert_eq!((c.process, c.temp, c.vdd), (kit::Process::Ss, -40.0, 1.98));
        let ac = d.replace("Vdd vdd 0 1.98", "Vdd vdd 0 dc 1.98 ac 0");
        assert_eq!(conditions_of(&ac, "ss").unwrap().vdd, 1.98);
        assert_eq!(mc_runs_of(&d), Some(30));
        assert!(d.contains("compose keyed_v0_1 values (1e0)\ndowhile k < 30\nlet keyed_t = keyed_v0_1[k]\nalterparam keyed_g0_1=$&keyed_t\nreset\nend\n"), "{d}");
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
    fn a_large_dut_saves_the_bench_nets_only() {
        let b = BenchFile::parse("x", B).unwrap();
        let d = fill(&b, &fill_with(false)).unwrap();
        let l = for_large_dut(&d);
        assert!(l.contains(".option gminsteps=0\n.option klu\n.save v(vdd) v(inp) v(vss) v(inn) v(out) i(vdd) i(vin)\n.control\n"), "{l}");
        let n = for_large_dut(&d.replace("ac dec", "noise v(out) vin dec 1 1 10\nac dec"));
        // a noise deck: neither (KLU refuses noise, a .save empties its plot)
        assert!(!n.contains("klu") && !n.contains(".save"), "{n}");
        assert_eq!(element_count("* c\n.subckt a x y\nR1 x y 1\n+ tc=1\nC1 x y 1p\n.ends\n"), 2);
    }

    #[test]
    fn the_dut_is_included_by_absolute_path_only() {
        let old = B.replace("{{DUT}}", ".include dut.spice");
        let e = BenchFile::parse("x", &old).unwrap_err().to_string();
        assert!(e.contains("write `{{DUT}}`"), "{e}");
        let e = BenchFile::parse("x", &B.replace("{{DUT}}\n", "")).unwrap_err().to_string();
        assert!(e.contains("no `{{DUT}}` line"), "{e}");
        assert!(dut_line(Path::new("rel/dut.spice")).is_err());
        assert!(dut_line(Path::new("/a\"b/dut.spice")).is_err());
        assert_eq!(dut_line(Path::new("/a b/dut.spice")).unwrap(), ".include \"/a b/dut.spice\"");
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
