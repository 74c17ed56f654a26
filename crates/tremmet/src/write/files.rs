//! Staged file output

use std::collections::BTreeSet;
use std::fs;
use std::path::{Path, PathBuf};

/// Writes every file under `root`, each first to a temporary name and then renamed.
///
/// All content is made before this is called, so an error in the compiler leaves no file
/// behind, and a reader never sees a file half-written.
pub fn commit(root: &Path, files: &[(PathBuf, Vec<u8>)]) -> Result<(), String> {
    let mut staged = Vec::new();
    for (relative, bytes) in files {
        let path = root.join(relative);
        let folder = path.parent().unwrap_or(root);
        fs::create_dir_all(folder)
            .map_err(|e| format!("cannot make folder {}: {e}", folder.display()))?;
        let temporary = path.with_extension(format!(
            "{}.partial",
            path.extension().and_then(|e| e.to_str()).unwrap_or("")
        ));
        if let Err(e) = fs::write(&temporary, bytes) {
            for (t, _) in &staged {
                let _ = fs::remove_file(t);
            }
            let _ = fs::remove_file(&temporary);
            return Err(format!("cannot write {}: {e}", temporary.display()));
        }
        staged.push((temporary, path));
    }
    for (temporary, path) in &staged {
        fs::rename(temporary, path)
            .map_err(|e| format!("cannot rename {} to {}: {e}", temporary.display(), path.display()))?;
    }
    Ok(())
}

/// Removes the files of earlier builds that `files` does not hold from the folders a build owns,
/// and returns how many went.
///
/// A build owns the one-cell GDS files in gds/cells and every file in a cell folder of cells, so
/// a renamed or dropped cell leaves nothing for the merge and size checks to glob. Nothing else
/// under `root` is touched, because the build folder also holds the venv, the merged GDS and the
/// sign-off runs. A cell folder that ends empty goes too.
pub fn remove_stale(root: &Path, files: &[(PathBuf, Vec<u8>)]) -> Result<usize, String> {
    let written: BTreeSet<PathBuf> = files.iter().map(|(relative, _)| root.join(relative)).collect();
    let mut stale = Vec::new();
    let mut folders = Vec::new();

    // Find one-cell GDS files
    for (path, kind) in entries(&root.join("gds/cells"))? {
        if !kind.is_dir() && path.extension().is_some_and(|extension| extension == "gds") {
            stale.push(path);
        }
    }

    // Find files in cell folders
    for (path, kind) in entries(&root.join("cells"))? {
        if kind.is_dir() {
            below(&path, &mut stale, &mut folders)?;
        }
    }
    stale.retain(|path| !written.contains(path));

    // Remove files, then empty folders from the deepest up
    for path in &stale {
        fs::remove_file(path).map_err(|e| format!("cannot remove {}: {e}", path.display()))?;
    }
    for folder in folders.iter().rev() {
        if entries(folder)?.is_empty() {
            fs::remove_dir(folder).map_err(|e| format!("cannot remove {}: {e}", folder.display()))?;
        }
    }
    Ok(stale.len())
}

/// Entries of a folder with their own kind, a symbolic link not followed; none if it is missing
fn entries(folder: &Path) -> Result<Vec<(PathBuf, fs::FileType)>, String> {
    let list = match fs::read_dir(folder) {
        Ok(list) => list,
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => return Ok(Vec::new()),
        Err(e) => return Err(format!("cannot list {}: {e}", folder.display())),
    };
    let mut found = Vec::new();
    for entry in list {
        let entry = entry.map_err(|e| format!("cannot list {}: {e}", folder.display()))?;
        let kind = entry.file_type().map_err(|e| format!("cannot read {}: {e}", entry.path().display()))?;
        found.push((entry.path(), kind));
    }
    found.sort_by(|a, b| a.0.cmp(&b.0));
    Ok(found)
}

/// Collects every file below `folder`, and the folders, each before those inside it
fn below(folder: &Path, files: &mut Vec<PathBuf>, folders: &mut Vec<PathBuf>) -> Result<(), String> {
    folders.push(folder.to_path_buf());
    for (path, kind) in entries(folder)? {
        if kind.is_dir() {
            below(&path, files, folders)?;
        } else {
            files.push(path);
        }
    }
    Ok(())
}
