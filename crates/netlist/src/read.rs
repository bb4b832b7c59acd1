//! The header of a subcircuit in a netlist the project wrote or admitted
//! (the reference's, an extracted one, the checker's admitted text): its
//! name and ports. Students' files go through `admit`, not through this.

use crate::lex;

#[derive(Debug, Clone, PartialEq, thiserror::Error)]
pub enum NetlistError {
    #[error("no .subckt {0} in the file")]
    NoSubckt(String),
    #[error(".subckt {0} is defined {1} times")]
    Duplicate(String, usize),
    #[error("ports of {name} are [{got}], expected [{want}] in this order")]
    WrongPorts { name: String, got: String, want: String },
}

#[derive(Debug, Clone, PartialEq)]
pub struct SubcktHeader {
    pub name: String,
    /// lower case, in order
    pub ports: Vec<String>,
}

/// The top-level `.subckt name` of a text and its ports (`name` matched
/// case-insensitively, as ngspice does).
pub fn read_subckt_header(text: &str, name: &str) -> Result<SubcktHeader, NetlistError> {
    let lines = lex::lines(text);
    let mut found = Vec::new();
    let mut depth = 0usize;
    for s in lex::statements(&lines) {
        match s.keyword().as_str() {
            ".subckt" => {
                depth += 1;
                let toks = lex::tokens(s.rest());
                let words: Vec<String> = lex::words(&toks).map(str::to_ascii_lowercase).filter(|w| w != "params:").collect();
                if depth == 1 && words.first().is_some_and(|n| n.eq_ignore_ascii_case(name)) {
                    found.push(SubcktHeader { name: words[0].clone(), ports: words[1..].to_vec() });
                }
            }
            ".ends" => depth = depth.saturating_sub(1),
            _ => {}
        }
    }
    match found.len() {
        0 => Err(NetlistError::NoSubckt(name.to_string())),
        1 => Ok(found.remove(0)),
        k => Err(NetlistError::Duplicate(name.to_string(), k)),
    }
}

/// Check the ports against the order a spec table wants.
pub fn check_ports(h: &SubcktHeader, want: &[String]) -> Result<(), NetlistError> {
    let w: Vec<String> = want.iter().map(|s| s.to_ascii_lowercase()).collect();
    if h.ports != w {
        return Err(NetlistError::WrongPorts { name: h.name.clone(), got: h.ports.join(" "), want: w.join(" ") });
    }
    Ok(())
}

/// The net a node of Magic's resistor network belongs to: `outp.n12`,
/// `outp.t3` and `outp` are outp's; an unnamed net keeps its `#`-less name.
pub fn net_of(node: &str) -> &str {
    if let Some((net, k)) = node.rsplit_once('.') {
        let mut c = k.chars();
        if matches!(c.next(), Some('n' | 't')) && !c.as_str().is_empty() && c.as_str().bytes().all(|b| b.is_ascii_digit()) {
            return net;
        }
    }
    node.trim_end_matches('#')
}
