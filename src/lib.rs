pub mod charlib;
pub mod kit;
pub mod liberty;
pub mod netgen;
pub mod network;
pub mod reduce;
pub mod spice;
pub mod tech;
