"""WILCA controller RTL tests"""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "wilca_ctrl.sv"
TESTBENCH = ROOT / "tests" / "cases" / "controller_smoke_tb.sv"
STEP_PS = 2.2
SUMMARY_FIELDS = ("trim1", "cal_done_edge", "cal_err", "dir", "correction",
                  "errors", "clamped_low", "clamped_high")


def parse_summary(output):
    """Return the testbench's summary line as a dict of integers."""
    lines = [line for line in output.splitlines() if line.startswith("summary ")]
    if len(lines) != 1:
        raise ValueError(f"expected one summary line from the testbench, found {len(lines)}")
    words = lines[0].split()[1:]
    if len(words) != 2 * len(SUMMARY_FIELDS):
        raise ValueError(f"garbled summary line: {lines[0]!r}")
    summary = {}
    for name, value in zip(words[0::2], words[1::2]):
        if name not in SUMMARY_FIELDS:
            raise ValueError(f"unknown field {name!r} in summary line: {lines[0]!r}")
        try:
            summary[name] = int(value)
        except ValueError:
            raise ValueError(f"field {name} is not an integer in summary line: {lines[0]!r}")
    return summary


def expected_trim(skew_ps):
    """Largest trim at which channel 1 still samples no later than channel 0."""
    return min(31, max(0, math.floor(16 - skew_ps / STEP_PS)))


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to run the controller tests")
    program = tmp_path_factory.mktemp("controller") / "controller_smoke.vvp"
    print(f"\ncompiling {RTL.name} with {TESTBENCH.name}")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(RTL), str(TESTBENCH)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return program


def run_case(program, name, **settings):
    arguments = [f"+{key}={value}" for key, value in settings.items()]
    print(f"running {name}: {' '.join(arguments)}")
    result = subprocess.run(["vvp", "-n", str(program)] + arguments,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    for line in result.stdout.splitlines():
        if line.startswith(("error", "summary", "edge", "reset")):
            print(f"  {line}")
    summary = parse_summary(result.stdout)
    assert summary["errors"] == 0, f"{name}: testbench reported {summary['errors']} errors"
    return summary


# Calibration ends at the right trim
@pytest.mark.parametrize("skew_ps", [10.0, -10.0, 30.0, -30.0, 1.1, -1.1])
def test_search_ends_at_right_trim(testbench, skew_ps):
    summary = run_case(testbench, f"search with skew {skew_ps} ps", skew=skew_ps, edges=200)
    assert summary["trim1"] == expected_trim(skew_ps)
    assert summary["cal_done_edge"] == 110
    assert summary["cal_err"] == 0


# Done at edge 110 for either clock level at reset release
@pytest.mark.parametrize("release_high", [0, 1])
def test_done_edge_for_both_release_phases(testbench, release_high):
    summary = run_case(testbench, f"release with the clock {'high' if release_high else 'low'}",
                       skew=-6.0, release_high=release_high, edges=160)
    assert summary["cal_done_edge"] == 110
    assert summary["trim1"] == expected_trim(-6.0)


def test_averaging_32(testbench):
    summary = run_case(testbench, "averaging 32", skew=5.5, avg32=1, offset1=0.6, edges=720)
    assert summary["trim1"] == expected_trim(5.5)
    assert summary["cal_done_edge"] == 670


# Search limits raise cal_err
def test_missing_tone_raises_error(testbench):
    summary = run_case(testbench, "missing tone", skew=-4.0, slope=0.0, offset1=1.3, edges=160)
    assert summary["trim1"] == 31
    assert summary["cal_err"] == 1
    assert summary["cal_done_edge"] == 110


@pytest.mark.parametrize("skew_ps, trim", [(-50.0, 31), (50.0, 0)])
def test_skew_beyond_range_raises_error(testbench, skew_ps, trim):
    summary = run_case(testbench, f"skew {skew_ps} ps beyond the range", skew=skew_ps, edges=160)
    assert summary["trim1"] == trim
    assert summary["cal_err"] == 1


# Offset correction and saturation
@pytest.mark.parametrize("offset1, end", [(2.0, "clamped_low"), (-2.0, "clamped_high")])
def test_offset_correction_saturates(testbench, offset1, end):
    summary = run_case(testbench, f"offset difference {offset1} LSB", skew=3.0, offset0=0.25,
                       offset1=offset1 + 0.25, edges=260)
    assert abs(summary["correction"] - 4 * offset1) <= 1
    assert summary[end] > 0
    other = "clamped_high" if end == "clamped_low" else "clamped_low"
    assert summary[other] == 0


# Test modes
def test_plain_conversion(testbench):
    summary = run_case(testbench, "plain conversion", mode=2, test_trim=5, skew=8.0,
                       offset1=3.0, edges=120)
    assert summary["cal_done_edge"] == 2
    assert summary["trim1"] == 5
    assert summary["cal_err"] == 0
    assert summary["clamped_low"] == 0 and summary["clamped_high"] == 0


@pytest.mark.parametrize("test_trim, direction", [(20, 1), (22, 0)])
def test_fixed_trim_direction(testbench, test_trim, direction):
    summary = run_case(testbench, f"test mode at trim {test_trim}", mode=1, test_trim=test_trim,
                       skew=-10.0, edges=130)
    assert summary["trim1"] == test_trim
    assert summary["dir"] == direction
    assert summary["cal_done_edge"] == -1


# Summary parsing
def test_summary_parser_rejects_bad_output():
    good = "summary " + " ".join(f"{name} 1" for name in SUMMARY_FIELDS)
    assert parse_summary("reset released\n" + good)["clamped_high"] == 1
    with pytest.raises(ValueError, match="expected one summary line"):
        parse_summary("edge 110 cal_done asserted")
    with pytest.raises(ValueError, match="garbled"):
        parse_summary("summary trim1 11 cal_done_edge")
    with pytest.raises(ValueError, match="not an integer"):
        parse_summary(good.replace("errors 1", "errors x"))
