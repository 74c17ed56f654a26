//! IHP SG13G2 layers, rules and devices

use crate::geom::Nm;

/// The kit's name as the sign-off configuration and error messages give it.
pub const KIT: &str = "ihp-sg13g2";

/// GDS database unit in metres (1 nm) and user unit in micrometres.
pub const DB_UNIT_M: f64 = 1e-9;
pub const USER_UNIT: f64 = 1e-3;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    NSd,
    PSd,
    NWell,
    ThickGateOx,
    Metal1,
    Via1,
    Metal2,
    Via2,
    Metal3,
    Via3,
    Metal4,
    Via4,
    Metal5,
    Mim,
    Vmim,
    TopVia1,
    TopMetal1,
    TopVia2,
    TopMetal2,
    PrBoundary,
    SalBlock,
    ExtBlock,
    PolyRes,
}

pub struct LayerInfo {
    pub layer: Layer,
    /// Name in the kit's layer map and in LEF.
    pub name: &'static str,
    pub drawing: (i16, i16),
    /// Pin purpose, for layers that carry ports.
    pub pin: Option<(i16, i16)>,
    /// Text purpose for port labels.
    pub text: Option<(i16, i16)>,
    pub metal: bool,
}

const fn info(
    layer: Layer,
    name: &'static str,
    number: i16,
    pin: bool,
    metal: bool,
) -> LayerInfo {
    LayerInfo {
        layer,
        name,
        drawing: (number, 0),
        pin: if pin { Some((number, 2)) } else { None },
        text: if pin { Some((number, 25)) } else { None },
        metal,
    }
}

/// Layer map of the kit's sg13g2.map and sg13g2.lyp.
pub const LAYERS: &[LayerInfo] = &[
    info(Layer::Activ, "Activ", 1, false, false),
    info(Layer::GatPoly, "GatPoly", 5, false, false),
    info(Layer::Cont, "Cont", 6, false, false),
    info(Layer::NSd, "nSD", 7, false, false),
    info(Layer::PSd, "pSD", 14, false, false),
    info(Layer::NWell, "NWell", 31, false, false),
    info(Layer::ThickGateOx, "ThickGateOx", 44, false, false),
    info(Layer::Metal1, "Metal1", 8, true, true),
    info(Layer::Via1, "Via1", 19, false, false),
    info(Layer::Metal2, "Metal2", 10, true, true),
    info(Layer::Via2, "Via2", 29, false, false),
    info(Layer::Metal3, "Metal3", 30, true, true),
    info(Layer::Via3, "Via3", 49, false, false),
    info(Layer::Metal4, "Metal4", 50, true, true),
    info(Layer::Via4, "Via4", 66, false, false),
    info(Layer::Metal5, "Metal5", 67, true, true),
    info(Layer::Mim, "MIM", 36, false, false),
    info(Layer::Vmim, "Vmim", 129, false, false),
    info(Layer::TopVia1, "TopVia1", 125, false, false),
    info(Layer::TopMetal1, "TopMetal1", 126, true, true),
    info(Layer::TopVia2, "TopVia2", 133, false, false),
    info(Layer::TopMetal2, "TopMetal2", 134, true, true),
    info(Layer::PrBoundary, "prBoundary", 189, false, false),
    info(Layer::SalBlock, "SalBlock", 28, false, false),
    info(Layer::ExtBlock, "EXTBlock", 111, false, false),
    info(Layer::PolyRes, "PolyRes", 128, false, false),
];

impl Layer {
    pub fn info(self) -> &'static LayerInfo {
        LAYERS
            .iter()
            .find(|i| i.layer == self)
            .expect("every layer has a map entry")
    }

    pub fn name(self) -> &'static str {
        self.info().name
    }

    /// The metal layer of a routing-layer name, as a spec or LEF gives it.
    pub fn metal_by_name(name: &str) -> Option<Layer> {
        LAYERS
            .iter()
            .find(|i| i.metal && i.name == name)
            .map(|i| i.layer)
    }

    /// Looks a layer up by its GDS number and purpose, drawing or pin.
    pub fn by_gds(number: i16, purpose: i16) -> Option<(Layer, bool)> {
        LAYERS.iter().find_map(|i| {
            if i.drawing == (number, purpose) {
                Some((i.layer, false))
            } else if i.pin == Some((number, purpose)) {
                Some((i.layer, true))
            } else {
                None
            }
        })
    }
}

/// A design rule as the kit's KLayout deck names it.
#[derive(Clone, Copy, Debug)]
pub struct Rule {
    pub name: &'static str,
    pub value: Nm,
}

const fn rule(name: &'static str, value: Nm) -> Rule {
    Rule { name, value }
}

// Front end
pub const ACT_A: Rule = rule("Act.a", 150);
pub const ACT_B: Rule = rule("Act.b", 210);
pub const GAT_A: Rule = rule("Gat.a", 130);
pub const GAT_B: Rule = rule("Gat.b", 180);
pub const GAT_D: Rule = rule("Gat.d", 70);
pub const GAT_A3: Rule = rule("Gat.a3", 450);
pub const GAT_A4: Rule = rule("Gat.a4", 400);
pub const CNT_A: Rule = rule("Cnt.a", 160);
pub const CNT_B: Rule = rule("Cnt.b", 180);
pub const CNT_C: Rule = rule("Cnt.c", 70);
pub const CNT_D: Rule = rule("Cnt.d", 70);
pub const CNT_E: Rule = rule("Cnt.e", 140);
pub const CNT_F: Rule = rule("Cnt.f", 110);
pub const GAT_C: Rule = rule("Gat.c", 180);
pub const PSD_C: Rule = rule("pSD.c", 180);
pub const PSD_C1: Rule = rule("pSD.c1", 30);
pub const PSD_I1: Rule = rule("pSD.i1", 400);
pub const TGO_A: Rule = rule("TGO.a", 270);
pub const TGO_B: Rule = rule("TGO.b", 270);
pub const TGO_C: Rule = rule("TGO.c", 340);
pub const TGO_F: Rule = rule("TGO.f", 860);
pub const NW_C1: Rule = rule("NW.c1", 620);
pub const NW_D1: Rule = rule("NW.d1", 620);
pub const NW_E: Rule = rule("NW.e", 240);
pub const NW_F: Rule = rule("NW.f", 240);
pub const LU_A: Rule = rule("LU.a", 20_000);

// Back end
pub const M1_A: Rule = rule("M1.a", 160);
pub const M1_B: Rule = rule("M1.b", 180);
pub const M1_C1: Rule = rule("M1.c1", 50);
pub const M1_D: Rule = rule("M1.d", 90_000);
pub const MN_A: Rule = rule("M2.a", 200);
pub const MN_B: Rule = rule("M2.b", 210);
pub const MN_E: Rule = rule("M2.e", 240);
pub const V1_A: Rule = rule("V1.a", 190);
pub const V1_B: Rule = rule("V1.b", 220);
pub const V1_C: Rule = rule("V1.c", 10);
pub const VN_C: Rule = rule("V2.c", 5);
pub const TV1_A: Rule = rule("TV1.a", 420);
pub const TV1_B: Rule = rule("TV1.b", 420);
pub const TV1_C: Rule = rule("TV1.c", 100);
pub const TV1_D: Rule = rule("TV1.d", 420);
pub const TM1_A: Rule = rule("TM1.a", 1640);
pub const TM1_B: Rule = rule("TM1.b", 1640);

// MIM capacitor
pub const MIM_A: Rule = rule("MIM.a", 1140);
pub const MIM_B: Rule = rule("MIM.b", 600);
pub const MIM_C: Rule = rule("MIM.c", 600);
pub const MIM_D: Rule = rule("MIM.d", 360);
pub const MIM_E: Rule = rule("MIM.e", 600);

/// Layer of net labels that are not ports (TEXT.drawing), read only by the layout checks.
pub const NET_LABEL: (i16, i16) = (63, 0);

/// Manufacturing grid.
pub const GRID: Nm = 5;

/// Devices the netlister writes, with the kit's subcircuit names.
pub const CAP_CMIM: &str = "cap_cmim";
pub const HV_NMOS: &str = "sg13_hv_nmos";
pub const HV_PMOS: &str = "sg13_hv_pmos";
pub const RPPD: &str = "rppd";

/// Unit devices that a spec may name.
pub const UNIT_DEVICES: &[&str] = &[CAP_CMIM];

/// Layers the array and its routes draw on: the plates on Metal5 and TopMetal1,
/// bottom-plate routes on Metal3 and Metal4, drivers on Metal1 and Metal2.
pub const NEEDED_LAYERS: &[Layer] = &[
    Layer::Metal1,
    Layer::Metal2,
    Layer::Metal3,
    Layer::Metal4,
    Layer::Metal5,
    Layer::TopMetal1,
];

/// The smallest unit pitch along one axis for a MIM side of `side` nm.
///
/// Neighbouring bottom plates enclose their MIM by MIM.c, and the gap between them holds a
/// Metal5 shield of M5.a width that keeps M5.e from both wide plates. The routes themselves
/// run on Metal4 under the plates.
pub fn min_pitch(side: Nm) -> Nm {
    side + 2 * MIM_C.value + 2 * MN_E.value + MN_A.value
}

/// MIM capacitance of the kit's cap_cmim: area term and fringe term.
pub const CMIM_F_PER_UM2: f64 = 1.5e-15;
pub const CMIM_F_PER_UM: f64 = 0.04e-15;

/// Capacitance of one cap_cmim of w x l (nm), in farads.
pub fn cmim_farads(w: Nm, l: Nm) -> f64 {
    let (w, l) = (w as f64 / 1000.0, l as f64 / 1000.0);
    CMIM_F_PER_UM2 * w * l + CMIM_F_PER_UM * 2.0 * (w + l)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn gds_numbers_round_trip() {
        for entry in LAYERS {
            assert_eq!(
                Layer::by_gds(entry.drawing.0, entry.drawing.1),
                Some((entry.layer, false))
            );
            if let Some((n, p)) = entry.pin {
                assert_eq!(Layer::by_gds(n, p), Some((entry.layer, true)));
            }
        }
    }

    #[test]
    fn default_pitch_fits_the_default_unit() {
        assert_eq!(min_pitch(3000), 4880);
        assert!(min_pitch(3000) <= 5000);
    }

    #[test]
    fn unit_capacitance_matches_the_plan() {
        let c = cmim_farads(3000, 3000);
        assert!((c - 13.98e-15).abs() < 0.01e-15, "{c}");
    }
}
