"""Model bench and conversion bench, run by signoff at each corner.

usage: python3 model/bench.py model|convert

Both run the model's parameter decks on transistors. `model` then prints INL, DNL, ENOB and the
shorted-input code noise of the model; `convert` also runs the two conversion decks, each with
two inputs beyond full scale and two within it, and prints the transistor codes beside the
model's codes for the inputs within full scale.
"""

import os
import sys

import numpy as np

import parameters
from adc_model import MODE_NORMAL, convert, figures as model_figures
from parameters import ERRORS, figures

SEED = 1
CONVERSION_DECKS = ("convert_rails", "convert_edges")


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def write_parameters(params, folder):
    with open(os.path.join(folder, "parameters.txt"), "w", encoding="utf-8") as handle:
        for name, value in vars(params).items():
            handle.write(f"{name} = {value!r}\n")


def model_bench(folder):
    logs = parameters.run([("model_cycle",), ("model_thresholds", "model_noise")])
    params, extra = parameters.measured(logs, folder, parameters.temperature())
    write_parameters(params, folder)
    print_figures(vars(params))
    print_figures(extra)
    print("# noise_rms_lsb and enob_bits include noise estimated from .noise")
    print_figures(model_figures(params, SEED))


def convert_bench(folder):
    logs = parameters.run([("convert_rails", "model_thresholds", "model_noise"),
                           ("model_cycle", "convert_edges")])
    decks = []
    for name in CONVERSION_DECKS:
        figures.check_operating_point(logs[name])
        decks.append(parameters.read_raw(os.path.join(folder, f"{name}.raw")))
    transistor = figures.convert_figures(decks)
    params, _ = parameters.measured(logs, folder, parameters.temperature())
    write_parameters(params, folder)

    # the model converts the in-range inputs that the decks sampled, without noise
    volts = np.array(figures.in_range_inputs(decks))
    codes = convert(params, volts, MODE_NORMAL)
    errors = [abs(int(model) - transistor[f"code_{index}"]) for index, model in enumerate(codes)]
    print_figures(transistor)
    print_figures({f"model_code_{index}": int(code) for index, code in enumerate(codes)})
    print_figures({"model_error_max_lsb": max(errors)})


BENCHES = {"model": model_bench, "convert": convert_bench}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]](parameters.environment("SIGNOFF_DIR"))
    except ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
