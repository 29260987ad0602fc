"""Noise at the release: the preset's sampled charges against the noise run, an ideal preset and injected charge"""

import dataclasses
import math

import pytest

from aloe_sizer import cli, evaluate, extracted, kit, models, place, release, runner, sampling, spice
from conftest import ROOT
from figures import LIBRARY, VDD_TT, bench_script, build_netlists, ngspice, printed
from test_autozero import subcircuit

COUNTS = {"1": {"C1": 50, "C2": 50, "CR1": 1, "CR2": 2}, "2": {"C1": 50, "C2": 50, "CR1": 4, "CR2": 2}}
UNIT_F = kit.mim_unit_ff(place.read_ratios(ROOT / "sizes" / "scf_bump_ratios.toml").unit_um) * 1e-15

# nulling phase: p2 switches, the hold and the top plates' switches to vcm closed
NULLING = "0 vdd vdd 0 0 vdd 0 vdd 0 vdd 0 vdd vdd"

# on-resistance of the transmission gate at tt (row tgate_ron); kT/C does not depend on it
TGATE_OHM = 13.9e3


def kt(celsius):
    return release.BOLTZMANN * (celsius + 273.15)


def nulling_network(section):
    """Schematic netlist of a section with its closed transmission gates replaced by resistors.

    The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so S3 and S8, which are closed
    in the nulling phase, become resistors; the switches on x, b, c, t1 and t2 are pfets and stay."""
    cell = f"scf_section{section}"
    text = subcircuit((ROOT / "build" / "xschem" / f"{cell}.spice").read_text())
    lines = {"xs3": f"rs3 a vcm {TGATE_OHM:g}", "xs8": f"rs8 d vcm {TGATE_OHM:g}"}
    return spice.replaced(text, cell, list(lines), lines)


@pytest.fixture(scope="module")
def noise_runs(tmp_path_factory):
    """Noise in V rms on x and across CR1 and CR2 of both sections at tt, at 27 C and at 125 C."""
    build_netlists(["scf_section1", "scf_section2"])
    folder = tmp_path_factory.mktemp("noise")
    found = {}
    for celsius in release.TEMPERATURES_C:
        analyses = []
        for section in "12":
            (folder / f"section{section}.spice").write_text(nulling_network(section))

            # Stop at 10 GHz, 30 times the corner of the hold with x. Above that the noise on x
            # stays at a floor of about 0.3 nV per root Hz, which the integral would pick up without limit.
            for name, node in (("x", "x"), ("cr1", "b,xsec{0}.a"), ("cr2", "c,xsec{0}.d")):
                analyses += [f"noise v(xsec{section}.{node.format(section)}) vcm dec 20 1 10g",
                             f"let {name}{section} = onoise_total", f"print {name}{section}"]
        deck = folder / f"noise_{celsius}.sp"
        deck.write_text(f"""* scf_section1 and scf_section2 frozen in the nulling phase: thermal noise at {celsius} C
.lib {LIBRARY} tt
.temp {celsius}
.include section1.spice
.include section2.spice
vdd vdd 0 {VDD_TT}
vcm cm 0 dc {VDD_TT / 2} ac 1
ib1 vdd bias1 0.25u
ib2 vdd bias2 0.25u
xsec1 vdd 0 cm cm vo1 bias1 0 {NULLING} scf_section1
xsec2 vdd 0 cm cm vo2 bias2 0 {NULLING} scf_section2
cl1 vo1 0 3p
cl2 vo2 0 3p
.options gmin=1e-15
.control
{chr(10).join(analyses)}
.endc
.end
""")
        text = ngspice(deck, folder)
        for section in "12":
            for name in ("x", "cr1", "cr2"):
                found[celsius, section, name] = printed(text, f"{name}{section}")
    return found


@pytest.mark.parametrize("celsius", release.TEMPERATURES_C)
@pytest.mark.parametrize("section", ["1", "2"])
@pytest.mark.parametrize("capacitor", ["CR1", "CR2"])
def test_kt_over_c_of_the_switched_capacitors(noise_runs, celsius, section, capacitor):
    # Within 15 %: a capacitance off by 2 moves the noise by 41 %.
    farads = COUNTS[section][capacitor] * UNIT_F
    hand = math.sqrt(kt(celsius) / farads)
    simulated = noise_runs[celsius, section, capacitor.lower()]
    print(f"section {section} {capacitor} at {celsius} C: hand {hand * 1e6:.1f} uV, noise run {simulated * 1e6:.1f} uV")
    assert simulated == pytest.approx(hand, rel=0.15)


@pytest.mark.parametrize("celsius", release.TEMPERATURES_C)
@pytest.mark.parametrize("section", ["1", "2"])
def test_device_capacitance_on_x_holds_to_the_noise_run(noise_runs, celsius, section):
    hand = math.sqrt(kt(celsius) / release.X_DEVICES_F)
    simulated = noise_runs[celsius, section, "x"]
    print(f"section {section} x at {celsius} C: {release.X_DEVICES_F * 1e15:.1f} fF gives {hand * 1e6:.1f} uV, "
          f"noise run {simulated * 1e6:.1f} uV ({kt(celsius) / simulated ** 2 * 1e15:.1f} fF)")
    assert simulated == pytest.approx(hand, rel=0.1)


# ideal preset: switches of 1 kOhm, an op-amp of gain 1e6, units of 1 pF and 0.3 V in
IDEAL = """* preset of an inverting section with ideal switches and op-amp
.param cu=1p cr1={cr1} cr2={cr2}
vhold hold 0 pwl(0 1 10u 1 10.01u 0)
vp2 p2 0 pwl(0 1 10u 1 10.01u 0)
vp1 p1 0 pwl(0 0 11u 0 11.01u 1 40.2u 1 40.21u 0)
vp1e p1e 0 pwl(0 0 11u 0 11.01u 1 40u 1 40.01u 0)
vpre pre 0 pwl(0 1 30u 1 30.01u 0)
vjoin join 0 pwl(0 0 31u 0 31.01u 1)
vin vi 0 0.3
c1 vi t1 {{50*cu}}
c2 vo t2 {{50*cu}}
cr1 a b {{cr1*cu}}
cr2 c d {{cr2*cu}}
s1 vi a p1 0 swi
s3 a 0 p2 0 swi
s2 b x p1e 0 swi
s4 b 0 p2 0 swi
s5 c x p1e 0 swi
s7 c 0 p2 0 swi
s6 d vo p1 0 swi
s8 d 0 p2 0 swi
st1 t1 x join 0 swi
st2 t2 x join 0 swi
sv1 t1 0 pre 0 swi
sv2 t2 0 pre 0 swi
sh x 0 hold 0 swi
e1 vo 0 0 x 1e6
iq 0 {node} pulse(0 {{{charge}/10n}} {start} 1n 1n 9n 1)
.model swi sw vt=0.5 vh=0 ron=1k roff=1e12
.options reltol=1e-6
.control
tran 10n 40.1u 0 10n
meas tran vo_v find v(vo) at=40.1u
.endc
.end
"""


def ideal_vo(folder, section, node, start, charge):
    counts = COUNTS[section]
    deck = folder / f"ideal_{node}_{charge:g}.sp"
    deck.write_text(IDEAL.format(cr1=counts["CR1"], cr2=counts["CR2"], node=node, start=start, charge=charge))
    return printed(ngspice(deck, folder), "vo_v")


def ideal_pairs(section):
    counts = COUNTS[section]
    plates = {"C1": ("t1", "vi"), "C2": ("t2", "vo"), "CR1": ("b", "a"), "CR2": ("c", "d")}
    return {frozenset(plates[name]): counts[name] * 1e-12 for name in plates}


@pytest.mark.parametrize("section", ["1", "2"])
@pytest.mark.parametrize("node, start, which", [("x", "20u", 0), ("t1", "30.5u", 2), ("x", "40.05u", 3)])
def test_release_referral_matches_an_ideal_preset(tmp_path, section, node, start, which):
    # 1 fC put on x in the preset's p1, on t1 between preb and join, and on x after p1e has fallen,
    # against the feedback capacitance that the calculation refers each sampling through
    found = release.samplings(ideal_pairs(section), x_devices=0.01e-12)
    feedback = found[which][1]
    moved = ideal_vo(tmp_path, section, node, start, 1e-15) - ideal_vo(tmp_path, section, node, start, 0.0)
    print(f"section {section}, 1 fC on {node} at {start}: vo moves {moved * 1e3:+.4f} mV, "
          f"hand {-1e-15 / feedback * 1e3:+.4f} mV through {feedback * 1e12:g} pF")
    assert moved == pytest.approx(-1e-15 / feedback, rel=0.01)


def test_samplings_by_hand():
    # Section 1 in units of 1 pF, 0.5 pF on x and 0.25 pF from c to vss
    pairs = ideal_pairs("1")
    pairs[frozenset(("c", "vss"))] = 0.25e-12
    pairs[frozenset(("b", "c"))] = 0.1e-12
    found = release.samplings(pairs, x_devices=0.5e-12)
    assert [sampled * 1e12 for sampled, _ in found] == pytest.approx([0.5, 1 + 2 + 0.25, 100, 1.1 + 2.35])
    assert [feedback * 1e12 for _, feedback in found] == pytest.approx([2, 2, 52, 50])
    sigma = release.sigma_v(3.25e-12, 2e-12, 27)
    assert sigma == pytest.approx(math.sqrt(1.380649e-23 * 300.15 * 3.25e-12) / 2e-12)
    assert release.cascade_sigma(3e-4, 4e-4, 2) == pytest.approx(math.hypot(6e-4, 4e-4))


def test_hotter_is_noisier_by_root_of_temperature():
    ratio = release.sigma_v(1e-13, 1e-13, 125) / release.sigma_v(1e-13, 1e-13, 27)
    assert ratio == pytest.approx(math.sqrt(398.15 / 300.15))


def test_samplings_need_the_feedback_capacitor():
    pairs = ideal_pairs("1")
    del pairs[frozenset(("c", "d"))]
    with pytest.raises(extracted.ExtractionError, match="no capacitance from the summing node to vo through CR2"):
        release.samplings(pairs)


def test_samplings_need_the_top_plates():
    pairs = {key: value for key, value in ideal_pairs("1").items() if not key & {"t1"}}
    pairs.pop(frozenset(("t2", "vo")))
    pairs[frozenset(("x", "vo"))] = 1e-12
    with pytest.raises(extracted.ExtractionError, match="no capacitance on C1 and C2"):
        release.samplings(pairs)


def test_noise_command_refuses_a_missing_netlist(tmp_path, capsys):
    assert cli.main(["noise", str(tmp_path / "none.spice"), str(tmp_path / "none.spice")]) == 1
    assert "can't read the extracted netlist" in capsys.readouterr().err


def test_noise_command_refuses_a_garbled_netlist(tmp_path, capsys):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt scf_section1 vdd vss\nC0 x vss 1z\n.ends\n")
    assert cli.main(["noise", str(path), str(path)]) == 1
    assert "unparsed line" in capsys.readouterr().err


def synthetic_section(path, number, counts, wiring):
    """An extracted section with counts of C1, C2, CR1 and CR2 units and wiring lines."""
    lines = [f".subckt scf_section{number} vdd vss vcm vi vo\n"]
    for name, count in counts.items():
        top, bottom = extracted.PLATES[name]
        lines += [f"X{name}_{index} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n" for index in range(count)]
    lines += [f"Cw{index} {first} {second} {farads:g}\n" for index, (first, second, farads) in enumerate(wiring)]
    path.write_text("".join(lines) + ".ends\n")
    return path


def test_noise_command_by_hand(tmp_path, capsys):
    # 30 fF from x to vss in section 1 and none in section 2
    one = synthetic_section(tmp_path / "one.spice", 1, COUNTS["1"], [("x", "vss", 30e-15)])
    two = synthetic_section(tmp_path / "two.spice", 2, COUNTS["2"], [])
    assert cli.main(["noise", str(one), str(two)]) == 0
    text = capsys.readouterr().out
    print(text)
    unit = extracted.mim_ff(5, 5, extracted.kit_coefficients()) * 1e-15
    hand = math.sqrt(kt(27) * (30e-15 + release.X_DEVICES_F)) / (2 * unit)
    assert f"{hand * 1e6:7.1f}" in next(line for line in text.splitlines() if "hold opens" in line)
    assert "out, section 1 through section 2's DC gain of 2 before its top plates rejoin x and its high-frequency gain of 1.038 after:" in text


def test_predicted_capacitances_match_the_samplings():
    # the pairs of test_samplings_by_hand, as units of 1 pF and the capacitance beside them
    pairs = ideal_pairs("1")
    pairs[frozenset(("c", "vss"))] = 0.25e-12
    pairs[frozenset(("b", "c"))] = 0.1e-12
    found = release.samplings(pairs, x_devices=0.5e-12)
    fixed = ((0.5e-12, 0.0), (0.25e-12, 0.0), (0.0, 0.0), (0.45e-12, 0.0))
    predicted = release.predicted(COUNTS["1"], 1e-12, fixed)
    print("samplings, pF: " + ", ".join(f"{a * 1e12:g} through {b * 1e12:g}" for a, b in predicted))
    assert [value for pair in predicted for value in pair] == pytest.approx([value for pair in found for value in pair])


def test_predicted_needs_every_sampling():
    with pytest.raises(ValueError):
        release.predicted(COUNTS["1"], 1e-12, ((0.5e-12, 0.0),) * 3)


def test_section_1_passes_through_section_2_gain():
    # 1 pF feedback and unequal samplings, so that a swap of the sections or gains shows; the nulling
    # phase's samplings pass at the DC gain and the late ones at the high-frequency gain
    first = [(1e-13, 1e-12)] * 4
    second = [(4e-13, 1e-12)] * 4
    one, four = release.sigma_v(1e-13, 1e-12, 27), release.sigma_v(4e-13, 1e-12, 27)
    expected = math.sqrt(2 * (5 * one) ** 2 + 2 * (1.5 * one) ** 2 + 4 * four ** 2)
    assert release.out_sigma([first, second], [(9, 9), (5, 1.5)], 27) == pytest.approx(expected)
    swapped = math.sqrt(2 * (2 * four) ** 2 + 2 * (1.2 * four) ** 2 + 4 * one ** 2)
    assert release.out_sigma([second, first], [(9, 9), (2, 1.2)], 27) == pytest.approx(swapped)
    with pytest.raises(ValueError):
        release.out_sigma([first, second], [(2, 1)], 27)


def test_late_samplings_take_the_high_frequency_gain():
    later = [(2.0, 54 / 52)]
    assert [release.transfer(later, sampling) for sampling in range(4)] == pytest.approx([2.0, 2.0, 54 / 52, 54 / 52])
    assert release.transfer([], 3) == 1.0
    assert release.section_gains({"C1": 50, "C2": 50, "CR1": 4, "CR2": 2}) == pytest.approx((2.0, 54 / 52))


# 1 fC in a 10 ns pulse, 40 ns after the sampling's edge has ended
CHARGE_C = 1e-15
PULSE = "pulse(0 {{{charge:g}/10n}} {{{edge} + edge + 40n}} 1n 1n 9n 1)"

# Each injection names its sampling in release.SAMPLINGS, the node the current leaves (0 for ground),
# the node it enters, and the start of the sampling's edge in the release bench's own parameters.
INJECTIONS = {
    "x": (0, "0", "x", "nulled + 0.3u"),
    "b": (1, "0", "b", "p2_start + p2_width"),
    "c": (1, "0", "c", "p2_start + p2_width"),
    "t1": (2, "0", "t1", "release"),
    "t2": (2, "0", "t2", "release"),
    "x to b": (3, "x", "b", "period + gap + p1_width - early"),
    "x to c": (3, "x", "c", "period + gap + p1_width - early"),
}
INSTANCES = {"1": "xone", "2": "xtwo"}

# The first end-of-p1 sample comes 0.75 us after join rises, before the loop has settled the top
# plates' charge, and before p1e falls. The late samplings are therefore compared one period later,
# after one period of the section's own decay.
COMPARED_SAMPLE = {0: 0, 1: 0, 2: 1, 3: 1}

def injection_line(section, name):
    _, source, sink, edge = INJECTIONS[name]
    nodes = [node if node == "0" else f"{INSTANCES[section]}.{node}" for node in (source, sink)]
    return f"iinject {' '.join(nodes)} {PULSE.format(charge=CHARGE_C, edge=edge)}\n"


def schematic_section(text, section):
    """A schematic section as the noise calculation reads an extracted one: its array's MIM units
    under the section's net names, with no wiring."""
    found = spice.definitions(spice.joined_lines(text))
    ports, body = found[f"scf_caparray{section}"]
    instance = next(line for line in found[f"scf_section{section}"][1] if line.split()[0] == "xarr")
    assert instance.split()[1:-1] == ports, "the array's ports must carry the section's net names"
    mims = []
    for line in body:
        _, nodes, _, rest = spice.element(line)
        parameters = dict(word.lower().split("=", 1) for word in rest.split())
        mims.append((*nodes[:2], extracted.value(parameters["w"]), extracted.value(parameters["l"])))
    return extracted.Netlist(ROOT / "build" / "xschem" / f"scf_section{section}.spice", f"scf_section{section}",
                             ports, set(ports), mims, {})


def calculated_mv(text, section, name):
    """vo1 and out in mV as the noise calculation refers the charge (1 fC over the sampling's feedback
    capacitance, section 1 through section 2 by the calculation's transfer), and the feedback capacitance in F."""
    coefficients = extracted.kit_coefficients()
    which, source, _, _ = INJECTIONS[name]
    pairs = release.pairs_of(schematic_section(text, section), coefficients)
    feedback = release.samplings(pairs)[which][1]

    # charge left on the summing node, which the loop moves onto the feedback capacitance
    left = CHARGE_C if source == "0" else -CHARGE_C
    vo = -1e3 * left / feedback
    if section == "1":
        gain = release.transfer([release.gains_of(schematic_section(text, "2"), coefficients)], which)
        return {"1": vo, "out": -gain * vo}, feedback
    return {"1": 0.0, "out": vo}, feedback


def late(name):
    return INJECTIONS[name][0] >= 2


@pytest.fixture(scope="module")
def injected(tmp_path_factory):
    """The evaluate step's release deck at tt, din +0.8 V and 45 % duty, without a charge and with each
    injection: the schematic text, the pole, and each case's end-of-p1 samples and release figures."""
    build_netlists(["scf_section1", "scf_section2"])
    text = evaluate.netlist(evaluate.read_design(ROOT / "sizes" / "scf_opamp.toml"), ROOT / "build" / "xschem")
    counts = {section: evaluate.array_counts(text, f"scf_caparray{section}") for section in "12"}
    corner = models.chosen(models.corners(), ["tt"])[0]
    header = models.header(corner)
    post = bench_script("section_post")

    # Run the nulling phase's charges at the evaluate step's reltol of 1e-5 over the fit's samples.
    # The late charges leave only 0.36 mV, and at 1e-5 two runs differ by about 20 uV from sample to
    # sample, so they run at 1e-6 and stop after the sample they are compared at.
    cases = {"none": ("", False), "none_late": ("", True)}
    cases.update({f"{section}_{name.replace(' ', '_')}": (injection_line(section, name), late(name))
                  for section in "12" for name in INJECTIONS})
    runs = []
    for case, (line, short) in cases.items():
        samples = max(COMPARED_SAMPLE.values()) + 1 if short else post.FIT_SAMPLES
        run = evaluate.release_run(corner, header, text + line, 0.8, 0.45, samples=samples)
        assert run.deck.count(".options reltol=1e-5\n") == 1
        deck = run.deck.replace(".options reltol=1e-5\n", ".options reltol=1e-6\n") if short else run.deck
        runs.append(dataclasses.replace(run, name=case, deck=deck))
    print(f"running {len(runs)} release runs at tt, two at a time", flush=True)
    results = runner.simulate(runs, tmp_path_factory.mktemp("inject"), jobs=2,
                              progress=lambda name: print(f"{name} done", flush=True))

    found = {}
    for case, (_, short) in cases.items():
        result = results[case]
        record = {"time": result.vector("time").real, "p1e": result.vector("v(p1e)").real,
                  "vo1": result.vector("v(vo1)").real, "vo2": result.vector("v(vo2)").real}
        p, samples = post.release_samples(record, counts, post.RELEASE_AFTER_S)
        found[case] = (samples, None if short else post.release(record, counts, post.RELEASE_AFTER_S))
    return text, p, found


def moved_mv(found, section, name):
    """Each output's end-of-p1 samples with the charge less those without it, and for the nulling
    phase's charges the same difference of the release figures, in mV."""
    samples, figures = found[f"{section}_{name.replace(' ', '_')}"]
    base_samples, base_figures = found["none_late" if late(name) else "none"]
    moved = {}
    for output in ("1", "out"):
        count = min(len(samples[output]), len(base_samples[output]))
        figure = None if figures is None else figures[f"release{output}_mv"] - base_figures[f"release{output}_mv"]
        moved[output] = (1e3 * (samples[output][:count] - base_samples[output][:count]), figure)
    return moved


def own_output(calculated, section):
    """The move of the injected section's own output, which sets the bar where the other one stays still."""
    return calculated["1" if section == "1" else "out"]


INJECTION_CASES = [pytest.param(section, name, output, id=f"{section}-{name.replace(' ', '_')}-{output}")
                   for section in "12" for name in INJECTIONS for output in ("1", "out")]


@pytest.mark.parametrize("section, name, output", INJECTION_CASES)
def test_injected_charge_moves_the_sample_as_the_calculation_refers_it(injected, section, name, output):
    # Within 10 %: a gain of 1 in place of 2 is 50 % off, and a swapped sign 200 %.
    text, p, found = injected
    calculated, feedback = calculated_mv(text, section, name)
    index = COMPARED_SAMPLE[INJECTIONS[name][0]]
    expected = {key: value * p ** index for key, value in calculated.items()}
    samples, figure = moved_mv(found, section, name)[output]
    label = "vo1" if output == "1" else "out"
    print(f"section {section}, 1 fC {name} through {feedback * 1e15:.1f} fF: {label} moves {samples[0]:+.4f} mV "
          f"at the first sample, {samples[index]:+.4f} mV at sample {index} against {expected[output]:+.4f} mV"
          + ("" if figure is None else f", fitted release figure {figure:+.4f} mV"))
    assert samples[index] == pytest.approx(expected[output], rel=0.1, abs=0.1 * abs(own_output(expected, section)))


@pytest.mark.parametrize("output", ["1", "out"])
@pytest.mark.parametrize("section", ["1", "2"])
@pytest.mark.parametrize("name", [name for name in INJECTIONS if not late(name)])
def test_nulling_charge_moves_the_fitted_release_figure(injected, section, name, output):
    # The fit starts at the first sample, which the nulling phase's charges have reached and settled.
    text, _, found = injected
    calculated, _ = calculated_mv(text, section, name)
    figure = moved_mv(found, section, name)[output][1]
    print(f"section {section}, 1 fC on {name}: the fitted release figure at {'vo1' if output == '1' else 'out'} "
          f"moves {figure:+.4f} mV against {calculated[output]:+.4f} mV")
    assert figure == pytest.approx(calculated[output], rel=0.1, abs=0.1 * abs(own_output(calculated, section)))
