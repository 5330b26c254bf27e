use super::devices::{snap_down, square_starts, MosSize};
use super::route::{routed_row, Slot};
use super::shapes::{Cell, Rect};
use super::tile::{Pin, Tile, PIN_PITCH, PIN_WIDTH};
use crate::config::{error, Config, Error, Mos};
use crate::pdk::devices::{NFET_HV, PFET_HV};
use crate::pdk::layers::*;
use crate::pdk::rules::*;

// thick-oxide (g5v0d10v5) rules, as sky130A.tech names them
pub const HV_DIFF_WIDTH: i32 = 290; // diff/tap.14
pub const HV_DIFF_SPACE: i32 = 300; // diff/tap.15a
pub const HV_GATE_LENGTH: i32 = 500; // poly.13
pub const HV_NDIFF_TO_PTAP: i32 = 370; // diff/tap.15b
pub const HV_DIFF_TO_TAP: i32 = 270; // diff/tap.3
pub const NWELL_ENCLOSE_HV_PDIFF: i32 = 330; // diff/tap.17
pub const NWELL_ENCLOSE_HV_NTAP: i32 = 330; // diff/tap.19
pub const HV_NWELL_SPACE: i32 = 2000; // nwell.8, to any n-well on another net
pub const HVI_ENCLOSE_DIFF: i32 = 180; // diff/tap.22
pub const HVI_WIDTH: i32 = 600; // hvi.1
pub const HVI_SPACE: i32 = 700; // hvi.2a, and hvi to a thin n-well in sky130A.tech
pub const HV_DIFF_TO_NWELL: i32 = 825; // hvi.5 + nsd/psd.5, MV diffusion to a thin n-well in sky130A.tech

// Halo between a group's wells and the tile's sides, the same on all four. A thin neighbour draws its
// n-well up to the shared edge, so a p group keeps its n-well HV_NWELL_SPACE in and an n group its hvi
// HVI_SPACE in, which puts the n group's ring 880 nm in against the 825 nm of HV_DIFF_TO_NWELL. Both
// rings clear a neighbour's tap or diffusion 0.14 um from the edge (diff/tap.20, 760 nm, and diff/tap.3).
pub const HALO_P: i32 = HV_NWELL_SPACE;
pub const HALO_N: i32 = HVI_SPACE;

// guard ring: tap wide enough for licon.7 across it too, so a cut in a corner keeps its enclosure,
// and li wide enough for li.5 both ways for the same reason
pub const RING_WIDTH: i32 = LICON_SIZE + 2 * TAP_ENCLOSE_LICON_ONE_WAY;
pub const RING_LI_WIDTH: i32 = LICON_SIZE + 2 * LI_ENCLOSE_LICON_ONE_WAY;
// ring cuts at most this far apart, centre to centre; the guard-ring check allows 340 nm edge to edge
pub const RING_CUT_PITCH: i32 = 500;

// gate contact above the diffusion: licon.9 + psd.5a from the diffusion and from the ring tap
const HEAD_GAP: i32 = POLY_LICON_TO_PDIFF;
const CONTACT_EDGE: i32 = DIFF_ENCLOSE_LICON_ONE_WAY + LICON_SIZE / 2;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

impl Polarity {
    pub fn model(self) -> &'static str {
        match self {
            Polarity::N => NFET_HV,
            Polarity::P => PFET_HV,
        }
    }
}

/// One thick-oxide device of a group, with its netlist size and nets.
#[derive(Debug, Clone, PartialEq)]
pub struct HvDevice {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub mos: Mos,
}

impl HvDevice {
    pub fn new(name: &str, drain: &str, gate: &str, source: &str, mos: Mos) -> HvDevice {
        HvDevice { name: name.into(), drain: drain.into(), gate: gate.into(), source: source.into(), mos }
    }
}

/// Devices of one polarity in one guard ring, the ring (and for p devices the n-well) on `ring`.
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub name: String,
    pub polarity: Polarity,
    pub ring: String,
    pub devices: Vec<HvDevice>,
}

/// Places along x in one device, from the left edge of its diffusion. Contact columns alternate with
/// gates, source first: even columns are the source, odd ones the drain.
#[derive(Debug, Clone, Copy)]
struct Columns {
    size: MosSize,
    to_gate: i32,
    /// gate contact centre from the gate's left edge
    head: i32,
}

impl Columns {
    fn new(size: MosSize) -> Columns {
        // the contacts keep licon.11 from the gate, and farther on short gates so that the gate pin
        // between the source and drain pins keeps the pin pitch
        let head = snap_down(size.length / 2);
        let to_gate = LICON_TO_GATE.max(PIN_PITCH - LICON_SIZE / 2 - head);
        Columns { size, to_gate, head }
    }

    fn pitch(&self) -> i32 {
        self.size.length + 2 * self.to_gate + LICON_SIZE
    }

    fn width(&self) -> i32 {
        2 * CONTACT_EDGE + self.size.fingers as i32 * self.pitch()
    }

    fn column_x(&self, column: i32) -> i32 {
        CONTACT_EDGE + column * self.pitch()
    }

    fn gate_left(&self, finger: i32) -> i32 {
        CONTACT_EDGE + LICON_SIZE / 2 + self.to_gate + finger * self.pitch()
    }
}

fn check(group: &Group) -> Result<Vec<MosSize>, Error> {
    if group.devices.is_empty() {
        return error(format!("{}: a guard ring with no device", group.name));
    }
    let mut sizes = Vec::new();
    for device in &group.devices {
        let size = MosSize::from_config(device.mos);
        if size.fingers > 1 && device.source != group.ring {
            return error(format!(
                "{}: {} has {} fingers and its source off the ring's net",
                group.name, device.name, size.fingers
            ));
        }
        if size.length < HV_GATE_LENGTH || size.finger_width < GATE_WIDTH_MIN.max(HV_DIFF_WIDTH) {
            return error(format!(
                "{}: {} is {} x {} nm, under the thick-oxide minimum",
                group.name, device.name, size.finger_width, size.length
            ));
        }
        sizes.push(size);
    }
    Ok(sizes)
}

/// Four rectangles of `width` on `layer` along the inside of `outer`.
fn frame(layer: Layer, outer: Rect, width: i32) -> Vec<Rect> {
    vec![
        Rect::new(layer, outer.x0, outer.y0, outer.x1, outer.y0 + width),
        Rect::new(layer, outer.x0, outer.y1 - width, outer.x1, outer.y1),
        Rect::new(layer, outer.x0, outer.y0, outer.x0 + width, outer.y1),
        Rect::new(layer, outer.x1 - width, outer.y0, outer.x1, outer.y1),
    ]
}

/// Centres of cuts from `a` to `b` inclusive, evenly spread at most RING_CUT_PITCH apart.
fn spread(a: i32, b: i32) -> Vec<i32> {
    let steps = ((b - a + RING_CUT_PITCH - 1) / RING_CUT_PITCH).max(1);
    (0..=steps).map(|step| a + snap_down(((b - a) as i64 * step as i64 / steps as i64) as i32)).collect()
}

/// Licons along the centre line `line` of a ring, one on each corner.
fn ring_cuts(line: Rect) -> Vec<Rect> {
    let mut centres = Vec::new();
    for x in spread(line.x0, line.x1) {
        centres.push((x, line.y0));
        centres.push((x, line.y1));
    }
    for y in spread(line.y0, line.y1) {
        centres.push((line.x0, y));
        centres.push((line.x1, y));
    }
    centres.sort();
    centres.dedup();
    centres.into_iter().map(|(x, y)| Rect::centred(LICON, x, y, LICON_SIZE, LICON_SIZE)).collect()
}

/// One guard ring around thick-oxide devices of one polarity, as a tile of the front-end rows. The devices
/// stand side by side with vertical gates, contact columns between them from the source on the left, and
/// the gate contact above the diffusion. Gate and drain leave as pins, and so does the source unless it is
/// on the ring's net, in which case its li runs down into the ring. The ring's net is one more pin, taken
/// from the ring's upper left corner.
pub fn hv_group(group: &Group) -> Result<Tile, Error> {
    let sizes = check(group)?;
    let plans: Vec<Columns> = sizes.iter().map(|&size| Columns::new(size)).collect();
    let (halo, well_enclose, tap_space) = match group.polarity {
        Polarity::N => (HALO_N, HVI_ENCLOSE_DIFF, HV_NDIFF_TO_PTAP),
        Polarity::P => (HALO_P, NWELL_ENCLOSE_HV_NTAP, HV_DIFF_TO_TAP),
    };
    let ring_edge = (halo + well_enclose).max(HV_DIFF_TO_NWELL);
    let diff_x0 = ring_edge + RING_WIDTH + tap_space;
    let diff_y0 = diff_x0;

    // devices side by side, bottoms aligned
    let mut lefts = Vec::new();
    let mut x = diff_x0;
    for plan in &plans {
        lefts.push(x);
        x += plan.width() + HV_DIFF_SPACE;
    }
    let diff_x1 = x - HV_DIFF_SPACE;
    let tallest = sizes.iter().map(|size| size.finger_width).max().unwrap();
    let head_top = diff_y0 + tallest + HEAD_GAP + LICON_SIZE;
    let hole_x1 = diff_x1 + tap_space;
    let hole_y1 = head_top + HEAD_GAP;
    let width = hole_x1 + RING_WIDTH + ring_edge;
    let height = hole_y1 + RING_WIDTH + ring_edge;
    let mut tile = Tile::new(&group.name, width, height);
    let rects = &mut tile.rects;

    // ring: tap, cuts and li
    let ring = Rect::new(TAP, ring_edge, ring_edge, width - ring_edge, height - ring_edge);
    rects.extend(frame(TAP, ring, RING_WIDTH));
    let line = ring.grown(-RING_WIDTH / 2);
    rects.extend(ring_cuts(line));
    let li_outer = line.grown(RING_LI_WIDTH / 2).on(LI);
    rects.extend(frame(LI, li_outer, RING_LI_WIDTH));

    // implants meet halfway between the ring and the devices
    let hole = ring.grown(-RING_WIDTH);
    let boundary = hole.grown(-snap_down(tap_space / 2));
    let (ring_implant, device_implant) = match group.polarity {
        Polarity::N => (PSDM, NSDM),
        Polarity::P => (NSDM, PSDM),
    };
    let implant_outer = ring.grown(IMPLANT_ENCLOSE_DIFF).on(ring_implant);
    rects.extend(frame(ring_implant, implant_outer, boundary.x0 - implant_outer.x0));
    rects.push(boundary.on(device_implant));

    // wells and hvi
    let well = ring.grown(well_enclose);
    rects.push(well.on(HVI));
    if group.polarity == Polarity::P {
        rects.push(well.on(NWELL));
    }

    for ((device, plan), &left) in group.devices.iter().zip(&plans).zip(&lefts) {
        device_rects(&mut tile, device, plan, left, diff_y0, group.ring == device.source, line.y0);
    }

    // ring pin from its upper left corner
    let corner = Rect::centred(MCON, line.x0, line.y1, MCON_SIZE, MCON_SIZE);
    tile.rects.push(corner);
    tile.rects.push(stub(line.x0, corner.y0 - MET1_ENCLOSE_MCON_ONE_WAY, height));
    tile.pins.push(Pin { net: group.ring.clone(), x: line.x0 });
    tile.pins.sort_by_key(|pin| pin.x);
    tile.check_pins().map_err(Error)?;
    Ok(tile)
}

/// One device with its diffusion's lower left corner at (left, bottom). A source on the ring's net runs
/// down on li to the ring's centre line at `ring_y`; several drain columns are joined on met1 below the
/// diffusion, and several gates by a poly bar above it.
fn device_rects(
    tile: &mut Tile,
    device: &HvDevice,
    columns: &Columns,
    left: i32,
    bottom: i32,
    source_to_ring: bool,
    ring_y: i32,
) {
    let size = columns.size;
    let fingers = size.fingers as i32;
    let top = bottom + size.finger_width;
    let height = tile.height;
    let rects = &mut tile.rects;
    rects.push(Rect::new(DIFF, left, bottom, left + columns.width(), top));

    // gates, the contact on the first above the diffusion
    let gate_x = left + columns.gate_left(0) + columns.head;
    let licon = Rect::centred(LICON, gate_x, top + HEAD_GAP + LICON_SIZE / 2, LICON_SIZE, LICON_SIZE);
    let poly_top = licon.y1 + POLY_ENCLOSE_LICON_ONE_WAY;
    for finger in 0..fingers {
        let x0 = left + columns.gate_left(finger);
        rects.push(Rect::new(POLY, x0, bottom - POLY_EXTEND_GATE, x0 + size.length, poly_top));
    }
    if fingers > 1 {
        let x1 = left + columns.gate_left(fingers - 1) + size.length;
        rects.push(Rect::new(POLY, left + columns.gate_left(0), licon.y0 - POLY_ENCLOSE_LICON_ONE_WAY, x1, poly_top));
    }
    rects.push(licon);
    rects.push(licon.grown(NPC_ENCLOSE_POLY_LICON).on(NPC));
    rects.push(licon.grown_xy(0, LI_ENCLOSE_LICON_ONE_WAY).on(LI));
    rects.push(licon.on(MCON));
    rects.push(stub(gate_x, licon.y0 - MET1_ENCLOSE_MCON_ONE_WAY, height));
    tile.pins.push(Pin { net: device.gate.clone(), x: gate_x });

    // contact columns
    let starts = square_starts(bottom + DIFF_ENCLOSE_LICON, top - DIFF_ENCLOSE_LICON, LICON_SIZE, LICON_SPACE);
    let li_y0 = starts[0] - LI_ENCLOSE_LICON_ONE_WAY;
    let li_y1 = starts[starts.len() - 1] + LICON_SIZE + LI_ENCLOSE_LICON_ONE_WAY;
    let mcons = square_starts(li_y0, li_y1, MCON_SIZE, MCON_SPACE);
    let spine_y0 = mcons[0] - MET1_ENCLOSE_MCON_ONE_WAY;
    let strap_y0 = if fingers > 1 { spine_y0 - PIN_WIDTH } else { spine_y0 };
    for column in 0..=fingers {
        let x = left + columns.column_x(column);
        let x0 = x - LICON_SIZE / 2;
        for &y in &starts {
            tile.rects.push(Rect::new(LICON, x0, y, x0 + LICON_SIZE, y + LICON_SIZE));
        }
        let drain = column % 2 == 1;
        if !drain && source_to_ring {
            tile.rects.push(Rect::new(LI, x0, ring_y, x0 + LICON_SIZE, li_y1));
            continue;
        }
        tile.rects.push(Rect::new(LI, x0, li_y0, x0 + LICON_SIZE, li_y1));
        for &y in &mcons {
            tile.rects.push(Rect::new(MCON, x0, y, x0 + MCON_SIZE, y + MCON_SIZE));
        }
        if column <= 1 {
            let net = if drain { &device.drain } else { &device.source };
            tile.rects.push(stub(x, strap_y0, height));
            tile.pins.push(Pin { net: net.clone(), x });
        } else {
            tile.rects.push(stub(x, strap_y0, mcons[mcons.len() - 1] + MCON_SIZE + MET1_ENCLOSE_MCON_ONE_WAY));
        }
    }

    // drain strap
    if fingers > 1 {
        let last = if fingers % 2 == 1 { fingers } else { fingers - 1 };
        let x0 = left + columns.column_x(1) - PIN_WIDTH / 2;
        let x1 = left + columns.column_x(last) + PIN_WIDTH / 2;
        tile.rects.push(Rect::new(MET1, x0, strap_y0, x1, spine_y0));
    }
}

fn stub(x: i32, y0: i32, y1: i32) -> Rect {
    Rect::new(MET1, x - PIN_WIDTH / 2, y0, x - PIN_WIDTH / 2 + PIN_WIDTH, y1)
}

// test cells: the front end's own groups, joined by the row router
pub const TEST_N: &str = "towl_test_hvn";
pub const TEST_P: &str = "towl_test_hvp";

/// Groups of a test cell, in order from the left.
pub fn test_groups(config: &Config, cell: &str) -> Result<Vec<Group>, Error> {
    let groups = super::frontend::hv_groups(config)?;
    let pick = |names: &[&str]| groups.iter().filter(|g| names.contains(&g.name.as_str())).cloned().collect();
    match cell {
        TEST_N => Ok(pick(&["HVN"])),
        TEST_P => Ok(pick(&["HVQ", "HVL"])),
        _ => error(format!("{} is no thick-oxide test cell", cell)),
    }
}

/// Port nets of a test cell, in the order of their first pin from the left.
pub fn test_ports(tiles: &[Tile]) -> Vec<String> {
    let mut ports: Vec<String> = Vec::new();
    for pin in tiles.iter().flat_map(|tile| tile.pins.iter()) {
        if !ports.contains(&pin.net) {
            ports.push(pin.net.clone());
        }
    }
    ports
}

pub fn test_cell(config: &Config, cell: &str) -> Result<Cell, Error> {
    let tiles = test_groups(config, cell)?.iter().map(hv_group).collect::<Result<Vec<_>, _>>()?;
    let ports = test_ports(&tiles);
    let ports: Vec<&str> = ports.iter().map(String::as_str).collect();
    let slots = tiles.into_iter().map(|tile| Slot { tile, gap: 0 }).collect();
    Ok(routed_row(cell, slots, &ports, &[])?.0)
}
