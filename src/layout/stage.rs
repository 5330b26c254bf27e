use super::frontend::{self, devices, gate_slots};
use super::line;
use super::route::{routed_row, RowPlan, TRACK_WIDTH};
use super::shapes::{flatten, Cell, Rect, Transform};
use crate::config::{error, Config, Error};
use crate::pdk::devices::{MIM, NFET, PFET};
use crate::pdk::layers::*;
use crate::pdk::rules::*;

pub const NAME: &str = "towl_stage";
pub const TEST_PAIR: &str = "towl_test_stage2";

// the core row holds node X, the line driver and the restorer; its ports leave lowest track first
const CORE: &str = "towl_stage_core";
const CORE_PORTS: [&str; 10] = ["VOUT", "LO", "LI", "VBN", "VBP", "P", "X", "VDD", "VSS", "VIN"];
const CORE_GATES: [&str; 6] = ["X", "LD", "LOB", "TD", "TR", "ST"];

// vertical met3 columns at the right of the stage, left to right; IO carries VIN above the core row and VOUT below it
const COLUMNS: [&str; 16] =
    ["IO", "VSS", "VHV", "VDD", "X", "P", "VBP", "VBN", "VQ", "ARM", "GATE", "LI", "LO", "DSEL0", "DSEL1", "DSEL2"];
const THROUGH: [&str; 11] = ["VSS", "VHV", "VDD", "VBP", "VBN", "VQ", "ARM", "GATE", "DSEL0", "DSEL1", "DSEL2"];
const SUPPLY_COLUMN: i32 = 1200;
const SIGNAL_COLUMN: i32 = 400;
const COLUMN_SPACE: i32 = 500;
const COLUMN_MARGIN: i32 = 1000;

// channel below the line, one met1 track per net
const BOTTOM_NETS: [&str; 6] = ["VSS", "VDD", "DSEL0", "DSEL1", "DSEL2", "LO"];
const BOTTOM_Y: i32 = 700;
const BOTTOM_PITCH: i32 = 800;
const BOTTOM_SIGNAL: i32 = 320;
const BOTTOM_SUPPLY: i32 = 500;

// the line sits this far from the left edge, with the drops of its left ports between
const LINE_X: i32 = 3600;
const LEFT_PITCH: i32 = 600;
const GAP: i32 = 1000;
const TOP_MARGIN: i32 = 400;
const BIAS_WIRE: i32 = 400;

const VIA1_PAD: i32 = VIA1_SIZE + 2 * MET2_ENCLOSE_VIA1_ONE_WAY;
const VIA2_PAD_ALONG: i32 = VIA2_SIZE + 2 * MET2_ENCLOSE_VIA2_ONE_WAY;
const VIA2_PAD_ACROSS: i32 = VIA2_SIZE + 2 * MET2_ENCLOSE_VIA2;
const MET3_PAD: i32 = VIA2_SIZE + 2 * MET3_ENCLOSE_VIA2;

/// Where the stage put its parts, for tests and for the column above.
#[derive(Debug, Clone, Default)]
pub struct StagePlan {
    pub width: i32,
    pub height: i32,
    /// centre of each met3 column
    pub columns: Vec<(String, i32)>,
    pub frontend: (i32, i32),
    pub line: (i32, i32),
    pub core: (i32, i32),
}

impl StagePlan {
    pub fn column(&self, name: &str) -> i32 {
        self.columns.iter().find(|(n, _)| n == name).map(|(_, x)| *x).expect("a known column")
    }
}

fn bbox(rects: &[Rect]) -> Rect {
    let mut out = rects[0];
    for r in rects {
        out = Rect::new(out.layer, out.x0.min(r.x0), out.y0.min(r.y0), out.x1.max(r.x1), out.y1.max(r.y1));
    }
    out
}

fn is_pin(layer: Layer) -> bool {
    [LI_PIN, MET1_PIN, MET2_PIN, MET3_PIN, MET4_PIN].contains(&layer)
}

/// The drawn shape of port `name` of a cell: its pin-purpose rectangle under the label, on the drawn layer.
fn port_shape(cell: &Cell, name: &str) -> Result<Rect, Error> {
    let label = cell.labels.iter().find(|l| l.text == name).ok_or_else(|| Error(format!("{}: no port {}", cell.name, name)))?;
    for drawn in [LI, MET1, MET2, MET3, MET4] {
        let (text, pin) = label_purposes(drawn).expect("a routing layer");
        if text != label.layer {
            continue;
        }
        if let Some(r) = cell.rects.iter().find(|r| r.layer == pin && r.x0 <= label.x && label.x <= r.x1 && r.y0 <= label.y && label.y <= r.y1) {
            return Ok(r.on(drawn));
        }
    }
    error(format!("{}: port {} has no pin shape", cell.name, name))
}

/// The core row: node X, the line driver and the width restorer, drawn from the stage's own device lines.
fn core(config: &Config) -> Result<(Cell, RowPlan), Error> {
    let deck = crate::netlist::cell_deck(config, NAME)?;
    let all: Vec<frontend::Device> = devices(&deck, NAME)?
        .into_iter()
        .filter(|d| d.model != frontend::NAME && d.model != line::NAME)
        .collect();
    let drawn = all.iter().filter(|d| d.model == NFET || d.model == PFET || d.model == MIM).count();
    if drawn != all.len() {
        return error(format!("{}: {} of the core's {} devices have no tile", NAME, all.len() - drawn, all.len()));
    }
    let slots = gate_slots(NAME, &all, &CORE_GATES)?;
    let tiles: usize = slots.len();
    if tiles != all.len() {
        return error(format!("{}: {} of the core's {} devices belong to no gate", NAME, all.len() - tiles, all.len()));
    }
    routed_row(CORE, slots, &CORE_PORTS, &[])
}

fn via1(x: i32, y: i32) -> Rect {
    Rect::centred(VIA1, x, y, VIA1_SIZE, VIA1_SIZE)
}

/// via2 with its met2 and met3 pads at (x, y)
fn via2_stack(x: i32, y: i32) -> Vec<Rect> {
    vec![
        Rect::centred(MET2, x, y, VIA2_PAD_ALONG, VIA2_PAD_ALONG),
        Rect::centred(VIA2, x, y, VIA2_SIZE, VIA2_SIZE),
        Rect::centred(MET3, x, y, MET3_PAD, MET3_PAD),
    ]
}

/// A met2 port track of a routed row carried right to its column, where a via2 lands on the column. The pad is
/// flush with the track's lower edge, or its upper edge for the lowest track, so the track on the flush side may pass.
fn track_to_column(cell: &mut Cell, y: i32, x0: i32, column: i32, lowest: bool) {
    cell.add(Rect::new(MET2, x0 - 100, y - TRACK_WIDTH / 2, column + VIA2_PAD_ALONG / 2, y - TRACK_WIDTH / 2 + TRACK_WIDTH));
    let (pad_y0, pad_y1) = if lowest {
        (y - TRACK_WIDTH / 2 + TRACK_WIDTH - VIA2_PAD_ACROSS, y - TRACK_WIDTH / 2 + TRACK_WIDTH)
    } else {
        (y - TRACK_WIDTH / 2, y - TRACK_WIDTH / 2 + VIA2_PAD_ACROSS)
    };
    cell.add(Rect::new(MET2, column - VIA2_PAD_ALONG / 2, pad_y0, column + VIA2_PAD_ALONG / 2, pad_y1));
    let via_y = (pad_y0 + pad_y1) / 2;
    cell.add(Rect::centred(VIA2, column, via_y, VIA2_SIZE, VIA2_SIZE));
    cell.add(Rect::centred(MET3, column, via_y, SIGNAL_COLUMN, MET3_PAD));
}

/// The stage: the front end on top, the line below it at the left, the core row at the right of the line, and the
/// met3 columns at the right edge, which the stages of a column abut.
pub fn stage(config: &Config) -> Result<(Vec<Cell>, StagePlan), Error> {
    let (frontend_cell, frontend_plan) = frontend::frontend(config)?;
    let line_cells = line::line(config)?;
    let line_cell = line_cells.iter().find(|c| c.name == line::NAME).expect("the line cell");
    let line_box = bbox(&flatten(line_cell, &line_cells));
    let (core_cell, core_plan) = core(config)?;
    let mut cell = Cell::new(NAME);
    let mut plan = StagePlan::default();

    // vertical plan, bottom up
    let bottom_y = |net: &str| BOTTOM_Y + BOTTOM_PITCH * BOTTOM_NETS.iter().position(|n| *n == net).expect("a bottom net") as i32;
    let channel_top = BOTTOM_Y + BOTTOM_PITCH * (BOTTOM_NETS.len() as i32 - 1) + BOTTOM_SUPPLY;
    let line_y = channel_top + 500 - line_box.y0;
    let line_top = line_y + line_box.y1;
    let vbn_shape = port_shape(line_cell, "VBN")?;
    let vbp_shape = port_shape(line_cell, "VBP")?;
    let vbn_y = line_y + vbn_shape.y0 - 1200;
    let vbp_y = line_y + vbp_shape.y0 + 1500;
    let core_y = (line_top - core_plan.height).max(vbp_y + 1500);
    let core_top = core_y + core_plan.height;
    let li_y = line_top.max(core_top) + GAP / 2;
    let frontend_y = li_y + GAP;
    let height = frontend_y + frontend_plan.height + TOP_MARGIN;

    // horizontal plan
    let line_right = LINE_X + line_box.x1;
    let core_x = line_right + 1500 + 1000;
    let core_right = core_x + core_plan.width;
    let frontend_x = 0;
    let mut x = frontend_plan.width.max(core_right).max(line_right) + COLUMN_MARGIN;
    let mut previous = 0;
    for name in COLUMNS {
        let width = if ["VSS", "VHV", "VDD"].contains(&name) { SUPPLY_COLUMN } else { SIGNAL_COLUMN };
        x += previous / 2 + width / 2 + if previous > 0 { COLUMN_SPACE } else { 0 };
        plan.columns.push((name.to_string(), x));
        previous = width;
    }
    let width = x + previous / 2 + COLUMN_MARGIN;
    let column = |name: &str| plan.columns.iter().find(|(n, _)| n == name).expect("a known column").1;

    // blocks
    cell.place(frontend::NAME, Transform::shift(frontend_x, frontend_y));
    cell.place(line::NAME, Transform::shift(LINE_X, line_y));
    cell.add_all(core_cell.rects.iter().filter(|r| !is_pin(r.layer)).map(|r| r.transformed(&Transform::shift(core_x, core_y))));

    // columns: the through nets run the whole height, the others between their ends
    let mut spans: Vec<(String, i32, i32)> = THROUGH.iter().map(|n| (n.to_string(), 0, height)).collect();
    let frontend_track = |net: &str| frontend_y + frontend_plan.tracks[net];
    let core_track = |net: &str| core_y + core_plan.tracks[net];
    spans.push(("X".into(), core_track("X"), frontend_track("X")));
    spans.push(("P".into(), core_track("P"), frontend_track("P")));
    spans.push(("LI".into(), core_track("LI"), li_y));
    spans.push(("LO".into(), bottom_y("LO"), core_track("LO")));
    for (net, y0, y1) in &spans {
        let w = if ["VSS", "VHV", "VDD"].contains(&net.as_str()) { SUPPLY_COLUMN } else { SIGNAL_COLUMN };
        let x = column(net);
        let reach = if *y0 == 0 && *y1 == height { 0 } else { MET3_PAD / 2 };
        cell.add(Rect::new(MET3, x - w / 2, y0 - reach, x + w / 2, y1 + reach));
    }
    let io = column("IO");
    let vin_y = core_track("VIN");
    let vout_y = core_track("VOUT");
    let vin = Rect::new(MET3, io - SIGNAL_COLUMN / 2, vin_y - MET3_PAD / 2, io + SIGNAL_COLUMN / 2, height);
    let vout = Rect::new(MET3, io - SIGNAL_COLUMN / 2, 0, io + SIGNAL_COLUMN / 2, vout_y + MET3_PAD / 2);
    cell.add_all([vin, vout]);

    // front end and core ports onto their columns
    let frontend_ports = ["GATE", "ARM", "VQ", "VBN", "VBP", "P", "X", "VDD", "VHV", "VSS"];
    let lowest = frontend_ports.iter().min_by_key(|p| frontend_plan.tracks[**p]).copied();
    for port in frontend_ports {
        track_to_column(&mut cell, frontend_track(port), frontend_x + frontend_plan.width, column(port), Some(port) == lowest);
    }
    for port in CORE_PORTS {
        let target = if port == "VIN" || port == "VOUT" { io } else { column(port) };
        track_to_column(&mut cell, core_track(port), core_right, target, port == CORE_PORTS[0]);
    }

    // line input from LI: across the gap above the line, down its left side
    let input = port_shape(line_cell, "IN")?;
    let in_y = line_y + (input.y0 + input.y1) / 2;
    let li_x = LINE_X - LEFT_PITCH * 5;
    cell.add(Rect::new(MET1, li_x - VIA1_PAD / 2, line_y + input.y0, LINE_X + input.x1, line_y + input.y1));
    cell.add(via1(li_x, in_y));
    cell.add(Rect::new(MET2, li_x - SIGNAL_COLUMN / 2, in_y - VIA1_PAD / 2, li_x + SIGNAL_COLUMN / 2, li_y + SIGNAL_COLUMN / 2));
    cell.add(Rect::new(MET2, li_x - SIGNAL_COLUMN / 2, li_y - SIGNAL_COLUMN / 2, column("LI") + VIA2_PAD_ALONG / 2, li_y + SIGNAL_COLUMN / 2));
    cell.add_all(via2_stack(column("LI"), li_y));

    // line ports at the left edge: down the left side into the bottom channel
    for (index, net) in ["LO", "DSEL2", "DSEL1", "DSEL0"].iter().enumerate() {
        let shape = port_shape(line_cell, if *net == "LO" { "OUT" } else { net })?;
        let y = line_y + (shape.y0 + shape.y1) / 2;
        let x = LINE_X - LEFT_PITCH * (index as i32 + 1);
        cell.add(Rect::new(MET1, x - VIA1_PAD / 2, line_y + shape.y0, LINE_X + shape.x1, line_y + shape.y1));
        cell.add(via1(x, y));
        cell.add(Rect::new(MET2, x - VIA1_PAD / 2, bottom_y(net) - VIA1_PAD / 2, x + VIA1_PAD / 2, y + VIA1_PAD / 2));
        cell.add(via1(x, bottom_y(net)));
    }

    // line supplies: the straps run down into the bottom channel
    for net in ["VSS", "VDD"] {
        let strap = port_shape(line_cell, net)?;
        let (x0, x1) = (LINE_X + strap.x0, LINE_X + strap.x1);
        cell.add(Rect::new(MET2, x0, bottom_y(net) - BOTTOM_SUPPLY / 2, x1, line_y + strap.y0 + 100));
        for offset in [-170, 170] {
            cell.add(via1((x0 + x1) / 2 + offset, bottom_y(net)));
        }
    }

    // bottom channel tracks out to the columns
    for net in BOTTOM_NETS {
        let y = bottom_y(net);
        let w = if net == "VSS" || net == "VDD" { BOTTOM_SUPPLY } else { BOTTOM_SIGNAL };
        let start = if net == "VSS" || net == "VDD" {
            LINE_X + port_shape(line_cell, net)?.x0
        } else {
            LINE_X - LEFT_PITCH * (["LO", "DSEL2", "DSEL1", "DSEL0"].iter().position(|n| *n == net).unwrap() as i32 + 1) - VIA1_PAD / 2
        };
        let x = column(net);
        cell.add(Rect::new(MET1, start, y - w / 2, x + VIA1_PAD / 2, y + w / 2));
        cell.add(via1(x, y));
        cell.add_all(via2_stack(x, y));
    }

    // bias lines from the straps at the line's right edge: VBP straight out, VBN below the VBP strap
    let vbp_x = LINE_X + (vbp_shape.x0 + vbp_shape.x1) / 2;
    cell.add(Rect::new(MET2, vbp_x, vbp_y - BIAS_WIRE / 2, column("VBP") + VIA2_PAD_ALONG / 2, vbp_y + BIAS_WIRE / 2));
    cell.add_all(via2_stack(column("VBP"), vbp_y));
    let (vbn_x0, vbn_x1) = (LINE_X + vbn_shape.x0, LINE_X + vbn_shape.x1);
    cell.add(Rect::new(MET2, vbn_x0, vbn_y - BIAS_WIRE / 2, vbn_x1, line_y + vbn_shape.y0 + 100));
    cell.add(Rect::new(MET2, vbn_x0, vbn_y - BIAS_WIRE / 2, column("VBN") + VIA2_PAD_ALONG / 2, vbn_y + BIAS_WIRE / 2));
    cell.add_all(via2_stack(column("VBN"), vbn_y));

    // ports: the through nets at the top edge, VIN at the top and VOUT at the bottom of IO, K on the front end's pad
    for net in THROUGH {
        let w = if ["VSS", "VHV", "VDD"].contains(&net) { SUPPLY_COLUMN } else { SIGNAL_COLUMN };
        let x = column(net);
        cell.port(net, Rect::new(MET3, x - w / 2, height - 1000, x + w / 2, height));
    }
    cell.port("VIN", Rect::new(MET3, vin.x0, height - 1000, vin.x1, height));
    cell.port("VOUT", Rect::new(MET3, vout.x0, 0, vout.x1, 1000));
    let k = port_shape(&frontend_cell, "K")?;
    cell.port("K", k.transformed(&Transform::shift(frontend_x, frontend_y)));

    plan.width = width;
    plan.height = height;
    plan.frontend = (frontend_x, frontend_y);
    plan.line = (LINE_X, line_y);
    plan.core = (core_x, core_y);
    let mut cells = line_cells;
    cells.push(frontend_cell);
    cells.push(cell);
    Ok((cells, plan))
}

/// Two stages abutted, the first above the second, to show that the outline tiles.
pub fn test_pair(config: &Config) -> Result<Vec<Cell>, Error> {
    let (mut cells, plan) = stage(config)?;
    let stage_cell = cells.last().expect("the stage").clone();
    let mut cell = Cell::new(TEST_PAIR);
    cell.place(NAME, Transform::shift(0, plan.height));
    cell.place(NAME, Transform::shift(0, 0));
    let upper = Transform::shift(0, plan.height);
    for label in &stage_cell.labels {
        let shape = port_shape(&stage_cell, &label.text)?;
        match label.text.as_str() {
            "VIN" => cell.port("VIN", shape.transformed(&upper)),
            "VOUT" => cell.port("VOUT", shape),
            "K" => {
                cell.port("K1", shape.transformed(&upper));
                cell.port("K2", shape);
            }
            other => cell.port(other, shape),
        }
    }
    cells.push(cell);
    Ok(cells)
}
