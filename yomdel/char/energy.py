# ----------------------------------------------------------------------------
# energy.py   Liberty energy against the supply, at unequal loads
# ----------------------------------------------------------------------------

import os
import sys

from yomdel import spice
from yomdel.char import bench, decks, liberty
from yomdel.char import cells as setup
from yomdel.char.cells import CharError
from yomdel.char.liberty import LibertyError
from yomdel.char.run import read_point

# Reference slew, with the lightest load on one output and the heaviest on
# the other, then the other way round
SLEW            = setup.REFERENCE_SLEW
CASES           = ((len(setup.LOADS) - 1, 0), (0, len(setup.LOADS) - 1))


def simulate(cell, given):
    """supply energy beyond the static part of each edge of each case, in J"""
    slew = setup.SLEWS[SLEW]
    pairs = [(slew, setup.LOADS[p_load]) for p_load, _ in CASES]
    loads_n = [setup.LOADS[n_load] for _, n_load in CASES]
    deck = decks.points_deck(cell, given.corner, given.netlist, given.header, pairs,
                             f"{cell.name} supply energy at {given.corner.label()}", loads_n)
    folder = os.path.join(given.folder, "energy")
    spice.run(deck, folder)
    found = {}
    for index, case in enumerate(CASES):
        edges = read_point(cell, given.corner, folder, index, slew, max(pairs[index][1], loads_n[index]))
        for edge in ("rise", "fall"):
            found[(case, edge)] = given.corner.vdd * edges[edge][1].supply_charge
    return found


def predicted(library, cell):
    """the Liberty's energy of each edge of each case: both output pins at their own loads, in J"""
    p_in = cell.input_pair[0]
    out_p, out_n = cell.output_pair
    found = {}
    for case in CASES:
        for edge in ("rise", "fall"):
            total = 0.0
            for pin, load, rises in ((out_p, case[0], edge == "rise"), (out_n, case[1], edge != "rise")):
                group = [power for power in liberty_pin(library, cell, pin).find("internal_power")
                         if power.attributes.get("related_pin") == p_in]
                if len(group) != 1:
                    raise LibertyError(f"{cell.name} pin {pin} has {len(group)} internal_power groups from {p_in}")
                table = liberty.lookup_table(library, group[0].one("rise_power" if rises else "fall_power"))
                total += table.at(SLEW, load) * 1e-12
            found[(case, edge)] = total
    return found


def liberty_pin(library, cell, pin):
    return library.one("cell", cell.name).one("pin", pin)


def ratio(table, measured):
    """the largest factor between the Liberty and the supply over every case and edge"""
    worst = 0.0
    for key, value in measured.items():
        if key not in table:
            raise CharError(f"the Liberty gives no energy for {key}")
        expected = table[key]
        if value == 0 or expected == 0 or (value > 0) != (expected > 0):
            raise CharError(f"{key}: the Liberty gives {expected * 1e15:.3f} fJ, the supply {value * 1e15:.3f} fJ")
        worst = max(worst, expected / value, value / expected)
    if not measured:
        raise CharError("no case was compared")
    return worst


def main(argv=None, environment=None):
    environment = os.environ if environment is None else environment
    arguments = bench.parser("python -m yomdel.char.energy", "Liberty energy against the supply at unequal loads").parse_args(argv)

    try:
        cell = setup.cell(arguments.cell)
        given = bench.given(environment, arguments, "energy", cell)
        library = liberty.read(given.library)
        measured = simulate(cell, given)
        table = predicted(library, cell)
        figure = bench.printed_max(ratio(table, measured))
    except bench.ERRORS as error:
        print(f"yomdel.char.energy: {error}", file=sys.stderr)
        return 1

    for (case, edge), value in sorted(measured.items()):
        loads = " and ".join(f"{setup.LOADS[index] * 1e15:.0f} fF" for index in case)
        print(f"yomdel.char.energy: input {edge}, {loads}: supply {value * 1e15:.3f} fJ, "
              f"Liberty {table[(case, edge)] * 1e15:.3f} fJ", file=sys.stderr)
    print(f"ratio = {figure}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
