//! A large extracted netlist made out of a small one, for measuring what a
//! grade of an extracted netlist costs (the `rc_ladder` tool and
//! crates/flow/tests/extracted_large.rs, which makes its case at test time).
//!
//! The size of case the grading must bear (an extracted two-stage op-amp
//! with 6,000 R and 700 C) is not in the repository; this makes its like from the spine OTA's own
//! extraction (build/ota5t/ota5t.pex_c.spice, the C-only one: devices and coupling C, no R).
//! Every net of the extracted subcircuit (ports included: the port is one
//! end of its wire) becomes a resistor ladder, the devices' pins and the
//! capacitors' ends spread along it, so that the netlist holds `--r`
//! resistors; every coupling capacitor is split into parallel pieces along
//! the two ladders it joins, so that it holds `--c` capacitors. A net's
//! whole ladder is 20 ohm (2 ohm for vdd and vss), far below anything the
//! figures feel (20 ohm x 100 fF is 2 ps), so the figures barely move. The
//! devices, their parameters, the ports, the total capacitance and the
//! wrapper subcircuit are kept. Deterministic: the same input gives the
//! same file.
//! `--neg K` also writes K small negative capacitors, as Magic's own
//! resistance extraction (extresist) does where it shares a net's
//! capacitance out along its resistors: K of the pieces become a piece
//! d larger and a piece of -d on the next node of its first ladder, d the
//! -0.155 fF (as Magic wrote on an R+C extraction) or half a per cent of the smaller of the two nets'
//! capacitance, whichever is less (inside the checker's bound), so that
//! every net keeps its total.

use std::collections::BTreeMap;

pub struct Pex {
    /// lines before the extracted `.subckt`
    head: Vec<String>,
    /// the `.subckt` line
    subckt: String,
    ports: Vec<String>,
    /// devices: name, the four nets, the rest of the line
    devices: Vec<(String, Vec<String>, String)>,
    /// capacitors: name, two nets, value as written
    caps: Vec<(String, String, String, String)>,
    /// lines after the extracted subcircuit's `.ends` (the wrapper)
    tail: Vec<String>,
}

pub fn read(text: &str) -> Result<Pex, String> {
    let mut p = Pex { head: Vec::new(), subckt: String::new(), ports: Vec::new(), devices: Vec::new(), caps: Vec::new(), tail: Vec::new() };
    let mut state = 0; // 0 head, 1 inside, 2 tail
    for (n, line) in text.lines().enumerate() {
        let t: Vec<&str> = line.split_whitespace().collect();
        match state {
            0 if t.first().is_some_and(|w| w.eq_ignore_ascii_case(".subckt")) => {
                if t.len() < 3 {
                    return Err(format!("line {}: a .subckt without ports", n + 1));
                }
                p.subckt = line.to_string();
                p.ports = t[2..].iter().map(|s| s.to_string()).collect();
                state = 1;
            }
            0 => p.head.push(line.to_string()),
            1 => match t.first().map(|w| w.to_ascii_lowercase()) {
                Some(w) if w.starts_with(".ends") => state = 2,
                Some(w) if w.starts_with('x') => {
                    if t.len() < 6 {
                        return Err(format!("line {}: a device without four nets and a model: {line}", n + 1));
                    }
                    p.devices.push((t[0].to_string(), t[1..5].iter().map(|s| s.to_string()).collect(), t[5..].join(" ")));
                }
                Some(w) if w.starts_with('c') => {
                    if t.len() != 4 {
                        return Err(format!("line {}: a capacitor is `C<name> <net> <net> <value>`: {line}", n + 1));
                    }
                    p.caps.push((t[0].to_string(), t[1].to_string(), t[2].to_string(), t[3].to_string()));
                }
                Some(w) if w.starts_with('*') => {}
                None => {}
                Some(_) => return Err(format!("line {}: only devices (X) and capacitors (C) are expected inside the extracted subcircuit: {line}", n + 1)),
            },
            _ => p.tail.push(line.to_string()),
        }
    }
    if state != 2 {
        return Err("no complete .subckt ... .ends in the input".into());
    }
    Ok(p)
}

/// A value as SPICE writes it (`0.99072f`), in farads.
fn farads(v: &str) -> Option<f64> {
    let l = v.to_ascii_lowercase();
    let (num, scale) = match l.char_indices().find(|(_, c)| c.is_ascii_alphabetic() && *c != 'e') {
        Some((i, c)) => (
            &l[..i],
            match c {
                'f' => 1e-15,
                'p' => 1e-12,
                'n' => 1e-9,
                'u' => 1e-6,
                'm' => 1e-3,
                _ => return None,
            },
        ),
        None => (l.as_str(), 1.0),
    };
    num.parse::<f64>().ok().map(|x| x * scale)
}

pub fn make(p: &Pex, n_r: usize, n_c: usize, n_neg: usize) -> Result<String, String> {
    // every net and how many pins (device terminals, capacitor ends) sit on it
    let mut pins: BTreeMap<String, usize> = BTreeMap::new();
    for (_, nets, _) in &p.devices {
        for n in nets {
            *pins.entry(n.clone()).or_default() += 1;
        }
    }
    for (_, a, b, _) in &p.caps {
        *pins.entry(a.clone()).or_default() += 1;
        *pins.entry(b.clone()).or_default() += 1;
    }
    for port in &p.ports {
        pins.entry(port.clone()).or_default();
    }
    let total_pins: usize = pins.values().sum::<usize>().max(1);
    // segments per net, in proportion to its pins, summing to n_r
    let nets: Vec<String> = pins.keys().cloned().collect();
    let mut segs: BTreeMap<String, usize> = BTreeMap::new();
    let mut given = 0;
    for (i, n) in nets.iter().enumerate() {
        let s = if i + 1 == nets.len() { n_r.saturating_sub(given) } else { (n_r * pins[n] / total_pins).max(1) };
        segs.insert(n.clone(), s.max(1));
        given += s.max(1);
    }
    if given != n_r {
        return Err(format!("cannot share {n_r} resistors over {} nets", nets.len()));
    }
    let node = |net: &str, k: usize| if k == 0 { net.to_string() } else { format!("{net}_{k}") };
    // each net's capacitance, for the size of a negative piece
    let mut net_cap: BTreeMap<String, f64> = BTreeMap::new();
    for (_, a, b, v) in &p.caps {
        let f = farads(v).ok_or_else(|| format!("capacitor value {v} is not a number"))?;
        *net_cap.entry(a.clone()).or_default() += f;
        *net_cap.entry(b.clone()).or_default() += f;
    }
    let mut out = String::new();
    let n_caps = p.caps.len().max(1);
    out.push_str(&format!(
        "* an extracted netlist (Magic, coupling C) with every net split into a resistor ladder and every\n\
         * coupling capacitor split into parallel pieces along the ladders it joins: {n_r} R, {n_c} C,\n\
         * {} devices, {} nets before splitting. Made by crates/sim/src/rc_ladder.rs (`rc_ladder IN OUT\n\
         * --r {n_r} --c {n_c} --neg {n_neg}`; crates/flow/tests/extracted_large.rs makes one at test time).\n\
         * A net's ladder is 20 ohm end to end (2 ohm for vdd and vss): the figures barely move.\n\
         * {n_neg} of the pieces are split into a larger one and a small negative one on the next ladder\n\
         * node, as Magic's extresist writes them (each net keeps its total capacitance).\n\
         * The equivalent of an extracted two-stage op-amp (6,000 R, 700 C) for measuring the cost\n\
         * of grading an extracted netlist (umcheck --extracted).\n",
        p.devices.len(),
        nets.len()
    ));
    for l in &p.head {
        out.push_str(l);
        out.push('\n');
    }
    out.push_str(&p.subckt);
    out.push('\n');
    // devices: the j-th pin of a net's k pins sits at node round((j+1) S / (k+1))
    let mut seen: BTreeMap<String, usize> = BTreeMap::new();
    let mut at = |net: &str| -> String {
        let k = pins[net];
        let j = seen.entry(net.to_string()).or_default();
        let s = segs[net];
        // (j+1) S / (k+1), rounded to the nearest node
        let half = (k + 1) / 2;
        let idx = ((*j + 1) * s + half) / (k + 1);
        *j += 1;
        node(net, idx.min(s))
    };
    for (name, nets, rest) in &p.devices {
        let n: Vec<String> = nets.iter().map(|x| at(x)).collect();
        out.push_str(&format!("{name} {} {rest}\n", n.join(" ")));
    }
    // capacitors: n_c pieces over the originals, the first ones one more
    let base = n_c / n_caps;
    let extra = n_c % n_caps;
    let mut ci = 0;
    let mut negs = 0;
    for (i, (_, a, b, v)) in p.caps.iter().enumerate() {
        let pieces = base + usize::from(i < extra);
        let f = farads(v).ok_or_else(|| format!("capacitor value {v} is not a number"))?;
        let (ka, kb) = (at(a), at(b));
        // the pieces step along both ladders from where the capacitor sat
        let (sa, sb) = (segs[a], segs[b]);
        let ia: usize = ka.rsplit_once('_').and_then(|(_, k)| k.parse().ok()).filter(|_| ka != *a).unwrap_or(0);
        let ib: usize = kb.rsplit_once('_').and_then(|(_, k)| k.parse().ok()).filter(|_| kb != *b).unwrap_or(0);
        for q in 0..pieces {
            let ka = (ia + q * sa / pieces.max(1)) % (sa + 1);
            let na = node(a, ka);
            let nb = node(b, (ib + q * sb / pieces.max(1)) % (sb + 1));
            let v = f / pieces as f64;
            // every (n_c / n_neg)-th piece carries a negative part
            if n_neg > 0 && ci % (n_c / n_neg).max(1) == 0 && ci / (n_c / n_neg).max(1) < n_neg {
                let d = (0.155e-15f64).min(0.005 * net_cap[a].min(net_cap[b]));
                out.push_str(&format!("C{ci} {na} {nb} {:e}\n", v + d));
                out.push_str(&format!("C{ci}n {} {nb} {:e}\n", node(a, (ka + 1) % (sa + 1)), -d));
                negs += 1;
            } else {
                out.push_str(&format!("C{ci} {na} {nb} {:e}\n", v));
            }
            ci += 1;
        }
    }
    // the ladders
    let mut ri = 0;
    for net in &nets {
        let s = segs[net];
        let total = if net.eq_ignore_ascii_case("vdd") || net.eq_ignore_ascii_case("vss") { 2.0 } else { 20.0 };
        for k in 0..s {
            out.push_str(&format!("R{ri} {} {} {:e}\n", node(net, k), node(net, k + 1), total / s as f64));
            ri += 1;
        }
    }
    out.push_str(".ends\n");
    for l in &p.tail {
        out.push_str(l);
        out.push('\n');
    }
    if ri != n_r || ci != n_c || negs != n_neg {
        return Err(format!("made {ri} R, {ci} C and {negs} negative C, not {n_r}, {n_c} and {n_neg}"));
    }
    Ok(out)
}

/// The large netlist of `text` (an extracted `.subckt` of devices and
/// capacitors, then its wrapper): `n_r` resistors, `n_c` capacitors, `n_neg`
/// of them with a small negative piece.
pub fn ladder(text: &str, n_r: usize, n_c: usize, n_neg: usize) -> Result<String, String> {
    if n_neg > n_c {
        return Err(format!("{n_neg} negative pieces is more than the {n_c} capacitors"));
    }
    read(text).and_then(|p| make(&p, n_r, n_c, n_neg))
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: &str = "* small\n.subckt c_pex a b vss\nX0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\nC0 a b 2f\nC1 a vss 1f\n.ends\n.subckt c a b vss\nXp a b vss c_pex\n.ends\n";

    #[test]
    fn counts_are_met_and_each_net_keeps_its_capacitance() {
        let out = ladder(SMALL, 30, 10, 2).unwrap();
        let lines: Vec<&str> = out.lines().collect();
        assert_eq!(lines.iter().filter(|l| l.starts_with('R')).count(), 30);
        // 10 pieces, 2 of them with a negative part beside
        let caps: Vec<f64> = lines.iter().filter(|l| l.starts_with('C')).map(|l| l.split_whitespace().nth(3).unwrap().parse().unwrap()).collect();
        assert_eq!((caps.len(), caps.iter().filter(|v| **v < 0.0).count()), (12, 2));
        assert!((caps.iter().sum::<f64>() - 3e-15).abs() < 1e-21, "{caps:?}");
        assert!(out.contains(".subckt c a b vss\nXp a b vss c_pex\n.ends"), "the wrapper is kept");
        assert_eq!(out, ladder(SMALL, 30, 10, 2).unwrap(), "deterministic");
    }

    #[test]
    fn a_truncated_or_foreign_input_is_refused() {
        let cut = &SMALL[..SMALL.find(".ends").unwrap()];
        assert!(ladder(cut, 30, 10, 0).unwrap_err().contains("no complete .subckt"));
        assert!(ladder(&SMALL.replace("C1 a vss 1f", "R1 a vss 1k"), 30, 10, 0).unwrap_err().contains("only devices (X) and capacitors (C)"));
        assert!(ladder(SMALL, 30, 10, 11).unwrap_err().contains("more than the 10 capacitors"));
    }
}
