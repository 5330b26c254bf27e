use towl::config::Config;
use towl::netlist;

fn instances<'a>(deck: &'a str, cell: &str) -> Vec<&'a str> {
    deck.lines().filter(|line| line.starts_with('X') && line.ends_with(cell)).collect()
}

#[test]
fn line_has_every_unit_tap_and_gate() {
    let config = Config::default_config();
    let deck = netlist::line(&config);
    assert_eq!(instances(&deck, "towl_delay_unit").len() as u32, config.line.units);
    for (index, tap) in config.line.taps.iter().enumerate() {
        let gate = deck.lines().find(|line| line.starts_with(&format!("XT{}N ", index))).expect("tap inverter").split_whitespace().nth(2).unwrap();
        assert_eq!(gate, netlist::chain_node(*tap), "tap inverter {} input", index);
    }
    let pass_gates = deck.lines().filter(|line| line.starts_with("XG")).count();
    assert_eq!(pass_gates, 2 * 14, "14 pass gates of two devices");
}

#[test]
fn each_code_reaches_its_own_tap() {
    // walk the mux tree from MO back to a tap for every DSEL code
    let config = Config::default_config();
    let deck = netlist::line(&config);
    let devices: Vec<Vec<&str>> = deck.lines().filter(|line| line.starts_with("XG") && line.contains("nfet")).map(|line| line.split_whitespace().collect()).collect();
    for code in 0..8u32 {
        let mut node = "MO".to_string();
        for bit in (0..3).rev() {
            let high = code >> bit & 1 == 1;
            let gate = if high { format!("DSEL{}", bit) } else { format!("DSELB{}", bit) };
            let device = devices.iter().find(|fields| fields[1] == node && fields[2] == gate).expect("a pass gate drives the node");
            node = device[3].to_string();
        }
        assert_eq!(node, format!("TB{}", code), "code {}", code);
    }
}

#[test]
fn unit_devices_follow_configuration() {
    let config = Config::default_config();
    let deck = netlist::delay_unit(&config);
    let starve_p = config.line.unit.starve_p;
    let line = deck.lines().find(|line| line.starts_with("XMPS")).unwrap();
    assert!(line.contains(&format!("W={} ", starve_p.w)) || line.contains(&format!("W={}", starve_p.w)));
    assert!(line.contains(&format!("nf={}", starve_p.nf)));
    assert!(deck.contains("XC OUT VSS sky130_fd_pr__cap_mim_m3_1"), "MIM top plate on OUT");
}
