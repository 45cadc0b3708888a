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

# The bench's grid points, as (slew index, load index): the light and fast
# corner of the grid, its middle, and the heavy and slow corner
POINTS          = ((0, 0), (2, 2), (4, 4))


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
    netlist_env, header_env = environment.get("SIGNOFF_NETLIST"), environment.get("SIGNOFF_HEADER")
    if netlist_env or header_env:
        if not netlist_env or not header_env:
            raise CharError("SIGNOFF_NETLIST and SIGNOFF_HEADER must be set together")
        if corner_name or netlist or folder:
            raise CharError("signoff sets the netlist, corner and folder; give only the cell")
        for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR"):
            if not environment.get(name):
                raise CharError(f"{name} is not set")
        if not os.path.isfile(header_env):
            raise CharError(f"no header {header_env}")
        corner = setup.corner(environment["SIGNOFF_CORNER"])
        try:
            vdd = float(environment["SIGNOFF_VDD"])
        except ValueError:
            raise CharError(f"SIGNOFF_VDD is {environment['SIGNOFF_VDD']!r}") from None
        if abs(vdd - corner.vdd) > 1e-9:
            raise CharError(f"SIGNOFF_VDD is {vdd:g} V, the corner {corner.name} has {corner.vdd:g} V")
        header = f'.include "{os.path.abspath(header_env)}"\n'
        return Setting(netlist_env, header, corner, environment["SIGNOFF_DIR"],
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
