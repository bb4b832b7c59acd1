//! The datasheets' plots (flow::figures). For each block: the plots its
//! benches allow are drawn by its build; each PNG reads back at its
//! figure's size with ink and colours on it; each plotted series is the
//! report's (the loop gain's unity crossing and phase there are the
//! bench's loop_ugf_hz and pm_deg at every corner, the noise spectrum at
//! 1 MHz the noise row's figure and the dashed level eq. 8's estimate,
//! the histogram the Monte Carlo draws with the normal curve of the
//! Pelgrom estimate, the PVT points the sweep's with the worst point by the
//! row's sense); the datasheet links each, and the committed plots beside
//! it are the build's (the PVT one the delivered sweep's). Each comparison
//! is read here from the figure's data, not from the code that drew it, and
//! each fails on a figure moved past its tolerance.

mod common;
use common::*;
use flow::figures;
use plots::{Figure, Panel};
use spec::{Over, Sense, SpecRow, SpecTable};
use std::path::{Path, PathBuf};

/// The plots each block's benches allow, in the datasheet's order (the
/// PVT plot comes with `make pvt`, for lab1_ota).
fn expected(block: &str) -> &'static [&'static str] {
    match block {
        "ota5t" => &["loopgain", "mc_offset_v"],
        "lab1_ota" => &["loopgain", "noise", "mc_offset_v"],
        "nquad" => &["mc_offset_v"],
        "mim_pair" | "hpo_pair" => &["mc_ratio_err"],
        "lab2_biquads" => &["response", "mc_offset_out_v"],
        "lab3_cap_array" => &["mc_unit_ratio", "shown_settings_fc_err"],
        _ => &[],
    }
}

/// A picture is the figure's size, under 150 kB, and drawn: ink on more
/// than 2 % of it in more than four colours.
fn picture_ok(png: &Path, fig: &Figure) -> Result<(), String> {
    let bytes = std::fs::metadata(png).map_err(|e| format!("{}: {e}", png.display()))?.len();
    let p = plots::inspect(png).map_err(|e| format!("{e:#}"))?;
    if (p.width, p.height) != (fig.width, fig.height) {
        return Err(format!("{}: {}x{} where the figure is {}x{}", png.display(), p.width, p.height, fig.width, fig.height));
    }
    if bytes > 150_000 {
        return Err(format!("{}: {bytes} bytes", png.display()));
    }
    if p.inked < 0.02 || p.colors <= 4 {
        return Err(format!("{}: blank ({:.3} inked, {} colours)", png.display(), p.inked, p.colors));
    }
    Ok(())
}

fn close(a: f64, b: f64, rel: f64) -> bool {
    (a - b).abs() <= rel * a.abs().max(b.abs())
}

/// Linear interpolation of y at x (x rising).
fn interp(x: &[f64], y: &[f64], at: f64) -> Option<f64> {
    let i = x.windows(2).position(|w| w[0] <= at && at <= w[1])?;
    Some(y[i] + (y[i + 1] - y[i]) * (at - x[i]) / (x[i + 1] - x[i]))
}

/// Where |T| (from dB) first falls through 1, linear in |T| and f between
/// the two points around it (ngspice's `meas when tmag=1 fall=1`).
fn unity(f: &[f64], db: &[f64]) -> Option<f64> {
    let m: Vec<f64> = db.iter().map(|d| 10f64.powf(d / 20.0)).collect();
    let i = m.windows(2).position(|w| w[0] >= 1.0 && w[1] < 1.0)?;
    Some(f[i] + (f[i + 1] - f[i]) * (1.0 - m[i]) / (m[i + 1] - m[i]))
}

fn curve<'a>(p: &'a Panel, label_start: &str) -> Result<&'a plots::Curve, String> {
    let found: Vec<_> = p.curves.iter().filter(|c| c.label.starts_with(label_start)).collect();
    match found.as_slice() {
        [c] => Ok(c),
        _ => Err(format!("panel {:?}: {} curves labelled {label_start:?}", p.title, found.len())),
    }
}

fn figure_at(m: &sim::Measured, corner: &str, addr: &str) -> Result<f64, String> {
    m.get(corner, addr).ok_or_else(|| format!("the report has no {addr} at {corner}"))
}

/// The plotted data against the report (`m`, the graded run's) and the
/// table; `sweep` for the PVT plot.
fn holds(t: &SpecTable, name: &str, fig: &Figure, m: &sim::Measured, sweep: Option<&flow::pvt::Pvt>) -> Result<(), String> {
    let corners: Vec<&str> = t.corners.iter().map(|c| c.name.as_str()).collect();
    match name {
        "loopgain" => {
            let [mag, ph] = fig.panels.as_slice() else { return Err(format!("{} panels", fig.panels.len())) };
            let cm = t.corner_benches().contains("loopgain_cm");
            let mut loops = vec![(if cm { "differential" } else { "loop" }, "loopgain.loop_ugf_hz", "loopgain.pm_deg")];
            if cm {
                loops.push(("common mode", "loopgain_cm.cm_ugf_hz", "loopgain_cm.pm_cmfb_deg"));
            }
            if mag.curves.len() != corners.len() * loops.len() || ph.curves.len() != mag.curves.len() {
                return Err(format!("{} and {} curves for {} corners x {} loops", mag.curves.len(), ph.curves.len(), corners.len(), loops.len()));
            }
            for (what, ugf, pm) in &loops {
                for c in &corners {
                    let (a, b) = (curve(mag, &format!("{c} {what}"))?, curve(ph, &format!("{c} {what}"))?);
                    let fu = unity(&a.x, &a.y).ok_or(format!("{c} {what}: no unity crossing on the plot"))?;
                    let want = figure_at(m, c, ugf)?;
                    if !close(fu, want, 1e-4) {
                        return Err(format!("{c} {what}: the plot crosses unity at {fu:.6e} Hz, the report's {ugf} is {want:.6e}"));
                    }
                    let p = interp(&b.x, &b.y, fu).ok_or(format!("{c} {what}: no phase at the crossing"))?;
                    let want = figure_at(m, c, pm)?;
                    if (180.0 + p - want).abs() > 0.01 {
                        return Err(format!("{c} {what}: 180 deg above the plotted phase at the crossing is {:.4} deg, the report's {pm} {want:.4}", 180.0 + p));
                    }
                    if !mag.marks.iter().any(|k| close(k.x, fu, 1e-4) && k.y == 0.0) || !ph.marks.iter().any(|k| close(k.x, fu, 1e-4) && (k.y - p).abs() < 0.01) {
                        return Err(format!("{c} {what}: the crossing is not marked where it is"));
                    }
                    if !a.label.contains(": unity at ") || !b.label.contains(&format!("PM {:.1} deg", 180.0 + p)) {
                        return Err(format!("{c} {what}: the legend does not give the crossing and the margin: {:?}, {:?}", a.label, b.label));
                    }
                }
            }
        }
        "noise" => {
            let [p] = fig.panels.as_slice() else { return Err(format!("{} panels", fig.panels.len())) };
            let eq8 = t.estimates.iter().find(|e| matches!(e, spec::Estimate::ThermalNoise { .. })).map(|e| e.id().to_string()).ok_or("no thermal-noise estimate")?;
            for c in &corners {
                let k = curve(p, &format!("{c} input noise"))?;
                let v = interp(&k.x, &k.y, figures::NOISE_AT_HZ).ok_or(format!("{c}: no point at 1 MHz"))?;
                let want = figure_at(m, c, "noise.noise_in_v_rthz")?;
                if !close(v, want, 1e-4) {
                    return Err(format!("{c}: the spectrum reads {v:.6e} V/rtHz at 1 MHz, the report's noise.noise_in_v_rthz {want:.6e}"));
                }
                let level = figure_at(m, c, &format!("estimate.{eq8}"))?;
                let lines: Vec<_> = p.hlines.iter().filter(|l| l.label.starts_with(&format!("{c} eq. 8"))).collect();
                if lines.len() != 1 || !close(lines[0].at, level, 1e-6) {
                    return Err(format!("{c}: the eq. 8 level drawn {:?}, the report's estimate.{eq8} {level:.6e}", lines.iter().map(|l| l.at).collect::<Vec<_>>()));
                }
            }
        }
        "response" => {
            // the whole sweep, and the passband: the same curves and marks
            let [p, pass] = fig.panels.as_slice() else { return Err(format!("{} panels", fig.panels.len())) };
            if pass.curves != p.curves || pass.marks != p.marks {
                return Err("the passband panel shows other curves than the whole sweep".into());
            }
            for c in &corners {
                let k = curve(p, &format!("{c} response"))?;
                let g = interp(&k.x, &k.y, 100.0).ok_or(format!("{c}: no point at 100 Hz"))?;
                let want = figure_at(m, c, "ac.dc_gain_err_db")?;
                if (g - want).abs() > 1e-4 {
                    return Err(format!("{c}: the response at 100 Hz is {g:.6} dB, the report's ac.dc_gain_err_db {want:.6}"));
                }
                let f3 = figure_at(m, c, "ac.f3db_hz")?;
                let on = interp(&k.x, &k.y, f3).ok_or(format!("{c}: f3db off the plot"))?;
                if !p.marks.iter().any(|x| close(x.x, f3, 1e-6) && (x.y - on).abs() < 1e-3) {
                    return Err(format!("{c}: the -3 dB frequency {f3:.6e} is not marked on the curve"));
                }
            }
        }
        "pvt" => {
            let sweep = sweep.ok_or("no sweep to hold the PVT plot to")?;
            let rows: Vec<&SpecRow> = t.rows.iter().filter(|r| r.over == Over::Corners && r.kind == spec::Kind::Binding).collect();
            if fig.panels.len() != rows.len() {
                return Err(format!("{} panels for {} binding corner rows", fig.panels.len(), rows.len()));
            }
            for (row, p) in rows.iter().zip(&fig.panels) {
                if !p.title.starts_with(&format!("{} (", row.id)) {
                    return Err(format!("panel {:?} for row {}", p.title, row.id));
                }
                // every point of the sweep, at its place, once
                let mut plotted: Vec<(f64, f64)> = p.curves.iter().flat_map(|c| c.x.iter().copied().zip(c.y.iter().copied())).collect();
                plotted.sort_by(|a, b| a.0.total_cmp(&b.0));
                let want: Vec<(f64, f64)> = sweep.points.iter().enumerate().map(|(i, x)| ((i + 1) as f64, x.values[&row.id])).collect();
                if plotted.len() != want.len() || plotted.iter().zip(&want).any(|(a, b)| a.0 != b.0 || !close(a.1, b.1, 1e-6)) {
                    return Err(format!("{}: the plotted points are not the sweep's", row.id));
                }
                if !p.hlines.iter().any(|l| l.at == row.limit) {
                    return Err(format!("{}: no line at the limit {}", row.id, row.limit));
                }
                // the worst by the row's sense, read here from the sweep
                let key = |v: f64| if row.magnitude { v.abs() } else { v };
                let worst = want.iter().copied().reduce(|a, b| match row.sense {
                    Sense::Min => if key(b.1) < key(a.1) { b } else { a },
                    Sense::Max => if key(b.1) > key(a.1) { b } else { a },
                });
                let (wx, wy) = worst.ok_or("no point")?;
                match p.marks.as_slice() {
                    [k] if k.x == wx && close(k.y, wy, 1e-6) => {}
                    other => return Err(format!("{}: the worst point is {wy} at point {wx}, marked {other:?}", row.id)),
                }
            }
        }
        n if n.starts_with("mc_") => {
            let key = &n[3..];
            let c = t.checks.iter().find(|c| c.over == Over::MonteCarlo && c.a.ends_with(&format!(".{key}.sigma"))).ok_or(format!("no Monte Carlo check of {key}"))?;
            let addr = c.a.trim_end_matches(".sigma");
            let draws = m.draws.get(addr).ok_or(format!("the report has no draws of {addr}"))?;
            if draws.len() != t.conditions.mc_runs as usize {
                return Err(format!("{} draws where the table runs {}", draws.len(), t.conditions.mc_runs));
            }
            let [p] = fig.panels.as_slice() else { return Err(format!("{} panels", fig.panels.len())) };
            let [b] = p.bars.as_slice() else { return Err("not one histogram".into()) };
            // the report's draws binned on the plot's edges give its counts
            let mut counts = vec![0.0; b.counts.len()];
            for d in draws {
                let k = b.edges.windows(2).position(|w| w[0] <= *d && *d < w[1]).or((*d == b.edges[b.edges.len() - 1]).then_some(counts.len() - 1)).ok_or(format!("draw {d} outside the histogram"))?;
                counts[k] += 1.0;
            }
            if counts != b.counts {
                return Err(format!("the plotted counts {:?} are not the report's draws binned ({counts:?})", b.counts));
            }
            // the normal curve's peak is n w / (sigma sqrt(2 pi)): its sigma
            let normal = curve(p, "normal, Pelgrom")?;
            let peak = normal.y.iter().copied().fold(0.0, f64::max);
            let w = b.edges[1] - b.edges[0];
            let sigma = draws.len() as f64 * w / (peak * (2.0 * std::f64::consts::PI).sqrt());
            let want = figure_at(m, sim::MC, &c.b)?;
            // the curve's 201 points miss its peak by at most 1e-4
            if !close(sigma, want, 2e-4) {
                return Err(format!("the normal curve's sigma is {sigma:.6e}, the report's {} {want:.6e}", c.b));
            }
            let mean = draws.iter().sum::<f64>() / draws.len() as f64;
            let at = normal.x[normal.y.iter().position(|y| *y == peak).unwrap_or(0)];
            if (at - mean).abs() > 0.01 * want {
                return Err(format!("the normal curve peaks at {at:.6e}, the draws' mean is {mean:.6e}"));
            }
        }
        n if n.starts_with("shown_") => {
            let [p] = fig.panels.as_slice() else { return Err(format!("{} panels", fig.panels.len())) };
            let row = t.rows.iter().find(|r| n == format!("shown_{}_{}", r.bench, r.key)).ok_or(format!("no row for {n}"))?;
            for c in &corners {
                let k = curve(p, c)?;
                for (x, y) in k.x.iter().zip(&k.y) {
                    let want = figure_at(m, c, &format!("{}.{}_{}", row.bench, row.key, *x as usize))?;
                    if !close(*y, want, 1e-6) {
                        return Err(format!("{c} setting {x}: plotted {y}, the report's {want}"));
                    }
                }
            }
        }
        other => return Err(format!("no check for plot {other}")),
    }
    Ok(())
}

/// build/<block> with its graded report (built here when a test runs alone).
fn graded(block: &str) -> (PathBuf, checker::Report) {
    let dir = flow::cell_dir(block);
    let which = figures::graded(block);
    if flow::LAID_OUT.contains(&block) {
        built(block);
    } else if !dir.join("pre.json").is_file() {
        flow::build(&kit(), block, None).unwrap();
    }
    (dir.clone(), flow::read_report(&dir, which).unwrap().unwrap_or_else(|| panic!("build/{block}/{which}.json")))
}

/// The plots of a block's build, then the ones delivered beside its
/// datasheet: linked, drawn, and the build's (the PVT plot the delivered
/// sweep's).
fn block_plots(block: &str) {
    let t = flow::load_table(block).unwrap();
    let (dir, r) = graded(block);
    let m = r.measured.as_ref().unwrap();
    let list = figures::read_list(&dir).unwrap().unwrap_or_else(|| panic!("build/{block}/plots/plots.json: um build draws the plots"));
    let names: Vec<&str> = list.iter().map(|x| x.name.as_str()).filter(|n| *n != "pvt").collect();
    assert_eq!(names, expected(block), "{block}: the plots drawn");
    for x in &list {
        let (png, json) = (dir.join("plots").join(format!("{}.png", x.name)), dir.join("plots").join(format!("{}.json", x.name)));
        let fig = Figure::read(&json).unwrap();
        picture_ok(&png, &fig).unwrap_or_else(|e| panic!("{block} {}: {e}", x.name));
        let sweep = flow::pvt::read(&dir).unwrap();
        holds(&t, &x.name, &fig, m, sweep.as_ref()).unwrap_or_else(|e| panic!("{block} {}: {e}", x.name));
    }
    // the datasheet this build renders links each plot
    let ds = flow::datasheet_in(&t, &dir).unwrap();
    for x in &list {
        assert!(ds.contains(&format!("]({block}/{}.png)", x.name)), "{block}: the datasheet does not link {}", x.name);
    }
    // delivered: every link of the committed datasheet drawn, every file
    // there linked, each the build's (the PVT plot: the delivered sweep's)
    let root = flow::repo_root().join("datasheets");
    let committed = std::fs::read_to_string(root.join(format!("{block}.md"))).unwrap();
    let linked: Vec<String> = committed.lines().filter_map(|l| l.strip_prefix('!')?.split_once("](")?.1.strip_suffix(')').map(str::to_string)).collect();
    let mut want: Vec<String> = expected(block).iter().map(|n| format!("{block}/{n}.png")).collect();
    let delivered_sweep = flow::pvt::read_delivered(block).unwrap();
    if delivered_sweep.is_some() {
        want.push(format!("{block}/pvt.png"));
    }
    assert_eq!(linked, want, "datasheets/{block}.md links other plots than its build draws: run make");
    let mut files: Vec<String> = std::fs::read_dir(root.join(block)).unwrap().map(|e| format!("{block}/{}", e.unwrap().file_name().to_string_lossy())).collect();
    files.sort();
    let mut both: Vec<String> = want.iter().flat_map(|p| [p.clone(), p.replace(".png", ".json")]).collect();
    both.sort();
    assert_eq!(files, both, "datasheets/{block}/ holds other files than the plots linked");
    for l in &linked {
        let png = root.join(l);
        let fig = Figure::read(&png.with_extension("json")).unwrap();
        picture_ok(&png, &fig).unwrap_or_else(|e| panic!("{e}"));
        let name = Path::new(l).file_stem().unwrap().to_str().unwrap();
        if name == "pvt" {
            holds(&t, name, &fig, m, delivered_sweep.as_ref()).unwrap_or_else(|e| panic!("datasheets/{l}: {e}"));
        } else {
            let fresh = Figure::read(&dir.join("plots").join(format!("{name}.json"))).unwrap();
            // the datasheets' own tolerance (common::same_row): an R+C
            // extraction repeats to about 4e-5 of a figure, and its loop
            // gain near 0 dB moved by 2e-4 dB between two clean clones
            assert!(fig.close_within(&fresh, 1e-3, 1e-3), "datasheets/{l} is not the one this build draws: run make");
        }
    }
}

#[test]
fn ota5t_plots() {
    block_plots("ota5t");
}

#[test]
fn lab1_ota_plots() {
    block_plots("lab1_ota");
}

#[test]
fn nquad_plots() {
    block_plots("nquad");
}

#[test]
fn mim_pair_plots() {
    block_plots("mim_pair");
}

#[test]
fn hpo_pair_plots() {
    block_plots("hpo_pair");
}

#[test]
fn lab2_biquads_plots() {
    block_plots("lab2_biquads");
}

/// Each comparison fails on a plot moved just past its tolerance or
/// garbled: the loop gain's frequencies, a corner's curves swapped, the
/// phase; the histogram's sigma, a draw; the noise level; a blank or
/// resized picture. (The PVT plot's worst mark: `pvt_plot_marks_the_worst_of_each_sense`.)
#[test]
fn each_comparison_fails_past_its_tolerance() {
    let t = flow::load_table("lab1_ota").unwrap();
    let (dir, r) = graded("lab1_ota");
    let m = r.measured.as_ref().unwrap();
    let read = |n: &str| Figure::read(&dir.join("plots").join(format!("{n}.json"))).unwrap();
    let lg = read("loopgain");
    holds(&t, "loopgain", &lg, m, None).unwrap();
    let tt = |f: &Figure| f.panels[0].curves.iter().position(|c| c.label.starts_with("tt differential")).unwrap();
    let bad: Vec<(&str, Figure)> = vec![
        ("frequencies 1e-3 high", {
            let mut f = lg.clone();
            let i = tt(&f);
            f.panels[0].curves[i].x.iter_mut().for_each(|x| *x *= 1.001);
            f
        }),
        ("tt and ss swapped", {
            let mut f = lg.clone();
            for p in &mut f.panels {
                for c in &mut p.curves {
                    c.label = if c.label.starts_with("tt ") { c.label.replacen("tt ", "ss ", 1) } else if c.label.starts_with("ss ") { c.label.replacen("ss ", "tt ", 1) } else { c.label.clone() };
                }
            }
            f
        }),
        ("phase 0.05 deg low", {
            let mut f = lg.clone();
            let i = tt(&f);
            f.panels[1].curves[i].y.iter_mut().for_each(|y| *y -= 0.05);
            f
        }),
        ("crossing unmarked", {
            let mut f = lg.clone();
            f.panels[0].marks.remove(0);
            f
        }),
    ];
    for (what, f) in bad {
        assert!(holds(&t, "loopgain", &f, m, None).is_err(), "loopgain {what} passes");
    }
    let mc = read("mc_offset_v");
    holds(&t, "mc_offset_v", &mc, m, None).unwrap();
    let mut twice = mc.clone();
    let i = twice.panels[0].curves.iter().position(|c| c.label.starts_with("normal, Pelgrom")).unwrap();
    twice.panels[0].curves[i].y.iter_mut().for_each(|y| *y *= 0.999);
    assert!(holds(&t, "mc_offset_v", &twice, m, None).is_err(), "Pelgrom's curve 0.1 % low passes");
    let mut dropped = mc.clone();
    let k = dropped.panels[0].bars[0].counts.iter().position(|c| *c > 0.0).unwrap();
    dropped.panels[0].bars[0].counts[k] -= 1.0;
    assert!(holds(&t, "mc_offset_v", &dropped, m, None).is_err(), "a draw dropped passes");
    let nz = read("noise");
    holds(&t, "noise", &nz, m, None).unwrap();
    let mut level = nz.clone();
    let i = level.panels[0].hlines.iter().position(|l| l.label.starts_with("ss eq. 8")).unwrap();
    level.panels[0].hlines[i].at *= 1.00001;
    assert!(holds(&t, "noise", &level, m, None).is_err(), "the ss eq. 8 level moved passes");
    let mut spot = nz.clone();
    let i = spot.panels[0].curves.iter().position(|c| c.label.starts_with("ff input noise")).unwrap();
    spot.panels[0].curves[i].y.iter_mut().for_each(|y| *y *= 1.001);
    assert!(holds(&t, "noise", &spot, m, None).is_err(), "the ff spectrum 0.1 % high passes");
    // lab 2's response: the gain 0.001 dB high at one corner, a -3 dB
    // mark moved by 0.1 %
    let t2 = flow::load_table("lab2_biquads").unwrap();
    let (dir2, r2) = graded("lab2_biquads");
    let m2 = r2.measured.as_ref().unwrap();
    let resp = Figure::read(&dir2.join("plots/response.json")).unwrap();
    holds(&t2, "response", &resp, m2, None).unwrap();
    let mut high = resp.clone();
    for p in &mut high.panels {
        p.curves[1].y.iter_mut().for_each(|y| *y += 0.001);
    }
    assert!(holds(&t2, "response", &high, m2, None).is_err(), "the ss response 0.001 dB high passes");
    let mut moved = resp.clone();
    for p in &mut moved.panels {
        p.marks[2].x *= 1.001;
    }
    assert!(holds(&t2, "response", &moved, m2, None).is_err(), "the ff -3 dB mark moved passes");
    // pictures: a blank one, and one of another size
    let d = scratch("plots-pictures");
    let png = d.join("x.png");
    image::RgbImage::from_pixel(lg.width, lg.height, image::Rgb([255, 255, 255])).save(&png).unwrap();
    assert!(picture_ok(&png, &lg).unwrap_err().contains("blank"));
    lg.draw(&png).unwrap();
    picture_ok(&png, &lg).unwrap();
    let small = Figure { width: lg.width - 1, ..lg.clone() };
    assert!(picture_ok(&png, &small).unwrap_err().contains("where the figure is"));
    std::fs::remove_file(&png).unwrap();
    assert!(picture_ok(&png, &lg).is_err(), "a missing picture passes");
}

/// The PVT plot's worst point is the row's worst by its sense, for rows of
/// both senses and a magnitude row, whatever the points' order: the
/// delivered sweep and the same reversed, each drawn and held to the
/// sweep; a plot whose mark sits at the best point fails. (The PVT table's
/// worst case itself: flow::pvt's tests.)
#[test]
fn pvt_plot_marks_the_worst_of_each_sense() {
    let t = flow::load_table("lab1_ota").unwrap();
    let sweep = flow::pvt::read_delivered("lab1_ota").unwrap().expect("datasheets/lab1_ota.pvt.json");
    let m = sim::Measured::default();
    let mut rev = sweep.clone();
    rev.points.reverse();
    for p in [&sweep, &rev] {
        let (_, fig) = figures::pvt(&t, p).unwrap();
        holds(&t, "pvt", &fig, &m, Some(p)).unwrap();
        // the mark moved to the row's best point fails, for a min, a max
        // and a magnitude row
        for id in ["gbw", "idd", "offset_sys"] {
            let row = t.row(id).unwrap();
            let i = t.rows.iter().filter(|r| r.over == Over::Corners && r.kind == spec::Kind::Binding).position(|r| r.id == id).unwrap();
            let key = |v: f64| if row.magnitude { v.abs() } else { v };
            let vals: Vec<f64> = p.points.iter().map(|x| x.values[id]).collect();
            let best = (0..vals.len()).reduce(|a, b| if (key(vals[b]) > key(vals[a])) == (row.sense == Sense::Min) { b } else { a }).unwrap();
            let worst = fig.panels[i].marks[0].clone();
            assert_ne!(worst.x as usize - 1, best, "{id}: worst and best are one point");
            let mut f = fig.clone();
            f.panels[i].marks[0].x = (best + 1) as f64;
            f.panels[i].marks[0].y = vals[best];
            assert!(holds(&t, "pvt", &f, &m, Some(p)).is_err(), "{id}: a mark at the best point passes");
        }
    }
}
