"""Device lists of the drawn cells"""

import dataclasses


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    kind: str  # nfet, pfet or mim
    repeated: bool = False
    even: bool = False
    role: str = ""
    holds_supply: bool = True
    letter: str = ""  # its mark in a placement map


NFET, PFET, MIM = "nfet", "pfet", "mim"

# An nfet that holds off the supply in some state of power-down takes the long minimum length.
NFET_MIN_LENGTH_UM = 1.0

# dummied x-side switch, one cell for each use because the dummy's share of charge differs
DUMMIED_SWITCH = [
    Device("MP", PFET, role="switch, gate onb, between x and y"),
    Device("MD", PFET, role="dummy on x, gate on, source and drain on x"),
]

# section capacitor array, drawn from its placement map
CAPACITOR_ARRAY = [
    Device("C1", MIM, repeated=True, letter="A", role="input capacitor units, vi to t1"),
    Device("C2", MIM, repeated=True, letter="B", role="feedback capacitor units, vo to t2"),
    Device("CR1", MIM, repeated=True, letter="R", role="switched input capacitor units, a to b"),
    Device("CR2", MIM, repeated=True, letter="S", role="switched feedback capacitor units, d to c"),
    Device("CD", MIM, repeated=True, letter="D", role="dummy units, both plates on vss"),
]

CELLS = {
    "scf_opamp": [
        Device("M1", NFET, role="input pair, gate inn"),
        Device("M2", NFET, role="input pair, gate inp"),
        Device("M3", PFET, role="mirror diode"),
        Device("M4", PFET, role="mirror"),
        Device("M5", NFET, repeated=True, even=True, role="tail units"),
        Device("M6", PFET, role="second-stage driver"),
        Device("M7", NFET, repeated=True, role="second-stage sink units"),
        Device("M8", NFET, role="bias diode"),
        Device("M9", NFET, role="power-down clamp of ibias"),
        Device("M10", PFET, role="power-down clamp of o1"),
        Device("M11", PFET, role="power-down clamp of d1"),
        Device("M12", PFET, role="power-down inverter"),
        Device("M13", NFET, role="power-down inverter"),
        Device("C1", MIM, role="Miller capacitor"),
        Device("M14", NFET, role="nulling pair, gate store_out, drain d1"),
        Device("M15", NFET, role="nulling pair, gate store_cm, drain o1"),
        Device("M16", NFET, repeated=True, even=True, role="nulling tail units"),
        Device("C2", MIM, role="store of the out side, top plate store_out"),
        Device("C3", MIM, role="store of the vcm side, top plate store_cm"),
        Device("M17", PFET, role="storage switch, store_out to mid_out, gate azeb"),
        Device("M18", PFET, role="storage switch, store_cm to mid_cm, gate azeb"),
        Device("M19", NFET, role="far gate nfet, mid_out to out, gate az", holds_supply=False),
        Device("M20", NFET, role="far gate nfet, mid_cm to vcm, gate az", holds_supply=False),
        Device("M21", PFET, role="far gate pfet, mid_out to out, gate azb"),
        Device("M22", PFET, role="far gate pfet, mid_cm to vcm, gate azb"),
        Device("M23", NFET, role="hold of mid_out at vcm, gate azb", holds_supply=False),
        Device("M24", NFET, role="hold of mid_cm at vcm, gate azb", holds_supply=False),
        Device("M25", PFET, role="inverter of az"),
        Device("M26", NFET, role="inverter of az"),
        Device("M27", PFET, role="inverter of aze"),
        Device("M28", NFET, role="inverter of aze"),
        Device("M29", PFET, role="dummy on store_out, gate az"),
        Device("M30", PFET, role="dummy on store_cm, gate az"),
    ],
    "scf_tgate": [
        Device("MN", NFET, role="nfet half, gate on", holds_supply=False),
        Device("MP", PFET, role="pfet half, gate onb"),
    ],
    "scf_xswitch": [
        Device("MP", PFET, role="switch, gate onb, between x and y"),
    ],
    "scf_xswitch_s2": DUMMIED_SWITCH,
    "scf_xswitch_hold": DUMMIED_SWITCH,
    "scf_xswitch_top": DUMMIED_SWITCH,
    "scf_caparray1": CAPACITOR_ARRAY,
    "scf_caparray2": CAPACITOR_ARRAY,
}

# cells drawn from the schematic and the generator of another name
TEMPLATES = {
    "scf_xswitch_s2": "scf_xswitchd",
    "scf_xswitch_hold": "scf_xswitchd",
    "scf_xswitch_top": "scf_xswitchd",
    "scf_caparray1": "scf_caparray",
    "scf_caparray2": "scf_caparray",
}


def letters(cell):
    """The placement map's letter of each device of a placed cell, or an empty dict."""
    return {device.letter: device.name for device in CELLS[cell] if device.letter}


def template(cell):
    """The name of the schematic and the layout generator that a cell is drawn from."""
    return TEMPLATES.get(cell, cell)
