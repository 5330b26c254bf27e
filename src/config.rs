use serde::Deserialize;
use std::fmt;
use std::path::Path;

pub const DEFAULT_CONFIG: &str = include_str!("../config/default.toml");

#[derive(Debug)]
pub struct Error(pub String);

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for Error {}

pub fn error<T>(message: impl Into<String>) -> Result<T, Error> {
    Err(Error(message.into()))
}

/// One MOS device: width and length in um, fingers.
#[derive(Debug, Clone, Copy, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Mos {
    pub w: f64,
    pub l: f64,
    #[serde(default = "one")]
    pub nf: u32,
}

fn one() -> u32 {
    1
}

/// A MIM capacitor, sides in um.
#[derive(Debug, Clone, Copy, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Mim {
    pub w: f64,
    pub l: f64,
}

#[derive(Debug, Clone, Copy, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Inverter {
    pub n: Mos,
    pub p: Mos,
}

#[derive(Debug, Clone, Copy, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Unit {
    pub switch_n: Mos,
    pub switch_p: Mos,
    pub starve_n: Mos,
    pub starve_p: Mos,
    pub mim: Mim,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Line {
    /// unit counts at the eight taps, even and rising
    pub taps: Vec<u32>,
    /// units in the chain, the last tap's load included
    pub units: u32,
    pub unit: Unit,
    pub tap_inverter: Inverter,
    pub select_inverter: Inverter,
    pub pass_gate: Inverter,
    pub buffer: Inverter,
    pub bias: Bias,
}

/// Bench bias: the line current at mid TUNE and the TUNE range as fractions of it.
#[derive(Debug, Clone, Copy, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Bias {
    pub nominal_ua: f64,
    pub tune_low: f64,
    pub tune_high: f64,
}

/// A resistor of the kit's poly resistors, width one of the kit's own and length in um.
#[derive(Debug, Clone, Copy, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct PolyResistor {
    pub w: f64,
    pub l: f64,
}

/// A starved edge: one edge of the inner node follows the starving device, the other its switch alone.
#[derive(Debug, Clone, Copy, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Starved {
    pub starve: Mos,
    pub switch_n: Mos,
    pub switch_p: Mos,
    pub mim: Mim,
    pub out: Inverter,
}

/// The level shifter from S to the thin inverter's input SLG. LN pulls SLG down through the guard LG, whose gate
/// is on VDD, so that S's edge lifts only LN's drain past VDD. LP restores SLG after the avalanche and the keeper
/// holds it at VDD while S rises.
#[derive(Debug, Clone, Copy, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Shifter {
    pub pull_down: Mos,
    pub guard: Mos,
    pub pull_up: Mos,
    pub keeper: Mos,
}

/// Logic of the stage around the line: the thin-oxide side of the front end, node X and the width restorer.
#[derive(Debug, Clone, Copy, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Stage {
    /// inverters and two-input gates
    pub logic: Inverter,
    /// inverters and two-input gates of the front end, which drive wires along its routed row
    pub frontend_logic: Inverter,
    /// the three-input NAND of the pulse former, MG included
    pub nand3: Inverter,
    /// the NOR at node X; its P pull-down is MPD
    pub x_node: Inverter,
    /// the inverter from node X to the line
    pub line_driver: Inverter,
    pub pulldown: Mos,
    pub shifter: Shifter,
    /// R_PD in res_high_po
    pub pulldown_resistor: PolyResistor,
    pub h1: Starved,
    /// the reset delay of the one-shot that sets P's width, w_inj
    pub one_shot: Starved,
    /// the inverter that drives P onto MPD and node X
    pub p_driver: Inverter,
    pub trim: Starved,
    pub stretch: Starved,
}

/// Design targets of the front end: supplies in V, capacitance in fF, current in uA, times in ns.
#[derive(Debug, Clone, Copy, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct FrontEnd {
    pub vhv: f64,
    /// SPAD junction capacitance on the cathode
    pub junction_ff: f64,
    /// allowance for the wire from the column's K pin to the SPAD, the largest K load the column accepts
    pub k_load_ff: f64,
    /// the front end's own extracted wiring on K and on KQ, between MQ and RQ
    pub k_wiring_ff: f64,
    pub kq_wiring_ff: f64,
    pub ve_min: f64,
    pub ve_max: f64,
    /// avalanche current below which the SPAD model quenches
    pub quench_current_ua: f64,
    /// share of the recharge resistance in MQ at tt, the rest in RQ
    pub quench_share: f64,
    /// geometric centre of the dead time over the corners
    pub dead_time_centre_ns: f64,
    pub dead_time_min_ns: f64,
    pub dead_time_max_ns: f64,
    pub threshold_v: f64,
    pub threshold_min_v: f64,
    pub threshold_max_v: f64,
    /// one sigma, in ps
    pub spad_jitter_ps: f64,
}

/// Stage delay budget at tt and the part of the stage outside the line.
#[derive(Debug, Clone, Copy, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Tuning {
    /// node X, its inverter, the restorer's leading edge and the output buffer at tt
    pub stage_fixed_ns: f64,
    pub fastest_ns: f64,
    pub slowest_ns: f64,
}

/// The column bias cell: a PTAT and CTAT core on VHV, the TUNE pair, the stacked line diodes and the ARM shifter.
#[derive(Debug, Clone, Copy, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct BiasCell {
    /// copies of the core pfet that carry the fixed part of the nfet diode current
    pub fixed_copies: u32,
    /// line current at the ends of TUNE as fractions of the current at mid TUNE
    pub tune_low: f64,
    pub tune_high: f64,
    /// TUNE voltage across the pair's degeneration that steers the whole tail, in V
    pub steer_v: f64,
    /// devices in each diode stack, each one a copy of the unit's starving device
    pub diode_stack: u32,
    pub core_n: Mos,
    pub core_p: Mos,
    pub pair: Mos,
    /// the copies of the core current sit behind an RC on each gate line
    pub filter_kohm: f64,
    pub filter_mim: Mim,
    /// each half of the divider that sets the pair's reference at VDD / 2
    pub reference_kohm: f64,
    pub reference_mim: Mim,
    pub startup_n: Mos,
    pub startup_pull_up: Mos,
    pub arm_n: Mos,
    pub arm_p: Mos,
    pub quench_driver: Inverter,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Config {
    pub kit: String,
    pub line: Line,
    pub stage: Stage,
    pub frontend: FrontEnd,
    pub tuning: Tuning,
    pub bias: BiasCell,
}

pub const TAP_COUNT: usize = 8;

impl Config {
    pub fn default_config() -> Config {
        Config::parse(DEFAULT_CONFIG).expect("built-in configuration")
    }

    pub fn parse(text: &str) -> Result<Config, Error> {
        let config: Config =
            toml::from_str(text).map_err(|e| Error(format!("configuration: {}", one_line(&e.to_string()))))?;
        config.validate()?;
        Ok(config)
    }

    pub fn load(path: &Path) -> Result<Config, Error> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| Error(format!("cannot read {}: {}", path.display(), e)))?;
        Config::parse(&text)
    }

    pub fn validate(&self) -> Result<(), Error> {
        if self.kit != "sky130" {
            return error(format!("unsupported kit '{}': Towl draws for sky130 only", self.kit));
        }
        let line = &self.line;
        if line.taps.len() != TAP_COUNT {
            return error(format!("line.taps: {} taps given, the mux takes exactly {}", line.taps.len(), TAP_COUNT));
        }
        for (index, &tap) in line.taps.iter().enumerate() {
            if tap == 0 || tap % 2 != 0 {
                return error(format!("line.taps: tap {} is {} units, taps must be even and above zero", index, tap));
            }
            if index > 0 && tap <= line.taps[index - 1] {
                return error(format!(
                    "line.taps: tap {} ({}) does not exceed tap {} ({}), taps must rise",
                    index,
                    tap,
                    index - 1,
                    line.taps[index - 1]
                ));
            }
            if tap > line.units {
                return error(format!(
                    "line.taps: tap {} at {} units lies beyond the chain of {} units",
                    index, tap, line.units
                ));
            }
        }
        let devices = [
            ("unit.switch_n", line.unit.switch_n),
            ("unit.switch_p", line.unit.switch_p),
            ("unit.starve_n", line.unit.starve_n),
            ("unit.starve_p", line.unit.starve_p),
            ("tap_inverter.n", line.tap_inverter.n),
            ("tap_inverter.p", line.tap_inverter.p),
            ("select_inverter.n", line.select_inverter.n),
            ("select_inverter.p", line.select_inverter.p),
            ("pass_gate.n", line.pass_gate.n),
            ("pass_gate.p", line.pass_gate.p),
            ("buffer.n", line.buffer.n),
            ("buffer.p", line.buffer.p),
        ];
        for (name, mos) in devices {
            check_mos(&format!("line.{}", name), mos, 0.15)?;
        }
        let stage = &self.stage;
        let mut thin: Vec<(String, Mos)> = [
            ("stage.logic.n", stage.logic.n),
            ("stage.logic.p", stage.logic.p),
            ("stage.nand3.n", stage.nand3.n),
            ("stage.nand3.p", stage.nand3.p),
            ("stage.x_node.n", stage.x_node.n),
            ("stage.x_node.p", stage.x_node.p),
            ("stage.line_driver.n", stage.line_driver.n),
            ("stage.line_driver.p", stage.line_driver.p),
            ("stage.pulldown", stage.pulldown),
            ("stage.shifter.keeper", stage.shifter.keeper),
            ("stage.p_driver.n", stage.p_driver.n),
            ("stage.p_driver.p", stage.p_driver.p),
        ]
        .iter()
        .map(|(name, mos)| (name.to_string(), *mos))
        .collect();
        for (name, starved) in [("h1", stage.h1), ("one_shot", stage.one_shot), ("trim", stage.trim), ("stretch", stage.stretch)] {
            let prefix = format!("stage.{}", name);
            for (part, mos) in [
                ("starve", starved.starve),
                ("switch_n", starved.switch_n),
                ("switch_p", starved.switch_p),
                ("out.n", starved.out.n),
                ("out.p", starved.out.p),
            ] {
                thin.push((format!("{}.{}", prefix, part), mos));
            }
            if starved.mim.w < 2.0 || starved.mim.l < 2.0 {
                return error(format!("{}.mim: {} x {} um is below the 2 um side of cap_mim_m3_1", prefix, starved.mim.w, starved.mim.l));
            }
        }
        for (name, mos) in &thin {
            check_mos(name, *mos, 0.15)?;
        }
        for (name, mos) in [("pull_down", stage.shifter.pull_down), ("guard", stage.shifter.guard), ("pull_up", stage.shifter.pull_up)] {
            check_mos(&format!("stage.shifter.{}", name), mos, 0.5)?;
        }
        let resistor = stage.pulldown_resistor;
        if !RES_WIDTHS.contains(&resistor.w) || resistor.l < 0.5 {
            return error(format!(
                "stage.pulldown_resistor: {} x {} um, the width must be one of the kit's ({:?}) and the length at least 0.5 um",
                resistor.w, resistor.l, RES_WIDTHS
            ));
        }
        let bias = line.bias;
        if !(bias.nominal_ua > 0.0 && bias.tune_low > 0.0 && bias.tune_low < 1.0 && bias.tune_high > 1.0) {
            return error("line.bias: the nominal current must be positive with tune_low below 1 and tune_high above 1");
        }
        let mim = line.unit.mim;
        if mim.w < 2.0 || mim.l < 2.0 {
            return error(format!("line.unit.mim: {} x {} um is below the 2 um side of cap_mim_m3_1", mim.w, mim.l));
        }
        self.validate_frontend()?;
        self.validate_tuning()?;
        self.validate_bias()
    }

    fn validate_bias(&self) -> Result<(), Error> {
        let bias = &self.bias;
        for (name, value) in [
            ("steer_v", bias.steer_v),
            ("filter_kohm", bias.filter_kohm),
            ("reference_kohm", bias.reference_kohm),
        ] {
            if !(value.is_finite() && value > 0.0) {
                return error(format!("bias.{}: {} must be a positive number", name, value));
            }
        }
        if !(bias.tune_low > 0.0 && bias.tune_low < 1.0 && bias.tune_high > 1.0 && bias.tune_high.is_finite()) {
            return error(format!(
                "bias: the TUNE ends {} and {} must lie below and above the mid current",
                bias.tune_low, bias.tune_high
            ));
        }
        if bias.fixed_copies == 0 {
            return error("bias.fixed_copies: the fixed part needs at least one copy");
        }
        if bias.diode_stack == 0 {
            return error("bias.diode_stack: a stack needs at least one device");
        }
        for (name, mos) in [
            ("core_n", bias.core_n),
            ("core_p", bias.core_p),
            ("pair", bias.pair),
            ("startup_n", bias.startup_n),
            ("startup_pull_up", bias.startup_pull_up),
            ("arm_n", bias.arm_n),
            ("arm_p", bias.arm_p),
            ("quench_driver.n", bias.quench_driver.n),
            ("quench_driver.p", bias.quench_driver.p),
        ] {
            check_mos(&format!("bias.{}", name), mos, 0.5)?;
        }
        for (name, mim) in [("filter_mim", bias.filter_mim), ("reference_mim", bias.reference_mim)] {
            if mim.w < 2.0 || mim.l < 2.0 {
                return error(format!("bias.{}: {} x {} um is below the 2 um side of cap_mim_m3_1", name, mim.w, mim.l));
            }
        }
        Ok(())
    }

    fn validate_frontend(&self) -> Result<(), Error> {
        let front = &self.frontend;
        let figures = [
            ("vhv", front.vhv),
            ("junction_ff", front.junction_ff),
            ("ve_min", front.ve_min),
            ("ve_max", front.ve_max),
            ("quench_current_ua", front.quench_current_ua),
            ("quench_share", front.quench_share),
            ("dead_time_centre_ns", front.dead_time_centre_ns),
            ("dead_time_min_ns", front.dead_time_min_ns),
            ("dead_time_max_ns", front.dead_time_max_ns),
            ("threshold_v", front.threshold_v),
            ("threshold_min_v", front.threshold_min_v),
            ("threshold_max_v", front.threshold_max_v),
            ("spad_jitter_ps", front.spad_jitter_ps),
        ];
        for (name, value) in figures {
            if !(value.is_finite() && value > 0.0) {
                return error(format!("frontend.{}: {} must be a positive number", name, value));
            }
        }
        for (name, value) in [("k_load_ff", front.k_load_ff), ("k_wiring_ff", front.k_wiring_ff), ("kq_wiring_ff", front.kq_wiring_ff)] {
            if !(value.is_finite() && value >= 0.0) {
                return error(format!("frontend.{}: {} must be zero or a positive number", name, value));
            }
        }
        if front.ve_min > front.ve_max || front.ve_max > front.vhv {
            return error(format!(
                "frontend: the excess bias range {} to {} V must rise and stay within VHV = {} V",
                front.ve_min, front.ve_max, front.vhv
            ));
        }
        if front.quench_share >= 1.0 {
            return error(format!("frontend.quench_share: {} leaves nothing for RQ, it must lie below 1", front.quench_share));
        }
        if !(front.dead_time_min_ns < front.dead_time_centre_ns && front.dead_time_centre_ns < front.dead_time_max_ns) {
            return error(format!(
                "frontend: the dead time centre {} ns lies outside its window of {} to {} ns",
                front.dead_time_centre_ns, front.dead_time_min_ns, front.dead_time_max_ns
            ));
        }
        if !(front.threshold_min_v < front.threshold_v && front.threshold_v < front.threshold_max_v) {
            return error(format!(
                "frontend: the sensing threshold {} V lies outside its window of {} to {} V",
                front.threshold_v, front.threshold_min_v, front.threshold_max_v
            ));
        }
        let lowest_cathode = front.vhv - front.ve_min;
        if front.threshold_min_v <= lowest_cathode || front.threshold_max_v >= front.vhv {
            return error(format!(
                "frontend: the threshold window {} to {} V must lie between the cathode swing's ends, {} and {} V",
                front.threshold_min_v, front.threshold_max_v, lowest_cathode, front.vhv
            ));
        }
        Ok(())
    }

    fn validate_tuning(&self) -> Result<(), Error> {
        let tuning = &self.tuning;
        if !(tuning.stage_fixed_ns.is_finite() && tuning.stage_fixed_ns >= 0.0) {
            return error(format!("tuning.stage_fixed_ns: {} must be zero or more", tuning.stage_fixed_ns));
        }
        if !(tuning.fastest_ns > 0.0 && tuning.fastest_ns < tuning.slowest_ns) {
            return error(format!(
                "tuning: the stage range {} to {} ns must be positive and rising",
                tuning.fastest_ns, tuning.slowest_ns
            ));
        }
        Ok(())
    }
}

/// Widths of the kit's poly resistor models (res_high_po and res_xhigh_po), in um.
pub const RES_WIDTHS: [f64; 5] = [0.35, 0.69, 1.41, 2.85, 5.73];

fn check_mos(name: &str, mos: Mos, least_l: f64) -> Result<(), Error> {
    if mos.nf == 0 {
        return error(format!("{}: nf must be at least 1", name));
    }
    if mos.l < least_l {
        return error(format!("{}: L = {} um is below the {} um that the device allows", name, mos.l, least_l));
    }
    if mos.w / f64::from(mos.nf) < 0.42 {
        return error(format!("{}: finger width {} um is below 0.42 um", name, mos.w / f64::from(mos.nf)));
    }
    Ok(())
}

fn one_line(text: &str) -> String {
    text.split_whitespace().collect::<Vec<_>>().join(" ")
}
