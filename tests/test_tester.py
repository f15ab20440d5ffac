import json
import math
from pathlib import Path

import numpy as np
import pytest

from pintail import tester
from pintail.model import ELECTRON, enc_e, load_params, peak_gain

CASES = Path(__file__).parent / "cases" / "tester"
UNIT = 10.95e-15
SPACING = 16 * 25e-9
FIRST_STROBE = 617.5e-9


def heights_for(gain, offset=0.0, vinj=0.5, charge_factor=1.0):
    """Noiseless per-code heights in volts: gain in mV/fC over the true injected charge."""
    charges_fc = np.arange(8) * UNIT * vinj * charge_factor * 1e15
    return offset + 1e-3 * gain * charges_fc


def record_text(heights, passes=2, noise=0.0, seed=1, die="W01-D01", vinj=0.5, period=16,
                test_capacitance=10e-12, baseline=0.63, sign=-1, extra_header=""):
    """A record whose pulses have the given mean heights, with seeded gaussian noise in volts."""
    rng = np.random.default_rng(seed)
    lines = [f"# die = {die}", f"# vinj = {vinj}", f"# period = {period}",
             f"# test_capacitance = {test_capacitance}"]
    lines += extra_header.splitlines()
    lines.append("# time code sample")
    for strobe in range(8 * passes):
        code = strobe % 8
        time = FIRST_STROBE + strobe * period * 25e-9
        sample = baseline + sign * heights[code] + noise * rng.standard_normal()
        lines.append(f"{time:.6e} {code} {sample:.9f}")
    return "\n".join(lines) + "\n"


def judged(text, factor=1.0):
    return tester.judge(tester.parse_record(text), factor)


def write(tmp_path, text, name="die.rec"):
    path = tmp_path / name
    path.write_text(text)
    return path


def noise_volts(enc_electrons, gain):
    return enc_electrons * ELECTRON * 1e15 * 1e-3 * gain


def enc_bound(passes, sigmas=4):
    """The pooled standard deviation over 8 codes has dof = 8 (passes - 1) and a relative standard
    error of 1/sqrt(2 dof); the tests allow four of those."""
    return sigmas / math.sqrt(2 * 8 * (passes - 1))


# pulses with known answers


def test_exact_gain_and_offset():
    result = judged(record_text(heights_for(12.5), baseline=0.63))
    assert result["gain_mv_per_fc"] == pytest.approx(12.5, rel=1e-6)
    assert result["offset_v"] == pytest.approx(0.63, abs=1e-8)
    assert result["enc_e"] == pytest.approx(0, abs=0.1)
    assert result["step_nonlinearity_pct"] == pytest.approx(0, abs=1e-4)
    step_mv = 12.5 * UNIT * 0.5 * 1e15
    assert result["steps_mv"] == pytest.approx([step_mv] * 7, abs=1e-4)
    assert result["passes"] == 2
    assert result["good"] and result["flags"] == []


def test_gain_follows_vinj_of_the_header():
    result = judged(record_text(heights_for(12.5, vinj=0.4), vinj=0.4))
    assert result["gain_mv_per_fc"] == pytest.approx(12.5, rel=1e-6)


def test_positive_pulses_give_a_negative_gain_and_are_flagged():
    result = judged(record_text(heights_for(12.5), sign=+1))
    assert result["gain_mv_per_fc"] == pytest.approx(-12.5, rel=1e-6)
    assert any(flag.startswith("gain") for flag in result["flags"])
    assert any("not rising" in flag for flag in result["flags"])


def test_baseline_is_the_code_zero_level():
    result = judged(record_text(heights_for(12.5), baseline=0.71))
    assert result["baseline_v"] == pytest.approx(0.71, abs=1e-9)
    assert result["offset_v"] == pytest.approx(0.71, abs=1e-8)
    assert result["gain_mv_per_fc"] == pytest.approx(12.5, rel=1e-6)


def test_offset_is_the_fitted_level_at_zero_charge():
    heights = heights_for(12.5, offset=0.012)
    heights[0] = 0.0
    result = judged(record_text(heights, baseline=0.63))

    # Over codes 0 to 7 a lone point at code 0 moves the intercept by 5/12 of its own deviation
    # and the slope by -1/12 of it per code.
    assert result["offset_v"] == pytest.approx(0.63 - 0.012 * 7 / 12, abs=1e-9)
    step_fc = UNIT * 0.5 * 1e15
    assert result["gain_mv_per_fc"] == pytest.approx(12.5 + 12 / 12 / step_fc, rel=1e-6)


def test_extra_header_keys_and_blank_lines_are_accepted():
    text = record_text(heights_for(12.5), extra_header="# source = bench\n# corner = tt")
    text = text.replace("\n# time", "\n\n# time")
    result = judged(text)
    assert result["gain_mv_per_fc"] == pytest.approx(12.5, rel=1e-6)


# model-generated records with known noise


@pytest.mark.parametrize("seed", [1, 2, 3, 4, 5])
def test_enc_of_a_model_record_within_its_statistical_error(seed):
    passes, gain = 100, 12.5
    expected = enc_e(load_params(), 10e-12)
    text = record_text(heights_for(gain), passes=passes, noise=noise_volts(expected, gain), seed=seed)
    result = judged(text)
    assert result["enc_e"] == pytest.approx(expected, rel=enc_bound(passes))
    assert result["gain_mv_per_fc"] == pytest.approx(gain, rel=0.01)


def test_enc_of_ten_passes():
    gain, expected = 12.5, 1000
    text = record_text(heights_for(gain), passes=10, noise=noise_volts(expected, gain), seed=7)
    result = judged(text)
    assert result["enc_e"] == pytest.approx(expected, rel=enc_bound(10))


def test_one_pass_is_flagged_for_enc_not_measured():
    result = judged(record_text(heights_for(12.5), passes=1))
    assert result["enc_e"] is None
    assert result["flags"] == ["ENC not measured: one pass, and the spread needs two or more"]


# injected-charge factor


def test_cap_high_die_is_judged_right_with_its_factor():
    passes, gain, enc = 400, 12.0, 1650
    text = record_text(heights_for(gain, charge_factor=1.2), passes=passes, noise=noise_volts(enc, gain))
    right = judged(text, 1.2)
    assert right["gain_mv_per_fc"] == pytest.approx(gain, rel=0.01)
    assert right["enc_e"] == pytest.approx(enc, rel=enc_bound(passes))
    assert any(flag.startswith("ENC") for flag in right["flags"])

    wrong = judged(text, 1.0)
    assert wrong["gain_mv_per_fc"] == pytest.approx(1.2 * right["gain_mv_per_fc"], rel=1e-9)
    assert wrong["enc_e"] == pytest.approx(right["enc_e"] / 1.2, rel=1e-9)
    assert wrong["good"]


def test_cap_low_die_is_judged_right_with_its_factor():
    passes, gain, enc = 400, 11.0, 1000
    text = record_text(heights_for(gain, charge_factor=0.8), passes=passes, noise=noise_volts(enc, gain))
    right = judged(text, 0.8)
    assert right["gain_mv_per_fc"] == pytest.approx(gain, rel=0.01)
    assert right["enc_e"] == pytest.approx(enc, rel=enc_bound(passes))
    assert right["good"]

    wrong = judged(text, 1.0)
    assert wrong["gain_mv_per_fc"] == pytest.approx(0.8 * right["gain_mv_per_fc"], rel=1e-9)
    assert wrong["enc_e"] == pytest.approx(right["enc_e"] / 0.8, rel=1e-9)
    assert [flag for flag in wrong["flags"] if flag.startswith("gain")]


def test_factor_must_be_positive():
    with pytest.raises(ValueError):
        judged(record_text(heights_for(12.5)), 0.0)


# ENC limit at the test capacitance


def test_enc_limit_is_referred_through_the_model():
    params = load_params()
    expected = 1500 * enc_e(params, 1e-12) / enc_e(params, 10e-12)
    assert tester.enc_limit(1e-12) == pytest.approx(expected, rel=1e-12)
    assert tester.enc_limit(10e-12) == pytest.approx(1500, rel=1e-12)


def test_no_strip_record_is_flagged_where_ten_picofarads_is_not():
    limit = tester.enc_limit(1e-12)
    assert limit < 1500
    passes, gain, enc = 100, 12.5, (limit + 1500) / 2
    bare = record_text(heights_for(gain), passes=passes, noise=noise_volts(enc, gain), test_capacitance=1e-12)
    strip = bare.replace("# test_capacitance = 1e-12", "# test_capacitance = 1e-11")
    assert strip != bare

    bare_result, strip_result = judged(bare), judged(strip)
    assert bare_result["enc_e"] == pytest.approx(strip_result["enc_e"], rel=1e-12)
    assert bare_result["enc_e"] < 1500
    assert [flag for flag in bare_result["flags"] if flag.startswith("ENC")]
    assert strip_result["good"]


# gain window, steps and linearity


@pytest.mark.parametrize("gain, good", [(10.0, False), (10.5, True), (15.5, True), (16.0, False)])
def test_gain_window(gain, good):
    result = judged(record_text(heights_for(gain)))
    assert result["good"] is good
    if not good:
        assert result["flags"] == [f"gain {gain:.2f} mV/fC outside 10.40 to 15.60 mV/fC"]


def test_gain_window_constant():
    assert tester.GAIN_WINDOW == pytest.approx((10.40, 15.60), abs=0.005)


def test_gain_window_at_ten_picofarads_is_not_referred():
    assert tester.gain_window(10e-12) == pytest.approx(tester.GAIN_WINDOW, rel=1e-12)
    result = judged(record_text(heights_for(12.5), test_capacitance=10e-12))
    assert result["gain_window_mv_per_fc"] == pytest.approx(list(tester.GAIN_WINDOW), rel=1e-12)


def test_gain_window_is_referred_through_the_model():
    params = load_params()
    scale = peak_gain(params, 1e-12) / peak_gain(params, 10e-12)

    # the peak per charge falls with the strip, by a few percent from 1 to 10 pF
    assert 1.01 < scale < 1.1
    low, high = tester.gain_window(1e-12)
    assert (low, high) == pytest.approx((10.40 * scale, 15.60 * scale), rel=1e-3)
    assert tester.gain_window(20e-12)[0] < tester.GAIN_WINDOW[0]


# Gains half a percent either side of each edge of the window at 1 pF; those marked True would
# be judged the other way against the unreferred window.
@pytest.mark.parametrize("edge, share, good, flips", [(0, 0.995, False, True), (0, 1.005, True, False),
                                                      (1, 0.995, True, True), (1, 1.005, False, False)])
def test_bare_wafer_record_against_the_referred_window(edge, share, good, flips):
    window = tester.gain_window(1e-12)
    gain = window[edge] * share
    unreferred = tester.GAIN_WINDOW[0] <= gain <= tester.GAIN_WINDOW[1]
    assert (unreferred != good) is flips

    result = judged(record_text(heights_for(gain), test_capacitance=1e-12))
    assert result["gain_mv_per_fc"] == pytest.approx(gain, rel=1e-6)
    assert result["good"] is good
    if not good:
        assert result["flags"] == [f"gain {gain:.2f} mV/fC outside {window[0]:.2f} to {window[1]:.2f} mV/fC"]


def bumped(first, second, first_code=2, second_code=5, gain=12.5):
    """Heights with second-difference bumps, which leave the fitted line where it was; a bump of
    amplitude a at code k moves that code by -2a and its neighbours by +a."""
    heights = heights_for(gain)
    for amplitude, code in ((first, first_code), (second, second_code)):
        heights[code - 1:code + 2] += amplitude * np.array([1.0, -2.0, 1.0])
    return heights, heights_for(gain)[7]


@pytest.mark.parametrize("first, second, worst", [(0.006, 0.005, 2), (0.005, 0.006, 5)])
def test_worst_step_nonlinearity_in_both_orders(first, second, worst):
    heights, fullscale = bumped(first, second)
    result = judged(record_text(heights))
    assert result["worst_code"] == worst
    assert result["step_nonlinearity_pct"] == pytest.approx(100 * 2 * max(first, second) / fullscale, rel=1e-6)
    assert result["flags"] == [f"step nonlinearity {result['step_nonlinearity_pct']:.2f}% of full scale "
                               f"at code {worst}, above 2%"]


@pytest.mark.parametrize("first, second", [(0.004, 0.0), (0.0, -0.004)])
def test_step_nonlinearity_under_two_percent_passes(first, second):
    heights, fullscale = bumped(first, second)
    result = judged(record_text(heights))
    assert result["step_nonlinearity_pct"] == pytest.approx(100 * 0.008 / fullscale, rel=1e-6)
    assert 1.0 < result["step_nonlinearity_pct"] < 2.0
    assert result["good"]


def test_non_rising_code_is_flagged():
    heights = heights_for(12.5)
    heights[3], heights[4] = heights[4], heights[3]
    result = judged(record_text(heights))
    assert "code 4 not rising: -68.44 mV over code 3" in result["flags"]
    assert not [flag for flag in result["flags"] if flag.startswith("code 3")]


@pytest.mark.parametrize("codes", [(2, 6), (6, 2)])
def test_every_non_rising_code_is_listed(codes):
    heights = heights_for(12.5)
    for code in codes:
        heights[code] = heights[code - 1] - 0.001
    flags = judged(record_text(heights))["flags"]
    for code in codes:
        assert f"code {code} not rising: -1.00 mV over code {code - 1}" in flags


def test_missing_code_is_flagged():
    heights = heights_for(12.5)
    heights[5:] -= 0.7 * (heights[5] - heights[4])
    flags = judged(record_text(heights))["flags"]
    assert [flag for flag in flags if flag.startswith("code 5 missing")]
    assert not [flag for flag in flags if flag.startswith("code 6")]


def test_failing_channel_lists_every_reason():
    heights = heights_for(9.0)
    heights[6] = heights[5] - 0.02
    result = judged(record_text(heights, passes=3, noise=noise_volts(3000, 9.0)))
    reasons = [flag.split()[0] for flag in result["flags"]]
    assert reasons.count("gain") == 1
    assert reasons.count("ENC") == 1
    assert reasons.count("step") == 1
    assert "code 6 not rising" in " ".join(result["flags"])
    assert not result["good"]


# swapped edges, truncated and garbled records


GOOD = record_text(heights_for(12.5))


def data_lines(text):
    lines = text.splitlines()
    first = next(index for index, line in enumerate(lines) if not line.startswith("#"))
    return lines, first


def swap_lines(text, a, b):
    lines, first = data_lines(text)
    lines[first + a], lines[first + b] = lines[first + b], lines[first + a]
    return "\n".join(lines) + "\n"


def swap_field(text, a, b, column):
    lines, first = data_lines(text)
    fields_a, fields_b = lines[first + a].split(), lines[first + b].split()
    fields_a[column], fields_b[column] = fields_b[column], fields_a[column]
    lines[first + a], lines[first + b] = " ".join(fields_a), " ".join(fields_b)
    return "\n".join(lines) + "\n"


def swap_times(text, a, b):
    return swap_field(text, a, b, 0)


def swap_codes(text, a, b):
    return swap_field(text, a, b, 1)


def edit_line(text, index, change):
    lines, first = data_lines(text)
    lines[first + index] = change(lines[first + index])
    return "\n".join(lines) + "\n"


def set_field(text, index, field, value):
    def change(line):
        fields = line.split()
        fields[field] = value
        return " ".join(fields)
    return edit_line(text, index, change)


HEADER_LINES = 5

GARBLED = {
    "codes swapped": (swap_codes(GOOD, 3, 4), 9, "strobes out of order, code 4 where 3 is due"),
    "codes swapped in the second pass": (swap_codes(GOOD, 10, 11), 16, "code 3 where 2 is due"),
    "strobe lines swapped": (swap_lines(GOOD, 5, 6), 11, "strobes out of order, code 6 where 5 is due"),
    "strobe times swapped": (swap_times(GOOD, 5, 6), 12, "does not rise after the line before"),
    "strobe a clock late": (set_field(GOOD, 4, 0, f"{FIRST_STROBE + 4 * SPACING + 25e-9:.6e}"), 10,
                            "strobe 425.0 ns after the one before, 400 ns expected"),
    "period of the header wrong": (GOOD.replace("# period = 16", "# period = 20"), 7,
                                   "strobe 400.0 ns after the one before, 500 ns expected"),
    "first code not zero": (edit_line(GOOD, 0, lambda line: line.replace(" 0 ", " 1 ")), 6,
                            "code 1 where 0 is due"),
    "last pass stops at code 5": ("\n".join(GOOD.splitlines()[:-2]) + "\n", 19,
                                  "truncated, the last pass stops at code 5"),
    "one pass stops at code 6": ("\n".join(GOOD.splitlines()[:HEADER_LINES + 7]) + "\n", 12,
                                 "truncated, the last pass stops at code 6"),
    "line with a missing field": (edit_line(GOOD, 12, lambda line: " ".join(line.split()[:2])), 18,
                                  "2 fields, 3 expected"),
    "line with an extra field": (edit_line(GOOD, 12, lambda line: line + " 1"), 18, "4 fields, 3 expected"),
    "sample not a number": (set_field(GOOD, 7, 2, "0.6x1"), 13, "sample is not a number: '0.6x1'"),
    "sample nan": (set_field(GOOD, 7, 2, "nan"), 13, "sample is not finite"),
    "time not a number": (set_field(GOOD, 2, 0, "t1"), 8, "time is not a number"),
    "code eight": (set_field(GOOD, 1, 1, "8"), 7, "code '8' is not one of 0 to 7"),
    "code negative": (set_field(GOOD, 1, 1, "-1"), 7, "code '-1' is not one of 0 to 7"),
    "code not whole": (set_field(GOOD, 1, 1, "1.5"), 7, "code '1.5' is not one of 0 to 7"),
    "code a word": (set_field(GOOD, 1, 1, "one"), 7, "code is not a number"),
    "header after data": (edit_line(GOOD, 9, lambda line: "# vinj = 0.5"), 15, "header line after the first data line"),
    "header key twice": (GOOD.replace("# period = 16", "# period = 16\n# vinj = 0.5"), 4, "'vinj' given twice"),
    "period not a number": (GOOD.replace("# period = 16", "# period = sixteen"), 3, "period is not a number"),
    "period too short": (GOOD.replace("# period = 16", "# period = 8"), 3, "16 or more"),
    "vinj negative": (GOOD.replace("# vinj = 0.5", "# vinj = -0.5"), 2, "vinj must be positive"),
    "capacitance empty": (GOOD.replace("# test_capacitance = 1e-11", "# test_capacitance ="), 4,
                          "test_capacitance is not a number"),
}

MISSING = {
    "vinj missing": (GOOD.replace("# vinj = 0.5\n", ""), "header key 'vinj' missing"),
    "die missing": (GOOD.replace("# die = W01-D01\n", ""), "header key 'die' missing"),
    "capacitance missing": (GOOD.replace("# test_capacitance = 1e-11\n", ""), "'test_capacitance' missing"),
    "no data lines": ("\n".join(GOOD.splitlines()[:HEADER_LINES]) + "\n", "no data lines"),
    "empty file": ("", "missing"),
}


def test_good_record_reads():
    record = tester.parse_record(GOOD, "die.rec")
    assert record.passes == 2 and record.die == "W01-D01" and record.period == 16
    assert record.test_capacitance == pytest.approx(10e-12)


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_record_fails_with_its_line(case):
    text, line, message = GARBLED[case]
    assert text != GOOD
    with pytest.raises(tester.RecordError, match=f"^die.rec:{line}: .*") as error:
        tester.parse_record(text, "die.rec")
    assert message in str(error.value)


@pytest.mark.parametrize("case", sorted(MISSING))
def test_incomplete_record_fails(case):
    text, message = MISSING[case]
    with pytest.raises(tester.RecordError, match="^die.rec") as error:
        tester.parse_record(text, "die.rec")
    assert message in str(error.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(tester.RecordError, match="cannot be read"):
        tester.read_record(tmp_path / "absent.rec")


# command line


def test_command_line_good_die(tmp_path, capsys):
    path = write(tmp_path, GOOD)
    assert tester.main([str(path), "--charge-factor", "1"]) == 0
    out = capsys.readouterr().out
    assert out.startswith("die W01-D01: good\n")
    assert "gain         12.500 mV/fC" in out


def test_command_line_json_and_flagged_die(tmp_path, capsys):
    good = write(tmp_path, GOOD, "good.rec")
    low = write(tmp_path, record_text(heights_for(9.0), die="W01-D02"), "low.rec")
    assert tester.main([str(good), str(low), "--charge-factor", "1", "--json"]) == 1
    results = json.loads(capsys.readouterr().out)
    assert [result["die"] for result in results] == ["W01-D01", "W01-D02"]
    assert [result["good"] for result in results] == [True, False]
    assert results[1]["gain_mv_per_fc"] == pytest.approx(9.0, rel=1e-6)


def test_command_line_factor_table(tmp_path, capsys):
    high = write(tmp_path, record_text(heights_for(12.0, charge_factor=1.2), die="W02-D07"), "high.rec")
    low = write(tmp_path, record_text(heights_for(12.0, charge_factor=0.8), die="W02-D08"), "low.rec")
    table = write(tmp_path, "# die factor\nW02-D07 1.2\nW02-D08 0.8  # monitor\n", "factors.txt")
    assert tester.main([str(high), str(low), "--factor-table", str(table), "--json"]) == 0
    results = json.loads(capsys.readouterr().out)
    assert [result["charge_factor"] for result in results] == [1.2, 0.8]
    assert [result["gain_mv_per_fc"] for result in results] == pytest.approx([12.0, 12.0], rel=1e-6)


@pytest.mark.parametrize("table", ["W02-D07 1.2\n", "W02-D07 1.2\nW02-D08\n", "W02-D07 1.2\nW02-D08 high\n",
                                   "W02-D07 1.2\nW02-D08 0\n", "W02-D08 1.2\nW02-D08 0.8\n"])
def test_command_line_bad_factor_table_leaves_no_report(tmp_path, capsys, table):
    high = write(tmp_path, record_text(heights_for(12.0), die="W02-D07"), "high.rec")
    low = write(tmp_path, record_text(heights_for(12.0), die="W02-D08"), "low.rec")
    path = write(tmp_path, table, "factors.txt")
    output = tmp_path / "report.json"
    assert tester.main([str(high), str(low), "--factor-table", str(path), "--json", "--output", str(output)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "factors.txt" in captured.err
    assert not output.exists()


@pytest.mark.parametrize("case", ["codes swapped", "last pass stops at code 5", "sample not a number"])
def test_command_line_bad_record_leaves_no_report(tmp_path, capsys, case):
    good = write(tmp_path, GOOD, "good.rec")
    bad = write(tmp_path, GARBLED[case][0], "bad.rec")
    output = tmp_path / "report.txt"
    assert tester.main([str(good), str(bad), "--charge-factor", "1", "--output", str(output)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"tester: {bad}:{GARBLED[case][1]}: ")
    assert not output.exists()
    assert sorted(path.name for path in tmp_path.iterdir()) == ["bad.rec", "good.rec"]


def test_command_line_output_file(tmp_path, capsys):
    path = write(tmp_path, GOOD)
    output = tmp_path / "report.txt"
    assert tester.main([str(path), "--charge-factor", "1", "--output", str(output)]) == 0
    assert capsys.readouterr().out == ""
    assert output.read_text().startswith("die W01-D01: good\n")


@pytest.mark.parametrize("arguments", [[], ["--charge-factor", "1"], ["die.rec"],
                                       ["die.rec", "--charge-factor", "1", "--factor-table", "t.txt"]])
def test_command_line_usage(arguments):
    with pytest.raises(SystemExit) as error:
        tester.main(arguments)
    assert error.value.code == 2


def test_command_line_factor_not_positive(tmp_path, capsys):
    path = write(tmp_path, GOOD)
    assert tester.main([str(path), "--charge-factor", "-1"]) == 2
    assert "charge factor must be positive" in capsys.readouterr().err


# record of the transistor channel

TRANSISTOR_RECORD = CASES / "testmode_tt.rec"


def transistor_result():
    return tester.judge(tester.read_record(TRANSISTOR_RECORD), 1.0)


def test_transistor_record_reads():
    record = tester.read_record(TRANSISTOR_RECORD)
    assert record.passes == 2
    assert (record.die, record.period, record.vinj) == ("tt-bench", 32, 0.5)
    assert record.test_capacitance == pytest.approx(10e-12)


def test_transistor_record_gain_offset_and_steps():
    result = transistor_result()
    assert result["gain_mv_per_fc"] == pytest.approx(12.94, abs=0.02)
    assert result["offset_v"] == pytest.approx(0.6566, abs=0.0005)
    assert result["steps_mv"] == pytest.approx([71.13, 70.88, 71.20, 74.23, 70.40, 68.80, 66.33], abs=0.05)
    assert result["step_nonlinearity_pct"] == pytest.approx(0.78, abs=0.02)
    assert result["worst_code"] == 7
    assert result["good"]

    # the pulse bench at tt gives 49.7 mV for 1 MIP at 10 pF, which is 12.92 mV/fC
    assert result["gain_mv_per_fc"] == pytest.approx(49.7 / 3.845, rel=0.02)


def test_transistor_record_repeats_outside_code_zero():
    record = tester.read_record(TRANSISTOR_RECORD)
    for code in range(1, 8):
        samples = record.samples[record.codes == code]
        assert np.ptp(samples) < 0.15e-3


def test_transistor_record_enc_near_zero():
    assert transistor_result()["enc_e"] < 50


def test_transistor_record_on_the_command_line(capsys):
    assert tester.main([str(TRANSISTOR_RECORD), "--charge-factor", "1"]) == 0
    assert capsys.readouterr().out.startswith("die tt-bench: good\n")
