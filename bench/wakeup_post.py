"""Wake-up settling analysis"""

import os
import sys

import numpy as np

from delay_post import SweepError, crossings, read_waveforms

FIRST_SAMPLE = 175e-9
FRAME = 100e-9
TOLERANCE_PS = 2.0
SETTLED_FRAMES = 3
SETTLED_SPREAD_PS = 0.5
CORES = {"code 0": "low", "code 31": "high"}


def columns(prefix):
    return [f"v(pd_{prefix})", f"v(clks_{prefix})", f"v({prefix}_trkd0)", f"v({prefix}_trkd1)"]


def first_after(edges, start, length):
    """Return the first edge in [start, start + length), or nan if there is none."""
    inside = edges[(edges >= start) & (edges < start + length)]
    return inside[0] if len(inside) else np.nan


def frame_skews(time, waves, prefix, threshold):
    """Return (release, channel-1 edge times, skews in ps) of one core, nan where a channel did not sample."""
    falls = crossings(time, waves[f"v(pd_{prefix})"], threshold, falling=True)
    if len(falls) != 1:
        raise SweepError(f"PD of the {prefix} core falls {len(falls)} times, not once")
    release = falls[0]
    if release >= FIRST_SAMPLE - FRAME / 4:
        raise SweepError(f"PD of the {prefix} core falls at {release * 1e9:.1f} ns, after the first track window opens")

    rises = crossings(time, waves[f"v(clks_{prefix})"], threshold, falling=False)
    sample0 = crossings(time, waves[f"v({prefix}_trkd0)"], threshold, falling=True)
    sample1 = crossings(time, waves[f"v({prefix}_trkd1)"], threshold, falling=True)
    early = [edges for edges in (sample0, sample1) if np.any((edges > release) & (edges < FIRST_SAMPLE))]
    if early:
        raise SweepError(f"the {prefix} core samples before its first frame")

    frames = int((time[-1] - FIRST_SAMPLE - FRAME / 2) // FRAME) + 1
    edges, skews = [], []
    for frame in range(frames):
        start = FIRST_SAMPLE + frame * FRAME
        clock0 = first_after(rises, start - 1e-9, 2e-9)
        clock1 = first_after(rises, start + FRAME / 2 - 1e-9, 2e-9)
        if np.isnan(clock0) or np.isnan(clock1):
            raise SweepError(f"CLKS of the {prefix} core does not rise at frame {frame}")
        edge0 = first_after(sample0, clock0, FRAME / 4)
        edge1 = first_after(sample1, clock1, FRAME / 4)
        edges.append(edge1 if not np.isnan(edge1) else clock1)
        skews.append(((edge1 - clock1) - (edge0 - clock0)) * 1e12)
    return release, np.array(edges), np.array(skews)


def settle_time(release, edges, skews, tolerance=TOLERANCE_PS):
    """Return (time from release to the edge after which every skew stays within tolerance, settled skew)."""
    tail = skews[-SETTLED_FRAMES:]
    if len(skews) < SETTLED_FRAMES + 1 or np.any(np.isnan(tail)):
        raise SweepError("the record is too short, or its last frames lack a sampling edge")
    if tail.max() - tail.min() > SETTLED_SPREAD_PS:
        raise SweepError(f"the last {SETTLED_FRAMES} skews spread over {tail.max() - tail.min():.2f} ps, so the record ends unsettled")
    settled = tail.mean()
    outside = np.nonzero(~(np.abs(skews - settled) <= tolerance))[0]
    first = outside[-1] + 1 if len(outside) else 0
    return (edges[first] - release) * 1e9, settled


def analyse(time, waves, vdd):
    """Return the figures of both cores and the worse settling time."""
    figures = {}
    for label, prefix in CORES.items():
        release, edges, skews = frame_skews(time, waves, prefix, vdd / 2)
        print(f"{label} core, skew after each frame, ps: " + " ".join(f"{skew:.2f}" for skew in skews))
        settle, settled = settle_time(release, edges, skews)
        figures[f"settle_{prefix}_ns"] = settle
        figures[f"skew_{prefix}_ps"] = settled
    figures["settle_ns"] = max(figures["settle_low_ns"], figures["settle_high_ns"])
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if "SIGNOFF_VDD" not in os.environ:
        raise SweepError("SIGNOFF_VDD is not set, so the logic threshold is unknown")
    path = os.path.join(folder, "wakeup_edges.txt")
    print(f"reading {path}")
    time, waves = read_waveforms(path, columns("low") + columns("high"))
    for name, value in analyse(time, waves, float(os.environ["SIGNOFF_VDD"])).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        print(f"wake-up analysis failed: {error}", file=sys.stderr)
        sys.exit(1)
