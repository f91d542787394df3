# ==============================================================================
# test_crossings.py     Tests of the crossing runs' reading and judgement
# ==============================================================================

import importlib.util
import math
import tomllib
from pathlib import Path

import pytest

from casvet.crossings import (CrossingError, Row, assess, corner_table, find_summary, judge, load_configuration,
                              read_figures, rows_of, summary_fault)

ROOT = Path(__file__).resolve().parents[1]

SETTLE = Row("bank_settle", "bank_share", "settle_ns", maximum=4.0, unit="ns")
GAIN = Row("vtv_gain", "vtv_trim", "gain", minimum=1.94, maximum=2.06)


def load_runner():
    spec = importlib.util.spec_from_file_location("crossings_runner", ROOT / "benches" / "crossings.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------------------
# Figures from a log
# ------------------------------------------------------------------------------
def test_figures_from_echo_print_and_meas_lines():
    text = "\n".join([
        "Circuit: bank share",
        "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000",
        "No. of Data Rows : 5012",
        "settle_ns = 2.4612",
        "k1                  =  2.391000e-01",
        "held                =  1.000000e-03 at=  1.075000e-07",
        "held                =  3.000000e-03 at=  2.075000e-07",
        "gain = -1.5e+00",
        "memory = 1024 bytes.",
    ])
    figures = read_figures(text)
    assert figures["settle_ns"] == [2.4612]
    assert figures["k1"] == [0.2391]
    assert figures["held"] == [1e-3, 3e-3]
    assert figures["gain"] == [-1.5]
    assert "memory" not in figures
    assert "temp" not in figures


def test_failed_and_garbled_figures_read_as_nan():
    figures = read_figures("meas tran tout when v(outp)=0.6 cross=3 failed!\ngain = 2.0x1\nsettle_ns = \n")
    assert math.isnan(figures["tout"][0])
    assert math.isnan(figures["gain"][0])
    assert math.isnan(figures["settle_ns"][0])


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("values, result", [
    ([2.0], "met"), ([1.95, 2.05], "met"), ([4.0], "missed"), ([1.0], "missed"), ([-2.0], "missed"),
    ([2.0, 2.08], "missed"), ([2.08, 2.0], "missed"), ([1.9, 2.0], "missed"), ([2.0, 1.9], "missed"),
])
def test_gain_row_judges_every_value(values, result):
    assert judge(GAIN, values) == result


@pytest.mark.parametrize("values, result", [
    ([2.5], "met"), ([8.0], "missed"), ([1.0, 5.0], "missed"), ([5.0, 1.0], "missed"), ([3.9, 1.0], "met"),
])
def test_maximum_row(values, result):
    assert judge(SETTLE, values) == result


@pytest.mark.parametrize("values", [[], [math.nan], [2.0, math.nan], ["2.0"]])
def test_judge_refuses_missing_or_empty_values(values):
    with pytest.raises(CrossingError):
        judge(GAIN, values)


def test_judge_refuses_a_row_without_limit():
    with pytest.raises(CrossingError, match="no limit"):
        judge(Row("loose", "bench", "gain"), [2.0])


# ------------------------------------------------------------------------------
# signoff's result line
# ------------------------------------------------------------------------------
RESULT = ("bank_share slow temp=85.0: k1=0.2391, k2=-0.1188, settle_ns=2.4612, held=0.001..0.003, "
          "noise_uv=1.2e+02, offset_mv=none\nrow bank_settle, pass: 2.4612 ns\nNot a sign-off.\n")


def test_result_line_gives_point_and_figures():
    point, text = find_summary(RESULT, "bank_share")
    assert point == "slow temp=85.0"
    assert text.startswith("k1=0.2391")
    assert summary_fault(text) == ""


@pytest.mark.parametrize("output", ["", "Not a sign-off.\n", RESULT + RESULT, "comparator tt: errors=0\n"])
def test_result_line_must_be_there_once(output):
    with pytest.raises(CrossingError):
        find_summary(output, "bank_share")


@pytest.mark.parametrize("text", [
    "ngspice: Error: timestep too small; see build/x/run.log",
    "the measure tout found nothing, and other figures rest on it",
    "no line 'name = number' was printed",
    "",
])
def test_result_line_faults(text):
    assert summary_fault(text)


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
def write_configuration(folder):
    (folder / "signoff").mkdir()
    (folder / "signoff" / "limits.toml").write_text(
        '[[corner]]\nname = "fast"\nprocess = "ff"\nvdd = 1.32\ntemp = 85\nres = "bcs"\ncap = "bcs"\n'
        'params = { vref = 1.0 }\n'
        '[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 1.08\ntemp = -40\nres = "wcs"\ncap = "wcs"\n'
        '[[spec]]\nname = "vtv_gain"\nfigure = "vtv_trim.gain"\nmin = 1.94\nmax = 2.06\n')
    (folder / "signoff" / "main.toml").write_text(
        'include = "signoff/limits.toml"\n[[bench]]\nname = "bank_share"\n'
        '[[spec]]\nname = "bank_settle"\nfigure = "bank_share.Settle_ns"\nmax = 4.0\nunit = "ns"\n')


def test_configuration_merges_its_included_rows(tmp_path):
    write_configuration(tmp_path)
    configuration = load_configuration("signoff/main.toml", tmp_path)
    assert [row.name for row in rows_of(configuration, "vtv_trim")] == ["vtv_gain"]
    settle = rows_of(configuration, "bank_share")
    assert settle == [Row("bank_settle", "bank_share", "settle_ns", None, 4.0, "ns")]
    assert rows_of(configuration, "comparator") == []


def test_configuration_with_a_missing_include_fails(tmp_path):
    (tmp_path / "main.toml").write_text('include = "absent.toml"\n')
    with pytest.raises(CrossingError, match="cannot read"):
        load_configuration("main.toml", tmp_path)


def test_garbled_configuration_fails(tmp_path):
    (tmp_path / "main.toml").write_text('[[spec]\nname = \n')
    with pytest.raises(CrossingError):
        load_configuration("main.toml", tmp_path)


def test_row_without_limit_fails(tmp_path):
    (tmp_path / "main.toml").write_text('[[spec]]\nname = "open"\nfigure = "bank_share.settle_ns"\n')
    with pytest.raises(CrossingError, match="no limit"):
        rows_of(load_configuration("main.toml", tmp_path), "bank_share")


def test_crossing_corner_takes_fast_devices_and_slow_passives(tmp_path):
    write_configuration(tmp_path)
    runner = load_runner()
    text = runner.crossing_config(load_configuration("signoff/main.toml", tmp_path))
    table = tomllib.loads(text)
    assert table["include"] == runner.CONFIGURATION
    assert table["corner"] == [{"name": "fast_wcs_passives", "process": "ff", "vdd": 1.32, "temp": 85,
                                "res": "wcs", "cap": "wcs", "params": {"vref": 1.0}}]


def test_corner_table_refuses_an_odd_value():
    with pytest.raises(CrossingError):
        corner_table({"name": "x", "lib": ["a"]})


def test_commands_reach_each_crossing():
    runner = load_runner()
    tails = {crossing.name: runner.command_of("bank_share", crossing)[-4:] for crossing in runner.CROSSINGS}
    assert tails["slow_hot"] == ["--corner", "slow", "--at", "temp=85"]
    assert tails["fast_low_supply"] == ["--corner", "fast", "--at", "vdd=1.08"]
    assert tails["fast_cold"] == ["--corner", "fast", "--at", "temp=-40"]
    assert tails["fast_wcs_passives"][-2:] == ["--corner", "fast_wcs_passives"]
    assert str(runner.CROSS_CONFIG) in runner.command_of("bank_share", runner.CROSSINGS[3])


# ------------------------------------------------------------------------------
# One run's outcome
# ------------------------------------------------------------------------------
def run_folder(tmp_path, log_text, name="run.log", bench="bank_share"):
    folder = tmp_path / "spec" / bench / "slow_temp_85.0"
    folder.mkdir(parents=True)
    (folder / name).write_text(log_text)
    return tmp_path


def test_clean_run_is_judged(tmp_path):
    folder = run_folder(tmp_path, "settle_ns = 2.4612\nk1 = 0.2391\n")
    outcome = assess("bank_share", RESULT.replace(", offset_mv=none", ""), folder, [SETTLE])
    assert outcome.status == "ran"
    assert outcome.figures["settle_ns"] == [2.4612]
    assert [judgement.result for judgement in outcome.judgements] == ["met"]
    assert outcome.clean


def test_missed_row_is_not_clean(tmp_path):
    folder = run_folder(tmp_path, "settle_ns = 8.1\n")
    outcome = assess("bank_share", RESULT, folder, [SETTLE])
    assert outcome.status == "ran"
    assert outcome.judgements[0].result == "missed"
    assert not outcome.clean


def test_command_log_is_read(tmp_path):
    folder = run_folder(tmp_path, "gain_untrimmed = 1.99\ngain = 2.076\n", "command.log", "vtv_trim")
    outcome = assess("vtv_trim", "vtv_trim fast: gain_untrimmed=1.99, gain=2.076\n", folder, [GAIN])
    assert outcome.judgements[0].result == "missed"


def test_fault_line_breaks_the_case(tmp_path):
    folder = run_folder(tmp_path, "settle_ns = 2.0\n")
    outcome = assess("bank_share", "bank_share slow temp=85.0: ngspice: Error: timestep too small\n", folder, [SETTLE])
    assert outcome.status == "broken"
    assert "timestep too small" in outcome.problem
    assert not outcome.clean


def test_missing_log_breaks_the_case(tmp_path):
    outcome = assess("bank_share", RESULT, tmp_path, [SETTLE])
    assert outcome.status == "broken"
    assert "0 run logs" in outcome.problem


def test_row_figure_not_printed_breaks_the_case(tmp_path):
    folder = run_folder(tmp_path, "k1 = 0.2391\n")
    outcome = assess("bank_share", RESULT, folder, [SETTLE])
    assert outcome.status == "broken"
    assert outcome.judgements[0].result == "broken"


def test_figure_without_value_breaks_the_case(tmp_path):
    folder = run_folder(tmp_path, "settle_ns = 2.0\noffset_mv = failed\n")
    outcome = assess("bank_share", RESULT, folder, [SETTLE])
    assert outcome.status == "broken"
    assert "offset_mv" in outcome.problem
    assert outcome.judgements[0].result == "met"


def test_empty_log_breaks_the_case(tmp_path):
    folder = run_folder(tmp_path, "Circuit: bank share\n")
    outcome = assess("bank_share", RESULT, folder, [])
    assert outcome.status == "broken"
    assert "no figure" in outcome.problem
