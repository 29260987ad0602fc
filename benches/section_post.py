"""Section figures from the records of the settle, offset and release benches"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from aloe_sizer import sampling, sizes
from aloe_sizer.sampling import MARGIN_S, dc_gain, ideal_step, largest, mode_fit, pole

BAND_V = 1e-3
STEP_TOLERANCE = 0.02
FROZEN_US = 50.0
SECTIONS = {"1": "sizes/scf_caparray1.toml", "2": "sizes/scf_caparray2.toml"}
# release bench: the preset ends in its second period
RELEASE_AFTER_S = 100e-6
FIT_SAMPLES = 61
DECAY_PERIODS = 200
SETTLED_SAMPLES = 150
OUTPUTS = {"1": "vo1", "out": "vo2"}
REPEATED = {"1": False, "out": True}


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


def end_of_p1(record):
    """The times 0.05 us before each fall of p1e, the end-of-p1 samples."""
    return sampling.end_of_p1(record["time"], record["p1e"])


def window(record):
    """Start of the step and the end of the step's p1e, less a margin."""
    try:
        return sampling.window(record["time"], record["vi"], record["p1e"])
    except sampling.SamplingError as error:
        fail(str(error))


def figures(record, counts_by_section):
    """Settle time in us of each section, 50 when its step is more than 2 % from the ideal one."""
    try:
        return sampling.settle_figures(record, counts_by_section, BAND_V, STEP_TOLERANCE, FROZEN_US)
    except sampling.SamplingError as error:
        fail(str(error))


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


def release_samples(record, counts_by_section, release_time):
    """The sections' common pole and the end-of-p1 samples of vo1 and vo2 from the release on."""
    times = end_of_p1(record)
    times = times[times > release_time]
    if len(times) == 0:
        fail("no end of p1 after the release")
    p1, p2 = pole(counts_by_section["1"]), pole(counts_by_section["2"])
    if abs(p1 - p2) > 1e-9:
        fail(f"the sections' poles differ ({p1:g} and {p2:g}); the cascade's fit takes one repeated pole")
    return p1, {name: np.interp(times, record["time"], record[output]) for name, output in OUTPUTS.items()}


def fitted(samples, p, repeated):
    """Settled value, largest error and its period from the mode fit to the first FIT_SAMPLES samples."""
    if len(samples) < FIT_SAMPLES:
        fail(f"{len(samples)} end-of-p1 samples after release, fewer than the {FIT_SAMPLES} of the fit")
    try:
        return sampling.fitted_release(samples[:FIT_SAMPLES], p, repeated, DECAY_PERIODS)
    except sampling.SamplingError as error:
        fail(str(error))


def direct(samples):
    """Settled value (the last sample), largest error against it and its period."""
    if len(samples) < SETTLED_SAMPLES:
        fail(f"{len(samples)} end-of-p1 samples after release, fewer than the {SETTLED_SAMPLES} that settle the run")
    error, index = largest(samples - samples[-1])
    return samples[-1], error, index


def release(record, counts_by_section, release_time):
    """Fitted release figures of section 1 at vo1 and of the cascade at vo2, in mV."""
    p, samples = release_samples(record, counts_by_section, release_time)
    found = {}
    for name, repeated in REPEATED.items():
        _, error, index = fitted(samples[name], p, repeated)
        found[f"release{name}_mv"] = 1000 * error
        found[f"release{name}_period"] = index
    return found


def release_long(record, counts_by_section, release_time):
    """The long run's direct figures, the fit of its first samples and their differences, in mV."""
    p, samples = release_samples(record, counts_by_section, release_time)
    found = {}
    for name, repeated in REPEATED.items():
        last, error, index = direct(samples[name])
        settled, fit_error, fit_index = fitted(samples[name], p, repeated)
        found[f"release{name}_direct_mv"] = 1000 * error
        found[f"release{name}_direct_period"] = index
        found[f"release{name}_fit_mv"] = 1000 * fit_error
        found[f"release{name}_fit_period"] = fit_index
        found[f"release{name}_fit_error_mv"] = 1000 * (fit_error - error)
        found[f"settled{name}_fit_error_mv"] = 1000 * (settled - last)
    return found


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("settle", "offset", "release", "release_long"):
        fail("usage: section_post.py settle|offset|release|release_long")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    counts = {section: unit_counts(path) for section, path in SECTIONS.items()}
    if arguments[0] == "settle":
        found = figures(read_record(folder / "settle.txt"), counts)
    elif arguments[0] == "offset":
        found = offsets(read_sample(folder / "run.log"), counts)
    elif arguments[0] == "release":
        found = release(read_release(folder / "release.txt"), counts, RELEASE_AFTER_S)
    else:
        found = release_long(read_release(folder / "release.txt"), counts, RELEASE_AFTER_S)
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
