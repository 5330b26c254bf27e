use super::Deck;
use crate::config::{Config, Error};
use crate::pdk::devices;
use crate::sizing::{self, Kit};

pub const TEST_RPD_PORTS: [&str; 2] = ["X", "XD"];
pub const TEST_RQ_PORTS: [&str; 2] = ["KQ", "K"];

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
