//! Cell registry against the build, the sign-off list and the open items

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use tremmet::blocks::{self, registry};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn dac8() -> tremmet::spec::Spec {
    blocks::read_spec(&root().join("specs/dac8.spec")).expect("dac8.spec reads")
}

/// The cells of the [library] table of a sign-off configuration, in their order.
fn library_cells(path: &Path) -> Result<Vec<String>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    let mut table = String::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.split('#').next().unwrap_or("").trim();
        if line.starts_with('[') {
            table = line.to_string();
            continue;
        }
        let Some(value) = line.strip_prefix("cells").map(str::trim_start).and_then(|v| v.strip_prefix('=')) else {
            continue;
        };
        if table != "[library]" {
            continue;
        }
        let place = format!("{}:{}: cells", path.display(), number + 1);
        let list = value
            .trim()
            .strip_prefix('[')
            .and_then(|v| v.strip_suffix(']'))
            .ok_or(format!("{place}: not a list on one line"))?;
        return list
            .split(',')
            .map(|item| {
                let item = item.trim();
                item.strip_prefix('"')
                    .and_then(|v| v.strip_suffix('"'))
                    .filter(|v| !v.is_empty() && !v.contains('"'))
                    .map(str::to_string)
                    .ok_or(format!("{place}: {item:?} is not a quoted cell name"))
            })
            .collect();
    }
    Err(format!("{}: no cells key in [library]", path.display()))
}

/// Cells that signoff/pending still holds open under `block`:drc:CELL.
fn pending_drc(path: &Path, block: &str) -> Result<Vec<String>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    let prefix = format!("{block}:drc:");
    Ok(text
        .lines()
        .filter(|line| !line.starts_with('#'))
        .filter_map(|line| line.split_whitespace().next())
        .filter_map(|key| key.strip_prefix(&prefix))
        .map(str::to_string)
        .collect())
}

#[test]
fn signoff_lists_the_signed_cells_and_the_pending_ones() {
    let configuration = root().join("signoff/dac8.toml");
    let listed = library_cells(&configuration).unwrap_or_else(|e| panic!("{e}"));
    let pending = pending_drc(&root().join("signoff/pending"), "dac8").unwrap();
    let (layout, _) = blocks::databases(&dac8()).unwrap();
    let signed: Vec<&str> = registry::signed_cells();
    let drawn: Vec<&str> = signed.iter().copied().filter(|name| layout.cell(name).is_some()).collect();
    println!("signoff/dac8.toml lists {} cells: {}", listed.len(), listed.join(" "));
    println!("registry signs {}: {}", signed.len(), signed.join(" "));
    println!("pending under dac8:drc: {}", pending.join(" "));

    // no name twice, no drawn cell pending, and every undrawn signed cell pending
    let listed_set: BTreeSet<&str> = listed.iter().map(String::as_str).collect();
    assert_eq!(listed_set.len(), listed.len(), "a cell is listed twice");
    let overlap: Vec<&&str> = drawn.iter().filter(|s| pending.iter().any(|p| p == *s)).collect();
    assert!(overlap.is_empty(), "drawn cells still pending: {overlap:?}");
    let undrawn: Vec<&&str> = signed.iter().filter(|s| !drawn.contains(s) && !pending.iter().any(|p| p == *s)).collect();
    assert!(undrawn.is_empty(), "signed cells without layout and not pending: {undrawn:?}");

    // the list is exactly the registry's signed cells and the pending ones
    let mut wanted: BTreeSet<&str> = signed.iter().copied().collect();
    wanted.extend(pending.iter().map(String::as_str));
    let missing: Vec<&&str> = wanted.difference(&listed_set).collect();
    let extra: Vec<&&str> = listed_set.difference(&wanted).collect();
    assert!(
        missing.is_empty() && extra.is_empty(),
        "signoff/dac8.toml [library] cells: missing {missing:?}, not in the registry nor pending {extra:?}"
    );
}

#[test]
fn library_reader_refuses_what_it_cannot_read() {
    let dir = std::env::temp_dir().join(format!("tremmet-registry-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let cases = [
        ("no_library.toml", "[spice]\ncells = [\"a\"]\n", "no cells key in [library]"),
        ("split.toml", "[library]\ncells = [\"a\",\n  \"b\"]\n", "no_such:2: cells: not a list on one line"),
        ("bare.toml", "[library]\ncells = [\"a\", b]\n", "is not a quoted cell name"),
        ("empty_name.toml", "[library]\ncells = [\"a\", \"\"]\n", "is not a quoted cell name"),
    ];
    for (name, text, says) in cases {
        let path = dir.join(name);
        std::fs::write(&path, text).unwrap();
        let error = library_cells(&path).expect_err(name);
        println!("{name}: {error}");
        let says = says.replace("no_such", name);
        assert!(error.contains(&says), "{error} lacks {says:?}");
    }
    let missing = library_cells(&dir.join("missing.toml")).expect_err("missing file");
    assert!(missing.contains("missing.toml"), "{missing}");
    let good = dir.join("good.toml");
    std::fs::write(&good, "[library]\ncells = [\"a\", \"b\"]  # two\n[[cell]]\nname = \"a\"\n").unwrap();
    assert_eq!(library_cells(&good).unwrap(), ["a", "b"]);
}

#[test]
fn every_registered_cell_is_made_once_with_its_schematic() {
    let spec = dac8();
    let (layout, circuit) = blocks::databases(&spec).unwrap();
    let entries = registry::cells();
    let names: BTreeSet<&str> = entries.iter().map(|e| e.name).collect();
    assert_eq!(names.len(), entries.len(), "a name is registered twice");
    let pending = pending_drc(&root().join("signoff/pending"), "dac8").unwrap();
    for entry in &entries {
        let waits = pending.iter().any(|p| p == entry.name);
        assert!(layout.cell(entry.name).is_some() || waits, "{} has no layout", entry.name);
        if entry.signed {
            assert!(circuit.get(entry.name).is_some(), "{} has no schematic", entry.name);
        }
        println!("registry: {} {}", entry.name, if entry.signed { "signed" } else { "layout only" });
    }

    // every cell that a signed cell places is in the database
    for name in registry::signed_cells() {
        for below in layout.hierarchy(name) {
            assert!(layout.cell(&below).is_some(), "{name} places {below}, which no entry makes");
        }
    }
}

#[test]
fn build_lists_the_signed_cells_for_make() {
    let files = blocks::views(&dac8(), "tremmet build test").unwrap();
    let (_, bytes) = files.iter().find(|(path, _)| path == Path::new("signed.txt")).expect("signed.txt is written");
    let text = String::from_utf8(bytes.clone()).unwrap();
    println!("{text}");
    let mut lines = text.lines();
    assert_eq!(lines.next(), Some("# signed cells: generated by tremmet build test"));
    let (layout, _) = blocks::databases(&dac8()).unwrap();
    let drawn: Vec<&str> = registry::signed_cells().into_iter().filter(|name| layout.cell(name).is_some()).collect();
    assert_eq!(lines.collect::<Vec<_>>(), drawn);

    // the Makefile keeps no list of its own
    let makefile = std::fs::read_to_string(root().join("Makefile")).unwrap();
    let signed = registry::signed_cells();
    for line in makefile.lines() {
        let named: Vec<&&str> = signed.iter().filter(|name| line.split_whitespace().any(|word| word == **name)).collect();
        assert!(named.len() < 2, "the Makefile lists cells: {line}");
    }
}
