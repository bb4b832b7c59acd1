//! Reading what the benches print: every result line is `@@ key=value`.

use std::collections::BTreeMap;

/// Parse a number as ngspice prints it (`3.85165E-05`, `0.898975`), or with
/// a SPICE scale suffix (`10u`, `2p`, `1meg`) as netlists write it.
pub fn number(s: &str) -> Option<f64> {
    let t = s.trim();
    if let Ok(v) = t.parse::<f64>() {
        return if v.is_finite() { Some(v) } else { None };
    }
    let lower = t.to_ascii_lowercase();
    // split the longest numeric prefix from a suffix
    let end = lower
        .char_indices()
        .take_while(|(_, c)| c.is_ascii_digit() || matches!(c, '.' | '-' | '+' | 'e'))
        .map(|(i, c)| i + c.len_utf8())
        .last()?;
    // an `e` that is not followed by digits belongs to the suffix? (no SPICE
    // suffix starts with e), so keep the simple split
    let (num, suf) = lower.split_at(end);
    let v: f64 = num.parse().ok()?;
    // divide for the small scales: 10 / 1e6 is exactly 1e-5, 10 * 1e-6 is not
    let r = if suf.starts_with("meg") {
        v * 1e6
    } else if suf.starts_with("mil") {
        v * 25.4e-6
    } else {
        match suf.chars().next() {
            None => v,
            Some('t') => v * 1e12,
            Some('g') => v * 1e9,
            Some('k') => v * 1e3,
            Some('m') => v / 1e3,
            Some('u') => v / 1e6,
            Some('n') => v / 1e9,
            Some('p') => v / 1e12,
            Some('f') => v / 1e15,
            Some('a') => v / 1e18,
            _ => return None,
        }
    };
    r.is_finite().then_some(r)
}

/// All `@@ key=value` lines of an ngspice log. Values that are not numbers
/// (a failed `meas` leaves its `$&name` unexpanded) are dropped, so a failed
/// measurement shows up as a missing key.
pub fn results(log: &str) -> BTreeMap<String, f64> {
    let mut out = BTreeMap::new();
    for line in log.lines() {
        let Some(rest) = line.trim().strip_prefix("@@") else { continue };
        if rest.starts_with('!') {
            continue;
        }
        let Some((k, v)) = rest.trim().split_once('=') else { continue };
        let k = k.trim();
        if k.is_empty() {
            continue;
        }
        if let Some(x) = v.trim().parse::<f64>().ok().filter(|x| x.is_finite()) {
            out.insert(k.to_string(), x);
        }
    }
    out
}

/// The vector blocks a bench prints: `@@ vectors <label>`, then ngspice's
/// `print line all` (`name = (  v  v ...`, continued on lines of their own
/// up to `)`), then `@@ end vectors`: label -> vector name -> values. A
/// vector holding anything but numbers is left out (its absence fails
/// whatever needs it); a block never closed is left out whole.
pub fn vector_blocks(log: &str) -> BTreeMap<String, BTreeMap<String, Vec<f64>>> {
    let mut out = BTreeMap::new();
    let mut cur: Option<(String, BTreeMap<String, Vec<f64>>)> = None;
    // the vector being read: name, values, still open, all numbers so far
    let mut vec: Option<(String, Vec<f64>, bool)> = None;
    let flush = |cur: &mut Option<(String, BTreeMap<String, Vec<f64>>)>, vec: &mut Option<(String, Vec<f64>, bool)>| {
        if let (Some((_, m)), Some((n, v, ok))) = (cur.as_mut(), vec.take()) {
            if ok {
                m.insert(n, v);
            }
        }
    };
    for line in log.lines() {
        let t = line.trim();
        if let Some(label) = t.strip_prefix("@@ vectors ") {
            flush(&mut cur, &mut vec);
            cur = Some((label.trim().to_string(), BTreeMap::new()));
            continue;
        }
        if t == "@@ end vectors" {
            flush(&mut cur, &mut vec);
            if let Some((l, m)) = cur.take() {
                out.insert(l, m);
            }
            continue;
        }
        if cur.is_none() {
            continue;
        }
        // a one-point vector: `name = value`
        if let Some((name, val)) = t.split_once(" = ").filter(|(_, v)| !v.trim_start().starts_with('(')) {
            flush(&mut cur, &mut vec);
            if let (Some((_, m)), Ok(x)) = (cur.as_mut(), val.trim().parse::<f64>()) {
                if x.is_finite() {
                    m.insert(name.trim().to_string(), vec![x]);
                }
            }
            continue;
        }
        let body = match t.split_once(" = (") {
            // continuation lines hold numbers only
            Some((name, rest)) => {
                flush(&mut cur, &mut vec);
                vec = Some((name.trim().to_string(), Vec::new(), true));
                rest
            }
            _ => t,
        };
        let Some(v) = vec.as_mut() else { continue };
        let (vals, closed) = match body.split_once(')') {
            Some((a, _)) => (a, true),
            None => (body, false),
        };
        for w in vals.split_whitespace() {
            match w.parse::<f64>() {
                Ok(x) if x.is_finite() => v.1.push(x),
                _ => v.2 = false,
            }
        }
        if closed {
            flush(&mut cur, &mut vec);
        }
    }
    out
}

/// The temperatures ngspice says it ran each analysis at (`Doing analysis
/// at TEMP = 27.000000 and TNOM = 27.000000`), C, in order: what the deck
/// really set, whatever line set it (`.temp`, `.option temp=`).
pub fn analysis_temps(log: &str) -> Vec<f64> {
    log.lines()
        .filter_map(|l| l.trim().strip_prefix("Doing analysis at TEMP = "))
        .filter_map(|r| r.split_whitespace().next()?.parse::<f64>().ok())
        .collect()
}

/// The bench's own error lines (`@@! words`), in order, deduplicated.
pub fn bench_errors(log: &str) -> Vec<String> {
    let mut v: Vec<String> = Vec::new();
    for line in log.lines() {
        if let Some(rest) = line.trim().strip_prefix("@@!") {
            let t = rest.trim().to_string();
            if !t.is_empty() && !v.contains(&t) {
                v.push(t);
            }
        }
    }
    v
}

/// Vectors ngspice makes itself, which a bench reads without assigning them.
const NGSPICE_VECTORS: [&str; 8] = ["frequency", "time", "onoise_spectrum", "inoise_spectrum", "onoise_total", "inoise_total", "v-sweep", "temp-sweep"];

/// The vectors a bench's script reads but never makes: each name of an
/// ngspice line saying it has no such vector that is a plain name no `let`,
/// `compose` or `meas` line of the deck assigns and ngspice does not make
/// itself. A measurement that found nothing leaves its vector unmade too,
/// but the deck assigns it and its result is then missing (no figure); a
/// name nothing assigns is a slip in the bench, and a condition on it is
/// silently false (`if ep > 0.3`), so the check it stood for never runs.
pub fn unmade_vectors(deck: &str, log: &str) -> Vec<String> {
    let assigned = |name: &str| {
        deck.lines().any(|l| {
            let w: Vec<String> = l.split(|c: char| c.is_whitespace() || c == '=').filter(|t| !t.is_empty()).map(|t| t.to_ascii_lowercase()).collect();
            match w.first().map(String::as_str) {
                Some("let") | Some("compose") => w.get(1).is_some_and(|t| t.split('[').next() == Some(name)),
                Some("meas") | Some("measure") | Some(".meas") | Some(".measure") => w.get(2).is_some_and(|t| t == name),
                _ => false,
            }
        })
    };
    let mut v: Vec<String> = Vec::new();
    for line in log.lines() {
        // an expression reading it: `Error: no such vector NAME`; a
        // condition (`if`, `while`): `Warning from checkvalid: vector NAME
        // is not available or has zero length.` (ngspice 45)
        let l = line.trim();
        let name = if let Some(rest) = l.strip_prefix("Error: no such vector ") {
            rest.trim()
        } else if let Some(rest) = l.strip_prefix("Warning from checkvalid: vector ") {
            let Some(n) = rest.strip_suffix(" is not available or has zero length.") else { continue };
            n.trim()
        } else {
            continue;
        };
        let name = name.to_ascii_lowercase();
        let plain = !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') && !name.starts_with(|c: char| c.is_ascii_digit());
        if plain && !NGSPICE_VECTORS.contains(&name.as_str()) && !assigned(&name) && !v.contains(&name) {
            v.push(name);
        }
    }
    v
}

/// The first few lines of a log that say what went wrong, for an error string.
pub fn error_lines(log: &str) -> String {
    let mut v: Vec<&str> = log
        .lines()
        .map(|l| l.trim())
        .filter(|l| {
            let lower = l.to_ascii_lowercase();
            (lower.contains("error") || lower.contains("too small") || lower.contains("singular") || lower.contains("fatal") || lower.contains("no convergence") || lower.contains("aborted"))
                && !lower.starts_with("@@")
        })
        .collect();
    v.dedup();
    v.truncate(3);
    v.join(" | ")
}

#[cfg(test)]
mod tests {
    #[test]
    fn a_vector_no_line_makes_is_a_slip_in_the_bench() {
        let deck = "op\nlet en = abs(v(outn))\nmeas ac ugf when vdb(out)=0\ncompose codes values 1 2\nif ep > 0.3 or en > 0.3\n";
        // ep: read, never made (the slip); ugf: a measurement that found
        // nothing (no figure, not a slip); frequency: ngspice's own
        let log = "Warning from checkvalid: vector ep is not available or has zero length.\nError: no such vector ugf\nError: no such vector frequency\nError: no such vector v(x)\nError: no such vector ep\n";
        assert_eq!(super::unmade_vectors(deck, log), vec!["ep".to_string()]);
        // once the deck makes it, none
        let fixed = deck.replace("op\n", "op\nlet ep = abs(v(outp))\n");
        assert!(super::unmade_vectors(&fixed, log).is_empty());
        assert!(super::unmade_vectors(deck, "").is_empty());
        assert_eq!(super::unmade_vectors(deck, "Error: no such vector ep\n"), vec!["ep".to_string()]);
    }

    #[test]
    fn vector_blocks_read_print_line() {
        let log = "x\n@@ vectors band\nfrequency = (  1.000000e+04\t1.122018e+04\n\t1.258925e+04\t)\nonoise_r.xdut.x1.r0 = (  1.357124e-09\t2e-9\t3e-9\t)\nbad = ( 1 nan )\nonoise_spectrum = 1.482990e-08\n@@ end vectors\n@@ vectors open\na = ( 1 )\n";
        let b = super::vector_blocks(log);
        assert_eq!(b.len(), 1, "an open block is left out");
        let v = &b["band"];
        assert_eq!(v["frequency"], vec![1e4, 1.122018e4, 1.258925e4]);
        assert_eq!(v["onoise_r.xdut.x1.r0"].len(), 3);
        assert!(!v.contains_key("bad"));
        assert_eq!(v["onoise_spectrum"], vec![1.48299e-8]);
    }

    use super::*;

    #[test]
    fn numbers() {
        assert_eq!(number("3.85165E-05"), Some(3.85165e-5));
        assert_eq!(number("10u"), Some(10e-6));
        assert!((number("2p").unwrap() - 2e-12).abs() < 1e-24);
        assert_eq!(number("1meg"), Some(1e6));
        assert_eq!(number("40"), Some(40.0));
        assert!((number("0.5um").unwrap() - 0.5e-6).abs() < 1e-18);
        assert_eq!(number("abc"), None);
        assert_eq!(number("nan"), None);
    }

    #[test]
    fn result_lines() {
        let log = "Circuit: x\n@@ idd_a=3.85165E-05\nError: no such vector ugf\n@@ gbw_hz=$&ugf\n@@ mc.0=-0.00174897\n  @@ dc_gain_db=42.7023\n@@ =3\nnoise @@ x=1\n@@! loop gain below 1\n@@! loop gain below 1\n@@!a=1\n";
        let r = results(log);
        assert_eq!(r.get("idd_a"), Some(&3.85165e-5));
        assert_eq!(r.get("mc.0"), Some(&-0.00174897));
        assert_eq!(r.get("dc_gain_db"), Some(&42.7023));
        assert!(!r.contains_key("gbw_hz"), "an unexpanded meas is missing, not zero");
        assert_eq!(r.len(), 3);
        assert!(error_lines(log).contains("no such vector"));
        assert_eq!(bench_errors(log), vec!["loop gain below 1".to_string(), "a=1".to_string()]);
    }

    #[test]
    fn analysis_temperatures_as_ngspice_says() {
        let log = "Circuit: x\nDoing analysis at TEMP = 125.000000 and TNOM = 27.000000\nx\nDoing analysis at TEMP = -40.000000 and TNOM = 27.000000\n";
        assert_eq!(analysis_temps(log), vec![125.0, -40.0]);
        assert!(analysis_temps("no analysis\n").is_empty());
    }
}
