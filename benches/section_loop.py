"""Loop gain of the op-amp inside each section, with the switches frozen"""

import os
import re
import subprocess
import sys
from pathlib import Path

from aloe_sizer import loops, spice
from aloe_sizer.loops import CELLS, DC_HZ, FIGURES, STATES, instance


def log(text):
    print(f"section_loop: {text}", file=sys.stderr, flush=True)


def split(text):
    """The netlist with each section flat and the gates on x and on the out-side store on ports of their own."""
    try:
        return loops.split(text, log)
    except spice.NetlistError as error:
        raise SystemExit(f"section_loop: {error}") from None


def measures(section, state):
    tag = f"{section}{state}"
    near, far = (f"store{tag}", f"sgate{tag}") if state == "nulling" else (f"sum{tag}", f"gate{tag}")
    name = f"{section}_{state}"
    return [f"let loop{tag} = -v({near})/v({far})",
            f"let db{tag} = db(loop{tag})",
            f"let deg{tag} = 180/pi*cph(loop{tag})",
            f"meas ac loop{name}_db find db{tag} at={DC_HZ}",
            f"meas ac hz{tag} when db{tag}=0 fall=1",
            f"meas ac phase{tag} find deg{tag} at=hz{tag}",
            f"let pm{name}_deg = 180 + phase{tag}",
            f"let ugf{name}_khz = hz{tag}/1000",
            f"print loop{name}_db pm{name}_deg ugf{name}_khz"]


def deck(header, netlist):
    circuit, control = [], []
    for section in CELLS:
        for state in STATES:
            circuit += instance(section, state) + [""]
            control += measures(section, state)
    body = "\n".join(circuit)
    steps = "\n".join(control)
    return f"""* scf_section1 and scf_section2: loop gain of the op-amp, switches frozen in p1, the preset's p1 and the nulling phase
.include {header}
.include {netlist}
.param ibias=0.25u cload=3p

* supplies
vdd vdd 0 {{vdd}}
vcm cm 0 {{vdd/2}}

{body}
.options gmin=1e-15
.control
ac dec 40 0.1 100meg
{steps}
.endc
.end
"""


def figures(text):
    """Every figure that ngspice printed, or SystemExit naming the first one missing."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match[1] in FIGURES:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise SystemExit(f"section_loop: {match[1]} is {match[2]!r}, not a number") from None
    if missing := [name for name in FIGURES if name not in found]:
        raise SystemExit(f"section_loop: ngspice printed no {', '.join(missing)}")
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    log(os.environ.get("SIGNOFF_CORNER", ""))

    # split the netlist
    netlist = folder / "split.spice"
    netlist.write_text(split(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))

    # run the frozen loops
    path = folder / "loop.sp"
    path.write_text(deck(header, netlist))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, env=environment)
    (folder / "loop.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        log(f"ngspice failed with {run.returncode}, see {folder / 'loop.log'}")
        return 1

    # pass the figures on
    for name, value in figures(run.stdout).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
