# ----------------------------------------------------------------------------
# headroom.py   stack headroom of an extracted MCML cell
# ----------------------------------------------------------------------------

import argparse
import csv
import dataclasses
import itertools
import math
import os
import sys
from dataclasses import dataclass, field

from yomdel import fixture, sizing, spice, units
from yomdel.spice import SS_HOT, TT

NMOS            = "sg13_lv_nmos"
PMOS            = "sg13_lv_pmos"

INPUT_SWING     = 0.40
BIAS_DROP       = 0.7e-3
FED_SHARE       = 0.01
SWITCHED_SLACK  = 1e-3
VDS_AGREEMENT   = 1e-3
SWING_AGREEMENT = 1e-3
BISECTION_STEPS = 24

SUPPLIES        = ("VBN", "VBP", "VDD", "VSS")
CORNERS         = {"tt": TT, "ss": SS_HOT}


class HeadroomError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def number(text):
    """a SPICE value in SI units (yomdel.units), ValueError otherwise"""
    found = units.number(text)
    if found is None:
        raise ValueError(text)
    return found


@dataclass(frozen=True)
class Device:
    name:     str
    model:    str
    drain:    str
    gate:     str
    source:   str
    bulk:     str
    finger_w: float
    l:        float
    fingers:  int

    def other(self, net):
        return self.source if self.drain == net else self.drain


@dataclass(frozen=True)
class Element:
    name:  str
    model: str
    nodes: tuple


@dataclass
class Netlist:
    cell:     str
    ports:    list
    devices:  list = field(default_factory=list)
    elements: list = field(default_factory=list)


def statements(text):
    try:
        return units.numbered_lines(text)
    except units.UnitsError as error:
        raise HeadroomError(str(error)) from None


def instance(tokens, where):
    """a MOS device of the kit, or any other instance as a plain element"""
    positional = list(itertools.takewhile(lambda token: "=" not in token, tokens))
    if len(positional) < 3:
        raise HeadroomError(f"{where}: an instance needs nodes and a subcircuit")
    values = {}
    for token in tokens[len(positional):]:
        key, _, value = token.partition("=")
        if not key or not value or "=" in value:
            raise HeadroomError(f"{where}: cannot read parameter {token!r}")
        values[key.lower()] = value
    name, nodes, model = positional[0], tuple(node.lower() for node in positional[1:-1]), positional[-1].lower()
    if model not in (NMOS, PMOS):
        return Element(name, model, nodes)
    if len(nodes) != 4:
        raise HeadroomError(f"{where}: {model} {name} has {len(nodes)} nodes, not 4")
    try:
        w = number(values["w"]) * 1e6
        l = number(values["l"]) * 1e6
        ng = round(number(values.get("ng", "1")))
        copies = round(number(values.get("m", "1")))
    except KeyError as error:
        raise HeadroomError(f"{where}: {model} {name} has no {error.args[0]}") from None
    except ValueError as error:
        raise HeadroomError(f"{where}: {model} {name} has a size of {error.args[0]!r}") from None
    if ng < 1 or copies < 1 or w <= 0 or l <= 0:
        raise HeadroomError(f"{where}: {model} {name} has no channel")
    return Device(name, model, *nodes, w / ng, l, ng * copies)


def floating_tie(tokens):
    """the extractor's tie of a floating net (a resistor body's own net) to ground"""
    if len(tokens) != 4 or "0" not in tokens[1:3]:
        return False
    try:
        return number(tokens[3]) >= 1e12
    except ValueError:
        return False


def parse(text, cell, source="netlist"):
    """the ports and devices of one flat subcircuit"""
    lines = statements(text)
    defined = {tokens[1].lower() for tokens in (line.split() for _, line in lines)
               if tokens[0].lower() == ".subckt" and len(tokens) > 1}
    body, ports, ended = None, None, False
    for count, line in lines:
        tokens = line.split()
        word = tokens[0].lower()
        if body is None:
            if word == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
                ports = [token for token in tokens[2:] if "=" not in token]
                body = []
            continue
        if word.startswith(".ends"):
            ended = True
            break
        body.append((count, tokens))
    if body is None:
        raise HeadroomError(f"{source} holds no subcircuit {cell}")
    if not ended:
        raise HeadroomError(f"subcircuit {cell} in {source} has no .ends")

    netlist = Netlist(cell, ports)
    for count, tokens in body:
        where = f"{source} line {count}"
        letter = tokens[0][0].lower()
        if letter == "x":
            found = instance(tokens, where)
            if isinstance(found, Device):
                netlist.devices.append(found)
            elif found.model in defined:
                raise HeadroomError(f"{where}: instance of {found.model}; the study reads flat netlists")
            else:
                netlist.elements.append(found)
        elif letter == "c" and len(tokens) == 4:
            try:
                number(tokens[3])
            except ValueError:
                raise HeadroomError(f"{where}: cannot read capacitance {tokens[3]!r}") from None
        elif letter == "r" and floating_tie(tokens):
            continue
        elif letter == "r":
            raise HeadroomError(f"{where}: parasitic resistance is not read; extract with capacitance only")
        else:
            raise HeadroomError(f"{where}: cannot read {' '.join(tokens)[:60]!r}")
    return netlist


def read(path, cell):
    if not os.path.isfile(path):
        raise HeadroomError(f"no netlist {path}")
    with open(path) as handle:
        return parse(handle.read(), cell, path)


# ----------------------------------------------------------------------------
# Stacks
# ----------------------------------------------------------------------------

@dataclass
class Tail:
    net:     str
    fingers: list
    units:   int

    @property
    def design(self):
        return self.units * sizing.UNIT_CURRENT


@dataclass
class Pair:
    source:  str
    level:   int
    devices: list
    gates:   tuple
    tail:    Tail
    port:    str = None

    @property
    def keeper(self):
        return self.port is None


@dataclass
class Cell:
    name:    str
    ports:   dict
    inputs:  list
    outputs: list
    tails:   list
    pairs:   list
    nets:    dict


def tail_units(net, fingers):
    """whole unit tails in a set of fingers, read against yomdel.sizing"""
    count = 0
    for finger in fingers:
        if abs(finger.finger_w - sizing.TAIL_FINGER_W) > 1e-3 or abs(finger.l - sizing.TAIL_L) > 1e-3:
            raise HeadroomError(f"tail on {net}: {finger.name} is {finger.finger_w:g}/{finger.l:g} um, the unit finger is "
                                f"{sizing.TAIL_FINGER_W:g}/{sizing.TAIL_L:g} um")
        count += finger.fingers
    if count % sizing.TAIL_FINGERS:
        raise HeadroomError(f"tail on {net} has {count} fingers, not a whole number of {sizing.TAIL_FINGERS}-finger units")
    return count // sizing.TAIL_FINGERS


def port_kinds(netlist, ports):
    """input and output pairs by name, told apart by what each port connects to"""
    gates, channels = set(), set()
    for part in netlist.devices:
        gates.add(part.gate)
        channels.update((part.drain, part.source, part.bulk))
    for element in netlist.elements:
        channels.update(element.nodes)
    signals = {name: net for name, net in ports.items() if name.upper() not in SUPPLIES}
    by_upper = {name.upper(): name for name in signals}
    inputs, outputs = [], []
    for name, net in signals.items():
        if net not in gates | channels:
            raise HeadroomError(f"port {name} of {netlist.cell} connects to no device")
        if name.upper().endswith("_N") and name.upper()[:-2] in by_upper:
            continue
        partner = by_upper.get(f"{name.upper()}_N")
        if partner is None:
            raise HeadroomError(f"port {name} of {netlist.cell} has no {name}_N; pins that are not pairs are not read")
        driven = {net, signals[partner]} & channels
        (outputs if driven else inputs).append((name, partner))
    return inputs, outputs


def stacks(netlist):
    """tails, switching pairs and ports of a cell, from connectivity alone"""
    ports = {port: port.lower() for port in netlist.ports}
    by_name = {port.upper(): net for port, net in ports.items()}
    for name in SUPPLIES:
        if name not in by_name:
            raise HeadroomError(f"{netlist.cell} has no port {name}")
    vbn, vss = by_name["VBN"], by_name["VSS"]

    nmos = [part for part in netlist.devices if part.model == NMOS]
    groups = {}
    for part in nmos:
        if part.gate == vbn and vss in (part.drain, part.source) and part.drain != part.source:
            groups.setdefault(part.other(vss), []).append(part)
    if not groups:
        raise HeadroomError(f"no tail in {netlist.cell}: no {NMOS} has its gate on VBN and its source on VSS")
    tails = [Tail(net, fingers, tail_units(net, fingers)) for net, fingers in sorted(groups.items())]

    placed = {part.name for tail in tails for part in tail.fingers}
    feeding = {tail.net: tail for tail in tails}
    pairs, level = [], 1
    while feeding:
        found = {}
        for part in nmos:
            if part.name in placed:
                continue
            on = [end for end in (part.drain, part.source) if end in feeding]
            if len(on) == 2 and on[0] != on[1]:
                raise HeadroomError(f"{part.name} joins two stacks ({on[0]} and {on[1]})")
            if on:
                found.setdefault(on[0], []).append(part)
        following = {}
        for source, parts in sorted(found.items()):
            gates = sorted({part.gate for part in parts})
            if len(gates) != 2:
                raise HeadroomError(f"the pair on {source} has {len(gates)} gate net{'s' * (len(gates) != 1)} "
                                    f"({', '.join(gates)}), not two")
            pairs.append(Pair(source, level, parts, tuple(gates), feeding[source]))
            for part in parts:
                placed.add(part.name)
                following[part.other(source)] = feeding[source]
        feeding, level = following, level + 1

    inputs, outputs = port_kinds(netlist, ports)
    input_of = {ports[port]: name for name, partner in inputs for port in (name, partner)}
    for pair in pairs:
        names = [input_of.get(gate) for gate in pair.gates]
        if names[0] != names[1]:
            raise HeadroomError(f"the pair on {pair.source} takes {pair.gates[0]} and {pair.gates[1]}, "
                                f"which are not the two sides of one input")
        pair.port = names[0]

    fed = {pair.tail.net for pair in pairs}
    for tail in tails:
        if tail.net not in fed:
            raise HeadroomError(f"the tail on {tail.net} feeds no switching pair")

    nets = {}
    for part in [part for tail in tails for part in tail.fingers] + [part for pair in pairs for part in pair.devices]:
        for net in (part.drain, part.gate, part.source):
            nets.setdefault(net, None)
    for pair in outputs:
        for port in pair:
            nets.setdefault(ports[port], None)
    return Cell(netlist.cell, ports, inputs, outputs, tails, pairs, nets)


# ----------------------------------------------------------------------------
# States
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class State:
    name:     str
    logic:    tuple
    crossing: str = None

    def levels(self, vdd):
        """volts on every input port"""
        low = vdd - INPUT_SWING
        volts = {}
        for (name, partner), value in self.logic:
            if value is None:
                volts[name] = volts[partner] = vdd - INPUT_SWING / 2
            else:
                volts[name], volts[partner] = (vdd, low) if value else (low, vdd)
        return volts


def states(cell):
    """every legal input vector, then each input pair at its crossing under every vector of the others"""
    found = []
    for values in itertools.product((1, 0), repeat=len(cell.inputs)):
        logic = tuple(zip(cell.inputs, values))
        found.append(State(" ".join(f"{name}={value}" for (name, _), value in logic), logic))
    for crossing in cell.inputs:
        others = [pair for pair in cell.inputs if pair != crossing]
        for values in itertools.product((1, 0), repeat=len(others)):
            chosen = dict(zip(others, values))
            logic = tuple((pair, chosen.get(pair)) for pair in cell.inputs)
            name = " ".join(f"{pair[0]}={'x' if value is None else value}" for pair, value in logic)
            found.append(State(name, logic, crossing[0]))
    return found


# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------

def lowest(nodes):
    expression = f"v({nodes[0]})"
    for node in nodes[1:]:
        expression = f"(({expression})+v({node})-abs(({expression})-v({node})))/2"
    return expression


class IdealBias:
    """10 uA into one unit diode, and VBP servoed on a replica of the cell"""

    wanted = ("vbp_v", "replica_swing_v", "reach_low", "reach_high")

    def __init__(self, swing=sizing.DESIGN_SWING):
        self.swing = swing

    def lines(self, cell):
        lines = ["Ebias_vdd bias_vdd 0 vdd 0 1", f"Vbias_ground bias_ground 0 {-BIAS_DROP:g}",
                 f"Iref bias_vdd vbn {sizing.UNIT_CURRENT:g}"]
        for finger in range(sizing.TAIL_FINGERS):
            lines.append(f"Xdiode{finger} vbn vbn bias_ground bias_ground {NMOS} w={sizing.TAIL_FINGER_W:g}u "
                         f"l={sizing.TAIL_L:g}u ng=1")
        lines += ["Vbp vbp 0 0", "Vreplica_low replica_low 0 {vdd-" + f"{self.swing:g}" + "}"]
        nodes = {}
        for name, partner in cell.inputs:
            nodes[name], nodes[partner] = "bias_vdd", "replica_low"
        for name, partner in cell.outputs:
            nodes[name], nodes[partner] = f"replica_{name.lower()}", f"replica_{partner.lower()}"
        nodes.update({port: {"VBN": "vbn", "VBP": "vbp", "VDD": "bias_vdd", "VSS": "bias_ground"}[port.upper()]
                      for port in cell.ports if port.upper() in SUPPLIES})
        lines.append(f"Xreplica {' '.join(nodes[port] for port in cell.ports)} {cell.name}")
        return lines

    def control(self, cell, vdd):
        """bisection of VBP until the replica's low output sits the swing below VDD"""
        outputs = [f"replica_{port.lower()}" for pair in cell.outputs for port in pair]
        low = lowest(outputs)
        return f"""* Vectors made before the first op live in the constant plot and
* outlast the plots that each op makes.
let low = 0
let high = {vdd:g}
let mid = 0
let target = {vdd - self.swing:.6f}
let reach_low = 0
let reach_high = 0
let vbp_v = 0
let replica_swing_v = 0
alter vbp dc = 0
op
let reach_low = {vdd:g} - {low}
alter vbp dc = {vdd:g}
op
let reach_high = {vdd:g} - {low}
repeat {BISECTION_STEPS}
  let mid = (low + high) / 2
  alter vbp dc = $&mid
  op
  if {low} > target
    let low = mid
  else
    let high = mid
  end
end
let vbp_v = (low + high) / 2
alter vbp dc = $&vbp_v
op
let replica_swing_v = {vdd:g} - {low}
print vbp_v replica_swing_v reach_low reach_high
"""

    def accept(self, values):
        if values["reach_low"] > self.swing:
            raise HeadroomError(f"the replica swings {values['reach_low']:.3f} V with VBP at 0 V, over {self.swing:g} V")
        if values["reach_high"] < self.swing:
            raise HeadroomError(f"the replica swings only {values['reach_high']:.3f} V with VBP at VDD")
        if abs(values["replica_swing_v"] - self.swing) > SWING_AGREEMENT:
            raise HeadroomError(f"the VBP search ended at a swing of {values['replica_swing_v']:.4f} V")
        return values["vbp_v"]


class FixtureBias:
    """the extracted mcml_bias of the signoff fixture, on its own supply copy"""

    wanted = ("vbn_v", "vbp_v")

    def lines(self, cell):
        absent = fixture.missing()
        if absent:
            raise HeadroomError(f"the fixture needs {', '.join(absent)}; make char writes it")
        return fixture.deck_lines()

    def control(self, cell, vdd):
        return "op\nlet vbn_v = v(vbn)\nlet vbp_v = v(vbp)\nprint vbn_v vbp_v\n"

    def accept(self, values):
        for name in self.wanted:
            if not 0 < values[name] < values["supply_v"]:
                raise HeadroomError(f"{name} is {values[name]:.4f} V, outside the supply")
        return values["vbp_v"]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def node(cell, net):
    for port, port_net in cell.ports.items():
        if port_net == net:
            return port.lower()
    return f"xcell.{net}"


def probe(part, quantity):
    return f"@n.xcell.{part.name.lower()}.n{part.model}[{quantity}]"


def devices(cell):
    return [part for tail in cell.tails for part in tail.fingers] + [part for pair in cell.pairs for part in pair.devices]


QUANTITIES = ("vds", "vdss", "ids")


def net_vector(state, slot):
    return f"s{state}_n{slot}"


def device_vector(state, slot, quantity):
    return f"s{state}_d{slot}_{quantity}"


def deck(cell, bias, models, netlist_path, vdd, title):
    """one run: the bias settles, then an operating point for every state"""
    chosen = states(cell)
    parts = devices(cell)
    first = chosen[0].levels(vdd)
    lines = [f"* {title}", models.rstrip(), f'.include "{os.path.abspath(netlist_path)}"', "",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", ""]
    lines += bias.lines(cell) + [""]
    for name, partner in cell.inputs:
        for port in (name, partner):
            lines.append(f"Vin_{port.lower()} {port.lower()} 0 {first[port]:.6f}")
    lines.append(f"Xcell {' '.join(port.lower() for port in cell.ports)} {cell.name}")

    control = [bias.control(cell, vdd)]
    for index, state in enumerate(chosen):
        for port, volts in state.levels(vdd).items():
            control.append(f"alter vin_{port.lower()} dc = {volts:.6f}")
        control.append("op")
        names = []
        for slot, net in enumerate(cell.nets):
            names.append(net_vector(index, slot))
            control.append(f"let {names[-1]} = v({node(cell, net)})")
        for slot, part in enumerate(parts):
            for quantity in QUANTITIES:
                names.append(device_vector(index, slot, quantity))
                control.append(f"let {names[-1]} = {probe(part, quantity)}")
        if index == 0:
            control.append("let supply_v = v(vdd)")
            names.append("supply_v")
        control.append("print " + " ".join(names))
    lines += ["", ".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n", chosen


def wanted(cell, bias, chosen):
    names = list(bias.wanted) + ["supply_v"]
    for index in range(len(chosen)):
        names += [net_vector(index, slot) for slot in range(len(cell.nets))]
        names += [device_vector(index, slot, quantity) for slot in range(len(devices(cell))) for quantity in QUANTITIES]
    return names


# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    device:  str
    kind:    str
    level:   int
    state:   str
    vds:     float
    vdss:    float
    current: float
    counted: bool
    note:    str = ""

    @property
    def margin(self):
        return self.vds - self.vdss


@dataclass(frozen=True)
class TailReading:
    net:     str
    state:   str
    current: float
    design:  float

    @property
    def share(self):
        return self.current / self.design


@dataclass
class Readings:
    rows:   list
    tails:  list
    swings: list
    vbp:    float = math.nan
    vbn:    float = math.nan


def readings(cell, chosen, values, vdd):
    """device rows, tail currents and output swings of every state"""
    if abs(values["supply_v"] - vdd) > 1e-6:
        raise HeadroomError(f"the supply sits at {values['supply_v']:g} V, not at {vdd:g} V")
    slot_of = {part.name: slot for slot, part in enumerate(devices(cell))}
    net_slot = {net: slot for slot, net in enumerate(cell.nets)}
    result = Readings([], [], [])

    for index, state in enumerate(chosen):
        settled = state.crossing is None

        def volts(net):
            return values[net_vector(index, net_slot[net])]

        def reading(part):
            vds = abs(volts(part.drain) - volts(part.source))
            model, vdss, current = (values[device_vector(index, slot_of[part.name], quantity)] for quantity in QUANTITIES)
            if abs(abs(model) - vds) > VDS_AGREEMENT:
                raise HeadroomError(f"{part.name} in {state.name}: the model's vds of {model:.4f} V disagrees with "
                                    f"{vds:.4f} V between its nodes")
            return vds, vdss, abs(current)

        for tail in cell.tails:
            total = 0.0
            for part in tail.fingers:
                vds, vdss, current = reading(part)
                total += current
                note = "" if settled else "tail at a crossing, judged in settled states"
                result.rows.append(Row(part.name, "tail", 0, state.name, vds, vdss, current, settled, note))
            if settled:
                result.tails.append(TailReading(tail.net, state.name, total, tail.design))

        for pair in cell.pairs:
            if pair.keeper and not settled:
                continue
            taken = [reading(part) for part in pair.devices]
            fed = sum(current for _, _, current in taken) >= FED_SHARE * pair.tail.design
            if pair.keeper:
                spread = abs(volts(pair.gates[0]) - volts(pair.gates[1]))
                switched = spread >= INPUT_SWING - SWITCHED_SLACK
                counted = fed and not switched
                note = "keeper, no forced crossing: judged in settled states only"
                note += "; fully switched" * switched + "; carries no current" * (not fed)
            elif state.crossing == pair.port:
                counted = fed
                note = "" if fed else "carries no current at this crossing"
            else:
                counted, note = False, "fully switched"
            for part, (vds, vdss, current) in zip(pair.devices, taken):
                result.rows.append(Row(part.name, "pair", pair.level, state.name, vds, vdss, current, counted, note))

        if settled:
            for name, partner in cell.outputs:
                result.swings.append(abs(volts(cell.ports[name]) - volts(cell.ports[partner])))
    return result


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def least(values, what):
    values = list(values)
    if not values:
        raise HeadroomError(f"no {what} to judge")
    for value in values:
        if not math.isfinite(value):
            raise HeadroomError(f"a {what} is {value}")
    return min(values)


def figures(result):
    """margin_mv, tail_pct and swing_min_v, with the least margin of each device kind"""
    counted = [row for row in result.rows if row.counted]
    found = {
        "margin_mv":   least((row.margin * 1e3 for row in counted), "counted margin"),
        "tail_pct":    least((tail.share * 100 for tail in result.tails), "settled tail current"),
        "swing_min_v": least(result.swings, "settled output swing"),
    }
    kinds = {"tail_margin_mv": 0, "lower_pair_margin_mv": 1, "upper_pair_margin_mv": 2}
    for name, level in kinds.items():
        margins = [row.margin * 1e3 for row in counted if row.level == level]
        if margins:
            found[name] = least(margins, name)
    return found


def printed(value):
    # Rounded down to the printed digits, so that a figure just under its limit
    # never prints at the limit.
    return f"{math.floor(value * 1e4) / 1e4:.4f}"


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

COLUMNS = ("device", "kind", "level", "state", "vds_v", "vdss_v", "margin_mv", "current_ua", "counted", "note")


def write_table(result, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in result.rows:
            writer.writerow([row.device, row.kind, row.level, row.state, f"{row.vds:.4f}", f"{row.vdss:.4f}",
                             f"{row.margin * 1e3:.1f}", f"{row.current * 1e6:.3f}", "yes" if row.counted else "no",
                             row.note])


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

def study(cell_name, netlist_path, models, vdd, folder, title, bias):
    """the readings of one corner; the device table lands in the folder"""
    cell = stacks(read(netlist_path, cell_name))
    table = os.path.join(folder, "headroom.csv")
    if os.path.exists(table):
        os.remove(table)

    text, chosen = deck(cell, bias, models, netlist_path, vdd, title)
    values = spice.run(text, os.path.join(folder, "op"), wanted(cell, bias, chosen))
    vbp = bias.accept(values)
    result = readings(cell, chosen, values, vdd)
    result.vbp = vbp
    result.vbn = values.get("vbn_v", math.nan)
    write_table(result, table)
    return result


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def corner(process, temp):
    chosen = CORNERS[process]
    if temp is None:
        return chosen
    return dataclasses.replace(chosen, name=f"{process}_{temp:g}", temp=temp)


def main(argv=None, environment=None):
    environment = os.environ if environment is None else environment
    parser = argparse.ArgumentParser(prog="python -m yomdel.study.headroom",
                                     description="stack headroom of an extracted MCML cell")
    parser.add_argument("cell")
    parser.add_argument("--netlist")
    parser.add_argument("--corner", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--ideal", action="store_true",
                        help="an ideal servo on a replica of the cell in place of the extracted mcml_bias")
    parser.add_argument("--swing", type=float, default=sizing.DESIGN_SWING, help="the ideal servo's swing")
    parser.add_argument("--out")
    arguments = parser.parse_args(argv)

    try:
        bench = spice.signoff_bench(environment, ("SIGNOFF_VDD",))
        if bench:
            if arguments.netlist or arguments.corner or arguments.temp is not None or arguments.out:
                raise HeadroomError("signoff sets the netlist, corner and folder; give only the cell")
            netlist, models, vdd, folder, where = bench.netlist, bench.header, bench.vdd, bench.folder, bench.where
        else:
            chosen = corner(arguments.corner or "tt", arguments.temp)
            netlist = arguments.netlist or os.path.join("build", "extracted", f"{arguments.cell}.spice")
            models, vdd, where = spice.header(chosen), chosen.vdd, chosen.label()
            folder = arguments.out or os.path.join("build", "study", "headroom", arguments.cell,
                                                   f"{chosen.process}_{chosen.temp:g}C")
        os.makedirs(folder, exist_ok=True)
        bias = IdealBias(arguments.swing) if arguments.ideal else FixtureBias()
        result = study(arguments.cell, netlist, models, vdd, folder, f"headroom of {arguments.cell}, {where}", bias)
        found = figures(result)
    except (HeadroomError, spice.SpiceError, OSError) as error:
        print(f"yomdel.study.headroom: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {printed(value)}")
    print(f"vbp_v = {result.vbp:.6f}")
    if not math.isnan(result.vbn):
        print(f"vbn_v = {result.vbn:.6f}")
    print(f"yomdel.study.headroom: table in {os.path.join(folder, 'headroom.csv')}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
