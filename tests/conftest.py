"""Shared test helpers"""

import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic", "sky130A.magicrc")


def magic(script, folder, cell=None):
    """Run a Magic script in folder, with CELL set when a cell is named."""
    program = shutil.which("magic")
    if program is None:
        pytest.fail("magic is not on PATH")
    environment = {**os.environ, "CELL": cell} if cell else dict(os.environ)
    return subprocess.run([program, "-dnull", "-noconsole", "-rcfile", MAGICRC, str(script)], cwd=folder,
                          env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    return repr(value)


def _toml(table):
    """A sizes table as TOML text; enough for the flat keys and [device.NAME] tables of a sizes file."""
    lines = [f"{key} = {_value(value)}" for key, value in table.items() if not isinstance(value, dict)]
    for name, entry in table.get("device", {}).items():
        lines.append(f"\n[device.{name}]")
        lines += [f"{key} = {_value(value)}" for key, value in entry.items()]
    return "\n".join(lines) + "\n"


@pytest.fixture
def sizes_case(tmp_path):
    """Write the base sizes case with changes, and return its path."""

    def make(changes=None, name="sizes.toml", **top):
        table = tomllib.loads((CASES / "sizes_base.toml").read_text())
        table.update(top)
        for device, entry in (changes or {}).items():
            if entry is None:
                del table["device"][device]
            else:
                table["device"].setdefault(device, {}).update(entry)
        path = tmp_path / name
        path.write_text(_toml(table))
        return path

    return make
