"""Skew sign decision on the whole converter"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import delay_post  # noqa: E402
import spice_run  # noqa: E402

PAIRS = 4
STEP_START = 2
OFFSET = 2
FIRST_EDGE = 25.05e-9
SEARCH_START = [15, 16, 17]
SEARCH_RUNS = 3
COLUMNS = ["edge", "code", "invert", "dir", "trim4", "trim3", "trim2", "trim1", "trim0"]


class SignError(Exception):
    pass


def trim_parameters(code):
    """Return the .param line of one trim code, bit by bit."""
    return ".param " + " ".join(f"trim{bit}={(code >> bit) & 1}" for bit in range(5))


def trim_sources(codes, vdd):
    """Return the trim sources and stop time of a core run that holds each code for one frame."""
    lines = []
    for bit in range(5):
        levels = [vdd * ((code >> bit) & 1) for code in codes]
        points = [f"0 {levels[0]:g}"]
        for frame in range(1, len(codes)):
            change = (delay_post.FIRST_SAMPLE + delay_post.FRAME * frame) * 1e9 + 1
            points.append(f"{change:g}n {levels[frame - 1]:g} {change + 0.1:g}n {levels[frame]:g}")
        lines.append(f"VT{bit} trimsource{bit} 0 pwl({' '.join(points)})")
    stop = delay_post.FIRST_SAMPLE - delay_post.FRAME / 4 + delay_post.FRAME * len(codes)
    lines.append(f".param stop={stop * 1e9:g}n")
    return "\n".join(lines)


def bracketed_code(codes, skews):
    """Return the code closest to zero skew if the skews change sign between two adjacent codes, else None."""
    order = np.argsort(codes)
    codes = np.asarray(codes)[order]
    skews = np.asarray(skews, dtype=float)[order]
    for low in range(len(codes) - 1):
        if codes[low + 1] == codes[low] + 1 and skews[low] <= 0 <= skews[low + 1]:
            return int(codes[low] if -skews[low] < skews[low + 1] else codes[low + 1])
    return None


def next_codes(codes, skews):
    """Return three adjacent codes about the zero of a straight line through the skews."""
    slope, intercept = np.polyfit(np.asarray(codes, dtype=float), np.asarray(skews, dtype=float), 1)
    if slope <= 0:
        raise SignError(f"the skew falls with the code ({slope:.2f} ps a code), so the line does not trim")
    centre = int(np.clip(np.round(-intercept / slope), 1, 30))
    return [centre - 1, centre, centre + 1]


def read_samples(path, vdd):
    """Return the sample table of the whole-circuit run as a dict of integer arrays."""
    if not os.path.exists(path):
        raise SignError(f"no sample file at {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if header != COLUMNS:
        raise SignError(f"{path} does not start with the header '{' '.join(COLUMNS)}'")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise SignError(f"{path} holds a line that is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(COLUMNS):
        raise SignError(f"{path} does not hold {len(COLUMNS)} columns on every line")
    # Levels may settle a few nanovolts below 0 V, so only the -1 sentinel marks a failed measure
    if np.any(data < -0.5) or np.any(data[:, 1] > 1023):
        raise SignError(f"{path} holds a failed measure or a code out of range")
    if np.any(data[:, 0] != np.arange(len(data))):
        raise SignError(f"{path} does not list the edges in order from 0")

    levels = data[:, 2:] > vdd / 2
    trims = levels[:, 2:] @ np.array([16, 8, 4, 2, 1])
    return {
        "code": data[:, 1].astype(int),
        "invert": levels[:, 0].astype(int),
        "dir": levels[:, 1].astype(int),
        "trim": trims.astype(int),
    }


def step_decision(samples, start, pairs=PAIRS):
    """Return (D in codes, the polarity order, the trim, DIR after the step) for the step at `start`."""
    first = np.arange(start, start + 2 * pairs)
    second = np.arange(start + 2 * pairs + 2, start + 4 * pairs + 2)
    after = start + 4 * pairs + 2
    if after >= len(samples["code"]):
        raise SignError(f"the record ends before the step at edge {start} is decided")

    invert_first = set(samples["invert"][first])
    invert_second = set(samples["invert"][second])
    if len(invert_first) != 1 or len(invert_second) != 1 or invert_first == invert_second:
        raise SignError(f"INVERT does not hold one level in each half of the step at edge {start} and change between them")
    trims = set(samples["trim"][np.concatenate([first, second])])
    if len(trims) != 1:
        raise SignError(f"TRIM1 changes inside the step at edge {start}")

    first_sum = int(np.sum(samples["code"][first]))
    second_sum = int(np.sum(samples["code"][second]))
    if invert_first == {0}:
        difference = first_sum - second_sum
    else:
        difference = second_sum - first_sum
    return difference, invert_first.pop(), trims.pop(), int(samples["dir"][after])


def margin(early, late, pairs=PAIRS):
    """Return the smaller signed margin in LSB of the two decisions, positive when both are right.

    Channel 1 two codes early should give D above zero, two codes late D below zero.
    """
    return min(early / pairs, -late / pairs)


def check_direction(difference, direction, start):
    """Raise when DIR disagrees with the sign of D; a tie counts as a one."""
    expected = 1 if difference >= 0 else 0
    if direction != expected:
        raise SignError(f"DIR is {direction} after the step at edge {start}, but D is {difference}")


def main():
    root, folder, header, netlist, vdd = spice_run.signoff_environment()
    bench = os.path.join(root, "bench")

    # Find the correct code with a few short core runs
    codes = SEARCH_START
    for attempt in range(SEARCH_RUNS):
        search = os.path.join(folder, f"search{attempt}")
        text = spice_run.deck_text(os.path.join(bench, "trim_search.sp"), root, header, netlist, trim_sources(codes, vdd))
        spice_run.run_decks([(search, "search", text)])
        time, waves = delay_post.read_waveforms(os.path.join(search, "delay_edges.txt"), delay_post.COLUMNS)
        skews, delay0, _ = delay_post.frame_skews(time, waves, vdd, len(codes))
        print("search run " + str(attempt) + ": " + ", ".join(f"code {c} {k:.2f} ps" for c, k in zip(codes, skews)))
        code = bracketed_code(codes, skews)
        if code is not None:
            break
        codes = next_codes(codes, skews)
    else:
        raise SignError(f"no sign change of the skew found in {SEARCH_RUNS} core runs")
    insertion = delay0.max()
    print(f"correct code {code}, insertion {insertion * 1e9:.3f} ns")
    if code - OFFSET < 0 or code + OFFSET > 31:
        raise SignError(f"the correct code {code} leaves no room for two codes either side")

    # Run the whole converter at code - 2 and at code + 2 at once
    trims = {"early": code - OFFSET, "late": code + OFFSET}
    runs = []
    for name, trim in trims.items():
        parameters = "\n".join([f".param tone_start={FIRST_EDGE + insertion:.6e}", trim_parameters(trim)])
        text = spice_run.deck_text(os.path.join(bench, "sign.sp"), root, header, netlist, parameters)
        runs.append((os.path.join(folder, name), name, text))
    spice_run.run_decks(runs)

    # Judge both decisions
    results = []
    for name, trim in trims.items():
        samples = read_samples(os.path.join(folder, name, "sign_samples.txt"), vdd)
        difference, _, seen, direction = step_decision(samples, STEP_START)
        if seen != trim:
            raise SignError(f"the {name} step ran at trim {seen}, not {trim}")
        check_direction(difference, direction, STEP_START)
        print(f"{name} step: trim {seen}, D {difference} codes, DIR {direction}")
        results.append(difference)

    print(f"correct_code = {code}")
    print(f"d_early_lsb = {results[0] / PAIRS:.3f}")
    print(f"d_late_lsb = {results[1] / PAIRS:.3f}")
    print(f"margin_lsb = {margin(*results):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SignError, delay_post.SweepError, spice_run.RunError, OSError) as error:
        print(f"sign bench failed: {error}", file=sys.stderr)
        sys.exit(1)
