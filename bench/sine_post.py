"""Sine record analysis"""

import os

import numpy as np

FULL_CODE = 1023


class RecordError(Exception):
    pass


def read_samples(path):
    """Return (cycles, codes) from a samples file written by the sine or sign deck."""
    if not os.path.exists(path):
        raise RecordError(f"no sample file at {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or len(lines[0]) != 4 or lines[0][0] != "bins" or lines[0][2] != "of":
        raise RecordError(f"{path} does not start with a line 'bins M of N'")
    try:
        cycles, count = int(lines[0][1]), int(lines[0][3])
    except ValueError as error:
        raise RecordError(f"{path} has a garbled header: {error}") from None

    codes = []
    for number, fields in enumerate(lines[1:]):
        if len(fields) != 2:
            raise RecordError(f"{path} line {number + 2} is not 'index code'")
        try:
            index, code = int(fields[0]), float(fields[1])
        except ValueError:
            raise RecordError(f"{path} line {number + 2} is not numeric") from None
        if index != number:
            raise RecordError(f"{path} line {number + 2} holds sample {index}, expected {number}")
        if code < 0 or code > FULL_CODE or abs(code - round(code)) > 1e-6:
            raise RecordError(f"{path} sample {index} is {code}, not a code from 0 to {FULL_CODE}")
        codes.append(round(code))

    if len(codes) != count:
        raise RecordError(f"{path} holds {len(codes)} samples, its header says {count}")
    if not 0 < cycles < count / 2 or np.gcd(cycles, count) != 1:
        raise RecordError(f"{cycles} cycles in {count} samples is not a coherent record")
    return cycles, np.array(codes, dtype=float)


def spectrum(codes):
    """Return the one-sided power spectrum without DC, bins 1 to N/2."""
    count = len(codes)
    bins = np.fft.rfft(codes - np.mean(codes)) / count
    power = 2 * np.abs(bins) ** 2
    power[-1] /= 2
    return power[1:]


def sinad_db(codes, cycles):
    """SINAD of a coherent record, signal in bin `cycles`, everything else but DC as noise."""
    power = spectrum(codes)
    signal = power[cycles - 1]
    rest = np.sum(power) - signal
    if rest <= 0:
        raise RecordError("the record holds no noise at all, so SINAD is undefined")
    return 10 * np.log10(signal / rest)


def spur_dbc(codes, cycles, spur_bin):
    """Power in one bin relative to the signal."""
    power = spectrum(codes)
    return 10 * np.log10(max(power[spur_bin - 1], 1e-30) / power[cycles - 1])
