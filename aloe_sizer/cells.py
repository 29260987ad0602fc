"""Device lists of the drawn cells"""

import dataclasses


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    kind: str  # nfet, pfet or mim
    repeated: bool = False
    even: bool = False
    role: str = ""


NFET, PFET, MIM = "nfet", "pfet", "mim"

# Every nfet of the op-amp holds off the supply in some state of power-down, so all of them take the long minimum length.
NFET_MIN_LENGTH_UM = 1.0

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
    ],
}
