# ==============================================================================
# test_trim.py          Tests of the V-T-V gain fit and trim choice
# ==============================================================================

import math

import pytest

from casvet.trim import (SimulationError, check_tracking, chop_signs, conversion_levels, fit_chopped_gain,
                         fitted_conversions,
                         fit_gain, override_header, parse_log, pick_code, predicted_gain, render_deck,
                         source_waveforms)

HEADER = """* tt
.lib /models/cornerMOSlv.lib mos_tt
.option seed=1
.temp 85
.param vdd=1.32
.param vref=1.0
"""


def good_log(points, vdd="1.2", temp="27"):
    lines = ["Circuit: * tt", "No. of Data Rows : 1234"]
    lines += [f"point_{index} = {x} {y} {t} {x} {x} 0" for index, (x, y, t) in enumerate(points)]
    lines += [f"sim_vdd = {vdd}", f"sim_temp = {temp}"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Gain fit
# ------------------------------------------------------------------------------
def test_fit_recovers_slope_of_two_with_offset():
    inputs = [-9e-3, -4.5e-3, 0.0, 4.5e-3, 9e-3]
    outputs = [2.0 * x + 1.3e-3 for x in inputs]
    assert fit_gain(inputs, outputs) == pytest.approx(2.0, rel=1e-9)


def test_fit_keeps_sign_and_scale():
    inputs = [-8e-3, 0.0, 8e-3]
    assert fit_gain(inputs, [-4.0 * x for x in inputs]) == pytest.approx(-4.0)
    assert fit_gain(inputs, [1.0 * x for x in inputs]) == pytest.approx(1.0)


def test_fit_averages_noisy_points():
    inputs = [-9e-3, -4.5e-3, 0.0, 4.5e-3, 9e-3]
    noise = [1e-5, -2e-5, 0.0, 2e-5, -1e-5]
    gain = fit_gain(inputs, [2.0 * x + n for x, n in zip(inputs, noise)])
    assert abs(gain - 2.0) < 0.01


@pytest.mark.parametrize("inputs, outputs", [
    ([1e-3, 2e-3], [2e-3, 4e-3]),
    ([1e-3, 1e-3, 1e-3], [2e-3, 2e-3, 2e-3]),
    ([1e-3, 2e-3, 3e-3], [2e-3, 4e-3]),
    ([1e-3, math.nan, 3e-3], [2e-3, 4e-3, 6e-3]),
])
def test_fit_rejects_bad_points(inputs, outputs):
    with pytest.raises(ValueError):
        fit_gain(inputs, outputs)


def chopped_points(gain, levels, offsets=(1.5e-3, -0.7e-3)):
    """Stage A outputs in both chop states, with the output sign flipped and
    a different offset in the swapped state."""
    inputs, outputs, signs = [], [], []
    for sign, offset in zip((1, -1), offsets):
        for level in levels:
            inputs.append(level)
            outputs.append(sign * gain * level + offset)
            signs.append(sign)
    return inputs, outputs, signs


def test_chopped_fit_recovers_gain_with_offsets_per_state():
    inputs, outputs, signs = chopped_points(2.0, [-9e-3, -4.5e-3, 0.0, 4.5e-3, 9e-3])
    assert fit_chopped_gain(inputs, outputs, signs) == pytest.approx(2.0, rel=1e-9)


def test_small_signal_fit_catches_factor_of_two():
    levels = [-1e-3, -0.5e-3, 0.5e-3, 1e-3]
    assert fit_chopped_gain(*chopped_points(2.0, levels)) == pytest.approx(2.0, rel=1e-9)
    assert fit_chopped_gain(*chopped_points(4.0, levels)) == pytest.approx(4.0, rel=1e-9)
    assert fit_chopped_gain(*chopped_points(1.0, levels)) == pytest.approx(1.0, rel=1e-9)


def test_small_signal_fit_sees_a_dead_zone():
    levels = [-1e-3, -0.5e-3, 0.5e-3, 1e-3]
    inputs, outputs, signs = chopped_points(2.0, levels, offsets=(0.0, 0.0))
    # outputs below 1.5 mV lost, as a stage that needs a minimum trip difference would
    dead = [y if abs(y) > 1.5e-3 else 0.0 for y in outputs]
    assert fit_chopped_gain(inputs, dead, signs) == pytest.approx(1.6)


@pytest.mark.parametrize("flipped", [1, -1])
def test_chopped_fit_fails_when_one_state_keeps_its_sign(flipped):
    inputs, outputs, signs = chopped_points(2.0, [-1e-3, -0.5e-3, 0.5e-3, 1e-3])
    outputs = [-y if sign == flipped else y for y, sign in zip(outputs, signs)]
    with pytest.raises(ValueError, match="does not swap"):
        fit_chopped_gain(inputs, outputs, signs)


def test_chopped_fit_fails_when_signs_are_swapped():
    inputs, outputs, signs = chopped_points(2.0, [-9e-3, 0.0, 9e-3])
    with pytest.raises(ValueError):
        fit_chopped_gain(inputs, outputs, [-sign for sign in signs])


@pytest.mark.parametrize("inputs, outputs, signs", [
    ([1e-3, 2e-3, 3e-3], [2e-3, 4e-3, 6e-3], [1, 1, 1]),
    ([1e-3, 2e-3, 1e-3, 2e-3], [2e-3, 4e-3, -2e-3, -4e-3], [1, 1, -1]),
    ([1e-3, 2e-3, 1e-3, 2e-3], [2e-3, 4e-3, -2e-3, -4e-3], [1, 1, 0, -1]),
    ([1e-3, 1e-3, 1e-3, 2e-3], [2e-3, 2e-3, -2e-3, -4e-3], [1, 1, -1, -1]),
    ([1e-3, 2e-3, 1e-3, math.nan], [2e-3, 4e-3, -2e-3, -4e-3], [1, 1, -1, -1]),
])
def test_chopped_fit_rejects_bad_points(inputs, outputs, signs):
    with pytest.raises(ValueError):
        fit_chopped_gain(inputs, outputs, signs)


def test_chop_signs_from_levels():
    assert chop_signs([0.01, 1.19, 0.0, 1.2], 1.2) == [1, -1, 1, -1]
    with pytest.raises(SimulationError):
        chop_signs([0.0, 0.6], 1.2)


# ------------------------------------------------------------------------------
# Tracking check
# ------------------------------------------------------------------------------
def test_tracked_points_pass():
    levels = [0.0, -9.0, 9.0, 0.5]
    sources = [level * 1e-3 for level in levels]
    tracked = [0.009e-3, -9.08e-3, 9.08e-3, 0.509e-3]
    check_tracking(levels, tracked, sources)


@pytest.mark.parametrize("index, error", [(1, 0.1e-3), (2, -0.1e-3), (0, 0.011e-3), (3, -0.011e-3)])
def test_a_point_that_did_not_track_fails(index, error):
    levels = [0.0, -9.0, 9.0, 0.5]
    sources = [level * 1e-3 for level in levels]
    tracked = list(sources)
    tracked[index] += error
    with pytest.raises(SimulationError, match=f"conversion {index}"):
        check_tracking(levels, tracked, sources)


def test_a_source_off_its_level_fails():
    with pytest.raises(SimulationError, match="source"):
        check_tracking([4.5], [4.6e-3], [4.6e-3])


def test_each_level_meets_both_chop_states():
    for levels in ([-9.0, -4.5, 0.0, 4.5, 9.0], [-1.0, -0.5, 0.5, 1.0]):
        conversions = conversion_levels(levels)
        assert conversions[0] == 0.0 and len(conversions) == 2 * len(levels) + 1
        for level in levels:
            parities = {index % 2 for index, value in enumerate(conversions) if index and value == level}
            assert parities == {0, 1}


def test_main_and_small_levels_are_fitted_apart():
    main, small = fitted_conversions(2, 3)
    conversions = conversion_levels([-9.0, 9.0, -1.0, 0.5, 1.0])
    assert sorted(conversions[index] for index in main) == [-9.0, -9.0, 9.0, 9.0]
    assert sorted(conversions[index] for index in small) == [-1.0, -1.0, 0.5, 0.5, 1.0, 1.0]
    assert 0 not in main + small and sorted(main + small) == list(range(1, 11))
    assert fitted_conversions(3, 0)[1] == []


# ------------------------------------------------------------------------------
# Code choice
# ------------------------------------------------------------------------------
def test_untrimmed_on_target_stays_between_three_and_four():
    assert pick_code(2.0) in (3, 4)
    assert predicted_gain(2.0, 3) == pytest.approx(2.0)


def test_low_gain_picks_top_code_and_high_gain_picks_bottom_code():
    assert pick_code(1.86) == 7
    assert pick_code(1.50) == 7
    assert pick_code(2.14) == 0
    assert pick_code(2.60) == 0


def test_code_follows_gain_in_both_directions():
    assert pick_code(1.94) > pick_code(2.06)
    assert pick_code(2.06) < pick_code(1.94)
    assert pick_code(1.96) == 4
    assert pick_code(2.04) == 2


def test_tie_goes_to_lower_code():
    # 1.98 predicts 1.98 at code 3 and 2.02 at code 4
    gain = 1.98
    assert abs(predicted_gain(gain, 3) - 2.0) == pytest.approx(abs(predicted_gain(gain, 4) - 2.0))
    assert pick_code(gain) == 3


@pytest.mark.parametrize("gain", [0.0, -2.0, math.nan, math.inf, None, "2.0"])
def test_code_rejects_nonsense_gain(gain):
    with pytest.raises(ValueError):
        pick_code(gain)


# ------------------------------------------------------------------------------
# Header override and deck
# ------------------------------------------------------------------------------
def test_override_replaces_temperature_and_supply():
    text = override_header(HEADER, 1.2, 27)
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert ".temp 85" not in text and "vdd=1.32" not in text
    assert ".param vref=1.0" in text and "mos_tt" in text


@pytest.mark.parametrize("header", [
    HEADER.replace(".temp 85\n", ""),
    HEADER.replace(".param vdd=1.32\n", ""),
    HEADER + ".temp 27\n",
])
def test_override_refuses_unexpected_header(header):
    with pytest.raises(SimulationError):
        override_header(header, 1.2, 27)


def test_deck_sets_trim_bits_and_levels():
    template = ("@HEADER@ @NETLIST@ @TRIM2@@TRIM1@@TRIM0@ @COUNT@ @STOP@ @MAXSTEP@ @PERIOD@ @START_WIDTH@"
                " @CHOP_WIDTH@ @CHOP_PERIOD@\n@SOURCE_P@\n@SOURCE_N@\n@ROOT@\n")
    text = render_deck("h.spice", "c.spice", 6, (-9.0, 9.0), template=template)
    assert text.startswith("h.spice c.spice 110 5 200n 0.1n 40 29.8 39.9 80\n")
    source_p, source_n = source_waveforms((-9.0, 9.0))
    assert source_p.split()[:2] == ["0n", "0.595500"] and source_n.split()[:2] == ["0n", "0.604500"]
    # each level holds from 10 ns before its conversion to 11 ns before the next
    assert source_p.split()[4:8] == ["30n", "0.604500", "69n", "0.604500"]
    with pytest.raises(ValueError):
        render_deck("h", "c", 8, template=template)
    with pytest.raises(SimulationError):
        render_deck("h", "c", 3, template=template + "@UNKNOWN@")


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------
def test_log_gives_points_in_order():
    points = [(-9e-3, -18e-3, 6.1), (0.0, 0.0, 6.0), (9e-3, 18e-3, 6.2)]
    (inputs, outputs, times, tracked, sources, chops), figures = parse_log(good_log(points), 3)
    assert inputs == [-9e-3, 0.0, 9e-3] and outputs == [-18e-3, 0.0, 18e-3]
    assert times == [6.1, 6.0, 6.2] and tracked == sources == inputs and chops == [0.0] * 3
    assert fit_gain(inputs, outputs) == pytest.approx(2.0)
    assert figures == {"sim_vdd": 1.2, "sim_temp": 27.0}


@pytest.mark.parametrize("log", [
    "",
    good_log([(-9e-3, -18e-3, 6.1), (0.0, 0.0, 6.0)]),
    good_log([(-9e-3, -18e-3, 6.1), (0.0, 0.0, 6.0), (9e-3, "nan?", 6.2)]),
    good_log([(-9e-3, -18e-3, 6.1), (0.0, 0.0, 6.0), (9e-3, 18e-3, 6.2)]).replace("sim_temp = 27\n", ""),
    good_log([(-9e-3, -18e-3, 6.1), (0.0, 0.0, 6.0), (9e-3, 18e-3, 6.2)], vdd="1.2V"),
    good_log([(-9e-3, -18e-3, 6.1), (0.0, 0.0, 6.0), (9e-3, 18e-3, 6.2)]) + "Error: measure  m_done  when(WHEN) : out of interval\n",
    good_log([(-9e-3, -18e-3, 6.1), (0.0, 0.0, 6.0), (9e-3, 18e-3, 6.2)]) + "doAnalyses: TRAN:  Timestep too small; time = 2e-08\n",
    good_log([(-9e-3, -18e-3, 6.1), (0.0, 0.0, 6.0), (9e-3, 18e-3, 6.2)]) + "point_1 = 0 0 6 0 0 0\n",
    good_log([(-9e-3, -18e-3, 6.1), (0.0, 0.0, 6.0)]) + "point_2 = 9e-3 18e-3 6.2 9e-3 9e-3\n",
    good_log([(-9e-3, -18e-3, 6.1), (0.0, 0.0, 6.0)]) + "point_2 = 9e-3 18e-3 6.2 9e-3 9e-3 0 0\n",
    good_log([(-9e-3, -18e-3, 6.1), (0.0, 0.0, 6.0)]) + "point_2 = 9e-3 18e-3 $&m_done 9e-3 9e-3 0\n",
])
def test_log_missing_or_garbled_raises(log):
    with pytest.raises(SimulationError):
        parse_log(log, 3)
