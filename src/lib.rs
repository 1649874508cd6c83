pub mod charlib;
pub mod kit;
pub mod liberty;
pub mod spice;
