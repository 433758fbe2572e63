pub mod cf_mim;
pub mod common_source;
pub mod finger_array;
pub mod guard_ring;
pub mod photodiode;
pub mod rf_string;
pub mod stage;
pub mod tia;

use crate::design::Design;
use crate::error::InputError;
use crate::geom::{snap_down, snap_up, Cell};
use crate::tech::{Polarity, Tech};

/// Each cell that is drawn into its own layout file, by name, as its top cell followed
/// by the subcells that it places.
pub fn drawn(design: &Design) -> Result<Vec<(String, Vec<Cell>)>, InputError> {
    let tech = &design.tech;
    let mut drawn = Vec::new();
    for array in &design.arrays {
        let (cell, ring, _) = finger_array::layout(tech, array);
        drawn.push((array.name.clone(), vec![cell, ring]));
    }
    for stage in &design.stages {
        drawn.push((stage.name.clone(), stage::layout(tech, stage)));
    }

    // a TIA whole, then its R_F and C_F alone
    for block in &design.tias {
        drawn.push((block.name.clone(), tia::layout(tech, block)));
    }
    for string in design.drawn_strings() {
        let (cell, ring, _) = rf_string::layout(tech, string);
        drawn.push((string.name.clone(), vec![cell, ring]));
    }
    for mim in design.drawn_mims() {
        let (cell, _) = cf_mim::layout(tech, mim);
        drawn.push((mim.name.clone(), vec![cell]));
    }
    for diode in &design.photodiodes {
        let (cell, ring, _) = photodiode::layout(tech, diode);
        drawn.push((diode.name.clone(), vec![cell, ring]));
    }
    if drawn.is_empty() {
        return Err(InputError::new(&design.path, "", "the tiler draws none of this design's cells yet"));
    }
    Ok(drawn)
}

/// What the tiler leaves out of a design, one line a block.
pub fn undrawn(design: &Design) -> Vec<String> {
    design.common_sources.iter().map(|block| format!("{}: the common-source stage is not tiled", block.name)).collect()
}

/// Contact sizes and enclosures read once from the rules.
pub struct Rules {
    pub(crate) grid: i64,
    pub(crate) licon: i64,
    pub(crate) licon_space: i64,
    pub(crate) licon_gate: i64,
    pub(crate) diff_enclosure: i64,
    pub(crate) diff_enclosure_end: i64,
    pub(crate) tap_enclosure_end: i64,
    pub(crate) poly_enclosure: i64,
    pub(crate) poly_enclosure_end: i64,
    pub(crate) npc_enclosure: i64,
    pub(crate) npc_to_contact: i64,
    pub(crate) poly_contact_to_diff: i64,
    pub(crate) poly_contact_to_tap: i64,
    pub(crate) li_enclosure: i64,
    pub(crate) li_space: i64,
    pub(crate) mcon: i64,
    pub(crate) mcon_space: i64,
    pub(crate) met1_enclosure: i64,
    pub(crate) met1_enclosure_end: i64,
    pub(crate) met1_space: i64,
    pub(crate) poly_endcap: i64,
    pub(crate) diff_extension: i64,
    pub(crate) poly_to_tap: i64,
    pub(crate) diff_to_tap: i64,
    pub(crate) implant_enclosure: i64,
    pub(crate) lvtn_enclosure: i64,
    pub(crate) nwell_tap_enclosure: i64,
}

impl Rules {
    pub(crate) fn read(tech: &Tech, polarity: Polarity) -> Rules {
        let r = |name| tech.rule(name);
        // A poly contact keeps licon.14 from any diffusion or tap, and licon.9 from the
        // psdm edge, which lies psd.5a outside p+. The array's own diffusion and its
        // ring are of opposite types, so the two spacings differ.
        let to_n_plus = r("licon.14");
        let to_p_plus = r("licon.14").max(r("psd.5a") + r("licon.9"));
        let (poly_contact_to_diff, poly_contact_to_tap) = match polarity {
            Polarity::N => (to_n_plus, to_p_plus),
            Polarity::P => (to_p_plus, to_n_plus),
        };
        let implant_enclosure = match polarity {
            Polarity::N => r("nsd.5a"),
            Polarity::P => r("psd.5a"),
        };
        Rules {
            grid: tech.grid,
            licon: r("licon.1"),
            licon_space: r("licon.2"),
            licon_gate: r("licon.11"),
            diff_enclosure: r("licon.5a"),
            diff_enclosure_end: r("licon.5c"),
            tap_enclosure_end: r("licon.7"),
            poly_enclosure: r("licon.8"),
            poly_enclosure_end: r("licon.8a"),
            npc_enclosure: r("licon.15"),
            npc_to_contact: r("licon.13"),
            poly_contact_to_diff,
            poly_contact_to_tap,
            li_enclosure: r("li.5"),
            li_space: r("li.3"),
            mcon: r("ct.1"),
            mcon_space: r("ct.2"),
            met1_enclosure: r("m1.4"),
            met1_enclosure_end: r("m1.5"),
            met1_space: r("m1.2"),
            poly_endcap: r("poly.8"),
            diff_extension: r("poly.7"),
            poly_to_tap: r("poly.5"),
            diff_to_tap: r("diff/tap.3"),
            implant_enclosure,
            lvtn_enclosure: r("lvtn.4b"),
            nwell_tap_enclosure: r("diff/tap.10"),
        }
    }

    /// Length of a contacted diffusion region between two gates.
    pub(crate) fn contact_gap(&self) -> i64 {
        self.licon + 2 * self.licon_gate
    }

    pub(crate) fn up(&self, nm: i64) -> i64 {
        snap_up(nm, self.grid)
    }

    pub(crate) fn down(&self, nm: i64) -> i64 {
        snap_down(nm, self.grid)
    }
}
