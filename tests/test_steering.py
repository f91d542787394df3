# ==============================================================================
# test_steering.py      Tests of the I_OUT steering figures
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from casvet import steering, trim
from casvet.steering import (SteeringError, conversion_figures, find_devices, probe_vectors, steering_figures,
                             subcircuit_instances, worst_figures)

ROOT              = Path(__file__).resolve().parents[1]
SCHEMATIC_NETLIST = ROOT / "spice" / "vtv_core.spice"
NS                = 1e-9

# stage A's events in a synthetic conversion, in ns
START  = 17.5
TRIP   = 22.0
FREEZE = 24.0
DONE   = 24.5


# ------------------------------------------------------------------------------
# Synthetic conversion
# ------------------------------------------------------------------------------
def ramp(time, begin, width):
    return np.clip((time - begin) / width, 0.0, 1.0)


def conversion(lead="p", lead_start=23.0, lag_start=23.2, lead_leg=700e-6, lag_leg=701.4e-6, plateau=0.995,
               settle=0.03, glitch=0.0, out_margins=(0.30, 0.25), mirror_margins=(0.12, 0.15), droop=3e-3,
               spike=0.0, offset=0.0):
    """One stage A conversion in ns, offset by offset ns. The legs start at the
    trip into the dump, the leading leg settles by settle during its pulse,
    each side is steered over 0.2 ns and crosses one half at its pulse start,
    and both legs collapse after freeze. A glitch bumps the leading leg just
    before its pulse, and a spike bumps both legs for 0.1 ns from freeze."""
    time = np.arange(offset, offset + 40.0, 0.002)
    local = time - offset
    lag = "n" if lead == "p" else "p"
    collapse = FREEZE + (0.1 if spike else 0.0)
    columns = {}
    for side, begin, leg in ((lead, lead_start, lead_leg), (lag, lag_start, lag_leg)):
        running = ramp(local, TRIP, 0.05) * (1 - ramp(local, collapse, 0.1))
        current = leg * running * (1 + spike * ramp(local, FREEZE, 0.02) * (1 - ramp(local, FREEZE + 0.08, 0.02)))
        if side == lead:
            current = current * (1 + settle * (1 - ramp(local, begin + 0.2, 0.3)))
            current = current * (1 + glitch * (ramp(local, begin - 0.15, 0.1) - ramp(local, begin - 0.05, 0.1)))
        # the out share crosses one half at begin
        share = plateau * ramp(local, begin - 0.1 / plateau, 0.2)
        columns[f"out_{side}"] = current * share
        columns[f"dump_{side}"] = current * (1 - share)
    for name, values in (("out_margin", out_margins), ("mirror_margin", mirror_margins)):
        for side, value in zip(("p", "n"), values):
            # falls by 0.2 V over the pulse, so the figure must be read at freeze
            columns[f"{name}_{side}"] = value + 0.2 * (1 - ramp(local, TRIP, FREEZE - TRIP))
    # the rail droops through the stage and further once stage A is frozen
    rail = 0.73 + 0.002 * ramp(local, START - 2, 2)
    rail -= droop * ramp(local, TRIP, 0.3) * (1 - ramp(local, FREEZE - 0.5, 0.3))
    rail -= 10e-3 * ramp(local, FREEZE + 0.3, 0.2)
    columns["rail"] = rail
    return time * NS, columns


def figures_of(**options):
    time, columns = conversion(**options)
    return conversion_figures(time, columns, START * NS, DONE * NS)


def lagging_steered(lag_start, plateau=0.995):
    """Instant at which the synthetic lagging share reaches 99 %."""
    return lag_start - 0.1 / plateau + 0.2 * steering.STEERED / plateau


# ------------------------------------------------------------------------------
# One conversion
# ------------------------------------------------------------------------------
def test_known_conversion():
    figures = figures_of()
    assert figures["leading"] == "p"
    assert figures["freeze_ns"] == pytest.approx(FREEZE, abs=0.006)
    assert figures["steer_margin_ns"] == pytest.approx(FREEZE - lagging_steered(23.2), abs=0.006)
    assert figures["leg_match_pct"] == pytest.approx(0.2, abs=1e-3)
    assert figures["leg_settle_pct"] == pytest.approx(3.0, abs=1e-3)
    assert figures["iout_margin_v"] == pytest.approx(0.25, abs=1e-3)
    assert figures["iout_mirror_margin_v"] == pytest.approx(0.12, abs=1e-3)
    # the rail's rise after the reference instant is no droop
    assert figures["rail_droop_mv"] == pytest.approx(3.0 - 0.1, abs=1e-3)


def test_either_side_may_lead():
    figures = figures_of(lead="n", lead_leg=701.4e-6, lag_leg=700e-6, out_margins=(0.25, 0.30),
                         mirror_margins=(0.15, 0.12))
    assert figures["leading"] == "n"
    assert figures["leg_match_pct"] == pytest.approx(100 * (700 / 701.4 - 1), abs=1e-3)
    assert figures["iout_margin_v"] == pytest.approx(0.25, abs=1e-3)
    assert figures["iout_mirror_margin_v"] == pytest.approx(0.12, abs=1e-3)


def test_margin_follows_the_lagging_edge():
    early, late = figures_of(lag_start=23.2), figures_of(lag_start=23.6)
    assert early["steer_margin_ns"] - late["steer_margin_ns"] == pytest.approx(0.4, abs=0.006)
    assert figures_of(lead_start=22.6)["steer_margin_ns"] == pytest.approx(early["steer_margin_ns"], abs=0.006)


def test_freeze_spike_is_not_read_as_the_flat_top():
    figures = figures_of(spike=0.5)
    assert figures["freeze_ns"] == pytest.approx(FREEZE, abs=0.006)
    assert figures["leg_match_pct"] == pytest.approx(0.2, abs=1e-3)


def test_settling_sign():
    assert figures_of(settle=-0.05)["leg_settle_pct"] == pytest.approx(-5.0, abs=1e-3)
    assert figures_of(settle=0.0)["leg_settle_pct"] == pytest.approx(0.0, abs=1e-3)


def test_settling_is_read_before_the_steering_glitch():
    assert figures_of(glitch=0.3)["leg_settle_pct"] == pytest.approx(3.0, abs=1e-3)


def test_droop_counts_only_until_freeze():
    assert figures_of(droop=0.0)["rail_droop_mv"] == 0.0
    assert figures_of(droop=6e-3)["rail_droop_mv"] == pytest.approx(5.9, abs=1e-3)


@pytest.mark.parametrize("options, note", [
    ({"plateau": 0.98}, "the lagging side n carried 98.00 % of its leg at freeze"),
    ({"lag_start": 25.0}, "the lagging side n carried 0.00 % of its leg at freeze"),
])
def test_a_lagging_side_not_steered_gives_no_margin(options, note):
    figures = figures_of(**options)
    assert figures["steer_margin_ns"] is None and figures["notes"] == [note]
    assert figures["leading"] == "p" and figures["iout_margin_v"] == pytest.approx(0.25, abs=1e-3)


def test_a_leg_still_rising_at_its_pulse_gives_no_settling():
    time, columns = conversion()
    local = time / NS
    creep = 1 + 0.2 * np.clip((local - TRIP) / (23.5 - TRIP), 0, 1)
    for name in ("out_p", "dump_p"):
        columns[name] = columns[name] * creep
    figures = conversion_figures(time, columns, START * NS, DONE * NS)
    assert figures["leg_settle_pct"] is None and "still rising" in figures["notes"][0]
    assert figures["steer_margin_ns"] == pytest.approx(FREEZE - lagging_steered(23.2), abs=0.006)


def test_settling_is_read_after_the_start_up_overshoot():
    time, columns = conversion(glitch=0.3)
    local = time / NS
    overshoot = 1 + 0.4 * np.exp(-np.clip(local - TRIP - 0.05, 0, None) / 0.1) * (local > TRIP)
    for name in ("out_p", "dump_p", "out_n", "dump_n"):
        columns[name] = columns[name] * overshoot
    figures = conversion_figures(time, columns, START * NS, DONE * NS)
    # read at the kick's onset, 0.8 ns into the decay
    expected = 100 * (1.03 * (1 + 0.4 * math.exp(-8.0)) - 1)
    assert figures["leg_settle_pct"] == pytest.approx(expected, abs=1e-3)


def test_no_pulse_on_either_side_fails():
    with pytest.raises(SteeringError, match="neither side"):
        figures_of(lead_start=25.0, lag_start=25.2)


def test_a_window_outside_the_run_fails():
    time, columns = conversion()
    with pytest.raises(SteeringError, match="outside"):
        conversion_figures(time, columns, 38.5 * NS, 39.5 * NS)


def test_legs_never_flat_fail():
    time, columns = conversion()
    wobble = 1 + 0.05 * np.sin(2 * np.pi * time / (0.05 * NS))
    for name in ("out_p", "dump_p", "out_n", "dump_n"):
        columns[name] = columns[name] * wobble
    with pytest.raises(SteeringError, match="flat"):
        conversion_figures(time, columns, START * NS, DONE * NS)


def test_lagging_share_and_output_match_at_freeze():
    figures = figures_of(plateau=0.98)
    assert figures["lag_steered_pct"] == pytest.approx(98.0, abs=1e-3)
    # the lagging output carries 98 % of a leg 0.2 % above the leading one
    assert figures["out_match_pct"] == pytest.approx(100 * (0.98 * 701.4 / (0.98 * 700) - 1), abs=1e-3)
    swapped = figures_of(lead="n", lead_leg=701.4e-6, lag_leg=700e-6)
    assert swapped["out_match_pct"] == pytest.approx(100 * (700 / 701.4 - 1), abs=1e-3)


def cut_on_an_edge(decay=0.2):
    """Both pulses start with a 30 % overshoot that decays over decay ns, and
    freeze comes before the lagging one has settled."""
    time, columns = conversion(lag_start=23.7, spike=0.5)
    local = time / NS
    for side, begin in (("p", 23.0), ("n", 23.7)):
        overshoot = 1 + 0.3 * np.exp(-np.clip(local - begin, 0, None) / decay) * (local > begin)
        columns[f"out_{side}"] = columns[f"out_{side}"] * overshoot
    return time, columns


def test_legs_are_read_at_a_given_freeze():
    time, columns = cut_on_an_edge()
    figures = conversion_figures(time, columns, START * NS, DONE * NS, freeze=FREEZE * NS)
    assert figures["freeze_ns"] == pytest.approx(FREEZE, abs=0.006)
    # the lagging output is 0.3 ns into its decay, the leading one 1 ns
    lag = 701.4 * (1 + 0.3 * math.exp(-0.3 / 0.2))
    lead = 700 * (1 + 0.3 * math.exp(-1.0 / 0.2))
    assert figures["out_match_pct"] == pytest.approx(100 * (lag / lead - 1), abs=0.2)
    earlier = conversion_figures(time, columns, START * NS, DONE * NS, freeze=(FREEZE - 0.1) * NS)
    assert earlier["out_match_pct"] > figures["out_match_pct"] + 2


def test_a_freeze_outside_the_legs_run_fails():
    time, columns = conversion()
    for instant in (20.0, 25.0):
        with pytest.raises(SteeringError, match="outside the legs"):
            conversion_figures(time, columns, START * NS, DONE * NS, freeze=instant * NS)


# ------------------------------------------------------------------------------
# Worst over conversions
# ------------------------------------------------------------------------------
def figure_set(margin, match, settle, iout, mirror, droop):
    return {"steer_margin_ns": margin, "leg_match_pct": match, "leg_settle_pct": settle, "iout_margin_v": iout,
            "iout_mirror_margin_v": mirror, "rail_droop_mv": droop}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_each_figure_apart(order):
    first = figure_set(0.9, -0.25, 2.0, 0.20, 0.05, 0.4)
    second = figure_set(0.8, 0.10, -4.0, 0.30, 0.02, 0.9)
    worst = worst_figures([first, second][::order])
    assert worst.steer_margin_ns == 0.8
    assert worst.leg_match_pct == 0.25
    assert worst.leg_settle_pct == -4.0
    assert worst.iout_margin_v == 0.20
    assert worst.iout_mirror_margin_v == 0.02
    assert worst.rail_droop_mv == 0.9


def test_a_margin_missing_in_one_conversion_is_missing_in_the_worst():
    worst = worst_figures([figure_set(0.9, 0.1, 2.0, 0.2, 0.05, 0.4), figure_set(None, 0.2, None, 0.3, 0.04, 0.5)])
    assert worst.steer_margin_ns is None and worst.leg_settle_pct is None
    assert (worst.leg_match_pct, worst.iout_margin_v, worst.rail_droop_mv) == (0.2, 0.2, 0.5)


@pytest.mark.parametrize("conversions", [
    [],
    [figure_set(0.9, math.nan, 2.0, 0.2, 0.05, 0.4)],
    [{"steer_margin_ns": 0.9}],
    [figure_set(0.9, 0.1, 2.0, None, 0.05, 0.4)],
    [figure_set(0.9, None, 2.0, 0.2, 0.05, 0.4)],
    [figure_set(math.inf, 0.1, 2.0, 0.2, 0.05, 0.4)],
])
def test_worst_refuses_missing_or_garbled(conversions):
    with pytest.raises(SteeringError):
        worst_figures(conversions)


def vectors_of(names):
    return {(role, quantity): f"{role}.{quantity}" for role in names for quantity in ("ids", "vds", "vdss")}


def table_of(conversions):
    """A probe table of several synthetic conversions laid end to end, with
    the margins split into V_DS and V_DSAT."""
    times, columns = [], {}
    for offset, options in enumerate(conversions):
        time, values = conversion(offset=40.0 * offset, **options)
        times.append(time)
        for name, value in values.items():
            columns.setdefault(name, []).append(value)
    columns = {name: np.concatenate(parts) for name, parts in columns.items()}
    vectors = probe_vectors({f"{role}_{side}": f"x{role}_{side}" for role in steering.ROLES for side in "pn"})
    table = {"time": np.concatenate(times), steering.RAIL: columns["rail"]}
    for side in "pn":
        table[vectors[f"out_cascode_{side}", "ids"]] = columns[f"out_{side}"]
        table[vectors[f"dump_cascode_{side}", "ids"]] = columns[f"dump_{side}"]
        for role, name in (("out_cascode", "out_margin"), ("out_mirror", "mirror_margin")):
            table[vectors[f"{role}_{side}", "vdss"]] = np.full_like(columns[name + "_" + side], 0.15)
            table[vectors[f"{role}_{side}", "vds"]] = columns[name + "_" + side] + 0.15
    return table, vectors


def test_figures_over_a_run():
    table, vectors = table_of([{}, {"lag_start": 23.5, "lead": "n", "lag_leg": 699e-6}])
    windows = [(index, ((40 * index + START) * NS, (40 * index + DONE) * NS)) for index in range(2)]
    worst, each = steering_figures(table, vectors, windows)
    assert [figures["leading"] for figures in each] == ["p", "n"]
    assert worst.steer_margin_ns == pytest.approx(FREEZE - lagging_steered(23.5), abs=0.006)
    assert worst.leg_match_pct == pytest.approx(0.2, abs=1e-3)
    assert worst.iout_margin_v == pytest.approx(0.25, abs=1e-3)


def test_a_conversion_without_a_margin_is_named():
    table, vectors = table_of([{}, {"plateau": 0.9}])
    windows = [(index + 5, ((40 * index + START) * NS, (40 * index + DONE) * NS)) for index in range(2)]
    worst, _ = steering_figures(table, vectors, windows)
    assert worst.steer_margin_ns is None and worst.leg_settle_pct == pytest.approx(3.0, abs=1e-3)
    assert worst.notes == ["conversion 6: the lagging side n carried 90.00 % of its leg at freeze"]


def test_a_failed_conversion_is_named():
    table, vectors = table_of([{}, {"lead_leg": 0.0, "lag_leg": 0.0}])
    windows = [(index + 5, ((40 * index + START) * NS, (40 * index + DONE) * NS)) for index in range(2)]
    with pytest.raises(SteeringError, match="conversion 6"):
        steering_figures(table, vectors, windows)


# ------------------------------------------------------------------------------
# Devices in the netlist
# ------------------------------------------------------------------------------
SCHEMATIC = {"out_cascode_p": "xout_cascode_p", "out_cascode_n": "xout_cascode_n",
             "dump_cascode_p": "xdump_cascode_p", "dump_cascode_n": "xdump_cascode_n",
             "out_mirror_p": "xout_mirror_p", "out_mirror_n": "xout_mirror_n"}

EXTRACTED = """* vtv_core, extracted
.subckt vtv_core inp inn outp outn vbn_out vsteer vdd vss
Xmerged3 out_mirror_p vbn_out vss vss sg13_lv_nmos w=326u l=1u ng=326
Xmerged7 out_mirror_n out_gate_n outn vss sg13_lv_nmos w=36u l=0.18u ng=6
Xmerged8 vss vbn_out out_mirror_n vss sg13_lv_nmos w=326u l=1u ng=326
Xmerged13 out_mirror_p out_gate_p outp vss
+ sg13_lv_nmos w=36u l=0.18u ng=6
Xmerged14 vdd dump_gate_p out_mirror_p vss sg13_lv_nmos w = 36u l=0.18u ng=6
Xmerged15 out_mirror_n dump_gate_n vdd vss sg13_lv_nmos w=36u l=0.18u ng=6
Xmerged16 outp out_gate_p out_mirror_p vdd sg13_lv_pmos w=1u l=0.13u
Xmerged17 trim0_mirror_p trim0 out_mirror_p vss sg13_lv_nmos w=1u l=0.13u
C0 outp vss 1.2f
.ends vtv_core
"""


def test_schematic_devices_by_their_connections():
    assert find_devices((ROOT / "spice" / "vtv_core.spice").read_text()) == SCHEMATIC


def test_extracted_devices_either_way_round():
    assert find_devices(EXTRACTED) == {
        "out_cascode_p": "xmerged13", "out_cascode_n": "xmerged7",
        "dump_cascode_p": "xmerged14", "dump_cascode_n": "xmerged15",
        "out_mirror_p": "xmerged3", "out_mirror_n": "xmerged8"}


def test_probe_names():
    vectors = probe_vectors(find_devices(EXTRACTED))
    assert vectors["out_cascode_p", "ids"] == "@n.xsta.xcore.xmerged13.nsg13_lv_nmos[ids]"
    assert vectors["out_mirror_n", "vdss"] == "@n.xsta.xcore.xmerged8.nsg13_lv_nmos[vdss]"
    assert ("dump_cascode_p", "vds") not in vectors and len(vectors) == 12


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Xmerged14 vdd", "Xmerged14 vbc"), "0 sg13_lv_nmos devices between"),
    (lambda text: text.replace("C0 outp", "Xmerged18 outp out_gate_p out_mirror_p vss sg13_lv_nmos w=1u\nC0 outp"),
     "2 sg13_lv_nmos devices between"),
    (lambda text: text + text, "2 times"),
    (lambda text: text.replace(".subckt vtv_core", ".subckt vtv_other").replace(".ends vtv_core", ".ends"), "0 times"),
    (lambda text: text.replace("Xmerged8 vss vbn_out out_mirror_n vss", "Xmerged8 vss vbn_out out_mirror_n"),
     "three terminals|3 terminals"),
])
def test_netlist_faults_fail(change, message):
    with pytest.raises(SteeringError, match=message):
        find_devices(change(EXTRACTED))


def test_devices_of_inner_subcircuits_are_not_the_core_s():
    text = EXTRACTED.replace(".subckt vtv_core", ".subckt inner a b\nXinner outp g out_mirror_p vss sg13_lv_nmos\n"
                                                  ".ends inner\n.subckt vtv_core")
    assert find_devices(text)["out_cascode_p"] == "xmerged13"
    names = [name for name, _, _ in subcircuit_instances(text)]
    assert "xinner" not in names and "xmerged17" in names


# ------------------------------------------------------------------------------
# Trimmed run with a stand-in simulator
# ------------------------------------------------------------------------------
LEVELS = (-6.0, 6.0)


def stand_in_log(conversions, gain=2.0):
    lines = []
    for index, level in enumerate(conversions):
        chop = 1.2 if index % 2 == 0 else 0.0
        sign = -1 if chop else 1
        value = level * 1e-3
        lines.append(f"point_{index} = {value} {sign * gain * value + 1e-4} {DONE - START} {value} {value} {chop}")
    return "\n".join(lines + ["sim_vdd = 1.2", "sim_temp = 27"]) + "\n"


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, fmt="%.10e", header=" ".join(names), comments="")


def stand_in_simulator(monkeypatch, conversions, write=True, each=None):
    decks = []

    def run(deck_path, log_path):
        text = Path(deck_path).read_text()
        decks.append(text)
        if write and "wrdata" in text:
            table, _ = table_of([dict(each or {}) for _ in conversions])
            write_table(Path(deck_path).parent / f"{Path(deck_path).stem}.steering.txt", table)
        log = stand_in_log(conversions)
        Path(log_path).write_text(log)
        return log

    monkeypatch.setattr(trim, "run_ngspice", run)
    return decks


def test_trimmed_run_gives_its_figures(monkeypatch, tmp_path):
    decks = stand_in_simulator(monkeypatch, trim.conversion_levels(LEVELS))
    result = trim.measure_gain("h.spice", SCHEMATIC_NETLIST, tmp_path, 3, 1.2, 27.0, "trimmed",
                               levels_mv=LEVELS, steering=True)
    assert result.gain == pytest.approx(2.0, rel=1e-6)
    assert "@n.xsta.xcore.xout_cascode_p.nsg13_lv_nmos[ids]" in decks[0]
    assert "wrdata trimmed.steering.txt" in decks[0]
    assert result.steering.steer_margin_ns == pytest.approx(FREEZE - lagging_steered(23.2), abs=0.006)
    assert result.steering.leg_match_pct == pytest.approx(0.2, abs=1e-3)
    assert result.steering.rail_droop_mv == pytest.approx(2.9, abs=1e-3)


def test_other_runs_save_no_probes(monkeypatch, tmp_path):
    decks = stand_in_simulator(monkeypatch, trim.conversion_levels(LEVELS))
    result = trim.measure_gain("h.spice", SCHEMATIC_NETLIST, tmp_path, 3, 1.2, 27.0, "untrimmed",
                               levels_mv=LEVELS)
    assert result.steering is None
    assert "@n." not in decks[0] and "wrdata" not in decks[0] and "vsteer)" not in decks[0].split(".control")[1]


def test_a_stale_probe_table_is_not_read(monkeypatch, tmp_path):
    stand_in_simulator(monkeypatch, trim.conversion_levels(LEVELS), write=False)
    (tmp_path / "trimmed.steering.txt").write_text("time\n0\n1\n")
    with pytest.raises(trim.SimulationError, match="trimmed"):
        trim.measure_gain("h.spice", SCHEMATIC_NETLIST, tmp_path, 3, 1.2, 27.0, "trimmed",
                          levels_mv=LEVELS, steering=True)


def test_a_run_without_steering_keeps_its_other_figures(monkeypatch, tmp_path):
    stand_in_simulator(monkeypatch, trim.conversion_levels(LEVELS), each={"plateau": 0.95})
    result = trim.measure_gain("h.spice", SCHEMATIC_NETLIST, tmp_path, 3, 1.2, 27.0, "trimmed",
                               levels_mv=LEVELS, steering=True)
    assert result.steering.steer_margin_ns is None and len(result.steering.notes) == 4
    assert result.steering.notes[0].startswith("conversion 1: the lagging side")
    assert result.steering.leg_match_pct == pytest.approx(0.2, abs=1e-3)


def test_a_run_without_legs_fails(monkeypatch, tmp_path):
    stand_in_simulator(monkeypatch, trim.conversion_levels(LEVELS), each={"lead_leg": 0.0, "lag_leg": 0.0})
    with pytest.raises(trim.SimulationError, match="conversion 1: the I_OUT legs carry no current"):
        trim.measure_gain("h.spice", SCHEMATIC_NETLIST, tmp_path, 3, 1.2, 27.0, "trimmed",
                          levels_mv=LEVELS, steering=True)


def test_a_netlist_without_the_devices_fails_before_simulating(monkeypatch, tmp_path):
    decks = stand_in_simulator(monkeypatch, trim.conversion_levels(LEVELS))
    netlist = tmp_path / "core.spice"
    netlist.write_text(EXTRACTED.replace("Xmerged14 vdd", "Xmerged14 vbc"))
    with pytest.raises(trim.SimulationError, match="dump_cascode_p"):
        trim.measure_gain("h.spice", netlist, tmp_path, 3, 1.2, 27.0, "trimmed", levels_mv=LEVELS, steering=True)
    assert decks == []
