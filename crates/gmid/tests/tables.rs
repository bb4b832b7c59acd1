//! The committed tables (benches/gmid/tables) are whole and physically
//! sane. No kit needed: this reads the files only.

use gmid::table::Table;
use kit::Process;
use std::path::PathBuf;

const CORNERS: [Process; 3] = [Process::Tt, Process::Ss, Process::Ff];
const TEMPS: [f64; 3] = [-40.0, 27.0, 125.0];
const LENGTHS: [f64; 7] = [0.15, 0.3, 0.5, 1.0, 1.5, 2.0, 4.0];

fn load(stem: &str) -> Table {
    let p = PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("../../benches/gmid/tables")
        .join(format!("{stem}.csv"));
    Table::load(&p).unwrap_or_else(|e| panic!("{e:#}"))
}

#[test]
fn every_sweep_is_there_and_spans_weak_to_strong_inversion() {
    let mut bytes = 0;
    for stem in ["nfet_01v8", "pfet_01v8"] {
        let t = load(stem);
        let text = std::fs::read_to_string(PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(format!("../../benches/gmid/tables/{stem}.csv"))).unwrap();
        bytes += text.len();
        assert!(text.starts_with(&format!("# gm/ID table of sky130_fd_pr__{stem}")), "{stem}: header comment");
        assert!(text.contains("W=10 um total, nf=2, |Vds|=0.6 V"), "{stem}: the bias is stated");
        assert_eq!(t.keys().len(), 63, "{stem}");
        for c in CORNERS {
            for temp in TEMPS {
                assert_eq!(t.lengths(c, temp), LENGTHS.to_vec(), "{stem} {c:?} {temp}");
                for l in LENGTHS {
                    let s = t.sweep(c, temp, l).unwrap();
                    let (lo, hi) = s.gm_id_range();
                    assert!(
                        s.points.len() >= 12 && hi >= 15.0 && lo <= 6.0,
                        "{stem} {c:?} {temp} C L={l}: {} points, gm/ID {lo} to {hi}",
                        s.points.len()
                    );
                    assert!(s.points.iter().all(|p| p.vds == 0.6), "{stem}: |Vds| is 0.6 V everywhere");
                }
            }
        }
    }
    assert!(bytes < 300_000, "the tables are {bytes} bytes: keep them small");
}

#[test]
fn thresholds_order_by_corner_and_fall_with_temperature() {
    for stem in ["nfet_01v8", "pfet_01v8"] {
        let t = load(stem);
        for l in [0.5, 1.0, 2.0, 4.0] {
            for temp in TEMPS {
                let v: Vec<f64> = CORNERS.iter().map(|&c| t.at(c, temp, l, 10.0).unwrap().vth).collect();
                let (tt, ss, ff) = (v[0], v[1], v[2]);
                assert!(ss > tt && tt > ff, "{stem} L={l} {temp} C: |Vth| ss {ss} tt {tt} ff {ff}");
            }
            for c in CORNERS {
                let v: Vec<f64> = TEMPS.iter().map(|&temp| t.at(c, temp, l, 10.0).unwrap().vth).collect();
                assert!(v[0] > v[1] && v[1] > v[2], "{stem} {c:?} L={l}: |Vth| at -40, 27, 125 C: {v:?}");
            }
        }
    }
}

#[test]
fn gain_rises_and_current_density_falls_with_length() {
    for stem in ["nfet_01v8", "pfet_01v8"] {
        let t = load(stem);
        let at = |l: f64| t.at(Process::Tt, 27.0, l, 10.0).unwrap();
        for w in LENGTHS.windows(2) {
            let (a, b) = (at(w[0]), at(w[1]));
            assert!(
                b.gm_gds > a.gm_gds,
                "{stem}: gm/gds at L={} {} not above L={} {}",
                w[1],
                b.gm_gds,
                w[0],
                a.gm_gds
            );
            assert!(
                b.id_per_w < a.id_per_w && b.ft_hz < a.ft_hz,
                "{stem}: id/W and fT must fall from L={} to {}",
                w[0],
                w[1]
            );
        }
    }
}

#[test]
fn thermal_noise_factor_is_the_models_not_two_thirds() {
    // the notes' measured fact: this nfet model's channel noise behaves like
    // gamma near 1.9 in moderate and strong inversion, not 2/3
    let n = load("nfet_01v8");
    for c in CORNERS {
        for temp in TEMPS {
            for l in [0.5, 1.0, 2.0, 4.0] {
                for g in [6.0, 10.0, 15.0] {
                    let gamma = n.at(c, temp, l, g).unwrap().gamma;
                    assert!((1.7..2.5).contains(&gamma), "nfet {c:?} {temp} C L={l} gm/ID {g}: gamma {gamma}");
                }
            }
        }
    }
    // the pfet's is about 1 in strong inversion
    let p = load("pfet_01v8");
    for l in [0.5, 1.0, 2.0, 4.0] {
        let gamma = p.at(Process::Tt, 27.0, l, 8.0).unwrap().gamma;
        assert!((0.8..1.2).contains(&gamma), "pfet tt 27 C L={l} gm/ID 8: gamma {gamma}");
    }
}
