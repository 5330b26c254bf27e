use towl::config::{Config, Error};
use towl::sizing::toa::{worst, Jitter, Law};

fn published(stage_ps: f64) -> Jitter {
    Jitter { law: Law::Published { stage_ps }, spad_ps: 64.0, injection_ps: 60.4 }
}

fn column(local_ps: f64, bias_ps: f64) -> Jitter {
    Jitter { law: Law::Column { local_ps, bias_ps }, spad_ps: 64.0, injection_ps: 30.0 }
}

fn assert_near(value: f64, expected: f64, tolerance: f64, what: &str) {
    assert!((value - expected).abs() <= tolerance, "{}: {} against {} (within {})", what, value, expected, tolerance);
}

fn assert_error<T: std::fmt::Debug>(result: Result<T, Error>, expected: &str) {
    let message = result.expect_err("an error").0;
    assert_eq!(message.lines().count(), 1, "not one line: {}", message);
    assert!(message.contains(expected), "'{}' does not mention '{}'", message, expected);
}

// the two laws

#[test]
fn published_law_by_hand() {
    let camera = published(44.5);
    let first = camera.sigma_ps(8, 0).unwrap();
    let last = camera.sigma_ps(8, 7).unwrap();
    assert_near(first, (7.0 * 44.5_f64.powi(2) + 64.0_f64.powi(2) + 60.4_f64.powi(2)).sqrt(), 1e-9, "j = 0");
    assert_near(last, (64.0_f64.powi(2) + 60.4_f64.powi(2)).sqrt(), 1e-9, "j = 7");
    assert_near(first, 147.0, 0.5, "j = 0");
    assert_near(last, 88.0, 0.5, "j = 7");
    assert_near(camera.sigma_ps(8, 5).unwrap(), (2.0 * 44.5_f64.powi(2) + 64.0_f64.powi(2) + 60.4_f64.powi(2)).sqrt(), 1e-9, "j = 5");
}

#[test]
fn column_law_by_hand() {
    let budget = column(20.0, 13.0);
    let first = budget.sigma_ps(8, 0).unwrap();
    assert_near(first, (8.0 * 20.0_f64.powi(2) + 64.0 * 13.0_f64.powi(2) + 64.0_f64.powi(2) + 30.0_f64.powi(2)).sqrt(), 1e-9, "j = 0");
    assert_near(first, 137.88, 0.05, "j = 0");
    assert_near(budget.sigma_ps(8, 5).unwrap(), (3.0 * 20.0_f64.powi(2) + 9.0 * 13.0_f64.powi(2) + 64.0_f64.powi(2) + 30.0_f64.powi(2)).sqrt(), 1e-9, "j = 5");
    assert_near(budget.sigma_ps(8, 7).unwrap(), (20.0_f64.powi(2) + 13.0_f64.powi(2) + 64.0_f64.powi(2) + 30.0_f64.powi(2)).sqrt(), 1e-9, "j = 7");
}

#[test]
fn profile_falls_from_the_top_of_the_column() {
    for jitter in [published(44.5), column(20.0, 13.0)] {
        let profile = jitter.profile_ps(8).unwrap();
        assert_eq!(profile.len(), 8);
        assert!(profile.windows(2).all(|pair| pair[0] > pair[1]), "{:?}", profile);
    }
}

#[test]
fn single_stage_column() {
    assert_near(published(44.5).sigma_ps(1, 0).unwrap(), (64.0_f64.powi(2) + 60.4_f64.powi(2)).sqrt(), 1e-9, "published");
    assert_near(column(20.0, 13.0).sigma_ps(1, 0).unwrap(), (20.0_f64.powi(2) + 13.0_f64.powi(2) + 64.0_f64.powi(2) + 30.0_f64.powi(2)).sqrt(), 1e-9, "column");
}

// worst position

#[test]
fn worst_of_unequal_values_in_both_orders() {
    assert_eq!(worst(&[3.0, 5.0]).unwrap(), (1, 5.0));
    assert_eq!(worst(&[5.0, 3.0]).unwrap(), (0, 5.0));
}

#[test]
fn worst_tie_goes_to_the_lowest_position() {
    assert_eq!(worst(&[4.0, 4.0]).unwrap(), (0, 4.0));
    assert_eq!(worst(&[1.0, 4.0, 4.0]).unwrap(), (1, 4.0));
    assert_eq!(worst(&[0.0, 0.0, 0.0]).unwrap(), (0, 0.0));
}

#[test]
fn worst_of_a_column() {
    let (position, sigma) = published(44.5).worst(8).unwrap();
    assert_eq!(position, 0);
    assert_near(sigma, 147.0, 0.5, "published");
    let (position, sigma) = column(20.0, 13.0).worst(8).unwrap();
    assert_eq!(position, 0);
    assert_near(sigma, 137.88, 0.05, "column");
    assert_eq!(column(0.0, 0.0).worst(8).unwrap().0, 0);
}

#[test]
fn worst_refuses_what_cannot_be_meant() {
    assert_error(worst(&[]), "no positions");
    assert_error(worst(&[3.0, f64::NAN]), "position 1");
    assert_error(worst(&[f64::NAN, 3.0]), "position 0");
    assert_error(worst(&[3.0, -0.001]), "position 1");
    assert_error(worst(&[f64::INFINITY, 3.0]), "position 0");
}

// inputs that cannot be meant

#[test]
fn empty_column_fails() {
    for jitter in [published(44.5), column(20.0, 13.0)] {
        assert_error(jitter.sigma_ps(0, 0), "at least one stage");
        assert_error(jitter.profile_ps(0), "at least one stage");
        assert_error(jitter.worst(0), "at least one stage");
    }
}

#[test]
fn position_just_past_the_column_fails() {
    for jitter in [published(44.5), column(20.0, 13.0)] {
        assert!(jitter.sigma_ps(8, 7).is_ok());
        assert_error(jitter.sigma_ps(8, 8), "position 8 lies outside a column of 8 stages");
        assert_error(jitter.sigma_ps(1, 1), "position 1 lies outside a column of 1 stages");
    }
}

#[test]
fn bad_jitter_figures_fail() {
    let cases = [
        (published(-0.001), "stage jitter of -0.001 ps"),
        (published(f64::NAN), "stage jitter of NaN ps"),
        (published(f64::INFINITY), "stage jitter of inf ps"),
        (column(-0.001, 13.0), "local stage jitter"),
        (column(f64::NAN, 13.0), "local stage jitter"),
        (column(20.0, -0.001), "bias stage jitter"),
        (column(20.0, f64::NAN), "bias stage jitter"),
        (column(20.0, f64::NEG_INFINITY), "bias stage jitter"),
        (Jitter { spad_ps: -64.0, ..column(20.0, 13.0) }, "SPAD jitter"),
        (Jitter { spad_ps: f64::NAN, ..published(44.5) }, "SPAD jitter"),
        (Jitter { injection_ps: -0.001, ..column(20.0, 13.0) }, "injection jitter"),
        (Jitter { injection_ps: f64::NAN, ..published(44.5) }, "injection jitter"),
    ];
    for (jitter, expected) in cases {
        assert_error(jitter.sigma_ps(8, 0), expected);
        assert_error(jitter.profile_ps(8), expected);
        assert_error(jitter.worst(8), expected);
    }
    assert!(column(0.0, 0.0).sigma_ps(8, 0).is_ok());
}

// configuration

#[test]
fn spad_jitter_is_configured() {
    let config = Config::default_config();
    assert_eq!(config.frontend.spad_jitter_ps, 64.0);
    let text = towl::config::DEFAULT_CONFIG;
    assert_error(Config::parse(&text.replace("spad_jitter_ps = 64.0", "spad_jitter_ps = -64.0")), "frontend.spad_jitter_ps");
    assert_error(Config::parse(&text.replace("spad_jitter_ps = 64.0", "spad_jitter_ps = nan")), "frontend.spad_jitter_ps");
    assert_error(Config::parse(&text.replace("spad_jitter_ps = 64.0\n", "")), "missing field `spad_jitter_ps`");
}
