use super::shapes::{Cell, Rect};
use super::tile::{Tile, PIN_PITCH, PIN_WIDTH};
use crate::config::{error, Error};
use crate::pdk::layers::{MET1, MET2, MET3, MET4, VIA1, VIA2, VIA3};
use crate::pdk::rules::*;
use std::collections::BTreeMap;

// met2 tracks: wide enough to enclose a via1 on both sides, one pitch apart
pub const TRACK_WIDTH: i32 = VIA1_SIZE + 2 * MET2_ENCLOSE_VIA1;
pub const TRACK_PITCH: i32 = TRACK_WIDTH + MET2_SPACE;
const TRACK_END: i32 = VIA1_SIZE / 2 + MET2_ENCLOSE_VIA1_ONE_WAY;
// first track centre above the row's top line, and the least gap between two nets sharing a track
const CHANNEL_START: i32 = 400;
const SHARE_GAP: i32 = 2 * TRACK_END + MET2_SPACE + 200;
const CHANNEL_TOP: i32 = 400;
const PORT_LENGTH: i32 = 600;
// met2 to met4 stack for a port that leaves on met4
const STACK_MET2: i32 = VIA2_SIZE + 2 * MET2_ENCLOSE_VIA2_ONE_WAY;
const STACK_PAD: i32 = 500;
// a met4 port's stack sits this far left of its first pin
const STACK_OFFSET: i32 = 600;

/// A tile in the row and the gap left before it.
pub struct Slot {
    pub tile: Tile,
    pub gap: i32,
}

/// Where the router put things, for tests and for the cell above.
#[derive(Debug, Clone, Default)]
pub struct RowPlan {
    pub width: i32,
    pub height: i32,
    /// the row's top line, where the channel starts
    pub top_line: i32,
    /// left edge of each tile, by tile name
    pub tiles: BTreeMap<String, (i32, i32)>,
    /// track centre of each net
    pub tracks: BTreeMap<String, i32>,
    /// via1 positions of each net
    pub vias: BTreeMap<String, Vec<(i32, i32)>>,
}

struct Span {
    net: String,
    left: i32,
    right: i32,
}

/// Tracks for the nets: ports first, each alone on its track up to the right edge, then the other nets
/// packed by their left ends, then the met4 ports with a free track below each for their stacks.
fn assign(spans: &[Span], ports: &[&str], met4_ports: &[&str]) -> BTreeMap<String, usize> {
    let mut tracks = BTreeMap::new();
    let mut index = 0;
    for port in ports {
        if spans.iter().any(|span| span.net == *port) {
            tracks.insert(port.to_string(), index);
            index += 1;
        }
    }
    let mut inner: Vec<&Span> =
        spans.iter().filter(|span| !ports.contains(&span.net.as_str()) && !met4_ports.contains(&span.net.as_str())).collect();
    inner.sort_by_key(|span| (span.left, span.right));
    let mut ends: Vec<i32> = Vec::new();
    for span in inner {
        let free = ends.iter().position(|&end| span.left - end >= SHARE_GAP);
        let slot = match free {
            Some(slot) => slot,
            None => {
                ends.push(i32::MIN);
                ends.len() - 1
            }
        };
        ends[slot] = span.right;
        tracks.insert(span.net.clone(), index + slot);
    }
    index += ends.len();
    for port in met4_ports {
        index += 1;
        tracks.insert(port.to_string(), index);
        index += 1;
    }
    tracks
}

/// Places `slots` left to right with their top edges on one line and joins every net on met2 tracks above it.
/// Every port gets a label at the right edge on met2, or on met4 over a via stack beside its first pin for those
/// in `met4_ports`.
pub fn routed_row(name: &str, slots: Vec<Slot>, ports: &[&str], met4_ports: &[&str]) -> Result<(Cell, RowPlan), Error> {
    let row_height = slots.iter().map(|slot| slot.tile.height).max().unwrap_or(0);
    let mut cell = Cell::new(name);
    let mut plan = RowPlan { top_line: row_height, ..Default::default() };
    let mut pins: Vec<(String, i32)> = Vec::new();

    // placement
    let mut cursor = 0;
    for slot in &slots {
        slot.tile.check_pins().map_err(Error)?;
        let x = cursor + slot.gap;
        let y = row_height - slot.tile.height;
        cell.add_all(slot.tile.rects.iter().map(|r| Rect::new(r.layer, r.x0 + x, r.y0 + y, r.x1 + x, r.y1 + y)));
        pins.extend(slot.tile.pins.iter().map(|pin| (pin.net.clone(), pin.x + x)));
        plan.tiles.insert(slot.tile.name.clone(), (x, y));
        cursor = x + slot.tile.width;
    }
    let right = cursor;

    let mut xs: Vec<i32> = pins.iter().map(|(_, x)| *x).collect();
    xs.sort();
    if let Some(pair) = xs.windows(2).find(|pair| pair[1] - pair[0] < PIN_PITCH) {
        return error(format!("{}: pins at {} and {} nm are closer than the pin pitch", name, pair[0], pair[1]));
    }

    // nets and their spans
    let mut by_net: BTreeMap<String, Vec<i32>> = BTreeMap::new();
    for (net, x) in &pins {
        by_net.entry(net.clone()).or_default().push(*x);
    }
    for port in ports.iter().chain(met4_ports) {
        if !by_net.contains_key(*port) {
            return error(format!("{}: port {} has no pin in the row", name, port));
        }
    }
    let all_ports: Vec<&str> = ports.iter().chain(met4_ports).copied().collect();
    let mut spans = Vec::new();
    for (net, xs) in &by_net {
        if xs.len() < 2 && !all_ports.contains(&net.as_str()) {
            return error(format!("{}: net {} has a single pin and is no port", name, net));
        }
        let mut left = *xs.iter().min().unwrap();
        let mut right_end = *xs.iter().max().unwrap();
        if ports.contains(&net.as_str()) {
            right_end = right;
        }
        if met4_ports.contains(&net.as_str()) {
            left -= STACK_OFFSET;
        }
        spans.push(Span { net: net.clone(), left, right: right_end });
    }
    let tracks = assign(&spans, ports, met4_ports);

    // tracks, vias and the stubs up to them
    let track_y = |index: usize| row_height + CHANNEL_START + index as i32 * TRACK_PITCH;
    let mut top = row_height;
    for span in &spans {
        let y = track_y(tracks[&span.net]);
        plan.tracks.insert(span.net.clone(), y);
        let x1 = if ports.contains(&span.net.as_str()) { right } else { span.right + TRACK_END };
        cell.add(Rect::new(MET2, span.left - TRACK_END, y - TRACK_WIDTH / 2, x1, y - TRACK_WIDTH / 2 + TRACK_WIDTH));
        for &x in &by_net[&span.net] {
            cell.add(Rect::new(MET1, x - PIN_WIDTH / 2, row_height, x - PIN_WIDTH / 2 + PIN_WIDTH, y + TRACK_END));
            cell.add(Rect::centred(VIA1, x, y, VIA1_SIZE, VIA1_SIZE));
            plan.vias.entry(span.net.clone()).or_default().push((x, y));
        }
        top = top.max(y + TRACK_WIDTH / 2);
    }

    // port labels at the right edge
    for port in ports {
        let y = plan.tracks[*port];
        cell.port(port, Rect::new(MET2, right - PORT_LENGTH, y - TRACK_WIDTH / 2, right, y - TRACK_WIDTH / 2 + TRACK_WIDTH));
    }
    for port in met4_ports {
        let y = plan.tracks[*port];
        let x = spans.iter().find(|span| span.net == *port).expect("every port has a span").left;
        cell.add(Rect::centred(MET2, x, y, STACK_PAD, STACK_MET2.max(TRACK_WIDTH)));
        cell.add(Rect::centred(VIA2, x, y, VIA2_SIZE, VIA2_SIZE));
        cell.add(Rect::centred(MET3, x, y, STACK_PAD, STACK_PAD));
        cell.add(Rect::centred(VIA3, x, y, VIA3_SIZE, VIA3_SIZE));
        let pad = Rect::centred(MET4, x, y, STACK_PAD, STACK_PAD);
        cell.add(pad);
        cell.port(port, pad);
        top = top.max(y + STACK_PAD / 2);
    }

    plan.width = right;
    plan.height = top + CHANNEL_TOP;
    Ok((cell, plan))
}
