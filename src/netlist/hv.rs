use super::Deck;
use crate::config::{Config, Error};
use crate::layout::hv::{hv_group, test_groups, test_ports};

/// A thick-oxide test cell: the front end's device lines of its groups, each device's body on its ring.
pub fn test_cell(config: &Config, cell: &str) -> Result<String, Error> {
    let groups = test_groups(config, cell)?;
    let tiles = groups.iter().map(hv_group).collect::<Result<Vec<_>, _>>()?;
    let ports = test_ports(&tiles);
    let ports: Vec<&str> = ports.iter().map(String::as_str).collect();
    let mut deck = Deck::new();
    deck.open(cell, &ports);
    for group in &groups {
        for device in &group.devices {
            let model = group.polarity.model();
            deck.mos(&device.name, model, &device.drain, &device.gate, &device.source, &group.ring, device.mos);
        }
    }
    deck.close(cell);
    Ok(deck.text)
}
