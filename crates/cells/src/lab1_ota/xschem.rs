//! lab1_ota for xschem: the symbol (labs/lab1/lab1_ota.sym), the student's
//! template and the testbench schematic (labs/lab1/), and the reference
//! circuit as a schematic of the kit's symbols
//! ($PDK_ROOT/sky130A/libs.tech/xschem/sky130_fd_pr/), written from the
//! same `Subckt` that writes the SPICE. Each device carries the values that
//! make xschem's netlist line simulate as the generator's: W, L, nf, and
//! the diffusion terms at the kit model's own defaults (ad = as = pd = ps
//! = 0, nrd = nrs = 0.14 / W), where the symbol's template would put the
//! drawn ones (the extraction gives those).

use super::pin_direction;
use super::schematic::PORTS;
use layout::Direction;
use netlist::{Element, Subckt};
use std::fmt::Write as _;

const HEAD: &str = "v {xschem version=3.4.7 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n";

/// Text for an xschem `{...}` field: braces and backslashes escaped.
fn esc(s: &str) -> String {
    s.replace('\\', "\\\\").replace('{', "\\{").replace('}', "\\}")
}

/// Where each port's pin stands on the symbol, and the side its stub
/// leaves the box by: inputs and the reference on the left, outputs and
/// the sense ports (tied to them) on the right, supplies and bias on top
/// and bottom.
fn sym_pin(port: &str) -> (i32, i32) {
    match port {
        "vdd" => (0, -100),
        "vss" => (0, 100),
        "ibias" => (-60, -100),
        "inp" => (-120, -40),
        "inn" => (-120, -20),
        "vcmref" => (-120, 40),
        "outp" => (120, -40),
        "outn" => (120, -20),
        "cmsp" => (120, 20),
        "cmsn" => (120, 40),
        _ => (0, 0),
    }
}

fn dir_word(d: Direction) -> &'static str {
    match d {
        Direction::Input => "in",
        Direction::Output => "out",
        Direction::Inout => "inout",
    }
}

/// labs/lab1/lab1_ota.sym: one pin per port of the table, in its order.
pub fn symbol() -> String {
    let mut o = String::from("v {xschem version=3.4.7 file_version=1.2\n}\nG {}\n");
    o.push_str("K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n");
    // the box
    for (x1, y1, x2, y2) in [(-100, -80, 100, -80), (100, -80, 100, 80), (100, 80, -100, 80), (-100, 80, -100, -80)] {
        let _ = writeln!(o, "L 4 {x1} {y1} {x2} {y2} {{}}");
    }
    for p in PORTS {
        let (x, y) = sym_pin(p);
        // stub from the box to the pin, and the pin's name inside the box
        let (bx, by, tx, ty, flip) = if x <= -100 {
            (-100, y, -95, y - 6, 0)
        } else if x >= 100 {
            (100, y, 95, y - 6, 1)
        } else if y < 0 {
            (x, -80, x + 3, -78, 0)
        } else {
            (x, 80, x + 3, 66, 0)
        };
        let _ = writeln!(o, "L 4 {bx} {by} {x} {y} {{}}");
        let _ = writeln!(o, "B 5 {} {} {} {} {{name={p} dir={}}}", x as f64 - 2.5, y as f64 - 2.5, x as f64 + 2.5, y as f64 + 2.5, dir_word(pin_direction(p)));
        let _ = writeln!(o, "T {{{p}}} {tx} {ty} 0 {flip} 0.2 0.2 {{}}");
    }
    o.push_str("T {@symname} -60 -10 0 0 0.3 0.3 {}\n");
    o.push_str("T {@name} 105 -100 0 0 0.2 0.2 {}\n");
    o.push_str("T {tie cmsp to outp, cmsn to outn} -90 50 0 0 0.15 0.15 {}\n");
    o
}

/// The port instances of a schematic (ipin, opin, iopin by the port's
/// direction), in the table's order, in a column at (x, y).
fn port_pins(o: &mut String, x: i32, y: i32) {
    for (k, p) in PORTS.iter().enumerate() {
        let sym = match pin_direction(p) {
            Direction::Input => "ipin",
            Direction::Output => "opin",
            Direction::Inout => "iopin",
        };
        let _ = writeln!(o, "C {{devices/{sym}.sym}} {x} {} 0 0 {{name=p{} lab={p}}}", y + 40 * k as i32, 100 + k);
    }
}

/// Places devices and their terminals' net labels.
struct Sheet {
    wires: String,
    parts: String,
    labels: usize,
}

/// Where a terminal's label stands relative to it: up, left, down, right.
#[derive(Clone, Copy)]
enum Side {
    Up,
    Left,
    Down,
    Right,
}

impl Sheet {
    fn new() -> Sheet {
        Sheet { wires: String::new(), parts: String::new(), labels: 0 }
    }

    /// A wire from the terminal at (x, y) 30 units out to a label of `net`.
    fn term(&mut self, x: i32, y: i32, side: Side, net: &str) {
        let (lx, ly, rot) = match side {
            Side::Up => (x, y - 30, 3),
            Side::Left => (x - 40, y, 0),
            Side::Down => (x, y + 30, 1),
            Side::Right => (x + 40, y, 2),
        };
        // a wire is written from its upper-left end, as xschem saves it
        let (ax, ay, bx, by) = if (lx, ly) < (x, y) { (lx, ly, x, y) } else { (x, y, lx, ly) };
        let _ = writeln!(self.wires, "N {ax} {ay} {bx} {by} {{lab={net}}}");
        self.labels += 1;
        let _ = writeln!(self.parts, "C {{devices/lab_pin.sym}} {lx} {ly} {rot} 0 {{name=l{} sig_type=std_logic lab={net}}}", self.labels);
    }

    fn place(&mut self, e: &Element, x: i32, y: i32) {
        match e {
            Element::Mos(m) => {
                let model = m.model.strip_prefix("sky130_fd_pr__").unwrap_or(m.model);
                let pfet = model.starts_with("pfet");
                // the kit's symbols: gate left, body right, drain up for an
                // nfet and down for a pfet
                let (dy, sy) = if pfet { (30, -30) } else { (-30, 30) };
                let up_or_down = |d: i32| if d < 0 { Side::Up } else { Side::Down };
                self.term(x + 20, y + dy, up_or_down(dy), &m.d);
                self.term(x - 20, y, Side::Left, &m.g);
                self.term(x + 20, y + sy, up_or_down(sy), &m.s);
                self.term(x + 20, y, Side::Right, &m.b);
                let _ = writeln!(
                    self.parts,
                    "C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={}\nW={}\nL={}\nnf={}\nmult=1\nad=0\npd=0\nas=0\nps=0\nnrd=\"'0.14 / W'\" nrs=\"'0.14 / W'\"\nsa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X\n}}",
                    m.name,
                    netlist::um(m.w_um * m.fingers as f64),
                    netlist::um(m.l_um),
                    m.fingers
                );
            }
            Element::MimCap { name, top, bot, w_um, l_um } => {
                self.term(x, y - 30, Side::Up, top);
                self.term(x, y + 30, Side::Down, bot);
                let _ = writeln!(
                    self.parts,
                    "C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={} L={} MF=1 spiceprefix=X}}",
                    netlist::um(*w_um),
                    netlist::um(*l_um)
                );
            }
            Element::MimUnits { name, top, bot, w_um, l_um, units } => {
                self.term(x, y - 30, Side::Up, top);
                self.term(x, y + 30, Side::Down, bot);
                let _ = writeln!(
                    self.parts,
                    "C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={} L={} MF={units} spiceprefix=X}}",
                    netlist::um(*w_um),
                    netlist::um(*l_um)
                );
            }
            // lab1_ota is kit devices only (lab 2's filter instantiates it)
            Element::Inst { name, subckt, .. } => unreachable!("{name}: lab1_ota holds no instance of {subckt}"),
            Element::Res { name, a, b, sub, w_um, l_um } => {
                let model = kit::models::res_high_po(*w_um).unwrap_or("sky130_fd_pr__res_high_po");
                let model = model.strip_prefix("sky130_fd_pr__").unwrap_or(model);
                // the symbol lists M (bottom) before P (top): `a` on M
                // writes the generator's terminal order
                self.term(x, y + 30, Side::Down, a);
                self.term(x, y - 30, Side::Up, b);
                self.term(x - 20, y, Side::Left, sub);
                let _ = writeln!(self.parts, "C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nL={}\nmodel={model}\nspiceprefix=X\nmult=1}}", netlist::um(*l_um));
            }
        }
    }
}

/// The groups the reference schematic is drawn in, a row each, by the
/// generator's instance names.
const GROUPS: &[(&str, &[&str])] = &[
    ("bias, tail (M5A fixed, M5 the CMFB's share) and CMFB tail", &["MB0", "M5A", "M5", "MC5"]),
    ("input pair and its dummy", &["M1", "M2", "MD"]),
    ("loads (gates from the CMFB) and start-up sinks", &["M3", "M4", "M10", "M11"]),
    ("second stage", &["M6", "M7", "M8", "M9"]),
    ("CMFB: error pair, slow path (MC3 to the load gates), fast path (MC4, MC6, MC7 to M5)", &["MC1", "MC2", "MC3", "MC4", "MC6", "MC7"]),
    ("Miller capacitors with nulling resistors, one instance per drawn unit", &["RZ1", "CC1", "RZ2", "CC2"]),
    ("CMFB sense resistors from cmsp/cmsn to cmx, bypassed by CS1/CS2", &["RS1", "RS2", "CS1", "CS2"]),
    ("the resistor rows' end dummies", &["RZD", "RSD"]),
];

fn name_of(e: &Element) -> &str {
    match e {
        Element::Mos(m) => &m.name,
        Element::MimCap { name, .. } | Element::Res { name, .. } | Element::MimUnits { name, .. } | Element::Inst { name, .. } => name,
    }
}

/// The group of an instance: a transistor by its exact name, a unit of a
/// resistor chain or capacitor array by its prefix.
fn group_of(name: &str) -> Option<usize> {
    GROUPS.iter().position(|(_, names)| {
        names.iter().any(|n| name == *n || (!name.starts_with('M') && name.starts_with(n) && name[n.len()..].chars().all(|c| c.is_ascii_alphanumeric())))
    })
}

/// The reference circuit as an xschem schematic (build/lab1_ota/lab1_ota.sch,
/// beside lab1_ota.sym): every instance of `sub`, in rows by function.
pub fn reference(sub: &Subckt) -> String {
    let mut o = String::from(HEAD);
    let _ = writeln!(
        o,
        "T {{{}}} -400 -560 0 0 0.4 0.4 {{}}",
        esc("lab1_ota: the reference, written by crates/cells (lab1_ota::xschem::reference) from the Subckt that writes build/lab1_ota/lab1_ota.spice. Diffusion terms at the kit model's defaults, as the generator's netlist: its figures are the generator's to the last digit.")
    );
    for (k, h) in sub.header.iter().enumerate() {
        let _ = writeln!(o, "T {{{}}} -400 {} 0 0 0.25 0.25 {{}}", esc(h), -520 + 22 * k as i32);
    }
    let mut sheet = Sheet::new();
    let mut col = vec![0i32; GROUPS.len() + 1];
    let row_y = |g: usize| 100 + 260 * g as i32;
    for (g, (title, _)) in GROUPS.iter().enumerate() {
        let _ = writeln!(o, "T {{{}}} 0 {} 0 0 0.3 0.3 {{}}", esc(title), row_y(g) - 110);
    }
    for e in &sub.elements {
        let g = group_of(name_of(e)).unwrap_or(GROUPS.len());
        let x = 60 + 200 * col[g];
        col[g] += 1;
        sheet.place(e, x, row_y(g));
    }
    o.push_str(&sheet.wires);
    o.push_str(&sheet.parts);
    port_pins(&mut o, -300, -100);
    o
}

/// labs/lab1/lab1_ota_template.sch: the symbol's pins and the SPICE
/// template's note (`note`: its comment lines), no device. Copied to
/// lab1_ota.sch beside lab1_ota.sym, it is the student's cell.
pub fn template(note: &str) -> String {
    let mut o = String::from(HEAD);
    let _ = writeln!(
        o,
        "T {{{}}} -200 -560 0 0 0.4 0.4 {{}}",
        esc("lab1_ota: your fully differential two-stage Miller OTA with CMFB. Copy this file to lab1_ota.sch beside lab1_ota.sym (labs/lab1/README.md), draw with the kit's symbols, keep the pins.")
    );
    let _ = writeln!(o, "T {{{}}} 200 -500 0 0 0.25 0.25 {{}}", esc(note));
    port_pins(&mut o, -200, -500);
    o
}

/// A student's template schematic of another lab's cell drawn the same
/// way: the title, the SPICE template's note, one pin per port (`(name,
/// "ipin" | "opin" | "iopin")`, in the table's order), no device.
pub fn template_of(title: &str, note: &str, pins: &[(&str, &str)]) -> String {
    let mut o = String::from(HEAD);
    let _ = writeln!(o, "T {{{}}} -200 -560 0 0 0.4 0.4 {{}}", esc(title));
    let _ = writeln!(o, "T {{{}}} 200 -500 0 0 0.25 0.25 {{}}", esc(note));
    for (k, (p, sym)) in pins.iter().enumerate() {
        let _ = writeln!(o, "C {{devices/{sym}.sym}} -200 {} 0 0 {{name=p{} lab={p}}}", -500 + 40 * k as i32, 100 + k);
    }
    o
}

/// labs/lab1/lab1_ota_tb.sch: the cell in unity feedback as the benches
/// hook it up: outp drives inn and cmsp, outn drives inp and cmsn (the
/// sense ports tied), 2 pF on each output, 20 uA into ibias, vcmref at
/// 0.9 V, with the kit's models at tt and an op point.
pub fn testbench(cload: f64, ibias: f64, vdd: f64, vocm: f64) -> String {
    let mut o = String::from(HEAD);
    let _ = writeln!(
        o,
        "T {{{}}} -400 -400 0 0 0.3 0.3 {{}}",
        esc("lab1_ota in unity feedback, as the lab 1 benches connect it (benches/lab1_ota/op.sp): outp drives inn and cmsp, outn drives inp and cmsn (the CMFB sense ports tied to the outputs), 2 pF on each output, 20 uA into ibias, vcmref 0.9 V.")
    );
    let mut s = Sheet::new();
    // the cell's pins, each to the net the bench ties it to
    fn tie(p: &str) -> &str {
        match p {
        "inn" => "outp",
        "inp" => "outn",
        "cmsp" => "outp",
        "cmsn" => "outn",
        "vss" => "0",
        q => q,
        }
    }
    for p in PORTS {
        let (x, y) = sym_pin(p);
        let side = if x <= -100 {
            Side::Left
        } else if x >= 100 {
            Side::Right
        } else if y < 0 {
            Side::Up
        } else {
            Side::Down
        };
        s.term(x, y, side, tie(p));
    }
    let _ = writeln!(s.parts, "C {{lab1_ota.sym}} 0 0 0 0 {{name=x1}}");
    // sources and loads, each a column: (symbol, name, value, top net, bottom net)
    let num = |v: f64| format!("{v:e}");
    let parts: [(&str, &str, String, &str, &str); 5] = [
        ("vsource", "Vdd", num(vdd), "vdd", "0"),
        ("isource", "Ib", num(ibias), "vdd", "ibias"),
        ("vsource", "Vref", num(vocm), "vcmref", "0"),
        ("capa", "Clp", num(cload), "outp", "0"),
        ("capa", "Cln", num(cload), "outn", "0"),
    ];
    for (k, (sym, name, value, top, bot)) in parts.iter().enumerate() {
        let x = 400 + 160 * k as i32;
        s.term(x, -30, Side::Up, top);
        s.term(x, 30, Side::Down, bot);
        let m = if *sym == "capa" { " m=1" } else { "" };
        let _ = writeln!(s.parts, "C {{devices/{sym}.sym}} {x} 0 0 0 {{name={name} value={value}{m}}}");
    }
    o.push_str(&s.wires);
    o.push_str(&s.parts);
    let _ = writeln!(
        o,
        "C {{devices/code_shown.sym}} -400 200 0 0 {{name=MODELS only_toplevel=true format=\"tcleval( @value )\" value=\".lib $::SKYWATER_MODELS/sky130.lib.spice tt\n.control\nop\nlet vocm = (v(outp) + v(outn))/2\nlet vod = v(outp) - v(outn)\nlet idd = -i(vdd)\nprint vocm vod idd\n.endc\"}}"
    );
    o
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn symbol_pins_are_the_ports_in_order() {
        let s = symbol();
        let pins: Vec<&str> = s.lines().filter(|l| l.starts_with("B 5 ")).filter_map(|l| l.split("name=").nth(1)).filter_map(|r| r.split(' ').next()).collect();
        assert_eq!(pins, PORTS);
    }

    #[test]
    fn every_instance_has_a_group() {
        let sub = super::super::Lab1Ota::new(super::super::Sizing::design()).netlist();
        for e in &sub.elements {
            assert!(group_of(name_of(e)).is_some(), "{} has no group", name_of(e));
        }
    }
}
