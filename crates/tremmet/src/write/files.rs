//! Staged file output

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
