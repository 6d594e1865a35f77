"""DC conversion on transistors, and the model's reading of the same input."""

import collections
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
from model import bitstream, budget, modulator  # noqa: E402


def with_input(text, input_v):
    """The deck with its input parameter vin set to input_v volts."""
    pattern = re.compile(r"^\.param vin=\S+$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise blocks.BlockError("the dc deck must hold exactly one '.param vin=' line")
    return pattern.sub(f".param vin={input_v!r}", text)


def transistor_run(deck, folder, input_v):
    """Run the whole-modulator deck; return its single figures and the time line."""
    (folder / "run.sp").write_text(with_input(blocks.compose(deck), input_v))
    print(f"running {deck} as run.sp", flush=True)
    # run.log is where CI looks for the analysis time of each dc run; it is
    # written as ngspice goes, and the sequencer's progress lines are echoed
    lines = []
    with open(folder / "run.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            lines.append(line)
            log_file.write(line)
            log_file.flush()
            if line.startswith("progress:"):
                print(line.rstrip(), flush=True)
        returncode = process.wait()
    log = "".join(lines)
    errors = [line.strip() for line in log.splitlines() if blocks.ERROR.search(line)]
    if returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {returncode}"
        raise blocks.BlockError(f"{deck}: ngspice failed ({detail}), see {folder / 'run.log'}")

    # names printed once are the deck's figures, those printed every cycle are not
    values = collections.defaultdict(list)
    for line in log.splitlines():
        match = blocks.FIGURE.match(line)
        if match:
            values[match.group(1)].append(match.group(2))
    # ngspice prints vectors in lower case, and its own rusage lines capitalised
    single = {name: found[0] for name, found in values.items()
              if len(found) == 1 and name == name.lower()}
    timing = [line.strip() for line in log.splitlines() if blocks.TOTAL_TIME in line]
    if not timing:
        raise blocks.BlockError(f"{deck}: ngspice printed no '{blocks.TOTAL_TIME}' line")
    return single, timing[0]


def main(argv):
    if len(argv) != 3:
        print("usage: dc.py DECK INPUT_V", file=sys.stderr)
        return 2
    deck = ROOT / argv[1]
    input_v = float(argv[2])
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        loop = modulator.constants()

        # model first, on the blocks that bear on DC
        print(f"block figures at {blocks.corner_name()}, {blocks.temperature():g} C", flush=True)
        parameters = blocks.dc_parameters(folder)
        path = folder / "blocks.toml"
        modulator.dump(parameters, path)
        parameters = modulator.load(path)
        model_value, model_bits = modulator.dc_sinc2(parameters, loop, input_v)
        print(f"model: {int((model_bits > 0).sum())} ones, sinc2 {model_value:.6f} V", flush=True)

        # transistors
        figures, timing = transistor_run(deck, folder, input_v)
        bits = bitstream.read_bits(folder / "bits.txt")
    except (blocks.BlockError, modulator.ParameterError, budget.BudgetError,
            bitstream.BitstreamError) as error:
        print(f"dc: {error}", file=sys.stderr)
        return 1

    print(timing)
    for name, value in figures.items():
        print(f"{name} = {value}")
    for name, value in bitstream.figures(bits, input_v).items():
        print(f"{name} = {value}")
    transistor_value = bitstream.sinc2(bits, loop["reference_v"])
    agreement = abs(bitstream.error_pct_fs(model_value, transistor_value))
    print(f"sinc2 of the transistors {transistor_value:.6f} V, of the model {model_value:.6f} V")
    print(f"agreement_pct_fs = {agreement:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
