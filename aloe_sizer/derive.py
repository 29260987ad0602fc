"""Ratios from the target and the exact sampled response"""

import dataclasses
import math
from importlib import resources
from pathlib import Path

import numpy as np

from . import kit, release, tomlfile

BOUND_DB = 0.1
BOLTZMANN = 1.380649e-23
ROOM_KELVIN = 300.15
BAND_POINTS = 200
TARGET_KEYS = {"name", "gain", "dc_gain", "zeros", "poles", "fc", "frequencies", "band", "capacitors", "reference",
               "start_up"}
CAPACITOR_KEYS = {"unit_um", "c_units", "max_units"}
SEARCH = "search"
START_UP_KEYS = {"line_mv", "celsius", "smallest_um", "step_um", "noise", "random"}
RANDOM_KEYS = {"measured_mv", "measured_um", "residual_mv", "stores_mv"}

# fixed capacitance of each sampling in release.SAMPLINGS: (sampled, feedback) keys of [start_up.noise]
NOISE_PAIRS = (("hold_x", "feedback_preset"), ("nulling_b_c", "feedback_preset"),
               ("release_t1_t2", "feedback_joined"), ("preset_b_c", "feedback_held"))
NOISE_KEYS = {key for pair in NOISE_PAIRS for key in pair}


class TargetError(Exception):
    pass


class Refused(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Random:
    measured_mv: tuple
    measured_um: float
    residual_mv: float
    stores_mv: float

    def fixed_mv(self):
        return math.hypot(self.residual_mv, self.stores_mv)


@dataclasses.dataclass(frozen=True)
class StartUp:
    line_mv: float
    celsius: float
    smallest_um: float
    step_um: float
    fixed: tuple  # each section's (sampled, feedback) capacitance in F beside the units, by sampling
    random: Random


@dataclasses.dataclass(frozen=True)
class Share:
    unit_um: float
    unit_ff: float
    noise_mv: float
    random_mv: float

    @property
    def total_mv(self):
        return math.hypot(self.noise_mv, self.random_mv)


@dataclasses.dataclass(frozen=True)
class Target:
    name: str
    gain: float
    zeros: tuple
    poles: tuple
    fc: float
    frequencies: tuple
    band: tuple
    unit_um: float | None  # None: searched on the start-up grid
    c_units: int
    max_units: int
    reference_pf: float | None
    start_up: StartUp | None = None

    def continuous(self, frequency):
        """T(j 2 pi f)."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        value = self.gain * np.ones_like(s)
        for zero in self.zeros:
            value = value * (s - zero)
        for pole in self.poles:
            value = value / (s - pole)
        return value


@dataclasses.dataclass(frozen=True)
class Section:
    zero: float
    pole: float
    c1: float
    cr1: float
    c2: float
    cr2: float

    def response(self, frequency, fc):
        """The exact sampled response H(z) at z = exp(j 2 pi f / fc)."""
        z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / fc)
        difference = 1 - 1 / z
        return -(self.c1 * difference + self.cr1) / (self.c2 * difference + self.cr2)


@dataclasses.dataclass(frozen=True)
class Derived:
    target: Target
    sections: tuple
    quantised: tuple
    c_units: int
    unit_um: float
    unit_ff: float
    checks: list
    band_sampled_db: tuple
    band_quantised_db: tuple
    shares: tuple = ()  # start-up shares, the next smaller side first when the side was searched


def _number(path, key, value, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TargetError(f"{path}: {key} must be a number")
    if positive and value <= 0:
        raise TargetError(f"{path}: {key} must be above zero")
    return float(value)


def _count(path, key, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise TargetError(f"{path}: {key} must be a whole number of at least 1")
    return value


def _root(path, key, value):
    """A zero or pole: a number, or [re, im] for a complex one."""
    if isinstance(value, list) and len(value) == 2:
        return complex(_number(path, key, value[0], False), _number(path, key, value[1], False))
    return complex(_number(path, key, value, False), 0.0)


def _table(path, value, keys, name):
    if not isinstance(value, dict):
        raise TargetError(f"{path}: needs a [{name}] table")
    if unknown := set(value) - keys:
        raise TargetError(f"{path}: unknown keys in [{name}]: {', '.join(sorted(unknown))}")
    if missing := keys - set(value):
        raise TargetError(f"{path}: [{name}] needs {', '.join(sorted(missing))}")
    return value


def _numbers(path, key, value, length=None):
    if not isinstance(value, list) or not value or (length is not None and len(value) != length):
        size = "one number" if length is None else f"{length} numbers, one for each section"
        raise TargetError(f"{path}: {key} must be a list of {size}")
    return tuple(_number(path, key, entry, positive=False) for entry in value)


def _start_up(path, table, sections):
    """The [start_up] table: the line, the side grid and the inputs of the noise and random shares."""
    start_up = _table(path, table, START_UP_KEYS, "start_up")

    # noise: fixed capacitance beside the units, fF, section 1 first
    noise = _table(path, start_up["noise"], NOISE_KEYS, "start_up.noise")
    farads = {}
    for key in NOISE_KEYS:
        values = _numbers(path, f"start_up.noise.{key}", noise[key], sections)
        if key == "hold_x" and min(values) <= 0:
            raise TargetError(f"{path}: start_up.noise.hold_x must be above zero, because x holds no unit")
        if min(values) < 0:
            raise TargetError(f"{path}: start_up.noise.{key} must not be negative")
        farads[key] = [value * 1e-15 for value in values]
    fixed = tuple(tuple((farads[sampled][number], farads[feedback][number]) for sampled, feedback in NOISE_PAIRS)
                  for number in range(sections))

    # random share, three sigma at out
    given = _table(path, start_up["random"], RANDOM_KEYS, "start_up.random")
    measured = _numbers(path, "start_up.random.measured_mv", given["measured_mv"])
    if min(measured) <= 0:
        raise TargetError(f"{path}: start_up.random.measured_mv must be above zero")
    random = Random(measured, _number(path, "start_up.random.measured_um", given["measured_um"]),
                    _number(path, "start_up.random.residual_mv", given["residual_mv"], positive=False),
                    _number(path, "start_up.random.stores_mv", given["stores_mv"], positive=False))
    if min(random.residual_mv, random.stores_mv) < 0:
        raise TargetError(f"{path}: start_up.random.residual_mv and stores_mv must not be negative")
    if max(measured) <= random.fixed_mv():
        raise TargetError(f"{path}: the measured random share of {max(measured):g} mV is not above its fixed part "
                          f"of {random.fixed_mv():.3f} mV, so no part of it scales with the unit")

    celsius = _number(path, "start_up.celsius", start_up["celsius"], positive=False)
    if celsius <= -273.15:
        raise TargetError(f"{path}: start_up.celsius must lie above absolute zero")
    return StartUp(_number(path, "start_up.line_mv", start_up["line_mv"]), celsius,
                   _number(path, "start_up.smallest_um", start_up["smallest_um"]),
                   _number(path, "start_up.step_um", start_up["step_um"]), fixed, random)


def default_target():
    """The embedded target of the first release."""
    return resources.files("aloe_sizer").joinpath("targets", "scf_bump.toml")


def read_target(path=None):
    """The target in a TOML file (the embedded default when None), or TargetError."""
    source = default_target() if path is None else Path(path)
    table = tomlfile.load(source, TargetError, "target")
    if unknown := set(table) - TARGET_KEYS:
        raise TargetError(f"{source}: unknown keys {', '.join(sorted(unknown))}")

    # zeros and poles
    roots = {}
    for key in ("zeros", "poles"):
        if not isinstance(table.get(key), list) or not table[key]:
            raise TargetError(f"{source}: needs {key} = [...] in rad/s")
        roots[key] = tuple(_root(source, key, value) for value in table[key])

    # gain
    given = [key for key in ("gain", "dc_gain") if key in table]
    if len(given) != 1:
        raise TargetError(f"{source}: give exactly one of gain (the high-frequency gain constant) and dc_gain")
    gain = _number(source, given[0], table[given[0]], positive=False)
    if gain == 0:
        raise TargetError(f"{source}: {given[0]} must not be zero")
    if given[0] == "dc_gain":
        if any(root == 0 for root in roots["zeros"]):
            raise TargetError(f"{source}: dc_gain can't be met with a zero at DC")
        gain = (gain * np.prod(roots["poles"]) / np.prod(roots["zeros"])).real

    # clock and frequencies
    fc = _number(source, "fc", table.get("fc"))
    frequencies = table.get("frequencies")
    if not isinstance(frequencies, list) or not frequencies:
        raise TargetError(f"{source}: needs frequencies = [...] in Hz, where the response is checked")
    frequencies = tuple(_number(source, "frequencies", value) for value in frequencies)
    band = table.get("band")
    if not isinstance(band, list) or len(band) != 2:
        raise TargetError(f"{source}: needs band = [low, high] in Hz")
    band = tuple(_number(source, "band", value) for value in band)
    if band[0] >= band[1]:
        raise TargetError(f"{source}: band must rise from low to high")
    if max(frequencies + band) >= fc / 2:
        raise TargetError(f"{source}: every frequency must lie below half the clock rate")

    # capacitor bounds
    capacitors = table.get("capacitors")
    if not isinstance(capacitors, dict):
        raise TargetError(f"{source}: needs a [capacitors] table with unit_um, c_units and max_units")
    if unknown := set(capacitors) - CAPACITOR_KEYS:
        raise TargetError(f"{source}: unknown keys in [capacitors]: {', '.join(sorted(unknown))}")
    if missing := CAPACITOR_KEYS - set(capacitors):
        raise TargetError(f"{source}: [capacitors] needs {', '.join(sorted(missing))}")
    reference = table.get("reference", {})
    if not isinstance(reference, dict) or set(reference) - {"c_pf"}:
        raise TargetError(f"{source}: [reference] holds only c_pf")
    reference_pf = _number(source, "c_pf", reference["c_pf"]) if "c_pf" in reference else None

    # unit side and the start-up line
    start_up = _start_up(source, table["start_up"], len(roots["poles"])) if "start_up" in table else None
    if capacitors["unit_um"] == SEARCH:
        if start_up is None:
            raise TargetError(f'{source}: unit_um = "{SEARCH}" needs a [start_up] table with the line and its inputs')
        unit_um = None
    else:
        unit_um = _number(source, "unit_um", capacitors["unit_um"])

    return Target(
        name=str(table.get("name", source.stem)),
        gain=gain,
        zeros=roots["zeros"],
        poles=roots["poles"],
        fc=fc,
        frequencies=frequencies,
        band=band,
        unit_um=unit_um,
        c_units=_count(source, "c_units", capacitors["c_units"]),
        max_units=_count(source, "max_units", capacitors["max_units"]),
        reference_pf=reference_pf,
        start_up=start_up,
    )


def _realisable(target):
    """Refuse roots that the inverting first-order section can't build."""
    for kind, roots in (("zero", target.zeros), ("pole", target.poles)):
        for root in roots:
            if root.imag != 0:
                raise Refused(f"the {kind} at {root.real:g}{root.imag:+g}j rad/s is not real, "
                              "and a complex pair has no split into first-order sections")
            if root.real >= 0:
                raise Refused(f"the {kind} at {root.real:g} rad/s is not negative, "
                              "so its switched capacitor would be zero or negative")
    if len(target.zeros) != len(target.poles):
        raise Refused(f"{len(target.zeros)} zeros against {len(target.poles)} poles; "
                      "each section realises exactly one zero and one pole")
    inverted = (-1) ** len(target.poles)
    if np.sign(target.gain) != inverted:
        sign = "inverts" if inverted < 0 else "does not invert"
        raise Refused(f"a cascade of {len(target.poles)} inverting sections {sign}, against a gain of {target.gain:g}")


def sections(target):
    """The target split into sections -(C1/C2)(s + a)/(s + b), with C2 = 1 and the unquantised ratios."""
    _realisable(target)
    zeros = sorted(-root.real for root in target.zeros)
    poles = sorted(-root.real for root in target.poles)
    share = abs(target.gain) ** (1 / len(poles))
    return tuple(Section(zero, pole, share, zero * share / target.fc, 1.0, pole / target.fc)
                 for zero, pole in zip(zeros, poles))


def cascade(parts, frequency, fc):
    value = np.ones_like(np.asarray(frequency, dtype=float), dtype=complex)
    for part in parts:
        value = value * part.response(frequency, fc)
    return value


def decibels(value):
    return 20 * np.log10(np.abs(value))


def worst(deviations):
    """The (frequency, deviation) of the largest magnitude; the first such when two tie."""
    if not deviations:
        raise ValueError("no deviations to compare")
    return max(deviations, key=lambda pair: abs(pair[1]))


def quantise(parts, units, fc):
    """Sections with C2 of the given unit count and every capacitor rounded to whole units."""
    rounded = []
    for part in parts:
        c2 = units
        c1 = max(1, round(part.c1 * units))
        cr1 = round(part.zero * c1 / fc)
        cr2 = round(part.pole * c2 / fc)
        rounded.append(Section(part.zero, part.pole, c1, cr1, c2, cr2))
    return tuple(rounded)


def total_units(parts):
    return int(sum(part.c1 + part.cr1 + part.c2 + part.cr2 for part in parts))


def grid(target):
    """DC, the check frequencies and the band, where quantisation is judged."""
    band = np.geomspace(target.band[0], target.band[1], BAND_POINTS)
    return np.concatenate(([0.0], np.asarray(target.frequencies), band))


def share(start_up, rounded, side_um):
    """The predicted noise and random share at release, three sigma at out in mV, with units of the given side."""
    unit_ff = kit.mim_unit_ff(side_um)
    found = [release.predicted({"C1": part.c1, "C2": part.c2, "CR1": part.cr1, "CR2": part.cr2}, unit_ff * 1e-15, fixed)
             for part, fixed in zip(rounded, start_up.fixed, strict=True)]
    gains = [release.section_gains({"C1": part.c1, "C2": part.c2, "CR1": part.cr1, "CR2": part.cr2}) for part in rounded]
    noise_mv = 3e3 * release.out_sigma(found, gains, start_up.celsius)

    # random share: the measured part above the fixed one scales as the inverse of the unit's capacitance
    random = start_up.random
    measured = max(random.measured_mv)
    scaling = math.sqrt(measured ** 2 - random.fixed_mv() ** 2) * kit.mim_unit_ff(random.measured_um) / unit_ff
    return Share(side_um, unit_ff, noise_mv, math.hypot(scaling, random.fixed_mv()))


def _within_kit(side_um, what):
    low, high = kit.mim_side_limits()
    if not low <= side_um <= high:
        raise Refused(f"{what} of {side_um:g} um lies outside the kit's {low:g} to {high:g} um of a cap_mim_m3_1 side")
    return low, high


def choose_side(start_up, rounded):
    """(next smaller side's share or None, chosen share): the smallest side on the grid whose share fits the line."""
    low, high = _within_kit(start_up.smallest_um, "the smallest side of the search")
    nearest = None
    for step in range(int(math.floor((high - start_up.smallest_um) / start_up.step_um + 1e-9)) + 1):
        side = round(start_up.smallest_um + step * start_up.step_um, 9)
        found = share(start_up, rounded, side)
        if found.total_mv <= start_up.line_mv:
            smaller = side - start_up.step_um
            return (share(start_up, rounded, smaller) if smaller >= low else None), found
        if nearest is None or found.total_mv < nearest.total_mv:
            nearest = found
    raise Refused(f"no side from {start_up.smallest_um:g} um up to the kit's largest of {high:g} um fits the "
                  f"line of {start_up.line_mv:g} mV; the nearest, {nearest.unit_um:g} um, gives "
                  f"{nearest.total_mv:.3f} mV (noise {nearest.noise_mv:.3f} mV, random {nearest.random_mv:.3f} mV)")


def derive(target, bound_db=BOUND_DB):
    """Ratios, units and responses of a target, or Refused with the reason."""
    parts = sections(target)
    frequencies = np.asarray(target.frequencies)

    # sampled response of the unquantised ratios against T(jw)
    sampled = decibels(cascade(parts, frequencies, target.fc))
    continuous = decibels(target.continuous(frequencies))
    frequency, deviation = worst(list(zip(target.frequencies, sampled - continuous)))
    if abs(deviation) > bound_db:
        raise Refused(f"the clock of {target.fc:g} Hz is too low: the sampled response lies {deviation:+.5f} dB "
                      f"from T(jw) at {frequency:g} Hz, beyond {bound_db:g} dB")

    # fewest units that hold the quantised response to the sampled target
    judged = grid(target)
    sampled_target = decibels(cascade(parts, judged, target.fc))
    units, best = target.c_units, None
    while True:
        rounded = quantise(parts, units, target.fc)
        if total_units(rounded) > target.max_units:
            found = "" if best is None else f" (the best, at C2 = {best[0]} units, is {best[1]:.4f} dB off)"
            raise Refused(f"no rounding within {target.max_units} units holds the quantised response within "
                          f"{bound_db:g} dB of the sampled target{found}")
        if all(part.cr1 >= 1 and part.cr2 >= 1 for part in rounded):
            error = max(abs(decibels(cascade(rounded, judged, target.fc)) - sampled_target))
            if best is None or error < best[1]:
                best = (units, error)
            if error <= bound_db:
                break
        units += 1

    # unit side
    shares = ()
    if target.unit_um is None:
        smaller, chosen = choose_side(target.start_up, rounded)
        shares = (chosen,) if smaller is None else (smaller, chosen)
        unit_um = chosen.unit_um
    else:
        unit_um = target.unit_um
        _within_kit(unit_um, "the unit's side")
        if target.start_up is not None:
            shares = (share(target.start_up, rounded, unit_um),)
    unit_ff = kit.mim_unit_ff(unit_um)

    # report
    quantised = decibels(cascade(rounded, frequencies, target.fc))
    checks = [{"frequency": f, "continuous_db": c, "sampled_db": s, "quantised_db": q,
               "sampled_error_db": s - c, "quantised_error_db": q - s}
              for f, c, s, q in zip(target.frequencies, continuous, sampled, quantised)]
    band = np.geomspace(target.band[0], target.band[1], BAND_POINTS)
    band_sampled = decibels(cascade(parts, band, target.fc)) - decibels(target.continuous(band))
    band_quantised = decibels(cascade(rounded, band, target.fc)) - decibels(cascade(parts, band, target.fc))
    return Derived(target, parts, rounded, units, unit_um, unit_ff, checks,
                   worst(list(zip(band, band_sampled))), worst(list(zip(band, band_quantised))), shares)


def kt_c_noise_mv(capacitance_ff):
    return math.sqrt(BOLTZMANN * ROOM_KELVIN / (capacitance_ff * 1e-15)) * 1e3


def table(derived):
    """The terminal report."""
    target = derived.target
    lines = [f"target {target.name}: fc {target.fc:g} Hz, gain constant {target.gain:g}, "
             f"{len(derived.sections)} inverting sections"]
    lines.append("")
    lines.append("section  zero rad/s  pole rad/s   C1/C2  CR1/C1  CR2/C2    C1   C2  CR1  CR2 units")
    for number, (part, rounded) in enumerate(zip(derived.sections, derived.quantised), 1):
        lines.append(f"{number:7d}  {part.zero:10g}  {part.pole:10g}  {part.c1:6.4f}  {part.cr1 / part.c1:6.4f}  "
                     f"{part.cr2 / part.c2:6.4f}  {rounded.c1:4d} {rounded.c2:4d} {rounded.cr1:4d} {rounded.cr2:4d}")
    smallest = min(min(part.cr1, part.cr2) for part in derived.quantised) * derived.unit_ff
    lines.append("")
    lines.append(f"unit: {derived.unit_um:g} um square cap_mim_m3_1, {derived.unit_ff:.2f} fF nominal; "
                 f"C2 = {derived.c_units} units ({derived.c_units * derived.unit_ff / 1000:.3f} pF), "
                 f"{total_units(derived.quantised)} units in all")
    lines.append(f"kT/C noise of the smallest capacitor ({smallest:.1f} fF) at 27 C: {kt_c_noise_mv(smallest):.3f} mV rms")
    if derived.shares:
        start_up = target.start_up
        how = "searched" if target.unit_um is None else "fixed by the target"
        lines.append("")
        lines.append(f"noise at release at {start_up.celsius:g} C and random share, three sigma at out, against the "
                     f"line of {start_up.line_mv:g} mV (side {how}):")
        lines.append("  side um   unit fF   noise mV   random mV   sum mV")
        for found in derived.shares:
            verdict = "fits" if found.total_mv <= start_up.line_mv else "over the line"
            chosen = ", chosen" if found.unit_um == derived.unit_um and target.unit_um is None else ""
            lines.append(f"  {found.unit_um:7g}   {found.unit_ff:7.2f}   {found.noise_mv:8.3f}   {found.random_mv:9.3f}   "
                         f"{found.total_mv:6.3f}  {verdict}{chosen}")
    if target.reference_pf is not None:
        lines.append("")
        lines.append(f"at C2 = {target.reference_pf:g} pF (the reference design's scale):")
        for number, part in enumerate(derived.sections, 1):
            lines.append(f"  section {number}: C1 {part.c1 * target.reference_pf:g} pF, "
                         f"CR1 {part.cr1 * target.reference_pf:g} pF, CR2 {part.cr2 * target.reference_pf:g} pF")
    lines.append("")
    lines.append("frequency Hz   |T(jw)| dB   sampled dB   quantised dB   sampled - T dB   quantised - sampled dB")
    for check in derived.checks:
        lines.append(f"{check['frequency']:12g}   {check['continuous_db']:10.4f}   {check['sampled_db']:10.4f}   "
                     f"{check['quantised_db']:12.4f}   {check['sampled_error_db']:+14.4f}   "
                     f"{check['quantised_error_db']:+22.4f}")
    low, high = target.band
    lines.append(f"over {low:g} Hz to {high:g} Hz: sampled - T at most {derived.band_sampled_db[1]:+.4f} dB "
                 f"(at {derived.band_sampled_db[0]:.1f} Hz), quantised - sampled at most "
                 f"{derived.band_quantised_db[1]:+.4f} dB (at {derived.band_quantised_db[0]:.1f} Hz)")
    return "\n".join(lines)


def _toml_number(value):
    return repr(float(value))


def ratios_text(derived):
    """The machine-readable ratios file."""
    target = derived.target
    lines = [
        f"# Generated by aloe-sizer derive from the target {target.name}; do not edit, run the command again",
        f'target = "{target.name}"',
        f"fc = {_toml_number(target.fc)}",
        f"gain = {_toml_number(target.gain)}",
        f"unit_um = {_toml_number(derived.unit_um)}",
        f"unit_ff = {derived.unit_ff:.4f}",
        f"c_units = {derived.c_units}",
        f"total_units = {total_units(derived.quantised)}",
    ]
    if derived.shares:
        found = derived.shares[-1]
        lines += ["", "[start_up]", f"line_mv = {_toml_number(target.start_up.line_mv)}",
                  f"celsius = {_toml_number(target.start_up.celsius)}", f"noise_mv = {found.noise_mv:.4f}",
                  f"random_mv = {found.random_mv:.4f}", f"total_mv = {found.total_mv:.4f}"]
    for part, rounded in zip(derived.sections, derived.quantised):
        lines += [
            "",
            "[[section]]",
            f"zero = {_toml_number(part.zero)}",
            f"pole = {_toml_number(part.pole)}",
            f"c1_c2 = {_toml_number(part.c1)}",
            f"cr1_c1 = {_toml_number(part.cr1 / part.c1)}",
            f"cr2_c2 = {_toml_number(part.cr2 / part.c2)}",
            f"c1_units = {rounded.c1}",
            f"c2_units = {rounded.c2}",
            f"cr1_units = {rounded.cr1}",
            f"cr2_units = {rounded.cr2}",
        ]
    for check in derived.checks:
        lines += ["", "[[check]]"] + [f"{key} = {value:.6f}" for key, value in check.items()]
    return "\n".join(lines) + "\n"


def plot(derived, path):
    """|T(jw)|, the sampled target and the quantised response against frequency."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    target = derived.target
    band = np.geomspace(target.band[0], target.band[1], 400)
    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    axes.semilogx(band, decibels(target.continuous(band)), label="T(jw)")
    axes.semilogx(band, decibels(cascade(derived.sections, band, target.fc)), "--", label="sampled target")
    axes.semilogx(band, decibels(cascade(derived.quantised, band, target.fc)), ":",
                  label=f"quantised, C2 = {derived.c_units} units")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("magnitude (dB)")
    axes.set_title(f"{target.name} at fc = {target.fc:g} Hz")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
