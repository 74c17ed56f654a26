//! Spec reader cases

use std::path::{Path, PathBuf};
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
];

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/specs").join(name)
}

/// Reads a case that must fail
fn failure(path: &Path) -> SpecError {
    match spec::read(path) {
        Ok(read) => panic!("{} should fail, read {read:?}", path.display()),
        Err(error) => error,
    }
}

/// Reads a case that must pass
fn success(path: &Path) -> spec::Spec {
    spec::read(path).unwrap_or_else(|error| panic!("{error}"))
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
    println!("spec dac8.spec: ok");
}

#[test]
fn mim_at_minimum_passes() {
    let read = success(&case("mim_at_min.spec"));
    assert_eq!((read.unit.w, read.unit.l), (1140, 1140));
    println!("spec case mim_at_min.spec: ok");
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
