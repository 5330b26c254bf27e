use towl::config::{Config, Mim, Mos};
use towl::layout::devices::{mim, mos, MosSize};
use towl::layout::shapes::{flatten, Cell, Rect};
use towl::pdk::layers::{CAPM, DIFF, MET2, POLY};
use towl::pdk::rules::{GRID, MET2_SPACE};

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
