use super::devices::{
    self, gate_contact, implants, mos, mos_height, rail_band, reach, spine, MosSize, BAR_GAP, BAR_WIDTH, RAIL_Y1, SPINE,
    TAP_Y1,
};
use super::shapes::{Cell, Rect, Transform};
use crate::config::Config;
use crate::pdk::layers::*;
use crate::pdk::rules::*;

pub const NAME: &str = "towl_delay_unit";

// poly contacts keep the larger P-diffusion distance from every diffusion
const HEAD_TO_DIFF: i32 = 240;
const BIAS_Y0: i32 = TAP_Y1 + HEAD_TO_DIFF + 20;
const BIAS_Y1: i32 = BIAS_Y0 + LICON_SIZE;
const STARVE_Y: i32 = BIAS_Y1 + HEAD_TO_DIFF;

// devices start here; the left margin holds the gate bars, the IN strip and the bias pads
pub const DEVICE_X: i32 = 600;
// IN and OUT strips on met1, centred on the middle line
pub const STRIP_HALF: i32 = 160;
pub const STRIP_WIDTH: i32 = 290;
const MIDDLE_GAP: i32 = HEAD_TO_DIFF + LICON_SIZE / 2;

const RISER: i32 = VIA1_SIZE + 2 * MET1_ENCLOSE_VIA1;
const STACK_MET2: i32 = VIA2_SIZE + 2 * MET2_ENCLOSE_VIA2_ONE_WAY;
const LANDING: i32 = 500;
const LANDING_MET4: i32 = VIA3_SIZE + 2 * MET4_ENCLOSE_VIA3;

/// Where the line finds things in a unit, in the unit's own coordinates.
#[derive(Debug, Clone, Copy)]
pub struct UnitPlan {
    pub width: i32,
    pub height: i32,
    /// centre line of the IN and OUT strips
    pub middle: i32,
    /// li bias lines, VBN in the lower half and VBP in the upper
    pub bias_n: (i32, i32),
    pub bias_p: (i32, i32),
}

struct Columns {
    rail: i32,
    inner: i32,
    width: i32,
}

/// One half of the unit, drawn from its rail (y = 0) towards the middle line (y = height).
struct Half {
    rects: Vec<Rect>,
    height: i32,
}

fn half(starve: MosSize, switch: MosSize, p_type: bool, extra: i32, columns: &Columns) -> Half {
    let width = columns.width;
    let mut rects = Vec::new();
    rail_band(&mut rects, 0, width);

    // starving device and its bias line
    let starve_y = STARVE_Y + extra;
    let bias_y0 = BIAS_Y0 + extra;
    let starve_layout = mos(starve);
    let to_starve = Transform::shift(DEVICE_X, starve_y);
    rects.extend(starve_layout.rects.iter().map(|r| r.transformed(&to_starve)));
    let starve_bar = starve_layout.bar.transformed(&to_starve);
    let (head, _) = gate_contact(&starve_bar, bias_y0);
    rects.push(Rect::new(POLY, starve_bar.x0, head[0].y0, starve_bar.x1, starve_bar.y1));
    rects.extend(head);
    rects.push(Rect::new(LI, 0, bias_y0, width, bias_y0 + LICON_SIZE));

    // switching device, its bar running on to the shared gate contact at the middle line
    let switch_y = starve_y + mos_height(starve) + DIFF_SPACE;
    let switch_layout = mos(switch);
    let to_switch = Transform::shift(DEVICE_X, switch_y);
    rects.extend(switch_layout.rects.iter().map(|r| r.transformed(&to_switch)));
    let switch_bar = switch_layout.bar.transformed(&to_switch);
    let height = switch_y + mos_height(switch) + MIDDLE_GAP;
    rects.push(Rect::new(POLY, switch_bar.x0, switch_bar.y0, switch_bar.x1, height));

    // implants and well
    implants(&mut rects, p_type, width, height);

    let starve_rows: Vec<Rect> = starve_layout.rows.iter().map(|r| r.transformed(&to_starve)).collect();
    let switch_rows: Vec<Rect> = switch_layout.rows.iter().map(|r| r.transformed(&to_switch)).collect();

    // rail terminal of the starving device
    let rail_rows: Vec<&Rect> = starve_rows.iter().step_by(2).collect();
    let (_, top) = reach(&mut rects, &rail_rows, columns.rail);
    rects.push(spine(columns.rail, 0, top + MET1_ENCLOSE_MCON_ONE_WAY));

    // node between the devices: odd rows of the starving device, even rows of the switch
    let mut inner_rows: Vec<&Rect> = starve_rows.iter().skip(1).step_by(2).collect();
    inner_rows.extend(switch_rows.iter().step_by(2));
    let (bottom, top) = reach(&mut rects, &inner_rows, columns.inner);
    rects.push(spine(columns.inner, bottom - MET1_ENCLOSE_MCON_ONE_WAY, top + MET1_ENCLOSE_MCON_ONE_WAY));

    // output rows of the switch, spine up to the middle line
    let out_rows: Vec<&Rect> = switch_rows.iter().skip(1).step_by(2).collect();
    let (bottom, _) = reach(&mut rects, &out_rows, columns.rail);
    rects.push(spine(columns.rail, bottom - MET1_ENCLOSE_MCON_ONE_WAY, height));

    Half { rects, height }
}

/// A bias pad: an mcon on the li bias line at its left end, under a met1 pad for the port.
fn bias_pad(y0: i32) -> (Rect, Rect) {
    let mcon = Rect::new(MCON, 130, y0, 130 + MCON_SIZE, y0 + LICON_SIZE);
    let pad = Rect::new(MET1, 40, y0 - MET1_ENCLOSE_MCON, 440, y0 + LICON_SIZE + MET1_ENCLOSE_MCON);
    (mcon, pad)
}

/// Width of the met2-free band at each side of a unit, for `ranks` tap tracks side by side.
pub fn zone_for(ranks: i32) -> i32 {
    super::line::TRACK_OFFSET + (ranks - 1).max(0) * super::line::TRACK_PITCH + MET2_WIDTH / 2 + MET2_SPACE + 40
}

pub fn delay_unit(config: &Config, zone: i32) -> (Cell, UnitPlan) {
    let unit = &config.line.unit;
    let starve_n = MosSize::from_config(unit.starve_n);
    let starve_p = MosSize::from_config(unit.starve_p);
    let switch_n = MosSize::from_config(unit.switch_n);
    let switch_p = MosSize::from_config(unit.switch_p);
    let widest = [starve_n, starve_p, switch_n, switch_p].iter().map(|s| s.finger_width).max().unwrap();

    // columns to the right of the devices: stack, rail and output spines, inner spines
    let stack = (DEVICE_X + widest + POLY_EXTEND_GATE + RISER / 2 + 70).max(zone + STACK_MET2 / 2);
    let stack = devices::snap_down(stack + GRID - 1);
    let rail = stack + RISER / 2 + MET1_SPACE + SPINE / 2;
    let inner = rail + SPINE + MET1_SPACE;
    let capm_width = devices::to_grid(unit.mim.w);
    let width = (inner + SPINE / 2 + 300).max(stack + STACK_MET2 / 2 + zone).max(capm_width + CAPM_SPACE);
    let width = devices::snap_down(width + 2 * GRID - 1) / (2 * GRID) * (2 * GRID);
    let columns = Columns { rail, inner, width };

    // capacitor over the lower half, its plate reaching down over the VSS rail; Magic measures
    // capm.8 from the via2 grown by its met2 enclosure, so that enclosure is added
    let capm_y = RAIL_Y1 / 2 + VIA2_SIZE / 2 + MET2_ENCLOSE_VIA2 + CAPM_TO_VIA2;
    let capm_x = devices::snap_down(width / 2 - capm_width / 2);
    let capm_top = capm_y + devices::to_grid(unit.mim.l);
    let landing_y = capm_top + CAPM_TO_MET3 + LANDING / 2;

    // the upper half grows if the landing pad would not fit under the VDD rail
    let lower = half(starve_n, switch_n, false, 0, &columns);
    let upper_plain = half(starve_p, switch_p, true, 0, &columns);
    let needed = landing_y + RISER / 2 + MET1_ENCLOSE_VIA1_ONE_WAY + MET1_SPACE + RAIL_Y1;
    let extra = devices::snap_down((needed - lower.height - upper_plain.height).max(0) + GRID - 1);
    let upper = if extra > 0 { half(starve_p, switch_p, true, extra, &columns) } else { upper_plain };
    let middle = lower.height;
    let height = lower.height + upper.height;

    let mut cell = Cell::new(NAME);
    cell.add_all(lower.rects.iter().copied());
    let flip = Transform { flip_x: false, flip_y: true, dx: 0, dy: height };
    cell.add_all(upper.rects.iter().map(|r| r.transformed(&flip)));

    // shared gate contact at the middle line, IN strip at the left edge
    let bar = Rect::new(POLY, DEVICE_X - BAR_GAP - BAR_WIDTH, middle - 1, DEVICE_X - BAR_GAP, middle + 1);
    let (head, head_li) = gate_contact(&bar, middle - LICON_SIZE / 2);
    cell.add_all(head);
    cell.rect(LI, 0, head_li.y0, head_li.x1, head_li.y1);
    cell.rect(MCON, 60, head_li.y0, 60 + MCON_SIZE, head_li.y1);
    let input = Rect::new(MET1, 0, middle - STRIP_HALF, STRIP_WIDTH, middle + STRIP_HALF);
    cell.add(input);

    // output: met1 from the stack column to the right edge, riser to the landing pad
    let output = Rect::new(MET1, stack - RISER / 2, middle - STRIP_HALF, width, middle + STRIP_HALF);
    cell.add(output);
    let riser_y0 = (middle - STRIP_HALF).min(landing_y - RISER / 2 - MET1_ENCLOSE_VIA1_ONE_WAY);
    let riser_y1 = (middle + STRIP_HALF).max(landing_y + RISER / 2 + MET1_ENCLOSE_VIA1_ONE_WAY);
    cell.rect(MET1, stack - RISER / 2, riser_y0, stack + RISER / 2, riser_y1);
    cell.add_all(stack_rects(stack, landing_y));
    cell.rect(MET3, stack - LANDING / 2, landing_y - LANDING / 2, stack + LANDING / 2, landing_y + LANDING / 2);
    cell.add(Rect::centred(VIA3, stack, landing_y, VIA3_SIZE, VIA3_SIZE));

    // capacitor, plate tied down to the VSS rail
    let (mim, cover) = devices::mim(unit.mim, capm_x, capm_y);
    cell.add_all(mim);
    cell.rect(MET3, 0, 0, width, capm_top + MET3_ENCLOSE_CAPM);
    cell.add_all(stack_rects(stack, RAIL_Y1 / 2));
    let centre = (cover.x0 + cover.x1) / 2;
    let half_met4 = LANDING_MET4 / 2;
    cell.rect(MET4, centre - half_met4, cover.y1 - half_met4, centre + half_met4, landing_y + half_met4);
    cell.rect(
        MET4,
        centre.min(stack) - half_met4,
        landing_y - half_met4,
        centre.max(stack) + half_met4,
        landing_y + half_met4,
    );

    // bias pads and ports
    let (mcon_n, pad_n) = bias_pad(BIAS_Y0);
    let bias_p_y0 = height - (BIAS_Y0 + extra) - LICON_SIZE;
    let (mcon_p, pad_p) = bias_pad(bias_p_y0);
    cell.add_all([mcon_n, pad_n, mcon_p, pad_p]);
    cell.port("IN", input);
    cell.port("OUT", Rect::new(MET1, width - STRIP_WIDTH, output.y0, width, output.y1));
    cell.port("VBN", pad_n);
    cell.port("VBP", pad_p);
    cell.port("VDD", Rect::new(MET1, 0, height - RAIL_Y1, width, height));
    cell.port("VSS", Rect::new(MET1, 0, 0, width, RAIL_Y1));

    let plan = UnitPlan {
        width,
        height,
        middle,
        bias_n: (BIAS_Y0, BIAS_Y0 + LICON_SIZE),
        bias_p: (bias_p_y0, bias_p_y0 + LICON_SIZE),
    };
    (cell, plan)
}

/// via1 and via2 stacked at (x, y) with the met2 between.
fn stack_rects(x: i32, y: i32) -> Vec<Rect> {
    vec![
        Rect::centred(VIA1, x, y, VIA1_SIZE, VIA1_SIZE),
        Rect::centred(MET2, x, y, STACK_MET2, STACK_MET2),
        Rect::centred(VIA2, x, y, VIA2_SIZE, VIA2_SIZE),
    ]
}
