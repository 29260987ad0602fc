"""Process kits on this machine"""

import os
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
