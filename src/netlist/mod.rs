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
        "towl_test_stage2" => {
            text += &(delay_unit(config) + &line(config) + &stage::frontend(config, &kit)? + &stage::stage(config) + &tests::test_stage2())
        }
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

    // the K connection's allowance, which tb/spad.spice hangs on every bench SPAD's cathode
    let front = sizing::frontend(config, &kit)?;
    writeln!(deck.text, "* largest K load that keeps every corner of the dead time in its window: {:.1} fF", front.largest_k_load_ff).unwrap();
    writeln!(deck.text, ".param k_load = {}f", number(config.frontend.k_load_ff)).unwrap();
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

/// The settings of a tuning bench's runs. `levels` are the low, high and nominal settings of the sources in
/// `level_sources`, as fractions of VDD for the stage's TUNE and of `scale` for the line bench's currents, and
/// `widths_ns` the input pulse widths of the fastest, code and weak runs.
struct TuningForm<'a> {
    cell: &'a str,
    input: &'a str,
    output: &'a str,
    line: &'a str,
    level_sources: &'a [&'a str],
    scale: Option<f64>,
    levels: [f64; 3],
    slow: SlowInput,
    widths_ns: [f64; 3],
    // the slowest run has no earlier run to bound it, so it stops where a slot of the slot form ended
    first_stop_ns: f64,
}

/// The input pulse of the slowest run.
enum SlowInput {
    /// a pulse of this width
    Fixed(f64),
    /// the output width of a first run at the same setting whose input is this wide
    Restored(f64),
}

/// The line bench: ideal currents at the bench's low and high fractions, 3.5 ns pulses at both ends.
pub fn line_tuning_control(config: &Config) -> String {
    let bias = &config.line.bias;
    tuning_control(
        config,
        &TuningForm {
            cell: "towl_line",
            input: "in",
            output: "out",
            line: "xdut",
            level_sources: &["ibn", "ibp"],
            scale: Some(bias.nominal_ua * 1e-6),
            levels: [bias.tune_low, bias.tune_high, 1.0],
            slow: SlowInput::Fixed(3.5),
            widths_ns: [3.5, 3.0, 3.0],
            first_stop_ns: 85.0,
        },
    )
}

/// The stage bench: TUNE at 0, VDD and VDD / 2. In a column a stage at the slowest setting receives the width that
/// the stage above restored at the same setting, so the slowest run takes the output width of a first run with a
/// 10 ns pulse there. A fixed width cannot serve every corner: on the extracted stage w_line at code 7 and TUNE = 0
/// runs from 4.19 ns at ff_cold to 9.22 ns at ss_hot, and a 4.3 ns pulse dies in the line at ss_hot, 125 C and
/// 1.98 V (runs C18 and C19 of doc/stage.rst).
pub fn stage_tuning_control(config: &Config) -> String {
    tuning_control(
        config,
        &TuningForm {
            cell: "towl_stage",
            input: "vin",
            output: "vout",
            line: "xdut.xline",
            level_sources: &["vtune"],
            scale: None,
            levels: [0.0, 1.0, 0.5],
            slow: SlowInput::Restored(10.0),
            widths_ns: [3.5, 3.0, 3.0],
            first_stop_ns: 105.0,
        },
    )
}

/// Leading time ahead of each input edge, and the time kept after a pulse has left before a run stops.
pub const TUNING_LEAD_NS: f64 = 2.0;
pub const TUNING_GUARD_NS: f64 = 2.0;

/// Order of the runs of a tuning bench: code 7 at the low end with every tap read, the narrow pulse there, codes
/// 7 to 0 at the nominal level with the taps read at code 7, and code 0 at the high end with every tap read.
pub const TUNING_RUNS: [&str; 11] = ["slow", "weak", "7", "6", "5", "4", "3", "2", "1", "0", "fast"];

/// The control block of a tuning bench. The first run takes its settings from the deck's parameters and the
/// others set the sources with alter, so that each starts from its own operating point. Every run after the
/// first stops a guard time after its pulse can have left. The slow run bounds the weak run and code 7 at the
/// nominal level, because a higher level only shortens the delay and the width, and code 7 bounds the other
/// codes there and the fast run by its own tap readings. The mux delay in that bound is taken as a magnitude,
/// so that a code wired to the wrong tap still leaves its run complete for the decode check.
fn tuning_control(config: &Config, form: &TuningForm) -> String {
    let mut text = format!("* {} tuning runs, written by towl {} from its configuration\n", form.cell, env!("CARGO_PKG_VERSION"));
    let taps = &config.line.taps;
    let last = taps.len() - 1;
    let [low, high, nom] = form.levels;
    let [fast_width, code_width, weak_width] = form.widths_ns;
    let (first_width, restored) = match form.slow {
        SlowInput::Fixed(width) => (width, false),
        SlowInput::Restored(width) => (width, true),
    };
    writeln!(text, ".param level = {} bit0 = 1 bit1 = 1 bit2 = 1", number(low)).unwrap();
    writeln!(text, ".param width = {}n lead = {}n", number(first_width), number(TUNING_LEAD_NS)).unwrap();
    writeln!(text).unwrap();
    writeln!(text, ".control").unwrap();
    let guard = format!("{}e-9", number(TUNING_LEAD_NS + TUNING_GUARD_NS));
    let runs: Vec<&str> = restored.then_some("restore").into_iter().chain(TUNING_RUNS).collect();
    for (run, tag) in runs.iter().enumerate() {
        let (level, code, width, reads) = match *tag {
            "restore" => (low, last, first_width, None),
            "slow" => (low, last, first_width, Some("low")),
            "weak" => (low, last, weak_width, None),
            "fast" => (high, 0, fast_width, Some("high")),
            code => {
                let code: usize = code.parse().unwrap();
                (nom, code, code_width, if code == last { Some("nom") } else { None })
            }
        };
        writeln!(text).unwrap();
        if run == 0 {
            writeln!(text, "tran 0.1n {}n", number(form.first_stop_ns)).unwrap();
            writeln!(text, "let supply = v(vdd)[0]").unwrap();
            writeln!(text, "let half = supply / 2").unwrap();
            writeln!(text, "set half = \"$&half\"").unwrap();
            writeln!(text, "set supply = \"$&supply\"").unwrap();
            writeln!(text, "print supply").unwrap();
            writeln!(text, "let stop_{} = {}e-9", tag, number(form.first_stop_ns)).unwrap();
        } else {
            let scale = form.scale.map(|value| format!("{:e}", value)).unwrap_or_else(|| "$supply".to_string());
            writeln!(text, "let setting = {} * {}", number(level), scale).unwrap();
            for source in form.level_sources {
                writeln!(text, "alter {} = $&setting", source).unwrap();
            }
            for bit in 0..3 {
                writeln!(text, "alter vsel{} = {}", bit, if code >> bit & 1 == 1 { "$supply" } else { "0" }).unwrap();
            }
            let lead = TUNING_LEAD_NS;
            if *tag == "slow" && restored {
                writeln!(text, "alter @vin[pwl] = [ 0 0 {}n 0 {}n $supply $slow_fall $supply $slow_end 0 ]", number(lead), number(lead + 0.1)).unwrap();
            } else {
                writeln!(
                    text,
                    "alter @vin[pwl] = [ 0 0 {}n 0 {}n $supply {}n $supply {}n 0 ]",
                    number(lead),
                    number(lead + 0.1),
                    number(lead + width),
                    number(lead + width + 0.1)
                )
                .unwrap();
            }
            writeln!(text, "tran 0.1n $stop_{}", tag).unwrap();
            writeln!(text, "let stop_{} = $stop_{}", tag, tag).unwrap();
        }
        writeln!(text, "print stop_{}", tag).unwrap();
        let (input, output) = (form.input, form.output);
        writeln!(text, "meas tran edge_{} when v({})=$half rise=1", tag, input).unwrap();
        writeln!(text, "meas tran delay_{} trig v({}) val=$half rise=1 targ v({}) val=$half rise=1", tag, input, output).unwrap();
        writeln!(text, "meas tran width_in_{} trig v({}) val=$half rise=1 targ v({}) val=$half fall=1", tag, input, input).unwrap();
        writeln!(text, "meas tran width_out_{} trig v({}) val=$half rise=1 targ v({}) val=$half fall=1", tag, output, output).unwrap();
        if *tag != "weak" {
            writeln!(text, "meas tran area_{} integ v({}) from=0 to=$&stop_{}", tag, output, tag).unwrap();
        }
        if let Some(current) = reads {
            for (index, &tap) in taps.iter().enumerate() {
                writeln!(
                    text,
                    "meas tran tap{}_{} trig v({}) val=$half rise=1 targ v({}.{}) val=$half rise=1",
                    index, current, input, form.line, chain_node(tap)
                )
                .unwrap();
            }
        }

        // stops of the later runs, from this run's figures
        let mut bound = |runs: &[String], expression: &dyn Fn(&str) -> String| {
            for later in runs {
                writeln!(text, "let stop = {} + {}", guard, expression(later)).unwrap();
                writeln!(text, "set stop_{} = \"$&stop\"", later).unwrap();
            }
        };
        match *tag {
            "restore" => {
                writeln!(text, "let slow_fall = {}e-9 + width_out_restore", number(TUNING_LEAD_NS)).unwrap();
                writeln!(text, "let slow_end = slow_fall + 0.1e-9").unwrap();
                writeln!(text, "set slow_fall = \"$&slow_fall\"").unwrap();
                writeln!(text, "set slow_end = \"$&slow_end\"").unwrap();
                writeln!(text, "set stop_slow = \"{}e-9\"", number(form.first_stop_ns)).unwrap();
            }
            "slow" => bound(&["weak".to_string(), last.to_string()], &|_| "delay_slow + width_out_slow".to_string()),
            "7" => {
                let codes: Vec<String> = (0..last).rev().map(|code| code.to_string()).collect();
                bound(&codes, &|code| format!("tap{}_nom + abs(delay_{} - tap{}_nom) + width_out_{}", code, last, last, last));
                bound(&["fast".to_string()], &|_| format!("tap{}_nom + {}e-9", last, number(fast_width)));
            }
            _ => {}
        }
    }

    // ngspice prints its own run time only when asked, once a control block has run
    writeln!(text, "\nrusage").unwrap();
    writeln!(text, ".endc").unwrap();
    text
}
