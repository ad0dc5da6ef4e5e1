pub mod mirror;
pub mod ring;
