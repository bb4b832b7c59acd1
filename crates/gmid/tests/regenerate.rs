//! The committed tables are what the bench gives today: two sweeps are run
//! again with the kit (nfet tt 27 C L=1 um, pfet ss 125 C L=0.5 um) and every
//! point must equal the committed one to print precision. Without a kit this
//! fails with the `nokit:` line; it never passes silently.

use gmid::generate::{self, Device, Plan};
use gmid::table::{Row, Table};
use kit::Process;
use std::path::PathBuf;

fn kit() -> kit::Kit {
    match kit::Kit::locate() {
        Ok(k) => k,
        Err(e) => {
            eprintln!("{e}");
            panic!("{e}");
        }
    }
}

fn workspace() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn one(device: Device, corner: Process, temp_c: f64, l_um: f64) -> Plan {
    Plan {
        devices: vec![device],
        corners: vec![corner],
        temps_c: vec![temp_c],
        lengths_um: vec![l_um],
        ..Plan::default()
    }
}

fn same_rows(what: &str, new: &[Row], old: &[Row]) {
    assert_eq!(new.len(), old.len(), "{what}: {} points regenerated, {} committed", new.len(), old.len());
    for (i, (a, b)) in new.iter().zip(old).enumerate() {
        assert_eq!((a.corner, a.temp_c, a.l_um, a.vds), (b.corner, b.temp_c, b.l_um, b.vds), "{what} point {i}");
        for (q, x, y) in [
            ("vgs", a.vgs, b.vgs),
            ("id_per_w", a.id_per_w, b.id_per_w),
            ("gm_id", a.gm_id, b.gm_id),
            ("gm_gds", a.gm_gds, b.gm_gds),
            ("ft_hz", a.ft_hz, b.ft_hz),
            ("gamma", a.gamma, b.gamma),
            ("vth", a.vth, b.vth),
        ] {
            assert!(gmid::same_printed(x, y), "{what} point {i} {q}: regenerated {x}, committed {y}");
        }
    }
}

#[test]
fn regenerated_sweeps_match_the_committed_tables() {
    let kit = kit();
    let ws = workspace();
    let root = ws.join("build/gmid-tests/regenerate");
    let _ = std::fs::remove_dir_all(&root);
    let cases = [(Device::Nfet, Process::Tt, 27.0, 1.0), (Device::Pfet, Process::Ss, 125.0, 0.5)];
    // two ngspice processes at once, one per case
    let runs: Vec<_> = std::thread::scope(|s| {
        let hs: Vec<_> = cases
            .iter()
            .map(|&(d, c, t, l)| {
                let (kit, root) = (&kit, &root);
                s.spawn(move || generate::run(kit, root, 1, &one(d, c, t, l)))
            })
            .collect();
        hs.into_iter().map(|h| h.join().expect("generator thread")).collect()
    });
    for (&(device, corner, temp_c, l_um), run) in cases.iter().zip(runs) {
        let what = format!("{} {corner:?} {temp_c} C L={l_um}", device.stem());
        let g = run.unwrap_or_else(|e| panic!("{what}: {e:#}"));
        let new = g.rows.get(&device).cloned().unwrap_or_default();
        assert!(new.len() >= 15, "{what}: only {} points", new.len());
        let table = Table::load(&ws.join(format!("benches/gmid/tables/{}.csv", device.stem()))).unwrap();
        let old = table.sweep(corner, temp_c, l_um).unwrap();
        // the committed sweep in vgs order, as the generator emits it
        let mut old_pts = old.points.clone();
        old_pts.sort_by(|a, b| a.vgs.total_cmp(&b.vgs));
        same_rows(&what, &new, &old_pts);
        // a look-up in the fresh rows gives the table's answer
        let fresh = Table::parse(&Table::to_csv(&new, "fresh").unwrap(), "fresh").unwrap();
        for gm_id in [8.0, 12.5, 15.0] {
            let (a, b) = (fresh.at(corner, temp_c, l_um, gm_id).unwrap(), table.at(corner, temp_c, l_um, gm_id).unwrap());
            assert!(
                gmid::same_printed(a.id_per_w, b.id_per_w) && gmid::same_printed(a.gm_gds, b.gm_gds),
                "{what} at gm/ID {gm_id}: {a:?} against {b:?}"
            );
        }
        // the run folder is what the bench conventions ask for
        let dir = generate::jobs(&one(device, corner, temp_c, l_um), &root).remove(0).dir;
        assert_eq!(std::fs::read_to_string(dir.join(".spiceinit")).unwrap(), kit::SPICEINIT);
        let deck = std::fs::read_to_string(dir.join("deck.cir")).unwrap();
        assert!(
            deck.contains(&format!(".lib \"{}\" {}", kit.model_lib().display(), corner.section(false))),
            "{deck}"
        );
        assert!(deck.contains(&format!("{} W=10.0 L={l_um:?} nf=2", device.model())), "{deck}");
        let log = std::fs::read_to_string(dir.join("ngspice.log")).unwrap();
        assert!(!log.to_ascii_lowercase().contains("error"), "{what}: the log reports an error:\n{log}");
    }
}
