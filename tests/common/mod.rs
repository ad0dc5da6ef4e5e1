use std::fs;
use std::path::PathBuf;
use std::sync::atomic::{AtomicUsize, Ordering};

/// The mir114 call's settings.
pub const MIR114: [(&str, &str); 6] = [
    ("--dev", "nfet_g5v0d10v5"),
    ("--ratio", "1:1:4"),
    ("--w", "4"),
    ("--l", "1"),
    ("--pattern", "ABBA"),
    ("--dummies", "1"),
];

static SCRATCH_COUNT: AtomicUsize = AtomicUsize::new(0);

/// A folder of its own under the system's temporary folder, removed when dropped.
pub struct Scratch(pub PathBuf);

impl Scratch {
    pub fn new(tag: &str) -> Scratch {
        let count = SCRATCH_COUNT.fetch_add(1, Ordering::SeqCst);
        let path = std::env::temp_dir().join(format!("wacstriptile-{tag}-{}-{count}", std::process::id()));
        if path.exists() {
            fs::remove_dir_all(&path).unwrap();
        }
        fs::create_dir_all(&path).unwrap();
        Scratch(path)
    }

    pub fn join(&self, part: &str) -> PathBuf {
        self.0.join(part)
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        let _ = fs::remove_dir_all(&self.0);
    }
}
