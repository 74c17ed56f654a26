//! GDS merge of one-cell files

use gds21::{GdsElement, GdsLibrary};
use std::path::PathBuf;

/// Merges one-cell GDS files into one library holding `top` and every cell it places.
pub fn merge(top: &str, inputs: &[PathBuf]) -> Result<Vec<u8>, String> {
    let mut merged: Option<GdsLibrary> = None;
    for path in inputs {
        let lib = GdsLibrary::open(path)
            .map_err(|e| format!("{}: not a readable GDS: {e:?}", path.display()))?;
        match merged.as_mut() {
            None => merged = Some(lib),
            Some(all) => {
                if all.units != lib.units {
                    return Err(format!("{}: units differ from the first file", path.display()));
                }
                for s in lib.structs {
                    if all.structs.iter().any(|t| t.name == s.name) {
                        return Err(format!("{}: cell {} is in two files", path.display(), s.name));
                    }
                    all.structs.push(s);
                }
            }
        }
    }
    let mut all = merged.ok_or("no GDS file to merge")?;

    // keep the top cell and what it places
    let mut keep = vec![top.to_string()];
    let mut at = 0;
    while at < keep.len() {
        let name = keep[at].clone();
        let s = all
            .structs
            .iter()
            .find(|s| s.name == name)
            .ok_or(format!("cell {name} is in none of the files"))?;
        for e in &s.elems {
            let child = match e {
                GdsElement::GdsStructRef(r) => Some(r.name.clone()),
                GdsElement::GdsArrayRef(r) => Some(r.name.clone()),
                _ => None,
            };
            if let Some(child) = child {
                if !keep.contains(&child) {
                    keep.push(child);
                }
            }
        }
        at += 1;
    }
    all.structs.retain(|s| keep.contains(&s.name));
    all.name = top.to_string();
    let mut out = Vec::new();
    all.write(&mut out).map_err(|e| format!("GDS write failed: {e:?}"))?;
    Ok(out)
}
