"""Transient-noise benches of the column, run by signoff as commands: sources, static cases and stage jitter."""

import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy

import noisepost
from linepost import PostError
from noisepost import Mos, check_log, definitions, logical_lines, mos_of, read_table

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH_BIAS = ROOT / "build/bench/towl_bench.spice"
SPICE_MINUTES = 25
BOLTZMANN = 1.380649e-23

# static cases
STATIC_STEP = 20e-12
STATIC_RUN = 5e-6
# the unit case's record; its rows are stretch rows, and 2.5 us keeps their error (1 sigma) at 8.2% or less, within
# half of their 20%
UNIT_RECORD = 2.5e-6
STATIC_SETTLE = 100e-9
STATIC_LOW = 10e6
STATIC_SEGMENTS = 4
BIAS_STATIC_STEP = 1e-9
BIAS_STATIC_RUN = 20e-6
BIAS_STATIC_LOW = 1e6
NOISE_POINTS = 40

# stage jitter and the chain of the coherence study
SPAD = ROOT / "tb/spad.spice"
WARMUP = 4
# the rms of n pulses is off by about 1/sqrt(2n), and 23 keep that to 15%, half of the hand check's 30%, which
# is a stretch row; more pulses do not narrow the bias part, whose noise lies below a few MHz
COUNTED = 23
PULSES = WARMUP + COUNTED
SPACING = 40e-9
FIRST = 10.0123e-9
LOCAL_STEP = 200e-12
BIAS_STEP = 500e-12
PROBED_UNIT = 20
CHAIN = 2
# the settling of a chain was not measured, so the study keeps the warm-up of run C1
CHAIN_WARMUP = 8
CHAIN_PULSES = 28
CHAIN_MINUTES = 60


class Case:
    """A static circuit and the nodes whose noise is compared. Where `under` names instance paths, only the devices
    below them carry sources, and .noise is summed over those devices alone."""

    def __init__(self, name, body, source, outputs, files, under=None):
        self.name, self.body, self.source, self.outputs, self.files, self.under = name, body, source, outputs, files, under


class Spice:
    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.header = pathlib.Path(environment("SIGNOFF_HEADER"))
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.wall, self.cpu = {}, {}

    def run(self, name, title, body, minutes=SPICE_MINUTES):
        """Runs one deck in the folder; fails on a non-zero exit, a time-out or an error in the log. Keeps the wall
        time and the CPU time of each run."""
        deck, log = self.folder / f"{name}.sp", self.folder / f"{name}.log"
        deck.write_text(f"{title}\n.include \"{self.header}\"\n{body}\n.end\n")
        start = time.monotonic()
        try:
            with open(log, "w") as handle:
                process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            raise PostError(f"{name}: cannot run ngspice: {error}")
        code, cpu = finished(process, minutes * 60)
        if code is None:
            raise PostError(f"{name}: ngspice ran past {minutes} minutes")
        self.wall[name] = time.monotonic() - start
        self.cpu[name] = cpu
        text = log.read_text(errors="replace")
        if code:
            raise PostError(f"{name}: ngspice exited with {code}; see {log}")
        check_log(text, name)
        return text


def finished(process, seconds):
    """Exit code and CPU seconds (user and system) of a child, or (None, None) once it has run for `seconds`, after
    it is killed. The child is reaped with wait4 because subprocess keeps no resource usage."""
    deadline = time.monotonic() + seconds
    try:
        while time.monotonic() < deadline:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                process.returncode = os.waitstatus_to_exitcode(status)
                return process.returncode, usage.ru_utime + usage.ru_stime
            time.sleep(0.1)
    except BaseException:
        stop(process)
        raise
    stop(process)
    return None, None


def stop(process):
    process.kill()
    os.wait4(process.pid, 0)
    process.returncode = -1


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise PostError(f"{name} is not set; the bench runs under signoff")
    return value


def printed(text, names):
    """Values that `print` wrote as name = number, one each."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1).lower() in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise PostError(f"{match.group(1)}: cannot read '{match.group(2)}'")
            if not math.isfinite(value):
                raise PostError(f"{match.group(1)} = {value}")
            found[match.group(1).lower()] = value
    if missing := [name for name in names if name not in found]:
        raise PostError("ngspice printed no " + ", ".join(missing))
    return found


# device placement

def placed(texts, cell, path, nodes):
    """Every MOS device under the instance `path` of `cell`, as (definition, device, absolute nets, instance)."""
    lines, ports = definition_of(texts, cell)
    mapping = {port.lower(): node for port, node in zip(ports, nodes)}
    mapping["0"] = "0"

    def absolute(net):
        return mapping.get(net.lower(), f"{path}.{net}".lower())

    found = []
    for line in lines:
        mos = mos_of(line)
        if mos:
            found.append((cell, mos, [absolute(net) for net in mos.nets], f"{path}.{mos.name}".lower()))
            continue
        words = line.split()
        if words and words[0][0].lower() == "x":
            child = [word for word in words[1:] if "=" not in word]
            if child and defined(texts, child[-1]):
                found += placed(texts, child[-1], f"{path}.{words[0]}".lower(), [absolute(net) for net in child[:-1]])
    return found


def defined(texts, cell):
    return any(name.lower() == cell.lower() for text in texts for name, *_ in definitions(text))


def definition_of(texts, cell):
    for text in texts:
        lines = logical_lines(text)
        for name, ports, start, end in definitions(text):
            if name.lower() == cell.lower():
                return lines[start + 1:end], ports
    raise PostError(f"no netlist defines {cell}")


def first_of_each(devices):
    """One placed device for each device of each definition; the first instance sets its operating point."""
    chosen = {}
    for definition, mos, nets, instance in devices:
        chosen.setdefault((definition.lower(), mos.name), (definition, mos, nets, instance))
    return list(chosen.values())


# sizing

def device_deck(devices, line_of, volts, low, high, tag):
    """Each device alone at its operating point, its drain current read through a 0 V source and a 1 V/A CCVS."""
    body, control = [], [".control", "set sqrnoise"]
    for index, (_, mos, nets, _) in enumerate(devices):
        drain, gate, source, bulk = (volts[net] if net != "0" else 0.0 for net in nets)
        parameters = " ".join(word for word in line_of[index].split()[6:])
        body += [
            f"x{index} d{index} g{index} s{index} b{index} {mos.model} {parameters}",
            f"vsense{index} d{index} e{index} 0",
            f"vd{index} e{index} 0 dc {drain:.9g}",
            f"vg{index} g{index} 0 dc {gate:.9g} ac 1",
            f"vs{index} s{index} 0 dc {source:.9g}",
            f"vb{index} b{index} 0 dc {bulk:.9g}",
            f"h{index} i{index} 0 vsense{index} 1",
        ]
        control += [f"noise v(i{index}) vg{index} dec {NOISE_POINTS} {low:.6g} {high:.6g}",
                    f"setplot noise{2 * index + 1}", f"wrdata {tag}device{index}.txt onoise_spectrum"]
    return "\n".join(body + control + [".endc"])


def last_point(low, high):
    """The last frequency of a sweep of NOISE_POINTS a decade."""
    return low * 10 ** (math.floor(math.log10(high / low) * NOISE_POINTS + 1e-9) / NOISE_POINTS)


def size_sources(spice, devices, texts, volts, step, low, high, tag=""):
    """trnoise arguments for each device ({definition: {device: (NA, NT, NALPHA, NAMP)}}), the worst fit error, and
    the devices sized from their channel conductance."""
    line_of = []
    for definition, mos, _, _ in devices:
        lines, _ = definition_of(texts, definition)
        line_of.append(next(line for line in lines if (found := mos_of(line)) and found.name == mos.name))
    body = device_deck(devices, line_of, volts, low, high, tag)
    spice.run(f"{tag}devices", "drain-current noise of each device alone", body)
    sources, errors, by_conductance = {}, [], []
    weights = []
    for index, (definition, mos, _, instance) in enumerate(devices):
        frequency, psd = read_table(spice.folder / f"{tag}device{index}.txt", 1, f"device {instance}", last_point(low, high))
        try:
            noisepost.check_psd(frequency, psd, f"device {instance}")
        except PostError as error:
            by_conductance.append((index, str(error)))
            continue
        white, flicker, alpha, error = noisepost.fit_psd(frequency, psd, low, high, f"device {instance}")
        na, namp = noisepost.trnoise(white, flicker, alpha, step)
        sources.setdefault(definition, {})[mos.name] = (na, step, alpha, namp)
        errors.append(error)
        weights.append(float(numpy.max(psd)))
    if by_conductance:
        sources = conductance_sources(spice, devices, body, by_conductance, step, sources, tag)
    # a device that is off gives next to no noise, and its shape need not fit
    worst = max(error for error, weight in zip(errors, weights) if weight >= 0.01 * max(weights))
    return sources, worst, len(by_conductance)


def conductance_sources(spice, devices, body, chosen, step, sources, tag):
    """The kit gives a fully-on device with no drain voltage negative thermal noise, so its .noise reads negative
    or nan. Such a device is sized from the thermal noise of its channel conductance, 4 k T gds, with no 1/f part."""
    names = [f"@m.x{index}.m{devices[index][1].model}[gds]" for index, _ in chosen]
    deck = body.split("\n.control")[0] + "\n" + "\n".join([".control", "op"] + [f"print {name}" for name in names] + [".endc"])
    text = spice.run(f"{tag}conductance", "channel conductance of the devices whose .noise is not positive", deck)
    values = printed(text, [name.lower() for name in names])
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    for (index, reason), name in zip(chosen, names):
        definition, mos, _, instance = devices[index]
        gds = values[name.lower()]
        if not gds > 0:
            raise PostError(f"{reason}, and its channel conductance is {gds:.4g} S")
        na, _ = noisepost.trnoise(4 * BOLTZMANN * kelvin * gds, 0.0, 1.0, step)
        sources.setdefault(definition, {})[mos.name] = (na, step, 1.0, 0.0)
    return sources


def noisy_files(spice, case, sources):
    """Copies of the case's netlists with the sources in place; returns the include lines."""
    lines = []
    for index, path in enumerate(case.files):
        text = pathlib.Path(path).read_text()
        here = {cell: sized for cell, sized in sources.items() if defined([text], cell)}
        out = spice.folder / f"noisy{index}.spice"
        out.write_text(noisepost.noisy_text(text, here) if here else text)
        lines.append(f'.include "{out}"')
    if missing := [cell for cell in sources if not any(defined([pathlib.Path(path).read_text()], cell) for path in case.files)]:
        raise PostError("no netlist of the case defines " + ", ".join(missing))
    return "\n".join(lines)


def includes(case):
    return "\n".join(f'.include "{path}"' for path in case.files)


# static comparison

def static_noise(spice, case, devices, low, high, tag=""):
    """Operating point and .noise of the static case, and the voltage of every node that a device touches."""
    nodes = sorted({net for _, _, nets, _ in devices for net in nets if net != "0"})
    control = [".control", "op"] + [f"print v({node})" for node in nodes] + ["set sqrnoise", "set wr_vecnames", "set wr_singlescale"]
    for index, output in enumerate(case.outputs):
        control += [f"noise v({output}) {case.source} dec {NOISE_POINTS} {low:.6g} {high:.6g} 1",
                    f"setplot noise{2 * index + 1}", f"wrdata {tag}static{index}.txt all"]
    text = spice.run(f"{tag}static", f"{case.name}: operating point and .noise", "\n".join([includes(case), case.body] + control + [".endc"]))
    volts = printed(text, [f"v({node})" for node in nodes])
    volts = {node: volts[f"v({node})"] for node in nodes}
    spectra = []
    for index, output in enumerate(case.outputs):
        vectors = noisepost.read_named(spice.folder / f"{tag}static{index}.txt", f".noise at {output}", last_point(low, high))
        if "onoise_spectrum" not in vectors:
            raise PostError(f".noise at {output} wrote no onoise_spectrum")
        frequency, psd = vectors["scale"], vectors["onoise_spectrum"]
        noisepost.check_psd(frequency, psd, f".noise at {output}")
        parts, flicker = noisepost.device_spectra(vectors, output)
        chosen = [path for path in parts if not case.under or any(path.startswith(prefix + ".") for prefix in case.under)]
        if not chosen:
            raise PostError(f".noise at {output}: no device under " + ", ".join(case.under))
        if case.under:
            psd = sum(parts[path] for path in chosen)
            noisepost.check_psd(frequency, psd, f".noise at {output} of the devices under " + ", ".join(case.under))
        spectra.append((frequency, psd, sum(flicker[path] for path in chosen)))
    return volts, spectra


def static_transient(spice, case, sources, step, run, settle, alpha, low):
    """The noisy static case, with a white and a 1/f reference source on their own, which show the power that the
    generator realized in this run."""
    probes = [f"v({output})" for output in case.outputs] + ["v(reference)", "v(reference_flicker)"]

    # no klu: trnoise never repeats a draw, and two Sparse runs of one deck differ as much as a KLU run does (runs NK1, NK2)
    body = "\n".join([noisy_files(spice, case, sources), case.body, reference(step), reference(step, alpha), ".control",
                      f"tran {step / 4:.6g} {run + settle:.9g} 0 {step:.6g}",
                      "linearize " + " ".join(probes), "wrdata transient.txt " + " ".join(probes), ".endc"])
    spice.run("transient", f"{case.name}: transient noise", body)
    table = read_table(spice.folder / "transient.txt", len(probes), "transient", run + settle)
    keep = table[0] >= settle
    time = table[0][keep]
    white = generator_white(table[0], table[-2], step)
    power, bottom, top = noisepost.record_power(time, table[-1][keep], low, 1 / (2 * step), "1/f reference")
    grid = numpy.geomspace(bottom, top, 4000)
    flicker = power / float(numpy.trapezoid(noisepost.source_psd(grid, 0.0, step, alpha, 1.0), grid))
    return time, [values[keep] for values in table[1:-2]], (white, flicker)


def reference(step, alpha=None):
    if alpha is None:
        return f"ireference 0 reference dc 0 trnoise(1 {step:.6g} 0 0)\nrreference reference 0 1"
    return f"ireference_flicker 0 reference_flicker dc 0 trnoise(0 {step:.6g} {alpha:.6g} 1)\nrreference_flicker reference_flicker 0 1"


def generator_white(time, value, step):
    """Mean square of a unit white source at its own sample times."""
    on_grid = numpy.abs(time / step - numpy.round(time / step)) < 1e-3
    if on_grid.sum() < 1000:
        raise PostError(f"the reference source has {on_grid.sum()} samples on its grid")
    return float(numpy.mean(value[on_grid][1:] ** 2))


def compare(case, spectra, time, records, step, scales=(1.0, 1.0), low=STATIC_LOW):
    """Variance and Welch band powers of the records against the .noise integrals over the same bands, as they are
    and with the thermal and 1/f parts of .noise scaled by the power that the generator realized in the run."""
    high = 1 / (2 * step)
    figures, variance, raw_variance, worst, raw_worst = {}, [], [], [], []

    def expected(frequency, psd, flicker, bottom, top, scaled):
        total = noisepost.band_power(frequency, psd, bottom, top, step)
        if not scaled or not numpy.any(flicker > 0):
            return total * (scales[0] if scaled else 1.0)
        part = noisepost.band_power(frequency, numpy.maximum(flicker, psd * 1e-12), bottom, top, step)
        return scales[0] * (total - part) + scales[1] * part

    for output, (frequency, psd, flicker), value in zip(case.outputs, spectra, records):
        tag = re.sub(r"\W", "_", output)
        power, bottom, top = noisepost.record_power(time, value, low, high, f"record of {output}")
        variance.append(noisepost.ratio(power, expected(frequency, psd, flicker, bottom, top, True), f"variance at {output}"))
        raw_variance.append(noisepost.ratio(power, expected(frequency, psd, flicker, bottom, top, False), f"variance at {output}"))
        figures[f"{tag}_noise_rms_uv"] = math.sqrt(expected(frequency, psd, flicker, bottom, top, False)) * 1e6
        figures[f"{tag}_transient_rms_uv"] = math.sqrt(power) * 1e6
        ratios, raw = [], []
        for index, (power, bottom, top) in enumerate(noisepost.welch_powers(time, value, noisepost.bands_of(low, high), STATIC_SEGMENTS, output)):
            ratios.append(noisepost.ratio(power, expected(frequency, psd, flicker, bottom, top, True), f"band {index} at {output}"))
            raw.append(noisepost.ratio(power, expected(frequency, psd, flicker, bottom, top, False), f"band {index} at {output}"))
            figures[f"{tag}_band{index}_ratio"] = ratios[-1]
        worst.append(noisepost.worst_deviation(ratios))
        raw_worst.append(noisepost.worst_deviation(raw))
    figures["band_low_mhz"] = low / 1e6
    figures["band_high_ghz"] = high / 1e9
    figures["generator_white_pct"] = 100 * (scales[0] - 1)
    figures["generator_flicker_pct"] = 100 * (scales[1] - 1)
    figures["variance_pct"] = noisepost.worst_deviation(variance)
    figures["spectrum_pct"] = max(worst)
    figures["variance_raw_pct"] = noisepost.worst_deviation(raw_variance)
    figures["spectrum_raw_pct"] = max(raw_worst)
    return figures


def calibrate(spice, step, alpha):
    """One white and one 1/f source at the bench's NT, against the PSD that the sizing assumes."""
    segments = 16
    run = 2**18 * step
    body = "\n".join([f"iwhite 0 w dc 0 trnoise(1 {step:.6g} 0 0)", "rwhite w 0 1",
                      f"iflicker 0 f dc 0 trnoise(0 {step:.6g} {alpha:.6g} 1)", "rflicker f 0 1",
                      ".control", f"tran {step / 4:.6g} {run:.9g} 0 {step:.6g}", "linearize v(w) v(f)",
                      "wrdata sources.txt v(w) v(f)", ".endc"])
    spice.run("sources", "trnoise sources against their sizing", body)
    time, white, flicker = read_table(spice.folder / "sources.txt", 2, "source calibration", run)
    bands = noisepost.bands_of(4 * segments / (time[-1] - time[0]), 1 / (2 * step))
    figures = {}
    for tag, value, na, namp in (("white", white, 1.0, 0.0), ("flicker", flicker, 0.0, 1.0)):
        ratios = []
        for power, bottom, top in noisepost.welch_powers(time, value, bands, segments, f"{tag} source"):
            grid = numpy.geomspace(bottom, top, 2000)
            model = noisepost.source_psd(grid, na, step, alpha, namp)
            ratios.append(noisepost.ratio(power, float(numpy.trapezoid(model, grid)), f"{tag} source"))
        figures[f"source_{tag}_pct"] = noisepost.worst_deviation(ratios)
    return figures


# benches

def timing(spice, names, start):
    """Wall and CPU seconds of the named runs, and of the whole bench; the CPU total covers every ngspice run."""
    figures = {}
    for name in names:
        figures[f"{name}_s"] = spice.wall[name]
        figures[f"{name}_cpu_s"] = spice.cpu[name]
    figures["wall_s"] = time.monotonic() - start
    figures["cpu_s"] = sum(spice.cpu.values())
    return figures


def unit_case(folder, netlist):
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        "xbias vbn vbp vdd 0 towl_bench_bias",
        "ibn vdd vbn {inom}",
        "ibp vbp 0 {inom}",
        "vin in 0 dc {vsw} ac 1",
        "xdut in out vbn vbp vdd 0 towl_delay_unit",
        "xload out next vbn vbp vdd 0 towl_delay_unit",
    ])
    return Case("towl_delay_unit at its switching point", body, "vin", ["out"], [netlist, BENCH_BIAS])


def switching_point(spice, case):
    """Input voltage at which the unit's output equals its input, from two DC sweeps."""
    vdd = spice.vdd
    control = [".control", f"dc vin 0 {vdd:.6g} {vdd / 400:.6g}", "let gap = v(out) - v(in)", "meas dc coarse find v(in) when gap=0",
               "let low = coarse - 0.01", "let high = coarse + 0.01", "dc vin $&low $&high 20u",
               "let gap = v(out) - v(in)", "meas dc vsw find v(in) when gap=0", "print vsw", ".endc"]
    text = spice.run("switching", f"{case.name}: switching point", "\n".join([includes(case), case.body.replace("{vsw}", "0"), *control]))
    return printed(text, ["vsw"])["vsw"]


def median_alpha(sources):
    return float(numpy.median([alpha for sized in sources.values() for _, _, alpha, _ in sized.values()]))


def unit_bench():
    start = time.monotonic()
    spice = Spice(environment("SIGNOFF_DIR"))
    case = unit_case(spice.folder, environment("SIGNOFF_NETLIST"))
    texts = [pathlib.Path(path).read_text() for path in case.files]
    vsw = switching_point(spice, case)
    case.body = case.body.replace("{vsw}", f"{vsw:.9g}")

    devices = first_of_each(placed(texts, "towl_delay_unit", "xdut", ["in", "out", "vbn", "vbp", "vdd", "0"])
                            + placed(texts, "towl_bench_bias", "xbias", ["vbn", "vbp", "vdd", "0"]))
    volts, spectra = static_noise(spice, case, devices, 1 / STATIC_RUN, 2 / STATIC_STEP)
    sources, fit_error, by_conductance = size_sources(spice, devices, texts, volts, STATIC_STEP, 1 / STATIC_RUN,
                                                     1 / (4 * STATIC_STEP))
    alpha = median_alpha(sources)
    time_points, records, scales = static_transient(spice, case, sources, STATIC_STEP, UNIT_RECORD, STATIC_SETTLE, alpha, STATIC_LOW)

    figures = {"vsw_v": vsw, "devices": len(devices), "devices_by_gds": by_conductance, "fit_error_pct": fit_error}
    figures |= compare(case, spectra, time_points, records, STATIC_STEP, scales)
    figures |= calibrate(spice, STATIC_STEP, alpha)
    figures |= timing(spice, ["transient"], start)
    return figures


def bias_case(netlist):
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        "vhv vhv 0 {vhv}",
        "varm arm 0 {vdd}",
        "vtune tune 0 dc {vdd/2} ac 1",
        "xbias tune arm vbn vbp vq vdd vhv 0 towl_bias",
        "vsel0 dsel0 0 {vdd*code25_bit0}",
        "vsel1 dsel1 0 {vdd*code25_bit1}",
        "vsel2 dsel2 0 {vdd*code25_bit2}",
        "vlin lin 0 0",
        "xline lin lout dsel0 dsel1 dsel2 vbn vbp vdd 0 towl_line",
    ])
    return Case("towl_bias loaded by an idle line", body, "vtune", ["vbn", "vbp"], [netlist, BENCH_BIAS], under=["xbias"])


BIAS_PORTS = ["tune", "arm", "vbn", "vbp", "vq", "vdd", "vhv", "0"]


def bias_sizing(spice, netlist, step, run):
    """Sources of the bias cell's devices at its static operating point, and the static case with its .noise."""
    case = bias_case(netlist)
    texts = [pathlib.Path(path).read_text() for path in case.files]
    devices = first_of_each(placed(texts, "towl_bias", "xbias", BIAS_PORTS))
    volts, spectra = static_noise(spice, case, devices, 1 / run, 2 / step, "bias_")
    sources, fit_error, by_conductance = size_sources(spice, devices, texts, volts, step, 1 / run, 1 / (4 * step), "bias_")
    return case, sources, spectra, fit_error, len(devices), by_conductance


def bias_bench():
    start = time.monotonic()
    spice = Spice(environment("SIGNOFF_DIR"))
    case, sources, spectra, fit_error, count, by_conductance = bias_sizing(spice, environment("SIGNOFF_NETLIST"), BIAS_STATIC_STEP, BIAS_STATIC_RUN)
    time_points, records, scales = static_transient(spice, case, sources, BIAS_STATIC_STEP, BIAS_STATIC_RUN, STATIC_SETTLE,
                                                    median_alpha(sources), BIAS_STATIC_LOW)
    figures = {"devices": count, "devices_by_gds": by_conductance, "fit_error_pct": fit_error}
    figures |= compare(case, spectra, time_points, records, BIAS_STATIC_STEP, scales, BIAS_STATIC_LOW)
    figures |= timing(spice, ["transient"], start)
    return figures



# stage jitter

def stage_body(pulses, spacing, stages=1):
    """Stages in a chain at the 25 ns code from one towl_bias, armed, with GATE low and the SPADs idle, and
    `pulses` pulses of 3.5 ns into the first VIN."""
    lines = [
        "vdd vdd 0 {vdd}",
        "vhv vhv 0 {vhv}",
        "varm arm 0 {vdd}",
        "vgate gate 0 0",
        "vtune tune 0 {vdd/2}",
        "xbias tune arm vbn vbp vq vdd vhv 0 towl_bias",
        "vsel0 dsel0 0 {vdd*code25_bit0}",
        "vsel1 dsel1 0 {vdd*code25_bit1}",
        "vsel2 dsel2 0 {vdd*code25_bit2}",
        f"vin in0 0 pulse(0 {{vdd}} {FIRST:.6g} 100p 100p 3.4n {spacing:.6g} {pulses})",
    ]
    for index in range(stages):
        lines += [f"vanode{index} anode{index} 0 {{vhv - 20 - ve}}", f"vtrig{index} trig{index} 0 0",
                  f"xspad{index} k{index} anode{index} trig{index} towl_spad",
                  f"xstage{index} in{index} in{index + 1} k{index} gate arm dsel0 dsel1 dsel2 vbn vbp vq vdd vhv 0 towl_stage"]
    lines.append(f"cload in{stages} 0 20f")
    return "\n".join(lines)


def stage_run(spice, name, files, body, probes, step, run, minutes=SPICE_MINUTES):
    """One transient of the chain, written at ngspice's own time points so that crossings are read as it computed
    them. A noisy run carries the reference source, which must keep drawing."""
    noisy = step is not None
    probes = probes + ["v(reference)"] * noisy
    control = [".control", f"tran 10p {run:.9g} 0 {step or LOCAL_STEP:.6g}", f"wrdata {name}.txt " + " ".join(probes), ".endc"]
    # trnoise never repeats a draw, so KLU could not be shown to give a noisy run's figures and those keep Sparse
    added = [reference(step)] if noisy else [".options klu"]
    text = "\n".join(files + [f'.include "{BENCH_BIAS}"', f'.include "{SPAD}"', body] + added + control)
    spice.run(name, f"stage chain, {name}", text, minutes)
    table = read_table(spice.folder / f"{name}.txt", len(probes), name, run)
    if noisy:
        if stopped := noisepost.frozen_samples(table[0], table[-1], step):
            raise PostError(f"{name}: a trnoise source held its value at {stopped} of its samples")
        table = table[:-1]
    return table


def delays(table, stages, spacing, vdd, what):
    time, first, last = table[0], table[1], table[1 + stages]
    starts = noisepost.crossings(time, first, vdd / 2, True)
    return noisepost.slot_delays(starts, noisepost.crossings(time, last, vdd / 2, True), spacing, what)


def unit_sizing(spice, netlist, step):
    """The unit's sources at its switching point (the unit case of the noise bench) and that case's .noise."""
    case = unit_case(spice.folder, netlist)
    texts = [pathlib.Path(path).read_text() for path in case.files]
    vsw = switching_point(spice, case)
    case.body = case.body.replace("{vsw}", f"{vsw:.9g}")
    devices = first_of_each(placed(texts, "towl_delay_unit", "xdut", ["in", "out", "vbn", "vbp", "vdd", "0"]))
    volts, spectra = static_noise(spice, case, devices, 1 / STATIC_RUN, 2 / STATIC_STEP)
    sources, fit_error, _ = size_sources(spice, devices, texts, volts, step, 1 / STATIC_RUN, 1 / (4 * STATIC_STEP))
    return sources, spectra[0], fit_error


def noisy_netlist(spice, name, netlist, sources):
    out = spice.folder / f"{name}.spice"
    out.write_text(noisepost.noisy_text(pathlib.Path(netlist).read_text(), sources))
    return [f'.include "{out}"']


def jitter_bench():
    # a corner takes some 20 minutes and its figures need a tighter time step than CI can pay for outside tt
    corner = environment("SIGNOFF_CORNER")
    if corner not in JITTER_CORNERS:
        print(f"noise: jitter runs at {', '.join(JITTER_CORNERS)} only, so {corner} has no figure", file=sys.stderr)
        return {}
    start = time.monotonic()
    spice = Spice(environment("SIGNOFF_DIR"))
    netlist = environment("SIGNOFF_NETLIST")
    local, local_spectrum, unit_fit = unit_sizing(spice, netlist, LOCAL_STEP)
    _, bias, _, bias_fit, _, bias_by_gds = bias_sizing(spice, netlist, BIAS_STEP, PULSES * SPACING)

    body = stage_body(PULSES, SPACING)
    run = FIRST + PULSES * SPACING
    probes = ["v(in0)", "v(in1)", f"v(xstage0.xline.n{PROBED_UNIT - 1})", f"v(xstage0.xline.n{PROBED_UNIT})"]
    quiet = stage_run(spice, "quiet", [f'.include "{netlist}"'], body, probes, None, run)
    noisy = stage_run(spice, "local", noisy_netlist(spice, "local", netlist, local), body, probes, LOCAL_STEP, run)
    shared = stage_run(spice, "bias", noisy_netlist(spice, "bias", netlist, bias), body, probes[:2], BIAS_STEP, run)

    figures = jitter_figures(quiet, noisy, shared, local_spectrum, spice.vdd)
    figures |= {"unit_fit_error_pct": unit_fit, "bias_fit_error_pct": bias_fit, "bias_devices_by_gds": bias_by_gds}
    figures |= timing(spice, ["quiet", "local", "bias"], start)
    return figures


def jitter_figures(quiet, noisy, shared, unit_spectrum, vdd):
    """The bias settles over the first pulses, and a noisy run settles a little differently from the quiet one, so
    the first WARMUP pulses are left out."""
    reference = delays(quiet, 1, SPACING, vdd, "quiet")
    local_ps = 1e12 * noisepost.jitter_rms(delays(noisy, 1, SPACING, vdd, "local")[WARMUP:], reference[WARMUP:], "local")
    bias_ps = 1e12 * noisepost.jitter_rms(delays(shared, 1, SPACING, vdd, "bias")[WARMUP:], reference[WARMUP:], "bias")
    figures = {
        "pulses": PULSES,
        "counted": PULSES - WARMUP,
        "delay_ns": float(numpy.mean(reference[WARMUP:])) * 1e9,
        "quiet_settling_ps": float(numpy.ptp(reference)) * 1e12,
        "quiet_spread_ps": float(numpy.ptp(reference[WARMUP:])) * 1e12,
        "local_ps": local_ps,
        "bias_ps": bias_ps,
        "stage_rms_ps": math.hypot(local_ps, bias_ps),
    }
    return figures | hand_check(quiet, noisy, unit_spectrum, vdd)


def hand_check(quiet, noisy, spectrum, vdd):
    """Edge jitter of one unit in the local run against sigma_v / slope, with sigma_v from .noise at its switching
    point over the band of the run, from 1 / (run length) to 1 / (2 NT)."""
    rising = PROBED_UNIT % 2 == 0
    edges = {}
    for tag, table in (("quiet", quiet), ("local", noisy)):
        time, before, after = table[0], table[3], table[4]
        edges[tag] = noisepost.slot_delays(noisepost.crossings(time, before, vdd / 2, not rising),
                                           noisepost.crossings(time, after, vdd / 2, rising), SPACING, f"unit {PROBED_UNIT}, {tag}")
    measured = noisepost.jitter_rms(edges["local"][WARMUP:], edges["quiet"][WARMUP:], f"unit {PROBED_UNIT}")
    time, after = quiet[0], quiet[4]
    slope = noisepost.edge_slope(time, after, vdd / 2, rising)
    frequency, psd, _ = spectrum
    sigma = math.sqrt(noisepost.band_power(frequency, psd, 1 / (PULSES * SPACING), 1 / (2 * LOCAL_STEP), LOCAL_STEP))
    expected = sigma / slope
    return {
        "unit_edge_ps": measured * 1e12,
        "unit_hand_ps": expected * 1e12,
        "unit_slope_v_per_ns": slope * 1e-9,
        "hand_check_pct": 100 * abs(measured / expected - 1),
    }



def coherence_bench():
    """Bias jitter through each stage of a chain on one bias cell, noise in the bias cell alone."""
    start = time.monotonic()
    spice = Spice(environment("SIGNOFF_DIR"))
    netlist = environment("SIGNOFF_NETLIST")
    _, bias, _, _, _, _ = bias_sizing(spice, netlist, BIAS_STEP, CHAIN_PULSES * SPACING)
    body = stage_body(CHAIN_PULSES, SPACING, CHAIN)
    run = FIRST + CHAIN_PULSES * SPACING + CHAIN * 30e-9
    probes = [f"v(in{index})" for index in range(CHAIN + 1)]
    noisy = noisy_netlist(spice, "bias", netlist, bias)

    # the two runs of the chain take long, so they run side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(stage_run, spice, name, files, body, probes, BIAS_STEP, run, CHAIN_MINUTES)
                for name, files in (("quiet", [f'.include "{netlist}"']), ("bias", noisy))]
        quiet, shared = (future.result() for future in runs)
    figures = {"pulses": CHAIN_PULSES, "counted": CHAIN_PULSES - CHAIN_WARMUP}
    for stages in range(1, CHAIN + 1):
        through = []
        for table in (quiet, shared):
            starts = noisepost.crossings(table[0], table[1], spice.vdd / 2, True)
            through.append(noisepost.paired_delays(starts, noisepost.crossings(table[0], table[1 + stages], spice.vdd / 2, True),
                                                   f"{stages} stages"))
        figures[f"bias_{stages}_ps"] = 1e12 * noisepost.jitter_rms(through[1][CHAIN_WARMUP:], through[0][CHAIN_WARMUP:], f"{stages} stages")
        figures[f"delay_{stages}_ns"] = float(numpy.mean(through[0][CHAIN_WARMUP:])) * 1e9
    for stages in range(2, CHAIN + 1):
        figures[f"growth_{stages}"] = figures[f"bias_{stages}_ps"] / figures["bias_1_ps"]
    figures |= timing(spice, ["quiet", "bias"], start)
    return figures


JITTER_CORNERS = ("tt",)

BENCHES = {"unit": unit_bench, "bias": bias_bench, "jitter": jitter_bench, "coherence": coherence_bench}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print("usage: noise.py " + "|".join(BENCHES), file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]]()
    except PostError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
