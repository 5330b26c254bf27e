use super::{dead_time, snap, Kit, Resistor, QUENCH_RESISTOR, QUENCH_RESISTOR_WIDTH};
use crate::config::{error, Config, Error, Mos};
use crate::sizing::ResistorCorner;

/// Boltzmann constant over the electron charge, V/K.
const K_OVER_Q: f64 = 8.617_333e-5;
const KELVIN: f64 = 273.15;
const ROOM: f64 = 27.0;
const VDD: f64 = 1.8;

/// Least share of either part, since Q1 carries the PTAT current.
const LEAST_SHARE: f64 = 0.05;

/// Emitter area ratio of the PTAT pair.
pub const PNP_RATIO: u32 = 8;

/// Sizes of the bias cell and what the kit figures predict for it.
#[derive(Debug, Clone, PartialEq)]
pub struct BiasSizes {
    /// share of the core current that is PTAT at 27 C
    pub ptat_share: f64,
    /// PTAT plus CTAT current of the core at tt and 27 C, in uA
    pub core_ua: f64,
    /// line current at the high end of TUNE over that at mid TUNE, after rounding the tail to whole copies
    pub tune_high: f64,
    pub ptat_resistor: Resistor,
    pub ctat_resistor: Resistor,
    /// their resistance at tt and 27 C
    pub ptat_ohm: f64,
    pub ctat_ohm: f64,
    /// the CTAT follower, as wide as MN1 times the CTAT over the PTAT current so that both run at one current
    /// density and R2 sees Q1's VBE
    pub follower: Mos,
    /// copies of the core pfet on each gate line: the fixed part of the diode current and the TUNE tail
    pub fixed_copies: u32,
    pub tail_copies: u32,
    pub pair_resistor: Resistor,
    pub filter_resistor: Resistor,
    pub reference_resistor: Resistor,
    /// nfet diode current at mid TUNE, tt and 27 C, in uA
    pub diode_ua: f64,
    /// largest unit-delay change from 27 C over the kit's temperatures at tt, in %
    pub drift_pct: f64,
    /// supply current at mid TUNE, tt and 27 C, the ARM shifter and start-up excluded, in uA
    pub idle_ua: f64,
}

fn thermal_voltage(celsius: f64) -> f64 {
    K_OVER_Q * (celsius + KELVIN)
}

/// Emitter voltage of Q1, which carries the PTAT current `ptat_ua` at 27 C.
fn vbe(kit: &Kit, ptat_ua: f64, celsius: f64) -> f64 {
    let current = ptat_ua * (celsius + KELVIN) / (ROOM + KELVIN);
    kit.at_temperature(&kit.bias.vbe_v, celsius) + thermal_voltage(celsius) * (current / kit.bias.ctat_ua).ln()
}

/// Line current at `celsius` over that at 27 C for a PTAT share `share`: the core with its resistors flat in
/// temperature, then the stacked nfet mirror.
fn line_ratio(kit: &Kit, share: f64, core_ua: f64, celsius: f64) -> f64 {
    let ptat_ua = share * core_ua;
    let core = share * (celsius + KELVIN) / (ROOM + KELVIN)
        + (1.0 - share) * vbe(kit, ptat_ua, celsius) / vbe(kit, ptat_ua, ROOM);
    let mirror = &kit.bias.mirror_n_temperature;
    core * kit.at_temperature(mirror, celsius) / kit.at_temperature(mirror, ROOM)
}

/// Unit delay at tt at `celsius` with the line current following the core.
fn unit_delay_ns(kit: &Kit, share: f64, core_ua: f64, line_ua: f64, celsius: f64) -> f64 {
    let fit = &kit.line_temperature;
    let a = kit.at_temperature(&fit.a_ns, celsius);
    let b = kit.at_temperature(&fit.b_ns_ua, celsius);
    a + b / (line_ua * line_ratio(kit, share, core_ua, celsius))
}

/// The PTAT share that gives the same unit delay at both ends of the kit's temperature range.
pub fn ptat_share(kit: &Kit, core_ua: f64, line_ua: f64) -> Result<f64, Error> {
    let cold = kit.temperatures[0];
    let hot = kit.temperatures[kit.temperatures.len() - 1];
    let gap = |share: f64| {
        unit_delay_ns(kit, share, core_ua, line_ua, cold) - unit_delay_ns(kit, share, core_ua, line_ua, hot)
    };
    let (mut low, mut high) = (LEAST_SHARE, 1.0 - LEAST_SHARE);
    if gap(low).signum() == gap(high).signum() {
        return error(format!(
            "bias: no PTAT share from {} to {} holds the unit delay from {} to {} C",
            LEAST_SHARE,
            1.0 - LEAST_SHARE,
            cold,
            hot
        ));
    }
    for _ in 0..60 {
        let middle = 0.5 * (low + high);
        if gap(middle).signum() == gap(low).signum() {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok(0.5 * (low + high))
}

/// Length of a res_xhigh_po_0p69 of `ohms` at tt and 27 C.
fn resistor(kit: &Kit, ohms: f64, what: &str) -> Result<Resistor, Error> {
    let l = snap(dead_time::resistor_length(kit, ohms, ResistorCorner::Typical, ROOM));
    if !(l.is_finite() && l >= 2.0 * QUENCH_RESISTOR_WIDTH) {
        return error(format!("bias: the {} of {:.0} ohm is too short for res_xhigh_po", what, ohms));
    }
    Ok(Resistor { model: QUENCH_RESISTOR, w: QUENCH_RESISTOR_WIDTH, l })
}

pub fn size(config: &Config, kit: &Kit) -> Result<BiasSizes, Error> {
    let bias = &config.bias;
    if bias.diode_stack != kit.bias.stack {
        return error(format!(
            "bias.diode_stack: {} devices, but the kit's mirror figures are for stacks of {}",
            bias.diode_stack, kit.bias.stack
        ));
    }
    let line_ua = config.line.bias.nominal_ua;
    let mirror = *kit.bias.mirror_n.get("tt").unwrap();
    let span = bias.tune_high - bias.tune_low;
    let mid = bias.tune_low + 0.5 * span;
    let diode_ua = line_ua / mirror / mid;

    // whole copies of the core pfet, because a wider or multi-finger device lands in another model bin: the
    // fixed part at the low end of TUNE, the tail on top
    let core_ua = bias.tune_low * diode_ua / f64::from(bias.fixed_copies);
    let tail_copies = (span * diode_ua / core_ua).round() as u32;
    if tail_copies == 0 {
        return error(format!("bias: a TUNE span of {} rounds to no tail copy", span));
    }
    let fixed_ua = core_ua * f64::from(bias.fixed_copies);
    let tail_ua = core_ua * f64::from(tail_copies);

    // temperature law of the core
    let share = ptat_share(kit, core_ua, line_ua)?;
    let reference = unit_delay_ns(kit, share, core_ua, line_ua, ROOM);
    let drift_pct = kit
        .temperatures
        .iter()
        .map(|&t| (unit_delay_ns(kit, share, core_ua, line_ua, t) / reference - 1.0).abs() * 100.0)
        .fold(0.0, f64::max);

    // PTAT across R1, Q1's VBE across R2
    let ptat_ua = share * core_ua;
    let ctat_ua = (1.0 - share) * core_ua;
    let ptat_ohm = thermal_voltage(ROOM) * f64::from(PNP_RATIO).ln() / (ptat_ua * 1e-6);
    let ctat_ohm = vbe(kit, ptat_ua, ROOM) / (ctat_ua * 1e-6);
    let ptat_resistor = resistor(kit, ptat_ohm, "PTAT resistor")?;
    let ctat_resistor = resistor(kit, ctat_ohm, "CTAT resistor")?;

    let pair_resistor = resistor(kit, bias.steer_v / (tail_ua * 1e-6), "pair degeneration")?;
    let filter_resistor = resistor(kit, bias.filter_kohm * 1e3, "gate filter")?;
    let reference_resistor = resistor(kit, bias.reference_kohm * 1e3, "reference divider")?;

    // core branches, copies, the pfet diode's feed and the divider
    let divider_ua = VDD / (2.0 * bias.reference_kohm * 1e3) * 1e6;
    let mid_diode_ua = fixed_ua + 0.5 * tail_ua;
    let idle_ua = 2.0 * ptat_ua + ctat_ua + fixed_ua + tail_ua + mid_diode_ua + divider_ua;
    let follower = Mos { w: snap(bias.core_n.w * ctat_ua / ptat_ua), ..bias.core_n };
    Ok(BiasSizes {
        ptat_share: share,
        follower,
        core_ua,
        tune_high: (fixed_ua + tail_ua) / (mid * diode_ua),
        ptat_resistor,
        ctat_resistor,
        ptat_ohm,
        ctat_ohm,
        fixed_copies: bias.fixed_copies,
        tail_copies,
        pair_resistor,
        filter_resistor,
        reference_resistor,
        diode_ua,
        drift_pct,
        idle_ua,
    })
}
