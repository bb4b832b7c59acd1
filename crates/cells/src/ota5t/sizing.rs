//! Device sizes of ota5t. (Provisional hand numbers; to be replaced by the
//! gm/ID calculation.)

use serde::Serialize;

/// One device as the layout draws it: `fingers` gates of `w_um` each.
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct MosSize {
    pub w_um: f64,
    pub l_um: f64,
    pub fingers: u32,
}

impl MosSize {
    pub fn total_w(&self) -> f64 {
        self.w_um * self.fingers as f64
    }
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Sizing {
    /// bias current into the ibias pin, A
    pub ibias: f64,
    /// each of M1 (A) and M2 (B); fingers split over two ABBA units, so even
    pub pair: MosSize,
    /// each of M3, M4
    pub load: MosSize,
    /// M5
    pub tail: MosSize,
    /// M6 (bias diode)
    pub bias: MosSize,
    /// each pair dummy (gate, source, drain, body on vss)
    pub dummy: MosSize,
}

impl Sizing {
    pub fn design() -> Sizing {
        Sizing {
            ibias: 10e-6,
            pair: MosSize { w_um: 2.5, l_um: 1.0, fingers: 8 },
            load: MosSize { w_um: 6.0, l_um: 1.0, fingers: 4 },
            tail: MosSize { w_um: 3.0, l_um: 1.0, fingers: 8 },
            bias: MosSize { w_um: 3.0, l_um: 1.0, fingers: 2 },
            dummy: MosSize { w_um: 2.5, l_um: 1.0, fingers: 2 },
        }
    }
}
