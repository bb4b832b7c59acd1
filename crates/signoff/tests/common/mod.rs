//! Helpers shared by the signoff tests: the kit (or a `nokit:` failure), a
//! run folder under build/, and a tiny GDS writer for synthetic layouts.
#![allow(dead_code)]

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};
use std::path::{Path, PathBuf};

/// The kit, or a test failure that says `nokit:` (never a silent pass).
pub fn kit() -> kit::Kit {
    match kit::Kit::locate() {
        Ok(k) => k,
        Err(e) => {
            println!("{e}");
            panic!("{e}");
        }
    }
}

/// `build/test/signoff/<name>`, made anew.
pub fn workdir(name: &str) -> PathBuf {
    let d = Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("../../build/test/signoff")
        .join(name);
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d.canonicalize().unwrap()
}

/// The kit's standard-cell library GDS, read in place.
pub fn stdcell_gds(k: &kit::Kit) -> PathBuf {
    k.root
        .join("libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
}

/// The kit's standard-cell SPICE netlists, read in place.
pub fn stdcell_spice(k: &kit::Kit) -> PathBuf {
    k.root
        .join("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
}

pub const INV: &str = "sky130_fd_sc_hd__inv_1";

/// One cell under construction, coordinates in nm (1 nm database unit).
#[derive(Default, Clone)]
pub struct Cell {
    pub name: String,
    pub elems: Vec<GdsElement>,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell {
            name: name.into(),
            elems: vec![],
        }
    }
    pub fn rect(&mut self, l: (i16, i16), x0: i32, y0: i32, x1: i32, y1: i32) -> &mut Self {
        self.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: l.0,
            datatype: l.1,
            xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
            ..Default::default()
        }));
        self
    }
    pub fn text(&mut self, l: (i16, i16), s: &str, x: i32, y: i32) -> &mut Self {
        self.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: s.into(),
            layer: l.0,
            texttype: l.1,
            xy: GdsPoint::new(x, y),
            ..Default::default()
        }));
        self
    }
    /// A pin label: text on both xx/16 and xx/5 of a metal.
    pub fn pin(&mut self, metal: i16, s: &str, x: i32, y: i32) -> &mut Self {
        self.text((metal, 16), s, x, y).text((metal, 5), s, x, y)
    }
    pub fn into_struct(self) -> GdsStruct {
        let mut s = GdsStruct::new(self.name);
        s.elems = self.elems;
        s
    }
}

/// Write cells into one GDS library (1 nm database unit, 1 um user unit).
pub fn write_gds(path: &Path, cells: Vec<GdsStruct>) {
    let mut lib = GdsLibrary::new("signoff_test");
    lib.structs = cells;
    lib.save(path).unwrap();
}
