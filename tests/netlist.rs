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

fn device<'a>(deck: &'a str, name: &str) -> Vec<&'a str> {
    let line = deck.lines().find(|line| line.split_whitespace().next() == Some(name)).unwrap_or_else(|| panic!("no {}", name));
    line.split_whitespace().collect()
}

fn cell_body<'a>(deck: &'a str, cell: &str) -> &'a str {
    let start = deck.find(&format!(".subckt {} ", cell)).expect("subcircuit");
    let end = deck[start..].find(".ends").expect("end of subcircuit");
    &deck[start..start + end]
}

#[test]
fn stage_cells_hold_kit_devices_only() {
    let config = Config::default_config();
    for cell in ["towl_frontend", "towl_stage", "towl_bias"] {
        let deck = netlist::cell_deck(&config, cell).unwrap();
        for line in deck.lines().filter(|line| !line.is_empty() && !line.starts_with('*') && !line.starts_with('.')) {
            assert!(line.starts_with('X'), "{}: '{}' is not a subcircuit instance", cell, line);
            let model = line.split_whitespace().find(|word| word.starts_with("sky130_fd_pr__") || word.starts_with("towl_"));
            assert!(model.is_some(), "{}: '{}' names neither a kit device nor a towl cell", cell, line);
        }
    }
}

#[test]
fn front_end_wiring() {
    let config = Config::default_config();
    let deck = netlist::cell_deck(&config, "towl_frontend").unwrap();
    let body = cell_body(&deck, "towl_frontend");

    // quench switch on VQ from VHV, then RQ to the cathode
    assert_eq!(device(body, "XMQ")[1..6], ["KQ", "VQ", "VHV", "VHV", "sky130_fd_pr__pfet_g5v0d10v5"]);
    assert_eq!(device(body, "XRQ")[1..5], ["KQ", "K", "VSS", "sky130_fd_pr__res_xhigh_po_0p69"]);

    // clamp gate is NOR(ARM, GATE)
    assert_eq!(device(body, "XMCL")[1..4], ["K", "CL", "VSS"]);
    let pulldowns: Vec<&str> = body.lines().filter(|line| line.starts_with("XCLN")).map(|line| line.split_whitespace().nth(2).unwrap()).collect();
    assert_eq!(pulldowns, ["ARM", "GATE"]);

    // level-shifter pfet has its source and well on VDD, not VHV
    assert_eq!(device(body, "XLP")[3..6], ["VDD", "VDD", "sky130_fd_pr__pfet_g5v0d10v5"]);

    // every gate on S and LN's drain is thick oxide, and the thin inverter sees SLG behind the guard on VDD
    assert_eq!(device(body, "XLG")[1..6], ["SLB", "VDD", "SLG", "VSS", "sky130_fd_pr__nfet_g5v0d10v5"]);
    for line in body.lines().filter(|line| line.contains("01v8")) {
        let nets = &line.split_whitespace().collect::<Vec<_>>()[1..5];
        assert!(!nets.contains(&"S") && !nets.contains(&"SLB"), "thin device on S or SLB: {}", line);
    }
    assert_eq!(device(body, "XSLN")[1..3], ["SL", "SLG"]);
    assert_eq!(device(body, "XSLK")[1..5], ["SLG", "SL", "VDD", "VDD"]);

    // MG is the nfet on GATE that pulls TB down
    assert_eq!(device(body, "XMGN1")[1..3], ["TB", "GATE"]);

    // P drives MPD, which pulls X down through R_PD
    assert_eq!(device(body, "XMPD")[1..4], ["XD", "P", "VSS"]);
    assert_eq!(device(body, "XRPD")[1..5], ["X", "XD", "VSS", "sky130_fd_pr__res_high_po_0p35"]);
}

#[test]
fn front_end_sizes_come_from_the_sizing_engine() {
    let config = Config::default_config();
    let sizes = towl::sizing::frontend(&config, &towl::sizing::Kit::default_kit()).unwrap();
    let deck = netlist::cell_deck(&config, "towl_frontend").unwrap();
    assert!(device(&deck, "XMQ").contains(&format!("L={}", sizes.quench.l).as_str()));
    assert!(device(&deck, "XRQ").contains(&format!("L={}", sizes.quench_resistor.l).as_str()));
    assert!(device(&deck, "XSP").contains(&format!("W={}", sizes.sense_p.w).as_str()));
    assert!(device(&deck, "XLP").contains(&format!("W={}", config.stage.shifter.pull_up.w).as_str()));
}

#[test]
fn stage_wiring() {
    let config = Config::default_config();
    let deck = netlist::cell_deck(&config, "towl_stage").unwrap();
    let body = cell_body(&deck, "towl_stage");

    // node X: NOR of VIN and P
    assert_eq!(device(body, "XXN")[1..3], ["X", "VIN"]);
    assert_eq!(device(body, "XXP2")[1..3], ["X", "P"]);
    assert_eq!(device(body, "XLINE"), ["XLINE", "LI", "LO", "DSEL0", "DSEL1", "DSEL2", "VBN", "VBP", "VDD", "VSS", "towl_line"]);

    // the restorer ends in the hold that drives VOUT
    assert_eq!(device(body, "XSTON")[1..3], ["VOUT", "ST_A"]);
    assert_eq!(device(body, "XSTPS")[2], "VBP");
    assert_eq!(device(body, "XTDNS")[2], "VBN");
}

#[test]
fn bias_wiring() {
    let config = Config::default_config();
    let deck = netlist::cell_deck(&config, "towl_bias").unwrap();
    let body = cell_body(&deck, "towl_bias");
    assert!(body.starts_with(".subckt towl_bias TUNE ARM VBN VBP VQ VDD VHV VSS"));

    // one pnp against eight in parallel, R1 above the eight
    let emitters: Vec<&str> = body.lines().filter(|line| line.starts_with("XQ")).map(|line| line.split_whitespace().nth(3).unwrap()).collect();
    assert_eq!(emitters.iter().filter(|&&node| node == "E1").count(), 1);
    assert_eq!(emitters.iter().filter(|&&node| node == "E2").count(), 8);
    assert_eq!(device(body, "XR1")[1..3], ["A2", "E2"]);
    assert_eq!(device(body, "XR2")[1..3], ["C6", "VSS"]);

    // each diode stack is 14 copies of the unit's starving device, from the line's net to the rail
    for (name, top, gate, rail) in [("DN", "VBN", "VBN", "VSS"), ("DR", "VBP", "VBN", "VSS"), ("DP", "VBP", "VBP", "VDD")] {
        let stack: Vec<Vec<&str>> = body.lines().filter(|line| line.starts_with(&format!("X{}", name))).map(|line| line.split_whitespace().collect()).collect();
        assert_eq!(stack.len() as u32, config.bias.diode_stack, "{} stack", name);
        assert_eq!(stack[0][1], top);
        assert_eq!(stack.last().unwrap()[3], rail);
        assert!(stack.iter().all(|fields| fields[2] == gate), "{} gates", name);
    }

    // the pair steers the tail onto VBN from the reference side, and VQ comes from the shifter on VHV
    assert_eq!(device(body, "XMTB")[1..3], ["VBN", "REF"]);
    assert_eq!(device(body, "XMTA")[1..3], ["VSS", "TUNE"]);
    assert_eq!(device(body, "XMQP")[1..4], ["VQ", "Q", "VHV"]);
    assert_eq!(device(body, "XMA1")[1..3], ["QB", "ARM"]);
}

#[test]
fn bench_load_on_node_x_matches_the_stage() {
    let config = Config::default_config();
    let include = netlist::bench_include(&config).unwrap();
    let load = cell_body(&include, "towl_bench_xload");
    assert!(load.starts_with(".subckt towl_bench_xload X VIN P VDD VSS\n"));

    // the same devices, nets and sizes as node X and the line driver in the stage
    let stage = netlist::cell_deck(&config, "towl_stage").unwrap();
    let stage_body = cell_body(&stage, "towl_stage");
    for name in ["XXN", "XXP1", "XXP2", "XLDN", "XLDP"] {
        assert_eq!(device(load, name), device(stage_body, name), "{}", name);
    }
    assert_eq!(load.lines().filter(|line| line.starts_with('X')).count(), 5);

    // sizes follow the configuration, not a copy
    let mut wider = config.clone();
    wider.stage.x_node.p.w = 3.0;
    wider.stage.line_driver.n.w = 0.5;
    let include = netlist::bench_include(&wider).unwrap();
    let load = cell_body(&include, "towl_bench_xload");
    assert!(device(load, "XXP2").contains(&"W=3"));
    assert!(device(load, "XLDN").contains(&"W=0.5"));
}

#[test]
fn bench_k_load_follows_the_configuration() {
    let config = Config::default_config();
    let include = netlist::bench_include(&config).unwrap();
    assert_eq!(include.lines().filter(|line| line.starts_with(".param k_load ")).collect::<Vec<_>>(), [".param k_load = 25f"]);

    let mut heavier = config.clone();
    heavier.frontend.k_load_ff = 12.5;
    assert!(netlist::bench_include(&heavier).unwrap().contains("\n.param k_load = 12.5f\n"));

    // every bench SPAD carries it on its cathode
    let spad = std::fs::read_to_string(std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tb/spad.spice")).unwrap();
    let body = cell_body(&spad, "towl_spad");
    assert!(body.lines().any(|line| line == "CK K 0 {k_load}"), "{}", body);
}

/// The lines of each run, from its settings to the stops it sets for later runs.
fn tuning_runs(control: &str) -> Vec<Vec<&str>> {
    let body = control.split(".control\n").nth(1).expect("a control block").split(".endc").next().unwrap();
    body.split("\n\n").filter(|run| run.contains("\ntran ") || run.starts_with("tran ")).map(|run| run.lines().collect()).collect()
}

#[test]
fn tuning_runs_each_setting_from_its_own_operating_point() {
    let config = Config::default_config();
    for (control, input, output, line, first) in [
        (netlist::stage_tuning_control(&config), "vin", "vout", "xdut.xline", "restore"),
        (netlist::line_tuning_control(&config), "in", "out", "xdut", "slow"),
    ] {
        let runs = tuning_runs(&control);
        let tags: Vec<&str> = if first == "restore" { vec!["restore"] } else { vec![] }.into_iter().chain(netlist::TUNING_RUNS).collect();
        assert_eq!(runs.len(), tags.len());
        let mut stops_set = vec![first.to_string()];
        for (run, &tag) in runs.iter().zip(&tags) {
            let tran = run.iter().find(|line| line.starts_with("tran ")).expect("a transient per run");
            if tag != first {
                assert_eq!(*tran, format!("tran 0.1n $stop_{}", tag));
                assert!(stops_set.contains(&tag.to_string()), "run {} stops at a time set by an earlier run", tag);
            }
            let delay = format!("meas tran delay_{} trig v({}) val=$half rise=1 targ v({}) val=$half rise=1", tag, input, output);
            assert!(run.contains(&delay.as_str()), "run {} measures its own delay", tag);
            let taps = run.iter().filter(|line| line.starts_with("meas tran tap")).count();
            let expected = if ["slow", "fast", "7"].contains(&tag) { config.line.taps.len() } else { 0 };
            assert_eq!(taps, expected, "taps read in run {}", tag);
            for line in run {
                if let Some(rest) = line.strip_prefix("set stop_") {
                    stops_set.push(rest.split_whitespace().next().unwrap().to_string());
                }
            }
        }
        let last = config.line.taps.len() - 1;
        let tap = format!("targ v({}.{})", line, netlist::chain_node(config.line.taps[last]));
        assert!(control.contains(&tap));
        assert!(control.trim_end().ends_with("rusage\n.endc"), "ngspice prints its run time");
    }
}

#[test]
fn tuning_runs_set_their_code_and_level() {
    let config = Config::default_config();
    let control = netlist::stage_tuning_control(&config);
    let runs = tuning_runs(&control);
    assert!(control.contains(".param level = 0 bit0 = 1 bit1 = 1 bit2 = 1\n.param width = 10n lead = 2n\n"), "the restoring run from the deck");

    // the slow run takes the width that the restoring run left the stage with
    assert!(runs[0].contains(&"let slow_fall = 2e-9 + width_out_restore") && runs[0].contains(&"set stop_slow = \"105e-9\""));
    assert!(runs[1].contains(&"alter @vin[pwl] = [ 0 0 2n 0 2.1n $supply $slow_fall $supply $slow_end 0 ]"), "{:?}", runs[1]);
    for (run, tag) in runs.iter().skip(1).zip(netlist::TUNING_RUNS) {
        let code = match tag {
            "slow" | "weak" => 7,
            "fast" => 0,
            code => code.parse().unwrap(),
        };
        for bit in 0..3 {
            let expected = if code >> bit & 1 == 1 { format!("alter vsel{} = $supply", bit) } else { format!("alter vsel{} = 0", bit) };
            assert!(run.contains(&expected.as_str()), "run {} bit {}", tag, bit);
        }
        let level = match tag {
            "slow" | "weak" => "0",
            "fast" => "1",
            _ => "0.5",
        };
        assert!(run.contains(&format!("let setting = {} * $supply", level).as_str()), "run {} level", tag);
        assert!(run.contains(&"alter vtune = $&setting"), "run {} sets TUNE", tag);
        let fall = match tag {
            "slow" => "$slow_fall",
            "fast" => "5.5n",
            _ => "5n",
        };
        let pulse = format!("alter @vin[pwl] = [ 0 0 2n 0 2.1n $supply {} $supply", fall);
        assert!(run.iter().any(|line| line.starts_with(&pulse)), "run {} pulse width", tag);
    }
}

#[test]
fn line_tuning_runs_scale_the_bench_current() {
    let config = Config::default_config();
    let control = netlist::line_tuning_control(&config);
    let runs = tuning_runs(&control);
    let bias = &config.line.bias;
    for (run, tag) in runs.iter().zip(netlist::TUNING_RUNS).skip(1) {
        let fraction = match tag {
            "weak" => bias.tune_low,
            "fast" => bias.tune_high,
            _ => 1.0,
        };
        let line = run.iter().find(|line| line.starts_with("let setting = ")).expect("a current setting");
        let words: Vec<&str> = line.split_whitespace().collect();
        let value: f64 = words[3].parse::<f64>().unwrap() * words[5].parse::<f64>().unwrap();
        assert!((value - fraction * bias.nominal_ua * 1e-6).abs() < 1e-12, "run {} current {}", tag, value);
        assert!(run.contains(&"alter ibn = $&setting") && run.contains(&"alter ibp = $&setting"), "run {}", tag);
    }
}
