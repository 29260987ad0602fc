"""Frozen states of the sections for the loop-gain runs"""

from . import spice

CELLS = {"1": "scf_section1", "2": "scf_section2"}
MAIN, MAIN_GATE = "x", "x_gate"
STORE, STORE_GATE = "xamp_store_out", "xamp_store_out_gate"
CONTROLS = "p1 p1b p2 p2b p1e p1eb join joinb preb hold holdb az aze".split()

# control levels of each frozen state, 1 for vdd
STATES = {
    "p1": dict(p1=1, p1b=0, p2=0, p2b=1, p1e=1, p1eb=0, join=1, joinb=0, preb=1, hold=0, holdb=1, az=0, aze=0),
    "preset": dict(p1=1, p1b=0, p2=0, p2b=1, p1e=1, p1eb=0, join=0, joinb=1, preb=0, hold=0, holdb=1, az=0, aze=0),
    "nulling": dict(p1=0, p1b=1, p2=1, p2b=0, p1e=0, p1eb=1, join=0, joinb=1, preb=0, hold=1, holdb=0, az=1, aze=1),
}
FIGURES = [f"{kind}{section}_{state}_{unit}" for section in CELLS for state in STATES
           for kind, unit in (("loop", "db"), ("pm", "deg"), ("ugf", "khz"))]

# DC loop gain frequency in Hz
DC_HZ = 1


def split(text, log=None):
    """The netlist with each section flat and the gates on x and on the out-side store on ports of their own,
    or spice.NetlistError."""
    for cell in CELLS.values():
        text = spice.flatten(text, cell)
        for net, gate in ((MAIN, MAIN_GATE), (STORE, STORE_GATE)):
            text, moved = spice.split_gates(text, cell, net, gate)
            if log:
                log(f"{cell}: moved {moved} gate(s) off {net}")
    return text


def instance(section, state):
    tag = f"{section}{state}"
    levels = " ".join("vdd" if STATES[state][name] else "0" for name in CONTROLS)
    lines = [f"* section {section}, {state}",
             f"ib{tag} vdd bias{tag} {{ibias}}",
             f"xsec{tag} vdd 0 cm cm vo{tag} bias{tag} 0 {levels} sum{tag} gate{tag} store{tag} sgate{tag} {CELLS[section]}",
             f"cl{tag} vo{tag} 0 {{cload}}"]
    if state == "nulling":
        lines += [f"vclose{tag} gate{tag} sum{tag} 0",
                  f"vbreak{tag} sgate{tag} store{tag} dc 0 ac 1"]
    else:
        # x has only capacitors in p1, so an inductor closes the loop at DC; it moves the loop
        # gain by less than 0.01 dB at 1 Hz. The 1 TOhm resistor of the op-amp's AC bench would
        # not do, because the junctions leak several pA into x at 125 C and would pull vo away.
        lines += [f"vbreak{tag} gate{tag} sum{tag} dc 0 ac 1",
                  f"lx{tag} vo{tag} sum{tag} 1e15",
                  # hold the stores at vcm, as in the op-amp's AC bench, because they float with az low
                  f"vstore{tag} store{tag} cm 0",
                  f"vsgate{tag} sgate{tag} cm 0",
                  f"vcmstore{tag} xsec{tag}.xamp_store_cm cm 0"]
    return lines
