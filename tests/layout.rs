use towl::config::{Config, Mim, Mos};
use towl::layout::devices::{mim, mos, MosSize};
use towl::layout::shapes::{flatten, Cell};
use towl::pdk::layers::{CAPM, DIFF, POLY};
use towl::pdk::rules::GRID;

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
    towl::CELLS.iter().map(|&name| (name.to_string(), towl::layout::cells(config, name).unwrap())).collect()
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
