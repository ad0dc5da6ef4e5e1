pub mod carray;
pub mod mirror;
