pub mod carray;
pub mod mirror;
pub mod rarray;
pub mod ring;
