use super::Deck;
use crate::config::{Config, Error};
use crate::pdk::devices;
use crate::sizing::{self, Kit};

pub const TEST_RPD_PORTS: [&str; 2] = ["X", "XD"];
pub const TEST_RQ_PORTS: [&str; 2] = ["KQ", "K"];
pub const TEST_STAGE2_PORTS: [&str; 15] =
    ["VIN", "VOUT", "K1", "K2", "GATE", "ARM", "DSEL0", "DSEL1", "DSEL2", "VBN", "VBP", "VQ", "VDD", "VHV", "VSS"];

/// Two stages in series, the first's VOUT on the second's VIN.
pub fn test_stage2() -> String {
    let shared = ["GATE", "ARM", "DSEL0", "DSEL1", "DSEL2", "VBN", "VBP", "VQ", "VDD", "VHV", "VSS"];
    let mut deck = Deck::new();
    deck.open("towl_test_stage2", &TEST_STAGE2_PORTS);
    for (name, input, output, k) in [("S1", "VIN", "V1", "K1"), ("S2", "V1", "VOUT", "K2")] {
        let pins: Vec<&str> = [input, output, k].into_iter().chain(shared).collect();
        deck.instance(name, &pins, "towl_stage");
    }
    deck.close("towl_test_stage2");
    deck.text
}

pub fn test_rpd(config: &Config) -> String {
    let size = config.stage.pulldown_resistor;
    let mut deck = Deck::new();
    deck.open("towl_test_rpd", &TEST_RPD_PORTS);
    deck.resistor("RPD", "X", "XD", &devices::res_high_po(size.w), size.l);
    deck.close("towl_test_rpd");
    deck.text
}

pub fn test_rq(config: &Config, kit: &Kit) -> Result<String, Error> {
    let size = sizing::frontend(config, kit)?.quench_resistor;
    let mut deck = Deck::new();
    deck.open("towl_test_rq", &TEST_RQ_PORTS);
    deck.resistor("RQ", "KQ", "K", size.model, size.l);
    deck.close("towl_test_rq");
    Ok(deck.text)
}
