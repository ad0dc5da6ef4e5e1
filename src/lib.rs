pub mod block;
pub mod cell;
pub mod device;
pub mod error;
pub mod geom;
pub mod measure;
pub mod prim;
pub mod read;
pub mod route;
pub mod sizing;
pub mod tables;
pub mod tech;
#[cfg(test)]
mod test_support;
pub mod tile;
pub mod value;
pub mod write;

pub use error::{Error, Result};
