//! Test-only sizes of ota5t other than the design's, that exercise the
//! generator: minimum length with odd finger counts, long loads, many
//! fingers. The gate tests take each through DRC, LVS and the layout check,
//! so the layout stays parametric in w, l and fingers. Included with
//! `#[path]` by the tests that use it; the including module brings
//! `MosSize` and `Sizing` of cells::ota5t into scope.

use super::{MosSize, Sizing};

pub fn drawing_variants() -> Vec<(&'static str, Sizing)> {
    let m = |w_um, l_um, fingers| MosSize { w_um, l_um, fingers };
    vec![
        (
            "provisional",
            Sizing { ibias: 10e-6, pair: m(2.5, 1.0, 8), load: m(6.0, 1.0, 4), tail: m(3.0, 1.0, 8), bias: m(3.0, 1.0, 2), dummy: m(2.5, 1.0, 2) },
        ),
        (
            "short",
            Sizing { ibias: 10e-6, pair: m(1.5, 0.15, 4), load: m(2.0, 0.15, 2), tail: m(1.0, 0.15, 3), bias: m(1.0, 0.15, 1), dummy: m(1.5, 0.15, 1) },
        ),
        (
            "mixed",
            Sizing { ibias: 10e-6, pair: m(4.0, 0.5, 12), load: m(3.0, 2.0, 6), tail: m(2.0, 0.5, 5), bias: m(2.0, 0.5, 3), dummy: m(4.0, 0.5, 3) },
        ),
    ]
}

