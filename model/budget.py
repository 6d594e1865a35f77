"""Noise budget of the sdm modulator."""

import argparse
import math
import pathlib
import sys
import tomllib

import numpy as np

from model import loop, spectrum

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
DEFAULT_INPUTS = pathlib.Path(__file__).with_name("budget.toml")

REQUIRED = {
    "modulator": ["sample_rate_hz", "oversampling", "reference_v", "signal_dbfs",
                  "design_sndr_db", "integrator_gain", "sampling_cap_pf",
                  "integrating_cap_pf", "summing_node_cap_pf", "next_stage_cap_pf"],
    "allocation_v2": ["quantization", "thermal_ktc", "ota1_noise", "settling",
                      "distortion"],
    "timing": ["transfer_window_ns", "slew_share"],
    "ota1": ["flicker_corner_hz", "crossover_spread", "swing_per_side_v", "gain_fall_db"],
    "dc": ["bench_input_v", "window_pct_fs", "offset_share", "injection_share"],
    "comparator": ["decision_share"],
    "ota2": ["noise_share"],
    "sndr": ["ota1_offset_mv"],
}
SIGNED = {("modulator", "signal_dbfs")}


class BudgetError(ValueError):
    pass


def load(path=DEFAULT_INPUTS):
    """Read and check the budget inputs."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError as error:
        raise BudgetError(f"no budget inputs at {path}") from error
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"unreadable budget inputs {path}: {error}") from error

    for table, keys in REQUIRED.items():
        if table not in data:
            raise BudgetError(f"missing table [{table}]")
        for key in keys:
            if key not in data[table]:
                raise BudgetError(f"missing {table}.{key}")
            value = data[table][key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise BudgetError(f"{table}.{key} is not a number: {value!r}")
            if not math.isfinite(value) or ((table, key) not in SIGNED and value <= 0):
                raise BudgetError(f"{table}.{key} must be positive and finite: {value!r}")

    corners = data.get("corner", [])
    if not corners:
        raise BudgetError("no [[corner]] entries")
    for corner in corners:
        for key in ("name", "temp_c", "cap_scale"):
            if key not in corner:
                raise BudgetError(f"corner {corner.get('name', '?')} lacks {key}")
        if not isinstance(corner["cap_scale"], (int, float)) or corner["cap_scale"] <= 0:
            raise BudgetError(f"corner {corner['name']} has a bad cap_scale")
        if not isinstance(corner["temp_c"], (int, float)) or corner["temp_c"] <= -KELVIN:
            raise BudgetError(f"corner {corner['name']} has a bad temp_c")
    return data


# Thermal noise

def ktc_noise(cap_f, temp_c, oversampling):
    """In-band kT/C noise of both sides and both phases, V^2 differential."""
    return 4.0 * BOLTZMANN * (temp_c + KELVIN) / (cap_f * oversampling)


def worst_ktc_corner(corners, cap_f, oversampling):
    """The corner with the most kT/C noise, and that noise."""
    scored = [(ktc_noise(cap_f * c["cap_scale"], c["temp_c"], oversampling), c) for c in corners]
    noise, corner = max(scored, key=lambda item: item[0])
    return corner, noise


# Settling

def settling_error(tau, step, slew_rate, window):
    """Residue left by a slew-then-linear step response, as a share of the step."""
    knee = slew_rate * tau
    if step <= knee:
        return math.exp(-window / tau)
    slewing = step / slew_rate - tau
    if slewing >= window:
        return 1.0
    return knee / step * math.exp(-(window - slewing) / tau)


def slew_rate_for(step, share, window):
    """Differential slew rate that covers the step in its share of the window."""
    return step / (share * window)


def tau_for(error, step, slew_rate, window):
    """Longest time constant whose residue stays within error (bisection)."""
    low, high = 1e-12, window
    if settling_error(low, step, slew_rate, window) > error:
        raise BudgetError("settling cannot be met at this slew rate")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if settling_error(middle, step, slew_rate, window) <= error:
            low = middle
        else:
            high = middle
    return low


# Loop runs

def _noise(amplitude, **options):
    x = loop.sine(amplitude)
    bits, v1, v2 = loop.run(x, **options)
    return spectrum.inband(bits)[1], x, bits, v1, v2


def derive(data):
    modulator, allocation = data["modulator"], data["allocation_v2"]
    timing, ota1, dc = data["timing"], data["ota1"], data["dc"]
    oversampling = modulator["oversampling"]
    sample_rate = modulator["sample_rate_hz"]
    band = sample_rate / (2 * oversampling)
    gain = modulator["integrator_gain"]
    amplitude = 10 ** (modulator["signal_dbfs"] / 20) * modulator["reference_v"]
    signal_power = amplitude ** 2 / 2
    terms, targets = {}, {}

    # quantization of the ideal loop
    quantization, x, bits, v1, v2 = _noise(amplitude)
    terms["quantization"] = quantization

    # kT/C at the worst corner
    cap = modulator["sampling_cap_pf"] * 1e-12
    corner, ktc = worst_ktc_corner(data["corner"], cap, oversampling)
    terms["thermal_ktc"] = ktc
    hottest = max(data["corner"], key=lambda c: c["temp_c"])
    smallest = min(c["cap_scale"] for c in data["corner"])
    targets["sampling cap, least at its worst corner (pF)"] = (
        4 * BOLTZMANN * (hottest["temp_c"] + KELVIN)
        / (oversampling * allocation["thermal_ktc"]) / smallest * 1e12)

    # settling: residue of each transfer, taken as white
    window = timing["transfer_window_ns"] * 1e-9
    difference = x - bits
    residue = math.sqrt(allocation["settling"] * oversampling / np.mean(difference ** 2))
    step = gain * np.max(np.abs(difference)) * modulator["reference_v"]
    slew_rate = slew_rate_for(step, timing["slew_share"], window)
    tau = tau_for(residue, step, slew_rate, window)
    tau_row = tau_for(1e-3, 1.0, slew_rate, 100e-9)
    tau = min(tau, tau_row)
    crossover = 1 / (2 * math.pi * tau)
    terms["settling"] = allocation["settling"]
    cs, ci = cap, modulator["integrating_cap_pf"] * 1e-12
    cp = modulator["summing_node_cap_pf"] * 1e-12
    beta = ci / (ci + cs + cp)
    load = modulator["next_stage_cap_pf"] * 1e-12 + ci * (1 - beta)
    targets["OTA1 slew rate per side (V/us)"] = slew_rate / 2 / 1e6
    targets["OTA1 loop crossover (MHz)"] = crossover / 1e6
    targets["OTA1 unity-gain frequency (MHz)"] = crossover / beta / 1e6
    targets["OTA1 transconductance (uS)"] = 2 * math.pi * crossover / beta * load * 1e6
    targets["OTA1 phase margin (deg)"] = math.degrees(math.atan(2.0))
    targets["transfer residue"] = residue

    # switch pole beyond three crossovers
    targets["switch on-resistance (kOhm)"] = 1 / (2 * math.pi * 3 * crossover * 2 * cs) / 1e3

    # OTA1 noise, white part sampled and folded, flicker part in band
    corner_hz = ota1["flicker_corner_hz"]
    bandwidth = math.pi / 2 * crossover * ota1["crossover_spread"]
    lowest = sample_rate / loop.RECORD
    white = allocation["ota1_noise"] / (bandwidth / oversampling
                                         + corner_hz * math.log(band / lowest))
    terms["ota1_noise"] = allocation["ota1_noise"]
    targets["OTA1 white noise (nV/rtHz)"] = math.sqrt(white) * 1e9
    targets["OTA1 input noise at 8 kHz (nV/rtHz)"] = math.sqrt(white * (1 + corner_hz / band)) * 1e9

    # leakage from finite gain: both NTF zeros move off z = 1 by gain / A
    edge = math.pi / oversampling
    ratio = allocation["quantization"] / quantization
    if ratio <= 1:
        raise BudgetError("the ideal loop alone exceeds the quantization allocation")
    leak = edge * math.sqrt(3 * (ratio - 1) / 2 / 10)
    gain_rest_db = 20 * math.log10(gain / leak)
    targets["OTA1 and OTA2 DC gain for leakage (dB)"] = gain_rest_db

    # distortion from the fall of OTA1 gain with output level
    cubic = 4 * math.sqrt(2 * allocation["distortion"]) / amplitude ** 3
    swing_diff = 2 * ota1["swing_per_side_v"]
    fall = 10 ** (ota1["gain_fall_db"] / 20)
    rest = max((fall - 1) / (swing_diff ** 2 * cubic), gain / leak)
    terms["distortion"] = allocation["distortion"]
    targets["OTA1 DC gain at rest (dB)"] = 20 * math.log10(rest)
    targets["OTA1 gain at the swing (dB)"] = 20 * math.log10(rest / fall)

    # swing at the top of the sweep, with a tenth for margin
    _, x_top, bits_top, v1_top, v2_top = _noise(10 ** (-1 / 20) * modulator["reference_v"])
    swing = 1.1 * np.max(np.abs(v1_top)) / 2
    targets["OTA1 and OTA2 linear swing per side (V)"] = swing
    targets["OTA2 output peak per side at -3 dBFS (V)"] = np.max(np.abs(v2)) / 2
    targets["OTA2 output peak per side at -1 dBFS (V)"] = np.max(np.abs(v2_top)) / 2

    # OTA2: its errors reach the input through the first integrator, so
    # they are shaped by (1 - 1/z) and scaled by 1 / gain
    shaping = edge ** 2 / 3 / gain ** 2
    residue2 = min(0.1, residue / math.sqrt(shaping))

    # OTA2 slews its largest phase-2 step, gain (v1 - y), in the same share
    step2 = gain * np.max(np.abs(v1 - bits)) * modulator["reference_v"]
    slew_rate2 = slew_rate_for(step2, timing["slew_share"], window)
    tau2 = tau_for(residue2, step2, slew_rate2, window)
    crossover2 = 1 / (2 * math.pi * tau2)
    targets["OTA2 slew rate per side (V/us)"] = slew_rate2 / 2 / 1e6
    targets["OTA2 loop crossover in phase 2 (MHz)"] = crossover2 / 1e6
    targets["OTA2 phase margin, lower phase (deg)"] = math.degrees(math.atan(2.0 * crossover2 * tau2 * 2 * math.pi))
    bandwidth2 = math.pi / 2 * crossover2 * ota1["crossover_spread"]
    share2 = data["ota2"]["noise_share"] * allocation["ota1_noise"]
    white2 = share2 / (bandwidth2 / oversampling * shaping)
    targets["OTA2 input noise at 8 kHz (nV/rtHz)"] = math.sqrt(white2) * 1e9
    headroom_v2 = 2 * (swing - np.max(np.abs(v2)) / 2)
    headroom_v1 = 2 * (swing - np.max(np.abs(v1_top)) / 2)
    targets["OTA2 offset, 3 sigma (mV)"] = dc["offset_share"] * headroom_v1 * 1e3

    # comparator: offset moves v2, hysteresis adds to the shaped quantization error
    quantizer_error = np.mean((bits - v2) ** 2)
    targets["comparator offset, 3 sigma (mV)"] = dc["offset_share"] * headroom_v2 * 1e3
    targets["comparator hysteresis (mV)"] = math.sqrt(12 * quantizer_error * (ratio - 1) / 2) * 1e3

    # DC window at the bench input
    cycles = 256
    ramp = np.full(cycles, dc["bench_input_v"] / modulator["reference_v"])
    dc_bits = loop.run(ramp)[0]
    ideal_error = (np.mean(dc_bits) - ramp[0]) * modulator["reference_v"]
    window_v = dc["window_pct_fs"] / 100 * 2 * modulator["reference_v"]
    circuit_window = window_v - abs(ideal_error)
    targets["ideal loop error at the DC bench input (mV)"] = ideal_error * 1e3
    targets["OTA1 offset, 3 sigma (mV)"] = dc["offset_share"] * circuit_window * 1e3
    targets["switch charge-injection mismatch (mV)"] = dc["injection_share"] * circuit_window * 1e3

    # comparator
    half_period = 0.5 / sample_rate
    targets["comparator decision at 1 mV (ns)"] = data["comparator"]["decision_share"] * half_period * 1e9

    total = sum(terms.values())
    return {
        "terms": terms,
        "targets": targets,
        "total": total,
        "sndr_db": 10 * math.log10(signal_power / total),
        "design_sndr_db": modulator["design_sndr_db"],
        "ktc_corner": corner["name"],
    }


def offset_allocations(data):
    """3-sigma OTA1 and comparator offsets that the peak SNDR must hold, in volts.

    The OTA1 figure is the larger of the input and the target that the DC
    window derives, because a circuit that meets the OTA1 offset row may
    carry the larger one.
    """
    targets = derive(data)["targets"]
    ota1_mv = max(data["sndr"]["ota1_offset_mv"], targets["OTA1 offset, 3 sigma (mV)"])
    return ota1_mv * 1e-3, targets["comparator offset, 3 sigma (mV)"] * 1e-3


def report(result, stream=None):
    stream = stream or sys.stdout
    print("term                      V^2 in band", file=stream)
    for name, value in result["terms"].items():
        print(f"  {name:<22} {value:10.3e}", file=stream)
    print(f"  {'total':<22} {result['total']:10.3e}", file=stream)
    print(f"sndr_db = {result['sndr_db']:.2f}", file=stream)
    print(f"design target {result['design_sndr_db']:.1f} dB, kT/C worst at {result['ktc_corner']}",
          file=stream)
    print("cell targets", file=stream)
    for name, value in result["targets"].items():
        print(f"  {name:<46} {value:10.4g}", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the sdm noise budget.")
    parser.add_argument("inputs", nargs="?", default=DEFAULT_INPUTS)
    args = parser.parse_args(argv)
    try:
        result = derive(load(args.inputs))
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    report(result)
    return 0 if result["sndr_db"] >= result["design_sndr_db"] else 1


if __name__ == "__main__":
    sys.exit(main())
