#!/usr/bin/env python3
"""Offset, noise and gain of one die from records of its output codes.

usage: python3 model/tester.py shorted FILE [--confidence C]
       python3 model/tester.py gain FILE10 FILE11 [--confidence C]

A record is a text file of decimal codes, one a line. Blank lines and lines that start with #
are skipped. Every figure is printed as `name = number` with its interval at confidence C
(0.95 unless given).

shorted takes a mode-01 record (input shorted, a quarter LSB a step, ideal 512). Offset and
noise come from a maximum-likelihood fit of a Gaussian seen through the quantizer, with
profile-likelihood intervals, so the noise needs no quantization correction. offset_normal_lsb
adds the 1/8 LSB that mode-00 codes carry. A record with fewer than three distinct codes cannot
give a noise figure: it prints noise_bound_lsb, an upper bound at confidence C, in place of
noise_rms_lsb, and the offset is the centre of its interval.

gain takes a mode-10 and a mode-11 record (one LSB a step, ideal 767.5 and 255.5) and prints
gain = (mean10 - mean11) / 512 and midscale_offset_lsb = (mean10 + mean11) / 2 - 511.5 from the
mean codes. Below about 0.5 LSB rms of noise the mean code of a fixed input is itself quantized,
so these can differ from the analog figures by up to 1/512 and 0.5 LSB at any record length.

A code at 0 or 1023 is clipped and refuses the record. A code further from the median than
max(8 codes, 8 robust sigma), the robust sigma being 1.4826 times the median absolute deviation,
is wild. Wild codes are excluded and counted in `excluded` up to 1% of the record (at least one
code), and more refuse it. A record needs at least 16 codes. A refused or unreadable record
exits with status 1 and the reason on stderr.

A tester takes 1024 codes a mode. At 0.1 to 0.35 LSB rms of noise this gives the offset within
0.008 to 0.022 LSB and the noise within 6.5% to 4.5% of itself at 95% confidence.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass

import numpy as np
from scipy import optimize, special

LSB_STEPS_SHORTED = 4  # mode-01 codes a LSB
SHORTED_IDEAL = 512
QUANTIZER_SHIFT_LSB = 0.125  # mode-00 code edges sit 1/8 LSB low
HALF_SCALE_SPAN = 512  # ideal mode-10 minus mode-11 code
MIDSCALE_IDEAL = 511.5
CODE_MAX = 1023
MIN_CODES = 16
WILD_FLOOR = 8  # codes
WILD_SIGMAS = 8
WILD_SHARE = 0.01
SIGMA_MIN = 1e-4  # codes
WHOLE_NUMBER = re.compile(r"[+-]?\d+")


class RecordError(ValueError):
    pass


# RECORDS

def read_record(path):
    """Codes of a record file as an integer array."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read the record ({error})") from None

    codes = []
    for number, line in enumerate(lines, 1):
        entry = line.strip()
        if not entry or entry.startswith("#"):
            continue
        if not WHOLE_NUMBER.fullmatch(entry):
            raise RecordError(f"{path}:{number}: '{entry}' is not a whole number")
        code = int(entry)
        if not 0 <= code <= CODE_MAX:
            raise RecordError(f"{path}:{number}: code {code} is outside 0 to {CODE_MAX}")
        codes.append(code)

    if not codes:
        raise RecordError(f"{path}: the record holds no codes")
    return np.array(codes, dtype=np.int64)


def screen(codes, name):
    """The record without its wild codes, and their count. A clipped or short record is refused."""
    codes = np.asarray(codes, dtype=np.int64)
    if codes.size == 0:
        raise RecordError(f"{name}: the record holds no codes")
    if codes.min() < 0 or codes.max() > CODE_MAX:
        raise RecordError(f"{name}: a code lies outside 0 to {CODE_MAX}")
    clipped = np.count_nonzero((codes == 0) | (codes == CODE_MAX))
    if clipped:
        raise RecordError(f"{name}: {clipped} of {codes.size} codes at 0 or {CODE_MAX}, "
                          "the record is clipped")

    median = np.median(codes)
    robust_sigma = 1.4826 * np.median(np.abs(codes - median))
    wild = np.abs(codes - median) > max(WILD_FLOOR, WILD_SIGMAS * robust_sigma)
    excluded = int(np.count_nonzero(wild))
    if excluded > max(1, int(WILD_SHARE * codes.size)):
        raise RecordError(f"{name}: {excluded} of {codes.size} codes are wild "
                          f"(further than the robust bound from the median {median:g})")

    kept = codes[~wild]
    if kept.size < MIN_CODES:
        raise RecordError(f"{name}: {kept.size} codes, at least {MIN_CODES} are needed")
    return kept, excluded


# QUANTIZED GAUSSIAN

def log_bin_probability(lower, upper):
    """log(Phi(upper) - Phi(lower)), accurate in either tail."""
    flip = lower > 0
    low = np.where(flip, -upper, lower)
    high = np.where(flip, -lower, upper)
    log_high = special.log_ndtr(high)
    return log_high + np.log1p(-np.exp(special.log_ndtr(low) - log_high))


class QuantizedFit:
    """Maximum-likelihood mean and sigma of a Gaussian rounded to whole codes."""

    def __init__(self, codes):
        values, counts = np.unique(codes, return_counts=True)
        self.centre = float(np.median(codes))
        self.values = values - self.centre
        self.counts = counts.astype(float)
        self.distinct = values.size
        self.span = float(values[-1] - values[0])
        self.sigma_max = 10 * (self.span + 1)

        self.log_sigma = float(optimize.minimize_scalar(
            self.profile_sigma, bounds=(math.log(SIGMA_MIN), math.log(self.sigma_max)),
            method="bounded", options={"xatol": 1e-7}).x)
        self.mean = float(self.best_mean(self.log_sigma))
        self.minimum = self.cost(self.mean, self.log_sigma)

    def cost(self, mean, log_sigma):
        sigma = math.exp(log_sigma)
        lower = (self.values - 0.5 - mean) / sigma
        upper = (self.values + 0.5 - mean) / sigma
        return -float(np.dot(self.counts, log_bin_probability(lower, upper)))

    def best_mean(self, log_sigma):
        # The likelihood is log-concave in the mean, so a bounded search finds its peak.
        bounds = (self.values[0] - 0.5, self.values[-1] + 0.5)
        return optimize.minimize_scalar(lambda mean: self.cost(mean, log_sigma), bounds=bounds,
                                        method="bounded", options={"xatol": 1e-9}).x

    def profile_sigma(self, log_sigma):
        return self.cost(self.best_mean(log_sigma), log_sigma)

    def profile_mean(self, mean):
        shifted = mean - self.centre
        return optimize.minimize_scalar(
            lambda log_sigma: self.cost(shifted, log_sigma),
            bounds=(math.log(SIGMA_MIN), math.log(self.sigma_max)),
            method="bounded", options={"xatol": 1e-7}).fun

    def mean_interval(self, confidence):
        threshold = special.chdtri(1, 1 - confidence) / 2
        estimate = self.mean + self.centre

        def excess(mean):
            return self.profile_mean(mean) - self.minimum - threshold

        limits = []
        for direction in (-1, 1):
            reach = 0.5
            while excess(estimate + direction * reach) < 0:
                reach *= 2
            limits.append(optimize.brentq(excess, estimate, estimate + direction * reach,
                                          xtol=1e-6))
        return limits[0], limits[1]

    def sigma_interval(self, confidence):
        threshold = special.chdtri(1, 1 - confidence) / 2

        def excess(log_sigma):
            return self.profile_sigma(log_sigma) - self.minimum - threshold

        lowest = math.log(SIGMA_MIN)
        low = 0.0
        if excess(lowest) > 0:
            low = math.exp(optimize.brentq(excess, lowest, self.log_sigma, xtol=1e-7))
        highest = math.log(self.sigma_max)
        while excess(highest) < 0:
            highest += 1
        high = math.exp(optimize.brentq(excess, self.log_sigma, highest, xtol=1e-7))
        return low, high


def sigma_bound(codes, width, confidence):
    """Largest sigma (codes) at which all n codes fall within `width` codes with a chance of 1 - C.

    The chance is largest with the mean in the middle of those codes, so the bound holds
    wherever the mean lies.
    """
    inside = (1 - confidence) ** (1 / codes.size)
    return width / 2 / special.ndtri((1 + inside) / 2)


# SHORTED INPUT

@dataclass
class ShortedResult:
    codes: int
    excluded: int
    confidence: float
    offset_lsb: float
    offset_low_lsb: float
    offset_high_lsb: float
    noise_rms_lsb: float = None  # None when only a bound can be given
    noise_low_lsb: float = None
    noise_high_lsb: float = None
    noise_bound_lsb: float = None

    @property
    def offset_normal_lsb(self):
        return self.offset_lsb + QUANTIZER_SHIFT_LSB

    def lines(self):
        rows = [("codes", self.codes), ("excluded", self.excluded),
                ("confidence", self.confidence),
                ("offset_lsb", self.offset_lsb),
                ("offset_low_lsb", self.offset_low_lsb),
                ("offset_high_lsb", self.offset_high_lsb),
                ("offset_normal_lsb", self.offset_normal_lsb),
                ("offset_normal_low_lsb", self.offset_low_lsb + QUANTIZER_SHIFT_LSB),
                ("offset_normal_high_lsb", self.offset_high_lsb + QUANTIZER_SHIFT_LSB)]
        if self.noise_bound_lsb is None:
            rows += [("noise_rms_lsb", self.noise_rms_lsb),
                     ("noise_low_lsb", self.noise_low_lsb),
                     ("noise_high_lsb", self.noise_high_lsb)]
        else:
            rows.append(("noise_bound_lsb", self.noise_bound_lsb))
        return rows


def measure_shorted(codes, confidence=0.95, name="mode-01 record"):
    kept, excluded = screen(codes, name)
    fit = QuantizedFit(kept)
    low, high = fit.mean_interval(confidence)
    result = ShortedResult(codes=kept.size, excluded=excluded, confidence=confidence,
                           offset_lsb=0.0,
                           offset_low_lsb=(low - SHORTED_IDEAL) / LSB_STEPS_SHORTED,
                           offset_high_lsb=(high - SHORTED_IDEAL) / LSB_STEPS_SHORTED)

    # Two distinct codes or fewer put the likelihood peak at zero sigma, on an edge between
    # codes, so the noise gets a bound and the offset the middle of its interval.
    if fit.distinct < 3:
        result.offset_lsb = (result.offset_low_lsb + result.offset_high_lsb) / 2
        width = fit.span + 1
        result.noise_bound_lsb = float(sigma_bound(kept, width, confidence)) / LSB_STEPS_SHORTED
        return result

    result.offset_lsb = (fit.mean + fit.centre - SHORTED_IDEAL) / LSB_STEPS_SHORTED
    noise_low, noise_high = fit.sigma_interval(confidence)
    result.noise_rms_lsb = math.exp(fit.log_sigma) / LSB_STEPS_SHORTED
    result.noise_low_lsb = noise_low / LSB_STEPS_SHORTED
    result.noise_high_lsb = noise_high / LSB_STEPS_SHORTED
    return result


# GAIN

def mean_half_width(codes, confidence):
    """Half-width of the interval of the expected code, never below the constant-record bound."""
    count = codes.size
    floor = -math.log(1 - confidence) / count
    spread = float(np.std(codes, ddof=1))
    student = special.stdtrit(count - 1, (1 + confidence) / 2)
    return max(student * spread / math.sqrt(count), floor)


@dataclass
class GainResult:
    codes10: int
    codes11: int
    excluded10: int
    excluded11: int
    confidence: float
    mean10: float
    mean11: float
    gain: float
    gain_low: float
    gain_high: float
    midscale_offset_lsb: float
    midscale_offset_low_lsb: float
    midscale_offset_high_lsb: float

    def lines(self):
        return [(field, getattr(self, field)) for field in self.__dataclass_fields__]


def measure_gain(codes10, codes11, confidence=0.95, names=("mode-10 record", "mode-11 record")):
    kept10, excluded10 = screen(codes10, names[0])
    kept11, excluded11 = screen(codes11, names[1])
    mean10 = float(np.mean(kept10))
    mean11 = float(np.mean(kept11))

    # Independent records, so their half-widths add in quadrature.
    half_width = math.hypot(mean_half_width(kept10, confidence),
                            mean_half_width(kept11, confidence))
    gain = (mean10 - mean11) / HALF_SCALE_SPAN
    midscale = (mean10 + mean11) / 2 - MIDSCALE_IDEAL
    return GainResult(codes10=kept10.size, codes11=kept11.size,
                      excluded10=excluded10, excluded11=excluded11, confidence=confidence,
                      mean10=mean10, mean11=mean11,
                      gain=gain,
                      gain_low=gain - half_width / HALF_SCALE_SPAN,
                      gain_high=gain + half_width / HALF_SCALE_SPAN,
                      midscale_offset_lsb=midscale,
                      midscale_offset_low_lsb=midscale - half_width / 2,
                      midscale_offset_high_lsb=midscale + half_width / 2)


# COMMAND LINE

def format_lines(rows):
    text = []
    for name, value in rows:
        if isinstance(value, (int, np.integer)):
            text.append(f"{name} = {value}")
        else:
            text.append(f"{name} = {value:.6g}")
    return "\n".join(text)


def confidence_value(text):
    value = float(text)
    if not 0.5 <= value < 1:
        raise argparse.ArgumentTypeError("confidence must lie in 0.5 to 1")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tester.py", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    shorted = commands.add_parser("shorted", help="offset and noise from a mode-01 record")
    shorted.add_argument("record")
    gain = commands.add_parser("gain", help="gain and mid-scale offset from modes 10 and 11")
    gain.add_argument("record10")
    gain.add_argument("record11")
    for command in (shorted, gain):
        command.add_argument("--confidence", type=confidence_value, default=0.95)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "shorted":
            result = measure_shorted(read_record(arguments.record), arguments.confidence,
                                     name=arguments.record)
        else:
            result = measure_gain(read_record(arguments.record10),
                                  read_record(arguments.record11), arguments.confidence,
                                  names=(arguments.record10, arguments.record11))
    except RecordError as error:
        print(f"tester: {error}", file=sys.stderr)
        return 1

    print(format_lines(result.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
