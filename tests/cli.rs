use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn towl(args: &[&str], dir: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_towl")).args(args).current_dir(dir).output().expect("towl runs")
}

fn case(name: &str) -> String {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name).display().to_string()
}

fn scratch(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// The command must fail with one line naming the problem and leave the output folder empty.
fn assert_refused(args: &[&str], dir: &Path, expected: &str) {
    let output = towl(args, dir);
    assert!(!output.status.success(), "towl {:?} succeeded", args);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(stderr.trim_end().lines().count(), 1, "not one line: {}", stderr);
    assert!(stderr.contains(expected), "'{}' does not mention '{}'", stderr.trim_end(), expected);
    let out = dir.join("out");
    assert!(!out.exists() || std::fs::read_dir(&out).unwrap().next().is_none(), "partial output in {}", out.display());
}

#[test]
fn unknown_cell() {
    let dir = scratch("unknown_cell");
    assert_refused(&["build", "--out", "out", "towl_delay_unit", "towl_nocell"], &dir, "unknown cell 'towl_nocell'");
    assert_refused(&["netlist", "towl_nocell"], &dir, "unknown cell 'towl_nocell'");
}

#[test]
fn odd_tap() {
    let dir = scratch("odd_tap");
    assert_refused(&["build", "--config", &case("odd_tap.toml"), "--out", "out"], &dir, "tap 3 is 41 units");
}

#[test]
fn decreasing_taps() {
    let dir = scratch("decreasing_taps");
    assert_refused(&["build", "--config", &case("decreasing_taps.toml"), "--out", "out"], &dir, "tap 3 (36) does not exceed tap 2 (40)");
}

#[test]
fn tap_beyond_chain() {
    let dir = scratch("tap_beyond_chain");
    assert_refused(&["build", "--config", &case("tap_beyond_chain.toml"), "--out", "out"], &dir, "tap 7 at 66 units lies beyond the chain of 64 units");
}

#[test]
fn other_kit() {
    let dir = scratch("other_kit");
    assert_refused(&["build", "--config", &case("nokit.toml"), "--out", "out"], &dir, "unsupported kit 'nokit'");
}

#[test]
fn missing_config() {
    let dir = scratch("missing_config");
    assert_refused(&["build", "--config", "absent.toml", "--out", "out"], &dir, "cannot read absent.toml");
}

#[test]
fn default_build_writes_every_view() {
    let dir = scratch("default_build");
    let output = towl(&["build", "--out", "out"], &dir);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    for cell in towl::CELLS {
        assert!(dir.join("out/netlist").join(format!("{}.spice", cell)).is_file());
        let drawn = towl::DRAWN.contains(&cell);
        assert_eq!(dir.join("out/gds").join(format!("{}.gds", cell)).is_file(), drawn, "{} GDS", cell);
    }
    assert!(dir.join("out/bench/towl_bench.spice").is_file());
}

#[test]
fn toa_table() {
    let dir = scratch("toa_table");
    let output = towl(&["toa", "--local-ps", "20", "--bias-ps", "13", "--inj-ps", "30", "--stages", "8"], &dir);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let stdout = String::from_utf8_lossy(&output.stdout);
    let rows: Vec<Vec<&str>> = stdout.lines().map(|line| line.split_whitespace().collect()).collect();
    assert_eq!(rows.len(), 2, "{}", stdout);
    assert_eq!(rows[1], ["8", "0", "137.9", "94.8"]);

    let config = dir.join("spad.toml");
    std::fs::write(&config, towl::config::DEFAULT_CONFIG.replace("spad_jitter_ps = 64.0", "spad_jitter_ps = 10.0")).unwrap();
    let output = towl(&["toa", "--local-ps", "20", "--bias-ps", "13", "--inj-ps", "30", "--stages", "1,8", "--config", "spad.toml"], &dir);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let stdout = String::from_utf8_lossy(&output.stdout);
    let rows: Vec<Vec<&str>> = stdout.lines().skip(1).map(|line| line.split_whitespace().collect()).collect();
    assert_eq!(rows, [["1", "0", "39.6", "31.6"], ["8", "0", "122.5", "70.6"]]);
}

#[test]
fn toa_bad_input() {
    let dir = scratch("toa_bad_input");
    let cases: [(&[&str], &str); 10] = [
        (&["--local-ps", "2O", "--bias-ps", "13", "--inj-ps", "30"], "--local-ps: '2O' is not a number"),
        (&["--local-ps", "20", "--bias-ps", "13,5", "--inj-ps", "30"], "--bias-ps: '13,5' is not a number"),
        (&["--local-ps", "20", "--bias-ps", "13"], "toa needs --inj-ps"),
        (&["--local-ps", "20", "--bias-ps", "13", "--inj-ps"], "--inj-ps needs a value"),
        (&["--local-ps", "20", "--bias-ps", "13", "--inj-ps", "30", "--stages", "4,x"], "--stages: 'x' is not a stage count"),
        (&["--local-ps", "20", "--bias-ps", "13", "--inj-ps", "30", "--stages", "8,0"], "at least one stage"),
        (&["--local-ps", "-1", "--bias-ps", "13", "--inj-ps", "30"], "local stage jitter of -1 ps"),
        (&["--local-ps", "20", "--bias-ps", "NaN", "--inj-ps", "30"], "bias stage jitter of NaN ps"),
        (&["--local-ps", "20", "--bias-ps", "13", "--inj-ps", "30", "--taps", "8"], "unknown option --taps"),
        (&["--local-ps", "20", "--bias-ps", "13", "--inj-ps", "30", "--config", "absent.toml"], "cannot read absent.toml"),
    ];
    for (options, expected) in cases {
        let args: Vec<&str> = std::iter::once("toa").chain(options.iter().copied()).collect();
        assert_refused(&args, &dir, expected);
        assert!(towl(&args, &dir).stdout.is_empty(), "towl {:?} printed a partial table", args);
    }
}

#[test]
fn cells_and_drawn_cells() {
    let dir = scratch("cells");
    let listed = |args: &[&str]| -> Vec<String> {
        let output = towl(args, &dir);
        assert!(output.status.success());
        String::from_utf8_lossy(&output.stdout).lines().map(str::to_string).collect()
    };
    assert_eq!(listed(&["cells"]), towl::CELLS.to_vec());
    assert_eq!(listed(&["cells", "--drawn"]), towl::DRAWN.to_vec());
    let output = towl(&["cells", "--hidden"], &dir);
    assert!(!output.status.success());
}
