"""Parameter decks of the error model, run on transistors at the corner that signoff sets.

usage: python3 model/parameters.py [DECK ...]

Each deck in benches/ is written into $SIGNOFF_DIR behind $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
with the project's bench includes inlined, and run by ngspice on one thread.
"""

import math
import os
import re
import subprocess
import sys
import threading

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import figures  # noqa: E402
from adc_model import FitError, Parameters, fit_cycle, fit_input, read_figures  # noqa: E402
from rawfile import RawFileError, read_raw  # noqa: E402

INCLUDE = re.compile(r"^\.include\s+(benches/\S+)\s*$", re.IGNORECASE)
DECKS = ("model_cycle", "model_thresholds", "model_noise")
BOLTZMANN = 1.380649e-23
KTC_RANGE = (0.8, 1.25)        # kit switch noise times capacitance over kT
DECISION_LEAD = 20e-9          # read the reference switches inside the add phase
CAPACITOR = re.compile(r"^x(c[012])p\d+\s", re.IGNORECASE)


class DeckError(RuntimeError):
    pass


ERRORS = (OSError, DeckError, RawFileError, figures.FigureError, FitError, ValueError)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DeckError(f"${name} is not set; the decks run under signoff")
    return value


def inline(path):
    """A bench file with its includes of other bench files written in place."""
    lines = []
    with open(os.path.join(ROOT, path), encoding="utf-8") as handle:
        for line in handle:
            match = INCLUDE.match(line)
            if match:
                lines.extend(inline(match.group(1)))
            else:
                lines.append(line.replace("$ROOT", ROOT))
    return lines


def compose(name, folder):
    """Write benches/NAME.sp as a runnable deck in folder and return its path."""
    body = inline(f"benches/{name}.sp")
    deck = [body[0],
            f".include {environment('SIGNOFF_HEADER')}\n",
            f".include {environment('SIGNOFF_NETLIST')}\n"] + body[1:]
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w", encoding="utf-8") as handle:
        handle.writelines(deck)
    return path


def run_lane(paths, folder, logs, failed):
    for name, path in paths:
        try:
            with open(os.path.join(folder, f"{name}.log"), "w", encoding="utf-8") as log:
                status = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log,
                                        stderr=subprocess.STDOUT, check=False).returncode
            with open(os.path.join(folder, f"{name}.log"), encoding="utf-8", errors="replace") as log:
                logs[name] = log.read()
        except OSError as error:
            failed.append(f"{name} ({error})")
            return
        if status != 0 or "Circuit:" not in logs[name]:
            failed.append(f"{name} (exit {status})")


def run(lanes):
    """Run the decks of each lane one after another and the lanes side by side.

    Return each deck's log text. signoff already runs eight benches at a time on eight cores, and
    an offset run took 23% more CPU time with sixteen runs on the machine than with eight, so a
    bench keeps to two lanes. Every deck is written before the first one starts, so that a deck
    that cannot be written stops the bench at once.
    """
    folder = environment("SIGNOFF_DIR")
    composed = [[(name, compose(name, folder)) for name in lane] for lane in lanes]
    logs = {}
    failed = []
    threads = [threading.Thread(target=run_lane, args=(lane, folder, logs, failed))
               for lane in composed]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failed:
        raise DeckError("ngspice failed: " + ", ".join(sorted(failed)))
    return logs


# CYCLE DECK

def add_phases(waves):
    """Ends of the add phases of each conversion, as a list of arrays."""
    time = figures.vector(waves, "time")
    starts = figures.conversion_starts(waves)
    ends = figures.falling_edges(time, figures.logic_level(waves, "v(c1_fb)"))
    if starts.size != 2:
        raise DeckError(f"{starts.size} conversions in the cycle deck, 2 expected")
    bounds = list(starts) + [time[-1] + 1]
    return [ends[(ends > bounds[index]) & (ends < bounds[index + 1])] for index in range(2)]


def cycle_fit(waves):
    """Input, residue and reference fit of one whole conversion and one shorted-input conversion."""
    time = figures.vector(waves, "time")
    residue = figures.vector(waves, "v(xadc.o1p)") - figures.vector(waves, "v(xadc.o1n)")
    conversions = add_phases(waves)
    whole = [ends for ends in conversions if ends.size == 11]
    shorted = [ends for ends in conversions if 0 < ends.size < 11]
    if len(whole) != 1 or len(shorted) != 1:
        raise DeckError("add phases of the two conversions: "
                        f"{[ends.size for ends in conversions]}, 11 and at least 1 expected")
    whole, shorted = whole[0], shorted[0]
    residues = np.array([figures.value_at(time, residue, end - figures.RESIDUE_LEAD)
                         for end in whole])
    plus = figures.logic_level(waves, "v(c0_ref_pos)")
    minus = figures.logic_level(waves, "v(c0_ref_neg)")
    decisions = []
    for end in whole[1:]:
        index = np.searchsorted(time, end - DECISION_LEAD)
        if plus[index] and minus[index]:
            raise DeckError(f"both reference switches closed at {time[index] * 1e9:.0f} ns")
        decisions.append(int(plus[index]) - int(minus[index]))
    inputs = figures.sampled_inputs(waves)
    if len(inputs) != 1:
        raise DeckError(f"{len(inputs)} sampled inputs, 1 expected")
    shorted_first = figures.value_at(time, residue, shorted[0] - figures.RESIDUE_LEAD)
    cycle = fit_cycle(residues, decisions)
    input_gain, sample_offset = fit_input(residues[0], inputs[0][1], shorted_first)
    return cycle, input_gain, sample_offset


# NOISE DECK

def capacitor_units():
    """Unit capacitors of C0, C1 and C2 in one half of the stage 1 schematic."""
    units = {"c0": 0, "c1": 0, "c2": 0}
    with open(os.path.join(ROOT, "cells/stage1.spice"), encoding="utf-8") as handle:
        for line in handle:
            match = CAPACITOR.match(line)
            if match:
                units[match.group(1).lower()] += 1
    if not all(units.values()):
        raise DeckError(f"cells/stage1.spice lacks a capacitor: {units}")
    return units["c0"], units["c1"], units["c2"]


def noise_terms(values, temperature):
    """Rms noise of the first residue and of each later one, in volts at stage 1's output.

    The first residue carries the charge frozen on the summing node and on C0's plates when
    the sample phase ends. Each later residue adds the charge frozen on the summing node at the
    end of refuge (kept by C2) and of store, and the voltage noise of stage 2's copy, which
    holds stage 1's output at the end of add, its own sampled summing node and its hold noise.
    The summing node's wiring capacitance is left out, so the figures read slightly low.
    """
    kelvin = temperature + 273.15
    ratio = values["check_noise_v"] ** 2 * values["check_cap_f"] / (BOLTZMANN * kelvin)
    if not KTC_RANGE[0] <= ratio <= KTC_RANGE[1]:
        raise DeckError(f"a kit switch gives {ratio:.3f} kT/C of noise, outside {KTC_RANGE}")
    c0, c1, c2 = capacitor_units()
    sample = math.hypot((c0 + c1 + c2) / c1 * values["noise_sample_x_v"],
                        c0 / c1 * values["noise_sample_plate_v"])
    island = (c0 + c1) / c1
    cycle = math.sqrt(values["noise_add_out_v"] ** 2 + values["noise_stage2_x_v"] ** 2
                      + values["noise_hold_out_v"] ** 2
                      + (island * values["noise_refuge_x_v"]) ** 2
                      + (island * values["noise_store_x_v"]) ** 2)
    return sample, cycle, ratio


NOISE_FIGURES = ("check_noise_v", "check_cap_f", "noise_sample_x_v", "noise_sample_plate_v",
                 "noise_add_out_v", "noise_stage2_x_v", "noise_refuge_x_v", "noise_hold_out_v",
                 "noise_store_x_v")


def required(text, names):
    values = read_figures(text, names)
    missing = [name for name in names if name not in values]
    if missing:
        raise DeckError("no figure for " + ", ".join(missing))
    return values


def measured(logs, folder, temperature):
    """The model's parameters from the three decks' logs and the cycle deck's raw file."""
    figures.check_operating_point(logs["model_cycle"])
    if figures.stepping_note(logs["model_noise"]):
        raise DeckError("the noise deck's operating point fell back to stepping")
    cycle, input_gain, sample_offset = cycle_fit(read_raw(os.path.join(folder, "model_cycle.raw")))
    thresholds = required(logs["model_thresholds"], ("threshold_hi", "threshold_lo"))
    noise_values = required(logs["model_noise"], NOISE_FIGURES)
    noise_sample, noise_cycle, ktc_ratio = noise_terms(noise_values, temperature)
    params = Parameters(gain=cycle.gain, cycle_offset=cycle.cycle_offset, ref_pos=cycle.ref_pos,
                        ref_neg=cycle.ref_neg, input_gain=input_gain, sample_offset=sample_offset,
                        threshold_hi=thresholds["threshold_hi"],
                        threshold_lo=thresholds["threshold_lo"],
                        noise_sample=noise_sample, noise_cycle=noise_cycle)
    extra = {"fit_rms_mv": cycle.rms * 1e3, "ktc_ratio": ktc_ratio}
    return params, extra


def temperature():
    try:
        return float(environment("SIGNOFF_TEMP"))
    except ValueError:
        raise DeckError(f"SIGNOFF_TEMP is no number: {os.environ['SIGNOFF_TEMP']}") from None


if __name__ == "__main__":
    try:
        for name, text in run([(name,) for name in sys.argv[1:]]).items():
            print(f"{name}: {len(text.splitlines())} log lines")
    except ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
