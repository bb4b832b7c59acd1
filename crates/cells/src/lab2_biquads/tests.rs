use super::*;

/// Kit devices only, the table's ports, every element the synthesis asks
/// in whole units, admitted as a student's netlist would be.
#[test]
fn netlist_is_the_synthesis_in_kit_devices() {
    let f = Lab2Biquads::new();
    let s = f.subckt();
    assert_eq!(s.ports, PORTS);
    let t = f.spice();
    // every resistor chain has its unit count, every capacitor its units
    let count = |prefix: &str| s.elements.iter().filter(|e| matches!(e, Element::Res { name, .. } if name.starts_with(&format!("{prefix}_")))).count() as u32;
    let units = |prefix: &str| s.elements.iter().map(|e| match e { Element::MimUnits { name, units, .. } if name.starts_with(&format!("{prefix}_")) => *units, _ => 0 }).sum::<u32>();
    for (k, b) in f.design.biquads.iter().enumerate() {
        let c = b.counts;
        for side in ["P", "N"] {
            let k = k + 1;
            assert_eq!(count(&format!("RIN{k}{side}")), c.n_in);
            assert_eq!(count(&format!("RA{k}{side}")), c.n_a);
            assert_eq!(count(&format!("RB{k}{side}")), c.n_b);
            assert_eq!(count(&format!("RQ{k}{side}")), c.n_q);
            assert_eq!(units(&format!("CQ{k}{side}")), c.m_c);
            assert_eq!(units(&format!("CI{k}{side}")), c.m_c);
        }
    }
    // four lab1_ota, each with its sense ports on its own outputs
    let otas: Vec<_> = s.elements.iter().filter_map(|e| match e { Element::Inst { nodes, subckt, .. } if subckt == "lab1_ota" => Some(nodes.clone()), _ => None }).collect();
    assert_eq!(otas.len(), 4);
    for n in &otas {
        assert_eq!((&n[7], &n[8]), (&n[5], &n[6]), "cmsp/cmsn on outp/outn: {n:?}");
    }
    let kit = kit::Kit::locate().unwrap_or_else(|e| panic!("{e}"));
    let terms = netlist::KitTerms::of(&kit).unwrap();
    let lim = netlist::Limits { bytes: 1 << 20, lines: 20000, line_chars: 10000, devices: 1000, parasitics: 0, nodes: 4000, depth: 8, nf: 128, m: 64, passive_um: 1000.0, diffusion_um: 1.0, area_um2: 1e4, perimeter_um: 4000.0, neg_cap_farads: 0.0, neg_cap_share: 0.0 };
    let ports: Vec<String> = PORTS.iter().map(|p| p.to_string()).collect();
    let a = netlist::admit(t.as_bytes(), &terms, "lab2_biquads", &ports, netlist::Admit::KitDevices, &lim, "lab2_biquads.spice").unwrap_or_else(|r| panic!("{r}"));
    assert!(a.devices > 300 && a.devices < 1000, "{}", a.devices);
}
