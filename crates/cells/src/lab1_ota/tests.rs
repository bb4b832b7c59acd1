use super::*;
use netlist::Element;

#[test]
fn ports_and_devices_follow_sizing() {
    let o = Lab1Ota::new(Sizing::design());
    let s = o.netlist();
    assert_eq!(s.ports, schematic::PORTS);
    let z = &o.sizing;
    for (name, sz, nets) in [
        ("M1", z.pair, ["d1", "inp", "tail", "vss"]),
        ("M2", z.pair, ["d2", "inn", "tail", "vss"]),
        ("M3", z.load, ["d1", "cmfb", "vdd", "vdd"]),
        ("M4", z.load, ["d2", "cmfb", "vdd", "vdd"]),
        ("M6", z.cs, ["outp", "d1", "vdd", "vdd"]),
        ("M7", z.cs, ["outn", "d2", "vdd", "vdd"]),
    ] {
        let m = s.mos(name).unwrap_or_else(|| panic!("{name} missing"));
        assert_eq!((m.w_um, m.l_um, m.fingers), (sz.w_um, sz.l_um, sz.fingers), "{name}");
        assert_eq!([m.d.as_str(), &m.g, &m.s, &m.b], nets, "{name}");
    }
    // the sense comes in through the ports only: no device touches outp or
    // outn but the second stage, its sinks and the Miller capacitors
    for e in &s.elements {
        if let Element::Res { name, a, b, .. } = e {
            assert!(!(a == "outp" || b == "outp" || a == "outn" || b == "outn"), "{name} reaches an output directly");
        }
    }
    // kit devices only, within the kit's terms: admitted as a student's
    // netlist would be (the checker's own bounds are tested in crates/checker)
    let t = s.to_spice();
    let kit = kit::Kit::locate().unwrap_or_else(|e| panic!("{e}"));
    let terms = netlist::KitTerms::of(&kit).unwrap();
    let lim = netlist::Limits { bytes: 1 << 20, lines: 1000, line_chars: 1000, devices: 100, parasitics: 0, nodes: 100, depth: 2, nf: 128, m: 1, passive_um: 1000.0, diffusion_um: 1.0, area_um2: 1e4, perimeter_um: 4000.0, neg_cap_farads: 0.0, neg_cap_share: 0.0 };
    let ports: Vec<String> = schematic::PORTS.iter().map(|p| p.to_string()).collect();
    let a = netlist::admit(t.as_bytes(), &terms, "lab1_ota", &ports, netlist::Admit::KitDevices, &lim, "lab1_ota.spice").unwrap_or_else(|r| panic!("{r}"));
    assert_eq!(a.devices, s.elements.len());
    assert_eq!(netlist::read_subckt_header(&a.text, "lab1_ota").unwrap().ports, schematic::PORTS);
    assert!(t.contains("sky130_fd_pr__cap_mim_m3_1") && t.contains("sky130_fd_pr__res_high_po_2p85") && t.contains("sky130_fd_pr__res_high_po_0p35"), "{t}");
}
