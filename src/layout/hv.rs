use super::devices::{snap_down, square_starts, MosSize};
use super::shapes::{Cell, Rect};
use super::tile::{Pin, Tile, PIN_WIDTH};
use crate::config::{error, Config, Error, Mos};
use crate::pdk::devices::{NFET_HV, PFET_HV};
use crate::pdk::layers::*;
use crate::pdk::rules::*;
use crate::sizing::{self, Kit};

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

// Halo between a group's wells and the tile's sides. A thin neighbour draws its n-well up to the shared
// edge, so a p group keeps its n-well HV_NWELL_SPACE in and an n group its hvi HVI_SPACE in. Both clear
// a neighbour's tap or diffusion 0.14 um from the edge with room to spare (diff/tap.20, 760 nm).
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

/// The three thick-oxide groups of the front end, with the nets of its netlist.
pub fn frontend_groups(config: &Config) -> Result<Vec<Group>, Error> {
    let sizes = sizing::frontend(config, &Kit::default_kit())?;
    let group = |name: &str, polarity, ring: &str, devices| Group { name: name.into(), polarity, ring: ring.into(), devices };
    Ok(vec![
        group(
            "towl_hv_quench",
            Polarity::P,
            "VHV",
            vec![HvDevice::new("MQ", "KQ", "VQ", "VHV", sizes.quench), HvDevice::new("SP", "S", "K", "VHV", sizes.sense_p)],
        ),
        group("towl_hv_shift", Polarity::P, "VDD", vec![HvDevice::new("LP", "SLB", "S", "VDD", sizes.shift_p)]),
        group(
            "towl_hv_n",
            Polarity::N,
            "VSS",
            vec![
                HvDevice::new("MCL", "K", "CL", "VSS", sizes.clamp),
                HvDevice::new("SN", "S", "K", "VSS", sizes.sense_n),
                HvDevice::new("LN", "SLB", "S", "VSS", sizes.shift_n),
            ],
        ),
    ])
}

/// Drawn widths of one device along x, from the left edge of its diffusion.
#[derive(Debug, Clone, Copy)]
struct Columns {
    size: MosSize,
    /// diffusion beyond the gate on each side
    end: i32,
    /// gate contact centre from the gate's left edge
    head: i32,
}

impl Columns {
    fn new(size: MosSize) -> Columns {
        // the contacts keep licon.11 from the gate, and farther on short gates so that the gate pin
        // between the source and drain pins keeps the pin pitch
        let head = snap_down(size.length / 2);
        let to_gate = LICON_TO_GATE.max(super::tile::PIN_PITCH - LICON_SIZE / 2 - head);
        Columns { size, end: DIFF_ENCLOSE_LICON_ONE_WAY + LICON_SIZE + to_gate, head }
    }

    fn width(&self) -> i32 {
        2 * self.end + self.size.length
    }

    fn source_x(&self) -> i32 {
        CONTACT_EDGE
    }

    fn gate_x(&self) -> i32 {
        self.end + self.head
    }

    fn drain_x(&self) -> i32 {
        self.width() - CONTACT_EDGE
    }
}

fn check(group: &Group) -> Result<Vec<MosSize>, Error> {
    if group.devices.is_empty() {
        return error(format!("{}: a guard ring with no device", group.name));
    }
    let mut sizes = Vec::new();
    for device in &group.devices {
        let size = MosSize::from_config(device.mos);
        if size.fingers != 1 {
            return error(format!("{}: {} has nf = {}, and thick-oxide devices are drawn with one finger", group.name, device.name, size.fingers));
        }
        if size.length < HV_GATE_LENGTH || size.finger_width < GATE_WIDTH_MIN.max(HV_DIFF_WIDTH) {
            return error(format!("{}: {} is {} x {} nm, under the thick-oxide minimum", group.name, device.name, size.finger_width, size.length));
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

/// A guard ring of `polarity` around thick-oxide devices of the same polarity, as a tile of the
/// front-end rows. Each device is drawn with a vertical gate, its source contacts on the left and its drain
/// on the right, and its gate contact above the diffusion. Gate and drain leave as pins, and so does the
/// source unless it is on the ring's net, in which case its li runs down into the ring. The ring's net is
/// one more pin, taken from the ring's upper left corner.
pub fn hv_group(group: &Group) -> Result<Tile, Error> {
    let sizes = check(group)?;
    let columns: Vec<Columns> = sizes.iter().map(|&size| Columns::new(size)).collect();
    let (halo, well_enclose, tap_space) = match group.polarity {
        Polarity::N => (HALO_N, HVI_ENCLOSE_DIFF, HV_NDIFF_TO_PTAP),
        Polarity::P => (HALO_P, NWELL_ENCLOSE_HV_NTAP, HV_DIFF_TO_TAP),
    };
    let ring_edge = halo + well_enclose;
    let diff_x0 = ring_edge + RING_WIDTH + tap_space;
    let diff_y0 = diff_x0;

    // devices side by side, bottoms aligned
    let mut lefts = Vec::new();
    let mut x = diff_x0;
    for column in &columns {
        lefts.push(x);
        x += column.width() + HV_DIFF_SPACE;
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

    // implants meet halfway between the ring and the devices; wells and hvi
    let hole = ring.grown(-RING_WIDTH);
    let boundary = hole.grown(-snap_down(tap_space / 2));
    let (ring_implant, device_implant) = match group.polarity {
        Polarity::N => (PSDM, NSDM),
        Polarity::P => (NSDM, PSDM),
    };
    let implant_outer = ring.grown(IMPLANT_ENCLOSE_DIFF).on(ring_implant);
    rects.extend(frame(ring_implant, implant_outer, boundary.x0 - implant_outer.x0));
    rects.push(boundary.on(device_implant));
    let well = ring.grown(well_enclose);
    rects.push(well.on(HVI));
    if group.polarity == Polarity::P {
        rects.push(well.on(NWELL));
    }

    for ((device, column), &left) in group.devices.iter().zip(&columns).zip(&lefts) {
        let size = column.size;
        let top = diff_y0 + size.finger_width;
        rects.push(Rect::new(DIFF, left, diff_y0, left + column.width(), top));

        // gate, its contact above the diffusion
        let gate_left = left + column.end;
        let gate_x = left + column.gate_x();
        let licon = Rect::new(LICON, gate_x - LICON_SIZE / 2, top + HEAD_GAP, gate_x - LICON_SIZE / 2 + LICON_SIZE, top + HEAD_GAP + LICON_SIZE);
        rects.push(Rect::new(POLY, gate_left, diff_y0 - POLY_EXTEND_GATE, gate_left + size.length, licon.y1 + POLY_ENCLOSE_LICON_ONE_WAY));
        rects.push(licon);
        rects.push(licon.grown(NPC_ENCLOSE_POLY_LICON).on(NPC));
        rects.push(licon.grown_xy(0, LI_ENCLOSE_LICON_ONE_WAY).on(LI));
        rects.push(licon.on(MCON));
        tile.pins.push(Pin { net: device.gate.clone(), x: gate_x });
        rects.push(stub(gate_x, licon.y0 - MET1_ENCLOSE_MCON_ONE_WAY, height));

        // source and drain contact columns
        let starts = square_starts(diff_y0 + DIFF_ENCLOSE_LICON, top - DIFF_ENCLOSE_LICON, LICON_SIZE, LICON_SPACE);
        let li_y0 = starts[0] - LI_ENCLOSE_LICON_ONE_WAY;
        let li_y1 = starts[starts.len() - 1] + LICON_SIZE + LI_ENCLOSE_LICON_ONE_WAY;
        for (x, net, to_ring) in [
            (left + column.source_x(), &device.source, device.source == group.ring),
            (left + column.drain_x(), &device.drain, false),
        ] {
            let x0 = x - LICON_SIZE / 2;
            for &y in &starts {
                rects.push(Rect::new(LICON, x0, y, x0 + LICON_SIZE, y + LICON_SIZE));
            }
            if to_ring {
                rects.push(Rect::new(LI, x0, line.y0, x0 + LICON_SIZE, li_y1));
                continue;
            }
            rects.push(Rect::new(LI, x0, li_y0, x0 + LICON_SIZE, li_y1));
            let mcons = square_starts(li_y0, li_y1, MCON_SIZE, MCON_SPACE);
            for &y in &mcons {
                rects.push(Rect::new(MCON, x0, y, x0 + MCON_SIZE, y + MCON_SIZE));
            }
            rects.push(stub(x, mcons[0] - MET1_ENCLOSE_MCON_ONE_WAY, height));
            tile.pins.push(Pin { net: net.clone(), x });
        }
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

fn stub(x: i32, y0: i32, y1: i32) -> Rect {
    Rect::new(MET1, x - PIN_WIDTH / 2, y0, x - PIN_WIDTH / 2 + PIN_WIDTH, y1)
}

// test cells: tiles side by side, top edges aligned, pins of one net joined on met2 above them as the
// channel router would join them
pub const TEST_N: &str = "towl_test_hvn";
pub const TEST_P: &str = "towl_test_hvp";
const TRACK_GAP: i32 = 600;
const TRACK_PITCH: i32 = 400;
const VIA_PAD: i32 = VIA1_SIZE + 2 * MET1_ENCLOSE_VIA1_ONE_WAY;

/// Groups of a test cell, in order from the left.
pub fn test_groups(config: &Config, cell: &str) -> Result<Vec<Group>, Error> {
    let groups = frontend_groups(config)?;
    let pick = |names: &[&str]| groups.iter().filter(|g| names.contains(&g.name.as_str())).cloned().collect();
    match cell {
        TEST_N => Ok(pick(&["towl_hv_n"])),
        TEST_P => Ok(pick(&["towl_hv_quench", "towl_hv_shift"])),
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

pub fn test_tiles(config: &Config, cell: &str) -> Result<Vec<Tile>, Error> {
    test_groups(config, cell)?.iter().map(hv_group).collect()
}

pub fn test_cell(config: &Config, cell: &str) -> Result<Cell, Error> {
    let tiles = test_tiles(config, cell)?;
    let top = tiles.iter().map(|tile| tile.height).max().unwrap_or(0);
    let mut out = Cell::new(cell);
    let mut pins: Vec<(String, i32)> = Vec::new();
    let mut x = 0;
    for tile in &tiles {
        let dy = top - tile.height;
        out.add_all(tile.rects.iter().map(|r| Rect::new(r.layer, r.x0 + x, r.y0 + dy, r.x1 + x, r.y1 + dy)));
        pins.extend(tile.pins.iter().map(|pin| (pin.net.clone(), pin.x + x)));
        x += tile.width;
    }

    let mut track = 0;
    for net in test_ports(&tiles) {
        let xs: Vec<i32> = pins.iter().filter(|(name, _)| *name == net).map(|&(_, x)| x).collect();
        let label = stub(xs[0], top - 300, top);
        if xs.len() > 1 {
            let y = top + TRACK_GAP + track * TRACK_PITCH;
            track += 1;
            for &x in &xs {
                out.add(stub(x, top, y + VIA_PAD / 2));
                out.add(Rect::centred(VIA1, x, y, VIA1_SIZE, VIA1_SIZE));
            }
            let reach = VIA1_SIZE / 2 + MET2_ENCLOSE_VIA1_ONE_WAY;
            out.rect(MET2, xs[0] - reach, y - VIA1_SIZE / 2 - MET2_ENCLOSE_VIA1, xs[xs.len() - 1] + reach, y + VIA1_SIZE / 2 + MET2_ENCLOSE_VIA1);
        }
        out.port(&net, label);
    }
    Ok(out)
}

/// Gate area of every device drawn in `rects`, poly over diffusion under hvi, in nm2.
pub fn gate_areas(rects: &[Rect]) -> Vec<i64> {
    let hvi: Vec<&Rect> = rects.iter().filter(|r| r.layer == HVI).collect();
    let diffs: Vec<&Rect> = rects.iter().filter(|r| r.layer == DIFF).collect();
    let mut areas = Vec::new();
    for poly in rects.iter().filter(|r| r.layer == POLY) {
        for diff in &diffs {
            if let Some(gate) = poly.intersection(diff) {
                if hvi.iter().any(|h| h.intersection(&gate).map(|part| part == gate.on(HVI)).unwrap_or(false)) {
                    areas.push(gate.area());
                }
            }
        }
    }
    areas
}
