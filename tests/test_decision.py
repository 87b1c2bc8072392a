"""Decision bench helper tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import decision  # noqa: E402
from glowmeasure import MeasureError  # noqa: E402


def survey(step_positive, step_negative, zero):
    """Offsets of a trim with linear steps, out less the source at each surveyed code."""
    return {code: zero - (step_positive if code > 0 else step_negative) * code for code in (0, 1, 2, -1, -2)}


# loaded pair about the best code

def test_pair_holds_the_best_negative_code():
    print("loaded pair for a part 1.2 codes below the source, first negative step larger")
    offsets = survey(0.22, 0.22, -0.36)
    offsets[-1] = 0.04
    offsets[-2] = 0.27
    assert decision.loaded_pair(offsets) == (1, 0)


def test_pair_holds_the_best_positive_code():
    print("loaded pair for a part 2.1 codes above the source")
    assert decision.loaded_pair(survey(0.2, 0.25, 0.42)) == (0, 2)


def test_pair_at_code_zero_takes_the_side_of_the_offset():
    print("loaded pairs for parts within half a code of the source")
    assert decision.loaded_pair(survey(0.2, 0.2, 0.05)) == (0, 0)
    assert decision.loaded_pair(survey(0.2, 0.2, -0.05)) == (1, 0)


def test_pair_beyond_the_survey_is_extrapolated():
    print("loaded pairs for parts 4.6 and 7.2 codes from the source")
    assert decision.loaded_pair(survey(0.25, 0.25, 1.15)) == (0, 4)
    assert decision.loaded_pair(survey(0.25, 0.25, -1.8)) == (1, 6)


def test_pair_stops_at_the_end_of_the_range():
    print("loaded pair beyond the range")
    assert decision.loaded_pair(survey(0.2, 0.2, 20.0)) == (0, 62)


def test_survey_windows_end_where_the_next_code_starts():
    print("survey read windows")
    windows = decision.survey_windows()
    assert [code for code, _, _ in windows] == [0, 1, 2, -1, -2]
    assert windows[0][1:] == pytest.approx((35e-6, 45e-6))
    assert windows[-1][2] == pytest.approx(decision.SURVEY_STOP)
    assert all(stop - start == pytest.approx(7e-6) for _, start, stop in windows[1:])


def test_trim_in_levels_follow_the_survey():
    print("trim_in sources of the survey")
    assert decision.level(6) == "pwl(0 0 65u 0 65.01u {vdd})"
    assert decision.level(0) == "pwl(0 0 45u 0 45.01u {vdd} 55u {vdd} 55.01u 0 65u 0 65.01u {vdd} 75u {vdd} 75.01u 0)"
    assert decision.level(5) == "0"


# code from the trim pins

def test_signed_code_reads_trim0_first():
    print("signed code from the trim bits")
    assert decision.signed_code([1, 0, 1, 0, 0, 0, 0]) == 5
    assert decision.signed_code([0, 1, 0, 0, 0, 0, 1]) == -2
    assert decision.signed_code([0, 0, 0, 0, 0, 1, 0]) == 32


# whole calibration from one decision

def test_full_time_adds_six_decisions():
    print("whole calibration time from a 60 us decision at a 1.2 us cycle")
    cycle = 1.2e-6
    expected = 60e-6 + 6 * (decision.A + decision.K) * cycle
    assert decision.full_calibration_time(60e-6, cycle) == pytest.approx(expected)
    assert decision.full_calibration_time(60e-6, 2 * cycle) > decision.full_calibration_time(60e-6, cycle)


def test_full_time_refuses_a_missing_cycle():
    print("whole calibration time without a cycle")
    with pytest.raises(MeasureError):
        decision.full_calibration_time(60e-6, 0.0)
