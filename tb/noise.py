"""Transient noise of the column: trnoise sources sized from .noise, checked on static cases, and the stage jitter.

Run by signoff as a command bench in $SIGNOFF_DIR, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST."""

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

# static cases
STATIC_STEP = 20e-12
STATIC_RUN = 5e-6
STATIC_SETTLE = 100e-9
STATIC_LOW = 10e6
STATIC_SEGMENTS = 4
NOISE_POINTS = 40


class Case:
    """A static circuit, the nodes whose noise is compared, and the cells that get sources."""

    def __init__(self, name, body, source, outputs, cells, files):
        self.name, self.body, self.source, self.outputs, self.cells, self.files = name, body, source, outputs, cells, files


class Spice:
    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.header = pathlib.Path(environment("SIGNOFF_HEADER"))
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.wall = {}

    def run(self, name, title, body, minutes=SPICE_MINUTES):
        """Runs one deck in the folder; fails on a non-zero exit, a time-out or an error in the log."""
        deck, log = self.folder / f"{name}.sp", self.folder / f"{name}.log"
        deck.write_text(f"{title}\n.include \"{self.header}\"\n{body}\n.end\n")
        start = time.monotonic()
        try:
            with open(log, "w") as handle:
                done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle, stderr=subprocess.STDOUT,
                                      timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise PostError(f"{name}: ngspice ran past {minutes} minutes")
        except OSError as error:
            raise PostError(f"{name}: cannot run ngspice: {error}")
        self.wall[name] = time.monotonic() - start
        text = log.read_text(errors="replace")
        if done.returncode:
            raise PostError(f"{name}: ngspice exited with {done.returncode}; see {log}")
        check_log(text, name)
        return text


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

def device_deck(devices, line_of, volts, low, high):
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
                    f"setplot noise{2 * index + 1}", f"wrdata device{index}.txt onoise_spectrum"]
    return "\n".join(body + control + [".endc"])


def last_point(low, high):
    """The last frequency of a sweep of NOISE_POINTS a decade."""
    return low * 10 ** (math.floor(math.log10(high / low) * NOISE_POINTS + 1e-9) / NOISE_POINTS)


def size_sources(spice, devices, texts, volts, step, low, high):
    """trnoise arguments for each device, {definition: {device: (NA, NT, NALPHA, NAMP)}}, and the worst fit error."""
    line_of = []
    for definition, mos, _, _ in devices:
        lines, _ = definition_of(texts, definition)
        line_of.append(next(line for line in lines if (found := mos_of(line)) and found.name == mos.name))
    spice.run("devices", "drain-current noise of each device alone", device_deck(devices, line_of, volts, low, high))
    sources, errors = {}, []
    for index, (definition, mos, _, instance) in enumerate(devices):
        frequency, psd = read_table(spice.folder / f"device{index}.txt", 1, f"device {instance}", last_point(low, high))
        white, flicker, alpha, error = noisepost.fit_psd(frequency, psd, low, high, f"device {instance}")
        na, namp = noisepost.trnoise(white, flicker, alpha, step)
        sources.setdefault(definition, {})[mos.name] = (na, step, alpha, namp)
        errors.append(error)
    return sources, max(errors)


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

def static_noise(spice, case, devices, low, high):
    """Operating point and .noise of the static case, and the voltage of every node that a device touches."""
    nodes = sorted({net for _, _, nets, _ in devices for net in nets if net != "0"})
    control = [".control", "op"] + [f"print v({node})" for node in nodes] + ["set sqrnoise"]
    for index, output in enumerate(case.outputs):
        control += [f"noise v({output}) {case.source} dec {NOISE_POINTS} {low:.6g} {high:.6g}",
                    f"setplot noise{2 * index + 1}", f"wrdata static{index}.txt onoise_spectrum"]
    text = spice.run("static", f"{case.name}: operating point and .noise", "\n".join([includes(case), case.body] + control + [".endc"]))
    volts = printed(text, [f"v({node})" for node in nodes])
    volts = {node: volts[f"v({node})"] for node in nodes}
    spectra = []
    for index, output in enumerate(case.outputs):
        frequency, psd = read_table(spice.folder / f"static{index}.txt", 1, f".noise at {output}", last_point(low, high))
        noisepost.check_psd(frequency, psd, f".noise at {output}")
        spectra.append((frequency, psd))
    return volts, spectra


def static_transient(spice, case, sources, step, run, settle):
    """The noisy static case, with a white reference source on its own that shows the generator's realized power."""
    probes = [f"v({output})" for output in case.outputs] + ["v(reference)"]
    body = "\n".join([noisy_files(spice, case, sources), case.body, reference(step), ".control",
                      f"tran {step / 4:.6g} {run + settle:.6g} 0 {step:.6g}",
                      "linearize " + " ".join(probes), "wrdata transient.txt " + " ".join(probes), ".endc"])
    spice.run("transient", f"{case.name}: transient noise", body)
    table = read_table(spice.folder / "transient.txt", len(probes), "transient", run + settle)
    keep = table[0] >= settle
    return table[0][keep], [values[keep] for values in table[1:-1]], generator_pct(table[0], table[-1], step)


def reference(step):
    return f"ireference 0 reference dc 0 trnoise(1 {step:.6g} 0 0)\nrreference reference 0 1"


def generator_pct(time, value, step):
    """Mean square of a unit white source at its own sample times, less one, in percent."""
    on_grid = numpy.abs(time / step - numpy.round(time / step)) < 1e-3
    if on_grid.sum() < 1000:
        raise PostError(f"the reference source has {on_grid.sum()} samples on its grid")
    return 100.0 * (float(numpy.mean(value[on_grid][1:] ** 2)) - 1)


def compare(case, spectra, time, records, step):
    """Variance and Welch band powers of the records against the .noise integrals over the same bands."""
    low, high = STATIC_LOW, 1 / (2 * step)
    figures, variance, worst = {}, [], []
    for output, (frequency, psd), value in zip(case.outputs, spectra, records):
        tag = re.sub(r"\W", "_", output)
        power, bottom, top = noisepost.record_power(time, value, low, high, f"record of {output}")
        expected = noisepost.band_power(frequency, psd, bottom, top, step)
        variance.append(noisepost.ratio(power, expected, f"variance at {output}"))
        figures[f"{tag}_noise_rms_uv"] = math.sqrt(expected) * 1e6
        figures[f"{tag}_transient_rms_uv"] = math.sqrt(power) * 1e6
        ratios = []
        for index, (power, bottom, top) in enumerate(noisepost.welch_powers(time, value, noisepost.bands_of(low, high), STATIC_SEGMENTS, output)):
            ratios.append(noisepost.ratio(power, noisepost.band_power(frequency, psd, bottom, top, step), f"band {index} at {output}"))
            figures[f"{tag}_band{index}_ratio"] = ratios[-1]
        worst.append(noisepost.worst_deviation(ratios))
    figures["band_low_mhz"] = low / 1e6
    figures["band_high_ghz"] = high / 1e9
    figures["variance_pct"] = noisepost.worst_deviation(variance)
    figures["spectrum_pct"] = max(worst)
    return figures


def calibrate(spice, step, alpha):
    """One white and one 1/f source at the bench's NT, against the PSD that the sizing assumes."""
    segments = 16
    run = 2**18 * step
    body = "\n".join([f"iwhite 0 w dc 0 trnoise(1 {step:.6g} 0 0)", "rwhite w 0 1",
                      f"iflicker 0 f dc 0 trnoise(0 {step:.6g} {alpha:.6g} 1)", "rflicker f 0 1",
                      ".control", f"tran {step / 4:.6g} {run:.6g} 0 {step:.6g}", "linearize v(w) v(f)",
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
    return Case("towl_delay_unit at its switching point", body, "vin", ["out"], ["towl_delay_unit", "towl_bench_bias"],
                [netlist, BENCH_BIAS])


def switching_point(spice, case):
    """Input voltage at which the unit's output equals its input, from two DC sweeps."""
    vdd = spice.vdd
    control = [".control", f"dc vin 0 {vdd:.6g} {vdd / 400:.6g}", "let gap = v(out) - v(in)", "meas dc coarse find v(in) when gap=0",
               "let low = coarse - 0.01", "let high = coarse + 0.01", "dc vin $&low $&high 20u",
               "let gap = v(out) - v(in)", "meas dc vsw find v(in) when gap=0", "print vsw", ".endc"]
    text = spice.run("switching", f"{case.name}: switching point", "\n".join([includes(case), case.body.replace("{vsw}", "0"), *control]))
    return printed(text, ["vsw"])["vsw"]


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
    sources, fit_error = size_sources(spice, devices, texts, volts, STATIC_STEP, 1 / STATIC_RUN, 1 / (4 * STATIC_STEP))
    time_points, records, generator = static_transient(spice, case, sources, STATIC_STEP, STATIC_RUN, STATIC_SETTLE)

    figures = {"vsw_v": vsw, "devices": len(devices), "fit_error_pct": fit_error, "generator_pct": generator}
    figures |= compare(case, spectra, time_points, records, STATIC_STEP)
    alphas = [alpha for sized in sources.values() for _, _, alpha, _ in sized.values()]
    figures |= calibrate(spice, STATIC_STEP, float(numpy.median(alphas)))
    figures["transient_s"] = spice.wall["transient"]
    figures["wall_s"] = time.monotonic() - start
    return figures


BENCHES = {"unit": unit_bench}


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
