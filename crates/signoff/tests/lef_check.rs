//! LEF against GDS, on a small cell and LEF written here (gds21, lef21).

mod common;
use common::{workdir, write_gds, Cell};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefPin, LefPoint, LefPort,
    LefShape,
};
use signoff::lef_check;

/// um with three decimals
fn d(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

/// (pin, layer, rect in nm)
type PinRect = (&'static str, &'static str, (i64, i64, i64, i64));

struct Lef {
    name: &'static str,
    /// ORIGIN in nm
    origin_nm: (i64, i64),
    size_nm: (i64, i64),
    /// (pin, layer, rect in nm)
    pins: Vec<PinRect>,
}

impl Lef {
    fn good() -> Lef {
        Lef {
            name: "signoff_lefcell",
            origin_nm: (0, 0),
            size_nm: (5000, 4000),
            pins: vec![
                ("A", "met1", (500, 500, 1500, 1500)),
                ("Y", "met2", (3000, 2000, 4000, 3000)),
            ],
        }
    }
    fn write(&self, path: &std::path::Path) {
        let mut m = LefMacro::new(self.name);
        m.size = Some((d(self.size_nm.0), d(self.size_nm.1)));
        m.origin = Some(LefPoint::new(d(self.origin_nm.0), d(self.origin_nm.1)));
        for (name, layer, r) in &self.pins {
            m.pins.push(LefPin {
                name: name.to_string(),
                ports: vec![LefPort {
                    class: None,
                    layers: vec![LefLayerGeometries {
                        layer_name: layer.to_string(),
                        geometries: vec![LefGeometry::Shape(LefShape::Rect(
                            LefPoint::new(d(r.0), d(r.1)),
                            LefPoint::new(d(r.2), d(r.3)),
                        ))],
                        ..Default::default()
                    }],
                }],
                ..Default::default()
            });
        }
        let mut lib = LefLibrary::new();
        lib.macros.push(m);
        lib.save(path).unwrap();
    }
}

fn gds(dir: &std::path::Path) -> std::path::PathBuf {
    gds_at(dir, 0, 0)
}

/// The cell, every coordinate shifted by (dx, dy) nm.
fn gds_at(dir: &std::path::Path, dx: i32, dy: i32) -> std::path::PathBuf {
    let mut c = Cell::new("signoff_lefcell");
    let mut r = |l: (i16, i16), x0: i32, y0: i32, x1: i32, y1: i32| {
        c.rect(l, x0 + dx, y0 + dy, x1 + dx, y1 + dy);
    };
    r((235, 4), 0, 0, 5000, 4000);
    // A: met1 made of two touching rectangles, labelled on one of them
    r((68, 20), 400, 400, 1000, 1600);
    r((68, 20), 1000, 400, 1600, 1600);
    // Y on met2
    r((69, 20), 3000, 2000, 4000, 3000);
    // an unlabelled met1 shape
    r((68, 20), 2000, 200, 2500, 700);
    c.pin(68, "A", 500 + dx, 500 + dy)
        .pin(69, "Y", 3500 + dx, 2500 + dy);
    let p = dir.join("signoff_lefcell.gds");
    write_gds(&p, vec![c.into_struct()]);
    p
}

fn run(case: &str, lef: &Lef, ports: &[&str]) -> signoff::LefCheckReport {
    let dir = workdir(&format!("lef_check-{case}"));
    let g = gds(&dir);
    let l = dir.join("signoff_lefcell.lef");
    lef.write(&l);
    let ports: Vec<String> = ports.iter().map(|s| s.to_string()).collect();
    let r = lef_check(&l, &g, &ports).unwrap();
    println!("{case}: {r:#?}");
    r
}

fn has(r: &signoff::LefCheckReport, s: &str) -> bool {
    r.findings.iter().any(|f| f.contains(s))
}

#[test]
fn good_lef_passes() {
    let r = run("good", &Lef::good(), &["A", "Y"]);
    assert!(r.pass, "{:?}", r.findings);
    assert_eq!(r.facts["lef.pin_rects"], "2");
}

#[test]
fn wrong_size_fails() {
    let mut l = Lef::good();
    l.size_nm = (5000, 4500);
    let r = run("size", &l, &["A", "Y"]);
    assert!(has(&r, "SIZE 5.000 x 4.500 um differs"), "{:?}", r.findings);
}

#[test]
fn missing_and_extra_pins_fail() {
    let r = run("missing", &Lef::good(), &["A", "Y", "Z"]);
    assert!(has(&r, "port Z has no PIN"), "{:?}", r.findings);
    let r = run("extra", &Lef::good(), &["A"]);
    assert!(has(&r, "PIN Y is not a port"), "{:?}", r.findings);
}

#[test]
fn pin_off_its_label_fails() {
    // A's rect moved onto the unlabelled met1 shape
    let mut l = Lef::good();
    l.pins[0].2 = (2000, 200, 2500, 700);
    let r = run("off_label", &l, &["A", "Y"]);
    assert!(has(&r, "PIN A: met1 rect"), "{:?}", r.findings);
    // A on met2, where no shape carries A
    let mut l = Lef::good();
    l.pins[0].1 = "met2";
    let r = run("wrong_metal", &l, &["A", "Y"]);
    assert!(
        has(&r, "no met2 shape in the GDS carries the label A"),
        "{:?}",
        r.findings
    );
    // a rect sticking out past the labelled metal
    let mut l = Lef::good();
    l.pins[1].2 = (3000, 2000, 4100, 3000);
    let r = run("overhang", &l, &["A", "Y"]);
    assert!(has(&r, "PIN Y: met2 rect"), "{:?}", r.findings);
}

#[test]
fn wrong_macro_name_fails() {
    let mut l = Lef::good();
    l.name = "other";
    let r = run("name", &l, &["A", "Y"]);
    assert!(
        has(
            &r,
            "macro name other is not the GDS top cell signoff_lefcell"
        ),
        "{:?}",
        r.findings
    );
}

#[test]
fn outline_off_zero_with_either_origin_convention() {
    let dir = workdir("lef_check-shifted");
    // the outline's lower-left at (-1.0, -0.5) um
    let g = gds_at(&dir, -1000, -500);
    let ports = vec!["A".to_string(), "Y".to_string()];
    // geometry relative to the outline, ORIGIN 0 0 (crates/layout's way)
    let l = dir.join("signoff_rel.lef");
    Lef::good().write(&l);
    let r = lef_check(&l, &g, &ports).unwrap();
    assert!(r.pass, "{:?}", r.findings);
    // geometry in cell coordinates, ORIGIN = -lower-left (Magic's way)
    let mut m = Lef::good();
    m.origin_nm = (1000, 500);
    for p in &mut m.pins {
        p.2 = (p.2 .0 - 1000, p.2 .1 - 500, p.2 .2 - 1000, p.2 .3 - 500);
    }
    let l = dir.join("signoff_abs.lef");
    m.write(&l);
    let r = lef_check(&l, &g, &ports).unwrap();
    assert!(r.pass, "{:?}", r.findings);
    // neither: the pins land off their metal
    let mut m = Lef::good();
    m.origin_nm = (1000, 500);
    let l = dir.join("signoff_bad.lef");
    m.write(&l);
    let r = lef_check(&l, &g, &ports).unwrap();
    assert!(!r.pass);
}

/// One grid step (5 nm) past each tolerance: the SIZE off by one step in
/// either side, a pin rect one step past its metal on each side.
#[test]
fn one_grid_step_off_fails() {
    for (w, h) in [(5005, 4000), (4995, 4000), (5000, 4005), (5000, 3995)] {
        let mut l = Lef::good();
        l.size_nm = (w, h);
        let r = run(&format!("size{w}x{h}"), &l, &["A", "Y"]);
        assert!(!r.pass && has(&r, "differs from the GDS outline 5.000 x 4.000 um"), "{w} x {h}: {:?}", r.findings);
    }
    // Y's met2 is (3000, 2000)-(4000, 3000): each side one step out
    for (k, rect) in [(3000, 2000, 4005, 3000), (2995, 2000, 4000, 3000), (3000, 1995, 4000, 3000), (3000, 2000, 4000, 3005)].into_iter().enumerate() {
        let mut l = Lef::good();
        l.pins[1].2 = rect;
        let r = run(&format!("pin_step{k}"), &l, &["A", "Y"]);
        assert!(!r.pass && has(&r, "PIN Y: met2 rect"), "{rect:?}: {:?}", r.findings);
    }
}

/// The LEF or GDS missing, cut short or garbled, a LEF with no MACRO,
/// a macro with no SIZE and a pin with no RECT: each fails naming it.
#[test]
fn missing_or_garbled_inputs_fail_naming_them() {
    let dir = workdir("lef_check-garbled");
    let g = gds(&dir);
    let ports = vec!["A".to_string(), "Y".to_string()];
    let l = dir.join("signoff_lefcell.lef");
    Lef::good().write(&l);
    let good = std::fs::read_to_string(&l).unwrap();
    let err = |lef: &std::path::Path, gds: &std::path::Path| format!("{:#}", lef_check(lef, gds, &ports).unwrap_err());
    // no LEF; no GDS
    let e = err(&dir.join("none.lef"), &g);
    assert!(e.contains("reading LEF") && e.contains("none.lef"), "{e}");
    let e = err(&l, &dir.join("none.gds"));
    assert!(e.contains("reading GDS") && e.contains("none.gds"), "{e}");
    // a GDS cut in half
    let bytes = std::fs::read(&g).unwrap();
    let cut = dir.join("cut.gds");
    std::fs::write(&cut, &bytes[..bytes.len() / 2]).unwrap();
    let e = err(&l, &cut);
    assert!(e.contains("reading GDS") && e.contains("cut.gds"), "{e}");
    // a LEF cut in half, and one of garbage
    for (name, text) in [("half.lef", &good[..good.len() / 2]), ("junk.lef", "this is not LEF at all {\n")] {
        let p = dir.join(name);
        std::fs::write(&p, text).unwrap();
        let e = err(&p, &g);
        assert!(e.contains("reading LEF") && e.contains(name), "{name}: {e}");
    }
    // no MACRO
    let p = dir.join("nomacro.lef");
    LefLibrary::new().save(&p).unwrap();
    let e = err(&p, &g);
    assert!(e.contains("has no MACRO") && e.contains("nomacro.lef"), "{e}");
    // no SIZE
    let p = dir.join("nosize.lef");
    let mut lib = LefLibrary::open(&l).unwrap_or_else(|_| {
        // the writer's `MACRO name ;` quirk: read it as the check does
        let t = good.replace("MACRO signoff_lefcell ;", "MACRO signoff_lefcell");
        std::fs::write(&p, t).unwrap();
        LefLibrary::open(&p).unwrap()
    });
    lib.macros[0].size = None;
    lib.save(&p).unwrap();
    let r = lef_check(&p, &g, &ports).unwrap();
    assert!(!r.pass && r.findings.iter().any(|f| f.contains("has no SIZE")), "{:?}", r.findings);
    // a pin with no RECT
    lib.macros[0].size = Some((d(5000), d(4000)));
    lib.macros[0].pins[1].ports[0].layers[0].geometries.clear();
    let p = dir.join("norect.lef");
    lib.save(&p).unwrap();
    let r = lef_check(&p, &g, &ports).unwrap();
    assert!(!r.pass && r.findings.iter().any(|f| f.contains("PIN Y has no RECT")), "{:?}", r.findings);
}
