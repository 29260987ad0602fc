"""Section figures from the records of the settle, offset and release benches"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from aloe_sizer import sizes

BAND_V = 1e-3
STEP_TOLERANCE = 0.02
FROZEN_US = 50.0
BEFORE_S = 0.1e-6
MARGIN_S = 0.05e-6
SECTIONS = {"1": "sizes/scf_caparray1.toml", "2": "sizes/scf_caparray2.toml"}
FIT_SAMPLES = 30
# the release bench's preset ends in its second period
RELEASE_AFTER_S = 100e-6
SETTLED_SAMPLES = 150


def fail(text):
    raise SystemExit(f"section_post: {text}")


def read_columns(path, names):
    """The time and the named vectors from wrdata's pairs of columns."""
    path = Path(path)
    if not path.is_file():
        fail(f"{path}: no record")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            fail(f"{path}:{number}: not a row of numbers: {line.strip()!r}")
        if len(values) != 2 * len(names):
            fail(f"{path}:{number}: {len(values)} columns, not the {2 * len(names)} of time and {', '.join(names)}")
        rows.append(values)
    if len(rows) < 3:
        fail(f"{path}: {len(rows)} rows, too short a record")
    data = np.array(rows)
    return {"time": data[:, 0], **{name: data[:, 2 * index + 1] for index, name in enumerate(names)}}


def read_record(path):
    """Time, input, p1e and both outputs of the settle bench."""
    return read_columns(path, ("vi", "p1e", "vo1", "vo2"))


def crossing(time, values, level, start, rising):
    """First time after start at which values cross level in the given sense."""
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return time[index - 1] + (level - low) / (high - low) * (time[index] - time[index - 1])
    fail(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {start:g} s")


def end_of_p1(record):
    """The times 0.05 us before each fall of p1e, the end-of-p1 samples."""
    time, p1e = record["time"], record["p1e"]
    level = max(p1e) / 2
    falls = [time[index - 1] + (level - p1e[index - 1]) / (p1e[index] - p1e[index - 1]) * (time[index] - time[index - 1])
             for index in range(1, len(time)) if p1e[index - 1] > level >= p1e[index]]
    return np.array(falls) - MARGIN_S


def window(record):
    """Start of the step and the end of the step's p1e, less a margin."""
    time, vi, p1e = record["time"], record["vi"], record["p1e"]
    if abs(vi[-1] - vi[0]) < 0.1:
        fail(f"the input moves by {vi[-1] - vi[0]:g} V, not by a step")
    start = crossing(time, vi, (vi[0] + vi[-1]) / 2, time[0], vi[-1] > vi[0])
    ends = end_of_p1(record)
    ends = ends[ends > start]
    if len(ends) == 0:
        fail(f"no falling crossing of p1e after {start:g} s")
    return start, ends[0], vi[-1] - vi[0]


def settle_time(time, output, start, end, band=BAND_V):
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


def figures(record, counts_by_section):
    """Settle time in us of each section, 50 when its step is more than 2 % from the ideal one."""
    start, end, input_step = window(record)
    found = {}
    for section, counts in counts_by_section.items():
        output = record[f"vo{section}"]
        step = np.interp(end, record["time"], output) - np.interp(start - BEFORE_S, record["time"], output)
        ideal = ideal_step(counts, input_step)
        found[f"step{section}_mv"] = 1000 * step
        found[f"ideal{section}_mv"] = 1000 * ideal
        if abs(step - ideal) > STEP_TOLERANCE * abs(ideal):
            found[f"settle{section}_us"] = FROZEN_US
        else:
            found[f"settle{section}_us"] = 1e6 * settle_time(record["time"], output, start, end)
    return found


def unit_counts(path):
    read = sizes.read(path)
    return {name: read[name].count for name in ("C1", "C2", "CR1", "CR2")}


def read_sample(path):
    """vcm, vi, vo1 and vo2 at the sampling instant, as the offset deck printed them once each."""
    path = Path(path)
    if not path.is_file():
        fail(f"{path}: no log of the offset run")
    sample = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(vcm|vi|vo1|vo2)_v\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        if match[1] in sample:
            fail(f"{path}: {match[1]}_v printed twice")
        try:
            sample[match[1]] = float(match[2])
        except ValueError:
            fail(f"{path}: {match[1]}_v is {match[2]!r}, not a number")
    if missing := [name for name in ("vcm", "vi", "vo1", "vo2") if name not in sample]:
        fail(f"{path}: {', '.join(name + '_v' for name in missing)} not printed")
    return sample


def dc_gain(counts):
    return -counts["CR1"] / counts["CR2"]


def offsets(sample, counts_by_section):
    """Each section's output less its DC gain times its own input, and the cascade's, in mV."""
    vcm = sample["vcm"]
    one, two = dc_gain(counts_by_section["1"]), dc_gain(counts_by_section["2"])
    return {
        "offset1_mv": 1000 * (sample["vo1"] - vcm - one * (sample["vi"] - vcm)),
        "offset2_mv": 1000 * (sample["vo2"] - vcm - two * (sample["vo1"] - vcm)),
        "offset_out_mv": 1000 * (sample["vo2"] - vcm - one * two * (sample["vi"] - vcm)),
    }


def read_release(path):
    """Time, p1e and both outputs of the release bench."""
    return read_columns(path, ("p1e", "vo1", "vo2"))


def pole(counts):
    """The pole of a section's H(z), C2/(C2 + CR2)."""
    return counts["C2"] / (counts["C2"] + counts["CR2"])


def mode_fit(samples, p, repeated):
    """C, A and B of (A + B n) p^n + C fitted to the samples by least squares (B only when repeated)."""
    n = np.arange(len(samples))
    columns = [np.ones(len(samples)), p ** n] + ([n * p ** n] if repeated else [])
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return solution[0], solution[1], solution[2] if repeated else 0.0


def largest(errors):
    """The error of largest magnitude, with its sign, and its index."""
    index = int(np.argmax(np.abs(errors)))
    return errors[index], index


def release_errors(samples, p, repeated):
    """Largest error of the end-of-p1 samples from release on, against the settled value of the same run
    (the last sample), and the same figure from the mode fit to the first samples."""
    if len(samples) < SETTLED_SAMPLES:
        fail(f"{len(samples)} end-of-p1 samples after release, fewer than the {SETTLED_SAMPLES} that settle the run")
    if len(samples) < FIT_SAMPLES:
        fail(f"{len(samples)} samples, too few for the fit of {FIT_SAMPLES}")
    settled = samples[-1]
    error, index = largest(samples - settled)
    constant, first, second = mode_fit(samples[:FIT_SAMPLES], p, repeated)
    n = np.arange(len(samples))
    fitted, fitted_index = largest((first + second * n) * p ** n)
    return {"error": error, "index": index, "settled": settled, "fit_error": fitted, "fit_index": fitted_index,
            "fit_settled": constant}


def release(record, counts_by_section, release_time):
    """Release figures of section 1 at vo1 and of the cascade at vo2, in mV."""
    times = end_of_p1(record)
    times = times[times > release_time]
    if len(times) == 0:
        fail("no end of p1 after the release")
    p1, p2 = pole(counts_by_section["1"]), pole(counts_by_section["2"])
    if abs(p1 - p2) > 1e-9:
        fail(f"the sections' poles differ ({p1:g} and {p2:g}); the cascade's fit takes one repeated pole")
    found = {}
    for name, output, repeated in (("1", "vo1", False), ("out", "vo2", True)):
        samples = np.interp(times, record["time"], record[output])
        figures_of = release_errors(samples, p1, repeated)
        found[f"release{name}_mv"] = 1000 * figures_of["error"]
        found[f"release{name}_period"] = figures_of["index"]
        found[f"release{name}_fit_mv"] = 1000 * figures_of["fit_error"]
        found[f"settled{name}_fit_mv"] = 1000 * (figures_of["fit_settled"] - figures_of["settled"])
    return found


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("settle", "offset", "release"):
        fail("usage: section_post.py settle|offset|release")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    counts = {section: unit_counts(path) for section, path in SECTIONS.items()}
    if arguments[0] == "settle":
        found = figures(read_record(folder / "settle.txt"), counts)
    elif arguments[0] == "offset":
        found = offsets(read_sample(folder / "run.log"), counts)
    else:
        found = release(read_release(folder / "release.txt"), counts, RELEASE_AFTER_S)
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
