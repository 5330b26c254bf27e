pub const NFET: &str = "sky130_fd_pr__nfet_01v8";
pub const PFET: &str = "sky130_fd_pr__pfet_01v8";
pub const NFET_HV: &str = "sky130_fd_pr__nfet_g5v0d10v5";
pub const PFET_HV: &str = "sky130_fd_pr__pfet_g5v0d10v5";
pub const MIM: &str = "sky130_fd_pr__cap_mim_m3_1";
pub const PNP: &str = "sky130_fd_pr__pnp_05v5_W3p40L3p40";

/// Model of a poly resistor of width `w` um, one of the kit's widths.
fn poly(kind: &str, w: f64) -> String {
    format!("sky130_fd_pr__res_{}_po_{}", kind, format!("{:.2}", w).replace('.', "p"))
}

pub fn res_high_po(w: f64) -> String {
    poly("high", w)
}
