pub mod devices;
pub mod frontend;
pub mod hv;
pub mod line;
pub mod route;
pub mod resistor;
pub mod logic;
pub mod shapes;
pub mod stage;
pub mod tile;
pub mod unit;

use crate::config::{Config, Error};

/// GDS library holding `cell` and every cell below it.
pub fn library(config: &Config, cell: &str) -> Result<gds21::GdsLibrary, Error> {
    let cells = cells(config, cell)?;
    Ok(shapes::library(cell, &cells))
}

/// The drawn cells of `cell`, leaves first.
pub fn cells(config: &Config, cell: &str) -> Result<Vec<shapes::Cell>, Error> {
    match cell {
        unit::NAME => {
            let zone = unit::zone_for(line::ranks(config));
            Ok(vec![unit::delay_unit(config, zone).0])
        }
        line::NAME => line::line(config),
        frontend::NAME => Ok(vec![frontend::frontend(config)?.0]),
        stage::NAME => Ok(stage::stage(config)?.0),
        stage::TEST_PAIR => stage::test_pair(config),
        hv::TEST_N | hv::TEST_P => Ok(vec![hv::test_cell(config, cell)?]),
        resistor::TEST_RPD => Ok(vec![resistor::test_rpd(config)?.to_cell()]),
        resistor::TEST_RQ => Ok(vec![resistor::test_rq(config)?.to_cell()]),
        _ => crate::config::error(format!("no layout for {}", cell)),
    }
}
