import math
import os
import pathlib
import sys
import time

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import noise  # noqa: E402
import noisepost  # noqa: E402
from linepost import PostError  # noqa: E402

CASES = ROOT / "tests/cases"
STATIC_TT = CASES / "noise_static_tt.txt"
DEVICE_TT = CASES / "noise_device_tt.txt"
UNIT_TT = (CASES / "noise_unit_tt.spice").read_text()
STEP = 20e-12


def data(path, tmp_path):
    """A case file less its first line, which names the run that made it."""
    out = tmp_path / path.name
    out.write_text(path.read_text().split("\n", 1)[1])
    return out


def spectrum(path, tmp_path):
    return noisepost.read_table(data(path, tmp_path), 1, path.name)


def record(frequency, psd, scale=1.0, count=2**20, step=STEP / 4):
    """A record whose power in every bin is the PSD (shaped as the sources shape it) times the bin width."""
    bins = numpy.fft.rfftfreq(count, step)
    width = bins[1]
    shaped = numpy.zeros_like(bins)
    inside = (bins >= frequency[0]) & (bins <= frequency[-1])
    shaped[inside] = numpy.exp(numpy.interp(numpy.log(bins[inside]), numpy.log(frequency), numpy.log(psd)))
    shaped *= noisepost.band_shape(bins, STEP)
    amplitude = numpy.sqrt(2 * shaped * width * scale)
    phase = numpy.random.default_rng(7).uniform(0, 2 * math.pi, len(bins))
    value = numpy.fft.irfft(amplitude * count / 2 * numpy.exp(1j * phase), count)
    return numpy.arange(count) * step, value


# sources

@pytest.mark.parametrize("white, flicker, alpha", [(3.3e-24, 6e-17, 0.84), (2e-24, 0.0, 1.0), (0.0, 1e-16, 1.2)])
def test_trnoise_gives_the_fitted_psd_below_the_band(white, flicker, alpha):
    na, namp = noisepost.trnoise(white, flicker, alpha, STEP)
    frequency = numpy.array([1e5, 1e7, 1e8])
    model = noisepost.source_psd(frequency, na, STEP, alpha, namp)
    assert model == pytest.approx(white + flicker / frequency**alpha, rel=0.01)


def test_trnoise_white_amplitude():
    na, namp = noisepost.trnoise(2e-24, 0.0, 1.0, STEP)
    assert na == pytest.approx(math.sqrt(2e-24 / (2 * STEP)))
    assert namp == 0


def test_trnoise_flicker_amplitude_at_alpha_one():
    # at alpha 1 the amplitude no longer depends on NT
    assert noisepost.trnoise(0.0, 1e-16, 1.0, STEP)[1] == pytest.approx(math.sqrt(math.pi * 1e-16))
    assert noisepost.trnoise(0.0, 1e-16, 1.0, 5 * STEP)[1] == pytest.approx(math.sqrt(math.pi * 1e-16))


@pytest.mark.parametrize("white, flicker, alpha, step", [(-1e-24, 0, 1, STEP), (1e-24, 1e-16, 2.0, STEP), (1e-24, 0, 1, 0),
                                                         (math.nan, 0, 1, STEP)])
def test_trnoise_refuses(white, flicker, alpha, step):
    with pytest.raises(PostError):
        noisepost.trnoise(white, flicker, alpha, step)


def test_band_shape_at_the_band_edge():
    assert noisepost.band_shape(1 / (2 * STEP), STEP) == pytest.approx((2 / math.pi) ** 4)


# netlists

def test_devices_of_the_extracted_unit():
    found = noisepost.devices(UNIT_TT, "towl_delay_unit")
    assert [mos.name for mos in found] == ["X0", "X1", "X2", "X3", "X4"]
    assert found[2].nets == ["OUT", "IN", "nn", "VSS"]
    assert found[2].model == "sky130_fd_pr__nfet_01v8"


def test_devices_with_continuation_lines():
    text = ".subckt cell A B\nXM1 A B\n+ 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1\n+ l=0.5\nXC A 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3\n.ends\n"
    found = noisepost.devices(text, "cell")
    assert len(found) == 1
    assert found[0].nets == ["A", "B", "0", "0"]


@pytest.mark.parametrize("text, message", [
    (".subckt cell A\nR1 A 0 1k\n.ends\n", "no MOS"),
    (".subckt other A\nXM1 A A 0 0 sky130_fd_pr__nfet_01v8\n.ends\n", "defines no cell"),
    (".subckt cell A\nXM1 A A 0 0 sky130_fd_pr__nfet_01v8\n", "no .ends"),
    (".subckt cell A\n.subckt inner B\n.ends\n.ends\n", "nested"),
])
def test_devices_refuses(text, message):
    with pytest.raises(PostError, match=message):
        noisepost.devices(text, "cell")


def sizes(names, value=1e-7):
    return {name: (value, STEP, 0.84, 2 * value) for name in names}


def test_noisy_text_adds_one_source_per_device():
    text = noisepost.noisy_text(UNIT_TT, {"towl_delay_unit": sizes(["X0", "X1", "X2", "X3", "X4"])})
    added = [line for line in text.splitlines() if line.startswith("Inoise_")]
    assert len(added) == 5
    assert added[2].split()[1:3] == ["OUT", "nn"]
    assert "trnoise(1.000000e-07 2.000000e-11 0.84 2.000000e-07)" in added[2]
    # the cell is otherwise as it was
    assert [line for line in text.splitlines() if not line.startswith("Inoise_")] == UNIT_TT.rstrip("\n").split("\n")


def test_noisy_text_only_the_first_definition():
    doubled = UNIT_TT + UNIT_TT.replace("* cells.spice", "* second copy")
    text = noisepost.noisy_text(doubled, {"towl_delay_unit": sizes(["X0", "X1", "X2", "X3", "X4"])})
    assert text.count("Inoise_") == 5
    assert text.index("Inoise_X4") < text.index("second copy")


@pytest.mark.parametrize("sources, message", [
    ({"towl_delay_unit": sizes(["X0", "X1", "X2", "X3"])}, "X4 has no noise source"),
    ({"towl_delay_unit": sizes(["X0", "X1", "X2", "X3", "X4", "X9"])}, "does not hold: X9"),
    ({"towl_bias": sizes(["X0"])}, "defines no towl_bias"),
])
def test_noisy_text_refuses(sources, message):
    with pytest.raises(PostError, match=message):
        noisepost.noisy_text(UNIT_TT, sources)


def test_placed_devices_of_a_line():
    line = ".subckt line IN OUT VBN VBP VDD VSS\nXU1 IN N1 VBN VBP VDD VSS towl_delay_unit\nXU2 N1 OUT VBN VBP VDD VSS towl_delay_unit\n.ends\n"
    found = noise.placed([line, UNIT_TT], "line", "xline", ["a", "b", "vbn", "vbp", "vdd", "0"])
    assert len(found) == 10
    definition, mos, nets, instance = found[7]
    assert (definition, mos.name, instance) == ("towl_delay_unit", "X2", "xline.xu2.x2")
    assert nets == ["b", "xline.n1", "xline.xu2.nn", "0"]
    assert len(noise.first_of_each(found)) == 5


# ngspice output

def test_read_table_static_tt(tmp_path):
    frequency, psd = spectrum(STATIC_TT, tmp_path)
    assert len(frequency) == 228
    assert frequency[-1] == pytest.approx(noise.last_point(2e5, 1e11))
    assert frequency[0] == pytest.approx(2e5)


@pytest.mark.parametrize("edit, message", [
    (lambda text: "", "holds 0 rows"),
    (lambda text: text.replace("e-12", "e-1x", 1), "not 2 numbers"),
    (lambda text: text + " 1e12 2e-20 5\n", "not 2 numbers"),
    (lambda text: text.replace("3.0003422871e-12", "nan", 1), "not finite"),
    (lambda text: "\n".join(text.splitlines()[::-1]), "does not rise"),
    (lambda text: text[: len(text) // 2], "ends at"),
    (lambda text: text[: len(text) // 2 + 7], "ends at|not 2 numbers"),
])
def test_read_table_garbled(tmp_path, edit, message):
    path = tmp_path / "garbled.txt"
    path.write_text(edit(data(STATIC_TT, tmp_path).read_text()))
    with pytest.raises(PostError, match=message):
        noisepost.read_table(path, 1, "garbled", noise.last_point(2e5, 1e11))


def test_read_table_missing(tmp_path):
    with pytest.raises(PostError, match="No such file"):
        noisepost.read_table(tmp_path / "absent.txt", 1, "absent")


def test_read_table_vectors_on_other_scales(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text("0 1 0 2\n1 1 1.5 2\n2 1 2 2\n")
    with pytest.raises(PostError, match="different scales"):
        noisepost.read_table(path, 2, "two")


@pytest.mark.parametrize("bad", [math.nan, -1e-24, 0.0])
def test_check_psd_refuses(tmp_path, bad):
    frequency, psd = spectrum(DEVICE_TT, tmp_path)
    psd[40] = bad
    with pytest.raises(PostError, match="nan|not positive"):
        noisepost.check_psd(frequency, psd, "device")
    with pytest.raises(PostError):
        noisepost.fit_psd(frequency, psd, 2e5, 1.25e10, "device")
    with pytest.raises(PostError):
        noisepost.band_power(frequency, psd, 1e7, 1e9)


# fit

def test_fit_recovers_a_known_psd():
    frequency = numpy.geomspace(2e5, 1.25e10, 200)
    white, flicker, alpha, error = noisepost.fit_psd(frequency, 3e-24 + 5e-17 / frequency**0.9, 2e5, 1.25e10, "known")
    assert (white, flicker, alpha) == pytest.approx((3e-24, 5e-17, 0.9), rel=1e-4)
    assert error < 1e-3


def test_fit_device_tt(tmp_path):
    frequency, psd = spectrum(DEVICE_TT, tmp_path)
    white, flicker, alpha, error = noisepost.fit_psd(frequency, psd, 2e5, 1.25e10, "X2")
    assert 0.6 < alpha < 1.2
    assert error < 10
    assert white == pytest.approx(psd[-1], rel=0.2)


def test_fit_needs_points(tmp_path):
    frequency, psd = spectrum(DEVICE_TT, tmp_path)
    with pytest.raises(PostError, match="too few"):
        noisepost.fit_psd(frequency, psd, 1e9, 1.2e9, "X2")


# comparison

def unit_case():
    return noise.Case("unit", "", "vin", ["out"], [])


def compared(tmp_path, scale, scales=(1.0, 1.0)):
    frequency, psd = spectrum(STATIC_TT, tmp_path)
    time, value = record(frequency, psd, scale)
    return noise.compare(unit_case(), [(frequency, psd, psd * 0.7)], time, [value], STEP, scales)


def test_compare_a_record_with_the_psd(tmp_path):
    figures = compared(tmp_path, 1.0)
    assert figures["variance_pct"] < 2
    assert figures["spectrum_pct"] < 3
    assert figures["band_low_mhz"] == pytest.approx(10)
    assert figures["band_high_ghz"] == pytest.approx(25)
    assert [name for name in figures if "band" in name and "ratio" in name] == ["out_band0_ratio", "out_band1_ratio", "out_band2_ratio"]


@pytest.mark.parametrize("scale", [1.21, 0.79])
def test_compare_just_past_the_limit(tmp_path, scale):
    exact = compared(tmp_path, 1.0)
    figures = compared(tmp_path, scale)
    ratio = 1 + exact["variance_pct"] / 100 * (1 if exact["out_transient_rms_uv"] > exact["out_noise_rms_uv"] else -1)
    assert figures["variance_pct"] == pytest.approx(100 * abs(ratio * scale - 1), rel=1e-6)
    assert figures["variance_pct"] > 20
    assert figures["spectrum_pct"] > 20


def test_compare_one_band_off(tmp_path):
    frequency, psd = spectrum(STATIC_TT, tmp_path)
    lifted = numpy.where((frequency > 1.2e8) & (frequency < 8e8), psd * 1.6, psd)
    time, value = record(frequency, lifted)
    figures = noise.compare(unit_case(), [(frequency, psd, 0 * psd)], time, [value], STEP)
    assert figures["out_band1_ratio"] > 1.2
    assert figures["spectrum_pct"] > 20


def test_compare_scaled_by_the_generator(tmp_path):
    # a run whose generator gave 10% more thermal and 20% more 1/f power than asked, where 1/f is 0.7 of .noise
    figures = compared(tmp_path, 0.3 * 1.1 + 0.7 * 1.2, (1.1, 1.2))
    assert figures["variance_pct"] < 2
    assert figures["variance_raw_pct"] > 15
    assert figures["generator_white_pct"] == pytest.approx(10)
    assert figures["generator_flicker_pct"] == pytest.approx(20)


def test_compare_scaling_cannot_hide_a_missing_source(tmp_path):
    figures = compared(tmp_path, 0.5, (1.05, 0.95))
    assert figures["variance_pct"] > 45


@pytest.mark.parametrize("ratios, worst", [([0.85, 1.18], 18), ([1.18, 0.85], 18), ([0.78, 1.1], 22), ([1.1, 0.78], 22)])
def test_worst_deviation_either_order(ratios, worst):
    assert noisepost.worst_deviation(ratios) == pytest.approx(worst)


@pytest.mark.parametrize("ratios", [[], [1.0, math.nan], [0.0, 1.0], [1.0, -0.5]])
def test_worst_deviation_refuses(ratios):
    with pytest.raises(PostError):
        noisepost.worst_deviation(ratios)


@pytest.mark.parametrize("simulated, expected", [(1.0, 0.0), (0.0, 1.0), (math.nan, 1.0), (1.0, math.inf)])
def test_ratio_refuses(simulated, expected):
    with pytest.raises(PostError):
        noisepost.ratio(simulated, expected, "x")


def test_compare_two_outputs_takes_the_worse(tmp_path):
    frequency, psd = spectrum(STATIC_TT, tmp_path)
    for first, second in ((1.0, 1.3), (1.3, 1.0)):
        time, one = record(frequency, psd, first)
        _, other = record(frequency, psd, second)
        case = noise.Case("two", "", "vin", ["vbn", "vbp"], [])
        figures = noise.compare(case, [(frequency, psd, 0 * psd), (frequency, psd, 0 * psd)], time, [one, other], STEP)
        assert figures["variance_pct"] > 25


def test_bands():
    assert noisepost.bands_of(1e7, 2.5e10) == [(1e7, 1e8), (1e8, 1e9), (1e9, 2.5e10)]
    assert noisepost.bands_of(1e7, 5e10) == [(1e7, 1e8), (1e8, 1e9), (1e9, 1e10), (1e10, 5e10)]
    with pytest.raises(PostError):
        noisepost.bands_of(1e9, 1e7)


def test_band_outside_the_noise_run(tmp_path):
    frequency, psd = spectrum(STATIC_TT, tmp_path)
    with pytest.raises(PostError, match="outside"):
        noisepost.band_power(frequency, psd, 1e4, 1e9)


def test_record_not_uniform():
    time = numpy.cumsum(numpy.full(4096, 5e-12))
    time[100] += 1e-12
    with pytest.raises(PostError, match="uniform"):
        noisepost.record_power(time, numpy.zeros(4096), 1e8, 1e10, "record")


def test_generator_of_a_perfect_source():
    value = numpy.random.default_rng(3).standard_normal(20001)
    time = numpy.arange(20001) * STEP
    assert noise.generator_white(time, value, STEP) == pytest.approx(1, abs=0.03)
    assert noise.generator_white(time, 1.2 * value, STEP) == pytest.approx(1.44 * noise.generator_white(time, value, STEP))


def test_generator_off_grid():
    time = (numpy.arange(20001) + 0.5) * STEP
    with pytest.raises(PostError, match="samples on its grid"):
        noise.generator_white(time, numpy.ones(20001), STEP)


# .noise summaries

def summary(tmp_path, rows):
    names = ["frequency", "frequency", "onoise_spectrum", "onoise.m.xbias.x1.msky130_fd_pr__nfet_01v8",
             "onoise.m.xbias.x1.msky130_fd_pr__nfet_01v8.1overf", "onoise.m.xbias.x1.msky130_fd_pr__nfet_01v8.id",
             "onoise.m.xline.xu1.x2.msky130_fd_pr__nfet_01v8", "onoise.m.xline.xu1.x2.msky130_fd_pr__nfet_01v8.id"]
    path = tmp_path / "summary.txt"
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows))
    return path


def summary_rows(device=1e-12):
    return [[frequency, frequency, 3e-12, 2e-12, 1.5e-12, 0.5e-12, device, device] for frequency in (1e5, 1e6, 1e7)]


def test_device_spectra(tmp_path):
    vectors = noisepost.read_named(summary(tmp_path, summary_rows()), "summary", 1e7)
    parts, flicker = noisepost.device_spectra(vectors, "vbn")
    assert sorted(parts) == ["xbias.x1", "xline.xu1.x2"]
    assert parts["xbias.x1"] == pytest.approx([2e-12] * 3)
    assert flicker["xbias.x1"] == pytest.approx([1.5e-12] * 3)
    assert flicker["xline.xu1.x2"] == pytest.approx([0] * 3)


@pytest.mark.parametrize("bad", [-1e-13, math.nan])
def test_device_spectra_negative_or_nan(tmp_path, bad):
    vectors = noisepost.read_named(summary(tmp_path, summary_rows(bad)), "summary")
    with pytest.raises(PostError, match="xline.xu1.x2 contributes a nan or negative PSD"):
        noisepost.device_spectra(vectors, "vbn")


def test_device_spectra_without_summary(tmp_path):
    path = tmp_path / "plain.txt"
    path.write_text("frequency frequency onoise_spectrum\n1e5 1e5 1e-12\n1e6 1e6 1e-12\n")
    with pytest.raises(PostError, match="no device contributions"):
        noisepost.device_spectra(noisepost.read_named(path, "plain"), "out")


@pytest.mark.parametrize("text, message", [
    ("", "no named vectors"),
    ("frequency onoise_spectrum\n1e5 1e-12\n1e6 x\n", "not 2 numbers"),
    ("frequency onoise_spectrum\n1e5 1e-12\n1e6 1e-12 3\n", "not 2 numbers|rows of"),
    ("frequency onoise_spectrum\n1e6 1e-12\n1e5 1e-12\n", "does not rise"),
    ("frequency onoise_spectrum\n1e5 1e-12\n1e6 1e-12\n", "ends at"),
])
def test_read_named_garbled(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(PostError, match=message):
        noisepost.read_named(path, "garbled", 1e7)


def test_read_named_missing(tmp_path):
    with pytest.raises(PostError, match="No such file"):
        noisepost.read_named(tmp_path / "absent.txt", "absent")


# jitter

def pulses(delays, spacing=60e-9, first=10e-9, step=10e-12, width=3.5e-9, edge=100e-12):
    """VIN and VOUT of a train of pulses with the given delays, sampled every `step`."""
    time = numpy.arange(0, first + len(delays) * spacing, step)

    def train(offsets):
        value = numpy.zeros_like(time)
        for index, offset in enumerate(offsets):
            start = first + index * spacing + offset
            value = numpy.maximum(value, numpy.clip(numpy.minimum((time - start) / edge, (start + width - time) / edge), 0, 1))
        return 1.8 * value

    return time, train([0.0] * len(delays)), train(delays)


def test_crossings_rising_and_falling():
    time, vin, _ = pulses([1e-9, 2e-9])
    assert noisepost.crossings(time, vin, 0.9, True) == pytest.approx([10.05e-9, 70.05e-9], abs=1e-15)
    assert noisepost.crossings(time, vin, 0.9, False) == pytest.approx([13.45e-9, 73.45e-9], abs=1e-15)


def test_slot_delays():
    delays = [25e-9 + 1e-12 * index for index in range(5)]
    time, vin, vout = pulses(delays)
    found = noisepost.slot_delays(noisepost.crossings(time, vin, 0.9, True), noisepost.crossings(time, vout, 0.9, True), 60e-9, "train")
    assert found == pytest.approx(delays, abs=1e-15)


@pytest.mark.parametrize("delays, message", [
    ([25e-9, 70e-9, 25e-9], "pulse 2 gives 0 output edges"),
    ([25e-9, -15e-9, 25e-9], "gives 2 output edges|before the first input"),
])
def test_slot_delays_lost_or_extra(delays, message):
    time, vin, vout = pulses(delays)
    with pytest.raises(PostError, match=message):
        noisepost.slot_delays(noisepost.crossings(time, vin, 0.9, True), noisepost.crossings(time, vout, 0.9, True), 60e-9, "train")


def test_slot_delays_output_lost():
    time, vin, _ = pulses([25e-9] * 3)
    with pytest.raises(PostError, match="pulse 1 gives 0"):
        noisepost.slot_delays(noisepost.crossings(time, vin, 0.9, True), numpy.array([]), 60e-9, "train")


def test_slot_delays_no_input():
    with pytest.raises(PostError, match="no input edge"):
        noisepost.slot_delays(numpy.array([]), numpy.array([1e-9]), 60e-9, "train")


def test_jitter_takes_the_quiet_run_off():
    quiet = numpy.array([25.0, 25.1, 25.2, 25.3]) * 1e-9
    noisy = quiet + numpy.array([1, -1, 1, -1]) * 1e-12
    assert noisepost.jitter_rms(noisy, quiet, "x") == pytest.approx(math.sqrt(4 / 3) * 1e-12)
    with pytest.raises(PostError):
        noisepost.jitter_rms(noisy[:3], quiet, "x")
    with pytest.raises(PostError):
        noisepost.jitter_rms(noisy[:2], quiet[:2], "x")


def stage_table(delays, unit_gaps):
    """A run of the jitter bench as it is written: VIN, VOUT, and units 19 and 20 whose edges lie `unit_gaps` apart."""
    arguments = dict(spacing=noise.SPACING, first=noise.FIRST, step=10e-12, width=3.4e-9)
    time, vin, vout = pulses(delays, **arguments)
    _, _, before = pulses([10e-9] * len(delays), **arguments)
    _, _, after = pulses(10e-9 + numpy.asarray(unit_gaps), **arguments)
    return time, vin, vout, 1.8 - before, after


def jitter_runs(settled_from):
    """Quiet and noisy runs where the noisy one settles differently up to pulse `settled_from`, then carries
    +-2 ps on the delay and +-1 ps on the edge of unit 20."""
    count = noise.PULSES
    settling = numpy.where(numpy.arange(count) < 4, 200e-12 / 4.0 ** numpy.arange(count), 0.0)
    quiet = 20e-9 + settling
    sign = numpy.where(numpy.arange(count) % 2 == 0, 1.0, -1.0)
    noisy = quiet + numpy.where(numpy.arange(count) < settled_from, 50e-12, 2e-12 * sign)
    gaps = 150e-12 + 1e-12 * sign
    return stage_table(quiet, [150e-12] * count), stage_table(noisy, gaps)


def flat_spectrum():
    frequency = numpy.geomspace(1e4, 1e11, 200)
    return frequency, numpy.full_like(frequency, 1e-16), numpy.zeros_like(frequency)


def test_jitter_figures_leave_the_warmup_out():
    quiet, noisy = jitter_runs(noise.WARMUP)
    figures = noise.jitter_figures(quiet, noisy, noisy, flat_spectrum(), 1.8)
    spread = math.sqrt(noise.COUNTED / (noise.COUNTED - 1))
    assert (figures["pulses"], figures["counted"]) == (noise.PULSES, noise.COUNTED)
    assert figures["local_ps"] == pytest.approx(2 * spread, rel=1e-3)
    assert figures["bias_ps"] == pytest.approx(2 * spread, rel=1e-3)
    assert figures["unit_edge_ps"] == pytest.approx(spread, rel=1e-3)
    assert figures["quiet_settling_ps"] == pytest.approx(200, rel=1e-3)
    assert figures["quiet_spread_ps"] == pytest.approx(0, abs=1e-3)


def test_jitter_figures_one_pulse_past_the_warmup():
    quiet, noisy = jitter_runs(noise.WARMUP + 1)
    figures = noise.jitter_figures(quiet, noisy, noisy, flat_spectrum(), 1.8)
    assert figures["local_ps"] > 5


def test_counted_pulses_meet_the_hand_check_target():
    # a third of the 30% of jitter_hand_check, and no pulse more
    assert 1 / math.sqrt(2 * noise.COUNTED) <= 0.15 < 1 / math.sqrt(2 * (noise.COUNTED - 1))
    assert noise.PULSES == noise.WARMUP + noise.COUNTED


def test_frozen_source():
    time = numpy.arange(0, 1001) * STEP / 4
    value = numpy.interp(time, time[::4], numpy.random.default_rng(5).standard_normal(len(time[::4])))
    assert noisepost.frozen_samples(time, value, STEP) == 0
    value[600:] = value[600]
    assert noisepost.frozen_samples(time, value, STEP) == 100


def test_edge_slope():
    time, vin, _ = pulses([0.0])
    assert noisepost.edge_slope(time, vin, 0.9, True) == pytest.approx(1.8 / 100e-12)
    assert noisepost.edge_slope(time, vin, 0.9, False) == pytest.approx(1.8 / 100e-12)
    with pytest.raises(PostError):
        noisepost.edge_slope(time, vin, 2.0, True)


# ngspice runs

def fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text("#!/bin/sh\n" + script)
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return noise.Spice(tmp_path)


@pytest.mark.parametrize("script, message", [
    ("exit 1\n", "exited with 1"),
    ("echo 'Error: no such vector v(out)'\n", "no such vector"),
    ("echo 'doAnalyses: TRAN:  Timestep too small'\n", "Timestep too small"),
    ("echo 'simulation(s) aborted'\n", "aborted"),
])
def test_spice_run_fails(tmp_path, monkeypatch, script, message):
    spice = fake_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(PostError, match=message):
        spice.run("deck", "title", "")


def test_spice_run_times_out(tmp_path, monkeypatch):
    spice = fake_ngspice(tmp_path, monkeypatch, "sleep 5\n")
    with pytest.raises(PostError, match="ran past"):
        spice.run("deck", "title", "", minutes=1 / 60)


def test_spice_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(PostError, match="cannot run ngspice"):
        noise.Spice(tmp_path).run("deck", "title", "")


def test_spice_run_keeps_wall_and_cpu(tmp_path, monkeypatch):
    spice = fake_ngspice(tmp_path, monkeypatch, "i=0\nwhile [ $i -lt 200000 ]; do i=$((i+1)); done\nsleep 0.4\n")
    spice.run("deck", "title", "")
    assert 0.02 < spice.cpu["deck"] < spice.wall["deck"] - 0.3


def test_spice_run_idle_child_takes_no_cpu(tmp_path, monkeypatch):
    spice = fake_ngspice(tmp_path, monkeypatch, "sleep 0.4\n")
    spice.run("deck", "title", "")
    assert spice.cpu["deck"] < 0.1 < 0.35 < spice.wall["deck"]


def test_spice_run_killed(tmp_path, monkeypatch):
    spice = fake_ngspice(tmp_path, monkeypatch, "kill -9 $$\n")
    with pytest.raises(PostError, match="exited with -9"):
        spice.run("deck", "title", "")


def test_spice_run_interrupted_kills_ngspice(tmp_path, monkeypatch):
    spice = fake_ngspice(tmp_path, monkeypatch, "echo $$ > pid\nsleep 30\n")
    pause = time.sleep

    def interrupt(seconds):
        if (tmp_path / "pid").exists() and (tmp_path / "pid").read_text().strip():
            raise KeyboardInterrupt
        pause(seconds)

    monkeypatch.setattr(noise.time, "sleep", interrupt)
    with pytest.raises(KeyboardInterrupt):
        spice.run("deck", "title", "")
    with pytest.raises(ProcessLookupError):
        os.kill(int((tmp_path / "pid").read_text()), 0)


def test_timing_sums_every_run(tmp_path, monkeypatch):
    spice = fake_ngspice(tmp_path, monkeypatch, "")
    spice.wall, spice.cpu = {"sizing": 2.0, "transient": 9.0}, {"sizing": 1.5, "transient": 8.0}
    figures = noise.timing(spice, ["transient"], time.monotonic())
    assert (figures["transient_s"], figures["transient_cpu_s"], figures["cpu_s"]) == (9.0, 8.0, 9.5)
    assert "sizing_s" not in figures
    with pytest.raises(KeyError):
        noise.timing(spice, ["quiet"], time.monotonic())


def test_only_the_quiet_stage_run_uses_klu(tmp_path, monkeypatch):
    decks = {}

    def capture(name, title, body, minutes=0):
        decks[name] = body
        raise PostError("captured")

    spice = fake_ngspice(tmp_path, monkeypatch, "")
    monkeypatch.setattr(spice, "run", capture)
    for name, step in (("quiet", None), ("local", noise.LOCAL_STEP)):
        with pytest.raises(PostError, match="captured"):
            noise.stage_run(spice, name, [], "", ["v(in0)"], step, 1e-6)
    assert ".options klu" in decks["quiet"] and "trnoise" not in decks["quiet"]
    assert ".options klu" not in decks["local"] and "trnoise" in decks["local"]


def test_printed_values():
    assert noise.printed("v(out) = 8.72e-01\nvsw = 0.5\n", ["v(out)", "vsw"]) == {"v(out)": 0.872, "vsw": 0.5}
    with pytest.raises(PostError, match="printed no vsw"):
        noise.printed("v(out) = 8.72e-01\n", ["v(out)", "vsw"])
    with pytest.raises(PostError):
        noise.printed("vsw = nan\n", ["vsw"])


def test_main_without_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert noise.main(["noise.py", "unit"]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("argv", [["noise.py"], ["noise.py", "column"], ["noise.py", "unit", "tt"]])
def test_main_usage(capsys, argv):
    assert noise.main(argv) == 2
    assert capsys.readouterr().out == ""


def test_paired_delays_through_a_chain():
    starts = numpy.array([10e-9, 50e-9, 90e-9])
    assert noisepost.paired_delays(starts, starts + 82e-9, "chain") == pytest.approx([82e-9] * 3)


@pytest.mark.parametrize("ends, message", [
    (numpy.array([92e-9, 132e-9]), "2 output edges for 3"),
    (numpy.array([92e-9, 132e-9, 172e-9, 212e-9]), "4 output edges for 3"),
    (numpy.array([5e-9, 132e-9, 172e-9]), "before its input"),
])
def test_paired_delays_lost_or_extra(ends, message):
    with pytest.raises(PostError, match=message):
        noisepost.paired_delays(numpy.array([10e-9, 50e-9, 90e-9]), ends, "chain")


def test_jitter_outside_tt_leaves_no_figure(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    assert noise.jitter_bench() == {}
    assert "ss_hot has no figure" in capsys.readouterr().err
