import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import linepost  # noqa: E402
from linepost import PostError  # noqa: E402

FIT_TT = (ROOT / "tests/cases/line_fit_tt.txt").read_text()
TUNING_TT = (ROOT / "tests/cases/line_tuning_tt.txt").read_text()


def run(monkeypatch, tmp_path, capsys, bench, text):
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = linepost.main(["linepost.py", bench])
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures


def tuning_values(mux=0.4, low=1.5, high=0.75):
    values = {"slot_ns": 100.0, "settle_ns": 30.0, "edge": 5.05}
    for code in range(8):
        nom = 14.0 + 2.0 * code
        values[f"tap{code}_nom"] = nom
        values[f"tap{code}_low"] = low * nom
        values[f"tap{code}_high"] = high * nom
        values[f"delay{code}"] = nom + mux
        values[f"width_in{code}"] = 3.0
        values[f"width_out{code}"] = 3.1
    return values


def tuning_text(values):
    lines = []
    for name, value in values.items():
        scale = 1.0 if name.endswith("_ns") else 1e-9
        lines.append(f"{name} = {value * scale:.12e}")
    return "\n".join(lines) + "\n"


def tuning(values):
    return linepost.tuning_figures(tuning_text(values))


# missing or garbled input

def test_signoff_dir_unset(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert linepost.main(["linepost.py", "fit"]) != 0
    assert capsys.readouterr().out == ""


def test_run_log_missing(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linepost.main(["linepost.py", "tuning"]) != 0
    assert capsys.readouterr().out == ""


def drop(text, name):
    return "\n".join(line for line in text.splitlines() if not line.startswith(name + " "))


def replace(text, name, value):
    return drop(text, name) + f"\n{name} = {value}\n"


@pytest.mark.parametrize("bench, text", [
    ("fit", drop(FIT_TT, "tu_nom_ns")),
    ("tuning", drop(TUNING_TT, "delay3")),
    ("tuning", drop(TUNING_TT, "tap7_low")),
    ("tuning", replace(TUNING_TT, "delay3", "failed")),
    ("tuning", replace(TUNING_TT, "delay3", "nan")),
    ("fit", replace(FIT_TT, "tu_low_ns", "nan")),
    ("tuning", TUNING_TT + "delay3 = 2.059290e-08\n"),
    ("fit", FIT_TT + "inom_ua = 4.90000e+01\n"),
])
def test_bad_log_gives_no_figures(monkeypatch, tmp_path, capsys, bench, text):
    status, figures = run(monkeypatch, tmp_path, capsys, bench, text)
    assert status != 0
    assert figures == {}


def test_bad_value_raises():
    with pytest.raises(PostError, match="delay3"):
        linepost.tuning_figures(replace(TUNING_TT, "delay3", "failed"))
    with pytest.raises(PostError, match="measured twice"):
        linepost.fit_figures(FIT_TT + FIT_TT)


# tap decode at the midpoint between taps

def test_tap_decode_midpoint():
    taps = [14.0, 16.0, 18.0]
    assert linepost.tap_decode([16.4 + 0.99, 16.4 - 0.99], taps, 0.4) == [1, 1]
    assert linepost.tap_decode([16.4 + 1.01, 16.4 - 1.01], taps, 0.4) == [2, 0]


@pytest.mark.parametrize("shift, wrong", [(0.99, None), (1.01, 4), (-0.99, None), (-1.01, 2)])
def test_code_lands_on_its_tap(shift, wrong):
    values = tuning_values()
    values["delay3"] += shift
    if wrong is None:
        tuning(values)
    else:
        with pytest.raises(PostError, match=f"code 3 selects tap {wrong}"):
            tuning(values)


# slot checks

@pytest.mark.parametrize("margin, passes", [(-0.01, True), (0.01, False)])
def test_pulse_leaves_before_slot_ends(margin, passes):
    values = tuning_values()
    values["width_out7"] = values["slot_ns"] - values["edge"] - values["delay7"] + margin
    if passes:
        tuning(values)
    else:
        with pytest.raises(PostError, match="code 7"):
            tuning(values)


@pytest.mark.parametrize("current", ["low", "high"])
@pytest.mark.parametrize("margin, passes", [(-0.01, True), (0.01, False)])
def test_pulse_out_before_current_steps(current, margin, passes):
    values = tuning_values()
    step = values["slot_ns"] - values["settle_ns"]
    values[f"tap7_{current}"] = step - values["edge"] - values["width_in7"] + margin
    if passes:
        tuning(values)
    else:
        with pytest.raises(PostError, match=f"{current} current"):
            tuning(values)


# worst, least and greatest in both orders

def test_fastest_first_and_last():
    values = tuning_values()
    assert tuning(values)["fastest_ns"] == pytest.approx(0.75 * 14.0 + 0.4)
    values["tap7_high"] = 5.0
    assert tuning(values)["fastest_ns"] == pytest.approx(5.4)


def test_slowest_last_and_first():
    values = tuning_values()
    assert tuning(values)["slowest_ns"] == pytest.approx(1.5 * 28.0 + 0.4)
    values["tap0_low"] = 50.0
    assert tuning(values)["slowest_ns"] == pytest.approx(50.4)


def test_overlap_first_and_last_pair():
    values = tuning_values()
    assert tuning(values)["overlap_ns"] == pytest.approx(1.5 * 14.0 - 0.75 * 16.0)
    values["tap6_low"] = 22.0
    assert tuning(values)["overlap_ns"] == pytest.approx(22.0 - 0.75 * 28.0)


def test_overlap_negative():
    figures = tuning(tuning_values(low=1.05, high=0.95))
    assert figures["overlap_ns"] == pytest.approx(1.05 * 14.0 - 0.95 * 16.0)
    assert figures["overlap_ns"] < 0


@pytest.mark.parametrize("mux, delay", [(0.3, 24.3), (1.7, 25.7)])
def test_pulse_code_nearest_25ns(mux, delay):
    figures = tuning(tuning_values(mux=mux))
    assert figures["pulse_code"] == 5
    assert figures["pulse_delay_ns"] == pytest.approx(delay)


@pytest.mark.parametrize("first, last", [(2.4, 3.6), (3.6, 2.4)])
def test_pulse_ratio_least_greatest(first, last):
    values = tuning_values()
    values["width_out0"] = first
    values["width_out7"] = last
    figures = tuning(values)
    assert figures["pulse_ratio_least"] == pytest.approx(0.8)
    assert figures["pulse_ratio_greatest"] == pytest.approx(1.2)


# hand calculation from the tt logs

def test_fit_tt_by_hand(monkeypatch, tmp_path, capsys):
    status, figures = run(monkeypatch, tmp_path, capsys, "fit", FIT_TT)
    assert status == 0
    low, nom, high = 0.674730, 0.501602, 0.406668
    b = (low - high) / (1 / (0.7 * 49.0) - 1 / (1.3 * 49.0))
    a = nom - b / 49.0
    assert figures["b_ns_ua"] == pytest.approx(b, rel=0.02)
    assert figures["a_ns"] == pytest.approx(a, rel=0.02)
    assert figures["span"] == pytest.approx(low / high, rel=1e-5)
    assert 0 <= figures["fit_error_pct"] < 1.0


def test_tuning_tt_by_hand(monkeypatch, tmp_path, capsys):
    status, figures = run(monkeypatch, tmp_path, capsys, "tuning", TUNING_TT)
    assert status == 0
    fastest = 11.41913 + (14.44510 - 14.06861)
    slowest = 45.08186 + (33.84638 - 33.47063)
    overlap = (18.96285 + (14.44510 - 14.06861)) - (13.08367 + (16.48983 - 16.12127))
    assert figures["fastest_ns"] == pytest.approx(fastest, abs=1e-3)
    assert figures["slowest_ns"] == pytest.approx(slowest, abs=1e-3)
    assert figures["overlap_ns"] == pytest.approx(overlap, abs=1e-3)
    assert figures["pulse_code"] == 4


# fit on synthetic data

def test_fit_unit_exact():
    currents = [34.3, 49.0, 63.7]
    a, b, error = linepost.fit_unit(currents, [0.1 + 20.0 / current for current in currents])
    assert a == pytest.approx(0.1, abs=1e-9)
    assert b == pytest.approx(20.0, abs=1e-9)
    assert error < 1e-9

    _, doubled, _ = linepost.fit_unit(currents, [0.1 + 40.0 / current for current in currents])
    assert doubled / b == pytest.approx(2.0, abs=1e-9)
