"""Bench figures from signoff sim"""

import csv
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys

from conftest import ROOT

CONFIG = "signoff/scf_bump.toml"
LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
EPSILON_OX = 3.9 * 8.854e-12
VDD_TT = 3.3


class FigureError(Exception):
    pass


def read_values(path):
    """Each row's value at each place from a values.csv that signoff writes, or FigureError."""
    if not os.path.isfile(path):
        raise FigureError(f"{path}: no values file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or header[:3] != ["row", "where", "value"]:
            raise FigureError(f"{path}: the header is not row,where,value,...: {header}")
        for number, record in enumerate(reader, start=2):
            if len(record) < 3:
                raise FigureError(f"{path}:{number}: a record needs a row, a place and a value: {record}")
            try:
                value = float(record[2])
            except ValueError:
                raise FigureError(f"{path}:{number}: {record[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise FigureError(f"{path}:{number}: {record[2]!r} is not a finite number")
            values[record[0], record[1]] = value
    return values


def figure(values, row, where):
    """One row's value at one place, or FigureError when it was not measured."""
    if (row, where) not in values:
        raise FigureError(f"row {row} has no value at {where}")
    return values[row, where]


def build_netlists(cells):
    """Make the schematic netlists that signoff sim --schematic reads."""
    targets = [f"build/xschem/{cell}.spice" for cell in cells]
    print(f"making {' '.join(targets)}")
    subprocess.run(["make", "-s", *targets], cwd=ROOT, check=True, timeout=600)


def simulate(bench, folder, corner="tt", at=None, samples=None):
    """Run one bench on the schematics with signoff sim at one corner, and at one setting of a
    parameter when at is given as NAME=VALUE, and return its values. samples=0 leaves out the
    mismatch rows."""
    if shutil.which("signoff") is None:
        raise FigureError("signoff is not on PATH")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic", "-j", "1", "--out", str(folder)]
    if at is not None:
        command += ["--at", at]
    if samples is not None:
        command += ["--samples", str(samples)]
    print("running " + " ".join(command))
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    print(run.stdout[-3000:])
    if run.returncode != 0:
        raise FigureError(f"signoff sim {bench} failed with {run.returncode}: {run.stderr[-2000:]}")
    return read_values(os.path.join(folder, "spec", "values.csv"))


def ngspice(deck, folder):
    """Run one ngspice deck in batch mode on one thread and return what it printed, or FigureError."""
    if shutil.which("ngspice") is None:
        raise FigureError("ngspice is not on PATH")
    print(f"running ngspice on {deck}")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    if run.returncode != 0:
        raise FigureError(f"ngspice failed on {deck} with {run.returncode}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return run.stdout


def printed(text, name):
    """The number that ngspice printed as name = value, or FigureError."""
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if match is None:
        raise FigureError(f"ngspice printed no {name}:\n{text[-2000:]}")
    return float(match[1])


def closed_pfet(width, length, folder):
    """Threshold of a closed pfet switch at vcm, and toxe and cgso of the kit's model card at tt."""
    deck = folder / "closed.sp"
    deck.write_text(f"""* closed pfet switch at vcm
.lib {LIBRARY} tt
.temp 27
vdd vdd 0 {VDD_TT}
vcm cm 0 {VDD_TT / 2}
xm cm 0 cm vdd {PFET} w={width} l={length}
.control
op
print @m.xm.m{PFET}[vth]
showmod m.xm.m{PFET} : toxe cgso
.endc
.end
""")
    text = ngspice(deck, folder)
    found = {}
    for key, pattern in (("vth", r"\[vth\] = (\S+)"), ("toxe", r"^\s*toxe\s+(\S+)"), ("cgso", r"^\s*cgso\s+(\S+)")):
        match = re.search(pattern, text, re.M)
        if match is None:
            raise FigureError(f"ngspice printed no {key}:\n{text[-2000:]}")
        found[key] = float(match[1])
    return found


def printed_figures(path):
    """name = value lines of a post-processing log."""
    found = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found[name.strip()] = float(value)
    return found


def bench_script(name):
    """A bench script of benches/ as a module, with benches/ on the path as when the script runs."""
    if str(ROOT / "benches") not in sys.path:
        sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
