"""Delay line trim sweep analysis"""

import os
import sys

import numpy as np

import spice_run

FIRST_SAMPLE = 75e-9
FRAME = 100e-9
CODES = 32
MID_CODE = 16
COLUMNS = ["v(clks)", "v(phase)", "v(xcore.trk0)", "v(xcore.trk1)", "v(trkd0)", "v(trkd1)",
           "v(xcore.xphase.state_late)", "v(xcore.xphase.state_late_n)"]


class SweepError(Exception):
    pass


def extracted_name(name):
    """Return a probe v(...) of an inner net as the flat extraction names it."""
    if not (name.startswith("v(") and name.endswith(")")):
        return name
    return "v(" + spice_run.extracted_net(name[2:-1]) + ")"


def read_waveforms(path, columns):
    """Return (time, {column: values}) from a wrdata file written with one scale and vector names."""
    if not os.path.exists(path):
        raise SweepError(f"no waveform file at {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = handle.readlines()
    if not header or header[0] != "time":
        raise SweepError(f"{path} does not start with a header line naming time and the vectors")
    found = {name: next((word for word in (name, extracted_name(name)) if word in header), None)
             for name in columns}
    missing = [name for name in columns if found[name] is None]
    if missing:
        raise SweepError(f"{path} lacks the vectors {', '.join(missing)}")
    fields = [row.split() for row in rows if row.strip()]
    if len(fields) < 2 or any(len(words) != len(header) for words in fields):
        raise SweepError(f"{path} does not hold {len(header)} columns on every line")
    try:
        data = np.array([[float(word) for word in words] for words in fields])
    except ValueError as error:
        raise SweepError(f"{path} holds a line that is not numeric: {error}") from None
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path} holds values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise SweepError(f"{path} has time points that do not increase")
    return time, {name: data[:, header.index(found[name])] for name in columns}


def crossings(time, values, threshold, falling):
    """Return the times at which the values cross the threshold in one direction, interpolated linearly."""
    above = values >= threshold
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    first, second = values[index], values[index + 1]
    return time[index] + (threshold - first) * (time[index + 1] - time[index]) / (second - first)


def frame_edges(edges, starts, length):
    """Return, for each frame start, the edges that fall inside [start, start + length)."""
    return [edges[(edges >= start) & (edges < start + length)] for start in starts]


def one_per_frame(name, edges, starts, length):
    """Return the single edge of each frame, or raise naming the first frame with another count."""
    found = frame_edges(edges, starts, length)
    for number, inside in enumerate(found):
        if len(inside) != 1:
            raise SweepError(f"{name} has {len(inside)} falling edges in frame {number}, not exactly one")
    return np.array([inside[0] for inside in found])


def steps(skews):
    """Return the differences between adjacent codes."""
    return np.diff(np.asarray(skews, dtype=float))


def step_lines(skews):
    """Return the report lines of every code's skew and step, and where the largest and smallest steps sit."""
    differences = steps(skews)
    lines = ["code, skew and step to the next code, ps"]
    for code, skew in enumerate(skews):
        step = f" {differences[code]:8.3f}" if code < len(differences) else ""
        lines.append(f"  {code:2d} {skew:8.3f}{step}")
    largest, smallest = int(np.argmax(differences)), int(np.argmin(differences))
    lines.append(f"largest step {differences[largest]:.3f} ps from code {largest} to {largest + 1}")
    lines.append(f"smallest step {differences[smallest]:.3f} ps from code {smallest} to {smallest + 1}")
    return lines


def trim_range(skews, middle=MID_CODE):
    """Return the smaller side of the range about the middle code."""
    return min(skews[-1] - skews[middle], skews[middle] - skews[0])


def correct_code(skews):
    """Return the code whose skew is closest to zero."""
    return int(np.argmin(np.abs(np.asarray(skews))))


def frame_skews(time, waves, vdd, frames):
    """Return (skews in ps, channel-0 delays, state margins) of each frame, or raise if a channel samples other than once a frame."""
    threshold = vdd / 2
    starts = FIRST_SAMPLE - FRAME / 4 + FRAME * np.arange(frames)
    if time[-1] < starts[-1] + FRAME:
        raise SweepError(f"the record ends at {time[-1] * 1e9:.1f} ns, before frame {frames - 1} does")

    # Find both channels' CLKS edges
    rises = crossings(time, waves["v(clks)"], threshold, falling=False)
    clock0 = np.array([edge[0] if len(edge) == 1 else np.nan for edge in frame_edges(rises, starts, FRAME / 2)])
    clock1 = np.array([edge[0] if len(edge) == 1 else np.nan for edge in frame_edges(rises, starts + FRAME / 2, FRAME / 2)])
    if np.any(np.isnan(clock0)) or np.any(np.isnan(clock1)):
        raise SweepError("CLKS does not rise exactly once in each half frame")

    # Check that PHASE marks channel 0's edges
    phase0 = np.interp(clock0, time, waves["v(phase)"])
    phase1 = np.interp(clock1, time, waves["v(phase)"])
    if np.any(phase0 < threshold) or np.any(phase1 > threshold):
        raise SweepError("PHASE is not high at every channel-0 edge and low at every channel-1 edge")

    # Count sampling edges
    edges = {}
    for name in COLUMNS[2:6]:
        edges[name] = one_per_frame(name, crossings(time, waves[name], threshold, falling=True), starts, FRAME)
    delay0 = edges["v(trkd0)"] - clock0
    delay1 = edges["v(trkd1)"] - clock1
    for name, clock in (("v(xcore.trk0)", clock0), ("v(trkd0)", clock0), ("v(xcore.trk1)", clock1), ("v(trkd1)", clock1)):
        late = edges[name] - clock
        if np.any(late < 0) or np.any(late > 2e-9):
            raise SweepError(f"{name} falls {late.min() * 1e9:.2f} to {late.max() * 1e9:.2f} ns after its CLKS edge, not within 2 ns")

    # Measure the state change after each closing edge
    margins = []
    for name in COLUMNS[6:]:
        for falling in (True, False):
            changes = crossings(time, waves[name], threshold, falling)
            for clock in np.concatenate([clock0, clock1]):
                after = changes[(changes >= clock) & (changes < clock + 5e-9)]
                if len(after):
                    margins.append(after[0] - clock)
    if not margins:
        raise SweepError("the divider state never changed after a CLKS edge")
    return (delay1 - delay0) * 1e12, delay0, np.array(margins)


def analyse(time, waves, vdd, codes=CODES):
    """Return the sweep's figures and the skew of every code."""
    skews, delay0, margins = frame_skews(time, waves, vdd, codes)
    differences = steps(skews)
    return {
        "range_ps": trim_range(skews),
        "step_max_ps": differences.max(),
        "step_min_ps": differences.min(),
        "insertion_ns": delay0.max() * 1e9,
        "correct_code": correct_code(skews),
        "skew_mid_ps": skews[MID_CODE],
        "state_margin_ns": margins.min() * 1e9,
    }, skews


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if "SIGNOFF_VDD" not in os.environ:
        raise SweepError("SIGNOFF_VDD is not set, so the logic threshold is unknown")
    vdd = float(os.environ["SIGNOFF_VDD"])
    path = os.path.join(folder, "delay_edges.txt")
    print(f"reading {path}")
    time, waves = read_waveforms(path, COLUMNS)
    figures, skews = analyse(time, waves, vdd)
    for line in step_lines(skews):
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        print(f"delay sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
