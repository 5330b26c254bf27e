// sky130 GDS layer and datatype numbers, as listed in the calma section of
// $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech and the KLayout deck sky130A_mr.drc

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub number: i16,
    pub datatype: i16,
}

const fn layer(number: i16, datatype: i16) -> Layer {
    Layer { number, datatype }
}

pub const NWELL: Layer = layer(64, 20);
pub const HVI: Layer = layer(75, 20);
pub const DIFF: Layer = layer(65, 20);
pub const TAP: Layer = layer(65, 44);
pub const POLY: Layer = layer(66, 20);
pub const LICON: Layer = layer(66, 44);
pub const LI: Layer = layer(67, 20);
pub const MCON: Layer = layer(67, 44);
pub const MET1: Layer = layer(68, 20);
pub const VIA1: Layer = layer(68, 44);
pub const MET2: Layer = layer(69, 20);
pub const VIA2: Layer = layer(69, 44);
pub const MET3: Layer = layer(70, 20);
pub const VIA3: Layer = layer(70, 44);
pub const MET4: Layer = layer(71, 20);
pub const CAPM: Layer = layer(89, 44);
pub const NSDM: Layer = layer(93, 44);
pub const PSDM: Layer = layer(94, 20);
pub const NPC: Layer = layer(95, 20);

// label (text) and pin purposes of the routing layers
pub const LI_LABEL: Layer = layer(67, 5);
pub const MET1_LABEL: Layer = layer(68, 5);
pub const MET2_LABEL: Layer = layer(69, 5);
pub const MET3_LABEL: Layer = layer(70, 5);
pub const MET4_LABEL: Layer = layer(71, 5);
pub const LI_PIN: Layer = layer(67, 16);
pub const MET1_PIN: Layer = layer(68, 16);
pub const MET2_PIN: Layer = layer(69, 16);
pub const MET3_PIN: Layer = layer(70, 16);
pub const MET4_PIN: Layer = layer(71, 16);

/// Label and pin purposes that belong to a drawn routing layer.
pub fn label_purposes(drawn: Layer) -> Option<(Layer, Layer)> {
    match drawn {
        LI => Some((LI_LABEL, LI_PIN)),
        MET1 => Some((MET1_LABEL, MET1_PIN)),
        MET2 => Some((MET2_LABEL, MET2_PIN)),
        MET3 => Some((MET3_LABEL, MET3_PIN)),
        MET4 => Some((MET4_LABEL, MET4_PIN)),
        _ => None,
    }
}

// precision poly resistors: body marker (POLYRES) and the 300 and 2000 ohm/sq implant markers
pub const POLY_RES: Layer = layer(66, 13);
pub const RPM: Layer = layer(86, 20);
pub const URPM: Layer = layer(79, 20);
