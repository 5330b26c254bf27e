import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import linepost  # noqa: E402
import logedit  # noqa: E402
from logedit import drop, drop_failure, measure, replace  # noqa: E402
from linepost import PostError  # noqa: E402

FIT_TT = (ROOT / "tests/cases/line_fit_tt.txt").read_text()
TUNING_TT = (ROOT / "tests/cases/line_tuning_tt.txt").read_text()
# the 3 ns pulse dies in the line at the slowest setting of ss_hot
TUNING_SS_HOT = (ROOT / "tests/cases/line_tuning_ss_hot.txt").read_text()

TAGS = ["slow", "fast"] + [str(code) for code in range(8)]


def run(monkeypatch, tmp_path, capsys, bench, text):
    return logedit.run(linepost.main, "linepost.py", monkeypatch, tmp_path, capsys, bench, text)


# log edits










def failure_line(name):
    return f" meas tran {name} trig v(out) val=0.9 rise=1 targ v(out) val=0.9 fall=1 failed!"




def weak_present(text, width_out="2.7e-09"):
    text = drop_failure(drop_failure(text, "width_out_weak"), "delay_weak")
    return text + f"width_out_weak = {width_out}\ndelay_weak = 5.5e-08\n"


# synthetic tuning log in ns (edges, delays, widths, taps, stops) and V ns (areas)

def tuning_values(mux=1.0, low=1.4, high=0.8):
    values = {"supply": 1.8}
    nom = [16.0 + 3.0 * code for code in range(8)]
    for code in range(8):
        values[f"tap{code}_nom"] = nom[code]
        values[f"tap{code}_low"] = low * nom[code]
        values[f"tap{code}_high"] = high * nom[code]
    delays = {"slow": low * nom[7] + mux, "fast": high * nom[0] + mux}
    delays.update({str(code): nom[code] + mux for code in range(8)})
    for tag in TAGS:
        width = 3.5 if tag in ("slow", "fast") else 3.0
        values[f"edge_{tag}"] = 5.05
        values[f"delay_{tag}"] = delays[tag]
        values[f"width_in_{tag}"] = width
        pulse(values, tag, width + 0.1)
        values[f"stop_{tag}"] = 100.0
    values["edge_weak"] = 5.05
    values["width_in_weak"] = 3.0
    values["width_out_weak"] = None
    values["stop_weak"] = 100.0
    return values


def pulse(values, tag, width):
    values[f"width_out_{tag}"] = width
    values[f"area_{tag}"] = width * values["supply"]


def tuning_text(values):
    lines = []
    for name, value in values.items():
        if value is None:
            lines.append(failure_line(name))
        else:
            scale = 1.0 if name == "supply" else 1e-9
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


def test_unknown_bench(monkeypatch, tmp_path, capsys):
    status, figures = run(monkeypatch, tmp_path, capsys, "tune", TUNING_TT)
    assert status != 0
    assert figures == {}


@pytest.mark.parametrize("bench, text", [
    ("fit", drop(FIT_TT, "tu_nom_ns")),
    ("fit", drop(FIT_TT, "high_fraction")),
    ("tuning", drop(TUNING_TT, "delay_3")),
    ("tuning", drop(TUNING_TT, "tap7_low")),
    ("tuning", drop(TUNING_TT, "edge_slow")),
    ("tuning", drop(TUNING_TT, "area_fast")),
    ("tuning", drop(TUNING_TT, "width_in_7")),
    ("tuning", drop(TUNING_TT, "supply")),
    ("tuning", drop(TUNING_TT, "stop_fast")),
    ("tuning", drop(TUNING_TT, "stop_weak")),
    ("tuning", drop(TUNING_TT, "edge_weak")),
    ("tuning", replace(TUNING_TT, "stop_3", "nan")),
    ("tuning", drop(TUNING_TT, "width_in_weak")),
    ("tuning", replace(TUNING_TT, "delay_3", "failed")),
    ("tuning", replace(TUNING_TT, "delay_3", "nan")),
    ("tuning", replace(TUNING_TT, "area_0", "inf")),
    ("tuning", replace(TUNING_TT, "supply", "nan")),
    ("tuning", replace(TUNING_TT, "width_in_weak", "nan")),
    ("tuning", replace(TUNING_TT, "width_in_weak", "failed")),
    ("fit", replace(FIT_TT, "tu_low_ns", "nan")),
    ("tuning", TUNING_TT + "delay_3 = 2.524309e-08\n"),
    ("tuning", TUNING_TT + "tap0_high = 1.338212e-08\n"),
    ("tuning", TUNING_TT + "width_in_weak = 3.000000e-09\n"),
    ("fit", FIT_TT + "inom_ua = 4.90000e+01\n"),
])
def test_bad_log_gives_no_figures(monkeypatch, tmp_path, capsys, bench, text):
    status, figures = run(monkeypatch, tmp_path, capsys, bench, text)
    assert status != 0
    assert figures == {}


def test_bad_value_raises():
    with pytest.raises(PostError, match="delay_3"):
        linepost.tuning_figures(replace(TUNING_TT, "delay_3", "failed"))
    with pytest.raises(PostError, match="delay_3"):
        linepost.tuning_figures(drop(TUNING_TT, "delay_3") + failure_line("delay_3") + "\n")
    with pytest.raises(PostError, match="measured twice"):
        linepost.tuning_figures(TUNING_TT + TUNING_TT)
    with pytest.raises(PostError, match="measured twice"):
        linepost.fit_figures(FIT_TT + FIT_TT)


# tap decode at the midpoint between taps

def test_tap_decode_midpoint_tt():
    taps = [measure(TUNING_TT, f"tap{code}_nom") * 1e9 for code in range(8)]
    mux = 1.05
    up = (taps[3] + taps[4]) / 2 + mux
    down = (taps[2] + taps[3]) / 2 + mux
    assert linepost.tap_decode([up - 0.01, down + 0.01], taps, mux) == [3, 3]
    assert linepost.tap_decode([up + 0.01, down - 0.01], taps, mux) == [4, 2]


@pytest.mark.parametrize("shift, wrong", [(1.49, 0), (1.51, 1), (-1.49, 0), (-1.51, 1)])
def test_code_lands_on_its_tap(shift, wrong):
    values = tuning_values()
    values["delay_3"] += shift
    assert tuning(values)["wrong_taps"] == wrong


def test_swapped_code_counts_tt():
    delay_6 = measure(TUNING_TT, "delay_6")
    delay_7 = measure(TUNING_TT, "delay_7")
    text = replace(replace(TUNING_TT, "delay_6", f"{delay_7:.9e}"), "delay_7", f"{delay_6:.9e}")
    # code 6's run is given code 7's stop, so that its longer pulse has left
    text = replace(text, "stop_6", f"{measure(TUNING_TT, 'stop_7'):.9e}")
    assert linepost.tuning_figures(text)["wrong_taps"] == 2


# each pulse must have left before its run stops

# the fast run is left out because a late edge there trips the chain check at tap 7 first
@pytest.mark.parametrize("tag", [tag for tag in TAGS if tag != "fast"])
@pytest.mark.parametrize("margin, passes", [(-0.01, True), (0.01, False)])
def test_late_pulse_leaves_before_run_stops(tag, margin, passes):
    values = tuning_values()
    values[f"edge_{tag}"] = values[f"stop_{tag}"] - values[f"delay_{tag}"] - values[f"width_out_{tag}"] + margin
    if passes:
        tuning(values)
    else:
        with pytest.raises(PostError, match=f"run {tag}: the pulse is still in the line"):
            tuning(values)


@pytest.mark.parametrize("tag", ["slow", "fast", "7"])
@pytest.mark.parametrize("margin, passes", [(-0.01, True), (0.01, False)])
def test_wide_pulse_leaves_before_run_stops(tag, margin, passes):
    values = tuning_values()
    width = values[f"stop_{tag}"] - values[f"edge_{tag}"] - values[f"delay_{tag}"] + margin
    pulse(values, tag, width)
    if passes:
        tuning(values)
    else:
        with pytest.raises(PostError, match=f"run {tag}: the pulse is still in the line"):
            tuning(values)


@pytest.mark.parametrize("current, tag", [("low", "slow"), ("high", "fast"), ("nom", "7")])
@pytest.mark.parametrize("margin, passes", [(-0.01, True), (0.01, False)])
def test_pulse_leaves_chain_before_run_stops(current, tag, margin, passes):
    values = tuning_values()
    values[f"stop_{tag}"] = values[f"edge_{tag}"] + values[f"tap7_{current}"] + values[f"width_in_{tag}"] - margin
    pulse(values, tag, 1.0)
    if passes:
        tuning(values)
    else:
        with pytest.raises(PostError, match=f"{current} current: the pulse is still in the chain when run {tag} stops"):
            tuning(values)


@pytest.mark.parametrize("tag", TAGS + ["weak"])
@pytest.mark.parametrize("edge", [-0.01, 100.0])
def test_edge_outside_run(tag, edge):
    values = tuning_values()
    values[f"edge_{tag}"] = edge
    with pytest.raises(PostError, match=f"run {tag}: the input edge"):
        tuning(values)


@pytest.mark.parametrize("tag", ["slow", "fast", "0", "7"])
def test_extra_output(tag):
    values = tuning_values()
    values[f"area_{tag}"] = (values[f"width_out_{tag}"] + 0.26) * values["supply"]
    assert tuning(values)["extra_output_ns"] == pytest.approx(0.26, abs=1e-9)


@pytest.mark.parametrize("first, last", [(0.3, -0.1), (-0.3, 0.1)])
def test_extra_output_largest_either_sign(first, last):
    values = tuning_values()
    values["area_slow"] = (values["width_out_slow"] + first) * values["supply"]
    values["area_7"] = (values["width_out_7"] + last) * values["supply"]
    assert tuning(values)["extra_output_ns"] == pytest.approx(first, abs=1e-9)
    values["area_slow"] = (values["width_out_slow"] + last) * values["supply"]
    values["area_7"] = (values["width_out_7"] + first) * values["supply"]
    assert tuning(values)["extra_output_ns"] == pytest.approx(first, abs=1e-9)


def test_extra_output_tt_by_hand():
    area = (measure(TUNING_TT, "width_out_4") * 1e9 + 0.4) * 1.8e-9
    text = replace(TUNING_TT, "area_4", f"{area:.9e}")
    assert linepost.tuning_figures(text)["extra_output_ns"] == pytest.approx(0.4, abs=1e-6)


# direct readings at OUT against the taps plus the mux delay

@pytest.mark.parametrize("name, tag", [("fastest", "fast"), ("slowest", "slow")])
@pytest.mark.parametrize("sign", [1, -1])
def test_method_error(name, tag, sign):
    values = tuning_values()
    estimate = values[f"delay_{tag}"]
    values[f"delay_{tag}"] = estimate * (1 + sign * 0.021)
    figures = tuning(values)
    assert figures["method_error_pct"] == pytest.approx(100 * 0.021 / (1 + sign * 0.021), rel=1e-6)
    assert figures[f"{name}_direct_ns"] == pytest.approx(values[f"delay_{tag}"], abs=1e-9)
    assert figures[f"{name}_ns"] == pytest.approx(estimate, abs=1e-9)


@pytest.mark.parametrize("fast_error, slow_error", [(0.03, 0.01), (0.01, 0.03)])
def test_method_error_largest(fast_error, slow_error):
    values = tuning_values()
    values["delay_fast"] *= 1 + fast_error
    values["delay_slow"] *= 1 + slow_error
    expected = 100 * max(fast_error / (1 + fast_error), slow_error / (1 + slow_error))
    assert tuning(values)["method_error_pct"] == pytest.approx(expected, rel=1e-6)


# worst, least and greatest in both orders

def test_fastest_first_and_last():
    values = tuning_values()
    assert tuning(values)["fastest_ns"] == pytest.approx(0.8 * 16.0 + 1.0)
    values["tap7_high"] = 5.0
    assert tuning(values)["fastest_ns"] == pytest.approx(6.0)


def test_slowest_last_and_first():
    values = tuning_values()
    assert tuning(values)["slowest_ns"] == pytest.approx(1.4 * 37.0 + 1.0)
    values["tap0_low"] = 60.0
    assert tuning(values)["slowest_ns"] == pytest.approx(61.0)


def test_overlap_first_and_last_pair():
    values = tuning_values()
    assert tuning(values)["overlap_ns"] == pytest.approx(1.4 * 16.0 - 0.8 * 19.0)
    values["tap6_low"] = 30.0
    assert tuning(values)["overlap_ns"] == pytest.approx(30.0 - 0.8 * 37.0)


@pytest.mark.parametrize("mux, code, delay", [(2.5, 2, 24.5), (0.5, 3, 25.5)])
def test_pulse_code_nearest_25ns(mux, code, delay):
    figures = tuning(tuning_values(mux=mux))
    assert figures["pulse_code"] == code
    assert figures["pulse_delay_ns"] == pytest.approx(delay)
    assert figures["mux_ns"] == pytest.approx(mux)


@pytest.mark.parametrize("first, last", [(2.4, 3.6), (3.6, 2.4)])
def test_pulse_ratio_least_greatest(first, last):
    values = tuning_values()
    pulse(values, "0", first)
    pulse(values, "7", last)
    figures = tuning(values)
    assert figures["pulse_ratio_least"] == pytest.approx(0.8)
    assert figures["pulse_ratio_greatest"] == pytest.approx(1.2)


# weak pulse at the slowest setting

def test_weak_pulse_lost_ss_hot(monkeypatch, tmp_path, capsys):
    status, lost = run(monkeypatch, tmp_path, capsys, "tuning", TUNING_SS_HOT)
    assert status == 0
    assert lost["weak_pulse_ratio"] == 0.0
    status, present = run(monkeypatch, tmp_path, capsys, "tuning", weak_present(TUNING_SS_HOT))
    assert status == 0
    assert present["weak_pulse_ratio"] == pytest.approx(0.9, rel=1e-6)
    del lost["weak_pulse_ratio"], present["weak_pulse_ratio"]
    assert lost == present


def test_weak_pulse_present_tt(monkeypatch, tmp_path, capsys):
    status, figures = run(monkeypatch, tmp_path, capsys, "tuning", TUNING_TT)
    assert status == 0
    assert figures["weak_pulse_ratio"] == pytest.approx(measure(TUNING_TT, "width_out_weak") / 3e-9, rel=1e-6)


@pytest.mark.parametrize("margin, passes", [(-0.01, True), (0.01, False)])
def test_weak_pulse_leaves_before_run_stops(margin, passes):
    values = tuning_values()
    values["width_out_weak"] = 2.5
    values["delay_weak"] = values["stop_weak"] - values["edge_weak"] - 2.5 + margin
    if passes:
        tuning(values)
    else:
        with pytest.raises(PostError, match="run weak: the pulse is still in the line"):
            tuning(values)


def test_weak_pulse_present():
    values = tuning_values()
    values["delay_weak"] = 55.0
    values["width_out_weak"] = 2.1
    assert tuning(values)["weak_pulse_ratio"] == pytest.approx(0.7)
    values["width_in_weak"] = 3.5
    assert tuning(values)["weak_pulse_ratio"] == pytest.approx(0.6)


@pytest.mark.parametrize("text", [
    drop_failure(TUNING_SS_HOT, "width_out_weak"),
    drop_failure(drop_failure(TUNING_SS_HOT, "width_out_weak"), "delay_weak"),
    weak_present(TUNING_SS_HOT, "failed"),
    weak_present(TUNING_SS_HOT, "nan"),
    weak_present(TUNING_SS_HOT) + "width_out_weak = 2.8e-09\n",
    drop_failure(TUNING_SS_HOT, "width_out_weak") + failure_line("width_in_weak") + "\n",
    drop(TUNING_SS_HOT, "width_in_weak") + failure_line("width_in_weak") + "\n",
])
def test_weak_pulse_absent_or_garbled(monkeypatch, tmp_path, capsys, text):
    status, figures = run(monkeypatch, tmp_path, capsys, "tuning", text)
    assert status != 0
    assert figures == {}


# hand calculation from the tt logs

def test_fit_tt_by_hand(monkeypatch, tmp_path, capsys):
    status, figures = run(monkeypatch, tmp_path, capsys, "fit", FIT_TT)
    assert status == 0
    low, high = 0.771170, 0.468510
    b = (low - high) / (1 / (0.7 * 49.0) - 1 / (1.3 * 49.0))
    a = low - b / (0.7 * 49.0)
    assert figures["b_ns_ua"] == pytest.approx(b, rel=0.02)
    assert figures["a_ns"] == pytest.approx(a, rel=0.02)
    assert figures["span"] == pytest.approx(low / high, rel=1e-5)
    assert 0 <= figures["fit_error_pct"] < 1.0


def test_tuning_tt_by_hand(monkeypatch, tmp_path, capsys):
    status, figures = run(monkeypatch, tmp_path, capsys, "tuning", TUNING_TT)
    assert status == 0
    fastest = 10.56451 + (13.98594 - 12.95257)
    slowest = 47.33482 + (36.28522 - 35.27413)
    overlap = (17.40064 + (13.98594 - 12.95257)) - (12.61497 + (16.53221 - 15.4757))
    assert figures["fastest_ns"] == pytest.approx(fastest, abs=1e-3)
    assert figures["slowest_ns"] == pytest.approx(slowest, abs=1e-3)
    assert figures["overlap_ns"] == pytest.approx(overlap, abs=1e-3)
    assert figures["fastest_direct_ns"] == pytest.approx(11.54385, abs=1e-4)
    assert figures["slowest_direct_ns"] == pytest.approx(48.42831, abs=1e-4)
    assert figures["pulse_code"] == 4
    assert figures["pulse_ratio"] == pytest.approx(3.423517 / 3.0, rel=1e-5)
    assert figures["slow_pulse_ratio"] == pytest.approx(3.770232 / 3.5, rel=1e-5)


def test_missing_stop_fails():
    values = tuning_values()
    del values["stop_4"]
    with pytest.raises(PostError, match="missing measures: stop_4"):
        tuning(values)


def test_overlap_negative():
    figures = tuning(tuning_values(low=1.05, high=0.95))
    assert figures["overlap_ns"] == pytest.approx(1.05 * 16.0 - 0.95 * 19.0)
    assert figures["overlap_ns"] < 0


def test_overlap_negative_tt():
    # code 1 at the high current made slower than code 0 at the low current
    figures = linepost.tuning_figures(replace(TUNING_TT, "tap1_high", "2.300000e-08"))
    overlap = (17.40064 + (13.98594 - 12.95257)) - (23.0 + (16.53221 - 15.4757))
    assert figures["overlap_ns"] == pytest.approx(overlap, abs=1e-3)
    assert figures["overlap_ns"] < 0


# fit on synthetic data

def test_fit_unit_exact():
    currents = [34.3, 49.0, 63.7]
    a, b, error = linepost.fit_unit(currents, [0.1 + 20.0 / current for current in currents])
    assert a == pytest.approx(0.1, abs=1e-9)
    assert b == pytest.approx(20.0, abs=1e-9)
    assert error < 1e-9

    _, doubled, _ = linepost.fit_unit(currents, [0.1 + 40.0 / current for current in currents])
    assert doubled / b == pytest.approx(2.0, abs=1e-9)


def test_weak_pulse_failed_and_measured():
    text = TUNING_SS_HOT + "width_out_weak = 3.0e-09\n"
    with pytest.raises(PostError):
        linepost.tuning_figures(text)


# the run form of the stage bench against the slot form it replaced, at one point

STAGE_SLOTS_TT = (ROOT / "tests/cases/stage_tuning_slots_tt.txt").read_text()
STAGE_RUNS_TT = (ROOT / "tests/cases/stage_tuning_runs_tt.txt").read_text()
FORM_NAMES = ["delay_slow", "delay_fast"] + [f"delay_{code}" for code in range(8)] + [
    f"tap{code}_{current}" for code in range(8) for current in ("low", "high", "nom")]
# the slot form's bias had not settled after its TUNE steps, which moved its readings by up to 0.12 ns here
FORM_TOLERANCE_NS = 0.3


def form_differences(slots, runs):
    return {name: abs(measure(runs, name) - measure(slots, name)) * 1e9 for name in FORM_NAMES}


def test_run_form_matches_slot_form_tt():
    differences = form_differences(STAGE_SLOTS_TT, STAGE_RUNS_TT)
    assert max(differences.values()) < FORM_TOLERANCE_NS
    assert max(differences.values()) > 0.05, "the two forms settle the bias differently"
    assert linepost.tuning_figures(STAGE_RUNS_TT)["wrong_taps"] == 0


@pytest.mark.parametrize("edit", [
    lambda text: replace(replace(text, "delay_6", f"{measure(text, 'delay_7'):.9e}"), "delay_7", f"{measure(text, 'delay_6'):.9e}"),
    lambda text: replace(replace(text, "tap3_nom", f"{measure(text, 'tap4_nom'):.9e}"), "tap4_nom", f"{measure(text, 'tap3_nom'):.9e}"),
    lambda text: replace(text, "delay_3", f"{2 * measure(text, 'delay_3'):.9e}"),
    lambda text: replace(text, "tap7_high", f"{0.5 * measure(text, 'tap7_high'):.9e}"),
    lambda text: replace(text, "delay_fast", f"{measure(text, 'delay_slow'):.9e}"),
])
def test_form_comparison_catches_swaps_and_factors(edit):
    differences = form_differences(STAGE_SLOTS_TT, edit(STAGE_RUNS_TT))
    assert max(differences.values()) > FORM_TOLERANCE_NS
