pub mod characterise;
pub mod deck;
pub mod kit;
pub mod lef;
pub mod liberty;
pub mod logic;
pub mod netlist;
pub mod ngspice;
