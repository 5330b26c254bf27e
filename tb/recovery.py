"""Hand estimate of the width restorer's trim, hold and recovery from the sizes in config/default.toml."""

import math
import pathlib
import sys
import tomllib

CONFIG = pathlib.Path(__file__).resolve().parents[1] / "config/default.toml"

# cap_mim_m3_1 in the sky130A models: 2 fF/um2 over the drawn sides, each grown by 0.15 um
MIM_FF_PER_UM2 = 2.0
MIM_GROWTH_UM = 0.15

# the trim's pfet switch (W 1.5, L 0.15) at VGS = -1.8 V and VDS = -0.9 V, tt and 27 C (run RH1 of doc/stage.rst)
SWITCH_UA = 216.7

# a measured recovery this far from the estimate, either way, points at the bench or at the estimate
AGREEMENT = 2.0


class EstimateError(Exception):
    pass


def mim_ff(mim):
    return MIM_FF_PER_UM2 * (mim["w"] + MIM_GROWTH_UM) * (mim["l"] + MIM_GROWTH_UM)


def mirrored_ua(nominal_ua, device, diode):
    """Current of a starving device whose gate sits on a bench diode carrying the nominal current."""
    return nominal_ua * (device["w"] / device["l"]) / (diode["w"] / diode["l"])


def estimate(config, vdd, trim_wiring_ff=0.0, hold_wiring_ff=0.0):
    """Times in ns. A node holds its MIM and the given wiring, and every threshold is VDD/2."""
    try:
        nominal = config["line"]["bias"]["nominal_ua"]
        unit, trim, stretch = config["line"]["unit"], config["stage"]["trim"], config["stage"]["stretch"]
        trim_ua = mirrored_ua(nominal, trim["starve"], unit["starve_n"])
        hold_ua = mirrored_ua(nominal, stretch["starve"], unit["starve_p"])
        trim_ff, hold_ff = mim_ff(trim["mim"]), mim_ff(stretch["mim"])
    except (KeyError, TypeError, ZeroDivisionError) as error:
        raise EstimateError(f"configuration lacks a restorer size or the bias: {error!r}")
    if min(trim_ua, hold_ua, trim_ff, hold_ff, vdd) <= 0 or min(trim_wiring_ff, hold_wiring_ff) < 0:
        raise EstimateError("currents, capacitances and the supply must all be positive")
    trim_ff += trim_wiring_ff
    hold_ff += hold_wiring_ff

    # the trim node falls to VDD/2 through its starving nfet, then the hold node rises from VSS through its
    # starving pfet; a new leading edge passes intact once the hold node is back at VDD
    trim_ns = trim_ff * vdd / 2 / trim_ua
    hold_ns = hold_ff * vdd / 2 / hold_ua
    return {
        "trim_ns": trim_ns,
        "hold_ns": hold_ns,
        "w_line_ns": trim_ns + hold_ns,
        "spacing_ns": trim_ns + 2 * hold_ns,
        "reset_ns": trim_ff * vdd / 2 / SWITCH_UA,
    }


def recovery_ns(figures, first_ns):
    """Least gap after a first pulse of first_ns at LO, at least the trim's reset."""
    if first_ns < figures["trim_ns"]:
        raise EstimateError(f"a first pulse of {first_ns:g} ns is narrower than the trim, {figures['trim_ns']:.3g} ns")
    return max(figures["spacing_ns"] - first_ns, figures["reset_ns"])


def agreement(measured_ns, estimated_ns):
    """Ratio of measured to estimated; fails past AGREEMENT either way."""
    if measured_ns <= 0 or estimated_ns <= 0:
        raise EstimateError("a recovery must be positive to compare")
    ratio = measured_ns / estimated_ns
    if not 1 / AGREEMENT < ratio < AGREEMENT:
        raise EstimateError(f"measured {measured_ns:.3g} ns against {estimated_ns:.3g} ns estimated, a ratio of {ratio:.3g}")
    return ratio


def main(argv):
    """recovery.py VDD FIRST_NS TRIM_WIRING_FF HOLD_WIRING_FF [MEASURED_SPACING_NS]"""
    if len(argv) not in (5, 6):
        print("usage: recovery.py VDD FIRST_NS TRIM_WIRING_FF HOLD_WIRING_FF [MEASURED_SPACING_NS]", file=sys.stderr)
        return 2
    try:
        numbers = [float(word) for word in argv[1:]]
        if not all(math.isfinite(number) for number in numbers):
            raise ValueError("every argument must be a finite number")
        config = tomllib.loads(CONFIG.read_text())
        figures = estimate(config, *numbers[:1], *numbers[2:4])
        figures["recovery_ns"] = recovery_ns(figures, numbers[1])
        if len(numbers) == 5:
            figures["ratio"] = agreement(numbers[4], figures["spacing_ns"])
    except (OSError, ValueError, tomllib.TOMLDecodeError, EstimateError) as error:
        print(f"recovery: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
