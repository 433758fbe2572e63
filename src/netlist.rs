use std::path::Path;

use crate::error::Error;

/// Writes through a temporary file and a rename.
pub fn save(text: &str, path: &Path) -> Result<(), Error> {
    let temporary = path.with_extension("spice.partial");
    std::fs::write(&temporary, text).map_err(|e| Error::Io(temporary.clone(), e))?;
    std::fs::rename(&temporary, path).map_err(|e| Error::Io(path.to_path_buf(), e))
}
