"""Checks on the extracted capacitor arrays and sections"""

import dataclasses
import re
from pathlib import Path

from . import derive, kit, models, spice, tomlfile

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnum]?)$", re.I)

# nets of an array by side
DRIVEN = ("vi", "vo", "a", "d")
X_SIDE = ("t1", "t2", "b", "c")
QUIET = ("vss",)
COUPLING_BOUND_FF = 0.5

# plates of each capacitor of an array, top first as the extraction writes them
PLATES = {"C1": ("t1", "vi"), "C2": ("t2", "vo"), "CR1": ("b", "a"), "CR2": ("c", "d")}

# top plates of C1 and C2, switched together to vcm in the preset and to x in normal operation
SUMMING = ("t1", "t2")

# A section adds the summing node x, its supplies and controls, and the op-amp's own nodes.
# Those couple to x through the loop and the clock edges, not as part of CR1 or CR2.
SECTION_X_SIDE = ("x",) + X_SIDE
SECTION_QUIET = ("vss", "vdd", "vcm", "ibias", "pd", "p1", "p1b", "p2", "p2b", "p1e", "p1eb",
                 "join", "joinb", "preb", "hold", "holdb", "az", "aze")
SECTION_QUIET_PREFIX = "xamp_"

# Wiring between a capacitor's own plates is part of it, and so is every capacitance from its
# driven plate to the x side: it is charged in p1 and emptied in p2 like the capacitor itself.
# t1 and t2 always stand at one potential, so vi to t2 belongs to C1 as much as vi to t1 does.
OWN_PLATES = {frozenset(plates) for plates in PLATES.values()}
OWN_PLATES |= {frozenset((PLATES[name][1], top)) for name in ("C1", "C2") for top in SUMMING}

# In a section x joins t1 and t2 in normal operation, so vi and vo to x belong to C1 and C2 too.
SECTION_OWN_PLATES = OWN_PLATES | {frozenset((PLATES[name][1], "x")) for name in ("C1", "C2")}


class ExtractionError(Exception):
    pass


@dataclasses.dataclass
class Netlist:
    path: Path
    name: str
    ports: list
    nets: set
    mims: list  # (top, bottom, w, l) in um
    wiring: dict  # frozenset of two nets to F


def value(text):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    scale = 1e6 if match[2].lower() == "meg" else SUFFIXES[match[2].lower()]
    return float(match[1]) * scale


def read(path):
    """The one subcircuit of an extracted netlist, or ExtractionError."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractionError(f"{path}: can't read the extracted netlist ({error.strerror})") from None
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((number, line))

    netlist = None
    for number, line in lines:
        words = line.split()
        where = f"{path}:{number}"
        head = words[0].lower()
        if head == ".subckt":
            if netlist is not None:
                raise ExtractionError(f"{where}: a second subcircuit; expected one flat cell")
            netlist = Netlist(path, words[1], words[2:], set(words[2:]), [], {})
            continue
        if head == ".ends":
            break
        if netlist is None:
            raise ExtractionError(f"{where}: a line before the .subckt line")
        try:
            if head.startswith("c") and len(words) == 4:
                pair = frozenset(words[1:3])
                netlist.nets.update(words[1:3])
                if len(pair) == 2:
                    netlist.wiring[pair] = netlist.wiring.get(pair, 0.0) + value(words[3])
            elif head.startswith("x") and MIM_MODEL in words:
                position = words.index(MIM_MODEL)
                parameters = dict(word.split("=", 1) for word in words[position + 1:])
                netlist.mims.append((words[1], words[2], value(parameters["w"]), value(parameters["l"])))
                netlist.nets.update(words[1:position])
            elif head.startswith("x"):
                netlist.nets.update(spice.element(line)[1])
            else:
                raise ValueError("not a device this check reads")
        except (ValueError, KeyError, spice.NetlistError) as error:
            raise ExtractionError(f"{where}: unparsed line ({error}): {line.strip()}") from None
    if netlist is None:
        raise ExtractionError(f"{path}: no .subckt line")
    return netlist


def is_section(netlist):
    """A section carries the summing node x as a port; an array does not."""
    return "x" in netlist.nets and "x" not in netlist.ports


def couplings(netlist, driven=DRIVEN, x_side=None, quiet=None):
    """Every wiring capacitance in F between a driven-side and an x-side net, largest first."""
    section = is_section(netlist)
    x_side = x_side if x_side is not None else (SECTION_X_SIDE if section else X_SIDE)
    quiet = quiet if quiet is not None else (SECTION_QUIET if section else QUIET)
    own = SECTION_OWN_PLATES if section else OWN_PLATES
    known = set(driven) | set(x_side) | set(quiet)
    unknown = sorted(net for net in netlist.nets - known if not (section and net.startswith(SECTION_QUIET_PREFIX)))
    if unknown:
        raise ExtractionError(f"{netlist.path}: can't classify the nets {', '.join(unknown)}")
    found = []
    for first in driven:
        for second in x_side:
            pair = frozenset((first, second))
            if pair not in own:
                found.append((first, second, netlist.wiring.get(pair, 0.0)))
    return sorted(found, key=lambda item: -item[2])


def check_coupling(path, bound_ff=COUPLING_BOUND_FF):
    """(report lines, passed) for one extracted array or section."""
    netlist = read(path)
    found = couplings(netlist)
    lines = [f"{netlist.name}: driven-side to x-side wiring capacitance, bound {bound_ff:g} fF"]
    for first, second, farads in found:
        flag = "FAIL" if farads * 1e15 > bound_ff else "ok"
        lines.append(f"  {first:>3} to {second:<3} {farads * 1e15:8.4f} fF  {flag}")

    # List vi to t2 and vo to t1, which count into C1 and C2
    for name, other in (("C1", "C2"), ("C2", "C1")):
        bottom, top = PLATES[name][1], PLATES[other][0]
        farads = netlist.wiring.get(frozenset((bottom, top)), 0.0)
        lines.append(f"  {bottom:>3} to {top:<3} {farads * 1e15:8.4f} fF  part of {name}")
        if is_section(netlist):
            farads = netlist.wiring.get(frozenset((bottom, "x")), 0.0)
            lines.append(f"  {bottom:>3} to x   {farads * 1e15:8.4f} fF  part of {name}")

    largest = found[0]
    passed = largest[2] * 1e15 <= bound_ff
    lines.append(f"  largest: {largest[0]} to {largest[1]}, {largest[2] * 1e15:.4f} fF, "
                 + ("within the bound" if passed else "over the bound"))
    return lines, passed


def mim_ff(w, l, coefficients):
    """Nominal capacitance in fF of one MIM of w by l um."""
    bias = (coefficients["m3_dw"] + coefficients["tol_m3"]) * 1e6
    width, length = w + bias, l + bias
    return (coefficients["camimc"] * width * length + coefficients["cpmimc"] * 2 * (width + length)) * 1e15


def kit_coefficients(name="sky130"):
    folder = kit.kit_folder(name)
    return {key: kit.parameter(folder, relative, key) for key, relative in kit.MIM_FILES.items()}


def capacitors(netlist, coefficients):
    """C1, C2, CR1 and CR2 of an array in fF: MIM units between their plates plus the wiring from the driven plate to the x side."""
    found = {}
    for name, (top, bottom) in PLATES.items():
        units = [mim for mim in netlist.mims if mim[:2] == (top, bottom)]
        if not units:
            raise ExtractionError(f"{netlist.path}: no MIM unit with its top plate on {top} and its bottom on {bottom}")
        drawn = sum(mim_ff(w, l, coefficients) for _, _, w, l in units)
        wiring = sum(netlist.wiring.get(frozenset((bottom, side)), 0.0) for side in X_SIDE) * 1e15
        found[name] = {"units": len(units), "mim_ff": drawn, "wiring_ff": wiring}
        found[name]["total_ff"] = drawn + found[name]["wiring_ff"]
    reversed_units = [mim for mim in netlist.mims if (mim[1], mim[0]) in PLATES.values()]
    if reversed_units:
        raise ExtractionError(f"{netlist.path}: {len(reversed_units)} MIM units with their plates the wrong way round")
    return found


def check_ratios(ratios_path, paths, coefficients=None, bound_db=None):
    """(report lines, passed): the extracted arrays' ratios against the unit counts, and the cascade's error."""
    bound_db = derive.BOUND_DB if bound_db is None else bound_db
    ratios = tomlfile.load(Path(ratios_path), ExtractionError, "ratios")
    try:
        sections = ratios["section"]
        fc = float(ratios["fc"])
    except (ValueError, KeyError, TypeError) as error:
        raise ExtractionError(f"{ratios_path}: not a readable ratios file (missing or bad {error})") from None
    if len(sections) != len(paths):
        raise ExtractionError(f"{ratios_path} has {len(sections)} sections against {len(paths)} extracted arrays")
    coefficients = coefficients or kit_coefficients()

    lines = ["section  ratio    units    extracted  error %"]
    drawn, exact = [], []
    for number, (section, path) in enumerate(zip(sections, paths), 1):
        found = capacitors(read(path), coefficients)
        for name in PLATES:
            key = f"{name.lower()}_units"
            if found[name]["units"] != section[key]:
                raise ExtractionError(f"{path}: {found[name]['units']} units of {name} against {section[key]} in {ratios_path}")
        for numerator, denominator in (("CR1", "C1"), ("CR2", "C2"), ("C1", "C2")):
            expected = section[f"{numerator.lower()}_units"] / section[f"{denominator.lower()}_units"]
            measured = found[numerator]["total_ff"] / found[denominator]["total_ff"]
            lines.append(f"{number:7d}  {numerator + '/' + denominator:7s}  {expected:7.4f}  {measured:9.5f}  "
                         f"{100 * (measured / expected - 1):+7.3f}")
        values = {name: found[name]["total_ff"] for name in PLATES}
        drawn.append(derive.Section(section["zero"], section["pole"], values["C1"], values["CR1"], values["C2"], values["CR2"]))
        exact.append(derive.Section(section["zero"], section["pole"], section["c1_units"], section["cr1_units"],
                                    section["c2_units"], section["cr2_units"]))

    # error of the extracted cascade against the drawn units at the check frequencies
    checks = [float(check["frequency"]) for check in ratios.get("check", [])] or [20.0, 64.0, 127.0]
    errors = derive.decibels(derive.cascade(drawn, checks, fc)) - derive.decibels(derive.cascade(exact, checks, fc))
    frequency, error = derive.worst(list(zip(checks, errors)))
    passed = abs(error) <= bound_db
    lines.append(f"extracted cascade against the drawn units: worst {error:+.4f} dB at {frequency:g} Hz, "
                 f"bound {bound_db:g} dB, " + ("within" if passed else "over"))
    return lines, passed



# The preset's summing node

# In the preset's last p1 the top plates sit on vcm, so x, b and c sum CR1 and CR2 alone, and charge
# from any net that moves between the hold's opening and the join lands on CR2.
PRESET_SUMMING = ("x", "b", "c")

# control lines in that interval, +1 rising and -1 falling; az and aze fall while the hold still ties
# x to vcm, so their charge goes to vcm and they are not counted
CONTROL_EDGES = {"hold": -1, "holdb": 1, "p2": -1, "p2b": 1, "p1": 1, "p1b": -1, "p1e": 1, "p1eb": -1,
                 "preb": 1, "join": 1, "joinb": -1}

# t1 and t2 sit on vcm until preb rises and reach x only through C1 and C2 after the join, so they
# count as still; the op-amp's own nodes move by millivolts
PRESET_STILL = ("vss", "vdd", "vcm", "ibias", "pd", "az", "aze", "t1", "t2")

# nets that follow the section's input (a in p1) and output (d in p1) from vcm
INPUT_NETS = ("vi", "a")
OUTPUT_NETS = ("vo", "d")

# Normal operation sees b and c apart from x. These lines' charge on b and c reaches the loop at one
# edge (+1 where that edge rises) and is emptied into vcm with b and c in p2 at the other, so every
# period leaves it in the loop and the filter settles off by that charge over CR2, which the preset
# does not share.
LOOP_EDGES = {"p1e": 1, "p1eb": -1, "p2b": 1, "p2": -1}
SPLIT_PLATES = ("b", "c")

# input of the release rows, both signs
PRESET_DIN_V = 0.8
PRESET_BOUND_MV = 0.6


@dataclasses.dataclass
class PresetSection:
    name: str
    cr1_f: float
    cr2_f: float
    wiring: dict  # moving net to F towards x, b and c
    split: dict = dataclasses.field(default_factory=dict)  # net of LOOP_EDGES to F towards b and c

    @property
    def gain(self):
        return -self.cr1_f / self.cr2_f


def passive_coefficients(passives, name="sky130"):
    """MIM coefficients of the kit's typical, low or high passives corner."""
    folder = kit.kit_folder(name)
    corner = f"res_{passives}__cap_{passives}"
    return {key: kit.parameter(folder, relative.replace("res_typical__cap_typical", corner), key)
            for key, relative in kit.MIM_FILES.items()}


def preset_conditions(limits=None):
    """Highest vdd of the specification's corners, and its lowest capacitance corner's passives."""
    corners = models.corners(limits or models.LIMITS)
    caps = {corner.cap for corner in corners}
    passives = "low" if "low" in caps else "typical"
    return max(corner.vdd for corner in corners), passives


def preset_section(path, coefficients):
    """CR1, CR2 and the wiring of every moving net to x, b and c of one extracted section."""
    netlist = read(path)
    if not is_section(netlist):
        raise ExtractionError(f"{path}: no inner net x, so not an extracted section")
    moving = INPUT_NETS + OUTPUT_NETS + tuple(CONTROL_EDGES)
    known = set(PRESET_SUMMING) | set(PRESET_STILL) | set(moving)
    unknown = sorted(net for net in netlist.nets - known if not net.startswith(SECTION_QUIET_PREFIX))
    if unknown:
        raise ExtractionError(f"{path}: can't classify the nets {', '.join(unknown)}")

    plates = {}
    for name in ("CR1", "CR2"):
        top, bottom = PLATES[name]
        units = [mim for mim in netlist.mims if mim[:2] == (top, bottom)]
        if not units:
            raise ExtractionError(f"{path}: no MIM unit with its top plate on {top} and its bottom on {bottom}")
        plates[name] = sum(mim_ff(w, l, coefficients) for _, _, w, l in units) * 1e-15

    # leave out each CR capacitor's own plates
    own = {frozenset(PLATES["CR1"]), frozenset(PLATES["CR2"])}
    wiring = {}
    for net in moving:
        pairs = [frozenset((net, side)) for side in PRESET_SUMMING]
        wiring[net] = sum(netlist.wiring.get(pair, 0.0) for pair in pairs if pair not in own)
    split = {net: sum(netlist.wiring.get(frozenset((net, side)), 0.0) for side in SPLIT_PLATES) for net in LOOP_EDGES}
    return PresetSection(netlist.name, plates["CR1"], plates["CR2"], wiring, split)


def swings(input_v, input_moves, gain, vdd):
    """Move of each counted net from the nulling phase to the release, in V."""
    found = {net: sense * vdd for net, sense in CONTROL_EDGES.items()}
    found.update({"a": input_v, "vi": input_v if input_moves else 0.0, "vo": gain * input_v, "d": gain * input_v})
    return found


def section_error(section, input_v, input_moves, vdd):
    """The section's release error at vo in V, the preset's landing less the settled value, and each
    net's share of it; the settled value's shares are keyed (net, "settled")."""
    moved = swings(input_v, input_moves, section.gain, vdd)
    shares = {net: -farads * moved[net] / section.cr2_f for net, farads in section.wiring.items()}

    # the charge that every period leaves in the loop moves the settled value by -q/CR2
    for net, farads in section.split.items():
        shares[net, "settled"] = LOOP_EDGES[net] * vdd * farads / section.cr2_f
    return sum(shares.values()), shares


def preset_errors(sections, din, vdd):
    """Errors in V of each section and at out for one input: out = e2 + g2 e1 for two sections."""
    errors, level, out = [], din, 0.0
    for index, section in enumerate(sections):
        error, shares = section_error(section, level, index > 0, vdd)
        errors.append((error, shares))
        out = section.gain * out + error
        level = section.gain * level
    return errors, out


def check_preset(paths, vdd=None, passives=None, din=PRESET_DIN_V, bound_mv=PRESET_BOUND_MV, limits=None):
    """(report lines, passed): the release error at out that the couplings to the summing node predict,
    the preset's landing less the shift of the settled value."""
    if len(paths) != 2:
        raise ExtractionError(f"the preset's prediction takes the two sections, section 1 first, not {len(paths)} netlists")
    if vdd is None or passives is None:
        vdd_limit, passives_limit = preset_conditions(limits)
        vdd = vdd_limit if vdd is None else vdd
        passives = passives_limit if passives is None else passives
    coefficients = passive_coefficients(passives)
    sections = [preset_section(path, coefficients) for path in paths]

    lines = [f"preset's summing node: errors predicted at {vdd:g} V with the {passives} capacitance corner, "
             f"din +{din:g} V and -{din:g} V, bound {bound_mv:g} mV at out"]
    outcomes = []
    for sign in (1, -1):
        errors, out = preset_errors(sections, sign * din, vdd)
        outcomes.append((sign * din, errors, out))
    for index, section in enumerate(sections):
        lines.append(f"{section.name}: CR2 {section.cr2_f * 1e15:.2f} fF, DC gain {section.gain:+.3f}")
        lines.append("    landing, net to x, b, c    error at vo, din +/-")
        for net, farads in sorted(section.wiring.items(), key=lambda item: -item[1]):
            if farads == 0.0:
                continue
            shares = [errors[index][1][net] * 1e3 for _, errors, _ in outcomes]
            lines.append(f"    {net:<7} {farads * 1e15:8.4f} fF   {shares[0]:+8.3f} / {shares[1]:+8.3f} mV")
        lines.append("    settled value, net to b, c")
        for net, farads in sorted(section.split.items(), key=lambda item: -item[1]):
            if farads == 0.0:
                continue
            shares = [errors[index][1][net, "settled"] * 1e3 for _, errors, _ in outcomes]
            lines.append(f"    {net:<7} {farads * 1e15:8.4f} fF   {shares[0]:+8.3f} / {shares[1]:+8.3f} mV")
        totals = [errors[index][0] * 1e3 for _, errors, _ in outcomes]
        lines.append(f"    section error                {totals[0]:+8.3f} / {totals[1]:+8.3f} mV")
    worst = max(outcomes, key=lambda outcome: abs(outcome[2]))
    for level, _, out in outcomes:
        lines.append(f"out at din {level:+g} V: {out * 1e3:+.3f} mV")
    passed = abs(worst[2]) * 1e3 <= bound_mv
    lines.append(f"worst: din {worst[0]:+g} V, {worst[2] * 1e3:+.3f} mV at out, "
                 + ("within the bound" if passed else "over the bound"))
    return lines, passed
