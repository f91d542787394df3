# ==============================================================================
# test_top_parasitic.py Top-plate capacitance split on known capacitors
# ==============================================================================

import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "top_parasitic.sp"

# Stands in for casvet_core with plain capacitors. The array couples topp to
# its bottom plate, which a 30 ohm driver holds on vref, and the chain's done
# output is tied high or low.
STAND_IN = """
.subckt stand_in vref done vdda
rdrive  vref    bottom  30
carray  topp    bottom  {array}
cground topp    0       {ground}
cacross topp    topn    {across}
carrayn topn    vref    9p
rdone   done    {frozen}  1k
.ends stand_in
"""


def run_split(tmp_path, array, ground, across, frozen=True, probe="xcore.topp"):
    text = DECK.read_text()
    text = re.sub(r"(?m)^\.include .*$", "", text)
    text, count = re.subn(r"(?ms)^xcore .*?casvet_core\n", "xcore vref done_o vdda stand_in\n", text)
    assert count == 1
    text = text.replace("rprobep probep_board  xcore.topp", f"rprobep probep_board  {probe}")
    text = text.replace("{frozen}", "vdda" if frozen else "0")
    text = text.replace("\n.control", STAND_IN.replace("{frozen}", "vdda" if frozen else "0") + "\n.control")
    title, body = text.split("\n", 1)
    deck = tmp_path / "split.sp"
    deck.write_text(f"{title}\n.param vdd=1.2 vref=1.0 array={array} ground={ground} across={across}\n{body}")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    log = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)\s*$", log, re.M)}
    return figures, log


def test_the_split_of_known_capacitors(tmp_path):
    figures, log = run_split(tmp_path, "9.4p", "60f", "25f")
    assert figures["top_sampling_pf"] == pytest.approx(9.4, abs=1e-4), log
    assert figures["top_parasitic_ff"] == pytest.approx(85.0, abs=0.1), log
    assert figures["total_pf"] == pytest.approx(9.485, abs=1e-4), log


def test_array_and_parasitic_are_not_swapped(tmp_path):
    figures, log = run_split(tmp_path, "9.1p", "300f", "0.1f")
    assert figures["top_sampling_pf"] == pytest.approx(9.1, abs=1e-4), log
    assert figures["top_parasitic_ff"] == pytest.approx(300.1, abs=0.1), log


def test_a_chain_that_never_froze_prints_no_figure(tmp_path):
    figures, log = run_split(tmp_path, "9.4p", "60f", "25f", frozen=False)
    assert "top_parasitic_ff" not in figures
    assert re.search(r"(?m)^Error: the residue chain did not freeze", log)


def test_a_missing_top_plate_prints_no_figure(tmp_path):
    figures, log = run_split(tmp_path, "9.4p", "60f", "25f", probe="xcore.topq")
    assert "top_parasitic_ff" not in figures
    assert re.search(r"(?m)^Error: ", log)
