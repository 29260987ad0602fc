"""Release of the sections with their couplings to the summing node cancelled"""

import os
import re
import subprocess
import sys
from pathlib import Path

from aloe_sizer import extracted, sampling, spice
from section_post import REPEATED, SECTIONS, read_release, release_samples, unit_counts

CELLS = {"1": "scf_section1", "2": "scf_section2"}
DECK = Path("benches/section_release.sp")
SIGNALS = extracted.INPUT_NETS + extracted.OUTPUT_NETS
CONTROLS = tuple(extracted.CONTROL_EDGES)

# nets whose capacitance to x, b and c is cancelled in each variant
VARIANTS = {"extracted": (), "signals": SIGNALS, "controls": SIGNALS + CONTROLS}
DIN_V = (0.8, -0.8)

# probe capacitors {section: {(net, node): farads}}, each on the netlist with every counted coupling
# cancelled: vo to x in section 1 at both inputs; p1e to x in section 1 against p1eb to x in section 2,
# whose errors meet at out with opposite sense; and p1e to x against p1eb to b in section 1, which
# balance in the preset's landing and leave the settled value's share alone
PROBES = (("vo", {"1": {("vo", "x"): 1e-15}}, DIN_V),
          ("edges", {"1": {("p1e", "x"): 0.3e-15}, "2": {("p1eb", "x"): 0.3e-15}}, DIN_V[:1]),
          ("settled", {"1": {("p1e", "x"): 0.3e-15, ("p1eb", "b"): 0.3e-15}}, DIN_V[:1]))

# the release bench's preset ends in its second period; the periods run after it
RELEASE_AFTER_S = 100e-6
PERIODS = 36


def log(text):
    print(f"section_cancel: {text}", file=sys.stderr, flush=True)


def fail(text):
    raise SystemExit(f"section_cancel: {text}")


def cells(text, folder):
    """Each section's subcircuit, written alone and read by the extraction reader."""
    found = spice.definitions(spice.joined_lines(text))
    netlists = {}
    for number, cell in CELLS.items():
        if cell not in found:
            fail(f"the netlist holds no subcircuit {cell}")
        ports, body = found[cell]
        path = folder / f"{cell}.spice"
        path.write_text("\n".join([f".subckt {cell} {' '.join(ports)}", *body, ".ends"]) + "\n")
        try:
            netlists[number] = extracted.read(path)
        except extracted.ExtractionError as error:
            fail(str(error))
    return netlists


def negative_capacitors(netlist, nets):
    """Lines that cancel the wiring from the nets to x, b and c, leaving out CR1's and CR2's own plates."""
    own = {frozenset(extracted.PLATES["CR1"]), frozenset(extracted.PLATES["CR2"])}
    lines = []
    for net in nets:
        for side in extracted.PRESET_SUMMING:
            pair = frozenset((net, side))
            farads = netlist.wiring.get(pair, 0.0)
            if farads and pair not in own:
                lines.append(f"ccancel_{net}_{side} {net} {side} {-farads:.6e}")
    return lines


def inserted(text, additions):
    """The netlist with lines {cell: [line, ...]} placed inside each cell, before its .ends."""
    out, inside = [], None
    for line in spice.joined_lines(text):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            inside = words[1] if len(words) > 1 else None
        elif words[:1] and words[0].lower() == ".ends" and inside in additions:
            out += additions[inside]
            inside = None
        out.append(line)
    return "\n".join(out) + "\n"


def variant(text, netlists, nets):
    """The netlist with the cancelling capacitors placed inside each section."""
    additions = {CELLS[number]: negative_capacitors(netlist, nets) for number, netlist in netlists.items()}
    return inserted(text, additions), sum(len(lines) for lines in additions.values())


def deck(header, netlist, din):
    """The release bench's deck at one input and 45 % duty, run for PERIODS periods after the release."""
    lines = DECK.read_text().splitlines()
    body = "\n".join(lines[1:])
    body, count = re.subn(r"(?m)^(\.param .*\bdin=)[-+0-9.e]+", rf"\g<1>{din:g}", body)
    if count != 1:
        fail(f"{DECK} sets din {count} times, not once on a .param line")
    body, count = re.subn(r"(?m)^\.param periods=\d+$", f".param periods={PERIODS}", body)
    if count != 1:
        fail(f"{DECK} sets periods {count} times, not once on a .param line of its own")

    # name inner nets of the op-amp as the flat extraction does (xone.xamp.store_out is xone.xamp_store_out)
    body = re.sub(r"\b(x\w+)\.(x\w+)\.(\w+)", r"\1.\2_\3", body)
    return f"{lines[0]}, couplings to the summing node cancelled\n.include {header}\n.include {netlist}\n{body}\n"


def release_errors(record, counts):
    """The first release error of section 1 and at out in V, against each run's fitted settled value, and
    the preset's landing value (landing1, landingout), the first sample itself."""
    p, samples = release_samples(record, counts, RELEASE_AFTER_S)
    found = {}
    for name, repeated in REPEATED.items():
        if len(samples[name]) < PERIODS - 2:
            fail(f"{len(samples[name])} end-of-p1 samples after the release, fewer than {PERIODS - 2}")
        constant, _, _ = sampling.mode_fit(samples[name], p, repeated)
        found[name] = samples[name][0] - constant
        found[f"landing{name}"] = samples[name][0]
    return found


def run(folder, header, netlist, din, counts):
    path = folder / "release.sp"
    path.write_text(deck(header, netlist, din))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=environment)
    (folder / "release.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        fail(f"ngspice failed with {result.returncode}, see {folder / 'release.log'}")
    return release_errors(read_release(folder / "release.txt"), counts)


def sections_of(netlists):
    return [extracted.preset_section(netlists[number].path, extracted.passive_coefficients("typical"))
            for number in CELLS]


def probed(sections, probes):
    """The sections with their counted wiring replaced by the probes', as the cancelled and probed netlist holds it."""
    found = []
    for number, section in zip(CELLS, sections):
        pairs = probes.get(number, {})
        wiring, split = {}, {}
        for (net, node), farads in pairs.items():
            wiring[net] = wiring.get(net, 0.0) + farads
            if net in extracted.LOOP_EDGES and node in extracted.SPLIT_PLATES:
                split[net] = split.get(net, 0.0) + farads
        found.append(extracted.PresetSection(section.name, section.cr1_f, section.cr2_f, wiring, split))
    return found


def with_probes(text, probes):
    """The netlist with each probe capacitor placed inside its section."""
    return inserted(text, {CELLS[number]: [f"cprobe_{net}_{node} {net} {node} {farads:.6e}"
                                           for (net, node), farads in pairs.items()]
                           for number, pairs in probes.items()})


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    log(os.environ.get("SIGNOFF_CORNER", ""))
    netlists = cells(text, folder)
    counts = {section: unit_counts(path) for section, path in SECTIONS.items()}

    # run each variant at both inputs
    errors = {}
    for name, nets in VARIANTS.items():
        edited, count = variant(text, netlists, nets)
        log(f"{name}: {count} cancelling capacitors")
        netlist = folder / f"{name}.spice"
        netlist.write_text(edited)
        for din in DIN_V:
            run_folder = folder / f"{name}_{din:+g}"
            run_folder.mkdir(exist_ok=True)
            errors[name, din] = run(run_folder, header, netlist, din, counts)
            log(f"{name}, din {din:+g} V: section 1 {errors[name, din]['1'] * 1e3:+.3f} mV, "
                f"out {errors[name, din]['out'] * 1e3:+.3f} mV")

    # input-sign term of section 1's release error
    plus, minus = DIN_V
    sign = {name: (errors[name, plus]["1"] - errors[name, minus]["1"]) / 2 for name in VARIANTS}
    figures = {f"sign1_{name}_mv": value * 1e3 for name, value in sign.items()}

    # the prediction of the as-extracted sections against the landing and the release error with every
    # counted coupling cancelled
    sections = sections_of(netlists)
    for din in DIN_V:
        tag = "plus" if din > 0 else "minus"
        _, predicted = extracted.preset_errors(sections, din, vdd)
        figures[f"out_predicted_{tag}_mv"] = predicted * 1e3
        figures[f"out_landing_{tag}_mv"] = (errors["extracted", din]["landingout"] - errors["controls", din]["landingout"]) * 1e3
        figures[f"out_removed_{tag}_mv"] = (errors["extracted", din]["out"] - errors["controls", din]["out"]) * 1e3

    # probe capacitors on the cancelled netlist, large enough to compare at 20 %
    controls = (folder / "controls.spice").read_text()
    for name, probes, inputs in PROBES:
        netlist = folder / f"probe_{name}.spice"
        netlist.write_text(with_probes(controls, probes))
        for din in inputs:
            run_folder = folder / f"probe_{name}_{din:+g}"
            run_folder.mkdir(exist_ok=True)
            errors[f"probe_{name}", din] = run(run_folder, header, netlist, din, counts)

    # section 1's input-sign term from vo to x, by hand and simulated
    vo_probe = probed(sections, dict(PROBES[0][1]))
    hand_one, _ = extracted.section_error(vo_probe[0], plus, False, vdd)
    landing = {din: errors["probe_vo", din]["landing1"] - errors["controls", din]["landing1"] for din in DIN_V}
    simulated = (landing[plus] - landing[minus]) / 2
    figures["sign1_probe_mv"] = simulated * 1e3
    figures["sign1_hand_mv"] = hand_one * 1e3
    figures["sign1_hand_ratio"] = hand_one / simulated if simulated else float("nan")

    # control edges of opposite sense in the two sections, predicted and simulated at out
    _, predicted = extracted.preset_errors(probed(sections, dict(PROBES[1][1])), plus, vdd)
    simulated = errors["probe_edges", plus]["landingout"] - errors["controls", plus]["landingout"]
    figures["out_probe_predicted_mv"] = predicted * 1e3
    figures["out_probe_mv"] = simulated * 1e3
    figures["out_probe_ratio"] = predicted / simulated if simulated else float("nan")

    # the settled value's share, predicted and simulated as the release error at out
    _, predicted = extracted.preset_errors(probed(sections, dict(PROBES[2][1])), plus, vdd)
    simulated = errors["probe_settled", plus]["out"] - errors["controls", plus]["out"]
    figures["out_settled_predicted_mv"] = predicted * 1e3
    figures["out_settled_mv"] = simulated * 1e3
    figures["out_settled_ratio"] = predicted / simulated if simulated else float("nan")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
