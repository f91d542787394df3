# ==============================================================================
# test_trim.py          Tests of the V-T-V gain fit and trim choice
# ==============================================================================

import math
import sys
import threading
import time
from pathlib import Path

import pytest

from casvet import trim
from casvet.steering import SteeringFigures
from casvet.trim import (SWEEP_MV, GainMeasurement, SimulationError, chain_drift, check_tracking, chop_signs,
                         conversion_levels, drift_percent, fit_chopped_gain, fitted_conversions, fit_gain,
                         override_header, parse_log, pick_code, predicted_gain, render_deck, run_jobs, run_span, run_trim,
                         source_waveforms, trim_span)

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import vtv_trim  # noqa: E402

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
    for levels in ([-9.0, -4.5, 0.0, 4.5, 9.0], [-1.0, -0.5, 0.5, 1.0], list(SWEEP_MV)):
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


# ------------------------------------------------------------------------------
# Trim span and step
# ------------------------------------------------------------------------------
def even_gains(step, centre=2.0):
    return {code: centre * (1 + step * (code - 3.5)) for code in range(8)}


def test_span_and_step_of_an_even_trim():
    span = trim_span(even_gains(0.02))
    assert span.low_pct == pytest.approx(7.0) and span.high_pct == pytest.approx(7.0)
    assert span.step_pct == pytest.approx(2.0)
    span = trim_span(even_gains(0.04))
    assert (span.low_pct, span.high_pct, span.step_pct) == pytest.approx((14.0, 14.0, 4.0))


def test_span_sides_are_measured_apart():
    gains = even_gains(0.02)
    gains[0] = 2.0 * 0.95
    gains[7] = 2.0 * 1.08
    span = trim_span(gains)
    assert span.low_pct == pytest.approx(5.0) and span.high_pct == pytest.approx(8.0)


def test_a_trim_that_works_backwards_gives_negative_spans():
    gains = {code: gain for code, gain in zip(range(8), reversed(list(even_gains(0.02).values())))}
    span = trim_span(gains)
    assert span.low_pct == pytest.approx(-7.0) and span.high_pct == pytest.approx(-7.0)
    assert span.step_pct == pytest.approx(2.0)


@pytest.mark.parametrize("large", [0, 6])
def test_step_is_the_largest_wherever_it_sits(large):
    gains = {0: 2.0}
    for code in range(1, 8):
        gains[code] = gains[code - 1] + (0.06 if code - 1 == large else 0.04)
    middle = (gains[3] + gains[4]) / 2
    assert trim_span(gains).step_pct == pytest.approx(100 * 0.06 / middle)


def test_a_step_backwards_counts_by_its_size():
    gains = even_gains(0.02)
    for code in (5, 6, 7):
        gains[code] -= 0.10
    assert gains[5] < gains[4]
    assert trim_span(gains).step_pct == pytest.approx(3.0)


@pytest.mark.parametrize("change", [
    lambda gains: gains.pop(5),
    lambda gains: gains.update({8: 2.1}),
    lambda gains: gains.update({2: math.nan}),
    lambda gains: gains.update({7: -2.1}),
    lambda gains: gains.update({0: "1.86"}),
    lambda gains: gains.update({4: None}),
])
def test_span_rejects_missing_or_garbled_gains(change):
    gains = even_gains(0.02)
    change(gains)
    with pytest.raises(ValueError):
        trim_span(gains)


# ------------------------------------------------------------------------------
# Drift
# ------------------------------------------------------------------------------
def test_drift_in_percent_with_its_sign():
    assert drift_percent(2.02, 2.0) == pytest.approx(1.0)
    assert drift_percent(1.98, 2.0) == pytest.approx(-1.0)
    assert drift_percent(2.0, 2.02) == pytest.approx(-0.990099, rel=1e-5)
    assert drift_percent(4.0, 2.0) == pytest.approx(100.0)


@pytest.mark.parametrize("gain, reference", [(2.0, 0.0), (2.0, -2.0), (2.0, math.nan), (math.inf, 2.0),
                                             (None, 2.0), (2.0, "2.0"), (2.0, True)])
def test_drift_rejects_nonsense(gain, reference):
    with pytest.raises(ValueError):
        drift_percent(gain, reference)


def chain_log(own=(2.02, 1.97, 2.05), reference=(2.0, 2.0, 2.0), vdd="1.08", temp="-40",
              reference_vdd="1.2", reference_temp="27"):
    lines = ["Circuit: V-T-V chain of three stages with stand-in nodes", "No. of Data Rows : 10179"]
    lines += [f"gain_{stage} = {gain}" for stage, gain in zip("abc", own)]
    lines += ["gain_a_small = 2.2", "chain_time_ns = 21.7", "stage_c_cm_fall_v = 0.24", "stage_c_headroom_v = 0.68",
              f"sim_vdd = {vdd}", f"sim_temp = {temp}"]
    if reference:
        lines += ["No. of Data Rows : 10181"]
        lines += [f"reference_gain_{stage} = {gain}" for stage, gain in zip("abc", reference)]
        lines += [f"reference_vdd = {reference_vdd}", f"reference_temp = {reference_temp}"]
    return "\n".join(lines) + "\n"


def test_chain_drift_per_stage():
    drifts = chain_drift(chain_log())
    assert drifts == pytest.approx({"drift_a_pct": 1.0, "drift_b_pct": -1.5, "drift_c_pct": 2.5})
    drifts = chain_drift(chain_log(own=(2.0, 2.0, 2.0), reference=(2.02, 1.97, 2.05)))
    assert drifts["drift_a_pct"] < 0 < drifts["drift_b_pct"] and drifts["drift_c_pct"] < 0


def test_chain_at_27_c_and_1v2_is_its_own_reference():
    drifts = chain_drift(chain_log(reference=None, vdd="1.2", temp="27"))
    assert drifts == {"drift_a_pct": 0.0, "drift_b_pct": 0.0, "drift_c_pct": 0.0}


@pytest.mark.parametrize("log", [
    "",
    chain_log(reference=None),
    chain_log(reference=None, vdd="1.2", temp="85"),
    chain_log(reference_temp="-40"),
    chain_log(reference_vdd="1.08"),
    chain_log(reference=(2.0, 0.0, 2.0)),
    chain_log(reference=(2.0, "nan", 2.0)),
    chain_log(own=(2.02, "$&gain_b", 2.05)),
    chain_log().replace("reference_gain_c = 2.0\n", ""),
    chain_log().replace("gain_b = 1.97\n", ""),
    chain_log() + "gain_a = 2.02\n",
    chain_log() + "Error: measure  m_dc  when(WHEN) : out of interval\n",
    chain_log() + "doAnalyses: TRAN:  Timestep too small; time = 2e-08\n",
])
def test_chain_drift_missing_or_garbled_raises(log):
    with pytest.raises(SimulationError):
        chain_drift(log)


# ------------------------------------------------------------------------------
# Simulation order
# ------------------------------------------------------------------------------
def recording_job(name, order, active, lock, peak):
    def job():
        with lock:
            order.append(name)
            active.append(name)
            peak.append(len(active))
        time.sleep(0.02)
        with lock:
            active.remove(name)
        return name.upper()
    return job


def run_recorded(simulators, spare_count=4):
    order, active, lock, peak = [], [], threading.Lock(), []

    def job(name):
        return (name, recording_job(name, order, active, lock, peak))

    def follow(name, result):
        assert result == name.upper()
        return [job("trimmed"), job("reference")] if name == "untrimmed" else []

    spare = [job(f"code_{code}") for code in range(spare_count)]
    results = run_jobs([job("untrimmed")], spare, simulators, follow)
    return order, max(peak), results


def test_one_simulator_runs_urgent_jobs_first():
    order, peak, results = run_recorded(1)
    assert order == ["untrimmed", "trimmed", "reference", "code_0", "code_1", "code_2", "code_3"]
    assert peak == 1 and results["reference"] == "REFERENCE" and len(results) == 7


def test_two_simulators_never_run_three():
    order, peak, results = run_recorded(2, spare_count=7)
    assert peak == 2 and len(results) == 10
    assert order.index("trimmed") < order.index("code_6")


def test_simulators_never_exceed_the_cores(monkeypatch):
    monkeypatch.setattr(trim.os, "cpu_count", lambda: 1)
    assert run_recorded(4)[1] == 1


def test_a_failed_simulation_stops_the_run():
    def broken():
        raise SimulationError("timestep too small")
    with pytest.raises(SimulationError):
        run_jobs([("untrimmed", broken)], [("code_0", lambda: 1.0)], 2)


# ------------------------------------------------------------------------------
# Trim run with stand-in simulations
# ------------------------------------------------------------------------------
class CallList(list):
    pass


def fake_measurements(monkeypatch, gain_at):
    """measure_gain replaced by gain_at(code, vdd, temp); the calls are recorded."""
    calls = CallList()
    lock = threading.Lock()

    def measure(header, netlist, workdir, code, vdd, temp, label, override=False, levels_mv=trim.LEVELS_MV,
                small_mv=(), template=None, steering=False, fixtures=()):
        with lock:
            calls.append((label, code, vdd, temp, override, tuple(levels_mv)))
            probed.append((label, steering))
            included.append((label, tuple(fixtures)))
        gain = gain_at(code, vdd, temp)
        figures = SteeringFigures(0.8, 0.1, 0.5, 0.2, 0.1, 0.4) if steering else None
        return GainMeasurement(gain, [], [], 7.0, None, gain * 1.01 if small_mv else None, figures)

    probed, included = [], []
    calls.probed, calls.included = probed, included

    monkeypatch.setattr(trim, "measure_gain", measure)
    return calls


def by_fingers(code, trim0=7, trim1=14, trim2=28, base=326):
    """Stage A gain in proportion to the I_OUT fingers that a code switches on."""
    fingers = base + trim0 * (code & 1) + trim1 * (code >> 1 & 1) + trim2 * (code >> 2 & 1)
    return 2.0 * fingers / 350.5


def test_span_runs_every_code_on_the_same_levels(monkeypatch):
    calls = fake_measurements(monkeypatch, lambda code, vdd, temp: by_fingers(code))
    gains, span = run_span("h", "n", "w")
    assert sorted(call[0] for call in calls) == [f"code_{code}" for code in range(8)]
    assert all(call[5] == SWEEP_MV and call[4] and call[2] == 1.2 and call[3] == 27.0 for call in calls)
    assert sorted(gains) == list(range(8))
    assert span.low_pct == pytest.approx(100 * 24.5 / 350.5)
    assert span.step_pct == pytest.approx(100 * 7 / 350.5)


def test_span_fails_when_one_code_fails(monkeypatch):
    def gain_at(code, vdd, temp):
        if code == 5:
            raise SimulationError("timestep too small")
        return by_fingers(code)
    fake_measurements(monkeypatch, gain_at)
    with pytest.raises(SimulationError):
        run_span("h", "n", "w")


def test_drift_at_code_3_is_against_the_untrimmed_run(monkeypatch):
    calls = fake_measurements(monkeypatch, lambda code, vdd, temp: by_fingers(code) * (1.02 if temp > 27 else 1.0))
    result = run_trim("h", "n", "w", 1.32, 85.0)
    assert sorted(call[0] for call in calls) == ["trimmed", "untrimmed"]
    assert result.code == 3
    assert result.drift_pct == pytest.approx(2.0)


def test_drift_at_another_code_has_its_own_reference(monkeypatch):
    def gain_at(code, vdd, temp):
        return by_fingers(code) * 1.06 * (0.97 if temp < 27 else 1.0)
    calls = fake_measurements(monkeypatch, gain_at)
    result = run_trim("h", "n", "w", 1.08, -40.0)
    assert result.code == 1
    reference = [call for call in calls if call[0] == "reference"]
    assert reference == [("reference", 1, trim.TRIM_VDD, trim.TRIM_TEMP, True, trim.LEVELS_MV)]
    assert result.drift_pct == pytest.approx(-3.0)


# ------------------------------------------------------------------------------
# A trim leg of the wrong weight
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("slope", [1.0, 1.15])
def test_a_heavy_trim2_leg_is_not_hidden_by_the_search(slope):
    # The planted fault draws 40 base fingers as trim2's. Code 3 leaves trim2
    # off and reads low, the search goes to code 7, and code 7 switches the heavy
    # leg on. The gain moves about 1.15 times as much as I_OUT on transistors.
    def gain(code):
        return 2.0 * (by_fingers(code, trim2=68, base=286) / 2.0) ** slope
    assert gain(3) < 1.8 and pick_code(gain(3)) == 7
    assert gain(7) > 2.1


@pytest.mark.parametrize("trim0, trim1", [(14, 14), (7, 21), (3, 14)])
def test_a_small_weight_error_is_hidden_by_the_search(trim0, trim1):
    code = pick_code(by_fingers(3, trim0, trim1))
    assert 1.94 < by_fingers(code, trim0, trim1) < 2.06


# ------------------------------------------------------------------------------
# Fixed-code mode
# ------------------------------------------------------------------------------
def test_fixed_code_arguments():
    assert vtv_trim.fixed_code(["code", "0"]) == 0
    assert vtv_trim.fixed_code(["code", "7"]) == 7
    for arguments in ([], ["code"], ["code", "8"], ["code", "-1"], ["code", "x"], ["code", "3", "4"], ["mismatch"]):
        assert vtv_trim.fixed_code(arguments) is None


def test_unknown_arguments_fail(monkeypatch, tmp_path):
    for name, value in (("HEADER", "h"), ("NETLIST", "n"), ("DIR", str(tmp_path)), ("VDD", "1.2"), ("TEMP", "27")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert vtv_trim.main(["code", "9"]) == 2
    assert vtv_trim.main(["codes"]) == 2


# ------------------------------------------------------------------------------
# Steering probes and fixtures
# ------------------------------------------------------------------------------
def test_only_the_trimmed_run_is_probed(monkeypatch):
    def gain_at(code, vdd, temp):
        return by_fingers(code) * 1.06 * (0.97 if temp < 27 else 1.0)
    calls = fake_measurements(monkeypatch, gain_at)
    result = run_trim("h", "n", "w", 1.08, -40.0)
    assert sorted(calls.probed) == [("reference", False), ("trimmed", True), ("untrimmed", False)]
    assert result.steering == SteeringFigures(0.8, 0.1, 0.5, 0.2, 0.1, 0.4)
    run_span("h", "n", "w")
    assert sum(1 for _, probed in calls.probed if probed) == 1


def test_fixtures_reach_every_run(monkeypatch):
    calls = fake_measurements(monkeypatch, lambda code, vdd, temp: by_fingers(code) * 1.06)
    run_trim("h", "n", "w", 1.32, 85.0, fixtures=("a.spice", "b.spice"))
    run_span("h", "n", "w", fixtures=("a.spice",))
    assert {fixtures for label, fixtures in calls.included if not label.startswith("code_")} == {("a.spice", "b.spice")}
    assert {fixtures for label, fixtures in calls.included if label.startswith("code_")} == {("a.spice",)}


PROBES = {("out_cascode_p", "ids"): "@n.xsta.xcore.xmerged13.nsg13_lv_nmos[ids]",
          ("dump_cascode_p", "ids"): "@n.xsta.xcore.xmerged2.nsg13_lv_nmos[ids]"}


def test_deck_saves_and_writes_the_probes():
    text = render_deck("h.spice", "c.spice", 3, (-6.0, 6.0), probes=PROBES, probe_table="trimmed.steering.txt")
    control = text.split(".control")[1]
    save = control[:control.index("tran ")]
    assert "\nsave\n+    v(vsteer)\n+    @n." in save and all(vector in save for vector in PROBES.values())
    write = control[control.index("tran "):control.index("let source")]
    assert "set wr_singlescale" in write and "set wr_vecnames" in write
    assert "wrdata trimmed.steering.txt" in write and all(vector in write for vector in PROBES.values())
    plain = render_deck("h.spice", "c.spice", 3, (-6.0, 6.0))
    assert "@n." not in plain and "wrdata" not in plain and ".include h.spice\n.include c.spice\n\n" in plain


def test_deck_includes_fixtures_after_the_netlist():
    text = render_deck("h.spice", "c.spice", 3, (-6.0, 6.0), fixtures=["/x/vtv_timing.spice", "/k/cells.spice"])
    assert ".include c.spice\n.include /x/vtv_timing.spice\n.include /k/cells.spice\n.include " in text


def test_deck_refuses_probes_or_fixtures_it_has_no_place_for():
    template = "@HEADER@ @NETLIST@\n"
    with pytest.raises(SimulationError, match="fixture"):
        render_deck("h", "c", 3, template=template, fixtures=["a.spice"])
    with pytest.raises(SimulationError, match="probes"):
        render_deck("h", "c", 3, template=template + "@PROBE_SAVE@\n", probes=PROBES)
    assert render_deck("h", "c", 3, template=template) == "h c\n"


def test_start_field_follows_the_constant():
    text = render_deck("h.spice", "c.spice", 3, (-6.0, 6.0))
    assert f"pulse(0 {{vdd}} {trim.START_NS:g}n 100p" in text and f"+ {trim.START_NS:g}n\n" in text


def test_fixture_files_come_from_the_schematics_and_the_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        trim.fixture_files()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match="sg13g2_stdcell.spice"):
        trim.fixture_files()
    kit = tmp_path / trim.KIT_CELLS
    kit.parent.mkdir(parents=True)
    kit.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    files = trim.fixture_files()
    assert [path.stem for path in files] == list(trim.FIXTURE_CELLS) + ["sg13g2_stdcell"]
    assert all(path.is_file() for path in files)


def test_a_fixture_must_not_define_a_listed_block(tmp_path):
    fixture = tmp_path / "vtv_timing.spice"
    fixture.write_text(".subckt vtv_timing a b\n.ends\n.SUBCKT vtv_detector a\n.ends\n")
    trim.check_fixtures(".subckt vtv_core a b\n.ends vtv_core\n", [fixture])
    with pytest.raises(SimulationError, match="vtv_detector"):
        trim.check_fixtures(".subckt vtv_core a\n.ends\n.subckt VTV_detector x\n.ends\n", [fixture])


def signoff_environment(monkeypatch, tmp_path):
    for name, value in (("HEADER", "h"), ("NETLIST", "n"), ("DIR", str(tmp_path)), ("VDD", "1.2"), ("TEMP", "27")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)


def test_trim_bench_prints_the_steering_figures(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    seen = []

    def fake_trim(header, netlist, workdir, vdd, temp, fixtures=()):
        seen.append(tuple(fixtures))
        return trim.TrimResult(1.98, 4, 2.001, 7.1, 2.05, 0.0,
                               SteeringFigures(0.812, 0.21, -1.5, 0.31, 0.021, 14.2))

    monkeypatch.setattr(vtv_trim, "run_trim", fake_trim)
    monkeypatch.setattr(vtv_trim, "fixture_files", lambda: ["f.spice"])
    assert vtv_trim.main([]) == 0
    assert vtv_trim.main(["--fixtures"]) == 0
    assert seen == [(), ("f.spice",)]
    printed = capsys.readouterr().out
    for line in ("steer_margin_ns = 0.8120", "leg_match_pct = 0.2100", "leg_settle_pct = -1.5000",
                 "iout_margin_v = 0.3100", "iout_mirror_margin_v = 0.0210", "rail_droop_mv = 14.2000"):
        assert printed.count(line + "\n") == 2


def test_trim_bench_without_steering_figures_fails(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(vtv_trim, "run_trim",
                        lambda *arguments, **options: trim.TrimResult(1.98, 4, 2.0, 7.1, 2.05, 0.0))
    assert vtv_trim.main([]) == 1
    assert "steering" in capsys.readouterr().err


def test_trim_bench_leaves_out_a_figure_it_could_not_take(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    figures = SteeringFigures(None, 0.21, -1.5, 0.31, 0.021, 14.2, ["conversion 1: the lagging side n carried 91 %"])
    monkeypatch.setattr(vtv_trim, "run_trim",
                        lambda *arguments, **options: trim.TrimResult(1.98, 4, 2.0, 7.1, 2.05, 0.0, figures))
    assert vtv_trim.main([]) == 0
    printed = capsys.readouterr()
    assert "steer_margin_ns" not in printed.out and "leg_match_pct = 0.2100\n" in printed.out
    assert "no steer_margin_ns" in printed.err and "conversion 1: the lagging side" in printed.err


def test_trim_bench_fails_when_fixtures_are_missing(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert vtv_trim.main(["--fixtures"]) == 1
