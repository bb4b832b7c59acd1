use super::*;

/// The taps are Rf x 10^(k/40) to what the 5 nm grid leaves, the codes
/// are the settings in binary, and every piece is within L_MAX.
#[test]
fn taps_are_the_settings_within_the_grid() {
    let t = taps();
    assert_eq!(t.len(), 81);
    assert_eq!(t[0].pieces, vec![rf_len()]);
    assert!((t[0].ohms - rf_ohms()).abs() < 1e-9);
    for x in &t {
        assert!(x.rounding_db().abs() < 1e-3, "{x:?}");
        assert!(x.pieces.iter().all(|l| *l <= L_MAX && *l > 0.5), "{x:?}");
        assert_eq!(u32::from_str_radix(&code_bits(x.k), 2).unwrap(), x.k);
        assert_eq!(x.group() * FINE + x.fine(), x.k);
    }
    // 40 dB: a hundred times Rf
    assert!((t[80].ohms / t[0].ohms - 100.0).abs() < 0.01);
    // Rf is lab 2's Rb to the grid
    assert!((rf_ohms() / rf_target() - 1.0).abs() < 1e-4);
}

/// The switches: each tap switch in proportion to its tap's conductance,
/// the shares at ss as designed, the group switches within their share.
#[test]
fn switch_shares_at_the_slow_corner() {
    let t = taps();
    for x in &t {
        let r = ron_setting("ss", x.k).unwrap() / x.want;
        assert!(r <= (SHARE_TAP + SHARE_GROUP) * 1.02 && r >= SHARE_TAP * 0.98, "k {}: {r}", x.k);
        assert!(ron_setting("tt", x.k).unwrap() / x.want < r / 10.0);
    }
    // the hand worst at ss: within the gain_err row's 0.25 dB and the step
    // row's 0.1 dB
    let (g, s) = hand_worst("ss").unwrap();
    assert!(g.abs() < 0.2 && s.abs() < 0.05, "{g} {s}");
}

/// Kit devices only, the table's ports, admitted as a student's netlist
/// would be, within the checker's bounds; the output placement too.
#[test]
fn netlists_are_admitted() {
    let kit = kit::Kit::locate().unwrap_or_else(|e| panic!("{e}"));
    let terms = netlist::KitTerms::of(&kit).unwrap();
    let lim = netlist::Limits { bytes: 1 << 20, lines: 20000, line_chars: 10000, devices: 1000, parasitics: 0, nodes: 4000, depth: 8, nf: 128, m: 64, passive_um: 1000.0, diffusion_um: 1.0, area_um2: 1e4, perimeter_um: 4000.0, neg_cap_farads: 0.0, neg_cap_share: 0.0 };
    let ports: Vec<String> = PORTS.iter().map(|p| p.to_string()).collect();
    for a in [Lab4GainArray::new(), Lab4GainArray::output_placement()] {
        let t = a.spice();
        // the output placement's transmission gates: more devices than a
        // student's array may hold (it is the benches', never graded)
        let lim = if a.placement == Placement::Output { netlist::Limits { devices: 2000, ..lim } } else { lim };
        let r = netlist::admit(t.as_bytes(), &terms, a.name(), &ports, netlist::Admit::KitDevices, &lim, "lab4.spice").unwrap_or_else(|r| panic!("{r}"));
        println!("{}: {} devices, {} nodes", a.name(), r.devices, r.nodes);
        assert!(r.devices > 300 && r.devices < 2000, "{}", r.devices);
    }
}

/// The decoder: every setting's code turns on exactly its fine line and
/// its group line (the NOR literals read as logic).
#[test]
fn decoder_selects_one_fine_and_one_group_line() {
    let e = decoder(false);
    // each line's pull-down nfets' gates: the literals that must all be low
    let lits = |line: &str| -> Vec<String> {
        e.iter().filter_map(|x| match x { Element::Mos(m) if m.model == kit::models::NFET && m.d == line => Some(m.g.clone()), _ => None }).collect()
    };
    let level = |k: u32, lit: &str| -> bool {
        let (inv, i) = match lit.strip_prefix("gb") { Some(i) => (true, i), None => (false, &lit[1..]) };
        let bit = k >> i.parse::<u32>().unwrap() & 1 == 1;
        bit != inv
    };
    for k in 0..128u32 {
        let on = |line: String| lits(&line).iter().all(|l| !level(k, l));
        let fine: Vec<u32> = (0..FINE).filter(|b| on(format!("l{b}"))).collect();
        let group: Vec<u32> = (0..GROUPS).filter(|a| on(format!("h{a}"))).collect();
        assert_eq!(fine, vec![k % 8], "code {k}");
        assert_eq!(group, if k / 8 < GROUPS { vec![k / 8] } else { vec![] }, "code {k}");
    }
}

/// The worst figure is the largest magnitude, signed, whichever order the
/// figures come in, and neither the least nor the largest signed value.
#[test]
fn worst_is_the_largest_magnitude_in_either_order() {
    assert_eq!(worst_signed([0.01, -0.2, 0.1]), -0.2);
    assert_eq!(worst_signed([0.1, -0.2, 0.01]), -0.2);
    assert_eq!(worst_signed([-0.01, 0.2, -0.1]), 0.2);
    assert_eq!(worst_signed([-0.1, 0.2, -0.01]), 0.2);
    assert_eq!(worst_signed(std::iter::empty()), 0.0);
}
