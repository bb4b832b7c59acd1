//! Reading Magic's SPICE output and wrapping an extracted cell so that it is
//! instantiated with the schematic's port order (Magic's follows label order).

use anyhow::{bail, Result};

/// One `.subckt` header found in a netlist.
#[derive(Debug, Clone, PartialEq)]
pub struct SubcktHeader {
    pub name: String,
    pub ports: Vec<String>,
    /// Index of the header's first physical line.
    pub line: usize,
    /// Number of physical lines (with `+` continuations).
    pub nlines: usize,
}

/// Logical lines: `(first physical line index, number of physical lines, joined text)`.
pub(crate) fn logical_lines(text: &str) -> Vec<(usize, usize, String)> {
    let mut out: Vec<(usize, usize, String)> = Vec::new();
    for (i, l) in text.lines().enumerate() {
        let t = l.trim_start();
        if let Some(rest) = t.strip_prefix('+') {
            if let Some(last) = out.last_mut() {
                last.1 = i + 1 - last.0;
                last.2.push(' ');
                last.2.push_str(rest.trim());
                continue;
            }
        }
        out.push((i, 1, l.trim().to_string()));
    }
    out
}

/// Every `.subckt` header of a netlist.
pub fn subckts(text: &str) -> Vec<SubcktHeader> {
    let mut v = Vec::new();
    for (line, nlines, l) in logical_lines(text) {
        let mut it = l.split_whitespace();
        match it.next() {
            Some(d) if d.eq_ignore_ascii_case(".subckt") => {}
            _ => continue,
        }
        let Some(name) = it.next() else { continue };
        let ports = it
            .take_while(|t| !t.contains('=') && !t.eq_ignore_ascii_case("params:"))
            .map(str::to_string)
            .collect();
        v.push(SubcktHeader {
            name: name.to_string(),
            ports,
            line,
            nlines,
        });
    }
    v
}

/// The header of subckt `name`; an error if absent or defined twice.
pub fn find_subckt(text: &str, name: &str) -> Result<SubcktHeader> {
    let all: Vec<_> = subckts(text)
        .into_iter()
        .filter(|s| s.name == name)
        .collect();
    match all.len() {
        0 => {
            let names: Vec<_> = subckts(text).into_iter().map(|s| s.name).collect();
            bail!("no .subckt {name} (subckts found: {names:?})")
        }
        1 => {
            let h = all.into_iter().next().unwrap();
            // a netlist cut short (a tool killed mid-write) has no .ends
            let closed = logical_lines(text)
                .into_iter()
                .filter(|(i, _, _)| *i >= h.line + h.nlines)
                .map(|(_, _, l)| l.split_whitespace().next().unwrap_or("").to_ascii_lowercase())
                .find(|w| w == ".ends" || w == ".subckt")
                .is_some_and(|w| w == ".ends");
            if !closed {
                bail!(".subckt {name} has no .ends before the netlist ends or the next .subckt (truncated?)");
            }
            Ok(h)
        }
        n => bail!(".subckt {name} is defined {n} times"),
    }
}

/// Rename subckt `top` to `<top>_pex` and append a wrapper `.subckt <top>
/// <ports...>` that instantiates it, nets mapped by name (SPICE names are
/// case-insensitive; the wrapper uses the given spelling).
pub fn wrap_pex(text: &str, top: &str, ports: &[String]) -> Result<String> {
    let h = find_subckt(text, top)?;
    let inner = format!("{top}_pex");
    if subckts(text)
        .iter()
        .any(|s| s.name.eq_ignore_ascii_case(&inner))
    {
        bail!("the netlist already has a .subckt {inner}");
    }
    // the given ports: no duplicates (case-insensitively)
    for (i, p) in ports.iter().enumerate() {
        if p.is_empty() || p.chars().any(|c| c.is_whitespace()) {
            bail!("port name {p:?} is empty or has white space");
        }
        if ports[..i].iter().any(|q| q.eq_ignore_ascii_case(p)) {
            bail!("port {p} is listed twice");
        }
    }
    let find = |name: &str| -> Option<String> {
        ports
            .iter()
            .find(|p| p.as_str() == name)
            .or_else(|| ports.iter().find(|p| p.eq_ignore_ascii_case(name)))
            .cloned()
    };
    let missing: Vec<&String> = ports
        .iter()
        .filter(|p| !h.ports.iter().any(|q| q.eq_ignore_ascii_case(p)))
        .collect();
    if !missing.is_empty() {
        bail!(
            "port(s) {missing:?} missing from the extracted .subckt {top} (its ports: {:?}); is each pin labelled on xx/16 over its metal?",
            h.ports
        );
    }
    let mut conns = Vec::new();
    let mut extra = Vec::new();
    for q in &h.ports {
        match find(q) {
            Some(p) => conns.push(p),
            None => extra.push(q.clone()),
        }
    }
    if !extra.is_empty() {
        bail!(
            "the extracted .subckt {top} has port(s) {extra:?} that the schematic's list {ports:?} lacks (a dangling substrate VSUBS means no labelled tap ties it)"
        );
    }
    // Magic's substrate node, when no labelled tap ties it to a port, sits
    // inside the cell: ngspice would then solve a floating node (and put
    // the substrate caps in series between other nets)
    let lines: Vec<&str> = text.lines().collect();
    let floating = lines.iter().skip(h.line + h.nlines).take_while(|l| !l.trim_start().to_ascii_lowercase().starts_with(".ends")).any(|l| {
        let t = l.trim_start();
        !t.starts_with('*') && t.split_whitespace().skip(1).any(|w| w.eq_ignore_ascii_case("VSUBS"))
    });
    if floating && !h.ports.iter().any(|p| p.eq_ignore_ascii_case("VSUBS")) {
        bail!("the extracted .subckt {top} has the substrate VSUBS as an inner, floating net: no labelled tap ties it; draw a p+ tap (a guard ring) labelled with the ground port");
    }
    // rewrite: the header's physical lines become one renamed header
    let mut out = String::new();
    for (i, l) in lines.iter().enumerate() {
        if i == h.line {
            out.push_str(&format!(".subckt {inner} {}\n", h.ports.join(" ")));
            continue;
        }
        if i > h.line && i < h.line + h.nlines {
            continue;
        }
        // `.ends <top>` (Magic writes a bare `.ends`)
        let mut toks = l.split_whitespace();
        if let (Some(d), Some(n), None) = (toks.next(), toks.next(), toks.next()) {
            if d.eq_ignore_ascii_case(".ends") && n == top {
                out.push_str(&format!(".ends {inner}\n"));
                continue;
            }
        }
        out.push_str(l);
        out.push('\n');
    }
    out.push_str(&format!(
        "\n* Wrapper written by signoff: the schematic's port order, nets mapped by name\n.subckt {top} {}\nXpex {} {inner}\n.ends {top}\n",
        ports.join(" "),
        conns.join(" ")
    ));
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    const EXT: &str = "* NGSPICE file created from inv.ext - technology: sky130A\n\n.subckt inv VPB VNB VGND\n+ VPWR A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 w=0.65 l=0.15\nC0 A VGND 0.04768f\n.ends\n";

    /// A netlist cut anywhere inside the extracted cell is refused, naming
    /// the cell; the whole one reads.
    #[test]
    fn a_netlist_truncated_before_ends_is_refused() {
        let whole = "* x\n.subckt c a b\nX0 a b n w=1 l=1\nC0 a b 1f\n.ends\n";
        assert!(find_subckt(whole, "c").is_ok());
        for cut in [whole.find("C0").unwrap(), whole.find(".ends").unwrap(), whole.find("X0").unwrap()] {
            let e = find_subckt(&whole[..cut], "c").unwrap_err().to_string();
            assert!(e.contains(".subckt c has no .ends"), "{e}");
            let e = wrap_pex(&whole[..cut], "c", &["a".into(), "b".into()]).unwrap_err().to_string();
            assert!(e.contains("no .ends"), "{e}");
        }
        // another cell's .ends does not close this one
        let e = find_subckt(".subckt c a b\nX0 a b n\n.subckt d a\n.ends\n", "c").unwrap_err().to_string();
        assert!(e.contains("no .ends"), "{e}");
    }

    #[test]
    fn headers_with_continuations() {
        let h = find_subckt(EXT, "inv").unwrap();
        assert_eq!(h.ports, ["VPB", "VNB", "VGND", "VPWR", "A", "Y"]);
        assert_eq!((h.line, h.nlines), (2, 2));
        assert!(find_subckt(EXT, "nand").is_err());
    }

    #[test]
    fn wrapper_maps_by_name_in_given_order() {
        let ports: Vec<String> = ["A", "VGND", "vnb", "VPB", "VPWR", "Y"]
            .iter()
            .map(|s| s.to_string())
            .collect();
        let w = wrap_pex(EXT, "inv", &ports).unwrap();
        assert!(w.contains(".subckt inv_pex VPB VNB VGND VPWR A Y\n"), "{w}");
        assert!(w.contains(".subckt inv A VGND vnb VPB VPWR Y\nXpex VPB vnb VGND VPWR A Y inv_pex\n.ends inv\n"), "{w}");
        assert_eq!(subckts(&w).len(), 2);
        assert!(!w.contains("+ VPWR"));
    }

    #[test]
    fn a_floating_substrate_is_an_error() {
        let t = "* x\n.subckt cap a b\nX0 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5\nC0 a VSUBS 1f\nC1 b VSUBS 2f\n.ends\n";
        let s = |v: &[&str]| v.iter().map(|s| s.to_string()).collect::<Vec<_>>();
        let e = wrap_pex(t, "cap", &s(&["a", "b"])).unwrap_err();
        assert!(e.to_string().contains("VSUBS as an inner"), "{e}");
        // tied: no VSUBS left inside
        assert!(wrap_pex(&t.replace("VSUBS", "vss").replace("cap a b", "cap a b vss"), "cap", &s(&["a", "b", "vss"])).is_ok());
    }

    #[test]
    fn missing_extra_or_duplicate_ports_are_errors() {
        let s = |v: &[&str]| v.iter().map(|s| s.to_string()).collect::<Vec<_>>();
        let e = wrap_pex(
            EXT,
            "inv",
            &s(&["A", "VGND", "VNB", "VPB", "VPWR", "Y", "Z"]),
        )
        .unwrap_err();
        assert!(e.to_string().contains("\"Z\""), "{e}");
        assert!(wrap_pex(EXT, "inv", &s(&["A", "VGND", "VNB", "VPB", "VPWR"])).is_err());
        assert!(wrap_pex(
            EXT,
            "inv",
            &s(&["A", "A", "VGND", "VNB", "VPB", "VPWR", "Y"])
        )
        .is_err());
    }
}
