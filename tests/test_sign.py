"""Sign bench measurement tests"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import sign  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def samples(name):
    return sign.read_samples(os.path.join(CASES, name), 1.2)


def test_reads_levels_and_trim_codes():
    table = samples("sign_samples_good.txt")
    assert len(table["code"]) == 42
    assert table["trim"][0] == 14 and table["trim"][41] == 18
    assert table["invert"][9] == 0 and table["invert"][10] == 1
    assert table["dir"][20] == 1 and table["dir"][40] == 0


def test_decisions_of_a_known_record():
    # Step 1 adds 10 codes at INVERT low, step 2 removes 6 codes at INVERT low.
    table = samples("sign_samples_good.txt")
    assert sign.step_decision(table, 2) == (10, 0, 14, 1)
    assert sign.step_decision(table, 22) == (-6, 1, 18, 0)


def test_margin_takes_the_worse_decision_in_either_order():
    assert sign.margin(10, -6) == pytest.approx(1.5)
    assert sign.margin(6, -10) == pytest.approx(1.5)
    assert sign.margin(-2, -10) == pytest.approx(-0.5)
    assert sign.margin(10, 2) == pytest.approx(-0.5)


def test_direction_must_follow_the_sign_of_d():
    sign.check_direction(3, 1, 2)
    sign.check_direction(0, 1, 2)
    sign.check_direction(-3, 0, 22)
    with pytest.raises(sign.SignError, match="DIR is 0"):
        sign.check_direction(3, 0, 2)
    with pytest.raises(sign.SignError, match="DIR is 1"):
        sign.check_direction(-3, 1, 22)


def test_wrong_direction_in_a_record_is_caught():
    table = samples("sign_samples_wrong_dir.txt")
    difference, _, _, direction = sign.step_decision(table, 22)
    with pytest.raises(sign.SignError):
        sign.check_direction(difference, direction, 22)


def test_trim_parameters_bit_by_bit():
    assert sign.trim_parameters(14) == ".param trim0=0 trim1=1 trim2=1 trim3=1 trim4=0"
    assert sign.trim_parameters(18) == ".param trim0=0 trim1=1 trim2=0 trim3=0 trim4=1"


@pytest.mark.parametrize("name, message", [
    ("sign_samples_missing.txt", "no sample file"),
    ("sign_samples_header.txt", "header"),
    ("sign_samples_failed.txt", "failed measure"),
    ("sign_samples_text.txt", "not numeric"),
])
def test_rejects_bad_records(name, message):
    with pytest.raises(sign.SignError, match=message):
        samples(name)


def test_rejects_a_short_record():
    table = samples("sign_samples_good.txt")
    short = {key: value[:30] for key, value in table.items()}
    with pytest.raises(sign.SignError, match="ends before"):
        sign.step_decision(short, 22)


def test_rejects_a_step_without_an_invert_change():
    table = samples("sign_samples_good.txt")
    table["invert"][:] = 0
    with pytest.raises(sign.SignError, match="INVERT"):
        sign.step_decision(table, 2)


def test_trim_sources_hold_each_code_for_a_frame():
    print("trim sources for codes 15, 16, 17")
    text = sign.trim_sources([15, 16, 17], 1.2)
    lines = text.splitlines()
    assert lines[0] == "VT0 trimsource0 0 pwl(0 1.2 176n 1.2 176.1n 0 276n 0 276.1n 1.2)"
    assert lines[4] == "VT4 trimsource4 0 pwl(0 0 176n 0 176.1n 1.2 276n 1.2 276.1n 1.2)"
    assert lines[5] == ".param stop=350n"


def test_bracketed_code_is_closest_to_zero_either_way():
    print("sign change between adjacent codes")
    assert sign.bracketed_code([15, 16, 17], [-3.0, -0.5, 1.8]) == 16
    assert sign.bracketed_code([15, 16, 17], [-3.0, -1.8, 0.5]) == 17
    assert sign.bracketed_code([17, 16, 15], [1.8, -0.5, -3.0]) == 16


def test_bracketed_code_needs_a_sign_change_between_neighbours():
    print("no sign change, or one across a gap")
    assert sign.bracketed_code([15, 16, 17], [0.4, 2.6, 4.8]) is None
    assert sign.bracketed_code([15, 16, 17], [-4.8, -2.6, -0.4]) is None
    assert sign.bracketed_code([8, 16, 24], [-10.0, 2.0, 20.0]) is None


def test_next_codes_centre_on_the_fitted_zero():
    print("straight line of 2.2 ps a code, zero at code 20.3")
    codes = [15, 16, 17]
    skews = [2.2 * (code - 20.3) for code in codes]
    assert sign.next_codes(codes, skews) == [19, 20, 21]
    skews = [2.2 * (code - 11.6) for code in codes]
    assert sign.next_codes(codes, skews) == [11, 12, 13]


def test_next_codes_stay_inside_the_trim_range():
    print("zero beyond code 31")
    assert sign.next_codes([15, 16, 17], [-40.0, -37.8, -35.6]) == [29, 30, 31]


def test_next_codes_reject_a_falling_line():
    print("skew falling with the code")
    with pytest.raises(sign.SignError, match="falls with the code"):
        sign.next_codes([15, 16, 17], [2.2, 0.0, -2.2])


def test_levels_a_few_nanovolts_below_zero_are_read(tmp_path):
    print("a low level of -2.5 nV is a logic 0, not the -1 sentinel of a failed measure")
    text = open(os.path.join(CASES, "sign_samples_good.txt")).read().splitlines()
    words = text[1].split()
    words[-1] = "-2.49516E-09"
    text[1] = " ".join(words)
    path = tmp_path / "sign_samples_low.txt"
    path.write_text("\n".join(text) + "\n")
    table = sign.read_samples(str(path), 1.2)
    reference = samples("sign_samples_good.txt")
    assert len(table) == len(reference)
