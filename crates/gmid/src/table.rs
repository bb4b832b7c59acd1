//! The gm/ID tables (`benches/gmid/tables/<device>.csv`) and the look-ups a
//! sizing engineer makes in them.
//!
//! One row per bias point of one sweep; a sweep is one (corner, temperature,
//! L). Look-ups interpolate in gm/ID between the points of one sweep and
//! never between sweeps: corner, temperature and L must be ones the table
//! holds. Between lengths nothing is interpolated because nothing here is
//! linear in L (id/W goes roughly as 1/L, gm/gds as L, Vth has the halo's
//! reverse short-channel rise) and the model's L bins meet at 0.5, 1, 2 and
//! 4 um; a length the table lacks is regenerated, not guessed
//! (`gmid generate --lengths ...`).

use anyhow::{bail, Context, Result};
use kit::Process;
use serde::{Deserialize, Serialize};
use std::path::Path;

/// One bias point. Voltages are polarity-normalised: Vgs and Vds of the
/// nfet, Vsg and Vsd of the pfet, |Vth| of both.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Row {
    pub corner: Process,
    pub temp_c: f64,
    pub l_um: f64,
    /// |Vds|, V
    pub vds: f64,
    /// Vgs (nfet) or Vsg (pfet), V; below 0 only where weak inversion lies
    /// beyond zero bias (a short pfet at ff, 125 C)
    pub vgs: f64,
    /// |Id| over the total width, A/um
    pub id_per_w: f64,
    /// 1/V
    pub gm_id: f64,
    /// intrinsic gain gm/gds
    pub gm_gds: f64,
    /// gm / (2 pi Cgg), Cgg the total gate capacitance, Hz
    pub ft_hz: f64,
    /// channel thermal noise S_id / (4 k T gm)
    pub gamma: f64,
    /// |Vth| of the model at the point, V
    pub vth: f64,
}

/// The columns, in file order (serde writes and checks the same names).
pub const COLUMNS: [&str; 11] = ["corner", "temp_c", "l_um", "vds", "vgs", "id_per_w", "gm_id", "gm_gds", "ft_hz", "gamma", "vth"];

/// What a look-up returns: the sweep's quantities at one gm/ID.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub gm_id: f64,
    pub vgs: f64,
    pub id_per_w: f64,
    pub gm_gds: f64,
    pub ft_hz: f64,
    pub gamma: f64,
    pub vth: f64,
}

/// A corner section's name as the library and the table write it.
pub fn corner_name(p: Process) -> String {
    p.section(false)
}

/// `tt`, `ss`, ... as a process corner.
pub fn parse_corner(s: &str) -> Result<Process> {
    Ok(match s.trim().to_ascii_lowercase().as_str() {
        "tt" => Process::Tt,
        "ss" => Process::Ss,
        "ff" => Process::Ff,
        "sf" => Process::Sf,
        "fs" => Process::Fs,
        other => bail!("unknown corner {other:?}: use tt, ss, ff, sf or fs"),
    })
}

/// Sort key of a corner: tt first, then the slow and the fast one.
pub fn corner_rank(p: Process) -> u8 {
    match p {
        Process::Tt => 0,
        Process::Ss => 1,
        Process::Ff => 2,
        Process::Sf => 3,
        Process::Fs => 4,
        Process::Ll => 5,
        Process::Hh => 6,
    }
}

/// Same temperature or length as written in the table (both are set values,
/// printed exactly, so only rounding of the decimal text is allowed for).
pub fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs()).max(1.0)
}

/// The shorter of Rust's two shortest round-trip forms (`27`, `0.6`,
/// `1.22167e-5`, `3.88822e9`): the value reads back exactly.
pub fn short(v: f64) -> String {
    let (a, b) = (format!("{v}"), format!("{v:e}"));
    if b.len() < a.len() {
        b
    } else {
        a
    }
}

/// Sort rows: corner, temperature, L, then vgs rising.
pub fn sort_rows(rows: &mut [Row]) {
    rows.sort_by(|a, b| {
        corner_rank(a.corner)
            .cmp(&corner_rank(b.corner))
            .then(a.temp_c.total_cmp(&b.temp_c))
            .then(a.l_um.total_cmp(&b.l_um))
            .then(a.vgs.total_cmp(&b.vgs))
    });
}

/// Linear interpolation of y(x) between (x0, y0) and (x1, y1).
pub fn lerp(x0: f64, y0: f64, x1: f64, y1: f64, x: f64) -> f64 {
    if x1 == x0 {
        return y0;
    }
    y0 + (x - x0) * (y1 - y0) / (x1 - x0)
}

/// Interpolation of ln y, linear in x: for quantities that span decades
/// along a sweep (id/W, fT), where a straight line between two weak-inversion
/// points would overstate the middle by tens of percent.
pub fn loglerp(x0: f64, y0: f64, x1: f64, y1: f64, x: f64) -> f64 {
    if y0 <= 0.0 || y1 <= 0.0 {
        return lerp(x0, y0, x1, y1, x);
    }
    lerp(x0, y0.ln(), x1, y1.ln(), x).exp()
}

/// A look-up between two points farther apart in vgs than this is refused:
/// gm/ID hardly changes there (a plateau, or a hump where it rises again,
/// as on the pfet), so a gm/ID does not fix the bias and an interpolated
/// id/W could be off by orders of magnitude. With the default targets the
/// widest step of a sweep without a hump is 0.138 V (the nfet in weak
/// inversion at 125 C); every sweep with a hump has a step above 0.17 V.
pub const MAX_VGS_GAP: f64 = 0.15;

/// One sweep: its points with gm/ID rising (so vgs falling).
#[derive(Debug, Clone, PartialEq)]
pub struct Sweep {
    pub corner: Process,
    pub temp_c: f64,
    pub l_um: f64,
    pub points: Vec<Row>,
}

impl Sweep {
    /// The gm/ID span the sweep covers, (lowest, highest).
    pub fn gm_id_range(&self) -> (f64, f64) {
        (self.points[0].gm_id, self.points[self.points.len() - 1].gm_id)
    }

    fn label(&self) -> String {
        format!("{} {} C L={} um", corner_name(self.corner), self.temp_c, self.l_um)
    }

    /// The quantities at `gm_id`: linear in gm/ID between the two points
    /// around it (id/W and fT in log). Outside the sweep's span it is an
    /// error: a table does not extrapolate.
    pub fn at(&self, gm_id: f64) -> Result<Point> {
        let (lo, hi) = self.gm_id_range();
        if !gm_id.is_finite() || gm_id < lo || gm_id > hi {
            bail!(
                "gm/ID {gm_id} is outside the sweep {} ({lo} to {hi} 1/V): choose a gm/ID inside it (weak inversion above {hi} is not reached at this length and temperature)",
                self.label()
            );
        }
        let i = self.points.partition_point(|p| p.gm_id < gm_id);
        if i < self.points.len() && self.points[i].gm_id == gm_id {
            let p = self.points[i];
            return Ok(Point {
                gm_id,
                vgs: p.vgs,
                id_per_w: p.id_per_w,
                gm_gds: p.gm_gds,
                ft_hz: p.ft_hz,
                gamma: p.gamma,
                vth: p.vth,
            });
        }
        let (a, b) = (self.points[i - 1], self.points[i]);
        if (a.vgs - b.vgs).abs() > MAX_VGS_GAP {
            bail!(
                "gm/ID {gm_id} of the sweep {} lies where gm/ID hardly changes with the bias: {} at vgs {} V, {} at {} V (id/W {:.3e} to {:.3e} A/um); a gm/ID there does not fix the bias: choose one outside {} to {} or size by current",
                self.label(),
                b.gm_id,
                b.vgs,
                a.gm_id,
                a.vgs,
                b.id_per_w,
                a.id_per_w,
                a.gm_id,
                b.gm_id
            );
        }
        let l = |ya: f64, yb: f64| lerp(a.gm_id, ya, b.gm_id, yb, gm_id);
        let g = |ya: f64, yb: f64| loglerp(a.gm_id, ya, b.gm_id, yb, gm_id);
        Ok(Point {
            gm_id,
            vgs: l(a.vgs, b.vgs),
            id_per_w: g(a.id_per_w, b.id_per_w),
            gm_gds: l(a.gm_gds, b.gm_gds),
            ft_hz: g(a.ft_hz, b.ft_hz),
            gamma: l(a.gamma, b.gamma),
            vth: l(a.vth, b.vth),
        })
    }
}

impl Sweep {
    /// The point where the current density is `id_per_w` (A/um): what a
    /// device of known W and current runs at (a mirror, the pair at another
    /// corner). id/W falls monotonically as gm/ID rises; interpolated in log.
    pub fn at_density(&self, id_per_w: f64) -> Result<Point> {
        let pts = &self.points;
        let (hi, lo) = (pts[0].id_per_w, pts[pts.len() - 1].id_per_w);
        if !(id_per_w.is_finite() && id_per_w <= hi && id_per_w >= lo) {
            bail!(
                "id/W {id_per_w:.3e} A/um is outside the sweep {} ({lo:.3e} to {hi:.3e}): the device is further in weak or strong inversion than the table reaches",
                self.label()
            );
        }
        let i = pts.iter().position(|p| p.id_per_w <= id_per_w).unwrap_or(pts.len() - 1).max(1);
        let (a, b) = (pts[i - 1], pts[i]);
        let g = lerp(a.id_per_w.ln(), a.gm_id, b.id_per_w.ln(), b.gm_id, id_per_w.ln());
        self.at(g.clamp(a.gm_id.min(b.gm_id), a.gm_id.max(b.gm_id)))
    }
}

/// A device's table: every sweep of one csv file.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub rows: Vec<Row>,
    /// where it came from, for error messages
    pub source: String,
}

impl Table {
    /// Read a table file (lines starting with `#` are comments).
    pub fn load(path: &Path) -> Result<Table> {
        let text = std::fs::read_to_string(path).with_context(|| {
            format!(
                "cannot read the gm/ID table {}: make it with `gmid generate --out {}`",
                path.display(),
                path.parent().map(|p| p.display().to_string()).unwrap_or_default()
            )
        })?;
        Table::parse(&text, &path.display().to_string())
    }

    /// Read a table from its text. Refuses a table whose header is not
    /// `COLUMNS`, a value that is not a finite number, and a sweep whose
    /// gm/ID does not fall strictly as |Vgs| rises (a look-up needs one
    /// point per gm/ID).
    pub fn parse(text: &str, source: &str) -> Result<Table> {
        let mut rd = csv::ReaderBuilder::new().comment(Some(b'#')).trim(csv::Trim::All).from_reader(text.as_bytes());
        let header: Vec<String> = rd
            .headers()
            .with_context(|| format!("{source}: no header line"))?
            .iter()
            .map(String::from)
            .collect();
        if header != COLUMNS {
            bail!(
                "{source}: the header is [{}], a gm/ID table's is [{}]: regenerate it with `gmid generate`",
                header.join(","),
                COLUMNS.join(",")
            );
        }
        let mut rows = Vec::new();
        for (i, r) in rd.deserialize::<Row>().enumerate() {
            let r = r.with_context(|| format!("{source}: data row {} is not a table row", i + 1))?;
            let v = [r.temp_c, r.l_um, r.vds, r.vgs, r.id_per_w, r.gm_id, r.gm_gds, r.ft_hz, r.gamma, r.vth];
            if v.iter().any(|x| !x.is_finite()) {
                bail!("{source}: data row {} holds a value that is not a finite number", i + 1);
            }
            if r.l_um <= 0.0 || r.id_per_w <= 0.0 || r.gm_id <= 0.0 || r.ft_hz <= 0.0 {
                bail!("{source}: data row {} has L, id/W, gm/ID or fT not above 0", i + 1);
            }
            rows.push(r);
        }
        if rows.is_empty() {
            bail!("{source}: no data rows");
        }
        sort_rows(&mut rows);
        let t = Table {
            rows,
            source: source.to_string(),
        };
        for (c, temp, l) in t.keys() {
            let s = t.sweep(c, temp, l)?;
            if s.points.len() < 2 {
                bail!("{source}: sweep {} has {} point; a look-up needs two", s.label(), s.points.len());
            }
            for w in s.points.windows(2) {
                if !(w[1].gm_id > w[0].gm_id && w[1].vgs < w[0].vgs) {
                    bail!(
                        "{source}: sweep {} is not monotonic (gm/ID {} at |Vgs| {}, {} at {}): each gm/ID must have one point; regenerate the table",
                        s.label(),
                        w[0].gm_id,
                        w[0].vgs,
                        w[1].gm_id,
                        w[1].vgs
                    );
                }
            }
        }
        Ok(t)
    }

    /// Every (corner, temperature, L) the table holds, in file order.
    pub fn keys(&self) -> Vec<(Process, f64, f64)> {
        let mut k: Vec<(Process, f64, f64)> = Vec::new();
        for r in &self.rows {
            if !k.iter().any(|&(c, t, l)| c == r.corner && same(t, r.temp_c) && same(l, r.l_um)) {
                k.push((r.corner, r.temp_c, r.l_um));
            }
        }
        k
    }

    /// The lengths held for a corner and temperature, rising.
    pub fn lengths(&self, corner: Process, temp_c: f64) -> Vec<f64> {
        let mut v: Vec<f64> = self
            .keys()
            .into_iter()
            .filter(|&(c, t, _)| c == corner && same(t, temp_c))
            .map(|k| k.2)
            .collect();
        v.sort_by(f64::total_cmp);
        v
    }

    /// One sweep, matched exactly (see the module's note on lengths).
    pub fn sweep(&self, corner: Process, temp_c: f64, l_um: f64) -> Result<Sweep> {
        let mut points: Vec<Row> = self
            .rows
            .iter()
            .filter(|r| r.corner == corner && same(r.temp_c, temp_c) && same(r.l_um, l_um))
            .copied()
            .collect();
        if points.is_empty() {
            let ls = self.lengths(corner, temp_c);
            if ls.is_empty() {
                let held: Vec<String> = self
                    .keys()
                    .iter()
                    .map(|&(c, t, _)| format!("{} {t} C", corner_name(c)))
                    .fold(Vec::new(), |mut v, s| {
                        if !v.contains(&s) {
                            v.push(s);
                        }
                        v
                    });
                bail!(
                    "{}: no sweep at {} {temp_c} C; it holds {}; corners and temperatures are not interpolated: regenerate with the one you need",
                    self.source,
                    corner_name(corner),
                    held.join(", ")
                );
            }
            let ls: Vec<String> = ls.iter().map(|l| l.to_string()).collect();
            bail!(
                "{}: no sweep at L={l_um} um ({} {temp_c} C holds L = {} um); lengths are not interpolated: use one of these or regenerate with `gmid generate --lengths ...`",
                self.source,
                corner_name(corner),
                ls.join(", ")
            );
        }
        points.sort_by(|a, b| a.gm_id.total_cmp(&b.gm_id));
        Ok(Sweep { corner, temp_c, l_um, points })
    }

    /// The quantities at one gm/ID of one sweep.
    pub fn at(&self, corner: Process, temp_c: f64, l_um: f64, gm_id: f64) -> Result<Point> {
        self.sweep(corner, temp_c, l_um)?.at(gm_id)
    }

    /// The sweep nearest a device that is not on the table's grid: the same
    /// corner, the nearest temperature, then the nearest length (in log L).
    /// For estimates of slowly varying quantities (gamma), not for sizing.
    pub fn nearest(&self, corner: Process, temp_c: f64, l_um: f64) -> Result<Sweep> {
        let keys: Vec<(Process, f64, f64)> = self.keys().into_iter().filter(|k| k.0 == corner).collect();
        let t = keys
            .iter()
            .map(|k| k.1)
            .min_by(|a, b| (a - temp_c).abs().total_cmp(&(b - temp_c).abs()))
            .with_context(|| format!("{}: no sweep at {}", self.source, corner_name(corner)))?;
        let l = self
            .lengths(corner, t)
            .into_iter()
            .min_by(|a, b| (a / l_um).ln().abs().total_cmp(&(b / l_um).ln().abs()))
            .with_context(|| format!("{}: no length at {} {t} C", self.source, corner_name(corner)))?;
        self.sweep(corner, t, l)
    }

    /// The table as csv text, `comment` lines first (each prefixed `# `).
    pub fn to_csv(rows: &[Row], comment: &str) -> Result<String> {
        let mut rows = rows.to_vec();
        sort_rows(&mut rows);
        let mut out = String::new();
        for l in comment.lines() {
            out.push_str("# ");
            out.push_str(l);
            out.push('\n');
        }
        let mut w = csv::Writer::from_writer(Vec::new());
        w.write_record(COLUMNS)?;
        for r in &rows {
            let mut rec = vec![corner_name(r.corner)];
            rec.extend([r.temp_c, r.l_um, r.vds, r.vgs, r.id_per_w, r.gm_id, r.gm_gds, r.ft_hz, r.gamma, r.vth].map(short));
            w.write_record(&rec)?;
        }
        let body = String::from_utf8(w.into_inner().map_err(|e| anyhow::anyhow!("csv writer: {e}"))?)?;
        out.push_str(&body);
        Ok(out)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(corner: Process, temp: f64, l: f64, vgs: f64, gm_id: f64, idw: f64) -> Row {
        Row {
            corner,
            temp_c: temp,
            l_um: l,
            vds: 0.6,
            vgs,
            id_per_w: idw,
            gm_id,
            gm_gds: 100.0 + gm_id,
            ft_hz: 1e9 / gm_id,
            gamma: 1.0 + 0.01 * gm_id,
            vth: 0.5,
        }
    }

    fn sample() -> String {
        let mut rows = vec![
            row(Process::Tt, 27.0, 1.0, 0.50, 24.0, 1e-8),
            row(Process::Tt, 27.0, 1.0, 0.60, 20.0, 1e-7),
            row(Process::Tt, 27.0, 1.0, 0.72, 10.0, 4e-6),
            row(Process::Tt, 27.0, 0.5, 0.55, 20.0, 2e-7),
            row(Process::Tt, 27.0, 0.5, 0.68, 10.0, 8e-6),
            row(Process::Ss, 125.0, 0.5, 0.70, 15.0, 1e-6),
            row(Process::Ss, 125.0, 0.5, 0.90, 8.0, 6e-6),
        ];
        rows.reverse();
        Table::to_csv(&rows, "test table\nsecond line").unwrap()
    }

    #[test]
    fn round_trip_keeps_every_value() {
        let text = sample();
        assert!(
            text.starts_with(
                "# test table\n# second line\ncorner,temp_c,l_um,vds,vgs,id_per_w,gm_id,gm_gds,ft_hz,gamma,vth\ntt,27,0.5,0.6,0.55,2e-7,20,120,5e7,1.2,0.5\n"
            ),
            "{text}"
        );
        let t = Table::parse(&text, "sample").unwrap();
        assert_eq!(t.rows.len(), 7);
        assert_eq!(t.rows[0].corner, Process::Tt);
        assert_eq!(t.rows[6].corner, Process::Ss);
        let again = Table::to_csv(&t.rows, "test table\nsecond line").unwrap();
        assert_eq!(again, text);
        // ngspice's printed form reads to the same number as Rust's own
        let t2 = Table::parse("corner,temp_c,l_um,vds,vgs,id_per_w,gm_id,gm_gds,ft_hz,gamma,vth\ntt,27,1,0.6,0.4,2.58268E-09,26.0004,127.101,2.92096E+06,1.33228,0.58946\ntt,27,1,0.6,0.5,2.78543E-08,24.0001,123.776,2.39216E+07,1.28664,0.58946\n", "x").unwrap();
        assert_eq!(t2.rows[0].id_per_w, 2.58268e-9);
        assert_eq!(t2.rows[0].ft_hz, 2.92096e6);
        for v in [27.0, -40.0, 0.15, 2.58268e-9, 3.88822e9, 0.0000122167, 127.101, 1.0 / 3.0] {
            assert_eq!(short(v).parse::<f64>().unwrap(), v, "{}", short(v));
        }
        assert_eq!(
            (short(27.0), short(-40.0), short(1.22167e-5), short(3.88822e9)),
            ("27".into(), "-40".into(), "1.22167e-5".into(), "3.88822e9".into())
        );
    }

    #[test]
    fn at_a_table_point_gives_the_point() {
        let t = Table::parse(&sample(), "sample").unwrap();
        let p = t.at(Process::Tt, 27.0, 1.0, 20.0).unwrap();
        assert_eq!((p.vgs, p.id_per_w, p.gm_gds, p.gamma), (0.60, 1e-7, 120.0, 1.2));
        let p = t.at(Process::Tt, 27.0, 1.0, 24.0).unwrap();
        assert_eq!(p.vgs, 0.50);
        let p = t.at(Process::Tt, 27.0, 1.0, 10.0).unwrap();
        assert_eq!(p.id_per_w, 4e-6);
    }

    #[test]
    fn between_points_linear_in_gm_id_and_log_for_current() {
        let t = Table::parse(&sample(), "sample").unwrap();
        let p = t.at(Process::Tt, 27.0, 1.0, 15.0).unwrap();
        assert!((p.vgs - 0.66).abs() < 1e-12, "{p:?}");
        assert!((p.gm_gds - 115.0).abs() < 1e-12, "{p:?}");
        assert!((p.gamma - 1.15).abs() < 1e-12, "{p:?}");
        // geometric mean of 1e-7 and 4e-6, not their average 2.05e-6
        assert!((p.id_per_w / 6.324555e-7 - 1.0).abs() < 1e-6, "{p:?}");
        let p = t.at(Process::Tt, 27.0, 1.0, 22.0).unwrap();
        assert!((p.vgs - 0.55).abs() < 1e-12);
        assert!((p.id_per_w / (1e-8f64 * 1e-7).sqrt() - 1.0).abs() < 1e-9);
        // fT is interpolated in log too: between 1e9/24 and 1e9/20
        let f = (1e9f64 / 24.0 * 1e9 / 20.0).sqrt();
        assert!((p.ft_hz / f - 1.0).abs() < 1e-12, "{p:?}");
        assert_eq!(lerp(1.0, 2.0, 3.0, 6.0, 2.0), 4.0);
        assert!((loglerp(0.0, 1.0, 2.0, 100.0, 1.0) - 10.0).abs() < 1e-12);
    }

    #[test]
    fn outside_the_sweep_or_off_the_table_is_an_error() {
        let t = Table::parse(&sample(), "sample").unwrap();
        let e = t.at(Process::Tt, 27.0, 1.0, 25.0).unwrap_err().to_string();
        assert!(e.contains("outside the sweep tt 27 C L=1 um (10 to 24"), "{e}");
        assert!(t.at(Process::Tt, 27.0, 1.0, 9.99).is_err());
        assert!(t.at(Process::Tt, 27.0, 1.0, f64::NAN).is_err());
        let e = t.at(Process::Tt, 27.0, 0.75, 15.0).unwrap_err().to_string();
        assert!(e.contains("L = 0.5, 1 um") && e.contains("not interpolated"), "{e}");
        let e = t.at(Process::Ff, -40.0, 1.0, 15.0).unwrap_err().to_string();
        assert!(e.contains("tt 27 C, ss 125 C"), "{e}");
        assert_eq!(t.lengths(Process::Tt, 27.0), vec![0.5, 1.0]);
        assert_eq!(t.lengths(Process::Ss, 125.0), vec![0.5]);
        assert_eq!(t.keys().len(), 3);
    }

    #[test]
    fn refuses_a_plateau() {
        // the short pfet at -40 C: gm/ID 18 to 17 over 0.44 V, id/W x 3000
        let h = COLUMNS.join(",");
        let t = Table::parse(
            &format!("{h}\ntt,-40,0.15,0.6,0.48636,4.66541e-10,17.9998,8.35,2.05e6,0.46,0.883\ntt,-40,0.15,0.6,0.923802,1.46051e-6,17.0008,8.43,3.89e9,0.97,0.883\ntt,-40,0.15,0.6,0.940942,1.93336e-6,16.0003,8.41,4.78e9,1.0,0.883\n"),
            "p",
        )
        .unwrap();
        let e = t.at(Process::Tt, -40.0, 0.15, 17.5).unwrap_err().to_string();
        assert!(e.contains("hardly changes") && e.contains("17.0008 to 17.9998"), "{e}");
        // the points themselves and the well-behaved stretch still answer
        assert_eq!(t.at(Process::Tt, -40.0, 0.15, 17.9998).unwrap().vgs, 0.48636);
        assert!(t.at(Process::Tt, -40.0, 0.15, 16.5).is_ok());
    }

    #[test]
    fn refuses_bad_tables() {
        let h = COLUMNS.join(",");
        // gm/ID rising with |Vgs|: a hump the reader cannot invert
        let bad = format!("{h}\ntt,27,1,0.6,0.5,1e-8,20,100,1e9,1,0.5\ntt,27,1,0.6,0.6,1e-7,21,100,1e9,1,0.5\n");
        let e = Table::parse(&bad, "b").unwrap_err().to_string();
        assert!(e.contains("not monotonic"), "{e}");
        let e = Table::parse("corner,temp,l\ntt,27,1\n", "b").unwrap_err().to_string();
        assert!(e.contains("header"), "{e}");
        let e = Table::parse(&format!("{h}\ntt,27,1,0.6,0.5,abc,20,100,1e9,1,0.5\n"), "b").unwrap_err();
        assert!(format!("{e:#}").contains("data row 1"), "{e:#}");
        let e = Table::parse(&format!("{h}\nxx,27,1,0.6,0.5,1e-8,20,100,1e9,1,0.5\n"), "b").unwrap_err();
        assert!(format!("{e:#}").contains("data row 1"), "{e:#}");
        let e = Table::parse(&format!("{h}\ntt,27,1,0.6,0.5,1e-8,20,100,1e9,1,0.5\n"), "b")
            .unwrap_err()
            .to_string();
        assert!(e.contains("a look-up needs two"), "{e}");
        let e = Table::parse(
            &format!("{h}\ntt,27,1,0.6,0.5,1e-8,20,100,inf,1,0.5\ntt,27,1,0.6,0.6,1e-7,10,100,1e9,1,0.5\n"),
            "b",
        )
        .unwrap_err()
        .to_string();
        assert!(e.contains("finite"), "{e}");
        assert!(Table::parse(&h, "b").unwrap_err().to_string().contains("no data rows"));
        assert!(parse_corner("TT").is_ok() && parse_corner("xx").is_err());
    }
}
