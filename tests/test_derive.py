"""Ratios and the sampled response from a target"""

import dataclasses
import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from aloe_sizer import cells, cli, derive, kit, release, sizes
from conftest import CASES, ROOT

FAULTS = ROOT / "tests" / "faults"


def _case(name):
    return derive.read_target(CASES / f"target_{name}.toml")


def _default():
    return derive.derive(derive.read_target())


# hand calculations

def test_default_dc_gain_is_exactly_one():
    parts = derive.sections(derive.read_target())
    assert derive.cascade(parts, 0.0, 10000.0) == 1.0


def test_64hz_agrees_with_the_closed_form():
    angle = 2 * math.pi * 64 / 10000
    magnitude = 1.0
    for c1, cr1, c2, cr2 in ((50, 1, 50, 2), (50, 4, 50, 2)):
        above = math.hypot(c1 * (1 - math.cos(angle)) + cr1, c1 * math.sin(angle))
        below = math.hypot(c2 * (1 - math.cos(angle)) + cr2, c2 * math.sin(angle))
        magnitude *= above / below
    closed = 20 * math.log10(magnitude)
    tool = derive.decibels(derive.cascade(derive.sections(derive.read_target()), 64.0, 10000.0))
    print(f"|H| at 64 Hz: closed form {closed:.12f} dB, tool {float(tool):.12f} dB")
    assert abs(float(tool) - closed) < 1e-9


def test_reference_ratios_and_units():
    derived = _default()
    ratios = [ratio for part in derived.sections for ratio in (part.cr1 / part.c1, part.cr2 / part.c2)]
    assert ratios == pytest.approx([0.02, 0.04, 0.08, 0.04], abs=1e-15)
    at_100pf = [value for part in derived.sections for value in (part.cr1 * 100, part.cr2 * 100)]
    assert at_100pf == pytest.approx([2.0, 4.0, 8.0, 4.0], abs=1e-12)
    units = [(part.c1, part.c2, part.cr1, part.cr2) for part in derived.quantised]
    assert units == [(50, 50, 1, 2), (50, 50, 4, 2)]
    assert derive.total_units(derived.quantised) == 209


def test_sampled_response_against_the_plan():
    errors = {check["frequency"]: check["sampled_error_db"] for check in _default().checks}
    assert errors == pytest.approx({20.0: 0.0017, 64.0: -0.0343, 127.0: -0.0221}, abs=1e-4)


def test_mim_unit_against_the_kit_coefficients():
    # 2.00 fF/um2 and 0.19 fF/um on a side narrowed by the 0.025 um metal 3 bias
    side = 5.0 - 0.025
    hand = 2.00 * side * side + 0.19 * 4 * side
    assert kit.mim_unit_ff(5.0) == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(53.28, abs=0.01)


def test_unknown_kit_refused():
    with pytest.raises(kit.KitError, match="not one this tool knows"):
        kit.mim_unit_ff(5.0, "nokit")


def test_missing_kit_file_refused(tmp_path):
    with pytest.raises(kit.KitError, match="can't read"):
        kit.parameter(tmp_path, "absent.spice", "camimc")


def test_garbled_kit_parameter_refused(tmp_path):
    (tmp_path / "model.spice").write_text(".param\n+ camimc = 2.0e-15\n+ camimc = 2.1e-15\n")
    with pytest.raises(kit.KitError, match="expected one value of camimc, found 2"):
        kit.parameter(tmp_path, "model.spice", "camimc")


# refusals and limits

def test_5khz_passes():
    derived = derive.derive(_case("5khz"))
    assert [(part.cr1, part.cr2) for part in derived.quantised] == [(2, 4), (8, 4)]


def test_2khz_refused_on_the_sampled_response():
    with pytest.raises(derive.Refused, match=r"2000 Hz is too low.*-0\.1598\d dB .* at 64 Hz"):
        derive.derive(_case("2khz"))


def test_bound_just_inside_passes():
    derived = derive.derive(_case("bound_inside"))
    assert max(abs(check["sampled_error_db"]) for check in derived.checks) == pytest.approx(0.09998, abs=1e-5)


def test_bound_just_past_refused():
    with pytest.raises(derive.Refused, match="3309 Hz is too low"):
        derive.derive(_case("bound_past"))


def test_7khz_rounding_at_50_units_is_off():
    target = _case("7khz")
    rounded = derive.quantise(derive.sections(target), 50, target.fc)
    assert [(part.cr1, part.cr2) for part in rounded] == [(1, 3), (6, 3)]
    error = derive.decibels(derive.cascade(rounded, 20.0, target.fc) / derive.cascade(derive.sections(target), 20.0, target.fc))
    print(f"7 kHz with 50 units: {float(error):+.3f} dB at 20 Hz")
    assert abs(float(error)) == pytest.approx(2.3, abs=0.05)


def test_7khz_finds_more_units():
    derived = derive.derive(_case("7khz"))
    print(f"7 kHz: C2 = {derived.c_units} units, {derive.total_units(derived.quantised)} in all")
    assert derived.c_units > 50
    assert max(abs(check["quantised_error_db"]) for check in derived.checks) <= derive.BOUND_DB


def test_unit_limit_just_inside_and_just_past():
    target = _case("7khz")
    needed = derive.total_units(derive.derive(target).quantised)
    assert derive.derive(dataclasses.replace(target, max_units=needed)).c_units == 66
    with pytest.raises(derive.Refused, match=f"no rounding within {needed - 1} units"):
        derive.derive(dataclasses.replace(target, max_units=needed - 1))


def test_quantisation_bound_just_inside_and_just_past():
    target = dataclasses.replace(_case("7khz"), c_units=66, max_units=282)
    parts = derive.sections(target)
    judged = derive.grid(target)
    rounded = derive.quantise(parts, 66, target.fc)
    error = max(abs(derive.decibels(derive.cascade(rounded, judged, target.fc))
                    - derive.decibels(derive.cascade(parts, judged, target.fc))))
    print(f"7 kHz at 66 units: {error:.6f} dB from the sampled target")
    assert derive.derive(target, bound_db=error * 1.001).c_units == 66
    with pytest.raises(derive.Refused, match="holds the quantised response"):
        derive.derive(target, bound_db=error * 0.999)


def test_7khz_with_too_few_units_refused():
    with pytest.raises(derive.Refused, match="no rounding within 250 units"):
        derive.derive(_case("7khz_tight"))


def test_complex_pole_pair_refused():
    with pytest.raises(derive.Refused, match="pole at -400\\+300j rad/s is not real"):
        derive.derive(_case("complex"))


def test_right_half_plane_zero_refused():
    with pytest.raises(derive.Refused, match="zero at 800 rad/s is not negative"):
        derive.derive(_case("rhp_zero"))


def test_wrong_sign_refused():
    with pytest.raises(derive.Refused, match="does not invert, against a gain of -1"):
        derive.derive(dataclasses.replace(derive.read_target(), gain=-1.0))


def test_unpaired_pole_refused():
    target = dataclasses.replace(derive.read_target(), zeros=(complex(-200),))
    with pytest.raises(derive.Refused, match="1 zeros against 2 poles"):
        derive.derive(target)


def test_garbled_file_refused():
    with pytest.raises(derive.TargetError, match="not a readable TOML file"):
        _case("garbled")


def test_missing_file_refused(tmp_path):
    with pytest.raises(derive.TargetError, match="no such target file"):
        derive.read_target(tmp_path / "absent.toml")


@pytest.mark.parametrize("line, words", [
    ("fc = \"ten\"", "fc must be a number"),
    ("fc = -10000.0", "fc must be above zero"),
    ("band = [1000.0, 1.0]", "band must rise"),
    ("frequencies = [20.0, 6000.0]", "below half the clock rate"),
])
def test_garbled_value_refused(tmp_path, line, words):
    key = line.split()[0]
    text = (CASES / "target_5khz.toml").read_text().splitlines()
    path = tmp_path / "target.toml"
    path.write_text("\n".join(line if row.startswith(f"{key} =") else row for row in text) + "\n")
    with pytest.raises(derive.TargetError, match=words):
        derive.read_target(path)


def test_dc_gain_gives_the_gain_constant(tmp_path):
    text = (CASES / "target_5khz.toml").read_text().replace("gain = 1.0", "dc_gain = 2.0")
    path = tmp_path / "target.toml"
    path.write_text(text)
    target = derive.read_target(path)
    assert target.gain == pytest.approx(2.0)
    assert abs(complex(target.continuous(0.0))) == pytest.approx(2.0)


@pytest.mark.parametrize("pairs", [[(20.0, 0.05), (64.0, -0.08)], [(64.0, -0.08), (20.0, 0.05)]])
def test_worst_picks_the_largest_magnitude_in_either_order(pairs):
    assert derive.worst(pairs) == (64.0, -0.08)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        derive.worst([])


# outputs

def test_committed_ratios_file_is_current():
    committed = (ROOT / "sizes" / "scf_bump_ratios.toml").read_text()
    assert committed.startswith("# Generated by aloe-sizer derive")
    assert committed == derive.ratios_text(_default())


def test_command_writes_the_table_ratios_and_plot(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["derive"]) == 0
    out = capsys.readouterr().out
    for words in ("section 1: C1 100 pF, CR1 2 pF, CR2 4 pF", "section 2: C1 100 pF, CR1 8 pF, CR2 4 pF",
                  "+0.0017", "-0.0343", "-0.0221"):
        assert words in out
    assert (tmp_path / "sizes" / "scf_bump_ratios.toml").read_text() == derive.ratios_text(_default())
    assert (tmp_path / "build" / "derive" / "scf_bump_response.png").read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("name, words", [("2khz", "refused: the clock"), ("garbled", "not a readable TOML file")])
def test_command_refuses_with_the_reason(tmp_path, monkeypatch, capsys, name, words):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["derive", str(CASES / f"target_{name}.toml")]) == 1
    assert words in capsys.readouterr().err
    assert not (tmp_path / "sizes").exists()


def test_command_refuses_a_missing_file(tmp_path, capsys):
    assert cli.main(["derive", str(tmp_path / "absent.toml")]) == 1
    assert "no such target file" in capsys.readouterr().err


# unit side for the start-up line

# aloe-sizer noise on the extraction of commit e515262, section 1 then section 2: (sampled fF, feedback fF)
# of each sampling, and three sigma at out in mV at 27 C and 125 C
EXTRACTED_FF = (
    ((84.3, 112.5), (220.3, 112.5), (6008.0, 2986.9), (231.4, 2874.4)),
    ((86.6, 112.5), (387.9, 112.5), (6059.7, 2990.0), (400.9, 2877.5)),
)
EXTRACTED_MV = {27: 2.246, 125: 2.587}


def _edited(tmp_path, name, old, new):
    text = (CASES / f"target_{name}.toml").read_text()
    assert old in text, old
    path = tmp_path / "target.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def _printed_shares(derived):
    for found in derived.shares:
        print(f"  {found.unit_um:g} um: noise {found.noise_mv:.4f} mV, random {found.random_mv:.4f} mV, "
              f"sum {found.total_mv:.4f} mV")


def test_embedded_target_searches_the_side():
    derived = _default()
    _printed_shares(derived)
    assert derived.target.unit_um is None
    assert [found.unit_um for found in derived.shares] == [7.5, 8.0]
    assert derived.unit_um == 8.0
    assert derived.shares[-1].total_mv <= 1.8 < derived.shares[0].total_mv


@pytest.mark.parametrize("name, side", [("line_inside", 8.0), ("line_past", 8.5)])
def test_line_just_inside_and_just_past(name, side):
    derived = derive.derive(_case(name))
    _printed_shares(derived)
    assert derived.unit_um == side
    assert derived.shares[-1].total_mv <= derived.target.start_up.line_mv < derived.shares[0].total_mv


def test_line_met_at_the_smallest_side_keeps_it():
    derived = derive.derive(_case("line_at_5um"))
    _printed_shares(derived)
    assert derived.unit_um == 5.0
    assert derived.unit_ff == pytest.approx(kit.mim_unit_ff(5.0))
    assert [found.unit_um for found in derived.shares] == [4.5, 5.0]
    assert [(part.c1, part.c2, part.cr1, part.cr2) for part in derived.quantised] == [(50, 50, 1, 2), (50, 50, 4, 2)]


def test_share_by_hand_at_8um():
    derived = _default()
    found = derived.shares[-1]
    unit = kit.mim_unit_ff(8.0)

    # random: the part of 1.53 mV above hypot(0.67, 0.24) scales with 53.28 fF over the unit's capacitance
    fixed = math.hypot(0.67, 0.24)
    scaling = math.sqrt(1.53 ** 2 - fixed ** 2) * kit.mim_unit_ff(5.0) / unit
    random_mv = math.hypot(scaling, fixed)

    # noise: sqrt(kT C) / C in fF of the four samplings, section 1's first two through section 2's DC
    # gain of 2 and its last two through its high-frequency gain of 54/52
    kt = 1.380649e-23 * 398.15
    sections = [
        [(84.3, 2 * unit + 5.9), (3 * unit + 60.5, 2 * unit + 5.9), (100 * unit + 679.8, 52 * unit + 216.2),
         (3 * unit + 71.5, 50 * unit + 210.3)],
        [(86.6, 2 * unit + 5.9), (6 * unit + 68.2, 2 * unit + 5.9), (100 * unit + 731.5, 52 * unit + 219.3),
         (6 * unit + 81.2, 50 * unit + 213.4)],
    ]
    variances = [[kt * sampled * 1e-15 / (feedback * 1e-15) ** 2 for sampled, feedback in section] for section in sections]
    first = 4 * (variances[0][0] + variances[0][1]) + (54 / 52) ** 2 * (variances[0][2] + variances[0][3])
    noise_mv = 3e3 * math.sqrt(first + sum(variances[1]))
    print(f"8 um: noise {found.noise_mv:.4f} mV (hand {noise_mv:.4f}), random {found.random_mv:.4f} mV "
          f"(hand {random_mv:.4f})")
    assert found.noise_mv == pytest.approx(noise_mv, rel=1e-9)
    assert found.random_mv == pytest.approx(random_mv, rel=1e-12)
    assert found.total_mv == pytest.approx(math.hypot(noise_mv, random_mv), rel=1e-9)


@pytest.mark.parametrize("measured", ["[1.43, 1.53]", "[1.53, 1.43]"])
def test_larger_measured_share_is_taken_in_either_order(tmp_path, measured):
    path = _edited(tmp_path, "line_inside", "measured_mv = [1.43, 1.53]", f"measured_mv = {measured}")
    derived = derive.derive(derive.read_target(path))
    assert derived.unit_um == 8.0
    at_5um = derive.share(derived.target.start_up, derived.quantised, 5.0)
    print(f"measured {measured}: random share at 5 um {at_5um.random_mv:.4f} mV")
    assert at_5um.random_mv == pytest.approx(1.53)


def test_prediction_at_5um_against_the_extraction():
    # Within 10 %: the fixed parts of the target file are these figures less 53.28 fF for each unit.
    target = dataclasses.replace(derive.read_target(), unit_um=5.0)
    derived = derive.derive(target)
    unit_f = kit.mim_unit_ff(5.0) * 1e-15
    for number, (part, fixed, extracted) in enumerate(zip(derived.quantised, target.start_up.fixed, EXTRACTED_FF), 1):
        counts = {"C1": part.c1, "C2": part.c2, "CR1": part.cr1, "CR2": part.cr2}
        found = [(sampled * 1e15, feedback * 1e15) for sampled, feedback in release.predicted(counts, unit_f, fixed)]
        print(f"section {number} at 5 um, fF: predicted {[(round(a, 1), round(b, 1)) for a, b in found]}")
        for (sampled, feedback), (extracted_sampled, extracted_feedback) in zip(found, extracted):
            assert sampled == pytest.approx(extracted_sampled, rel=0.1)
            assert feedback == pytest.approx(extracted_feedback, rel=0.1)
    for celsius, figure in EXTRACTED_MV.items():
        start_up = dataclasses.replace(target.start_up, celsius=float(celsius))
        predicted = derive.share(start_up, derived.quantised, 5.0).noise_mv
        print(f"noise at out at {celsius} C with 5 um units: predicted {predicted:.3f} mV, aloe-sizer noise {figure:.3f} mV")
        assert predicted == pytest.approx(figure, rel=0.1)


def test_fixed_side_reports_the_share_beside_the_line():
    derived = derive.derive(_case("fixed_side"))
    _printed_shares(derived)
    assert derived.unit_um == 5.0
    assert [found.unit_um for found in derived.shares] == [5.0]
    assert derived.shares[0].total_mv == pytest.approx(3.006, abs=0.001)
    text = derive.table(derived)
    assert "against the line of 1.8 mV (side fixed by the target)" in text
    assert "over the line" in text and "chosen" not in text


def test_fixed_side_without_a_line_reports_no_share():
    derived = derive.derive(_case("5khz"))
    assert derived.shares == ()
    assert "[start_up]" not in derive.ratios_text(derived)


def test_no_side_up_to_the_kit_limit_refused():
    with pytest.raises(derive.Refused, match=r"no side from 5 um up to the kit's largest of 30 um fits the line of "
                                             r"0\.79 mV; the nearest, 30 um, gives 0\.797 mV"):
        derive.derive(_case("line_unreachable"))


def test_largest_side_just_inside_the_line():
    target = derive.read_target(CASES / "target_line_unreachable.toml")
    start_up = dataclasses.replace(target.start_up, line_mv=0.798)
    derived = derive.derive(dataclasses.replace(target, start_up=start_up))
    assert derived.unit_um == 30.0


def test_mim_limits_from_the_kit():
    assert kit.mim_side_limits() == sizes.LIMITS[cells.MIM]["w"] == (2.0, 30.0)


def test_garbled_mim_limits_refused(tmp_path, monkeypatch):
    folder = tmp_path / "sky130A" / "libs.tech" / "magic"
    folder.mkdir(parents=True)
    (folder / "sky130A.tcl").write_text("proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults {} {\n"
                                        "    return {w 2.00 l 2.00 lmin 2.00 wmin two lmax 30.0 wmax 30.0}\n}\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="lack a number"):
        kit.mim_side_limits()


@pytest.mark.parametrize("name, old, new, words", [
    ("fixed_side", "unit_um = 5.0", "unit_um = 30.5", "unit's side of 30.5 um lies outside the kit's 2 to 30 um"),
    ("fixed_side", "unit_um = 5.0", "unit_um = 1.5", "unit's side of 1.5 um lies outside the kit's 2 to 30 um"),
    ("line_inside", "smallest_um = 5.0", "smallest_um = 30.5", "smallest side of the search of 30.5 um lies outside"),
])
def test_side_past_the_mim_range_refused(tmp_path, name, old, new, words):
    with pytest.raises(derive.Refused, match=words):
        derive.derive(derive.read_target(_edited(tmp_path, name, old, new)))


@pytest.mark.parametrize("old, new", [("unit_um = 5.0", "unit_um = 30.0"), ("unit_um = 5.0", "unit_um = 2.0")])
def test_side_at_the_mim_range_passes(tmp_path, old, new):
    derived = derive.derive(derive.read_target(_edited(tmp_path, "fixed_side", old, new)))
    assert derived.unit_um == float(new.split()[-1])


@pytest.mark.parametrize("old, new, words", [
    ("measured_mv = [1.43, 1.53]\n", "", r"\[start_up.random\] needs measured_mv"),
    ("measured_mv = [1.43, 1.53]", 'measured_mv = "1.5 mV"', "measured_mv must be a list of one number"),
    ("measured_mv = [1.43, 1.53]", "measured_mv = []", "measured_mv must be a list"),
    ("measured_mv = [1.43, 1.53]", "measured_mv = [1.43, -1.53]", "measured_mv must be above zero"),
    ("measured_mv = [1.43, 1.53]", "measured_mv = [0.5, 0.7]", "not above its fixed part of 0.712 mV"),
    ("residual_mv = 0.67", "residual_mv = true", "residual_mv must be a number"),
    ("stores_mv = 0.24", "stores_mv = -0.24", "must not be negative"),
    ("measured_um = 5.0", "measured_um = 0.0", "measured_um must be above zero"),
    ("[start_up.random]", "[start_up.randomness]", "unknown keys in \\[start_up\\]: randomness"),
    ("hold_x = [84.3, 86.6]\n", "", r"\[start_up.noise\] needs hold_x"),
    ("hold_x = [84.3, 86.6]", "hold_x = [84.3]", "hold_x must be a list of 2 numbers, one for each section"),
    ("hold_x = [84.3, 86.6]", "hold_x = [0.0, 86.6]", "hold_x must be above zero"),
    ("hold_x = [84.3, 86.6]", 'hold_x = [84.3, "x"]', "hold_x must be a number"),
    ("feedback_preset = [5.9, 5.9]", "feedback_preset = [5.9, -5.9]", "feedback_preset must not be negative"),
    ("feedback_held = [210.3, 213.4]", "feedback_gain = [210.3, 213.4]", "unknown keys in \\[start_up.noise\\]: feedback_gain"),
    ("line_mv = 1.7082", "line_mv = 0.0", "line_mv must be above zero"),
    ("celsius = 125.0", 'celsius = "hot"', "celsius must be a number"),
    ("celsius = 125.0", "celsius = -300.0", "above absolute zero"),
    ("step_um = 0.5", "", r"\[start_up\] needs step_um"),
    ('unit_um = "search"', 'unit_um = "seek"', "unit_um must be a number"),
])
def test_missing_or_garbled_start_up_input_refused(tmp_path, old, new, words):
    with pytest.raises(derive.TargetError, match=words):
        derive.read_target(_edited(tmp_path, "line_inside", old, new))


def test_search_without_a_line_refused(tmp_path):
    text = (CASES / "target_line_inside.toml").read_text().split("\n# Random and noise line")[0]
    path = tmp_path / "target.toml"
    path.write_text(text + "\n")
    with pytest.raises(derive.TargetError, match='unit_um = "search" needs a \\[start_up\\] table'):
        derive.read_target(path)


def test_command_prints_the_chosen_side_and_the_next_smaller(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["derive", str(CASES / "target_line_past.toml")]) == 0
    out = capsys.readouterr().out
    print(out)
    rows = [line.split() for line in out.splitlines() if line.strip().startswith(("8 ", "8.5 "))]
    assert [row[0] for row in rows] == ["8", "8.5"]
    assert rows[0][-3:] == ["over", "the", "line"] and rows[1][-2:] == ["fits,", "chosen"]
    assert "unit: 8.5 um square cap_mim_m3_1" in out
    assert "unit_um = 8.5\n" in (tmp_path / "sizes" / "scf_bump_ratios.toml").read_text()


@pytest.mark.parametrize("name, old, new, words", [
    ("line_unreachable", None, None, "refused: no side from 5 um"),
    ("fixed_side", "unit_um = 5.0", "unit_um = 31.0", "refused: the unit's side of 31 um"),
    ("line_inside", "stores_mv = 0.24", "stores_mv = [0.24]", "stores_mv must be a number"),
])
def test_command_refuses_a_side_and_writes_nothing(tmp_path, monkeypatch, capsys, name, old, new, words):
    path = CASES / f"target_{name}.toml" if old is None else _edited(tmp_path, name, old, new)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    monkeypatch.chdir(run_folder)
    assert cli.main(["derive", str(path)]) == 1
    assert words in capsys.readouterr().err
    assert not list(run_folder.iterdir())


# second simulation: section 1 with ideal switches in ngspice

FIN, FC, FIRST = 50.0, 10000.0, 200
SAMPLE_DELAY = 49.49e-6


def _simulate(deck, folder):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    print(f"running ngspice on {deck.name}")
    run = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300,
                         env={**os.environ, "HOME": str(folder)})
    record = folder / "section.dat"
    assert run.returncode == 0 and record.is_file(), run.stdout[-2000:] + run.stderr[-2000:]
    return np.loadtxt(record)


def _gain(record):
    """vo over vi at FIN, both sampled at the end of p1 and fitted with a constant, vo with its natural mode too."""
    time, vi, vo = record[:, 0], record[:, 1], record[:, 3]
    periods = np.arange(FIRST, 2 * FIRST)
    instants = periods / FC + SAMPLE_DELAY
    omega = 2 * np.pi * FIN

    def phasor(samples, columns):
        basis = np.column_stack([np.cos(omega * instants), np.sin(omega * instants), np.ones_like(instants)] + columns)
        fitted, *_ = np.linalg.lstsq(basis, np.interp(instants, time, samples), rcond=None)
        return fitted[0] - 1j * fitted[1]

    return phasor(vo, [(50 / 52) ** periods]) / phasor(vi, [])


def _agrees(record):
    measured = _gain(record)
    part = derive.sections(derive.read_target())[0]
    expected = complex(part.response(FIN, FC))
    error_db = 20 * math.log10(abs(measured) / abs(expected))
    error_degrees = math.degrees(np.angle(measured / expected))
    print(f"ideal section 1 at {FIN:g} Hz: {error_db:+.5f} dB and {error_degrees:+.4f} degrees from the tool's H(z)")
    return abs(error_db) < 0.01 and abs(error_degrees) < 0.05


def test_ideal_section_matches_the_sampled_response(tmp_path):
    shutil.copy(CASES / "section_ideal.sp", tmp_path)
    assert _agrees(_simulate(tmp_path / "section_ideal.sp", tmp_path))


def test_swapped_phases_fail_the_comparison(tmp_path):
    shutil.copy(CASES / "section_ideal.sp", tmp_path)
    patched = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(FAULTS / "section_swapped_phases.patch")],
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert not _agrees(_simulate(tmp_path / "section_ideal.sp", tmp_path))


# aloe-sizer noise on the sections drawn with the chosen 8 um units (signoff run at commit dd3ff55)
EXTRACTED_8UM_MV = {27: 1.278, 125: 1.472}


def test_prediction_at_the_chosen_side_against_its_extraction():
    # Within 10 %: the target's fixed parts come from the 5 um extraction, whose x and wiring grow a little
    # with the larger arrays.
    derived = _default()
    assert derived.unit_um == 8.0
    for celsius, figure in EXTRACTED_8UM_MV.items():
        start_up = dataclasses.replace(derived.target.start_up, celsius=float(celsius))
        predicted = derive.share(start_up, derived.quantised, derived.unit_um).noise_mv
        print(f"noise at out at {celsius} C with 8 um units: predicted {predicted:.3f} mV, aloe-sizer noise {figure:.3f} mV")
        assert predicted == pytest.approx(figure, rel=0.1)
