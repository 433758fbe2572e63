pub mod cells;
pub mod design;
pub mod error;
pub mod gds;
pub mod geom;
pub mod netlist;
pub mod tech;
