"""Common-centroid placement of the section capacitor arrays"""

import dataclasses
import math
from pathlib import Path

from . import cells, sizes, tomlfile

KIT = "sky130"
DEFAULT_RATIOS = Path("sizes/scf_bump_ratios.toml")

# A map holds at most this many positions on a side, dummy ring included. At the
# drawn pitch of a 5 um unit, 19 by 19 positions take about 19,000 um2, more than
# the 15,000 um2 for both arrays in the area budget of aloe-sizer architecture (Layout).
MAX_SIDE = 19

DUMMY, MAIN, SWITCHED = "CD", ("C1", "C2"), ("CR1", "CR2")
CODE = {device.name: device.letter for device in cells.CAPACITOR_ARRAY}
COUNTS = {"C1": "c1_units", "C2": "c2_units", "CR1": "cr1_units", "CR2": "cr2_units"}


class PlaceError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Section:
    number: int
    counts: dict  # C1, C2, CR1 and CR2 to their unit counts


@dataclasses.dataclass(frozen=True)
class Ratios:
    path: Path
    unit_um: float
    sections: tuple


def read_ratios(path=None):
    """The unit side and the unit counts of each section in a ratios file, or PlaceError."""
    path = Path(path or DEFAULT_RATIOS)
    table = tomlfile.load(path, PlaceError, "ratios")

    # unit side
    unit = table.get("unit_um")
    if isinstance(unit, bool) or not isinstance(unit, (int, float)) or not math.isfinite(unit) or unit <= 0:
        raise PlaceError(f"{path}: unit_um must be a positive number of um, not {unit!r}")
    low, high = sizes.LIMITS[cells.MIM]["w"]
    if not low <= unit <= high:
        raise PlaceError(f"{path}: unit_um = {unit} lies outside the {low} to {high} um of one cap_mim_m3_1 unit")

    # sections
    given = table.get("section")
    if not isinstance(given, list) or not given or not all(isinstance(entry, dict) for entry in given):
        raise PlaceError(f"{path}: needs a [[section]] table for each section")
    sections = []
    for number, entry in enumerate(given, 1):
        counts = {}
        for name, key in COUNTS.items():
            if key not in entry:
                raise PlaceError(f"{path}: section {number} has no {key}")
            counts[name] = entry[key]
        sections.append(Section(number, counts))
    return Ratios(path, float(unit), tuple(sections))


def _checked(counts):
    for name in (*MAIN, *SWITCHED):
        count = counts.get(name)
        if isinstance(count, bool) or not isinstance(count, int):
            raise PlaceError(f"{name} must be a whole number of units, not {count!r}")
        if count < 1:
            raise PlaceError(f"{name} = {count} units: every capacitor needs at least one unit")
    odd = [name for name in (*MAIN, *SWITCHED) if counts[name] % 2]
    if len(odd) > 1:
        raise PlaceError(f"{', '.join(odd)} have odd counts of units; the centre cell takes the odd unit "
                         "of one capacitor, so the centroids of two can't both lie at the centre")
    return odd[0] if odd else None


def _band(counts, centre):
    """The centre row's middle part, from west to east: the centre cell and the switched units,
    each run of one capacitor flanked by dummies so that no other net lies beside its plates."""
    middle = CODE[centre or DUMMY]
    half, previous = [], middle
    for name in SWITCHED:
        units = (counts[name] - (name == centre)) // 2
        if units == 0:
            continue
        if previous not in (CODE[name], CODE[DUMMY]):
            half.append(CODE[DUMMY])
        half += [CODE[name]] * units
        previous = CODE[name]
    if previous != CODE[DUMMY]:
        half.append(CODE[DUMMY])
    return half[::-1] + [middle] + half


def _grids(units, band_width):
    """Interior rows and columns that hold the units, both odd, in the order tried: the fewest
    positions, then the squarest, then more rows, because a row of units is shorter than a
    column of them is wide."""
    fitting = []
    for rows in range(5, MAX_SIDE - 1, 2):
        for columns in range(band_width + 2, MAX_SIDE - 1, 2):
            if rows * columns - len(_reserved(rows, columns, band_width)) >= units:
                fitting.append((rows * columns, abs(rows - columns), -rows, rows, columns))
    return [choice[3:] for choice in sorted(fitting)]


def _reserved(rows, columns, band_width):
    """Positions that only the switched units and dummies take: the centre row, the middle
    column, which carries the wires of b and c north, and the rows beside the centre row
    over the switched units, where their top plates are joined."""
    middle_row, middle_column = rows // 2, columns // 2
    reach = band_width // 2 - 1
    taken = {(middle_row, column) for column in range(columns)}
    taken |= {(row, middle_column) for row in range(rows)}
    taken |= {(middle_row + side, middle_column + step) for side in (-1, 1) for step in range(-reach, reach + 1)}
    return taken


def place(counts):
    """The placement map of one section as rows of letters, north row first, or PlaceError."""
    centre = _checked(counts)
    band = _band(counts, centre)
    remaining = {name: counts[name] - (name == centre) for name in MAIN}
    for rows, columns in _grids(sum(remaining.values()), len(band)):
        try:
            return _fill(rows, columns, band, remaining)
        except _Crowded:
            continue
    raise PlaceError(f"{sum(remaining.values())} units of C1 and C2, a centre row of {len(band)} positions and the dummies "
                     f"of the middle column need more than {MAX_SIDE} by {MAX_SIDE} positions with the dummy ring")


class _Crowded(Exception):
    pass


def _fill(rows, columns, band, remaining):
    """The map of one grid, or _Crowded when its spare positions don't fit where they may go."""
    middle_row, middle_column = rows // 2, columns // 2

    # centre row, middle column and their dummies
    grid = [[None] * columns for _ in range(rows)]
    for row, column in _reserved(rows, columns, len(band)):
        grid[row][column] = CODE[DUMMY]
    first = middle_column - len(band) // 2
    for offset, mark in enumerate(band):
        grid[middle_row][first + offset] = mark

    # free positions in point-symmetric pairs, outermost first, split by checkerboard colour
    pairs = {0: [], 1: []}
    for row in range(rows):
        for column in range(columns):
            partner = (rows - 1 - row, columns - 1 - column)
            if grid[row][column] is None and (row, column) < partner:
                distance = (row - middle_row) ** 2 + (column - middle_column) ** 2
                pairs[(row + column) % 2].append((-distance, row, column, partner))
    for colour in pairs:
        pairs[colour].sort()

    # Spares come from the colour with units to spare, outermost first. They keep off the
    # centre row and off the rows beside it outside the switched units' columns.
    wanted = {0: remaining["C1"] // 2, 1: remaining["C2"] // 2}
    spare_pairs = len(pairs[0]) + len(pairs[1]) - wanted[0] - wanted[1]
    last = first + len(band) - 1
    spares = []
    for colour in (0, 1):
        quota = min(max(len(pairs[colour]) - wanted[colour], 0), spare_pairs - len(spares))
        candidates = [pair for pair in pairs[colour]
                      if abs(pair[1] - middle_row) > 1 or abs(pair[1] - middle_row) == 1 and first <= pair[2] <= last][:quota]
        if len(candidates) < quota:
            raise _Crowded
        spares += candidates
        pairs[colour] = [pair for pair in pairs[colour] if pair not in candidates]

    # C1 on one colour and C2 on the other; a capacitor that outgrows its colour takes the other's innermost squares
    if len(pairs[0]) >= wanted[0]:
        first_pairs, second_pairs = pairs[0][:wanted[0]], pairs[1] + pairs[0][wanted[0]:]
    else:
        short = wanted[0] - len(pairs[0])
        first_pairs, second_pairs = pairs[0] + pairs[1][-short:], pairs[1][:-short]
    for name, chosen in ((DUMMY, spares), ("C1", first_pairs), ("C2", second_pairs)):
        for _, row, column, (partner_row, partner_column) in chosen:
            grid[row][column] = grid[partner_row][partner_column] = CODE[name]

    # dummy ring
    ring = CODE[DUMMY] * (columns + 2)
    return [ring] + [CODE[DUMMY] + "".join(grid[row]) + CODE[DUMMY] for row in reversed(range(rows))] + [ring]


def centroid(rows, mark):
    """The centroid of one letter's positions from the map's centre, in pitches east and north."""
    found = [(column, -row) for row, text in enumerate(rows) for column, letter in enumerate(text) if letter == mark]
    if not found:
        raise PlaceError(f"the map holds no {mark}")
    east = sum(column for column, _ in found) / len(found) - (len(rows[0]) - 1) / 2
    north = sum(row for _, row in found) / len(found) + (len(rows) - 1) / 2
    return east, north


def cell_name(section):
    return f"scf_caparray{section.number}"


def sizes_text(section, unit_um, rows, source):
    """A generated sizes file of one section's array."""
    cell = cell_name(section)
    if cell not in cells.CELLS:
        raise PlaceError(f"section {section.number} would be drawn as {cell}, which is not a cell of aloe_sizer/cells.py")
    letter = cells.letters(cell)
    counts = {name: sum(text.count(mark) for text in rows) for mark, name in letter.items()}
    legend = ", ".join(f"{mark} {name}" for mark, name in letter.items())
    lines = [f"# Generated by aloe-sizer place from {source} (section {section.number}); do not edit, run the command again",
             f'kit = "{KIT}"', f'cell = "{cell}"']
    for name in letter.values():
        lines += ["", f"[device.{name}]", f"w = {unit_um!r}", f"l = {unit_um!r}", f"count = {counts[name]}"]
    lines += ["", f"# north row first; {legend}", "[placement]", "rows = ["]
    lines += [f'    "{text}",' for text in rows]
    return "\n".join(lines + ["]", ""])


def place_all(ratios_path=None, output="sizes"):
    """Write the sizes file of each section's array, and return their paths."""
    ratios = read_ratios(ratios_path)
    texts = []
    for section in ratios.sections:
        try:
            rows = place(section.counts)
        except PlaceError as error:
            raise PlaceError(f"{ratios.path}: section {section.number}: {error}") from None
        texts.append((Path(output, f"{cell_name(section)}.toml"), sizes_text(section, ratios.unit_um, rows, ratios.path)))
    Path(output).mkdir(parents=True, exist_ok=True)
    for path, text in texts:
        path.write_text(text)
    return [path for path, _ in texts]
