# ==============================================================================
# test_measure.py       Known answers for the converter figures
# ==============================================================================

import numpy as np
import pytest

from casvet import measure
from casvet.measure import MeasurementError


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
COUNT = 64
CHOP = np.where(np.arange(COUNT) % 2 == 0, 1.0, -1.0)


def residues(seed=5, span=4e-3):
    return span / 2 * np.random.default_rng(seed).uniform(-1, 1, COUNT)


@pytest.mark.parametrize("gain", [2.0, 1.0, -2.0])
def test_stage_gain_recovers_the_gain(gain):
    stage_input = residues()
    output = gain * stage_input + 0.02 + 5e-3 * CHOP
    assert measure.stage_gain(output, stage_input, CHOP, "stage") == pytest.approx(gain, rel=1e-9)


def test_stage_gain_of_a_chopped_stage_needs_the_chop_sign():
    stage_input = residues()
    output = CHOP * 2.0 * stage_input + 3e-3
    assert measure.stage_gain(CHOP * output, stage_input, CHOP, "stage") == pytest.approx(2.0, rel=1e-9)
    assert abs(measure.stage_gain(output, stage_input, CHOP, "stage")) < 0.5


def test_residue_gain_removes_the_chopped_offset():
    residue = residues(seed=7)
    plate = 8.0 * residue - 0.01 + 0.04 * CHOP
    assert measure.residue_gain(plate, residue, CHOP) == pytest.approx(8.0, rel=1e-9)
    assert measure.residue_gain(-plate, residue, CHOP) == pytest.approx(-8.0, rel=1e-9)


def test_share_taps_recover_known_taps():
    first_plate = 8 * residues(seed=1)
    second_plate = 8 * residues(seed=2)
    step = -0.109 + 0.2377 * first_plate - 0.1188 * second_plate
    first, second = measure.share_taps(step, first_plate, second_plate)
    assert first == pytest.approx(0.2377, rel=1e-9)
    assert second == pytest.approx(-0.1188, rel=1e-9)
    first, second = measure.share_taps(step, second_plate, first_plate)
    assert first == pytest.approx(-0.1188, rel=1e-9)
    assert second == pytest.approx(0.2377, rel=1e-9)


def test_share_taps_refuse_a_stuck_plate():
    first_plate = 8 * residues(seed=1)
    second_plate = np.full(COUNT, 0.02) + 1e-4 * residues(seed=2)
    with pytest.raises(MeasurementError, match="C2 plate voltage spans"):
        measure.share_taps(first_plate, first_plate, second_plate)


def test_a_constant_residue_fails():
    with pytest.raises(MeasurementError, match="spans"):
        measure.residue_gain(residues(), np.full(COUNT, 1e-3), CHOP)


def test_a_residue_that_follows_the_chop_fails():
    residue = 3e-3 * CHOP + 1e-6 * residues()
    with pytest.raises(MeasurementError, match="condition number"):
        measure.stage_gain(2 * residue, residue, CHOP, "stage")


def test_a_residue_on_a_large_constant_fails():
    residue = 0.2 + residues(span=0.6e-3)
    with pytest.raises(MeasurementError, match="condition number"):
        measure.stage_gain(2 * residue, residue, CHOP, "stage")


def test_a_chop_that_never_toggles_fails():
    residue = residues()
    with pytest.raises(MeasurementError, match="condition number"):
        measure.stage_gain(2 * residue, residue, np.ones(COUNT), "stage")


def test_a_well_spread_residue_passes_the_condition_limit():
    residue = 5e-3 + residues(span=3e-3)
    assert measure.stage_gain(2 * residue, residue, CHOP, "stage") == pytest.approx(2.0)


@pytest.mark.parametrize("output, stage_input, chop", [
    (np.zeros(COUNT), np.zeros(COUNT - 1), CHOP),
    (np.zeros(COUNT), residues(), CHOP[:-1]),
    (np.zeros(3), residues()[:3], CHOP[:3]),
    (np.full(COUNT, np.nan), residues(), CHOP),
])
def test_fits_refuse_unusable_columns(output, stage_input, chop):
    with pytest.raises(MeasurementError):
        measure.stage_gain(output, stage_input, chop, "stage")


@pytest.mark.parametrize("g1, first, second, expected", [
    (8.0, 2 * 0.90 / 8, -0.99 / 8, 0.90),
    (8.0, 2 * 0.99 / 8, -0.90 / 8, 0.90),
    (8.0, 2 * 1.02 / 8, -0.96 / 8, 1.02),
    (8.0, 2 * 0.96 / 8, -1.02 / 8, 1.02),
    (4.0, 0.2377, -0.1188, 0.4752),
    (8.0, 0.2377, +0.1188, -0.9504),
])
def test_ef_product_takes_the_worse_tap_in_either_order(g1, first, second, expected):
    assert measure.ef_product(g1, first, second) == pytest.approx(expected, rel=1e-4)


def test_chop_signs():
    assert list(measure.chop_signs([0.0, 1.2, 0.1, 1.1], 1.2)) == [1.0, -1.0, 1.0, -1.0]
    with pytest.raises(MeasurementError):
        measure.chop_signs([0.0, 0.6], 1.2)
    with pytest.raises(MeasurementError):
        measure.chop_signs([0.0, np.nan], 1.2)


@pytest.mark.parametrize("before, after, expected", [
    ([1.2, 1.2, 1.2], [0.7, 0.8, 0.9], 0.5),
    ([1.2, 1.2, 1.2], [0.9, 0.8, 0.7], 0.5),
    ([1.2, 1.1, 1.2], [1.0, 0.5, 0.9], 0.6),
])
def test_largest_fall_in_either_order(before, after, expected):
    assert measure.largest_fall(before, after) == pytest.approx(expected)


@pytest.mark.parametrize("outputs, drains, expected", [
    (([0.9, 0.8], [0.9, 0.9]), ([0.5, 0.5], [0.4, 0.4]), 0.3),
    (([0.9, 0.9], [0.9, 0.8]), ([0.4, 0.4], [0.5, 0.5]), 0.3),
    (([0.8, 0.9], [0.9, 0.9]), ([0.5, 0.5], [0.4, 0.65]), 0.25),
])
def test_smallest_headroom_in_either_order(outputs, drains, expected):
    assert measure.smallest_headroom(outputs, drains) == pytest.approx(expected)


def test_worst_pickers_need_conversions():
    with pytest.raises(MeasurementError):
        measure.largest_fall([], [])
    with pytest.raises(MeasurementError):
        measure.smallest_headroom(([], []), ([], []))
    with pytest.raises(MeasurementError):
        measure.largest_fall([1.2, 1.2], [0.7, np.nan])
    with pytest.raises(MeasurementError):
        measure.smallest_headroom(([0.9], [np.nan]), ([0.5], [0.5]))


# ------------------------------------------------------------------------------
# Codes and waveforms
# ------------------------------------------------------------------------------
def test_code_error_is_the_distance_either_way():
    assert measure.code_error([167, 168, 167, 168], 167.04) == pytest.approx((167.5, 0.46))
    assert measure.code_error([166, 167, 166, 167], 167.04) == pytest.approx((166.5, 0.54))


def test_code_error_needs_codes():
    with pytest.raises(MeasurementError):
        measure.code_error([], 167.04)


def test_first_within_picks_the_first_edge_inside():
    edges = np.array([1.0, 2.0, 3.0])
    assert measure.first_within(edges, 1.5, 3.5) == 2.0
    assert measure.first_within(edges, 3.5, 4.0) is None


def test_rising_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.2, 0.0, 0.6, 1.2])
    assert measure.rising_edges(time, value, 0.6) == pytest.approx([0.5, 3.0])


def test_average_of_a_known_ramp():
    time = np.linspace(0, 10e-9, 101)
    current = 1e-3 * time / 10e-9
    assert measure.average(time, current, 0.0, 10e-9) == pytest.approx(0.5e-3)
    assert measure.average(time, current, 5e-9, 10e-9) == pytest.approx(0.75e-3)


def test_average_refuses_a_window_outside_the_run():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        measure.average(time, time, 0.0, 2e-9)


def test_sample_refuses_instants_outside_the_run():
    with pytest.raises(MeasurementError):
        measure.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [1.5])


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
def test_read_table(tmp_path):
    table = tmp_path / "run.txt"
    table.write_text("time v(a) i(vdd)\n0 0.1 -1e-3\n1e-9 0.2 -2e-3\n")
    data = measure.read_table(table, ["v(a)", "i(vdd)"])
    assert data["v(a)"] == pytest.approx([0.1, 0.2])
    assert data["time"] == pytest.approx([0.0, 1e-9])


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n0 0.1\n",
    "time v(a)\n0 0.1\n1e-9 x\n",
    "time v(a)\n0 0.1\n1e-9\n",
    "time v(a)\n0 0.1\n1e-9 nan\n",
    "time v(b)\n0 0.1\n1e-9 0.2\n",
])
def test_read_table_refuses_garbled_files(tmp_path, text):
    table = tmp_path / "run.txt"
    table.write_text(text)
    with pytest.raises(MeasurementError):
        measure.read_table(table, ["v(a)"])


def test_read_table_needs_the_file(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_table(tmp_path / "missing.txt", ["v(a)"])


def test_read_code_log(tmp_path):
    log = tmp_path / "codes.txt"
    log.write_text("# time code late\n155.0 167 0\n255.0 168 1\n")
    assert measure.read_code_log(log) == [(155.0, 167, 0), (255.0, 168, 1)]


@pytest.mark.parametrize("text", ["", "155.0 167\n", "155.0 300 0\n", "155.0 167 2\n", "a b c\n", "1 2 0 4\n"])
def test_read_code_log_refuses_garbled_logs(tmp_path, text):
    log = tmp_path / "codes.txt"
    log.write_text(text)
    with pytest.raises(MeasurementError):
        measure.read_code_log(log)


def test_meas_value_reads_one_measure():
    log = "t_begin             =  4.250000e-07\nq_vdda              =  -1.50000e-11 from=  4.25e-07 to=  6.8e-06\n"
    assert measure.meas_value(log, "q_vdda") == pytest.approx(-1.5e-11)
    assert measure.meas_value(log, "t_begin") == pytest.approx(4.25e-7)


@pytest.mark.parametrize("log", ["", "q_vdda = failed\n", "q_vdda = 1\nq_vdda = 2\n", "q_vdda = nan\n"])
def test_meas_value_refuses_missing_or_garbled_measures(log):
    with pytest.raises(MeasurementError):
        measure.meas_value(log, "q_vdda")
