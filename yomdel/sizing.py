# ----------------------------------------------------------------------------
# sizing.py   device sizes from tail current and least swing
# ----------------------------------------------------------------------------

import math
import re

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

UNIT_CURRENT    = 10e-6

# One tail unit carries 10 uA: sg13_lv_nmos, L = 1 um, two fingers of 0.9 um.
TAIL_L          = 1.0
TAIL_FINGER_W   = 0.90
TAIL_FINGERS    = 2

# One load unit per 10 uA and per side: a pmos at VBP and a diode, each one
# finger of this size.
LOAD_L          = 0.5
LOAD_FINGER_W   = 0.91

# Lower switching pairs.  Four fingers of 0.9 um per side switch 30 uA fully
# at 0.40 V of swing; the count scales with current and with 1 / swing^2.
PAIR_L          = 0.13
PAIR_FINGER_W   = 0.90
PAIR_FINGERS_30U = 4

# ----------------------------------------------------------------------------
# Swing
# ----------------------------------------------------------------------------

# The swing a cell is built for is the least swing of its bias slice.  The
# 0.52 V design value leaves 0.44 V at the worst corner before mismatch.
DESIGN_SWING    = 0.52
DEFAULT_SWING   = 0.44
SWING_RANGE     = (0.40, 0.46)
SWING_BUDGET    = DEFAULT_SWING / DESIGN_SWING


class SizingError(ValueError):
    pass


def parse_current(text):
    """'30u', '30uA', '3e-5' to amperes"""
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([munp]?)A?\s*", str(text))
    if not match:
        raise SizingError(f"cannot read current {text!r}")
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}[match.group(2)]
    return float(match.group(1)) * scale


def units(current):
    """whole 10 uA units in a tail current, refusing any remainder"""
    count = current / UNIT_CURRENT
    whole = round(count)
    if whole < 1 or abs(count - whole) > 1e-6:
        raise SizingError(f"tail current {current * 1e6:g} uA is not a whole number of 10 uA units")
    return whole


def check_swing(swing):
    low, high = SWING_RANGE
    if not low - 1e-9 <= swing <= high + 1e-9:
        raise SizingError(f"swing {swing:g} V is outside what the bias can hold ({low:g} to {high:g} V)")
    return swing


def design_swing(least_swing):
    return least_swing / SWING_BUDGET


def pair_fingers(tail_units, least_swing):
    """fingers per side of a lower pair, always even so its source is shared"""
    wanted = PAIR_FINGERS_30U * (tail_units / 3) * (0.40 / least_swing) ** 2
    return max(2, 2 * math.ceil(wanted / 2 - 1e-9))


class Sizes:
    """every device size of a cell with one tail"""

    def __init__(self, current, least_swing=DEFAULT_SWING):
        self.current = current
        self.units = units(current)
        self.least_swing = check_swing(least_swing)
        self.tail_fingers = self.units * TAIL_FINGERS
        self.tail_w = round(self.tail_fingers * TAIL_FINGER_W, 3)
        self.pair_fingers = pair_fingers(self.units, least_swing)
        self.pair_w = round(self.pair_fingers * PAIR_FINGER_W, 3)
        self.load_fingers = self.units
        self.load_w = round(self.units * LOAD_FINGER_W, 3)

    def __repr__(self):
        return (f"Sizes({self.current * 1e6:g}u: tail {self.tail_w}/{TAIL_L} x{self.tail_fingers}, "
                f"pair {self.pair_w}/{PAIR_L} x{self.pair_fingers}, load {self.load_w}/{LOAD_L} x{self.load_fingers})")
