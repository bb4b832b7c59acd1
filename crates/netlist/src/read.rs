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
    #[error("line {0}: `{1}` is not allowed in a graded netlist (no includes, libraries, control blocks or shell commands: the bench supplies models and analyses)")]
    Forbidden(usize, String),
    #[error("the subcircuit {0} has no devices")]
    Empty(String),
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

/// Find `.subckt name`, check its ports, reject dot-commands that could
/// load files or run analyses. `name` is matched case-insensitively, as
/// ngspice does.
pub fn read_subckt_header(text: &str, name: &str) -> Result<SubcktHeader, NetlistError> {
    let lines = logical_lines(text);
    let mut found: Vec<SubcktHeader> = Vec::new();
    let mut open: Option<SubcktHeader> = None;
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
                ".param" | ".model" | ".end" => {}
                _ => return Err(NetlistError::Forbidden(*n, l.chars().take(40).collect())),
            }
        } else if lower.starts_with("control") || word == "shell" {
            return Err(NetlistError::Forbidden(*n, l.chars().take(40).collect()));
        } else if let Some(h) = open.as_mut() {
            h.n_elements += 1;
        }
    }
    if let Some(h) = open {
        return Err(NetlistError::Unterminated(h.name));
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

    #[test]
    fn rejects_bad_inputs_without_panicking() {
        assert!(matches!(read_subckt_header("", "ota5t"), Err(NetlistError::NoSubckt(_))));
        assert!(matches!(read_subckt_header(".subckt ota5t a b\nM1 a b 0 0 n\n", "ota5t"), Err(NetlistError::Unterminated(_))));
        assert!(matches!(
            read_subckt_header(".include /etc/passwd\n.subckt ota5t a\nR1 a 0 1\n.ends\n", "ota5t"),
            Err(NetlistError::Forbidden(1, _))
        ));
        assert!(matches!(read_subckt_header(".subckt ota5t a\n.ends\n", "ota5t"), Err(NetlistError::Empty(_))));
        let h = read_subckt_header(".SUBCKT OTA5T A\n+ B\nR1 a b 1\n.ENDS\n", "ota5t").unwrap();
        assert_eq!(h.ports, vec!["a", "b"]);
        assert!(check_ports(&h, &["a".into(), "c".into()]).is_err());
        // garbage bytes in a String are fine; a shell escape is not
        assert!(read_subckt_header(".subckt ota5t a\nshell rm -rf x\n.ends\n", "ota5t").is_err());
    }
}
