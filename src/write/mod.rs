pub mod gds;
pub mod lef;
pub mod spice;

use std::fs;
use std::path::{Path, PathBuf};

use crate::error::{Error, Result};

/// Write every file under a temporary name in its own folder, then rename them all. When a
/// write fails, the temporary files are removed and nothing is renamed.
pub fn write_all(files: &[(PathBuf, Vec<u8>)]) -> Result<()> {
    let mut written: Vec<(PathBuf, PathBuf)> = Vec::new();
    let io = |path: &Path, source| Error::Io { path: path.to_path_buf(), source };
    let result = (|| {
        for (path, bytes) in files {
            if let Some(parent) = path.parent().filter(|p| !p.as_os_str().is_empty()) {
                fs::create_dir_all(parent).map_err(|e| io(parent, e))?;
            }
            let name = path.file_name().ok_or_else(|| io(path, std::io::Error::other("no file name")))?;
            let temporary = path.with_file_name(format!(".{}.{}.partial", name.to_string_lossy(), std::process::id()));
            fs::write(&temporary, bytes).map_err(|e| io(&temporary, e))?;
            written.push((temporary, path.clone()));
        }
        for (temporary, path) in &written {
            fs::rename(temporary, path).map_err(|e| io(path, e))?;
        }
        Ok(())
    })();
    if result.is_err() {
        for (temporary, _) in &written {
            let _ = fs::remove_file(temporary);
        }
    }
    result
}
