"""Loop bench of the sections: netlist edits, figures, and the loops against hand calculations"""

import math
import os
import subprocess

import pytest

from aloe_sizer import kit, sizes, spice
from conftest import ROOT
from figures import bench_script, build_netlists, figure, simulate
from test_autozero import subcircuit, transconductances

loop = bench_script("section_loop")
post = bench_script("section_post")

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# a flat section as the extraction writes it, and the same section as the schematic nests it
FLAT = f""".subckt scf_section1 vdd vss x_in vo
X0 xamp_tail x xamp_d1 vss {NFET} w=2 l=2
X1 xamp_d1 x xamp_tail vss {NFET} w=2 l=2
X2 xamp_d1 xamp_store_out xamp_null_tail vss {NFET} w=1 l=15
X3 x p1eb b vdd {PFET} w=1 l=0.5
C0 x vss 1f
.ends
"""
NESTED = f""".subckt scf_opamp vdd vss inp inn out
XM1 d1 inn tail vss {NFET} l=2 w=4 ad='int((nf+1)/2) * W/nf * 0.29'
XM14 d1 store_out null_tail vss {NFET} l=15 w=1
.ends scf_opamp
.subckt scf_section1 vdd vss vcm vo
xamp vdd vss vcm x vo scf_opamp
XS2 x p1eb b vdd {PFET} l=0.5 w=1
.ends scf_section1
"""


def test_split_moves_the_gates_on_x_and_the_store():
    text = FLAT + FLAT.replace("scf_section1", "scf_section2")
    split = loop.split(text)
    assert f"X0 xamp_tail x_gate xamp_d1 vss {NFET}" in split
    assert f"X1 xamp_d1 x_gate xamp_tail vss {NFET}" in split
    assert "X2 xamp_d1 xamp_store_out_gate xamp_null_tail" in split
    assert f"X3 x p1eb b vdd {PFET}" in split
    assert ".subckt scf_section2 vdd vss x_in vo x x_gate xamp_store_out xamp_store_out_gate" in split


def test_split_reaches_into_the_nested_opamp():
    text = NESTED + NESTED.replace("scf_section1", "scf_section2")
    split = loop.split(text)
    assert f"Xxamp_XM1 xamp_d1 x_gate xamp_tail vss {NFET} l=2 w=4 ad='int((nf+1)/2) * W/nf * 0.29'" in split
    assert "Xxamp_XM14 xamp_d1 xamp_store_out_gate xamp_null_tail" in split
    assert "xamp vdd vss vcm x vo scf_opamp" not in split


def test_split_refuses_a_netlist_without_the_gate():
    text = FLAT.replace("xamp_tail x xamp_d1", "xamp_tail inn xamp_d1").replace("xamp_d1 x xamp_tail", "xamp_d1 inn xamp_tail")
    with pytest.raises(SystemExit, match="no gate on x in scf_section1"):
        loop.split(text + FLAT.replace("scf_section1", "scf_section2"))


def test_split_refuses_a_netlist_without_the_store_gate():
    text = FLAT.replace("xamp_store_out", "xamp_store_cm")
    with pytest.raises(SystemExit, match="no gate on xamp_store_out in scf_section1"):
        loop.split(text + FLAT.replace("scf_section1", "scf_section2"))


def test_split_needs_both_sections():
    with pytest.raises(SystemExit, match="no subcircuit scf_section2"):
        loop.split(FLAT)


def test_flatten_refuses_two_different_copies_of_a_cell():
    other = NESTED.replace("scf_section1", "scf_section2").replace("l=15 w=1", "l=20 w=1")
    with pytest.raises(spice.NetlistError, match="scf_opamp is defined twice, differently"):
        spice.flatten(NESTED + other, "scf_section1")


def test_flatten_checks_the_node_count():
    text = NESTED.replace("xamp vdd vss vcm x vo scf_opamp", "xamp vdd vss vcm x scf_opamp")
    with pytest.raises(spice.NetlistError, match="xamp has 4 nodes, and scf_opamp has 5 ports"):
        spice.flatten(text, "scf_section1")


def printed(values):
    return "".join(f"{name}             =  {value:e}\n" for name, value in values.items())


def test_figures_are_read_once_each():
    values = {name: float(index) for index, name in enumerate(loop.FIGURES)}
    assert loop.figures("ngspice says\n" + printed(values)) == values


def test_figures_must_all_be_printed():
    values = {name: 1.0 for name in loop.FIGURES if name != "pm2_preset_deg"}
    with pytest.raises(SystemExit, match="printed no pm2_preset_deg"):
        loop.figures(printed(values))


def test_figures_must_be_numbers():
    values = {name: 1.0 for name in loop.FIGURES}
    text = printed(values).replace("ugf1_p1_khz             =  1.000000e+00", "ugf1_p1_khz = 1.0e+0x")
    with pytest.raises(SystemExit, match="ugf1_p1_khz is '1.0e\\+0x', not a number"):
        loop.figures(text)


def test_bench_fails_when_ngspice_fails(tmp_path):
    # a netlist that splits but a header without the kit's models
    header = tmp_path / "header.spice"
    header.write_text("* no models\n.param vdd=3.3\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT + FLAT.replace("scf_section1", "scf_section2"))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER="tt")
    run = subprocess.run([os.sys.executable, str(ROOT / "benches" / "section_loop.py")], cwd=ROOT,
                         capture_output=True, text=True, env=environment, timeout=300)
    print(run.stderr[-1000:])
    assert run.returncode != 0
    assert "section_loop:" in run.stderr
    assert run.stdout == ""


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    build_netlists(["scf_opamp", "scf_section1", "scf_section2"])
    folder = tmp_path_factory.mktemp("section_loop")
    return simulate("section_loop", folder / "loop"), simulate("opamp_ac", folder / "ac")


@pytest.fixture(scope="module")
def gains(tmp_path_factory):
    opamp = subcircuit((ROOT / "build" / "xschem" / "scf_opamp.spice").read_text())
    return transconductances(opamp, tmp_path_factory.mktemp("gm"))


def miller_farads():
    miller = sizes.read(ROOT / "sizes" / "scf_opamp.toml")["C1"]
    assert miller.w == miller.l
    return kit.mim_unit_ff(miller.w) * 1e-15


def feedback(section, state):
    """Feedback factor from the unit counts: CR2 and C2 over every capacitor on x in p1, CR2 over CR1 and
    CR2 in the preset's p1, where the top plates of C1 and C2 sit on vcm."""
    counts = post.unit_counts(ROOT / post.SECTIONS[section])
    if state == "p1":
        return (counts["C2"] + counts["CR2"]) / sum(counts.values())
    return counts["CR2"] / (counts["CR1"] + counts["CR2"])


@pytest.mark.parametrize("section", ["1", "2"])
def test_crossover_in_p1_matches_hand_calculation(schematic, gains, section):
    # gm of the input pair times the feedback factor over 2 pi times the Miller capacitor
    values, _ = schematic
    _, gm_main = gains
    simulated = figure(values, f"section{section}_ugf_p1", "tt")
    hand = gm_main * feedback(section, "p1") / (2 * math.pi * miller_farads()) / 1000
    print(f"section {section}: gm1 {gm_main * 1e6:.3f} uS, feedback {feedback(section, 'p1'):.3f}, "
          f"hand {hand:.1f} kHz, simulated {simulated:.1f} kHz")
    assert simulated == pytest.approx(hand, rel=0.3)


def test_nulling_crossover_matches_hand_calculation(schematic, gains):
    # the nulling pair's current integrates on the Miller capacitor, as in the op-amp's own loop bench
    values, _ = schematic
    gm_null, _ = gains
    hand = gm_null / (2 * math.pi * miller_farads()) / 1000
    for section in "12":
        simulated = figure(values, f"section{section}_ugf_nulling", "tt")
        print(f"section {section}: gm14 {gm_null * 1e6:.3f} uS, hand {hand:.1f} kHz, simulated {simulated:.1f} kHz")
        assert simulated == pytest.approx(hand, rel=0.3)


@pytest.mark.parametrize("section, state", [("1", "p1"), ("2", "p1"), ("1", "preset"), ("2", "preset")])
def test_loop_gain_is_open_loop_gain_times_feedback(schematic, section, state):
    # Within 2 dB, so that a feedback factor off by 2 (6 dB), or CR1 and CR2 swapped in the preset, fails.
    values, ac = schematic
    open_loop = figure(ac, "opamp_gain", "tt")
    hand = open_loop + 20 * math.log10(feedback(section, state))
    simulated = figure(values, f"section{section}_loop_db_{state}", "tt")
    print(f"section {section} {state}: open loop {open_loop:.2f} dB, feedback {feedback(section, state):.3f}, "
          f"hand {hand:.2f} dB, simulated {simulated:.2f} dB")
    assert simulated == pytest.approx(hand, abs=2.0)
