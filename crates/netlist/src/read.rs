//! A tolerant reader for SPICE files handed in by students: it finds one
//! subcircuit and its ports, and rejects what would make a bench misbehave
//! or reach outside its run folder. It never panics.

#[derive(Debug, Clone, PartialEq, thiserror::Error)]
pub enum NetlistError {
    #[error("the file is not text (UTF-8)")]
    NotText,
    #[error("no .subckt {0} in the file; name your subcircuit {0}")]
    NoSubckt(String),
    #[error(".subckt {0} has no matching .ends")]
    Unterminated(String),
    #[error(".subckt {0} is defined {1} times; keep one")]
    Duplicate(String, usize),
    #[error("ports of {name} are [{got}], expected [{want}] in this order")]
    WrongPorts { name: String, got: String, want: String },
    #[error("line {0}: `{1}` is not allowed in a graded netlist (no includes, libraries, models, control blocks or shell commands: the bench supplies models and analyses)")]
    Forbidden(usize, String),
    #[error("line {0}: `{1}` stands outside any .subckt; everything of yours goes inside a subcircuit")]
    TopLevel(usize, String),
    #[error("line {0}: `{1}` is an ideal element; a graded netlist is built from the kit's devices (X... sky130_fd_pr__...)")]
    Ideal(usize, String),
    #[error("line {0}: `{1}` is neither a kit device (sky130_fd_pr__...) nor a subcircuit defined in the file")]
    Unknown(usize, String),
    #[error(".subckt {0} redefines a kit device; give your subcircuit another name")]
    Redefines(String),
    #[error("the subcircuit {0} has no devices")]
    Empty(String),
}

/// What a netlist may hold besides the kit's devices.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Admit {
    /// A student's netlist: kit devices (X lines) and own subcircuits only.
    KitDevices,
    /// An extracted netlist: also parasitic R and C elements.
    Extracted,
}

#[derive(Debug, Clone, PartialEq)]
pub struct SubcktHeader {
    pub name: String,
    pub ports: Vec<String>,
    pub n_elements: usize,
}

/// Join SPICE continuation lines (`+`), drop comments.
fn logical_lines(text: &str) -> Vec<(usize, String)> {
    let mut out: Vec<(usize, String)> = Vec::new();
    for (i, raw) in text.lines().enumerate() {
        let line = raw.split(['$', ';']).next().unwrap_or("").trim_end();
        let t = line.trim_start();
        if t.is_empty() || t.starts_with('*') {
            continue;
        }
        if let Some(rest) = t.strip_prefix('+') {
            if let Some(last) = out.last_mut() {
                last.1.push(' ');
                last.1.push_str(rest.trim());
                continue;
            }
        }
        out.push((i + 1, t.to_string()));
    }
    out
}

fn shown(l: &str) -> String {
    l.chars().take(40).collect()
}

/// The subcircuit an X line calls: its last token that is not `key=value`.
fn callee(l: &str) -> &str {
    l.split_whitespace().skip(1).filter(|t| !t.contains('=')).last().unwrap_or("")
}

/// `read_subckt(text, name, Admit::Extracted)`: any netlist the benches may
/// run, extracted ones included.
pub fn read_subckt_header(text: &str, name: &str) -> Result<SubcktHeader, NetlistError> {
    read_subckt(text, name, Admit::Extracted)
}

/// Find `.subckt name` and its ports, and refuse what could load files, run
/// analyses, change the bench (anything outside a subcircuit) or stand in
/// for the kit's devices (ideal elements, a redefined kit device). `name`
/// is matched case-insensitively, as ngspice does.
pub fn read_subckt(text: &str, name: &str, admit: Admit) -> Result<SubcktHeader, NetlistError> {
    let lines = logical_lines(text);
    let mut found: Vec<SubcktHeader> = Vec::new();
    let mut open: Option<SubcktHeader> = None;
    let mut defined: Vec<String> = Vec::new();
    let mut calls: Vec<(usize, String)> = Vec::new();
    let mut depth = 0usize;
    for (n, l) in &lines {
        let lower = l.to_ascii_lowercase();
        let word = lower.split_whitespace().next().unwrap_or("");
        if word.starts_with('.') {
            match word {
                ".subckt" => {
                    depth += 1;
                    let toks: Vec<&str> = l.split_whitespace().collect();
                    let nm = toks.get(1).copied().unwrap_or("");
                    if nm.to_ascii_lowercase().starts_with("sky130_fd_pr__") {
                        return Err(NetlistError::Redefines(nm.to_string()));
                    }
                    defined.push(nm.to_ascii_lowercase());
                    if depth == 1 && nm.eq_ignore_ascii_case(name) {
                        let ports = toks[2..]
                            .iter()
                            .take_while(|t| !t.contains('='))
                            .map(|t| t.to_ascii_lowercase())
                            .collect();
                        open = Some(SubcktHeader { name: nm.to_string(), ports, n_elements: 0 });
                    }
                }
                ".ends" => {
                    depth = depth.saturating_sub(1);
                    if depth == 0 {
                        if let Some(h) = open.take() {
                            found.push(h);
                        }
                    }
                }
                ".end" if depth == 0 => {}
                // a parameter local to a subcircuit cannot reach the bench
                ".param" if depth > 0 => {}
                _ => return Err(NetlistError::Forbidden(*n, shown(l))),
            }
            continue;
        }
        if lower.starts_with("control") || word == "shell" {
            return Err(NetlistError::Forbidden(*n, shown(l)));
        }
        if depth == 0 {
            return Err(NetlistError::TopLevel(*n, shown(l)));
        }
        match (word.chars().next(), admit) {
            (Some('x'), _) => calls.push((*n, callee(&lower).to_string())),
            (Some('c' | 'r'), Admit::Extracted) => {}
            _ => return Err(NetlistError::Ideal(*n, shown(l))),
        }
        if let Some(h) = open.as_mut() {
            h.n_elements += 1;
        }
    }
    if let Some(h) = open {
        return Err(NetlistError::Unterminated(h.name));
    }
    for (n, c) in &calls {
        if !c.starts_with("sky130_fd_pr__") && !defined.contains(c) {
            return Err(NetlistError::Unknown(*n, c.clone()));
        }
    }
    match found.len() {
        0 => Err(NetlistError::NoSubckt(name.to_string())),
        1 => {
            let h = found.pop().unwrap();
            if h.n_elements == 0 {
                return Err(NetlistError::Empty(h.name));
            }
            Ok(h)
        }
        k => Err(NetlistError::Duplicate(name.to_string(), k)),
    }
}

/// Check the ports against the order a spec table wants.
pub fn check_ports(h: &SubcktHeader, want: &[String]) -> Result<(), NetlistError> {
    let w: Vec<String> = want.iter().map(|s| s.to_ascii_lowercase()).collect();
    if h.ports != w {
        return Err(NetlistError::WrongPorts {
            name: h.name.clone(),
            got: h.ports.join(" "),
            want: w.join(" "),
        });
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const NF: &str = "sky130_fd_pr__nfet_01v8 W=1 L=1";

    #[test]
    fn rejects_bad_inputs_without_panicking() {
        let ok = |t: &str| read_subckt(t, "ota5t", Admit::KitDevices);
        assert!(matches!(ok(""), Err(NetlistError::NoSubckt(_))));
        assert!(matches!(ok(&format!(".subckt ota5t a b\nX1 a b 0 0 {NF}\n")), Err(NetlistError::Unterminated(_))));
        assert!(matches!(ok(&format!(".include /etc/passwd\n.subckt ota5t a\nX1 a a a a {NF}\n.ends\n")), Err(NetlistError::Forbidden(1, _))));
        assert!(matches!(ok(".subckt ota5t a\n.ends\n"), Err(NetlistError::Empty(_))));
        let h = ok(&format!(".SUBCKT OTA5T A\n+ B\nX1 a b a a {NF}\n.ENDS\n")).unwrap();
        assert_eq!(h.ports, vec!["a", "b"]);
        assert!(check_ports(&h, &["a".into(), "c".into()]).is_err());
        assert!(ok(&format!(".subckt ota5t a\nX1 a a a a {NF}\nshell rm -rf x\n.ends\n")).is_err());
    }

    #[test]
    fn only_kit_devices_stand_in_a_graded_netlist() {
        let ok = |t: &str| read_subckt(t, "ota5t", Admit::KitDevices);
        // an ideal amplifier is not a design
        assert!(matches!(ok(".subckt ota5t inp inn out\nE1 out 0 inp inn 1e4\n.ends\n"), Err(NetlistError::Ideal(2, _))));
        // nor is a kit device redefined
        assert!(matches!(
            ok(&format!(".subckt sky130_fd_pr__nfet_01v8 d g s b\nR1 d s 1\n.ends\n.subckt ota5t a\nX1 a a a a {NF}\n.ends\n")),
            Err(NetlistError::Redefines(_))
        ));
        // nothing outside a subcircuit: it would join the bench
        assert!(matches!(ok(&format!("V1 out 0 0.9\n.subckt ota5t a\nX1 a a a a {NF}\n.ends\n")), Err(NetlistError::TopLevel(1, _))));
        assert!(matches!(ok(&format!(".param vcm=0\n.subckt ota5t a\nX1 a a a a {NF}\n.ends\n")), Err(NetlistError::Forbidden(1, _))));
        // calls resolve to the kit or to the file
        assert!(matches!(ok(".subckt ota5t a\nX1 a mystery\n.ends\n"), Err(NetlistError::Unknown(2, _))));
        let hier = format!(".subckt half a b\nX1 a b a a {NF}\n.ends\n.subckt ota5t a b\n.param k=2\nX1 a b half\n.ends\n");
        assert!(ok(&hier).is_ok());
        // an extracted netlist carries parasitic R and C; a student's may not
        let pex = format!(".subckt ota5t a b\nX1 a b a a {NF}\nC1 a b 1f\nR1 a b 10\n.ends\n");
        assert!(matches!(ok(&pex), Err(NetlistError::Ideal(3, _))));
        assert!(read_subckt(&pex, "ota5t", Admit::Extracted).is_ok());
    }
}
