//! Device model names of the primitives the generator draws.

pub const NFET: &str = "sky130_fd_pr__nfet_01v8";
pub const PFET: &str = "sky130_fd_pr__pfet_01v8";
pub const MIMCAP: &str = "sky130_fd_pr__cap_mim_m3_1";
/// res_high_po comes in fixed widths; the model name carries the width.
pub fn res_high_po(width_um: f64) -> Option<&'static str> {
    const W: [(f64, &str); 5] = [
        (0.35, "sky130_fd_pr__res_high_po_0p35"),
        (0.69, "sky130_fd_pr__res_high_po_0p69"),
        (1.41, "sky130_fd_pr__res_high_po_1p41"),
        (2.85, "sky130_fd_pr__res_high_po_2p85"),
        (5.73, "sky130_fd_pr__res_high_po_5p73"),
    ];
    W.iter().find(|(w, _)| (w - width_um).abs() < 1e-6).map(|(_, m)| *m)
}

/// Local threshold-mismatch constants of the `_mm` sections (A_VT of one
/// device, V*um): delvto sigma = A / sqrt(W*L) with W the total width.
pub const AVT_NFET: f64 = 3.356e-3;
pub const AVT_PFET: f64 = 5.856e-3;

/// The combined library multiplies the nfet_01v8 threshold shift (mismatch
/// term included) by this geometry factor; the pfet_01v8 mismatch term is
/// not scaled (continuous/models_fet.spice, `delvto`).
pub fn nfet_mm_geometry(w_um: f64, l_um: f64) -> f64 {
    (0.008 * 8.0 / l_um + 0.992) * (0.035 * 7.0 / w_um + 0.965) * (0.001 * 56.0 / (w_um * l_um) + 0.999)
}

/// Nominal capacitance of a cap_mim_m3_1 of W x L um: 2.0 fF/um^2 over the
/// drawn area grown by the model's 0.15 um (continuous/models_capacitors.spice).
pub fn mim_farads(w_um: f64, l_um: f64) -> f64 {
    2.0e-15 * (w_um + 0.15) * (l_um + 0.15)
}

/// Nominal resistance of a res_high_po of width W and length L um at 27 C:
/// the two contact heads plus 325 ohm/sq over the body
/// (continuous/models_resistors.spice; passives.md: 0.69 x 20 is 9945 ohm).
pub fn res_high_po_ohms(w_um: f64, l_um: f64) -> f64 {
    345.83 / (w_um + 0.1558) + 325.0 * (l_um + 0.247) / w_um
}

/// The length of a res_high_po of width W that gives `ohms`.
pub fn res_high_po_length(w_um: f64, ohms: f64) -> f64 {
    (ohms - 345.83 / (w_um + 0.1558)) * w_um / 325.0 - 0.247
}
