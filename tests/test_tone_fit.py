"""Tone fit of the gain bench: made-up records, the sampled target by hand and the bench at tt"""

import math

import numpy as np
import pytest

from aloe_sizer import derive
from figures import bench_script, build_netlists, printed_figures, simulate

tone_fit = bench_script("tone_fit")

FC = 10000.0
VCM = 1.65
AMPLITUDE = 0.5
CONSTANT = 0.02
COUNTS = {"1": {"C1": 50, "C2": 50, "CR1": 1, "CR2": 2}, "2": {"C1": 50, "C2": 50, "CR1": 4, "CR2": 2}}
PERIOD_US, GAP_US, P1E_FALL_US = 100.0, 0.5, 44.3


def closed_form(counts, frequency, fc=FC):
    """H(e^jwT) = -(C1 (1 - 1/z) + CR1)/(C2 (1 - 1/z) + CR2) from the unit counts."""
    angle = 2 * math.pi * frequency / fc
    difference = complex(1 - math.cos(angle), math.sin(angle))
    return -(counts["C1"] * difference + counts["CR1"]) / (counts["C2"] * difference + counts["CR2"])


def swapped(counts):
    return {**counts, "CR1": counts["CR2"], "CR2": counts["CR1"]}


def pole(counts):
    return counts["C2"] / (counts["C2"] + counts["CR2"])


def sections():
    chosen = derive.read_target()
    return derive.sections(chosen)


def section_from_rest(counts, vi):
    """The charge balance at x, sample by sample, from rest: every node at vcm before the first sample."""
    c1, cr1, c2, cr2 = counts["C1"], counts["CR1"], counts["C2"], counts["CR2"]
    vo = np.zeros_like(vi)
    before_in = before_out = 0.0
    for index, value in enumerate(vi):
        vo[index] = (c2 * before_out - c1 * (value - before_in) - cr1 * value) / (c2 + cr2)
        before_in, before_out = value, vo[index]
    return vo


def in_decibels(value):
    return 20 * math.log10(abs(value))


# the fit alone

@pytest.mark.parametrize("modes", [(-0.3,), (-0.3, 0.012)], ids=["section", "cascade"])
def test_fit_finds_tone_constant_and_modes(modes):
    # 64 Hz over two tone periods with a known gain, phase, constant and modes of the pole 50/52
    frequency, gain, phase = 64.0, 1.57, -2.1
    pole_value = pole(COUNTS["1"])
    times = (np.arange(313) + 10) / FC + 44.25e-6
    index = np.arange(len(times))
    values = CONSTANT + gain * AMPLITUDE * np.cos(2 * np.pi * frequency * times + phase)
    values += sum(size * index**power * pole_value**index for power, size in enumerate(modes))
    found = tone_fit.fit(times, values, frequency, [pole_value] * len(modes))
    error_db = in_decibels(found.amplitude) - in_decibels(gain * AMPLITUDE)
    error_deg = math.degrees(np.angle(found.amplitude / (gain * AMPLITUDE * np.exp(1j * phase))))
    print(f"{len(modes)} modes: amplitude {error_db:+.2e} dB, phase {error_deg:+.2e} deg off")
    assert abs(error_db) < 1e-4
    assert abs(error_deg) < 0.01
    assert found.constant == pytest.approx(CONSTANT, abs=1e-9)
    assert found.modes == pytest.approx(modes, abs=1e-9)


def cascade_record(frequency, count):
    """The cascade of both sections from rest on a cosine of 0.5 V, plus 20 mV at its output."""
    times = np.arange(count) / FC
    vi = AMPLITUDE * np.cos(2 * np.pi * frequency * times)
    vo = section_from_rest(COUNTS["2"], section_from_rest(COUNTS["1"], vi))
    return times, vi, vo + CONSTANT


def test_cascade_fit_needs_both_modes():
    # One tone period at 20 Hz of the cascade started from rest, whose start leaves A p^n + B n p^n.
    # Without the modes the fit is about 0.2 dB off (finding M2 of the design review).
    frequency = 20.0
    times, vi, vo = cascade_record(frequency, round(FC / frequency))
    hand = closed_form(COUNTS["1"], frequency) * closed_form(COUNTS["2"], frequency)
    tone_in = tone_fit.fit(times, vi, frequency)
    with_modes = tone_fit.fit(times, vo, frequency, [pole(COUNTS["1"]), pole(COUNTS["2"])])
    without = tone_fit.fit(times, vo, frequency)
    gain = with_modes.amplitude / tone_in.amplitude
    error_db = in_decibels(gain) - in_decibels(hand)
    error_deg = math.degrees(np.angle(gain / hand))
    without_db = in_decibels(without.amplitude / tone_in.amplitude) - in_decibels(hand)
    print(f"with both modes {error_db:+.2e} dB and {error_deg:+.2e} deg off, without them {without_db:+.3f} dB off")
    assert abs(error_db) < 1e-4
    assert abs(error_deg) < 0.01
    assert with_modes.constant == pytest.approx(CONSTANT, abs=1e-6)
    assert 0.15 < abs(without_db) < 0.25


def test_repeated_pole_adds_n_p_to_the_n():
    columns = tone_fit.mode_columns([0.5, 0.5, 0.25], 4)
    assert np.allclose(columns[0], [1, 0.5, 0.25, 0.125])
    assert np.allclose(columns[1], [0, 0.5, 0.5, 0.375])
    assert np.allclose(columns[2], [1, 0.25, 0.0625, 0.015625])


# the sampled target by hand

@pytest.mark.parametrize("section", ["1", "2"])
def test_target_at_64hz_by_hand(section):
    # the closed form from the unit counts against the script's target, and the same with CR1 and CR2 swapped
    counts = COUNTS[section]
    script = tone_fit.target(sections()[int(section) - 1], 64.0, FC)
    hand, wrong = closed_form(counts, 64.0), closed_form(swapped(counts), 64.0)
    print(f"section {section} at 64 Hz: hand {in_decibels(hand):.6f} dB {math.degrees(np.angle(hand)):.4f} deg, "
          f"script {in_decibels(script):.6f} dB, swapped {in_decibels(wrong):.6f} dB")
    assert abs(script - hand) < 1e-9 * abs(hand)
    assert abs(in_decibels(script) - in_decibels(wrong)) > 1.0


@pytest.mark.parametrize("section", ["1", "2"])
def test_pole_by_hand(section):
    assert tone_fit.pole(sections()[int(section) - 1]) == pytest.approx(pole(COUNTS[section]), rel=1e-12)
    assert pole(COUNTS[section]) == pytest.approx(50 / 52, rel=1e-12)


# whole records in the bench's layout

def bench_record(path, frequency=64.0, start_ms=4.0, periods=2.0, amplitude=AMPLITUDE, period_us=PERIOD_US,
                 harmonic=0.0, gains=(1.0, 1.0)):
    """A gain record in wrdata's layout: vi a tone around vcm, p1e at 10 kHz, each output the
    section's response from rest plus 20 mV, taken at the fall of p1e and held until the next p1."""
    length_us = 1000 * start_ms + 1e6 * periods / frequency
    count = int(length_us // period_us) + 1
    starts = np.arange(count) * period_us
    offsets = np.unique(np.concatenate([np.arange(0, period_us, 5.0), [GAP_US, GAP_US + 0.01],
                                        [P1E_FALL_US - 0.05, P1E_FALL_US, P1E_FALL_US + 0.01, P1E_FALL_US + 0.2]]))
    time_us = (starts[:, None] + offsets[None, :]).ravel()
    time_us = np.append(time_us[time_us < length_us], length_us)
    time = 1e-6 * time_us

    def tone(at):
        wave = np.sin(2 * np.pi * frequency * at)
        return VCM + amplitude * wave + harmonic * np.sin(2 * np.pi * 3 * frequency * at)

    phase_us = np.mod(time_us, period_us)
    p1e = np.where((phase_us > GAP_US) & (phase_us <= P1E_FALL_US), 3.3, 0.0)
    sampled = tone(1e-6 * (starts + P1E_FALL_US - 0.05)) - VCM
    held = np.clip(np.searchsorted(starts + GAP_US, time_us, side="right") - 1, 0, count - 1)
    columns = [time, tone(time), time, p1e]
    for section, gain in zip("12", gains):
        output = VCM + CONSTANT + gain * section_from_rest(COUNTS[section], sampled)
        columns += [time, output[held]]
    np.savetxt(path, np.column_stack(columns))
    return path


def fitted(path, frequency=64.0):
    chosen = derive.read_target()
    return tone_fit.figures(tone_fit.section_post.read_record(path), frequency, chosen.fc, derive.sections(chosen))


def test_bench_record_gives_the_target(tmp_path):
    found = fitted(bench_record(tmp_path / "gain.txt"))
    for section in "12":
        print(f"section {section}: error {found[f'error{section}_db']:+.2e} dB, "
              f"phase {found[f'phase{section}_deg']:+.2e} deg")
        assert abs(found[f"error{section}_db"]) < 1e-4
        assert abs(found[f"phase{section}_deg"]) < 0.01
        assert found[f"target{section}_db"] == pytest.approx(in_decibels(closed_form(COUNTS[section], 64.0)), abs=1e-9)


def test_gain_of_a_tenth_of_a_decibel_is_read(tmp_path):
    high = 10 ** (0.1 / 20)
    found = fitted(bench_record(tmp_path / "gain.txt", gains=(high, 1 / high)))
    assert found["error1_db"] == pytest.approx(0.1, abs=1e-4)
    assert found["error2_db"] == pytest.approx(-0.1, abs=1e-4)


# a third harmonic of h leaves h/sqrt(2) rms against the input bound of 1e-3 of the tone
HARMONIC_BOUND = tone_fit.INPUT_RESIDUAL * AMPLITUDE * math.sqrt(2)
LIMITS = {
    "period_0.99": ({"start_ms": 0.0, "periods": 0.99}, "shorter than one tone period"),
    "period_1.01": ({"start_ms": 0.0, "periods": 1.01}, None),
    "clock_100.9us": ({"period_us": 100.9}, None),
    "clock_101.1us": ({"period_us": 101.1}, "not every 100 us"),
    "clock_50us": ({"period_us": 50.0}, "not every 100 us"),
    "input_0.9mV": ({"amplitude": 0.9e-3}, "too small to measure"),
    "input_1.1mV": ({"amplitude": 1.1e-3}, None),
    "harmonic_0.9": ({"harmonic": 0.9 * HARMONIC_BOUND}, None),
    "harmonic_1.1": ({"harmonic": 1.1 * HARMONIC_BOUND}, "not a tone at 64 Hz"),
    "input_at_60Hz": ({"frequency": 60.0}, "not a tone at 64 Hz"),
}


@pytest.mark.parametrize("changes, message", LIMITS.values(), ids=LIMITS.keys())
def test_limits_of_the_record(tmp_path, changes, message):
    path = bench_record(tmp_path / "gain.txt", **changes)
    if message is None:
        assert all(math.isfinite(value) for value in fitted(path).values())
    else:
        with pytest.raises(SystemExit, match=message):
            fitted(path)


def test_record_without_a_clock_fails(tmp_path):
    path = bench_record(tmp_path / "gain.txt")
    data = np.loadtxt(path)
    data[:, 3] = 0.0
    np.savetxt(path, data)
    with pytest.raises(SystemExit, match="p1e never falls"):
        fitted(path)


@pytest.mark.parametrize("spacings", [[100.0, 100.5, 101.5, 100.0], [100.0, 101.5, 100.5, 100.0]])
def test_clock_reports_the_worst_spacing(spacings):
    samples = 1e-6 * np.cumsum([0.0] + spacings)
    with pytest.raises(SystemExit, match="101.5 us apart"):
        tone_fit.check_clock(samples, FC)


# failures through the command, which prints nothing then

def run(monkeypatch, capsys, folder, arguments=("64",)):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(SystemExit) as failure:
        tone_fit.main(list(arguments))
    printed = capsys.readouterr().out
    print(f"failed with: {failure.value}")
    assert printed == ""
    return str(failure.value)


def test_command_prints_every_figure(monkeypatch, capsys, tmp_path):
    bench_record(tmp_path / "gain.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tone_fit.main(["64"]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert {"error1_db", "error2_db", "phase1_deg", "phase2_deg"} <= set(names)


def test_missing_record_fails(monkeypatch, capsys, tmp_path):
    assert "no record" in run(monkeypatch, capsys, tmp_path)


def test_garbled_line_fails(monkeypatch, capsys, tmp_path):
    path = bench_record(tmp_path / "gain.txt")
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert "not a row of numbers" in run(monkeypatch, capsys, tmp_path)


def test_short_record_fails(monkeypatch, capsys, tmp_path):
    bench_record(tmp_path / "gain.txt", start_ms=0.0, periods=0.5)
    assert "shorter than one tone period" in run(monkeypatch, capsys, tmp_path)


@pytest.mark.parametrize("arguments, message", [((), "usage"), (("6x4",), "not a number"),
                                                 (("5000",), "half the clock rate")])
def test_bad_frequency_fails(monkeypatch, capsys, tmp_path, arguments, message):
    bench_record(tmp_path / "gain.txt")
    assert message in run(monkeypatch, capsys, tmp_path, arguments)


# the bench on the schematic

def test_bench_gain_against_the_hand_target(tmp_path):
    # The fitted gain of each section at tt against the closed form from the unit counts, close enough
    # to catch a factor of 2 in amplitude (6 dB) or a tone sampled at the wrong rate, and its phase error,
    # which an input taken one phase (44 us) away from the output would move by about 1 degree
    build_netlists(["scf_section1", "scf_section2"])
    simulate("section_gain", tmp_path)
    found = printed_figures(tmp_path / "spec" / "section_gain" / "tt" / "post.log")
    for section in "12":
        hand = in_decibels(closed_form(COUNTS[section], 64.0))
        gain = found[f"gain{section}_db"]
        print(f"section {section}: bench {gain:.4f} dB, hand {hand:.4f} dB, phase error {found[f'phase{section}_deg']:.3f} deg")
        assert gain == pytest.approx(hand, abs=0.05)
        assert abs(found[f"phase{section}_deg"]) < 0.1
