"""Switch cells"""

import os
import re
import shutil
import subprocess

import pytest

from aloe_sizer import cells, sizes
from conftest import CASES, ROOT
from figures import FigureError, build_netlists, figure, read_values, simulate
from netlists import devices

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
SWITCHES = ["scf_tgate", "scf_xswitch", "scf_xswitch_s2", "scf_xswitch_hold", "scf_xswitch_top"]
X_SIDE = SWITCHES[1:]
DUMMIED = SWITCHES[2:]
EPSILON_OX = 3.9 * 8.854e-12
VDD_TT = 3.3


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


def _closed_pfet(width, length, folder):
    """Threshold of the closed switch at vcm, and toxe and cgso of the kit's model card at tt."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    deck = folder / "closed.sp"
    deck.write_text(f"""* closed x-side switch at vcm
.lib {library} tt
.temp 27
vdd vdd 0 {VDD_TT}
vcm cm 0 {VDD_TT / 2}
xm cm 0 cm vdd {PFET} w={width} l={length}
.control
op
print @m.xm.m{PFET}[vth]
showmod m.xm.m{PFET} : toxe cgso
.endc
.end
""")
    print(f"running ngspice on {deck}")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    found = {}
    for key, pattern in (("vth", r"\[vth\] = (\S+)"), ("toxe", r"^\s*toxe\s+(\S+)"), ("cgso", r"^\s*cgso\s+(\S+)")):
        match = re.search(pattern, run.stdout, re.M)
        if match is None:
            pytest.fail(f"ngspice printed no {key}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        found[key] = float(match[1])
    return found


def test_x_switch_charge_matches_hand_calculation(tmp_path):
    build_netlists(["scf_xswitch"])
    simulated = figure(simulate("switch_x", tmp_path / "sim"), "xswitch_qinj", "tt")

    # Half the channel charge and the whole overlap charge of the gate swing reach x
    size = sizes.read(ROOT / "sizes" / "scf_xswitch.toml")["MP"]
    model = _closed_pfet(size.w, size.l, tmp_path)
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
        "with an ideal vcm and 100 fF on x, half of the hold's charge reaches x, not the 36 % to 38 % of the "
        "study in the section, so the W 0.42 dummy leaves 0.30 fC of 1.09 fC at tt"))),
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
