use super::shapes::Rect;
use crate::config::{Mim, Mos};
use crate::pdk::layers::{CAPM, DIFF, LI, LICON, MCON, MET1, MET3, MET4, NPC, NSDM, NWELL, POLY, PSDM, TAP, VIA3};
use crate::pdk::rules::*;

/// Round a length in um to the nearest multiple of the manufacturing grid, in nm.
pub fn to_grid(um: f64) -> i32 {
    let nm = (um * 1000.0 / f64::from(GRID)).round() as i32;
    nm * GRID
}

pub fn snap_down(nm: i32) -> i32 {
    nm.div_euclid(GRID) * GRID
}

/// Squares of `size` at `space`, centred in the span [a, b]; the starts of each square.
pub fn square_starts(a: i32, b: i32, size: i32, space: i32) -> Vec<i32> {
    if b - a < size {
        return Vec::new();
    }
    let count = (b - a - size) / (size + space) + 1;
    let used = count * size + (count - 1) * space;
    let first = a + snap_down((b - a - used) / 2);
    (0..count).map(|index| first + index * (size + space)).collect()
}

/// An array of cuts filling the region [x0, x1] x [y0, y1].
pub fn cuts(layer: crate::pdk::layers::Layer, size: i32, space: i32, x0: i32, y0: i32, x1: i32, y1: i32) -> Vec<Rect> {
    let mut out = Vec::new();
    for y in square_starts(y0, y1, size, space) {
        for x in square_starts(x0, x1, size, space) {
            out.push(Rect::new(layer, x, y, x + size, y + size));
        }
    }
    out
}

// rail band at each end of a half: tap, its contacts and the met1 rail
pub const TAP_Y0: i32 = 180;
pub const TAP_Y1: i32 = 520;
pub const RAIL_Y1: i32 = 600;
pub const TAP_IMPLANT_Y1: i32 = TAP_Y1 + IMPLANT_ENCLOSE_DIFF;
const CONTACT_PITCH: i32 = 380;
pub const SPINE: i32 = MCON_SIZE + 2 * MET1_ENCLOSE_MCON;

/// A rail band from y = 0 between x0 and x1: tap, contacts, li and the met1 rail. The tap stops short
/// of the sides by the well enclosure, so a cell alone is legal too.
pub fn rail_band(rects: &mut Vec<Rect>, x0: i32, x1: i32) {
    let inset = NWELL_ENCLOSE_NTAP;
    rects.push(Rect::new(TAP, x0 + inset, TAP_Y0, x1 - inset, TAP_Y1));
    let reach = inset + TAP_ENCLOSE_LICON_ONE_WAY;
    let contact_y = (TAP_Y0 + TAP_Y1) / 2 - LICON_SIZE / 2;
    for x in square_starts(x0 + reach, x1 - reach, LICON_SIZE, CONTACT_PITCH - LICON_SIZE) {
        rects.push(Rect::new(LICON, x, contact_y, x + LICON_SIZE, contact_y + LICON_SIZE));
        rects.push(Rect::new(MCON, x, contact_y, x + MCON_SIZE, contact_y + MCON_SIZE));
    }
    rects.push(Rect::new(LI, x0, contact_y, x1, contact_y + LICON_SIZE));
    rects.push(Rect::new(MET1, x0, 0, x1, RAIL_Y1));
}

/// Contact rows of one terminal reach the met1 spine at `x`: li out to it and an mcon on each row.
/// Returns the y span of the mcons.
pub fn reach(rects: &mut Vec<Rect>, rows: &[&Rect], x: i32) -> (i32, i32) {
    let mut span = (i32::MAX, i32::MIN);
    for row in rows {
        let mcon = Rect::new(MCON, x - MCON_SIZE / 2, row.y0, x - MCON_SIZE / 2 + MCON_SIZE, row.y1);
        rects.push(Rect::new(LI, row.x0, row.y0, mcon.x1, row.y1));
        rects.push(mcon);
        span = (span.0.min(mcon.y0), span.1.max(mcon.y1));
    }
    span
}

pub fn spine(x: i32, y0: i32, y1: i32) -> Rect {
    Rect::new(MET1, x - SPINE / 2, y0, x - SPINE / 2 + SPINE, y1)
}

/// Drawn size of one MOS device in nm.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct MosSize {
    pub finger_width: i32,
    pub length: i32,
    pub fingers: u32,
}

impl MosSize {
    pub fn from_config(mos: Mos) -> MosSize {
        MosSize { finger_width: to_grid(mos.w / f64::from(mos.nf)), length: to_grid(mos.l), fingers: mos.nf }
    }
}

// diffusion beyond the outer contact row, and the pitch of a contact row between gates
pub const OUTER_ROW: i32 = DIFF_ENCLOSE_LICON_ONE_WAY + LICON_SIZE + LICON_TO_GATE;
pub const INNER_ROW: i32 = 2 * LICON_TO_GATE + LICON_SIZE;
// gate bar on the left of the diffusion, wide enough to hold a poly contact
pub const BAR_GAP: i32 = 80;
pub const BAR_WIDTH: i32 = LICON_SIZE + 2 * POLY_ENCLOSE_LICON;

/// A MOS device with horizontal gate fingers: diffusion from (0, 0) to (finger width, height),
/// contact rows below, between and above the fingers, and the fingers joined by a poly bar at the left.
#[derive(Debug, Clone)]
pub struct MosLayout {
    pub rects: Vec<Rect>,
    pub diff: Rect,
    /// poly over diffusion, one per finger
    pub gates: Vec<Rect>,
    /// li over each contact row, bottom to top; even rows are one terminal, odd rows the other
    pub rows: Vec<Rect>,
    pub bar: Rect,
}

pub fn mos_height(size: MosSize) -> i32 {
    let fingers = size.fingers as i32;
    2 * OUTER_ROW + fingers * size.length + (fingers - 1) * INNER_ROW
}

pub fn mos(size: MosSize) -> MosLayout {
    let width = size.finger_width;
    let height = mos_height(size);
    let mut rects = Vec::new();
    let diff = Rect::new(DIFF, 0, 0, width, height);
    rects.push(diff);

    let gate_bottom = |finger: i32| OUTER_ROW + finger * (size.length + INNER_ROW);
    let fingers = size.fingers as i32;
    let bar = Rect::new(POLY, -BAR_GAP - BAR_WIDTH, gate_bottom(0), -BAR_GAP, gate_bottom(fingers - 1) + size.length);
    rects.push(bar);

    let mut gates = Vec::new();
    for finger in 0..fingers {
        let y0 = gate_bottom(finger);
        rects.push(Rect::new(POLY, bar.x0, y0, width + POLY_EXTEND_GATE, y0 + size.length));
        gates.push(Rect::new(POLY, 0, y0, width, y0 + size.length));
    }

    let mut rows = Vec::new();
    let starts = square_starts(DIFF_ENCLOSE_LICON_ONE_WAY, width - DIFF_ENCLOSE_LICON_ONE_WAY, LICON_SIZE, LICON_SPACE);
    for row in 0..=fingers {
        let y0 = if row == 0 { DIFF_ENCLOSE_LICON_ONE_WAY } else { gate_bottom(row - 1) + size.length + LICON_TO_GATE };
        for &x in &starts {
            rects.push(Rect::new(LICON, x, y0, x + LICON_SIZE, y0 + LICON_SIZE));
        }
        let li = Rect::new(
            LI,
            starts[0] - LI_ENCLOSE_LICON_ONE_WAY,
            y0,
            starts[starts.len() - 1] + LICON_SIZE + LI_ENCLOSE_LICON_ONE_WAY,
            y0 + LICON_SIZE,
        );
        rects.push(li);
        rows.push(li);
    }

    MosLayout { rects, diff, gates, rows, bar }
}

/// A poly contact in the bar `bar` with its licon bottom at `y`: poly head, licon, npc and li.
/// Returns the shapes and the li pad.
pub fn gate_contact(bar: &Rect, y: i32) -> (Vec<Rect>, Rect) {
    let licon =
        Rect::new(LICON, bar.x0 + POLY_ENCLOSE_LICON, y, bar.x0 + POLY_ENCLOSE_LICON + LICON_SIZE, y + LICON_SIZE);
    let head =
        Rect::new(POLY, bar.x0, y - POLY_ENCLOSE_LICON_ONE_WAY, bar.x1, y + LICON_SIZE + POLY_ENCLOSE_LICON_ONE_WAY);
    let npc = licon.grown(NPC_ENCLOSE_POLY_LICON).on(NPC);
    let li = licon.grown_xy(LI_ENCLOSE_LICON_ONE_WAY, 0).on(LI);
    (vec![head, licon, npc, li], li)
}

/// A MIM capacitor with its lower left corner of capm at (x, y): capm, the met3 bottom plate under it
/// and a via3 array up to a met4 cover. Returns the shapes and the met4 cover.
pub fn mim(size: Mim, x: i32, y: i32) -> (Vec<Rect>, Rect) {
    let capm = Rect::new(CAPM, x, y, x + to_grid(size.w), y + to_grid(size.l));
    let plate = capm.grown(MET3_ENCLOSE_CAPM).on(MET3);
    let inner = capm.grown(-CAPM_ENCLOSE_VIA3);
    let vias = cuts(VIA3, VIA3_SIZE, VIA3_SPACE, inner.x0, inner.y0, inner.x1, inner.y1);
    let first = vias[0];
    let last = vias[vias.len() - 1];
    let cover = Rect::new(MET4, first.x0, first.y0, last.x1, last.y1).grown(MET4_ENCLOSE_VIA3);
    let mut rects = vec![capm, plate, cover];
    rects.extend(vias);
    (rects, cover)
}

/// Tap and device implants of a half row, and the n-well over a p-type half.
pub fn implants(rects: &mut Vec<Rect>, p_type: bool, width: i32, height: i32) {
    let (tap_implant, device_implant) = if p_type { (NSDM, PSDM) } else { (PSDM, NSDM) };
    rects.push(Rect::new(tap_implant, 0, 0, width, TAP_IMPLANT_Y1));
    rects.push(Rect::new(device_implant, 0, TAP_IMPLANT_Y1, width, height));
    if p_type {
        rects.push(Rect::new(NWELL, 0, 0, width, height - 100));
    }
}
