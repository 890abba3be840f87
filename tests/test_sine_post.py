"""Sine record analysis tests"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import sine_post  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def tone(count, cycles, amplitude):
    n = np.arange(count)
    return 512 + amplitude * np.sin(2 * np.pi * cycles * n / count + 0.3)


def test_sinad_of_a_known_error():
    # Add a Nyquist tone of power 4 to a sine of power 80000, so SINAD is 43.01 dB.
    codes = tone(32, 15, 400) + 2 * (-1) ** np.arange(32)
    assert sine_post.sinad_db(codes, 15) == pytest.approx(43.01, abs=0.01)


def test_sinad_scales_with_amplitude():
    noise = 2 * (-1) ** np.arange(32)
    small = sine_post.sinad_db(tone(32, 15, 200) + noise, 15)
    large = sine_post.sinad_db(tone(32, 15, 400) + noise, 15)
    assert large - small == pytest.approx(6.02, abs=0.01)


def test_interleave_spur_of_gain_mismatch():
    # Channel gains of 1.01 and 0.99 (mismatch g = 0.02) put g/2 of the signal at fs/2 - fin.
    n = np.arange(32)
    codes = 512 + 400 * np.sin(2 * np.pi * 15 * n / 32 + 0.3) * (1 + 0.01 * (-1) ** n)
    assert sine_post.spur_dbc(codes, 15, 1) == pytest.approx(-40.0, abs=0.01)
    assert sine_post.spur_dbc(codes, 15, 3) < -200


def test_reads_a_written_record():
    cycles, codes = sine_post.read_samples(os.path.join(CASES, "sine_samples_good.txt"))
    assert cycles == 15
    assert len(codes) == 32
    assert codes[0] == 512 and codes[1] == 590


@pytest.mark.parametrize("name, message", [
    ("sine_samples_missing.txt", "no sample file"),
    ("sine_samples_header.txt", "bins M of N"),
    ("sine_samples_short.txt", "holds 31 samples"),
    ("sine_samples_failed.txt", "not a code"),
    ("sine_samples_text.txt", "not numeric"),
    ("sine_samples_even.txt", "not a coherent record"),
])
def test_rejects_bad_records(name, message):
    with pytest.raises(sine_post.RecordError, match=message):
        sine_post.read_samples(os.path.join(CASES, name))
