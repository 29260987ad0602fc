"""Release bench with the couplings to the summing node cancelled: netlist edits and figures"""

import numpy as np
import pytest

from conftest import CASES
from figures import bench_script
from test_sections import modes, release_record

cancel = bench_script("section_cancel")
COUNTS = {"1": {"C1": 50, "C2": 50, "CR1": 1, "CR2": 2}, "2": {"C1": 50, "C2": 50, "CR1": 4, "CR2": 2}}


def _netlist(extra_one=(), extra_two=()):
    """Both base sections of the preset's tests in one netlist, with wiring lines added."""
    parts = []
    for number, extra in (("1", extra_one), ("2", extra_two)):
        lines = (CASES / f"preset_section{number}.spice").read_text().splitlines()
        end = lines.index(".ends")
        parts += lines[:end] + [f"Cadded{index} {line}" for index, line in enumerate(extra)] + [f".ends scf_section{number}"]
    return "\n".join(parts) + "\n"


def test_cancelling_lines_negate_the_wiring_and_leave_the_own_plates(tmp_path):
    text = _netlist(["vo x 0.42e-15", "vo c 0.26e-15", "p1e x 0.2e-15", "b vi 0.1e-15"])
    netlists = cancel.cells(text, tmp_path)
    lines = cancel.negative_capacitors(netlists["1"], cancel.SIGNALS)
    print("\n".join(lines))
    assert "ccancel_vo_x vo x -4.200000e-16" in lines
    assert "ccancel_vo_c vo c -2.600000e-16" in lines
    assert "ccancel_vi_b vi b -1.000000e-16" in lines
    assert not any(line.startswith(("ccancel_a_b", "ccancel_d_c", "ccancel_p1e")) for line in lines)
    assert any(line.startswith("ccancel_p1e_x") for line in cancel.negative_capacitors(netlists["1"], cancel.CONTROLS))


def test_variant_places_the_lines_inside_their_own_section(tmp_path):
    text = _netlist(["vo x 0.42e-15"], ["p1eb b 0.05e-15"])
    netlists = cancel.cells(text, tmp_path)
    edited, count = cancel.variant(text, netlists, cancel.SIGNALS + cancel.CONTROLS)
    assert count == 2
    one, two = edited.split(".ends scf_section1")
    assert "ccancel_vo_x" in one and "ccancel_p1eb_b" not in one
    assert "ccancel_p1eb_b p1eb b -5.000000e-17" in two
    assert cancel.variant(text, netlists, ())[1] == 0


def test_missing_section_fails(tmp_path):
    text = _netlist().split(".ends scf_section1")[0] + ".ends scf_section1\n"
    with pytest.raises(SystemExit, match="no subcircuit scf_section2"):
        cancel.cells(text, tmp_path)


def test_garbled_section_fails(tmp_path):
    with pytest.raises(SystemExit, match="unparsed line"):
        cancel.cells(_netlist(extra_two=["vo x lots"]), tmp_path)


def test_deck_sets_the_input_and_the_run_length():
    text = cancel.deck("header.spice", "cells.spice", -0.8)
    assert "din=-0.8 " in text and "din=0.8 " not in text
    assert f".param periods={cancel.PERIODS}\n" in text and ".param periods=60" not in text
    assert "v(xone.xamp_store_out)" in text and "xamp.store" not in text
    assert text.splitlines()[1:3] == [".include header.spice", ".include cells.spice"]


@pytest.mark.parametrize("change, message", [(("din=0.8 ", "dinput=0.8 "), "sets din 0 times"),
                                             ((".param periods=60", ".param periods=60\n.param periods=60"), "sets periods 2 times")])
def test_deck_refuses_a_changed_release_bench(tmp_path, monkeypatch, change, message):
    deck = tmp_path / "section_release.sp"
    deck.write_text(cancel.DECK.read_text().replace(*change, 1))
    monkeypatch.setattr(cancel, "DECK", deck)
    with pytest.raises(SystemExit, match=message):
        cancel.deck("header.spice", "cells.spice", 0.8)


def test_release_errors_are_the_first_samples_against_the_fit(tmp_path):
    count = cancel.PERIODS
    one = modes(1.25, -1.5e-3, 0.0, count=count)
    two = modes(2.05, 0.7e-3, 1e-4, count=count)
    found = cancel.release_errors(cancel.read_release(release_record(tmp_path / "release.txt", one, two)), COUNTS)
    assert found["1"] == pytest.approx(-1.5e-3, abs=1e-6)
    assert found["out"] == pytest.approx(0.7e-3, abs=1e-6)


def test_release_errors_of_a_short_run_fail(tmp_path):
    count = cancel.PERIODS - 4
    one = modes(1.25, -1.5e-3, 0.0, count=count)
    record = cancel.read_release(release_record(tmp_path / "release.txt", one, one))
    with pytest.raises(SystemExit, match="fewer than"):
        cancel.release_errors(record, COUNTS)


def test_hand_figure_of_the_vo_probe(tmp_path):
    # vo moves by -0.4 V at din +0.8 V, so 1 fF from vo to x leaves +0.4 fC on CR2 (two 53.28 fF units)
    netlists = cancel.cells(_netlist(["vo x 0.3e-15", "p1e x 0.5e-15"]), tmp_path)
    probe = cancel.probed(cancel.sections_of(netlists), dict(cancel.PROBES[0][1]))
    assert probe[0].wiring == {"vo": 1e-15} and probe[1].wiring == {} and probe[0].split == {}
    one, _ = cancel.extracted.section_error(probe[0], 0.8, False, 3.3)
    assert one == pytest.approx(0.4e-15 / (2 * 53.28225e-15), rel=1e-4)


def test_edge_probes_meet_at_out_with_opposite_sense(tmp_path):
    # p1e rises in section 1 and p1eb falls in section 2, so out = e2 - 2 e1 = 3 e2
    netlists = cancel.cells(_netlist(), tmp_path)
    probe = cancel.probed(cancel.sections_of(netlists), dict(cancel.PROBES[1][1]))
    _, out = cancel.extracted.preset_errors(probe, 0.8, 3.3)
    assert out == pytest.approx(3 * 3.3 * 0.3e-15 / (2 * 53.28225e-15), rel=1e-4)


def test_probes_sit_inside_their_sections(tmp_path):
    edited = cancel.with_probes(_netlist(), dict(cancel.PROBES[1][1]))
    one, two = edited.split(".ends scf_section1")
    assert "cprobe_p1e_x p1e x 3.000000e-16" in one and "cprobe_p1eb" not in one
    assert "cprobe_p1eb_x p1eb x 3.000000e-16" in two


def test_settled_probe_balances_the_landing_and_moves_the_settled_value(tmp_path):
    # the landing sees p1e and p1eb equally; normal operation keeps p1eb's charge on b every period
    netlists = cancel.cells(_netlist(), tmp_path)
    probe = cancel.probed(cancel.sections_of(netlists), dict(cancel.PROBES[2][1]))
    assert probe[0].wiring == {"p1e": 0.3e-15, "p1eb": 0.3e-15} and probe[0].split == {"p1eb": 0.3e-15}
    one, shares = cancel.extracted.section_error(probe[0], 0.8, False, 3.3)
    assert shares["p1e"] + shares["p1eb"] == pytest.approx(0.0, abs=1e-12)
    assert one == pytest.approx(-3.3 * 0.3e-15 / (2 * 53.28225e-15), rel=1e-4)
