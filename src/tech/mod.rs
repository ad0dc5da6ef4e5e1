mod devices;
mod layers;
mod rules;

pub use devices::{CapKind, MosKind, ResKind};
pub use layers::{GdsLayer, Layer};
pub use rules::Rules;
