from datetime import datetime, timezone

import numpy as np
import pytest

from ctb.plots import (DataError, Row, Run, Value, companion, margin, meets, parse_place, read_ramp, read_values,
                       noise_detail, settle_detail, settle_time, supply_detail, unity_crossing, worst)

HEADER = "row,where,value,unit,netlist\n"


def values(*numbers):
    return [Value("row", f"tt sample {index}", number, "mV", "schematic") for index, number in enumerate(numbers, start=1)]


# worst of a row

@pytest.mark.parametrize("numbers", [(6.29, -6.89), (-6.89, 6.29)])
def test_worst_of_a_two_sided_row_in_both_orders(numbers):
    assert worst(values(*numbers), -12, 12).value == -6.89


@pytest.mark.parametrize("numbers", [(4.07, 3.66), (3.66, 4.07)])
def test_worst_against_a_lone_max_in_both_orders(numbers):
    assert worst(values(*numbers), None, 5).value == 4.07


@pytest.mark.parametrize("numbers", [(61.8, 70.2), (70.2, 61.8)])
def test_worst_against_a_lone_min_in_both_orders(numbers):
    assert worst(values(*numbers), 50, None).value == 61.8


@pytest.mark.parametrize("numbers", [(0.481, 0.485), (0.485, 0.481)])
def test_worst_against_an_uneven_window_in_both_orders(numbers):
    # 0.485 is 0.045 under the top, 0.481 is 0.049 under it
    assert worst(values(*numbers), 0.43, 0.53).value == 0.485


def test_signed_figure_against_a_two_sided_limit():
    assert worst(values(0.0107, -0.0109), -0.1, 0.1).value == -0.0109
    assert margin(-0.0109, -0.1, 0.1) == pytest.approx(0.0891)
    assert meets(-0.0109, -0.1, 0.1)
    assert not meets(-0.15, -0.1, 0.1)
    assert worst(values(0.09, -0.15), -0.1, 0.1).value == -0.15


def test_a_negative_value_does_not_count_as_far_from_a_lone_min():
    assert not meets(-70, 70, None)
    assert worst(values(85, -70), 70, None).value == -70


# values.csv

def test_values_are_read_by_row_in_order():
    rows = read_values(HEADER + "settling,ss_cold ladder=0,4.06583,us,schematic\nsettling,tt ladder=1,2.97,us,schematic\n")
    assert [value.value for value in rows["settling"]] == [4.06583, 2.97]


@pytest.mark.parametrize("text", [
    "row,value,unit,netlist\nsettling,4.06,us,schematic\n",
    "row,where,unit,netlist\nsettling,tt,us,schematic\n",
    "",
])
def test_values_without_a_column_fail(text):
    with pytest.raises(DataError, match="column|line"):
        read_values(text)


@pytest.mark.parametrize("value", ["n/a", "", "4.06 us", "nan", "inf"])
def test_unparsable_values_fail(value):
    with pytest.raises(DataError, match="line 2"):
        read_values(HEADER + f"settling,tt ladder=1,{value},us,schematic\n")


def test_a_short_line_fails():
    with pytest.raises(DataError, match="line 2"):
        read_values(HEADER + "settling,tt ladder=1\n")


# places

def test_places_and_their_run_folders():
    place = parse_place("tt temp=27 vdd=4.5 sample 46")
    assert (place.corner, place.value_of("vdd"), place.sample) == ("tt", "4.5", 46)
    assert place.folder == "tt_temp_27_vdd_4.5_sample_46"
    mean = parse_place("ss_cold temp=-20, mean of 50 samples")
    assert (mean.folder, mean.samples, mean.sample) == ("ss_cold_temp_-20", 50, None)
    assert parse_place("ff_hot ladder=0").folder == "ff_hot_ladder_0"


@pytest.mark.parametrize("text", ["", "tt temp", "tt, of 50 samples"])
def test_garbled_places_fail(text):
    with pytest.raises(DataError):
        parse_place(text)


# largest residual beside a share

def share_run(tmp_path, residuals):
    for sample, residual in enumerate(residuals, start=1):
        folder = tmp_path / "spec" / "trim" / f"tt_temp_27_vdd_4.5_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"within_0p9mv = 1\nresidual_mv = {residual:.4f}\ncode_p = 3\n")
    return Run(tmp_path, "cooltrimbuffer", "", datetime.now(timezone.utc), "PASS", {}, {}, True)


SHARE_ROW = Row("residual_27c", "trim.within_0p9mv", 0.98, None, "", False, "mean")


@pytest.mark.parametrize("residuals, sample", [((0.31, 0.44), 2), ((0.44, 0.31), 1)])
def test_largest_residual_in_both_orders(tmp_path, residuals, sample):
    share = Value("residual_27c", "tt temp=27 vdd=4.5, mean of 2 samples", 1.0, "", "schematic")
    largest, place = companion(share_run(tmp_path, residuals), SHARE_ROW, [share])
    assert (largest, place.sample) == (0.44, sample)


def test_a_share_that_the_samples_do_not_give_fails(tmp_path):
    share = Value("residual_27c", "tt temp=27 vdd=4.5, mean of 2 samples", 0.5, "", "schematic")
    with pytest.raises(DataError, match="2 of 2"):
        companion(share_run(tmp_path, (0.31, 0.44)), SHARE_ROW, [share])


def test_a_missing_sample_fails(tmp_path):
    share = Value("residual_27c", "tt temp=27 vdd=4.5, mean of 3 samples", 1.0, "", "schematic")
    with pytest.raises(DataError, match="sample_3"):
        companion(share_run(tmp_path, (0.31, 0.44)), SHARE_ROW, [share])


# place of the largest supply current

SUPPLY_LOG = """supply current 24.8273 uA at INP 0.2 V, codes 0 / 0
supply_late         =  -2.533430e-05 from=  4.900000e-05 to=  5.000000e-05
supply current 25.3343 uA at INP 0.2 V, codes -31 / -31
iq_ua = 25.3343
iq_inp_v = 0.2
iq_code_p = -31
iq_code_n = -31
"""
SUPPLY_ROW = Row("quiescent", "supply.iq_ua", None, 24, "uA", False, None)


def supply_run(tmp_path, log):
    folder = tmp_path / "spec" / "supply" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    return Run(tmp_path, "cooltrimbuffer", "", datetime.now(timezone.utc), "PASS", {}, {}, True)


def supply_value(number=25.3343):
    return Value("quiescent", "tt", number, "uA", "schematic")


@pytest.mark.parametrize("log, words", [
    (SUPPLY_LOG, "tt, INP 0.2 V, codes -31 / -31"),
    (SUPPLY_LOG.replace("iq_inp_v = 0.2", "iq_inp_v = 4.8").replace("iq_code_p = -31", "iq_code_p = 31")
     .replace("iq_code_n = -31", "iq_code_n = 0"), "tt, INP 4.8 V, codes +31 / 0"),
])
def test_place_of_the_largest_supply_current(tmp_path, log, words):
    assert supply_detail(supply_run(tmp_path, log), SUPPLY_ROW, supply_value()) == words


@pytest.mark.parametrize("name", ["iq_ua", "iq_inp_v", "iq_code_p", "iq_code_n"])
def test_a_supply_log_without_a_line_fails(tmp_path, name):
    log = "".join(line for line in SUPPLY_LOG.splitlines(keepends=True) if not line.startswith(name + " "))
    with pytest.raises(DataError, match=name):
        supply_detail(supply_run(tmp_path, log), SUPPLY_ROW, supply_value())


@pytest.mark.parametrize("line, garbled", [
    ("iq_ua = 25.3343", "iq_ua = 25.33.43"),
    ("iq_inp_v = 0.2", "iq_inp_v = 0.2 V"),
    ("iq_code_p = -31", "iq_code_p = -3l"),
    ("iq_code_n = -31", "iq_code_n = -30.5"),
    ("iq_inp_v = 0.2", "iq_inp_v = nan"),
])
def test_a_garbled_supply_log_fails(tmp_path, line, garbled):
    with pytest.raises(DataError):
        supply_detail(supply_run(tmp_path, SUPPLY_LOG.replace(line, garbled)), SUPPLY_ROW, supply_value())


def test_a_supply_log_of_another_worst_value_fails(tmp_path):
    with pytest.raises(DataError, match="worst value 25.1"):
        supply_detail(supply_run(tmp_path, SUPPLY_LOG), SUPPLY_ROW, supply_value(25.1))


def test_a_missing_supply_log_fails(tmp_path):
    run = Run(tmp_path, "cooltrimbuffer", "", datetime.now(timezone.utc), "PASS", {}, {}, True)
    with pytest.raises(DataError, match="can't be read"):
        supply_detail(run, SUPPLY_ROW, supply_value())


# conditions of the noise and settle figures

NOISE_LOG = """output_uvrms = 114.501
noise_inp_v = 2.75
noise_vdd_v = 5.5
noise_code_p = 0
noise_code_n = 0
"""
NOISE_ROW = Row("noise", "noise.output_uvrms", None, 120, "uVrms", True, None)
SETTLE_LOG = """vsw_v = 2.31
settle_code_p = 31
settle_code_n = -31
time_us = 3.1975
time_us = 2.3685
ringing_mv = 1.29747
ringing_mv = 7.78915
ringing_mv = 2.43084
"""
RINGING_ROW = Row("ringing", "settle.ringing_mv", None, 10, "mV", False, None)


def bench_run(tmp_path, bench, folder, log):
    path = tmp_path / "spec" / bench / folder
    path.mkdir(parents=True)
    (path / "run.log").write_text(log)
    return Run(tmp_path, "cooltrimbuffer", "", datetime.now(timezone.utc), "PASS", {}, {}, True)


@pytest.mark.parametrize("log, words", [
    (NOISE_LOG, "ff_hot, INP VDD/2, codes 0 / 0"),
    (NOISE_LOG.replace("noise_inp_v = 2.75", "noise_inp_v = 5").replace("noise_code_n = 0", "noise_code_n = -11"),
     "ff_hot, INP 5 V, codes 0 / -11"),
])
def test_input_level_and_codes_of_the_noise_figure(tmp_path, log, words):
    run = bench_run(tmp_path, "noise", "ff_hot", log)
    assert noise_detail(run, NOISE_ROW, Value("noise", "ff_hot", 114.501, "uVrms", "schematic")) == words


@pytest.mark.parametrize("name", ["output_uvrms", "noise_inp_v", "noise_vdd_v", "noise_code_p", "noise_code_n"])
def test_a_noise_log_without_a_line_fails(tmp_path, name):
    log = "".join(line for line in NOISE_LOG.splitlines(keepends=True) if not line.startswith(name + " "))
    run = bench_run(tmp_path, "noise", "ff_hot", log)
    with pytest.raises(DataError, match=name):
        noise_detail(run, NOISE_ROW, Value("noise", "ff_hot", 114.501, "uVrms", "schematic"))


def test_codes_of_the_worst_ringing(tmp_path):
    run = bench_run(tmp_path, "settle", "tt_ladder_0", SETTLE_LOG)
    value = Value("ringing", "tt ladder=0", 7.78915, "mV", "schematic")
    assert settle_detail(run, RINGING_ROW, value) == "tt, 10 pF, codes +31 / -31"


@pytest.mark.parametrize("log, number, message", [
    (SETTLE_LOG, 8.43989, "worst value 8.43989"),
    (SETTLE_LOG.replace("ringing_mv = 7.78915", "time_us = 7.78915"), 7.78915, "as ringing_mv"),
    (SETTLE_LOG.replace("settle_code_n = -31", "settle_code_n = -30.5"), 7.78915, "whole numbers"),
    (SETTLE_LOG.replace("settle_code_p = 31\n", ""), 7.78915, "settle_code_p"),
])
def test_a_settle_log_that_does_not_hold_the_figure_fails(tmp_path, log, number, message):
    run = bench_run(tmp_path, "settle", "tt_ladder_0", log)
    with pytest.raises(DataError, match=message):
        settle_detail(run, RINGING_ROW, Value("ringing", "tt ladder=0", number, "mV", "schematic"))


def test_a_settle_log_of_another_load_fails(tmp_path):
    run = bench_run(tmp_path, "settle", "tt_ladder_1", SETTLE_LOG)
    with pytest.raises(DataError, match="can't be read"):
        settle_detail(run, RINGING_ROW, Value("ringing", "tt ladder=0", 7.78915, "mV", "schematic"))


def test_a_supply_log_that_prints_its_current_twice_fails(tmp_path):
    with pytest.raises(DataError, match="should print iq_ua once"):
        supply_detail(supply_run(tmp_path, SUPPLY_LOG + "iq_ua = 25.3343\n"), SUPPLY_ROW, supply_value())


def test_a_noise_log_that_prints_its_figure_twice_fails(tmp_path):
    run = bench_run(tmp_path, "noise", "ff_hot", NOISE_LOG + "output_uvrms = 114.501\n")
    with pytest.raises(DataError, match="should print output_uvrms once"):
        noise_detail(run, NOISE_ROW, Value("noise", "ff_hot", 114.501, "uVrms", "schematic"))


# settling and loop gain, as the decks measure them

@pytest.mark.parametrize("direction", [1, -1])
def test_settling_of_a_known_exponential(direction):
    time = np.arange(0, 40e-6, 10e-9)
    tau = 0.5e-6
    start = 10e-6
    output = 0.2 + direction * np.where(time > start, 1 - np.exp(-(time - start) / tau), 0)
    measured, final = settle_time(time, output, start)
    # 1 V to 2 mV takes tau ln(500)
    assert measured == pytest.approx(tau * np.log(500), abs=20e-9)
    assert final == pytest.approx(0.2 + direction, abs=1e-9)


def test_unity_crossing_of_one_pole():
    frequency = np.logspace(-5, 9, 561)
    loop = 1e7 / (1 + 1j * frequency / 0.1)
    unity, phase_margin = unity_crossing(frequency, 20 * np.log10(np.abs(loop)), np.degrees(np.angle(loop)))
    assert unity == pytest.approx(1e6, rel=0.01)
    assert phase_margin == pytest.approx(90, abs=0.1)


def test_a_loop_gain_below_unity_at_dc_fails():
    frequency = np.logspace(0, 6, 7)
    with pytest.raises(DataError):
        unity_crossing(frequency, -np.ones(7), -90 * np.ones(7))


# ramp table

def ramp_text(levels=1024, header="level,input_v,worst_27c_mv,worst_m20c_mv,worst_85c_mv"):
    lines = [header] + [f"{level},{0.2 + level * 0.0045:.4f},0.4,0.9,0.8" for level in range(levels)]
    return "\n".join(lines) + "\n"


def test_a_whole_ramp_is_read(tmp_path):
    path = tmp_path / "levels.csv"
    path.write_text(ramp_text())
    assert read_ramp(path)["worst_m20c_mv"][1023] == 0.9


@pytest.mark.parametrize("text", [
    ramp_text(levels=1000),
    ramp_text(header="level,input_v,worst_27c_mv,worst_85c_mv,worst_m20c_mv"),
    ramp_text().replace("0.9,0.8\n", "0.9,x\n", 1),
])
def test_a_short_or_garbled_ramp_fails(tmp_path, text):
    path = tmp_path / "levels.csv"
    path.write_text(text)
    with pytest.raises(DataError):
        read_ramp(path)


def test_a_missing_ramp_fails(tmp_path):
    with pytest.raises(DataError, match="can't be read"):
        read_ramp(tmp_path / "levels.csv")
