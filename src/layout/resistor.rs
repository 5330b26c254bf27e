use super::devices::{snap_down, square_starts, to_grid};
use super::shapes::Rect;
use super::tile::{Tile, PIN_WIDTH, TOP_CLEAR};
use crate::config::{error, Config, Error};
use crate::pdk::devices;
use crate::pdk::layers::{Layer, LI, LICON, MCON, MET1, NPC, POLY, POLY_RES, PSDM, RPM, URPM};
use crate::pdk::rules::*;
use crate::sizing::{self, Kit};

// precision resistor heads and markers, from sky130A.tech (cifoutput, cifinput and drc) and sky130A_mr.drc
pub const SLOT_WIDTH: i32 = 190; // licon.1b
pub const SLOT_LENGTH: i32 = 2000; // licon.1c
pub const POLY_ENCLOSE_SLOT: i32 = 80; // slots 80 190 520 in the CONT rule for xpc
pub const HEAD_CONTACT: i32 = 2160; // licon.1c + li.5, the extend rule of xpc past the body
pub const LI_ENCLOSE_SLOT: i32 = 80; // li.5
pub const MARKER_ENCLOSE_POLY: i32 = 200; // rpm.3, grow 200 in the RPM and URPM rules
pub const MARKER_WIDTH: i32 = 1270; // rpm.1a, urpm.1a
pub const MARKER_SPACE: i32 = 840; // rpm.2, urpm.2
pub const PSDM_ENCLOSE_POLY: i32 = 110; // grow 110 in the basePSDM rule
pub const NPC_ENCLOSE_POLY: i32 = 95; // grow 95 in the NPC rule for xhrpoly and uhrpoly
pub const PRES_SPACE: i32 = 210; // poly.2 between precision resistors
pub const PRES_TO_DIFF: i32 = 480; // poly.9
pub const PRES_TO_MV_NDIFF: i32 = 585; // rpm.3 + rpm.9 + hvntm.3
// Magic reads the poly under POLYRES as body less this much at each end and adds it back with l=l+0.16
pub const TERM_OVERLAP: i32 = 80;

// poly beyond the body at each end
pub const HEAD: i32 = SLOT_LENGTH + POLY_ENCLOSE_SLOT;
const _: () = assert!(HEAD + TERM_OVERLAP >= HEAD_CONTACT);

// Halo: the RPM or URPM marker stays HALO (half of rpm.2 and urpm.2, 420 nm) inside the tile's sides, so two
// resistor tiles may abut. The poly then lies at least 620 nm in, clear of the 585 nm (rpm.3 + rpm.9 + hvntm.3)
// that an MV n+ device needs, less the 140 nm at which a neighbour's diffusion may sit. The psdm lies 510 nm in,
// more than psd.2 from a neighbour's psdm at the side; nwell, nsdm and met1 rails there need no space to it.
pub const HALO: i32 = MARKER_SPACE / 2;
pub const NEIGHBOUR_DIFF: i32 = 140;
const _: () = assert!(HALO + MARKER_ENCLOSE_POLY + NEIGHBOUR_DIFF >= PRES_TO_MV_NDIFF && PRES_TO_MV_NDIFF >= PRES_TO_DIFF);
const _: () = assert!(HALO + MARKER_ENCLOSE_POLY - PSDM_ENCLOSE_POLY >= IMPLANT_SPACE);

// the gap between the arms of a U, which also keeps the two heads' li apart
pub const ARM_GAP: i32 = 500;
const _: () = assert!(ARM_GAP >= PRES_SPACE);
// met1 space where a U's lower pin crosses the upper head
const CROSSING_GAP: i32 = MET1_SPACE;

/// Magic's extracted length of a bent body is the sum of its arms, each measured along the centre line into
/// the corner square, plus this many widths for each corner: Magic counts a corner square as half a square.
pub const CORNER_SQUARES: f64 = -0.5;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Family {
    /// res_high_po, marked by RPM
    High,
    /// res_xhigh_po, marked by URPM
    ExtraHigh,
}

/// A kit poly resistor read from its fixed-width model name, e.g. sky130_fd_pr__res_xhigh_po_0p69.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct PolyModel {
    pub family: Family,
    pub width: i32,
}

impl PolyModel {
    pub fn parse(model: &str) -> Result<PolyModel, Error> {
        let (family, size) = if let Some(size) = model.strip_prefix("sky130_fd_pr__res_high_po_") {
            (Family::High, size)
        } else if let Some(size) = model.strip_prefix("sky130_fd_pr__res_xhigh_po_") {
            (Family::ExtraHigh, size)
        } else {
            return error(format!("{}: not a p+ poly resistor of the kit", model));
        };
        let width = match size {
            "0p35" => 350,
            "0p69" => 690,
            _ => return error(format!("{}: only the 0.35 and 0.69 um widths take a single contact slot", model)),
        };
        Ok(PolyModel { family, width })
    }

    pub fn marker(&self) -> Layer {
        match self.family {
            Family::High => RPM,
            Family::ExtraHigh => URPM,
        }
    }
}

/// Direction in which a head leaves the body.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Out {
    Left,
    Right,
    Up,
}

/// The resistor before it is placed in its tile: poly, body, heads and the rectangles that its implant and
/// marker cover, in a frame where the body starts at x = 0.
struct Body {
    poly: Vec<Rect>,
    bodies: Vec<Rect>,
    covers: Vec<Rect>,
    /// each head's contact region (the slot grown by the li enclosure) and the way it points
    heads: [(Rect, Out); 2],
}

fn horizontal_head(x_end: i32, y0: i32, width: i32, out: Out) -> (Rect, Rect) {
    let (x0, x1, slot_x0, slot_x1) = match out {
        Out::Left => (x_end - HEAD, x_end, x_end - SLOT_LENGTH, x_end),
        _ => (x_end, x_end + HEAD, x_end, x_end + SLOT_LENGTH),
    };
    let poly = Rect::new(POLY, x0, y0, x1, y0 + width);
    let slot_y = y0 + (width - SLOT_WIDTH) / 2;
    let slot = Rect::new(LICON, slot_x0, slot_y, slot_x1, slot_y + SLOT_WIDTH);
    (poly, slot)
}

fn vertical_head(x0: i32, y_end: i32, width: i32) -> (Rect, Rect) {
    let poly = Rect::new(POLY, x0, y_end, x0 + width, y_end + HEAD);
    let slot_x = x0 + (width - SLOT_WIDTH) / 2;
    let slot = Rect::new(LICON, slot_x, y_end, slot_x + SLOT_WIDTH, y_end + SLOT_LENGTH);
    (poly, slot)
}

/// Arm lengths for a body of `length` with `bends` corners, so that Magic extracts `length`.
fn arms(length: i32, width: i32, bends: u32) -> Vec<i32> {
    let credit = (CORNER_SQUARES * f64::from(width)).round() as i32;
    match bends {
        0 => vec![length],
        1 => {
            let first = snap_down((length - credit) / 2);
            vec![first, length - credit - first]
        }
        _ => {
            // the U's connecting arm is the gap between its outer arms, measured from corner centre to corner centre
            let outer = length - 2 * credit - (ARM_GAP + width);
            let first = snap_down(outer / 2);
            vec![first, ARM_GAP + width, outer - first]
        }
    }
}

fn body(model: PolyModel, length: i32, bends: u32) -> Body {
    let w = model.width;
    let arms = arms(length, w, bends);
    let mut poly = Vec::new();
    let mut bodies = Vec::new();
    let mut slots = Vec::new();
    let covers;
    let heads;

    match bends {
        0 => {
            let body = Rect::new(POLY_RES, 0, 0, arms[0], w);
            let (left, left_slot) = horizontal_head(0, 0, w, Out::Left);
            let (right, right_slot) = horizontal_head(arms[0], 0, w, Out::Right);
            poly.extend([left, body.on(POLY), right]);
            bodies.push(body);
            slots.extend([left_slot, right_slot]);
            covers = vec![Rect::new(POLY, left.x0, 0, right.x1, w)];
            heads = [(left_slot, Out::Left), (right_slot, Out::Right)];
        }
        1 => {
            // along x to the corner, then up; the arms run to the corner square's centre
            let corner_x = arms[0] - w / 2;
            let lower = Rect::new(POLY_RES, 0, 0, corner_x + w, w);
            let upper = Rect::new(POLY_RES, corner_x, w, corner_x + w, w / 2 + arms[1]);
            let (left, left_slot) = horizontal_head(0, 0, w, Out::Left);
            let (top, top_slot) = vertical_head(corner_x, upper.y1, w);
            poly.extend([left, lower.on(POLY), upper.on(POLY), top]);
            bodies.extend([lower, upper]);
            slots.extend([left_slot, top_slot]);
            covers = vec![Rect::new(POLY, left.x0, 0, lower.x1, w), Rect::new(POLY, corner_x, 0, corner_x + w, top.y1)];
            heads = [(left_slot, Out::Left), (top_slot, Out::Up)];
        }
        _ => {
            // along x, up through the connecting arm, back along x; both heads point left
            let corner_x = arms[0] - w / 2;
            let upper_y = w + ARM_GAP;
            let top_start = corner_x + w / 2 - arms[2];
            let lower = Rect::new(POLY_RES, 0, 0, corner_x + w, w);
            let middle = Rect::new(POLY_RES, corner_x, w, corner_x + w, upper_y);
            let upper = Rect::new(POLY_RES, top_start, upper_y, corner_x + w, upper_y + w);
            let (low_head, low_slot) = horizontal_head(0, 0, w, Out::Left);
            let (high_head, high_slot) = horizontal_head(top_start, upper_y, w, Out::Left);
            poly.extend([low_head, high_head, lower.on(POLY), middle.on(POLY), upper.on(POLY)]);
            bodies.extend([lower, middle, upper]);
            slots.extend([low_slot, high_slot]);
            covers = vec![Rect::new(POLY, low_head.x0.min(high_head.x0), 0, lower.x1, upper.y1)];
            heads = [(low_slot, Out::Left), (high_slot, Out::Left)];
        }
    }
    let heads = heads.map(|(slot, out)| (slot.grown(LI_ENCLOSE_SLOT).on(LI), out));
    let mut all = poly;
    all.extend(slots);
    Body { poly: all, bodies, covers, heads }
}

/// Marker rectangle over `cover`: grown by its enclosure and widened about its centre to the least width.
fn marker(cover: &Rect, layer: Layer) -> Rect {
    let grown = cover.grown(MARKER_ENCLOSE_POLY);
    let widen = |a: i32, b: i32| {
        let short = (MARKER_WIDTH - (b - a)).max(0);
        let half = (short / 2 + GRID - 1) / GRID * GRID;
        (a - half, b + half)
    };
    let (x0, x1) = widen(grown.x0, grown.x1);
    let (y0, y1) = widen(grown.y0, grown.y1);
    Rect::new(layer, x0, y0, x1, y1)
}

/// A p+ poly resistor of the kit's `model` with a body of `length_um` bent `bends` times (0 straight along x,
/// 1 an L turning up, 2 a U lying on its side with both heads on the left), its ends on pins `ends[0]`
/// (the head at the start of the body, on the left) and `ends[1]`.
pub fn poly_resistor(name: &str, model: &str, length_um: f64, bends: u32, ends: [&str; 2]) -> Result<Tile, Error> {
    let model = PolyModel::parse(model)?;
    if bends > 2 {
        return error(format!("{}: a resistor bends at most twice, not {} times", name, bends));
    }
    let length = to_grid(length_um);
    let w = model.width;
    // the outer arms keep at least a square of straight body between a head and a corner
    let outer = arms(length, w, bends);
    if outer.first().unwrap() < &w || outer.last().unwrap() < &w {
        return error(format!("{}: a body of {} um is too short for {} bends at W = {} um", name, length_um, bends, f64::from(w) / 1000.0));
    }
    let body = body(model, length, bends);

    let mut rects: Vec<Rect> = Vec::new();
    rects.extend(body.poly.iter().copied());
    rects.extend(body.bodies.iter().copied());
    for cover in &body.covers {
        rects.push(marker(cover, model.marker()));
        rects.push(cover.grown(PSDM_ENCLOSE_POLY).on(PSDM));
        rects.push(cover.grown(NPC_ENCLOSE_POLY).on(NPC));
    }
    for (li, _) in &body.heads {
        rects.push(*li);
    }

    // shift so that the markers keep the halo from the tile's left and bottom sides
    let markers: Vec<Rect> = rects.iter().filter(|r| r.layer == model.marker()).copied().collect();
    let x0 = markers.iter().map(|r| r.x0).min().unwrap();
    let y0 = markers.iter().map(|r| r.y0).min().unwrap();
    let x1 = markers.iter().map(|r| r.x1).max().unwrap();
    let y1 = markers.iter().map(|r| r.y1).max().unwrap();
    let (dx, dy) = (HALO - x0, HALO - y0);
    let moved = |r: &Rect| Rect::new(r.layer, r.x0 + dx, r.y0 + dy, r.x1 + dx, r.y1 + dy);
    let rects: Vec<Rect> = rects.iter().map(moved).collect();
    let heads: Vec<(Rect, Out)> = body.heads.iter().map(|(li, out)| (moved(li), *out)).collect();

    let width = x1 - x0 + 2 * HALO;
    let mut height = y1 - y0 + 2 * HALO;
    let pads_top = heads.iter().filter(|(_, out)| *out != Out::Up).map(|(li, _)| li.y1).max().unwrap_or(0);
    height = height.max(pads_top + TOP_CLEAR);

    let mut tile = Tile::new(name, width, height);
    tile.rects = rects;
    for (index, (li, out)) in heads.iter().enumerate() {
        let net = ends[index];
        match out {
            Out::Up => {
                // the stub itself covers the mcons along the upward head
                let x = (li.x0 + li.x1) / 2;
                let mcons = mcon_column(li, x);
                let stub_y0 = mcons[0].y0 - MET1_ENCLOSE_MCON_ONE_WAY;
                tile.rects.extend(mcons);
                tile.stub(net, x, stub_y0);
            }
            Out::Left | Out::Right => {
                // a U's upper head keeps its left end clear for the lower pin, which crosses it
                let crossed = bends == 2 && index == 1;
                let lower_pin = li.x0 + LI_ENCLOSE_SLOT + PIN_WIDTH / 2;
                let start = if crossed { lower_pin + PIN_WIDTH / 2 + CROSSING_GAP + MET1_ENCLOSE_MCON_ONE_WAY } else { li.x0 };
                let (mcons, pad) = mcon_row(li, start);
                let x = if bends == 2 && index == 0 {
                    lower_pin
                } else if crossed {
                    snap_down((pad.x0 + pad.x1) / 2)
                } else {
                    (li.x0 + li.x1) / 2
                };
                tile.rects.extend(mcons);
                tile.rects.push(pad);
                tile.stub(net, x, pad.y0);
            }
        }
    }
    Ok(tile)
}

/// Mcons along the middle of an upward head's li, inside the slot's length.
fn mcon_column(li: &Rect, x: i32) -> Vec<Rect> {
    square_starts(li.y0 + LI_ENCLOSE_SLOT, li.y1 - LI_ENCLOSE_SLOT, MCON_SIZE, MCON_SPACE)
        .into_iter()
        .map(|y| Rect::new(MCON, x - MCON_SIZE / 2, y, x - MCON_SIZE / 2 + MCON_SIZE, y + MCON_SIZE))
        .collect()
}

/// Mcons along a sideways head's li from `start`, inside the slot's length, and their met1 pad.
fn mcon_row(li: &Rect, start: i32) -> (Vec<Rect>, Rect) {
    let y = (li.y0 + li.y1) / 2 - MCON_SIZE / 2;
    let a = start.max(li.x0 + LI_ENCLOSE_SLOT);
    let mcons: Vec<Rect> = square_starts(a, li.x1 - LI_ENCLOSE_SLOT, MCON_SIZE, MCON_SPACE)
        .into_iter()
        .map(|x| Rect::new(MCON, x, y, x + MCON_SIZE, y + MCON_SIZE))
        .collect();
    let first = mcons[0];
    let last = mcons[mcons.len() - 1];
    let pad = Rect::new(MET1, first.x0, first.y0, last.x1, last.y1).grown_xy(MET1_ENCLOSE_MCON_ONE_WAY, MET1_ENCLOSE_MCON);
    (mcons, pad)
}

pub const TEST_RPD: &str = "towl_test_rpd";
pub const TEST_RQ: &str = "towl_test_rq";

/// RPD straight, as the front end draws it.
pub fn test_rpd(config: &Config) -> Result<Tile, Error> {
    let size = config.stage.pulldown_resistor;
    let tile = poly_resistor(TEST_RPD, &devices::res_high_po(size.w), size.l, 0, ["X", "XD"])?;
    tile.check_pins().map_err(Error)?;
    Ok(tile)
}

/// RQ bent once, at the length that the sizing engine gives it.
pub fn test_rq(config: &Config) -> Result<Tile, Error> {
    let size = sizing::frontend(config, &Kit::default_kit())?.quench_resistor;
    let tile = poly_resistor(TEST_RQ, size.model, size.l, 1, ["KQ", "K"])?;
    tile.check_pins().map_err(Error)?;
    Ok(tile)
}
