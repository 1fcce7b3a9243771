# ============================================================================
# test_cal_cases.py   Case file of the cal_logic testbench
# ============================================================================

from pathlib import Path

import pytest

from sutchoprfdet import cal_cases

ROOT = Path(__file__).parent.parent
COMMITTED = ROOT / "tests" / "cases" / "cal_logic.txt"


def fields():
    lines = cal_cases.text().splitlines()
    return {words[0]: words for words in (line.split() for line in lines[1:])}


def test_committed_file_is_current():
    assert COMMITTED.read_text() == cal_cases.text()


def test_header_names_its_generator():
    first = cal_cases.text().splitlines()[0]
    assert first == "# cal_logic cases, written by python3 -m sutchoprfdet.cal_cases"


def test_line_layout():
    for words in fields().values():
        assert len(words) == 5 + 2 * cal_cases.DECISIONS


# name: code, fail
KNOWN = {
    "offset_plus": (36, 0),
    "offset_minus": (-36, 0),
    "inside_high_end": (244, 0),
    "inside_low_end": (-244, 0),
    "end_high": (0, 1),
    "end_low": (0, 1),
    "stuck_high": (0, 1),
    "stuck_low": (0, 1),
    "rf_present": (0, 1),
    "order_ups_first": (189, 0),
    "order_downs_first": (25, 0),
}


@pytest.mark.parametrize("name", KNOWN)
def test_known_answers(name):
    words = fields()[name]
    assert (int(words[3]), int(words[4])) == KNOWN[name]


def test_orders_hold_the_same_decisions():
    cases = {case.name: case for case in cal_cases.cases()}
    for first, second in (("order_ups_first", "order_downs_first"),
                          ("coarse_order_a", "coarse_order_b")):
        assert sorted(cases[first].errors) == sorted(cases[second].errors)
        assert cases[first].errors != cases[second].errors


def test_stuck_trials_run_to_the_ends():
    words = fields()["stuck_low"]
    trials = [int(word) for word in words[5 + cal_cases.DECISIONS:]]
    assert trials[:5] == [0, -128, -192, -224, -240]
    assert trials[-1] == -255


def test_unknown_flow_is_refused():
    with pytest.raises(ValueError):
        cal_cases.text([cal_cases.Case("odd", "sideways", 0.0)])


def test_repeated_name_is_refused():
    case = cal_cases.Case("twice", "normal", 1.5)
    with pytest.raises(ValueError):
        cal_cases.text([case, case])
