pub mod mim;
pub mod mos;
pub mod res;
pub mod tap;

pub use mos::{MosRow, RowLayout, RowNames, Strip};
