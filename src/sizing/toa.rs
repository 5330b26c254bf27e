use crate::config::{error, Error};

/// How the stage jitter adds up between the injecting stage and OUT.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Law {
    /// σ²(TOA(j)) = (N - j - 1) σ²(τd) + σ²(SPAD) + σ²(INJ), from "A 128x2 CMOS Single-Photon Streak Camera
    /// with Timing-Preserving Latchless Pipeline Readout" (text with Fig. 21.8.1)
    Published { stage_ps: f64 },
    /// σ²(TOA(j)) = (N - j) σ²(τd,local) + (N - j)² σ²(τd,bias) + σ²(SPAD) + σ²(INJ)
    Column { local_ps: f64, bias_ps: f64 },
}

/// One-sigma jitter figures in ps.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Jitter {
    pub law: Law,
    pub spad_ps: f64,
    pub injection_ps: f64,
}

impl Jitter {
    /// σ(TOA(j)) in ps at position j of a column of `stages` stages.
    pub fn sigma_ps(&self, stages: usize, position: usize) -> Result<f64, Error> {
        self.check(stages)?;
        if position >= stages {
            return error(format!("toa: position {} lies outside a column of {} stages (0 to {})", position, stages, stages - 1));
        }

        let fixed = self.spad_ps.powi(2) + self.injection_ps.powi(2);
        let variance = match self.law {
            Law::Published { stage_ps } => (stages - position - 1) as f64 * stage_ps.powi(2) + fixed,
            Law::Column { local_ps, bias_ps } => {
                let passed = (stages - position) as f64;
                passed * local_ps.powi(2) + passed.powi(2) * bias_ps.powi(2) + fixed
            }
        };
        Ok(variance.sqrt())
    }

    /// σ(TOA(j)) in ps at every position, from j = 0.
    pub fn profile_ps(&self, stages: usize) -> Result<Vec<f64>, Error> {
        self.check(stages)?;
        (0..stages).map(|position| self.sigma_ps(stages, position)).collect()
    }

    pub fn worst(&self, stages: usize) -> Result<(usize, f64), Error> {
        worst(&self.profile_ps(stages)?)
    }

    fn check(&self, stages: usize) -> Result<(), Error> {
        if stages == 0 {
            return error("toa: a column needs at least one stage");
        }
        let mut figures = vec![("SPAD jitter", self.spad_ps), ("injection jitter", self.injection_ps)];
        match self.law {
            Law::Published { stage_ps } => figures.push(("stage jitter", stage_ps)),
            Law::Column { local_ps, bias_ps } => {
                figures.push(("local stage jitter", local_ps));
                figures.push(("bias stage jitter", bias_ps));
            }
        }
        for (name, value) in figures {
            if !(value.is_finite() && value >= 0.0) {
                return error(format!("toa: the {} of {} ps must be a finite figure of zero or more", name, value));
            }
        }
        Ok(())
    }
}

/// Position and value of the greatest σ, the lowest position on a tie.
pub fn worst(sigmas: &[f64]) -> Result<(usize, f64), Error> {
    let mut greatest: Option<(usize, f64)> = None;
    for (position, &sigma) in sigmas.iter().enumerate() {
        if !(sigma.is_finite() && sigma >= 0.0) {
            return error(format!("toa: sigma of {} ps at position {} is not a finite figure of zero or more", sigma, position));
        }
        if greatest.is_none_or(|(_, most)| sigma > most) {
            greatest = Some((position, sigma));
        }
    }
    greatest.ok_or_else(|| Error("toa: no positions to pick the worst from".to_string()))
}
