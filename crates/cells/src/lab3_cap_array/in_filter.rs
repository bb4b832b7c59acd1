//! lab3_filter: lab 3's array inside lab 2's filter. Lab 2's reference
//! (`Lab2Biquads`: two Tow-Thomas biquads on four lab1_ota, resistors and
//! capacitors from lab 2's synthesis at 3.6 MHz, pre-distorted for the
//! OTA) with each of its eight capacitors (CQk and CIk, each side) made a
//! 9-bit array of lab 3 (the same units, switches and capacitor-bypass
//! switches, `array_in`, `bypass_in`). Biquad k's four arrays share one
//! code, on pins c<k>_0 .. c<k>_8, and one set of bypass gates (`cb_logic`
//! with prefix B<k>); cb_en drives both. The resistors are lab 2's at
//! every setting: only the codes move the cut-off, as in the baseband LPF
//! paper (section 3).
//!
//! The codes (`codes`): at 3.6 MHz lab 2's synthesis's codes for an
//! ideal op-amp (41 and 38 units, `filter::settings_table`; 38 is lab 3's
//! code there too), not lab 2's reference's pre-distorted 39 and 36: the
//! arrays' switches put some 2.3 pF of drain on each integrator's summing
//! node and their on-resistance in series with its capacitor, and these
//! lift the highest setting's cut-off by about what lab 2's pre-distortion
//! took off (with 39 and 36, `um build lab3_filter` read +6.35, +3.85 and
//! +7.52 % at tt, ss and ff; with 41 and 38, +0.55, +1.82 and +1.68 %). At
//! a lower setting k x 0.3 MHz, lab 2's reference's capacitors scaled by
//! 12 / k and rounded, then both moved by the one factor that puts the
//! synthesis's one-pole model of the cascade (crates/filter, at lab 1's tt
//! gain-bandwidth product) back on the setting's -3 dB point: lab 2's Q
//! resistors are pre-distorted for 3.6 MHz, where the OTA raises each
//! biquad's Q, and at 0.3 MHz that Q stands lower (biquad 2 at 1.84
//! against the prototype's 2.18), which lowers the -3 dB point by about
//! 3 %; there the switches' parasitics are a twelfth as large against the
//! integrators' capacitors.

use super::{array_in, bypass_in, cb_inverter, cb_logic, Bypass, Lab3CapArray, BITS};
use crate::lab2_biquads::Lab2Biquads;
use netlist::{Element, Subckt};

/// Port order of the subcircuit (fixed by specs/lab3_filter.toml): lab 2's
/// ports, biquad 1's code, biquad 2's code, the bypass enable.
pub fn ports() -> Vec<String> {
    let mut p: Vec<String> = crate::lab2_biquads::PORTS.iter().map(|s| s.to_string()).collect();
    for k in 1..=2 {
        for i in 0..BITS {
            p.push(format!("c{k}_{i}"));
        }
    }
    p.push("cb_en".into());
    p
}

/// The filter's capacitor codes (biquad 1, biquad 2) at setting `k` (k x
/// 0.3 MHz, 1 to 12).
pub fn codes(k: u32) -> [u32; 2] {
    let d = filter::Design::reference();
    let m = d.biquads.map(|b| b.counts.m_c);
    if k == 12 {
        return filter::Design::settings_ideal()[11].biquads.map(|b| b.counts.m_c);
    }
    let fc = k as f64 * filter::FC_REF / 12.0;
    let at = |s: f64| -> [u32; 2] { m.map(|x| (x as f64 * 12.0 / k as f64 * s).round() as u32) };
    let err = |c: [u32; 2]| {
        let mut x = d.clone();
        x.fc = fc;
        x.biquads[0].counts.m_c = c[0];
        x.biquads[1].counts.m_c = c[1];
        x.figures(Some(filter::GBW_TT), 2.0).f3db_hz / (filter::Prototype::lab2().f3db_over_fc() * fc) - 1.0
    };
    // one factor for both: the -3 dB point goes as 1 / C
    let s = 1.0 + err(at(1.0));
    at(s)
}

/// The filter's hand figures at setting `k`: the one-pole model's cut-off
/// error and ripple (dB) at lab 1's tt gain-bandwidth product.
pub fn hand(k: u32) -> (f64, f64) {
    let d = filter::Design::reference();
    let fc = k as f64 * filter::FC_REF / 12.0;
    let mut x = d.clone();
    x.fc = fc;
    let c = codes(k);
    x.biquads[0].counts.m_c = c[0];
    x.biquads[1].counts.m_c = c[1];
    let f = x.figures(Some(filter::GBW_TT), 2.0);
    (f.f3db_hz / (filter::Prototype::lab2().f3db_over_fc() * fc) - 1.0, f.ripple_db)
}

/// Lab 2's filter with lab 3's arrays in place of its capacitors.
pub fn subckt() -> Subckt {
    let base = Lab2Biquads::new().subckt();
    let a = Lab3CapArray::new();
    let b = a.bypass.unwrap_or(Bypass::REFERENCE);
    let mut e: Vec<Element> = Vec::new();
    let mut arrays = Vec::new();
    for x in base.elements {
        match x {
            // CQ1P_1 .. CI2N_1: each capacitor (one instance at 3.6 MHz)
            Element::MimUnits { ref name, ref top, ref bot, .. } if name.starts_with("CQ") || name.starts_with("CI") => {
                let tag = name.split('_').next().unwrap_or(name).to_string();
                if !arrays.iter().any(|(t, _, _): &(String, String, String)| *t == tag) {
                    arrays.push((tag, top.clone(), bot.clone()));
                }
            }
            other => e.push(other),
        }
    }
    e.extend(cb_inverter(&b));
    for k in 1..=2 {
        e.extend(cb_logic(&b, &format!("B{k}"), &format!("c{k}_")));
    }
    for (tag, top, bot) in &arrays {
        // tag CQ1P: kind Q, biquad 1, side P
        let (kind, rest) = tag[1..].split_at(1);
        let (bq, side) = rest.split_at(1);
        let pre = format!("{kind}{bq}");
        e.extend(array_in(&pre, side, bot, top, a.switch, &format!("c{bq}_")));
        e.extend(bypass_in(&b, &pre, side, bot, &format!("B{bq}")));
    }
    let mut header = vec![
        "lab3_filter: lab 2's filter (lab2_biquads, the baseband LPF paper's Fig. 1) with each of its eight capacitors made a 9-bit array of lab 3 (lab3_cap_array), sky130, 1.8 V".into(),
        "generated by crates/cells (lab3_cap_array::in_filter); biquad k's arrays on code pins c<k>_0 .. c<k>_8, the bypass switches on cb_en".into(),
        format!("codes (biquad 1, biquad 2): 0.3 MHz {:?}, 3.6 MHz {:?}", codes(1), codes(12)),
    ];
    header.extend(base.header.into_iter().skip(2));
    Subckt { name: "lab3_filter".into(), ports: ports(), header, elements: e }
}

/// The netlist: lab1_ota's subcircuit, then the filter's.
pub fn spice() -> String {
    format!("{}\n{}", Lab3CapArray::new().ota.netlist().to_spice(), subckt().to_spice())
}

/// Write dir/lab3_filter.spice (the schematic).
pub fn write_views(dir: &std::path::Path) -> anyhow::Result<()> {
    use anyhow::Context;
    std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
    let p = dir.join("lab3_filter.spice");
    std::fs::write(&p, spice()).with_context(|| format!("writing {}", p.display()))
}
