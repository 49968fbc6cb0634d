import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import adc_model  # noqa: E402
import corrections  # noqa: E402
from adc_model import LSB, VREF, FitError, ParameterError, Parameters  # noqa: E402

IDEAL = Parameters.ideal()
RAMP = np.linspace(-1.25, 1.25, 400001)     # 0.0027 LSB a step, the tolerance of ramp extremes

# Quantization alone at 0.999 of full scale: SINAD = 6.02·10 + 1.76 + 20·log10(0.999) dB
IDEAL_ENOB = 10 + 20 * math.log10(0.999) / 6.02     # 9.9986 bit

FIELDS = {
    "gain": 2 * (1 - 600e-6), "cycle_offset": 0.2e-3, "ref_pos": 0.801, "ref_neg": 0.799,
    "input_gain": 0.6667, "sample_offset": 0.3e-3, "threshold_hi": 0.21, "threshold_lo": -0.19,
    "noise_sample": 0.25e-3, "noise_cycle": 0.15e-3,
}


def changed(params=IDEAL, **changes):
    return dataclasses.replace(params, **changes)


def ideal_edges():
    return (np.arange(1, 1024) - 512.125) * LSB


# IDEAL TRANSFER

def test_ideal_edges_sit_an_eighth_below():
    assert np.abs(adc_model.transitions(IDEAL) - ideal_edges()).max() / LSB < 1e-9


def test_ideal_ramp_within_quantization():
    error = adc_model.convert(IDEAL, RAMP) - np.clip(511.5 + RAMP / LSB, 0, 1023)
    assert error.max() == pytest.approx(0.625, abs=3e-3)
    assert error.min() == pytest.approx(-0.375, abs=3e-3)


def test_ideal_linearity():
    linearity = adc_model.inl_dnl(IDEAL)
    assert linearity.inl.shape == (1023,) and linearity.dnl.shape == (1022,)
    assert linearity.inl_max < 1e-6
    assert linearity.dnl_max < 1e-6


def test_ideal_enob():
    enob, spectrum = adc_model.enob(IDEAL, seed=1)
    assert enob == pytest.approx(IDEAL_ENOB, abs=0.05)
    assert spectrum.shape == (adc_model.SINE_SAMPLES // 2 + 1,)
    assert spectrum[adc_model.SINE_CYCLES] == pytest.approx(20 * math.log10(0.999), abs=0.01)


def test_enob_with_half_an_lsb_of_noise():
    # 0.5 LSB rms at the input adds 3 quantization powers (LSB²/12 each), so ENOB falls by 1 bit.
    noisy = changed(noise_sample=0.5 * LSB * IDEAL.input_gain)
    enob, _ = adc_model.enob(noisy, seed=3)
    assert enob == pytest.approx(IDEAL_ENOB - 1, abs=0.1)


def test_residues_by_hand():
    params = changed(ref_pos=0.81, ref_neg=0.79, cycle_offset=0.01, sample_offset=0.005)
    residues, decisions = adc_model.residues(params, 0.5)
    # r1 = 2/3·0.5 + 0.005; r2 = 2·r1 - 0.81 + 0.01; r3 = 2·r2 + 0.01; r4 = 2·r3 + 0.79 + 0.01; ...
    hand = [0.338333, -0.123333, -0.236667, 0.326667, -0.146667, -0.283333]
    assert residues[:6] == pytest.approx(hand, abs=1e-6)
    assert decisions[:6].tolist() == [1, 0, -1, 1, 0, -1]


def test_test_modes():
    assert adc_model.convert(IDEAL, np.zeros(1), adc_model.MODE_SHORTED)[0] == 512
    assert adc_model.convert(IDEAL, np.zeros(1), adc_model.MODE_HALF_POSITIVE)[0] == 768
    assert adc_model.convert(IDEAL, np.zeros(1), adc_model.MODE_HALF_NEGATIVE)[0] == 256


def test_shorted_code_follows_sample_offset():
    # s = a·5 LSB is 5 LSB at the input, 20 quarter-LSB steps above 512
    offset = IDEAL.input_gain * 5 * LSB
    shorted = np.zeros(1)
    assert adc_model.convert(changed(sample_offset=offset), shorted, adc_model.MODE_SHORTED)[0] == 532
    assert adc_model.convert(changed(sample_offset=-offset), shorted, adc_model.MODE_SHORTED)[0] == 492


def test_codes_of_the_dc_inputs():
    volts = np.array([1.1, -1.1, 0.37, -0.043])
    assert adc_model.convert(IDEAL, volts).tolist() == [981, 42, 669, 493]


# GAIN ERROR

@pytest.mark.parametrize("error", [2e-3, -2e-3])
def test_gain_error_inl(error):
    # The digital sum weighs every residue by 2 where the loop gave G = 2(1 - eps), so an edge at
    # input x (in Vref) sits eps·(x2/2 + x3/4 + ... - x) off the terminal line. The worst is code
    # 288 at x = -7/16, whose residues double from x2 = 1/8 to x4 = 1/2 without a decision:
    # eps·(7/16 + 3/16) = 5/8·eps·Vref = 0.625 · 2e-3 · 512 LSB = 0.640 LSB. Tolerance 2%.
    linearity = adc_model.inl_dnl(changed(gain=2 * (1 - error)))
    assert linearity.inl_max == pytest.approx(0.625 * abs(error) * 512, rel=0.02)
    assert np.sign(linearity.inl[288 - 1]) == np.sign(error)


# COMPARATOR OFFSETS

def codes_move(shift, changed_codes, inl=""):
    return pytest.mark.xfail(strict=True, reason=(
        f"t_lo of d(11) sets the code edges, which redundancy cannot absorb: they move {shift} LSB"
        f"{inl}, and {changed_codes} of 400001 ramp codes change by 1"))


REDUNDANT_THRESHOLDS = [
    pytest.param(0.35, -0.2, id="hi+0.15"),
    pytest.param(0.05, -0.2, id="hi-0.15"),
    pytest.param(0.35, -0.05, id="both+0.15", marks=codes_move("+0.094", 35805)),
    pytest.param(0.05, -0.35, id="both-0.15", marks=codes_move("-0.094", 36828)),
    pytest.param(0.35, -0.35, id="wider", marks=codes_move("0 or -0.094", 26316, ", INL 0.094 LSB")),
    pytest.param(0.05, -0.05, id="narrower", marks=codes_move("+0.094", 35805)),
    pytest.param(0.35, -0.15, id="hi+0.15,lo+0.05", marks=codes_move("+0.031", 11253)),
    pytest.param(0.25, -0.05, id="hi+0.05,lo+0.15", marks=codes_move("+0.094", 35805)),
]


@pytest.mark.parametrize("high, low", REDUNDANT_THRESHOLDS)
def test_comparator_offset_changes_no_code(high, low):
    codes = adc_model.convert(changed(threshold_hi=high, threshold_lo=low), RAMP)
    assert np.count_nonzero(codes != adc_model.convert(IDEAL, RAMP)) == 0


@pytest.mark.parametrize("high, low", [(0.35, -0.05), (0.05, -0.35), (0.35, -0.35), (0.05, -0.05),
                                       (0.35, -0.15), (0.25, -0.05), (0.35, -0.2), (0.05, -0.2)])
def test_comparator_offset_moves_edges_by_the_last_decision(high, low):
    # A move of t_lo by dt moves the last residue's edge by dt, which is dt / (a·2^10) at the
    # input: 0.625 LSB per volt, so 0.094 LSB for 0.15 V. Redundancy absorbs everything else.
    # INL and DNL are in terminal steps, which moving end points stretch by up to 0.1%.
    params = changed(threshold_hi=high, threshold_lo=low)
    shift = (adc_model.transitions(params) - ideal_edges()) / LSB
    assert np.abs(shift).max() <= 0.625 * 0.15 + 1e-9
    assert shift.min() <= 0.625 * (low + 0.2) + 1e-9 <= shift.max() + 2e-9
    linearity = adc_model.inl_dnl(params)
    assert max(linearity.inl_max, linearity.dnl_max) <= 0.625 * 0.15 * 1.001
    codes = adc_model.convert(params, RAMP)
    assert np.abs(codes - adc_model.convert(IDEAL, RAMP)).max() <= 1


def test_pure_low_threshold_move_shifts_every_edge():
    shift = (adc_model.transitions(changed(threshold_lo=-0.05)) - ideal_edges()) / LSB
    assert shift == pytest.approx(np.full(1023, 0.09375), abs=1e-9)


@pytest.mark.parametrize("changes", [{"threshold_hi": 0.6}, {"threshold_lo": -0.6}, {"threshold_hi": 0.45}])
def test_offset_beyond_redundancy_misses_codes(changes):
    linearity = adc_model.inl_dnl(changed(**changes))
    assert linearity.dnl.min() == pytest.approx(-1.0)
    assert linearity.inl_max > 0.5


def test_gain_below_two_misses_codes():
    linearity = adc_model.inl_dnl(changed(gain=1.9))
    assert linearity.dnl.min() == pytest.approx(-1.0)
    assert np.unique(adc_model.convert(changed(gain=1.9), RAMP)).size < 1024


def test_gain_above_two_is_not_monotonic_but_measured():
    codes = adc_model.convert(changed(gain=2.1), RAMP)
    assert np.any(np.diff(codes) < 0)
    edges = adc_model.transitions(changed(gain=2.1))
    assert np.all(np.diff(edges) >= 0)
    linearity = adc_model.inl_dnl(changed(gain=2.1))
    assert linearity.inl_max > 0.5 and linearity.dnl_max > 0.5


# NOISE

def expected_noise_lsb(params):
    cycles = sum(params.gain ** (-2 * j) for j in range(1, adc_model.CYCLES))
    volts = math.sqrt(params.noise_sample ** 2 + params.noise_cycle ** 2 * cycles) / params.input_gain
    return math.sqrt((volts / LSB) ** 2 + 0.25 ** 2 / 12)


@pytest.mark.parametrize("changes", [{"noise_sample": 1.0e-3}, {"noise_cycle": 2.0e-3}])
def test_shorted_noise_returns_known_sigma(changes):
    # Input-referred: sqrt(ns² + nc²·sum of G^-2j, j = 1..10) / a, with the quarter-LSB step's own
    # quantization noise added: 0.640 LSB for ns = 1 mV, 0.740 LSB for nc = 2 mV.
    params = changed(**changes)
    assert adc_model.shorted_noise(params, seed=5) == pytest.approx(expected_noise_lsb(params), rel=0.05)


def test_noise_is_repeatable_and_off_without_generator():
    params = changed(noise_sample=1e-3, noise_cycle=1e-3)
    assert adc_model.shorted_noise(params, seed=9) == adc_model.shorted_noise(params, seed=9)
    assert np.all(adc_model.convert(params, np.zeros(100), adc_model.MODE_SHORTED) == 512)


# PARAMETERS

def parameter_text(fields=FIELDS):
    return "".join(f"{name} = {value!r}\n" for name, value in fields.items())


def test_parameters_from_text():
    params = Parameters.from_text("* ngspice echo\nCircuit: bench\n" + parameter_text())
    assert params == Parameters(**FIELDS)


@pytest.mark.parametrize("text", [
    "",
    parameter_text({name: value for name, value in FIELDS.items() if name != "ref_neg"}),
    parameter_text({**FIELDS, "ref_mid": 0.8}),
    parameter_text().replace("= 0.801", "= 0.8o1"),
    parameter_text().replace("= 0.801", "= nan"),
    parameter_text().replace("= 0.801", "= 0.801 V"),
    parameter_text() + "ref_pos = 0.802\n",
    parameter_text().replace("= 1.9988", "= 3.9988"),
    parameter_text().replace("= -0.19", "= 0.3"),
    parameter_text().replace("noise_cycle = 0.00015", "noise_cycle = -0.00015"),
], ids=["empty", "missing", "extra", "garbled", "nan", "unit", "twice", "gain", "order", "negative noise"])
def test_bad_parameters_fail(text):
    with pytest.raises(ParameterError):
        Parameters.from_text(text)


def test_mapping_refuses_garbled_and_missing():
    with pytest.raises(ParameterError):
        Parameters.from_mapping({**FIELDS, "gain": "two"})
    with pytest.raises(ParameterError):
        Parameters.from_mapping({**FIELDS, "gain": None})
    with pytest.raises(ParameterError):
        Parameters.from_mapping({})
    assert issubclass(ParameterError, ValueError)


def test_read_figures_ignores_other_lines():
    text = "Circuit: residue\nDoing analysis at TEMP = 27.000000\n gain  =  1.998e+00 \nnote = fast\n"
    assert adc_model.read_figures(text, wanted={"gain"}) == {"gain": 1.998}
    with pytest.raises(ParameterError):
        adc_model.read_figures(text)
    with pytest.raises(ParameterError):
        adc_model.read_figures("gain = 1.99x\n", wanted={"gain"})


# FITS

FITTED = changed(gain=1.9961, ref_pos=0.8043, ref_neg=0.7971, cycle_offset=-1.3e-3)


def test_fit_cycle_recovers_parameters():
    residues, decisions = adc_model.residues(FITTED, 0.4321)
    assert {-1, 0, 1} <= set(decisions[:-1].tolist())
    fit = adc_model.fit_cycle(residues, decisions[:-1])
    assert fit.gain == pytest.approx(1.9961, abs=1e-9)
    assert fit.ref_pos == pytest.approx(0.8043, abs=1e-9)
    assert fit.ref_neg == pytest.approx(0.7971, abs=1e-9)
    assert fit.cycle_offset == pytest.approx(-1.3e-3, abs=1e-9)
    assert fit.rms < 1e-12


def test_fit_cycle_refusals():
    residues, decisions = adc_model.residues(FITTED, 0.4321)
    with pytest.raises(FitError):
        adc_model.fit_cycle(residues, np.where(decisions[:-1] == -1, 0, decisions[:-1]))
    with pytest.raises(FitError):
        adc_model.fit_cycle(residues, decisions)
    with pytest.raises(FitError):
        adc_model.fit_cycle(residues[:4], decisions[:3])
    with pytest.raises(FitError):
        adc_model.fit_cycle(np.zeros(11), decisions[:-1])
    with pytest.raises(FitError):
        adc_model.fit_cycle(residues, np.full(10, 2))


def test_fit_input():
    params = changed(input_gain=0.6652, sample_offset=1.7e-3)
    first = adc_model.residues(params, 0.37)[0][0]
    shorted = adc_model.residues(params, 0.0, adc_model.MODE_SHORTED)[0][0]
    assert adc_model.fit_input(first, 0.37, shorted) == pytest.approx((0.6652, 1.7e-3), abs=1e-12)
    with pytest.raises(FitError):
        adc_model.fit_input(first, 0.05, shorted)


# COMMAND

def test_main_prints_figures(tmp_path, capsys):
    path = tmp_path / "parameters.txt"
    path.write_text(parameter_text())
    assert adc_model.main([str(path)]) == 0
    output = capsys.readouterr().out
    assert output.startswith("#") and "estimate" in output.splitlines()[0]
    figures = adc_model.read_figures(output)
    assert set(figures) == {"inl_max_lsb", "dnl_max_lsb", "enob_bits", "noise_rms_lsb"}
    assert adc_model.main(["codes", str(path), "1.1", "-1.1"]) == 0
    assert set(adc_model.read_figures(capsys.readouterr().out)) == {"code_0", "code_1"}


def test_main_fails_on_bad_input(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(parameter_text())
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    bad = tmp_path / "bad.txt"
    bad.write_text(parameter_text().replace("= 0.801", "= 0.8.01"))
    assert adc_model.main([]) == 2
    assert adc_model.main([str(tmp_path / "none.txt")]) == 1
    assert adc_model.main([str(empty)]) == 1
    assert adc_model.main([str(bad)]) == 1
    assert adc_model.main(["codes", str(good)]) == 1
    assert adc_model.main(["codes", str(good), "1.1V"]) == 1
    assert adc_model.main([str(good), "--seed", "x"]) == 1


# CORRECTION CASES

def test_correction_of_known_sums():
    sums = {"+++++++++++": 2047, "-----------": -2047, "+----------": 1, "0+---------": 1,
            "00000000000": 0, "0000000000-": -1}
    for text, total in sums.items():
        decisions = corrections.parse_decisions(text)
        assert int(decisions @ adc_model.WEIGHTS) == total
        assert adc_model.correction(decisions, adc_model.MODE_NORMAL) == (total + 2048) >> 2
        assert adc_model.correction(decisions, adc_model.MODE_SHORTED) == min(max(total + 512, 0), 1023)
    assert adc_model.correction(corrections.parse_decisions("0000000000-")) == 511


def test_correction_file_agrees_with_model():
    text = corrections.OUTPUT.read_text()
    assert text.splitlines()[0] == corrections.HEADER
    assert text == corrections.generate()
    cases = corrections.parse_cases(text)
    assert 300 <= len(cases) <= 1000
    for mode, decisions, code in cases:
        assert adc_model.correction(decisions, mode) == code
    shorted = [code for mode, _, code in cases if mode == adc_model.MODE_SHORTED]
    assert 0 in shorted and 1023 in shorted
    sums = [int(decisions @ adc_model.WEIGHTS) for _, decisions, _ in cases]
    assert min(sums) == -2047 and max(sums) == 2047
    assert {-513, -512, 511, 512} <= set(sums)
