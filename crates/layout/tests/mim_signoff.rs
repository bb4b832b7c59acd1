//! A MIM unit and a shorted dummy at `UNIT_GAP` against the kit's tools:
//! clean in both DRC decks, extracted as two cap_mim_m3_1 and matched by
//! netgen; one grid step closer trips Magic's capm.11. Needs the kit (fails
//! with `nokit:` without one); about 10 s.

use kit::layers as ly;
use kit::rules::GRID;
use layout::devices::mim::UNIT_GAP;
use layout::*;
use std::path::{Path, PathBuf};

fn kit() -> kit::Kit {
    kit::Kit::locate().unwrap_or_else(|e| panic!("{e}"))
}

fn workdir() -> PathBuf {
    let d = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../build/test/layout/mim");
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d.canonicalize().unwrap()
}

/// A 5x5 unit (top on met4, bot on met3) and a dummy `gap` to its right.
fn pair(name: &str, gap: i64, dir: &Path) -> PathBuf {
    let m = MimCap::new(5.0, 5.0).unwrap();
    let mut c = Cell::new(name);
    let u = m.draw(&mut c, Point::new(0, 0));
    let d = m.draw_shorted(&mut c, Point::new(u.capm.x1 + gap - (u.capm.x0 - u.bot.x0), 0));
    c.pin("top", ly::MET4, Rect::centred(u.top.centre(), 400, 400), Direction::Inout, PinUse::Signal);
    let side = |g: &MimGeom| Rect::new(g.bot.x0, g.bot.cy() - 300, g.bot.x0 + 300, g.bot.cy() + 300);
    c.pin("bot", ly::MET3, side(&u), Direction::Inout, PinUse::Signal);
    c.pin("dum", ly::MET3, side(&d), Direction::Inout, PinUse::Signal);
    let p = dir.join(format!("{name}.gds"));
    write_gds(&c, &p).unwrap();
    p
}

#[test]
fn unit_and_dummy_pass_both_decks_extract_and_match() {
    let k = kit();
    let w = workdir();
    let gds = pair("mim_pair", UNIT_GAP, &w);
    for r in [signoff::drc_klayout(&k, &gds, "mim_pair", &w).unwrap(), signoff::drc_magic(&k, &gds, "mim_pair", &w).unwrap()] {
        assert_eq!(r.total, 0, "{}", r.summary());
    }
    let net = signoff::extract_lvs(&k, &gds, "mim_pair", &w).unwrap();
    let text = std::fs::read_to_string(&net).unwrap();
    assert!(text.contains("top bot sky130_fd_pr__cap_mim_m3_1 l=5 w=5"), "{text}");
    assert!(text.contains("dum dum sky130_fd_pr__cap_mim_m3_1 l=5 w=5"), "{text}");
    let sch = w.join("mim_pair.sch.spice");
    std::fs::write(
        &sch,
        ".subckt mim_pair top bot dum\nXC1 top bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1\n\
         XD1 dum dum sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1\n.ends\n",
    )
    .unwrap();
    let l = signoff::lvs(&k, &net, &sch, "mim_pair", &w).unwrap();
    assert!(l.matched, "{:?}", l.problems);

    let closer = pair("mim_pair_closer", UNIT_GAP - GRID, &w);
    let r = signoff::drc_magic(&k, &closer, "mim_pair_closer", &w).unwrap();
    assert!(r.by_rule.keys().any(|k| k.contains("capm.11")), "{}", r.summary());
}
