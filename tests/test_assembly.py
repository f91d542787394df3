# ==============================================================================
# test_assembly.py      Tests of the chain figures in the assembly
# ==============================================================================

import numpy as np
import pytest

from casvet import assembly
from casvet.assembly import Run, RunFigures
from casvet.measure import MeasurementError

VDD = 1.2
NS  = 1e-9

GAINS = {"a": 1.90, "b": 2.05, "c": 1.97}
G1    = 7.40
K1    = 0.2380
K2    = -0.1205


# ------------------------------------------------------------------------------
# Conversion plan
# ------------------------------------------------------------------------------
def test_runs_cover_both_residue_signs_in_both_chop_states():
    pairs = set()
    for entry in assembly.RUNS:
        run = Run(*entry)
        level = run.levels_mv()[assembly.MEASURED]
        pairs.add((level > 0, run.chop(assembly.MEASURED)))
    assert pairs == {(True, 0), (True, 1), (False, 0), (False, 1)}


def test_chop_is_high_in_the_chain_of_a_parity_zero_conversion():
    for phase in (0, 1):
        run = Run(1, 1, phase)
        for conversion in range(3):
            assert run.chop(conversion) == (1 if run.parity(conversion) == 0 else 0)


def test_phases_follow_the_logic_order():
    intervals, initial = assembly.phase_intervals(Run(1, -1, 0))
    for conversion in range(3):
        begin = assembly.conversion_start(conversion)
        smp, pre, start = (intervals[name][conversion] for name in ("smp", "pre", "start"))
        share = intervals["share1"][conversion]
        assert smp[0] == begin and smp[1] < share[0]
        assert share[1] == pre[0]
        # start follows pre's end by half a cycle and never overlaps it
        assert start[0] - pre[1] == pytest.approx(assembly.CYCLE_NS / 2)
        assert intervals["write1"][conversion][0] < start[0]
    # the C2 half alternates with the parity
    assert [len(intervals[name]) for name in ("share2a", "share2b")] == [2, 1]
    # conversion 0 has parity 0, so chop rises at its release and was low before
    assert initial["chop"] == 0
    assert intervals["chop"][0][0] == assembly.conversion_start(0) + assembly.RELEASE
    intervals, initial = assembly.phase_intervals(Run(1, -1, 1))
    assert initial["chop"] == 1 and intervals["chop"][0][0] == 0.0
    # the run starts with pre high, and it falls before the first sampling
    assert initial["pre"] == 1 and (0.0, assembly.RESET_PRE) in intervals["pre"]
    assert assembly.RESET_PRE + assembly.EDGE_NS < assembly.conversion_start(0)


def test_pwl_merges_abutting_intervals_and_starts_low():
    text = assembly.pwl_points([(10.0, 20.0), (20.0, 30.0)], 0)
    assert text == "0n {0*vdd} 10n {0*vdd} 10.1n {1*vdd} 30n {1*vdd} 30.1n {0*vdd}"


@pytest.mark.parametrize("intervals", [[(10.0, 10.0)], [(10.0, 20.0), (20.05, 30.0)]])
def test_pwl_refuses_empty_or_overlapping_edges(intervals):
    with pytest.raises(ValueError):
        assembly.pwl_points(intervals, 0)


def test_sources_hold_each_level_about_the_common_mode():
    source_p, source_n = assembly.source_waveforms((2.2, -2.2, 0.0))
    points_p = source_p.split()
    points_n = source_n.split()
    # the second level reaches the board before the measured conversion samples
    change = float(points_p[4].rstrip("n"))
    assert change < assembly.conversion_start(1)
    assert float(points_p[5]) - float(points_n[5]) == pytest.approx(-2.2e-3)
    assert float(points_p[1]) - float(points_n[1]) == pytest.approx(2.2e-3)
    assert (float(points_p[1]) + float(points_n[1])) / 2 == pytest.approx(assembly.COMMON_MODE)
    assert len(points_p) == 12


def test_deck_is_filled(tmp_path):
    text = assembly.render_deck("h.spice", tmp_path / "core.spice", 5, Run(1, 1, 0), "run.txt", {})
    assert "@" not in text.replace("@n.", "")
    assert "vtrim2  trim2  0  {1*vdd}" in text and "vtrim0  trim0  0  {1*vdd}" in text
    assert "vtrim1  trim1  0  {0*vdd}" in text
    assert "wrdata run.txt" in text


def test_an_unfilled_field_fails(tmp_path, monkeypatch):
    template = tmp_path / "template.sp"
    template.write_text(assembly.TEMPLATE.read_text() + "\n* @UNKNOWN@\n")
    monkeypatch.setattr(assembly, "TEMPLATE", template)
    with pytest.raises(MeasurementError, match="UNKNOWN"):
        assembly.render_deck("h.spice", tmp_path / "core.spice", 3, Run(1, 1, 0), "run.txt", {})


def test_a_code_outside_the_trim_fails(tmp_path):
    with pytest.raises(ValueError):
        assembly.render_deck("h.spice", tmp_path / "core.spice", 8, Run(1, 1, 0), "run.txt", {})


# ------------------------------------------------------------------------------
# Figures over the runs
# ------------------------------------------------------------------------------
def legs(match, steered, margin):
    return {"out_match_pct": match, "lag_steered_pct": steered, "steer_margin_ns": margin}


def run_set(gains=GAINS, g1=G1, k1=K1, k2=K2, steering=None):
    """Four runs whose outputs follow the given gains exactly, with offsets and
    chop terms that the fits must take out."""
    results = []
    first_plates = (0.010, -0.004, 0.007, -0.012)
    second_plates = (0.003, 0.009, -0.006, -0.002)
    for index, entry in enumerate(assembly.RUNS):
        run = Run(*entry)
        chop = -1.0 if run.chop(assembly.MEASURED) else 1.0
        residue = 1e-3 * run.levels_mv()[assembly.MEASURED] + 0.1e-3 * index
        out_a = chop * (gains["a"] * residue + 0.4e-3) + 0.2e-3
        out_b = gains["b"] * out_a + 1.1e-3 - 0.3e-3 * chop
        out_c = gains["c"] * out_b - 0.7e-3
        written = g1 * residue + 0.5e-3 * chop + 0.2e-3
        step = k1 * first_plates[index] + k2 * second_plates[index] + 0.05e-3
        figures = steering[index] if steering else {stage: legs(0.1, 99.9, 0.2) for stage in assembly.STAGES}
        results.append(RunFigures(run, chop, residue, {"a": out_a, "b": out_b, "c": out_c}, written, step,
                                  first_plates[index], second_plates[index], figures))
    return results


def test_known_gains_come_back():
    found = assembly.figures(run_set())
    for stage, gain in GAINS.items():
        assert found[f"gain_{stage}"] == pytest.approx(gain, rel=1e-9)
    assert found["chain_gain"] == pytest.approx(GAINS["a"] * GAINS["b"] * GAINS["c"], rel=1e-9)
    assert found["g1"] == pytest.approx(G1, rel=1e-9)
    assert (found["k1"], found["k2"]) == pytest.approx((K1, K2), rel=1e-9)
    # G1*k1/2 = 0.8806 lies further from 0.95 than -G1*k2 = 0.8917
    assert found["ef_product"] == pytest.approx(G1 * K1 / 2, rel=1e-9)


def test_a_halved_or_inverted_stage_is_read_as_such():
    found = assembly.figures(run_set(gains={"a": -1.90, "b": 1.025, "c": 1.97}))
    assert found["gain_a"] == pytest.approx(-1.90, rel=1e-9)
    assert found["gain_b"] == pytest.approx(1.025, rel=1e-9)


def test_stage_a_is_read_through_chop():
    # an output that ignores chop is a stage whose gain flips with it: its
    # slope over the residue comes out near zero, not 1.90
    results = run_set()
    for result in results:
        result.outputs["a"] = abs(result.outputs["a"]) * np.sign(result.residue)
    assert abs(assembly.figures(results)["gain_a"]) < 0.5


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_the_worst_steering_is_picked_in_either_order(order):
    values = [legs(0.1, 99.95, 0.30), legs(-2.4, 99.2, 0.05), legs(1.1, 97.5, 0.12), legs(0.2, 99.99, 0.40)]
    steering = [{stage: values[index] for stage in assembly.STAGES} for index in order]
    found = assembly.figures(run_set(steering=steering))
    assert found["leg_match_b_pct"] == pytest.approx(2.4)
    assert found["lag_steered_b_pct"] == pytest.approx(97.5)
    assert found["steer_margin_c_ns"] == pytest.approx(0.05)


def test_a_run_without_a_margin_gives_none():
    steering = [{stage: legs(0.1, 99.9, 0.2) for stage in assembly.STAGES} for _ in range(4)]
    steering[2]["b"] = legs(0.1, 96.0, None)
    found = assembly.figures(run_set(steering=steering))
    assert found["steer_margin_b_ns"] is None and found["steer_margin_a_ns"] == pytest.approx(0.2)


def test_fewer_runs_fail():
    with pytest.raises(MeasurementError, match="four"):
        assembly.figures(run_set()[:3])


def test_a_garbled_output_fails():
    results = run_set()
    results[1].outputs["b"] = float("nan")
    with pytest.raises(MeasurementError):
        assembly.figures(results)


def test_runs_at_one_residue_fail():
    results = run_set()
    for result in results:
        result.residue = 1e-3
    with pytest.raises(MeasurementError, match="spans"):
        assembly.figures(results)


# ------------------------------------------------------------------------------
# Instants in a table
# ------------------------------------------------------------------------------
def step(time, at, rising=True, level=VDD):
    high = time >= at if rising else time < at
    return np.where(high, level, 0.0)


def chain_table(done_b=None, freeze_lead=0.2):
    """A table of the measured conversion's start, the three dones and the
    out_on gates that freeze ends. Times in ns; done_b None leaves stage B
    running."""
    time = np.arange(0.0, assembly.STOP_NS, 0.01) * NS
    begin = assembly.conversion_start(assembly.MEASURED)
    start = begin + assembly.START_ON
    dones = {"a": start + 4.0, "b": done_b, "c": start + 11.0}
    table = {"time": time,
             "v(xcore.start)": step(time, start * NS) * step(time, (begin + assembly.START_OFF) * NS, False)}
    for stage, node in assembly.DONE_NODES.items():
        table[node] = np.zeros_like(time) if dones[stage] is None else step(time, dones[stage] * NS)
        for side, lag in (("p", 0.0), ("n", 0.05)):
            fall = (dones[stage] or start + 8.0) - freeze_lead + lag
            table[f"v(xcore.xst{stage}.out_on_{side})"] = step(time, fall * NS, False)
    return table, start, dones


def test_instants_of_the_measured_conversion():
    table, start, dones = chain_table(done_b=assembly.conversion_start(1) + assembly.START_ON + 7.0)
    found = assembly.chain_instants(table, VDD, assembly.MEASURED)
    assert found["start"] == pytest.approx(start * NS, abs=0.02 * NS)
    for stage in assembly.STAGES:
        assert found[stage] == pytest.approx(dones[stage] * NS, abs=0.02 * NS)


def test_a_stage_that_never_freezes_fails():
    table, _, _ = chain_table(done_b=None)
    with pytest.raises(MeasurementError, match="stage B did not freeze"):
        assembly.chain_instants(table, VDD, assembly.MEASURED)


def test_freeze_is_the_first_gate_fall_near_done():
    done_b = assembly.conversion_start(1) + assembly.START_ON + 7.0
    table, start, dones = chain_table(done_b=done_b)
    found = assembly.freeze_instant(table, VDD, "b", (start + 4.0) * NS, done_b * NS)
    assert found == pytest.approx((done_b - 0.2) * NS, abs=0.02 * NS)


def test_a_pulse_end_far_from_done_fails():
    done_b = assembly.conversion_start(1) + assembly.START_ON + 7.0
    table, start, _ = chain_table(done_b=done_b, freeze_lead=2.0)
    with pytest.raises(MeasurementError, match="stage B"):
        assembly.freeze_instant(table, VDD, "b", (start + 4.0) * NS, done_b * NS)


@pytest.mark.parametrize("supply, degrees", [(1.08, 27.0), (1.2, 85.0)])
def test_a_run_at_other_conditions_fails(supply, degrees):
    table = {"v(vdda)": np.array([supply, supply]), "v(celsius)": np.array([degrees, degrees])}
    with pytest.raises(MeasurementError, match="expected"):
        assembly.check_conditions(table, 1.2, 27.0, "run_pp0")


def test_a_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(assembly.trim, "run_ngspice", lambda deck, log: (log.write_text("done\n"), "done\n")[1])
    with pytest.raises(MeasurementError, match="no simulator table"):
        assembly.measure_run("h.spice", tmp_path / "core.spice", tmp_path, 3, 1.2, 27.0, Run(1, 1, 0), {})


# ------------------------------------------------------------------------------
# Mismatch samples
# ------------------------------------------------------------------------------
def mismatch_pair(gains=GAINS, chop=-1.0, residue=4e-3):
    """The two runs of a sample, outputs following the gains with offsets."""
    results = []
    for sign in (1, -1):
        out_a = chop * gains["a"] * sign * residue + 0.3e-3
        out_b = gains["b"] * out_a - 0.8e-3
        out_c = gains["c"] * out_b + 0.5e-3
        results.append((chop, sign * residue + 0.2e-3, {"a": out_a, "b": out_b, "c": out_c}))
    return results


def test_mismatch_runs_take_both_signs_in_one_chop_state():
    runs = [Run(*entry) for entry in assembly.MISMATCH_RUNS]
    assert sorted(run.levels_mv()[0] > 0 for run in runs) == [False, True]
    assert len({run.chop(0) for run in runs}) == 1
    # the first share keeps about 0.64 of the sampled level: a 4 mV residue
    assert all(abs(run.levels_mv()[0]) * 0.64 == pytest.approx(4.0, abs=0.1) for run in runs)


@pytest.mark.parametrize("chop", [1.0, -1.0])
def test_mismatch_gains_come_back_in_either_order(chop):
    pair = mismatch_pair(chop=chop)
    for results in (pair, pair[::-1]):
        found = assembly.mismatch_gains(results)
        for stage, gain in GAINS.items():
            assert found[f"gain_{stage}"] == pytest.approx(gain, rel=1e-9)


def test_a_halved_or_inverted_mismatch_stage_is_read_as_such():
    found = assembly.mismatch_gains(mismatch_pair(gains={"a": -1.90, "b": 1.025, "c": 1.97}))
    assert found["gain_a"] == pytest.approx(-1.90, rel=1e-9)
    assert found["gain_b"] == pytest.approx(1.025, rel=1e-9)


def test_mismatch_runs_in_two_chop_states_fail():
    results = mismatch_pair()
    results[1] = (-results[1][0], *results[1][1:])
    with pytest.raises(MeasurementError, match="chop"):
        assembly.mismatch_gains(results)


@pytest.mark.parametrize("count", [1, 3])
def test_a_mismatch_sample_without_two_runs_fails(count):
    with pytest.raises(MeasurementError, match="two"):
        assembly.mismatch_gains((mismatch_pair() * 2)[:count])


def test_a_mismatch_input_that_did_not_move_fails():
    results = mismatch_pair()
    results[1] = (results[1][0], results[0][1], results[1][2])
    with pytest.raises(MeasurementError, match="stage A"):
        assembly.mismatch_gains(results)


def test_a_garbled_mismatch_output_fails():
    results = mismatch_pair()
    results[0][2]["c"] = float("nan")
    with pytest.raises(MeasurementError, match="finite"):
        assembly.mismatch_gains(results)


def mismatch_table(chop_level=0.0):
    """Conversion 0 of a mismatch run: start, three dones, and plates and
    outputs that step to their read values at the stage's done."""
    time = np.arange(0.0, assembly.MISMATCH_STOP, 0.01) * NS
    start = assembly.conversion_start(0) + assembly.START_ON
    dones = {"a": start + 5.0, "b": start + 12.0, "c": start + 20.0}
    table = {"time": time, "v(xcore.start)": step(time, start * NS),
             "v(xcore.chop)": np.full_like(time, chop_level),
             "v(xcore.topp)": np.full_like(time, 0.602), "v(xcore.topn)": np.full_like(time, 0.598)}
    for stage, node in assembly.DONE_NODES.items():
        table[node] = step(time, dones[stage] * NS)
    for stage, level in (("a", 8e-3), ("b", -16e-3), ("c", 30e-3)):
        name = assembly.OUTPUTS[stage]
        table[f"v(xcore.{name}p)"] = 1.0 + step(time, dones[stage] * NS, level=level / 2)
        table[f"v(xcore.{name}n)"] = 1.0 - step(time, dones[stage] * NS, level=level / 2)
    return table


def test_a_mismatch_run_is_read_at_its_instants():
    run = Run(1, 1, 1, 6.3)
    assert run.chop(0) == 0
    chop, residue, outputs = assembly.mismatch_figures(mismatch_table(), VDD, run)
    assert chop == 1.0 and residue == pytest.approx(4e-3)
    assert outputs == pytest.approx({"a": 8e-3, "b": -16e-3, "c": 30e-3})


def test_a_mismatch_run_in_the_wrong_chop_state_fails():
    with pytest.raises(MeasurementError, match="chop"):
        assembly.mismatch_figures(mismatch_table(chop_level=VDD), VDD, Run(1, 1, 1, 6.3))


# ------------------------------------------------------------------------------
# Stage outputs
# ------------------------------------------------------------------------------
def settling_table():
    """Outputs that step at each done; stage C's then settles 2 % lower over
    2 ns, as its output shares charge with the bank. Times in ns."""
    time = np.arange(0.0, 100.0, 0.01) * NS
    dones = {"a": 20.0, "b": 30.0, "c": 40.0}
    levels = {"a": 8e-3, "b": -16e-3, "c": 30e-3}
    table = {"time": time}
    for stage, name in assembly.OUTPUTS.items():
        level = levels[stage] * step(time, dones[stage] * NS, level=1.0)
        if stage == "c":
            level = level * (1 - 0.02 * np.clip((time / NS - dones[stage]) / 2.0, 0.0, 1.0))
        table[f"v(xcore.{name}p)"] = 0.9 + level / 2
        table[f"v(xcore.{name}n)"] = 0.9 - level / 2
    return table, {stage: at * NS for stage, at in dones.items()}


def test_stage_c_is_read_settled_and_the_others_after_their_done():
    table, instants = settling_table()
    outputs = assembly.stage_outputs(table, instants, 60.0 * NS)
    assert outputs == pytest.approx({"a": 8e-3, "b": -16e-3, "c": 30e-3 * 0.98}, rel=1e-6)
    # 0.5 ns after its done stage C has moved only a quarter of its settling
    early = assembly.stage_outputs(table, instants, instants["c"] + assembly.AFTER_DONE)
    assert early["c"] == pytest.approx(30e-3 * (1 - 0.02 / 4), rel=1e-6)


def test_stage_c_read_before_it_settles_fails():
    table, instants = settling_table()
    with pytest.raises(MeasurementError, match="before its output has settled"):
        assembly.stage_outputs(table, instants, instants["c"])


def test_stage_c_read_outside_the_run_fails():
    table, instants = settling_table()
    with pytest.raises(MeasurementError, match="outside"):
        assembly.stage_outputs(table, instants, 120.0 * NS)
