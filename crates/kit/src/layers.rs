//! GDS layer/datatype pairs of sky130A (as the kit's KLayout and Magic
//! decks number them).

/// A GDS layer and datatype.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct GdsLayer {
    pub layer: i16,
    pub datatype: i16,
}

const fn l(layer: i16, datatype: i16) -> GdsLayer {
    GdsLayer { layer, datatype }
}

pub const NWELL: GdsLayer = l(64, 20);
pub const DIFF: GdsLayer = l(65, 20);
pub const TAP: GdsLayer = l(65, 44);
pub const POLY: GdsLayer = l(66, 20);
pub const POLY_RES: GdsLayer = l(66, 13);
pub const LICON: GdsLayer = l(66, 44);
pub const NPC: GdsLayer = l(95, 20);
pub const NSDM: GdsLayer = l(93, 44);
pub const PSDM: GdsLayer = l(94, 20);
pub const RPM: GdsLayer = l(86, 20);
pub const LI1: GdsLayer = l(67, 20);
pub const LI1_LABEL: GdsLayer = l(67, 5);
pub const LI1_PIN: GdsLayer = l(67, 16);
pub const MCON: GdsLayer = l(67, 44);
pub const MET1: GdsLayer = l(68, 20);
pub const MET1_LABEL: GdsLayer = l(68, 5);
pub const MET1_PIN: GdsLayer = l(68, 16);
pub const VIA: GdsLayer = l(68, 44);
pub const MET2: GdsLayer = l(69, 20);
pub const MET2_LABEL: GdsLayer = l(69, 5);
pub const MET2_PIN: GdsLayer = l(69, 16);
pub const VIA2: GdsLayer = l(69, 44);
pub const MET3: GdsLayer = l(70, 20);
pub const MET3_LABEL: GdsLayer = l(70, 5);
pub const MET3_PIN: GdsLayer = l(70, 16);
pub const VIA3: GdsLayer = l(70, 44);
pub const CAPM: GdsLayer = l(89, 44);
pub const MET4: GdsLayer = l(71, 20);
pub const MET4_LABEL: GdsLayer = l(71, 5);
pub const MET4_PIN: GdsLayer = l(71, 16);
pub const VIA4: GdsLayer = l(71, 44);
pub const MET5: GdsLayer = l(72, 20);
/// The cell outline (prBoundary), used for the LEF size.
pub const BOUNDARY: GdsLayer = l(235, 4);

/// Layers a pin is drawn on: the metal, its pin purpose (Magic makes a port
/// of text here) and its label purpose (KLayout's LVS reads only this).
pub fn pin_purposes(metal: GdsLayer) -> Option<(GdsLayer, GdsLayer)> {
    match metal {
        m if m == LI1 => Some((LI1_PIN, LI1_LABEL)),
        m if m == MET1 => Some((MET1_PIN, MET1_LABEL)),
        m if m == MET2 => Some((MET2_PIN, MET2_LABEL)),
        m if m == MET3 => Some((MET3_PIN, MET3_LABEL)),
        m if m == MET4 => Some((MET4_PIN, MET4_LABEL)),
        _ => None,
    }
}
