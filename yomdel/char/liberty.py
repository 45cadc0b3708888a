# ----------------------------------------------------------------------------
# liberty.py   Liberty writer and reader of the yomdel library
# ----------------------------------------------------------------------------

import os
import re
from dataclasses import dataclass, field

from yomdel.char import cells as setup
from yomdel.char import measure


class LibertyError(RuntimeError):
    pass


DELAY_TEMPLATE  = "yomdel_delay_5x5"
ENERGY_TEMPLATE = "yomdel_energy_5x5"

# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def number(value):
    return f"{value:.6g}"


def index_line(values, scale):
    return '"' + ", ".join(number(value * scale) for value in values) + '"'


def table(name, template, values, scale, indent):
    pad = " " * indent
    rows = [pad + '  "' + ", ".join(number(value * scale) for value in row) + '"' for row in values]
    return [f"{pad}{name} ({template}) {{", f"{pad}  values ( \\"] + [row + ", \\" for row in rows[:-1]] + \
        [rows[-1] + " \\", f"{pad}  );", f"{pad}}}"]


def cell_area(cell_name, lef_folder="lef", root=setup.ROOT):
    """width times height from the cell's LEF abstract"""
    path = os.path.join(root, lef_folder, f"{cell_name}.lef")
    if not os.path.isfile(path):
        raise LibertyError(f"no LEF {path} to take the area from")
    with open(path) as handle:
        found = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", handle.read(), re.M)
    if not found:
        raise LibertyError(f"{path} has no SIZE")
    return float(found.group(1)) * float(found.group(2))


def pg_pins(power, ground):
    return [f"    pg_pin ({power}) {{", "      pg_type : primary_power;", f"      voltage_name : {power};", "    }",
            f"    pg_pin ({ground}) {{", "      pg_type : primary_ground;", f"      voltage_name : {ground};", "    }"]


def cell_group(result, area):
    cell = setup.cell(result["cell"])
    p_in, n_in = cell.input_pair
    out_p, out_n = cell.output_pair
    states = result["states"]
    leakage = {"one": f"{p_in}&!{n_in}", "zero": f"!{p_in}&{n_in}"}
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(area)};",
             f"    cell_leakage_power : {number(sum(s['power_w'] for s in states.values()) / len(states) * 1e9)};"]
    for state, when in leakage.items():
        lines += ["    leakage_power () {", f'      when : "{when}";',
                  f"      value : {number(states[state]['power_w'] * 1e9)};",
                  f"      related_pg_pin : {cell.power};", "    }"]
    lines += pg_pins(cell.power, cell.ground)

    # Bias pins carry no signal; their capacitance is the small-signal one at the bias point.
    for port in cell.bias:
        lines += [f"    pin ({port}) {{", "      direction : input;",
                  f"      capacitance : {number(result['bias_capacitance_f'][port] * 1e12)};",
                  f"      related_power_pin : {cell.power};", f"      related_ground_pin : {cell.ground};", "    }"]

    for port in (p_in, n_in):
        caps = result["capacitance_f"][port]
        lines += [f"    pin ({port}) {{", "      direction : input;",
                  f"      capacitance : {number((caps['rise'] + caps['fall']) / 2 * 1e12)};",
                  f"      rise_capacitance : {number(caps['rise'] * 1e12)};",
                  f"      fall_capacitance : {number(caps['fall'] * 1e12)};",
                  f"      related_power_pin : {cell.power};", f"      related_ground_pin : {cell.ground};", "    }"]

    tables = result["tables"]
    for port, function, sense in ((out_p, cell.function, "positive_unate"), (out_n, f"!{cell.function}", "negative_unate")):
        data = tables[port]
        lines += [f"    pin ({port}) {{", "      direction : output;", f'      function : "{function}";',
                  f"      max_capacitance : {number(setup.LOADS[-1] * 1e12)};",
                  f"      related_power_pin : {cell.power};", f"      related_ground_pin : {cell.ground};",
                  "      timing () {", f'        related_pin : "{p_in}";', f"        timing_sense : {sense};",
                  "        timing_type : combinational;"]
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            lines += table(kind, DELAY_TEMPLATE, data[kind], 1e9, 8)
        lines += ["      }", "      internal_power () {", f'        related_pin : "{p_in}";',
                  f"        related_pg_pin : {cell.power};"]
        lines += table("rise_power", ENERGY_TEMPLATE, data["rise_energy"], 1e12, 8)
        lines += table("fall_power", ENERGY_TEMPLATE, data["fall_energy"], 1e12, 8)
        lines += ["      }", "    }"]
    lines.append("  }")
    return lines


def bias_group(result, area, power="VDD", ground="VSS"):
    """a cell with no logic: its area, supply power and pins, and no arc"""
    lines = [f"  cell ({result['cell']}) {{", f"    area : {number(area)};",
             f"    cell_leakage_power : {number(result['power_w'] * 1e9)};", *pg_pins(power, ground),
             "    pin (IREF) {", "      direction : input;",
             f"      capacitance : {number(result['iref_cap_f'] * 1e12)};",
             f"      related_power_pin : {power};", f"      related_ground_pin : {ground};", "    }"]
    for port in ("VBN", "VBP"):
        lines += [f"    pin ({port}) {{", "      direction : output;",
                  f"      related_power_pin : {power};", f"      related_ground_pin : {ground};", "    }"]
    lines.append("  }")
    return lines


def text(corner, results, generator, lef_folder="lef", root=setup.ROOT):
    """the library of one corner"""
    logic = [result for result in results if "tables" in result]
    if not logic:
        raise LibertyError("no cell with arcs to write")
    shares = {edge: logic[0]["shares"][edge] for edge in ("rise", "fall")}
    for result in logic[1:]:
        if result["shares"] != logic[0]["shares"]:
            raise LibertyError(f"{result['cell']} crosses at another share than {logic[0]['cell']}")
    name = f"yomdel_{corner.name}"
    lines = [
        f"/* {name}.lib   generated by {generator} from ngspice runs on the extracted cells; do not edit */",
        f"library ({name}) {{",
        f'  comment : "yomdel MCML cells, {corner.label()}, bias from the {logic[0]["fixture"]}";',
        "  delay_model : table_lookup;",
        "  technology (cmos);",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1nW";',
        '  pulling_resistance_unit : "1kohm";',
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner.temp)};",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  voltage_map (VDD, {number(corner.vdd)});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner.temp)};",
        f"    voltage : {number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        f"  output_threshold_pct_rise : {number(shares['rise'] * 100)};",
        f"  output_threshold_pct_fall : {number(shares['fall'] * 100)};",
        f"  slew_lower_threshold_pct_rise : {number(measure.SLEW_LOW * 100)};",
        f"  slew_lower_threshold_pct_fall : {number(measure.SLEW_LOW * 100)};",
        f"  slew_upper_threshold_pct_rise : {number(measure.SLEW_HIGH * 100)};",
        f"  slew_upper_threshold_pct_fall : {number(measure.SLEW_HIGH * 100)};",
        "  slew_derate_from_library : 1;",
        f"  default_max_transition : {number(setup.SLEWS[-1] * 1e9)};",
        f"  lu_table_template ({DELAY_TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({index_line(setup.SLEWS, 1e9)});",
        f"    index_2 ({index_line(setup.LOADS, 1e12)});",
        "  }",
        f"  power_lut_template ({ENERGY_TEMPLATE}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({index_line(setup.SLEWS, 1e9)});",
        f"    index_2 ({index_line(setup.LOADS, 1e12)});",
        "  }",
    ]
    for result in results:
        area = cell_area(result["cell"], lef_folder, root)
        lines += cell_group(result, area) if "tables" in result else bias_group(result, area)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(path, corner, results, generator):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text(corner, results, generator))


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

@dataclass
class Group:
    kind:       str
    args:       list
    attributes: dict = field(default_factory=dict)
    complex:    dict = field(default_factory=dict)
    groups:     list = field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.args[:1] == [name])]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} {' '.join(self.args)} holds {len(found)} {label} groups, not one")
        return found[0]


TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def tokens(text):
    position = 0
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"cannot read Liberty at offset {position}: {text[position:position + 30]!r}")
        piece = match.group(0)
        position = match.end()
        if piece.isspace() or piece.startswith("/*") or piece.startswith("//") or piece == "\\\n":
            continue
        found.append(piece)
    return found


def unquote(piece):
    return piece[1:-1] if len(piece) >= 2 and piece[0] == piece[-1] == '"' else piece


def parse(text):
    """the top library group of a Liberty text"""
    pieces = tokens(text)
    position = 0

    def expect(symbol):
        nonlocal position
        if position >= len(pieces) or pieces[position] != symbol:
            got = pieces[position] if position < len(pieces) else "the end"
            raise LibertyError(f"expected {symbol!r}, found {got!r}")
        position += 1

    def arguments():
        nonlocal position
        expect("(")
        values = []
        while position < len(pieces) and pieces[position] != ")":
            if pieces[position] != ",":
                values.append(unquote(pieces[position]))
            position += 1
        expect(")")
        return values

    def body(group):
        nonlocal position
        while True:
            if position >= len(pieces):
                raise LibertyError(f"group {group.kind} has no closing brace")
            word = pieces[position]
            if word == "}":
                position += 1
                return group
            position += 1
            if position < len(pieces) and pieces[position] == ":":
                position += 1
                value = []
                while position < len(pieces) and pieces[position] not in (";", "}"):
                    value.append(unquote(pieces[position]))
                    position += 1
                if position < len(pieces) and pieces[position] == ";":
                    position += 1
                if not value:
                    raise LibertyError(f"attribute {word} has no value")
                group.attributes[word] = " ".join(value)
            elif position < len(pieces) and pieces[position] == "(":
                values = arguments()
                if position < len(pieces) and pieces[position] == "{":
                    position += 1
                    group.groups.append(body(Group(word, values)))
                else:
                    if position < len(pieces) and pieces[position] == ";":
                        position += 1
                    group.complex.setdefault(word, []).append(values)
            else:
                raise LibertyError(f"cannot read the statement {word!r}")

    if not pieces or pieces[0] != "library":
        raise LibertyError("the text does not start with a library group")
    position = 1
    values = arguments()
    expect("{")
    library = body(Group("library", values))
    if position != len(pieces):
        raise LibertyError("text follows the library group")
    return library


def read(path):
    if not os.path.isfile(path):
        raise LibertyError(f"no Liberty file {path}")
    with open(path) as handle:
        return parse(handle.read())


def floats(text, what):
    try:
        return [float(value) for value in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{what}: cannot read {text[:40]!r}") from None


@dataclass
class Table:
    index_1: list
    index_2: list
    values:  list

    def at(self, row, column):
        return self.values[row][column]

    def lookup(self, x, y):
        """bilinear interpolation inside the table, and extrapolation past its edges"""
        def bracket(axis, value):
            if len(axis) < 2:
                raise LibertyError("a table axis has fewer than two points")
            index = 0
            while index < len(axis) - 2 and value > axis[index + 1]:
                index += 1
            return index, (value - axis[index]) / (axis[index + 1] - axis[index])

        i, u = bracket(self.index_1, x)
        j, v = bracket(self.index_2, y)
        corner = self.values
        return ((1 - u) * (1 - v) * corner[i][j] + u * (1 - v) * corner[i + 1][j] +
                (1 - u) * v * corner[i][j + 1] + u * v * corner[i + 1][j + 1])


def lookup_table(library, group):
    """a table group with its indices, taken from its template where it gives none"""
    templates = {template.args[0]: template for template in library.groups
                 if template.kind in ("lu_table_template", "power_lut_template")}
    template = templates.get(group.args[0]) if group.args else None
    indices = []
    for key in ("index_1", "index_2"):
        source = group.complex.get(key) or (template.complex.get(key) if template else None)
        if not source:
            raise LibertyError(f"{group.kind} has no {key}")
        indices.append(floats(source[0][0], key))
    rows = group.complex.get("values")
    if not rows:
        raise LibertyError(f"{group.kind} has no values")
    values = [floats(row, group.kind) for row in rows[0]]
    if len(values) != len(indices[0]) or any(len(row) != len(indices[1]) for row in values):
        raise LibertyError(f"{group.kind} is {len(values)} by {len(values[0]) if values else 0}, its indices "
                           f"{len(indices[0])} by {len(indices[1])}")
    return Table(indices[0], indices[1], values)


def arc(library, cell_name, pin, related, kind):
    """one timing table of a pin, by its related pin"""
    cell = library.one("cell", cell_name)
    timings = [timing for timing in cell.one("pin", pin).find("timing")
               if timing.attributes.get("related_pin") == related]
    if len(timings) != 1:
        raise LibertyError(f"{cell_name} pin {pin} has {len(timings)} timing groups from {related}")
    return lookup_table(library, timings[0].one(kind))


PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def unit(library, name):
    """a library unit in SI, from "1ns" or from capacitive_load_unit (1, pf)"""
    if name in library.complex:
        values = library.complex[name][0]
        text = f"{values[0]}{values[1]}" if len(values) == 2 else ""
    else:
        text = library.attributes.get(name, "")
    found = re.fullmatch(r"\s*([0-9.]+)\s*([fpnumk]?)(s|v|a|w|f|ohm)\s*", text.lower())
    if not found:
        raise LibertyError(f"cannot read the library's {name} {text!r}")
    return float(found.group(1)) * PREFIXES[found.group(2)]


def threshold(library, name):
    if name not in library.attributes:
        raise LibertyError(f"the library gives no {name}")
    try:
        return float(library.attributes[name]) / 100
    except ValueError:
        raise LibertyError(f"{name} is {library.attributes[name]!r}") from None


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

AGREEMENT       = 1e-4

COMPARED = (("cell_rise", "cell_rise", 1e9), ("cell_fall", "cell_fall", 1e9),
            ("rise_transition", "rise_transition", 1e9), ("fall_transition", "fall_transition", 1e9))
ENERGIES = (("rise_power", "rise_energy", 1e12), ("fall_power", "fall_energy", 1e12))


def compare(path, results):
    """every table of a written Liberty file against the measurements it was written from"""
    library = read(path)
    problems = []
    for result in results:
        if "tables" not in result:
            written = float(library.one("cell", result["cell"]).attributes.get("cell_leakage_power", "nan"))
            if not abs(written - result["power_w"] * 1e9) <= AGREEMENT * result["power_w"] * 1e9:
                problems.append(f"{result['cell']} cell_leakage_power is {written:g}, measured "
                                f"{result['power_w'] * 1e9:g}")
            continue
        cell = setup.cell(result["cell"])
        p_in = cell.input_pair[0]
        for pin in cell.output_pair:
            measured = result["tables"][pin]
            kinds = [(arc(library, cell.name, pin, p_in, kind), key, scale) for kind, key, scale in COMPARED]
            powers = [group for group in library.one("cell", cell.name).one("pin", pin).find("internal_power")
                      if group.attributes.get("related_pin") == p_in]
            if len(powers) != 1:
                raise LibertyError(f"{cell.name} pin {pin} has {len(powers)} internal_power groups from {p_in}")
            kinds += [(lookup_table(library, powers[0].one(kind)), key, scale) for kind, key, scale in ENERGIES]
            for table, key, scale in kinds:
                for row in range(len(setup.SLEWS)):
                    for column in range(len(setup.LOADS)):
                        expected = measured[key][row][column] * scale
                        written = table.at(row, column)
                        if abs(written - expected) > AGREEMENT * max(abs(expected), 1e-3):
                            problems.append(f"{cell.name} {pin} {key}[{row}][{column}] is {written:g}, "
                                            f"measured {expected:g}")
    if problems:
        raise LibertyError(f"{path} disagrees with its measurements: " + "; ".join(problems[:4]) +
                           (f"; and {len(problems) - 4} more" if len(problems) > 4 else ""))
