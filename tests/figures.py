"""Bench figures from signoff sim"""

import csv
import math
import os
import shutil
import subprocess

from conftest import ROOT

CONFIG = "signoff/scf_bump.toml"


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


def simulate(bench, folder, corner="tt"):
    """Run one bench on the schematics with signoff sim at one corner and return its values."""
    if shutil.which("signoff") is None:
        raise FigureError("signoff is not on PATH")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic", "-j", "1", "--out", str(folder)]
    print("running " + " ".join(command))
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    print(run.stdout[-3000:])
    if run.returncode != 0:
        raise FigureError(f"signoff sim {bench} failed with {run.returncode}: {run.stderr[-2000:]}")
    return read_values(os.path.join(folder, "spec", "values.csv"))
