"""Placement maps of the capacitor arrays"""

import pytest

from aloe_sizer import apply, cli, place, sizes
from conftest import CASES, ROOT, magic
from netlists import devices

MIM = "sky130_fd_pr__cap_mim_m3_1"
LETTERS = {"C1": "A", "C2": "B", "CR1": "R", "CR2": "S", "CD": "D"}


def _sections(name):
    return place.read_ratios(CASES / f"ratios_{name}.toml").sections


def _check_map(rows, counts):
    """Assert exact counts, a full dummy ring, dummies where the wires of b and c pass, and every
    centroid within half a pitch of the centre."""
    assert len({len(row) for row in rows}) == 1
    ring = rows[0] + rows[-1] + "".join(row[0] + row[-1] for row in rows)
    assert set(ring) == {"D"}
    _check_dummies(rows)
    for name, count in counts.items():
        assert sum(row.count(LETTERS[name]) for row in rows) == count, name
        east, north = place.centroid(rows, LETTERS[name])
        print(f"  {name}: {count} units, centroid {east:+.3f} east and {north:+.3f} north of the centre, in pitches")
        assert abs(east) <= 0.5 and abs(north) <= 0.5, name


def _check_dummies(rows):
    """The centre row holds only switched units and dummies, the middle column only dummies off
    the centre row, and the rows beside the centre row only dummies over the switched units."""
    middle_row, middle_column = len(rows) // 2, len(rows[0]) // 2
    centre = rows[middle_row]
    assert set(centre) <= {"R", "S", "D"}
    for number, row in enumerate(rows):
        if number != middle_row:
            assert row[middle_column] == "D", f"row {number} of the middle column holds {row[middle_column]}"
    switched = [column for column, mark in enumerate(centre) if mark in "RS"]
    for side in (-1, 1):
        beside = rows[middle_row + side][min(switched):max(switched) + 1]
        assert set(beside) == {"D"}, f"the row beside the centre row holds {beside} over the switched units"


# maps

def test_committed_ratios_place_both_sections():
    ratios = place.read_ratios(ROOT / "sizes" / "scf_bump_ratios.toml")
    for section in ratios.sections:
        print(f"placing section {section.number}: {section.counts}")
        _check_map(place.place(section.counts), section.counts)


@pytest.mark.parametrize("index", range(4))
def test_unequal_counts_in_both_orders(index):
    section = _sections("both_orders")[index]
    print(f"placing {section.counts}")
    rows = place.place(section.counts)
    _check_map(rows, section.counts)

    # switched units: in the centre row only, each flanked by dummies or its own kind
    middle = rows[len(rows) // 2]
    for row in rows[:len(rows) // 2] + rows[len(rows) // 2 + 1:]:
        assert "R" not in row and "S" not in row
    for west, mark, east in zip(middle, middle[1:], middle[2:]):
        if mark in "RS":
            assert west in ("D", mark) and east in ("D", mark)


def test_odd_count_takes_the_centre_cell():
    for counts in ({"C1": 50, "C2": 50, "CR1": 1, "CR2": 2}, {"C1": 50, "C2": 50, "CR1": 2, "CR2": 1}):
        rows = place.place(counts)
        odd = next(name for name, count in counts.items() if count % 2)
        assert rows[len(rows) // 2][len(rows[0]) // 2] == LETTERS[odd]


def test_even_counts_leave_a_dummy_at_the_centre():
    rows = place.place({"C1": 50, "C2": 50, "CR1": 4, "CR2": 2})
    assert rows[len(rows) // 2][len(rows[0]) // 2] == "D"


def test_centroid_of_a_hand_drawn_map():
    # A at (1, 1) and (3, 1) from the north-west corner of a 5 by 5 map: 0 east, 1 north
    rows = ["DDDDD", "DADAD", "DBBBD", "DDDDD", "DDDDD"]
    assert place.centroid(rows, "A") == (0.0, 1.0)
    assert place.centroid(rows, "B") == (0.0, 0.0)
    with pytest.raises(place.PlaceError, match="no R"):
        place.centroid(rows, "R")


# refusals

@pytest.mark.parametrize("name, words", [
    ("two_odd", "CR1, CR2 have odd counts"),
    ("negative", "at least one unit"),
    ("zero", "at least one unit"),
])
def test_counts_that_do_not_fit_refused(name, words):
    section = _sections(name)[0]
    print(f"placing {section.counts}, expecting a refusal")
    with pytest.raises(place.PlaceError, match=words):
        place.place(section.counts)


def test_array_just_inside_the_bound():
    section = _sections("bound_inside")[0]
    rows = place.place(section.counts)
    assert len(rows) == place.MAX_SIDE and len(rows[0]) == place.MAX_SIDE
    _check_map(rows, section.counts)


def test_array_just_past_the_bound_refused():
    with pytest.raises(place.PlaceError, match="need more than 19 by 19"):
        place.place(_sections("bound_past")[0].counts)


@pytest.mark.parametrize("value", [2.5, "2", True, None])
def test_count_that_is_not_a_whole_number_refused(value):
    with pytest.raises(place.PlaceError, match="whole number"):
        place.place({"C1": 50, "C2": 50, "CR1": value, "CR2": 2})


def test_garbled_ratios_file_refused():
    with pytest.raises(place.PlaceError, match="not a readable TOML file"):
        place.read_ratios(CASES / "ratios_garbled.toml")


def test_missing_ratios_file_refused(tmp_path):
    with pytest.raises(place.PlaceError, match="no such ratios file"):
        place.read_ratios(tmp_path / "absent.toml")


@pytest.mark.parametrize("text, words", [
    ("unit_um = 5.0\n", "needs a \\[\\[section\\]\\]"),
    ("unit_um = 5.0\n[[section]]\nc1_units = 50\nc2_units = 50\ncr1_units = 1\n", "no cr2_units"),
    ("unit_um = 0.0\n[[section]]\n", "unit_um must be a positive number"),
    ("unit_um = 31.0\n[[section]]\n", "outside the 2.0 to 30.0 um"),
])
def test_incomplete_ratios_file_refused(tmp_path, text, words):
    path = tmp_path / "ratios.toml"
    path.write_text(text)
    with pytest.raises(place.PlaceError, match=words):
        place.read_ratios(path)


def test_command_refuses_with_exit_1(tmp_path, capsys):
    for name in ("two_odd", "negative", "garbled"):
        print(f"aloe-sizer place on ratios_{name}.toml")
        assert cli.main(["place", str(CASES / f"ratios_{name}.toml"), "--output", str(tmp_path)]) == 1
        assert "aloe-sizer place:" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_section_without_a_cell_refused(tmp_path):
    with pytest.raises(place.PlaceError, match="scf_caparray3"):
        place.place_all(CASES / "ratios_both_orders.toml", tmp_path)
    assert not list(tmp_path.iterdir())


# generated sizes files

def test_committed_sizes_files_are_current(tmp_path, monkeypatch):
    print("aloe-sizer place on the committed ratios file")
    monkeypatch.chdir(ROOT)
    assert cli.main(["place", "--output", str(tmp_path)]) == 0
    for number in (1, 2):
        name = f"scf_caparray{number}.toml"
        committed = (ROOT / "sizes" / name).read_text()
        assert committed.startswith("# Generated by aloe-sizer place from sizes/scf_bump_ratios.toml")
        assert committed == (tmp_path / name).read_text()


def test_committed_sizes_files_read():
    side = place.read_ratios(ROOT / "sizes" / "scf_bump_ratios.toml").unit_um
    for number in (1, 2):
        read = sizes.read(ROOT / "sizes" / f"scf_caparray{number}.toml")
        counts = {name: read[name].count for name in LETTERS}
        print(f"scf_caparray{number}: {counts}, unit {side} um")
        _check_map(list(read.placement), counts)
        assert read["C1"] == sizes.Size(side, side, 50)


def _edited(tmp_path, old, new, count=1):
    text = (ROOT / "sizes" / "scf_caparray1.toml").read_text()
    assert old in text
    path = tmp_path / "scf_caparray1.toml"
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new, words", [
    ('"DABDDDDDBAD"', '"DBBDDDDDBAD"', "holds 49 of C1"),
    ('"DABDDDDDBAD"', '"AABDDDDDBDD"', "outer ring must be dummies"),
    ('"DABDDDDDBAD"', '"DABDDXDDBAD"', "unknown letters X"),
    ('"DABDDDDDBAD"', '"DABDDDDDBA"', "differ in length"),
    ("count = 84", "count = 83", "holds 84 of CD"),
    ("[placement]\nrows", "[placement]\ncolumns", "must be a \\[placement\\] table"),
])
def test_bad_map_refused(tmp_path, old, new, words):
    with pytest.raises(sizes.SizesError, match=words):
        sizes.read(_edited(tmp_path, old, new))


def test_missing_map_refused(tmp_path):
    text = (ROOT / "sizes" / "scf_caparray1.toml").read_text()
    path = tmp_path / "scf_caparray1.toml"
    path.write_text(text[:text.index("# north row first")])
    with pytest.raises(sizes.SizesError, match="placement"):
        sizes.read(path)


def test_map_on_a_cell_without_one_refused(sizes_case, tmp_path):
    path = sizes_case()
    path.write_text(path.read_text() + '\n[placement]\nrows = ["DDD", "DDD", "DDD"]\n')
    with pytest.raises(sizes.SizesError, match="unknown keys placement"):
        sizes.read(path)


def test_layout_parameters_carry_the_map():
    read = sizes.read(ROOT / "sizes" / "scf_caparray2.toml")
    text = apply.layout_parameters(read, read.path)
    assert "array set device_of {\n    A C1 B C2 R CR1 S CR2 D CD\n}" in text
    assert "set placement {\n    " + "\n    ".join(read.placement) + "\n}" in text


# layout

@pytest.mark.parametrize("number", [1, 2])
def test_layout_draws_the_map(tmp_path, number):
    """The small case puts CR1 = 1 and CR2 = 2 in its first array and the other order in its second."""
    written = place.place_all(CASES / "ratios_small.toml", tmp_path / "sizes")
    read = sizes.read(written[number - 1])
    apply.apply(read, ROOT / "xschem", tmp_path / "build")
    folder = tmp_path / "build" / "layout"
    print(f"drawing and extracting {read.cell} with {', '.join(f'{name} {size.count}' for name, size in read.devices.items())}")
    for script in (ROOT / "layout" / "scf_caparray.tcl", CASES / "extract_scf_caparray.tcl"):
        run = magic(script, folder, read.cell)
        assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    found = {}
    for _, nets, size in devices((folder / f"{read.cell}_extracted.spice").read_text(), MIM):
        assert size == {"w": 5.0, "l": 5.0}
        found[tuple(nets)] = found.get(tuple(nets), 0) + 1
    wanted = {("t1", "vi"): read["C1"].count, ("t2", "vo"): read["C2"].count, ("b", "a"): read["CR1"].count,
              ("c", "d"): read["CR2"].count, ("vss", "vss"): read["CD"].count}
    assert found == wanted


def test_layout_without_a_map_refused(tmp_path):
    read = sizes.read(ROOT / "sizes" / "scf_caparray1.toml")
    apply.apply(read, ROOT / "xschem", tmp_path / "build")
    folder = tmp_path / "build" / "layout"
    parameters = folder / "scf_caparray1_sizes.tcl"
    text = parameters.read_text()
    parameters.write_text(text[:text.index("array set device_of")])
    run = magic(ROOT / "layout" / "scf_caparray.tcl", folder, "scf_caparray1")
    assert run.returncode != 0 and "no placement map" in run.stdout + run.stderr
    assert not (folder / "scf_caparray1.mag").exists()


def test_layout_with_a_unit_under_the_wires_refused(tmp_path):
    path = _edited(tmp_path, '"DBABADABABD"', '"DBABDAABABD"')
    read = sizes.read(path)
    apply.apply(read, ROOT / "xschem", tmp_path / "build")
    folder = tmp_path / "build" / "layout"
    print("drawing scf_caparray1 with a unit of C1 in the middle column, expecting a refusal")
    run = magic(ROOT / "layout" / "scf_caparray.tcl", folder, "scf_caparray1")
    assert run.returncode != 0 and "middle column holds C1" in run.stdout + run.stderr
    assert not (folder / "scf_caparray1.mag").exists()


def test_layout_with_crossing_runs_refused(tmp_path):
    """A centre row with CR1 outside CR2, the reverse of what place writes, whose runs of c
    would have to cross the lane of b."""
    rows = ["DDDDDDDDDDD", "DABABDBABAD", "DBDDDDDDDAD", "DDRDSDSDRDD", "DBDDDDDDDAD", "DABABDBABAD", "DDDDDDDDDDD"]
    counts = {name: sum(row.count(mark) for row in rows) for name, mark in LETTERS.items()}
    text = 'kit = "sky130"\ncell = "scf_caparray1"\n'
    for name, count in counts.items():
        text += f"\n[device.{name}]\nw = 5.0\nl = 5.0\ncount = {count}\n"
    text += "\n[placement]\nrows = [\n" + "".join(f'    "{row}",\n' for row in rows) + "]\n"
    path = tmp_path / "scf_caparray1.toml"
    path.write_text(text)
    read = sizes.read(path)
    apply.apply(read, ROOT / "xschem", tmp_path / "build")
    folder = tmp_path / "build" / "layout"
    print("drawing scf_caparray1 with CR1 outside CR2 in the centre row, expecting a refusal")
    run = magic(ROOT / "layout" / "scf_caparray.tcl", folder, "scf_caparray1")
    assert run.returncode != 0 and "would cross the lane of b" in run.stdout + run.stderr
    assert not (folder / "scf_caparray1.mag").exists()
