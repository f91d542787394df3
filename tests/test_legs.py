# ==============================================================================
# test_legs.py          Tests of the trim legs' DC weights
# ==============================================================================

import sys
from pathlib import Path

import pytest

from casvet.legs import LegError, leg_figures, parse_leg_currents, step_errors

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import vtv_legs  # noqa: E402

FINGER = 2.1e-6


def currents(base=326, legs=(7, 14, 28)):
    """Leg current at each code for a base leg and trim legs 0, 1 and 2, in fingers."""
    return [FINGER * (base + sum(leg for bit, leg in enumerate(legs) if code >> bit & 1)) for code in range(8)]


def log(p, n, skip=(), extra=""):
    lines = ["Circuit: legs", "Note: op"]
    for code in range(8):
        for side, values in (("p", p), ("n", n)):
            if (side, code) not in skip:
                lines.append(f"leg_current {side} {code} {values[code]:.9g}")
    return "\n".join(lines) + "\n" + extra


def test_binary_legs_have_even_steps_of_two_percent():
    figures = leg_figures(parse_leg_currents(log(currents(), currents())))
    assert figures["trim_leg_dnl"] == pytest.approx(0.0, abs=1e-6)
    assert figures["trim_leg_step_pct"] == pytest.approx(100 * 7 / 347, rel=1e-6)


def test_short_step_is_the_worst_on_either_side():
    # trim leg 1 of 16 fingers: steps 7, 9, 7, 5, 7, 9, 7 against a mean of 51/7
    light = currents(legs=(7, 16, 28))
    assert max(abs(e) for e in step_errors(light)) == pytest.approx(1 - 5 / (51 / 7), rel=1e-6)
    for p, n in ((light, currents()), (currents(), light)):
        assert leg_figures(parse_leg_currents(log(p, n)))["trim_leg_dnl"] == pytest.approx(1 - 5 / (51 / 7), rel=1e-6)


def test_long_step_is_the_worst_on_either_side():
    # trim leg 2 of 32 fingers: the step into code 4 is 11 against a mean of 53/7
    heavy = currents(legs=(7, 14, 32))
    for p, n in ((heavy, currents()), (currents(), heavy)):
        assert leg_figures(parse_leg_currents(log(p, n)))["trim_leg_dnl"] == pytest.approx(11 / (53 / 7) - 1, rel=1e-6)


def test_planted_leg_weight_reads_far_outside():
    # the planted fault: base 286 and trim leg 2 of 68 fingers
    figures = leg_figures(parse_leg_currents(log(currents(286, (7, 14, 68)), currents(286, (7, 14, 68)))))
    assert figures["trim_leg_dnl"] == pytest.approx(47 / (89 / 7) - 1, rel=1e-6)


def test_step_is_against_the_untrimmed_code():
    # a base of half the fingers doubles the step in percent
    assert leg_figures(parse_leg_currents(log(currents(150), currents(150))))["trim_leg_step_pct"] == \
        pytest.approx(100 * 7 / 171, rel=1e-6)


def test_falling_or_negative_currents_fail():
    with pytest.raises(LegError):
        step_errors(list(reversed(currents())))
    with pytest.raises(LegError):
        step_errors([-value for value in currents()])


def test_missing_garbled_or_repeated_lines_fail():
    with pytest.raises(LegError, match="lacks"):
        parse_leg_currents(log(currents(), currents(), skip={("n", 5)}))
    with pytest.raises(LegError):
        parse_leg_currents(log(currents(), currents(), extra="leg_current p 3 0.0007x\n"))
    with pytest.raises(LegError):
        parse_leg_currents(log(currents(), currents(), extra="leg_current p 3 nan\n"))
    with pytest.raises(LegError, match="twice"):
        parse_leg_currents(log(currents(), currents(), extra="leg_current p 3 0.0007\n"))
    with pytest.raises(LegError):
        parse_leg_currents(log(currents(), currents(), extra="leg_current q 3 0.0007\n"))
    with pytest.raises(LegError):
        parse_leg_currents("")


def test_bench_prints_figures_and_fails_on_a_bad_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(log(currents(), currents()))
    assert vtv_legs.main() == 0
    assert "trim_leg_dnl = 0.0000" in capsys.readouterr().out
    (tmp_path / "run.log").write_text(log(currents(), currents(), skip={("p", 0)}))
    assert vtv_legs.main() == 1
    (tmp_path / "run.log").unlink()
    assert vtv_legs.main() == 1
