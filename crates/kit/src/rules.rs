//! Rule values the generator draws to, in nanometres (the 5 nm grid).
//! Names follow the sky130 rule manual, with the rule id in the comment.
//! Values were read from the kit's decks (libs.tech/magic/sky130A.tech and
//! libs.tech/klayout/drc/sky130A_mr.drc). Values neither deck checks
//! (implant enclosures, NPC, nwell over n-tap in KLayout) are held here by
//! construction; the project's layout check tests some of them again.

pub const GRID: i64 = 5;

// diffusion and taps
pub const DIFF_MIN_W: i64 = 150; // difftap.1
pub const NFET_MIN_W: i64 = 420; // difftap.2 (transistor width)
pub const DIFF_SPACE: i64 = 270; // difftap.3
/// Tap to diffusion: the KLayout deck checks difftap.3 on diff OR tap, so a
/// non-butting tap keeps the full 0.27 (the manual's 0.13 is not enough).
pub const TAP_DIFF_SPACE: i64 = 270; // difftap.3 (KLayout: difftap = diff | tap)
pub const TAP_ENC_LICON_END: i64 = 120; // licon.7 (tap over licon, one direction)
// poly
pub const POLY_MIN_W: i64 = 150; // poly.1a
pub const POLY_SPACE: i64 = 210; // poly.2
pub const POLY_DIFF_SPACE: i64 = 75; // poly.4 (poly to unrelated diff)
pub const POLY_TAP_SPACE: i64 = 55; // poly.5
pub const POLY_ENDCAP: i64 = 130; // poly.8
pub const DIFF_PAST_GATE: i64 = 250; // poly.7
// high-resistance poly resistor (poly, poly.res, rpm, psdm, npc)
/// Poly past the poly.res marker at each end: the licon slot plus licon.8a.
/// Magic wants its terminal (the head plus 0.08 of marker) 2.16 long.
pub const HPO_HEAD: i64 = 2080; // licon.1c + licon.8a (Magic: "licon.1c + li.5", 2.16 with the 0.08 below)
/// Magic reads the terminal 0.08 into the marker and adds 0.16 back to the
/// extracted l, so l is the marker length; the head's li/met1 reach this far in.
pub const HPO_TERM_INTO_BODY: i64 = 80; // Magic (xpolyterm grow 80, l=l+0.16)
pub const HPO_SLOT_W: i64 = 190; // licon.1b (neither deck checks slots; Magic's writer draws 0.19)
pub const HPO_SLOT_L: i64 = 2000; // licon.1c (as above)
/// Slot to slot across a wide head: Magic's writer uses 0.52 ("satisfies
/// the no. of contacts rule"), more than licon.2b's 0.35.
pub const HPO_SLOT_SPACE: i64 = 520; // licon.2b/2c (Magic's writer)
pub const HPO_POLY_ENC_SLOT: i64 = 80; // licon.8a (Magic's writer border)
pub const HPO_PSDM_ENC_POLY: i64 = 110; // Magic's PSDM generation; no deck checks it
pub const HPO_NPC_ENC_POLY: i64 = 95; // Magic's NPC generation; no deck checks it
pub const RPM_ENC_POLY: i64 = 200; // rpm.3 (Magic's RPM generation; no deck checks it)
pub const RPM_MIN_W: i64 = 1270; // rpm.1a (KLayout)
/// Units with their own rpm: pitch rpm width + 0.84 (2.11 for 0.35/0.69,
/// w + 1.24 wider); Magic regenerates rpm, merging such gaps, and never
/// reports it.
pub const RPM_SPACE: i64 = 840; // rpm.2 (KLayout)
pub const NPC_SPACE: i64 = 270; // npc.2 (KLayout)
/// Resistor to resistor, heads included, side by side or end to end, when
/// one rpm/psdm/npc covers both (separate ones leave KLayout's rpm.2,
/// psdm.1 or npc.2 windows at every pitch below rpm width + 0.84).
pub const HPO_SPACE: i64 = 210; // poly.2 (both decks; Magic: "Distance between precision resistors")
/// Resistor to diffusion or tap (and to ordinary poly). A p+ tap ring this
/// close needs one psdm reaching the ring's; with separate psdm the ring
/// must stand HPO_PSDM_ENC_POLY + SDM_SPACE + SDM_ENC_DIFF (0.615) off.
pub const HPO_DIFF_SPACE: i64 = 480; // poly.9 (Magic; KLayout does not check)
/// Shortest body: Magic takes 0.08 off each end of the marker and applies
/// its 0.35 xhrpoly width rule to what is left (measured: 0.505 fails).
pub const HPO_MIN_L: i64 = 510; // poly.1a for xhrpoly (Magic; its own generator's lmin 0.50 fails it)
// contacts
pub const LICON: i64 = 170; // licon.1
pub const LICON_SPACE: i64 = 170; // licon.2
pub const DIFF_ENC_LICON: i64 = 40; // licon.5a
pub const DIFF_ENC_LICON_END: i64 = 60; // licon.5c
pub const LICON_GATE_SPACE: i64 = 55; // licon.11
pub const POLY_ENC_LICON: i64 = 50; // licon.8
pub const POLY_ENC_LICON_END: i64 = 80; // licon.8a
pub const POLY_LICON_DIFF_SPACE: i64 = 190; // licon.14
/// Poly contact to p-diffusion: Magic's licon.9 + psdm.5a (0.11 + 0.125).
pub const POLY_LICON_PDIFF_SPACE: i64 = 235; // licon.9 + psd.5a
pub const NPC_ENC_POLY_LICON: i64 = 100; // licon.15
pub const NPC_DIFF_LICON_SPACE: i64 = 90; // licon.4 (KLayout)
pub const NPC_MIN_W: i64 = 270; // npc.1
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
// MIM capacitor (met3, capm, via3, met4). Magic states some values as the
// manual's less its contact grow (via2 + 0.04, via3 + 0.06 per side); the
// distances below are the drawn ones. "Both decks": both state this value;
// "measured": one grid step less was seen to fail there (around 5 um units).
pub const VIA2: i64 = 200; // via2.1a (both decks)
pub const VIA2_SPACE: i64 = 200; // via2.2 (both decks)
pub const MET2_ENC_VIA2: i64 = 40; // via2.4 (both decks)
pub const MET2_ENC_VIA2_END: i64 = 85; // via2.4a (both decks, one direction)
pub const MET3_ENC_VIA2: i64 = 65; // m3.4 (both decks)
pub const MET3_W: i64 = 300; // m3.1 (both decks)
pub const MET3_SPACE: i64 = 300; // m3.2 (both decks)
/// Spacing to met3 wider than 3 um (a MIM plate 3 um or wider).
pub const MET3_WIDE_SPACE: i64 = 400; // m3.3c/d (both decks)
pub const VIA3: i64 = 200; // via3.1 (both decks; KLayout also caps it at 0.2)
pub const VIA3_SPACE: i64 = 200; // via3.2 (both decks)
pub const MET3_ENC_VIA3: i64 = 60; // via3.4 (both decks)
pub const MET3_ENC_VIA3_END: i64 = 90; // via3.5 (both decks, one direction)
pub const MET4_ENC_VIA3: i64 = 65; // m4.3 (both decks)
pub const MET4_W: i64 = 300; // m4.1 (both decks)
pub const MET4_SPACE: i64 = 300; // m4.2 (both decks)
/// Spacing to met4 wider than 3 um, e.g. a MIM top plate.
pub const MET4_WIDE_SPACE: i64 = 400; // m4.5a/b (both decks, measured)
pub const CAPM_MIN_W: i64 = 1000; // capm.1 (both decks)
/// Capm to capm on one shared met3 plate.
pub const CAPM_SPACE: i64 = 840; // capm.2a (both decks, measured)
pub const MET3_ENC_CAPM: i64 = 140; // capm.3 (both decks, measured)
pub const CAPM_ENC_VIA3: i64 = 140; // capm.4 (both decks, measured)
/// A via3 outside capm (an ordinary met3-met4 via) keeps this from capm.
pub const CAPM_VIA3_SPACE: i64 = 140; // capm.5 (both decks, measured)
/// No via2 under or near capm.
pub const CAPM_VIA2_SPACE: i64 = 140; // capm.8 (Magic only, measured)
/// Separate bottom plates, each taken as capm grown by capm.3, keep this
/// apart unless met3 fills the gap: capm to capm 1.48.
pub const MIM_PLATE_SPACE: i64 = 1200; // capm.2b (KLayout only, measured)
/// Met3 not connected to a plate keeps this from its capm: both decks for
/// a separate wire (KLayout's capm.2b_a is 1.2 from capm + 0.14). Magic
/// alone also applies it to a neighbour's plate, and to same-net met3 that
/// comes back across a gap; it allows met3 that runs on unbroken from the
/// plate (a stub).
pub const CAPM_MET3_SPACE: i64 = 1340; // capm.11 (Magic) / capm.2b_a (KLayout), measured
/// The generator's met4 top plate stops this far inside capm, so the via3
/// array under it keeps capm.4 with m4.3 around it.
pub const MIM_TOP_INSET: i64 = CAPM_ENC_VIA3 - MET4_ENC_VIA3;
// implants and wells
pub const SDM_ENC_DIFF: i64 = 125; // nsd/psd.5a
pub const SDM_MIN_W: i64 = 380; // nsd.1 / psd.1
pub const SDM_SPACE: i64 = 380; // nsd.2 / psd.2
pub const NWELL_ENC_PDIFF: i64 = 180; // diff/tap.8
pub const NWELL_NDIFF_SPACE: i64 = 340; // diff/tap.9
pub const NWELL_ENC_NTAP: i64 = 180; // diff/tap.10
pub const NWELL_PTAP_SPACE: i64 = 130; // diff/tap.11
pub const NWELL_MIN_W: i64 = 840; // nwell.1
pub const NWELL_SPACE: i64 = 1270; // nwell.2a
/// Latch-up: every diffusion within this distance of a tap of the other type.
pub const LATCHUP_TAP_DIST: i64 = 15_000; // LU.2 / LU.3

/// Snap up to the grid (for computed offsets that must not shrink).
pub const fn snap_up(v: i64) -> i64 {
    (v + GRID - 1).div_euclid(GRID) * GRID
}

/// Snap down to the grid.
pub const fn snap_down(v: i64) -> i64 {
    v.div_euclid(GRID) * GRID
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn values_on_grid() {
        for v in [DIFF_SPACE, LICON, MCON, VIA, SDM_ENC_DIFF, NWELL_ENC_NTAP, POLY_LICON_PDIFF_SPACE] {
            assert_eq!(v % GRID, 0);
        }
        assert_eq!(snap_up(101), 105);
        assert_eq!(snap_down(-1), -5);
    }
}
