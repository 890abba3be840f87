"""Sine bench segment tests"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import sine  # noqa: E402
import sine_post  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_segment_phases_continue_the_tone():
    # Sixteen samples of 50 ns at 9.375 MHz are 7.5 cycles, so the second segment starts 180 degrees later.
    assert [sine.tone_phase(segment) for segment in range(2)] == pytest.approx([20, 200])


def test_joined_segments_equal_one_record():
    period = sine.SAMPLE_PERIOD
    whole = np.sin(2 * np.pi * sine.TONE * period * np.arange(32) + np.radians(sine.FIRST_PHASE))
    parts = [np.sin(2 * np.pi * sine.TONE * period * np.arange(sine.SEGMENT_SAMPLES) + np.radians(sine.tone_phase(segment)))
             for segment in range(sine.SEGMENTS)]
    assert np.concatenate(parts) == pytest.approx(whole, abs=1e-9)


def test_reads_a_segment():
    codes, words = sine.read_segment(case("sine_segment_good.txt"))
    assert list(codes[:3]) == [512, 700, 300]
    assert list(words[:3]) == [2048, 2800, 1200]


@pytest.mark.parametrize("name, message", [
    ("sine_segment_missing.txt", "no segment file"),
    ("sine_segment_short.txt", "does not hold 16 lines"),
    ("sine_segment_failed.txt", "failed measure"),
    ("sine_segment_order.txt", "in order"),
    ("sine_samples_header.txt", "header"),
])
def test_rejects_bad_segments(name, message):
    with pytest.raises(sine_post.RecordError, match=message):
        sine.read_segment(case(name))


def test_power_of_a_known_segment():
    # 250 uA from 1.2 V, 50 uA from 1.0 V and 10 uA into 0.5 V
    assert sine.read_power(case("sine_power_good.txt")) == pytest.approx([300, 50, 5])


@pytest.mark.parametrize("name, message", [
    ("sine_power_missing.txt", "no power file"),
    ("sine_power_failed.txt", "failed power measure"),
    ("sine_power_garbled.txt", "unexpected line"),
    ("sine_power_missing_line.txt", "lacks"),
])
def test_rejects_bad_power_files(name, message):
    with pytest.raises(sine_post.RecordError, match=message):
        sine.read_power(case(name))


def test_needs_the_signoff_variables(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(sine.spice_run.RunError, match="SIGNOFF_DIR"):
        sine.spice_run.signoff_environment()
