//! LEF against GDS: the abstract a place-and-route tool sees must be the
//! cell that was checked. Reads the LEF back with lef21, the GDS with gds21.

use crate::geom::{
    flatten_lib, load_gds, pairs, top_cells, uncovered_area, Dsu, Flat, Layer, Rect,
};
use anyhow::{anyhow, bail, Result};
use lef21::{LefGeometry, LefLibrary, LefShape};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct LefCheckReport {
    pub pass: bool,
    /// Each failure in words.
    pub findings: Vec<String>,
    pub facts: BTreeMap<String, String>,
}

/// LEF routing layer names and their GDS drawing, label and pin layers.
pub const METALS: [(&str, Layer, Layer, Layer); 6] = [
    ("li1", (67, 20), (67, 5), (67, 16)),
    ("met1", (68, 20), (68, 5), (68, 16)),
    ("met2", (69, 20), (69, 5), (69, 16)),
    ("met3", (70, 20), (70, 5), (70, 16)),
    ("met4", (71, 20), (71, 5), (71, 16)),
    ("met5", (72, 20), (72, 5), (72, 16)),
];

/// The cell outline layer (prBoundary).
pub const BOUNDARY: Layer = (235, 4);

fn dec(d: &lef21::LefDecimal) -> Result<f64> {
    d.to_string()
        .parse::<f64>()
        .map_err(|e| anyhow!("LEF number {d}: {e}"))
}

/// Microns to database units, exactly.
fn to_db(flat: &Flat, v_um: f64) -> Result<i64> {
    let x = v_um * 1000.0 / flat.dbu_nm;
    let r = x.round();
    if (x - r).abs() > 1e-6 {
        bail!(
            "{v_um} um is not on the GDS database grid ({} nm)",
            flat.dbu_nm
        );
    }
    Ok(r as i64)
}

fn um(flat: &Flat, v: i64) -> String {
    format!("{:.3}", flat.to_nm(v as f64) / 1000.0)
}

/// Read a LEF with lef21. lef21 0.2 writes `MACRO name ;`, which its own
/// reader rejects (Magic reads it with a message): that one quirk is read
/// past, and noted in the facts.
fn read_lef(lef: &Path, facts: &mut BTreeMap<String, String>) -> Result<LefLibrary> {
    let text =
        std::fs::read_to_string(lef).map_err(|e| anyhow!("reading LEF {}: {e}", lef.display()))?;
    let re = regex::Regex::new(r"(?m)^(\s*MACRO\s+\S+)[ \t]*;[ \t]*$").unwrap();
    if !re.is_match(&text) {
        return LefLibrary::open(lef).map_err(|e| anyhow!("reading LEF {}: {e:?}", lef.display()));
    }
    facts.insert(
        "lef.quirk".into(),
        "MACRO line ends in ';' (lef21 0.2 writer); read past it".into(),
    );
    let fixed = re.replace_all(&text, "$1");
    static N: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
    let tmp = std::env::temp_dir().join(format!(
        "signoff-lef-{}-{}.lef",
        std::process::id(),
        N.fetch_add(1, std::sync::atomic::Ordering::Relaxed)
    ));
    std::fs::write(&tmp, fixed.as_bytes())?;
    let r = LefLibrary::open(&tmp).map_err(|e| anyhow!("reading LEF {}: {e:?}", lef.display()));
    let _ = std::fs::remove_file(&tmp);
    r
}

/// Check `lef` against `gds`: the macro is the GDS's top cell, SIZE is the
/// prBoundary (or the bounding box), the pins are exactly `ports`, and every
/// pin rectangle lies on a GDS shape of the same metal carrying that pin's label.
pub fn lef_check(lef: &Path, gds: &Path, ports: &[String]) -> Result<LefCheckReport> {
    let mut findings = Vec::new();
    let mut facts = BTreeMap::new();
    let lib = read_lef(lef, &mut facts)?;
    let glib = load_gds(gds)?;
    let tops = top_cells(&glib);
    let mac = match lib.macros.len() {
        0 => bail!("LEF {} has no MACRO", lef.display()),
        1 => &lib.macros[0],
        n => {
            findings.push(format!(
                "LEF has {n} macros; checking the one named as a GDS top cell"
            ));
            lib.macros
                .iter()
                .find(|m| tops.contains(&m.name))
                .ok_or_else(|| {
                    anyhow!("none of the LEF's {n} macros is a top cell of the GDS ({tops:?})")
                })?
        }
    };
    facts.insert("lef.macro".into(), mac.name.clone());
    facts.insert("gds.top_cells".into(), tops.join(" "));
    let top = if tops.contains(&mac.name) {
        mac.name.clone()
    } else if glib.structs.iter().any(|s| s.name == mac.name) {
        findings.push(format!(
            "macro {} is a cell of the GDS but not its top cell (tops: {tops:?})",
            mac.name
        ));
        mac.name.clone()
    } else if tops.len() == 1 {
        findings.push(format!(
            "macro name {} is not the GDS top cell {}",
            mac.name, tops[0]
        ));
        tops[0].clone()
    } else {
        bail!(
            "macro {} is not in the GDS, and the GDS has {} top cells",
            mac.name,
            tops.len()
        );
    };
    let flat = flatten_lib(&glib, &top)?;

    // outline and SIZE
    let outline = match crate::geom::bbox(flat.layer(BOUNDARY)) {
        Some(b) => {
            facts.insert("gds.outline".into(), "prBoundary 235/4".into());
            b
        }
        None => {
            facts.insert("gds.outline".into(), "bounding box (no prBoundary)".into());
            flat.bbox()
                .ok_or_else(|| anyhow!("GDS cell {top} is empty"))?
        }
    };
    facts.insert(
        "gds.outline_um".into(),
        format!(
            "({}, {})-({}, {})",
            um(&flat, outline.x0),
            um(&flat, outline.y0),
            um(&flat, outline.x1),
            um(&flat, outline.y1)
        ),
    );
    // LEF geometry + ORIGIN is relative to the SIZE box's lower-left, which
    // is the GDS outline's lower-left: gds = lef + ORIGIN + outline.ll
    let (ox, oy) = match &mac.origin {
        Some(o) => (to_db(&flat, dec(&o.x)?)?, to_db(&flat, dec(&o.y)?)?),
        None => (0, 0),
    };
    let (sx, sy) = (ox + outline.x0, oy + outline.y0);
    match &mac.size {
        None => findings.push(format!("macro {} has no SIZE", mac.name)),
        Some((w, h)) => {
            let (w, h) = (to_db(&flat, dec(w)?)?, to_db(&flat, dec(h)?)?);
            facts.insert(
                "lef.size_um".into(),
                format!("{} x {}", um(&flat, w), um(&flat, h)),
            );
            let (gw, gh) = (outline.x1 - outline.x0, outline.y1 - outline.y0);
            if (w, h) != (gw, gh) {
                findings.push(format!(
                    "SIZE {} x {} um differs from the GDS outline {} x {} um",
                    um(&flat, w),
                    um(&flat, h),
                    um(&flat, gw),
                    um(&flat, gh)
                ));
            }
        }
    }

    // pin names
    let mut names = BTreeSet::new();
    for p in &mac.pins {
        if !names.insert(p.name.clone()) {
            findings.push(format!("PIN {} appears twice", p.name));
        }
    }
    for p in ports {
        if !names.contains(p) {
            findings.push(format!("port {p} has no PIN in the LEF"));
        }
    }
    for n in &names {
        if !ports.contains(n) {
            findings.push(format!("PIN {n} is not a port of the cell"));
        }
    }
    facts.insert(
        "lef.pins".into(),
        names.iter().cloned().collect::<Vec<_>>().join(" "),
    );

    // pin geometry on labelled metal
    type Comps = (Vec<Rect>, Dsu, BTreeMap<usize, BTreeSet<String>>);
    let mut comps: BTreeMap<Layer, Comps> = BTreeMap::new();
    for (_, draw, label, pin) in METALS {
        let rs = flat.layer(draw).to_vec();
        let mut d = Dsu::new(rs.len());
        for (i, j) in pairs(&rs, &rs, |a, b| a.touches(b)) {
            d.union(i, j);
        }
        let mut named: BTreeMap<usize, BTreeSet<String>> = BTreeMap::new();
        for l in flat
            .labels
            .iter()
            .filter(|l| l.layer == label || l.layer == pin)
        {
            if let Some(i) = rs.iter().position(|r| r.contains_point(l.x, l.y)) {
                named.entry(d.find(i)).or_default().insert(l.text.clone());
            }
        }
        comps.insert(draw, (rs, d, named));
    }
    let mut nrects = 0;
    for p in &mac.pins {
        let mut any = false;
        for port in &p.ports {
            for lg in &port.layers {
                let Some(&(_, draw, _, _)) = METALS.iter().find(|m| m.0 == lg.layer_name) else {
                    findings.push(format!(
                        "PIN {}: layer {} is not a routing metal of sky130A",
                        p.name, lg.layer_name
                    ));
                    continue;
                };
                let (rs, d, named) = comps.get_mut(&draw).unwrap();
                let carrying: Vec<Rect> = (0..rs.len())
                    .filter(|&i| named.get(&d.find(i)).is_some_and(|s| s.contains(&p.name)))
                    .map(|i| rs[i])
                    .collect();
                for g in &lg.geometries {
                    let pts = match g {
                        LefGeometry::Shape(LefShape::Rect(a, b)) => vec![(a, b)],
                        LefGeometry::Shape(other) => {
                            findings.push(format!(
                                "PIN {}: only RECT pin shapes are checked, found {other:?}",
                                p.name
                            ));
                            continue;
                        }
                        _ => {
                            findings
                                .push(format!("PIN {}: an iterated shape is not checked", p.name));
                            continue;
                        }
                    };
                    for (a, b) in pts {
                        any = true;
                        nrects += 1;
                        let r = Rect::new(
                            to_db(&flat, dec(&a.x)?)? + sx,
                            to_db(&flat, dec(&a.y)?)? + sy,
                            to_db(&flat, dec(&b.x)?)? + sx,
                            to_db(&flat, dec(&b.y)?)? + sy,
                        );
                        let shown = format!(
                            "({}, {})-({}, {}) um",
                            um(&flat, r.x0),
                            um(&flat, r.y0),
                            um(&flat, r.x1),
                            um(&flat, r.y1)
                        );
                        if carrying.is_empty() {
                            findings.push(format!(
                                "PIN {}: no {} shape in the GDS carries the label {}",
                                p.name, lg.layer_name, p.name
                            ));
                        } else if r.is_empty() || uncovered_area(&r, &carrying) != 0 {
                            findings.push(format!(
                                "PIN {}: {} rect {shown} does not lie on the {} shapes labelled {}",
                                p.name, lg.layer_name, lg.layer_name, p.name
                            ));
                        }
                    }
                }
            }
        }
        if !any {
            findings.push(format!("PIN {} has no RECT", p.name));
        }
    }
    facts.insert("lef.pin_rects".into(), nrects.to_string());
    Ok(LefCheckReport {
        pass: findings.is_empty(),
        findings,
        facts,
    })
}
