"""Ratios and the sampled response from a target"""

import dataclasses
import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from aloe_sizer import cli, derive, kit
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
