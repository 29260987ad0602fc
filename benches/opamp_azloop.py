"""Nulling loop of scf_opamp, frozen in the nulling phase"""

import os
import re
import subprocess
import sys
from pathlib import Path

from aloe_sizer import spice

CELL = "scf_opamp"
STORE = "store_out"
GATE = "store_out_gate"


def log(text):
    print(f"opamp_azloop: {text}", file=sys.stderr, flush=True)


def split_gate(text):
    """The netlist with the gates on the vo-side store moved to a port of their own.

    The store net and the new gate net are appended to the subcircuit's ports, so that the
    bench can place its source between them."""
    try:
        text, moved = spice.split_gates(text, CELL, STORE, GATE)
    except spice.NetlistError as error:
        raise SystemExit(f"opamp_azloop: {error}") from None
    log(f"moved {moved} gate(s) off {STORE}")
    return text


def deck(header, netlist, offset):
    return f"""* scf_opamp nulling loop, broken at the gate on the vo-side store
.include {header}
.include {netlist}
.param ibias=0.25u cload=5p offset={offset}

* supplies, bias, inn held at vcm and an offset in series with inp
vdd vdd 0 {{vdd}}
vcm cm 0 {{vdd/2}}
ib vdd bias {{ibias}}
voffset inp cm {{offset}}
xamp vdd 0 inp cm out bias 0 cm vdd vdd store gate {CELL}
cl out 0 {{cload}}

* The source drives the gate from the store, which is the side with the low impedance.
vbreak gate store dc 0 ac 1

.options gmin=1e-18
.control
op
ac dec 40 10 100meg
let loop = -v(store)/v(gate)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_db find loop_db at=10
meas ac ugf_hz when loop_db=0 fall=1
meas ac loop_phase find loop_deg at=ugf_hz
let pm_deg = 180 + loop_phase
let ugf_khz = ugf_hz/1000
print dc_db pm_deg ugf_khz
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    offset = float(os.environ.get("SIGNOFF_OFFSET", "0"))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    log(f"{corner}, offset {offset * 1000:g} mV")

    # split the netlist
    netlist = folder / "split.spice"
    netlist.write_text(split_gate(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))

    # run the frozen loop
    path = folder / "loop.sp"
    path.write_text(deck(header, netlist, offset))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, env=environment)
    (folder / "loop.log").write_text(run.stdout + run.stderr)

    # pass the figures on
    figures = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^(dc_db|pm_deg|ugf_khz)\s*=\s*(\S+)", line)
        if match:
            figures[match[1]] = match[2]
    if run.returncode or len(figures) != 3:
        log(f"ngspice failed, see {folder / 'loop.log'}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
