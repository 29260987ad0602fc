"""Switch cells"""

import pytest

from aloe_sizer import cells, sizes
from conftest import CASES, ROOT
from figures import EPSILON_OX, PFET, VDD_TT, FigureError, build_netlists, closed_pfet, figure, read_values, simulate
from netlists import devices

SWITCHES = ["scf_tgate", "scf_xswitch", "scf_xswitch_s2", "scf_xswitch_hold", "scf_xswitch_top"]
X_SIDE = SWITCHES[1:]
DUMMIED = SWITCHES[2:]


@pytest.fixture(scope="module")
def netlists():
    build_netlists(SWITCHES)
    return {cell: (ROOT / "build" / "xschem" / f"{cell}.spice").read_text() for cell in SWITCHES}


@pytest.fixture(scope="module")
def dummied_tt(tmp_path_factory):
    build_netlists(DUMMIED)
    return simulate("switch_xd", tmp_path_factory.mktemp("switch_xd"))


@pytest.mark.parametrize("cell", SWITCHES)
def test_committed_switch_sizes_read(cell):
    read = sizes.read(ROOT / "sizes" / f"{cell}.toml")
    print(f"{cell}: {read.devices}")
    assert read.cell == cell
    assert cells.template(cell) in ("scf_tgate", "scf_xswitch", "scf_xswitchd")


def test_only_the_tgate_has_an_nfet_and_it_may_be_short():
    for cell in SWITCHES:
        nfets = [device for device in cells.CELLS[cell] if device.kind == cells.NFET]
        print(f"{cell}: nfets {[device.name for device in nfets]}")
        assert [device.name for device in nfets] == (["MN"] if cell == "scf_tgate" else [])
        assert not any(device.holds_supply for device in nfets)
    assert sizes.read(ROOT / "sizes" / "scf_tgate.toml")["MN"].l == 0.5


@pytest.mark.parametrize("cell", X_SIDE)
def test_x_side_pfets_sit_in_the_well_at_vdd(netlists, cell):
    found = devices(netlists[cell], PFET)
    print(f"{cell}: {found}")
    assert found, f"{cell} has no pfet"
    for name, nets, _ in found:
        assert nets[3] == "vdd", f"{name} of {cell} has its well on {nets[3]}"
    switch = [nets for name, nets, _ in found if name == "XMP"]
    assert switch and switch[0][1] == "onb" and sorted([switch[0][0], switch[0][2]]) == ["x", "y"]


@pytest.mark.parametrize("cell", DUMMIED)
def test_dummy_sits_on_x_with_the_complementary_phase(netlists, cell):
    dummy = [(nets, parameters) for name, nets, parameters in devices(netlists[cell], PFET) if name == "XMD"]
    assert len(dummy) == 1
    nets, parameters = dummy[0]
    print(f"{cell}: dummy on {nets}, {parameters}")
    assert nets[:3] == ["x", "on", "x"]
    assert parameters["w"] == sizes.read(ROOT / "sizes" / f"{cell}.toml")["MD"].w


def test_x_switch_charge_matches_hand_calculation(tmp_path):
    build_netlists(["scf_xswitch"])
    simulated = figure(simulate("switch_x", tmp_path / "sim"), "xswitch_qinj", "tt")

    # Half the channel charge and the whole overlap charge of the gate swing reach x
    size = sizes.read(ROOT / "sizes" / "scf_xswitch.toml")["MP"]
    model = closed_pfet(size.w, size.l, tmp_path)
    oxide = EPSILON_OX / model["toxe"]
    area = size.w * size.l * 1e-12
    overdrive = VDD_TT / 2 - abs(model["vth"])
    channel = oxide * area * overdrive
    overlap = model["cgso"] * size.w * 1e-6 * VDD_TT
    hand = 1e15 * (channel / 2 + overlap)
    print(f"Cox {oxide * 1e3:.3f} fF/um2, overdrive {overdrive:.3f} V, channel {channel * 1e15:.3f} fC, "
          f"overlap {overlap * 1e15:.3f} fC; hand {hand:.3f} fC, simulated {simulated:.3f} fC")
    assert simulated == pytest.approx(hand, rel=0.15)


# A residual of a tenth of a switch's charge, about 0.1 fC, is about 0.9 mV at out in the preset's first p1.
@pytest.mark.parametrize("cell, far_end", [
    ("s2", "cap"),
    pytest.param("hold", "vcm", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss aloe:test:hold_dummy: with an ideal vcm and 100 fF on x, half of the hold's charge reaches x, "
        "not the 36 % to 38 % of the study in the section, so the W 0.42 dummy leaves 0.30 fC of 1.09 fC at tt; "
        "the release sweep keeps 0.42 um, because every wider dummy moves ff_hot further from zero"))),
])
def test_dummy_cancels_the_charge_on_x(dummied_tt, cell, far_end):
    suffix = "" if far_end == "cap" else "_vcm"
    name = f"xswitch_{cell}_qinj{suffix}"
    pair = figure(dummied_tt, name, "tt")
    alone = figure(dummied_tt, f"{name}_alone", "tt")
    print(f"{cell}, far end on {far_end}: pair {pair:.4f} fC, switch alone {alone:.4f} fC")
    assert alone > 0.5
    assert abs(pair) <= 0.1 * alone


def test_values_reader_takes_a_good_file():
    values = read_values(CASES / "values_good.csv")
    assert figure(values, "xswitch_qinj", "tt") == pytest.approx(0.92761)
    assert figure(values, "xswitch_qinj", "ff_hot") == pytest.approx(1.4139)


@pytest.mark.parametrize("case, words", [
    ("values_garbled.csv", "not a number"),
    ("values_short.csv", "needs a row"),
    ("values_header.csv", "header"),
    ("values_nan.csv", "finite"),
    ("values_absent.csv", "no values file"),
])
def test_values_reader_refuses_bad_files(case, words):
    with pytest.raises(FigureError, match=words):
        read_values(CASES / case)


def test_missing_row_fails():
    with pytest.raises(FigureError, match="no value at ss_cold"):
        figure(read_values(CASES / "values_good.csv"), "xswitch_qinj", "ss_cold")
