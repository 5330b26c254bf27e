use std::path::{Path, PathBuf};
use towl::config::Config;
use towl::sizing::{bias, Kit};

fn case_path(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

fn hand_kit() -> Kit {
    Kit::load(&case_path("kit_hand.toml")).expect("hand kit")
}

fn kit_with(edit: impl Fn(&mut Kit)) -> Kit {
    let mut kit = hand_kit();
    edit(&mut kit);
    kit
}

fn thermal_voltage(celsius: f64) -> f64 {
    8.617_333e-5 * (celsius + 273.15)
}

/// Core current at `celsius` over that at 27 C, written out from the hand kit's round figures.
fn hand_core_ratio(share: f64, core_ua: f64, celsius: f64) -> f64 {
    let vbe_kit = |t: f64| match t as i32 {
        -40 => 0.8,
        27 => 0.65,
        125 => 0.45,
        _ => panic!("no figure at {}", t),
    };
    let vbe = |t: f64| vbe_kit(t) + thermal_voltage(t) * (share * core_ua * (t + 273.15) / 300.15 / 0.4).ln();
    share * (celsius + 273.15) / 300.15 + (1.0 - share) * vbe(celsius) / vbe(27.0)
}

#[test]
fn flat_delay_needs_equal_current_at_both_ends() {
    let sizes = bias::size(&Config::default_config(), &hand_kit()).unwrap();
    let cold = hand_core_ratio(sizes.ptat_share, sizes.core_ua, -40.0);
    let hot = hand_core_ratio(sizes.ptat_share, sizes.core_ua, 125.0);
    assert!((cold - hot).abs() < 1e-6, "current at -40 C {} and at 125 C {} of that at 27 C", cold, hot);
    assert!(sizes.ptat_share > 0.1 && sizes.ptat_share < 0.9, "share {}", sizes.ptat_share);
}

#[test]
fn resistors_by_hand() {
    let sizes = bias::size(&Config::default_config(), &hand_kit()).unwrap();
    let ptat_ua = sizes.ptat_share * sizes.core_ua;
    let ctat_ua = sizes.core_ua - ptat_ua;

    // VT ln 8 across R1 at 27 C
    assert!((sizes.ptat_ohm * ptat_ua * 1e-6 - 0.025_865 * 8f64.ln()).abs() < 1e-4, "R1 {} ohm", sizes.ptat_ohm);

    // Q1's VBE at the PTAT current across R2
    let vbe = 0.65 + 0.025_865 * (ptat_ua / 0.4).ln();
    assert!((sizes.ctat_ohm * ctat_ua * 1e-6 - vbe).abs() < 1e-4, "R2 {} ohm", sizes.ctat_ohm);
}

#[test]
fn diode_current_from_the_mirror() {
    let config = Config::default_config();
    let sizes = bias::size(&config, &hand_kit()).unwrap();

    // 49 uA in the unit over a mirror of 18, at mid TUNE
    assert!((sizes.diode_ua - 49.0 / 18.0).abs() < 1e-9, "diode {} uA", sizes.diode_ua);
    assert_eq!(sizes.fixed_copies, 3);
    assert_eq!(sizes.tail_copies, 4);
    assert!((sizes.core_ua - 0.6 * 49.0 / 18.0 / 3.0).abs() < 1e-9, "core {} uA", sizes.core_ua);
    assert!((sizes.tune_high - 1.4).abs() < 1e-9);
}

#[test]
fn stack_other_than_the_kit_fails() {
    let mut config = Config::default_config();
    config.bias.diode_stack = 12;
    let message = bias::size(&config, &hand_kit()).unwrap_err().0;
    assert!(message.contains("stacks of 14"), "{}", message);
}

#[test]
fn delay_that_no_share_can_hold_fails() {
    // a unit delay that grows by half from -40 to 125 C at a fixed current asks for more than any mix gives
    let kit = kit_with(|kit| kit.line_temperature.b_ns_ua = vec![16.0, 24.0, 36.0]);
    let message = bias::size(&Config::default_config(), &kit).unwrap_err().0;
    assert!(message.contains("no PTAT share"), "{}", message);
}

#[test]
fn share_follows_the_delay_slope_both_ways() {
    // a delay that falls with temperature at a fixed current needs a current that falls too, so less PTAT
    let falling = kit_with(|kit| kit.line_temperature.b_ns_ua = vec![25.0, 24.0, 23.0]);
    let rising = kit_with(|kit| kit.line_temperature.b_ns_ua = vec![23.0, 24.0, 25.0]);
    let config = Config::default_config();
    let less = bias::size(&config, &falling).unwrap().ptat_share;
    let more = bias::size(&config, &rising).unwrap().ptat_share;
    let flat = bias::size(&config, &hand_kit()).unwrap().ptat_share;
    assert!(less < flat && flat < more, "shares {} {} {}", less, flat, more);
}

#[test]
fn tune_ends_must_straddle_the_middle() {
    let text = towl::config::DEFAULT_CONFIG.replace("tune_low = 0.6", "tune_low = 1.0");
    let message = Config::parse(&text).unwrap_err().0;
    assert!(message.contains("TUNE ends"), "{}", message);
    let text = towl::config::DEFAULT_CONFIG.replace("fixed_copies = 3", "fixed_copies = 0");
    assert!(Config::parse(&text).unwrap_err().0.contains("fixed_copies"));
}
