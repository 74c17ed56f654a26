//! Spec reader cases

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use tremmet::blocks;
use tremmet::spec::{self, SpecError};
use tremmet::tech::{Layer, NEEDED_LAYERS};

/// Case files with the line, key and message words each must report
const ERROR_CASES: &[(&str, Option<usize>, Option<&str>, &str)] = &[
    ("unknown_key.spec", Some(4), Some("colour"), "unknown key"),
    ("repeated_key.spec", Some(6), Some("bits"), "first given on line 3"),
    ("missing_key.spec", None, Some("interleave"), "missing key"),
    ("bad_number.spec", Some(3), Some("bits"), "\"eight\" is not a whole number"),
    ("value_count.spec", Some(6), Some("pitch"), "takes 2 values"),
    ("block_name.spec", Some(2), Some("block"), "not a valid name"),
    ("bits_0.spec", Some(3), Some("bits"), "1 to 10"),
    ("bits_11.spec", Some(3), Some("bits"), "1 to 10"),
    ("interleave_3.spec", Some(5), Some("interleave"), "1, 2 or 4"),
    ("unit_device.spec", Some(4), Some("unit"), "cap_cmim"),
    ("unit_zero.spec", Some(4), Some("unit"), "above zero"),
    ("mim_below_min.spec", Some(4), Some("unit"), "MIM.a"),
    ("pitch_small.spec", Some(6), Some("pitch"), "minimum is 3.880 um"),
    ("off_grid.spec", Some(4), Some("unit"), "5 nm manufacturing grid"),
    ("layer_unknown.spec", Some(7), Some("layers"), "\"Metal7\""),
    ("layer_twice.spec", Some(7), Some("layers"), "given twice"),
    ("layer_missing.spec", Some(7), Some("layers"), "leaves out Metal4"),
    ("first_error.spec", Some(3), Some("pitch"), "minimum is 4.880 um"),
    ("empty.spec", None, None, "empty"),
    ("lanes_narrow.spec", Some(4), Some("unit"), "at least 3.250 um"),
    ("bits_9_dac8_unit.spec", Some(4), Some("unit"), "at least 3.250 um with a pitch x of at least 5.310 um"),
    ("top_lane_pitch.spec", Some(6), Some("pitch"), "TOP lane of 9 bits beside the next plate; the minimum is 5.310 um"),
    ("buffer_missing_file.spec", Some(8), Some("buffer"), "no_such.sizing does not exist"),
    ("buffer_two_files.spec", Some(8), Some("buffer"), "takes one size file, got 2"),
    ("comp_garbled.spec", Some(8), Some("compensation"), "length \"3.o\" is not a number in um"),
    ("comp_one_value.spec", Some(8), Some("compensation"), "takes 2 values (MIM width and length in um), got 1"),
    ("comp_below_min.spec", Some(8), Some("compensation"), "width 1.135 um is below the MIM minimum of 1.140 um (rule MIM.a)"),
    ("comp_wide.spec", Some(8), Some("compensation"), "width 4.125 um does not fit its place at a pitch x of 5.000 um"),
    ("comp_top_plate.spec", Some(8), Some("compensation"), "width 4.920 um does not fit its place at a pitch x of 5.800 um"),
    ("comp_long.spec", Some(8), Some("compensation"), "length 3.005 um is longer than the unit's 3.000 um"),
    ("comp_radial.spec", Some(8), Some("compensation"), "is radial and has no place for a compensation capacitor"),
];

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/specs").join(name)
}

/// Reads a case that must fail, as a build reads it
fn failure(path: &Path) -> SpecError {
    match blocks::read_spec(path) {
        Ok(read) => panic!("{} should fail, read {read:?}", path.display()),
        Err(error) => error,
    }
}

/// Reads a case that must pass, as a build reads it
fn success(path: &Path) -> spec::Spec {
    blocks::read_spec(path).unwrap_or_else(|error| panic!("{error}"))
}

#[test]
fn error_cases_name_file_line_and_key() {
    for &(name, line, key, word) in ERROR_CASES {
        let error = failure(&case(name));
        let text = error.to_string();
        println!("spec case {name}: {text}");

        // Check the fields
        assert_eq!(error.line, line, "{text}");
        assert_eq!(error.key.as_deref(), key, "{text}");

        // Check the printed form
        assert!(text.contains(name), "{text}");
        if let Some(line) = line {
            assert!(text.contains(&format!("{name}:{line}: ")), "{text}");
        }
        if let Some(key) = key {
            assert!(text.contains(&format!(": {key}: ")), "{text}");
        }
        assert!(text.contains(word), "{text} lacks {word:?}");
        println!("spec case {name}: ok");
    }
}

#[test]
fn garbled_size_file_is_named_with_its_line_and_device() {
    let error = failure(&case("buffer_bad_sizing.spec"));
    let text = error.to_string();
    println!("spec case buffer_bad_sizing.spec: {text}");
    assert!(error.file.ends_with("garbled.sizing"), "{text}");
    assert_eq!((error.line, error.key.as_deref()), (Some(21), Some("MUP")), "{text}");
    assert!(text.contains("w '1.o' is not a number"), "{text}");
}

#[test]
fn dac8_reads_back() {
    let path = root().join("specs/dac8.spec");
    let read = success(&path);
    assert_eq!(read.path, path);
    assert_eq!(read.block, "dac8");
    assert_eq!(read.bits, 8);
    assert_eq!(read.unit.device, "cap_cmim");
    assert_eq!((read.unit.w, read.unit.l), (3000, 3000));
    assert_eq!(read.interleave, 2);
    assert_eq!(read.pitch, (5000, 5000));
    assert_eq!(read.layers, NEEDED_LAYERS);
    assert_eq!(read.compensation, Some((3600, 3000)));
    println!("spec dac8.spec: ok");
}

#[test]
fn mim_at_minimum_passes() {
    let read = success(&case("mim_at_min.spec"));
    assert_eq!((read.unit.w, read.unit.l), (1140, 1140));
    println!("spec case mim_at_min.spec: ok");
}

#[test]
fn compensation_at_its_limits_passes() {
    let cases = [
        ("comp_at_min.spec", (1140, 1140)),
        ("comp_at_limit.spec", (4120, 3000)),
        ("comp_top_plate_at_limit.spec", (4915, 3700)),
    ];
    for (name, size) in cases {
        let read = success(&case(name));
        assert_eq!(read.compensation, Some(size), "{name}");
        println!("spec case {name}: ok");
    }
}

#[test]
fn compensation_limit_names_the_largest_size() {
    let error = failure(&case("comp_wide.spec"));
    let text = error.to_string();
    println!("spec case comp_wide.spec: {text}");
    assert!(text.contains("the largest is 4.120 x 3.000 um"), "{text}");
    let error = failure(&case("comp_long.spec"));
    assert!(error.to_string().contains("the largest is 4.120 x 3.000 um"), "{error}");
    let error = failure(&case("comp_top_plate.spec"));
    assert!(error.to_string().contains("the largest is 4.915 x 3.700 um"), "{error}");
}

#[test]
fn pitch_at_minimum_passes() {
    let read = success(&case("pitch_at_min.spec"));
    assert_eq!(read.pitch, (4900, 3880));
    println!("spec case pitch_at_min.spec: ok");
}

#[test]
fn unit_holding_its_lanes_passes() {
    let read = success(&case("lanes_at_min.spec"));
    assert_eq!((read.bits, read.unit.w, read.pitch.0), (9, 3250, 5310));
    println!("spec case lanes_at_min.spec: ok");
}

#[test]
fn missing_file_names_the_file() {
    let error = failure(&case("no_such_block.spec"));
    let text = error.to_string();
    println!("spec missing file: {text}");
    assert_eq!((error.line, error.key.as_deref()), (None, None));
    assert!(text.contains("no_such_block.spec: "), "{text}");
    assert!(text.contains("does not exist"), "{text}");
    println!("spec missing file: ok");
}

#[test]
fn parse_takes_tabs_crlf_and_comments() {
    let text = "# tabbed\r\nblock\tdac4 # name\r\nbits 4\r\nunit cap_cmim 2 2\r\n\r\n\
                interleave 4\r\npitch 4 4\r\nlayers TopMetal1 Metal5 Metal4 Metal3 Metal2 Metal1 TopMetal2\r\n";
    let read = spec::parse("inline.spec", text).unwrap_or_else(|error| panic!("{error}"));
    assert_eq!(read.block, "dac4");
    assert_eq!(read.interleave, 4);
    assert_eq!(read.layers.first(), Some(&Layer::TopMetal1));
    assert_eq!(read.layers.len(), 7);
    println!("spec inline text: ok");
}

#[test]
fn reader_accepts_what_the_blocks_refuse() {
    let cases = [
        ("top_lane_pitch.spec", 6, "pitch", "TOP lane of 9 bits beside the next plate; the minimum is 5.310 um"),
        ("lanes_narrow.spec", 4, "unit", "at least 3.250 um"),
        ("bits_9_dac8_unit.spec", 4, "unit", "at least 3.250 um with a pitch x of at least 5.310 um"),
        ("comp_wide.spec", 8, "compensation", "the largest is 4.120 x 3.000 um"),
        ("comp_long.spec", 8, "compensation", "longer than the unit's 3.000 um"),
        ("comp_radial.spec", 8, "compensation", "placement of 7 bits on 13 x 13 places is radial"),
    ];
    for (name, line, key, word) in cases {
        // Read without the blocks
        let read = spec::read(&case(name)).unwrap_or_else(|error| panic!("the reader refused {name}: {error}"));
        assert_eq!(read.lines.get(key), Some(&line), "{name}");

        // Check against the blocks
        let error = blocks::check_spec(&read).expect_err(name);
        let text = error.to_string();
        println!("spec case {name} after reading: {text}");
        assert_eq!((error.line, error.key.as_deref()), (Some(line), Some(key)), "{text}");
        assert!(text.contains(&format!("{name}:{line}: {key}: ")), "{text}");
        assert!(text.contains(word), "{text} lacks {word:?}");
    }
}

/// First path segment after each `crate::` in a source file, comments left out
fn crate_modules(text: &str) -> BTreeSet<String> {
    let code: String = text.lines().map(|line| line.split("//").next().unwrap_or("")).collect::<Vec<_>>().join("\n");
    let mut modules = BTreeSet::new();
    for (start, _) in code.match_indices("crate::") {
        let rest = &code[start + "crate::".len()..];
        let names = match rest.strip_prefix('{') {
            Some(group) => &group[..group.find('}').unwrap_or(group.len())],
            None => rest.split(|c: char| !is_word(c)).next().unwrap_or(""),
        };
        for name in names.split(',') {
            let first = name.trim().split(|c: char| !is_word(c)).next().unwrap_or("");
            if !first.is_empty() {
                modules.insert(first.to_string());
            }
        }
    }
    modules
}

fn is_word(c: char) -> bool {
    c.is_alphanumeric() || c == '_'
}

/// Identifiers of a source file, comments left out
fn identifiers(text: &str) -> BTreeSet<String> {
    text.lines()
        .flat_map(|line| line.split("//").next().unwrap_or("").split(|c: char| !is_word(c)))
        .filter(|word| !word.is_empty())
        .map(str::to_string)
        .collect()
}

#[test]
fn reader_and_size_file_stand_apart_from_the_blocks() {
    let source = |name: &str| {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("src").join(name);
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
    };
    let spec_text = source("spec.rs");
    let sizing_text = source("sizing.rs");

    // Check the modules each names
    let allowed: BTreeSet<String> = ["geom", "sizing", "tech"].map(String::from).into();
    let named = crate_modules(&spec_text);
    println!("spec.rs names crate modules {named:?}");
    assert!(named.is_subset(&allowed), "spec.rs names {:?}", named.difference(&allowed).collect::<Vec<_>>());
    let named = crate_modules(&sizing_text);
    println!("sizing.rs names crate modules {named:?}");
    assert!(named.is_empty(), "sizing.rs names {named:?}");

    // Check for block names by any route
    for (file, text) in [("spec.rs", &spec_text), ("sizing.rs", &sizing_text)] {
        let words = identifiers(text);
        for name in ["blocks", "cdac_half", "tiler", "registry"] {
            assert!(!words.contains(name), "{file} names {name}");
        }
        println!("{file} stands apart from the blocks: ok");
    }

    // Check the size file's own error
    assert!(!identifiers(&sizing_text).contains("SpecError"), "sizing.rs reports through SpecError");
}
