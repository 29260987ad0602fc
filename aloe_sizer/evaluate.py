"""Sizing bench: the two sections at schematic level at every corner"""

import dataclasses
import json
import math
import re
import time
from pathlib import Path

import numpy as np

from . import cells, loops, models, pelgrom, place, runner, sampling, sizes, spice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
NETLISTS = Path("build/xschem")
SECTIONS = ("scf_section1", "scf_section2")
SWITCHES = ("scf_tgate", "scf_xswitch", "scf_xswitch_s2", "scf_xswitch_hold", "scf_xswitch_top")
KIT_DEVICE = re.compile(r"^sky130_fd_pr__")

# transient settings
PERIOD_S = 100e-6
RELEASE_AFTER_S = 100e-6
FIT_SAMPLES = 30
DECAY_PERIODS = 200
DINS = (0.8, -0.8)
DUTIES = (0.45, 0.55)
SETTLE_BAND_V = 1e-3
STEP_TOLERANCE = 0.02
FROZEN_US = 50.0

# op-amp settings
SWING_VDD = 3.0
SWING_POINTS = np.round(np.arange(-1.45, 1.4501, 0.05), 3)
# The swing ends where the gain falls below 60 dB: there a 1.25 V output in a loop of feedback factor
# 0.5 lies about 2.5 mV from its ideal value.
SWING_FLOOR_DB = 60.0
NULLING_SIGMAS = 4.0
MISMATCH_CORNER = "tt"

# time points allowed per run, as a multiple of the points that the maximum step alone gives
STEP_FACTOR = 20


class EvaluationError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Constraint:
    name: str
    about: str
    unit: str
    minimum: float = None
    maximum: float = None
    magnitude: float = None  # bound on the absolute value

    def margin(self, value):
        """Distance inside the bound, negative outside it."""
        if value is None or not math.isfinite(value):
            return -math.inf
        if self.magnitude is not None:
            return self.magnitude - abs(value)
        if self.minimum is not None:
            return value - self.minimum
        return self.maximum - value

    def bound(self):
        if self.magnitude is not None:
            return f"|x| <= {self.magnitude:g}"
        if self.minimum is not None:
            return f">= {self.minimum:g}"
        return f"<= {self.maximum:g}"


CONSTRAINTS = (
    Constraint("settle_us", "settling of a 1 V step to 1 mV, slower section", "us", maximum=35.0),
    Constraint("release_mv", "release error at out against the settled value, worst din and duty", "mV", magnitude=2.0),
    Constraint("settled_offset_mv", "settled out less vcm and the input, worst din", "mV", magnitude=10.0),
    Constraint("pm_deg", "phase margin, worst loop of p1, the preset's p1 and the nulling", "deg", minimum=55.0),
    Constraint("gain_db", "open-loop gain at 1 Hz in p1, lower section", "dB", minimum=80.0),
    Constraint("offset_mv", "systematic offset of the op-amp as a buffer", "mV", magnitude=0.3),
    Constraint("nulling_residual_mv", "residual after a 44 us nulling with four sigma injected", "mV", magnitude=0.05),
    Constraint("nulling_settle_mv", "nulling at 44 us against 300 us, four sigma injected", "mV", magnitude=0.05),
    Constraint("swing_v", "output swing about vdd/2 at 3.0 V with the open-loop gain above 60 dB", "V", minimum=1.25),
)
OBJECTIVE = "idd_ua"


# sized netlists

def _subcircuits(text):
    """{name: lines} of every subcircuit in an xschem netlist, the top one un-commented, continuations joined.
    A cell that two netlists both hold must be alike in both."""
    text = re.sub(r"(?m)^\*\*(\.subckt|\.ends)", r"\1", text)
    try:
        found = spice.definitions(spice.joined_lines(text))
    except spice.NetlistError as error:
        raise EvaluationError(str(error)) from None
    return {name: [" ".join([".subckt", name, *ports]), *body, ".ends"] for name, (ports, body) in found.items()}


def _set(line, key, value):
    changed, count = re.subn(rf"(?<=\s){key}=\S+", f"{key}={value:g}", line)
    if count != 1:
        raise EvaluationError(f"a device line has {count} {key}= keys: {line.split()[0]}")
    return changed


def sized_cell(lines, read):
    """The subcircuit's lines with each device's W, L and unit count taken from the sizes."""
    devices = {device.name: device for device in cells.CELLS[read.cell]}
    out, done = [], set()
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 3:
            out.append(line)
            continue
        _, _, model, _ = spice.element(line)
        if not KIT_DEVICE.match(model):
            out.append(line)
            continue
        base = re.sub(r"\[\d+\]$", "", words[0][1:])
        if base not in devices:
            raise EvaluationError(f"{read.cell}: the netlist has a device {words[0]} that the sizes file does not know")
        if base in done:
            continue
        done.add(base)
        size = read[base]
        line = _set(_set(line, "W", size.w), "L", size.l)
        if devices[base].repeated:
            rest = line.split(None, 1)[1]
            out += [f"X{base}[{index}] {rest}" for index in reversed(range(size.count))]
        else:
            out.append(line)
    if missing := [name for name in devices if name not in done]:
        raise EvaluationError(f"{read.cell}: the netlist lacks {', '.join(missing)}")
    return out


def read_design(opamp_path):
    """The op-amp's sizes and the switch sizes beside them, {cell: Sizes}."""
    opamp_path = Path(opamp_path)
    design = {"scf_opamp": sizes.read(opamp_path)}
    if design["scf_opamp"].cell != "scf_opamp":
        raise EvaluationError(f"{opamp_path}: cell {design['scf_opamp'].cell}, not scf_opamp")
    for cell in SWITCHES:
        design[cell] = sizes.read(opamp_path.parent / f"{cell}.toml")
        if design[cell].cell != cell:
            raise EvaluationError(f"{design[cell].path}: cell {design[cell].cell}, not {cell}")
    return design


def netlist(design, folder=NETLISTS):
    """Every subcircuit of the two sections, with the design's sizes written into its cells."""
    texts = []
    for section in SECTIONS:
        path = Path(folder, f"{section}.spice")
        if not path.is_file():
            raise EvaluationError(f"{path}: no section netlist; run 'make netlists' first")
        texts.append(path.read_text())
    found = _subcircuits("\n".join(texts))
    for section in SECTIONS:
        if section not in found:
            raise EvaluationError(f"{folder}/{section}.spice holds no subcircuit {section}")
    for cell, read in design.items():
        if cell not in found:
            raise EvaluationError(f"the section netlists hold no subcircuit {cell}")
        found[cell] = sized_cell(found[cell], read)
    return "\n".join(line for lines in found.values() for line in lines) + "\n"


def array_counts(text, cell):
    """Unit counts of C1, C2, CR1 and CR2 in an array subcircuit of the netlist."""
    block = _subcircuits(text).get(cell)
    if block is None:
        raise EvaluationError(f"the netlist holds no {cell}")
    counts = {}
    for line in block:
        match = re.match(r"^X(C1|C2|CR1|CR2)\[\d+\]\s", line) or re.match(r"^X(C1|C2|CR1|CR2)\s", line)
        if match:
            counts[match[1]] = counts.get(match[1], 0) + 1
    return counts


def section_counts(ratios_path, text):
    """The unit counts of each section from the ratios file, checked against the arrays in the netlist."""
    try:
        ratios = place.read_ratios(ratios_path)
    except place.PlaceError as error:
        raise EvaluationError(str(error)) from None
    counts = {}
    for section in ratios.sections:
        given = {name: section.counts[name] for name in ("C1", "C2", "CR1", "CR2")}
        drawn = array_counts(text, f"scf_caparray{section.number}")
        if drawn != given:
            raise EvaluationError(f"section {section.number}: the ratios give {given} units, the array netlist {drawn}")
        counts[str(section.number)] = given
    if set(counts) != {"1", "2"}:
        raise EvaluationError(f"{ratios_path}: the bench takes two sections, not {len(counts)}")
    return counts


# decks

def _circuit(name):
    """A bench's circuit: its lines after the title and before the control block."""
    path = BENCHES / name
    lines = path.read_text().splitlines()[1:]
    if ".control" not in lines:
        raise EvaluationError(f"{path} has no control block")
    return "\n".join(lines[:lines.index(".control")]) + "\n"


def _replaced(text, old, new):
    if text.count(old) != 1:
        raise EvaluationError(f"a bench holds {text.count(old)} copies of {old!r}, not one")
    return text.replace(old, new)


def _steps(stop, maximum_step):
    return int(STEP_FACTOR * stop / maximum_step)


def step_run(corner, header, cells_text):
    stop, maximum = 247e-6, 50e-9
    steps = _steps(stop, maximum)
    deck = (f"* step of both sections at {corner.name}\n{header}{cells_text}{_circuit('section_settle.sp')}"
            + runner.control([f"tran 10n {stop:g} 0 {maximum:g}"], [["v(vi)", "v(p1e)", "v(vo1)", "v(vo2)", "i(vdd)"]],
                             steps=steps))
    return runner.Run(f"{corner.name}/step", deck, steps)


def _case(din, duty):
    return f"{'p' if din > 0 else 'n'}{abs(din) * 10:02.0f}_{duty * 100:02.0f}"


def release_run(corner, header, cells_text, din, duty, samples=FIT_SAMPLES):
    """The preset, its release and enough periods for the given number of end-of-p1 samples."""
    stop, maximum = RELEASE_AFTER_S + (samples + 0.6) * PERIOD_S, 0.5e-6
    steps = _steps(stop, maximum)
    body = _replaced(_circuit("section_release.sp"), "din=0.8 duty=0.45", f"din={din:g} duty={duty:g}")
    deck = (f"* release at din {din:g} V, duty {duty:g}, at {corner.name}\n{header}{cells_text}{body}"
            ".options reltol=1e-5\n"
            + runner.control([f"tran 10n {stop:g} 0 {maximum:g}"], [["v(p1e)", "v(vo1)", "v(vo2)"]], steps=steps))
    tag = "" if samples == FIT_SAMPLES else f"_{samples}"
    return runner.Run(f"{corner.name}/release_{_case(din, duty)}{tag}", deck, steps)


def loop_run(corner, header, cells_text):
    try:
        split = loops.split(cells_text)
    except spice.NetlistError as error:
        raise EvaluationError(str(error)) from None
    circuit, vectors = [], []
    for section in loops.CELLS:
        for state in loops.STATES:
            tag = f"{section}{state}"
            circuit += loops.instance(section, state) + [""]
            vectors += [f"v(sum{tag})", f"v(gate{tag})", f"v(store{tag})", f"v(sgate{tag})", f"v(vo{tag})"]
    deck = (f"* frozen loops at {corner.name}\n{header}{split}.param ibias=0.25u cload=3p\n"
            "vdd vdd 0 {vdd}\nvcm cm 0 {vdd/2}\n" + "\n".join(circuit) + "\n.options gmin=1e-15\n"
            + runner.control(["ac dec 40 0.1 100meg"], [vectors]))
    return runner.Run(f"{corner.name}/loop", deck)


DC_CIRCUIT = f"""
.param ibias=0.25u

* buffer at the corner's supply, stores held at vcm as a nulling at zero offset leaves them
vdd vdd 0 {{vdd}}
vcm cm 0 {{vdd/2}}
ib vdd bias {{ibias}}
xamp vdd 0 cm out out bias 0 cm 0 0 scf_opamp
vsa xamp.store_out cm 0
vsb xamp.store_cm cm 0

* op-amp on {SWING_VDD:g} V held at out = vset by a unity loop, for the gain along the output range
vsw vsw 0 {SWING_VDD:g}
vcms cms 0 {SWING_VDD / 2:g}
ibs vsw biass {{ibias}}
xswing vsw 0 cms inns outs biass 0 cms 0 0 scf_opamp
vsas xswing.store_out cms 0
vsbs xswing.store_cm cms 0
vset set 0 dc {SWING_VDD / 2:g} ac 1
eloop inns cms outs set 1

* Tighten the tolerances, because the default ones leave the systematic offset about 3 uV off.
.options gmin=1e-15 reltol=1e-6 vntol=1e-9
"""


def dc_run(corner, header, cells_text):
    analyses = ["op"] + [f"alter vset dc={SWING_VDD / 2 + point:g}\nac lin 1 1 1" for point in SWING_POINTS]
    vectors = [["v(out)", "v(cm)", *pelgrom.gm_vectors("xamp").values()]]
    vectors += [["v(outs)", "v(inns)", "v(cms)", "v(set)"]] * len(SWING_POINTS)
    deck = f"* op-amp offset and swing at {corner.name}\n{header}{cells_text}{DC_CIRCUIT}" + runner.control(analyses, vectors)
    return runner.Run(f"{corner.name}/dc", deck)


def nulling_run(corner, header, cells_text, offset):
    body = _replaced(_circuit("opamp_az.sp"), "voff=0 ", f"voff={offset:.6g} ")
    analyses = ["tran 20n 150u", "alterparam tae=305u\nalterparam te=305.2u\nreset\ntran 20n 406u"]
    steps = _steps(406e-6, 20e-9)
    deck = (f"* nulling with {offset * 1000:+.3f} mV injected at {corner.name}\n{header}{cells_text}{body}"
            + runner.control(analyses, [["v(out)", "v(cm)"]] * 2, steps=steps))
    sign = "p" if offset >= 0 else "n"
    return runner.Run(f"{corner.name}/nulling_{sign}", deck, steps)


# figures

def _at(result, name, when, plot=0):
    return float(np.interp(when, result.vector("time", plot).real, result.vector(name, plot).real))


def step_figures(result, counts):
    record = {"time": result.vector("time").real, "vi": result.vector("v(vi)").real,
              "p1e": result.vector("v(p1e)").real, "vo1": result.vector("v(vo1)").real,
              "vo2": result.vector("v(vo2)").real}
    try:
        found = sampling.settle_figures(record, counts, SETTLE_BAND_V, STEP_TOLERANCE, FROZEN_US)
    except sampling.SamplingError as error:
        raise EvaluationError(f"{result.name}: {error}") from None

    # average supply over the whole period before the step
    time_s, current = record["time"], -result.vector("i(vdd)").real
    start, end = PERIOD_S + 0.5e-6, 2 * PERIOD_S + 0.5e-6
    inside = (time_s >= start) & (time_s <= end)
    if inside.sum() < 10:
        raise EvaluationError(f"{result.name}: too few points in the period that gives the supply current")
    found["idd_ua"] = 1e6 * np.trapezoid(current[inside], time_s[inside]) / (time_s[inside][-1] - time_s[inside][0])
    return found


def release_figures(result, counts, din, vdd):
    """Largest fitted error of section 1 and of out in mV, and the settled offset at out."""
    time_s = result.vector("time").real
    samples_at = sampling.end_of_p1(time_s, result.vector("v(p1e)").real)
    samples_at = samples_at[samples_at > RELEASE_AFTER_S]
    if len(samples_at) < FIT_SAMPLES:
        raise EvaluationError(f"{result.name}: {len(samples_at)} end-of-p1 samples after the release, not {FIT_SAMPLES}")
    samples_at = samples_at[:FIT_SAMPLES]
    p = sampling.pole(counts["1"])
    if abs(p - sampling.pole(counts["2"])) > 1e-9:
        raise EvaluationError("the sections' poles differ; the cascade's fit takes one repeated pole")
    found = {}
    for name, vector, repeated in (("1", "v(vo1)", False), ("out", "v(vo2)", True)):
        samples = np.interp(samples_at, time_s, result.vector(vector).real)
        try:
            settled, error, period = sampling.fitted_release(samples, p, repeated, DECAY_PERIODS)
        except sampling.SamplingError as failure:
            raise EvaluationError(f"{result.name}: {failure}") from None
        found[f"release{name}_mv"] = 1000 * error
        found[f"release{name}_period"] = period
        found[f"settled{name}_v"] = settled
    gain = sampling.dc_gain(counts["1"]) * sampling.dc_gain(counts["2"])
    found["settled_offset_mv"] = 1000 * (found["settledout_v"] - vdd / 2 - gain * din)
    return found


def phase_margin(frequency, loop):
    """Loop gain at the lowest frequency in dB, and the phase margin and frequency of the first
    downward unity crossing."""
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    below = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if len(below) == 0:
        raise EvaluationError("the loop gain never falls through 0 dB")
    index = below[0]
    fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    crossing = np.exp(np.log(frequency[index]) + fraction * (np.log(frequency[index + 1]) - np.log(frequency[index])))
    at_crossing = phase[index] + fraction * (phase[index + 1] - phase[index])
    return magnitude[0], 180 + at_crossing, crossing


def loop_figures(result):
    frequency = result.vector("frequency").real
    if abs(frequency[0] - 0.1) > 1e-9 or not np.any(np.isclose(frequency, loops.DC_HZ)):
        raise EvaluationError(f"{result.name}: the AC sweep does not hold {loops.DC_HZ} Hz")
    at_dc = int(np.argmin(np.abs(frequency - loops.DC_HZ)))
    found, cases = {}, {}
    for section in loops.CELLS:
        for state in loops.STATES:
            tag = f"{section}{state}"
            near, far = (f"store{tag}", f"sgate{tag}") if state == "nulling" else (f"sum{tag}", f"gate{tag}")
            loop = -result.vector(f"v({near})") / result.vector(f"v({far})")
            try:
                _, margin, crossing = phase_margin(frequency, loop)
            except EvaluationError as error:
                raise EvaluationError(f"{result.name}: section {section}, {state}: {error}") from None
            found[f"loop{section}_{state}_db"] = 20 * math.log10(abs(loop[at_dc]))
            found[f"pm{section}_{state}_deg"] = margin
            found[f"ugf{section}_{state}_khz"] = crossing / 1000
            if state == "p1":
                gain = -result.vector(f"v(vo{tag})") / result.vector(f"v({far})")
                found[f"gain{section}_db"] = 20 * math.log10(abs(gain[at_dc]))
    return found


def dc_figures(result):
    found = {"offset_mv": 1000 * (result.vector("v(out)", 0)[0].real - result.vector("v(cm)", 0)[0].real)}
    gains = []
    for index in range(1, len(SWING_POINTS) + 1):
        outs, inns, cms = (result.vector(name, index)[0] for name in ("v(outs)", "v(inns)", "v(cms)"))
        gains.append(20 * math.log10(abs(outs / (cms - inns))))
    found.update(swing_figures(SWING_POINTS, np.array(gains)))
    return found


def swing_figures(points, gains_db):
    """The excursion from vdd/2 on each side over which the gain stays above SWING_FLOOR_DB, interpolated
    between points, and the smaller of the two; 0 when the gain at vdd/2 is already below it."""
    middle = int(np.argmin(np.abs(points)))
    if abs(points[middle]) > 1e-9:
        raise EvaluationError("the swing points do not hold vdd/2")
    floor = SWING_FLOOR_DB
    found = {"swing_gain_db": float(gains_db[middle])}
    if gains_db[middle] < floor:
        return {**found, "swing_high_v": 0.0, "swing_low_v": 0.0, "swing_v": 0.0}
    for side, step in (("high", 1), ("low", -1)):
        index, reach = middle, None
        while 0 <= index + step < len(points):
            following = index + step
            if gains_db[following] < floor:
                fraction = (gains_db[index] - floor) / (gains_db[index] - gains_db[following])
                reach = abs(points[index] + fraction * (points[following] - points[index]))
                break
            index = following
        found[f"swing_{side}_v"] = float(abs(points[index])) if reach is None else float(reach)
    found["swing_v"] = min(found["swing_high_v"], found["swing_low_v"])
    return found


def nulling_figures(result):
    residual = 1000 * (_at(result, "v(out)", 149e-6, 0) - _at(result, "v(cm)", 149e-6, 0))
    settled = 1000 * (_at(result, "v(out)", 405e-6, 1) - _at(result, "v(cm)", 405e-6, 1))
    return {"nulling_residual_mv": residual, "nulling_settle_mv": residual - settled}


# constraints

def worst(constraint, values):
    """(corner, value, margin) of the corner with the least margin; values is {corner: value}.
    Ties keep the earlier corner of the dictionary."""
    chosen = None
    for corner, value in values.items():
        margin = constraint.margin(value)
        if chosen is None or margin < chosen[2]:
            chosen = (corner, value, margin)
    if chosen is None:
        raise EvaluationError(f"no corner gives {constraint.name}")
    return chosen


def judge(figures):
    """Every constraint with its worst corner, value, margin and verdict, and the objective's worst corner."""
    rows = []
    for constraint in CONSTRAINTS:
        values = {corner: found.get(constraint.name) for corner, found in figures.items()}
        corner, value, margin = worst(constraint, values)
        rows.append({"name": constraint.name, "about": constraint.about, "unit": constraint.unit,
                     "bound": constraint.bound(), "worst_corner": corner, "worst_value": value, "margin": margin,
                     "holds": margin >= 0})
    supply = {corner: found.get(OBJECTIVE) for corner, found in figures.items()}
    if any(value is None or not math.isfinite(value) for value in supply.values()):
        raise EvaluationError("a corner gives no supply current")
    highest = max(supply, key=lambda corner: supply[corner])
    objective = {"name": OBJECTIVE, "worst_corner": highest, "worst_value": supply[highest]}
    return rows, objective


# whole evaluation

def worst_case(found, pattern):
    """The figure of largest magnitude among the names matching pattern, and its name."""
    matching = {name: value for name, value in found.items() if re.fullmatch(pattern, name)}
    if not matching:
        raise EvaluationError(f"no figure matches {pattern}")
    name = max(matching, key=lambda key: abs(matching[key]))
    return matching[name], name


def least_case(found, pattern):
    matching = {name: value for name, value in found.items() if re.fullmatch(pattern, name)}
    if not matching:
        raise EvaluationError(f"no figure matches {pattern}")
    name = min(matching, key=lambda key: matching[key])
    return matching[name], name


def corner_figures(corner, results, counts, sigma_mv):
    """Every figure of one corner and, for each constraint, the case that sets it."""
    found, cases = {}, {}
    step = step_figures(results[f"{corner.name}/step"], counts)
    found.update(step)
    found["settle_us"], cases["settle_us"] = max((step[f"settle{section}_us"], f"section {section}") for section in counts)
    for din in DINS:
        for duty in DUTIES:
            case = _case(din, duty)
            release = release_figures(results[f"{corner.name}/release_{case}"], counts, din, corner.vdd)
            found.update({f"{name}_{case}": value for name, value in release.items()})
    found["release_mv"], name = worst_case(found, r"releaseout_mv_.*")
    cases["release_mv"] = name.rsplit("_", 2)[-2] + "_" + name.rsplit("_", 1)[-1]
    found["release1_mv"], _ = worst_case(found, r"release1_mv_.*")
    found["settled_offset_mv"], name = worst_case(found, r"settled_offset_mv_.*")
    cases["settled_offset_mv"] = name.rsplit("_", 2)[-2] + "_" + name.rsplit("_", 1)[-1]
    loop = loop_figures(results[f"{corner.name}/loop"])
    found.update(loop)
    found["pm_deg"], cases["pm_deg"] = least_case(loop, r"pm\d_\w+_deg")
    found["gain_db"], cases["gain_db"] = least_case(loop, r"gain\d_db")
    found.update(dc_figures(results[f"{corner.name}/dc"]))
    for sign in ("p", "n"):
        nulling = nulling_figures(results[f"{corner.name}/nulling_{sign}"])
        found.update({f"{name}_{sign}": value for name, value in nulling.items()})
    for name in ("nulling_residual_mv", "nulling_settle_mv"):
        found[name], case = worst_case(found, rf"{name}_[pn]")
        cases[name] = f"{'+' if case.endswith('_p') else '-'}{NULLING_SIGMAS:g} sigma"
    found["nulling_injected_mv"] = NULLING_SIGMAS * sigma_mv
    return found, cases


def evaluate(opamp_path, ratios_path=None, corner_names=(), jobs=None, folder=None, limits=models.LIMITS,
             netlists=NETLISTS, progress=print):
    """Simulate the design at the chosen corners and judge it. Returns the report as a dict; a broken run,
    a garbled input or a missing netlist raises EvaluationError (or the reader's own error)."""
    started = time.monotonic()
    design = read_design(opamp_path)
    text = netlist(design, netlists)
    counts = section_counts(ratios_path or place.DEFAULT_RATIOS, text)
    every = models.corners(limits)
    chosen = models.chosen(every, corner_names)
    typical = models.chosen(every, [MISMATCH_CORNER])[0]
    table_of = pelgrom.load()
    folder = Path(folder) if folder else _new_folder()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(text)
    operating = [typical] + [corner for corner in chosen if corner != typical]
    headers = {corner.name: models.header(corner) for corner in operating}

    # op-amp alone first, because its offset sigma at tt sets the nulling runs at every corner
    done = []

    def report(name):
        done.append(name)
        progress(f"evaluate: {name} done ({len(done)} runs)")

    first = runner.simulate([dc_run(corner, headers[corner.name], text) for corner in operating], folder, jobs,
                            report)
    try:
        gm_pair, gm_mirror = pelgrom.read_gm(first[f"{typical.name}/dc"], "xamp")
        sigma_mv = pelgrom.offset_sigma_mv(design["scf_opamp"], gm_pair, gm_mirror, table_of)
    except pelgrom.PelgromError as error:
        raise EvaluationError(str(error)) from None
    progress(f"evaluate: offset sigma {sigma_mv:.3f} mV at {typical.name} from the Pelgrom table, "
             f"{NULLING_SIGMAS:g} sigma injected in the nulling runs")

    # sections and nulling
    runs = []
    for corner in chosen:
        header = headers[corner.name]
        runs.append(step_run(corner, header, text))
        runs += [release_run(corner, header, text, din, duty) for din in DINS for duty in DUTIES]
        runs.append(loop_run(corner, header, text))
        runs += [nulling_run(corner, header, text, sign * NULLING_SIGMAS * sigma_mv / 1000) for sign in (1, -1)]
    results = dict(first)
    results.update(runner.simulate(runs, folder, jobs, report))

    figures, cases = {}, {}
    for corner in chosen:
        figures[corner.name], cases[corner.name] = corner_figures(corner, results, counts, sigma_mv)
    rows, objective = judge(figures)
    usage = [result.usage for result in results.values()]
    return {
        "sizes": str(opamp_path), "ratios": str(ratios_path or place.DEFAULT_RATIOS), "folder": str(folder),
        "corners": [corner.name for corner in chosen], "sigma_mv": sigma_mv,
        "figures": figures, "cases": cases, "constraints": rows, "objective": objective,
        "feasible": all(row["holds"] for row in rows),
        "runs": len(results), "seconds": time.monotonic() - started,
        "ngspice_seconds": sum(entry.get("elapsed", 0.0) for entry in usage),
        "loading_seconds": sum(entry.get(key, 0.0) for entry in usage for key in ("loading", "expansion", "parsing")),
    }


def _new_folder(base=Path("build/evaluate")):
    """A fresh folder for one evaluation, so that evaluations started together never share one."""
    base.mkdir(parents=True, exist_ok=True)
    for number in range(1, 100000):
        candidate = base / f"run{number:04d}"
        try:
            candidate.mkdir()
        except FileExistsError:
            continue
        return candidate
    raise EvaluationError(f"{base} holds no free run folder")


def table(report):
    """The constraints by corner, the worst corner of each marked with *."""
    corners = report["corners"]
    width = max(12, *(len(name) + 2 for name in corners))
    lines = [f"{'constraint':<22}{'bound':>16}" + "".join(f"{name:>{width}}" for name in corners)
             + f"  {'worst':<9}{'margin':>10}  verdict"]
    for row in report["constraints"]:
        cells_text = ""
        for name in corners:
            value = report["figures"][name].get(row["name"])
            mark = "*" if name == row["worst_corner"] else " "
            cells_text += f"{value:>{width - 1}.4g}{mark}" if value is not None else f"{'-':>{width}}"
        verdict = "holds" if row["holds"] else "MISSES"
        lines.append(f"{row['name']:<22}{row['bound'] + ' ' + row['unit']:>16}{cells_text}  {row['worst_corner']:<9}"
                     f"{row['margin']:>10.4g}  {verdict}")
    objective = report["objective"]
    supply = "".join(f"{report['figures'][name][OBJECTIVE]:>{width - 1}.4g}{'*' if name == objective['worst_corner'] else ' '}"
                     for name in corners)
    lines.append(f"{OBJECTIVE + ' (objective)':<22}{'':>16}{supply}  {objective['worst_corner']:<9}")
    lines.append(f"feasible: {'yes' if report['feasible'] else 'no'}; {report['runs']} ngspice runs in "
                 f"{report['seconds']:.0f} s, of which ngspice spent {report['loading_seconds']:.0f} s of "
                 f"{report['ngspice_seconds']:.0f} s reading and expanding the netlist and models")
    return "\n".join(lines)


def write_json(report, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=1, default=float) + "\n")
    return path
