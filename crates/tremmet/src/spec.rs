//! Plain-text spec reader

use crate::geom::{fmt_um, um, Nm};
use crate::sizing::{self, Sizing, SizingError};
use crate::tech::{self, Layer};
use std::collections::BTreeMap;
use std::fmt;
use std::io;
use std::num::IntErrorKind;
use std::path::{Path, PathBuf};

#[derive(Clone, Debug, PartialEq)]
pub struct Unit {
    pub device: String,
    pub w: Nm,
    pub l: Nm,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Spec {
    pub path: PathBuf,
    pub block: String,
    pub bits: u32,
    pub unit: Unit,
    pub interleave: u32,
    pub pitch: (Nm, Nm),
    pub layers: Vec<Layer>,
    /// The buffer's size file, as the spec names it and as read; a spec without one builds no buffer.
    pub buffer: Option<(String, usize)>,
    pub sizing: Option<Sizing>,
    /// MIM of the compensation capacitor, width and length; a spec without one builds none.
    pub compensation: Option<(Nm, Nm)>,
    /// Line that first gave each key
    pub lines: BTreeMap<&'static str, usize>,
}

impl Spec {
    /// Error on the line of `key`, for checks made after reading
    pub fn error(&self, key: &str, message: impl Into<String>) -> SpecError {
        SpecError {
            file: self.path.display().to_string(),
            line: self.lines.get(key).copied(),
            key: Some(key.to_string()),
            message: message.into(),
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct SpecError {
    pub file: String,
    pub line: Option<usize>,
    pub key: Option<String>,
    pub message: String,
}

impl fmt::Display for SpecError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}", self.file)?;
        if let Some(line) = self.line {
            write!(f, ":{line}")?;
        }
        if let Some(key) = &self.key {
            write!(f, ": {key}")?;
        }
        write!(f, ": {}", self.message)
    }
}

impl std::error::Error for SpecError {}

/// A size file error keeps its own file, line and device
impl From<SizingError> for SpecError {
    fn from(error: SizingError) -> Self {
        SpecError { file: error.file, line: error.line, key: error.device, message: error.message }
    }
}

/// Every key of a spec, in the order missing ones are reported
const KEYS: &[&str] = &["block", "bits", "unit", "interleave", "pitch", "layers", "buffer", "compensation"];

/// Key list as the messages give it
const KEY_LIST: &str = "block, bits, unit, interleave, pitch and layers";

/// Reads and checks one spec file
pub fn read(path: &Path) -> Result<Spec, SpecError> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|error| file_error(&file, &error))?;
    let mut spec = parse(&file, &text)?;
    spec.path = path.to_path_buf();

    // Read the buffer's size file beside the spec
    if let Some((name, line)) = &spec.buffer {
        let sizes = path.parent().unwrap_or(Path::new(".")).join(name);
        if !sizes.is_file() {
            return Err(SpecError {
                file: file.clone(),
                line: Some(*line),
                key: Some("buffer".to_string()),
                message: format!("size file {} does not exist", sizes.display()),
            });
        }
        spec.sizing = Some(sizing::read(&sizes)?);
    }
    Ok(spec)
}

/// Checks the text of a spec; `file` names it in errors
pub fn parse(file: &str, text: &str) -> Result<Spec, SpecError> {
    // Read every line, keeping each error
    let mut fields = Fields::default();
    let mut errors: Vec<SpecError> = text
        .lines()
        .enumerate()
        .filter_map(|(index, raw)| read_line(file, index + 1, raw, &mut fields).err())
        .collect();

    // Check the pitch against the unit
    errors.extend(check_pitch(file, &fields).err());

    // Report the earliest line
    if let Some(error) = errors.into_iter().min_by_key(|error| error.line) {
        return Err(error);
    }

    // Refuse a file without keys
    if fields.first.is_empty() {
        let message = format!("the file is empty; a spec gives {KEY_LIST}");
        return Err(whole_file(file, message));
    }

    finish(file, fields)
}

/// Values read so far
#[derive(Default)]
struct Fields {
    /// Line that first gave each key
    first: BTreeMap<&'static str, usize>,
    block: Option<String>,
    bits: Option<u32>,
    unit: Option<Unit>,
    interleave: Option<u32>,
    pitch: Option<(Nm, Nm)>,
    layers: Option<Vec<Layer>>,
    buffer: Option<(String, usize)>,
    compensation: Option<(Nm, Nm)>,
}

/// Where an error is, for its message
struct Place<'a> {
    file: &'a str,
    line: usize,
    key: &'a str,
}

impl Place<'_> {
    fn fail(&self, message: impl Into<String>) -> SpecError {
        SpecError {
            file: self.file.to_string(),
            line: Some(self.line),
            key: Some(self.key.to_string()),
            message: message.into(),
        }
    }

    fn count(&self, wanted: &str, values: &[&str]) -> SpecError {
        self.fail(format!("takes {wanted}, got {}", values.len()))
    }
}

/// Error about the file as a whole
fn whole_file(file: &str, message: String) -> SpecError {
    SpecError { file: file.to_string(), line: None, key: None, message }
}

fn file_error(file: &str, error: &io::Error) -> SpecError {
    let message = match error.kind() {
        io::ErrorKind::NotFound => "the file does not exist".to_string(),
        io::ErrorKind::InvalidData => "the file is not plain UTF-8 text".to_string(),
        _ => format!("cannot read the file: {error}"),
    };
    whole_file(file, message)
}

/// Reads one line into the fields
fn read_line(file: &str, line: usize, raw: &str, fields: &mut Fields) -> Result<(), SpecError> {
    // Drop the comment
    let text = raw.split_once('#').map_or(raw, |(before, _)| before);
    let words: Vec<&str> = text.split_whitespace().collect();
    let Some((&key, values)) = words.split_first() else {
        return Ok(());
    };
    let place = Place { file, line, key };

    // Check the key
    let Some(&known) = KEYS.iter().find(|&&k| k == key) else {
        return Err(place.fail(format!("unknown key; a spec takes {KEY_LIST}, and may name a buffer and a compensation capacitor")));
    };
    if let Some(first) = fields.first.get(known) {
        return Err(place.fail(format!("repeated key; first given on line {first}")));
    }
    fields.first.insert(known, line);

    store(&place, values, fields)
}

/// Checks the values of one key and keeps them
fn store(place: &Place, values: &[&str], fields: &mut Fields) -> Result<(), SpecError> {
    match place.key {
        "block" => fields.block = Some(read_block(place, values)?),
        "bits" => fields.bits = Some(read_bits(place, values)?),
        "unit" => fields.unit = Some(read_unit(place, values)?),
        "interleave" => fields.interleave = Some(read_interleave(place, values)?),
        "pitch" => fields.pitch = Some(read_pitch(place, values)?),
        "buffer" => {
            let [name] = values else {
                return Err(place.count("one size file", values));
            };
            fields.buffer = Some((name.to_string(), place.line));
        }
        "compensation" => fields.compensation = Some(read_compensation(place, values)?),
        _ => fields.layers = Some(read_layers(place, values)?),
    }
    Ok(())
}

/// Builds the spec once every key is there
fn finish(file: &str, fields: Fields) -> Result<Spec, SpecError> {
    Ok(Spec {
        path: PathBuf::from(file),
        block: given(file, "block", fields.block)?,
        bits: given(file, "bits", fields.bits)?,
        unit: given(file, "unit", fields.unit)?,
        interleave: given(file, "interleave", fields.interleave)?,
        pitch: given(file, "pitch", fields.pitch)?,
        layers: given(file, "layers", fields.layers)?,
        buffer: fields.buffer,
        sizing: None,
        compensation: fields.compensation,
        lines: fields.first,
    })
}

fn given<T>(file: &str, key: &str, value: Option<T>) -> Result<T, SpecError> {
    value.ok_or_else(|| SpecError {
        file: file.to_string(),
        line: None,
        key: Some(key.to_string()),
        message: format!("missing key; a spec gives {KEY_LIST}"),
    })
}

/// The single value of a key
fn one<'a>(place: &Place, values: &[&'a str]) -> Result<&'a str, SpecError> {
    match values {
        [value] => Ok(value),
        _ => Err(place.count("1 value", values)),
    }
}

// Keys

fn read_block(place: &Place, values: &[&str]) -> Result<String, SpecError> {
    let name = one(place, values)?;
    let mut chars = name.chars();
    let starts_with_letter = chars.next().is_some_and(|c| c.is_ascii_alphabetic());
    if starts_with_letter && chars.all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Ok(name.to_string());
    }
    Err(place.fail(format!(
        "\"{name}\" is not a valid name; use letters, digits and underscores, starting with a letter"
    )))
}

fn read_bits(place: &Place, values: &[&str]) -> Result<u32, SpecError> {
    let text = one(place, values)?;
    let bits = whole(place, text, "1 to 10")?;
    if !(1..=10).contains(&bits) {
        return Err(place.fail(format!("{text} is outside the allowed 1 to 10")));
    }
    Ok(bits as u32)
}

fn read_interleave(place: &Place, values: &[&str]) -> Result<u32, SpecError> {
    let text = one(place, values)?;
    let interleave = whole(place, text, "1, 2 or 4")?;
    if ![1, 2, 4].contains(&interleave) {
        return Err(place.fail(format!("{text} is not allowed; use 1, 2 or 4")));
    }
    Ok(interleave as u32)
}

fn read_unit(place: &Place, values: &[&str]) -> Result<Unit, SpecError> {
    let &[device, w, l] = values else {
        return Err(place.count("3 values (device, then width and length in um)", values));
    };

    // Check the device
    if !tech::UNIT_DEVICES.contains(&device) {
        let allowed = tech::UNIT_DEVICES.join(", ");
        return Err(place.fail(format!("device \"{device}\" is not a unit device; allowed: {allowed}")));
    }

    let w = mim_side(place, "width", w)?;
    let l = mim_side(place, "length", l)?;
    Ok(Unit { device: device.to_string(), w, l })
}

fn read_compensation(place: &Place, values: &[&str]) -> Result<(Nm, Nm), SpecError> {
    let &[w, l] = values else {
        return Err(place.count("2 values (MIM width and length in um)", values));
    };
    Ok((mim_side(place, "width", w)?, mim_side(place, "length", l)?))
}

fn read_pitch(place: &Place, values: &[&str]) -> Result<(Nm, Nm), SpecError> {
    let &[x, y] = values else {
        return Err(place.count("2 values (x and y in um)", values));
    };
    Ok((length(place, "x", x)?, length(place, "y", y)?))
}

fn read_layers(place: &Place, values: &[&str]) -> Result<Vec<Layer>, SpecError> {
    if values.is_empty() {
        return Err(place.count("one or more metal names", values));
    }

    // Look up each name once
    let mut layers = Vec::new();
    for &name in values {
        let layer = Layer::metal_by_name(name).ok_or_else(|| unknown_layer(place, name))?;
        if layers.contains(&layer) {
            return Err(place.fail(format!("\"{name}\" is given twice")));
        }
        layers.push(layer);
    }

    // Check the layers the routes need
    if let Some(missing) = tech::NEEDED_LAYERS.iter().find(|&layer| !layers.contains(layer)) {
        let needed = names(tech::NEEDED_LAYERS.iter().map(|layer| layer.name()));
        return Err(place.fail(format!(
            "leaves out {}, which the routes need; give {needed}",
            missing.name()
        )));
    }
    Ok(layers)
}

fn unknown_layer(place: &Place, name: &str) -> SpecError {
    let metals = names(tech::LAYERS.iter().filter(|info| info.metal).map(|info| info.name));
    place.fail(format!(
        "\"{name}\" is not a metal layer of {}; allowed: {metals}",
        tech::KIT
    ))
}

fn names<'a>(list: impl Iterator<Item = &'a str>) -> String {
    list.collect::<Vec<_>>().join(", ")
}

/// Checks each pitch axis against the unit side along it
fn check_pitch(file: &str, fields: &Fields) -> Result<(), SpecError> {
    let (Some(unit), Some((x, y)), Some(&line)) = (&fields.unit, fields.pitch, fields.first.get("pitch"))
    else {
        return Ok(());
    };
    let place = Place { file, line, key: "pitch" };
    pitch_axis(&place, "x", x, "width", unit.w)?;
    pitch_axis(&place, "y", y, "length", unit.l)
}

fn pitch_axis(place: &Place, axis: &str, pitch: Nm, side: &str, size: Nm) -> Result<(), SpecError> {
    let minimum = tech::min_pitch(size);
    if pitch >= minimum {
        return Ok(());
    }
    Err(place.fail(format!(
        "{axis} {} um is too small for a unit {side} of {} um and its routes; the minimum is {} um",
        fmt_um(pitch),
        fmt_um(size),
        fmt_um(minimum)
    )))
}

// Numbers

/// A whole number; values too large to hold saturate so range checks catch them
fn whole(place: &Place, text: &str, allowed: &str) -> Result<i64, SpecError> {
    match text.parse::<i64>() {
        Ok(value) => Ok(value),
        Err(error) if *error.kind() == IntErrorKind::PosOverflow => Ok(i64::MAX),
        Err(error) if *error.kind() == IntErrorKind::NegOverflow => Ok(i64::MIN),
        Err(_) => Err(place.fail(format!("\"{text}\" is not a whole number; allowed: {allowed}"))),
    }
}

/// A MIM side, at least the kit's minimum
fn mim_side(place: &Place, side: &str, text: &str) -> Result<Nm, SpecError> {
    let value = length(place, side, text)?;
    let rule = tech::MIM_A;
    if value >= rule.value {
        return Ok(value);
    }
    Err(place.fail(format!(
        "{side} {} um is below the MIM minimum of {} um (rule {})",
        fmt_um(value),
        fmt_um(rule.value),
        rule.name
    )))
}

/// A positive length in um, on the manufacturing grid
fn length(place: &Place, what: &str, text: &str) -> Result<Nm, SpecError> {
    // Parse a plain decimal
    let parsed = text.parse::<f64>().ok().filter(|_| is_decimal(text));
    let Some(value) = parsed else {
        return Err(place.fail(format!("{what} \"{text}\" is not a number in um")));
    };

    // Refuse zero and negative
    if value <= 0.0 {
        return Err(place.fail(format!("{what} {text} um must be above zero")));
    }

    // Check the manufacturing grid
    let nm = um(value);
    if below_nanometre(text) || nm % tech::GRID != 0 {
        let lower = nm - nm % tech::GRID;
        return Err(place.fail(format!(
            "{what} {text} um is not on the {} nm manufacturing grid; nearest: {} or {} um",
            tech::GRID,
            fmt_um(lower),
            fmt_um(lower + tech::GRID)
        )));
    }
    Ok(nm)
}

/// Whether text is a plain decimal such as 3, 3.0 or -0.045
fn is_decimal(text: &str) -> bool {
    let unsigned = text.strip_prefix(['-', '+']).unwrap_or(text);
    let (whole, fraction) = unsigned.split_once('.').unwrap_or((unsigned, ""));
    let digits = |part: &str| part.bytes().all(|b| b.is_ascii_digit());
    !(whole.is_empty() && fraction.is_empty()) && digits(whole) && digits(fraction)
}

/// Whether text has non-zero digits below one nanometre
fn below_nanometre(text: &str) -> bool {
    let fraction = text.split_once('.').map_or("", |(_, fraction)| fraction);
    fraction.bytes().skip(3).any(|b| b != b'0')
}
