use std::path::{Path, PathBuf};
use std::process::ExitCode;
use towl::config::{error, Config, Error};
use towl::sizing::toa::{Jitter, Law};

const USAGE: &str = "usage:
  towl build [--config FILE] [--out DIR] [--netlists] [CELL ...]
                                                      netlists and layouts (default: every cell)
  towl netlist [--config FILE] CELL                   a cell's SPICE netlist on standard output
  towl cells [--drawn]                                the cells that towl netlists, or those it draws
  towl toa --local-ps X --bias-ps Y --inj-ps Z [--stages 4,8,16] [--config FILE]
                                                      worst time-of-arrival jitter of a column, in ps";

struct Options {
    config: Option<PathBuf>,
    out: PathBuf,
    cells: Vec<String>,
    netlists_only: bool,
}

fn parse_options(args: &[String]) -> Result<Options, Error> {
    let mut options = Options { config: None, out: PathBuf::from("build"), cells: Vec::new(), netlists_only: false };
    let mut index = 0;
    while index < args.len() {
        let arg = &args[index];
        match arg.as_str() {
            "--config" | "--out" => {
                let value = args.get(index + 1).ok_or_else(|| Error(format!("{} needs a value", arg)))?;
                if arg == "--config" {
                    options.config = Some(PathBuf::from(value));
                } else {
                    options.out = PathBuf::from(value);
                }
                index += 2;
            }
            "--netlists" => {
                options.netlists_only = true;
                index += 1;
            }
            _ if arg.starts_with("--") => return error(format!("unknown option {}", arg)),
            _ => {
                options.cells.push(arg.clone());
                index += 1;
            }
        }
    }
    Ok(options)
}

fn load_config(path: Option<&Path>) -> Result<Config, Error> {
    match path {
        Some(path) => Config::load(path),
        None => Ok(Config::default_config()),
    }
}

struct ToaOptions {
    config: Option<PathBuf>,
    local_ps: Option<f64>,
    bias_ps: Option<f64>,
    injection_ps: Option<f64>,
    stages: Vec<usize>,
}

fn parse_toa_options(args: &[String]) -> Result<ToaOptions, Error> {
    let mut options = ToaOptions { config: None, local_ps: None, bias_ps: None, injection_ps: None, stages: vec![4, 8, 16] };
    for pair in args.chunks(2) {
        let name = pair[0].as_str();
        let value = pair.get(1).ok_or_else(|| Error(format!("{} needs a value", name)))?;
        let number = || value.parse::<f64>().map_err(|_| Error(format!("{}: '{}' is not a number", name, value)));
        match name {
            "--local-ps" => options.local_ps = Some(number()?),
            "--bias-ps" => options.bias_ps = Some(number()?),
            "--inj-ps" => options.injection_ps = Some(number()?),
            "--stages" => {
                options.stages = value
                    .split(',')
                    .map(|count| count.trim().parse::<usize>().map_err(|_| Error(format!("--stages: '{}' is not a stage count", count))))
                    .collect::<Result<_, _>>()?;
            }
            "--config" => options.config = Some(PathBuf::from(value)),
            _ => return error(format!("unknown option {}", name)),
        }
    }
    Ok(options)
}

/// The column's law at its worst position against the published law at the same position, one line per column length.
fn toa_table(options: &ToaOptions) -> Result<String, Error> {
    let needed = |value: Option<f64>, name: &str| value.ok_or_else(|| Error(format!("toa needs {}", name)));
    let local_ps = needed(options.local_ps, "--local-ps")?;
    let bias_ps = needed(options.bias_ps, "--bias-ps")?;
    let injection_ps = needed(options.injection_ps, "--inj-ps")?;
    let spad_ps = load_config(options.config.as_deref())?.frontend.spad_jitter_ps;

    let column = Jitter { law: Law::Column { local_ps, bias_ps }, spad_ps, injection_ps };
    let published = Jitter { law: Law::Published { stage_ps: local_ps.hypot(bias_ps) }, spad_ps, injection_ps };
    let mut table = format!("{:>6}  {:>7}  {:>11}  {:>14}\n", "stages", "worst j", "column (ps)", "published (ps)");
    for &stages in &options.stages {
        let (position, sigma) = column.worst(stages)?;
        let reference = published.sigma_ps(stages, position)?;
        table.push_str(&format!("{:>6}  {:>7}  {:>11.1}  {:>14.1}\n", stages, position, sigma, reference));
    }
    Ok(table)
}

/// Files to write, as (path, bytes). Everything is made before anything is written.
fn build_outputs(config: &Config, cells: &[String], out: &Path, netlists_only: bool) -> Result<Vec<(PathBuf, Vec<u8>)>, Error> {
    let mut outputs = Vec::new();
    for cell in cells {
        towl::check_cell(cell)?;
        let deck = towl::netlist::cell_deck(config, cell)?;
        outputs.push((out.join("netlist").join(format!("{}.spice", cell)), deck.into_bytes()));
        if netlists_only || !towl::DRAWN.contains(&cell.as_str()) {
            continue;
        }
        let library = towl::layout::library(config, cell)?;
        let mut bytes = Vec::new();
        library.write(&mut bytes).map_err(|e| Error(format!("{}: GDS write failed: {:?}", cell, e)))?;
        outputs.push((out.join("gds").join(format!("{}.gds", cell)), bytes));
    }
    outputs.push((out.join("bench").join("towl_bench.spice"), towl::netlist::bench_include(config)?.into_bytes()));
    outputs.push((out.join("bench").join("towl_line_tuning.spice"), towl::netlist::line_tuning_control(config).into_bytes()));
    outputs.push((out.join("bench").join("towl_stage_tuning.spice"), towl::netlist::stage_tuning_control(config).into_bytes()));
    Ok(outputs)
}

fn write_outputs(outputs: &[(PathBuf, Vec<u8>)]) -> Result<(), Error> {
    for (path, bytes) in outputs {
        if let Some(parent) = path.parent() {
            std::fs::create_dir_all(parent).map_err(|e| Error(format!("cannot create {}: {}", parent.display(), e)))?;
        }
        let partial = path.with_extension("partial");
        std::fs::write(&partial, bytes).map_err(|e| Error(format!("cannot write {}: {}", partial.display(), e)))?;
        std::fs::rename(&partial, path).map_err(|e| Error(format!("cannot write {}: {}", path.display(), e)))?;
    }
    Ok(())
}

fn run(args: &[String]) -> Result<(), Error> {
    let command = args.first().map(String::as_str).unwrap_or("");
    match command {
        "build" => {
            let mut options = parse_options(&args[1..])?;
            let config = load_config(options.config.as_deref())?;
            if options.cells.is_empty() {
                options.cells = towl::CELLS.iter().map(|cell| cell.to_string()).collect();
            }
            for cell in &options.cells {
                towl::check_cell(cell)?;
            }
            let outputs = build_outputs(&config, &options.cells, &options.out, options.netlists_only)?;
            write_outputs(&outputs)?;
            for (path, _) in &outputs {
                println!("wrote {}", path.display());
            }
            Ok(())
        }
        "netlist" => {
            let options = parse_options(&args[1..])?;
            let config = load_config(options.config.as_deref())?;
            let [cell] = options.cells.as_slice() else {
                return error("netlist takes exactly one cell");
            };
            towl::check_cell(cell)?;
            print!("{}", towl::netlist::cell_deck(&config, cell)?);
            Ok(())
        }
        "toa" => {
            print!("{}", toa_table(&parse_toa_options(&args[1..])?)?);
            Ok(())
        }
        "cells" => {
            let cells: &[&str] = match args.get(1).map(String::as_str) {
                None => &towl::CELLS,
                Some("--drawn") => &towl::DRAWN,
                Some(other) => return error(format!("cells: unknown option {}", other)),
            };
            for cell in cells {
                println!("{}", cell);
            }
            Ok(())
        }
        "help" | "--help" | "-h" => {
            println!("{}", USAGE);
            Ok(())
        }
        "" => error("no command given (towl help lists them)"),
        _ => error(format!("unknown command '{}' (towl help lists them)", command)),
    }
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("towl: {}", e);
            ExitCode::FAILURE
        }
    }
}
