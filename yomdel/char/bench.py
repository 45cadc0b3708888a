# ----------------------------------------------------------------------------
# bench.py   shared set-up of the characteriser's own benches
# ----------------------------------------------------------------------------

import argparse
import math
import os
from dataclasses import dataclass

from yomdel import fixture, spice
from yomdel.char import cells as setup
from yomdel.char.cells import CharError
from yomdel.char.liberty import LibertyError
from yomdel.char.measure import MeasureError

# The bench's grid points, as (slew index, load index): the light and fast
# corner of the grid, its middle, and the heavy and slow corner
POINTS          = ((0, 0), (2, 2), (4, 4))

# What a run of the characteriser or of one of its benches may fail with
ERRORS          = (CharError, LibertyError, MeasureError, fixture.FixtureError, spice.SpiceError, OSError)


@dataclass
class Setting:
    netlist: str
    header:  str
    corner:  object
    folder:  str
    library: str


def parser(prog, description):
    """the command line that every bench shares"""
    found = argparse.ArgumentParser(prog=prog, description=description)
    found.add_argument("cell")
    for option in ("--corner", "--netlist", "--lib", "--out"):
        found.add_argument(option)
    return found


def given(environment, arguments, bench_name, cell):
    """the setting of a bench run, its folder made and the fixture written"""
    found = setting(environment, arguments.corner, arguments.netlist, arguments.out, arguments.lib, bench_name,
                    cell.netlist())
    os.makedirs(found.folder, exist_ok=True)
    fixture.write()
    return found


def setting(environment, corner_name=None, netlist=None, folder=None, library=None, bench="bench", default_netlist=None):
    """netlist, models, corner and folder from signoff's variables, or from the command line"""
    try:
        signoff = spice.signoff_bench(environment, ("SIGNOFF_CORNER", "SIGNOFF_VDD"))
    except spice.SpiceError as error:
        raise CharError(str(error)) from None
    if signoff:
        if corner_name or netlist or folder:
            raise CharError("signoff sets the netlist, corner and folder; give only the cell")
        corner = setup.corner(signoff.corner)
        if abs(signoff.vdd - corner.vdd) > 1e-9:
            raise CharError(f"SIGNOFF_VDD is {signoff.vdd:g} V, the corner {corner.name} has {corner.vdd:g} V")
        return Setting(signoff.netlist, signoff.header, corner, signoff.folder,
                       library or setup.library_path(corner.name))

    corner = setup.corner(corner_name or "tt")
    return Setting(netlist or default_netlist, spice.header(corner), corner,
                   folder or os.path.join("build", "bench", bench, corner.name),
                   library or setup.library_path(corner.name))


def printed_max(value):
    """a figure judged against a maximum, rounded up to the printed digits"""
    if not math.isfinite(value):
        raise CharError(f"figure is {value}")
    return f"{math.ceil(value * 1e3) / 1e3:.3f}"
