"""Thermal noise that the preset leaves on the sections' outputs at the release"""

import math

from . import extracted

BOLTZMANN = 1.380649e-23
ISLAND = ("x", "b", "c")
TOPS = ("t1", "t2")
FED_BACK = ("vo", "d")
TEMPERATURES_C = (27, 125)

# Device capacitance on x at tt, 27 C. The extraction's wiring lacks it, so it comes from the noise
# run of the nulling phase on the schematic, where x has no wiring; tests/test_section_noise.py
# holds this figure to that run.
X_DEVICES_F = 24.2e-15

# The charges of the nulling phase reach section 2 while its top plates sit on vcm, so they pass it at
# its DC gain. Those of the release and after pass it at its high-frequency gain (C1 + CR1)/(C2 + CR2),
# about 1 and not 2, as charge injected in the release bench shows.
LATE = (False, False, True, True)

SAMPLINGS = (
    "x, when the hold opens at the end of the nulling phase",
    "CR1 and CR2 (b and c), when their p2 switches open at the end of the nulling phase",
    "C1 and C2 (t1 and t2), when preb rises at the release",
    "CR1 and CR2 (b and c), when p1e falls at the end of the preset's p1",
)

# units of each sampling in SAMPLINGS and of its feedback path
SAMPLED_UNITS = ((), ("CR1", "CR2"), ("C1", "C2"), ("CR1", "CR2"))
FEEDBACK_UNITS = (("CR2",), ("CR2",), ("C2", "CR2"), ("C2",))


def pairs_of(netlist, coefficients):
    """Capacitance in F between each pair of nets of an extracted section: wiring and MIM units."""
    pairs = dict(netlist.wiring)
    for top, bottom, w, l in netlist.mims:
        if top != bottom:
            key = frozenset((top, bottom))
            pairs[key] = pairs.get(key, 0.0) + extracted.mim_ff(w, l, coefficients) * 1e-15
    return pairs


def between(pairs, inside, outside=None, besides=()):
    """Capacitance from the nets inside to the nets outside, or to every net but those inside and besides."""
    total = 0.0
    for pair, farads in pairs.items():
        inner = pair & set(inside)
        if len(pair) != 2 or len(inner) != 1:
            continue
        other = next(iter(pair - inner))
        if other not in besides and (outside is None or other in outside):
            total += farads
    return total


def samplings(pairs, x_devices=X_DEVICES_F):
    """(sampled capacitance, feedback capacitance) in F of each sampling in SAMPLINGS.

    A charge sampled on x, b or c is still on x, b and c in the preset's p1, where CR2 alone feeds
    back, and C2 then holds the output that this leaves. The top plates join when only C2 and CR2
    feed back, and the charge that b and c take away when p1e falls stays on C2."""
    preset = between(pairs, ISLAND, FED_BACK)
    joined = between(pairs, ISLAND + TOPS, FED_BACK)
    held = between(pairs, ("x",) + TOPS, FED_BACK)
    for name, farads in (("vo through CR2", preset), ("vo through C2", held)):
        if farads <= 0:
            raise extracted.ExtractionError(f"no capacitance from the summing node to {name}")
    found = [
        (between(pairs, ["x"], besides=ISLAND) + x_devices, preset),
        (between(pairs, ["b"], besides=ISLAND) + between(pairs, ["c"], besides=ISLAND), preset),
        (between(pairs, TOPS, besides=TOPS), joined),
        (between(pairs, ["b"]) + between(pairs, ["c"]), held),
    ]
    for name, (sampled, _) in zip(SAMPLINGS, found):
        if sampled <= 0:
            raise extracted.ExtractionError(f"no capacitance on {name.split(',')[0]}")
    return found


def predicted(counts, unit_f, fixed):
    """(sampled capacitance, feedback capacitance) in F of each sampling in SAMPLINGS, from the unit
    counts of C1, C2, CR1 and CR2, the unit's capacitance and the fixed (sampled, feedback) capacitance
    beside the units of each sampling."""
    found = []
    for sampled_units, feedback_units, (sampled, feedback) in zip(SAMPLED_UNITS, FEEDBACK_UNITS, fixed, strict=True):
        found.append((sampled + unit_f * sum(counts[name] for name in sampled_units),
                      feedback + unit_f * sum(counts[name] for name in feedback_units)))
    return found


def sigma_v(sampled, feedback, celsius):
    """Output noise in V rms of a charge sampled on a capacitance, referred through a feedback capacitance."""
    return math.sqrt(BOLTZMANN * (celsius + 273.15) * sampled) / feedback


def section_sigma(found, celsius):
    return math.sqrt(sum(sigma_v(sampled, feedback, celsius) ** 2 for sampled, feedback in found))


def cascade_sigma(first, second, gain):
    """Noise at out of two sections' noise, section 1's through a gain."""
    return math.hypot(gain * first, second)


def section_gains(counts):
    """A section's DC gain CR1/CR2 and its high-frequency gain (C1 + CR1)/(C2 + CR2), from unit counts."""
    return counts["CR1"] / counts["CR2"], (counts["C1"] + counts["CR1"]) / (counts["C2"] + counts["CR2"])


def gains_of(netlist, coefficients):
    """section_gains of an extracted section, from its MIM units."""
    units = extracted.capacitors(netlist, coefficients)
    return section_gains({name: units[name]["units"] for name in ("C1", "C2", "CR1", "CR2")})


def transfer(later, sampling):
    """Gain from a section's output to out through the sections after it, each (DC, high-frequency)."""
    gain = 1.0
    for dc, high in later:
        gain *= high if LATE[sampling] else dc
    return gain


def out_sigma(found, gains, celsius):
    """Noise in V rms at out from the samplings of each section, section 1 first. gains holds every
    section's (DC gain, high-frequency gain), and each sampling passes the later sections by transfer."""
    if len(found) != len(gains):
        raise ValueError(f"{len(found)} sections of samplings against {len(gains)} sections of gains")
    total = 0.0
    for index, section in enumerate(found):
        for sampling, (sampled, feedback) in enumerate(section):
            total += (sigma_v(sampled, feedback, celsius) * transfer(gains[index + 1:], sampling)) ** 2
    return math.sqrt(total)


def report(paths, coefficients=None, x_devices=X_DEVICES_F):
    """Report lines of both extracted sections, section 1 first."""
    coefficients = coefficients or extracted.kit_coefficients()
    netlists = [extracted.read(path) for path in paths]
    found = [samplings(pairs_of(netlist, coefficients), x_devices) for netlist in netlists]
    gains = [gains_of(netlist, coefficients) for netlist in netlists]

    lines = [f"device capacitance on x: {x_devices * 1e15:.1f} fF"]
    for number, (netlist, section) in enumerate(zip(netlists, found), 1):
        lines.append(f"section {number} ({netlist.name}), uV rms at vo: " + ", ".join(f"{t} C" for t in TEMPERATURES_C))
        for name, (sampled, feedback) in zip(SAMPLINGS, section):
            figures = "  ".join(f"{1e6 * sigma_v(sampled, feedback, t):7.1f}" for t in TEMPERATURES_C)
            lines.append(f"  {figures}  {name}: {sampled * 1e15:.1f} fF through {feedback * 1e15:.1f} fF")
        total = "  ".join(f"{1e6 * section_sigma(section, t):7.1f}" for t in TEMPERATURES_C)
        lines.append(f"  {total}  all")
    lines.append(f"out, section 1 through section 2's DC gain of {gains[1][0]:g} before its top plates rejoin x "
                 f"and its high-frequency gain of {gains[1][1]:.3f} after:")
    for t in TEMPERATURES_C:
        sigma = out_sigma(found, gains, t)
        lines.append(f"  {t} C: {1e6 * sigma:.1f} uV rms, {3e3 * sigma:.3f} mV at three sigma")
    return lines
