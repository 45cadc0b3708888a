# ----------------------------------------------------------------------------
# datasheet.py   datasheet table and pictures of a characterised cell
# ----------------------------------------------------------------------------

import argparse
import json
import os
import sys

from yomdel.char import bench, liberty
from yomdel.char import cells as setup
from yomdel.char.cells import CharError
from yomdel.char.liberty import LibertyError
from yomdel.char.measure import MeasureError

GENERATOR       = "python -m yomdel.char.datasheet"
KIT_CELL        = "sg13g2_buf_1"
KIT_LIBRARIES   = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
WAVE_POINT      = 1


def kit_library(corner_name):
    if corner_name not in KIT_LIBRARIES:
        raise CharError(f"no kit Liberty for corner {corner_name}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set")
    return os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", KIT_LIBRARIES[corner_name])


_KIT = {}


def kit(corner_name):
    path = kit_library(corner_name)
    if path not in _KIT:
        _KIT[path] = liberty.read(path)
    return _KIT[path]


def kit_delays(corner_name, slew, load):
    """rise and fall delay of the kit's buffer, interpolated in its tables, in s"""
    library = kit(corner_name)
    time, capacitance = liberty.unit(library, "time_unit"), liberty.unit(library, "capacitive_load_unit")
    return tuple(liberty.arc(library, KIT_CELL, "X", "A", kind).lookup(slew / time, load / capacitance) * time
                 for kind in ("cell_rise", "cell_fall"))


def kit_delay(corner_name, slew, load):
    return max(kit_delays(corner_name, slew, load))


def kit_figures(corner_name):
    library = kit(corner_name)
    cell = library.one("cell", KIT_CELL)
    return {"area_um2": float(cell.attributes["area"]),
            "leakage_w": float(cell.attributes["cell_leakage_power"]) * liberty.unit(library, "leakage_power_unit"),
            "input_f": float(cell.one("pin", "A").attributes["capacitance"]) *
            liberty.unit(library, "capacitive_load_unit")}


# ----------------------------------------------------------------------------
# Figures of the cell
# ----------------------------------------------------------------------------

def load_results(folder, corner_name, cell_name):
    path = os.path.join(folder, corner_name, "results.json")
    if not os.path.isfile(path):
        raise CharError(f"no characterisation results {path}; run make char")
    with open(path) as handle:
        found = [result for result in json.load(handle) if result.get("cell") == cell_name]
    if len(found) != 1:
        raise CharError(f"{path} holds {len(found)} results of {cell_name}")
    return found[0]


def figures(result, library_path):
    """the datasheet's figures of one corner, from the results and the Liberty file"""
    cell = setup.cell(result["cell"])
    library = liberty.read(library_path)
    out_p = cell.output_pair[0]
    p_in = cell.input_pair[0]
    row, column = setup.REFERENCE_SLEW, setup.REFERENCE_LOAD
    delays = [liberty.arc(library, cell.name, out_p, p_in, kind).at(row, column) * 1e-9
              for kind in ("cell_rise", "cell_fall")]
    tables = result["tables"][out_p]
    states = result["states"].values()
    return {
        "swing_v": min(state["swing_v"] for state in states),
        "tail_a": max(state["supply_a"] for state in states),
        "power_w": max(state["power_w"] for state in states),
        "delay_rise_s": delays[0],
        "delay_fall_s": delays[1],
        "crossing_s": max(tables["crossing_rise"][row][column], tables["crossing_fall"][row][column]),
        "toggle_hz": result["toggle_hz"],
        "input_f": result["capacitance_f"][p_in]["rise"],
        "shares": result["shares"],
    }


def table(by_corner, area):
    """the datasheet's comparison table as reStructuredText"""
    slew = setup.SLEWS[setup.REFERENCE_SLEW] * 1e12
    load = setup.LOADS[setup.REFERENCE_LOAD] * 1e15
    corners = list(by_corner)
    header = ["Figure"] + [f"mcml_buf {name}" for name in corners] + [f"{KIT_CELL} {name}" for name in corners]
    rows = []

    def add(title, ours, kits):
        rows.append([title] + ours + kits)

    ours = [by_corner[name]["cell"] for name in corners]
    kits = [by_corner[name]["kit"] for name in corners]
    add("Output swing, least of both states, V", [f"{item['swing_v']:.3f}" for item in ours], ["rail to rail"] * 2)
    add("Tail current, uA", [f"{item['tail_a'] * 1e6:.1f}" for item in ours], ["none"] * 2)
    add("Static power, nW", [f"{item['power_w'] * 1e9:.0f}" for item in ours],
        [f"{item['leakage_w'] * 1e9:.3f}" for item in kits])
    add(f"Delay at {load:.0f} fF, rise, ps", [f"{item['delay_rise_s'] * 1e12:.0f}" for item in ours],
        [f"{item['delay_rise_s'] * 1e12:.0f}" for item in kits])
    add(f"Delay at {load:.0f} fF, fall, ps", [f"{item['delay_fall_s'] * 1e12:.0f}" for item in ours],
        [f"{item['delay_fall_s'] * 1e12:.0f}" for item in kits])
    add(f"Delay at {load:.0f} fF, differential crossing, ps", [f"{item['crossing_s'] * 1e12:.0f}" for item in ours],
        ["not applicable"] * 2)
    add("Output threshold (crossing share), rise and fall, %",
        [f"{item['shares']['rise'] * 100:.1f} and {item['shares']['fall'] * 100:.1f}" for item in ours], ["50"] * 2)
    add(f"Maximum toggle rate at {load:.0f} fF, MHz", [f"{item['toggle_hz'] / 1e6:.0f}" for item in ours],
        ["not in the kit's Liberty"] * 2)
    add("Input capacitance, fF", [f"{item['input_f'] * 1e15:.2f}" for item in ours],
        [f"{item['input_f'] * 1e15:.2f}" for item in kits])
    add("Area, um2", [f"{area:.1f}"] * len(corners), [f"{item['area_um2']:.2f}" for item in kits])

    lines = [f".. Generated by make datasheet ({GENERATOR}) from make char CORNERS=\"{' '.join(corners)}\" "
             f"and the kit's Liberty; do not edit.", "",
             f".. list-table:: Table 2. mcml_buf beside {KIT_CELL} at {slew:.0f} ps input slew "
             f"(make char, make datasheet, corners {' and '.join(corners)})",
             "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + "\n     - ".join(row))
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Pictures
# ----------------------------------------------------------------------------

def layout_picture(gds, path):
    import klayout.lay as lay

    if not os.path.isfile(gds):
        raise CharError(f"no layout {gds}; run make cells")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                       "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 2400, 300)


def wave_picture(cell, folder, corner, path):
    """the crossing bench's middle point: both edges, with the differential crossing marked"""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    from yomdel.char.run import read_point

    slew_index, load_index = bench.POINTS[WAVE_POINT]
    slew, load = setup.SLEWS[slew_index], setup.LOADS[load_index]
    edges = read_point(cell, corner, os.path.join(folder, "cross"), WAVE_POINT, slew, load)
    figure, axes = pyplot.subplots(1, 2, figsize=(10, 3.4), dpi=150, sharey=True)
    for axis, edge in zip(axes, ("rise", "fall")):
        waves, found = edges[edge]
        shown = waves.window(found.input_time - 1e-9, found.input_time + 3e-9)
        for name, style in zip(list(cell.input_pair) + list(cell.output_pair), ("--", ":", "-", "-")):
            axis.plot((shown.time - found.input_time) * 1e12, shown[name], style, label=name)
        axis.axvline(found.crossing_delay * 1e12, color="grey", linewidth=0.8)
        axis.set_title(f"{cell.input_pair[0]} {edge}s: crossing after {found.crossing_delay * 1e12:.0f} ps")
        axis.set_xlabel("time from the input crossing, ps")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("V")
    axes[1].legend(loc="center right")
    figure.suptitle(f"{cell.name}, buf_cross bench at {corner.name}: {slew * 1e12:.0f} ps input slew, "
                    f"{load * 1e15:.0f} fF per output (make datasheet)")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="datasheet table and pictures")
    parser.add_argument("cell")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--results", default=os.path.join("build", "char"))
    parser.add_argument("--lib", default=os.path.join("build", "lib"))
    parser.add_argument("--table", default=None)
    parser.add_argument("--pictures", default=os.path.join("build", "doc"))
    parser.add_argument("--bench", default=os.path.join("build", "bench", "cross", "tt"))
    arguments = parser.parse_args(argv)

    try:
        cell = setup.cell(arguments.cell)
        by_corner = {}
        for name in arguments.corners:
            result = load_results(arguments.results, name, cell.name)
            slew, load = setup.SLEWS[setup.REFERENCE_SLEW], setup.LOADS[setup.REFERENCE_LOAD]
            kit_rise, kit_fall = kit_delays(name, slew, load)
            by_corner[name] = {"cell": figures(result, os.path.join(arguments.lib, f"yomdel_{name}.lib")),
                               "kit": dict(kit_figures(name), delay_rise_s=kit_rise, delay_fall_s=kit_fall)}
        area = liberty.cell_area(cell.name)
        path = arguments.table or os.path.join("doc", "cells", f"{cell.name}_table.rst")
        with open(path, "w") as handle:
            handle.write(table(by_corner, area))
        os.makedirs(arguments.pictures, exist_ok=True)
        layout_picture(os.path.join("build", "gds", f"{cell.name}.gds"),
                       os.path.join(arguments.pictures, f"{cell.name}_layout.png"))
        wave_picture(cell, arguments.bench, setup.corner("tt"),
                     os.path.join(arguments.pictures, f"{cell.name}_wave.png"))
    except (CharError, LibertyError, MeasureError, OSError, KeyError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    print(f"{GENERATOR}: {path}, pictures in {arguments.pictures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
