pub mod gds;
pub mod lef;
pub mod spice;

use std::fs;
use std::path::{Path, PathBuf};

use crate::error::{Error, Result};

/// Write every file under a temporary name in its own folder, then move them all into place.
/// When any step fails, the files of this call are removed and the files they were to replace
/// are put back, so a failed call leaves the folder as it found it.
pub fn write_all(files: &[(PathBuf, Vec<u8>)]) -> Result<()> {
    let io = |path: &Path, source| Error::Io { path: path.to_path_buf(), source };
    let side = |path: &Path, tag: &str| {
        let name = path.file_name().map(|n| n.to_string_lossy().to_string()).unwrap_or_default();
        path.with_file_name(format!(".{name}.{}.{tag}", std::process::id()))
    };
    let mut staged: Vec<(PathBuf, PathBuf)> = Vec::new();
    let mut placed: Vec<(PathBuf, Option<PathBuf>)> = Vec::new();
    let result = (|| {
        for (path, bytes) in files {
            if path.file_name().is_none() {
                return Err(io(path, std::io::Error::other("no file name")));
            }
            if let Some(parent) = path.parent().filter(|p| !p.as_os_str().is_empty()) {
                fs::create_dir_all(parent).map_err(|e| io(parent, e))?;
            }
            let temporary = side(path, "partial");
            fs::write(&temporary, bytes).map_err(|e| io(&temporary, e))?;
            staged.push((temporary, path.clone()));
        }
        for (temporary, path) in &staged {
            let backup = match fs::symlink_metadata(path) {
                Ok(meta) if meta.is_dir() => return Err(io(path, std::io::Error::other("a folder is in the way"))),
                Ok(_) => {
                    let backup = side(path, "previous");
                    fs::rename(path, &backup).map_err(|e| io(path, e))?;
                    Some(backup)
                }
                Err(_) => None,
            };
            placed.push((path.clone(), backup));
            fs::rename(temporary, path).map_err(|e| io(path, e))?;
        }
        Ok(())
    })();
    match &result {
        Ok(()) => {
            for (_, backup) in &placed {
                if let Some(backup) = backup {
                    let _ = fs::remove_file(backup);
                }
            }
        }
        Err(_) => {
            for (path, backup) in placed.iter().rev() {
                let _ = fs::remove_file(path);
                if let Some(backup) = backup {
                    let _ = fs::rename(backup, path);
                }
            }
            for (temporary, _) in &staged {
                let _ = fs::remove_file(temporary);
            }
        }
    }
    result
}
