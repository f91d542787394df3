# ==============================================================================
# test_adc_run.py       Converter bench power-up, restart and run checks
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import adc_dc  # noqa: E402
from casvet.measure import MeasurementError  # noqa: E402


def parse_edges(text):
    rows = [line.split() for line in text.splitlines()]
    return [(float(time), clock, reset) for time, clock, reset in rows]


def raw_file(path, rows, names=("time", "v(vdda)", "xcore.vbn", "vvdda#branch", "n.xm1#gp")):
    kinds = {"time": "time", "vvdda#branch": "current"}
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kinds.get(name, 'voltage')}" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Board edges
# ------------------------------------------------------------------------------
def test_board_edges_follow_the_clock_and_release():
    rows = parse_edges(adc_dc.board_edges(2.5e-9, 100e-9, 120e-9))
    times = [time for time, _, _ in rows]
    assert times == sorted(set(times))
    assert rows[0] == (0.0, "0s", "0s")
    assert rows[1] == (pytest.approx(2.55e-9), "1s", "0s")
    assert rows[2] == (pytest.approx(5.05e-9), "0s", "0s")
    assert rows[3] == (pytest.approx(7.55e-9), "1s", "0s")

    # the release shares its instant with a falling clock edge
    released = [row for row in rows if row[2] == "1s"]
    assert released[0] == (pytest.approx(100.05e-9), "0s", "1s")
    assert released[1] == (pytest.approx(102.55e-9), "1s", "1s")
    assert all(row[2] == "0s" for row in rows if row[0] < 100e-9)

    rises = [time for time, clock, _ in rows if clock == "1s"]
    assert rises[-1] < 120e-9 and len(rises) == 24


def test_board_edges_refuse_a_clock_after_the_stop():
    with pytest.raises(MeasurementError):
        adc_dc.board_edges(200e-9, 100e-9, 120e-9)
    with pytest.raises(MeasurementError):
        adc_dc.board_edges(2.5e-9, -1e-9, 120e-9)


# ------------------------------------------------------------------------------
# Restart
# ------------------------------------------------------------------------------
def test_final_voltages_come_from_the_last_point(tmp_path):
    raw_file(tmp_path / "run.raw", [(0.99e-6, 1.1, 0.30, 1e-3, 0.2), (1.0e-6, 1.2, 0.34, 2e-3, 0.5)])
    voltages = adc_dc.read_final_voltages(tmp_path / "run.raw", 1.0e-6)
    assert voltages == {"vdda": 1.2, "xcore.vbn": 0.34}
    assert adc_dc.initial_conditions(voltages) == (".ic v(vdda)=1.200000000e+00\n"
                                                   ".ic v(xcore.vbn)=3.400000000e-01\n")


def test_final_voltages_must_lie_at_the_restart(tmp_path):
    raw_file(tmp_path / "run.raw", [(0.99e-6, 1.1, 0.30, 1e-3, 0.2), (1.0e-6, 1.2, 0.34, 2e-3, 0.5)])
    with pytest.raises(MeasurementError):
        adc_dc.read_final_voltages(tmp_path / "run.raw", 1.1e-6)


def test_a_cut_or_missing_raw_file_fails(tmp_path):
    raw_file(tmp_path / "run.raw", [(0.99e-6, 1.1, 0.30, 1e-3, 0.2), (1.0e-6, 1.2, 0.34, 2e-3, 0.5)])
    text = (tmp_path / "run.raw").read_text()
    (tmp_path / "cut.raw").write_text(text[:text.rindex("\t")])
    with pytest.raises(MeasurementError):
        adc_dc.read_final_voltages(tmp_path / "cut.raw", 1.0e-6)
    (tmp_path / "empty.raw").write_text(text.split("Values:")[0])
    with pytest.raises(MeasurementError):
        adc_dc.read_final_voltages(tmp_path / "empty.raw", 1.0e-6)
    with pytest.raises(MeasurementError):
        adc_dc.read_final_voltages(tmp_path / "absent.raw", 1.0e-6)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def test_power_up_deck_ramps_and_stops_at_the_restart(tmp_path):
    deck = adc_dc.write_powerup_deck(tmp_path, Path("h.spice"), Path("c.spice"), tmp_path / "ctrl.vvp", 5)
    text = deck.read_text()
    assert "@" not in text.replace("$&", "")
    assert "{0*vdd}" in text and "{0*1*vdd}" in text
    assert ".ic v(" not in text and "initial.ic" not in text
    assert "save all" in text and f"tran 2.0000e-09 {adc_dc.RESTART:.4e}" in text
    assert (tmp_path / "powerup_edges.txt").read_text() == "0 0s 0s\n"


def test_converter_deck_restarts_with_risen_sources(tmp_path):
    deck = adc_dc.write_deck(tmp_path, Path("h.spice"), Path("c.spice"), tmp_path / "ctrl.vvp", 4, 1.2, 9)
    text = deck.read_text()
    assert "{1*vdd}" in text and "{1*1*vdd}" in text and "{1*0*vdd}" in text
    assert f".include {tmp_path / 'initial.ic'}" in text
    assert "tran 20p 1.0500e-06 0 0.1n" in text
    assert "rise=9" in text
    rows = parse_edges((tmp_path / "edges.txt").read_text())
    assert rows[1][0] == pytest.approx(2.55e-9)


# ------------------------------------------------------------------------------
# Simulator logs
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("line", [
    "Error: no such vector v(xcore.topq)",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1.25e-20: trouble with node \"x\"",
    "tran simulation(s) aborted",
    "meas tran t_end when v(xcore.smp)=0.6 rise=69 failed!",
    "Error: measure  t_end  :",
])
def test_a_simulator_error_fails_the_run(line):
    with pytest.raises(MeasurementError):
        adc_dc.check_simulator("Circuit: casvet\n" + line + "\n", "converter")


def test_a_clean_log_passes():
    adc_dc.check_simulator("Circuit: casvet\nWarning: redefinition of .subckt sg13g2_inv_1, ignored\n"
                           "Reducing trtol to 1 for xspice 'A' devices\nt_end = 1.0e-06\n", "converter")


def test_measures_read_only_saved_vectors(tmp_path):
    deck = adc_dc.write_deck(tmp_path, Path("h.spice"), Path("c.spice"), tmp_path / "ctrl.vvp", 4, 1.2)
    text = deck.read_text().replace("\n+", " ")
    saved = set(re.search(r"(?m)^save (.*)$", text).group(1).split())
    measures = re.findall(r"(?m)^meas tran .*$", text)
    assert len(measures) == 4
    for line in measures:
        for vector in re.findall(r"[vi]\([\w.]+\)", line):
            assert vector in saved, line
