"""Checks on extracted capacitor arrays"""

import pytest

from aloe_sizer import apply, cli, derive, extracted, sizes
from conftest import CASES, ROOT, magic

RATIOS = ROOT / "sizes" / "scf_bump_ratios.toml"
HEADER = ".subckt scf_caparray{n} vi vo t1 t2 a b c d vss\n"


def _array(path, counts, wiring=(), number=1):
    """Write a synthetic extracted array with counts of C1, C2, CR1 and CR2 units and wiring lines."""
    lines = [f"* synthetic array {number}\n", HEADER.format(n=number)]
    index = 0
    for name, count in counts.items():
        top, bottom = extracted.PLATES[name]
        for _ in range(count):
            lines.append(f"X{index} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n")
            index += 1
    lines += [f"Cw{item} {first} {second} {farads:g}\n" for item, (first, second, farads) in enumerate(wiring)]
    lines.append(".ends\n")
    path.write_text("".join(lines))
    return path


def _sections(tmp_path, wiring_one=(), wiring_two=(), counts_one=None):
    one = _array(tmp_path / "one.spice", counts_one or {"C1": 50, "C2": 50, "CR1": 1, "CR2": 2}, wiring_one, 1)
    two = _array(tmp_path / "two.spice", {"C1": 50, "C2": 50, "CR1": 4, "CR2": 2}, wiring_two, 2)
    return [one, two]


# coupling

def test_coupling_049_passes():
    lines, passed = extracted.check_coupling(CASES / "array_coupling_049.spice")
    print("\n".join(lines))
    assert passed
    assert "largest: vi to b, 0.4900 fF" in lines[-1]


def test_coupling_051_fails():
    lines, passed = extracted.check_coupling(CASES / "array_coupling_051.spice")
    print("\n".join(lines))
    assert not passed
    assert "vi to b, 0.5100 fF, over the bound" in lines[-1]


def test_own_plates_are_not_couplings():
    found = extracted.couplings(extracted.read(CASES / "array_coupling_049.spice"))
    pairs = [(first, second) for first, second, _ in found]
    assert ("vi", "t1") not in pairs and ("a", "b") not in pairs and ("d", "c") not in pairs
    assert dict(((first, second), farads) for first, second, farads in found)[("a", "t1")] == pytest.approx(0.8e-16)


@pytest.mark.parametrize("farads, ok", [(0.49e-15, True), (0.51e-15, False)])
def test_t1_to_a_just_inside_and_just_past(tmp_path, farads, ok):
    path = tmp_path / "array.spice"
    path.write_text(HEADER.format(n=1) + f"Cw0 t1 a {farads:g}\nCw1 vi b 0.2e-15\n.ends\n")
    lines, passed = extracted.check_coupling(path)
    print("\n".join(lines))
    assert passed == ok
    assert lines[-1].startswith(f"  largest: a to t1, {farads * 1e15:.4f} fF")


def test_x_side_to_x_side_is_not_coupling(tmp_path):
    path = tmp_path / "array.spice"
    wiring = ["t1 t2 160e-15", "t1 b 4.5e-15", "t2 c 22e-15", "b c 0.4e-15", "vi b 0.1e-15"]
    path.write_text(HEADER.format(n=1) + "".join(f"Cw{n} {line}\n" for n, line in enumerate(wiring)) + ".ends\n")
    lines, passed = extracted.check_coupling(path)
    print("\n".join(lines))
    assert passed
    pairs = {frozenset((first, second)) for first, second, _ in extracted.couplings(extracted.read(path))}
    assert not pairs & {frozenset(pair) for pair in (("t1", "t2"), ("t1", "b"), ("t2", "c"), ("b", "c"))}
    assert "largest: vi to b, 0.1000 fF" in lines[-1]


def test_driven_plate_to_the_other_top_plate_is_part_of_the_capacitor(tmp_path):
    one, _ = _sections(tmp_path, [("vi", "t2", 40e-15), ("vo", "t1", 41e-15), ("a", "t2", 0.3e-15)])
    lines, passed = extracted.check_coupling(one)
    print("\n".join(lines))
    assert passed and "largest: a to t2, 0.3000 fF" in lines[-1]
    assert "vi to t2   40.0000 fF  part of C1" in "\n".join(lines)
    found = extracted.capacitors(extracted.read(one), extracted.kit_coefficients())
    assert found["C1"]["wiring_ff"] == pytest.approx(40.0)
    assert found["C2"]["wiring_ff"] == pytest.approx(41.0)
    assert found["CR1"]["wiring_ff"] == pytest.approx(0.3)


@pytest.mark.parametrize("order", [("vi c 0.3e-15", "d b 0.45e-15"), ("d b 0.45e-15", "vi c 0.3e-15")])
def test_largest_coupling_in_either_order(tmp_path, order):
    path = tmp_path / "array.spice"
    path.write_text(HEADER.format(n=1) + "".join(f"Cw{n} {line}\n" for n, line in enumerate(order)) + ".ends\n")
    first, second, farads = extracted.couplings(extracted.read(path))[0]
    assert (first, second, farads) == ("d", "b", pytest.approx(0.45e-15))


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(extracted.ExtractionError, match="can't read the extracted netlist"):
        extracted.check_coupling(tmp_path / "absent.spice")


def test_unparsed_line_fails(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text(HEADER.format(n=1) + "Cw0 a b 0.3e-15\nCw1 a b zero\n.ends\n")
    with pytest.raises(extracted.ExtractionError, match=r"array.spice:3: unparsed line"):
        extracted.check_coupling(path)


def test_unknown_element_fails(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text(HEADER.format(n=1) + "R0 a b 10\n.ends\n")
    with pytest.raises(extracted.ExtractionError, match="unparsed line"):
        extracted.check_coupling(path)


def test_unclassified_net_fails(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text(HEADER.format(n=1) + "Cw0 a a_120_35# 0.3e-15\n.ends\n")
    with pytest.raises(extracted.ExtractionError, match="can't classify the nets a_120_35#"):
        extracted.check_coupling(path)


def test_joined_top_plate_net_fails(tmp_path):
    # an array drawn with one x for both top plates, as before t1 and t2 were split
    path = tmp_path / "array.spice"
    path.write_text(".subckt scf_caparray1 vi vo x a b c d vss\nX0 x vi sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n"
                    "Cw0 a x 0.1e-15\n.ends\n")
    with pytest.raises(extracted.ExtractionError, match="can't classify the nets x$"):
        extracted.check_coupling(path)


def test_netlist_without_subcircuit_fails(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text("* nothing here\n")
    with pytest.raises(extracted.ExtractionError, match="no .subckt line"):
        extracted.check_coupling(path)


def test_coupling_command_exit_codes(capsys):
    assert cli.main(["check", "coupling", str(CASES / "array_coupling_049.spice")]) == 0
    assert cli.main(["check", "coupling", str(CASES / "array_coupling_049.spice"),
                     str(CASES / "array_coupling_051.spice")]) == 1
    assert "1 failed" in capsys.readouterr().out


# ratios

def test_unit_against_the_hand_calculation():
    # 2.00 fF/um2 and 0.19 fF/um on a side narrowed by the 0.025 um metal 3 bias
    hand = 2.00 * 4.975 ** 2 + 0.19 * 4 * 4.975
    assert extracted.mim_ff(5, 5, extracted.kit_coefficients()) == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("count, ok", [(50, True), (49, False), (51, False)])
def test_c1_within_one_percent_of_the_hand_calculation(tmp_path, count, ok):
    path = _array(tmp_path / "one.spice", {"C1": count, "C2": 50, "CR1": 1, "CR2": 2}, [("vi", "t1", 1.5e-15)])
    found = extracted.capacitors(extracted.read(path), extracted.kit_coefficients())
    hand = 50 * (2.00 * 4.975 ** 2 + 0.19 * 4 * 4.975) + 1.5
    print(f"C1 of {count} units: {found['C1']['total_ff']:.2f} fF against {hand:.2f} fF by hand")
    assert (abs(found["C1"]["total_ff"] / hand - 1) < 0.01) == ok


def test_drawn_ratios_pass(tmp_path):
    lines, passed = extracted.check_ratios(RATIOS, _sections(tmp_path))
    print("\n".join(lines))
    assert passed


def test_wiring_on_cr1_moves_the_gain_at_20hz(tmp_path):
    # the plan's figure is 0.115 dB per fF across a and b of section 1
    lines, passed = extracted.check_ratios(RATIOS, _sections(tmp_path, [("a", "b", 1e-15)]))
    print("\n".join(lines))
    error = float(lines[-1].split("worst ")[1].split(" dB")[0])
    assert error == pytest.approx(0.115, abs=0.01)
    assert "at 20 Hz" in lines[-1]


def test_driven_plate_to_x_counts_in_cr1(tmp_path):
    one, _ = _sections(tmp_path, [("a", "t1", 0.4e-15), ("a", "c", 0.1e-15), ("vi", "b", 0.3e-15)])
    found = extracted.capacitors(extracted.read(one), extracted.kit_coefficients())
    assert found["CR1"]["wiring_ff"] == pytest.approx(0.5)
    assert found["C1"]["wiring_ff"] == pytest.approx(0.3)


@pytest.mark.parametrize("farads, ok", [(0.86e-15, True), (0.862e-15, False)])
def test_cascade_bound_just_inside_and_just_past(tmp_path, farads, ok):
    _, passed = extracted.check_ratios(RATIOS, _sections(tmp_path, [("a", "b", farads)]))
    assert passed == ok


@pytest.mark.parametrize("first, second", [(("a", "b", 0.5e-15), ("d", "c", 0.0)), (("d", "c", 0.0), ("a", "b", 0.5e-15))])
def test_worst_section_in_either_order(tmp_path, first, second):
    one, two = _sections(tmp_path, [first], [second])
    lines, _ = extracted.check_ratios(RATIOS, [one, two])
    assert "at 20 Hz" in lines[-1]


def test_missing_unit_refused(tmp_path):
    with pytest.raises(extracted.ExtractionError, match="0 units|no MIM unit"):
        extracted.check_ratios(RATIOS, _sections(tmp_path, counts_one={"C1": 50, "C2": 50, "CR1": 0, "CR2": 2}))


def test_wrong_count_refused(tmp_path):
    with pytest.raises(extracted.ExtractionError, match="3 units of CR2 against 2"):
        extracted.check_ratios(RATIOS, _sections(tmp_path, counts_one={"C1": 50, "C2": 50, "CR1": 1, "CR2": 3}))


def test_reversed_plates_refused(tmp_path):
    one, two = _sections(tmp_path)
    one.write_text(one.read_text().replace("X100 b a", "X100 a b"))
    with pytest.raises(extracted.ExtractionError, match="no MIM unit with its top plate on b"):
        extracted.check_ratios(RATIOS, [one, two])


def test_garbled_ratios_file_refused(tmp_path):
    garbled = tmp_path / "ratios.toml"
    garbled.write_text("fc = [\n")
    with pytest.raises(extracted.ExtractionError, match="not a readable"):
        extracted.check_ratios(garbled, _sections(tmp_path))


def test_section_count_mismatch_refused(tmp_path):
    with pytest.raises(extracted.ExtractionError, match="2 sections against 1"):
        extracted.check_ratios(RATIOS, _sections(tmp_path)[:1])


def test_value_suffixes():
    assert extracted.value("2.5f") == pytest.approx(2.5e-15)
    assert extracted.value("1.2e-16") == pytest.approx(1.2e-16)
    assert extracted.value("3meg") == pytest.approx(3e6)
    with pytest.raises(ValueError):
        extracted.value("0.5 fF")
    assert derive.BOUND_DB == 0.1


# the committed array, drawn and extracted by Magic

def test_drawn_array_against_the_hand_calculation(tmp_path):
    read = sizes.read(ROOT / "sizes" / "scf_caparray1.toml")
    apply.apply(read, ROOT / "xschem", tmp_path / "build")
    folder = tmp_path / "build" / "layout"
    print("drawing and extracting scf_caparray1")
    for script in (ROOT / "layout" / "scf_caparray.tcl", CASES / "extract_scf_caparray.tcl"):
        run = magic(script, folder, "scf_caparray1")
        assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    found = extracted.capacitors(extracted.read(folder / "scf_caparray1_extracted.spice"), extracted.kit_coefficients())

    # 2.00 fF/um2 and 0.19 fF/um on a side narrowed by the 0.025 um metal 3 bias; 1 % catches one unit of 50
    side = read["C1"].w - 0.025
    unit = 2.00 * side ** 2 + 0.19 * 4 * side
    for name, units in (("C1", 50), ("C2", 50), ("CR1", 1), ("CR2", 2)):
        print(f"{name}: {found[name]['mim_ff']:.1f} fF drawn against {units * unit:.1f} fF by hand")
        assert found[name]["mim_ff"] == pytest.approx(units * unit, rel=0.01)


# coupling of a section, which holds x, the op-amp and the switches as well as the array

SECTION_HEADER = (".subckt scf_section1 vdd vss vcm vi vo ibias pd p1 p1b p2 p2b p1e p1eb join joinb preb hold holdb "
                  "az aze\nX0 xamp_o1 x xamp_tail vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 w=2 l=2\n"
                  "X1 b p1eb x vdd scf_unit_switch\n")


def _section(path, wiring):
    path.write_text(SECTION_HEADER + "".join(f"Cw{n} {line}\n" for n, line in enumerate(wiring)) + ".ends\n")
    return path


@pytest.mark.parametrize("farads, ok", [(0.49e-15, True), (0.51e-15, False)])
def test_section_a_to_x_just_inside_and_just_past(tmp_path, farads, ok):
    path = _section(tmp_path / "section.spice", [f"a x {farads:g}", "xamp_o1 x 2e-15", "p1 x 1e-15"])
    lines, passed = extracted.check_coupling(path)
    print("\n".join(lines))
    assert passed == ok
    assert lines[-1].startswith("  largest: a to x")


def test_section_output_to_x_is_part_of_c2(tmp_path):
    path = _section(tmp_path / "section.spice", ["vo x 0.6e-15", "vi x 0.7e-15", "d c 0.2e-15"])
    lines, passed = extracted.check_coupling(path)
    assert passed
    assert any("vo to x" in line and "part of C2" in line for line in lines)


def test_section_reads_instances_without_their_model_as_a_net(tmp_path):
    netlist = extracted.read(_section(tmp_path / "section.spice", ["a b 0.1e-15"]))
    assert "sky130_fd_pr__nfet_g5v0d10v5" not in netlist.nets
    assert "scf_unit_switch" not in netlist.nets
    assert {"xamp_o1", "xamp_tail", "p1eb"} <= netlist.nets


def test_section_unknown_net_fails(tmp_path):
    path = _section(tmp_path / "section.spice", ["a n_42 0.1e-15"])
    with pytest.raises(extracted.ExtractionError, match="can't classify the nets n_42"):
        extracted.check_coupling(path)


def test_array_does_not_take_section_nets(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text(HEADER.format(n=1) + "Cw0 a p1 0.1e-15\n.ends\n")
    with pytest.raises(extracted.ExtractionError, match="can't classify the nets p1"):
        extracted.check_coupling(path)
