"""Section benches: settle, offset and release post-processing, and the first-phase step against the unit counts"""

import re

import numpy as np
import pytest

from conftest import ROOT
from figures import bench_script, build_netlists, printed_figures, simulate


post = bench_script("section_post")

COUNTS = {"1": {"C1": 50, "C2": 50, "CR1": 1, "CR2": 2}, "2": {"C1": 50, "C2": 50, "CR1": 4, "CR2": 2}}
START, END = 10e-6, 50e-6


def record(path, outputs, vdd=3.3):
    """A settle record in wrdata's layout: the input steps by 1 V at 10 us and p1e falls at 50 us."""
    time = np.linspace(0, 60e-6, 6001)
    vi = np.where(time < START, vdd / 2, vdd / 2 + 1.0)
    p1e = np.where(time < END + post.MARGIN_S, vdd, 0.0)
    columns = [time, vi, time, p1e, time, outputs["1"](time), time, outputs["2"](time)]
    np.savetxt(path, np.column_stack(columns))
    return path


def settling(final, tau=2e-6):
    """An output that steps from vcm to final at the step and settles with tau."""
    return lambda t: np.where(t < START, 1.65, 1.65 + final * (1 - np.exp(-(t - START) / tau)))


def ideal(section):
    return post.ideal_step(COUNTS[section], 1.0)


def with_bump(base, at, size):
    """base with a short excursion of size volts at time at."""
    return lambda t: base(t) + np.where(np.abs(t - at) < 0.05e-6, size, 0.0)


def test_record_settles_with_its_time_constant(tmp_path):
    path = record(tmp_path / "settle.txt", {"1": settling(ideal("1")), "2": settling(ideal("2"))})
    found = post.figures(post.read_record(path), COUNTS)
    for section in "12":
        # 1 mV of a 1 V step is left after tau times ln(1000/|step| mV)
        expected = 2e-6 * np.log(abs(ideal(section)) / 1e-3) * 1e6
        assert found[f"settle{section}_us"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("size, settled_after_bump", [(0.99e-3, False), (1.01e-3, True)])
def test_band_is_one_millivolt(tmp_path, size, settled_after_bump):
    base = settling(ideal("1"))
    path = record(tmp_path / "settle.txt", {"1": with_bump(base, 40e-6, size), "2": settling(ideal("2"))})
    settle = post.figures(post.read_record(path), COUNTS)["settle1_us"]
    if settled_after_bump:
        assert 29.9 < settle < 30.2
    else:
        assert settle < 15


@pytest.mark.parametrize("early, late", [(5e-3, 2e-3), (2e-3, 5e-3)])
def test_the_last_excursion_counts(tmp_path, early, late):
    base = settling(ideal("1"))
    output = with_bump(with_bump(base, 25e-6, early), 35e-6, late)
    path = record(tmp_path / "settle.txt", {"1": output, "2": settling(ideal("2"))})
    assert 24.9 < post.figures(post.read_record(path), COUNTS)["settle1_us"] < 25.2


def test_frozen_output_reads_fifty(tmp_path):
    path = record(tmp_path / "settle.txt", {"1": lambda t: np.full_like(t, 1.65), "2": settling(ideal("2"))})
    found = post.figures(post.read_record(path), COUNTS)
    assert found["settle1_us"] == post.FROZEN_US
    assert found["settle2_us"] < 20


@pytest.mark.parametrize("error, frozen", [(0.019, False), (0.021, True)])
def test_step_tolerance_is_two_percent(tmp_path, error, frozen):
    path = record(tmp_path / "settle.txt", {"1": settling(ideal("1") * (1 + error)), "2": settling(ideal("2"))})
    settle = post.figures(post.read_record(path), COUNTS)["settle1_us"]
    assert (settle == post.FROZEN_US) == frozen


def test_record_must_exist(tmp_path):
    with pytest.raises(SystemExit, match="no record"):
        post.read_record(tmp_path / "settle.txt")


def test_record_must_be_numbers(tmp_path):
    path = record(tmp_path / "settle.txt", {"1": settling(ideal("1")), "2": settling(ideal("2"))})
    path.write_text(path.read_text() + "1e-3 nan? 0 0 0 0 0 0\n")
    with pytest.raises(SystemExit, match="not a row of numbers"):
        post.read_record(path)


def test_record_needs_eight_columns(tmp_path):
    path = tmp_path / "settle.txt"
    path.write_text("0 1 0 2\n1 1 1 2\n2 1 2 2\n")
    with pytest.raises(SystemExit, match="4 columns"):
        post.read_record(path)


def test_record_needs_a_step(tmp_path):
    path = record(tmp_path / "settle.txt", {"1": settling(ideal("1")), "2": settling(ideal("2"))})
    data = np.loadtxt(path)
    data[:, 1] = 1.65
    np.savetxt(path, data)
    with pytest.raises(SystemExit, match="not by a step"):
        post.figures(post.read_record(path), COUNTS)


def sample_log(path, values):
    path.write_text("".join(f"{name}_v               =  {value:e}\n" for name, value in values.items()))
    return path


def test_offsets_by_hand(tmp_path):
    # vo1 2 mV above -0.5 din and vo2 3 mV above -2 (vo1 - vcm)
    vcm, din = 1.65, 0.8
    vo1 = vcm - 0.5 * din + 2e-3
    vo2 = vcm - 2 * (vo1 - vcm) + 3e-3
    path = sample_log(tmp_path / "run.log", {"vi": vcm + din, "vcm": vcm, "vo1": vo1, "vo2": vo2})
    found = post.offsets(post.read_sample(path), COUNTS)
    assert found["offset1_mv"] == pytest.approx(2.0, abs=1e-9)
    assert found["offset2_mv"] == pytest.approx(3.0, abs=1e-9)
    assert found["offset_out_mv"] == pytest.approx(3.0 - 2 * 2.0, abs=1e-9)


def test_offset_needs_every_value(tmp_path):
    path = sample_log(tmp_path / "run.log", {"vi": 2.45, "vcm": 1.65, "vo1": 1.25})
    with pytest.raises(SystemExit, match="vo2_v not printed"):
        post.read_sample(path)


def test_offset_value_printed_twice_fails(tmp_path):
    path = sample_log(tmp_path / "run.log", {"vi": 2.45, "vcm": 1.65, "vo1": 1.25, "vo2": 2.45})
    path.write_text(path.read_text() + "vo1_v = 1.26\n")
    with pytest.raises(SystemExit, match="printed twice"):
        post.read_sample(path)


def test_offset_garbled_value_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("vi_v = 2.45\nvcm_v = 1.65\nvo1_v = 1.2x5\nvo2_v = 2.45\n")
    with pytest.raises(SystemExit, match="not a number"):
        post.read_sample(path)


def test_unit_counts_come_from_the_sizes():
    for section, path in post.SECTIONS.items():
        assert post.unit_counts(ROOT / path) == COUNTS[section]


def test_first_phase_step_matches_the_unit_counts(tmp_path):
    # The bench's end-of-phase step at tt against -(C1 + CR1)/(C2 + CR2), close enough that a section
    # with CR1 and CR2 swapped, 4 % away in both sections, would fail
    build_netlists(["scf_section1", "scf_section2"])
    simulate("section_settle", tmp_path)
    found = printed_figures(tmp_path / "spec" / "section_settle" / "tt" / "post.log")
    for section in "12":
        counts = COUNTS[section]
        hand = 1000 * post.ideal_step(counts, 1.0)
        swapped = 1000 * post.ideal_step({**counts, "CR1": counts["CR2"], "CR2": counts["CR1"]}, 1.0)
        step = found[f"step{section}_mv"]
        print(f"section {section}: bench step {step:.1f} mV, hand {hand:.1f} mV, swapped {swapped:.1f} mV")
        assert step == pytest.approx(hand, rel=post.STEP_TOLERANCE)
        assert step != pytest.approx(swapped, rel=post.STEP_TOLERANCE)


# release

POLE = 50 / 52


def release_record(path, vo1, vo2, period=100e-6, points=8):
    """A release record in wrdata's layout: p1e falls 44.3 us into each period, and the outputs hold
    the given end-of-p1 values, one for each period from the second on."""
    periods = max(len(vo1), len(vo2))
    rows = []
    for k in range(periods + 1):
        for step in range(points):
            t = k * period + step * period / points
            high = 0.5e-6 < t - k * period < 44.3e-6
            n = k - 1
            one = vo1[n] if 0 <= n < len(vo1) else 1.65
            two = vo2[n] if 0 <= n < len(vo2) else 1.65
            rows.append([t, 3.3 if high else 0.0, t, one, t, two])
    np.savetxt(path, np.array(rows))
    return path


def modes(constant, first, second, count=201, p=POLE):
    n = np.arange(count)
    return constant + (first + second * n) * p ** n


def envelope(first, second, periods=200, p=POLE):
    """The largest of (A + B n) p^n over the periods, with its period, worked out term by term."""
    values = [(first + second * n) * p ** n for n in range(periods)]
    index = max(range(periods), key=lambda n: abs(values[n]))
    return values[index], index


@pytest.mark.parametrize("errors", [[1.0e-3, -1.5e-3], [-1.5e-3, 1.0e-3]])
def test_largest_error_in_either_order(errors):
    assert post.largest(np.array(errors))[0] == -1.5e-3


def test_error_that_peaks_late_is_read_at_its_peak():
    # B n p^n peaks where n = 1/ln(1/p), about 25 periods after release
    samples = modes(1.2, 0.0, 1e-4)
    last, error, index = post.direct(samples)
    assert index == 25 and last == samples[-1]
    assert error == pytest.approx(samples[25] - samples[-1], abs=1e-9)
    assert error > samples[1] - samples[-1]


def test_fit_recovers_the_modes():
    constant, first, second = 1.3, -2e-3, 1.5e-4
    fitted = post.mode_fit(modes(constant, first, second)[:post.FIT_SAMPLES], POLE, True)
    assert fitted[0] == pytest.approx(constant, abs=1e-5)
    assert fitted[1] == pytest.approx(first, abs=1e-5)
    assert fitted[2] == pytest.approx(second, abs=1e-5)


def test_release_too_short_fails():
    with pytest.raises(SystemExit, match="fewer than the"):
        post.direct(modes(1.2, 1e-3, 0.0, count=post.SETTLED_SAMPLES - 1))


def test_release_record_gives_both_outputs(tmp_path):
    one = modes(1.25, -1e-3, 0.0)
    two = modes(2.05, 0.5e-3, 1e-4)
    path = release_record(tmp_path / "release.txt", one, two)
    found = post.release_long(post.read_release(path), COUNTS, post.RELEASE_AFTER_S)
    assert found["release1_direct_mv"] == pytest.approx(-1.0, abs=1e-3)
    assert found["release1_fit_mv"] == pytest.approx(-1.0, abs=1e-3)
    # (A + B n) p^n peaks where n = 1/ln(1/p) - A/B, about 20 periods after release
    errors = 1000 * (two - two[-1])
    assert found["releaseout_direct_period"] == int(np.argmax(np.abs(errors))) == 20
    assert found["releaseout_direct_mv"] == pytest.approx(errors[20], abs=1e-3)
    assert found["releaseout_fit_mv"] == pytest.approx(found["releaseout_direct_mv"], abs=0.01)


def test_release_record_must_exist(tmp_path):
    with pytest.raises(SystemExit, match="no record"):
        post.read_release(tmp_path / "release.txt")


def test_release_record_must_be_numbers(tmp_path):
    path = tmp_path / "release.txt"
    path.write_text("0 0 0 1.65 0 1.65\n1e-6 3.3 1e-6 1.65 1e-6 x\n2e-6 0 2e-6 1.65 2e-6 1.65\n")
    with pytest.raises(SystemExit, match="not a row of numbers"):
        post.read_release(path)


# short release run

def short_run(tmp_path, one, two):
    """The release figures of a record that holds FIT_SAMPLES samples of the given modes at each output."""
    vo1 = modes(1.25, *one, count=post.FIT_SAMPLES)
    vo2 = modes(2.05, *two, count=post.FIT_SAMPLES)
    path = release_record(tmp_path / "release.txt", vo1, vo2)
    return post.release(post.read_release(path), COUNTS, post.RELEASE_AFTER_S)


@pytest.mark.parametrize("sign", [1, -1])
def test_short_run_recovers_the_modes(tmp_path, sign):
    one, two = (sign * 0.8e-3, 0.0), (sign * -0.25e-3, sign * 0.1e-3)
    found = short_run(tmp_path, one, two)
    print(f"sign {sign:+d}: {found}")
    assert found["release1_mv"] == pytest.approx(sign * 0.8, abs=1e-6)
    assert found["release1_period"] == 0
    peak, period = envelope(*two)
    assert np.sign(peak) == sign and period == 28
    assert found["releaseout_mv"] == pytest.approx(1000 * peak, abs=1e-6)
    assert found["releaseout_period"] == period


@pytest.mark.parametrize("first, late", [(-0.62e-3, True), (-0.9e-3, False)])
def test_short_run_finds_a_peak_past_its_samples(tmp_path, monkeypatch, first, late):
    # The fit is cut to 31 samples, because past 61 no extremum of (A + B n) p^n exceeds |A|. With
    # B = 0.1 mV the late extremum, at n = 1/ln(1/p) - A/B, lies past the last sample and is 0.74 mV
    # or 0.66 mV, larger than A = -0.62 mV and smaller than A = -0.9 mV.
    monkeypatch.setattr(post, "FIT_SAMPLES", 31)
    found = short_run(tmp_path, (0.1e-3, 0.0), (first, 1e-4))
    peak, period = envelope(first, 1e-4)
    print(f"A {1000 * first:.2f} mV: {found['releaseout_mv']:.4f} mV at period {found['releaseout_period']}")
    assert found["releaseout_mv"] == pytest.approx(1000 * peak, abs=1e-6)
    assert found["releaseout_period"] == period
    if late:
        assert period >= post.FIT_SAMPLES and peak > abs(first)
    else:
        assert period == 0 and peak == first


def test_short_run_needs_every_sample_of_the_fit(tmp_path):
    vo1 = modes(1.25, 1e-3, 0.0, count=post.FIT_SAMPLES - 1)
    vo2 = modes(2.05, 1e-3, 1e-4, count=post.FIT_SAMPLES - 1)
    path = release_record(tmp_path / "release.txt", vo1, vo2)
    with pytest.raises(SystemExit, match=f"{post.FIT_SAMPLES - 1} end-of-p1 samples after release, fewer than the {post.FIT_SAMPLES} "):
        post.release(post.read_release(path), COUNTS, post.RELEASE_AFTER_S)


def test_short_run_from_the_bench_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    vo1 = modes(1.25, 0.4e-3, 0.0, count=post.FIT_SAMPLES)
    vo2 = modes(2.05, -1.2e-3, 0.0, count=post.FIT_SAMPLES)
    release_record(tmp_path / "release.txt", vo1, vo2)
    assert post.main(["release"]) == 0
    printed = capsys.readouterr().out
    assert "release1_mv = 0.4000" in printed and "releaseout_mv = -1.2000" in printed


@pytest.mark.parametrize("kind", ["release", "release_long"])
def test_missing_record_fails(tmp_path, monkeypatch, kind):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="release.txt: no record"):
        post.main([kind])


@pytest.mark.parametrize("kind", ["release", "release_long"])
def test_garbled_record_fails(tmp_path, monkeypatch, kind):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    path = release_record(tmp_path / "release.txt", modes(1.25, 1e-3, 0.0), modes(2.05, 1e-3, 1e-4))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "E+", 1) + " 1.65"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match="release.txt:101"):
        post.main([kind])


def test_unknown_kind_fails():
    with pytest.raises(SystemExit, match="usage"):
        post.main(["release_short"])


# long release run

def test_long_run_checks_the_fit_by_hand(tmp_path):
    # The last sample, the direct run's settled value, lies 0.05 mV above the modes' constant, so the
    # direct figures fall by 0.05 mV and the fit, which ends long before, lies 0.05 mV above them. The
    # modes themselves leave A p^200 (0.0004 mV) in section 1 and (A + 200 B) p^200 (0.008 mV) at out.
    one, two = modes(1.25, -1e-3, 0.0), modes(2.05, 0.45e-3, 1e-4)
    one[-1] += 0.05e-3
    two[-1] += 0.05e-3
    path = release_record(tmp_path / "release.txt", one, two)
    found = post.release_long(post.read_release(path), COUNTS, post.RELEASE_AFTER_S)
    print(found)
    assert found["release1_direct_mv"] == pytest.approx(-1.05, abs=1e-3)
    assert found["release1_fit_mv"] == pytest.approx(-1.0, abs=1e-6)
    assert found["release1_fit_error_mv"] == pytest.approx(0.05, abs=1e-3)
    assert found["settled1_fit_error_mv"] == pytest.approx(-0.05, abs=1e-3)
    peak, period = envelope(0.45e-3, 1e-4)
    tail = (0.45e-3 + 200 * 1e-4) * POLE ** 200
    assert found["releaseout_fit_period"] == found["releaseout_direct_period"] == period
    assert found["releaseout_fit_mv"] == pytest.approx(1000 * peak, abs=1e-6)
    assert found["releaseout_direct_mv"] == pytest.approx(1000 * (peak - 0.05e-3 - tail), abs=1e-6)
    assert found["releaseout_fit_error_mv"] == pytest.approx(1000 * (0.05e-3 + tail), abs=1e-6)


@pytest.mark.parametrize("count, fails", [(post.SETTLED_SAMPLES - 1, True), (post.SETTLED_SAMPLES, False)])
def test_long_run_needs_its_settled_samples(tmp_path, count, fails):
    path = release_record(tmp_path / "release.txt", modes(1.25, 1e-3, 0.0, count=count),
                          modes(2.05, 1e-3, 1e-4, count=count))
    record = post.read_release(path)
    if fails:
        with pytest.raises(SystemExit, match=f"fewer than the {post.SETTLED_SAMPLES} that settle the run"):
            post.release_long(record, COUNTS, post.RELEASE_AFTER_S)
    else:
        assert post.release_long(record, COUNTS, post.RELEASE_AFTER_S)["release1_direct_mv"] > 0.99


def test_short_run_holds_the_samples_of_the_fit():
    # The last end of p1 falls about half a period before the stop, so a run of N periods holds N + 1 samples.
    deck = (ROOT / "benches" / "section_release.sp").read_text()
    periods = [int(value) for value in re.findall(r"^\.param periods=(\d+)\s*$", deck, re.M)]
    assert periods == [post.FIT_SAMPLES - 1]
    assert ".csparam stop={(periods + 2)*period}" in deck
