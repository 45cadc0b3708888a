# ----------------------------------------------------------------------------
# bias.py   static figures of mcml_bias for its Liberty cell
# ----------------------------------------------------------------------------

import math
import os

from yomdel import fixture, spice
from yomdel.cells import mcml_bias as layout
from yomdel.char import cells as setup

NAME            = layout.NAME
PORT_KINDS      = layout.PORT_KINDS
AC_FREQUENCY    = 1e6
WANTED          = ("supply_a", "vbn_v", "vbp_v", "iref_v", "iref_cap_f")


def netlist(root=setup.ROOT):
    return os.path.join(root, "build", "extracted", f"{NAME}.spice")


def deck(corner, path, header):
    """IREF from VDD as the fixture feeds it, and the admittance of the IREF pin"""
    if not os.path.isfile(path):
        raise setup.CharError(f"no extracted netlist {path}; run signoff extract first")
    omega = 2 * math.pi * AC_FREQUENCY
    lines = [
        f"* {NAME} static figures at {corner.label()}",
        header.rstrip(),
        f'.include "{os.path.abspath(path)}"',
        "",
        f"Vvdd VDD 0 {corner.vdd:g}",
        "Vvss VSS 0 0",
        f"Iref VDD IREF dc {fixture.IREF:g} ac 1",
        f"Xcell {' '.join(layout.PORTS)} {NAME}",
        "",
        setup.SIMULATOR,
        ".control",
        "op",
        "let supply_a = -i(vvdd)",
        "let vbn_v = v(VBN)",
        "let vbp_v = v(VBP)",
        "let iref_v = v(IREF)",
        "print supply_a vbn_v vbp_v iref_v",
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        f"let iref_cap_f = imag(1 / v(IREF)) / {omega:.6e}",
        "print iref_cap_f",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def figures(corner, values):
    """supply power, bias levels and IREF capacitance; a level off the supply fails"""
    missing = [name for name in WANTED if name not in values]
    if missing:
        raise setup.CharError(f"{NAME}: ngspice printed no {', '.join(missing)}")
    for name in ("vbn_v", "vbp_v", "iref_v"):
        if not 0 < values[name] < corner.vdd:
            raise setup.CharError(f"{NAME}: {name} is {values[name]:.4f} V, outside the supply")
    if values["supply_a"] < fixture.IREF:
        raise setup.CharError(f"{NAME}: the supply gives {values['supply_a'] * 1e6:.2f} uA, less than IREF")
    if values["iref_cap_f"] <= 0:
        raise setup.CharError(f"{NAME}: the IREF pin reads {values['iref_cap_f'] * 1e15:.1f} fF")
    return {
        "cell": NAME,
        "corner": corner.name,
        "supply_a": values["supply_a"],
        "power_w": corner.vdd * values["supply_a"],
        "vbn_v": values["vbn_v"],
        "vbp_v": values["vbp_v"],
        "iref_v": values["iref_v"],
        "iref_cap_f": values["iref_cap_f"],
    }


def characterise(corner, folder, path=None):
    path = path or netlist()
    values = spice.run(deck(corner, path, spice.header(corner)), os.path.join(folder, corner.name, NAME), WANTED)
    return figures(corner, values)
