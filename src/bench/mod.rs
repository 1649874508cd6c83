// The transistor-level clock-net testbench, its reduced-model twin and the worst-case search

pub mod accuracy;
pub mod bias;
pub mod ccs;
pub mod cli;
pub mod deck;
pub mod driver_page;
pub mod drivers;
pub mod gate;
pub mod measure;
pub mod model;
pub mod pattern;
pub mod report;
pub mod run;
pub mod search;
pub mod table2d;
