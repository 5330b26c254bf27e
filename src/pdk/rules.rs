// sky130 periphery rules in nm, named after the rule numbers used by
// sky130A.tech (Magic) and sky130A_mr.drc (KLayout)

pub const GRID: i32 = 5;

// wells and implants
pub const NWELL_WIDTH: i32 = 840; // nwell.1
pub const NWELL_SPACE: i32 = 1270; // nwell.2a
pub const NWELL_ENCLOSE_PDIFF: i32 = 180; // diff/tap.8
pub const NWELL_ENCLOSE_NTAP: i32 = 180; // diff/tap.10
pub const NDIFF_TO_NWELL: i32 = 340; // diff/tap.9
pub const PTAP_TO_NWELL: i32 = 130; // diff/tap.11
pub const IMPLANT_WIDTH: i32 = 380; // nsd.1, psd.1
pub const IMPLANT_SPACE: i32 = 380; // nsd.2, psd.2
pub const IMPLANT_ENCLOSE_DIFF: i32 = 125; // nsd.5a, psd.5a

// diffusion and tap
pub const DIFF_WIDTH: i32 = 150; // diff/tap.1
pub const DIFF_SPACE: i32 = 270; // diff/tap.3
pub const GATE_WIDTH_MIN: i32 = 420; // diff/tap.2

// poly
pub const POLY_WIDTH: i32 = 150; // poly.1a
pub const POLY_SPACE: i32 = 210; // poly.2
pub const POLY_TO_DIFF: i32 = 75; // poly.4
pub const POLY_TO_TAP: i32 = 55; // poly.5
pub const DIFF_EXTEND_GATE: i32 = 250; // poly.7
pub const POLY_EXTEND_GATE: i32 = 130; // poly.8

// licon
pub const LICON_SIZE: i32 = 170; // licon.1
pub const LICON_SPACE: i32 = 170; // licon.2
pub const DIFF_ENCLOSE_LICON: i32 = 40; // licon.5a
pub const DIFF_ENCLOSE_LICON_ONE_WAY: i32 = 60; // licon.5c
pub const TAP_ENCLOSE_LICON_ONE_WAY: i32 = 120; // licon.7
pub const POLY_ENCLOSE_LICON: i32 = 50; // licon.8
pub const POLY_ENCLOSE_LICON_ONE_WAY: i32 = 80; // licon.8a
pub const LICON_TO_GATE: i32 = 55; // licon.11
pub const POLY_LICON_TO_DIFF: i32 = 190; // licon.14
pub const POLY_LICON_TO_PDIFF: i32 = 235; // licon.9 + psd.5a in sky130A.tech
pub const NPC_ENCLOSE_POLY_LICON: i32 = 100; // licon.15
pub const NPC_TO_DIFF_LICON: i32 = 90; // licon.13
pub const NPC_WIDTH: i32 = 270; // npc.1

// local interconnect
pub const LI_WIDTH: i32 = 170; // li.1
pub const LI_SPACE: i32 = 170; // li.3
pub const LI_ENCLOSE_LICON_ONE_WAY: i32 = 80; // li.5
pub const LI_AREA: i64 = 56_100; // li.6, nm2

// mcon and met1
pub const MCON_SIZE: i32 = 170; // ct.1
pub const MCON_SPACE: i32 = 190; // ct.2
pub const MET1_WIDTH: i32 = 140; // m1.1
pub const MET1_SPACE: i32 = 140; // m1.2
pub const MET1_ENCLOSE_MCON: i32 = 30; // m1.4
pub const MET1_ENCLOSE_MCON_ONE_WAY: i32 = 60; // m1.5
pub const MET1_AREA: i64 = 83_000; // m1.6

// via and met2
pub const VIA1_SIZE: i32 = 150; // via.1a
pub const VIA1_SPACE: i32 = 170; // via.2
pub const MET1_ENCLOSE_VIA1: i32 = 55; // via.4a
pub const MET1_ENCLOSE_VIA1_ONE_WAY: i32 = 85; // via.5a
pub const MET2_WIDTH: i32 = 140; // m2.1
pub const MET2_SPACE: i32 = 140; // m2.2
pub const MET2_ENCLOSE_VIA1: i32 = 55; // m2.4
pub const MET2_ENCLOSE_VIA1_ONE_WAY: i32 = 85; // m2.5
pub const MET2_AREA: i64 = 67_600; // m2.6

// via2 and met3
pub const VIA2_SIZE: i32 = 200; // via2.1a
pub const VIA2_SPACE: i32 = 200; // via2.2
pub const MET2_ENCLOSE_VIA2: i32 = 40; // via2.4
pub const MET2_ENCLOSE_VIA2_ONE_WAY: i32 = 85; // via2.5
pub const MET3_WIDTH: i32 = 300; // m3.1
pub const MET3_SPACE: i32 = 300; // m3.2
pub const MET3_ENCLOSE_VIA2: i32 = 65; // m3.4
pub const MET3_AREA: i64 = 240_000; // m3.6

// via3 and met4
pub const VIA3_SIZE: i32 = 200; // via3.1
pub const VIA3_SPACE: i32 = 200; // via3.2
pub const MET3_ENCLOSE_VIA3: i32 = 60; // via3.4
pub const MET3_ENCLOSE_VIA3_ONE_WAY: i32 = 90; // via3.5
pub const MET4_WIDTH: i32 = 300; // m4.1
pub const MET4_SPACE: i32 = 300; // m4.2
pub const MET4_ENCLOSE_VIA3: i32 = 65; // m4.3
pub const MET4_AREA: i64 = 240_000; // m4.4a

// mim capacitor
pub const CAPM_WIDTH: i32 = 1000; // capm.1
pub const CAPM_SPACE: i32 = 840; // capm.2a
pub const BOTTOM_PLATE_SPACE: i32 = 1200; // capm.2b
pub const MET3_ENCLOSE_CAPM: i32 = 140; // capm.3
pub const CAPM_ENCLOSE_VIA3: i32 = 140; // capm.4
pub const CAPM_TO_VIA3: i32 = 140; // capm.5
pub const CAPM_TO_VIA2: i32 = 100; // capm.8
pub const CAPM_TO_MET3: i32 = 1340; // capm.11 as sky130A.tech checks it against unrelated met3
