import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "checks"))

import resistor_check  # noqa: E402
from resistor_check import CheckError  # noqa: E402

CASES = ROOT / "tests/cases"
EXTRACTED = (CASES / "rq_extracted.spice").read_text()
SCHEMATIC = (CASES / "rq_schematic.spice").read_text()
COMBINED = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"
MODELS = (COMBINED / "models_resistors.spice").read_text()
PARAMETERS = (COMBINED / "parameters_res_nom.spice").read_text()
KIT = """
temperatures = [-40, 27, 125]
[quench_resistor]
model = "sky130_fd_pr__res_xhigh_po_0p69"
typical = { ohm_per_um = [3149.2, 3149.2, 3149.2], ohm_fixed = [-7.7333, -2.6667, -34.467] }
"""


def extracted(length):
    return EXTRACTED.replace("l=26.39", f"l={length}")


def run(text, schematic=SCHEMATIC, kit=KIT, models=MODELS, parameters=PARAMETERS):
    return resistor_check.check(text, schematic, kit, models, parameters)


def difference(lines):
    line = next(line for line in lines if line.startswith("difference"))
    return float(line.split()[1])


# hand calculation at the drawn L = 26.39 um, W = 0.69 um, tt:
#   weff = 0.69 - 0.056 = 0.634 um, leff = 26.39 - 0.0592 = 26.3308 um
#   body = 2000 x 26.3308 / 0.634 = 83062.5 ohm, head = 188.2 / (0.634 + 1.41) = 92.07 ohm
#   R = 83062.5 + 2 x 92.07 = 83246.6 ohm
#   sized R = 3149.2 x 26.39 - 2.6667 = 83104.7 ohm, so the extraction reads 0.171 % high
def test_drawn_length_against_the_hand_calculation():
    lines, passed = run(EXTRACTED)
    assert passed
    assert "model R     83246.6 ohm" in lines[1]
    assert "sized R     83104.7 ohm" in lines[2]
    assert difference(lines) == pytest.approx(0.171, abs=0.001)


# 26.6058 um reads 0.990 % high and 26.6111 um 1.010 % high; 26.0842 and 26.0789 um the same low
@pytest.mark.parametrize("length, passes", [(26.6058, True), (26.6111, False), (26.0842, True), (26.0789, False)])
def test_one_percent_both_ways(length, passes):
    lines, passed = run(extracted(length))
    assert passed == passes, lines
    assert abs(difference(lines)) == pytest.approx(0.99 if passes else 1.01, abs=0.001)


def test_width_comes_from_the_model_name():
    text = EXTRACTED.replace("_0p69", "_0p35")
    with pytest.raises(CheckError, match="wide"):
        run(text)


@pytest.mark.parametrize(
    "text, message",
    [
        (EXTRACTED.replace("l=26.39", "l=26.3x"), "as a number"),
        (EXTRACTED.replace(" l=26.39", ""), "has no l"),
        (EXTRACTED.replace("Cw0", "Q0"), "cannot read"),
        (EXTRACTED.replace("X0 K KQ", "* X0 K KQ"), "0 sky130_fd_pr__res_xhigh_po devices"),
        (EXTRACTED.replace("Cw0 K", "X1 K KQ untied_substrate sky130_fd_pr__res_xhigh_po_0p69 l=1\nCw0 K"), "2 sky130"),
        ("", "0 sky130"),
    ],
)
def test_garbled_extraction_fails(text, message):
    with pytest.raises(CheckError, match=message):
        run(text)


def test_garbled_inputs_fail():
    with pytest.raises(CheckError, match="no sky130_fd_pr__res_xhigh_po device XRQ"):
        run(EXTRACTED, schematic=SCHEMATIC.replace("XRQ", "XRX"))
    with pytest.raises(CheckError, match="kit figures"):
        run(EXTRACTED, kit=KIT.replace("ohm_fixed", "ohm_fix"))
    with pytest.raises(CheckError, match="kit figures are for"):
        run(EXTRACTED, kit=KIT.replace("_0p69", "_1p41"))
    with pytest.raises(CheckError, match="equation has changed"):
        run(EXTRACTED, models=MODELS.replace("leff = {l-0.0592}", "leff = {l-dlr}"))
    with pytest.raises(CheckError, match="sw_poly_head_res"):
        run(EXTRACTED, parameters=PARAMETERS.replace("sw_poly_head_res", "sw_head"))


def test_missing_file_fails(tmp_path, capsys):
    assert resistor_check.main(["--extracted", str(tmp_path / "none.spice")]) != 0
    assert "cannot read" in capsys.readouterr().err


def test_just_past_exits_nonzero(tmp_path, capsys):
    path = tmp_path / "past.spice"
    path.write_text(extracted(26.6111))
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC)
    assert resistor_check.main(["--extracted", str(path), "--schematic", str(schematic)]) == 1
    assert capsys.readouterr().out.strip().endswith("FAIL")


def test_bent_rq_extracts_at_its_sized_value():
    # needs the built GDS and netlist (make all) and signoff on the path
    extract = subprocess.run(
        ["signoff", "extract", "signoff/towl.toml", "towl_test_rq"], cwd=ROOT, capture_output=True, text=True, timeout=300
    )
    assert extract.returncode == 0, extract.stdout + extract.stderr
    assert resistor_check.main([]) == 0
