//! Rule values the generator draws to, in nanometres (the 5 nm grid).
//! Names follow the sky130 rule manual. Values the decks do not check
//! (implant enclosures, NPC) are held here by construction; the project's
//! layout check tests some of them again.

pub const GRID: i64 = 5;

// diffusion and taps
pub const DIFF_MIN_W: i64 = 150; // difftap.1
pub const NFET_MIN_W: i64 = 420; // difftap.2 (transistor width)
pub const DIFF_SPACE: i64 = 270; // difftap.3
pub const TAP_DIFF_SPACE: i64 = 130; // difftap.9 (tap to diff, butting not used)
// poly
pub const POLY_MIN_W: i64 = 150; // poly.1a
pub const POLY_SPACE: i64 = 210; // poly.2
pub const POLY_DIFF_SPACE: i64 = 75; // poly.4 (poly to unrelated diff)
pub const POLY_ENDCAP: i64 = 130; // poly.8
pub const DIFF_PAST_GATE: i64 = 250; // poly.7
// contacts
pub const LICON: i64 = 170; // licon.1
pub const LICON_SPACE: i64 = 170; // licon.2
pub const DIFF_ENC_LICON: i64 = 40; // licon.5a
pub const DIFF_ENC_LICON_END: i64 = 60; // licon.5c
pub const LICON_GATE_SPACE: i64 = 55; // licon.11
pub const POLY_ENC_LICON: i64 = 50; // licon.8
pub const POLY_ENC_LICON_END: i64 = 80; // licon.8a
pub const POLY_LICON_DIFF_SPACE: i64 = 190; // licon.14
pub const NPC_ENC_POLY_LICON: i64 = 100; // licon.15
pub const LI_W: i64 = 170; // li.1
pub const LI_SPACE: i64 = 170; // li.3
pub const LI_ENC_LICON_END: i64 = 80; // li.5
pub const MCON: i64 = 170; // ct.1
pub const MCON_SPACE: i64 = 190; // ct.2
pub const MET1_ENC_MCON: i64 = 30; // m1.4
pub const MET1_ENC_MCON_END: i64 = 60; // m1.5
pub const MET1_W: i64 = 140; // m1.1
pub const MET1_SPACE: i64 = 140; // m1.2
pub const VIA: i64 = 150; // via.1a
pub const VIA_SPACE: i64 = 170; // via.2
pub const MET1_ENC_VIA: i64 = 55; // via.4a
pub const MET1_ENC_VIA_END: i64 = 85; // via.5a
pub const MET2_W: i64 = 140; // m2.1
pub const MET2_SPACE: i64 = 140; // m2.2
pub const MET2_ENC_VIA: i64 = 55; // m2.4
pub const MET2_ENC_VIA_END: i64 = 85; // m2.5
// implants and wells
pub const SDM_ENC_DIFF: i64 = 125; // nsd/psd.5a
pub const NWELL_ENC_PDIFF: i64 = 180; // diff/tap.8
pub const NWELL_NDIFF_SPACE: i64 = 340; // diff/tap.9
pub const NWELL_ENC_NTAP: i64 = 180; // diff/tap.10
pub const NWELL_MIN_W: i64 = 840; // nwell.1
