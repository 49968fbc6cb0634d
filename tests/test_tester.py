import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import special, stats

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import tester  # noqa: E402
from tester import RecordError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "tester"
STEP = 0.25  # LSB a mode-01 code
COUNT = 1024
CHECK = 0.999  # per-case cover checks; at 95% the 130 intervals below would miss about six
SE_LIMIT = 4


# RECORDS OF KNOWN LEVEL AND NOISE

def rounded_gaussian(level, sigma, seed, count=COUNT):
    rng = np.random.default_rng(seed)
    return np.floor(level + sigma * rng.standard_normal(count) + 0.5).astype(np.int64)


def shorted_codes(offset, noise, seed, count=COUNT):
    return rounded_gaussian(512 + offset / STEP, noise / STEP, seed, count)


def code_moments(level, sigma):
    """Expected code and code variance of a rounded Gaussian."""
    codes = np.arange(math.floor(level - 12 * sigma) - 2, math.ceil(level + 12 * sigma) + 3)
    probability = (stats.norm.cdf((codes + 0.5 - level) / sigma)
                   - stats.norm.cdf((codes - 0.5 - level) / sigma))
    mean = float(np.dot(codes, probability))
    return mean, float(np.dot((codes - mean) ** 2, probability))


def fisher_errors(level, sigma, count):
    """Cramer-Rao standard errors of level and sigma (codes) of a rounded Gaussian."""
    codes = np.arange(math.floor(level - 12 * sigma) - 2, math.ceil(level + 12 * sigma) + 3)
    lower = (codes - 0.5 - level) / sigma
    upper = (codes + 0.5 - level) / sigma
    probability = stats.norm.cdf(upper) - stats.norm.cdf(lower)
    keep = probability > 1e-300
    gradient = np.vstack([stats.norm.pdf(lower) - stats.norm.pdf(upper),
                          lower * stats.norm.pdf(lower) - upper * stats.norm.pdf(upper)]) / sigma
    gradient = gradient[:, keep]
    information = count * (gradient / probability[keep]) @ gradient.T
    covariance = np.linalg.pinv(information)
    return math.sqrt(covariance[0, 0]), math.sqrt(covariance[1, 1])


def write_record(path, codes):
    path.write_text("# generated record\n" + "\n".join(str(code) for code in codes) + "\n")
    return path


def run_tester(capsys, *arguments):
    status = tester.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    return status, output.out, output.err


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# SHORTED INPUT

OFFSETS = [-3.0, -2.2, -1.125, -0.4, 0.0, 0.3, 0.85, 1.6, 3.0]
NOISES = [0.05, 0.1, 0.18, 0.25, 0.5, 1.2]
SHORTED_CASES = [(offset, noise, 100 + len(NOISES) * row + column)
                 for row, offset in enumerate(OFFSETS) for column, noise in enumerate(NOISES)]


@pytest.mark.parametrize("offset, noise, seed", SHORTED_CASES)
def test_shorted_recovers_offset_and_noise(offset, noise, seed):
    codes = shorted_codes(offset, noise, seed)
    result = tester.measure_shorted(codes, confidence=CHECK)
    level_error, sigma_error = fisher_errors(512 + offset / STEP, noise / STEP, COUNT)

    assert result.codes == COUNT and result.excluded == 0
    assert result.offset_normal_lsb == pytest.approx(result.offset_lsb + 0.125, abs=1e-12)

    # Offset within 4 standard errors, or within half a step where the noise does not
    # dither the quantizer and the step hides the level.
    tolerance = SE_LIMIT * level_error * STEP
    if noise < STEP / 2:
        tolerance = max(tolerance, STEP / 2)
    assert abs(result.offset_lsb - offset) <= tolerance
    assert result.offset_low_lsb <= offset <= result.offset_high_lsb

    if len(np.unique(codes)) < 3:
        assert result.noise_rms_lsb is None
        assert noise <= result.noise_bound_lsb <= STEP / 2
        return

    assert result.noise_bound_lsb is None
    percent = 100 * SE_LIMIT * sigma_error / (noise / STEP)
    assert 100 * abs(result.noise_rms_lsb / noise - 1) <= percent
    assert result.noise_low_lsb <= noise <= result.noise_high_lsb


@pytest.mark.parametrize("offset, noise, seed", [(-0.7, 0.25, 7), (0.7, 0.25, 8),
                                                 (2.4, 0.6, 9), (-2.4, 1.2, 10)])
def test_shorted_interval_width_follows_standard_error(offset, noise, seed):
    result = tester.measure_shorted(shorted_codes(offset, noise, seed), confidence=0.95)
    level_error, sigma_error = fisher_errors(512 + offset / STEP, noise / STEP, COUNT)
    z = stats.norm.ppf(0.975)

    offset_ratio = (result.offset_high_lsb - result.offset_low_lsb) / 2 / (z * level_error * STEP)
    noise_ratio = (result.noise_high_lsb - result.noise_low_lsb) / 2 / (z * sigma_error * STEP)
    assert 0.8 < offset_ratio < 1.25
    assert 0.8 < noise_ratio < 1.25


@pytest.mark.parametrize("offset, noise, count", [(0.37, 0.15, 256), (-1.3, 0.7, 256)])
def test_shorted_interval_covers_at_stated_rate(offset, noise, count):
    records = 80
    offsets, noises, offset_widths, noise_widths = [], [], [], []
    offset_covered = noise_covered = 0
    for seed in range(records):
        result = tester.measure_shorted(shorted_codes(offset, noise, 5000 + seed, count))
        offset_covered += result.offset_low_lsb <= offset <= result.offset_high_lsb
        noise_covered += result.noise_low_lsb <= noise <= result.noise_high_lsb
        offsets.append(result.offset_lsb)
        noises.append(result.noise_rms_lsb)
        offset_widths.append((result.offset_high_lsb - result.offset_low_lsb) / 2)
        noise_widths.append((result.noise_high_lsb - result.noise_low_lsb) / 2)

    # At most one run in a thousand of a true 95% interval covers fewer times than this.
    least = stats.binom.ppf(0.001, records, 0.95)
    assert offset_covered >= least
    assert noise_covered >= least

    # The spread of the estimates over the records matches the stated half-width within
    # about four standard errors of a spread from 80 records.
    z = stats.norm.ppf(0.975)
    assert 0.7 < np.mean(offset_widths) / (z * np.std(offsets, ddof=1)) < 1.4
    assert 0.7 < np.mean(noise_widths) / (z * np.std(noises, ddof=1)) < 1.4


def test_shorted_sign_and_scale():
    above = tester.measure_shorted(shorted_codes(0.8, 0.2, 21))
    below = tester.measure_shorted(shorted_codes(-0.8, 0.2, 22))

    assert above.offset_lsb == pytest.approx(0.8, abs=0.05)
    assert below.offset_lsb == pytest.approx(-0.8, abs=0.05)
    assert above.offset_normal_lsb == pytest.approx(0.925, abs=0.05)
    assert below.offset_normal_lsb == pytest.approx(-0.675, abs=0.05)


# CONSTANT RECORD

def test_constant_record_gives_noise_bound():
    result = tester.measure_shorted(tester.read_record(CASES / "constant.txt"))
    inside = 0.05 ** (1 / 1024)
    bound = 0.5 / special.ndtri((1 + inside) / 2) * STEP

    assert result.noise_rms_lsb is None and result.noise_low_lsb is None
    assert result.noise_bound_lsb == pytest.approx(bound, rel=1e-6)
    assert 0.03 < result.noise_bound_lsb < 0.06
    assert result.offset_lsb == pytest.approx(0.5, abs=1e-4)
    assert result.offset_low_lsb == pytest.approx(0.375, abs=1e-4)
    assert result.offset_high_lsb == pytest.approx(0.625, abs=1e-4)


def test_constant_record_command_line_marks_bound(capsys):
    status, output, errors = run_tester(capsys, "shorted", CASES / "constant.txt")
    assert status == 0, errors
    figures = parse_figures(output)

    assert "noise_rms_lsb" not in figures
    assert "noise_low_lsb" not in figures
    assert figures["noise_bound_lsb"] > 0
    assert figures["offset_normal_lsb"] == pytest.approx(0.625, abs=1e-4)


# WILD CODES

@pytest.mark.parametrize("wild_code", [600, 420])
def test_one_wild_code_is_excluded(wild_code):
    codes = shorted_codes(0.3, 0.2, 31)
    clean = tester.measure_shorted(codes)
    codes = np.insert(codes, 500, wild_code)
    result = tester.measure_shorted(codes)

    assert result.excluded == 1
    assert result.codes == COUNT
    assert result.offset_lsb == pytest.approx(clean.offset_lsb, abs=1e-9)
    assert result.noise_rms_lsb == pytest.approx(clean.noise_rms_lsb, abs=1e-9)


def test_wild_code_file_through_command_line(capsys):
    status, output, errors = run_tester(capsys, "shorted", CASES / "wild.txt")
    assert status == 0, errors
    figures = parse_figures(output)

    assert figures["excluded"] == 1
    assert figures["codes"] == 255
    assert figures["offset_lsb"] == pytest.approx(0.3, abs=0.1)
    assert figures["noise_rms_lsb"] == pytest.approx(0.2, rel=0.25)


def test_many_wild_codes_refuse_the_record():
    codes = shorted_codes(0.3, 0.2, 32)
    codes[:20] = 600
    with pytest.raises(RecordError, match="wild"):
        tester.measure_shorted(codes)


def test_wide_noise_is_not_wild():
    codes = shorted_codes(-1.0, 1.2, 33, count=4096)
    assert tester.measure_shorted(codes).excluded == 0


# GAIN

GAIN_CASES = [
    # gain, mid-scale offset (LSB), noise in mode 10 and mode 11 (LSB rms)
    (1.0, 0.0, 0.5, 0.5),
    (0.97, 2.3, 0.1, 0.8),
    (0.97, 2.3, 0.8, 0.1),
    (1.025, -2.8, 0.8, 0.1),
    (1.025, -2.8, 0.1, 0.8),
    (0.993, -0.4, 0.25, 0.15),
    (0.993, -0.4, 0.15, 0.25),
    (1.004, 0.6, 0.05, 0.05),
    (1.0, 3.0, 1.2, 1.2),
    (1.012, -3.0, 0.3, 1.2),
    (1.012, -3.0, 1.2, 0.3),
]


def gain_records(gain, midscale, noise10, noise11, seed):
    level10 = 511.5 + midscale + 256 * gain
    level11 = 511.5 + midscale - 256 * gain
    return (rounded_gaussian(level10, noise10, seed), rounded_gaussian(level11, noise11, seed + 1),
            code_moments(level10, noise10), code_moments(level11, noise11))


@pytest.mark.parametrize("case", range(len(GAIN_CASES)))
def test_gain_recovers_pair(case):
    gain, midscale, noise10, noise11 = GAIN_CASES[case]
    codes10, codes11, (mean10, variance10), (mean11, variance11) = gain_records(
        gain, midscale, noise10, noise11, 200 + 2 * case)
    result = tester.measure_gain(codes10, codes11, confidence=CHECK)
    spread = math.sqrt(variance10 / COUNT + variance11 / COUNT)

    # Against the expected mean codes, which the figures estimate
    expected_gain = (mean10 - mean11) / 512
    expected_midscale = (mean10 + mean11) / 2 - 511.5
    assert abs(result.gain - expected_gain) <= SE_LIMIT * spread / 512
    assert abs(result.midscale_offset_lsb - expected_midscale) <= SE_LIMIT * spread / 2
    assert result.gain_low <= expected_gain <= result.gain_high
    assert result.midscale_offset_low_lsb <= expected_midscale <= result.midscale_offset_high_lsb

    # Against the analog levels, off by at most the quantization of each mean code
    assert abs(result.gain - gain) <= 1 / 512 + SE_LIMIT * spread / 512
    assert abs(result.midscale_offset_lsb - midscale) <= 0.5 + SE_LIMIT * spread / 2


def test_swapped_gain_records_show():
    codes10, codes11, _, _ = gain_records(0.985, 1.4, 0.3, 0.6, 301)
    straight = tester.measure_gain(codes10, codes11)
    swapped = tester.measure_gain(codes11, codes10)

    assert straight.gain == pytest.approx(0.985, abs=0.003)
    assert swapped.gain == pytest.approx(-straight.gain, abs=1e-12)
    assert swapped.midscale_offset_lsb == pytest.approx(straight.midscale_offset_lsb, abs=1e-12)
    assert straight.mean10 > straight.mean11


def test_constant_gain_records_keep_an_interval():
    codes10 = np.full(COUNT, 769)
    codes11 = np.full(COUNT, 254)
    result = tester.measure_gain(codes10, codes11)

    assert result.gain == pytest.approx(515 / 512, abs=1e-12)
    assert result.midscale_offset_lsb == pytest.approx(0.0, abs=1e-12)
    assert result.gain_high - result.gain > 0
    assert result.gain - result.gain_low > 0


def test_gain_command_line(tmp_path, capsys):
    codes10, codes11, _, _ = gain_records(1.01, -1.7, 0.4, 0.2, 401)
    file10 = write_record(tmp_path / "mode10.txt", codes10)
    file11 = write_record(tmp_path / "mode11.txt", codes11)
    status, output, errors = run_tester(capsys, "gain", file10, file11)
    assert status == 0, errors
    figures = parse_figures(output)
    result = tester.measure_gain(codes10, codes11)

    assert figures["gain"] == pytest.approx(result.gain, rel=1e-5)
    assert figures["gain_low"] < figures["gain"] < figures["gain_high"]
    assert figures["midscale_offset_lsb"] == pytest.approx(result.midscale_offset_lsb, abs=1e-4)
    assert figures["excluded10"] == 0 and figures["excluded11"] == 0


def test_gain_wild_code_is_excluded():
    codes10, codes11, _, _ = gain_records(1.0, 0.5, 0.3, 0.3, 501)
    result = tester.measure_gain(np.append(codes10, 700), codes11)
    assert result.excluded10 == 1 and result.excluded11 == 0


@pytest.mark.parametrize("mode", [10, 11])
@pytest.mark.parametrize("clipped_code", [0, 1023])
def test_gain_clipped_record_refused(mode, clipped_code):
    codes10, codes11, _, _ = gain_records(1.0, 0.0, 0.3, 0.3, 601)
    (codes10 if mode == 10 else codes11)[5] = clipped_code
    with pytest.raises(RecordError, match="clipped"):
        tester.measure_gain(codes10, codes11)


# SHORTED COMMAND LINE

def test_shorted_command_line(tmp_path, capsys):
    codes = shorted_codes(-0.45, 0.22, 701)
    path = write_record(tmp_path / "mode01.txt", codes)
    status, output, errors = run_tester(capsys, "shorted", path)
    assert status == 0, errors
    figures = parse_figures(output)
    result = tester.measure_shorted(codes)

    for name in ("offset_lsb", "offset_normal_lsb", "offset_low_lsb", "offset_high_lsb",
                 "noise_rms_lsb", "noise_low_lsb", "noise_high_lsb"):
        assert figures[name] == pytest.approx(getattr(result, name), abs=1e-5)
    assert figures["codes"] == COUNT and figures["excluded"] == 0
    assert figures["confidence"] == 0.95


def test_confidence_option_widens_interval(tmp_path, capsys):
    path = write_record(tmp_path / "mode01.txt", shorted_codes(0.2, 0.3, 702))
    usual = parse_figures(run_tester(capsys, "shorted", path)[1])
    wider = parse_figures(run_tester(capsys, "shorted", path, "--confidence", "0.99")[1])

    assert wider["confidence"] == 0.99
    assert wider["offset_high_lsb"] - wider["offset_low_lsb"] > \
        1.2 * (usual["offset_high_lsb"] - usual["offset_low_lsb"])


# BAD RECORDS

BAD_RECORDS = [
    ("empty.txt", "no codes"),
    ("comments_only.txt", "no codes"),
    ("garbled.txt", "not a whole number"),
    ("fraction.txt", "not a whole number"),
    ("above_range.txt", "outside 0 to 1023"),
    ("below_range.txt", "outside 0 to 1023"),
    ("missing.txt", "cannot read"),
]


@pytest.mark.parametrize("name, message", BAD_RECORDS)
def test_bad_file_is_refused(name, message):
    with pytest.raises(RecordError, match=message):
        tester.read_record(CASES / name)


@pytest.mark.parametrize("name, message", BAD_RECORDS + [
    ("clipped_high.txt", "clipped"),
    ("clipped_low.txt", "clipped"),
    ("short.txt", "at least 16"),
])
def test_bad_file_fails_command_line(name, message, capsys):
    status, output, errors = run_tester(capsys, "shorted", CASES / name)
    assert status != 0
    assert message in errors
    assert output == ""


def test_bad_file_fails_gain_command_line(capsys):
    status, output, errors = run_tester(capsys, "gain", CASES / "wild.txt", CASES / "garbled.txt")
    assert status != 0
    assert "garbled.txt:3" in errors
    assert output == ""


def test_script_runs_from_shell():
    script = str(ROOT / "model" / "tester.py")
    good = subprocess.run([sys.executable, script, "shorted", str(CASES / "wild.txt")],
                          capture_output=True, text=True, timeout=60)
    bad = subprocess.run([sys.executable, script, "gain", str(CASES / "wild.txt"),
                          str(CASES / "clipped_low.txt")],
                         capture_output=True, text=True, timeout=60)

    assert good.returncode == 0, good.stderr
    assert parse_figures(good.stdout)["excluded"] == 1
    assert bad.returncode == 1
    assert "clipped" in bad.stderr and bad.stdout == ""


@pytest.mark.parametrize("name", ["clipped_high.txt", "clipped_low.txt"])
def test_clipped_shorted_record_refused(name):
    codes = tester.read_record(CASES / name)
    with pytest.raises(RecordError, match="clipped"):
        tester.measure_shorted(codes)


def test_record_error_is_value_error():
    assert issubclass(RecordError, ValueError)
