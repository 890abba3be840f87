"""Logic waveforms for the analysis tests"""

import numpy as np

VDD = 1.2
EDGE = 20e-12


def waveform(falls, rises, start_high, end):
    """Return corner times and levels of a logic signal with 20 ps ramps."""
    events = sorted([(time, 0.0) for time in falls] + [(time, VDD) for time in rises])
    level = VDD if start_high else 0.0
    times, values = [0.0], [level]
    for time, target in events:
        times += [time - EDGE / 2, time + EDGE / 2]
        values += [level, target]
        level = target
    times.append(end)
    values.append(level)
    return np.array(times), np.array(values)
