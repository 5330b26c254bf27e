use super::Deck;
use crate::config::{Config, Error, Mos};
use crate::pdk::devices;
use crate::sizing::{self, bias::PNP_RATIO, Kit};
use std::fmt::Write;

pub const BIAS_PORTS: [&str; 8] = ["TUNE", "ARM", "VBN", "VBP", "VQ", "VDD", "VHV", "VSS"];

impl Deck {
    fn pnp(&mut self, name: &str, emitter: &str) {
        writeln!(self.text, "X{} VSS VSS {} {}", name, emitter, devices::PNP).unwrap();
    }

    /// `count` copies of `size` in series from `top` to `bottom`, every gate on `gate`.
    fn stack(&mut self, name: &str, model: &str, top: &str, gate: &str, bottom: &str, body: &str, size: Mos, count: u32) {
        for index in 0..count {
            let upper = if index == 0 { top.to_string() } else { format!("{}_{}", name, index) };
            let lower = if index + 1 == count { bottom.to_string() } else { format!("{}_{}", name, index + 1) };
            self.mos(&format!("{}{}", name, index + 1), model, &upper, gate, &lower, body, size);
        }
    }
}

pub fn bias(config: &Config, kit: &Kit) -> Result<String, Error> {
    let cell = &config.bias;
    let sizes = sizing::bias::size(config, kit)?;
    let unit = &config.line.unit;
    let mut deck = Deck::new();
    deck.open("towl_bias", &BIAS_PORTS);

    // PTAT core: equal currents hold E1 and A2 together, so R1 carries VT ln 8
    deck.pnp("Q1", "E1");
    for index in 1..=PNP_RATIO {
        deck.pnp(&format!("Q2_{}", index), "E2");
    }
    deck.resistor("R1", "A2", "E2", sizes.ptat_resistor.model, sizes.ptat_resistor.l);
    deck.mos("MN1", devices::NFET_HV, "N1", "N1", "E1", "VSS", cell.core_n);
    deck.mos("MN2", devices::NFET_HV, "N2", "N1", "A2", "VSS", cell.core_n);
    deck.mos("MP3", devices::PFET_HV, "N2", "N2", "VHV", "VHV", cell.core_p);
    deck.mos("MP4", devices::PFET_HV, "N1", "N2", "VHV", "VHV", cell.core_p);

    // CTAT branch: a copy of MN1 puts VBE across R2
    deck.mos("MN6", devices::NFET_HV, "N7", "N1", "C6", "VSS", cell.core_n);
    deck.resistor("R2", "C6", "VSS", sizes.ctat_resistor.model, sizes.ctat_resistor.l);
    deck.mos("MP7", devices::PFET_HV, "N7", "N7", "VHV", "VHV", cell.core_p);

    // start-up: while N1 is low, SU pulls the mirror's gate down
    deck.mos("MS1", devices::NFET_HV, "N2", "SU", "VSS", "VSS", cell.startup_n);
    deck.mos("MS2", devices::PFET_HV, "SU", "N1", "VHV", "VHV", cell.startup_pull_up);
    deck.mos("MS3", devices::NFET_HV, "SU", "N1", "VSS", "VSS", cell.startup_n);

    // gate lines filtered for the copies
    deck.resistor("RF2", "N2", "N2F", sizes.filter_resistor.model, sizes.filter_resistor.l);
    deck.mim("CF2", "N2F", "VHV", cell.filter_mim);
    deck.resistor("RF7", "N7", "N7F", sizes.filter_resistor.model, sizes.filter_resistor.l);
    deck.mim("CF7", "N7F", "VHV", cell.filter_mim);

    // fixed part of the nfet diode current, then the tail that the TUNE pair steers to VBN as TUNE rises
    for (name, drain, count) in [("MF", "VBN", sizes.fixed_copies), ("MT", "TAIL", sizes.tail_copies)] {
        for index in 1..=count {
            deck.mos(&format!("{}2_{}", name, index), devices::PFET_HV, drain, "N2F", "VHV", "VHV", cell.core_p);
            deck.mos(&format!("{}7_{}", name, index), devices::PFET_HV, drain, "N7F", "VHV", "VHV", cell.core_p);
        }
    }
    deck.resistor("RS1", "TAIL", "S1", sizes.pair_resistor.model, sizes.pair_resistor.l);
    deck.resistor("RS2", "TAIL", "S2", sizes.pair_resistor.model, sizes.pair_resistor.l);
    deck.mos("MTA", devices::PFET_HV, "VSS", "TUNE", "S1", "S1", cell.pair);
    deck.mos("MTB", devices::PFET_HV, "VBN", "REF", "S2", "S2", cell.pair);
    deck.resistor("RD1", "VDD", "REF", sizes.reference_resistor.model, sizes.reference_resistor.l);
    deck.resistor("RD2", "REF", "VSS", sizes.reference_resistor.model, sizes.reference_resistor.l);
    deck.mim("CD", "REF", "VSS", cell.reference_mim);

    // line diodes: stacks of the unit's own starving devices, the pfet stack fed by a copy of the nfet one
    deck.stack("DN", devices::NFET, "VBN", "VBN", "VSS", "VSS", unit.starve_n, cell.diode_stack);
    deck.stack("DR", devices::NFET, "VBP", "VBN", "VSS", "VSS", unit.starve_n, cell.diode_stack);
    deck.stack("DP", devices::PFET, "VBP", "VBP", "VDD", "VDD", unit.starve_p, cell.diode_stack);

    // ARM up to VHV: VQ is low while ARM is high
    deck.inverter("AI", "ARM", "ARMB", config.stage.logic);
    deck.mos("MA1", devices::NFET_HV, "QB", "ARM", "VSS", "VSS", cell.arm_n);
    deck.mos("MA2", devices::NFET_HV, "Q", "ARMB", "VSS", "VSS", cell.arm_n);
    deck.mos("MA3", devices::PFET_HV, "QB", "Q", "VHV", "VHV", cell.arm_p);
    deck.mos("MA4", devices::PFET_HV, "Q", "QB", "VHV", "VHV", cell.arm_p);
    deck.mos("MQN", devices::NFET_HV, "VQ", "Q", "VSS", "VSS", cell.quench_driver.n);
    deck.mos("MQP", devices::PFET_HV, "VQ", "Q", "VHV", "VHV", cell.quench_driver.p);
    deck.close("towl_bias");
    Ok(deck.text)
}
