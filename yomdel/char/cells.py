# ----------------------------------------------------------------------------
# cells.py   cells, corners and grid of the characteriser
# ----------------------------------------------------------------------------

import dataclasses
import os
from dataclasses import dataclass

from yomdel import fixture, sizing
from yomdel.spice import SS_HOT, TT

ROOT            = fixture.ROOT

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The locked corners of the specification, by name
CORNERS = {
    "tt": TT,
    "ss": dataclasses.replace(SS_HOT, name="ss"),
}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

# Input slews (20% to 80%) span a 2 fF to a 60 fF output of the library's own
# cells; the 10 fF load is the datasheet's reference.
SLEWS           = (0.05e-9, 0.2e-9, 0.5e-9, 1.2e-9, 3.0e-9)
LOADS           = (2e-15, 5e-15, 10e-15, 25e-15, 60e-15)
REFERENCE_SLEW  = 1
REFERENCE_LOAD  = 2

INPUT_SWING     = 0.40

# The output settles with the load's small-signal resistance, about twice
# VSW / Itail, so each edge waits 8 ns plus 15 such time constants.
EDGE_WAIT       = 8e-9
EDGE_WAIT_PER_F = 15 * 2 * sizing.DESIGN_SWING / 30e-6
EDGE_START      = 1e-9
MAX_STEP        = 2e-12
MAX_STEP_PER_F  = 1e-12 / 2e-15

SIMULATOR       = ".option klu method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-17"


def edge_wait(load):
    return EDGE_WAIT + EDGE_WAIT_PER_F * load


def max_step(load):
    return min(20e-12, MAX_STEP + MAX_STEP_PER_F * load)


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Cell:
    name:    str
    ports:   tuple
    inputs:  tuple
    outputs: tuple
    bias:    tuple = ("VBN", "VBP")
    power:   str = "VDD"
    ground:  str = "VSS"

    @property
    def input_pair(self):
        return self.inputs[0]

    @property
    def output_pair(self):
        return self.outputs[0][:2]

    @property
    def function(self):
        return self.outputs[0][2]

    def side_states(self):
        """every legal state of the inputs other than the switching pair"""
        return [()]

    def netlist(self, root=ROOT):
        return os.path.join(root, "build", "extracted", f"{self.name}.spice")


# Only buffers with one input pair and one output pair are characterised so
# far; cells with side inputs add their states to side_states.
CELLS = {
    "mcml_buf": Cell("mcml_buf", ("A", "A_N", "Y", "Y_N", "VBN", "VBP", "VDD", "VSS"),
                     (("A", "A_N"),), (("Y", "Y_N", "A"),)),
}


class CharError(RuntimeError):
    pass


def cell(name):
    if name not in CELLS:
        raise CharError(f"no characterisation set-up for {name} (known: {', '.join(CELLS)})")
    return CELLS[name]


def corner(name):
    if name not in CORNERS:
        raise CharError(f"unknown corner {name!r} (known: {', '.join(CORNERS)})")
    return CORNERS[name]


def library_path(corner_name, folder="build/lib", root=ROOT):
    return os.path.join(root, folder, f"yomdel_{corner_name}.lib")
