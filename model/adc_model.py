import math
import re
import sys
from dataclasses import dataclass, fields
from typing import NamedTuple

import numpy as np

VREF = 1.2
LSB = 2 * VREF / 1024
ALPHA = 2 / 3
CYCLES = 11                                     # decisions a conversion
WEIGHTS = 2 ** np.arange(CYCLES - 1, -1, -1)    # d(k) weighs 2^(11-k)
CODES = 1024

MODE_NORMAL = 0b00
MODE_SHORTED = 0b01
MODE_HALF_POSITIVE = 0b10
MODE_HALF_NEGATIVE = 0b11

SEARCH_SPAN = 1.5 * VREF    # an edge beyond ±1.5 Vref is reported at the end of the span
BISECTION_STEPS = 64        # halves 3.6 V below the spacing of doubles
SINE_SAMPLES = 4096
SINE_CYCLES = 1021          # prime, so every sample falls on its own phase
SINE_AMPLITUDE = 0.999 * VREF
MIN_FIT_INPUT = 0.1         # volts; a smaller input lets the residue error swamp the input gain
DEFAULT_SEED = 1

# Each field with the range that a measured value must fall in
RANGES = {
    "gain": (1.5, 2.5),
    "cycle_offset": (-0.1, 0.1),
    "ref_pos": (0.4, 1.2),
    "ref_neg": (0.4, 1.2),
    "input_gain": (0.4, 1.0),
    "sample_offset": (-0.1, 0.1),
    "threshold_hi": (-0.8, 0.8),
    "threshold_lo": (-0.8, 0.8),
    "noise_sample": (0.0, 0.05),
    "noise_cycle": (0.0, 0.05),
}

USAGE = """usage: python3 model/adc_model.py PARAMETERS [--seed N]
       python3 model/adc_model.py codes PARAMETERS VOLTS...

PARAMETERS is a file of 'name = value' lines holding the ten fields of Parameters ('-' reads
standard input). The first form prints INL, DNL, ENOB and the shorted-input noise, the second the
normal-mode code of each input. Every figure is printed as 'name = number'."""


class ParameterError(ValueError):
    pass


class FitError(ValueError):
    pass


# PARAMETERS

@dataclass(frozen=True)
class Parameters:
    gain: float             # G, residue gain of a cycle
    cycle_offset: float     # e, added to every residue after the first
    ref_pos: float          # R+, subtracted after d = +1
    ref_neg: float          # R-, added after d = -1
    input_gain: float       # a, first residue per volt of input
    sample_offset: float    # s, first residue with the input shorted
    threshold_hi: float
    threshold_lo: float
    noise_sample: float     # rms on the first residue
    noise_cycle: float      # rms on each later residue

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise ParameterError(f"{field.name} is not a number: {value!r}")
            value = float(value)
            if not math.isfinite(value):
                raise ParameterError(f"{field.name} is not finite: {value}")
            low, high = RANGES[field.name]
            if not low <= value <= high:
                raise ParameterError(f"{field.name} = {value:.6g} lies outside {low:g} to {high:g}")
            object.__setattr__(self, field.name, value)
        if self.threshold_lo >= self.threshold_hi:
            raise ParameterError(
                f"threshold_lo = {self.threshold_lo:.6g} is not below threshold_hi = {self.threshold_hi:.6g}")

    @classmethod
    def ideal(cls):
        return cls(gain=2.0, cycle_offset=0.0, ref_pos=ALPHA * VREF, ref_neg=ALPHA * VREF,
                   input_gain=ALPHA, sample_offset=0.0, threshold_hi=ALPHA * VREF / 4,
                   threshold_lo=-ALPHA * VREF / 4, noise_sample=0.0, noise_cycle=0.0)

    @classmethod
    def from_mapping(cls, mapping):
        """Every field exactly once; a value may be a number or the text of one."""
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in mapping]
        extra = [name for name in mapping if name not in names]
        if missing:
            raise ParameterError(f"missing {', '.join(missing)}")
        if extra:
            raise ParameterError(f"unknown {', '.join(map(str, extra))}")
        values = {}
        for name in names:
            value = mapping[name]
            if isinstance(value, str):
                try:
                    value = float(value)
                except ValueError:
                    raise ParameterError(f"{name} is not a number: {mapping[name]!r}") from None
            values[name] = value
        return cls(**values)

    @classmethod
    def from_text(cls, text):
        return cls.from_mapping(read_figures(text))


def finite_number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise ParameterError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite: {text!r}")
    return value


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def read_figures(text, wanted=None):
    """Figures from 'name = number' lines, such as a bench or ngspice's echo prints them.

    Other lines are ignored. A line of a wanted name (of any name if wanted is None) whose value
    is no finite number fails, and so does a name given twice with two values.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text_value = match.groups()
        if wanted is not None and name not in wanted:
            continue
        value = finite_number(text_value, name)
        if name in figures and figures[name] != value:
            raise ParameterError(f"{name} is given twice, as {figures[name]:.6g} and {value:.6g}")
        figures[name] = value
    return figures


# CONVERSION

def sampled_input(vin, mode):
    vin = np.asarray(vin, dtype=float)
    if mode == MODE_NORMAL:
        return vin
    if mode == MODE_SHORTED:
        return np.zeros_like(vin)
    if mode == MODE_HALF_POSITIVE:
        return np.full_like(vin, VREF / 2)
    if mode == MODE_HALF_NEGATIVE:
        return np.full_like(vin, -VREF / 2)
    raise ParameterError(f"no test mode {mode!r}")


def noise(rng, sigma, shape):
    if rng is None or sigma == 0:
        return 0.0
    return rng.normal(0.0, sigma, shape)


def decide(params, residue):
    return np.where(residue > params.threshold_hi, 1,
                    np.where(residue > params.threshold_lo, 0, -1)).astype(np.int8)


def residues(params, vin, mode=MODE_NORMAL, rng=None):
    """Residues r(1..11) and decisions d(1..11) of each input, as arrays of shape (..., 11).

    Noise is added only when a random generator is given.
    """
    sampled = sampled_input(vin, mode)
    r = np.empty(sampled.shape + (CYCLES,))
    d = np.empty(sampled.shape + (CYCLES,), dtype=np.int8)

    r[..., 0] = (params.input_gain * sampled + params.sample_offset
                 + noise(rng, params.noise_sample, sampled.shape))
    for k in range(CYCLES):
        d[..., k] = decide(params, r[..., k])
        if k + 1 == CYCLES:
            break
        reference = np.where(d[..., k] > 0, params.ref_pos, params.ref_neg)
        r[..., k + 1] = (params.gain * r[..., k] - d[..., k] * reference + params.cycle_offset
                         + noise(rng, params.noise_cycle, sampled.shape))
    return r, d


def correction(decisions, mode=MODE_NORMAL):
    """Code from the eleven decisions, as the sequencer forms it.

    D = sum of d(k)·2^(11-k). The normal mapping keeps bits 11 to 2 of D + 2048, and the shorted
    mode gives D + 512 clamped to 0..1023, a quarter LSB a step.
    """
    decisions = np.asarray(decisions)
    if decisions.shape[-1:] != (CYCLES,):
        raise ParameterError(f"{CYCLES} decisions a conversion expected, got shape {decisions.shape}")
    if not np.isin(decisions, (-1, 0, 1)).all():
        raise ParameterError("a decision is not -1, 0 or +1")
    total = decisions.astype(np.int64) @ WEIGHTS
    if mode == MODE_SHORTED:
        return np.clip(total + 512, 0, CODES - 1)
    if mode in (MODE_NORMAL, MODE_HALF_POSITIVE, MODE_HALF_NEGATIVE):
        return ((total + 2048) & 0x1FFF) >> 2 & 0x3FF
    raise ParameterError(f"no test mode {mode!r}")


def convert(params, vin, mode=MODE_NORMAL, rng=None):
    _, decisions = residues(params, vin, mode, rng)
    return correction(decisions, mode)


# LINEARITY

def transitions(params):
    """Input of each code edge T(1..1023) of the noise-free model, by bisection on every edge at once.

    T(c) is an input where the code rises through c. Every edge halves the same span in step, so
    the edges come out in order even where the transfer folds back, and a missing code gives
    T(c) = T(c + 1), a DNL of -1.
    """
    code = np.arange(1, CODES)
    low = np.full(code.shape, -SEARCH_SPAN)
    high = np.full(code.shape, SEARCH_SPAN)
    for _ in range(BISECTION_STEPS):
        middle = (low + high) / 2
        reached = convert(params, middle) >= code
        high = np.where(reached, middle, high)
        low = np.where(reached, low, middle)
    return high


class Linearity(NamedTuple):
    inl: np.ndarray         # LSB, codes 1..1023
    dnl: np.ndarray         # LSB, codes 1..1022
    inl_max: float
    dnl_max: float


def inl_dnl(params):
    """Terminal-based INL and DNL: the line through T(1) and T(1023) defines the LSB."""
    edges = transitions(params)
    step = (edges[-1] - edges[0]) / (CODES - 2)
    if not step > 0:
        raise ParameterError("the transfer does not rise from code 1 to code 1023")
    dnl = np.diff(edges) / step - 1
    inl = (edges - edges[0]) / step - np.arange(CODES - 1)
    return Linearity(inl, dnl, float(np.max(np.abs(inl))), float(np.max(np.abs(dnl))))


# NOISE AND DYNAMICS

def sine_input():
    sample = np.arange(SINE_SAMPLES)
    return SINE_AMPLITUDE * np.sin(2 * np.pi * SINE_CYCLES * sample / SINE_SAMPLES)


def enob(params, seed):
    """ENOB of a coherent full-scale sine with noise, and its spectrum in dBFS (bins 0..N/2).

    The sine peaks at 0.999 Vref, inside the outer code edges, so no sample clips. No window is
    used, and SINAD counts every bin but DC and the signal.
    """
    codes = convert(params, sine_input(), rng=np.random.default_rng(seed))
    bins = np.fft.rfft(codes)
    power = np.abs(bins) ** 2
    # The Nyquist bin has no mirror image, so it carries half the weight of the others.
    power[-1] /= 2
    signal = power[SINE_CYCLES]
    distortion = power[1:].sum() - signal
    sinad = 10 * np.log10(signal / distortion)
    amplitude = np.abs(bins) * 2 / SINE_SAMPLES     # peak codes
    spectrum = 20 * np.log10(np.maximum(amplitude, 1e-12) / (CODES / 2))
    return float((sinad - 1.76) / 6.02), spectrum


def shorted_noise(params, seed, count=4096):
    """Rms code noise in LSB of the shorted input (mode 01, a quarter LSB a code)."""
    codes = convert(params, np.zeros(count), MODE_SHORTED, rng=np.random.default_rng(seed))
    return float(np.std(codes) / 4)


# FITS

class CycleFit(NamedTuple):
    gain: float
    ref_pos: float
    ref_neg: float
    cycle_offset: float
    rms: float      # volts, residual of the least-squares fit


def fit_cycle(residues, decisions):
    """G, R+, R- and e from one conversion's residues r(1..n) and decisions d(1..n-1).

    Least squares over r(k+1) = G·r(k) - [d(k) = +1]·R+ + [d(k) = -1]·R- + e.
    """
    r = np.asarray(residues, dtype=float)
    d = np.asarray(decisions)
    if r.ndim != 1 or d.ndim != 1 or not 5 <= r.size <= CYCLES or d.size != r.size - 1:
        raise FitError(f"5 to {CYCLES} residues and one decision fewer expected, "
                       f"got {r.size} and {d.size}")
    if not np.isfinite(r).all():
        raise FitError("a residue is not finite")
    if not np.isin(d, (-1, 0, 1)).all():
        raise FitError("a decision is not -1, 0 or +1")
    for value in (1, 0, -1):
        if not np.any(d == value):
            raise FitError(f"no decision of {value:+d}, so R+, R- and e cannot be told apart")

    plus = (d == 1).astype(float)
    minus = (d == -1).astype(float)
    system = np.column_stack([r[:-1], -plus, minus, np.ones(d.size)])
    if np.linalg.matrix_rank(system) < 4:
        raise FitError("the residues do not determine G, R+, R- and e")
    solution, *_ = np.linalg.lstsq(system, r[1:], rcond=None)
    rms = float(np.sqrt(np.mean((system @ solution - r[1:]) ** 2)))
    gain, ref_pos, ref_neg, cycle_offset = map(float, solution)
    return CycleFit(gain, ref_pos, ref_neg, cycle_offset, rms)


def fit_input(first_residue, vin, shorted_first_residue):
    """a and s from the first residue at an input and the first residue with the input shorted."""
    values = (first_residue, vin, shorted_first_residue)
    if not all(math.isfinite(value) for value in values):
        raise FitError("a value of the input fit is not finite")
    if abs(vin) < MIN_FIT_INPUT:
        raise FitError(f"input {vin:.4g} V is within {MIN_FIT_INPUT} V of zero")
    sample_offset = shorted_first_residue
    input_gain = (first_residue - sample_offset) / vin
    return input_gain, sample_offset


# COMMAND

def read_parameters(path):
    if path == "-":
        text = sys.stdin.read()
    else:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    return Parameters.from_text(text)


def figures(params, seed=DEFAULT_SEED):
    linearity = inl_dnl(params)
    enob_bits, _ = enob(params, seed)
    return {"inl_max_lsb": linearity.inl_max, "dnl_max_lsb": linearity.dnl_max,
            "enob_bits": enob_bits, "noise_rms_lsb": shorted_noise(params, seed)}


def parse_arguments(arguments):
    """Subcommand, parameter file, seed and input volts."""
    arguments = list(arguments)
    command = "figures"
    if arguments and arguments[0] == "codes":
        command = arguments.pop(0)
    seed = DEFAULT_SEED
    if "--seed" in arguments:
        index = arguments.index("--seed")
        try:
            seed = int(arguments[index + 1])
        except (IndexError, ValueError):
            raise ParameterError("--seed needs a whole number") from None
        del arguments[index:index + 2]
    if not arguments:
        raise ParameterError("no parameter file")
    path, rest = arguments[0], arguments[1:]
    if command == "figures" and rest:
        raise ParameterError(f"unexpected arguments: {' '.join(rest)}")
    if command == "codes" and not rest:
        raise ParameterError("no input to convert")
    volts = []
    for text in rest:
        volts.append(finite_number(text, "input"))
    return command, path, seed, volts


def main(arguments):
    if not arguments or arguments[0] in ("-h", "--help"):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        command, path, seed, volts = parse_arguments(arguments)
        params = read_parameters(path)
        if command == "codes":
            for index, code in enumerate(convert(params, np.array(volts))):
                print(f"code_{index} = {int(code)}")
            return 0
        results = figures(params, seed)
    except (OSError, UnicodeDecodeError, ParameterError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"# enob_bits and noise_rms_lsb are estimates: the noise parameters come from .noise (seed {seed})")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
