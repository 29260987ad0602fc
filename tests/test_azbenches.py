"""The auto-zero benches' own post-processing: nulling range, nulling loop and hold time"""

import math
import os
import subprocess

import pytest

from aloe_sizer import kit, sizes
from conftest import ROOT
from figures import LIBRARY, VDD_TT, FigureError, bench_script, build_netlists, ngspice, printed, simulate
from test_autozero import subcircuit, transconductances

SIZES = ROOT / "sizes" / "scf_opamp.toml"


azrange = bench_script("opamp_azrange")
azloop = bench_script("opamp_azloop")


class Residuals:
    """A stand-in for the nulling bench: the residual in mV is a given function of the offset in volts."""

    def __init__(self, function):
        self.function = function
        self.runs = 0

    def cancels(self, offset):
        self.runs += 1
        return abs(self.function(offset)) <= azrange.BAR_MV


def edge(positive_v, negative_v):
    """Residuals that reach the bar exactly at the given offsets of each sign."""
    return Residuals(lambda v: azrange.BAR_MV * v / (positive_v if v >= 0 else -negative_v))


def test_range_stops_at_the_bar():
    # 40 mV reaches 0.05 mV exactly and cancels; just past it does not
    bench = edge(0.040, 0.040)
    assert bench.cancels(0.040)
    assert not bench.cancels(0.0401)
    found = azrange.figures(bench)
    assert 39.5 <= found["range_mv"] <= 40.0


@pytest.mark.parametrize("positive, negative", [(0.060, 0.040), (0.040, 0.060)])
def test_range_is_the_smaller_sign(positive, negative):
    found = azrange.figures(edge(positive, negative))
    assert found["positive_mv"] == pytest.approx(positive * 1000, abs=0.5)
    assert found["negative_mv"] == pytest.approx(negative * 1000, abs=0.5)
    assert found["range_mv"] == pytest.approx(40, abs=0.5)


def test_range_is_capped_at_the_ceiling():
    found = azrange.figures(Residuals(lambda v: 0.0))
    assert found["range_mv"] == pytest.approx(azrange.CEILING_V * 1000)


def test_range_is_zero_when_nothing_cancels():
    found = azrange.figures(Residuals(lambda v: 0.06))
    assert found["range_mv"] == 0


def test_range_needs_a_control_block(tmp_path, monkeypatch):
    bench = tmp_path / "bench.sp"
    bench.write_text("* no control block\nr1 a 0 1k\n.end\n")
    monkeypatch.setattr(azrange, "BENCH", bench)
    with pytest.raises(SystemExit, match="no control block"):
        azrange.circuit()


def test_range_fails_when_ngspice_prints_no_residual(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no scf_opamp here\n")
    with pytest.raises(SystemExit, match="ngspice failed"):
        azrange.Bench(tmp_path, str(header), str(netlist)).residual_mv(0.01)


@pytest.fixture(scope="module")
def opamp_netlist():
    build_netlists(["scf_opamp"])
    return subcircuit((ROOT / "build" / "xschem" / "scf_opamp.spice").read_text())


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    path = tmp_path_factory.mktemp("header") / "header.spice"
    path.write_text(f".lib {LIBRARY} tt\n.temp 27\n.param vdd={VDD_TT}\n")
    return path


def test_range_deck_matches_the_nulling_bench(opamp_netlist, header, tmp_path, monkeypatch):
    # The range script's own deck at 20 mV against signoff's run of benches/opamp_az.sp there
    monkeypatch.chdir(ROOT)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(opamp_netlist)
    own = azrange.Bench(tmp_path, str(header), str(netlist)).residual_mv(0.02)
    values = simulate("opamp_az", tmp_path / "signoff", "tt", at="voff=0.02")
    theirs = values["opamp_az_cancels_37mv", "tt voff=0.02"]
    print(f"range deck {own:+.5f} mV, nulling bench {theirs:+.5f} mV")
    assert own == pytest.approx(theirs, abs=0.002)


def test_split_gate_moves_the_store_gates():
    text = (".subckt scf_opamp a b\n"
            "XM14 d1 store_out tail vss sky130_fd_pr__nfet_g5v0d10v5 L=15 W=1\n"
            "XM17 mid azeb store_out vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1\n"
            ".ends\n")
    split = azloop.split_gate(text)
    assert "XM14 d1 store_out_gate tail" in split
    assert "XM17 mid azeb store_out vdd" in split
    assert ".subckt scf_opamp a b store_out store_out_gate" in split


def test_split_gate_needs_a_gate_on_the_store():
    with pytest.raises(SystemExit, match="no gate on store_out"):
        azloop.split_gate(".subckt scf_opamp a b\nXM1 a b c d sky130_fd_pr__nfet_g5v0d10v5\n.ends\n")


def test_nulling_loop_crossover_matches_hand_calculation(opamp_netlist, header, tmp_path):
    # The nulling pair's output current integrates on the Miller capacitor, so the loop crosses
    # unity near gm14 / (2 pi C1), with gm14 from the operating point of a buffer at vcm.
    netlist = tmp_path / "cells.spice"
    netlist.write_text(opamp_netlist)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_OFFSET="0", SIGNOFF_CORNER="tt")
    run = subprocess.run([os.sys.executable, str(ROOT / "benches" / "opamp_azloop.py")], cwd=ROOT,
                         capture_output=True, text=True, env=environment, timeout=600)
    assert run.returncode == 0, run.stderr
    ugf_khz = printed(run.stdout, "ugf_khz")
    gm_null, _ = transconductances(opamp_netlist, tmp_path)
    miller = sizes.read(SIZES)["C1"]
    assert miller.w == miller.l
    hand_khz = gm_null / (2 * math.pi * kit.mim_unit_ff(miller.w) * 1e-15) / 1000
    print(f"gm14 {gm_null * 1e6:.3f} uS, C1 {kit.mim_unit_ff(miller.w):.1f} fF: hand {hand_khz:.1f} kHz, "
          f"simulated {ugf_khz:.1f} kHz, margin {printed(run.stdout, 'pm_deg'):.1f} deg")
    assert ugf_khz == pytest.approx(hand_khz, rel=0.3)


# A stand-in op-amp whose output leaves vcm by a pulse that peaks 10 us into the run and then drifts
# at a fixed rate from the drift bench's reference time, 149 us.
STAND_IN = """.subckt scf_opamp vdd vss inp inn out ibias pd vcm az aze
rso store_out vss 1g
rsc store_cm vss 1g
rbias ibias vss 1meg
bout out 0 v = v(vcm) + {early}*time/10u*exp(1 - time/10u) + {rate}*max(time - 149u, 0)
.ends
"""


def hold_ms(folder, rate, early=0.0, stand_in=STAND_IN):
    deck = (ROOT / "benches" / "opamp_azdrift.sp").read_text().splitlines()
    text = "\n".join([deck[0], f".param vdd={VDD_TT} rate={rate} early={early}", stand_in, *deck[1:]]) + "\n"
    path = folder / "drift.sp"
    path.write_text(text)
    return printed(ngspice(path, folder), "hold_ms")


@pytest.mark.parametrize("moved_mv, expected", [(0.99, 1000), (1.01, 1000 * (149e-6 + (1 - 149e-6) / 1.01))])
def test_hold_time_at_the_one_millivolt_limit(tmp_path, moved_mv, expected):
    # a drift that has moved by moved_mv at the end of the 1 s run
    rate = moved_mv * 1e-3 / (1 - 149e-6)
    assert hold_ms(tmp_path, rate) == pytest.approx(expected, abs=0.05)


def test_hold_time_of_a_faster_drift(tmp_path):
    assert hold_ms(tmp_path, 4e-3) == pytest.approx(250 + 0.149, abs=0.05)


@pytest.mark.parametrize("rate, expected", [(0.5e-3, 1000), (2e-3, 500 + 0.149)])
def test_hold_time_ignores_the_nulling_phase(tmp_path, rate, expected):
    # 5 mV during the nulling, gone by the reference, must not count as drift
    assert hold_ms(tmp_path, rate, early=5e-3) == pytest.approx(expected, abs=0.05)


def test_hold_time_needs_the_opamp(tmp_path):
    with pytest.raises(FigureError):
        hold_ms(tmp_path, 1e-3, stand_in="* no scf_opamp\n")
