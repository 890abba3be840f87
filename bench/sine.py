"""Sine conversion on the whole converter"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sine_post  # noqa: E402
import spice_run  # noqa: E402

SAMPLES = 32
CYCLES = 15
SEGMENTS = 2
SEGMENT_SAMPLES = SAMPLES // SEGMENTS
SAMPLE_PERIOD = 50e-9
TONE = CYCLES / SAMPLES / SAMPLE_PERIOD
FIRST_PHASE = 20.0
BIAS_CURRENT = 10e-6
POWER_NAMES = ["supply_current", "reference_current", "bias_voltage", "supply_voltage", "reference_voltage"]


def tone_phase(segment):
    """Return the tone's phase in degrees that puts a segment's first sample at its place in the record."""
    shift = 360.0 * TONE * SAMPLE_PERIOD * SEGMENT_SAMPLES * segment
    return (FIRST_PHASE + shift) % 360.0


def read_segment(path):
    """Return (codes, words) of one segment's samples, in order."""
    if not os.path.exists(path):
        raise sine_post.RecordError(f"no segment file at {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if header != ["sample", "code", "word"]:
        raise sine_post.RecordError(f"{path} does not start with the header 'sample code word'")
    if len(rows) != SEGMENT_SAMPLES or any(len(row) != 3 for row in rows):
        raise sine_post.RecordError(f"{path} does not hold {SEGMENT_SAMPLES} lines of three values")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise sine_post.RecordError(f"{path} holds a line that is not numeric") from None
    if np.any(data[:, 0] != np.arange(SEGMENT_SAMPLES)):
        raise sine_post.RecordError(f"{path} does not list its samples in order from 0")
    if np.any(data[:, 1:] < 0):
        raise sine_post.RecordError(f"{path} holds a failed measure")
    return data[:, 1], data[:, 2]


def read_power(path):
    """Return the supply, reference and bias power in uW of one segment."""
    if not os.path.exists(path):
        raise sine_post.RecordError(f"no power file at {path}")
    values = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 2 or fields[0] not in POWER_NAMES:
                raise sine_post.RecordError(f"{path} holds an unexpected line '{line.strip()}'")
            try:
                values[fields[0]] = float(fields[1])
            except ValueError:
                raise sine_post.RecordError(f"{path} holds a value that is not numeric") from None
    if sorted(values) != sorted(POWER_NAMES):
        raise sine_post.RecordError(f"{path} lacks some of {', '.join(POWER_NAMES)}")
    if values["supply_current"] >= 0 or min(values["bias_voltage"], values["supply_voltage"], values["reference_voltage"]) <= 0:
        raise sine_post.RecordError(f"{path} holds a failed power measure")
    return np.array([
        -1e6 * values["supply_current"] * values["supply_voltage"],
        -1e6 * values["reference_current"] * values["reference_voltage"],
        1e6 * values["bias_voltage"] * BIAS_CURRENT,
    ])


def write_record(path, codes):
    """Write the whole record in the form sine_post reads."""
    with open(path, "w") as handle:
        handle.write(f"bins {CYCLES} of {SAMPLES}\n")
        for index, code in enumerate(codes):
            handle.write(f"{index} {int(code)}\n")


def main():
    root, folder, header, netlist, _ = spice_run.signoff_environment()
    template = os.path.join(root, "bench", "sine.sp")

    # Run the segments at once
    runs = []
    for segment in range(SEGMENTS):
        parameters = f".param tone_phase={tone_phase(segment):.6f}"
        text = spice_run.deck_text(template, root, header, netlist, parameters)
        runs.append((os.path.join(folder, f"segment{segment}"), f"segment{segment}", text))
    spice_run.run_decks(runs)

    # Join the record
    codes, words, powers = [], [], []
    for segment in range(SEGMENTS):
        segment_folder = os.path.join(folder, f"segment{segment}")
        segment_codes, segment_words = read_segment(os.path.join(segment_folder, "segment_samples.txt"))
        codes.extend(segment_codes)
        words.extend(segment_words)
        powers.append(read_power(os.path.join(segment_folder, "segment_power.txt")))
    record = os.path.join(folder, "samples.txt")
    write_record(record, codes)
    cycles, codes = sine_post.read_samples(record)
    mismatches = int(np.sum(np.abs(np.array(words) - 4 * codes) > 0.5))
    power = np.mean(powers, axis=0)

    print(f"{len(codes)} samples, {cycles} cycles, codes {int(codes.min())} to {int(codes.max())}")
    print(f"sinad_db = {sine_post.sinad_db(codes, cycles):.2f}")
    print(f"interleave_spur_dbc = {sine_post.spur_dbc(codes, cycles, SAMPLES // 2 - cycles):.1f}")
    print(f"dout_mismatches = {mismatches}")
    print(f"power_vdd_uw = {power[0]:.1f}")
    print(f"power_vref_uw = {power[1]:.1f}")
    print(f"power_ibias_uw = {power[2]:.1f}")
    print(f"active_power_uw = {np.sum(power):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sine_post.RecordError, spice_run.RunError, OSError) as error:
        print(f"sine bench failed: {error}", file=sys.stderr)
        sys.exit(1)
