//! SPICE text as ngspice reads it: logical statements (a line and its `+`
//! continuation lines, comments dropped) and their words (`name=value`
//! pairs, blanks around `=` allowed; braces, parentheses and quotes group
//! words that hold blanks). Used on students' netlists and on the kit's own
//! library files alike; never panics on any input.

/// One logical statement: a line and its `+` continuation lines.
#[derive(Debug, Clone, PartialEq)]
pub struct Stmt {
    /// physical lines `first..=last`, 0-based (comment lines between
    /// continuations included)
    pub first: usize,
    pub last: usize,
    /// the statement joined, inline comments removed, trimmed
    pub text: String,
}

impl Stmt {
    /// The first word, lower case (`.param`, `.subckt`, `xm1`).
    pub fn keyword(&self) -> String {
        self.text.split_ascii_whitespace().next().unwrap_or("").to_ascii_lowercase()
    }
    /// The text after the first word (words end at ASCII blanks, as in
    /// ngspice).
    pub fn rest(&self) -> &str {
        let t = self.text.trim_start();
        t.find(|c: char| c.is_ascii_whitespace()).map(|i| &t[i..]).unwrap_or("")
    }
}

/// The first byte of `s` outside quotes for which `hit(index, byte,
/// depth)` holds; `depth` counts the braces (and, with `parens`, the
/// parentheses) open around it.
fn first_outside_quotes(s: &str, parens: bool, hit: impl Fn(usize, u8, i32) -> bool) -> Option<usize> {
    let b = s.as_bytes();
    let mut depth = 0i32;
    let mut quote: Option<u8> = None;
    for (i, &c) in b.iter().enumerate() {
        if let Some(q) = quote {
            if c == q {
                quote = None;
            }
            continue;
        }
        match c {
            b'\'' | b'"' => quote = Some(c),
            b'{' => depth += 1,
            b'}' => depth -= 1,
            b'(' if parens => depth += 1,
            b')' if parens => depth -= 1,
            _ if hit(i, c, depth) => return Some(i),
            _ => {}
        }
    }
    None
}

/// A line without its inline comment: `;` anywhere, `$` at the start or
/// after a blank (ngspice's rules), neither inside quotes or braces.
pub fn strip_inline_comment(line: &str) -> &str {
    let b = line.as_bytes();
    // ngspice expands `$NAME` on a `.lib`/`.include` line (`.lib
    // $PDK_ROOT/...`): there a `$` starts a comment only before a blank
    let kw = line.split_ascii_whitespace().next().unwrap_or("").to_ascii_lowercase();
    let path_line = matches!(kw.as_str(), ".lib" | ".include" | ".inc");
    let at = first_outside_quotes(line, false, |i, c, depth| {
        let after_blank = i == 0 || b[i - 1] == b' ' || b[i - 1] == b'\t';
        let env_var = path_line && b.get(i + 1).is_some_and(|n| n.is_ascii_alphabetic() || *n == b'_' || *n == b'{');
        depth <= 0 && (c == b';' || (c == b'$' && after_blank && !env_var))
    });
    &line[..at.unwrap_or(line.len())]
}

/// The lines of a text as ngspice sees them: a leading UTF-8 byte-order mark
/// dropped, CRLF or LF line ends.
pub fn lines(text: &str) -> Vec<&str> {
    let t = text.strip_prefix('\u{feff}').unwrap_or(text);
    t.split('\n').map(|l| l.strip_suffix('\r').unwrap_or(l)).collect()
}

/// Split lines into statements; comment (`*`) and blank lines neither start
/// nor end one.
pub fn statements(lines: &[&str]) -> Vec<Stmt> {
    let mut out: Vec<Stmt> = Vec::new();
    for (i, raw) in lines.iter().enumerate() {
        let t = raw.trim_start();
        if t.is_empty() || t.starts_with('*') {
            continue;
        }
        let body = strip_inline_comment(t);
        if let Some(cont) = body.strip_prefix('+') {
            if let Some(s) = out.last_mut() {
                s.text.push(' ');
                s.text.push_str(cont.trim());
                s.last = i;
            }
            continue;
        }
        let body = body.trim();
        if body.is_empty() {
            continue;
        }
        out.push(Stmt { first: i, last: i, text: body.to_string() });
    }
    out
}

/// A word of a statement.
#[derive(Debug, Clone, PartialEq)]
pub enum Tok {
    Word(String),
    /// `name=value`: the name lower case, the value as written
    Assign(String, String),
}

fn split_raw(text: &str) -> Vec<String> {
    let mut out = Vec::new();
    let mut cur = String::new();
    let mut depth = 0i32;
    let mut quote: Option<char> = None;
    for c in text.chars() {
        if let Some(q) = quote {
            cur.push(c);
            if c == q {
                quote = None;
            }
            continue;
        }
        match c {
            '\'' | '"' => {
                quote = Some(c);
                cur.push(c);
            }
            '{' | '(' => {
                depth += 1;
                cur.push(c);
            }
            '}' | ')' => {
                depth -= 1;
                cur.push(c);
            }
            // ngspice splits on ASCII blanks only: a no-break space is
            // part of a name to it
            c if c.is_ascii_whitespace() && depth <= 0 => {
                if !cur.is_empty() {
                    out.push(std::mem::take(&mut cur));
                }
            }
            c => cur.push(c),
        }
    }
    if !cur.is_empty() {
        out.push(cur);
    }
    out
}

/// The index of a lone `=` (not part of `==`, `<=`, `>=`, `!=`) outside
/// braces, parentheses and quotes.
pub fn assign_at(t: &str) -> Option<usize> {
    let b = t.as_bytes();
    first_outside_quotes(t, true, |i, c, depth| {
        let prev = if i > 0 { b[i - 1] } else { b' ' };
        let next = b.get(i + 1).copied().unwrap_or(b' ');
        c == b'=' && depth == 0 && next != b'=' && !matches!(prev, b'=' | b'<' | b'>' | b'!')
    })
}

/// The words of a statement's text.
pub fn tokens(text: &str) -> Vec<Tok> {
    // join `a = b`, `a= b`, `a =b` into one word first
    let raw = split_raw(text);
    let mut merged: Vec<String> = Vec::new();
    let mut i = 0;
    while i < raw.len() {
        let t = &raw[i];
        if t == "=" && !merged.is_empty() && i + 1 < raw.len() {
            let prev = merged.pop().unwrap_or_default();
            merged.push(format!("{prev}={}", raw[i + 1]));
            i += 2;
            continue;
        }
        if t.len() > 1 && t.ends_with('=') && assign_at(t) == Some(t.len() - 1) && i + 1 < raw.len() {
            merged.push(format!("{t}{}", raw[i + 1]));
            i += 2;
            continue;
        }
        if t.len() > 1 && t.starts_with('=') && assign_at(t) == Some(0) && !merged.is_empty() {
            let prev = merged.pop().unwrap_or_default();
            merged.push(format!("{prev}{t}"));
            i += 1;
            continue;
        }
        merged.push(t.clone());
        i += 1;
    }
    merged
        .into_iter()
        .map(|t| match assign_at(&t) {
            Some(k) if k > 0 => Tok::Assign(t[..k].trim().to_ascii_lowercase(), t[k + 1..].trim().to_string()),
            _ => Tok::Word(t),
        })
        .collect()
}

/// The plain words of a statement's tokens, in order.
pub fn words(toks: &[Tok]) -> impl Iterator<Item = &str> {
    toks.iter().filter_map(|t| if let Tok::Word(w) = t { Some(w.as_str()) } else { None })
}

/// An identifier in an expression: lower-cased name, whether it is the left
/// side of an assignment, whether it is called (`name(`).
#[derive(Debug, Clone, PartialEq)]
pub struct Ident {
    pub name: String,
    pub lhs: bool,
    pub call: bool,
}

/// The identifiers of an expression (numbers with exponents and scale
/// suffixes, `1.06e-04`, `0.15u`, `1meg`, are skipped).
pub fn idents(text: &str) -> Vec<Ident> {
    let b = text.as_bytes();
    let n = b.len();
    let mut out = Vec::new();
    let mut i = 0;
    while i < n {
        let c = b[i];
        if c.is_ascii_alphabetic() || c == b'_' {
            let s = i;
            while i < n && (b[i].is_ascii_alphanumeric() || b[i] == b'_') {
                i += 1;
            }
            let mut k = i;
            while k < n && (b[k] == b' ' || b[k] == b'\t') {
                k += 1;
            }
            let next = b.get(k).copied();
            let after = b.get(k + 1).copied();
            out.push(Ident {
                name: text[s..i].to_ascii_lowercase(),
                lhs: next == Some(b'=') && after != Some(b'='),
                call: next == Some(b'('),
            });
        } else if c.is_ascii_digit() || (c == b'.' && b.get(i + 1).is_some_and(|d| d.is_ascii_digit())) {
            while i < n && (b[i].is_ascii_digit() || b[i] == b'.') {
                i += 1;
            }
            if i < n && (b[i] == b'e' || b[i] == b'E') {
                let j = if i + 1 < n && (b[i + 1] == b'+' || b[i + 1] == b'-') { i + 2 } else { i + 1 };
                if j < n && b[j].is_ascii_digit() {
                    i = j;
                    while i < n && b[i].is_ascii_digit() {
                        i += 1;
                    }
                }
            }
            while i < n && (b[i].is_ascii_alphanumeric() || b[i] == b'_') {
                i += 1;
            }
        } else {
            i += 1;
        }
    }
    out
}

/// A line as a message may show it: control characters escaped, at most
/// `max` characters.
pub fn shown(line: &str, max: usize) -> String {
    let mut o = String::new();
    for (n, c) in line.chars().enumerate() {
        if n >= max {
            o.push('…');
            break;
        }
        if c.is_control() || c == '\u{feff}' {
            o.extend(c.escape_default());
        } else {
            o.push(c);
        }
    }
    o
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn statements_join_continuations_and_drop_comments() {
        let text = "\u{feff}* title\r\nXM1 d g s b nfet W = 40\r\n* note\r\n+ L=2 $ inline\r\nR1 a b 1 ; c\r\n";
        let s = statements(&lines(text));
        assert_eq!(s.len(), 2);
        assert_eq!(s[0].text, "XM1 d g s b nfet W = 40 L=2");
        assert_eq!((s[0].first, s[0].last), (1, 3));
        assert_eq!(s[1].text, "R1 a b 1");
    }

    #[test]
    fn quoted_and_braced_values_hold_blanks() {
        let t = tokens("X1 d g s b sky130_fd_pr__pfet_01v8 nrs='0.29 / W' ad = {a * 2} W= 3 L =1");
        assert_eq!(t[5], Tok::Word("sky130_fd_pr__pfet_01v8".into()));
        assert_eq!(t[6], Tok::Assign("nrs".into(), "'0.29 / W'".into()));
        assert_eq!(t[7], Tok::Assign("ad".into(), "{a * 2}".into()));
        assert_eq!(t[8], Tok::Assign("w".into(), "3".into()));
        assert_eq!(t[9], Tok::Assign("l".into(), "1".into()));
        // a `$` inside an expression is not a comment
        assert_eq!(strip_inline_comment("a {x $y} $ c"), "a {x $y} ");
        // on a library line `$NAME` is an environment variable
        assert_eq!(strip_inline_comment(".lib $PDK_ROOT/sky130A/x.spice tt $ c"), ".lib $PDK_ROOT/sky130A/x.spice tt ");
        assert_eq!(strip_inline_comment("R1 a b 1k $PDK_ROOT"), "R1 a b 1k ");
        // a no-break space is no blank to ngspice
        assert_eq!(tokens("X1 a\u{a0}b c").len(), 3);
    }

    #[test]
    fn shown_escapes_control_characters() {
        assert_eq!(shown("a\u{1b}[31mb\u{7}", 80), "a\\u{1b}[31mb\\u{7}");
        assert_eq!(shown("abcdef", 3), "abc…");
    }
}
