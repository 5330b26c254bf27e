use towl::layout::route::{routed_row, Slot, TRACK_PITCH};
use towl::layout::shapes::Rect;
use towl::layout::tile::{Tile, PIN_PITCH};
use towl::pdk::layers::{MET2, VIA1};

/// A tile with one stub per net, `PIN_PITCH` apart from 200 nm.
fn tile(name: &str, nets: &[&str]) -> Tile {
    let width = 400 + PIN_PITCH * nets.len() as i32;
    let mut tile = Tile::new(name, width, 2000);
    for (index, net) in nets.iter().enumerate() {
        tile.stub(net, 400 + PIN_PITCH * index as i32, 500);
    }
    tile
}

fn slots(tiles: Vec<Tile>) -> Vec<Slot> {
    tiles.into_iter().map(|tile| Slot { tile, gap: 0 }).collect()
}

#[test]
fn a_net_gets_one_track_and_a_via_per_pin() {
    let (cell, plan) = routed_row("row", slots(vec![tile("a", &["N", "P"]), tile("b", &["N", "P"])]), &["P"], &[]).unwrap();
    assert_eq!(plan.vias["N"].len(), 2);
    assert_eq!(plan.vias["P"].len(), 2);
    assert_ne!(plan.tracks["N"], plan.tracks["P"]);
    let vias = cell.rects.iter().filter(|r| r.layer == VIA1).count();
    assert_eq!(vias, 4);
    let port = cell.labels.iter().find(|label| label.text == "P").expect("port label");
    assert_eq!(port.y, plan.tracks["P"]);
}

#[test]
fn nets_apart_share_a_track_and_overlapping_nets_do_not() {
    // A spans the first two tiles, B the last two, C the middle ones
    let tiles = vec![tile("t1", &["A"]), tile("t2", &["A", "C"]), tile("t3", &["C", "B"]), tile("t4", &["B"])];
    let (_, plan) = routed_row("row", slots(tiles), &[], &[]).unwrap();
    assert_ne!(plan.tracks["A"], plan.tracks["C"]);
    assert_ne!(plan.tracks["B"], plan.tracks["C"]);
    assert_eq!(plan.tracks["A"], plan.tracks["B"]);

    // the same nets listed the other way round
    let tiles = vec![tile("t1", &["B"]), tile("t2", &["B", "C"]), tile("t3", &["C", "A"]), tile("t4", &["A"])];
    let (_, plan) = routed_row("row", slots(tiles), &[], &[]).unwrap();
    assert_eq!(plan.tracks["A"], plan.tracks["B"]);
    assert_ne!(plan.tracks["A"], plan.tracks["C"]);
}

#[test]
fn tracks_keep_their_pitch() {
    let tiles = vec![tile("t1", &["A", "B", "C"]), tile("t2", &["C", "B", "A"])];
    let (cell, plan) = routed_row("row", slots(tiles), &[], &[]).unwrap();
    let mut ys: Vec<i32> = plan.tracks.values().copied().collect();
    ys.sort();
    assert!(ys.windows(2).all(|pair| pair[1] - pair[0] >= TRACK_PITCH));
    let met2: Vec<&Rect> = cell.rects.iter().filter(|r| r.layer == MET2).collect();
    assert_eq!(met2.len(), 3);
}

#[test]
fn a_lone_pin_that_is_no_port_is_refused() {
    let result = routed_row("row", slots(vec![tile("a", &["N", "LONE"]), tile("b", &["N"])]), &[], &[]);
    assert!(result.unwrap_err().0.contains("LONE"));
}

#[test]
fn a_port_without_a_pin_is_refused() {
    let result = routed_row("row", slots(vec![tile("a", &["N"]), tile("b", &["N"])]), &["N", "MISSING"], &[]);
    assert!(result.unwrap_err().0.contains("MISSING"));
}

#[test]
fn pins_closer_than_the_pitch_are_refused() {
    let mut crowded = Tile::new("crowded", 2000, 2000);
    crowded.stub("A", 400, 500);
    crowded.stub("B", 400 + PIN_PITCH - 10, 500);
    let result = routed_row("row", slots(vec![crowded, tile("b", &["A", "B"])]), &[], &[]);
    assert!(result.unwrap_err().0.contains("closer"));

    let mut edge = Tile::new("edge", 2000, 2000);
    edge.stub("A", 150, 500);
    let result = routed_row("row", slots(vec![edge, tile("b", &["A"])]), &[], &[]);
    assert!(result.unwrap_err().0.contains("side"));
}

#[test]
fn a_met4_port_gets_its_stack() {
    let (cell, plan) = routed_row("row", slots(vec![tile("a", &["K", "N"]), tile("b", &["N"])]), &[], &["K"]).unwrap();
    let label = cell.labels.iter().find(|label| label.text == "K").expect("K label");
    assert_eq!(label.layer, towl::pdk::layers::MET4_LABEL);
    assert!(plan.tracks["K"] > plan.tracks["N"]);
}

#[test]
fn every_front_end_device_has_a_tile() {
    let config = towl::config::Config::default_config();
    let deck = towl::netlist::cell_deck(&config, "towl_frontend").unwrap();
    let devices = towl::layout::frontend::devices(&deck, "towl_frontend").unwrap();
    let thick = devices.iter().filter(|d| d.model.contains("g5v0d10v5")).count();
    let slots = towl::layout::frontend::slots(&config).unwrap();
    // the thick-oxide devices share three ringed tiles, every other device has its own
    assert_eq!(slots.len(), devices.len() - thick + 3);
    for device in devices.iter().filter(|d| !d.model.contains("g5v0d10v5")) {
        assert!(slots.iter().any(|slot| slot.tile.name == device.name), "{} has no tile", device.name);
    }
}

#[test]
fn a_netlist_without_the_cell_is_refused() {
    let result = towl::layout::frontend::devices(".subckt other A B\nXM1 A B A A sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1\n.ends\n", "towl_frontend");
    assert!(result.unwrap_err().0.contains("no subcircuit"));
}
