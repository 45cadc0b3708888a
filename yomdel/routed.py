# ----------------------------------------------------------------------------
# routed.py   flow-side checks of the routed block
# ----------------------------------------------------------------------------

import argparse
import heapq
import os
import re
import sys

from yomdel import block

FILLER      = re.compile(r"^sg13g2_fill_\d+$")
UNFLIPPED   = {"N", "FN"}
FLIPPED     = {"FS", "S"}

# Longest Metal3 line from mcml_bias to a tail (mcml_bias datasheet,
# section 5.3), um
SLICE_LINE  = 3600.0

# VSS strap pitch and the longest rail end beyond a strap (yomdel
# architecture, section 9.3), um
STRAP_PITCH = block.STRAP_PITCH
STRAP_END   = block.STRAP_PITCH / 2

LAYERS      = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
TRACK_LAYER = LAYERS.index("Metal3")


class RoutedError(ValueError):
    pass


# ----------------------------------------------------------------------------
# DEF
# ----------------------------------------------------------------------------

class Design:
    def __init__(self):
        self.scale = 1000
        self.die = None
        self.rows = []        # (x, y, orient, count, step)
        self.components = {}  # name: (master, x, y, orient)
        self.vias = {}        # name: (lower layer, upper layer)
        self.nets = {}        # name: Net
        self.straps = {}      # supply: [x of each vertical TopMetal1 stripe]


class Net:
    def __init__(self, name):
        self.name = name
        self.terms = set()    # (instance, pin), or ("PIN", port)
        self.wires = []       # (layer, (x, y), (x, y))
        self.cuts = []        # (lower layer, upper layer, (x, y))

    def length(self):
        return sum(abs(end[0] - start[0]) + abs(end[1] - start[1]) for _, start, end in self.wires)


def section(text, name):
    match = re.search(rf"^{name}\b.*?;\s*$(.*?)^END {name}\s*$", text, re.M | re.S)
    return match.group(1) if match else ""


def statements(body):
    """the '- ...;' statements of a DEF section, each as a list of tokens"""
    tokens = body.replace("(", " ( ").replace(")", " ) ").split()
    result, current = [], None
    for token in tokens:
        if token == "-" and current is None:
            current = []
        elif token == ";" and current is not None:
            result.append(current)
            current = None
        elif current is not None:
            current.append(token)
    return result


def via_layers(name, design):
    if name in design.vias:
        return design.vias[name]
    match = re.match(r"^(Top)?Via(\d)", name)
    if not match:
        raise RoutedError(f"the DEF uses the via {name}, whose layers are unknown")
    lower = int(match.group(2)) - 1 + (5 if match.group(1) else 0)
    if lower + 1 >= len(LAYERS):
        raise RoutedError(f"the DEF uses the via {name}, whose layers are unknown")
    return lower, lower + 1


def layer_index(name):
    if name not in LAYERS:
        raise RoutedError(f"the DEF routes on {name}, which is not a routing layer")
    return LAYERS.index(name)


def read_routes(tokens, net, design):
    """wires and vias of one net's ROUTED part, in DEF units"""
    index, layer, last = 0, None, None
    while index < len(tokens):
        token = tokens[index]
        if token in ("ROUTED", "NEW", "FIXED", "COVER"):
            layer, last = layer_index(tokens[index + 1]), None
            index += 2
        elif token == "+":
            break
        elif token == "(":
            values = []
            index += 1
            while tokens[index] != ")":
                values.append(tokens[index])
                index += 1
            index += 1
            x = last[0] if values[0] == "*" else int(values[0])
            y = last[1] if values[1] == "*" else int(values[1])
            if last is not None:
                net.wires.append((layer, last, (x, y)))
            last = (x, y)
        elif token == "RECT":
            index += 7
        elif token in ("MASK", "TAPERRULE", "STYLE", "SHAPE"):
            index += 2
        elif token == "VIRTUAL":
            index += 1
        else:
            lower, upper = via_layers(token, design)
            if last is None or layer not in (lower, upper):
                raise RoutedError(f"{net.name}: via {token} does not follow a point on its layer")
            net.cuts.append((lower, upper, last))
            layer = upper if layer == lower else lower
            index += 1
    return index


def read_def(text):
    design = Design()
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+)", text, re.M)
    die = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", text, re.M)
    if not units or not die:
        raise RoutedError("the DEF has no UNITS or DIEAREA")
    design.scale = int(units.group(1))
    design.die = tuple(int(value) for value in die.groups())
    for row in re.finditer(r"^ROW \S+ \S+ (-?\d+) (-?\d+) (\w+) DO (\d+) BY 1 STEP (\d+) 0", text, re.M):
        x, y, orient, count, step = row.groups()
        design.rows.append((int(x), int(y), orient, int(count), int(step)))

    for tokens in statements(section(text, "VIAS")):
        if "LAYERS" in tokens:
            position = tokens.index("LAYERS")
            design.vias[tokens[0]] = (layer_index(tokens[position + 1]), layer_index(tokens[position + 3]))

    for tokens in statements(section(text, "SPECIALNETS")):
        stripes = re.finditer(r"TopMetal1 \d+ \+ SHAPE STRIPE \( (\d+) (\d+) \) \( (\*|\d+) (\*|\d+) \)", " ".join(tokens))
        design.straps[tokens[0]] = sorted(int(stripe.group(1)) for stripe in stripes
                                          if stripe.group(3) in ("*", stripe.group(1)))

    for tokens in statements(section(text, "COMPONENTS")):
        name, master = tokens[0], tokens[1]
        placed = next((index for index, token in enumerate(tokens) if token in ("PLACED", "FIXED", "FIRM", "COVER")),
                      None)
        if placed is None:
            raise RoutedError(f"component {name} is not placed")
        x, y, orient = int(tokens[placed + 2]), int(tokens[placed + 3]), tokens[placed + 5]
        design.components[name] = (master, x, y, orient)

    for tokens in statements(section(text, "NETS")):
        net = Net(tokens[0])
        index = 1
        while index < len(tokens) and tokens[index] == "(":
            owner, pin = tokens[index + 1], tokens[index + 2]
            net.terms.add((owner, pin))
            index += 4
        while index < len(tokens):
            if tokens[index] == "+" and index + 1 < len(tokens) and tokens[index + 1] in ("ROUTED", "FIXED", "COVER"):
                index += 1 + read_routes(tokens[index + 1:], net, design)
            else:
                index += 1
        design.nets[net.name] = net
    return design


# ----------------------------------------------------------------------------
# Bias line
# ----------------------------------------------------------------------------

def track_rect(cell_lef, pin):
    """the bias track of a pin in the LEF's own coordinates, um"""
    pin_block = re.search(rf"^\s*PIN\s+{pin}\s*$(.*?)^\s*END\s+{pin}\s*$", cell_lef, re.M | re.S)
    if not pin_block:
        raise RoutedError(f"the LEF has no pin {pin}")
    rects = re.findall(r"LAYER\s+Metal3\s*;\s*RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)", pin_block.group(1))
    if len(rects) != 1:
        raise RoutedError(f"the LEF's {pin} is not one Metal3 rectangle")
    return tuple(float(value) for value in rects[0])


def placed_rect(rect, width, height, x, y, orient):
    left, bottom, right, top = rect
    if orient in ("FN", "S"):
        left, right = width - right, width - left
    if orient in ("FS", "S"):
        bottom, top = height - top, height - bottom
    if orient not in UNFLIPPED | FLIPPED:
        raise RoutedError(f"orientation {orient} is not a row orientation")
    return left + x, bottom + y, right + x, top + y


def line_lengths(design, net_name, cells):
    """longest routed path (um) from the mcml_bias track to the far end of
    each served cell's track, by instance"""
    net = design.nets.get(net_name)
    if net is None:
        raise RoutedError(f"the block has no net {net_name}")
    scale = design.scale
    edges = {}

    def join(first, second, length):
        edges.setdefault(first, []).append((second, length))
        edges.setdefault(second, []).append((first, length))

    # Tracks, from the full LEF, by instance
    tracks = {}
    for owner, pin in net.terms:
        if owner == "PIN":
            continue
        master, x, y, orient = design.components[owner]
        cell = cells[master]
        rect = placed_rect(track_rect(cell.lef, pin), cell.width, cell.height, x / scale, y / scale, orient)
        tracks[owner] = tuple(round(value * scale) for value in rect)

    # Points on each layer where wires meet
    points = {}
    for layer, start, end in net.wires:
        points.setdefault(layer, set()).update((start, end))
    for lower, upper, point in net.cuts:
        points.setdefault(lower, set()).add(point)
        points.setdefault(upper, set()).add(point)
        join((lower, *point), (upper, *point), 0)
    for left, bottom, right, top in tracks.values():
        middle = (bottom + top) // 2
        points.setdefault(TRACK_LAYER, set()).update({(left, middle), (right, middle)})

    # Wires, split where another wire or a via meets them
    for layer, start, end in net.wires:
        (x0, y0), (x1, y1) = start, end
        on = [point for point in points[layer]
              if min(x0, x1) <= point[0] <= max(x0, x1) and min(y0, y1) <= point[1] <= max(y0, y1)
              and (x0 == x1 == point[0] or y0 == y1 == point[1])]
        on.sort(key=lambda point: abs(point[0] - x0) + abs(point[1] - y0))
        for first, second in zip(on, on[1:]):
            join((layer, *first), (layer, *second), abs(second[0] - first[0]) + abs(second[1] - first[1]))

    # Tracks, joined along their length to every point on them
    ends = {}
    for owner, (left, bottom, right, top) in tracks.items():
        middle = (bottom + top) // 2
        on = sorted((point for point in points[TRACK_LAYER]
                     if left <= point[0] <= right and bottom <= point[1] <= top), key=lambda point: point[0])
        for first, second in zip(on, on[1:]):
            join((TRACK_LAYER, *first), (TRACK_LAYER, *second),
                 abs(second[0] - first[0]) + abs(second[1] - first[1]))
        ends[owner] = [(TRACK_LAYER, left, middle), (TRACK_LAYER, right, middle)]

    # Shortest paths from every point of the mcml_bias track
    sources = [owner for owner in tracks if design.components[owner][0] == block.BIAS]
    if len(sources) != 1:
        raise RoutedError(f"{net_name} reaches {len(sources)} instances of {block.BIAS}")
    left, bottom, right, top = tracks[sources[0]]
    distance = {node: 0 for node in edges
                if node[0] == TRACK_LAYER and left <= node[1] <= right and bottom <= node[2] <= top}
    queue = [(0, node) for node in distance]
    heapq.heapify(queue)
    while queue:
        reached, node = heapq.heappop(queue)
        if reached > distance.get(node, reached):
            continue
        for other, length in edges.get(node, []):
            if reached + length < distance.get(other, float("inf")):
                distance[other] = reached + length
                heapq.heappush(queue, (reached + length, other))

    lengths = {}
    for owner, nodes in ends.items():
        if owner == sources[0]:
            continue
        far = [distance.get(node) for node in nodes]
        if None in far:
            raise RoutedError(f"{net_name} does not reach {owner} from {block.BIAS}")
        lengths[owner] = max(far) / scale
    return lengths


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def check(design, netlist_text, cells):
    """figures of the routed block, and every way in which it departs from
    the netlist or the slice rule"""
    faults, figures = [], {}
    scale = design.scale
    intended = block.instances(netlist_text)

    # Instances
    for name, (master, _) in intended.items():
        if name not in design.components:
            faults.append(f"instance {name} is missing")
        elif design.components[name][0] != master:
            faults.append(f"instance {name} is a {design.components[name][0]}, not a {master}")
    added = [name for name, (master, *_) in design.components.items()
             if name not in intended and not FILLER.match(master)]
    faults += [f"the flow added {name} ({design.components[name][0]})" for name in sorted(added)]

    # Connections of every signal net
    expected = {}
    for name, (_, pins) in intended.items():
        for pin, net in pins.items():
            if net not in block.SUPPLIES:
                expected.setdefault(net, set()).add((name, pin))
    ports = set(re.findall(r"^\s*(?:input|output)\s+(\w+)\s*;", netlist_text, re.M))
    for port in ports:
        expected.setdefault(port, set()).add(("PIN", port))
    for net, terms in sorted(expected.items()):
        found = design.nets.get(net)
        if found is None:
            faults.append(f"net {net} is missing")
        elif found.terms != terms:
            faults.append(f"net {net} joins {sorted(found.terms ^ terms)} otherwise than the netlist")
        elif len(terms) > 1 and not found.wires:
            faults.append(f"net {net} is not routed")
    faults += [f"the flow added net {net}" for net in sorted(set(design.nets) - set(expected) - set(block.SUPPLIES))]

    # Row directions of the chain
    chain = {name: design.components[name][3] for name, (master, _) in intended.items()
             if master != block.BIAS and name in design.components}
    if not set(chain.values()) & UNFLIPPED:
        faults.append("no chained cell lies in an unflipped (N) row")
    if not set(chain.values()) & FLIPPED:
        faults.append("no chained cell lies in a flipped (FS) row")
    figures["orientations"] = " ".join(f"{orient}={sum(1 for value in chain.values() if value == orient)}"
                                       for orient in ("N", "FN", "FS", "S"))

    # Size and utilisation
    left = min(x for x, *_ in design.rows)
    right = max(x + count * step for x, _, _, count, step in design.rows)
    bottom = min(y for _, y, *_ in design.rows)
    top = max(y for _, y, *_ in design.rows) + round(block.ROW * scale)
    core_area = (right - left) * (top - bottom) / scale ** 2
    used = sum(cells[master].width * cells[master].height for master, _ in intended.values() if master in cells)
    figures["die_um"] = f"{(design.die[2] - design.die[0]) / scale:.2f} x {(design.die[3] - design.die[1]) / scale:.2f}"
    figures["core_um"] = f"{(right - left) / scale:.2f} x {(top - bottom) / scale:.2f} in {len(design.rows)} rows"
    figures["instances"] = f"{len(intended)} of the netlist, " \
                           f"{sum(1 for master, *_ in design.components.values() if FILLER.match(master))} fillers"
    figures["utilisation"] = f"{100 * used / core_area:.1f}%"

    # VSS straps
    straps = [x / scale for x in design.straps.get("VSS", [])]
    if not straps:
        faults.append("VSS has no TopMetal1 strap")
    else:
        gaps = [second - first for first, second in zip(straps, straps[1:])]
        ends = [straps[0] - left / scale, right / scale - straps[-1]]
        figures["VSS_straps"] = f"{len(straps)}, {max(gaps, default=0):.2f} um apart at most, " \
                                f"rail ends {ends[0]:.2f} and {ends[1]:.2f} um beyond"
        if max(gaps, default=0) > STRAP_PITCH + 1e-6 or max(ends) > STRAP_END + 1e-6:
            faults.append(f"VSS straps lie up to {max(gaps, default=0):.2f} um apart with rail ends up to "
                          f"{max(ends):.2f} um beyond, over {STRAP_PITCH:.2f} and {STRAP_END:.2f} um")

    # Slice rule. The driver's place along the mcml_bias track is not known,
    # so the whole track counts towards the line.
    bias_width = cells[block.BIAS].width
    for net in block.BIAS_NETS:
        try:
            lengths = line_lengths(design, net, cells)
        except RoutedError as error:
            faults.append(str(error))
            continue
        farthest = max(lengths, key=lengths.get)
        line = bias_width + lengths[farthest]
        figures[f"{net}_routed_um"] = f"{design.nets[net].length() / scale:.1f}"
        figures[f"{net}_line_um"] = f"{line:.1f} ({bias_width:.1f} along {block.BIAS}, " \
                                    f"{lengths[farthest]:.1f} on to the far end of {farthest})"
        if line > SLICE_LINE:
            faults.append(f"{net} runs {line:.1f} um from {block.BIAS} to the far end of {farthest}, "
                          f"over the slice rule's {SLICE_LINE:.0f} um")
    return faults, figures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yomdel.routed",
                                     description="check the routed block against its netlist and the slice rule")
    parser.add_argument("def_file", metavar="DEF", help="the flow's final DEF")
    parser.add_argument("--netlist", required=True, help="the netlist that python -m yomdel.block wrote")
    parser.add_argument("--config", default=block.CONFIG, help="signoff configuration that lists the cells")
    parser.add_argument("--lef-dir", help="folder of the cells' LEF, instead of the configuration's")
    parser.add_argument("--report", help="text file for the figures and faults")
    arguments = parser.parse_args(argv)

    try:
        cells = {cell.name: cell for cell in block.library(arguments.config, lef_dir=arguments.lef_dir)}
        design = read_def(block.read_text(arguments.def_file))
        faults, figures = check(design, block.read_text(arguments.netlist), cells)
    except (OSError, KeyError, IndexError, ValueError) as error:
        print(f"yomdel.routed: {error}", file=sys.stderr)
        return 1

    lines = [f"{key:<14} {value}" for key, value in figures.items()]
    lines += [f"fault          {fault}" for fault in faults]
    lines.append(f"routed block   {'FAIL' if faults else 'PASS'}")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if arguments.report:
        os.makedirs(os.path.dirname(os.path.abspath(arguments.report)), exist_ok=True)
        with open(arguments.report, "w") as handle:
            handle.write(text)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
