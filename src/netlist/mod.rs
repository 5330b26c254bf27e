use crate::config::{Config, Error, Inverter, Mim, Mos, TAP_COUNT};
use crate::sizing::{self, Kit};
use crate::pdk::devices;
use std::fmt::Write;

pub mod bias;
pub mod hv;
pub mod stage;
pub mod tests;

pub const UNIT_PORTS: [&str; 6] = ["IN", "OUT", "VBN", "VBP", "VDD", "VSS"];
pub const LINE_PORTS: [&str; 9] = ["IN", "OUT", "DSEL0", "DSEL1", "DSEL2", "VBN", "VBP", "VDD", "VSS"];
pub const XLOAD_PORTS: [&str; 5] = ["X", "VIN", "P", "VDD", "VSS"];

/// A netlist under construction, one subcircuit at a time.
pub(crate) struct Deck {
    pub(crate) text: String,
}

impl Deck {
    pub(crate) fn new() -> Deck {
        Deck { text: String::new() }
    }

    pub(crate) fn open(&mut self, name: &str, ports: &[&str]) {
        writeln!(self.text, ".subckt {} {}", name, ports.join(" ")).unwrap();
    }

    pub(crate) fn close(&mut self, name: &str) {
        writeln!(self.text, ".ends {}\n", name).unwrap();
    }

    pub(crate) fn mos(&mut self, name: &str, model: &str, drain: &str, gate: &str, source: &str, body: &str, size: Mos) {
        writeln!(
            self.text,
            "X{} {} {} {} {} {} W={} L={} nf={}",
            name,
            drain,
            gate,
            source,
            body,
            model,
            number(size.w),
            number(size.l),
            size.nf
        )
        .unwrap();
    }

    pub(crate) fn mim(&mut self, name: &str, top: &str, bottom: &str, size: Mim) {
        writeln!(
            self.text,
            "X{} {} {} {} W={} L={} MF=1",
            name,
            top,
            bottom,
            devices::MIM,
            number(size.w),
            number(size.l)
        )
        .unwrap();
    }

    pub(crate) fn resistor(&mut self, name: &str, a: &str, b: &str, model: &str, length: f64) {
        writeln!(self.text, "X{} {} {} VSS {} L={} mult=1", name, a, b, model, number(length)).unwrap();
    }

    pub(crate) fn inverter(&mut self, name: &str, input: &str, output: &str, size: Inverter) {
        self.mos(&format!("{}N", name), devices::NFET, output, input, "VSS", "VSS", size.n);
        self.mos(&format!("{}P", name), devices::PFET, output, input, "VDD", "VDD", size.p);
    }

    pub(crate) fn pass_gate(&mut self, name: &str, a: &str, b: &str, n_gate: &str, p_gate: &str, size: Inverter) {
        self.mos(&format!("{}N", name), devices::NFET, b, n_gate, a, "VSS", size.n);
        self.mos(&format!("{}P", name), devices::PFET, b, p_gate, a, "VDD", size.p);
    }

    pub(crate) fn instance(&mut self, name: &str, pins: &[&str], cell: &str) {
        writeln!(self.text, "X{} {} {}", name, pins.join(" "), cell).unwrap();
    }
}

fn number(value: f64) -> String {
    let text = format!("{:.4}", value);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    text.to_string()
}

pub fn delay_unit(config: &Config) -> String {
    let unit = &config.line.unit;
    let mut deck = Deck::new();
    deck.open("towl_delay_unit", &UNIT_PORTS);
    deck.mos("MPS", devices::PFET, "NP", "VBP", "VDD", "VDD", unit.starve_p);
    deck.mos("MP", devices::PFET, "OUT", "IN", "NP", "VDD", unit.switch_p);
    deck.mos("MN", devices::NFET, "OUT", "IN", "NN", "VSS", unit.switch_n);
    deck.mos("MNS", devices::NFET, "NN", "VBN", "VSS", "VSS", unit.starve_n);
    deck.mim("C", "OUT", "VSS", unit.mim);
    deck.close("towl_delay_unit");
    deck.text
}

/// One transmission gate of the tap mux: it joins `input` to `output` while `n_gate` is high and `p_gate` low.
#[derive(Debug, Clone, PartialEq)]
pub struct PassGate {
    pub name: String,
    pub input: String,
    pub output: String,
    pub n_gate: String,
    pub p_gate: String,
}

/// The 8:1 mux as a tree of pass gates, one level per DSEL bit from bit 0. The A gate of a pair passes the
/// even input while its bit is low. Netlist and layout both read this list.
pub fn mux_gates() -> Vec<PassGate> {
    let mut gates = Vec::new();
    let mut level: Vec<String> = (0..TAP_COUNT).map(|index| format!("TB{}", index)).collect();
    for bit in 0..3 {
        let select = format!("DSEL{}", bit);
        let select_bar = format!("DSELB{}", bit);
        let mut next = Vec::new();
        for pair in 0..level.len() / 2 {
            let output = if level.len() == 2 { "MO".to_string() } else { format!("M{}_{}", bit, pair) };
            for (side, input, n_gate, p_gate) in
                [("A", &level[2 * pair], &select_bar, &select), ("B", &level[2 * pair + 1], &select, &select_bar)]
            {
                gates.push(PassGate {
                    name: format!("G{}_{}{}", bit, pair, side),
                    input: input.clone(),
                    output: output.clone(),
                    n_gate: n_gate.clone(),
                    p_gate: p_gate.clone(),
                });
            }
            next.push(output);
        }
        level = next;
    }
    gates
}

/// Net name of the chain node after `count` units.
pub fn chain_node(count: u32) -> String {
    if count == 0 {
        "IN".to_string()
    } else {
        format!("N{}", count)
    }
}

pub fn line(config: &Config) -> String {
    let line = &config.line;
    let mut deck = Deck::new();
    deck.open("towl_line", &LINE_PORTS);

    // chain
    for index in 1..=line.units {
        let input = chain_node(index - 1);
        let output = chain_node(index);
        deck.instance(&format!("U{}", index), &[&input, &output, "VBN", "VBP", "VDD", "VSS"], "towl_delay_unit");
    }

    // tap inverters
    for (index, &tap) in line.taps.iter().enumerate() {
        deck.inverter(&format!("T{}", index), &chain_node(tap), &format!("TB{}", index), line.tap_inverter);
    }

    // select complements
    for bit in 0..3 {
        deck.inverter(&format!("S{}", bit), &format!("DSEL{}", bit), &format!("DSELB{}", bit), line.select_inverter);
    }

    // mux tree
    for gate in mux_gates() {
        deck.pass_gate(&gate.name, &gate.input, &gate.output, &gate.n_gate, &gate.p_gate, line.pass_gate);
    }

    // output buffer
    deck.inverter("B", "MO", "OUT", line.buffer);
    deck.close("towl_line");
    deck.text
}

/// The cells a netlist of `cell` needs, leaves first.
pub fn cell_deck(config: &Config, cell: &str) -> Result<String, Error> {
    let kit = Kit::default_kit();
    let mut text = format!("* {} netlist written by towl {}\n\n", cell, env!("CARGO_PKG_VERSION"));
    match cell {
        "towl_delay_unit" => text += &delay_unit(config),
        "towl_line" => text += &(delay_unit(config) + &line(config)),
        "towl_frontend" => text += &stage::frontend(config, &kit)?,
        "towl_stage" => text += &(delay_unit(config) + &line(config) + &stage::frontend(config, &kit)? + &stage::stage(config)),
        "towl_bias" => text += &bias::bias(config, &kit)?,
        "towl_test_hvn" | "towl_test_hvp" => text += &hv::test_cell(config, cell)?,
        "towl_test_rpd" => text += &tests::test_rpd(config),
        "towl_test_rq" => text += &tests::test_rq(config, &kit)?,
        _ => return crate::config::error(format!("no netlist for {}", cell)),
    }
    Ok(text)
}

/// Bench-side bias: diode devices sized like the starving devices, fed by the bench's own current sources.
/// The include also holds the stage's load on node X for benches of the front end alone.
pub fn bench_include(config: &Config) -> Result<String, Error> {
    let kit = Kit::default_kit();
    let line = &config.line;
    let unit = &line.unit;
    let mut deck = Deck::new();
    writeln!(deck.text, "* bench bias, written by towl {} from its configuration", env!("CARGO_PKG_VERSION")).unwrap();
    writeln!(deck.text, ".param inom = {}u", number(line.bias.nominal_ua)).unwrap();
    writeln!(deck.text, ".param tune_low = {}", number(line.bias.tune_low)).unwrap();
    writeln!(deck.text, ".param tune_high = {}", number(line.bias.tune_high)).unwrap();
    writeln!(deck.text).unwrap();
    let code = sizing::code_nearest_ns(config, &kit, "tt", 25.0);
    writeln!(deck.text, ".param code25 = {}", code).unwrap();
    for bit in 0..3 {
        writeln!(deck.text, ".param code25_bit{} = {}", bit, code >> bit & 1).unwrap();
    }
    writeln!(deck.text).unwrap();
    let bias = sizing::bias::size(config, &kit)?;
    writeln!(deck.text, ".param bias_ptat_ohm = {}", number(bias.ptat_ohm)).unwrap();
    writeln!(deck.text, ".param bias_ctat_ohm = {}", number(bias.ctat_ohm)).unwrap();
    writeln!(deck.text).unwrap();
    deck.open("towl_bench_bias", &["VBN", "VBP", "VDD", "VSS"]);
    deck.mos("DN", devices::NFET, "VBN", "VBN", "VSS", "VSS", unit.starve_n);
    deck.mos("DP", devices::PFET, "VBP", "VBP", "VDD", "VDD", unit.starve_p);
    deck.close("towl_bench_bias");

    // node X as the stage loads it, for benches of the front end alone
    deck.open("towl_bench_xload", &XLOAD_PORTS);
    deck.x_node(&config.stage);
    deck.close("towl_bench_xload");
    Ok(deck.text)
}

/// Bias settling gaps ahead of each slot of a tuning bench, counted from the start: the current or TUNE
/// moves before slots 1, 2 and 10, and a bench whose bias settles slowly waits `gap` there.
pub const TUNING_GAPS: [u32; 11] = [0, 1, 2, 2, 2, 2, 2, 2, 2, 2, 3];

/// Measurements of a tuning bench. Slot 0 holds code 7 at the low current, slot 1 code 0 at the high, slots 2
/// to 9 codes 0 to 7 at the nominal current and slot 10 a narrow pulse at the slowest setting. Every slot
/// carries one pulse from `input` to `output`, and the tap nodes of `line` (the line's instance path in the
/// bench) are read in the first three.
pub fn bench_tuning_measures(config: &Config, cell: &str, input: &str, output: &str, line: &str) -> String {
    let mut text = format!("* {} tuning measures, written by towl {} from its configuration\n", cell, env!("CARGO_PKG_VERSION"));
    let window = |slot: usize| match (slot, TUNING_GAPS[slot]) {
        (0, _) => "0".to_string(),
        (_, 0) => format!("{{{}*slot}}", slot),
        (_, gaps) => format!("{{{}*slot+{}*gap}}", slot, gaps),
    };
    for (slot, current) in ["low", "high", "nom"].iter().enumerate() {
        for (index, &tap) in config.line.taps.iter().enumerate() {
            writeln!(
                text,
                ".meas tran tap{}_{} trig v({}) val='vdd/2' rise=1 td={} targ v({}.{}) val='vdd/2' rise=1 td={}",
                index,
                current,
                input,
                window(slot),
                line,
                chain_node(tap),
                window(slot)
            )
            .unwrap();
        }
    }
    let tags: Vec<String> = ["slow", "fast"].iter().map(|tag| tag.to_string()).chain((0..TAP_COUNT).map(|code| code.to_string())).collect();
    for (slot, tag) in tags.iter().map(String::as_str).chain(["weak"]).enumerate() {
        let td = window(slot);
        writeln!(text).unwrap();
        writeln!(text, ".meas tran edge_{} when v({})='vdd/2' rise=1 td={}", tag, input, td).unwrap();
        writeln!(text, ".meas tran delay_{} trig v({}) val='vdd/2' rise=1 td={} targ v({}) val='vdd/2' rise=1 td={}", tag, input, td, output, td).unwrap();
        writeln!(text, ".meas tran width_in_{} trig v({}) val='vdd/2' rise=1 td={} targ v({}) val='vdd/2' fall=1 td={}", tag, input, td, input, td).unwrap();
        writeln!(text, ".meas tran width_out_{} trig v({}) val='vdd/2' rise=1 td={} targ v({}) val='vdd/2' fall=1 td={}", tag, output, td, output, td).unwrap();
        if tag != "weak" {
            writeln!(text, ".meas tran area_{} integ v({}) from={} to={{{}*slot+{}*gap}}", tag, output, td, slot + 1, TUNING_GAPS[slot]).unwrap();
        }
    }
    text
}
