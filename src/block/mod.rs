pub mod csa;
