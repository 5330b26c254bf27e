pub const NFET: &str = "sky130_fd_pr__nfet_01v8";
pub const PFET: &str = "sky130_fd_pr__pfet_01v8";
pub const MIM: &str = "sky130_fd_pr__cap_mim_m3_1";
