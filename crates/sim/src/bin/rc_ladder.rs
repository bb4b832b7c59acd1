//! rc_ladder: make a large extracted netlist out of a small one, for
//! measuring what a grade of an extracted netlist costs (the making is
//! crates/sim/src/rc_ladder.rs).
//!
//!     rc_ladder <in.pex.spice> <out.spice> [--r 6000] [--c 700] [--neg 0]

use std::process::ExitCode;

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let mut pos = Vec::new();
    let (mut n_r, mut n_c, mut n_neg) = (6000usize, 700usize, 0usize);
    let mut i = 0;
    while i < args.len() {
        match args[i].as_str() {
            "--r" | "--c" | "--neg" => {
                let Some(v) = args.get(i + 1).and_then(|v| v.parse::<usize>().ok()).filter(|v| *v > 0 || args[i] == "--neg") else {
                    eprintln!("error: {} needs a positive count", args[i]);
                    return ExitCode::from(2);
                };
                match args[i].as_str() {
                    "--r" => n_r = v,
                    "--c" => n_c = v,
                    _ => n_neg = v,
                }
                i += 2;
            }
            a => {
                pos.push(a.to_string());
                i += 1;
            }
        }
    }
    let [input, output] = pos.as_slice() else {
        eprintln!("usage: rc_ladder <in.pex.spice> <out.spice> [--r 6000] [--c 700] [--neg 0]");
        return ExitCode::from(2);
    };
    let text = match std::fs::read_to_string(input) {
        Ok(t) => t,
        Err(e) => {
            eprintln!("error: cannot read {input}: {e} (make reference writes build/ota5t/ota5t.pex_c.spice)");
            return ExitCode::from(2);
        }
    };
    let made = sim::rc_ladder::ladder(&text, n_r, n_c, n_neg);
    match made {
        Ok(out) => {
            if let Some(d) = std::path::Path::new(output).parent() {
                let _ = std::fs::create_dir_all(d);
            }
            if let Err(e) = std::fs::write(output, out) {
                eprintln!("error: cannot write {output}: {e}");
                return ExitCode::from(2);
            }
            ExitCode::SUCCESS
        }
        Err(e) => {
            eprintln!("error: {input}: {e}");
            ExitCode::from(2)
        }
    }
}
