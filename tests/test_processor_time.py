"""Processor time tests"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import processor_time  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "processor_time")
PROC = os.path.join(CASES, "proc")
TICKS = os.sysconf("SC_CLK_TCK")


def case(name):
    return os.path.join(CASES, name)


def test_ngspice_found_two_levels_up():
    print("python3 under sh under ngspice, which used 45,000 and 1,500 ticks")
    minutes = processor_time.ngspice_minutes(100, PROC)
    assert minutes == pytest.approx(46500 / TICKS / 60)


def test_ngspice_itself():
    print("the chain starts at ngspice")
    assert processor_time.ngspice_minutes(300, PROC) == pytest.approx(46500 / TICKS / 60)


def test_no_ngspice_among_the_ancestors():
    print("bash under init holds no ngspice")
    with pytest.raises(processor_time.TimeError, match="no ngspice"):
        processor_time.ngspice_minutes(400, PROC)


def test_name_with_parentheses():
    print("a process name holding a parenthesis and a space")
    name, parent, seconds = processor_time.process_times(500, PROC)
    assert (name, parent, seconds) == ("odd) name", 1, pytest.approx(60 / TICKS))


def test_short_status_line_fails():
    print("a status line cut after the state")
    with pytest.raises(processor_time.TimeError, match="not a process status line"):
        processor_time.process_times(600, PROC)


def test_missing_process_fails():
    print("a process that is not there")
    with pytest.raises(processor_time.TimeError, match="cannot read"):
        processor_time.process_times(999, PROC)


def test_known_table():
    print("two delay runs, one sine run of two ngspice runs, a cdac run and its fault run")
    table = processor_time.bench_table([case("good")])
    assert table == {
        "delay": [2, 2, pytest.approx(22.75)],
        "sine": [1, 2, pytest.approx(50.5)],
        "cdac": [1, 1, pytest.approx(1.0)],
        "cdac, fault msb_bank_short": [1, 1, pytest.approx(0.75)],
    }


def test_table_orders_by_minutes_in_both_orders():
    print("the larger bench comes first whichever way round the table holds them")
    for table in ({"small": [1, 1, 1.5], "large": [1, 1, 3.0]}, {"large": [1, 1, 3.0], "small": [1, 1, 1.5]}):
        rows = processor_time.format_table(table).splitlines()
        assert rows[2].startswith("| large |")
        assert rows[3].startswith("| small |")
        assert rows[-1] == "| total | 2 | 2 | 4.5 |"


def test_bench_labels():
    print("bench names from run folders, with and without a fault")
    assert processor_time.bench_of("build/signoff/wilca/spec/delay/tt/run.log") == "delay"
    assert processor_time.bench_of("build/signoff/wilca/faults/slip/run/spec/core/tt/run.log") == "core, fault slip"
    assert processor_time.bench_of("build/signoff/wilca/faults/slip/run.log") is None


@pytest.mark.parametrize("name, message", [
    ("missing", "does not report"),
    ("garbled", "does not parse"),
    ("twice", "does not report"),
    ("mixed", "does not report"),
])
def test_bad_logs_fail(name, message):
    print(f"a run log that is {name}")
    with pytest.raises(processor_time.TimeError, match=message):
        processor_time.bench_table([case(name)])


def test_missing_folder_fails():
    print("a run folder that is not there")
    with pytest.raises(processor_time.TimeError, match="no run folder"):
        processor_time.bench_table([case("absent")])


def test_folder_without_logs_fails():
    print("a folder that holds no run log")
    with pytest.raises(processor_time.TimeError, match="no run logs"):
        processor_time.bench_table([PROC])
