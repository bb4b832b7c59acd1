//! SPICE parameter expressions as ngspice's numparam reads them: numbers
//! with scale suffixes (`2k`, `0.5meg`, `10f`, `1uF`), `+ - * / % ** ^`,
//! comparisons, `&& || !`, `c ? a : b`, parentheses, and the usual
//! functions. Names are resolved by the caller (a student's parameters);
//! random functions are refused (a grade must not draw numbers of its own).
//!
//! Hand-written rather than taken from a general expression crate: SPICE's
//! suffixes, `**`, `int()` and float-only arithmetic would each need an
//! adapter around one, and this is small enough to read whole.

#[derive(Debug, Clone, PartialEq, thiserror::Error)]
#[error("{0}")]
pub struct ExprError(pub String);

type R = Result<f64, ExprError>;

fn err<T>(s: impl Into<String>) -> Result<T, ExprError> {
    Err(ExprError(s.into()))
}

/// A value as written on a line: `{...}`, `'...'` and `"..."` unwrapped,
/// each layer (ngspice reads `{'w'}` and `'{w}'` as `w`).
pub fn unwrap_value(v: &str) -> &str {
    let mut t = v.trim();
    'peel: loop {
        for (a, b) in [('{', '}'), ('\'', '\''), ('"', '"')] {
            if t.len() >= 2 && t.starts_with(a) && t.ends_with(b) && encloses(t) {
                t = t[1..t.len() - 1].trim();
                continue 'peel;
            }
        }
        return t;
    }
}

/// Whether the first character of `t` is closed by its last one (`{a}*{b}`
/// is not one group).
fn encloses(t: &str) -> bool {
    let b = t.as_bytes();
    let open = b[0];
    if open == b'\'' || open == b'"' {
        return !t[1..t.len() - 1].contains(open as char);
    }
    let mut depth = 0i32;
    for (i, &c) in b.iter().enumerate() {
        match c {
            b'{' => depth += 1,
            b'}' => {
                depth -= 1;
                if depth == 0 && i + 1 < b.len() {
                    return false;
                }
            }
            _ => {}
        }
    }
    true
}

/// A SPICE number with its scale suffix, the whole of `s` (`1.5u`, `2meg`,
/// `10pF`); None if `s` is not one.
pub fn number(s: &str) -> Option<f64> {
    let b = s.as_bytes();
    let mut i = 0;
    if i < b.len() && (b[i] == b'+' || b[i] == b'-') {
        i += 1;
    }
    let (v, n) = lex_number(&s[i..])?;
    let rest = &s[i + n..];
    if !rest.is_empty() {
        return None;
    }
    Some(if s.starts_with('-') { -v } else { v })
}

/// A number at the start of `s` (digits, fraction, exponent, then a scale
/// suffix and any letters after it, as SPICE reads `10pF`); its value and
/// the bytes it took.
fn lex_number(s: &str) -> Option<(f64, usize)> {
    let b = s.as_bytes();
    let mut i = 0;
    while i < b.len() && b[i].is_ascii_digit() {
        i += 1;
    }
    if i < b.len() && b[i] == b'.' {
        i += 1;
        while i < b.len() && b[i].is_ascii_digit() {
            i += 1;
        }
    }
    if i == 0 || (i == 1 && b[0] == b'.') {
        return None;
    }
    if i < b.len() && (b[i] == b'e' || b[i] == b'E') {
        let j = if i + 1 < b.len() && (b[i + 1] == b'+' || b[i + 1] == b'-') { i + 2 } else { i + 1 };
        if j < b.len() && b[j].is_ascii_digit() {
            i = j;
            while i < b.len() && b[i].is_ascii_digit() {
                i += 1;
            }
        }
    }
    let mant: f64 = s[..i].parse().ok()?;
    let mut k = i;
    while k < b.len() && (b[k].is_ascii_alphabetic() || b[k] == b'_') {
        k += 1;
    }
    let suffix = s[i..k].to_ascii_lowercase();
    let scale = if suffix.starts_with("meg") {
        1e6
    } else if suffix.starts_with("mil") {
        25.4e-6
    } else {
        match suffix.chars().next() {
            None => 1.0,
            Some('t') => 1e12,
            Some('g') => 1e9,
            Some('k') => 1e3,
            Some('m') => 1e-3,
            Some('u') => 1e-6,
            Some('n') => 1e-9,
            Some('p') => 1e-12,
            Some('f') => 1e-15,
            Some('a') => 1e-18,
            // other letters are a unit: `10v`, `5ohm`
            Some(_) => 1.0,
        }
    };
    Some((mant * scale, k))
}

#[derive(Debug, Clone, PartialEq)]
enum T {
    Num(f64),
    Id(String),
    Op(&'static str),
}

const OPS: &[&str] = &["**", "==", "!=", "<=", ">=", "&&", "||", "+", "-", "*", "/", "%", "^", "(", ")", ",", "?", ":", "<", ">", "!"];

fn lex(s: &str) -> Result<Vec<T>, ExprError> {
    let mut out = Vec::new();
    let b = s.as_bytes();
    let mut i = 0;
    let mut quotes = 0;
    'outer: while i < b.len() {
        let c = b[i];
        if c.is_ascii_whitespace() {
            i += 1;
            continue;
        }
        if c.is_ascii_digit() || (c == b'.' && b.get(i + 1).is_some_and(|d| d.is_ascii_digit())) {
            let (v, n) = lex_number(&s[i..]).ok_or_else(|| ExprError(format!("`{}` is not a number", &s[i..])))?;
            out.push(T::Num(v));
            i += n;
            continue;
        }
        if c.is_ascii_alphabetic() || c == b'_' {
            let st = i;
            while i < b.len() && (b[i].is_ascii_alphanumeric() || b[i] == b'_') {
                i += 1;
            }
            out.push(T::Id(s[st..i].to_ascii_lowercase()));
            continue;
        }
        // inside an expression ngspice reads braces as parentheses, and a
        // quoted part as one group (`'{w}'*3`, `{'w'*2}`)
        match c {
            b'{' => {
                out.push(T::Op("("));
                i += 1;
                continue;
            }
            b'}' => {
                out.push(T::Op(")"));
                i += 1;
                continue;
            }
            b'\'' | b'"' => {
                quotes += 1;
                out.push(T::Op(if quotes % 2 == 1 { "(" } else { ")" }));
                i += 1;
                continue;
            }
            _ => {}
        }
        for op in OPS {
            if s[i..].starts_with(op) {
                out.push(T::Op(op));
                i += op.len();
                continue 'outer;
            }
        }
        let ch = s[i..].chars().next().unwrap_or('?');
        return err(format!("`{}` cannot stand in an expression", ch.escape_default()));
    }
    Ok(out)
}

/// Functions a grade may evaluate.
const FUNCS: &[&str] = &[
    "sqrt", "abs", "exp", "ln", "log", "log10", "sin", "cos", "tan", "atan", "asin", "acos", "sinh", "cosh", "tanh", "pow", "pwr", "min", "max", "int", "nint", "floor", "ceil", "sgn", "sign", "ternary_fcn",
];

struct P<'a, F: Fn(&str) -> Option<f64>> {
    t: Vec<T>,
    i: usize,
    lookup: &'a F,
}

impl<'a, F: Fn(&str) -> Option<f64>> P<'a, F> {
    fn peek(&self) -> Option<&T> {
        self.t.get(self.i)
    }
    fn eat(&mut self, op: &str) -> bool {
        if matches!(self.peek(), Some(T::Op(o)) if *o == op) {
            self.i += 1;
            true
        } else {
            false
        }
    }
    fn expr(&mut self) -> R {
        let c = self.or()?;
        if self.eat("?") {
            let a = self.expr()?;
            if !self.eat(":") {
                return err("`?` without its `:`");
            }
            let b = self.expr()?;
            return Ok(if c != 0.0 { a } else { b });
        }
        Ok(c)
    }
    fn or(&mut self) -> R {
        let mut v = self.and()?;
        while self.eat("||") {
            let r = self.and()?;
            v = ((v != 0.0) || (r != 0.0)) as i32 as f64;
        }
        Ok(v)
    }
    fn and(&mut self) -> R {
        let mut v = self.cmp()?;
        while self.eat("&&") {
            let r = self.cmp()?;
            v = ((v != 0.0) && (r != 0.0)) as i32 as f64;
        }
        Ok(v)
    }
    fn cmp(&mut self) -> R {
        let a = self.add()?;
        for op in ["==", "!=", "<=", ">=", "<", ">"] {
            if self.eat(op) {
                let b = self.add()?;
                let r = match op {
                    "==" => a == b,
                    "!=" => a != b,
                    "<=" => a <= b,
                    ">=" => a >= b,
                    "<" => a < b,
                    _ => a > b,
                };
                return Ok(r as i32 as f64);
            }
        }
        Ok(a)
    }
    fn add(&mut self) -> R {
        let mut v = self.mul()?;
        loop {
            if self.eat("+") {
                v += self.mul()?;
            } else if self.eat("-") {
                v -= self.mul()?;
            } else {
                return Ok(v);
            }
        }
    }
    fn mul(&mut self) -> R {
        let mut v = self.unary()?;
        loop {
            if self.eat("*") {
                v *= self.unary()?;
            } else if self.eat("/") {
                v /= self.unary()?;
            } else if self.eat("%") {
                v %= self.unary()?;
            } else {
                return Ok(v);
            }
        }
    }
    fn unary(&mut self) -> R {
        if self.eat("-") {
            return Ok(-self.unary()?);
        }
        if self.eat("+") {
            return self.unary();
        }
        if self.eat("!") {
            return Ok((self.unary()? == 0.0) as i32 as f64);
        }
        self.pow()
    }
    fn pow(&mut self) -> R {
        let base = self.primary()?;
        if self.eat("**") || self.eat("^") {
            let e = self.unary()?;
            return Ok(base.powf(e));
        }
        Ok(base)
    }
    fn primary(&mut self) -> R {
        match self.t.get(self.i).cloned() {
            Some(T::Num(v)) => {
                self.i += 1;
                Ok(v)
            }
            Some(T::Op("(")) => {
                self.i += 1;
                let v = self.expr()?;
                if !self.eat(")") {
                    return err("a `(` is not closed");
                }
                Ok(v)
            }
            Some(T::Id(name)) => {
                self.i += 1;
                if self.eat("(") {
                    let mut args = Vec::new();
                    if !self.eat(")") {
                        loop {
                            args.push(self.expr()?);
                            if self.eat(")") {
                                break;
                            }
                            if !self.eat(",") {
                                return err(format!("the arguments of {name}() are not closed"));
                            }
                        }
                    }
                    return call(&name, &args);
                }
                if name == "pi" {
                    return Ok(std::f64::consts::PI);
                }
                (self.lookup)(&name).ok_or_else(|| ExprError(format!("`{name}` is not a parameter defined here")))
            }
            Some(T::Op(o)) => err(format!("`{o}` where a value was expected")),
            None => err("the expression ends where a value was expected"),
        }
    }
}

fn call(name: &str, a: &[f64]) -> R {
    let n = |k: usize| -> Result<(), ExprError> {
        if a.len() == k {
            Ok(())
        } else {
            err(format!("{name}() takes {k} argument(s), given {}", a.len()))
        }
    };
    if !FUNCS.contains(&name) {
        if ["gauss", "agauss", "unif", "aunif", "limit", "rand", "rnd", "ngauss"].contains(&name) {
            return err(format!("{name}() draws a random number: a graded netlist holds no randomness of its own (the kit's mismatch is the Monte Carlo's)"));
        }
        return err(format!("{name}() is not a function the checker evaluates (it knows {})", FUNCS.join(", ")));
    }
    let v = match name {
        "pow" | "pwr" => {
            n(2)?;
            if name == "pwr" {
                a[0].abs().powf(a[1]).copysign(a[0])
            } else {
                a[0].powf(a[1])
            }
        }
        "min" | "max" => {
            if a.is_empty() {
                return err(format!("{name}() needs arguments"));
            }
            a.iter().copied().fold(if name == "min" { f64::INFINITY } else { f64::NEG_INFINITY }, |x, y| if name == "min" { x.min(y) } else { x.max(y) })
        }
        "ternary_fcn" => {
            n(3)?;
            if a[0] != 0.0 {
                a[1]
            } else {
                a[2]
            }
        }
        _ => {
            n(1)?;
            let x = a[0];
            match name {
                "sqrt" => x.sqrt(),
                "abs" => x.abs(),
                "exp" => x.exp(),
                "ln" | "log" => x.ln(),
                "log10" => x.log10(),
                "sin" => x.sin(),
                "cos" => x.cos(),
                "tan" => x.tan(),
                "atan" => x.atan(),
                "asin" => x.asin(),
                "acos" => x.acos(),
                "sinh" => x.sinh(),
                "cosh" => x.cosh(),
                "tanh" => x.tanh(),
                "int" => x.trunc(),
                "nint" => x.round(),
                "floor" => x.floor(),
                "ceil" => x.ceil(),
                _ => {
                    if x > 0.0 {
                        1.0
                    } else if x < 0.0 {
                        -1.0
                    } else {
                        0.0
                    }
                }
            }
        }
    };
    Ok(v)
}

/// Evaluate an expression (a value as written: braces and quotes are
/// unwrapped); names are looked up with `lookup` (lower case).
pub fn eval(text: &str, lookup: &impl Fn(&str) -> Option<f64>) -> R {
    let s = unwrap_value(text);
    if let Some(v) = number(s) {
        return Ok(v);
    }
    let t = lex(s)?;
    if t.is_empty() {
        return err("the value is empty");
    }
    let mut p = P { t, i: 0, lookup };
    let v = p.expr()?;
    if p.i != p.t.len() {
        return err("the expression does not end where it should");
    }
    Ok(v)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ev(s: &str) -> R {
        eval(s, &|n: &str| match n {
            "w" => Some(2.0),
            "nf" => Some(4.0),
            _ => None,
        })
    }

    #[test]
    fn spice_numbers_and_expressions() {
        assert_eq!(number("2k"), Some(2e3));
        assert_eq!(number("0.5meg"), Some(5e5));
        assert_eq!(number("10pF"), Some(10e-12));
        assert_eq!(number("-3"), Some(-3.0));
        assert_eq!(number("1e-3"), Some(1e-3));
        assert_eq!(number("w"), None);
        assert_eq!(ev("'int((nf+1)/2) * W/nf * 0.29'").unwrap(), 2.0 * 2.0 / 4.0 * 0.29);
        assert_eq!(ev("{2**3}").unwrap(), 8.0);
        assert_eq!(ev("2^3^2").unwrap(), 512.0);
        assert_eq!(ev("-2**2").unwrap(), -4.0);
        assert_eq!(ev("w > 1 ? 5 : 6").unwrap(), 5.0);
        assert_eq!(ev("max(1, w, 3u)").unwrap(), 2.0);
        assert!((ev("sqrt(w)*pi").unwrap() - 2f64.sqrt() * std::f64::consts::PI).abs() < 1e-12);
        assert!(ev("agauss(0,1,1)").unwrap_err().0.contains("random"));
        assert!(ev("q + 1").unwrap_err().0.contains("`q`"));
        assert!(ev("(1").is_err());
        assert!(ev("1 2").is_err());
        assert!(ev("").is_err());
        assert!(ev("1 # 2").is_err());
        // quotes inside braces and braces inside quotes, as ngspice reads them
        assert_eq!(ev("{'w'}").unwrap(), 2.0);
        assert_eq!(ev("'{w}'").unwrap(), 2.0);
        assert_eq!(ev("{'w*2'}").unwrap(), 4.0);
        assert_eq!(ev("'{w}*3'").unwrap(), 6.0);
        assert_eq!(ev("{w}*{nf}").unwrap(), 8.0);
        assert_eq!(unwrap_value("{a}*{b}"), "{a}*{b}");
    }
}
