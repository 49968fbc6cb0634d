import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import figures  # noqa: E402
from rawfile import RawFileError, read_raw  # noqa: E402

DVDD = 1.2
STEP = 1e-9
CLOCK = 200e-9


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}")
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(table.tobytes())


def pulse(time, begin, end):
    return np.where((time >= begin) & (time < end), DVDD, 0.0)


def conversion_waves(codes, inputs):
    """Synthetic converter: conversion n samples at 1 us + 7 us n and shows its code at 6 us + 7 us n."""
    time = np.arange(0, 7e-6 * len(codes) + 1e-6, STEP)
    waves = {"time": time, "v(done)": np.zeros_like(time), "v(busy)": np.zeros_like(time),
             "v(c0_in)": np.zeros_like(time), "v(vip_src)": np.full_like(time, 1.5),
             "v(vin_src)": np.full_like(time, 1.5)}
    for bit in range(10):
        waves[f"v(code{bit})"] = np.zeros_like(time)
    for index, (code, volts) in enumerate(zip(codes, inputs)):
        origin = 7e-6 * index
        waves["v(c0_in)"] += pulse(time, origin + 1e-6, origin + 1e-6 + CLOCK)
        waves["v(busy)"] += pulse(time, origin + 1e-6, origin + 6e-6)
        waves["v(done)"] += pulse(time, origin + 6e-6, origin + 6e-6 + CLOCK)
        window = (time >= origin) & (time < origin + 7e-6)
        waves["v(vip_src)"][window] = 1.5 + volts / 2
        waves["v(vin_src)"][window] = 1.5 - volts / 2
        shown = time >= origin + 6e-6
        for bit in range(10):
            waves[f"v(code{bit})"][shown] = DVDD if code >> bit & 1 else 0.0
    return waves


# CODES AND INPUTS

def test_codes_read_with_bit_order():
    waves = conversion_waves([0b1000000001, 0b0000000010], [0.5, -0.5])
    codes = [code for _, code in figures.codes_at_done(waves)]
    assert codes == [513, 2]


def test_ideal_code_sign_and_scale():
    assert figures.ideal_code(0.0) == pytest.approx(511.5)
    assert figures.ideal_code(0.6) == pytest.approx(767.5)
    assert figures.ideal_code(-0.6) == pytest.approx(255.5)
    assert figures.ideal_code(5.0) == 1023.0


def test_sampled_inputs_keep_sign():
    waves = conversion_waves([700, 300], [0.3, -0.9])
    inputs = [volts for _, volts in figures.sampled_inputs(waves)]
    assert inputs == pytest.approx([0.3, -0.9])


def test_convert_error_is_the_worst_in_either_order():
    inputs = [0.3, -0.9]
    exact = [int(figures.ideal_code(volts)) for volts in inputs]
    for codes in ([exact[0] + 3, exact[1]], [exact[0], exact[1] - 3]):
        waves = conversion_waves(codes, inputs)
        waves.update({"v(avdd)": np.full_like(waves["time"], 3.3),
                      "v(dvdd)": np.full_like(waves["time"], DVDD),
                      "i(vavdd)": np.full_like(waves["time"], -2e-3),
                      "i(vdvdd)": np.full_like(waves["time"], -0.1e-3)})
        result = figures.convert_figures([waves])
        worst = max(abs(code - figures.ideal_code(volts)) for code, volts in zip(codes, inputs))
        assert result["code_error_max_lsb"] == pytest.approx(worst)
        assert result["code_error_max_lsb"] >= 2.5


def with_supplies(waves, avdd_current=-2e-3):
    time = waves["time"]
    waves.update({"v(avdd)": np.full_like(time, 3.3), "v(dvdd)": np.full_like(time, DVDD),
                  "i(vavdd)": np.full_like(time, avdd_current), "i(vdvdd)": np.full_like(time, 0.0)})
    return waves


def test_overrange_needs_its_exact_clamp_code():
    for codes, inputs, error in (([1023, 700, 0, 300], [3.3, 0.4, -3.3, -0.5], 0),
                                 ([1020, 700, 0, 300], [1.25, 0.4, -1.25, -0.5], 3),
                                 ([1023, 700, 2, 300], [1.25, 0.4, -3.0, -0.5], 2)):
        result = figures.convert_figures([with_supplies(conversion_waves(codes, inputs))])
        assert result["overrange_clamp_error_codes"] == error
        assert (result["overrange_code_0"], result["overrange_code_1"]) == (codes[0], codes[2])
        assert (result["code_0"], result["code_1"]) == (700, 300)


def test_input_after_overrange_judged_in_either_order():
    inputs = [1.3, 0.4, -0.5, -1.3, 0.2]
    exact = [0 if volts < -1.2 else 1023 if volts > 1.2 else int(figures.ideal_code(volts))
             for volts in inputs]
    for index, worst in ((1, 4.0), (4, 6.0)):
        codes = list(exact)
        codes[index] += int(worst)
        result = figures.convert_figures([with_supplies(conversion_waves(codes, inputs))])
        assert result["overrange_next_error_lsb"] == pytest.approx(
            abs(codes[index] - figures.ideal_code(inputs[index])))
    # the input at index 2 follows an in-range conversion and does not count
    codes = list(exact)
    codes[2] += 9
    result = figures.convert_figures([with_supplies(conversion_waves(codes, inputs))])
    assert result["overrange_next_error_lsb"] < 1
    assert result["code_error_max_lsb"] > 8


def test_convert_joins_decks_and_averages_power():
    first = with_supplies(conversion_waves([1023, 700], [2.0, 0.4]), -2e-3)
    second = with_supplies(conversion_waves([0, 300], [-2.0, -0.5]), -4e-3)
    result = figures.convert_figures([first, second])
    assert (result["code_0"], result["code_1"]) == (700, 300)
    assert figures.in_range_inputs([first, second]) == pytest.approx([0.4, -0.5])
    assert result["power_mw"] == pytest.approx(3.3 * 3)
    assert "overrange_code_1" in result


def test_power_counts_both_supplies():
    time = np.arange(0, 1e-6, STEP)
    waves = {"time": time, "v(avdd)": np.full_like(time, 3.3), "v(dvdd)": np.full_like(time, 1.2),
             "i(vavdd)": np.full_like(time, -2e-3), "i(vdvdd)": np.full_like(time, -0.5e-3)}
    assert figures.average_power_mw(waves, 0.1e-6, 0.9e-6) == pytest.approx(3.3 * 2 + 1.2 * 0.5)


def test_worst_error_of_nothing_fails():
    with pytest.raises(figures.FigureError):
        figures.worst_error([])


# RESIDUES

def residue_waves(sequences):
    """Synthetic stage 1: each sequence is one conversion's residues at the ends of its add phases."""
    time = np.arange(0, 4e-6 * len(sequences), STEP)
    waves = {"time": time, "v(busy)": np.zeros_like(time), "v(c1_fb)": np.zeros_like(time),
             "v(xadc.o1p)": np.full_like(time, 1.5), "v(xadc.o1n)": np.full_like(time, 1.5)}
    for index, residues in enumerate(sequences):
        origin = 4e-6 * index + 0.5e-6
        waves["v(busy)"] += pulse(time, origin, origin + 3.4e-6)
        for cycle, residue in enumerate(residues):
            begin = origin + CLOCK + 3 * CLOCK * cycle
            waves["v(c1_fb)"] += pulse(time, begin, begin + CLOCK)
            held = (time >= begin) & (time < begin + CLOCK)
            waves["v(xadc.o1p)"][held] = 1.5 + residue / 2
            waves["v(xadc.o1n)"][held] = 1.5 - residue / 2
    return waves


def test_gain_error_of_known_gain():
    gain = 2 * (1 + 300e-6)
    positive = [0.008 * gain ** cycle + 0.001 for cycle in range(5)]
    negative = [-0.008 * gain ** cycle + 0.001 for cycle in range(5)]
    for order in ((positive, negative), (negative, positive)):
        result = figures.residue_figures(residue_waves(order))
        assert result["gain_error_ppm"] == pytest.approx(300, rel=1e-3)


def test_gain_error_picks_the_worst_cycle_in_either_order():
    base = [0.008 * 2 ** cycle for cycle in range(5)]
    for bad in (1, 4):
        positive = list(base)
        for cycle in range(bad, 5):
            positive[cycle] *= 1.001
        negative = [-value for value in base]
        error, _ = figures.gain_error_ppm(positive, negative)
        assert error == pytest.approx(500, rel=1e-2)


def test_first_cycle_step_of_known_size_in_either_order():
    for step in (100e-6, -100e-6):
        gains = [2 * (1 + step), 2 * (1 + 300e-6), 2 * (1 + 300e-6), 2 * (1 + 300e-6)]
        positive = [0.004]
        for gain in gains:
            positive.append(positive[-1] * gain)
        negative = [-value for value in positive]
        for order in ((positive, negative), (negative, positive)):
            result = figures.residue_figures(residue_waves(order))
            assert result["first_cycle_step_ppm"] == pytest.approx(abs(step - 300e-6) * 1e6, rel=1e-3)


def test_first_cycle_step_ignores_a_steady_gain_error():
    assert figures.first_cycle_step_ppm([2.001, 2.001, 2.001]) == pytest.approx(0, abs=1e-6)


def test_first_cycle_step_needs_later_cycles():
    with pytest.raises(figures.FigureError):
        figures.first_cycle_step_ppm([2.001])


def shift_common_mode(waves, begin, end, volts):
    inside = (waves["time"] >= begin) & (waves["time"] < end)
    waves["v(xadc.o1p)"][inside] += volts
    waves["v(xadc.o1n)"][inside] += volts


def test_first_conversion_cm_picks_the_worst_clock_in_either_order():
    residues = [0.008 * 2 ** cycle for cycle in range(5)]
    for first, second in ((0.5e-3, 2e-3), (2e-3, 0.5e-3)):
        for conversion in (0, 1):
            waves = residue_waves([residues, [-value for value in residues]])
            origin = 4e-6 * conversion + 0.5e-6
            shift_common_mode(waves, origin + CLOCK, origin + 2 * CLOCK, first)
            shift_common_mode(waves, origin + 3 * CLOCK, origin + 4 * CLOCK, second)
            assert figures.first_conversion_cm_mv(waves) == pytest.approx(2.0, rel=2e-2)


def test_first_conversion_cm_ignores_later_cycles():
    residues = [0.008 * 2 ** cycle for cycle in range(5)]
    waves = residue_waves([residues, [-value for value in residues]])
    shift_common_mode(waves, 0.5e-6 + 6 * CLOCK, 0.5e-6 + 9 * CLOCK, 0.01)
    assert figures.first_conversion_cm_mv(waves) == pytest.approx(0, abs=1e-6)
    result = figures.residue_figures(waves)
    assert result["first_conversion_cm_mv"] == pytest.approx(0, abs=1e-6)


def test_residue_needs_two_conversions():
    with pytest.raises(figures.FigureError):
        figures.residue_figures(residue_waves([[0.008 * 2 ** cycle for cycle in range(5)]]))


def test_offset_sign_includes_quantizer_term():
    lsb = figures.LSB
    for offset_lsb in (0.5, -0.5):
        volts = offset_lsb * lsb
        residues = [figures.ALPHA * volts * 2 ** cycle for cycle in range(5)]
        result = figures.offset_figures(residue_waves([residues]))
        assert result["offset_lsb"] == pytest.approx(offset_lsb + 0.125, abs=1e-6)
        assert result["offset_abs_lsb"] == pytest.approx(abs(offset_lsb + 0.125), abs=1e-6)


def test_offset_stops_before_a_decision():
    volts = 0.02
    residues = [figures.ALPHA * volts * 2 ** cycle for cycle in range(5)]
    assert residues[3] < figures.DOUBLING_LIMIT < residues[4]
    assert figures.input_offset(residues) == pytest.approx(volts)


# RAW FILES

def test_raw_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "a.raw", {"time": time, "v(out)": time * 2, "vsupply#branch": -time})
    waves = read_raw(tmp_path / "a.raw")
    assert waves["v(out)"] == pytest.approx(time * 2)
    assert waves["i(vsupply)"] == pytest.approx(-time)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(b"Title: test\nNo. Variables: 2\nNo. Points: 5\nVariables:\n\t0\ttime\ttime\nBinary:\n\x00")
    with pytest.raises(RawFileError):
        read_raw(path)


def test_truncated_raw_fails(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "a.raw", {"time": time, "v(out)": time})
    content = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "a.raw").write_bytes(content[:-16])
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "a.raw")


def test_missing_vector_fails():
    waves = conversion_waves([500], [0.0])
    del waves["v(code3)"]
    with pytest.raises(figures.FigureError):
        figures.codes_at_done(waves)


def test_command_fails_on_missing_file(tmp_path, capsys):
    assert figures.main(["convert", str(tmp_path / "none.raw")]) == 1
    assert figures.main(["nobench"]) == 2


def mode_waves(codes):
    """Synthetic test-mode run: shorted, plus half reference, minus half reference."""
    waves = conversion_waves(codes, [0.0] * len(codes))
    time = waves["time"]
    for index, name in enumerate(["c0_cm", "c0_tap_pos", "c0_tap_neg"]):
        origin = 7e-6 * index
        waves[f"v({name})"] = pulse(time, origin + 1e-6, origin + 1e-6 + CLOCK)
    return waves


def test_testmodes_scale_the_shorted_code():
    result = figures.testmodes_figures(mode_waves([516, 768, 255]))
    assert result["code_c0_cm"] == 516
    assert result["code_error_max_lsb"] == pytest.approx(1.0)


def test_testmodes_worst_in_either_order():
    assert figures.testmodes_figures(mode_waves([512, 770, 255]))["code_error_max_lsb"] == \
        pytest.approx(2.5)
    assert figures.testmodes_figures(mode_waves([512, 768, 253]))["code_error_max_lsb"] == \
        pytest.approx(2.5)


def test_testmodes_need_one_switch_per_sample():
    waves = mode_waves([512, 768, 255])
    waves["v(c0_cm)"] = np.maximum(waves["v(c0_cm)"], waves["v(c0_tap_pos)"])
    with pytest.raises(figures.FigureError):
        figures.testmodes_figures(waves)


# OPERATING POINT

def test_stepping_fails_the_run():
    for note in ("Note: Starting dynamic gmin stepping", "Note: Starting source stepping",
                 "Note: Transient op started"):
        with pytest.raises(figures.FigureError):
            figures.check_operating_point(f"Circuit: test\n{note}\nNo. of Data Rows : 10\n")
    figures.check_operating_point("Circuit: test\nNo. of Data Rows : 10\n")


def test_command_needs_the_run_log(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "offset.raw", {"time": time, "v(out)": time})
    assert figures.main(["offset", str(tmp_path / "offset.raw")]) == 1


def test_oplog_reports_stepping(tmp_path, capsys):
    (tmp_path / "plain.log").write_text("Circuit: loop\nNo. of Data Rows : 1\n")
    (tmp_path / "stepped.log").write_text("Circuit: loop\nNote: Starting true gmin stepping\n")
    assert figures.main(["oplog", str(tmp_path / "plain.log")]) == 0
    assert "op_stepped = 0" in capsys.readouterr().out
    assert figures.main(["oplog", str(tmp_path / "stepped.log")]) == 0
    assert "op_stepped = 1" in capsys.readouterr().out


def test_oplog_fails_without_a_log(tmp_path):
    (tmp_path / "empty.log").write_text("")
    assert figures.main(["oplog", str(tmp_path / "none.log")]) == 1
    assert figures.main(["oplog", str(tmp_path / "empty.log")]) == 1


def test_testmodes_back_to_back():
    """Start held high: busy rises once and each done begins the next conversion."""
    waves = mode_waves([512, 768, 255])
    time = waves["time"]
    waves["v(busy)"] = np.where(time >= 1e-6, DVDD, 0.0)
    for index, name in enumerate(["c0_cm", "c0_tap_pos", "c0_tap_neg"]):
        origin = 7e-6 * index
        begin = 1e-6 if index == 0 else origin - 1e-6
        waves[f"v({name})"] = pulse(time, begin, begin + CLOCK)
    result = figures.testmodes_figures(waves)
    assert (result["code_c0_cm"], result["code_c0_tap_pos"], result["code_c0_tap_neg"]) == (512, 768, 255)


def test_convert_ignores_a_conversion_without_code():
    waves = conversion_waves([700, 300], [0.4, -0.5])
    time = waves["time"]
    waves["v(c0_in)"] += pulse(time, 14e-6, 14e-6 + CLOCK)
    waves.update({"v(avdd)": np.full_like(time, 3.3), "v(dvdd)": np.full_like(time, DVDD),
                  "i(vavdd)": np.full_like(time, -1e-3), "i(vdvdd)": np.full_like(time, 0.0)})
    result = figures.convert_figures([waves])
    assert result["ideal_1"] == pytest.approx(figures.ideal_code(-0.5))
    assert "code_2" not in result
