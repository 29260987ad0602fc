"""Section gain from a tone fit at the end of every p1"""

import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

from aloe_sizer import derive

# The record has the settle bench's columns, so its reader serves here too.
sys.path.insert(0, str(Path(__file__).resolve().parent))
import section_post  # noqa: E402

RECORD = "gain.txt"
OUTPUTS = {"1": "vo1", "2": "vo2"}
CLOCK_TOLERANCE = 0.01
LEAST_INPUT_V = 1e-3
INPUT_RESIDUAL = 1e-3


def fail(text):
    raise SystemExit(f"tone_fit: {text}")


@dataclasses.dataclass(frozen=True)
class Tone:
    amplitude: complex
    constant: float
    modes: tuple
    residual: float


def check_clock(samples, fc):
    """Refuse a p1e whose falls are not one clock period of the target apart."""
    if len(samples) < 2:
        fail(f"p1e falls {len(samples)} time, too few to find the clock")
    spacing = np.diff(samples)
    worst = spacing[np.argmax(np.abs(spacing * fc - 1))]
    if abs(worst * fc - 1) > CLOCK_TOLERANCE:
        fail(f"p1e falls {worst * 1e6:.4g} us apart, not every {1e6 / fc:g} us as the target's clock")


def window(time, samples, frequency):
    """The samples of the last whole tone periods of the record."""
    length = time[-1] - time[0]
    periods = math.floor(length * frequency + 1e-9)
    if periods < 1:
        fail(f"the record lasts {length * 1e3:.4g} ms, shorter than one tone period of {1e3 / frequency:.4g} ms")
    return samples[samples >= time[-1] - periods / frequency]


def mode_columns(poles, count):
    """p^n for each pole, and n^k p^n for its k-th repeat, with n = 0 at the first sample."""
    index = np.arange(count, dtype=float)
    columns = []
    for number, pole in enumerate(poles):
        repeat = sum(1 for other in poles[:number] if math.isclose(other, pole, rel_tol=1e-9))
        columns.append(index**repeat * pole**index)
    return columns


def fit(times, values, frequency, poles=()):
    """Least-squares tone at frequency, constant and natural modes of the given poles."""
    angle = 2 * np.pi * frequency * np.asarray(times)
    columns = [np.cos(angle), np.sin(angle), np.ones_like(angle)] + mode_columns(list(poles), len(angle))
    matrix = np.column_stack(columns)
    if len(values) <= matrix.shape[1]:
        fail(f"{len(values)} samples can't fit {matrix.shape[1]} terms")
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        fail(f"the tone, the constant and {len(poles)} modes can't be told apart in {len(values)} samples")
    residual = values - matrix @ solution
    return Tone(complex(solution[0], -solution[1]), float(solution[2]), tuple(solution[3:]),
                float(np.sqrt(np.mean(residual**2))))


def pole(section):
    """The pole of H(z), C2/(C2 + CR2)."""
    return section.c2 / (section.c2 + section.cr2)


def target(section, frequency, fc):
    """The section's sampled target H(e^jwT) from the unquantised ratios."""
    return complex(section.response(frequency, fc))


def figures(record, frequency, fc, sections):
    """Gain, target, their difference in dB and the phase error in degrees of each section."""
    time = record["time"]
    samples = section_post.end_of_p1(record)
    if len(samples) == 0:
        fail("p1e never falls in the record")
    check_clock(samples, fc)
    inside = window(time, samples, frequency)

    # fit the input's tone
    tone_in = fit(inside, np.interp(inside, time, record["vi"]), frequency)
    if abs(tone_in.amplitude) < LEAST_INPUT_V:
        fail(f"the input's tone at {frequency:g} Hz is {abs(tone_in.amplitude) * 1e3:.3g} mV, too small to measure")
    if tone_in.residual > INPUT_RESIDUAL * abs(tone_in.amplitude):
        fail(f"the input is not a tone at {frequency:g} Hz: {tone_in.residual * 1e3:.3g} mV rms is left")

    # fit each output and compare it with its section's target
    found = {}
    for name, output in OUTPUTS.items():
        section = sections[int(name) - 1]
        tone = fit(inside, np.interp(inside, time, record[output]), frequency, [pole(section)])
        gain = tone.amplitude / tone_in.amplitude
        expected = target(section, frequency, fc)
        found[f"gain{name}_db"] = float(derive.decibels(gain))
        found[f"target{name}_db"] = float(derive.decibels(expected))
        found[f"error{name}_db"] = found[f"gain{name}_db"] - found[f"target{name}_db"]
        found[f"phase{name}_deg"] = math.degrees(np.angle(gain / expected))
        found[f"residual{name}_mv"] = 1e3 * tone.residual
    return found


def main(arguments):
    if len(arguments) != 1:
        fail("usage: tone_fit.py FREQUENCY_HZ")
    try:
        frequency = float(arguments[0])
    except ValueError:
        fail(f"the frequency {arguments[0]!r} is not a number")
    chosen = derive.read_target()
    if not 0 < frequency < chosen.fc / 2:
        fail(f"the frequency {frequency:g} Hz must lie between 0 and half the clock rate")

    # fit every section before printing any figure
    record = section_post.read_record(Path(os.environ.get("SIGNOFF_DIR", ".")) / RECORD)
    found = figures(record, frequency, chosen.fc, derive.sections(chosen))
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
