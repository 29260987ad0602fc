"""Batch runner"""

import math
import os

import numpy as np
import pytest

from aloe_sizer import runner

RESISTANCE = 10e3
CAPACITANCE = 100e-12
RISE = 1e-9
TRANSIENT = "tran 10n 5u 0 10n"


def rc_deck(resistance=RESISTANCE, extra="", steps=100000):
    """A step into an RC low-pass, with its output written after the transient."""
    return f"""* rc low-pass
vin in 0 pwl(0 0 {RISE} 1)
r1 in out {resistance}
c1 out 0 {CAPACITANCE}
{extra}""" + runner.control([TRANSIENT], [["v(out)"]], steps=steps)


def run_one(folder, deck, name="rc"):
    return runner.simulate([runner.Run(name, deck)], folder, jobs=1)[name]


def crossing(time, wave, level):
    """First time at which a rising wave reaches level, interpolated."""
    index = int(np.argmax(wave >= level))
    if index == 0:
        raise AssertionError(f"the wave never crosses {level}")
    share = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
    return time[index - 1] + share * (time[index] - time[index - 1])


@pytest.fixture(scope="module")
def rc(tmp_path_factory):
    print("running the RC deck")
    return run_one(tmp_path_factory.mktemp("rc"), rc_deck())


# a normal run

def test_rc_time_constant_agrees_with_hand(rc):
    time, out = rc.vector("time"), rc.vector("v(out)")

    # Add half the input's rise, the delay of a ramp's midpoint, to the hand figure.
    hand = RESISTANCE * CAPACITANCE + RISE / 2
    found = crossing(time, out, 1 - math.exp(-1))
    print(f"time constant: simulated {found * 1e6:.5f} us, hand {hand * 1e6:.5f} us")
    assert found == pytest.approx(hand, rel=0.01)


def test_rc_output_at_five_time_constants_agrees_with_hand(rc):
    time, out = rc.vector("time"), rc.vector("v(out)")
    tau = RESISTANCE * CAPACITANCE
    found = np.interp(5 * tau + RISE / 2, time, out)
    hand = 1 - math.exp(-5)
    print(f"v(out) at 5 tau: simulated {found:.6f} V, hand {hand:.6f} V")
    assert found == pytest.approx(hand, rel=0.01)


def test_log_shows_the_kit_compatibility_mode(rc):
    modes = [line.strip() for line in rc.log.splitlines() if "Compatibility modes" in line]
    print(f"log: {modes}")
    assert modes == ["Note: Compatibility modes selected: hs a"]


def test_usage_counts_the_time_points(rc):
    print(f"usage: {rc.usage}")
    assert rc.usage["points"] == len(rc.vector("time"))


def test_vector_that_was_not_written_fails(rc):
    with pytest.raises(runner.RunError, match="no vector v.in."):
        rc.vector("v(in)")


def test_environment_is_restored_after_the_runs(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setenv("OMP_NUM_THREADS", "3")
    run_one(tmp_path, rc_deck())
    print(f"after the run: SPICE_USERINIT_DIR {os.environ.get('SPICE_USERINIT_DIR')}, "
          f"OMP_NUM_THREADS {os.environ.get('OMP_NUM_THREADS')}")
    assert "SPICE_USERINIT_DIR" not in os.environ
    assert os.environ["OMP_NUM_THREADS"] == "3"


def test_operating_point_of_the_first_node_reads(tmp_path):
    deck = "* divider\nvin in 0 1\nr1 in mid 1k\nr2 mid 0 3k\n" + runner.control(["op"], [["v(in)", "v(mid)"]])
    result = run_one(tmp_path, deck, "divider")
    print(f"divider: v(in) {result.vector('v(in)')}, v(mid) {result.vector('v(mid)')}")
    assert result.vector("v(in)")[0] == pytest.approx(1.0, rel=1e-9)
    assert result.vector("v(mid)")[0] == pytest.approx(0.75, rel=1e-6)


def test_one_and_two_jobs_give_equal_figures(tmp_path):
    runs = [runner.Run(f"rc_{index}", rc_deck(resistance)) for index, resistance in enumerate((5e3, 10e3, 20e3))]
    print("running three RC decks with one job and with two")
    single = runner.simulate(runs, tmp_path / "one", jobs=1)
    double = runner.simulate(runs, tmp_path / "two", jobs=2)
    assert list(single) == list(double) == [run.name for run in runs]
    for name in single:
        for vector in ("time", "v(out)"):
            assert np.array_equal(single[name].vector(vector), double[name].vector(vector)), f"{name} {vector}"
    tau = [crossing(single[name].vector("time"), single[name].vector("v(out)"), 1 - math.exp(-1)) for name in single]
    print(f"time constants: {[f'{value * 1e6:.4f} us' for value in tau]}")
    assert tau[0] < tau[1] < tau[2]


# step limit

def test_run_of_exactly_its_step_limit_passes(rc, tmp_path):
    points = len(rc.vector("time"))
    result = run_one(tmp_path, rc_deck(steps=points))
    print(f"{points} time points with a limit of {points}: passed")
    assert len(result.vector("time")) == points


def test_run_one_step_past_its_limit_fails(rc, tmp_path):
    points = len(rc.vector("time"))
    print(f"{points} time points with a limit of {points - 1}")
    with pytest.raises(runner.RunError, match="limit of time points"):
        run_one(tmp_path, rc_deck(steps=points - 1))


# broken runs

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(runner.RunError, match="ngspice is not on PATH"):
        run_one(tmp_path / "runs", rc_deck())


def test_missing_include_file_fails(tmp_path):
    deck = rc_deck(extra=f".include {tmp_path / 'absent.sp'}\n")
    with pytest.raises(runner.RunError, match="include file") as failure:
        run_one(tmp_path, deck)
    print(failure.value)


def test_malformed_instance_line_fails(tmp_path):
    with pytest.raises(runner.RunError, match="not a valid resistor instance line") as failure:
        run_one(tmp_path, rc_deck(extra="r2 out\n"))
    print(failure.value)


def test_unknown_model_fails(tmp_path):
    with pytest.raises(runner.RunError, match="ngspice reported") as failure:
        run_one(tmp_path, rc_deck(extra="d1 out 0 nomodel\n"))
    print(failure.value)


def test_unknown_command_fails(tmp_path):
    deck = rc_deck().replace(TRANSIENT, TRANSIENT + "\nnocommand 3")
    with pytest.raises(runner.RunError, match="no such command") as failure:
        run_one(tmp_path, deck)
    print(failure.value)


def test_writing_a_vector_that_does_not_exist_fails(tmp_path):
    deck = rc_deck().replace("v(out)", "v(nowhere)")
    with pytest.raises(runner.RunError, match="no writable vector") as failure:
        run_one(tmp_path, deck)
    print(failure.value)


def test_run_that_writes_no_raw_file_fails(tmp_path):
    deck = rc_deck().replace("RAW/run_0.raw", "RAW/elsewhere.raw")
    with pytest.raises(runner.RunError, match="0 raw files of the 1") as failure:
        run_one(tmp_path, deck)
    print(failure.value)


def test_runs_of_equal_names_are_refused(tmp_path):
    with pytest.raises(runner.RunError, match="share a name"):
        runner.simulate([runner.Run("rc", rc_deck()), runner.Run("rc", rc_deck(20e3))], tmp_path, jobs=1)


def test_one_broken_run_fails_the_batch_and_is_named(tmp_path):
    runs = [runner.Run("good", rc_deck()), runner.Run("broken", rc_deck(extra="r2 out\n"))]
    with pytest.raises(runner.RunError) as failure:
        runner.simulate(runs, tmp_path, jobs=2)
    print(failure.value)
    assert str(failure.value).startswith("broken:")
    assert "good" not in str(failure.value)


# the log and raw checks alone

COMPLETE_LOG = "No. of Data Rows : 3\nTotal elapsed time (seconds) = 0.01\n"


def test_check_refuses_a_missing_raw_file(tmp_path):
    with pytest.raises(runner.RunError, match="no raw file run_0.raw"):
        runner.check("rc", tmp_path, 0, COMPLETE_LOG, [tmp_path / "run_0.raw"])


def test_check_refuses_a_garbled_raw_file(tmp_path):
    raw = tmp_path / "run_0.raw"
    raw.write_bytes(b"Title: rc\nNo. Variables: x\n\x00\x17garbage")
    with pytest.raises(runner.RunError, match="can't read run_0.raw"):
        runner.check("rc", tmp_path, 0, COMPLETE_LOG, [raw])


def test_check_refuses_a_truncated_raw_file(rc, tmp_path):
    raw = tmp_path / "run_0.raw"
    raw.write_bytes((rc.folder / "run_0.raw").read_bytes()[:-100])
    with pytest.raises(runner.RunError, match="can't read run_0.raw"):
        runner.check("rc", tmp_path, 0, COMPLETE_LOG, [raw])


def test_check_refuses_a_log_that_ends_early(tmp_path):
    with pytest.raises(runner.RunError, match="ended before its control block"):
        runner.check("rc", tmp_path, 0, "No. of Data Rows : 3\n", [])


def test_check_refuses_a_nonzero_status(tmp_path):
    with pytest.raises(runner.RunError, match="status 1"):
        runner.check("rc", tmp_path, 1, COMPLETE_LOG, [])


def test_check_refuses_an_empty_log(tmp_path):
    with pytest.raises(runner.RunError):
        runner.check("rc", tmp_path, 0, "", [])


def test_check_names_the_failed_log_when_ngspice_stopped(tmp_path):
    (tmp_path / "run.fail").write_text("Error: Could not find include file x.sp\n")
    with pytest.raises(runner.RunError, match=r"run\.fail"):
        runner.check("rc", tmp_path, 1, (tmp_path / "run.fail").read_text(), [])
