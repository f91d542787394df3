# ==============================================================================
# test_merge_fingers.py Tests of the extracted core's finger merge
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

from merge_fingers import merge  # noqa: E402

FINGER = "sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u pre_layout=0"


def netlist(*devices):
    return ["* extracted", ".subckt core a b g vss", *devices, "C0 a vss 1f", ".ends core"]


def devices(lines):
    return [line for line in lines if line.startswith("Xmerged")]


def test_parallel_fingers_become_one_device_with_summed_junctions():
    lines = merge(netlist(f"X0 a g vss vss {FINGER}", f"X1 a g vss vss {FINGER}", f"X2 a g vss vss {FINGER}"))
    assert devices(lines) == ["Xmerged0 a g vss vss sg13_lv_nmos w=3u l=1u ng=3 as=1.02p ad=0.57p "
                              "ps=8.04u pd=4.14u pre_layout=0"]
    assert "C0 a vss 1f" in lines and lines[-1] == ".ends core"


def test_a_finger_turned_round_keeps_each_junction_on_its_own_net():
    lines = merge(netlist(f"X0 a g vss vss {FINGER}", f"X1 vss g a vss {FINGER}"))
    assert devices(lines) == ["Xmerged0 a g vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.53p ad=0.53p "
                              "ps=4.06u pd=4.06u pre_layout=0"]


@pytest.mark.parametrize("other", ["X1 b g vss vss " + FINGER, "X1 a b vss vss " + FINGER,
                                   "X1 a g vss vss " + FINGER.replace("l=1u", "l=0.5u"),
                                   "X1 a g vss vss " + FINGER.replace("w=1u", "w=2u")])
def test_fingers_that_differ_stay_apart(other):
    assert len(devices(merge(netlist(f"X0 a g vss vss {FINGER}", other)))) == 2


@pytest.mark.parametrize("lines", [netlist("X0 a g vss vss sg13_lv_nmos w=1u l=1u"),
                                   netlist(f"X0 a g vss vss {FINGER} ng=2"),
                                   netlist(f"X0 a g vss vss {FINGER.replace('0.19p', '0.19q')}"),
                                   netlist("C0 a b 1f"),
                                   [f"X0 a g vss vss {FINGER}"]])
def test_missing_or_garbled_input_fails(lines):
    with pytest.raises(ValueError):
        merge(lines)
