"""Corners and the kit's model cards for them"""

import dataclasses
import re
from pathlib import Path

from . import kit, tomlfile

LIMITS = Path("signoff/scf_bump.limits.toml")
LIBRARY = "libs.tech/combined/sky130.lib.spice"
PASSIVES = ("typ", "low", "high")


class ModelError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def corners(path=LIMITS):
    """The corners of a limits file, in its order."""
    table = tomlfile.load(Path(path), ModelError, "limits")
    found = []
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"{path}: a corner lacks name, process, vdd or temp ({error})") from None
        if corner.res not in PASSIVES or corner.cap not in PASSIVES or (corner.res == "typ") != (corner.cap == "typ"):
            raise ModelError(f"{path}: corner {corner.name} takes res and cap both typ, or each low or high")
        found.append(corner)
    if not found:
        raise ModelError(f"{path}: no [[corner]] entries")
    return found


def chosen(every, names):
    """The corners named, in the limits file's order; every corner for no names."""
    if not names:
        return list(every)
    known = {corner.name for corner in every}
    if unknown := [name for name in names if name not in known]:
        raise ModelError(f"no corner {', '.join(unknown)}; the corners are {', '.join(sorted(known))}")
    return [corner for corner in every if corner.name in names]


def _section(path, name):
    """The cards of one .lib section with whole paths, its nested sections written out."""
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"can't read {path}: {error.strerror}") from None
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise ModelError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def cards(corner, mismatch=False, kit_name="sky130"):
    """The lines that load the corner's models. The kit's ss and ff sections carry nominal resistors
    and capacitors, so the corner's own res and cap files are swapped in."""
    library = kit.kit_folder(kit_name) / LIBRARY
    section = corner.process + ("_mm" if mismatch else "")
    text = "\n".join(_section(library, section))
    if corner.res != "typ":
        if "res_nom" not in text or "res_typical__cap_typical" not in text:
            raise ModelError(f"section {section} of {library} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
    return text.split("\n")


def header(corner, seed=None, options=""):
    """Models, temperature and vdd of a corner; a seed draws one mismatch sample."""
    lines = cards(corner, mismatch=seed is not None)
    seed = 1 if seed is None else seed
    lines += [f".option seed={seed} {options}".rstrip(), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"
