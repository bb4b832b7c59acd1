//! Layout geometry and devices for SKY130A, in integer nanometres on the
//! 5 nm grid: rectangles (`Rect`, `Point`), a flat `Cell` of shapes, labels
//! and pins, device generators (`Mos`, `GuardRing`, `MimCap`, `PolyRes`), a
//! placement layer (`place`: patterns, rows, arrays, rings, mirrored halves)
//! and writers for GDS
//! (via gds21) and LEF (via lef21). Rule values come from `kit::rules`,
//! layer numbers from `kit::layers`.

pub mod cell;
pub mod devices;
pub mod gds;
pub mod geom;
pub mod lef;
pub mod place;

pub use cell::{Cell, Direction, Label, Pin, PinUse, Shape, MET1_STRAP_W, MET2_TRACK_PITCH, MET2_TRACK_W};
pub use devices::{GateSide, GuardRing, HpoWidth, MimCap, MimGeom, Mos, MosGeom, MosType, PolyRes, ResGeom, RingGeom, TapType};
pub use gds::{read_rects, to_library, write_gds};
pub use geom::{Point, Rect};
pub use kit::layers::GdsLayer;
pub use lef::{lef_text, to_lef, write_lef, MacroClass};
pub use place::{Align, Array, Pattern, Placeable, Placed, PlacedUnit, ShortedMim, Slot};

#[cfg(test)]
mod tests {
    use super::*;
    use kit::layers as ly;

    fn sample() -> Cell {
        let mut c = Cell::new("sample");
        let m = Mos::nfet_01v8(1.0, 0.5, 2).unwrap();
        let g = m.draw(&mut c, Point::new(0, 0));
        g.gate_pad(&mut c, g.centre_strap_x());
        c.pin("d", ly::MET1, g.sd[1], Direction::Inout, PinUse::Signal);
        c.label("s", ly::MET1, g.sd[0].centre());
        c.boundary = Some(c.bbox().unwrap().grow(100));
        c
    }

    #[test]
    fn gds_round_trip_keeps_shapes_pins_and_texts() {
        let c = sample();
        let dir = std::env::temp_dir().join(format!("layout-rt-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let p = dir.join("sample.gds");
        write_gds(&c, &p).unwrap();
        let (rects, texts) = read_rects(&p).unwrap();
        for s in &c.shapes {
            assert!(rects.contains(s), "lost {s:?}");
        }
        // the pin is on drawing and pin purpose, its text on pin and label purpose
        assert!(rects.contains(&(ly::MET1_PIN, c.pins[0].rect)));
        let on = |l: GdsLayer, t: &str| texts.iter().any(|(tl, tt, _)| *tl == l && tt == t);
        assert!(on(ly::MET1_PIN, "d") && on(ly::MET1_LABEL, "d"));
        assert!(on(ly::MET1_LABEL, "s") && !on(ly::MET1_PIN, "s"));
        assert!(rects.contains(&(ly::BOUNDARY, c.boundary.unwrap())));
        assert!(rects.iter().all(|(_, r)| r.on_grid()));
        // units: 1 nm database, 1 um user
        let lib = gds21::GdsLibrary::load(&p).unwrap();
        assert!((lib.units.db_unit() - 1e-9).abs() < 1e-15);
        assert_eq!(lib.units, gds21::GdsUnits::new(1e-3, 1e-9));
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn met4_pins_are_written_on_pin_and_label_purposes() {
        let mut c = Cell::new("m4pin");
        c.pin("top", ly::MET4, Rect::new(0, 0, 500, 500), Direction::Inout, PinUse::Signal);
        let lib = to_library(&c).unwrap();
        let texts: Vec<(i16, i16)> = lib.structs[0]
            .elems
            .iter()
            .filter_map(|e| match e {
                gds21::GdsElement::GdsTextElem(t) if t.string == "top" => Some((t.layer, t.texttype)),
                _ => None,
            })
            .collect();
        assert_eq!(texts, [(71, 16), (71, 5)]);
        let mut bad = Cell::new("m5pin");
        bad.pin("x", ly::MET5, Rect::new(0, 0, 500, 500), Direction::Inout, PinUse::Signal);
        let e = to_library(&bad).unwrap_err().to_string();
        assert!(e.contains("met4"), "{e}");
    }

    #[test]
    fn off_grid_shape_is_refused() {
        let mut c = Cell::new("bad");
        c.add(ly::MET1, Rect::new(0, 0, 1002, 500));
        let e = to_library(&c).unwrap_err().to_string();
        assert!(e.contains("grid"), "{e}");
    }

    #[test]
    fn lef_has_size_pins_and_obs() {
        let c = sample();
        let t = lef_text(&c, MacroClass::Block).unwrap();
        assert!(t.lines().any(|l| l.trim_end() == "MACRO sample"), "{t}");
        let b = c.boundary.unwrap();
        assert!(t.contains("MACRO sample"), "{t}");
        assert!(t.contains(&format!("SIZE {:.3} BY {:.3}", b.width() as f64 / 1000.0, b.height() as f64 / 1000.0)), "{t}");
        assert!(t.contains("PIN d") && t.contains("met1"), "{t}");
        assert!(t.contains("OBS"), "{t}");
        assert!(t.contains("CLASS BLOCK"), "{t}");
    }
}
