"""Prediction of the preset's error from the couplings to its summing node"""

import pytest

from aloe_sizer import cli, extracted
from conftest import CASES

# CR2 of two 5 um units at the kit's low capacitance corner, by hand: side 5 um less 0.025 um of
# metal 3 bias plus 0.0455 um of tolerance, 1.778 fF/um2 and 0.03 fF/um of perimeter
UNIT_LOW_FF = 1.778 * 5.0205 ** 2 + 0.03 * 4 * 5.0205
CR2_LOW_F = 2 * UNIT_LOW_FF * 1e-15
VDD = 3.6


def _sections(tmp_path, one=(), two=()):
    """Copies of the two base sections with wiring lines (net, net, farads) added."""
    paths = []
    for number, wiring in (("1", one), ("2", two)):
        lines = (CASES / f"preset_section{number}.spice").read_text().splitlines()
        end = lines.index(".ends")
        added = [f"Cadded{index} {first} {second} {farads:.9e}" for index, (first, second, farads) in enumerate(wiring)]
        path = tmp_path / f"section{number}.spice"
        path.write_text("\n".join(lines[:end] + added + lines[end:]) + "\n")
        paths.append(path)
    return paths


def _check(paths):
    lines, passed = extracted.check_preset(paths, vdd=VDD, passives="low")
    print("\n".join(lines))
    return lines, passed


def _out_mv(lines, din):
    """The report's figure at out for one input; it prints 0.001 mV, so comparisons allow 0.0005 mV."""
    line = next(line for line in lines if line.startswith(f"out at din {din:+g} V"))
    return float(line.split(":")[1].split()[0])


def test_conditions_come_from_the_limits():
    assert extracted.preset_conditions() == (3.6, "low")


def test_unit_at_the_low_corner_against_the_hand_figure():
    assert extracted.mim_ff(5, 5, extracted.passive_coefficients("low")) == pytest.approx(UNIT_LOW_FF, rel=1e-9)


def test_base_sections_predict_nothing(tmp_path):
    lines, passed = _check(_sections(tmp_path))
    assert passed
    assert _out_mv(lines, 0.8) == 0.0 and _out_mv(lines, -0.8) == 0.0


def test_vo_to_x_in_section_1_against_the_hand_figure(tmp_path):
    # vo moves by -0.4 V at din +0.8 V, so 1 fF leaves +0.4 fC on CR2 and twice that, inverted, at out
    lines, passed = _check(_sections(tmp_path, one=[("vo", "x", 1e-15)]))
    section_one = 0.4e-15 / CR2_LOW_F * 1e3
    assert _out_mv(lines, 0.8) == pytest.approx(-2 * section_one, abs=5e-4)
    assert _out_mv(lines, -0.8) == pytest.approx(2 * section_one, abs=5e-4)
    assert abs(-2 * section_one) > 0.6 and not passed


@pytest.mark.parametrize("target_mv, ok", [(0.599, True), (0.601, False)])
def test_p1e_in_section_2_just_inside_and_just_past(tmp_path, target_mv, ok):
    farads = target_mv * 1e-3 * CR2_LOW_F / VDD
    lines, passed = _check(_sections(tmp_path, two=[("p1e", "x", farads)]))
    assert passed == ok
    assert _out_mv(lines, 0.8) == pytest.approx(-target_mv, abs=1e-6)
    assert lines[-1].endswith("within the bound" if ok else "over the bound")


def test_opposite_errors_in_the_two_sections_triple_at_out(tmp_path):
    # p1e rises and p1eb falls, so equal couplings give errors of opposite sign
    farads = 0.01e-15
    single = VDD * farads / CR2_LOW_F * 1e3
    lines, _ = _check(_sections(tmp_path, one=[("p1e", "x", farads)], two=[("p1eb", "x", farads)]))
    assert _out_mv(lines, 0.8) == pytest.approx(3 * single, abs=5e-4)
    lines, _ = _check(_sections(tmp_path, one=[("p1e", "x", farads)], two=[("p1e", "x", farads)]))
    assert _out_mv(lines, 0.8) == pytest.approx(single, abs=5e-4)


def test_a_matched_pair_cancels(tmp_path):
    lines, passed = _check(_sections(tmp_path, one=[("p1e", "x", 0.2e-15), ("p1eb", "x", 0.2e-15)],
                                     two=[("join", "b", 0.1e-15), ("joinb", "b", 0.1e-15)]))
    assert passed
    assert _out_mv(lines, 0.8) == pytest.approx(0.0, abs=1e-9)


def test_a_control_line_without_a_partner_counts(tmp_path):
    farads = 0.05e-15
    lines, passed = _check(_sections(tmp_path, one=[("preb", "c", farads)]))
    assert _out_mv(lines, 0.8) == pytest.approx(2 * VDD * farads / CR2_LOW_F * 1e3, abs=5e-4)
    assert not passed
    assert any(line.split()[:1] == ["preb"] for line in lines)


@pytest.mark.parametrize("control, worst", [("p1e", "+0.8"), ("p1eb", "-0.8")])
def test_worst_input_in_either_order(tmp_path, control, worst):
    # section 2's vo moves by +0.8 V at din +0.8 V; the control line adds the same charge to both inputs
    lines, _ = _check(_sections(tmp_path, two=[("vo", "c", 0.05e-15), (control, "x", 0.02e-15)]))
    plus, minus = _out_mv(lines, 0.8), _out_mv(lines, -0.8)
    assert abs(plus) != pytest.approx(abs(minus))
    assert lines[-1].startswith(f"worst: din {worst} V")
    assert abs(float(lines[-1].split(",")[1].split()[0])) == pytest.approx(max(abs(plus), abs(minus)))


def test_section_2_input_counts_and_section_1_input_does_not(tmp_path):
    lines, _ = _check(_sections(tmp_path, one=[("vi", "b", 1e-15)]))
    assert _out_mv(lines, 0.8) == 0.0
    lines, _ = _check(_sections(tmp_path, two=[("vi", "b", 1e-15)]))
    # section 2's input is section 1's output, -0.4 V at din +0.8 V
    assert _out_mv(lines, 0.8) == pytest.approx(0.4e-15 / CR2_LOW_F * 1e3, abs=5e-4)


def test_own_plates_and_still_nets_are_left_out(tmp_path):
    lines, passed = _check(_sections(tmp_path, one=[("a", "b", 1e-15), ("d", "c", 1e-15), ("t1", "x", 1e-15)],
                                     two=[("vdd", "x", 1e-15), ("az", "b", 1e-15), ("x", "xamp_d1", 1e-15)]))
    assert passed
    assert _out_mv(lines, 0.8) == 0.0


def test_a_and_d_follow_the_input_and_output(tmp_path):
    lines, _ = _check(_sections(tmp_path, one=[("a", "c", 1e-15)]))
    # a moves from vcm to vi, +0.8 V, in section 1
    assert _out_mv(lines, 0.8) == pytest.approx(-2 * -0.8e-15 / CR2_LOW_F * 1e3, abs=5e-4)
    lines, _ = _check(_sections(tmp_path, two=[("d", "b", 1e-15)]))
    assert _out_mv(lines, 0.8) == pytest.approx(-0.8e-15 / CR2_LOW_F * 1e3, abs=5e-4)


def test_missing_netlist_fails(tmp_path):
    one, _ = _sections(tmp_path)
    with pytest.raises(extracted.ExtractionError, match="can't read"):
        _check([one, tmp_path / "absent.spice"])


def test_garbled_netlist_fails(tmp_path):
    one, two = _sections(tmp_path)
    two.write_text(two.read_text().replace("C5 c d 5.5e-15", "C5 c d five"))
    with pytest.raises(extracted.ExtractionError, match="unparsed line"):
        _check([one, two])


def test_unknown_net_fails(tmp_path):
    with pytest.raises(extracted.ExtractionError, match="can't classify the nets clk"):
        _check(_sections(tmp_path, two=[("clk", "x", 1e-15)]))


def test_an_array_is_not_a_section(tmp_path):
    one, _ = _sections(tmp_path)
    with pytest.raises(extracted.ExtractionError, match="not an extracted section"):
        _check([one, CASES / "array_coupling_049.spice"])


def test_one_netlist_is_refused(tmp_path):
    one, _ = _sections(tmp_path)
    with pytest.raises(extracted.ExtractionError, match="the two sections"):
        _check([one])


def test_a_section_without_cr2_fails(tmp_path):
    one, two = _sections(tmp_path)
    two.write_text("\n".join(line for line in two.read_text().splitlines() if not line.startswith(("X4 ", "X5 "))) + "\n")
    with pytest.raises(extracted.ExtractionError, match="top plate on c"):
        _check([one, two])


def test_preset_command_exit_codes(tmp_path):
    for folder in ("good", "bad"):
        (tmp_path / folder).mkdir()
    good = [str(path) for path in _sections(tmp_path / "good")]
    assert cli.main(["check", "coupling", "--preset", *good]) == 0
    bad = [str(path) for path in _sections(tmp_path / "bad", one=[("preb", "x", 1e-15)])]
    assert cli.main(["check", "coupling", "--preset", *bad]) == 1
    assert cli.main(["check", "coupling", "--preset", bad[0], str(tmp_path / "absent.spice")]) == 1


def test_settled_value_keeps_what_normal_operation_leaves_on_b(tmp_path):
    # p1e to x and p1eb to b balance in the landing, but every period p1eb's charge on b reaches the
    # loop when S2 closes and is emptied into vcm after it opens
    farads = 0.05e-15
    lines, passed = _check(_sections(tmp_path, one=[("p1e", "x", farads), ("p1eb", "b", farads)]))
    assert _out_mv(lines, 0.8) == pytest.approx(-2 * -VDD * farads / CR2_LOW_F * 1e3, abs=5e-4)
    assert not passed
    assert any(line.split()[:1] == ["p1eb"] for line in lines[lines.index("    settled value, net to b, c"):])


def test_a_line_to_b_alone_lands_and_settles_alike(tmp_path):
    lines, passed = _check(_sections(tmp_path, one=[("p1eb", "b", 0.2e-15)], two=[("p2b", "c", 0.2e-15)]))
    assert passed
    assert _out_mv(lines, 0.8) == pytest.approx(0.0, abs=5e-4)


def test_a_pair_balanced_node_by_node_cancels_in_both(tmp_path):
    lines, passed = _check(_sections(tmp_path, two=[("p2", "b", 0.08e-15), ("p2b", "b", 0.08e-15),
                                                    ("p1e", "c", 0.04e-15), ("p1eb", "c", 0.04e-15)]))
    assert passed
    assert _out_mv(lines, 0.8) == pytest.approx(0.0, abs=5e-4)
