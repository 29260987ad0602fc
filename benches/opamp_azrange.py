"""Nulling range of scf_opamp"""

import os
import re
import subprocess
import sys
from pathlib import Path

BENCH = Path("benches/opamp_az.sp")
BAR_MV = 0.05
CEILING_V = 0.1
RESOLUTION_V = 0.0005


def log(text):
    print(f"opamp_azrange: {text}", file=sys.stderr, flush=True)


def circuit():
    """The nulling bench's circuit, without its title and control block."""
    lines = BENCH.read_text().splitlines()[1:]
    if ".control" not in lines:
        raise SystemExit(f"opamp_azrange: {BENCH} has no control block")
    return "\n".join(lines[:lines.index(".control")])


def deck(header, netlist, body, offset):
    return f"""* scf_opamp nulling range, {offset * 1000:g} mV at the input
.include {header}
.include {netlist}
{body}
.param voff={offset}
.control
tran 20n 150u
let error = v(out) - v(cm)
meas tran res find error at=149u
let res_mv = 1000*res
print res_mv
.endc
.end
"""


class Bench:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.body = circuit()
        self.runs = 0
        self.known = {}

    def residual_mv(self, offset):
        """Residual offset in mV after a nulling with offset volts in series with inp."""
        if offset in self.known:
            return self.known[offset]
        self.runs += 1
        path = self.folder / f"range_{self.runs}.sp"
        path.write_text(deck(self.header, self.netlist, self.body, offset))
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        run = subprocess.run(["ngspice", "-b", str(path)], cwd=self.folder, capture_output=True, text=True,
                             env=environment)
        (self.folder / f"range_{self.runs}.log").write_text(run.stdout + run.stderr)
        match = re.search(r"^res_mv\s*=\s*(\S+)", run.stdout, re.M)
        if run.returncode or match is None:
            raise SystemExit(f"opamp_azrange: ngspice failed at {offset * 1000:g} mV, see {path.with_suffix('.log')}")
        residual = float(match[1])
        log(f"{offset * 1000:+.2f} mV in, {residual:+.5f} mV left")
        self.known[offset] = residual
        return residual

    def cancels(self, offset):
        return abs(self.residual_mv(offset)) <= BAR_MV


def largest(bench, sign):
    """The largest offset of one sign, in volts, that the nulling cancels to the bar, by bisection."""
    if not bench.cancels(0.0):
        return 0.0
    if bench.cancels(sign * CEILING_V):
        return CEILING_V
    passing, failing = 0.0, CEILING_V
    while failing - passing > RESOLUTION_V:
        middle = (passing + failing) / 2
        if bench.cancels(sign * middle):
            passing = middle
        else:
            failing = middle
    return passing


def figures(bench):
    """The largest positive and negative offsets that cancel, and the range, the smaller of the two, in mV."""
    positive = largest(bench, 1)
    negative = largest(bench, -1)
    return {"positive_mv": positive * 1000, "negative_mv": negative * 1000,
            "range_mv": min(positive, negative) * 1000}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    bench = Bench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    log(os.environ.get("SIGNOFF_CORNER", ""))
    for name, value in figures(bench).items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
