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

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Config {
    pub kit: String,
    pub line: Line,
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
            if mos.nf == 0 {
                return error(format!("line.{}: nf must be at least 1", name));
            }
            if mos.l < 0.15 {
                return error(format!("line.{}: L = {} um is below the 0.15 um that the 1.8 V devices allow", name, mos.l));
            }
            if mos.w / f64::from(mos.nf) < 0.42 {
                return error(format!("line.{}: finger width {} um is below 0.42 um", name, mos.w / f64::from(mos.nf)));
            }
        }
        let bias = line.bias;
        if !(bias.nominal_ua > 0.0 && bias.tune_low > 0.0 && bias.tune_low < 1.0 && bias.tune_high > 1.0) {
            return error("line.bias: the nominal current must be positive with tune_low below 1 and tune_high above 1");
        }
        let mim = line.unit.mim;
        if mim.w < 2.0 || mim.l < 2.0 {
            return error(format!("line.unit.mim: {} x {} um is below the 2 um side of cap_mim_m3_1", mim.w, mim.l));
        }
        Ok(())
    }
}

fn one_line(text: &str) -> String {
    text.split_whitespace().collect::<Vec<_>>().join(" ")
}
