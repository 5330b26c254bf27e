use crate::config::{error, Error};
use serde::Deserialize;
use std::path::Path;

pub const DEFAULT_KIT: &str = include_str!("../../config/kit.toml");

pub const PROCESSES: [Process; 5] = [Process::Tt, Process::Ss, Process::Ff, Process::Sf, Process::Fs];
pub const RESISTOR_CORNERS: [ResistorCorner; 3] = [ResistorCorner::Typical, ResistorCorner::High, ResistorCorner::Low];
pub const LOCKED_CORNERS: [&str; 5] = ["tt", "ss_hot", "ff_cold", "sf_cold", "fs_hot"];

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Process {
    Tt,
    Ss,
    Ff,
    Sf,
    Fs,
}

impl Process {
    pub fn name(self) -> &'static str {
        match self {
            Process::Tt => "tt",
            Process::Ss => "ss",
            Process::Ff => "ff",
            Process::Sf => "sf",
            Process::Fs => "fs",
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum ResistorCorner {
    Typical,
    High,
    Low,
}

impl ResistorCorner {
    pub fn name(self) -> &'static str {
        match self {
            ResistorCorner::Typical => "typical",
            ResistorCorner::High => "high",
            ResistorCorner::Low => "low",
        }
    }
}

/// Figures per characterised temperature.
pub type PerTemperature = Vec<f64>;

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct PerProcess {
    pub tt: PerTemperature,
    pub ss: PerTemperature,
    pub ff: PerTemperature,
    pub sf: PerTemperature,
    pub fs: PerTemperature,
}

impl PerProcess {
    pub fn get(&self, process: Process) -> &PerTemperature {
        match process {
            Process::Tt => &self.tt,
            Process::Ss => &self.ss,
            Process::Ff => &self.ff,
            Process::Sf => &self.sf,
            Process::Fs => &self.fs,
        }
    }
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct PerCorner<T> {
    pub tt: T,
    pub ss_hot: T,
    pub ff_cold: T,
    pub sf_cold: T,
    pub fs_hot: T,
}

impl<T> PerCorner<T> {
    /// The figure of a locked corner, None for another name.
    pub fn get(&self, corner: &str) -> Option<&T> {
        by_corner(corner, [&self.tt, &self.ss_hot, &self.ff_cold, &self.sf_cold, &self.fs_hot])
    }
}

/// One of five figures given in the order of LOCKED_CORNERS.
fn by_corner<'a, T>(corner: &str, figures: [&'a T; 5]) -> Option<&'a T> {
    LOCKED_CORNERS.iter().position(|&name| name == corner).map(|index| figures[index])
}

/// R = ohm_per_um l + ohm_fixed, per temperature.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ResistorFigures {
    pub ohm_per_um: PerTemperature,
    pub ohm_fixed: PerTemperature,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ResistorTable {
    pub model: String,
    pub typical: ResistorFigures,
    pub high: ResistorFigures,
    pub low: ResistorFigures,
}

impl ResistorTable {
    pub fn get(&self, corner: ResistorCorner) -> &ResistorFigures {
        match corner {
            ResistorCorner::Typical => &self.typical,
            ResistorCorner::High => &self.high,
            ResistorCorner::Low => &self.low,
        }
    }
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct PolyCap {
    pub ff_per_um: f64,
    pub ff_fixed: f64,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct QuenchSwitch {
    /// R W / L of pfet_g5v0d10v5 fully on
    pub ohm_square: PerProcess,
    pub drain_ff_per_um2: f64,
}

/// Square law I = beta W (V - Vt)^2 at L 0.5 um, fitted at the bias of the sensing inverter.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Sense {
    pub nfet_vt: PerProcess,
    pub nfet_beta_ua_per_um: PerProcess,
    pub pfet_vt: PerProcess,
    pub pfet_beta_ua_per_um: PerProcess,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct SenseCap {
    pub gate_ff_per_um: f64,
    pub clamp_drain_ff_per_um: f64,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Shifter {
    pub nfet_ua_per_um: PerCorner<f64>,
    pub pfet_ua_per_um: PerCorner<f64>,
}

/// t_u = a + b / I with I in uA, and the delay of the line's mux and output buffer.
#[derive(Debug, Clone, Copy, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct UnitFit {
    pub a_ns: f64,
    pub b_ns_ua: f64,
    pub fit_error_pct: f64,
    pub mux_ns: f64,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct LineFigures {
    /// "extracted" or "schematic"
    pub netlist: String,
    pub tt: UnitFit,
    pub ss_hot: UnitFit,
    pub ff_cold: UnitFit,
    pub sf_cold: UnitFit,
    pub fs_hot: UnitFit,
}

impl LineFigures {
    pub fn get(&self, corner: &str) -> Option<&UnitFit> {
        by_corner(corner, [&self.tt, &self.ss_hot, &self.ff_cold, &self.sf_cold, &self.fs_hot])
    }
}

/// Bias cell devices: one pnp_05v5 emitter at `ctat_ua` and tt per temperature, and the current of one
/// starving device over that of a stack of `stack` copies on its gate, per locked corner.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct BiasDevices {
    pub stack: u32,
    pub ctat_ua: f64,
    pub vbe_v: PerTemperature,
    pub mirror_n_temperature: PerTemperature,
    pub mirror_p_temperature: PerTemperature,
    pub mirror_n: PerCorner<f64>,
    pub mirror_p: PerCorner<f64>,
}

/// The unit fit at tt per temperature.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct LineTemperature {
    pub a_ns: PerTemperature,
    pub b_ns_ua: PerTemperature,
}

/// Kit figures from tb/kit/characterise.sh.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Kit {
    pub temperatures: Vec<f64>,
    pub quench_resistor: ResistorTable,
    pub quench_resistor_cap: PolyCap,
    pub pull_down_resistor: ResistorTable,
    pub quench_switch: QuenchSwitch,
    pub sense: Sense,
    pub sense_cap: SenseCap,
    pub shifter: Shifter,
    pub bias: BiasDevices,
    pub line: LineFigures,
    pub line_temperature: LineTemperature,
}

impl Kit {
    pub fn default_kit() -> Kit {
        Kit::parse(DEFAULT_KIT).expect("built-in kit figures")
    }

    pub fn parse(text: &str) -> Result<Kit, Error> {
        let kit: Kit = toml::from_str(text).map_err(|e| Error(format!("kit: {}", one_line(&e.to_string()))))?;
        kit.validate()?;
        Ok(kit)
    }

    pub fn load(path: &Path) -> Result<Kit, Error> {
        let text = std::fs::read_to_string(path).map_err(|e| Error(format!("cannot read kit {}: {}", path.display(), e)))?;
        Kit::parse(&text).map_err(|e| Error(format!("{}: {}", path.display(), e.0)))
    }

    fn validate(&self) -> Result<(), Error> {
        let count = self.temperatures.len();
        if count < 2 || self.temperatures.windows(2).any(|pair| pair[0] >= pair[1]) {
            return error("kit: temperatures must hold two or more rising values");
        }
        let mut tables: Vec<(String, &PerTemperature, bool)> = Vec::new();
        for corner in RESISTOR_CORNERS {
            let name = corner.name();
            tables.push((format!("quench_resistor.{}.ohm_per_um", name), &self.quench_resistor.get(corner).ohm_per_um, true));
            tables.push((format!("quench_resistor.{}.ohm_fixed", name), &self.quench_resistor.get(corner).ohm_fixed, false));
            tables.push((format!("pull_down_resistor.{}.ohm_per_um", name), &self.pull_down_resistor.get(corner).ohm_per_um, true));
            tables.push((format!("pull_down_resistor.{}.ohm_fixed", name), &self.pull_down_resistor.get(corner).ohm_fixed, false));
        }
        for process in PROCESSES {
            let name = process.name();
            tables.push((format!("quench_switch.ohm_square.{}", name), self.quench_switch.ohm_square.get(process), true));
            tables.push((format!("sense.nfet_vt.{}", name), self.sense.nfet_vt.get(process), false));
            tables.push((format!("sense.nfet_beta_ua_per_um.{}", name), self.sense.nfet_beta_ua_per_um.get(process), true));
            tables.push((format!("sense.pfet_vt.{}", name), self.sense.pfet_vt.get(process), false));
            tables.push((format!("sense.pfet_beta_ua_per_um.{}", name), self.sense.pfet_beta_ua_per_um.get(process), true));
        }
        tables.push(("bias.vbe_v".to_string(), &self.bias.vbe_v, true));
        tables.push(("bias.mirror_n_temperature".to_string(), &self.bias.mirror_n_temperature, true));
        tables.push(("bias.mirror_p_temperature".to_string(), &self.bias.mirror_p_temperature, true));
        tables.push(("line_temperature.a_ns".to_string(), &self.line_temperature.a_ns, false));
        tables.push(("line_temperature.b_ns_ua".to_string(), &self.line_temperature.b_ns_ua, true));
        for (name, values, positive) in tables {
            if values.len() != count {
                return error(format!("kit: {} holds {} values, one per temperature needs {}", name, values.len(), count));
            }
            if let Some(value) = values.iter().find(|value| !value.is_finite() || (positive && **value <= 0.0)) {
                return error(format!("kit: {} holds {}, not a {}number", name, value, if positive { "positive " } else { "" }));
            }
        }
        let mut scalars = vec![
            ("quench_resistor_cap.ff_per_um".to_string(), self.quench_resistor_cap.ff_per_um),
            ("quench_switch.drain_ff_per_um2".to_string(), self.quench_switch.drain_ff_per_um2),
            ("sense_cap.gate_ff_per_um".to_string(), self.sense_cap.gate_ff_per_um),
            ("sense_cap.clamp_drain_ff_per_um".to_string(), self.sense_cap.clamp_drain_ff_per_um),
            ("bias.ctat_ua".to_string(), self.bias.ctat_ua),
            ("bias.stack".to_string(), f64::from(self.bias.stack)),
        ];
        for corner in LOCKED_CORNERS {
            let fit = self.line.get(corner).unwrap();
            scalars.push((format!("shifter.nfet_ua_per_um.{}", corner), *self.shifter.nfet_ua_per_um.get(corner).unwrap()));
            scalars.push((format!("shifter.pfet_ua_per_um.{}", corner), *self.shifter.pfet_ua_per_um.get(corner).unwrap()));
            scalars.push((format!("line.{}.b_ns_ua", corner), fit.b_ns_ua));
            scalars.push((format!("bias.mirror_n.{}", corner), *self.bias.mirror_n.get(corner).unwrap()));
            scalars.push((format!("bias.mirror_p.{}", corner), *self.bias.mirror_p.get(corner).unwrap()));
            scalars.push((format!("line.{}.mux_ns", corner), fit.mux_ns));
            if !fit.a_ns.is_finite() {
                return error(format!("kit: line.{}.a_ns holds {}, not a number", corner, fit.a_ns));
            }
        }
        for (name, value) in scalars {
            if !(value.is_finite() && value > 0.0) {
                return error(format!("kit: {} holds {}, not a positive number", name, value));
            }
        }
        if !["extracted", "schematic"].contains(&self.line.netlist.as_str()) {
            return error(format!("kit: line.netlist is '{}', not extracted or schematic", self.line.netlist));
        }
        Ok(())
    }

    /// A per-temperature figure at `celsius`, linear between the characterised temperatures and beyond them.
    pub fn at_temperature(&self, values: &[f64], celsius: f64) -> f64 {
        let temperatures = &self.temperatures;
        let last = temperatures.len() - 1;
        let segment = (0..last).find(|&index| celsius <= temperatures[index + 1]).unwrap_or(last - 1);
        let (low, high) = (temperatures[segment], temperatures[segment + 1]);
        let fraction = (celsius - low) / (high - low);
        values[segment] + fraction * (values[segment + 1] - values[segment])
    }

    pub fn unit_fit(&self, corner: &str) -> Option<&UnitFit> {
        self.line.get(corner)
    }
}

fn one_line(text: &str) -> String {
    text.split_whitespace().collect::<Vec<_>>().join(" ")
}
