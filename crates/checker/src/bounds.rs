//! Every bound by count on what a grade admits, in one place, each with its
//! reason. Over a bound the netlist is refused before anything runs and the
//! refusal names the bound. (The bounds inside ngspice, on iterations,
//! timepoints, memory and log bytes, are `sim::bounds`.)

use netlist::Limits;

/// A student's netlist (schematic, hand-written or xschem).
pub const STUDENT: Limits = Limits {
    // the largest lab (the whole filter with its tuning loop) is a few
    // hundred device lines, ~50 KB; 1 MiB is 20x that
    bytes: 1 << 20,
    lines: 20_000,
    // a stock xschem device line is ~250 characters
    line_chars: 10_000,
    // ~0.8 MB of ngspice memory per kit device (measured on sky130's
    // subcircuit models): 1000 devices is 0.8 GB per ngspice process, and
    // 3x the largest lab
    devices: 1000,
    parasitics: 0,
    nodes: 4000,
    // transistor, cell, block, filter, and room for the author's own levels
    depth: 8,
    // the reference's widest device has nf=56
    nf: 128,
    m: 64,
    // the kit states no largest capacitor or resistor; 1 mm is past any lab
    passive_um: 1000.0,
    // a MOSFET's drain and source: the kit's stock (xschem) lines write a
    // diffusion 0.29 um long beside each gate (ad = W x 0.29 at nf = 1);
    // 1 um is over three times that
    diffusion_um: 1.0,
    // any other area or perimeter a kit device takes (a diode's): a
    // 100 um square, past any lab's device
    area_um2: 1e4,
    perimeter_um: 400.0,
    // a student's netlist holds no parasitic at all
    neg_cap_farads: 0.0,
    neg_cap_share: 0.0,
};

/// A netlist extracted from a layout: the same devices, plus parasitics.
/// A Magic extraction of a lab block with coupling capacitance and
/// resistance holds ~1e4 R and C (a small public two-stage op-amp: 6,000 R
/// and 700 C); 2e5 is 20x that.
pub const EXTRACTED: Limits = Limits {
    bytes: 64 << 20,
    lines: 1_000_000,
    line_chars: 10_000,
    // Magic writes every finger as its own device (lab1_ota: ~350);
    // 2000 at ~0.8 MB each stays inside ngspice's 2 GiB (sim::bounds)
    devices: 2000,
    parasitics: 200_000,
    nodes: 200_000,
    depth: 8,
    nf: 128,
    m: 64,
    passive_um: 1000.0,
    // Magic gives a whole shared diffusion to one of its devices (lab1_ota's
    // C-only extraction: 64.9 um2 and 518 um on one device of W=5; ota5t's:
    // 13.6 um2 and 103 um): no bound per gate, the absolute ones instead,
    // 150 and 19 times those
    diffusion_um: f64::INFINITY,
    area_um2: 1e4,
    perimeter_um: 1e4,
    // Magic's resistance extraction (extresist) writes a few small negative
    // capacitors where it splits a net's capacitance along its resistors
    // (a public two-stage op-amp: one of -0.155 fF among 708). A negative
    // capacitor could cancel the bench's 2 pF load, so it is admitted only
    // while it is at most 1 fF (a thousandth of a percent of that load)
    // and at most 1 % of the positive parasitic capacitance on each of its
    // nets (so that no net's total capacitance is cut by more than that).
    neg_cap_farads: 1e-15,
    neg_cap_share: 0.01,
};

/// The bounds for an admission kind.
pub fn limits(how: netlist::Admit) -> Limits {
    match how {
        netlist::Admit::KitDevices => STUDENT,
        netlist::Admit::Extracted => EXTRACTED,
    }
}

/// The bounds for an admission kind under a table: a student's netlist
/// takes the table's device and net bounds (`[admit]`, from its reference's
/// counts) where they are tighter; an extracted one keeps `EXTRACTED`
/// (Magic writes every finger as a device, every wire piece as a net).
pub fn limits_for(table: &spec::SpecTable, how: netlist::Admit) -> Limits {
    let mut l = limits(how);
    if let (netlist::Admit::KitDevices, Some(a)) = (how, &table.admit) {
        if let Some(b) = a.devices {
            l.devices = l.devices.min(b.bound as usize);
        }
        if let Some(b) = a.nets {
            l.nodes = l.nodes.min(b.bound as usize);
        }
    }
    l
}

/// The kit devices a table lets its lab use (`None`: a table without
/// `[admit]` admits any device of the kit).
pub fn kit_devices(table: &spec::SpecTable) -> Option<&[String]> {
    table.admit.as_ref().map(|a| a.kit_devices.as_slice())
}

/// The bounds of a grade's ngspice runs under a table: its `[admit]`
/// timepoints and iterations (from its reference's counts), else
/// `sim::Bounds::DEFAULT`. A characterization (every bench, the flow's
/// datasheets) keeps the defaults: its longer benches are not the grade's.
pub fn run_bounds(table: &spec::SpecTable, purpose: sim::Purpose) -> sim::Bounds {
    match (purpose, &table.admit) {
        (sim::Purpose::Grade, Some(a)) => sim::Bounds::DEFAULT.with_counts(a.timepoints.map(|b| b.bound), a.iterations.map(|b| b.bound)),
        _ => sim::Bounds::DEFAULT,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Every default bound's value, typed here: a bound that grows (or
    /// shrinks) must change this test and the reason beside it.
    #[test]
    fn the_default_bounds_are_pinned() {
        let s = STUDENT;
        assert_eq!((s.bytes, s.lines, s.line_chars), (1_048_576, 20_000, 10_000));
        assert_eq!((s.devices, s.parasitics, s.nodes, s.depth, s.nf, s.m), (1000, 0, 4000, 8, 128, 64));
        assert_eq!((s.passive_um, s.diffusion_um, s.area_um2, s.perimeter_um), (1000.0, 1.0, 1e4, 400.0));
        assert_eq!((s.neg_cap_farads, s.neg_cap_share), (0.0, 0.0));
        let e = EXTRACTED;
        assert_eq!((e.bytes, e.lines, e.line_chars), (67_108_864, 1_000_000, 10_000));
        assert_eq!((e.devices, e.parasitics, e.nodes, e.depth, e.nf, e.m), (2000, 200_000, 200_000, 8, 128, 64));
        assert_eq!((e.passive_um, e.diffusion_um, e.area_um2, e.perimeter_um), (1000.0, f64::INFINITY, 1e4, 1e4));
        assert_eq!((e.neg_cap_farads, e.neg_cap_share), (1e-15, 0.01));
        assert_eq!(limits(netlist::Admit::KitDevices), STUDENT);
        assert_eq!(limits(netlist::Admit::Extracted), EXTRACTED);
    }

    /// The share bound on the production bounds: a negative capacitor well
    /// under the 1 fF absolute bound, beside a wire whose positive
    /// capacitance puts it just over 1 %, is refused naming the share; just
    /// under 1 % (and at it) it is admitted. 1 % is typed here: it is the
    /// bound the README states, and a raised share must fail this test.
    #[test]
    fn a_negative_capacitor_over_one_percent_of_its_wire_is_refused_under_1_ff() {
        let k = kit::Kit::locate().unwrap_or_else(|e| panic!("{e}"));
        let terms = netlist::KitTerms::of(&k).unwrap();
        let ports: Vec<String> = ["a", "b"].iter().map(|s| s.to_string()).collect();
        // the wire a-x (joined by R1) carries `pos` of positive capacitance
        let ext = |pos: &str, neg: &str| {
            let t = format!(".subckt dut a b\nXM1 a b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1\nR1 a x 10\nCa a 0 {pos}\nCn x 0 -{neg}\n.ends\n");
            netlist::admit(t.as_bytes(), &terms, "dut", &ports, netlist::Admit::Extracted, &EXTRACTED, "t.spice")
        };
        let neg = 0.5e-15;
        assert!(neg < EXTRACTED.neg_cap_farads, "the case stays under the absolute bound");
        // 0.5 fF against 49.9 fF: 1.002 %
        let e = ext("49.9f", "0.5f").unwrap_err().to_string();
        assert!(e.contains("more than 1 %") && e.contains("cancel"), "{e}");
        // 0.5 fF against 50.1 fF: 0.998 %; and at exactly 1 %
        assert!(ext("50.1f", "0.5f").is_ok());
        assert!(ext("50f", "0.5f").is_ok());
        // the same share far under 1 fF: 0.05 fF against 4.99 fF and 5.01 fF
        assert!(ext("4.99f", "0.05f").is_err());
        assert!(ext("5.01f", "0.05f").is_ok());
    }
}
