"""Constraints, figures and netlists of the evaluate step"""

import math
from pathlib import Path

import numpy as np
import pytest

from aloe_sizer import evaluate, runner, sampling, sizes
from conftest import CASES, ROOT

BY_NAME = {constraint.name: constraint for constraint in evaluate.CONSTRAINTS}
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")


def bound_of(constraint):
    for value in (constraint.magnitude, constraint.minimum, constraint.maximum):
        if value is not None:
            return value


def inside(constraint, distance):
    """A value at the given distance inside the bound (outside for a negative distance)."""
    bound = bound_of(constraint)
    if constraint.maximum is not None or constraint.magnitude is not None:
        return bound - distance
    return bound + distance


def passing(constraint):
    return inside(constraint, 0.3 * max(abs(bound_of(constraint)), 0.01))


def figures_with(name, value, corner="ss_cold"):
    """Figures of every corner that meet every constraint, with one figure set at one corner."""
    figures = {place: {row.name: passing(row) for row in evaluate.CONSTRAINTS} for place in CORNERS}
    for place in CORNERS:
        figures[place][evaluate.OBJECTIVE] = 4.0
    figures[corner][name] = value
    return figures


# worst corner

@pytest.mark.parametrize("name", sorted(BY_NAME))
def test_worst_corner_in_either_order(name):
    constraint = BY_NAME[name]
    size = abs(bound_of(constraint))
    near, far = inside(constraint, 0.01 * size), inside(constraint, 0.5 * size)
    forward = evaluate.worst(constraint, {"tt": far, "ff_hot": near})
    backward = evaluate.worst(constraint, {"ff_hot": near, "tt": far})
    print(f"{name}: {forward}")
    assert forward == backward
    assert forward[0] == "ff_hot" and forward[2] == pytest.approx(0.01 * size)


def test_magnitude_takes_the_larger_size_of_either_sign():
    constraint = BY_NAME["release_mv"]
    assert evaluate.worst(constraint, {"tt": -1.9, "ss_hot": 1.5})[0] == "tt"
    assert evaluate.worst(constraint, {"ss_hot": 1.5, "tt": -1.9})[0] == "tt"


@pytest.mark.parametrize("name", sorted(BY_NAME))
def test_just_past_the_bound_misses(name):
    constraint = BY_NAME[name]
    rows, _ = evaluate.judge(figures_with(name, inside(constraint, -1e-6)))
    row = next(row for row in rows if row["name"] == name)
    print(f"{name}: {row['worst_value']} at {row['worst_corner']}, margin {row['margin']:.3g}")
    assert not row["holds"] and row["worst_corner"] == "ss_cold"
    assert all(other["holds"] for other in rows if other is not row)


@pytest.mark.parametrize("name", sorted(BY_NAME))
def test_just_inside_the_bound_holds(name):
    constraint = BY_NAME[name]
    rows, _ = evaluate.judge(figures_with(name, inside(constraint, 1e-6)))
    assert all(row["holds"] for row in rows)


@pytest.mark.parametrize("name", ["release_mv", "settled_offset_mv", "offset_mv", "nulling_residual_mv"])
def test_a_negative_figure_past_a_magnitude_misses(name):
    constraint = BY_NAME[name]
    rows, _ = evaluate.judge(figures_with(name, -(constraint.magnitude + 1e-6)))
    assert not next(row for row in rows if row["name"] == name)["holds"]


def test_a_missing_or_nan_figure_misses():
    for value in (None, math.nan):
        rows, _ = evaluate.judge(figures_with("pm_deg", value))
        assert not next(row for row in rows if row["name"] == "pm_deg")["holds"]


def test_objective_is_the_highest_supply_in_either_order():
    figures = figures_with("pm_deg", 60.0)
    figures["ss_hot"][evaluate.OBJECTIVE] = 4.6
    figures["ff_cold"][evaluate.OBJECTIVE] = 4.5
    _, objective = evaluate.judge(figures)
    reordered = dict(reversed(list(figures.items())))
    _, again = evaluate.judge(reordered)
    assert objective["worst_corner"] == again["worst_corner"] == "ss_hot"


def test_a_corner_without_supply_fails():
    figures = figures_with("pm_deg", 60.0)
    del figures["tt"][evaluate.OBJECTIVE]
    with pytest.raises(evaluate.EvaluationError, match="no supply current"):
        evaluate.judge(figures)


# figures against hand calculations

def two_pole_loop(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(-1, 8, 361)
    gain, first, second = 1e4, 30.0, 600e3
    _, margin, crossing = evaluate.phase_margin(frequency, two_pole_loop(frequency, gain, first, second))

    # hand figure: solve |L| = 1 by bisection on the exact magnitude
    low, high = 1e3, 1e7
    for _ in range(200):
        middle = math.sqrt(low * high)
        size = gain / math.hypot(1, middle / first) / math.hypot(1, middle / second)
        low, high = (middle, high) if size > 1 else (low, middle)
    hand = 180 - math.degrees(math.atan(low / first) + math.atan(low / second))
    print(f"phase margin {margin:.3f} deg at {crossing:.4g} Hz, hand {hand:.3f} deg at {low:.4g} Hz")
    assert margin == pytest.approx(hand, abs=0.3)
    assert crossing == pytest.approx(low, rel=0.02)


def test_a_loop_that_never_crosses_fails():
    frequency = np.logspace(-1, 8, 361)
    with pytest.raises(evaluate.EvaluationError, match="never falls through 0 dB"):
        evaluate.phase_margin(frequency, two_pole_loop(frequency, 0.5, 30.0, 600e3))


def test_swing_between_points():
    points = np.round(np.arange(-1.45, 1.4501, 0.05), 3)
    gains = 85 - 200 * np.clip(np.abs(points) - 1.2, 0, None) - 50 * np.clip(points - 1.0, 0, None)
    found = evaluate.swing_figures(points, gains)

    # hand figures: the low side falls through 60 dB at 1.2 + 25/200, the high side where 85 - 50 (x - 1) - 200 (x - 1.2) = 60
    assert found["swing_low_v"] == pytest.approx(1.325, abs=1e-9)
    assert found["swing_high_v"] == pytest.approx((25 + 50 + 240) / 250, abs=1e-9)
    assert found["swing_v"] == found["swing_high_v"]
    mirrored = evaluate.swing_figures(points, gains[::-1])
    assert mirrored["swing_v"] == pytest.approx(found["swing_v"]) and mirrored["swing_low_v"] == found["swing_high_v"]


def test_swing_is_zero_below_the_floor():
    points = np.round(np.arange(-1.45, 1.4501, 0.05), 3)
    assert evaluate.swing_figures(points, np.full(len(points), 55.0))["swing_v"] == 0.0


def test_release_fit_recovers_known_modes():
    p, n = 50 / 52, np.arange(evaluate.FIT_SAMPLES)
    constant, first, second = 0.849, 2e-3, -0.4e-3
    samples = (first + second * n) * p ** n + constant
    settled, error, period = sampling.fitted_release(samples, p, True, evaluate.DECAY_PERIODS)
    decay = (first + second * np.arange(400)) * p ** np.arange(400)
    peak = decay[np.argmax(np.abs(decay[:evaluate.DECAY_PERIODS]))]
    assert settled == pytest.approx(constant, abs=1e-12)
    assert error == pytest.approx(peak, abs=1e-12) and period == int(np.argmax(np.abs(decay[:evaluate.DECAY_PERIODS])))
    assert error < 0 < first, "the largest error lies past the sign change"


def test_release_fit_needs_samples():
    with pytest.raises(sampling.SamplingError, match="too few"):
        sampling.fitted_release([1.0, 1.0, 1.0], 0.96, True, 10)


# figures from runs

def result(plots, name="tt/step"):
    return runner.Result(name, Path("/nonexistent"), "", {}, plots)


def test_a_missing_vector_fails_the_figures():
    time = np.linspace(0, 250e-6, 2000)
    plot = {"time": time, "v(vi)": np.where(time > 200e-6, 2.65, 1.65), "v(p1e)": np.zeros(2000),
            "v(vo1)": np.zeros(2000), "i(vdd)": np.zeros(2000)}
    with pytest.raises(runner.RunError, match="no vector v\\(vo2\\)"):
        evaluate.step_figures(result([plot]), {"1": {}, "2": {}})


def test_supply_is_the_average_over_the_period_before_the_step():
    time = np.linspace(0, 247e-6, 24701)
    period = 100e-6
    p1e = np.where((time % period > 0.5e-6) & (time % period < 44.3e-6), 3.3, 0.0)
    vi = np.where(time > 200.5e-6, 2.65, 1.65)
    current = -(4e-6 + 2e-6 * np.sin(2 * np.pi * time / period))
    counts = {"1": {"C1": 50, "C2": 50, "CR1": 1, "CR2": 2}}
    ideal = sampling.ideal_step(counts["1"], 1.0)
    output = np.where(time > 200.5e-6, 1.65 + ideal * (1 - np.exp(-(time - 200.5e-6) / 2e-6)), 1.65)
    plot = {"time": time, "v(vi)": vi, "v(p1e)": p1e, "v(vo1)": output, "v(vo2)": output, "i(vdd)": current}
    found = evaluate.step_figures(result([plot]), counts)
    print(f"supply {found['idd_ua']:.4f} uA, settle {found['settle1_us']:.3f} us")
    assert found["idd_ua"] == pytest.approx(4.0, rel=1e-3)
    assert found["settle1_us"] == pytest.approx(2e-6 * math.log(abs(ideal) / 1e-3) * 1e6, rel=0.01)


# netlists

TGATE = """.subckt scf_tgate a b on onb vdd vss
XMN a on b vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
XMP b onb a vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
.ends
"""


def tgate_sizes(tmp_path, mn="w = 2.0\nl = 0.6"):
    path = tmp_path / "scf_tgate.toml"
    path.write_text(f'kit = "sky130"\ncell = "scf_tgate"\n[device.MN]\n{mn}\n[device.MP]\nw = 3.0\nl = 0.5\n')
    return sizes.read(path)


def test_sizes_go_into_the_device_lines(tmp_path):
    lines = evaluate._subcircuits(TGATE)["scf_tgate"]
    sized = evaluate.sized_cell(lines, tgate_sizes(tmp_path))
    assert sized[1].startswith("XMN a on b vss sky130_fd_pr__nfet_g5v0d10v5 L=0.6 W=2 nf=1")
    assert "ps='2*int((nf+2)/2) * (W/nf + 0.29)'" in sized[1]
    assert sized[2].startswith("XMP b onb a vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=3 nf=1")


def test_a_device_the_sizes_do_not_know_fails(tmp_path):
    text = TGATE.replace("XMP b onb", "XMQ b onb")
    with pytest.raises(evaluate.EvaluationError, match="XMQ that the sizes file does not know"):
        evaluate.sized_cell(evaluate._subcircuits(text)["scf_tgate"], tgate_sizes(tmp_path))


def test_a_device_missing_from_the_netlist_fails(tmp_path):
    text = "\n".join(line for line in TGATE.splitlines() if not line.startswith("XMP"))
    with pytest.raises(evaluate.EvaluationError, match="lacks MP"):
        evaluate.sized_cell(evaluate._subcircuits(text)["scf_tgate"], tgate_sizes(tmp_path))


def test_the_top_cell_is_uncommented_and_a_repeated_cell_kept_once():
    text = "**.subckt top a\nxone a scf_tgate\n**.ends\n" + TGATE + TGATE
    found = evaluate._subcircuits(text)
    assert found["top"][0] == ".subckt top a" and found["top"][-1] == ".ends"
    assert "W=1 nf" in found["scf_tgate"][1] and len(found["scf_tgate"]) == 4


def test_a_cell_held_twice_differently_fails():
    with pytest.raises(evaluate.EvaluationError, match="defined twice, differently"):
        evaluate._subcircuits(TGATE + TGATE.replace("W=1 nf", "W=9 nf"))


def test_garbled_and_missing_sizes_fail(tmp_path):
    with pytest.raises(sizes.SizesError):
        evaluate.read_design(CASES / "sizes_garbled.toml")
    lone = tmp_path / "scf_opamp.toml"
    lone.write_text((ROOT / "sizes" / "scf_opamp.toml").read_text())
    with pytest.raises(sizes.SizesError, match="scf_tgate.toml: no such sizes file"):
        evaluate.read_design(lone)


def test_missing_section_netlists_fail(tmp_path):
    design = evaluate.read_design(ROOT / "sizes" / "scf_opamp.toml")
    with pytest.raises(evaluate.EvaluationError, match="run 'make netlists' first"):
        evaluate.netlist(design, tmp_path)
