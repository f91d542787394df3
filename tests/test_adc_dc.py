# ==============================================================================
# test_adc_dc.py        Converter bench figures from a synthetic run
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import adc_dc  # noqa: E402
from casvet import measure  # noqa: E402
from casvet.measure import MeasurementError  # noqa: E402

VDD = 1.2
VREF = 1.0
CONVERSIONS = adc_dc.SETTLE + adc_dc.MEASURED + 2
ALPHA = 0.644
K_EF = 0.95 / 8
LOG = ("t_begin = 1.0e-06\n"
       "t_end = 7.4e-06\n"
       "q_vdda = -1.6e-09 from= 1.0e-06 to= 7.4e-06\n"
       "q_vref = -3.2e-10 from= 1.0e-06 to= 7.4e-06\n")

# edge times of the logic in cycles from the rising edge of smp
PHASES = {"write_end": 1.5, "share": 2.0, "residue": 10.5, "release": 11.0, "pre_on": 11.0,
          "write_on": 11.5, "pre_end": 12.0, "start": 12.5, "start_end": 10.5}


# ------------------------------------------------------------------------------
# Synthetic run
# ------------------------------------------------------------------------------
def unrelated(n, seed):
    """A level that has nothing to do with the loop, for the nodes once they have moved on."""
    return 0.01 * ((n * seed) % 7 - 3)


def loop(gains, first_tap, second_tap, offsets, stage_a_chop, bank_chop, stuck):
    """Top-plate steps, residues and stage outputs of an ideal two-tap loop on a DC input."""
    sampled = adc_dc.INPUT
    lsb = measure.LSB * ALPHA
    written = np.zeros(CONVERSIONS)
    rows = []
    for n in range(CONVERSIONS):
        chop = 1.0 if n % 2 == 0 else -1.0
        first_plate = written[n - 1] if n >= 1 else 0.0
        second_plate = written[n - 2] if n >= 2 else 0.0
        step = (ALPHA - 1) * sampled + first_tap * first_plate + second_tap * second_plate
        shared = sampled + step
        residue = 1e-3 if stuck else shared - (np.floor(shared / lsb) + 0.5) * lsb
        stage_a = stage_a_chop * chop * gains[0] * residue + offsets[0]
        stage_b = gains[1] * stage_a + offsets[1]
        stage_c = gains[2] * stage_b + offsets[2]
        written[n] = bank_chop * chop * stage_c
        rows.append({"chop": chop, "sampled": sampled, "step": step, "shared": shared,
                     "residue": residue, "ab": stage_a, "bc": stage_b, "out": stage_c,
                     "written": written[n]})
    return rows


def synthetic_run(folder, gains=(2.1, 1.9, 2.05), first_tap=2 * K_EF, second_tap=-K_EF,
                  offsets=(1e-3, -2e-3, 3e-3), stage_a_chop=1.0, bank_chop=1.0, stuck=False,
                  phases=None, missing=(), faulty=None, falls=None, headrooms=None, drop=()):
    """Waveforms of the converter's nodes as steps, written as the bench's node table.

    phases moves logic edges (cycles from smp) and missing drops the rising edges of
    the named nodes, in the conversions listed in faulty or in all of them. falls and
    headrooms give stage C's common-mode fall and its (p, n) headroom per conversion.
    """
    cycle = adc_dc.PERIOD
    period = adc_dc.CYCLES * cycle
    begins = 1e-6 + period * np.arange(CONVERSIONS)
    rows = loop(gains, first_tap, second_tap, offsets, stage_a_chop, bank_chop, stuck)
    falls = falls if falls is not None else [0.3 + 0.001 * (n % 7) for n in range(CONVERSIONS)]
    headrooms = headrooms if headrooms is not None else [(0.5, 0.6)] * CONVERSIONS

    events = []
    for n, (begin, row) in enumerate(zip(begins, rows)):
        fault = faulty is None or n in faulty
        edge = dict(PHASES)
        if phases and fault:
            edge.update(phases)

        def put(time, name, value):
            if not (fault and name in missing and value > 0):
                events.append((time, name, value))

        def at(cycles):
            return begin + cycles * cycle

        half = "c2a" if n % 2 == 0 else "c2b"
        bank_sign = bank_chop * row["chop"]

        # sampling, share and comparisons
        put(at(0), "smp", VDD)
        put(at(0), "drp", VDD)
        put(at(0), "drn", VDD)
        put(at(1), "top", row["sampled"])
        put(at(1.5), "smp", 0.0)
        put(at(edge["write_end"]), "write1", 0.0)
        put(at(edge["share"]), "share1", VDD)
        put(at(edge["share"]), "share2a" if half == "c2a" else "share2b", VDD)
        put(at(2.2), "top", row["shared"])
        put(at(2.2), "c1", row["shared"])
        put(at(2.2), half, -row["shared"])
        put(at(4), "top", unrelated(n, 3))
        put(at(edge["residue"]), "drp" if row["residue"] < 0 else "drn", 0.0)
        put(at(edge["start_end"]), "start", 0.0)
        put(at(10.6), "top", row["residue"])

        # release, precharge and write
        put(at(edge["release"]), "share1", 0.0)
        put(at(edge["release"]), "share2a", 0.0)
        put(at(edge["release"]), "share2b", 0.0)
        put(at(11), "chop", VDD if row["chop"] < 0 else 0.0)
        put(at(edge["pre_on"]), "pre", VDD)
        for name in ("doneab", "donebc", "donec"):
            put(at(11.2), name, 0.0)
        for name in ("ab", "bc", "out"):
            put(at(11.2), name, 0.0)
            put(at(11.2), f"{name}_cm", 1.2)
        put(at(11.2), "mirror_p", 0.3)
        put(at(11.2), "mirror_n", 0.3)
        put(at(edge["write_on"]), "write1", VDD)
        put(at(11.6), "c1", 0.0)
        put(at(11.6), half, 0.0)
        put(at(edge["pre_end"]), "pre", 0.0)

        # residue chain
        put(at(edge["start"]), "start", VDD)
        put(at(13), "top_cm", 0.5)
        put(at(13.5), "ab", row["ab"])
        put(at(13.5), "ab_cm", 1.0)
        put(at(14), "doneab", VDD)
        put(at(14), "top", unrelated(n, 5))
        put(at(14) + 1e-9, "ab", unrelated(n, 7))
        put(at(15.5), "bc", row["bc"])
        put(at(15.5), "bc_cm", 1.0)
        put(at(16), "donebc", VDD)
        put(at(16) + 1e-9, "bc", unrelated(n, 11))
        put(at(16.5), "out", row["out"] / 2)
        put(at(16.5), "out_cm", 1.2 - falls[n] / 2)
        put(at(17.5), "out", row["out"])
        put(at(17.5), "out_cm", 1.2 - falls[n])
        put(at(17.5), "c1", bank_sign * row["out"])
        put(at(17.5), half, bank_sign * row["out"])
        put(at(17.5), "mirror_p", 1.2 - falls[n] + row["out"] / 2 - headrooms[n][0])
        put(at(17.5), "mirror_n", 1.2 - falls[n] - row["out"] / 2 - headrooms[n][1])
        put(at(18), "donec", VDD)
        put(at(19), "mirror_p", 0.05)
        put(at(19), "mirror_n", 0.05)
        put(at(19), "out", unrelated(n, 13))
        put(at(19.5), "top_cm", 0.6)

    columns = {
        "v(smp_l)": "smp", "v(chop_l)": "chop", "v(drp_l)": "drp", "v(drn_l)": "drn",
        "v(share1_l)": "share1", "v(share2a_l)": "share2a", "v(share2b_l)": "share2b",
        "v(write1_l)": "write1", "v(pre_l)": "pre", "v(start_l)": "start",
        "v(xcore.doneab)": "doneab", "v(xcore.donebc)": "donebc", "v(xcore.donec)": "donec",
        "v(xcore.xstc.xcore.out_mirror_p)": "mirror_p", "v(xcore.xstc.xcore.out_mirror_n)": "mirror_n",
    }
    differential = {"top": "xcore.top", "ab": "xcore.ab", "bc": "xcore.bc", "out": "xcore.out"}
    plates = {"c1": "xcore.xbank.c1", "c2a": "xcore.xbank.c2a", "c2b": "xcore.xbank.c2b"}
    state = {name: 0.0 for name in [*columns.values(), *differential, *plates]}
    state.update({"top_cm": 0.6, "ab_cm": 1.2, "bc_cm": 1.2, "out_cm": 1.2})
    state.update({name: VDD for name in ("drp", "drn")})

    names = [name for name in adc_dc.NODES if name not in drop]

    def values():
        found = {}
        for column, name in columns.items():
            found[column] = state[name]
        for name, node in differential.items():
            found[f"v({node}p)"] = state[f"{name}_cm"] + state[name] / 2
            found[f"v({node}n)"] = state[f"{name}_cm"] - state[name] / 2
        for name, node in plates.items():
            found[f"v({node}x)"] = 0.6 + state[name] / 2
            found[f"v({node}y)"] = 0.6 - state[name] / 2
        return [found[name] for name in names]

    lines = ["time " + " ".join(names)]

    def row(time):
        lines.append(f"{time:.12e} " + " ".join(f"{value:.9e}" for value in values()))

    events.sort(key=lambda event: event[0])
    row(0.0)
    times = sorted({time for time, _, _ in events})
    for time in times:
        row(time - 0.02e-9)
        for _, name, value in (event for event in events if event[0] == time):
            state[name] = value
        row(time + 0.02e-9)
    row(times[-1] + 10e-9)
    (folder / "nodes.txt").write_text("\n".join(lines) + "\n")

    codes = [f"{begin * 1e9 + 55:.3f} {166 + (n % 5 != 0)} {int(n == 10)}"
             for n, begin in enumerate(begins)]
    (folder / "ctrl_cosim.log").write_text("\n".join(codes) + "\n")
    return rows[adc_dc.SETTLE:adc_dc.SETTLE + adc_dc.MEASURED]


def violations(folder):
    table = measure.read_table(folder / "nodes.txt", adc_dc.NODES)
    starts = measure.rising_edges(table["time"], table["v(smp_l)"], VDD / 2)
    return adc_dc.order_violations(table, starts[adc_dc.SETTLE:adc_dc.SETTLE + adc_dc.MEASURED], VDD)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_ideal_code_of_the_dc_input():
    assert adc_dc.INPUT == 0.307
    assert adc_dc.IDEAL_CODE == pytest.approx(166.796, abs=1e-3)


def test_figures_of_an_ideal_loop(tmp_path):
    measured = synthetic_run(tmp_path)
    figures = adc_dc.figures(tmp_path, LOG, VDD, VREF)
    product = 2.1 * 1.9 * 2.05
    assert figures["g1"] == pytest.approx(product, rel=1e-6)
    assert figures["k1"] == pytest.approx(2 * K_EF, rel=1e-6)
    assert figures["k2"] == pytest.approx(-K_EF, rel=1e-6)
    assert figures["ef_product"] == pytest.approx(product * K_EF, rel=1e-6)
    assert figures["gain_a"] == pytest.approx(2.1, rel=1e-6)
    assert figures["gain_b"] == pytest.approx(1.9, rel=1e-6)
    assert figures["gain_c"] == pytest.approx(2.05, rel=1e-6)
    assert figures["chain_gain"] == pytest.approx(product, rel=1e-6)
    assert figures["stage_c_cm_fall_v"] == pytest.approx(0.306, abs=1e-6)
    assert figures["stage_c_headroom_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["late_flags"] == 1
    codes = [166 + (n % 5 != 0) for n in range(adc_dc.SETTLE, adc_dc.SETTLE + adc_dc.MEASURED)]
    assert figures["mean_code"] == pytest.approx(np.mean(codes))
    assert figures["code_error_lsb"] == pytest.approx(abs(np.mean(codes) - adc_dc.IDEAL_CODE))
    assert figures["analog_power_uw"] == pytest.approx((1.6e-9 * 1.2 + 3.2e-10 * 1.0) / 6.4e-6 * 1e6)
    assert figures["order_violations"] == 0
    assert np.ptp([row["residue"] for row in measured]) > 2e-3


def test_figures_see_a_halved_stage(tmp_path):
    synthetic_run(tmp_path, gains=(2.0, 2.0, 1.0))
    figures = adc_dc.figures(tmp_path, LOG, VDD, VREF)
    assert figures["gain_c"] == pytest.approx(1.0, rel=1e-6)
    assert figures["g1"] == pytest.approx(4.0, rel=1e-6)
    assert figures["ef_product"] == pytest.approx(0.475, rel=1e-6)


def test_figures_see_a_halved_first_tap(tmp_path):
    synthetic_run(tmp_path, gains=(2.0, 2.0, 2.0), first_tap=K_EF)
    figures = adc_dc.figures(tmp_path, LOG, VDD, VREF)
    assert figures["k1"] == pytest.approx(K_EF, rel=1e-6)
    assert figures["ef_product"] == pytest.approx(0.475, rel=1e-6)


def test_figures_see_a_reversed_second_tap(tmp_path):
    synthetic_run(tmp_path, gains=(2.0, 2.0, 2.0), second_tap=+K_EF)
    assert adc_dc.figures(tmp_path, LOG, VDD, VREF)["ef_product"] == pytest.approx(-0.95, rel=1e-6)


def test_figures_see_a_stage_a_that_chops_the_wrong_way(tmp_path):
    synthetic_run(tmp_path, gains=(2.0, 2.0, 2.0), stage_a_chop=-1.0)
    figures = adc_dc.figures(tmp_path, LOG, VDD, VREF)
    assert figures["gain_a"] == pytest.approx(-2.0, rel=1e-6)
    assert figures["gain_b"] == pytest.approx(2.0, rel=1e-6)
    assert figures["g1"] == pytest.approx(-8.0, rel=1e-6)
    assert figures["ef_product"] == pytest.approx(-0.95, rel=1e-6)


def test_figures_see_a_bank_that_writes_the_wrong_way(tmp_path):
    synthetic_run(tmp_path, gains=(2.0, 2.0, 2.0), bank_chop=-1.0)
    figures = adc_dc.figures(tmp_path, LOG, VDD, VREF)
    assert figures["gain_a"] == pytest.approx(2.0, rel=1e-6)
    assert figures["g1"] == pytest.approx(-8.0, rel=1e-6)
    assert figures["ef_product"] == pytest.approx(-0.95, rel=1e-6)


def test_a_stuck_loop_fails(tmp_path):
    synthetic_run(tmp_path, stuck=True)
    with pytest.raises(MeasurementError, match="spans"):
        adc_dc.figures(tmp_path, LOG, VDD, VREF)


@pytest.mark.parametrize("worst, other, worst_headroom, other_headroom", [
    (0, adc_dc.MEASURED - 1, (0.5, 0.21), (0.23, 0.5)),
    (adc_dc.MEASURED - 1, 0, (0.5, 0.21), (0.23, 0.5)),
    (0, adc_dc.MEASURED - 1, (0.21, 0.5), (0.5, 0.23)),
    (adc_dc.MEASURED - 1, 0, (0.21, 0.5), (0.5, 0.23)),
])
def test_stage_c_figures_take_the_worst_conversion(tmp_path, worst, other, worst_headroom, other_headroom):
    falls = [0.3] * CONVERSIONS
    falls[adc_dc.SETTLE + worst] = 0.45
    falls[adc_dc.SETTLE + other] = 0.4
    headrooms = [(0.5, 0.6)] * CONVERSIONS
    headrooms[adc_dc.SETTLE + worst] = worst_headroom
    headrooms[adc_dc.SETTLE + other] = other_headroom
    synthetic_run(tmp_path, falls=falls, headrooms=headrooms)
    figures = adc_dc.figures(tmp_path, LOG, VDD, VREF)
    assert figures["stage_c_cm_fall_v"] == pytest.approx(0.45, abs=1e-6)
    assert figures["stage_c_headroom_v"] == pytest.approx(0.21, abs=1e-6)


# ------------------------------------------------------------------------------
# Phase order
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("phases", [
    {"residue": 11.2},
    {"release": 11.7},
    {"write_on": 10.8},
    {"start": 10.8, "pre_on": 10.2, "pre_end": 10.4},
    {"start": 11.8},
    {"start": 12.15},
    {"pre_end": 12.4},
    {"write_end": 2.2},
    {"start": 14.5},
])
def test_each_order_violation_is_counted(tmp_path, phases):
    synthetic_run(tmp_path, phases=phases)
    assert violations(tmp_path) == adc_dc.MEASURED


def test_one_late_edge_counts_once(tmp_path):
    synthetic_run(tmp_path, phases={"pre_end": 12.4}, faulty={adc_dc.SETTLE + 7})
    assert violations(tmp_path) == 1


def test_an_armed_start_passes(tmp_path):
    synthetic_run(tmp_path, phases={"pre_end": 12.0, "start": 12.25})
    assert violations(tmp_path) == 0


# ------------------------------------------------------------------------------
# Missing or garbled runs
# ------------------------------------------------------------------------------
def test_figures_need_every_conversion(tmp_path):
    synthetic_run(tmp_path)
    log = tmp_path / "ctrl_cosim.log"
    log.write_text("\n".join(log.read_text().splitlines()[:40]) + "\n")
    with pytest.raises(MeasurementError):
        adc_dc.figures(tmp_path, LOG, VDD, VREF)


def test_figures_need_the_power_measures(tmp_path):
    synthetic_run(tmp_path)
    with pytest.raises(MeasurementError):
        adc_dc.figures(tmp_path, LOG.replace("q_vref", "q_other"), VDD, VREF)


def test_figures_need_the_node_table(tmp_path):
    synthetic_run(tmp_path)
    (tmp_path / "nodes.txt").unlink()
    with pytest.raises(MeasurementError):
        adc_dc.figures(tmp_path, LOG, VDD, VREF)


@pytest.mark.parametrize("node", ["v(xcore.xstc.xcore.out_mirror_n)", "v(xcore.xbank.c2by)", "v(pre_l)"])
def test_figures_need_every_node(tmp_path, node):
    synthetic_run(tmp_path, drop=(node,))
    with pytest.raises(MeasurementError, match="lacks"):
        adc_dc.figures(tmp_path, LOG, VDD, VREF)


def test_figures_refuse_a_garbled_table(tmp_path):
    synthetic_run(tmp_path)
    table = tmp_path / "nodes.txt"
    lines = table.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 3)
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        adc_dc.figures(tmp_path, LOG, VDD, VREF)


def test_figures_need_a_chain_that_freezes(tmp_path):
    synthetic_run(tmp_path, missing=("donebc",), faulty={adc_dc.SETTLE + 3})
    with pytest.raises(MeasurementError, match="freeze"):
        adc_dc.figures(tmp_path, LOG, VDD, VREF)


def test_the_deck_saves_and_writes_every_node():
    deck = (ROOT / "benches" / "adc_dc.sp").read_text().replace("\n+", " ")
    lines = {line.split()[0]: line.split() for line in deck.splitlines() if line.strip()}
    assert lines["wrdata"][2:] == adc_dc.NODES
    assert set(adc_dc.NODES) <= set(lines["save"][1:])


@pytest.mark.parametrize("line", [
    "/run/ctrl.vvp: Unable to open input file.",
    "Instance: actrl   Message: Warning: mismatched XSPICE/co-simulator output counts: 51/0.",
    "Error: time reversal (1.5e-06->1.4e-06) in Icarus Shim VPI!",
])
def test_a_logic_that_did_not_run_fails_the_bench(line):
    with pytest.raises(MeasurementError):
        adc_dc.check_cosimulation("Circuit: casvet\n" + line + "\n")
    adc_dc.check_cosimulation("Circuit: casvet\nReducing trtol to 1 for xspice 'A' devices\n")
