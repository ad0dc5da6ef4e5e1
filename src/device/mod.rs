pub mod mim;
pub mod mos;
pub mod tap;

pub use mos::{MosRow, RowLayout, RowNames, Strip};
