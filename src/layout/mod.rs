use crate::config::{Config, Error};

/// GDS library holding `cell` and every cell below it.
pub fn library(_config: &Config, cell: &str) -> Result<gds21::GdsLibrary, Error> {
    crate::config::error(format!("layout of {} is not drawn yet", cell))
}
