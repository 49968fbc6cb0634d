"""Figures of the conversion benches, from the raw file that each deck writes.

usage: python3 scripts/figures.py convert|testmodes|residue|offset [RAWFILE]
       python3 scripts/figures.py oplog [RUNLOG]

The raw file defaults to $SIGNOFF_DIR/BENCH.raw, and the deck's run.log must lie beside it. A
conversion bench fails if its operating point needed stepping; oplog prints op_stepped = 1 or 0
for a deck that writes no raw file. Each figure is printed as 'name = number'.
"""

import os
import sys

import numpy as np

from rawfile import RawFileError, read_raw

VREF = 1.2
LSB = 2 * VREF / 1024
ALPHA = 2 / 3
QUANTIZER_OFFSET_LSB = 0.125  # code edges sit 1/8 LSB low, so codes read that much high
CODE_DELAY = 100e-9           # read the code half a clock after done rises
RESIDUE_LEAD = 2e-9           # read a residue just before its add phase ends
DOUBLING_LIMIT = 0.18         # residues above this may have met a comparator threshold
MIN_CONVERSION = 1e-6         # a conversion takes 6.6 us; done never follows its start sooner
FIRST_CYCLE_CLOCKS = 5        # sample, add, refuge, store and add: the clocks up to the first cycle's residue

# ngspice notes that an operating point needed more than plain Newton iteration
STEPPING_NOTES = ("gmin stepping", "source stepping", "Transient op started")

# Ideal code and LSB per code step of each test mode, by the C0 switch closed in its sample phase.
# With the input shorted the code steps a quarter LSB about 512.
TEST_MODE_IDEAL = {"c0_cm": (512.0, 0.25), "c0_tap_pos": (767.5, 1.0), "c0_tap_neg": (255.5, 1.0)}


class FigureError(RuntimeError):
    pass


# RUN LOG

def stepping_note(log_text):
    """The first note showing that an operating point fell back to stepping, or None."""
    for note in STEPPING_NOTES:
        if note.lower() in log_text.lower():
            return note
    return None


def check_operating_point(log_text):
    """Fail if the deck's operating point fell back to stepping or to a transient start."""
    note = stepping_note(log_text)
    if note:
        raise FigureError(f"the operating point fell back to stepping ({note})")


# WAVEFORM HELPERS

def vector(waves, name):
    try:
        return waves[name]
    except KeyError:
        raise FigureError(f"the raw file has no vector {name}") from None


def logic_level(waves, name):
    """Logic vector as booleans, split at half of its own swing."""
    values = vector(waves, name)
    high = max(values.max(), 1e-3)
    return values > high / 2


def rising_edges(time, level):
    index = np.flatnonzero(~level[:-1] & level[1:]) + 1
    return time[index]


def falling_edges(time, level):
    index = np.flatnonzero(level[:-1] & ~level[1:]) + 1
    return time[index]


def value_at(time, values, moment):
    if moment < time[0] or moment > time[-1]:
        raise FigureError(f"no data at {moment * 1e9:.1f} ns")
    return float(np.interp(moment, time, values))


def mean_over(time, values, begin, end):
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 2:
        raise FigureError(f"no data between {begin * 1e9:.1f} and {end * 1e9:.1f} ns")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


# CONVERSIONS

def codes_at_done(waves):
    """Codes read half a clock after each rising edge of done."""
    time = vector(waves, "time")
    readings = []
    for edge in rising_edges(time, logic_level(waves, "v(done)")):
        moment = edge + CODE_DELAY
        code = 0
        for bit in range(10):
            values = vector(waves, f"v(code{bit})")
            swing = max(values.max(), 1e-3)
            if value_at(time, values, moment) > swing / 2:
                code |= 1 << bit
        readings.append((edge, code))
    if not readings:
        raise FigureError("done never rose")
    return readings


def ideal_code(volts):
    """Ideal code of a differential input, as a real number with its edges at whole codes."""
    return float(np.clip(511.5 + volts / LSB, 0.0, 1023.0))


def sampled_inputs(waves):
    """Differential input of the sources in each sample phase (while c0_in is high)."""
    time = vector(waves, "time")
    level = logic_level(waves, "v(c0_in)")
    difference = vector(waves, "v(vip_src)") - vector(waves, "v(vin_src)")
    begins = rising_edges(time, level)
    ends = falling_edges(time, level)
    ends = ends[ends > begins[0]] if begins.size else ends
    return [(begin, mean_over(time, difference, begin, end)) for begin, end in zip(begins, ends)]


def worst_error(pairs):
    """Largest |code - ideal| over (code, ideal) pairs."""
    if not pairs:
        raise FigureError("no conversion to judge")
    return max(abs(code - ideal) for code, ideal in pairs)


def average_power_mw(waves, begin, end):
    """Mean power drawn from AVDD and DVDD between two moments, in mW."""
    time = vector(waves, "time")
    power = (-vector(waves, "v(avdd)") * vector(waves, "i(vavdd)")
             - vector(waves, "v(dvdd)") * vector(waves, "i(vdvdd)"))
    return mean_over(time, power, begin, end) * 1e3


def input_of(inputs, start):
    """The input sampled in the first clock of the conversion that began at start."""
    for begin, volts in inputs:
        if start - 10e-9 <= begin <= start + 300e-9:
            return volts
    raise FigureError(f"no sample phase at the start at {start * 1e9:.0f} ns")


def conversions(waves):
    """(input volts, code) of each conversion whose code was read, in order."""
    inputs = sampled_inputs(waves)
    starts = conversion_starts(waves)
    return [(input_of(inputs, start_before(starts, done_edge)), code)
            for done_edge, code in codes_at_done(waves)]


def convert_figures(decks):
    """Codes of the conversion decks, each given as its waves.

    An input beyond full scale must give exactly its clamp code, 0 or 1023. The other inputs are
    judged against the ideal transfer, and those that follow an overrange conversion in the same
    deck again on their own. Power is the mean over the decks of each deck's average over its
    conversions.
    """
    figures = {}
    pairs, after_overrange, clamp_errors, powers = [], [], [], []
    for waves in decks:
        records = conversions(waves)
        previous_over = False
        for volts, code in records:
            if abs(volts) > VREF:
                clamp = 1023 if volts > 0 else 0
                figures[f"overrange_code_{len(clamp_errors)}"] = code
                clamp_errors.append(abs(code - clamp))
                previous_over = True
                continue
            figures[f"code_{len(pairs)}"] = code
            figures[f"ideal_{len(pairs)}"] = ideal_code(volts)
            pairs.append((code, ideal_code(volts)))
            if previous_over:
                after_overrange.append((code, ideal_code(volts)))
            previous_over = False
        inputs = sampled_inputs(waves)
        powers.append(average_power_mw(waves, inputs[0][0], codes_at_done(waves)[-1][0]))
    figures["code_error_max_lsb"] = worst_error(pairs)
    if clamp_errors:
        figures["overrange_clamp_error_codes"] = max(clamp_errors)
        figures["overrange_next_error_lsb"] = worst_error(after_overrange)
    figures["power_mw"] = float(np.mean(powers))
    return figures


def in_range_inputs(decks):
    """Inputs of the conversions within full scale, in the order of convert_figures' codes."""
    return [volts for waves in decks for volts, _ in conversions(waves) if abs(volts) <= VREF]


def conversion_starts(waves):
    """Clock edges that begin a conversion: busy rising, or done rising while start is held."""
    time = vector(waves, "time")
    starts = rising_edges(time, logic_level(waves, "v(busy)"))
    if "v(done)" in waves:
        starts = np.union1d(starts, rising_edges(time, logic_level(waves, "v(done)")))
    return starts


def start_before(starts, done_edge):
    """The start of the conversion whose code appears at done_edge."""
    earlier = starts[starts < done_edge - MIN_CONVERSION]
    if not earlier.size:
        raise FigureError("a code came before any conversion began")
    return earlier[-1]


def testmodes_figures(waves):
    """Each conversion's ideal code follows the C0 switch that was closed in its sample phase."""
    time = vector(waves, "time")
    starts = conversion_starts(waves)
    readings = codes_at_done(waves)
    figures = {}
    pairs = []
    for index, (done_edge, code) in enumerate(readings):
        moment = start_before(starts, done_edge) + 100e-9
        closed = [name for name in TEST_MODE_IDEAL
                  if value_at(time, vector(waves, f"v({name})"), moment)
                  > vector(waves, f"v({name})").max() / 2]
        if len(closed) != 1:
            raise FigureError(f"conversion {index} sampled through {closed or 'no test-mode switch'}")
        ideal, step = TEST_MODE_IDEAL[closed[0]]
        figures[f"code_{closed[0]}"] = code
        pairs.append((code * step, ideal * step))
    figures["code_error_max_lsb"] = worst_error(pairs)
    return figures


# RESIDUES

def residues_by_conversion(waves, cycles):
    """Stage 1 residue (o1p - o1n) at the end of the first add phases of each conversion."""
    time = vector(waves, "time")
    residue = vector(waves, "v(xadc.o1p)") - vector(waves, "v(xadc.o1n)")
    starts = conversion_starts(waves)
    add_ends = falling_edges(time, logic_level(waves, "v(c1_fb)"))
    if not starts.size:
        raise FigureError("busy never rose")
    conversions = []
    for index, start in enumerate(starts):
        stop = starts[index + 1] if index + 1 < starts.size else time[-1] + 1
        ends = add_ends[(add_ends > start) & (add_ends < stop)][:cycles]
        if ends.size < cycles:
            raise FigureError(f"conversion {index} has {ends.size} add phases, {cycles} expected")
        conversions.append(np.array([value_at(time, residue, end - RESIDUE_LEAD) for end in ends]))
    return conversions


def gain_error_ppm(positive, negative):
    """Worst one-cycle gain error from two residue sequences of inputs of opposite sign."""
    difference = np.asarray(positive) - np.asarray(negative)
    if np.any(difference[:-1] == 0):
        raise FigureError("equal residues for both inputs")
    gains = difference[1:] / difference[:-1]
    return float(np.max(np.abs(gains / 2 - 1)) * 1e6), gains


def first_cycle_step_ppm(gains):
    """First cycle's gain against the mean of the later cycles, in ppm of the ideal gain of 2."""
    gains = np.asarray(gains, dtype=float)
    if gains.size < 2:
        raise FigureError(f"{gains.size} cycle gains, at least 2 expected")
    return float(abs(gains[0] - gains[1:].mean()) / 2 * 1e6)


def first_conversion_cm_mv(waves):
    """Worst difference of stage 1's output common mode between the first two conversions.

    Each clock from the start of a conversion to the end of its first cycle is averaged, and the
    first conversion's clocks are compared with the second's.
    """
    time = vector(waves, "time")
    common = (vector(waves, "v(xadc.o1p)") + vector(waves, "v(xadc.o1n)")) / 2
    starts = conversion_starts(waves)
    add_ends = falling_edges(time, logic_level(waves, "v(c1_fb)"))
    if starts.size < 2:
        raise FigureError(f"{starts.size} conversions, at least 2 expected")
    means = []
    for start in starts[:2]:
        ends = add_ends[add_ends > start][:2]
        if ends.size < 2:
            raise FigureError("a conversion ends before its first cycle")
        period = (ends[1] - ends[0]) / 3
        means.append([mean_over(time, common, start + clock * period, start + (clock + 1) * period)
                      for clock in range(FIRST_CYCLE_CLOCKS)])
    return float(np.max(np.abs(np.subtract(means[0], means[1]))) * 1e3)


def residue_figures(waves):
    conversions = residues_by_conversion(waves, 5)
    if len(conversions) != 2:
        raise FigureError(f"{len(conversions)} conversions, 2 expected")
    first, second = conversions
    if first[0] * second[0] >= 0:
        raise FigureError("the two inputs do not have opposite signs")
    positive, negative = (first, second) if first[0] > 0 else (second, first)
    error, gains = gain_error_ppm(positive, negative)
    figures = {f"gain_cycle{index + 1}": float(gain) for index, gain in enumerate(gains)}
    figures["residue_first_mv"] = float(positive[0] - negative[0]) * 1e3
    figures["gain_error_ppm"] = error
    figures["first_cycle_step_ppm"] = first_cycle_step_ppm(gains)
    figures["first_conversion_cm_mv"] = first_conversion_cm_mv(waves)
    return figures


def input_offset(residues):
    """Input-referred offset from residues that double each cycle while every decision is 0."""
    offset = residues[0] / ALPHA
    for cycle in range(1, len(residues)):
        if abs(residues[cycle]) >= DOUBLING_LIMIT:
            break
        offset = residues[cycle] / (ALPHA * 2 ** cycle)
    return float(offset)


def offset_figures(waves):
    conversions = residues_by_conversion(waves, 5)
    if len(conversions) != 1:
        raise FigureError(f"{len(conversions)} conversions, 1 expected")
    offset = input_offset(conversions[0])
    offset_lsb = offset / LSB + QUANTIZER_OFFSET_LSB
    return {"analog_offset_mv": offset * 1e3, "offset_lsb": offset_lsb,
            "offset_abs_lsb": abs(offset_lsb)}


BENCHES = {
    "convert": lambda waves: convert_figures([waves]),
    "testmodes": testmodes_figures,
    "residue": residue_figures,
    "offset": offset_figures,
}


def read_log(path):
    with open(path, encoding="utf-8", errors="replace") as log:
        text = log.read()
    if "Circuit:" not in text:
        raise FigureError(f"{path} is no ngspice log")
    return text


def main(arguments):
    if arguments and arguments[0] == "oplog":
        path = arguments[1] if len(arguments) > 1 else os.path.join(
            os.environ.get("SIGNOFF_DIR", "."), "run.log")
        try:
            note = stepping_note(read_log(path))
        except (OSError, FigureError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"op_stepped = {0 if note is None else 1}")
        return 0
    if not arguments or arguments[0] not in BENCHES:
        print(__doc__, file=sys.stderr)
        return 2
    bench = arguments[0]
    if len(arguments) > 1:
        path = arguments[1]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{bench}.raw")
    log_path = os.path.join(os.path.dirname(path) or ".", "run.log")
    try:
        check_operating_point(read_log(log_path))
        figures = BENCHES[bench](read_raw(path))
    except (OSError, RawFileError, FigureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
