"""Whole evaluations at one corner, against the section benches and a long release run"""

import json
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

import figures
from aloe_sizer import evaluate, models, runner, sampling
from conftest import CASES, ROOT

SECTIONS = ["scf_section1", "scf_section2"]
SIZES = "sizes/scf_opamp.toml"


def evaluate_command(*arguments, environment=None):
    command = [sys.executable, "-m", "aloe_sizer", "evaluate", SIZES, *arguments]
    print("running " + " ".join(command), flush=True)
    return subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                            env=environment)


def finished(process):
    out, err = process.communicate(timeout=3600)
    print(out[-5000:])
    print(err[-2000:])
    return process.returncode, out, err


@pytest.fixture(scope="module")
def netlists():
    figures.build_netlists(SECTIONS)


@pytest.fixture(scope="module")
def lone(netlists, tmp_path_factory):
    """One evaluation at tt, alone."""
    folder = tmp_path_factory.mktemp("lone")
    status, out, _ = finished(evaluate_command("--corners", "tt", "--jobs", "2", "--folder", str(folder / "run"),
                                               "--json", str(folder / "lone.json")))
    assert status == 0
    return json.loads((folder / "lone.json").read_text()), out


@pytest.fixture(scope="module")
def benches(netlists, tmp_path_factory):
    """The section benches at tt on the schematics, without mismatch samples."""
    values = {}
    for bench in ("section_settle", "section_loop", "section_release", "section_supply", "section_offset",
                  "opamp_dc", "opamp_ac", "opamp_az"):
        values.update(figures.simulate(bench, tmp_path_factory.mktemp(bench), "tt", samples=0))
    return values


def test_one_corner_prints_every_constraint(lone):
    report, out = lone
    assert report["corners"] == ["tt"]
    for constraint in evaluate.CONSTRAINTS:
        value = report["figures"]["tt"][constraint.name]
        print(f"{constraint.name} = {value:.5g} {constraint.unit}")
        assert np.isfinite(value)
        assert any(line.startswith(constraint.name + " ") for line in out.splitlines())
    assert np.isfinite(report["figures"]["tt"]["idd_ua"])
    assert report["runs"] == 9 and "feasible:" in out


def test_two_evaluations_at_once_match_one_alone(lone, tmp_path):
    report, _ = lone
    first = evaluate_command("--corners", "tt", "--jobs", "1", "--json", str(tmp_path / "first.json"))
    second = evaluate_command("--corners", "tt", "--jobs", "1", "--json", str(tmp_path / "second.json"))
    assert finished(first)[0] == 0 and finished(second)[0] == 0
    reports = [json.loads((tmp_path / name).read_text()) for name in ("first.json", "second.json")]
    assert len({report["folder"], *(entry["folder"] for entry in reports)}) == 3
    for entry in reports:
        for name, value in report["figures"]["tt"].items():
            assert entry["figures"]["tt"][name] == pytest.approx(value, rel=1e-9, abs=1e-12), name


# second simulation: the section benches at the bench's own tolerance

def test_settling_matches_the_settle_bench(lone, benches):
    report, _ = lone
    for section in ("1", "2"):
        ours, theirs = report["figures"]["tt"][f"settle{section}_us"], figures.figure(benches, f"section{section}_settle", "tt")
        print(f"section {section}: settle {ours:.4f} us here, {theirs:.4f} us from the bench")
        assert ours == pytest.approx(theirs, rel=0.02)


def test_phase_margins_match_the_loop_bench(lone, benches):
    report, _ = lone
    for section in ("1", "2"):
        for state in ("p1", "preset", "nulling"):
            ours = report["figures"]["tt"][f"pm{section}_{state}_deg"]
            theirs = figures.figure(benches, f"section{section}_pm_{state}", "tt")
            print(f"section {section}, {state}: {ours:.3f} deg here, {theirs:.3f} deg from the bench")
            assert ours == pytest.approx(theirs, abs=0.5)


@pytest.mark.xfail(strict=False, reason="listed miss aloe:test:release_evaluate_tt: with 8 um units the release errors at "
                   "tt are below 1.5 mV, and the evaluation's 30-sample fit and the bench's 61-sample fit lie more than 25 % apart at out "
                   "(0.686 mV against 0.951 mV at din +0.8 V and 45 % duty); section 1 lies within 0.07 mV there (-0.963 mV against -1.029 mV)")
def test_release_errors_match_the_release_bench(lone, benches):
    """The bench runs 200 periods at ngspice's default tolerance, so only a factor or a sign is caught here;
    the fit itself is compared with a long run at the same tolerance below."""
    report, _ = lone
    for din in evaluate.DINS:
        for duty in evaluate.DUTIES:
            case = evaluate._case(din, duty)
            where = f"tt din={din:g} duty={duty:g}"
            for ours_name, row in ((f"release1_mv_{case}", "section1_release"), (f"releaseout_mv_{case}", "out_release")):
                ours, theirs = report["figures"]["tt"][ours_name], figures.figure(benches, row, where)
                print(f"{row} at {where}: {ours:.3f} mV here, {theirs:.3f} mV from the bench")
                assert ours == pytest.approx(theirs, rel=0.25)


def test_supply_matches_the_supply_bench(lone, benches):
    report, _ = lone
    ours = report["figures"]["tt"]["idd_ua"]
    theirs = figures.figure(benches, "section1_idd", "tt") + figures.figure(benches, "section2_idd", "tt")
    print(f"supply of both sections {ours:.4f} uA here, {theirs:.4f} uA from the bench")
    assert ours == pytest.approx(theirs, rel=0.02)


@pytest.mark.xfail(strict=False, reason="listed miss aloe:test:settled_offset_tt: at tt the bench at ngspice's default "
                   "tolerance reads -1.27 mV at din +0.8 V, a 200-period run at reltol 1e-5 -0.98 mV and the 30-sample "
                   "fit -0.69 mV")
def test_settled_offset_matches_the_offset_bench(lone, benches):
    """The bench samples after 200 periods at ngspice's default tolerance; the offsets are a fraction of a
    millivolt at tt, so the bar is 0.25 mV."""
    report, _ = lone
    for din in evaluate.DINS:
        ours = report["figures"]["tt"][f"settled_offset_mv_{evaluate._case(din, 0.45)}"]
        where = f"tt din={din:g}"
        theirs = _cascade_offset(benches, where)
        print(f"settled offset at din {din:+g} V: {ours:.4f} mV here, {theirs:.4f} mV from the bench")
        assert ours == pytest.approx(theirs, abs=0.25)


def test_settled_offset_at_ss_hot_matches_the_offset_bench(netlists, tmp_path):
    """At ss_hot the leakage into x makes the settled offset several millivolts, so a factor or a sign shows."""
    corner = models.chosen(models.corners(), ["ss_hot"])[0]
    text = evaluate.netlist(evaluate.read_design(ROOT / SIZES))
    counts = evaluate.section_counts(None, text)
    run = evaluate.release_run(corner, models.header(corner), text, 0.8, 0.45)
    ours = evaluate.release_figures(runner.simulate([run], tmp_path / "runs", jobs=1)[run.name], counts, 0.8,
                                    corner.vdd)["settled_offset_mv"]
    values = figures.simulate("section_offset", tmp_path / "bench", "ss_hot", at="din=0.8", samples=0)
    theirs = _cascade_offset(values, "ss_hot din=0.8")
    print(f"settled offset at ss_hot, din +0.8 V: {ours:.4f} mV here, {theirs:.4f} mV from the bench")
    assert ours == pytest.approx(theirs, rel=0.25)


def _cascade_offset(values, where):
    """out less the input at DC from the two sections' own offsets: section 2 passes section 1's offset at
    its DC gain of -2."""
    return -2 * figures.figure(values, "section1_offset", where) + figures.figure(values, "section2_offset", where)


def test_offset_matches_the_op_amp_bench(lone, benches):
    report, _ = lone
    ours, theirs = report["figures"]["tt"]["offset_mv"], figures.figure(benches, "opamp_offset", "tt")
    print(f"systematic offset {ours:.5f} mV here, {theirs:.5f} mV from opamp_dc")
    assert ours == pytest.approx(theirs, rel=0.02, abs=1e-4)


@pytest.mark.xfail(strict=False, reason="listed miss aloe:test:opamp_gain_common_mode: benches/opamp_ac.sp moves the input "
                   "common mode with half the output, so its gain_db (87.34 dB at tt) holds the common-mode gain as well; "
                   "with inn held at AC ground the op-amp gives 86.65 dB, as in the sections")
def test_gain_matches_the_op_amp_ac_bench(lone, benches):
    report, _ = lone
    found, gain = report["figures"]["tt"], figures.figure(benches, "opamp_gain", "tt")
    print(f"open-loop gain {found['gain1_db']:.3f} dB in section 1, {gain:.3f} dB from opamp_ac")
    assert found["gain1_db"] == pytest.approx(gain, abs=0.5)


def test_gain_matches_a_differential_drive(lone, netlists, tmp_path):
    """The op-amp alone with the input pair driven differentially: inn sits on 1 F to vcm and its DC loop
    closes through 1 TOhm, so only inp moves at 1 Hz."""
    report, _ = lone
    corner = models.chosen(models.corners(), ["tt"])[0]
    text = evaluate.netlist(evaluate.read_design(ROOT / SIZES))
    body = evaluate._circuit("opamp_ac.sp").replace(".param vdd=3.3 ", ".param ")
    body = body.replace("cfa outa inna {cfb}\n", "").replace("cia inna cm {cfb}", "cia inna cm 1")
    deck = (f"* differential gain\n{models.header(corner)}{text}{body}"
            + runner.control(["ac dec 20 0.1 100meg"], [["v(outa)", "v(inpa)", "v(inna)"]]))
    result = runner.simulate([runner.Run("gain", deck)], tmp_path, jobs=1)["gain"]
    frequency = result.vector("frequency").real
    at = int(np.argmin(np.abs(frequency - 1.0)))
    gain = 20 * np.log10(abs(result.vector("v(outa)")[at] / (result.vector("v(inpa)")[at] - result.vector("v(inna)")[at])))
    found = report["figures"]["tt"]
    print(f"open-loop gain {found['gain1_db']:.3f} dB in section 1, {found['swing_gain_db']:.3f} dB at 3.0 V, "
          f"{gain:.3f} dB driven differentially at 3.3 V")
    assert found["gain1_db"] == pytest.approx(gain, abs=0.1)
    assert found["swing_gain_db"] == pytest.approx(gain, abs=1.5)


def test_nulling_matches_the_nulling_bench(lone, benches):
    """The bench injects 37 mV, the evaluate step four sigma of the table (36.2 mV)."""
    report, _ = lone
    found = report["figures"]["tt"]
    for sign, voff in (("p", 0.037), ("n", -0.037)):
        ours = found[f"nulling_residual_mv_{sign}"]
        theirs = figures.figure(benches, "opamp_az_cancels_37mv", f"tt voff={voff:g}")
        print(f"residual at {voff * 1000:+g} mV: {ours:.5f} mV here, {theirs:.5f} mV from opamp_az")
        assert ours == pytest.approx(theirs, rel=0.25)
        settle = figures.figure(benches, "opamp_az_settle", f"tt voff={voff:g}")
        assert abs(found[f"nulling_settle_mv_{sign}"] - settle) < 1e-3


def test_fitted_release_matches_a_200_period_run(lone, netlists, tmp_path):
    report, _ = lone
    corner = models.chosen(models.corners(), ["tt"])[0]
    text = evaluate.netlist(evaluate.read_design(ROOT / SIZES))
    counts = evaluate.section_counts(None, text)
    din, duty = -0.8, 0.45
    long_run = evaluate.release_run(corner, models.header(corner), text, din, duty, samples=200)
    result = runner.simulate([long_run], tmp_path, jobs=1)[long_run.name]

    time = result.vector("time").real
    at = sampling.end_of_p1(time, result.vector("v(p1e)").real)
    at = at[at > evaluate.RELEASE_AFTER_S][:200]
    assert len(at) == 200
    case = evaluate._case(din, duty)
    for name, vector in (("release1", "v(vo1)"), ("releaseout", "v(vo2)")):
        samples = np.interp(at, time, result.vector(vector).real)
        long_error, period = sampling.largest(samples - samples[-1])
        fitted = report["figures"]["tt"][f"{name}_mv_{case}"]
        print(f"{name}: fitted {fitted:.4f} mV, 200 periods {1000 * long_error:.4f} mV at period {period}")
        assert fitted == pytest.approx(1000 * long_error, abs=0.2)


# broken evaluations

def failed(arguments, tmp_path, environment=None, message=""):
    status, out, err = finished(evaluate_command(*arguments, "--json", str(tmp_path / "failed.json"),
                                                 environment=environment))
    assert status == 1 and message in err
    report = json.loads((tmp_path / "failed.json").read_text())
    assert report["feasible"] is False and message in report["failed"]
    assert "constraint" not in out


def test_missing_ngspice_fails(netlists, tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in ("python3",):
        os.symlink(shutil.which(tool), folder / tool)
    environment = {**os.environ, "PATH": str(folder)}
    failed(["--corners", "tt", "--folder", str(tmp_path / "run")], tmp_path, environment, "ngspice is not on PATH")


def test_crashed_run_fails(netlists, tmp_path):
    broken = tmp_path / "netlists"
    broken.mkdir()
    for section in SECTIONS:
        text = (ROOT / "build" / "xschem" / f"{section}.spice").read_text()
        (broken / f"{section}.spice").write_text(text.replace("sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4", "sky130_fd_pr__nokit L=2 W=4"))
    failed(["--corners", "tt", "--netlists", str(broken), "--folder", str(tmp_path / "run")], tmp_path,
           message="ngspice reported")


def test_garbled_sizes_fail(tmp_path):
    status, _, err = finished(subprocess.Popen([sys.executable, "-m", "aloe_sizer", "evaluate",
                                                str(CASES / "sizes_garbled.toml"), "--json", str(tmp_path / "failed.json")],
                                               cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True))
    assert status == 1 and "sizes_garbled.toml" in err
    assert json.loads((tmp_path / "failed.json").read_text())["feasible"] is False
