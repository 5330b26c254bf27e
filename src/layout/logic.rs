use super::devices::{
    gate_contact, implants, mos, mos_height, rail_band, reach, spine, MosSize, BAR_GAP, BAR_WIDTH, SPINE, TAP_Y1,
};
use super::shapes::{Rect, Transform};
use super::unit::DEVICE_X;
use crate::pdk::layers::*;
use crate::pdk::rules::*;

const DEVICE_Y: i32 = TAP_Y1 + DIFF_SPACE;
const MIDDLE_GAP: i32 = 240 + LICON_SIZE / 2;
// met1 pads under a via1, and the met2 that leaves them
pub const PAD_WIDTH: i32 = VIA1_SIZE + 2 * MET1_ENCLOSE_VIA1;
pub const PAD_HEIGHT: i32 = 330;
// the P device of a pass gate sits this far right so that its gate contact clears the N one
const SPLIT: i32 = 500;
const COLUMN_SPACE: i32 = 420;

/// Vertical plan shared by every column of a logic row.
#[derive(Debug, Clone, Copy)]
pub struct RowPlan {
    pub lower: i32,
    pub upper: i32,
}

impl RowPlan {
    pub fn for_devices(n: &[MosSize], p: &[MosSize]) -> RowPlan {
        let tallest = |sizes: &[MosSize]| sizes.iter().map(|&s| mos_height(s)).max().unwrap_or(0);
        RowPlan { lower: DEVICE_Y + tallest(n) + MIDDLE_GAP, upper: DEVICE_Y + tallest(p) + MIDDLE_GAP }
    }

    pub fn height(&self) -> i32 {
        self.lower + self.upper
    }

    pub fn middle(&self) -> i32 {
        self.lower
    }
}

#[derive(Debug, Clone)]
pub enum Function {
    Inverter { input: String, output: String, input_from_top: bool },
    PassGate { a: String, b: String, n_gate: String, p_gate: String },
}

/// A connection point at the middle line of a column: a met1 pad under a via1.
#[derive(Debug, Clone)]
pub struct Pin {
    pub net: String,
    pub x: i32,
    pub from_top: bool,
}

#[derive(Debug, Clone)]
pub struct Column {
    pub rects: Vec<Rect>,
    pub width: i32,
    pub pins: Vec<Pin>,
}

struct Spines {
    a: i32,
    b: i32,
}

/// One half of a column from its rail (y = 0) to the middle line (y = height).
fn half(size: MosSize, x: i32, p_type: bool, height: i32, width: i32, spines: &Spines, a_to_rail: bool) -> Vec<Rect> {
    let mut rects = Vec::new();
    rail_band(&mut rects, 0, width);
    let layout = mos(size);
    let place = Transform::shift(x, DEVICE_Y);
    rects.extend(layout.rects.iter().map(|r| r.transformed(&place)));
    let bar = layout.bar.transformed(&place);
    rects.push(Rect::new(POLY, bar.x0, bar.y0, bar.x1, height));

    implants(&mut rects, p_type, width, height);

    let rows: Vec<Rect> = layout.rows.iter().map(|r| r.transformed(&place)).collect();
    let a_rows: Vec<&Rect> = rows.iter().step_by(2).collect();
    let b_rows: Vec<&Rect> = rows.iter().skip(1).step_by(2).collect();
    let (bottom, top) = reach(&mut rects, &a_rows, spines.a);
    if a_to_rail {
        rects.push(spine(spines.a, 0, top + MET1_ENCLOSE_MCON_ONE_WAY));
    } else {
        rects.push(spine(spines.a, bottom - MET1_ENCLOSE_MCON_ONE_WAY, height));
    }
    let (bottom, _) = reach(&mut rects, &b_rows, spines.b);
    rects.push(spine(spines.b, bottom - MET1_ENCLOSE_MCON_ONE_WAY, height));
    rects
}

/// met1 pad and via1 at (x, y); with `contact` an mcon under the pad too.
fn pin_pad(rects: &mut Vec<Rect>, x: i32, y: i32, contact: bool) {
    rects.push(Rect::centred(MET1, x, y, PAD_WIDTH, PAD_HEIGHT));
    rects.push(Rect::centred(VIA1, x, y, VIA1_SIZE, VIA1_SIZE));
    if contact {
        rects.push(Rect::centred(MCON, x, y, MCON_SIZE, MCON_SIZE));
    }
}

pub fn column(function: &Function, n: MosSize, p: MosSize, plan: &RowPlan) -> Column {
    let split = matches!(function, Function::PassGate { .. });
    let p_x = DEVICE_X + if split { SPLIT } else { 0 };
    let right = (DEVICE_X + n.finger_width).max(p_x + p.finger_width) + POLY_EXTEND_GATE + 70 + SPINE / 2;
    let spines = Spines { a: right, b: right + COLUMN_SPACE };
    let width = (spines.b + PAD_WIDTH / 2 + 300 + 9) / 10 * 10;
    let height = plan.height();
    let middle = plan.middle();

    let mut rects = half(n, DEVICE_X, false, plan.lower, width, &spines, !split);
    let flip = Transform { flip_x: false, flip_y: true, dx: 0, dy: height };
    rects.extend(half(p, p_x, true, plan.upper, width, &spines, !split).iter().map(|r| r.transformed(&flip)));

    // gate contacts on the middle line
    let mut pins = Vec::new();
    let bar_at = |x: i32| Rect::new(POLY, x - BAR_GAP - BAR_WIDTH, middle - 1, x - BAR_GAP, middle + 1);
    let contact_y = middle - LICON_SIZE / 2;
    let n_bar = bar_at(DEVICE_X);
    let (head, _) = gate_contact(&n_bar, contact_y);
    rects.extend(head);
    let n_gate_x = (n_bar.x0 + n_bar.x1) / 2;
    pin_pad(&mut rects, n_gate_x, middle, true);
    match function {
        Function::Inverter { input, output, input_from_top } => {
            pins.push(Pin { net: input.clone(), x: n_gate_x, from_top: *input_from_top });
            pin_pad(&mut rects, spines.b, middle, false);
            pins.push(Pin { net: output.clone(), x: spines.b, from_top: false });
        }
        Function::PassGate { a, b, n_gate, p_gate } => {
            let p_bar = bar_at(p_x);
            let (head, _) = gate_contact(&p_bar, contact_y);
            rects.extend(head);
            // the two npc openings would sit closer than npc.2 allows, so they are merged
            rects.push(Rect::new(
                NPC,
                n_bar.x0 + POLY_ENCLOSE_LICON - NPC_ENCLOSE_POLY_LICON,
                contact_y - NPC_ENCLOSE_POLY_LICON,
                p_bar.x0 + POLY_ENCLOSE_LICON + LICON_SIZE + NPC_ENCLOSE_POLY_LICON,
                contact_y + LICON_SIZE + NPC_ENCLOSE_POLY_LICON,
            ));
            let p_gate_x = (p_bar.x0 + p_bar.x1) / 2;
            pin_pad(&mut rects, p_gate_x, middle, true);
            pin_pad(&mut rects, spines.a, middle, false);
            pin_pad(&mut rects, spines.b, middle, false);
            pins.push(Pin { net: n_gate.clone(), x: n_gate_x, from_top: false });
            pins.push(Pin { net: p_gate.clone(), x: p_gate_x, from_top: false });
            pins.push(Pin { net: a.clone(), x: spines.a, from_top: false });
            pins.push(Pin { net: b.clone(), x: spines.b, from_top: false });
        }
    }
    Column { rects, width, pins }
}
