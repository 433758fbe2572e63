//! The kit's xhigh_po resistor segment and MIM capacitor at a corner, from the formulas of the combined library.

use std::fmt;

use crate::corners::{Corner, Spread};

// continuous/models_resistors.spice, subckt sky130_fd_pr__res_xhigh_po
pub const LENGTH_BIAS: f64 = 0.0592;
pub const WIDTH_BIAS: f64 = 0.056;
pub const CROWDING_SLOPE: f64 = 0.0672;
pub const CROWDING_WIDTH: f64 = 0.69;
pub const HEAD_RESISTANCE_WIDTH: f64 = 188.2;
pub const HEAD_WIDTH: f64 = 1.41;
pub const PARASITIC_EXTRA_LENGTH: f64 = 2.08;

// continuous/models_resistors.spice, model resbody
pub const BODY_TC1: f64 = -1.47e-3;
pub const BODY_TC1_PER_SHEET_OHM: f64 = -5e-7;
pub const BODY_TC2: f64 = 2.7e-6;
pub const BODY_TNOM: f64 = 25.0;

// continuous/models_resistors.spice, model reshead
pub const HEAD_TC1: f64 = -4.3e-4;
pub const HEAD_TC2: f64 = -1.3e-5;
pub const HEAD_TNOM: f64 = 25.0;

// continuous/parameters_res_{nom,high,low}.spice
pub const SHEET_RESISTANCE: f64 = 2000.0;
pub const SHEET_RESISTANCE_SPREAD: f64 = 300.0;
pub const HEAD_SCALE_SPREAD: f64 = 0.125;

// continuous/parameters_fet_{ss,ff}.spice, sw_polycd
pub const POLY_CD_SPREAD: f64 = 5.5e-9;

// rescap/sky130_fd_pr__model__res.model.spice, subckt sky130_fd_pr__res_xhigh_po_0p35
pub const XHIGH_PO_0P35_WIDTH: f64 = 0.35;

// continuous/models_capacitors.spice, subckt sky130_fd_pr__model__parasitic__cap_p2ps
pub const POLY_SUBSTRATE_CAP: f64 = 1.06e-4;

// continuous/parameters_cap_{nom,high,low}.spice
pub const FOX_POLY_CAP_SPREAD: f64 = 0.19;
pub const MIM_AREA_CAP: f64 = 2e-15;
pub const MIM_AREA_CAP_HIGH: f64 = 2.3e-16;
pub const MIM_AREA_CAP_LOW: f64 = -2.2e-16;
pub const MIM_DW: f64 = 1.5e-7;
pub const MIM_DW_SPREAD: f64 = 9.5e-8;

/// One `sky130_fd_pr__res_xhigh_po_0p35` segment at a corner, in Ohm and F.
///
/// ngspice holds the body at its tnom value, because the kit writes it as a
/// voltage-dependent resistance, and `k` is the factor it leaves out.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Segment {
    pub body: f64,
    pub heads: f64,
    pub k: f64,
    pub simulated: f64,
    pub actual: f64,
    pub capacitance: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PassiveError {
    pub message: String,
}

impl PassiveError {
    fn new(message: impl Into<String>) -> Self {
        PassiveError { message: message.into() }
    }
}

impl fmt::Display for PassiveError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.message)
    }
}

impl std::error::Error for PassiveError {}

fn signed(spread: Spread, high: f64, low: f64) -> f64 {
    match spread {
        Spread::Typical => 0.0,
        Spread::High => high,
        Spread::Low => low,
    }
}

pub fn sheet_resistance(corner: &Corner) -> f64 {
    SHEET_RESISTANCE + signed(corner.res, SHEET_RESISTANCE_SPREAD, -SHEET_RESISTANCE_SPREAD)
}

fn head_scale(corner: &Corner) -> f64 {
    1.0 + signed(corner.res, HEAD_SCALE_SPREAD, -HEAD_SCALE_SPREAD)
}

fn fox_poly_cap(corner: &Corner) -> f64 {
    1.0 + signed(corner.cap, FOX_POLY_CAP_SPREAD, -FOX_POLY_CAP_SPREAD)
}

fn poly_cd(corner: &Corner) -> Result<f64, PassiveError> {
    match corner.process.as_str() {
        "tt" | "sf" | "fs" => Ok(0.0),
        "ss" => Ok(POLY_CD_SPREAD),
        "ff" => Ok(-POLY_CD_SPREAD),
        other => Err(PassiveError::new(format!(
            "corner '{}': the kit has no sw_polycd for process '{other}'",
            corner.name
        ))),
    }
}

/// The body's temperature factor k(T) that ngspice leaves out, relative to its tnom.
pub fn body_factor(corner: &Corner) -> f64 {
    let tc1 = BODY_TC1 + BODY_TC1_PER_SHEET_OHM * sheet_resistance(corner);
    let rise = corner.temp - BODY_TNOM;
    1.0 + tc1 * rise + BODY_TC2 * rise * rise
}

/// One segment of length `l_um`, its body and heads as the kit's subckt computes them.
pub fn xhigh_po(corner: &Corner, l_um: f64) -> Result<Segment, PassiveError> {
    if !l_um.is_finite() || l_um <= LENGTH_BIAS {
        return Err(PassiveError::new(format!(
            "xhigh_po length {l_um} um leaves no body: the model's leff = l - {LENGTH_BIAS} um must be positive"
        )));
    }
    let width = XHIGH_PO_0P35_WIDTH;

    // effective size
    // The kit adds sw_polycd (5.5e-9 at ss and ff) to widths given in um, so the
    // shift is 11 fm and changes nothing. We follow the expression as written.
    let leff = l_um - LENGTH_BIAS;
    let weff = width - WIDTH_BIAS + 2.0 * poly_cd(corner)?;
    let conducting = weff - CROWDING_SLOPE * (CROWDING_WIDTH - width).max(0.0);

    // body and heads
    // The voltage terms of the body (bp2 and the substrate tanh) are 1 at zero bias
    // and are left out. At 0.6 V between r1 and the substrate the tanh term is 0.99968,
    // a 0.03 % change.
    let body = sheet_resistance(corner) * leff / conducting;
    let head = HEAD_RESISTANCE_WIDTH / (conducting + HEAD_WIDTH) * head_scale(corner);
    let rise = corner.temp - HEAD_TNOM;
    let heads = 2.0 * head * (1.0 + HEAD_TC1 * rise + HEAD_TC2 * rise * rise);
    let k = body_factor(corner);

    // poly to substrate
    // The kit splits it into two halves of m = 0.5, one at each end.
    let capacitance = weff * (l_um + PARASITIC_EXTRA_LENGTH) * POLY_SUBSTRATE_CAP * 1e-12 * fox_poly_cap(corner);

    Ok(Segment { body, heads, k, simulated: body + heads, actual: k * body + heads, capacitance })
}

/// `sky130_fd_pr__cap_mim_m3_1` of `w_um` by `l_um`, in F.
pub fn mim(corner: &Corner, w_um: f64, l_um: f64) -> Result<f64, PassiveError> {
    if !(w_um.is_finite() && l_um.is_finite() && w_um > 0.0 && l_um > 0.0) {
        return Err(PassiveError::new(format!("MIM of {w_um} by {l_um} um is not a capacitor")));
    }
    let area_cap = MIM_AREA_CAP + signed(corner.cap, MIM_AREA_CAP_HIGH, MIM_AREA_CAP_LOW);
    let dw_um = (MIM_DW + signed(corner.cap, MIM_DW_SPREAD, -MIM_DW_SPREAD)) * 1e6;
    Ok(area_cap * (w_um + dw_um) * (l_um + dw_um))
}
