"""Block decks for the model, run at the sign-off corner."""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import modulator  # noqa: E402

import gain  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|simulation\(s\) aborted|unknown subckt",
                   re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
TOTAL_TIME = "Total analysis time"

SETTLE_WAVE = ["set wr_singlescale", "wrdata {name}_wave.txt vd"]


class BlockError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BlockError(f"{name} is not set; run this bench through signoff")
    return value


def defined_subckts(path):
    names = set()
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        match = SUBCKT.match(line)
        if match:
            names.add(match.group(1).lower())
    return names


def project_root(line):
    """Put the project's root where a deck names $ROOT, as signoff does for its own decks."""
    return re.sub(r"\$(ROOT\b|\{ROOT\})", str(ROOT), line)


def expand(text, base):
    path = pathlib.Path(os.path.expandvars(project_root(text.strip("'\""))))
    if "$" in str(path):
        raise BlockError(f"cannot expand {text}: set the variable it names")
    return path if path.is_absolute() else base / path


def inline(path, skip, depth=0):
    """Lines of an included file, without the subckts that skip names."""
    if depth > 4:
        raise BlockError(f"includes nest too deep at {path}")
    if not path.is_file():
        raise BlockError(f"missing include {path}")
    lines, dropping = [], False
    for line in path.read_text(errors="replace").splitlines():
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in skip:
            dropping = True
        if dropping:
            if ENDS.match(line):
                dropping = False
            continue
        include = INCLUDE.match(line)
        if include:
            lines += inline(expand(include.group(1), path.parent), skip, depth + 1)
            continue
        lines.append(line)
    return lines


def compose(deck, extra=()):
    """The deck with the sign-off header and netlist, its own includes inlined."""
    deck = pathlib.Path(deck)
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    lines = deck.read_text().splitlines()
    if not lines:
        raise BlockError(f"{deck} is empty")

    # keep the cells that signoff supplies over the deck's own copies
    skip = defined_subckts(netlist)
    body = []
    for line in lines[1:]:
        include = INCLUDE.match(line)
        if include:
            body += [project_root(text) for text in inline(expand(include.group(1), ROOT), skip)]
            continue
        body.append(project_root(line))

    composed = [lines[0], f".include {header}", f".include {netlist}"]
    control = False
    for line in body:
        if re.match(r"^\s*\.endc\b", line, re.IGNORECASE):
            composed += list(extra)
        composed.append(line)
        if re.match(r"^\s*\.control\b", line, re.IGNORECASE) and not control:
            composed.append("set num_threads=1")
            control = True
    return "\n".join(composed) + "\n"


def run(deck, name, extra=(), folder=None):
    """Run one composed deck; return its figures and log text."""
    folder = pathlib.Path(folder or environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    extra = [line.format(name=name) for line in extra]
    (folder / f"{name}.sp").write_text(compose(ROOT / deck, extra))
    print(f"running {deck} as {name}.sp", flush=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = result.stdout
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise BlockError(f"{name}: ngspice failed ({detail}), see {folder / (name + '.log')}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures, log


def figure(figures, name, deck):
    if name not in figures:
        raise BlockError(f"{deck} printed no {name}")
    return figures[name][-1]


def read_columns(path, columns):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BlockError(f"ngspice wrote no {path.name}")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            continue
    data = np.array([row for row in rows if len(row) == columns])
    if data.ndim != 2 or len(data) < 3:
        raise BlockError(f"{path.name} holds no data")
    return data


# Amplifiers

def amplifier(deck, name, folder):
    """Offset and the input that holds each output, from the AC points of a gain run."""
    figures, log = run(deck, name, (), folder)
    try:
        gain.check_log(log)
        output, _, small_signal = gain.read_curve(folder)
        levels = gain.figures(output, small_signal)
    except gain.GainError as error:
        raise BlockError(f"{name}: {error}") from error
    prefix = name.split("_")[0]
    offset = figure(figures, f"{prefix}_offset_mv", deck) * 1e-3
    needed = gain.needed_input(output, small_signal)
    rest = levels["gain_rest_db"]
    swing = f"{levels['gain_08_db']:.1f} dB" if "gain_08_db" in levels else "not reached"
    print(f"  {prefix}: gain at rest {rest:.1f} dB, at 0.8 V a side {swing}, "
          f"offset {offset * 1e3:.3f} mV, output {output[0]:.3f} to {output[-1]:.3f} V")
    return modulator.Amplifier(output, needed, rest, offset)


def comparator(folder):
    figures, _ = run("benches/cmp_hyst.sp", "cmp_hyst", (), folder)
    offset = figure(figures, "cmp_offset_mv", "cmp_hyst") * 1e-3
    hysteresis = figure(figures, "cmp_hyst_mv", "cmp_hyst") * 1e-3
    print(f"  comparator: offset {offset * 1e3:.3f} mV, hysteresis {hysteresis * 1e3:.3f} mV")
    return offset, max(hysteresis, 0.0)


# Settling

def slew_and_tau(time, output):
    """Fastest slope and the time constant of the tail of one step."""
    final = output[-1]
    slope = np.gradient(output, time)
    fastest = int(np.argmax(np.abs(slope)))
    step = abs(final - output[0])

    # fit the tail between 1% and 0.03% of the step after the steepest point
    error = np.abs(output - final)
    tail = (time > time[fastest]) & (error < 1e-2 * step) & (error > 3e-4 * step)
    if np.count_nonzero(tail) < 5:
        raise BlockError("too few points on the settling tail")
    fit = np.polyfit(time[tail], np.log(error[tail]), 1)
    if fit[0] >= 0:
        raise BlockError("the settling tail does not decay")
    return float(abs(slope[fastest])), -1.0 / fit[0]


def settling(folder):
    """Slew rate and time constant of the long phase-2 step."""
    figures, _ = run("benches/ota1_settle.sp", "ota1_settle", SETTLE_WAVE, folder)
    settle_ns = figure(figures, "settle_ns", "ota1_settle")
    data = read_columns(pathlib.Path(folder) / "ota1_settle_wave.txt", 2)
    slew, tau = slew_and_tau(data[:, 0], data[:, 1])
    print(f"  ota1 settling: {settle_ns:.1f} ns to 0.1%, slew {slew / 1e6:.1f} V/us "
          f"differential, time constant {tau * 1e9:.2f} ns")
    return slew, tau


# Noise

def white_and_corner(low, high, low_hz=8e3, high_hz=1e6):
    """White density and flicker corner of vn^2 = white^2 (1 + corner / f)."""
    ratio = (low / high) ** 2
    corner = max((ratio - 1.0) / (1.0 / low_hz - ratio / high_hz), 0.0)
    return high / np.sqrt(1.0 + corner / high_hz), corner


def noise(folder):
    """White density and flicker corner from the two .noise points."""
    figures, _ = run("benches/ota1_noise.sp", "ota1_noise", (), folder)
    low = figure(figures, "vn_8k_nv", "ota1_noise") * 1e-9
    high = figure(figures, "vn_1mhz_nv", "ota1_noise") * 1e-9
    white, corner = white_and_corner(low, high)
    print(f"  ota1 noise (estimate from .noise): {low * 1e9:.1f} nV/rtHz at 8 kHz, "
          f"{high * 1e9:.1f} at 1 MHz, white {white * 1e9:.1f}, flicker corner {corner / 1e3:.1f} kHz")
    return white, corner


def sampling_cap(folder):
    figures, _ = run("benches/sampling_cap.sp", "sampling_cap", (), folder)
    value = figure(figures, "cs_pf", "sampling_cap") * 1e-12
    print(f"  sampling capacitor: {value * 1e12:.4f} pF")
    return value


# Corner

def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "unknown")


def temperature():
    return float(environment("SIGNOFF_TEMP"))


def dc_parameters(folder):
    """Figures that bear on a DC conversion."""
    ota1 = amplifier("benches/ota1_gain.sp", "ota1_gain", folder)
    ota2 = amplifier("benches/ota2_gain.sp", "ota2_gain", folder)
    offset, hysteresis = comparator(folder)
    return modulator.Parameters(corner_name(), temperature(), ota1, ota2, offset, hysteresis)


def all_parameters(folder):
    parameters = dc_parameters(folder)
    parameters.slew_v_per_s, parameters.tau_s = settling(folder)
    parameters.white_v_rthz, parameters.flicker_corner_hz = noise(folder)
    parameters.sampling_cap_f = sampling_cap(folder)
    return parameters
