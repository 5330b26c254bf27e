import pathlib
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import gen_photon  # noqa: E402
import gen_restorer  # noqa: E402
import stagepost  # noqa: E402
import logedit  # noqa: E402
from logedit import drop, drop_failure, is_failure, measure, replace  # noqa: E402
from linepost import PostError  # noqa: E402

# measure lines of schematic runs of signoff sim at commit 9071c3b, each named in its file's first line
CASES = ROOT / "tests/cases"
GATEOFF_TT = (CASES / "gateoff_tt.txt").read_text()
PHOTON_TT = (CASES / "photon_tt.txt").read_text()
ARMLEAD_SS = (CASES / "armlead_ss_hot.txt").read_text()
ARMFALL_TT = (CASES / "armfall_tt.txt").read_text()
RESTORER_TT = (CASES / "restorer_tt.txt").read_text()


def run(monkeypatch, tmp_path, capsys, bench, text):
    return logedit.run(stagepost.main, "stagepost.py", monkeypatch, tmp_path, capsys, bench, text)


# log edits










def fail(text, name):
    return drop(text, name) + failure_line(name) + "\n"


def measured(text, name, value):
    return drop_failure(drop(text, name), name) + f"{name} = {value}\n"


def failure_line(name):
    return f" .meas tran {name} when v(vout)=    9.000000000000000e-01     rise=1 failed!"




def has_failure(text, name):
    return any(is_failure(line, name) for line in text.splitlines())


# photon sweep; the tt run gives a runt for the photon 0.5 ns before GATE falls (f22)

FULL_TT = measure(PHOTON_TT, "width_ref") * 1e9


def photon(text):
    return stagepost.photon_figures(text)


def clean_tt():
    return measured(PHOTON_TT, "width_f22", f"{FULL_TT * 1e-9:.6e}")


def inject(text, tag, width_ns=FULL_TT, delay_ns=0.55):
    up = measure(text, f"photon_{tag}") + delay_ns * 1e-9
    text = measured(text, f"up1_{tag}", f"{up:.6e}")
    return measured(text, f"width_{tag}", f"{width_ns * 1e-9:.6e}")


def lose(text, tag):
    return replace(fail(fail(text, f"up1_{tag}"), f"width_{tag}"), f"peak_{tag}", "1e-05")


def test_photon_tt_by_hand(monkeypatch, tmp_path, capsys):
    status, figures = run(monkeypatch, tmp_path, capsys, "photon", PHOTON_TT)
    assert status == 0
    assert FULL_TT == pytest.approx(4.151624)
    assert 2.457107 / FULL_TT < 0.7
    assert figures["bad_cases"] == 1
    assert figures["runts"] == 1
    assert figures["doubles"] == figures["pulses_before_gate"] == figures["missed"] == figures["spurious"] == 0
    assert figures["sense_ns"] == pytest.approx(0.2643631, abs=1e-5)
    assert figures["full_width_ns"] == pytest.approx(4.151624, abs=1e-5)
    assert figures["earliest_inject_ns"] == pytest.approx(0.0, abs=1e-9)
    assert figures["latest_inject_ns"] == pytest.approx(-0.5, abs=1e-9)
    assert figures["width_least_ns"] == pytest.approx(2.457107, abs=1e-5)
    assert figures["width_greatest_ns"] == pytest.approx(4.177247, abs=1e-5)


def test_photon_clean_tt():
    figures = photon(clean_tt())
    assert figures["bad_cases"] == 0
    assert figures["width_least_ns"] == pytest.approx(3.646055, abs=1e-6)


@pytest.mark.parametrize("ratio, runts", [(0.69, 1), (0.71, 0), (1.29, 0), (1.31, 1)])
def test_photon_full_width_limits(ratio, runts):
    figures = photon(inject(clean_tt(), "f12", width_ns=ratio * FULL_TT))
    assert figures["runts"] == runts
    assert figures["bad_cases"] == runts


def test_photon_pulse_that_never_ends_is_a_runt():
    figures = photon(fail(clean_tt(), "width_f12"))
    assert figures["runts"] == 1


@pytest.mark.parametrize("peak, runts", [(0.46, 1), (0.44, 0)])
def test_photon_partial_swing(peak, runts):
    # a quarter of the 1.8 V supply is 0.45 V
    figures = photon(replace(clean_tt(), "peak_f23", f"{peak}"))
    assert figures["runts"] == runts


def test_photon_double():
    text = clean_tt()
    second = measure(text, "up1_r26") + 6e-9
    figures = photon(measured(text, "up2_r26", f"{second:.6e}"))
    assert figures["doubles"] == 1
    assert figures["bad_cases"] == 1


@pytest.mark.parametrize("tag, early, earliest", [("r22", 1, -0.5), ("r23", 0, -0.25)])
def test_photon_before_the_sensing_delay(tag, early, earliest):
    # the sensing delay at tt is 0.264 ns, so a photon 0.25 ns ahead of GATE may inject and one 0.5 ns ahead may not
    figures = photon(inject(clean_tt(), tag))
    assert figures["pulses_before_gate"] == early
    assert figures["earliest_inject_ns"] == pytest.approx(earliest)


def test_photon_sensing_delay_moves_the_edge():
    text = inject(clean_tt(), "r23")
    assert photon(text)["pulses_before_gate"] == 0
    assert photon(replace(text, "sense", "2.4e-10"))["pulses_before_gate"] == 1


@pytest.mark.parametrize("tag, missed", [("r24", 1), ("r28", 1), ("f20", 1), ("f21", 0), ("f00", 1)])
def test_photon_missed_inside_the_window(tag, missed):
    # at tt a photon must inject from GATE rising until 0.264 + 0.5 ns before GATE falls
    figures = photon(lose(clean_tt(), tag))
    assert figures["missed"] == missed
    assert figures["bad_cases"] == missed


def test_photon_earliest_and_latest():
    text = clean_tt()
    assert photon(lose(text, "r24"))["earliest_inject_ns"] == pytest.approx(0.25)
    assert photon(lose(text, "f22"))["latest_inject_ns"] == pytest.approx(-0.75)
    assert photon(inject(text, "f23"))["latest_inject_ns"] == pytest.approx(-0.25)


def test_photon_spurious():
    text = clean_tt()
    early = measure(text, "photon_r26") - 1e-10
    figures = photon(measured(text, "up1_r26", f"{early:.6e}"))
    assert figures["spurious"] == 1


def test_photon_case_counted_once():
    text = inject(clean_tt(), "r22")
    second = measure(text, "up1_r22") + 6e-9
    figures = photon(measured(text, "up2_r22", f"{second:.6e}"))
    assert figures["pulses_before_gate"] == 1
    assert figures["doubles"] == 1
    assert figures["bad_cases"] == 1


@pytest.mark.parametrize("first, last", [(3.0, 3.1), (3.1, 3.0)])
def test_photon_width_least(first, last):
    figures = photon(inject(inject(clean_tt(), "r25", first), "f12", last))
    assert figures["width_least_ns"] == pytest.approx(3.0)


@pytest.mark.parametrize("first, last", [(4.5, 4.6), (4.6, 4.5)])
def test_photon_width_greatest(first, last):
    figures = photon(inject(inject(clean_tt(), "r25", first), "f12", last))
    assert figures["width_greatest_ns"] == pytest.approx(4.6)


def test_photon_reference_lost():
    with pytest.raises(PostError, match="ref"):
        photon(lose(PHOTON_TT, "ref"))


def test_photon_sweep_without_any_pulse():
    for edge in ("rise", "fall"):
        text = PHOTON_TT
        for tag, side, _ in gen_photon.cases():
            if side == edge and tag != "ref" and not has_failure(text, f"up1_{tag}"):
                text = lose(text, tag)
        with pytest.raises(PostError, match=f"{edge} sweep"):
            photon(text)


@pytest.mark.parametrize("text", [
    drop(PHOTON_TT, "photon_r12"),
    drop(PHOTON_TT, "peak_f04"),
    drop(PHOTON_TT, "sense"),
    drop(PHOTON_TT, "gate_fall"),
    drop(PHOTON_TT, "supply"),
    drop(PHOTON_TT, "up1_r24"),
    drop_failure(PHOTON_TT, "up2_r24"),
    drop_failure(PHOTON_TT, "width_r04"),
    replace(PHOTON_TT, "width_r25", "nan"),
    replace(PHOTON_TT, "width_r25", "failed"),
    replace(PHOTON_TT, "photon_f08", "abc"),
    replace(PHOTON_TT, "supply", "0"),
    PHOTON_TT + "width_r25 = 4.1e-09\n",
    PHOTON_TT + failure_line("up1_r00") + "\n",
    PHOTON_TT + failure_line("up1_r24") + "\n",
    fail(PHOTON_TT, "up1_r25"),
    PHOTON_TT[: len(PHOTON_TT) // 2],
    "",
])
def test_photon_bad_log(monkeypatch, tmp_path, capsys, text):
    status, figures = run(monkeypatch, tmp_path, capsys, "photon", text)
    assert status != 0
    assert figures == {}


def test_photon_deck_is_generated():
    deck = (ROOT / "tb/frontend_photon.sp").read_text()
    assert deck == gen_photon.deck()
    assert "generated by tb/gen_photon.py" in deck.splitlines()[1]


def test_photon_cases():
    found = gen_photon.cases()
    assert len(found) == 17 + 17 + 1
    assert found[-1] == ("ref", "rise", 8000)
    for edge, letter in (("rise", "r"), ("fall", "f")):
        cases = [(tag, offset) for tag, side, offset in found[:-1] if side == edge]
        offsets = [offset for _, offset in cases]
        assert offsets[:5] == [-6000, -5000, -4000, -3000, -2000] and offsets[-1] == 1000
        assert all(later - earlier == 250 for earlier, later in zip(offsets[4:], offsets[5:]))
        assert all(tag == f"{letter}{(offset + 6000) // 250:02d}" for tag, offset in cases)


def test_photon_gate_driver_keeps_the_full_sweep_edge():
    # 10 Ohm drove the 59 front ends of the sweep in 0.25 ns steps throughout
    line = next(line for line in gen_photon.deck().splitlines() if line.startswith("rgate "))
    ohm = float(line.split()[-1])
    assert ohm * len(gen_photon.cases()) == pytest.approx(10 * 59, rel=1e-3)


def test_photon_may_fail_matches_deck():
    config = tomllib.loads((ROOT / "signoff/towl.toml").read_text())
    bench = next(bench for bench in config["bench"] if bench["name"] == "photon")
    assert bench["may_fail"] == gen_photon.may_fail()
    deck = gen_photon.deck()
    for name in bench["may_fail"]:
        assert f".meas tran {name} " in deck


# crossings of VOUT, shared by the gate-off and the ARM-fall benches

def with_crossings(text, count):
    for index in range(1, count + 1):
        text = measured(text, f"vout_up{index}", f"{index * 1e-8:.6e}")
    return text


@pytest.mark.parametrize("count", [0, 1, 2, 4])
def test_vout_pulses(count):
    assert stagepost.vout_pulses(with_crossings(GATEOFF_TT, count)) == count


@pytest.mark.parametrize("text, message", [
    (measured(GATEOFF_TT, "vout_up2", "3e-08"), "out of order"),
    (GATEOFF_TT + "vout_up1 = 3e-08\n", "failed and as measured"),
    (GATEOFF_TT + failure_line("vout_up3") + "\n", "failed twice"),
    (drop_failure(GATEOFF_TT, "vout_up4"), "missing measures: vout_up4"),
    (with_crossings(GATEOFF_TT, 1) + "vout_up1 = 2e-08\n", "measured twice"),
])
def test_vout_pulses_garbled(text, message):
    with pytest.raises(PostError, match=message):
        stagepost.vout_pulses(text)


# gate off at tt and Ve = 3.3 V

def test_gateoff_tt_by_hand(monkeypatch, tmp_path, capsys):
    status, figures = run(monkeypatch, tmp_path, capsys, "gateoff", GATEOFF_TT)
    assert status == 0
    assert figures["pulses"] == 0
    # X moves 2 uV either way, VOUT at most 10.5 nV
    assert figures["line_swing_pct"] == pytest.approx(100 * 2e-6 / 1.8, rel=1e-3)


@pytest.mark.parametrize("swing, beyond", [(0.099, False), (0.101, True)])
def test_gateoff_swing_limit(swing, beyond):
    text = replace(GATEOFF_TT, "x_low", f"{1.8 - swing * 1.8:.9f}")
    figures = stagepost.gateoff_figures(text)
    assert figures["line_swing_pct"] == pytest.approx(100 * swing, rel=1e-6)
    assert (figures["line_swing_pct"] > 10) == beyond


@pytest.mark.parametrize("x_low, vout_high, swing", [(1.7, 0.05, 0.1), (1.75, 0.1, 0.1 - 3.927474e-07)])
def test_gateoff_swing_largest_either_node(x_low, vout_high, swing):
    text = replace(replace(GATEOFF_TT, "x_low", f"{x_low}"), "vout_high", f"{vout_high}")
    assert stagepost.gateoff_figures(text)["line_swing_pct"] == pytest.approx(100 * swing / 1.8, rel=1e-6)


def test_gateoff_one_pulse_past_the_limit():
    assert stagepost.gateoff_figures(with_crossings(GATEOFF_TT, 1))["pulses"] == 1


@pytest.mark.parametrize("text", [
    drop(GATEOFF_TT, "x_rest"),
    drop(GATEOFF_TT, "supply"),
    replace(GATEOFF_TT, "vout_low", "nan"),
    replace(GATEOFF_TT, "supply", "0"),
    GATEOFF_TT + "x_high = 1.8\n",
    GATEOFF_TT + "vout_up2 = 4e-08\n",
    GATEOFF_TT[: len(GATEOFF_TT) // 2],
])
def test_gateoff_bad_log(monkeypatch, tmp_path, capsys, text):
    status, figures = run(monkeypatch, tmp_path, capsys, "gateoff", text)
    assert status != 0
    assert figures == {}


# ARM lead at ss_hot and Ve = 2.3 V

def test_armlead_ss_hot_by_hand(monkeypatch, tmp_path, capsys):
    status, figures = run(monkeypatch, tmp_path, capsys, "armlead", ARMLEAD_SS)
    assert status == 0
    assert figures["detected"] == 1
    assert figures["lead_ns"] == pytest.approx(93.05 - 20.05, abs=1e-4)
    assert figures["dead_ns"] == pytest.approx(59.06394 - 10.005, abs=1e-4)
    assert figures["lead_dead_times"] == pytest.approx(73.0 / 49.05894, rel=1e-5)
    assert figures["aval_to_x_ns"] == pytest.approx(94.88168 - 94.005, abs=1e-4)
    assert figures["cathode_at_gate_v"] == pytest.approx(3.190451, abs=1e-5)
    assert figures["clamp_v"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("ratio, passes", [(1.499, True), (1.501, False)])
def test_armlead_lead_limit(ratio, passes):
    text = replace(ARMLEAD_SS, "dead_s", f"{73e-9 / ratio:.9e}")
    if passes:
        assert stagepost.armlead_figures(text)["lead_dead_times"] == pytest.approx(ratio, rel=1e-6)
    else:
        with pytest.raises(PostError, match="dead times"):
            stagepost.armlead_figures(text)


def test_armlead_photon_lost_reads_zero():
    figures = stagepost.armlead_figures(fail(fail(ARMLEAD_SS, "x_fall"), "aval_to_x_s"))
    assert figures["detected"] == 0
    assert "aval_to_x_ns" not in figures
    assert figures["lead_dead_times"] == pytest.approx(73.0 / 49.05894, rel=1e-5)


@pytest.mark.parametrize("text, message", [
    (fail(ARMLEAD_SS, "x_fall"), "disagree"),
    (fail(ARMLEAD_SS, "aval_to_x_s"), "disagree"),
    (replace(ARMLEAD_SS, "x_fall", "9.3e-08"), "before the photon"),
    (replace(ARMLEAD_SS, "dead_s", "-4.9e-08"), "positive"),
    (replace(ARMLEAD_SS, "lead_s", "0"), "positive"),
])
def test_armlead_inconsistent(text, message):
    with pytest.raises(PostError, match=message):
        stagepost.armlead_figures(text)


@pytest.mark.parametrize("text", [
    drop(ARMLEAD_SS, "dead_s"),
    drop(ARMLEAD_SS, "cathode_at_gate"),
    drop(ARMLEAD_SS, "x_fall"),
    replace(ARMLEAD_SS, "lead_s", "nan"),
    replace(ARMLEAD_SS, "photon_s", "failed"),
    ARMLEAD_SS + "dead_s = 4.9e-08\n",
    ARMLEAD_SS + failure_line("x_fall") + "\n",
    ARMLEAD_SS[: len(ARMLEAD_SS) // 2],
])
def test_armlead_bad_log(monkeypatch, tmp_path, capsys, text):
    status, figures = run(monkeypatch, tmp_path, capsys, "armlead", text)
    assert status != 0
    assert figures == {}


# ARM falling 5 ns before GATE, tt

def test_armfall_tt_by_hand(monkeypatch, tmp_path, capsys):
    status, figures = run(monkeypatch, tmp_path, capsys, "armfall", ARMFALL_TT)
    assert status == 0
    assert figures["pulses"] == 0
    assert figures["x_swing_pct"] == pytest.approx(100 * 2e-6 / 1.8, rel=1e-3)
    assert figures["vout_swing_pct"] == pytest.approx(100 * (3.927474e-07 - 1.299463e-08) / 1.8, rel=1e-4)
    assert figures["lead_ns"] == pytest.approx(29.55 - 24.55, abs=1e-4)
    assert figures["cathode_end_v"] == pytest.approx(2.109347e-08, rel=1e-5)


@pytest.mark.parametrize("count", [1, 2])
def test_armfall_pulses(count):
    assert stagepost.armfall_figures(with_crossings(ARMFALL_TT, count))["pulses"] == count


@pytest.mark.parametrize("x_high, x_low, swing", [(1.9, 1.75, 0.1), (1.85, 1.7, 0.1), (1.81, 1.7, 0.1)])
def test_armfall_x_swing_either_way(x_high, x_low, swing):
    text = replace(replace(ARMFALL_TT, "x_high", f"{x_high}"), "x_low", f"{x_low}")
    assert stagepost.armfall_figures(text)["x_swing_pct"] == pytest.approx(100 * swing / 1.8, rel=1e-6)


@pytest.mark.parametrize("text", [
    drop(ARMFALL_TT, "x_high"),
    drop(ARMFALL_TT, "lead_s"),
    replace(ARMFALL_TT, "lead_s", "-5e-09"),
    replace(ARMFALL_TT, "x_rest", "inf"),
    ARMFALL_TT + "x_low = 1.7\n",
    measured(ARMFALL_TT, "vout_up3", "4e-08"),
    ARMFALL_TT[: len(ARMFALL_TT) // 2],
])
def test_armfall_bad_log(monkeypatch, tmp_path, capsys, text):
    status, figures = run(monkeypatch, tmp_path, capsys, "armfall", text)
    assert status != 0
    assert figures == {}


# command line

def test_signoff_dir_unset(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert stagepost.main(["stagepost.py", "photon"]) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("bench", ["gateoff", "photon", "armlead", "armfall", "restorer"])
def test_run_log_missing(monkeypatch, tmp_path, capsys, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stagepost.main(["stagepost.py", bench]) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("argv", [["stagepost.py"], ["stagepost.py", "armrise"], ["stagepost.py", "photon", "tt"]])
def test_usage(monkeypatch, tmp_path, capsys, argv):
    (tmp_path / "run.log").write_text(PHOTON_TT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stagepost.main(argv) == 2
    assert capsys.readouterr().out == ""


# width restorer; slots of 45 to 110 ns follow one another in one transient (gen_restorer.starts()): w15 from 45
# ns, w20 from 90 to 145 ns, lone from 255 ns, pair from 310 to 370 ns, the gap pairs from 370 ns, the rec pairs
# from 945 ns, slow from 1185 and fast from 1295 to 1380 ns

RESTORER_FF = (CASES / "restorer_ff_cold.txt").read_text()
LINE_TT = measure(RESTORER_TT, "width_out_w30") * 1e9
START, END = gen_restorer.starts()


def ns_of(text, name):
    return measure(text, name) * 1e9


# delays in ns of the schematic ff_cold run, where the pair leaves as two pulses
FF_LONE, FF_LONE_LO = ns_of(RESTORER_FF, "delay_lone"), ns_of(RESTORER_FF, "delay_lo_lone")
FF_DELAY, FF_DELAY2, FF_DELAY2_LO = (ns_of(RESTORER_FF, name) for name in ("delay_pair", "delay2_pair", "delay2_lo_pair"))


def restorer(text):
    return stagepost.restorer_figures(text)


def out_width(text, tag, ratio, line=LINE_TT):
    return replace(text, f"width_out_{tag}", f"{ratio * line * 1e-9:.9e}")


def at(tag, ns):
    return f"{(START[tag] + ns) * 1e-9:.6e}"


def delayed(text, name, ns):
    """Moves a delay measure and the VOUT crossing that it ends on by ns."""
    return replace(text, name, f"{(ns_of(text, name) + ns) * 1e-9:.9e}")


def test_restorer_tt_by_hand(monkeypatch, tmp_path, capsys):
    status, figures = run(monkeypatch, tmp_path, capsys, "restorer", RESTORER_TT)
    assert status == 0
    assert figures["w_line_ns"] == pytest.approx(3.622282, abs=1e-5)
    assert figures["delay_ns"] == pytest.approx(20.86938, abs=1e-4)
    assert figures["width_ratio_least"] == pytest.approx(3.618420 / 3.622282, rel=1e-5)
    assert figures["width_ratio_greatest"] == pytest.approx(1.0, rel=1e-6)
    assert figures["width_ratio_worst"] == figures["width_ratio_least"]

    # the 1.2 and 1.5 ns pulses die before the restorer, so their first crossings land in later slots
    assert figures["narrow_ratio"] == 0
    assert figures["width_w15_ns"] == 0
    assert figures["narrow_pulses"] == 0
    assert figures["lo_width_w12_ns"] == 0
    assert figures["lo_width_w20_ns"] == pytest.approx(2.031520, abs=1e-5)
    assert figures["most_pulses"] == figures["slow_pulses"] == figures["fast_pulses"] == 1

    # the pair merges, so its second edge counts as late by the rest of the slot
    assert figures["pair_pulses"] == 1
    lone = ns_of(RESTORER_TT, "delay_lone")
    assert figures["pair_first_ps"] == pytest.approx(1e3 * abs(ns_of(RESTORER_TT, "delay_pair") - lone), abs=0.01)
    assert figures["pair_second_ps"] == pytest.approx(1e3 * (370 - (315.05 + 5.5) - 20.86938), abs=0.1)
    assert figures["pair_ps"] == figures["pair_second_ps"]
    assert "pair_restorer_ps" not in figures

    # gaps of 1.25 and 1.5 ns close in the line, 1.75 ns leaves the second edge 258 ps early and 2 ns 57 ps
    assert figures["pair_gap_ns"] == pytest.approx(2.5, abs=1e-6)
    assert figures["least_gap_lo_ns"] == pytest.approx(ns_of(RESTORER_TT, "gap_lo_gap175"), abs=1e-5)
    assert figures["recovery_ns"] == figures["least_gap_lo_ns"]

    # after a 2.5 ns pulse the restorer moves the second edge by 90 ps at 3.99 ns and by 42 ps at 4.46 ns
    spacing = {tag: ns_of(RESTORER_TT, f"lo_up2_{tag}") - ns_of(RESTORER_TT, f"lo_up1_{tag}") for tag in ("rec425", "rec450")}
    assert figures["failed_spacing_ns"] == pytest.approx(spacing["rec425"], abs=1e-5)
    assert figures["recovery_spacing_ns"] == pytest.approx(spacing["rec450"], abs=1e-5)
    assert figures["least_spacing_lo_ns"] == figures["failed_spacing_ns"]
    assert figures["extra_output_ns"] == pytest.approx(8.95450e-09 * 1e9 / 1.8 - 5.017538, abs=1e-4)


def test_restorer_ff_cold_pair_by_hand():
    figures = restorer(RESTORER_FF)
    assert figures["pair_pulses"] == 2
    assert figures["pair_first_ps"] == pytest.approx(1e3 * abs(FF_DELAY - FF_LONE), abs=0.01)
    assert figures["pair_second_ps"] == pytest.approx(1e3 * (FF_LONE - FF_DELAY2), abs=0.01)
    assert figures["pair_ps"] == figures["pair_second_ps"]
    restorer_shift = (FF_DELAY2 - FF_DELAY2_LO) - (FF_LONE - FF_LONE_LO)
    assert figures["pair_restorer_ps"] == pytest.approx(1e3 * abs(restorer_shift), abs=0.01)
    assert figures["narrow_pulses"] == 1
    assert figures["narrow_ratio"] == 0


@pytest.mark.parametrize("ratio", [0.69, 1.31])
def test_restorer_width_past_limit(ratio):
    figures = restorer(out_width(RESTORER_TT, "w60", ratio))
    assert figures["width_ratio_worst"] == pytest.approx(ratio, rel=1e-6)
    assert abs(figures["width_ratio_worst"] - 1) > 0.3


@pytest.mark.parametrize("first, last, worst", [(0.75, 1.2, 0.75), (1.2, 0.75, 0.75), (0.8, 1.25, 1.25), (1.25, 0.8, 1.25)])
def test_restorer_width_worst_either_order(first, last, worst):
    figures = restorer(out_width(out_width(RESTORER_TT, "w20", first), "lone", last))
    assert figures["width_ratio_worst"] == pytest.approx(worst, rel=1e-6)
    assert figures["width_ratio_least"] == pytest.approx(min(first, last), rel=1e-6)
    assert figures["width_ratio_greatest"] == pytest.approx(max(first, last), rel=1e-6)


def test_restorer_line_width_from_the_3ns_pulse():
    figures = restorer(replace(RESTORER_TT, "width_out_w30", f"{2 * LINE_TT * 1e-9:.9e}"))
    assert figures["w_line_ns"] == pytest.approx(2 * LINE_TT, rel=1e-6)
    assert figures["width_ratio_least"] == pytest.approx(3.618420 / (2 * LINE_TT), rel=1e-5)


def narrow_pulse(text, ratio, tag="w12"):
    return out_width(replace(text, f"up1_{tag}", at(tag, 30)), tag, ratio)


@pytest.mark.parametrize("ratio", [0.69, 0.71])
def test_restorer_narrow_pulse_present(ratio):
    assert restorer(narrow_pulse(RESTORER_TT, ratio))["narrow_ratio"] == pytest.approx(ratio, rel=1e-6)


# exactly one pulse for 1.5 ns and at code 7: none, one and two
@pytest.mark.parametrize("tag, figure", [("w15", "narrow_pulses"), ("slow", "slow_pulses"), ("fast", "fast_pulses")])
def test_restorer_one_pulse_counts(tag, figure):
    one = narrow_pulse(RESTORER_TT, 1.0, "w15") if tag == "w15" else RESTORER_TT
    assert restorer(one)[figure] == 1
    second = 40 if tag == "w15" else 90 if tag == "slow" else 80
    assert restorer(replace(drop_failure(one, f"up2_{tag}"), f"up2_{tag}", at(tag, second)))[figure] == 2
    if tag != "w15":
        none = drop(drop_failure(replace(one, f"up1_{tag}", at(tag, 200)), f"up2_{tag}"), f"up2_{tag}")
        assert restorer(none + failure_line(f"up2_{tag}") + "\n")[figure] == 0


@pytest.mark.parametrize("tag, second", [("w20", 40), ("slow", 85), ("w12", 40)])
def test_restorer_two_pulses_in_a_slot(tag, second):
    text = RESTORER_TT if tag != "w12" else narrow_pulse(RESTORER_TT, 1.0)
    assert restorer(replace(text, f"up2_{tag}", at(tag, second)))["most_pulses"] == 2


def test_restorer_crossing_after_the_slot_is_not_counted():
    assert restorer(replace(RESTORER_TT, "up2_w20", at("w20", 56)))["most_pulses"] == 1


def test_restorer_most_pulses_either_order():
    early = replace(RESTORER_TT, "up2_w20", at("w20", 40))
    late = replace(RESTORER_TT, "up2_slow", at("slow", 85))
    assert restorer(early)["most_pulses"] == restorer(late)["most_pulses"] == 2


@pytest.mark.parametrize("shift, passes", [(0.049, True), (0.051, False), (-0.049, True), (-0.051, False)])
def test_restorer_pair_limit(shift, passes):
    text = replace(RESTORER_FF, "delay_pair", f"{FF_LONE * 1e-9:.9e}")
    text = replace(text, "delay2_pair", f"{(FF_LONE + shift) * 1e-9:.9e}")
    assert (restorer(text)["pair_ps"] <= 50) == passes
    assert restorer(text)["pair_ps"] == pytest.approx(abs(shift) * 1e3, abs=0.01)


@pytest.mark.parametrize("shift, passes", [(0.049, True), (0.051, False), (-0.049, True), (-0.051, False)])
def test_restorer_pair_first_edge_limit(shift, passes):
    text = replace(RESTORER_FF, "delay2_pair", f"{FF_LONE * 1e-9:.9e}")
    text = replace(text, "delay_pair", f"{(FF_LONE + shift) * 1e-9:.9e}")
    assert (restorer(text)["pair_ps"] <= 50) == passes
    assert restorer(text)["pair_first_ps"] == pytest.approx(abs(shift) * 1e3, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.03, -0.08), (-0.08, 0.03)])
def test_restorer_pair_worse_edge_either_order(first, second):
    text = replace(RESTORER_FF, "delay_pair", f"{(FF_LONE + first) * 1e-9:.9e}")
    text = replace(text, "delay2_pair", f"{(FF_LONE + second) * 1e-9:.9e}")
    assert restorer(text)["pair_ps"] == pytest.approx(80, abs=0.01)


def test_restorer_pair_lost_ff_cold():
    text = replace(replace(RESTORER_FF, "up2_pair", at("gap125", 20)), "up3_pair", at("gap125", 30))
    figures = restorer(text)
    assert figures["pair_pulses"] == 1
    assert figures["pair_second_ps"] == pytest.approx(1e3 * (370 - 315.05 - 5.5 - FF_LONE), abs=0.1)
    assert "pair_restorer_ps" not in figures


def second_edge(text, tag, line_ps, restorer_ps):
    """Puts the second edge of a pair line_ps from the lone pulse at LO and restorer_ps from it through the restorer."""
    lone, lone_lo = ns_of(text, "delay_lone"), ns_of(text, "delay_lo_lone")
    at_lo = lone_lo + line_ps / 1e3
    text = replace(text, f"delay2_lo_{tag}", f"{at_lo * 1e-9:.9e}")
    return replace(text, f"delay2_{tag}", f"{(at_lo + lone - lone_lo + restorer_ps / 1e3) * 1e-9:.9e}")


# at tt the line puts the second edge of the 2 ns gap 55 ps early at LO and that of the 2.5 ns gap 27 ps; the
# 2.5 ns gap fails just past 50 ps early at LO and past 50 ps either way through the restorer
@pytest.mark.parametrize("line_ps, restorer_ps, gap", [
    (-49.9, 0.0, 2.5), (-50.1, 0.0, 3.0), (200.0, 0.0, 2.5),
    (0.0, -49.9, 2.5), (0.0, -50.1, 3.0), (0.0, 49.9, 2.5), (0.0, 50.1, 3.0),
])
def test_restorer_pair_gap_limit(line_ps, restorer_ps, gap):
    assert restorer(second_edge(RESTORER_TT, "gap250", line_ps, restorer_ps))["pair_gap_ns"] == pytest.approx(gap, abs=1e-6)


def test_restorer_pair_gap_line_and_restorer_do_not_cancel():
    # late in the line and early through the restorer, about on time at VOUT
    figures = restorer(second_edge(RESTORER_TT, "gap250", 60.0, -60.0))
    assert figures["pair_gap_ns"] == pytest.approx(3.0, abs=1e-6)


def test_restorer_pair_gap_needs_every_wider_gap():
    text = second_edge(RESTORER_TT, "gap450", 0.0, -60.0)
    assert restorer(text)["pair_gap_ns"] == pytest.approx(5.5, abs=1e-6)
    assert "pair_gap_ns" not in restorer(second_edge(RESTORER_TT, "gap650", -60.0, 0.0))


def test_restorer_pair_gap_lost_pulse():
    text = replace(replace(RESTORER_TT, "up2_gap300", at("gap350", 20)), "up3_gap300", at("gap350", 30))
    assert restorer(text)["pair_gap_ns"] == pytest.approx(3.5, abs=1e-6)


def lo_spacings(text):
    """Spacing at LO of every pair whose LO rose twice inside its slot."""
    lengths = {tag: length for tag, *_, length in gen_restorer.SLOTS}
    found = {}
    for tag in stagepost.PAIR_SLOTS:
        second = ns_of(text, f"lo_up2_{tag}")
        if second < START[tag] + lengths[tag]:
            found[tag] = second - ns_of(text, f"lo_up1_{tag}")
    return found


@pytest.mark.parametrize("tag", ["rec450", "gap300", "gap650"])
def test_restorer_recovery_spacing(tag):
    # a second edge 60 ps early at VOUT, with LO unchanged, fails the restorer
    figures = restorer(delayed(RESTORER_TT, f"delay2_{tag}", -0.06))
    spacings = lo_spacings(RESTORER_TT)
    wider = [spacing for spacing in spacings.values() if spacing > spacings[tag]]
    if wider:
        assert figures["recovery_spacing_ns"] == pytest.approx(min(wider), abs=1e-5)
    else:
        assert "recovery_spacing_ns" not in figures
    assert figures["failed_spacing_ns"] == pytest.approx(spacings[tag], abs=1e-5)


def test_restorer_recovery_spacing_passes_everywhere():
    figures = restorer(delayed(RESTORER_TT, "delay2_rec425", 0.09))
    assert figures["recovery_spacing_ns"] == figures["least_spacing_lo_ns"]
    assert "failed_spacing_ns" not in figures


@pytest.mark.parametrize("tag, recovery", [("gap300", "gap350"), ("gap200", "gap250"), ("gap650", None)])
def test_restorer_recovery_gap(tag, recovery):
    figures = restorer(delayed(RESTORER_TT, f"delay2_{tag}", 0.06))
    if recovery is None:
        assert "recovery_ns" not in figures
    else:
        assert figures["recovery_ns"] == pytest.approx(ns_of(RESTORER_TT, f"gap_lo_{recovery}"), abs=1e-5)


@pytest.mark.parametrize("judged, least", [
    ([(1.0, False), (2.0, True), (3.0, True)], 2.0),
    ([(3.0, True), (2.0, True), (1.0, False)], 2.0),
    ([(1.0, True), (2.0, False), (3.0, True)], 3.0),
    ([(3.0, True), (1.0, True), (2.0, False)], 3.0),
    ([(1.0, True), (2.0, True), (3.0, False)], None),
    ([], None),
])
def test_least_passing_either_order(judged, least):
    assert stagepost.least_passing(judged) == least


@pytest.mark.parametrize("first, last", [(0.3, -0.1), (-0.3, 0.1)])
def test_restorer_extra_output_either_sign(first, last):
    for early, late in ((first, last), (last, first)):
        text = replace(RESTORER_TT, "area_w60", f"{(3.621814 + early) * 1.8e-9:.9e}")
        text = replace(text, "area_lone", f"{(3.618420 + late) * 1.8e-9:.9e}")
        assert restorer(text)["extra_output_ns"] == pytest.approx(first, abs=1e-4)


@pytest.mark.parametrize("text, message", [
    (replace(RESTORER_TT, "edge_w20", at("w20", 56)), "slot w20: its input edge"),
    (replace(replace(RESTORER_TT, "up1_w30", at("w30", 56)), "up2_w30", at("w30", 60)), "w_line"),
    (replace(RESTORER_TT, "width_out_w60", "4.0e-08"), "slot w60: the output pulse has not ended"),
    (fail(RESTORER_TT, "width_out_w60"), "width_out_w60: missing"),
    (fail(RESTORER_TT, "width_lo_w60"), "width_lo_w60: missing"),
    (replace(RESTORER_TT, "up2_lone", at("lone", 40)), "slot lone: 2 pulses"),
    (replace(RESTORER_TT, "edge_slow", at("slow", 20)), "slot slow: the pulse comes before the bias"),
    (replace(RESTORER_TT, "up1_w20", at("w20", -1)), "before the slot starts"),
    (replace(RESTORER_TT, "up2_w20", at("w20", 20)), "out of order"),
    (fail(RESTORER_TT, "up1_w20"), "out of order"),
    (replace(RESTORER_TT, "stop_w12_ns", "50"), "slot w15: from 45 to 90 ns"),
    (replace(RESTORER_TT, "stop_fast_ns", "1295"), "slot fast: from 1295 to 1295 ns"),
    (fail(RESTORER_FF, "delay2_pair"), "delay2_pair: missing"),
    (fail(RESTORER_FF, "delay_pair"), "delay_pair: missing"),
    (fail(RESTORER_FF, "gap_lo_gap200"), "gap_lo_gap200: missing"),
    (fail(RESTORER_TT, "lo_up1_rec450"), "lo_up1_rec450: missing"),
    (replace(RESTORER_TT, "up1_slow", at("slow", 3)), "slot slow: VOUT rose before its input"),
    (replace(RESTORER_TT, "up1_w20", at("w20", 4)), "slot w20: VOUT rose before its input"),
])
def test_restorer_inconsistent(text, message):
    with pytest.raises(PostError, match=message):
        restorer(text)


@pytest.mark.parametrize("text", [
    drop(RESTORER_TT, "width_out_w30"),
    drop(RESTORER_TT, "spacing_pair"),
    drop(RESTORER_TT, "width_in_gap300"),
    drop(RESTORER_TT, "area_fast"),
    drop(RESTORER_TT, "start_w30_ns"),
    drop(RESTORER_TT, "stop_w30_ns"),
    drop(RESTORER_TT, "settle_ns"),
    drop(RESTORER_TT, "delay_lo_lone"),
    drop(RESTORER_TT, "up1_lone"),
    drop(RESTORER_TT, "delay2_rec500"),
    drop_failure(RESTORER_TT, "up2_fast"),
    replace(RESTORER_TT, "gap_lo_gap200", "nan"),
    replace(RESTORER_TT, "spacing_rec450", "garbled"),
    replace(RESTORER_TT, "supply", "failed"),
    RESTORER_TT + "delay_lone = 2.1e-08\n",
    RESTORER_TT + failure_line("up2_fast") + "\n",
    RESTORER_TT + "up2_fast = 9.7e-07\n",
    RESTORER_TT[: len(RESTORER_TT) // 2],
    "",
])
def test_restorer_bad_log(monkeypatch, tmp_path, capsys, text):
    status, figures = run(monkeypatch, tmp_path, capsys, "restorer", text)
    assert status != 0
    assert figures == {}


def test_restorer_deck_is_generated():
    deck = (ROOT / "tb/stage_restorer.sp").read_text()
    assert deck == gen_restorer.deck()
    assert "generated by tb/gen_restorer.py" in deck.splitlines()[1]


def test_restorer_slots_match_the_post():
    slots = {tag: (first, spacing) for tag, first, spacing, *_ in gen_restorer.SLOTS}
    assert list(slots) == stagepost.SINGLE_SLOTS + stagepost.PAIR_SLOTS + stagepost.LONG_SLOTS
    assert gen_restorer.pairs() == stagepost.PAIR_SLOTS
    # the gap pairs start with S1's 4 ns pulse, the recovery pairs with one little wider than the trim
    assert {slots[tag][0] for tag in stagepost.GAP_SLOTS} == {4}
    assert {slots[tag][0] for tag in stagepost.RECOVERY_SLOTS} == {2.5}
    assert slots["pair"] == (4, 5.5)
    assert f".tran 50p {END:g}n" in gen_restorer.deck()


# temperature drift of the stage delay

def drift_text(room=20.0, cold=21.0, hot=19.5):
    return f"room_ns = {room}\ncold_ns = {cold}\nhot_ns = {hot}\n"


def test_drift_by_hand():
    figures = stagepost.drift_figures(drift_text())
    assert figures["cold_pct"] == pytest.approx(5.0)
    assert figures["hot_pct"] == pytest.approx(-2.5)
    assert figures["td_drift_pct"] == pytest.approx(5.0)


@pytest.mark.parametrize("cold, hot, largest", [(20.4, 19.0, 5.0), (21.0, 20.2, 5.0)])
def test_drift_largest_either_end(cold, hot, largest):
    assert stagepost.drift_figures(drift_text(cold=cold, hot=hot))["td_drift_pct"] == pytest.approx(largest)


def test_drift_just_past_three_percent():
    assert stagepost.drift_figures(drift_text(cold=20.602, hot=20.0))["td_drift_pct"] == pytest.approx(3.01)


def test_drift_missing_or_garbled_fails():
    with pytest.raises(PostError, match="missing measures: hot_ns"):
        stagepost.drift_figures("room_ns = 20\ncold_ns = 21\n")
    with pytest.raises(PostError, match="cannot read"):
        stagepost.drift_figures(drift_text(hot="2o.1"))
    with pytest.raises(PostError, match="not a delay"):
        stagepost.drift_figures(drift_text(room=0.0))


def test_drift_run_without_log(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["stagepost.py", "drift"])
    assert stagepost.main(["stagepost.py", "drift"]) == 1


# bias cell start-up, idle current and TUNE ends

def startup_values(**changes):
    values = {
        "ramp_us": 1.0,
        "core_ua": 0.54,
        "core_high_ua": 0.55,
        "core_low_ua": 0.52,
        "line_ua": 49.0,
        "line_high_ua": 49.5,
        "line_low_ua": 48.0,
        "tune_low_ua": 30.0,
        "tune_high_ua": 67.0,
        "idle_arm_low_ua": 7.9,
        "idle_arm_high_ua": 8.1,
    }
    values.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None)


def test_startup_by_hand():
    figures = stagepost.startup_figures(startup_values())
    assert figures["core_error_pct"] == pytest.approx((0.54 - 0.52) / 0.54 * 100)
    assert figures["line_error_pct"] == pytest.approx(1.0 / 49.0 * 100)
    assert figures["idle_ua"] == pytest.approx(8.1)
    assert figures["tune_low_ratio"] == pytest.approx(30.0 / 49.0)
    assert figures["tune_high_ratio"] == pytest.approx(67.0 / 49.0)


@pytest.mark.parametrize("low, high, greatest", [(9.0, 7.0, 9.0), (7.0, 9.0, 9.0)])
def test_startup_idle_is_the_larger(low, high, greatest):
    figures = stagepost.startup_figures(startup_values(idle_arm_low_ua=low, idle_arm_high_ua=high))
    assert figures["idle_ua"] == pytest.approx(greatest)


@pytest.mark.parametrize("high, low", [(0.567, 0.54), (0.54, 0.513)])
def test_startup_error_either_side(high, low):
    # 5% above or below the settled current, just past the row's limit
    assert stagepost.startup_figures(startup_values(core_high_ua=high, core_low_ua=low))["core_error_pct"] == pytest.approx(5.0)


def test_startup_core_that_never_rose_fails():
    with pytest.raises(PostError, match="did not start"):
        stagepost.startup_figures(startup_values(core_ua=0.001, core_high_ua=0.001, core_low_ua=0.0))


def test_startup_least_above_greatest_fails():
    with pytest.raises(PostError, match="least value"):
        stagepost.startup_figures(startup_values(line_high_ua=47.0))


def test_startup_missing_or_garbled_fails():
    with pytest.raises(PostError, match="missing measures: tune_low_ua"):
        stagepost.startup_figures(startup_values(tune_low_ua=None))
    with pytest.raises(PostError, match="not finite"):
        stagepost.startup_figures(startup_values(core_ua="nan"))
