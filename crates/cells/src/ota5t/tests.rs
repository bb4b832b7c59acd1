use super::*;
use kit::layers as ly;
use layout::Rect;

fn ota() -> Ota5t {
    Ota5t::new(Sizing::design())
}

#[test]
fn ports_and_sizes_follow_sizing() {
    let o = ota();
    let s = o.netlist();
    assert_eq!(s.ports, ["vdd", "vss", "ibias", "inp", "inn", "out"]);
    let z = &o.sizing;
    for (name, sz, nets) in [
        ("M1", z.pair, ["x", "inp", "tail", "vss"]),
        ("M2", z.pair, ["out", "inn", "tail", "vss"]),
        ("M3", z.load, ["x", "x", "vdd", "vdd"]),
        ("M4", z.load, ["out", "x", "vdd", "vdd"]),
        ("M5", z.tail, ["tail", "ibias", "vss", "vss"]),
        ("M6", z.bias, ["ibias", "ibias", "vss", "vss"]),
        ("MD1", z.dummy, ["vss"; 4]),
        ("MD2", z.dummy, ["vss"; 4]),
    ] {
        let m = s.mos(name).unwrap_or_else(|| panic!("{name} missing"));
        assert_eq!((m.w_um, m.l_um, m.fingers), (sz.w_um, sz.l_um, sz.fingers), "{name}");
        assert_eq!([m.d.as_str(), &m.g, &m.s, &m.b], nets, "{name}");
    }
    let t = s.to_spice();
    assert!(t.contains(".subckt ota5t vdd vss ibias inp inn out"), "{t}");
    let want = format!("XM1 x inp tail vss sky130_fd_pr__nfet_01v8 W={} L={} nf={}", z.pair.total_w(), z.pair.l_um, z.pair.fingers);
    assert!(t.contains(&want), "{t}\nwanted {want}");
}

#[test]
fn drawn_m1_width_equals_schematic_w() {
    let o = ota();
    let d = o.try_layout().unwrap();
    let w_nm: i64 = d.m1_gate_widths.iter().sum();
    let m1 = o.netlist().mos("M1").unwrap().clone();
    assert_eq!(w_nm, (m1.w_um * m1.fingers as f64 * 1000.0).round() as i64);
    assert_eq!(d.m1_gate_widths.len() as u32, m1.fingers);
    assert_eq!(d.m1_gate_widths, d.m2_gate_widths);
}

#[test]
fn reference_is_on_grid_labelled_and_bounded() {
    let c = ota().layout();
    assert!(c.shapes.iter().all(|(_, r)| r.on_grid()));
    let b = c.boundary.unwrap();
    assert_eq!((b.x0, b.y0), (0, 0));
    assert!(c.shapes.iter().all(|(_, r)| b.contains(r)));
    let mut names: Vec<_> = c.pins.iter().map(|p| p.name.as_str()).collect();
    names.sort();
    assert_eq!(names, ["ibias", "inn", "inp", "out", "vdd", "vss"]);
    assert!(c.pins.iter().all(|p| p.metal == ly::MET1 || p.metal == ly::MET2));
}

#[test]
fn views_are_written() {
    let d = std::env::temp_dir().join(format!("ota5t-views-{}", std::process::id()));
    ota().write_views(&d).unwrap();
    for f in ["ota5t.spice", "ota5t.gds", "ota5t.lef"] {
        assert!(d.join(f).is_file(), "{f}");
    }
    let lef = std::fs::read_to_string(d.join("ota5t.lef")).unwrap();
    assert!(lef.contains("USE POWER") && lef.contains("USE GROUND") && lef.contains("PIN inp"), "{lef}");
    std::fs::remove_dir_all(&d).ok();
}

/// Rules neither deck checks, held by construction (notes/signoff.md):
/// nsdm/psdm over diff and tap by 0.125, npc over poly licons by 0.10,
/// nwell over n-tap and p-diffusion by 0.18.
#[test]
fn rules_the_decks_miss_hold_by_construction() {
    use kit::rules as r;
    let c = ota().layout();
    let inside = |layer, want: Rect| c.on(layer).any(|x| x.contains(&want));
    let in_either = |want: Rect| inside(ly::NSDM, want) || inside(ly::PSDM, want);
    for d in c.on(ly::DIFF).chain(c.on(ly::TAP)) {
        assert!(in_either(d.grow(r::SDM_ENC_DIFF)), "implant does not enclose {d:?} by 0.125");
    }
    let on_poly = |l: &Rect| c.on(ly::POLY).any(|p| p.contains(l));
    let on_active = |l: &Rect| c.on(ly::DIFF).chain(c.on(ly::TAP)).any(|p| p.overlaps(l));
    let mut n = 0;
    for l in c.on(ly::LICON).filter(|l| on_poly(l) && !on_active(l)) {
        assert!(inside(ly::NPC, l.grow(r::NPC_ENC_POLY_LICON)), "no npc 0.10 around poly licon {l:?}");
        n += 1;
    }
    assert!(n > 0);
    // n-taps are the taps under nsdm; p-diffusion the diff under psdm
    for t in c.on(ly::TAP).filter(|t| inside(ly::NSDM, **t)) {
        assert!(inside(ly::NWELL, t.grow(r::NWELL_ENC_NTAP)), "nwell does not enclose n-tap {t:?} by 0.18");
    }
    for d in c.on(ly::DIFF).filter(|d| inside(ly::PSDM, **d)) {
        assert!(inside(ly::NWELL, d.grow(r::NWELL_ENC_PDIFF)), "nwell does not enclose p-diff {d:?} by 0.18");
    }
    // nsdm and psdm never both over active
    for d in c.on(ly::DIFF).chain(c.on(ly::TAP)) {
        assert!(!(c.on(ly::NSDM).any(|x| x.overlaps(d)) && c.on(ly::PSDM).any(|x| x.overlaps(d))), "{d:?} under both implants");
    }
}

/// The pair is drawn D A B B A D, mirror-symmetric about the cell's middle.
#[test]
fn pair_row_is_common_centroid() {
    let o = ota();
    let c = o.layout();
    let mid2 = c.boundary.unwrap().x0 + c.boundary.unwrap().x1;
    let w = (o.sizing.pair.w_um * 1000.0).round() as i64;
    let row_y = c.on(ly::DIFF).filter(|d| d.height() == w).map(|d| d.y0).min().unwrap();
    let mut row: Vec<Rect> = c.on(ly::DIFF).filter(|d| d.y0 == row_y && d.height() == w).copied().collect();
    row.sort();
    assert_eq!(row.len(), 6, "{row:?}");
    for (a, b) in row.iter().zip(row.iter().rev()) {
        assert_eq!(*a, b.mirror_x(mid2), "row not mirror-symmetric");
    }
}

/// Other sizings the generator must still draw (sizes may change later).
#[test]
fn other_sizings_draw_and_match_their_schematic() {
    for (name, z) in variants::drawing_variants() {
        let o = Ota5t::new(z.clone());
        let d = o.try_layout().unwrap_or_else(|e| panic!("{name}: {e:#}"));
        assert!(d.cell.shapes.iter().all(|(_, r)| r.on_grid()), "{name}");
        let w: i64 = d.m1_gate_widths.iter().sum();
        assert_eq!(w, (z.pair.total_w() * 1000.0).round() as i64, "{name}");
    }
}

#[path = "../../tests/support/ota5t_variants.rs"]
mod variants;
