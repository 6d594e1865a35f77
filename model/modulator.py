"""Second-order modulator with the errors of its blocks."""

import argparse
import dataclasses
import math
import pathlib
import sys
import tomllib

import numpy as np

from model import bitstream, budget, spectrum

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SEED = 20260
LEVELS_DBFS = (-6, -5, -4, -3, -2, -1)
TERMS = ("quantization", "settling", "thermal", "distortion")
STUCK_SNDR_DB = 0.0
THERMAL_NOTE = ("thermal noise is an estimate from .noise: ngspice has no periodic noise "
                "analysis and its devices are silent in transient")


class ParameterError(ValueError):
    pass


@dataclasses.dataclass
class Amplifier:
    """Input that the OTA needs for each differential output, from its DC sweep."""
    output_v: np.ndarray
    input_v: np.ndarray
    gain_rest_db: float
    offset_v: float = 0.0

    @property
    def swing_v(self):
        return float(min(-self.output_v[0], self.output_v[-1]))

    def gain_at_rest(self):
        return 10 ** (self.gain_rest_db / 20)

    def needs(self, level):
        return np.interp(level, self.output_v, self.input_v)

    def gain(self, level):
        """Large-signal gain, output over the input that holds it."""
        return abs(level / self.needs(level)) if level else self.gain_at_rest()

    @classmethod
    def flat(cls, gain_db, swing_v=10.0, offset_v=0.0):
        output = np.array([-swing_v, swing_v])
        return cls(output, output / 10 ** (gain_db / 20), gain_db, offset_v)


@dataclasses.dataclass
class Parameters:
    """One corner's block figures, in volts differential."""
    corner: str
    temp_c: float
    ota1: Amplifier
    ota2: Amplifier
    comparator_offset_v: float = 0.0
    hysteresis_v: float = 0.0
    slew_v_per_s: float | None = None
    tau_s: float | None = None
    sampling_cap_f: float | None = None
    white_v_rthz: float | None = None
    flicker_corner_hz: float | None = None

    @classmethod
    def ideal(cls):
        infinite = Amplifier.flat(200.0)
        return cls("ideal", 27.0, infinite, infinite)

    def has_noise(self):
        return None not in (self.sampling_cap_f, self.white_v_rthz, self.flicker_corner_hz,
                            self.tau_s)

    def has_settling(self):
        return None not in (self.slew_v_per_s, self.tau_s)


# Parameter files

def _number(table, key, where, positive=False):
    if key not in table:
        raise ParameterError(f"{where}: missing {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}: {key} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise ParameterError(f"{where}: {key} must be positive: {value!r}")
    return float(value)


def _amplifier(data, name, where):
    if name not in data:
        raise ParameterError(f"{where}: missing table [{name}]")
    table, label = data[name], f"{where}: [{name}]"
    try:
        output_v = np.array(table["curve_output_v"], dtype=float)
        input_v = np.array(table["curve_input_v"], dtype=float)
    except KeyError as error:
        raise ParameterError(f"{label} lacks {error.args[0]}") from error
    except (TypeError, ValueError) as error:
        raise ParameterError(f"{label} DC curve is not a list of numbers") from error
    if output_v.ndim != 1 or output_v.shape != input_v.shape or len(output_v) < 2:
        raise ParameterError(f"{label} DC curve needs two equal lists of two or more")
    if not (np.all(np.isfinite(output_v)) and np.all(np.isfinite(input_v))):
        raise ParameterError(f"{label} DC curve holds non-finite values")
    if np.any(np.diff(output_v) <= 0) or output_v[0] >= 0 or output_v[-1] <= 0:
        raise ParameterError(f"{label} DC curve must rise through zero output")
    if np.any(np.diff(input_v) < 0):
        raise ParameterError(f"{label} DC curve input must not fall as the output rises")
    return Amplifier(output_v, input_v, _number(table, "gain_rest_db", label),
                     _number(table, "offset_v", label))


def load(path, need_noise=False):
    """Read a corner's block parameters."""
    path = pathlib.Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError as error:
        raise ParameterError(f"no block parameters at {path}") from error
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"unreadable block parameters {path}: {error}") from error

    where = str(path)
    if not isinstance(data.get("corner"), str):
        raise ParameterError(f"{where}: missing corner name")
    comparator = data.get("comparator")
    if not isinstance(comparator, dict):
        raise ParameterError(f"{where}: missing table [comparator]")
    parameters = Parameters(
        corner=data["corner"],
        temp_c=_number(data, "temp_c", where),
        ota1=_amplifier(data, "ota1", where),
        ota2=_amplifier(data, "ota2", where),
        comparator_offset_v=_number(comparator, "offset_v", f"{where}: [comparator]"),
        hysteresis_v=_number(comparator, "hysteresis_v", f"{where}: [comparator]"),
    )
    if parameters.hysteresis_v < 0:
        raise ParameterError(f"{where}: [comparator] hysteresis_v is negative")

    if "settling" in data:
        table, label = data["settling"], f"{where}: [settling]"
        parameters.slew_v_per_s = _number(table, "slew_v_per_s", label, positive=True)
        parameters.tau_s = _number(table, "tau_s", label, positive=True)
    if "noise" in data:
        table, label = data["noise"], f"{where}: [noise]"
        parameters.sampling_cap_f = _number(table, "sampling_cap_f", label, positive=True)
        parameters.white_v_rthz = _number(table, "white_v_rthz", label, positive=True)
        parameters.flicker_corner_hz = _number(table, "flicker_corner_hz", label)
    if need_noise and not (parameters.has_noise() and parameters.has_settling()):
        raise ParameterError(f"{where}: the budget needs the [settling] and [noise] tables")
    return parameters


def _list(values):
    return "[" + ", ".join(f"{value:.6g}" for value in values) + "]"


def dump(parameters, path):
    """Write a parameter file that load() reads back."""
    lines = [f'corner = "{parameters.corner}"', f"temp_c = {parameters.temp_c:g}", ""]
    for name in ("ota1", "ota2"):
        amplifier = getattr(parameters, name)
        lines += [f"[{name}]", f"offset_v = {amplifier.offset_v:.6g}",
                  f"gain_rest_db = {amplifier.gain_rest_db:.6g}",
                  f"curve_output_v = {_list(amplifier.output_v)}",
                  f"curve_input_v = {_list(amplifier.input_v)}", ""]
    lines += ["[comparator]", f"offset_v = {parameters.comparator_offset_v:.6g}",
              f"hysteresis_v = {parameters.hysteresis_v:.6g}", ""]
    if parameters.has_settling():
        lines += ["[settling]", f"slew_v_per_s = {parameters.slew_v_per_s:.6g}",
                  f"tau_s = {parameters.tau_s:.6g}", ""]
    if None not in (parameters.sampling_cap_f, parameters.white_v_rthz,
                    parameters.flicker_corner_hz):
        lines += ["[noise]", f"sampling_cap_f = {parameters.sampling_cap_f:.6g}",
                  f"white_v_rthz = {parameters.white_v_rthz:.6g}",
                  f"flicker_corner_hz = {parameters.flicker_corner_hz:.6g}", ""]
    pathlib.Path(path).write_text("\n".join(lines))


# Loop constants

def constants(inputs=budget.DEFAULT_INPUTS):
    data = budget.load(inputs)
    modulator, timing = data["modulator"], data["timing"]
    cs = modulator["sampling_cap_pf"]
    ci = modulator["integrating_cap_pf"]
    cp = modulator["summing_node_cap_pf"]
    return {
        "gain": modulator["integrator_gain"],
        "reference_v": modulator["reference_v"],
        "oversampling": modulator["oversampling"],
        "sample_rate_hz": modulator["sample_rate_hz"],
        "hold_factor": 1.0 + cp / ci,
        "transfer_factor": 1.0 + (cs + cp) / ci,
        "window_s": timing["transfer_window_ns"] * 1e-9,
    }


# Thermal noise

def ktc_variance(cap_f, temp_c):
    """Variance a sample of the input-referred kT/C noise, both sides and phases."""
    return 4.0 * BOLTZMANN * (temp_c + KELVIN) / cap_f


def shaped_noise(white_psd, flicker_corner_hz, points, sample_rate, rng):
    """Gaussian sequence of one-sided density white_psd (1 + fc / f), in V^2/Hz."""
    frequency = np.fft.rfftfreq(points, 1.0 / sample_rate)
    density = np.full(len(frequency), white_psd)
    density[1:] += white_psd * flicker_corner_hz / frequency[1:]
    density[0] = 0.0
    spectrum_ = (rng.standard_normal(len(frequency)) + 1j * rng.standard_normal(len(frequency)))
    spectrum_ *= np.sqrt(density * sample_rate * points / 4.0)
    spectrum_[-1] = spectrum_[-1].real * math.sqrt(2.0)
    return np.fft.irfft(spectrum_, points)


def input_noise(parameters, loop, points=spectrum.RECORD, seed=SEED):
    """Input-referred thermal noise: kT/C of Cs, OTA1 white and flicker."""
    rng = np.random.default_rng(seed)
    sample_rate = loop["sample_rate_hz"]
    ktc = ktc_variance(parameters.sampling_cap_f, parameters.temp_c)
    # OTA1 white noise is sampled over the closed-loop noise bandwidth 1/(4 tau)
    ota_white = parameters.white_v_rthz ** 2 / (4.0 * parameters.tau_s)
    white_psd = 2.0 * (ktc + ota_white) / sample_rate
    flicker_share = parameters.white_v_rthz ** 2 / white_psd
    return shaped_noise(white_psd, parameters.flicker_corner_hz * flicker_share, points,
                        sample_rate, rng)


# Loop

def transfer(level, step, amplifier, loop, curve):
    """Integrator output after one charge transfer with finite OTA gain.

    The summing node ends each transfer at the input that the OTA needs to
    hold its output, which charge conservation weighs by (Ci + Cs + Cp) / Ci
    against the (Ci + Cp) / Ci of the level it started from.
    """
    if not curve:
        gain = amplifier.gain_at_rest()
        return (level * (1.0 + loop["hold_factor"] / gain) + step) / (
            1.0 + loop["transfer_factor"] / gain)
    target = level + loop["hold_factor"] * amplifier.needs(level) + step
    # invert v + k needs(v), which rises with v; the ends of the sweep clip
    reach = amplifier.output_v + loop["transfer_factor"] * amplifier.input_v
    return float(np.interp(target, reach, amplifier.output_v))


def settled(change, parameters, loop):
    """Part of a charge transfer left at the end of the window, slew then linear."""
    if change == 0.0:
        return 0.0
    residue = budget.settling_error(parameters.tau_s, abs(change), parameters.slew_v_per_s,
                                    loop["window_s"])
    return change * residue


def run(x, parameters, loop, terms=None, noise=None):
    """Run the loop on input x (volts differential).

    terms picks the errors: quantization (finite gain at rest, offsets,
    hysteresis and clipping), settling, thermal and distortion (DC
    curves in place of the gain at rest).  Returns the bits, both states
    and the input-referred error that each term put in through OTA1.
    """
    terms = set(available(parameters) if terms is None else terms)
    unknown = terms - set(TERMS)
    if unknown:
        raise ValueError(f"unknown terms {sorted(unknown)}")
    points = len(x)
    reference = loop["reference_v"]
    gain = loop["gain"]
    ota1, ota2 = parameters.ota1, parameters.ota2
    curve = "distortion" in terms
    settle = "settling" in terms
    if settle and not parameters.has_settling():
        raise ParameterError("the settling term needs slew_v_per_s and tau_s")
    if "thermal" in terms:
        if noise is None:
            if not parameters.has_noise():
                raise ParameterError("the thermal term needs the [noise] table")
            noise = input_noise(parameters, loop, points)
    else:
        noise = np.zeros(points)

    bits = np.empty(points)
    v1_trace = np.empty(points)
    v2_trace = np.empty(points)
    settling_error = np.zeros(points)
    distortion_error = np.zeros(points)
    v1 = v2 = 0.0

    # the comparator leaves reset with the decision on v2 = 0, offset alone
    bit = 1.0 if parameters.comparator_offset_v <= 0 else -1.0
    for n in range(points):
        # decide on v2
        level = v2 - parameters.comparator_offset_v
        if level > parameters.hysteresis_v / 2:
            bit = 1.0
        elif level < -parameters.hysteresis_v / 2:
            bit = -1.0
        bits[n] = bit
        v1_trace[n] = v1
        v2_trace[n] = v2

        # first integrator
        step1 = gain * (x[n] + noise[n] + ota1.offset_v - bit * reference)
        new1 = transfer(v1, step1, ota1, loop, curve)
        if curve:
            distortion_error[n] = (new1 - transfer(v1, step1, ota1, loop, False)) / gain
        if settle:
            residue = settled(new1 - v1, parameters, loop)
            new1 -= residue
            settling_error[n] = -residue / gain
        new1 = min(max(new1, -ota1.swing_v), ota1.swing_v)

        # second integrator, fed by v1 of this cycle
        step2 = gain * (v1 + ota2.offset_v - bit * reference)
        new2 = transfer(v2, step2, ota2, loop, curve)
        v1, v2 = new1, min(max(new2, -ota2.swing_v), ota2.swing_v)

    errors = {"settling": settling_error, "thermal": noise, "distortion": distortion_error}
    return bits * reference, v1_trace, v2_trace, errors


# Figures

def available(parameters):
    """Terms that the parameters carry figures for."""
    terms = ["quantization"]
    if len(parameters.ota1.output_v) > 2 or len(parameters.ota2.output_v) > 2:
        terms.append("distortion")
    if parameters.has_settling():
        terms.append("settling")
    if parameters.has_noise():
        terms.append("thermal")
    return terms


def sndr_sweep(parameters, loop, levels=LEVELS_DBFS, terms=None, noise=None):
    """SNDR at each level, in dB, over the band."""
    terms = available(parameters) if terms is None else terms
    results = []
    for level in levels:
        amplitude = 10 ** (level / 20) * loop["reference_v"]
        bits = run(spectrum.tone(amplitude), parameters, loop, terms, noise)[0]

        # A comparator offset beyond the OTA2 swing stops the loop on one decision.
        # The output then carries none of the tone, so the whole tone is error.
        if np.all(bits == bits[0]):
            results.append(STUCK_SNDR_DB)
            continue
        results.append(spectrum.sndr_db(bits))
    return results


def term_powers(parameters, loop, level=-3.0):
    """In-band power of each term run alone at one level, V^2."""
    amplitude = 10 ** (level / 20) * loop["reference_v"]
    x = spectrum.tone(amplitude)
    powers = {}
    bits = run(x, parameters, loop, ["quantization"])[0]
    powers["quantization"] = spectrum.inband(bits)[1]
    for term in ("settling", "thermal", "distortion"):
        if term not in available(parameters):
            continue
        errors = run(x, parameters, loop, ["quantization", term])[3]
        powers[term] = spectrum.inband_power(errors[term])
    return powers


def offset_cases(ota1_v, comparator_v):
    """Offsets to add to the corner's own: each alone and both together, of both signs."""
    return [(sign1 * ota1_v, sign2 * comparator_v)
            for sign1 in (-1, 0, 1) for sign2 in (-1, 0, 1) if sign1 or sign2]


def with_offsets(parameters, ota1_v, comparator_v):
    ota1 = dataclasses.replace(parameters.ota1, offset_v=parameters.ota1.offset_v + ota1_v)
    return dataclasses.replace(parameters, ota1=ota1,
                               comparator_offset_v=parameters.comparator_offset_v + comparator_v)


def offset_peaks(parameters, loop, ota1_v, comparator_v, levels=LEVELS_DBFS,
                 stream=sys.stdout):
    """Peak SNDR of the sweep with each case of offsets added."""
    noise = input_noise(parameters, loop) if parameters.has_noise() else None
    cases = []
    for ota1, comparator in offset_cases(ota1_v, comparator_v):
        sweep = sndr_sweep(with_offsets(parameters, ota1, comparator), loop, levels, noise=noise)
        level, peak = spectrum.best(levels, sweep)
        print(f"  OTA1 {ota1 * 1e3:+7.3f} mV, comparator {comparator * 1e3:+8.3f} mV: "
              f"peak SNDR {peak:.2f} dB at {level:+d} dBFS", file=stream, flush=True)
        cases.append({"ota1_v": ota1, "comparator_v": comparator, "sndr_db": peak,
                      "peak_level_dbfs": level})
    return cases


def worst(cases):
    """The case with the lowest peak SNDR, the first of equals."""
    if not cases:
        raise ValueError("no cases to pick from")
    return min(cases, key=lambda case: case["sndr_db"])


def evaluate(parameters, loop, stream=sys.stdout, offsets=None):
    """Peak SNDR over the sweep and the terms at -3 dBFS.

    offsets, the 3-sigma OTA1 and comparator offsets in volts, adds a sweep
    for each case of offset_cases(), and the result then carries the worst.
    """
    print(f"model at {parameters.corner}: {spectrum.RECORD}-point coherent FFT through a "
          f"Hann window, tone at bin {spectrum.TONE_BIN}, band to bin "
          f"{spectrum.BAND_EDGE_BIN}, DC in bins {spectrum.DC_BINS[0]} and "
          f"{spectrum.DC_BINS[-1]}", file=stream)
    if parameters.has_noise():
        print(f"note: {THERMAL_NOTE}", file=stream)
    sweep = sndr_sweep(parameters, loop)
    for level, value in zip(LEVELS_DBFS, sweep):
        print(f"  {level:+d} dBFS: SNDR {value:.2f} dB", file=stream)
    peak_level, peak = spectrum.best(LEVELS_DBFS, sweep)
    powers = term_powers(parameters, loop)
    result = {"sndr_db": peak, "peak_level_dbfs": peak_level, "sweep": sweep, "terms": powers,
              "offset_free_db": peak, "offset_free_level_dbfs": peak_level,
              "worst_ota1_v": 0.0, "worst_comparator_v": 0.0, "offset_cases": []}
    if offsets is None:
        return result

    # add the 3-sigma offsets to the corner's own
    ota1_v, comparator_v = offsets
    print(f"peak SNDR with OTA1 offsets of {ota1_v * 1e3:.3f} mV and comparator offsets of "
          f"{comparator_v * 1e3:.3f} mV added", file=stream, flush=True)
    cases = offset_peaks(parameters, loop, ota1_v, comparator_v, stream=stream)
    free = {"ota1_v": 0.0, "comparator_v": 0.0, "sndr_db": peak, "peak_level_dbfs": peak_level}
    chosen = worst([free] + cases)
    result.update(sndr_db=chosen["sndr_db"], peak_level_dbfs=chosen["peak_level_dbfs"],
                  worst_ota1_v=chosen["ota1_v"], worst_comparator_v=chosen["comparator_v"],
                  offset_cases=cases)
    return result


def report(result, stream=sys.stdout):
    signal = 0.25
    print("terms at -3 dBFS, each run alone, in-band power in V^2 differential", file=stream)
    for name, value in result["terms"].items():
        alone = f"{10 * math.log10(signal / value):6.1f} dB" if value > 0 else "  none"
        print(f"  {name:<13} {value:10.3e} V^2  SNR alone {alone}", file=stream)
    total = sum(result["terms"].values())
    print(f"  {'sum':<13} {total:10.3e} V^2  SNR {10 * math.log10(signal / total):6.1f} dB",
          file=stream)
    print(f"offset-free peak {result['offset_free_db']:.2f} dB at "
          f"{result['offset_free_level_dbfs']} dBFS", file=stream)
    if result["offset_cases"]:
        print(f"worst peak {result['sndr_db']:.2f} dB at {result['peak_level_dbfs']} dBFS, "
              f"OTA1 {result['worst_ota1_v'] * 1e3:+.3f} mV and comparator "
              f"{result['worst_comparator_v'] * 1e3:+.3f} mV added", file=stream)


def dc_sinc2(parameters, loop, input_v, cycles=bitstream.CYCLES):
    """sinc2 value of a DC run from reset, in volts, without noise."""
    x = np.full(cycles, input_v)
    bits = run(x, parameters, loop, ["quantization"])[0]
    return bitstream.sinc2((bits > 0).astype(int), loop["reference_v"]), bits


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sdm model on block parameters.")
    parser.add_argument("parameters", nargs="?",
                        help="parameter file written by the budget bench; the ideal loop without")
    parser.add_argument("--ota2-gain-db", type=float,
                        help="flat OTA2 gain in place of the file's or the ideal one")
    parser.add_argument("--offsets", action="store_true",
                        help="also run the budget's 3-sigma OTA1 and comparator offsets")
    args = parser.parse_args(argv)
    try:
        loop = constants()
        parameters = load(args.parameters, need_noise=True) if args.parameters else Parameters.ideal()
        if args.ota2_gain_db is not None:
            parameters.ota2 = Amplifier.flat(args.ota2_gain_db,
                                             offset_v=parameters.ota2.offset_v)
        offsets = budget.offset_allocations(budget.load()) if args.offsets else None
        result = evaluate(parameters, loop, offsets=offsets)
    except (ParameterError, budget.BudgetError, spectrum.SpectrumError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    report(result)
    print(f"sndr_db = {result['sndr_db']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
