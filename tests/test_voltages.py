import os
import pathlib
import shutil
import subprocess
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import voltages  # noqa: E402

CASES = ROOT / "tests/cases"
RUN = (CASES / "voltages_run.sp").read_text()
CELLS = (CASES / "voltages_cells.spice").read_text()

# the data fixture's first line says what it is for, and wrdata has no such line
DATA = (CASES / "voltages_data.txt").read_text().split("\n", 1)[1]
NAMES = DATA.split("\n", 1)[0].split()

SPECS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff/towl.toml").read_text())["spec"]}
THIN_MAX = SPECS["frontend_thin_v_deadtime"]["max"]
OXIDE_MAX = SPECS["frontend_hv_oxide_v_deadtime"]["max"]
VDS_MAX = SPECS["frontend_hv_vds_v_deadtime"]["max"]

# the quiet state of the fixture: A and B low, then high
QUIET = {"in": 0.0, "s": 0.0, "out": 1.8, "vdd": 1.8, "vhv": 3.3, "vss": 0.0, "xdut.h": 3.3, "xload.out": 9.0, "xdut.m": 0.0}

# a second instance of the fixture cell, xfe_b, on its own nets and in the same quiet state
SECOND = "xfe_b in_b s_b out_b vdd vhv vss fixture_cell\n"
SECOND_QUIET = {"in_b": 0.0, "s_b": 0.0, "out_b": 1.8, "xfe_b.h": 3.3}
QUIET.update(SECOND_QUIET)


def with_rows(data, *rows):
    """The data with one more row for each dict, 1 ns apart, nets not named held at QUIET."""
    lines = data.rstrip("\n").split("\n")
    last = float(lines[-1].split()[0])
    names = lines[0].split()
    for index, row in enumerate(rows, 1):
        values = {**QUIET, **row, "time": last + index * 1e-9}
        lines.append(" ".join(f"{values[name]:.8e}" for name in names))
    return "\n".join(lines) + "\n"


def without_column(data, name):
    lines = [line.split() for line in data.rstrip("\n").split("\n")]
    column = lines[0].index(name)
    return "\n".join(" ".join(words[:column] + words[column + 1:]) for words in lines) + "\n"


def with_column(data, name, value):
    lines = data.rstrip("\n").split("\n")
    return "\n".join([lines[0] + " " + name] + [line + f" {value:.8e}" for line in lines[1:]]) + "\n"


def run(monkeypatch, tmp_path, capsys, run_text=RUN, cells=CELLS, data=DATA, cell="fixture_cell"):
    for name, text in (("run.sp", run_text), ("cells.spice", cells), ("voltages.txt", data)):
        if text is not None:
            (tmp_path / name).write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = voltages.main(["voltages.py"] + (["--cell", cell] if cell else []))
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(out):
    values = {}
    for line in out.splitlines():
        if not line.startswith("#"):
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def worst(out, figure):
    line = next(line for line in out.splitlines() if line.startswith(f"# {figure} worst: "))
    return line.split()[3]


def judged(monkeypatch, tmp_path, capsys, data, run_text=RUN):
    status, out, err = run(monkeypatch, tmp_path, capsys, run_text=run_text, data=data)
    assert status == 0, err
    return figures(out), out


# quiet fixture: 1.8 V on the thin inverter, 3.3 V on the thick one, and the load outside xdut is not judged


QUIET_FIGURES = {
    "thin_peak_v": 1.8, "thin_oxide_peak_v": 1.8, "thin_vds_peak_v": 1.8, "hv_oxide_peak_v": 3.3, "hv_vds_peak_v": 3.3,
}


def test_quiet_fixture(monkeypatch, tmp_path, capsys):
    values, out = judged(monkeypatch, tmp_path, capsys, DATA)
    assert values == pytest.approx(QUIET_FIGURES, abs=1e-9)
    assert all("=" not in line for line in out.splitlines() if line.startswith("#"))
    assert len([line for line in out.splitlines() if line.startswith("#")]) == 5


def test_worst_names_device_terminals_and_time(monkeypatch, tmp_path, capsys):
    # Y at 1.99 V against VSS at 2 ns, on MN's drain and source
    _, out = judged(monkeypatch, tmp_path, capsys, with_rows(DATA, {"in": 0.9, "out": 1.99}))
    line = next(line for line in out.splitlines() if line.startswith("# thin_peak_v"))
    assert "xdut.xmn (sky130_fd_pr__nfet_01v8) 1.99 V from d to s (out to vss) at 2 ns" in line


# limits: each figure just past and just inside its row's limit


@pytest.mark.parametrize("out_v, past", [(THIN_MAX + 0.01, True), (THIN_MAX - 0.01, False)])
def test_thin_limit(monkeypatch, tmp_path, capsys, out_v, past):
    # MN sees Y against VSS; Y less A is 1.09 V or less
    values, _ = judged(monkeypatch, tmp_path, capsys, with_rows(DATA, {"in": 0.9, "out": out_v}))
    assert values["thin_peak_v"] == pytest.approx(out_v, abs=1e-9)
    assert (values["thin_peak_v"] > THIN_MAX) == past


@pytest.mark.parametrize("gate_v, past", [(OXIDE_MAX + 0.01, True), (OXIDE_MAX - 0.01, False)])
def test_oxide_limit(monkeypatch, tmp_path, capsys, gate_v, past):
    # B on HN's gate against VSS; H at 3.3 V leaves gate to drain at 2.2 V
    values, _ = judged(monkeypatch, tmp_path, capsys, with_rows(DATA, {"s": gate_v, "xdut.h": 3.3}))
    assert values["hv_oxide_peak_v"] == pytest.approx(gate_v, abs=1e-9)
    assert (values["hv_oxide_peak_v"] > OXIDE_MAX) == past


@pytest.mark.parametrize("drain_v, past", [(VDS_MAX + 0.01, True), (VDS_MAX - 0.01, False)])
def test_vds_limit(monkeypatch, tmp_path, capsys, drain_v, past):
    # H on HN's drain against VSS, with VHV raised alongside so that HP keeps 0.3 V
    values, _ = judged(monkeypatch, tmp_path, capsys, with_rows(DATA, {"xdut.h": drain_v, "vhv": drain_v + 0.3, "s": drain_v}))
    assert values["hv_vds_peak_v"] == pytest.approx(drain_v, abs=1e-9)
    assert (values["hv_vds_peak_v"] > VDS_MAX) == past


# the worst device, two devices with unequal peaks in both orders


@pytest.mark.parametrize("swapped", [False, True])
def test_thin_worst(monkeypatch, tmp_path, capsys, swapped):
    # Y below VSS puts MP's drain 1.8 V plus the undershoot from its source; Y above VDD does the same to MN
    mp_row = {"in": 1.0, "out": -0.1 if swapped else -0.2}
    mn_row = {"in": 0.8, "out": 2.0 if swapped else 1.9}
    values, out = judged(monkeypatch, tmp_path, capsys, with_rows(DATA, mp_row, mn_row))
    assert values["thin_peak_v"] == pytest.approx(2.0, abs=1e-9)
    assert worst(out, "thin_peak_v") == ("xdut.xmn" if swapped else "xdut.xmp")


@pytest.mark.parametrize("swapped", [False, True])
def test_oxide_worst(monkeypatch, tmp_path, capsys, swapped):
    # HN: B high against VSS; HP: B low against a raised VHV on its source and body
    hn_row = {"s": 5.2 if swapped else 5.0, "xdut.h": 3.3}
    hp_row = {"s": 0.0, "vhv": 5.0 if swapped else 5.2, "xdut.h": 2.0}
    values, out = judged(monkeypatch, tmp_path, capsys, with_rows(DATA, hn_row, hp_row))
    assert values["hv_oxide_peak_v"] == pytest.approx(5.2, abs=1e-9)
    assert worst(out, "hv_oxide_peak_v") == ("xdut.xi.xhn" if swapped else "xdut.xi.xhp")


@pytest.mark.parametrize("swapped", [False, True])
def test_vds_worst(monkeypatch, tmp_path, capsys, swapped):
    # HN: H high with VHV just above it; HP: H at VSS against a high VHV
    hn_row = {"xdut.h": 9.5 if swapped else 9.0, "vhv": 10.0, "s": 4.5}
    hp_row = {"xdut.h": 0.0, "vhv": 9.0 if swapped else 9.5, "s": 4.5}
    values, out = judged(monkeypatch, tmp_path, capsys, with_rows(DATA, hn_row, hp_row))
    assert values["hv_vds_peak_v"] == pytest.approx(9.5, abs=1e-9)
    assert worst(out, "hv_vds_peak_v") == ("xdut.xi.xhn" if swapped else "xdut.xi.xhp")


# thin oxide and thin diffusions apart, on the fixture with a two-high nfet stack from Y to VSS, both gates on A and
# the node M between them, as in a nand whose inputs are low

STACKED = CELLS.replace("XI B H VHV VSS fixture_thick\n", "XI B H VHV VSS fixture_thick\n" + "\n".join([
    "XNT Y A M VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1",
    "XNB M A VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1",
    "",
]))
STACKED_DATA = with_column(DATA, "xdut.m", 0.0)


def stacked(monkeypatch, tmp_path, capsys, *rows):
    status, out, err = run(monkeypatch, tmp_path, capsys, cells=STACKED, data=with_rows(STACKED_DATA, *rows))
    assert status == 0, err
    return figures(out), out


def test_stacked_fixture_is_quiet(monkeypatch, tmp_path, capsys):
    values, _ = stacked(monkeypatch, tmp_path, capsys)
    assert values == pytest.approx(QUIET_FIGURES, abs=1e-9)


def test_oxide_past_diffusions_inside(monkeypatch, tmp_path, capsys):
    # A past the limit with Y at ground: gate to source of MN, XNB and XNT's gate to body; MP keeps 1.8 V across
    gate_v = THIN_MAX + 0.01
    values, out = stacked(monkeypatch, tmp_path, capsys, {"in": gate_v, "out": 0.0})
    assert values["thin_oxide_peak_v"] == pytest.approx(gate_v, abs=1e-9)
    assert values["thin_vds_peak_v"] == pytest.approx(1.8, abs=1e-9)
    assert values["thin_peak_v"] == pytest.approx(gate_v, abs=1e-9)
    assert worst(out, "thin_oxide_peak_v") == "xdut.xmn"
    assert worst(out, "thin_peak_v") == "xdut.xmn"
    assert "from g to s (in to vss)" in next(line for line in out.splitlines() if line.startswith("# thin_oxide"))


def test_floating_stack_node_is_a_diffusion_stress(monkeypatch, tmp_path, capsys):
    # M pulled below ground with both gates low: XNT's drain to source passes the limit, every gate stays at 1.8 V
    node_v = 1.8 - THIN_MAX - 0.01
    values, out = stacked(monkeypatch, tmp_path, capsys, {"in": 0.0, "out": 1.8, "xdut.m": node_v})
    assert values["thin_vds_peak_v"] == pytest.approx(THIN_MAX + 0.01, abs=1e-9)
    assert values["thin_oxide_peak_v"] == pytest.approx(1.8, abs=1e-9)
    assert values["thin_peak_v"] == pytest.approx(THIN_MAX + 0.01, abs=1e-9)
    assert worst(out, "thin_vds_peak_v") == "xdut.xnt"
    assert worst(out, "thin_peak_v") == "xdut.xnt"
    line = next(line for line in out.splitlines() if line.startswith("# thin_vds"))
    assert "from d to s (out to xdut.m) at 2 ns" in line


def test_both_thin_figures_just_inside(monkeypatch, tmp_path, capsys):
    inside = THIN_MAX - 0.01
    values, _ = stacked(monkeypatch, tmp_path, capsys, {"in": inside, "out": 0.0}, {"out": 1.8, "xdut.m": 1.8 - inside})
    assert values["thin_oxide_peak_v"] == pytest.approx(inside, abs=1e-9)
    assert values["thin_vds_peak_v"] == pytest.approx(inside, abs=1e-9)
    assert max(values["thin_oxide_peak_v"], values["thin_vds_peak_v"], values["thin_peak_v"]) <= THIN_MAX


@pytest.mark.parametrize("swapped", [False, True])
def test_thin_oxide_worst(monkeypatch, tmp_path, capsys, swapped):
    # MN: A high against VSS; MP: A low against a raised VDD, with Y kept low so that MN's gate to drain stays small
    mn_row = {"in": 2.0 if swapped else 1.9, "out": 0.0}
    mp_row = {"in": 0.0, "vdd": 1.9 if swapped else 2.0, "out": 0.2}
    values, out = stacked(monkeypatch, tmp_path, capsys, mn_row, mp_row)
    assert values["thin_oxide_peak_v"] == pytest.approx(2.0, abs=1e-9)
    assert worst(out, "thin_oxide_peak_v") == ("xdut.xmn" if swapped else "xdut.xmp")


@pytest.mark.parametrize("swapped", [False, True])
def test_thin_vds_worst(monkeypatch, tmp_path, capsys, swapped):
    # MP: Y below ground against VDD; XNT: M below ground under Y at VDD
    mp_row = {"in": 1.0, "out": -0.2 if swapped else -0.1}
    xnt_row = {"in": 0.0, "out": 1.8, "xdut.m": -0.1 if swapped else -0.2}
    values, out = stacked(monkeypatch, tmp_path, capsys, mp_row, xnt_row)
    assert values["thin_vds_peak_v"] == pytest.approx(2.0, abs=1e-9)
    assert worst(out, "thin_vds_peak_v") == ("xdut.xmp" if swapped else "xdut.xnt")


@pytest.mark.parametrize("oxide_v, vds_v", [(2.1, 2.0), (2.0, 2.1)])
def test_thin_peak_is_the_larger_figure(monkeypatch, tmp_path, capsys, oxide_v, vds_v):
    oxide_row = {"in": oxide_v, "out": 0.0}
    vds_row = {"in": 0.0, "out": 1.8, "xdut.m": 1.8 - vds_v}
    values, out = stacked(monkeypatch, tmp_path, capsys, oxide_row, vds_row)
    assert values["thin_peak_v"] == pytest.approx(max(oxide_v, vds_v), abs=1e-9)
    assert worst(out, "thin_peak_v") == ("xdut.xmn" if oxide_v > vds_v else "xdut.xnt")


def test_stack_node_without_vector(monkeypatch, tmp_path, capsys):
    assert "no vector for xdut.m" in failed(monkeypatch, tmp_path, capsys, cells=STACKED, data=DATA)


def test_garbled_stack_node(monkeypatch, tmp_path, capsys):
    lines = with_rows(STACKED_DATA, {"xdut.m": -0.3}).rstrip("\n").split("\n")
    lines[-1] = lines[-1].rsplit(" ", 1)[0] + " -3.0e-01x"
    garbled = "\n".join(lines) + "\n"
    assert "garbled" in failed(monkeypatch, tmp_path, capsys, cells=STACKED, data=garbled)


def test_no_thin_device(monkeypatch, tmp_path, capsys):
    cells = CELLS.replace("XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1\n", "")
    cells = cells.replace("XMP Y A VDD VDD\n+ sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.15 nf=1\n", "")
    assert "_01v8" not in cells.split(".subckt fixture_cell")[1].split(".ends")[0]
    assert "no thin-oxide device" in failed(monkeypatch, tmp_path, capsys, cells=cells)


# every instance of the cell: two with unequal peaks, in both orders of the deck and of the peaks


def two_instances(second_first):
    if second_first:
        return RUN.replace("xdut in s out", SECOND + "xdut in s out")
    return RUN.replace("\n.end\n", "\n" + SECOND + ".end\n")


def two_data():
    data = DATA
    for name, value in SECOND_QUIET.items():
        data = with_column(data, name, value)
    return data


# per figure: the row that gives an instance the given peak, the peak of each, and the device that takes it
STRESS = {
    "thin_peak_v": (lambda nets, volts: {nets["in"]: 0.8, nets["out"]: volts}, 1.9, 2.0, "xmn"),
    "thin_oxide_peak_v": (lambda nets, volts: {nets["in"]: volts, nets["out"]: 0.0}, 1.9, 2.0, "xmn"),
    "thin_vds_peak_v": (lambda nets, volts: {nets["in"]: 0.8, nets["out"]: volts}, 1.9, 2.0, "xmn"),
    "hv_oxide_peak_v": (lambda nets, volts: {nets["s"]: volts, nets["h"]: 3.3}, 5.0, 5.2, "xi.xhn"),
    "hv_vds_peak_v": (lambda nets, volts: {nets["h"]: volts, "vhv": 10.0, nets["s"]: 4.5}, 9.0, 9.5, "xi.xhn"),
}
NETS = {
    "xdut": {"in": "in", "s": "s", "out": "out", "h": "xdut.h"},
    "xfe_b": {"in": "in_b", "s": "s_b", "out": "out_b", "h": "xfe_b.h"},
}


@pytest.mark.parametrize("figure", list(STRESS))
@pytest.mark.parametrize("second_first", [False, True])
@pytest.mark.parametrize("worse", ["xfe_b", "xdut"])
def test_worst_over_instances(monkeypatch, tmp_path, capsys, figure, second_first, worse):
    row, low, high, device = STRESS[figure]
    rows = [row(NETS[name], high if name == worse else low) for name in ("xdut", "xfe_b")]
    values, out = judged(monkeypatch, tmp_path, capsys, with_rows(two_data(), *rows), two_instances(second_first))
    assert values[figure] == pytest.approx(high, abs=1e-9)
    assert worst(out, figure) == f"{worse}.{device}"


def test_instance_name_is_free(monkeypatch, tmp_path, capsys):
    renamed = RUN.replace("xdut", "xfe_a")
    data = with_rows(DATA, {"in": 0.8, "out": 1.95}).replace("xdut.h", "xfe_a.h")
    values, out = judged(monkeypatch, tmp_path, capsys, data, renamed)
    assert values["thin_peak_v"] == pytest.approx(1.95, abs=1e-9)
    assert worst(out, "thin_peak_v") == "xfe_a.xmn"


def test_other_cell_ignored(monkeypatch, tmp_path, capsys):
    # xload's own device sees 12 V, and xspare has no vectors at all
    spare = RUN.replace("\n.end\n", "\nxspare nowhere vdd vss fixture_load\n.end\n")
    values, out = judged(monkeypatch, tmp_path, capsys, with_rows(DATA, {"xload.out": 12.0}), spare)
    assert values == pytest.approx(QUIET_FIGURES, abs=1e-9)
    assert "xload" not in out and "xspare" not in out


def test_default_cell(monkeypatch, tmp_path, capsys):
    run_text = RUN.replace("fixture_cell", "towl_frontend")
    cells = CELLS.replace("fixture_cell", "towl_frontend")
    status, out, err = run(monkeypatch, tmp_path, capsys, run_text=run_text, cells=cells, cell=None)
    assert status == 0, err
    assert figures(out)["thin_peak_v"] == pytest.approx(1.8, abs=1e-9)


# nets of the instance line


def test_port_reads_the_top_level_net(monkeypatch, tmp_path, capsys):
    # a vector xdut.a at 5 V must not stand in for port A, which is the net in
    values, _ = judged(monkeypatch, tmp_path, capsys, with_column(DATA, "xdut.a", 5.0))
    assert values["thin_peak_v"] == pytest.approx(1.8, abs=1e-9)
    values, _ = judged(monkeypatch, tmp_path, capsys, with_rows(DATA, {"in": 1.95, "out": 0.0}))
    assert values["thin_peak_v"] == pytest.approx(1.95, abs=1e-9)


def test_ground_net_needs_no_vector(monkeypatch, tmp_path, capsys):
    grounded = RUN.replace("+ vdd vhv vss fixture_cell", "+ vdd vhv 0 fixture_cell")
    status, out, err = run(monkeypatch, tmp_path, capsys, run_text=grounded, data=without_column(DATA, "vss"))
    assert status == 0, err
    assert figures(out)["hv_vds_peak_v"] == pytest.approx(3.3, abs=1e-9)


def test_extracted_names_and_parasitics(monkeypatch, tmp_path, capsys):
    # Magic's form: devices renumbered, inner nets in lower case, parameters after the model, wiring capacitors
    extracted = "\n".join([
        ".subckt fixture_cell A B Y VDD VHV VSS",
        "X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15",
        "X1 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.15",
        "X2 h B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.5",
        "X3 h B VHV VHV sky130_fd_pr__pfet_g5v0d10v5 ad=0.2 pd=2.1 as=0.2 ps=2.1 w=0.84 l=0.5",
        "Cw0 h Y 1.5e-16",
        "C1 VDD VSS 2.1e-15",
        ".ends fixture_cell",
        "",
    ])
    status, out, err = run(monkeypatch, tmp_path, capsys, cells=extracted, data=with_rows(DATA, {"s": 5.3, "xdut.h": 3.3}))
    assert status == 0, err
    assert figures(out)["hv_oxide_peak_v"] == pytest.approx(5.3, abs=1e-9)
    assert worst(out, "hv_oxide_peak_v") == "xdut.x2"


# inputs that must fail


def failed(monkeypatch, tmp_path, capsys, **texts):
    status, out, err = run(monkeypatch, tmp_path, capsys, **texts)
    assert status != 0
    assert out == ""
    return err


@pytest.mark.parametrize("missing", ["run_text", "cells", "data"])
def test_missing_file(monkeypatch, tmp_path, capsys, missing):
    assert "cannot read" in failed(monkeypatch, tmp_path, capsys, **{missing: None})


def test_signoff_dir_unset(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert voltages.main(["voltages.py"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_garbled_data_line(monkeypatch, tmp_path, capsys):
    garbled = DATA.replace("1.80000000e+00", "1.8O000000e+00", 1)
    assert "garbled" in failed(monkeypatch, tmp_path, capsys, data=garbled)


def test_short_data_line(monkeypatch, tmp_path, capsys):
    lines = DATA.rstrip("\n").split("\n")
    short = "\n".join(lines[:-1] + [lines[-1].rsplit(" ", 1)[0]]) + "\n"
    assert "8 values for 9 vectors" in failed(monkeypatch, tmp_path, capsys, data=short)


def test_data_not_finite(monkeypatch, tmp_path, capsys):
    assert "not finite" in failed(monkeypatch, tmp_path, capsys, data=with_rows(DATA, {"out": float("nan")}))


@pytest.mark.parametrize("data", ["", "\n\n", DATA.split("\n", 1)[0] + "\n"])
def test_empty_data(monkeypatch, tmp_path, capsys, data):
    err = failed(monkeypatch, tmp_path, capsys, data=data)
    assert "empty" in err or "no data" in err


def test_header_missing(monkeypatch, tmp_path, capsys):
    assert "name the vectors" in failed(monkeypatch, tmp_path, capsys, data=DATA.split("\n", 1)[1])


@pytest.mark.parametrize("column", ["xdut.h", "out"])
def test_terminal_without_vector(monkeypatch, tmp_path, capsys, column):
    assert f"no vector for {column}" in failed(monkeypatch, tmp_path, capsys, data=without_column(DATA, column))


@pytest.mark.parametrize("line, message", [
    ("XMN Y A VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1", "needs drain, gate, source and body"),
    ("XMN Y A VSS VSS W=0.42 L=0.15 nf=1", "cannot parse"),
    ("XMN Y A VSS VSS sky130_fd_pr__nfet_05v0_nvt W=0.42 L=0.5 nf=1", "no voltage limit"),
    ("MMN Y A VSS VSS nmos W=0.42u L=0.15u", "unexpected element"),
])
def test_device_line_not_parsed(monkeypatch, tmp_path, capsys, line, message):
    cells = CELLS.replace("XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1", line)
    assert cells != CELLS
    assert message in failed(monkeypatch, tmp_path, capsys, cells=cells)


def test_no_instance_of_the_cell(monkeypatch, tmp_path, capsys):
    run_text = RUN.replace("xdut in s out\n+ vdd vhv vss fixture_cell\n", "")
    assert run_text != RUN
    assert "no instance of fixture_cell" in failed(monkeypatch, tmp_path, capsys, run_text=run_text)


def test_no_instance_of_the_default_cell(monkeypatch, tmp_path, capsys):
    assert "no instance of towl_frontend" in failed(monkeypatch, tmp_path, capsys, cell=None)


def test_instance_inside_bench_subcircuit(monkeypatch, tmp_path, capsys):
    wrapped = RUN.replace("xdut in s out", ".subckt wrapper in s out vdd vhv vss\nxdut in s out")
    wrapped = wrapped.replace("+ vdd vhv vss fixture_cell\n", "+ vdd vhv vss fixture_cell\n.ends wrapper\n")
    assert "inside the bench subcircuit wrapper" in failed(monkeypatch, tmp_path, capsys, run_text=wrapped)


@pytest.mark.parametrize("argv", [["voltages.py", "--cell"], ["voltages.py", "fixture_cell"], ["voltages.py", "--cell", "a", "b"]])
def test_usage(monkeypatch, tmp_path, capsys, argv):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert voltages.main(argv) == 2
    assert "usage" in capsys.readouterr().err


def test_instance_port_count(monkeypatch, tmp_path, capsys):
    assert "6 ports" in failed(monkeypatch, tmp_path, capsys, run_text=RUN.replace("xdut in s out", "xdut in s"))


def test_cell_missing(monkeypatch, tmp_path, capsys):
    cells = CELLS.replace(".subckt fixture_cell", ".subckt other_cell")
    assert "no subcircuit fixture_cell" in failed(monkeypatch, tmp_path, capsys, cells=cells)


def test_subcircuit_without_end(monkeypatch, tmp_path, capsys):
    assert "no .ends" in failed(monkeypatch, tmp_path, capsys, cells=CELLS.replace(".ends fixture_load", ""))


def test_no_thick_device(monkeypatch, tmp_path, capsys):
    cells = CELLS.replace("XI B H VHV VSS fixture_thick", "")
    assert "no g5v0d10v5 device" in failed(monkeypatch, tmp_path, capsys, cells=cells)


# hand check on a real run at tt: a thin inverter on 1.8 V with A driven from 1.8 to 2.3 V, and a thick nfet
# with its drain on 5 V, source and body on ground and its gate on A.
#   thin oxide: with A at 2.3 V, MN holds Y at ground and MP is off (gate 0.5 V above its source), so MN's gate to
#     source and drain and MP's gate to drain reach 2.3 V
#   thin diffusions: MP's drain on Y at ground against its source and body on VDD, 1.8 V
#   oxide: A against the 5 V drain, largest while A is lowest, 5.0 - 1.8 = 3.2 V (its gate to source is at most
#     2.3 V)
#   drain to source: 5.0 V throughout
# A drain and gate swapped would give 5.0 and 2.3 V, a factor of 2 would give 1.15 or 4.6 V on the thin figure, and
# the thin pairs sorted the wrong way round would give 1.8 V of oxide and 2.3 V of diffusion.

HAND_CELL = """* hand-check cell
.subckt hand_cell A Y VDD VHV VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XHN VHV A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1
.ends hand_cell
"""

HAND_DECK = """hand check of tb/voltages.py
{models}
.include cells.spice
vdd vdd 0 1.8
vhv vhv 0 5.0
va a 0 pwl(0 1.8 2n 1.8 3n 2.3)
xdut a y vdd vhv 0 hand_cell
.tran 10p 6n
.control
run
set wr_singlescale
set wr_vecnames
wrdata voltages.txt all
quit
.endc
.end
"""


def tt_models():
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    files = [
        "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
        "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
        "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
        "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
        "rescap/res_typical__cap_typical__lin.spice",
    ]
    switches = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]
    return "\n".join([f".param {switch}" for switch in switches] + [f".include {models / name}" for name in files])


def test_hand_check_on_ngspice(monkeypatch, tmp_path, capsys):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = HAND_DECK.format(models=tt_models())
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / "cells.spice").write_text(HAND_CELL)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert voltages.main(["voltages.py", "--cell", "hand_cell"]) == 0
    out = capsys.readouterr().out
    expected = {"thin_peak_v": 2.3, "thin_oxide_peak_v": 2.3, "thin_vds_peak_v": 1.8, "hv_oxide_peak_v": 3.2, "hv_vds_peak_v": 5.0}
    assert figures(out) == pytest.approx(expected, abs=0.01)
    assert worst(out, "hv_oxide_peak_v") == "xdut.xhn"
    assert worst(out, "thin_vds_peak_v") == "xdut.xmp"
