//! Every table's `[admit]` terms against what the checker applies, and its
//! count bounds against its reference's own counts:
//! - the kit devices it lists are the kit's, and the checker admits with
//!   that list; the device and net bounds are the ones a student's
//!   netlist is admitted under (an extracted one keeps the general
//!   bounds); the timepoint and iteration bounds are the ones a grade's
//!   runs carry (a characterization keeps the defaults);
//! - each reference, as the generator writes it, is admitted by its table
//!   with exactly the device and net counts the table writes beside its
//!   bounds (so a stale count fails here), and a table whose block has a
//!   reference bounds both.
//!
//! The timepoint and iteration counts come from ngspice runs and are not
//! rerun here; lab 1's are held by its grades in the other tests, which run
//! under them, and by the ring oscillator of tests/cases/hostile.


/// The reference netlist of a block, as the generator writes it.
fn reference(block: &str) -> Option<String> {
    use cells::*;
    Some(match block {
        "ota5t" => ota5t::Ota5t::new(ota5t::Sizing::design()).netlist().to_spice(),
        "nquad" => nquad::Nquad::new(nquad::Sizing::design()).netlist().to_spice(),
        "mim_pair" => mim_pair::MimPair::new(mim_pair::Sizing::design()).netlist().to_spice(),
        "hpo_pair" => hpo_pair::HpoPair::new(hpo_pair::Sizing::design()).netlist().to_spice(),
        "lab1_ota" => lab1_ota::Lab1Ota::new(lab1_ota::Sizing::design()).netlist().to_spice(),
        "lab2_biquads" => lab2_biquads::Lab2Biquads::new().spice(),
        "lab3_cap_array" => lab3_cap_array::Lab3CapArray::new().spice(),
        "lab5_aft" => lab5_aft::Lab5AftAnalog::new().spice(),
        _ => return None,
    })
}

#[test]
fn tables_admit_what_the_checker_applies() {
    let kit = kit::Kit::locate().unwrap_or_else(|e| panic!("{e}"));
    let terms = netlist::KitTerms::of(&kit).unwrap();
    let dir = flow::repo_root().join("build/tests/admit_tables");
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    let mut seen = 0;
    for e in std::fs::read_dir(flow::repo_root().join("specs")).unwrap() {
        let p = e.unwrap().path();
        if !spec::is_table(&p) {
            continue;
        }
        let t = spec::SpecTable::load(&p).unwrap_or_else(|e| panic!("{}: {e:#}", p.display()));
        let block = t.block.name.clone();
        let a = t.admit.clone().unwrap_or_else(|| panic!("{block}: every table says which kit devices its lab uses ([admit] kit_devices)"));
        seen += 1;
        // the devices: the kit's own, and what the checker admits with
        for d in &a.kit_devices {
            assert!(terms.device(d).is_some(), "{block}: the kit defines no {d}");
        }
        assert_eq!(checker::bounds::kit_devices(&t), Some(a.kit_devices.as_slice()), "{block}");
        // the count bounds a student's netlist is admitted under
        let s = checker::bounds::limits_for(&t, netlist::Admit::KitDevices);
        let general = checker::bounds::STUDENT;
        assert_eq!(s.devices, a.devices.map_or(general.devices, |b| b.bound as usize), "{block}: devices");
        assert_eq!(s.nodes, a.nets.map_or(general.nodes, |b| b.bound as usize), "{block}: nets");
        for b in [a.devices, a.nets].into_iter().flatten() {
            assert!(b.bound as usize <= general.devices.max(general.nodes), "{block}: a table's bound is tighter than the general one");
        }
        assert_eq!(checker::bounds::limits_for(&t, netlist::Admit::Extracted), checker::bounds::EXTRACTED, "{block}");
        // the bounds a grade's runs carry
        let g = checker::bounds::run_bounds(&t, sim::Purpose::Grade);
        assert_eq!(g.points, a.timepoints.map_or(sim::Bounds::DEFAULT.points, |b| b.bound), "{block}: timepoints");
        assert_eq!(g.iterations, a.iterations.map_or(sim::Bounds::DEFAULT.iterations, |b| b.bound), "{block}: iterations");
        assert_eq!(sim::Bounds { points: sim::Bounds::DEFAULT.points, iterations: sim::Bounds::DEFAULT.iterations, ..g }, sim::Bounds::DEFAULT, "{block}: only the counts differ");
        assert_eq!(checker::bounds::run_bounds(&t, sim::Purpose::Characterize), sim::Bounds::DEFAULT, "{block}");
        // the reference against the counts the table writes
        let Some(text) = reference(&block) else {
            assert_eq!(t.block.stage, spec::Stage::Planned, "{block}: a block past planning has a reference this test admits");
            assert!(a.devices.is_none() && a.nets.is_none() && a.timepoints.is_none() && a.iterations.is_none(), "{block}: no reference, so no count to set a bound from");
            continue;
        };
        let (Some(dev), Some(nets)) = (a.devices, a.nets) else { panic!("{block}: a block with a reference bounds its devices and nets") };
        let f = dir.join(format!("{block}.spice"));
        std::fs::write(&f, &text).unwrap();
        let got = checker::admit(&kit, &t, &f, netlist::Admit::KitDevices).unwrap_or_else(|r| panic!("{block}: its table refuses its reference: {r}"));
        assert_eq!(got.devices as u64, dev.reference, "{block}: the reference holds {} kit devices; the table says {}", got.devices, dev.reference);
        assert_eq!(got.nodes as u64, nets.reference, "{block}: the reference holds {} nets; the table says {}", got.nodes, nets.reference);
        // and one device the list leaves out is refused naming the list
        let other = if a.kit_devices.iter().any(|d| d == "sky130_fd_pr__nfet_01v8") { "sky130_fd_pr__esd_nfet_01v8" } else { "sky130_fd_pr__nfet_01v8" };
        let extra = text.replacen(&format!(".ends {}", t.block.subckt), &format!("XHOSTILE {} {} {} {} {other} W=1 L=1\n.ends {}", t.block.ports[0], t.block.ports[0], t.block.ports[0], t.block.ports[0], t.block.subckt), 1);
        let g = dir.join(format!("{block}_extra.spice"));
        std::fs::write(&g, &extra).unwrap();
        let e = checker::admit(&kit, &t, &g, netlist::Admit::KitDevices).map(|_| ()).unwrap_err();
        assert!(e.contains(other) && e.contains(&a.kit_devices.join(", ")), "{block}: {e}");
    }
    assert!(seen >= 6, "only {seen} tables");
}
