use super::kit::{Kit, UnitFit, LOCKED_CORNERS};
use crate::config::{error, Config, Error};

fn fit<'a>(kit: &'a Kit, corner: &str) -> &'a UnitFit {
    kit.unit_fit(corner).unwrap_or_else(|| panic!("unknown corner '{}': the locked corners are {}", corner, LOCKED_CORNERS.join(", ")))
}

/// t_u = a + b / I at a locked corner.
pub fn unit_delay_ns(kit: &Kit, corner: &str, current_ua: f64) -> f64 {
    let fit = fit(kit, corner);
    fit.a_ns + fit.b_ns_ua / current_ua
}

/// Node X, its inverter, the restorer's leading edge and the output buffer. The configured figure holds at tt
/// and scales with the mux delay to the other corners until the stage bench measures it.
pub fn stage_fixed_ns(config: &Config, kit: &Kit, corner: &str) -> f64 {
    config.tuning.stage_fixed_ns * fit(kit, corner).mux_ns / fit(kit, "tt").mux_ns
}

/// Stage delay through `units` units of the line at a locked corner.
pub fn stage_delay_ns(config: &Config, kit: &Kit, units: u32, current_ua: f64, corner: &str) -> f64 {
    f64::from(units) * unit_delay_ns(kit, corner, current_ua) + fit(kit, corner).mux_ns + stage_fixed_ns(config, kit, corner)
}

#[derive(Debug, Clone, PartialEq)]
pub struct CornerTaps {
    pub corner: &'static str,
    /// first code at the high TUNE current
    pub fastest_ns: f64,
    /// last code at the low TUNE current
    pub slowest_ns: f64,
    /// least over neighbouring codes of the slow end of the shorter less the fast end of the longer
    pub least_overlap_ns: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct TapReport {
    pub taps: Vec<u32>,
    pub corners: Vec<CornerTaps>,
}

impl TapReport {
    pub fn corner(&self, name: &str) -> Option<&CornerTaps> {
        self.corners.iter().find(|corner| corner.corner == name)
    }

    pub fn least_overlap_ns(&self) -> f64 {
        self.corners.iter().map(|corner| corner.least_overlap_ns).fold(f64::INFINITY, f64::min)
    }
}

fn tune_currents_ua(config: &Config) -> (f64, f64) {
    let bias = config.line.bias;
    (bias.nominal_ua * bias.tune_low, bias.nominal_ua * bias.tune_high)
}

/// The configured taps against the overlap rule at every locked corner and the stage range at tt.
pub fn check_taps(config: &Config, kit: &Kit) -> Result<TapReport, Error> {
    check_tap_list(config, kit, &config.line.taps)
}

pub fn check_tap_list(config: &Config, kit: &Kit, taps: &[u32]) -> Result<TapReport, Error> {
    let (low, high) = tune_currents_ua(config);
    let mut corners = Vec::new();
    for corner in LOCKED_CORNERS {
        let slow: Vec<f64> = taps.iter().map(|&units| stage_delay_ns(config, kit, units, low, corner)).collect();
        let fast: Vec<f64> = taps.iter().map(|&units| stage_delay_ns(config, kit, units, high, corner)).collect();
        let mut least = f64::INFINITY;
        for code in 0..taps.len().saturating_sub(1) {
            let overlap = slow[code] - fast[code + 1];
            if overlap < 0.0 {
                return error(format!(
                    "tau_overlap: codes {} and {} ({} and {} units) leave a gap of {:.2} ns at {}, slow end {:.2} ns against fast end {:.2} ns",
                    code,
                    code + 1,
                    taps[code],
                    taps[code + 1],
                    -overlap,
                    corner,
                    slow[code],
                    fast[code + 1]
                ));
            }
            least = least.min(overlap);
        }
        corners.push(CornerTaps { corner, fastest_ns: fast[0], slowest_ns: slow[taps.len() - 1], least_overlap_ns: least });
    }

    let tuning = &config.tuning;
    let typical = corners.iter().find(|corner| corner.corner == "tt").expect("tt is a locked corner");
    if typical.fastest_ns > tuning.fastest_ns {
        return error(format!(
            "tuning range: the fastest setting gives {:.2} ns at tt, above the {} ns budget",
            typical.fastest_ns, tuning.fastest_ns
        ));
    }
    if typical.slowest_ns < tuning.slowest_ns {
        return error(format!(
            "tuning range: the slowest setting gives {:.2} ns at tt, below the {} ns budget",
            typical.slowest_ns, tuning.slowest_ns
        ));
    }
    Ok(TapReport { taps: taps.to_vec(), corners })
}

/// Least TUNE span of t_u over the locked corners, with its corner.
pub fn least_span(config: &Config, kit: &Kit) -> (f64, &'static str) {
    let (low, high) = tune_currents_ua(config);
    LOCKED_CORNERS
        .iter()
        .map(|&corner| (unit_delay_ns(kit, corner, low) / unit_delay_ns(kit, corner, high), corner))
        .fold((f64::INFINITY, ""), |least, next| if next.0 < least.0 { next } else { least })
}

/// Eight even taps from the fast end: the first as long as the fast budget allows at tt, the last as short as the
/// slow budget allows, and geometric steps between them within the overlap at every corner.
pub fn choose_taps(config: &Config, kit: &Kit) -> Result<Vec<u32>, Error> {
    let (low, high) = tune_currents_ua(config);
    let tuning = &config.tuning;
    let count = config.line.taps.len();
    let fast_base = stage_delay_ns(config, kit, 0, high, "tt");
    let fast_unit = unit_delay_ns(kit, "tt", high);
    let first = even_floor((tuning.fastest_ns - fast_base) / fast_unit);
    if first < 2 {
        return error(format!(
            "tuning range: two units at the high current already give {:.2} ns at tt, above the {} ns budget",
            fast_base + 2.0 * fast_unit,
            tuning.fastest_ns
        ));
    }
    let slow_base = stage_delay_ns(config, kit, 0, low, "tt");
    let last = even_ceil((tuning.slowest_ns - slow_base) / unit_delay_ns(kit, "tt", low)).max(first);

    // the longest overlapping steps show whether any list can reach the slow budget
    let (span, corner) = least_span(config, kit);
    let mut reach = first;
    for _ in 1..count {
        let next = even_floor(f64::from(reach) * span);
        if next <= reach {
            return error(format!(
                "tau_overlap: no even tap after {} units overlaps it, the least TUNE span of t_u is {:.3} at {} and {} units need {:.3}",
                reach,
                span,
                corner,
                reach + 2,
                f64::from(reach + 2) / f64::from(reach)
            ));
        }
        reach = next;
    }
    if reach < last {
        return error(format!(
            "tau_overlap: {} overlapping taps from {} units reach only {} units, short of the {} that the {} ns budget needs at tt, with a least TUNE span of t_u of {:.3} at {}",
            count, first, reach, last, tuning.slowest_ns, span, corner
        ));
    }

    let step = (f64::from(last) / f64::from(first)).powf(1.0 / (count - 1) as f64);
    let mut taps = vec![first];
    for index in 1..count {
        let previous = taps[index - 1];
        let target = if index == count - 1 { last } else { even_round(f64::from(first) * step.powi(index as i32)) };
        taps.push(target.max(previous + 2).min(even_floor(f64::from(previous) * span)));
    }
    check_tap_list(config, kit, &taps)?;
    Ok(taps)
}

// a hair of slack keeps an exact product from rounding a step the wrong way
fn even_floor(value: f64) -> u32 {
    let units = (value + 1e-9).floor().max(0.0) as u32;
    units - units % 2
}

fn even_ceil(value: f64) -> u32 {
    2 * ((value - 1e-9) / 2.0).ceil().max(0.0) as u32
}

fn even_round(value: f64) -> u32 {
    2 * (value / 2.0).round().max(0.0) as u32
}

/// The DSEL code whose stage delay at the nominal current lies nearest `target_ns` at a locked corner. Any other
/// corner name panics.
pub fn code_nearest_ns(config: &Config, kit: &Kit, corner: &str, target_ns: f64) -> usize {
    let nominal = config.line.bias.nominal_ua;
    let distance = |units: u32| (stage_delay_ns(config, kit, units, nominal, corner) - target_ns).abs();
    (0..config.line.taps.len()).min_by(|&a, &b| distance(config.line.taps[a]).total_cmp(&distance(config.line.taps[b]))).unwrap()
}
