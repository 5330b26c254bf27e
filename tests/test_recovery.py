import copy
import pathlib
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import recovery  # noqa: E402
from recovery import EstimateError  # noqa: E402

DEFAULT = tomllib.loads((ROOT / "config/default.toml").read_text())

# the default sizes with 3 x 3 um MIMs, grown to 3.15 um a side at 2 fF/um2, and W 0.75 and 1.5 um against the
# bench diodes of 3 and 6 um
CONFIG = copy.deepcopy(DEFAULT)
CONFIG["stage"]["trim"]["mim"] = {"w": 3.0, "l": 3.0}
CONFIG["stage"]["stretch"]["mim"] = {"w": 3.0, "l": 3.0}
MIM_FF = 2.0 * 3.15 * 3.15
STARVED_UA = 49.0 * 0.25


def test_estimate_by_hand():
    figures = recovery.estimate(CONFIG, 1.8)
    trim = MIM_FF * 0.9 / STARVED_UA
    assert figures["trim_ns"] == pytest.approx(trim, rel=1e-9)
    assert figures["hold_ns"] == pytest.approx(trim, rel=1e-9)
    assert figures["w_line_ns"] == pytest.approx(2 * trim, rel=1e-9)
    assert figures["spacing_ns"] == pytest.approx(3 * trim, rel=1e-9)
    assert figures["reset_ns"] == pytest.approx(MIM_FF * 0.9 / 216.7, rel=1e-9)


def test_hold_follows_its_own_sizes():
    config = copy.deepcopy(CONFIG)
    config["stage"]["stretch"]["starve"]["w"] = 3.0
    config["stage"]["stretch"]["mim"] = {"w": 4.0, "l": 4.0}
    figures = recovery.estimate(config, 1.8)
    assert figures["hold_ns"] == pytest.approx(2.0 * 4.15 * 4.15 * 0.9 / (2 * STARVED_UA), rel=1e-9)
    assert figures["trim_ns"] == pytest.approx(MIM_FF * 0.9 / STARVED_UA, rel=1e-9)


def test_wiring_adds_to_each_node():
    figures = recovery.estimate(CONFIG, 1.8, trim_wiring_ff=10.0, hold_wiring_ff=5.0)
    assert figures["trim_ns"] == pytest.approx((MIM_FF + 10.0) * 0.9 / STARVED_UA, rel=1e-9)
    assert figures["hold_ns"] == pytest.approx((MIM_FF + 5.0) * 0.9 / STARVED_UA, rel=1e-9)
    assert figures["reset_ns"] == pytest.approx((MIM_FF + 10.0) * 0.9 / 216.7, rel=1e-9)
    with pytest.raises(EstimateError, match="positive"):
        recovery.estimate(CONFIG, 1.8, hold_wiring_ff=-1.0)


def test_recovery_after_a_first_pulse():
    figures = recovery.estimate(CONFIG, 1.8)
    assert recovery.recovery_ns(figures, 4.0) == pytest.approx(figures["spacing_ns"] - 4.0, rel=1e-9)
    # a first pulse wider than the whole recovery leaves only the trim's reset
    assert recovery.recovery_ns(figures, 6.0) == pytest.approx(figures["reset_ns"], rel=1e-9)
    with pytest.raises(EstimateError, match="narrower than the trim"):
        recovery.recovery_ns(figures, figures["trim_ns"] * 0.99)


@pytest.mark.parametrize("ratio, agrees", [(1.99, True), (2.01, False), (1 / 1.99, True), (1 / 2.01, False)])
def test_agreement_past_a_factor_of_two(ratio, agrees):
    if agrees:
        assert recovery.agreement(4.0 * ratio, 4.0) == pytest.approx(ratio)
    else:
        with pytest.raises(EstimateError, match="a ratio of"):
            recovery.agreement(4.0 * ratio, 4.0)


@pytest.mark.parametrize("measured, estimated", [(0.0, 4.0), (4.0, -1.0)])
def test_agreement_needs_positive_times(measured, estimated):
    with pytest.raises(EstimateError, match="positive"):
        recovery.agreement(measured, estimated)


def without(path):
    config = copy.deepcopy(CONFIG)
    *parents, last = path
    table = config
    for key in parents:
        table = table[key]
    del table[last]
    return config


@pytest.mark.parametrize("config", [
    without(["stage", "trim"]),
    without(["stage", "stretch", "mim"]),
    without(["line", "bias", "nominal_ua"]),
    without(["line", "unit", "starve_p"]),
])
def test_missing_size(config):
    with pytest.raises(EstimateError, match="lacks"):
        recovery.estimate(config, 1.8)


def test_zero_current():
    config = copy.deepcopy(CONFIG)
    config["line"]["bias"]["nominal_ua"] = 0.0
    with pytest.raises(EstimateError, match="positive"):
        recovery.estimate(config, 1.8)


def test_main_prints_the_figures(capsys):
    assert recovery.main(["recovery.py", "1.8", "4.1", "10", "10", "5.5"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    side = DEFAULT["stage"]["trim"]["mim"]["w"] + 0.15
    assert float(lines["spacing_ns"]) == pytest.approx(3 * (2.0 * side * side + 10) * 0.9 / STARVED_UA, rel=1e-5)
    assert float(lines["ratio"]) == pytest.approx(5.5 / float(lines["spacing_ns"]), rel=1e-5)


@pytest.mark.parametrize("argv, status", [
    (["recovery.py", "1.8", "4.1"], 2),
    (["recovery.py", "1.8", "four", "0", "0"], 1),
    (["recovery.py", "nan", "4.1", "0", "0"], 1),
    (["recovery.py", "1.8", "4.1", "0", "0", "20.0"], 1),
    (["recovery.py", "1.8", "0.5", "0", "0"], 1),
    (["recovery.py", "1.8", "4.1", "-1", "0"], 1),
])
def test_main_fails(capsys, argv, status):
    assert recovery.main(argv) == status
    assert capsys.readouterr().out == ""


def test_main_without_config(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(recovery, "CONFIG", tmp_path / "missing.toml")
    assert recovery.main(["recovery.py", "1.8", "4.1", "0", "0"]) == 1
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[stage\n")
    monkeypatch.setattr(recovery, "CONFIG", garbled)
    assert recovery.main(["recovery.py", "1.8", "4.1", "0", "0"]) == 1
    assert capsys.readouterr().out == ""
