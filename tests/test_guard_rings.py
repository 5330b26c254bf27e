import pathlib
import random
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "checks/guard_rings.py"
sys.path.insert(0, str(ROOT / "tests"))

import ringcells  # noqa: E402
from ringcells import Cell, mos, ringed_mos  # noqa: E402

MQ = "XMQ KQ VQ VHV VHV sky130_fd_pr__pfet_g5v0d10v5 W=1.68 L=3.17 nf=1"
MCL = "XMCL K CL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1"
SN = "XSN S K VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1"
SP = "XSP S K VHV VHV sky130_fd_pr__pfet_g5v0d10v5 W=3.7 L=0.5 nf=1"
LP = "XLP SLB S VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4.45 L=0.5 nf=1"
THIN = "XSLN SL SLB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1"
PORTS = "K GATE ARM VQ VDD VHV VSS"


def netlist(tmp_path, *lines, cell="towl_frontend"):
    path = tmp_path / f"{cell}.spice"
    body = "\n".join(lines)
    path.write_text(f"* {cell}\n\n.subckt {cell} {PORTS}\n{body}\n.ends {cell}\n")
    return path


def run(layout, spice, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(layout), str(spice), *options],
                            capture_output=True, text=True, timeout=120)
    lines = result.stdout.splitlines()
    assert lines, result.stderr
    return result.returncode, lines


def failures(lines):
    return [line for line in lines if " FAIL: " in line]


# complete rings

def test_complete_rings_pass(tmp_path):
    cell = Cell()
    ringed_mos(cell, "nfet", 0, 0, 0.42, 0.5, "VSS")
    ringed_mos(cell, "pfet", 6, 0, 3.7, 0.5, "VHV", label_layer=ringcells.MET1_PIN)
    ringed_mos(cell, "pfet", 12, 0, 1.68, 3.17, "VHV")
    layout = cell.write(tmp_path / "complete.gds")
    status, lines = run(layout, netlist(tmp_path, MQ, SN, SP))

    # gate centres worked out from the rules: ring sides of whole 0.34 um pitches, the device centred inside
    # nfet: 3.40 x 2.04 ring, diffusion 1.70 x 0.42 at (0.85, 0.81), gate at 0.85 + 0.6 + 0.25
    # SP: 3.40 x 5.44 ring at x = 6, diffusion at (6.85, 0.87), gate at y = 0.87 + 3.7 / 2
    # MQ: 6.12 x 3.40 ring at x = 12, diffusion 4.37 wide at (12.875, 0.86), gate at 12.875 + 0.6 + 3.17 / 2
    assert lines == [
        "  1 nfet W 0.420 L 0.500 at (1.700, 1.020) XSN ring p+ net VSS gap 0.170 pass",
        "  2 pfet W 3.700 L 0.500 at (7.700, 2.720) XSP ring n+ net VHV gap 0.170 pass",
        "  3 pfet W 1.680 L 3.170 at (15.060, 1.700) XMQ ring n+ net VHV gap 0.170 pass",
        "guard rings: PASS (3 devices)",
    ]
    assert status == 0


def test_nested_layout_and_netlist_pass(tmp_path):
    cell = Cell("towl_stage")
    ringed_mos(cell, "pfet", 0, 0, 3.7, 0.5, "VHV")
    layout = cell.write(tmp_path / "stage.gds", nested=True)
    spice = tmp_path / "stage.spice"
    spice.write_text(
        ".subckt towl_frontend K VH VSS\n"
        "XSP S K VH VH sky130_fd_pr__pfet_g5v0d10v5 W=3.7 L=0.5 nf=1\n"
        ".ends towl_frontend\n\n"
        ".subckt towl_stage K VHV VSS\n"
        "XFE K VHV VSS towl_frontend\n"
        ".ends towl_stage\n"
    )
    status, lines = run(layout, spice)
    assert "XFE/XSP ring n+ net VHV" in lines[0]
    assert lines[-1] == "guard rings: PASS (1 devices)"
    assert status == 0


def move_labels_into_child(path, rename=None):
    """Rewrite a nested layout with the top cell's labels moved into its child, renamed as asked."""
    layout = ringcells.db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    child = layout.cell(top.name + "_core")
    for index in layout.layer_indexes():
        texts = list(top.shapes(index).each(ringcells.db.Shapes.STexts))
        for shape in texts:
            text = shape.text
            if rename:
                text = ringcells.db.Text(rename, text.trans)
            child.shapes(index).insert(text)
            top.shapes(index).erase(shape)
    layout.write(str(path))
    return path


def stage_netlist(tmp_path):
    spice = tmp_path / "stage.spice"
    spice.write_text(
        ".subckt towl_frontend K VSS\n"
        "XSN S K VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1\n"
        ".ends towl_frontend\n\n"
        ".subckt towl_stage K VSS\n"
        "XFE K VSS towl_frontend\n"
        ".ends towl_stage\n"
    )
    return spice


def test_subcell_labels_are_not_the_cells_own(tmp_path):
    # the top cell names the ring VSS, and a subcell's label on the same metal names a port of the subcell
    cell = Cell("towl_stage")
    ringed_mos(cell, "nfet", 0, 0, 0.42, 0.5, "VSS")
    layout = cell.write(tmp_path / "stage.gds", nested=True)
    extra = tmp_path / "extra.gds"
    extra.write_bytes(layout.read_bytes())
    move_labels_into_child(extra, rename="IN")
    merged = ringcells.db.Layout()
    merged.read(str(layout))
    merged.read(str(extra))
    merged.write(str(layout))
    status, lines = run(layout, stage_netlist(tmp_path))
    assert "XFE/XSN ring p+ net VSS " in lines[0]
    assert lines[-1] == "guard rings: PASS (1 devices)"
    assert status == 0


def test_ring_labelled_only_in_a_subcell(tmp_path):
    cell = Cell("towl_stage")
    ringed_mos(cell, "nfet", 0, 0, 0.42, 0.5, "VSS")
    layout = move_labels_into_child(cell.write(tmp_path / "stage.gds", nested=True))
    status, lines = run(layout, stage_netlist(tmp_path))
    assert "ring net has no label" in lines[0]
    assert status == 1


def test_fingers_match_width_per_finger(tmp_path):
    cell = Cell()
    gates, _ = ringed_mos(cell, "pfet", 0, 0, 3.0, 0.5, "VHV", fingers=2)
    layout = cell.write(tmp_path / "fingers.gds")
    status, lines = run(layout, netlist(tmp_path, "XH S K VHV VHV sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 nf=2"))
    assert len(gates) == 2
    assert [line.split()[1:5] for line in lines[:2]] == [["pfet", "W", "3.000", "L"]] * 2
    assert lines[-1] == "guard rings: PASS (2 devices)"
    assert status == 0


def test_gate_without_implant(tmp_path):
    cell = Cell()
    ringed_mos(cell, "nfet", 0, 0, 0.42, 0.5, "VSS")
    cell.cut_out(ringcells.NSDM, 0.5, 0.5, 2.9, 1.5)
    layout = cell.write(tmp_path / "bare_gate.gds")
    status, lines = run(layout, netlist(tmp_path, SN))
    assert lines[0].startswith("  1 ? W 0.420 L 0.500")
    assert "gate lies under neither" in lines[0]
    assert status == 1


# ring shape and contacts

def test_ring_opened_one_pitch(tmp_path):
    cell = Cell()
    ringed_mos(cell, "nfet", 0, 0, 0.42, 0.5, "VSS", opening=(1.0, 0.34))
    layout = cell.write(tmp_path / "opened.gds")
    status, lines = run(layout, netlist(tmp_path, SN))
    assert "ring none" in lines[0]
    assert "no closed p+ tap ring" in lines[0]
    assert lines[-1] == "guard rings: FAIL (1 of 1 devices)"
    assert status == 1


def test_ring_without_contacts(tmp_path):
    cell = Cell()
    ringed_mos(cell, "nfet", 0, 0, 0.42, 0.5, "VSS", contacts=False)
    layout = cell.write(tmp_path / "bare.gds")
    status, lines = run(layout, netlist(tmp_path, SN))
    assert "ring has no contacts" in lines[0]
    assert lines[-1] == "guard rings: FAIL (1 of 1 devices)"
    assert status == 1


@pytest.mark.parametrize("gap, passes", [(0.345, False), (0.34, True), (0.335, True)])
def test_contact_gap_limit(tmp_path, gap, passes):
    cell = Cell()
    ringed_mos(cell, "pfet", 0, 0, 3.7, 0.5, "VHV", gap=gap)
    layout = cell.write(tmp_path / "sparse.gds")
    status, lines = run(layout, netlist(tmp_path, SP))
    assert f"gap {gap:.3f}" in lines[0]
    if passes:
        assert lines[-1] == "guard rings: PASS (1 devices)"
        assert status == 0
    else:
        assert "contact gap 0.345 um exceeds 0.34 um" in lines[0]
        assert status == 1


def test_contact_gap_counts_the_corner(tmp_path):
    # without corner cuts the path gap is 0.17 + 0.17 + 0.17 around each corner
    cell = Cell()
    ringed_mos(cell, "nfet", 0, 0, 0.42, 0.5, "VSS", corner_cuts=False)
    layout = cell.write(tmp_path / "corner.gds")
    status, lines = run(layout, netlist(tmp_path, SN))
    assert "gap 0.510" in lines[0]
    assert "contact gap 0.510 um exceeds" in lines[0]
    assert status == 1


# ring type and net

@pytest.mark.parametrize("net, passes", [("VHV", False), ("VDD", True)])
def test_level_shifter_ring_on_its_own_well_supply(tmp_path, net, passes):
    cell = Cell()
    ringed_mos(cell, "pfet", 0, 0, 4.45, 0.5, net)
    layout = cell.write(tmp_path / "shifter.gds")
    status, lines = run(layout, netlist(tmp_path, LP))
    assert f"XLP ring n+ net {net}" in lines[0]
    if passes:
        assert lines[-1] == "guard rings: PASS (1 devices)"
        assert status == 0
    else:
        assert "ring on VHV, must be on VDD" in lines[0]
        assert lines[-1] == "guard rings: FAIL (1 of 1 devices)"
        assert status == 1


def test_nmos_in_nplus_ring(tmp_path):
    cell = Cell()
    ringed_mos(cell, "nfet", 0, 0, 0.42, 0.5, "VSS", kind="n+")
    layout = cell.write(tmp_path / "wrong.gds")
    status, lines = run(layout, netlist(tmp_path, SN))
    assert "ring n+(wrong)" in lines[0]
    assert "ring is n+ tap, needs p+ tap" in lines[0]
    assert status == 1


def test_unlabelled_ring_net(tmp_path):
    cell = Cell()
    ringed_mos(cell, "nfet", 0, 0, 0.42, 0.5, None)
    layout = cell.write(tmp_path / "unlabelled.gds")
    status, lines = run(layout, netlist(tmp_path, SN))
    assert "net ? " in lines[0]
    assert "ring net has no label" in lines[0]
    assert status == 1


def test_matching_devices_with_unlike_bodies_are_ambiguous(tmp_path):
    cell = Cell()
    ringed_mos(cell, "pfet", 0, 0, 4.0, 2.0, "VHV")
    layout = cell.write(tmp_path / "pair.gds")
    spice = netlist(tmp_path,
                    "XMTA D1 G S1 S1 sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 nf=1",
                    "XMTB D2 G S2 S2 sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 nf=1")
    status, lines = run(layout, spice)
    assert "ambiguous" in lines[0]
    assert status == 1


@pytest.mark.parametrize("unringed_first", [False, True])
def test_one_of_two_unringed(tmp_path, unringed_first):
    cell = Cell()
    ringed_x, bare_x = (8, 0) if unringed_first else (0, 8)
    ringed_mos(cell, "nfet", ringed_x, 0, 0.42, 0.5, "VSS")
    mos(cell, "nfet", bare_x + 1, 1, 0.42, 0.5)
    layout = cell.write(tmp_path / "two.gds")
    status, lines = run(layout, netlist(tmp_path, MCL, SN))
    bad = 0 if unringed_first else 1
    assert failures(lines) == [lines[bad]]
    assert "no closed p+ tap ring" in lines[bad]
    assert " pass" in lines[1 - bad]
    assert lines[-1] == "guard rings: FAIL (1 of 2 devices)"
    assert status == 1


# device counts

def test_device_missing_from_layout(tmp_path):
    cell = Cell()
    ringed_mos(cell, "nfet", 0, 0, 0.42, 0.5, "VSS")
    ringed_mos(cell, "pfet", 6, 0, 3.7, 0.5, "VHV")
    layout = cell.write(tmp_path / "short.gds")
    status, lines = run(layout, netlist(tmp_path, MQ, SN, SP))
    assert failures(lines) == []
    assert "count pfet W 1.680 L 3.170: layout 0, netlist 1" in lines
    assert lines[-1] == "guard rings: FAIL (0 of 2 devices, device counts differ from the netlist)"
    assert status == 1


def test_layout_without_thick_oxide(tmp_path):
    cell = Cell()
    ringed_mos(cell, "nfet", 0, 0, 0.42, 0.5, "VSS")
    ringed_mos(cell, "pfet", 6, 0, 3.7, 0.5, "VHV")
    layout = cell.write(tmp_path / "thin.gds", hvi=False)
    status, lines = run(layout, netlist(tmp_path, SN, SP))
    assert lines[-1] == "guard rings: FAIL (no thick-oxide device in the layout, 2 in the netlist)"
    assert status == 1


def test_no_thick_oxide_in_either_passes(tmp_path):
    cell = Cell()
    mos(cell, "nfet", 0, 0, 0.42, 0.15)
    layout = cell.write(tmp_path / "thin.gds", hvi=False)
    status, lines = run(layout, netlist(tmp_path, THIN))
    assert lines == ["guard rings: PASS (0 devices)"]
    assert status == 0


# inputs

@pytest.fixture
def complete(tmp_path):
    cell = Cell()
    ringed_mos(cell, "nfet", 0, 0, 0.42, 0.5, "VSS")
    return cell.write(tmp_path / "complete.gds"), netlist(tmp_path, SN)


def assert_error(status, lines):
    assert status == 2
    assert lines[-1].startswith("guard rings: ERROR")
    assert not any("PASS" in line for line in lines)


def test_complete_fixture_passes(complete):
    status, lines = run(*complete)
    assert status == 0


def test_missing_layout(tmp_path, complete):
    assert_error(*run(tmp_path / "absent.gds", complete[1]))


def test_garbled_layout(tmp_path, complete):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(7).randbytes(4096))
    assert_error(*run(garbled, complete[1]))


def test_missing_netlist(tmp_path, complete):
    assert_error(*run(complete[0], tmp_path / "absent.spice"))


@pytest.mark.parametrize("line", [
    "XSN S K VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.4.2 L=0.5 nf=1",
    "XSN S K VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42",
    "XSN S K VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1",
    "XSN S K VSS",
    "MSN S K VSS VSS nmos W=0.42 L=0.5",
])
def test_garbled_netlist_line(tmp_path, complete, line):
    assert_error(*run(complete[0], netlist(tmp_path, line)))


def test_missing_top_cell(complete):
    assert_error(*run(*complete, "--cell", "towl_stage"))


def test_netlist_without_the_cell(tmp_path, complete):
    assert_error(*run(complete[0], netlist(tmp_path, SN, cell="towl_stage")))
