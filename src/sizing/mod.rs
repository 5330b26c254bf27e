pub mod bias;
pub mod dead_time;
pub mod delay;
pub mod kit;
pub mod threshold;
pub mod toa;

pub use delay::{check_tap_list, check_taps, choose_taps, code_nearest_ns, CornerTaps, TapReport};
pub use kit::{Kit, Process, ResistorCorner, LOCKED_CORNERS};

use crate::config::{Config, Error, Mos};

pub const HV_NFET: &str = "sky130_fd_pr__nfet_g5v0d10v5";
pub const HV_PFET: &str = "sky130_fd_pr__pfet_g5v0d10v5";
pub const QUENCH_RESISTOR: &str = "sky130_fd_pr__res_xhigh_po_0p69";
pub const QUENCH_RESISTOR_WIDTH: f64 = 0.69;

/// Least finger width and length of the g5v0d10v5 devices, in um.
pub const HV_MIN_WIDTH: f64 = 0.42;
pub const HV_MIN_LENGTH: f64 = 0.5;

/// Sizes are drawn on a 0.01 um step.
pub const SIZE_STEP: f64 = 0.01;

/// A poly resistor, width and length in um.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Resistor {
    pub model: &'static str,
    pub w: f64,
    pub l: f64,
}

/// Sizes of the front end and what they give.
#[derive(Debug, Clone, PartialEq)]
pub struct FrontEnd {
    pub quench: Mos,
    pub quench_resistor: Resistor,
    pub clamp: Mos,
    pub sense_n: Mos,
    pub sense_p: Mos,
    /// the front end's own capacitance on the cathode, the SPAD junction excluded
    pub cathode_ff: f64,
    /// predicted at tt, 27 C, typical resistors
    pub dead_time_ns: f64,
    pub dead_time_range_ns: (f64, f64),
    /// the largest load on the K connection that keeps every corner within the window
    pub largest_k_load_ff: f64,
    pub threshold_v: f64,
    pub threshold_range_v: (f64, f64),
}

/// Sizes every front-end device from the kit figures and asserts the dead-time and threshold windows.
pub fn frontend(config: &Config, kit: &Kit) -> Result<FrontEnd, Error> {
    let sense = threshold::size_sense(config, kit)?;
    let clamp = Mos { w: HV_MIN_WIDTH, l: HV_MIN_LENGTH, nf: 1 };
    let load = dead_time::CathodeLoad { sense_n: sense.n, sense_p: sense.p, clamp };
    let quench = dead_time::size_quench(config, kit, &load)?;
    let spread = dead_time::spread(config, kit, &quench, &load);
    Ok(FrontEnd {
        quench: quench.switch,
        quench_resistor: quench.resistor,
        clamp,
        sense_n: sense.n,
        sense_p: sense.p,
        cathode_ff: dead_time::cathode_ff(kit, &quench, &load),
        dead_time_ns: dead_time::dead_time_ns(config, kit, &quench, &load, &dead_time::Corner::typical()),
        dead_time_range_ns: (spread.shortest.0, spread.longest.0),
        largest_k_load_ff: spread.largest_k_load.0,
        threshold_v: sense.threshold_v,
        threshold_range_v: sense.range_v,
    })
}

pub(crate) fn snap(value: f64) -> f64 {
    (value / SIZE_STEP).round() * SIZE_STEP
}
