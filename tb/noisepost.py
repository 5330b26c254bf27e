"""Transient-noise sources sized from .noise, and the comparisons that check them."""

import math
import re

import numpy
from scipy import optimize, signal

from linepost import PostError

MOS_MODEL = re.compile(r"(?i)^sky130_fd_pr__[np]fet_\w+$")
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                   r"unable to open input file|no such vector|^undefined parameter|too (few|many) parameters")


def logical_lines(text):
    """Netlist lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


class Mos:
    def __init__(self, name, nets, model):
        self.name, self.nets, self.model = name, nets, model

    @property
    def drain(self):
        return self.nets[0]

    @property
    def source(self):
        return self.nets[2]


def mos_of(line):
    """The device on a subcircuit-instance line of a kit MOS model, or None."""
    words = line.split()
    if len(words) < 6 or words[0][0].lower() != "x" or not MOS_MODEL.match(words[5]):
        return None
    return Mos(words[0], words[1:5], words[5].lower())


def definitions(text):
    """(name, ports, first line index, .ends line index) of every subcircuit, in order."""
    found, open_at = [], None
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if open_at is not None:
                raise PostError(f"nested .subckt at '{line.strip()}'")
            if len(words) < 2:
                raise PostError(f"a .subckt without a name: '{line.strip()}'")
            open_at, name, ports = index, words[1], [word for word in words[2:] if "=" not in word]
        elif keyword == ".ends":
            if open_at is None:
                raise PostError(f".ends without .subckt at line {index + 1}")
            found.append((name, ports, open_at, index))
            open_at = None
    if open_at is not None:
        raise PostError(f"subcircuit {name} has no .ends")
    return found


def devices(text, cell):
    """MOS devices of the first definition of `cell`; ngspice keeps the first."""
    lines = logical_lines(text)
    for name, _, start, end in definitions(text):
        if name.lower() == cell.lower():
            found = [mos for mos in map(mos_of, lines[start + 1:end]) if mos]
            if not found:
                raise PostError(f"{cell} holds no MOS device of the kit")
            return found
    raise PostError(f"the netlist defines no {cell}")


def trnoise(white, flicker, alpha, step):
    """trnoise(NA NT NALPHA NAMP) whose one-sided PSD is white + flicker / f^alpha (A^2/Hz) below 1 / (2 NT)."""
    if not (white >= 0 and flicker >= 0 and step > 0 and 0 < alpha < 2):
        raise PostError(f"no trnoise source for white {white}, flicker {flicker}, alpha {alpha}, NT {step}")
    na = math.sqrt(white / (2 * step))
    namp = math.sqrt(flicker * (2 * math.pi * step) ** alpha / (2 * step))
    return na, namp


def source_psd(frequency, na, step, alpha, namp):
    """One-sided PSD of an ngspice trnoise source: Kasdin 1/f^alpha plus white samples, linear between samples."""
    frequency = numpy.asarray(frequency, dtype=float)
    kasdin = numpy.abs(2 * numpy.sin(numpy.pi * frequency * step)) ** alpha if namp else 1.0
    return (2 * na**2 * step + 2 * namp**2 * step / kasdin) * band_shape(frequency, step)


def band_shape(frequency, step):
    """Power response of linear interpolation between samples NT apart."""
    return numpy.sinc(numpy.asarray(frequency, dtype=float) * step) ** 4


def noisy_text(text, sources):
    """The netlist with a trnoise current source across drain and source of every MOS device in the first
    definition of each cell of `sources` ({cell: {device: trnoise arguments}}); other cells are left as they are."""
    lines = logical_lines(text)
    wanted = {cell.lower(): sized for cell, sized in sources.items()}
    added = {}
    for name, _, start, end in definitions(text):
        sized = wanted.get(name.lower())
        if sized is None or name.lower() in added:
            continue
        added[name.lower()] = []
        for index in range(start + 1, end):
            mos = mos_of(lines[index])
            if mos is None:
                continue
            if mos.name not in sized:
                raise PostError(f"{name}: device {mos.name} has no noise source")
            na, step, alpha, namp = sized[mos.name]
            added[name.lower()].append(mos.name)
            lines[index] += (f"\nInoise_{mos.name} {mos.drain} {mos.source} dc 0 "
                             f"trnoise({na:.6e} {step:.6e} {alpha:.6g} {namp:.6e})")
    if missing := [cell for cell in wanted if cell not in added]:
        raise PostError("the netlist defines no " + ", ".join(missing))
    for name, sized in wanted.items():
        if unused := sorted(set(sized) - set(added[name])):
            raise PostError(f"{name}: sources sized for devices it does not hold: " + ", ".join(unused))
    return "\n".join(lines) + "\n"


def check_log(text, what):
    """Fails on the errors that ngspice prints without stopping."""
    if match := ERROR.search(text):
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
        raise PostError(f"{what}: ngspice: {line.strip()}")


def read_table(path, columns, what, last=None):
    """A wrdata file of `columns` vectors as (x, y1, ..., yn); each vector brings its own x column. A file cut short
    still parses, so the scale must reach `last` where it is given."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise PostError(f"{what}: {error}")
    if len(rows) < 2:
        raise PostError(f"{what}: {path} holds {len(rows)} rows")
    try:
        table = numpy.array(rows, dtype=float)
    except ValueError:
        raise PostError(f"{what}: {path} holds a row that is not {2 * columns} numbers")
    if table.ndim != 2 or table.shape[1] != 2 * columns:
        raise PostError(f"{what}: {path} has {table.shape[-1]} columns, not {2 * columns}")
    if not numpy.all(numpy.isfinite(table)):
        raise PostError(f"{what}: {path} holds a value that is not finite")
    x = table[:, 0]
    if any(not numpy.array_equal(table[:, 2 * index], x) for index in range(columns)):
        raise PostError(f"{what}: {path} holds vectors on different scales")
    if numpy.any(numpy.diff(x) <= 0):
        raise PostError(f"{what}: {path} has a scale that does not rise")
    if last is not None and x[-1] < last * (1 - 1e-6):
        raise PostError(f"{what}: {path} ends at {x[-1]:.6g}, before {last:.6g}")
    return (x, *(table[:, 2 * index + 1] for index in range(columns)))


def read_named(path, what, last=None):
    """A wrdata file written with wr_vecnames and wr_singlescale: {name: values}, the scale under "scale"."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise PostError(f"{what}: {error}")
    if len(names) < 2 or len(rows) < 2:
        raise PostError(f"{what}: {path} holds no named vectors")
    try:
        table = numpy.array(rows, dtype=float)
    except ValueError:
        raise PostError(f"{what}: {path} holds a row that is not {len(names)} numbers")
    if table.ndim != 2 or table.shape[1] != len(names):
        raise PostError(f"{what}: {path} has rows of {table.shape[-1]} numbers under {len(names)} names")
    scale = table[:, 0]
    if not numpy.all(numpy.isfinite(scale)) or numpy.any(numpy.diff(scale) <= 0):
        raise PostError(f"{what}: {path} has a scale that does not rise")
    if last is not None and scale[-1] < last * (1 - 1e-6):
        raise PostError(f"{what}: {path} ends at {scale[-1]:.6g}, before {last:.6g}")
    vectors = {"scale": scale}
    for index, name in enumerate(names[1:], start=1):
        vectors.setdefault(name.lower(), table[:, index])
    return vectors


def device_spectra(vectors, output):
    """Output noise of each device and its flicker part ({instance path: PSD} twice), from the per-device vectors of
    a .noise summary."""
    prefix = "onoise.m."
    names = [name for name in vectors if name.startswith(prefix)]
    totals = [name for name in names if any(other.startswith(name + ".") for other in names)]
    if not totals:
        raise PostError(f".noise at {output} gave no device contributions")
    found, flicker = {}, {}
    for name in totals:
        path = name[len(prefix):].rsplit(".", 1)[0]
        psd = vectors[name]
        if not numpy.all(numpy.isfinite(psd)) or numpy.any(psd < 0):
            raise PostError(f".noise at {output}: device {path} contributes a nan or negative PSD; the kit gives some "
                            "fully-on devices negative thermal noise")
        found[path] = found.get(path, 0) + psd
        flicker[path] = flicker.get(path, 0) + vectors.get(name + ".1overf", numpy.zeros_like(psd))
    return found, flicker


def check_psd(frequency, psd, what):
    """The kit can give a device negative thermal noise, after which .noise reads low or nan."""
    psd = numpy.asarray(psd, dtype=float)
    if not numpy.all(numpy.isfinite(psd)):
        raise PostError(f"{what}: the PSD is nan or infinite at {frequency[~numpy.isfinite(psd)][0]:.4g} Hz")
    if numpy.any(psd <= 0):
        raise PostError(f"{what}: the PSD is {psd[psd <= 0][0]:.4g} at {frequency[psd <= 0][0]:.4g} Hz, not positive")


def fit_psd(frequency, psd, low, high, what):
    """white + flicker / f^alpha fitted to a PSD over [low, high] in log measure; returns those and the largest error in %."""
    frequency, psd = numpy.asarray(frequency, dtype=float), numpy.asarray(psd, dtype=float)
    check_psd(frequency, psd, what)
    inside = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    if inside.sum() < 8:
        raise PostError(f"{what}: {inside.sum()} points between {low:.3g} and {high:.3g} Hz, too few to fit")
    f, target = frequency[inside], numpy.log(psd[inside])

    def model(params):
        white, flicker, alpha = numpy.exp(params[0]), numpy.exp(params[1]), params[2]
        return numpy.log(white + flicker / f**alpha)

    # start from the top point for the white part and the bottom one for 1/f
    start = [math.log(psd[inside][-1]), math.log(max(psd[inside][0] - psd[inside][-1], psd[inside][0] * 1e-3) * f[0]), 1.0]
    found = optimize.least_squares(lambda params: model(params) - target, start, bounds=([-200, -200, 0.3], [0, 0, 1.9]))
    if not found.success:
        raise PostError(f"{what}: the PSD fit did not converge ({found.message})")
    white, flicker, alpha = math.exp(found.x[0]), math.exp(found.x[1]), float(found.x[2])
    error = float(numpy.max(numpy.abs(numpy.expm1(model(found.x) - target)))) * 100
    return white, flicker, alpha, error


def band_power(frequency, psd, low, high, step=None):
    """Integral of a .noise PSD over [low, high], log-log interpolated, weighted by the sources' band shape when
    `step` (NT) is given."""
    frequency, psd = numpy.asarray(frequency, dtype=float), numpy.asarray(psd, dtype=float)
    if low < frequency[0] * 0.999 or high > frequency[-1] * 1.001 or not low < high:
        raise PostError(f"the band {low:.4g} to {high:.4g} Hz is outside the .noise run ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    check_psd(frequency, psd, ".noise")
    grid = numpy.geomspace(low, high, 4000)
    values = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequency), numpy.log(psd)))
    if step:
        values = values * band_shape(grid, step)
    return float(numpy.trapezoid(values, grid))


def uniform(time, value, what):
    """Samples on a uniform grid; the run is linearized before it is written."""
    time, value = numpy.asarray(time, dtype=float), numpy.asarray(value, dtype=float)
    steps = numpy.diff(time)
    if len(time) < 1024 or numpy.ptp(steps) > 1e-3 * steps.mean():
        raise PostError(f"{what}: the record is not {len(time)} uniform samples")
    return steps.mean(), value


def record_power(time, value, low, high, what):
    """Power of the recorded output within [low, high] (Parseval over a Hann-windowed, detrended record), with the
    band that its bins cover."""
    step, value = uniform(time, value, what)
    frequency, psd = signal.periodogram(value, fs=1 / step, window="hann", detrend="linear", scaling="density")
    return summed(frequency, psd, low, high, what)


def welch_powers(time, value, bands, segments, what):
    """Welch estimate of the recorded output's power in each band, with the band that its bins cover."""
    step, value = uniform(time, value, what)
    frequency, psd = signal.welch(value, fs=1 / step, nperseg=len(value) // segments)
    return [summed(frequency, psd, low, high, what) for low, high in bands]


def summed(frequency, psd, low, high, what):
    inside = (frequency >= low) & (frequency < high)
    if inside.sum() < 4:
        raise PostError(f"{what}: the record resolves {inside.sum()} bins between {low:.3g} and {high:.3g} Hz")
    width = frequency[1] - frequency[0]
    chosen = frequency[inside]
    return float(psd[inside].sum() * width), float(chosen[0] - width / 2), float(chosen[-1] + width / 2)


def bands_of(low, high):
    """Decades from `low` to `high`; a last piece under half a decade joins the band below it."""
    if not 0 < low < high:
        raise PostError(f"no band from {low:.4g} to {high:.4g} Hz")
    edges = [low]
    while edges[-1] * 10 < high:
        edges.append(edges[-1] * 10)
    if len(edges) > 1 and high / edges[-1] < 10**0.5:
        edges.pop()
    return list(zip(edges, edges[1:] + [high]))


def worst_deviation(ratios):
    """Largest |ratio - 1| in percent."""
    if not ratios:
        raise PostError("no band to compare")
    if not all(math.isfinite(ratio) and ratio > 0 for ratio in ratios):
        raise PostError("a band ratio is not a positive number: " + ", ".join(f"{ratio:.4g}" for ratio in ratios))
    return 100.0 * max(abs(ratio - 1) for ratio in ratios)


def ratio(simulated, expected, what):
    """The transient figure over the .noise one."""
    if not (math.isfinite(simulated) and math.isfinite(expected)) or expected <= 0 or simulated <= 0:
        raise PostError(f"{what}: cannot compare {simulated:.4g} with {expected:.4g}")
    return simulated / expected


def crossings(time, value, level, rising):
    """Times at which the waveform crosses `level` in one direction, linear between points."""
    time, value = numpy.asarray(time, dtype=float), numpy.asarray(value, dtype=float)
    above = value > level
    index = numpy.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def slot_delays(starts, ends, spacing, what):
    """Delay from each start to the one end that follows it within its slot; a slot with no end or two fails."""
    starts, ends = numpy.asarray(starts, dtype=float), numpy.asarray(ends, dtype=float)
    if len(starts) == 0:
        raise PostError(f"{what}: no input edge")
    delays = []
    for index, start in enumerate(starts):
        stop = starts[index + 1] if index + 1 < len(starts) else start + spacing
        inside = ends[(ends > start) & (ends <= stop)]
        if len(inside) != 1:
            raise PostError(f"{what}: pulse {index + 1} gives {len(inside)} output edges in its slot")
        delays.append(inside[0] - start)
    if numpy.any(ends <= starts[0]):
        raise PostError(f"{what}: an output edge comes before the first input")
    return numpy.array(delays)


def jitter_rms(noisy, quiet, what):
    """rms spread of the delays over the pulses, after the quiet run's delay of each pulse is taken off, since the
    bias settles over the first pulses."""
    noisy, quiet = numpy.asarray(noisy, dtype=float), numpy.asarray(quiet, dtype=float)
    if len(noisy) != len(quiet) or len(noisy) < 3:
        raise PostError(f"{what}: {len(noisy)} noisy delays against {len(quiet)} quiet ones")
    return float(numpy.std(noisy - quiet, ddof=1))


def frozen_samples(time, value, step):
    """Grid samples of a trnoise source equal to the one before; a source that stops drawing holds its value."""
    on_grid = numpy.abs(time / step - numpy.round(time / step)) < 1e-3
    samples = value[on_grid]
    return int(numpy.sum(samples[2:] == samples[1:-1]))


def edge_slope(time, value, level, rising):
    """Mean slope of the first edge through `level`, over the two points either side of the crossing."""
    time, value = numpy.asarray(time, dtype=float), numpy.asarray(value, dtype=float)
    above = value > level
    index = numpy.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising))
    if len(index) == 0:
        raise PostError("no edge to take a slope from")
    first = index[0]
    return float(abs(value[first + 1] - value[first]) / (time[first + 1] - time[first]))


def paired_delays(starts, ends, what):
    """Delay from the n-th start to the n-th end, where the pulses of a long chain overlap their slots; a lost or
    an extra pulse fails."""
    starts, ends = numpy.asarray(starts, dtype=float), numpy.asarray(ends, dtype=float)
    if len(starts) < 3 or len(ends) != len(starts):
        raise PostError(f"{what}: {len(ends)} output edges for {len(starts)} input edges")
    delays = ends - starts
    if numpy.any(delays <= 0):
        raise PostError(f"{what}: an output edge comes before its input")
    return delays
