//! The sizer walks a grid of stage sizings, R_F segment counts and C_F sides. At every
//! corner and photocurrent it solves the operating point from the gm/ID tables, builds
//! the small-signal chain with the drawn junctions, wiring and the kit's passives at
//! their true values, and holds the figures to the specification's rows. The accepted
//! point of least supply current is confirmed in ngspice before it is written.

mod bias;
mod confirm;
pub mod distortion;
mod grid;
mod judge;
mod predict;
mod report;

pub use bias::{bias, Bias, Tables};
pub use confirm::{conditions, confirm, params, unconfirmed, Condition, Transient};
pub use distortion::{estimate, estimate_rows, estimated_misses, estimated_worst, Distortion, ERROR as THD_ERROR};
pub use grid::{from_design, grid, Amplifier, Grid, Fingers, Proposal};
pub use judge::{held, judge, least_largest_miss, rejections, search, worst, Miss, Ranked};
pub use predict::{photocurrents, predict, response, value, Prediction};
pub use report::{design_text, json, report};
