//! Written views read back

use gds21::{GdsElement, GdsLibrary};
use lef21::{LefGeometry, LefLibrary, LefShape};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use tremmet::blocks::{self, registry};
use tremmet::geom::{Point, Rect};
use tremmet::layout::LayoutDb;
use tremmet::write::{gds, lef, spice};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn dac8() -> tremmet::spec::Spec {
    blocks::read_spec(&root().join("specs/dac8.spec")).expect("dac8.spec reads")
}

/// A fresh scratch folder for one test.
fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("tremmet-test-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn bbox(xy: &[gds21::GdsPoint]) -> Rect {
    let xs = xy.iter().map(|p| p.x as i64);
    let ys = xy.iter().map(|p| p.y as i64);
    Rect::new(
        xs.clone().min().unwrap(),
        ys.clone().min().unwrap(),
        xs.max().unwrap(),
        ys.max().unwrap(),
    )
}

/// Origins of every copy of an AREF, by the GDSII rule: its second point lies `cols` column
/// steps from the first, its third `rows` row steps.
fn aref_origins(r: &gds21::GdsArrayRef) -> Vec<Point> {
    let (cols, rows) = (r.cols as i64, r.rows as i64);
    let at = |p: &gds21::GdsPoint| (p.x as i64, p.y as i64);
    let (origin, across, up) = (at(&r.xy[0]), at(&r.xy[1]), at(&r.xy[2]));
    let column_step = ((across.0 - origin.0) / cols, (across.1 - origin.1) / cols);
    let row_step = ((up.0 - origin.0) / rows, (up.1 - origin.1) / rows);
    let mut out = Vec::new();
    for row in 0..rows {
        for column in 0..cols {
            out.push(Point::new(
                origin.0 + column * column_step.0 + row * row_step.0,
                origin.1 + column * column_step.1 + row * row_step.1,
            ));
        }
    }
    out
}

/// Rectangles of a cell by (layer, datatype), as the database says they must be written.
fn expected_boxes(db: &LayoutDb, name: &str) -> BTreeMap<(i16, i16), Vec<Rect>> {
    let cell = db.cell(name).unwrap();
    let mut out: BTreeMap<(i16, i16), Vec<Rect>> = BTreeMap::new();
    for s in &cell.shapes {
        out.entry(s.layer.info().drawing).or_default().push(s.rect);
    }
    for p in &cell.pins {
        out.entry(p.layer.info().pin.unwrap()).or_default().push(p.rect);
    }
    for v in out.values_mut() {
        v.sort();
    }
    out
}

#[test]
fn gds_reads_back_equal_to_the_database() {
    let (layout, _) = blocks::databases(&dac8()).unwrap();
    for cell in &layout.cells {
        println!("gds read-back: {}", cell.name);
        let bytes = gds::bytes(&gds::library(&layout, &cell.name, false)).unwrap();
        let lib = GdsLibrary::from_bytes(&bytes).expect("gds21 reads what it wrote");
        assert_eq!(lib.units.db_unit(), 1e-9);
        assert_eq!(lib.structs.len(), 1);
        let structure = &lib.structs[0];
        assert_eq!(structure.name, cell.name);

        // boundaries, every one a closed rectangle
        let mut found: BTreeMap<(i16, i16), Vec<Rect>> = BTreeMap::new();
        let mut labels = Vec::new();
        let mut net_labels = Vec::new();
        let mut placed = Vec::new();
        for e in &structure.elems {
            match e {
                GdsElement::GdsBoundary(b) => {
                    assert_eq!(b.xy.len(), 5);
                    assert_eq!(b.xy[0], b.xy[4]);
                    found.entry((b.layer, b.datatype)).or_default().push(bbox(&b.xy));
                }
                GdsElement::GdsTextElem(t) if (t.layer, t.texttype) == tremmet::tech::NET_LABEL => {
                    net_labels.push((t.string.clone(), t.xy.x as i64, t.xy.y as i64))
                }
                GdsElement::GdsTextElem(t) => labels.push((t.string.clone(), t.layer, t.texttype)),
                GdsElement::GdsStructRef(r) => placed.push((r.name.clone(), false, vec![Point::new(r.xy.x as i64, r.xy.y as i64)])),
                GdsElement::GdsArrayRef(r) => placed.push((r.name.clone(), true, aref_origins(r))),
                other => panic!("unexpected element {other:?}"),
            }
        }
        for v in found.values_mut() {
            v.sort();
        }
        assert_eq!(found, expected_boxes(&layout, &cell.name), "{}", cell.name);

        // instances, arrays as AREFs, and net labels
        let instances: Vec<_> = cell
            .instances
            .iter()
            .map(|i| (i.cell.clone(), i.is_array(), i.origins().collect::<Vec<_>>()))
            .collect();
        assert_eq!(placed, instances, "{}", cell.name);
        let names: Vec<_> = cell.labels.iter().map(|l| (l.text.clone(), l.at.x, l.at.y)).collect();
        assert_eq!(net_labels, names, "{}", cell.name);

        // labels on pin and text purposes
        for p in &cell.pins {
            let info = p.layer.info();
            for purpose in [info.pin.unwrap(), info.text.unwrap()] {
                assert!(
                    labels.contains(&(p.name.clone(), purpose.0, purpose.1)),
                    "{} lacks label {} on {purpose:?}",
                    cell.name,
                    p.name
                );
            }
        }
    }
}

/// Four fifths of the 51,200-byte view limit.
const GDS_BUDGET: usize = 40_960;

#[test]
fn every_one_cell_gds_is_under_its_budget() {
    let files = blocks::views(&dac8(), "test").unwrap();
    let gds_files: Vec<_> = files.iter().filter(|(path, _)| path.starts_with("gds/cells")).collect();
    assert!(!gds_files.is_empty());
    for (path, bytes) in gds_files {
        println!("one-cell gds: {} {} bytes", path.display(), bytes.len());
        assert!(bytes.len() < GDS_BUDGET, "{}: {} bytes, budget is under {GDS_BUDGET}", path.display(), bytes.len());
    }
}

fn lef_rects(geometries: &[lef21::LefLayerGeometries]) -> BTreeMap<String, Vec<Rect>> {
    let nm = |d: &lef21::LefDecimal| -> i64 {
        let scaled = *d * lef21::LefDecimal::from(1000);
        scaled.trunc().to_string().parse().unwrap()
    };
    let mut out: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    for g in geometries {
        for shape in &g.geometries {
            match shape {
                LefGeometry::Shape(LefShape::Rect(a, b)) => out
                    .entry(g.layer_name.clone())
                    .or_default()
                    .push(Rect::new(nm(&a.x), nm(&a.y), nm(&b.x), nm(&b.y))),
                other => panic!("unexpected LEF geometry {other:?}"),
            }
        }
    }
    out
}

#[test]
fn lef_reads_back_equal_to_the_database() {
    let (layout, _) = blocks::databases(&dac8()).unwrap();
    let dir = scratch("lef");
    for name in registry::signed_cells() {
        println!("lef read-back: {name}");
        let text = lef::text(lef::abstract_of(&layout, name).unwrap(), "# test\n").unwrap();
        let path = dir.join(format!("{name}.lef"));
        std::fs::write(&path, &text).unwrap();
        let lib = LefLibrary::open(&path).expect("lef21 reads what it wrote");
        let lef = &lib.macros[0];
        assert_eq!(lef.name, *name);

        // size
        let extent = layout.extent(name).unwrap();
        let (w, h) = lef.size.clone().unwrap();
        assert_eq!(w.to_string().parse::<f64>().unwrap(), extent.width() as f64 / 1000.0);
        assert_eq!(h.to_string().parse::<f64>().unwrap(), extent.height() as f64 / 1000.0);

        // pins
        let cell = layout.cell(name).unwrap();
        assert_eq!(lef.pins.len(), cell.pins.len());
        for p in &cell.pins {
            let pin = lef.pins.iter().find(|q| q.name == p.name).expect("pin in LEF");
            let rects = lef_rects(&pin.ports[0].layers);
            assert_eq!(rects.get(p.layer.name()), Some(&vec![p.rect]), "{name}/{}", p.name);
        }

        // every piece of metal under a pin or an obstruction
        let obs = lef_rects(&lef.obs);
        for s in layout.flat_shapes(name).iter().filter(|s| s.layer.info().metal) {
            let covered = cell.pins.iter().any(|p| p.layer == s.layer && p.rect.contains(&s.rect))
                || obs
                    .get(s.layer.name())
                    .is_some_and(|v| v.iter().any(|o| o.contains(&s.rect)));
            assert!(covered, "{name}: {} {} is under no pin or obstruction", s.layer.name(), s.rect);
        }
        for (layer, rects) in &obs {
            assert_eq!(rects.len(), 1, "{name}: one obstruction on {layer}");
        }
    }
}

/// Elements of a written netlist: (subcircuit, name, nodes, model, parameters).
fn read_spice(text: &str) -> Vec<(String, String, Vec<String>, String, BTreeMap<String, String>)> {
    let mut out = Vec::new();
    let mut current: Option<String> = None;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first().map(|w| w.to_ascii_lowercase()) {
            None => {}
            Some(w) if w.starts_with('*') => {}
            Some(w) if w == ".subckt" => current = Some(words[1].to_string()),
            Some(w) if w == ".ends" => current = None,
            Some(w) if w.starts_with('x') => {
                let params: BTreeMap<String, String> = words
                    .iter()
                    .filter_map(|p| p.split_once('='))
                    .map(|(k, v)| (k.to_string(), v.to_string()))
                    .collect();
                let plain: Vec<&str> = words.iter().copied().filter(|p| !p.contains('=')).collect();
                let model = plain.last().unwrap().to_string();
                let nodes = plain[1..plain.len() - 1].iter().map(|s| s.to_string()).collect();
                out.push((current.clone().expect("element inside a subcircuit"), words[0].to_string(), nodes, model, params));
            }
            Some(other) => panic!("unparsed SPICE line: {other}"),
        }
    }
    out
}

#[test]
fn spice_reads_back_with_the_spec_unit() {
    let spec = dac8();
    let (_, circuit) = blocks::databases(&spec).unwrap();
    let caps = read_spice(&spice::netlist(&circuit, "cap_unit", "* test\n").unwrap());
    assert_eq!(caps.len(), 1);
    let (sub, _, nodes, model, params) = &caps[0];
    assert_eq!((sub.as_str(), model.as_str()), ("cap_unit", "cap_cmim"));
    assert_eq!(nodes, &vec!["TOP".to_string(), "BOT".to_string()]);
    assert_eq!(params["w"], "3u");
    assert_eq!(params["l"], "3u");

    let inv = read_spice(&spice::netlist(&circuit, "hv_inv", "* test\n").unwrap());
    let models: Vec<&str> = inv.iter().map(|e| e.3.as_str()).collect();
    assert_eq!(models, vec!["sg13_hv_nmos", "sg13_hv_pmos"]);
    assert_eq!(inv[0].2, vec!["Y", "A", "VSS", "VSS"]);
    assert_eq!(inv[1].2, vec!["Y", "A", "VDD", "VDD"]);
    assert_eq!(inv[0].4["w"], "600n");
    assert_eq!(inv[1].4["w"], "1.2u");
}

#[test]
fn circuit_unit_follows_the_spec_alone() {
    let mut spec = dac8();
    spec.unit.w = 4000;
    spec.unit.l = 2000;
    let (_, circuit) = blocks::databases(&spec).unwrap();
    let c = &circuit.get("cap_unit").unwrap().elements[0];
    assert_eq!(c.params, vec![("w".to_string(), 4e-6), ("l".to_string(), 2e-6)]);
}

#[test]
fn compensation_capacitor_follows_the_spec() {
    use tremmet::tech::Layer;
    let data: Vec<String> = (0..8).map(|k| format!("D[{k}]")).collect();
    for size in [Some((3200, 3000)), None] {
        let mut spec = dac8();
        spec.compensation = size;
        let (layout, circuit) = blocks::databases(&spec).unwrap();
        let text = spice::netlist(&circuit, "cdac_half", "* test\n").unwrap();

        // ports and the capacitor in the schematic
        let header = text.lines().find(|l| l.starts_with(".subckt cdac_half ")).unwrap();
        let comp_port = if size.is_some() { "COMP " } else { "" };
        assert_eq!(header, format!(".subckt cdac_half TOP {comp_port}{} RST VDD VSS", data.join(" ")));
        let comp: Vec<_> = read_spice(&text).into_iter().filter(|e| e.2.contains(&"COMP".to_string())).collect();
        println!("compensation {size:?}: {header}, {} elements on COMP", comp.len());

        // cell and pin in the layout
        let half = layout.cell("cdac_half").unwrap();
        let pin = half.pins.iter().find(|p| p.name == "COMP");
        let Some(_) = size else {
            assert!(comp.is_empty() && pin.is_none() && layout.cell("cdac_comp").is_none());
            continue;
        };
        assert_eq!(comp.len(), 1);
        let (_, name, nodes, model, params) = &comp[0];
        assert_eq!((name.as_str(), model.as_str()), ("XC_COMP", "cap_cmim"));
        assert_eq!(nodes, &vec!["TOP".to_string(), "COMP".to_string()]);
        assert_eq!((params["w"].as_str(), params["l"].as_str()), ("3.2u", "3u"));
        let pin = pin.expect("a COMP pin");
        assert_eq!(pin.layer, Layer::Metal4);
        assert_eq!(pin.rect.y1, layout.extent("cdac_half").unwrap().y1, "the COMP pin meets the top edge");

        // MIM centred on the unit's plate, bottom plate at least the unit's
        let cell = layout.cell("cdac_comp").unwrap();
        let unit = layout.cell("cap_unit").unwrap();
        let one = |c: &tremmet::layout::LayoutCell, layer| *c.shapes_on(layer).next().unwrap();
        let (mim, bottom) = (one(cell, Layer::Mim), one(cell, Layer::Metal5));
        assert_eq!((mim.width(), mim.height()), (3200, 3000));
        assert_eq!(mim.centre(), one(unit, Layer::Metal5).centre());
        assert!(bottom.contains(&one(unit, Layer::Metal5)));
        assert_eq!(bottom, mim.grow(600));
    }
}

#[test]
fn every_signed_cell_starts_at_the_origin() {
    let (layout, _) = blocks::databases(&dac8()).unwrap();
    for name in registry::signed_cells() {
        let extent = layout.extent(name).unwrap();
        assert_eq!((extent.x0, extent.y0), (0, 0), "{name}");
    }
}

fn tremmet(args: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_tremmet"))
        .args(args)
        .current_dir(root())
        .output()
        .expect("tremmet runs")
}

#[test]
fn build_writes_every_view_with_its_header() {
    let out = scratch("build");
    let result = tremmet(&["build", "specs/dac8.spec", "--out", out.to_str().unwrap()]);
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    for name in registry::signed_cells() {
        for ext in ["spice", "lef"] {
            let path = out.join(format!("cells/{name}/{name}.{ext}"));
            let text = std::fs::read_to_string(&path).unwrap();
            let first = text.lines().next().unwrap();
            assert!(first.contains("generated by tremmet build specs/dac8.spec"), "{first}");
        }
        assert!(out.join(format!("gds/cells/{name}.gds")).is_file());
    }
    let partial = walk(&out).into_iter().filter(|p| p.to_string_lossy().ends_with(".partial")).count();
    assert_eq!(partial, 0);
}

fn walk(dir: &Path) -> Vec<PathBuf> {
    let mut out = Vec::new();
    if let Ok(entries) = std::fs::read_dir(dir) {
        for e in entries.flatten() {
            let p = e.path();
            if p.is_dir() {
                out.extend(walk(&p));
            } else {
                out.push(p);
            }
        }
    }
    out
}

#[test]
fn bad_spec_writes_nothing() {
    for case in ["bits_11.spec", "layer_missing.spec", "empty.spec", "no_such.spec"] {
        println!("build refuses {case}");
        let out = scratch(&format!("refuse-{case}"));
        let spec = format!("tests/cases/specs/{case}");
        let result = tremmet(&["build", &spec, "--out", out.to_str().unwrap()]);
        assert!(!result.status.success());
        let message = String::from_utf8_lossy(&result.stderr);
        assert!(message.contains(case), "{message}");
        assert!(walk(&out).is_empty(), "{case} left files behind");
    }
}

#[test]
fn build_names_a_bad_option() {
    let result = tremmet(&["build", "specs/dac8.spec", "--output", "x"]);
    assert!(!result.status.success());
    assert!(String::from_utf8_lossy(&result.stderr).contains("--output"));
}

#[test]
fn merge_keeps_the_placed_cells_and_refuses_bad_input() {
    let dir = scratch("merge");
    let out = dir.join("full.gds");
    let (layout, _) = blocks::databases(&dac8()).unwrap();

    // a top that places one cell, in two one-cell files
    let mut db = layout.clone();
    let mut top = tremmet::layout::LayoutCell::new("pair");
    top.place("cap_unit", "C1", tremmet::geom::Point::new(0, 0));
    top.place("cap_unit", "C2", tremmet::geom::Point::new(5000, 0));
    db.add(top);
    for name in ["pair", "cap_unit", "hv_inv"] {
        let bytes = gds::bytes(&gds::library(&db, name, false)).unwrap();
        std::fs::write(dir.join(format!("{name}.gds")), bytes).unwrap();
    }
    let inputs: Vec<String> = ["pair", "cap_unit", "hv_inv"]
        .iter()
        .map(|n| dir.join(format!("{n}.gds")).to_string_lossy().to_string())
        .collect();
    let mut args = vec!["merge", "--top", "pair", "--out", out.to_str().unwrap()];
    args.extend(inputs.iter().map(String::as_str));
    let result = tremmet(&args);
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    let merged = GdsLibrary::open(&out).unwrap();
    let mut names: Vec<&str> = merged.structs.iter().map(|s| s.name.as_str()).collect();
    names.sort();
    assert_eq!(names, vec!["cap_unit", "pair"]);

    // a placed cell in no file
    let lone = dir.join("lone.gds");
    let result = tremmet(&["merge", "--top", "pair", "--out", lone.to_str().unwrap(), &inputs[0]]);
    assert!(!result.status.success());
    assert!(String::from_utf8_lossy(&result.stderr).contains("cap_unit is in none of the files"));
    assert!(!lone.exists());

    // a garbled file
    let garbled = dir.join("garbled.gds");
    std::fs::write(&garbled, b"not a gds file").unwrap();
    let result = tremmet(&["merge", "--top", "pair", "--out", lone.to_str().unwrap(), garbled.to_str().unwrap()]);
    assert!(!result.status.success());
    assert!(String::from_utf8_lossy(&result.stderr).contains("not a readable GDS"));
    assert!(!lone.exists());
}
