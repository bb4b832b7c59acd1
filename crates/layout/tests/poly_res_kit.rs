//! `PolyRes` against the kit's tools (a few seconds; without a kit it fails
//! with `nokit:`): a 0.69 x 20 um unit in a p+ tap ring is clean in both
//! decks, extracts as the fixed-width device with l = the marker length and
//! matches its schematic line; the same unit drawn 0.70 um wide is just as
//! clean but extracts as the generic device and fails LVS.

use kit::layers as ly;
use kit::rules as r;
use layout::{write_gds, Cell, Direction, GuardRing, PinUse, Point, PolyRes, ResGeom};
use std::path::{Path, PathBuf};

const SCHEMATIC: &str = "XR1 a b vss sky130_fd_pr__res_high_po_0p69 L=20 mult=1 m=1";

fn kit() -> kit::Kit {
    kit::Kit::locate().unwrap_or_else(|e| panic!("{e}"))
}

fn workdir(name: &str) -> PathBuf {
    let d = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../build/test/layout").join(name);
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d.canonicalize().unwrap()
}

/// The resistor inside a p+ ring at poly.9 (0.48), one psdm reaching the
/// ring's so that no psdm gap (psdm.1, 0.38) is left between them.
fn unit_in_ring(top: &str, dir: &Path, draw: impl FnOnce(&mut Cell) -> ResGeom) -> (PathBuf, PathBuf) {
    let mut c = Cell::new(top);
    let g = draw(&mut c);
    let inner = g.poly.grow(r::HPO_DIFF_SPACE);
    c.add(ly::PSDM, inner);
    let ring = GuardRing::ptap(inner).draw(&mut c);
    c.pin("a", ly::MET1, g.heads[0], Direction::Inout, PinUse::Analog);
    c.pin("b", ly::MET1, g.heads[1], Direction::Inout, PinUse::Analog);
    c.pin("vss", ly::MET1, ring.bottom(), Direction::Inout, PinUse::Ground);
    let gds = dir.join(format!("{top}.gds"));
    write_gds(&c, &gds).unwrap();
    let sch = dir.join(format!("{top}.sch.spice"));
    std::fs::write(&sch, format!(".subckt {top} a b vss\n{SCHEMATIC}\n.ends\n")).unwrap();
    (gds, sch)
}

#[test]
fn unit_is_clean_extracted_and_matched() {
    let k = kit();
    let w = workdir("poly_res_unit");
    let res = PolyRes::new(0.69, 20.0).unwrap();
    let (gds, sch) = unit_in_ring("hpo_unit", &w, |c| res.draw(c, Point::new(0, 0)));
    for d in [signoff::drc_klayout(&k, &gds, "hpo_unit", &w).unwrap(), signoff::drc_magic(&k, &gds, "hpo_unit", &w).unwrap()] {
        assert_eq!(d.total, 0, "{}", d.summary());
    }
    let lay = signoff::extract_lvs(&k, &gds, "hpo_unit", &w).unwrap();
    let text = std::fs::read_to_string(&lay).unwrap();
    assert!(text.lines().any(|l| l.starts_with('X') && l.ends_with("sky130_fd_pr__res_high_po_0p69 l=20")), "{text}");
    let v = signoff::lvs(&k, &lay, &sch, "hpo_unit", &w).unwrap();
    assert!(v.matched, "{:?}", v.problems);
}

#[test]
fn planted_non_listed_width_fails_lvs() {
    let k = kit();
    let w = workdir("poly_res_width_fault");
    let res = PolyRes::new(0.69, 20.0).unwrap();
    // 0.70 lies outside Magic's 0p69 window (0.680 and 0.685 still extract as 0p69)
    // the 0.69 unit as drawn, then every shape reaching its right edge
    // (poly, marker, implants, rpm) drawn 10 nm further: a 0.70 um body
    let (gds, sch) = unit_in_ring("hpo_w070", &w, |c| {
        let g = res.draw(c, Point::new(0, 0));
        let x1 = g.poly.x1;
        let wider = |r: &mut layout::Rect| {
            if r.x1 >= x1 {
                r.x1 += 10;
            }
        };
        for (_, r) in c.shapes.iter_mut() {
            wider(r);
        }
        let mut g = g;
        let [h0, h1] = &mut g.heads;
        for r in [&mut g.body, &mut g.poly, h0, h1, &mut g.implant, &mut g.rpm, &mut g.bbox] {
            wider(r);
        }
        assert_eq!(g.body.width(), 700);
        g
    });
    let lay = signoff::extract_lvs(&k, &gds, "hpo_w070", &w).unwrap();
    let text = std::fs::read_to_string(&lay).unwrap();
    assert!(text.contains("sky130_fd_pr__res_high_po w=0.7 l=20"), "{text}");
    let v = signoff::lvs(&k, &lay, &sch, "hpo_w070", &w).unwrap();
    assert!(!v.matched, "a 0.70 um body must not match the 0p69 schematic");
}
