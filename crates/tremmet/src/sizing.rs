//! Buffer size file reader

use std::collections::BTreeMap;
use std::fmt;
use std::path::Path;

/// A size file error, printed as file:line: device: message
#[derive(Clone, Debug, PartialEq)]
pub struct SizingError {
    pub file: String,
    pub line: Option<usize>,
    pub device: Option<String>,
    pub message: String,
}

impl fmt::Display for SizingError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}", self.file)?;
        if let Some(line) = self.line {
            write!(f, ":{line}")?;
        }
        if let Some(device) = &self.device {
            write!(f, ": {device}")?;
        }
        write!(f, ": {}", self.message)
    }
}

impl std::error::Error for SizingError {}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Nmos,
    Pmos,
    Rppd,
}

impl Kind {
    fn word(self) -> &'static str {
        match self {
            Kind::Nmos => "nmos",
            Kind::Pmos => "pmos",
            Kind::Rppd => "rppd",
        }
    }
}

/// One device: width and length in um, and its count of fingers (MOS) or segments (rppd).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Device {
    pub kind: Kind,
    pub w: f64,
    pub l: f64,
    pub n: u32,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Sizing {
    pub devices: BTreeMap<String, Device>,
}

impl Sizing {
    pub fn get(&self, name: &str) -> Device {
        self.devices[name]
    }
}

use Kind::{Nmos, Pmos, Rppd};

/// Every device of buf_ab and its kind.
pub const DEVICES: &[(&str, Kind)] = &[
    ("MTP", Pmos),
    ("MLIM", Pmos),
    ("MBST1", Pmos),
    ("MBST2", Pmos),
    ("M1P", Pmos),
    ("M2P", Pmos),
    ("MSW", Pmos),
    ("MSWD", Nmos),
    ("MTN", Nmos),
    ("M1N", Nmos),
    ("M2N", Nmos),
    ("DPA", Pmos),
    ("DPB", Pmos),
    ("MPBC", Pmos),
    ("MUP", Pmos),
    ("DNA", Nmos),
    ("DNAC", Nmos),
    ("DNB", Nmos),
    ("DNBC", Nmos),
    ("MNBC", Nmos),
    ("MNBCC", Nmos),
    ("MDN", Nmos),
    ("MDNC", Nmos),
    ("MDNC2", Nmos),
    ("MRX1", Pmos),
    ("MRY2", Pmos),
    ("MRX2", Nmos),
    ("MRX2C", Nmos),
    ("MRY1", Nmos),
    ("MRY1C", Nmos),
    ("DRX", Nmos),
    ("MRXY", Nmos),
    ("DRY", Pmos),
    ("DRZ", Pmos),
    ("MR1", Nmos),
    ("MR2", Nmos),
    ("MR3", Pmos),
    ("MR4", Pmos),
    ("RREF", Rppd),
    ("MS1", Pmos),
    ("MS2", Nmos),
    ("MS3", Nmos),
    ("MC1", Pmos),
    ("MC2", Nmos),
    ("MV1", Pmos),
    ("MV2", Pmos),
    ("MV3", Nmos),
    ("MV4", Nmos),
    ("MV5", Pmos),
];

/// Smallest width and length of each kind, in um (thick-oxide MOS and rppd of the kit).
fn minimum(kind: Kind) -> (f64, f64) {
    match kind {
        Nmos => (0.3, 0.45),
        Pmos => (0.3, 0.4),
        Rppd => (0.5, 0.5),
    }
}

/// Reads and checks one size file.
pub fn read(path: &Path) -> Result<Sizing, SizingError> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|error| SizingError {
        file: file.clone(),
        line: None,
        device: None,
        message: if error.kind() == std::io::ErrorKind::NotFound {
            "the size file does not exist".to_string()
        } else {
            format!("cannot read the size file: {error}")
        },
    })?;
    parse(&file, &text)
}

/// Checks the text of a size file; `file` names it in errors.
pub fn parse(file: &str, text: &str) -> Result<Sizing, SizingError> {
    let fail = |line: Option<usize>, device: &str, message: String| SizingError {
        file: file.to_string(),
        line,
        device: Some(device.to_string()),
        message,
    };
    let mut devices = BTreeMap::new();
    let mut first: BTreeMap<String, usize> = BTreeMap::new();

    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let body = raw.split_once('#').map_or(raw, |(before, _)| before);
        let words: Vec<&str> = body.split_whitespace().collect();
        let Some((&name, values)) = words.split_first() else {
            continue;
        };

        // name and kind
        let Some(&(_, kind)) = DEVICES.iter().find(|(known, _)| *known == name) else {
            return Err(fail(Some(line), name, "unknown device of buf_ab".to_string()));
        };
        if let Some(earlier) = first.get(name) {
            return Err(fail(Some(line), name, format!("repeated device; first given on line {earlier}")));
        }
        first.insert(name.to_string(), line);
        let [given, w, l, n] = values else {
            return Err(fail(Some(line), name, format!("takes a type, w, l and a count, got {} values", values.len())));
        };
        if *given != kind.word() {
            return Err(fail(Some(line), name, format!("must be {}, got {given}", kind.word())));
        }

        // sizes
        let number = |word: &str, what: &str| -> Result<f64, SizingError> {
            word.parse::<f64>()
                .ok()
                .filter(|v| v.is_finite())
                .ok_or_else(|| fail(Some(line), name, format!("{what} '{word}' is not a number")))
        };
        let w = number(w, "w")?;
        let l = number(l, "l")?;
        let (w_min, l_min) = minimum(kind);
        if w < w_min || l < l_min {
            return Err(fail(
                Some(line),
                name,
                format!("{}x{} um is below the kit's smallest {} ({w_min}x{l_min} um)", w, l, kind.word()),
            ));
        }
        let n = n
            .parse::<u32>()
            .ok()
            .filter(|&n| (1..=64).contains(&n))
            .ok_or_else(|| fail(Some(line), name, format!("count '{n}' is not a whole number from 1 to 64")))?;
        devices.insert(name.to_string(), Device { kind, w, l, n });
    }

    // every device given
    if let Some((missing, _)) = DEVICES.iter().find(|(name, _)| !devices.contains_key(*name)) {
        return Err(fail(None, missing, "missing device of buf_ab".to_string()));
    }
    Ok(Sizing { devices })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn full() -> String {
        std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/../../specs/buf_ab.sizing")).unwrap()
    }

    fn error(text: &str) -> String {
        parse("buf_ab.sizing", text).unwrap_err().to_string()
    }

    #[test]
    fn project_sizes_read() {
        let sizing = parse("buf_ab.sizing", &full()).unwrap();
        assert_eq!(sizing.get("MUP").n, 12);
        assert_eq!(sizing.get("RREF").kind, Kind::Rppd);
    }

    #[test]
    fn garbled_and_missing_lines_name_file_line_and_device() {
        let text = full().replace("MUP   pmos 1.0 2.0 12", "MUP   pmos 1.o 2.0 12");
        assert!(error(&text).starts_with("buf_ab.sizing:"), "{}", error(&text));
        assert!(error(&text).contains(": MUP: w '1.o' is not a number"));
        let text = full().replace("MUP   pmos 1.0 2.0 12\n", "");
        assert_eq!(error(&text), "buf_ab.sizing: MUP: missing device of buf_ab");
        let text = full().replace("MUP   pmos", "MUP   nmos");
        assert!(error(&text).contains("MUP: must be pmos, got nmos"));
        assert!(error(&(full() + "MX 1 2 3\n")).contains("MX: unknown device"));
        assert!(error(&(full() + "MUP pmos 1 2 3\n")).contains("MUP: repeated device"));
    }

    #[test]
    fn sizes_just_below_the_kit_are_refused() {
        let text = full().replace("MS2   nmos 0.3 1.0 1", "MS2   nmos 0.29 1.0 1");
        assert!(error(&text).contains("MS2: 0.29x1 um is below the kit's smallest nmos"));
        let text = full().replace("MS2   nmos 0.3 1.0 1", "MS2   nmos 0.3 0.44 1");
        assert!(error(&text).contains("below the kit's smallest"));
        let text = full().replace("MUP   pmos 1.0 2.0 12", "MUP   pmos 1.0 2.0 0");
        assert!(error(&text).contains("count '0'"));
        let text = full().replace("MUP   pmos 1.0 2.0 12", "MUP   pmos 1.0 2.0 65");
        assert!(error(&text).contains("count '65'"));
    }

    #[test]
    fn missing_file_fails() {
        let error = read(Path::new("no/such/buf_ab.sizing")).unwrap_err().to_string();
        assert_eq!(error, "no/such/buf_ab.sizing: the size file does not exist");
    }
}
