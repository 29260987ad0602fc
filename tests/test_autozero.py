"""Auto-zero of scf_opamp"""

import re

import pytest

from aloe_sizer import kit, sizes
from conftest import ROOT
from figures import EPSILON_OX, LIBRARY, VDD_TT, FigureError, bench_script, build_netlists, closed_pfet, ngspice, printed

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
BENCH = ROOT / "benches" / "opamp_az.sp"
SIZES = ROOT / "sizes" / "scf_opamp.toml"
RANGE = bench_script("opamp_azrange")


def subcircuit(text):
    """The schematic netlist of scf_opamp as a subcircuit that a deck can include."""
    text, opened = re.subn(r"^\*\*\.subckt ", ".subckt ", text, flags=re.M)
    text, closed = re.subn(r"^\*\*\.ends", ".ends", text, flags=re.M)
    if (opened, closed) != (1, 1):
        raise FigureError(f"the netlist has {opened} subckt and {closed} ends lines, not one of each")
    return text


def widened(text, device, width):
    """The netlist with one device's width set."""
    text, count = re.subn(rf"^(X{device} .*?) W=\S+", rf"\g<1> W={width}", text, flags=re.M)
    if count != 1:
        raise FigureError(f"the netlist has {count} lines of X{device}")
    return text


def circuit():
    """The nulling bench's circuit, without its title and control block."""
    lines = BENCH.read_text().splitlines()[1:]
    if ".control" not in lines:
        raise FigureError(f"{BENCH} has no control block")
    return "\n".join(lines[:lines.index(".control")])


def residual_mv(netlist, folder, name):
    """Residual offset at tt after the nulling bench's 44 us phase, from the range script's deck on one netlist."""
    (folder / f"{name}.spice").write_text(netlist)
    header = folder / f"{name}_header.spice"
    header.write_text(f".lib {LIBRARY} tt\n.temp 27\n.param vdd={VDD_TT}\n")
    deck = folder / f"{name}.sp"
    deck.write_text(RANGE.deck(header, f"{name}.spice", circuit(), 0.0))
    return printed(ngspice(deck, folder), "res_mv")


def transconductances(netlist, folder):
    """Transconductances of the nulling pair and the input pair, buffer at vcm with the stores held there."""
    (folder / "op.spice").write_text(netlist)
    deck = folder / "op.sp"
    deck.write_text(f"""* scf_opamp operating point with the stores at vcm
.lib {LIBRARY} tt
.temp 27
.include op.spice
vdd vdd 0 {VDD_TT}
vcm cm 0 {VDD_TT / 2}
ib vdd bias 0.25u
xamp vdd 0 cm out out bias 0 cm 0 0 scf_opamp
vsa xamp.store_out cm 0
vsb xamp.store_cm cm 0
.control
op
let gm_null = @m.xamp.xm14.m{NFET}[gm]
let gm_main = @m.xamp.xm1.m{NFET}[gm]
print gm_null gm_main
.endc
.end
""")
    text = ngspice(deck, folder)
    return printed(text, "gm_null"), printed(text, "gm_main")


@pytest.fixture(scope="module")
def opamp_netlist():
    build_netlists(["scf_opamp"])
    return subcircuit((ROOT / "build" / "xschem" / "scf_opamp.spice").read_text())


@pytest.fixture(scope="module")
def base_residual(opamp_netlist, tmp_path_factory):
    return residual_mv(opamp_netlist, tmp_path_factory.mktemp("base"), "base")


def injected(extra_width, folder):
    """Charge that extra width on a storage pfet injects, and the capacitance of its store.

    Half the extra channel charge and the whole overlap charge of the gate swing reach the store, as in
    the x-side switch's hand calculation, and the nulling pair's gate adds two thirds of its oxide
    capacitance to the store."""
    read = sizes.read(SIZES)
    switch, pair, store = read["M17"], read["M14"], read["C2"]
    model = closed_pfet(switch.w, switch.l, folder)
    oxide = EPSILON_OX / model["toxe"]
    overdrive = VDD_TT / 2 - abs(model["vth"])
    width = extra_width * 1e-6
    charge = oxide * width * switch.l * 1e-6 * overdrive / 2 + model["cgso"] * width * VDD_TT
    capacitance = kit.mim_unit_ff(store.w) * 1e-15 + 2 / 3 * oxide * pair.w * pair.l * 1e-12
    return charge, capacitance


@pytest.mark.parametrize("wide, narrow, sign", [("M17", "M18", -1), ("M18", "M17", 1)])
def test_twin_injection_matches_hand_calculation(opamp_netlist, base_residual, tmp_path, wide, narrow, sign):
    read = sizes.read(SIZES)
    assert read[wide].w == read[narrow].w
    width = 2 * read[wide].w
    netlist = widened(opamp_netlist, wide, width)
    simulated = residual_mv(netlist, tmp_path, f"{wide.lower()}_wide") - base_residual

    # Scale the store's step by the transconductance ratio; a rise of store_out acts as a rise of inn
    charge, capacitance = injected(width - read[wide].w, tmp_path)
    gm_null, gm_main = transconductances(opamp_netlist, tmp_path)
    hand = sign * 1000 * charge / capacitance * gm_null / gm_main
    print(f"{wide} at {width} um, {narrow} at {read[narrow].w} um: charge {charge * 1e15:.3f} fC on "
          f"{capacitance * 1e15:.1f} fF, gm ratio {gm_null / gm_main:.3f}; hand {hand:+.4f} mV, "
          f"simulated {simulated:+.4f} mV (base {base_residual:+.5f} mV)")
    assert simulated == pytest.approx(hand, rel=0.35)


def test_subcircuit_needs_one_header():
    with pytest.raises(FigureError, match="0 subckt"):
        subcircuit("XM1 a b c d model\n**.ends\n")


def test_widening_needs_the_device():
    with pytest.raises(FigureError, match="0 lines of XM99"):
        widened("XM1 a b c d model L=1 W=2\n", "M99", 3)
