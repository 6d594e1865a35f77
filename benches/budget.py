"""SNDR of the model on the block figures of one corner."""

import math
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
from model import budget, modulator, spectrum  # noqa: E402


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        loop = modulator.constants()
        print(f"block figures at {blocks.corner_name()}, {blocks.temperature():g} C", flush=True)
        parameters = blocks.all_parameters(folder)
        path = folder / "blocks.toml"
        modulator.dump(parameters, path)
        print(f"block parameters in {path}", flush=True)
        parameters = modulator.load(path, need_noise=True)
        offsets = budget.offset_allocations(budget.load())
        result = modulator.evaluate(parameters, loop, offsets=offsets)
    except (blocks.BlockError, modulator.ParameterError, budget.BudgetError,
            spectrum.SpectrumError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    modulator.report(result)

    # figures, the worst peak with the offsets that gave it, then each term alone
    signal = 0.25
    print(f"sndr_db = {result['sndr_db']:.2f}")
    print(f"peak_level_dbfs = {result['peak_level_dbfs']}")
    print(f"sndr_worst_ota1_mv = {result['worst_ota1_v'] * 1e3:.3f}")
    print(f"sndr_worst_comparator_mv = {result['worst_comparator_v'] * 1e3:.3f}")
    print(f"sndr_offset_free_db = {result['offset_free_db']:.2f}")
    print(f"note: {modulator.THERMAL_NOTE}")
    names = {"quantization": "quantization_snr_db", "settling": "settling_snr_db",
             "thermal": "thermal_estimate_snr_db", "distortion": "distortion_snr_db"}
    for term, value in result["terms"].items():
        if value > 0:
            print(f"{names[term]} = {10 * math.log10(signal / value):.2f}")
        else:
            print(f"{term} put no power in band")
    return 0


if __name__ == "__main__":
    sys.exit(main())
