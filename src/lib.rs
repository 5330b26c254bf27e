pub mod config;
pub mod layout;
pub mod netlist;
pub mod pdk;
pub mod sizing;

pub const CELLS: [&str; 10] = [
    "towl_delay_unit",
    "towl_line",
    "towl_frontend",
    "towl_stage",
    "towl_bias",
    "towl_test_hvn",
    "towl_test_hvp",
    "towl_test_rpd",
    "towl_test_rq",
    "towl_test_stage2",
];

/// Cells with a layout so far; the others are netlists only.
pub const DRAWN: [&str; 9] = [
    "towl_delay_unit",
    "towl_line",
    "towl_frontend",
    "towl_stage",
    "towl_test_hvn",
    "towl_test_hvp",
    "towl_test_rpd",
    "towl_test_rq",
    "towl_test_stage2",
];

pub fn check_cell(cell: &str) -> Result<(), config::Error> {
    if CELLS.contains(&cell) {
        Ok(())
    } else {
        config::error(format!("unknown cell '{}': known cells are {}", cell, CELLS.join(", ")))
    }
}
