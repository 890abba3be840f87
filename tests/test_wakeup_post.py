"""Wake-up analysis tests"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import delay_post  # noqa: E402
import wakeup_post  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
from logic_waves import VDD  # noqa: E402
from logic_waves import waveform as logic_waveform  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
RELEASE = 135e-9
END = 1000e-9


def waveform(falls, rises, start_high):
    return logic_waveform(falls, rises, start_high, END)


def core(prefix, skews_ps, missing=()):
    """Return the four traces of one core whose channel-1 edge lags channel 0's by the given skews."""
    frames = len(skews_ps)
    clock_rises = 25e-9 + 50e-9 * np.arange(20)
    frame0 = wakeup_post.FIRST_SAMPLE + wakeup_post.FRAME * np.arange(frames)
    frame1 = frame0 + wakeup_post.FRAME / 2
    falls0 = frame0 + 300e-12
    falls1 = frame1 + 300e-12 + np.asarray(skews_ps) * 1e-12
    keep = [frame not in missing for frame in range(frames)]
    shapes = {
        f"v(pd_{prefix})": waveform([RELEASE], [], True),
        f"v(clks_{prefix})": waveform(clock_rises + 25e-9, clock_rises, False),
        f"v({prefix}_trkd0)": waveform(falls0, frame0 - 25e-9 + 200e-12, False),
        f"v({prefix}_trkd1)": waveform(falls1[keep], frame1[keep] - 25e-9 + 200e-12, False),
    }
    return shapes


def record(low, high):
    shapes = {**low, **high}
    time = np.unique(np.concatenate([shape[0] for shape in shapes.values()]))
    return time, {name: np.interp(time, *shape) for name, shape in shapes.items()}


def test_known_settling_of_both_cores():
    print("code 0 settles at frame 2, code 31 at frame 3")
    low = [-60.0, -40.0, -34.5, -35.0, -35.2, -35.0, -35.1, -34.9]
    high = [80.0, 50.0, 36.0, 33.5, 33.0, 33.1, 33.0, 33.2]
    time, waves = record(core("low", low), core("high", high))
    figures = wakeup_post.analyse(time, waves, VDD)
    edge1 = wakeup_post.FIRST_SAMPLE + wakeup_post.FRAME / 2 + 300e-12
    assert figures["settle_low_ns"] == pytest.approx((edge1 + 2 * wakeup_post.FRAME - 34.5e-12 - RELEASE) * 1e9, abs=1e-3)
    assert figures["settle_high_ns"] == pytest.approx((edge1 + 3 * wakeup_post.FRAME + 33.5e-12 - RELEASE) * 1e9, abs=1e-3)
    assert figures["settle_ns"] == figures["settle_high_ns"]
    assert figures["skew_low_ps"] == pytest.approx(-35.0, abs=0.01)
    assert figures["skew_high_ps"] == pytest.approx(33.1, abs=0.01)


def test_worse_core_is_taken_either_way():
    print("the code 0 core settling last")
    low = [80.0, 50.0, 36.0, 33.5, 33.0, 33.1, 33.0, 33.2]
    high = [-60.0, -40.0, -34.5, -35.0, -35.2, -35.0, -35.1, -34.9]
    time, waves = record(core("low", low), core("high", high))
    figures = wakeup_post.analyse(time, waves, VDD)
    assert figures["settle_ns"] == figures["settle_low_ns"]
    assert figures["settle_low_ns"] > figures["settle_high_ns"] + 90


def test_late_excursion_restarts_the_count():
    print("a skew that leaves the band after settling once")
    skews = np.array([-60.0, -35.0, -35.1, -38.0, -35.0, -35.1, -34.9, -35.0])
    edges = 225e-9 + 100e-9 * np.arange(len(skews))
    settle, settled = wakeup_post.settle_time(RELEASE, edges, skews)
    assert settle == pytest.approx((edges[4] - RELEASE) * 1e9)
    assert settled == pytest.approx(-35.0, abs=0.01)


def test_missing_edge_counts_as_unsettled():
    print("channel 1 does not sample in frame 0")
    low = [-35.0] * 8
    high = [33.0] * 8
    time, waves = record(core("low", low, missing=(0,)), core("high", high))
    figures = wakeup_post.analyse(time, waves, VDD)
    assert figures["settle_low_ns"] > 150
    assert figures["settle_high_ns"] < 100


def test_unsettled_end_of_record_fails():
    print("skews still moving at the end")
    skews = np.array([-60.0, -50.0, -45.0, -41.0, -38.0, -36.5, -35.5, -34.8])
    edges = 225e-9 + 100e-9 * np.arange(len(skews))
    with pytest.raises(delay_post.SweepError, match="unsettled"):
        wakeup_post.settle_time(RELEASE, edges, skews)


def test_missing_vector_fails():
    print("reading a file without the code 31 core")
    with pytest.raises(delay_post.SweepError, match="lacks the vectors"):
        delay_post.read_waveforms(os.path.join(CASES, "wakeup_one_core.txt"), wakeup_post.columns("low") + wakeup_post.columns("high"))


def test_second_power_down_fails():
    print("PD falling twice")
    low = core("low", [-35.0] * 8)
    low["v(pd_low)"] = waveform([RELEASE, 500e-9], [400e-9], True)
    time, waves = record(low, core("high", [33.0] * 8))
    with pytest.raises(delay_post.SweepError, match="falls 2 times"):
        wakeup_post.analyse(time, waves, VDD)
