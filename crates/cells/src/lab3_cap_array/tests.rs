use super::*;

/// The codes are lab 2's synthesis's (biquad 2's capacitor units), they fit
/// the 9 bits, and R puts every setting's pole within the rounding's error
/// of 1.2131 x the setting.
#[test]
fn codes_are_lab2s_and_fit_the_bits() {
    let s = settings();
    assert_eq!(s.len(), 12);
    let ds = filter::Design::settings_ideal();
    for (x, d) in s.iter().zip(&ds) {
        assert_eq!(x.code, d.biquads[1].counts.m_c);
        assert!(x.code < 1 << BITS, "{}", x.code);
        // half a unit at most
        assert!((x.exact - x.code as f64).abs() <= 0.5 + 1e-9, "{x:?}");
    }
    // the codes halve as the setting doubles (C x 12 / k)
    assert!((s[0].exact / s[11].exact - 12.0).abs() < 1e-9);
    assert_eq!(s[11].code, 38);
    assert_eq!(s[0].code, 459);
    let r = r_ohms();
    for x in &s {
        let f = fc_of(r, x.code as f64 * UNIT.c()) / (f3db_over_fc() * x.fc) - 1.0;
        assert!(f.abs() < 0.0075, "{x:?}: {f}");
    }
}

/// The switches: binary (bit i has 2^i unit switches), and at the slow
/// corner they move the highest setting's pole by less than the target.
#[test]
fn switches_are_binary_and_within_their_share() {
    let hi = settings()[11].code;
    let ss = switch_share("ss", hi).unwrap();
    assert!(ss < SHARE_TARGET && ss > 0.5 * SHARE_TARGET, "{ss}");
    assert!(switch_share("tt", hi).unwrap() < ss / 10.0);
    let a = Lab3CapArray::new().subckt();
    for i in 0..BITS {
        let fingers: u32 = a.elements.iter().map(|e| match e { Element::Mos(m) if m.name.starts_with(&format!("MS{i}P_")) => m.fingers, _ => 0 }).sum();
        let units: u32 = a.elements.iter().map(|e| match e { Element::MimUnits { name, units, .. } if name.starts_with(&format!("C{i}P_")) => *units, _ => 0 }).sum();
        assert_eq!(units, 1 << i, "bit {i}");
        assert_eq!(fingers, SWITCH_UNIT.fingers << i, "bit {i}");
    }
}

/// Kit devices only, the table's ports, admitted as a student's netlist
/// would be, within the checker's bounds.
#[test]
fn netlist_is_admitted() {
    let t = Lab3CapArray::new().spice();
    let kit = kit::Kit::locate().unwrap_or_else(|e| panic!("{e}"));
    let terms = netlist::KitTerms::of(&kit).unwrap();
    let lim = netlist::Limits { bytes: 1 << 20, lines: 20000, line_chars: 10000, devices: 1000, parasitics: 0, nodes: 4000, depth: 8, nf: 128, m: 64, passive_um: 1000.0, diffusion_um: 1.0, area_um2: 1e4, perimeter_um: 4000.0, neg_cap_farads: 0.0, neg_cap_share: 0.0 };
    let ports: Vec<String> = PORTS.iter().map(|p| p.to_string()).collect();
    let a = netlist::admit(t.as_bytes(), &terms, "lab3_cap_array", &ports, netlist::Admit::KitDevices, &lim, "lab3_cap_array.spice").unwrap_or_else(|r| panic!("{r}"));
    assert!(a.devices > 100 && a.devices < 400, "{}", a.devices);
}

/// The hand model: the rounding's error alone with an ideal OTA and no
/// switch resistance, and the switch share lowering the highest setting.
#[test]
fn hand_model_is_the_rounding_and_the_switch_share() {
    let s = settings();
    let hi = s[11];
    // an OTA of no consequence: the rounding, less ff's small switch share
    let ideal = hand_fc_err(&hi, "ff", 1e15).unwrap();
    let rounding = fc_of(r_ohms(), hi.code as f64 * UNIT.c()) / (f3db_over_fc() * hi.fc) - 1.0;
    let ff = switch_share("ff", hi.code).unwrap();
    assert!((ideal - (rounding - ff)).abs() < 2e-5, "{ideal} {rounding} {ff}");
    let ss = hand_fc_err(&hi, "ss", 1e15).unwrap();
    let share = switch_share("ss", hi.code).unwrap();
    assert!(((ideal - ss) - share).abs() < 0.2 * share, "{ideal} {ss} {share}");
    assert!(hand_fc_err_worst("tt", filter::GBW_TT).unwrap().abs() < 0.05);
    // Pelgrom: 0.47 % um / 5.15 um
    assert!((unit_sigma_pelgrom() - 0.0047 / 5.15).abs() < 1e-9);
    assert!((msb_step_sigma_lsb() - (511f64 / 2.0).sqrt() * 0.0047 / 5.15).abs() < 1e-9);
}
