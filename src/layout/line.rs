use super::shapes::Cell;
use crate::config::{Config, Error};

pub const NAME: &str = "towl_line";
pub const TRACK_OFFSET: i32 = 300;
pub const TRACK_PITCH: i32 = 300;

pub fn ranks(_config: &Config) -> i32 {
    3
}

pub fn line(_config: &Config) -> Result<Vec<Cell>, Error> {
    crate::config::error("towl_line is not drawn yet")
}
