"""Sizes file reader"""

import pytest

from aloe_sizer import kit, sizes
from conftest import CASES, ROOT


def test_committed_sizes_read():
    read = sizes.read(ROOT / "sizes" / "scf_opamp.toml")
    assert read.cell == "scf_opamp"
    assert read["M5"].count % 2 == 0 and read["M5"].count >= 2


def test_base_case_reads(sizes_case):
    read = sizes.read(sizes_case())
    assert read["M1"] == sizes.Size(4.0, 2.0)
    assert read["M7"].count == 4
    assert read["C1"] == sizes.Size(25.0, 25.0)


def test_missing_file_refused(tmp_path):
    with pytest.raises(sizes.SizesError, match="no such sizes file"):
        sizes.read(tmp_path / "absent.toml")


def test_garbled_file_refused():
    with pytest.raises(sizes.SizesError, match="not a readable TOML file"):
        sizes.read(CASES / "sizes_garbled.toml")


def test_binary_file_refused(tmp_path):
    path = tmp_path / "binary.toml"
    path.write_bytes(b"\xff\xfe\x00kit")
    with pytest.raises(sizes.SizesError, match="not a readable TOML file"):
        sizes.read(path)


@pytest.mark.parametrize("key, value, words", [
    ("w", -1.0, "above zero"),
    ("w", 0.0, "above zero"),
    ("l", 0, "above zero"),
    ("l", -2.0, "above zero"),
    ("w", "4u", "must be a number"),
    ("w", True, "must be a number"),
])
def test_bad_size_refused(sizes_case, key, value, words):
    with pytest.raises(sizes.SizesError, match=words):
        sizes.read(sizes_case({"M2": {key: value}}))


@pytest.mark.parametrize("count", [1, 3, 5, 0, -2])
def test_odd_single_or_empty_tail_refused(sizes_case, count):
    with pytest.raises(sizes.SizesError, match="count"):
        sizes.read(sizes_case({"M5": {"count": count}}))


@pytest.mark.parametrize("count", [2, 4, 6])
def test_even_tail_accepted(sizes_case, count):
    assert sizes.read(sizes_case({"M5": {"count": count}}))["M5"].count == count


def test_fractional_count_refused(sizes_case):
    with pytest.raises(sizes.SizesError, match="whole number"):
        sizes.read(sizes_case({"M7": {"count": 2.0}}))


def test_count_on_single_device_refused(sizes_case):
    with pytest.raises(sizes.SizesError, match="takes only"):
        sizes.read(sizes_case({"M1": {"count": 2}}))


def test_short_nfet_refused_just_past_the_limit(sizes_case):
    with pytest.raises(sizes.SizesError, match="holds off the supply"):
        sizes.read(sizes_case({"M9": {"l": 0.99}}))
    assert sizes.read(sizes_case({"M9": {"l": 1.0}}))["M9"].l == 1.0


def test_short_pfet_accepted(sizes_case):
    assert sizes.read(sizes_case({"M10": {"l": 0.5}}))["M10"].l == 0.5


def test_below_kit_minimum_refused(sizes_case):
    with pytest.raises(sizes.SizesError, match="kit's range"):
        sizes.read(sizes_case({"M4": {"w": 0.41}}))
    with pytest.raises(sizes.SizesError, match="kit's range"):
        sizes.read(sizes_case({"C1": {"w": 30.1}}))


def test_missing_device_refused(sizes_case):
    with pytest.raises(sizes.SizesError, match="no sizes for M6"):
        sizes.read(sizes_case({"M6": None}))


def test_unknown_device_refused(sizes_case):
    with pytest.raises(sizes.SizesError, match="has no device M99"):
        sizes.read(sizes_case({"M99": {"w": 1.0, "l": 1.0}}))


def test_unknown_kit_refused(sizes_case):
    with pytest.raises(sizes.SizesError, match="nokit"):
        sizes.read(sizes_case(kit="nokit"))


def test_unknown_kit_name_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_folder("nokit")


def test_kit_without_pdk_root_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_folder("sky130")


def test_kit_not_installed_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not installed"):
        kit.kit_folder("sky130")


# nulling input of the auto-zero

@pytest.mark.parametrize("count, ok", [(1, False), (3, False), (2, True), (4, True)])
def test_nulling_tail_must_halve(sizes_case, count, ok):
    path = sizes_case({"M16": {"count": count}})
    if ok:
        assert sizes.read(path)["M16"].count == count
    else:
        with pytest.raises(sizes.SizesError, match="must be even and at least 2"):
            sizes.read(path)


@pytest.mark.parametrize("side, ok", [(1.99, False), (2.0, True), (30.0, True), (30.01, False)])
def test_store_within_the_kit_range(sizes_case, side, ok):
    path = sizes_case({"C2": {"w": side}})
    if ok:
        assert sizes.read(path)["C2"].w == side
    else:
        with pytest.raises(sizes.SizesError, match="outside the kit's range"):
            sizes.read(path)


@pytest.mark.parametrize("device", ["M14", "M16", "C3", "M24", "M29"])
def test_missing_nulling_device_refused(sizes_case, device):
    with pytest.raises(sizes.SizesError, match=f"no sizes for {device}"):
        sizes.read(sizes_case({device: None}))
