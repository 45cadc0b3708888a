# ----------------------------------------------------------------------------
# units.py   unit devices of the hand-written schematics
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys

from yomdel import sizing

TAIL    = sizing.DEFAULT_TAIL
LOAD    = sizing.DEFAULT_LOAD


class UnitsError(ValueError):
    pass


def um(value):
    return f"{round(value, 4):g}u"


# ----------------------------------------------------------------------------
# Unit-built devices of each schematic
# ----------------------------------------------------------------------------

# Counts of unit tails, of 30 uA pair devices and of unit load PMOS, by
# instance.  Every rhigh of a listed cell must be one unit load resistor.
SCHEMATICS = {
    "mcml_bias": {
        "tails": {"MDR1": 4, "MDR2": 4, "MDR3": 4, "MDR4": 4,
                  "MDC1": 4, "MDC2": 4, "MDC3": 4, "MDC4": 4,
                  "MDX": 12, "MDL": 12, "MRT": 9, "MAT": 8},
        "pairs": {"MRL": 3, "MRU": 12},
        "loads": {"MRP": 9, "MSX": 8},
        "resistors": [f"XRRL{index}" for index in range(1, 10)],
    },
}

RESISTOR_MODEL  = "rhigh"
MOS_MODELS      = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def tail_device(units):
    fingers = units * TAIL.fingers
    return "sg13_lv_nmos", {"w": fingers * TAIL.finger_w, "l": TAIL.l, "ng": fingers}


def pair_device(units_of_30u):
    fingers = units_of_30u * sizing.PAIR_FINGERS_30U
    return "sg13_lv_nmos", {"w": fingers * sizing.PAIR_FINGER_W, "l": sizing.PAIR_L, "ng": fingers}


def load_device(units):
    return "sg13_lv_pmos", {"w": units * LOAD.finger_w, "l": LOAD.l, "ng": units}


def resistor_device():
    resistor = LOAD.resistor
    if resistor is None:
        raise UnitsError(f"the unit load {LOAD.name} has no resistor")
    return RESISTOR_MODEL, {"w": resistor.w, "l": resistor.l, "b": resistor.b, "ps": resistor.ps}


def expected(cell):
    """model and sizes (um, counts) of every unit-built device of a schematic"""
    if cell not in SCHEMATICS:
        raise UnitsError(f"no unit devices are listed for {cell}")
    table = SCHEMATICS[cell]
    devices = {}
    for name, count in table["tails"].items():
        devices[name] = tail_device(count)
    for name, count in table["pairs"].items():
        devices[name] = pair_device(count)
    for name, count in table["loads"].items():
        devices[name] = load_device(count)
    for name in table["resistors"]:
        devices[name] = resistor_device()
    return devices


# ----------------------------------------------------------------------------
# Reading a schematic
# ----------------------------------------------------------------------------

# ngspice's scale factors.  ngspice ignores letters after a number and its
# factor; the netlists read here carry none, so any such letter marks a
# garbled value and is not read.
SCALE   = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER  = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa]?)", re.I)


def number(text):
    """a CDL or SPICE value in SI units, or None for an expression, a unit letter or anything else"""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        return None
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def numbered_lines(text):
    """the statements of a netlist as (first line number, text)

    Blank and comment lines are dropped first, so that a continuation line
    joins the statement before it across comments, as in ngspice.  A
    continuation with no statement before it fails.
    """
    lines = []
    for count, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise UnitsError(f"line {count} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((count, line))
    return lines


def logical_lines(text):
    """the statements of a netlist, continuation lines joined and comments dropped"""
    return [line for _, line in numbered_lines(text)]


def devices(text, cell):
    """name, model and raw parameters of every device line of one subcircuit"""
    found, inside, seen = {}, False, False
    for line in logical_lines(text):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0].lower()
        if head == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
            inside, seen = True, True
            continue
        if inside and head.startswith(".ends"):
            inside = False
            continue
        if not inside or head.startswith("."):
            continue
        nodes = [token for token in tokens[1:] if "=" not in token]
        parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
        if head[0] == "m" and len(nodes) >= 5:
            model = nodes[4]
        elif head[0] in ("x", "r") and len(nodes) >= 4:
            model = nodes[3]
        else:
            model = nodes[-1] if nodes else ""
        found[tokens[0]] = (model, {key.lower(): value for key, value in parameters.items()})
    if not seen:
        raise UnitsError(f"no subcircuit {cell} in the schematic")
    if inside:
        raise UnitsError(f"subcircuit {cell} has no .ends")
    return found


def differences(text, cell):
    """every way in which the unit-built devices of a schematic depart from yomdel.sizing"""
    faults = []
    for line in logical_lines(text):
        if line.lower().startswith(".param"):
            faults.append(f"the schematic holds a .PARAM line ({line[:40]}), so its sizes are not written out")

    drawn = devices(text, cell)
    wanted = expected(cell)
    for name, (model, sizes) in wanted.items():
        if name not in drawn:
            faults.append(f"{name}: missing")
            continue
        found_model, parameters = drawn[name]
        if found_model.lower() != model:
            faults.append(f"{name}: model {found_model}, sizing gives {model}")
            continue
        multiplier = parameters.get("m", "1")
        if number(multiplier) != 1:
            faults.append(f"{name}: m={multiplier}, a unit-built device is written out with m=1")
        for key, value in sizes.items():
            if key not in parameters:
                faults.append(f"{name}: no {key}")
                continue
            read = number(parameters[key])
            want = value if key in ("ng", "b") else value * 1e-6
            if read is None:
                faults.append(f"{name}: {key}={parameters[key]} is not a number")
            elif not math.isclose(read, want, rel_tol=1e-6, abs_tol=1e-12):
                shown = str(value) if key in ("ng", "b") else um(value)
                faults.append(f"{name}: {key}={parameters[key]}, sizing gives {shown}")

    resistors = set(SCHEMATICS[cell]["resistors"])
    for name, (model, _) in drawn.items():
        if model.lower() == RESISTOR_MODEL and name not in resistors:
            faults.append(f"{name}: an rhigh that is not a unit load resistor")
    return faults


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yomdel.units",
                                     description="compare the unit-built devices of schematics with yomdel.sizing")
    parser.add_argument("schematics", nargs="+", metavar="CDL")
    arguments = parser.parse_args(argv)

    stale = 0
    for path in arguments.schematics:
        cell = os.path.splitext(os.path.basename(path))[0]
        try:
            with open(path) as handle:
                faults = differences(handle.read(), cell)
        except (OSError, UnitsError) as error:
            print(f"yomdel.units: {path}: {error}", file=sys.stderr)
            return 1
        for fault in faults:
            print(f"{path}: {fault}")
        stale += bool(faults)
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main())
