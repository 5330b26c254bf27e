use towl::config::Config;
use towl::layout::shapes::{Cell, Rect};
use towl::layout::stage::{stage, test_pair, StagePlan, NAME, TEST_PAIR};
use towl::pdk::layers::{MET3, MET3_PIN, MET4_PIN};

fn built() -> (Vec<Cell>, StagePlan) {
    stage(&Config::default_config()).unwrap()
}

fn pin(cell: &Cell, name: &str) -> Rect {
    let label = cell.labels.iter().find(|l| l.text == name).unwrap();
    *cell
        .rects
        .iter()
        .find(|r| (r.layer == MET3_PIN || r.layer == MET4_PIN) && r.x0 <= label.x && label.x <= r.x1 && r.y0 <= label.y && label.y <= r.y1)
        .unwrap()
}

#[test]
fn vin_and_vout_meet_by_abutment() {
    let (cells, plan) = built();
    let top = cells.iter().find(|c| c.name == NAME).unwrap();
    let vin = pin(top, "VIN");
    let vout = pin(top, "VOUT");
    assert_eq!((vin.x0, vin.x1), (vout.x0, vout.x1));
    assert_eq!(vin.y1, plan.height);
    assert_eq!(vout.y0, 0);
    let io = plan.column("IO");
    let vin_wire = top.rects.iter().find(|r| r.layer == MET3 && r.y1 == plan.height && r.x0 < io && io < r.x1).unwrap();
    let vout_wire = top.rects.iter().find(|r| r.layer == MET3 && r.y0 == 0 && r.x0 < io && io < r.x1).unwrap();
    assert!(vout_wire.y1 < vin_wire.y0, "VIN and VOUT share their column but must not touch");
}

#[test]
fn through_nets_run_the_whole_height() {
    let (cells, plan) = built();
    let top = cells.iter().find(|c| c.name == NAME).unwrap();
    for net in ["VDD", "VHV", "VSS", "GATE", "ARM", "DSEL0", "DSEL1", "DSEL2", "VBN", "VBP", "VQ"] {
        let x = plan.column(net);
        assert!(
            top.rects.iter().any(|r| r.layer == MET3 && r.y0 == 0 && r.y1 == plan.height && r.x0 < x && x < r.x1),
            "{} has no column from edge to edge",
            net
        );
        let port = pin(top, net);
        assert!(port.x0 < x && x < port.x1 && port.y1 == plan.height, "{} is not labelled on its column", net);
    }
}

#[test]
fn k_leaves_on_met4() {
    let (cells, _) = built();
    let top = cells.iter().find(|c| c.name == NAME).unwrap();
    assert_eq!(pin(top, "K").layer, MET4_PIN);
}

#[test]
fn blocks_lie_inside_the_outline_left_of_the_columns() {
    let (cells, plan) = built();
    let top = cells.iter().find(|c| c.name == NAME).unwrap();
    let flat = towl::layout::shapes::flatten(top, &cells);
    assert!(flat.iter().all(|r| r.x0 >= 0 && r.x1 <= plan.width && r.y0 >= 0 && r.y1 <= plan.height));
    let first_column = plan.column("IO");
    assert!(plan.frontend.0 >= 0 && plan.core.0 < first_column && plan.line.0 < first_column);
}

#[test]
fn the_pair_stacks_two_stages() {
    let config = Config::default_config();
    let (_, plan) = stage(&config).unwrap();
    let cells = test_pair(&config).unwrap();
    let pair = cells.iter().find(|c| c.name == TEST_PAIR).unwrap();
    assert_eq!(pair.instances.len(), 2);
    let offsets: Vec<i32> = pair.instances.iter().map(|i| i.transform.dy).collect();
    assert_eq!(offsets, vec![plan.height, 0]);
    assert_eq!(pin(pair, "VIN").y1, 2 * plan.height);
    assert_eq!(pin(pair, "VOUT").y0, 0);
    assert!(pin(pair, "K1").y0 > plan.height && pin(pair, "K2").y1 < plan.height);
}
