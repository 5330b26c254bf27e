use super::devices::MosSize;
use super::devices::RAIL_Y1;
use super::logic::{self, Column, Function, RowPlan, PAD_HEIGHT, PAD_WIDTH};
use super::shapes::{Cell, Rect, Transform};
use super::unit::{self, UnitPlan, STRIP_HALF, STRIP_WIDTH};
use crate::config::{error, Config, Error, TAP_COUNT};
use crate::netlist::{chain_node, mux_gates};
use crate::pdk::layers::*;
use crate::pdk::rules::*;
use std::collections::BTreeMap;

pub const NAME: &str = "towl_line";
// tap tracks run on met2 near the unit sides, one pitch further in for each track already there
pub const TRACK_OFFSET: i32 = 340;
pub const TRACK_PITCH: i32 = 400;
const TRACK_WIDTH: i32 = MET2_WIDTH;
const ROW_UNITS: u32 = 16;
// channel tracks: met1 under via1, at a pitch that clears a via pad on the next track
const CHANNEL_WIDTH: i32 = PAD_WIDTH;
const CHANNEL_PITCH: i32 = 400;
const VIA_REACH: i32 = VIA1_SIZE / 2 + MET1_ENCLOSE_VIA1_ONE_WAY;
const TRACK_PAD_HEIGHT: i32 = VIA1_SIZE + 2 * MET2_ENCLOSE_VIA1_ONE_WAY;
// the via pads at the end of a drop and of a track that it passes under reach towards each other,
// so their channel rows are kept this many rows apart to hold the met2 space
const ROWS_APART: usize =
    ((VIA_REACH + TRACK_PAD_HEIGHT / 2 + MET2_SPACE + CHANNEL_PITCH - 1) / CHANNEL_PITCH) as usize;
const STRAP: i32 = 600;

/// How the chain folds: rows of units, the first row at the top, every other row running right to left.
#[derive(Debug, Clone, Copy)]
struct Fold {
    rows: u32,
    per_row: u32,
}

impl Fold {
    fn new(units: u32) -> Fold {
        let rows = (units + ROW_UNITS - 1) / ROW_UNITS;
        Fold { rows, per_row: (units + rows - 1) / rows }
    }

    /// Row and slot (from the left) of unit `k`, counted from 1.
    fn place(&self, k: u32) -> (u32, u32) {
        let row = (k - 1) / self.per_row;
        let index = (k - 1) % self.per_row;
        let slot = if row % 2 == 0 { index } else { self.per_row - 1 - index };
        (row, slot)
    }

    /// Rows counted from the bottom of the block.
    fn level(&self, row: u32) -> u32 {
        self.rows - 1 - row
    }
}

/// A tap track: the slot it runs in, which side of the slot, and how many tracks lie outside it.
#[derive(Debug, Clone, Copy)]
struct Track {
    row: u32,
    slot: u32,
    right: bool,
    rank: i32,
}

fn tracks(config: &Config) -> Vec<Track> {
    let fold = Fold::new(config.line.units);
    let mut tracks: Vec<Track> = config
        .line
        .taps
        .iter()
        .map(|&tap| {
            let (row, slot) = fold.place(tap);
            Track { row, slot, right: row % 2 == 0, rank: 0 }
        })
        .collect();
    // the track from the lowest row runs nearest the side, so no pickup crosses a track from above
    for index in 0..tracks.len() {
        let this = tracks[index];
        tracks[index].rank = tracks
            .iter()
            .filter(|t| t.slot == this.slot && t.right == this.right && fold.level(t.row) < fold.level(this.row))
            .count() as i32;
    }
    tracks
}

pub fn ranks(config: &Config) -> i32 {
    tracks(config).iter().map(|t| t.rank + 1).max().unwrap_or(1)
}

fn via1(x: i32, y: i32) -> Rect {
    Rect::centred(VIA1, x, y, VIA1_SIZE, VIA1_SIZE)
}

/// A met2 run from (x, y0) to (x, y1) with via pads at both ends.
fn vertical(x: i32, y0: i32, y1: i32, width: i32) -> Rect {
    Rect::new(MET2, x - width / 2, y0.min(y1) - VIA_REACH, x - width / 2 + width, y0.max(y1) + VIA_REACH)
}

fn horizontal(layer: Layer, y: i32, x0: i32, x1: i32, width: i32) -> Rect {
    Rect::new(layer, x0.min(x1) - VIA_REACH, y - width / 2, x0.max(x1) + VIA_REACH, y - width / 2 + width)
}

/// Assign intervals to tracks, first fit from the left; returns the track of each interval.
fn pack(intervals: &[(i32, i32)], space: i32) -> Vec<usize> {
    let mut order: Vec<usize> = (0..intervals.len()).collect();
    order.sort_by_key(|&i| intervals[i].0);
    let mut ends: Vec<i32> = Vec::new();
    let mut assigned = vec![0; intervals.len()];
    for i in order {
        let (start, end) = intervals[i];
        match ends.iter().position(|&e| e + space <= start) {
            Some(track) => {
                ends[track] = end;
                assigned[i] = track;
            }
            None => {
                ends.push(end);
                assigned[i] = ends.len() - 1;
            }
        }
    }
    assigned
}

struct Placed {
    column: Column,
    x: i32,
}

fn logic_columns(config: &Config, tap_order: &[usize], plan: &RowPlan) -> Vec<Column> {
    let line = &config.line;
    let size = MosSize::from_config;
    let mut columns = Vec::new();
    let inverter =
        |input: String, output: String, from_top: bool| Function::Inverter { input, output, input_from_top: from_top };

    for &index in tap_order {
        let function = inverter(chain_node(line.taps[index]), format!("TB{}", index), true);
        columns.push(logic::column(&function, size(line.tap_inverter.n), size(line.tap_inverter.p), plan));
    }
    for bit in 0..3 {
        let function = inverter(format!("DSEL{}", bit), format!("DSELB{}", bit), false);
        columns.push(logic::column(&function, size(line.select_inverter.n), size(line.select_inverter.p), plan));
    }

    for gate in mux_gates() {
        let function = Function::PassGate { a: gate.input, b: gate.output, n_gate: gate.n_gate, p_gate: gate.p_gate };
        columns.push(logic::column(&function, size(line.pass_gate.n), size(line.pass_gate.p), plan));
    }

    let function = inverter("MO".to_string(), "OUT".to_string(), false);
    columns.push(logic::column(&function, size(line.buffer.n), size(line.buffer.p), plan));
    columns
}

pub fn line(config: &Config) -> Result<Vec<Cell>, Error> {
    let line = &config.line;
    let fold = Fold::new(line.units);
    let taps = tracks(config);
    let (unit_cell, unit_plan) = unit::delay_unit(config, unit::zone_for(ranks(config)));
    let UnitPlan { width: unit_width, height: unit_height, .. } = unit_plan;

    let logic_n: Vec<MosSize> = [line.tap_inverter.n, line.select_inverter.n, line.pass_gate.n, line.buffer.n]
        .iter()
        .map(|&m| MosSize::from_config(m))
        .collect();
    let logic_p: Vec<MosSize> = [line.tap_inverter.p, line.select_inverter.p, line.pass_gate.p, line.buffer.p]
        .iter()
        .map(|&m| MosSize::from_config(m))
        .collect();
    let plan = RowPlan::for_devices(&logic_n, &logic_p);

    // horizontal plan: straps and turns left of the chain, turns and bias straps right of it
    let chain_x = 2600;
    let chain_right = chain_x + fold.per_row as i32 * unit_width;
    let vss_x = 700;
    let vdd_x = 1500;
    let left_turn_x = chain_x - 500;
    let right_turn_x = chain_right + 500;
    let vbn_x = chain_right + 1300;
    let vbp_x = chain_right + 2100;

    // tap track positions
    let track_x: Vec<i32> = taps
        .iter()
        .map(|t| {
            let offset = TRACK_OFFSET + t.rank * TRACK_PITCH;
            let slot_x = chain_x + t.slot as i32 * unit_width;
            if t.right {
                slot_x + unit_width - offset
            } else {
                slot_x + offset
            }
        })
        .collect();

    // logic row columns, tap inverters in the order of their tracks
    let mut tap_order: Vec<usize> = (0..TAP_COUNT).collect();
    tap_order.sort_by_key(|&i| track_x[i]);
    let columns = logic_columns(config, &tap_order, &plan);
    let mut placed = Vec::new();
    let mut x = chain_x;
    for column in columns {
        let width = column.width;
        placed.push(Placed { column, x });
        x += width;
    }

    // bottom channel: one met1 track per net, met2 stubs down from the pins
    let ported = ["DSEL0", "DSEL1", "DSEL2", "OUT"];
    let mut nets: BTreeMap<String, Vec<i32>> = BTreeMap::new();
    let mut drops: Vec<(String, i32)> = Vec::new();
    for p in &placed {
        for pin in &p.column.pins {
            if pin.from_top {
                drops.push((pin.net.clone(), p.x + pin.x));
            } else {
                nets.entry(pin.net.clone()).or_default().push(p.x + pin.x);
            }
        }
    }
    let names: Vec<String> = nets.keys().cloned().collect();
    let intervals: Vec<(i32, i32)> = names
        .iter()
        .map(|name| {
            let xs = &nets[name];
            let low = if ported.contains(&name.as_str()) { 0 } else { *xs.iter().min().unwrap() - VIA_REACH };
            (low, *xs.iter().max().unwrap() + VIA_REACH)
        })
        .collect();
    let assigned = pack(&intervals, MET1_SPACE);
    let bottom_tracks = assigned.iter().max().map_or(0, |&t| t + 1) as i32;

    // vertical plan, bottom up
    let channel_y = |track: i32| 400 + track * CHANNEL_PITCH;
    let logic_y = channel_y(bottom_tracks - 1) + CHANNEL_WIDTH / 2 + MET1_SPACE + 200;
    let logic_middle = logic_y + plan.middle();
    let logic_top = logic_y + plan.height();
    let top_channel_y = |row: i32| logic_top + MET1_SPACE + CHANNEL_WIDTH / 2 + 100 + row * CHANNEL_PITCH;
    let chain_y = top_channel_y(TAP_COUNT as i32 - 1) + CHANNEL_WIDTH / 2 + MET1_SPACE + 100;
    let row_y = |row: u32| chain_y + fold.level(row) as i32 * unit_height;
    let row_flipped = |row: u32| fold.level(row) % 2 == 1;
    let to_row = |row: u32, y: i32| if row_flipped(row) { row_y(row) + unit_height - y } else { row_y(row) + y };
    let top = row_y(0) + unit_height;

    let mut cell = Cell::new(NAME);

    // chain
    for k in 1..=line.units {
        let (row, slot) = fold.place(k);
        let flip_x = row % 2 == 1;
        let flip_y = row_flipped(row);
        let slot_x = chain_x + slot as i32 * unit_width;
        let transform = Transform {
            flip_x,
            flip_y,
            dx: if flip_x { slot_x + unit_width } else { slot_x },
            dy: if flip_y { row_y(row) + unit_height } else { row_y(row) },
        };
        cell.place(unit::NAME, transform);
    }

    // turns between rows
    for row in 0..fold.rows - 1 {
        let right = row % 2 == 0;
        let x = if right { right_turn_x } else { left_turn_x };
        let edge = if right { chain_right } else { chain_x };
        let inward = if right { -STRIP_WIDTH } else { STRIP_WIDTH };
        let ends = [to_row(row, unit_plan.middle), to_row(row + 1, unit_plan.middle)];
        for &y in &ends {
            cell.add(Rect::new(
                MET1,
                edge + inward,
                y - STRIP_HALF,
                x + if right { VIA_REACH } else { -VIA_REACH },
                y + STRIP_HALF,
            ));
            cell.add(via1(x, y));
        }
        cell.add(vertical(x, ends[0], ends[1], PAD_WIDTH));
    }

    // input
    let in_y = to_row(0, unit_plan.middle);
    let input = Rect::new(MET1, 0, in_y - STRIP_HALF, chain_x + STRIP_WIDTH, in_y + STRIP_HALF);
    cell.add(input);

    // supply rails out to the straps on the left; a rail at a row edge is VSS if the row's lower half is N
    let logic_rails = [(logic_y, false), (logic_top - RAIL_Y1, true)];
    let mut rails: Vec<(i32, bool)> = logic_rails.to_vec();
    for row in 0..fold.rows {
        let bottom = row_y(row);
        let flipped = row_flipped(row);
        rails.push((bottom, flipped));
        rails.push((bottom + unit_height - RAIL_Y1, !flipped));
    }
    for &(y, vdd) in &rails {
        let strap = if vdd { vdd_x } else { vss_x };
        // rails run the whole chain width, so a part-filled row still reaches its strap
        cell.rect(MET1, strap - STRAP / 2, y, chain_right, y + RAIL_Y1);
        cell.add(via1(strap, y + RAIL_Y1 / 2));
    }
    let vss = Rect::new(MET2, vss_x - STRAP / 2, logic_y, vss_x + STRAP / 2, top);
    let vdd = Rect::new(MET2, vdd_x - STRAP / 2, logic_y, vdd_x + STRAP / 2, top);
    cell.add_all([vss, vdd]);

    // bias lines out to the straps on the right
    let mut bias_top = (i32::MIN, i32::MIN);
    for row in 0..fold.rows {
        let row_right = if row == fold.rows - 1 && row % 2 == 0 {
            chain_x + (line.units - row * fold.per_row) as i32 * unit_width
        } else {
            chain_right
        };
        for (span, strap) in [(unit_plan.bias_n, vbn_x), (unit_plan.bias_p, vbp_x)] {
            let a = to_row(row, span.0);
            let b = to_row(row, span.1);
            let (y0, y1) = (a.min(b), a.max(b));
            cell.rect(LI, row_right - 100, y0, strap + MCON_SIZE / 2, y1);
            cell.add(Rect::new(MCON, strap - MCON_SIZE / 2, y0, strap + MCON_SIZE / 2, y1));
            cell.add(Rect::centred(MET1, strap, (y0 + y1) / 2, PAD_WIDTH, PAD_HEIGHT));
            cell.add(via1(strap, (y0 + y1) / 2));
            if strap == vbn_x {
                bias_top.0 = bias_top.0.max(y1);
            } else {
                bias_top.1 = bias_top.1.max(y1);
            }
        }
    }
    let bias_bottom =
        (0..fold.rows).map(|row| to_row(row, unit_plan.bias_n.0).min(to_row(row, unit_plan.bias_p.1))).min().unwrap();
    let vbn =
        Rect::new(MET2, vbn_x - STRAP / 2, bias_bottom - 300, vbn_x + STRAP / 2, bias_top.0.max(bias_top.1) + 300);
    let vbp =
        Rect::new(MET2, vbp_x - STRAP / 2, bias_bottom - 300, vbp_x + STRAP / 2, bias_top.0.max(bias_top.1) + 300);
    cell.add_all([vbn, vbp]);

    // logic row
    for p in &placed {
        cell.add_all(p.column.rects.iter().map(|r| r.transformed(&Transform::shift(p.x, logic_y))));
    }

    // bottom channel
    let mut ports = Vec::new();
    for (index, name) in names.iter().enumerate() {
        let y = channel_y(assigned[index] as i32);
        let (x0, x1) = intervals[index];
        let track = Rect::new(MET1, x0, y - CHANNEL_WIDTH / 2, x1, y + CHANNEL_WIDTH / 2);
        cell.add(track);
        for &x in &nets[name] {
            cell.add(vertical(x, y, logic_middle, PAD_WIDTH));
            cell.add(via1(x, y));
        }
        if ported.contains(&name.as_str()) {
            ports.push((name.clone(), Rect::new(MET1, 0, track.y0, 600, track.y1)));
        }
    }

    // top channel: tap tracks down from the chain, drops into the tap inverters
    let drop_x: Vec<i32> = (0..TAP_COUNT)
        .map(|index| drops.iter().find(|(net, _)| *net == chain_node(line.taps[index])).unwrap().1)
        .collect();
    let order = channel_order(&track_x, &drop_x)?;
    for (index, t) in taps.iter().enumerate() {
        let y = top_channel_y(order[index] as i32);
        let node_y = to_row(t.row, unit_plan.middle);
        let edge = chain_x + t.slot as i32 * unit_width + if t.right { unit_width } else { 0 };
        let inward = if t.right { -1 } else { 1 };
        let via_x = edge + inward * STRIP_WIDTH / 2;
        let x = track_x[index];
        cell.add(via1(via_x, node_y));
        let jog_height = VIA1_SIZE + 2 * MET2_ENCLOSE_VIA1;
        let far = x + inward * TRACK_WIDTH / 2;
        let near = via_x - inward * VIA_REACH;
        cell.add(Rect::new(MET2, near, node_y - jog_height / 2, far, node_y + jog_height / 2));
        cell.add(Rect::new(MET2, x - TRACK_WIDTH / 2, y, x + TRACK_WIDTH / 2, node_y));
        let pad_height = TRACK_PAD_HEIGHT;
        if (drop_x[index] - x).abs() < PAD_WIDTH + MET2_SPACE {
            // track and drop this close are joined on met2 alone
            let (x0, x1) = (x.min(drop_x[index]), x.max(drop_x[index]));
            cell.add(Rect::new(MET2, x0 - PAD_WIDTH / 2, y - pad_height / 2, x1 + PAD_WIDTH / 2, y + pad_height / 2));
        } else {
            cell.add(Rect::centred(MET2, x, y, PAD_WIDTH, pad_height));
            cell.add(via1(x, y));
            cell.add(horizontal(MET1, y, x, drop_x[index], CHANNEL_WIDTH));
            cell.add(via1(drop_x[index], y));
        }
        cell.add(vertical(drop_x[index], y, logic_middle, PAD_WIDTH));
    }

    // ports
    cell.port("IN", Rect::new(MET1, 0, input.y0, 600, input.y1));
    for (name, shape) in ports {
        cell.port(&name, shape);
    }
    cell.port("VBN", vbn);
    cell.port("VBP", vbp);
    cell.port("VDD", vdd);
    cell.port("VSS", vss);
    Ok(vec![unit_cell, cell])
}

/// Channel row of each tap, lowest first: a track that a drop would run into must start above the drop.
fn channel_order(track_x: &[i32], drop_x: &[i32]) -> Result<Vec<usize>, Error> {
    let count = track_x.len();
    let clear = PAD_WIDTH + MET2_SPACE;
    // above[t] holds every s whose row must lie above the row of t
    let mut above: Vec<Vec<usize>> = vec![Vec::new(); count];
    for t in 0..count {
        for s in 0..count {
            if s != t && (drop_x[t] - track_x[s]).abs() < clear {
                above[t].push(s);
            }
        }
    }

    let mut rows = vec![None; count];
    if !fill_rows(count, &above, &mut rows) {
        return error("towl_line: no order of the tap channel keeps every drop clear of the tracks");
    }
    Ok(rows.into_iter().map(|row| row.unwrap()).collect())
}

/// Fill the channel rows below `free` from the top, backing out of any row that leaves no tap to place.
fn fill_rows(free: usize, above: &[Vec<usize>], rows: &mut [Option<usize>]) -> bool {
    let Some(row) = free.checked_sub(1) else {
        return true;
    };
    for t in 0..rows.len() {
        let fits = rows[t].is_none() && above[t].iter().all(|&s| rows[s].is_some_and(|r| r >= row + ROWS_APART));
        if fits {
            rows[t] = Some(row);
            if fill_rows(row, above, rows) {
                return true;
            }
            rows[t] = None;
        }
    }
    false
}
