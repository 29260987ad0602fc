"""Process kits on this machine"""

import os
import re
from pathlib import Path

# kit name and its folder under PDK_ROOT
KITS = {"sky130": "sky130A"}


class KitError(Exception):
    pass


def kit_folder(name):
    """The kit's folder, or KitError when the kit is unknown or not installed."""
    if name not in KITS:
        raise KitError(f"kit {name!r} is not one this tool knows; it knows {', '.join(sorted(KITS))}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit can't be found")
    folder = Path(root, KITS[name])
    if not folder.is_dir():
        raise KitError(f"kit {name} is not installed: {folder} does not exist")
    return folder


# nominal MIM coefficients and the metal 3 bias, as the kit's tt section loads them
MIM_FILES = {
    "camimc": "libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice",
    "cpmimc": "libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice",
    "tol_m3": "libs.tech/ngspice/r+c/res_typical__cap_typical.spice",
    "m3_dw": "libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice",
}
SUFFIXES = {"": 1.0, "u": 1e-6, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def parameter(folder, relative, name):
    """A numeric .param of a kit file, in SI units, or KitError."""
    path = Path(folder, relative)
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"can't read {path}: {error.strerror}") from None
    found = re.findall(rf"(?m)^\+?\s*{re.escape(name)}\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)\b", text)
    if len(found) != 1:
        raise KitError(f"{path}: expected one value of {name}, found {len(found)}")
    number, suffix = found[0]
    if suffix.lower() not in SUFFIXES:
        raise KitError(f"{path}: {name} has an unknown unit suffix {suffix!r}")
    return float(number) * SUFFIXES[suffix.lower()]


def mim_unit_ff(side_um, name="sky130"):
    """Nominal capacitance in fF of a square cap_mim_m3_1 of the given side, from the kit's coefficients."""
    folder = kit_folder(name)
    values = {key: parameter(folder, relative, key) for key, relative in MIM_FILES.items()}
    side = side_um + (values["m3_dw"] + values["tol_m3"]) * 1e6
    if side <= 0:
        raise KitError(f"a MIM unit of {side_um} um has no area after the kit's metal 3 bias")
    area = values["camimc"] * side * side
    perimeter = values["cpmimc"] * 4 * side
    return (area + perimeter) * 1e15


MAGIC_TCL = "libs.tech/magic/sky130A.tcl"


def mim_side_limits(name="sky130"):
    """(smallest, largest) side in um of a square cap_mim_m3_1, from the defaults of the kit's Magic device generator."""
    path = Path(kit_folder(name), MAGIC_TCL)
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"can't read {path}: {error.strerror}") from None
    found = re.search(r"proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults \{\} \{\s*return \{([^}]*)\}", text)
    if found is None:
        raise KitError(f"{path}: no defaults of sky130_fd_pr__cap_mim_m3_1")
    words = found.group(1).replace("\\", " ").split()
    values = dict(zip(words[::2], words[1::2]))
    try:
        low = max(float(values["wmin"]), float(values["lmin"]))
        high = min(float(values["wmax"]), float(values["lmax"]))
    except (KeyError, ValueError):
        raise KitError(f"{path}: the defaults of sky130_fd_pr__cap_mim_m3_1 lack a number for wmin, lmin, wmax or lmax") from None
    return low, high
