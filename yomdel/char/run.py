# ----------------------------------------------------------------------------
# run.py   characterise cells over the grid and write Liberty
# ----------------------------------------------------------------------------

import argparse
import json
import os
import resource
import shutil
import sys
import time

from yomdel import fixture, spice
from yomdel.char import cells as setup
from yomdel.char import bench, bias, decks, liberty, measure
from yomdel.char.cells import CharError

TOGGLE_CYCLES   = 6
TOGGLE_SLEW     = 0.2e-9
COARSE_HALVES   = [0.4e-9 * 1.25 ** step for step in range(10)]
FINE_STEPS      = 10

# Output levels that a toggling output must still reach, as the library's
# signoff levels state them
LOW_GAP         = 0.40
HIGH_GAP        = 0.02


# ----------------------------------------------------------------------------
# Grid rows
# ----------------------------------------------------------------------------

def slowest(by_state):
    """the side state with the largest figure, and that figure"""
    if not by_state:
        raise CharError("no side state to pick from")
    state = None
    for key, value in by_state.items():
        if value != value:
            raise CharError(f"side state {key!r} gave no figure")
        if state is None or value > by_state[state]:
            state = key
    return state, by_state[state]


def read_point(cell, corner, folder, index, slew, load):
    """the rising and the falling edge of one point of a points deck"""
    _, names = decks.saved(cell)
    waves = measure.read_waves(os.path.join(folder, f"point{index}.txt"), names)
    low, high = corner.vdd - setup.INPUT_SWING, corner.vdd
    found = {}
    for edge_name, (start, stop), rising in zip(("rise", "fall"), decks.segments(corner, slew, load), (True, False)):
        segment = waves.window(start, stop)
        found[edge_name] = (segment, measure.edge(segment, cell.input_pair, cell.output_pair, low, high, "supply",
                                                  rising, rising))
    return found


def state_folder(state):
    return "_".join(f"{pin}{value}" for pin, value in state) or "alone"


def run_row(cell, corner, netlist, header, slew_index, folder):
    slew = setup.SLEWS[slew_index]
    deck = decks.row_deck(cell, corner, netlist, header, slew, setup.LOADS)
    spice.run(deck, folder)
    return [read_point(cell, corner, folder, index, slew, load) for index, load in enumerate(setup.LOADS)]


def run_static(cell, corner, netlist, header, folder):
    deck = decks.static_deck(cell, corner, netlist, header)
    return spice.run(deck, folder, decks.static_wanted(cell))


# ----------------------------------------------------------------------------
# Toggle rate
# ----------------------------------------------------------------------------

def reaches_levels(waves, names, vdd, half):
    """whether every output reaches the library's low and high level in the last cycle"""
    last = waves.window(waves.time[-1] - 2 * half, waves.time[-1])
    for name in names:
        if last[name].min() > vdd - LOW_GAP or last[name].max() < vdd - HIGH_GAP:
            return False
    return True


def shortest_passing(passes, halves):
    """the shortest half period above which every half period tried passes, and the failing one below it"""
    if len(passes) != len(halves) or not passes:
        raise CharError("toggle results and half periods differ in number")
    if not passes[-1]:
        raise CharError(f"the output misses its levels even at a half period of {halves[-1] * 1e9:.2f} ns")
    index = len(passes) - 1
    while index > 0 and passes[index - 1]:
        index -= 1
    if index == 0:
        raise CharError(f"the output reaches its levels at the shortest half period tried ({halves[0] * 1e9:.2f} ns)")
    return halves[index], halves[index - 1]


def sweep(cell, corner, netlist, header, halves, folder):
    deck = decks.toggle_deck(cell, corner, netlist, header, TOGGLE_SLEW, setup.LOADS[setup.REFERENCE_LOAD], halves,
                             TOGGLE_CYCLES)
    spice.run(deck, folder)
    names = list(cell.output_pair)
    passes = []
    for index, half in enumerate(halves):
        waves = measure.read_waves(os.path.join(folder, f"toggle{index}.txt"), names)
        passes.append(reaches_levels(waves, names, corner.vdd, half))
    return passes


def run_toggle(cell, corner, netlist, header, folder):
    """highest toggle rate at which the output still reaches its levels, in two sweeps"""
    passing, failing = shortest_passing(sweep(cell, corner, netlist, header, COARSE_HALVES,
                                              os.path.join(folder, "coarse")), COARSE_HALVES)
    ratio = (passing / failing) ** (1 / FINE_STEPS)
    fine = [failing * ratio ** step for step in range(FINE_STEPS + 1)]
    passes = sweep(cell, corner, netlist, header, fine, os.path.join(folder, "fine"))
    passing, _ = shortest_passing(passes, fine)
    return 1 / (2 * passing), ratio


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def pin_energies(vdd, supply_charge, own_charges):
    """each output's share of the energy of one edge

    The supply charges a rising output's load through its load device, and a
    falling output's load discharges into the tail, which then draws that much
    less from the supply.  Each pin carries its own load's charge (signed) and
    half of the rest, so that the pins of an edge add up to the supply's
    energy at any two loads.
    """
    rest = supply_charge - sum(own_charges.values())
    return {pin: vdd * (0.5 * rest + charge) for pin, charge in own_charges.items()}


TABLE_KINDS     = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy",
                   "crossing_rise", "crossing_fall")


def state_tables(cell, corner, rows, shares, charges):
    """delay, slew and energy tables of one side state at the library's shares"""
    out_p, out_n = cell.output_pair
    p_in, n_in = cell.input_pair
    result = {name: {kind: [[None] * len(setup.LOADS) for _ in setup.SLEWS] for kind in TABLE_KINDS}
              for name in (out_p, out_n)}
    vdd = corner.vdd

    for slew_index, row in enumerate(rows):
        for load_index, point in enumerate(row):
            for edge_name in ("rise", "fall"):
                waves, found = point[edge_name]
                p_rises = edge_name == "rise"
                load = setup.LOADS[load_index]
                levels, own = {}, {}
                for name in (out_p, out_n):
                    start, final = float(waves[name][0]), float(waves[name][-1])
                    levels[name] = (min(start, final), max(start, final))
                    own[name] = load * (final - start)
                energies = pin_energies(vdd, found.supply_charge, own)
                for name, rises in ((out_p, p_rises), (out_n, not p_rises)):
                    direction = "rise" if rises else "fall"
                    low, high = levels[name]
                    slew = found.slew_p if name == out_p else found.slew_n
                    delay = measure.threshold_delay(waves, name, low, high, shares[direction], rises, found.input_time)
                    table = result[name]
                    table[f"cell_{direction}"][slew_index][load_index] = delay
                    table[f"{direction}_transition"][slew_index][load_index] = slew
                    table[f"{direction}_energy"][slew_index][load_index] = energies[name]
                    table[f"crossing_{direction}"][slew_index][load_index] = found.crossing_delay
                charges[p_in]["rise" if p_rises else "fall"].append(abs(found.input_charge[p_in]))
                charges[n_in]["fall" if p_rises else "rise"].append(abs(found.input_charge[n_in]))
    return result


def merge_states(by_state):
    """each entry from the side state with the slowest delay, its slew and energy alongside"""
    first = next(iter(by_state.values()))
    merged = {pin: {kind: [row[:] for row in grid] for kind, grid in kinds.items()} for pin, kinds in first.items()}
    for pin, kinds in merged.items():
        for direction in ("rise", "fall"):
            grid = kinds[f"cell_{direction}"]
            for row in range(len(grid)):
                for column in range(len(grid[row])):
                    state, _ = slowest({key: tables[pin][f"cell_{direction}"][row][column]
                                        for key, tables in by_state.items()})
                    for kind in (f"cell_{direction}", f"{direction}_transition", f"{direction}_energy",
                                 f"crossing_{direction}"):
                        kinds[kind][row][column] = by_state[state][pin][kind][row][column]
    return merged


def tables(cell, corner, rows_by_state):
    """crossing shares over every state, and the tables of the slowest side state at those shares"""
    points = [point for rows in rows_by_state.values() for row in rows for point in row]
    shares = {edge: round(measure.median((point[edge][1].share for point in points), f"{edge} crossing share"), 3)
              for edge in ("rise", "fall")}
    every = [point[edge][1].share for point in points for edge in ("rise", "fall")]
    spread = (min(every), max(every))
    charges = {name: {"rise": [], "fall": []} for name in cell.input_pair}
    by_state = {state: state_tables(cell, corner, rows, shares, charges) for state, rows in rows_by_state.items()}
    capacitance = {name: {edge: measure.median(values, f"{name} {edge} charge") / setup.INPUT_SWING
                          for edge, values in by_edge.items()}
                   for name, by_edge in charges.items()}
    return shares, spread, merge_states(by_state), capacitance


def static_figures(cell, corner, values):
    out_p, out_n = cell.output_pair
    states = {}
    for state, logic in (("one", 1), ("zero", 0)):
        high_name, low_name = (out_p, out_n) if logic else (out_n, out_p)
        states[state] = {
            "supply_a": values[f"supply_{state}_a"],
            "power_w": corner.vdd * values[f"supply_{state}_a"],
            "swing_v": values[f"{high_name.lower()}_{state}_v"] - values[f"{low_name.lower()}_{state}_v"],
            "high_v": values[f"{high_name.lower()}_{state}_v"],
            "low_v": values[f"{low_name.lower()}_{state}_v"],
        }
    for state, figures in states.items():
        if figures["swing_v"] <= 0:
            raise CharError(f"state {state}: the output pair does not follow the input ({figures['swing_v']:.3f} V)")
    bias_caps = {port: values[f"{port.lower()}_cap_f"] for port in cell.bias}
    return states, bias_caps


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------

def characterise(cell, corner, folder, netlist=None, workers=None):
    """every run of one cell at one corner; returns the results and the number of ngspice runs"""
    netlist = netlist or cell.netlist()
    fixture.write()
    header = spice.header(corner)
    base = os.path.join(folder, corner.name, cell.name)
    if os.path.isdir(base):
        shutil.rmtree(base)
    states = cell.side_states()
    jobs = [(("row", state, index), lambda state=state, index=index: run_row(
                cell, corner, netlist, header, index, os.path.join(base, state_folder(state), f"row{index}")))
            for state in states for index in range(len(setup.SLEWS))]
    jobs.append((("static",), lambda: run_static(cell, corner, netlist, header, os.path.join(base, "static"))))
    jobs.append((("toggle",), lambda: run_toggle(cell, corner, netlist, header, os.path.join(base, "toggle"))))
    outcome = spice.run_all(jobs, workers)
    errors = [f"{' '.join(map(str, key))}: {value}" for key, value in outcome.items() if isinstance(value, Exception)]
    if errors:
        raise CharError(f"{cell.name} at {corner.name}: " + "; ".join(errors))

    rows = {state: [outcome[("row", state, index)] for index in range(len(setup.SLEWS))] for state in states}
    shares, spread, result, capacitance = tables(cell, corner, rows)
    levels, bias_caps = static_figures(cell, corner, outcome[("static",)])
    rate, resolution = outcome[("toggle",)]

    return {
        "cell": cell.name,
        "corner": corner.name,
        "label": corner.label(),
        "vdd": corner.vdd,
        "temp": corner.temp,
        "fixture": "extracted mcml_bias",
        "slews_s": list(setup.SLEWS),
        "loads_f": list(setup.LOADS),
        "shares": shares,
        "share_range": spread,
        "tables": result,
        "capacitance_f": capacitance,
        "bias_capacitance_f": bias_caps,
        "states": levels,
        "toggle_hz": rate,
        "toggle_resolution": resolution,
        "toggle_slew_s": TOGGLE_SLEW,
    }, len(jobs) + 1


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yomdel.char", description="characterise cells and write Liberty")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--cells", nargs="+", default=list(setup.CELLS) + [bias.NAME])
    parser.add_argument("--folder", default=os.path.join("build", "char"))
    parser.add_argument("--lib", default=os.path.join("build", "lib"))
    arguments = parser.parse_args(argv)

    try:
        corners = [setup.corner(name) for name in arguments.corners]
        chosen = [setup.cell(name) for name in arguments.cells if name != bias.NAME]
    except CharError as error:
        print(f"yomdel.char: {error}", file=sys.stderr)
        return 2

    os.makedirs(arguments.lib, exist_ok=True)
    total_runs, total_seconds = 0, 0.0
    for corner in corners:
        started, wall = children_seconds(), time.monotonic()
        results, runs = [], 0
        try:
            for cell in chosen:
                found, count = characterise(cell, corner, arguments.folder)
                results.append(found)
                runs += count
            if bias.NAME in arguments.cells:
                results.append(bias.characterise(corner, arguments.folder))
                runs += 1
            path = os.path.join(arguments.lib, f"yomdel_{corner.name}.lib")
            liberty.write(path, corner, results, "python -m yomdel.char")
            liberty.compare(path, results)
            with open(os.path.join(arguments.folder, corner.name, "results.json"), "w") as handle:
                json.dump(results, handle, indent=1)
        except bench.ERRORS as error:
            print(f"yomdel.char: {corner.name}: {error}", file=sys.stderr)
            return 1
        seconds = children_seconds() - started
        total_runs += runs
        total_seconds += seconds
        print(f"yomdel.char: {corner.name}: {path}, {runs} ngspice runs, {seconds:.1f} core-seconds, "
              f"{time.monotonic() - wall:.1f} s wall")
        for found in results:
            if "tables" not in found:
                print(f"yomdel.char: {corner.name}: {found['cell']} draws {found['supply_a'] * 1e6:.1f} uA, "
                      f"VBN {found['vbn_v']:.3f} V, VBP {found['vbp_v']:.3f} V")
                continue
            print(f"yomdel.char: {corner.name}: {found['cell']} crossing share rise {found['shares']['rise']:.3f} "
                  f"fall {found['shares']['fall']:.3f} (grid {found['share_range'][0]:.3f} to "
                  f"{found['share_range'][1]:.3f}), toggle {found['toggle_hz'] / 1e6:.0f} MHz")
    print(f"yomdel.char: {total_runs} ngspice runs, {total_seconds:.1f} core-seconds of characterisation")
    return 0
