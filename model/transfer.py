"""DC transfer of the model with sampled offsets."""

import argparse
import copy
import sys

import numpy as np

from model import bitstream, budget, modulator

SEED = 20261


def offset_cases(ota1_3sigma_v, comparator_3sigma_v, samples, seed=SEED):
    """The four corners of the 3-sigma box, then Gaussian draws."""
    cases = [(sign1 * ota1_3sigma_v, sign2 * comparator_3sigma_v)
             for sign1 in (1, -1) for sign2 in (1, -1)]
    rng = np.random.default_rng(seed)
    for _ in range(samples):
        cases.append((rng.normal(0.0, ota1_3sigma_v / 3), rng.normal(0.0, comparator_3sigma_v / 3)))
    return cases


def sweep(parameters, loop, inputs, ota1_offset_v, comparator_offset_v):
    """Worst sinc2 and average errors in %FS over the inputs."""
    shifted = copy.deepcopy(parameters)
    shifted.ota1.offset_v = parameters.ota1.offset_v + ota1_offset_v
    shifted.comparator_offset_v = parameters.comparator_offset_v + comparator_offset_v
    worst_sinc2 = worst_average = 0.0
    for input_v in inputs:
        value, bits = modulator.dc_sinc2(shifted, loop, input_v)
        average = bitstream.average((bits > 0).astype(int), loop["reference_v"])
        worst_sinc2 = max(worst_sinc2, abs(bitstream.error_pct_fs(value, input_v)))
        worst_average = max(worst_average, abs(bitstream.error_pct_fs(average, input_v)))
    return worst_sinc2, worst_average


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model DC transfer with sampled offsets.")
    parser.add_argument("parameters", help="parameter file written by the budget or dc bench")
    parser.add_argument("--ota1-mv", type=float, required=True, help="OTA1 offset, 3 sigma")
    parser.add_argument("--comparator-mv", type=float, required=True,
                        help="comparator offset, 3 sigma")
    parser.add_argument("--samples", type=int, default=16)
    parser.add_argument("--span", type=float, default=0.3, help="largest input, V")
    parser.add_argument("--step", type=float, default=0.01, help="input step, V")
    args = parser.parse_args(argv)
    try:
        loop = modulator.constants()
        parameters = modulator.load(args.parameters)
    except (modulator.ParameterError, budget.BudgetError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1

    inputs = np.arange(-args.span, args.span + args.step / 2, args.step)
    print(f"model DC transfer at {parameters.corner}, {len(inputs)} inputs from "
          f"{inputs[0]:+.3f} to {inputs[-1]:+.3f} V, 256 cycles from reset")
    print("OTA1 offset mV  comparator offset mV  sinc2 error %FS  average error %FS")
    worst = (0.0, 0.0)
    for ota1_v, comparator_v in offset_cases(args.ota1_mv * 1e-3, args.comparator_mv * 1e-3,
                                             args.samples):
        sinc2_error, average_error = sweep(parameters, loop, inputs, ota1_v, comparator_v)
        worst = (max(worst[0], sinc2_error), max(worst[1], average_error))
        print(f"{ota1_v * 1e3:14.3f}  {comparator_v * 1e3:19.3f}  {sinc2_error:15.4f}  "
              f"{average_error:17.4f}", flush=True)
    print(f"worst sinc2 error {worst[0]:.4f} %FS, worst average error {worst[1]:.4f} %FS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
