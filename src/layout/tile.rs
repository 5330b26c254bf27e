use super::shapes::{Cell, Rect};
use crate::pdk::layers::MET1;

// pins: met1 stubs this wide, centred on the pin's x, at least this far from a tile's sides and from each other
pub const PIN_WIDTH: i32 = 260;
pub const PIN_MARGIN: i32 = 200;
pub const PIN_PITCH: i32 = 400;
// no met2 and no met1 other than the stubs this close to a tile's top edge
pub const TOP_CLEAR: i32 = 500;

/// A terminal of a tile: a met1 stub of PIN_WIDTH centred on `x` that reaches the tile's top edge.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pin {
    pub net: String,
    pub x: i32,
}

/// One piece of a routed row: a device group, a resistor or a capacitor with its own implants, wells and taps,
/// drawn in [0, width] x [0, height]. Tiles are placed side by side with their top edges on one line and
/// the router joins their pins on met2 tracks above that line.
///
/// A tile must be legal next to any neighbour that keeps the same contract, so it keeps every shape at least
/// half a spacing rule from its sides (PIN_MARGIN for the stubs), or its full halo where its wells or implants
/// differ from a plain p-substrate neighbour.
#[derive(Debug, Clone, Default)]
pub struct Tile {
    pub name: String,
    pub rects: Vec<Rect>,
    pub width: i32,
    pub height: i32,
    pub pins: Vec<Pin>,
}

impl Tile {
    pub fn new(name: &str, width: i32, height: i32) -> Tile {
        Tile { name: name.to_string(), width, height, ..Default::default() }
    }

    /// A met1 stub from `y0` up to the top edge at `x`, with its pin.
    pub fn stub(&mut self, net: &str, x: i32, y0: i32) {
        self.rects.push(Rect::new(MET1, x - PIN_WIDTH / 2, y0, x - PIN_WIDTH / 2 + PIN_WIDTH, self.height));
        self.pins.push(Pin { net: net.to_string(), x });
    }

    /// Pin positions against the contract: distinct, spaced and clear of the sides.
    pub fn check_pins(&self) -> Result<(), String> {
        let mut xs: Vec<i32> = self.pins.iter().map(|pin| pin.x).collect();
        xs.sort();
        if let (Some(&first), Some(&last)) = (xs.first(), xs.last()) {
            if first < PIN_MARGIN || last > self.width - PIN_MARGIN {
                return Err(format!("{}: a pin lies closer than {} nm to a side", self.name, PIN_MARGIN));
            }
        }
        if xs.windows(2).any(|pair| pair[1] - pair[0] < PIN_PITCH) {
            return Err(format!("{}: two pins lie closer than {} nm", self.name, PIN_PITCH));
        }
        Ok(())
    }

    /// The tile as a cell of its own, each pin labelled at its stub's top end, for test cells.
    pub fn to_cell(&self) -> Cell {
        let mut cell = Cell::new(&self.name);
        cell.add_all(self.rects.iter().copied());
        for pin in &self.pins {
            let top = Rect::new(MET1, pin.x - PIN_WIDTH / 2, self.height - 300, pin.x - PIN_WIDTH / 2 + PIN_WIDTH, self.height);
            cell.port(&pin.net, top);
        }
        cell
    }
}
