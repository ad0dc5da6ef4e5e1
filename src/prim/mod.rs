pub mod mirror;
pub mod rarray;
