"""End-of-phase samples, settling and release fits of switched-capacitor records"""

import numpy as np

# sample this long before each fall of p1e
MARGIN_S = 0.05e-6


class SamplingError(Exception):
    pass


def end_of_p1(time, p1e):
    """The times MARGIN_S before each fall of p1e, the end-of-p1 samples."""
    level = max(p1e) / 2
    falls = [time[index - 1] + (level - p1e[index - 1]) / (p1e[index] - p1e[index - 1]) * (time[index] - time[index - 1])
             for index in range(1, len(time)) if p1e[index - 1] > level >= p1e[index]]
    return np.array(falls) - MARGIN_S


def settle_time(time, output, start, end, band):
    """Time after start from which the output stays within band of its value at end."""
    final = np.interp(end, time, output)
    inside = (time >= start) & (time <= end)
    times, error = time[inside], np.abs(output[inside] - final)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(times):
        return end - start
    low, high = error[last], error[last + 1]
    return times[last] + (low - band) / (low - high) * (times[last + 1] - times[last]) - start


def ideal_step(counts, input_step):
    """First-phase step of an inverting section from rest: -(C1 + CR1)/(C2 + CR2) of the input step."""
    return -(counts["C1"] + counts["CR1"]) / (counts["C2"] + counts["CR2"]) * input_step


def dc_gain(counts):
    return -counts["CR1"] / counts["CR2"]


def pole(counts):
    """The pole of a section's H(z), C2/(C2 + CR2)."""
    return counts["C2"] / (counts["C2"] + counts["CR2"])


def mode_fit(samples, p, repeated):
    """C, A and B of (A + B n) p^n + C fitted to the samples by least squares (B only when repeated)."""
    n = np.arange(len(samples))
    columns = [np.ones(len(samples)), p ** n] + ([n * p ** n] if repeated else [])
    if len(samples) < len(columns) + 2:
        raise SamplingError(f"{len(samples)} samples are too few for a fit of {len(columns)} terms")
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return solution[0], solution[1], solution[2] if repeated else 0.0


def largest(errors):
    """The error of largest magnitude, with its sign, and its index."""
    index = int(np.argmax(np.abs(errors)))
    return errors[index], index


def fitted_release(samples, p, repeated, periods):
    """The settled value C of the fit and the largest error (A + B n) p^n over the given number of
    periods from the first sample, with the period at which it falls."""
    constant, first, second = mode_fit(np.asarray(samples, dtype=float), p, repeated)
    n = np.arange(periods)
    error, index = largest((first + second * n) * p ** n)
    return constant, error, index


def crossing(time, values, level, start, rising):
    """First time after start at which values cross level in the given sense."""
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return time[index - 1] + (level - low) / (high - low) * (time[index] - time[index - 1])
    raise SamplingError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {start:g} s")


def window(time, vi, p1e):
    """Start of the input step, the first end-of-p1 sample after it, and the step."""
    if abs(vi[-1] - vi[0]) < 0.1:
        raise SamplingError(f"the input moves by {vi[-1] - vi[0]:g} V, not by a step")
    start = crossing(time, vi, (vi[0] + vi[-1]) / 2, time[0], vi[-1] > vi[0])
    ends = end_of_p1(time, p1e)
    ends = ends[ends > start]
    if len(ends) == 0:
        raise SamplingError(f"no falling crossing of p1e after {start:g} s")
    return start, ends[0], vi[-1] - vi[0]


def settle_figures(record, counts_by_section, band, tolerance, frozen_us, before=0.1e-6):
    """Settle time in us of each section's output vo1, vo2, ..., frozen_us when its step lies more than
    tolerance from the ideal one, so that a slow op-amp fails instead of reading a short time."""
    time = record["time"]
    start, end, input_step = window(time, record["vi"], record["p1e"])
    found = {}
    for section, counts in counts_by_section.items():
        output = record[f"vo{section}"]
        step = np.interp(end, time, output) - np.interp(start - before, time, output)
        ideal = ideal_step(counts, input_step)
        found[f"step{section}_mv"] = 1000 * step
        found[f"ideal{section}_mv"] = 1000 * ideal
        if abs(step - ideal) > tolerance * abs(ideal):
            found[f"settle{section}_us"] = frozen_us
        else:
            found[f"settle{section}_us"] = 1e6 * settle_time(time, output, start, end, band)
    return found
