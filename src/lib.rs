pub mod design;
pub mod error;
pub mod gds;
pub mod geom;
pub mod layout;
pub mod netlist;
pub mod tech;
