use std::collections::HashMap;
use std::path::{Path, PathBuf};
use towl::config::{Config, Mos};
use towl::sizing::dead_time::{self, CathodeLoad, Corner, Quench};
use towl::sizing::{delay, threshold, Kit, Process, Resistor, ResistorCorner, QUENCH_RESISTOR};

fn case_path(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

fn hand_kit() -> Kit {
    Kit::load(&case_path("kit_hand.toml")).expect("hand kit")
}

/// Measures of a committed ngspice result, by name.
fn case_values(name: &str) -> HashMap<String, f64> {
    let text = std::fs::read_to_string(case_path(name)).unwrap();
    text.lines()
        .filter(|line| !line.starts_with('#'))
        .map(|line| {
            let (name, value) = line.split_once(" = ").expect("name = value");
            (name.to_string(), value.parse().unwrap())
        })
        .collect()
}

fn mos(w: f64, l: f64) -> Mos {
    Mos { w, l, nf: 1 }
}

fn assert_near(value: f64, expected: f64, tolerance: f64, what: &str) {
    assert!((value - expected).abs() <= tolerance, "{}: {} against {} (within {})", what, value, expected, tolerance);
}

fn assert_error<T: std::fmt::Debug>(result: Result<T, towl::config::Error>, expected: &str) -> String {
    let message = result.expect_err("an error").0;
    assert_eq!(message.lines().count(), 1, "not one line: {}", message);
    assert!(message.contains(expected), "'{}' does not mention '{}'", message, expected);
    message
}

fn edit(text: &str, key: &str, value: &str) -> String {
    let prefix = format!("{} = ", key);
    let mut found = false;
    let lines: Vec<String> = text
        .lines()
        .map(|line| {
            if line.starts_with(&prefix) {
                found = true;
                format!("{}{}", prefix, value)
            } else {
                line.to_string()
            }
        })
        .collect();
    assert!(found, "no {} line", key);
    lines.join("\n")
}

fn config_with(edits: &[(&str, &str)]) -> Config {
    let mut text = towl::config::DEFAULT_CONFIG.to_string();
    for (key, value) in edits {
        text = edit(&text, key, value);
    }
    Config::parse(&text).expect("edited configuration")
}

// kit loading

#[test]
fn default_kit_loads() {
    let kit = Kit::default_kit();
    assert_eq!(kit.temperatures, vec![-40.0, 27.0, 125.0]);
    assert_eq!(kit.quench_resistor.model, QUENCH_RESISTOR);
    assert_eq!(kit.line.netlist, "extracted");
}

#[test]
fn missing_kit_is_one_line() {
    assert_error(Kit::load(&case_path("no_such_kit.toml")), "cannot read kit");
}

#[test]
fn garbled_kit_is_one_line() {
    assert_error(Kit::parse("temperatures = [-40, 27,\n[quench_resistor\n"), "kit:");
    let text = std::fs::read_to_string(case_path("kit_hand.toml")).unwrap();
    assert_error(Kit::parse(&text.replace("[sense_cap]", "[sense_caps]")), "kit:");
    assert_error(Kit::parse(&edit(&text, "drain_ff_per_um2", "-1.0")), "quench_switch.drain_ff_per_um2");
    assert_error(
        Kit::parse(&text.replace("ohm_square = { tt = [12000, 15000, 19000]", "ohm_square = { tt = [12000, 15000]")),
        "quench_switch.ohm_square.tt holds 2 values",
    );
}

#[test]
fn temperature_interpolates_between_points() {
    // 15000 at 27 C and 19000 at 125 C: 15000 + 4000 (76 - 27) / 98 = 17000
    let kit = hand_kit();
    assert_near(kit.at_temperature(&kit.quench_switch.ohm_square.tt, 76.0), 17000.0, 1e-6, "76 C");
    assert_near(kit.at_temperature(&kit.quench_switch.ohm_square.tt, 125.0), 19000.0, 1e-6, "125 C");
}

// dead time

fn hand_quench() -> (Quench, CathodeLoad) {
    let quench = Quench {
        switch: mos(1.68, 3.36),
        resistor: Resistor { model: QUENCH_RESISTOR, w: 0.69, l: 30.0 },
    };
    let load = CathodeLoad { sense_n: mos(0.42, 0.5), sense_p: mos(3.58, 0.5), clamp: mos(0.42, 0.5) };
    (quench, load)
}

#[test]
fn dead_time_by_hand() {
    // MQ 15000 x 3.36 / 1.68 = 30 kOhm, RQ 3000 x 30 = 90 kOhm
    // cathode 150 + 1.5 x (0.42 + 3.58) + 0.5 x 0.42 + 0.1 x 30 / 2 = 157.71 fF
    // between MQ and RQ 1.0 x 1.68 x 3.36 + 1.5 = 7.1448 fF
    // (120k x 157.71f + 30k x 7.1448f) ln 10 = 19.1395 ns x 2.302585 = 44.070 ns
    let bare = config_with(&[("k_load_ff", "0.0"), ("k_wiring_ff", "0.0"), ("kq_wiring_ff", "0.0")]);
    let kit = hand_kit();
    let (quench, load) = hand_quench();
    assert_near(dead_time::cathode_ff(&kit, &quench, &load), 7.71, 1e-9, "front-end cathode capacitance");
    assert_near(dead_time::dead_time_ns(&bare, &kit, &quench, &load, &Corner::typical()), 44.0704, 1e-3, "dead time");

    // the high resistor corner moves RQ alone: 30k + 3450 x 30 = 133.5 kOhm
    let high = Corner { process: Process::Tt, resistor: ResistorCorner::High, celsius: 27.0 };
    assert_near(dead_time::total_ohm(&kit, &quench, &high), 133500.0, 1e-6, "total at res high");

    // slowest at 125 C, res high: MQ 38 kOhm, RQ 103.5 kOhm, (141.5k x 157.71f + 38k x 7.1448f) ln 10 = 52.0096 ns,
    // and each fF on K adds 141.5k x ln 10 = 0.325816 ns, so K takes (55 - 52.0096) / 0.325816 = 9.178 fF
    let spread = dead_time::spread(&bare, &kit, &quench, &load);
    assert_near(spread.longest.0, 52.0096, 1e-3, "slowest corner");
    assert_near(spread.largest_k_load.0, 9.1783, 1e-3, "largest K load");
    assert_eq!(spread.largest_k_load.1.name(), "tt 125 C res high");

    // 5 fF allowance and 3 fF of wiring on K, 2 fF of wiring on KQ:
    // (120k x 165.71f + 30k x 9.1448f) ln 10 = 46.419 ns at tt, and 54.7911 ns at 125 C, res high,
    // which leaves K (55 - 54.7911) / 0.325816 = 0.641 fF beyond the allowance
    let wired = config_with(&[("k_load_ff", "5.0"), ("k_wiring_ff", "3.0"), ("kq_wiring_ff", "2.0")]);
    assert_near(dead_time::dead_time_ns(&wired, &kit, &quench, &load, &Corner::typical()), 46.4191, 1e-3, "dead time with wiring");
    assert_near(dead_time::spread(&wired, &kit, &quench, &load).largest_k_load.0, 5.6412, 1e-3, "largest K load with wiring");
}

#[test]
fn dead_time_against_ngspice() {
    let measured = case_values("dead_time_tt.txt");
    let config = Config::default_config();
    let kit = Kit::default_kit();
    let quench = Quench {
        switch: mos(measured["quench_w_um"], measured["quench_l_um"]),
        resistor: Resistor { model: QUENCH_RESISTOR, w: 0.69, l: measured["resistor_l_um"] },
    };
    let load = CathodeLoad {
        sense_n: mos(measured["sense_n_w_um"], 0.5),
        sense_p: mos(measured["sense_p_w_um"], 0.5),
        clamp: mos(measured["clamp_w_um"], 0.5),
    };
    let front = &config.frontend;
    assert_eq!(measured["junction_ff"], front.junction_ff);
    assert_eq!(measured["k_load_ff"], front.k_load_ff);
    assert_eq!(measured["k_wiring_ff"], front.k_wiring_ff);
    assert_eq!(measured["kq_wiring_ff"], front.kq_wiring_ff);
    let predicted = dead_time::dead_time_ns(&config, &kit, &quench, &load, &Corner::typical());
    let expected = measured["dead_time_ns"];
    assert!((predicted / expected - 1.0).abs() < 0.05, "predicted {} ns, ngspice {} ns", predicted, expected);
}

#[test]
fn default_front_end_meets_the_dead_time_rows() {
    let config = Config::default_config();
    let kit = Kit::default_kit();
    let front = towl::sizing::frontend(&config, &kit).unwrap();
    let (shortest, longest) = front.dead_time_range_ns;
    assert!(longest / shortest <= 55.0 / 30.0);
    assert!(shortest >= 30.0 && longest <= 55.0);
    assert_near((shortest * longest).sqrt(), 40.6, 0.2, "geometric centre");
    assert!(front.quench.l >= 0.5 && front.quench.w >= 0.42);
    assert_eq!(front.quench.w, 4.0 * 0.42, "a quarter-width MQ must still be drawable");

    // MQ carries about a quarter of the resistance at tt
    let quench = Quench { switch: front.quench, resistor: front.quench_resistor };
    let tt = Corner::typical();
    let share = dead_time::switch_ohm(&kit, &front.quench, tt.process, tt.celsius) / dead_time::total_ohm(&kit, &quench, &tt);
    assert_near(share, 0.25, 0.01, "MQ share");

    // the planted fault must leave the window
    let load = CathodeLoad { sense_n: front.sense_n, sense_p: front.sense_p, clamp: front.clamp };
    assert!(dead_time::quarter_width_ns(&config, &kit, &quench, &load) > 55.0);

    let spread = dead_time::spread(&config, &kit, &quench, &load);
    assert!(spread.least_ohm.0 >= 66e3, "least recharge resistance {} Ohm", spread.least_ohm.0);
    assert!(front.largest_k_load_ff >= config.frontend.k_load_ff, "largest K load {} fF", front.largest_k_load_ff);
    assert_eq!(front.largest_k_load_ff, spread.largest_k_load.0);
}

/// The default sizes checked with another K load allowance.
fn check_default_sizes(k_load_ff: f64) -> Result<dead_time::Spread, towl::config::Error> {
    let kit = Kit::default_kit();
    let front = towl::sizing::frontend(&Config::default_config(), &kit).unwrap();
    let quench = Quench { switch: front.quench, resistor: front.quench_resistor };
    let load = CathodeLoad { sense_n: front.sense_n, sense_p: front.sense_p, clamp: front.clamp };
    let config = config_with(&[("k_load_ff", &format!("{}", k_load_ff))]);
    dead_time::check_quench(&config, &kit, &quench, &load)
}

#[test]
fn k_load_past_the_largest_fails() {
    let largest = towl::sizing::frontend(&Config::default_config(), &Kit::default_kit()).unwrap().largest_k_load_ff;
    let message = assert_error(check_default_sizes(largest + 0.01), "dead_time: the K load allowance of");
    assert!(message.contains(&format!("{:.2} fF", largest)), "{}", message);
}

#[test]
fn k_load_either_side_of_the_largest() {
    let largest = towl::sizing::frontend(&Config::default_config(), &Kit::default_kit()).unwrap().largest_k_load_ff;
    let spread = check_default_sizes(largest - 0.5).unwrap();
    assert!(spread.longest.0 < 55.0 && spread.longest.0 > 54.8, "slowest corner {} ns", spread.longest.0);
    assert_error(check_default_sizes(largest + 0.5), "K load allowance");
}

#[test]
fn dead_time_ratio_just_past_the_window_fails() {
    let config = Config::default_config();
    let kit = Kit::default_kit();
    let front = towl::sizing::frontend(&config, &kit).unwrap();
    let ratio = front.dead_time_range_ns.1 / front.dead_time_range_ns.0;

    // windows centred on 40.6 ns, 0.5% wider and 0.5% narrower than the spread
    for (factor, passes) in [(1.005, true), (0.995, false)] {
        let half = (ratio * factor).sqrt();
        let min = format!("{}", 40.6 / half);
        let max = format!("{}", 40.6 * half);
        let narrow = config_with(&[("dead_time_min_ns", &min), ("dead_time_max_ns", &max)]);
        let result = towl::sizing::frontend(&narrow, &kit);
        if passes {
            assert!(result.is_ok(), "{:?}", result.err());
        } else {
            assert_error(result, "dead_time: the dead time spreads");
        }
    }
}

#[test]
fn window_narrower_than_the_resistor_spread_fails() {
    // RQ alone spreads 3621.6 / 2676.8 = 1.35:1, against a 44 / 38 = 1.16:1 window
    let config = config_with(&[("dead_time_min_ns", "38.0"), ("dead_time_max_ns", "44.0")]);
    assert_error(towl::sizing::frontend(&config, &Kit::default_kit()), "dead_time:");
}

#[test]
fn low_recharge_resistance_fails() {
    // 3.3 V / 30 uA = 110 kOhm, above what the low corner leaves
    let config = config_with(&[("quench_current_ua", "30.0")]);
    assert_error(towl::sizing::frontend(&config, &Kit::default_kit()), "dead_time: the recharge resistance falls");
}

#[test]
fn small_switch_share_cannot_catch_the_fault() {
    let config = config_with(&[("quench_share", "0.05")]);
    assert_error(towl::sizing::frontend(&config, &Kit::default_kit()), "quarter of its width");
}

// sensing threshold and level shifter

#[test]
fn threshold_by_hand() {
    // sqrt(25 x 3.36 / (50 x 0.42)) = 2, (0.3 + 2 x (3.3 - 0.8)) / 3 = 1.7667 V
    let config = Config::default_config();
    let kit = hand_kit();
    let value = threshold::threshold_v(&config, &kit, &mos(0.42, 0.5), &mos(3.36, 0.5), Process::Tt, 27.0);
    assert_near(value, 1.766667, 1e-5, "threshold");

    // 1.85 V needs (1.55 / 0.65)^2 x 50 / 25 = 11.373, so the pfet is 0.42 x 11.373 = 4.78 um
    let sense = threshold::size_sense(&config, &kit).unwrap();
    assert_eq!(sense.n, mos(0.42, 0.5));
    assert_near(sense.p.w, 4.78, 1e-9, "sensing pfet width");

    // drive 300 x 1.68 against 30 x 0.42
    let shifter = threshold::Shifter { n: mos(1.68, 0.5), p: mos(0.42, 0.5) };
    assert_near(threshold::shifter_skew(&kit, &shifter, "tt").unwrap(), 40.0, 1e-9, "skew at tt");
}

#[test]
fn threshold_against_ngspice() {
    let measured = case_values("threshold_tt.txt");
    let config = Config::default_config();
    let n = mos(measured["sense_n_w_um"], 0.5);
    let p = mos(measured["sense_p_w_um"], 0.5);
    let predicted = threshold::threshold_v(&config, &Kit::default_kit(), &n, &p, Process::Tt, 27.0);
    assert!((predicted / measured["threshold_v"] - 1.0).abs() < 0.05, "predicted {} V, ngspice {} V", predicted, measured["threshold_v"]);
}

#[test]
fn shifter_against_ngspice() {
    let measured = case_values("shifter_tt.txt");
    let shifter = threshold::Shifter { n: mos(measured["shift_n_w_um"], 0.5), p: mos(measured["shift_p_w_um"], 0.5) };
    let predicted = threshold::shifter_skew(&Kit::default_kit(), &shifter, "tt").unwrap();
    let ratio = measured["rise_ns"] / measured["fall_ns"];
    assert!((predicted / ratio - 1.0).abs() < 0.25, "predicted rise over fall {}, ngspice {}", predicted, ratio);
}

#[test]
fn default_threshold_stays_in_its_window() {
    let front = towl::sizing::frontend(&Config::default_config(), &Kit::default_kit()).unwrap();
    assert_near(front.threshold_v, 1.85, 0.02, "threshold at tt");
    assert!(front.threshold_range_v.0 >= 1.5 && front.threshold_range_v.1 <= 2.2, "{:?}", front.threshold_range_v);
}

#[test]
fn narrow_threshold_window_fails() {
    let config = config_with(&[("threshold_min_v", "1.8"), ("threshold_max_v", "1.9")]);
    assert_error(towl::sizing::frontend(&config, &Kit::default_kit()), "sensing threshold");
}

// stage delay and taps

#[test]
fn stage_delay_by_hand() {
    // t_u = 0.1 + 24 / 49 = 0.58980 ns, 36 x 0.58980 + 1.0 + 1.1 = 23.333 ns at tt
    // ss_hot: fixed part 1.1 x 1.5 / 1.0 = 1.65 ns, 36 x (0.2 + 24 / 49) + 1.5 + 1.65 = 27.983 ns
    let config = config_with(&[("taps", "[22, 26, 28, 32, 36, 42, 48, 54]"), ("units", "55")]);
    let kit = hand_kit();
    assert_near(delay::unit_delay_ns(&kit, "tt", 49.0), 0.589796, 1e-6, "t_u");
    assert_near(delay::stage_delay_ns(&config, &kit, 36, 49.0, "tt"), 23.33265, 1e-4, "tt");
    assert_near(delay::stage_delay_ns(&config, &kit, 36, 49.0, "ss_hot"), 27.98265, 1e-4, "ss_hot");

    // 54 x (0.1 + 24 / 34.3) + 2.1 = 45.284 ns, short of the 45.5 ns budget
    assert_error(delay::check_taps(&config, &kit), "the slowest setting gives 45.28 ns at tt");
}

#[test]
fn line_delay_against_ngspice() {
    // the kit figures give the line alone as the tap's units times t_u plus the mux delay
    let measured = case_values("line_delay_tt.txt");
    let config = Config::default_config();
    let kit = Kit::default_kit();
    let bias = config.line.bias;
    let line = |units: u32, current: f64| {
        delay::stage_delay_ns(&config, &kit, units, current, "tt") - delay::stage_fixed_ns(&config, &kit, "tt")
    };
    let taps = &config.line.taps;
    let mut points: Vec<(f64, f64)> =
        taps.iter().enumerate().map(|(code, &units)| (line(units, bias.nominal_ua), measured[&format!("delay_{}", code)] * 1e9)).collect();
    points.push((line(taps[0], bias.nominal_ua * bias.tune_high), measured["delay_fast"] * 1e9));
    points.push((line(taps[7], bias.nominal_ua * bias.tune_low), measured["delay_slow"] * 1e9));
    for (predicted, expected) in points {
        assert!((predicted / expected - 1.0).abs() < 0.05, "predicted {} ns, ngspice {} ns", predicted, expected);
    }
}

#[test]
fn configured_taps_pass_with_the_extracted_figures() {
    let config = Config::default_config();
    let kit = Kit::default_kit();
    let report = towl::sizing::check_taps(&config, &kit).unwrap();
    let tt = report.corner("tt").unwrap();
    assert!(tt.fastest_ns <= 13.0 && tt.slowest_ns >= 45.5, "{:?}", tt);
    assert!(report.least_overlap_ns() >= 0.0);
    assert_eq!(report.corners.len(), 5);
}

#[test]
fn chosen_taps_are_even_rising_and_pass() {
    let config = Config::default_config();
    let kit = Kit::default_kit();
    let taps = towl::sizing::choose_taps(&config, &kit).unwrap();
    assert_eq!(taps.len(), 8);
    assert!(taps.iter().all(|tap| tap % 2 == 0));
    assert!(taps.windows(2).all(|pair| pair[0] < pair[1]));
    towl::sizing::check_tap_list(&config, &kit, &taps).unwrap();
}

#[test]
fn small_tune_span_cannot_overlap() {
    // 0.95 to 1.05 of the current moves t_u by about 1.08:1, below the 26 / 22 step of the configured taps
    let config = config_with(&[("tune_low", "0.95"), ("tune_high", "1.05")]);
    let kit = Kit::default_kit();
    assert_error(towl::sizing::check_taps(&config, &kit), "tau_overlap:");
    assert_error(towl::sizing::choose_taps(&config, &kit), "tau_overlap:");
}

#[test]
fn nearest_code_by_hand() {
    // hand kit at tt and 49 uA: 0.58980 ns a unit and 2.1 ns fixed, so codes 3 and 4 give 20.97 and 23.33 ns
    // and code 5 (42 units) 26.87 ns, nearest 25 ns at code 4 (1.67 ns away against 1.87)
    let config = Config::default_config();
    assert_eq!(towl::sizing::code_nearest_ns(&config, &hand_kit(), "tt", 25.0), 4);
    assert_eq!(towl::sizing::code_nearest_ns(&config, &hand_kit(), "tt", 12.0), 0);
}

// configuration

#[test]
fn front_end_table_is_validated() {
    let text = towl::config::DEFAULT_CONFIG;
    let cases = [
        (edit(text, "dead_time_centre_ns", "60.0"), "dead time centre 60 ns lies outside"),
        (edit(text, "quench_share", "1.2"), "frontend.quench_share"),
        (edit(text, "threshold_min_v", "0.9"), "threshold window 0.9 to 2.2 V"),
        (edit(text, "ve_max", "3.6"), "excess bias range"),
        (edit(text, "junction_ff", "-150.0"), "frontend.junction_ff"),
        (edit(text, "k_load_ff", "-25.0"), "frontend.k_load_ff: -25 must be zero or a positive number"),
        (edit(text, "k_wiring_ff", "-1.0"), "frontend.k_wiring_ff"),
        (edit(text, "kq_wiring_ff", "nan"), "frontend.kq_wiring_ff"),
        (text.replace("k_load_ff = 25.0\n", ""), "missing field `k_load_ff`"),
        (edit(text, "fastest_ns", "50.0"), "tuning: the stage range"),
        (text.replace("threshold_v = 1.85\n", ""), "missing field `threshold_v`"),
    ];
    for (text, expected) in cases {
        assert_error(Config::parse(&text), expected);
    }
}
