"""Delay sweep analysis tests"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import delay_post  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
from logic_waves import VDD, waveform  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def sweep(delay1_ps, delay0_ps=300.0, extra=None, drop=None):
    """Build the seven traces of a sweep whose channel-1 delay is given for each code."""
    codes = len(delay1_ps)
    end = delay_post.FIRST_SAMPLE + delay_post.FRAME * codes
    clock_rises = 25e-9 + 50e-9 * np.arange(2 * codes + 2)
    clock_falls = clock_rises + 25e-9
    frame0 = delay_post.FIRST_SAMPLE + delay_post.FRAME * np.arange(codes)
    frame1 = frame0 + delay_post.FRAME / 2
    trk0 = (frame0 + 40e-12, frame0 - 25e-9 + 60e-12)
    trk1 = (frame1 + 40e-12, frame1 - 25e-9 + 60e-12)
    trkd0 = (frame0 + np.asarray(delay0_ps) * 1e-12, frame0 - 25e-9 + 200e-12)
    trkd1 = (frame1 + np.asarray(delay1_ps) * 1e-12, frame1 - 25e-9 + 200e-12)
    state = (frame1 + 400e-12, frame0 + 400e-12)
    signals = {
        "v(clks)": (clock_falls, clock_rises, False),
        "v(phase)": (frame1 - 25e-9 + 300e-12, frame0 - 25e-9 + 300e-12, True),
        "v(xcore.trk0)": (*trk0, False),
        "v(xcore.trk1)": (*trk1, False),
        "v(trkd0)": (*trkd0, False),
        "v(trkd1)": (*trkd1, False),
        "v(xcore.xphase.state_late)": (*state, False),
        "v(xcore.xphase.state_late_n)": (state[1], state[0], True),
    }
    if extra:
        name, time = extra
        falls, rises, high = signals[name]
        signals[name] = (np.sort(np.append(falls, time)), np.sort(np.append(rises, time - 1e-9)), high)
    if drop:
        name, frame = drop
        falls, rises, high = signals[name]
        signals[name] = (np.delete(falls, frame), np.delete(rises, frame), high)
    shapes = {name: waveform(np.asarray(falls), np.asarray(rises), high, end) for name, (falls, rises, high) in signals.items()}
    time = np.unique(np.concatenate([shape[0] for shape in shapes.values()]))
    return time, {name: np.interp(time, *shape) for name, shape in shapes.items()}


def linear(step_ps, offset_ps=1.0, codes=32):
    return 300.0 + offset_ps + step_ps * (np.arange(codes) - 16)


def test_uniform_steps_give_known_figures():
    print("uniform 2.2 ps steps")
    time, waves = sweep(linear(2.2))
    figures, skews = delay_post.analyse(time, waves, VDD)
    assert figures["range_ps"] == pytest.approx(33.0, abs=0.01)
    assert figures["step_max_ps"] == pytest.approx(2.2, abs=0.01)
    assert figures["step_min_ps"] == pytest.approx(2.2, abs=0.01)
    assert figures["insertion_ns"] == pytest.approx(0.3, abs=1e-4)
    assert figures["correct_code"] == 16
    assert figures["skew_mid_ps"] == pytest.approx(1.0, abs=0.01)
    assert figures["state_margin_ns"] == pytest.approx(0.4, abs=1e-3)
    assert skews[0] == pytest.approx(1.0 - 35.2, abs=0.01)


def test_falling_delay_gives_negative_range_and_steps():
    print("channel 1 faster at higher codes")
    time, waves = sweep(linear(-2.2))
    figures, _ = delay_post.analyse(time, waves, VDD)
    assert figures["range_ps"] == pytest.approx(-35.2, abs=0.01)
    assert figures["step_min_ps"] == pytest.approx(-2.2, abs=0.01)


def test_one_bad_step_sets_both_extremes():
    print("one step of 3.5 ps and one of -0.4 ps")
    delays = linear(2.0)
    delays[9:] += 1.5
    delays[20:] -= 2.4
    time, waves = sweep(delays)
    figures, _ = delay_post.analyse(time, waves, VDD)
    assert figures["step_max_ps"] == pytest.approx(3.5, abs=0.01)
    assert figures["step_min_ps"] == pytest.approx(-0.4, abs=0.01)


def test_bad_steps_in_the_other_order():
    print("the negative step first, then the large one")
    delays = linear(2.0)
    delays[9:] -= 2.4
    delays[20:] += 1.5
    time, waves = sweep(delays)
    figures, _ = delay_post.analyse(time, waves, VDD)
    assert figures["step_max_ps"] == pytest.approx(3.5, abs=0.01)
    assert figures["step_min_ps"] == pytest.approx(-0.4, abs=0.01)


@pytest.mark.parametrize("large, small", [(8, 19), (19, 8)])
def test_step_lines_name_where_the_extremes_sit(large, small):
    print(f"a step of 3.5 ps from code {large} and one of 0.6 ps from code {small}")
    skews = 2.0 * np.arange(32)
    skews[large + 1:] += 1.5
    skews[small + 1:] -= 1.4
    lines = delay_post.step_lines(skews)
    assert len(lines) == 1 + 32 + 2
    assert lines[1].split() == ["0", "0.000", "2.000"]
    assert lines[32].split() == ["31", f"{skews[31]:.3f}"]
    assert lines[-2] == f"largest step 3.500 ps from code {large} to {large + 1}"
    assert lines[-1] == f"smallest step 0.600 ps from code {small} to {small + 1}"


@pytest.mark.parametrize("slow_frame", [3, 28])
def test_insertion_is_the_slowest_channel_0_edge(slow_frame):
    print(f"channel 0 slower in frame {slow_frame}")
    delay0 = np.full(32, 300.0)
    delay0[slow_frame] = 420.0
    delays = linear(2.2) + delay0 - 300.0
    time, waves = sweep(delays, delay0_ps=delay0)
    figures, _ = delay_post.analyse(time, waves, VDD)
    assert figures["insertion_ns"] == pytest.approx(0.42, abs=1e-4)
    assert figures["step_max_ps"] == pytest.approx(2.2, abs=0.01)


def test_short_run_gives_the_skew_of_each_frame():
    print("three frames of a trim search")
    time, waves = sweep([298.0, 301.5, 303.0], delay0_ps=[300.0, 300.0, 301.0])
    skews, delay0, margins = delay_post.frame_skews(time, waves, VDD, 3)
    assert skews == pytest.approx([-2.0, 1.5, 2.0], abs=0.01)
    assert delay0.max() == pytest.approx(0.301e-9, abs=1e-13)
    assert margins.min() == pytest.approx(0.4e-9, abs=1e-12)


def test_range_takes_the_shorter_side_either_way():
    print("range, each side shorter in turn")
    assert delay_post.trim_range(np.array([-40.0] + [0.0] * 30 + [30.0])) == 30.0
    assert delay_post.trim_range(np.array([-30.0] + [0.0] * 30 + [40.0])) == 30.0


def test_correct_code_is_closest_to_zero_either_sign():
    print("closest code to zero skew")
    assert delay_post.correct_code(np.array([-3.0, -0.5, 1.0, 4.0])) == 1
    assert delay_post.correct_code(np.array([-3.0, -1.0, 0.5, 4.0])) == 2


def test_extra_track_pulse_fails_the_sweep():
    print("a track pulse in the middle of frame 5")
    glitch = delay_post.FIRST_SAMPLE + 5 * delay_post.FRAME + 10e-9
    time, waves = sweep(linear(2.2), extra=("v(xcore.trk1)", glitch))
    with pytest.raises(delay_post.SweepError, match=r"trk1.*2 falling edges in frame 5"):
        delay_post.analyse(time, waves, VDD)


def test_inverted_phase_fails_the_sweep():
    print("PHASE high before channel 1's edges")
    time, waves = sweep(linear(2.2))
    waves["v(phase)"] = VDD - waves["v(phase)"]
    with pytest.raises(delay_post.SweepError, match="PHASE is not high"):
        delay_post.analyse(time, waves, VDD)


def test_missing_sampling_edge_fails_the_sweep():
    print("channel 0 misses its edge in frame 3")
    time, waves = sweep(linear(2.2), drop=("v(trkd0)", 3))
    with pytest.raises(delay_post.SweepError, match=r"trkd0.*0 falling edges in frame 3"):
        delay_post.analyse(time, waves, VDD)


def test_short_record_fails():
    print("record shorter than 32 frames")
    time, waves = sweep(linear(2.2)[:20])
    with pytest.raises(delay_post.SweepError, match="before frame 31"):
        delay_post.analyse(time, waves, VDD)


def test_reader_accepts_the_written_format():
    print("reading a small wrdata file")
    time, waves = delay_post.read_waveforms(os.path.join(CASES, "delay_good.txt"), delay_post.COLUMNS)
    assert len(time) == 4
    assert waves["v(trkd1)"][2] == pytest.approx(0.6)


@pytest.mark.parametrize("name, message", [
    ("delay_garbled.txt", "not numeric"),
    ("delay_header.txt", "lacks the vectors"),
    ("delay_short_row.txt", "columns on every line"),
    ("delay_absent.txt", "no waveform file"),
])
def test_reader_rejects_bad_files(name, message):
    print(f"reading {name}")
    with pytest.raises(delay_post.SweepError, match=message):
        delay_post.read_waveforms(os.path.join(CASES, name), delay_post.COLUMNS)


def test_main_fails_without_figures_on_a_bad_file(tmp_path, capsys, monkeypatch):
    print("main on a garbled file")
    (tmp_path / "delay_edges.txt").write_text(open(os.path.join(CASES, "delay_garbled.txt")).read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(delay_post.SweepError):
        delay_post.main()
    assert "=" not in capsys.readouterr().out


def test_reader_accepts_the_names_of_the_extracted_core(tmp_path):
    print("the flat extraction names v(xcore.xphase.state_late) as v(xcore.xphase_state_late)")
    text = open(os.path.join(CASES, "delay_good.txt")).read()
    flat = text.replace("v(xcore.xphase.state_late)", "v(xcore.xphase_state_late)")
    flat = flat.replace("v(xcore.xphase.state_late_n)", "v(xcore.xphase_state_late_n)")
    assert flat != text
    path = tmp_path / "delay_flat.txt"
    path.write_text(flat)
    time, waves = delay_post.read_waveforms(str(path), delay_post.COLUMNS)
    _, expected = delay_post.read_waveforms(os.path.join(CASES, "delay_good.txt"), delay_post.COLUMNS)
    for name in delay_post.COLUMNS:
        assert np.array_equal(waves[name], expected[name])


def test_extracted_name_flattens_only_inner_nets():
    assert delay_post.extracted_name("v(xcore.xphase.state_late)") == "v(xcore.xphase_state_late)"
    assert delay_post.extracted_name("v(xcore.trk0)") == "v(xcore.trk0)"
    assert delay_post.extracted_name("v(trkd1)") == "v(trkd1)"
