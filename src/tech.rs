//! SKY130 layers and the design rules that the primitives draw to. Rule names follow the
//! kit's KLayout deck; rules that only Magic's deck checks carry the name Magic reports, and the
//! hvi and hvntm margins, which Magic derives when it writes those layers, are named after them.

use crate::geom::Nm;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Li,
    Mcon,
    Met1,
    Via,
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
    Via4,
    Met5,
    Capm,
    Nsdm,
    Psdm,
    Npc,
    Hvi,
    Hvntm,
    /// resistor marker over the body of a poly resistor
    PolyRes,
    /// implant of the 320 ohm/sq res_high_po (Magic's xhrpoly), not drawn by res_xhigh_po
    Rpm,
    /// implant of the 2 kohm/sq res_xhigh_po (Magic's uhrpoly)
    Urpm,
}

impl Layer {
    pub const ALL: [Layer; 25] = [
        Layer::Nwell,
        Layer::Diff,
        Layer::Tap,
        Layer::Poly,
        Layer::Licon,
        Layer::Li,
        Layer::Mcon,
        Layer::Met1,
        Layer::Via,
        Layer::Met2,
        Layer::Via2,
        Layer::Met3,
        Layer::Via3,
        Layer::Met4,
        Layer::Via4,
        Layer::Met5,
        Layer::Capm,
        Layer::Nsdm,
        Layer::Psdm,
        Layer::Npc,
        Layer::Hvi,
        Layer::Hvntm,
        Layer::PolyRes,
        Layer::Rpm,
        Layer::Urpm,
    ];

    /// GDS layer and datatype of the drawing purpose
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Licon => (66, 44),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
            Layer::Via3 => (70, 44),
            Layer::Met4 => (71, 20),
            Layer::Via4 => (71, 44),
            Layer::Met5 => (72, 20),
            Layer::Capm => (89, 44),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Npc => (95, 20),
            Layer::Hvi => (75, 20),
            Layer::Hvntm => (125, 20),
            Layer::PolyRes => (66, 13),
            Layer::Rpm => (86, 20),
            Layer::Urpm => (79, 20),
        }
    }

    /// Name in the kit's KLayout deck
    pub fn deck_name(self) -> &'static str {
        match self {
            Layer::Nwell => "nwell",
            Layer::Diff => "diff",
            Layer::Tap => "tap",
            Layer::Poly => "poly",
            Layer::Licon => "licon",
            Layer::Li => "li",
            Layer::Mcon => "mcon",
            Layer::Met1 => "m1",
            Layer::Via => "via",
            Layer::Met2 => "m2",
            Layer::Via2 => "via2",
            Layer::Met3 => "m3",
            Layer::Via3 => "via3",
            Layer::Met4 => "m4",
            Layer::Via4 => "via4",
            Layer::Met5 => "m5",
            Layer::Capm => "capm",
            Layer::Nsdm => "nsdm",
            Layer::Psdm => "psdm",
            Layer::Npc => "npc",
            Layer::Hvi => "hvi",
            Layer::Hvntm => "hvntm",
            Layer::PolyRes => "poly_rs",
            Layer::Rpm => "rpm",
            Layer::Urpm => "urpm",
        }
    }

    /// Routing layer name in LEF, for the layers that carry nets
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
            Layer::Met3 => Some("met3"),
            Layer::Met4 => Some("met4"),
            Layer::Met5 => Some("met5"),
            _ => None,
        }
    }

    /// GDS layer and datatype of a text label on this layer
    pub fn label_gds(self) -> Option<(i16, i16)> {
        match self {
            Layer::Li => Some((67, 5)),
            Layer::Met1 => Some((68, 5)),
            Layer::Met2 => Some((69, 5)),
            Layer::Met3 => Some((70, 5)),
            Layer::Met4 => Some((71, 5)),
            Layer::Met5 => Some((72, 5)),
            _ => None,
        }
    }

    pub fn from_gds(layer: i16, datatype: i16) -> Option<Layer> {
        Layer::ALL.iter().copied().find(|l| l.gds() == (layer, datatype))
    }
}

/// A named design rule value in nanometres (or square nanometres for an area).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rule {
    pub name: &'static str,
    pub value: Nm,
}

const fn rule(name: &'static str, value: Nm) -> Rule {
    Rule { name, value }
}

pub mod rules {
    use super::{rule, Rule};

    // diffusion and tap
    pub const DIFFTAP_2: Rule = rule("difftap.2", 420); // transistor width
    pub const DIFFTAP_14: Rule = rule("difftap.14", 290); // MV diffusion width
    pub const DIFFTAP_15A: Rule = rule("hvdifftap.15a", 300); // MV diffusion spacing
    pub const DIFFTAP_15B: Rule = rule("difftap.15b", 370); // MV n-diffusion to MV p-tap
    pub const DIFFTAP_17: Rule = rule("difftap.17", 330); // nwell around MV p-diffusion
    pub const DIFFTAP_19: Rule = rule("difftap.19", 330); // nwell around MV n-tap
    pub const DIFFTAP_20: Rule = rule("difftap.20", 430); // nwell to MV p-tap

    // poly
    pub const POLY_5: Rule = rule("poly.5", 55); // poly to tap
    pub const POLY_7: Rule = rule("poly.7", 250); // diffusion beyond the gate
    pub const POLY_8: Rule = rule("poly.8", 130); // poly beyond the diffusion
    pub const POLY_13: Rule = rule("poly.13", 500); // MV gate length
    /// poly resistor to diffusion or tap (Magic)
    pub const POLY_9: Rule = rule("poly.9", 480);

    // licon
    pub const LICON_1: Rule = rule("licon.1", 170);
    pub const LICON_2: Rule = rule("licon.2", 170);
    pub const LICON_1B: Rule = rule("licon.1b", 190); // slot width in a poly resistor head
    pub const LICON_1C: Rule = rule("licon.1c", 2000); // slot length
    pub const LICON_2C: Rule = rule("licon.2c", 510); // slot to slot, side by side
    pub const LICON_5C: Rule = rule("licon.5c", 60); // diffusion around a contact, one direction
    pub const LICON_7: Rule = rule("licon.7", 120); // tap around a contact, one direction
    pub const LICON_8A: Rule = rule("licon.8a", 80); // poly around a contact, one direction
    pub const LICON_11: Rule = rule("licon.11", 55); // diffusion contact to gate
    pub const LICON_14: Rule = rule("licon.14", 190); // poly contact to diffusion
    pub const LICON_9_PSDM: Rule = rule("licon.9+psdm.5a", 235); // poly contact to p-diffusion
    pub const LICON_15: Rule = rule("licon.15", 100); // npc around a poly contact
    pub const NPC_1: Rule = rule("npc.1", 270);

    // li and mcon
    pub const LI_1: Rule = rule("li.1", 170);
    pub const LI_3: Rule = rule("li.3", 170);
    pub const LI_5: Rule = rule("li.5", 80);
    pub const LI_6: Rule = rule("li.6", 56_100); // nm2
    pub const CT_1: Rule = rule("ct.1", 170);
    pub const CT_2: Rule = rule("ct.2", 190);

    // met1 and via
    pub const M1_2: Rule = rule("m1.2", 140);
    pub const M1_4: Rule = rule("791_m1.4", 30);
    pub const M1_5: Rule = rule("m1.5", 60);
    pub const M1_6: Rule = rule("m1.6", 83_000); // nm2
    pub const VIA_1A: Rule = rule("via.1a", 150);
    pub const VIA_2: Rule = rule("via.2", 170);
    pub const VIA_4A: Rule = rule("via.4a", 55);
    pub const VIA_5A: Rule = rule("via.5a", 85);
    pub const M2_1: Rule = rule("m2.1", 140);
    pub const M2_2: Rule = rule("m2.2", 140);
    pub const M2_4: Rule = rule("m2.4", 55);
    pub const M2_5: Rule = rule("m2.5", 85);
    pub const M2_6: Rule = rule("m2.6", 67_600); // nm2
    pub const M1_1: Rule = rule("m1.1", 140);
    pub const M1_3AB: Rule = rule("m1.3ab", 280); // met1 wider than 3 um to other met1

    // via2 and met3
    pub const VIA2_1A: Rule = rule("via2.1a", 200);
    pub const VIA2_2: Rule = rule("via2.2", 200);
    pub const VIA2_5: Rule = rule("via2.5", 85); // met2 around via2, two adjacent edges
    pub const M3_1: Rule = rule("m3.1", 300);
    pub const M3_2: Rule = rule("m3.2", 300);
    pub const M3_4: Rule = rule("m3.4", 65); // met3 around via2
    pub const M3_6: Rule = rule("m3.6", 240_000); // nm2

    // via3 and met4
    pub const VIA3_1: Rule = rule("via3.1", 200);
    pub const VIA3_2: Rule = rule("via3.2", 200);
    pub const VIA3_5: Rule = rule("via3.5", 90); // met3 around via3, two adjacent edges
    pub const M4_1: Rule = rule("m4.1", 300);
    pub const M4_3: Rule = rule("m4.3", 65); // met4 around via3
    pub const M4_4A: Rule = rule("m4.4a", 240_000); // nm2
    pub const M4_5AB: Rule = rule("m4.5ab", 400); // met4 wider than 3 um to other met4

    // via4 and met5
    pub const VIA4_1: Rule = rule("via4.1", 800);
    pub const VIA4_2: Rule = rule("via4.2", 800);
    pub const VIA4_4: Rule = rule("via4.4", 190); // met4 around via4
    pub const M5_3: Rule = rule("m5.3", 310); // met5 around via4

    // MiM capacitor (cap_mim_m3_1)
    pub const CAPM_1: Rule = rule("capm.1", 1000);
    pub const CAPM_2A: Rule = rule("capm.2a", 840);
    pub const CAPM_2B: Rule = rule("capm.2b", 1200); // bottom plate to another plate or to unrelated met3
    pub const CAPM_3: Rule = rule("capm.3", 140); // met3 around capm
    pub const CAPM_4: Rule = rule("capm.4", 140); // capm around via3
    pub const CAPM_5: Rule = rule("capm.5", 140); // capm to via3 outside it

    // implants and thick oxide
    pub const NSDM_5A: Rule = rule("nsdm.5a", 125); // implant around diffusion or tap
    pub const HVI_1: Rule = rule("hvi.1", 600);
    pub const HVNTM_1: Rule = rule("hvntm.1", 700);
    /// hvntm around MV n-diffusion, and its clearance to p-tap (Magic's hvntm generation)
    pub const HVNTM_ENC: Rule = rule("hvntm.3", 185);
    /// hvi around MV diffusion and tap (Magic's thkox_area)
    pub const HVI_ENC: Rule = rule("hvi.thkox_area", 185);

    // latch-up, which only Magic's deck checks: every point of a source/drain diffusion lies
    // within this distance of the centre of a tap contact, measured along x and y apart
    pub const LU_2: Rule = rule("LU.2", 15_000); // N-diffusion to p-tap
    pub const LU_3: Rule = rule("LU.3", 15_000); // P-diffusion to n-tap, inside the n-well

    // precision poly resistor; the kit holds urpm to the rpm rules
    pub const RPM_1B: Rule = rule("rpm.1b", 350); // the five body widths
    pub const RPM_1C: Rule = rule("rpm.1c", 690);
    pub const RPM_1D: Rule = rule("rpm.1d", 1410);
    pub const RPM_1E: Rule = rule("rpm.1e", 2850);
    pub const RPM_1F: Rule = rule("rpm.1f", 5730);
    pub const URPM_1A: Rule = rule("urpm.1a", 1270);
    pub const RPM_3: Rule = rule("rpm.3", 200); // urpm around the resistor poly
    pub const RPM_5: Rule = rule("rpm.5", 95); // npc around the resistor poly
    /// shortest side of the body as Magic reads it, 80 nm in from each end of the marker (Magic)
    pub const PRES_1A: Rule = rule("P+ poly.1a", 350);
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn layers_are_distinct() {
        for (i, a) in Layer::ALL.iter().enumerate() {
            for b in &Layer::ALL[i + 1..] {
                assert_ne!(a.gds(), b.gds(), "{a:?} and {b:?}");
            }
            assert_eq!(Layer::from_gds(a.gds().0, a.gds().1), Some(*a));
        }
    }
}
