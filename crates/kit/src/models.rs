//! Device model names of the primitives the generator draws.

pub const NFET: &str = "sky130_fd_pr__nfet_01v8";
pub const PFET: &str = "sky130_fd_pr__pfet_01v8";
pub const MIMCAP: &str = "sky130_fd_pr__cap_mim_m3_1";
/// res_high_po comes in fixed widths (um); the model name carries the width.
pub const HPO_WIDTHS: [(f64, &str); 5] = [
    (0.35, "sky130_fd_pr__res_high_po_0p35"),
    (0.69, "sky130_fd_pr__res_high_po_0p69"),
    (1.41, "sky130_fd_pr__res_high_po_1p41"),
    (2.85, "sky130_fd_pr__res_high_po_2p85"),
    (5.73, "sky130_fd_pr__res_high_po_5p73"),
];

/// The fixed-width res_high_po model of this width, `None` for any other.
pub fn res_high_po(width_um: f64) -> Option<&'static str> {
    HPO_WIDTHS.iter().find(|(w, _)| (w - width_um).abs() < 1e-6).map(|(_, m)| *m)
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

/// The passives' process parameters of one corner section
/// (continuous/parameters_{cap,res}_{nom,low,high}.spice): the MIM area
/// capacitance and its edge growth, the res_high_po sheet resistance and
/// head factor. The five MOSFET corners keep them nominal.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Passives {
    /// sw_cap_mim_ca, F/um^2
    pub mim_ca: f64,
    /// sw_cap_mim_dw, um (added to both W and L)
    pub mim_dw: f64,
    /// sw_sky130_fd_pr__res_high_po_rs, ohm/sq at tnom
    pub hpo_rs: f64,
    /// sw_poly_head_res, a factor on the contact heads
    pub hpo_head: f64,
}

pub fn passives(p: crate::Process) -> Passives {
    use crate::Process::*;
    match p {
        Tt | Ss | Ff | Sf | Fs => Passives { mim_ca: 2.0e-15, mim_dw: 0.15, hpo_rs: 325.0, hpo_head: 1.0 },
        Ll => Passives { mim_ca: 2.0e-15 - 0.22e-15, mim_dw: 0.15 - 0.095, hpo_rs: 325.0 - 48.0, hpo_head: 1.0 - 0.125 },
        Hh => Passives { mim_ca: 2.0e-15 + 0.23e-15, mim_dw: 0.15 + 0.095, hpo_rs: 325.0 + 45.0, hpo_head: 1.0 + 0.125 },
    }
}

/// Capacitance of a cap_mim_m3_1 of W x L um at a corner: the area
/// capacitance over the drawn area grown by dw (continuous/models_capacitors.spice).
pub fn mim_farads_at(p: crate::Process, w_um: f64, l_um: f64) -> f64 {
    let k = passives(p);
    k.mim_ca * (w_um + k.mim_dw) * (l_um + k.mim_dw)
}

/// Nominal capacitance of a cap_mim_m3_1 of W x L um: 2.0 fF/um^2 over the
/// drawn area grown by the model's 0.15 um.
pub fn mim_farads(w_um: f64, l_um: f64) -> f64 {
    mim_farads_at(crate::Process::Tt, w_um, l_um)
}

/// Magic's C-only extraction of a MIM unit as the layout crate draws it
/// adds a coupling capacitor between the plates on top of the device: its
/// met4 top plate over the met3 inside capm, which capm shields in silicon.
/// Per um^2 of that top plate (the tech file's `defaultoverlap` of met4 over
/// met3) and per um of its edge (fringe over the met3 past it); fitted on
/// units of 1 to 20 um to within 0.3 aF.
pub const MAGIC_MIM_TOP_AREA_F: f64 = 84.03e-18;
pub const MAGIC_MIM_TOP_EDGE_F: f64 = 30.4735e-18;

/// What Magic's extraction adds between the plates of a W x L um MIM unit
/// drawn with its top plate `rules::MIM_TOP_INSET` inside capm, F.
pub fn magic_mim_excess_farads(w_um: f64, l_um: f64) -> f64 {
    let inset = crate::rules::MIM_TOP_INSET as f64 / 1000.0;
    let (w, l) = (w_um - 2.0 * inset, l_um - 2.0 * inset);
    MAGIC_MIM_TOP_AREA_F * w * l + MAGIC_MIM_TOP_EDGE_F * 2.0 * (w + l)
}

/// Local mismatch of one MIM capacitor (sw_mm_cmim): its relative sigma is
/// this over sqrt((w + dw)(l + dw) mult), um.
pub const MIM_MM: f64 = 4.7e-3;
/// Local mismatch of a res_high_po body (sw_mm_sky130_fd_pr__res_high_po):
/// relative sigma of the body's sheet resistance over sqrt(w l mult), um.
pub const HPO_BODY_MM: f64 = 2.06e-2;
/// ... and of its two contact heads together (sw_mm_..._res_generic_po_head):
/// over sqrt(w mult), um^0.5.
pub const HPO_HEAD_MM: f64 = 6.3e-2;
/// Temperature coefficients of the body (tc1, tc2 of res_generic_pobody),
/// about tnom = 30 C; the heads have none.
pub const HPO_TC1: f64 = 0.514e-3;
pub const HPO_TC2: f64 = 0.122e-5;
pub const HPO_TNOM: f64 = 30.0;
/// The heads' sheet resistance at the nominal corner, ohm (rhead_ps).
pub const HPO_HEAD_OHMS: f64 = 345.8312;

/// The kit's effective body width of a res_high_po (models_resistors.spice:
/// w - 0.001, and 0.0672 um less per um below 0.69 for the narrowest).
pub fn hpo_weff(w_um: f64) -> f64 {
    w_um - 0.001 - 0.0672 * (0.69 - w_um).max(0.0)
}

/// The poly CD of the fets' corner widens a res_high_po's body and heads
/// (parameters_fet_*.spice: sw_polycd +-5.5 nm at ss and ff, 0 else; the
/// model adds 2e6 sw_polycd um to weff, about -+0.8 % of a 1.41 um
/// resistor at ss and ff), um.
pub fn hpo_polycd_um(fets: crate::Process) -> f64 {
    use crate::Process::*;
    let cd = match fets {
        Ss => 5.5e-9,
        Ff => -5.5e-9,
        _ => 0.0,
    };
    cd * 2e6 + 2.0 * cd
}

/// A res_high_po of width W and length L um at a corner and temperature:
/// (head ohms, body ohms). The heads are rhead_ps over weff + 0.1558; the
/// body rs (l + 0.247) / weff, with its temperature coefficients; the
/// sheet resistances are the corner's passives', the width the fets'
/// poly CD (a section's own fets: `res_high_po_parts_with` for a composed
/// corner).
pub fn res_high_po_parts(p: crate::Process, w_um: f64, l_um: f64, temp_c: f64) -> (f64, f64) {
    res_high_po_parts_with(p, p, w_um, l_um, temp_c)
}

/// `res_high_po_parts` with the fets of one corner (poly CD) and the
/// passives of another (sheet resistances).
pub fn res_high_po_parts_with(fets: crate::Process, p: crate::Process, w_um: f64, l_um: f64, temp_c: f64) -> (f64, f64) {
    let k = passives(p);
    let we = hpo_weff(w_um) + hpo_polycd_um(fets);
    let dt = temp_c - HPO_TNOM;
    let head = HPO_HEAD_OHMS * k.hpo_head / (we + 0.1558);
    let body = k.hpo_rs * (l_um + 0.247) / we * (1.0 + HPO_TC1 * dt + HPO_TC2 * dt * dt);
    (head, body)
}

/// Resistance of a res_high_po with the fets of one corner and the
/// passives of another, ohm.
pub fn res_high_po_ohms_with(fets: crate::Process, p: crate::Process, w_um: f64, l_um: f64, temp_c: f64) -> f64 {
    let (h, b) = res_high_po_parts_with(fets, p, w_um, l_um, temp_c);
    h + b
}

/// Resistance of a res_high_po at a corner and temperature, ohm.
pub fn res_high_po_ohms_at(p: crate::Process, w_um: f64, l_um: f64, temp_c: f64) -> f64 {
    let (h, b) = res_high_po_parts(p, w_um, l_um, temp_c);
    h + b
}

/// Nominal resistance of a res_high_po of width W and length L um at 27 C
/// (passives.md: 0.69 x 20 is 9945 ohm).
pub fn res_high_po_ohms(w_um: f64, l_um: f64) -> f64 {
    res_high_po_ohms_at(crate::Process::Tt, w_um, l_um, 27.0)
}

/// The length of a res_high_po of width W that gives `ohms` (tt, 27 C).
pub fn res_high_po_length(w_um: f64, ohms: f64) -> f64 {
    let (head, body1) = res_high_po_parts(crate::Process::Tt, w_um, 1.0, 27.0);
    // the body scales with l + 0.247
    (ohms - head) / (body1 / 1.247) - 0.247
}

/// Relative sigma of one MIM capacitor's value from local mismatch.
pub fn mim_sigma_rel(p: crate::Process, w_um: f64, l_um: f64, mult: f64) -> f64 {
    let k = passives(p);
    MIM_MM / ((w_um + k.mim_dw) * (l_um + k.mim_dw) * mult).sqrt()
}

/// Sigma (ohm) of one res_high_po's value from local mismatch: the body's
/// and the heads' draws, independent.
pub fn res_high_po_sigma_ohms(p: crate::Process, w_um: f64, l_um: f64, mult: f64, temp_c: f64) -> f64 {
    let (h, b) = res_high_po_parts(p, w_um, l_um, temp_c);
    let sb = b * HPO_BODY_MM / (w_um * l_um * mult).sqrt();
    let sh = h * HPO_HEAD_MM / (w_um * mult).sqrt();
    (sb * sb + sh * sh).sqrt()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::Process;

    #[test]
    fn passives_follow_the_kit_formulas() {
        // passives.md: 10x10 MIM is 206 fF; 0.69 x 20 res_high_po 9945 ohm at 27 C
        assert!((mim_farads(10.0, 10.0) - 206.045e-15).abs() < 1e-18);
        assert!((res_high_po_ohms(0.69, 20.0) / 9945.0 - 1.0).abs() < 0.002, "{}", res_high_po_ohms(0.69, 20.0));
        assert!((res_high_po_length(0.69, res_high_po_ohms(0.69, 20.0)) - 20.0).abs() < 1e-9);
        // ll is low and hh high, for both
        assert!(mim_farads_at(Process::Ll, 5.0, 5.0) < mim_farads(5.0, 5.0) && mim_farads(5.0, 5.0) < mim_farads_at(Process::Hh, 5.0, 5.0));
        assert!(res_high_po_ohms_at(Process::Ll, 0.69, 10.0, 27.0) < res_high_po_ohms_at(Process::Hh, 0.69, 10.0, 27.0));
        // the body warms up: +0.5e-3 /K
        let r = |t| res_high_po_ohms_at(Process::Tt, 1.41, 10.0, t);
        assert!(r(125.0) > r(27.0) && r(27.0) > r(-40.0));
        // a 10x10 MIM pair: 0.47 % um / 10.15 um per cap (notes: 0.065 % for the pair ratio over 1000 runs)
        assert!((mim_sigma_rel(Process::Tt, 10.0, 10.0, 1.0) * 2f64.sqrt() / 0.00065 - 1.0).abs() < 0.03);
        // a 1 x 10 res_high_po pair: the notes measured 1.11 % for the ratio over 1000 runs
        let s = res_high_po_sigma_ohms(Process::Tt, 1.0, 10.0, 1.0, 27.0) / res_high_po_ohms_at(Process::Tt, 1.0, 10.0, 27.0);
        assert!((s * 2f64.sqrt() / 0.0111 - 1.0).abs() < 0.1, "{s}");
    }
}
