use super::{Deck, LINE_PORTS};
use crate::config::{Config, Error, Inverter, Stage, Starved};
use crate::pdk::devices;
use crate::sizing::{self, Kit};

pub const FRONTEND_PORTS: [&str; 11] = ["K", "GATE", "ARM", "VQ", "VBN", "VBP", "P", "X", "VDD", "VHV", "VSS"];
pub const STAGE_PORTS: [&str; 14] =
    ["VIN", "VOUT", "K", "GATE", "ARM", "DSEL0", "DSEL1", "DSEL2", "VBN", "VBP", "VQ", "VDD", "VHV", "VSS"];

impl Deck {
    fn nand(&mut self, name: &str, inputs: &[&str], output: &str, size: Inverter) {
        let mut node = output.to_string();
        for (index, input) in inputs.iter().enumerate() {
            let lower = if index + 1 == inputs.len() { "VSS".to_string() } else { format!("{}_{}", name, index + 1) };
            self.mos(&format!("{}N{}", name, index + 1), devices::NFET, &node, input, &lower, "VSS", size.n);
            self.mos(&format!("{}P{}", name, index + 1), devices::PFET, output, input, "VDD", "VDD", size.p);
            node = lower;
        }
    }

    fn nor(&mut self, name: &str, inputs: &[&str], output: &str, size: Inverter) {
        let mut node = "VDD".to_string();
        for (index, input) in inputs.iter().enumerate() {
            let lower = if index + 1 == inputs.len() { output.to_string() } else { format!("{}_{}", name, index + 1) };
            self.mos(&format!("{}N{}", name, index + 1), devices::NFET, output, input, "VSS", "VSS", size.n);
            self.mos(&format!("{}P{}", name, index + 1), devices::PFET, &lower, input, &node, "VDD", size.p);
            node = lower;
        }
    }

    /// Falling-edge hold: the inner node falls at once through the switch and rises through the starving
    /// pfet on VBP, so `output` follows a rising input at once and a falling one after the hold.
    fn hold(&mut self, name: &str, input: &str, output: &str, size: Starved) {
        let inner = format!("{}_A", name);
        let starved = format!("{}_S", name);
        self.mos(&format!("{}PS", name), devices::PFET, &starved, "VBP", "VDD", "VDD", size.starve);
        self.mos(&format!("{}P", name), devices::PFET, &inner, input, &starved, "VDD", size.switch_p);
        self.mos(&format!("{}N", name), devices::NFET, &inner, input, "VSS", "VSS", size.switch_n);
        self.mim(&format!("{}C", name), &inner, "VSS", size.mim);
        self.inverter(&format!("{}O", name), &inner, output, size.out);
    }

    /// The stage's devices on node X: the NOR pull-up from VDD and pull-down on VIN, and the line driver to LI.
    /// The front-end benches load X with the same devices.
    pub(crate) fn x_node(&mut self, stage: &Stage) {
        self.mos("XN", devices::NFET, "X", "VIN", "VSS", "VSS", stage.x_node.n);
        self.mos("XP1", devices::PFET, "XP", "VIN", "VDD", "VDD", stage.x_node.p);
        self.mos("XP2", devices::PFET, "X", "P", "XP", "VDD", stage.x_node.p);
        self.inverter("LD", "X", "LI", stage.line_driver);
    }

    /// Rising-edge delay with a fast reset: the inner node falls through the starving nfet on VBN and rises
    /// at once through the switch.
    fn rise_delay(&mut self, name: &str, input: &str, output: &str, size: Starved) {
        let inner = format!("{}_A", name);
        let starved = format!("{}_S", name);
        self.mos(&format!("{}P", name), devices::PFET, &inner, input, "VDD", "VDD", size.switch_p);
        self.mos(&format!("{}N", name), devices::NFET, &inner, input, &starved, "VSS", size.switch_n);
        self.mos(&format!("{}NS", name), devices::NFET, &starved, "VBN", "VSS", "VSS", size.starve);
        self.mim(&format!("{}C", name), &inner, "VSS", size.mim);
        self.inverter(&format!("{}O", name), &inner, output, size.out);
    }
}

pub fn frontend(config: &Config, kit: &Kit) -> Result<String, Error> {
    let stage = &config.stage;
    let sizes = sizing::frontend(config, kit)?;
    let mut deck = Deck::new();
    deck.open("towl_frontend", &FRONTEND_PORTS);

    // recharge through the quench switch and RQ
    deck.mos("MQ", devices::PFET_HV, "KQ", "VQ", "VHV", "VHV", sizes.quench);
    deck.resistor("RQ", "KQ", "K", sizes.quench_resistor.model, sizes.quench_resistor.l);

    // clamp while ARM and GATE are both low
    deck.nor("CL", &["ARM", "GATE"], "CL", stage.frontend_logic);
    deck.mos("MCL", devices::NFET_HV, "K", "CL", "VSS", "VSS", sizes.clamp);

    // sensing inverter on VHV
    deck.mos("SN", devices::NFET_HV, "S", "K", "VSS", "VSS", sizes.sense_n);
    deck.mos("SP", devices::PFET_HV, "S", "K", "VHV", "VHV", sizes.sense_p);

    // level shifter on VDD behind a guard, so that S's edge lifts no thin gate past VDD
    let shifter = stage.shifter;
    deck.mos("LN", devices::NFET_HV, "SLB", "S", "VSS", "VSS", shifter.pull_down);
    deck.mos("LG", devices::NFET_HV, "SLB", "VDD", "SLG", "VSS", shifter.guard);
    deck.mos("LP", devices::PFET_HV, "SLG", "S", "VDD", "VDD", shifter.pull_up);
    deck.inverter("SL", "SLG", "SL", stage.frontend_logic);
    deck.mos("SLK", devices::PFET, "SLG", "SL", "VDD", "VDD", shifter.keeper);

    // pulse former: T = GATE and SL and H1(GATE and not SL), P a one-shot set by T
    deck.inverter("GI", "GATE", "GB", stage.frontend_logic);
    deck.nor("GN", &["GB", "SL"], "GNS", stage.frontend_logic);
    deck.hold("H1", "GNS", "H1", stage.h1);
    deck.nand("MG", &["GATE", "SL", "H1"], "TB", stage.nand3);
    deck.inverter("TI", "TB", "T", stage.frontend_logic);

    // the one-shot regenerates a runt of T, so P is either absent or w_inj wide from its own rising edge
    deck.nor("OSS", &["T", "PQ"], "PQB", stage.frontend_logic);
    deck.nor("OSR", &["PR", "PQB"], "PQ", stage.frontend_logic);
    deck.inverter("PD", "PQB", "P", stage.p_driver);
    deck.rise_delay("OSD", "P", "PR", stage.one_shot);

    // pull-down onto node X, its vias in one column
    deck.mos("MPD", devices::NFET, "XD", "P", "VSS", "VSS", stage.pulldown);
    deck.resistor("RPD", "X", "XD", &devices::res_high_po(stage.pulldown_resistor.w), stage.pulldown_resistor.l);
    deck.close("towl_frontend");
    Ok(deck.text)
}

pub fn stage(config: &Config) -> String {
    let stage = &config.stage;
    let mut deck = Deck::new();
    deck.open("towl_stage", &STAGE_PORTS);
    deck.instance("FE", &["K", "GATE", "ARM", "VQ", "VBN", "VBP", "P", "X", "VDD", "VHV", "VSS"], "towl_frontend");

    // node X: NOR of VIN and P, whose P pull-down is MPD in the front end
    deck.x_node(stage);
    let line_pins: Vec<&str> = LINE_PORTS.iter().map(|port| match *port {
        "IN" => "LI",
        "OUT" => "LO",
        other => other,
    }).collect();
    deck.instance("LINE", &line_pins, "towl_line");

    // width restorer: trim to the rising delay, then hold the falling edge
    deck.inverter("LOB", "LO", "LOB", stage.logic);
    deck.rise_delay("TD", "LO", "D", stage.trim);
    deck.nor("TR", &["LOB", "D"], "R", stage.logic);
    deck.hold("ST", "R", "VOUT", stage.stretch);
    deck.close("towl_stage");
    deck.text
}
