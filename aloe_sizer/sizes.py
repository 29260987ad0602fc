"""Sizes files"""

import dataclasses
import math
from pathlib import Path

from . import cells, kit, tomlfile

# kit limits in um, from the device generators' defaults
LIMITS = {
    cells.NFET: {"w": (0.42, None), "l": (0.5, None)},
    cells.PFET: {"w": (0.42, None), "l": (0.5, None)},
    cells.MIM: {"w": (2.0, 30.0), "l": (2.0, 30.0)},
}


class SizesError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Size:
    w: float
    l: float
    count: int = 1


@dataclasses.dataclass
class Sizes:
    path: Path
    kit: str
    cell: str
    devices: dict  # name to Size
    placement: tuple = ()  # rows of letters, north row first

    def __getitem__(self, name):
        return self.devices[name]


def read(path):
    """The sizes in a file, or SizesError saying what is wrong with it."""
    path = Path(path)
    table = tomlfile.load(path, SizesError, "sizes")

    # header
    for key in ("kit", "cell"):
        if not isinstance(table.get(key), str):
            raise SizesError(f"{path}: needs {key} = \"...\"")
    try:
        kit.kit_folder(table["kit"])
    except kit.KitError as error:
        raise SizesError(f"{path}: {error}") from None
    if table["cell"] not in cells.CELLS:
        raise SizesError(f"{path}: cell {table['cell']!r} is not one of {', '.join(cells.CELLS)}")
    letters = cells.letters(table["cell"])
    unknown = set(table) - {"kit", "cell", "device"} - ({"placement"} if letters else set())
    if unknown:
        raise SizesError(f"{path}: unknown keys {', '.join(sorted(unknown))}")

    # devices
    given = table.get("device")
    if not isinstance(given, dict):
        raise SizesError(f"{path}: needs a [device.NAME] table for each device")
    expected = {device.name: device for device in cells.CELLS[table["cell"]]}
    if missing := [name for name in expected if name not in given]:
        raise SizesError(f"{path}: no sizes for {', '.join(missing)}")
    if extra := [name for name in given if name not in expected]:
        raise SizesError(f"{path}: {table['cell']} has no device {', '.join(extra)}")
    devices = {name: _device(path, expected[name], given[name]) for name in expected}
    placement = _placement(path, table.get("placement"), letters, devices) if letters else ()
    return Sizes(path, table["kit"], table["cell"], devices, placement)


def _placement(path, given, letters, devices):
    """The rows of a placement map, checked against the device counts."""
    where = f"{path}: placement"
    if not isinstance(given, dict) or set(given) != {"rows"}:
        raise SizesError(f"{where} must be a [placement] table with rows = [...] and nothing else")
    rows = given["rows"]
    if not isinstance(rows, list) or len(rows) < 3 or not all(isinstance(row, str) for row in rows):
        raise SizesError(f"{where}: rows must be a list of at least three strings, north row first")
    if len({len(row) for row in rows}) != 1 or len(rows[0]) < 3:
        raise SizesError(f"{where}: the rows differ in length or are shorter than three positions")
    if strange := sorted({mark for row in rows for mark in row} - set(letters)):
        raise SizesError(f"{where}: unknown letters {', '.join(strange)}; the letters are {', '.join(letters)}")

    # ring
    dummy = next(mark for mark, name in letters.items() if name == "CD")
    edge = rows[0] + rows[-1] + "".join(row[0] + row[-1] for row in rows)
    if set(edge) != {dummy}:
        raise SizesError(f"{where}: the outer ring must be dummies ({dummy}) all round")

    # counts
    for mark, name in letters.items():
        drawn = sum(row.count(mark) for row in rows)
        if drawn != devices[name].count:
            raise SizesError(f"{where}: holds {drawn} of {name} ({mark}), but its count is {devices[name].count}")
    return tuple(rows)


def _device(path, device, entry):
    where = f"{path}: device {device.name}"
    if not isinstance(entry, dict):
        raise SizesError(f"{where} must be a table with w and l")
    allowed = {"w", "l"} | ({"count"} if device.repeated else set())
    if extra := set(entry) - allowed:
        raise SizesError(f"{where} takes only {', '.join(sorted(allowed))}, not {', '.join(sorted(extra))}")
    values = {}
    for key in ("w", "l"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizesError(f"{where}: {key} must be a number in um, not {value!r}")
        if value <= 0:
            raise SizesError(f"{where}: {key} = {value} must be above zero")
        low, high = LIMITS[device.kind][key]
        if value < low or high is not None and value > high:
            raise SizesError(f"{where}: {key} = {value} lies outside the kit's range for a {device.kind} ({low} to {high or 'any'} um)")
        values[key] = float(value)
    if device.kind == cells.NFET and device.holds_supply and values["l"] < cells.NFET_MIN_LENGTH_UM:
        raise SizesError(f"{where}: an nfet that holds off the supply in power-down needs l >= {cells.NFET_MIN_LENGTH_UM} um, not {values['l']}")
    count = 1
    if device.repeated:
        count = entry.get("count")
        if isinstance(count, bool) or not isinstance(count, int):
            raise SizesError(f"{where}: count must be a whole number of unit devices, not {count!r}")
        if count < 1:
            raise SizesError(f"{where}: count = {count} must be 1 or more")
        if device.even and (count < 2 or count % 2):
            raise SizesError(f"{where}: count = {count} must be even and at least 2, so that halving the tail is exact")
    return Size(values["w"], values["l"], count)
