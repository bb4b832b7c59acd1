//! Routing helpers the cells share: met2 tracks over a row's S/D straps,
//! straps extended to a bar.

use anyhow::{bail, Result};
use kit::layers as ly;
use kit::rules as r;
use layout::{Cell, Rect, MET2_TRACK_PITCH, MET2_TRACK_W};

/// Via met1 pad half-height (via.5a).
pub const VIA_M1_HALF: i64 = r::VIA / 2 + r::MET1_ENC_VIA_END;

/// Vertical met1 from a strap end to `y` (the strap grows to reach it).
pub fn extend_strap(cell: &mut Cell, strap: &Rect, y: i64) {
    cell.add(ly::MET1, Rect::new(strap.x0, strap.y0.min(y), strap.x1, strap.y1.max(y)));
}

/// A horizontal met2 track from x0 to x1 centred on y.
pub fn track(cell: &mut Cell, x0: i64, x1: i64, y: i64) -> Rect {
    cell.add(ly::MET2, Rect::new(x0, y - MET2_TRACK_W / 2, x1, y + MET2_TRACK_W / 2))
}

/// Evenly spread `n` track centres over a strap's y range, keeping each
/// via's met1 pad on the strap; refuses if they do not fit.
pub fn tracks_over(strap: &Rect, n: usize, what: &str) -> Result<Vec<i64>> {
    let lo = strap.y0 + VIA_M1_HALF;
    let hi = strap.y1 - VIA_M1_HALF;
    if n == 1 {
        return Ok(vec![r::snap_down((lo + hi) / 2)]);
    }
    let step = r::snap_down((hi - lo) / (n as i64 - 1));
    if step < MET2_TRACK_PITCH {
        bail!(
            "{what}: {n} met2 tracks need {} nm of strap but the fingers give {} nm; widen the fingers (w) of this row",
            MET2_TRACK_PITCH * (n as i64 - 1) + 2 * VIA_M1_HALF,
            strap.height()
        );
    }
    Ok((0..n).map(|k| lo + k as i64 * step).collect())
}
