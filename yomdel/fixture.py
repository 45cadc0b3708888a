# ----------------------------------------------------------------------------
# fixture.py   bias fixture around a cell in every simulation
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys

from yomdel import units

ROOT            = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

IREF            = 10e-6
BIAS_DROP       = 0.7e-3
BIAS_NETLIST    = "build/fixture/bias.spice"
DRAWN_NETLIST   = "build/extracted/mcml_bias.spice"
SUBCIRCUIT      = "fixture_bias"
CORE            = "fixture_bias_cell"


class FixtureError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Fixture lines
# ----------------------------------------------------------------------------

# The bias supply is a copy of VDD and the bias ground a copy of VSS 0.7 mV
# lower, so the cell's own supply sources carry its tails alone.
LINES = [
    "Ebias_vdd bias_vdd 0 VDD 0 1",
    "Ebias_vss bias_vss_copy 0 VSS 0 1",
    f"Vbias_drop bias_vss bias_vss_copy {-BIAS_DROP * 1e3:g}m",
    f"Ibias_ref bias_vdd bias_iref {IREF * 1e6:g}u",
    f"Xbias bias_iref VBN VBP bias_vdd bias_vss {SUBCIRCUIT}",
    f".include {BIAS_NETLIST}",
]


def lines():
    return list(LINES)


def text():
    """the fixture as signoff's fixture key holds it"""
    return "\n".join(LINES)


INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.I)


def deck_lines(root=ROOT):
    """the fixture for the project's own decks, its include anchored at the project root

    signoff finds a relative include through ngspice's sourcepath, which the
    project's own runs do not set.
    """
    anchored = []
    for line in LINES:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(2)):
            line = f'{match.group(1)}"{os.path.join(root, match.group(2))}"'
        anchored.append(line)
    return anchored


def missing(root=ROOT):
    """files that the fixture includes and that do not exist"""
    path = os.path.join(root, BIAS_NETLIST)
    return [] if os.path.isfile(path) else [path]


# ----------------------------------------------------------------------------
# Bias subcircuit
# ----------------------------------------------------------------------------

SUMMED          = ("w", "ng", "ad", "as", "pd", "ps")


def value(text, where):
    found = units.number(text)
    if found is None:
        raise FixtureError(f"{where}: cannot read the value {text!r}")
    return found


def merge_fingers(lines):
    """the netlist with parallel MOS fingers joined into one device each

    Magic writes every finger as a device of its own, which makes the bias
    many times larger than the cells around it.  Fingers with the same
    terminals (drain and source either way round), model, finger width and
    remaining parameters become one device whose width, finger count and
    junction areas and perimeters are their sums, as the kit's model takes
    them.
    """
    merged, order, kept = {}, [], []
    for line in lines:
        tokens = line.split()
        if len(tokens) < 6 or tokens[0][:1].lower() != "x" or tokens[5].lower() not in units.MOS_MODELS:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model = tokens[:6]
        params = {}
        for token in tokens[6:]:
            key, equals, text = token.partition("=")
            if not equals:
                raise FixtureError(f"{name}: cannot read {token!r}")
            params[key.lower()] = text
        if "w" not in params or "l" not in params or "m" in params:
            raise FixtureError(f"{name}: a finger needs w and l and no m")
        if drain.lower() > source.lower():
            drain, source = source, drain
            for first, second in (("ad", "as"), ("pd", "ps")):
                params[first], params[second] = params.get(second, "0"), params.get(first, "0")
        sums = {key: value(params.pop(key, "1" if key == "ng" else "0"), name) for key in SUMMED}
        finger_w = round(sums["w"] / sums["ng"], 12)
        # The model works out the junctions of a finger given as 0 from its
        # finger count, so such a finger stays alone unless its junctions are
        # shorted (drain, source and bulk on one net, as in a MOS capacitor).
        computed = sums["ad"] == 0 or sums["as"] == 0
        shorted = drain.lower() == source.lower() == bulk.lower()
        key = (drain.lower(), gate.lower(), source.lower(), bulk.lower(), model.lower(), finger_w,
               tuple(sorted(params.items())), name if computed and not shorted else None)
        if key not in merged:
            merged[key] = {"name": name, "nodes": (drain, gate, source, bulk, model), "params": params,
                           "sums": dict.fromkeys(SUMMED, 0.0)}
            order.append(key)
        for field in SUMMED:
            merged[key]["sums"][field] += sums[field]

    devices = []
    for key in order:
        device = merged[key]
        sums = device["sums"]
        fixed = " ".join(f"{field}={text}" for field, text in device["params"].items())
        devices.append(f"{device['name']} {' '.join(device['nodes'])} w={sums['w']:.6g} ng={round(sums['ng'])} "
                       f"ad={sums['ad']:.6g} as={sums['as']:.6g} pd={sums['pd']:.6g} ps={sums['ps']:.6g} {fixed}"
                       .rstrip())
    opening = next((index for index, line in enumerate(kept) if line.lower().startswith(".subckt")), None)
    if opening is None:
        raise FixtureError("the netlist has no .subckt line to put the joined devices under")
    return kept[:opening + 1] + devices + kept[opening + 1:]


SUBCKT = re.compile(r"^\.subckt\s+mcml_bias\s+(.*)$", re.I)
ENDS = re.compile(r"^\.ends(\s+mcml_bias)?\s*$", re.I)


def bias_netlist(root=ROOT, join=True):
    """the extracted mcml_bias behind the fixture's ports

    The extracted subcircuit is renamed, so that a deck which also holds
    mcml_bias itself sees one definition of it.
    """
    path = os.path.join(root, DRAWN_NETLIST)
    if not os.path.isfile(path):
        raise FixtureError(f"no extracted mcml_bias {path}; it is written by signoff extract")
    with open(path) as handle:
        netlist = handle.read()

    try:
        statements = units.logical_lines(netlist)
    except units.UnitsError as error:
        raise FixtureError(f"{path}: {error}") from None
    renamed, ports, inside = [], None, False
    for line in statements:
        opening = SUBCKT.match(line)
        if opening:
            if ports is not None:
                raise FixtureError(f"{path} defines mcml_bias twice")
            ports, inside = opening.group(1).split(), True
            line = f".subckt {CORE} {' '.join(ports)}"
        elif inside and ENDS.match(line):
            inside, line = False, f".ends {CORE}"
        renamed.append(line)
    if ports is None:
        raise FixtureError(f"{path} holds no subcircuit mcml_bias")
    if inside:
        raise FixtureError(f"{path}: mcml_bias has no .ends")
    if sorted(port.upper() for port in ports) != ["IREF", "VBN", "VBP", "VDD", "VSS"]:
        raise FixtureError(f"{path}: mcml_bias has ports {' '.join(ports)}")

    body = merge_fingers(renamed) if join else renamed
    return "\n".join([f"* {SUBCIRCUIT}: the extracted mcml_bias with its fingers joined, written by "
                      "python -m yomdel.fixture", *body,
                      f".subckt {SUBCIRCUIT} IREF VBN VBP VDD VSS", f"Xcell {' '.join(ports)} {CORE}", ".ends"]) + "\n"


def write(root=ROOT):
    """the bias subcircuit under build/, rewritten only when it changes"""
    path = os.path.join(root, BIAS_NETLIST)
    wanted = bias_netlist(root)
    if os.path.isfile(path):
        with open(path) as handle:
            if handle.read() == wanted:
                return path
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(wanted)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yomdel.fixture", description="write the fixture's bias subcircuit")
    parser.parse_args(argv)
    try:
        path = write()
    except (FixtureError, OSError) as error:
        print(f"yomdel.fixture: {error}", file=sys.stderr)
        return 1
    print(f"yomdel.fixture: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
