use super::devices::{self, gate_contact, implants, mos, mos_height, rail_band, reach, to_grid, MosSize, TAP_Y1};
use super::route::{routed_row, RowPlan, Slot};
use super::shapes::{Cell, Rect, Transform};
use super::tile::{Tile, PIN_MARGIN, PIN_PITCH, PIN_WIDTH};
use super::hv::{hv_group, Group, HvDevice, Polarity};
use super::resistor::poly_resistor;
use crate::config::{error, Config, Error, Mim, Mos};
use crate::pdk::devices::{MIM, NFET, NFET_HV, PFET, PFET_HV};
use crate::pdk::layers::*;
use crate::pdk::rules::*;

pub const NAME: &str = "towl_frontend";
pub const PORTS: [&str; 10] = ["GATE", "ARM", "VQ", "VBN", "VBP", "P", "X", "VDD", "VHV", "VSS"];
pub const MET4_PORTS: [&str; 1] = ["K"];

/// One device line of a netlist.
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub model: String,
    pub nets: Vec<String>,
    pub params: Vec<(String, f64)>,
}

impl Device {
    pub fn param(&self, key: &str) -> Result<f64, Error> {
        self.params
            .iter()
            .find(|(name, _)| name.eq_ignore_ascii_case(key))
            .map(|(_, value)| *value)
            .ok_or_else(|| Error(format!("{}: no {} on the device line", self.name, key)))
    }

    pub fn mos_size(&self) -> Result<MosSize, Error> {
        let fingers = self.param("nf")?.round() as u32;
        Ok(MosSize { finger_width: to_grid(self.param("W")? / f64::from(fingers)), length: to_grid(self.param("L")?), fingers })
    }
}

/// The device lines of subcircuit `cell` in `deck`, in their order.
pub fn devices(deck: &str, cell: &str) -> Result<Vec<Device>, Error> {
    let mut inside = false;
    let mut out = Vec::new();
    for line in deck.lines() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        match fields.first() {
            Some(&".subckt") if fields.get(1) == Some(&cell) => inside = true,
            Some(&".ends") if inside => return Ok(out),
            Some(first) if inside && first.starts_with('X') => {
                let split = fields.iter().position(|field| field.contains('=')).unwrap_or(fields.len());
                if split < 3 {
                    return error(format!("{}: device line '{}' has no model", cell, line));
                }
                let mut params = Vec::new();
                for field in &fields[split..] {
                    let (key, value) = field.split_once('=').unwrap();
                    let value = value.parse::<f64>().map_err(|_| Error(format!("{}: '{}' is not a number", cell, field)))?;
                    params.push((key.to_string(), value));
                }
                out.push(Device {
                    name: first[1..].to_string(),
                    model: fields[split - 1].to_string(),
                    nets: fields[1..split - 1].iter().map(|net| net.to_string()).collect(),
                    params,
                });
            }
            _ => {}
        }
    }
    error(format!("no subcircuit {} in the netlist", cell))
}

// thin devices sit above the rail band, their gate contact above the diffusion
const DEVICE_X: i32 = 600;
const DEVICE_Y: i32 = TAP_Y1 + DIFF_SPACE;
const HEAD_TO_DIFF: i32 = 240;
const HEAD_TOP: i32 = LICON_SIZE + 300;
const SPINE_OFFSET: i32 = 100;

/// Height of every thin tile, set by the tallest thin device.
pub fn thin_height(sizes: &[MosSize]) -> i32 {
    let tallest = sizes.iter().map(|&size| mos_height(size)).max().unwrap_or(0);
    DEVICE_Y + tallest + HEAD_TO_DIFF + HEAD_TOP
}

/// A thin MOS over its own piece of rail band: gate contact above the diffusion at the left, source and
/// drain spines at the right. A terminal on the rail's net also runs down to the rail, which ties the band.
pub fn thin_tile(device: &Device, p_type: bool, height: i32, rail: &str) -> Result<Tile, Error> {
    let size = device.mos_size()?;
    let (drain, gate, source) = (&device.nets[0], &device.nets[1], &device.nets[2]);
    let first = DEVICE_X + size.finger_width + SPINE_OFFSET;
    let second = first + PIN_PITCH;
    let width = round_up(second + PIN_MARGIN + PIN_WIDTH / 2);
    let mut tile = Tile::new(&device.name, width, height);

    rail_band(&mut tile.rects, 0, width);
    let layout = mos(size);
    let place = Transform::shift(DEVICE_X, DEVICE_Y);
    tile.rects.extend(layout.rects.iter().map(|r| r.transformed(&place)));
    implants(&mut tile.rects, p_type, width, height);

    // gate contact above the diffusion
    let bar = layout.bar.transformed(&place);
    let head_y = DEVICE_Y + mos_height(size) + HEAD_TO_DIFF;
    let (head, pad) = gate_contact(&bar, head_y);
    tile.rects.push(Rect::new(POLY, bar.x0, bar.y0, bar.x1, head[0].y1));
    tile.rects.extend(head);
    let gate_x = (bar.x0 + bar.x1) / 2;
    tile.rects.push(Rect::new(MCON, gate_x - MCON_SIZE / 2, pad.y0, gate_x - MCON_SIZE / 2 + MCON_SIZE, pad.y1));
    tile.stub(gate, gate_x, pad.y0 - MET1_ENCLOSE_MCON_ONE_WAY);

    // even rows are the source, odd rows the drain
    let rows: Vec<Rect> = layout.rows.iter().map(|r| r.transformed(&place)).collect();
    for (terminal, net, x) in [(0, source, first), (1, drain, second)] {
        let picked: Vec<&Rect> = rows.iter().skip(terminal).step_by(2).collect();
        let (bottom, _) = reach(&mut tile.rects, &picked, x);
        let from = if net == rail { 0 } else { bottom - MET1_ENCLOSE_MCON_ONE_WAY };
        tile.stub(net, x, from);
    }
    Ok(tile)
}

// MIM tiles: the plate keeps half of capm.2b from the sides, and the top plate's landing clears the
// bottom plate by the capm.11 distance that Magic checks against unrelated met3
const MIM_HALO: i32 = BOTTOM_PLATE_SPACE / 2;
const PLATE_TAB: i32 = 700;
const LANDING: i32 = 500;
const LANDING_MET4: i32 = VIA3_SIZE + 2 * MET4_ENCLOSE_VIA3;
const STACK_MET2: i32 = VIA2_SIZE + 2 * MET2_ENCLOSE_VIA2_ONE_WAY;

/// A MIM capacitor with its bottom plate on the left pin and its top plate on the right pin.
pub fn mim_tile(name: &str, size: Mim, top_net: &str, bottom_net: &str) -> Tile {
    let capm_w = to_grid(size.w);
    let capm_h = to_grid(size.l);
    let plate_x0 = MIM_HALO;
    let capm_x = plate_x0 + PLATE_TAB + MET3_ENCLOSE_CAPM;
    let capm_y = MIM_HALO + MET3_ENCLOSE_CAPM;
    let plate_x1 = capm_x + capm_w + MET3_ENCLOSE_CAPM;
    let capm_top = capm_y + capm_h;
    let landing_y = capm_top + CAPM_TO_MET3 + LANDING / 2;
    let width = round_up(plate_x1 + MIM_HALO);
    let height = round_up(landing_y + LANDING / 2 + 700);
    let mut tile = Tile::new(name, width, height);

    let (rects, cover) = devices::mim(size, capm_x, capm_y);
    tile.rects.extend(rects);
    tile.rects.push(Rect::new(MET3, plate_x0, MIM_HALO, plate_x1, capm_top + MET3_ENCLOSE_CAPM));

    // bottom plate down to met1 through the tab at the left
    let tab_x = plate_x0 + PLATE_TAB / 2;
    let tab_y = capm_y + capm_h / 2;
    tile.rects.extend(stack(tab_x, tab_y));
    tile.stub(bottom_net, tab_x, tab_y - VIA1_SIZE / 2 - MET1_ENCLOSE_VIA1_ONE_WAY);

    // top plate up on met4 to its landing, then down to met1
    let land_x = (cover.x0 + cover.x1) / 2;
    let half = LANDING_MET4 / 2;
    tile.rects.push(Rect::new(MET4, land_x - half, cover.y1 - half, land_x + half, landing_y + half));
    tile.rects.push(Rect::centred(MET3, land_x, landing_y, LANDING, LANDING));
    tile.rects.push(Rect::centred(VIA3, land_x, landing_y, VIA3_SIZE, VIA3_SIZE));
    tile.rects.extend(stack(land_x, landing_y));
    tile.stub(top_net, land_x, landing_y - VIA1_SIZE / 2 - MET1_ENCLOSE_VIA1_ONE_WAY);
    tile
}

/// via1 and via2 at (x, y) with the met2 between.
fn stack(x: i32, y: i32) -> Vec<Rect> {
    vec![
        Rect::centred(VIA1, x, y, VIA1_SIZE, VIA1_SIZE),
        Rect::centred(MET2, x, y, STACK_MET2, STACK_MET2),
        Rect::centred(VIA2, x, y, VIA2_SIZE, VIA2_SIZE),
    ]
}

fn round_up(nm: i32) -> i32 {
    (nm + 2 * GRID - 1) / (2 * GRID) * (2 * GRID)
}

// groups of different wells and implants keep this apart (psd.2 across the corner where the bands meet)
const GROUP_GAP: i32 = 400;

// the front end's gates in signal order, by the name prefixes that the netlist writer gives their devices
const GATES: [&str; 13] = ["CL", "SL", "GI", "GN", "H1", "MG", "TI", "OSS", "OSR", "PD", "OSD", "MPD", "RPD"];

/// The gate a thin device, a capacitor or a resistor belongs to: the longest prefix of its name in `gates`.
fn gate_of<'a>(name: &str, gates: &[&'a str]) -> Option<&'a str> {
    gates.iter().filter(|prefix| name.starts_with(*prefix)).max_by_key(|prefix| prefix.len()).copied()
}

/// Tiles of the thin devices, capacitors and small resistors of `all`, gate by gate in the order of `gates`:
/// each gate's n devices, then its p devices, each run behind its own rail tie, then its capacitors and resistors.
/// `all` may hold other devices, such as thick-oxide ones and the quench resistor, which the caller places.
pub fn gate_slots(cell: &str, all: &[Device], gates: &[&str]) -> Result<Vec<Slot>, Error> {
    let thin: Vec<&Device> = all.iter().filter(|d| d.model == NFET || d.model == PFET).collect();
    let sizes: Vec<MosSize> = thin.iter().map(|d| d.mos_size()).collect::<Result<_, _>>()?;
    let height = thin_height(&sizes);
    let mut slots = Vec::new();
    let mut previous: Option<bool> = None;
    for prefix in gates {
        let members: Vec<&Device> = all.iter().filter(|d| gate_of(&d.name, gates) == Some(*prefix)).collect();
        for p_type in [false, true] {
            let run: Vec<&&Device> =
                members.iter().filter(|d| d.model == if p_type { PFET } else { NFET }).collect();
            if run.is_empty() {
                continue;
            }
            let rail = if p_type { "VDD" } else { "VSS" };
            if !run.iter().any(|d| d.nets[2] == rail) {
                return error(format!("{}: the {} devices of {} have no source on {} to tie their band", cell, if p_type { "p" } else { "n" }, prefix, rail));
            }
            for (index, device) in run.iter().enumerate() {
                let gap = if index == 0 && previous.is_some() { GROUP_GAP } else { 0 };
                slots.push(Slot { tile: thin_tile(device, p_type, height, rail)?, gap });
            }
            previous = Some(p_type);
        }
        for device in members.iter().filter(|d| d.model == MIM) {
            let size = Mim { w: device.param("W")?, l: device.param("L")? };
            slots.push(Slot { tile: mim_tile(&device.name, size, &device.nets[0], &device.nets[1]), gap: 0 });
            previous = None;
        }
        for device in members.iter().filter(|d| d.model.contains("__res_")) {
            let tile = poly_resistor(&device.name, &device.model, device.param("L")?, 0, [&device.nets[0], &device.nets[1]])?;
            slots.push(Slot { tile, gap: GROUP_GAP });
            previous = None;
        }
    }
    Ok(slots)
}

/// Thick-oxide devices of one polarity whose body is `ring`, as one guard-ringed group.
fn group(name: &str, devices: &[&Device], polarity: Polarity, ring: &str) -> Result<Option<Group>, Error> {
    let mut members = Vec::new();
    for device in devices.iter().filter(|d| d.model == polarity.model() && d.nets[3] == ring) {
        let mos = Mos { w: device.param("W")?, l: device.param("L")?, nf: device.param("nf")?.round() as u32 };
        members.push(HvDevice::new(&device.name, &device.nets[0], &device.nets[1], &device.nets[2], mos));
    }
    Ok((!members.is_empty()).then(|| Group { name: name.to_string(), polarity, ring: ring.to_string(), devices: members }))
}

/// The front end's thick-oxide devices in their rings: MQ and SP on VHV, MCL, SN and LN on VSS, LP on VDD.
fn thick_groups(all: &[Device]) -> Result<Vec<Group>, Error> {
    let thick: Vec<&Device> = all.iter().filter(|d| d.model == NFET_HV || d.model == PFET_HV).collect();
    let groups: Vec<Group> = [
        group("HVQ", &thick, Polarity::P, "VHV")?,
        group("HVN", &thick, Polarity::N, "VSS")?,
        group("HVL", &thick, Polarity::P, "VDD")?,
    ]
    .into_iter()
    .flatten()
    .collect();
    let grouped: usize = groups.iter().map(|g| g.devices.len()).sum();
    if grouped != thick.len() {
        return error(format!("{}: a thick-oxide device has a body on no ring's net", NAME));
    }
    Ok(groups)
}

/// The thick-oxide groups as the front end's netlist gives them, for the row and for the test cells.
pub fn hv_groups(config: &Config) -> Result<Vec<Group>, Error> {
    let deck = crate::netlist::cell_deck(config, NAME)?;
    thick_groups(&devices(&deck, NAME)?)
}

/// The front end's tiles in row order, each with the gap before it: the quench resistor and the
/// thick-oxide groups, the thin devices of each polarity behind their rail ties, R_PD and the capacitors.
pub fn slots(config: &Config) -> Result<Vec<Slot>, Error> {
    let deck = crate::netlist::cell_deck(config, NAME)?;
    let all = devices(&deck, NAME)?;
    let of = |model: &str| all.iter().filter(|d| d.model == model).collect::<Vec<&Device>>();
    let (thin_n, thin_p, mims) = (of(NFET), of(PFET), of(MIM));
    let resistors: Vec<&Device> = all.iter().filter(|d| d.model.contains("__res_")).collect();
    let placed = thin_n.len() + thin_p.len() + mims.len() + resistors.len() + of(NFET_HV).len() + of(PFET_HV).len();
    if placed != all.len() {
        return error(format!("{}: {} of {} devices have no tile", NAME, all.len() - placed, all.len()));
    }

    let mut slots = Vec::new();
    let resistor = |device: &Device, bends: u32| -> Result<Tile, Error> {
        poly_resistor(&device.name, &device.model, device.param("L")?, bends, [&device.nets[0], &device.nets[1]])
    };
    let quench = resistors.iter().find(|d| d.model.contains("xhigh")).ok_or_else(|| Error(format!("{}: no quench resistor", NAME)))?;
    slots.push(Slot { tile: resistor(quench, 0)?, gap: 0 });

    let groups = thick_groups(&all)?;
    for group in &groups {
        slots.push(Slot { tile: hv_group(group)?, gap: 0 });
    }

    slots.extend(gate_slots(NAME, &all, &GATES)?);
    let unplaced: Vec<&str> = all
        .iter()
        .filter(|d| (d.model == NFET || d.model == PFET || d.model == MIM || !std::ptr::eq(*d, *quench) && d.model.contains("__res_")) && gate_of(&d.name, &GATES).is_none())
        .map(|d| d.name.as_str())
        .collect();
    if !unplaced.is_empty() {
        return error(format!("{}: no gate in the row for {}", NAME, unplaced.join(", ")));
    }
    Ok(slots)
}

pub fn frontend(config: &Config) -> Result<(Cell, RowPlan), Error> {
    routed_row(NAME, slots(config)?, &PORTS, &MET4_PORTS)
}
