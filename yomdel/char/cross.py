# ----------------------------------------------------------------------------
# cross.py   Liberty delay against the true differential crossing
# ----------------------------------------------------------------------------

import os
import sys

from yomdel import spice
from yomdel.char import bench, decks, liberty
from yomdel.char import cells as setup
from yomdel.char.cells import CharError
from yomdel.char.liberty import LibertyError
from yomdel.char.run import read_point


def simulate(cell, given, points):
    """the differential crossing delay of each edge at each point, in s"""
    pairs = [(setup.SLEWS[slew], setup.LOADS[load]) for slew, load in points]
    deck = decks.points_deck(cell, given.corner, given.netlist, given.header, pairs,
                             f"{cell.name} differential crossing at {given.corner.label()}")
    folder = os.path.join(given.folder, "cross")
    spice.run(deck, folder)
    found = {}
    for index, (point, (slew, load)) in enumerate(zip(points, pairs)):
        edges = read_point(cell, given.corner, folder, index, slew, load)
        found[point] = {edge: edges[edge][1].crossing_delay for edge in ("rise", "fall")}
    return found


def liberty_delays(library, cell, pin, points):
    """the table delay at each point for a rising and a falling input, in s"""
    p_in = cell.input_pair[0]
    inverted = pin == cell.output_pair[1]
    kinds = {"rise": "cell_fall" if inverted else "cell_rise", "fall": "cell_rise" if inverted else "cell_fall"}
    tables = {edge: liberty.arc(library, cell.name, pin, p_in, kind) for edge, kind in kinds.items()}
    found = {}
    for slew, load in points:
        for edge, table in tables.items():
            if abs(table.index_1[slew] - setup.SLEWS[slew] * 1e9) > 1e-9 or \
                    abs(table.index_2[load] - setup.LOADS[load] * 1e12) > 1e-9:
                raise LibertyError(f"{cell.name} {pin} {kinds[edge]} has another grid than the characteriser")
            found.setdefault((slew, load), {})[edge] = table.at(slew, load) * 1e-9
    return found


def errors(table, crossings):
    """the error at each point for a rising and a falling input, in ps"""
    found = {}
    for point, measured in crossings.items():
        if point not in table:
            raise CharError(f"the Liberty has no delay at point {point}")
        for edge in ("rise", "fall"):
            if edge not in measured or edge not in table[point]:
                raise CharError(f"no {edge} delay at point {point}")
            found[(point, edge)] = (table[point][edge] - measured[edge]) * 1e12
    if not found:
        raise CharError("no point was compared")
    return found


def main(argv=None, environment=None):
    environment = os.environ if environment is None else environment
    arguments = bench.parser("python -m yomdel.char.cross", "Liberty delay against the differential crossing").parse_args(argv)

    try:
        cell = setup.cell(arguments.cell)
        given = bench.given(environment, arguments, "cross", cell)
        library = liberty.read(given.library)
        crossings = simulate(cell, given, bench.POINTS)
        found = {}
        for pin in cell.output_pair:
            found[pin] = errors(liberty_delays(library, cell, pin, bench.POINTS), crossings)
        worst = max(abs(value) for value in found[cell.output_pair[0]].values())
        figure = bench.printed_max(worst)
    except bench.ERRORS as error:
        print(f"yomdel.char.cross: {error}", file=sys.stderr)
        return 1

    for pin, by_point in found.items():
        for ((slew, load), edge), value in sorted(by_point.items()):
            where = f"{setup.SLEWS[slew] * 1e12:.0f} ps, {setup.LOADS[load] * 1e15:.0f} fF"
            print(f"yomdel.char.cross: {pin}, input {edge} at {where}: "
                  f"Liberty {value:+.2f} ps from the crossing", file=sys.stderr)
    print(f"yomdel.char.cross: judged on {cell.output_pair[0]}, the timed pin", file=sys.stderr)
    print(f"error_ps = {figure}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
