use super::kit::{Kit, Process, PROCESSES};
use super::{snap, HV_MIN_LENGTH, HV_MIN_WIDTH};
use crate::config::{error, Config, Error, Mos};

/// The square-law figures of the kit hold at this length.
const FIT_LENGTH: f64 = 0.5;

/// The sensing inverter and its switching threshold over the corners.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sense {
    pub n: Mos,
    pub p: Mos,
    /// at tt and 27 C
    pub threshold_v: f64,
    pub range_v: (f64, f64),
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Shifter {
    pub n: Mos,
    pub p: Mos,
}

fn strength(beta_ua_per_um: f64, mos: &Mos) -> f64 {
    beta_ua_per_um * mos.w * FIT_LENGTH / mos.l
}

/// Switching threshold of the sensing inverter on VHV, where both square-law currents meet.
pub fn threshold_v(config: &Config, kit: &Kit, n: &Mos, p: &Mos, process: Process, celsius: f64) -> f64 {
    let sense = &kit.sense;
    let n_vt = kit.at_temperature(sense.nfet_vt.get(process), celsius);
    let p_vt = kit.at_temperature(sense.pfet_vt.get(process), celsius);
    let n_strength = strength(kit.at_temperature(sense.nfet_beta_ua_per_um.get(process), celsius), n);
    let p_strength = strength(kit.at_temperature(sense.pfet_beta_ua_per_um.get(process), celsius), p);
    let ratio = (p_strength / n_strength).sqrt();
    (n_vt + ratio * (config.frontend.vhv - p_vt)) / (1.0 + ratio)
}

/// Lowest and highest threshold over every process and characterised temperature.
pub fn threshold_range_v(config: &Config, kit: &Kit, n: &Mos, p: &Mos) -> ((f64, Process, f64), (f64, Process, f64)) {
    let mut lowest = (f64::INFINITY, Process::Tt, 0.0);
    let mut highest = (f64::NEG_INFINITY, Process::Tt, 0.0);
    for process in PROCESSES {
        for &celsius in &kit.temperatures {
            let value = threshold_v(config, kit, n, p, process, celsius);
            if value < lowest.0 {
                lowest = (value, process, celsius);
            }
            if value > highest.0 {
                highest = (value, process, celsius);
            }
        }
    }
    (lowest, highest)
}

/// Width ratio of the sensing inverter for the target threshold at tt, the narrower device at the least width.
pub fn size_sense(config: &Config, kit: &Kit) -> Result<Sense, Error> {
    let front = &config.frontend;
    let sense = &kit.sense;
    let n_vt = kit.at_temperature(&sense.nfet_vt.tt, 27.0);
    let p_vt = kit.at_temperature(&sense.pfet_vt.tt, 27.0);
    let n_beta = kit.at_temperature(&sense.nfet_beta_ua_per_um.tt, 27.0);
    let p_beta = kit.at_temperature(&sense.pfet_beta_ua_per_um.tt, 27.0);
    let n_drive = front.threshold_v - n_vt;
    let p_drive = front.vhv - front.threshold_v - p_vt;
    if n_drive <= 0.0 || p_drive <= 0.0 {
        return error(format!(
            "sensing threshold: {} V leaves no overdrive for one device at tt (nfet Vt {:.2} V, pfet Vt {:.2} V below VHV)",
            front.threshold_v, n_vt, p_vt
        ));
    }
    let ratio = (n_drive / p_drive).powi(2) * n_beta / p_beta;

    let (n, p) = ratioed_pair(ratio);
    let range = check_threshold(config, kit, &n, &p)?;
    Ok(Sense { n, p, threshold_v: threshold_v(config, kit, &n, &p, Process::Tt, 27.0), range_v: range })
}

/// Asserts the sensing threshold window at every process and temperature.
pub fn check_threshold(config: &Config, kit: &Kit, n: &Mos, p: &Mos) -> Result<(f64, f64), Error> {
    let front = &config.frontend;
    let (lowest, highest) = threshold_range_v(config, kit, n, p);
    for (value, process, celsius) in [lowest, highest] {
        if value < front.threshold_min_v || value > front.threshold_max_v {
            return error(format!(
                "sensing threshold: {:.3} V at {} {} C lies outside the {} to {} V window",
                value,
                process.name(),
                celsius,
                front.threshold_min_v,
                front.threshold_max_v
            ));
        }
    }
    Ok((lowest.0, highest.0))
}

/// An nfet and a pfet whose widths stand at `ratio` (pfet over nfet), the narrower at the least width.
fn ratioed_pair(ratio: f64) -> (Mos, Mos) {
    let mut n = Mos { w: HV_MIN_WIDTH, l: HV_MIN_LENGTH, nf: 1 };
    let mut p = n;
    if ratio >= 1.0 {
        p.w = snap(HV_MIN_WIDTH * ratio);
    } else {
        n.w = snap(HV_MIN_WIDTH / ratio);
    }
    (n, p)
}

/// Rise over fall delay of an inverter of LN and LP at a locked corner, from the mean drive currents.
pub fn shifter_skew(kit: &Kit, shifter: &Shifter, corner: &str) -> Option<f64> {
    let n = kit.shifter.nfet_ua_per_um.get(corner)? * shifter.n.w * HV_MIN_LENGTH / shifter.n.l;
    let p = kit.shifter.pfet_ua_per_um.get(corner)? * shifter.p.w * HV_MIN_LENGTH / shifter.p.l;
    Some(n / p)
}
