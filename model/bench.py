"""Model bench and conversion bench, run by signoff at each corner.

usage: python3 model/bench.py model|convert

Both run the model's parameter decks on transistors. `model` then prints INL, DNL, ENOB and the
shorted-input code noise of the model; `convert` also runs the four-input conversion deck and
prints the transistor codes beside the model's codes for the same inputs.
"""

import os
import sys

import numpy as np

import parameters
from adc_model import MODE_NORMAL, convert, figures as model_figures
from parameters import ERRORS, figures

SEED = 1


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
    logs = parameters.run([("convert",), parameters.DECKS])
    figures.check_operating_point(logs["convert"])
    waves = parameters.read_raw(os.path.join(folder, "convert.raw"))
    transistor = figures.convert_figures(waves)
    params, _ = parameters.measured(logs, folder, parameters.temperature())
    write_parameters(params, folder)

    # the model converts the inputs that the deck sampled, without noise
    starts = figures.conversion_starts(waves)
    inputs = figures.sampled_inputs(waves)
    readings = figures.codes_at_done(waves)
    volts = np.array([figures.input_of(inputs, figures.start_before(starts, done))
                      for done, _ in readings])
    codes = convert(params, volts, MODE_NORMAL)
    errors = [abs(int(model) - code) for model, (_, code) in zip(codes, readings)]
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
