//! SPICE netlister

use crate::circuit::{CircuitDb, Subckt};

/// Formats a value in engineering notation that ngspice and netgen read.
pub fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let units = [
        (1e-15, "f"),
        (1e-12, "p"),
        (1e-9, "n"),
        (1e-6, "u"),
        (1e-3, "m"),
        (1.0, ""),
        (1e3, "k"),
        (1e6, "meg"),
    ];
    let abs = value.abs();
    let (scale, suffix) = units
        .iter()
        .rev()
        .find(|(s, _)| abs >= *s * 0.9995)
        .copied()
        .unwrap_or((1e-15, "f"));
    let scaled = value / scale;
    let mut digits = format!("{scaled:.4}");
    while digits.ends_with('0') {
        digits.pop();
    }
    if digits.ends_with('.') {
        digits.pop();
    }
    format!("{digits}{suffix}")
}

fn subckt_text(s: &Subckt) -> String {
    let mut out = format!(".subckt {} {}\n", s.name, s.ports.join(" "));
    for e in &s.elements {
        let mut line = format!("X{} {} {}", e.name, e.nodes.join(" "), e.model);
        for (key, value) in &e.params {
            line.push_str(&format!(" {key}={}", number(*value)));
        }
        out.push_str(&line);
        out.push('\n');
    }
    out.push_str(&format!(".ends {}\n", s.name));
    out
}

/// A netlist of `top` and the subcircuits below it, leaves first.
pub fn netlist(db: &CircuitDb, top: &str, header: &str) -> Result<String, String> {
    let cells = db.hierarchy(top);
    if cells.is_empty() {
        return Err(format!("no subcircuit {top}"));
    }
    let mut out = header.to_string();
    for s in cells {
        out.push('\n');
        out.push_str(&subckt_text(s));
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::number;

    #[test]
    fn numbers_take_engineering_suffixes() {
        assert_eq!(number(3e-6), "3u");
        assert_eq!(number(4.5e-7), "450n");
        assert_eq!(number(1.2e-6), "1.2u");
        assert_eq!(number(2.0), "2");
        assert_eq!(number(0.0), "0");
    }
}
