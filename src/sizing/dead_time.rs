use super::kit::{Kit, Process, ResistorCorner, PROCESSES, RESISTOR_CORNERS};
use super::{snap, Resistor, HV_MIN_LENGTH, HV_MIN_WIDTH, QUENCH_RESISTOR, QUENCH_RESISTOR_WIDTH};
use crate::config::{error, Config, Error, Mos};

/// MQ is drawn four times the least width, so that the planted quarter-width fault is still a drawable device.
pub const QUENCH_WIDTH: f64 = 4.0 * HV_MIN_WIDTH;

/// A process, resistor corner and temperature.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Corner {
    pub process: Process,
    pub resistor: ResistorCorner,
    pub celsius: f64,
}

impl Corner {
    pub fn typical() -> Corner {
        Corner { process: Process::Tt, resistor: ResistorCorner::Typical, celsius: 27.0 }
    }

    pub fn name(&self) -> String {
        format!("{} {} C res {}", self.process.name(), self.celsius, self.resistor.name())
    }
}

/// The recharge path: MQ from VHV, then RQ to the cathode.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Quench {
    pub switch: Mos,
    pub resistor: Resistor,
}

/// The other front-end devices on the cathode.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct CathodeLoad {
    pub sense_n: Mos,
    pub sense_p: Mos,
    pub clamp: Mos,
}

pub fn switch_ohm(kit: &Kit, switch: &Mos, process: Process, celsius: f64) -> f64 {
    kit.at_temperature(kit.quench_switch.ohm_square.get(process), celsius) * switch.l / switch.w
}

pub fn resistor_ohm(kit: &Kit, resistor: &Resistor, corner: ResistorCorner, celsius: f64) -> f64 {
    let figures = kit.quench_resistor.get(corner);
    kit.at_temperature(&figures.ohm_per_um, celsius) * resistor.l + kit.at_temperature(&figures.ohm_fixed, celsius)
}

/// Length of res_xhigh_po_0p69 that gives `ohms`, the inverse of `resistor_ohm`.
pub fn resistor_length(kit: &Kit, ohms: f64, corner: ResistorCorner, celsius: f64) -> f64 {
    let figures = kit.quench_resistor.get(corner);
    (ohms - kit.at_temperature(&figures.ohm_fixed, celsius)) / kit.at_temperature(&figures.ohm_per_um, celsius)
}

pub fn total_ohm(kit: &Kit, quench: &Quench, corner: &Corner) -> f64 {
    switch_ohm(kit, &quench.switch, corner.process, corner.celsius) + resistor_ohm(kit, &quench.resistor, corner.resistor, corner.celsius)
}

fn resistor_ff(kit: &Kit, resistor: &Resistor) -> f64 {
    kit.quench_resistor_cap.ff_per_um * resistor.l + kit.quench_resistor_cap.ff_fixed
}

/// The front end's own capacitance on the cathode: sensing gates, clamp drain and RQ's end.
pub fn cathode_ff(kit: &Kit, quench: &Quench, load: &CathodeLoad) -> f64 {
    kit.sense_cap.gate_ff_per_um * (load.sense_n.w + load.sense_p.w)
        + kit.sense_cap.clamp_drain_ff_per_um * load.clamp.w
        + resistor_ff(kit, &quench.resistor) / 2.0
}

/// Capacitance between MQ and RQ: the drain side of MQ while on and RQ's other end.
pub fn quench_node_ff(kit: &Kit, quench: &Quench) -> f64 {
    kit.quench_switch.drain_ff_per_um2 * quench.switch.w * quench.switch.l + resistor_ff(kit, &quench.resistor) / 2.0
}

/// Time for the cathode to come back within 10% of Ve, R C ln 10 with the Elmore constant of the two-node path.
pub fn dead_time_ns(config: &Config, kit: &Kit, quench: &Quench, load: &CathodeLoad, corner: &Corner) -> f64 {
    let front = &config.frontend;
    let switch = switch_ohm(kit, &quench.switch, corner.process, corner.celsius);
    let resistor = resistor_ohm(kit, &quench.resistor, corner.resistor, corner.celsius);
    let cathode = front.junction_ff + front.k_load_ff + front.k_wiring_ff + cathode_ff(kit, quench, load);
    let between = quench_node_ff(kit, quench) + front.kq_wiring_ff;
    let seconds = ((switch + resistor) * cathode + switch * between) * 1e-15;
    seconds * 10f64.ln() * 1e9
}

/// The K load at which this corner reaches the longest dead time: the allowance plus what the corner has to spare.
fn corner_k_load_ff(config: &Config, kit: &Kit, quench: &Quench, load: &CathodeLoad, corner: &Corner) -> f64 {
    let front = &config.frontend;
    let ns_per_ff = total_ohm(kit, quench, corner) * 1e-15 * 10f64.ln() * 1e9;
    front.k_load_ff + (front.dead_time_max_ns - dead_time_ns(config, kit, quench, load, corner)) / ns_per_ff
}

/// Every process, characterised temperature and resistor corner.
pub fn corners(kit: &Kit) -> Vec<Corner> {
    let mut corners = Vec::new();
    for process in PROCESSES {
        for &celsius in &kit.temperatures {
            for resistor in RESISTOR_CORNERS {
                corners.push(Corner { process, resistor, celsius });
            }
        }
    }
    corners
}

/// Extremes of the dead time and the total resistance over the corners.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Spread {
    pub shortest: (f64, Corner),
    pub longest: (f64, Corner),
    pub least_ohm: (f64, Corner),
    /// the largest K load that keeps the slowest corner within the window, and that corner
    pub largest_k_load: (f64, Corner),
}

impl Spread {
    pub fn ratio(&self) -> f64 {
        self.longest.0 / self.shortest.0
    }

    pub fn centre_ns(&self) -> f64 {
        (self.longest.0 * self.shortest.0).sqrt()
    }
}

pub fn spread(config: &Config, kit: &Kit, quench: &Quench, load: &CathodeLoad) -> Spread {
    let typical = Corner::typical();
    let first = dead_time_ns(config, kit, quench, load, &typical);
    let mut spread = Spread {
        shortest: (first, typical),
        longest: (first, typical),
        least_ohm: (total_ohm(kit, quench, &typical), typical),
        largest_k_load: (corner_k_load_ff(config, kit, quench, load, &typical), typical),
    };
    for corner in corners(kit) {
        let time = dead_time_ns(config, kit, quench, load, &corner);
        let ohm = total_ohm(kit, quench, &corner);
        let k_load = corner_k_load_ff(config, kit, quench, load, &corner);
        if time < spread.shortest.0 {
            spread.shortest = (time, corner);
        }
        if time > spread.longest.0 {
            spread.longest = (time, corner);
        }
        if ohm < spread.least_ohm.0 {
            spread.least_ohm = (ohm, corner);
        }
        if k_load < spread.largest_k_load.0 {
            spread.largest_k_load = (k_load, corner);
        }
    }
    spread
}

/// MQ and RQ that split `total_ohm` at tt, 27 C and typical resistors by the configured share.
fn split(config: &Config, kit: &Kit, total_ohm: f64) -> Result<Quench, Error> {
    let share = config.frontend.quench_share;
    let typical = Corner::typical();
    let square = kit.at_temperature(kit.quench_switch.ohm_square.get(typical.process), typical.celsius);

    let length = share * total_ohm * QUENCH_WIDTH / square;
    if length < HV_MIN_LENGTH {
        return error(format!(
            "dead_time: MQ's share of {:.1} kOhm needs L = {:.2} um at W = {} um, below the {} um least length",
            share * total_ohm / 1e3,
            length,
            QUENCH_WIDTH,
            HV_MIN_LENGTH
        ));
    }
    let resistor_length = resistor_length(kit, (1.0 - share) * total_ohm, typical.resistor, typical.celsius);
    if resistor_length <= 0.0 {
        return error(format!("dead_time: RQ's share of {:.1} kOhm is below its own head resistance", (1.0 - share) * total_ohm / 1e3));
    }
    Ok(Quench {
        switch: Mos { w: QUENCH_WIDTH, l: length, nf: 1 },
        resistor: Resistor { model: QUENCH_RESISTOR, w: QUENCH_RESISTOR_WIDTH, l: resistor_length },
    })
}

/// Sizes MQ and RQ so that the dead time is centred in its window over every corner, then asserts it.
pub fn size_quench(config: &Config, kit: &Kit, load: &CathodeLoad) -> Result<Quench, Error> {
    let front = &config.frontend;
    let mut total = front.dead_time_centre_ns * 1e-9 / 10f64.ln() / ((front.junction_ff + front.k_load_ff) * 1e-15);
    let mut quench = split(config, kit, total)?;

    // the centre is nearly proportional to the total resistance
    for _ in 0..50 {
        let centre = spread(config, kit, &quench, load).centre_ns();
        total *= front.dead_time_centre_ns / centre;
        quench = split(config, kit, total)?;
        if (centre / front.dead_time_centre_ns - 1.0).abs() < 1e-9 {
            break;
        }
    }

    quench.switch.l = snap(quench.switch.l);
    quench.resistor.l = snap(quench.resistor.l);
    check_quench(config, kit, &quench, load)?;
    Ok(quench)
}

/// Asserts the dead-time window over every corner, the K load allowance, the least recharge resistance and the
/// quarter-width fault.
pub fn check_quench(config: &Config, kit: &Kit, quench: &Quench, load: &CathodeLoad) -> Result<Spread, Error> {
    let front = &config.frontend;
    let spread = spread(config, kit, quench, load);
    let window = front.dead_time_max_ns / front.dead_time_min_ns;
    if spread.ratio() > window {
        return error(format!(
            "dead_time: the dead time spreads {:.3}:1 over the corners ({:.1} ns at {} to {:.1} ns at {}), wider than the {} to {} ns window ({:.3}:1)",
            spread.ratio(),
            spread.shortest.0,
            spread.shortest.1.name(),
            spread.longest.0,
            spread.longest.1.name(),
            front.dead_time_min_ns,
            front.dead_time_max_ns,
            window
        ));
    }
    if front.k_load_ff > spread.largest_k_load.0 {
        return error(format!(
            "dead_time: the K load allowance of {} fF exceeds the largest K load of {:.2} fF that keeps {} within {} ns",
            front.k_load_ff,
            spread.largest_k_load.0,
            spread.largest_k_load.1.name(),
            front.dead_time_max_ns
        ));
    }
    if spread.shortest.0 < front.dead_time_min_ns || spread.longest.0 > front.dead_time_max_ns {
        return error(format!(
            "dead_time: the dead time runs from {:.1} to {:.1} ns over the corners, outside the {} to {} ns window",
            spread.shortest.0, spread.longest.0, front.dead_time_min_ns, front.dead_time_max_ns
        ));
    }

    // the avalanche must fall below the SPAD model's quench current at the largest excess bias
    let least_ohm = front.ve_max / (front.quench_current_ua * 1e-6);
    if spread.least_ohm.0 < least_ohm {
        return error(format!(
            "dead_time: the recharge resistance falls to {:.1} kOhm at {}, below the {:.1} kOhm that quenches {} uA at Ve = {} V",
            spread.least_ohm.0 / 1e3,
            spread.least_ohm.1.name(),
            least_ohm / 1e3,
            front.quench_current_ua,
            front.ve_max
        ));
    }

    let quarter = quarter_width_ns(config, kit, quench, load);
    if quarter <= front.dead_time_max_ns {
        return error(format!(
            "dead_time: MQ at a quarter of its width gives {:.1} ns at tt, inside the {} ns limit, so the planted fault would pass",
            quarter, front.dead_time_max_ns
        ));
    }
    Ok(spread)
}

/// Dead time at tt with MQ cut to a quarter of its width, as the planted fault draws it.
pub fn quarter_width_ns(config: &Config, kit: &Kit, quench: &Quench, load: &CathodeLoad) -> f64 {
    let mut fault = *quench;
    fault.switch.w /= 4.0;
    dead_time_ns(config, kit, &fault, load, &Corner::typical())
}
