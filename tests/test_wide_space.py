# ==============================================================================
# test_wide_space.py    Tests of the wide-metal space check
# ==============================================================================

import json
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

from wide_space import Rule, check, main, markers, rule_table  # noqa: E402

# The kit's Mn.f figures, typed in: 0.6 um beside a line wider than 10 um over
# a run of more than 10 um, in database units of 1 nm
SPACE, WIDTH, RUN = 600, 10000, 10000
TABLE = {"M1_e": 0.22, "M1_e_w": 0.3, "M1_e_cr": 1.0, "M1_f": 0.6, "M1_f_w": 10.0, "M1_f_cr": 10.0,
         "Mn_e": 0.24, "Mn_e_w": 0.39, "Mn_e_cr": 1.0, "Mn_f": 0.6, "Mn_f_w": 10.0, "Mn_f_cr": 10.0}
F_RULE = Rule("M5.f", 5, 0.6, 10.0, 10.0)


def region(*boxes):
    return db.Region([db.Box(*box) for box in boxes])


def plates(gap, joined=True, lower=50000, upper=50000, length=50000):
    """Two lines length long, lower and upper wide, one above the other gap
    apart, joined by a spine along their left ends as a MIM column's plates are."""
    boxes = [(0, 0, length, lower), (0, lower + gap, length, lower + gap + upper)]
    if joined:
        boxes.append((-2000, 0, 0, lower + gap + upper))
    return region(*boxes)


def test_a_narrow_gap_between_joined_wide_plates_is_one_marker_at_its_middle():
    found = markers(plates(300), SPACE, WIDTH, RUN)
    assert len(found) == 1
    assert found[0].bbox().center() == db.Point(25000, 50150)


@pytest.mark.parametrize("joined", [True, False])
def test_the_space_bound_is_met_at_the_rule_and_missed_below_it(joined):
    assert len(markers(plates(500, joined), SPACE, WIDTH, RUN)) == 1
    assert len(markers(plates(595, joined), SPACE, WIDTH, RUN)) == 1
    assert markers(plates(600, joined), SPACE, WIDTH, RUN) == []
    assert markers(plates(700, joined), SPACE, WIDTH, RUN) == []


def test_only_a_line_wider_than_the_bound_calls_for_the_space():
    # a 7 um line beside a 7 um line needs only the plain space
    assert markers(plates(300, lower=7000, upper=7000), SPACE, WIDTH, RUN) == []
    # exactly 10 um wide is not wider than 10 um
    assert markers(plates(300, lower=10000, upper=10000), SPACE, WIDTH, RUN) == []
    # one line 15 um wide is enough, whichever of the two it is
    assert len(markers(plates(300, lower=15000, upper=7000), SPACE, WIDTH, RUN)) == 1
    assert len(markers(plates(300, lower=7000, upper=15000), SPACE, WIDTH, RUN)) == 1


def test_only_a_run_longer_than_the_bound_calls_for_the_space():
    wide = (0, 0, 50000, 50000)
    for length, expected in ((7000, 0), (10000, 0), (15000, 1)):
        # a narrow line above the wide plate, running alongside it for length
        line = (20000, 50300, 20000 + length, 50800)
        assert len(markers(region(wide, line), SPACE, WIDTH, RUN)) == expected, length


def test_a_narrow_line_beside_a_narrow_part_of_a_wide_polygon_is_not_judged():
    # a wide plate with a 1 um arm running right; a line runs 0.3 um above the
    # arm for 40 um, but beside the plate itself for only 5 um
    shape = region((0, 0, 20000, 20000), (20000, 19000, 60000, 20000))
    line = region((15000, 20300, 60000, 20800))
    assert markers(shape + line, SPACE, WIDTH, RUN) == []
    longer = region((5000, 20300, 60000, 20800))
    assert len(markers(shape + longer, SPACE, WIDTH, RUN)) == 1


def write_gds(path, shapes):
    """A GDS of one top cell with boxes in um on the given (layer, datatype)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def column(gap):
    """Two 50 um Metal5 plates gap apart on a spine, in um."""
    return [(0, 0, 50, 50), (0, 50 + gap, 50, 100 + gap), (-2, 0, 0, 100 + gap)]


def test_each_metal_is_judged_by_its_own_rule(tmp_path):
    gds = write_gds(tmp_path / "cell.gds", {(67, 0): column(0.3), (50, 0): column(0.8), (8, 0): [(0, 0, 1, 1)]})
    found = {rule.name: centres for rule, centres in check(gds, rule_table_file(tmp_path))}
    assert [name for name, centres in found.items() if centres] == ["M5.f"]
    assert [(point.x, point.y) for point in found["M5.f"]] == [pytest.approx((25.0, 50.15))]
    gds = write_gds(tmp_path / "swapped.gds", {(67, 0): column(0.8), (50, 0): column(0.3)})
    found = {rule.name: centres for rule, centres in check(gds, rule_table_file(tmp_path))}
    assert [name for name, centres in found.items() if centres] == ["M4.f"]


def rule_table_file(tmp_path, table=TABLE):
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"drc_rules": table}))
    return rule_table(path)


def test_rule_table_reads_the_kits_figures(tmp_path):
    rules = {rule.name: rule for rule in rule_table_file(tmp_path)}
    assert rules["M5.f"] == F_RULE
    assert rules["M2.e"] == Rule("M2.e", 2, 0.24, 0.39, 1.0)
    assert rules["M1.e"] == Rule("M1.e", 1, 0.22, 0.3, 1.0)
    assert len(rules) == 10


@pytest.mark.parametrize("change", [{"Mn_f": None}, {"Mn_f_cr": "ten"}, {"M1_e_w": None}, {"Mn_e": 0.5},
                                    {"Mn_f": -0.6}])
def test_a_missing_or_garbled_rule_fails(tmp_path, change):
    table = dict(TABLE)
    for key, value in change.items():
        if value is None:
            del table[key]
        else:
            table[key] = value
    with pytest.raises(ValueError):
        rule_table_file(tmp_path, table)


def test_a_missing_or_garbled_rule_table_fails(tmp_path):
    with pytest.raises(ValueError):
        rule_table(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text("{drc_rules")
    with pytest.raises(ValueError):
        rule_table(tmp_path / "garbled.json")
    (tmp_path / "other.json").write_text('{"rules": {}}')
    with pytest.raises(ValueError):
        rule_table(tmp_path / "other.json")


def test_main_exits_one_with_each_marker_printed_and_zero_when_clean(tmp_path, capsys):
    table = tmp_path / "rules.json"
    table.write_text(json.dumps({"drc_rules": TABLE}))
    bad = write_gds(tmp_path / "bad.gds", {(67, 0): column(0.3)})
    assert main(["wide_space.py", bad, str(table)]) == 1
    out = capsys.readouterr().out
    assert "M5.f (0.6 um beside Metal5 wider than 10 um over more than 10 um): 1 at (25.00, 50.15)" in out
    assert out.strip().endswith("1 markers")
    good = write_gds(tmp_path / "good.gds", {(67, 0): column(0.8)})
    assert main(["wide_space.py", good, str(table)]) == 0
    assert "M5.f (0.6 um beside Metal5 wider than 10 um over more than 10 um): none" in capsys.readouterr().out


def test_main_fails_on_a_missing_garbled_or_empty_layout(tmp_path):
    table = tmp_path / "rules.json"
    table.write_text(json.dumps({"drc_rules": TABLE}))
    (tmp_path / "garbled.gds").write_text("not a layout\n")
    empty = write_gds(tmp_path / "empty.gds", {(126, 0): [(0, 0, 10, 10)]})
    for gds in (str(tmp_path / "absent.gds"), str(tmp_path / "garbled.gds"), empty):
        assert main(["wide_space.py", gds, str(table)]) == 2, gds
    assert main(["wide_space.py"]) == 2
    assert main(["wide_space.py", empty, str(tmp_path / "absent.json")]) == 2
