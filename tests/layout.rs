use towl::config::{Config, Mim, Mos};
use towl::layout::devices::{mim, mos, MosSize};
use towl::layout::shapes::{flatten, Cell, Rect};
use towl::layout::hv::*;
use towl::layout::tile::{Tile, PIN_WIDTH, TOP_CLEAR};
use towl::pdk::layers::{CAPM, DIFF, HVI, LICON, MET1, MET2, NWELL, POLY, TAP};
use towl::pdk::rules::{GRID, LICON_SIZE, LICON_SPACE, MET2_SPACE};

fn netlist_size(deck: &str, device: &str) -> (f64, f64) {
    let line = deck.lines().find(|line| line.starts_with(&format!("X{} ", device))).expect("device line");
    let value = |key: &str| -> f64 {
        let field = line.split_whitespace().find(|field| field.starts_with(key)).expect("parameter");
        field[key.len()..].parse().unwrap()
    };
    (value("W="), value("L="))
}

fn gate_area_um2(size: MosSize) -> f64 {
    let layout = mos(size);
    let gates: i64 = layout.gates.iter().map(|gate| gate.intersection(&layout.diff.on(POLY)).unwrap().area()).sum();
    gates as f64 * 1e-6
}

#[test]
fn gate_area_matches_the_netlist() {
    let mut config = Config::default_config();
    config.line.unit.switch_n = Mos { w: 0.42, l: 0.15, nf: 1 };
    let deck = towl::netlist::delay_unit(&config);
    let (w, l) = netlist_size(&deck, "MN");
    let drawn = gate_area_um2(MosSize::from_config(config.line.unit.switch_n));
    assert!((drawn - w * l).abs() < 1e-9, "drawn {} um2, netlist {} um2", drawn, w * l);
}

#[test]
fn two_fingers_give_two_half_gates() {
    let size = MosSize::from_config(Mos { w: 2.0, l: 0.5, nf: 2 });
    let layout = mos(size);
    assert_eq!(layout.gates.len(), 2);
    for gate in &layout.gates {
        let over_diff = gate.intersection(&layout.diff.on(POLY)).unwrap();
        assert_eq!(over_diff.width(), 1000);
        assert_eq!(over_diff.height(), 500);
    }
    assert!(layout.rects.iter().any(|r| r.layer == DIFF));
}

#[test]
fn capm_is_w_by_l() {
    let (rects, _) = mim(Mim { w: 4.0, l: 3.5 }, 1000, 2000);
    let capm: Vec<_> = rects.iter().filter(|r| r.layer == CAPM).collect();
    assert_eq!(capm.len(), 1);
    assert_eq!((capm[0].width(), capm[0].height()), (4000, 3500));
}

fn every_cell(config: &Config) -> Vec<(String, Vec<Cell>)> {
    towl::DRAWN.iter().map(|&name| (name.to_string(), towl::layout::cells(config, name).unwrap())).collect()
}

#[test]
fn shapes_and_placements_on_grid() {
    let config = Config::default_config();
    for (name, cells) in every_cell(&config) {
        for cell in &cells {
            for r in &cell.rects {
                assert!([r.x0, r.y0, r.x1, r.y1].iter().all(|v| v % GRID == 0), "{}: {:?} off grid", name, r);
            }
            for label in &cell.labels {
                assert!(label.x % GRID == 0 && label.y % GRID == 0, "{}: label {} off grid", name, label.text);
            }
            for instance in &cell.instances {
                assert!(instance.transform.dx % GRID == 0 && instance.transform.dy % GRID == 0);
            }
        }
        let top = cells.iter().find(|c| c.name == name).unwrap();
        assert!(flatten(top, &cells).iter().all(|r| r.x0 % GRID == 0 && r.y1 % GRID == 0));
    }
}

#[test]
fn port_labels_are_the_netlist_ports() {
    let config = Config::default_config();
    for (name, cells) in every_cell(&config) {
        let top = cells.iter().find(|c| c.name == name).unwrap();
        let mut labels: Vec<&str> = top.labels.iter().map(|label| label.text.as_str()).collect();
        labels.sort();
        labels.dedup();
        assert_eq!(labels.len(), top.labels.len(), "{}: a port is labelled twice", name);
        let deck = towl::netlist::cell_deck(&config, &name).unwrap();
        let header = deck.lines().filter(|line| line.starts_with(".subckt")).last().unwrap();
        let mut ports: Vec<&str> = header.split_whitespace().skip(2).collect();
        ports.sort();
        assert_eq!(labels, ports, "{}", name);
    }
}

fn line_config(taps: &[u32], units: u32) -> Config {
    let mut config = Config::default_config();
    config.line.taps = taps.to_vec();
    config.line.units = units;
    config.validate().unwrap();
    config
}

/// Pairs of met2 rectangles on separate met2 islands that lie closer than the m2.2 space.
fn met2_space_errors(rects: &[Rect]) -> Vec<(Rect, Rect)> {
    let met2: Vec<Rect> = rects.iter().filter(|r| r.layer == MET2).copied().collect();
    let gaps = |a: &Rect, b: &Rect| {
        let dx = i64::from(a.x0.max(b.x0) - a.x1.min(b.x1));
        let dy = i64::from(a.y0.max(b.y0) - a.y1.min(b.y1));
        (dx, dy)
    };

    // islands of touching rectangles
    let mut parent: Vec<usize> = (0..met2.len()).collect();
    fn root(parent: &mut [usize], mut i: usize) -> usize {
        while parent[i] != i {
            parent[i] = parent[parent[i]];
            i = parent[i];
        }
        i
    }
    for i in 0..met2.len() {
        for j in i + 1..met2.len() {
            let (dx, dy) = gaps(&met2[i], &met2[j]);
            if dx <= 0 && dy <= 0 {
                let (a, b) = (root(&mut parent, i), root(&mut parent, j));
                parent[a] = b;
            }
        }
    }

    let space = i64::from(MET2_SPACE);
    let mut errors = Vec::new();
    for i in 0..met2.len() {
        for j in i + 1..met2.len() {
            if root(&mut parent, i) == root(&mut parent, j) {
                continue;
            }
            let (dx, dy) = gaps(&met2[i], &met2[j]);
            let (dx, dy) = (dx.max(0), dy.max(0));
            if dx * dx + dy * dy < space * space {
                errors.push((met2[i], met2[j]));
            }
        }
    }
    errors
}

fn line_met2_errors(config: &Config) -> Vec<(Rect, Rect)> {
    let cells = towl::layout::cells(config, towl::layout::line::NAME).unwrap();
    let top = cells.iter().find(|c| c.name == towl::layout::line::NAME).unwrap();
    met2_space_errors(&flatten(top, &cells))
}

#[test]
fn line_met2_keeps_its_space() {
    let cases: [(&[u32], u32); 5] = [
        (&[22, 26, 28, 32, 36, 42, 48, 54], 55),
        (&[10, 12, 14, 24, 26, 28, 40, 42], 70),
        (&[14, 16, 28, 30, 32, 44, 46, 48], 60),
        (&[2, 4, 6, 16, 18, 30, 32, 40], 56),
        (&[2, 4, 6, 8, 10, 12, 14, 16], 17),
    ];
    for (taps, units) in cases {
        let errors = line_met2_errors(&line_config(taps, units));
        assert!(
            errors.is_empty(),
            "taps {:?}, {} units: {} m2.2 errors, first {:?}",
            taps,
            units,
            errors.len(),
            errors[0]
        );
    }
}

fn hv_tiles(config: &Config) -> Vec<(Group, Tile)> {
    towl::layout::frontend::hv_groups(config).unwrap().into_iter().map(|group| { let tile = hv_group(&group).unwrap(); (group, tile) }).collect()
}

fn is_stub(tile: &Tile, r: &Rect) -> bool {
    r.layer == MET1 && r.width() == PIN_WIDTH && r.y1 == tile.height && tile.pins.iter().any(|pin| pin.x - PIN_WIDTH / 2 == r.x0)
}

#[test]
fn hv_groups_keep_the_tile_contract() {
    let config = Config::default_config();
    for (group, tile) in hv_tiles(&config) {
        tile.check_pins().unwrap();
        assert_eq!(tile.pins.iter().filter(|pin| pin.net == group.ring).count(), 1, "{}: one ring pin", tile.name);
        let halo = match group.polarity {
            Polarity::N => HALO_N,
            Polarity::P => HALO_P,
        };
        for r in &tile.rects {
            assert!(r.x0 >= 0 && r.y0 >= 0 && r.x1 <= tile.width && r.y1 <= tile.height, "{}: {:?} outside", tile.name, r);
            assert_ne!(r.layer, MET2, "{}", tile.name);
            if is_stub(&tile, r) {
                continue;
            }
            assert!(r.layer != MET1 || r.y1 <= tile.height - TOP_CLEAR, "{}: met1 {:?} in the top band", tile.name, r);
            let clear = r.x0.min(r.y0).min(tile.width - r.x1).min(tile.height - r.y1);
            assert!(clear >= halo, "{}: {:?} inside the {} nm halo", tile.name, r, halo);
        }
        let marker = if group.polarity == Polarity::P { NWELL } else { HVI };
        let well = tile.rects.iter().find(|r| r.layer == marker).unwrap();
        assert_eq!((well.x0, tile.width - well.x1), (halo, halo), "{}", tile.name);
    }
}

#[test]
fn hv_wells_and_marker_enclose_the_devices() {
    let config = Config::default_config();
    for (group, tile) in hv_tiles(&config) {
        let hvi = tile.rects.iter().find(|r| r.layer == HVI).unwrap();
        assert!(hvi.width() >= HVI_WIDTH && hvi.height() >= HVI_WIDTH);
        let nwell = tile.rects.iter().find(|r| r.layer == NWELL);
        assert_eq!(nwell.is_some(), group.polarity == Polarity::P, "{}", tile.name);
        for r in tile.rects.iter().filter(|r| r.layer == DIFF || r.layer == TAP) {
            let inside = |outer: &Rect, by: i32| outer.grown(-by).intersection(r).map(|part| part.on(r.layer)) == Some(*r);
            assert!(inside(hvi, HVI_ENCLOSE_DIFF), "{}: {:?} near the hvi edge", tile.name, r);
            if let Some(nwell) = nwell {
                let enclosure = if r.layer == DIFF { NWELL_ENCLOSE_HV_PDIFF } else { NWELL_ENCLOSE_HV_NTAP };
                assert!(inside(nwell, enclosure), "{}: {:?} near the n-well edge", tile.name, r);
            }
        }
    }
}

/// Gates of a tile, poly over diffusion, from left to right.
fn gates(tile: &Tile) -> Vec<Rect> {
    let mut out = Vec::new();
    for poly in tile.rects.iter().filter(|r| r.layer == POLY) {
        for diff in tile.rects.iter().filter(|r| r.layer == DIFF) {
            out.extend(poly.intersection(diff));
        }
    }
    out.sort_by_key(|gate| gate.x0);
    out.dedup();
    out
}

#[test]
fn hv_gates_are_the_netlist_sizes() {
    let config = Config::default_config();
    let deck = towl::netlist::cell_deck(&config, "towl_frontend").unwrap();
    for (group, tile) in hv_tiles(&config) {
        let drawn = gates(&tile);
        assert_eq!(drawn.len(), group.devices.len(), "{}", tile.name);
        for (device, gate) in group.devices.iter().zip(&drawn) {
            let (w, l) = netlist_size(&deck, &device.name);
            assert_eq!((gate.height(), gate.width()), ((w * 1000.0).round() as i32, (l * 1000.0).round() as i32), "{}", device.name);
        }
    }
}

#[test]
fn hv_test_cells_carry_the_front_end_lines() {
    let config = Config::default_config();
    let frontend = towl::netlist::cell_deck(&config, "towl_frontend").unwrap();
    let mut found = 0;
    for cell in ["towl_test_hvn", "towl_test_hvp"] {
        let deck = towl::netlist::cell_deck(&config, cell).unwrap();
        for line in deck.lines().filter(|line| line.starts_with('X')) {
            assert!(frontend.lines().any(|other| other == line), "{}: {} is not in the front end", cell, line);
            found += 1;
        }
    }
    let hv = frontend.lines().filter(|line| line.contains("g5v0d10v5")).count();
    assert_eq!((found, hv), (7, 7));
}

#[test]
fn hv_n_group_size_from_the_rules() {
    // ring 700 + 180 + 410 (tap) + 370 in from each side; 0.5 um gates with 65 nm to their contacts,
    // so each of MCL, SN, LN and LG is 2 * (60 + 170 + 65) + 500 = 1090 wide, 300 apart; LG's 3360 of
    // diffusion, then 235 + 170 + 235 to the ring for the gate contact
    let config = Config::default_config();
    let tiles = hv_tiles(&config);
    let (_, tile) = tiles.iter().find(|(group, _)| group.polarity == Polarity::N).unwrap();
    assert_eq!((tile.width, tile.height), (2 * 1660 + 4 * 1090 + 3 * 300, 1660 + 3360 + 640 + 410 + 180 + 700));
}

fn custom(polarity: Polarity, source: &str, mos: Mos) -> Result<Tile, towl::config::Error> {
    let ring = if polarity == Polarity::N { "VSS" } else { "VDD" };
    let device = HvDevice::new("M", "D", "G", source, mos);
    hv_group(&Group { name: "g".into(), polarity, ring: ring.into(), devices: vec![device] })
}

#[test]
fn hv_limits_and_fingers() {
    assert!(custom(Polarity::N, "VSS", Mos { w: 0.42, l: 0.5, nf: 1 }).is_ok());
    assert!(custom(Polarity::N, "VSS", Mos { w: 0.42, l: 0.495, nf: 1 }).is_err());
    assert!(custom(Polarity::P, "VDD", Mos { w: 0.415, l: 0.5, nf: 1 }).is_err());
    assert!(custom(Polarity::P, "S", Mos { w: 1.0, l: 0.5, nf: 1 }).is_ok());
    assert!(custom(Polarity::P, "S", Mos { w: 1.0, l: 0.5, nf: 2 }).is_err());

    let tile = custom(Polarity::P, "VDD", Mos { w: 3.0, l: 0.6, nf: 3 }).unwrap();
    let drawn = gates(&tile);
    assert_eq!(drawn.len(), 3);
    assert!(drawn.iter().all(|gate| (gate.height(), gate.width()) == (1000, 600)));
    let nets: Vec<&str> = tile.pins.iter().map(|pin| pin.net.as_str()).collect();
    assert_eq!(nets, ["VDD", "G", "D"]);
}

#[test]
fn hv_ring_is_contacted_all_round() {
    let config = Config::default_config();
    for (_, tile) in hv_tiles(&config) {
        let taps: Vec<&Rect> = tile.rects.iter().filter(|r| r.layer == TAP).collect();
        let cuts: Vec<(i32, i32)> = tile
            .rects
            .iter()
            .filter(|r| r.layer == LICON && taps.iter().any(|tap| tap.intersection(r).is_some()))
            .map(|r| r.centre())
            .collect();
        let x0 = cuts.iter().map(|c| c.0).min().unwrap();
        let x1 = cuts.iter().map(|c| c.0).max().unwrap();
        let y0 = cuts.iter().map(|c| c.1).min().unwrap();
        let y1 = cuts.iter().map(|c| c.1).max().unwrap();
        let (across, up) = (x1 - x0, y1 - y0);

        // position of each cut along the centre line, counter-clockwise from the lower left corner
        let mut along: Vec<i32> = cuts
            .iter()
            .map(|&(x, y)| match (x, y) {
                (x, y) if y == y0 => x - x0,
                (x, y) if x == x1 => across + y - y0,
                (x, y) if y == y1 => across + up + x1 - x,
                (_, y) => 2 * across + up + y1 - y,
            })
            .collect();
        along.sort();
        for corner in [0, across, across + up, 2 * across + up] {
            assert!(along.contains(&corner), "{}: no cut on a corner", tile.name);
        }
        along.push(along[0] + 2 * (across + up));
        let gap = along.windows(2).map(|pair| pair[1] - pair[0] - LICON_SIZE).max().unwrap();
        assert!(gap <= 340 && gap >= LICON_SPACE, "{}: ring cuts {} nm apart", tile.name, gap);
    }
}
mod resistor {
    use towl::config::Config;
    use towl::layout::resistor::{self, poly_resistor, CORNER_SQUARES, HALO, PRES_TO_MV_NDIFF, SLOT_LENGTH, SLOT_WIDTH};
    use towl::layout::shapes::Rect;
    use towl::layout::tile::{Tile, PIN_WIDTH, TOP_CLEAR};
    use towl::pdk::layers::{LI, LICON, MET1, MET2, NPC, POLY, POLY_RES, PSDM, RPM, URPM};
    use towl::pdk::rules::{IMPLANT_SPACE, LI_SPACE, MET1_SPACE, NPC_WIDTH};

    const RQ: &str = "sky130_fd_pr__res_xhigh_po_0p69";
    const RPD: &str = "sky130_fd_pr__res_high_po_0p35";

    fn shapes(tile: &Tile, layer: towl::pdk::layers::Layer) -> Vec<Rect> {
        tile.rects.iter().filter(|r| r.layer == layer).copied().collect()
    }

    /// Every shape of RQ and of RPD, short and long, with its bends, width and length in nm.
    fn every_shape() -> Vec<(Tile, u32, i32, i32)> {
        let mut tiles = Vec::new();
        for (model, length, width) in [(RQ, 26_390, 690), (RPD, 1700, 350), (RPD, 12_000, 350)] {
            for bends in 0..=2 {
                let tile = poly_resistor("towl_r", model, f64::from(length) / 1000.0, bends, ["A", "B"]).unwrap();
                tiles.push((tile, bends, width, length));
            }
        }
        tiles
    }

    #[test]
    fn tiles_keep_the_contract() {
        let tiles = every_shape();
        assert_eq!(tiles.len(), 9);
        for (tile, bends, _, _) in &tiles {
            tile.check_pins().unwrap();
            assert_eq!(tile.pins.len(), 2);
            assert!(shapes(tile, MET2).is_empty());
            for r in &tile.rects {
                assert!(r.x0 >= 0 && r.y0 >= 0 && r.x1 <= tile.width && r.y1 <= tile.height, "{} bends: {:?} outside", bends, r);
            }

            // near the top, met1 only in the stubs
            for r in shapes(tile, MET1).iter().filter(|r| r.y1 > tile.height - TOP_CLEAR) {
                let stub = tile.pins.iter().any(|pin| r.x0 == pin.x - PIN_WIDTH / 2 && r.width() == PIN_WIDTH && r.y1 == tile.height);
                assert!(stub, "{} bends: met1 {:?} near the top edge", bends, r);
            }

            // the halo against a neighbour's shapes at or near the shared side
            let least = [
                (POLY, PRES_TO_MV_NDIFF - 140),
                (RPM, HALO),
                (URPM, HALO),
                (PSDM, IMPLANT_SPACE),
                (NPC, NPC_WIDTH / 2),
                (LI, LI_SPACE),
                (MET1, MET1_SPACE),
            ];
            for (layer, space) in least {
                for r in shapes(tile, layer) {
                    assert!(r.x0 >= space && tile.width - r.x1 >= space, "{} bends: {:?} within {} nm of a side", bends, r, space);
                }
            }
        }
    }

    #[test]
    fn magic_reads_the_sized_length() {
        // Magic counts a corner square as half a square, so each bend is drawn half a width longer on the centre line
        assert_eq!(CORNER_SQUARES, -0.5);
        for (tile, bends, width, length) in every_shape() {
            let area: i64 = shapes(&tile, POLY_RES).iter().map(Rect::area).sum();
            let centre_line = area / i64::from(width);
            assert_eq!(centre_line, i64::from(length) + i64::from(bends) * i64::from(width) / 2, "{} bends", bends);
        }
    }

    #[test]
    fn heads_hold_one_slot_each_at_the_body_ends() {
        for (tile, bends, width, _) in every_shape() {
            let slots = shapes(&tile, LICON);
            assert_eq!(slots.len(), 2);
            let bodies = shapes(&tile, POLY_RES);
            for slot in &slots {
                let (short, long) = (slot.width().min(slot.height()), slot.width().max(slot.height()));
                assert_eq!((short, long), (SLOT_WIDTH, SLOT_LENGTH));
                assert!(shapes(&tile, POLY).iter().any(|p| p.x0 <= slot.x0 && p.x1 >= slot.x1 && p.y0 <= slot.y0 && p.y1 >= slot.y1));
                // the slot starts where the body marker ends and never enters it
                assert!(bodies.iter().all(|b| b.intersection(slot).is_none()));
                let touches = bodies.iter().any(|b| {
                    let touching_x = (b.x1 == slot.x0 || b.x0 == slot.x1) && b.y0 < slot.y1 && slot.y0 < b.y1;
                    let touching_y = (b.y1 == slot.y0 || b.y0 == slot.y1) && b.x0 < slot.x1 && slot.x0 < b.x1;
                    touching_x || touching_y
                });
                assert!(touches, "{} bends: slot {:?} away from the body", bends, slot);
            }
            for body in &bodies {
                assert!(body.width() == width || body.height() == width || bends == 2);
            }
        }
    }

    #[test]
    fn rejects_what_it_cannot_draw() {
        assert!(poly_resistor("r", "sky130_fd_pr__res_generic_po", 5.0, 0, ["A", "B"]).is_err());
        assert!(poly_resistor("r", "sky130_fd_pr__res_xhigh_po_1p41", 5.0, 0, ["A", "B"]).is_err());
        assert!(poly_resistor("r", RQ, 26.39, 3, ["A", "B"]).is_err());
        assert!(poly_resistor("r", RQ, 1.0, 1, ["A", "B"]).is_err());
        assert!(poly_resistor("r", RQ, 1.7, 2, ["A", "B"]).is_err());
        assert!(poly_resistor("r", RQ, 1.9, 2, ["A", "B"]).is_ok());
    }

    #[test]
    fn test_cells_draw_the_netlist_lengths() {
        let config = Config::default_config();
        for (cell, tile) in [(resistor::TEST_RPD, resistor::test_rpd(&config).unwrap()), (resistor::TEST_RQ, resistor::test_rq(&config).unwrap())] {
            let deck = towl::netlist::cell_deck(&config, cell).unwrap();
            let line = deck.lines().find(|line| line.starts_with('X')).unwrap();
            let length: f64 = line.split_whitespace().find_map(|field| field.strip_prefix("L=")).unwrap().parse().unwrap();
            let bends = if cell == resistor::TEST_RQ { 1 } else { 0 };
            let width = if cell == resistor::TEST_RQ { 690 } else { 350 };
            let area: i64 = shapes(&tile, POLY_RES).iter().map(Rect::area).sum();
            let magic_nm = area / width - bends * width / 2;
            assert_eq!(magic_nm, (length * 1000.0).round() as i64, "{}", cell);
        }
    }
}
